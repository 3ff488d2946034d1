"""Hand-over views of the tile: the LEF abstract (egret_taps.views.lef) against the layout,
and the tile schematic (egret_taps.tile_cells, xschem/egret_tile.sch) against the layout's
connection table.  The tile layout is built once for the module (~7 s)."""
from __future__ import annotations

import re

import pytest

from egret_taps import pdk, tools, xschem
from egret_taps import tile_cells as TC
from egret_taps.layout import dll as D
from egret_taps.layout import primitives as P
from egret_taps.layout import rows
from egret_taps.layout import tile as T
from egret_taps.views import lef as V


@pytest.fixture(scope="module", autouse=True)
def tools_and_kit():
    """The tile is built from xschem netlists (the DLL's among them) on the kit: a missing
    tool, kit or schematic is an error naming it, never a skip."""
    tools.require("xschem")
    pdk.kit()
    D.schematic()


@pytest.fixture(scope="module")
def built():
    ly = P.new_layout()
    prim = T.tile(ly)
    pins = TC.tile_pins()
    text = V.lef_text(prim.cell, pins)
    return dict(ly=ly, prim=prim, pins=pins, text=text, facts=V.layout_facts(prim.cell))


# ---------------------------------------------------------------------------
# LEF
# ---------------------------------------------------------------------------
def test_lef_matches_layout(built):
    lef = V.read_lef(built["text"])
    assert V.check(lef, built["facts"], built["pins"]) == []
    m = lef[T.TILE]
    x0, y0, x1, y1 = built["prim"].bbox_um()
    assert m["class"] == "BLOCK"
    assert m["size"] == pytest.approx((x1 - x0, y1 - y0), abs=1e-3)
    assert m["origin"] == pytest.approx((-x0, -y0), abs=1e-3)
    assert set(m["pins"]) == set(T.PINS)
    assert m["pins"]["vdd"]["use"] == "POWER" and m["pins"]["vss"]["use"] == "GROUND"
    assert m["pins"]["out"]["direction"] == "OUTPUT" and m["pins"]["ref"]["direction"] == "INPUT"
    routing = {n for n, t in V.tech_layers().items() if t == "ROUTING"}
    assert m["obs"] and set(m["obs"]) <= routing
    # the obstruction covers the fill-covered core: most of Metal1's area
    obs_area = sum((r[2] - r[0]) * (r[3] - r[1]) for r in m["obs"]["Metal1"])
    assert obs_area > 0.5 * m["size"][0] * m["size"][1]


def test_lef_pins_are_the_layout_ports(built):
    """Pin rectangles = the ports tile() returns (its own record of the labelled shapes), on the
    LEF layer named like the kit layer, inside the macro."""
    m = V.read_lef(built["text"])[T.TILE]
    x0, y0, _, _ = built["prim"].bbox_um()
    w, h = m["size"]
    for name in T.PINS:
        port = built["prim"].ports[name]
        lef_layer = V.routing_layers()[port.layer.removesuffix("_drw")]
        bx0, by0, bx1, by1 = port.box_um
        want = (lef_layer, (round(bx0 - x0, 3), round(by0 - y0, 3), round(bx1 - x0, 3), round(by1 - y0, 3)))
        got = [(l, tuple(round(v, 3) for v in r)) for l, r in m["pins"][name]["ports"]]
        assert got == [want], name
        r = want[1]
        assert 0 <= r[0] < r[2] <= w and 0 <= r[1] < r[3] <= h, name


def test_lef_layer_names_from_the_tech_lef():
    routing = V.routing_layers()
    assert routing["metal1"] == "Metal1" and routing["topmetal1"] == "TopMetal1"
    assert all(V.tech_layers()[n] == "ROUTING" for n in routing.values())


def _drop_pin(text: str, name: str) -> str:
    return re.sub(rf"  PIN {name}\n.*?  END {name}\n", "", text, flags=re.S)


def _shift_pin(text: str, name: str) -> str:
    block = re.search(rf"  PIN {name}\n.*?  END {name}\n", text, re.S).group(0)
    moved = re.sub(r"RECT (\S+)", lambda mm: f"RECT {float(mm.group(1)) + 0.5:g}", block)
    return text.replace(block, moved)


def _no_obs(text: str) -> str:
    return re.sub(r"  OBS\n.*?\n  END\n", "", text, flags=re.S)


def _obs_over_pin(text: str) -> str:
    # an obstruction rectangle on Metal5 over the left edge pins' way in, the macro's whole height
    h = float(re.search(r"SIZE \S+ BY (\S+) ;", text).group(1))
    return re.sub(r"^    LAYER Metal5 ;\n", f"    LAYER Metal5 ;\n      RECT 0 0 2 {h:g} ;\n", text, count=1, flags=re.M)


def _wrong_size(text: str) -> str:
    return re.sub(r"SIZE (\S+) BY", lambda mm: f"SIZE {float(mm.group(1)) + 1:g} BY", text)


@pytest.mark.parametrize("fault, expect", [
    (lambda t: _drop_pin(t, "b2"), "pin b2 missing"),
    (lambda t: _drop_pin(t, "vss"), "pin vss missing"),
    (lambda t: _shift_pin(t, "done"), "pin done: ports"),
    (_no_obs, "no OBS"),
    (_obs_over_pin, "between the pin and the macro edge"),
    (_wrong_size, "SIZE"),
])
def test_broken_lef_detected(built, fault, expect):
    broken = fault(built["text"])
    assert broken != built["text"]
    probs = V.check(V.read_lef(broken), built["facts"], built["pins"])
    assert any(expect in p for p in probs), probs


def test_read_lef_small_text():
    text = """VERSION 5.7 ;
MACRO m1
  CLASS BLOCK ;
  ORIGIN 1 2 ;
  SIZE 10 BY 20 ;
  PIN a
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1 0 0 1 ;  # corners in any order
      LAYER Metal3 ;
        RECT 2 2 3 3 ;
    END
  END a
  OBS
    LAYER Metal1 ;
      RECT 0 0 10 20 ;
  END
END m1
END LIBRARY
"""
    m = V.read_lef(text)["m1"]
    assert m["class"] == "BLOCK" and m["origin"] == (1.0, 2.0) and m["size"] == (10.0, 20.0)
    assert m["pins"]["a"] == {"direction": "INPUT", "use": "SIGNAL",
                              "ports": [("Metal2", (0.0, 0.0, 1.0, 1.0)), ("Metal3", (2.0, 2.0, 3.0, 3.0))]}
    assert m["obs"] == {"Metal1": [(0.0, 0.0, 10.0, 20.0)]}


def test_areas_three_ways(built):
    """The area rows' figures as the bench reports them (layout_area.figures: the generator's
    bbox) held against the written GDS read back, the LEF SIZE (the tile's LEF of this module;
    the element's from the same writer) and the datasheet the generator renders from those
    figures (its per-corner table parsed back): element area, tile width and tile height."""
    from egret_taps import crosscheck as X
    from egret_taps.benches import layout_area
    from egret_taps.layout import area_check as A
    figs = layout_area.figures(())
    m = A.measure(built["prim"].cell, built["text"], figs, pdk.BUILD / "layout" / "area_check")
    checks = A.checks(m)
    print("\n" + X.table(checks, "areas: bench bbox vs GDS read back, LEF SIZE, datasheet"))
    assert len(checks) == 9 and all(X.catches_factor_two(c) for c in checks)
    # the two sides differ by more than every tolerance, so a width/height swap shows
    w, h = m["bench"]["tile_core_area/width"], m["bench"]["tile_core_area/height"]
    assert all(abs(w - h) > 2 * c.allowed for c in checks if c.figure == A.TILE), (w, h)
    X.require(checks, "areas")


def test_committed_lef_is_current(built):
    """docs/egret_tile.lef is what `make views` writes for the current layout."""
    path = pdk.REPO / "docs" / "egret_tile.lef"
    assert path.read_text() == built["text"], "docs/egret_tile.lef is stale: python -m egret_taps.views.lef --docs"


# ---------------------------------------------------------------------------
# Tile schematic
# ---------------------------------------------------------------------------
def test_tile_schematic_files_are_generated():
    for name, text in TC.render().items():
        assert (pdk.REPO / "xschem" / name).read_text() == text, f"xschem/{name} differs: python -m egret_taps.tile_cells"


def test_tile_pin_directions():
    dirs = dict(TC.tile_pins())
    assert list(dirs) == T.PINS
    assert dirs["done"] == dirs["out"] == "out"
    assert dirs["vdd"] == dirs["vss"] == "inout"
    assert {dirs[p] for p in ("ref", "cal", "start", "b0", "b1", "b2", "b3")} == {"in"}


def test_tile_schematic_connectivity_equals_layout_reference():
    """xschem's netlist of egret_tile: the same pins, block instances and connections as the
    reference composed from CONNECT (tile_netlist with the DLL text given; without it,
    tile_netlist is the schematic's netlist) and as the CONNECT table read directly."""
    sch_text = xschem.netlist(T.TILE, lvs=True).read_text()
    ref_text = T.tile_netlist(dll_text=D.netlist_text())
    sch_pins, sch_conn = TC.block_connections(sch_text)
    ref_pins, ref_conn = TC.block_connections(ref_text)
    assert sch_pins == ref_pins == T.PINS
    assert sch_conn == ref_conn, sorted(sch_conn ^ ref_conn)
    # instances: one of each block, none else
    body = rows.parse(sch_text)[T.TILE][1]
    assert sorted(tok[-1] for tok in body) == sorted(TC.INSTANCES)
    # every block pin on the net CONNECT names (independent of either netlist's tile part)
    want = {(cell, p, T.CONNECT[cell].get(p, p)) for cell in TC.INSTANCES
            for p, _d in TC._block_pins(cell)}
    assert sch_conn == want
    # the comparison sees a miswired pin
    bad = re.sub(r"^(XDRV \S+ \S+ \S+ \S+) clksw", r"\1 tap16", sch_text, flags=re.M)
    assert bad != sch_text
    assert TC.block_connections(bad)[1] != ref_conn


def test_layout_note_lef_summary_is_written_from_the_committed_lef():
    """docs/layout.md's LEF paragraph is generated (views.lef.lef_summary) from the committed
    docs/egret_tile.lef: the committed section equals what the code writes, and a LEF of
    another size writes another section (the check can fail)."""
    from egret_taps import docsec
    lef = V
    text = lef.DOCS.read_text()
    committed = docsec.section(lef.DOC_NOTE, lef.DOC_SECTION)
    assert committed == lef.lef_summary(text), "docs/layout.md lef-summary is stale: run make views"
    m = lef.read_lef(text)["egret_tile"]
    assert f"SIZE {m['size'][0]:g} BY {m['size'][1]:g}" in committed
    other = re.sub(r"SIZE (\S+) BY (\S+) ;", lambda g: f"SIZE {float(g.group(1)) + 1:g} BY {g.group(2)} ;", text, count=1)
    assert lef.lef_summary(other) != committed
