#!/usr/bin/env python3
"""Write the Touchstone views of the channel and the pad for a link tool (generated, never committed).

    python3 tools/write_touchstone.py [--corner tt] [--out build/touchstone]

channel.s4p: the differential channel as a single-ended 4-port, each side's ABCD from the ladder
fit recorded in benches/channel.sp (math in rx16/channel.py) with its T line and 100 nF.
pad_CORNER.s2p: the pads (rx_term with the ctle, as the rl deck has it) as a single-ended 2-port,
from ngspice AC runs of benches/pad_sparam.sp at CORNER. Both 10 MHz to 32 GHz in 10 MHz steps,
50 ohm a port; port order and mixed-mode use are in rx16/touchstone.py and each file's header.
"""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from rx16 import channel, touchstone  # noqa: E402

import sim  # noqa: E402
import spice_header  # noqa: E402

CHANNEL_NETLIST = ROOT / "benches" / "channel.sp"
PAD_DECK = ROOT / "benches" / "pad_sparam.sp"
PAD_CELLS = [ROOT / "cells" / name for name in ("rx_term.sp", "ctle.sp", "bias.sp")]
FORMAT = dict(format_spec_A="{:.10g}", format_spec_B="{:.10g}", format_spec_freq="{:.10g}")  # digits to spare
COMMAND = "make touchstone (python3 tools/write_touchstone.py)"


def shown(path):
    """A path as the header names it: from the project's root when inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def revision():
    """The project's revision: git describe, with -dirty when the tree differs from it."""
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], cwd=ROOT,
                              capture_output=True, text=True, check=True)
        return done.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"


def common(what, rev):
    return [
        f"rx16 {what}",
        f"Generated; do not edit. Remake with {COMMAND}, revision {rev}.",
        f"Reference impedance: {touchstone.Z0:g} ohm a side (every single-ended port);"
        " in mixed mode 100 ohm differential, 25 ohm common.",
        f"{touchstone.grid()[0] / 1e6:g} MHz to {touchstone.F_STOP / 1e9:g} GHz in"
        f" {touchstone.F_STEP / 1e6:g} MHz steps.",
    ]


def write_channel(out, rev, netlist=CHANNEL_NETLIST):
    lad = channel.read_fit(Path(netlist).read_text())
    ntwk = touchstone.channel_network(lad)
    mm = touchstone.check_pair(ntwk)
    f = ntwk.f
    at8 = 20 * np.log10(abs(mm.s[np.argmin(abs(f - channel.F0)), 1, 0]))
    rl, f_rl = touchstone.worst_db(f, mm.s[:, 0, 0], 16e9)
    ntwk.comments = "\n".join(common("channel: differential FR-4 stripline, 100 nF AC coupling a side,"
                                     " as a single-ended 4-port", rev) + [
        f"From the ladder fit recorded in {shown(netlist)} (rx16/channel.py): each side"
        f" {lad.sections} RLGC sections, a lossless {channel.TD_TLINE * 1e9:g} ns T line and"
        f" {channel.C_AC * 1e9:g} nF; the sides are uncoupled.",
        "Ports: 1 inp (near end +), 2 inn (near end -), 3 outp (far end +), 4 outn (far end -);"
        " through paths 1-3 and 2-4.",
        "Mixed mode: scikit-rf Network.se2gmm(p=2) gives ports d1, d2, c1, c2 (SDD21 = S21, SCD21 = S41).",
        f"|SDD21| at 8 GHz: {at8:.3f} dB; worst |SDD11| to 16 GHz: {rl:.1f} dB at {f_rl / 1e9:.3g} GHz.",
    ])
    path = Path(out) / "channel.s4p"
    ntwk.write_touchstone(str(path), skrf_comment=False, **FORMAT)
    return path, at8


def write_pad(out, rev, corner="tt", deck=PAD_DECK, cells=PAD_CELLS):
    folder = Path(out) / f"pad-{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    run_deck = folder / Path(deck).name
    run_deck.write_text(f"pad_sparam at {corner}\n.include header.spice\n.include cells.spice\n"
                        + Path(deck).read_text())
    for name in ("pad_port1.txt", "pad_port2.txt"):
        (folder / name).unlink(missing_ok=True)      # a stale table must not pass for a new run
    sim.run(run_deck, corner, cells=[str(c) for c in cells], folder=folder)
    f = touchstone.grid()
    ports = [touchstone.read_wrdata(folder / f"pad_port{k}.txt", f) for k in (1, 2)]
    base, process, vdd, temp, params, _ = spice_header.resolve(corner)
    ntwk = touchstone.network(f, touchstone.pad_s(*ports), f"pad_{corner}")
    mm = touchstone.mixed_mode(ntwk)
    rl, f_rl = touchstone.worst_db(f, mm.s[:, 0, 0], 8e9)
    ntwk.comments = "\n".join(common("pad: rx_term with the ctle attached (cal = 0), as a single-ended"
                                     " 2-port", rev) + [
        f"From ngspice AC runs of {shown(deck)} on the cells rx_term, ctle and bias at"
        f" corner {corner} ({process}, {vdd:g} V, {temp:g} C, "
        + ", ".join(f"{k} {v:g}" for k, v in params.items()) + ").",
        "Ports: 1 padp, 2 padn. Mixed mode: scikit-rf Network.se2gmm(p=1) gives ports d1, c1;"
        " differential return loss = -20 log10 |SDD11|.",
        f"Worst differential return loss to 8 GHz: {-rl:.2f} dB at {f_rl / 1e9:.3g} GHz.",
    ])
    path = Path(out) / f"pad_{corner}.s2p"
    ntwk.write_touchstone(str(path), skrf_comment=False, **FORMAT)
    return path, -rl, f_rl


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", help="corner of the pad's run (tools/spice_header.py)")
    parser.add_argument("--out", default=str(ROOT / "build" / "touchstone"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    rev = revision()
    path, at8 = write_channel(out, rev)
    print(f"{path}: |SDD21| at 8 GHz = {at8:.3f} dB")
    path, rl, f_rl = write_pad(out, rev, args.corner)
    print(f"{path}: worst differential return loss to 8 GHz = {rl:.2f} dB at {f_rl / 1e9:.3g} GHz")


if __name__ == "__main__":
    main()
