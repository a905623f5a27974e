"""benches/cpu_time.py: the deck benches' cpu_s from ngspice's own closing line."""
import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("cpu_time", Path(__file__).resolve().parent.parent / "benches" / "cpu_time.py")
cpu_time = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_time)

# The closing lines of an ngspice 45 batch run, as a deck bench's run.log ends.
TAIL = """
 290	8.0000000000e+09	-2.200865924e+01

Total analysis time (seconds) = {t}

Total elapsed time (seconds) = 0.267 

Total DRAM available = 24103.855 MB.
"""


def test_reads_the_analysis_time_not_the_elapsed_time():
    assert cpu_time.analysis_cpu_s(TAIL.format(t="0.257599")) == pytest.approx(0.257599)
    assert cpu_time.analysis_cpu_s(TAIL.format(t="12.5")) == pytest.approx(12.5)   # not 0.267, not 1.25


def test_missing_or_garbled_line_fails():
    with pytest.raises(ValueError):
        cpu_time.analysis_cpu_s("Total elapsed time (seconds) = 0.267\n")
    with pytest.raises(ValueError):
        cpu_time.analysis_cpu_s(TAIL.format(t="abc"))
    with pytest.raises(ValueError):
        cpu_time.analysis_cpu_s(TAIL.format(t="-1"))
    with pytest.raises(ValueError):
        cpu_time.analysis_cpu_s(TAIL.format(t="1") + TAIL.format(t="2"))
    with pytest.raises(ValueError):
        cpu_time.analysis_cpu_s("")


def test_main_prints_the_figure_and_fails_without_a_log(tmp_path, capsys, monkeypatch):
    log = tmp_path / "run.log"
    log.write_text(TAIL.format(t="3.25"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cpu_time.main([]) == 0
    assert capsys.readouterr().out.strip() == "cpu_s = 3.250"
    assert cpu_time.main([str(tmp_path / "none.log")]) == 1
    assert capsys.readouterr().out == ""
    monkeypatch.delenv("SIGNOFF_DIR")
    assert cpu_time.main([]) == 1
