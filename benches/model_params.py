#!/usr/bin/env python3
"""rx16 model characterisation: block runs at one corner, and the model's parameters from them.

At the corner given by $SIGNOFF_HEADER / $SIGNOFF_NETLIST (or tools/spice_header.py by hand) it
runs the block decks, one ngspice thread each, one after another, reusing the lane bench's own
functions (benches/lane.py):
  - ctle_pulses: the CTLE output pulse for each peaking code (channel, rx_term, CTLE, T/H load);
  - slicer_threshold: the threshold at eleven DAC codes (the DAC's code-to-threshold table);
  - frontend: the pulse at the slicer inputs through the T/H pair with its clocks and slicer load,
    sampled at the T/Hs' own hold instants (h(-1)..h8 against the instant: LR-3, DR-10);
  - pi_table: ck0's fall against the bench clock at a few codes (LR-8);
  - dac_settling (here): one slicer clocked at 8 GHz, its code stepped, the DAC reference
    followed to its end: the first-order time constant (LR-9).
It saves what they gave (raw.npz, raw.json), fits the model (rx16/model_fit.py) and writes the
parameters into the run folder (rx16_params.svh, which model/rx16_params_pkg.sv includes, and
params.json), then builds the model (Verilator) and prints its pulse at the slicer inputs beside
the front end's, with the difference in %. A failed simulation, fit or build exits non-zero.

    python3 benches/model_params.py --corner tt            # block runs, fit, parameters
    python3 benches/model_params.py --refit build/model/tt # fit again from a folder's raw data
    python3 benches/model_params.py --corner tt --redo dac # rerun one block run on the folder's others
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import lane  # noqa: E402
import model_eye  # noqa: E402
from rx16 import model_fit  # noqa: E402

# the DAC's code-to-threshold table: over +-240 mV, denser about the mid code, where every bit
# switches (256 is the zero threshold, and trim and the data thresholds land near it)
DAC_CODES = (64, 160, 232, 250, 255, 256, 257, 262, 280, 352, 448)
PI_CODES = (0, 32, 64, 96)             # one a quadrant: within one the line between them lay within
                                       # about 1 ps at tt (benches/lane.py, pi_table_run)
DAC_STEP = (256, 352)                  # the settling run's code step: 96 codes, about 120 mV
DAC_T_STEP = 1.0e-9                    # when the code pins change
DAC_T_STOP = 16.0e-9                   # five time constants at ss (3.2 ns) after the step


def dac_settling(setup, common):
    """The threshold DAC's reference, v(refp) - v(refn) inside one slicer clocked at 8 GHz with a
    DC input at the CTLE's common mode, after a code step from DAC_STEP[0] to DAC_STEP[1].
    Returns (t after the step, reference - its value before the step), in s and V."""
    lo, hi = DAC_STEP
    lines = ["vdd vdd 0 {vdd}", "vck ck_s 0 pulse(0 {vdd} 50p 10p 10p 52.5p 125p)", "rck ck_s ck 50",
             f"vip ip 0 {common:.6f}", f"vin in 0 {common:.6f}"]
    pins = []
    for bit in range(8, -1, -1):
        a, b = lo >> bit & 1, hi >> bit & 1
        if a == b:
            pins.append("vdd" if a else "0")
            continue
        v0, v1 = ("{vdd}", "0") if a else ("0", "{vdd}")
        lines += [f"vc{bit} c{bit}_s 0 pwl(0 {v0} {DAC_T_STEP:.4g} {v0} {DAC_T_STEP + 20e-12:.4g} {v1})",
                  f"rc{bit} c{bit}_s c{bit} 100"]
        pins.append(f"c{bit}")
    lines += [f"xs ip in ck q qb {' '.join(pins)} vdd 0 slicer", "cq q 0 2f", "cqb qb 0 2f",
              f".tran 2p {DAC_T_STOP:.4g} 0 2p", ".save v(xs.refp) v(xs.refn)",
              ".control", "set wr_singlescale", "run", "wrdata dacstep.dat v(xs.refp,xs.refn)", "quit", ".endc"]
    lane.ngspice(setup, "dacstep", setup.deck("rx16 model: threshold DAC settling", "\n".join(lines)))
    t, d = lane.read(setup, "dacstep", ["v(xs.refp,xs.refn)"])
    v = d["v(xs.refp,xs.refn)"]
    before = float(np.mean(v[(t > DAC_T_STEP - 0.5e-9) & (t < DAC_T_STEP)]))
    keep = t >= DAC_T_STEP
    return t[keep] - DAC_T_STEP, v[keep] - before


def run_ctle(setup, arrays, rec):
    pulses, common = lane.ctle_pulses(setup)
    for pk, (t, p) in pulses.items():
        arrays[f"ctle_t{pk}"], arrays[f"ctle_p{pk}"] = t, p
    picks = {pk: lane.best_sampling(*pulses[pk]) for pk in pulses}
    pk = max(picks, key=lambda k: picks[k]["eye_after_tap"])
    rec.update(pk=pk, ctle_common_mode_v=common, ctle_picks={str(k): v for k, v in picks.items()})


def run_dac(setup, arrays, rec):
    thresholds = lane.slicer_threshold(setup, DAC_CODES, rec["ctle_common_mode_v"])
    rec.update(dac_codes=list(DAC_CODES), dac_thresholds_v=thresholds)


def run_frontend(setup, arrays, rec):
    lsb = float(np.polyfit(rec["dac_codes"], rec["dac_thresholds_v"], 1)[0])
    if not 0.2e-3 < lsb < 10e-3:
        raise lane.BenchError(f"slicer LSB {lsb * 1e3:.3f} mV is outside any plausible range: the DAC run is wrong")
    pk = rec["pk"]
    pick = rec["ctle_picks"][str(pk)]
    first = lane.threshold_codes(pick["h0"], pick["h1"], lsb)
    fe, taus, cursors = lane.frontend(setup, pk, first, pick["t_sample"])
    arrays["fe_taus"], arrays["fe_cursors"] = taus, cursors
    rec.update(frontend_pick=fe, frontend_slicers=first, frontend_taps=list(lane.FE_TAPS))


def run_pi(setup, arrays, rec):
    table, t_ref = lane.pi_table(setup, PI_CODES)
    rec.update(pi_table_s={str(k): v for k, v in table.items()}, pi_ref_s=t_ref)


def run_dacstep(setup, arrays, rec):
    t, v = dac_settling(setup, rec["ctle_common_mode_v"])
    arrays["dac_t"], arrays["dac_v"] = t, v
    rec.update(dac_step=list(DAC_STEP))


RUNS = {"ctle": run_ctle, "dac": run_dac, "frontend": run_frontend, "pi": run_pi, "dacstep": run_dacstep}


def characterise(setup, arrays=None, rec=None, only=None):
    """The block runs at the corner (all, or those named in `only` on top of earlier results);
    returns (arrays, record) of what they gave."""
    arrays = {} if arrays is None else arrays
    rec = {"corner": setup.corner, "vdd": setup.vdd} if rec is None else rec
    for name, step in RUNS.items():
        if only is None or name in only:
            step(setup, arrays, rec)
    rec["tx_t0"] = lane.T_LAUNCH
    rec["cpu_seconds"] = {**rec.get("cpu_seconds", {}), **setup.cpu}
    rec["notes"] = rec.get("notes", []) + setup.notes
    return arrays, rec


def load_raw(folder):
    """The block runs' results saved in `folder` (raw.npz, raw.json); ValueError when missing or garbled."""
    folder = Path(folder)
    try:
        rec = json.loads((folder / "raw.json").read_text())
        with np.load(folder / "raw.npz") as data:
            arrays = {k: data[k] for k in data.files}
    except (OSError, ValueError) as error:
        raise ValueError(f"no block results in {folder}: {error}") from None
    return arrays, rec


def make_setup(corner, sets, folder):
    args = argparse.Namespace(corner=corner, set=sets, behavioural=[], dir=str(folder))
    return lane.make_setup(args)


def sv_check(folder, params, rec):
    """The SystemVerilog model's own pulse at the slicer inputs at the front end's instant
    (Verilator; a missing Verilator or a failed build fails the bench)."""
    binary = model_eye.build(folder, Path(folder) / "pulse")
    got = model_eye.sv_pulse(binary, Path(folder) / "pulse", params, int(rec["pk"]), rec["frontend_pick"]["t_sample"])
    return {"h_m1": got[-1], "h0": got[0], "h1": got[1]}


def report(params, rec, sv):
    """The model's pulse at the slicer inputs beside the front end's, at the front end's instant."""
    fe = rec["frontend_pick"]
    py = params["check"]["model_pulse"]
    print(f"# model parameters at {rec['corner']} from its block runs; pulse at the slicer inputs at"
          f" the front end's instant, {fe['t_sample'] * 1e12:.1f} ps after launch: front end (schematic),"
          " the model (Verilator) and the model's equations in Python")
    for key, name in (("h0", "h0"), ("h1", "h1"), ("h_m1", "hm1")):
        ref, got = fe[key] * 1e3, sv[key] * 1e3
        print(f"{name}_frontend_mv = {ref:.3f}")
        print(f"{name}_model_mv = {got:.3f}")
        print(f"{name}_diff_pct = {100 * (got - ref) / ref:.2f}")
        print(f"{name}_python_mv = {py[key] * 1e3:.3f}")
    for key, value in params["summary"].items():
        print(f"{key} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="rx16 model characterisation")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], help="corner parameter override, NAME=VALUE")
    parser.add_argument("--dir", help="run folder (default build/model/CORNER)")
    parser.add_argument("--refit", help="fit again from the raw results in this folder, no simulation")
    parser.add_argument("--redo", help="while designing: rerun these block runs (comma-separated: "
                        + ", ".join(RUNS) + ") on top of the folder's earlier results")
    args = parser.parse_args(argv)
    try:
        if args.refit:
            folder = Path(args.refit)
            arrays, rec = load_raw(folder)
        else:
            folder = Path(args.dir or ROOT / "build" / "model" / "-".join([args.corner, *args.set]))
            setup = make_setup(args.corner, args.set, folder)
            folder = setup.folder
            if args.redo:
                only = args.redo.split(",")
                if set(only) - set(RUNS):
                    raise ValueError(f"no block run {', '.join(sorted(set(only) - set(RUNS)))}")
                arrays, rec = characterise(setup, *load_raw(folder), only=only)
            else:
                arrays, rec = characterise(setup)
            np.savez(folder / "raw.npz", **arrays)
            (folder / "raw.json").write_text(json.dumps(rec, indent=1, default=float))
        params = model_fit.fit_all(arrays, rec)
        (folder / "params.json").write_text(json.dumps(params, indent=1, default=float))
        (folder / "rx16_params.svh").write_text(model_fit.svh(params))
        sv = sv_check(folder, params, rec)
    except (lane.BenchError, model_eye.ModelError, ValueError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    report(params, rec, sv)
    print(f"# parameters in {folder / 'rx16_params.svh'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
