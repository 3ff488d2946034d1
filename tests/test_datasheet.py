"""The datasheet generator (egret_taps.views.datasheet) on synthetic figures: pre/post-layout
mapping of the benches' stage names (DLL rows differ), Monte Carlo statistics, rows without
figures, failing rows, limits that scale with VDD, stale runs, and the exit status."""
import json

import pytest

from egret_taps import spec
from egret_taps.views import datasheet as ds

PRE, POST = ds.PRE, ds.POST


@pytest.fixture(scope="module")
def rows():
    return spec.load()


def fig(key, corner, value, stage="schematic", vdd=1.2, source="run.json", mtime=1.8e9, note=""):
    return dict(key=key, corner=corner, value=value, stage=stage, vdd=vdd, source=source, mtime=mtime, note=note)


def summary(rows, figs, key, mc=None):
    judged = [ds.judge(f, rows) for f in figs]
    return ds.summary_line(rows[key], [f for f in judged if f["key"] == key], mc)


# ------------------------------------------------------------------ stage mapping

@pytest.mark.parametrize("key, bench, stage, phase", [
    ("t_rise_min", "egret_taps.benches.element_delay", "schematic", PRE),
    ("t_rise_min", "egret_taps.benches.element_delay", "extracted", POST),   # pex_element
    ("energy_edge", "egret_taps.benches.element_energy", "", PRE),           # old files without stage
    ("element_area", "egret_taps.layout.element", "layout", POST),
    ("dll_lock_time", "egret_taps.benches.dll_lock", "extracted", PRE),      # DLL sch + extracted line
    ("dll_lock_time", "egret_taps.benches.dll_lock", "schematic", PRE),
    ("dll_lock_time", "egret_taps.benches.dll_lock", "post_layout", POST),   # DLL extracted too
    ("hold_droop", "egret_taps.benches.dll_droop", "extracted", PRE),        # DLL row without dll_ key
    ("hold_droop", "egret_taps.benches.dll_droop", "post_layout", POST),
])
def test_layout_phase_maps_each_bench_stage(key, bench, stage, phase):
    assert ds.layout_phase(key, stage, bench) == phase


def test_dll_rows_follow_the_spec_bench(rows):
    assert ds.is_dll_row("dll_lock_time") and ds.is_dll_row("hold_droop", rows["hold_droop"].bench)
    assert not ds.is_dll_row("t_rise_min", rows["t_rise_min"].bench)


# ------------------------------------------------------------------ pre/post side by side

def test_pre_and_post_layout_worst_each_with_its_corner(rows):
    figs = [fig("t_rise_min", "typical", 50.0), fig("t_rise_min", "slow_cold", 55.0, vdd=1.08),
            fig("t_rise_min", "typical", 58.0, stage="extracted"), fig("t_rise_min", "fast_hot", 40.0, "extracted", 1.32)]
    c = summary(rows, figs, "t_rise_min")
    assert c["pre"] == "55 ps (slow_cold)"
    assert c["post"] == "58 ps (typical)"
    assert c["verdict"] == "PASS" and c["margin"].startswith("+2 ps (post-layout, typical)")


def test_dll_extracted_line_is_pre_layout_and_post_layout_stage_is_post(rows):
    figs = [fig("dll_lock_time", "typical", 0.2, stage="extracted"),
            fig("dll_lock_time", "slow_cold", 0.45, stage="extracted", vdd=1.08),
            fig("dll_lock_time", "typical", 0.9, stage="post_layout")]
    c = summary(rows, figs, "dll_lock_time")
    assert c["pre"] == "0.45 us (slow_cold)" and c["post"] == "0.9 us (typical)"
    only_line = summary(rows, figs[:2], "dll_lock_time")
    assert only_line["post"] == ds.NOT_MEASURED and only_line["verdict"] == "PASS (pre-layout only)"


def test_area_rows_show_in_the_post_layout_column(rows):
    c = summary(rows, [fig("element_area", "layout", 33.5, stage="layout", vdd=None)], "element_area")
    assert c["post"] == "33.5 um^2 (layout)" and "layout only" in c["pre"] and c["verdict"] == "PASS"


# ------------------------------------------------------------------ not measured / fail

def test_row_without_figures_is_not_measured_never_pass(rows):
    text, _ = ds.render(rows, [fig("t_rise_min", "typical", 50.0)])
    dnl_line = next(line for line in text.splitlines() if line.startswith("| DNL, Monte Carlo |"))
    assert "not measured" in dnl_line and "PASS" not in dnl_line
    assert summary(rows, [], "hold_droop")["verdict"] == ds.NOT_MEASURED


def test_one_failing_corner_fails_the_row(rows):
    figs = [fig("tuning_ratio", "typical", 4.5), fig("tuning_ratio", "fast_hot", 2.9, vdd=1.32)]
    c = summary(rows, figs, "tuning_ratio")
    assert c["verdict"] == "FAIL" and c["margin"].startswith("-0.1")
    text, judged = ds.render(rows, figs)
    assert "FAIL their project limit" in text and len(ds.failures(judged)) == 1


def test_figures_are_judged_again_against_the_current_table(rows):
    stale = dict(fig("t_rise_min", "typical", 61.0), passed=True, project_limit="<= 70", margin=9.0)
    j = ds.judge(stale, rows)
    assert not j["passed"] and j["project_limit"] == "<= 60" and j["margin"] == pytest.approx(-1.0)


# ------------------------------------------------------------------ VDD-scaled limit

def test_vdd_scaled_limit_is_shown_at_the_worst_corner_vdd(rows):
    figs = [fig("energy_edge", "typical", 12.0), fig("energy_edge", "fast_hot", 17.0, vdd=1.32)]
    c = summary(rows, figs, "energy_edge")
    # worst margin: typical 15 - 12 = 3.0, fast_hot 18.15 - 17 = 1.15 -> fast_hot, judged at 18.15
    assert c["pre"] == "17 fJ (fast_hot)"
    assert "<= 18.15 fJ at 1.32 V (pre-layout, fast_hot)" in c["project"]
    assert c["verdict"] == "PASS (pre-layout only)" and c["brief_met"] == "no"      # brief: flat 15 fJ
    low = summary(rows, [fig("energy_edge", "slow_cold", 13.0, vdd=1.08)], "energy_edge")
    assert low["verdict"] == "FAIL" and "<= 12.15 fJ at 1.08 V" in low["project"]


def test_vdd_scaled_row_without_vdd_is_not_passed(rows):
    j = ds.judge(fig("energy_edge", "typical", 1.0, vdd=None), rows)
    assert not j["passed"] and "unknown VDD" in j["project_limit"]


def test_per_corner_table_limit_agrees_with_judgement(rows):
    judged = [ds.judge(fig("energy_edge", "fast_hot", 17.0, vdd=1.32, source="element_energy_short.json"), rows)]
    line = ds.corner_lines(rows, judged)[-1]
    assert "<= 18.15 fJ" in line and "PASS" in line and "element_energy_short.json" in line


# ------------------------------------------------------------------ Monte Carlo

def samples(worsts):
    return [{"seed": i, "dnl_lsb": [0.01, -w, 0.0], "inl_lsb": [w / 2, 0.0, 0.0]} for i, w in enumerate(worsts)]


def test_mc_stats_of_the_worst_per_sample():
    st = ds.mc_stats(samples([0.1, 0.2, 0.3]), "dnl_lsb")
    assert st["n"] == 3 and st["mean"] == pytest.approx(0.2) and st["worst"] == pytest.approx(0.3)
    assert st["sigma"] == pytest.approx(0.1)
    assert ds.mc_stats(samples([0.1, 0.2, 0.3]), "inl_lsb")["worst"] == pytest.approx(0.15)


def test_mc_data_is_matched_to_the_figure_of_its_run(rows):
    other = {"name": "old_line_dnl_inl_typical.json", "mtime": 2e9, "data": {"samples": samples([0.5, 0.6])}}
    mine = {"name": "line_dnl_inl_typical.json", "mtime": 1e9, "data": {"samples": samples([0.1, 0.2, 0.3])}}
    f = fig("dnl_mc", "MC 3 seeds typical", 0.3)
    m = ds.match_mc(f, "dnl_lsb", [other, mine])
    assert m["source"] == "line_dnl_inl_typical.json" and m["n"] == 3
    assert ds.match_mc(fig("dnl_mc", "MC", 0.25), "dnl_lsb", [other, mine]) is None
    text, _ = ds.render(rows, [f, fig("inl_mc", "MC 3 seeds typical", 0.15)], [other, mine])
    dnl_line = next(line for line in text.splitlines() if line.startswith("| DNL, Monte Carlo |"))
    assert "mean 0.2, sigma 0.1, worst 0.3 LSB, N = 3" in dnl_line and "| PASS" in dnl_line
    inl_line = next(line for line in text.splitlines() if line.startswith("| INL, Monte Carlo |"))
    assert "worst 0.15 LSB, N = 3" in inl_line
    assert "## Monte Carlo" in text


def test_statistical_row_without_its_samples_says_so(rows):
    c = summary(rows, [fig("dnl_mc", "MC 30 seeds typical", 0.12)], "dnl_mc", None)
    assert "no Monte Carlo data" in c["mc"]


# ------------------------------------------------------------------ stale runs, dates

def test_newest_run_wins_and_sources_and_dates_are_printed(rows):
    old = fig("t_rise_min", "typical", 70.0, source="element_delay_short.json", mtime=1.7e9)
    new = fig("t_rise_min", "typical", 50.0, source="element_delay_typical.json", mtime=1.8e9)
    text, judged = ds.render(rows, [old, new])
    assert [f["value"] for f in judged] == [50.0]
    assert "Superseded" in text and "element_delay_short.json" in text
    assert ds.fmt_date(1.8e9) in text and "element_delay_typical.json" in text
    text2, _ = ds.render(rows, [new, fig("fall_shift", "typical", 1.0, mtime=1.7e9)])
    assert f"Runs: {ds.fmt_date(1.7e9)} to {ds.fmt_date(1.8e9)}" in text2


# ------------------------------------------------------------------ main: file written, exit status

def test_main_writes_the_file_and_fails_loudly(tmp_path):
    figures, mc, out = tmp_path / "figures", tmp_path / "line", tmp_path / "datasheet.md"
    figures.mkdir()
    mc.mkdir()
    (figures / "element_delay_short.json").write_text(json.dumps([fig("t_rise_min", "typical", 50.0)]))
    assert ds.main(figures, mc, out) == 0 and "| PASS" in out.read_text()
    (figures / "element_energy_short.json").write_text(json.dumps([fig("energy_edge", "typical", 16.0)]))
    out.unlink()
    assert ds.main(figures, mc, out) == 1
    assert "FAIL" in out.read_text()
