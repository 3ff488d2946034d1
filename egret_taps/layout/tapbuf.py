"""Layout of the line's tap buffer (xschem/egret_tapbuf.sch), drawn to hang under the line.

``tapbuf(layout=None) -> Prim`` draws cell ``egret_tapbuf``: two inverters (IA: a -> ab,
IB: ab -> y) in two diffusion columns.  The cell has no vss rail of its own: it sits
right below an element row (y = 0 is the bottom of the row's vss rail, y = land its top)
and takes the row's rail and substrate tie; everything it draws is below y = 0::

    (the line's vss rail and p+ tie, y = 0 .. land)
    nMOS   ab|IA_N|vss        vss|IB_N|y          (sources up to the rail)
    gap    ab column, a contact (L1, the input: Via1/Via2 up to a Metal3 stub from the tap)
           ab contact (L2), y column (Via1..Via3 up to the Metal4 output pin)
    pMOS   ab|IA_P|vdd        vdd|IB_P|y          (sources down to the rail)
    vdd rail over an n+ well tie, NWell over the pMOS row

Cells placed side by side on the element pitch share the vdd rail, NWell and pSD (they
are drawn over the cell's full width).  Ports: a (Metal3 landing at the input contact),
y (Metal4 at the cell's bottom edge), vdd (Metal1 rail), vss (where the sources rise: the
caller's rail).  Sizes from the schematic (never retyped).
"""
from __future__ import annotations

import klayout.db as kdb

from egret_taps.layout import element as E
from egret_taps.layout import primitives as P
from egret_taps.layout.rules import R
from egret_taps.layout.stick import Gate, Sketch, strip

du, du_up, um = P.du, P.du_up, P.um
CELL = "egret_tapbuf"


def devices() -> dict:
    """{device: (w, l)} of egret_tapbuf from its xschem netlist."""
    from egret_taps import xschem
    from egret_taps.layout import rows
    _pins, devs, _m = rows.flatten(xschem.netlist(CELL, lvs=True).read_text(), CELL)
    out = {}
    for d in devs:
        name = d.name.split("/")[-1].lstrip("M")
        out[name] = (d.w, d.l)
    need = {"AN", "AP", "BN", "BP"}
    if set(out) != need:
        raise ValueError(f"{CELL} netlist devices {sorted(out)} != {sorted(need)}")
    return out


def tapbuf(layout: kdb.Layout | None = None, *, name: str = CELL, width: float | None = None,
           pins: bool = True) -> P.Prim:
    """The tap buffer.  `width` (um): the cell's width (rail, NWell and pSD run over it; the
    line uses its element pitch); default: the content's width."""
    ly, cell, new = P._get_or_make(layout, name)
    D = devices()
    c, ce = du(R.cnt_a), du_up(R.cnt_c)
    land = c + 2 * ce
    gd, gc, gb, ga = du_up(R.gat_d), du_up(R.gat_c), du_up(R.gat_b), du_up(R.gat_a)
    m1b, m1w = du_up(R.m1_b), du_up(R.m1_a)
    mnw = du_up(R.mn_a)
    v1 = du(R.v1_a)
    pad_s = v1 + 2 * du_up(R.v1_c)
    pland = c + 2 * du_up(R.cnt_d)
    cnt_e = du_up(R.cnt_e)
    c_clear = cnt_e + c // 2
    psd_gate = du_up(max(R.psd_i, R.psd_c))
    nwc = du_up(R.nw_c)
    actb = du_up(R.act_b)
    e_pt = du_up(max(R.psd_c1, R.cnt_g2 - R.cnt_c))
    snap_up, snap_dn = E._snap_up, E._snap_dn

    NA = ([Gate("a", D["AN"][0], D["AN"][1], "MAN")], ["ab", "vss"])
    NB = ([Gate("ab", D["BN"][0], D["BN"][1], "MBN")], ["vss", "y"])
    PA = ([Gate("a", D["AP"][0], D["AP"][1], "MAP")], ["ab", "vdd"])
    PB = ([Gate("ab", D["BP"][0], D["BP"][1], "MBP")], ["vdd", "y"])
    pr = {k: E._probe(kind, *v, align="top") for k, kind, v in
          (("NA", "n", NA), ("NB", "n", NB), ("PA", "p", PA), ("PB", "p", PB))}

    def h(k):
        return pr[k].bbox.height()

    # ---- x: column A (IA_N over IA_P), then column B; the a and ab contacts in between
    xa = max(nwc, du_up(R.act_b) // 2 + 1)            # Activ start of column A
    xa = snap_up(xa)
    ga_x1 = xa + pr["NA"].gates[0].x1                 # right edge of the a poly
    # the a contact right of the a poly (L1), the ab contact right of it (L2, left of B's poly)
    x_ca = snap_up(ga_x1 + gd + pland // 2)
    colA_right = xa + max(pr["NA"].bbox.right, pr["PA"].bbox.right)
    xb = snap_up(max(colA_right + actb, x_ca + pland // 2 + gb + 0))
    # B's poly must clear the a contact's poly pad by Gat.b: B's gate starts after its
    # source region, so move B right until that holds
    while xb + pr["NB"].gates[0].x0 < x_ca + pland // 2 + gb:
        xb += P._g()
    x_cb = snap_dn(xb + pr["NB"].gates[0].x0 - gd - pland // 2)
    if x_cb - pland // 2 < x_ca + pland // 2 + gb:       # the two contacts side by side: keep B's pad right
        x_cb = snap_up(x_ca + pland // 2 + gb + pland // 2)
        while xb + pr["NB"].gates[0].x0 < x_cb + pland // 2 + gd:
            xb += P._g()
    x_right = xb + max(pr["NB"].bbox.right, pr["PB"].bbox.right)
    W = snap_up(max(x_right + nwc, du(width) if width else 0))

    # ---- y (downwards from the caller's rail at y = 0) ------------------------------
    y_nt = -snap_up(max(e_pt + du_up(R.psd_j), e_pt + du_up(R.psd_d), gd + gc))   # nMOS channel tops
    y_nb = y_nt - max(h("NA"), h("NB"))
    L1 = snap_dn(y_nb - max(c_clear, gd + pland // 2))                          # a contact
    L2 = snap_dn(L1 - pad_s // 2 - m1b - m1w // 2 - pad_s // 2)                 # ab contact
    off = max(m1w // 2 + m1b, c_clear, gd + pland // 2)
    y_pt = snap_dn(min(L2 - off, y_nt - h("NA") - du_up(R.nw_d) - nwc - 0,
                       y_nb - du_up(R.psd_j) - psd_gate))
    y_pb = y_pt - max(h("PA"), h("PB"))
    y_rt = snap_dn(y_pb - max(psd_gate + du_up(R.psd_d1), actb))                # vdd rail top
    y_rb = y_rt - land

    sk = Sketch()
    sNA = strip(sk, "n", xa, y_nt, *NA, align="top")
    sNB = strip(sk, "n", xb, y_nt, *NB, align="top")
    sPA = strip(sk, "p", xa, y_pt, *PA, align="top")
    sPB = strip(sk, "p", xb, y_pt, *PB, align="top")

    def vline(r, y0, y1):
        b = r.m1
        sk.rect("metal1_drw", b.left, min(y0, b.bottom), b.right, max(y1, b.top))

    # vdd rail, n+ tie, NWell and pSD over the full width
    ntap = kdb.Box(du_up(R.nw_e), y_rb, W - du_up(R.nw_e), y_rt)
    sk.add("activ_drw", ntap)
    P.cut_array(sk, "cont_drw", ntap, R.cnt_a, R.cnt_b, R.cnt_c)
    vdd = sk.rect("metal1_drw", 0, y_rb, W, y_rt)
    sk.rect("nwell_drw", 0, y_rb - du_up(R.nw_e), W, y_pt + nwc)
    sk.rect("psd_drw", 0, y_pb - psd_gate, W, y_pt + psd_gate)
    # supplies: nMOS sources up to the caller's rail (y = land), pMOS sources down to vdd
    vline(sNA.regions[1], sNA.regions[1].m1.bottom, land)
    vline(sNB.regions[0], sNB.regions[0].m1.bottom, land)
    vline(sPA.regions[1], y_rt, sPA.regions[1].m1.top)
    vline(sPB.regions[0], y_rt, sPB.regions[0].m1.top)
    # a: one poly column through the gap, its contact right of it at L1
    gn, gp = sNA.gates[0], sPA.gates[0]
    sk.rect("gatpoly_drw", gn.x0, gp.y1, gn.x1, gn.y0)
    # (the contact's poly landing reaches the column: no notch narrower than Gat.b)
    sk.rect("gatpoly_drw", gn.x0, L1 - pland // 2, x_ca + pland // 2, L1 + pland // 2)
    sk.poly_contact(x_ca, L1, min_area=False)
    sk.via1(x_ca, L1, "x", "x", lo_area=True)
    sk.via(2, x_ca, L1, "x", "y")
    m2 = P._min_area(kdb.Box(x_ca - pad_s // 2, L1 - pad_s // 2, x_ca + pad_s // 2, L1 + pad_s // 2), R.mn_d, "x")
    sk.add("metal2_drw", m2)
    a_pin = kdb.Box(x_ca - mnw // 2, L1 - mnw // 2, x_ca + mnw // 2, L1 + mnw // 2)
    # ab: the IA drains (one Metal1 column) and B's poly column, its contact left of it at L2
    rn, rp = sNA.regions[0], sPA.regions[0]
    sk.rect("metal1_drw", min(rn.m1.left, rp.m1.left), rp.m1.bottom, max(rn.m1.right, rp.m1.right), rn.m1.top)
    gbn, gbp = sNB.gates[0], sPB.gates[0]
    sk.rect("gatpoly_drw", gbn.x0, gbp.y1, gbn.x1, gbn.y0)
    sk.rect("gatpoly_drw", x_cb - pland // 2, L2 - pland // 2, gbn.x1, L2 + pland // 2)
    pad = sk.poly_contact(x_cb, L2, min_area=False)
    sk.rect("metal1_drw", rp.m1.left, L2 - m1w // 2, pad.right, L2 + m1w // 2)
    # y: the IB drains (one column), Via1..Via3 on it at L2 (clear of the input's landings
    # at L1), the Metal4 pin down to the cell's bottom edge
    yn, yp = sNB.regions[1], sPB.regions[1]
    xy = yn.cx
    sk.rect("metal1_drw", min(yn.m1.left, yp.m1.left), yp.m1.bottom, max(yn.m1.right, yp.m1.right), yn.m1.top)
    sk.stack(xy, L2, 1, 4)
    y_pin = sk.rect("metal4_drw", xy - mnw // 2, y_rb, xy + mnw // 2, L2 + mnw // 2)
    ports = {"a": P.Port("a", "metal3_drw", a_pin),
             "y": P.Port("y", "metal4_drw", kdb.Box(y_pin.left, y_rb, y_pin.right, y_rb + 2 * mnw)),
             "vdd": P.Port("vdd", "metal1_drw", vdd),
             "vss": P.Port("vss", "metal1_drw", kdb.Box(0, 0, W, land))}
    if new:
        if pins:
            for k, p in ports.items():
                if k != "vss":
                    sk.label(p.layer, k, p.box)
        sk.write(ly, cell)
    return P._prim(ly, cell, ports, dict(width=um(W), x_in=um(x_ca), y_in=um(L1), height=um(-y_rb)))
