"""Transistor-level row placement and routing of a schematic (digital and analog blocks).

    block(layout, name, netlist_text, top, *, row_width=60.0, wmax_n=1.0, wmax_p=1.0,
          pin_side=None, macros=()) -> Prim

Input is an xschem LVS netlist (``M`` device lines, subcircuits).  The block is flattened;
MOS devices are drawn with :func:`egret_taps.layout.stick.strip` (wide devices folded into
fingers of at most ``wmax``, which the kit LVS merges back), everything else listed in
``macros`` is left to the caller.

Placement: devices are paired into *slots* (a pMOS over an nMOS sharing the gate net,
poly joined in the middle of the row), in netlist order so the devices of one gate stay
together; slots fill rows of ``row_width`` left to right, rows stack upwards.

A row, bottom to top (all heights from the kit rules)::

    vss rail (Metal1 over a p+ tie strip)
    Z1  nMOS source bus (a source not on vss)
        nMOS strips (tops aligned)
    Z3  nMOS drain bus
    Z5  gate contacts on a poly spine that joins the slot's gates
    Z7  pMOS drain bus  (a drain shared by the pair: Metal1 connector Z3 -> Z7)
        pMOS strips (bottoms aligned)          \\ NWell
    Z9  pMOS source bus (a source not on vdd)   |
    vdd rail (Metal1 over an n+ tie strip)     /

Routing: every terminal that needs a wire gets its own Metal2 *column* in its slot
(Via1 on the terminal's Metal1 bus).  Each net gets one horizontal Metal3 *trunk* per row
it appears in, laid over that row (Metal3 is free there), tracks assigned left-edge
first; a column runs from its via to its net's trunk.  A net on several rows, and every
block pin, gets a Metal4 vertical (a free x, y spans kept apart) that joins its trunks
and, for pins, reaches the block's top or bottom edge, where the pin is (Metal4).
Supplies: rails of all rows meet two Metal2 straps left of the rows (vdd, vss); a
supply that a terminal needs away from its rail (a gate tied off, an nMOS drain on vdd)
is routed like any net and its trunk ends on the strap.

Correct by construction as far as the rule values go; DRC and LVS are the judges.
"""
from __future__ import annotations

import math
import re
from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as kdb

from egret_taps.layout import primitives as P
from egret_taps.layout.rules import R
from egret_taps.layout.stick import Gate, Sketch, strip

du, du_up, um = P.du, P.du_up, P.um


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------
@dataclass
class Mos:
    name: str
    kind: str          # "n" / "p"
    d: str
    g: str
    s: str
    b: str
    w: float           # total width (W * M), um
    l: float
    group: str = ""    # hierarchical parent path (placement keeps groups together)


@dataclass
class Macro:
    name: str
    cell: str          # subckt or device model name (lower case)
    nets: list         # connected nets in line order
    params: dict = field(default_factory=dict)


def _si(v: str) -> float:
    from egret_taps.layout.element import _um
    return _um(v)


def parse(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """{subckt: (pins, body token lists)} of a SPICE text (continuations joined)."""
    text = re.sub(r"\n\+", " ", text)
    out: dict = {}
    cur = None
    for ln in text.splitlines():
        t = ln.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur = t[1].lower()
            out[cur] = ([p for p in t[2:] if "=" not in p], [])
        elif t[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            out[cur][1].append(t)
    return out


def device_model(pos: list[str]) -> str:
    """Model name of an R/C/X device line's positional tokens ('$[rppd]' -> 'rppd')."""
    m = pos[-1]
    if m.startswith("$[") and m.endswith("]"):
        m = m[2:-1]
    return m.lower()


def flatten(text: str, top: str, macros=()) -> tuple[list[str], list[Mos], list[Macro]]:
    """Flatten `top`: (pins, MOS devices, macro instances).  Internal nets are named
    'path/net'; subcircuits named in `macros` stay instances."""
    sub = parse(text)
    macros = {m.lower() for m in macros}
    if top.lower() not in sub:
        raise KeyError(f"no .subckt {top}")
    devs: list[Mos] = []
    mac: list[Macro] = []

    def walk(cell, netmap, path):
        pins, body = sub[cell]
        for t in body:
            kind = t[0][0].upper()
            pos = [x for x in t[1:] if "=" not in x]
            params = {k.lower(): v for k, v in (x.split("=", 1) for x in t[1:] if "=" in x)}

            def n(x):
                return netmap.get(x, path + x)
            if kind == "M":
                model = pos[4]
                k = "n" if "nmos" in model else "p" if "pmos" in model else None
                if k is None:
                    raise ValueError(f"unknown MOS model {model}")
                m = float(params.get("m", "1"))
                devs.append(Mos(path + t[0], k, n(pos[0]), n(pos[1]), n(pos[2]), n(pos[3]),
                                round(_si(params["w"]) * m, 6), _si(params["l"]), path))
            elif kind == "X":
                sc = pos[-1].lower()
                conn = [n(x) for x in pos[:-1]]
                if sc in macros:
                    mac.append(Macro(path + t[0], sc, conn, params))
                    continue
                if sc not in sub:
                    raise KeyError(f"subckt {sc} not in the netlist")
                walk(sc, dict(zip(sub[sc][0], conn)), path + t[0] + "/")
            else:
                # R / C device lines: xschem's LVS form is
                #   Rname p m <value> $SUB=body $[model] w= l=   |   Cname p m model w= l=
                model = device_model(pos)
                nets = [n(x) for x in pos[:2]]
                if "$sub" in params:
                    nets.append(n(params["$sub"]))
                mac.append(Macro(path + t[0], model, nets, params))
    top_pins = sub[top.lower()][0]
    walk(top.lower(), {p: p for p in top_pins}, "")
    return top_pins, devs, mac


# ---------------------------------------------------------------------------
# Geometry constants (dbu) from the rules
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class G:
    c: int
    ce: int
    land: int
    gd: int
    m1b: int
    m1w: int
    mnw: int
    mnb: int
    v1: int
    pad_h: int          # via1 landing across (Metal1)
    pad_l: int          # via1 landing along, grown to M1.d
    pitch: int          # Metal2..4 column / track pitch
    half_act: int
    strip_end: int

    @staticmethod
    def make() -> "G":
        c, ce = du(R.cnt_a), du_up(R.cnt_c)
        v1 = du(R.v1_a)
        pad_h = v1 + 2 * du_up(R.v1_c)
        pad_l = P._min_area(kdb.Box(0, 0, v1 + 2 * du_up(R.v1_c1), pad_h), R.m1_d, "x").width()
        mnw = max(du_up(R.mn_a), du(R.vn_a) + 2 * du_up(R.mn_c), v1 + 2 * du_up(R.mn_c))
        pitch = mnw + du_up(R.mn_b)
        pitch += (-pitch) % (2 * P._g())
        ha = du_up(R.act_b)
        ha = ha // 2 + ha % 2
        ha += (-ha) % P._g()
        return G(c, ce, c + 2 * ce, du_up(R.gat_d), du_up(R.m1_b), du_up(R.m1_a), mnw, du_up(R.mn_b), v1,
                 pad_h, pad_l, pitch, ha, ce - du_up(R.m1_c1))


def _snap(v: int) -> int:
    g = P._g()
    return int(round(v / g)) * g


def _up(v: int) -> int:
    g = P._g()
    return int(math.ceil(v / g)) * g


# ---------------------------------------------------------------------------
# Devices in slots
# ---------------------------------------------------------------------------
def fold(w: float, wmax: float) -> tuple[int, float]:
    nf = max(1, math.ceil(w / wmax - 1e-9))
    while True:
        wf = w / nf
        if P.on_grid(wf) and wf >= R.act_a - 1e-9:
            return nf, round(wf, 6)
        nf += 1
        if nf > 400:
            raise ValueError(f"cannot fold W={w}")


@dataclass
class Placed:
    dev: Mos
    nf: int
    wf: float
    S: str
    D: str

    @property
    def gates(self):
        return [Gate(self.dev.g, self.wf, self.dev.l, self.dev.name)] * self.nf

    @property
    def regions(self):
        return [self.S if i % 2 == 0 else self.D for i in range(self.nf + 1)]


@dataclass
class Slot:
    p: Placed | None
    n: Placed | None
    terms: list = field(default_factory=list)   # (net, zone) needing a column
    merged: bool = False
    split: bool = False                         # p and n gates on their own nets (MOS caps)
    width: int = 0
    x0: int = 0
    row: int = 0
    cols: dict = field(default_factory=dict)    # zone -> column x (absolute)


def _orient(dev: Mos, rail: str, prefer_d: str | None, wmax: float) -> Placed:
    nf, wf = fold(dev.w, wmax)
    s, d = dev.s, dev.d
    if d == rail and s != rail:
        s, d = d, s
    elif s != rail and d != rail and prefer_d is not None and s == prefer_d:
        s, d = d, s
    return Placed(dev, nf, wf, s, d)


def split_wide(devs: list[Mos], wmax_n: float, wmax_p: float, row_width: float) -> list[Mos]:
    """Devices whose finger strip would be longer than a row become several parallel
    devices (same nets, fingers of the same width; the kit LVS merges them again)."""
    out = []
    for d in devs:
        nf, wf = fold(d.w, wmax_n if d.kind == "n" else wmax_p)
        pitch = d.l + 2 * R.cnt_f + R.cnt_a + 2 * R.gat_d      # per finger, generous
        per_row = max(1, int((row_width - 2.0) // pitch))
        if nf <= per_row:
            out.append(d)
            continue
        k = 0
        left = nf
        while left > 0:
            n_i = min(per_row, left)
            out.append(Mos(f"{d.name}#{k}", d.kind, d.d, d.g, d.s, d.b, round(wf * n_i, 6), d.l, d.group))
            left -= n_i
            k += 1
    return out


def make_slots(devs: list[Mos], wmax_n: float, wmax_p: float, vdd: str, vss: str) -> list[Slot]:
    for d in devs:
        want = vdd if d.kind == "p" else vss
        if d.b != want:
            raise ValueError(f"{d.name}: body {d.b}; rows tie pMOS bodies to {vdd} and nMOS to {vss}")
    used = set()
    slots = []
    for i, d in enumerate(devs):
        if i in used:
            continue
        used.add(i)
        partner = None
        # the first unplaced device of the other kind with the same gate, same group first
        for pass_group in (True, False):
            for j in range(i + 1, len(devs)):
                e = devs[j]
                if j in used or e.kind == d.kind or e.g != d.g:
                    continue
                if pass_group and e.group != d.group:
                    continue
                partner = j
                break
            if partner is not None:
                break
        pd = d if d.kind == "p" else None
        nd = d if d.kind == "n" else None
        if partner is not None:
            used.add(partner)
            if pd is None:
                pd = devs[partner]
            else:
                nd = devs[partner]
        shared = None
        if pd is not None and nd is not None:
            common = ({pd.d, pd.s} - {vdd}) & ({nd.d, nd.s} - {vss})
            shared = sorted(common)[0] if common else None
        slots.append(Slot(_orient(pd, vdd, shared, wmax_p) if pd else None,
                          _orient(nd, vss, shared, wmax_n) if nd else None))
    # a pMOS left alone with source and drain on vdd (a MOS capacitor) shares its slot with
    # an nMOS left alone with both on vss: no drain buses, so each gate gets its own poly
    # spine in its own drain zone (split gates)
    p_caps = [k for k, sl in enumerate(slots) if sl.n is None and sl.p.S == vdd and sl.p.D == vdd]
    n_caps = [k for k, sl in enumerate(slots) if sl.p is None and sl.n.S == vss and sl.n.D == vss]
    drop = set()
    for kp, kn in zip(p_caps, n_caps):
        slots[kp] = Slot(slots[kp].p, slots[kn].n, split=True)
        drop.add(kn)
    return [sl for k, sl in enumerate(slots) if k not in drop]


def anchor_slots(slots: list, rank, x_um: float) -> list:
    """The slots holding a ranked device (rank(name) -> int | None) taken out, sorted by
    rank and put back as one run where the other slots' running width first reaches x_um
    (pure; slot widths must be set)."""
    def key(sl):
        ks = [k for k in (rank(pl.dev.name) for pl in (sl.p, sl.n) if pl) if k is not None]
        return min(ks) if ks else None
    group = sorted((sl for sl in slots if key(sl) is not None), key=key)
    out, x, placed = [], 0, False
    for sl in slots:
        if key(sl) is not None:
            continue
        if not placed and x >= du(x_um):
            out += group
            placed = True
        out.append(sl)
        x += sl.width
    return out if placed else out + group


# ---------------------------------------------------------------------------
# The block
# ---------------------------------------------------------------------------
@dataclass
class Block:
    prim: P.Prim
    rows: int
    width_um: float
    height_um: float
    tracks: list
    slots: list


def block(layout: kdb.Layout | None, name: str, netlist_text: str, top: str, *, row_width: float = 60.0,
          wmax_n: float = 1.0, wmax_p: float = 1.0, vdd: str = "vdd", vss: str = "vss",
          pin_side: dict | None = None, pins: bool = True, order=None, ext_terms=(),
          macros=(), skip=(), per_row: bool = False, pack: bool = False,
          anchor: tuple | None = None) -> Block:
    """Place and route `top` of `netlist_text` as cell `name`.  Every MOS of the flattened
    schematic is drawn; anything else raises (macros are the caller's).  `pin_side` maps
    pin -> 'top' | 'bottom' (default top).  `order(devs) -> devs` may reorder the devices
    before slotting (placement hint).  `ext_terms` [(net, x, y)] (dbu, block coordinates,
    y < 0 below the rows or y > the block height above) are Metal4 landings the caller
    connects to a macro; each gets a Metal4 vertical at exactly x up (down) to its net's
    trunk in the nearest row.  A pin side of 'none' leaves the pin to the caller (its
    trunk is still drawn and labelled).  Instances of `macros` (subckt or device model
    names) and the instances named in `skip` are the caller's: they must all be in `skip`
    (drawn elsewhere, joined through `ext_terms`).  `per_row` makes each row only as tall as
    its own tallest strips (default: all rows as tall as the block's tallest); `pack` sorts
    the slots by strip heights before they fill the rows (tall with tall, pMOS-only with
    pMOS-only), at the cost of netlist locality.  `anchor` (rank(device name) -> int or
    None, x_um): the devices with a rank form one run of slots, in rank order, in the first
    row from about x_um on (the other slots fill the rows before and after it): a
    timing-critical group kept together next to the macros it talks to."""
    ly, cell, new = P._get_or_make(layout, name)
    top_pins, devs, macs = flatten(netlist_text, top, macros)
    macs = [m for m in macs if m.name not in skip]
    if macs:
        raise ValueError(f"{top}: non-MOS instances need a caller: {[m.name for m in macs][:5]}")
    if order is not None:
        devs = order(devs)
    g = G.make()
    pin_side = pin_side or {}
    devs = split_wide(devs, wmax_n, wmax_p, row_width)
    slots = make_slots(devs, wmax_n, wmax_p, vdd, vss)

    # ---- terminals needing columns ---------------------------------------------------
    for sl in slots:
        t = []
        if sl.split:
            # gates contacted in the (unused) drain zones: pMOS gate at pD, nMOS gate at nD
            sl.terms = [(sl.p.dev.g, "pD"), (sl.n.dev.g, "nD")]
            continue
        gate_net = (sl.p or sl.n).dev.g
        t.append((gate_net, "G"))
        if sl.p and sl.n and sl.p.D == sl.n.D and sl.p.D not in (vdd, vss):
            sl.merged = True
        if sl.p:
            if sl.p.S != vdd:
                t.append((sl.p.S, "pS"))
            if sl.p.D != vdd:
                t.append((sl.p.D, "pD"))
        if sl.n:
            if sl.n.S != vss:
                t.append((sl.n.S, "nS"))
            if sl.n.D != vss and not sl.merged:
                t.append((sl.n.D, "nD"))
        sl.terms = t
    count = defaultdict(int)
    for sl in slots:
        for net, _ in sl.terms:
            count[net] += 1
    for net, _, _ in ext_terms:
        count[net] += 1
    pinset = set(top_pins) - {vdd, vss}
    for sl in slots:
        sl.terms = [(n, z) for n, z in sl.terms if count[n] > 1 or n in pinset or n in (vdd, vss)]
        # the gate column is always first (its pad sits left of the drain connector)
        sl.terms.sort(key=lambda nz: nz[1] != "G")

    # ---- slot widths -----------------------------------------------------------------
    probes = {}

    def probe(pl: Placed, kind: str):
        key = (kind, pl.nf, pl.wf, pl.dev.l)
        if key not in probes:
            probes[key] = strip(Sketch(), kind, 0, 0, pl.gates, pl.regions,
                                align="bottom" if kind == "p" else "top")
        return probes[key]

    col0 = g.half_act + g.pad_l // 2 + g.gd      # first column, gate pad fits left of it
    col0 = _up(max(col0, g.pitch // 2 + g.half_act))
    for sl in slots:
        wstrip = max(probe(pl, k).bbox.width() for pl, k in ((sl.p, "p"), (sl.n, "n")) if pl)
        ncols = max(1, len(sl.terms))
        w = max(wstrip + 2 * g.half_act, col0 + (ncols - 1) * g.pitch + g.pitch // 2 + g.half_act)
        if sl.merged:
            # drain connector right of the gate pad
            xd = max(max(r.m1.right for i, r in enumerate(probe(pl, k).regions) if i % 2 == 1) + g.half_act
                     for pl, k in ((sl.p, "p"), (sl.n, "n")))
            xc_min = col0 + g.pad_l // 2 + g.m1b + g.m1w // 2
            w = max(w, max(xd, xc_min + g.m1w // 2 + g.half_act) + g.m1b)
        sl.width = _up(w)

    # ---- rows ------------------------------------------------------------------------
    if pack:
        # slots of like strip heights together (tallest first), so per-row heights pay off
        def _h(pl, k):
            return probe(pl, k).bbox.height() if pl else 0
        slots = sorted(slots, key=lambda sl: (-_h(sl.p, "p"), -_h(sl.n, "n")))
    if anchor is not None:
        slots = anchor_slots(slots, *anchor)
    RW = du(row_width)
    rows: list[list[Slot]] = [[]]
    x = 0
    for sl in slots:
        if rows[-1] and x + sl.width > RW:
            rows.append([])
            x = 0
        sl.x0 = x
        sl.row = len(rows) - 1
        rows[-1].append(sl)
        x += sl.width
    W = max(sum(s.width for s in r) for r in rows)

    # ---- vertical zones (relative to a row's bottom) -----------------------------------
    e_pt = du_up(max(R.psd_c1, R.cnt_g2 - R.cnt_c))
    rail = g.land
    psd_gate = du_up(max(R.psd_i, R.psd_c))
    pland = g.c + 2 * du_up(R.cnt_d)

    def zones(hn: int, hp: int) -> dict:
        z1 = rail + g.m1b + g.pad_h // 2
        n_bot = max(z1 + g.pad_h // 2 + g.m1b - g.strip_end, rail + e_pt + du_up(R.psd_j))
        y_nt = n_bot + hn
        z3 = y_nt - g.strip_end + g.m1b + g.pad_h // 2
        z5 = z3 + g.pad_h + g.m1b
        z7 = z5 + g.pad_h + g.m1b
        y_pb = max(z7 + g.pad_h // 2 + g.m1b - g.strip_end, y_nt + du_up(R.nw_d) + du_up(R.nw_c),
                   y_nt + du_up(R.psd_j) + du_up(max(R.psd_i, R.psd_c)))
        p_top = y_pb + hp
        z9 = p_top - g.strip_end + g.m1b + g.pad_h // 2
        y_rb = max(z9 + g.pad_h // 2 + g.m1b, p_top + psd_gate + du_up(R.psd_d1), p_top + du_up(R.act_b))
        y_rt = y_rb + g.land
        nw_top = y_rt + du_up(R.nw_e)
        assert z5 - pland // 2 >= y_nt + g.gd and z5 + pland // 2 <= y_pb - g.gd
        return dict(y_nt=y_nt, y_pb=y_pb, p_top=p_top, y_rb=y_rb, y_rt=y_rt, nw_top=nw_top, row_h=nw_top,
                    zone={"nS": z1, "nD": z3, "G": z5, "pD": z7, "pS": z9})

    def heights(sls) -> tuple[int, int]:
        return (max([probe(s.n, "n").bbox.height() for s in sls if s.n] or [g.land]),
                max([probe(s.p, "p").bbox.height() for s in sls if s.p] or [g.land]))

    if per_row:
        # each row as tall as its own tallest strips
        Z = [zones(*heights(rw)) for rw in rows]
    else:
        Z = [zones(*heights(slots))] * len(rows)

    # ---- columns ---------------------------------------------------------------------
    for sl in slots:
        for i, (net, zone) in enumerate(sl.terms):
            sl.cols[zone] = sl.x0 + col0 + i * g.pitch

    # ---- nets per row (channel) ----------------------------------------------------------
    # channel r: the Metal3 tracks over row r; terminals (net, column x, via y rel)
    chan_terms: list[dict] = [defaultdict(list) for _ in rows]
    for sl in slots:
        for net, zone in sl.terms:
            chan_terms[sl.row][net].append(sl.cols[zone])
    # supplies: trunks end on the straps left of the rows
    strap_w = max(g.mnw, du(0.6))
    x_vdd = -(g.pitch + strap_w // 2 + g.mnb)
    x_vdd = _snap(x_vdd)
    x_vss = _snap(x_vdd - strap_w - g.mnb - g.pitch)
    strap_x = {vdd: x_vdd, vss: x_vss}
    # nets needing Metal4: on more than one row, or pins
    rows_of = defaultdict(set)
    for r, ct in enumerate(chan_terms):
        for net in ct:
            rows_of[net].add(r)
    m4_nets = {n for n, rs in rows_of.items()
               if (len(rs) > 1 or (n in pinset and pin_side.get(n, "top") != "none")) and n not in (vdd, vss)}
    missing_pins = pinset - set(rows_of)
    if missing_pins:
        raise ValueError(f"{top}: pins without any device terminal: {sorted(missing_pins)}")

    # row y positions need the track counts, which need the Metal4 x: iterate once with a
    # conservative guess of the channel heights (tracks never leave their row's span)
    def track_assign(r, extra_x):
        ivs = []
        for net, xs in chan_terms[r].items():
            pts = list(xs) + extra_x.get((net, r), [])
            if net in strap_x:
                pts.append(strap_x[net])
            if len(pts) < 2 and net not in extra_x_any:
                continue
            ext = g.mnw // 2 + du_up(R.mn_c1)
            lo_, hi_ = min(pts) - ext, max(pts) + ext
            grow = max(0, min_len - (hi_ - lo_))
            lo_, hi_ = lo_ - _up(grow // 2), hi_ + _up(grow - grow // 2)
            ivs.append((lo_, hi_, net))
        ivs.sort()
        tracks: list[int] = []          # right end per track
        assign = {}
        for lo, hi, net in ivs:
            for i, right in enumerate(tracks):
                if lo >= right + g.mnb:
                    tracks[i] = hi
                    assign[net] = (i, lo, hi)
                    break
            else:
                tracks.append(hi)
                assign[net] = (len(tracks) - 1, lo, hi)
        return assign, len(tracks)

    min_len = _up(int(math.ceil(R.mn_d / (um(g.mnw) ** 2) * g.mnw)))   # Mn.d at the wire width
    # Metal4 verticals: external terminals first (fixed x), then nets on several rows and
    # pins (nearest free x to the net's centre).  Spans in row units: -1 = below row 0,
    # n_rows = above the top row; two verticals closer than a pitch must not share rows.
    m4_occ: list = []                 # (x, lo, hi)
    m4_x = {}                         # net -> (x, lo, hi) for the net's own vertical
    ext_m4 = []                       # (net, x, y_ext, row)
    extra_x: dict = defaultdict(list)
    n_rows = len(rows)
    top_row = n_rows            # "row index" of the block's top edge

    def free(x, lo, hi):
        return all(abs(x - x2) >= g.pitch or hi < a or b < lo for x2, a, b in m4_occ)

    for net, xe, ye in ext_terms:
        if net not in rows_of:
            raise ValueError(f"external terminal on {net}, which has no device terminal in the rows")
        if ye < 0:
            r = min(rows_of[net])
            lo, hi = -1, r
        else:
            r = max(rows_of[net])
            lo, hi = r, top_row
        if not free(xe, lo, hi):
            raise ValueError(f"external terminal {net} at x={um(xe)} collides with another Metal4")
        m4_occ.append((xe, lo, hi))
        ext_m4.append((net, xe, ye, r))
        extra_x[(net, r)].append(xe)
    for net in sorted(m4_nets, key=lambda n: (-len(rows_of[n]), n)):
        rs = rows_of[net]
        lo, hi = min(rs), max(rs)
        if net in pinset:
            if pin_side.get(net, "top") == "top":
                hi = top_row
            else:
                lo = -1
        elif len(rs) == 1:
            continue                  # one row, not a pin: its trunk is enough
        xs = [x for r in rs for x in chan_terms[r][net]]
        centre = sorted(xs)[len(xs) // 2]
        cand = sorted(range(g.pitch // 2, W, g.pitch), key=lambda x: abs(x - centre))
        for x in cand:
            if free(x, lo, hi):
                m4_occ.append((x, lo, hi))
                m4_x[net] = (x, lo, hi)
                for r in rs:
                    extra_x[(net, r)].append(x)
                break
        else:
            raise ValueError(f"no free Metal4 x for {net}")
    extra_x_any = {n for (n, r) in extra_x}
    assigns = []
    row_y = []
    row_span = []
    y = 0
    ROW_GAP = du_up(R.nw_f) + e_pt
    for r in range(n_rows):
        a, nt = track_assign(r, extra_x)
        assigns.append(a)
        row_y.append(y)
        span = max(Z[r]["row_h"], g.pitch // 2 + nt * g.pitch)
        row_span.append(span)
        y += span + ROW_GAP
    H = y - ROW_GAP

    # ---- drawing ---------------------------------------------------------------------
    sk = Sketch()
    ports = {}
    x_left = x_vss - strap_w // 2
    for r, rw in enumerate(rows):
        y0 = row_y[r]
        z = Z[r]
        y_rb, y_rt, y_pb, p_top, nw_top = z["y_rb"], z["y_rt"], z["y_pb"], z["p_top"], z["nw_top"]
        # rails, ties, wells, implants
        ptap = kdb.Box(0, y0, W, y0 + rail)
        sk.add("activ_drw", ptap)
        P.cut_array(sk, "cont_drw", ptap, R.cnt_a, R.cnt_b, R.cnt_c)
        sk.rect("psd_drw", -e_pt, y0 - e_pt, W + e_pt, y0 + rail + e_pt)
        sk.rect("metal1_drw", x_left, y0, W, y0 + rail)
        ntap = kdb.Box(0, y0 + y_rb, W, y0 + y_rt)
        sk.add("activ_drw", ntap)
        P.cut_array(sk, "cont_drw", ntap, R.cnt_a, R.cnt_b, R.cnt_c)
        sk.rect("metal1_drw", x_vdd - strap_w // 2, y0 + y_rb, W, y0 + y_rt)
        nwl = -du_up(R.nw_e)
        sk.rect("nwell_drw", nwl, y0 + y_pb - du_up(R.nw_c), W + du_up(R.nw_e), y0 + nw_top)
        sk.rect("psd_drw", -du_up(R.psd_c), y0 + y_pb - psd_gate, W + du_up(R.psd_c), y0 + p_top + psd_gate)
        # strap vias
        sk.via1(x_vss, y0 + rail // 2, "x", "y")
        sk.via1(x_vdd, y0 + (y_rb + y_rt) // 2, "x", "y")
        for sl in rw:
            _draw_slot(sk, g, sl, y0, dict(y_nt=z["y_nt"], y_pb=y_pb, rail=rail, y_rb=y_rb, zone=z["zone"]), vdd,
                       vss, col0)
    # straps
    for net, xs in strap_x.items():
        b = sk.rect("metal2_drw", xs - strap_w // 2, 0, xs + strap_w // 2, H)
        ports[net] = P.Port(net, "metal2_drw", kdb.Box(b.left, H - du(1.0), b.right, H))
    # columns and trunks
    for r, rw in enumerate(rows):
        y0 = row_y[r]
        a = assigns[r]
        track_y = {net: y0 + g.pitch // 2 + i * g.pitch for net, (i, lo, hi) in a.items()}
        for net, (i, lo, hi) in a.items():
            sk.rect("metal3_drw", lo, track_y[net] - g.mnw // 2, hi, track_y[net] + g.mnw // 2)
        for sl in rw:
            for net, zone in sl.terms:
                if net not in track_y:
                    continue
                xcol = sl.cols[zone]
                yv = y0 + Z[r]["zone"][zone]
                yt = track_y[net]
                ext = g.v1 // 2 + du_up(R.mn_c1)
                c_lo, c_hi = min(yv, yt) - ext, max(yv, yt) + ext
                grow = max(0, min_len - (c_hi - c_lo))
                if grow:
                    c_lo -= _up(grow // 2)
                    c_hi += _up(grow - grow // 2)
                    shift = max(0, y0 - c_lo) - max(0, c_hi - (y0 + row_span[r]))
                    c_lo, c_hi = c_lo + shift, c_hi + shift
                sk.rect("metal2_drw", xcol - g.mnw // 2, c_lo, xcol + g.mnw // 2, c_hi)
                sk.via(2, xcol, yt, "y", "x")
        for net, xs in strap_x.items():
            if net in track_y:
                sk.via(2, xs, track_y[net], "y", "x")
        for (net, rr), xs_ in extra_x.items():
            if rr == r and net in track_y:
                for xm in xs_:
                    sk.via(3, xm, track_y[net], "x", "y")
    # Metal4 verticals
    pin_len = du(1.0)
    for net, (xm, lo, hi) in m4_x.items():
        ys = []
        for r in sorted(rows_of[net]):
            i = assigns[r][net][0]
            ys.append(row_y[r] + g.pitch // 2 + i * g.pitch)
        y_lo, y_hi = min(ys), max(ys)
        ext = g.v1 // 2 + du_up(R.mn_c1)
        if hi == top_row:
            y_hi = H + pin_len
        if lo == -1:
            y_lo = -pin_len
        sk.rect("metal4_drw", xm - g.mnw // 2, y_lo - ext, xm + g.mnw // 2, y_hi + ext)
        if net in pinset:
            if hi == top_row:
                box = kdb.Box(xm - g.mnw // 2, H, xm + g.mnw // 2, y_hi + ext)
            else:
                box = kdb.Box(xm - g.mnw // 2, y_lo - ext, xm + g.mnw // 2, 0)
            ports[net] = P.Port(net, "metal4_drw", box)
    for net, xe, ye, r in ext_m4:
        yt = row_y[r] + g.pitch // 2 + assigns[r][net][0] * g.pitch
        ext = g.v1 // 2 + du_up(R.mn_c1)
        sk.rect("metal4_drw", xe - g.mnw // 2, min(ye, yt) - ext, xe + g.mnw // 2, max(ye, yt) + ext)
    # pins left to the caller: label the trunk in the net's first row
    for net in sorted(pinset):
        if pin_side.get(net, "top") == "none" and net not in ports:
            r = min(rows_of[net])
            i, lo, hi = assigns[r][net]
            yt = row_y[r] + g.pitch // 2 + i * g.pitch
            ports[net] = P.Port(net, "metal3_drw", kdb.Box(lo, yt - g.mnw // 2, hi, yt + g.mnw // 2))
    if new:
        if pins:
            for k, p in ports.items():
                sk.label(p.layer, k, p.box)
        sk.write(ly, cell)
    prim = P._prim(ly, cell, ports, dict(rows=n_rows, width=um(W), height=um(H)))
    return Block(prim, n_rows, um(W), um(H), [len(a) for a in assigns], slots)


def _draw_slot(sk: Sketch, g: G, sl: Slot, y0: int, Y: dict, vdd: str, vss: str, col0: int) -> None:
    y_nt, y_pb, rail, y_rb, zone = Y["y_nt"], Y["y_pb"], Y["rail"], Y["y_rb"], Y["zone"]
    xs = sl.x0 + g.half_act
    geo = {}
    if sl.p:
        geo["p"] = strip(sk, "p", xs, y0 + y_pb, sl.p.gates, sl.p.regions, align="bottom")
    if sl.n:
        geo["n"] = strip(sk, "n", xs, y0 + y_nt, sl.n.gates, sl.n.regions, align="top")
    yz = {k: y0 + v for k, v in zone.items()}
    half = g.pad_h // 2
    if sl.split:
        # one spine per device: nMOS gates up to Z3, pMOS gates down to Z7; contacts at the
        # columns (source and drain regions are on the rails, drawn below)
        pl = g.c // 2 + du_up(R.cnt_d)
        for k, zname in (("p", "pD"), ("n", "nD")):
            gs = geo[k].gates
            xg = sl.cols.get(zname, sl.x0 + col0)
            yz = y0 + zone[zname]
            sk.rect("gatpoly_drw", min([xg - pl] + [q.x0 for q in gs]), yz - pl,
                    max([xg + pl] + [q.x1 for q in gs]), yz + pl)
            for q in gs:
                if k == "p":
                    sk.rect("gatpoly_drw", q.x0, yz, q.x1, q.y0)
                else:
                    sk.rect("gatpoly_drw", q.x0, q.y1, q.x1, yz)
            if zname in sl.cols:
                sk.poly_contact(xg, yz, min_area=False)
                sk.via1(xg, yz, "x", "y", lo_area=True)
        for k, st in geo.items():
            for r in st.regions:
                if r.m1 is None:
                    continue
                if k == "p":
                    sk.rect("metal1_drw", r.m1.left, r.m1.bottom, r.m1.right, y0 + y_rb)
                else:
                    sk.rect("metal1_drw", r.m1.left, y0 + rail, r.m1.right, r.m1.top)
        return
    # gate: poly spine in Z5, contact at the G column
    xg = sl.cols.get("G", sl.x0 + col0)
    gates = [gg for st in geo.values() for gg in st.gates]
    pl = g.c // 2 + du_up(R.cnt_d)
    sx0 = min([xg - pl] + [gg.x0 for gg in gates])
    sx1 = max([xg + pl] + [gg.x1 for gg in gates])
    sk.rect("gatpoly_drw", sx0, yz["G"] - pl, sx1, yz["G"] + pl)
    for k, st in geo.items():
        for gg in st.gates:
            if k == "p":
                sk.rect("gatpoly_drw", gg.x0, yz["G"], gg.x1, gg.y0)
            else:
                sk.rect("gatpoly_drw", gg.x0, gg.y1, gg.x1, yz["G"])
    if "G" in sl.cols:
        sk.poly_contact(xg, yz["G"], min_area=False)
        sk.via1(xg, yz["G"], "x", "y", lo_area=True)
    # sources and drains
    xc = None
    if sl.merged:
        xd = max(r.m1.right for k, st in geo.items() for r in st.regions
                 if r.net == (sl.p.D if k == "p" else sl.n.D)) - g.m1w // 2
        xc = max(xd, xg + g.pad_l // 2 + g.m1b + g.m1w // 2)
        xc = _up(xc)
    for k, st in geo.items():
        pl_ = sl.p if k == "p" else sl.n
        railnet = vdd if k == "p" else vss
        for role, net in (("S", pl_.S), ("D", pl_.D)):
            strips_ = [r for r in st.regions if r.net == net and r.m1 is not None]
            zname = k + role
            if net == railnet:
                for r in strips_:
                    if k == "p":
                        sk.rect("metal1_drw", r.m1.left, r.m1.bottom, r.m1.right, y0 + y_rb)
                    else:
                        sk.rect("metal1_drw", r.m1.left, y0 + rail, r.m1.right, r.m1.top)
                continue
            zy = yz[zname]
            xs_ = [r.m1.left for r in strips_] + [r.m1.right for r in strips_]
            if zname in sl.cols:
                xs_ += [sl.cols[zname] - g.pad_l // 2 + (g.pad_l - (g.v1 + 2 * du_up(R.v1_c1))) // 2,
                        sl.cols[zname] + g.pad_l // 2 - (g.pad_l - (g.v1 + 2 * du_up(R.v1_c1))) // 2]
            if role == "D" and sl.merged:
                xs_ += [xc - g.m1w // 2, xc + g.m1w // 2]
            bx0, bx1 = min(xs_), max(xs_)
            sk.rect("metal1_drw", bx0, zy - half, bx1, zy + half)
            for r in strips_:
                sk.rect("metal1_drw", r.m1.left, min(r.m1.bottom, zy - half), r.m1.right, max(r.m1.top, zy + half))
            if zname in sl.cols:
                sk.via1(sl.cols[zname], zy, "x", "y")
    if sl.merged:
        sk.rect("metal1_drw", xc - g.m1w // 2, yz["nD"] - half, xc + g.m1w // 2, yz["pD"] + half)
