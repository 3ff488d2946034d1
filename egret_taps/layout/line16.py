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


def tapped_line(layout: kdb.Layout | None, name: str, n_elem: int, taps: list[int], *,
                pin_names: dict | None = None, pins: bool = True,
                schematic: list[str] | None = None) -> P.Prim:
    """`n_elem` elements abutted on their pitch (element i drives node n_i at its right edge);
    under each node in `taps` a tap buffer (egret_tapbuf, on the element pitch, centred on
    the node's pick-up) whose output is the pin tap<k>.  `pin_names` renames pins (the
    replica's tap0 is its out).

    Each node is picked up with a Via2 on the in/out track at the element edge and taken
    down on a Metal3 stub to its buffer's input (Via2 landing at the buffer's a contact),
    so every node carries: the next element's input, one buffer input, the same stub.  The
    buffer row hangs under the elements' vss rail (the buffers take that rail and its p+
    tie); its own vdd rail at the bottom is joined to the elements' vdd rail by a Metal3
    riser at the row's right end, over the last element (where no stub runs)."""
    from egret_taps.layout import tapbuf as TB
    rename = pin_names or {}
    ly, cell, new = P._get_or_make(layout, name)
    el = E.element(ly, pins=False)
    Wd = du(el.params["width"])
    y_io = du(el.params["y_io"])
    tb = TB.tapbuf(ly, width=el.params["width"], pins=False)
    x_in, y_in = du(tb.params["x_in"]), du(tb.params["y_in"])
    sk = Sketch()
    ports = {}
    if new:
        for i in range(n_elem):
            el.place(cell, um(i * Wd), 0.0)
        mnw = du_up(R.mn_a)
        for k in taps:
            x = (k + 1) * Wd
            cell.insert(kdb.CellInstArray(tb.cell.cell_index(), kdb.Trans(x - x_in, 0)))
            sk.via(2, x, y_io, "x", "y")
            sk.rect("metal3_drw", x - mnw // 2, y_in - mnw // 2, x + mnw // 2, y_io + mnw)
            pb = tb.ports["y"].box.moved(x - x_in, 0)
            pname = rename.get(f"tap{k}", f"tap{k}")
            ports[pname] = P.Port(pname, "metal4_drw", pb)
        # the buffer row's vdd rail to the elements' vdd rail: a Metal3 riser over the last
        # element, clear of the last buffer's Metal3 landings
        el_ports = el.ports
        W = n_elem * Wd
        vb = tb.ports["vdd"].box
        vt = el_ports["vdd"].box
        land = [tb.ports["a"].box.moved(x_k - x_in, 0) for x_k in [(taps[-1] + 1) * Wd]]
        xr = E._snap_up((n_elem - 1) * Wd + Wd // 2)
        if any(abs(xr - b.center().x) < du(0.8) for b in land):
            xr = E._snap_up(xr + du(0.8))
        yb = E._snap_up((vb.bottom + vb.top) // 2)
        yt = E._snap_dn((vt.bottom + vt.top) // 2)
        # landings along x: the top rail is one Metal2 space above the vctrl track
        v1 = du(R.v1_a)
        for y in (yb, yt):
            sk.via(1, xr, y, "x", "x")
            sk.via(2, xr, y, "x", "y")
            h = v1 // 2 + du_up(R.v1_c)
            sk.add("metal2_drw", P._min_area(kdb.Box(xr - h, y - h, xr + h, y + h), R.mn_d, "x"))
        sk.rect("metal3_drw", xr - mnw // 2, yb, xr + mnw // 2, yt)
        ports[rename.get("in", "in")] = el_ports["in"]
        ports["vctrl"] = P.Port("vctrl", "metal2_drw", kdb.Box(0, el_ports["vctrl"].box.bottom,
                                                               du(1.0), el_ports["vctrl"].box.top))
        for r in ("vdd", "vss"):
            b = el_ports[r].box
            ports[r] = P.Port(r, "metal1_drw", kdb.Box(0, b.bottom, W, b.top))
        if pins:
            for k, p in ports.items():
                sk.label(p.layer, k, p.box)
        sk.write(ly, cell)
    if new and schematic is not None:
        missing = set(schematic) ^ set(ports)
        if missing:
            raise ValueError(f"{name} layout pins differ from the schematic: {sorted(missing)}")
    return P._prim(ly, cell, ports, dict(pitch=el.params["width"], n=n_elem))


def line16(layout: kdb.Layout | None = None, *, name: str = CELL, pins: bool = True) -> P.Prim:
    """The line cell: D0, E1..E16, D17 and the 17 tap buffers."""
    ly = layout if layout is not None else None
    exists = ly is not None and ly.has_cell(name)
    return tapped_line(layout, name, NELEM, list(range(NTAPS)), pins=pins,
                       schematic=None if exists else schematic_pins())


REPLICA = "egret_replica"


def replica(layout: kdb.Layout | None = None, *, name: str = REPLICA, pins: bool = True) -> P.Prim:
    """The DLL's target replica: two elements (R0 as the line's D0, R1 as its load, like E1)
    and one tap buffer on R0's output, drawn by the same code as the line, so R0 sees what
    D0 sees.  Pins: in, vctrl, out (the buffer's output), vdd, vss."""
    return tapped_line(layout, name, 2, [0], pin_names={"tap0": "out"}, pins=pins)
