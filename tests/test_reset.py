"""benches/reset.py: the reset test's log reading, and the test itself on the logic and on its fault."""
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("reset", ROOT / "benches" / "reset.py")
reset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reset)


def test_reads_the_most_unknown_bits_at_any_check():
    assert reset.unknown_outputs((CASES / "reset_log_clean.txt").read_text()) == 0
    assert reset.unknown_outputs((CASES / "reset_log_x3.txt").read_text()) == 3       # not 0 at the last check
    assert reset.unknown_outputs((CASES / "reset_log_x3_last.txt").read_text()) == 3  # worst at the last check
    assert reset.unknown_outputs((CASES / "reset_log_x54.txt").read_text()) == 54     # not the sum, 108


@pytest.mark.parametrize("case", ["reset_log_missing_check.txt", "reset_log_unfinished.txt",
                                  "reset_log_garbled.txt", "reset_log_bits_differ.txt", "reset_log_over.txt"])
def test_garbled_or_short_log_fails(case):
    with pytest.raises(ValueError):
        reset.unknown_outputs((CASES / case).read_text())


def test_empty_log_fails():
    with pytest.raises(ValueError):
        reset.unknown_outputs("")


def run_bench(root, tmp_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    env = {"PATH": str(Path(shutil.which("iverilog")).parent) + ":/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    return subprocess.run([sys.executable, str(root / "benches" / "reset.py")], cwd=root, env=env,
                          capture_output=True, text=True)


def test_the_logic_resets_every_output(tmp_path):
    done = run_bench(ROOT, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "unknown_outputs = 0" in done.stdout.splitlines()


def test_the_unreset_register_fault_is_caught(tmp_path):
    need_patch = shutil.which("patch")
    if need_patch is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "copy"
    for part in ("rtl", "benches", "tests"):
        shutil.copytree(ROOT / part, copy / part)
    patch = ROOT / "tests" / "faults" / "reset_cdr_phase_unreset.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = run_bench(copy, tmp_path / "run")
    assert done.returncode == 0, done.stdout + done.stderr
    figure = [line for line in done.stdout.splitlines() if line.startswith("unknown_outputs = ")]
    assert len(figure) == 1 and int(figure[0].split("=")[1]) > 0


def test_a_missing_simulator_fails_and_prints_no_figure(tmp_path):
    env = {"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)}   # no iverilog on this PATH
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "reset.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout


def test_a_broken_rtl_fails_and_prints_no_figure(tmp_path):
    copy = tmp_path / "copy"
    for part in ("rtl", "benches"):
        shutil.copytree(ROOT / part, copy / part)
    (copy / "rtl" / "broken.sv").write_text("module broken (input logic a; endmodule\n")
    done = run_bench(copy, tmp_path / "run")
    assert done.returncode != 0
    assert "unknown_outputs" not in done.stdout


PC_LINE = "reset pc: {} of {} clk1g rises after the release moved the pins more than one code"


def pc_log(*lines, finished=True):
    text = (CASES / "reset_log_clean.txt").read_text().replace("reset test finished\n", "")
    return text + "".join(line + "\n" for line in lines) + ("reset test finished\n" if finished else "")


def test_reads_the_pc_jumps_out_of_reset():
    assert reset.pc_jumps(pc_log(PC_LINE.format(0, 105))) == 0
    assert reset.pc_jumps(pc_log(PC_LINE.format(3, 105))) == 3          # the count, not the rises
    assert reset.pc_jumps(pc_log(PC_LINE.format(100, 100))) == 100


@pytest.mark.parametrize("lines", [[], [PC_LINE.format(0, 105)] * 2, [PC_LINE.format("x", 105)],
                                   [PC_LINE.format(0, 5)], [PC_LINE.format(106, 105)],
                                   [PC_LINE.format(0, 105).replace("one code", "two codes")]])
def test_a_missing_short_or_garbled_pc_line_fails(lines):
    with pytest.raises(ValueError):
        reset.pc_jumps(pc_log(*lines))


def test_a_pc_line_after_the_end_fails():
    text = pc_log(finished=False) + "reset test finished\n" + PC_LINE.format(0, 105) + "\n"
    with pytest.raises(ValueError):
        reset.pc_jumps(text)


def test_the_pins_never_jump_out_of_reset(tmp_path):
    done = run_bench(ROOT, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "pc_jumps = 0" in done.stdout.splitlines()


def test_pins_held_away_from_code_0_in_reset_fail(tmp_path):
    """The planted bug tests/faults/reset_pc_code_106.patch on a copy: cdr_mm's phase resets to
    106, and the interpolator's register (0 in reset) takes it at the first rise after release."""
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "copy"
    for part in ("rtl", "benches"):
        shutil.copytree(ROOT / part, copy / part)
    patch = ROOT / "tests" / "faults" / "reset_pc_code_106.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = run_bench(copy, tmp_path / "run")
    assert done.returncode != 0
    lines = done.stdout.splitlines()
    assert "pc_jumps = 1" in lines and "unknown_outputs = 0" in lines, done.stdout
    assert "jumped out of reset" in done.stderr
