"""Measures of the offset bench (benches/offset.py): its transient's log from the RTL side (trim's
votes and result, the two bisections of the residual), the chain's gain and the DC input's scale
from the saved waves, the residual referred to the slicer input, the worst over seeds, the
untrimmed sigma from the trim codes, the DAC's DNL from a table of ladder voltages and the
threshold error at the DAC's ends. Each raises BenchError on a missing or garbled input.
"""
import re

import numpy as np

from rx16 import wave
from rx16.decks import BenchError

MID = 256                # the DAC's zero code
BIS_ZERO = 512           # the far end's zero code (offset_tb)

_TRIMMED = re.compile(r"^offset_tb trimmed t=(\d+) dhe=(\d+) ee=(\d+)\s*$", re.M)
_TRIAL = re.compile(r"^offset_tb trial t=(\d+) side=(above|below) step=(\d+) code=(\d+) q=([01xz])\s*$", re.M)
_BISECT = re.compile(r"^offset_tb bisection side=(above|below) lo=(\d+) hi=(\d+)\s*$", re.M)
_VOTE = re.compile(r"^offset_tb vote t=(\d+) dhe=(\d+) q=([01xz]) ee=(\d+) qe=([01xz])\s*$", re.M)
_DONE = re.compile(r"^offset_tb done t=(\d+)\s*$", re.M)


def read_log(log, steps, lo, hi):
    """The RTL side's record of one seed's transient: {'trim': dhe code, 'trim_ee', 'votes':
    [(t s, code, q)], 'trials': {side: [(t s, code, q)]}, 'brackets': {side: (lo, hi)},
    't_trimmed': s}. Every line must be there and agree: `steps` trials a side in order, each
    bracket rebuilt from its trials' decisions (q = 1: the input is above the threshold, so the
    threshold is below the trial code) and equal to the printed one, neither at the search's own
    bound (`lo`, `hi`: the threshold lies outside it). Else BenchError."""
    if not _DONE.search(log):
        raise BenchError("offset: the transient's log has no end line from the RTL (the run stopped early)")
    trimmed = _TRIMMED.findall(log)
    if len(trimmed) != 1:
        raise BenchError(f"offset: {len(trimmed)} trim result lines where one was expected")
    t_trim, dhe, ee = (int(x) for x in trimmed[0])
    if not (0 <= dhe < 512 and 0 <= ee < 512):
        raise BenchError(f"offset: trim codes {dhe}, {ee} are outside the DAC")
    votes = [(int(t) * 1e-15, int(c), q) for t, c, q, _, _ in _VOTE.findall(log) if int(t) < t_trim]
    if any(q not in "01" for _, _, q in votes):
        raise BenchError("offset: a vote read an unknown decision (x or z)")
    trials, brackets = {}, {}
    found = _TRIAL.findall(log)
    printed = {side: (int(a), int(b)) for side, a, b in _BISECT.findall(log)}
    for side in ("above", "below"):
        rows = [(int(t) * 1e-15, int(s), int(c), q) for t, sd, s, c, q in found if sd == side]
        if [r[1] for r in rows] != list(range(steps)):
            raise BenchError(f"offset: the bisection from {side} has steps {[r[1] for r in rows]}, not 0..{steps - 1}")
        a, b = lo, hi
        for _, _, code, q in rows:
            if q not in "01":
                raise BenchError(f"offset: the bisection from {side} read an unknown decision")
            if code != (a + b) // 2:
                raise BenchError(f"offset: the bisection from {side} tried code {code} inside ({a}, {b})")
            if q == "1":
                b = code
            else:
                a = code
        if printed.get(side) != (a, b):
            raise BenchError(f"offset: the bisection from {side} ends at {printed.get(side)}, its trials at {(a, b)}")
        if a == lo or b == hi:
            raise BenchError(f"offset: the residual from {side} lies at or beyond the search's bound (codes {lo}..{hi})")
        trials[side] = [(t, c, int(q)) for t, _, c, q in rows]
        brackets[side] = (a, b)
    return {"trim": dhe, "trim_ee": ee, "votes": votes, "trials": trials, "brackets": brackets,
            "t_trimmed": t_trim * 1e-15}


def read_trace(path, probes):
    """The seed's saved waves (an ngspice wrdata file) as (t, {probe: values}); BenchError when the
    file is missing, truncated or garbled."""
    try:
        return wave.read_wrdata(path, probes)
    except ValueError as error:
        raise BenchError(f"offset: {error}") from None


def linear_fit(x, y, what):
    """Slope and intercept of y on x by least squares, and the worst residual; BenchError with
    fewer than three points, a non-finite value or no spread in x."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size != y.size or x.size < 3 or not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise BenchError(f"offset: {what}: too few or non-finite points")
    if np.ptp(x) <= 0:
        raise BenchError(f"offset: {what}: no spread in the input")
    slope, icpt = np.polyfit(x, y, 1)
    return float(slope), float(icpt), float(np.max(np.abs(y - (slope * x + icpt))))


def hold_values(t, v, ck0, vdd, times):
    """v at ck0's last fall (the even T/H's hold instant) before each of `times`, with that fall's
    time; BenchError where none lies within one clk1g cycle before."""
    t, v, ck0 = (wave._vector(a, n) for a, n in ((t, "t"), (v, "v"), (ck0, "ck0")))
    falls = wave.crossings(t, ck0, vdd / 2, "fall")
    out = []
    for when in times:
        before = falls[falls < when]
        if before.size == 0 or when - before[-1] > 1e-9:
            raise BenchError(f"offset: no hold instant in the nanosecond before {when * 1e9:.3f} ns")
        out.append((float(before[-1]), float(wave.sample(t, v, np.array([before[-1]]))[0])))
    return out


def mean_before(t, v, when, span):
    """The mean of v over the `span` before `when` (trapezoids on the run's own time points)."""
    t, v = wave._vector(t, "t"), wave._vector(v, "v")
    if when - span < t[0] or when > t[-1]:
        raise BenchError(f"offset: no waves over {span * 1e9:.2g} ns before {when * 1e9:.3f} ns")
    inside = (t > when - span) & (t < when)
    ts = np.concatenate([[when - span], t[inside], [when]])
    vs = np.interp(ts, t, v)
    return float(np.trapezoid(vs, ts) / span)


def chain_gain(x_held, v_held):
    """The chain's gain from the CTLE input to the slicer input (the even T/H's held output) and its
    output offset, from held samples at several DC inputs: (gain, offset V, worst residual V)."""
    gain, icpt, worst = linear_fit(x_held, v_held, "the chain's gain")
    if not 0.1 < gain < 3:
        raise BenchError(f"offset: the chain's gain {gain:.3g} is not that of a CTLE and T/H")
    return gain, icpt, worst


def code_scale(codes, x):
    """The DC input at the CTLE input against its code (V a code, V at BIS_ZERO), from the inputs
    measured at known codes; BenchError unless it is linear within 0.1 mV (a passive divider of a
    source: a stray beyond that is a fault of the run, not of the chain)."""
    slope, icpt, worst = linear_fit(codes, x, "the DC input's scale")
    if worst > 100e-6:
        raise BenchError(f"offset: the DC input strays {worst * 1e6:.1f} uV from a line of its code")
    return slope, slope * BIS_ZERO + icpt


def residual(bracket, slope, zero, gain):
    """The residual offset referred to the slicer input (V): the bracket's middle code as a CTLE
    input (slope V a code about `zero` V at BIS_ZERO) times the chain's gain."""
    lo, hi = bracket
    if not hi > lo:
        raise BenchError(f"offset: bracket {bracket} is empty")
    return gain * (slope * ((lo + hi) / 2 - BIS_ZERO) + zero)


def seed_residual(above, below):
    """A seed's residual and spread from its two bisections (V at the slicer input): the residual
    is the one of the two farther from zero (the decision may come from either side), the spread
    above less below."""
    for v in (above, below):
        if not np.isfinite(v):
            raise BenchError("offset: a non-finite residual")
    return (above if abs(above) >= abs(below) else below), above - below


def worst(values, what):
    """(index, value) of the largest |value|; BenchError on an empty list or a non-finite value."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError(f"offset: no finite {what} to judge")
    i = int(np.argmax(np.abs(values)))
    return i, float(values[i])


def untrimmed(codes, lsb):
    """Each seed's offset before trim at the slicer input (V) from its trim code: the code that
    nulls it moved the threshold by (code - 256) LSB, so the offset was -(code - 256) LSB."""
    codes = np.asarray(codes, dtype=float)
    lsb = np.broadcast_to(np.asarray(lsb, dtype=float), codes.shape)
    if codes.size == 0 or np.any((codes < 0) | (codes > 511)) or not np.all(lsb > 0):
        raise BenchError("offset: trim codes outside the DAC or a non-positive LSB")
    return -(codes - MID) * lsb


def sigma(values):
    """The sample standard deviation (V); BenchError with fewer than two values."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise BenchError("offset: fewer than two finite values for a sigma")
    return float(np.std(values, ddof=1))


_LEG = re.compile(r"^(ndp|ndn)(\d)([pn])$", re.I)


def dac_cut(text, name, code):
    """The threshold DAC of slicer subcircuit `name` in `text` (a seed's copy, its draws kept) at
    `code` as a subcircuit of its own, `name`_dac`code` (refp refn vdd vss): its resistors (the
    slicer has no others) and the conducting switch of each leg (Nd...), its gate at the rail that
    turns it on, found by name, as the sign-off netlist carries no comments. Left out: the
    StrongARM and latch, capacitors (the table is DC), the bit inverters (Ncb...), and each leg's
    off switch, whose leakage (nA against the leg's tens of uA) is under 0.01 LSB: an off 100-fin
    PMOS left in held its internal drain at -26 kV in an operating point at ff, and an inverter
    left in held its output at 0.05 V against its input (design runs). BenchError without the
    subcircuit, with a switch name the cut does not know, or without all 20 legs and the ladder."""
    if not 0 <= code < 512:
        raise BenchError(f"offset: DAC code {code} is outside 0..511")
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"offset: no slicer {name} in the deck")
    keep, legs, resistors = [], 0, 0
    for line in found[0].splitlines()[1:-1]:
        parts = line.split("$")[0].split()
        if not parts or parts[0].startswith("*"):
            continue
        dev = parts[0]
        if dev[0] in "rR":
            keep.append(" ".join(parts))
            resistors += 1
            continue
        if not dev.lower().startswith("nd"):
            continue                                    # StrongARM, latch, bit inverters; capacitors
        if dev.lower() in ("ndptp", "ndntn"):
            continue                                    # the end legs' off halves
        if dev.lower() in ("ndptn", "ndntp"):
            keep.append(" ".join(parts))                # the end legs: on, gates already at the rails
            legs += 1
            continue
        leg = _LEG.match(dev)
        if not leg:
            raise BenchError(f"offset: unknown switch {dev} in {name}'s DAC")
        side, bit, kind = leg[1].lower(), int(leg[2]), leg[3].lower()
        one = code >> bit & 1
        on_pmos = one if side == "ndp" else 1 - one     # dp follows the bit, dn its complement
        if (kind == "p") != bool(on_pmos):
            continue
        parts[2] = "vss" if kind == "p" else "vdd"
        keep.append(" ".join(parts))
        legs += 1
    if legs != 20 or resistors != 40:
        raise BenchError(f"offset: {name}'s DAC has {legs} conducting legs and {resistors} resistors, not 20 and 40")
    return "\n".join([f".subckt {name}_dac{code} refp refn vdd vss"] + keep + [f".ends {name}_dac{code}"])


def dac_codes(around=()):
    """The DAC codes to measure for DNL over all 511 steps: 0, 511, each bit alone (the weights),
    each carry's pair (2^b - 1, 2^b) and the same pairs with the other bits set (511 - 2^b,
    512 - 2^b), where the most legs switch together, and `around` (the trim code's neighbours)."""
    codes = {0, 511}
    for b in range(9):
        codes |= {2 ** b, 2 ** b - 1, 511 - 2 ** b, 512 - 2 ** b}
    return sorted(codes | {c for c in around if 0 <= c <= 511})


SUPERPOSITION_LSB = 0.05   # a measured code may differ from its bits' sum by this much (LSB)


def dac_all_steps(table):
    """refp - refn at all 512 codes (V) from the measured bit weights: the ladder is resistors with
    its switches in deep triode, so its output is code 0's plus each set bit's own step (superposition).
    Every other measured code checks it. Returns ({code: V}, worst deviation at a checked code in LSB);
    BenchError without code 0 or a bit's own code, or where a check differs by over SUPERPOSITION_LSB."""
    values = {int(k): float(v) for k, v in table.items()}
    if 0 not in values or any(2 ** b not in values for b in range(9)):
        raise BenchError("offset: the DAC table lacks code 0 or a bit's own code")
    if not all(np.isfinite(v) for v in values.values()):
        raise BenchError("offset: a non-finite DAC voltage")
    weight = [values[2 ** b] - values[0] for b in range(9)]
    full = {c: values[0] + sum(weight[b] for b in range(9) if c >> b & 1) for c in range(512)}
    lsb = (full[511] - full[0]) / 511
    if not lsb > 0:
        raise BenchError("offset: the DAC's output does not rise with its code")
    dev = max(abs(values[c] - full[c]) / lsb for c in values)
    if dev > SUPERPOSITION_LSB:
        raise BenchError(f"offset: a measured DAC code lies {dev:.3f} LSB from its bits' sum (not a linear ladder)")
    return full, dev


def dac_dnl(table):
    """The ladder's LSB and DNL from {code: refp - refn (V)}: the LSB is the end-to-end step
    (codes 0 and 511 must be there), the DNL of each pair of neighbouring codes in the table
    (V(k + 1) - V(k)) / LSB - 1. Returns (lsb, {k: dnl}); BenchError without both ends, with no
    neighbouring pair or a non-finite value."""
    if 0 not in table or 511 not in table:
        raise BenchError("offset: the DAC table lacks code 0 or 511")
    values = {int(k): float(v) for k, v in table.items()}
    if not all(np.isfinite(v) for v in values.values()):
        raise BenchError("offset: a non-finite DAC voltage")
    lsb = (values[511] - values[0]) / 511
    if not lsb > 0:
        raise BenchError("offset: the DAC's output does not rise with its code")
    dnl = {k: (values[k + 1] - values[k]) / lsb - 1 for k in sorted(values) if k + 1 in values}
    if not dnl:
        raise BenchError("offset: no two neighbouring codes in the DAC table")
    return lsb, dnl


def threshold_error(thr_code, thr_trim, code, trim, lsb):
    """How far the slicer's threshold at `code` lies from where the DAC puts it: the threshold
    moved by (code - trim) LSB from the trimmed one (V)."""
    return (thr_code - thr_trim) - (code - trim) * lsb
