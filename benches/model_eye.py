#!/usr/bin/env python3
"""rx16 model eye: the real-number model alone (Verilator), with the lane's codes and bits.

The model (model/*.sv) is built against a corner's parameters (rx16_params.svh, written by
benches/model_params.py) and sent the lane's 16 preamble and 127 PRBS7 bits with static codes:
pc, pk and the six slicer codes of a lane run (its lane.json) or given. Every held T/H value is
recorded; the inner eye is the architecture's (for each previous bit, the lowest sample of a 1
less the highest of a 0; the smaller), on the PRBS bits, as the lane takes it (benches/lane.py).

    python3 benches/model_eye.py --params build/model/tt --lane-json PATH/lane.json

Prints model_eye_mv, the cursors fitted to the samples (h0, h1, h(-1)), the data bits' errors
against those sent (latency search alone), and the lane's eye beside it with the difference in %.
A build or run that fails, or a record that is short, exits non-zero with no figure.
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rx16 import measure, model_run  # noqa: E402
from rx16.prbs import prbs7  # noqa: E402

UI = 62.5e-12
PREAMBLE, PRBS_BITS = 16, 127
SLICERS = ["dhe", "dle", "ee", "dho", "dlo", "eo"]


ModelError = model_run.ModelRunError     # the model's build, run or record failed: no figure


def build(params_dir, folder, top="tb_eye", top_file=None):
    """Verilate the model and the bench model/TOP.sv (or top_file) against params_dir/rx16_params.svh
    into folder/obj."""
    return model_run.build(params_dir, folder, top, top_file=top_file)


read_samples, eye_from_samples = model_run.read_samples, model_run.eye_from_samples
words_bits, final_code = model_run.words_bits, model_run.final_code


def run(binary, folder, args):
    return model_run.run(binary, folder, args)


PULSE_LEAD = 6      # zeros before the pulse bit, as the front end's deck (benches/lane.py, FE_SI_LEAD)


def sv_pulse(binary, folder, params, pk, t_sample, taps=(-1, 0, 1)):
    """The model's pulse at the slicer inputs, as the front end takes it: a lone 1 in zeros and
    zeros alone, each through the model; half their difference at the held values whose clock
    falls t_sample after the pulse bit's launch (the launch shifted so that ck0 falls there, code 0,
    less the even T/H's shift between the lane's clocks and the front end's, and without its gain
    ratio: that deck's clocks).
    Returns {j: h_j} for j in taps (V)."""
    folder = Path(folder)
    ch, pi, th = params["ch"], params["pi"], params["th"]
    t0 = float(ch["tx_t0"])
    shift = (pi["t_ref"] + pi["phases"][0] + pi["shift_e"] - t0 - PULSE_LEAD * UI - t_sample) % (2 * UI)
    t_bit = t0 + shift + PULSE_LEAD * UI
    tstop = t_bit + t_sample + (max(taps) + 4) * UI
    held = {}
    for name, bits in (("pulse", [0] * PULSE_LEAD + [1] + [0] * 40), ("zero", [0] * (PULSE_LEAD + 41))):
        (folder / "bits.mem").write_text("\n".join(str(b) for b in bits) + "\n")
        plus = ["+pc=0", f"+pk={pk}"] + [f"+{k}=256" for k in SLICERS] + [f"+tstop={tstop:.6e}", f"+shift={shift:.6e}"]
        run(binary, folder, plus)
        held[name] = read_samples(folder / "samples.txt")
    _, tp, vp = held["pulse"]
    _, tz, vz = held["zero"]
    if tp.size != tz.size or np.any(np.abs(tp - tz) > 1e-15):
        raise ModelError("pulse check: the two runs' hold instants differ")
    want = t_bit + t_sample + th["t_ap"]
    n = int(np.argmin(np.abs(tp - want)))
    if abs(tp[n] - want) > 1e-12 or n + min(taps) < 0 or n + max(taps) >= tp.size:
        raise ModelError(f"pulse check: no hold instant at {want * 1e12:.1f} ps")
    return {j: float(vp[n + j] - vz[n + j]) / 2 / th["g_clk"] for j in taps}   # on the front end's clocks


def codes_from_lane(path):
    log = json.loads(Path(path).read_text())
    try:
        return {"pc": int(log["pc"]), "pk": int(log["pk"]), **{k: int(log["slicers"][k]) for k in SLICERS}}, \
            float(log["result"]["inner_eye_mv"])
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{path}: no codes or eye ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="rx16 model eye with static codes")
    parser.add_argument("--params", required=True, help="folder with rx16_params.svh (benches/model_params.py)")
    parser.add_argument("--lane-json", help="a lane run's lane.json: its codes and its inner eye")
    parser.add_argument("--codes", help="pc,pk,dhe,dle,ee,dho,dlo,eo instead of a lane.json")
    parser.add_argument("--dir", help="run folder (default PARAMS/eye)")
    parser.add_argument("--noise", type=float, default=0.0, help="slicer input noise, V rms")
    parser.add_argument("--lossy", action="store_true")
    parser.add_argument("--bits", type=int, default=PREAMBLE + PRBS_BITS, help="bits sent: the PRBS7 from its seed")
    parser.add_argument("--ppm", type=float, default=0.0, help="transmitter frequency offset (ppm, - slower)")
    parser.add_argument("--ramp-ns", type=float, default=0.0, help="step pc by +1 every this many ns (open loop)")
    args = parser.parse_args(argv)
    try:
        lane_eye = None
        if args.lane_json:
            codes, lane_eye = codes_from_lane(args.lane_json)
        elif args.codes:
            values = [int(x) for x in args.codes.split(",")]
            if len(values) != 8:
                raise ModelError("--codes takes eight numbers")
            codes = dict(zip(["pc", "pk", *SLICERS], values))
        else:
            raise ModelError("give --lane-json or --codes")
        params = json.loads((Path(args.params) / "params.json").read_text())
        t_launch = float(params["ch"]["tx_t0"])
        folder = Path(args.dir or Path(args.params) / "eye")
        binary = build(args.params, folder)
        bits = prbs7(args.bits)
        out, t, v, _ = model_run.static_run(binary, folder, codes, bits, t_launch, noise=args.noise, ppm=args.ppm,
                                         ramp_ns=args.ramp_ns, lossy=args.lossy)
        code_u = final_code(out)
        first = t < t_launch + (PREAMBLE + PRBS_BITS) * UI + 2.5e-9     # the lane's 143 bits
        eye, cur = eye_from_samples(t[first], v[first], bits[:PREAMBLE + PRBS_BITS], t_launch)
        received = words_bits(folder / "words.txt")
        errors, compared, latency = measure.compare_prbs(bits[PREAMBLE:], received, max_latency=PREAMBLE + 64,
                                                         min_bits=len(bits) - 2 * PREAMBLE - 64)
    except (ModelError, ValueError, OSError, KeyError) as error:
        print(f"model_eye: {error}", file=sys.stderr)
        return 1
    print(f"# model eye at {params['corner']}: codes " + " ".join(f"{k}={v}" for k, v in codes.items())
          + f"; {len(bits)} bits ({PREAMBLE} preamble, {PRBS_BITS} PRBS7), noise {args.noise * 1e3:g} mV rms (model)")
    print(f"model_eye_mv = {eye * 1e3:.3f}")
    print(f"model_h0_mv = {cur['h0'] * 1e3:.3f}")
    print(f"model_h1_mv = {cur['h1'] * 1e3:.3f}")
    print(f"model_hm1_mv = {cur['h_m1'] * 1e3:.3f}")
    print(f"model_bit_errors = {errors}")
    print(f"model_bits_compared = {compared}")
    print(f"model_latency_bits = {latency - PREAMBLE}")
    print(f"model_final_code_unwrapped = {code_u}")
    plain = not args.lossy and args.ppm == 0 and args.ramp_ns == 0 and args.bits == PREAMBLE + PRBS_BITS
    if lane_eye is not None and plain:
        print(f"lane_eye_mv = {lane_eye:.3f}")
        print(f"model_eye_error_pct = {100 * (eye * 1e3 - lane_eye) / lane_eye:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
