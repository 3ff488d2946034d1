"""The project's own layout check: the charge pump is enclosed by a closed, tied guard ring.

    check_gds(gds, top, cp_cell="egret_dll_cp", tie_net="vss") -> GuardResult
    check_cell(cell, ...) -> GuardResult              (a cell of an open Layout)

Geometric, on the GDS (flattened below each instance of the pump cell):

* devices of the pump: every MOS gate (Activ AND GatPoly) and every poly resistor body
  (PolyRes) in the pump cell;
* ring candidates: the pump cell's Activ polygons that have a hole and lie inside pSD
  (a p+ ring) and carry contacts; the ring is *closed* when such a polygon exists (a gap
  leaves no hole);
* *encloses*: every device lies inside the hole of one ring;
* *tied*: the ring's net (Activ - Cont - Metal1 - Via1 - Metal2 connectivity from the
  layout, net names from the pin texts) is `tie_net`.

Each instance of the pump cell in `top` is checked (the pump alone: `top` = the pump).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from egret_taps.layout.rules import layer


@dataclass
class GuardResult:
    ok: bool
    instances: int
    devices: int
    problems: list[str] = field(default_factory=list)

    def summary(self) -> str:
        if self.ok:
            return f"guard ring: closed, tied, encloses all {self.devices} devices ({self.instances} pump instance(s))"
        return "guard ring: FAIL - " + "; ".join(self.problems)


def _li(ly: kdb.Layout, name: str) -> int:
    return ly.layer(*layer(name))


def _region(cell: kdb.Cell, name: str) -> kdb.Region:
    ly = cell.layout()
    return kdb.Region(cell.begin_shapes_rec(_li(ly, name))).merged()


def _ring_net_names(ly: kdb.Layout, top: kdb.Cell, ring_pts: list[kdb.Point]) -> list[str]:
    """Names of the nets at points on the ring's Activ (Activ minus GatPoly - Cont - M1 -
    Via1 - M2, net names from the Metal1/Metal2 texts)."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    act_all = l2n.make_layer(_li(ly, "activ_drw"), "act_all")
    poly = l2n.make_layer(_li(ly, "gatpoly_drw"), "poly")
    act = act_all - poly                      # source/drain/tie diffusion: gates cut it
    l2n.register(act, "act")
    cont = l2n.make_layer(_li(ly, "cont_drw"), "cont")
    m1 = l2n.make_layer(_li(ly, "metal1_drw"), "m1")
    v1 = l2n.make_layer(_li(ly, "via1_drw"), "v1")
    m2 = l2n.make_layer(_li(ly, "metal2_drw"), "m2")
    t1 = l2n.make_text_layer(_li(ly, "metal1_text"), "t1")
    t2 = l2n.make_text_layer(_li(ly, "metal2_text"), "t2")
    for a in (act, cont, m1, v1, m2):
        l2n.connect(a)
    l2n.connect(act, cont)
    l2n.connect(cont, m1)
    l2n.connect(m1, v1)
    l2n.connect(v1, m2)
    l2n.connect(m1, t1)
    l2n.connect(m2, t2)
    l2n.extract_netlist()
    names = []
    for pt in ring_pts:
        net = l2n.probe_net(act, kdb.DPoint(pt.x * ly.dbu, pt.y * ly.dbu))
        names.append(net.expanded_name() if net is not None else None)
    return names


def check_cell(top: kdb.Cell, cp_cell: str = "egret_dll_cp", tie_net: str = "vss") -> GuardResult:
    ly = top.layout()
    if not ly.has_cell(cp_cell):
        return GuardResult(False, 0, 0, [f"no cell {cp_cell} in the layout"])
    cp = ly.cell(cp_cell)
    if top.cell_index() == cp.cell_index():
        trans = [kdb.ICplxTrans()]
    else:
        trans = []
        it = top.begin_instances_rec()
        while not it.at_end():
            if it.inst_cell().cell_index() == cp.cell_index():
                trans.append(it.trans() * it.inst_trans())
            it.next()
        if not trans:
            return GuardResult(False, 0, 0, [f"{cp_cell} is not placed in {top.name}"])
    act = _region(cp, "activ_drw")
    gates = act & _region(cp, "gatpoly_drw")
    res = _region(cp, "polyres_drw")
    devices = (gates + res).merged()
    n_dev = devices.count()
    psd = _region(cp, "psd_drw")
    cont = _region(cp, "cont_drw")
    problems = []
    if n_dev == 0:
        problems.append("no devices in the pump cell")
    rings = []
    for poly in act.each():
        if poly.holes() == 0:
            continue
        pr = kdb.Region(poly)
        if not (pr - psd).is_empty():
            continue                      # not a p+ ring
        if (cont & pr).is_empty():
            continue                      # no contacts: not a tie
        for h in range(poly.holes()):
            hole = kdb.Region(kdb.Polygon([p for p in poly.each_point_hole(h)]))
            rings.append((poly, hole))
    if not rings:
        problems.append(f"no closed p+ ring (an Activ polygon with a hole, in pSD, contacted) in the pump cell {cp_cell}")
    else:
        inside = kdb.Region()
        for _, hole in rings:
            inside += hole
        outside = devices - inside
        if not outside.is_empty():
            problems.append(f"{outside.count()} device region(s) of the pump outside the ring, e.g. at "
                            f"{outside.bbox().center()}")
        # tie: probe the ring's net in each instance
        pts = []
        for tr in trans:
            for poly, _ in rings:
                part = poly.decompose_trapezoids()[0]      # a rectangle of the ring band
                pts.append(tr * part.bbox().center())
        names = _ring_net_names(ly, top, pts)
        for n in names:
            if n is None or n.lower() != tie_net.lower():
                problems.append(f"ring not tied to {tie_net} (its net: {n})")
                break
    return GuardResult(not problems, len(trans), n_dev, problems)


def check_gds(gds: Path | str, top: str, cp_cell: str = "egret_dll_cp", tie_net: str = "vss") -> GuardResult:
    ly = kdb.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        return GuardResult(False, 0, 0, [f"no top cell {top} in {gds}"])
    return check_cell(ly.cell(top), cp_cell, tie_net)
