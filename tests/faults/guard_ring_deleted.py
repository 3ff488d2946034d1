"""Deliberate test bug (a planted fault): the charge pump's guard ring deleted (layout).

In a copy of the DLL's GDS, the p+ guard ring (the ring cell placed in the pump cell
egret_dll_cp) is removed; everything else stays, the ring's tie vias included. The guard-ring
check must fail: no closed p+ ring.

    python tests/faults/guard_ring_deleted.py in.gds out.gds [egret_dll]
"""
from __future__ import annotations

import sys

import klayout.db as kdb

PUMP = "egret_dll_cp"
RING = "ringp"               # the project's p+ ring cells: ringp_w.._h.._r..


def plant(ly: kdb.Layout, top: kdb.Cell) -> dict:
    from faults import FaultDoesNotApply
    if not ly.has_cell(PUMP):
        raise FaultDoesNotApply(f"guard_ring_deleted.py: no {PUMP} under {top.name}")
    pump = ly.cell(PUMP)
    rings = [i for i in pump.each_inst() if i.cell.name.startswith(RING)]
    if len(rings) != 1:
        raise FaultDoesNotApply(f"guard_ring_deleted.py: {len(rings)} ring instances in {PUMP} (expected 1)")
    box = rings[0].bbox()
    name = rings[0].cell.name
    rings[0].delete()
    return {"cell": PUMP, "ring": name,
            "box_um": tuple(round(c * ly.dbu, 4) for c in (box.left, box.bottom, box.right, box.top))}


if __name__ == "__main__":
    sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent.parent))
    from faults import plant_gds
    print(plant_gds(sys.argv[1], sys.argv[2], "guard_ring_deleted.py", sys.argv[3] if len(sys.argv) > 3 else "egret_dll"))
