"""rx16/spice.py: a deck that runs gives its log and CPU time; an error, an abort or no data fails."""
import shutil

import pytest

from rx16 import spice

DECK = """* divider
{element}
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
print v(b)
{extra}
quit
.endc
.end
"""


def test_a_deck_that_runs(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH: the project cannot run without it"
    log, cpu = spice.run_deck(tmp_path, "ok", DECK.format(element="", extra=""), done_marker="v(b) = ")
    value = float(log.split("v(b) = ")[1].split()[0])
    assert value == pytest.approx(0.75, abs=1e-9)   # 3k / 4k of 1 V, not 0.25 (a swapped divider)
    assert cpu >= 0 and (tmp_path / "ok.log").read_text() == log


@pytest.mark.parametrize("element, marker", [("xbad a b nosuchcell", "v(b) = "),   # ngspice reports an error
                                             ("", "No. of Data Rows : 99")])           # the data it must write is missing
def test_an_error_or_no_data_fails(tmp_path, element, marker):
    assert shutil.which("ngspice"), "ngspice is not on PATH: the project cannot run without it"
    with pytest.raises(spice.SpiceError):
        spice.run_deck(tmp_path, "bad", DECK.format(element=element, extra=""), done_marker=marker)
