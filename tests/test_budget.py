"""The co-design budget: SISIR, the receive pole, the tap count, the MM lock and the bench's report."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from rx16 import budget  # noqa: E402
from rx16.budget import BudgetError  # noqa: E402

import budget as bench  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
UI = budget.UI


def cursors(pre=(), h0=0.1, post=()):
    """h(-10)..h(10): pre = (h(-1), h(-2), ...), post = (h1, h2, ...), the rest zero."""
    h = np.zeros(21)
    h[10] = h0
    for k, x in enumerate(pre, 1):
        h[10 - k] = x
    for k, x in enumerate(post, 1):
        h[10 + k] = x
    return h


# ---------------------------------------------------------------- SISIR, by hand

def test_sisir_known_pulse():
    # h0 100 mV; h(-1) 10, h1 20, h2 10 mV; 5 mVrms:
    # 0.01 / (1e-4 + 4e-4 + 1e-4 + 2.5e-5) = 16 -> 12.041 dB (no noise: 16.667 -> 12.218 dB)
    h = cursors(pre=(0.01,), post=(0.02, 0.01))
    assert budget.sisir_db(h) == pytest.approx(10 * np.log10(16), abs=1e-6)
    assert budget.sisir_db(h) == pytest.approx(12.041, abs=0.002)
    # one tap cancels h1: 0.01 / (1e-4 + 1e-4 + 2.5e-5) = 44.44 -> 16.478 dB
    assert budget.sisir_db(h, taps=1) == pytest.approx(16.478, abs=0.002)
    # the noise term is there and is 5 mV, not 10
    assert abs(budget.sisir_db(h, noise=0.0) - 12.218) < 0.002
    assert abs(budget.sisir_db(h, noise=0.01) - 11.549) < 0.002


def test_sisir_counts_twenty_samples_and_no_more():
    # an ISI sample at 10 UI counts, one at 11 UI is outside the record of 20
    h = cursors(post=(0,) * 9 + (0.02,))
    assert budget.sisir_db(h) == pytest.approx(10 * np.log10(0.01 / (4e-4 + 2.5e-5)), abs=1e-6)
    t = np.arange(-1000e-12, 1500e-12, 0.25e-12)
    v = 0.1 * (np.abs(t) < 1e-12) + 0.02 * (np.abs(t - 11 * UI) < 1e-12)
    assert budget.samples(t, v, 0.0)[-1] == 0.0


def test_sisir_refuses_garbled_cursors():
    with pytest.raises(BudgetError):
        budget.sisir_db([0.1, 0.01])                       # even count: no middle
    with pytest.raises(BudgetError):
        budget.sisir_db(cursors(h0=-0.1))                  # no positive main cursor
    with pytest.raises(BudgetError):
        budget.sisir_db(cursors(post=(np.nan,)))
    with pytest.raises(BudgetError):
        budget.sisir_db(cursors(), taps=11)


# ---------------------------------------------------------------- taps

def test_taps_in_cursor_order_both_orders():
    # a DFE cancels h1 first: large h1 then small h2 needs one tap, the swap needs two
    big, small = 0.03, 0.005
    n, s = budget.taps_needed(cursors(post=(big, small)))
    assert n == 1 and s == pytest.approx(10 * np.log10(0.01 / (small ** 2 + 25e-6)), abs=1e-6)
    n, s = budget.taps_needed(cursors(post=(small, big)))
    assert n == 2 and s == pytest.approx(10 * np.log10(0.01 / 25e-6), abs=1e-6)


def test_no_taps_when_already_there():
    n, s = budget.taps_needed(cursors(post=(0.005,)))
    assert n == 0 and s > 20


def test_large_precursor_never_reaches():
    # h(-1) = 50 mV: ten taps leave 0.01 / (2.5e-3 + 2.5e-5) = 3.96 -> 5.98 dB
    h = cursors(pre=(0.05,), post=(0.02, 0.01, 0.005))
    n, best = budget.taps_needed(h)
    assert n is None
    assert best == pytest.approx(5.98, abs=0.01)


# ---------------------------------------------------------------- pole, samples, peak

def test_receive_pole_step():
    t = np.arange(0, 200e-12, 0.25e-12)
    v = np.where(t > 0, 1.0, 0.0)  # the step is a ramp over the first interval
    tf, y = budget.receive_pole(t, v)
    w = 2 * np.pi * budget.POLE_HZ
    assert budget.POLE_HZ == pytest.approx(11.2e9)
    for at in (10e-12, 14.2e-12, 50e-12):
        k = int(round(at / 0.25e-12))
        ramp = 0.25e-12  # the first interval's ramp shifts the response by half of it
        assert y[k] == pytest.approx(1 - np.exp(-w * (tf[k] - ramp / 2)), abs=2e-4)


def test_receive_pole_refuses_uneven_grid():
    with pytest.raises(BudgetError):
        budget.receive_pole([0, 1e-12, 3e-12] + [4e-12 + k * 1e-12 for k in range(20)], np.ones(23))


def test_samples_and_peak_both_orders():
    t = np.arange(-1000e-12, 1500e-12, 0.25e-12)
    tri = lambda c, a, w: a * np.clip(1 - np.abs(t - c) / w, 0, None)  # noqa: E731
    v = tri(0, 0.1, 40e-12) + tri(UI, 0.06, 40e-12)
    assert budget.peak_instant(t, v) == pytest.approx(0, abs=0.1e-12)
    h = budget.samples(t, v, 0.0)
    assert h[10] == pytest.approx(0.1) and h[11] == pytest.approx(0.06) and h[9] == pytest.approx(0)
    w = tri(0, 0.06, 40e-12) + tri(UI, 0.1, 40e-12)
    assert budget.peak_instant(t, w) == pytest.approx(UI, abs=0.1e-12)


def test_samples_refuse_short_record():
    t = np.arange(0, 500e-12, 1e-12)
    with pytest.raises(BudgetError):
        budget.samples(t, np.exp(-t / 50e-12), 100e-12)


# ---------------------------------------------------------------- MM lock

def test_lock_level_by_hand():
    # push 1/16 of a vote, 4 carrying and 4 idle errors a word, sigma_r 5 mV:
    # m = erfinv(1/16) sqrt(16) / 4 = 0.055446, level = sqrt(2) 5 mV erfinv(m) = 0.3477 mV
    assert budget.lock_level(5e-3) == pytest.approx(0.3477e-3, rel=2e-3)
    assert budget.lock_level(5e-3, push=1 / 8) == pytest.approx(2 * 0.3477e-3, rel=0.01)


def test_mm_lock_on_a_triangle():
    # rise 0 -> 100 mV over 0..80 ps, fall to 0 at 160 ps: near ts = 62.5 ps, h(-1) = p(ts - UI)
    # is on the rise (1.25 mV/ps), h1 = p(ts + UI) is cancelled, every other sample is zero, so
    # sigma_r is the noise alone and the lock is 62.5 + 0.3477 / 1.25 = 62.78 ps
    t = np.arange(-1000e-12, 1500e-12, 0.25e-12)
    v = 0.1 * np.clip(np.minimum(t / 80e-12, (160e-12 - t) / 80e-12), 0, None)
    ts, hm1, level = budget.mm_lock(t, v)
    assert ts == pytest.approx(62.778e-12, abs=0.05e-12)
    assert hm1 == pytest.approx(level, abs=1e-6) and level == pytest.approx(0.3477e-3, rel=2e-3)
    # the same triangle later by 10 ps: the lock moves with it (no swapped edge)
    ts2, _, _ = budget.mm_lock(t, 0.1 * np.clip(np.minimum((t - 10e-12) / 80e-12, (170e-12 - t) / 80e-12), 0, None))
    assert ts2 - ts == pytest.approx(10e-12, abs=0.05e-12)


def test_mm_lock_needs_a_rising_precursor():
    t = np.arange(-1000e-12, 1500e-12, 0.25e-12)
    v = 0.1 * np.clip(np.minimum(t / 80e-12, (160e-12 - t) / 80e-12), 0, None) + 0.01  # offset: h(-1) never low
    with pytest.raises(BudgetError):
        budget.mm_lock(t, v)


# ---------------------------------------------------------------- garbled or missing input

def test_pulse_refuses_garbled():
    t = np.arange(0, 100e-12, 1e-12)
    v = np.exp(-((t - 50e-12) / 10e-12) ** 2)
    bad = v.copy()
    bad[7] = np.nan
    for args in ((t, bad), (t[::-1], v), (t[:-1], v), (t, -v), ("abc", v)):
        with pytest.raises(BudgetError):
            budget.uniform(*args)


def test_bench_refuses_missing_and_garbled_output(tmp_path):
    probes = [f"v(eq{k}{c}p,eq{k}{c}n)" for c in bench.CAPS_FF for k in "pz"]
    with pytest.raises(ValueError):
        bench.pulses(tmp_path / "none.dat", probes)
    with pytest.raises(ValueError):
        bench.pulses(CASES / "budget_garbled.dat", probes)


def test_scaled_term_on_the_cell():
    text = (ROOT / "cells" / "rx_term.sp").read_text()
    out, drawn = bench.scaled_term(text, "rx_term_c100", 0.4)
    assert drawn == pytest.approx(250e-15)
    assert ".subckt rx_term_c100 " in out and out.rstrip().endswith(".ends rx_term_c100")
    assert out.count("*cspread)*0.4}") == 4
    assert "Cpadp padp vss {(100f*cspread)*0.4}" in out and "Cesdn ctn vss {(150f*cspread)*0.4}" in out


def test_scaled_term_refuses_a_term_without_its_capacitors():
    text = (ROOT / "cells" / "rx_term.sp").read_text()
    with pytest.raises(bench.BenchError):
        bench.scaled_term(text.replace("Cesdn ctn vss", "Cx ctn vss"), "x", 1.0)
    with pytest.raises(bench.BenchError):
        bench.scaled_term("* no term here\n", "x", 1.0)


# ---------------------------------------------------------------- the report

def point(h, taps, best):
    h = np.asarray(h)
    return {"t": 0.0, "h": h, "sisir_db": budget.sisir_db(h), "sisir_1tap_db": budget.sisir_db(h, 1),
            "taps": taps, "sisir_taps_db": best, "level": 0.3e-3}


def test_report_not_reached_prints_no_count():
    h = cursors(pre=(0.05,), post=(0.02,))
    n, best = budget.taps_needed(h)
    lines = bench.report({250: {"peak": point(h, n, best), "lock": point(h, n, best)}})
    text = "\n".join(lines)
    assert not any(line.startswith("dfe_taps_at_design") and "=" in line for line in lines)
    assert "dfe_taps_at_design: not reached, best SISIR 5.98 dB with 10 taps" in text
    assert "sisir_best_at_design_db = 5.977" in text


def test_report_reached_prints_the_count():
    h = cursors(pre=(0.002,), post=(0.03, 0.02, 0.01))
    n, s = budget.taps_needed(h)
    assert n == 3
    lines = bench.report({250: {"peak": point(h, n, s), "lock": point(h, n, s)}})
    assert "dfe_taps_at_design = 3" in lines and "dfe_taps_at_design_peak = 3" in lines


def test_report_needs_the_design_point():
    h = cursors(post=(0.01,))
    with pytest.raises(bench.BenchError):
        bench.report({300: {"peak": point(h, 0, 30.0), "lock": point(h, 0, 30.0)}})


def test_bench_fails_when_its_simulation_fails(tmp_path, monkeypatch):
    # a netlist with rx_term alone: ngspice stops on the missing CTLE, and the bench prints nothing
    netlist = tmp_path / "cells.spice"
    netlist.write_text((ROOT / "cells" / "rx_term.sp").read_text())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert bench.main(["--dir", str(tmp_path / "run")]) == 1
    assert not (tmp_path / "run" / "budget_tt.png").exists()
