import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rx16 import pideck
from rx16.decks import BenchError

ROOT = Path(__file__).resolve().parent.parent
P = pideck.PERIOD
C = pideck.CODE_S
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / ("benches" if name == "pi" else "tools") / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def ideal(offset=37e-12):
    return (offset + np.arange(128) * C) % P


def test_inl_dnl_of_an_ideal_interpolator_is_zero_in_any_order():
    inl, dnl, unwrapped, resid = pideck.inl_dnl(range(128), ideal())
    assert inl == pytest.approx(0, abs=1e-9) and dnl == pytest.approx(0, abs=1e-9)
    order = np.arange(128)[::-1]
    assert pideck.inl_dnl(order, ideal()[order])[0] == pytest.approx(0, abs=1e-9)


def test_inl_dnl_known_bump_and_wrap():
    phase = ideal()
    phase[40] += 2 * C                      # 5.625 deg late at one code
    inl, dnl, _, resid = pideck.inl_dnl(range(128), phase)
    assert inl == pytest.approx(5.625 / 2, rel=1e-6)          # the best line halves the peak to peak
    assert dnl == pytest.approx(5.625, rel=1e-6)
    assert resid[40] > 0 and resid[39] < 0
    # a step at the wrap (127 -> 0) counts in the DNL too
    phase = ideal()
    phase[0] -= 1.5 * C
    _, dnl, _, _ = pideck.inl_dnl(range(128), phase)
    assert dnl == pytest.approx(1.5 * 360 / 128, rel=1e-6)


def test_inl_refuses_missing_or_garbled_codes():
    with pytest.raises(BenchError):
        pideck.inl_dnl(range(127), ideal()[:127])
    bad = ideal()
    bad[5] = np.nan
    with pytest.raises(BenchError):
        pideck.inl_dnl(range(128), bad)
    with pytest.raises(BenchError):
        pideck.inl_dnl([0] * 128, ideal())
    # a phase that runs backwards over the codes does not turn once
    with pytest.raises(BenchError):
        pideck.inl_dnl(range(128), ideal()[::-1])


def test_interp_error_of_the_one_code_table():
    phase = ideal()
    assert pideck.interp_error(phase, (0,))[0] == pytest.approx(0, abs=1e-15)
    bow = 1.5e-12 * np.sin(np.pi * np.arange(128) / 128) ** 2     # 1.5 ps late at code 64, none at 0
    err, at = pideck.interp_error((phase + bow) % P, (0,))
    assert err == pytest.approx(1.5e-12, rel=1e-6) and at == 64
    # code 64 in the table takes the peak out; the error left lies between
    err2, _ = pideck.interp_error((phase + bow) % P, (0, 64))
    assert err2 < 0.6e-12
    n, e = pideck.fewest_codes((phase + bow) % P, 1e-12)
    assert n == 2 and e <= 1e-12
    with pytest.raises(BenchError):
        pideck.interp_error(phase, (5, 9))
    with pytest.raises(BenchError):
        pideck.interp_error(phase[:100], (0,))


def test_code_phases_average_on_the_circle():
    falls = np.array([1e-9 + 50e-12 + 124.9e-12, 1e-9 + 50e-12 + 125e-12 + 125.3e-12])   # 124.9 and 0.3 ps
    phase, count, spread = pideck.code_phases(falls, [(0.9e-9, 1.4e-9)], 50e-12)
    assert count[0] == 2
    assert pideck.wrap(phase[0] - 0.1e-12) == pytest.approx(0, abs=1e-15)
    assert spread[0] == pytest.approx(0.2e-12, abs=1e-15)
    with pytest.raises(BenchError):
        pideck.code_phases(falls, [(2e-9, 3e-9)], 50e-12)


def test_pi_read_needs_one_fall_a_window():
    pi = load("pi")
    t = np.arange(0, 2e-9, 0.5e-12)
    ck0 = np.where(((t - 50e-12) % P) < P / 2, 0.7, 0.0)
    iq = np.sin(2 * np.pi * (t - 50e-12) / P)
    d = {"v(ck0)": ck0, "v(ckip,ckin)": iq}
    phase = pi.read_codes(t, d, 0.7, [(1.0e-9, 1.125e-9)])
    assert pideck.wrap(phase[0] - P / 2) == pytest.approx(0, abs=1e-12)
    with pytest.raises(BenchError):
        pi.read_codes(t, d, 0.7, [(1.0e-9, 1.3e-9)])


def test_ramp_instant_finds_the_instant_and_cancels_the_offset():
    ramp, rate = (1.0e-9, 1.45e-9, 1.9e-9), 0.24 / 0.45e-9

    def r(x):
        return np.where(x < ramp[1], -0.06 + rate * (x - ramp[0]), -0.06 + rate * (ramp[2] - x))

    falls = 0.95e-9 + np.arange(8) * P
    for a_true in (-3e-12, 4e-12):
        held = 0.9 * r(falls + a_true) + 0.012                  # gain 0.9, 12 mV of pedestal
        a, g = pideck.ramp_instant(falls, held, ramp, rate, (1.0e-9, 1.42e-9), (1.46e-9, 1.87e-9))
        assert a == pytest.approx(a_true, abs=1e-15) and g == pytest.approx(0.9, rel=1e-9)
    with pytest.raises(BenchError):       # the slopes swapped: a negative gain
        pideck.ramp_instant(falls, -held, ramp, rate, (1.0e-9, 1.42e-9), (1.46e-9, 1.87e-9))
    with pytest.raises(BenchError):       # too few falls on a slope
        pideck.ramp_instant(falls[:3], held[:3], ramp, rate, (1.0e-9, 1.42e-9), (1.46e-9, 1.87e-9))


def test_worst_picks_the_largest_magnitude_first_or_last():
    assert pideck.worst_abs([-2.5e-12, 0.1e-12, 1e-12]) == (0, -2.5e-12)
    assert pideck.worst_abs([1e-12, 0.1e-12, -2.5e-12]) == (2, -2.5e-12)
    with pytest.raises(BenchError):
        pideck.worst_abs([])
    with pytest.raises(BenchError):
        pideck.worst_abs([1.0, np.nan])


def test_sweep_plan_reads_every_code_once():
    pi = load("pi")
    plan = pi.sweep_plan()
    assert sorted(plan.codes) == list(range(128)) and plan.codes[-1] == 0
    w = pi.read_windows(plan)
    assert all(b - a == pytest.approx(pi.CYCLE - pi.READ_DELAY) for a, b in w)
    assert (pi.CYCLE - pi.READ_DELAY) == pytest.approx(P)    # one fall a window


def test_plot_reads_the_codes_table(tmp_path):
    plot = load("plot_pi")
    codes, phase, inl = plot.read_codes(CASES / "pi_codes_ideal.csv")
    assert len(codes) == 128 and np.allclose(inl, 0)
    for name in ("pi_codes_garbled.csv", "pi_codes_short.csv"):
        with pytest.raises(ValueError):
            plot.read_codes(CASES / name)
    with pytest.raises(ValueError):
        plot.read_codes(tmp_path / "none.csv")
