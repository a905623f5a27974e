#!/usr/bin/env python3
"""th_frontend: where the T/H pair's added first post-cursor comes from (LR-3, LR-10, DR-10).

A design bench on the lane's own front-end decks (benches/lane.py): transmitter, channel,
rx_term, CTLE, the T/H pair on bench clocks and the six slicers, copies launched a fraction of a
UI apart. It compares, at one corner:
  ctle    the CTLE output's pulse (T/Hs tracking as its load), every peaking code; picks the code
          and the instant the lane used to take from it, and the slicer codes for the decks below;
  pair    the pulse at the slicer inputs, T/H pair as in the lane (4 launch shifts over one UI);
  single  the even T/H alone: the odd one held off (still loading the CTLE), 8 shifts over 2 UI,
          so that no charge is shared between the two hold nodes;
  gap=G   each T/H on its own NMOS and PMOS bench clocks, opening G ps after the other closes
          (G < 0: overlap); the slicers keep ck0/ck180.
and prints, for the pair, the delay that best maps the CTLE pulse onto the slicer-input pulse and
the split of the added h1 at the CTLE's instant into that delay and what is left (shape).
`--th FILE` runs a candidate T/H in place of cells/th.sp; `--plot FILE.png` draws the pair's
slicer-input pulse over the CTLE output's, with both picked instants. Run folders:
build/th_frontend/.

    python3 benches/dev/th_frontend.py --corner ss pair single gap=10 gap=0
"""
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
from rx16 import decks  # noqa: E402
from rx16 import wave  # noqa: E402

UI = decks.UI


def fmt(pick):
    return " ".join(f"{k}={v * 1e12:.2f}ps" if k == "t_sample" else f"{k}={v * 1e3:.2f}mV" for k, v in pick.items())


def ctle(setup):
    pulses, common = decks.ctle_pulses(setup)
    picks = {pk: decks.best_sampling(*pulses[pk]) for pk in pulses}
    pk = decks.pick_peaking({k: v["eye_after_tap"] for k, v in picks.items()})[0]
    lo = decks.slicer_threshold(setup, 256 - 64, common)
    hi = decks.slicer_threshold(setup, 256 + 64, common)
    lsb = (hi - lo) / 128
    state = {"pk": pk, "guess": picks[pk]["t_sample"], "lsb": lsb,
             "first": decks.threshold_codes(picks[pk]["h0"], picks[pk]["h1"], lsb)}
    t, p = pulses[pk]
    np.savez(setup.folder / "ctle_pulse.npz", t=t, p=p)
    (setup.folder / "state.json").write_text(json.dumps(state))
    print(f"ctle pk={pk} {fmt(picks[pk])}")
    return state


def deck(state, phases, span, t_launch=0.05e-9):
    t_bit0 = t_launch + decks.FE_SI_LEAD * UI
    tstop = t_bit0 + state["guess"] + (decks.FE_TAPS[1] + 3) * UI
    n_tail = int(np.ceil((tstop - t_bit0) / UI))
    body, copies, probes = decks.frontend_deck(state["pk"], state["first"], phases, t_launch, tstop, n_tail, span=span,
                                              line_td=decks.channel_td())   # the whole line, as its instants assume
    return body, copies, probes, t_bit0


def own_clocks(body, copies, probes, gap):
    """Each T/H on its own NMOS and PMOS clocks (bench drivers like ck0's), opening `gap` after
    the other T/H closes; the hold instants are then read on the T/Hs' own NMOS clocks."""
    first_e = 0.1e-9 - UI - 7.5e-12          # as frontend_deck: ck0 falls at 0.1 ns (source)
    width = UI - 15e-12 - gap
    lines = []
    for name, first, on, off in (("tne", first_e, 0, "{vdd}"), ("tpe", first_e, "{vdd}", 0),
                                 ("tno", first_e + UI, 0, "{vdd}"), ("tpo", first_e + UI, "{vdd}", 0)):
        lines += [f"v{name} {name}s 0 pulse({on} {off} {first + gap:.5g} 15p 15p {width:.5g} {decks.PERIOD:.5g})",
                  f"r{name} {name}s {name}r 100"]
    for tag, _, _ in copies:
        even = f"xthe_{tag} eq{tag}p eq{tag}n the{tag}p the{tag}n ck0{tag} ck180{tag} vdd 0 th"
        odd = f"xtho_{tag} eq{tag}p eq{tag}n tho{tag}p tho{tag}n ck180{tag} ck0{tag} vdd 0 th"
        assert even in body and odd in body
        body = body.replace(even, f"xthe_{tag} eq{tag}p eq{tag}n the{tag}p the{tag}n tne{tag} tpe{tag} vdd 0 th")
        body = body.replace(odd, f"xtho_{tag} eq{tag}p eq{tag}n tho{tag}p tho{tag}n tno{tag} tpo{tag} vdd 0 th")
        for name in ("tne", "tpe", "tno", "tpo"):
            # the T/H gates and 15 um of wire (3 fF) on each
            lines += [f"xb{name}_{tag} {name}r {name}{tag} vdd 0 fe_ckbuf", f"c{name}{tag} {name}{tag} 0 {{3f*wscale*cspread}}"]
    probes = [p.replace("v(ck0", "v(tne").replace("v(ck180", "v(tno") for p in probes]
    out = []
    for line in body.split("\n"):
        if line.startswith(".save "):
            line = ".save " + " ".join(p.replace(",", ") v(") for p in probes)
        elif line.startswith("wrdata "):
            line = "wrdata frontend_si.dat " + " ".join(probes)
        out.append(line)
    return "\n".join(lines + out), probes


def run_pair(setup, state, name, gap=None):
    body, copies, probes, t_bit0 = deck(state, 4, UI)
    clocks = ("ck0", "ck180")
    if gap is not None:
        body, probes = own_clocks(body, copies, probes, gap)
        clocks = ("tne", "tno")
    cpu = decks.children_cpu()
    decks.ngspice(setup, name, setup.deck(f"th_frontend: {name}", body.replace("frontend_si.dat", f"{name}.dat")))
    cpu = decks.children_cpu() - cpu
    t, d = decks.read(setup, name, probes)
    sets = {tag: decks.hold_samples(t, d[f"v(the{tag}p,the{tag}n)"], d[f"v(tho{tag}p,tho{tag}n)"], d[f"v({clocks[0]}{tag})"],
                                   d[f"v({clocks[1]}{tag})"], setup.vdd, t_bit0 + state["guess"] - 4 * UI) for tag, _, _ in copies}
    zt, zv, _ = sets["z"]
    pulses = [(sets[tag][0], sets[tag][1], t_bit0 + shift, shift) for tag, shift, p in copies if p]
    n = min(zt.size, *(p[0].size for p in pulses))
    taus, cursors = decks.sampled_pulse([(a[:n], b[:n], c, s) for a, b, c, s in pulses], (zt[:n], zv[:n], 0.0))
    np.savez(setup.folder / f"{name}.npz", taus=taus, cursors=cursors)
    pick = decks.best_instant(taus, cursors)
    print(f"{name} cpu_s={cpu:.0f} {fmt(pick)}")
    return taus, cursors, pick


def run_single(setup, state):
    body, copies, probes, t_bit0 = deck(state, 8, 2 * UI)
    for tag, _, _ in copies:
        odd = f"xtho_{tag} eq{tag}p eq{tag}n tho{tag}p tho{tag}n ck180{tag} ck0{tag} vdd 0 th"
        assert odd in body
        body = body.replace(odd, f"xtho_{tag} eq{tag}p eq{tag}n tho{tag}p tho{tag}n 0 vdd vdd 0 th")
    decks.ngspice(setup, "single", setup.deck("th_frontend: even T/H alone", body.replace("frontend_si.dat", "single.dat")))
    t, d = decks.read(setup, "single", probes)

    def even(tag):
        f = wave.crossings(t, d[f"v(ck0{tag})"], setup.vdd / 2, "fall")
        f = f[(f > t_bit0 + state["guess"] - 4 * UI) & (f < t[-1])]
        return f, wave.sample(t, d[f"v(the{tag}p,the{tag}n)"], f)

    zt, zv = even("z")
    rows = []
    for tag, shift, pulse in copies:
        if pulse:
            times, v = even(tag)
            n = min(times.size, zt.size)
            base = zv[1:n] - (zv[1:n] - zv[:n - 1]) * shift / (2 * UI)   # the zero copy one period earlier
            rows += [(times[k] - t_bit0 - shift, (v[k] - base[k - 1]) / 2) for k in range(1, n)]
    rows = np.array(sorted(rows))
    np.save(setup.folder / "single.npy", rows)
    return rows


def plot(path, corner, tc, pc, t_ctle, taus, cur, t_si):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    ax.plot(tc * 1e12, pc * 1e3, color="0.5", label="CTLE output (T/Hs tracking as load)")
    fine = np.linspace(taus[0], taus[-1], 600)
    ax.plot(fine * 1e12, [decks.cubic_at(x, taus, cur[:, 1]) * 1e3 for x in fine], color="C0",
            label="slicer inputs, held at the T/H's clock fall")
    ax.plot(taus * 1e12, cur[:, 1] * 1e3, ".", color="C0", ms=3)
    for t, c, name in ((t_ctle, "0.5", "CTLE pick"), (t_si, "C0", "slicer-input pick")):
        ax.axvline(t * 1e12, color=c, ls=":", lw=1)
        for k in (-1, 1):
            ax.axvline((t + k * UI) * 1e12, color=c, ls=":", lw=0.5)
    ax.set_xlim((t_si - 3 * UI) * 1e12, (t_si + 4 * UI) * 1e12)
    ax.set_xlabel("sampling instant after the bit's launch (ps)")
    ax.set_ylabel("pulse (mV, differential)")
    ax.set_title(f"rx16 pulse at the CTLE output and at the slicer inputs, {corner} (schematic)", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    print(f"plot: {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[])
    parser.add_argument("--th", help="a candidate T/H subcircuit file in place of cells/th.sp")
    parser.add_argument("--dir")
    parser.add_argument("--plot", help="PNG of the pair's slicer-input pulse against the CTLE output's")
    parser.add_argument("runs", nargs="*", default=["pair"])
    args = parser.parse_args(argv)
    tag = args.corner + ("-" + Path(args.th).stem if args.th else "")
    setup = decks.make_setup(argparse.Namespace(corner=args.corner, set=args.set, behavioural=[],
                                               dir=args.dir or str(ROOT / "build" / "th_frontend" / tag)))
    if args.th:
        cell = (ROOT / "cells" / "th.sp").read_text()
        setup.netlist = setup.netlist.replace(cell, Path(args.th).read_text())
    state_file = setup.folder / "state.json"
    state = json.loads(state_file.read_text()) if state_file.exists() else ctle(setup)
    c = np.load(setup.folder / "ctle_pulse.npz")
    tc, pc = c["t"], c["p"]
    t_ctle = decks.best_sampling(tc, pc)["t_sample"]
    for run in args.runs:
        if run == "pair" or run.startswith("gap="):
            gap = None if run == "pair" else float(run[4:]) * 1e-12
            taus, cur, pick = run_pair(setup, state, run.replace("=", ""), gap)
            h0 = cur[:, 1]
            fit = min((np.sqrt(np.mean((np.interp(taus - dl, tc, pc) - h0) ** 2)), dl) for dl in np.arange(-20e-12, 40e-12, 0.25e-12))
            at = [decks.cubic_at(t_ctle, taus, cur[:, i]) for i in range(3)]
            h1c = np.interp(t_ctle + UI, tc, pc)
            h1d = np.interp(t_ctle - fit[1] + UI, tc, pc)
            print(f"{run}: slicer-input pulse = CTLE pulse delayed {fit[1] * 1e12:.2f} ps (rms {fit[0] * 1e3:.2f} mV); at the "
                  f"CTLE's instant h(-1) {at[0] * 1e3:.2f} h0 {at[1] * 1e3:.2f} h1 {at[2] * 1e3:.2f} mV (CTLE h1 {h1c * 1e3:.2f}): "
                  f"added h1 {(at[2] - h1c) * 1e3:.2f} = delay {(h1d - h1c) * 1e3:.2f} + shape {(at[2] - h1d) * 1e3:.2f} mV")
            if args.plot and run == "pair":
                plot(args.plot, args.corner, tc, pc, t_ctle, taus, cur, pick["t_sample"])
        elif run == "single":
            rows = run_single(setup, state)
            pair = np.load(setup.folder / "pair.npz")
            taus, cur = pair["taus"], pair["cursors"]
            ts = decks.best_instant(taus, cur)["t_sample"]
            for k in (-1, 0, 1, 2):
                x = ts + k * UI
                a, b = decks.cubic_at(x, taus, cur[:, 1]), decks.cubic_at(x, rows[:, 0], rows[:, 1])
                print(f"single: h{k} at the pair's instant: pair {a * 1e3:.2f} mV, even T/H alone {b * 1e3:.2f} mV, "
                      f"difference {(a - b) * 1e3:.2f} mV")
        else:
            parser.error(f"no run {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
