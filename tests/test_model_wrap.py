"""LR-8 in the model: the interpolator code wraps 127 -> 0 and the sample moves one code, not a
period back. The model (hand-written parameters: a flat UI-wide pulse for a channel) receives
PRBS7 from a transmitter 300 ppm slow while the bench ramps pc by +1 every 3.2552 ns (one code,
125 ps / 128, of the data's drift at 300 ppm) through three wraps: no bit slips. Without the ramp
the same run errs, so the check can fail."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_eye  # noqa: E402
from rx16 import measure  # noqa: E402
from rx16.prbs import prbs7  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
BITS = 20000
PPM = -300.0


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_wrap")
    shutil.copy(CASES / "model_params_unit.svh", folder / "rx16_params.svh")
    return model_eye.build(folder, folder)


def run(binary, folder, ramp_ns):
    bits = prbs7(BITS)
    (folder / "bits.mem").write_text("\n".join(str(b) for b in bits) + "\n")
    codes = ["+pc=14", "+pk=0"] + [f"+{name}=256" for name in model_eye.SLICERS]   # mid-pulse at code 14
    tstop = 0.1e-9 + BITS * 62.5e-12 * (1 - PPM * 1e-6) + 2.5e-9
    out = model_eye.run(binary, folder, codes + [f"+tstop={tstop:.6e}", f"+ppm={PPM}", f"+ramp_ns={ramp_ns}"])
    received = model_eye.words_bits(folder / "words.txt")
    errors, compared, _ = measure.compare_prbs(bits[16:], received, max_latency=80, min_bits=BITS - 100)
    return errors, compared, model_eye.final_code(out)


def test_code_wraps_with_no_slipped_bit(binary, tmp_path):
    errors, compared, code = run(binary, tmp_path, 3.2552)
    assert code > 14 + 2 * 128          # through 127 -> 0 at least twice (unwrapped)
    assert compared >= BITS - 100
    assert errors == 0


def test_without_the_ramp_the_drift_errs(binary, tmp_path):
    errors, compared, code = run(binary, tmp_path, 0.0)
    assert code == 14
    assert errors > compared // 10
