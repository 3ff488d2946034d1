"""Deliberate test bug (a planted fault): the control net opened inside the line (layout).

In a copy of the line's GDS, element E7 (the eighth element from the left, D0 first) is
replaced by a copy of the element cell whose vctrl track (Metal2, the full cell width) is cut
on both sides of the Via1 that takes vctrl down to MCTL's gate contact. The track is the
line's vctrl (the elements abut it), so the net opens in three: D0..E6 stay on the vctrl pin
(its label sits at the line's left end), E7's control gate floats on the via's own landing,
and E8..D17 are cut off from the pin. Only MCTL's gate is on vctrl: the kit LVS must fail,
name vctrl and find no device but MCTL connected otherwise (E7's among them).

    python tests/faults/open_vctrl_in_line.py in.gds out.gds [egret_line16]
"""
from __future__ import annotations

import sys

import klayout.db as kdb

from egret_taps.layout.rules import R, layer

AT = 7                       # element index from the left (D0 = 0)
ELEMENT = "egret_element"


def plant(ly: kdb.Layout, top: kdb.Cell) -> dict:
    from faults import FaultDoesNotApply
    du = lambda v: int(round(v / ly.dbu))          # noqa: E731
    insts = sorted((i for i in top.each_inst() if i.cell.name == ELEMENT), key=lambda i: i.trans.disp.x)
    if len(insts) <= AT:
        raise FaultDoesNotApply(f"open_vctrl_in_line.py: {top.name} has {len(insts)} {ELEMENT} instances")
    label = [s.text for s in top.shapes(ly.layer(*layer("metal2_text"))).each()
             if s.is_text() and s.text.string == "vctrl"]
    if len(label) != 1:
        raise FaultDoesNotApply(f"open_vctrl_in_line.py: {len(label)} vctrl labels on Metal2 in {top.name}")
    inst = insts[AT]
    y = (inst.trans.inverted() * kdb.Point(label[0].x, label[0].y)).y     # in the element's frame
    el = inst.cell
    bad = ly.cell(ly.add_cell(ELEMENT + "_vctrl_open"))
    bad.copy_tree(el)
    li2, liv = ly.layer(*layer("metal2_drw")), ly.layer(*layer("via1_drw"))
    m2 = kdb.Region(bad.shapes(li2)).merged()
    bb = el.bbox()
    track = m2.interacting(kdb.Region(kdb.Box(bb.left, y, bb.right, y + 1)))
    if track.count() != 1 or track.bbox().width() < bb.width() * 0.99:
        raise FaultDoesNotApply("open_vctrl_in_line.py: no full-width vctrl track at the label's height")
    tb = track.bbox()
    vias = kdb.Region(bad.shapes(liv)) & kdb.Region(tb)
    if vias.count() != 1:
        raise FaultDoesNotApply(f"open_vctrl_in_line.py: {vias.count()} Via1 on the vctrl track (expected 1)")
    v = vias.bbox()
    enc = du(R.mn_c1)
    pad = kdb.Box(v.left - enc, tb.bottom, v.right + enc, tb.top)       # the via keeps its landing
    gap = pad.enlarged(du(R.mn_b), 0)                                    # a Metal2 space each side
    bad.shapes(li2).clear()
    bad.shapes(li2).insert((m2 - kdb.Region(gap)) + kdb.Region(pad))
    inst.cell_index = bad.cell_index()
    cut = inst.trans * gap
    return {"net": "vctrl", "element": AT, "cell": bad.name,
            "box_um": tuple(round(c * ly.dbu, 4) for c in (cut.left, cut.bottom, cut.right, cut.top))}


if __name__ == "__main__":
    sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent))
    from faults import plant_gds
    print(plant_gds(sys.argv[1], sys.argv[2], "open_vctrl_in_line.py",
                    sys.argv[3] if len(sys.argv) > 3 else "egret_line16"))
