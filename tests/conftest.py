"""Fixtures shared by the tests of the lane's measurement code."""
import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def waves(tmp_path_factory):
    """The folder where ngspice has run tests/cases/rc_waves.cir (waveforms are made, not stored)."""
    folder = tmp_path_factory.mktemp("rc_waves")
    shutil.copy(CASES / "rc_waves.cir", folder)
    done = subprocess.run(["ngspice", "-b", "rc_waves.cir"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder
