#!/usr/bin/env python3
"""rx16 capture timing bench: the clock path, the six slicers, dfe_sel and both demuxes (LR-1).

Under the sign-off command (bench `timing`) it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in
$SIGNOFF_DIR and prints `name = number` figures; by hand (`python3 benches/timing.py --corner ss
--set wscale=2`) it writes the header with tools/spice_header.py and takes the cells from cells/.

The deck, cheap but with every capture's real clocks:
 - clock path: an 8 GHz differential sine of the interpolator's output swing into clkgen (the
   interpolator itself costs 30 CPU s a simulated ns and sets only the phase); rstn releases the
   dividers at RESET, as in the lane. ck0, ck180, ck4, ck2, clk1g and ckr carry the lane's wires
   and loads; both T/Hs hang on ck0 and ck180 as clock load.
 - data: each path's three slicers read one ideal sample-and-hold (two smooth bench switches, B
   sources, on the real ck0 and ck180, so the sample follows the clock at every corner) of a
   four-level pattern from
   PRBS7: +-300 mV and +-30 mV against data thresholds of +-DATA_CODE LSB (about 200 mV) and an
   error threshold of 0. A +-30 mV bit makes the +h1 and -h1 slicers disagree, so dfe_sel's
   select loop decides it from the previous bit (the bits it must give are worked out from the
   slicers' own decisions, which also covers the DAC still settling from the supply ramp); the
   slicers, dfe_sel and the demuxes are the real cells at the corner.
 - demux outputs: 4 fF of wire and a logic input each, read at every clk1g edge as the lane does.
The supply ramps from 0 V in the first 100 ps, with rstn low until RESET: the deck's operating
point is then the unpowered one, which ngspice found at every corner run. With the supply up at time zero it
found none at any corner (doc/failures.md, "dfe_sel and demux"): the slicers' SR latches and
dfe_sel's select loop hold states at the operating point, and the kit's model has no voltage
limiting; the demux alone with clkgen converges (it holds no state in reset).
It prints, for each capture stage, the worst setup and hold slack (ps) over the run (rx16/timing.py
says how a slack is taken), the demux bits that differ from the expected ones (data and error),
ck0's swing, ck0's and ck180's duty (the cycle farthest from 50%) and ck180's fall after ck0's (the
edge farthest from 62.5 ps), all from SETTLE on, and cpu_s. A failed simulation exits non-zero and prints no figure.
"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from rx16 import measure, spice, timing, wave  # noqa: E402
from rx16.prbs import prbs7  # noqa: E402

CELLS = ["th", "slicer", "dfe_sel", "demux", "clkgen"]
UI = 62.5e-12
PERIOD = 2 * UI
RESET = 0.3e-9          # rstn rises here (the lane's reset), 20 ps ramp
PAIRS = 24              # even/odd bit pairs sent (48 bits, 6 words)
T_FIRST = 0.63e-9       # the first pair's even level is taken at ck0's rise near here: the bench samples
                        # then lie within 8 ps of their nominal phase, half a period from the levels' ramps,
                        # at ss, tt and ff (clock path design runs of 2026-12-22)
TSTOP = T_FIRST + PAIRS * PERIOD + 1.4e-9   # the last bits through the demux to a clk1g edge
SETTLE = 1.2e-9         # slack and bits are counted from here: the clock path's self-bias settles
MIN_BITS = 40           # each demux must give at least 5 words of the pattern after SETTLE
DATA_CODE = 133         # data thresholds 256 +- 133 LSB: +-200 mV at tt, reached after the DAC settles
BIG, SMALL = 0.300, 0.030   # the slicers' DAC settles from the supply ramp in 2-3 ns (its time constant):
                            # the +-30 mV bits split the +h1 and -h1 slicers once it passes 40 mV
STEP, TMAX = "0.5p", "1p"     # at 2 ps the ff run stopped with the time step too small at 0.82 ns once the
                              # DAC's ladder went to 24 kohm (design runs of 2026-12-23); 1 ps runs, about 1.7 times the CPU
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|no such vector|Unable to open|Too (few|many) parameters|singular matrix", re.M)
COLLAPSE = re.compile(r"Timestep too small; time = (\S+),")


class BenchError(RuntimeError):
    """A simulation or a measurement failed: no figure may be printed."""


def pattern(pairs=PAIRS):
    """Differential levels (V) of the even and odd paths, one a pair, from PRBS7: the sign from one
    bit, the size (BIG or SMALL) from the bit 40 places on, so the two are not aligned."""
    bits = prbs7(2 * pairs + 40)
    levels = [(BIG if bits[n + 40] else SMALL) * (1 if bits[n] else -1) for n in range(2 * pairs)]
    return levels[0::2], levels[1::2]


def level_source(name, levels, t_sample):
    """PWL of one path's differential levels (V), level k held one period and changing (10 ps
    ramp) half a period away from t_sample + k PERIOD, the nominal instant its bench sample is
    taken: the real clock may sit up to about 50 ps from the bench's nominal phase."""
    pts = [f"0 {levels[0]:.4f}"]
    for k, v in enumerate(levels):
        t0 = t_sample + k * PERIOD - UI + 5e-12
        pts.append(f"{t0:.6g} {v:.4f} {t0 + PERIOD - 10e-12:.6g} {v:.4f}")
    return f"V{name} {name} 0 pwl({' '.join(pts)})"


def bench_sample(path, src, first, second):
    """The bench's sample-and-hold of one path: a smooth switch (a B source of 1 mS while its clock
    is high) into 5 fF tracks `src` while `first` is high, a second one tracks that while `second`
    is high; the slicers read the second, which changes only while `second` is high. p and n are
    0.45 V +- half the held difference, the CTLE's common mode."""
    g = "0.5m*(1+tanh(({ck}-0.35)*60))"
    return [f"B1{path} 0 m{path} I=({src}-v(m{path}))*{g.format(ck=f'v({first})')}",
            f"Cm{path} m{path} 0 5f", f"Rm{path} m{path} 0 1e9",
            f"B2{path} 0 h{path} I=(v(m{path})-v(h{path}))*{g.format(ck=f'v({second})')}",
            f"Ch{path} h{path} 0 5f", f"Rh{path} h{path} 0 1e9",
            f"Ep{path} he{path}p 0 vol='0.45+v(h{path})/2'", f"En{path} he{path}n 0 vol='0.45-v(h{path})/2'"]


def code_pins(code):
    return " ".join("vdd" if code >> b & 1 else "0" for b in range(8, -1, -1))


def deck(header, netlist, probes):
    ev, od = pattern()
    lines = ["* rx16 capture timing bench", header, netlist,
             # the supply ramps up from 0 V: the operating point is the unpowered one (see below)
             "vdd vdd 0 pwl(0 0 0.1n {vdd})",
             f"vrst rstn_s 0 pwl(0 0 {RESET:.4g} 0 {RESET + 20e-12:.4g} {{vdd}})", "rrst rstn_s rstn 100",
             # the interpolator's output as a bench sine: 0.5 V common mode, 0.12 V a side, 100 ohm
             "vckp ckps 0 sin(0.5 0.12 8g 0 0 0)", "rckp ckps pio_p 100",
             "vckn ckns 0 sin(0.5 0.12 8g 0 0 180)", "rckn ckns pio_n 100",
             "cw_piop pio_p 0 {2f*wscale*cspread}", "cw_pion pio_n 0 {2f*wscale*cspread}",
             "xclk pio_p pio_n rstn ck0 ck180 ck4 ck2 clk1g ckr vdd 0 clkgen",
             "cw_ck0 ck0 0 {6f*wscale*cspread}", "cw_ck180 ck180 0 {6f*wscale*cspread}",
             "cw_ck4 ck4 0 {4f*wscale*cspread}", "cw_ck2 ck2 0 {4f*wscale*cspread}",
             # clk1g: the logic's clock pin and 4 fF of wire; ckr: the interpolator's register buffer
             "cw_clk1g clk1g 0 {4f*wscale*cspread+2f*cspread}", "cw_ckr ckr 0 {1f*cspread}",
             # both T/Hs on the clocks, their inputs at the CTLE's common mode
             "vcm vcmx 0 0.45",
             "xthe vcmx vcmx the_p the_n ck0 ck180 vdd 0 th", "xtho vcmx vcmx tho_p tho_n ck180 ck0 vdd 0 th",
             ]
    # slicer inputs: the even level is taken at ck0's rise and held from ck0's fall, when the
    # even slicers (ck180) evaluate; the odd level at ck0's fall, held from ck180's fall
    lines += [level_source("lvle", ev, T_FIRST), level_source("lvlo", od, T_FIRST + UI)]
    lines += bench_sample("e", "v(lvle)", "ck180", "ck0") + bench_sample("o", "v(lvlo)", "ck0", "ck180")
    codes = {"dh": 256 + DATA_CODE, "dl": 256 - DATA_CODE, "e": 256}
    for path, ck in (("e", "ck180"), ("o", "ck0")):
        for kind in ("dh", "dl", "e"):
            name = f"{kind}{path}" if kind != "e" else f"e{path}"
            lines.append(f"xs_{name} he{path}p he{path}n {ck} {name} {name}_b {code_pins(codes[kind])} rstn vdd 0 slicer")
    lines += ["xsel dhe dle dho dlo ee eo 0 0 rstn ck0 ck180 de do ye yo vdd 0 dfe_sel",
              "xdmd de do ck0 ck180 ck4 ck2 qd7 qd6 qd5 qd4 qd3 qd2 qd1 qd0 vdd 0 demux",
              "xdme ye yo ck0 ck180 ck4 ck2 qe7 qe6 qe5 qe4 qe3 qe2 qe1 qe0 vdd 0 demux"]
    for bank in ("qd", "qe"):
        for i in range(8):
            lines += [f"cw_{bank}{i} {bank}{i} 0 {{4f*wscale*cspread}}",
                      f"xl_{bank}{i} {bank}{i} l_{bank}{i} vdd 0 dfe_sel_inv nf=1"]
    lines += [f".tran {STEP} {TSTOP:.4g} 0 {TMAX}", ".save " + " ".join(f"v({p})" for p in probes) + " i(vdd)",
              ".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage all",
              "wrdata timing.dat " + " ".join(f"v({p})" for p in probes), "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def ngspice(folder, text):
    """Run the deck with one thread; return (log, CPU seconds); BenchError unless it finished."""
    try:
        log, cpu = spice.run_deck(folder, "timing", text, error=ERROR)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    check_end(log, TSTOP)
    return log, cpu


def check_end(log, tstop):
    """BenchError if the transient stopped before `tstop`. ngspice 45 can take its last point a few
    rounding units short of TSTOP, try one more step of about 1e-24 s and report the time step too
    small there, after writing every point (tt, exit code 0): a collapse at TSTOP ends a complete
    run; one earlier, or an abort that names no time, is a failure."""
    times = [float(x) for x in COLLAPSE.findall(log)]
    if any(abs(x - tstop) > 1e-14 for x in times) or ("simulation(s) aborted" in log and not times):
        raise BenchError(f"the transient stopped before {tstop * 1e9:.3f} ns: "
                         + (", ".join(f"time step too small at {x * 1e9:.4f} ns" for x in times) or "aborted"))


def setup(args):
    """(header, netlist, folder, vdd) from the sign-off command's files or from cells/."""
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        import spice_header
        header = spice_header.header(args.corner, args.set)
        vdd = float(spice_header.resolve(args.corner, args.set)[2])
        netlist = "\n".join((ROOT / "cells" / f"{name}.sp").read_text() for name in CELLS)
        folder = Path(args.dir or ROOT / "build" / "timing" / "-".join([args.corner, *args.set]))
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder, vdd


# ---------------------------------------------------------------- the demux's captures
# Flip-flop instance: (input net, clocked on k0's rise or k180's). Nets are inside the demux; the
# edge is that of the masters' clocks (k0d, k180d), where the capture ends.
K0, K180 = ("k0d", "k180d"), ("k180d", "k0d")
STAGES = {
    # dfe_sel's select latches to the demux's first flip-flops
    "sel_to_demux": {"xe0": ("de", K180), "xo0": ("do", K0)},
    # the 4-bit chains, half a period a step
    "demux_shift": {"xe0h": ("e0", K0), "xe1": ("e0h", K180), "xe1h": ("e1", K0), "xe2": ("e1h", K180),
                    "xe2h": ("e2", K0), "xe3": ("e2h", K180), "xo0h": ("o0", K180), "xo1": ("o0h", K0),
                    "xo1h": ("o1", K180), "xo2": ("o1h", K0), "xo2h": ("o2", K180), "xo3": ("o2h", K0)},
    # the word into q, once a word
    "demux_load": {f"xq{i}": (f"u{i}", K0 if i % 2 == 0 else K180) for i in range(8)},
    # ck4 and ck2 into the k0 domain: the word phase
    "demux_phase": {"xa4": ("c4d", K0), "xb": ("ub", K0), "xa4h": ("a4", K180), "xa4d": ("a4h", K0),
                    "xbh": ("b", K180), "xa4dh": ("a4d", K180)},
}
DEMUXES = {"xdmd": ("de", "do"), "xdme": ("ye", "yo")}


def stage_probes():
    """Nodes to save: each flip-flop's input and master inner node, the local clocks."""
    names = []
    for dm, (d_even, d_odd) in DEMUXES.items():
        names += [f"{dm}.k0", f"{dm}.k180", f"{dm}.k0d", f"{dm}.k180d"]
        for flops in STAGES.values():
            for inst, (net, _) in flops.items():
                names.append(net_name(dm, net))
                names.append(f"{dm}.{inst}.mb")
    return list(dict.fromkeys(names))


def net_name(dm, net):
    """The deck's name of a demux net: its pins de/do are the nets they are wired to."""
    pins = dict(zip(("de", "do"), DEMUXES[dm]))
    return pins.get(net, f"{dm}.{net}")


def measure_run(folder, vdd, probes):
    """Every figure from the run's waves; BenchError when one cannot be taken."""
    t, raw = wave.read_wrdata(folder / "timing.dat")
    if t[-1] < TSTOP - 1e-14:
        raise BenchError(f"the waves end at {t[-1] * 1e9:.4f} ns, before {TSTOP * 1e9:.3f} ns")
    d = {k[2:-1]: v for k, v in raw.items()}
    half = vdd / 2
    keep = t >= SETTLE
    out = {}
    for ck in ("ck0", "ck180"):
        out[f"{ck}_high_v"] = float(np.max(d[ck][keep]))
        out[f"{ck}_low_v"] = float(np.min(d[ck][keep]))
        out[f"{ck}_swing_v"] = out[f"{ck}_high_v"] - out[f"{ck}_low_v"]
    # RV-4: each clock's cycle farthest from 50% and ck180's fall farthest from half a period
    # after ck0's, once the reset has settled
    for ck in ("ck0", "ck180"):
        out[f"{ck}_duty_pct"] = timing.farthest(timing.duty_pct(t, d[ck], half, SETTLE), 50.0, f"{ck} duty")
    spacing = timing.fall_spacing(t, d["ck0"], d["ck180"], half, SETTLE)
    out["ck180_fall_after_ck0_ps"] = timing.farthest(spacing, UI, "ck180's fall after ck0's") * 1e12
    # each bench sample must be taken on a flat level: its first switch opens (ck180's fall for the
    # even path, ck0's fall for the odd) away from the level's 10 ps ramps
    margins = []
    for ck, t_first in (("ck180", T_FIRST), ("ck0", T_FIRST + UI)):
        opens = wave.crossings(t, d[ck], half, "fall")
        ramps = t_first + np.arange(PAIRS) * PERIOD - UI + 10e-12
        opens = opens[(opens > ramps[0] - UI) & (opens < ramps[-1] + UI)]
        margins.append(np.min(np.abs(opens[:, None] - ramps[None, :])) - 5e-12)
    out["bench_sample_margin_ps"] = float(min(margins)) * 1e12
    if out["bench_sample_margin_ps"] < 15:
        raise BenchError(f"a bench sample lies {out['bench_sample_margin_ps']:.1f} ps from its level's ramp: "
                         "the clock's phase is off the bench's nominal one (T_FIRST)")
    for name, flops in STAGES.items():
        setups, holds = [], []
        for dm in DEMUXES:
            for inst, (net, (p, q)) in flops.items():
                early, late = timing.edge_pairs(t, d[f"{dm}.{p}"], d[f"{dm}.{q}"], half, SETTLE)
                su, ho = timing.slack(early, late, timing.all_crossings(t, d[f"{dm}.{inst}.mb"], half),
                                      timing.all_crossings(t, d[net_name(dm, net)], half))
                setups.append(su)
                holds.append(ho)
        out[f"{name}_setup_ps"] = timing.worst(np.concatenate(setups), name) * 1e12
        out[f"{name}_hold_ps"] = timing.worst(np.concatenate(holds), name) * 1e12
    edges = timing.all_crossings(t, d["clk1g"], half)
    edges = edges[(edges >= SETTLE) & (edges < t[-1] - 0.1e-9)]
    if edges.size < 4:
        raise BenchError(f"clk1g has {edges.size} edges after {SETTLE * 1e9:.2f} ns")
    changes = np.concatenate([timing.all_crossings(t, d[f"{b}{i}"], half) for b in ("qd", "qe") for i in range(8)])
    su, ho = timing.window_slack(edges, changes, 4 * PERIOD)
    out["q_to_logic_setup_ps"] = timing.worst(su, "q_to_logic") * 1e12
    out["q_to_logic_hold_ps"] = timing.worst(ho, "q_to_logic") * 1e12
    out["q_window_ps"] = timing.worst(su + ho, "q_window") * 1e12
    # the words as the logic takes them, against the bits dfe_sel must give from the slicers'
    # decisions, each read as its slicer's clock falls (the SR latch holds it through the reset)
    dec = []
    for ck, names in (("ck180", ("dhe", "dle", "ee")), ("ck0", ("dho", "dlo", "eo"))):
        ends = wave.crossings(t, d[ck], half, "fall")
        ends = ends[(ends > T_FIRST) & (ends < t[-1] - UI)]
        dec += [(e, *[int(v > half) for v in (wave.sample(t, d[n], [e])[0] for n in names)]) for e in ends]
    dec.sort()
    dh, dl, err = ([x[i] for x in dec] for i in (1, 2, 3))
    data = timing.dfe_bits(dh, dl)
    out["select_bits"] = sum(1 for h, l in zip(dh, dl) if h != l)
    if out["select_bits"] < 8:
        raise BenchError(f"the +h1 and -h1 slicers disagreed on {out['select_bits']} bits: dfe_sel's select went untested")
    bad = 0
    compared = 0
    for bank, want in (("qd", data), ("qe", err)):
        words = np.array([[wave.sample(t, d[f"{bank}{i}"], [e])[0] > half for i in range(8)] for e in edges], dtype=int)
        miss, n, _ = timing.mismatches(want, words.reshape(-1), min_bits=MIN_BITS)
        bad += miss
        compared += n
    out["demux_bit_mismatches"] = bad
    out["demux_bits_compared"] = compared
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="rx16 capture timing bench (clock path, slicers, dfe_sel, demuxes)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], help="corner parameter override, NAME=VALUE")
    parser.add_argument("--dir")
    args = parser.parse_args(argv)
    header, netlist, folder, vdd = setup(args)
    probes = ["ck0", "ck180", "ck4", "ck2", "clk1g", "de", "do", "ye", "yo", "he", "ho",
              "dhe", "dle", "ee", "dho", "dlo", "eo"]
    probes += [f"{b}{i}" for b in ("qd", "qe") for i in range(8)]
    probes = list(dict.fromkeys(probes + stage_probes()))
    try:
        _, cpu = ngspice(folder, deck(header, netlist, probes))
        figures = measure_run(folder, vdd, probes)
    except (BenchError, ValueError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    print(f"# capture timing, {args.corner if not os.environ.get('SIGNOFF_HEADER') else os.environ.get('SIGNOFF_CORNER', '?')}: "
          "slack in ps at each capture stage's worst flip-flop and edge, both demuxes")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
