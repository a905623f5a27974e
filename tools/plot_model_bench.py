#!/usr/bin/env python3
"""Plot a model bench run (benches/model.py): the training trace of start phase 0 and the margin
scan with its bathtub (two small PNGs).

    python3 tools/plot_model_bench.py RUN_DIR doc/training_tt.png doc/bathtub_tt.png "CAPTION"

RUN_DIR is the bench's folder (model.json, phase0/trace.txt); CAPTION names the run.
"""
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rx16 import train  # noqa: E402

UI = train.UI


def training(folder, out, caption):
    tr = train.read_trace(folder / "phase0" / "trace.txt")
    log = json.loads((folder / "model.json").read_text())
    locked = log["phases"][0]["locked_us"]
    t = tr["t"] * 1e6
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.6), dpi=90, sharex=True)
    top.plot(t, tr["code_u"], lw=0.6, color="tab:blue")
    top.set_ylabel("interpolator code\n(unwrapped)")
    for ax in (top, bottom):
        ax.axvline(locked, color="k", lw=0.6, ls="--")
        for state, name in ((1, "trim"), (2, "adapt")):
            sel = tr["state"] == state
            if sel.any():
                ax.axvspan(t[sel][0], t[sel][-1], color="0.9" if state == 1 else "0.95", zorder=0)
    top.text(locked, top.get_ylim()[1], f" locked {locked:.2f} us", va="top", fontsize=8)
    bottom.plot(t, tr["dlev"], lw=0.8, label="dLev (codes)", color="tab:green")
    bottom.plot(t, tr["h1"], lw=0.8, label="h1 (codes)", color="tab:red")
    bottom.set_ylabel("error slicer (DAC codes)")
    bottom.set_xlabel("time from reset (us); grey: trim, light grey: CDR and LMS")
    bottom.legend(fontsize=7, loc="center right")
    fig.suptitle(caption, fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


def bathtub(folder, out, caption):
    log = json.loads((folder / "model.json").read_text())
    x = np.array(log["scan_offsets_s"]) / UI
    p = np.maximum(np.array(log["scan_prob"]), 1e-40)
    fine = np.array(log["bathtub_offsets_s"]) / UI
    ber = np.maximum(np.array(log["bathtub_ber"]), 1e-40)
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=90)
    ax.semilogy(x, p, "o", ms=3, color="tab:blue", label="scan: 5 mV rms noise, no jitter")
    ax.semilogy(fine, ber, lw=1.0, color="tab:red", label="with 0.02 UI rms jitter")
    ax.axhline(1e-12, color="k", lw=0.6, ls="--")
    ax.set_ylim(1e-30, 1)
    ax.set_xlabel("sampling offset from the locked code (UI)")
    ax.set_ylabel("bit error rate (estimate)")
    ax.set_title(f"horizontal margin at 1e-12: {log['figures']['hmargin_ui']:.3f} UI", fontsize=9)
    ax.legend(fontsize=7, loc="lower center")
    fig.suptitle(caption, fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    run = Path(sys.argv[1])
    training(run, sys.argv[2], sys.argv[4])
    bathtub(run, sys.argv[3], sys.argv[4])
