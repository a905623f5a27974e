import importlib.util
from pathlib import Path

import numpy as np
import pytest

from rx16 import pideck
from rx16.decks import BenchError

ROOT = Path(__file__).resolve().parent.parent
P = pideck.PERIOD
C = pideck.CODE_S
CYC = pideck.CKR_CYCLE
VDD = 0.7
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", ROOT / ("benches" if name == "pi" else "tools") / f"{name}.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def ideal(offset=37e-12):
    return (offset + np.arange(128) * C) % P


def pulses_wave(t, pulses, slew=4e-12):
    """0..VDD with a high pulse (rise, fall) for each pair: linear edges of `slew` centred on each
    time, so a crossing of VDD/2 read by linear interpolation lies on it exactly."""
    v = np.zeros_like(t)
    for r, f in pulses:
        v = np.maximum(v, np.clip(np.minimum(t - r, f - t) / slew + 0.5, 0.0, 1.0))
    return VDD * v


def ck0_from(t_end, phase_at, t_ref=50e-12):
    """ck0's (rise, fall) pairs: a fall at t_ref + m P + phase_at(that nominal time), high half a period."""
    out, m = [], 0
    while t_ref + m * P < t_end:
        f = t_ref + m * P + phase_at(t_ref + m * P)
        out.append((f - P / 2, f))
        m += 1
    return out


# ---------------------------------------------------------------- INL, DNL, interpolation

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


def test_first_phases_take_the_first_fall_from_each_start():
    falls = 50e-12 + np.arange(40) * P + 30e-12
    falls[12] += 0.4e-12                                          # one fall late
    got = pideck.first_phases(falls, [1.5e-9, 1.49e-9 - 80e-12], 50e-12)
    # from 1.5 ns the first fall is fall 12 (1.58 ns, late); 80 ps sooner it is fall 11
    assert got[0] == pytest.approx(30.4e-12, abs=1e-16) and got[1] == pytest.approx(30e-12, abs=1e-16)
    with pytest.raises(BenchError):                               # past the last fall
        pideck.first_phases(falls, [falls[-1] + 1e-12], 50e-12)
    with pytest.raises(BenchError):                               # a gap: none within 1.5 periods
        pideck.first_phases(np.delete(falls, [12, 13]), [1.5e-9], 50e-12)
    with pytest.raises(ValueError):
        pideck.first_phases([], [1.5e-9], 50e-12)


def test_worst_picks_the_largest_magnitude_first_or_last():
    assert pideck.worst_abs([-2.5e-12, 0.1e-12, 1e-12]) == (0, -2.5e-12)
    assert pideck.worst_abs([1e-12, 0.1e-12, -2.5e-12]) == (2, -2.5e-12)
    with pytest.raises(BenchError):
        pideck.worst_abs([])
    with pytest.raises(BenchError):
        pideck.worst_abs([1.0, np.nan])


# ---------------------------------------------------------------- the ramp and its plan

def test_ramp_codes_walk_every_code_with_a_dip_at_each_carry():
    codes = pideck.ramp_codes()
    assert len(codes) == 128 + 8 and codes[0] == 1 and codes[-1] == 0
    assert sorted(set(codes)) == list(range(128))
    steps = pideck.code_steps(codes)
    assert set(steps.tolist()) == {1, -1} and list(steps).count(-1) == 4
    i = codes.index(32)
    assert codes[i - 2:i + 4] == [30, 31, 32, 31, 32, 33]
    assert codes[-5:] == [126, 127, 0, 127, 0]
    for c in (64, 96):
        i = codes.index(c)
        assert codes[i:i + 3] == [c, c - 1, c]


def test_ramp_codes_hold_the_carry_code():
    codes = pideck.ramp_codes(hold_code=8, hold_cycles=20)
    assert len(codes) == 136 + 20
    i = codes.index(8)
    assert codes[i - 1] == 7 and codes[i:i + 21] == [8] * 21 and codes[i + 21] == 9
    assert list(pideck.code_steps(codes)).count(0) == 20


def test_code_steps_on_the_circle():
    assert pideck.code_steps([1, 127, 0, 0, 127]).tolist() == [1, -2, 1, 0, -1]
    assert pideck.code_steps([126], start=127).tolist() == [-1]


def test_predict_rises_follow_the_code_taken():
    t0 = 2e-9
    got = pideck.predict_rises(t0, [1, 2, 1, 2, 3])
    want = [t0, t0 + CYC + C, t0 + 2 * CYC + 2 * C, t0 + 3 * CYC + C, t0 + 4 * CYC + 2 * C]
    assert np.allclose(got, want, atol=1e-16, rtol=0)
    # the wrap 127 -> 0 is one code later, not 127 earlier
    got = pideck.predict_rises(t0, [0, 1], start=127)
    assert got[1] - got[0] == pytest.approx(CYC + C, abs=1e-16)
    with pytest.raises(BenchError):
        pideck.predict_rises(t0, [1, 3])


def test_check_rises_takes_the_rises_that_came():
    pred = [2e-9, 3e-9, 4e-9]
    came = np.array([1.0e-9, 2.001e-9, 2.9995e-9, 4.0e-9, 5.0e-9])       # one before and one after the plan
    got = pideck.check_rises(came, pred, 0.75e-9, 20e-12, 0.1e-9)
    assert np.allclose(got, came[1:4])


def test_check_rises_refuses_a_late_early_missing_or_extra_rise():
    pred = np.array([2e-9, 3e-9, 4e-9])
    for err in ([25e-12, 1e-12, 0], [0, 1e-12, -25e-12]):               # the worst first and last
        with pytest.raises(BenchError, match="rise"):
            pideck.check_rises(pred + err, pred, 0.75e-9, 20e-12, 0.1e-9)
    with pytest.raises(BenchError, match="2 rises"):
        pideck.check_rises(pred[[0, 2]], pred, 0.75e-9, 20e-12, 0.1e-9)
    with pytest.raises(BenchError, match="4 rises"):
        pideck.check_rises(np.sort(np.append(pred, 3.4e-9)), pred, 0.75e-9, 20e-12, 0.1e-9)


def test_check_rises_refuses_pins_that_move_near_a_rise():
    pred = np.array([2e-9, 3e-9, 4e-9])
    with pytest.raises(BenchError, match="pins"):       # pins 50 ps before their rise
        pideck.check_rises(pred, pred, 50e-12, 20e-12, 0.1e-9)
    with pytest.raises(BenchError, match="pins"):       # pins 0.95 ns before: 50 ps after the rise before
        pideck.check_rises(pred, pred, 0.95e-9, 20e-12, 0.1e-9)
    assert pideck.check_rises(pred, pred, 0.5e-9, 20e-12, 0.1e-9).size == 3


def test_pin_sources_follow_the_plan():
    lines = pideck.pin_sources([1e-9, 1.25e-9], [1, 0], 125e-12, 0.7)
    bit0 = [l for l in lines if l.startswith("vpc0")][0]
    assert "8.75e-10 0 8.95e-10 0.7" in bit0 and "1.125e-09 0.7 1.145e-09 0" in bit0
    assert bit0.rstrip(")").endswith(f"{pideck.FLAT_TO:.6g} 0")
    # a held code changes no pin
    lines = pideck.pin_sources([1e-9, 2e-9], [5, 5], 0.75e-9, 0.7, start=5)
    assert all(line.count(" ") <= 6 for line in lines if line.startswith("vpc"))
    with pytest.raises(BenchError):
        pideck.Plan([1e-9], [128])
    with pytest.raises(BenchError):
        pideck.Plan([2e-9, 1e-9], [1, 2])


def test_ramp_readings_take_the_first_plus_one_and_the_dips_apart():
    codes = pideck.ramp_codes()
    truth = ideal()
    phases = np.array([truth[c] for c in codes])
    i31 = codes.index(32) + 1                       # 32 -> 31, then 31 -> 32
    phases[i31] += 0.3e-12
    phases[i31 + 1] -= 0.2e-12
    phases[-1] += 0.5e-12                           # the second 0 (after 127 again)
    by_code, again = pideck.ramp_readings(codes, phases)
    assert np.allclose(by_code, truth, atol=1e-18)
    assert [(c, round(x * 1e12, 6)) for _, c, x in again][:2] == [(31, 0.3), (32, -0.2)]
    assert again[-1][1] == 0 and again[-1][2] == pytest.approx(0.5e-12, abs=1e-18)
    assert len(again) == 8


def test_ramp_readings_refuse_garbled_or_short_input():
    codes = pideck.ramp_codes()
    phases = np.array([ideal()[c] for c in codes])
    with pytest.raises(BenchError):
        pideck.ramp_readings(codes[:100], phases[:100])           # codes 100.. never reached
    with pytest.raises(BenchError):
        pideck.ramp_readings(codes, phases[:-1])
    bad = phases.copy()
    bad[7] = np.nan
    with pytest.raises(BenchError):
        pideck.ramp_readings(codes, bad)


# ---------------------------------------------------------------- glitches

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
    """ck0's edges for codes held a register cycle each from t0 (phase = code x one code), 50 %
    duty; shift: {cycle index: extra delay of that cycle's falls and rises}."""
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
    # the same jump early in the ramp: the worst is found wherever it lies (windows from 20 ps
    # after each edge, so that the early cycle's first fall lies in its own)
    shift = {k: 3 * C for k in range(2, len(codes))}
    t, v = square(ramp_wave(codes, cycle, t0, shift), t0 + len(codes) * cycle + 0.1e-9)
    w = [(e + 20e-12, e + 20e-12 + cycle) for e in edges]
    g = pideck.count_glitches(t, v, VDD, w, codes, t0, w[-1][1], t_ref=50e-12)
    assert g.steps == 1 and g.worst_step_at == 2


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


# ---------------------------------------------------------------- the bench's readings

def synthetic_chain(codes, t0=1.2e-9, base=30e-12, mid_extra=0.2e-12, drop=None):
    """Waves of the chain for a plan of `codes` on ckr from t0: ckr's rises where predicted (or one
    dropped), ck0's phase base + code x C from 60 ps after each rise, mid_extra later from there to
    0.7 ns after it. Returns (plan, t, waves)."""
    pi = load("pi")
    plan = pideck.Plan(pideck.predict_rises(t0, codes), codes, lead=pi.LEAD)
    rises = np.array(plan.edges)
    t_end = rises[-1] + CYC + 0.2e-9
    t = np.arange(0.0, t_end, 0.5e-12)

    def phase_at(x):
        k = np.nonzero(rises + 60e-12 <= x)[0]
        if k.size == 0:
            return base
        k = k[-1]
        extra = mid_extra if x < rises[k] + 0.7e-9 else 0.0
        return base + codes[k] * C + extra

    ck0 = pulses_wave(t, ck0_from(t_end, phase_at))
    kept = [r for i, r in enumerate(rises) if i != drop]
    ckr = pulses_wave(t, [(r - CYC, r - CYC / 2) for r in [rises[0]]] + [(r, r + CYC / 2) for r in kept])
    iq = np.sin(2 * np.pi * (t - 50e-12) / P)
    return plan, t, {"v(ck0)": ck0, "v(ckip,ckin)": iq, "v(pickr)": ckr}


def test_read_gives_each_code_its_phase_and_the_mid_cycle_reading():
    pi = load("pi")
    plan, t, d = synthetic_chain([1, 2, 1, 2, 3])
    rises, phase, mid, reset = pi.read(t, d, VDD, plan)
    assert np.allclose(rises, plan.edges, atol=0.05e-12, rtol=0)
    assert np.allclose(phase, 30e-12 + np.array(plan.codes) * C, atol=0.05e-12, rtol=0)
    assert np.allclose(pideck.wrap(mid - phase), 0.2e-12, atol=0.05e-12, rtol=0)   # later mid-cycle, not earlier
    assert reset == pytest.approx(30e-12, abs=0.05e-12)


def test_read_refuses_a_missing_ckr_rise():
    pi = load("pi")
    plan, t, d = synthetic_chain([1, 2, 3], drop=1)
    with pytest.raises(BenchError):
        pi.read(t, d, VDD, plan)


def test_hold_settle_is_the_reading_less_the_hold():
    pi = load("pi")
    t_step = 2e-9
    falls = 50e-12 + np.arange(0, 200) * P + 40e-12              # 40 ps phase throughout
    settle, curve = pi.hold_settle(falls, t_step, 40.25e-12, 50e-12)
    assert settle == pytest.approx(0.25e-12, abs=1e-16)          # read late: positive
    assert [d for d, _ in curve] == list(pi.CURVE) and all(abs(x) < 1e-16 for _, x in curve)
    with pytest.raises(BenchError):                              # no hold to read
        pi.hold_settle(falls[falls < t_step + 10e-9], t_step, 40.25e-12, 50e-12)


def test_tstep_of_known_answer_and_worst_either_end():
    pi = load("pi")
    fine = np.array([10e-12, 11e-12, 12e-12, 13e-12])
    diff, worst, step = pi.tstep_of(fine + np.array([0.3e-12, 0.1e-12, 0.1e-12, 0.1e-12]), fine)
    assert worst == pytest.approx(0.3e-12) and step == pytest.approx(-0.2e-12)
    diff, worst, step = pi.tstep_of(fine + np.array([0.1e-12, 0.1e-12, 0.1e-12, -0.3e-12]), fine)
    assert worst == pytest.approx(-0.3e-12) and step == pytest.approx(-0.4e-12)
    with pytest.raises(BenchError):
        pi.tstep_of(fine[:3], fine)


def test_ramp_plan_every_corner_and_the_slow_hold():
    pi = load("pi")
    plan = pi.ramp_plan(2.3e-9, False)
    assert plan.codes == pideck.ramp_codes() and plan.lead == pi.LEAD
    assert plan.edges[0] == pytest.approx(2.3e-9) and plan.tstop > plan.edges[-1] + CYC
    slow = pi.ramp_plan(2.3e-9, True)
    assert len(slow.codes) == len(plan.codes) + pi.HOLD_CYCLES
    short = pi.ramp_plan(2.3e-9, True, pi.STRETCH_EDGES)
    assert short.codes == [1, 2, 3, 4, 5, 6, 7, 8, 8] and short.edges == slow.edges[:9]
    # the hold is read before the pins move again, and within the ramp's deck
    k = slow.codes.index(pi.HOLD_CODE)
    assert slow.edges[k] + pi.HOLD_READ[1] <= slow.edges[k + pi.HOLD_CYCLES + 1] - pi.LEAD
    assert pi.HOLD_READ[1] - pi.HOLD_READ[0] == pytest.approx(1e-9)


# ---------------------------------------------------------------- skew: the clocks of each seed

def clocks_waves(duty0=0.47, spacing=60e-12, t_end=3e-9, odd=None):
    t = np.arange(0, t_end, 0.25e-12)
    first = [(50e-12 + m * P, 50e-12 + m * P + duty0 * P) for m in range(int(t_end / P) - 1)]
    if odd is not None:                    # one cycle's high time changed: (index, duty)
        k, dk = odd
        first[k] = (first[k][0], first[k][0] + dk * P)
    ck0 = pulses_wave(t, first)
    ck180 = pulses_wave(t, [(f + spacing - P / 2, f + spacing) for _, f in first])    # 50 %, `spacing` after ck0's fall
    return t, ck0, ck180


def test_seed_clocks_known_duty_and_spacing():
    t, ck0, ck180 = clocks_waves(0.47, 60e-12)
    d0, d180, sp = pideck.seed_clocks(t, ck0, ck180, VDD / 2, 1.0e-9, 2.0e-9)
    assert d0 == pytest.approx(47.0, abs=0.01) and d180 == pytest.approx(50.0, abs=0.01)
    assert sp == pytest.approx(60e-12, abs=0.02e-12)


def test_seed_clocks_take_the_cycle_farthest_from_half_either_end():
    for k in (9, 14):                      # an odd cycle early or late in the window
        t, ck0, ck180 = clocks_waves(0.50, 62.5e-12, odd=(k, 0.455))
        d0, _, _ = pideck.seed_clocks(t, ck0, ck180, VDD / 2, 1.0e-9, 2.0e-9)
        assert d0 == pytest.approx(45.5, abs=0.01)


def test_seed_clocks_refuse_a_stopped_clock():
    t, ck0, _ = clocks_waves()
    with pytest.raises(ValueError):
        pideck.seed_clocks(t, ck0, np.zeros_like(t), VDD / 2, 1.0e-9, 2.0e-9)
    with pytest.raises(ValueError):
        pideck.seed_clocks(t, ck0, np.full_like(t, np.nan), VDD / 2, 1.0e-9, 2.0e-9)
    # a clock that skips a cycle: one cycle of two periods, its duty no reading
    t, ck0, ck180 = clocks_waves()
    first = [(50e-12 + m * P, 50e-12 + m * P + 0.5 * P) for m in range(22) if m != 12]
    with pytest.raises(ValueError, match="irregularly"):
        pideck.seed_clocks(t, pulses_wave(t, first), ck180, VDD / 2, 1.0e-9, 2.0e-9)


def test_duty_error_worst_of_both_clocks_either_order():
    pi = load("pi")
    a = {1: (49.0, 50.5, 62e-12), 2: (50.2, 53.1, 60e-12), 3: "ck0 duty: fewer than two rises"}
    assert pi.duty_error(a) == (pytest.approx(3.1), 2, 2)
    b = {1: (46.0, 50.5, 62e-12), 2: (50.2, 53.1, 60e-12)}
    assert pi.duty_error(b) == (pytest.approx(-4.0), 1, 2)
    assert pi.duty_error({4: "stopped"}) == (None, None, 0)
    with pytest.raises(BenchError):
        pi.duty_error({1: (49.0, np.nan, 62e-12)})


def test_skew_table_lists_every_seed_and_why(tmp_path):
    pi = load("pi")
    rec = {"skews": {1: 1.5e-12}, "skew_dead": {2: "skew: ck0 fell 3 times"},
           "clocks": {1: (49.0, 51.0, 62.4e-12), 2: "ck0 duty: fewer than two rises"}}
    rows = {s: (cells, why) for s, cells, why in pi.skew_table(rec)}
    assert len(rows) == len(pi.SEEDS)
    assert rows[1] == (["1.500", "49.000", "51.000", "62.400"], "")
    assert rows[2][0] == ["", "", "", ""] and "fell 3 times" in rows[2][1] and "two rises" in rows[2][1]
    pi.print_skew(rec, tmp_path)
    lines = (tmp_path / "pi_skew.csv").read_text().splitlines()
    assert lines[0] == "seed,skew_ps,ck0_duty_pct,ck180_duty_pct,ck180_fall_ps,note" and len(lines) == 33
    assert lines[1] == "1,1.500,49.000,51.000,62.400,"


# ---------------------------------------------------------------- T/H sampling instants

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


# ---------------------------------------------------------------- the plot's table

def test_plot_reads_the_codes_table(tmp_path):
    plot = load("plot_pi")
    codes, phase, inl = plot.read_codes(CASES / "pi_codes_ideal.csv")
    assert len(codes) == 128 and np.allclose(inl, 0)
    for name in ("pi_codes_garbled.csv", "pi_codes_short.csv"):
        with pytest.raises(ValueError):
            plot.read_codes(CASES / name)
    with pytest.raises(ValueError):
        plot.read_codes(tmp_path / "none.csv")
