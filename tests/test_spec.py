"""The specification table and its judging: every gate has a case just past its limit, on
each side and kind, that must fail, and one just inside that must pass; figures that are no
number fail; a figure at a corner, stage or part its row does not name is an error. The cases
are parametrised over the rows read from the spec, so a new row gets them without a new test."""
from __future__ import annotations

import math

import pytest

from egret_taps import pdk, spec

ROWS = spec.load()
REL = 1e-3


def _where(r: spec.Row) -> tuple[str, str]:
    """A (corner, stage) the row is judged at."""
    stage = r.stages()[0]
    return spec.corner_label(r.corners(stage=stage)[0]), stage


def _fig(r: spec.Row, value, part: str | None = None, **kw) -> spec.Figure:
    corner, stage = _where(r)
    return spec.Figure(r.key, kw.pop("corner", corner), value, stage=kw.pop("stage", stage),
                       part=(r.parts[0] if r.parts else "") if part is None else part, **kw)


@pytest.mark.parametrize("key", sorted(ROWS))
def test_just_past_the_limit_fails_and_just_inside_passes(key):
    r = ROWS[key]
    lim = r.project.value
    past, inside = (lim * (1 + REL), lim * (1 - REL)) if r.project.kind == "maximum" else \
        (lim * (1 - REL), lim * (1 + REL))
    for part in (r.parts or ("",)):
        assert not _fig(r, past, part).judged(ROWS)["passed"], (key, part, past)
        assert _fig(r, inside, part).judged(ROWS)["passed"], (key, part, inside)
        assert _fig(r, lim, part).judged(ROWS)["passed"], (key, part, "at the limit")
        j = _fig(r, past, part).judged(ROWS)
        assert j["margin"] < 0 and _fig(r, inside, part).judged(ROWS)["margin"] > 0


@pytest.mark.parametrize("key", sorted(ROWS))
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None, "12"], ids=["nan", "inf", "-inf", "missing", "text"])
def test_a_figure_that_is_no_finite_number_fails(key, bad):
    j = _fig(ROWS[key], bad).judged(ROWS)
    assert not j["passed"] and not j["spec_passed"]


@pytest.mark.parametrize("key", sorted(ROWS))
def test_a_corner_stage_or_part_the_row_does_not_name_is_an_error(key):
    r = ROWS[key]
    others = [c.name for c in pdk.pvt_set("signoff") if c.id not in r.corners()] + \
        ([pdk.LAYOUT] if pdk.LAYOUT not in r.corners() else [])
    assert others
    with pytest.raises(spec.SpecError, match="corner"):
        _fig(r, r.project.value, corner=others[0]).judged(ROWS)
    with pytest.raises(spec.SpecError, match="stage"):
        _fig(r, r.project.value, stage="extracted").judged(ROWS)
    with pytest.raises(spec.SpecError, match="part"):
        _fig(r, r.project.value, part="nopart").judged(ROWS)
    missing_stage = [s for s in spec.STAGES if s not in r.stages()]
    for s in missing_stage:                   # e.g. the layout rows have no schematic stage
        with pytest.raises(spec.SpecError, match="corner"):
            _fig(r, r.project.value, stage=s).judged(ROWS)
    with pytest.raises(spec.SpecError, match="unknown row"):
        spec.Figure("no_such_row", "typical", 1.0).judged(ROWS)


def test_a_400_by_200_um_tile_fails_and_a_299_um_square_one_passes():
    r = ROWS["tile_core_area"]
    def sides(w, h):
        return [spec.Figure("tile_core_area", "layout", v, stage="post_layout", part=p).judged(ROWS)["passed"]
                for p, v in (("width", w), ("height", h))]
    assert sides(400.0, 200.0) == [False, True]
    assert sides(200.0, 400.0) == [True, False]
    assert sides(299.0, 299.0) == [True, True]
    assert r.parts == ("width", "height") and r.project == spec.Limit("maximum", 300.0)


def test_an_element_of_40_1_um2_fails():
    f = spec.Figure("element_area", "layout", 40.1, stage="post_layout")
    assert not f.judged(ROWS)["passed"]
    assert spec.Figure("element_area", "layout", 39.9, stage="post_layout").judged(ROWS)["passed"]


def test_energy_is_15_fj_flat_on_each_edge_at_every_supply():
    r = ROWS["energy_edge"]
    assert r.project == spec.Limit("maximum", 15.0) and r.parts == ("rising edge", "falling edge")
    for c in pdk.pvt_set("short"):
        for part in r.parts:
            f = spec.Figure("energy_edge", c.name, 15.1, part=part, vdd=c.vdd)
            assert not f.judged(ROWS)["passed"], (c.name, part)
            assert f.judged(ROWS)["project_limit"] == "<= 15"


def test_a_limit_never_scales_and_is_never_looser_than_the_specification(tmp_path):
    text = pdk.SPEC_FILE.read_text()
    scaled = text.replace("spec: {maximum: 15}", "spec: {maximum: 15, scale: vdd_squared, reference_vdd: 1.2}")
    assert scaled != text
    (tmp_path / "scaled.yaml").write_text(scaled)
    with pytest.raises(spec.SpecError, match="never scales"):
        spec.load(tmp_path / "scaled.yaml")
    looser = text.replace("spec: {maximum: 60}", "spec: {maximum: 61}")
    (tmp_path / "looser.yaml").write_text(looser)
    with pytest.raises(spec.SpecError, match="looser"):
        spec.load(tmp_path / "looser.yaml")
    revised = text.replace("status: confirmed", "status: revised", 1)
    (tmp_path / "revised.yaml").write_text(revised)
    with pytest.raises(spec.SpecError, match="confirmed"):
        spec.load(tmp_path / "revised.yaml")
    for attr in ("scale", "at", "reference_vdd"):
        assert not hasattr(spec.Limit("maximum", 1.0), attr)


def test_milestone_1_closed_with_reasons():
    for r in ROWS.values():
        assert r.status == "confirmed" and r.reason, r.key
        assert r.bench.startswith("egret_taps."), r.key


def test_every_row_is_judged_in_ci_and_at_signoff():
    for r in ROWS.values():
        assert r.sets("ci") and r.sets("signoff"), r.key
        for stage in r.stages("ci"):           # what CI judges, sign-off judges too
            assert set(r.corners("ci", stage)) <= set(r.corners("signoff", stage)), r.key


def test_rows_the_specification_holds_over_every_corner_are_signed_off_at_45():
    """The specification's conditions (1.2 V +-10 %, -40..85 degC, every process corner) hold for every
    row its own words do not narrow: those rows' sign-off sets are all 45 corners, both stages."""
    narrowed = {"t_rise_min": 1, "leak_line_tt27": 1, "leak_line_ff85": 3, "element_area": 1, "tile_core_area": 1}
    for r in ROWS.values():
        for stage in r.stages("signoff"):
            n = len(r.corners("signoff", stage))
            assert n == narrowed.get(r.key, 45), (r.key, stage, n)
        if r.key not in ("element_area", "tile_core_area"):
            assert r.stages("signoff") == spec.STAGES, r.key


def test_numeric_conditions_are_read_from_the_spec():
    assert ROWS["dll_lock_time"].condition("window") == 0.25
    assert ROWS["dll_lock_time"].condition("total_delay") == 2.0e-9
    assert ROWS["hold_droop"].condition("hold") == 1.0e-3
    assert ROWS["dnl_mc"].condition("samples") == 30
    with pytest.raises(spec.SpecError, match="no numeric condition 'nothing'"):
        ROWS["dnl_mc"].condition("nothing")
    assert spec.control_range(1.32) == (0.0, 1.32)


def test_the_table_prints_figure_corner_stage_value_limit_margin_pass():
    figs = [spec.Figure("t_rise_min", "typical", 55.0), spec.Figure("t_rise_min", "typical", 61.0)]
    text = spec.table(figs, ROWS)
    head = text.splitlines()[0]
    for col in ("figure", "corner", "stage", "value", "limit", "spec", "margin", "pass"):
        assert col in head
    assert "FAIL" in text and "PASS" in text
    assert "<= 60 ps" in spec.rows_table(ROWS)


def _margin_cells(figs) -> list[str]:
    lines = spec.table(figs, ROWS).splitlines()
    col = [c.strip() for c in lines[0].split("|")].index("margin")
    return [[c.strip() for c in ln.split("|")][col] for ln in lines[2:]]


def test_the_table_prints_each_margin_in_its_rows_unit():
    """figure | corner | stage | value | limit | margin | pass: the margin carries the row's unit,
    signed; a dimensionless row (the tuning ratio) prints none; a figure that is no number, NaN."""
    figs = [spec.Figure("t_rise_min", "typical", 45.6), spec.Figure("energy_edge", "fast_hot", 17.94, part="rising edge"),
            spec.Figure("hold_droop", "typical", 0.29), spec.Figure("tuning_ratio", "typical", 5.2),
            spec.Figure("fall_shift", "typical", math.nan)]
    assert _margin_cells(figs) == ["+14.4 ps", "-2.94 fJ", "+0.21 LSB", "+2.2", "NaN"]
    for key, r in ROWS.items():
        corner, stage = _where(r)
        inside = r.project.value * (0.5 if r.project.kind == "maximum" else 2.0)
        cell, = _margin_cells([_fig(r, inside)])
        assert cell == f"{r.project.margin(inside):+.3g} {r.unit}".strip() and cell.startswith("+"), (key, cell)
        assert cell.endswith(f" {r.unit}") if r.unit else not cell[-1].isalpha(), (key, cell)


def test_points_are_every_corner_stage_and_part_of_the_row():
    r = ROWS["energy_edge"]
    ci = r.points("ci")
    assert len(ci) == len(set(ci)) == 3 * 2 * 2            # short set x 2 stages x 2 edges
    assert set(r.points()) == {(c, s, p) for s in r.stages() for c in r.corners(stage=s) for p in r.parts}
    assert r.points("ci", "post_layout") == tuple(x for x in ci if x[1] == "post_layout")
    assert ROWS["element_area"].points() == ((pdk.LAYOUT, "post_layout", ""),)
