"""The datasheet generator (egret_taps.views.datasheet) on synthetic figures (no simulation).

Gate cases parametrised over the rows read from the spec (a new row gets them): just past the
limit the row FAILs in the summary, just inside it does not; NaN, inf, -inf and a missing value
fail; a row without figures reads "not measured", never PASS; a figure at a corner, stage or
part its row does not name is an error naming the row and the file. Then: pre/post-layout worst
each with its corner and part, one failing corner fails the row, the newest run wins, Monte
Carlo statistics, the commit in the header, the unmet list at the end, the exit status, and
committed_is_current() on synthetic datasheets."""
from __future__ import annotations

import json
import math
import re

import pytest

from egret_taps import pdk, spec, unmet
from egret_taps.views import datasheet as ds

ROWS = spec.load()
REL = 1e-3


def fig(key, corner, value, stage="schematic", part="", source="run.json", mtime=1.8e9, note="", vdd=None):
    return dict(key=key, corner=corner, value=value, stage=stage, part=part, source=source, mtime=mtime,
                note=note, vdd=vdd)


def summary(figs, key, mc=None):
    judged = [ds.judge(f, ROWS) for f in figs]
    return ds.summary_line(ROWS[key], [f for f in judged if f["key"] == key], mc)


def summary_cells(text: str, row: spec.Row) -> dict:
    """The summary line of `row` in a rendered datasheet, as {column key: cell}."""
    lines = text.splitlines()
    at = lines.index(ds.summary_head_line())
    for line in lines[at + 2:]:
        cells = ds.md_cells(line)
        if cells and cells[0] == row.display:
            return dict(zip([k for k, _ in ds.SUMMARY_HEAD], cells))
    raise AssertionError(f"no summary line for {row.key}")


def first_corner(r: spec.Row, stage: str) -> str:
    return spec.corner_label(r.corners(stage=stage)[0])


def past_and_inside(r: spec.Row) -> tuple[float, float]:
    v = r.project.value
    assert v != 0, f"{r.key}: a limit of 0 has no relative case; give the row an absolute one"
    return (v * (1 + REL), v * (1 - REL)) if r.project.kind == "maximum" else (v * (1 - REL), v * (1 + REL))


def inside_all(r: spec.Row) -> list[dict]:
    """A figure just inside the limit at every required point of the row."""
    _, inside = past_and_inside(r)
    return [fig(r.key, spec.corner_label(c), inside, s, p) for c, s, p in sorted(r.points())]


# every (row, stage, part) the spec judges: the gate cases run at the row's first corner there
GATES = [(r.key, s, p) for r in ROWS.values() for s in r.stages() for p in (r.parts or ("",))]
GATE_IDS = [f"{k}-{s}" + (f"-{p.replace(' ', '_')}" if p else "") for k, s, p in GATES]


# ------------------------------------------------------------------ gate cases, per row of the spec

def test_every_row_and_stage_has_gate_cases():
    assert {k for k, _, _ in GATES} == set(ROWS)
    for r in ROWS.values():
        assert {(s, p) for k, s, p in GATES if k == r.key} == {(s, p) for s in r.stages() for p in (r.parts or ("",))}


@pytest.mark.parametrize("key, stage, part", GATES, ids=GATE_IDS)
def test_just_past_the_limit_fails_the_row_and_just_inside_does_not(key, stage, part):
    r = ROWS[key]
    past, inside = past_and_inside(r)
    corner = first_corner(r, stage)
    text, judged = ds.render(ROWS, [fig(key, corner, past, stage, part)])
    cells = summary_cells(text, r)
    assert cells["verdict"] == ds.FAIL and cells["margin"].startswith("-"), cells
    assert len(ds.failures(judged)) == 1 and "FAIL their project limit" in text
    assert f"({ds.PHASE[stage]}, {corner}" in cells["margin"] and (part in cells["margin"])
    text, judged = ds.render(ROWS, [fig(key, corner, inside, stage, part)])
    cells = summary_cells(text, r)
    complete = len(r.points()) == 1
    assert cells["verdict"] == (ds.PASS if complete else ds.PASS_PARTIAL), cells
    assert cells["margin"].startswith("+") and not ds.failures(judged)


@pytest.mark.parametrize("key, stage, part", [g for g in GATES if ROWS[g[0]].parts], ids=[
    i for g, i in zip(GATES, GATE_IDS) if ROWS[g[0]].parts])
def test_one_part_past_the_limit_fails_the_row_among_parts_inside(key, stage, part):
    r = ROWS[key]
    past, _ = past_and_inside(r)
    figs = [f for f in inside_all(r) if not (f["stage"] == stage and f["part"] == part
                                             and f["corner"] == first_corner(r, stage))]
    figs.append(fig(key, first_corner(r, stage), past, stage, part))
    c = summary(figs, key)
    assert c["verdict"] == ds.FAIL
    assert c["margin"].endswith(f"({ds.PHASE[stage]}, {first_corner(r, stage)}, {part})")
    col = "pre" if stage == "schematic" else "post"
    assert c[col] == f"{past:.4g} {r.unit} ({first_corner(r, stage)}, {part})"


@pytest.mark.parametrize("key", sorted(ROWS))
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None], ids=["nan", "inf", "-inf", "missing"])
def test_a_figure_that_is_no_finite_number_fails_the_row(key, bad):
    r = ROWS[key]
    figs = inside_all(r)
    figs[0] = dict(figs[0], value=bad)          # every other required point is inside
    c = summary(figs, key)
    assert c["verdict"] == ds.FAIL and c["spec_met"] == "no", c
    text, judged = ds.render(ROWS, figs)
    assert summary_cells(text, r)["verdict"] == ds.FAIL and len(ds.failures(judged)) == 1


@pytest.mark.parametrize("key", sorted(ROWS))
def test_a_row_without_figures_is_not_measured_never_pass(key):
    r = ROWS[key]
    others = [f for o in ROWS.values() if o.key != key for f in inside_all(o)]
    text, _ = ds.render(ROWS, others)
    cells = summary_cells(text, r)
    assert cells["verdict"] == ds.NOT_MEASURED and cells["margin"] == ""
    assert not any("PASS" in c for c in cells.values()), cells
    assert cells["measured"] == f"0 of {len(r.points())}"
    for col, stage in (("pre", "schematic"), ("post", "post_layout")):
        if stage in r.stages():
            assert cells[col] == ds.NOT_MEASURED
        else:
            assert cells[col].startswith("- (not judged") or cells[col] == "- (layout only)"
    # and every other row, measured at every required point just inside, reads PASS
    assert all(summary_cells(text, o)["verdict"] == ds.PASS for o in ROWS.values() if o.key != key)


@pytest.mark.parametrize("key", sorted(ROWS))
def test_a_corner_stage_or_part_the_row_does_not_name_is_an_error_naming_row_and_file(key):
    r = ROWS[key]
    stage = r.stages()[0]
    part = r.parts[0] if r.parts else ""
    ok = fig(key, first_corner(r, stage), r.project.value, stage, part, source="bench_x.json")
    ds.render(ROWS, [ok])                                     # the row's own point is fine
    off = [c.name for c in pdk.pvt_set("signoff") if c.id not in r.corners(stage=stage)] + \
        ([pdk.LAYOUT] if pdk.LAYOUT not in r.corners(stage=stage) else [])
    bad = [dict(ok, corner=off[0]),                            # a corner the row is not judged at
           dict(ok, stage="extracted"), dict(ok, stage="layout"), dict(ok, stage=None),   # old / no stage
           dict(ok, part="no such part")]
    bad += [dict(ok, stage=s) for s in spec.STAGES if s not in r.stages()]        # a stage it does not name
    if r.parts:
        bad.append(dict(ok, part=""))
    for b in bad:
        with pytest.raises(spec.SpecError) as exc:
            ds.render(ROWS, [ok, b])
        assert key in str(exc.value) and "bench_x.json" in str(exc.value), (b, str(exc.value))


def test_a_figure_of_an_unknown_row_is_an_error_naming_the_file():
    with pytest.raises(spec.SpecError, match=r"old\.json.*no_such_row"):
        ds.render(ROWS, [fig("no_such_row", "typical", 1.0, source="old.json")])


# ------------------------------------------------------------------ pre/post side by side, parts

def test_pre_and_post_layout_worst_each_with_its_corner():
    figs = [fig("fall_shift", "typical", 1.0), fig("fall_shift", "ss_1.08V_-40C", 2.0),
            fig("fall_shift", "typical", 3.0, "post_layout"), fig("fall_shift", "fast_hot", 2.5, "post_layout")]
    c = summary(figs, "fall_shift")
    assert c["pre"] == "2 % (slow_cold)"                        # a PVT id prints as its named corner
    assert c["post"] == "3 % (typical)"
    assert c["margin"] == "+7 % (post-layout, typical)"
    assert c["measured"] == "4 of 90" and c["verdict"] == ds.PASS_PARTIAL


def test_a_row_measured_at_every_required_point_reads_pass():
    figs = [fig("t_rise_min", "typical", 56.0), fig("t_rise_min", "typical", 58.0, "post_layout")]
    c = summary(figs, "t_rise_min")
    assert c["measured"] == "2 of 2" and c["verdict"] == ds.PASS and c["spec_met"] == "yes"
    assert summary(figs[:1], "t_rise_min")["verdict"] == ds.PASS_PARTIAL


def test_a_row_with_parts_shows_its_worst_part_and_corner():
    figs = [fig("energy_edge", "typical", 12.0, part="rising edge"),
            fig("energy_edge", "typical", 9.0, part="falling edge"),
            fig("energy_edge", "fast_hot", 14.9, part="falling edge"),
            fig("energy_edge", "fast_hot", 14.0, part="rising edge"),
            fig("energy_edge", "typical", 16.0, "post_layout", part="rising edge")]
    c = summary(figs, "energy_edge")
    assert c["pre"] == "14.9 fJ (fast_hot, falling edge)"
    assert c["post"] == "16 fJ (typical, rising edge)"
    assert c["verdict"] == ds.FAIL and c["margin"] == "-1 fJ (post-layout, typical, rising edge)"


def test_a_400_by_200_um_tile_fails_on_its_width_and_a_297_by_280_um_one_passes():
    wide = [fig("tile_core_area", "layout", 400.0, "post_layout", "width"),
            fig("tile_core_area", "layout", 200.0, "post_layout", "height")]
    c = summary(wide, "tile_core_area")
    assert c["verdict"] == ds.FAIL and c["post"] == "400 um (layout, width)" and c["pre"] == "- (layout only)"
    ok = [fig("tile_core_area", "layout", 297.5, "post_layout", "width"),
          fig("tile_core_area", "layout", 279.69, "post_layout", "height")]
    c = summary(ok, "tile_core_area")
    assert c["verdict"] == ds.PASS and c["measured"] == "2 of 2" and c["margin"].endswith("(post-layout, layout, width)")


def test_one_failing_corner_fails_the_row():
    figs = [fig("tuning_ratio", "typical", 4.5), fig("tuning_ratio", "fast_hot", 2.9)]
    c = summary(figs, "tuning_ratio")
    assert c["verdict"] == ds.FAIL and c["margin"].startswith("-0.1") and "fast_hot" in c["margin"]
    text, judged = ds.render(ROWS, figs)
    assert "1 figure(s) FAIL their project limit" in text and len(ds.failures(judged)) == 1


def test_figures_are_judged_again_against_the_current_table():
    stale = dict(fig("t_rise_min", "typical", 61.0), passed=True, project_limit="<= 70", margin=9.0)
    j = ds.judge(stale, ROWS)
    assert not j["passed"] and j["project_limit"] == "<= 60" and j["margin"] == pytest.approx(-1.0)


def test_per_corner_table_prints_the_limit_it_judged():
    judged = [ds.judge(fig("energy_edge", "fast_hot", 15.5, part="rising edge", source="element_energy_short.json"),
                       ROWS)]
    cells = ds.md_cells(ds.corner_lines(ROWS, judged)[-1])
    assert cells[:8] == ["Energy per edge per element", "rising edge", "pre-layout (schematic)", "fast_hot",
                         "ff_1.32V_85C", "15.5 fJ", "<= 15 fJ", "<= 15 fJ"]
    assert cells[8:10] == ["-0.5 fJ", "FAIL"] and cells[11] == "element_energy_short.json"


# ------------------------------------------------------------------ Monte Carlo

def samples(worsts):
    return [{"seed": i, "dnl_lsb": [0.01, -w, 0.0], "inl_lsb": [w / 2, 0.0, 0.0]} for i, w in enumerate(worsts)]


def test_mc_stats_of_the_worst_per_sample():
    st = ds.mc_stats(samples([0.1, 0.2, 0.3]), "dnl_lsb")
    assert st["n"] == 3 and st["mean"] == pytest.approx(0.2) and st["worst"] == pytest.approx(0.3)
    assert st["sigma"] == pytest.approx(0.1)
    assert ds.mc_stats(samples([0.1, 0.2, 0.3]), "inl_lsb")["worst"] == pytest.approx(0.15)


def test_mc_data_is_matched_to_the_figure_of_its_run():
    other = {"name": "old_line_dnl_inl_typical.json", "mtime": 2e9, "data": {"samples": samples([0.5, 0.6])}}
    mine = {"name": "line_dnl_inl_typical.json", "mtime": 1e9, "data": {"samples": samples([0.1, 0.2, 0.3])}}
    f = fig("dnl_mc", "typical", 0.3, note="MC 3 seeds")
    m = ds.match_mc(f, "dnl_lsb", [other, mine])
    assert m["source"] == "line_dnl_inl_typical.json" and m["n"] == 3
    assert ds.match_mc(fig("dnl_mc", "typical", 0.25), "dnl_lsb", [other, mine]) is None
    assert ds.match_mc(fig("dnl_mc", "typical", math.nan), "dnl_lsb", [other, mine]) is None
    text, _ = ds.render(ROWS, [f, fig("inl_mc", "typical", 0.15)], [other, mine])
    dnl = summary_cells(text, ROWS["dnl_mc"])
    assert dnl["mc"] == "mean 0.2, sigma 0.1, worst 0.3 LSB, N = 3" and dnl["verdict"] == ds.PASS_PARTIAL
    assert "worst 0.15 LSB, N = 3" in summary_cells(text, ROWS["inl_mc"])["mc"]
    assert "## Monte Carlo" in text


def test_statistical_row_without_its_samples_says_so():
    c = summary([fig("dnl_mc", "typical", 0.12)], "dnl_mc", None)
    assert "no Monte Carlo data" in c["mc"]
    assert summary([], "dnl_mc", None)["mc"] == ds.NOT_MEASURED


# ------------------------------------------------------------------ stale runs, dates

def test_newest_run_wins_and_sources_and_dates_are_printed():
    old = fig("t_rise_min", "typical", 70.0, source="element_delay_short.json", mtime=1.7e9)
    new = fig("t_rise_min", "tt_1.20V_27C", 50.0, source="element_delay_typical.json", mtime=1.8e9)
    text, judged = ds.render(ROWS, [old, new])
    assert [f["value"] for f in judged] == [50.0]                # same point under its id: superseded
    assert summary_cells(text, ROWS["t_rise_min"])["verdict"] == ds.PASS_PARTIAL
    assert "Superseded" in text and "element_delay_short.json" in text
    assert ds.fmt_date(1.8e9) in text and "element_delay_typical.json" in text
    text2, _ = ds.render(ROWS, [new, fig("fall_shift", "typical", 1.0, mtime=1.7e9)])
    assert f"Runs: {ds.fmt_date(1.7e9)} to {ds.fmt_date(1.8e9)}" in text2


def test_figures_of_the_same_run_are_all_kept_and_the_worst_counts():
    a = fig("t_rise_min", "typical", 50.0, source="a.json", mtime=1.8e9)
    b = fig("t_rise_min", "typical", 61.0, source="b.json", mtime=1.8e9)
    text, judged = ds.render(ROWS, [a, b])
    assert sorted(f["value"] for f in judged) == [50.0, 61.0]
    assert summary_cells(text, ROWS["t_rise_min"])["verdict"] == ds.FAIL


# ------------------------------------------------------------------ header and the unmet list

def test_the_header_names_the_commit_and_the_unmet_list_ends_the_datasheet():
    entries = [dict(kind="not_built", item="pad_frame", what="pad frame instancing sg13g2_io cells")]
    listed = unmet.format_list(entries)
    text, _ = ds.render(ROWS, [fig("t_rise_min", "typical", 50.0)], commit="0123abc", unmet_text=listed)
    assert "Generated at commit 0123abc " in text.splitlines()[2]
    tail = text[text.index(ds.UNMET_HEADING):]
    assert tail == f"{ds.UNMET_HEADING}\n\n```\n{listed}\n```\n" and "pad_frame" in tail
    assert text.index(ds.SUMMARY_HEADING) < text.index(ds.UNMET_HEADING)
    missing, _ = ds.render(ROWS, [], unmet_text=None)
    assert missing.endswith(f"{ds.UNMET_HEADING}\n\n{ds.UNMET_MISSING}\n")


def test_commit_of_is_the_head_of_the_repository():
    assert re.fullmatch(r"[0-9a-f]{40}(-dirty)?", unmet.commit_of(exclude=ds.DATASHEET))


# ------------------------------------------------------------------ files, main: written, exit status

def test_unreadable_figure_files_are_errors_naming_them(tmp_path):
    (tmp_path / "broken.json").write_text("[{")
    (tmp_path / "dict.json").write_text(json.dumps({"key": "t_rise_min"}))
    with pytest.raises(spec.SpecError) as exc:
        ds.load_figures(tmp_path)
    assert "broken.json" in str(exc.value) and "dict.json" in str(exc.value)


def test_main_writes_the_file_and_fails_loudly(tmp_path, capsys):
    figures, mc, out = tmp_path / "figures", tmp_path / "line", tmp_path / "datasheet.md"
    figures.mkdir()
    mc.mkdir()
    listed = tmp_path / "unmet.yaml"
    unmet.dump_list([dict(kind="not_built", item="pad_frame", what="pad frame")], path=listed)
    (figures / "element_delay_short.json").write_text(json.dumps([fig("t_rise_min", "typical", 50.0)]))
    assert ds.main(figures, mc, out, listed) == 0
    text = out.read_text()
    assert summary_cells(text, ROWS["t_rise_min"])["verdict"] == ds.PASS_PARTIAL
    assert re.search(r"Generated at commit [0-9a-f]{40}", text)
    assert text.rstrip().endswith("```") and "pad_frame" in text[text.index(ds.UNMET_HEADING):]
    (figures / "element_energy_short.json").write_text(
        json.dumps([fig("energy_edge", "typical", 16.0, part="rising edge")]))
    out.unlink()
    assert ds.main(figures, mc, out, listed) == 1
    assert summary_cells(out.read_text(), ROWS["energy_edge"])["verdict"] == ds.FAIL
    assert "FAIL: Energy per edge per element (rising edge)" in capsys.readouterr().err
    # a file of an old run (stage 'extracted') is an error naming it: nothing written, exit 2
    (figures / "pex_element_typical.json").write_text(
        json.dumps([fig("t_rise_min", "typical", 50.0, stage="extracted")]))
    out.unlink()
    assert ds.main(figures, mc, out, tmp_path / "absent.yaml") == 2 and not out.exists()
    assert "pex_element_typical.json" in capsys.readouterr().err


def test_main_with_no_figures_and_no_list_writes_every_row_not_measured(tmp_path):
    figures, mc, out = tmp_path / "figures", tmp_path / "line", tmp_path / "datasheet.md"
    figures.mkdir()
    mc.mkdir()
    assert ds.main(figures, mc, out, tmp_path / "unmet.yaml") == 0
    text = out.read_text()
    assert all(summary_cells(text, r)["verdict"] == ds.NOT_MEASURED for r in ROWS.values())
    assert text.endswith(f"{ds.UNMET_MISSING}\n")


# ------------------------------------------------------------------ committed_is_current

@pytest.fixture
def current(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text(ds.render(ROWS, [fig("t_rise_min", "typical", 50.0)], commit="0123abc")[0])
    return path


def test_a_current_datasheet_is_current(current):
    assert ds.committed_is_current(current) == (True, "")


def test_a_datasheet_with_an_old_limit_text_is_not_current(current):
    text = current.read_text()
    line = next(li for li in text.splitlines() if li.startswith("| Energy per edge per element |"))
    current.write_text(text.replace(line, line.replace("| <= 15 fJ | <= 15 fJ |",
                                                       "| <= 15 fJ | <= 15 x (VDD/1.2 V)^2 fJ |")))
    ok, why = ds.committed_is_current(current)
    assert not ok and "energy_edge" in why and "project limit" in why


def test_a_datasheet_with_an_old_spec_limit_is_not_current(current):
    text = current.read_text()
    current.write_text(text.replace("| Tile core area, each side | <= 300 um |", "| Tile core area, each side | <= 9e+04 um^2 |"))
    ok, why = ds.committed_is_current(current)
    assert not ok and "tile_core_area" in why and "spec limit" in why


def test_a_datasheet_missing_a_row_is_not_current(current):
    text = current.read_text()
    current.write_text("\n".join(li for li in text.splitlines() if not li.startswith("| Hold droop over 1 ms |")))
    ok, why = ds.committed_is_current(current)
    assert not ok and "Hold droop over 1 ms" in why and "missing" in why


def test_a_datasheet_with_a_row_the_spec_lacks_is_not_current(current):
    text = current.read_text()
    line = next(li for li in text.splitlines() if li.startswith("| Element area |"))
    current.write_text(text.replace(line, line + "\n" + line.replace("Element area", "Bond pad area")))
    ok, why = ds.committed_is_current(current)
    assert not ok and "Bond pad area" in why


def test_a_datasheet_with_old_summary_heads_or_none_is_not_current(current, tmp_path):
    text = current.read_text()
    current.write_text(text.replace(ds.summary_head_line(), ds.summary_head_line().replace("| pass |", "| status |")))
    ok, why = ds.committed_is_current(current)
    assert not ok and "heads" in why
    ok, why = ds.committed_is_current(tmp_path / "nothing.md")
    assert not ok and "nothing.md missing" in why


def test_committed_is_current_is_the_evidence_check_the_spec_items_name():
    items = unmet.load_items()
    assert "egret_taps.views.datasheet:committed_is_current" in items["view_datasheet"]["checks"]
    ok, why = unmet.run_check("egret_taps.views.datasheet:committed_is_current")
    assert isinstance(ok, bool) and (ok or why)
