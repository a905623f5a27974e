import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import drc_rule_times  # noqa: E402

DECK = """<?xml version="1.0" encoding="utf-8"?>
<klayout-macro>
 <text>
gate = input(7, 0)
wide = gate.sized(30.um)
wide.not_interacting(gate).output("LUP.1", "LUP.1 : latch-up")
gate.space(34.nm).output("  ", "M1.S.2 : blank-named rule")
</text>
</klayout-macro>
"""
# KLayout counts the script's lines from the <text> line: line 2 is `gate = input`
LOG = """"input" in: deck.lydrc:2
    Polygons (raw): 10 (flat)  2 (hierarchical)
    Elapsed: 0.500s  Memory: 100.00M
"sized" in: deck.lydrc:3
    Elapsed: 2.000s  Memory: 100.00M
"not_interacting" in: deck.lydrc:4
    Elapsed: 40.000s  Memory: 900.00M
"space" in: deck.lydrc:5
    Elapsed: 1.250s  Memory: 900.00M
"""


def test_times_go_to_their_rules_counted_from_the_text_line():
    seconds = drc_rule_times.rule_times(DECK, LOG)
    assert seconds == {"inputs": 0.5, "LUP.1": 42.0, "M1.S.2": 1.25}


def test_a_log_with_no_timed_operation_fails():
    with pytest.raises(ValueError):
        drc_rule_times.rule_times(DECK, "Elapsed: nothing\n")
    with pytest.raises(ValueError):
        drc_rule_times.rule_times(DECK, "")
