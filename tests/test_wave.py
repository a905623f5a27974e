"""Tests of rx16.wave on waveforms with known answers (tests/cases/rc_waves.cir wrote the files)."""
import math
from pathlib import Path

import numpy as np
import pytest

from rx16.wave import crossings, read_wrdata, sample

CASES = Path(__file__).resolve().parent / "cases"


# waves: the ngspice run of tests/cases/rc_waves.cir, a fixture in conftest.py
# rc_waves.cir: v(a) is 0 -> 0.7 V, rising 20-30 ps, falling 70-80 ps, period 100 ps, 200 ps long.
RISE_A = [25e-12, 125e-12]  # 0.35 V is the middle of each linear 10 ps edge
FALL_A = [75e-12, 175e-12]


def rc_rise_crossing(level=0.35, vmax=0.7, ramp=10e-12, tau=10e-12):
    """When an RC (tau) driven by a 0 -> vmax ramp of length `ramp` crosses level after the ramp."""
    at_ramp_end = vmax * (ramp - tau * (1 - math.exp(-ramp / tau))) / ramp
    return ramp + tau * math.log((vmax - at_ramp_end) / (vmax - level))


def test_three_layouts_read_the_same(waves):
    t1, c1 = read_wrdata(waves / "rc_pairs_named.txt")
    t2, c2 = read_wrdata(waves / "rc_single_named.txt")
    t3, c3 = read_wrdata(waves / "rc_pairs_plain.txt", names=["v(a)", "v(b)"])
    assert list(c1) == list(c2) == list(c3) == ["v(a)", "v(b)"]
    for t, c in ((t2, c2), (t3, c3)):
        assert np.array_equal(t, t1)
        assert np.array_equal(c["v(a)"], c1["v(a)"]) and np.array_equal(c["v(b)"], c1["v(b)"])
    assert t1.size == 101 and t1[-1] == pytest.approx(200e-12, rel=1e-9, abs=0)
    assert c1["v(a)"].max() == pytest.approx(0.7)


def test_headerless_single_scale(tmp_path):
    f = tmp_path / "s.txt"
    f.write_text(" 0 1 2\n 1 3 4\n 2 5 6\n")
    t, c = read_wrdata(f, names=["x", "y"])
    assert np.array_equal(t, [0, 1, 2]) and np.array_equal(c["y"], [2, 4, 6])
    # the same file read as two vectors in pairs would need 4 columns
    with pytest.raises(ValueError):
        read_wrdata(f, names=["x", "y", "z"])


def test_crossings_pick_the_edge_asked_for(waves):
    t, c = read_wrdata(waves / "rc_pairs_named.txt")
    assert crossings(t, c["v(a)"], 0.35, "rise") == pytest.approx(RISE_A, rel=1e-9, abs=0)
    assert crossings(t, c["v(a)"], 0.35, "fall") == pytest.approx(FALL_A, rel=1e-9, abs=0)
    # the RC output lags its input by an analytic amount (tau = 10 ps; doubled tau would give 39 ps)
    first = crossings(t, c["v(b)"], 0.35, "rise")[0]
    assert first == pytest.approx(20e-12 + rc_rise_crossing(), abs=0.3e-12)


def test_crossings_interpolate_and_do_not_double_count():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 0.5, 1.0, 0.0, 0.0])
    assert crossings(t, v, 0.25, "rise") == pytest.approx([0.5])
    assert crossings(t, v, 0.5, "rise") == pytest.approx([1.0])  # a sample exactly at the level, once
    assert crossings(t, v, 0.75, "fall") == pytest.approx([2.25])
    assert crossings(t, v, 2.0, "rise").size == 0


def test_sample_interpolates_and_refuses_outside(waves):
    t, c = read_wrdata(waves / "rc_pairs_named.txt")
    assert sample(t, c["v(a)"], [25e-12, 50e-12, 75e-12]) == pytest.approx([0.35, 0.7, 0.35])
    assert sample([0, 1], [0, 10], 0.3) == pytest.approx(3.0)
    for outside in ([-1e-12], [201e-12]):
        with pytest.raises(ValueError):
            sample(t, c["v(a)"], outside)


@pytest.mark.parametrize("bad", [
    "",                                          # empty
    "time v(a)\n",                               # header, no rows
    " 0 1 2\n 1 3\n",                            # ragged
    " 0 1 2\n 1 x 4\n",                          # text in numbers
    " 0 1 2\n 1 nan 4\n",                        # non-finite
    "time v(a) time v(b)\n 0 1 0 2\n 1 3 1.5 4\n",  # pairs whose time columns differ
    "time v(b) v(b)\n 0 1 2\n 1 3 4\n",          # complex vector (AC) written as two columns
    "time v(a) freq v(b)\n 0 1 0 2\n 1 3 1 4\n",  # neither layout
    " 1 1 2\n 0 3 4\n",                          # time running backwards
])
def test_garbled_files_raise(tmp_path, bad):
    f = tmp_path / "bad.txt"
    f.write_text(bad)
    with pytest.raises(ValueError):
        read_wrdata(f, names=["a", "b"] if not bad.startswith("time") else None)


def test_header_and_names_must_agree_and_headerless_needs_names(tmp_path, waves):
    with pytest.raises(ValueError):
        read_wrdata(waves / "rc_pairs_named.txt", names=["v(b)", "v(a)"])
    with pytest.raises(ValueError):
        read_wrdata(waves / "rc_pairs_plain.txt")
    with pytest.raises(ValueError):
        read_wrdata(waves / "rc_pairs_plain.txt", names=["v(a)", "v(b)", "v(c)"])


@pytest.mark.parametrize("t, v", [
    ([], []), ([0.0, 1.0], [0.0]), ([0.0, np.nan], [0.0, 1.0]), ([1.0, 0.0], [0.0, 1.0]),
    ([[0.0, 1.0]], [[0.0, 1.0]]), ([0.0], [0.0]),
])
def test_bad_waveforms_raise(t, v):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5)
    with pytest.raises(ValueError):
        sample(t, v, [0.0])


def test_bad_edge_and_level_raise():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], float("nan"))
    with pytest.raises(ValueError):
        sample([0, 1], [0, 1], [])
    with pytest.raises(ValueError):
        sample([0, 1], [0, 1], None)
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], None)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt", names=["a"])
    with pytest.raises(ValueError):
        read_wrdata(None, names=["a"])
