import numpy as np
import pytest

from rx16 import mismatch

NET = """.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2  $ pull-up
Nn y a vss vss nmos_lvt l=20n nfin=2  $ pull-down
.ends inv
.subckt buf a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
Cw m vss 0.15f
.ends buf
.subckt other a vss
Nx a a vss vss nmos_lvt l=20n nfin=2
.ends other
"""


def test_each_instance_path_draws_its_own():
    text, top, draws = mismatch.uniquify(NET, "buf", seed=3)
    assert set(draws) == {"x1.Np", "x1.Nn", "x2.Np", "x2.Nn"}
    assert len(set(draws.values())) == 4
    assert top == "buf_s3"
    assert text.count(".subckt inv_s3") == 2          # one copy an instance
    assert text.count("delvtrand=") == 4 and "$ pull-up" in text


def test_a_fixed_seed_repeats_and_another_differs():
    a = mismatch.uniquify(NET, "buf", seed=5)
    assert mismatch.uniquify(NET, "buf", seed=5) == a
    assert mismatch.uniquify(NET, "buf", seed=6)[2] != a[2]


def test_cells_limit_the_draws():
    _, _, draws = mismatch.uniquify(NET, "buf", seed=1, cells=["buf"])
    assert len(draws) == 4                            # devices below a named cell
    _, _, none = mismatch.uniquify(NET, "buf", seed=1, cells=["other"])
    assert none == {}


def test_sigma_over_many_draws():
    body = "\n".join(f"Nm{i} d g s b nmos_lvt l=20n nfin=2" for i in range(4000))
    _, _, draws = mismatch.uniquify(f".subckt big d g s b\n{body}\n.ends big\n", "big", seed=11, sigma=0.015)
    values = np.array(list(draws.values()))
    assert np.std(values) == pytest.approx(0.015, rel=0.05)
    assert abs(np.mean(values)) < 0.0015
    _, _, half = mismatch.uniquify(f".subckt big d g s b\n{body}\n.ends big\n", "big", seed=11, sigma=0.0075)
    assert np.std(list(half.values())) == pytest.approx(0.0075, rel=0.05)


def test_continuation_line_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.uniquify(NET.replace("x1 a m vdd vss inv", "x1 a m\n+ vdd vss inv"), "buf", seed=1)


def test_missing_ends_fails():
    with pytest.raises(mismatch.MismatchError):
        mismatch.uniquify(NET.replace(".ends other\n", ""), "buf", seed=1)


def test_missing_top_and_a_second_delvtrand_fail():
    with pytest.raises(mismatch.MismatchError):
        mismatch.uniquify(NET, "nosuch", seed=1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.uniquify(NET.replace("nfin=2  $ pull-down", "nfin=2 delvtrand=0.01"), "buf", seed=1)
