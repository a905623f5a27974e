import numpy as np
import pytest

from rx16.measure import clock_after_jump

P = 125e-12
DT = 1e-12


def square(t, period, t0=0.0, high=0.5, vdd=0.7):
    return np.where(((t - t0) % period) / period < high, vdd, 0.0)


def waves(ckr_at=2e-9, tstop=8e-9, drop=None, extra=None):
    t = np.arange(0, tstop, DT)
    ck0 = square(t, P)
    if drop is not None:                 # a missing high pulse of ck0
        ck0[(t >= drop) & (t < drop + P / 2)] = 0.0
    if extra is not None:                # a runt inside a low half
        ck0[(t >= extra) & (t < extra + 10e-12)] = 0.7
    # divide-by-8 from ck0's own rises
    rises = t[1:][(ck0[1:] > 0.35) & (ck0[:-1] <= 0.35)]
    clk1g = np.zeros_like(t)
    state, n = 0, 0
    for r in rises:
        n += 1
        if n % 4 == 0:
            state ^= 1
            clk1g[t >= r] = 0.7 * state
    ckr = np.where(t >= ckr_at, 0.7, 0.0) * 0 + square(t, 8 * P, t0=ckr_at) * (t >= ckr_at)
    return t, ck0, clk1g, ckr


def test_clean_clocks_have_no_error():
    t, ck0, clk1g, ckr = waves()
    e, d, first = clock_after_jump(t, ck0, clk1g, ckr, 0.35, P)
    assert (e, d) == (0, 0)
    assert first == pytest.approx(2e-9, abs=2e-12)


def test_a_missing_pulse_counts_edges_and_the_dividers_phase():
    t, ck0, clk1g, ckr = waves(drop=4 * 1e-9)
    e, d, _ = clock_after_jump(t, ck0, clk1g, ckr, 0.35, P)
    assert e == 2                        # a two-period interval of rises and one of falls
    assert d == 0                        # the divider counted the rises it was given


def test_a_divider_that_missed_a_count_is_out_of_phase():
    t, ck0, clk1g, ckr = waves()
    _, ck0_runt, _, _ = waves(extra=4e-9 + 0.7 * P)      # ck0 with a runt the divider never saw
    e, d, _ = clock_after_jump(t, ck0_runt, clk1g, ckr, 0.35, P)
    assert e >= 3 and d == 1


def test_a_runt_is_counted():
    t, ck0, clk1g, ckr = waves(extra=4e-9 + 0.7 * P)
    e, _, _ = clock_after_jump(t, ck0, clk1g, ckr, 0.35, P)
    assert e >= 3


def test_a_fault_before_ckr_is_not_counted():
    t, ck0, clk1g, ckr = waves(ckr_at=5e-9, drop=3e-9)
    e, d, _ = clock_after_jump(t, ck0, clk1g, ckr, 0.35, P)
    assert (e, d) == (0, 0)


def test_the_wrong_period_fails_every_interval():
    t, ck0, clk1g, ckr = waves()
    e, _, _ = clock_after_jump(t, ck0, clk1g, ckr, 0.35, 2 * P)
    assert e > 40


def test_missing_or_garbled_input_fails():
    t, ck0, clk1g, ckr = waves()
    with pytest.raises(ValueError):
        clock_after_jump(t, ck0, clk1g, np.zeros_like(t), 0.35, P)       # ckr never rises
    with pytest.raises(ValueError):
        clock_after_jump(t, ck0[:-5], clk1g, ckr, 0.35, P)
    with pytest.raises(ValueError):
        clock_after_jump(t, ck0, clk1g, ckr, 0.35, -P)
    with pytest.raises(ValueError):
        clock_after_jump(t, ck0, clk1g, ckr, float("nan"), P)


def test_a_divider_whose_edges_land_on_ck0_rises_is_in_phase():
    """clk1g's edges one period after the rises that made them, wobbling +-1 ps about the next
    ck0 rise: windows ending at the edges would split rises either way."""
    t, ck0, _, ckr = waves()
    rises = t[1:][(ck0[1:] > 0.35) & (ck0[:-1] <= 0.35)]
    clk1g = np.zeros_like(t)
    state = 0
    for n, r in enumerate(rises, start=1):
        if n % 4 == 0:
            state ^= 1
            clk1g[t >= r + P + (1e-12 if n % 8 == 0 else -1e-12)] = 0.7 * state
    e, d, _ = clock_after_jump(t, ck0, clk1g, ckr, 0.35, P)
    assert (e, d) == (0, 0)
