"""tools/drc_where.py on a small layout of its own: who owns the shapes at each marker."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import drc_where  # noqa: E402
import klayout.db as db  # noqa: E402


def report(markers):
    cats = sorted({rule for rule, _, _ in markers})
    lines = ["<report-database>", "<categories>"]
    lines += [f"<category><name>{c}</name><description>{c} : test</description><categories/></category>" for c in cats]
    lines += ["</categories>", "<cells><cell><name>top</name></cell></cells>", "<items>"]
    lines += [f"<item><category>'{r}'</category><cell>{cell}</cell><values><value>{v}</value></values></item>" for r, cell, v in markers]
    return "\n".join(lines + ["</items>", "</report-database>"])


@pytest.fixture
def gds(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.00025
    top, gate, via = layout.create_cell("top"), layout.create_cell("AOI21x1_ASAP7_75t_R"), layout.create_cell("VIA12")
    m1, m4 = layout.layer(19, 0), layout.layer(40, 0)
    top.shapes(m4).insert(db.DBox(0, 0, 1.0, 0.024))                  # a router's wire
    gate.shapes(m1).insert(db.DBox(0, 0, 0.018, 0.2))
    via.shapes(m1).insert(db.DBox(0, 0, 0.018, 0.018))
    top.insert(db.DCellInstArray(gate.cell_index(), db.DTrans(5.0, 5.0)))
    top.insert(db.DCellInstArray(via.cell_index(), db.DTrans(5.03, 5.21)))
    path = tmp_path / "t.gds"
    layout.write(str(path))
    return path


def test_owners_tell_routing_a_via_pad_and_a_cell(gds):
    text = report([("M4.S.5", "top", "edge-pair: (0.5,0.024;0.52,0.024)|(0.52,0.048;0.5,0.048)"),
                   ("M1.S.6", "top", "polygon: (5.018,5.2;5.03,5.2;5.03,5.21;5.018,5.21)"),
                   ("M1.S.6", "top", "polygon: (20,20;20.01,20;20.01,20.01;20,20.01)"),
                   ("V0.S.1", "AOI21x1_ASAP7_75t_R", "polygon: (0,0;0.01,0;0.01,0.01;0,0.01)")])
    found = drc_where.where(gds, text)
    assert found[("M4.S.5", "at the top: routing")][0] == 1
    assert found[("M1.S.6", "at the top: AOI21x1_ASAP7_75t_R + via")][0] == 1
    assert found[("M1.S.6", "at the top: nothing")][0] == 1
    assert found[("V0.S.1", "in AOI21x1_ASAP7_75t_R")][0] == 1
    only = drc_where.where(gds, text, {"M4.S.5"})
    assert list(only) == [("M4.S.5", "at the top: routing")]


def test_a_garbled_marker_or_an_unknown_layer_fails(gds):
    with pytest.raises(ValueError, match="garbled"):
        drc_where.where(gds, report([("M4.S.5", "top", "edge-pair: (0.5,0.024;0.52)")]))
    with pytest.raises(ValueError, match="no layer"):
        drc_where.where(gds, report([("XX.S.1", "top", "polygon: (0,0;1,0;1,1;0,1)")]))
    assert drc_where.main([str(gds)]) == 2
    assert drc_where.main([str(gds), str(gds.parent / "missing.lyrdb")]) == 1
