"""Tests of rx16.measure on signals with known answers."""
import math
from pathlib import Path

import numpy as np
import pytest

from rx16.measure import (compare_prbs, energy_per_bit, error_slicer_check, fit_cursors, inner_eye,
                          s11_from_zin, words_to_bits, worst_return_loss)
from rx16 import measure
from rx16.prbs import prbs7
from rx16.wave import read_wrdata

CASES = Path(__file__).resolve().parent / "cases"


# waves: the ngspice run of tests/cases/rc_waves.cir, a fixture in conftest.py


# --- compare_prbs and words_to_bits -------------------------------------------------------------

def delayed(bits, latency, fill=(1, 0, 1, 1, 0, 0, 1, 0, 1, 1)):
    """bits behind `latency` preamble bits that are not PRBS7."""
    return [fill[k % len(fill)] for k in range(latency)] + list(bits)


def test_latency_and_two_errors():
    sent = prbs7(200)
    received = delayed(sent, 5)
    received[40] ^= 1
    received[150] ^= 1
    assert compare_prbs(sent, received, max_latency=20, min_bits=127) == (2, 200, 5)


def test_clean_stream_at_latency_zero():
    sent = prbs7(127)
    assert compare_prbs(sent, sent, max_latency=10, min_bits=127) == (0, 127, 0)


def test_inverted_stream_is_never_zero_errors():
    sent = prbs7(254)
    received = delayed([1 - b for b in sent], 5)
    errors, compared, _ = compare_prbs(sent, received, max_latency=130, min_bits=127)
    assert errors > compared // 4


def test_bit_order_reversed_within_words_is_caught():
    sent = prbs7(256)
    words = np.array(sent).reshape(-1, 8)
    assert compare_prbs(sent, words_to_bits(words), max_latency=16, min_bits=200) == (0, 256, 0)
    errors, compared, _ = compare_prbs(sent, words_to_bits(words[:, ::-1]), max_latency=16, min_bits=200)
    assert errors > compared // 4


def test_fewest_errors_wins_whichever_latency_is_larger():
    sent = prbs7(400)
    # a smaller latency with fewer errors than every larger one: shown above (latency 5)
    # a larger latency with fewer errors: PRBS7 repeats every 127 bits, so latency 2 and 129 see
    # the same bits except received[2..128], which only latency 2 compares
    received = delayed(sent, 2)
    received[50] ^= 1
    assert compare_prbs(sent, received, max_latency=140, min_bits=127) == (0, 273, 129)
    # on a tie the smaller latency, which compares more bits
    received[50] ^= 1
    assert compare_prbs(sent, received, max_latency=140, min_bits=127) == (0, 400, 2)


def test_min_bits_is_enforced():
    sent = prbs7(100)
    received = delayed(sent, 5)
    assert compare_prbs(sent, received, max_latency=5, min_bits=100) == (0, 100, 5)
    with pytest.raises(ValueError):
        compare_prbs(sent, received, max_latency=5, min_bits=101)
    with pytest.raises(ValueError):
        compare_prbs(sent, received[:3], max_latency=5, min_bits=4)  # a short capture
    # with too small a min_bits, a latency near the end (a few bits compared, no error) beats the
    # true latency 5
    received[60] ^= 1
    received[104] ^= 1
    errors, compared, latency = compare_prbs(sent, received, max_latency=104, min_bits=1)
    assert errors == 0 and compared < 5 and latency > 100
    assert compare_prbs(sent, received, max_latency=104, min_bits=64) == (2, 100, 5)


@pytest.mark.parametrize("sent, received, max_latency, min_bits", [
    ([], [0, 1], 3, 1), ([0, 1], [], 3, 1), ([0, 2], [0, 1], 3, 1), ([0, 1], [0, float("nan")], 3, 1),
    ([[0, 1]], [0, 1], 3, 1), (None, [0, 1], 3, 1), ([0, 1], [0, 1], -1, 1), ([0, 1], [0, 1], 1.5, 1),
    ([0, 1], [0, 1], 3, 0), ([0, 1], [0, 1], True, 1),
])
def test_compare_prbs_rejects_bad_input(sent, received, max_latency, min_bits):
    with pytest.raises(ValueError):
        compare_prbs(sent, received, max_latency, min_bits=min_bits)


def test_words_to_bits_q0_first():
    words = [[1, 0, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 1, 1]]
    assert list(words_to_bits(words)) == [1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1]


@pytest.mark.parametrize("words", [[], [[0, 1, 0]], [0, 1, 0, 1, 0, 1, 0, 1], [[0, 1, 0, 1, 0, 1, 0, 2]],
                                   [[0, 1, 0, 1, 0, 1, 0, float("nan")]], "01010101"])
def test_words_to_bits_rejects_bad_input(words):
    with pytest.raises(ValueError):
        words_to_bits(words)


# --- inner_eye ----------------------------------------------------------------------------------

EYE_BITS = [1, 1, 0, 0, 1, 1, 0, 0]
EYE_PREV = [0, 0, 0, 0, 1, 1, 1, 1]


def test_inner_eye_takes_the_worse_previous_bit_class():
    # after a 0: ones 0.10, 0.12; zeros -0.05, -0.03 -> 0.13.  after a 1: ones 0.20, 0.25; zeros 0.15, 0.05 -> 0.05
    samples = [0.10, 0.12, -0.05, -0.03, 0.20, 0.25, 0.15, 0.05]
    assert inner_eye(samples, EYE_BITS, EYE_PREV) == pytest.approx(0.05)
    # the same classes with the previous bit swapped: now the class after a 0 is the worse one
    assert inner_eye(samples, EYE_BITS, [1 - p for p in EYE_PREV]) == pytest.approx(0.05)
    samples_b = [0.20, 0.25, 0.15, 0.05, 0.10, 0.12, -0.05, -0.03]
    assert inner_eye(samples_b, EYE_BITS, EYE_PREV) == pytest.approx(0.05)


def test_inner_eye_is_per_class_not_pooled():
    # each class is open by 0.04 V, though the pooled ones and zeros overlap (an unrolled DFE's eye)
    samples = [0.30, 0.31, 0.26, 0.25, -0.25, -0.26, -0.30, -0.31]
    assert inner_eye(samples, EYE_BITS, EYE_PREV) == pytest.approx(0.04)


def test_inner_eye_can_be_negative():
    samples = [0.10, -0.02, 0.01, -0.05, 0.20, 0.25, 0.15, 0.05]
    assert inner_eye(samples, EYE_BITS, EYE_PREV) == pytest.approx(-0.03)


def test_inner_eye_empty_class_raises():
    with pytest.raises(ValueError):
        inner_eye([0.1, -0.1, 0.2], [1, 0, 1], [0, 0, 1])  # no 0 after a 1
    with pytest.raises(ValueError):
        inner_eye([0.1, -0.1], [1, 0, 1], [0, 0, 1])  # lengths differ
    with pytest.raises(ValueError):
        inner_eye([], [], [])


# --- fit_cursors --------------------------------------------------------------------------------

def test_fit_cursors_recovers_known_cursors():
    h = {"h_m1": 0.012, "h0": 0.100, "h1": 0.030, "h2": 0.010, "h3": -0.006}
    offset = 0.004
    bits = np.array(prbs7(381))
    b = 2 * bits - 1
    rng = np.random.default_rng(7)
    samples = np.full(b.size, 5.0)  # samples whose neighbours are missing must not be fitted
    for k in range(3, b.size - 1):
        samples[k] = offset + h["h_m1"] * b[k + 1] + h["h0"] * b[k] + h["h1"] * b[k - 1] \
            + h["h2"] * b[k - 2] + h["h3"] * b[k - 3] + rng.normal(0, 1e-5)
    fit = fit_cursors(samples, bits, pre=1, post=3)
    assert set(fit) == {"h_m1", "h0", "h1", "h2", "h3", "offset"}
    for name, value in h.items():
        assert fit[name] == pytest.approx(value, rel=0.01), name
    assert fit["offset"] == pytest.approx(offset, rel=0.01)


def test_fit_cursors_rejects_bad_input():
    bits = prbs7(127)
    with pytest.raises(ValueError):
        fit_cursors(np.zeros(126), bits)
    with pytest.raises(ValueError):
        fit_cursors(np.zeros(127), [1] * 127)  # a constant pattern tells the cursors nothing
    with pytest.raises(ValueError):
        fit_cursors(np.zeros(8), bits[:8])  # too few bits
    with pytest.raises(ValueError):
        fit_cursors(np.zeros(127), bits, pre=-1)
    with pytest.raises(ValueError):
        fit_cursors(np.r_[np.zeros(126), np.inf], bits)


# --- energy_per_bit -----------------------------------------------------------------------------

T = np.linspace(0, 20e-9, 201)


def test_energy_constant_current_both_sign_conventions():
    # 1 mA at 0.7 V for 10 ns = 7 pJ over 160 bits at 16 Gb/s = 0.04375 pJ/b
    ngspice = energy_per_bit(T, np.full(T.size, -1e-3), 0.7, 5e-9, 15e-9, 16e9, current_is="into_plus")
    delivered = energy_per_bit(T, np.full(T.size, 1e-3), 0.7, 5e-9, 15e-9, 16e9, current_is="out_of_plus")
    # pytest.approx keeps an absolute tolerance of 1e-12 unless told abs=0: at picojoules that
    # would pass any answer, so compare in pJ and with abs=0
    assert ngspice * 1e12 == pytest.approx(0.04375, rel=1e-12, abs=0)
    assert delivered * 1e12 == pytest.approx(0.04375, rel=1e-12, abs=0)


def test_energy_wrong_sign_raises():
    with pytest.raises(ValueError):
        energy_per_bit(T, np.full(T.size, 1e-3), 0.7, 5e-9, 15e-9, 16e9, current_is="into_plus")
    with pytest.raises(ValueError):
        energy_per_bit(T, np.full(T.size, 1e-3), 0.7, 5e-9, 15e-9, 16e9, current_is="positive")


def test_energy_ramp_with_window_between_samples():
    # i = k t, v = 0.7 V: energy = 0.7 k (t2^2 - t1^2) / 2; the window ends fall between samples
    k = 1e-3 / 20e-9
    t1, t2 = 3.37e-9, 17.81e-9
    expected = 0.7 * k * (t2**2 - t1**2) / 2 / ((t2 - t1) * 16e9)
    v = np.full(T.size, 0.7)
    assert energy_per_bit(T, k * T, v, t1, t2, 16e9, current_is="out_of_plus") == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("args", [
    (T, np.ones(T.size), 0.7, 15e-9, 5e-9, 16e9),         # window backwards
    (T, np.ones(T.size), 0.7, -1e-9, 5e-9, 16e9),         # window before the waveform
    (T, np.ones(T.size), 0.7, 5e-9, 25e-9, 16e9),         # window after it
    (T, np.ones(T.size), 0.7, 5e-9, 15e-9, 0),            # no bitrate
    (T, np.ones(T.size - 1), 0.7, 5e-9, 15e-9, 16e9),     # lengths differ
    (T, np.ones(T.size), np.nan, 5e-9, 15e-9, 16e9),      # supply not finite
    ([], [], 0.7, 5e-9, 15e-9, 16e9),                     # empty
    (T, None, 0.7, 5e-9, 15e-9, 16e9),                    # missing current
    (T, np.ones(T.size), None, 5e-9, 15e-9, 16e9),        # missing supply
    (T, np.ones(T.size), 0.7, None, 15e-9, 16e9),         # missing window
])
def test_energy_rejects_bad_input(args):
    with pytest.raises(ValueError):
        energy_per_bit(*args, current_is="out_of_plus")


# --- return loss --------------------------------------------------------------------------------

def rc_return_loss_db(f, r, c, z0):
    """-20 log10 |S11| of r parallel c against z0, worked by hand: S11 = (r - z0 - jwrcz0) / (r + z0 + jwrcz0)."""
    x = 2 * math.pi * f * r * c * z0
    return -10 * math.log10(((r - z0) ** 2 + x**2) / ((r + z0) ** 2 + x**2))


def test_return_loss_of_rc_load_against_analytic():
    # 120 ohm parallel 150 fF differential (60 ohm, 300 fF a side): about 8.2 dB at 8 GHz
    freqs = np.linspace(0.5e9, 16.5e9, 33)
    zin = 120 / (1 + 2j * np.pi * freqs * 120 * 150e-15)
    expected = rc_return_loss_db(8e9, 120, 150e-15, 100)
    assert expected == pytest.approx(8.19, abs=0.01)
    s11 = s11_from_zin(zin, z0=100)
    assert worst_return_loss(freqs, s11, 0.5e9, 8e9) == pytest.approx(expected, rel=1e-9)
    assert worst_return_loss(freqs, 20 * np.log10(np.abs(s11)), 0.5e9, 8e9) == pytest.approx(expected, rel=1e-9)


def test_return_loss_from_ngspice_ac_file(waves):
    freqs, c = read_wrdata(waves / "rc_zin_ac.txt")
    zin = c["real(v(p))"] + 1j * c["imag(v(p))"]
    got = worst_return_loss(freqs, s11_from_zin(zin), 0.5e9, 8e9)
    assert got == pytest.approx(rc_return_loss_db(8e9, 120, 150e-15, 100), abs=0.01)


def test_s11_known_points():
    assert s11_from_zin(100.0) == pytest.approx(0)
    assert s11_from_zin(300.0) == pytest.approx(0.5)
    assert s11_from_zin(50.0, z0=50) == pytest.approx(0)
    assert s11_from_zin(0.0) == pytest.approx(-1)


def test_worst_return_loss_in_both_orders_and_band_only():
    f = np.array([1e9, 2e9, 3e9, 4e9])
    assert worst_return_loss(f, np.array([-20.0, -10.0, -15.0, -3.0]), 1e9, 3e9) == pytest.approx(10.0)
    assert worst_return_loss(f, np.array([-10.0, -20.0, -15.0, -3.0]), 1e9, 3e9) == pytest.approx(10.0)
    assert worst_return_loss(f, np.array([-20.0, -15.0, -10.0, -3.0]), 1e9, 3e9) == pytest.approx(10.0)


@pytest.mark.parametrize("freqs, s11, f_lo, f_hi", [
    ([1e9, 2e9], [-10.0, -12.0], 1e9, 3e9),        # sweep does not reach f_hi
    ([1e9, 2e9], [10.0, 12.0], 1e9, 2e9),          # a return loss passed as S11 in dB
    ([1e9, 2e9], [0.3, 0.2], 1e9, 2e9),            # a linear magnitude passed as dB
    ([1e9, 2e9], [-10.0], 1e9, 2e9),               # lengths differ
    ([1e9, 2e9], [-10.0, np.nan], 1e9, 2e9),       # not finite
    ([1e9, 2e9], [1.2 + 0j, 0.1j], 1e9, 2e9),      # |S11| > 1
    ([], [], 1e9, 2e9),                            # empty
    ([1e9, 2e9], ["a", "b"], 1e9, 2e9),            # text
    ([1e9, 2e9], [-10.0, -12.0], None, 2e9),       # missing band edge
])
def test_return_loss_rejects_bad_input(freqs, s11, f_lo, f_hi):
    with pytest.raises(ValueError):
        worst_return_loss(np.array(freqs), np.array(s11), f_lo, f_hi)


@pytest.mark.parametrize("zin, z0", [([], 100), (None, 100), ([np.nan], 100), ([50.0], 0), ([50.0], None)])
def test_s11_from_zin_rejects_bad_input(zin, z0):
    with pytest.raises(ValueError):
        s11_from_zin(zin, z0)


# --- error_slicer_check -------------------------------------------------------------------------

def test_error_slicer_check_counts_mismatches_outside_guard():
    samples = [0.10, 0.05, -0.02, 0.20, 0.081, 0.079]
    # expected (sample > 0.08): 1 0 0 1, then two within the 5 mV guard band
    assert error_slicer_check([1, 0, 0, 1, 0, 1], samples, 0.08, 0.005) == (0, 4)
    assert error_slicer_check([1, 1, 0, 1, 0, 1], samples, 0.08, 0.005) == (1, 4)
    # an inverted error slicer disagrees everywhere it is compared
    assert error_slicer_check([0, 1, 1, 0, 1, 0], samples, 0.08, 0.005) == (4, 4)
    assert error_slicer_check([1, 0, 0, 1, 1, 0], samples, 0.08, 0.0) == (0, 6)


def test_error_slicer_check_per_bit_thresholds():
    # the error slicer alternates between dLev + h1 = 0.12 and dLev - h1 = 0.06
    samples = [0.10, 0.10, 0.13, 0.05]
    thresholds = [0.12, 0.06, 0.12, 0.06]
    assert error_slicer_check([0, 1, 1, 0], samples, thresholds, 0.005) == (0, 4)
    assert error_slicer_check([1, 1, 1, 0], samples, thresholds, 0.005) == (1, 4)


@pytest.mark.parametrize("args", [
    ([1, 0], [0.1], 0.08, 0.005),                  # lengths differ
    ([1, 2], [0.1, 0.0], 0.08, 0.005),             # not bits
    ([1, 0], [0.1, np.nan], 0.08, 0.005),          # not finite
    ([1, 0], [0.1, 0.0], [0.08], 0.005),           # thresholds length
    ([1, 0], [0.1, 0.0], 0.08, -0.001),            # negative guard
    ([1, 0], [0.081, 0.079], 0.08, 0.005),         # nothing outside the guard band
    ([], [], 0.08, 0.005),                         # empty
    ([1, 0], [0.1, 0.0], None, 0.005),             # missing threshold
    ([1, 0], [0.1, 0.0], 0.08, None),              # missing guard
])
def test_error_slicer_check_rejects_bad_input(args):
    with pytest.raises(ValueError):
        error_slicer_check(*args)


def test_error_slicer_margin_from_the_farthest_wrong_bit():
    samples = np.array([0.100, 0.150, 0.135, 0.160, 0.190])
    thr = 0.140
    bits = np.array([0, 1, 0, 1, 1])                       # all right
    assert measure.error_slicer_margin(bits, samples, thr, 0.015) == pytest.approx(0.015)
    bits = np.array([0, 1, 1, 1, 1])                       # 135 mV read 1: 5 mV below, inside the guard
    assert measure.error_slicer_margin(bits, samples, thr, 0.015) == pytest.approx(0.010)
    bits = np.array([0, 0, 1, 1, 1])                       # 150 mV read 0 too: 10 mV above, the farther
    assert measure.error_slicer_margin(bits, samples, thr, 0.015) == pytest.approx(0.005)
    bits = np.array([0, 0, 1, 0, 1])                       # 160 mV read 0: outside the guard, negative
    assert measure.error_slicer_margin(bits, samples, thr, 0.015) == pytest.approx(-0.005)
    # per-bit thresholds, the wrong one in either order
    thrs = np.array([0.140, 0.140, 0.120, 0.140, 0.200])
    assert measure.error_slicer_margin(np.array([0, 1, 1, 1, 1]), samples, thrs, 0.015) == pytest.approx(0.005)
    assert measure.error_slicer_margin(np.array([0, 1, 0, 1, 0]), samples, thrs, 0.015) == pytest.approx(0.0)
    assert measure.error_slicer_margin(np.array([0, 1, 0, 1, 1]), samples, thrs, 0.015) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        measure.error_slicer_margin(np.array([0, 1]), samples, thr, 0.015)
    with pytest.raises(ValueError):
        measure.error_slicer_margin(bits, samples, thr, -0.001)
    with pytest.raises(ValueError):
        measure.error_slicer_margin(bits, np.array([0.1, np.nan, 0.1, 0.1, 0.1]), thr, 0.015)
