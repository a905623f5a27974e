#!/usr/bin/env python3
"""rx16 interpolator bench (every corner): the code ramped one code a ckr cycle through all 128
codes and the wrap, with a dip at each quadrant carry, on clkgen's own 1 GHz ckr: INL, DNL, the
largest step and the glitches, each code also read mid-cycle; at ss the settle hold on 7 -> 8 and
the time step against the 1 ps deck. `--part skew`: the T/H pair's sampling spacing and the
clocks' duty under mismatch, 32 seeds (doc/pi.md).

    python3 benches/pi.py --corner tt --dir build/pi/tt [--part ramp|skew]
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

CYCLE = pideck.CKR_CYCLE     # the register's clock: clkgen's own ckr, ck0 / 8 (1 GHz), one code a cycle at most
READ_DELAY = CYCLE - pideck.PERIOD   # a code is read from ck0's falls from here to LATENCY after the next rise (one
                            # or two falls): at ss a step still moved ck0 by 0.3-0.8 ps 260-385 ps after its edge
MID_DELAY = 0.5e-9          # each code also read from ck0's first fall from here (the settle within the cycle)
LATENCY = 60e-12            # a code reaches ck0 no sooner than this after its rise (register, decode, pi, clkgen):
                            # a code's cycle runs from its rise to the next rise, each this much later
PIN_AFTER = 0.25e-9         # the pins change this long after the rise before their own, 0.75 ns before it: clear of
LEAD = CYCLE - PIN_AFTER    # both readings, of the register's setup and of its hold
RISE_TOL = 20e-12           # a ckr rise may come this far from its prediction (INL's few ps on the line of code 0)
PIN_GUARD = 0.1e-9          # the pins still at least this long before and after each rise
T_FIRST = 2.0e-9            # the first code edge is ckr's first rise from here: reset released at 0.2 ns, ck0's
                            # fall within 0.1 ps of its phase from 2.0 ns at ss (clkgen's AC-coupled stages)
TMAX = 2e-12                # the bench's maximum time step (at ff 4 ps and more stopped: RX-2), proven at ss
TMAX_REF = 1e-12            # against this on the ramp's first codes
HOLD_CODE = 8               # at ss the ramp holds 8 after 7 -> 8, the carry that moved ck0 most (0.80 ps at 0.25 ns)
HOLD_CYCLES = 20            # more rises on 8: the pins and the register still 20.25 ns, 5.4 time constants of vbn
HOLD_READ = (19e-9, 20e-9)  # the hold's reading: ck0's falls this long after the step, its last ns before the pins move
CURVE = (0.25e-9, 0.5e-9, 1e-9, 2e-9, 4e-9, 8e-9, 16e-9)   # the settle curve's delays after the step
STRETCH_EDGES = 9           # the time step's stretch: the ramp's first nine rises at ss (1 .. 8 and 8 held once),
                            # the 7 -> 8 carry in it, against the ramp deck's own readings
SLOW = ("ss",)              # the corners with the hold and the time-step proof
MODEL_CODES = (0,)          # the model's code table: rx16/charz.py run_pi reads code 0 alone
INTERP_LIMIT = 1e-12        # the model table's interpolation error the architecture allows
SEEDS = range(1, 33)        # skew: 32 fixed seeds
SIGMA = mismatch.SIGMA      # 15 mV a device
SKEW_CELLS = ("pi", "clkgen", "th")
RAMP = (2.0e-9, 2.45e-9, 2.9e-9)   # skew: the T/Hs' input rises over the first two, falls back by the third, once
                                   # clkgen has settled from reset (2.0 ns at ss)
RAMP_V = 0.24               # by this much, differential (0.53 mV a ps)
SKEW_STOP = 2.95e-9
SKEW_READ = 20e-12          # held values read this long after each T/H's own clock fall


def ramp_plan(t0, slow, edges=None):
    """The ramp (pideck.ramp_codes, with the hold at a slow corner) from ckr's rise at t0 on, its
    rises predicted; `edges` keeps only the first so many (a short ramp, a stretch)."""
    codes = pideck.ramp_codes(hold_code=HOLD_CODE if slow else None, hold_cycles=HOLD_CYCLES if slow else 0)
    codes = codes[:edges] if edges else codes
    plan = pideck.Plan(pideck.predict_rises(t0, codes), codes, lead=LEAD)
    plan.tstop = plan.edges[-1] + CYCLE + LATENCY + 20e-12
    return plan


def reference(t, d):
    ref = wave.crossings(t, d["v(ckip,ckin)"], 0.0, "rise")
    if ref.size == 0:
        raise BenchError("pi: no bench clock crossing")
    return float(ref[0])


def falls_of(t, d, vdd, name="v(ck0)"):
    return wave.crossings(t, d[name], vdd / 2, "fall")


def rises_of(t, d, vdd):
    return wave.crossings(t, d["v(pickr)"], vdd / 2, "rise")


def first_rise(setup, rec):
    """ckr's first rise from T_FIRST, from the chain with code 0 from reset: the ramp's deck is
    the same until its pins first change, 0.75 ns after it."""
    plan = pideck.Plan([T_FIRST + CYCLE], [0], lead=LEAD)
    plan.tstop = T_FIRST + CYCLE + 50e-12
    t, d = pideck.run_chain(setup, "pi_prelude", plan, TMAX)
    rises = rises_of(t, d, setup.vdd)
    rises = rises[rises >= T_FIRST]
    if rises.size == 0:
        raise BenchError("pi: clkgen's ckr did not rise within a cycle of T_FIRST")
    rec["t0"] = float(rises[0])
    return rec["t0"]


def read(t, d, vdd, plan):
    """ckr's rises checked against the plan, and ck0's phase in each cycle: the mean of its falls
    from READ_DELAY after the rise to LATENCY after the next (one or two falls, on the circle), and
    its first fall from MID_DELAY: (rises, phase, mid phase, code 0's phase from reset, read alike)."""
    rises = pideck.check_rises(rises_of(t, d, vdd), plan.edges, plan.lead, RISE_TOL, PIN_GUARD)
    ends = np.append(rises[1:], rises[-1] + CYCLE) + LATENCY
    falls = falls_of(t, d, vdd)
    ref = reference(t, d)
    phase, _, _ = pideck.code_phases(falls, [(r + READ_DELAY, e) for r, e in zip(rises, ends)], ref)
    mid = pideck.first_phases(falls, rises + MID_DELAY, ref)
    reset, _, _ = pideck.code_phases(falls, [(rises[0] - pideck.PERIOD, rises[0] + LATENCY)], ref)
    return rises, phase, mid, float(reset[0])


def run_ramp(setup, rec, slow, edges=None):
    plan = ramp_plan(rec["t0"], slow, edges)
    t, d = pideck.run_chain(setup, "pi_ramp", plan, TMAX)
    rises, phase, mid, reset = read(t, d, setup.vdd, plan)
    rec.update(plan=plan, rises=rises, read=phase, mid=mid, reset=reset)
    ends = np.append(rises[1:], rises[-1] + CYCLE)
    cycles = [(r + LATENCY, e + LATENCY) for r, e in zip(rises, ends)]
    rec["glitches"] = pideck.count_glitches(t, d["v(ck0)"], setup.vdd, cycles, plan.codes, rises[0], cycles[-1][1],
                                            t_ref=reference(t, d))
    if slow and not edges:
        k = plan.codes.index(HOLD_CODE)
        rec["settle"], rec["curve"] = hold_settle(falls_of(t, d, setup.vdd), rises[k], phase[k], reference(t, d))
    return plan


def hold_settle(falls, t_step, reading, ref):
    """The held code's reading less the mean of ck0's falls HOLD_READ after its step (s), and the
    curve: ck0's first fall from each delay of CURVE, less the same mean."""
    hold, _, _ = pideck.code_phases(falls, [(t_step + HOLD_READ[0], t_step + HOLD_READ[1])], ref, least=4)
    curve = pideck.first_phases(falls, t_step + np.array(CURVE), ref)
    return float(pideck.wrap(reading - hold[0])), [(d, float(pideck.wrap(p - hold[0]))) for d, p in zip(CURVE, curve)]


def run_tstep(setup, rec):
    """The ramp's first STRETCH_EDGES rises again at TMAX_REF: the largest difference of a code's
    reading (from reset included) and of a code step against the ramp deck's."""
    plan = ramp_plan(rec["t0"], True, STRETCH_EDGES)
    t, d = pideck.run_chain(setup, "pi_stretch_1ps", plan, TMAX_REF)
    _, phase, _, reset = read(t, d, setup.vdd, plan)
    diff, worst, worst_step = tstep_of(np.append(rec["reset"], rec["read"][:STRETCH_EDGES]), np.append(reset, phase))
    rec["tstep"] = {"codes": [0] + plan.codes, "diff": diff.tolist()}
    return worst, worst_step


def tstep_of(coarse, fine):
    """The readings at the bench's step less those at the reference step, each on the circle (s),
    the worst of them and the worst difference of a step between neighbours."""
    coarse, fine = np.asarray(coarse, float), np.asarray(fine, float)
    if coarse.shape != fine.shape or coarse.size < 2:
        raise BenchError("time step: the two decks' readings differ in number")
    diff = pideck.wrap(coarse - fine)
    steps = pideck.wrap(np.diff(coarse) - np.diff(fine))
    return diff, pideck.worst_abs(diff)[1], pideck.worst_abs(steps)[1]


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
    plan = pideck.Plan([T_FIRST], [0], lead=LEAD, tstop=SKEW_STOP)
    probes = ["v(ck0)", "v(ck180)", "v(ckip,ckin)", "v(pithe_p,pithe_n)", "v(pitho_p,pitho_n)"]
    skews, dead, clocks = {}, {}, {}
    for seed in SEEDS:
        text, names = seeded_cells(setup.netlist, seed)
        t, d = pideck.run_chain(setup, f"pi_skew{seed}", plan, TMAX, extra=skew_lines(), probes=probes,
                                th_in="apinp apinn", cells=(text, names[0], names[1], names[2], names[3]))
        try:
            clocks[seed] = pideck.seed_clocks(t, d["v(ck0)"], d["v(ck180)"], setup.vdd / 2, RAMP[0], RAMP[2])
        except ValueError as error:     # a clock stopped or ran irregularly: no duty, said in the table
            clocks[seed] = str(error)
        try:
            skews[seed] = skew_of(t, d, setup.vdd)
        except BenchError as error:     # the simulation ran; the seed's clocks or T/Hs did not
            dead[seed] = str(error)
        (setup.folder / f"pi_skew{seed}.dat").unlink(missing_ok=True)
    rec["skews"], rec["skew_dead"], rec["clocks"] = skews, dead, clocks
    if not skews:
        raise BenchError("skew: no seed gave both sampling instants")
    i, worst = pideck.worst_abs(list(skews.values()))
    return worst, list(skews)[i]


def duty_error(clocks):
    """The duty farthest from 50 % over both clocks of the seeds that gave one, less 50 (%), its
    seed, and how many seeds gave one: (error, seed, count), (None, None, 0) when none did.
    clocks: {seed: (ck0 duty, ck180 duty, spacing) or why there is none (text)}."""
    rows = [(seed, v) for seed, v in clocks.items() if not isinstance(v, str)]
    errors = []
    for seed, v in rows:
        if len(v) != 3 or not np.all(np.isfinite(np.asarray(v, float))):
            raise BenchError(f"skew: seed {seed}'s clocks are not three finite figures")
        errors += [(seed, v[0] - 50.0), (seed, v[1] - 50.0)]
    if not errors:
        return None, None, 0
    i, worst = pideck.worst_abs([e for _, e in errors])
    return worst, errors[i][0], len(rows)


def skew_table(rec):
    """The per-seed lines: seed, spacing error (ps), ck0 and ck180 duty (%), ck180's fall after
    ck0's (ps), and why a seed gave none."""
    rows = []
    for seed in SEEDS:
        skew = rec["skews"].get(seed)
        clocks = rec["clocks"].get(seed)
        why = "; ".join(x for x in (rec["skew_dead"].get(seed), clocks if isinstance(clocks, str) else None) if x)
        nums = clocks if isinstance(clocks, tuple) else (None, None, None)
        cells = [f"{skew * 1e12:.3f}" if skew is not None else "",
                 *(f"{x:.3f}" if x is not None else "" for x in (nums[0], nums[1])),
                 f"{nums[2] * 1e12:.3f}" if nums[2] is not None else ""]
        rows.append((seed, cells, why))
    return rows


def write_codes(folder, phase, unwrapped, resid):
    lines = ["code,phase_ps,phase_deg,inl_deg"]
    lines += [f"{c},{phase[c] * 1e12:.4f},{unwrapped[c]:.4f},{resid[c]:.4f}" for c in range(128)]
    (Path(folder) / "pi_codes.csv").write_text("\n".join(lines) + "\n")


def write_cycles(folder, rec):
    """pi_ramp.csv: each register cycle's rise (predicted and come), code, reading and mid-cycle reading."""
    plan = rec["plan"]
    lines = ["cycle,code,rise_ns,predicted_ns,read_ps,mid_ps,mid_less_read_ps"]
    for k, (c, r, p, a, m) in enumerate(zip(plan.codes, rec["rises"], plan.edges, rec["read"], rec["mid"])):
        lines.append(f"{k},{c},{r * 1e9:.6f},{p * 1e9:.6f},{a * 1e12:.4f},{m * 1e12:.4f},{pideck.wrap(m - a) * 1e12:.4f}")
    (Path(folder) / "pi_ramp.csv").write_text("\n".join(lines) + "\n")


def ramp_figures(rec, slow, short):
    """The figures of a ramp run (a short ramp: its glitches and readings alone)."""
    g = rec["glitches"]
    mid = pideck.wrap(rec["mid"] - rec["read"])
    k, worst_mid = pideck.worst_abs(mid)
    rise_err = pideck.worst_abs(rec["rises"] - np.array(rec["plan"].edges))[1]
    figures = {}
    if not short:
        phase, again = pideck.ramp_readings(rec["plan"].codes, rec["read"])
        rec["phase"], rec["again"] = phase, again
        inl, dnl, unwrapped, resid = pideck.inl_dnl(range(128), phase)
        rec["unwrapped"], rec["resid"] = unwrapped, resid
        err, at = pideck.interp_error(phase, MODEL_CODES)
        fewest, fewest_err = pideck.fewest_codes(phase, INTERP_LIMIT)
        rec["fewest"] = fewest
        figures.update(inl_deg=inl, dnl_deg=dnl)
    figures.update(glitches=g.total, missing_edges=g.missing, extra_edges=g.extra, narrow_pulses=g.runts,
                   big_steps=g.steps, largest_step_codes=g.largest_step_codes, narrowest_pulse_ps=g.narrowest_s * 1e12,
                   settle_mid_ps=worst_mid * 1e12, settle_mid_code=rec["plan"].codes[k], ckr_rise_err_ps=rise_err * 1e12)
    if not short:
        figures.update(dip_ps=pideck.worst_abs([x for _, _, x in again])[1] * 1e12,
                       code0_reset_ps=float(pideck.wrap(rec["reset"] - phase[0])) * 1e12,
                       interp_err_ps=err * 1e12, interp_err_code=at)
        if fewest is not None:     # else no table the model takes meets the limit: said in the log
            figures.update(interp_codes_1ps=fewest, interp_codes_1ps_err_ps=fewest_err * 1e12)
        if slow:
            figures.update(settle_ps=rec["settle"] * 1e12)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", help="a locked corner or a named crossing (tools/spice_header.py)")
    parser.add_argument("--set", action="append", default=[], help="corner parameter override, NAME=VALUE")
    parser.add_argument("--dir")
    parser.add_argument("--part", choices=("ramp", "skew"), default="ramp")
    parser.add_argument("--edges", type=int, help="a short ramp of this many register edges, to price the deck "
                                                  "(prints its readings, glitches and cpu_s; no INL)")
    args = parser.parse_args(argv)
    args.behavioural = []
    if args.dir is None and not os.environ.get("SIGNOFF_DIR"):
        args.dir = str(ROOT / "build" / "pi" / "-".join([args.corner, *args.set, *([args.part] if args.part != "ramp" else [])]))
    setup = pideck.make_setup(args)
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    slow = corner in SLOW
    rec, figures, cpu = {}, {}, {}
    try:
        if args.part == "ramp":
            before = decks.children_cpu()
            first_rise(setup, rec)
            cpu["cpu_prelude_s"] = decks.children_cpu() - before
            before = decks.children_cpu()
            run_ramp(setup, rec, slow, args.edges)
            cpu["cpu_ramp_s"] = decks.children_cpu() - before
            figures.update(ramp_figures(rec, slow, bool(args.edges)))
            write_cycles(setup.folder, rec)
            if not args.edges:
                write_codes(setup.folder, rec["phase"], rec["unwrapped"], rec["resid"])
            if slow and not args.edges:
                before = decks.children_cpu()
                tstep, tstep_step = run_tstep(setup, rec)
                cpu["cpu_tstep_s"] = decks.children_cpu() - before
                figures.update(tstep_ps=tstep * 1e12, tstep_step_ps=tstep_step * 1e12)
        else:
            before = decks.children_cpu()
            skew, seed = run_skew(setup, rec)
            cpu["cpu_skew_s"] = decks.children_cpu() - before
            values = list(rec["skews"].values())
            figures.update(skew_seeds=len(SEEDS), skew_sigma_mv=SIGMA * 1e3, skew_dead_seeds=len(rec["skew_dead"]))
            if not rec["skew_dead"]:
                figures.update(skew_ps=skew * 1e12, skew_seed=seed)
            figures.update(skew_mean_ps=float(np.mean(values)) * 1e12, skew_std_ps=float(np.std(values)) * 1e12)
            duty, duty_seed, clocked = duty_error(rec["clocks"])
            figures.update(duty_seeds=clocked)
            if duty is not None:     # else no seed clocked: duty_seeds = 0 says so
                figures.update(duty_err_pct=duty, duty_err_seed=duty_seed)
    except (BenchError, ValueError, mismatch.MismatchError) as error:
        print(f"pi: {error}", file=sys.stderr)
        return 1
    if args.part == "ramp":
        print_ramp(rec, corner, slow, args.edges)
    else:
        print_skew(rec, setup.folder)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for name, value in cpu.items():
        print(f"{name} = {value:.1f}")
    print(f"cpu_s = {sum(cpu.values()):.1f}")
    if rec.get("skew_dead"):    # every simulation ran: the circuit failed, which skew_dead_seeds shows
        print(f"pi: {len(rec['skew_dead'])} of {len(SEEDS)} mismatch seeds gave no sampling instant (a clock or T/H "
              "did not run): no skew_ps", file=sys.stderr)
    return 0


def print_ramp(rec, corner, slow, short):
    plan = rec["plan"]
    print(f"# interpolator at {corner}: bench I/Q -> pi -> clkgen -> ck0/ck180 with the T/H pair and the lane's clock "
          f"loads; the register on clkgen's own ckr, {len(plan.codes)} rises from {rec['t0'] * 1e9:.4f} ns, one code a "
          f"cycle at most, the pins changing {PIN_AFTER * 1e9:g} ns after the rise before; a code read from ck0's falls "
          f"{READ_DELAY * 1e9:g} ns after its rise to {LATENCY * 1e9:g} ns after the next, and its first fall from "
          f"{MID_DELAY * 1e9:g} ns; "
          f"maximum step {TMAX * 1e12:g} ps" + (f"; a short ramp of {short} edges" if short else ""))
    print("# mid-cycle reading less the reading (ps), by cycle code: "
          + " ".join(f"{c}:{pideck.wrap(m - a) * 1e12:+.2f}" for c, a, m in zip(plan.codes, rec["read"], rec["mid"])))
    g = rec["glitches"]
    print(f"# glitches: missing {g.missing}, extra {g.extra}, narrow {g.runts}, steps over {pideck.STEP_LIMIT:g} codes "
          f"{g.steps}; largest step {g.largest_step_codes:.2f} codes (cycle {g.worst_step_at}), narrowest pulse "
          f"{g.narrowest_s * 1e12:.1f} ps")
    if short:
        return
    print("# dips, re-reading less the ramp's reading (ps): " + " ".join(f"{c}:{x * 1e12:+.3f}" for _, c, x in rec["again"]))
    if rec["fewest"] is None:
        print(f"# interpolation: no table of 1, 2, 4 .. 128 codes that the model takes (its phase rising with the code) "
              f"stays within {INTERP_LIMIT * 1e12:g} ps: ck0's phase steps back between some codes")
    if slow:
        curve = " ".join(f"{d * 1e9:g}ns:{x * 1e12:+.3f}" for d, x in rec["curve"])
        print(f"# settle {HOLD_CODE - 1}->{HOLD_CODE}: read {rec['settle'] * 1e12:+.3f} ps from the hold "
              f"({HOLD_READ[0] * 1e9:g}-{HOLD_READ[1] * 1e9:g} ns after the step); against it: {curve}")
    if "tstep" in rec:
        print("# time step: codes " + " ".join(f"{c}:{x * 1e12:+.3f}" for c, x in zip(rec["tstep"]["codes"], rec["tstep"]["diff"]))
              + f" ps ({TMAX * 1e12:g} ps less {TMAX_REF * 1e12:g} ps)")


def print_skew(rec, folder):
    rows = skew_table(rec)
    head = "seed,skew_ps,ck0_duty_pct,ck180_duty_pct,ck180_fall_ps,note"
    text = [head] + [",".join([str(s), *cells, '"' + why.replace('"', "'") + '"' if why else ""]) for s, cells, why in rows]
    (Path(folder) / "pi_skew.csv").write_text("\n".join(text) + "\n")
    print("# seed  spacing ps  ck0 duty %  ck180 duty %  ck180 fall after ck0 ps  (no figure: why)")
    for s, cells, why in rows:
        print(f"# {s:4d}  " + "  ".join(f"{c or '-':>10}" for c in cells) + (f"  ({why})" if why else ""))
    print(f"# mismatch: delvtrand sigma {SIGMA * 1e3:g} mV on every device of {', '.join(SKEW_CELLS)}, "
          f"{len(SEEDS)} fixed seeds; the sampling instant of each T/H from a ramp held on both slopes; duty and "
          f"ck180's fall after ck0's over the ramp's whole cycles, each the cycle farthest from nominal")


if __name__ == "__main__":
    sys.exit(main())
