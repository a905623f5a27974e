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
