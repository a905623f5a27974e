"""The bench transmitter: levels, de-emphasis, launch amplitude into 100 ohm, and bad input."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
from rx16 import tx  # noqa: E402
from rx16.prbs import prbs7  # noqa: E402

import sim  # noqa: E402

R = 10 ** (-3.5 / 20)


def test_levels_follow_transitions_and_repeats():
    assert tx.levels([1, 1, 0, 1, 0, 0, 0, 1]) == pytest.approx([1, R, -1, 1, -1, -R, -R, 1])
    assert tx.levels([0, 0, 1, 1]) == pytest.approx([-1, -R, 1, R])   # bit 0 is a transition
    assert tx.launch_levels([1, 1]) == pytest.approx([0.4, 0.4 * R])   # V into 100 ohm


def test_bit_times_and_prbs():
    assert tx.bit_time(0) == pytest.approx(38.75e-12)
    assert tx.bit_times(3) == pytest.approx([38.75e-12, 101.25e-12, 163.75e-12])
    text = tx.prbs_subckt(16)
    assert text.count("PWL(") == 2 and ".subckt bench_tx outp outn" in text
    assert tx.prbs_subckt(16) == tx.tx_subckt(prbs7(16))


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [1, True], [1, "1"], [0.5], [1, None]])
def test_bad_bits_raise(bits):
    with pytest.raises(ValueError):
        tx.tx_subckt(bits)


@pytest.mark.parametrize("kw", [dict(ui=62.5), dict(ui=0), dict(ui=-62.5e-12), dict(ui="62.5p"),
                                dict(ui=float("nan")), dict(t0=0.0), dict(name=""), dict(name="a b")])
def test_bad_timing_or_name_raises(kw):
    with pytest.raises(ValueError):
        tx.tx_subckt([1, 0, 1], **kw)


def test_launch_into_100_ohm(tmp_path):
    """DR-14: 800 mVppd into a matched 100 ohm load on transition bits, 800 * 10^(-3.5/20) on
    repeated ones (2 %), 0 V differential at the start (DR-11), and the right polarity and edge."""
    bits = [1, 0, 0, 0, 1, 1, 0, 1] + prbs7(32)
    (tmp_path / "tx.sp").write_text(tx.tx_subckt(bits))
    stop = tx.bit_time(len(bits)) + 10e-12
    deck = tmp_path / "launch.sp"
    deck.write_text(f"""tx launch into 100 ohm
.include header.spice
.include cells.spice
Xtx outp outn bench_tx
Rload outp outn 100
.tran 0.25p {stop * 1e12:.3f}p 0 0.25p
.control
run
wrdata launch.txt v(outp,outn)
.endc
.end
""")
    sim.run(deck, "tt", cells=[tmp_path / "tx.sp"], folder=tmp_path)
    d = np.loadtxt(tmp_path / "launch.txt")
    t, v = d[:, 0], d[:, 1]
    # mid level before bit 0's edge starts, through the first half UI
    assert np.max(np.abs(v[t <= tx.UI / 2])) < 1e-4
    # each bit late in its UI (after its edge and the 25 ohm x 150 fF settling)
    want = tx.launch_levels(bits)
    got = [np.interp(tx.bit_time(k) + 0.85 * tx.UI, t, v) for k in range(len(bits))]
    for k, (g, w) in enumerate(zip(got, want)):
        assert g == pytest.approx(w, rel=0.02), f"bit {k}"
    assert max(got) - min(got) == pytest.approx(0.8, rel=0.02)
    # bit 0 (a one) crosses half its level a few ps after its edge's 50 % point, not before
    cross = t[np.argmax(v > want[0] / 2)]
    assert tx.bit_time(0) < cross < tx.bit_time(0) + 6e-12


def _source_points(text, name):
    """(times, volts) of the PWL source `name` in a tx_subckt text."""
    body = text.split(f"{name} ")[1].split(")")[0].split("PWL(")[1].replace("+", " ").split()
    vals = [float(x[:-1]) * 1e-12 if x.endswith("p") else float(x) for x in body]
    return np.array(vals[0::2]), np.array(vals[1::2])


def test_common_mode_and_power_up_ramp():
    """vcm moves both sides by the same amount; with a ramp both start at 0 V and reach the common
    mode at the ramp's end, and the bits are unchanged after it; a ramp into bit 0's edge raises."""
    bits = [1, 0, 0, 1]
    base = tx.tx_subckt(bits, t0=1e-9)
    moved = tx.tx_subckt(bits, t0=1e-9, vcm=0.45, ramp=0.1e-9)
    tb, vb = _source_points(base, "Vtxp")
    tm, vm = _source_points(moved, "Vtxp")
    tn, vn = _source_points(moved, "Vtxn")
    assert vb[0] == pytest.approx(0.35, abs=1e-9) and vm[0] == 0.0 and vn[0] == 0.0
    assert tm[1] == pytest.approx(0.1e-9, abs=1e-15) and vm[1] == pytest.approx(0.45, abs=1e-9)
    assert vn[1] == pytest.approx(0.45, abs=1e-9)
    # after the ramp: the same points, 0.1 V higher (not 0.1 V lower, not the swing scaled)
    assert np.allclose(tm[2:], tb[1:], rtol=0, atol=1e-16)
    assert np.allclose(vm[2:] - vb[1:], 0.1, rtol=0, atol=1e-9)
    # the differential waveform is untouched
    _, vbn = _source_points(base, "Vtxn")
    assert np.allclose((vm - vn)[2:], (vb - vbn)[1:], rtol=0, atol=1e-9)
    for bad in (dict(ramp=2e-9), dict(ramp=0.0), dict(ramp=-1e-12), dict(vcm=1.5), dict(vcm="0.45")):
        with pytest.raises(ValueError):
            tx.tx_subckt(bits, t0=1e-9, **bad)
