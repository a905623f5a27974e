import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rx16 import pideck
from rx16.decks import BenchError

ROOT = Path(__file__).resolve().parent.parent
P = pideck.PERIOD
C = pideck.CODE_S
VDD = 0.7


def load_bench():
    spec = importlib.util.spec_from_file_location("pistep_bench", ROOT / "benches" / "pistep.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def square(edges, t_end, slew=4e-12, dt=0.5e-12):
    """A 0..VDD wave from alternating (time, rising?) edges, starting low."""
    t = np.arange(0.0, t_end, dt)
    v = np.zeros_like(t)
    level = 0.0
    for time, rising in sorted(edges):
        target = VDD if rising else 0.0
        ramp = np.clip((t - (time - slew / 2)) / slew, 0.0, 1.0)
        v = np.where(t >= time - slew / 2, level + (target - level) * ramp, v)
        level = target
    return t, v


def ramp_wave(codes, cycle, t0, shift=None, t_end=None):
    """ck0 for codes held a register cycle each from t0 (phase = code x one code), 50 % duty;
    shift: {cycle index: extra delay of that cycle's falls and rises}."""
    shift = shift or {}
    edges = []
    m = 0
    t_end = t_end or t0 + len(codes) * cycle
    unwrapped = [codes[0]]
    for a, b in zip(codes, codes[1:]):
        unwrapped.append(unwrapped[-1] + ((b - a + 64) % 128 - 64))
    while True:
        base = 50e-12 + m * P
        k = int((base - t0) // cycle)
        if base > t_end:
            break
        code = unwrapped[min(max(k, 0), len(codes) - 1)]
        fall = base + code * C + shift.get(k, 0.0)
        edges += [(fall - P / 2, True), (fall, False)]
        m += 1
    return edges


def test_ramp_codes_walk_every_code_both_ways():
    bench = load_bench()
    codes = bench.ramp_codes()
    assert len(codes) == 257
    steps = [(b - a) % 128 for a, b in zip([0] + codes, codes)]
    assert steps[:128] == [1] * 128 and steps[128:] == [127] * 129
    assert sorted(set(codes)) == list(range(128))


def test_clean_ramp_has_no_glitch():
    codes = list(range(1, 20)) + [19, 18, 17]
    cycle, t0 = 2 * P, 1.0e-9
    edges = [t0 + k * cycle for k in range(len(codes))]
    t, v = square(ramp_wave(codes, cycle, t0), t0 + len(codes) * cycle + 0.1e-9)
    w = [(e + 60e-12, e + 60e-12 + cycle) for e in edges]
    g = pideck.count_glitches(t, v, VDD, w, codes, t0, w[-1][1], t_ref=50e-12)
    assert (g.missing, g.extra, g.runts, g.steps) == (0, 0, 0, 0)
    assert g.largest_step_codes == pytest.approx(1.0, abs=0.05)
    assert g.narrowest_s == pytest.approx(P / 2, abs=2e-12)


def test_three_code_jump_is_one_glitch_and_its_size():
    codes = list(range(1, 20))
    cycle, t0 = 2 * P, 1.0e-9
    edges = [t0 + k * cycle for k in range(len(codes))]
    shift = {k: 3 * C for k in range(10, len(codes))}      # from cycle 10 on the phase is 3 codes late
    t, v = square(ramp_wave(codes, cycle, t0, shift), t0 + len(codes) * cycle + 0.1e-9)
    w = [(e + 60e-12, e + 60e-12 + cycle) for e in edges]
    g = pideck.count_glitches(t, v, VDD, w, codes, t0, w[-1][1], t_ref=50e-12)
    assert g.steps == 1 and g.worst_step_at == 10
    assert g.largest_step_codes == pytest.approx(4.0, abs=0.1)
    assert g.missing == g.extra == g.runts == 0
    # a step the plan made (here -1 where the wave steps +1) is judged against the plan
    g2 = pideck.count_glitches(t, v, VDD, w, codes[:5] + [c - 2 for c in codes[5:]], t0, w[-1][1], t_ref=50e-12,
                               judged=(1, -1, -2))
    assert g2.steps >= 1


def test_missing_edge_and_runt_are_counted():
    codes = [5] * 12
    cycle, t0 = 2 * P, 1.0e-9
    edges = ramp_wave(codes, cycle, t0)
    gone = [e for e in edges if not (1.60e-9 < e[0] < 1.70e-9)]          # one high pulse removed
    t, v = square(gone, t0 + len(codes) * cycle)
    w = [(t0 + k * cycle, t0 + (k + 1) * cycle) for k in range(len(codes))]
    g = pideck.count_glitches(t, v, VDD, w[:6], codes[:6], t0, t0 + 6 * cycle, t_ref=50e-12)
    assert g.missing == 1 and g.extra == 0
    # a 20 ps runt high pulse in the middle of a low half period
    runt = edges + [(1.45e-9, True), (1.47e-9, False)]
    t, v = square(runt, t0 + len(codes) * cycle)
    g = pideck.count_glitches(t, v, VDD, w, codes, t0, w[-1][1], t_ref=50e-12)
    assert g.runts >= 1 and g.narrowest_s == pytest.approx(20e-12, abs=3e-12)
    assert g.extra == 1


def test_glitches_refuse_missing_input():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(BenchError):
        pideck.count_glitches(t, np.zeros_like(t), VDD, [(0, 1e-9)], [0], 0, 1e-9)
    with pytest.raises(ValueError):
        pideck.count_glitches(t, np.full_like(t, np.nan), VDD, [(0, 1e-9)], [0], 0, 1e-9)


def test_own_plans_hold_each_carry_from_time_zero():
    bench = load_bench()
    plans = bench.own_plans(0.42e-9)
    assert [c for c, _ in plans] == [32, 64, 96, 0]
    for c, plan in plans:
        assert plan.ckr == "own" and plan.start == (c - 1) % 128
        assert plan.codes == [(c - 1) % 128, (c - 1) % 128, c, (c - 1) % 128]
        assert plan.edges[0] == pytest.approx(0.42e-9) and np.allclose(np.diff(plan.edges), bench.OWN_CYCLE)
    # the pins of carry 0 hold 127 from time zero and change only for the step to 0 and back
    lines = pideck.pin_sources(plans[3][1].edges, plans[3][1].codes, 0.5e-9, 0.7, plans[3][1].start)
    bit6 = [l for l in lines if l.startswith("vpc6")][0]
    assert bit6.startswith("vpc6 pcs6 0 pwl(0 0.7 1.92e-09 0.7 1.94e-09 0 2.92e-09 0 2.94e-09 0.7")


def test_pin_sources_follow_the_plan():
    lines = pideck.pin_sources([1e-9, 1.25e-9], [1, 0], 125e-12, 0.7)
    bit0 = [l for l in lines if l.startswith("vpc0")][0]
    assert "8.75e-10 0 8.95e-10 0.7" in bit0 and "1.125e-09 0.7 1.145e-09 0" in bit0
    assert bit0.rstrip(")").endswith(f"{pideck.FLAT_TO:.6g} 0")
    with pytest.raises(BenchError):
        pideck.Plan([1e-9], [128])
    with pytest.raises(BenchError):
        pideck.Plan([2e-9, 1e-9], [1, 2])
