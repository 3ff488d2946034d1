"""Density fill for the finished tile (the kit's global density rules apply to a chip, not
to a cell): filler shapes on the kit's filler layers (datatype 22), generated here.

    add_fill(cell, box=None) -> dict[layer, count]

Per layer, the free region is the fill box minus every drawn shape grown by the filler
rule's keep-out (values from the kit rules, see KEEP_OUT); filler squares on a grid are
kept where they fit entirely in the free region:

* Activ:filler squares (AFil.a size, AFil.b space), each crossed by GatPoly:filler strips
  that overhang it by the end cap of GFil.j (where the poly keep-outs allow), else alone;
* Metal1..Metal4:filler squares (MFil.a1..a2 size, MFil.b space, MFil.c to Metal);
* TopMetal2:filler squares (TM2Fil.a, TM2Fil.b) - the tile has no TopMetal2 at all.

Metal5 and TopMetal1 are left alone: the hold capacitor's plates already give them their
density (Mn.k / TM1.d are maximum limits).  Filler is datatype 22: the LVS ignores it.
"""
from __future__ import annotations

import klayout.db as kdb

from egret_taps.layout import primitives as P
from egret_taps.layout.rules import layer, rule

du, du_up = P.du, P.du_up


def _r(*names) -> float:
    """The largest value of the named rules (the JSON and the deck text sometimes differ).
    Every named rule must have a value: a missing one is an error naming it (a keep-out or
    size taken from the others alone could be smaller than the kit's rule)."""
    if not names:
        raise ValueError("_r() needs at least one rule name")
    vals = []
    for n in names:
        try:
            vals.append(rule(n))
        except KeyError as exc:
            raise KeyError(f"fill rule {n!r} is not in the kit's rules: {exc.args[0] if exc.args else n}") from None
    return max(vals)


def _drawn(cell: kdb.Cell, name: str) -> kdb.Region:
    ly = cell.layout()
    li = ly.find_layer(*layer(name))
    if li is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(li)).merged()


def _grow(reg: kdb.Region, d: float) -> kdb.Region:
    return reg.sized(du_up(d)) if d > 0 else reg


def _squares(free: kdb.Region, box: kdb.Box, size: int, space: int, dx: int = 0, dy: int = 0,
             pitch_y: int | None = None) -> list[kdb.Box]:
    pitch = size + space
    pitch_y = pitch_y or pitch
    cands = kdb.Region()
    y = box.bottom + dy
    while y + size <= box.top:
        x = box.left + dx
        while x + size <= box.right:
            cands.insert(kdb.Box(x, y, x + size, y + size))
            x += pitch
        y += pitch_y
    inside = cands.inside(free) if not free.is_empty() else kdb.Region()
    return [p.bbox() for p in inside.each()]


def _thin(sq: list[kdb.Box], want_area: float) -> list[kdb.Box]:
    """An evenly spread subset of `sq` with about `want_area` (dbu^2) of squares."""
    if not sq or want_area <= 0:
        return []
    a = sq[0].area()
    n = min(len(sq), int(want_area // a) + 1)
    step = len(sq) / n
    return [sq[int(i * step)] for i in range(n)]


def _target(lo_name: str, hi_name: str | None) -> float:
    """Middle of the allowed global density band."""
    lo = rule(lo_name)
    hi = rule(hi_name) if hi_name else min(1.0, lo + 0.3)
    lo, hi = (lo / 100, hi / 100) if lo > 1 else (lo, hi)
    return (lo + hi) / 2


def add_fill(cell: kdb.Cell, box: kdb.Box | None = None, fill_name: str | None = None) -> dict:
    """Fill `cell` inside `box` (default: its bbox) towards the middle of each global
    density band (AFil.g/g1, Mn.j/Mn.k, TM2.c/TM2.d); GatPoly to at least GFil.g."""
    ly = cell.layout()
    box = box or cell.bbox()
    area = box.area()
    fc = ly.create_cell(fill_name or f"{cell.name}_fill")
    counts = {}
    # ---- Activ + GatPoly filler ---------------------------------------------------------
    trans = _drawn(cell, "trans_drw")
    nwell = _drawn(cell, "nwell_drw")
    a_keep = (_grow(_drawn(cell, "activ_drw"), _r("AFil.c1"))
              + _grow(_drawn(cell, "cont_drw") + _drawn(cell, "gatpoly_drw"), _r("AFil.c"))
              + _grow(nwell, _r("AFil.d")) + _grow(trans, _r("AFil.e")))
    g_keep = (_grow(_drawn(cell, "activ_drw") + _drawn(cell, "gatpoly_drw") + _drawn(cell, "cont_drw")
                    + _drawn(cell, "psd_drw") + _drawn(cell, "nsd_block") + _drawn(cell, "salblock_drw"),
                    _r("GFil.d"))
              + _grow(nwell, _r("GFil.e")) + _grow(trans, _r("GFil.f")))
    frame = kdb.Region(box.enlarged(-du(1.0), -du(1.0)))
    a_free = frame - a_keep.merged()
    g_free = frame - g_keep.merged()
    a_size = du(min(_r("AFil.a"), 5.0))
    a_space = du_up(_r("AFil.b"))
    cap = du_up(0.18)                       # GFil.j end cap over Activ:filler (deck text)
    g_w = du_up(max(_r("GFil.b"), 1.0))
    g_sp = du_up(_r("GFil.c"))
    pitch_y = a_size + 2 * cap + g_sp       # poly strip ends of neighbouring rows apart
    act_sq = _squares(a_free, box, a_size, a_space, du(1.0), du(1.0), pitch_y=pitch_y)
    act_sq = _thin(act_sq, _target("AFil.g", "AFil.g1") * area - _drawn(cell, "activ_drw").area())
    li_a = ly.layer(*layer("activ_filler"))
    li_g = ly.layer(*layer("gatpoly_filler"))
    n_g = 0
    # strips across each square: as many as fit with GFil.c between them
    n_str = max(1, (a_size + g_sp) // (g_w + g_sp))
    used = n_str * g_w + (n_str - 1) * g_sp
    off = (a_size - used) // 2
    off -= off % P._g()
    for b in act_sq:
        fc.shapes(li_a).insert(b)
        strips = [kdb.Box(b.left + off + i * (g_w + g_sp), b.bottom - cap, b.left + off + i * (g_w + g_sp) + g_w,
                          b.top + cap) for i in range(n_str)]
        if all(kdb.Region(s).inside(g_free).count() == 1 for s in strips):
            for s in strips:
                fc.shapes(li_g).insert(s)
                n_g += 1
    counts["activ_filler"] = len(act_sq)
    counts["gatpoly_filler"] = n_g
    # ---- Metal1..Metal4 -------------------------------------------------------------------
    m_size = du(min(_r("MFil.a1") * 2, 4.0))
    m_space = du_up(max(_r("MFil.b"), 0.6))
    for i in range(1, 5):
        keep = _grow(_drawn(cell, f"metal{i}_drw"), _r("MFil.c")) + _grow(trans, _r("MFil.d"))
        free = frame - keep.merged()
        sq = _squares(free, box, m_size, m_space, du(0.5) * (i % 2), du(0.5) * ((i + 1) % 2))
        sq = _thin(sq, _target("Mn.j", "Mn.k") * area - _drawn(cell, f"metal{i}_drw").area())
        li = ly.layer(*layer(f"metal{i}_filler"))
        for b in sq:
            fc.shapes(li).insert(b)
        counts[f"metal{i}_filler"] = len(sq)
    # ---- TopMetal2 -----------------------------------------------------------------------
    t_size = du(10.0)
    t_space = du_up(_r("TM2Fil.b"))
    keep = _grow(_drawn(cell, "topmetal2_drw"), _r("TM2Fil.c")) + _grow(trans, _r("TM2Fil.d"))
    free = frame - keep.merged()
    sq = _squares(free, box, t_size, t_space, du(1.0), du(1.0))
    sq = _thin(sq, _target("TM2.c", "TM2.d") * area - _drawn(cell, "topmetal2_drw").area())
    li = ly.layer(*layer("topmetal2_filler"))
    for b in sq:
        fc.shapes(li).insert(b)
    counts["topmetal2_filler"] = len(sq)
    cell.insert(kdb.CellInstArray(fc.cell_index(), kdb.Trans()))
    return counts
