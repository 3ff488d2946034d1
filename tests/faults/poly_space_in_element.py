"""Deliberate test bug (a planted fault): poly-to-poly spacing cut in one element (layout).

In a copy of the element's GDS, the gate pad of MBLEED (the poly polygon facing the last
finger of MCTL across the strip's end, below its Activ) grows a GatPoly tab towards that
finger until the two are Gat.b - 0.05 um apart (0.13 um against 0.18 um). The tab stays in
the field: at least Gat.d from every Activ, at least Gat.b from every other poly, and Gat.a
tall, so the kit DRC must report Gat.b at the tab and nothing else.

    python tests/faults/poly_space_in_element.py in.gds out.gds [egret_element]
"""
from __future__ import annotations

import sys

import klayout.db as kdb

from egret_taps.layout.rules import R, layer

SHORT_BY = 0.05          # um below Gat.b


def _region(cell: kdb.Cell, name: str) -> kdb.Region:
    ly = cell.layout()
    return kdb.Region(cell.begin_shapes_rec(ly.layer(*layer(name)))).merged()


def plant(ly: kdb.Layout, top: kdb.Cell) -> dict:
    from faults import FaultDoesNotApply
    du = lambda v: int(round(v / ly.dbu))          # noqa: E731
    poly, act = _region(top, "gatpoly_drw"), _region(top, "activ_drw")
    polys = list(poly.each())
    # MCTL: the poly comb with the most gates (pieces over Activ)
    gates = [(kdb.Region(p) & act) for p in polys]
    k = max(range(len(polys)), key=lambda i: gates[i].count())
    if gates[k].count() < 2:
        raise FaultDoesNotApply("poly_space_in_element.py: no multi-finger gate (MCTL) in the cell")
    finger = max(gates[k].each(), key=lambda g: g.bbox().right).bbox()
    comb = polys[k].bbox()
    x_f = finger.right
    # the finger's poly below its Activ: its end cap, down to the comb's bottom
    cap = kdb.Box(finger.left, comb.bottom, finger.right, finger.bottom)
    # the nearest other poly polygon to the right that faces the end cap
    faces = [p for i, p in enumerate(polys) if i != k and p.bbox().left > x_f
             and p.bbox().bottom < cap.top and p.bbox().top > cap.bottom]
    if not faces:
        raise FaultDoesNotApply("poly_space_in_element.py: no poly faces MCTL's last finger below its Activ")
    pad_poly = min(faces, key=lambda p: p.bbox().left)
    pad = pad_poly.bbox()
    # the pad's own extent along its left edge, and up to Gat.d below the finger's Activ
    edge = (kdb.Region(pad_poly) & kdb.Region(kdb.Box(pad.left, pad.bottom, pad.left + 1, pad.top))).bbox()
    tab = kdb.Box(x_f + du(R.gat_b - SHORT_BY), edge.bottom, pad.left, min(edge.top, finger.bottom - du(R.gat_d)))
    # the tab must cut nothing but the one space: field only, Gat.a tall, clear of other poly
    others = kdb.Region([p for i, p in enumerate(polys) if i != k and p != pad_poly])
    if tab.width() <= 0 or tab.height() < du(R.gat_a):
        raise FaultDoesNotApply(f"poly_space_in_element.py: no room for the tab ({tab})")
    if not act.interacting(kdb.Region(tab.enlarged(du(R.gat_d) - 1, du(R.gat_d) - 1))).is_empty():
        raise FaultDoesNotApply("poly_space_in_element.py: the tab would come within Gat.d of Activ")
    if not others.interacting(kdb.Region(tab.enlarged(du(R.gat_b) - 1, du(R.gat_b) - 1))).is_empty():
        raise FaultDoesNotApply("poly_space_in_element.py: the tab would come within Gat.b of other poly")
    top.shapes(ly.layer(*layer("gatpoly_drw"))).insert(tab)
    return {"rule": "Gat.b", "space_um": round(R.gat_b - SHORT_BY, 4),
            "box_um": tuple(round(v * ly.dbu, 4) for v in (x_f, tab.bottom, tab.right, tab.top))}


if __name__ == "__main__":
    sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent))
    from faults import plant_gds
    print(plant_gds(sys.argv[1], sys.argv[2], "poly_space_in_element.py",
                    sys.argv[3] if len(sys.argv) > 3 else "egret_element"))
