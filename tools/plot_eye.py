#!/usr/bin/env python3
"""Plot the eye at the data slicer inputs from a lane run (writes a small PNG).

    python3 tools/plot_eye.py build/lane/tt doc/eye_tt.png

Reads the run folder's lane.dat (the T/H outputs and clocks that benches/lane.py saves) and
eye.npz (the T/H samples at the data slicers' clock edges, with the bits they carry). Left: both
T/H outputs folded on one 8 GHz period (125 ps, two UI), each path on its own sampling clock.
Right: the samples at the slicers' clock edges by bit and previous bit, with the inner eye.
"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rx16 import measure, wave  # noqa: E402

PERIOD = 125e-12
PROBES = ["v(xl.the_p,xl.the_n)", "v(xl.tho_p,xl.tho_n)", "v(xl.ck0)", "v(xl.ck180)", "v(clk1g)", "i(vdd)"]
PROBES += [f"v(qd{i})" for i in range(8)] + [f"v(qe{i})" for i in range(8)]


def main(folder, out, title=None):
    folder = Path(folder)
    try:
        t, d = wave.read_wrdata(folder / "lane.dat", PROBES + ["v(ckip,ckin)"])
    except ValueError:      # a run from before the lane saved the bench clock
        t, d = wave.read_wrdata(folder / "lane.dat", PROBES)
    eye = np.load(folder / "eye.npz")
    samples, index, bits = eye["samples"], eye["index"], eye["bits"]
    keep = (index >= 16) & (index < len(bits))
    vdd = float(np.max(d["v(xl.ck0)"]))
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    for name, clock, colour in (("the", "v(xl.ck0)", "tab:blue"), ("tho", "v(xl.ck180)", "tab:orange")):
        falls = wave.crossings(t, d[clock], vdd / 2, "fall")
        falls = falls[(falls > t[0] + 2e-9) & (falls < t[-1] - PERIOD)]
        v = d[f"v(xl.{name}_p,xl.{name}_n)"]
        for f in falls:
            grid = np.linspace(f - PERIOD / 2, f + PERIOD / 2, 120)
            left.plot((grid - f) * 1e12, np.interp(grid, t, v) * 1e3, color=colour, lw=0.4, alpha=0.35)
    left.axvline(0, color="k", lw=0.6)
    left.set_xlabel("time from the T/H's sampling edge (ps)")
    left.set_ylabel("T/H output, differential (mV)")
    left.set_title("T/H outputs, even (blue) and odd (orange)", fontsize=9)
    b, p = bits[index[keep]], bits[index[keep] - 1]
    s = samples[keep] * 1e3
    for value, prev, marker in ((1, 1, "^"), (1, 0, "o"), (0, 1, "s"), (0, 0, "v")):
        sel = (b == value) & (p == prev)
        right.scatter(np.full(sel.sum(), prev) + (value - 0.5) * 0.3, s[sel], marker=marker, s=10,
                      label=f"bit {value}, previous {prev}")
    inner = measure.inner_eye(samples[keep], b, p) * 1e3
    right.set_xticks([0, 1], ["previous 0", "previous 1"])
    right.set_ylabel("at the data slicers' clock edge (mV)")
    right.set_title(f"samples; inner eye {inner:.1f} mV", fontsize=9)
    right.legend(fontsize=6, loc="center")
    fig.suptitle(title or f"rx16 lane, {folder.name} (schematic)", fontsize=10)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
