"""The logic (rtl/): Verilator lint, Yosys synthesis with no latch, and each module's Icarus bench.

Each test fails, never skips, when its tool is missing or its run fails.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
MODULES = ["retimer", "prbs_chk", "regs", "trim", "lms", "cdr_mm", "seq", "rx16_logic"]


def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on PATH")


def make(*args):
    need("make")
    return subprocess.run(["make", "-s", *args], cwd=ROOT, capture_output=True, text=True)


def test_verilator_lint_is_clean():
    need("verilator")
    done = make("lint")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "%Warning" not in done.stdout + done.stderr
    assert "%Error" not in done.stdout + done.stderr


def test_yosys_synthesises_the_top_with_no_latch():
    need("yosys")
    done = make("synth")
    assert done.returncode == 0, done.stdout + done.stderr
    stat = (ROOT / "build" / "synth" / "stat.txt").read_text()
    cells = [int(line.split()[0]) for line in stat.splitlines() if line.strip().endswith(" cells")]
    flops = sum(int(line.split()[0]) for line in stat.splitlines() if "_DFF" in line)
    assert cells and cells[0] > 1000          # the whole logic, not an empty top
    assert flops > 400                        # its registers survived


RESET_FLOP = re.compile(r"^\$_DFFE?_[NP][NP][01][NP]?_$")   # Yosys's flip-flops with an asynchronous reset


def flop_types(stat_text):
    """Flip-flop cell types and counts from a Yosys `stat`."""
    found = {}
    for line in stat_text.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0].isdigit() and "DFF" in parts[1]:
            found[parts[1]] = int(parts[0])
    return found


def test_every_register_has_its_asynchronous_reset():
    done = make("synth")
    assert done.returncode == 0, done.stdout + done.stderr
    flops = flop_types((ROOT / "build" / "synth" / "stat.txt").read_text())
    assert flops
    assert all(RESET_FLOP.match(kind) for kind in flops), flops


def test_the_reset_check_finds_an_unreset_register(tmp_path):
    need("patch")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    shutil.copy(ROOT / "Makefile", copy / "Makefile")
    patch = ROOT / "tests" / "faults" / "reset_cdr_phase_unreset.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["make", "-s", "synth"], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    flops = flop_types((copy / "build" / "synth" / "stat.txt").read_text())
    assert not all(RESET_FLOP.match(kind) for kind in flops), flops


def test_the_latch_check_finds_a_latch():
    need("yosys")
    done = make("synth", "RTL_SRC=tests/cases/latch.sv", "RTL_TOP=latch_case")
    assert done.returncode != 0
    assert "selection is not empty" in done.stdout + done.stderr


@pytest.mark.parametrize("module", MODULES)
def test_module_bench_passes(module, tmp_path):
    need("iverilog")
    need("vvp")
    out = tmp_path / f"{module}.vvp"
    # the top's wiring bench takes every module; the others their own file alone
    rtl = sorted((ROOT / "rtl").glob("*.sv")) if module == "rx16_logic" else [ROOT / "rtl" / f"{module}.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-s", f"{module}_tb", "-o", str(out)] + [str(f) for f in rtl]
                          + [str(ROOT / "tests" / "tb" / f"{module}_tb.sv")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"PASS {module}" in done.stdout, done.stdout
    assert "FAIL" not in done.stdout, done.stdout
