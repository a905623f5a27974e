"""Tests of the interpolator's decode proof in tools/gen_pi.py: the product passes, and networks with
known hazards, the binary decode of before RX-4 and garbled gate lists are caught."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
_spec = importlib.util.spec_from_file_location("gen_pi", ROOT / "tools" / "gen_pi.py")
gp = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gp)


def bits(code, prefix="r"):
    """q and qb of a binary register holding `code`."""
    out = {}
    for i in range(7):
        out[f"{prefix}{i}"] = bool(code >> i & 1)
        out[f"{prefix}{i}b"] = not out[f"{prefix}{i}"]
    return out


def test_the_product_decode_passes_and_walks_every_step():
    states = gp.check()
    assert states >= 256 * 4  # each walk fires at least q, qb and one cell's gate and driver


def test_the_written_cell_is_the_checked_gate_list():
    assert (ROOT / "cells" / "pi.sp").read_text() == gp.netlist()


def test_stored_bits_are_the_gray_code_and_one_changes_a_step():
    dec = gp.decode()
    words = []
    for code in range(128):
        s = gp.stored(dec, code)
        words.append(sum(s[f"g{i}"] << i for i in range(7)))
    assert words[:5] == [0b0, 0b1, 0b11, 0b10, 0b110] and words[127] == 0b1000000
    for code in range(128):
        assert bin(words[code] ^ words[(code + 1) % 128]).count("1") == 1


def test_weights_signs_and_the_moving_cell_at_the_quadrant_edges():
    dec = gp.decode()
    expect = {0: (0, False, False), 1: (1, False, False), 31: (31, False, False), 32: (32, True, False),
              33: (31, True, False), 64: (0, True, True), 96: (32, False, True), 127: (1, False, True)}
    for code, (nb, a_neg, b_neg) in expect.items():
        on_b, a, b = gp.outputs(dec, code)
        assert (sum(on_b), a, b) == (nb, a_neg, b_neg), code
    on31, _, _ = gp.outputs(dec, 31)
    on32, _, _ = gp.outputs(dec, 32)
    assert [k for k in range(32) if on31[k] != on32[k]] == [31]


STATIC_HAZARD = """\
xb inv xb x
t1 nand2 t1 a x
t2 nand2 t2 b xb
f nand2 f t1 t2
"""


def test_a_static_hazard_is_caught_and_its_consensus_term_clears_it():
    before, after = {"a": True, "b": True, "x": True}, {"a": True, "b": True, "x": False}
    gates = gp.parse_gates(STATIC_HAZARD)
    problems, _ = gp.hazards(gates, before, after, watch={"f"})
    assert problems and problems[0].startswith("f glitches")
    fixed = gp.parse_gates(STATIC_HAZARD.replace("f nand2 f t1 t2", "t3 nand2 t3 a b\nf nand3 f t1 t2 t3"))
    problems, states = gp.hazards(fixed, before, after, watch={"f"})
    assert problems == [] and states > 2
    # x rising: if x' falls before x rises, both terms are 0 for a moment
    problems, _ = gp.hazards(gates, after, before, watch={"f"})
    assert problems and problems[0].startswith("f glitches")


DYNAMIC_HAZARD = STATIC_HAZARD + """\
xd inv xd xb
fn nand2 fn f xd
y inv y fn
"""


def test_a_dynamic_hazard_is_caught():
    # y = (a x + b x') x with the last x late: when x falls, f may dip and recover before xd falls,
    # so y goes 1 -> 0 -> 1 -> 0
    gates = gp.parse_gates(DYNAMIC_HAZARD)
    before, after = {"a": True, "b": True, "x": True}, {"a": True, "b": True, "x": False}
    problems, _ = gp.hazards(gates, before, after, watch={"y"})
    assert problems and problems[0].split()[:3] in (["y", "moves", "twice"], ["fn", "moves", "twice"])
    problems, _ = gp.hazards(gates, before, after)  # strict: f's own glitch is found first
    assert problems
    fixed = gp.parse_gates(DYNAMIC_HAZARD.replace("f nand2 f t1 t2", "t3 nand2 t3 a b\nf nand3 f t1 t2 t3"))
    assert gp.hazards(fixed, before, after)[0] == []


def binary_case():
    gates = gp.parse_gates((CASES / "pi_binary_decode.gates").read_text())
    reg = [(f"pc{i}", f"r{i}", f"r{i}b") for i in range(7)]
    return gp.Decode([], reg, gates, [(f"vga{k}", f"vgb{k}") for k in range(32)],
                     {"a": ("san", "sap"), "b": ("r6", "r6b")})


def test_the_binary_decode_is_right_when_settled_but_caught_at_31_to_32():
    dec = binary_case()
    for code in range(128):  # the case is the old decode, not a broken one: its settled weights are right
        on_b, a, b = gp.outputs(dec, code)
        n, quad = code % 32, code // 32
        assert sum(on_b) == (n if quad % 2 == 0 else 32 - n) and (a, b) == (quad in (1, 2), quad >= 2)
    problems, _ = gp.hazards(dec.post, bits(31), bits(32))
    assert problems and ("glitches" in problems[0] or "twice" in problems[0])
    problems, _ = gp.hazards(dec.post, bits(31), bits(32), watch={n for t in dec.tails for n in t})
    assert problems and problems[0].startswith("vg")  # a tail gate itself
    with pytest.raises(gp.CheckError, match="Gray code"):
        gp.check(dec)


def test_a_transmission_gate_behind_the_register_is_refused():
    dec = gp.decode()
    post = [gp.Gate("q0", "xtg", ("g6", "g6b", "g5", "g5b"), "q0") if g.name == "q0" else g for g in dec.post]
    with pytest.raises(gp.CheckError, match="transmission gate"):
        gp.check(dec._replace(post=post))


def test_a_cell_without_its_consensus_or_with_its_column_swapped_fails():
    dec = gp.decode()
    # cell 9 = row 1, column 1: y = not(Da (Db + X) + Db X'); as a mux without Da Db it glitches
    post = [gp.Gate(g.name, "aoi22", (g.ins[0], g.ins[2], g.ins[3], g.ins[4]), g.out) if g.name == "c9" else g
            for g in dec.post]
    with pytest.raises(gp.CheckError, match="glitches"):
        gp.check(dec._replace(post=post))
    post = [g._replace(ins=g.ins[:2] + (g.ins[4], g.ins[3], g.ins[2])) if g.name == "c9" else g for g in dec.post]
    with pytest.raises(gp.CheckError):
        gp.check(dec._replace(post=post))


def test_garbled_gate_lists_fail():
    with pytest.raises(gp.CheckError):
        gp.parse_gates((CASES / "pi_gates_garbled.gates").read_text())
    with pytest.raises(gp.CheckError, match="no gates"):
        gp.parse_gates("# nothing\n")
    with pytest.raises(gp.CheckError, match="unknown"):
        gp.parse_gates("g1 nandx y a b\n")
    with pytest.raises(gp.CheckError, match="inputs"):
        gp.parse_gates("g1 nand2 y a\n")
    twice = gp.parse_gates("g1 inv y a\ng2 inv y b\n")
    with pytest.raises(gp.CheckError, match="two drivers"):
        gp.evaluate(twice, {"a": True, "b": False})
    dangling = gp.parse_gates("g1 nand2 y a c\n")
    with pytest.raises(gp.CheckError, match="driven by nothing"):
        gp.evaluate(dangling, {"a": True})
    loop = gp.parse_gates("g1 nand2 y a z\ng2 inv z y\n")
    with pytest.raises(gp.CheckError, match="loop"):
        gp.evaluate(loop, {"a": True})
    dec = gp.decode()
    with pytest.raises(gp.CheckError, match="in no gate list"):
        gp.check(dec._replace(post=[g for g in dec.post if g.out != "vga5"]))


def test_a_walk_past_its_limit_fails_rather_than_passes():
    dec = binary_case()
    with pytest.raises(gp.CheckError, match="not checked"):
        gp.hazards(dec.post, bits(31), bits(32), watch=set(), limit=50)


def test_device_count_reads_nested_subcircuits():
    text = """.subckt inner a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=1  $ comment X1 words
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends inner
.subckt pi a y vdd vss
X1 a m vdd vss inner
X2 m y vdd vss inner  $ second
R1 a y 1k
C1 y vss 1f
.ends pi
"""
    assert gp.count_devices(text) == {"N": 4, "R": 1, "C": 1}
