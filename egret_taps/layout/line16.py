"""Layout of the 16-tap line (xschem/egret_line16.sch): 18 elements abutted on one pitch.

``line16(layout=None) -> Prim`` draws cell ``egret_line16``: the dummy D0 (driven by
``in``, its output is tap0), E1..E16 (E_k drives tap_k) and the dummy load D17 (its
output left open, as in the schematic), all the same :func:`element.element` cell placed
on the element's own width as pitch.  The elements share their vdd/vss rails, NWell,
implants and the vctrl Metal2 track by abutment; the out of one element meets the in of
the next on the in/out Metal2 track at the common cell edge.

Each tap is picked up at that cell edge with a Via2 and taken on a Metal3 stub below the
line (pin ``tap<k>`` at the stub's lower end), so the tap multiplexer can be wired from
underneath.  Pins: in (Metal2, left), vctrl (Metal2, left end of the track), vdd/vss
(Metal1 rails), tap0..tap16 (Metal3).  The pin list is checked against the schematic's
netlist.
"""
from __future__ import annotations

import klayout.db as kdb

from egret_taps.layout import element as E
from egret_taps.layout import primitives as P
from egret_taps.layout.rules import R
from egret_taps.layout.stick import Sketch

du, du_up, um = P.du, P.du_up, P.um
CELL = "egret_line16"
NTAPS = 17
NELEM = NTAPS + 1          # D0, E1..E16, D17


def schematic_pins() -> list[str]:
    from egret_taps import line
    return line.pins(line.line_subckt(), CELL)


def line16(layout: kdb.Layout | None = None, *, name: str = CELL, cut_vctrl_at: int | None = None,
           pins: bool = True) -> P.Prim:
    """The line cell.  `cut_vctrl_at` (planted fault) uses an element whose vctrl track
    is cut at that position."""
    ly, cell, new = P._get_or_make(layout, name)
    el = E.element(ly, pins=False)
    bad = E.element(ly, name=E.CELL + "_cutvctrl", pins=False, cut_vctrl=True) if cut_vctrl_at is not None else None
    Wd = du(el.params["width"])
    y_io = du(el.params["y_io"])
    sk = Sketch()
    ports = {}
    if new:
        for i in range(NELEM):
            use = bad if (bad is not None and i == cut_vctrl_at) else el
            use.place(cell, um(i * Wd), 0.0)
        x0, y0, x1, y1 = (du(v) for v in el.bbox_um())
        # tap pick-ups: Via2 on the in/out track at each element's right edge
        mnw = du_up(R.mn_a)
        y_stub = y0 - du_up(R.mn_b)              # stub ends below the cell's lowest shape
        for k in range(NTAPS):
            x = (k + 1) * Wd
            sk.via(2, x, y_io, "x", "y")
            stub = sk.rect("metal3_drw", x - mnw // 2, y_stub - mnw, x + mnw // 2, y_io + mnw)
            pin = kdb.Box(stub.left, stub.bottom, stub.right, stub.bottom + 2 * mnw)
            ports[f"tap{k}"] = P.Port(f"tap{k}", "metal3_drw", pin)
        el_ports = el.ports
        W = NELEM * Wd
        ports["in"] = el_ports["in"]
        ports["vctrl"] = P.Port("vctrl", "metal2_drw", kdb.Box(0, el_ports["vctrl"].box.bottom,
                                                               du(1.0), el_ports["vctrl"].box.top))
        for r in ("vdd", "vss"):
            b = el_ports[r].box
            ports[r] = P.Port(r, "metal1_drw", kdb.Box(0, b.bottom, W, b.top))
        if pins:
            for k, p in ports.items():
                sk.label(p.layer, k, p.box)
        sk.write(ly, cell)
    missing = set(schematic_pins()) ^ set(ports) if new else set()
    if missing:
        raise ValueError(f"line layout pins differ from the schematic: {sorted(missing)}")
    return P._prim(ly, cell, ports, dict(pitch=el.params["width"], n=NELEM))
