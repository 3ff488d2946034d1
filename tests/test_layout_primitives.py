"""Every layout primitive DRC-clean (kit deck, no density) and LVS-clean against a CDL.

One GDS holds a wrapper cell per case (``t_<primitive>``: the primitive plus what its LVS
needs, e.g. a substrate tie) placed in one array top cell, so a single DRC run covers the
whole grid; DRC markers are attributed to a case by the cell they are reported in.  The
LVS runs are one per wrapper cell, in parallel.  The array also holds a deliberately
broken cell (a second gate too close to a finger) that must give Gat.b errors, and one
LVS case is run against a CDL with the wrong W, which must not match.

Run folders: build/drc/prim_array, build/lvs/t_*; the GDS: build/layout/prim_array.gds.
"""
from __future__ import annotations

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import klayout.db as kdb
import pytest

from egret_taps import pdk, tools
from egret_taps.layout import checks as C
from egret_taps.layout import primitives as P
from egret_taps.layout.rules import R, rules, deck_rules, json_rules

OUT = pdk.BUILD / "layout"
GDS = OUT / "prim_array.gds"
TOP = "prim_array"
BAD = "bad_gate_space"
BAD_CELLS = {BAD, "nmos_w0p5_l0p13_nf2_tap_np"}   # the broken cell and the nmos only it uses


@dataclass
class Case:
    name: str                      # wrapper cell name
    pins: list[str]
    devices: list                  # CDL devices (checks.MosDev/ResDev/CapDev)
    cells: set[str] = field(default_factory=set)   # cells whose DRC markers belong to this case
    expect: list[dict] = field(default_factory=list)  # extracted device params to check
    lvs: bool = True


MOS_GRID = [(w, l, nf) for w in (0.15, 0.5, 2.0) for l in (0.13, 0.5) for nf in (1, 2)]
CMIM_GRID = [(1.2, 1.2), (5.0, 3.0)]
RPPD_GRID = [(0.5, 1.0), (1.0, 4.0)]
VIA_GRID = [(0.5, 0.5, 1, 3), (1.0, 2.0, 1, 5)]


def _wrapper(ly, name):
    return ly.create_cell(name)


def build() -> list[Case]:
    ly = P.new_layout()
    top = ly.create_cell(TOP)
    cases: list[Case] = []

    def add(case: Case, cell, prims):
        case.cells = {cell.name} | {p.name for p in prims}
        cases.append(case)

    # MOS grid: nmos and pmos with their own body tie
    for kind, fn, model in (("n", P.nmos, P.NMOS), ("p", P.pmos, P.PMOS)):
        for w, l, nf in MOS_GRID:
            m = fn(w, l, nf, tap=True, layout=ly)
            wc = _wrapper(ly, "t_" + m.name)
            m.place(wc)
            add(Case(wc.name, ["D", "G", "S", "B"], [C.MosDev("D", "G", "S", "B", model, w, l, nf)],
                     expect=[dict(model=model, W=w * nf, L=l)]), wc, [m])
    # nmos without tap + a separate ptap in the wrapper
    for w, l, nf in [(0.5, 0.13, 1), (1.0, 0.2, 3)]:
        m = P.nmos(w, l, nf, layout=ly)
        t = P.ptap(1.0, 0.3, layout=ly)
        wc = _wrapper(ly, "t_" + m.name)
        m.place(wc)
        x0, y0, x1, y1 = m.bbox_um()
        t.place(wc, x0, y0 - 1.0)
        add(Case(wc.name, ["D", "G", "S", "B"], [C.MosDev("D", "G", "S", "B", P.NMOS, w, l, nf)],
                 expect=[dict(model=P.NMOS, W=w * nf, L=l)]), wc, [m, t])
    # cmim
    for w, l in CMIM_GRID:
        c = P.cap_cmim(w, l, layout=ly)
        wc = _wrapper(ly, "t_" + c.name)
        c.place(wc)
        add(Case(wc.name, ["PLUS", "MINUS"], [C.CapDev("PLUS", "MINUS", w, l)],
                 expect=[dict(model="cap_cmim", w=w, l=l)]), wc, [c])
    # rppd + substrate tie named SUB
    for w, l in RPPD_GRID:
        r = P.rppd(w, l, layout=ly)
        t = P.ptap(1.0, 0.3, name="SUB", layout=ly)
        wc = _wrapper(ly, "t_" + r.name)
        r.place(wc)
        x0, y0, x1, y1 = r.bbox_um()
        t.place(wc, x1 + 1.0, y0)
        add(Case(wc.name, ["PLUS", "MINUS", "SUB"], [C.ResDev("PLUS", "MINUS", "SUB", w, l)],
                 expect=[dict(model="rppd", w=w, l=l)]), wc, [r, t])
    # taps and rings alone have no device: the kit LVS purges a device-free circuit, so they
    # are DRC cases only; their connectivity is LVS-checked where they tie a device's body
    # (ptap in t_nmos_*, ntap inside pmos(tap=True), p ring in t_ring_nmos_*).
    simple = [P.ptap(0.3, 0.3, layout=ly), P.ptap(2.0, 0.5, layout=ly), P.ntap(0.3, 0.3, layout=ly),
              P.ntap(2.0, 0.5, layout=ly), P.guard_ring(3.0, 2.0, layout=ly),
              P.guard_ring(3.0, 2.0, nwell=True, layout=ly)]
    for s in simple:
        wc = _wrapper(ly, "t_" + s.name)
        s.place(wc)
        add(Case(wc.name, list(s.ports), [], lvs=False), wc, [s])
    # via stacks: an nmos drain taken up through the stack, named only on the top metal
    for (vw, vh, b, t) in VIA_GRID:
        m = P.nmos(0.5, 0.13, 1, tap=True, pins=False, layout=ly)
        v = P.via_stack(vw, vh, b, t, layout=ly)
        wc = _wrapper(ly, "t_" + v.name)
        mp = m.place(wc)
        d = mp["D"].box
        vp = v.place(wc, P.um(d.left), P.um(d.bottom))
        for name, port in (("G", mp["G"]), ("S", mp["S"]), ("B", mp["B"]), ("D", vp["T"])):
            text_l = port.layer.replace("_drw", "_text")
            wc.shapes(ly.layer(*P.layer(port.layer.replace("_drw", "_pin")))).insert(port.box)
            wc.shapes(ly.layer(*P.layer(text_l))).insert(kdb.Text(name, kdb.Trans(port.box.center())))
        add(Case(wc.name, ["D", "G", "S", "B"], [C.MosDev("D", "G", "S", "B", P.NMOS, 0.5, 0.13, 1)],
                 expect=[dict(model=P.NMOS, W=0.5, L=0.13)]), wc, [m, v])
    # nmos inside a p+ guard ring, pmos inside an n-well ring (ring = body tie)
    m = P.nmos(1.0, 0.13, 2, layout=ly)
    x0, y0, x1, y1 = m.bbox_um()
    g = P.guard_ring(round(x1 - x0, 3), round(y1 - y0, 3), layout=ly)
    wc = _wrapper(ly, "t_ring_" + m.name)
    g.place(wc)
    m.place(wc, -x0, -y0)
    add(Case(wc.name, ["D", "G", "S", "B"], [C.MosDev("D", "G", "S", "B", P.NMOS, 1.0, 0.13, 2)],
             expect=[dict(model=P.NMOS, W=2.0, L=0.13)]), wc, [m, g])

    # placement at min_offset: two nmos side by side, two pmos (one well net), and an
    # inverter-like pmos-above-nmos stack (DRC only: duplicate pin names)
    for name, a, b, d in (("t_pair_nn", P.nmos(1.0, 0.13, 2, tap=True, layout=ly), P.nmos(0.5, 0.5, 1, tap=True, layout=ly), "x"),
                          ("t_pair_pp", P.pmos(1.0, 0.13, 2, tap=True, layout=ly), P.pmos(2.0, 0.13, 1, tap=True, layout=ly), "x"),
                          ("t_pair_np", P.nmos(0.5, 0.13, 1, tap=True, layout=ly), P.pmos(1.0, 0.13, 1, tap=True, layout=ly), "y")):
        wc = _wrapper(ly, name)
        a.place(wc)
        off = P.min_offset(a, b, d)
        b.place(wc, off if d == "x" else 0.0, off if d == "y" else 0.0)
        add(Case(wc.name, [], [], lvs=False), wc, [a, b])

    # array placement: rows of up to 8 wrappers, pitch from the largest bbox + margin
    gap = 4.0
    x = y = 0.0
    row_h = 0.0
    for i, case in enumerate(cases):
        cell = ly.cell(case.name)
        b = cell.bbox()
        w_um, h_um = P.um(b.width()), P.um(b.height())
        if i and i % 8 == 0:
            x, y = 0.0, y + row_h + gap
            row_h = 0.0
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(P.du(x - P.um(b.left)), P.du(y - P.um(b.bottom)))))
        x += w_um + gap
        row_h = max(row_h, h_um)
    # deliberately broken cell: an extra poly finger Gat.b too close to a gate of an nmos
    bad = ly.create_cell(BAD)
    m = P.nmos(0.5, 0.13, 2, tap=True, pins=False, layout=ly)
    m.place(bad)
    gx = P.du(0.34) + P.du(0.13) + P.du(R.gat_b) - P.du(0.06)   # 0.06 µm short of Gat.b
    bad.shapes(ly.layer(*P.layer("gatpoly_drw"))).insert(kdb.Box(gx, -P.du(0.18), gx + P.du(0.13), P.du(0.5 + 0.18)))
    top.insert(kdb.CellInstArray(bad.cell_index(), kdb.Trans(0, P.du(y + row_h + gap))))
    OUT.mkdir(parents=True, exist_ok=True)
    ly.write(str(GDS))
    for case in cases:
        C.write_cdl(OUT / f"{case.name}.cdl", case.name, case.pins, case.devices)
    return cases


@pytest.fixture(scope="module", autouse=True)
def tools_and_kit():
    """The kit's DRC/LVS scripts run the klayout binary; a missing tool or kit is an error
    naming it (tools.ToolMissing, pdk.KitMissing), never a skip."""
    tools.require("klayout")
    pdk.kit()


@pytest.fixture(scope="module")
def built():
    return {c.name: c for c in build()}


@pytest.fixture(scope="module")
def drc(built):
    res = C.run_drc(GDS, TOP, pdk.BUILD / "drc" / TOP)
    print(res.summary())
    return res


@pytest.fixture(scope="module")
def lvs(built):
    workers = int(os.environ.get("EGRET_WORKERS") or os.cpu_count() or 1)

    def one(name):
        return name, C.run_lvs(GDS, OUT / f"{name}.cdl", name)

    with ThreadPoolExecutor(max_workers=workers) as ex:
        return dict(ex.map(one, [n for n, c in built.items() if c.lvs]))


def _names():
    names = []
    for kind in ("n", "p"):
        for w, l, nf in MOS_GRID:
            names.append(f"t_{kind}mos_w{P._tag(w)}_l{P._tag(l)}_nf{nf}_tap")
    for w, l, nf in [(0.5, 0.13, 1), (1.0, 0.2, 3)]:
        names.append(f"t_nmos_w{P._tag(w)}_l{P._tag(l)}_nf{nf}")
    for w, l in CMIM_GRID:
        names.append(f"t_cmim_w{P._tag(w)}_l{P._tag(l)}")
    for w, l in RPPD_GRID:
        names.append(f"t_rppd_w{P._tag(w)}_l{P._tag(l)}")
    names += ["t_ptap_w0p3_l0p3", "t_ptap_w2_l0p5", "t_ntap_w0p3_l0p3", "t_ntap_w2_l0p5",
              "t_ringp_w3_h2_r0p3", "t_ringn_w3_h2_r0p3", "t_pair_nn", "t_pair_pp", "t_pair_np"]
    names += [f"t_via{b}{t}_w{P._tag(w)}_h{P._tag(h)}" for w, h, b, t in VIA_GRID]
    names += ["t_ring_nmos_w1_l0p13_nf2"]
    return names


def test_case_names_match_build(built):
    assert sorted(built) == sorted(_names())


# ---------------------------------------------------------------------------
# rules
# ---------------------------------------------------------------------------
def test_rules_from_kit():
    r = rules()
    js, deck = json_rules(), deck_rules()
    # the rules the generators use (read from the kit's JSON) are the deck's own message
    # text wherever the deck carries the value (Cnt.f, Gat.c, M1.d, pSD.*, NW.*, MIM.* ...)
    used = [k for k in deck if hasattr(r, k.replace(".", "_").lower())]
    assert len(used) >= 30 and {"Cnt.f", "M1.d", "Gat.c"} <= set(used), used
    for k in used:
        assert r[k] == pytest.approx(deck[k]), k
    assert r.grid == pytest.approx(0.005)
    # the JSON the DRC loads and the deck's message text agree on every rule both have
    both = [k for k in deck if k.replace(".", "_") in js and not k.startswith(("AFil", "GFil"))]
    assert len(both) > 30
    for k in both:
        assert js[k.replace(".", "_")] == pytest.approx(deck[k]), k


def _stream_map() -> dict[tuple[str, str], tuple[int, int]]:
    """(layer, first purpose of its row) -> (GDS layer, datatype) from the kit's stream map
    (sg13g2.map: e.g. 'Metal1 NET,SPNET,PIN,... 8 0', 'Metal1 PIN,LEFPIN 8 2',
    'NAME Metal1/PIN 8 25'), a file independent of the DRC deck's layers_def.drc that
    pdk.layer() parses."""
    out = {}
    for line in pdk.kit_file("libs.tech", "klayout", "tech", "sg13g2.map").read_text().splitlines():
        tok = line.split()
        if len(tok) == 4 and not line.startswith("#") and tok[2].isdigit() and tok[3].isdigit():
            out[(tok[0], tok[1].split(",")[0])] = (int(tok[2]), int(tok[3]))
    return out


def test_layer_numbers_from_kit():
    """The layer numbers the generators draw on (pdk.layer, from layers_def.drc) are the
    kit's stream map's: drawing, pin and label layers of every routing metal."""
    smap = _stream_map()
    for key, name in [(f"metal{k}", f"Metal{k}") for k in range(1, 6)] + [("topmetal1", "TopMetal1")]:
        assert P.layer(f"{key}_drw") == smap[(name, "NET")], key
        assert P.layer(f"{key}_pin") == smap[(name, "PIN")] != smap[(name, "NET")], key
        assert P.layer(f"{key}_text") == smap[("NAME", f"{name}/PIN")], key


def test_off_grid_and_too_small_rejected():
    with pytest.raises(ValueError):
        P.nmos(0.5, 0.132)
    with pytest.raises(ValueError):
        P.nmos(0.1, 0.13)
    with pytest.raises(ValueError):
        P.cap_cmim(1.0, 5.0)
    with pytest.raises(ValueError):
        P.rppd(0.4, 2.0)


def test_all_on_grid(built):
    ly = kdb.Layout()
    ly.read(str(GDS))
    g = P.du(R.grid)
    for li in ly.layer_indexes():
        for cell in ly.each_cell():
            for sh in cell.shapes(li).each():
                if sh.is_text():
                    continue
                for pt in sh.polygon.each_point_hull():
                    assert pt.x % g == 0 and pt.y % g == 0, (cell.name, sh)


# ---------------------------------------------------------------------------
# DRC
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", _names())
def test_drc_clean(built, drc, name):
    cells = built[name].cells
    errs = {rule_: [m for m in marks if m[0] in cells] for rule_, marks in drc.markers.items()}
    errs = {k: v for k, v in errs.items() if v}
    assert not errs, f"{name}: {errs}"


def test_drc_no_errors_outside_the_broken_cell(drc):
    """Only the deliberately broken cell may carry markers (also catches array-level faults)."""
    stray = {k: [m for m in v if m[0] not in BAD_CELLS] for k, v in drc.markers.items()}
    stray = {k: v for k, v in stray.items() if v}
    assert not stray, stray


def test_drc_catches_gate_space(drc):
    bad = {k: [m for m in v if m[0] in BAD_CELLS] for k, v in drc.markers.items()}
    assert bad.get("Gat.b"), f"expected Gat.b errors in {BAD}, got {drc.errors}"


# ---------------------------------------------------------------------------
# LVS
# ---------------------------------------------------------------------------
def _lvs_names():
    return [n for n in _names() if not n.startswith(("t_ptap", "t_ntap", "t_ringp", "t_ringn", "t_pair"))]


def test_lvs_cases_are_the_device_cases(built):
    assert sorted(_lvs_names()) == sorted(n for n, c in built.items() if c.lvs)


@pytest.mark.parametrize("name", _lvs_names())
def test_lvs_match(built, lvs, name):
    res = lvs[name]
    assert res.matched, res.summary()
    assert not res.warnings, res.warnings
    # extracted device parameters equal what was asked for (after finger combination)
    for exp in built[name].expect:
        found = [d for d in res.devices if d["model"] == exp["model"]]
        assert len(found) == 1, res.devices
        for k, v in exp.items():
            if k != "model":
                assert found[0][k] == pytest.approx(v, rel=1e-6), (k, found[0])


def test_lvs_fails_on_wrong_width(built):
    name = "t_nmos_w0p5_l0p13_nf1_tap"
    cdl = C.write_cdl(OUT / "wrong_w.cdl", name, ["D", "G", "S", "B"],
                      [C.MosDev("D", "G", "S", "B", P.NMOS, 0.6, 0.13, 1)])
    res = C.run_lvs(GDS, cdl, name, pdk.BUILD / "lvs" / "wrong_w")
    assert not res.matched
    assert any("sg13_lv_nmos" in m for m in res.mismatches), res.mismatches


def test_cdl_format():
    txt = C.cdl_text("x", ["D", "G", "S", "B"], [C.MosDev("D", "G", "S", "B", P.NMOS, 1.0, 0.13)])
    assert "M1 D G S B sg13_lv_nmos W=1u L=0.13u" in txt
