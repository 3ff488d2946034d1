"""SG13G2 device primitives drawn with plain klayout.db (no kit PCells, no kit cells).

Every primitive is a pure function of its typed parameters (µm) that returns a
:class:`Prim`: the ``klayout.db.Cell`` (created in the given ``Layout`` or a new one) and a
dict of :class:`Port` s (name -> layer + box) so that cells can route to the terminals.
Cells are named after their parameters (``nmos_w0p5_l0p13_nf2``); asking twice for the
same parameters in one Layout returns the existing cell (gdsfactory style).

Primitives::

    nmos(w, l, nf, tap=False)   sg13_lv_nmos; ports D G S (+B with tap)
    pmos(w, l, nf, tap=False)   sg13_lv_pmos in its own NWell; ports D G S (+B with tap)
    cap_cmim(w, l)              cap_cmim; ports PLUS (TopMetal1), MINUS (Metal5)
    rppd(w, l)                  rppd; ports PLUS, MINUS (Metal1); body = substrate
    ptap(w, l) / ntap(w, l)     substrate / n-well tie; port B (Metal1)
    guard_ring(inner_w, inner_h, width, nwell)   p+ ring (or n+ ring in NWell); port B
    via_stack(w, h, bottom, top)  Metal<bottom>..Metal<top> with Via arrays; ports B, T
    cont_array(cell, box, ...)  helper: Cont array inside a drawn box

Geometry of the MOS primitives (x = channel length direction, y = width)::

           D bus (Metal1) ─────────────┐  drains are combed from the top
     G pad ─ poly bar ─┬──────┬────────┤  (poly bar joins the fingers above Activ;
                       │      │        │   the gate contact sits left of Activ)
       ┌──S──┐ gate ┌──D──┐ gate ┌──S──┐
       └──┬──┘      └─────┘      └──┬──┘  Activ y in [0, w]
           S bus (Metal1) ──────────┘  sources are combed from the bottom
        [ body tap below the S bus ]  (tap=True)

The origin is the lower left corner of the channel Activ (x = 0 at the outer edge of
the first S region, y = 0 at the Activ edge).  Widths below one contact landing
(Cnt.a + 2 Cnt.c = 0.30 µm) get "dog-bone" S/D regions.  ``nf`` fingers alternate
S D S D ...; with even ``nf`` both outer regions are sources.  The extracted device is
one ``W = nf * w`` transistor after the kit LVS combines the fingers.

Pins: Metal1 pin shapes (``metal1_pin``) plus a text on ``metal1_text`` (8/25), the form
the kit LVS turns into named pins (``TopMetal1``/``Metal5`` for the MIM plates).  Pass
``pins=False`` for primitives placed inside larger cells where the parent labels nets.

All coordinates are on the kit's 5 nm grid (database unit 1 nm, read from the kit).
Design values come from :mod:`egret_taps.layout.rules`, layer numbers from
:func:`egret_taps.layout.rules.layer` (i.e. ``egret_taps.pdk.layer``).
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from egret_taps.layout.rules import R, dbu, layer

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# ---------------------------------------------------------------------------
# Units: µm in the API, integer database units (1 nm) inside, 5 nm grid.
# ---------------------------------------------------------------------------


def _g() -> int:
    return int(round(R.grid / dbu()))


def du(x: float) -> int:
    """µm -> dbu, rounded to the nearest grid point."""
    g = _g()
    return int(round(x / dbu() / g)) * g


def du_up(x: float) -> int:
    """µm -> dbu, rounded up to the grid (for minimum sizes)."""
    g = _g()
    return int(math.ceil(x / dbu() / g - 1e-9)) * g


def um(v: int) -> float:
    return round(v * dbu(), 6)


def on_grid(x: float) -> bool:
    return abs(x / R.grid - round(x / R.grid)) < 1e-6


def _tag(x: float) -> str:
    return f"{x:g}".replace(".", "p").replace("-", "m")


def new_layout() -> kdb.Layout:
    ly = kdb.Layout()
    ly.dbu = dbu()
    return ly


# ---------------------------------------------------------------------------
# Ports and results
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Port:
    """A terminal shape: layer name (kit name, e.g. 'metal1_drw') and box in dbu."""

    name: str
    layer: str
    box: kdb.Box

    @property
    def center(self) -> tuple[float, float]:
        c = self.box.center()
        return um(c.x), um(c.y)

    @property
    def box_um(self) -> tuple[float, float, float, float]:
        b = self.box
        return um(b.left), um(b.bottom), um(b.right), um(b.top)

    def moved(self, trans: kdb.Trans) -> "Port":
        return Port(self.name, self.layer, self.box.transformed(trans))


@dataclass
class Prim:
    """A drawn primitive: its cell, ports (name -> Port) and parameters.

    ``terminals`` gives the port centres in µm (cell coordinates), e.g.
    ``nm.terminals['G'] -> (-0.22, 0.96)``.  ``fingers`` holds per-finger S/D Metal1
    strips (``'S0', 'D1', ...``) for finer routing.
    """

    cell: kdb.Cell
    ports: dict[str, Port]
    params: dict
    fingers: dict[str, Port] = field(default_factory=dict)
    layout: kdb.Layout | None = None   # keeps a Layout created by the primitive alive

    @property
    def name(self) -> str:
        return self.cell.name

    @property
    def terminals(self) -> dict[str, tuple[float, float]]:
        return {k: p.center for k, p in self.ports.items()}

    def bbox_um(self) -> tuple[float, float, float, float]:
        b = self.cell.bbox()
        return um(b.left), um(b.bottom), um(b.right), um(b.top)

    def place(self, parent: kdb.Cell, x: float = 0.0, y: float = 0.0, rot: int = 0,
              mirror: bool = False) -> dict[str, Port]:
        """Instantiate in parent at (x, y) µm (rot in multiples of 90°, mirror about x);
        returns the ports in parent coordinates."""
        t = kdb.Trans(rot // 90 % 4, mirror, du(x), du(y))
        parent.insert(kdb.CellInstArray(self.cell.cell_index(), t))
        return {k: p.moved(t) for k, p in self.ports.items()}


def _prim(ly: kdb.Layout, cell: kdb.Cell, ports: dict, params: dict, fingers: dict | None = None) -> Prim:
    return Prim(cell, ports, params, fingers or {}, ly)


# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------
class _Canvas:
    """Collects boxes per kit layer name and writes them (merged) into a cell."""

    def __init__(self):
        self.shapes: dict[str, list] = {}
        self.texts: list[tuple[str, str, kdb.Point]] = []

    def box(self, lname: str, l: int, b: int, r: int, t: int) -> kdb.Box:
        bx = kdb.Box(min(l, r), min(b, t), max(l, r), max(b, t))
        self.shapes.setdefault(lname, []).append(bx)
        return bx

    def add(self, lname: str, shape) -> None:
        self.shapes.setdefault(lname, []).append(shape)

    def pin(self, port: Port, text_layer: str, pin_layer: str) -> None:
        self.add(pin_layer, port.box)
        self.texts.append((text_layer, port.name, port.box.center()))

    def region(self, lname: str) -> kdb.Region:
        reg = kdb.Region()
        for s in self.shapes.get(lname, []):
            reg.insert(s)
        return reg

    def write(self, ly: kdb.Layout, cell: kdb.Cell, merge: bool = True) -> None:
        for lname, shapes in self.shapes.items():
            li = ly.layer(*layer(lname))
            reg = kdb.Region()
            for s in shapes:
                reg.insert(s)
            if merge and not lname.endswith("_pin"):
                reg.merge()
            cell.shapes(li).insert(reg)
        for lname, text, pt in self.texts:
            li = ly.layer(*layer(lname))
            cell.shapes(li).insert(kdb.Text(text, kdb.Trans(pt)))


_PIN_LAYERS = {
    "metal1_drw": ("metal1_text", "metal1_pin"),
    "metal2_drw": ("metal2_text", "metal2_pin"),
    "metal3_drw": ("metal3_text", "metal3_pin"),
    "metal4_drw": ("metal4_text", "metal4_pin"),
    "metal5_drw": ("metal5_text", "metal5_pin"),
    "topmetal1_drw": ("topmetal1_text", "topmetal1_pin"),
}


def _pins(cv: _Canvas, ports: dict[str, Port]) -> None:
    for p in ports.values():
        text_l, pin_l = _PIN_LAYERS[p.layer]
        cv.pin(p, text_l, pin_l)


def _get_or_make(ly: kdb.Layout | None, name: str) -> tuple[kdb.Layout, kdb.Cell, bool]:
    if ly is None:
        ly = new_layout()
    if ly.has_cell(name):
        return ly, ly.cell(name), False
    return ly, ly.create_cell(name), True


def _fit(length: int, size: int, space: int, enc: int) -> tuple[int, int]:
    """How many cuts of `size` with `space` fit in `length` with `enc` each side, and the
    offset of the first cut that centres the array (grid-aligned)."""
    n = max(0, (length - 2 * enc + space) // (size + space))
    if n == 0:
        return 0, 0
    used = n * size + (n - 1) * space
    off = (length - used) // 2
    off -= off % _g()
    return n, off


def cut_array(cv: _Canvas, lname: str, box: kdb.Box, size: float, space: float,
              enc: float, space_big: float | None = None, big_nr: int = 4,
              at_least_one: bool = True) -> list[kdb.Box]:
    """Array of square cuts (Cont, ViaN) inside `box` with enclosure `enc` (µm).

    If the array would exceed `big_nr` rows and columns the larger spacing `space_big`
    applies (rules Cnt.b1, Vn.b1) in both directions."""
    s, sp, e = du(size), du_up(space), du_up(enc)
    nx, ox = _fit(box.width(), s, sp, e)
    ny, oy = _fit(box.height(), s, sp, e)
    if space_big is not None and nx > big_nr and ny > big_nr:
        sp = du_up(space_big)
        nx, ox = _fit(box.width(), s, sp, e)
        ny, oy = _fit(box.height(), s, sp, e)
    if nx == 0 or ny == 0:
        if not at_least_one:
            return []
        raise ValueError(f"no {lname} fits in {box} (size {size}, enclosure {enc})")
    cuts = []
    for i in range(nx):
        for j in range(ny):
            x = box.left + ox + i * (s + sp)
            y = box.bottom + oy + j * (s + sp)
            cuts.append(cv.box(lname, x, y, x + s, y + s))
    return cuts


def cont_array(cv: _Canvas, box: kdb.Box, enc: float | None = None) -> list[kdb.Box]:
    """Cont array inside an Activ or GatPoly box (enclosure Cnt.c / Cnt.d by default)."""
    enc = R.cnt_c if enc is None else enc
    return cut_array(cv, "cont_drw", box, R.cnt_a, R.cnt_b, enc, R.cnt_b1, R.cnt_b1_nr)


def _bbox(boxes) -> kdb.Box:
    bb = kdb.Box()
    for b in boxes:
        bb += b
    return bb


def _m1_over(cv: _Canvas, cuts: list[kdb.Box], min_area: float | None = None,
             grow: str = "y") -> kdb.Box:
    """Metal1 over a cut array: Metal1 enclosure 0 sideways, endcap M1.c1 on the ends, then
    stretched along `grow` (both ways) until Metal1 area M1.d is met."""
    bb = _bbox(cuts)
    ec = du_up(R.m1_c1)
    side = du_up(max(R.m1_c, 0.0))
    if grow == "y":
        m = kdb.Box(bb.left - side, bb.bottom - ec, bb.right + side, bb.top + ec)
    else:
        m = kdb.Box(bb.left - ec, bb.bottom - side, bb.right + ec, bb.top + side)
    m = _min_width(m, du_up(R.m1_a))
    m = _min_area(m, R.m1_d if min_area is None else min_area, grow)
    cv.add("metal1_drw", m)
    return m


def _min_width(b: kdb.Box, w: int) -> kdb.Box:
    dx = max(0, w - b.width())
    dy = max(0, w - b.height())
    return kdb.Box(b.left - _half_up(dx), b.bottom - _half_up(dy), b.right + _half_up(dx),
                   b.top + _half_up(dy))


def _half_up(d: int) -> int:
    """Half of d rounded up to the grid."""
    g = _g()
    return int(math.ceil(d / 2 / g)) * g


def _min_area(b: kdb.Box, area_um2: float, grow: str = "y") -> kdb.Box:
    need = area_um2 / dbu() ** 2
    if b.area() >= need:
        return b
    if grow == "y":
        h = int(math.ceil(need / b.width()))
        return kdb.Box(b.left, b.bottom - _half_up(h - b.height()), b.right, b.top + _half_up(h - b.height()))
    w = int(math.ceil(need / b.height()))
    return kdb.Box(b.left - _half_up(w - b.width()), b.bottom, b.right + _half_up(w - b.width()), b.top)


# ---------------------------------------------------------------------------
# Taps
# ---------------------------------------------------------------------------
def _tap_shapes(cv: _Canvas, act: kdb.Box, kind: str, name: str = "B") -> Port:
    """Activ box `act` as a tie: contacts, Metal1, pSD (ptap) or NWell (ntap)."""
    cv.add("activ_drw", act)
    cuts = cont_array(cv, act)
    m1 = _m1_over(cv, cuts, grow="x" if act.width() >= act.height() else "y")
    if kind == "p":
        enc = du_up(max(R.psd_c1, R.cnt_g2 - R.cnt_c))
        psd = act.enlarged(enc, enc)
        psd = _min_width(psd, du_up(R.psd_a))
        psd = _min_area(psd, R.psd_k, "x" if act.width() >= act.height() else "y")
        cv.add("psd_drw", psd)
    return Port(name, "metal1_drw", m1)


def _tap_act_box(w: float, l: float) -> kdb.Box:
    """Activ box of a tap, at least one contact landing and area Act.d."""
    land = du_up(R.cont_land)
    wx = max(du_up(w), land)
    hy = max(du_up(l), land)
    b = kdb.Box(0, 0, wx, hy)
    return _min_area(b, R.act_d, "x" if wx >= hy else "y")


def ptap(w: float = 0.6, l: float = 0.3, *, name: str = "B", pins: bool = True,
         layout: kdb.Layout | None = None) -> Prim:
    """Substrate tie: P+ Activ (w x l µm, grown to the minimum sizes) with pSD, Cont, Metal1.

    Port `name` (default 'B') on Metal1.  Origin: lower left of Activ."""
    cname = f"ptap_w{_tag(w)}_l{_tag(l)}" + ("" if pins else "_np") + ("" if name == "B" else f"_{name}")
    ly, cell, new = _get_or_make(layout, cname)
    cv = _Canvas()
    port = _tap_shapes(cv, _tap_act_box(w, l), "p", name)
    ports = {name: port}
    if new:
        if pins:
            _pins(cv, ports)
        cv.write(ly, cell)
    return _prim(ly, cell, ports, dict(w=w, l=l))


def ntap(w: float = 0.6, l: float = 0.3, *, name: str = "B", pins: bool = True,
         layout: kdb.Layout | None = None) -> Prim:
    """N-well tie: N+ Activ in an NWell (enclosure NW.e, NWell at least NW.a wide)."""
    cname = f"ntap_w{_tag(w)}_l{_tag(l)}" + ("" if pins else "_np") + ("" if name == "B" else f"_{name}")
    ly, cell, new = _get_or_make(layout, cname)
    cv = _Canvas()
    act = _tap_act_box(w, l)
    port = _tap_shapes(cv, act, "n", name)
    nw = _min_width(act.enlarged(du_up(R.nw_e), du_up(R.nw_e)), du_up(R.nw_a))
    cv.add("nwell_drw", nw)
    ports = {name: port}
    if new:
        if pins:
            _pins(cv, ports)
        cv.write(ly, cell)
    return _prim(ly, cell, ports, dict(w=w, l=l))


# ---------------------------------------------------------------------------
# MOS
# ---------------------------------------------------------------------------
def _check_mos(w: float, l: float, nf: int) -> None:
    if w < R.act_a - 1e-9:
        raise ValueError(f"w={w} below Act.a={R.act_a}")
    if l < R.gat_a - 1e-9:
        raise ValueError(f"l={l} below Gat.a={R.gat_a}")
    if nf < 1 or int(nf) != nf:
        raise ValueError(f"nf={nf} must be a positive integer")
    for v, n in ((w, "w"), (l, "l")):
        if not on_grid(v):
            raise ValueError(f"{n}={v} is off the {R.grid} µm grid")


def _mos(kind: str, w: float, l: float, nf: int, tap: bool, pins: bool,
         layout: kdb.Layout | None) -> Prim:
    _check_mos(w, l, nf)
    model = NMOS if kind == "n" else PMOS
    cname = f"{kind}mos_w{_tag(w)}_l{_tag(l)}_nf{nf}" + ("_tap" if tap else "") + ("" if pins else "_np")
    ly, cell, new = _get_or_make(layout, cname)
    cv = _Canvas()

    W, L = du(w), du(l)
    c, ce, cf = du(R.cnt_a), du_up(R.cnt_c), du_up(R.cnt_f)
    land = c + 2 * ce
    gd = du_up(R.gat_d)
    dog = W < land
    if dog:
        sd_in = 2 * gd + land                  # dog-bone box Gat.d away from both gates
        sd_end = gd + land
    else:
        sd_in = max(2 * cf + c, du_up(R.act_b))
        sd_end = max(cf + c + ce, du_up(R.act_c))
    pitch = L + sd_in
    x_gate = [sd_end + i * pitch for i in range(nf)]
    x_act_r = x_gate[-1] + L + sd_end
    # Activ: channel strip + (dog-bone) S/D boxes
    cv.box("activ_drw", 0, 0, x_act_r, W)
    yb_act, yt_act = 0, W
    sd_boxes = []
    for k in range(nf + 1):
        if k == 0:
            x0, x1 = 0, x_gate[0] - (gd if dog else cf)
            cx = ce + c // 2
        elif k == nf:
            x0, x1 = x_gate[-1] + L + (gd if dog else cf), x_act_r
            cx = x_act_r - ce - c // 2
        else:
            x0, x1 = x_gate[k - 1] + L, x_gate[k]
            cx = (x0 + x1) // 2
        if dog:
            yc = W // 2 - (W // 2) % _g()
            b = kdb.Box(cx - land // 2, yc - land // 2, cx + land // 2, yc + land // 2)
            cv.add("activ_drw", b)
            yb_act, yt_act = min(yb_act, b.bottom), max(yt_act, b.top)
            sd_boxes.append(b)
        else:
            sd_boxes.append(kdb.Box(cx - land // 2, 0, cx + land // 2, W))
    # contacts + Metal1 strips on S/D
    strips = []
    m1w = max(du_up(R.m1_a), c)
    for k, b in enumerate(sd_boxes):
        cuts = cut_array(cv, "cont_drw", b, R.cnt_a, R.cnt_b, R.cnt_c)
        bb = _bbox(cuts)
        ec = du_up(R.m1_c1)
        strips.append(kdb.Box(bb.center().x - m1w // 2, bb.bottom - ec, bb.center().x + m1w // 2, bb.top + ec))
    m1b = du_up(R.m1_b)
    busw = du_up(R.m1_a)
    s_top = max(s.top for s in strips)        # highest S/D Metal1 end
    s_bot = min(s.bottom for s in strips)
    # poly: fingers from the bottom end cap up into the bar above Activ
    gcont_land = c + 2 * du_up(R.cnt_d)
    bar_b = max(yt_act + gd, W + du_up(R.cnt_e) - du_up(R.cnt_d))
    bar_t = bar_b + gcont_land
    y_poly_b = -du_up(R.gat_c)
    for xg in x_gate:
        cv.box("gatpoly_drw", xg, y_poly_b, xg + L, bar_t)
    # gate contact left of Activ, its Metal1 pad M1.b away from the first S strip
    pad_ec = du_up(R.m1_c1)
    gc_r = strips[0].left - m1b - pad_ec
    gc = kdb.Box(gc_r - c, bar_b + du_up(R.cnt_d), gc_r, bar_b + du_up(R.cnt_d) + c)
    cv.add("cont_drw", gc)
    cv.box("gatpoly_drw", gc.left - du_up(R.cnt_d), bar_b, x_gate[-1] + L, bar_t)
    gpad = kdb.Box(gc.left - pad_ec, gc.bottom - pad_ec, gc.right + pad_ec, gc.top + pad_ec)
    gpad = _min_area(gpad, R.m1_d, "y")
    cv.add("metal1_drw", gpad)
    # D bus on top (over the poly bar), S bus below
    d_idx = [k for k in range(nf + 1) if k % 2 == 1]
    s_idx = [k for k in range(nf + 1) if k % 2 == 0]
    d_bus_b = max(s_top + m1b, max(strips[k].top for k in d_idx))
    d_bus = kdb.Box(strips[d_idx[0]].left, d_bus_b, strips[d_idx[-1]].right, d_bus_b + busw)
    s_bus_t = min(s_bot - m1b, min(strips[k].bottom for k in s_idx))
    s_bus = kdb.Box(strips[s_idx[0]].left, s_bus_t - busw, strips[s_idx[-1]].right, s_bus_t)
    fingers = {}
    for k in d_idx:
        st = kdb.Box(strips[k].left, strips[k].bottom, strips[k].right, d_bus.top)
        cv.add("metal1_drw", st)
        fingers[f"D{k}"] = Port(f"D{k}", "metal1_drw", strips[k])
    for k in s_idx:
        st = kdb.Box(strips[k].left, s_bus.bottom, strips[k].right, strips[k].top)
        cv.add("metal1_drw", st)
        fingers[f"S{k}"] = Port(f"S{k}", "metal1_drw", strips[k])
    cv.add("metal1_drw", d_bus)
    cv.add("metal1_drw", s_bus)
    ports = {"D": Port("D", "metal1_drw", d_bus), "G": Port("G", "metal1_drw", gpad),
             "S": Port("S", "metal1_drw", s_bus)}

    act_bb = kdb.Box(0, yb_act, x_act_r, yt_act)
    if kind == "p":
        e = du_up(R.psd_c)
        ei = du_up(R.psd_i)
        psd = kdb.Box(-e, min(yb_act - e, -ei), x_act_r + e, max(yt_act + e, W + ei))
        psd = _min_area(psd, R.psd_k, "x")
        cv.add("psd_drw", psd)
        nw = act_bb.enlarged(du_up(R.nw_c), du_up(R.nw_c))
    # body tap under the S bus
    if tap:
        th = du_up(R.cont_land)
        tw = x_act_r
        if kind == "n":
            # ptap: its pSD away from the NFET gate (pSD.j) and from N+ Activ (pSD.d)
            psd_enc = du_up(max(R.psd_c1, R.cnt_g2 - R.cnt_c))
            t_act_top = min(-du_up(R.psd_j) - psd_enc, yb_act - du_up(R.psd_d) - psd_enc,
                            y_poly_b - gd, yb_act - du_up(R.act_b))
        else:
            # ntap: N+ Activ in the NWell, away from the pSD (pSD.d1) and from P+ Activ
            psd_bottom = min(yb_act - du_up(R.psd_c), -du_up(R.psd_i))
            t_act_top = min(psd_bottom - du_up(R.psd_d1), y_poly_b - gd, yb_act - du_up(R.act_b))
        # Metal1 of the tap must clear the S bus: the tap Metal1 top is the contact top
        # (Metal1 enclosure 0 across the row) -> contact top <= S bus bottom - M1.b
        t_act_top = min(t_act_top, s_bus.bottom - m1b + ce)
        t_act = kdb.Box(0, t_act_top - th, tw, t_act_top)
        bport = _tap_shapes(cv, t_act, "p" if kind == "n" else "n")
        ports["B"] = bport
        if kind == "p":
            nw = nw + t_act.enlarged(du_up(R.nw_e), du_up(R.nw_e))
    if kind == "p":
        cv.add("nwell_drw", _min_width(nw, du_up(R.nw_a)))
    if new:
        if pins:
            _pins(cv, ports)
        cv.write(ly, cell)
    params = dict(model=model, w=w, l=l, nf=nf, tap=tap, W_total=round(w * nf, 6))
    return _prim(ly, cell, ports, params, fingers)


def nmos(w: float = 0.5, l: float = 0.13, nf: int = 1, *, tap: bool = False, pins: bool = True,
         layout: kdb.Layout | None = None) -> Prim:
    """sg13_lv_nmos with `nf` fingers of width `w` and length `l` (µm).

    Ports D, G, S (Metal1) and B (Metal1, substrate tie) when `tap`.  Without a tap the body
    is the substrate: the parent must place a :func:`ptap` somewhere in the same substrate."""
    return _mos("n", w, l, nf, tap, pins, layout)


def pmos(w: float = 1.0, l: float = 0.13, nf: int = 1, *, tap: bool = False, pins: bool = True,
         layout: kdb.Layout | None = None) -> Prim:
    """sg13_lv_pmos in its own NWell (enclosure NW.c).  With `tap` an N+ tie in the same
    NWell gives port B; without, the parent must merge the NWell with a tied one."""
    return _mos("p", w, l, nf, tap, pins, layout)


# ---------------------------------------------------------------------------
# Passive devices
# ---------------------------------------------------------------------------
def cap_cmim(w: float = 5.0, l: float = 5.0, *, pins: bool = True,
             layout: kdb.Layout | None = None) -> Prim:
    """MIM capacitor (cap_cmim), MIM plate w x l µm between Metal5 and TopMetal1.

    Bottom plate: Metal5 enclosing the MIM by MIM.c.  Top plate: Vmim cuts (TopVia1 size and
    space, MIM enclosure MIM.d) under a TopMetal1 plate that encloses them by TV1.d and
    stays inside the Metal5.  Ports PLUS (TopMetal1) and MINUS (Metal5).  Origin: lower
    left of the MIM."""
    for v, n in ((w, "w"), (l, "l")):
        if v < R.mim_a - 1e-9:
            raise ValueError(f"{n}={v} below MIM.a={R.mim_a}")
        if not on_grid(v):
            raise ValueError(f"{n}={v} is off the grid")
    if w * l < R.mim_f - 1e-9:
        raise ValueError(f"area {w*l} below MIM.f={R.mim_f}")
    cname = f"cmim_w{_tag(w)}_l{_tag(l)}" + ("" if pins else "_np")
    ly, cell, new = _get_or_make(layout, cname)
    cv = _Canvas()
    mim = cv.box("mim_drw", 0, 0, du(w), du(l))
    m5 = mim.enlarged(du_up(R.mim_c), du_up(R.mim_c))
    cv.add("metal5_drw", m5)
    cuts = cut_array(cv, "vmim_drw", mim, R.tv1_a, R.tv1_b, R.mim_d)
    bb = _bbox(cuts)
    e = du_up(R.tv1_d)
    tm = bb.enlarged(e, e)
    tm = _min_width(tm, du_up(R.tm1_a))
    tm = tm & m5
    cv.add("topmetal1_drw", tm)
    ports = {"PLUS": Port("PLUS", "topmetal1_drw", tm), "MINUS": Port("MINUS", "metal5_drw", m5)}
    if new:
        if pins:
            _pins(cv, ports)
        cv.write(ly, cell)
    return _prim(ly, cell, ports, dict(w=w, l=l))


def rppd(w: float = 0.5, l: float = 2.0, *, pins: bool = True,
         layout: kdb.Layout | None = None) -> Prim:
    """P+ poly resistor (rppd): GatPoly strip w wide, body length l (µm, along y).

    The body is the SalBlock region (exactly l long, overhanging the poly by Sal.c); PolyRes
    marks the body; pSD and EXTBlock cover the poly with enclosure Rppd.b; contacts sit
    Rppd.c from the SalBlock.  Ports PLUS (bottom head) and MINUS (top head), Metal1.  The
    third terminal of the kit device is the substrate under it (tie it with a ptap).
    Origin: lower left corner of the body."""
    if w < R.rppd_a - 1e-9:
        raise ValueError(f"w={w} below Rppd.a={R.rppd_a}")
    if l < R.rppd_e - 1e-9:
        raise ValueError(f"l={l} below Rppd.e={R.rppd_e}")
    for v, n in ((w, "w"), (l, "l")):
        if not on_grid(v):
            raise ValueError(f"{n}={v} is off the grid")
    cname = f"rppd_w{_tag(w)}_l{_tag(l)}" + ("" if pins else "_np")
    ly, cell, new = _get_or_make(layout, cname)
    cv = _Canvas()
    W, L = du(w), du(l)
    c, cd, sc = du(R.cnt_a), du_up(R.cnt_d), du(R.rppd_c)
    head = sc + c + cd
    poly = cv.box("gatpoly_drw", 0, -head, W, L + head)
    cv.box("polyres_drw", 0, 0, W, L)
    cv.box("salblock_drw", -du_up(R.sal_c), 0, W + du_up(R.sal_c), L)
    e = du_up(max(R.rppd_b, R.psd_n))
    psd = poly.enlarged(e, e)
    cv.add("psd_drw", psd)
    cv.add("extblock_drw", psd)
    ports = {}
    for name, y0 in (("PLUS", -sc - c), ("MINUS", L + sc)):
        row = kdb.Box(0, y0 - cd, W, y0 + c + cd)
        cuts = cut_array(cv, "cont_drw", row, R.cnt_a, R.cnt_b, R.cnt_d)
        bb = _bbox(cuts)
        ec = du_up(R.m1_c1)
        m1 = kdb.Box(bb.left - ec, bb.bottom, bb.right + ec, bb.top)
        m1 = _min_width(m1, du_up(R.m1_a))
        need = int(math.ceil(R.m1_d / dbu() ** 2 / m1.width()))
        if m1.height() < need:       # grow away from the body
            if name == "PLUS":
                m1 = kdb.Box(m1.left, m1.top - _half_up(2 * need), m1.right, m1.top)
            else:
                m1 = kdb.Box(m1.left, m1.bottom, m1.right, m1.bottom + _half_up(2 * need))
        cv.add("metal1_drw", m1)
        ports[name] = Port(name, "metal1_drw", m1)
    if new:
        if pins:
            _pins(cv, ports)
        cv.write(ly, cell)
    return _prim(ly, cell, ports, dict(w=w, l=l, model="rppd"))


# ---------------------------------------------------------------------------
# Rings and stacks
# ---------------------------------------------------------------------------
def guard_ring(inner_w: float, inner_h: float, width: float | None = None, *, nwell: bool = False,
               name: str = "B", pins: bool = True, layout: kdb.Layout | None = None) -> Prim:
    """Tie ring around a free inner region inner_w x inner_h µm (origin at its lower left).

    p+ ring (Activ + pSD, substrate tie) by default; with ``nwell=True`` an n+ ring in an
    NWell ring (n-well tie; the NWell ring is the ring Activ enlarged by NW.e, so an NWell
    drawn inside the ring merges with it if it touches).  Ring Activ width `width`
    (default one contact landing).  Contacts all round, Metal1 ring, port `name`.
    The inner region stays free of ring layers: Activ starts Act.b (and for the p ring
    pSD starts pSD.d) outside it, so N+ Activ may sit right at the inner edge.  Exception:
    an inner hole too small for the pSD (pSD.b, pSD.l) or NWell (NW.b) notch rules is
    filled with pSD / NWell."""
    width = R.cont_land if width is None else width
    kind = "n" if nwell else "p"
    cname = f"ring{kind}_w{_tag(inner_w)}_h{_tag(inner_h)}_r{_tag(width)}" + ("" if pins else "_np")
    ly, cell, new = _get_or_make(layout, cname)
    cv = _Canvas()
    rw = max(du_up(width), du_up(R.cont_land))
    psd_enc = du_up(max(R.psd_c1, R.cnt_g2 - R.cnt_c))
    gap = du_up(R.act_b)
    if kind == "p":
        gap = max(gap, du_up(R.psd_d) + psd_enc)
    inner = kdb.Box(0, 0, du(inner_w), du(inner_h))
    a_in = inner.enlarged(gap, gap)
    a_out = a_in.enlarged(rw, rw)
    ring = kdb.Region(a_out) - kdb.Region(a_in)
    cv.add("activ_drw", ring)
    # contacts along the four sides (vertical sides exclude the corners)
    sides = [kdb.Box(a_out.left, a_out.bottom, a_out.right, a_in.bottom),
             kdb.Box(a_out.left, a_in.top, a_out.right, a_out.top),
             kdb.Box(a_out.left, a_in.bottom + du_up(R.cnt_b) - ce_(), a_in.left, a_in.top - du_up(R.cnt_b) + ce_()),
             kdb.Box(a_in.right, a_in.bottom + du_up(R.cnt_b) - ce_(), a_out.right, a_in.top - du_up(R.cnt_b) + ce_())]
    for sb in sides:
        cut_array(cv, "cont_drw", sb, R.cnt_a, R.cnt_b, R.cnt_c, at_least_one=False)
    # Metal1 ring = Activ ring minus Cnt.c + endcap margin: simply the Activ ring shrunk by
    # (Cnt.c - M1.c1) so every contact has the endcap enclosure on all sides
    sh = du(R.cnt_c) - du_up(R.m1_c1)
    m_out, m_in = a_out.enlarged(-sh, -sh), a_in.enlarged(sh, sh)
    cv.add("metal1_drw", kdb.Region(m_out) - kdb.Region(m_in))
    # implant / well ring; a hole too small for the notch/enclosed-area rules is filled
    if kind == "p":
        hole = a_in.enlarged(-psd_enc, -psd_enc)
        small = min(hole.width(), hole.height()) < du_up(R.psd_b) or hole.area() < R.psd_l / dbu() ** 2
        outer = kdb.Region(a_out.enlarged(psd_enc, psd_enc))
        cv.add("psd_drw", outer if small else outer - kdb.Region(hole))
    else:
        e = du_up(R.nw_e)
        hole = a_in.enlarged(-e, -e)
        small = min(hole.width(), hole.height()) < du_up(R.nw_b)
        outer = kdb.Region(a_out.enlarged(e, e))
        cv.add("nwell_drw", outer if small else outer - kdb.Region(hole))
    # port: the bottom side of the Metal1 ring
    ports = {name: Port(name, "metal1_drw", kdb.Box(m_out.left, m_out.bottom, m_out.right, m_in.bottom))}
    if new:
        if pins:
            _pins(cv, ports)
        cv.write(ly, cell)
    return _prim(ly, cell, ports, dict(inner_w=inner_w, inner_h=inner_h, width=width, nwell=nwell))


def ce_() -> int:
    return du_up(R.cnt_c)


_METALS = ["metal1_drw", "metal2_drw", "metal3_drw", "metal4_drw", "metal5_drw"]
_VIAS = ["via1_drw", "via2_drw", "via3_drw", "via4_drw"]


def via_stack(w: float = 0.5, h: float = 0.5, bottom: int = 1, top: int = 2, *, pins: bool = False,
              layout: kdb.Layout | None = None) -> Prim:
    """Metal<bottom> .. Metal<top> plates w x h µm joined by Via arrays (V1.* for Via1,
    Vn.* above; enclosure = the larger of the side and endcap rules, so any corner is
    legal).  Plates are grown to the minimum widths and areas.  Ports B (bottom metal)
    and T (top metal).  Origin: lower left of the plates."""
    if not 1 <= bottom < top <= 5:
        raise ValueError("need 1 <= bottom < top <= 5")
    cname = f"via{bottom}{top}_w{_tag(w)}_h{_tag(h)}" + ("_p" if pins else "")
    ly, cell, new = _get_or_make(layout, cname)
    cv = _Canvas()
    plate = kdb.Box(0, 0, du(w), du(h))
    land = max(R.v1_a + 2 * max(R.v1_c, R.v1_c1, R.mn_c1), R.vn_a + 2 * max(R.vn_c, R.vn_c1, R.mn_c1))
    plate = _min_width(plate, du_up(land))      # at least one via fits
    plates = {}
    for m in range(bottom, top + 1):
        a = R.m1_a if m == 1 else R.mn_a
        area = R.m1_d if m == 1 else R.mn_d
        p = _min_area(_min_width(plate, du_up(a)), area, "x" if plate.width() >= plate.height() else "y")
        plates[m] = p
        cv.add(_METALS[m - 1], p)
    for m in range(bottom, top):
        if m == 1:
            size, sp, sp1, nr, enc = R.v1_a, R.v1_b, R.v1_b1, R.v1_b1_nr, max(R.v1_c, R.v1_c1, R.mn_c1)
        else:
            size, sp, sp1, nr, enc = R.vn_a, R.vn_b, R.vn_b1, R.v1_b1_nr, max(R.vn_c, R.vn_c1, R.mn_c1)
        inner = plates[m] & plates[m + 1]
        cut_array(cv, _VIAS[m - 1], inner, size, sp, enc, sp1, nr)
    ports = {"B": Port("B", _METALS[bottom - 1], plates[bottom]), "T": Port("T", _METALS[top - 1], plates[top])}
    if new:
        if pins:
            _pins(cv, ports)
        cv.write(ly, cell)
    return _prim(ly, cell, ports, dict(w=w, h=h, bottom=bottom, top=top))


# ---------------------------------------------------------------------------
# Placement: minimum offsets between primitives
# ---------------------------------------------------------------------------
# (layer in a, layer in b, rule field, apply only if b lacks this layer)
_SPACINGS = [
    ("activ_drw", "activ_drw", "act_b", None),
    ("gatpoly_drw", "gatpoly_drw", "gat_b", None),
    ("gatpoly_drw", "activ_drw", "gat_d", None),
    ("activ_drw", "gatpoly_drw", "gat_d", None),
    ("cont_drw", "cont_drw", "cnt_b", None),
    ("metal1_drw", "metal1_drw", "m1_b", None),
    ("metal2_drw", "metal2_drw", "mn_b", None),
    ("metal3_drw", "metal3_drw", "mn_b", None),
    ("metal4_drw", "metal4_drw", "mn_b", None),
    ("metal5_drw", "metal5_drw", "mn_b", None),
    ("via1_drw", "via1_drw", "v1_b", None),
    ("psd_drw", "psd_drw", "psd_b", None),
    ("psd_drw", "activ_drw", "psd_d", "psd_drw"),
    ("activ_drw", "psd_drw", "psd_d", "psd_drw"),
    ("psd_drw", "gatpoly_drw", "psd_j", "psd_drw"),
    ("gatpoly_drw", "psd_drw", "psd_j", "psd_drw"),
    ("nwell_drw", "nwell_drw", "nw_b", None),
    ("nwell_drw", "activ_drw", "nw_d", "nwell_drw"),
    ("activ_drw", "nwell_drw", "nw_d", "nwell_drw"),
    ("mim_drw", "mim_drw", "mim_b", None),
    ("salblock_drw", "salblock_drw", "sal_b", None),
    ("salblock_drw", "activ_drw", "sal_d", None),
    ("salblock_drw", "gatpoly_drw", "sal_d", None),
    ("activ_drw", "salblock_drw", "sal_d", None),
    ("gatpoly_drw", "salblock_drw", "sal_d", None),
]


def _layer_bbox(cell: kdb.Cell, lname: str) -> kdb.Box:
    ly = cell.layout()
    ln, dt = layer(lname)
    li = ly.find_layer(ln, dt)
    if li is None:
        return kdb.Box()
    return cell.bbox(li)


def min_offset(a: Prim, b: Prim, direction: str = "x", wells_differ: bool = True) -> float:
    """Smallest offset (µm) of b's origin from a's origin along `direction` ('x': b to the
    right of a, 'y': b above a) for which the two do not violate the spacing rules between
    their layers (bounding boxes per layer, so it is conservative).  Separate NWells are
    kept NW.b1 (1.8 µm) apart: the kit DRC judges "different net" by connectivity, so two
    wells whose ties are not yet wired together count as different.  Pass
    ``wells_differ=False`` (NW.b, 0.62 µm) only where the ties are connected in the cell.  No diffusion is
    shared: to share S/D use one primitive with more fingers (``nf``)."""
    best = -10**12
    for la, lb, rname, unless in _SPACINGS:
        if unless is not None and not _layer_bbox(b.cell, unless).empty() and not _layer_bbox(a.cell, unless).empty():
            continue
        ba, bb = _layer_bbox(a.cell, la), _layer_bbox(b.cell, lb)
        if ba.empty() or bb.empty():
            continue
        sp = du_up(R.nw_b1 if (rname == "nw_b" and wells_differ) else getattr(R, rname))
        need = (ba.right + sp - bb.left) if direction == "x" else (ba.top + sp - bb.bottom)
        best = max(best, need)
    if best == -10**12:
        return 0.0
    return um(du_up(um(best)))
