"""The rules of the unmet list (egret_taps.unmet) on synthetic runs: what a run owes the list
in each direction, the evidence an item needs, the attempts that let an entry stand at a
release (the gate itself, `make release`, is egret_taps.release: tests/test_release.py). Then (issue 24):
the committed list held to what needs no run and the list comparison on every field (item 4),
the worse of CI and the report counting at one point (item 5), a flow run whose lock was not
seen as a figure entry with its horizon and run (item 6), and every point of every row just
past its limit among points just inside, through compute and the datasheet summary (item 7)."""
from __future__ import annotations

import math
import types

import pytest

from egret_taps import flow, pdk, spec, unmet
from egret_taps.benches import dll_lock
from egret_taps.views import datasheet as ds

ROWS = spec.load()


def full_run(value_of=lambda r: None) -> list[dict]:
    """Judged figures at every CI (row, corner, stage, part), each just inside its limit
    unless `value_of(row)` gives another value."""
    out = []
    for r in ROWS.values():
        for c, stage, p in r.points("ci"):
            v = value_of(r)
            if v is None:
                v = r.project.value * (0.99 if r.project.kind == "maximum" else 1.01)
            out.append(spec.Figure(r.key, spec.corner_label(c), v, stage=stage, part=p).judged(ROWS))
    return out


ITEMS = {"built": dict(kind="bench", spec="b", files=["spec/egret_taps.yaml"], tests=["t::a"]),
         "unbuilt": dict(kind="next_release", spec="nothing yet")}
COMMIT = "0123456789abcdef0123456789abcdef01234567"


def locked(t_lock: float) -> dict:
    """The lock bench's data (dll_lock.analyse) of a deck that locked after layout."""
    return dict(stage="post_layout", vdd=1.08, locked=True, t_lock_us=t_lock, vctrl_lock_v=0.4, static_err_ps=1.0,
                t_end_us=t_lock + 0.27)


def not_locked(t_end: float) -> dict:
    """... of a deck that had not locked when it ended at t_end us (its horizon)."""
    return dict(stage="post_layout", vdd=1.08, locked=False, t_lock_us=math.inf, t_end_us=t_end)


def test_a_clean_ci_run_owes_only_the_signoff_corners_and_the_unbuilt_items():
    entries = unmet.compute(ROWS, ITEMS, full_run(), {"t::a"}, {})
    kinds = {e["kind"] for e in entries}
    assert kinds == {"not_measured", "not_built"}
    assert [e["item"] for e in entries if e["kind"] == "not_built"] == ["unbuilt"]
    nm = [e for e in entries if e["kind"] == "not_measured"]
    assert all(e["by"] == "make signoff" for e in nm)
    tr = [e for e in nm if e["row"] == "tuning_ratio"]
    assert {(e["stage"], e["set"], e["missing"], e["of"]) for e in tr} == \
        {("schematic", "signoff", 42, 45), ("post_layout", "signoff", 42, 45)}
    # the DLL's lock: CI measures it after layout (the short set), only sign-off before
    lock = [e for e in nm if e["row"] == "dll_lock_time"]
    assert {(e["stage"], e["missing"], e["of"]) for e in lock} == {("schematic", 45, 45), ("post_layout", 42, 45)}


def test_a_failing_figure_is_an_entry_with_value_limit_and_margin():
    figs = full_run()
    bad = spec.Figure("energy_edge", "fast_hot", 19.5, stage="schematic", part="rising edge").judged(ROWS)
    entries = unmet.compute(ROWS, ITEMS, figs + [bad], {"t::a"}, {})
    f = [e for e in entries if e["kind"] == "figure"]
    assert f == [dict(kind="figure", row="energy_edge", corner="fast_hot", stage="schematic", part="rising edge",
                      value=19.5, unit="fJ", limit="<= 15", margin=-4.5, run="make test")]


def test_the_worst_of_two_benches_on_one_row_counts():
    figs = full_run()
    worse = spec.Figure("leak_line_tt27", "typical", 25.0).judged(ROWS)
    entries = unmet.compute(ROWS, ITEMS, figs + [worse], {"t::a"}, {})
    assert [e["value"] for e in entries if e["kind"] == "figure"] == [25.0]


def test_not_locked_is_an_inf_figure_entry_with_its_horizon():
    lock = dll_lock.to_figures({"slow_cold": not_locked(2.277)})
    figs = full_run() + [f.judged(ROWS) for f in lock]
    e = [e for e in unmet.compute(ROWS, ITEMS, figs, {"t::a"}, {}) if e["kind"] == "figure"]
    assert e == [dict(kind="figure", row="dll_lock_time", corner="slow_cold", stage="post_layout", value=math.inf,
                      unit="us", limit="<= 2", margin=None, horizon=2.277, run="make test")]


def test_a_ci_corner_nobody_measured_is_owed_by_make_test():
    figs = [f for f in full_run() if not (f["key"] == "hold_droop" and f["corner"] == "slow_cold")]
    nm = [e for e in unmet.compute(ROWS, ITEMS, figs, {"t::a"}, {}) if e.get("by") == "make test"]
    assert nm == [dict(kind="not_measured", row="hold_droop", stage="schematic", set="short", missing=1, of=3,
                       by="make test")]


def test_the_signoff_report_measures_what_ci_does_not():
    rep = [spec.Figure("tuning_ratio", c.name, 4.0, stage="schematic").judged(ROWS) for c in pdk.pvt_set("signoff")]
    entries = unmet.compute(ROWS, ITEMS, full_run(), {"t::a"}, {}, rep)
    assert not [e for e in entries if e.get("row") == "tuning_ratio" and e["stage"] == "schematic"]
    rep[5]["passed"] = False   # a failing sign-off figure is owed like a CI one
    entries = unmet.compute(ROWS, ITEMS, full_run(), {"t::a"}, {}, rep)
    assert [e["corner"] for e in entries if e["kind"] == "figure"] == [rep[5]["corner"]]


@pytest.mark.parametrize("item, passed, checks, built", [
    (dict(kind="x", spec="b"), set(), {}, False),                                   # no evidence
    (dict(kind="x", spec="b", tests=["t::a"]), {"t::a"}, {}, True),
    (dict(kind="x", spec="b", tests=["t::a"]), set(), {}, False),                    # test did not pass
    (dict(kind="x", spec="b", files=["no/such/file"], tests=["t::a"]), {"t::a"}, {}, False),
    (dict(kind="x", spec="b", checks=["m:f"]), set(), {"m:f": (False, "stale")}, False),
    (dict(kind="x", spec="b", checks=["m:f"]), set(), {"m:f": (True, "")}, True),
])
def test_an_item_is_built_only_by_all_of_its_evidence(item, passed, checks, built):
    assert unmet.item_status(item, passed, checks)[0] is built


def test_compare_catches_both_directions_and_a_stale_value():
    truth = [dict(kind="figure", row="energy_edge", corner="fast_hot", stage="schematic", part="rising edge",
                  value=19.5, unit="fJ", limit="<= 15", margin=-4.5),
             dict(kind="not_built", item="pad_frame", what="x")]
    assert unmet.compare(truth, truth) == []
    missing = unmet.compare(truth[1:], truth)
    assert len(missing) == 1 and missing[0].startswith("not on the list")
    extra = unmet.compare(truth + [dict(kind="not_built", item="envelope_detector", what="y")], truth)
    assert len(extra) == 1 and extra[0].startswith("met now")
    stale = [dict(truth[0], value=18.0)] + truth[1:]
    assert len(unmet.compare(stale, truth)) == 1
    assert unmet.compare(truth + truth[:1], truth) == ["the list holds an entry twice"]


def _attempt(i):
    return dict(date=f"2026-12-1{i}", tried=f"try {i}", best=16.0, analysis="C V^2 floor")


def test_only_three_recorded_attempts_let_a_figure_stand_at_a_release():
    e = dict(kind="figure", row="energy_edge", corner="fast_hot", stage="schematic", value=16.0, limit="<= 15")
    assert unmet.release_blockers([e]) == [e]
    assert unmet.release_blockers([dict(e, attempts=[_attempt(i) for i in range(2)])])
    assert unmet.release_blockers([dict(e, attempts=[_attempt(0), _attempt(1), dict(_attempt(2), analysis="")])])
    assert unmet.release_blockers([dict(e, attempts=[_attempt(i) for i in range(3)])]) == []
    nb = dict(kind="not_built", item="pad_frame", what="x", attempts=[_attempt(i) for i in range(3)])
    assert unmet.release_blockers([nb]) == [nb]       # only a figure can be out of reach


def test_the_list_round_trips_and_keeps_attempts_and_notes(tmp_path):
    e = dict(kind="figure", row="energy_edge", corner="fast_hot", stage="schematic", part="rising edge",
             value=19.5, unit="fJ", limit="<= 15", margin=-4.5)
    old = [dict(e, note="the C V^2 floor", attempts=[_attempt(i) for i in range(3)])]
    path = unmet.dump_list([e, dict(kind="not_built", item="pad_frame", what="a pad frame")], old, tmp_path / "u.yaml")
    back = unmet.load_list(path)
    assert back[0]["note"] == "the C V^2 floor" and len(back[0]["attempts"]) == 3
    assert unmet.compare(back, [e, dict(kind="not_built", item="pad_frame", what="a pad frame")]) == []
    assert "FAIL, out of reach" in unmet.format_list(back)


def test_the_committed_list_and_items_registry_are_well_formed():
    entries = unmet.load_list()
    assert len({unmet.key_of(e) for e in entries}) == len(entries)
    items = unmet.load_items()
    kinds = {it["kind"] for it in items.values()}
    assert {"cell", "bench", "planted_fault", "view", "signoff", "next_release"} <= kinds
    assert sum(it["kind"] == "bench" for it in items.values()) == 9
    # the five of the specification, the short, t_early, the two LVS damages
    assert sum(it["kind"] == "planted_fault" for it in items.values()) == 9
    assert sum(it["kind"] == "next_release" for it in items.values()) == 6
    for it in items.values():
        for f in it.get("files") or []:
            assert (pdk.REPO / f).exists(), f"spec/items.yaml names a missing file {f}"
        for c in it.get("checks") or []:
            unmet.run_check(c)           # importable and callable


# ------------------------------------------------------------------ item 4: the list itself, every field
FIG = dict(kind="figure", row="energy_edge", corner="fast_hot", stage="schematic", part="rising edge", value=20.72,
           unit="fJ", limit="<= 15", margin=-5.722, run="make test")


def test_the_committed_list_holds_what_needs_no_run():
    """spec/unmet.yaml against the spec, spec/items.yaml, the committed report and the items'
    checks, without a run: every field of every entry (tests/test_unmet.py adds the run)."""
    problems = unmet.check_without_run(unmet.load_list())
    assert not problems, "spec/unmet.yaml:\n  " + "\n  ".join(problems)


def _base() -> list[dict]:
    """The committed list's not-measured and not-built entries, its figures of the sign-off
    report (they need no run: the committed report shows them) and one figure of CI: a list
    that needs no run to be held (whatever figures the last run listed)."""
    return [e for e in unmet.load_list() if e["kind"] != "figure" or e.get("run") != "make test"] + [dict(FIG)]


def _no_evidence_item() -> str:
    return next(k for k, it in unmet.load_items().items() if not (it.get("tests") or it.get("checks")))


def _change(lst, key, **kw):
    return [dict(e, **kw) if unmet.key_of(e) == key else e for e in lst]


FKEY = unmet.key_of(FIG)
NM = ("not_measured", "hold_droop", "post_layout", "signoff")
LIST_EDITS = {   # name -> (the edit, what the problem says)
    "not measured deleted": (lambda l: [e for e in l if unmet.key_of(e) != NM], "not on the list"),
    "not measured added": (lambda l: l + [dict(kind="not_measured", row="t_rise_min", stage="post_layout",
                                               set="typical", missing=1, of=1, by="make test")], "must leave the list"),
    "not measured count": (lambda l: _change(l, NM, missing=44), "missing 45 (listed 44)"),
    "not measured by": (lambda l: _change(l, NM, by="make test"), "by 'make signoff' (listed 'make test')"),
    "not built deleted": (lambda l: [e for e in l if unmet.key_of(e) != ("not_built", _no_evidence_item())],
                          "not built (no evidence)"),
    "not built of no item": (lambda l: l + [dict(kind="not_built", item="no_such_item", what="x")], "no such item"),
    "item text": (lambda l: _change(l, ("not_built", _no_evidence_item()), what="something else"),
                  "the specification's item reads"),
    "value 5 %": (lambda l: _change(l, FKEY, value=21.76), "margin -5.722 is not that of the value 21.76"),
    "value 1.9 %": (lambda l: _change(l, FKEY, value=21.11), "margin -5.722 is not that of the value 21.11"),
    "value's last digit": (lambda l: _change(l, FKEY, value=20.73), "margin -5.722 is not that of the value 20.73"),
    "value to 5 digits": (lambda l: _change(l, FKEY, value=20.722), "not a number printed to 4 significant digits"),
    "value inside": (lambda l: _change(l, FKEY, value=14.9, margin=0.1), "inside the limit"),
    "unit": (lambda l: _change(l, FKEY, unit="pJ"), "unit 'pJ'"),
    "limit": (lambda l: _change(l, FKEY, limit="<= 16"), "limit '<= 16'"),
    "margin": (lambda l: _change(l, FKEY, margin=-5.7), "margin -5.7 is not"),
    "margin's sign": (lambda l: _change(l, FKEY, margin=5.722), "margin 5.722 is not"),
    "run of a report the list does not have": (lambda l: _change(l, FKEY, run="make signoff at 0123456"),
                                               "which the report does not hold"),
    "run of CI at a point CI does not measure": (lambda l: _change(l, FKEY, corner="ss_1.08V_27C"),
                                                 "make test, which does not measure it"),
    "inf without a horizon": (lambda l: _change(l, FKEY, value=math.inf, margin=None), "names its horizon"),
    "inf with a margin": (lambda l: _change(l, FKEY, value=math.inf, margin=-1.0, horizon=2.0), "has no margin"),
    "a horizon on a number": (lambda l: _change(l, FKEY, horizon=2.0), "only a value of inf names a horizon"),
    "part of a row without parts": (lambda l: l + [dict(FIG, row="t_rise_min", corner="typical", unit="ps",
                                                        limit="<= 60", value=61.0, margin=-1.0)],
                                    "not a (corner, stage, part) the row is required at"),
    "field no entry has": (lambda l: _change(l, FKEY, status="FAIL"), "has a field no entry has: status"),
    "field missing": (lambda l: [{k: v for k, v in e.items() if k != "unit"} for e in l], "lacks unit"),
    "empty note": (lambda l: _change(l, FKEY, note=""), "a note is text"),
    "attempt without its analysis": (lambda l: _change(l, FKEY, attempts=[dict(date="2026-12-18", tried="x",
                                                                                 best=1.0)]),
                                     "attempt 1 needs exactly"),
    "twice": (lambda l: l + [dict(FIG)], "the list holds an entry twice"),
}


def test_the_list_without_a_run_base_is_clean():
    assert unmet.check_without_run(_base()) == []


@pytest.mark.parametrize("edit", sorted(LIST_EDITS))
def test_an_edit_of_the_list_is_caught_without_a_run(edit):
    change, says = LIST_EDITS[edit]
    problems = unmet.check_without_run(change(_base()))
    assert any(says in p for p in problems), f"{edit}: not caught as {says!r}: {problems}"


@pytest.mark.parametrize("field, other", [("value", 21.76), ("value", 21.11), ("value", 20.73), ("unit", "pJ"),
                                          ("limit", "<= 16"), ("margin", -5.72), ("run", "make signoff at 0123456"),
                                          ("horizon", 2.277), ("part", "falling edge"), ("stage", "post_layout")])
def test_compare_holds_every_field_of_a_figure_at_its_printed_digits(field, other):
    assert unmet.compare([dict(FIG, **{field: other})], [FIG]), field
    assert unmet.compare([FIG], [dict(FIG, **{field: other})]), field


def test_compare_holds_the_fields_of_not_measured_and_not_built_and_kept_notes():
    nm = dict(kind="not_measured", row="hold_droop", stage="post_layout", set="signoff", missing=45, of=45,
              by="make signoff")
    for field, other in (("missing", 44), ("of", 44), ("by", "make test")):
        assert unmet.compare([dict(nm, **{field: other})], [nm]), field
    nb = dict(kind="not_built", item="pad_frame", what="a pad frame")
    assert unmet.compare([dict(nb, what="a pad ring")], [nb])
    # a run writes no note nor attempts: the listed ones stand; two lists that both have them agree on them
    assert unmet.compare([dict(nb, note="n")], [nb]) == []
    assert unmet.compare([dict(nb, note="n")], [dict(nb, note="m")])
    assert unmet.compare([dict(FIG, attempts=[1])], [dict(FIG, attempts=[2])])


def test_compare_reads_a_number_at_the_digits_the_list_prints():
    run = dict(FIG, value=20.7216, margin=-5.7216)          # the run's, unrounded: the list's 20.72, -5.722
    assert unmet.compare([FIG], [run]) == []
    assert unmet.compare([dict(FIG, value=20.71)], [run])
    inf = dict(FIG, value=math.inf, margin=None, horizon=2.277)
    assert unmet.compare([inf], [dict(inf, horizon=2.2771)]) == []
    assert unmet.compare([inf], [dict(inf, value=20.72)])


# ------------------------------------------------------------------ item 5: two measurements of one point
@pytest.mark.parametrize("ci, signoff", [(14.0, 16.0), (16.0, 14.0), (16.0, 16.0)])
@pytest.mark.parametrize("order", ["point last", "point first"])
def test_the_worse_of_ci_and_the_report_counts_whichever_showed_it(ci, signoff, order):
    """energy_edge, typical, rising edge before layout: measured by CI and by the report, the
    worse of the two is the entry (16 fJ fails 15 fJ by 1 fJ; 14 fJ passes), naming its run; a
    tie is CI's."""
    def at(v):
        return spec.Figure("energy_edge", "typical", v, stage="schematic", part="rising edge").judged(ROWS)
    point = ("energy_edge", pdk.TYPICAL.id, "schematic", "rising edge")
    others = [f for f in full_run() if (f["key"], f["corner_key"], f["stage"], f["part"]) != point]
    run = others + [at(ci)] if order == "point last" else [at(ci)] + others
    rep = [dict(at(signoff), run="make signoff at 0123456")]
    e = [e for e in unmet.compute(ROWS, ITEMS, run, {"t::a"}, {}, rep) if e["kind"] == "figure"]
    assert e == [dict(kind="figure", row="energy_edge", corner="typical", stage="schematic", part="rising edge",
                      value=16.0, unit="fJ", limit="<= 15", margin=-1.0,
                      run="make test" if ci >= signoff else "make signoff at 0123456")]
    # and both inside: no entry
    assert not [e for e in unmet.compute(ROWS, ITEMS, others + [at(14.0)], {"t::a"}, {}, [at(14.5)])
                if e["kind"] == "figure"]


def test_a_report_figure_names_its_run_and_commit():
    report = dict(commit=COMMIT + "-dirty", figures=[
        dict(key="t_rise_min", corner="typical", stage="schematic", part="", value=61.0),
        dict(key="t_rise_min", corner="typical", stage="post_layout", part="", value=62.0,
             run="flow --set typical --only element_delay", commit="fedcba9876543210fedcba9876543210fedcba98")])
    figs = unmet._report_figures(report)
    assert [f["run"] for f in figs] == ["make signoff at 0123456-dirty",
                                        "flow --set typical --only element_delay at fedcba9"]


# ------------------------------------------------------------------ item 6: a lock not seen is a figure
@pytest.fixture
def flow_run(tmp_path, monkeypatch):
    """flow.main over stand-in benches (bench name -> its figures, no simulation), its report
    and figure files under tmp_path; returns run(argv, benches) -> (exit status, report)."""
    report = tmp_path / "signoff_report.yaml"
    monkeypatch.setattr(unmet, "SIGNOFF_REPORT", report)
    monkeypatch.setattr(unmet, "commit_of", lambda *a, **k: COMMIT)
    monkeypatch.setattr(spec, "FIGURES_DIR", tmp_path / "figures")
    monkeypatch.setattr(flow, "OUT", tmp_path / "build")
    monkeypatch.setattr(flow, "TIMES", tmp_path / "build" / "times.json")

    def run(argv, benches):
        mods = [types.SimpleNamespace(__name__=f"egret_taps.benches.{n}", figures=lambda corners, quick=False, f=f: f)
                for n, f in benches.items()]
        monkeypatch.setattr(flow, "bench_modules", lambda: mods)
        return flow.main(argv), unmet.load_signoff_report(report)
    return run


def test_a_targeted_flow_run_whose_lock_was_not_seen_is_a_figure_entry(flow_run, tmp_path):
    """`flow --set ss_low --only pex_dll --record` after layout: ss 1.08 V 85 degC not locked when its
    deck ended at 2.277 us. The run's figures go to the report, and the list gets a figure
    entry of inf with that horizon and the run; the two corners it measured leave the
    not-measured count (45 - 3 of CI - 2 = 40)."""
    names = [c.name for c in pdk.pvt_set("ss_low")]
    data = {names[0]: locked(0.531), names[1]: locked(0.563), names[2]: not_locked(2.277)}
    rc, report = flow_run(["--set", "ss_low", "--only", "pex_dll", "--record"], {"pex_dll": dll_lock.to_figures(data)})
    assert rc == 1 and report is not None, "the run's figures are not in the report"
    assert [(f["corner"], f["value"], f.get("horizon"), f["bench"], f["run"]) for f in report["figures"]] == [
        (names[0], 0.531, None, "pex_dll", "flow --set ss_low --only pex_dll"),
        (names[1], 0.563, None, "pex_dll", "flow --set ss_low --only pex_dll"),
        (names[2], math.inf, 2.277, "pex_dll", "flow --set ss_low --only pex_dll")]
    rep = unmet._report_figures(report)
    entries = unmet.compute(ROWS, ITEMS, full_run(), {"t::a"}, {}, rep)
    assert [e for e in entries if e["kind"] == "figure"] == [
        dict(kind="figure", row="dll_lock_time", corner=names[2], stage="post_layout", value=math.inf, unit="us",
             limit="<= 2", margin=None, horizon=2.277, run="flow --set ss_low --only pex_dll at 0123456")]
    assert [(e["missing"], e["of"], e["by"]) for e in entries if e["kind"] == "not_measured"
            and e["row"] == "dll_lock_time" and e["stage"] == "post_layout"] == [(40, 45, "make signoff")]
    # written as the list, read back: the same, and what needs no run holds it
    back = unmet.load_list(unmet.dump_list(entries, path=tmp_path / "unmet.yaml"))
    assert unmet.compare(back, entries) == []
    assert unmet.check_without_run(back, ROWS, ITEMS, rep, {}) == []
    assert "inf us (by 2.277 us)" in unmet.format_list(back)


def test_a_later_run_of_the_bench_replaces_its_points_and_the_full_signoff_all(flow_run):
    names = [c.name for c in pdk.pvt_set("ss_low")]
    argv = ["--set", "ss_low", "--only", "pex_dll", "--record"]
    flow_run(argv, {"pex_dll": dll_lock.to_figures({names[2]: not_locked(2.277)})})
    rc, report = flow_run(argv, {"pex_dll": dll_lock.to_figures({names[2]: locked(0.595)})})
    assert rc == 0 and [f["value"] for f in report["figures"]] == [0.595]
    assert not [e for e in unmet.compute(ROWS, ITEMS, full_run(), {"t::a"}, {}, unmet._report_figures(report))
                if e["kind"] == "figure"]
    # another bench's run keeps them; a quick run is a run too, naming itself (0.9 LSB fails 0.5)
    droop = [spec.Figure("hold_droop", names[0], 0.1, stage="schematic")]
    rc, report = flow_run(["--set", "ss_low", "--only", "dll_droop", "--record"], {"dll_droop": droop})
    assert [f["bench"] for f in report["figures"]] == ["pex_dll", "dll_droop"]
    rc, report = flow_run(["--set", "ss_low", "--quick", "--only", "dll_droop", "--record"],
                          {"dll_droop": [spec.Figure("hold_droop", names[0], 0.9, stage="schematic")]})
    assert rc == 1 and [(f["value"], f["run"]) for f in report["figures"]] == [
        (0.595, "flow --set ss_low --only pex_dll"), (0.9, "flow --set ss_low --quick --only dll_droop")]
    # the whole sign-off writes it anew
    rc, report = flow_run(["--set", "signoff"], {"dll_droop": droop})
    assert [(f["bench"], f["run"]) for f in report["figures"]] == [("dll_droop", "make signoff")]


# ------------------------------------------------------------------ item 7: one point just past the limit
REL = 1e-3
POINTS = [(r.key, c, s, p) for r in ROWS.values() for c, s, p in r.points()]
POINT_IDS = [f"{k}-{s}-{spec.corner_label(c)}" + (f"-{p.replace(' ', '_')}" if p else "") for k, c, s, p in POINTS]
SIGNOFF_RUN = "make signoff at 0123456"


def past_and_inside(r: spec.Row) -> tuple[float, float]:
    """The limit x (1 + 1e-3) and x (1 - 1e-3) for a maximum, the other way round for a minimum."""
    v = r.project.value
    assert v != 0, f"{r.key}: a limit of 0 has no relative case"
    return (v * (1 + REL), v * (1 - REL)) if r.project.kind == "maximum" else (v * (1 - REL), v * (1 + REL))


def _judged_at(r: spec.Row, pt: tuple, v: float) -> dict:
    """A figure at the point as the datasheet judges it (ds.judge) and as compute gets it: CI's
    points in the run, the others from the report."""
    c, s, p = pt
    j = ds.judge(dict(key=r.key, corner=spec.corner_label(c), value=v, stage=s, part=p, source="run.json",
                      mtime=1.8e9), ROWS)
    return j if pt in r.points("ci") else dict(j, run=SIGNOFF_RUN)


_INSIDE: dict = {}


def inside_everywhere(r: spec.Row) -> dict:
    """point -> the judged figure just inside the limit there (once per row)."""
    if r.key not in _INSIDE:
        _INSIDE[r.key] = {pt: _judged_at(r, pt, past_and_inside(r)[1]) for pt in r.points()}
    return _INSIDE[r.key]


def through_compute_and_summary(r: spec.Row, figs: list[dict]) -> tuple[list[dict], dict]:
    ci = [j for j in figs if "run" not in j]
    rep = [j for j in figs if "run" in j]
    entries = unmet.compute({r.key: r}, {}, ci, set(), {}, rep)
    return [e for e in entries if e["kind"] == "figure"], ds.summary_line(r, figs)


def test_the_rows_have_both_senses_and_every_point_a_case():
    assert {r.project.kind for r in ROWS.values()} == {"maximum", "minimum"}
    assert len(POINTS) == sum(len(r.points()) for r in ROWS.values()) == len(set(POINTS))
    assert {(k, c, s, p) for k, c, s, p in POINTS} >= {(r.key, c, s, p) for r in ROWS.values()
                                                        for w in spec.WHERE for c, s, p in r.points(w)}


@pytest.mark.parametrize("key, corner, stage, part", POINTS, ids=POINT_IDS)
def test_one_point_just_past_the_limit_is_the_one_entry_and_fails_the_summary(key, corner, stage, part):
    r = ROWS[key]
    pt = (corner, stage, part)
    past, _ = past_and_inside(r)
    bad = _judged_at(r, pt, past)
    others = [j for q, j in inside_everywhere(r).items() if q != pt]
    want = dict(kind="figure", row=key, corner=spec.corner_label(corner), stage=stage,
                **({"part": part} if part else {}),
                value=unmet._value(past), unit=r.unit, limit=r.project.text(),
                margin=unmet._value(r.project.margin(past)), run="make test" if pt in r.points("ci") else SIGNOFF_RUN)
    for order, figs in (("last", others + [bad]), ("first", [bad] + others)):
        entries, cells = through_compute_and_summary(r, figs)
        assert entries == [want], f"failing figure {order}"
        assert cells["verdict"] == ds.FAIL, f"failing figure {order}: {cells}"
        assert cells["margin"].startswith("-") and cells["margin"].endswith(f"({ds.PHASE[stage]}, {ds.where(bad)})"), \
            f"failing figure {order}: {cells['margin']}"
        assert cells["pre" if stage == "schematic" else "post"] == ds.value_cell(bad, r.unit), order


@pytest.mark.parametrize("key", list(ROWS))
def test_just_inside_at_every_point_is_no_entry_and_passes_the_summary(key):
    r = ROWS[key]
    figs = list(inside_everywhere(r).values())
    for order in (figs, figs[::-1]):
        entries, cells = through_compute_and_summary(r, order)
        assert entries == []
        assert cells["verdict"] == ds.PASS and cells["margin"].startswith("+"), cells
