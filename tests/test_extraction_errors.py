"""Extraction never drops what it cannot read (issue 24, item 11): a kit layer the extractor
does not know, a capacitor line it cannot parse and a fill rule the kit lacks are errors
naming the layer, the line or the rule.  Cheap: no LVS, no Magic, small in-memory layouts."""
from __future__ import annotations

import klayout.db as kdb
import pytest

from egret_taps import pdk, pex
from egret_taps.layout import fill as F


# ---------------------------------------------------------------------------
# kit layers
# ---------------------------------------------------------------------------
def test_a_deck_layer_the_extractor_does_not_know_is_an_error_naming_it(monkeypatch):
    """classify_layers: the deck's conductors are classified, its label layers are ignored by
    name (DECK_LAYERS_IGNORED, with the reason), any other layer is a PexError naming it."""
    known = {"l1": "metal1_con", "l2": "via1_drw", "l3": "metal1_text", "l4": "nwell_text"}
    monkeypatch.setattr(pex, "deck_layer_names", lambda text: dict(known))
    assert pex.classify_layers("") == {"l1": "Metal1", "l2": "Via1"}
    assert all(pex.DECK_LAYERS_IGNORED[k] for k in ("metal1_text", "nwell_text"))   # each with its reason
    monkeypatch.setattr(pex, "deck_layer_names", lambda text: dict(known, l5="metal9_con"))
    with pytest.raises(pex.PexError, match=r"metal9_con \(l5\)"):
        pex.classify_layers("")


def test_every_layer_of_the_kit_deck_is_classified_or_ignored_with_a_reason():
    """The kit's own general_connections.lvs: every layer it connects is a conductor of the
    extractor or ignored by name; nothing is dropped unnamed."""
    deck = {x for ab in pdk.lvs_general_connections() for x in ab}
    unknown = sorted(deck - set(pex.DECK_LAYERS) - set(pex.DECK_LAYERS_IGNORED))
    assert not unknown, f"deck layers the extractor neither classifies nor ignores: {unknown}"
    assert not set(pex.DECK_LAYERS) & set(pex.DECK_LAYERS_IGNORED)


def _layout():
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t_layers")
    return ly, top


def test_a_filler_layer_the_kit_does_not_define_is_an_error_naming_it(monkeypatch):
    ly, top = _layout()
    top.shapes(ly.layer(*pdk.layer("metal2_filler"))).insert(kdb.Box(0, 0, 4000, 4000))
    got = pex.fill_regions(ly, top)
    assert set(got) == {"Metal2"} and got["Metal2"].area() == 4000 * 4000
    monkeypatch.setattr(pex, "FILL_LAYERS", dict(pex.FILL_LAYERS, metal9_filler="Metal9"))
    with pytest.raises(KeyError, match="metal9_filler"):
        pex.fill_regions(ly, top)


def test_a_text_layer_the_kit_does_not_define_is_an_error_naming_it(monkeypatch):
    ly, top = _layout()
    top.shapes(ly.layer(*pdk.layer("metal1_text"))).insert(kdb.Text("a", kdb.Trans(kdb.Point(100, 200))))
    pins = pex._pins_from_gds(ly, top, {})
    assert pins == {"a": [("Metal1", kdb.Point(100, 200))]}
    monkeypatch.setattr(pex, "_TEXT_OF", dict(pex._TEXT_OF, Metal9="metal9_text"))
    with pytest.raises(KeyError, match="metal9_text"):
        pex._pins_from_gds(ly, top, {})


# ---------------------------------------------------------------------------
# capacitor lines
# ---------------------------------------------------------------------------
GOOD = "* extracted\n.subckt x a b\nC1 a b 2f\nc2 a_n1 vss 1e-15 $ **FLOATING\nR1 a b 10\n.ends x\n"


def test_capacitor_lines_parse_and_an_unreadable_one_is_an_error_naming_it():
    assert pex.cap_lines(GOOD) == [("a", "b", pytest.approx(2e-15)), ("a_n1", "vss", pytest.approx(1e-15))]
    assert pex.net_caps(GOOD) == pytest.approx({"a": 3e-15, "b": 2e-15, "vss": 1e-15})
    assert pex.pair_caps(GOOD) == pytest.approx({("a", "b"): 2e-15, ("a", "vss"): 1e-15})
    bad_value = GOOD.replace("C1 a b 2f", "C1 a b {cpar}")
    short = GOOD.replace("C1 a b 2f", "C1 a b")
    for reader in (pex.cap_lines, pex.net_caps, pex.pair_caps):
        with pytest.raises(pex.PexError, match=r"line 3: value '\{cpar\}' is no number: 'C1 a b \{cpar\}'"):
            reader(bad_value)
        with pytest.raises(pex.PexError, match=r"line 3 has 3 fields.*'C1 a b'"):
            reader(short)


# ---------------------------------------------------------------------------
# fill rules
# ---------------------------------------------------------------------------
def test_a_missing_fill_rule_is_an_error_naming_it_even_beside_one_that_exists():
    assert F._r("AFil.a") == pytest.approx(5.0)           # the kit's Activ filler size, um
    assert F._r("MFil.b", "MFil.c") == pytest.approx(0.6)  # the larger of 0.6 and 0.42 um
    with pytest.raises(KeyError, match="NoSuch.x"):
        F._r("AFil.a", "NoSuch.x")
    with pytest.raises(KeyError, match="NoSuch.x"):
        F._r("NoSuch.x", "AFil.a")


def test_add_fill_names_a_rule_the_kit_lacks(monkeypatch):
    """add_fill on a small cell with the kit's MFil.c (Metal filler to Metal, 0.42 um) taken
    away: the fill is not drawn with a smaller keep-out, it stops naming the rule."""
    real = F.rule

    def rule(name):
        if name == "MFil.c":
            raise KeyError(f"rule {name!r} has no value in sg13g2_maximal.drc")
        return real(name)
    ly = kdb.Layout()
    ly.dbu = 0.001
    cell = ly.create_cell("t_fill_rule")
    cell.shapes(ly.layer(*pdk.layer("metal1_drw"))).insert(kdb.Box(0, 0, 30000, 30000))
    counts = F.add_fill(cell)
    assert counts["metal2_filler"] > 0
    monkeypatch.setattr(F, "rule", rule)
    cell2 = ly.create_cell("t_fill_rule2")
    cell2.shapes(ly.layer(*pdk.layer("metal1_drw"))).insert(kdb.Box(0, 0, 30000, 30000))
    with pytest.raises(KeyError, match="MFil.c"):
        F.add_fill(cell2)
