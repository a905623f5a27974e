"""The horizontal margin of a sampled eye, estimated at a bit error rate: a bathtub from held values
taken at sampling phases across the eye, Gaussian noise added at the slicer and Gaussian jitter
on the sampling instant. An estimate: the held values are noise-free; the noise and the jitter
are the assumptions named beside every figure made here.
"""
import math

import numpy as np

UI = 62.5e-12


def q(x):
    """The Gaussian tail, P(N(0, 1) > x)."""
    return 0.5 * math.erfc(x / math.sqrt(2))


def bit_error_prob(margins, noise):
    """The mean error probability of decisions whose distances from their thresholds are
    `margins` (V, positive on the right side), with Gaussian noise of `noise` V rms."""
    margins = np.asarray(margins, dtype=float)
    if margins.ndim != 1 or margins.size == 0 or not np.all(np.isfinite(margins)):
        raise ValueError("bit error probability: no margins, or one that is not finite")
    if not noise > 0:
        raise ValueError("bit error probability: the noise must be above 0 V rms")
    return float(np.mean([q(m / noise) for m in margins]))


def dfe_margins(values, bits, prev_bits, thr_one, thr_zero):
    """Each decision's distance from its threshold, on its right side (V): a 1 above, a 0 below
    the data slicer that the previous bit picks (thr_one after a 1, thr_zero after a 0: the
    unrolled first tap with the previous decision right)."""
    values, bits, prev = (np.asarray(x) for x in (values, bits, prev_bits))
    if not values.shape == bits.shape == prev.shape or values.ndim != 1 or values.size == 0:
        raise ValueError("dfe margins: one value, bit and previous bit each")
    if set(np.unique(bits)) - {0, 1} or set(np.unique(prev)) - {0, 1}:
        raise ValueError("dfe margins: bits must be 0 or 1")
    thr = np.where(prev == 1, thr_one, thr_zero)
    return (values - thr) * (2 * bits - 1)


def bathtub(offsets, probs, jitter, step=None, span=None):
    """The error rate against the sampling offset with Gaussian jitter of `jitter` s rms: the
    error probability at each offset (`probs` at `offsets`, s, rising) averaged over the jitter's
    spread. Between the offsets log10 of the probability is interpolated linearly; beyond them
    it is 0.5 (the eye taken as closed). Returns (fine offsets, error rate there)."""
    offsets, probs = np.asarray(offsets, dtype=float), np.asarray(probs, dtype=float)
    if offsets.ndim != 1 or offsets.size != probs.size or offsets.size < 3 or np.any(np.diff(offsets) <= 0):
        raise ValueError("bathtub: offsets must rise, with a probability each, three at least")
    if np.any(probs < 0) or np.any(probs > 1) or not np.all(np.isfinite(probs)):
        raise ValueError("bathtub: probabilities must lie within 0..1")
    if not jitter > 0:
        raise ValueError("bathtub: the jitter must be above 0 s rms")
    step = step or jitter / 40
    span = span or 9 * jitter
    fine = np.arange(offsets[0], offsets[-1] + step / 2, step)
    logp = np.interp(fine, offsets, np.log10(np.maximum(probs, 1e-300)))
    kernel_x = np.arange(-span, span + step / 2, step)
    # each point weighs the jitter's probability over its own step
    edges = np.r_[kernel_x - step / 2, kernel_x[-1] + step / 2] / jitter
    weights = np.diff([0.5 * math.erfc(-e / math.sqrt(2)) for e in edges])
    weights /= weights.sum()
    pad = len(kernel_x) // 2
    padded = np.concatenate([np.full(pad, 0.5), 10 ** logp, np.full(pad, 0.5)])
    ber = np.convolve(padded, weights[::-1], mode="valid")
    return fine, ber


def opening(fine, ber, target, centre=0.0):
    """The width (s) of the run of offsets around `centre` where the rate is at or below
    `target`; 0 when the rate at the centre is above it. A run that reaches an end of the
    offsets is cut there (the bathtub's walls must lie inside the scan)."""
    fine, ber = np.asarray(fine, dtype=float), np.asarray(ber, dtype=float)
    if fine.ndim != 1 or fine.size != ber.size or fine.size < 2:
        raise ValueError("opening: one rate an offset, two at least")
    i = int(np.argmin(np.abs(fine - centre)))
    if ber[i] > target:
        return 0.0
    lo = i
    while lo > 0 and ber[lo - 1] <= target:
        lo -= 1
    hi = i
    while hi < fine.size - 1 and ber[hi + 1] <= target:
        hi += 1
    return float(fine[hi] - fine[lo])
