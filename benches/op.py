#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

from rx16 import decks  # noqa: E402
from rx16 import spice  # noqa: E402
from rx16.prbs import prbs7  # noqa: E402

# The lane's transient starts from this operating point: its first step is the lane's own print
# step, with the lane's sources and no option (decks.lane_deck); the plain `op` is printed beside it.
TRAN = f".tran {decks.LANE_STEP:.4g} {decks.LANE_STEP:.4g} 0 {decks.LANE_TMAX:.4g}"
STEPPING = re.compile(r"Note: Starting (dynamic gmin|true gmin|source) stepping")
IN_CM = "{vdd*18/28}"     # rx_term's divider: the input common mode at the corner's supply


def slicer_codes(code=256):
    return " ".join(decks.code_pins("c", code, 9))


# Each leaf alone in reset: rstn = 0, clocks and codes as the lane holds them there, its inputs from
# ideal sources at the levels the lane gives them at the operating point, its outputs loaded by
# nothing but their own wire. (body lines, node printed after a plain op)
LEAVES = {
    "rx_term": (["xdut padp padn tinp tinn vcm vdd 0 rx_term"], "vcm"),
    "bias": (["iref vdd ref 20u", "xdut ref vbn vdd 0 bias"], "vbn"),
    "ctle": (["iref vdd ref 20u", "xb ref vbn vdd 0 bias", f"vip ip 0 {IN_CM}", f"vin in 0 {IN_CM}",
              "rip ip tinp 50", "rin in tinn 50", "xdut tinp tinn eqp eqn 0 0 0 vbn vdd 0 ctle"], "eqp"),
    "th": ([f"vip eqp 0 {IN_CM}", f"vin eqn 0 {IN_CM}", "xdut eqp eqn outp outn 0 0 vdd 0 th"], "outp"),
    "slicer": ([f"vip inp 0 {IN_CM}", f"vin inn 0 {IN_CM}",
                f"xdut inp inn 0 q qb {slicer_codes()} 0 vdd 0 slicer"], "q"),
    "dfe_sel": (["xdut 0 0 0 0 0 0 0 0 0 0 0 de do ye yo vdd 0 dfe_sel"], "de"),
    "demux": (["xdut 0 0 0 0 0 0 q7 q6 q5 q4 q3 q2 q1 q0 vdd 0 demux"], "q0"),
    "pi": (["iref vdd ref 20u", "xb ref vbn vdd 0 bias", "xiq ckip ckin ckqp ckqn bench_iq",
            "xdut ckip ckin ckqp ckqn 0 0 0 0 0 0 0 0 0 outp outn vbn vdd 0 pi"], "outp"),
    "clkgen": (["vip inp 0 0.55", "vin inn 0 0.55", "rip inp pio_p 100", "rin inn pio_n 100",
                "xdut pio_p pio_n 0 ck0 ck180 ck4 ck2 clk1g ckr vdd 0 clkgen"], "ck0"),
}


class BenchError(RuntimeError):
    pass


def verdict(log):
    """How ngspice found the operating point: 'plain', or the stepping that completed it; None
    when it found none, or found it only by its own transient (which the lane refuses)."""
    if "Transient op started" in log or re.search(r"Timestep too small|could not be simulated|initial timepoint|op failed", log):
        return None
    steps = STEPPING.findall(log)
    return steps[-1] + " stepping" if steps else "plain"


def run_one(setup, name, body, probe, mode):
    """One deck's operating point in reset, as the lane's first step ('tran') or a plain op."""
    if mode == "tran":
        control = [TRAN, ".control", "run", "rusage all", "quit", ".endc"]
    else:
        control = [".control", "op", "print all", "rusage all", "quit", ".endc"]
    supply = [] if name == "lane" else ["vdd vdd 0 {vdd}"]
    text = setup.deck(f"rx16 op: {name} in reset ({mode})", "\n".join(supply + body + control))
    path = setup.folder / f"{name}_{mode}.sp"
    try:
        log, cpu = spice.run_deck(setup.folder, f"{name}_{mode}", text, done_marker="Total analysis time",
                                  error=re.compile(r"^\s*(Error|Fatal)\b(?!: (Transient op failed|The operating point could not be simulated)).*|Unable to open|Too (few|many) parameters", re.M))
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    found = verdict(log)
    if mode == "op" and found is not None and not (f"v({probe}) = " in log or f"{probe} = " in log):
        found = None
    iters = re.search(r"Total iterations = (\d+)", log)
    return {"found": found, "cpu_s": cpu, "iterations": int(iters[1]) if iters else None, "deck": str(path.name)}


def lane_body(setup):
    codes = decks.Codes(0, 0, decks.threshold_codes(0.100, 0.020, 1.5e-3), None)
    body, _ = decks.lane_deck(setup, codes, prbs7(decks.PREAMBLE + 8), decks.T_LAUNCH, 1e-9, False, "")
    body = re.sub(r"^\.tran .*$", "", body, flags=re.M)
    return [re.sub(r"^\.control.*?\.endc", "", body, flags=re.M | re.S)], "xl.ck0"


def main(argv=None):
    parser = argparse.ArgumentParser(description="rx16 operating point in reset, each leaf block and the lane")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], help="corner parameter override, NAME=VALUE")
    parser.add_argument("--only", help="comma-separated decks (leaf names or 'lane')")
    parser.add_argument("--dir")
    args = parser.parse_args(argv)
    args.behavioural = []
    if not args.dir and not os.environ.get("SIGNOFF_DIR"):
        args.dir = str(ROOT / "build" / "op" / "-".join([args.corner, *args.set]))
    setup = decks.make_setup(args)
    runs = {name: (body, probe) for name, (body, probe) in LEAVES.items()}
    runs["lane"] = lane_body(setup)
    if args.only:
        unknown = set(args.only.split(",")) - set(runs)
        if unknown:
            parser.error(f"no deck {', '.join(sorted(unknown))}")
        runs = {k: v for k, v in runs.items() if k in args.only.split(",")}
    results = {}
    try:
        for name, (body, probe) in runs.items():
            results[name] = {mode: run_one(setup, name, body, probe, mode) for mode in ("tran", "op")}
    except BenchError as error:
        print(f"op: {error}", file=sys.stderr)
        return 1
    (setup.folder / "op.json").write_text(json.dumps(results, indent=1))
    failed = [n for n, r in results.items() if r["tran"]["found"] is None]
    failed_op = [n for n, r in results.items() if r["op"]["found"] is None]
    for name, r in results.items():
        print(f"# {name}: as the lane {r['tran']['found'] or 'FAILED'} ({r['tran']['cpu_s']:.1f} s), "
              f"plain op {r['op']['found'] or 'FAILED'} ({r['op']['cpu_s']:.1f} s)")
    print(f"op_failures = {len(failed)}")
    print(f"op_plain_failures = {len(failed_op)}")
    print(f"cpu_s = {sum(r[m]['cpu_s'] for r in results.values() for m in r):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
