"""The specification table: every row of the brief, the brief's figure beside the project's,
milestone 1 closed (each row confirmed or revised with a reason), judging that can fail."""
import pytest

from egret_taps import pdk, spec

BRIEF_ROWS = ("t_rise_min", "tuning_ratio", "fall_shift", "leak_line_tt27", "leak_line_ff85", "energy_edge",
              "dll_lock_time", "hold_droop", "dnl_mc", "inl_mc", "element_area", "tile_core_area")


def test_every_brief_row_is_present_with_its_brief_limit():
    rows = spec.load()
    assert set(BRIEF_ROWS) <= set(rows), "a row of the brief's table was dropped"
    for key in BRIEF_ROWS:
        r = rows[key]
        assert r.brief_text, key
        assert r.bench.startswith("egret_taps."), key


def test_milestone_1_closed_with_reasons():
    for r in spec.load().values():
        assert r.status in ("confirmed", "revised"), r.key
        assert r.reason, f"{r.key}: every milestone-1 decision carries its reason"


def test_judging_fails_outside_the_limit_and_prints_both_limits():
    rows = spec.load()
    good = spec.Figure("t_rise_min", "typical", 55.0)
    bad = spec.Figure("t_rise_min", "typical", 61.0)
    assert good.judged(rows)["passed"] and not bad.judged(rows)["passed"]
    low = spec.Figure("tuning_ratio", "typical", 2.9)
    assert not low.judged(rows)["passed"]
    text = spec.table([good, bad], rows)
    assert "brief limit" in text and "FAIL" in text and "PASS" in text


def test_energy_limit_scales_with_vdd_squared_but_the_brief_figure_does_not():
    rows = spec.load()
    j = spec.Figure("energy_edge", "fast_hot", 17.0, vdd=1.32).judged(rows)
    assert j["passed"] and j["project_limit"] == "<= 18.15"
    assert j["brief_limit"] == "<= 15" and not j["brief_passed"]
    assert not spec.Figure("energy_edge", "typical", 15.5, vdd=1.2).judged(rows)["passed"]


def test_spec_rows_table_shows_brief_and_project():
    text = spec.rows_table()
    for key in ("<= 60 ps", "revised", ">= 3"):
        assert key in text
