"""Hand-placed (stick-diagram style) drawing on top of the project primitives.

Cells that must be denser than a placement of whole :mod:`primitives` (the delay element,
the standard-cell rows) are drawn with the helpers here, into one flat :class:`Sketch`:

    sk = Sketch()
    st = strip(sk, "p", x0, y0, [Gate("vctrl", 0.8), Gate("vctrl", 0.8)], ["vdd", "x", "vdd"])
    sk.poly_contact(x, y)            # GatPoly landing + Cont + Metal1 pad (M1.d met)
    sk.via1(x, y)                    # Via1 + Metal1 / Metal2 landings
    sk.write(layout, cell)

:func:`strip` draws one diffusion strip: a row of gates sharing S/D regions (a region
net of ``None`` is an uncontacted series node).  Gates of different width may share a
strip: where a region is wider than a neighbouring channel it steps up Gat.d away from
that gate's poly, and its contact is moved accordingly.  Widths below one contact
landing give dog-bone regions.  All values come from :mod:`egret_taps.layout.rules`;
coordinates are integer database units inside, µm in the API.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import klayout.db as kdb

from egret_taps.layout import primitives as P
from egret_taps.layout.rules import R, dbu

du, du_up, um = P.du, P.du_up, P.um


def half(d: int) -> int:
    return P._half_up(d)


@dataclass
class Gate:
    net: str
    w: float
    l: float = 0.13
    name: str = ""          # schematic device name (for documentation / checks)


@dataclass
class Region:
    net: str | None
    act: kdb.Box            # main Activ box of the region (contact column inside)
    m1: kdb.Box | None      # Metal1 strip over its contacts
    cx: int                 # contact column centre (dbu)


@dataclass
class GateGeo:
    net: str
    x0: int
    x1: int
    y0: int                 # channel bottom
    y1: int                 # channel top
    poly: kdb.Box           # poly drawn by strip(): channel + end caps


@dataclass
class StripGeo:
    kind: str
    regions: list[Region]
    gates: list[GateGeo]
    act: kdb.Region
    bbox: kdb.Box

    @property
    def x0(self) -> int:
        return self.bbox.left

    @property
    def x1(self) -> int:
        return self.bbox.right


class Sketch(P._Canvas):
    """A flat drawing in dbu with routing helpers (layer names as in the kit)."""

    def rect(self, lname: str, x0: int, y0: int, x1: int, y1: int) -> kdb.Box:
        return self.box(lname, x0, y0, x1, y1)

    # -- cuts with their landings ------------------------------------------------
    def poly_contact(self, cx: int, cy: int, pad_dir: str = "x", min_area: bool = True) -> kdb.Box:
        """GatPoly landing + one Cont centred at (cx, cy) + Metal1 pad (endcap along
        `pad_dir`, grown to M1.d).  Returns the Metal1 pad."""
        c = du(R.cnt_a)
        e = du_up(R.cnt_d)
        x0, y0 = cx - c // 2, cy - c // 2
        cont = self.box("cont_drw", x0, y0, x0 + c, y0 + c)
        self.add("gatpoly_drw", cont.enlarged(e, e))
        return self.m1_pad(cont, pad_dir, min_area)

    def act_contact(self, cx: int, cy: int) -> kdb.Box:
        c = du(R.cnt_a)
        x0, y0 = cx - c // 2, cy - c // 2
        return self.box("cont_drw", x0, y0, x0 + c, y0 + c)

    def m1_pad(self, cut: kdb.Box, pad_dir: str = "x", min_area: bool = True) -> kdb.Box:
        ec = du_up(R.m1_c1)
        side = du_up(R.m1_c)
        if pad_dir == "x":
            pad = kdb.Box(cut.left - ec, cut.bottom - side, cut.right + ec, cut.top + side)
        else:
            pad = kdb.Box(cut.left - side, cut.bottom - ec, cut.right + side, cut.top + ec)
        pad = P._min_width(pad, du_up(R.m1_a))
        if min_area:
            pad = P._min_area(pad, R.m1_d, pad_dir)
        self.add("metal1_drw", pad)
        return pad

    def via(self, n: int, cx: int, cy: int, lo_dir: str = "x", hi_dir: str = "x",
            lo_area: bool = False, hi_area: bool = False) -> tuple[kdb.Box, kdb.Box]:
        """Via<n> (1..4) centred at (cx, cy) with landings on Metal<n> and Metal<n+1>.

        Each landing has the side enclosure across and the endcap enclosure along its
        direction ('x' or 'y'): V1.c/V1.c1 (Vn.c/Vn.c1) below, M2.c/M2.c1 (Mn) above.
        A landing is grown to its metal's minimum area only when asked (a landing that
        is part of a longer wire need not be)."""
        a = du(R.v1_a if n == 1 else R.vn_a)
        x0, y0 = cx - a // 2, cy - a // 2
        cut = self.box(f"via{n}_drw", x0, y0, x0 + a, y0 + a)
        out = []
        lo = (R.v1_c, R.v1_c1) if n == 1 else (R.vn_c, R.vn_c1)
        hi = (R.mn_c, R.mn_c1)
        for m, d, want, (side, end) in ((n, lo_dir, lo_area, lo), (n + 1, hi_dir, hi_area, hi)):
            mina, minw = (R.m1_d, R.m1_a) if m == 1 else (R.mn_d, R.mn_a)
            b = self.landing(cut, side, end, d)
            b = P._min_width(b, du_up(minw))
            if want:
                b = P._min_area(b, mina, d)
            self.add(f"metal{m}_drw", b)
            out.append(b)
        return out[0], out[1]

    @staticmethod
    def landing(cut: kdb.Box, side: float, end: float, d: str) -> kdb.Box:
        s, e = du_up(side), du_up(end)
        if d == "x":
            return kdb.Box(cut.left - e, cut.bottom - s, cut.right + e, cut.top + s)
        return kdb.Box(cut.left - s, cut.bottom - e, cut.right + s, cut.top + e)

    def stack(self, cx: int, cy: int, lo: int, hi: int, hi_dir: str = "y") -> kdb.Box:
        """Vias Metal<lo> .. Metal<hi> stacked at (cx, cy); the metals in between get
        minimum-area landings; returns the Metal<hi> landing (direction `hi_dir`)."""
        top = None
        for n in range(lo, hi):
            last = n + 1 == hi
            _, top = self.via(n, cx, cy, "x" if (n - lo) % 2 == 0 else "y",
                              hi_dir if last else ("y" if (n - lo) % 2 == 0 else "x"),
                              lo_area=False, hi_area=not last)
        return top

    def via1(self, cx: int, cy: int, lo_dir: str = "x", hi_dir: str = "x", **kw):
        return self.via(1, cx, cy, lo_dir, hi_dir, **kw)

    def wire(self, lname: str, x0: int, y0: int, x1: int, y1: int, width: int) -> kdb.Box:
        """A straight wire of `width` (dbu) from (x0, y0) to (x1, y1) (horizontal or
        vertical), ends extended by half the width."""
        h = width // 2
        if y0 == y1:
            return self.box(lname, min(x0, x1) - h, y0 - h, max(x0, x1) + h, y0 - h + width)
        if x0 == x1:
            return self.box(lname, x0 - h, min(y0, y1) - h, x0 - h + width, max(y0, y1) + h)
        raise ValueError("wire must be horizontal or vertical")

    def label(self, lname_drw: str, name: str, box: kdb.Box) -> None:
        """A named pin: pin shape + text (metalN_pin / metalN_text of the wire's layer)."""
        text_l, pin_l = P._PIN_LAYERS[lname_drw]
        self.pin(P.Port(name, lname_drw, box), text_l, pin_l)

    def write_to(self, ly: kdb.Layout, cell: kdb.Cell) -> None:
        self.write(ly, cell)


# ---------------------------------------------------------------------------
# Diffusion strips
# ---------------------------------------------------------------------------
def _contact_offsets(step: bool) -> int:
    """Distance from a gate's poly edge to the contact of the neighbouring region."""
    cf, gd, ce = du_up(R.cnt_f), du_up(R.gat_d), du_up(R.cnt_c)
    return max(cf, gd + ce) if step else cf


def strip_width(gates: list[Gate], regions: list[str | None]) -> int:
    """Width (dbu) of the Activ of a strip (without drawing)."""
    sk = Sketch()
    return strip(sk, "n", 0, 0, gates, regions).bbox.width()


def strip(sk: Sketch, kind: str, x0: int, y0: int, gates: list[Gate],
          regions: list[str | None], align: str = "bottom") -> StripGeo:
    """Draw a diffusion strip starting at x0 (left Activ edge), channel bottoms at y0
    (align='bottom') or channel tops at y0 (align='top').

    `regions` has len(gates)+1 nets; None = uncontacted series node (its neighbours must
    have the same width).  Draws Activ, GatPoly (channel + end caps), Cont and Metal1
    strips over the contacts; implants and wells are left to the caller (the whole row
    shares them).  Returns the geometry."""
    if len(regions) != len(gates) + 1:
        raise ValueError("need len(gates)+1 regions")
    for g in gates:
        P._check_mos(g.w, g.l, 1)
    c, ce = du(R.cnt_a), du_up(R.cnt_c)
    land = c + 2 * ce
    gd = du_up(R.gat_d)
    W = [du(g.w) for g in gates]
    Lg = [du(g.l) for g in gates]
    n = len(gates)

    def yr(h: int) -> tuple[int, int]:
        return (y0, y0 + h) if align == "bottom" else (y0 - h, y0)

    # region heights and step flags
    heights, steps = [], []
    for k in range(n + 1):
        nb = [W[i] for i in (k - 1, k) if 0 <= i < n]
        if regions[k] is None:
            if len(set(nb)) != 1 or len(nb) != 2:
                raise ValueError(f"uncontacted region {k} needs two gates of one width")
            heights.append(nb[0])
            steps.append((False, False))
            continue
        h = max(nb + [land])
        heights.append(h)
        steps.append(tuple((0 <= i < n) and h > W[i] for i in (k - 1, k)))
    # x positions
    xs = []          # (gate x0, x1)
    x = x0
    reg_x = []       # (region x0, x1) between poly edges / Activ ends
    for k in range(n + 1):
        if regions[k] is None:
            length = du_up(R.gat_b)
        else:
            sa, sb = steps[k]
            left = _contact_offsets(sa) if k > 0 else ce
            right = _contact_offsets(sb) if k < n else ce
            length = left + c + right
            if k in (0, n):
                length = max(length, du_up(R.act_c))
        reg_x.append((x, x + length))
        x += length
        if k < n:
            xs.append((x, x + Lg[k]))
            x += Lg[k]
    act = kdb.Region()
    out_regions = []
    gate_geo = []
    for k in range(n):
        gx0, gx1 = xs[k]
        cy0, cy1 = yr(W[k])
        act.insert(kdb.Box(gx0, cy0, gx1, cy1))
        poly = sk.box("gatpoly_drw", gx0, cy0 - du_up(R.gat_c), gx1, cy1 + du_up(R.gat_c))
        gate_geo.append(GateGeo(gates[k].net, gx0, gx1, cy0, cy1, poly))
    for k in range(n + 1):
        rx0, rx1 = reg_x[k]
        ry0, ry1 = yr(heights[k])
        if regions[k] is None:
            act.insert(kdb.Box(rx0, ry0, rx1, ry1))
            out_regions.append(Region(None, kdb.Box(rx0, ry0, rx1, ry1), None, (rx0 + rx1) // 2))
            continue
        sa, sb = steps[k]
        bx0 = rx0 + (gd if sa else 0)
        bx1 = rx1 - (gd if sb else 0)
        box = kdb.Box(bx0, ry0, bx1, ry1)
        act.insert(box)
        # the narrower channels continue into the stepped region
        if sa:
            cy0, cy1 = yr(W[k - 1])
            act.insert(kdb.Box(rx0, cy0, bx0, cy1))
        if sb:
            cy0, cy1 = yr(W[k])
            act.insert(kdb.Box(bx1, cy0, rx1, cy1))
        # contact column: offsets from the poly edges (or the Activ ends)
        left = _contact_offsets(sa) if k > 0 else ce
        cxl = rx0 + left
        col = kdb.Box(cxl, ry0, cxl + c, ry1)
        cuts = []
        ny = max(1, (heights[k] - 2 * ce + du_up(R.cnt_b)) // (c + du_up(R.cnt_b)))
        used = ny * c + (ny - 1) * du_up(R.cnt_b)
        oy = (heights[k] - used) // 2
        oy -= oy % P._g()
        for j in range(ny):
            yb = ry0 + oy + j * (c + du_up(R.cnt_b))
            cuts.append(sk.box("cont_drw", cxl, yb, cxl + c, yb + c))
        bb = P._bbox(cuts)
        ec = du_up(R.m1_c1)
        m1w = max(du_up(R.m1_a), c)
        m1 = kdb.Box(col.center().x - m1w // 2, bb.bottom - ec, col.center().x - m1w // 2 + m1w, bb.top + ec)
        sk.add("metal1_drw", m1)      # M1.d is the caller's: the strip is routed on
        out_regions.append(Region(regions[k], box, m1, col.center().x))
    act.merge()
    sk.add("activ_drw", act)
    return StripGeo(kind, out_regions, gate_geo, act, act.bbox())
