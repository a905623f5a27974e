#!/usr/bin/env python3
"""rx16 offset bench: the trimmed input offset of the ctle -> th -> slicer chain over 32 fixed
mismatch seeds, with the RTL's own search closing the loop inside each seed's transient.

Under the sign-off command (bench `offset`) it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in
$SIGNOFF_DIR and prints `name = number` figures; by hand,
`python3 benches/offset.py --corner ss [--set wscale=2] [--dir build/...]`. doc/offset.md has the
bench, how it reads and its figures.
"""
import argparse
import csv
import json
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rx16 import mismatch, wave  # noqa: E402
from rx16.prbs import prbs7  # noqa: E402
from rx16 import offset as om  # noqa: E402
from rx16.decks import (ERROR, FE_CLOCK, BenchError, child_cpu, code_pins, dac_legs_op, make_setup,  # noqa: E402
                        op_from_transient, read_dac_op, slicer_held_dac)

SEEDS = list(range(1, 33))   # the fixed seeds
SIGMA = mismatch.SIGMA       # V, delvtrand sigma a device
CELLS = ["ctle", "th", "slicer", "slicer_k256"]
PK = {"ss": 0, "tt": 2, "ff": 1}   # the peaking code the lane's pick gives at each corner (design runs)
SETTLE = 20                  # trim's settle count, written over APB: six DAC time constants at ss (3.2 ns), the
                             # architecture's least; the register's reset value 40 also covers lms's 2 h1 steps
WIN = 2                      # clk1g cycles of running clock before each vote's cycle: 16 periods
DELAY = 100e-12              # the RTL side's output delay: longer than any step, so ngspice never has to
                             # take back a step that the Verilog has already run past (at 1 ps every
                             # run stopped with the time step too small at an event)
PHASE = 60e-12               # ck0 rises this long after a clk1g edge (one of 62.5 ps a side); the gate
                             # switches between edges of ck0 and (62.5 ps later) of ck180, so no runt
STEPS = 8                    # bisection steps a side: 768 codes to 3 (0.19 mV at the CTLE input)
LO, HI, ALO, AHI = 128, 896, 32, 992   # bracket and approach levels (codes; 512 = 0 V)
BIS_FS = 0.064               # V: the far end's open-circuit DC input at code 0 (-) and 1024 (+), cal = 0
TX_OC = 0.8                  # V: the far end's open-circuit data, +-0.8 V differential (1.6 Vppd)
TSTEP, TMAX = "10p", "5p"    # the transient's print and largest step: at 20 and 50 ps a StrongARM's first
                             # evaluation stopped the run with the time step too small (design runs)
GUARD = False                # step_guard: in design runs a sine-forced step stopped the run in a quiet stretch
VOTES = 11                   # trim's steps a pass: nine bits and the round's two


def cell_text(netlist, name):
    found = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", netlist, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"offset: no subcircuit {name} in the netlist")
    return found[0]


def chain_text(pk):
    """The chain as the lane wires it: ctle, both T/Hs, the even T/H's three slicers (dhe and ee
    with their DACs, trimmed; dle held at 256), the odd T/H's three held at 256, wires and q loads."""
    pk1, pk0 = code_pins("pk", pk, 2)
    cd = " ".join(f"c_dhe{b}" for b in range(8, -1, -1))
    ce = " ".join(f"c_ee{b}" for b in range(8, -1, -1))
    lines = [f".subckt offset_chain tinp tinn the_p the_n ck0 ck180 cal vbn srstn {cd} {ce} qdhe qee vdd vss",
             f"xctle tinp tinn eqp eqn {'vdd' if pk1 == 'vdd' else 'vss'} {'vdd' if pk0 == 'vdd' else 'vss'} cal vbn vdd vss ctle",
             "cw_eqp eqp vss {2f*wscale*cspread}", "cw_eqn eqn vss {2f*wscale*cspread}",
             "xthe eqp eqn the_p the_n ck0 ck180 vdd vss th", "xtho eqp eqn tho_p tho_n ck180 ck0 vdd vss th"]
    lines += [f"cw_{n} {n} vss {{1f*wscale*cspread}}" for n in ("the_p", "the_n", "tho_p", "tho_n")]
    lines += [f"xs_dhe the_p the_n ck180 qdhe qdhe_b {cd} srstn vdd vss slicer",
              f"xs_ee the_p the_n ck180 qee qee_b {ce} srstn vdd vss slicer",
              "xs_dle the_p the_n ck180 qdle qdle_b srstn vdd vss slicer_k256"]
    lines += [f"xs_{s} tho_p tho_n ck0 q{s} q{s}_b srstn vdd vss slicer_k256" for s in ("dho", "dlo", "eo")]
    for s in ("dhe", "ee", "dle", "dho", "dlo", "eo"):   # dfe_sel's gates and 1 fF of wire
        lines += [f"cq_{s} q{s} vss {{2.5f*cspread}}", f"cqb_{s} q{s}_b vss {{2.5f*cspread}}"]
    return "\n".join(lines + [".ends offset_chain"])


def build_tb(folder, settle, cont):
    """Compile the RTL side (benches/offset_tb.sv with rtl/trim.sv) for Icarus under d_cosim."""
    out = folder / f"offset_tb_{'cont' if cont else 'gated'}.vvp"
    params = {"SETTLE": settle, "WIN": WIN, "CONT": int(cont), "STEPS": STEPS, "LO": LO, "HI": HI, "ALO": ALO, "AHI": AHI}
    cmd = ["iverilog", "-g2012", "-o", str(out)] + [f"-Poffset_tb.{k}={v}" for k, v in params.items()]
    cmd += [str(ROOT / "benches" / "offset_tb.sv"), str(ROOT / "rtl" / "trim.sv")]
    done = subprocess.run(cmd, capture_output=True, text=True)
    if done.returncode or not out.is_file():
        raise BenchError(f"offset: iverilog failed: {done.stderr.strip()[:400]}")
    return out.name


def schedule(settle, cont):
    """The RTL side's timetable, which no decision changes (s): the eleven votes of the pass, when
    cal is released, when the trials begin, and the spans in which transistors switch (the clock
    running, code writes, the releases of reset and cal)."""
    ns = 1e-9
    votes = [(2.5 + (j + 1) * (settle + 3)) * ns for j in range(VOTES)]
    t_cal = votes[-1] + 2 * ns
    t0 = t_cal + 3 * ns
    spans = [(0.19 * ns, 0.45 * ns), (3.49 * ns, 3.75 * ns), (t_cal - 0.01 * ns, t_cal + 0.3 * ns)]
    if cont:
        spans.append((3.49 * ns, t_cal + 0.2 * ns))
    else:
        spans += [(v - (WIN + 1.01) * ns, v - 0.6 * ns) for v in votes]
    spans += [(v + 0.99 * ns, v + 1.25 * ns) for v in votes]
    spans += [(t0 + (3 * k - 0.01) * ns, t0 + (3 * k + 2.2) * ns) for k in range(2 * STEPS)]
    return votes, t_cal, t0, spans


def step_guard(spans, period=30e-12):
    """A source that keeps ngspice's steps to about 2 ps inside `spans` and leaves them free outside:
    a sine of `period` on a capacitor, whose truncation error sets the step, switched on by a
    breakpoint-free envelope. (A StrongARM evaluated with a larger step failed in Newton: the
    lane's 2 ps; a global 5 ps maximum costs the settling spans as much as the clocked ones.)"""
    merged = []
    for a, b in sorted(spans):
        if merged and a <= merged[-1][1] + 30e-12:
            merged[-1] = (merged[-1][0], max(merged[-1][1], b))
        else:
            merged.append((a, b))
    pts = [(0.0, 0.0)]
    for a, b in merged:
        pts += [(a - 10e-12, 0.0), (a, 1.0), (b, 1.0), (b + 10e-12, 0.0)]
    pairs = ", ".join(f"{t:.6g}, {v:g}" for t, v in pts)
    return [f"bguard guard 0 v = pwl(time, {pairs}) * sin(6.283185307*time/{period:.4g})", "cguard guard 0 1f"]


def tstop(settle):
    """When the RTL side has printed its end line (s), and a little more: 2 x STEPS trials of 3 ns."""
    _, _, t0, _ = schedule(settle, False)
    return t0 + (6 * STEPS + 0.3) * 1e-9


def periodic_pwl(points, period, origin):
    """A breakpoint-free periodic wave for a B source: pwl of the time folded into one period."""
    tau = f"(time-{origin:.9g}-{period:.9g}*floor((time-{origin:.9g})/{period:.9g}))"
    return f"pwl({tau}, " + ", ".join(f"{t:.9g}, {v:.6g}" for t, v in points) + ")"


def clock_wave():
    """ck0's shape over one 125 ps period from a clk1g edge: 15 ps edges, rising at PHASE."""
    r, h = PHASE, 7.5e-12
    f = r + 62.5e-12 - 125e-12          # its fall, one period earlier
    lvl0 = (0 - (f - h)) / (2 * h)      # at tau = 0 it is still falling
    lvl0 = min(max(1 - lvl0, 0.0), 1.0)
    return [(0.0, lvl0), (f + h, 0.0), (r - h, 0.0), (r + h, 1.0), (f + 125e-12 - h, 1.0), (125e-12, lvl0)]


def prbs_wave():
    """PRBS7 at 16 Gb/s, +-1 with 15 ps edges centred on the bit boundaries, over its 127 bits."""
    bits = prbs7(127)
    ui, h = 62.5e-12, 7.5e-12
    pts = []
    for k, b in enumerate(bits):
        v = 1.0 if b else -1.0
        pts += [(k * ui + h, v), ((k + 1) * ui - h, v)]
    first = 1.0 if bits[0] else -1.0
    last = 1.0 if bits[-1] else -1.0
    mid = (first + last) / 2
    return [(0.0, mid)] + pts + [(127 * ui, mid)]


def seed_deck(setup, seed, chain, vvp, settle, tag):
    """One seed's deck: the far end through 50 ohm into rx_term, the chain with its draws, the
    bench's gated clock drivers, the RTL side in d_cosim. Returns (text, draws, probes, chain text, top)."""
    text, top, draws = mismatch.uniquify(chain, "offset_chain", seed, SIGMA, CELLS)
    vdd = setup.vdd
    cd = " ".join(f"c_dhe{b}" for b in range(8, -1, -1))
    ce = " ".join(f"c_ee{b}" for b in range(8, -1, -1))
    bis = [f"b{i}" for i in range(9, -1, -1)]
    digital = [f"d_dhe{b}" for b in range(8, -1, -1)] + [f"d_ee{b}" for b in range(8, -1, -1)]
    digital += ["d_gate", "d_cal"] + [f"d_{b}" for b in bis]
    bisum = " + ".join(f"v(a_b{i})*{2 ** i}" for i in range(10))
    origin = 0.5e-9 + DELAY - 14e-12    # the RTL side's writes land 15-40 ps after this (clk1g's edge, DELAY,
                                        # up to a step of the clock's detection), where ck0 is low
    ck = periodic_pwl(clock_wave(), 125e-12, origin)
    data = periodic_pwl(prbs_wave(), 127 * 62.5e-12, origin)
    lines = [f"* rx16 offset: seed {seed}, delvtrand sigma {SIGMA * 1e3:g} mV on every device of ctle, th and slicer",
             setup.header, setup.netlist, FE_CLOCK, text,
             f'.model ocosim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={DELAY:.4g}',
             f".model oadc adc_bridge(in_low={0.4 * vdd:.4g} in_high={0.6 * vdd:.4g} rise_delay=1e-12 fall_delay=1e-12)",
             # code and cal pins: 100 ps edges (at 20 ps, 18 pins switching together stopped the run with the
             # time step too small in design runs at ss; they settle for 20 ns before any decision)
             f".model opin dac_bridge(out_low=0 out_high={vdd:.6g} t_rise=100e-12 t_fall=100e-12)",
             ".model obit dac_bridge(out_low=0 out_high=1 t_rise=15e-12 t_fall=15e-12)",
             "vdd vdd 0 {vdd}", "iref vdd ref 20u", "xbias ref vbn vdd 0 bias",
             "vclk clk1g 0 pulse(0 {vdd} 0.49n 20p 20p 480p 1n)",
             "vsrst srst_s 0 pwl(0 0 0.2n 0 0.22n {vdd})", "rsrst srst_s srstn 100",
             "aq [clk1g qee qdhe] [d_clk d_qe d_qd] oadc",
             "atb [d_clk d_qe d_qd] [" + " ".join(digital) + "] ocosim",
             "acode [" + " ".join(digital[:18] + ["d_cal"]) + "] [" + cd + " " + ce + " cal] opin",
             "abit [d_gate " + " ".join(f"d_{b}" for b in bis) + "] [g0 " + " ".join(f"a_{b}" for b in bis) + "] obit",
             # ck180's gate: ck0's, 62.5 ps later (a matched line: half the voltage)
             "rg0 g0 g0t 50", "tg180 g0t 0 g180 0 z0=50 td=62.5p", "rg180 g180 0 50",
             f"bck0 ck0s 0 v = {vdd:.6g}*v(g0)*{ck}",
             f"bck180 ck180s 0 v = {vdd:.6g}*2*v(g180)*(1-{ck})",
             "rck0 ck0s ck0r 100", "rck180 ck180s ck180r 100",
             "xck0 ck0r ck0 vdd 0 fe_ckbuf", "xck180 ck180r ck180 vdd 0 fe_ckbuf",
             "cw_ck0 ck0 0 {6f*wscale*cspread+0.8f*cspread}", "cw_ck180 ck180 0 {6f*wscale*cspread+0.8f*cspread}",
             # the far end's open-circuit difference: PRBS7 at +-TX_OC while cal = 1 and the clock runs,
             # its mid level while it stops; once cal = 0, a DC input from the RTL side's code
             f"bvd vd 0 v = v(cal)/{vdd:.6g}*{TX_OC}*v(g0)*{data} + (1-v(cal)/{vdd:.6g})*{BIS_FS}*(({bisum})/512-1)",
             ".param vc={0.45*vdd/0.7}",
             "bfp fsp 0 v = {vc} + 0.5*v(vd)", "bfn fsn 0 v = {vc} - 0.5*v(vd)",
             "rfp fsp padp 50", "rfn fsn padn 50",
             "xterm padp padn tinp tinn vcm vdd 0 rx_term",
             "cw_tinp tinp 0 {2f*wscale*cspread}", "cw_tinn tinn 0 {2f*wscale*cspread}",
             f"xc tinp tinn the_p the_n ck0 ck180 cal vbn srstn {cd} {ce} qdhe qee vdd 0 {top}"]
    probes = ["v(tinp,tinn)", "v(the_p,the_n)", "v(the_p)", "v(the_n)", "v(ck0)", "v(qdhe)",
              "v(xc.xs_dhe.refp,xc.xs_dhe.refn)"]
    if GUARD:
        lines += step_guard(schedule(settle, "cont" in vvp)[3])
    lines += [f".tran {TSTEP} {tstop(settle):.6g} 0 {TMAX}",
              ".save v(tinp) v(tinn) v(the_p) v(the_n) v(ck0) v(qdhe) v(xc.xs_dhe.refp) v(xc.xs_dhe.refn)",
              ".control", "set wr_singlescale", "run", "rusage all", f"wrdata {tag}.dat " + " ".join(probes),
              "quit", ".endc", ".end", ""]
    return "\n".join(lines), draws, probes, text, top


def run_ngspice(folder, name, text):
    """One ngspice run in `folder`, its own CPU from wait4 (runs may go side by side by hand):
    (log, cpu s, wall s); BenchError unless it finished."""
    (folder / f"{name}.sp").write_text(text)
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(ROOT / "tools" / "spiceinit"))
    start = time.monotonic()
    with open(folder / f"{name}.log", "w") as out:
        proc = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT)
        _, status, use = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    cpu, wall = use.ru_utime + use.ru_stime, time.monotonic() - start
    log = (folder / f"{name}.log").read_text(errors="replace")
    bad = ERROR.search(log)
    if proc.returncode or bad or ("Simulation executed" not in log and "No. of Data Rows" not in log):
        raise BenchError(f"{name}: ngspice failed ({bad[0].strip() if bad else 'exit ' + str(proc.returncode)}); see {folder / (name + '.log')}")
    if op_from_transient(log):
        raise BenchError(f"{name}: the operating point came from ngspice's transient operating point")
    return log, cpu, wall


def judge_seed(setup, seed, log, probes, tag, settle, cont):
    """The seed's record from its log and waves: trim code, residual from each side at the slicer
    input, the chain's gain, the DC input's scale and the T/H output's common mode."""
    rec = om.read_log(log, STEPS, LO, HI)
    t, d = om.read_trace(setup.folder / f"{tag}.dat", probes)
    if t[-1] < max(tr[-1][0] for tr in rec["trials"].values()):
        raise BenchError(f"offset: seed {seed}: the waves end before the last trial")
    # each trial: the last hold at the approach level and the last at the trial level, the clock
    # stopping at the edge a nanosecond before the trial is read
    votes, _, _, _ = schedule(settle, cont)
    got = [tv for tv, _, _ in rec["votes"]]
    if len(got) != VOTES or max(abs(a - b) for a, b in zip(got, votes)) > 20e-12:
        raise BenchError(f"offset: seed {seed}: the votes came at {[round(x * 1e9, 3) for x in got]} ns, not on the timetable")
    xs, vs, codes_x, x_at = [], [], [], []
    for side, rows in rec["trials"].items():
        approach = AHI if side == "above" else ALO
        for t_read, code, _ in rows:
            for when, c in ((t_read - 1.95e-9, approach), (t_read - 0.8e-9, code)):
                t_h, v_h = om.hold_values(t, d["v(the_p,the_n)"], d["v(ck0)"], setup.vdd, [when])[0]
                x_h = om.mean_before(t, d["v(tinp,tinn)"], t_h, 0.4e-9)   # the T/H's kickback averaged out
                xs.append(x_h)
                vs.append(v_h)
                codes_x.append(c)
                x_at.append(x_h)
    gain, out_offset, gain_dev = om.chain_gain(xs, vs)
    slope, zero = om.code_scale(codes_x, x_at)
    above = om.residual(rec["brackets"]["above"], slope, zero, gain)
    below = om.residual(rec["brackets"]["below"], slope, zero, gain)
    res, spread = om.seed_residual(above, below)
    # the T/H output's common mode while trimming, for the slicer-alone runs
    t_tr = rec["t_trimmed"]
    mask = (t > t_tr - 5e-9) & (t < t_tr)
    cm = float(np.mean((d["v(the_p)"][mask] + d["v(the_n)"][mask]) / 2)) if mask.any() else float("nan")
    # the DAC's difference at each vote, against its value a settle count later (LR-9: settled)
    rec.update({"seed": seed, "residual": res, "spread": spread, "above": above, "below": below,
                "gain": gain, "chain_out_offset": out_offset, "gain_fit_dev": gain_dev, "bis_slope": slope,
                "bis_zero": zero, "cm": cm})
    refd = d["v(xc.xs_dhe.refp,xc.xs_dhe.refn)"]
    rec["dac_at_votes"] = [float(wave.sample(t, refd, np.array([tv - 1.05e-9]))[0]) for tv, _, _ in rec["votes"]]
    return rec


def dac_table(setup, text, top, trim, seed):
    """refp - refn of the seed's own dhe slicer (its draws) at codes 0, 511 and trim-4..trim+4,
    from one operating point (the ladder is static)."""
    sub = re.search(r"^xs_dhe\s.*\s(\S+)\s*$", re.search(rf"^\.subckt\s+{top}\s.*?^\.ends", text, re.M | re.S)[0], re.M)
    if not sub:
        raise BenchError("offset: no dhe slicer in the seed's chain")
    name = sub[1]
    codes = sorted({0, 511, *[c for c in range(trim - 4, trim + 5) if 0 <= c <= 511]})
    lines = [f"* rx16 offset: DAC of seed {seed}'s dhe slicer", setup.header, setup.netlist, text,
             "vdd vdd 0 {vdd}", "vcmx vcmx 0 0.45"]
    for i, code in enumerate(codes):
        lines.append(f"xs{i} vcmx vcmx 0 q{i} qb{i} {' '.join(code_pins('c', code, 9))} vdd vdd 0 {name}")
    lines += [".control", "op"] + [f"print v(xs{i}.{n})" for i in range(len(codes)) for n in ("refp", "refn")]
    lines += ["quit", ".endc", ".end", ""]
    log, cpu, _ = run_ngspice(setup.folder, f"dac{seed}", "\n".join(lines))
    ops = read_dac_op(log, codes, ["refp", "refn"])
    return {c: ops[c]["refp"] - ops[c]["refn"] for c in codes}, name, cpu


def slicer_thresholds(setup, texts, cases, common, span=0.5, steps=14):
    """Thresholds (V) of slicers alone with their seeds' draws at DC inputs (bisection, one deck a
    step, every case in each deck): cases [(subckt name, code)]; a threshold at a bound fails."""
    bounds = [[-span, span] for _ in cases]
    cpu = 0.0
    for _ in range(steps):
        lines = ["* rx16 offset: slicer thresholds at the DAC's ends", setup.header, setup.netlist, *texts,
                 "vdd vdd 0 {vdd}", "vck ck_s 0 pulse(0 {vdd} 50p 10p 10p 52.5p 125p)", "rck ck_s ck 50"]
        for i, (name, code) in enumerate(cases):
            mid = sum(bounds[i]) / 2
            lines += [f"vip{i} ip{i} 0 {common + mid / 2:.7f}", f"vin{i} in{i} 0 {common - mid / 2:.7f}",
                      f"xs{i} ip{i} in{i} ck q{i} qb{i} {' '.join(code_pins('c', code, 9))} vdd vdd 0 {name}",
                      f"cq{i} q{i} 0 2f", f"cqb{i} qb{i} 0 2f"]
        lines += [".tran 1p 0.48n 0 1p", ".control", "run"]
        lines += [f"meas tran qend{i} find v(q{i}) at=0.47n" for i in range(len(cases))] + ["quit", ".endc", ".end", ""]
        log, c, _ = run_ngspice(setup.folder, "sat", "\n".join(lines))
        cpu += c
        for i in range(len(cases)):
            m = re.search(rf"^qend{i}\s*=\s*(\S+)", log, re.M)
            if not m:
                raise BenchError(f"offset: no decision measured for slicer case {i}")
            mid = sum(bounds[i]) / 2
            bounds[i][1 if float(m[1]) > setup.vdd / 2 else 0] = mid
    for i, b in enumerate(bounds):
        if b[0] == -span or b[1] == span:
            raise BenchError(f"offset: slicer case {cases[i]}: the threshold lies at or beyond +-{span} V")
    return [sum(b) / 2 for b in bounds], cpu


def run_seed(setup, seed, chain, vvp, settle, tag=None, judge_only=False):
    """One seed's transient and its judgement: (record, the seed's chain text, its top name). With
    `judge_only` the run's own log and waves in the folder are judged again (CPU from its log)."""
    tag = tag or f"seed{seed}"
    deck, draws, probes, text, top = seed_deck(setup, seed, chain, vvp, settle, tag)
    if judge_only:
        log = (setup.folder / f"{tag}.log").read_text(errors="replace") if (setup.folder / f"{tag}.log").is_file() else ""
        found = re.search(r"Total elapsed time \(seconds\) = (\S+)", log)
        if not found or ERROR.search(log):
            raise BenchError(f"offset: {tag}: no finished run in {setup.folder} to judge")
        cpu, wall = float(found[1]), float(found[1])
    else:
        log, cpu, wall = run_ngspice(setup.folder, tag, deck)
    rec = judge_seed(setup, seed, log, probes, tag, settle, "cont" in vvp)
    pts = re.search(r"Transient time-points\s*=\s*(\d+)", log)
    rec.update({"cpu_tran": cpu, "wall_tran": wall, "devices": len(draws), "points": int(pts[1]) if pts else None})
    return rec, text, top


def main(argv=None):
    parser = argparse.ArgumentParser(description="rx16 offset bench")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--set", action="append", default=[], help="corner parameter override, NAME=VALUE")
    parser.add_argument("--dir")
    parser.add_argument("--seeds", help="a subset, e.g. 1-4 or 3,7 (seeds prints how many ran: slicer_seeds asks 32)")
    parser.add_argument("--jobs", type=int, default=1, help="by hand: ngspice runs side by side (the sign-off command gives one core)")
    parser.add_argument("--settle", type=int, default=SETTLE, help="trim's settle count (clk1g cycles)")
    parser.add_argument("--pk", type=int, help="the CTLE's peaking code (default: the lane's pick at the corner)")
    parser.add_argument("--no-compare", action="store_true", help="by hand: skip the continuously clocked seed")
    parser.add_argument("--judge-only", action="store_true", help="by hand: judge the seeds' finished runs in the folder again")
    args = parser.parse_args(argv)
    args.behavioural = []
    if not args.dir and not os.environ.get("SIGNOFF_DIR"):
        args.dir = str(ROOT / "build" / "offset" / "-".join([args.corner, *args.set]))
    setup = make_setup(args)
    seeds = SEEDS
    if args.seeds:
        seeds = []
        for part in args.seeds.split(","):
            a, _, b = part.partition("-")
            seeds += list(range(int(a), int(b or a) + 1))
    pk = args.pk if args.pk is not None else PK.get(setup.corner.split("_")[0], PK["ss"])
    cpu = {}
    try:
        t0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        legs = dac_legs_op(setup, [256])
        held = slicer_held_dac(setup.netlist, 256, legs[256])
        cells = "\n".join(cell_text(setup.netlist, c) for c in ("ctle", "th", "slicer"))
        chain = "\n".join([cells, held, chain_text(pk)])
        gated = build_tb(setup.folder, args.settle, cont=False)
        cpu["prep"] = child_cpu(t0, resource.getrusage(resource.RUSAGE_CHILDREN))
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(lambda s: run_seed(setup, s, chain, gated, args.settle, judge_only=args.judge_only), seeds))
        recs = [r for r, _, _ in results]
        cpu["transients"] = sum(r["cpu_tran"] for r in recs)
        # the DAC of each seed's slicer, around its trim code
        c_dac = 0.0
        for rec, (_, text, top) in zip(recs, results):
            table, name, c = dac_table(setup, text, top, rec["trim"], rec["seed"])
            c_dac += c
            lsb, dnl = om.dac_dnl(table)
            rec.update({"lsb": lsb, "dnl": dnl, "slicer_cell": name, "dac_table": table})
        cpu["dac_ops"] = c_dac
        # the saturating case: the seed with the least trim at code 511, the most at code 0
        lo_i = int(np.argmin([r["trim"] for r in recs]))
        hi_i = int(np.argmax([r["trim"] for r in recs]))
        cm = float(np.mean([r["cm"] for r in recs]))
        sat_cases, texts = [], []
        for i, code in ((lo_i, 511), (hi_i, 0)):
            rec = recs[i]
            texts.append(results[i][1])
            mid_code = (rec["trim"] + code) // 2
            sat_cases += [(rec["slicer_cell"], rec["trim"]), (rec["slicer_cell"], mid_code), (rec["slicer_cell"], code)]
        texts = list(dict.fromkeys(texts))
        thr, c_sat = slicer_thresholds(setup, texts, sat_cases, cm)
        cpu["saturation"] = c_sat
        sat = []
        for j, (i, code) in enumerate(((lo_i, 511), (hi_i, 0))):
            rec = recs[i]
            t_trim, t_mid, t_end = thr[3 * j: 3 * j + 3]
            mid_code = sat_cases[3 * j + 1][1]
            sat.append({"seed": rec["seed"], "trim": rec["trim"], "code": code,
                        "end_error": om.threshold_error(t_end, t_trim, code, rec["trim"], rec["lsb"]),
                        "mid_error": om.threshold_error(t_mid, t_trim, mid_code, rec["trim"], rec["lsb"]),
                        "thr_trim": t_trim, "thr_mid": t_mid, "thr_end": t_end})
        # RX-3: the first seed again with the clocks running through the trim
        compare = None
        if not args.no_compare:
            cont = build_tb(setup.folder, args.settle, cont=True)
            crec, _, _ = run_seed(setup, seeds[0], chain, cont, args.settle, tag=f"cont{seeds[0]}", judge_only=args.judge_only)
            compare = crec
            cpu["continuous_seed"] = crec["cpu_tran"]
    except (BenchError, mismatch.MismatchError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    rows = []
    for r in recs:
        rows.append({"seed": r["seed"], "trim_code": r["trim"], "trim_ee": r["trim_ee"],
                     "untrimmed_mv": float(om.untrimmed([r["trim"]], r["lsb"])[0] * 1e3),
                     "residual_mv": r["residual"] * 1e3, "above_mv": r["above"] * 1e3, "below_mv": r["below"] * 1e3,
                     "spread_mv": r["spread"] * 1e3, "gain": r["gain"], "lsb_mv": r["lsb"] * 1e3,
                     "dnl_lsb": max(abs(v) for v in r["dnl"].values()), "cpu_s": r["cpu_tran"], "points": r["points"]})
    with open(setup.folder / "offset_seeds.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    i_res, worst_res = om.worst([r["residual"] for r in recs], "residual")
    i_spr, worst_spr = om.worst([r["spread"] for r in recs], "spread")
    i_dnl, worst_dnl = om.worst([max(r["dnl"].values(), key=abs) for r in recs], "DNL")
    untr = om.untrimmed([r["trim"] for r in recs], [r["lsb"] for r in recs])
    j_sat, sat_err = om.worst([s["end_error"] for s in sat], "threshold error")
    gains = [r["gain"] for r in recs]
    record = {"corner": setup.corner, "sets": args.set, "pk": pk, "settle": args.settle, "sigma_v": SIGMA,
              "seeds": rows, "saturation": sat, "cpu": cpu,
              "compare": None if compare is None else {k: compare[k] for k in ("seed", "trim", "residual", "above", "below", "spread", "cpu_tran", "points")}}
    (setup.folder / "offset.json").write_text(json.dumps(record, indent=1, default=float))
    print(f"# offset at {setup.corner} {' '.join(args.set)}: {len(recs)} seeds, delvtrand sigma {SIGMA * 1e3:g} mV on every "
          f"device of ctle, th and slicer; pk = {pk}; trim's settle {args.settle} cycles, one vote a step")
    print(f"# residual referred to the slicer input by the chain's gain (CTLE input to the even T/H's held "
          f"output, a least-squares line through each seed's own held samples): {min(gains):.3f}-{max(gains):.3f}")
    print(f"trimmed_offset_mv = {abs(worst_res) * 1e3:.4g}")
    print(f"trimmed_offset_signed_mv = {worst_res * 1e3:.4g}")
    print(f"trimmed_offset_seed = {recs[i_res]['seed']}")
    print(f"offset_spread_mv = {abs(worst_spr) * 1e3:.4g}")
    print(f"offset_spread_seed = {recs[i_spr]['seed']}")
    print(f"seeds = {len(recs)}")
    print(f"untrimmed_offset_sigma_mv = {om.sigma(untr) * 1e3:.4g}")
    print(f"untrimmed_offset_worst_mv = {np.max(np.abs(untr)) * 1e3:.4g}")
    print(f"dac_dnl_lsb = {abs(worst_dnl):.4g}")
    print(f"dac_lsb_mv = {np.mean([r['lsb'] for r in recs]) * 1e3:.4g}")
    print(f"sat_threshold_error_mv = {abs(sat_err) * 1e3:.4g}")
    for s in sat:
        print(f"# saturating case: seed {s['seed']} trim {s['trim']} at code {s['code']}: threshold {s['thr_end'] * 1e3:.2f} mV "
              f"against {s['thr_trim'] * 1e3:.2f} at trim, error {s['end_error'] * 1e3:.3f} mV (mid code {s['mid_error'] * 1e3:.3f} mV)")
    if compare is not None:
        g = next(r for r in recs if r["seed"] == compare["seed"])
        print(f"clocked_trim_code_diff = {compare['trim'] - g['trim']}")
        print(f"clocked_residual_diff_mv = {(compare['residual'] - g['residual']) * 1e3:.4g}")
    for part, value in cpu.items():
        print(f"cpu_{part}_s = {value:.1f}")
    print(f"cpu_seed_mean_s = {cpu['transients'] / len(recs):.1f}")
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = use.ru_utime + use.ru_stime + time.process_time()
    if args.judge_only:     # the judged transients ran before: their CPU from their logs
        total += cpu["transients"] + cpu.get("continuous_seed", 0.0)
    print(f"cpu_s = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
