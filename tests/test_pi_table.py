"""Tests of the measurement in pi_table.py: known answers, both orders, and bad input raising."""
import math

import numpy as np
import pytest

import importlib.util
from pathlib import Path

_spec = importlib.util.spec_from_file_location("pi_table", Path(__file__).resolve().parent.parent / "benches" / "dev" / "pi_table.py")
pt = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(pt)


def square(t, delay, period=125e-12, duty=0.5):
    return np.where(np.mod(t - delay, period) < duty * period, 0.7, 0.0)


def test_crossings_finds_falling_edges_at_their_time():
    t = np.arange(0, 500e-12, 0.1e-12)
    v = 0.35 + 0.35 * np.cos(2 * math.pi * 8e9 * (t - 20e-12))  # falls through 0.35 at 20 + 31.25 ps
    falls = pt.crossings(t, v, 0.35, rising=False)
    assert np.allclose(falls[:2], [51.25e-12, 176.25e-12], atol=0.02e-12)
    rises = pt.crossings(t, v, 0.35, rising=True)
    assert np.allclose(rises[0], 113.75e-12, atol=0.02e-12)  # a swapped edge would be 62.5 ps off


def test_crossings_rejects_garbled_input():
    with pytest.raises(ValueError):
        pt.crossings([0, 1, 2], [0, 1], 0.5, True)
    with pytest.raises(ValueError):
        pt.crossings([0, 2, 1], [0, 1, 0], 0.5, True)
    with pytest.raises(ValueError):
        pt.crossings([0, 1, 2], [0, float("nan"), 0], 0.5, True)
    with pytest.raises(ValueError):
        pt.crossings([], [], 0.5, True)


def test_edge_per_slot_takes_one_edge_and_marks_glitches():
    falls = [1.2e-9, 1.3e-9, 1.45e-9, 1.47e-9]  # slot 0 window [1.13, 1.255) ns: one edge
    got = pt.edge_per_slot(falls, 2)                # slot 1 window [1.38, 1.505): two edges
    assert got[0] == pytest.approx(1.2e-9)
    assert math.isnan(got[1])
    with pytest.raises(ValueError):
        pt.edge_per_slot(falls, 0)


def test_delay_mod_wraps_to_the_period():
    d = pt.delay_mod([50e-12, 60e-12, 40e-12, 50e-12 + 3 * 125e-12 + 1e-12])
    assert np.allclose(d, [0, 10e-12, 115e-12, 1e-12])


def test_inl_of_an_ideal_interpolator_is_zero_and_a_bow_is_found():
    codes = np.arange(128)
    ideal = np.mod(7e-12 + codes * 125e-12 / 128, 125e-12)
    inl, dnl, _ = pt.inl_dnl(codes, ideal)
    assert inl == pytest.approx(0, abs=1e-9) and dnl == pytest.approx(0, abs=1e-9)
    bow = ideal + 2e-12 * np.sin(2 * math.pi * codes / 128)  # +-2 ps = +-5.76 degrees
    inl, _, _ = pt.inl_dnl(codes, np.mod(bow, 125e-12))
    assert inl == pytest.approx(5.76, abs=0.05)


def test_inl_picks_the_worst_in_either_order():
    codes = np.arange(0, 128, 8)
    base = codes * 125e-12 / 128
    up = base.copy()
    up[3] += 3e-12   # one code late by 3 ps, another early by 1 ps
    up[9] -= 1e-12
    down = base.copy()
    down[3] -= 1e-12
    down[9] += 3e-12
    a, _, _ = pt.inl_dnl(codes, np.mod(up, 125e-12))
    b, _, _ = pt.inl_dnl(codes, np.mod(down, 125e-12))
    assert a == pytest.approx(b) == pytest.approx(4e-12 / 125e-12 * 360 / 2)


def test_inl_rejects_bad_input():
    with pytest.raises(ValueError):
        pt.inl_dnl([0], [1e-12])
    with pytest.raises(ValueError):
        pt.inl_dnl([3, 1], [1e-12, 2e-12])
    with pytest.raises(ValueError):
        pt.inl_dnl([0, 1], [float("nan"), float("nan")])


def test_slots_pass_through_the_code_before_each_sign_flip():
    plan = pt.slots(8)
    assert (31, False) in plan and (63, False) in plan and (95, False) in plan
    assert [c for c, m in plan if m] == list(range(0, 128, 8))
    assert pt.slots(1) == [(c, True) for c in range(128)]
