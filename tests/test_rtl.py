"""The logic (rtl/): Verilator lint, Yosys synthesis with no latch, and each module's Icarus bench.

Each test fails, never skips, when its tool is missing or its run fails.
"""
import json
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

# Registers with no asynchronous reset: data that loads at start, at a step's or sweep's turn, or
# every cycle, before anything reads it, and that reaches no pin and no register read over APB
# in reset (*rx16 logic and model plan*, "Reset in the logic"). Every other register has one.
NO_RESET = {
    "u_retimer.qd_fall", "u_retimer.qe_fall", "u_retimer.d", "u_retimer.e",
    "u_prbs.wrong_r", "u_prbs.nwrong_r",
    "u_trim.step", "u_trim.wait_cnt", "u_trim.left",
    *(f"u_trim.res[{i}]" for i in range(4)), *(f"u_trim.ones[{i}]" for i in range(4)),
    "u_lms.d_last", "u_lms.discard", "u_lms.cnt", "u_lms.step_r", "u_lms.nvalid_r", "u_lms.mode_r",
    "u_lms.at_end_r", "u_lms.win_cnt", "u_lms.d_hi", "u_lms.d_lo", "u_lms.d_wide", "u_lms.h_hi",
    "u_lms.h_lo", "u_lms.h_wide", "u_lms.quiet", "u_lms.used0", "u_lms.used1", "u_lms.check_q",
    "u_lms.check_qq", "u_lms.chk0", "u_lms.chk1", "u_lms.chk_in", "u_lms.check_done",
    "u_lms.check_open", "u_lms.ee_m", "u_lms.eo_m",
    "u_cdr.d_last", "u_cdr.e_last", "u_cdr.v_last", "u_cdr.use_r", "u_cdr.sgn_r", "u_cdr.pbits",
    "u_cdr.m_c", "u_cdr.macc", "u_cdr.kpush", "u_cdr.kipush", "u_cdr.p_up", "u_cdr.p_dn",
    "u_cdr.step", "u_cdr.dfreq",
}


def flop_types(stat_text):
    """Flip-flop cell types and counts from a Yosys `stat`."""
    found = {}
    for line in stat_text.splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0].isdigit() and "DFF" in parts[1]:
            found[parts[1]] = int(parts[0])
    return found


def unreset_registers(netlist):
    """Per flip-flop with no asynchronous reset in Yosys's JSON netlist of the top, the names of
    the nets its output drives (a register's own name among them)."""
    module = netlist["modules"]["rx16_logic"]
    names = {}
    for name, net in module["netnames"].items():
        if not net.get("hide_name"):
            for bit in net["bits"]:
                names.setdefault(bit, set()).add(name)
    found = []
    for cell in module["cells"].values():
        if "DFF" in cell["type"] and not RESET_FLOP.match(cell["type"]):
            found.append(names.get(cell["connections"]["Q"][0], set()))
    return found


def listed_but_reset(netlist):
    """Names in NO_RESET that no flip-flop without an asynchronous reset drives."""
    driven = set().union(*unreset_registers(netlist))
    return sorted(NO_RESET - driven)


def not_listed(netlist):
    """Registers with no asynchronous reset that NO_RESET does not name."""
    return sorted({min(names, default="(unnamed)") for names in unreset_registers(netlist)
                   if not names & NO_RESET})


def test_every_register_that_reset_does_not_list_has_its_asynchronous_reset():
    done = make("synth")
    assert done.returncode == 0, done.stdout + done.stderr
    flops = flop_types((ROOT / "build" / "synth" / "stat.txt").read_text())
    assert flops and any(RESET_FLOP.match(kind) for kind in flops), flops
    netlist = json.loads((ROOT / "build" / "synth" / "netlist.json").read_text())
    assert len(unreset_registers(netlist)) > 100          # the list is read, not empty
    assert not_listed(netlist) == []
    assert listed_but_reset(netlist) == []               # the list names no register in vain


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
    netlist = json.loads((copy / "build" / "synth" / "netlist.json").read_text())
    assert not_listed(netlist) == ["u_cdr.ph_hi"]


def test_a_netlist_with_no_flip_flop_names_fails():
    netlist = {"modules": {"rx16_logic": {"netnames": {}, "cells": {
        "a": {"type": "$_DFF_P_", "connections": {"Q": [2]}}}}}}
    assert not_listed(netlist) == ["(unnamed)"]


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
