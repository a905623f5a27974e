"""The real-number model's blocks against known answers (Verilator, hand-written parameters in
tests/cases/model_params_unit.svh). Verilator missing fails these tests: the model cannot run."""
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_eye  # noqa: E402
from rx16 import model_run  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
DT = 62.5e-12 / 32
UI = 62.5e-12


@pytest.fixture(scope="module")
def units(tmp_path_factory):
    """Build and run the unit bench once; returns its printed lines split into fields."""
    folder = tmp_path_factory.mktemp("model_units")
    shutil.copy(CASES / "model_params_unit.svh", folder / "rx16_params.svh")
    binary = model_eye.build(folder, folder, top="tb_model_units", top_file=CASES / "tb_model_units.sv")
    out = model_eye.run(binary, folder, [])
    return [line.split() for line in out.splitlines() if line.split() and line.split()[0] in ("th", "ck0", "dac")]


def pole_response(t, tau, t_on, t_off, t_ramp):
    """A one-pole response to a unit pulse whose edges are linear ramps of t_ramp ending at t_on
    and t_off (the model's input between grid points), by fine numerical integration."""
    ts = np.linspace(t_on - 10 * tau - t_ramp, t, 200001)
    u = np.clip((ts - (t_on - t_ramp)) / t_ramp, 0, 1) - np.clip((ts - (t_off - t_ramp)) / t_ramp, 0, 1)
    h = ts[1] - ts[0]
    kernel = np.exp(-(t - ts) / tau) / tau
    return float(np.sum(u * kernel) * h)


def test_th_unit_pulse_gives_its_pole(units):
    """A unit pulse (one UI, on the model's grid) with no channel: the first hold, one time
    constant after the pulse starts, is the pole's response there (about 1 - 1/e), the next one
    (the other T/H, one UI later) the pole's decay after the pulse (about 1/e)."""
    rows = [(int(r[1]), float(r[2]), float(r[3])) for r in units if r[0] == "th"]
    t1 = 400 * DT
    after = [r for r in rows if r[1] > t1]
    assert len(after) >= 3
    (s0, h0, v0), (s1, h1, v1), (_, h2, v2) = after[:3]
    assert s0 != s1
    assert h0 == pytest.approx(t1 + 5e-12, abs=1e-15)
    tau = 5e-12
    want0 = pole_response(h0, tau, t1, t1 + UI, DT)
    want1 = pole_response(h1, tau, t1, t1 + UI, DT)
    assert v0 == pytest.approx(want0, abs=2e-3)
    assert v1 == pytest.approx(want1, abs=2e-3)
    assert 0.55 < v0 < 0.70 and 0.30 < v1 < 0.45      # near 1 - 1/e and 1/e: not a pole of 2 tau or tau/2
    assert abs(v2) < 1e-3                              # the first T/H's cap forgets in a UI
    before = [r for r in rows if r[1] <= t1]
    assert before and all(abs(r[2]) < 1e-12 for r in before)


def test_pi_code_wrap_moves_one_code(units):
    """pc 125 -> 126 -> 127 -> 0 -> 1, one code a clk1g cycle: each step moves ck0's fall one code
    later (125 ps / 128), the 127 -> 0 step too (LR-8), and the unwrapped code runs on to 129."""
    rows = [(float(r[1]), int(r[2])) for r in units if r[0] == "ck0"][1:]   # the first: before the pins are taken
    assert rows[0][1] == 125
    times = np.array([r[0] for r in rows])
    codes = [r[1] for r in rows]
    step = 125e-12 / 128
    gaps = np.diff(times) - 2 * UI
    changed = [i for i in range(1, len(codes)) if codes[i] != codes[i - 1]]
    assert [codes[i] for i in changed] == [126, 127, 128, 129]
    for i in changed:
        assert gaps[i - 1] == pytest.approx(step, abs=1e-15)
    others = [g for i, g in enumerate(gaps) if i + 1 not in changed]
    assert np.max(np.abs(others)) < 1e-15


def test_dac_settles_to_one_minus_1_over_e_in_one_tau(units):
    """The slicer's threshold after a code step 256 -> 352 (96 codes of 1.5 mV): 1 - 1/e of the
    step one DAC time constant (2 ns) later."""
    (row,) = [r for r in units if r[0] == "dac"]
    elapsed, v = float(row[1]), float(row[2])
    want = 96 * 0.0015 * (1 - np.exp(-(elapsed - DT) / 2e-9))
    assert v == pytest.approx(want, rel=5e-3)
    assert v == pytest.approx(96 * 0.0015 * (1 - np.exp(-1)), rel=2e-2)


def test_build_fails_without_verilator(tmp_path, monkeypatch):
    shutil.copy(CASES / "model_params_unit.svh", tmp_path / "rx16_params.svh")
    monkeypatch.setattr(model_run.shutil, "which", lambda name: None)
    with pytest.raises(model_eye.ModelError, match="verilator"):
        model_eye.build(tmp_path, tmp_path)


def test_build_fails_without_parameters(tmp_path):
    with pytest.raises(model_eye.ModelError, match="parameter file"):
        model_eye.build(tmp_path, tmp_path)


def test_build_fails_on_garbled_parameters(tmp_path):
    text = (CASES / "model_params_unit.svh").read_text()
    (tmp_path / "rx16_params.svh").write_text(text.replace("localparam real TH_TAU = 5.0e-12;", "localparam real TH_TAU = 5.0e-12"))
    with pytest.raises(model_eye.ModelError, match="did not build"):
        model_eye.build(tmp_path, tmp_path)


def test_build_fails_on_a_missing_parameter(tmp_path):
    text = (CASES / "model_params_unit.svh").read_text()
    (tmp_path / "rx16_params.svh").write_text("\n".join(l for l in text.splitlines() if "DAC_TAU" not in l))
    with pytest.raises(model_eye.ModelError, match="did not build"):
        model_eye.build(tmp_path, tmp_path)
