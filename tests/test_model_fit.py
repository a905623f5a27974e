"""Times here are in seconds: every comparison of one states abs (pytest.approx's default 1e-12
would pass any of them).

The model's equations in Python (rx16/model_fit.py) and the model bench's record readers
(benches/model_eye.py, benches/model_params.py): known answers, and garbled or missing input."""
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from rx16 import channel, model_fit as mf  # noqa: E402
import model_eye  # noqa: E402
from rx16 import charz, decks  # noqa: E402

UI = 62.5e-12
PERIOD = 125e-12


@pytest.mark.parametrize("tau", [2.2e-9, 4.4e-9])
def test_dac_tau_known_answer(tau):
    t = np.linspace(0, 16e-9, 4000)
    got, amp = mf.dac_tau(t, 0.14 * (1 - np.exp(-t / tau)))
    assert got == pytest.approx(tau, rel=1e-3, abs=0)
    assert amp == pytest.approx(0.14, rel=1e-3)


def test_dac_tau_refuses_short_flat_or_garbled_records():
    t = np.linspace(0, 4e-9, 400)
    with pytest.raises(ValueError, match="shorter"):
        mf.dac_tau(t, 0.14 * (1 - np.exp(-t / 3e-9)))
    with pytest.raises(ValueError, match="did not move"):
        mf.dac_tau(t, np.zeros_like(t))
    bad = 0.14 * (1 - np.exp(-t / 1e-9))
    bad[10] = np.nan
    with pytest.raises(ValueError):
        mf.dac_tau(t, bad)
    with pytest.raises(ValueError):
        mf.dac_tau(t[:10], bad[:5])


def test_pi_table_unwraps_over_the_period():
    """A table whose phases pass the period's end (100 ps at code 0, 6.25 ps at 32): unwrapped to
    rise, code 128 one period after code 0, and 127 -> 128 (= 0 of the next turn) is one code."""
    table = {"0": 100e-12, "32": 6.25e-12, "64": 37.5e-12, "96": 68.75e-12}
    codes, phases = mf.pi_phases(table)
    assert codes == [0, 32, 64, 96, 128]
    assert phases == pytest.approx([100e-12, 131.25e-12, 162.5e-12, 193.75e-12, 225e-12], abs=1e-18)
    step = PERIOD / 128
    assert mf.pi_phase(codes, phases, 128) - mf.pi_phase(codes, phases, 127) == pytest.approx(step, abs=1e-18)
    assert mf.pi_phase(codes, phases, -1) == pytest.approx(mf.pi_phase(codes, phases, 127) - PERIOD, abs=1e-18)
    assert mf.pi_phase(codes, phases, 300) - mf.pi_phase(codes, phases, 44) == pytest.approx(2 * PERIOD, abs=1e-18)


def test_pi_table_of_code_0_alone_is_the_line():
    """Code 0 alone (the model's characterisation measures no other): one period over 128 codes,
    so code 32 lies a quarter period after code 0 and a code is PERIOD / 128, not twice that."""
    codes, phases = mf.pi_phases({"0": 100e-12})
    assert codes == [0, 128]
    assert mf.pi_phase(codes, phases, 32) == pytest.approx(100e-12 + PERIOD / 4, abs=1e-18)
    assert mf.pi_phase(codes, phases, 1) - mf.pi_phase(codes, phases, 0) == pytest.approx(PERIOD / 128, abs=1e-18)


def test_pi_table_refuses_garbled_tables():
    with pytest.raises(ValueError):
        mf.pi_phases({"32": 1e-12, "64": 2e-12})          # no code 0
    with pytest.raises(ValueError):
        mf.pi_phases({})
    with pytest.raises(ValueError):
        mf.pi_phases({"0": 1e-12, "64": float("nan")})
    with pytest.raises(ValueError):
        mf.pi_phases({"0": 1e-12, "200": 2e-12})


def test_lossless_channel_known_answer():
    """A ladder with no loss: half the open-circuit level at the far end (50 ohm into 50 ohm), so
    the pulse's area is half a UI; it arrives one ladder delay plus the T line's later, one UI
    wide (its edges ring a little on the ladder's cut-off and the 150 fF at the source)."""
    lad = channel.Ladder(0.0, np.zeros(6), np.zeros(6))
    t, p = mf.channel_pulse(lad)
    assert np.sum(p) * (t[1] - t[0]) == pytest.approx(0.5 * UI, rel=5e-3, abs=0)
    from rx16 import wave
    half = np.concatenate([wave.crossings(t, p, 0.25, "rise")[:1], wave.crossings(t, p, 0.25, "fall")[-1:]])
    delay = channel.TD_LADDER + channel.TD_TLINE + 25.0 * 150e-15   # and the source's 25 ohm x 150 fF
    assert half[0] == pytest.approx(delay, abs=3e-12)           # the ladder's sections add about 2 ps at the edge
    assert half[-1] - half[0] == pytest.approx(UI, abs=1.5e-12)


def test_th_cursors_known_answer():
    """A T/H of a vanishing pole samples its input; beta adds its share of the sample before."""
    t = np.arange(0, 2e-9, 0.5e-12)
    u = np.exp(-((t - 1e-9) / 40e-12) ** 2)
    th = {"tau": 0.05e-12, "t_ap": 0.0, "g": 1.0, "beta": 0.0}
    got = mf.th_cursors(t, u, 1e-9, th, taps=(-1, 2))
    want = np.exp(-((np.arange(-1, 3) * UI) / 40e-12) ** 2)
    assert got == pytest.approx(want, abs=1e-3)
    th["beta"] = 0.1
    got = mf.th_cursors(t, u, 1e-9, th, taps=(-1, 2))
    assert got[2] == pytest.approx(want[2] + 0.1 * got[1], abs=1e-3)
    th["beta"], th["t_ap"] = 0.0, 10e-12                   # the aperture moves the instant later
    got = mf.th_cursors(t, u, 1e-9, th, taps=(-1, 2))
    assert got[1] == pytest.approx(np.exp(-(10e-12 / 40e-12) ** 2), abs=1e-3)


def test_fit_th_recovers_known_parameters():
    t = np.arange(0, 2.5e-9, DT4 := 62.5e-12 / 128)
    u = 0.16 * np.exp(-((t - 1.2e-9) / 30e-12) ** 2) + 0.02 * np.exp(-((t - 1.3e-9) / 60e-12) ** 2)
    true = {"tau": 4e-12, "t_ap": -2e-12, "g": 1.02, "beta": 0.05}
    taus = np.linspace(1.17e-9, 1.25e-9, 6)
    cursors = np.array([mf.th_cursors(t, u, ts, true) for ts in taus])
    got = mf.fit_th(t, u, taus, cursors, 1.21e-9)
    assert got["tau"] == pytest.approx(4e-12, rel=0.05, abs=0)
    assert got["t_ap"] == pytest.approx(-2e-12, abs=0.2e-12)
    assert got["g"] == pytest.approx(1.02, rel=0.01)
    assert got["beta"] == pytest.approx(0.05, abs=0.005)
    with pytest.raises(ValueError):
        mf.fit_th(t, u, taus, cursors[:, :5], 1.21e-9)


def test_ctle_poles_sum_to_the_pole_zero_form():
    c = {"k": 0.9, "fz": 3e9, "fp": 10e9, "f0": 20e9, "q": 1.5, "td": 0.0}
    poles, residues = mf.ctle_poles(c)
    assert np.sum(np.abs(poles.imag) > 0) == 2                      # a conjugate pair and a real pole
    assert np.min(np.abs(poles)) == pytest.approx(2 * np.pi * 10e9, rel=1e-9, abs=0)
    f = np.array([0.0, 1e9, 8e9, 20e9])
    s = 2j * np.pi * f
    summed = sum(r / (s - p) for p, r in zip(poles, residues))
    assert summed == pytest.approx(mf.ctle_h(f, c), rel=1e-9, abs=0)
    assert summed[0].real == pytest.approx(0.9, rel=1e-9, abs=0)     # DC gain k
    with pytest.raises(ValueError):
        mf.ctle_poles({**c, "q": -1.0})                              # right half plane


def test_worst_step_either_order():
    """The largest departure from one LSB between adjacent codes, wherever it lies in the table."""
    codes = [0, 255, 256, 257, 512]
    v = [-0.256, -0.001, 0.0, 0.003, 0.256]               # 256 -> 257 is 3 mV: 2 LSB off
    assert mf.worst_step(codes, v) == pytest.approx(2.0, abs=1e-9)
    v = [-0.256, -0.003, 0.0, 0.001, 0.256]               # now 255 -> 256
    assert mf.worst_step(codes, v) == pytest.approx(2.0, abs=1e-9)
    assert mf.worst_step([0, 256, 512], [-0.256, 0.0, 0.256]) == 0.0


def test_svh_refuses_missing_parameters():
    with pytest.raises(ValueError):
        mf.svh({"corner": "tt", "dt": 1e-12})
    with pytest.raises(ValueError):
        mf.fit_all({}, {"corner": "tt", "pk": 0})


def test_load_raw_refuses_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        charz.load_raw(tmp_path)
    (tmp_path / "raw.json").write_text("{ not json")
    np.savez(tmp_path / "raw.npz", a=np.zeros(3))
    with pytest.raises(ValueError):
        charz.load_raw(tmp_path)


def test_eye_from_samples_known_answer():
    """Samples 0.1 (2b - 1) + 0.02 (2b_prev - 1) + 0.005: inner eye 0.2 V for each previous bit."""
    from rx16.prbs import prbs7
    bits = prbs7(143)
    b = 2 * np.array(bits) - 1.0
    v = 0.1 * b + 0.02 * np.concatenate([[-1.0], b[:-1]]) + 0.005
    t = 1e-10 + np.arange(len(bits)) * UI
    eye, cur = model_eye.eye_from_samples(t + 1e-12, v, bits, 1e-10)
    assert eye == pytest.approx(0.2, abs=1e-9)
    assert cur["h0"] == pytest.approx(0.1, abs=1e-9) and cur["h1"] == pytest.approx(0.02, abs=1e-9)
    one = next(k for k in range(40, 143) if bits[k] == 1)
    v2 = v.copy()
    v2[one] -= 0.05                                       # one low 1 closes it by 50 mV
    eye2, _ = model_eye.eye_from_samples(t + 1e-12, v2, bits, 1e-10)
    assert eye2 == pytest.approx(0.15, abs=1e-9)


def test_read_samples_refuses_garbled_or_short(tmp_path):
    path = tmp_path / "samples.txt"
    path.write_text("0 1e-10 0.1\n1 2e-10 0.1\n")
    with pytest.raises(model_eye.ModelError):
        model_eye.read_samples(path)                      # no end mark
    rows = "".join(f"{k % 2} {k * 1e-10:.3e} 0.1\n" for k in range(1, 12))
    path.write_text(rows + "0 x\n# end 2e-9\n")
    with pytest.raises(model_eye.ModelError):
        model_eye.read_samples(path)
    path.write_text(rows.replace("0 2.000e-10", "1 2.000e-10") + "# end 2e-9\n")
    with pytest.raises(model_eye.ModelError):
        model_eye.read_samples(path)                      # two holds of one T/H in a row
    path.write_text(rows + "# end 2e-9\n")
    side, t, v = model_eye.read_samples(path)
    assert len(t) == 11


def test_codes_from_lane_refuses_missing(tmp_path):
    path = tmp_path / "lane.json"
    path.write_text(json.dumps({"pc": 3, "pk": 0}))
    with pytest.raises(model_eye.ModelError):
        model_eye.codes_from_lane(path)


@pytest.mark.parametrize("a_true", [-5.5e-12, 3e-12])
def test_aperture_known_answer(a_true):
    """Held values of a T/H of gain 1.04 with a 2 mV pedestal, sampling a_true after each clock
    fall, on the bench's ramp up and down: the sampling instant and the gain come back, and a
    later instant reads later (not swapped)."""
    t0, tp, t1 = charz.AP_RAMP
    k = charz.AP_RAMP_V / (tp - t0)
    v0 = -charz.AP_RAMP_V / 2

    def ramp(x):
        return np.where(x < tp, v0 + k * (x - t0), v0 + k * (t1 - x))

    falls = np.arange(t0 + 0.05e-9, t1, PERIOD)
    t = np.arange(0, t1 + 0.1e-9, 0.5e-12)
    held = np.zeros_like(t)
    for f in falls:                                       # each held value from its fall on
        held[t >= f] = 1.04 * ramp(f + a_true) + 2e-3
    a, g = charz.aperture(t, held, falls)
    assert a == pytest.approx(a_true, abs=0.05e-12)
    assert g == pytest.approx(1.04, abs=1e-3)


def test_aperture_refuses_too_few_falls():
    t = np.arange(0, 4.0e-9, 0.5e-12)
    up, down = charz.AP_UP, charz.AP_DOWN
    falls = np.array([up[0] + 0.05e-9, up[0] + 0.05e-9 + PERIOD, down[0] + 0.05e-9])   # two on the rise
    with pytest.raises(decks.BenchError, match="fewer than three"):
        charz.aperture(t, np.zeros_like(t), falls)


def test_dac_from_ladder_maps_through_the_two_bisected_codes():
    """A ladder linear in the code at 1.5 mV a code, thresholds bisected at 192 and 320 with a
    gain of 0.9 and 2 mV of offset: every code's threshold on that line (a slope of 1.35 mV, not
    the ladder's 1.5 and not its sign swapped)."""
    codes = [64, 192, 256, 320, 448]
    ladder = [(c - 256) * 1.5e-3 for c in codes]
    bisected = {192: 0.9 * ladder[1] + 2e-3, 320: 0.9 * ladder[3] + 2e-3}
    got = charz.dac_from_ladder(codes, ladder, bisected)
    assert got == pytest.approx([(c - 256) * 1.35e-3 + 2e-3 for c in codes], abs=1e-9)
    with pytest.raises(ValueError):
        charz.dac_from_ladder(codes, ladder[:-1], bisected)
    with pytest.raises(ValueError):
        charz.dac_from_ladder(codes, ladder, {192: 0.1, 100: 0.2})
    with pytest.raises(ValueError):
        charz.dac_from_ladder(codes, [0.0] * 5, bisected)
