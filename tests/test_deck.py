from pathlib import Path

import pytest

from index_sigma.spice.deck import Deck, DeckError

CASES = Path(__file__).parent / "cases"

AMPLIFIER = """* two-stage amplifier with a parameter block
.include "lib/models.lib"
.param
+ C_c={1.8e-11}
+ V_S={12} gain = 2
C2 outDC 4 {C_c}   $ compensation
V1 5 0 dc 0 ac 1 0 PULSE(0 0.3 0 1e-09 1e-09 4.99e-07 1e-06)
V2 Supply 0 dc {V_S}
I1 0 bias 1m ; bias current
.subckt stage in out
vinner in out dc 0
.param inner=1
.ends stage
.control
let vx = 1
.endc
.end
"""


def test_params_sources_and_continuations():
    deck = Deck.from_text(AMPLIFIER, "amplifier")
    assert deck.params == {"c_c": "{1.8e-11}", "v_s": "{12}", "gain": "2"}
    assert deck.sources == {"v1", "v2", "i1"}


def test_names_are_found_in_any_case():
    deck = Deck.from_text(AMPLIFIER, "amplifier")
    assert deck.parameter("C_C") == "c_c"
    assert deck.source("V2") == "v2"


def test_subcircuit_names_are_not_reachable():
    deck = Deck.from_text(AMPLIFIER, "amplifier")
    with pytest.raises(DeckError, match="no .param inner"):
        deck.parameter("inner")
    with pytest.raises(DeckError, match="no independent source vinner"):
        deck.source("vinner")


def test_unknown_names_fail_with_what_the_deck_has():
    deck = Deck.from_text(AMPLIFIER, "amplifier")
    with pytest.raises(DeckError, match=r"no .param r1 \(it has: c_c, gain, v_s\)"):
        deck.parameter("r1")
    with pytest.raises(DeckError, match="no independent source C2"):
        deck.source("C2")


def test_title_line_is_never_read():
    deck = Deck.from_text("v1 is the title\nr1 a 0 1k\n.end\n", "titled")
    assert deck.sources == frozenset()


def test_case_decks_read():
    deck = Deck.read(CASES / "rc_step.cir")
    assert deck.params == {"rval": "1k", "cval": "1p"}
    assert deck.sources == {"vin"}


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("* only a title\n.param = 1\n", "name = value"),
    ("* title\n.param a=1 stray\n", "name = value"),
    ("* title\n+ a=1\n", "continues a line"),
    ("* title\n.subckt x a\nr1 a 0 1\n", "has no .ends"),
    ("* title\n.ends\n", ".ends without .subckt"),
    ("* title\n.control\nrun\n", "no .endc"),
])
def test_garbled_deck_fails(text, message):
    with pytest.raises(DeckError, match=message):
        Deck.from_text(text, "garbled")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(DeckError, match="can't be read"):
        Deck.read(tmp_path / "none.cir")
