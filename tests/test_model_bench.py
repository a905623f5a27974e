"""The model bench (benches/model.py): its measurements on traces with known answers, and its
refusal of a training run on the too-lossy channel (DR-5: no training time; its count of start
phases that locked is 0), run on the logic bench's committed
parameters (Verilator, about a minute)."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from rx16.prbs import prbs7  # noqa: E402


def trace(times, pcs, code_u=None):
    pcs = np.asarray(pcs, dtype=float)
    return {"t": np.asarray(times, dtype=float), "pc": pcs % 128,
            "code_u": np.asarray(code_u if code_u is not None else pcs, dtype=float)}


def test_drift_known_answer_and_sign():
    t = np.arange(5000) * 1e-9
    later = trace(t, np.where(t < 1.5e-6, 126, 1))      # 126 -> 1 across the wrap: 3 codes later
    assert model.drift(later, 0.0) == pytest.approx(3.0, abs=1e-6)
    earlier = trace(t, np.where(t < 1.5e-6, 1, 126))
    assert model.drift(earlier, 0.0) == pytest.approx(-3.0, abs=1e-6)
    assert model.drift(later, 2e-6) == pytest.approx(0.0, abs=1e-6)    # from 2 us it stands still
    with pytest.raises(ValueError):
        model.drift(later, 3.5e-6)                        # less than two windows left


def test_adapted_known_answer_both_signs():
    dac = {"codes": [0, 256, 511], "v": [-0.384, 0.0, 0.3825]}          # 1.5 mV a code, linear
    dlev, h1 = model.adapted(dac, {"ee": 256 + 100 + 20, "dlev": 100, "h1": 20})
    assert (dlev, h1) == (pytest.approx(0.150), pytest.approx(0.030))
    dlev, h1 = model.adapted(dac, {"ee": 256 + 100 - 20, "dlev": 100, "h1": -20})
    assert (dlev, h1) == (pytest.approx(0.150), pytest.approx(-0.030))
    # a table twice as steep gives twice the volts
    steep = {"codes": [0, 256, 511], "v": [-0.768, 0.0, 0.765]}
    assert model.adapted(steep, {"ee": 376, "dlev": 100, "h1": 20})[0] == pytest.approx(0.300)


def test_code_travel_signed():
    t = np.arange(100) * 1e-9
    assert model.code_travel(trace(t, np.arange(100), np.arange(100) * 4), 10e-9) == pytest.approx(356)
    assert model.code_travel(trace(t, np.arange(100), -np.arange(100) * 4), 10e-9) == pytest.approx(-356)
    with pytest.raises(ValueError):
        model.code_travel(trace(t, np.arange(100)), 1.0)


def test_received_errors_counts_after_the_start(tmp_path):
    bits = (prbs7(127) * 4)[:384]
    words = [bits[i:i + 8] for i in range(0, 384, 8)]
    words[40][3] ^= 1                                  # one error, in the counted part
    words[2][0] ^= 1                                   # one before it, not counted
    rows = [f"{(k + 1) * 1e-9:.6e} {''.join(str(b) for b in reversed(w))} 00000000" for k, w in enumerate(words)]
    (tmp_path / "words.txt").write_text("\n".join(rows) + "\n")
    errors, bits_counted = model.received_errors(tmp_path, 10.5e-9)
    assert (errors, bits_counted) == (1, 8 * (48 - 10))


@pytest.mark.skipif(not (ROOT / "model" / "rx16_params_tt.svh").is_file(), reason="no parameter file")
def test_the_bench_refuses_the_too_lossy_channel(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), "--lossy", "--params",
                           str(ROOT / "model" / "rx16_params_tt.svh"), "--dir", str(tmp_path)],
                          capture_output=True, text=True, timeout=600)
    # refused: no training time, and the count of start phases that locked fails its row
    assert done.returncode == 0, done.stderr
    assert "flagged" in done.stdout
    assert "train_time_us" not in done.stdout
    assert "start_phases_locked = 0" in done.stdout.splitlines()
