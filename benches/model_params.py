#!/usr/bin/env python3
"""rx16 model characterisation: block runs at one corner, and the model's parameters from them.

At the corner given by $SIGNOFF_HEADER / $SIGNOFF_NETLIST (or tools/spice_header.py by hand) it
runs the block decks of rx16/charz.py, one ngspice thread each, one after another, saves what they
gave (raw.npz, raw.json), fits the model (rx16/model_fit.py) and writes the parameters into the
run folder (rx16_params.svh, which model/rx16_params_pkg.sv includes, and params.json), then
builds the model (Verilator) and prints its pulse at the slicer inputs beside the front end's,
with the difference in %, and the CPU seconds of each block run and their sum
(characterisation_cpu_s). A failed simulation, fit or build exits non-zero.

    python3 benches/model_params.py --corner tt            # block runs, fit, parameters
    python3 benches/model_params.py --refit build/model/tt # fit again from a folder's raw data
    python3 benches/model_params.py --corner tt --redo dac # rerun one block run on the folder's others
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import model_eye  # noqa: E402
from rx16 import charz, decks  # noqa: E402
from rx16.charz import RUNS, characterise, load_raw, make_setup  # noqa: E402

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
    for name, value in rec.get("characterisation_cpu", {}).items():
        print(f"cpu_{name}_s = {value:.1f}")
    if "characterisation_cpu_s" in rec:
        print(f"characterisation_cpu_s = {rec['characterisation_cpu_s']:.1f}")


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
            charz.save(folder, arrays, rec)
        params = charz.fit(folder, arrays, rec)
        sv = sv_check(folder, params, rec)
    except (decks.BenchError, model_eye.ModelError, ValueError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    report(params, rec, sv)
    print(f"# parameters in {folder / 'rx16_params.svh'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
