"""The tile: line, tap multiplexer, control-bit driver and DLL (with its hold capacitor),
placed and routed by the generator; named pins on the boundary.

    tile(layout) -> P.Prim          cell egret_tile
    tile_netlist() -> str           the reference netlist for LVS (see below)
    figures(corners, quick)         spec row tile_core_area

There is no tile schematic (yet): the LVS reference is composed here from the blocks'
xschem LVS netlists (devices never retyped) and the connection table CONNECT below, which
states how the blocks meet (the glitch bench's wiring for line -> multiplexer -> driver:
the driver is clocked by the multiplexer's clksw; the DLL drives the line's input with
its launch pulse lin and takes tap16 back; vctrl is shared).  Tile pins: ref, cal, start
(the DLL's start input: the TDC start in hold mode), done, b0..b3, out, vdd, vss.

Floorplan (y up)::

                            line16 (taps down, in at its left end)
    channel B  (Metal5 trunks, Metal4 stubs; taps straight down)   <- ref/cal/start/done left, out right
    DLL rows | pump band       | tap multiplexer (top pins level with the DLL's)
             |                 | channel A (s, t, clksw)
             |                 | control-bit driver (b0..b3 down to the bottom edge)
    hold capacitor array (DLL) -----------------------------------------------

The line sits right over the multiplexer: its x is chosen for the least longest
horizontal run from a tap to the multiplexer's input (ties: its in nearest the DLL's lin
pin), so its left end (in) lands over the DLL's lin.  Channel B's trunks are
TRACK_PITCHES channel pitches apart, every tap trunk is at least TAP_TRUNK of the longest
(equal loads on the elements), one of each pair of neighbouring multiplexer inputs takes
the lowest tracks, and tap16's long run to the DLL has no trunk beside it on the two
tracks above and below.

Supplies: the DLL's Metal2 straps run the tile's height on the left; the line's rails
meet them (Metal1 along the top); the multiplexer's and driver's straps (aligned) join
them through Metal1/Metal2 wires in the gap above the capacitor array.
"""
from __future__ import annotations

import klayout.db as kdb

from egret_taps.layout import channel, dll as D, element as E, line16 as L, primitives as P, rows, tapmux as T
from egret_taps.layout.rules import R
from egret_taps.layout.stick import Sketch

du, du_up, um = P.du, P.du_up, P.um
TILE = "egret_tile"
PINS = ["ref", "cal", "start", "done", "b0", "b1", "b2", "b3", "out", "vdd", "vss"]
# block pin -> tile net, where the names differ
CONNECT = {
    "egret_line16": {"in": "lin"},
    "egret_tapdrv": {"clk": "clksw"},
    "egret_tapmux": {},
    "egret_dll": {"tap16": "t16b"},
    "egret_t16buf": {"a": "tap16", "y": "t16b"},
}
BUF = "egret_t16buf"
BUF_GAP = 3.0           # um between the line's right end and the end-of-line buffer
EDGE = {"ref": "left", "cal": "left", "start": "left", "done": "left", "out": "right"}
MARGIN = 2.0
TRACK_PITCHES = 3       # channel B's trunks 3 channel pitches apart (less coupling between taps)
RAIL_BUS = 2.0          # um: the line's supply buses to the DLL's straps
TAP_TRUNK = 1.0         # each tap trunk as long as the longest: equal routes on the tap buffers (equal delays)


def _line_x(lsk, mux_pins, dll_pins) -> int:
    """x of the line: the taps over the multiplexer's tap inputs with the least longest
    horizontal run (ties: the line's in nearest the DLL's lin)."""
    pos = {n: x for n, x, _ in mux_pins}
    g = P._g()
    taps = [(x, pos[n]) for n, x, _ in lsk if n.startswith("tap") and n in pos]
    x_in = next(x for n, x, _ in lsk if n == "lin")
    x_lin = next((x for n, x, _ in dll_pins if n == "lin"), x_in)
    lo = min(xm - x for x, xm in taps)
    hi = max(xm - x for x, xm in taps)
    best = None
    for dx in range(lo - lo % g, hi + g, g * 10):
        key = (max(abs(x + dx - xm) for x, xm in taps) // du(0.5), abs(x_in + dx - x_lin))
        if best is None or key < best[0]:
            best = (key, dx)
    return best[1]


def tile_netlist(dll_text: str | None = None) -> str:
    """Reference netlist: xschem's LVS netlist of the tile schematic (xschem/egret_tile.sch,
    generated from CONNECT by egret_taps.tile_cells).  With `dll_text` (a DLL variant) it is
    composed instead: the blocks' subcircuits (from xschem) + a tile subcircuit from CONNECT."""
    from egret_taps import line, xschem
    if dll_text is None:
        return line._uncomment_top(xschem.netlist(TILE, lvs=True).read_text())
    texts = {c: xschem.netlist(c, lvs=True).read_text() for c in ("egret_line16", "egret_tapmux", "egret_tapdrv", BUF)}
    texts["egret_dll"] = dll_text or D.netlist_text()
    lines = [f".subckt {TILE} {' '.join(PINS)}"]
    for cell, text in texts.items():
        pins = rows.parse(text)[cell][0]
        m = CONNECT[cell]
        lines.append(f"X{cell} " + " ".join(m.get(p, p) for p in pins) + f" {cell}")
    lines.append(".ends")
    body = line.merge(*[line._uncomment_top(t) for t in texts.values()])
    return body + "\n" + "\n".join(lines) + "\n"


def _m4_pins(prim_ports, trans: kdb.Trans, side: str):
    out = []
    for net, p in prim_ports.items():
        if p.layer != "metal4_drw":
            continue
        b = p.box.transformed(trans)
        y_end = b.top if side == "bottom" else b.bottom
        out.append((net, rows._snap(b.center().x), y_end))
    return out


def tile(layout: kdb.Layout | None = None, *, name: str = TILE, dll_text: str | None = None,
         fill: bool = True) -> P.Prim:
    ly, cell, new = P._get_or_make(layout, name)
    if not new:
        return P._prim(ly, cell, {}, {})
    sk = Sketch()
    pp = channel.pitch()
    # ---- blocks -----------------------------------------------------------------------
    dl = D.dll(ly, text=dll_text, pins=False)
    cell.insert(kdb.CellInstArray(dl.cell.cell_index(), kdb.Trans()))
    logic = dl.params["logic_box"]
    arr_top = dl.params["array_top"]
    mux = T.tapmux(ly, name=T.MUX, pins=False).prim
    drv = T.tapdrv(ly, name=T.DRV, pins=False).prim
    x_r = rows._up(logic.right + du(MARGIN) + (-min(mux.cell.bbox().left, drv.cell.bbox().left)))
    # multiplexer's top pins level with the DLL's top pins (the line's channel right above
    # both), driver below it with channel A between (the gap above the array left empty)
    drv_bb = drv.cell.bbox()
    drv_sides = T._sides(list(drv.ports), T.DRV_TOP, T.DRV_BOTTOM)
    mux_sides = T._sides(list(mux.ports), T.MUX_TOP, T.MUX_BOTTOM)
    t0 = kdb.Trans(x_r, 0)
    drv_top0 = [(CONNECT["egret_tapdrv"].get(n, n), x, y) for n, x, y in _m4_pins(drv.ports, t0, "bottom")
                if drv_sides.get(n, "top") == "top"]
    mux_bot0 = [(n, x, y) for n, x, y in _m4_pins(mux.ports, t0, "top") if mux_sides.get(n) == "bottom"]
    mux_top0 = max(y for n, x, y in _m4_pins(mux.ports, t0, "bottom") if mux_sides.get(n, "top") == "top")
    # channel A height from a trial assignment (the multiplexer's pins do not move in x)
    trial = [(n, x, 0, "bottom") for n, x, _ in drv_top0] + [(n, x, 0, "top") for n, x, _ in mux_bot0]
    placed, _ = channel.assign(trial, 0, 1)
    nA = 1 + max(placed.values(), default=0)
    pin_drop = min(y for _, _, y in mux_bot0)     # how far the mux pins reach below it
    dll_pin_top = max(y for _, _, y in _m4_pins(dl.ports, kdb.Trans(), "bottom"))
    y_mux = dll_pin_top - mux_top0
    y_mux -= y_mux % P._g()
    y_drv = y_mux + pin_drop - channel.needed_height(nA) - max(y for _, _, y in drv_top0)
    y_drv -= y_drv % P._g()
    if y_drv + drv_bb.bottom < arr_top + du(MARGIN) + du(2.0):
        raise ValueError("driver and multiplexer do not fit between the array and the DLL's top")
    t_drv = kdb.Trans(x_r, y_drv)
    cell.insert(kdb.CellInstArray(drv.cell.cell_index(), t_drv))
    drv_top = [(CONNECT["egret_tapdrv"].get(n, n), x, y) for n, x, y in _m4_pins(drv.ports, t_drv, "bottom")
               if drv_sides.get(n, "top") == "top"]
    yA0 = max(y for _, _, y in drv_top)
    yA1 = yA0 + channel.needed_height(nA)
    t_mux = kdb.Trans(x_r, y_mux)
    cell.insert(kdb.CellInstArray(mux.cell.cell_index(), t_mux))
    mux_bot = [(n, x, y) for n, x, y in _m4_pins(mux.ports, t_mux, "top") if mux_sides.get(n) == "bottom"]
    pinsA = [(n, x, y, "bottom") for n, x, y in drv_top] + [(n, x, y, "top") for n, x, y in mux_bot]
    x_lo = min(x for _, x, _, _ in pinsA) - pp
    x_hi = max(x for _, x, _, _ in pinsA) + pp
    channel.route(sk, pinsA, yA0, yA1, x_lo, x_hi)
    # driver inputs b0..b3 down to the tile's bottom edge (over the capacitor array, Metal4)
    y_bottom = dl.cell.bbox().bottom
    ports = {}
    w4 = max(du_up(R.mn_a), du(R.vn_a) + 2 * du_up(R.mn_c))
    for n, x, y in _m4_pins(drv.ports, t_drv, "top"):
        if drv_sides.get(n) == "bottom":
            sk.rect("metal4_drw", x - w4 // 2, y_bottom, x + w4 // 2, y)
            ports[n] = P.Port(n, "metal4_drw", kdb.Box(x - w4 // 2, y_bottom, x + w4 // 2, y_bottom + du(1.0)))
    # ---- channel B: DLL rows top + multiplexer top  <->  line bottom ---------------------
    # The line sits right over the multiplexer (taps straight down into its inputs), its
    # left end (in) over the DLL's lin pin; the channel joins the taps to the
    # multiplexer's inputs on widely spaced trunks, each tap trunk as long as the longest
    # one (equal loads), and the DLL's pins to the line (lin, vctrl, tap16) and the edges.
    dll_top = [(CONNECT["egret_dll"].get(n, n), x, y) for n, x, y in _m4_pins(dl.ports, kdb.Trans(), "bottom")]
    mux_top = [(n, x, y) for n, x, y in _m4_pins(mux.ports, t_mux, "bottom") if mux_sides.get(n, "top") == "top"]
    ln = L.line16(ly, pins=False)
    # line pins on Metal4: the tap buffers' outputs are Metal4 already; in and vctrl a stack
    el = E.element(ly, pins=False)
    lsk = []                                          # (net, x, y_top_of_drop) in line coords
    for k in range(L.NTAPS):
        b = ln.ports[f"tap{k}"].box
        cx = rows._snap(b.center().x)
        lsk.append((f"tap{k}", cx, rows._snap(b.bottom + du(0.15))))
    x_in = rows._snap(du(0.25))
    lsk.append(("lin", x_in, du(el.params["y_io"])))
    lsk.append(("vctrl", rows._snap(du(2.0) + 0), du(el.params["y_vctrl"])))
    x_line = _line_x(lsk, mux_top, dll_top)
    yB0 = max(y for _, _, y in dll_top + mux_top)
    ln_bb = ln.cell.bbox()
    tp = TRACK_PITCHES * pp
    tap_dx = [abs(x + x_line - xm) for n, x, _ in lsk if n.startswith("tap") and n != f"tap{L.NTAPS - 1}"
              for m, xm, _ in mux_top if m == n]
    min_len = {f"tap{k}": int(TAP_TRUNK * max(tap_dx)) for k in range(L.NTAPS)}
    isolate = {"t16b": 2}                             # the buffered tap16's long run to the DLL alone
    # end-of-line buffer right of the line's end, inside the line's rail pitch, its pins
    # (bottom edge) into channel B: tap16 stays short, t16b carries the run to the DLL
    from egret_taps import xschem
    bf = rows.block(ly, BUF, xschem.netlist(BUF, lvs=True).read_text(), BUF, row_width=8.0,
                    pin_side={"a": "bottom", "y": "bottom"}, pins=False)
    bf_bb = bf.prim.cell.bbox()
    x_buf = rows._up(x_line + ln_bb.right + du(BUF_GAP) - bf_bb.left)
    bsk = [(CONNECT[BUF].get(n, n), x + x_buf, y) for n, x, y in _m4_pins(bf.prim.ports, kdb.Trans(), "top")]
    # multiplexer inputs a pitch apart: one of each pair on the lowest tracks (the two
    # Metal4 stubs then run side by side only a short way)
    mt = sorted((x, n) for n, x, _ in mux_top if n.startswith("tap"))
    first = [n2 for (x1, _), (x2, n2) in zip(mt, mt[1:]) if x2 - x1 < 2 * pp]
    x_lo = -du(5.0)
    # right-edge pins leave at the tile's right edge (the capacitor array is the widest block)
    x_hi = max(max(x + x_line for _, x, _ in lsk) + pp, max(x for _, x, _ in mux_top) + pp,
               max(x for _, x, _ in bsk) + pp,
               rows._up(dl.cell.bbox().right))
    # trial for channel B height
    trial = ([(n, x, 0, "bottom") for n, x, _ in dll_top + mux_top] + [(n, x + x_line, 0, "top") for n, x, _ in lsk]
             + [(n, x, 0, "top") for n, x, _ in bsk])
    placed, _ = channel.assign(trial, x_lo, x_hi, EDGE, tp, min_len, first, isolate)
    nB = 1 + max(placed.values(), default=0)
    yB1 = yB0 + channel.needed_height(nB, tp)
    y_line = rows._up(yB1 + du(1.0) - ln_bb.bottom)
    t_line = kdb.Trans(x_line, y_line)
    cell.insert(kdb.CellInstArray(ln.cell.cell_index(), t_line))
    pinsB = [(n, x, y, "bottom") for n, x, y in dll_top + mux_top]
    for n, x, y in lsk:
        x += x_line
        yy = y + y_line
        if not n.startswith("tap"):          # taps: the tap buffers' Metal4 pins
            sk.stack(x, yy, 2, 4)
        y_end = yB1
        sk.rect("metal4_drw", x - w4 // 2, y_end, x + w4 // 2, yy + du(0.15))
        pinsB.append((n, x, y_end, "top"))
    # the buffer: 1 um above the line's vss rail, its pins' Metal4 down to the channel
    y_buf = rows._up(y_line + ln.ports["vss"].box.top + du(1.0))
    t_buf = kdb.Trans(x_buf, y_buf)
    cell.insert(kdb.CellInstArray(bf.prim.cell.cell_index(), t_buf))
    for n, x, yb in bsk:
        sk.rect("metal4_drw", x - w4 // 2, yB1, x + w4 // 2, yb + y_buf + du(0.15))
        pinsB.append((n, x, yB1, "top"))
    resB = channel.route(sk, pinsB, yB0, yB1, x_lo, x_hi, EDGE, tp, min_len, first, isolate)
    ports.update(resB.edge_pins)
    # ---- supplies --------------------------------------------------------------------
    strap = {k: dl.ports[k].box for k in ("vdd", "vss")}
    xs = {k: rows._snap((b.left + b.right) // 2) for k, b in strap.items()}
    # line rails to the straps: Metal1 buses RAIL_BUS wide along the top (vss below the
    # line's bottom rail, vdd above its top rail), the rails' own height at the line's end
    bus = du(RAIL_BUS)
    rail = {k: ln.ports[k].box.transformed(t_line) for k in ("vdd", "vss")}
    y_top = max(y_line + ln_bb.top, rail["vdd"].bottom + bus)
    for k, b in strap.items():
        sk.rect("metal2_drw", b.left, b.top, b.right, y_top)
    gap = du(1.0)
    for k in ("vdd", "vss"):
        rb = rail[k]
        y0, y1 = (rb.bottom, rb.bottom + bus) if k == "vdd" else (rb.top - bus, rb.top)
        sk.rect("metal1_drw", strap[k].left, y0, rb.left - gap, y1)
        sk.rect("metal1_drw", rb.left - gap - du(0.5), rb.bottom, rb.left + du(0.5), rb.top)
        pv = du(0.6)
        for i in range(max(1, (y1 - y0 - du(0.3)) // pv)):
            sk.via1(xs[k], rows._snap(y0 + du(0.3) + i * pv), "x", "y")
    # end-of-line buffer: its Metal2 straps (left of its rows) extended to the line's rails,
    # the rails continued right on Metal1 to them (vss down to the bottom rail, vdd up)
    for k in ("vss", "vdd"):
        sb = bf.prim.ports[k].box.transformed(t_buf)
        rb = rail[k]
        xk = rows._snap((sb.left + sb.right) // 2)
        yk = rows._snap((rb.top + rb.bottom) // 2)
        if k == "vss":
            sk.rect("metal2_drw", sb.left, rb.bottom, sb.right, y_buf + bf_bb.top)
        else:
            sk.rect("metal2_drw", sb.left, y_buf, sb.right, rb.top)
        sk.rect("metal1_drw", rb.right - du(0.5), rb.bottom, sb.right, rb.top)
        sk.via1(xk, yk, "x", "y")
    # driver + multiplexer straps (aligned, joined through channel A) to the DLL straps,
    # in the gap between the capacitor array and the driver
    ms = {k: mux.ports[k].box.transformed(t_mux) for k in ("vdd", "vss")}
    ds = {k: drv.ports[k].box.transformed(t_drv) for k in ("vdd", "vss")}
    y_gap = rows._snap(arr_top + du(MARGIN) // 2 + du(0.5))
    for i, k in enumerate(("vdd", "vss")):
        if ms[k].left != ds[k].left:
            raise ValueError("multiplexer and driver straps are not aligned")
        sk.rect("metal2_drw", ds[k].left, ds[k].top, ds[k].right, ms[k].bottom)
        yk = y_gap + (i * du(1.0) if k == "vss" else 0)
        xk = rows._snap((ds[k].left + ds[k].right) // 2)
        sk.rect("metal2_drw", ds[k].left, yk - du(0.3), ds[k].right, ds[k].bottom)
        sk.rect("metal1_drw", strap[k].left, yk - du(0.2), ds[k].right, yk + du(0.2))
        sk.via1(xk, yk, "x", "y")
        sk.via1(xs[k], yk, "x", "y")
    for k in ("vdd", "vss"):
        b = strap[k]
        ports[k] = P.Port(k, "metal2_drw", kdb.Box(b.left, y_top - du(1.0), b.right, y_top))
    for k, p in ports.items():
        sk.label(p.layer, k, p.box)
    sk.write(ly, cell)
    counts = {}
    if fill:
        from egret_taps.layout import fill as F
        counts = F.add_fill(cell)
    return P._prim(ly, cell, ports, dict(channel_tracks=(nA, nB), fill=counts))


def core_box(prim: P.Prim) -> tuple[float, float, float, float]:
    return prim.bbox_um()


def figures(corners=None, quick: bool = False) -> list:
    """spec row tile_core_area, judged per side: the width and the height of the tile's
    bounding box (um), each a part of the row."""
    from egret_taps import pdk, spec
    D.schematic()
    ly = P.new_layout()
    p = tile(ly)
    x0, y0, x1, y1 = p.bbox_um()
    note = f"{x1 - x0:.2f} x {y1 - y0:.2f} um bounding box"
    return [spec.Figure("tile_core_area", pdk.LAYOUT, round(v, 2), stage="post_layout", part=part, note=note)
            for part, v in (("width", x1 - x0), ("height", y1 - y0))]


def signoff_cells() -> dict:
    D.schematic()
    from egret_taps.layout.signoff import CellSpec, OUT

    def build():
        ly = P.new_layout()
        tile(ly)
        OUT.mkdir(parents=True, exist_ok=True)
        path = OUT / f"{TILE}.gds"
        ly.write(str(path))
        return path, TILE

    def reference():
        path = OUT / f"{TILE}.cdl"
        path.write_text(tile_netlist())
        return path
    return {TILE: CellSpec(TILE, build, None, density=True, guard=True, reference=reference)}
