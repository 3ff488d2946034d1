"""Parasitic extraction from klayout.db geometry, with coefficients from the kit's ITF.

    extract(cell, gds=None, schematic=None) -> Extraction   build/pex/<cell>.spice
    extracted_subckt(cell) -> str                            its `.subckt ... .ends` text
    substitute(netlist_text, cell, subckt_text) -> str       the schematic subckt replaced
    magic_caps(gds, cell) -> MagicResult                     Magic's extraction (kit tech)
    compare_tile_with_magic() -> {summary, rows}             the tile net by net (make signoff;
                                                             python -m egret_taps.pex --tile-magic)

Method
------
1. LVS with the kit's own deck (``egret_taps.layout.checks.run_lvs``) against the
   schematic's LVS netlist.  The ``.lvsdb`` it writes holds the extracted devices (W, L,
   AS, AD, PS, PD, terminals) and the shapes of every net on every connectivity layer.
   Those layers are anonymous in the database; each is identified with the drawn kit
   layer (``pdk.layer``) that contains it (smallest containing layer).
2. Per net and conductor layer (GatPoly minus gates, Metal1..TopMetal2) the merged shapes
   are cut into rectangular tiles (horizontal trapezoid decomposition, tiles longer than
   ``max_tile`` split).  Tiles touching along an edge are joined by sheet-resistance
   resistors (ITF RPSQ x squares between tile centres); every Cont/Via cut joins the tiles
   above and below it (ITF RPV per cut).  Source/drain diffusions are nodes reached
   through their contacts (ITF ContIntActiv RPV per cut); the gate terminal of each finger
   is joined to its poly with the distributed gate resistance Rsq_poly W / (3 L).
3. Capacitance per tile (coefficients: :mod:`egret_taps.pex_coeffs`): area and
   fringe down to whatever lies underneath (the nearest conductor of another net, else the
   NWell net or the substrate net), fringe up to overhanging conductors, and same-layer
   coupling over facing edge lengths (klayout ``separation_check`` with projection metrics
   and shielding), neighbours shielding the fringe.
   Density fill (kit *_filler layers, which the LVS ignores): each metal fill shape a
   floating node with tiles of its own (capacitance only), eliminated exactly afterwards
   (eliminate_floating); GatPoly fill over Activ fill grounded; Activ fill is substrate.
4. Resistors below ``r_short`` are shorted (their nodes merged) so short wires stay lumped
   and long ones (vctrl along the line, tap nets) become RC ladders.
5. SPICE: the devices as the kit LVS extracted them (named after their schematic
   counterparts through the LVS cross-reference, `X` lines calling the kit models with
   w, l, as, ad, ps, pd, ng), plus R and C, in a `.subckt` with the schematic's name and
   pin order; written to build/pex/<cell>.spice (never committed).
"""
from __future__ import annotations

import functools
import json
import math
import os
import re
import subprocess
import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from . import pdk, tools
from . import pex_coeffs as PC

PEX_DIR = pdk.BUILD / "pex"

# layout builders of the project's cells: cell -> "module:function" returning a Prim
LAYOUT_BUILDERS = {
    "egret_element": "egret_taps.layout.element:element",
    "egret_line16": "egret_taps.layout.line16:line16",
    "egret_replica": "egret_taps.layout.line16:replica",
    "egret_dll": "egret_taps.layout.dll:dll",
    "egret_tile": "egret_taps.layout.tile:tile",
}

CONDUCTORS = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUT_LAYERS = ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
DIFF = "Activ"
NWELL = "NWell"
SUBSTRATE = "Substrate"           # the deck's p-well / substrate layers: they name the substrate net
MIM = "MIM"                       # cap_cmim top plate: a shield between Metal5 and TopMetal1


def _plane(layer: str) -> str:
    """The ITF conductor whose top stands for a layer's top in the coefficients: the MIM
    plate (not in the ITF) lies on Metal5 under the kit's thin MIM dielectric (the
    difference in height to TopMetal1 is a few %: a cap to another net's plate is rare)."""
    return "Metal5" if layer == MIM else layer


class PexError(RuntimeError):
    """Extraction could not run (missing layout, LVS mismatch, unknown layer)."""


# ---------------------------------------------------------------------------
# Geometry as the extractor sees it
# ---------------------------------------------------------------------------
@dataclass
class Terminal:
    net: str
    kind: str                              # "sd", "gate", "body"
    region: kdb.Region                     # terminal shapes (diffusion / gate / well)


@dataclass
class Device:
    name: str                              # schematic name (e.g. MCTL) or the layout's
    model: str
    params: dict                           # W, L (um), AS, AD (um^2), PS, PD (um)
    terminals: dict[str, Terminal]         # D G S B
    fingers: int = 1


@dataclass
class Geometry:
    cell: str
    dbu: float
    nets: dict[str, dict[str, kdb.Region]]          # net -> layer -> merged region
    cuts: dict[str, dict[str, kdb.Region]]          # net -> cut layer -> cuts
    devices: list[Device] = field(default_factory=list)
    pins: dict[str, list[tuple[str, kdb.Point]]] = field(default_factory=dict)  # pin -> [(layer, point)]
    substrate_net: str = "sub"
    gates: dict[str, kdb.Region] = field(default_factory=dict)   # net -> gate regions
    mim: dict[str, kdb.Region] = field(default_factory=dict)     # net -> cap_cmim top plates
    fill: dict[str, kdb.Region] = field(default_factory=dict)    # layer -> density fill (floating)


def mim_plates(ly: kdb.Layout, top: kdb.Cell, nets: dict[str, dict[str, kdb.Region]]) -> dict[str, kdb.Region]:
    """The drawn MIM plates (cap_cmim top plates), each given the net of the TopMetal1 it
    lies under (the plate is joined to it through Vmim, as the kit LVS's mim_via): the plate
    shields that TopMetal1 from the Metal5 bottom plate, whose capacitance is the device's.
    A plate under no TopMetal1 is an error naming where it is."""
    a, b = pdk.layer("mim_drw")
    li = ly.find_layer(a, b)
    if li is None:
        return {}
    out: dict = defaultdict(kdb.Region)
    for poly in _merged(kdb.Region(top.begin_shapes_rec(li))).each():
        r = kdb.Region(poly)
        best, best_a = None, 0
        for net, per in nets.items():
            tm = per.get("TopMetal1")
            if tm is not None and (ar := (tm & r).area()) > best_a:
                best, best_a = net, ar
        if best is None:
            raise PexError(f"MIM plate at {poly.bbox()} (dbu) lies under no TopMetal1: its net is unknown")
        out[best] += r
    return {k: _merged(v) for k, v in out.items()}


# ---------------------------------------------------------------------------
# Density fill (the kit's *_filler layers, datatype 22): no net of the LVS, but metal all
# the same.  Metal fill is floating (each shape a node of its own, eliminated from the
# capacitance network: eliminate_floating); GatPoly fill crossing Activ fill is a floating
# gate over gate oxide (some fF/um^2, ~100x its coupling to the metal above) and so counts
# as the substrate; Activ fill is substrate silicon, which the reference plane already is.
# ---------------------------------------------------------------------------
FILL_LAYERS = {"activ_filler": DIFF, "gatpoly_filler": "GatPoly", "metal1_filler": "Metal1",
               "metal2_filler": "Metal2", "metal3_filler": "Metal3", "metal4_filler": "Metal4",
               "metal5_filler": "Metal5", "topmetal1_filler": "TopMetal1", "topmetal2_filler": "TopMetal2"}
FILL = "~fill"                    # name prefix of fill nodes (no LVS net starts with '~')


def fill_regions(ly: kdb.Layout, top: kdb.Cell) -> dict[str, kdb.Region]:
    """The fill of `top` per extractor layer (merged, hierarchy flattened): every kit
    filler layer of FILL_LAYERS found in the layout."""
    out = {}
    for lname, key in FILL_LAYERS.items():
        li = ly.find_layer(*pdk.layer(lname))        # a filler layer the kit lacks is an error naming it
        if li is None:                               # the kit's layer, not in this layout: no fill on it
            continue
        reg = _merged(kdb.Region(top.begin_shapes_rec(li)))
        if not reg.is_empty():
            out[key] = reg
    return out


def check_fill(fill: dict[str, kdb.Region], nets: dict[str, dict[str, kdb.Region]], dbu: float) -> None:
    """Fill touching a net's shape on the same layer would be part of that net on silicon
    (the kit's fill keep-out rules forbid it; the LVS, which ignores fill, cannot see it):
    an error naming the layer, the net and where."""
    for layer, reg in fill.items():
        drawn = kdb.Region()
        for per in nets.values():
            if layer in per:
                drawn += per[layer]
        if reg.interacting(drawn).is_empty():        # one pass per layer; names only on a hit
            continue
        for net, per in nets.items():
            own = per.get(layer)
            if own is None or own.is_empty():
                continue
            hit = reg.interacting(own)
            if not hit.is_empty():
                b = hit.bbox()
                raise PexError(f"{layer} fill touches net {net} at ({b.left * dbu:.3f}, {b.bottom * dbu:.3f}) um: "
                               f"fill keep-out violated")


def _merged(r: kdb.Region) -> kdb.Region:
    r = r.dup()
    r.flatten()
    r.merge()
    return r


def _drawn(ly: kdb.Layout, top: kdb.Cell, lname: str) -> kdb.Region:
    a, b = pdk.layer(lname)
    li = ly.find_layer(a, b)
    if li is None:
        return kdb.Region()
    return _merged(kdb.Region(top.begin_shapes_rec(li)))


# drawn kit layer -> extractor layer name
_DRAWN = {"activ_drw": DIFF, "gatpoly_drw": "GatPoly", "cont_drw": "Cont", "nwell_drw": NWELL,
          "metal1_drw": "Metal1", "via1_drw": "Via1", "metal2_drw": "Metal2", "via2_drw": "Via2",
          "metal3_drw": "Metal3", "via3_drw": "Via3", "metal4_drw": "Metal4", "via4_drw": "Via4",
          "metal5_drw": "Metal5", "topvia1_drw": "TopVia1", "topmetal1_drw": "TopMetal1",
          "topvia2_drw": "TopVia2", "topmetal2_drw": "TopMetal2"}
_PIN_OF = {"metal1_drw": "metal1_pin", "metal2_drw": "metal2_pin", "metal3_drw": "metal3_pin",
           "metal4_drw": "metal4_pin", "metal5_drw": "metal5_pin", "topmetal1_drw": "topmetal1_pin",
           "topmetal2_drw": "topmetal2_pin"}
_TEXT_OF = {"Metal1": "metal1_text", "Metal2": "metal2_text", "Metal3": "metal3_text",
            "Metal4": "metal4_text", "Metal5": "metal5_text", "TopMetal1": "topmetal1_text",
            "TopMetal2": "topmetal2_text"}


# The kit LVS deck's connectivity layers (rule_decks/general_connections.lvs) and what the
# extractor calls each; every other connectivity layer of the deck belongs to a device
# extractor (terminal and marker layers) and carries no wiring of its own.
DECK_LAYERS = {
    "pwell_sub": SUBSTRATE, "pwell": SUBSTRATE,
    "ptap": DIFF, "ntap": DIFF, "nsd_fet": DIFF, "psd_fet": DIFF,
    "nsd_ptap_abutt": DIFF, "psd_ntap_abutt": DIFF,
    "nwell_drw": NWELL, "poly_con": "GatPoly", "cont_drw": "Cont",
    "metal1_con": "Metal1", "via1_drw": "Via1", "metal2_con": "Metal2", "via2_drw": "Via2",
    "metal3_con": "Metal3", "via3_drw": "Via3", "metal4_con": "Metal4", "via4_drw": "Via4",
    "metal5_con": "Metal5", "topvia1_n_cap": "TopVia1", "topmetal1_con": "TopMetal1",
    "topvia2_drw": "TopVia2", "topmetal2_con": "TopMetal2",
}
# Deck connectivity layers the extractor leaves out on purpose, with the reason; any other
# layer of general_connections.lvs is unknown to it and an error naming the layer (a kit
# update that adds a conductor must not silently lose its shapes).
DECK_LAYERS_IGNORED = {
    **{f"{m}_text": "labels: net names only, no wiring (pins are read from the GDS texts, _pins_from_gds)"
       for m in ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2")},
    "nwell_text": "labels: net names only, no wiring",
}


def lvsdb_layers(text: str) -> tuple[list[tuple[str, str | None]], dict[str, set[str]]]:
    """The layer table of an lvsdb/l2n text: [(name, source 'L/D' or None)] in file order,
    and the connectivity C(a b c ...) as a -> {b, c, ...}."""
    layers = [(m.group(1), m.group(2)) for m in re.finditer(r"^\s*L\((\w+)(?:\s+'([^']*)')?\)", text, re.M)]
    conn = {m.group(1): set(m.group(2).split()) for m in re.finditer(r"^\s*C\((\w+)((?:\s+\w+)*)\)", text, re.M)}
    if not layers:
        raise PexError("the LVS database lists no layers (not an lvsdb/l2n text?)")
    return layers, conn


def deck_layer_names(text: str) -> dict[str, str]:
    """lvsdb layer name -> the kit LVS deck's name for it, for every layer of the deck's
    inter-layer connectivity (general_connections.lvs).

    KLayout stores the deck's layers anonymously (l1, l2, ...), numbered in the order the
    deck first hands each to connect(); the deck's own connect() statements (read from the
    kit, pdk.lvs_connections) give that order.  The naming is accepted only when it
    reproduces the database: every connect(a, b) of general_connections.lvs is an edge of
    the database's connectivity, no two of those layers are joined that the deck does not
    join, and every layer the database names by its source (e.g. '8/25') is the deck's
    layer of that GDS layer (layers_definitions.lvs).  Otherwise PexError names the layer."""
    layers, conn = lvsdb_layers(text)
    names = [n for n, _ in layers]
    src = dict(layers)
    general = pdk.lvs_general_connections()
    wanted = {x for ab in general for x in ab}
    if wanted <= set(names):                  # a database that carries the deck's names
        by_deck = {n: n for n in wanted}
    else:
        order: list[str] = []
        for a, b in pdk.lvs_connections():
            for x in (a, b):
                if x not in order:
                    order.append(x)
        auto = [n for n in names if re.fullmatch(r"l\d+", n)]
        if len(auto) != len(names):
            raise PexError(f"LVS database layers are neither the deck's names nor l1..lN: {names[:8]}...")
        missing = sorted(wanted - set(order))
        if missing:
            raise PexError(f"deck layers {missing} of general_connections.lvs are not in the deck's connect() list")
        by_deck = {x: f"l{order.index(x) + 1}" for x in wanted}
    inv = {v: k for k, v in by_deck.items()}
    for a, b in general:
        la, lb = by_deck[a], by_deck[b]
        if la not in names or lb not in names:
            raise PexError(f"deck layer {a if la not in names else b} ({la if la not in names else lb}) "
                           f"is not in the LVS database")
        if lb not in conn.get(la, ()) and la not in conn.get(lb, ()):
            raise PexError(f"the LVS database does not connect {la} ({a}) to {lb} ({b}) as the deck does: "
                           f"layer naming does not match the kit deck")
    deck_edges = {frozenset((a, b)) for a, b in general}
    for la, others in conn.items():
        for lb in others:
            if la != lb and la in inv and lb in inv and frozenset((inv[la], inv[lb])) not in deck_edges:
                raise PexError(f"the LVS database connects {la} ({inv[la]}) to {lb} ({inv[lb]}), "
                               f"which the deck does not: layer naming does not match the kit deck")
    sources = pdk.lvs_layer_sources()
    for ln, s in src.items():
        if s and ln in inv:
            deck = inv[ln]
            want = sources.get(deck)
            got = tuple(int(x) for x in s.split("/")) if re.fullmatch(r"\d+/\d+", s) else None
            if want is not None and got is not None and want != got:
                raise PexError(f"LVS database layer {ln} is drawn layer {s}, but the deck's {deck} "
                               f"is {want[0]}/{want[1]}: layer naming does not match the kit deck")
    return inv


def classify_layers(text: str) -> dict[str, str]:
    """lvsdb layer name -> extractor layer (Activ, NWell, GatPoly, Cont, Metal1, Via1, ...,
    TopMetal2, or SUBSTRATE for the p-well helper layers), named by the kit LVS deck's own
    layer definitions (deck_layer_names), never by which drawn layer contains the shapes:
    TopMetal1 over a Metal5 plate is TopMetal1.  Layers that only device extractors use are
    not among them (deck_layer_names names the deck's inter-layer connectivity only); a deck
    layer neither in DECK_LAYERS nor in DECK_LAYERS_IGNORED is an error naming it."""
    names = deck_layer_names(text)
    unknown = sorted(f"{deck} ({ln})" for ln, deck in names.items()
                     if deck not in DECK_LAYERS and deck not in DECK_LAYERS_IGNORED)
    if unknown:
        raise PexError(f"kit LVS deck layers {unknown} of general_connections.lvs are unknown to the extractor: "
                       f"add each to DECK_LAYERS (a conductor) or DECK_LAYERS_IGNORED (with the reason)")
    return {ln: DECK_LAYERS[deck] for ln, deck in names.items() if deck in DECK_LAYERS}


def _layout_net_names(lvs: kdb.LayoutVsSchematic, circuit) -> tuple[dict, dict]:
    """Layout net -> schematic-side name, layout device -> schematic device name."""
    nets, devs = {}, {}
    xref = lvs.xref()
    for cp in xref.each_circuit_pair():
        if cp.first() is None or cp.first().name != circuit.name:
            continue
        for np_ in xref.each_net_pair(cp):
            if np_.first() is not None:
                nets[np_.first().expanded_name()] = (np_.second().name if np_.second() else None)
        for dp in xref.each_device_pair(cp):
            if dp.first() is not None and dp.second() is not None:
                devs[dp.first().id()] = dp.second().name
    return nets, devs


def geometry_from_lvsdb(lvsdb: Path, gds: Path, cell: str) -> Geometry:
    """Net shapes and devices of `cell` from the kit LVS database (plus pin labels from the GDS)."""
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(lvsdb))
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise PexError(f"{gds} has no cell {cell}")
    cls = classify_layers(Path(lvsdb).read_text())
    circuit = lvs.netlist().circuit_by_name(cell)
    if circuit is None:
        raise PexError(f"lvsdb {lvsdb} has no circuit {cell}")
    net_sch, dev_sch = _layout_net_names(lvs, circuit)

    def net_name(net) -> str:
        n = net.name or ""
        if n and not n.startswith("$"):
            return n
        s = net_sch.get(net.expanded_name())
        return s.lower() if s else net.expanded_name().replace("$", "n")

    nets: dict = {}
    cuts: dict = {}
    gates: dict = defaultdict(kdb.Region)
    layer_of = {lvs.layer_index(lvs.layer_by_name(n)): k for n, k in cls.items()}
    for net in circuit.each_net():
        name = net_name(net)
        per: dict[str, kdb.Region] = defaultdict(kdb.Region)
        for lname, key in cls.items():
            if key == SUBSTRATE:
                continue
            r = lvs.shapes_of_net(net, lvs.layer_by_name(lname), True)
            if not r.is_empty():
                per[key] += r
        per = {k: _merged(v) for k, v in per.items()}
        nets[name] = {k: v for k, v in per.items() if k not in CUT_LAYERS}
        cuts[name] = {k: v for k, v in per.items() if k in CUT_LAYERS}
    # substrate net: the one owning most of the deck's p-well / substrate layers
    sub = None
    sub_layers = [n for n, k in cls.items() if k == SUBSTRATE]
    best_area = -1.0
    for net in circuit.each_net():
        a = sum(lvs.shapes_of_net(net, lvs.layer_by_name(n), True).area() for n in sub_layers)
        if a > best_area:
            best_area, sub = a, net_name(net)
    if best_area <= 0:           # no tap: the substrate is a node of its own (test structures)
        sub = "sub"
    devices = []
    ily = lvs.internal_layout()
    for d in circuit.each_device():
        dc = d.device_class()
        params = {p.name: d.parameter(p.name) for p in dc.parameter_definitions()}
        shapes = _device_shapes(ily, d, layer_of)
        terms = {}
        for t in dc.terminal_definitions():
            net = d.net_for_terminal(t.id())
            name = net_name(net)
            mos = {"D", "G", "S", "B"} <= {x.name for x in dc.terminal_definitions()}
            if not mos:                   # resistor, MIM capacitor: terminals as reported
                kind, reg = "other", kdb.Region()
            elif t.name == "G":
                kind, reg = "gate", shapes.get("GatPoly", kdb.Region())
                gates[name] += reg
            elif t.name == "B":
                kind, reg = "body", kdb.Region()
            else:
                kind = "sd"
                diff_net = nets.get(name, {}).get(DIFF, kdb.Region())
                reg = shapes.get(DIFF, kdb.Region()).interacting(diff_net) if not diff_net.is_empty() else kdb.Region()
            # the primary finger's terminal shapes as the kit LVS reports them
            ref = next(r for r in net.each_terminal() if r.device().id() == d.id() and r.terminal_id() == t.id())
            for r in lvs.shapes_of_terminal(ref).values():
                if kind != "gate":
                    reg += r
            terms[t.name] = Terminal(name, kind, _merged(reg))
        terms = dict(sorted(terms.items(), key=lambda kv: [x.name for x in dc.terminal_definitions()].index(kv[0])))
        dname = re.sub(r"[^A-Za-z0-9_]", "_", dev_sch.get(d.id()) or d.expanded_name().replace("$", "D"))
        devices.append(Device(dname, dc.name, params, terms, max(1, shapes.get("GatPoly", kdb.Region()).count())))
    pins = _pins_from_gds(ly, top, nets)
    fill = fill_regions(ly, top)
    check_fill(fill, nets, ly.dbu)
    return Geometry(cell, ly.dbu, nets, cuts, devices, pins, sub, {k: _merged(v) for k, v in gates.items()},
                    mim_plates(ly, top, nets), fill)


def _device_shapes(ily: kdb.Layout, d, layer_of: dict) -> dict[str, kdb.Region]:
    """Geometry of a device and every finger combined into it (the abstracts the kit LVS
    merged), in top-cell database units, per extractor layer."""
    dbu = ily.dbu
    out: dict = defaultdict(kdb.Region)
    abstracts = [(d.device_abstract, kdb.DCplxTrans())] + [(a.device_abstract, a.trans) for a in d.each_combined_abstract()]
    for da, rel in abstracts:
        t = d.trans * rel
        it = kdb.ICplxTrans(t.mag, t.angle, t.is_mirror(), int(round(t.disp.x / dbu)), int(round(t.disp.y / dbu)))
        cell = ily.cell(da.cell_index())
        for li in ily.layer_indexes():
            key = layer_of.get(li)
            if key is None:
                continue
            for sh in cell.shapes(li).each():
                if sh.is_polygon() or sh.is_box() or sh.is_path():
                    out[key].insert(sh.polygon.transformed(it))
    return {k: _merged(v) for k, v in out.items()}


def _pins_from_gds(ly, top, nets) -> dict[str, list[tuple[str, kdb.Point]]]:
    pins: dict = defaultdict(list)
    for key, tl in _TEXT_OF.items():
        a, b = pdk.layer(tl)            # a text layer the kit does not define is an error naming it
        li = ly.find_layer(a, b)
        if li is None:                  # the kit's layer, not in this layout: no labels on it
            continue
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                pins[t.string].append((key, t.trans.disp.to_p() if hasattr(t.trans.disp, "to_p") else kdb.Point(t.x, t.y)))
            it.next()
    return dict(pins)


def geometry_from_gds(gds: Path, cell: str, substrate_net: str = "sub") -> Geometry:
    """Connectivity of the routing layers only (GatPoly/Cont/Metal/Via), nets named by their
    Metal text labels: for test structures without devices."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    regs = {}
    for lname, key in _DRAWN.items():
        if key in (DIFF, NWELL):
            continue
        a, b = pdk.layer(lname)
        regs[key] = l2n.make_layer(ly.layer(a, b), key)
    texts = {}
    for key, tl in _TEXT_OF.items():
        a, b = pdk.layer(tl)
        texts[key] = l2n.make_text_layer(ly.layer(a, b), key + "_t")
    order = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
             "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
    for a, b in zip(order, order[1:]):
        l2n.connect(regs[a])
        l2n.connect(regs[a], regs[b])
    l2n.connect(regs[order[-1]])
    for key, t in texts.items():
        l2n.connect(regs[key], t)
    l2n.extract_netlist()
    circ = l2n.netlist().circuit_by_name(cell)
    nets, cuts = {}, {}
    for i, net in enumerate(circ.each_net()):
        name = net.name or f"n{i}"
        per = {k: _merged(l2n.shapes_of_net(net, r, True)) for k, r in regs.items()}
        per = {k: v for k, v in per.items() if not v.is_empty()}
        nets[name] = {k: v for k, v in per.items() if k not in CUT_LAYERS}
        cuts[name] = {k: v for k, v in per.items() if k in CUT_LAYERS}
    nets.setdefault(substrate_net, {})
    cuts.setdefault(substrate_net, {})
    pins = _pins_from_gds(ly, top, nets)
    fill = fill_regions(ly, top)
    check_fill(fill, nets, ly.dbu)
    return Geometry(cell, ly.dbu, nets, cuts, [], pins, substrate_net, mim=mim_plates(ly, top, nets), fill=fill)


# ---------------------------------------------------------------------------
# Tiles and the RC network
# ---------------------------------------------------------------------------
@dataclass
class Tile:
    id: int
    net: str
    layer: str
    box: kdb.Box
    node: int = -1                    # network node
    gate: bool = False                # poly over a channel: resistive only
    fill: bool = False                # density fill: capacitance only, no resistors


class TileIndex:
    """Boxes per layer with a coarse grid for point / box queries."""

    def __init__(self, cell_size: int):
        self.g = cell_size
        self.grid: dict = defaultdict(list)

    def _cells(self, box: kdb.Box):
        for i in range(box.left // self.g, box.right // self.g + 1):
            for j in range(box.bottom // self.g, box.top // self.g + 1):
                yield (i, j)

    def add(self, t: Tile):
        for c in self._cells(t.box):
            self.grid[c].append(t)

    def query(self, box: kdb.Box) -> list[Tile]:
        seen, out = set(), []
        for c in self._cells(box):
            for t in self.grid.get(c, ()):
                if t.id not in seen and t.box.touches(box):
                    seen.add(t.id)
                    out.append(t)
        return out

    def at(self, p: kdb.Point) -> list[Tile]:
        return [t for t in self.query(kdb.Box(p, p)) if t.box.contains(p)]


@dataclass
class Network:
    names: list[str] = field(default_factory=list)          # node -> name hint (net)
    res: list[tuple[int, int, float]] = field(default_factory=list)
    caps: list[tuple[int, int, float]] = field(default_factory=list)   # farads
    cap_kind: list[str] = field(default_factory=list)
    cap_side: list = field(default_factory=list)        # same-layer coupling: (spacing um, length um), else None
    dev_nodes: dict[int, dict[str, int]] = field(default_factory=dict)   # device index -> terminal -> node
    pin_node: dict[str, int] = field(default_factory=dict)
    floating: set[int] = field(default_factory=set)          # fill nodes to eliminate (eliminate_floating)
    ground: int | None = None                                # the substrate net's node

    def node(self, net: str) -> int:
        self.names.append(net)
        return len(self.names) - 1


@dataclass
class Options:
    max_tile_um: float = 1.0          # tiles longer than this are split (RC resolution)
    r_short: float = 2.0              # ohm: resistors below are shorted after building
    s_max_um: float = 2.0             # same-layer coupling search distance
    lumped: bool = False              # every net one node (capacitance only)
    caps: bool = True                 # False: devices (and R) only, for the breakdown studies
    c_min_f: float = 0.0              # drop coupling caps below (F)
    fill: str = "floating"            # density fill: floating (eliminated) | grounded | ignore | keep (nodes kept)


FILL_MODES = ("floating", "grounded", "ignore", "keep")


def _rects(region: kdb.Region, max_len: int) -> list[kdb.Box]:
    boxes = []
    for poly in region.each():
        for tp in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            b = tp.bbox()
            if b.width() <= 0 or b.height() <= 0:
                continue
            nx = max(1, math.ceil(b.width() / max_len)) if b.width() > max_len else 1
            ny = max(1, math.ceil(b.height() / max_len)) if b.height() > max_len else 1
            for i in range(nx):
                x0 = b.left + (b.width() * i) // nx
                x1 = b.left + (b.width() * (i + 1)) // nx
                for j in range(ny):
                    y0 = b.bottom + (b.height() * j) // ny
                    y1 = b.bottom + (b.height() * (j + 1)) // ny
                    boxes.append(kdb.Box(x0, y0, x1, y1))
    return boxes


def _shared(a: kdb.Box, b: kdb.Box) -> tuple[str, int, int] | None:
    """How two touching boxes share an edge: ('x', x0, overlap) or ('y', y0, overlap)."""
    if a.right == b.left or b.right == a.left:
        ov = min(a.top, b.top) - max(a.bottom, b.bottom)
        if ov > 0:
            return ("x", a.right if a.right == b.left else a.left, ov)
    if a.top == b.bottom or b.top == a.bottom:
        ov = min(a.right, b.right) - max(a.left, b.left)
        if ov > 0:
            return ("y", a.top if a.top == b.bottom else a.bottom, ov)
    return None


class Extractor:
    def __init__(self, geo: Geometry, opts: Options | None = None, stack: PC.Stack | None = None):
        self.geo = geo
        self.o = opts or Options()
        self.st = stack or PC.stack()
        self.dbu = geo.dbu
        self.net = Network()
        self.tiles: list[Tile] = []
        self.index: dict[str, TileIndex] = {}
        self.targets: dict[str, list[tuple[kdb.Region, str, int]]] = {}   # layer -> (region, net, node)
        self.net_node: dict[str, int] = {}
        self.log: dict = defaultdict(float)

    # ---- helpers ------------------------------------------------------------
    def um(self, v) -> float:
        return v * self.dbu

    def layers_present(self) -> list[str]:
        have = {k for per in self.geo.nets.values() for k in per}
        if self.o.fill != "ignore":
            have |= set(self.geo.fill)
        return [c for c in CONDUCTORS if c in have]

    def main_node(self, net: str) -> int:
        """A net's reference node: its pin node, else the node of its first tile."""
        if net not in self.net_node:
            if net in self.net.pin_node:
                self.net_node[net] = self.net.pin_node[net]
            else:
                first = next((t for t in self.tiles if t.net == net and t.layer != DIFF), None) \
                    or next((t for t in self.tiles if t.net == net), None)
                self.net_node[net] = first.node if first else self.net.node(net)
        return self.net_node[net]

    # ---- build ----------------------------------------------------------------
    def build(self) -> Network:
        g = self.geo
        cell = int(round(2.0 / self.dbu))
        max_len = int(round(self.o.max_tile_um / self.dbu))
        for layer in self.layers_present() + [DIFF]:
            self.index[layer] = TileIndex(cell)
        # gates are devices, not routing: poly tiles exclude every gate (poly over the channel)
        gates_all = kdb.Region()
        for reg in g.gates.values():
            gates_all += reg
        gates_all.merge()
        for net, per in g.nets.items():
            for layer, reg in per.items():
                if layer not in CONDUCTORS:
                    continue
                parts = [(reg, False)]
                if layer == "GatPoly":
                    # gate tiles carry current (poly beyond a gate hangs on it) but no wiring
                    # capacitance: that is the device's
                    parts = [(reg - gates_all, False), (reg & gates_all, True)]
                for part, is_gate in parts:
                    for b in _rects(part, max_len):
                        t = Tile(len(self.tiles), net, layer, b, gate=is_gate)
                        t.node = self.net.node(net)
                        self.tiles.append(t)
                        self.index[layer].add(t)
        self._sheet_resistors()
        self._diffusion_nodes()
        self._cut_resistors()
        self._pins()
        self._device_terminals()
        self._tie_islands()
        self._fill_tiles()
        self._capacitances()
        return self.net

    def _fill_tiles(self):
        """Tiles of the density fill (capacitance only; one node per fill shape, whole
        rectangles: no current flows in fill).  Metal fill and GatPoly fill off Activ fill are
        floating nodes (Network.floating, eliminated in reduce); GatPoly fill crossing Activ
        fill is a gate over thin oxide on substrate silicon: the ground under it (NWell net or
        substrate); Activ fill is the substrate the reference plane already stands for.
        Options.fill 'grounded' ties every fill shape to the ground under it (an upper bound
        on each net's capacitance), 'ignore' reads no fill (a lower bound)."""
        mode = self.o.fill
        if mode not in FILL_MODES:
            raise PexError(f"unknown fill treatment {mode!r}; one of {FILL_MODES}")
        self.fill_count: dict = defaultdict(int)
        if mode == "ignore":
            return
        act = self.geo.fill.get(DIFF, kdb.Region())
        k = 0
        for layer in CONDUCTORS:
            reg = self.geo.fill.get(layer)
            if reg is None:
                continue
            for poly in reg.each():
                pr = kdb.Region(poly)
                k += 1
                name = f"{FILL}_{layer}_{k}"
                on_gate_ox = layer == "GatPoly" and not (pr & act).is_empty()
                if mode == "grounded" or on_gate_ox:
                    node = self._ground_at(pr)[0]
                    self.fill_count[f"{layer}:grounded"] += 1
                else:
                    node = self.net.node(name)
                    if mode != "keep":
                        self.net.floating.add(node)
                    self.fill_count[f"{layer}:floating"] += 1
                for b in _rects(pr, 10 ** 9):
                    t = Tile(len(self.tiles), name, layer, b, node=node, fill=True)
                    self.tiles.append(t)
                    self.index[layer].add(t)

    def _tie_islands(self):
        """Pieces of a net that no resistor links to the rest (connected only through
        something not modelled, e.g. a well) are tied to the net's reference node; counted."""
        uf = _UF(len(self.net.names))
        for a, b, _ in self.net.res:
            uf.union(a, b)
        self.islands = 0
        for net in self.geo.nets:
            ref = uf.find(self.main_node(net))
            roots = {}
            for i, name in enumerate(self.net.names):
                if name == net and uf.find(i) != ref:
                    roots.setdefault(uf.find(i), i)
            for r, i in roots.items():
                self.net.res.append((self.main_node(net), i, 1e-3))
                uf.union(ref, r)
                self.islands += 1

    def _sheet_resistors(self):
        for layer, idx in self.index.items():
            if layer == DIFF:
                continue
            rs = self.st.rsheet(layer)
            for t in (x for x in self.tiles if x.layer == layer and not x.fill):
                for u in idx.query(t.box):
                    if u.id <= t.id or u.net != t.net:
                        continue
                    sh = _shared(t.box, u.box)
                    if sh is None:
                        continue
                    axis, pos, _ = sh
                    if axis == "x":
                        r = rs * (abs(pos - t.box.center().x) / t.box.height() + abs(u.box.center().x - pos) / u.box.height())
                    else:
                        r = rs * (abs(pos - t.box.center().y) / t.box.width() + abs(u.box.center().y - pos) / u.box.width())
                    self.net.res.append((t.node, u.node, max(r, 1e-6)))

    def _diffusion_nodes(self):
        """One node per connected diffusion region (S/D or tap): a target for capacitance,
        reached from Metal1 through its contacts."""
        self.diff_tiles: list[Tile] = []
        for net, per in self.geo.nets.items():
            reg = per.get(DIFF)
            if reg is None:
                continue
            for poly in reg.each():
                t = Tile(len(self.tiles), net, DIFF, poly.bbox())
                t.node = self.net.node(net)
                t.poly = kdb.Region(poly)  # type: ignore[attr-defined]
                self.tiles.append(t)
                self.diff_tiles.append(t)
                self.index[DIFF].add(t)

    def _tile_at(self, layer: str, net: str, p: kdb.Point) -> Tile | None:
        idx = self.index.get(layer)
        if idx is None:
            return None
        for t in idx.at(p):
            if t.net == net and (layer != DIFF or t.poly.interacting(kdb.Region(kdb.Box(p, p).enlarged(1, 1))).count()):
                return t
        return None

    def _cut_resistors(self):
        pairs = {"Cont": (None, "Metal1"), "Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
                 "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5"), "TopVia1": ("Metal5", "TopMetal1"),
                 "TopVia2": ("TopMetal1", "TopMetal2")}
        groups: dict = defaultdict(list)
        self.unplaced_cuts = 0
        for net, per in self.geo.cuts.items():
            for cl, reg in per.items():
                lower, upper = pairs[cl]
                for poly in reg.each():
                    p = poly.bbox().center()
                    up = self._tile_at(upper, net, p)
                    if cl == "Cont":
                        lo = self._tile_at("GatPoly", net, p)
                        rpv = PC.contact_rpv("GatPoly")
                        if lo is None:
                            lo = self._tile_at(DIFF, net, p)
                            rpv = PC.contact_rpv(DIFF)
                    else:
                        lo = self._tile_at(lower, net, p)
                        rpv = self.st.via_between(lower, upper).rpv
                    if up is None or lo is None:
                        self.unplaced_cuts += 1
                        continue
                    groups[(lo.node, up.node)].append(rpv)
        for (a, b), rs in groups.items():
            self.net.res.append((a, b, 1.0 / sum(1.0 / r for r in rs)))

    def _device_terminals(self):
        rs_poly = self.st.rsheet("GatPoly")
        rs_diff = self.st.rsheet(DIFF)
        for i_dev, d in enumerate(self.geo.devices):
            nodes = {}
            for tname, term in d.terminals.items():
                n = self.net.node(term.net)
                nodes[tname] = n
                if term.kind == "sd":
                    hit = [t for t in self.index[DIFF].query(term.region.bbox())
                           if t.net == term.net and not (t.poly & term.region).is_empty()]
                    if not hit:
                        self.net.res.append((n, self.main_node(term.net), 1e-3))
                        continue
                    for t in hit:
                        b = t.box
                        short, long_ = sorted((b.width(), b.height()))
                        self.net.res.append((n, t.node, max(rs_diff * 0.5 * short / long_, 1e-3)))
                elif term.kind == "gate":
                    # the terminal is the centre of each finger's gate tile(s): the finger's own
                    # poly resistance is the sheet R from its feeding poly to that centre
                    hit = False
                    for poly in term.region.each():
                        gb = poly.bbox()
                        for t in (self.index["GatPoly"].query(gb) if "GatPoly" in self.index else ()):
                            if t.net == term.net and t.gate and (t.box & gb).area() > 0:
                                self.net.res.append((n, t.node, 1e-3))
                                hit = True
                    if not hit:
                        self.net.res.append((n, self.main_node(term.net), 1e-3))
                elif term.kind == "other":
                    # terminal shapes of a resistor / capacitor: the tiles of its net they touch
                    hit = False
                    bb = term.region.bbox()
                    for lay in (x for x in CONDUCTORS if x in self.index):
                        for t in self.index[lay].query(bb):
                            if t.net == term.net and not (term.region & kdb.Region(t.box)).is_empty():
                                self.net.res.append((n, t.node, 1e-3))
                                hit = True
                        if hit:
                            break
                    if not hit:
                        self.net.res.append((n, self.main_node(term.net), 1e-3))
                else:  # body: nearest diffusion tie of its net, else the net's node
                    c = term.region.bbox().center()
                    ties = [t for t in self.diff_tiles if t.net == term.net]
                    if ties:
                        t = min(ties, key=lambda u: u.box.center().distance(c))
                        self.net.res.append((n, t.node, 1e-3))
                    else:
                        self.net.res.append((n, self.main_node(term.net), 1e-3))
            self.net.dev_nodes[i_dev] = nodes

    def _pins(self):
        for pin, spots in self.geo.pins.items():
            if pin not in self.geo.nets:
                continue
            for layer, p in spots:
                t = self._tile_at(layer, pin, p)
                if t is not None:
                    self.net.pin_node[pin] = t.node
                    break
        sub = self.geo.substrate_net
        if sub not in self.net.pin_node:
            self.net.pin_node[sub] = self.main_node(sub)
        self.net.ground = self.net.pin_node[sub]

    # ---- capacitance ------------------------------------------------------------
    def _below(self, layer: str) -> list[str]:
        order = [DIFF] + CONDUCTORS[:6] + [MIM] + CONDUCTORS[6:]
        i = order.index(layer)
        return [x for x in order[:i][::-1] if x in self.index]

    def _above(self, layer: str) -> list[str]:
        order = [DIFF] + CONDUCTORS
        i = order.index(layer)
        return [x for x in order[i + 1:] if x in self.index]

    def _target_shapes(self, layer: str, box: kdb.Box):
        """(net, node, region) of the shapes of `layer` that a box overlaps: tiles, plus gate
        regions for GatPoly (the gate node of their device is not needed: the gate net's
        reference node stands for them)."""
        out = []
        for t in self.index[layer].query(box):
            out.append((t.net, t.node, t.poly if layer == DIFF else kdb.Region(t.box)))
        return out

    def _land(self, layer: str, net: str, probe: kdb.Region, coef) -> list[tuple[int, float]]:
        """Distribute a probe region (area under a tile, or a fringe strip) over what lies
        below it, nearest conductor first: [(node, area_fraction_weighted_coef)] where coef
        (lower_layer or None) gives the coefficient per unit of the probe's measure."""
        rest = probe.dup()
        total = probe.area()
        out = []
        if total <= 0:
            return out
        for lower in self._below(layer):
            if rest.is_empty():
                break
            covered = kdb.Region()
            for onet, onode, oreg in self._target_shapes(lower, rest.bbox()):
                part = rest & oreg
                a = part.area()
                if a <= 0:
                    continue
                covered += part
                if onet != net:
                    out.append((onode, a / total * coef(_plane(lower))))
            if not covered.is_empty():
                rest -= covered
        a = rest.area()
        if a > 0:
            node, _ = self._ground_at(rest)
            out.append((node, a / total * coef(None)))
        return out

    def _ground_at(self, reg: kdb.Region):
        """The NWell net under a region (largest overlap), else the substrate net."""
        best, best_a = None, 0
        for net, per in self.geo.nets.items():
            w = per.get(NWELL)
            if w is None:
                continue
            a = (reg & w).area()
            if a > best_a:
                best, best_a = net, a
        if best is not None and best_a >= 0.5 * reg.area():
            return self.main_node(best), best
        return self.main_node(self.geo.substrate_net), self.geo.substrate_net

    def _cap(self, a: int, b: int, c_af: float, kind: str, side: tuple[float, float] | None = None):
        if a == b or c_af <= 0:
            return
        self.net.caps.append((a, b, c_af * 1e-18))
        self.net.cap_kind.append(kind)
        self.net.cap_side.append(side)

    def _mim_shield(self):
        """cap_cmim top plates as a layer between Metal5 and TopMetal1 (tiles at their net's
        reference node): what lies above a plate couples to the plate, not to the Metal5
        under it; the plate's own capacitance is the device's (no tiles of its own here)."""
        if not self.geo.mim:
            return
        idx = self.index[MIM] = TileIndex(int(round(2.0 / self.dbu)))
        k = -1
        for net, reg in self.geo.mim.items():
            for b in _rects(reg, int(round(self.o.max_tile_um / self.dbu))):
                t = Tile(k, net, MIM, b, gate=True)
                t.node = self.main_node(net)
                idx.add(t)
                k -= 1

    def _capacitances(self):
        st = self.st
        self._mim_shield()
        smax = int(round(self.o.s_max_um / self.dbu))
        dbu2 = self.dbu ** 2
        # same-layer facing pairs per tile: (length_um, spacing_um, other tile or None)
        for layer in self.layers_present():
            tiles = [t for t in self.tiles if t.layer == layer and not t.gate]
            if not tiles:
                continue
            by_net: dict = defaultdict(kdb.Region)
            for t in tiles:
                by_net[t.net].insert(t.box)
            if layer == "GatPoly":
                # the poly continues over the gates: its edges there are no edges
                for net, g in self.geo.gates.items():
                    by_net[net] += g
            for r in by_net.values():
                r.merge()
            all_layer = kdb.Region()
            for r in by_net.values():
                all_layer += r
            all_layer.merge()
            idx = self.index[layer]
            facing: dict = defaultdict(list)   # tile id -> [(len, s, other tile or None)]
            self._fill_facing(layer, idx, by_net, all_layer, smax, facing)
            for net, reg in by_net.items():
                if net.startswith(FILL):
                    continue
                others = all_layer - reg
                pairs = reg.separation_check(others, smax, False, kdb.Metrics.Projection) \
                    if not others.is_empty() else kdb.EdgePairs()
                own = reg.space_check(smax, False, kdb.Metrics.Projection)
                for ep in pairs.each():
                    for e, o in self._unshielded(idx, ep.first, ep.second):
                        for t, L, s, u, h in self._split_pair(idx, net, e, o, ep.distance(), False):
                            facing[t.id].append((L, s, u, h))
                for ep in own.each():
                    for e, o in ((ep.first, ep.second), (ep.second, ep.first)):
                        for t, L, s, u, h in self._split_pair(idx, net, e, o, ep.distance(), True):
                            facing[t.id].append((L, s, None, h))
            for t in tiles:
                self._tile_caps(t, by_net[t.net], facing.get(t.id, []), dbu2)

    @staticmethod
    def _unshielded(idx: TileIndex, e: kdb.Edge, o: kdb.Edge) -> list[tuple[kdb.Edge, kdb.Edge]]:
        """The parts of a facing edge pair with nothing of the same layer between them.
        KLayout's two-layer separation check does not shield (0.30: a Metal3 track of a third
        net between two others left their 1.03 um pair in, 2.3 fF over 57 um that Magic and
        a field solution give as ~0.1 fF), so every pair is cut here: the gap between the
        edges (their common projection, 1 dbu inside) minus the projections of the tiles in
        it.  Oblique pairs are kept whole."""
        horiz = e.dy() == 0 and o.dy() == 0
        vert = e.dx() == 0 and o.dx() == 0
        if not (horiz or vert):
            return [(e, o)]
        if horiz:
            lo, hi = max(min(e.p1.x, e.p2.x), min(o.p1.x, o.p2.x)), min(max(e.p1.x, e.p2.x), max(o.p1.x, o.p2.x))
            a, b = sorted((e.p1.y, o.p1.y))
            gap = kdb.Box(lo + 1, a + 1, hi - 1, b - 1)
        else:
            lo, hi = max(min(e.p1.y, e.p2.y), min(o.p1.y, o.p2.y)), min(max(e.p1.y, e.p2.y), max(o.p1.y, o.p2.y))
            a, b = sorted((e.p1.x, o.p1.x))
            gap = kdb.Box(a + 1, lo + 1, b - 1, hi - 1)
        if hi <= lo or b - a <= 2:
            return [(e, o)]
        blocked = []
        for t in idx.query(gap):
            ov = t.box & gap
            if ov.empty() or ov.width() <= 0 or ov.height() <= 0:
                continue
            blocked.append((ov.left, ov.right) if horiz else (ov.bottom, ov.top))
        if not blocked:
            return [(e, o)]
        free, x = [], lo
        for b0, b1 in sorted(blocked):
            if b0 > x:
                free.append((x, b0))
            x = max(x, b1)
        if x < hi:
            free.append((x, hi))
        out = []
        for f0, f1 in free:
            if f1 - f0 <= 0:
                continue
            if horiz:
                out.append((kdb.Edge(f0, e.p1.y, f1, e.p1.y), kdb.Edge(f0, o.p1.y, f1, o.p1.y)))
            else:
                out.append((kdb.Edge(e.p1.x, f0, e.p1.x, f1), kdb.Edge(o.p1.x, f0, o.p1.x, f1)))
        return out

    def _fill_facing(self, layer: str, idx: TileIndex, by_net: dict, all_layer: kdb.Region, smax: int,
                     facing: dict):
        """Facing pairs of the fill of one layer, all fill shapes in one pass (a pass per
        shape would redo the layer's booleans thousands of times): fill to the nets' shapes
        (those pairs are coupled once, from the net's side, whose tiles have the lower ids)
        and fill to other fill shapes (coupled: each shape is a node of its own)."""
        fill_all = kdb.Region()
        for net, reg in by_net.items():
            if net.startswith(FILL):
                fill_all += reg
        if fill_all.is_empty():
            return
        others = all_layer - fill_all
        pairs = fill_all.separation_check(others, smax, False, kdb.Metrics.Projection) \
            if not others.is_empty() else kdb.EdgePairs()
        for ep in pairs.each():
            for e, o in self._unshielded(idx, ep.first, ep.second):
                for t, L, s, u, h in self._split_pair(idx, FILL, e, o, ep.distance(), False):
                    facing[t.id].append((L, s, u, h))
        other_fill = lambda x, t: x.fill and x.net != t.net       # noqa: E731
        for ep in fill_all.space_check(smax, False, kdb.Metrics.Projection).each():
            for e0, o0 in self._unshielded(idx, ep.first, ep.second):
                for e, o in ((e0, o0), (o0, e0)):
                    for t, L, s, u, h in self._split_pair(idx, FILL, e, o, ep.distance(), False, other_fill):
                        facing[t.id].append((L, s, u, h))

    @staticmethod
    def _grp(x: Tile) -> str:
        """The group a tile's edges are searched with: its net, or FILL for any fill shape."""
        return FILL if x.fill else x.net

    def _split_pair(self, idx: TileIndex, net: str, e: kdb.Edge, o: kdb.Edge, dist: int, own: bool,
                    other=None):
        """Cut the facing part `e` of an edge pair into the tiles of `net` (a net, or FILL
        for the fill) it runs along: [(tile, length um, spacing um, facing tile of the other
        net or None)].  `other(x, t)` tells a facing tile x of tile t (default: any tile
        outside the group)."""
        out = []
        s = max(self.um(dist), 1e-3)
        horiz = e.dy() == 0
        other = other or (lambda x, t: self._grp(x) != net)
        if not horiz and e.dx() != 0:
            t = next((x for x in idx.query(e.bbox()) if self._grp(x) == net), None)
            if t is not None:
                out.append((t, self.um(e.length()), s, None, self._local_h(t.layer, e.bbox() + o.bbox())))
            return out
        lo_e, hi_e = sorted((e.p1.x, e.p2.x) if horiz else (e.p1.y, e.p2.y))
        line = e.p1.y if horiz else e.p1.x
        for t in idx.query(e.bbox()):
            if self._grp(t) != net:
                continue
            b = t.box
            if horiz and not (b.bottom == line or b.top == line):
                continue
            if not horiz and not (b.left == line or b.right == line):
                continue
            lo = max(lo_e, b.left if horiz else b.bottom)
            hi = min(hi_e, b.right if horiz else b.top)
            if hi <= lo:
                continue
            u = None
            if not own:
                mid = (lo + hi) // 2
                if o.dy() == 0 and horiz:
                    p = kdb.Point(mid, o.p1.y)
                elif o.dx() == 0 and not horiz:
                    p = kdb.Point(o.p1.x, mid)
                else:
                    p = kdb.Point((o.p1.x + o.p2.x) // 2, (o.p1.y + o.p2.y) // 2)
                cand = [x for x in idx.query(kdb.Box(p, p)) if other(x, t)]
                if not cand:   # projection point off the other edge: nearest point of it
                    cand = [x for x in idx.query(o.bbox()) if other(x, t)]
                u = cand[0] if cand else None
            if horiz:
                gap = kdb.Box(lo, min(line, o.p1.y), hi, max(line, o.p1.y))
            else:
                gap = kdb.Box(min(line, o.p1.x), lo, max(line, o.p1.x), hi)
            out.append((t, self.um(hi - lo), s, u, self._local_h(t.layer, gap)))
        return out

    def _local_h(self, layer: str, gap: kdb.Box) -> float:
        """Equivalent height of `layer` over what lies under a gap: the nearest lower layer
        covering half of it, else the substrate (the plane the lateral field closes on)."""
        area = gap.area()
        if area <= 0:
            return self.st.h_over(layer)
        for lower in self._below(layer):
            cov = 0
            for t in self.index[lower].query(gap):
                cov += (t.box & gap).area()
            if cov >= 0.5 * area:
                return self.st.h_over(layer, _plane(lower))
        return self.st.h_over(layer)

    def _tile_caps(self, t: Tile, net_reg: kdb.Region, facing: list, dbu2: float):
        st, layer, net = self.st, t.layer, t.net
        box = kdb.Region(t.box)
        # 1. area down
        for node, c in self._land(layer, net, box, lambda lo: st.area_cap(layer, lo) * t.box.area() * dbu2):
            self._cap(t.node, node, c, f"area:{layer}")
        # external edges of this tile (boundary of the net's merged shape)
        ext = kdb.Edges(t.box) & net_reg.edges()
        ext_len = sum(self.um(e.length()) for e in ext.each())
        if ext_len <= 0:
            return
        faced = list(facing)
        faced_len = sum(f[0] for f in faced)
        free_len = max(0.0, ext_len - faced_len)
        # shielding-weighted edge length: free edges count fully, faced ones by shield(s)
        eff_len = free_len + sum(L * st.shield(layer, s, h) for L, s, _, h in faced)
        eff_len = min(eff_len, ext_len)
        # 2. fringe down: strips outside each external edge, as wide as the height to the substrate
        reach = int(round(st.h_equiv(layer) / self.dbu))
        strips = kdb.Region()
        for e in ext.each():
            strips += self._strip(e, reach)
        strips -= net_reg
        if not strips.is_empty() and eff_len > 0:
            for node, c in self._land(layer, net, strips, lambda lo: st.fringe(layer, lo) * eff_len):
                self._cap(t.node, node, c, f"fringe:{layer}")
        # 3. fringe up to overhanging conductors of other nets
        for upper in self._above(layer):
            h_up = int(round(st.conductors[layer].er_around * st.eff(st.top(layer), st.bottom(upper)) / self.dbu))
            strips_up = kdb.Region()
            for e in ext.each():
                strips_up += self._strip(e, h_up)
            strips_up -= net_reg
            tot = strips_up.area()
            if tot <= 0:
                continue
            hit = False
            for o in self.index[upper].query(strips_up.bbox()):
                if o.net == net:
                    continue
                a = (strips_up & kdb.Region(o.box)).area()
                if a > 0:
                    hit = True
                    self._cap(t.node, o.node, st.fringe(layer, upper, up=True) * eff_len * a / tot, f"fringe_up:{layer}")
            if hit:
                break
        # 4. same-layer coupling (each pair once: from the tile with the lower id)
        for L, s, u, h in faced:
            if u is None or u.net == net or u.id < t.id:
                continue
            w = min(self.um(min(t.box.width(), t.box.height())), self.um(min(u.box.width(), u.box.height())))
            self._cap(t.node, u.node, st.coupling(layer, s, w, h) * L, f"coupling:{layer}", (s, L))

    @staticmethod
    def _strip(e: kdb.Edge, width: int) -> kdb.Region:
        """Box `width` wide outside edge e (outside = left of the edge: KLayout hulls run clockwise)."""
        dx, dy = e.dx(), e.dy()
        n = math.hypot(dx, dy)
        if n == 0:
            return kdb.Region()
        ox, oy = int(round(-dy / n * width)), int(round(dx / n * width))
        poly = kdb.Polygon([e.p1, e.p2, kdb.Point(e.p2.x + ox, e.p2.y + oy), kdb.Point(e.p1.x + ox, e.p1.y + oy)])
        return kdb.Region(poly)


# ---------------------------------------------------------------------------
# Reduction and SPICE
# ---------------------------------------------------------------------------
class _UF:
    def __init__(self, n):
        self.p = list(range(n))

    def find(self, a):
        while self.p[a] != a:
            self.p[a] = self.p[self.p[a]]
            a = self.p[a]
        return a

    def union(self, a, b, keep=None):
        ra, rb = self.find(a), self.find(b)
        if ra == rb:
            return
        if keep is not None and rb in keep and ra not in keep:
            ra, rb = rb, ra
        self.p[rb] = ra


@dataclass
class Reduced:
    node_name: dict[int, str]
    res: dict[tuple[int, int], float]
    caps: dict[tuple[int, int], float]
    cap_kind: dict[str, float]


def spice_path(net: str) -> str:
    """A flattened net name as ngspice names the node inside the subckt hierarchy: the
    schematic net 'e1.inb' (instance XE1, net inb) is 'xe1.inb', so `.nodeset v(xline.xe1.inb)`
    of a bench still finds it in the flat extracted cell."""
    parts = net.split(".")
    if len(parts) == 1:
        return re.sub(r"[^A-Za-z0-9_]", "_", net)
    inst = [p if p.lower().startswith("x") else "x" + p for p in parts[:-1]]
    return ".".join(re.sub(r"[^A-Za-z0-9_]", "_", p) for p in inst + parts[-1:])


def reduce(net: Network, pins: list[str], r_short: float, lumped: bool, c_min: float = 0.0,
           ref_nodes: dict[str, int] | None = None) -> Reduced:
    n = len(net.names)
    uf = _UF(n)
    pin_nodes = {net.pin_node[p] for p in pins if p in net.pin_node}
    for a, b, r in net.res:
        if lumped or r < r_short:
            uf.union(a, b, keep=pin_nodes)
    if lumped:
        # a net is one node even where its shapes are not linked by resistors
        first: dict = {}
        for i, name in enumerate(net.names):
            if name in first:
                uf.union(first[name], i, keep=pin_nodes)
            else:
                first[name] = i
    roots: dict[int, str] = {}
    for name, node in (ref_nodes or {}).items():
        if name not in pins:
            roots.setdefault(uf.find(node), spice_path(name))
    for p in pins:
        if p in net.pin_node:
            roots[uf.find(net.pin_node[p])] = p
    counter: dict = defaultdict(int)
    names: dict[int, str] = {}
    for i in range(n):
        r = uf.find(i)
        if r in roots:
            names[r] = roots[r]
        elif r not in names:
            base = spice_path(net.names[r])                      # e1.inb -> xe1.inb
            counter[base] += 1
            names[r] = f"{base}_n{counter[base]}"
    res: dict = defaultdict(float)
    for a, b, r in net.res:
        ra, rb = uf.find(a), uf.find(b)
        if ra == rb:
            continue
        key = (min(ra, rb), max(ra, rb))
        res[key] += 1.0 / r
    caps: dict = defaultdict(float)
    kinds: dict = defaultdict(float)
    floating = {uf.find(f) for f in net.floating}
    for (a, b, c), k in zip(net.caps, net.cap_kind):
        ra, rb = uf.find(a), uf.find(b)
        if ra == rb:
            continue
        caps[(min(ra, rb), max(ra, rb))] += c
        if ra not in floating and rb not in floating:
            kinds[k] += c
    if floating:
        direct = sum(v for (a, b), v in caps.items() if a not in floating and b not in floating)
        ground = uf.find(net.ground) if net.ground is not None else None
        caps = eliminate_floating(caps, floating, ground, FILL_C_FLOOR)
        kinds["fill:floating"] = sum(caps.values()) - direct
    caps = {k: v for k, v in caps.items() if v >= c_min}
    return Reduced({i: names[uf.find(i)] for i in range(n)}, {k: 1.0 / g for k, g in res.items()},
                   caps, dict(kinds))


FILL_OUTER_MAX = 4000        # nodes one group of fill may couple to (a dense 4000^2 result, 128 MB)
FILL_C_FLOOR = 1e-19         # F: couplings through fill below 0.1 aF go to ground (totals kept)


def eliminate_floating(caps: dict[tuple, float], floating: set, ground=None, c_floor: float = 0.0) -> dict[tuple, float]:
    """Capacitances between the other nodes once the floating nodes are gone: a floating
    conductor carries no net charge, so its potential is fixed by its neighbours and the
    exact reduction is the Schur complement of the capacitance (Maxwell) matrix over the
    floating nodes, C' = C_nn - C_nf C_ff^-1 C_fn; in couplings, c'_ij = c_ij + sum over
    f, g of c_if (C_ff^-1)_fg c_gj.  One floating node between two others gives the series
    combination c_1 c_2 / (c_1 + c_2 + its other caps); a floating node beside one other
    node adds nothing.  Solved per connected group of floating nodes (numpy).  A cap that
    is negative or not finite is an error naming its nodes.

    caps: {(a, b): C} with a != b (either order; the result has (min, max) keys).  With a
    `ground` node, a coupling the elimination adds below `c_floor` goes from each of its two
    nodes to ground instead (every node but ground keeps its total; the fill of a tile
    couples every net to every other by zF: 219 000 of its 277 000 caps were below 1 zF)."""
    import numpy as np
    out: dict = defaultdict(float)
    adj: dict = defaultdict(dict)                  # floating node -> {neighbour: C}
    for (a, b), c in caps.items():
        if not math.isfinite(c) or c < 0:
            raise PexError(f"capacitance {c!r} between nodes {a} and {b} is not a finite value >= 0")
        if a == b:
            raise PexError(f"capacitance from node {a} to itself")
        if a in floating or b in floating:
            for x, y in ((a, b), (b, a)):
                if x in floating:
                    adj[x][y] = adj[x].get(y, 0.0) + c
        else:
            out[(min(a, b), max(a, b))] += c
    seen: set = set()
    for start in adj:
        if start in seen:
            continue
        group, stack = [], [start]            # a connected group of floating nodes
        seen.add(start)
        while stack:
            f = stack.pop()
            group.append(f)
            for y in adj[f]:
                if y in floating and y not in seen:
                    seen.add(y)
                    stack.append(y)
        pos = {f: i for i, f in enumerate(group)}
        outer = sorted({y for f in group for y in adj[f] if y not in floating})
        if len(outer) < 2:
            continue                          # coupled to one node (or none): adds nothing
        if len(outer) > FILL_OUTER_MAX:
            raise PexError(f"a group of {len(group)} fill nodes couples to {len(outer)} nodes (> {FILL_OUTER_MAX}): "
                           f"extract lumped, or with fill='grounded'")
        opos = {y: j for j, y in enumerate(outer)}
        m = np.zeros((len(group), len(group)))
        b = np.zeros((len(group), len(outer)))
        for f in group:
            i = pos[f]
            for y, c in adj[f].items():
                m[i, i] += c
                if y in floating:
                    m[i, pos[y]] -= c
                else:
                    b[i, opos[y]] += c
        add = b.T @ np.linalg.solve(m, b)     # c_nf C_ff^-1 c_fn
        for j, y in enumerate(outer):
            for k in range(j + 1, len(outer)):
                c = float(add[j, k])
                if c <= 0:
                    continue
                z = outer[k]
                if ground is not None and c < c_floor and ground not in (y, z):
                    out[(min(y, ground), max(y, ground))] += c
                    out[(min(z, ground), max(z, ground))] += c
                else:
                    out[(y, z)] += c
    return dict(out)


def spice_text(cell: str, pins: list[str], geo: Geometry, net: Network, red: Reduced, header: str = "") -> str:
    uf_name = red.node_name
    lines = [f"* {cell}: post-layout netlist written by egret_taps.pex", f"* {header}".rstrip(),
             f".subckt {cell} {' '.join(pins)}"]
    used: set = set()
    for i_dev, d in enumerate(geo.devices):
        nodes = net.dev_nodes[i_dev]
        inst = d.name
        k = 1
        while inst.upper() in used:
            k += 1
            inst = f"{d.name}_{k}"
        used.add(inst.upper())
        root = {k: uf_name[v] for k, v in nodes.items()}
        p = d.params
        if set(root) >= {"D", "G", "S", "B"}:
            lines.append(f"X{inst} {root['D']} {root['G']} {root['S']} {root['B']} {d.model} "
                         f"w={p['W']:.6g}u l={p['L']:.6g}u as={p.get('AS', 0):.6g}p ad={p.get('AD', 0):.6g}p "
                         f"ps={p.get('PS', 0):.6g}u pd={p.get('PD', 0):.6g}u ng={d.fingers} m=1")
        else:   # passive kit device: terminals in the class's order, w and l (um)
            low = {k.lower(): v for k, v in p.items()}
            wl = " ".join(f"{k}={low[k]:.6g}u" for k in ("w", "l") if k in low and low[k])
            m = low.get("m", 1) or 1       # the kit LVS folds parallel equal devices (the hold array's 7 MIM units) into m
            wl += f" m={int(round(m))}" if round(m) != 1 else ""
            lines.append(f"X{inst} {' '.join(root.values())} {d.model} {wl}".rstrip())
    for i, ((a, b), r) in enumerate(sorted(red.res.items()), 1):
        lines.append(f"R{i} {uf_name[a]} {uf_name[b]} {r:.6g}")
    for i, ((a, b), c) in enumerate(sorted(red.caps.items()), 1):
        lines.append(f"C{i} {uf_name[a]} {uf_name[b]} {c:.6g}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# Per-net summary (total capacitance, resistance)
# ---------------------------------------------------------------------------
def cap_lines(text: str) -> list[tuple[str, str, float]]:
    """(node a, node b, C in F) of every C line (first token C...) of a SPICE text.  A C line
    with fewer than four fields or a value that is no number is an error naming the line:
    skipping it would drop that capacitance from every total without a trace."""
    out = []
    for i, ln in enumerate(text.splitlines(), 1):
        tok = ln.split()
        if not tok or tok[0][0] not in "Cc":
            continue
        if len(tok) < 4:
            raise PexError(f"capacitor line {i} has {len(tok)} fields, not 'C<name> <a> <b> <value>': {ln.strip()!r}")
        try:
            c = _num(tok[3])
        except ValueError:
            raise PexError(f"capacitor line {i}: value {tok[3]!r} is no number: {ln.strip()!r}") from None
        out.append((tok[1], tok[2], c))
    return out


def net_caps(text: str, ladders: bool = True) -> dict[str, float]:
    """Total capacitance per net (F) of a SPICE text with C lines: with `ladders`, node names
    are mapped to nets by stripping the `_n<k>` suffix of our RC ladders (not for Magic's
    lumped netlist, whose node names are the labels: `rep_n0` is a net).  A C line that does
    not parse is an error naming it (cap_lines)."""
    tot: dict = defaultdict(float)
    for x, y, c in cap_lines(text):
        a, b = ((re.sub(r"_n\d+$", "", n) if ladders else n) for n in (x, y))
        if a != b:
            tot[a] += c
            tot[b] += c
    return dict(tot)


def pair_caps(text: str, ladders: bool = True) -> dict[tuple[str, str], float]:
    """Capacitance per pair of nets (F), names sorted; C lines as net_caps reads them."""
    out: dict = defaultdict(float)
    for x, y, c in cap_lines(text):
        a, b = sorted((re.sub(r"_n\d+$", "", n) if ladders else n) for n in (x, y))
        if a != b:
            out[(a, b)] += c
    return dict(out)


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3}


def _num(s: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", s)
    if not m:
        raise ValueError(s)
    v = float(m.group(1))
    suf = m.group(2).lower()
    if suf.startswith("meg"):
        return v * 1e6
    return v * _SI.get(suf[:1], 1.0) if suf else v


# ---------------------------------------------------------------------------
# Driver
# ---------------------------------------------------------------------------
@dataclass
class Extraction:
    cell: str
    spice: Path
    text: str
    pins: list[str]
    net_c: dict[str, float]               # F, total per net (lumped view)
    devices: list[Device]
    n_res: int
    n_cap: int
    cap_by_kind: dict[str, float]
    seconds: float
    lvs_matched: bool
    unplaced_cuts: int
    summary: dict = field(default_factory=dict)
    geo: Geometry | None = None          # the net shapes the extraction ran on
    network: Network | None = None       # its R and C terms (kinds and coupling spacings)
    gds: Path | None = None              # the layout it read


def schematic_pins(cell: str, text: str) -> list[str]:
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise PexError(f"no .subckt {cell} in the schematic netlist")
    return [p for p in m.group(1).split() if "=" not in p]


def cell_gds(cell: str, out_dir: Path) -> Path:
    """Draw a project cell with its klayout.db builder (LAYOUT_BUILDERS) into out_dir."""
    spec = LAYOUT_BUILDERS.get(cell)
    if spec is None:
        raise PexError(f"no layout builder known for {cell}; pass gds=")
    import importlib
    mod, fn = spec.split(":")
    prim = getattr(importlib.import_module(mod), fn)()
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{cell}.gds"
    prim.layout.write(str(gds))
    return gds


def extract(cell: str, gds: Path | None = None, schematic: Path | None = None, opts: Options | None = None,
            out: Path | None = None, tag: str = "") -> Extraction:
    """Full flow for one cell: layout -> kit LVS -> geometry -> RC network -> build/pex/<cell>.spice."""
    from egret_taps import xschem
    from egret_taps.layout import checks
    t0 = time.time()
    opts = opts or Options()
    work = PEX_DIR / f"{cell}{tag}"
    gds = Path(gds) if gds else cell_gds(cell, work)
    schematic = Path(schematic) if schematic else xschem.netlist(cell, lvs=True)
    from egret_taps.layout.signoff import lvs_reference_file
    schematic = lvs_reference_file(schematic, work / f"{cell}_reference.cdl")
    pins = schematic_pins(cell, schematic.read_text())
    lvs = checks.run_lvs(gds, schematic, cell, run_dir=work / "lvs")
    if not lvs.matched:
        raise PexError(f"LVS of {cell} does not match ({lvs.reason}); extraction needs a clean LVS")
    lvsdb = next(iter(sorted((work / "lvs").glob("*.lvsdb"))))
    geo = geometry_from_lvsdb(lvsdb, gds, cell)
    missing = [p for p in pins if p not in geo.nets]
    if missing:
        raise PexError(f"pins {missing} of the schematic have no layout net")
    ex = Extractor(geo, opts)
    network = ex.build()
    no_pin = [p for p in pins if p not in network.pin_node]
    if no_pin:
        raise PexError(f"pins {no_pin} have no label on a routing tile")
    if not opts.caps:
        network.caps, network.cap_kind, network.cap_side = [], [], []
    red = reduce(network, pins, opts.r_short, opts.lumped, opts.c_min_f, ex.net_node)
    hdr = (f"coefficients: {PC.stack().source}; r_short={opts.r_short} ohm, max_tile={opts.max_tile_um} um, "
           f"lumped={opts.lumped}, fill={opts.fill}")
    text = spice_text(cell, pins, geo, network, red, hdr)
    out = Path(out) if out else PEX_DIR / f"{cell}{tag}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    res = Extraction(cell, out, text, pins, net_caps(text), geo.devices, len(red.res), len(red.caps),
                     red.cap_kind, time.time() - t0, lvs.matched, ex.unplaced_cuts, geo=geo, gds=gds,
                     network=network)
    res.summary = dict(cell=cell, net_c_fF={k: v * 1e15 for k, v in sorted(res.net_c.items())},
                       n_res=res.n_res, n_cap=res.n_cap, cap_by_kind_fF={k: v * 1e15 for k, v in red.cap_kind.items()},
                       seconds=round(res.seconds, 2), unplaced_cuts=ex.unplaced_cuts, islands=ex.islands,
                       fill=dict(mode=opts.fill, shapes=dict(ex.fill_count)),
                       devices=[dict(name=d.name, model=d.model, W=d.params.get("W"), L=d.params.get("L"), ng=d.fingers)
                                for d in geo.devices])
    (PEX_DIR / f"{cell}{tag}.json").write_text(json.dumps(res.summary, indent=1))
    return res


def extract_geometry(geo: Geometry, pins: list[str], opts: Options | None = None) -> tuple[str, Reduced, Network]:
    """Extraction of a Geometry that needs no LVS (test structures): SPICE text, network."""
    opts = opts or Options()
    ex = Extractor(geo, opts)
    network = ex.build()
    red = reduce(network, pins, opts.r_short, opts.lumped, opts.c_min_f, ex.net_node)
    return spice_text(geo.cell, pins, geo, network, red), red, network


@functools.lru_cache(maxsize=None)
def extraction(cell: str, r_short: float = Options.r_short, lumped: bool = False, caps: bool = True) -> Extraction:
    """The extraction of a project cell, once per process (benches and tests share it)."""
    tag = ("" if not lumped else "_lumped") + ("" if caps else "_nocap")
    return extract(cell, opts=Options(r_short=r_short, lumped=lumped, caps=caps), tag=tag)


def _cached_subckt(cell: str, r_short: float, lumped: bool, caps: bool) -> str:
    return extraction(cell, r_short, lumped, caps).text


def extracted_subckt(cell: str, r_short: float = Options.r_short, lumped: bool = False, caps: bool = True) -> str:
    """`.subckt <cell> <schematic pins> ... .ends` of the extracted netlist (same name and
    pins as the schematic's), extracting once per process."""
    text = _cached_subckt(cell, r_short, lumped, caps)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b[^\n]*\n?", text, re.S | re.M | re.I)
    return m.group(0)


TILE = "egret_tile"
# nets that join the tile's blocks -> the block pins whose own wiring that block's extraction
# already carries (the rest of the net's capacitance is the tile's routing: channel B, the
# multiplexer's and the end-of-line buffer's internal wiring)
TILE_NETS = {**{f"tap{k}": (("egret_line16", f"tap{k}"),) for k in range(17)},
             "t16b": (("egret_dll", "tap16"),),
             "lin": (("egret_line16", "in"), ("egret_dll", "lin"))}


@functools.lru_cache(maxsize=None)
def tile_wiring() -> dict[str, float]:
    """Capacitance (F) the tile's routing adds to each net joining its blocks: the tile's
    extracted net capacitance (lumped, layout built with its fill) minus what the blocks'
    own extractions (line, DLL) carry of it.  The post-layout benches put these on the
    nets where the pre-layout benches have their 2 fF wiring allowance, so a line or DLL
    bench with its block extracted sees the loads of the tile as built.  Written to
    build/pex/egret_tile_wiring.json (with the tile's totals)."""
    from egret_taps.layout import tile as T
    work = PEX_DIR / f"{TILE}_lumped"
    work.mkdir(parents=True, exist_ok=True)
    ref = work / f"{TILE}_ref.cdl"
    ref.write_text(T.tile_netlist())
    ex = extract(TILE, gds=cell_gds(TILE, work), schematic=ref, opts=Options(lumped=True), tag="_lumped")
    own = {cell: net_caps(_cached_subckt(cell, Options.r_short, True, True)) for cell in ("egret_line16", "egret_dll")}
    out, rows = {}, {}
    for net, parts in TILE_NETS.items():
        blocks = sum(own[cell][pin] for cell, pin in parts)
        out[net] = max(ex.net_c[net] - blocks, 0.0)
        rows[net] = dict(tile_fF=ex.net_c[net] * 1e15, blocks_fF=blocks * 1e15, routing_fF=out[net] * 1e15)
    (PEX_DIR / f"{TILE}_wiring.json").write_text(json.dumps(rows, indent=1))
    return out


def with_tile_wiring(deck_text: str, nets: tuple = ()) -> str:
    """A bench netlist whose taps carry the `{cwire}` allowance (`CWk tapk GND {cwire}`), with
    each tap's allowance replaced by the tile's routing of that tap (tile_wiring), and the
    tile's routing of `nets` (top-level nets of the deck, e.g. t16b, lin) added."""
    w = tile_wiring()
    n = 0

    def tap(m):
        nonlocal n
        n += 1
        return f"{m.group(1)} {w[m.group(2)]:.4g}"
    text = re.sub(r"^(CW\d+ (tap\d+) \S+) \{cwire\}", tap, deck_text, flags=re.M)
    if n != 17:
        raise PexError(f"expected 17 tap wiring allowances in the deck, found {n}")
    extra = [f"CTILE_{net} {net} 0 {w[net]:.4g}" for net in nets]
    if not extra:
        return text
    block = "\n".join(extra) + "\n"
    m = re.search(r"^\.(control|end)\b", text, re.M | re.I)
    return text[:m.start()] + block + text[m.start():] if m else text + block


def substitute(netlist_text: str, cell: str, subckt_text: str) -> str:
    """Replace the `.subckt <cell> ... .ends` block of any netlist text (a bench deck) by
    `subckt_text`; raises if the netlist has no such block or the pins differ."""
    pat = re.compile(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends\b[^\n]*\n?", re.S | re.M | re.I)
    m = pat.search(netlist_text)
    if not m:
        raise PexError(f"no .subckt {cell} in the netlist to substitute")
    old_pins = schematic_pins(cell, m.group(0))
    new_pins = schematic_pins(cell, subckt_text)
    if old_pins != new_pins:
        raise PexError(f"pins differ: schematic {old_pins}, extracted {new_pins}")
    if len(pat.findall(netlist_text)) != 1:
        raise PexError(f".subckt {cell} defined more than once")
    return pat.sub(lambda _m: subckt_text if subckt_text.endswith("\n") else subckt_text + "\n", netlist_text, count=1)


# ---------------------------------------------------------------------------
# Magic: the second extractor (kit tech ihp-sg13g2-extract.tech via the kit magicrc)
# ---------------------------------------------------------------------------
@dataclass
class MagicResult:
    spice: Path
    text: str
    net_c: dict[str, float]
    pair_c: dict[tuple[str, str], float]
    seconds: float


def magic_caps(gds: Path, cell: str, run_dir: Path | None = None) -> MagicResult:
    """Extract `cell` of `gds` with Magic and the kit's tech (read GDS, extract all,
    ext2spice with cthresh 0); per-net total capacitance and per-pair capacitance."""
    run_dir = Path(run_dir or PEX_DIR / "magic" / cell)
    run_dir.mkdir(parents=True, exist_ok=True)
    for f in run_dir.glob("*.ext"):
        f.unlink()
    out = run_dir / f"{cell}_magic.spice"
    if out.exists():
        out.unlink()
    script = run_dir / "extract.tcl"
    script.write_text(f"gds read {Path(gds).resolve()}\nload {cell}\nselect top cell\nextract path .\n"
                      f"extract all\next2spice cthresh 0\next2spice format ngspice\n"
                      f"ext2spice -o {out.name}\nquit -noprompt\n")
    rc = pdk.kit_file("libs.tech", "magic", "ihp-sg13g2.magicrc")
    t0 = time.time()
    proc = subprocess.run([tools.require(os.environ.get("MAGIC", "magic")), "-dnull", "-noconsole", "-rcfile", str(rc),
                           script.name], cwd=run_dir, env=pdk.sim_env(), capture_output=True, text=True,
                          timeout=600)
    (run_dir / "magic.log").write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    if not out.exists():
        raise PexError(f"Magic wrote no netlist (exit {proc.returncode}); see {run_dir}/magic.log")
    text = out.read_text()
    return MagicResult(out, text, net_caps(text, ladders=False), pair_caps(text, ladders=False), time.time() - t0)


# layers a net label may sit on, in order of preference (Magic reads texts on the metal
# text layers, and on the poly / diffusion drawing layers, as labels of what lies under them)
_LABEL_ON = [("Metal1", "metal1_text"), ("Metal2", "metal2_text"), ("Metal3", "metal3_text"),
             ("Metal4", "metal4_text"), ("Metal5", "metal5_text"), ("TopMetal1", "topmetal1_text"),
             ("TopMetal2", "topmetal2_text"), ("GatPoly", "gatpoly_drw"), (DIFF, "activ_drw")]


def magic_label_name(net: str) -> str:
    """The label a net gets on the copy Magic reads (Magic's node names keep it verbatim)."""
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def _flat_top(gds: Path, cell: str) -> tuple[kdb.Layout, kdb.Cell]:
    """`cell` of `gds` read and flattened (a copy for Magic); a missing cell is an error."""
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise PexError(f"{gds} has no cell {cell}")
    top.flatten(-1, True)
    return ly, top


def labelled_copy(gds: Path, cell: str, geo: Geometry, out: Path) -> dict[str, str]:
    """A flat copy of `cell` for Magic with every text removed and one label per LVS net
    (the extractor's net names) on a shape of that net: Magic's node names are then the LVS
    net names.  Returns label -> net.  A net with no shape to put a label on is an error."""
    ly, top = _flat_top(gds, cell)
    for li in ly.layer_indexes():
        texts = [sh for sh in top.shapes(li).each() if sh.is_text()]
        for sh in texts:
            top.shapes(li).erase(sh)
    labels: dict[str, str] = {}
    gates = kdb.Region()
    for g in geo.gates.values():
        gates += g
    for net, per in sorted(geo.nets.items()):
        spot = None
        for key, tl in _LABEL_ON:
            reg = per.get(key)
            if reg is None or reg.is_empty():
                continue
            if key == "GatPoly":
                reg = reg - gates            # a label on a gate would name the channel
            boxes = sorted(_rects(reg, 10 ** 9), key=lambda b: -min(b.width(), b.height()))
            if boxes:
                spot = (tl, boxes[0].center())
                break
        if spot is None:
            if net == geo.substrate_net or not per:
                continue
            raise PexError(f"net {net} of {cell} has no shape to put a label on")
        name = magic_label_name(net)
        if name in labels:
            raise PexError(f"nets {labels[name]} and {net} give the same Magic label {name}")
        labels[name] = net
        tl, p = spot
        top.shapes(ly.layer(*pdk.layer(tl))).insert(kdb.Text(name, kdb.Trans(p)))
    out.parent.mkdir(parents=True, exist_ok=True)
    for c in [c for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
        c.delete()
    ly.write(str(out))
    return labels


# ---------------------------------------------------------------------------
# Agreement with Magic, net by net, in classes with written tolerances
# ---------------------------------------------------------------------------
# Two terms Magic's kit tech computes differently, each settled by a third reference, are
# put into the expectation of Magic's figure (our terms translated with Magic's own
# coefficients); what remains must lie inside the tolerance of the net's class.
#  * Same-layer coupling: Magic's `defaultsidewall` fit C = cap / (s + offset) per um gives
#    1.7-1.8x the 2-D field solution (pex_coeffs.field2d_lines) at minimum spacing, ours is
#    within 10 % of it: each of our coupling terms is re-weighted by Magic's fit / our model
#    at its own spacing and layer.
#  * MOS gates: Magic's `allpoly` alias includes the fet types, so `defaultareacap allpoly
#    active` (87.4 aF/um^2, a field-oxide value) puts every gate's area between the gate net
#    and the well (n-well net) or substrate under it, on top of the device model's own gate
#    capacitance (PSP's intrinsic and overlap terms): a double count by Magic.  Added to the
#    expectation with Magic's coefficient.
# A net's class is its largest share of our capacitance: area (parallel plates), fringe
# (fringe down and up) or coupling (same layer).  Its tolerance is the largest tolerance of
# the classes holding at least a third of it (MAGIC_SHARE_MIN): the two extractors split a
# dense net's capacitance between its terms differently (Magic's sidewall shields its own
# fringe, ours its fringe by the neighbour's spacing), so a term that makes a good part of a
# net can move it by its class's tolerance.  Measured: the pump's cp.nuc (49 % fringe) at
# 0.78 of its expectation on the tile, cp.sbp (60 % coupling, 37 % fringe) at 0.84; a
# share-weighted tolerance failed one or the other.
MAGIC_CLASS_TOL = {
    # hand plate structures: ours equals the parallel-plate value to 1e-3, Magic is within
    # 3.2 % (40 um Metal1 plate) and 1 % (TopMetal1 over Metal5 with a MIM plate)
    "area": 0.10,
    # fringe per edge: the ITF-derived fringe and Magic's perimeter coefficient differ by up to
    # 25 % per layer (TopMetal2 +22 %, test_itf_agrees_with_magic_tech), and Magic shields the
    # fringe by its neighbours with its own rule (fringeshieldhalo)
    "fringe": 0.25,
    # coupling after the translation above: ours within 10 % of the field solution at 0.18,
    # 0.5 and 1.5 um; what remains is the shielding and the crossing / fringe partition
    "coupling": 0.15,
}
MAGIC_MIN_FF = 1.0          # nets compared: over 1 fF in either extraction


@dataclass
class NetAgreement:
    net: str                    # as the SPICE text names it
    ours_fF: float
    magic_fF: float
    expected_fF: float          # Magic's figure expected from our terms (sidewall, gate area)
    shares: dict                # our C by class: area, fringe, coupling (fractions)
    cls: str
    tol: float

    @property
    def ratio(self) -> float:
        """Magic's figure / the expectation."""
        return self.magic_fF / self.expected_fF if self.expected_fF > 0 else math.nan

    @property
    def passed(self) -> bool:
        r = self.ratio
        return math.isfinite(r) and abs(r - 1.0) <= self.tol


MAGIC_SHARE_MIN = 1.0 / 3.0     # a class holding this share of a net sets its tolerance


def net_tolerance(shares: dict) -> float:
    """A net's tolerance on Magic / expected: the largest tolerance among the classes that
    hold at least MAGIC_SHARE_MIN of our capacitance (shares by class, summing to 1; the
    largest share always qualifies).  Shares that do not sum to 1 are an error."""
    tot = sum(shares.get(k, 0.0) for k in MAGIC_CLASS_TOL)
    if not math.isclose(tot, 1.0, rel_tol=1e-6):
        raise PexError(f"class shares sum to {tot}, not 1: {shares}")
    return max(tol for k, tol in MAGIC_CLASS_TOL.items() if shares.get(k, 0.0) >= MAGIC_SHARE_MIN
               or k == net_class(shares))


def _net_key(geo: Geometry, pins: list[str], net: str) -> str:
    return net if net in pins else spice_path(net)


def magic_expectation(network: Network, geo: Geometry, pins: list[str],
                      mg: PC.MagicCaps | None = None) -> dict[str, dict]:
    """Per net (SPICE name): our total C, our C per class (area, fringe, coupling) and
    Magic's figure expected from our terms with Magic's sidewall fit and gate-area term (fF).
    A coupling layer or gate coefficient Magic's tech does not give is an error naming it."""
    mg = mg or PC.magic()
    st = PC.stack()
    per: dict = defaultdict(lambda: {"area": 0.0, "fringe": 0.0, "coupling": 0.0, "expected": 0.0, "gate": 0.0})
    pairs_o: dict = defaultdict(float)         # per pair of names, for a network with fill
    pairs_e: dict = defaultdict(float)
    for (a, b, c), kind, side in zip(network.caps, network.cap_kind, network.cap_side):
        na, nb = network.names[a], network.names[b]
        if na == nb:
            continue
        c_ff = c * 1e15
        term, layer = kind.split(":")
        if side is not None:
            s_um, length = side
            plane = PC.MAGIC_PLANE.get(layer)
            if plane not in mg.sidewall:
                raise PexError(f"Magic's extract tech gives no sidewall fit for {layer} (plane {plane})")
            cap, off = mg.sidewall[plane]
            exp = cap / (s_um + off) * length * 1e-3 if s_um + off > 0 else c_ff
            cls = "coupling"
        else:
            exp = c_ff
            cls = "area" if term == "area" else "fringe"
        for n in (na, nb):
            per[n][cls] += c_ff
            per[n]["expected"] += exp
        pairs_o[(min(na, nb), max(na, nb))] += c_ff
        pairs_e[(min(na, nb), max(na, nb))] += exp
    if "active" not in mg.areacap:
        raise PexError("Magic's extract tech gives no defaultareacap for allpoly (plane active)")
    k_gate = mg.areacap["active"] * 1e-3            # fF/um^2
    wells = {n: p[NWELL] for n, p in geo.nets.items() if NWELL in p}
    for net, g in geo.gates.items():
        for poly in g.each():
            r = kdb.Region(poly)
            well = next((w for w, wr in wells.items() if not (wr & r).is_empty()), geo.substrate_net)
            c_ff = r.area() * geo.dbu ** 2 * k_gate
            for n in (net, well):
                per[n]["expected"] += c_ff
                per[n]["gate"] += c_ff
            if net != well:
                pairs_e[(min(net, well), max(net, well))] += c_ff
    out = {}
    # with fill: both sums reduced over the fill nodes as reduce() does (eliminate_floating)
    floating = {network.names[i] for i in network.floating}
    reduced = (_reduced_totals(pairs_o, floating), _reduced_totals(pairs_e, floating)) if floating else None
    for n, v in per.items():
        tot = v["area"] + v["fringe"] + v["coupling"]
        key = _net_key(geo, pins, n)
        if reduced is not None:
            if n.startswith(FILL):
                continue
            out[key] = dict(ours_fF=reduced[0].get(n, 0.0), expected_fF=reduced[1].get(n, 0.0), gate_fF=v["gate"],
                            shares={k: (v[k] / tot if tot else 0.0) for k in ("area", "fringe", "coupling")})
            continue
        out[key] = dict(ours_fF=tot, expected_fF=v["expected"], gate_fF=v["gate"],
                        shares={k: (v[k] / tot if tot else 0.0) for k in ("area", "fringe", "coupling")})
    return out


def net_class(shares: dict) -> str:
    """The class of a net: its largest share of our capacitance (ties: area, fringe, coupling)."""
    return max(("area", "fringe", "coupling"), key=lambda k: shares.get(k, 0.0))


def compare_with_magic(ours: Extraction, run_dir: Path | None = None,
                       min_fF: float = MAGIC_MIN_FF) -> list[NetAgreement]:
    """Every LVS net over `min_fF` in either extraction: our lumped total, Magic's on a
    labelled flat copy of the same layout (labelled_copy), the expectation (magic_expectation)
    and the verdict of the net's class (MAGIC_CLASS_TOL).  A net over min_fF that Magic does
    not name is an error naming it."""
    if ours.geo is None or ours.gds is None or ours.network is None:
        raise PexError(f"the extraction of {ours.cell} carries no geometry / layout / network to compare")
    run_dir = Path(run_dir or PEX_DIR / "magic" / f"{ours.cell}_labelled")
    copy = run_dir / f"{ours.cell}.gds"
    labels = labelled_copy(ours.gds, ours.cell, ours.geo, copy)
    if ours.geo.fill:        # Magic's fill types shield and carry no capacitance: fill drawn instead
        m_net_c = magic_filled(copy, ours.cell, ours.geo, run_dir / "fill_drawn")
    else:
        m_net_c = magic_caps(copy, ours.cell, run_dir).net_c
    expect = magic_expectation(ours.network, ours.geo, ours.pins)
    rows = []
    for name, net in sorted(labels.items()):
        key = _net_key(ours.geo, ours.pins, net)
        c_o = ours.net_c.get(key, 0.0) * 1e15
        c_m = m_net_c.get(name)
        if c_m is None:
            if c_o > min_fF:
                raise PexError(f"Magic names no net {name} ({net}: {c_o:.2f} fF ours)")
            continue
        c_m *= 1e15
        if max(c_o, c_m) <= min_fF:
            continue
        e = expect.get(key)
        if e is None:
            raise PexError(f"no capacitance terms of our own for net {key}")
        if sum(e["shares"].values()) <= 0:
            raise PexError(f"net {key}: Magic {c_m:.2f} fF, none of our own")
        cls = net_class(e["shares"])
        rows.append(NetAgreement(key, c_o, c_m, e["expected_fF"], e["shares"], cls, net_tolerance(e["shares"])))
    return rows


def agreement_table(rows: list[NetAgreement]) -> str:
    """net | ours | Magic | expected | Magic/expected | class | tolerance | pass, worst first."""
    out = ["| net | ours [fF] | Magic [fF] | Magic expected from ours [fF] | Magic / expected | class | tolerance | pass |",
           "|---|---|---|---|---|---|---|---|"]
    for r in sorted(rows, key=lambda r: -abs(r.ratio - 1.0)):
        out.append(f"| {r.net} | {r.ours_fF:.2f} | {r.magic_fF:.2f} | {r.expected_fF:.2f} | {r.ratio:.3f} | "
                   f"{r.cls} | ±{r.tol:.0%} | {'pass' if r.passed else 'FAIL'} |")
    return "\n".join(out)


# ---------------------------------------------------------------------------
# Magic on a filled layout.  The kit's Magic tech reads the filler layers as its fill types
# (difffill, polyfill, m1fill .. m7fill), which lie on the conductor planes but belong to
# none of the aliases its capacitance rules name (allm1 = *m1,rm1,iprobe): every type of a
# plane between a wire and the substrate shields it (defaultareacap / defaultoverlap), yet
# no rule gives a capacitance to a fill type.  A wire over fill so loses its capacitance
# to the substrate and gains none to the fill, and fill beside or above a wire is not
# seen at all: on the filled tile the hold capacitor's Metal5 plate (vctrl), over Metal1-4
# fill nearly everywhere, came out with no substrate capacitance (129 fF without the fill).
# The workaround: Magic reads a copy whose fill is drawn metal (each shape a labelled node
# of its own, Activ fill - substrate silicon - left out) and its nodes are reduced as
# the extractor reduces fill (floating: eliminate_floating; GatPoly fill over Activ fill:
# the substrate).
# ---------------------------------------------------------------------------
MAGIC_FILL_PREFIX = "fill_"


def magic_fill_copy(gds: Path, cell: str, out: Path) -> dict[str, str]:
    """A flat copy of `cell` of `gds` in which every fill shape (kit *_filler layers) on a
    conductor is moved to that layer's drawing layer with a label of its own
    (fill_<layer>_<k>) and the Activ fill is removed.  Returns label -> 'floating', or
    'grounded' for GatPoly fill crossing Activ fill (as the extractor treats it).  A label
    of the layout that already starts with the prefix is an error naming it."""
    ly, top = _flat_top(gds, cell)
    for li in ly.layer_indexes():
        for sh in top.shapes(li).each():
            if sh.is_text() and sh.text.string.startswith(MAGIC_FILL_PREFIX):
                raise PexError(f"label {sh.text.string!r} of {cell} clashes with the fill labels ({MAGIC_FILL_PREFIX}*)")
    fill = fill_regions(ly, top)
    act = fill.get(DIFF, kdb.Region())
    out_labels: dict[str, str] = {}
    for lname, key in FILL_LAYERS.items():
        li = ly.find_layer(*pdk.layer(lname))
        if li is None:
            continue
        ly.clear_layer(li)
        if key == DIFF or key not in fill:
            continue
        drawn = ly.layer(*pdk.layer(lname.replace("_filler", "_drw")))
        text = ly.layer(*pdk.layer(_TEXT_OF.get(key, "gatpoly_drw")))
        for k, poly in enumerate(fill[key].each()):
            top.shapes(drawn).insert(poly)
            name = f"{MAGIC_FILL_PREFIX}{key.lower()}_{k}"
            spot = _rects(kdb.Region(poly), 10 ** 9)[0].center()
            top.shapes(text).insert(kdb.Text(name, kdb.Trans(spot)))
            grounded = key == "GatPoly" and not (kdb.Region(poly) & act).is_empty()
            out_labels[name] = "grounded" if grounded else "floating"
    for c in [c for c in ly.each_cell() if c.cell_index() != top.cell_index()]:
        c.delete()
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out_labels


def magic_filled_net_caps(mres: MagicResult, fill: dict[str, str], ground: str) -> dict[str, float]:
    """Magic's total capacitance per node (F) with its fill nodes treated as the extractor
    treats fill: 'grounded' ones merged into `ground`, 'floating' ones eliminated."""
    caps: dict = defaultdict(float)
    for (a, b), c in mres.pair_c.items():
        a, b = (ground if fill.get(x) == "grounded" else x for x in (a, b))
        if a != b:
            caps[(min(a, b), max(a, b))] += c
    red = eliminate_floating(dict(caps), {n for n, t in fill.items() if t == "floating"})
    tot: dict = defaultdict(float)
    for (a, b), c in red.items():
        tot[a] += c
        tot[b] += c
    return dict(tot)


def magic_filled(copy: Path, cell: str, geo: Geometry, run_dir: Path) -> dict[str, float]:
    """Magic's total C per node (F) of the labelled flat `copy` of a layout with fill: Magic
    reads it with the fill drawn (magic_fill_copy) and its fill nodes are reduced as ours
    (magic_filled_net_caps; ground is Magic's node of our substrate net, else its sub!)."""
    drawn = run_dir / f"{cell}.gds"
    fill = magic_fill_copy(copy, cell, drawn)
    m = magic_caps(drawn, cell, run_dir)
    nodes = {n for pair in m.pair_c for n in pair}
    sub = magic_label_name(geo.substrate_net)
    return magic_filled_net_caps(m, fill, sub if sub in nodes else "sub")


def _reduced_totals(pairs: dict, floating: set) -> dict[str, float]:
    """Total per node name of per-pair capacitances once the floating nodes are eliminated."""
    tot: dict = defaultdict(float)
    for (a, b), c in eliminate_floating(dict(pairs), floating).items():
        tot[a] += c
        tot[b] += c
    return dict(tot)


# ---------------------------------------------------------------------------
# The tile against Magic, net by net (make signoff: egret_taps.layout.signoff)
# ---------------------------------------------------------------------------
def compare_tile_with_magic(out: Path | None = None, echo: bool = True, ex: Extraction | None = None) -> dict:
    """The tile (egret_tile as built, with its fill; LVS reference tile.tile_netlist())
    extracted lumped and compared net by net with Magic (compare_with_magic: the fill drawn
    for Magic and reduced as ours, the expectation of Magic's figure from our terms, the
    class tolerances).  Magic on the copy with its own fill types is kept beside it (the
    artefact).  Writes build/pex/egret_tile_magic_compare.json and prints the table (every
    net over MAGIC_MIN_FF); returns rows and a summary whose `pass` is every net's verdict.
    `ex`: an extraction of the tile already made (lumped, with geometry, network, layout)."""
    from egret_taps.layout import tile as T
    t0 = time.time()
    work = PEX_DIR / f"{TILE}_magic_compare"
    work.mkdir(parents=True, exist_ok=True)
    if ex is None:
        ref = work / f"{TILE}_ref.cdl"
        ref.write_text(T.tile_netlist())
        ex = extract(TILE, gds=cell_gds(TILE, work), schematic=ref, opts=Options(lumped=True), tag="_magic_compare")
    t1 = time.time()
    rows = compare_with_magic(ex, work / "magic")
    types = magic_caps(work / "magic" / f"{TILE}.gds", TILE, work / "magic_fill_types").net_c
    t2 = time.time()
    ratios = sorted(r.ratio for r in rows if math.isfinite(r.ratio))
    failed = sorted((r for r in rows if not r.passed), key=lambda r: -abs(r.ratio - 1.0))
    by_cls = {}
    for c in MAGIC_CLASS_TOL:
        rs = sorted(r.ratio for r in rows if r.cls == c)
        if rs:
            by_cls[c] = dict(nets=len(rs), median=rs[len(rs) // 2], low=rs[0], high=rs[-1],
                             failed=sum(1 for r in rows if r.cls == c and not r.passed))
    summary = dict(cell=TILE, judged=len(rows), failed=[r.net for r in failed],
                   median_ratio=ratios[len(ratios) // 2] if ratios else math.nan, classes=by_cls,
                   tolerances=MAGIC_CLASS_TOL, min_fF=MAGIC_MIN_FF, fill=ex.summary.get("fill"),
                   seconds=dict(extraction=round(t1 - t0, 1), magic=round(t2 - t1, 1)))
    summary["pass"] = not failed
    labels = {_net_key(ex.geo, ex.pins, n): magic_label_name(n) for n in ex.geo.nets}
    data = [dict(net=r.net, ours_fF=r.ours_fF, magic_fF=r.magic_fF, expected_fF=r.expected_fF, ratio=r.ratio,
                 cls=r.cls, tol=r.tol, passed=r.passed, shares=r.shares,
                 magic_fill_types_fF=types.get(labels.get(r.net, ""), math.nan) * 1e15) for r in rows]
    res = dict(summary=summary, rows=data)
    out = Path(out or PEX_DIR / f"{TILE}_magic_compare.json")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1))
    if echo:
        print(agreement_table(rows))
        print(f"\n{len(rows)} nets over {MAGIC_MIN_FF:g} fF, Magic / expected median {summary['median_ratio']:.3f}; "
              + ", ".join(f"{c} {v['nets']} nets {v['low']:.3f}-{v['high']:.3f}" for c, v in by_cls.items())
              + f": {'PASS' if summary['pass'] else 'FAIL ' + ', '.join(summary['failed'][:12])}")
    return res


def magic_subckt(mres: MagicResult, cell: str, pins: list[str]) -> str:
    """Magic's flat netlist wrapped as `.subckt <cell> <pins>` (its pin nets carry the label
    names), for re-simulating with the second extractor's parasitics."""
    body = [ln for ln in mres.text.splitlines()
            if ln.strip() and not ln.startswith("*") and not ln.lower().startswith((".subckt", ".ends", ".end"))]
    body = [re.sub(r"\s*\$.*$", "", ln) for ln in body]
    return f".subckt {cell} {' '.join(pins)}\n" + "\n".join(body) + f"\n.ends {cell}\n"


# ---------------------------------------------------------------------------
# Test structures (for the hand-computed checks)
# ---------------------------------------------------------------------------
def structure_gds(name: str, shapes: list[tuple[str, tuple[float, float, float, float], str | None]],
                  out_dir: Path | None = None) -> Path:
    """A GDS with boxes (kit layer name, (x0, y0, x1, y1) um, label or None): labels go on the
    layer's text layer at the box centre and name the net."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    for lname, (x0, y0, x1, y1), label in shapes:
        li = ly.layer(*pdk.layer(lname))
        b = kdb.DBox(x0, y0, x1, y1)
        top.shapes(li).insert(b)
        if label:
            key = _DRAWN[lname]
            tl = ly.layer(*pdk.layer(_TEXT_OF[key]))
            top.shapes(tl).insert(kdb.DText(label, kdb.DTrans(b.center().x, b.center().y)))
    out_dir = Path(out_dir or PEX_DIR / "structures")
    out_dir.mkdir(parents=True, exist_ok=True)
    gds = out_dir / f"{name}.gds"
    ly.write(str(gds))
    return gds


def mim_plate_structure(name: str, side: float, mim: float = 6.0, margin: float = 8.0,
                        out_dir: Path | None = None) -> tuple[Path, Path]:
    """TopMetal1 plate `a` (side x side um) over a larger Metal5 plate `b` (`margin` um wider
    on every side), a cap_cmim of mim x mim um (the project's own primitive) between them at
    (2, 2): the device that keeps the two nets in the kit LVS's netlist, and a plate that
    shields its part of the TopMetal1 from the Metal5.  Returns (GDS, LVS reference)."""
    from egret_taps.layout import primitives as P
    ly = P.new_layout()
    top = ly.create_cell(name)
    cap = P.cap_cmim(mim, mim, pins=False, layout=ly)
    top.insert(kdb.CellInstArray(cap.cell.cell_index(), kdb.Trans(kdb.Point(P.du(2.0), P.du(2.0)))))
    for lname, box, label in (("metal5_drw", (-margin, -margin, side + margin, side + margin), "b"),
                              ("topmetal1_drw", (0.0, 0.0, side, side), "a")):
        b = kdb.DBox(*box)
        top.shapes(ly.layer(*pdk.layer(lname))).insert(b)
        tl = ly.layer(*pdk.layer(_TEXT_OF[_DRAWN[lname]]))
        top.shapes(tl).insert(kdb.DText(label, kdb.DTrans(b.right - 1.0, b.top - 1.0)))
    out_dir = Path(out_dir or PEX_DIR / "structures")
    out_dir.mkdir(parents=True, exist_ok=True)
    gds, ref = out_dir / f"{name}.gds", out_dir / f"{name}.cdl"
    ly.write(str(gds))
    ref.write_text(f".subckt {name} a b\nCX1 a b cap_cmim w={mim:g}e-6 l={mim:g}e-6 m=1\n.ends {name}\n")
    return gds, ref


# ---------------------------------------------------------------------------
# Study: the numbers of docs/pex.md (python -m egret_taps.pex [--line])
# ---------------------------------------------------------------------------
def _only_caps_on(sub: str, net: str) -> str:
    out = []
    for ln in sub.splitlines():
        t = ln.split()
        if t and t[0].upper().startswith("C") and net not in {re.sub(r"_n\d+$", "", x) for x in t[1:3]}:
            continue
        out.append(ln)
    return "\n".join(out) + "\n"


def study(line: bool = False) -> dict:
    """Element: Magic agreement, delay/energy at typical for the schematic, devices only,
    devices + C, devices + RC and Magic's netlist, and with the C of one net at a time;
    optionally the line's lock at typical.  Printed as markdown, kept in build/pex/study.json."""
    from egret_taps import xschem
    from egret_taps.benches import pex_element as PE
    cell = "egret_element"
    ex = extract(cell)
    rows = compare_with_magic(ex, min_fF=0.0)
    m = magic_caps(ex.spice.parent / cell / f"{cell}.gds", cell)
    out: dict = {"magic": {r.net: dict(ours_fF=r.ours_fF, magic_fF=r.magic_fF, expected_fF=r.expected_fF,
                                       cls=r.cls, passed=r.passed) for r in rows}, "summary": ex.summary}
    print(agreement_table(rows))
    lumped = extracted_subckt(cell, lumped=True)
    variants = {"schematic (xschem, model AS/AD)": xschem.element_subckt(),
                "devices only (kit LVS W/L/AS/AD/PS/PD)": extracted_subckt(cell, lumped=True, caps=False),
                "devices + C (lumped)": lumped,
                "devices + RC (ladders)": extracted_subckt(cell),
                "Magic netlist (devices + C)": magic_subckt(m, cell, ex.pins)}
    for net in ("in", "inb", "out", "x", "vctrl"):
        variants[f"devices + C of `{net}` only"] = _only_caps_on(lumped, net)
    c = [pdk.TYPICAL]
    rows = {}
    print("\n| netlist | rising delay at Vctrl=0 [ps] | at VDD [ps] | falling [ps] | energy rising / falling edge [fJ] |"
          "\n|---|---|---|---|---|")
    for i, (k, sub) in enumerate(variants.items()):
        cur = PE.run_delay(c, True, sub, group=f"pex_study_d{i}")["typical"]["summary"]
        en = PE.run_energy(c, sub, group=f"pex_study_e{i}")["typical"]
        rows[k] = dict(rise0_ps=cur["rise_at_0_ps"], rise_vdd_ps=cur["rise_at_vdd_ps"], fall_ps=cur["fall_mean_ps"],
                       energy_rise_fj=en["rise_worst_fj"], energy_fall_fj=en["fall_worst_fj"])
        print(f"| {k} | {cur['rise_at_0_ps']:.1f} | {cur['rise_at_vdd_ps']:.1f} | {cur['fall_mean_ps']:.1f} | "
              f"{en['rise_worst_fj']:.2f} / {en['fall_worst_fj']:.2f} |")
    out["variants"] = rows
    if line:
        from egret_taps.benches import line_taps, pex_line
        pre = line_taps.run(c, group="pex_study_line_pre")
        post = pex_line.run_taps(c, group="pex_study_line_post")
        out["line"] = {"schematic": pre["typical"], "extracted": post["typical"]}
        print("\nline, schematic:\n" + line_taps.summary_table(pre) + "\nline, extracted:\n" + line_taps.summary_table(post))
    PEX_DIR.mkdir(parents=True, exist_ok=True)
    (PEX_DIR / "study.json").write_text(json.dumps(out, indent=1, default=str))
    return out


if __name__ == "__main__":
    import sys
    if "--tile-magic" in sys.argv:          # the sign-off's tile comparison on its own
        sys.exit(0 if compare_tile_with_magic()["summary"]["pass"] else 1)
    study(line="--line" in sys.argv)
