"""Tests of the bench writer dfe_make.py: the demux's words from its documented order, dfe_sel's
reset at the start, and the committed decks as the writer makes them."""
import importlib.util
import re
from pathlib import Path

import pytest

DEV = Path(__file__).resolve().parent.parent / "benches" / "dev"
_spec = importlib.util.spec_from_file_location("dfe_make", DEV / "dfe_make.py")
dm = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(dm)


def checks(deck):
    """(net, time ps, expected bit) of each bit a deck checks, from its mismatch lines."""
    found = re.findall(r"^if bit ne (\d)\n.*\n\s*echo mismatch (\w+) at ([\d.]+) ps", deck, re.M)
    return [(net, float(t), int(bit)) for bit, net, t in found]


def test_demux_words_hold_eight_bits_in_order_q0_first():
    words = dm.demux_words(40)
    for p in range(2, 10):
        word, moving = words[4 * p]
        assert word == list(range(8 * p - 14, 8 * p - 6))   # the old bench's 8p - 16 is two bits off
        assert not moving


def test_demux_words_change_at_the_load_edges_only():
    words = dm.demux_words(40)
    # q's even half loads at ck0 rise 4k + 2 (two after the rise that launches ck2's), its odd
    # half at the ck180 rise after: a sample next to rise 4k + 2 or 4k + 3 races it
    assert all(words[r][1] for r in range(10, 38, 4))
    assert all(words[r][1] for r in range(11, 38, 4))
    assert not any(words[r][1] for r in range(8, 38, 4))
    assert words[11][0] == words[12][0] == list(range(10, 18))
    assert words[10][0] == list(range(2, 10))


def test_demux_words_unknown_at_first_and_bad_count_fails():
    assert dm.demux_words(4)[1][0] == [None] * 8
    for bad in (1, 0, "8", 8.0):
        with pytest.raises(ValueError):
            dm.demux_words(bad)


def test_demux_deck_checks_288_bits_of_the_words_it_models():
    bits = dm.prbs7(160)
    found = checks(dm.demux_deck())
    assert len(found) == 288
    first = [c for c in found if c[0] == "q0"][0]
    assert first[2] == bits[10]
    q = [c[2] for c in found if c[0].startswith("q")]
    assert q == [bits[8 * p - 14 + j] for p in range(3, 21) for j in range(8)]


def test_dfe_sel_deck_releases_reset_before_the_clocks_and_the_first_bit():
    deck = dm.dfe_sel_deck()
    assert re.search(r"^Xdut (\S+ ){8}rstn ck0 ck180 de do ye yo vdut 0 dfe_sel$", deck, re.M)
    assert re.search(r"^Vrst s_rst 0 PWL\(0 0 100\.0p 0 120\.0p \{vdd\}\)$", deck, re.M)
    assert min(t for _, t, _ in checks(deck)) > 120
    assert len(checks(deck)) == 308
    with pytest.raises(ValueError):
        dm.dfe_sel_deck(skew=200.0)   # ck180 would rise before the release


def test_committed_decks_are_the_writers():
    assert (DEV / "dfe_sel_tb.sp").read_text() == dm.dfe_sel_deck()
    assert (DEV / "demux_tb.sp").read_text() == dm.demux_deck()
