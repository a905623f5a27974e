#!/usr/bin/env python3
"""rx16 co-design budget: SISIR and DFE taps against the receiver's pad and ESD capacitance, tt.

It replays the method of *The effect of on-chip ESD protection on reliable high-speed I/O link
equalization power consumption* (chapter 3) on the project's own pulse responses. The math, and
how the MM lock point is found, are in rx16/budget.py.

Pulses: one short ngspice run at the typical corner of the project's own circuits: the bench
transmitter (800 mVppd into 100 ohm, 3.5 dB de-emphasis), the channel, rx_term and the CTLE at
peaking code 0 (the lane's code at tt), loaded by the two T/Hs tracking, with the wire loads of the
lane's front end. The receiver capacitance C is swept from 0.1 to 0.4 pF a side by scaling rx_term's
pad (100 fF) and ESD (150 fF) capacitors together by C / 250 fF; the T-coil stays as drawn for
250 fF. Each C has a copy that sends a lone 1 in zeros and one that sends zeros; the pulse is half
their difference (it takes out the start-up step through the AC coupling). Then, in Python, the
thesis's receive pole at 11.2 GHz and 5 mVrms of noise: the T/H's own filtering at the slicer
inputs is not in this pulse; the pole stands for it as the thesis's receive amplifier does.

The design's capacitance is the specification's pad and ESD budget, 250 fF a side. Prints
`name = number` figures: dfe_taps_at_design (taps for 20 dB SISIR at 250 fF, sampled at the MM
lock point, the slice's own sampling instant) and dfe_taps_at_design_peak (at the pulse peak, the
thesis's ideal CDR), each only where 10 taps reach 20 dB; where they fall short it prints
"not reached" and the best SISIR, never a tap count. Also the SISIR at the lock point against the
peak (no DFE and with the slice's one tap), the lock offset from the peak, the cursors there, and
cpu_s. Writes a plot of the sweep (--plot; under the sign-off command into $SIGNOFF_DIR).

    python3 benches/budget.py [--dir build/budget] [--plot doc/budget_tt.png]

Under the sign-off command (bench `budget`, no corners) it works in $SIGNOFF_DIR and takes the
leaf blocks from $SIGNOFF_NETLIST where given, else from cells/; the corner is always tt, written
by tools/spice_header.py from the specification's corners. A failed simulation exits non-zero.
"""
import argparse
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

from rx16 import budget, spice, wave  # noqa: E402
from rx16.tx import tx_subckt  # noqa: E402

UI = budget.UI
CORNER = "tt"
CAPS_FF = (100, 150, 200, 250, 300, 350, 400)   # receiver capacitance a side, the sweep
DESIGN_FF = 250                                 # the specification's pad and ESD budget a side
PK = 0                                          # CTLE peaking code: the lane's at tt
LEAD = 8                                        # zeros before the pulse bit: the AC coupling's step settles
T_LAUNCH = 0.2e-9                               # bit 0's edge at the transmitter (s)
SPAN = 3.0e-9                                   # after bit 0: the pulse peaks about 1.23 ns after its bit
CELLS = ("rx_term", "ctle", "th", "bias")
CAP_LINE = re.compile(r"^(C(?:pad|esd)[pn])(\s+\S+\s+\S+\s+)\{([^}]*)\}\s*$", re.M)


class BenchError(RuntimeError):
    """A simulation or a measurement failed: no figure may be printed."""


def scaled_term(netlist, name, scale):
    """rx_term's subcircuit from the netlist as `name`, its pad and ESD capacitors times scale.
    Returns (text, their sum a side in F as drawn). Refuses a netlist without the four."""
    m = re.search(r"^\.subckt\s+rx_term\b.*?^\.ends\b[^\n]*", netlist, re.M | re.S | re.I)
    if not m:
        raise BenchError("no rx_term subcircuit in the netlist")
    text = m.group(0)
    caps = CAP_LINE.findall(text)
    if sorted(c[0] for c in caps) != ["Cesdn", "Cesdp", "Cpadn", "Cpadp"]:
        raise BenchError("rx_term: its pad and ESD capacitors (Cpadp, Cpadn, Cesdp, Cesdn) are not as expected")
    drawn = 0.0
    for dev, _, expr in caps:
        if dev.endswith("p"):
            head = re.match(r"\s*([0-9.]+)f\b", expr)
            if not head:
                raise BenchError(f"rx_term: {dev}'s value {{{expr}}} does not start with femtofarads")
            drawn += float(head.group(1)) * 1e-15
    text = CAP_LINE.sub(lambda c: f"{c.group(1)}{c.group(2)}{{({c.group(3)})*{scale:.6g}}}", text)
    text = re.sub(r"^(\.subckt\s+)rx_term\b", rf"\1{name}", text, count=1, flags=re.M | re.I)
    text = re.sub(r"^(\.ends\s+)rx_term\b", rf"\1{name}", text, count=1, flags=re.M | re.I)
    return text, drawn


def deck(header, netlist, caps_ff=CAPS_FF, pk=PK):
    """The sweep deck and its probe names: for each C a pulse copy and a zero copy."""
    drawn = scaled_term(netlist, "rx_term", 1.0)[1]
    cells = [scaled_term(netlist, f"rx_term_c{c}", c * 1e-15 / drawn)[0] for c in caps_ff]
    bits = [0] * LEAD + [1] + [0] * 50
    lines = [tx_subckt(bits, ui=UI, t0=T_LAUNCH, name="bud_txp"),
             tx_subckt([0] * len(bits), ui=UI, t0=T_LAUNCH, name="bud_txz"), "vdd vdd 0 {vdd}"]
    pk1, pk0 = ("vdd" if pk >> 1 & 1 else "0"), ("vdd" if pk & 1 else "0")
    probes = []
    for c in caps_ff:
        for kind in ("p", "z"):
            tag = f"{kind}{c}"
            lines += [f"xtx_{tag} tx{tag}p tx{tag}n bud_tx{kind}",
                      f"xch_{tag} tx{tag}p tx{tag}n pad{tag}p pad{tag}n channel",
                      f"xterm_{tag} pad{tag}p pad{tag}n tin{tag}p tin{tag}n vcm{tag} vdd 0 rx_term_c{c}",
                      f"cw_tin{tag}p tin{tag}p 0 {{2f*wscale*cspread}}", f"cw_tin{tag}n tin{tag}n 0 {{2f*wscale*cspread}}",
                      f"xbias_{tag} ref{tag} vbn{tag} vdd 0 bias", f"iref_{tag} vdd ref{tag} 20u",
                      f"xctle_{tag} tin{tag}p tin{tag}n eq{tag}p eq{tag}n {pk1} {pk0} 0 vbn{tag} vdd 0 ctle",
                      f"cw_eq{tag}p eq{tag}p 0 {{2f*wscale*cspread}}", f"cw_eq{tag}n eq{tag}n 0 {{2f*wscale*cspread}}",
                      # the T/H pair tracking: the CTLE's load as in the lane
                      f"xthe_{tag} eq{tag}p eq{tag}n the{tag}p the{tag}n vdd 0 vdd 0 th",
                      f"xtho_{tag} eq{tag}p eq{tag}n tho{tag}p tho{tag}n vdd 0 vdd 0 th"]
            probes.append(f"v(eq{tag}p,eq{tag}n)")
    tstop = T_LAUNCH + SPAN
    saves = " ".join(p.replace(",", ") v(") for p in probes)
    lines += [f".tran 0.5p {tstop:.4g} 0 1p", f".save {saves}",
              ".control", "set wr_singlescale", "run", "wrdata budget.dat " + " ".join(probes), "quit", ".endc"]
    parts = ["* rx16 budget: pulses against receiver capacitance", header, netlist, *cells,
             (ROOT / "benches" / "channel.sp").read_text(), "\n".join(lines), ".end", ""]
    return "\n".join(parts), probes, drawn


def ngspice(folder, name, text):
    """Run one deck with one thread; returns its CPU seconds. BenchError unless it finished."""
    try:
        return spice.run_deck(folder, name, text)[1]
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


def pulses(path, probes, caps_ff=CAPS_FF):
    """{C in fF: (t, pulse)} from the deck's output, t from the pulse bit's launch."""
    t, data = wave.read_wrdata(path, probes)
    t_bit = T_LAUNCH + LEAD * UI
    out = {}
    for c in caps_ff:
        out[c] = (t - t_bit, (data[f"v(eqp{c}p,eqp{c}n)"] - data[f"v(eqz{c}p,eqz{c}n)"]) / 2)
    return out


def sweep(pulse_set):
    """budget_point() of each capacitance."""
    return {c: budget.budget_point(t, v) for c, (t, v) in sorted(pulse_set.items())}


def taps_text(point):
    if point["taps"] is None:
        return f"not reached (best {point['sisir_taps_db']:.2f} dB with {budget.MAX_TAPS} taps)"
    return f"{point['taps']} taps ({point['sisir_taps_db']:.2f} dB)"


def report(points, design=DESIGN_FF):
    """The printed lines: a comment a capacitance, then the figures at the design's capacitance."""
    lines = [f"# budget at {CORNER}: SISIR = h0^2 / (20 nearest ISI samples^2 + (5 mVrms)^2), receive pole "
             f"{budget.POLE_HZ / 1e9:.1f} GHz; DFE taps for {budget.TARGET_DB:g} dB, at most {budget.MAX_TAPS}"]
    for c, p in points.items():
        pk, lk = p["peak"], p["lock"]
        lines.append(f"# C = {c} fF: peak h0 {pk['h'][budget.ISI_SIDE] * 1e3:.1f} mV, SISIR {pk['sisir_db']:.2f} dB, "
                     f"{taps_text(pk)}; MM lock {(lk['t'] - pk['t']) * 1e12:+.1f} ps, h0 {lk['h'][budget.ISI_SIDE] * 1e3:.1f} mV, "
                     f"SISIR {lk['sisir_db']:.2f} dB, {taps_text(lk)}")
    if design not in points:
        raise BenchError(f"the sweep holds no point at the design's {design} fF")
    p = points[design]
    pk, lk = p["peak"], p["lock"]
    mid = budget.ISI_SIDE
    for name, point in (("dfe_taps_at_design", lk), ("dfe_taps_at_design_peak", pk)):
        if point["taps"] is None:
            # no `name = number` here: a missing figure can't be read as a pass
            lines.append(f"{name}: not reached, best SISIR {point['sisir_taps_db']:.2f} dB with "
                         f"{budget.MAX_TAPS} taps ({budget.TARGET_DB:g} dB asked)")
        else:
            lines.append(f"{name} = {point['taps']}")
    lines += [f"design_cap_ff = {design}",
              f"sisir_best_at_design_db = {lk['sisir_taps_db'] if lk['taps'] is None else budget.sisir_db(lk['h'], budget.MAX_TAPS):.3f}",
              f"sisir_peak_db = {pk['sisir_db']:.3f}",
              f"sisir_lock_db = {lk['sisir_db']:.3f}",
              f"sisir_peak_1tap_db = {pk['sisir_1tap_db']:.3f}",
              f"sisir_lock_1tap_db = {lk['sisir_1tap_db']:.3f}",
              f"mm_lock_offset_ps = {(lk['t'] - pk['t']) * 1e12:.2f}",
              f"mm_lock_offset_ui = {(lk['t'] - pk['t']) / UI:.4f}",
              f"hm1_lock_mv = {lk['h'][mid - 1] * 1e3:.3f}",
              f"hm1_push_level_mv = {lk['level'] * 1e3:.3f}",
              f"h0_lock_mv = {lk['h'][mid] * 1e3:.2f}",
              f"h1_lock_mv = {lk['h'][mid + 1] * 1e3:.2f}",
              f"hm1_peak_mv = {pk['h'][mid - 1] * 1e3:.3f}",
              f"h0_peak_mv = {pk['h'][mid] * 1e3:.2f}",
              f"h1_peak_mv = {pk['h'][mid + 1] * 1e3:.2f}"]
    return lines


def plot(points, path, caption):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    caps = np.array(list(points))
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(7.6, 3.4), dpi=100)
    for key, style, label in (("peak", "C0", "peak"), ("lock", "C3", "MM lock")):
        ax1.plot(caps, [points[c][key]["sisir_db"] for c in caps], style + "o-", ms=3, lw=1, label=f"{label}, no DFE")
        ax1.plot(caps, [points[c][key]["sisir_1tap_db"] for c in caps], style + "s--", ms=3, lw=1, label=f"{label}, 1 tap")
        reached = [(c, points[c][key]["taps"]) for c in caps if points[c][key]["taps"] is not None]
        short = [c for c in caps if points[c][key]["taps"] is None]
        off = -4 if key == "peak" else 4
        if reached:
            ax2.plot([c + off for c, _ in reached], [n for _, n in reached], style + "o", ms=5, label=label)
        if short:
            ax2.plot([c + off for c in short], [budget.MAX_TAPS + 1] * len(short), style + "x", ms=7,
                     label=f"{label}: not reached")
    ax1.axhline(budget.TARGET_DB, color="k", lw=0.6, ls=":")
    for ax in (ax1, ax2):
        ax.axvline(DESIGN_FF, color="0.5", lw=0.8, ls="--")
        ax.set_xlabel("receiver pad + ESD capacitance a side (fF)")
        ax.grid(True, lw=0.3)
    ax1.set_ylabel("SISIR (dB)")
    ax1.legend(fontsize=6.5)
    ax2.set_ylabel(f"DFE taps for {budget.TARGET_DB:g} dB")
    ax2.set_ylim(-0.5, budget.MAX_TAPS + 1.5)
    ax2.set_yticks(list(range(0, budget.MAX_TAPS + 1, 2)) + [budget.MAX_TAPS + 1])
    ax2.set_yticklabels([str(n) for n in range(0, budget.MAX_TAPS + 1, 2)] + ["n.r."])
    ax2.legend(fontsize=6.5, loc="upper left")
    fig.suptitle("rx16 co-design budget at tt: SISIR and DFE taps against receiver capacitance", fontsize=9)
    fig.text(0.5, 0.01, caption, ha="center", fontsize=6)
    fig.tight_layout(rect=(0, 0.07, 1, 0.95))
    fig.savefig(path)
    plt.close(fig)


def revision():
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
        return done.stdout.strip() or "no git"
    except OSError:
        return "no git"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR, else build/budget)")
    parser.add_argument("--plot", help="PNG to write (default budget_tt.png in the work folder)")
    args = parser.parse_args(argv)
    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "budget")
    folder.mkdir(parents=True, exist_ok=True)
    import spice_header
    header = spice_header.header(CORNER)
    if os.environ.get("SIGNOFF_NETLIST"):
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    else:
        netlist = "\n".join((ROOT / "cells" / f"{name}.sp").read_text() for name in CELLS)
    try:
        text, probes, drawn = deck(header, netlist)
        if abs(drawn - DESIGN_FF * 1e-15) > 1e-18:
            print(f"# rx_term draws {drawn * 1e15:g} fF of pad and ESD capacitance a side, not the budget's "
                  f"{DESIGN_FF} fF; the sweep scales it to each C", file=sys.stderr)
        cpu = ngspice(folder, "budget", text)
        points = sweep(pulses(folder / "budget.dat", probes))
        lines = report(points)
    except (BenchError, ValueError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    caption = (f"Pulses: ngspice at tt of the bench transmitter, channel, rx_term (pad and ESD C scaled) and CTLE "
               f"(pk {PK}, T/H pair as load); receive pole {budget.POLE_HZ / 1e9:.1f} GHz and 5 mVrms in Python.\n"
               f"Made by benches/budget.py at revision {revision()}, {stamp}; "
               f"dashed line: the design's {DESIGN_FF} fF; n.r.: 10 taps fall short.")
    plot(points, Path(args.plot) if args.plot else folder / f"budget_{CORNER}.png", caption)
    np.savez(folder / "budget.npz", caps_ff=np.array(list(points)),
             **{f"{k}_{c}": np.array(points[c][k]["h"]) for c in points for k in ("peak", "lock")})
    for line in lines:
        print(line)
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
