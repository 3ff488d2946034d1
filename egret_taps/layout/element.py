"""Layout of the delay element (xschem/egret_element.sch), drawn to abut in the line.

``element(layout=None) -> Prim`` draws cell ``egret_element``:

* Metal1 rails: vss at the bottom (over a p+ substrate-tie strip), vdd at the top (over
  an n+ well-tie strip); the NWell, the pSD of the pMOS row and the rails run the full
  cell width, so cells abutted on the pitch share them.
* ``in`` enters on the left and ``out`` leaves on the right on one Metal2 track at the
  same height, so in a line the out of one element touches the in of the next.
* ``vctrl`` is a full-width Metal2 track near the top: abutted cells share it.

Floorplan (x left to right; rows from the bottom: nMOS row, gap, pMOS row, MCTL row, all
but the nMOS row in the NWell)::

    nMOS   vss|MINV_N|inb|MINV_N|vss|MPD_N|out|MPU_N|x~~~~~~~~~~~~~~~~~~~~>  (one strip)
    gap    in contact | inb column | out column | in contact | vss col | x col
    pMOS   MINV_P (vdd|in|inb)       MPD_P (out|in|vss~~~~~~~~>) under
                                     MSW   (x|inb|out|inb|x)
    MCTL   vdd|MCTL|x|MCTL|vdd ... |MBLEED|x         (MCTL in the schematic's ng fingers)

The layout is drawn for the least wiring capacitance on the switching nets in, inb and out
(docs/element.md): one poly column carries in through MINV_N and MINV_P, another through
MPU_N and MPD_P; one poly column carries inb from MPD_N into MSW, whose two fingers are
joined above the row; one Metal1 column joins all four out drains (MSW's drain has one
contact, next to the gap).  Metal2 in the gap is one track: in (left edge -> the inverter's
contact -> MPU_N/MPD_P's contact) and out (-> right edge), reached from the out column by a
Metal1 bridge over MPU_N's contact.  The two nets that live in the other row (MPU_N's
x, MPD_P's vss) reach their columns right of MSW through their own diffusions continued
sideways, so no supply line runs beside out or inb; MBLEED's gate takes the vss column.
In the MCTL row the x contacts sit at the bottom of the fingers and the vdd contacts at the
top, so the x and vdd Metal1 strips do not face each other over the finger width; a
Metal2 strap joins the x regions.  No Metal3 or above is used: the line and the tile
place their Via2/Metal3 pick-ups on the element's tracks.

Device sizes are read from the element's xschem netlist
(``egret_taps.xschem.element_subckt()``); each device is drawn in the schematic's ng fingers
(MINV_N and MSW in two, MCTL in ng >= 2, the rest in one; ``check_fingers``), so the
pre-layout models take the source/drain areas of the folded devices; the kit LVS compares
the total W (W*M) and L, not ng.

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
    "MPU_N": ("out", "in", "x", "vss", P.NMOS),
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
    ng: int = 1            # fingers (the schematic's ng: the layout draws that many)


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
        out[name] = Dev(name, tok[1], tok[2], tok[3], tok[4], tok[5], w, _um(params["l"]),
                        int(float(params.get("ng", "1"))))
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


# fingers the floorplan draws for each device (the schematic's ng must agree: its model
# then takes the source/drain areas of the folded device); MCTL: any number >= 2
FINGERS = {"MINV_N": 2, "MSW": 2, "MINV_P": 1, "MPU_N": 1, "MBLEED": 1, "MPD_N": 1, "MPD_P": 1}


def check_fingers(devs: dict[str, Dev]) -> None:
    for name, nf in FINGERS.items():
        if devs[name].ng != nf:
            raise ValueError(f"{name} has ng={devs[name].ng} in the schematic; the layout draws {nf}")
    if devs["MCTL"].ng < 2:
        raise ValueError("MCTL needs ng >= 2 (the MCTL row is folded)")


# contacts kept per MCTL source/drain region (at the far ends of the finger, see draw())
CTL_CONTACTS = 2


def _probe(kind, gates, regions, align="bottom"):
    return strip(Sketch(), kind, 0, 0, gates, regions, align)


def _snap_up(v: int) -> int:
    return v + (-v) % P._g()


def _snap_dn(v: int) -> int:
    return v - v % P._g()


def _cuts_in(sk: Sketch, box: kdb.Box) -> list[kdb.Box]:
    return [b for b in sk.shapes.get("cont_drw", []) if box.contains(b.p1) and box.contains(b.p2)]


def _keep_cuts(sk: Sketch, reg, n: int, side: str) -> None:
    """Keep only the `n` contacts of a strip region nearest to its `side` ('bottom' or
    'top') and shrink its Metal1 strip over them: a short strip has less sidewall
    capacitance to its neighbours (the diffusion spreads the current)."""
    cuts = sorted(_cuts_in(sk, reg.act), key=lambda b: b.bottom, reverse=(side == "top"))
    for b in cuts[n:]:
        sk.shapes["cont_drw"].remove(b)
    kept = cuts[:n]
    sk.shapes["metal1_drw"].remove(reg.m1)
    bb = P._bbox(kept)
    ec = du_up(R.m1_c1)
    reg.m1 = kdb.Box(reg.m1.left, bb.bottom - ec, reg.m1.right, bb.top + ec)
    sk.add("metal1_drw", reg.m1)


def _move_contact(sk: Sketch, reg, cx: int) -> None:
    """Move the contact column of an end region to x = cx, extending its Activ (at the
    region's height) so that the contact keeps its enclosure."""
    c, ce = du(R.cnt_a), du_up(R.cnt_c)
    for b in _cuts_in(sk, reg.act):
        sk.shapes["cont_drw"].remove(b)
    sk.shapes["metal1_drw"].remove(reg.m1)
    a = reg.act
    ext = kdb.Box(min(a.left, cx - c // 2 - ce), a.bottom, max(a.right, cx + c // 2 + ce), a.top)
    sk.add("activ_drw", ext)
    cy = _snap_dn((a.bottom + a.top) // 2)
    cut = sk.box("cont_drw", cx - c // 2, cy - c // 2, cx + c // 2, cy + c // 2)
    ec = du_up(R.m1_c1)
    reg.m1 = kdb.Box(cut.left, cut.bottom - ec, cut.right, cut.top + ec)
    sk.add("metal1_drw", reg.m1)
    reg.act, reg.cx = ext, cx


@dataclass
class ElementGeo:
    """Named coordinates (dbu) a parent needs: pitch, track heights, pin boxes."""
    width: int
    y_io: int          # centre of the in/out Metal2 track
    y_vctrl: int       # centre of the vctrl Metal2 track
    vss: kdb.Box
    vdd: kdb.Box
    pins: dict


def _other(net: str) -> str:
    return "x" if net == "vdd" else "vdd"


def draw(sk: Sketch, devs: dict[str, Dev]) -> ElementGeo:
    """Draw the element into `sk` (origin: lower left of the vss rail)."""
    D = devs
    c, ce = du(R.cnt_a), du_up(R.cnt_c)
    land = c + 2 * ce
    gd, gc, gb, ga = du_up(R.gat_d), du_up(R.gat_c), du_up(R.gat_b), du_up(R.gat_a)
    m1b, m1w = du_up(R.m1_b), du_up(R.m1_a)
    mnb, mnw = du_up(R.mn_b), du_up(R.mn_a)
    v1 = du(R.v1_a)
    pad_s = v1 + 2 * du_up(R.v1_c)                 # via1 Metal1 landing across its direction
    pad_l = P._min_area(kdb.Box(0, 0, v1 + 2 * du_up(R.v1_c1), pad_s), R.m1_d, "x").width()
    pland = c + 2 * du_up(R.cnt_d)                 # poly landing of a gate contact
    cnt_e = du_up(R.cnt_e)
    c_clear = cnt_e + c // 2                       # gate-contact centre from Activ
    strip_end = ce - du_up(R.m1_c1)                # S/D Metal1 ends this far inside Activ
    psd_gate = du_up(max(R.psd_i, R.psd_c))
    nwc = du_up(R.nw_c)
    half_act = du_up(R.act_b) // 2 + du_up(R.act_b) % 2
    actb = du_up(R.act_b)

    # ---- device strips (probed at x=0 to learn their geometry) -------------------
    check_fingers(D)
    wn = fold(D["MINV_N"].w, D["MINV_N"].ng)
    ws = fold(D["MSW"].w, D["MSW"].ng)
    nc = D["MCTL"].ng
    wc = fold(D["MCTL"].w, nc)
    N = ([Gate("in", wn, D["MINV_N"].l, "MINV_N"), Gate("in", wn, D["MINV_N"].l, "MINV_N"),
          Gate("inb", D["MPD_N"].w, D["MPD_N"].l, "MPD_N"), Gate("in", D["MPU_N"].w, D["MPU_N"].l, "MPU_N")],
         ["vss", "inb", "vss", "out", "x"])
    PA = ([Gate("in", D["MINV_P"].w, D["MINV_P"].l, "MINV_P")], ["vdd", "inb"])
    PS = ([Gate("inb", ws, D["MSW"].l, "MSW"), Gate("inb", ws, D["MSW"].l, "MSW")], ["x", "out", "x"])
    PD = ([Gate("in", D["MPD_P"].w, D["MPD_P"].l, "MPD_P")], ["out", "vss"])
    # MCTL row: vdd on the outer regions, x inside (what the model's ng folding assumes for
    # the drain, and the least x junction: x shares its charge into out at Vctrl = VDD);
    # MBLEED last, its drain (x) the row's end, where MPU_N's x column rises
    p2_regions = ["x" if nc % 2 else "vdd"]
    p2_gates = []
    for _ in range(nc):
        p2_gates.append(Gate("vctrl", wc, D["MCTL"].l, "MCTL"))
        p2_regions.append(_other(p2_regions[-1]))
    assert p2_regions[-1] == "vdd"
    p2_gates.append(Gate("vss", D["MBLEED"].w, D["MBLEED"].l, "MBLEED"))
    p2_regions.append("x")
    P2 = (p2_gates, p2_regions)
    pr = {"N": _probe("n", *N, align="top"), "PA": _probe("p", *PA), "PS": _probe("p", *PS),
          "PD": _probe("p", *PD), "P2": _probe("p", *P2)}

    def h(k):
        return pr[k].bbox.height()

    def gx(k, i=0):
        return pr[k].gates[i].x0

    def rcx(k, i):
        return pr[k].regions[i].cx

    # ---- x placement ---------------------------------------------------------------
    # c1: the inverter's shared poly (MINV_N finger 0 under MINV_P); the in contact left
    # of it, its Metal1 pad (grown to M1.d) clear of the inb column and the cell edge
    inb_col_l = min(pr["PA"].regions[1].m1.left - gx("PA"),
                    pr["N"].regions[1].m1.left - gx("N"))       # relative to c1
    X1 = max(nwc + gx("PA"), half_act + gx("N"),
             m1b // 2 + pad_l + m1b - inb_col_l)
    X1 = _snap_up(X1)
    for _ in range(20):
        oN = X1 - gx("N")
        oPA = X1 - gx("PA")
        c2 = oN + gx("N", 2)
        oPS = c2 - gx("PS")
        if oPS + pr["PS"].bbox.left < oPA + pr["PA"].bbox.right + actb:
            X1 += oPA + pr["PA"].bbox.right + actb - oPS - pr["PS"].bbox.left
            continue
        break
    X1 = _snap_up(X1)
    oN, oPA = X1 - gx("N"), X1 - gx("PA")
    c2 = oN + gx("N", 2)
    oPS = c2 - gx("PS")
    # MPD_P under the MSW drain, on MPU_N's poly column (one in poly through the gap):
    # its drain under MSW's, its source continued right, past MSW, into a vss column
    gu_x0 = oN + gx("N", 3)
    oPD = max(gu_x0 - gx("PD"), c2 + ga + gd - pr["PD"].bbox.left)   # clear of MSW finger 0
    # out column: the MPD_N/MPU_N drain (n), MPD_P's and MSW's drains (p)
    cxs = (oN + rcx("N", 3), oPS + rcx("PS", 1), oPD + rcx("PD", 0))
    out_l, out_r = min(cxs) - m1w // 2, max(cxs) + m1w // 2
    x_mc = _snap_up(out_r + m1b + pad_l // 2)      # in contact of MPU_N/MPD_P, right of it
    v2l = (v1 + 2 * du_up(R.mn_c1)) // 2             # Metal2 via landing half length along x
    x_o = _snap_up(x_mc + 2 * v2l + mnb)            # out: Metal1 bridge down to the track here
    # vss column (MPD_P's source, MBLEED's gate) right of MSW and of x_o; MPU_N's x
    # column right of it, rising into MBLEED's drain, the last region of the MCTL row
    x_vs = _snap_up(max(x_o + pad_s // 2 + m1b + m1w // 2,
                        oPS + pr["PS"].regions[2].m1.right + m1b + m1w // 2))
    xv = _snap_up(max(x_vs + m1w + m1b, oN + pr["N"].regions[4].cx,
                      nwc + pr["P2"].regions[-1].cx - pr["P2"].bbox.left))
    oP2 = xv - pr["P2"].regions[-1].cx
    x_ic = _snap_dn(X1 + inb_col_l - m1b - pad_l // 2)
    assert x_ic - pad_l // 2 >= m1b // 2
    W = max(x_vs + c // 2 + ce + nwc, oPS + pr["PS"].bbox.right + nwc, oP2 + pr["P2"].bbox.right + nwc,
            oN + pr["N"].bbox.right + half_act, xv + m1w // 2 + m1b // 2 + du_up(R.m1_c1))
    W = _snap_up(W)

    # ---- vertical levels -----------------------------------------------------------
    e_pt = du_up(max(R.psd_c1, R.cnt_g2 - R.cnt_c))
    y_pt0, y_pt1 = 0, land                        # substrate tie strip = vss rail
    y_nb = max(y_pt1 + e_pt + du_up(R.psd_j), y_pt1 + e_pt + du_up(R.psd_d), y_pt1 + gd + gc)
    y_nt = y_nb + h("N")
    L1 = _snap_up(y_nt + max(c_clear, gd + pland // 2))          # in contacts, in/out track
    # L2: Metal1 only (the inb jog and contact, the out bridge), one Metal1 space above the
    # via pads on L1
    L2 = _snap_up(L1 + pad_s // 2 + m1b + m1w // 2)
    off_p = min(r.m1.bottom for k in ("PA", "PS", "PD") for r in pr[k].regions)
    y_pb = _snap_up(max(L2 + c_clear, L2 + pland // 2 + gd, L2 + m1w // 2 + m1b - off_p,
                        y_nt + du_up(R.nw_d) + nwc, y_nt + du_up(R.psd_j) + psd_gate))
    y_sw = _snap_up(max(y_pb, y_pb + h("PD") + 2 * gc + gb))   # MSW above MPD_P (poly end caps)
    p1_top = y_sw + h("PS")
    bar = (p1_top + gd, p1_top + gd + ga)          # MSW fingers joined above the row
    y_p2 = _snap_up(max(p1_top + actb, bar[1] + gb + gc))
    p2_top = y_p2 + h("P2")
    y_vc = p2_top - strip_end + m1b + pad_s // 2   # vctrl contact/via, above the strip
    vbar = (y_vc - c // 2 - du_up(R.cnt_d), y_vc + c // 2 + du_up(R.cnt_d))
    assert vbar[0] >= p2_top + gd and y_vc - c // 2 >= p2_top + cnt_e
    y_rb = max(y_vc + pad_s // 2 + m1b, vbar[1] + gd, p2_top + psd_gate + du_up(R.psd_d1),
               p2_top + du_up(R.act_b))
    y_rt = y_rb + land
    off_p2 = min(r.m1.bottom for r in pr["P2"].regions)
    y_xj = _snap_dn(min((bar[1] + y_p2) // 2, y_p2 + off_p2 - m1b - m1w // 2))   # x jogs (Metal1)
    y_bl = _snap_dn(min(y_p2 - c_clear, y_p2 + off_p2 - m1b - c // 2))   # MBLEED gate contact
    assert y_bl - pland // 2 >= y_pb + h("PD") + gd

    # ---- draw the strips -------------------------------------------------------------
    sN = strip(sk, "n", oN, y_nt, *N, align="top")
    sPA = strip(sk, "p", oPA, y_pb, *PA)
    sPS = strip(sk, "p", oPS, y_sw, *PS)
    sPD = strip(sk, "p", oPD, y_pb, *PD)
    sP2 = strip(sk, "p", oP2, y_p2, *P2)
    ctl = [g for g in sP2.gates if g.net == "vctrl"]
    # short Metal1 over the MSW drain (out): one contact next to the gap
    _keep_cuts(sk, sPS.regions[1], 1, "bottom")
    # MCTL strip: x contacts at the bottom (towards MSW), vdd contacts at the top (towards
    # the rail), so that the x and vdd Metal1 strips do not face each other over the
    # finger width (their sidewall coupling loads x, which slows the edge at Vctrl = 0 and
    # shares charge into out at Vctrl = VDD)
    for r in sP2.regions:
        _keep_cuts(sk, r, CTL_CONTACTS, "bottom" if r.net == "x" else "top")
    xb = [r.m1 for r in sP2.regions if r.net == "x"]
    y_xs = _snap_dn((max(b.bottom for b in xb) + min(b.top for b in xb)) // 2)   # x strap (Metal2)
    # MPU_N's x contact and MPD_P's vss contact moved right, into their columns
    if sN.regions[4].cx != xv:
        _move_contact(sk, sN.regions[4], xv)
    _move_contact(sk, sPD.regions[1], x_vs)

    def vline(r, y0, y1):
        """extend a region's Metal1 strip vertically to cover [y0, y1]"""
        b = r.m1
        sk.rect("metal1_drw", b.left, min(y0, b.bottom), b.right, max(y1, b.top))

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
    sk.rect("nwell_drw", 0, y_pb - nwc, W, y_rt + du_up(R.nw_e))
    sk.rect("psd_drw", 0, y_pb - psd_gate, W, p2_top + psd_gate)

    # supplies
    for i in (0, 2):                                # MINV_N / MPD_N sources
        vline(sN.regions[i], y_pt1, sN.regions[i].m1.top)
    # MINV_P source: straight up to the rail, or (MCTL strip above it) into its nearest
    # vdd region with a jog between the p rows
    ra = sPA.regions[0]
    if sP2.act.bbox().left < ra.m1.right + m1b:
        t = min((r for r in sP2.regions if r.net == "vdd"), key=lambda q: abs(q.cx - ra.cx))
        vline(ra, ra.m1.bottom, y_xj + m1w // 2)
        sk.rect("metal1_drw", min(ra.m1.left, t.m1.left), y_xj - m1w // 2, max(ra.m1.right, t.m1.right), y_xj + m1w // 2)
        vline(t, y_xj - m1w // 2, t.m1.top)
    else:
        vline(ra, ra.m1.bottom, y_rb)
    vline(sN.regions[4], sN.regions[4].m1.bottom, sP2.regions[-1].m1.bottom)   # MPU_N
    for r in sP2.regions:
        if r.net == "vdd":
            vline(r, r.m1.bottom, y_rb)
    vline(sPD.regions[1], y_pt1, y_bl)              # MPD_P source, up to MBLEED's gate

    # in: the inverter's poly c1 (both rows), MINV_N finger 1 and the in contact on a bar
    ga_n0, ga_n1, ga_p = sN.gates[0], sN.gates[1], sPA.gates[0]
    sk.rect("gatpoly_drw", ga_n0.x0, ga_n0.y1, ga_n0.x1, ga_p.y0)
    sk.rect("gatpoly_drw", ga_n1.x0, ga_n1.y1, ga_n1.x1, L1 + ga // 2)
    sk.rect("gatpoly_drw", x_ic, L1 - ga // 2, ga_n1.x1, L1 + ga // 2)
    sk.rect("gatpoly_drw", x_ic - pland // 2, L1 - pland // 2, ga_n0.x1, L1 + pland // 2)
    sk.poly_contact(x_ic, L1, min_area=False)
    sk.via1(x_ic, L1, "x", "x", lo_area=True)
    # in: MPU_N (n) and MPD_P (p) on one poly through the gap, its contact right of it
    gu, gp = sN.gates[3], sPD.gates[0]
    sk.rect("gatpoly_drw", gu.x0, gu.y1, gu.x1, gu.y1 + gc)
    sk.rect("gatpoly_drw", gp.x0, gp.y0 - gc, gp.x1, gp.y0)
    sk.rect("gatpoly_drw", min(gu.x0, gp.x0), gu.y1 + gd, max(gu.x1, gp.x1), gp.y0 - gd)
    sk.rect("gatpoly_drw", gu.x0, L1 - ga // 2, x_mc, L1 + ga // 2)
    sk.poly_contact(x_mc, L1, min_area=False)
    sk.via1(x_mc, L1, "x", "x", lo_area=True)
    # inb: the inverter's drains (one column), MSW finger 0 over MPD_N on one poly, its
    # contact left of that poly at L2; MSW fingers joined above the row
    gsw0, gsw1, gpd = sPS.gates[0], sPS.gates[1], sN.gates[2]
    assert gsw0.x0 == gpd.x0, "MSW finger 0 and MPD_N are not on one poly column"
    sk.rect("gatpoly_drw", gpd.x0, gpd.y1, gpd.x1, gsw0.y0)
    sk.rect("gatpoly_drw", gsw0.x0, bar[0], gsw1.x1, bar[1])
    for g in (gsw0, gsw1):
        sk.rect("gatpoly_drw", g.x0, g.y1, g.x1, bar[1])
    cx_out = _snap_dn((out_l + out_r) // 2)
    x_bc = _snap_dn(min(gpd.x0 - pland // 2 + ga, cx_out - pad_s // 2 - m1b - (c // 2 + du_up(R.m1_c1))))
    assert x_bc + pland // 2 >= gpd.x0
    sk.rect("gatpoly_drw", x_bc, L2 - ga // 2, gpd.x1, L2 + ga // 2)
    pad = sk.poly_contact(x_bc, L2, min_area=False)
    rn, rp = sN.regions[1], sPA.regions[1]
    sk.rect("metal1_drw", min(rn.m1.left, rp.m1.left), rn.m1.bottom, max(rn.m1.right, rp.m1.right), rp.m1.top)
    sk.rect("metal1_drw", rp.m1.left, L2 - m1w // 2, pad.right, L2 + m1w // 2)
    # out: one column through the n drains, MPD_P's drain and the MSW drain; a Metal1
    # bridge at L2 (above MPU_N's in contact) down to the out track on L1 at x_o
    sk.rect("metal1_drw", out_l, sN.regions[3].m1.bottom, out_r, sPS.regions[1].m1.top)
    sk.rect("metal1_drw", out_l, L2 - m1w // 2, x_o + m1w // 2, L2 + m1w // 2)
    sk.rect("metal1_drw", x_o - m1w // 2, L1, x_o + m1w // 2, L2 + m1w // 2)
    sk.via1(x_o, L1, "y", "x")
    sk.rect("metal1_drw", x_o - pad_s // 2, L1, x_o + pad_s // 2, L2)      # no notch to the bridge
    # x: the MSW sources rise into the nearest x regions of the MCTL strip (a jog in the
    # gap between the rows); a Metal2 strap joins the x regions
    xs = [r for r in sP2.regions if r.net == "x"]
    pads = {id(r): sk.via1(r.cx, y_xs, "y", "x")[0] for r in xs}
    for r in (sPS.regions[0], sPS.regions[2]):
        t = min(xs, key=lambda q: abs(q.cx - r.cx))
        vline(r, r.m1.bottom, y_xj + m1w // 2)
        sk.rect("metal1_drw", min(r.m1.left, t.m1.left), y_xj - m1w // 2, max(r.m1.right, t.m1.right), y_xj + m1w // 2)
        vline(t, y_xj - m1w // 2, t.m1.top)
        # the via landing is wider than the strip: fill down to the jog (no M1.b notch)
        pad = pads[id(t)]
        sk.rect("metal1_drw", min(pad.left, t.m1.left), y_xj - m1w // 2, max(pad.right, t.m1.right), pad.top)
    sk.wire("metal2_drw", xs[0].cx, y_xs, xs[-1].cx, y_xs, mnw)
    # MCTL gates to the top bar, vctrl contact over an x region between two MCTL gates
    sk.rect("gatpoly_drw", ctl[0].x0, vbar[0], ctl[-1].x1, vbar[1])
    for g in ctl:
        sk.rect("gatpoly_drw", g.x0, g.y1, g.x1, vbar[1])
    inner = [i for i, r in enumerate(sP2.regions)
             if r.net == "x" and 0 < i < len(sP2.gates)
             and sP2.gates[i - 1].net == "vctrl" and sP2.gates[i].net == "vctrl"]
    if inner:
        cx_vc = sP2.regions[inner[len(inner) // 2]].cx
    else:                      # no x region between two MCTL fingers: contact on the bar
        # past the first finger, its pad clear of the vdd columns rising to the rail
        vdd_l = min(r.m1.left for r in sP2.regions if r.net == "vdd" and r.cx > ctl[0].x0)
        cx_vc = _snap_dn(min(ctl[0].x0 - pland // 2, vdd_l - m1b - pad_l // 2))
        sk.rect("gatpoly_drw", cx_vc - pland // 2, vbar[0], ctl[0].x0, vbar[1])
    sk.poly_contact(cx_vc, y_vc, min_area=False)
    sk.via1(cx_vc, y_vc, "x", "x", lo_area=True)
    # MBLEED: gate contact below its strip, tied to MPD_P's source column (vss)
    gbl = sP2.gates[-1]
    pad_hw = c // 2 + du_up(R.m1_c1)
    cx_bl = _snap_dn(min((gbl.x0 + gbl.x1) // 2, xv - m1w // 2 - m1b - pad_hw))
    sk.rect("gatpoly_drw", gbl.x0, y_bl, gbl.x1, gbl.y0)
    sk.rect("gatpoly_drw", cx_bl - pland // 2, y_bl - pland // 2, gbl.x1, y_bl + pland // 2)
    pad = sk.poly_contact(cx_bl, y_bl, min_area=False)
    rv = sPD.regions[1].m1
    sk.rect("metal1_drw", min(pad.left, rv.left), y_bl - m1w // 2, max(pad.right, rv.right), y_bl + m1w // 2)

    # Metal2 on one track L1: in (edge -> c1 -> MPU_N/MPD_P contact), out (MPD_P's drain
    # -> edge); vctrl full width
    half2 = mnw // 2
    assert x_o - v2l >= x_mc + v2l + mnb, "the out track's start collides with the in track"
    pin_in = sk.rect("metal2_drw", 0, L1 - half2, x_ic, L1 + half2)
    sk.rect("metal2_drw", x_ic, L1 - half2, x_mc, L1 + half2)
    pin_out = sk.rect("metal2_drw", x_o, L1 - half2, W, L1 + half2)
    pin_vc = sk.rect("metal2_drw", 0, y_vc - half2, W, y_vc + half2)

    pins = {"in": ("metal2_drw", pin_in), "out": ("metal2_drw", pin_out),
            "vctrl": ("metal2_drw", pin_vc), "vdd": ("metal1_drw", vdd), "vss": ("metal1_drw", vss)}
    return ElementGeo(W, L1, y_vc, vss, vdd, pins)


def element(layout: kdb.Layout | None = None, *, name: str = CELL, pins: bool = True) -> P.Prim:
    """The element cell (sizes from its netlist).  Ports: in, out, vctrl, vdd, vss; the
    Prim's params carry the pitch ('width', µm) and the track heights."""
    ly, cell, new = P._get_or_make(layout, name)
    sk = Sketch()
    geo = draw(sk, element_devices())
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


def write_gds(path=None) -> tuple["Path", str]:
    """Write the element to build/layout/egret_element.gds (or `path`); returns (gds, topcell)."""
    from egret_taps import pdk
    ly = P.new_layout()
    name = CELL
    element(ly, name=name)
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
    return [spec.Figure("element_area", "layout", area_um2(p), stage="post_layout",
                        note=f"{x1 - x0:.3f} x {y1 - y0:.3f} um (pitch {p.params['width']:.3f} um)")]


# ---------------------------------------------------------------------------
# Post-layout sizing study (the numbers behind the schematic's reasons)
# ---------------------------------------------------------------------------
def post_layout(overrides: dict | None, tag: str) -> dict:
    """Draw the element with the schematic's sizes changed by `overrides` (as
    xschem.element_subckt takes them, e.g. {'MSW': {'w': 1.7}}), extract it
    (egret_taps.pex, kit LVS against the overridden netlist) and run the quick delay and
    energy benches at the short PVT set on the extracted cell.  Returns the figures."""
    import json as _json
    from egret_taps import pdk, pex, xschem
    from egret_taps.benches import pex_element as PE
    devs = parse_devices(xschem.element_subckt(overrides))
    work = pdk.BUILD / "element" / "sizing"
    work.mkdir(parents=True, exist_ok=True)
    ly = P.new_layout()
    sk = Sketch()
    cell = ly.create_cell(CELL)
    geo = draw(sk, devs)
    for k, (lay, box) in geo.pins.items():
        sk.label(lay, k, box)
    sk.write(ly, cell)
    gds = work / f"{tag}.gds"
    ly.write(str(gds))
    cdl = work / f"{tag}.cdl"
    cdl.write_text(xschem._apply_overrides(xschem.netlist(CELL, lvs=True).read_text(), overrides))
    ex = pex.extract(CELL, gds=gds, schematic=cdl, tag=f"_sizing_{tag}")
    sub = re.search(rf"^\.subckt\s+{CELL}\b.*?^\.ends\b[^\n]*\n?", ex.text, re.S | re.M).group(0)
    corners = list(pdk.pvt_set("short"))
    d = PE.run_delay(corners, True, sub, group=f"element_sizing/{tag}_d")
    en = PE.run_energy(corners, sub, group=f"element_sizing/{tag}_e")
    x0, y0, x1, y1 = (v * ly.dbu for v in (cell.bbox().left, cell.bbox().bottom, cell.bbox().right,
                                           cell.bbox().top))
    out = {"overrides": overrides or {}, "area_um2": round((x1 - x0) * (y1 - y0), 3),
           "t_rise_min_ps": round(d["typical"]["summary"]["rise_at_0_ps"], 2),
           "t_fall_ps": round(d["typical"]["summary"]["fall_mean_ps"], 1),
           "tuning_ratio": {c: round(v["summary"]["tuning_ratio"], 3) for c, v in d.items()},
           "energy_rise_fj": {c: round(v["rise_worst_fj"], 3) for c, v in en.items()},
           "energy_fall_fj": {c: round(v["fall_worst_fj"], 3) for c, v in en.items()},
           "net_c_fF": {k: round(v * 1e15, 3) for k, v in ex.net_c.items()}}
    (work / f"{tag}.json").write_text(_json.dumps(out, indent=1))
    return out


STUDY = {  # one change at a time from the schematic's sizes
    "schematic": None,
    "MCTL_8": {"MCTL": {"w": 8.0, "ng": 4}},
    "MSW_1.5": {"MSW": {"w": 1.5}}, "MSW_1.7": {"MSW": {"w": 1.7}},
    "MINV_N_1.0": {"MINV_N": {"w": 1.0}}, "MINV_P_0.3": {"MINV_P": {"w": 0.3}},
    "MBLEED_L0.16": {"MBLEED": {"l": 0.16}}, "MBLEED_L0.2": {"MBLEED": {"l": 0.2}},
    "MPD_P_L0.13": {"MPD_P": {"l": 0.13}}, "MPU_N_0.3": {"MPU_N": {"w": 0.3}},
}


def sizing_study(cases: dict | None = None) -> dict:
    """`python -m egret_taps.layout.element`: post_layout() for each case of STUDY, printed
    as a table (build/element/sizing/study.json)."""
    import json as _json
    from egret_taps import pdk
    res = {k: post_layout(ov, k) for k, ov in (cases or STUDY).items()}
    print("| case | t_rise_min [ps] | t_fall [ps] | ratio tt/ss/ff | energy rising tt/ss/ff [fJ] | "
          "energy falling tt/ss/ff [fJ] | area [um^2] |")
    print("|---|---|---|---|---|---|---|")
    for k, r in res.items():
        print(f"| {k} | {r['t_rise_min_ps']:.2f} | {r['t_fall_ps']:.0f} | "
              + "/".join(f"{v:.2f}" for v in r["tuning_ratio"].values()) + " | "
              + "/".join(f"{v:.2f}" for v in r["energy_rise_fj"].values()) + " | "
              + "/".join(f"{v:.2f}" for v in r["energy_fall_fj"].values()) + f" | {r['area_um2']:.1f} |")
    (pdk.BUILD / "element" / "sizing" / "study.json").write_text(_json.dumps(res, indent=1))
    return res


if __name__ == "__main__":
    sizing_study()
