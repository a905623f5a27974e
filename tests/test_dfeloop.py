"""The select-loop bench's measurement (benches/dfeloop.py) on synthetic waveforms.

The synthetic run: bit n's slicers evaluate at E(n) = T0 + n UI; its latch opens at E(n+1) and
closes at E(n+2). The slicers' outputs arrive 5 ps after E(n); the other latch's q (bit n-1)
moves PASS after it opens, at E(n) + PASS (its storage node x 4 ps before); the taking latch's input (its select AOI22's output,
!bit) settles at max(E(n) + 5 ps, that + MUX); its q follows PASS after the later of its opening
and its input. So a loop bit's slack is E(n+2) - PASS - (E(n) + PASS + MUX) = 125 - 20 - 20 = 85 ps
with the defaults below.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dfeloop  # noqa: E402

UI = dfeloop.UI
T0 = 300e-12
PASS = 10e-12
MUX = 20e-12
VDD = 0.7
RAMP = 2e-12
SLICER = 5e-12
X_LEAD = 4e-12         # x crosses this long before q
SKEW = 3e-12           # each edge's falling clock crosses after its rising one: the capture is the earlier
BITS = [0, 0, 0, 0, 1, 0, 1, 0, 1, 1, 0, 0, 1, 1, 0, 0, 1, 1, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1, 1, 0, 0, 0, 1]


def ramp_wave(t, events, start):
    """0/1 levels (x VDD) changing at the given (time, level) events, RAMP-long linear edges."""
    v = np.full(t.size, float(start))
    level = float(start)
    for when, new in sorted(events):
        if new == level:
            continue
        frac = np.clip((t - when + RAMP / 2) / RAMP, 0, 1)
        v = np.where(t >= when - RAMP / 2, level + (new - level) * frac, v)
        level = float(new)
    return v * VDD


def synthetic(bits=BITS, mux=None, pass_=None):
    """t and waves for `bits`; mux, pass_: {bit: delay} to override MUX or PASS for one bit."""
    mux = mux or {}
    pass_ = pass_ or {}
    n_bits = len(bits)
    t = np.arange(0, T0 + (n_bits + 4) * UI, 0.1e-12)
    edge = [T0 + k * UI for k in range(-1, n_bits + 4)]      # edge[k + 1] = E(k)

    def E(k):
        return edge[k + 1]

    ck0, ck180 = [], []
    for k in range(-1, n_bits + 3):
        up, down = (ck180, ck0) if k % 2 == 0 else (ck0, ck180)
        up.append((E(k), 1))
        if k > -1:
            down.append((E(k) + SKEW, 0))
    w = {"ck0": ramp_wave(t, ck0, 0), "ck180": ramp_wave(t, ck180, 0)}
    slc = {k: [] for k in ("dhe", "dle", "dho", "dlo")}
    mb = {"e": [], "o": []}
    q = {"e": [], "o": []}
    t_q = {}
    for n, b in enumerate(bits):
        path = "e" if n % 2 == 0 else "o"
        prev = bits[n - 1] if n else 0
        v = dfeloop.level(b, prev, 1.0)
        slc[f"dh{path}"].append((E(n) + SLICER, int(v > 1.0)))
        slc[f"dl{path}"].append((E(n) + SLICER, int(v > -1.0)))
        t_sel = t_q.get(n - 1, E(n) + PASS)
        t_in = max(E(n) + SLICER, t_sel + mux.get(n, MUX))
        mb[path].append((t_in, 1 - b))
        t_q[n] = max(E(n + 1), t_in) + pass_.get(n, PASS)
        q[path].append((t_q[n], b))
    for k, ev in slc.items():
        w[k] = ramp_wave(t, ev, 0)
    for p in "eo":
        w[f"mb{p}"] = ramp_wave(t, mb[p], 1)
        w[f"q{p}"] = ramp_wave(t, q[p], 0)
        # the storage node x = !q moves first (the AOI22 answers to it)
        w[f"x{p}"] = ramp_wave(t, [(when - X_LEAD, 1 - b) for when, b in q[p]], 1)
    return t, w


def measure(t, w, bits=BITS):
    return dfeloop.loop_slack(t, w, bits, T0 - 20e-12, VDD)


def test_known_slack():
    got = measure(*synthetic())
    assert got["slack_ps"] == pytest.approx(85.0, abs=0.3)
    assert got["pass_delay_even_ps"] == pytest.approx(10.0, abs=0.3)
    assert got["slicer_clk_to_q_ps"] == pytest.approx(5.0, abs=0.3)
    assert got["select_to_input_ps"] == pytest.approx(20.0 + 4.0, abs=0.3)   # from x, 4 ps before q
    assert got["wrong_decisions"] == 0 and got["loop_bits"] >= dfeloop.MIN_LOOP_BITS


def loop_bits(bits=BITS):
    return [n for n in range(3, len(bits))
            if bits[n] != bits[n - 1] and bits[n - 1] != bits[n - 3] and bits[n] != bits[n - 2]]


def test_a_slow_select_sets_the_figure():
    n = loop_bits()[2]
    got = measure(*synthetic(mux={n: 80e-12}))          # input at E(n) + 90 ps: 125 - 10 - 90
    assert got["slack_ps"] == pytest.approx(25.0, abs=0.3)
    assert got["worst_bit"] == n


def test_negative_slack():
    # a slow pass delay elsewhere (30 ps) and an input 15 ps before the close: 125 - 30 - 110
    bits = loop_bits()
    got = measure(*synthetic(mux={bits[3]: 100e-12}, pass_={bits[0]: 30e-12}))
    assert got["slack_ps"] == pytest.approx(-15.0, abs=0.3)


@pytest.mark.parametrize("first,second", [(70e-12, 40e-12), (40e-12, 70e-12)])
def test_worst_of_unequal_slacks_either_order(first, second):
    a, b = loop_bits()[1], loop_bits()[4]
    got = measure(*synthetic(mux={a: first, b: second}))
    assert got["slack_ps"] == pytest.approx(125 - 10 - 10 - 70, abs=0.3)
    assert got["worst_bit"] == (a if first > second else b)


def test_select_input_that_never_crosses_fails():
    t, w = synthetic()
    n = loop_bits()[2]
    path = "e" if n % 2 == 0 else "o"
    # the taking latch's input holds its old level through bit n: no crossing after the select
    e_n = T0 + n * UI
    keep = (t > e_n) & (t < e_n + 3 * UI)
    w[f"mb{path}"] = w[f"mb{path}"].copy()
    w[f"mb{path}"][keep] = w[f"mb{path}"][np.searchsorted(t, e_n)]
    with pytest.raises(dfeloop.BenchError):
        measure(t, w)


def test_wrong_decision_fails():
    t, w = synthetic()
    n = loop_bits()[2]
    path = "e" if n % 2 == 0 else "o"
    e_close = T0 + (n + 2) * UI
    keep = (t > e_close) & (t < e_close + UI)
    w[f"q{path}"] = w[f"q{path}"].copy()
    w[f"q{path}"][keep] = VDD * (1 - BITS[n])
    with pytest.raises(dfeloop.BenchError, match="wrong decision"):
        measure(t, w)


def test_missing_clock_edges_fail():
    t, w = synthetic()
    cut = t < T0 + 10 * UI
    with pytest.raises(dfeloop.BenchError):
        measure(t[cut], {k: v[cut] for k, v in w.items()})


def test_garbled_run_fails(capsys):
    assert dfeloop.main([str(ROOT / "tests" / "cases" / "dfeloop_garbled")]) == 1
    assert "dfeloop:" in capsys.readouterr().err


def test_aborted_run_fails(capsys):
    # the log of a run that stopped: no figure, whatever data it left
    assert dfeloop.main([str(ROOT / "tests" / "cases" / "dfeloop_aborted")]) == 1
    assert "did not finish" in capsys.readouterr().err


def test_deck_is_up_to_date():
    assert (ROOT / "benches" / "dfeloop.sp").read_text() == dfeloop.deck_text()


def test_driver_copy_matches_clkgen():
    text = (ROOT / "cells" / "clkgen.sp").read_text()
    assert dfeloop.driver_copy().replace("dfeloop_ckdrv", "clkgen_drv") in text
