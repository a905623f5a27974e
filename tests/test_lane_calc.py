"""The lane bench's own calculations (benches/lane.py): sampling instant, interpolator code,
sample alignment and code pins, each on a signal with a known answer."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rx16.prbs import prbs7

spec = importlib.util.spec_from_file_location("lane", Path(__file__).resolve().parent.parent / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)
UI = lane.UI


def pulse(t, peak, width=40e-12, amp=0.15, tail=0.0):
    """A Gaussian pulse with an optional exponential tail after the peak (post-cursors)."""
    main = amp * np.exp(-0.5 * ((t - peak) / width) ** 2)
    return main + np.where(t > peak, tail * (1 - np.exp(-(t - peak) / 30e-12)) * np.exp(-(t - peak) / 200e-12), 0)


def eye_after_tap(t, p, ts):
    c = np.interp(ts + UI * np.arange(-1, 9), t, p)
    return c[1] - abs(c[0]) - np.sum(np.abs(c[3:]))


def test_best_sampling_trades_precursor_for_the_tap():
    """With the first post-cursor cancelled by the DFE, a symmetric pulse is best sampled before
    its peak: h(-1) = p(ts - UI) shrinks while h1 = p(ts + UI), which the tap removes, grows."""
    t = np.linspace(-0.5e-9, 1.5e-9, 4001)
    p = pulse(t, 300e-12)
    got = lane.best_sampling(t, p)
    assert 270e-12 < got["t_sample"] < 300e-12
    assert got["h_m1"] < got["h1"]
    assert got["h0"] == pytest.approx(np.interp(got["t_sample"], t, p), abs=1e-9)
    assert got["h1"] == pytest.approx(np.interp(got["t_sample"] + UI, t, p), abs=1e-9)
    assert got["h_m1"] == pytest.approx(np.interp(got["t_sample"] - UI, t, p), abs=1e-9)
    grid = np.linspace(240e-12, 360e-12, 481)
    best = max(eye_after_tap(t, p, ts) for ts in grid)
    assert got["eye_after_tap"] == pytest.approx(best, abs=2e-4)


def test_best_sampling_counts_the_tail_beyond_the_first_tap():
    """Post-cursors beyond the first cost eye: a pulse with a tail leaves less eye than without
    it, and its own pick is at least as good as the plain pulse's instant would be on it."""
    t = np.linspace(-0.5e-9, 2.5e-9, 6001)
    plain, tailed = pulse(t, 300e-12), pulse(t, 300e-12, tail=0.03)
    a, b = lane.best_sampling(t, plain), lane.best_sampling(t, tailed)
    assert b["eye_after_tap"] < a["eye_after_tap"]
    assert b["eye_after_tap"] >= eye_after_tap(t, tailed, a["t_sample"]) - 1e-9


def linear_table(offset, step=lane.PERIOD / 128):
    return {code: (offset + code * step) % lane.PERIOD for code in range(0, 128, 16)}


@pytest.mark.parametrize("offset,wanted,code", [(10e-12, 60e-12, 51), (10e-12, 5e-12, 123), (100e-12, 90e-12, 118)])
def test_pick_code_on_a_linear_interpolator(offset, wanted, code):
    got, miss = lane.pick_code(linear_table(offset), wanted)
    assert got == code
    assert miss < lane.PERIOD / 128


def test_pick_code_follows_the_table_not_the_code_order():
    """A table whose phase falls with code (the opposite sense) must give the mirrored code."""
    table = {code: (110e-12 - code * lane.PERIOD / 128) % lane.PERIOD for code in range(0, 128, 16)}
    got, _ = lane.pick_code(table, 60e-12)
    assert got == 51


def test_align_finds_the_offset_and_refuses_an_inverted_stream():
    bits = prbs7(143)
    signs = 2 * np.array(bits) - 1.0
    samples = 0.1 * signs[7:7 + 130]
    assert lane.align(samples, bits) == 7
    with pytest.raises(lane.BenchError):
        lane.align(-samples, bits)


def test_code_pins_msb_first_and_range():
    assert lane.code_pins("c", 5, 3) == ["vdd", "0", "vdd"]
    assert lane.code_pins("c", 256, 9) == ["vdd"] + ["0"] * 8
    for bad in (-1, 512):
        with pytest.raises(lane.BenchError):
            lane.code_pins("c", bad, 9)


# ---- the pulse at the slicer inputs, from copies launched a fraction of a UI apart

def skewed(tau):
    """A pulse with a known, unequal pre- and post-cursor: peak 0.12 V at 300 ps, a slower fall."""
    tau = np.asarray(tau, dtype=float)
    width = np.where(tau < 300e-12, 30e-12, 55e-12)
    return 0.12 * np.exp(-0.5 * ((tau - 300e-12) / width) ** 2)


def copies_of(pulse, phases=4, n=40, t0=0.7e-9, t_bit=0.8e-9, base=lambda t: -0.3 + 0.02 * (t - 1e-9) / 1e-9):
    """Hold instants one UI apart and each copy's held values: baseline + twice the pulse
    (a lone 1 against zeros moves the sample by 2 h); the zero copy holds the baseline."""
    times = t0 + UI * np.arange(n)
    copies = []
    for j in range(phases):
        shift = j * UI / phases
        copies.append((times, base(times - shift) + 2 * pulse(times - t_bit - shift), t_bit + shift, shift))
    return copies, (times, base(times), 0.0)


def test_sampled_pulse_gives_the_known_cursors_at_each_instant():
    copies, zero = copies_of(skewed)
    taus, cursors = lane.sampled_pulse(copies, zero)
    assert np.all(np.diff(taus) > 0)
    assert np.diff(taus).max() == pytest.approx(UI / 4, abs=1e-15)
    for tau, row in zip(taus, cursors):
        want = skewed(tau + UI * np.arange(-1, 9))
        assert row == pytest.approx(want, abs=1e-9)     # h0 is the pulse, not twice it


def test_sampled_pulse_keeps_pre_and_post_cursor_apart():
    copies, zero = copies_of(skewed)
    taus, cursors = lane.sampled_pulse(copies, zero)
    at = np.argmin(np.abs(taus - 300e-12))
    tau = taus[at]
    assert abs(tau - 300e-12) <= UI / 8
    h_m1, h0, h1 = cursors[at, :3]
    assert h0 == pytest.approx(float(skewed(tau)), abs=1e-9) and h0 > 0.11
    assert h1 == pytest.approx(float(skewed(tau + UI)), abs=1e-9)
    assert h_m1 == pytest.approx(float(skewed(tau - UI)), abs=1e-9)
    assert h1 > 2 * h_m1                                 # the slow fall is after the peak
    # a pulse of the other sign gives cursors of the other sign
    neg, zero = copies_of(lambda t: -skewed(t))
    assert lane.sampled_pulse(neg, zero)[1][at, 1] == pytest.approx(-h0, abs=1e-9)


def test_sampled_pulse_refuses_garbled_input():
    copies, zero = copies_of(skewed)
    times, values, t_bit, shift = copies[1]
    with pytest.raises(ValueError):
        lane.sampled_pulse([(times, np.where(np.arange(times.size) == 9, np.nan, values), t_bit, shift)], zero)
    with pytest.raises(ValueError):
        lane.sampled_pulse([(times[:-1], values[:-1], t_bit, shift)], zero)
    with pytest.raises(ValueError):
        lane.sampled_pulse([(times + 5e-12, values, t_bit, shift)], zero)
    with pytest.raises(ValueError):
        lane.sampled_pulse([(times, values, t_bit, -UI)], zero)
    with pytest.raises(ValueError):
        lane.sampled_pulse([], zero)


def test_best_instant_matches_the_continuous_search():
    """On the copies' table the pick lies within a grid step of best_sampling on the whole pulse."""
    t = np.linspace(0, 1.5e-9, 6001)
    whole = lane.best_sampling(t, skewed(t))
    copies, zero = copies_of(skewed, phases=16)
    got = lane.best_instant(*lane.sampled_pulse(copies, zero))
    assert got["t_sample"] == pytest.approx(whole["t_sample"], abs=UI / 16)
    assert got["eye_after_tap"] == pytest.approx(whole["eye_after_tap"], abs=1e-3)
    assert got["h1"] == pytest.approx(float(skewed(got["t_sample"] + UI)), abs=2e-3)


def test_best_instant_trades_h0_for_precursor_either_way():
    """Two instants, the larger h0 with a large precursor: the other wins, in both orders."""
    taus = np.array([0.0, 1e-12, 2e-12])
    rows = np.array([[0.00, 0.10, 0.02], [0.05, 0.13, 0.01], [0.00, 0.10, 0.02]])
    assert lane.best_instant(taus, rows, points=3)["h0"] == pytest.approx(0.10)
    rows2 = np.array([[0.05, 0.13, 0.01], [0.0, 0.10, 0.02], [0.05, 0.13, 0.01]])
    assert lane.best_instant(taus, rows2, points=3)["t_sample"] == pytest.approx(1e-12, abs=0)
    with pytest.raises(ValueError):
        lane.best_instant(taus[::-1], rows)
    with pytest.raises(ValueError):
        lane.best_instant(taus, rows[:, :1])


def clock(t, first_fall, high, vdd=0.7, edge=10e-12):
    """An 8 GHz clock falling at first_fall + k * PERIOD, high `high` of each period, linear edges."""
    phase = (t - first_fall) % lane.PERIOD
    rise_at = lane.PERIOD - high
    v = np.where(phase < edge, 1 - phase / edge, 0.0)
    v = np.where((phase >= rise_at) & (phase < rise_at + edge), (phase - rise_at) / edge, v)
    v = np.where(phase >= rise_at + edge, 1.0, v)
    return vdd * v


def test_hold_samples_takes_each_t_h_at_its_own_fall():
    t = np.arange(0, 2e-9, 0.25e-12)
    ck0, ck180 = clock(t, 0.1e-9, UI), clock(t, 0.1e-9 + UI, UI)
    even_out, odd_out = 0.05 + 0 * t, -0.07 + 0 * t
    times, values, even = lane.hold_samples(t, even_out, odd_out, ck0, ck180, 0.7, 0.3e-9)
    assert np.diff(times) == pytest.approx(np.full(times.size - 1, UI), abs=0.3e-12)
    assert values[even] == pytest.approx(0.05) and values[~even] == pytest.approx(-0.07)
    first_even = times[even][0]
    assert (first_even - 0.1e-9 - 5e-12) % lane.PERIOD == pytest.approx(0, abs=0.3e-12)   # mid-fall
    with pytest.raises(lane.BenchError):                 # both T/Hs on one clock: no alternation
        lane.hold_samples(t, even_out, odd_out, ck0, ck0, 0.7, 0.3e-9)
    with pytest.raises(lane.BenchError):                 # a clock that never moves
        lane.hold_samples(t, even_out, odd_out, 0 * t, ck180, 0.7, 0.3e-9)


def test_best_instant_between_the_copies_instants():
    """Four copies a UI (15.6 ps apart): the pick still lands within 2 ps of the continuous best
    and its eye within 1 mV, where straight lines between the instants would cut the peak."""
    t = np.linspace(0, 1.5e-9, 6001)
    whole = lane.best_sampling(t, skewed(t))
    copies, zero = copies_of(skewed, phases=4)
    got = lane.best_instant(*lane.sampled_pulse(copies, zero))
    assert got["t_sample"] == pytest.approx(whole["t_sample"], abs=2e-12)
    assert got["eye_after_tap"] == pytest.approx(whole["eye_after_tap"], abs=1e-3)
    taus, rows = lane.sampled_pulse(copies, zero)
    with pytest.raises(ValueError):                      # a repeated instant
        lane.best_instant(np.repeat(taus[:3], 2), np.repeat(rows[:3], 2, axis=0))


def test_cubic_at_is_exact_on_a_cubic_and_refuses_nothing_silently():
    xs = np.array([0.0, 1.0, 2.5, 3.0, 4.5, 6.0])
    f = lambda x: 2 - x + 0.5 * x ** 2 - 0.1 * x ** 3   # noqa: E731
    for x in (0.3, 2.7, 5.9):
        assert lane.cubic_at(x, xs, f(xs)) == pytest.approx(f(x), abs=1e-12)
