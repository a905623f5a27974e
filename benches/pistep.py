#!/usr/bin/env python3
"""rx16 interpolator code-ramp bench (every corner): glitches on ck0 while the code ramps +1 a
register cycle through all 128 codes and 127 -> 0, then -1 through all codes and 0 -> 127, the
register clocked from the bench at 2 GHz; and across each quadrant carry on the slice's own ckr
(doc/pi.md).

    python3 benches/pistep.py --corner tt --dir build/pistep/tt
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rx16 import decks, pideck, wave  # noqa: E402
from rx16.decks import BenchError  # noqa: E402

CYCLE = 4 * pideck.PERIOD   # the ramp's register clock from the bench: 2 GHz, four ck0 periods a code; at 4 GHz
                            # the chain had not settled within a code's two periods at ss (steps of 2.08-3.62
                            # codes, 18 at ss, 1 at tt: design runs of 2026-12-21, doc/pi.md)
T_FIRST = 1.5e-9            # the first register edge: reset released at 0.2 ns, ck0 settled by 1.2 ns at ss
LATENCY = 60e-12            # a code's window opens this long after its register edge
TMAX = 4e-12                # the bench's maximum time step (proven against TMAX_REF on a carry stretch)
TMAX_REF = 1e-12
CARRIES = (32, 64, 96, 0)   # the quadrant carries taken on ckr, each up and back down
OWN_CYCLE = 8 * pideck.PERIOD   # clkgen's ckr: 1 GHz
STRETCH = range(28, 37)     # the time step's carry stretch (31 -> 32), on the bench's register clock


def ramp_codes():
    """+1 through all codes and 127 -> 0, then -1 through all codes and 0 -> 127 (code 0 from reset)."""
    up = list(range(1, 128)) + [0]
    down = list(range(127, -1, -1))
    return up + down + [127]


def windows(edges, cycle, latency=LATENCY):
    return [(t + latency, t + latency + cycle) for t in edges]


def judge(t, d, vdd, plan, cycle, judged):
    """Glitches of a run between its first register edge and the end of its last cycle; steps
    judged only between codes whose plan step is in `judged` (+-1)."""
    w = windows(plan.edges, cycle)
    ref = wave.crossings(t, d["v(ckip,ckin)"], 0.0, "rise")
    if ref.size == 0:
        raise BenchError("pistep: no bench clock crossing")
    g = pideck.count_glitches(t, d["v(ck0)"], vdd, w, plan.codes, plan.edges[0], w[-1][1], t_ref=float(ref[0]),
                              judged=judged)
    return g


def run_ramp(setup, rec):
    plan = pideck.bench_plan(ramp_codes(), T_FIRST, CYCLE)
    if CYCLE != 4 * pideck.PERIOD:
        setup.notes.append(f"ramp register clock {1 / CYCLE / 1e9:g} GHz")
    plan.tstop = plan.edges[-1] + CYCLE + LATENCY + 10e-12
    probes = ["v(ck0)", "v(ckip,ckin)", "v(ckro)"]
    t, d = pideck.run_chain(setup, "pistep_ramp", plan, TMAX, probes=probes)
    rec["ramp"] = judge(t, d, setup.vdd, plan, CYCLE, judged=(1, -1, 127, -127))
    # clkgen's ckr before the first code edge, as the own-clock deck starts alike (reset, code 0)
    rises = wave.crossings(t, d["v(ckro)"], setup.vdd / 2, "rise")
    rises = rises[rises < T_FIRST]
    if rises.size < 1:
        raise BenchError("pistep: clkgen's ckr did not rise before the first code edge")
    return float(rises[0])


def own_plans(ckr_rise):
    """One deck a quadrant carry c on clkgen's ckr: the pins hold c - 1 from time zero, so the
    register (code 0 in reset) takes it at ckr's first rise (`ckr_rise`, as in the ramp deck,
    which is alike until its first code edge); then c - 1 held, c, and c - 1 again, the pins
    changing half a ckr cycle before each predicted rise. The first rise's jump of up to 127
    codes may move the later rises (a jump can take or add a ck0 period), by less than 0.4 ns."""
    plans = []
    for c in CARRIES:
        codes = [(c - 1) % 128, (c - 1) % 128, c, (c - 1) % 128]
        edges = [ckr_rise + k * OWN_CYCLE for k in range(len(codes))]
        plan = pideck.Plan(edges, codes, "own", OWN_CYCLE, start=codes[0])
        plan.tstop = edges[-1] + OWN_CYCLE + 0.4e-9
        plans.append((c, plan))
    return plans


def run_own(setup, rec, ckr_rise):
    """Each carry's deck; glitches from the held c - 1 on (the first cycle's jump is not judged)."""
    probes = ["v(ck0)", "v(ckip,ckin)", "v(pickr)"]
    total = None
    for c, plan in own_plans(ckr_rise):
        t, d = pideck.run_chain(setup, f"pistep_ckr{c}", plan, TMAX, probes=probes)
        rises = wave.crossings(t, d["v(pickr)"], setup.vdd / 2, "rise")
        near = np.array([rises[np.argmin(np.abs(rises - e))] if rises.size else np.inf for e in plan.edges])
        if np.max(np.abs(near - np.array(plan.edges))) > 0.4e-9:
            raise BenchError(f"pistep: clkgen's ckr rose more than 0.4 ns from where the plan put it (carry {c})")
        judged = pideck.Plan(list(near[1:]), plan.codes[1:], "own", OWN_CYCLE)
        g = judge(t, d, setup.vdd, judged, OWN_CYCLE, judged=(1, -1, 127, -127))
        total = g if total is None else pideck.Glitches(
            total.missing + g.missing, total.extra + g.extra, total.runts + g.runts, total.steps + g.steps,
            max(total.largest_step_codes, g.largest_step_codes), min(total.narrowest_s, g.narrowest_s))
    rec["own"] = total


def run_tstep(setup, rec):
    codes = list(STRETCH)
    plan = pideck.bench_plan(codes, T_FIRST, CYCLE)
    plan.tstop = plan.edges[-1] + CYCLE + LATENCY + 10e-12
    out = []
    for name, tmax in (("pistep_stretch", TMAX), ("pistep_stretch_1ps", TMAX_REF)):
        t, d = pideck.run_chain(setup, name, plan, tmax)
        ref = wave.crossings(t, d["v(ckip,ckin)"], 0.0, "rise")
        falls = wave.crossings(t, d["v(ck0)"], setup.vdd / 2, "fall")
        out.append(pideck.code_phases(falls, windows(plan.edges, CYCLE), float(ref[0]))[0])
    diff = pideck.wrap(out[0] - out[1])
    steps = pideck.wrap(np.diff(out[0]) - np.diff(out[1]))
    rec["tstep"] = (codes, diff)
    return pideck.worst_abs(diff)[1], pideck.worst_abs(steps)[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", help="a locked corner or a named crossing (tools/spice_header.py)")
    parser.add_argument("--set", action="append", default=[], help="corner parameter override, NAME=VALUE")
    parser.add_argument("--dir")
    parser.add_argument("--rate", type=float, choices=(4.0, 2.0, 1.0), default=2.0,
                        help="the ramp's register clock from the bench, GHz (an 8 GHz period divided by 2, 4 or 8)")
    args = parser.parse_args(argv)
    args.behavioural = []
    global CYCLE
    CYCLE = 8 / args.rate * pideck.PERIOD
    if args.dir is None and not os.environ.get("SIGNOFF_DIR"):
        args.dir = str(ROOT / "build" / "pistep" / "-".join([args.corner, *args.set]))
    setup = pideck.make_setup(args)
    rec, cpu = {}, {}
    try:
        before = decks.children_cpu()
        rise = run_ramp(setup, rec)
        cpu["cpu_ramp_s"] = decks.children_cpu() - before
        before = decks.children_cpu()
        run_own(setup, rec, rise)
        cpu["cpu_ckr_s"] = decks.children_cpu() - before
        before = decks.children_cpu()
        tstep, tstep_step = run_tstep(setup, rec)
        cpu["cpu_tstep_s"] = decks.children_cpu() - before
    except (BenchError, ValueError) as error:
        print(f"pistep: {error}", file=sys.stderr)
        return 1
    ramp, own = rec["ramp"], rec["own"]
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    print(f"# interpolator code ramp at {corner}: +1 through all codes and 127 -> 0, -1 through all and 0 -> 127 on a "
          f"{1 / CYCLE / 1e9:g} GHz bench register clock; the quadrant carries {', '.join(f'{(c - 1) % 128}/{c}' for c in CARRIES)} "
          f"up and down on clkgen's own ckr; maximum step {TMAX * 1e12:g} ps")
    for tag, g in (("ramp", ramp), ("ckr", own)):
        print(f"# {tag}: missing {g.missing}, extra {g.extra}, narrow {g.runts}, steps over {pideck.STEP_LIMIT:g} codes {g.steps}; "
              f"largest step {g.largest_step_codes:.2f} codes, narrowest pulse {g.narrowest_s * 1e12:.1f} ps")
    codes, diff = rec["tstep"]
    print("# time step: codes " + " ".join(f"{c}:{x * 1e12:+.3f}" for c, x in zip(codes, diff))
          + f" ps ({TMAX * 1e12:g} ps less {TMAX_REF * 1e12:g} ps)")
    figures = {
        "glitches": ramp.total + own.total,
        "missing_edges": ramp.missing + own.missing, "extra_edges": ramp.extra + own.extra,
        "narrow_pulses": ramp.runts + own.runts, "big_steps": ramp.steps + own.steps,
        "largest_step_codes": max(ramp.largest_step_codes, own.largest_step_codes),
        "narrowest_pulse_ps": min(ramp.narrowest_s, own.narrowest_s) * 1e12,
        "tstep_ps": tstep * 1e12, "tstep_step_ps": tstep_step * 1e12,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for name, value in cpu.items():
        print(f"{name} = {value:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
