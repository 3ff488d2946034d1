"""Deliberate test bug (a planted fault): two signal nets of the DLL shorted (layout).

In a copy of the DLL's GDS, a Metal4 bar joins the risers of the pins cal (the calibration
request, an input) and done (the end of the burst, an output) where they reach the cell's top
edge, 0.62 um apart with nothing between them. The kit LVS must fail and name the two nets.

    python tests/faults/short_in_dll.py in.gds out.gds [egret_dll]
"""
from __future__ import annotations

import sys

import klayout.db as kdb

from egret_taps.layout.rules import R, layer

NETS = ("cal", "done")


def plant(ly: kdb.Layout, top: kdb.Cell) -> dict:
    from faults import FaultDoesNotApply
    du = lambda v: int(round(v / ly.dbu))          # noqa: E731
    li = ly.layer(*layer("metal4_drw"))
    m4 = kdb.Region(top.begin_shapes_rec(li)).merged()
    texts = {s.text.string: s.text for s in top.shapes(ly.layer(*layer("metal4_text"))).each() if s.is_text()}
    risers = []
    for n in NETS:
        if n not in texts:
            raise FaultDoesNotApply(f"short_in_dll.py: no Metal4 label {n} on {top.name}")
        t = texts[n]
        hit = m4.interacting(kdb.Region(kdb.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1)))
        if hit.count() != 1:
            raise FaultDoesNotApply(f"short_in_dll.py: the label {n} sits on {hit.count()} Metal4 shapes")
        risers.append(hit)
    a, b = (r.bbox() for r in risers)
    y1 = min(a.top, b.top)
    bar = kdb.Box(min(a.left, b.left), y1 - du(R.mn_a) * 2, max(a.right, b.right), y1)
    # nothing but the two risers under the bar (and a Metal4 space around it)
    others = m4 - risers[0] - risers[1]
    if not others.interacting(kdb.Region(bar.enlarged(du(R.mn_b), du(R.mn_b)))).is_empty():
        raise FaultDoesNotApply("short_in_dll.py: other Metal4 lies near the bar between the two risers")
    top.shapes(li).insert(bar)
    return {"nets": list(NETS),
            "box_um": tuple(round(c * ly.dbu, 4) for c in (bar.left, bar.bottom, bar.right, bar.top))}


if __name__ == "__main__":
    sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent))
    from faults import plant_gds
    print(plant_gds(sys.argv[1], sys.argv[2], "short_in_dll.py", sys.argv[3] if len(sys.argv) > 3 else "egret_dll"))
