"""The specification's table (tests/fixtures/spec_table.md, copied from the specification by
the command in its first lines) against spec/egret_taps.yaml: every row of the specification is
in the spec file with the specification's number and sense, the project limit is the
specification's or tighter, and the spec file's conditions are the specification's conditions
line. The spec file is read here as plain YAML (not through egret_taps.spec), so a parser error
there cannot hide a wrong limit."""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest
import yaml

from egret_taps import pdk

FIXTURE = Path(__file__).parent / "fixtures" / "spec_table.md"
SPEC = yaml.safe_load(pdk.SPEC_FILE.read_text())
UNITS = {"ps": "ps", "": "", "%": "%", "nA": "nA", "fJ": "fJ", "µs": "us", "LSB": "LSB", "µm²": "um^2", "µm": "um"}


def spec_rows() -> dict[str, dict]:
    """figure cell -> {kind, value, unit, per_side} parsed from the specification's limit cell."""
    out = {}
    for ln in FIXTURE.read_text().splitlines():
        m = re.fullmatch(r"\|\s*(.+?)\s*\|\s*(.+?)\s*\|", ln)
        if not m or m.group(1) in ("Figure", "---"):
            continue
        figure, cell = m.groups()
        lm = re.fullmatch(r"(≤|≥|within)\s*([0-9.]+)(?:\s*×\s*([0-9.]+))?\s*(.*)", cell)
        assert lm, f"specification limit cell not understood: {cell!r}"
        sense, a, b, unit = lm.groups()
        if b is not None:
            assert a == b, f"{figure}: a non-square side limit {cell!r}"
        out[figure] = dict(kind="minimum" if sense == "≥" else "maximum", value=float(a),
                           unit=UNITS[unit.strip()], per_side=b is not None)
    return out


def conditions_line() -> str:
    m = re.search(r"^Specification \((.*)\):$", FIXTURE.read_text(), re.M)
    assert m, "the specification's conditions line is missing from the fixture"
    return m.group(1)


def test_fixture_holds_the_twelve_rows_of_the_specification():
    rows = spec_rows()
    assert len(rows) == 12, sorted(rows)
    assert rows["Tuning ratio, max/min"] == dict(kind="minimum", value=3.0, unit="", per_side=False)
    assert rows["Tile core area"]["per_side"] and rows["Tile core area"]["value"] == 300.0


@pytest.mark.parametrize("figure", sorted(spec_rows()))
def test_spec_row_has_the_spec_limit_and_a_project_limit_as_tight(figure):
    b = spec_rows()[figure]
    found = [(k, p) for k, p in SPEC["parameters"].items() if p.get("spec_row") == figure]
    assert len(found) == 1, f"specification row {figure!r} is in the spec file {len(found)} times"
    key, p = found[0]
    assert p["unit"] == b["unit"], f"{key}: unit {p['unit']!r}, the specification's {b['unit']!r}"
    assert set(p["spec_limit"]) & {"minimum", "maximum"} == {b["kind"]}, f"{key}: sense of the spec limit"
    assert float(p["spec_limit"][b["kind"]]) == b["value"], f"{key}: spec limit {p['spec_limit']} vs {b['value']}"
    assert set(p["spec"]) & {"minimum", "maximum"} == {b["kind"]}, f"{key}: sense of the project limit"
    proj = float(p["spec"][b["kind"]])
    assert proj <= b["value"] if b["kind"] == "maximum" else proj >= b["value"], f"{key}: project {proj} looser"
    assert not {"scale", "reference_vdd"} & set(p["spec"]), f"{key}: a scaled limit"
    assert (p["spec"].get("per") == "side") == b["per_side"], f"{key}: per-side judging"


def test_every_row_of_the_spec_file_is_a_spec_row():
    figures = set(spec_rows())
    assert {p["spec_row"] for p in SPEC["parameters"].values()} == figures


def test_spec_conditions_are_the_specification_conditions_line():
    line = conditions_line()
    m = re.match(r"([0-9.]+) V ±([0-9.]+)%, [−-]([0-9.]+) to ([0-9.]+) °C; the load is the next element plus "
                 r"([0-9.]+) fF", line)
    assert m, f"conditions line not understood: {line!r}"
    vnom, tol, tmin, tmax, extra_ff = (float(x) for x in m.groups())
    c = SPEC["default_conditions"]
    assert c["vdd"]["typical"] == vnom
    assert math.isclose(c["vdd"]["minimum"], vnom * (1 - tol / 100), rel_tol=1e-9)
    assert math.isclose(c["vdd"]["maximum"], vnom * (1 + tol / 100), rel_tol=1e-9)
    assert c["temperature"]["minimum"] == -tmin and c["temperature"]["maximum"] == tmax
    assert c["temperature"]["minimum"] < c["temperature"]["typical"] < c["temperature"]["maximum"]
    assert c["cload"]["elements"] == 1 and math.isclose(c["cload"]["extra"], extra_ff * 1e-15, rel_tol=1e-9)


def test_spec_process_corners_are_every_mos_corner_of_the_kit():
    kit = {s[len("mos_"):] for s in pdk.corner_sections("cornerMOSlv.lib")
           if re.fullmatch(r"mos_[a-z]{2}", s)}
    assert set(SPEC["default_conditions"]["corner"]["enumerate"]) == kit
    assert set(SPEC["corner_sections"]) == kit


def test_signoff_set_spans_every_condition():
    s = SPEC["pvt_sets"]["signoff"]
    assert s["process"] == "all"
    assert s["vdd"] == ["minimum", "typical", "maximum"] and s["temperature"] == ["minimum", "typical", "maximum"]
    got = {(c.process, c.vdd, c.temp) for c in pdk.pvt_set("signoff")}
    c = SPEC["default_conditions"]
    want = {(p, float(c["vdd"][v]), float(c["temperature"][t])) for p in c["corner"]["enumerate"]
            for v in ("minimum", "typical", "maximum") for t in ("minimum", "typical", "maximum")}
    assert got == want and len(got) == 45
