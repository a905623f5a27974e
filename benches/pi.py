#!/usr/bin/env python3
"""rx16 interpolator bench (slow corner): INL and DNL over all 128 codes through the slice's own
clock chain, the carry settle sweep, the time step against the 1 ps deck, the model table's
interpolation error, and the T/H pair's sampling spacing under mismatch (doc/pi.md).

    python3 benches/pi.py --corner ss --dir build/pi/ss [--part all|inl|settle|skew]

The sign-off command runs the three parts as three benches side by side (pi, pisettle, piskew),
each on one core: the whole would be the run's longest by far.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rx16 import decks, mismatch, pideck, wave  # noqa: E402
from rx16.decks import BenchError  # noqa: E402

CYCLE = 8 * pideck.PERIOD   # the register's cycle from the bench (1 GHz, eight ck0 periods): at ss a step still
                            # moved ck0 by 0.3-0.8 ps between 260 and 385 ps after its edge (clkgen's self-bias
                            # follows the interpolator's swing with about 0.3 ns), so a code is read 0.9-1 ns on
READ_DELAY = CYCLE - pideck.PERIOD   # a code is read from ck0's one fall in [edge + READ_DELAY, edge + CYCLE)
CKR_HIGH = 80e-12           # the bench's ckr is high this long after each edge, and the next code's pins
PIN_AFTER = 100e-12         # change this long after it: the bench's own edges all lie in the cycle's first
                            # 120 ps, none in the read window
GLITCH_LATENCY = 60e-12     # the sweep's glitch count opens a code's cycle this long after its edge (as pistep)
T_FIRST = 1.5e-9            # the first register edge: reset is released at 0.2 ns, ck0 settled by 1.2 ns at ss
TMAX = 2e-12                # the bench's maximum time step (proven against TMAX_REF on a carry stretch)
TMAX_REF = 1e-12
CARRIES = (8, 32, 64, 0)    # the settle sweep's codes, each reached by +1 steps (7 -> 8 ... 127 -> 0)
APPROACH = 3                # codes stepped at the sweep's rate before each carry
HOLD = 20e-9                # the carry code is held this long: 5.4 time constants of vbn at ss (3.7 ns)
HOLD_READ = 1e-9            # the long hold's reading: ck0's falls in its last HOLD_READ
STRETCH = range(28, 37)     # the time step's carry stretch (31 -> 32)
MODEL_CODES = (0,)          # the model's code table: rx16/charz.py run_pi reads code 0 alone
INTERP_LIMIT = 1e-12        # the model table's interpolation error the architecture allows
SEEDS = range(1, 33)        # skew: 32 fixed seeds
SIGMA = mismatch.SIGMA      # 15 mV a device
SKEW_CELLS = ("pi", "clkgen", "th")
RAMP = (1.0e-9, 1.45e-9, 1.9e-9)   # skew: the T/Hs' input rises over the first two, falls back by the third
RAMP_V = 0.24               # by this much, differential (0.53 mV a ps)
SKEW_STOP = 1.95e-9
SKEW_READ = 20e-12          # held values read this long after each T/H's own clock fall


def plan_of(codes):
    """`codes` one a register cycle from T_FIRST on the bench's ckr (CKR_HIGH, PIN_AFTER)."""
    plan = pideck.bench_plan(codes, T_FIRST, CYCLE)
    plan.high, plan.lead = CKR_HIGH, CYCLE - PIN_AFTER
    plan.tstop = plan.edges[-1] + CYCLE
    return plan


def sweep_plan():
    """Codes 1..127 then 0, one a register cycle from T_FIRST; code 0 held from reset before."""
    return plan_of(list(range(1, 128)) + [0])


def read_windows(plan):
    return [(t + READ_DELAY, t + CYCLE) for t in plan.edges]


def reference(t, d):
    ref = wave.crossings(t, d["v(ckip,ckin)"], 0.0, "rise")
    if ref.size == 0:
        raise BenchError("pi: no bench clock crossing")
    return float(ref[0])


def falls_of(t, d, vdd, name="v(ck0)"):
    return wave.crossings(t, d[name], vdd / 2, "fall")


def read_codes(t, d, vdd, windows):
    """ck0's phase in each window (one fall each: a window with none or two fails the bench)."""
    falls = falls_of(t, d, vdd)
    phase, count, _ = pideck.code_phases(falls, windows, reference(t, d))
    if np.any(count != 1):
        bad = int(np.nonzero(count != 1)[0][0])
        raise BenchError(f"pi: {count[bad]} ck0 falls in read window {bad} where one was expected")
    return phase


def run_sweep(setup, rec):
    plan = sweep_plan()
    t, d = pideck.run_chain(setup, "pi_sweep", plan, TMAX)
    phases = read_codes(t, d, setup.vdd, read_windows(plan))
    first = read_codes(t, d, setup.vdd, [(T_FIRST - CYCLE + READ_DELAY, T_FIRST)])[0]
    # the sweep's own glitches, as pistep counts them (one register cycle a code, its falls averaged)
    cycles = [(e + GLITCH_LATENCY, e + GLITCH_LATENCY + CYCLE) for e in plan.edges]
    rec["sweep_glitches"] = pideck.count_glitches(t, d["v(ck0)"], setup.vdd, cycles, plan.codes, plan.edges[0],
                                                  cycles[-1][1], t_ref=reference(t, d), judged=(1, -127))
    by_code = dict(zip(plan.codes, phases))
    rec["phase"] = np.array([by_code[c] for c in range(128)])
    rec["code0_reset_diff"] = float(pideck.wrap(first - by_code[0]))
    return rec


def run_settle(setup, rec):
    """Each carry code reached by APPROACH +1 steps at the sweep's rate and held HOLD: the reading
    at the read delay against the long hold's, and the sweep's reading against the long hold's."""
    worst = []
    rec["settle"] = {}
    for c in CARRIES:
        codes = [(c - k) % 128 for k in range(APPROACH, -1, -1)]
        plan = plan_of(codes)
        t_c = plan.edges[-1]
        plan.tstop = t_c + HOLD
        t, d = pideck.run_chain(setup, f"pi_settle{c}", plan, TMAX)
        ref = reference(t, d)
        falls = falls_of(t, d, setup.vdd)
        read = read_codes(t, d, setup.vdd, [(t_c + READ_DELAY, t_c + CYCLE)])[0]
        hold, n, _ = pideck.code_phases(falls, [(t_c + HOLD - HOLD_READ, t_c + HOLD)], ref, least=4)
        # the settling curve: ck0's phase at a few delays after the step, each against the hold
        curve = []
        for delay in [x for x in (0.25e-9, 0.5e-9, 1e-9, 2e-9, 4e-9, 8e-9, 16e-9) if x < HOLD - HOLD_READ]:
            p, _, _ = pideck.code_phases(falls, [(t_c + delay, t_c + delay + pideck.PERIOD)], ref)
            curve.append((delay, float(pideck.wrap(p[0] - hold[0]))))
        diff = float(pideck.wrap(read - hold[0]))
        sweep = float(pideck.wrap(rec["phase"][c] - hold[0])) if "phase" in rec else float("nan")
        rec["settle"][c] = {"diff": diff, "sweep_diff": sweep, "curve": curve}
        worst.append(diff)
    return pideck.worst_abs(worst)[1]


def run_tstep(setup, rec):
    """The carry stretch at TMAX and at TMAX_REF: the largest difference of a code's reading and of
    a code step."""
    codes = list(STRETCH)
    plan = plan_of(codes)
    out = []
    for name, tmax in (("pi_stretch", TMAX), ("pi_stretch_1ps", TMAX_REF)):
        t, d = pideck.run_chain(setup, name, plan, tmax)
        out.append(read_codes(t, d, setup.vdd, read_windows(plan)))
    diff = pideck.wrap(out[0] - out[1])
    steps = pideck.wrap(np.diff(out[0]) - np.diff(out[1]))
    rec["tstep"] = {"codes": codes, "diff": diff.tolist(), "step_diff": steps.tolist()}
    return pideck.worst_abs(diff)[1], pideck.worst_abs(steps)[1]


def seeded_cells(netlist, seed):
    """pi, clkgen and the two T/Hs with their own delvtrand draws (rx16/mismatch.py) for one seed:
    (text, pi, clkgen, even th, odd th)."""
    parts, names = [], []
    for k, (top, tag) in enumerate((("pi", "pi"), ("clkgen", "clk"), ("th", "the"), ("th", "tho"))):
        text, name, _ = mismatch.uniquify(netlist, top, 1000 * seed + k, SIGMA, suffix=f"_{tag}{seed}")
        parts.append(text)
        names.append(name)
    return "\n".join(parts), names


def skew_lines(common=0.45):
    """The ramp on both T/Hs' input: up by RAMP_V over RAMP[0..1], back down by RAMP[2]."""
    t0, tp, t1 = RAMP
    half = RAMP_V / 4
    pts = lambda s: f"0 {common - s * half:.6f} {t0:.4g} {common - s * half:.6f} {tp:.4g} {common + s * half:.6f} {t1:.4g} {common - s * half:.6f}"  # noqa: E731
    return [f"vrp apinp 0 pwl({pts(1)})", f"vrn apinn 0 pwl({pts(-1)})"]


def skew_of(t, d, vdd):
    """The odd T/H's sampling instant less the even one's, less one UI (s): each found from its
    held values on the ramp's two slopes (rx16/pideck.py ramp_instant), the even against ck0's
    falls, the odd against ck0's falls one UI later (its own held values read after ck180's fall)."""
    f0 = falls_of(t, d, vdd)
    f180 = falls_of(t, d, vdd, "v(ck180)")
    f0 = f0[(f0 > RAMP[0] - pideck.UI) & (f0 < RAMP[2])]
    span = (RAMP[2] - RAMP[0]) / pideck.PERIOD
    for name, f in (("ck0", f0), ("ck180", f180[(f180 > RAMP[0]) & (f180 < RAMP[2])])):
        if f.size < span - 2:
            raise BenchError(f"skew: {name} fell {f.size} times over the ramp's {span:.1f} periods")
    pair = [f180[(f180 > f) & (f180 < f + 1.5 * pideck.UI)] for f in f0]
    if any(p.size != 1 for p in pair):
        raise BenchError("skew: a ck0 fall has no single ck180 fall within 1.5 UI after it")
    f180 = np.array([p[0] for p in pair])
    rate = RAMP_V / (RAMP[1] - RAMP[0])
    up, down = (RAMP[0] + 10e-12, RAMP[1] - 30e-12), (RAMP[1] + 30e-12, RAMP[2] - 10e-12)   # clear of the peak
    held_e = wave.sample(t, d["v(pithe_p,pithe_n)"], f0 + SKEW_READ)
    held_o = wave.sample(t, d["v(pitho_p,pitho_n)"], f180 + SKEW_READ)
    a_e, _ = pideck.ramp_instant(f0, held_e, RAMP, rate, up, down)
    a_o, _ = pideck.ramp_instant(f0 + pideck.UI, held_o, RAMP, rate, up, down)
    return a_o - a_e


def run_skew(setup, rec):
    plan = pideck.Plan([T_FIRST], [0], "own", tstop=SKEW_STOP)
    probes = ["v(ck0)", "v(ck180)", "v(ckip,ckin)", "v(pithe_p,pithe_n)", "v(pitho_p,pitho_n)"]
    skews, dead = {}, {}
    for seed in SEEDS:
        text, names = seeded_cells(setup.netlist, seed)
        t, d = pideck.run_chain(setup, f"pi_skew{seed}", plan, TMAX, extra=skew_lines(), probes=probes,
                                th_in="apinp apinn", cells=(text, names[0], names[1], names[2], names[3]))
        try:
            skews[seed] = skew_of(t, d, setup.vdd)
        except BenchError as error:     # the simulation ran; the seed's clocks or T/Hs did not
            dead[seed] = str(error)
        (setup.folder / f"pi_skew{seed}.dat").unlink(missing_ok=True)
    rec["skews"], rec["skew_dead"] = skews, dead
    if not skews:
        raise BenchError("skew: no seed gave both sampling instants")
    i, worst = pideck.worst_abs(list(skews.values()))
    return worst, list(skews)[i]


def write_codes(folder, phase, unwrapped, resid):
    lines = ["code,phase_ps,phase_deg,inl_deg"]
    lines += [f"{c},{phase[c] * 1e12:.4f},{unwrapped[c]:.4f},{resid[c]:.4f}" for c in range(128)]
    (Path(folder) / "pi_codes.csv").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="ss", help="a locked corner or a named crossing (tools/spice_header.py)")
    parser.add_argument("--set", action="append", default=[], help="corner parameter override, NAME=VALUE")
    parser.add_argument("--dir")
    parser.add_argument("--part", choices=("all", "inl", "settle", "skew"), default="all")
    args = parser.parse_args(argv)
    args.behavioural = []
    if args.dir is None and not os.environ.get("SIGNOFF_DIR"):
        args.dir = str(ROOT / "build" / "pi" / "-".join([args.corner, *args.set]))
    setup = pideck.make_setup(args)
    rec, figures, cpu = {}, {}, {}
    try:
        if args.part in ("all", "inl"):
            before = decks.children_cpu()
            run_sweep(setup, rec)
            cpu["cpu_sweep_s"] = decks.children_cpu() - before
            inl, dnl, unwrapped, resid = pideck.inl_dnl(range(128), rec["phase"])
            write_codes(setup.folder, rec["phase"], unwrapped, resid)
            err, at = pideck.interp_error(rec["phase"], MODEL_CODES)
            fewest, fewest_err = pideck.fewest_codes(rec["phase"], INTERP_LIMIT)
            before = decks.children_cpu()
            tstep, tstep_step = run_tstep(setup, rec)
            cpu["cpu_tstep_s"] = decks.children_cpu() - before
            figures.update(inl_deg=inl, dnl_deg=dnl, tstep_ps=tstep * 1e12, tstep_step_ps=tstep_step * 1e12,
                           interp_err_ps=err * 1e12, interp_err_code=at, code0_reset_ps=rec["code0_reset_diff"] * 1e12)
            if fewest is not None:     # else no table the model takes meets the limit: said below
                figures.update(interp_codes_1ps=fewest, interp_codes_1ps_err_ps=fewest_err * 1e12)
            rec["fewest"] = fewest
            g = rec["sweep_glitches"]
            figures.update(sweep_glitches=g.total, sweep_missing_edges=g.missing, sweep_extra_edges=g.extra,
                           sweep_narrow_pulses=g.runts, sweep_big_steps=g.steps, sweep_largest_step_codes=g.largest_step_codes,
                           sweep_narrowest_pulse_ps=g.narrowest_s * 1e12)
        if args.part in ("all", "settle"):
            before = decks.children_cpu()
            settle = run_settle(setup, rec)
            cpu["cpu_settle_s"] = decks.children_cpu() - before
            figures.update(settle_ps=settle * 1e12)
            if "phase" in rec:      # the sweep's own reading of each carry code against the hold
                figures.update(settle_sweep_ps=pideck.worst_abs([v["sweep_diff"] for v in rec["settle"].values()])[1] * 1e12)
        if args.part in ("all", "skew"):
            before = decks.children_cpu()
            skew, seed = run_skew(setup, rec)
            cpu["cpu_skew_s"] = decks.children_cpu() - before
            values = list(rec["skews"].values())
            figures.update(skew_seeds=len(SEEDS), skew_sigma_mv=SIGMA * 1e3, skew_dead_seeds=len(rec["skew_dead"]))
            if not rec["skew_dead"]:
                figures.update(skew_ps=skew * 1e12, skew_seed=seed)
            figures.update(skew_mean_ps=float(np.mean(values)) * 1e12, skew_std_ps=float(np.std(values)) * 1e12)
    except (BenchError, ValueError, mismatch.MismatchError) as error:
        print(f"pi: {error}", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    print(f"# interpolator at {corner}: bench I/Q -> pi -> clkgen -> ck0/ck180 with the T/H pair and the lane's clock "
          f"loads; register clocked from the bench every {CYCLE * 1e12:.0f} ps, a code read from ck0's fall "
          f"{READ_DELAY * 1e12:.0f}-{CYCLE * 1e12:.0f} ps after its edge; maximum step {TMAX * 1e12:g} ps")
    if "fewest" in rec and rec["fewest"] is None:
        print(f"# interpolation: no table of 1, 2, 4 .. 128 codes that the model takes (its phase rising with the code) "
              f"stays within {INTERP_LIMIT * 1e12:g} ps: ck0's phase steps back between some codes")
    if "settle" in rec:
        for c, v in rec["settle"].items():
            curve = " ".join(f"{d * 1e9:g}ns:{x * 1e12:+.3f}" for d, x in v["curve"])
            sweep = f", sweep {v['sweep_diff'] * 1e12:+.3f} ps" if "phase" in rec else ""
            print(f"# settle {(c - 1) % 128}->{c}: read {v['diff'] * 1e12:+.3f} ps{sweep} "
                  f"from the {HOLD * 1e9:g} ns hold; against it: {curve}")
    if "tstep" in rec:
        print("# time step: codes " + " ".join(f"{c}:{x * 1e12:+.3f}" for c, x in zip(rec["tstep"]["codes"], rec["tstep"]["diff"]))
              + f" ps ({TMAX * 1e12:g} ps less {TMAX_REF * 1e12:g} ps)")
    if "skews" in rec:
        print("# skew by seed (ps): " + " ".join(f"{s}:{x * 1e12:+.2f}" for s, x in rec["skews"].items()))
        for s, why in rec["skew_dead"].items():
            print(f"# skew seed {s}: no sampling instant ({why})")
        print(f"# mismatch: delvtrand sigma {SIGMA * 1e3:g} mV on every device of {', '.join(SKEW_CELLS)}, "
              f"{len(SEEDS)} fixed seeds; the sampling instant of each T/H from a ramp held on both slopes")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for name, value in cpu.items():
        print(f"{name} = {value:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    if rec.get("skew_dead"):    # every simulation ran: the circuit failed, which skew_dead_seeds shows
        print(f"pi: {len(rec['skew_dead'])} of {len(SEEDS)} mismatch seeds gave no sampling instant (a clock or T/H "
              "did not run): no skew_ps", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
