"""Touchstone views: the channel's 4-port and the pad's 2-port read back against ngspice, the
mixed-mode conversion's known answer and port order, and missing or garbled inputs."""
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from rx16 import channel, touchstone  # noqa: E402

import sim  # noqa: E402
import write_touchstone as tool  # noqa: E402

NETLIST = ROOT / "benches" / "channel.sp"


def need_ngspice():
    assert shutil.which("ngspice"), "ngspice is not on PATH: this test needs it and fails without it"


def through_pair(order=(0, 1, 2, 3), flip_far=False):
    """Two ideal through lines, in+ -> out+ and in- -> out-, written in `order` (the file's port k
    holds the pair's port order[k]: in+, in-, out+, out-); flip_far crosses + and - at the far end."""
    s = np.zeros((2, 4, 4), dtype=complex)
    far_p, far_n = (3, 2) if flip_far else (2, 3)
    for a, b in ((0, far_p), (1, far_n)):
        s[:, a, b] = s[:, b, a] = 1.0
    pos = list(order)
    return touchstone.network([10e6, 20e6], s[:, pos][:, :, pos], "through")


# ---- Python only: known answers ----

def test_mixed_mode_of_two_through_lines():
    mm = touchstone.check_pair(through_pair())
    assert mm.s[0, 1, 0] == pytest.approx(1.0, abs=1e-12)       # SDD21
    assert mm.s[0, 3, 2] == pytest.approx(1.0, abs=1e-12)       # SCC21
    assert abs(mm.s[0, 3, 0]) < 1e-12 and abs(mm.s[0, 1, 2]) < 1e-12   # SCD21, SDC21
    assert abs(mm.s[0, 0, 0]) < 1e-12                           # SDD11
    assert np.allclose(mm.z0[0], [100, 100, 25, 25])
    mm = touchstone.check_pair(touchstone.read(CASES / "touchstone_4port.s4p", 4))   # the same, from a file
    assert np.allclose(mm.s[:, 1, 0], 1) and np.allclose(mm.s[:, 3, 0], 0)


@pytest.mark.parametrize("order, flip", [((0, 2, 1, 3), False),   # in+, out+, in-, out-
                                         ((1, 0, 2, 3), False),   # + and - swapped at the near end
                                         ((0, 1, 2, 3), True)])   # the far end's + and - crossed
def test_a_swapped_port_order_fails_the_check(order, flip):
    with pytest.raises(ValueError):
        touchstone.check_pair(through_pair(order, flip))


def test_abcd_to_s_known_answers():
    one, zero = np.ones(1, complex), np.zeros(1, complex)
    s = touchstone.abcd_to_s(np.array([[one, 100 * one], [zero, one]]))   # 100 ohm in series
    assert s[0] == pytest.approx(np.array([[0.5, 0.5], [0.5, 0.5]]), abs=1e-12)
    s = touchstone.abcd_to_s(np.array([[one, zero], [one / 25, one]]))    # 25 ohm shunt
    assert s[0] == pytest.approx(np.array([[-0.5, 0.5], [0.5, -0.5]]), abs=1e-12)
    q = np.array([[zero, 1j * 50 * one], [1j / 50 * one, zero]])          # 50 ohm quarter-wave line
    assert touchstone.abcd_to_s(q)[0] == pytest.approx(np.array([[0, -1j], [-1j, 0]]), abs=1e-12)


def test_channel_network_is_the_ladder_on_both_sides():
    lad = channel.read_fit(NETLIST.read_text())
    f = np.array([10e6, 1e9, 8e9, 16e9])
    mm = touchstone.check_pair(touchstone.channel_network(lad, f))
    assert mm.s[:, 1, 0] == pytest.approx(lad.s21(f), rel=1e-9)
    assert mm.s[:, 0, 0] == pytest.approx(lad.s11(f), rel=1e-9, abs=1e-12)
    assert np.max(np.abs(mm.s[:, 3, 0])) < 1e-12


def test_pad_s_known_answers():
    """50 ohm to ground at each pad: the driven pad at 0.5 V, the other at 0, S = 0. A 100 ohm
    resistor between the pads alone: 1 V drives 5 mA through 200 ohm, v(padp) = 0.75 V and
    v(padn) = 0.25 V with port 1 driven, so S11 = S21 = 0.5."""
    n = np.ones(3)
    s = touchstone.pad_s((0.5 * n, 0 * n), (0 * n, 0.5 * n))
    assert np.allclose(s, 0)
    s = touchstone.pad_s((0.75 * n, 0.25 * n), (0.25 * n, 0.75 * n))
    assert np.allclose(s, 0.5)
    mm = touchstone.mixed_mode(touchstone.network([1e7, 2e7, 3e7], s, "r100"))
    assert np.allclose(mm.s[:, 0, 0], 0)                  # 100 ohm across the pads: SDD11 = 0
    assert np.allclose(mm.s[:, 1, 1], 1)                  # and open to the common mode: SCC11 = 1


@pytest.mark.parametrize("peak_first", [True, False])
def test_worst_db_picks_the_largest_in_either_order(peak_first):
    f = np.array([1e9, 2e9, 4e9, 8e9, 9e9])
    s = np.array([0.1, 0.05, 0.02, 0.01, 0.9])             # 9 GHz lies past fmax
    if not peak_first:
        s[[0, 3]] = s[[3, 0]]
    db, fw = touchstone.worst_db(f, s, 8e9)
    assert db == pytest.approx(-20.0)
    assert fw == (1e9 if peak_first else 8e9)


def test_grid_is_10_mhz_steps_to_32_ghz():
    f = touchstone.grid()
    assert f[0] == 10e6 and f[-1] == 32e9 and len(f) == 3200
    assert np.allclose(np.diff(f), 10e6)
    with pytest.raises(ValueError):
        touchstone.grid(stop=32.005e9)


# ---- missing or garbled inputs ----

def test_missing_or_garbled_inputs_fail(tmp_path):
    for bad in ("touchstone_garbled.s2p", "touchstone_short.s2p"):
        with pytest.raises(ValueError):
            touchstone.read(CASES / bad, 2)
    with pytest.raises(ValueError):
        touchstone.read(tmp_path / "none.s4p", 4)
    with pytest.raises(ValueError):
        touchstone.read(CASES / "touchstone_4port.s4p", 2)          # a 4-port where a 2-port is asked
    assert touchstone.read(CASES / "touchstone_4port.s4p", 4).nports == 4
    f = np.array([10e6, 20e6, 30e6])
    with pytest.raises(ValueError):
        touchstone.read_wrdata(CASES / "pad_port_garbled.txt", f)
    with pytest.raises(ValueError):
        touchstone.read_wrdata(tmp_path / "none.txt", f)
    good = tmp_path / "good.txt"
    np.savetxt(good, np.column_stack([f, np.ones((3, 4))]))
    vp, vn = touchstone.read_wrdata(good, f)
    assert np.allclose(vp, 1 + 1j) and np.allclose(vn, 1 + 1j)
    with pytest.raises(ValueError):
        touchstone.read_wrdata(good, f * 2)                            # not on the asked grid
    with pytest.raises(ValueError):
        touchstone.read_wrdata(good, np.array([10e6, 20e6]))           # a table of another length
    nofit = tmp_path / "channel.sp"
    nofit.write_text("* no fit record\n.subckt channel inp inn outp outn\n.ends\n")
    with pytest.raises(ValueError):
        tool.write_channel(tmp_path, "test", netlist=nofit)


# ---- the files against ngspice ----

CHANNEL_AC = """Vp sp 0 dc 0 ac 0.5
Vn sn 0 dc 0 ac 0.5 180
Rsp sp inp 50
Rsn sn inn 50
Xch inp inn outp outn channel
Rlp outp 0 50
Rln outn 0 50
.ac lin 1600 10meg 16g
.control
set wr_singlescale
run
let sdd21 = 2 * (v(outp) - v(outn))
let sdd11 = 2 * (v(inp) - v(inn)) - 1
wrdata channel_ac.txt real(sdd21) imag(sdd21) real(sdd11) imag(sdd11)
.endc"""


def test_channel_file_agrees_with_ngspice_ac(tmp_path):
    need_ngspice()
    path, at8 = tool.write_channel(tmp_path, "test")
    ntwk = touchstone.read(path, 4)
    assert "Generated" in ntwk.comments and "make touchstone" in ntwk.comments
    assert "revision test" in ntwk.comments and "50 ohm" in ntwk.comments
    assert ntwk.f[0] == 10e6 and ntwk.f[-1] == 32e9
    mm = touchstone.check_pair(ntwk)
    deck = tmp_path / "channel_ac.sp"
    deck.write_text(f"channel_ac\n.include header.spice\n.include cells.spice\n{CHANNEL_AC}\n.end\n")
    sim.run(deck, "tt", cells=[NETLIST], folder=tmp_path)
    d = np.loadtxt(tmp_path / "channel_ac.txt")
    f = d[:, 0]
    assert len(f) == 1600 and f[-1] == pytest.approx(16e9)
    spice21, spice11 = d[:, 1] + 1j * d[:, 2], d[:, 3] + 1j * d[:, 4]
    k = np.searchsorted(ntwk.f, f)
    assert np.allclose(ntwk.f[k], f)
    file21, file11 = mm.s[k, 1, 0], mm.s[k, 0, 0]
    # SDD21 within 0.1 dB and 1 degree to 16 GHz; SDD11 within 0.002 (its worst is 0.12 at 16 GHz)
    assert np.max(np.abs(20 * np.log10(np.abs(file21 / spice21)))) < 0.1
    assert np.max(np.abs(np.angle(file21 / spice21, deg=True))) < 1.0
    assert np.max(np.abs(file11 - spice11)) < 0.002
    # the specification's 16 dB at 8 GHz, in the file and in ngspice
    assert at8 == pytest.approx(-16.0, abs=0.05)
    assert 20 * np.log10(abs(spice21[np.argmin(abs(f - 8e9))])) == pytest.approx(-16.0, abs=0.05)


def rl_deck_s11(folder, corner="tt"):
    """The rl deck's |S11| in dB (frequency, dB) and its return_loss_db, run as the sign-off runs it."""
    deck = folder / "rl.sp"
    deck.write_text("rl\n.include header.spice\n.include cells.spice\n" + (ROOT / "benches" / "rl.sp").read_text())
    text = sim.run(deck, corner, cells=[str(c) for c in tool.PAD_CELLS], folder=folder)
    rows = np.array([[float(x) for x in m.groups()]
                     for m in re.finditer(r"^\d+\s+(\S+)\s+(\S+)\s*$", text, re.M)])
    rl = re.search(r"^return_loss_db\s*=\s*(\S+)", text, re.M)
    assert rl and len(rows) > 200, "the rl deck printed no S11 table or no return_loss_db"
    return rows[:, 0], rows[:, 1], float(rl.group(1))


def test_pad_file_agrees_with_the_rl_deck(tmp_path):
    need_ngspice()
    path, worst, f_worst = tool.write_pad(tmp_path / "pad", "test", "tt")
    ntwk = touchstone.read(path, 2)
    assert "Generated" in ntwk.comments and "corner tt" in ntwk.comments and "50 ohm" in ntwk.comments
    assert ntwk.f[0] == 10e6 and ntwk.f[-1] == 32e9
    sdd11 = touchstone.mixed_mode(ntwk).s[:, 0, 0]
    (tmp_path / "rl").mkdir()
    f_rl, db_rl, rl = rl_deck_s11(tmp_path / "rl")
    # from 1 GHz up the rl deck's 100 nF source coupling (1.6 mohm there) is below the tolerance
    for fx in (1e9, 2e9, 4e9, 8e9):
        want = np.interp(np.log(fx), np.log(f_rl), db_rl)
        got = 20 * np.log10(abs(sdd11[np.argmin(abs(ntwk.f - fx))]))
        assert got == pytest.approx(want, abs=0.1), f"SDD11 at {fx / 1e9:g} GHz"
    assert worst == pytest.approx(rl, abs=0.1)
    assert f_worst <= 8e9
