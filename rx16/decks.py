"""Decks of the slice at a corner and their runs, shared by the benches: one ngspice run of a
deck, the front end's pulse decks (the CTLE output for each peaking code, the pulse at the slicer
inputs), the interpolator at a static code, the slicer's threshold by bisection, and the whole
lane's deck with its codes. Each takes the corner from a Setup (its header, its cells and its run
folder) and raises BenchError when a run fails: no figure may rest on it.
"""
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rx16 import wave
from rx16.tx import tx_subckt

ROOT = Path(__file__).resolve().parent.parent

UI = 62.5e-12
PERIOD = 2 * UI                 # 8 GHz clocks, half rate
PREAMBLE = 16
PRBS_BITS = 127
LEAVES = ["rx_term", "ctle", "th", "slicer", "dfe_sel", "demux", "pi", "clkgen", "bias"]
SLICERS = ["dhe", "dle", "ee", "dho", "dlo", "eo"]
# The lane transient's cost (CPU s a corner) is set here; see doc/failures.md, "Lane run time".
T_LAUNCH = 0.1e-9        # bit 0 leaves the transmitter (s), mid level before it (DR-11); 0.6 ns less
                         # 4 clock periods, so the code table's phases hold; the 16 preamble bits
                         # reach the pads 1.2 ns later, after the dividers' reset is released (0.3 ns)
LATENCY_BUDGET = 2.5e-9  # channel delay (1.2 ns), T/H, slicers, select latch, demux and a word: the
                         # last bit's word is taken about 2.0 ns after it leaves (tt), and one clk1g
                         # half period more is kept for slower corners
LANE_STEP, LANE_TMAX = 0.5e-12, 2e-12   # .tran print step and maximum step (s); at 3 ps a slicer's evaluation
                                        # at ff and tt gave NaN in Newton's first guess and the run stopped; 2.5 and 3 ps
                                        # moved the eye or h0 by over 1 mV (design runs, *rx16 design failures*)
# The lane runs on one solver setting, ngspice's own (no option, the bench's PULSE and PWL sources):
# in reset the slice has one DC state (*rx16 reset state*), and an operating point that fails
# fails the bench. ngspice's last resort for an operating point is a transient of its own; its end
# state is not the lane's DC state (the channel's 100 nF coupling does not settle in it: in a design
# run with a 12 ns supply ramp the pads sat at 2 mV against the termination's 0.45 V), so a lane
# started from it is refused too.
TRANSIENT_OP = "Transient op finished"
SOLVER_FAILED = re.compile(r"initial timepoint|operating point could not be simulated|Transient op failed|"
                           r"Timestep too small|" + re.escape(TRANSIENT_OP))
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|"
                   r"Unable to open|Too (few|many) parameters", re.M)


class BenchError(RuntimeError):
    """A simulation or a measurement of the bench failed: no figure may be printed."""


@dataclass
class Setup:
    corner: str
    vdd: float
    header: str
    netlist: str
    folder: Path
    extra: list = field(default_factory=list)   # bench-only files to include (bring-up models)
    seconds: dict = field(default_factory=dict)  # wall time of each simulation, for the record
    cpu: dict = field(default_factory=dict)      # CPU seconds of each simulation's ngspice
    notes: list = field(default_factory=list)    # what the bench chose on its own, for the record

    def deck(self, title, body):
        """A complete deck: title, header, cells, the lane wiring, bench parts and the body."""
        parts = [f"* {title}", self.header, self.netlist, (ROOT / "cells" / "rx_lane.sp").read_text()]
        parts += [Path(p).read_text() for p in self.extra]
        parts += [(ROOT / "benches" / "channel.sp").read_text(), (ROOT / "benches" / "lib" / "iq_source.sp").read_text()]
        return "\n".join(parts + [body, ".end", ""])


def ngspice(setup, name, text, dc_op=False):
    """Run one deck in the bench's folder with one thread; raise BenchError unless it finished,
    or, with `dc_op`, when its operating point came from ngspice's own transient (TRANSIENT_OP)."""
    path = setup.folder / f"{name}.sp"
    path.write_text(text)
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(ROOT / "tools" / "spiceinit"))
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=setup.folder, env=env, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    setup.seconds[name] = setup.seconds.get(name, 0) + round(time.monotonic() - start, 1)
    setup.cpu[name] = setup.cpu.get(name, 0) + child_cpu(before, after)
    log = done.stdout + done.stderr
    (setup.folder / f"{name}.log").write_text(log)
    bad = ERROR.search(log)
    if done.returncode or bad or "Simulation executed" not in log and "No. of Data Rows" not in log:
        raise BenchError(f"{name}: ngspice failed ({bad[0].strip() if bad else 'exit ' + str(done.returncode)}); see {setup.folder / (name + '.log')}")
    if dc_op and op_from_transient(log):
        raise BenchError(f"{name}: the operating point came from ngspice's transient operating point, not the DC one")
    return log


def child_cpu(before, after):
    """CPU seconds (user + system) that the children reaped between two getrusage readings used."""
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def solver_failed(setup, name):
    """True when the run's log says that ngspice's solver stopped: no operating point, or a time
    step too small in the transient (and not a deck or a measurement error)."""
    log = setup.folder / f"{name}.log"
    return log.is_file() and bool(SOLVER_FAILED.search(log.read_text()))


def op_from_transient(log):
    """True when ngspice found the operating point only by its own transient (see TRANSIENT_OP)."""
    return TRANSIENT_OP in log


def read(setup, name, columns):
    scale, data = wave.read_wrdata(setup.folder / f"{name}.dat", columns)
    return scale, data


def code_pins(prefix, code, width):
    """Pins of a code as tie nodes: a 1 is tied to vdd, a 0 to vss (static codes from the logic)."""
    if not 0 <= code < 2 ** width:
        raise BenchError(f"code {prefix} = {code} is outside 0..{2 ** width - 1}")
    return ["vdd" if code >> bit & 1 else "0" for bit in range(width - 1, -1, -1)]


# ---------------------------------------------------------------- 1a. front end and peaking code

FE_LEAD = 8          # zeros before the pulse bit: the start-up step through the AC coupling settles
FE_LINE_TD = 0.5e-9  # the front-end decks' lossless line (the channel's is 1 ns): see fe_channel
FE_ARRIVAL = 1.3e-9  # the pulse's peak at the CTLE output after its launch, on the whole channel (about
                     # 1.2 ns at tt, ss and ff), with margin
CTLE_TAIL = 12 * UI  # the CTLE output run ends this long after the pulse's peak: h8 and half a UI either side
CTLE_STEP = "0.5p {tstop:.4g} 0 1p"   # the CTLE output deck's time step
FE_PHASES = 4        # launch shifts across one UI in the slicer-input deck (15.6 ps apart, cubics between)
FE_TAPS = (-1, 8)    # cursors kept at each instant: h(-1) .. h8
FE_SI_LEAD = 6       # zeros before the pulse bit in the slicer-input deck (its zero copy takes out the step)
FE_STEP = "0.5p {tstop:.4g} 0 2p"   # its time step: 2 ps at most, as the lane's T/H samples allow (tool notes)


def ctle_pulses(setup, t_launch=0.05e-9, span=None, line_td=None):
    """Pulse responses at the CTLE output (T/H pair as load, tracking) for each peaking code.

    One deck holds eight copies of transmitter, channel, rx_term and CTLE, two a peaking code: one
    sends a lone 1 in zeros, one zeros alone. A code's pulse response is half the difference of its
    own two copies, which takes out the start-up step through the AC coupling; that step's level
    follows the code's DC gain, so a zero copy at another code would leave a pedestal on the pulse
    (doc/failures.md). The lane picks its peaking code here (a copy with the slicers costs ten of
    these); the instant and the thresholds come from frontend(), at the slicer inputs.
    The channel's lossless line is `line_td` long (FE_LINE_TD if None: see fe_channel) and the run
    ends `span` after the start (by default CTLE_TAIL after the pulse's arrival on that line).
    Returns ({pk: (t after the pulse bit's launch on the whole channel, pulse)}, the output common
    mode: the mean over the zero copies).
    """
    line_td = FE_LINE_TD if line_td is None else line_td
    early = channel_td() - line_td            # how much earlier the pulse arrives on the short line
    if span is None:
        span = FE_LEAD * UI + FE_ARRIVAL - early + CTLE_TAIL
    bits_pulse = [0] * FE_LEAD + [1] + [0] * 40
    bits_zero = [0] * len(bits_pulse)
    lines = [tx_subckt(bits_pulse, ui=UI, t0=t_launch, name="fe_txp"), tx_subckt(bits_zero, ui=UI, t0=t_launch, name="fe_txz")]
    lines += ["vdd vdd 0 {vdd}"]
    copies = [(f"{kind}{pk}", pk, f"fe_tx{kind}") for pk in range(4) for kind in "pz"]
    for tag, pk, tx in copies:
        pk1, pk0 = code_pins("pk", pk, 2)
        lines += [
            f"xtx_{tag} tx{tag}p tx{tag}n {tx}",
            f"xch_{tag} tx{tag}p tx{tag}n pad{tag}p pad{tag}n channel_fe",
            f"xterm_{tag} pad{tag}p pad{tag}n tin{tag}p tin{tag}n vcm{tag} vdd 0 rx_term",
            f"xbias_{tag} ref{tag} vbn{tag} vdd 0 bias",
            f"iref_{tag} vdd ref{tag} 20u",
            f"xctle_{tag} tin{tag}p tin{tag}n eq{tag}p eq{tag}n {pk1} {pk0} 0 vbn{tag} vdd 0 ctle",
            f"xthe_{tag} eq{tag}p eq{tag}n the{tag}p the{tag}n vdd 0 vdd 0 th",
            f"xtho_{tag} eq{tag}p eq{tag}n tho{tag}p tho{tag}n vdd 0 vdd 0 th",
        ]
    lines.append(fe_channel(line_td))
    tstop = t_launch + span
    names = [f"v(eq{tag}p,eq{tag}n)" for tag, _, _ in copies] + [f"v(eqz{pk}{pol})" for pk in range(4) for pol in "pn"]
    lines += [".tran " + CTLE_STEP.format(tstop=tstop), ".save " + " ".join(f"v(eq{tag}p) v(eq{tag}n)" for tag, _, _ in copies),
              ".control", "set wr_singlescale", "run", "wrdata frontend.dat " + " ".join(names), "quit", ".endc"]
    ngspice(setup, "frontend", setup.deck("rx16 lane: front-end pulse responses", "\n".join(lines)), dc_op=True)
    t, data = read(setup, "frontend", names)
    t_bit = t_launch + FE_LEAD * UI - early  # the pulse bit leaves here, as seen through the whole channel
    pulses = {pk: (t - t_bit, (data[f"v(eqp{pk}p,eqp{pk}n)"] - data[f"v(eqz{pk}p,eqz{pk}n)"]) / 2) for pk in range(4)}
    common = float(np.mean([(data[f"v(eqz{pk}p)"] + data[f"v(eqz{pk}n)"])[t > t_launch] / 2 for pk in range(4)]))
    return pulses, common


def channel_td(text=None):
    """The delay of the channel's lossless line (benches/channel.sp's T line), in s."""
    text = (ROOT / "benches" / "channel.sp").read_text() if text is None else text
    found = re.findall(r"^T\w*\s.*\btd=(\S+)", text, re.M | re.I)
    if len(found) != 1:
        raise BenchError(f"channel: {len(found)} lossless lines where one was expected")
    return spice_number(found[0])


def fe_channel(td, text=None):
    """The channel with its lossless line `td` long, as subcircuit channel_fe (its sides
    channel_side_fe): the front-end decks' copy. The line is lossless and matched at 50 ohm,
    so a shorter one gives the same waves sooner by the difference, up to the first reflection
    between the pads and the transmitter, which comes back 2 (td + the ladder's 120 ps) after
    each edge: 1.24 ns at 0.5 ns. The slicer-input deck's last hold instant comes about 1.0 ns
    after the transmitter's first step reaches the pads, so no reflection of it (nor of the pulse)
    enters; at 0.3 ns that step's came back among the cursors and moved h1 by 1.4 mV at ss
    (design run). It saves flight time, in which every device is evaluated at each time point."""
    text = (ROOT / "benches" / "channel.sp").read_text() if text is None else text
    if not 0.45e-9 <= td <= channel_td(text):
        raise BenchError(f"channel: a front-end line of {td * 1e9:.3g} ns would bring the reflection into the cursors")
    out, n = re.subn(r"^(T\w*\s.*\btd=)\S+", lambda m: f"{m[1]}{td:.6g}", text, flags=re.M | re.I)
    out, k = re.subn(r"^(\.subckt|\.ends)\s+(channel_side|channel)\b", r"\1 \2_fe", out, flags=re.M | re.I)
    out, j = re.subn(r"^(X\w+\s+\S+\s+\S+\s+)channel_side\b", r"\1channel_side_fe", out, flags=re.M | re.I)
    if n != 1 or k != 4 or j != 2:
        raise BenchError("channel: its netlist is not the two-sided line that fe_channel rewrites")
    return out


PK_BAND = 2e-3       # codes whose eye after the tap lies within this of the best count as equals (V)


def pick_peaking(eyes, codes=range(4), band=PK_BAND):
    """The peaking code from each code's eye after the first DFE tap (V): the middle of the codes
    whose eye lies within `band` of the best, so that a millivolt between near-equal codes does
    not push the pick to an end of the range. With an even count of such codes the lower middle
    is taken: the less peaking, the less noise and crosstalk gained at high frequency.

    eyes: {code: eye} with a finite eye for every code of `codes`, else ValueError.
    Returns (code, the codes within the band in rising order).
    """
    codes = list(codes)
    missing = [c for c in codes if c not in eyes]
    if missing or not codes:
        raise ValueError(f"no eye after the tap for peaking code(s) {missing}")
    try:
        values = np.array([eyes[c] for c in codes], dtype=float)
    except (TypeError, ValueError):
        values = np.array([np.nan])
    if not np.all(np.isfinite(values)):
        raise ValueError(f"a garbled or non-finite eye after the tap among {eyes}")
    near = sorted(c for c, v in zip(codes, values) if v >= values.max() - band)
    return near[(len(near) - 1) // 2], near


# The slicer-input deck's clocks: bench drivers, two CMOS inverters a copy from one pulse source a
# phase through 100 ohm; the second stage is clkgen's 8 GHz driver (16 P, 14 N fins), so the edges
# at the pins and the drive match the lane's: 11.0 ps falling, 12.9 ps rising (20-80%) at tt with
# the T/H pair, the six slicers and the wires (schematic, this deck).
FE_CLOCK = """.subckt fe_ckbuf in out vdd vss
Np1 x in vdd vdd pmos_lvt l=20n nfin=3
Nn1 x in vss vss nmos_lvt l=20n nfin=2
Np2 out x vdd vdd pmos_lvt l=20n nfin=16
Nn2 out x vss vss nmos_lvt l=20n nfin=14
Cx x vss {0.15f*wscale*cspread}
.ends fe_ckbuf
"""


def frontend_deck(pk, slicers, phases=FE_PHASES, t_launch=0.05e-9, tstop=2.8e-9, n_tail=14, ck0_fall=0.1e-9, span=UI,
                  line_td=None, held=None):
    """Deck body of the slicer-input pulse: `phases` copies of transmitter, channel (its line
    `line_td` long, FE_LINE_TD if None: fe_channel), rx_term, CTLE, the T/H pair with its own
    bench clocks and the six slicers at their codes, each sending a lone 1 in zeros launched
    `span / phases` later than the one before, and one copy sending zeros. With `held`
    ({code: subcircuit text of slicer_held_dac}) each slicer is its code's held-ladder copy.

    At time zero both bench clocks are low, so every slicer is in its reset phase and every T/H
    holds, and the slicers' SR latches are reset until 40 ps: with ck180 high from the start the
    even slicers evaluated at DC and the operating point came from ngspice's transient at tt and
    ff, with the pads 50 mV from their DC level (*rx16 design failures*, Lane run time).

    Returns (body, copies, probes): copies is a list of (tag, launch shift in s, pulse or not).
    """
    pk1, pk0 = code_pins("pk", pk, 2)
    bits_pulse = [0] * FE_SI_LEAD + [1] + [0] * n_tail
    copies = [(f"p{j}", j * span / phases, True) for j in range(phases)] + [("z", 0.0, False)]
    half = UI - 15e-12
    first = ck0_fall - UI - 7.5e-12       # ck0's source rises one UI before its fall; ck180's one UI later
    lines = [FE_CLOCK, "vdd vdd 0 {vdd}",
             f"vck0 ck0s 0 pulse(0 {{vdd}} {first:.5g} 15p 15p {half:.5g} {PERIOD:.5g})", "rck0 ck0s ck0r 100",
             f"vck180 ck180s 0 pulse(0 {{vdd}} {first + UI:.5g} 15p 15p {half:.5g} {PERIOD:.5g})", "rck180 ck180s ck180r 100",
             "vsrst srst_s 0 pwl(0 0 20p 0 40p {vdd})", "rsrst srst_s srstn 100",
             fe_channel(FE_LINE_TD if line_td is None else line_td)]
    probes = []
    for tag, shift, pulse in copies:
        bits = bits_pulse if pulse else [0] * len(bits_pulse)
        lines += [tx_subckt(bits, ui=UI, t0=t_launch + shift, name=f"fe_tx{tag}"),
                  f"xtx_{tag} tx{tag}p tx{tag}n fe_tx{tag}",
                  f"xch_{tag} tx{tag}p tx{tag}n pad{tag}p pad{tag}n channel_fe",
                  f"xterm_{tag} pad{tag}p pad{tag}n tin{tag}p tin{tag}n vcm{tag} vdd 0 rx_term",
                  f"cw_tin{tag}p tin{tag}p 0 {{2f*wscale*cspread}}", f"cw_tin{tag}n tin{tag}n 0 {{2f*wscale*cspread}}",
                  f"xbias_{tag} ref{tag} vbn{tag} vdd 0 bias", f"iref_{tag} vdd ref{tag} 20u",
                  f"xctle_{tag} tin{tag}p tin{tag}n eq{tag}p eq{tag}n {pk1} {pk0} 0 vbn{tag} vdd 0 ctle",
                  f"cw_eq{tag}p eq{tag}p 0 {{2f*wscale*cspread}}", f"cw_eq{tag}n eq{tag}n 0 {{2f*wscale*cspread}}",
                  f"xck0_{tag} ck0r ck0{tag} vdd 0 fe_ckbuf", f"xck180_{tag} ck180r ck180{tag} vdd 0 fe_ckbuf",
                  # the clock wires as in the lane, and dfe_sel's and the demuxes' clock pins (0.8 fF)
                  f"cw_ck0{tag} ck0{tag} 0 {{6f*wscale*cspread+0.8f*cspread}}",
                  f"cw_ck180{tag} ck180{tag} 0 {{6f*wscale*cspread+0.8f*cspread}}",
                  f"xthe_{tag} eq{tag}p eq{tag}n the{tag}p the{tag}n ck0{tag} ck180{tag} vdd 0 th",
                  f"xtho_{tag} eq{tag}p eq{tag}n tho{tag}p tho{tag}n ck180{tag} ck0{tag} vdd 0 th"]
        for side in ("the", "tho"):
            for pol in "pn":
                lines.append(f"cw_{side}{tag}{pol} {side}{tag}{pol} 0 {{1f*wscale*cspread}}")
        for name in SLICERS:
            src, ck = ("the", f"ck180{tag}") if name.endswith("e") else ("tho", f"ck0{tag}")
            pins = " ".join(code_pins(name, slicers[name], 9))
            cell = f"{pins} srstn vdd 0 slicer" if held is None else f"srstn vdd 0 slicer_k{slicers[name]}"
            # q and qb: dfe_sel's gates and 1 fF of wire, about 2.5 fF
            lines += [f"xs_{name}{tag} {src}{tag}p {src}{tag}n {ck} q{name}{tag} qb{name}{tag} {cell}",
                      f"cq_{name}{tag} q{name}{tag} 0 {{2.5f*cspread}}", f"cqb_{name}{tag} qb{name}{tag} 0 {{2.5f*cspread}}"]
        probes += [f"v(the{tag}p,the{tag}n)", f"v(tho{tag}p,tho{tag}n)", f"v(ck0{tag})", f"v(ck180{tag})"]
    if held is not None:
        lines += [held[code] for code in sorted(set(slicers.values()))]
    saves = [p.replace(",", ") v(") for p in probes]
    lines += [".tran " + FE_STEP.format(tstop=tstop), ".save " + " ".join(saves),
              ".control", "set wr_singlescale", "run", "wrdata frontend_si.dat " + " ".join(probes), "quit", ".endc"]
    return "\n".join(lines), copies, probes


DAC_LEGS = [f"{side}{bit}" for side in ("dp", "dn") for bit in range(9)] + ["dpt", "dnt"]   # the ladder's leg nodes


def dac_legs_op(setup, codes):
    """Each code's DAC leg voltages and its refp and refn, {code: {node: V}}, from one operating point
    of one slicer a code (cells/slicer.sp: clock low, in reset; inputs at 0.45 V): the ladder is
    static, so its operating point is its state in use."""
    codes = sorted(set(codes))
    lines = ["vdd vdd 0 {vdd}", "vcmx vcmx 0 0.45"]
    nodes = DAC_LEGS + ["refp", "refn"]
    for index, code in enumerate(codes):
        lines.append(f"xs{index} vcmx vcmx 0 q{index} qb{index} {' '.join(code_pins('c', code, 9))} vdd vdd 0 slicer")
    lines += [".control", "op"] + [f"print v(xs{i}.{n})" for i in range(len(codes)) for n in nodes] + ["quit", ".endc"]
    log = ngspice(setup, "dac_op", setup.deck("rx16 lane: threshold DAC operating point", "\n".join(lines)), dc_op=True)
    return read_dac_op(log, codes, nodes)


def read_dac_op(log, codes, nodes):
    """dac_legs_op's printed node voltages, v(xsI.NODE) = V, as {code: {node: V}} for the codes
    in deck order; BenchError if one is missing, garbled, repeated or not finite."""
    found = {}
    for index, node, value in re.findall(r"^v\(xs(\d+)\.(\w+)\)\s*=\s*(\S+)", log, re.M | re.I):
        key = (int(index), node.lower())
        if key in found:
            raise BenchError(f"dac_op: {node} of slicer {index} printed twice")
        try:
            found[key] = float(value)
        except ValueError:
            raise BenchError(f"dac_op: {node} of slicer {index} printed {value!r}") from None
    out = {}
    for index, code in enumerate(codes):
        values = [found.get((index, n)) for n in nodes]
        if None in values or not np.all(np.isfinite(values)):
            raise BenchError(f"dac_op: the ladder of code {code} was not read in full")
        out[code] = dict(zip(nodes, values))
    return out


def slicer_held_dac(netlist, code, legs):
    """The slicer cell of `netlist` as subcircuit slicer_k{code} (pins inp inn ck q qb rstn vdd vss):
    its StrongARM, SR latch, ladder resistors and reference caps as they are, the DAC's inverters and
    leg switches (every transistor on a leg node or an inverted code bit) taken out and each leg
    node held by a source at its operating point at `code` (`legs`, from dac_legs_op). The ladder's
    60 static FinFETs a slicer are most of the front end deck's; a held leg is the switch's own
    DC level, and at 0.65 kohm against the ladder's 200 kohm legs the switch is a source already."""
    found = re.search(r"^\.subckt\s+slicer\s+(.*?)$(.*?)^\.ends\b.*?$", netlist, re.M | re.S | re.I)
    if not found:
        raise BenchError("slicer: no subcircuit slicer in the netlist")
    pins = found[1].split()
    want = ["inp", "inn", "ck", "q", "qb"] + [f"c{b}" for b in range(8, -1, -1)] + ["rstn", "vdd", "vss"]
    if pins != want:
        raise BenchError(f"slicer: pins {' '.join(pins)} are not the ones slicer_held_dac holds")
    held = set(DAC_LEGS)
    inverted = {f"cb{b}" for b in range(9)}
    body, dropped = [], 0
    for line in found[2].splitlines():
        words = line.split("$")[0].split()
        if words and words[0][0] in "Nn" and (set(w.lower() for w in words[1:5]) & (held | inverted)):
            dropped += 1
            continue
        if words and words[0][0] in "Cc" and words[1].lower() in inverted:
            continue
        body.append(line)
    if dropped != 4 * 9 + 2 * 9 + 4:
        raise BenchError(f"slicer: {dropped} DAC transistors found where 58 were expected")
    missing = [n for n in DAC_LEGS if n not in legs]
    if missing:
        raise BenchError(f"slicer: no operating point for leg nodes {' '.join(missing)}")
    body += [f"Vheld_{n} {n} vss {legs[n]:.9g}" for n in DAC_LEGS]
    return "\n".join([f".subckt slicer_k{code} inp inn ck q qb rstn vdd vss"] + body + [f".ends slicer_k{code}"])


def hold_samples(t, v_even, v_odd, ck0, ck180, vdd, t_from):
    """The two T/Hs' held values at their own hold instants (their clock's fall), in time order:
    (times, values, is_even). The even T/H holds at ck0's falls, the odd at ck180's."""
    fe = wave.crossings(t, ck0, vdd / 2, "fall")
    fo = wave.crossings(t, ck180, vdd / 2, "fall")
    fe, fo = fe[(fe > t_from) & (fe < t[-1])], fo[(fo > t_from) & (fo < t[-1])]
    if fe.size < 4 or fo.size < 4:
        raise BenchError("frontend: the T/H clocks have too few falling edges")
    times = np.concatenate([fe, fo])
    values = np.concatenate([wave.sample(t, v_even, fe), wave.sample(t, v_odd, fo)])
    even = np.concatenate([np.ones(fe.size, bool), np.zeros(fo.size, bool)])
    order = np.argsort(times)
    times, values, even = times[order], values[order], even[order]
    if np.any(np.diff(times) < 0.5 * UI) or np.any(np.diff(times) > 1.5 * UI) or np.any(even[1:] == even[:-1]):
        raise BenchError("frontend: the T/H hold instants do not alternate one UI apart")
    return times, values, even


def sampled_pulse(copies, zero, taps=FE_TAPS):
    """Cursors of the pulse at the slicer inputs as a function of the sampling instant.

    copies: one (times, values, t_bit, shift) a pulse copy: its T/H hold instants, the differential
    T/H outputs held there (a lone 1 in zeros), when its pulse bit left the transmitter and its
    launch shift. zero: (times, values, shift) of the copy sending zeros, at the same hold instants.

    For each copy and hold instant n, the instant tau = times[n] - t_bit and the cursors
    h_j = (v[n + j] - baseline[n + j]) / 2 for j in taps[0]..taps[1] (h0 at index -taps[0]).
    The baseline of a copy launched d later than the zero copy is the zero copy's held value at
    the same delay after launch: its held values are interpolated over the same T/H's samples
    two UI apart. Returns (tau, cursors) sorted by tau, cursors of shape (len(tau), n_taps).
    """
    zt, zv, zshift = zero
    zt, zv = _vector_pair(zt, zv, "zero copy")
    lo, hi = taps
    if lo > 0 or hi < 1:
        raise ValueError("taps must span at least h0 and h1")
    rows, taus = [], []
    for times, values, t_bit, shift in copies:
        times, values = _vector_pair(times, values, "pulse copy")
        if times.size != zt.size or np.any(np.abs(times - zt) > 1e-12):
            raise ValueError("a pulse copy's hold instants differ from the zero copy's")
        d = shift - zshift
        if not 0 <= d < 2 * UI:
            raise ValueError(f"launch shift {d * 1e12:.2f} ps is outside 0..2 UI")
        base = np.full(zv.size, np.nan)
        # same T/H two samples earlier lies 2 UI earlier: value at time t - d, by linear interpolation
        base[2:] = zv[2:] - (zv[2:] - zv[:-2]) * d / (2 * UI)
        pulse = (values - base) / 2
        for n in range(2 - lo, zv.size - hi):
            taus.append(times[n] - t_bit)
            rows.append(pulse[n + lo:n + hi + 1])
    if not rows:
        raise ValueError("no hold instant has all its cursors inside the copies")
    taus, rows = np.array(taus), np.array(rows)
    if not np.all(np.isfinite(rows)):
        raise ValueError("non-finite cursor values")
    order = np.argsort(taus, kind="stable")
    return taus[order], rows[order]


def _vector_pair(t, v, name):
    t, v = wave._vector(t, f"{name} times"), wave._vector(v, f"{name} values")
    if t.size != v.size or t.size < 4:
        raise ValueError(f"{name}: times and values must be equal in length, at least 4")
    return t, v


def cubic_at(x, xs, ys):
    """ys(x) by the cubic through the four nodes of xs (sorted, unevenly spaced allowed) around x;
    linear where fewer than four are left. A peak between nodes is kept, where a straight line
    between nodes would cut it (the copies' instants lie 10-16 ps apart)."""
    i = int(np.clip(np.searchsorted(xs, x) - 2, 0, max(len(xs) - 4, 0)))
    nx, ny = xs[i:i + 4], ys[i:i + 4]
    if nx.size < 4:
        return float(np.interp(x, xs, ys))
    total = 0.0
    for j in range(4):
        others = np.delete(nx, j)
        total += ny[j] * np.prod((x - others) / (nx[j] - others))
    return float(total)


def best_instant(taus, cursors, h0_index=1, points=65):
    """The instant and cursors that leave the most eye after the first DFE tap.

    taus (sorted, s) and cursors (one row a tau: h(-h0_index) .. hN) are interpolated (cubic_at)
    in tau on a grid of `points` instants a UI; eye left = h0 - sum of |precursors| - sum of
    |h2 .. hN|. Searched over one UI around the largest h0.
    """
    taus = wave._vector(taus, "taus")
    cursors = np.asarray(cursors, dtype=float)
    if cursors.ndim != 2 or cursors.shape[0] != taus.size or cursors.shape[1] < h0_index + 2 or taus.size < 2:
        raise ValueError("cursors must have one row a tau and at least h0 and h1")
    if not np.all(np.isfinite(cursors)) or np.any(np.diff(taus) <= 0):
        raise ValueError("taus must rise strictly and every cursor be finite")
    peak = taus[np.argmax(cursors[:, h0_index])]
    grid = np.linspace(max(peak - UI / 2, taus[0]), min(peak + UI / 2, taus[-1]), points)
    best = None
    for ts in grid:
        c = np.array([cubic_at(ts, taus, cursors[:, i]) for i in range(cursors.shape[1])])
        eye = c[h0_index] - np.sum(np.abs(c[:h0_index])) - np.sum(np.abs(c[h0_index + 2:]))
        if best is None or eye > best[0]:
            best = (eye, ts, c)
    eye, ts, c = best
    out = {"t_sample": float(ts), "eye_after_tap": float(eye), "h0": float(c[h0_index]), "h1": float(c[h0_index + 1])}
    if h0_index >= 1:
        out["h_m1"] = float(c[h0_index - 1])
    return out


def best_sampling(t, p):
    """The instant and cursors that leave the most eye after the first DFE tap, on a pulse p(t)
    known at every instant (the CTLE output's): eye left = h0 - |h(-1)| - sum of |h2..h8|;
    searched over one UI around the pulse's peak."""
    t, p = wave._vector(t, "t"), wave._vector(p, "p")
    peak = t[np.argmax(p)]
    taus = np.linspace(peak - UI / 2, peak + UI / 2, 65)
    cursors = np.array([np.interp(ts + UI * np.arange(-1, 9), t, p) for ts in taus])
    return best_instant(taus, cursors, h0_index=1, points=65)


def frontend(setup, pk, slicers, guess, phases=FE_PHASES, t_launch=0.05e-9, held_dac=True):
    """The pulse at the slicer inputs, sampled at the T/H pair's own hold instants (LR-3, DR-10).

    `phases` copies of the whole front end (transmitter to the six slicers, with the T/H clocks)
    send a lone 1 launched 1/phases of a UI apart, one copy sends zeros; the cursors of each copy at
    each hold instant give h(-1) .. h8 against the instant. `guess` is the CTLE output's best
    instant after launch, which sets how long the transient runs. With `held_dac` the slicers'
    ladders are held at their codes' operating point (dac_legs_op, slicer_held_dac): at ss the
    pulse's cursors came within 5 uV of the whole slicers' at 36 % of the CPU (design runs).
    Returns best_instant()'s dict (t_sample: the T/H's clock fall after the bit's launch, on the
    whole channel) and the table of instants and cursors.
    """
    early = channel_td() - FE_LINE_TD        # the short line brings the pulse this much sooner
    t_bit0 = t_launch + FE_SI_LEAD * UI
    tstop = t_bit0 + guess - early + (FE_TAPS[1] + 3) * UI
    n_tail = int(np.ceil((tstop - t_bit0) / UI))
    held = None
    if held_dac:
        legs = dac_legs_op(setup, slicers.values())
        held = {code: slicer_held_dac(setup.netlist, code, legs[code]) for code in legs}
    body, copies, probes = frontend_deck(pk, slicers, phases, t_launch, tstop, n_tail, held=held)
    ngspice(setup, "frontend_si", setup.deck("rx16 lane: pulse at the slicer inputs", body), dc_op=True)
    t, d = read(setup, "frontend_si", probes)
    t_from = t_bit0 + guess - early - 4 * UI
    sets = {}
    for tag, shift, _ in copies:
        sets[tag] = hold_samples(t, d[f"v(the{tag}p,the{tag}n)"], d[f"v(tho{tag}p,tho{tag}n)"], d[f"v(ck0{tag})"],
                                 d[f"v(ck180{tag})"], setup.vdd, t_from)
    zt, zv, _ = sets["z"]
    pulses = []
    for tag, shift, pulse in copies:
        if pulse:
            times, values, _ = sets[tag]
            n = min(times.size, zt.size)
            pulses.append((times[:n], values[:n], t_bit0 - early + shift, shift))
    n = min(zt.size, *(p[0].size for p in pulses))
    taus, cursors = sampled_pulse([(a[:n], b[:n], c, s) for a, b, c, s in pulses], (zt[:n], zv[:n], 0.0))
    pick = best_instant(taus, cursors, h0_index=-FE_TAPS[0])
    return pick, taus, cursors


# ---------------------------------------------------------------- 1b. interpolator code table

PI_READ_FROM = 2.2e-9    # ck0's falls at a static code are read from here to the run's end, 2.0 ns after the
PI_READ_SPAN = 0.4e-9    # reset's release at 0.2 ns: clkgen's AC-coupled stages recover from their reset levels
                         # one after another, and at ss ck0's fall is within 0.1 ps of its settled phase from
                         # 2.0 ns (1.5 ns at tt, 1.0 at ff; design runs of the clock path, doc/pi.md)


def pi_code_lines(code, t_reset=0.2e-9, th_in="vcmx vcmx", smooth=False):
    """Deck lines of the interpolator at a static code, from the bench quadrature clock, with clkgen
    and ck0's and ck180's lane load (wire, both T/Hs, their inputs `th_in`, the other blocks'
    clock pins as 3.5 fF), reset released at `t_reset`. Its nodes: ck0, ck180, ckip/ckin (the bench
    clock), pirstn, the T/H outputs pithe_p/n and pitho_p/n; vcmx is 0.45 V. With `smooth` the
    bench clock is breakpoint_free's copy (the same waves, no breakpoints)."""
    pins = " ".join(code_pins("pc", code, 7))
    iq = []
    if smooth:
        iq = [breakpoint_free((ROOT / "benches" / "lib" / "iq_source.sp").read_text(), {"bench_iq": "pi_iq"})]
    return iq + [f"xiq ckip ckin ckqp ckqn {'pi_iq' if smooth else 'bench_iq'}", "ipiref vdd piref 20u", "xpibias piref pivbn vdd 0 bias",
            f"vpirst pirst_s 0 pwl(0 0 {t_reset:.4g} 0 {t_reset + 20e-12:.4g} {{vdd}})", "rpirst pirst_s pirstn 100",
            f"xpi ckip ckin ckqp ckqn {pins} ckr pirstn piop pion pivbn vdd 0 pi",
            "cw_piop piop 0 {2f*wscale*cspread}", "cw_pion pion 0 {2f*wscale*cspread}",
            "xclk piop pion pirstn ck0 ck180 ck4 ck2 clk1g ckr vdd 0 clkgen",
            "cw_ck0 ck0 0 {6f*wscale*cspread}", "cw_ck180 ck180 0 {6f*wscale*cspread}",
            f"xpithe {th_in} pithe_p pithe_n ck0 ck180 vdd 0 th", f"xpitho {th_in} pitho_p pitho_n ck180 ck0 vdd 0 th",
            "vcmx vcmx 0 0.45", "cpin0 ck0 0 3.5f", "cpin180 ck180 0 3.5f"]


def pi_static_run(setup, code=0, extra=None, th_in="vcmx vcmx", tstop=PI_READ_FROM + PI_READ_SPAN):
    """ck0's fall after the bench clock's I crossing at one static code (pi_code_lines, pi_static),
    from one run at the front end's time step (FE_STEP, as the lane's 2 ps) on the breakpoint-free
    bench clock (816 time points in 1.6 ns against 1134 with its PULSE sources; code 0 within
    0.1 ps of the four-code table of 6115491's CI at tt and 0.15 ps at ss, design runs): a code
    table's entry in 1.6 ns, where a stepped table takes 1 ns a code. `extra` (lines, probes)
    adds a caller's parts to the deck and `th_in` feeds the T/H pair. Returns (ck0's fall, the reference) and the
    deck's waves (t, {probe: values})."""
    lines = ["vdd vdd 0 {vdd}"] + pi_code_lines(code, th_in=th_in, smooth=True)
    probes = ["v(ck0)", "v(ckip,ckin)"]
    if extra is not None:
        lines += list(extra[0])
        probes += [p for p in extra[1] if p not in probes]
    saves = [p.replace(",", ") v(") for p in probes]
    lines += [".tran " + FE_STEP.format(tstop=tstop), ".save " + " ".join(saves), ".control", "set wr_singlescale",
              "run", "wrdata pistatic.dat " + " ".join(probes), "quit", ".endc"]
    ngspice(setup, "pistatic", setup.deck("rx16 lane: interpolator at one code", "\n".join(lines)), dc_op=True)
    t, d = read(setup, "pistatic", probes)
    return pi_static(t, d["v(ck0)"], d["v(ckip,ckin)"], setup.vdd, t[-1] - PI_READ_SPAN), (t, d)


def pi_static(t, ck0, ref_wave, vdd, t_from, spread=1.5e-12, least=3):
    """ck0's fall after the bench clock's rising I crossing (s, mod one period), averaged on the
    circle over the falls after `t_from`, and the first I crossing (mod one period). Fewer than
    `least` falls, or one more than `spread` from their mean (ck0 not settled), raise BenchError."""
    t, ck0, ref_wave = (wave._vector(x, name) for x, name in ((t, "t"), (ck0, "ck0"), (ref_wave, "reference")))
    if not t.size == ck0.size == ref_wave.size:
        raise BenchError("pi: times and waves differ in length")
    ref = wave.crossings(t, ref_wave, 0.0, "rise")
    falls = wave.crossings(t, ck0, vdd / 2, "fall")
    if len(ref) == 0:
        raise BenchError("pi: no bench clock crossing")
    window = falls[(falls > t_from) & (falls > ref[0])]
    if len(window) < least:
        raise BenchError(f"pi: {len(window)} ck0 falls after {t_from * 1e9:.3g} ns, {least} needed")
    return settled_phase(window, ref, spread, "pi: ck0's falls"), float(ref[0] % PERIOD)


def settled_phase(falls, ref, spread, what):
    """ck0's falls after their last reference crossing, averaged on the circle (s, mod one period);
    BenchError if a fall lies more than `spread` from the mean."""
    phases = np.array([(f - ref[ref <= f][-1]) % PERIOD for f in falls])
    mean = float(np.angle(np.mean(np.exp(2j * np.pi * phases / PERIOD))) % (2 * np.pi) * PERIOD / (2 * np.pi))
    off = (phases - mean + PERIOD / 2) % PERIOD - PERIOD / 2
    if np.max(np.abs(off)) > spread:
        raise BenchError(f"{what} spread {np.max(np.abs(off)) * 1e12:.1f} ps about their mean")
    return mean


# ---------------------------------------------------------------- 1c. slicer LSB

def slicer_threshold(setup, codes, common, lo=-0.125, hi=0.125, steps=10):
    """The DC differential input at which the slicer's decision flips, at each DAC code (bisection),
    at the input common mode the CTLE gives at this corner (the DAC's scale depends on it).

    One deck a bisection step holds one slicer a code, each with its own DC input and load, so the
    codes cost one ngspice run a step between them. From +-0.125 V in 10 steps the thresholds at
    codes 192 and 320 (about -+86 mV) are those of +-0.5 V in 12, whose second and third steps
    only confirmed |threshold| < 0.125 V (each step is a run of its own: no memory between them);
    a threshold at a bound is refused."""
    bounds = {code: [lo, hi] for code in codes}
    for _ in range(steps):
        lines = ["vdd vdd 0 {vdd}", "vck ck_s 0 pulse(0 {vdd} 50p 10p 10p 52.5p 125p)", "rck ck_s ck 50"]
        for index, code in enumerate(codes):
            mid = sum(bounds[code]) / 2
            pins = " ".join(code_pins("c", code, 9))
            lines += [f"vip{index} ip{index} 0 {common + mid / 2:.6f}", f"vin{index} in{index} 0 {common - mid / 2:.6f}",
                      f"xs{index} ip{index} in{index} ck q{index} qb{index} {pins} vdd vdd 0 slicer",
                      f"cq{index} q{index} 0 2f", f"cqb{index} qb{index} 0 2f"]
        lines += [".tran 1p 0.48n 0 1p", ".control", "run"]
        lines += [f"meas tran qend{index} find v(q{index}) at=0.47n" for index in range(len(codes))]
        lines += ["quit", ".endc"]
        log = ngspice(setup, "slicer", setup.deck("rx16 lane: slicer threshold", "\n".join(lines)), dc_op=True)
        for index, code in enumerate(codes):
            match = re.search(rf"^qend{index}\s*=\s*(\S+)", log, re.M)
            if not match:
                raise BenchError(f"slicer: no decision was measured at code {code}")
            mid = sum(bounds[code]) / 2
            bounds[code][1 if float(match[1]) > setup.vdd / 2 else 0] = mid
    for code in codes:
        if bounds[code][0] == lo or bounds[code][1] == hi:
            raise BenchError(f"slicer: the threshold at code {code} lies at or beyond the search's bound")
    return [sum(bounds[code]) / 2 for code in codes]


# ---------------------------------------------------------------- 2. the lane

@dataclass
class Codes:
    pc: int
    pk: int
    slicers: dict
    wanted: float = None     # the even T/H's sampling instant the code was picked for, after I's crossing

    def text(self):
        return f"pc={self.pc} pk={self.pk} " + " ".join(f"{k}={v}" for k, v in self.slicers.items())


def spice_number(text):
    """A SPICE number with its scale suffix (1.5p, 20f, 3meg, 0.35); ValueError otherwise."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip(), re.I)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    return float(match[1]) * scale.get((match[2] or "").lower(), 1.0)


def breakpoint_free(text, rename=None):
    """The PULSE and PWL voltage sources of `text` as behavioural sources of the same waveform.

    ngspice sets a breakpoint at every corner of a PULSE or PWL source, lands a time point on it
    and cuts the next step to a tenth of the step before; the bench clock and transmitter put a
    corner every 10 ps or so, which set most of the lane's time points. A B source of
    pwl(time, ...) gives the same voltage at every time point and sets none; the steps then follow
    the truncation error alone. `rename` maps subcircuit names to new ones (the lane's copies).
    """
    def source(name, plus, minus, x, points, before=""):
        if len(points) % 2 or len(points) < 4 or any(b <= a for a, b in zip(points[0::2], points[2::2])):
            raise BenchError(f"source {name}: a PWL needs pairs of rising time and value")
        pairs = [f"{points[i]:.9g}, {points[i + 1]:.9g}" for i in range(0, len(points), 2)]
        lines = [f"B{name[1:]} {plus} {minus} V={before}pwl({x}"]
        for start in range(0, len(pairs), 6):
            lines.append("+ , " + ", ".join(pairs[start:start + 6]))
        return "\n".join(lines + ["+ )"])

    def pwl(match):
        return source(match[1], match[2], match[3], "time", [spice_number(v) for v in match[4].replace("+", " ").split()])

    def pulse(match):
        values = [spice_number(v) for v in match[4].split()]
        if len(values) != 7:
            raise BenchError(f"source {match[1]}: a PULSE needs all seven values")
        v1, v2, td, tr, tf, pw, per = values
        phase = f"(time-{td:.9g})-{per:.9g}*floor((time-{td:.9g})/{per:.9g})"
        return source(match[1], match[2], match[3], phase, [0, v1, tr, v2, tr + pw, v2, tr + pw + tf, v1, per, v1],
                      f"(time < {td:.9g}) ? {v1:.9g} : ")   # v1 until the first edge, as PULSE

    text = re.sub(r"^(V\w+)\s+(\S+)\s+(\S+)\s+PWL\(((?:[^)]|\n)*)\)[ \t]*$", pwl, text, flags=re.M | re.I)
    text = re.sub(r"^(V\w+)\s+(\S+)\s+(\S+)\s+PULSE\(([^)]*)\)[ \t]*$", pulse, text, flags=re.M | re.I)
    for old, new in (rename or {}).items():
        text = re.sub(rf"^(\.subckt|\.ends)\s+{old}\b", rf"\1 {new}", text, flags=re.M | re.I)
    return text


def lane_deck(setup, codes, bits, t_launch, tstop, smooth, options):
    """The lane deck, its bench sources breakpoint-free B sources if `smooth`, with `options`."""
    pins = ["padp padn ckip ckin ckqp ckqn ref rstn", " ".join(code_pins("pc", codes.pc, 7)),
            " ".join(code_pins("pk", codes.pk, 2)), "0 0 0"]
    pins += [" ".join(code_pins(name, codes.slicers[name], 9)) for name in SLICERS]
    qd = " ".join(f"qd{i}" for i in range(7, -1, -1))
    qe = " ".join(f"qe{i}" for i in range(7, -1, -1))
    tx, iq = tx_subckt(bits, ui=UI, t0=t_launch, name="lane_tx"), "bench_iq"
    if smooth:
        tx = breakpoint_free(tx)
        iq = "lane_iq"
        tx += "\n" + breakpoint_free((ROOT / "benches" / "lib" / "iq_source.sp").read_text(), {"bench_iq": iq})
    lines = [tx, "xtx txp txn lane_tx", "xch txp txn padp padn channel",
             f"xiq ckip ckin ckqp ckqn {iq}", "vdd vdd 0 {vdd}", "iref vdd ref 20u",
             "vrst rstn_s 0 pwl(0 0 0.3n 0 0.32n {vdd})", "rrst rstn_s rstn 100",
             "xl " + " ".join(pins) + f" {qd} {qe} clk1g vdd 0 rx_lane"]
    lines += [f".options {options}"] if options else []
    probes = ["v(xl.the_p,xl.the_n)", "v(xl.tho_p,xl.tho_n)", "v(xl.ck0)", "v(xl.ck180)", "v(clk1g)", "v(xl.ckr)", "i(vdd)"]
    probes += [f"v(qd{i})" for i in range(8)] + [f"v(qe{i})" for i in range(8)] + ["v(ckip,ckin)"]
    saves = ["v(xl.the_p)", "v(xl.the_n)", "v(xl.tho_p)", "v(xl.tho_n)", "v(xl.ck0)", "v(xl.ck180)", "v(clk1g)", "v(xl.ckr)", "i(vdd)",
             "v(ckip)", "v(ckin)"]
    saves += [f"v(qd{i})" for i in range(8)] + [f"v(qe{i})" for i in range(8)]
    lines += [f".tran {LANE_STEP:.4g} {tstop:.4g} 0 {LANE_TMAX:.4g}", ".save " + " ".join(saves), ".control",
              "set wr_singlescale", "run", "rusage all", "wrdata lane.dat " + " ".join(probes), "quit", ".endc"]
    return "\n".join(lines), probes


def align(samples, bits):
    """Index offset m that makes sample k the T/H sample of sent bit k + m (best sign agreement)."""
    sent = 2 * np.array(bits) - 1
    best = None
    for m in range(-len(samples) + PREAMBLE, len(bits)):
        idx = np.arange(len(samples)) + m
        ok = (idx >= 0) & (idx < len(bits))
        if ok.sum() < PRBS_BITS:
            continue
        score = np.mean(np.sign(samples[ok]) == sent[idx[ok]])
        if best is None or score > best[0]:
            best = (score, m)
    if best is None or best[0] < 0.75:
        raise BenchError("the T/H samples do not follow the bits sent at any offset: the eye is closed or absent")
    return best[1]


def children_cpu():
    """CPU seconds of every finished child process (ngspice runs), user and system."""
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return use.ru_utime + use.ru_stime


def threshold_codes(h0, h1, lsb, clamp=False):
    """Slicer codes: data at +h1 and -h1, error at h0 + h1 (DR-1's first threshold), each path.
    A code outside the DAC raises BenchError, or with `clamp` is held at its end."""
    steps = lambda v: int(round(v / lsb))  # noqa: E731
    slicers = {"dhe": 256 + steps(h1), "dle": 256 - steps(h1), "ee": 256 + steps(h0 + h1),
               "dho": 256 + steps(h1), "dlo": 256 - steps(h1), "eo": 256 + steps(h0 + h1)}
    for name, code in slicers.items():
        if not 0 <= code < 512:
            if not clamp:
                raise BenchError(f"threshold code {name} = {code} is outside the DAC")
            slicers[name] = min(max(code, 0), 511)
    return slicers


def make_setup(args):
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST"):
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        sys.path.insert(0, str(ROOT / "tools"))
        import spice_header
        header = spice_header.header(args.corner, args.set)
        vdd = float(spice_header.corners()[args.corner]["vdd"])
        files = [ROOT / "cells" / f"{name}.sp" for name in LEAVES if name not in args.behavioural]
        netlist = "\n".join(f.read_text() for f in files)
        folder = Path(args.dir or ROOT / "build" / "lane" / "-".join([args.corner, *args.set, *(["bu-" + "-".join(args.behavioural)] if args.behavioural else [])]))
        corner = args.corner
    folder.mkdir(parents=True, exist_ok=True)
    extra = [ROOT / "benches" / "bringup" / "behavioural.sp"] if args.behavioural else []
    return Setup(corner, vdd, header, netlist, folder, extra)
