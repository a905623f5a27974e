#!/usr/bin/env python3
"""Plot the interpolator's ck0 phase against the code and its INL from a pi bench run (a small PNG).

    python3 tools/plot_pi.py build/pi/ss doc/pi_ss.png

Reads the run folder's pi_codes.csv (code, phase_ps, phase_deg, inl_deg: benches/pi.py writes it).
"""
import sys
from pathlib import Path

import numpy as np


def read_codes(path):
    """(codes, unwrapped phase in deg, INL in deg) of all 128 codes; ValueError when the file is
    missing, garbled or short of a code."""
    try:
        lines = Path(path).read_text().split()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from None
    if not lines or lines[0] != "code,phase_ps,phase_deg,inl_deg":
        raise ValueError(f"{path}: not a pi_codes table")
    try:
        rows = np.array([[float(x) for x in line.split(",")] for line in lines[1:]])
    except ValueError:
        raise ValueError(f"{path}: a row holds text where numbers belong") from None
    if rows.ndim != 2 or rows.shape != (128, 4) or not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: 128 rows of four numbers expected")
    if not np.array_equal(rows[:, 0], np.arange(128)):
        raise ValueError(f"{path}: the codes are not 0..127 in order")
    return rows[:, 0].astype(int), rows[:, 2], rows[:, 3]


def main(folder, out, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    codes, phase, inl = read_codes(Path(folder) / "pi_codes.csv")
    fig, (a, b) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    a.plot(codes, phase - phase[0], ".", ms=3, label="ck0's fall")
    a.plot(codes, codes * 360 / 128, "-", lw=0.8, label="ideal, 2.81 deg a code")
    a.set_xlabel("code")
    a.set_ylabel("phase after code 0 (deg)")
    a.legend(fontsize=7)
    b.plot(codes, inl, ".-", ms=3, lw=0.6)
    b.set_xlabel("code")
    b.set_ylabel("INL (deg, best line)")
    b.axhline(0, color="0.6", lw=0.5)
    fig.suptitle(title or f"interpolator through clkgen: INL {np.max(np.abs(inl)):.2f} deg", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    return 0


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    try:
        sys.exit(main(*sys.argv[1:]))
    except ValueError as error:
        raise SystemExit(f"plot_pi: {error}")
