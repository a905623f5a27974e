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
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from rx16 import measure  # noqa: E402
from rx16.prbs import prbs7  # noqa: E402

UI = 62.5e-12
PREAMBLE, PRBS_BITS = 16, 127
MODEL = ["rx16_model_pkg", "rx16_params_pkg", "rx16_channel", "rx16_ctle", "rx16_th", "rx16_slicer",
         "rx16_clocks", "rx16_dfe_sel", "rx16_demux", "rx16_afe"]
SLICERS = ["dhe", "dle", "ee", "dho", "dlo", "eo"]


class ModelError(RuntimeError):
    """The model's build, run or record failed: no figure may be printed."""


def build(params_dir, folder, top="tb_eye", top_file=None):
    """Verilate the model and a bench `top` (model/TOP.sv, or top_file) against
    params_dir/rx16_params.svh into folder/obj; returns the executable. Verilator missing, a
    missing parameter file or a failed build raises ModelError."""
    exe = shutil.which("verilator")
    if exe is None:
        raise ModelError("verilator is not installed: the model cannot be built")
    params = Path(params_dir) / "rx16_params.svh"
    if not params.is_file():
        raise ModelError(f"no parameter file {params}: run benches/model_params.py first")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(ROOT / "model" / f"{name}.sv") for name in MODEL]
    sources.append(str(top_file or ROOT / "model" / f"{top}.sv"))
    cmd = [exe, "--binary", "--timing", "--timescale", "1ns/1ps", "--assert", "-Wno-fatal", "-Wno-lint",
           "-Wno-style", f"-I{Path(params_dir).resolve()}", "--Mdir", str(folder / "obj"), "-o", top,
           "--top-module", top, *sources]
    done = subprocess.run(cmd, capture_output=True, text=True)
    (folder / "build.log").write_text(done.stdout + done.stderr)
    binary = folder / "obj" / top
    if done.returncode or not binary.is_file():
        raise ModelError(f"the model did not build; see {folder / 'build.log'}")
    return binary


def run(binary, folder, args):
    done = subprocess.run([str(binary), *args], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or "$finish" not in done.stdout + done.stderr:
        raise ModelError(f"the model run failed; see {folder / 'run.log'}")
    return done.stdout


def read_samples(path):
    """(path, time, value) rows of the model's held values; raises on a missing end mark or a garbled row."""
    rows, ended = [], False
    for line in Path(path).read_text().splitlines():
        if line.startswith("# end"):
            ended = True
            continue
        parts = line.split()
        if len(parts) != 3:
            raise ModelError(f"{path}: garbled row {line!r}")
        rows.append((int(parts[0]), float(parts[1]), float(parts[2])))
    if not ended or len(rows) < 8:
        raise ModelError(f"{path}: the record is short or did not end")
    side, t, v = (np.array(x) for x in zip(*rows))
    if np.any(np.diff(t) <= 0) or np.any(side[1:] == side[:-1]):
        raise ModelError(f"{path}: the held values do not alternate in time")
    return side, t, v


def eye_from_samples(t, v, bits, t_launch):
    """Inner eye and cursors of the held values against the bits sent, aligned as the lane aligns."""
    import lane
    keep = t > t_launch
    samples = v[keep]
    offset = lane.align(samples, bits)
    index = np.arange(len(samples)) + offset
    use = (index >= PREAMBLE) & (index < len(bits))
    sb = np.array(bits)
    eye = measure.inner_eye(samples[use], sb[index[use]], sb[index[use] - 1])
    cur = measure.fit_cursors(samples[use], sb[index[use]], pre=1, post=3)
    return eye, cur


def words_bits(path):
    """The data bits of the words the model gave at its clk1g edges, in order."""
    words = []
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if len(parts) != 3:
            raise ModelError(f"{path}: garbled row {line!r}")
        words.append([int(b) for b in reversed(parts[1])])     # q0 first
    if not words:
        raise ModelError(f"{path}: no words")
    return measure.words_to_bits(np.array(words))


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


def final_code(out):
    """The unwrapped interpolator code the bench printed at its end."""
    for line in out.splitlines():
        if line.startswith("code_u "):
            return int(line.split()[1])
    raise ModelError("the model run printed no final code")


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
        if not PREAMBLE + PRBS_BITS <= args.bits <= 65536:
            raise ModelError("--bits: from 143 to 65536")
        bits = prbs7(args.bits)
        (folder / "bits.mem").write_text("\n".join(str(b) for b in bits) + "\n")
        tstop = t_launch + len(bits) * UI * (1 - args.ppm * 1e-6) + 2.5e-9
        plus = [f"+{k}={v}" for k, v in codes.items()] + [f"+tstop={tstop:.6e}", f"+noise={args.noise:.6e}",
                                                          f"+ppm={args.ppm:.6e}", f"+ramp_ns={args.ramp_ns:.6e}"]
        plus += ["+lossy"] if args.lossy else []
        out = run(binary, folder, plus)
        code_u = final_code(out)
        side, t, v = read_samples(folder / "samples.txt")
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
