"""The corners the code simulates are the spec's: for every corner of every PVT set, a deck
written by each deck builder (element, line, DLL, device benches) is read back and its MOS /
RES / CAP sections, supply and temperature are compared with spec/egret_taps.yaml, read here
as plain YAML."""
from __future__ import annotations

import re

import pytest
import yaml

from egret_taps import pdk, spice
from egret_taps.analysis import devices
from egret_taps.benches import _dll, _element, _line

SPEC = yaml.safe_load(pdk.SPEC_FILE.read_text())
COND = SPEC["default_conditions"]
ALL = sorted({c for cs in pdk.PVT_SETS.values() for c in cs}, key=lambda c: c.name)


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
