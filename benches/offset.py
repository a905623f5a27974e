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
sys.path.insert(0, str(ROOT / "tools"))
import spice_header  # noqa: E402
from rx16.prbs import prbs7  # noqa: E402
from rx16 import offset as om  # noqa: E402
from rx16.decks import (ERROR, FE_CLOCK, BenchError, child_cpu, code_pins, dac_legs_op, make_setup,  # noqa: E402
                        op_from_transient, slicer_held_dac)

SEEDS = list(range(1, 33))   # the fixed seeds
SEEDS_WIRES = list(range(1, 9))   # with the wires doubled (wscale 2): seeds 1-8
SIGMA = mismatch.SIGMA       # V, delvtrand sigma a device
CELLS = ["ctle", "th", "slicer", "slicer_k256"]
PK = {"ss": 0, "tt": 2, "ff": 1}   # the peaking code the lane's pick gives at each corner (design runs)
SETTLE = 4                   # trim's settle count, written over APB: the DAC's 4 cycles (9 time constants at ss,
                             # 0.44 ns); the register's reset value 8 adds the lane's 4 cycles of path
WIN = 1                      # gated (by hand): clk1g cycles whose clock runs before each vote's cycle
WORKERS = 4                  # seeds run in this many workers, each with its own run folder and one ngspice thread
DELAY = 100e-12              # the RTL side's output delay: longer than any step, so ngspice never has to
                             # take back a step that the Verilog has already run past (at 1 ps every
                             # run stopped with the time step too small at an event)
PHASE = 60e-12               # ck0 rises this long after a clk1g edge (one of 62.5 ps a side); the gate
                             # switches between edges of ck0 and (62.5 ps later) of ck180, so no runt
STEPS = 8                    # bisection steps a side: 768 codes to 3 (0.19 mV at the CTLE input)
LO, HI, ALO, AHI = 128, 896, 32, 992   # bracket and approach levels (codes; 512 = 0 V)
BIS_FS = 0.064               # V: the far end's open-circuit DC input at code 0 (-) and 1024 (+), cal = 0
TX_OC = 0.8                  # V: the far end's open-circuit data, +-0.8 V differential (1.6 Vppd)
TSTEP, TMAX = "10p", "5p"    # the transient's print and largest step: at 10, 20 and 50 ps a StrongARM's first
                             # evaluation, or a code write, stopped the run with the time step too small, with or
                             # without breakpoints at the edges or a step guard in the clocked stretches (design runs)
VOTES = 11                   # trim's steps a pass: nine bits and the round's two
TRIAL_CYCLES = {True: 2, False: 3}   # clk1g cycles a trial: approach, trial level (read at its end); gated,
                                     # a third with the clock stopped, read at its end
HOLDS = {True: (-0.95e-9, -0.05e-9), False: (-1.95e-9, -0.8e-9)}   # the holds judged before a trial's read, at
                                     # the last ck0 fall before these: the approach's last and the trial level's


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
    return str(out)


def schedule(settle, cont):
    """The RTL side's timetable, which no decision changes (s): the eleven votes of the pass, when
    cal is released and when the trials begin."""
    ns = 1e-9
    votes = [(2.5 + (j + 1) * (settle + 3)) * ns for j in range(VOTES)]
    t_cal = votes[-1] + 2 * ns
    return votes, t_cal, t_cal + 3 * ns


def tstop(settle, cont):
    """When the RTL side has printed its end line (s), and a little more: 2 x STEPS trials."""
    _, _, t0 = schedule(settle, cont)
    return t0 + (2 * STEPS * TRIAL_CYCLES[cont] + 0.3) * 1e-9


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
    cont = "cont" in Path(vvp).name
    ck = periodic_pwl(clock_wave(), 125e-12, origin)
    data = periodic_pwl(prbs_wave(), 127 * 62.5e-12, origin)
    lines = [f"* rx16 offset: seed {seed}, delvtrand sigma {SIGMA * 1e3:g} mV on every device of ctle, th and slicer",
             setup.header, setup.netlist, FE_CLOCK, text,
             f'.model ocosim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={DELAY:.4g}',
             f".model oadc adc_bridge(in_low={0.4 * vdd:.4g} in_high={0.6 * vdd:.4g} rise_delay=1e-12 fall_delay=1e-12)",
             # code and cal pins: 100 ps edges (at 20 ps, 18 pins switching together stopped the run with the
             # time step too small in design runs at ss; they settle for 3 ns before any decision)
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
    lines += [f".tran {TSTEP} {tstop(settle, cont):.6g} 0 {TMAX}",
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


def judge_seed(setup, folder, seed, log, probes, tag, settle, cont):
    """The seed's record from its log and waves in `folder`: trim code, residual from each side at
    the slicer input, the chain's gain, the DC input's scale and the T/H output's common mode."""
    rec = om.read_log(log, STEPS, LO, HI)
    t, d = om.read_trace(folder / f"{tag}.dat", probes)
    if t[-1] < max(tr[-1][0] for tr in rec["trials"].values()):
        raise BenchError(f"offset: seed {seed}: the waves end before the last trial")
    # each trial: the last hold at the approach level and the last at the trial level, the clock
    # stopping at the edge a nanosecond before the trial is read
    votes, _, _ = schedule(settle, cont)
    got = [tv for tv, _, _ in rec["votes"]]
    if len(got) != VOTES or max(abs(a - b) for a, b in zip(got, votes)) > 20e-12:
        raise BenchError(f"offset: seed {seed}: the votes came at {[round(x * 1e9, 3) for x in got]} ns, not on the timetable")
    xs, vs, codes_x, x_at = [], [], [], []
    for side, rows in rec["trials"].items():
        approach = AHI if side == "above" else ALO
        for t_read, code, _ in rows:
            for when, c in zip(HOLDS[cont], (approach, code)):
                when += t_read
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


def dac_table(header, folder, text, top, trim, seed, tag):
    """refp - refn of the seed's own dhe slicer's DAC (its draws; rx16/offset.dac_cut) at every
    code of dac_codes(trim - 4 .. trim + 4), one copy a code in one deck under `header`:
    ({code: V}, the slicer's subcircuit name, CPU s)."""
    sub = re.search(r"^xs_dhe\s.*\s(\S+)\s*$", re.search(rf"^\.subckt\s+{top}\s.*?^\.ends", text, re.M | re.S)[0], re.M)
    if not sub:
        raise BenchError("offset: no dhe slicer in the seed's chain")
    name = sub[1]
    codes = om.dac_codes(range(trim - 4, trim + 5))
    vdd = vdd_of(header)
    lines = [f"* rx16 offset: DAC of seed {seed}'s dhe slicer", header] + [om.dac_cut(text, name, c) for c in codes]
    lines += ["vdd vdd 0 {vdd}"] + [f"xd{i} rp{i} rn{i} vdd 0 {name}_dac{c}" for i, c in enumerate(codes)]
    # the supply swept up from zero, each point solved from the one before, so every node starts at
    # its solution; the table is the last point (a plain operating point of these ladders landed
    # on spurious states of the switches' internal drain nodes at ff: design runs)
    n = int(np.ceil(vdd / 5e-3))
    lines += [".control", f"dc vdd 0 {vdd:.9g} {vdd / n:.9g}", "let last = length(v(vdd)) - 1", "print v(vdd)[last]"]
    lines += [f"print v(rp{i})[last] v(rn{i})[last]" for i in range(len(codes))] + ["quit", ".endc", ".end", ""]
    log, cpu, _ = run_ngspice(folder, f"{tag}_dac", "\n".join(lines))
    top_v = re.search(r"^v\(vdd\)\[last\]\s*=\s*(\S+)", log, re.M)
    if not top_v or abs(float(top_v[1]) - vdd) > 1e-6:
        raise BenchError(f"offset: seed {seed}: the DAC's supply sweep did not end at {vdd} V")
    table = {}
    for i, code in enumerate(codes):
        vals = [re.search(rf"^v\({n}{i}\)\[last\]\s*=\s*(\S+)", log, re.M) for n in ("rp", "rn")]
        if not all(vals):
            raise BenchError(f"offset: seed {seed}: no DAC voltage printed for code {code}")
        table[code] = float(vals[0][1]) - float(vals[1][1])
    return table, name, cpu


def slicer_thresholds(setup, texts, cases, common, span=0.75, steps=15):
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


def run_seed(setup, folder, seed, chain, vvp, settle, tag=None, judge_only=False):
    """One seed's transient in `folder` and its judgement: (record, the seed's chain text, its top
    name). With `judge_only` the run's own log and waves there are judged again (CPU from its log)."""
    tag = tag or f"seed{seed}"
    cont = "cont" in Path(vvp).name
    deck, draws, probes, text, top = seed_deck(setup, seed, chain, vvp, settle, tag)
    if judge_only:
        log = (folder / f"{tag}.log").read_text(errors="replace") if (folder / f"{tag}.log").is_file() else ""
        found = re.search(r"Total elapsed time \(seconds\) = (\S+)", log)
        if not found or ERROR.search(log):
            raise BenchError(f"offset: {tag}: no finished run in {folder} to judge")
        cpu, wall = float(found[1]), float(found[1])
    else:
        log, cpu, wall = run_ngspice(folder, tag, deck)
    rec = judge_seed(setup, folder, seed, log, probes, tag, settle, cont)
    pts = re.search(r"Transient time-?points\s*=\s*(\d+)", log)
    if not pts:
        raise BenchError(f"offset: {tag}: the log gives no count of time points")
    rec.update({"cpu_tran": cpu, "wall_tran": wall, "devices": len(draws), "points": int(pts[1])})
    return rec, text, top


def seed_with_dac(setup, folder, seed, chain, vvp, settle, ff_header, judge_only):
    """A seed's transient, then its dhe slicer's DAC at every step (superposition from its bit
    weights, checked at the carries) at the run's corner and at ff: (record, chain text, top)."""
    rec, text, top = run_seed(setup, folder, seed, chain, vvp, settle, judge_only=judge_only)
    table, name, c_dac = dac_table(setup.header, folder, text, top, rec["trim"], seed, f"seed{seed}")
    full, dev = om.dac_all_steps(table)
    lsb, dnl = om.dac_dnl(full)
    table_ff, _, c_ff = dac_table(ff_header, folder, text, top, rec["trim"], seed, f"seed{seed}ff")
    full_ff, dev_ff = om.dac_all_steps(table_ff)
    lsb_ff, dnl_ff = om.dac_dnl(full_ff)
    rec.update({"lsb": lsb, "dnl": dnl, "slicer_cell": name, "dac_table": table, "superposition_lsb": max(dev, dev_ff),
                "lsb_ff": lsb_ff, "dnl_ff": dnl_ff, "cpu_dac": c_dac + c_ff,
                "range_mv": (full[0] * 1e3, full[511] * 1e3)})
    return rec, text, top


def worker(setup, folder, seeds, chain, vvp, settle, ff_header, judge_only):
    """One worker: its seeds one after another in its own run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    return [seed_with_dac(setup, folder, s, chain, vvp, settle, ff_header, judge_only) for s in seeds]


def vdd_of(header):
    """The supply that the header sets (.param vdd=...); BenchError without one."""
    found = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", header, re.M | re.I)
    if not found:
        raise BenchError("offset: the header sets no vdd")
    return float(found[1])


def wscale_of(header):
    """The wire scale that the run's header sets (.param wscale=...); BenchError without one."""
    found = re.search(r"^\.param\s+wscale\s*=\s*(\S+)", header, re.M | re.I)
    if not found:
        raise BenchError("offset: the run's header sets no wscale")
    return float(found[1])


def main(argv=None):
    parser = argparse.ArgumentParser(description="rx16 offset bench")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--set", action="append", default=[], help="corner parameter override, NAME=VALUE")
    parser.add_argument("--dir")
    parser.add_argument("--seeds", help="a subset, e.g. 1-4 or 3,7 (seeds prints how many ran: slicer_seeds asks 32)")
    parser.add_argument("--workers", type=int, default=WORKERS, help="seeds run in this many workers, each in its own run folder")
    parser.add_argument("--settle", type=int, default=SETTLE, help="trim's settle count (clk1g cycles)")
    parser.add_argument("--pk", type=int, help="the CTLE's peaking code (default: the lane's pick at the corner)")
    parser.add_argument("--gated", action="store_true", help="by hand: the clock stops while the DAC settles and between trials (RX-3's shortcut)")
    parser.add_argument("--judge-only", action="store_true", help="by hand: judge the seeds' finished runs in the folder again")
    args = parser.parse_args(argv)
    args.behavioural = []
    if not args.dir and not os.environ.get("SIGNOFF_DIR"):
        args.dir = str(ROOT / "build" / "offset" / "-".join([args.corner, *args.set]))
    setup = make_setup(args)
    seeds = SEEDS
    try:
        wide = wscale_of(setup.header) != 1.0
    except BenchError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    if wide:
        seeds = SEEDS_WIRES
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
        vvp = build_tb(setup.folder, args.settle, cont=not args.gated)
        ff_header = spice_header.header("ff")
        cpu["prep"] = child_cpu(t0, resource.getrusage(resource.RUSAGE_CHILDREN))
        # the seeds in WORKERS workers, each with its own run folder (w1, w2, ...), seed k in worker
        # (k - 1) mod WORKERS; each ngspice run has one thread (tools/spiceinit, the sign-off header)
        n = max(1, min(args.workers, len(seeds)))
        lists = [seeds[k::n] for k in range(n)]
        with ThreadPoolExecutor(max_workers=n) as pool:
            done = list(pool.map(lambda k: worker(setup, setup.folder / f"w{k + 1}", lists[k], chain, vvp, args.settle,
                                                  ff_header, args.judge_only), range(n)))
        by_seed = {res[0]["seed"]: res for part in done for res in part}
        results = [by_seed[s] for s in seeds]
        recs = [r for r, _, _ in results]
        cpu["transients"] = sum(r["cpu_tran"] for r in recs)
        cpu["dac_ops"] = sum(r["cpu_dac"] for r in recs)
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
    except (BenchError, mismatch.MismatchError, ValueError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    rows = []
    for r in recs:
        rows.append({"seed": r["seed"], "trim_code": r["trim"], "trim_ee": r["trim_ee"],
                     "untrimmed_mv": float(om.untrimmed([r["trim"]], r["lsb"])[0] * 1e3),
                     "residual_mv": r["residual"] * 1e3, "above_mv": r["above"] * 1e3, "below_mv": r["below"] * 1e3,
                     "spread_mv": r["spread"] * 1e3, "gain": r["gain"], "lsb_mv": r["lsb"] * 1e3,
                     "dnl_lsb": max(abs(v) for v in r["dnl"].values()), "dnl_ff_lsb": max(abs(v) for v in r["dnl_ff"].values()),
                     "cpu_s": r["cpu_tran"], "points": r["points"]})
    with open(setup.folder / "offset_seeds.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    i_res, worst_res = om.worst([r["residual"] for r in recs], "residual")
    i_spr, worst_spr = om.worst([r["spread"] for r in recs], "spread")
    i_dnl, worst_dnl = om.worst([max(r["dnl"].values(), key=abs) for r in recs], "DNL")
    i_dff, worst_dff = om.worst([max(r["dnl_ff"].values(), key=abs) for r in recs], "DNL at ff")
    step_dnl = max(recs[i_dnl]["dnl"], key=lambda k: abs(recs[i_dnl]["dnl"][k]))
    step_dff = max(recs[i_dff]["dnl_ff"], key=lambda k: abs(recs[i_dff]["dnl_ff"][k]))
    untr = om.untrimmed([r["trim"] for r in recs], [r["lsb"] for r in recs])
    j_sat, sat_err = om.worst([s["end_error"] for s in sat], "threshold error")
    gains = [r["gain"] for r in recs]
    record = {"corner": setup.corner, "sets": args.set, "pk": pk, "settle": args.settle, "sigma_v": SIGMA,
              "clock": "gated" if args.gated else "continuous", "seeds": rows, "saturation": sat, "cpu": cpu}
    (setup.folder / "offset.json").write_text(json.dumps(record, indent=1, default=float))
    print(f"# offset at {setup.corner} {' '.join(args.set)}: {len(recs)} seeds, delvtrand sigma {SIGMA * 1e3:g} mV on every "
          f"device of ctle, th and slicer; pk = {pk}; trim's settle {args.settle} cycles, one vote a step; the clock {'stopped while the DAC settles (gated)' if args.gated else 'running throughout'}")
    print(f"# residual referred to the slicer input by the chain's gain (CTLE input to the even T/H's held "
          f"output, a least-squares line through each seed's own held samples): {min(gains):.3f}-{max(gains):.3f}")
    print(f"trimmed_offset_mv = {abs(worst_res) * 1e3:.4g}")
    print(f"trimmed_offset_signed_mv = {worst_res * 1e3:.4g}")
    print(f"trimmed_offset_seed = {recs[i_res]['seed']}")
    print(f"offset_spread_mv = {abs(worst_spr) * 1e3:.4g}")
    print(f"offset_spread_seed = {recs[i_spr]['seed']}")
    print(f"seeds = {len(recs)}")
    if len(recs) > 1:
        print(f"untrimmed_offset_sigma_mv = {om.sigma(untr) * 1e3:.4g}")
    else:
        print("# untrimmed_offset_sigma_mv needs two seeds")
    print(f"untrimmed_offset_worst_mv = {np.max(np.abs(untr)) * 1e3:.4g}")
    print(f"# DAC: every step 0..511 of each seed's dhe slicer, from its bit weights (superposition, within "
          f"{max(r['superposition_lsb'] for r in recs):.2g} LSB at {len(om.dac_codes())} measured codes and more)")
    print(f"dac_dnl_lsb = {abs(worst_dnl):.4g}")
    print(f"dac_dnl_step = {step_dnl}")
    print(f"dac_dnl_seed = {recs[i_dnl]['seed']}")
    print(f"dac_dnl_ff_lsb = {abs(worst_dff):.4g}")
    print(f"dac_dnl_ff_step = {step_dff}")
    print(f"dac_lsb_mv = {np.mean([r['lsb'] for r in recs]) * 1e3:.4g}")
    print(f"dac_range_mv = {min(min(abs(a), abs(b)) for a, b in (r['range_mv'] for r in recs)):.4g}")
    print(f"sat_threshold_error_mv = {abs(sat_err) * 1e3:.4g}")
    for s in sat:
        print(f"# saturating case: seed {s['seed']} trim {s['trim']} at code {s['code']}: threshold {s['thr_end'] * 1e3:.2f} mV "
              f"against {s['thr_trim'] * 1e3:.2f} at trim, error {s['end_error'] * 1e3:.3f} mV (mid code {s['mid_error'] * 1e3:.3f} mV)")
    for part, value in cpu.items():
        print(f"cpu_{part}_s = {value:.1f}")
    print(f"cpu_seed_mean_s = {cpu['transients'] / len(recs):.1f}")
    print(f"points_seed_mean = {np.mean([r['points'] for r in recs]):.0f}")
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = use.ru_utime + use.ru_stime + time.process_time()
    if args.judge_only:     # the judged transients ran before: their CPU from their logs
        total += cpu["transients"]
    print(f"cpu_s = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
