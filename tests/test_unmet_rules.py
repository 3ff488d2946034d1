"""The rules of the unmet list (egret_taps.unmet) on synthetic runs: what a run owes the list
in each direction, the evidence an item needs, the attempts that let an entry stand at a
release, and `make release` refusing while the list holds a blocking entry."""
from __future__ import annotations

import math
import subprocess
import sys

import pytest

from egret_taps import pdk, spec, unmet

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
                      value=19.5, unit="fJ", limit="<= 15", margin=-4.5)]


def test_the_worst_of_two_benches_on_one_row_counts():
    figs = full_run()
    worse = spec.Figure("leak_line_tt27", "typical", 25.0).judged(ROWS)
    entries = unmet.compute(ROWS, ITEMS, figs + [worse], {"t::a"}, {})
    assert [e["value"] for e in entries if e["kind"] == "figure"] == [25.0]


def test_not_locked_is_an_inf_figure_entry():
    figs = full_run() + [spec.Figure("dll_lock_time", "slow_cold", math.inf).judged(ROWS)]
    e = [e for e in unmet.compute(ROWS, ITEMS, figs, {"t::a"}, {}) if e["kind"] == "figure"]
    assert e[0]["value"] == math.inf and e[0]["margin"] is None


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
    close = [dict(truth[0], value=19.6)] + truth[1:]             # within 2 %
    assert unmet.compare(close, truth) == []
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


def test_make_release_refuses_while_the_list_holds_a_blocking_entry(tmp_path):
    lst = tmp_path / "unmet.yaml"
    unmet.dump_list([dict(kind="not_built", item="pad_frame", what="a pad frame")], path=lst)
    tags = subprocess.run(["git", "tag"], cwd=pdk.REPO, capture_output=True, text=True).stdout
    r = subprocess.run(["make", "-s", "release", f"UNMET={lst}", f"PY={sys.executable}", "STAMP=", "VERSION=0.0.0-test"],
                       cwd=pdk.REPO, capture_output=True, text=True)
    assert r.returncode != 0 and "release refused" in r.stdout, r.stdout + r.stderr
    assert subprocess.run(["git", "tag"], cwd=pdk.REPO, capture_output=True, text=True).stdout == tags
    # the same check passes a list whose only entry is a figure shown out of reach
    ok = tmp_path / "ok.yaml"
    unmet.dump_list([dict(kind="figure", row="energy_edge", corner="fast_hot", stage="schematic", value=16.0,
                          limit="<= 15", attempts=[_attempt(i) for i in range(3)])], path=ok)
    assert unmet.main(["--release", "--list", str(ok)]) == 0
    assert unmet.main(["--release", "--list", str(lst)]) == 1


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
