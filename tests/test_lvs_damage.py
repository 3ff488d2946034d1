"""LVS that fails a size just past the compare's tolerance and a port swap, and says why
(issue 23).  Each case damages a copy of a cell's LVS reference netlist, never the product,
and runs the kit LVS (its defaults: flat mode, strict top-level ports) on the healthy GDS.

* Sizes: the kit's decks give MOS, cap_cmim and rppd no comparer of their own, so KLayout's
  default relative tolerance applies (checks.LVS_PARAM_REL_TOL, 1e-6; the first test reads
  the decks).  One device of a multi-device cell gets one size x (1 + 1.5 tol): LVS must
  fail and its reason name the device and the parameter with both values; x (1 + 0.5 tol)
  must match, which shows the case sits just past the tolerance (tests/faults/
  lvs_size_past_tolerance.py plants it).
* Ports: `in` and `out` swapped on the element's .subckt line (tests/faults/
  lvs_port_swap.diff) in the reference of the line and of the tile: both must fail.
* The healthy element, pump, DLL, line and tile run too and must match: the stricter
  verdict does not reject a good cell.

All runs go in parallel (EGRET_WORKERS threads), each in build/lvs/damage_<case>; every
verdict is printed (pytest -s).
"""
from __future__ import annotations

import os
import re
import shutil
import time
from concurrent.futures import ThreadPoolExecutor

import faults
import pytest

from egret_taps import pdk, tools, xschem
from egret_taps.layout import checks as C
from egret_taps.layout import dll
from egret_taps.layout import element as E
from egret_taps.layout import line16 as L
from egret_taps.layout import primitives as P
from egret_taps.layout import signoff as S
from egret_taps.layout import tile as T

TOL = C.LVS_PARAM_REL_TOL           # the one place the planted factors come from
PAST, WITHIN = 1 + 1.5 * TOL, 1 + 0.5 * TOL
WORKERS = int(os.environ.get("EGRET_WORKERS") or os.cpu_count() or 1)
RUNS = pdk.BUILD / "lvs"

# cell: (top cell, builder of its layout); the tile comes from the tile_gds fixture
CELLS = {
    "element": (E.CELL, lambda ly: E.element(ly)),
    "pump": (dll.CP, lambda ly: dll.cp(ly)),
    "dll": (dll.DLL, lambda ly: dll.dll(ly)),
    "line": (L.CELL, lambda ly: L.line16(ly)),
    "tile": (T.TILE, None),
}

# planted sizes: case stem -> (cell, device line, parameter, KLayout's device name (the
# element letter dropped, the instance path of the flat compare added), the parameter it
# compares, that parameter from the drawn (w, l) in um)
SIZES = {
    "element_msw_w": ("element", "MMSW", "w", "MSW", "W (width)", lambda w, l: w),
    "element_msw_l": ("element", "MMSW", "l", "MSW", "L (length)", lambda w, l: l),
    "pump_mncp_na_w": ("pump", "MMNCP_NA", "w", "MNCP_NA", "W (width)", lambda w, l: w),
    "pump_mncp_na_l": ("pump", "MMNCP_NA", "l", "MNCP_NA", "L (length)", lambda w, l: l),
    # cap_cmim is compared on area and perimeter: w x (1 + 1.5 tol) moves A by 1.5 tol and
    # P = 2 (w + l) by 0.75 tol (w = l = 36 um), so A alone is past the tolerance
    "dll_cxct_w": ("dll", "CXCT", "w", "SEQ.XCT", "A (area)", lambda w, l: w * l),
    "pump_rxrb_w": ("pump", "RXRB", "w", "XRB", "w (width)", lambda w, l: w),
    "pump_rxrb_l": ("pump", "RXRB", "l", "XRB", "l (length)", lambda w, l: l),
}
WITHIN_CASES = ["element_msw_w", "pump_mncp_na_w", "dll_cxct_w", "pump_rxrb_w"]


scale = faults.module("lvs_size_past_tolerance.py").scale   # a netlist edit: no plant()


def _swap(text: str) -> str:
    return faults.patch_text(text, "lvs_port_swap.diff")


def _cases() -> dict:
    """case -> (cell, edit of the reference text or None, must match)."""
    out = {cell: (cell, None, True) for cell in CELLS}
    for stem, (cell, dev, par, *_) in SIZES.items():
        out[f"{stem}_past"] = (cell, lambda t, d=dev, p=par: scale(t, d, p, PAST), False)
    for stem in WITHIN_CASES:
        cell, dev, par, *_ = SIZES[stem]
        out[f"{stem}_within"] = (cell, lambda t, d=dev, p=par: scale(t, d, p, WITHIN), True)
    out["line_port_swap"] = ("line", _swap, False)
    out["tile_port_swap"] = ("tile", _swap, False)
    out["element_own_port_swap"] = ("element", _swap, True)
    return out


CASES = _cases()


@pytest.fixture(scope="module", autouse=True)
def tools_and_kit():
    """klayout (the kit's LVS script) and xschem (the reference netlists): a missing one is
    an error naming it, never a skip."""
    tools.require("klayout")
    tools.require("xschem")
    pdk.kit()


@pytest.fixture(scope="module")
def references(tile_gds):
    """cell -> (GDS, healthy reference text as the kit reader takes it)."""
    out = {}
    for cell, (top, build) in CELLS.items():
        if build is None:
            gds, cdl = tile_gds
            out[cell] = (gds, S.lvs_reference_text(cdl.read_text()))
            continue
        ly = P.new_layout()
        build(ly)
        gds = pdk.BUILD / "layout" / f"damage_{cell}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        ly.write(str(gds))
        out[cell] = (gds, S.lvs_reference_text(xschem.netlist(top, lvs=True).read_text()))
    return out


@pytest.fixture(scope="module")
def runs(references):
    """case -> (LvsResult, device total differences, reference text) of every case, the
    kit runs in parallel."""
    def one(case):
        cell, edit, _ = CASES[case]
        gds, text = references[cell]
        top = CELLS[cell][0]
        ref = text if edit is None else edit(text)
        if edit is not None:
            assert ref != text, f"{case}: the fault changed nothing"
        cdl = RUNS / f"damage_{case}_reference.cdl"
        cdl.parent.mkdir(parents=True, exist_ok=True)
        cdl.write_text(ref)
        res, diff = S.lvs_check(gds, top, top, RUNS / f"damage_{case}", cdl=cdl)
        return case, (res, diff, ref)

    t0 = time.time()
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        out = dict(ex.map(one, list(CASES)))
    print(f"\n{len(out)} kit LVS runs in {time.time() - t0:.0f} s on {WORKERS} workers")
    for case, (res, diff, _) in out.items():
        print(f"[{case}] ({res.seconds:.1f} s) {res.summary().splitlines()[0]}")
        for d in diff:
            print(f"    device totals: {d}")
    return out


def _size(text: str, device: str, param: str) -> float:
    """`param` of `device` in um, read from its netlist line ('1.6u' or '2e-6')."""
    line = next(ln for ln in text.splitlines() if ln.split()[:1] == [device])
    v = re.search(rf"\s{param}=(\S+)", line).group(1)
    return float(v[:-1]) if v.endswith("u") else float(v) * 1e6


# ---------------------------------------------------------------------------
# The tolerance: the kit's decks set none for MOS, cap_cmim, rppd
# ---------------------------------------------------------------------------
def test_kit_decks_set_no_tolerance_for_mos_cap_rppd():
    """Every comparer or tolerance in the kit's LVS decks sits in the inductor and the diode
    classes (custom_devices.lvs): MOS, cap_cmim and rppd get KLayout's default, the 1e-6
    that LVS_PARAM_REL_TOL holds.  Fails when the kit starts setting one elsewhere."""
    decks = sorted((pdk.klayout_tech() / "lvs").rglob("*.lvs"))
    assert len(decks) > 20, decks            # sg13g2.lvs and its rule_decks (44 here)
    found = set()
    for deck in decks:
        cls = None
        for ln in deck.read_text(errors="replace").splitlines():
            code = ln.split("#", 1)[0]
            m = re.match(r"class (\w+)", code)
            if m:
                cls = m.group(1)
            elif code.startswith("end"):
                cls = None
            if re.search(r"EqualDeviceParameters|equal_parameters|\btolerance\b", code):
                found.add((deck.name, cls))
    assert found == {("custom_devices.lvs", "DeviceCustomInd"), ("custom_devices.lvs", "EnDiode")}, found
    assert TOL == 1e-6


# ---------------------------------------------------------------------------
# Healthy cells still match
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("cell", list(CELLS))
def test_healthy_cell_matches(runs, cell):
    res, diff, _ = runs[cell]
    assert res.matched, res.summary()
    assert res.reason == "netlists match"
    assert res.mismatches == [] and not res.warnings, (res.mismatches, res.warnings)
    assert not diff, diff
    assert res.devices


# ---------------------------------------------------------------------------
# Sizes just past the tolerance fail, naming device and parameter; within it they match
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("stem", list(SIZES))
def test_size_past_tolerance_fails_naming_device_and_parameter(runs, references, stem):
    cell, dev, par, kname, kpar, value = SIZES[stem]
    res, _, ref = runs[f"{stem}_past"]
    assert not res.matched, res.summary()
    healthy = references[cell][1]
    w, l = _size(healthy, dev, "w"), _size(healthy, dev, "l")
    lay = value(w, l)
    sch = value(w * PAST, l) if par == "w" else value(w, l * PAST)
    assert _size(ref, dev, par) == pytest.approx((w if par == "w" else l) * PAST, rel=1e-12)
    # the cause leads: the device (schematic and layout names), the parameter, both values
    want = (rf"netlists do not match: device {re.escape(kname)} \(layout \$\d+, \w+\): "
            rf"{re.escape(kpar)} layout {re.escape(f'{lay:.10g}')} vs schematic {re.escape(f'{sch:.10g}')} "
            rf"\(relative 1\.5e-06\)")
    assert re.match(want, res.reason), (want, res.reason)
    # only that parameter of only that device
    assert res.reason.count("device ") == 1 and res.reason.count(" vs schematic ") == 1, res.reason


@pytest.mark.parametrize("stem", WITHIN_CASES)
def test_size_within_tolerance_matches(runs, stem):
    res, diff, ref = runs[f"{stem}_within"]
    cell, dev, par, *_ = SIZES[stem]
    assert f"{par}=" in next(ln for ln in ref.splitlines() if ln.startswith(dev + " "))
    assert res.matched, res.summary()
    assert res.reason == "netlists match"


@pytest.mark.parametrize("stem", ["element_msw_l", "pump_mncp_na_l"])
def test_device_totals_show_a_length_past_tolerance(runs, references, stem):
    """signoff.device_diff keeps L as drawn (it rounded to 4 decimals, 0.130000195 -> 0.13):
    the changed device's width moves to a length of its own in the schematic's totals."""
    cell, dev, *_ = SIZES[stem]
    _, diff, _ = runs[f"{stem}_past"]
    w, l = _size(references[cell][1], dev, "w"), _size(references[cell][1], dev, "l")
    assert any(f"L={l * PAST:.10g}: schematic W_total={w:.10g} um, layout 0 um" in d for d in diff), diff


def test_device_totals_group_lengths_within_tolerance():
    """The same grouping without a kit run: L x (1 + 1.5 tol) is a group of its own, L x
    (1 + 0.5 tol) joins the drawn one, as the kit compare would have it."""
    text = S.lvs_reference_text(xschem.netlist(E.CELL, lvs=True).read_text())
    base = S.device_totals_schematic(text, E.CELL)
    past = S.device_totals_schematic(scale(text, "MMSW", "l", PAST), E.CELL)
    within = S.device_totals_schematic(scale(text, "MMSW", "l", WITHIN), E.CELL)
    assert S.device_diff(within, base) == []
    assert S.device_diff(past, base) == [
        f"sg13_lv_pmos L=0.13: schematic W_total={base[('sg13_lv_pmos', 0.13)] - 1.6:.10g} um, "
        f"layout {base[('sg13_lv_pmos', 0.13)]:.10g} um",
        f"sg13_lv_pmos L={0.13 * PAST:.10g}: schematic W_total=1.6 um, layout 0 um"]


# ---------------------------------------------------------------------------
# Ports swapped on the element's .subckt line
# ---------------------------------------------------------------------------
def test_port_swap_fails_the_line_naming_the_pins(runs):
    """In the line's reference the swap reverses every element: the compare pairs the
    line's taps k and 16 - k by topology, and the line's `in` with nothing."""
    res, _, ref = runs["line_port_swap"]
    assert ".subckt egret_element out in vctrl vdd vss" in ref
    assert not res.matched, res.summary()
    assert res.reason.startswith("netlists do not match: pins paired by topology, not by name: "
                                 "layout tap0 = schematic TAP16, layout tap1 = schematic TAP15,"), res.reason
    for k in range(L.NTAPS):
        if k != 8:        # tap8 = TAP8: the middle tap keeps its name
            assert f"layout tap{k} = schematic TAP{16 - k}" in res.reason, (k, res.reason)
    assert "layout tap8 = " not in res.reason
    assert "layout pin `in` unpaired" in res.reason and "schematic pin `IN` unpaired" in res.reason


def test_port_swap_fails_the_tile_naming_where(runs):
    """In the tile's flat compare the tile's own pins keep their names; what fails is the
    line's elements: every device of the first one (LINE.D0, driven from the tile's `lin`)
    is unpaired, and the net LIN is mismatched."""
    res, _, ref = runs["tile_port_swap"]
    n = len(runs["element"][0].devices)        # 8 devices in an element
    assert ".subckt egret_element out in vctrl vdd vss" in ref
    assert not res.matched, res.summary()
    assert res.reason.startswith("netlists do not match: devices whose connections differ, "), res.reason
    assert f"LINE.D0 {n} of {n}" in res.reason, res.reason
    assert re.search(r"nets mismatched: .*\bLIN \(layout \$\d+\)", res.reason), res.reason
    assert "pins paired" not in res.reason and "unpaired" not in res.reason, res.reason


def test_port_swap_in_the_top_cells_own_line_changes_nothing(runs):
    """KLayout pairs a top cell's pins by name, not by their order on the .subckt line, and
    the element's devices name `in` and `out` themselves: the swap in the element's own
    reference (the top cell of its LVS) leaves the compare as it was, a match.  A swap is
    caught only by the LVS of a cell that instances the element (the line, the tile:
    tests above), where the instance lines connect pins by position."""
    res, _, ref = runs["element_own_port_swap"]
    assert ".subckt egret_element out in vctrl vdd vss" in ref
    assert res.matched, res.summary()
    assert res.reason == "netlists match"


# ---------------------------------------------------------------------------
# The verdict on stored and damaged files
# ---------------------------------------------------------------------------
MATCH_LOG = "INFO : Congratulations! Netlists match."


def _lvsdb(runs, case):
    res = runs[case][0]
    return C.lvsdb_path(res.run_dir, pdk.BUILD / "layout" / f"damage_{CASES[case][0]}.gds")


def test_unreadable_lvsdb_is_an_error_naming_it(runs):
    good = _lvsdb(runs, "element")
    assert C.lvs_verdict(MATCH_LOG, good).matched
    bad_dir = RUNS / "damage_truncated"
    shutil.rmtree(bad_dir, ignore_errors=True)
    bad_dir.mkdir(parents=True)
    cut = bad_dir / good.name
    data = good.read_bytes()
    cut.write_bytes(data[: len(data) * 9 // 10])      # the last tenth lost
    with pytest.raises(C.CheckError, match=re.escape(f"LVS database {cut} unreadable")):
        C.lvs_verdict(MATCH_LOG, cut)
    empty = bad_dir / "empty.lvsdb"
    empty.write_text("")
    with pytest.raises(C.CheckError, match=re.escape(f"LVS database {empty} holds no cross-reference")):
        C.lvs_verdict(MATCH_LOG, empty)
    with pytest.raises(C.CheckError, match=re.escape(f"LVS database {bad_dir / 'none.lvsdb'} missing")):
        C.lvs_verdict(MATCH_LOG, bad_dir / "none.lvsdb")
    with pytest.raises(C.CheckError, match="log holds no outcome"):
        C.lvs_verdict("LVS Total Run time 1.2 seconds", good)


def test_log_match_does_not_hide_a_parameter_warning(runs):
    """The kit pairs a device with a changed W 'with warning': even beside a log that said
    match, the verdict is a mismatch naming the device."""
    v = C.lvs_verdict(MATCH_LOG, _lvsdb(runs, "element_msw_w_past"))
    assert not v.matched
    assert v.reason.startswith("the kit's log says match but its cross-reference does not: device MSW "
                               "(layout $"), v.reason
    assert f"W (width) layout 1.6 vs schematic {1.6 * PAST:.10g}" in v.reason, v.reason


def test_planted_faults_refuse_a_copy_without_their_place(references):
    """A fault that finds no place raises, naming the fault file: it never plants nothing."""
    pump = references["pump"][1]
    with pytest.raises(faults.FaultDoesNotApply, match="lvs_size_past_tolerance.py: device line 'MNOPE'"):
        scale(pump, "MNOPE", "w", PAST)
    with pytest.raises(faults.FaultDoesNotApply, match="parameter ng= occurs 0 times on RXRB"):
        scale(pump, "RXRB", "ng", PAST)
    with pytest.raises(faults.FaultDoesNotApply, match="lvs_port_swap.diff: the hunk"):
        _swap(pump)                      # the pump holds no element
