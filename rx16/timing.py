"""Capture timing from waveforms: clock edges, setup and hold slack, the clocks' duty and spacing,
and the demux bit check.

A flip-flop here takes its input while its master gate passes and keeps it once the gate is off.
The gate has two clocks (a complementary pair, such as the demux's k0 and k180), and with a duty
away from 50% they do not cross at the same instant. So an edge is a pair of crossings: the
capture starts at the earlier one and ends at the later one, and

    setup = earlier crossing - when the input's last change reached the master's inner node
    hold  = first crossing of the input after the later crossing - the later crossing

The inner node is the input through the master's gate and an inverter, so the flip-flop's own
setup time is inside the figure, and a change that arrived too late shows as a negative setup
(the inner node crossed after the edge). An edge whose input did not change in the period before
it sets no setup figure, and one whose input does not change before the next edge sets no hold
figure. Times are in seconds.
"""
import numpy as np

from rx16.wave import _number, _vector, crossings


def all_crossings(t, v, level):
    """Every crossing of `level`, either way, in time order."""
    return np.sort(np.concatenate([crossings(t, v, level, "rise"), crossings(t, v, level, "fall")]))


def edge_pairs(t, rising, falling, level, t_from=None, t_to=None, window=None):
    """Capture edges of a flip-flop clocked on `rising`'s rise with `falling` its complement.

    Returns (early, late): for each rise of `rising`, the fall of `falling` nearest to it (within
    `window`, default a quarter of the median period between rises), the earlier and the later of
    the two crossing times. Edges outside [t_from, t_to] are dropped. A rise with no such fall
    raises ValueError (the two clocks are not a complementary pair).
    """
    rises = crossings(t, rising, level, "rise")
    falls = crossings(t, falling, level, "fall")
    if rises.size < 2 or falls.size < 2:
        raise ValueError("a clock has fewer than two edges")
    if window is None:
        window = 0.25 * float(np.median(np.diff(rises)))
    lo = t[0] if t_from is None else t_from
    hi = t[-1] if t_to is None else t_to
    rises = rises[(rises >= lo) & (rises <= hi)]
    early, late = [], []
    for r in rises:
        f = falls[np.argmin(np.abs(falls - r))]
        if abs(f - r) > window:
            raise ValueError(f"no fall of the complementary clock within {window * 1e12:.1f} ps of a rise at "
                             f"{r * 1e12:.1f} ps")
        early.append(min(r, f))
        late.append(max(r, f))
    return np.array(early), np.array(late)


def slack(early, late, settled, changes):
    """Setup and hold slack of one flip-flop at each of its edges.

    early, late: the edges' crossing pairs (edge_pairs); changes: crossing times of the input;
    settled: crossing times of the master's inner node. For each edge, the input's last change in
    the period before it must have reached the inner node before the earlier crossing:
    setup = early - (the inner node's first crossing after that change), negative when it crossed
    only after the edge (the flip-flop took the change a period late); where the inner node did not
    cross before the input changed again (a glitch), the input's change itself counts.
    hold = the input's first change after the later crossing - the later crossing.
    Returns (setup, hold) arrays, one value an edge, NaN where the edge sets no figure (no input
    change in the period before it, or none before the next edge).
    """
    early = _vector(early, "early")
    late = _vector(late, "late")
    if early.size != late.size or np.any(late < early) or np.any(np.diff(early) <= 0):
        raise ValueError("early and late must pair up, late after early, in rising time order")
    settled = np.sort(np.asarray(settled, dtype=float).ravel())
    changes = np.sort(np.asarray(changes, dtype=float).ravel())
    if not (np.all(np.isfinite(settled)) and np.all(np.isfinite(changes))):
        raise ValueError("crossing times must be finite")
    setup = np.full(early.size, np.nan)
    hold = np.full(early.size, np.nan)
    for k in range(early.size):
        before = early[k - 1] if k else -np.inf
        nxt = early[k + 1] if k + 1 < early.size else np.inf
        c = changes[(changes > before) & (changes <= early[k])]
        if c.size:
            after = changes[changes > c[-1]]
            limit = after[0] if after.size else np.inf
            s = settled[(settled > c[-1]) & (settled < limit)]
            setup[k] = early[k] - (s[0] if s.size else c[-1])
        c = changes[(changes > late[k]) & (changes < nxt)]
        if c.size:
            hold[k] = c[0] - late[k]
    return setup, hold


def window_slack(edges, changes, period):
    """Setup and hold of a reader that takes its inputs at `edges` (both clk1g edges): for each
    edge, the time since the last input change in the `period` before it and until the first one
    in the `period` after it (NaN where there is none). `changes` holds every input's crossings."""
    edges = _vector(edges, "edges")
    changes = np.sort(np.asarray(changes, dtype=float).ravel())
    setup = np.full(edges.size, np.nan)
    hold = np.full(edges.size, np.nan)
    for k, e in enumerate(edges):
        b = changes[(changes <= e) & (changes > e - period)]
        a = changes[(changes > e) & (changes < e + period)]
        if b.size:
            setup[k] = e - b[-1]
        if a.size:
            hold[k] = a[0] - e
    return setup, hold


def duty_pct(t, v, level, t_from=None):
    """A clock's duty, high time over period in percent, one value a whole cycle: a cycle runs
    from a rise through `level` to the next rise, its high time from that rise to the fall between.
    Cycles that start before t_from are dropped. ValueError when no whole cycle is left."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if t_from is not None:
        rises = rises[rises >= t_from]
    if rises.size < 2:
        raise ValueError("fewer than two rises: no whole cycle to take a duty from")
    out = []
    for r0, r1 in zip(rises[:-1], rises[1:]):
        f = falls[(falls > r0) & (falls < r1)]
        if f.size != 1:
            raise ValueError(f"the cycle at {r0 * 1e12:.1f} ps has {f.size} falls")
        out.append(100 * (f[0] - r0) / (r1 - r0))
    return np.array(out)


def fall_spacing(t, first, second, level, t_from=None):
    """For each fall of `first` after t_from that some fall of `second` follows, the time to that
    next fall of `second` (ck180's fall after ck0's: nominally half a period). A missing fall of
    `second` shows as a spacing over a period, not as an error. ValueError when no pair is left."""
    a = crossings(t, first, level, "fall")
    b = crossings(t, second, level, "fall")
    if t_from is not None:
        a = a[a >= t_from]
    a = a[a < (b[-1] if b.size else -np.inf)]
    if a.size == 0:
        raise ValueError("no fall of the first clock that a fall of the second follows")
    return np.array([b[b > x][0] - x for x in a])


def farthest(values, nominal, name):
    """The finite value farthest from `nominal` (a duty from 50%, a spacing from half a period),
    above or below; ValueError when there is none."""
    v = np.asarray(values, dtype=float).ravel()
    v = v[np.isfinite(v)]
    if v.size == 0:
        raise ValueError(f"{name}: no value to take a worst from")
    return float(v[np.argmax(np.abs(v - _number(nominal, "nominal")))])


def worst(values, name):
    """The smallest finite value; ValueError when there is none (nothing was checked)."""
    v = np.asarray(values, dtype=float).ravel()
    v = v[np.isfinite(v)]
    if v.size == 0:
        raise ValueError(f"{name}: no edge set a figure (the input never changed)")
    return float(np.min(v))


def mismatches(expected, received, min_bits):
    """Bits of `received` that differ from `expected` at the best alignment of the two streams.

    expected: the bits the deck must give, in time order, None where unknown; received: the bits
    read from the demux, in time order. Every offset (either stream may start first) that compares
    at least `min_bits` known bits is tried; the one with the fewest mismatches wins (the one
    comparing the most bits on a tie). Returns (mismatches, compared, offset): received[i] was
    compared with expected[i + offset].
    """
    exp = list(expected)
    if any(b not in (0, 1, None) for b in exp):
        raise ValueError("expected bits must be 0, 1 or None")
    rec = np.asarray(received)
    if rec.ndim != 1 or rec.size == 0 or not np.all((rec == 0) | (rec == 1)):
        raise ValueError("received bits must be a non-empty row of 0s and 1s")
    if not isinstance(min_bits, int) or min_bits < 1:
        raise ValueError("min_bits must be a whole number of at least 1")
    known = np.array([b is not None for b in exp])
    value = np.array([0 if b is None else b for b in exp])
    best = None
    for offset in range(-rec.size + 1, len(exp)):
        i = np.arange(rec.size)
        j = i + offset
        ok = (j >= 0) & (j < len(exp))
        ok[ok] &= known[j[ok]]
        n = int(np.count_nonzero(ok))
        if n < min_bits:
            continue
        bad = int(np.count_nonzero(rec[ok] != value[j[ok]]))
        if best is None or bad < best[0] or (bad == best[0] and n > best[1]):
            best = (bad, n, offset)
    if best is None:
        raise ValueError(f"no alignment compares {min_bits} known bits")
    return best


def dfe_bits(dh, dl):
    """The bits an unrolled first DFE tap must give from its two data slicers' decisions, in time
    order: bit n is dh[n] if bit n - 1 is 1, dl[n] otherwise. Before the first bit whose two
    slicers agree (when the previous bit is not known) the bits are None."""
    dh, dl = list(dh), list(dl)
    if len(dh) != len(dl) or any(b not in (0, 1) for b in dh + dl):
        raise ValueError("dh and dl must be equal-length rows of 0s and 1s")
    bits, prev = [], None
    for h, l in zip(dh, dl):
        bit = h if h == l else (None if prev is None else (h if prev else l))
        bits.append(bit)
        prev = bit
    return bits
