"""Layout of the delay element (xschem/egret_element.sch), drawn to abut in the line.

``element(layout=None) -> Prim`` draws cell ``egret_element``:

* Metal1 rails: vss at the bottom (over a p+ substrate-tie strip), vdd at the top (over
  an n+ well-tie strip); the NWell, the pSD of the pMOS row and the rails run the full
  cell width, so cells abutted on the pitch share them.
* ``in`` enters on the left and ``out`` leaves on the right on one Metal2 track at the
  same height, so in a line the out of one element touches the in of the next.
* ``vctrl`` is a full-width Metal2 track near the top: abutted cells share it.

Floorplan (x left to right; nMOS row at the bottom, pMOS row in the NWell above)::

    A  inverter MINV_P/MINV_N (gate in)           -> inb
    B  MPD_P (p, vss|in|out) over MPU_N (n, out|in|vdd), the n island shifted right so
       the vss line of MPD_P passes down left of it and the vdd line of MPU_N passes up
       right of MPD_P
    C  one pMOS strip  x|MSW|out|MSW|x|MCTL|vdd|MCTL|x|...  (MSW in 2 fingers, MCTL in
       n fingers), MPD_N under the second MSW finger sharing its poly (gate inb)
    D  MBLEED (gate vss, L from the netlist)

The x nodes of the strip and MBLEED are joined by a Metal2 strap; in/out and inb cross
the cell on two Metal2 tracks in the gap between the rows.  Device sizes are read from
the element's xschem netlist (``egret_taps.xschem.element_subckt()``); MCTL and MSW are
folded into fingers of equal width, which the kit LVS combines back into one device of
the schematic's total W (the schematic keeps ng=1: LVS compares W*M and L only).

The bounding box (all layers) is the element area of the spec table (row element_area).
"""
from __future__ import annotations

import re
from dataclasses import dataclass

import klayout.db as kdb

from egret_taps.layout import primitives as P
from egret_taps.layout.rules import R
from egret_taps.layout.stick import Gate, Sketch, strip

du, du_up, um = P.du, P.du_up, P.um
CELL = "egret_element"
PINS = ["in", "out", "vctrl", "vdd", "vss"]

# the connectivity this floorplan implements: device -> (d, g, s, b, model)
TOPOLOGY = {
    "MINV_N": ("inb", "in", "vss", "vss", P.NMOS),
    "MINV_P": ("inb", "in", "vdd", "vdd", P.PMOS),
    "MPU_N": ("out", "in", "vdd", "vss", P.NMOS),
    "MCTL": ("x", "vctrl", "vdd", "vdd", P.PMOS),
    "MBLEED": ("x", "vss", "vdd", "vdd", P.PMOS),
    "MSW": ("out", "inb", "x", "vdd", P.PMOS),
    "MPD_N": ("out", "inb", "vss", "vss", P.NMOS),
    "MPD_P": ("out", "in", "vss", "vdd", P.PMOS),
}


@dataclass(frozen=True)
class Dev:
    name: str
    d: str
    g: str
    s: str
    b: str
    model: str
    w: float
    l: float


def _um(v: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)\s*([umn]?)", v.strip())
    if not m:
        raise ValueError(f"cannot read size {v!r}")
    scale = {"": 1e6, "u": 1.0, "m": 1e3, "n": 1e-3}[m.group(2)]
    return round(float(m.group(1)) * scale, 6)


def parse_devices(subckt_text: str) -> dict[str, Dev]:
    """Devices of a .subckt text: {name: Dev} (name without the X/M prefix)."""
    out = {}
    for ln in subckt_text.splitlines():
        tok = ln.split()
        if not tok or tok[0][0].upper() not in "XM" or tok[0].startswith("*"):
            continue
        params = {k.lower(): v for k, v in (t.split("=", 1) for t in tok if "=" in t)}
        name = tok[0][1:]
        m = int(float(params.get("m", "1")))
        w = _um(params["w"]) * m
        out[name] = Dev(name, tok[1], tok[2], tok[3], tok[4], tok[5], w, _um(params["l"]))
    return out


def element_devices() -> dict[str, Dev]:
    """The element's devices from its xschem netlist (never retyped)."""
    from egret_taps import xschem
    devs = parse_devices(xschem.element_subckt())
    for name, (d, g, s, b, model) in TOPOLOGY.items():
        if name not in devs:
            raise ValueError(f"element netlist lacks {name}: the layout floorplan needs updating")
        dv = devs[name]
        if {dv.d, dv.s} != {d, s} or (dv.g, dv.b, dv.model) != (g, b, model):
            raise ValueError(f"{name} in the netlist is {dv}; the layout draws {d} {g} {s} {b} {model}")
    extra = set(devs) - set(TOPOLOGY)
    if extra:
        raise ValueError(f"element netlist has devices the layout does not draw: {sorted(extra)}")
    return devs


def fold(w_total: float, nf: int) -> float:
    w = w_total / nf
    if not P.on_grid(w):
        raise ValueError(f"W={w_total} does not split into {nf} fingers on the grid")
    return round(w, 6)


def ctl_fingers(w_ctl: float, w_sw_finger: float) -> tuple[int, float]:
    """Fingers of MCTL: equal to the MSW finger width if W divides, else the fewest
    on-grid fingers not wider than it."""
    for nf in range(1, 41):
        w = w_ctl / nf
        if P.on_grid(w) and abs(w - w_sw_finger) < 1e-9:
            return nf, round(w, 6)
    for nf in range(1, 41):
        w = w_ctl / nf
        if P.on_grid(w) and w <= w_sw_finger + 1e-9 and w >= R.act_a:
            return nf, round(w, 6)
    raise ValueError(f"no folding of MCTL W={w_ctl}")


def _probe(kind, gates, regions):
    return strip(Sketch(), kind, 0, 0, gates, regions)


@dataclass
class ElementGeo:
    """Named coordinates (dbu) a parent needs: pitch, track heights, pin boxes."""
    width: int
    y_io: int          # centre of the in/out Metal2 track
    y_vctrl: int       # centre of the vctrl Metal2 track
    vss: kdb.Box
    vdd: kdb.Box
    pins: dict


def draw(sk: Sketch, devs: dict[str, Dev], cut_vctrl: bool = False,
         poly_fault: bool = False, short_out: bool = False) -> ElementGeo:
    """Draw the element into `sk` (origin: lower left of the vss rail).

    The fault switches exist for the planted-fault tests only: `cut_vctrl` leaves the
    vctrl track open between its contact and the cell edges' track, `poly_fault` moves
    one MCTL finger closer than Gat.b to its neighbour, `short_out` straps out to vss."""
    c, ce = du(R.cnt_a), du_up(R.cnt_c)
    land = c + 2 * ce
    gd, gc = du_up(R.gat_d), du_up(R.gat_c)
    m1b, m1w = du_up(R.m1_b), du_up(R.m1_a)
    mnb, mnw = du_up(R.mn_b), du_up(R.mn_a)
    v1 = du(R.v1_a)
    pad_h = v1 + 2 * du_up(R.v1_c)                 # via pad across its direction
    pad_l = P._min_area(kdb.Box(0, 0, v1 + 2 * du_up(R.v1_c1), pad_h), R.m1_d, "x").width()
    strip_end = ce - du_up(R.m1_c1)                # S/D Metal1 ends this far inside Activ
    pland = c + 2 * du_up(R.cnt_d)                 # poly landing of a gate contact
    bar = pland                                   # poly bars in the gap: landing height
    psd_gate = du_up(max(R.psd_i, R.psd_c))

    # ---- device strips (probed at x=0 to learn their geometry) -------------------
    D = devs
    ws = fold(D["MSW"].w, 2)
    nc, wc = ctl_fingers(D["MCTL"].w, ws)
    A_p = ([Gate("in", D["MINV_P"].w, D["MINV_P"].l, "MINV_P")], ["vdd", "inb"])
    A_n = ([Gate("in", D["MINV_N"].w, D["MINV_N"].l, "MINV_N")], ["vss", "inb"])
    B_p = ([Gate("in", D["MPD_P"].w, D["MPD_P"].l, "MPD_P")], ["vss", "out"])
    B_n = ([Gate("in", D["MPU_N"].w, D["MPU_N"].l, "MPU_N")], ["out", "vdd"])
    c_gates = [Gate("inb", ws, D["MSW"].l, "MSW"), Gate("inb", ws, D["MSW"].l, "MSW")]
    c_regions = ["x", "out", "x"]
    for i in range(nc):
        c_gates.append(Gate("vctrl", wc, D["MCTL"].l, "MCTL"))
        c_regions.append("vdd" if i % 2 == 0 else "x")
    C_p = (c_gates, c_regions)
    C_n = ([Gate("inb", D["MPD_N"].w, D["MPD_N"].l, "MPD_N")], ["out", "vss"])
    D_p = ([Gate("vss", D["MBLEED"].w, D["MBLEED"].l, "MBLEED")], ["vdd", "x"])
    pr = {k: _probe(kind, *spec) for k, kind, spec in
          (("A_p", "p", A_p), ("A_n", "n", A_n), ("B_p", "p", B_p), ("B_n", "n", B_n),
           ("C_p", "p", C_p), ("C_n", "n", C_n), ("D_p", "p", D_p))}

    def h(k):
        return pr[k].bbox.height()

    # ---- vertical levels -----------------------------------------------------------
    e_pt = du_up(max(R.psd_c1, R.cnt_g2 - R.cnt_c))
    y_pt0, y_pt1 = 0, land                        # substrate tie strip = vss rail
    y_nb = max(y_pt1 + e_pt + du_up(R.psd_j), y_pt1 + e_pt + du_up(R.psd_d),
               y_pt1 + gd + gc)
    y_nt = y_nb + max(h("A_n"), h("B_n"), h("C_n"))
    clear = m1b - strip_end + pad_h // 2           # via pad centre from a row edge
    y_lo = y_nt + clear
    y_hi = y_lo + max(mnw, v1 + 2 * du_up(R.mn_c)) + mnb
    y_pb = max(y_hi + clear, y_nt + du_up(R.nw_d) + du_up(R.nw_c),
               y_nt + du_up(R.psd_j) + psd_gate)
    for y in (y_lo, y_hi):                         # gate contacts in the gap
        assert y - pland // 2 >= y_nt + gd and y + pland // 2 <= y_pb - gd
        assert y - c // 2 >= y_nt + du_up(R.cnt_e) and y + c // 2 <= y_pb - du_up(R.cnt_e)
    p_top = y_pb + max(h("A_p"), h("B_p"), h("C_p"), h("D_p"))
    y_vc = p_top - strip_end + m1b + pad_h // 2    # vctrl contact/via, above the strip
    vbar = (y_vc - c // 2 - du_up(R.cnt_d), y_vc + c // 2 + du_up(R.cnt_d))
    assert vbar[0] >= p_top + gd and y_vc - c // 2 >= p_top + du_up(R.cnt_e)
    y_rb = max(y_vc + pad_h // 2 + m1b, vbar[1] + gd, p_top + psd_gate + du_up(R.psd_d1),
               p_top + du_up(R.act_b))
    y_rt = y_rb + land
    y_xs = y_pb + h("C_p") // 2                   # x strap (Metal2) across the strip

    # ---- x placement ----------------------------------------------------------------
    def m1(k, i):
        return pr[k].regions[i].m1

    def gx(k, i=0):
        return pr[k].gates[i].x0

    half_act = du_up(R.act_b) // 2 + du_up(R.act_b) % 2
    # A: gates of A_p and A_n aligned at X_A
    X_A = max(du_up(R.nw_c) + gx("A_p"), half_act + gx("A_n"))
    oA_p, oA_n = X_A - gx("A_p"), X_A - gx("A_n")
    cx_inb = oA_p + pr["A_p"].regions[1].cx
    assert cx_inb == oA_n + pr["A_n"].regions[1].cx, "inverter S/D columns differ"
    inb_pad_r = cx_inb + pad_h // 2
    cx_in = cx_inb - m1w // 2 - m1b - pad_l // 2
    cx_in -= cx_in % P._g()
    assert cx_in - pad_l // 2 >= m1b // 2, "in pad too close to the cell edge"
    # B
    oB_p = max(oA_p + pr["A_p"].bbox.right + du_up(R.act_b),
               inb_pad_r + m1b - m1("B_p", 0).left)
    vssB_r = oB_p + m1("B_p", 0).right
    outBp = (oB_p + m1("B_p", 1).left, oB_p + m1("B_p", 1).right)
    oB_n = max(oA_n + pr["A_n"].bbox.right + du_up(R.act_b),
               vssB_r + m1b - m1("B_n", 0).left,
               outBp[1] + m1b - m1("B_n", 1).left)
    vddB_r = oB_n + m1("B_n", 1).right
    outBn = (oB_n + m1("B_n", 0).left, oB_n + m1("B_n", 0).right)
    # C: strip x0 from its left neighbours and the inb gate-contact pad left of MSW g0
    g0 = pr["C_p"].gates[0]
    g1 = pr["C_p"].gates[1]
    out_c_rel = (min(m1("C_p", 1).left, g1.x0 - gx("C_n") + m1("C_n", 0).left),
                 max(m1("C_p", 1).right, g1.x0 - gx("C_n") + m1("C_n", 0).right))
    # inb pad: right edge M1.b left of the out column, left edge M1.b right of vdd(B)
    cinb_rel = out_c_rel[0] - m1b - pad_l // 2     # pad centre relative to the strip
    oC_p = max(oB_p + pr["B_p"].bbox.right + du_up(R.act_b),
               vddB_r + m1b - m1("C_p", 0).left,
               oB_n + pr["B_n"].bbox.right + du_up(R.act_b) - (g1.x0 - gx("C_n")),
               vddB_r + m1b + pad_l // 2 - cinb_rel)
    oC_p += (-oC_p) % P._g()
    oC_n = oC_p + g1.x0 - gx("C_n")
    cx_cinb = oC_p + cinb_rel
    # D
    oD_p = oC_p + pr["C_p"].bbox.right + du_up(R.act_b)
    W = oD_p + pr["D_p"].bbox.right + du_up(R.nw_c)
    W += (-W) % P._g()

    # ---- draw the strips -------------------------------------------------------------
    gates_C = C_p[0]
    sA_p = strip(sk, "p", oA_p, y_pb, *A_p)
    sA_n = strip(sk, "n", oA_n, y_nb, *A_n)
    sB_p = strip(sk, "p", oB_p, y_pb, *B_p)
    sB_n = strip(sk, "n", oB_n, y_nb, *B_n)
    sC_p = strip(sk, "p", oC_p, y_pb, gates_C, C_p[1])
    sC_n = strip(sk, "n", oC_n, y_nb, *C_n)
    sD_p = strip(sk, "p", oD_p, y_pb, *D_p)
    if poly_fault:
        # planted fault: the last MCTL finger moved towards its neighbour until the poly
        # space is 0.05 um short of Gat.b (its gate stays on the strip)
        last, prev = sC_p.gates[-1], sC_p.gates[-2]
        sk.shapes["gatpoly_drw"].remove(last.poly)
        x0 = prev.x1 + du_up(R.gat_b) - du(0.05)
        moved = kdb.Box(x0, last.poly.bottom, x0 + last.poly.width(), last.poly.top)
        sk.add("gatpoly_drw", moved)
        last.x0, last.x1 = moved.left, moved.right

    def vline(lname, r, y0, y1):
        """extend a region's Metal1 strip vertically to cover [y0, y1]"""
        b = r.m1
        sk.rect(lname, b.left, min(y0, b.bottom), b.right, max(y1, b.top))

    # rails and ties
    cont_row = lambda box: P.cut_array(sk, "cont_drw", box, R.cnt_a, R.cnt_b, R.cnt_c)  # noqa: E731
    ptap = kdb.Box(half_act, y_pt0, W - half_act, y_pt1)
    sk.add("activ_drw", ptap)
    cont_row(ptap)
    sk.rect("psd_drw", 0, y_pt0 - e_pt, W, y_pt1 + e_pt)
    vss = sk.rect("metal1_drw", 0, y_pt0, W, y_pt1)
    ntap = kdb.Box(du_up(R.nw_e), y_rb, W - du_up(R.nw_e), y_rt)
    sk.add("activ_drw", ntap)
    cont_row(ntap)
    vdd = sk.rect("metal1_drw", 0, y_rb, W, y_rt)
    sk.rect("nwell_drw", 0, y_pb - du_up(R.nw_c), W, y_rt + du_up(R.nw_e))
    sk.rect("psd_drw", 0, y_pb - psd_gate, W, p_top + psd_gate)

    # supply connections
    for s, i in ((sA_p, 0), (sB_n, 1)):
        vline("metal1_drw", s.regions[i], s.regions[i].m1.bottom, y_rb)
    for s, i in ((sA_n, 0), (sB_p, 0), (sC_n, 1)):
        vline("metal1_drw", s.regions[i], y_pt1, s.regions[i].m1.top)
    for r in sC_p.regions + sD_p.regions:
        if r.net == "vdd":
            vline("metal1_drw", r, r.m1.bottom, y_rb)

    # A: inverter gate, in contact, inb column
    ga_p, ga_n = sA_p.gates[0], sA_n.gates[0]
    sk.rect("gatpoly_drw", ga_n.x0, ga_n.y1, ga_n.x1, ga_p.y0)
    vline("metal1_drw", sA_n.regions[1], sA_n.regions[1].m1.bottom, sA_p.regions[1].m1.top)
    sk.rect("metal1_drw", sA_n.regions[1].m1.left, sA_n.regions[1].m1.bottom,
            sA_n.regions[1].m1.right, sA_p.regions[1].m1.top)
    sk.poly_contact(cx_in, y_lo, min_area=False)
    sk.via1(cx_in, y_lo, "x", "x", lo_area=True, hi_area=True)
    sk.via1(cx_inb, y_hi, "y", "x")
    # B: in gates to the in bar, out connector
    gb_p, gb_n = sB_p.gates[0], sB_n.gates[0]
    sk.rect("gatpoly_drw", gb_p.x0, y_lo - bar // 2, gb_p.x1, gb_p.y0)
    sk.rect("gatpoly_drw", gb_n.x0, gb_n.y1, gb_n.x1, y_lo + bar // 2)
    sk.rect("gatpoly_drw", cx_in, y_lo - bar // 2, gb_n.x1, y_lo + bar // 2)
    vline("metal1_drw", sB_n.regions[0], sB_n.regions[0].m1.bottom, y_lo + pad_h // 2)
    vline("metal1_drw", sB_p.regions[1], y_lo - pad_h // 2, sB_p.regions[1].m1.top)
    conn = sk.rect("metal1_drw", outBn[0], y_lo - pad_h // 2, outBp[1], y_lo + pad_h // 2)
    cx_outB = (conn.left + conn.right) // 2
    cx_outB -= cx_outB % P._g()
    sk.via1(cx_outB, y_lo, "x", "x")
    # C: MSW gates to the S bar and to MPD_N, inb contact, out column
    g0, g1 = sC_p.gates[0], sC_p.gates[1]
    gn = sC_n.gates[0]
    assert gn.x0 == g1.x0
    sk.rect("gatpoly_drw", g0.x0, y_hi - bar // 2, g0.x1, g0.y0)
    sk.rect("gatpoly_drw", g1.x0, gn.y1, g1.x1, g1.y0)
    sk.rect("gatpoly_drw", cx_cinb, y_hi - bar // 2, g1.x1, y_hi + bar // 2)
    sk.poly_contact(cx_cinb, y_hi, min_area=False)
    sk.via1(cx_cinb, y_hi, "x", "x", lo_area=True)
    out_l = oC_p + out_c_rel[0]
    out_r = oC_p + out_c_rel[1]
    sk.rect("metal1_drw", out_l, sC_n.regions[0].m1.bottom, out_r, sC_p.regions[1].m1.top)
    cx_outC = (out_l + out_r) // 2
    cx_outC -= cx_outC % P._g()
    sk.via1(cx_outC, y_lo, "y", "x")
    # C: MCTL gates to the top bar, vctrl contact over an x region between two MCTL gates
    ctl = [g for g in sC_p.gates if g.net == "vctrl"]
    sk.rect("gatpoly_drw", ctl[0].x0, vbar[0], ctl[-1].x1, vbar[1])
    for g in ctl:
        sk.rect("gatpoly_drw", g.x0, g.y1, g.x1, vbar[1])
    inner_x = [i for i, r in enumerate(sC_p.regions)
               if r.net == "x" and 0 < i < len(sC_p.gates)
               and sC_p.gates[i - 1].net == "vctrl" and sC_p.gates[i].net == "vctrl"]
    inner_any = [i for i, r in enumerate(sC_p.regions)
                 if r.net != "vdd" and 0 < i < len(sC_p.gates)
                 and sC_p.gates[i - 1].net == "vctrl" and sC_p.gates[i].net == "vctrl"]
    pick = (inner_x or inner_any or [None])[len(inner_x or inner_any) // 2 if (inner_x or inner_any) else 0]
    if pick is None:           # one MCTL finger: contact on the bar past its right end
        cx_vc = ctl[-1].x1 + pland // 2
        sk.rect("gatpoly_drw", ctl[-1].x1, vbar[0], cx_vc + pland // 2, vbar[1])
    else:
        cx_vc = sC_p.regions[pick].cx
    sk.poly_contact(cx_vc, y_vc, min_area=False)
    sk.via1(cx_vc, y_vc, "x", "x", lo_area=True)
    # D: MBLEED gate contact in the gap, tied down to vss
    gd_ = sD_p.gates[0]
    cx_bl = (gd_.x0 + gd_.x1) // 2
    cx_bl -= cx_bl % P._g()
    sk.rect("gatpoly_drw", gd_.x0, y_hi, gd_.x1, gd_.y0)
    pad = sk.poly_contact(cx_bl, y_hi, min_area=False)
    sk.rect("metal1_drw", cx_bl - m1w // 2, y_pt1, cx_bl + m1w // 2, pad.top)
    # x strap (Metal2) over every x region of C and D
    xs = [r for r in sC_p.regions + sD_p.regions if r.net == "x"]
    for r in xs:
        sk.via1(r.cx, y_xs, "y", "x", lo_area=True)
    sk.wire("metal2_drw", xs[0].cx, y_xs, xs[-1].cx, y_xs, mnw)

    # Metal2 tracks: in (edge -> A), out (B -> C -> edge), inb (A -> C), vctrl (full width)
    half2 = mnw // 2
    pin_in = sk.rect("metal2_drw", 0, y_lo - half2, cx_in, y_lo + half2)
    sk.wire("metal2_drw", cx_outB, y_lo, cx_outC, y_lo, mnw)
    pin_out = sk.rect("metal2_drw", cx_outC, y_lo - half2, W, y_lo + half2)
    sk.wire("metal2_drw", cx_inb, y_hi, cx_cinb, y_hi, mnw)
    if cut_vctrl:
        # planted fault: the track stops short of the contact on both sides
        gap = mnb + v1
        pin_vc = sk.rect("metal2_drw", 0, y_vc - half2, cx_vc - gap, y_vc + half2)
        sk.rect("metal2_drw", cx_vc + gap, y_vc - half2, W, y_vc + half2)
    else:
        pin_vc = sk.rect("metal2_drw", 0, y_vc - half2, W, y_vc + half2)
    if short_out:
        # planted fault: out (its Metal1 column in C) strapped to the vss rail
        sk.rect("metal1_drw", out_l, y_pt1, out_r, sC_n.regions[0].m1.bottom)

    pins = {"in": ("metal2_drw", pin_in), "out": ("metal2_drw", pin_out),
            "vctrl": ("metal2_drw", pin_vc), "vdd": ("metal1_drw", vdd), "vss": ("metal1_drw", vss)}
    return ElementGeo(W, y_lo, y_vc, vss, vdd, pins)


def element(layout: kdb.Layout | None = None, *, name: str = CELL, pins: bool = True,
            cut_vctrl: bool = False, poly_fault: bool = False, short_out: bool = False) -> P.Prim:
    """The element cell (sizes from its netlist).  Ports: in, out, vctrl, vdd, vss; the
    Prim's params carry the pitch ('width', µm) and the track heights."""
    ly, cell, new = P._get_or_make(layout, name)
    sk = Sketch()
    geo = draw(sk, element_devices(), cut_vctrl=cut_vctrl, poly_fault=poly_fault, short_out=short_out)
    ports = {k: P.Port(k, lay, box) for k, (lay, box) in geo.pins.items()}
    if new:
        if pins:
            for k, (lay, box) in geo.pins.items():
                sk.label(lay, k, box)
        sk.write(ly, cell)
    return P._prim(ly, cell, ports, dict(width=um(geo.width), y_io=um(geo.y_io), y_vctrl=um(geo.y_vctrl)))


def area_um2(prim: P.Prim) -> float:
    x0, y0, x1, y1 = prim.bbox_um()
    return round((x1 - x0) * (y1 - y0), 4)


def write_gds(path=None, **faults) -> tuple["Path", str]:
    """Write the element (with the given fault switches) to build/layout; returns
    (gds, topcell)."""
    from pathlib import Path  # noqa: F401
    from egret_taps import pdk
    ly = P.new_layout()
    tag = "".join(f"_{k}" for k, v in sorted(faults.items()) if v)
    name = CELL + tag
    element(ly, name=name, **faults)
    path = path or pdk.BUILD / "layout" / f"{name}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path, name


def figures(corners=None, quick: bool = False) -> list:
    """spec row element_area: the element's layout bounding box (µm²)."""
    from egret_taps import spec
    ly = P.new_layout()
    p = element(ly)
    x0, y0, x1, y1 = p.bbox_um()
    return [spec.Figure("element_area", "layout", area_um2(p), stage="layout",
                        note=f"{x1 - x0:.3f} x {y1 - y0:.3f} um (pitch {p.params['width']:.3f} um)")]
