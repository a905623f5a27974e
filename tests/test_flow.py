"""The flow bench's readers (rx16/flow.py) on small report excerpts, and its refusals."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rx16 import flow

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


def test_drc_counts_the_items_of_the_report():
    assert flow.drc_errors(case("flow_drc_clean.lyrdb")) == 0
    assert flow.drc_errors(case("flow_drc_two.lyrdb")) == 2


def test_a_garbled_or_empty_drc_report_fails():
    with pytest.raises(ValueError):
        flow.drc_errors(case("flow_drc_garbled.lyrdb"))
    with pytest.raises(ValueError):
        flow.drc_errors("")
    with pytest.raises(ValueError):   # a deck that wrote no rule at all did not run
        flow.drc_errors("<report-database><categories/><items/></report-database>")


def test_drc_by_rule_names_a_blank_rule_by_its_description():
    text = case("flow_drc_rules.lyrdb")
    assert flow.drc_by_rule(text) == {"GATE.S.1": 2, "M1.S.2": 1}
    assert flow.drc_errors(text) == 3
    assert flow.drc_by_rule(case("flow_drc_clean.lyrdb")) == {}
    assert flow.figure_name("LISD.S.4-5") == "drc_LISD_S_4_5"


def test_a_drc_item_of_an_unlisted_or_garbled_rule_fails():
    text = case("flow_drc_rules.lyrdb")
    with pytest.raises(ValueError):
        flow.drc_by_rule(text.replace("<category>'GATE.S.1'</category>", "<category>'GATE.S.9'</category>", 1))
    with pytest.raises(ValueError):
        flow.drc_by_rule(text.replace("<category>'GATE.S.1'</category>", "<category>GATE.S.1</category>", 1))
    with pytest.raises(ValueError):
        flow.drc_by_rule(case("flow_drc_garbled.lyrdb"))


def test_route_violations_from_the_router_metrics():
    assert flow.route_violations(case("flow_route_three.json")) == 3
    assert flow.route_violations('{"detailedroute__route__drc_errors": 0}') == 0


@pytest.mark.parametrize("text", [case("flow_route_missing.json"), case("flow_route_garbled.json"),
                                  '{"detailedroute__route__drc_errors": "N/A"}',
                                  '{"detailedroute__route__drc_errors": -1}'])
def test_a_route_report_without_a_count_fails(text):
    with pytest.raises(ValueError):
        flow.route_violations(text)


def test_sta_figures_keep_the_sign_of_slack():
    slow = flow.sta_figures(case("flow_sta_slow.log"))
    assert slow["setup_slack_ps"] == -12.5 and slow["hold_slack_ps"] == 31.25
    fast = flow.sta_figures(case("flow_sta_fast.log"))
    assert fast["setup_slack_ps"] == 402.75 and fast["hold_slack_ps"] == -3.4
    assert slow["derate_late"] == 1.05 and slow["derate_early"] == 0.95


@pytest.mark.parametrize("name", ["flow_sta_unclocked.log", "flow_sta_untimed.log", "flow_sta_cut.log"])
def test_sta_with_a_finding_an_infinite_slack_or_a_missing_figure_fails(name):
    with pytest.raises(ValueError):
        flow.sta_figures(case(name))


def test_a_garbled_sta_number_fails():
    text = case("flow_sta_fast.log").replace("402.75", "402.7.5")
    with pytest.raises(ValueError):
        flow.sta_figures(text)
    with pytest.raises(ValueError):   # no check_setup section: the script did not run whole
        flow.sta_figures("flow_sta setup_slack_ps = 1.0\n")


def test_the_derate_is_the_smaller_side_in_either_order():
    assert flow.derate_pct(1.05, 0.95) == 5.0
    assert flow.derate_pct(1.05, 0.98) == 2.0
    assert flow.derate_pct(1.02, 0.95) == 2.0
    assert flow.derate_pct(1.0, 1.0) == 0.0


def test_swapped_derate_factors_fail():
    with pytest.raises(ValueError):
        flow.derate_pct(0.95, 1.05)


def test_the_bench_without_the_flow_fails_and_prints_no_figure(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "FLOW_HOME"}
    env.update(SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(tmp_path / "noflow"))
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout


def test_the_layout_fault_patch_applies_and_says_what_it_is(tmp_path):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    patch = ROOT / "tests" / "faults" / "flow_hold_margin_negative.patch"
    head = patch.read_text().splitlines()[0].lower()
    assert head.startswith("deliberate test bug")
    shutil.copytree(ROOT / "flow", tmp_path / "flow")
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert (tmp_path / "flow" / "config.mk").read_text() != (ROOT / "flow" / "config.mk").read_text()


def test_drc_by_cell_tells_a_library_cell_from_the_top():
    from rx16 import drc_split
    merged = drc_split.merge([case("drc_split_part_a.lyrdb"), case("drc_split_part_b.lyrdb")])
    assert flow.drc_by_cell(merged) == {("C.LUP", "top"): 2, ("C.LUP", "sub"): 1, ("AB.S.1", "top"): 1, ("M1.S.2", "top"): 1}
    with pytest.raises(ValueError):
        flow.drc_by_cell(case("flow_drc_garbled.lyrdb"))


def test_cts_hold_keeps_each_corner_and_its_sign():
    text = case("flow_cts_hold.log")
    assert flow.cts_hold_figures(text, ["slow", "fast"]) == {"hold_slack_slow_ps": 33.48, "hold_slack_fast_ps": -20.25}
    swapped = text.replace("slow_ps = 33.48", "slow_ps = X").replace("fast_ps = -20.25", "slow_ps = -20.25").replace("X", "33.48")
    with pytest.raises(ValueError):   # a corner twice and the other missing
        flow.cts_hold_figures(swapped, ["slow", "fast"])


@pytest.mark.parametrize("edit", [("flow_cts end\n", ""), ("= 33.48", "= nan"), ("= 33.48", "= 3x"),
                                  ("flow_cts hold_slack_fast_ps = -20.25\n", ""), ("hold_slack_slow_ps = ", "hold_slack_slow_ps ")])
def test_a_cut_or_garbled_cts_hold_log_fails(edit):
    with pytest.raises(ValueError):
        flow.cts_hold_figures(case("flow_cts_hold.log").replace(*edit), ["slow", "fast"])


@pytest.mark.parametrize("args", [["--set", "hold margin"], ["--to", "cts"]])
def test_the_bench_refuses_a_garbled_setting_and_the_cts_check_needs_the_flow(tmp_path, args):
    env = {k: v for k, v in os.environ.items() if k != "FLOW_HOME"}
    env.update(SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(tmp_path / "noflow"))
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert " = " not in done.stdout and "negative" not in done.stdout


def test_a_rule_written_as_two_joined_strings_is_named_by_its_rule():
    assert flow.rule_of("LIG.LISD.S.7LIG.LISD.S.7 : Min. corner-to-corner spacing : 15nm") == "LIG.LISD.S.7"
    assert flow.rule_of("M1.S.6") == "M1.S.6"
    assert flow.rule_of("V0.S.1 : text") == "V0.S.1 : text"
