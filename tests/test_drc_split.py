"""The deck's split into processes (rx16/drc_split.py) on a small deck of its own, and the merge of
their reports."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from rx16 import drc_split, flow

CASES = Path(__file__).resolve().parent / "cases"
GROUPS = [["C.LUP#0"], ["C.LUP#1"], ["AB.S.1"]]


def case(name):
    return (CASES / name).read_text()


def body(text):
    return text.split("<text>")[1].split("</text>")[0].strip("\n").splitlines()


def test_outputs_in_order_with_joined_names_and_occurrences():
    assert drc_split.outputs(case("drc_split_deck.lydrc")) == [
        ("A.W.1", 0), ("AB.S.1", 0), ("B.INB.IN : joined", 0), ("C.LUP", 0), ("C.LUP", 1), ("AB.X", 0), ("GRID", 0)]


def test_each_group_keeps_only_what_its_outputs_need():
    first, second, spacing, rest = drc_split.split(case("drc_split_deck.lydrc"), GROUPS)
    one = body(first.text)
    assert "c = input(3, 0)" in one and "a = input(1, 0)" not in one and "b = input(2, 0)" not in one
    assert 'c.sized(1.um).output("C.LUP", "C.LUP : first")' in one
    assert not any("second" in line for line in one)
    assert "second" in second.text and "first" not in second.text
    assert first.rules == {"C.LUP": 1} and second.rules == {"C.LUP": 1}
    # setup lines stay in every script, before the outputs
    for group in (first, second, spacing, rest):
        lines = body(group.text)
        assert lines[:5] == ["if $in_gds", "  source($in_gds)", "end", 'report("split test deck", $report_file)', "deep"]
        assert group.text.startswith('<?xml version="1.0"') and group.text.rstrip().endswith("</klayout-macro>")


def test_a_reassigned_layer_and_its_forget_follow_the_right_definition():
    _, _, spacing, rest = drc_split.split(case("drc_split_deck.lydrc"), GROUPS)
    s = body(spacing.text)
    assert "ab = a &amp; b" in s and "ab.forget" in s and "ab = c.sized(1.nm)" not in s
    assert s.index("ab = a &amp; b") < s.index("ab.forget")
    r = body(rest.text)
    assert "ab = c.sized(1.nm)" in r and "ab = a &amp; b" not in r and "ab.forget" not in r
    assert "(bin, bout) = b.andnot(c)" in r and "OFFGRID = false" in r and "if OFFGRID" in r
    assert rest.rules == {"A.W.1": 1, "B.INB.IN : joined": 1, "AB.X": 1}   # GRID sits in a block that may not run
    assert "GRID" in rest.allowed and "AB.S.1" not in rest.allowed
    assert spacing.rules == {"AB.S.1": 1}


def test_every_output_lands_in_exactly_one_group():
    deck = case("drc_split_deck.lydrc")
    groups = drc_split.split(deck, GROUPS)
    outputs = [line for g in groups for line in body(g.text) if ".output(" in line]
    assert sorted(outputs) == sorted(line for line in body(deck) if ".output(" in line and not line.startswith("#"))


def test_a_key_that_names_nothing_or_twice_fails():
    deck = case("drc_split_deck.lydrc")
    with pytest.raises(ValueError, match="no output"):
        drc_split.split(deck, [["C.LUP#2"]])
    with pytest.raises(ValueError, match="no output"):
        drc_split.split(deck, [["NOPE"]])
    with pytest.raises(ValueError, match="two groups"):
        drc_split.split(deck, [["C.LUP"], ["C.LUP#1"]])


def test_a_garbled_deck_fails():
    with pytest.raises(ValueError, match="parentheses"):
        drc_split.split(case("drc_split_unclosed.lydrc"), GROUPS)
    with pytest.raises(ValueError, match="no end"):
        drc_split.split(case("drc_split_noend.lydrc"), GROUPS)
    with pytest.raises(ValueError, match="<text>"):
        drc_split.split("<klayout-macro></klayout-macro>", GROUPS)


def test_merge_counts_rules_and_items_in_either_order():
    a, b = case("drc_split_part_a.lyrdb"), case("drc_split_part_b.lyrdb")
    for parts in ([a, b], [b, a]):
        merged = drc_split.merge(parts)
        assert flow.drc_by_rule(merged) == {"C.LUP": 3, "AB.S.1": 1, "M1.S.2": 1}
        assert flow.drc_errors(merged) == 5
        assert merged.count("<name>sub</name>") == 1 and merged.count("<name>top</name>") == 1


def test_merge_refuses_a_garbled_or_missing_report():
    with pytest.raises(ValueError):
        drc_split.merge([case("drc_split_part_a.lyrdb"), case("flow_drc_garbled.lyrdb")])
    with pytest.raises(ValueError):
        drc_split.merge([])


def test_a_group_report_must_list_its_rules_and_no_other():
    both = drc_split.Group(None, "", {"C.LUP": 1, "AB.S.1": 1}, {"C.LUP", "AB.S.1"})
    with pytest.raises(ValueError, match="lacks"):
        drc_split.check_group(case("drc_split_part_a.lyrdb"), both)   # lists C.LUP, not AB.S.1
    first = drc_split.split(case("drc_split_deck.lydrc"), GROUPS)[0]
    drc_split.check_group(case("drc_split_part_a.lyrdb"), first)
    with pytest.raises(ValueError, match="does not output"):
        drc_split.check_group(case("drc_split_part_b.lyrdb"), first)


def test_a_joined_output_is_chosen_by_its_rule():
    groups = drc_split.split(case("drc_split_deck.lydrc"), [["B.IN"]])
    assert groups[0].rules == {"B.INB.IN : joined": 1}
