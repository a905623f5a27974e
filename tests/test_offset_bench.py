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
