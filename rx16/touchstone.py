"""Touchstone views of the channel and the pad: single-ended S-parameters, 50 ohm a side.

A link tool loads them as written; their mixed-mode form is scikit-rf's se2gmm. Port order of a
differential pair as a single-ended 4-port, the order se2gmm(p=2) pairs:

    1 inp (near end +), 2 inn (near end -), 3 outp (far end +), 4 outn (far end -)

so the through paths are 1-3 and 2-4, and after se2gmm the ports are d1, d2, c1, c2:
SDD21 = S[1, 0], SDD11 = S[0, 0], SCD21 = S[3, 0] (0-based). The pad is a 2-port, 1 padp and
2 padn, and se2gmm(p=1) gives d1, c1: SDD11 = S[0, 0].

Each side of the channel is a 2-port from its ABCD (rx16.channel: ladder, T line, 100 nF); the
sides are uncoupled, so the 4-port holds two independent through paths. The pad's 2-port comes
from two ngspice AC runs of benches/pad_sparam.sp, one a port: port k driven by 1 V behind 50 ohm,
the other port at 0 V behind 50 ohm, S(j,k) = 2 v(pad j) - delta(j,k).
"""
from pathlib import Path

import numpy as np

Z0 = 50.0            # ohm, reference impedance of every single-ended port
F_STEP = 10e6        # Hz, grid step; the grid starts at one step
F_STOP = 32e9        # Hz, top of the grid


def grid(stop=F_STOP, step=F_STEP):
    """The files' frequencies: step, 2 step, ..., stop (ngspice `.ac lin N step stop` gives the same)."""
    n = int(round(stop / step))
    if n < 2 or abs(n * step - stop) > 1e-6 * step:
        raise ValueError("grid: stop must be a whole number (at least 2) of steps")
    return np.arange(1, n + 1) * step


def abcd_to_s(abcd, z0=Z0):
    """S of a 2-port (n x 2 x 2) from its ABCD (2 x 2 x n, as rx16.channel returns it), real z0."""
    (a, b), (c, d) = abcd
    den = a + b / z0 + c * z0 + d
    s = np.empty((len(a), 2, 2), dtype=complex)
    s[:, 0, 0] = (a + b / z0 - c * z0 - d) / den
    s[:, 0, 1] = 2 * (a * d - b * c) / den
    s[:, 1, 0] = 2 / den
    s[:, 1, 1] = (-a + b / z0 - c * z0 + d) / den
    return s


def pair_s(side_p, side_n):
    """4-port S (n x 4 x 4) of two uncoupled sides, each an n x 2 x 2 S, in the order above."""
    side_p, side_n = np.asarray(side_p), np.asarray(side_n)
    if side_p.shape != side_n.shape or side_p.ndim != 3 or side_p.shape[1:] != (2, 2):
        raise ValueError("pair_s: two equal n x 2 x 2 arrays")
    s = np.zeros((len(side_p), 4, 4), dtype=complex)
    for side, (near, far) in ((side_p, (0, 2)), (side_n, (1, 3))):
        s[:, near, near], s[:, near, far] = side[:, 0, 0], side[:, 0, 1]
        s[:, far, near], s[:, far, far] = side[:, 1, 0], side[:, 1, 1]
    return s


def network(f, s, name, comments=""):
    import skrf
    freq = skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="Hz")
    return skrf.Network(frequency=freq, s=s, z0=Z0, name=name, comments=comments)


def channel_network(lad, f=None, comments=""):
    """The channel as a single-ended 4-port: each side of the Ladder with its T line and 100 nF."""
    f = grid() if f is None else np.asarray(f, dtype=float)
    side = abcd_to_s(lad.abcd(f, tline=True, coupling=True))
    return network(f, pair_s(side, side), "channel", comments)


def mixed_mode(ntwk):
    """A copy of a single-ended 2- or 4-port in mixed mode (d..., c...), 100 and 25 ohm."""
    if ntwk.nports not in (2, 4):
        raise ValueError(f"mixed_mode: a 2-port or a 4-port, not {ntwk.nports} ports")
    mm = ntwk.copy()
    mm.se2gmm(p=ntwk.nports // 2)
    return mm


def check_pair(ntwk, tol=0.01):
    """Raise unless a single-ended 4-port is one differential pair in the order above.

    At the lowest frequency the differential through path must carry the signal with its sign
    (Re SDD21 > 0.5) and the mode conversion must be small (|SCD21|, |SDC21| < tol); a file
    written in another order (e.g. in+, out+, in-, out-) or with a side's + and - crossed fails.
    Returns the mixed-mode network.
    """
    mm = mixed_mode(ntwk)
    if ntwk.nports != 4:
        raise ValueError("check_pair: a 4-port")
    s = mm.s[0]
    sdd21, scd21, sdc21 = s[1, 0], s[3, 0], s[1, 2]
    if not sdd21.real > 0.5:
        raise ValueError(f"check_pair: SDD21 = {sdd21:.3g} at {ntwk.f[0]:.3g} Hz: the ports are not"
                         " in the order in+, in-, out+, out-")
    if max(abs(scd21), abs(sdc21)) > tol:
        raise ValueError(f"check_pair: mode conversion {max(abs(scd21), abs(sdc21)):.3g} at"
                         f" {ntwk.f[0]:.3g} Hz: the pair is not symmetric in this port order")
    return mm


def read_wrdata(path, f):
    """Complex v(padp), v(padn) from an ngspice `wrdata` table (wr_singlescale: f, re, im, re, im).

    Raises when the table is missing, garbled, not finite or not on the frequencies f.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"read_wrdata: no table {path}")
    try:
        d = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise ValueError(f"read_wrdata: {path} is garbled ({exc})") from exc
    f = np.asarray(f, dtype=float)
    if d.shape != (len(f), 5):
        raise ValueError(f"read_wrdata: {path} has shape {d.shape}, not {(len(f), 5)}")
    if not np.all(np.isfinite(d)):
        raise ValueError(f"read_wrdata: {path} holds values that are not finite")
    if np.max(np.abs(d[:, 0] - f) / f) > 1e-6:
        raise ValueError(f"read_wrdata: {path} is not on the expected frequencies")
    return d[:, 1] + 1j * d[:, 2], d[:, 3] + 1j * d[:, 4]


def pad_s(port1, port2):
    """2-port S (n x 2 x 2) from the pad voltages of the two runs, each (v(padp), v(padn)) with
    1 V behind 50 ohm at the driven port."""
    s = np.empty((len(port1[0]), 2, 2), dtype=complex)
    for k, (vp, vn) in enumerate((port1, port2)):
        s[:, 0, k] = 2 * vp - (k == 0)
        s[:, 1, k] = 2 * vn - (k == 1)
    return s


def worst_db(f, s, fmax):
    """Largest 20 log10 |s| over f <= fmax, and its frequency."""
    f = np.asarray(f, dtype=float)
    keep = f <= fmax * (1 + 1e-9)
    if not np.any(keep):
        raise ValueError("worst_db: no frequency up to fmax")
    db = 20 * np.log10(np.abs(np.asarray(s)[keep]))
    k = int(np.argmax(db))
    return float(db[k]), float(f[keep][k])


def read(path, nports):
    """A Touchstone file read back with scikit-rf; raises ValueError when missing or garbled."""
    import skrf
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"read: no file {path}")
    try:
        ntwk = skrf.Network(str(path))
    except Exception as exc:  # scikit-rf raises several kinds on a bad file
        raise ValueError(f"read: {path} is not a Touchstone file scikit-rf reads ({exc})") from exc
    if ntwk.nports != nports or len(ntwk.f) < 2 or not np.all(np.isfinite(ntwk.s)):
        raise ValueError(f"read: {path} is not a finite {nports}-port")
    if not np.allclose(ntwk.z0, Z0):
        raise ValueError(f"read: {path} is not referred to {Z0:g} ohm")
    return ntwk
