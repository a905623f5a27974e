import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import run_table  # noqa: E402


def bench(root, bench, where, text, name="command.log"):
    folder = root / bench / where
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_known_table(tmp_path):
    spec = tmp_path / "spec"
    bench(spec, "lane", "tt", "inner_eye_mv = 265\ncpu_s = 1594.0\n")
    bench(spec, "lane", "ss", "cpu_s = 1633.0\n")
    bench(spec, "dfeloop", "tt", "slack_ps = 93\ncpu_s = 134.5\n", name="post.log")
    bench(tmp_path / "faults" / "f1" / "run" / "spec", "rl", "ss", "cpu_s = 0.04\n")
    rows = run_table.collect(tmp_path)
    assert ("run", "lane", "tt", 1594.0) in rows and ("run", "lane", "ss", 1633.0) in rows
    assert ("run", "dfeloop", "tt", 134.5) in rows
    assert ("fault f1", "rl", "ss", 0.04) in rows
    text = run_table.markdown(rows)
    assert "| run | lane | 3,227 |" in text          # both corners summed, not one of them
    assert "Total: 3,362 CPU s" in text


def test_missing_cpu_fails(tmp_path):
    bench(tmp_path / "spec", "lane", "tt", "inner_eye_mv = 265\n")
    with pytest.raises(ValueError, match="0 cpu_s lines"):
        run_table.collect(tmp_path)


def test_two_cpu_lines_fail(tmp_path):
    bench(tmp_path / "spec", "lane", "tt", "cpu_s = 1\ncpu_s = 2\n")
    with pytest.raises(ValueError, match="2 cpu_s lines"):
        run_table.collect(tmp_path)


def test_garbled_cpu_fails(tmp_path):
    bench(tmp_path / "spec", "lane", "tt", "cpu_s = nan\n")
    with pytest.raises(ValueError, match="not a number"):
        run_table.collect(tmp_path)


def test_missing_folder_fails(tmp_path):
    assert run_table.main([str(tmp_path / "nothing")]) == 1


def test_a_command_fault_counts_its_patched_and_clean_runs(tmp_path):
    bench(tmp_path / "spec", "flow", "tt", "cpu_s = 9000\n")
    (tmp_path / "faults" / "hold").mkdir(parents=True)
    (tmp_path / "faults" / "hold" / "command.log").write_text("cts_hold_slack_fast_ps = -52.95\ncpu_s = 274\nflow: caught\n")
    (tmp_path / "faults" / "clean-0a1b2c3d.log").write_text("cpu_s = 302\n")
    rows = run_table.collect(tmp_path)
    assert ("fault hold", "command", "patched copy", 274.0) in rows
    assert ("fault commands", "command", "clean copy (clean-0a1b2c3d)", 302.0) in rows
    assert "Total: 9,576 CPU s" in run_table.markdown(rows)


def test_a_command_fault_without_cpu_fails(tmp_path):
    bench(tmp_path / "spec", "flow", "tt", "cpu_s = 9000\n")
    (tmp_path / "faults" / "hold").mkdir(parents=True)
    (tmp_path / "faults" / "hold" / "command.log").write_text("flow: crashed\n")
    with pytest.raises(ValueError, match="0 cpu_s lines"):
        run_table.collect(tmp_path)
