"""Layout of the DLL (xschem/egret_dll*.sch): phase detector, sequencer and hold switch in
rows, the charge pump in its own p+ guard ring, the replica elements, the MIM capacitors.

    cp(layout) -> P.Prim           cell egret_dll_cp: charge pump rows + its rppd, inside a
                                   closed p+ guard ring tied to vss
    dll(layout) -> P.Prim          cell egret_dll

Floorplan of egret_dll, bottom to top::

    hold capacitor array (cap_cmim units, Metal5 plates merged on vss, TopMetal1 tops
    joined on vctrl), beside (not under) any circuit: MIM over active circuits is left out
    (known LVS trouble with MIM recognition over devices, see the kit notes)
    charge pump cell (guard ring)          \\ macros; their pins reach the rows through
    replica elements XR, XRL, small MIM     / Metal4 drops (rows.block ext_terms)
    rows: sequencer, phase detector, hold switch and keeper (rows.block)

The rows and the macros share the Metal2 supply straps on the left (the elements' rails
and the charge-pump cell's straps meet them), the capacitor's Metal5 bottom plate is tied
to the vss strap through a via stack.  Pins on Metal4 at the top edge of the rows.
"""
from __future__ import annotations

import math
import re

import klayout.db as kdb

from egret_taps import pdk
from egret_taps.layout import element as E
from egret_taps.layout import primitives as P
from egret_taps.layout import rows
from egret_taps.layout.rules import R
from egret_taps.layout.stick import Sketch

du, du_up, um = P.du, P.du_up, P.um
DLL = "egret_dll"
CP = "egret_dll_cp"
CP_ROW_WIDTH = 140.0
CP_WMAX = 16.0           # um, finger width of the pump's devices (wide fingers: less overhead)
DLL_ROW_WIDTH = 190.0
RING_MARGIN = 0.6        # free space between the pump's content and the ring's inner edge


def schematic():
    """xschem/egret_dll.sch, or an error naming it where it is missing (never a skip)."""
    path = pdk.REPO / "xschem" / f"{DLL}.sch"
    if not path.exists():
        raise FileNotFoundError(f"xschem/{DLL}.sch missing (python -m egret_taps.dll_cells writes it)")
    return path


def netlist_text() -> str:
    """The DLL's LVS netlist from its xschem schematics (all egret_dll* cells)."""
    from egret_taps import xschem
    return xschem.netlist(DLL, lvs=True).read_text()


# ---------------------------------------------------------------------------
# Charge pump in its guard ring
# ---------------------------------------------------------------------------
def _rppd_params(m: rows.Macro) -> tuple[float, float]:
    w = rows._si(m.params["w"])
    l = rows._si(m.params["l"])
    return w, l


def cp(layout: kdb.Layout | None = None, *, name: str = CP, text: str | None = None,
       pins: bool = True) -> P.Prim:
    """The charge pump: devices in rows, its bias rppd drawn below them, all inside a
    closed p+ guard ring (Activ + pSD + Cont + Metal1) tied to vss by Via1 onto the vss
    strap."""
    ly, cell, new = P._get_or_make(layout, name)
    text = text or netlist_text()
    pins_, devs, macs = rows.flatten(text, CP, ("rppd",))
    res = [m for m in macs if m.cell == "rppd"]
    other = [m for m in macs if m.cell != "rppd"]
    if other:
        raise ValueError(f"{CP}: unexpected instances {[m.name for m in other]}")
    if not new:
        return P._prim(ly, cell, {}, {})
    sk = Sketch()
    g = rows.G.make()
    # resistors below the rows, horizontal, stacked downwards
    ext = []
    y = -du(1.5)
    res_geo = []
    supply_taps = []                     # (net, Metal1 head box) wired to a strap below
    for m in res:
        w, l = _rppd_params(m)
        rp = P.rppd(w, l, pins=False, layout=ly)
        x0, y0, x1, y1 = (du(v) for v in rp.bbox_um())
        plus_net, minus_net = m.nets[:2]
        supplies = {"vdd", "vss"}
        if plus_net in supplies and minus_net in supplies:
            raise ValueError(f"{m.name}: both ends on supplies")
        # body along x; rotation 1 puts MINUS on the left, 3 puts PLUS on the left (a
        # supply end goes left, to the straps)
        rot = 3 if plus_net in supplies else 1
        bb = kdb.Box(x0, y0, x1, y1).transformed(kdb.Trans(rot, False, 0, 0))
        dx, dy = -bb.left + du(1.0), y - bb.top
        inst_t = kdb.Trans(rot, False, dx, dy)
        cell.insert(kdb.CellInstArray(rp.cell.cell_index(), inst_t))
        ports = {k: p.moved(inst_t) for k, p in rp.ports.items()}
        for term, net in zip(("PLUS", "MINUS"), (plus_net, minus_net)):
            hb = ports[term].box
            if net in supplies:
                supply_taps.append((net, hb))
                continue
            c = hb.center()
            cx, cy = rows._snap(c.x), rows._snap(c.y)
            top = sk.stack(cx, cy, 1, 4)
            ext.append((net, cx, top.top))
        res_geo.append(bb.moved(dx, dy))
        y = bb.moved(dx, dy).bottom - du(1.5)
    blk = rows.block(ly, name + "_rows", text, CP, row_width=CP_ROW_WIDTH, wmax_n=CP_WMAX, wmax_p=CP_WMAX,
                     per_row=True, pack=True,
                     macros=("rppd",), skip={m.name for m in res}, ext_terms=ext, pins=False)
    cell.insert(kdb.CellInstArray(blk.prim.cell.cell_index(), kdb.Trans()))
    content = blk.prim.cell.bbox()
    for b in res_geo:
        content += b
    content += sk.region("metal4_drw").bbox() if not sk.region("metal4_drw").is_empty() else kdb.Box()
    ports = {}
    inner = content.enlarged(du(RING_MARGIN), du(RING_MARGIN))
    inner = kdb.Box(rows._snap(inner.left), rows._snap(inner.bottom), rows._snap(inner.right), rows._snap(inner.top))
    gr = P.guard_ring(um(inner.width()), um(inner.height()), pins=False, layout=ly)
    cell.insert(kdb.CellInstArray(gr.cell.cell_index(), kdb.Trans(inner.left, inner.bottom)))
    ring_box = gr.cell.bbox().moved(inner.left, inner.bottom)
    ring_m1 = gr.ports["B"].box.moved(inner.left, inner.bottom)
    out_top = ring_box.top + du(1.0)
    out_bot = ring_box.bottom - du(1.0)
    bp = blk.prim.ports
    for net, hb in supply_taps:
        b = bp[net].box
        cx = rows._snap((b.left + b.right) // 2)
        cy = rows._snap((hb.top + hb.bottom) // 2)
        sk.rect("metal1_drw", b.left, cy - du(0.15), hb.right, cy + du(0.15))
        sk.via1(cx, cy, "x", "y")
    for net in ("vdd", "vss"):
        b = bp[net].box
        strap = sk.rect("metal2_drw", b.left, out_bot, b.right, out_top)
        ports[net] = P.Port(net, "metal2_drw", kdb.Box(strap.left, out_top - du(1.0), strap.right, out_top))
    # tie the ring: Via1 from the vss strap onto the ring's bottom and top sides
    b = bp["vss"].box
    cx = rows._snap((b.left + b.right) // 2)
    cy = rows._snap((ring_m1.bottom + ring_m1.top) // 2)
    sk.via1(cx, cy, "x", "y")
    d = inner.bottom - ring_m1.bottom
    sk.via1(cx, rows._snap(inner.top + d - (ring_m1.top - ring_m1.bottom) // 2), "x", "y")
    for net, p in bp.items():
        if p.layer == "metal4_drw":
            b = p.box
            sk.rect("metal4_drw", b.left, b.bottom, b.right, out_top)
            ports[net] = P.Port(net, "metal4_drw", kdb.Box(b.left, out_top - du(1.0), b.right, out_top))
    if pins:
        for k, p in ports.items():
            sk.label(p.layer, k, p.box)
    sk.write(ly, cell)
    return P._prim(ly, cell, ports, dict(ring_box=ring_box))


def signoff_cells() -> dict:
    schematic()
    from egret_taps.layout.signoff import CellSpec, _writer
    return {CP: CellSpec(CP, _writer(lambda ly: cp(ly), CP), CP, guard=True),
            DLL: CellSpec(DLL, _writer(lambda ly: dll(ly), DLL), DLL, guard=True)}


def ci_cells(ly):
    """Cells for the CI DRC array: the whole DLL (pump and its ring included)."""
    schematic()
    p = dll(ly)
    return [(p.cell, {DLL} | _children_names(p.cell))]


def _children(cell):
    ly = cell.layout()
    return [ly.cell(i) for i in cell.called_cells()]


# ---------------------------------------------------------------------------
# MIM capacitors with their top plate brought out
# ---------------------------------------------------------------------------
def cap_unit(layout: kdb.Layout, w: float, l: float, nx: int = 1, ny: int = 1, *,
             gap: float = 2.0, name: str | None = None, island_top_x: float | None = None,
             n: int | None = None) -> P.Prim:
    """`nx` x `ny` cap_cmim of w x l µm (one device each), Metal5 bottom plates merged
    (port MINUS), TopMetal1 top plates joined by TopMetal1 bridges and brought out on the
    right to a Metal5 island through TopVia1 (port PLUS, Metal5, with a Via4 + Metal4
    landing under it: port PLUS4).  MIM units `gap` µm apart.  With `island_top_x` the
    island sits above the array at that x (µm from the array's left MIM edge) instead.
    `n` (< nx * ny) units only: rows filled from the bottom, left to right, the top row
    partly (the Metal5 plate stays one rectangle)."""
    n = nx * ny if n is None else n
    if not (nx * (ny - 1) < n <= nx * ny):
        raise ValueError(f"{n} units do not fill {ny} rows of {nx}")
    name = name or (f"capu_w{P._tag(w)}_l{P._tag(l)}_{nx}x{ny}" + ("" if n == nx * ny else f"_n{n}")
                    + ("" if island_top_x is None else f"_t{P._tag(island_top_x)}"))
    ly, cell, new = P._get_or_make(layout, name)
    unit = P.cap_cmim(w, l, pins=False, layout=ly)
    W, L, G_ = du(w), du(l), du(gap)
    sk = Sketch()
    tm = unit.ports["PLUS"].box
    m5 = unit.ports["MINUS"].box

    def present(i, j):
        return 0 <= i < nx and 0 <= j < ny and j * nx + i < n

    for i in range(nx):
        for j in range(ny):
            if present(i, j):
                cell.insert(kdb.CellInstArray(unit.cell.cell_index(), kdb.Trans(i * (W + G_), j * (L + G_))))
    tmw = max(du_up(R.tm1_a), du(2.0))
    # bridges between neighbouring top plates (same net)
    for i in range(nx):
        for j in range(ny):
            if not present(i, j):
                continue
            t = tm.moved(i * (W + G_), j * (L + G_))
            # each bridge overlaps both plates (the next plate starts W + gap further on)
            if present(i + 1, j):
                cy = (t.top + t.bottom) // 2
                sk.rect("topmetal1_drw", t.right - du(0.5), cy - tmw // 2, t.left + W + G_ + du(0.5), cy + tmw // 2)
            if present(i, j + 1):
                cx = (t.left + t.right) // 2
                sk.rect("topmetal1_drw", cx - tmw // 2, t.top - du(0.5), cx + tmw // 2, t.bottom + L + G_ + du(0.5))
    plate = kdb.Box(m5.left, m5.bottom, m5.right + (nx - 1) * (W + G_), m5.top + (ny - 1) * (L + G_))
    top_n = n - nx * (ny - 1)                   # units in the top row
    if top_n == nx:
        sk.add("metal5_drw", plate)
    else:
        # no Metal5 where a unit is missing (wide Metal5 off the MIM would need slits)
        full_top = m5.top + (ny - 2) * (L + G_)
        sk.add("metal5_drw", kdb.Box(plate.left, plate.bottom, plate.right, full_top))
        sk.add("metal5_drw", kdb.Box(plate.left, full_top, m5.right + (top_n - 1) * (W + G_), plate.top))
    tv = du(R.tv1_a)
    isl_w = tv + 2 * du_up(R.tv1_c)
    enc = du_up(R.tv1_d)
    half_t = max(tmw, tv + 2 * enc) // 2
    if island_top_x is None:
        # the top plate out on the right: TopMetal1 tab -> TopVia1 -> Metal5 island
        t = tm.moved((nx - 1) * (W + G_), 0)
        x_isl = plate.right + du_up(R.mn_b) + du(0.5)
        cy = rows._snap((t.top + t.bottom) // 2)
        isl_box = kdb.Box(x_isl, cy - isl_w // 2 - du(0.3), x_isl + isl_w + du(0.6), cy + isl_w // 2 + du(0.3))
        icx = rows._snap((isl_box.left + isl_box.right) // 2)
        sk.rect("topmetal1_drw", t.right - du(0.5), cy - half_t, icx + tv // 2 + enc, cy + half_t)
    else:
        # ... or up from the top row of plates at x
        icx = rows._snap(du(island_top_x))
        col = min(top_n - 1, max(0, icx // (W + G_)))
        t = tm.moved(col * (W + G_), (ny - 1) * (L + G_))
        icx = min(max(icx, t.left + half_t), t.right - half_t)
        y_isl = plate.top + du_up(R.mn_b) + du(0.5)
        isl_box = kdb.Box(icx - isl_w // 2 - du(0.3), y_isl, icx + isl_w // 2 + du(0.3), y_isl + isl_w + du(0.6))
        cy = rows._snap((isl_box.top + isl_box.bottom) // 2)
        sk.rect("topmetal1_drw", icx - half_t, t.top - du(0.5), icx + half_t, cy + tv // 2 + enc)
    sk.add("metal5_drw", isl_box)
    sk.rect("topvia1_drw", icx - tv // 2, cy - tv // 2, icx + tv // 2, cy + tv // 2)
    m4 = sk.via(4, icx, cy, "y", "x", lo_area=True)[0]
    sk.write(ly, cell)
    ports = {"PLUS": P.Port("PLUS", "metal5_drw", isl_box), "PLUS4": P.Port("PLUS4", "metal4_drw", m4),
             "MINUS": P.Port("MINUS", "metal5_drw", plate)}
    return P._prim(ly, cell, ports, dict(w=w, l=l, n=n))


# ---------------------------------------------------------------------------
# The DLL
# ---------------------------------------------------------------------------
MACROS = ("egret_dll_cp", "egret_element", "egret_replica", "cap_cmim")
REPLICA = "egret_replica"
GAP = 3.0                # um between the macro band and the rows / between bands
EL_GAP = 4.0             # um between the pump cell and the first element (supply risers)


def _cap_wl(m: rows.Macro) -> tuple[float, float, int]:
    w, l = rows._si(m.params["w"]), rows._si(m.params["l"])
    return w, l, int(float(m.params.get("m", "1")))


def _grid_for(n: int) -> tuple[int, int]:
    """nx x ny grid for n units: about twice as wide as tall, the top row may be partial."""
    ny = max(1, math.ceil(math.sqrt(n / 2)))
    return math.ceil(n / ny), ny


def dll(layout: kdb.Layout | None = None, *, name: str = DLL, text: str | None = None,
        row_width: float = DLL_ROW_WIDTH, pins: bool = True) -> P.Prim:
    ly, cell, new = P._get_or_make(layout, name)
    if not new:
        return P._prim(ly, cell, {}, {})
    text = text or netlist_text()
    sub = rows.parse(text)
    top_pins, devs, macs = rows.flatten(text, DLL, MACROS)
    g = rows.G.make()
    sk = Sketch()
    el = E.element(ly, pins=False)
    Wel = du(el.params["width"])
    el_bb = el.cell.bbox()
    el_pins = sub["egret_element"][0] if "egret_element" in sub else E.PINS
    cp_pins = sub[CP][0]
    elems = [m for m in macs if m.cell == "egret_element"]
    reps = [m for m in macs if m.cell == REPLICA]
    if reps and elems:
        raise ValueError(f"{DLL}: a replica and loose elements in the band")
    pumps = [m for m in macs if m.cell == CP]
    caps = [m for m in macs if m.cell == "cap_cmim"]
    if len(pumps) != 1:
        raise ValueError(f"{DLL}: expected one {CP}, found {len(pumps)}")
    big = max(caps, key=lambda m: _cap_wl(m)[0] * _cap_wl(m)[1] * _cap_wl(m)[2])
    small = [m for m in caps if m is not big]
    ext = []                       # (net, x, y) Metal4 landings for the rows block

    def elnet(m, pin):
        return m.nets[el_pins.index(pin)]

    # ---- element band, just below the rows ------------------------------------------
    # the target's replica (egret_replica, the line generator's two elements and tap
    # buffer) or loose elements in a chain
    rp = None
    if reps:
        from egret_taps.layout import line16 as L16
        rp = L16.replica(ly, pins=False)
        rp_pins = sub[REPLICA][0] if REPLICA in sub else ["in", "vctrl", "out", "vdd", "vss"]
        el_bb = rp.cell.bbox()
    band = rp if rp is not None else el
    y_el = -du(GAP) - el_bb.top
    # the elements in a chain where one's out is the next one's in (XR -> XRL)
    chain = sorted(elems, key=lambda m: 0 if any(elnet(o, "out") == elnet(m, "in") for o in elems) else -1)
    io_y = y_el + du(el.params["y_io"])
    vc_y = y_el + du(el.params["y_vctrl"])
    # small caps right of the elements, tops aligned with the elements' tops; the cap on
    # the last element's out is mirrored so its top-plate island faces that out pin
    last_out = elnet(chain[-1], "out") if chain else None
    small = sorted(small, key=lambda m: m.nets[0] != last_out)
    cap_cells = []
    band_bottom = y_el + el_bb.bottom
    for m in small:
        w, l, n = _cap_wl(m)
        cu = cap_unit(ly, w, l, n, 1)
        cap_cells.append(cu)
        band_bottom = min(band_bottom, -du(GAP) - cu.cell.bbox().height())
    # the pump at the left of the band (tops aligned); its Metal4 pins rise left of the
    # elements and caps
    pump = cp(ly, text=text, pins=False)
    pb = pump.cell.bbox()
    y_cp = -du(GAP) - pb.top
    cell.insert(kdb.CellInstArray(pump.cell.cell_index(), kdb.Trans(0, y_cp)))
    # the elements' supply risers (Metal3) run in the gap between the pump and the elements
    x_el = rows._up(pb.right + du(EL_GAP))
    for i, m in enumerate(chain):
        cell.insert(kdb.CellInstArray(el.cell.cell_index(), kdb.Trans(x_el + i * Wel, y_el)))
    if rp is not None:
        cell.insert(kdb.CellInstArray(rp.cell.cell_index(), kdb.Trans(x_el, y_el)))
    taken = []
    for pin, port in pump.ports.items():
        if port.layer == "metal4_drw":
            net = pumps[0].nets[cp_pins.index(pin)]
            x = rows._snap(port.box.center().x)
            ext.append((net, x, y_cp + port.box.top))
            taken.append(x)

    def free_x(x0, x1):
        for x in range(rows._up(x0), x1, P._g() * 2):
            if all(abs(x - t) >= g.pitch for t in taken):
                taken.append(x)
                return x
        raise ValueError("no free x for a Metal4 drop")

    for i, m in enumerate(chain):
        x0 = x_el + i * Wel
        # in of the first element (left edge), vctrl of each element, out between two
        if i == 0:
            xi = free_x(x0 + du(0.1), x0 + du(el.ports["in"].box_um[2]))
            sk.stack(xi, io_y, 2, 4)
            ext.append((elnet(m, "in"), xi, io_y))
        xv = free_x(x0 + du(1.0), x0 + Wel - du(1.0))
        sk.stack(xv, vc_y, 2, 4)
        ext.append((elnet(m, "vctrl"), xv, vc_y))
        if i + 1 < len(chain):
            xo = free_x(x0 + Wel - du(0.3), x0 + Wel + du(0.3))
            sk.stack(xo, io_y, 2, 4)
            ext.append((elnet(m, "out"), xo, io_y))
    band_w = len(chain) * Wel
    if rp is not None:
        net = lambda pin: reps[0].nets[rp_pins.index(pin)]   # noqa: E731
        xi = free_x(x_el + du(0.1), x_el + du(el.ports["in"].box_um[2]))
        sk.stack(xi, io_y, 2, 4)
        ext.append((net("in"), xi, io_y))
        xv = free_x(x_el + du(1.0), x_el + Wel - du(1.0))
        sk.stack(xv, vc_y, 2, 4)
        ext.append((net("vctrl"), xv, vc_y))
        # out: the tap buffer's Metal4 pin at the replica's bottom; the rows' Metal4 drop
        # comes down to it over the replica (which uses no Metal4 there)
        ob = rp.ports["out"].box.moved(x_el, y_el)
        xo = rows._snap(ob.center().x)
        if not all(abs(xo - t) >= g.pitch for t in taken):
            raise ValueError("the replica's out drop collides with another Metal4 drop")
        taken.append(xo)
        ext.append((net("out"), xo, ob.bottom))
        band_w = rp.cell.bbox().width()
    minus_boxes = []
    x_cap = x_el + band_w + du(2.0)
    for m, cu in zip(small, cap_cells):
        cb = cu.cell.bbox()
        chained = m.nets[0] == last_out
        if chained:
            # mirrored about the y axis: the island is on the left
            t = kdb.Trans(kdb.Trans.M90, x_cap + cb.right, -du(GAP) - cb.top)
        else:
            t = kdb.Trans(x_cap - cb.left, -du(GAP) - cb.top)
        cell.insert(kdb.CellInstArray(cu.cell.cell_index(), t))
        plus = cu.ports["PLUS"].box.transformed(t)
        if chained:
            xs = x_el + len(chain) * Wel - du(0.3)
            top5 = sk.stack(xs, io_y, 2, 5, hi_dir="x")
            cyp = rows._snap(plus.center().y)
            sk.rect("metal5_drw", top5.left, io_y - du(0.3), top5.right + du(0.6), io_y + du(0.3))
            sk.rect("metal5_drw", top5.right, min(io_y, cyp) - du(0.3), top5.right + du(0.6), max(io_y, cyp) + du(0.3))
            sk.rect("metal5_drw", top5.right, cyp - du(0.3), plus.right, cyp + du(0.3))
        else:
            p4 = cu.ports["PLUS4"].box.transformed(t)
            xp = rows._snap(p4.center().x)
            if not all(abs(xp - t_) >= g.pitch for t_ in taken):
                raise ValueError(f"cap {m.name}: its Metal4 drop collides")
            taken.append(xp)
            ext.append((m.nets[0], xp, p4.top))
        minus_boxes.append((cu.ports["MINUS"].box.transformed(t), m.nets[1]))
        x_cap = cb.transformed(t).right + du(2.0)
    # hold capacitor array below the pump, its top plate out on the right (Metal4 drop)
    w, l, n = _cap_wl(big)
    nx, ny = _grid_for(n)
    ca = cap_unit(ly, w, l, nx, ny, n=n, island_top_x=um(pb.right + du(1.0)))
    cab = ca.cell.bbox()
    t = kdb.Trans(0 - cab.left + du(1.0), min(y_cp + pb.bottom, band_bottom) - du(GAP) - cab.top)
    cell.insert(kdb.CellInstArray(ca.cell.cell_index(), t))
    p4 = ca.ports["PLUS4"].box.transformed(t)
    ext.append((big.nets[0], rows._snap(p4.center().x), p4.top))
    minus_boxes.append((ca.ports["MINUS"].box.transformed(t), big.nets[1]))
    y_bottom = cab.transformed(t).bottom
    array_top = cab.transformed(t).top
    # ---- rows ------------------------------------------------------------------------
    skip = {m.name for m in macs}
    blk = rows.block(ly, name + "_rows", text, DLL, row_width=row_width, macros=MACROS, skip=skip,
                     ext_terms=ext, pins=False, anchor=(crit_rank, CRIT_X))
    cell.insert(kdb.CellInstArray(blk.prim.cell.cell_index(), kdb.Trans()))
    # ---- supplies: straps down to the bottom; element rails and cap plates onto them ----
    ports = {}
    strap = {k: blk.prim.ports[k].box for k in ("vdd", "vss")}
    for k, b in strap.items():
        sk.rect("metal2_drw", b.left, y_bottom, b.right, 0)
        ports[k] = P.Port(k, "metal2_drw", b)
    xs = {k: rows._snap((b.left + b.right) // 2) for k, b in strap.items()}
    # element rails: a Metal1 stub left of the first element, a Metal1->Metal3 stack, a
    # Metal3 riser up into the gap under the rows and a Metal3 line left to the strap (the
    # pump sits between the straps and the elements: nothing crosses it on Metal1)
    if chain or rp is not None:
        y_line = {"vss": -du(0.9), "vdd": -du(2.1)}
        # the riser up to the higher line is the one further right: no line crosses a riser
        x_rise = {"vss": x_el - du(1.0), "vdd": x_el - du(2.0)}
        w3 = du(0.6)
        for k in ("vdd", "vss"):
            rb = band.ports[k].box.moved(x_el, y_el)
            cy = rows._snap((rb.top + rb.bottom) // 2)
            xr = rows._snap(x_rise[k])
            sk.rect("metal1_drw", xr - du(0.3), rb.bottom, rb.left + du(0.5), rb.top)
            sk.stack(xr, cy, 1, 3)
            yl = rows._snap(y_line[k])
            sk.rect("metal3_drw", xr - w3 // 2, min(cy, yl) - w3 // 2, xr + w3 // 2, max(cy, yl) + w3 // 2)
            sk.rect("metal3_drw", xs[k] - w3 // 2, yl - w3 // 2, xr + w3 // 2, yl + w3 // 2)
            sk.via(2, xs[k], yl, "y", "x")
    # small caps: a Metal5 bus in the gap under the macro band, a drop from each plate;
    # the hold array: a strip from its plate's lower left corner
    for k, (box, net) in enumerate(minus_boxes):
        if net not in xs:
            raise ValueError(f"cap bottom plate on {net}: only supplies are wired here")
        if k < len(minus_boxes) - 1:
            cy = rows._snap(band_bottom - du(GAP) // 2)
            cx = rows._snap((box.left + box.right) // 2)
            sk.rect("metal5_drw", cx - du(0.5), cy - du(0.5), cx + du(0.5), box.bottom + du(0.5))
            sk.rect("metal5_drw", strap[net].left, cy - du(0.5), cx + du(0.5), cy + du(0.5))
        else:
            cy = rows._snap(box.bottom + du(1.0))
            sk.rect("metal5_drw", strap[net].left, cy - du(0.5), box.left + du(1.0), cy + du(0.5))
        sk.stack(xs[net], cy, 2, 5, hi_dir="x")
    for net, port in blk.prim.ports.items():
        if port.layer == "metal4_drw":
            ports[net] = port
    if pins:
        for k, p in ports.items():
            sk.label(p.layer, k, p.box)
    sk.write(ly, cell)
    logic = kdb.Box()
    for inst in cell.each_inst():
        b = inst.bbox()
        if b.top > array_top:
            logic += b
    logic += blk.prim.cell.bbox()
    return P._prim(ly, cell, ports, dict(rows=blk.rows, rows_width=blk.width_um, rows_height=blk.height_um,
                                         logic_box=logic, array_top=array_top))


# The timing-critical gates in one run of the first row, left to right, from CRIT_X on:
# the detector's coarse control buffers and its fine read-out gates over the pump's input pins
# (x ~101-107), the two edge latches mirrored about the arbiter's two NAND3s (the lock point
# is their balance: equal gates, equal wires), the coarse latch, then the sequencer's launch and target
# gates over the replica element's input (x ~143).  Netlist order had the detector split
# over two rows: l16_1 48 fF against lt_1 9 fF, dn_0 58 fF, tgt_pre 16 fF against lin 2.6 fF.
CRIT_GATES = ("XPD/ICA2 XPD/ICA1 XPD/NCA XPD/ICB2 XPD/ICB1 XPD/NU XPD/ND XPD/NL2 XPD/NL1 XPD/IDL XPD/ICBD "
              "XPD/NA16 XPD/NAT XPD/IDT XPD/NT1 XPD/NT2 XPD/XBT/IB XPD/XBT/IA XPD/IWB XPD/ITDM XPD/It16cA "
              "XPD/It16cB XPD/NC1 XPD/NC2 RLN RLP RW "
              "XSEQ/IB1 XSEQ/IB2 XSEQ/IS1 XSEQ/TS1 XSEQ/AS2 XSEQ/AS3 XSEQ/NT XSEQ/NL "
              "XSEQ/IBT1 XSEQ/IBL1 XSEQ/IBT2 XSEQ/IBL2 XSEQ/NG0").split()
# (the launch and target gates interleaved so each pair of wires has the same length)
CRIT_X = 84.0            # um


def crit_rank(dev_name: str) -> int | None:
    """Rank of a flattened device (e.g. 'XPD/MMNU_PA') in CRIT_GATES, None if not critical."""
    m = re.match(r"^(.*/)?M+(.+?)(_[NP][A-C]?[0-9]?)?$", dev_name)
    if not m:
        return None
    gate = (m.group(1) or "") + m.group(2)
    return CRIT_GATES.index(gate) if gate in CRIT_GATES else None


def _children_names(cell) -> set:
    ly = cell.layout()
    return {ly.cell(i).name for i in cell.called_cells()}
