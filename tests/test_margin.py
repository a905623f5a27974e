"""The horizontal margin's estimate (rx16/margin.py): error probabilities, DFE margins and the
bathtub, on cases with known answers, both sides where a wall is found, and garbled input."""
import numpy as np
import pytest
from scipy.stats import norm

from rx16 import margin

UI = margin.UI
Z12 = norm.isf(1e-12)          # 7.034


def test_q_known_values():
    assert margin.q(0.0) == pytest.approx(0.5)
    assert margin.q(Z12) == pytest.approx(1e-12, rel=1e-6)
    assert margin.q(-1.0) == pytest.approx(1 - norm.sf(1.0))


def test_bit_error_prob_scales_with_noise():
    m = np.full(100, Z12 * 5e-3)
    assert margin.bit_error_prob(m, 5e-3) == pytest.approx(1e-12, rel=1e-6)
    # twice the noise, or half the margin, is a far higher rate: a factor of 2 cannot pass unseen
    assert margin.bit_error_prob(m, 10e-3) == pytest.approx(norm.sf(Z12 / 2), rel=1e-6)
    assert margin.bit_error_prob(m / 2, 5e-3) > 1e-5
    # one decision on the wrong side dominates the mean
    assert margin.bit_error_prob(np.r_[m, -1e-3], 5e-3) == pytest.approx(norm.sf(-0.2) / 101, rel=1e-3)
    with pytest.raises(ValueError):
        margin.bit_error_prob([], 5e-3)
    with pytest.raises(ValueError):
        margin.bit_error_prob([0.1], 0.0)
    with pytest.raises(ValueError):
        margin.bit_error_prob([np.nan], 5e-3)


def test_dfe_margins_pick_the_slicer_by_the_previous_bit():
    values = np.array([0.10, 0.10, -0.10, -0.10])
    bits = np.array([1, 1, 0, 0])
    prev = np.array([1, 0, 1, 0])
    got = margin.dfe_margins(values, bits, prev, thr_one=0.02, thr_zero=-0.02)
    assert got == pytest.approx([0.08, 0.12, 0.12, 0.08])
    # the thresholds swapped: each margin moves by the other way
    swapped = margin.dfe_margins(values, bits, prev, thr_one=-0.02, thr_zero=0.02)
    assert swapped == pytest.approx([0.12, 0.08, 0.08, 0.12])
    # a sample on the wrong side of its threshold is a negative margin
    assert margin.dfe_margins(np.array([0.01]), np.array([1]), np.array([1]), 0.02, -0.02)[0] == pytest.approx(-0.01)
    with pytest.raises(ValueError):
        margin.dfe_margins(values, np.array([1, 2, 0, 0]), prev, 0.02, -0.02)
    with pytest.raises(ValueError):
        margin.dfe_margins(values, bits[:3], prev, 0.02, -0.02)


def rect(a_left, a_right, span=0.5 * UI, n=2001):
    x = np.linspace(-span, span, n)
    p = np.where((x > -a_left) & (x < a_right), 0.0, 0.5)
    return x, p


def test_bathtub_of_a_rectangle_known_width():
    # an eye open over (-a, a) and closed outside: each wall at a - z sigma, z with 0.5 Q(z) = 1e-12
    sigma = 0.02 * UI
    x, p = rect(0.3 * UI, 0.3 * UI)
    fine, ber = margin.bathtub(x, p, sigma)
    z = norm.isf(2e-12)
    assert margin.opening(fine, ber, 1e-12) == pytest.approx(2 * (0.3 * UI - z * sigma), abs=0.3e-12)
    # twice the jitter takes twice as much from each wall
    fine2, ber2 = margin.bathtub(x, p, 2 * sigma)
    assert margin.opening(fine2, ber2, 1e-12) == pytest.approx(2 * (0.3 * UI - 2 * z * sigma), abs=0.3e-12)


def test_opening_finds_each_wall_in_both_orders():
    sigma = 0.02 * UI
    z = norm.isf(2e-12)
    for left, right in ((0.2 * UI, 0.35 * UI), (0.35 * UI, 0.2 * UI)):
        x, p = rect(left, right)
        fine, ber = margin.bathtub(x, p, sigma)
        assert margin.opening(fine, ber, 1e-12) == pytest.approx(left + right - 2 * z * sigma, abs=0.3e-12)


def test_opening_is_zero_when_the_centre_is_closed():
    x, p = rect(0.3 * UI, 0.3 * UI)
    p = np.where(np.abs(x) < 0.05 * UI, 1e-3, p)
    fine, ber = margin.bathtub(x, p, 0.02 * UI)
    assert margin.opening(fine, ber, 1e-12) == 0.0


def test_bathtub_refuses_garbled_input():
    x, p = rect(0.3 * UI, 0.3 * UI)
    with pytest.raises(ValueError):
        margin.bathtub(x[::-1], p, 1e-12)
    with pytest.raises(ValueError):
        margin.bathtub(x, p[:-1], 1e-12)
    with pytest.raises(ValueError):
        margin.bathtub(x, p + 1, 1e-12)
    with pytest.raises(ValueError):
        margin.bathtub(x, p, 0.0)
    with pytest.raises(ValueError):
        margin.opening([0.0], [0.0], 1e-12)
