"""The co-design budget: SISIR and DFE taps from a pulse response, after the ESD co-design thesis.

The measure is that of *The effect of on-chip ESD protection on reliable high-speed I/O link
equalization power consumption* (A. C. Faust, M.S. thesis, University of Illinois, 2011), section
3.2, with its electronics noise, and the tap count of sections 3.6-3.8 with an ideal DFE alone:

    SISIR = h0^2 / (sum of h_k^2 over the 20 nearest ISI samples + sigma_n^2)

    h0       the pulse at the sampling instant ts, after the receive pole
    h_k      the pulse at ts + k UI, k = -10..-1 and 1..10 (the 20 nearest ISI samples)
    sigma_n  5 mVrms of electronics noise (section 3.2)
    pole     one real pole at 11.2 GHz, 70 % of the 16 GBd baud rate: the thesis's receive
             amplifier, which band-limits the noise (section 3.2)

The thesis's tap count (section 3.6) filters with a second pole, at the baud rate, for its DFE's
sample and hold; the specification names the one pole, and the slice's own T/H is in the lane, so
this budget has the one.

An ideal DFE of n taps cancels h1..hn; it cannot skip a cursor, so tap n is spent on h_n whether
h_n is large or not. taps_needed() is the least n in 0..10 whose SISIR reaches 20 dB, or None
("not reached") with the SISIR of 10 taps, the best a DFE alone can give: what is left then is the
precursors and the noise (design review, DR-13).

Two sampling instants:
- peak: the largest sample of the filtered pulse, the thesis's ideal CDR (section 3.2);
- MM lock: where the slice's sign-sign Mueller-Muller loop settles. The first DFE tap is unrolled
  and LMS trains it, so the detector's first term, sign(e[k]) d[k-1], has zero mean (its mean
  goes as h(1) less the tap's h1); the loop balances where h(-1) equals that corrected h(1), which
  is zero, pushed later by the register-set push (a sixteenth of a vote at reset) to a small
  positive h(-1). The push is met where the vote's mean is -push: each of the word's errors that
  carry h(-1) has mean erf(h(-1) / (sqrt(2) sigma_r)), sigma_r the rest of the ISI (all but h(-1),
  h0 and the cancelled h1) and the noise; a vote is the sign of the word's sum of `carry` such
  terms and `idle` zero-mean ones (those of the first term), so its mean is
  erf(carry m / sqrt(2 (carry + idle))). mm_lock() finds the instant where h(-1) meets that level,
  rising (a stable balance: later sampling raises h(-1)), nearest the peak.
"""
import numpy as np
from scipy.special import erfinv

UI = 62.5e-12            # s, 16 Gb/s
POLE_HZ = 0.7 * 16e9     # receive pole, 70 % of the baud rate (11.2 GHz)
NOISE_V = 5e-3           # V rms, electronics noise added to the ISI power
TARGET_DB = 20.0         # SISIR to reach
MAX_TAPS = 10            # DFE taps counted, at most
ISI_SIDE = 10            # 20 nearest ISI samples: 10 each side
PUSH = 1 / 16            # register-set push towards later sampling, in votes
CARRY, IDLE = 4, 4       # errors a 16-bit word that carry h(-1), and those of the zero-mean term


class BudgetError(ValueError):
    """A pulse or an argument the budget cannot use: no figure may be printed from it."""


def _pulse(t, v, repeats=False):
    try:
        t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    except (TypeError, ValueError) as err:
        raise BudgetError(f"pulse: not numbers ({err})") from None
    if t.ndim != 1 or t.shape != v.shape or t.size < 16:
        raise BudgetError("pulse: t and v must be 1-D, equal in length, at least 16 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise BudgetError("pulse: holds NaN or infinity")
    if np.any(np.diff(t) < 0) or not repeats and np.any(np.diff(t) == 0):
        raise BudgetError("pulse: t must rise strictly" + (" or stay" if repeats else ""))
    if not np.max(v) > 0:
        raise BudgetError("pulse: no positive peak")
    return t, v


def uniform(t, v, dt=0.25e-12):
    """The pulse on a uniform grid of dt (linear interpolation); a repeated time point (a
    simulator's breakpoint) keeps its last value."""
    t, v = _pulse(t, v, repeats=True)
    keep = np.append(np.diff(t) > 0, True)
    t, v = t[keep], v[keep]
    grid = np.arange(t[0], t[-1], dt)
    return grid, np.interp(grid, t, v)


def receive_pole(t, v, f_pole=POLE_HZ):
    """The pulse through one real pole at f_pole, on a uniform grid: the input taken as linear
    between samples, the pole integrated exactly (y' = w (x - y), y(t0) = x(t0))."""
    t, v = _pulse(t, v)
    dt = np.diff(t)
    if np.ptp(dt) > 1e-6 * dt[0]:
        raise BudgetError("receive_pole: the grid must be uniform (see uniform())")
    if not f_pole > 0:
        raise BudgetError("receive_pole: the pole must be positive")
    h = dt[0]
    a = np.exp(-2 * np.pi * f_pole * h)
    # first-order hold: y[n] = a y[n-1] + b0 x[n] + b1 x[n-1]
    wh = 2 * np.pi * f_pole * h
    b0 = 1 - (1 - a) / wh
    b1 = (1 - a) / wh - a
    y = np.empty_like(v)
    y[0] = v[0]
    for n in range(1, v.size):
        y[n] = a * y[n - 1] + b0 * v[n] + b1 * v[n - 1]
    return t, y


def samples(t, v, ts, ui=UI, side=ISI_SIDE):
    """h(-side) .. h(side) at ts + k ui (linear interpolation); the record must hold them all."""
    t, v = _pulse(t, v)
    ks = np.arange(-side, side + 1)
    at = ts + ks * ui
    if at[0] < t[0] or at[-1] > t[-1]:
        raise BudgetError(f"samples: the record ({t[0] * 1e12:.1f}..{t[-1] * 1e12:.1f} ps) does not hold "
                          f"h({-side})..h({side}) around {ts * 1e12:.1f} ps")
    return np.interp(at, t, v)


def sisir_db(h, taps=0, noise=NOISE_V):
    """SISIR in dB of the cursors h = h(-10) .. h(10) (h0 in the middle), with an ideal DFE of
    `taps` taps cancelling h1..h_taps."""
    h = np.asarray(h, dtype=float)
    if h.ndim != 1 or h.size % 2 != 1 or h.size < 3 or not np.all(np.isfinite(h)):
        raise BudgetError("sisir_db: cursors must be an odd number of finite values, h0 in the middle")
    mid = h.size // 2
    if not 0 <= taps <= mid or int(taps) != taps:
        raise BudgetError(f"sisir_db: taps must be 0..{mid}")
    if h[mid] <= 0:
        raise BudgetError("sisir_db: h0 must be positive")
    pre, post = h[:mid], h[mid + 1:]
    isi = np.sum(pre ** 2) + np.sum(post[int(taps):] ** 2)
    return float(10 * np.log10(h[mid] ** 2 / (isi + noise ** 2)))


def taps_needed(h, target_db=TARGET_DB, max_taps=MAX_TAPS, noise=NOISE_V):
    """(taps, sisir) with taps the least count in 0..max_taps whose SISIR reaches target_db and
    sisir that count's SISIR; (None, best) when max_taps fall short, best being max_taps' SISIR."""
    if max_taps > np.asarray(h).size // 2:
        raise BudgetError("taps_needed: more taps than post-cursors in the record")
    for n in range(max_taps + 1):
        s = sisir_db(h, n, noise)
        if s >= target_db:
            return n, s
    return None, s


def peak_instant(t, v):
    """The instant of the largest sample, refined by the parabola through it and its neighbours."""
    t, v = _pulse(t, v)
    k = int(np.argmax(v))
    if 0 < k < v.size - 1:
        y0, y1, y2 = v[k - 1], v[k], v[k + 1]
        den = y0 - 2 * y1 + y2
        if den < 0:
            x = 0.5 * (y0 - y2) / den
            return float(t[k] + x * 0.5 * (t[k + 1] - t[k - 1]))
    return float(t[k])


def lock_level(sigma_r, push=PUSH, carry=CARRY, idle=IDLE):
    """h(-1) at which the push balances the detector (see the module's docstring)."""
    if not (0 < push < 1 and carry > 0 and idle >= 0 and sigma_r > 0):
        raise BudgetError("lock_level: 0 < push < 1, carry > 0, idle >= 0, sigma_r > 0")
    m = erfinv(push) * np.sqrt(2 * (carry + idle)) / carry
    if not m < 1:
        raise BudgetError("lock_level: the push outweighs every word's vote")
    return float(np.sqrt(2) * sigma_r * erfinv(m))


def mm_lock(t, v, ui=UI, noise=NOISE_V, push=PUSH, carry=CARRY, idle=IDLE, step=0.25e-12):
    """The sign-sign MM balance with the first tap cancelled and the push: (instant, h(-1) there,
    h(-1) level the push asks). Searched from one UI before the peak to half a UI after it; the
    rising crossing nearest the peak. BudgetError when there is none."""
    t, v = _pulse(t, v)
    peak = peak_instant(t, v)
    grid = np.arange(max(peak - ui, t[0] + ISI_SIDE * ui), min(peak + ui / 2, t[-1] - ISI_SIDE * ui), step)
    if grid.size < 8:
        raise BudgetError("mm_lock: the record is too short around the peak")
    gap = np.empty(grid.size)
    for i, ts in enumerate(grid):
        h = samples(t, v, ts, ui)
        mid = h.size // 2
        rest = np.sum(h ** 2) - h[mid] ** 2 - h[mid - 1] ** 2 - h[mid + 1] ** 2
        gap[i] = h[mid - 1] - lock_level(np.sqrt(rest + noise ** 2), push, carry, idle)
    up = np.nonzero((gap[:-1] < 0) & (gap[1:] >= 0))[0]
    if up.size == 0:
        raise BudgetError("mm_lock: h(-1) never rises through the push's level near the peak")
    i = up[np.argmin(np.abs(grid[up] - peak))]
    ts = float(grid[i] + step * (-gap[i]) / (gap[i + 1] - gap[i]))
    h = samples(t, v, ts, ui)
    mid = h.size // 2
    rest = np.sum(h ** 2) - h[mid] ** 2 - h[mid - 1] ** 2 - h[mid + 1] ** 2
    return ts, float(h[mid - 1]), lock_level(np.sqrt(rest + noise ** 2), push, carry, idle)


def budget_point(t, v, ui=UI, f_pole=POLE_HZ, noise=NOISE_V, target_db=TARGET_DB, max_taps=MAX_TAPS):
    """One capacitance point from its unfiltered pulse: the pole, then at the peak and at the MM
    lock the instant, cursors, SISIR with no DFE and with one tap, and the taps needed."""
    tf, vf = receive_pole(*uniform(t, v), f_pole)
    out = {}
    t_lock, hm1, level = mm_lock(tf, vf, ui, noise)
    for name, ts in (("peak", peak_instant(tf, vf)), ("lock", t_lock)):
        h = samples(tf, vf, ts, ui)
        taps, s = taps_needed(h, target_db, max_taps, noise)
        out[name] = {"t": ts, "h": h, "sisir_db": sisir_db(h, 0, noise), "sisir_1tap_db": sisir_db(h, 1, noise),
                     "taps": taps, "sisir_taps_db": s}
    out["lock"]["level"] = level
    out["filtered"] = (tf, vf)
    return out
