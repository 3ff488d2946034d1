"""The specification's table (tests/fixtures/spec_table.md, copied from the specification by
the command in its first lines; the copy is held line for line against the specification itself,
which CI has beside the repository) against spec/egret_taps.yaml: every row of the specification is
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
SPECIFICATION = pdk.REPO.parent / "shared" / "MISSION.md"     # the specification, beside the repository
# the command the fixture's first lines say copied it (run in the repository); copy() below is it
COPY_COMMAND = ("grep -m1 '^Specification (' ../shared/MISSION.md; "
                "sed -n '/^| Figure | Limit |/,/^$/p' ../shared/MISSION.md")
SPEC = yaml.safe_load(pdk.SPEC_FILE.read_text())
UNITS = {"ps": "ps", "": "", "%": "%", "nA": "nA", "fJ": "fJ", "µs": "us", "LSB": "LSB", "µm²": "um^2", "µm": "um"}


def specification() -> str:
    """The specification's text; its absence is an error naming where it was looked for."""
    if not SPECIFICATION.is_file():
        raise FileNotFoundError(f"the specification is missing: {SPECIFICATION} (CI puts it beside the repository)")
    return SPECIFICATION.read_text(encoding="utf-8")


def copy(text: str) -> list[str]:
    """COPY_COMMAND done in Python on the specification's text: the first line starting
    'Specification (' (grep -m1), then every range of lines from one that starts
    '| Figure | Limit |' to the next empty line, both included (sed -n '/a/,/b/p': the end is
    looked for from the line after the start on, and a later start line opens a new range)."""
    lines = text.splitlines()
    out = [ln for ln in lines if ln.startswith("Specification (")][:1]
    inside = False
    for ln in lines:
        if not inside and ln.startswith("| Figure | Limit |"):
            inside = True
            out.append(ln)
        elif inside:
            out.append(ln)
            inside = ln != ""
    return out


def fixture_copy() -> tuple[str, list[str]]:
    """(the command the fixture's comment names, the fixture's lines after that comment)."""
    lines = FIXTURE.read_text(encoding="utf-8").splitlines()
    end = next(i for i, ln in enumerate(lines) if ln.rstrip().endswith("-->"))
    command = lines[end].strip().removesuffix("-->").strip()
    return command, lines[end + 1:]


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


def test_the_fixture_names_the_command_this_test_repeats():
    command, _ = fixture_copy()
    assert command == COPY_COMMAND, f"the fixture says it was copied by {command!r}; this test repeats {COPY_COMMAND!r}"


def test_the_fixture_is_the_specification_s_table_line_for_line():
    # A limit changed in the spec file and in the fixture together (droop 0.5 -> 0.505 LSB) passes
    # every other test here; the specification itself does not change, so the copy must equal it.
    want = copy(specification())
    assert len(want) == 1 + 2 + 12 + 1, want          # conditions line, head and rule, 12 rows, empty line
    assert want[0].startswith("Specification (1.2 V ±10%") and want[-1] == ""
    _, got = fixture_copy()
    diff = [(i, g, w) for i, (g, w) in enumerate(zip(got, want)) if g != w]
    assert not diff and len(got) == len(want), \
        f"the fixture differs from the specification (line, fixture, specification): {diff[:5]}; " \
        f"{len(got)} lines against {len(want)}"


def test_a_missing_specification_is_an_error_naming_it(monkeypatch, tmp_path):
    gone = tmp_path / "shared" / "MISSION.md"
    monkeypatch.setitem(globals(), "SPECIFICATION", gone)
    with pytest.raises(FileNotFoundError, match=re.escape(str(gone))):
        specification()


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
    assert set(p["specification"]) & {"minimum", "maximum"} == {b["kind"]}, f"{key}: sense of the spec limit"
    assert float(p["specification"][b["kind"]]) == b["value"], f"{key}: spec limit {p['specification']} vs {b['value']}"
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
