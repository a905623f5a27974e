import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("op", ROOT / "benches" / "op.py")
op = importlib.util.module_from_spec(spec)
spec.loader.exec_module(op)


@pytest.mark.parametrize("log, found", [
    ("Doing analysis\nNo. of Data Rows : 2\n", "plain"),
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nNo. of Data Rows : 2\n",
     "dynamic gmin stepping"),
    ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
     "Warning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n", "source stepping"),
    # ngspice's own transient operating point: the lane refuses it, so it is no operating point here
    ("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n", None),
    ("Warning: source stepping failed\nNote: Transient op started\nError: Transient op failed, timestep too small\n", None),
    ("doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"xch.xp.t2\"\n", None),
    ("Error: The operating point could not be simulated successfully.\n", None),
])
def test_verdict_names_how_the_operating_point_was_found(log, found):
    assert op.verdict(log) == found


def test_each_leaf_deck_holds_its_block_in_reset():
    """Every leaf block has a deck, and each instance of a block with a reset pin is given rstn = 0."""
    assert set(op.LEAVES) == {"rx_term", "bias", "ctle", "th", "slicer", "dfe_sel", "demux", "pi", "clkgen"}
    for name, pin_index in (("slicer", 15), ("dfe_sel", 9), ("clkgen", 3), ("pi", 13)):
        line = next(l for l in op.LEAVES[name][0] if l.startswith("xdut "))
        assert line.split()[pin_index] == "0", (name, line)
