import pytest

from amitrim import crossings
from amitrim.spice import ROOT, SpiceError

CASES = ROOT / "tests/cases/crossings"


def test_includes_are_written_out_at_every_depth():
    text = crossings.expand(CASES / "deck.sp")
    assert ".include" not in text
    assert text.count("echo inner") == 2
    assert text.index("vouter outer 0 1") < text.index("\n.control")
    assert text.splitlines()[0] == "* a deck whose includes nest, also inside .control"


def test_an_include_outside_the_project_is_refused():
    with pytest.raises(SpiceError, match="nowhere.inc"):
        crossings.expand(CASES / "missing.sp")


def test_the_brownout_deck_expands_whole():
    text = crossings.expand(ROOT / "benches/brownout.sp")
    assert ".include" not in text
    assert "optran" in text and "alterparam dips=0" in text
