"""Tests of the corner header: crossings carry their changes and the locked corner's process."""
import importlib.util
from pathlib import Path

import pytest

_spec = importlib.util.spec_from_file_location("spice_header", Path(__file__).resolve().parent.parent / "tools" / "spice_header.py")
sh = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(sh)


@pytest.fixture(autouse=True)
def kit(tmp_path, monkeypatch):
    """A stand-in model folder, so the header's check for the model file passes without the kit."""
    folder = tmp_path / "asap7" / "models" / "ngspice"
    folder.mkdir(parents=True)
    for process in ("TT", "SS", "FF"):
        (folder / f"7nm_{process}.pm").write_text("* stand-in\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def lines(text):
    return [line for line in text.splitlines() if not line.startswith("*")]


def param(text, name):
    hits = [line.split("=", 1)[1] for line in text.splitlines() if line.startswith(f".param {name}=")]
    assert len(hits) == 1, text
    return float(hits[0])


def test_locked_corner_unchanged():
    text = sh.header("ss")
    assert "7nm_SS.pm" in text and ".temp 105\n" in text
    assert param(text, "vdd") == 0.665 and param(text, "rspread") == 1.2 and param(text, "cspread") == 1.2


def test_ff_hot_keeps_fast_models_at_low_supply_and_hot():
    text = sh.header("ff_hot")
    assert "7nm_FF.pm" in text and "7nm_SS.pm" not in text
    assert ".temp 105\n" in text and param(text, "vdd") == 0.665
    assert param(text, "rspread") == 0.8 and param(text, "cspread") == 0.8


def test_ss_cold_and_passive_crossings():
    cold = sh.header("ss_cold")
    assert "7nm_SS.pm" in cold and ".temp -20\n" in cold and param(cold, "vdd") == 0.665
    lo = sh.header("ss_rc_lo")
    assert "7nm_SS.pm" in lo and ".temp 105\n" in lo
    assert param(lo, "rspread") == 0.8 and param(lo, "cspread") == 0.8
    hi = sh.header("ff_rc_hi")
    assert "7nm_FF.pm" in hi and ".temp -20\n" in hi and param(hi, "rspread") == 1.2


def test_set_equals_named_crossing():
    named = lines(sh.header("ff_hot"))
    by_set = lines(sh.header("ff", ["vdd=0.665", "temp=105"]))
    assert named == by_set


def test_set_changes_one_parameter_only():
    text = sh.header("tt", ["wscale=2"])
    assert param(text, "wscale") == 2 and param(text, "rspread") == 1 and ".temp 25\n" in text


@pytest.mark.parametrize("bad", ["temp=abc", "vdd=", "vdd=nan", "nokit=1", "temp", "temp=1e9", "vdd=7"])
def test_garbled_or_unknown_set_fails(bad):
    with pytest.raises(SystemExit):
        sh.header("tt", [bad])


def test_unknown_corner_fails():
    with pytest.raises(SystemExit):
        sh.header("nokit")


def test_missing_model_file_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "none"))
    with pytest.raises(SystemExit):
        sh.header("tt_cold")
