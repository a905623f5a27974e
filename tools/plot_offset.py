#!/usr/bin/env python3
"""Plot the offset bench's seeds (writes a small PNG): the offset before trim (from each seed's trim
code) and the residual after it, from each side, at the slicer input.

    python3 tools/plot_offset.py build/offset/ss doc/offset_ss.png

Reads the run folder's offset_seeds.csv and offset.json (benches/offset.py writes both).
"""
import csv
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LIMIT_MV = 6.0      # the specification's trimmed offset


def main(folder, out):
    folder = Path(folder)
    with open(folder / "offset_seeds.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plot_offset: no seeds in {folder / 'offset_seeds.csv'}")
    run = json.loads((folder / "offset.json").read_text())
    seed = np.array([int(r["seed"]) for r in rows])
    before = np.array([float(r["untrimmed_mv"]) for r in rows])
    above = np.array([float(r["above_mv"]) for r in rows])
    below = np.array([float(r["below_mv"]) for r in rows])
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.0), dpi=90)
    left.bar(seed, before, color="tab:gray")
    left.set_xlabel("seed")
    left.set_ylabel("offset before trim (mV)")
    left.set_title(f"before trim: sigma {np.std(before, ddof=1):.1f} mV", fontsize=9)
    right.vlines(seed, below, above, color="tab:blue", lw=2)
    right.plot(seed, above, "v", color="tab:blue", ms=4, label="from above")
    right.plot(seed, below, "^", color="tab:orange", ms=4, label="from below")
    for y in (-LIMIT_MV, LIMIT_MV):
        right.axhline(y, color="tab:red", lw=0.8, ls="--")
    right.axhline(0, color="k", lw=0.5)
    right.set_xlabel("seed")
    right.set_ylabel("residual after trim (mV)")
    worst = max(np.max(np.abs(above)), np.max(np.abs(below)))
    right.set_title(f"after trim: worst {worst:.2f} mV (limit {LIMIT_MV:g})", fontsize=9)
    right.legend(fontsize=7, loc="lower right")
    sets = " ".join(run.get("sets", []))
    fig.suptitle(f"offset bench, {run['corner']} {sets}, {len(rows)} seeds, delvtrand {run['sigma_v'] * 1e3:g} mV, schematic", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
