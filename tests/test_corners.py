"""The corners the code simulates are the spec's: for every corner of every PVT set, a deck
written by each deck builder (element, line, DLL, device benches) is read back and its MOS /
RES / CAP sections, supply and temperature are compared with spec/egret_taps.yaml, read here
as plain YAML. The spec file's pairing of each process corner with its resistor and capacitor
sections is itself held to a table written here (SECTIONS), and the kit's corner files are
read to confirm that the worst-case sections are the high sheet resistance and the high MIM
capacitance."""
from __future__ import annotations

import math
import re

import pytest
import yaml

from egret_taps import pdk, spice
from egret_taps.analysis import devices
from egret_taps.benches import _dll, _element, _line

SPEC = yaml.safe_load(pdk.SPEC_FILE.read_text())
COND = SPEC["default_conditions"]
ALL = sorted({c for cs in pdk.PVT_SETS.values() for c in cs}, key=lambda c: c.name)


# Process corner -> (cornerMOSlv, cornerRES, cornerCAP section), written here, not read from the
# spec file. The kit's MOS corner file names ss "worst case" and ff "best case"; its resistor and
# capacitor files have the same three steps (_typ, _bcs, _wcs), and _wcs is the high sheet
# resistance and the high specific capacitance (held below against the kit). So the slow corner
# takes the slow R and C (the largest RC: slowest edges, slowest DLL pump), the fast corner the
# small ones. A skewed corner is slow in one MOS type and fast in the other, neither worst nor best
# case: its R and C stay typical (the resistor and MIM layers are other process steps than the
# MOS threshold skew).
SECTIONS = {
    "tt": ("mos_tt", "res_typ", "cap_typ"),     # typical mean throughout
    "ss": ("mos_ss", "res_wcs", "cap_wcs"),     # worst case: slow MOS, highest R, highest C
    "ff": ("mos_ff", "res_bcs", "cap_bcs"),     # best case: fast MOS, lowest R, lowest C
    "sf": ("mos_sf", "res_typ", "cap_typ"),     # skewed: typical R and C
    "fs": ("mos_fs", "res_typ", "cap_typ"),     # skewed: typical R and C
}


def _level(q, v):
    return float(COND[q][v]) if isinstance(v, str) else float(v)


def spec_points(set_name: str) -> list[tuple[str, float, float]]:
    e = SPEC["pvt_sets"][set_name]
    if isinstance(e, list):
        return [(SPEC["corners"][n]["process"], _level("vdd", SPEC["corners"][n]["vdd"]),
                 _level("temperature", SPEC["corners"][n]["temperature"])) for n in e]
    procs = COND["corner"]["enumerate"] if e["process"] == "all" else e["process"]
    return [(p, _level("vdd", v), _level("temperature", t)) for p in procs for v in e["vdd"]
            for t in e["temperature"]]


def read_back(text: str) -> dict:
    libs = dict(re.findall(r"^\.lib\s+(cornerMOSlv|cornerRES|cornerCAP)\.lib\s+(\S+)", text, re.M))
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    vdd = re.search(r"^\.param\s+vdd=(\S+)", text, re.M) or re.search(r"^VDD\s+vdd\s+0\s+(\S+)", text, re.M)
    return dict(mos=libs.get("cornerMOSlv"), res=libs.get("cornerRES"), cap=libs.get("cornerCAP"),
                temp=float(temp.group(1)), vdd=float(vdd.group(1)))


BUILDERS = {
    "element": lambda c: _element.deck(_element.TB_CHAIN, c, {}, "op", "t").text,
    "line": lambda c: _line.deck("tb", c, {}, "op", "t", body="* body\n").text,
    "line_mismatch": lambda c: _line.deck("tb", c, {}, "op", "t", mismatch=True, body="* body\n").text,
    "dll": lambda c: _dll.deck(c, "t", "op", {}, {}, text="* body\n").text,
    "devices": lambda c: devices._head("t", c),
}


@pytest.mark.parametrize("set_name", sorted(SPEC["pvt_sets"]))
def test_pvt_sets_are_the_spec_sets(set_name):
    if SPEC["pvt_sets"][set_name] == [pdk.LAYOUT]:
        assert set_name not in pdk.PVT_SETS            # no PVT point: layout rows only
        return
    got = [(c.process, c.vdd, c.temp) for c in pdk.pvt_set(set_name)]
    assert got == spec_points(set_name)


@pytest.mark.parametrize("process", sorted(SECTIONS))
def test_each_process_corner_takes_the_sections_of_the_table(process):
    got = SPEC["corner_sections"].get(process)
    assert got is not None, f"the spec file pairs no sections with process corner {process}"
    assert (got["mos"], got["res"], got["cap"]) == SECTIONS[process], \
        f"{process}: the spec file pairs {got}, the table here {SECTIONS[process]}"
    assert pdk.sections(process) == dict(zip(("mos", "res", "cap"), SECTIONS[process]))


def test_the_table_covers_every_process_corner_of_the_spec_file():
    # five corners: tt, ss, ff and the skewed sf, fs (every MOS corner of the kit, test_spec_table)
    assert set(SPEC["corner_sections"]) == set(COND["corner"]["enumerate"]) == set(SECTIONS)


def _kit_sections(libname: str) -> dict[str, dict[str, float]]:
    """{section: {param: value}} of a kit corner file: the .param lines between `.lib <s>`
    and `.endl`; a value is a number or a product of numbers (cornerCAP's '1.1*1.5E-15')."""
    out, cur = {}, None
    for ln in (pdk.models_dir() / libname).read_text(errors="replace").splitlines():
        if m := re.match(r"^\s*\.lib\s+(\S+)\s*$", ln, re.I):
            cur = out.setdefault(m.group(1).lower(), {})
        elif re.match(r"^\s*\.endl\b", ln, re.I):
            cur = None
        elif cur is not None and (m := re.match(r"^\s*\.param\s+(\w+)\s*=\s*([0-9.eE+*-]+)\s*$", ln, re.I)):
            value = 1.0
            for factor in m.group(2).split("*"):
                value *= float(factor)
            cur[m.group(1).lower()] = value
    return out


def test_the_kit_calls_ss_the_worst_case_and_ff_the_best_case():
    text = (pdk.models_dir() / "cornerMOSlv.lib").read_text(errors="replace")
    m = re.search(r"worst case\s*=\s*(\w+),\s*best case\s*=\s*(\w+)", text, re.I)
    assert m, "cornerMOSlv.lib: its corner naming line (worst case=.., best case=..) is not found"
    assert m.groups() == ("ss", "ff")
    assert SECTIONS["ss"][1:] == ("res_wcs", "cap_wcs") and SECTIONS["ff"][1:] == ("res_bcs", "cap_bcs")


@pytest.mark.parametrize("sheet", ["rsh_rppd", "rsh_rsil", "rsh_rhigh"])
def test_res_wcs_is_the_highest_sheet_resistance_of_the_kit(sheet):
    # kit: rppd 234 / 260 / 286 ohm/sq (bcs / typ / wcs), rsil 6.02 / 7 / 7.98, rhigh 1020 / 1360 / 1700
    sec = _kit_sections("cornerRES.lib")
    r = {s: sec[f"res_{s}"][sheet] for s in ("bcs", "typ", "wcs")}
    assert r["bcs"] < r["typ"] < r["wcs"], f"cornerRES.lib {sheet}: {r}"
    for s in r:                                   # the Monte Carlo decks load the _mismatch sections
        assert sec[f"res_{s}_mismatch"][sheet] == r[s], f"res_{s}_mismatch {sheet}"
    # the sheet resistance is what the resistor models use (rppd is the project's resistor)
    model = (pdk.models_dir() / "resistors_mod.lib").read_text(errors="replace")
    assert re.search(rf"\+\s*rsh\s*=\s*{sheet}\b", model), f"resistors_mod.lib does not use {sheet}"


def test_cap_wcs_is_the_highest_mim_capacitance_of_the_kit():
    # kit: cmim 1.35 / 1.5 / 1.65 fF/um^2 (bcs / typ / wcs: 0.9, 1, 1.1 x 1.5 fF/um^2)
    sec = _kit_sections("cornerCAP.lib")
    c = {s: sec[f"cap_{s}"]["cap_carea"] for s in ("bcs", "typ", "wcs")}
    assert c["bcs"] < c["typ"] < c["wcs"], f"cornerCAP.lib cap_carea: {c}"
    assert math.isclose(c["wcs"] / c["typ"], 1.1, rel_tol=1e-9), c
    p = {s: sec[f"cap_{s}"]["cap_cpara"] for s in ("bcs", "typ", "wcs")}
    assert p["bcs"] < p["typ"] < p["wcs"], f"cornerCAP.lib cap_cpara: {p}"
    for s in c:
        assert sec[f"cap_{s}_mismatch"]["cap_carea"] == c[s], f"cap_{s}_mismatch"
    # cap_carea is cap_cmim's specific (area) capacitance: the core model's CJ
    model = (pdk.models_dir() / "capacitors_mod.lib").read_text(errors="replace")
    assert re.search(r"^\.model\s+cmim_core\s+C\s*\(.*\bCJ\s*=\s*cap_carea\b", model, re.M | re.I)


@pytest.mark.parametrize("builder", sorted(BUILDERS))
def test_every_deck_loads_the_spec_sections_supply_and_temperature(builder, tmp_path):
    for c in ALL:
        path = tmp_path / f"{builder}_{c.name}.sp"
        path.write_text(BUILDERS[builder](c))
        got = read_back(path.read_text())
        sec = SPEC["corner_sections"][c.process]
        suffix = "_mismatch" if builder == "line_mismatch" else ""
        assert got == dict(mos=sec["mos"] + suffix, res=sec["res"] + suffix, cap=sec["cap"] + suffix,
                           temp=c.temp, vdd=c.vdd), (builder, c.name)


def test_the_runner_gives_every_deck_one_thread():
    deck = spice.Deck("t", "* t\n.control\nop\n.endc\n.end\n")
    assert "set num_threads=1" in deck.with_threads()


def test_an_unknown_corner_is_an_error_naming_it():
    with pytest.raises(ValueError, match="xx"):
        pdk.Corner("xx")
    with pytest.raises(ValueError, match="nowhere"):
        pdk.corner_by_name("nowhere")
    with pytest.raises(ValueError, match="nope"):
        pdk.pvt_set("nope")
