"""Cell layouts: DRC-clean (kit deck, no density), LVS-matched to their xschem netlists with
device sizes, areas within the spec table, and planted layout faults that must be caught.

One GDS (build/layout/t_layout_cells.gds) holds, side by side, every cell CI checks plus
a damaged copy of the element (the poly-space fault), so one DRC run covers them; markers
are attributed to the cell they are reported in.  LVS runs once per cell (and per LVS
fault) on its own GDS.  The full set (tap multiplexer, tile, density) is
egret_taps.layout.signoff.

Planted faults: each is a KLayout script in tests/faults that edits a copy of the GDS the
checks ran on (the product's layout code has no fault switch); each test fails if its fault
is NOT caught, and for the reason it was planted for:
  (a) open control net (open_vctrl_in_line.py): element E7 of the line with its vctrl track
      cut -> LVS of the line fails, naming vctrl
  (b) poly space cut (poly_space_in_element.py): a GatPoly tab 0.05 um short of Gat.b ->
      DRC reports Gat.b at the tab and nothing else anywhere
  (c) charge-pump guard ring deleted (guard_ring_deleted.py), in the DLL -> the guard-ring
      check fails: no closed p+ ring
  (d) short (short_in_dll.py): the DLL's cal and done joined on Metal4 -> LVS of the DLL
      fails, naming both nets
"""
from __future__ import annotations

import os
import re
from concurrent.futures import ThreadPoolExecutor

import faults
import klayout.db as kdb
import pytest

from egret_taps import pdk, spec, tools, xschem
from egret_taps.benches import layout_area
from egret_taps.layout import channel, dll, fill, guard_check, rows, tapbuf, tapmux
from egret_taps.layout import rules as drc_rules
from egret_taps.layout import checks as C
from egret_taps.layout import element as E
from egret_taps.layout import line16 as L
from egret_taps.layout import primitives as P
from egret_taps.layout import signoff as S
from egret_taps.layout import tile as T

OUT = pdk.BUILD / "layout"
TOP = "t_layout_cells"
POLY_FAULT = E.CELL + "_poly_space"          # the damaged copy's cell in the DRC array
WORKERS = int(os.environ.get("EGRET_WORKERS") or os.cpu_count() or 1)


@pytest.fixture(scope="module", autouse=True)
def tools_and_kit():
    """klayout (the kit's DRC/LVS scripts), xschem (the netlists LVS compares with) and the
    kit: a missing one is an error naming it, never a skip."""
    tools.require("klayout")
    tools.require("xschem")
    pdk.kit()
    dll.schematic()        # xschem/egret_dll.sch: FileNotFoundError naming it where missing


@pytest.fixture(scope="module")
def poly_fault():
    """Fault (b) planted in a copy of the element's own GDS (what its sign-off checks):
    (copy, what the script planted)."""
    gds, top = E.write_gds()
    bad = OUT / "fault_poly_space_in_element.gds"
    return bad, faults.plant_gds(gds, bad, "poly_space_in_element.py", top)


def _ci_cells(ly, poly_fault):
    """(cell, the cells whose markers belong to it) placed in the DRC array; the damaged
    element copy is read from its GDS into a cell of its own."""
    out = []
    el = E.element(ly)
    out.append((el.cell, {E.CELL}))
    ln = L.line16(ly)
    out.append((ln.cell, {L.CELL, E.CELL}))
    src = kdb.Layout()
    src.read(str(poly_fault[0]))
    bad = ly.create_cell(POLY_FAULT)
    bad.copy_tree(src.cell(E.CELL))
    out.append((bad, {POLY_FAULT}))
    out += dll.ci_cells(ly)
    return out


@pytest.fixture(scope="module")
def array(poly_fault):
    ly = P.new_layout()
    top = ly.create_cell(TOP)
    placed = _ci_cells(ly, poly_fault)
    y = 0
    gap = P.du(10.0)
    owners = {}
    for cell, owned in placed:
        b = cell.bbox()
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(-b.left, y - b.bottom)))
        y += b.height() + gap
        owners[cell.name] = owned
    OUT.mkdir(parents=True, exist_ok=True)
    gds = OUT / f"{TOP}.gds"
    ly.write(str(gds))
    return gds, owners


@pytest.fixture(scope="module")
def drc(array):
    gds, _ = array
    res = C.run_drc(gds, TOP, pdk.BUILD / "drc" / TOP, mp=WORKERS)
    print(res.summary(), f"({res.seconds:.0f} s on {WORKERS} workers)")
    return res


def _markers(drc, cells):
    found = {k: [m for m in v if m[0] in cells] for k, v in drc.markers.items()}
    return {k: v for k, v in found.items() if v}


def _gds(builder, case):
    """The top cell carries the schematic's name (the kit LVS pairs them by name); the
    GDS is named after the case."""
    ly = P.new_layout()
    builder(ly)
    gds = OUT / f"lvs_{case}.gds"
    ly.write(str(gds))
    return gds


LVS_CASES = {
    # case: (builder(ly), schematic = top cell name)
    "egret_element": (lambda ly: E.element(ly), "egret_element"),
    "egret_line16": (lambda ly: L.line16(ly), "egret_line16"),
    "egret_tapmux": (lambda ly: tapmux.tapmux(ly), "egret_tapmux"),
    "egret_tapdrv": (lambda ly: tapmux.tapdrv(ly), "egret_tapdrv"),
    "egret_dll": (lambda ly: dll.dll(ly), "egret_dll"),
    "egret_dll_cp": (lambda ly: dll.cp(ly), "egret_dll_cp"),
}
LVS_FAULTS = {
    # case: (the healthy case whose GDS is copied, the fault script planted in the copy)
    "fault_open_vctrl": ("egret_line16", "open_vctrl_in_line.py"),
    "fault_short_nets": ("egret_dll", "short_in_dll.py"),
}


@pytest.fixture(scope="module")
def lvs():
    """{case: (LVS result, size differences, what the fault script planted or None)}: every
    cell and every fault copy, LVS in parallel, each in its own run folder."""
    jobs = {name: (_gds(b, name), sch, None) for name, (b, sch) in LVS_CASES.items()}
    for name, (cell, script) in LVS_FAULTS.items():
        bad = OUT / f"lvs_{name}.gds"
        jobs[name] = (bad, cell, faults.plant_gds(jobs[cell][0], bad, script, cell))

    def one(name):
        gds, sch, info = jobs[name]
        return name, (*S.lvs_check(gds, sch, sch, pdk.BUILD / "lvs" / f"case_{name}"), info)
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        return dict(ex.map(one, list(jobs)))


# ---------------------------------------------------------------------------
# DRC
# ---------------------------------------------------------------------------
def test_drc_ran_on_every_cell(array, drc):
    _, owners = array
    assert set(owners) == {E.CELL, L.CELL, POLY_FAULT, dll.DLL}
    assert drc.reports, "no DRC report"


def test_dll_drc_clean(array, drc):
    _, owners = array
    assert "egret_dll" in owners
    bad = _markers(drc, owners["egret_dll"])
    assert not bad, bad


@pytest.mark.parametrize("cell", [E.CELL, L.CELL])
def test_drc_clean(array, drc, cell):
    _, owners = array
    bad = _markers(drc, owners[cell])
    assert not bad, f"{cell}: {bad}"


def test_drc_nothing_outside_the_fault_cell(array, drc):
    """Every marker of the array run is in the deliberately broken cell."""
    stray = _markers(drc, {c for c in {m[0] for v in drc.markers.values() for m in v}} - {POLY_FAULT})
    assert not stray, stray


def _marker_points(value: str) -> list[tuple[float, float]]:
    """The corner points of a DRC marker's text ('edge-pair: (x,y;x,y)|(x,y;x,y)', 'polygon: ...')."""
    return [(float(x), float(y)) for x, y in re.findall(r"(-?[\d.]+),(-?[\d.]+)", value.split(":", 1)[1])]


def test_fault_b_poly_space_caught_by_drc(drc, poly_fault):
    """Gat.b, at the planted tab, is the only marker of the damaged copy (and, by
    test_drc_nothing_outside_the_fault_cell, of the whole array). At the tab: every corner
    of the marker within one Gat.b of the box from the finger's edge to the tab (the
    marker's edge on the finger runs on by up to the rule distance)."""
    bad = _markers(drc, {POLY_FAULT})
    _, info = poly_fault
    assert set(bad) == {info["rule"]} == {"Gat.b"}, f"poly-space fault not reported as Gat.b alone: {bad}"
    x0, y0, x1, y1 = info["box_um"]
    g = drc_rules.R.gat_b
    x0, y0, x1, y1 = x0 - g, y0 - g, x1 + g, y1 + g
    assert g - info["space_um"] == pytest.approx(0.05)
    for _, value in bad["Gat.b"]:
        for x, y in _marker_points(value):
            assert x0 - 1e-6 <= x <= x1 + 1e-6 and y0 - 1e-6 <= y <= y1 + 1e-6, \
                f"Gat.b marker {value} outside the planted place {info['box_um']}"


def test_marker_points_read_edge_pairs_and_polygons():
    assert _marker_points("edge-pair: (3.46,3.801;3.46,4.015)|(3.33,4.139;3.33,3.925)") == \
        [(3.46, 3.801), (3.46, 4.015), (3.33, 4.139), (3.33, 3.925)]
    assert _marker_points("polygon: (-1.5,0;2,-0.25)") == [(-1.5, 0.0), (2.0, -0.25)]


# ---------------------------------------------------------------------------
# LVS
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", list(LVS_CASES))
def test_lvs_match_with_sizes(lvs, name):
    res, diff, _ = lvs[name]
    assert res.matched, res.summary()
    assert not res.warnings, res.warnings
    assert not diff, diff
    assert res.devices, "no devices extracted"


def test_tile_lvs_and_density():
    """The tile: LVS against the composed reference and the density rules (its full DRC
    is in the sign-off set: egret_taps.layout.signoff)."""
    ly = P.new_layout()
    t = T.tile(ly)
    gds = OUT / "lvs_egret_tile.gds"
    ly.write(str(gds))
    cdl = OUT / "egret_tile_ref.cdl"
    cdl.write_text(T.tile_netlist())
    res, diff = S.lvs_check(gds, T.TILE, None, pdk.BUILD / "lvs" / "case_tile", cdl=cdl)
    assert res.matched, res.summary()
    assert not diff, diff
    dens = C.run_drc(gds, T.TILE, pdk.BUILD / "drc" / "case_tile_density", mp=WORKERS, density=True,
                     extra=("--density_only",))
    assert dens.clean, dens.summary()
    x0, y0, x1, y1 = t.bbox_um()
    # the area row's figures (width, height: tests below) are this layout's sides, read back
    # from the GDS the checks ran on
    back = kdb.Layout()
    back.read(str(gds))
    box = kdb.Box()
    for li in back.layer_indexes():
        box += kdb.Region(back.cell(T.TILE).begin_shapes_rec(li)).bbox()
    sides = {f.part: f.value for f in T.figures()}
    assert sides == pytest.approx({"width": box.width() * back.dbu, "height": box.height() * back.dbu}, abs=0.01)
    # every tile pin is a port; the edge pins (start with ref/cal/done) sit on their edge
    assert set(T.PINS) <= set(t.ports), set(T.PINS) - set(t.ports)
    # start (the TDC's input) enters on the left edge, beside ref and cal
    assert t.ports["start"].box_um[0] == pytest.approx(x0, abs=0.5), t.ports["start"].box_um
    for n, side in T.EDGE.items():
        bx0, _, bx1, _ = t.ports[n].box_um
        assert (bx0 == pytest.approx(x0, abs=0.5)) if side == "left" else (bx1 == pytest.approx(x1, abs=0.5)), \
            (n, side, t.ports[n].box_um, (x0, x1))


def test_tile_tap_wires_short_and_equal():
    """The tile's own wiring of each tap (Metal4 stubs + Metal5 trunk from the line's tap
    pick-up to the multiplexer's input) is short and about equal: the line sits over the
    multiplexer.  (Measured from geometry: tile-level Metal4/Metal5 reached from the tap's
    pick-up through Via4, length = area / wire width.  The old floorplan, line top-left and
    multiplexer ~200 um away, gave ~140-230 um.)  tap16 also runs to the DLL's detector and
    is left out."""
    ly = P.new_layout()
    t = T.tile(ly, fill=False)

    def reg(name):
        return kdb.Region(t.cell.shapes(ly.layer(*pdk.layers()[name]))).merged()
    m4, m5, v4 = reg("metal4_drw"), reg("metal5_drw"), reg("via4_drw")
    inst = next(i for i in t.cell.each_inst() if i.cell.name == L.CELL)
    ports = L.line16(P.new_layout(), pins=False).ports
    w = channel.pitch() - P.du_up(0.21)
    length = {}
    for k in range(L.NTAPS - 1):
        pin = ports[f"tap{k}"].box.transformed(inst.trans).enlarged(P.du(0.2), P.du(0.2))
        a4, a5 = m4.interacting(kdb.Region(pin)), kdb.Region()
        while True:
            n5 = m5.interacting(v4.interacting(a4))
            n4 = m4.interacting(v4.interacting(n5)) | a4
            if n4.count() == a4.count() and n5.count() == a5.count():
                break
            a4, a5 = n4, n5
        assert a5.count() > 0, f"tap{k} reaches no trunk"
        length[f"tap{k}"] = (a4.area() + a5.area()) / w * ly.dbu
    assert max(length.values()) <= 80.0, length
    assert max(length.values()) - min(length.values()) <= 25.0, length


def test_line_has_all_elements(lvs):
    """18 elements and a tap buffer (4 devices) under each of the 17 taps."""
    res_l = lvs["egret_line16"][0]
    res_e = lvs["egret_element"][0]
    assert len(res_l.devices) == L.NELEM * len(res_e.devices) + L.NTAPS * len(tapbuf.devices())


def _net_lines(res) -> list[str]:
    return [m for m in res.mismatches if m.startswith("net ")]


def _differing_devices(res) -> set[str]:
    """Schematic names of the devices the LVS cross-reference reports connected otherwise
    ('device layout=$160 ... schematic=D0.MCTL ...: Mismatch')."""
    out = set()
    for m in res.mismatches:
        if m.startswith("device ") and not m.endswith(": Match"):
            got = re.search(r"\bschematic=(\S+)", m)
            assert got, f"device line without a schematic name: {m}"
            out.add(got.group(1))
    return out


def _schematic_devices_on(text: str, top: str, net: str) -> set[str]:
    """Devices (as the flat compare names them: '<instance>.<device>', the leading M / X
    letters dropped) with a terminal on `net` of `top` in an LVS netlist: `top`'s own devices
    and those of the subcircuits it instances one level down, through the pin the net enters by."""
    blocks = {name: (pins, body) for name, (pins, body) in rows.parse(text).items()}
    pins, body = blocks[top]

    def mos_on(sub_body, n):
        # 'MMNR2_NA done cal vss vss sg13_lv_nmos ...': four terminals after the name
        return {tok[0][1:] for tok in sub_body if tok[0][:1].upper() == "M" and n in tok[1:5]}
    out = {d for d in mos_on(body, net)}
    for tok in body:
        if tok[0][:1].upper() != "X":
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        sub, conn = pos[-1].lower(), pos[:-1]
        if sub not in blocks or net not in conn:
            continue
        sub_pins, sub_body = blocks[sub]
        for i, n in enumerate(conn):
            if n == net:
                out |= {f"{tok[0][1:]}.{d}" for d in mos_on(sub_body, sub_pins[i])}
    return {d.upper() for d in out}


def test_fault_a_open_vctrl_caught_by_lvs(lvs):
    """The line with its vctrl track cut at E7 (the net opens in three: D0..E6 on the pin,
    E7's gate alone, E8..D17): LVS fails for that reason and no other. The nets it cannot pair
    are vctrl's (pin vctrl / VCTRL unpaired), and the devices it finds connected otherwise are
    MCTLs alone (the element's one device with a terminal on vctrl, its gate), E7's among them
    (its floating gate pairs with no schematic net, whichever piece the compare pairs with
    VCTRL)."""
    res, _, info = lvs["fault_open_vctrl"]
    assert info["net"] == "vctrl" and info["element"] == 7
    assert not res.matched, "LVS matched a line whose element E7 has its vctrl open"
    print(res.summary())
    assert "layout pin `vctrl` unpaired" in res.reason and "schematic pin `VCTRL` unpaired" in res.reason, res.reason
    nets = _net_lines(res)
    assert any(re.search(r"schematic=VCTRL\b", m) for m in nets), f"LVS did not name vctrl: {res.summary()}"
    devs = _differing_devices(res)
    assert devs, f"no device connected otherwise: {res.summary()}"
    assert all(d.endswith(".MCTL") for d in devs), f"devices other than MCTL differ: {sorted(devs)}"
    assert "E7.MCTL" in devs, sorted(devs)
    # the element's devices on vctrl: MCTL alone (what makes 'MCTL alone' the open's signature)
    sch = S.lvs_reference_text(xschem.netlist(E.CELL, lvs=True).read_text())
    assert _schematic_devices_on(sch, E.CELL, "vctrl") == {"MCTL"}
    # every schematic net it names is VCTRL or one of MCTL's other terminals' nets (vdd: its
    # source and bulk); none of the line's signal nets
    named = {m.group(1) for m in (re.search(r"schematic=(\S+?):", ln) for ln in nets) if m} - {"None"}
    assert named <= {"VCTRL", "VDD"}, named


def test_fault_d_short_caught_by_lvs(lvs):
    """cal and done of the DLL joined: LVS fails because the two pins are one layout net,
    named by both (cal,done), paired with DONE, CAL left without a layout net; the devices it
    finds connected otherwise are exactly the schematic's devices with a terminal on cal (the
    ones the short moved onto done), none elsewhere."""
    res, _, info = lvs["fault_short_nets"]
    assert info["nets"] == ["cal", "done"]
    assert not res.matched, "LVS matched a DLL whose cal and done are shorted"
    print(res.summary())
    assert any("cal,done" in m or "done,cal" in m for m in _net_lines(res)), \
        f"LVS did not name the shorted nets: {res.summary()}"
    assert re.search(r"layout pins `(cal`, `done|done`, `cal)` are one net \(shorted\)", res.reason), res.reason
    assert "schematic pin `CAL` unpaired" in res.reason, res.reason
    # no other pin pair is disturbed
    assert len(re.findall(r"are one net \(shorted\)", res.reason)) == 1, res.reason
    sch = S.lvs_reference_text(xschem.netlist(dll.DLL, lvs=True).read_text())
    on_cal = _schematic_devices_on(sch, dll.DLL, "cal")
    assert on_cal, "no device on cal in the DLL's schematic"
    assert _differing_devices(res) == on_cal, (sorted(_differing_devices(res)), sorted(on_cal))


def test_device_totals_catch_a_size_change():
    """The size comparison itself: a schematic total off by one finger width shows."""
    sch = {("sg13_lv_pmos", 0.13): 4.0}
    assert S.device_diff(sch, {("sg13_lv_pmos", 0.13): 4.0}) == []
    assert S.device_diff(sch, {("sg13_lv_pmos", 0.13): 3.2})


# ---------------------------------------------------------------------------
# Geometry and area
# ---------------------------------------------------------------------------
def test_element_sizes_from_netlist():
    devs = E.element_devices()
    assert set(devs) == set(E.TOPOLOGY)
    assert all(d.w > 0 and d.l > 0 for d in devs.values())


def test_line_on_element_pitch():
    ly = P.new_layout()
    el = E.element(ly, pins=False)
    ln = L.line16(ly)
    x0, _, x1, _ = ln.bbox_um()
    assert x1 - x0 == pytest.approx(L.NELEM * el.params["width"], abs=1e-6)
    assert el.bbox_um()[0] == pytest.approx(0.0) and el.bbox_um()[2] == pytest.approx(el.params["width"])


def test_element_area_is_the_written_cell():
    figs = E.figures()
    assert [f.key for f in figs] == ["element_area"]
    # the figure is the area of what is written to GDS: read back into a fresh layout, the
    # bounding box of every shape on every layer (texts left out) of the flattened cell
    gds, top = E.write_gds()
    ly = kdb.Layout()
    ly.read(str(gds))
    box = kdb.Box()
    for li in ly.layer_indexes():
        box += kdb.Region(ly.cell(top).begin_shapes_rec(li)).bbox()
    assert figs[0].value == pytest.approx(box.width() * box.height() * ly.dbu ** 2, rel=1e-4)
    # and the element is drawn on its own pitch, the width the line abuts it at
    assert box.width() * ly.dbu == pytest.approx(E.element(P.new_layout(), pins=False).params["width"], abs=1e-6)


def test_areas_of_element_and_tile(record):
    """The flow's area bench: the element's area and each side of the tile (the specification's
    300 x 300 um is judged per side), recorded for tests/test_unmet.py."""
    figs = layout_area.figures(())
    assert [(f.key, f.part) for f in figs] == [("element_area", ""), ("tile_core_area", "width"),
                                               ("tile_core_area", "height")]
    assert {(f.corner, f.stage) for f in figs} == {(pdk.LAYOUT, "post_layout")}
    record(figs, "layout areas")


# ---------------------------------------------------------------------------
# Guard ring around the charge pump (the project's own check) and fault (c), on the real
# pump: the DLL as laid out, and edits of in-memory copies of the pump for the check's
# other failure modes
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def dll_gds():
    ly = P.new_layout()
    dll.dll(ly)
    gds = OUT / "guard_egret_dll.gds"
    ly.write(str(gds))
    return gds


def test_guard_ring_check_passes_on_the_dll(dll_gds):
    res = guard_check.check_gds(dll_gds, dll.DLL)
    assert res.ok, res.summary()
    assert res.instances == 1
    assert res.devices >= 8          # the pump's MOS gates + its bias resistor's body


def test_fault_c_deleted_ring_caught_by_the_guard_check(dll_gds):
    """The ring deleted from the pump of the DLL as laid out (the real pump, in place): the
    guard check fails because the pump cell has no closed p+ ring, naming the pump cell, and
    for nothing else: the pump is still found once, with all its devices."""
    healthy = guard_check.check_gds(dll_gds, dll.DLL)
    bad = OUT / "fault_guard_ring_deleted.gds"
    info = faults.plant_gds(dll_gds, bad, "guard_ring_deleted.py", dll.DLL)
    assert info["cell"] == dll.CP and info["ring"].startswith("ringp")
    res = guard_check.check_gds(bad, dll.DLL)
    print(res.summary())
    assert not res.ok
    assert res.problems == [f"no closed p+ ring (an Activ polygon with a hole, in pSD, contacted) in the pump "
                            f"cell {dll.CP}"], res.problems
    assert res.instances == healthy.instances == 1 and res.devices == healthy.devices >= 8


def _pump():
    ly = P.new_layout()
    cp = dll.cp(ly)
    ring = next(i for i in cp.cell.each_inst() if i.cell.name.startswith("ringp"))
    return ly, cp, ring


def test_guard_check_catches_an_untied_ring():
    """The pump's ring with its tie vias (Via1 from the vss strap onto the ring's Metal1)
    removed: the ring floats."""
    ly, cp, ring = _pump()
    li = ly.layer(*P.layer("via1_drw"))
    m1 = kdb.Region(ring.cell.shapes(ly.layer(*P.layer("metal1_drw")))).transformed(ring.trans)
    ties = [s for s in cp.cell.shapes(li).each() if not m1.interacting(kdb.Region(s.polygon)).is_empty()]
    assert len(ties) >= 2, "the pump's ring has no tie vias to remove"
    for sh in ties:
        cp.cell.shapes(li).erase(sh)
    res = guard_check.check_cell(cp.cell)
    assert not res.ok
    assert any("not tied" in p for p in res.problems), res.problems


def test_guard_check_catches_a_device_outside_the_ring():
    ly, cp, _ = _pump()
    # one more transistor placed in the pump cell, outside its ring
    extra = P.nmos(0.5, 0.13, 1, tap=True, pins=False, layout=ly)
    rb = cp.params["ring_box"]
    cp.cell.insert(kdb.CellInstArray(extra.cell.cell_index(), kdb.Trans(rb.right + P.du(3.0), rb.bottom)))
    res = guard_check.check_cell(cp.cell)
    assert not res.ok
    assert any("outside the ring" in p for p in res.problems), res.problems


def test_guard_check_catches_a_ring_with_a_gap():
    ly, cp, ring = _pump()
    # cut the ring's Activ across its left side (in this in-memory copy's ring cell)
    li = ly.layer(*P.layer("activ_drw"))
    reg = kdb.Region(ring.cell.shapes(li))
    bb = reg.bbox()
    cut = kdb.Box(bb.left - 10, bb.center().y - P.du(0.5), bb.left + P.du(1.0), bb.center().y + P.du(0.5))
    ring.cell.shapes(li).clear()
    ring.cell.shapes(li).insert(reg - kdb.Region(cut))
    res = guard_check.check_cell(cp.cell)
    assert not res.ok
    assert any("no closed p+ ring" in p for p in res.problems), res.problems


# ---------------------------------------------------------------------------
# Router pieces (no kit run)
# ---------------------------------------------------------------------------
def test_channel_facing_stubs_two_tracks_apart():
    pins = [("a", 0, 100, "top"), ("a", 5000, 100, "top"), ("b", 100, 0, "bottom"), ("b", 4000, 0, "bottom")]
    placed, _ = channel.assign(pins, -1000, 6000)
    assert placed["a"] >= placed["b"] + 2


def test_channel_cycle_raises():
    pins = [("a", 0, 100, "top"), ("b", 0, 0, "bottom"), ("b", 3000, 100, "top"), ("a", 3000, 0, "bottom")]
    with pytest.raises(ValueError, match="cyclic"):
        channel.assign(pins, -1000, 6000)


def test_channel_same_side_clash_raises():
    pins = [("a", 0, 100, "top"), ("b", 100, 100, "top"), ("a", 3000, 0, "bottom"), ("b", 5000, 0, "bottom")]
    with pytest.raises(ValueError, match="closer than a pitch"):
        channel.assign(pins, -1000, 6000)


def test_wide_device_split_keeps_total_width():
    d = rows.Mos("MBIG", "p", "d", "g", "s", "vdd", 384.0, 1.0)
    parts = rows.split_wide([d], 2.0, 2.0, 40.0)
    assert len(parts) > 1
    assert sum(p.w for p in parts) == pytest.approx(384.0)
    for p in parts:
        nf, wf = rows.fold(p.w, 2.0)
        assert wf <= 2.0 + 1e-9 and nf * (p.l + 0.5) < 40.0


def test_fill_thinning_hits_its_target():
    sq = [kdb.Box(i * 5000, 0, i * 5000 + 4000, 4000) for i in range(1000)]
    kept = fill._thin(sq, 200 * 16e6)
    assert 199 <= len(kept) <= 202
    assert fill._target("Mn.j", "Mn.k") == pytest.approx((0.35 + 0.6) / 2)


def test_mos_caps_share_a_slot_with_split_gates():
    """A pMOS and an nMOS capacitor (source = drain = rail) left unpaired share one slot;
    a device whose drain is a signal never joins such a pair."""
    cp = rows.Mos("MCP", "p", "vdd", "vbp", "vdd", "vdd", 8.0, 5.0)
    cn = rows.Mos("MCN", "n", "vss", "vbn", "vss", "vss", 8.0, 5.0)
    sw = rows.Mos("MSW", "n", "out", "en", "vss", "vss", 1.0, 0.13)
    slots = rows.make_slots([cp, sw, cn], 8.0, 8.0, "vdd", "vss")
    assert len(slots) == 2
    split = [s for s in slots if s.split]
    assert len(split) == 1 and split[0].p.dev is cp and split[0].n.dev is cn
    assert not any(s.split for s in rows.make_slots([cp, sw], 8.0, 8.0, "vdd", "vss"))


def test_cap_array_partial_top_row():
    """m = 7 hold units: 4 + 3, seven MIM devices, all top plates joined."""
    nx, ny = dll._grid_for(7)
    assert (nx, ny) == (4, 2)
    ly = P.new_layout()
    ca = dll.cap_unit(ly, 70.0, 70.0, nx, ny, n=7, island_top_x=10.0)
    assert sum(1 for i in ca.cell.each_inst() if i.cell.name.startswith("cmim")) == 7
    tm = kdb.Region(ca.cell.begin_shapes_rec(ly.layer(*P.layer("topmetal1_drw")))).merged()
    assert tm.count() == 1
    with pytest.raises(ValueError):
        dll.cap_unit(ly, 70.0, 70.0, 4, 2, n=4)
