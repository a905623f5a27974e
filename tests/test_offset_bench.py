from pathlib import Path

import numpy as np
import pytest

from rx16 import offset as om
from rx16.decks import BenchError

CASES = Path(__file__).parent / "cases"


def log(name):
    return (CASES / name).read_text()


def test_log_reads_trim_votes_and_brackets():
    rec = om.read_log(log("offset_log_good.txt"), steps=3, lo=128, hi=896)
    assert rec["trim"] == 161 and rec["trim_ee"] == 351
    assert [c for _, c, _ in rec["votes"]] == [256, 128, 192]          # votes after the trim are not its own
    assert rec["brackets"] == {"above": (320, 416), "below": (416, 512)}
    assert rec["t_trimmed"] == pytest.approx(481e-9)
    assert [q for _, _, q in rec["trials"]["below"]] == [1, 0, 0]


@pytest.mark.parametrize("name", ["offset_log_unended.txt", "offset_log_no_result.txt", "offset_log_unknown.txt",
                                  "offset_log_disagrees.txt"])
def test_log_missing_or_garbled_fails(name):
    with pytest.raises(BenchError):
        om.read_log(log(name), steps=3, lo=128, hi=896)


def test_log_with_too_few_steps_fails():
    with pytest.raises(BenchError):
        om.read_log(log("offset_log_good.txt"), steps=4, lo=128, hi=896)


def test_bracket_at_the_search_bound_fails():
    text = log("offset_log_good.txt").replace("code=320 q=0", "code=320 q=1").replace("code=416 q=1", "code=224 q=1")
    text = text.replace("code=416 q=0", "code=224 q=1").replace("lo=320 hi=416", "lo=128 hi=224")
    text = text.replace("lo=416 hi=512", "lo=128 hi=224")
    with pytest.raises(BenchError, match="bound"):
        om.read_log(text, steps=3, lo=128, hi=896)


def test_residual_is_the_middle_code_times_scale_and_gain():
    slope = 0.032 / 512                      # V a code at the CTLE input
    r = om.residual((400, 410), slope, 0.0, 0.8)
    assert r == pytest.approx(0.8 * (405 - 512) * slope, rel=1e-12)
    assert r == pytest.approx(-5.35e-3, rel=1e-6)          # below zero: input below the null
    assert om.residual((600, 602), slope, 1e-3, 0.5) == pytest.approx(0.5 * (89 * slope + 1e-3))
    with pytest.raises(BenchError):
        om.residual((410, 400), slope, 0.0, 0.8)


def test_code_scale_and_its_linearity():
    codes = np.array([32, 992, 250, 625, 512])
    x = 2e-3 + (codes - 512) * 6e-5
    slope, zero = om.code_scale(codes, x)
    assert slope == pytest.approx(6e-5) and zero == pytest.approx(2e-3)
    x[2] += 300e-6
    with pytest.raises(BenchError, match="strays"):
        om.code_scale(codes, x)


def test_chain_gain_from_held_samples():
    x = np.array([-0.03, -0.01, 0.0, 0.012, 0.03])
    gain, off, dev = om.chain_gain(x, 0.8 * x + 3e-3)
    assert gain == pytest.approx(0.8) and off == pytest.approx(3e-3) and dev < 1e-12
    gain, _, _ = om.chain_gain(x, -0.8 * x + 3e-3 + 1.6 * x)     # not the inverse sign
    assert gain == pytest.approx(0.8)
    with pytest.raises(BenchError):
        om.chain_gain(x, 5 * x)
    with pytest.raises(BenchError):
        om.chain_gain(x[:2], x[:2])
    with pytest.raises(BenchError):
        om.chain_gain(np.zeros(4), np.ones(4))


def test_seed_residual_and_spread_both_orders():
    assert om.seed_residual(2e-3, -3e-3) == (pytest.approx(-3e-3), pytest.approx(5e-3))
    assert om.seed_residual(-3e-3, 2e-3) == (pytest.approx(-3e-3), pytest.approx(-5e-3))
    assert om.seed_residual(4e-3, 1e-3) == (pytest.approx(4e-3), pytest.approx(3e-3))
    with pytest.raises(BenchError):
        om.seed_residual(float("nan"), 1e-3)


def test_worst_over_seeds_both_orders():
    assert om.worst([1e-3, -3e-3, 2e-3], "x") == (1, -3e-3)
    assert om.worst([-3e-3, 2e-3, 1e-3], "x") == (0, -3e-3)
    assert om.worst([2e-3, 1e-3, 4e-3], "x") == (2, 4e-3)
    with pytest.raises(BenchError):
        om.worst([], "x")
    with pytest.raises(BenchError):
        om.worst([1.0, float("nan")], "x")


def test_untrimmed_offset_from_codes_and_sigma():
    off = om.untrimmed([266, 246, 256], 1.5e-3)
    assert off == pytest.approx([-15e-3, 15e-3, 0.0])
    assert om.untrimmed([300], [2e-3])[0] == pytest.approx(-88e-3)
    assert om.sigma([-15e-3, 15e-3, 0.0]) == pytest.approx(15e-3)
    with pytest.raises(BenchError):
        om.untrimmed([512], 1.5e-3)
    with pytest.raises(BenchError):
        om.untrimmed([256], 0.0)
    with pytest.raises(BenchError):
        om.sigma([1e-3])


def test_dnl_from_a_code_table():
    lsb = 1.5e-3
    table = {c: (c - 256) * lsb for c in (0, 511, 160, 161, 162, 163)}
    table[162] += 0.75e-3                    # step 161 -> 162 is 1.5 LSB, 162 -> 163 is 0.5 LSB
    got_lsb, dnl = om.dac_dnl(table)
    assert got_lsb == pytest.approx(lsb)
    assert dnl[160] == pytest.approx(0.0, abs=1e-12)
    assert dnl[161] == pytest.approx(0.5) and dnl[162] == pytest.approx(-0.5)
    assert 0 not in dnl and 511 not in dnl    # the ends have no neighbour in the table
    with pytest.raises(BenchError):
        om.dac_dnl({0: -0.384, 10: -0.369, 11: -0.3675})
    with pytest.raises(BenchError):
        om.dac_dnl({0: 0.384, 511: -0.383, 10: 0.0, 11: 0.1})   # falls with the code
    with pytest.raises(BenchError):
        om.dac_dnl({0: -0.384, 511: 0.383, 10: float("nan"), 11: 0.0})


def test_threshold_error_at_the_dac_end():
    assert om.threshold_error(0.300, 0.0, 456, 256, 1.5e-3) == pytest.approx(0.0)
    assert om.threshold_error(0.290, -0.005, 456, 256, 1.5e-3) == pytest.approx(-5e-3)
    assert om.threshold_error(-0.300, 0.0, 56, 256, 1.5e-3) == pytest.approx(0.0)


def test_hold_values_at_the_last_ck0_fall():
    t = np.arange(0, 2e-9, 1e-12)
    ck0 = np.where((t % 125e-12) < 62.5e-12, 0.7, 0.0)
    v = t * 1e6                                   # 1 mV a ns: the value tells the instant
    (tf, val), = om.hold_values(t, v, ck0, 0.7, [1.0e-9])
    assert tf == pytest.approx(0.9375e-9, abs=1e-12) and val == pytest.approx(0.9375e-3, abs=2e-6)
    with pytest.raises(BenchError):
        om.hold_values(t, v, np.zeros_like(t), 0.7, [1.0e-9])


def test_truncated_trace_fails():
    with pytest.raises(BenchError):
        om.read_trace(CASES / "offset_trace_truncated.dat", ["v(tinp,tinn)", "v(the_p,the_n)", "v(ck0)"])
    with pytest.raises(BenchError):
        om.read_trace(CASES / "offset_no_such_trace.dat", ["v(ck0)"])


def test_mean_before_a_hold():
    t = np.linspace(0, 2e-9, 2001)
    v = np.where(t < 1e-9, 1e-3, 3e-3) + 1e-4 * np.sin(2 * np.pi * t / 125e-12)   # kickback-like ripple
    assert om.mean_before(t, v, 1.9e-9, 0.5e-9) == pytest.approx(3e-3, abs=2e-6)
    assert om.mean_before(t, v, 1.25e-9, 0.5e-9) == pytest.approx(2.0e-3, abs=2e-5)
    with pytest.raises(BenchError):
        om.mean_before(t, v, 0.2e-9, 0.5e-9)


def ladder(weights, v0=-0.384):
    """A DAC table at every code from bit weights (V)."""
    return {c: v0 + sum(w for b, w in enumerate(weights) if c >> b & 1) for c in range(512)}


def test_dac_codes_hold_the_weights_the_carries_and_the_trim_neighbours():
    codes = om.dac_codes(range(296, 305))
    for b in range(9):
        assert {2 ** b, 2 ** b - 1, 511 - 2 ** b, 512 - 2 ** b} <= set(codes)
    assert {0, 511, 255, 256, 296, 304} <= set(codes)
    assert codes == sorted(set(codes)) and min(codes) == 0 and max(codes) == 511
    assert set(om.dac_codes(range(-4, 5))) >= {0, 1, 4} and -1 not in om.dac_codes(range(-4, 5))


def test_dac_all_steps_by_superposition_with_a_known_mid_code_step():
    lsb = 1.5e-3
    weights = [lsb * 2 ** b for b in range(9)]
    weights[8] += 0.6 * lsb                 # the MSB 0.6 LSB heavy: step 255 -> 256 is 1.6 LSB
    table = ladder(weights)
    measured = {c: table[c] for c in om.dac_codes()}
    full, dev = om.dac_all_steps(measured)
    assert dev == pytest.approx(0.0, abs=1e-9)
    assert sorted(full) == list(range(512))
    got_lsb, dnl = om.dac_dnl(full)
    assert got_lsb == pytest.approx((511 * lsb + 0.6 * lsb) / 511)
    worst = max(dnl, key=lambda k: abs(dnl[k]))
    assert worst == 255 and dnl[255] == pytest.approx(1.6 * lsb / got_lsb - 1, rel=1e-6)
    weights[8] -= 1.2 * lsb                 # now 0.6 LSB light: the same step, the other sign
    _, dnl2 = om.dac_dnl(om.dac_all_steps({c: ladder(weights)[c] for c in om.dac_codes()})[0])
    assert max(dnl2, key=lambda k: abs(dnl2[k])) == 255 and dnl2[255] < -0.3


def test_dac_all_steps_refuses_a_nonlinear_ladder_and_missing_codes():
    lsb = 1.5e-3
    table = ladder([lsb * 2 ** b for b in range(9)])
    measured = {c: table[c] for c in om.dac_codes()}
    measured[255] += 0.2 * lsb              # a carry that the weights do not predict
    with pytest.raises(BenchError):
        om.dac_all_steps(measured)
    with pytest.raises(BenchError):
        om.dac_all_steps({c: table[c] for c in om.dac_codes() if c != 16})
    with pytest.raises(BenchError):
        om.dac_all_steps({0: 0.0, **{2 ** b: float("nan") for b in range(9)}})
    with pytest.raises(BenchError):         # falling with the code
        om.dac_all_steps({c: -v for c, v in ((c, table[c]) for c in om.dac_codes())})


def test_dac_cut_keeps_the_ladder_and_each_legs_conducting_switch():
    cell = (Path(__file__).parent.parent / "cells" / "slicer.sp").read_text()
    for code in (0, 1, 256, 511, 0b101010101):
        cut = om.dac_cut(cell, "slicer", code)
        lines = cut.splitlines()
        assert lines[0] == f".subckt slicer_dac{code} refp refn vdd vss" and lines[-1] == f".ends slicer_dac{code}"
        devices = {line.split()[0]: line.split() for line in lines[1:-1] if line.split()[0].startswith("N")}
        assert not any(d in devices for d in ("Ntail", "Nin1", "Nrf1", "Nqu", "Ncb0p", "Ncb8n", "Ndptp", "Ndntn"))
        assert "Ndptn" in devices and "Ndntp" in devices
        for b in range(9):
            one = code >> b & 1
            # dp follows the bit: its PMOS conducts for a 1 (gate at vss), its NMOS for a 0 (gate at vdd)
            assert (f"Ndp{b}p" in devices) == bool(one) and (f"Ndp{b}n" in devices) == (not one)
            assert (f"Ndn{b}n" in devices) == bool(one) and (f"Ndn{b}p" in devices) == (not one)
            for name, dev in devices.items():
                if name.startswith((f"Ndp{b}", f"Ndn{b}")):
                    assert dev[2] == ("vss" if name.endswith("p") else "vdd")
        assert sum(1 for line in lines if line.startswith("R")) == 2 * (2 + 1 + 9 + 8)   # scaling pair, end leg, legs, rungs
        assert not any(line.lstrip().upper().startswith("C") for line in lines[1:-1])
    with pytest.raises(BenchError):
        om.dac_cut(cell, "nosuch", 0)
    # the sign-off netlist carries no comments: the same cut from the bare lines
    bare = "\n".join(line.split("$")[0].rstrip() for line in cell.splitlines() if not line.startswith("*"))
    assert om.dac_cut(bare, "slicer", 300).split() == om.dac_cut(cell, "slicer", 300).split()
    with pytest.raises(BenchError):                     # a leg lost
        om.dac_cut(cell.replace("Rpl3 lp3 dp3", "Xpl3 lp3 dp3"), "slicer", 0)
    with pytest.raises(BenchError):                     # a switch the cut does not know
        om.dac_cut(cell.replace("Ndp3n dp3", "Ndq3n dp3"), "slicer", 0)
    with pytest.raises(BenchError):
        om.dac_cut(cell, "slicer", 512)


def bench():
    import importlib.util
    spec = importlib.util.spec_from_file_location("offset_bench", Path(__file__).parent.parent / "benches" / "offset.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_schedule_of_votes_and_trials():
    ob = bench()
    votes, t_cal, t0 = ob.schedule(4, False)
    assert len(votes) == ob.VOTES and np.allclose(np.diff(votes), 7e-9)
    assert votes[0] == pytest.approx(9.5e-9)
    assert t_cal == pytest.approx(votes[-1] + 2e-9) and t0 == pytest.approx(t_cal + 3e-9)
    assert ob.tstop(4, True) == pytest.approx(t0 + (2 * ob.STEPS * 2 + 0.3) * 1e-9)
    assert ob.tstop(4, False) == pytest.approx(t0 + (2 * ob.STEPS * 3 + 0.3) * 1e-9)


def test_wire_scale_and_supply_from_the_header():
    ob = bench()
    assert ob.wscale_of("* ss\n.param vdd=0.665\n.param wscale=2\n") == 2.0
    assert ob.wscale_of(".PARAM wscale = 1\n") == 1.0
    assert ob.vdd_of("* ss\n.param vdd=0.665\n.param wscale=2\n") == pytest.approx(0.665)
    with pytest.raises(BenchError):
        ob.wscale_of(".param vdd=0.7\n")
    with pytest.raises(BenchError):
        ob.vdd_of(".param wscale=1\n")
