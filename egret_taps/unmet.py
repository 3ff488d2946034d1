"""The one list of what is not met: spec/unmet.yaml, held against the truth of a run.

The truth of a run is computed here from
  * the figures the run measured (`make test`: every bench test records its figures), judged
    against spec/egret_taps.yaml, and the figures of the committed report of the flow's runs
    (SIGNOFF_REPORT: `make signoff` writes it anew, a run of the flow given --record, e.g.
    `flow --set ss_low --only pex_dll --record`, adds its figures; each names its run and
    commit; make tile and make quick never write it). A
    point both measured counts at the worse of the two, whichever showed it;
  * the items of the specification (spec/items.yaml), each built only by evidence code checks:
    files that exist, tests that ran and passed in this session, check functions.

Three kinds of entry (one per line in the YAML, flow style):
  figure        a (row, corner, stage[, part]) that is required and measured and fails:
                value, limit, margin, the run that showed it; a value of inf (never got there,
                e.g. not locked) with its horizon, where that run ended
  not_measured  a row's PVT set at a stage with corners nobody measured: how many, of how many,
                and which target measures them (make test or make signoff)
  not_built     an item of the specification without its evidence

`compute()` gives the entries of a run (pure: figures, outcomes and check results in, entries
out); `compare()` holds the committed list against them, every field, a number at the 4
significant digits the list prints: an entry missing from the list is a failure nobody owned
(CI red), a listed entry the run does not produce is met now and must leave the list.
`check_without_run()` holds the list to what needs no run (tests/test_unmet_rules.py). An entry
may carry `attempts` (three, each with date, tried, best, analysis): it stays on the list,
printed with its best figure, and is the only kind of entry that may stand at a release
(`release_blockers`, `make release`: egret_taps.release).

    python -m egret_taps.unmet                 print the list (make unmet)
    python -m egret_taps.unmet --write         rewrite the list from the last run's ledger
                                               (build/ledger/last_run.json; attempts and notes kept)
"""
from __future__ import annotations

import argparse
import datetime
import importlib
import json
import math
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import pdk, spec

UNMET_FILE = pdk.REPO / "spec" / "unmet.yaml"
ITEMS_FILE = pdk.REPO / "spec" / "items.yaml"
SIGNOFF_REPORT = pdk.REPO / "docs" / "signoff_report.yaml"
LEDGER_FILE = pdk.BUILD / "ledger" / "last_run.json"
ATTEMPTS_NEEDED = 3
ATTEMPT_FIELDS = ("date", "tried", "best", "analysis")
KIND_ORDER = ("figure", "not_measured", "not_built")
BY = {"ci": "make test", "signoff": "make signoff"}


class UnmetError(RuntimeError):
    """The list, the items registry or the sign-off report is malformed: the message names it."""


# ---------------------------------------------------------------------------
# The run's evidence
# ---------------------------------------------------------------------------
@dataclass
class Ledger:
    """What one session measured and how its tests ended."""
    figures: list = field(default_factory=list)      # judged figure dicts (spec.Figure.judged)
    outcomes: dict = field(default_factory=dict)     # node id -> "passed" | "failed" | "skipped"
    collected: list = field(default_factory=list)    # node ids of the session

    def record(self, figures: list, rows: dict | None = None) -> list[dict]:
        rows = rows or spec.load()
        judged = [f.judged(rows) for f in figures]   # a malformed figure is an error here
        self.figures += judged
        return judged

    def outcome(self, nodeid: str, when: str, outcome: str) -> None:
        """A test passed when its call passed and none of setup, call, teardown failed."""
        if outcome == "failed" or self.outcomes.get(nodeid) == "failed":
            self.outcomes[nodeid] = "failed"
        elif when == "call" or outcome == "skipped":
            self.outcomes[nodeid] = outcome

    def passed(self) -> set:
        return {n for n, o in self.outcomes.items() if o == "passed"}

    def save(self, path: Path = LEDGER_FILE, entries: list | None = None) -> Path:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(dict(figures=self.figures, outcomes=self.outcomes, collected=self.collected,
                                        entries=entries, date=_now()), indent=1))
        return path

    @classmethod
    def load(cls, path: Path = LEDGER_FILE) -> "Ledger":
        if not path.exists():
            raise UnmetError(f"no ledger of a run at {path}: run `make test` first")
        d = json.loads(path.read_text())
        return cls(figures=d["figures"], outcomes=d["outcomes"], collected=d.get("collected", []))


def _now() -> str:
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def load_items(path: Path = ITEMS_FILE) -> dict:
    items = yaml.safe_load(Path(path).read_text())["items"]
    for key, it in items.items():
        unknown = set(it) - {"kind", "spec", "files", "tests", "checks"}
        if unknown or "spec" not in it or "kind" not in it:
            raise UnmetError(f"{path.name}: item {key} needs kind and spec, may have files/tests/checks "
                             f"(unknown: {sorted(unknown)})")
    return items


def run_check(ref: str) -> tuple[bool, str]:
    """Call a 'module:function' evidence check; it returns (ok, why)."""
    mod, _, fn = ref.partition(":")
    try:
        func = getattr(importlib.import_module(mod), fn)
    except (ImportError, AttributeError) as exc:
        raise UnmetError(f"evidence check {ref!r} not found: {exc}") from None
    ok, why = func()
    return bool(ok), str(why)


def item_status(item: dict, passed: set, check_results: dict) -> tuple[bool, str]:
    """(built, why not): built only with some evidence, all of it present."""
    files, tests, checks = item.get("files") or [], item.get("tests") or [], item.get("checks") or []
    if not (tests or checks):
        return False, "no evidence: not built"
    missing = [f for f in files if not (pdk.REPO / f).exists()]
    if missing:
        return False, f"missing files {missing}"
    failed = [t for t in tests if t not in passed]
    if failed:
        return False, f"tests not passed in this run: {failed}"
    for c in checks:
        ok, why = check_results[c]
        if not ok:
            return False, f"{c}: {why}"
    return True, ""


# ---------------------------------------------------------------------------
# The sign-off report (written by make signoff, committed)
# ---------------------------------------------------------------------------
def load_signoff_report(path: Path = SIGNOFF_REPORT) -> dict | None:
    """{'commit', 'date', 'figures': [...]} or None where make signoff has not run."""
    if not path.exists():
        return None
    d = yaml.safe_load(path.read_text())
    if not isinstance(d, dict) or not d.get("commit") or not isinstance(d.get("figures"), list):
        raise UnmetError(f"{path}: a sign-off report names its commit and lists its figures")
    return d


def commit_of(repo: Path = pdk.REPO, exclude: Path | None = None) -> str:
    """`git rev-parse HEAD` of the repository, '-dirty' where tracked files (other than the
    generated file `exclude` itself) differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=repo, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as exc:
        raise RuntimeError(f"git rev-parse HEAD failed: {exc}") from None
    skip = []
    if exclude is not None:
        try:
            skip = [f":(exclude){Path(exclude).resolve().relative_to(Path(repo).resolve())}"]
        except ValueError:
            pass
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "."] + skip,
                           cwd=repo, capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + ("-dirty" if dirty else "")


def _plain(x):
    """A figure's value as YAML writes it: a number as a float (inf kept), anything else as it is."""
    return float(x) if isinstance(x, (int, float)) and not isinstance(x, bool) else x


def record_run(benches: dict, run: str, full: bool, rows: dict | None = None, path: Path | None = None) -> Path:
    """Keep a run of the flow in the report (the whole sign-off, or a run given --record):
    every figure judged, with its bench, the run that showed it (`make signoff`, `flow --set
    ss_low --only pex_dll`), the commit it ran on and the date. `benches`: bench name -> its
    figures. The full sign-off (`full`) writes the report anew; any other run replaces, of the
    report's figures, those of its own benches at the points it measured and keeps the rest: a
    targeted run is a measurement like any other (a lock that failed there is a figure of the
    list, not a note). A figure that is no finite number is kept as it is, with its horizon
    where the bench gives one (inf: not locked by then)."""
    rows = rows or spec.load()
    path = Path(path or SIGNOFF_REPORT)
    commit, date = commit_of(exclude=path), _now()
    new = []
    for bench, figures in benches.items():
        for j in (f.judged(rows) for f in figures):      # a malformed figure: an error, nothing written
            d = dict(key=j["key"], corner=j["corner"], stage=j["stage"], part=j["part"], value=_plain(j["value"]),
                     note=j["note"])
            if j.get("horizon") is not None:
                d["horizon"] = _plain(j["horizon"])
            new.append(dict(d, bench=bench, run=run, commit=commit, date=date))
    done = {(f["bench"], f["key"], spec.corner_key(f["corner"]), f["stage"], f["part"]) for f in new}
    old = [] if full else (load_signoff_report(path) or {}).get("figures", [])
    kept = [f for f in old if (f.get("bench", ""), f["key"], spec.corner_key(f["corner"]), f.get("stage", "schematic"),
                               f.get("part", "")) not in done]
    path.write_text(yaml.safe_dump(dict(commit=commit, date=date, figures=kept + new), sort_keys=False, width=200))
    return path


def write_signoff_report(figures: list, rows: dict | None = None, path: Path | None = None) -> Path:
    """The report of a whole `make signoff` (record_run of one run, written anew)."""
    return record_run({"": figures}, BY["signoff"], True, rows, path)


def _short(commit: str) -> str:
    """A commit as an entry names it: 7 hex digits, '-dirty' kept."""
    head, dirty = (commit[:-6], "-dirty") if commit.endswith("-dirty") else (commit, "")
    return head[:7] + dirty


def run_of(f: dict, report: dict) -> str:
    """The run that showed a figure of the report: 'make signoff at 3815f04' (a report written
    before figures named their run: make signoff at the report's commit)."""
    return f"{f.get('run') or BY['signoff']} at {_short(str(f.get('commit') or report['commit']))}"


def _report_figures(report: dict | None) -> list[dict]:
    if not report:
        return []
    rows = spec.load()
    out = []
    for f in report["figures"]:
        j = spec.Figure(f["key"], f["corner"], f["value"], f.get("stage", "schematic"), f.get("note", ""),
                        part=f.get("part", "")).judged(rows)
        out.append(dict(j, horizon=f.get("horizon"), run=run_of(f, report)))
    return out


def _signoff_missing(report: dict | None, keys=None, stage: str | None = None) -> list[str]:
    """The (row, stage, corner[, part]) of the rows' sign-off sets the report does not measure."""
    have = set(measured(_report_figures(report)))
    return [f"{r.key}/{s}/{spec.corner_label(c)}{'/' + p if p else ''}"
            for r in spec.load().values() if not keys or r.key in keys
            for c, s, p in r.points("signoff", stage) if (r.key, c, s, p) not in have]


def signoff_covers_every_row() -> tuple[bool, str]:
    """Evidence of the 45-corner sign-off: its report measures every row at every corner and
    stage of the row's sign-off sets."""
    report = load_signoff_report()
    if report is None:
        return False, f"no sign-off report ({SIGNOFF_REPORT.relative_to(pdk.REPO)}): make signoff has not run"
    missing = _signoff_missing(report)
    return (not missing), (f"{len(missing)} (row, stage, corner) not in the report, e.g. {missing[:3]}"
                           if missing else f"commit {report['commit']}")


def signoff_has_post_layout_monte_carlo() -> tuple[bool, str]:
    report = load_signoff_report()
    if report is None:
        return False, "no sign-off report: make signoff has not run"
    missing = _signoff_missing(report, {"dnl_mc", "inl_mc"}, "post_layout")
    return (not missing), (f"{len(missing)} post-layout Monte Carlo corners missing" if missing else "")


# ---------------------------------------------------------------------------
# The truth: entries of a run (pure)
# ---------------------------------------------------------------------------
def margin_key(j: dict) -> float:
    """A judged figure's margin for ranking: a figure that is no number (margin None or NaN)
    ranks below every number, as the worst (measured, check_without_run, the datasheet)."""
    m = j["margin"]
    return -math.inf if m is None or (isinstance(m, float) and math.isnan(m)) else m


def measured(judged: list[dict]) -> dict:
    """(row, corner key, stage, part) -> the worst judged figure there (several benches may
    measure one row: the one with the least margin counts; a non-number is the worst)."""
    out = {}
    for j in judged:
        k = (j["key"], j["corner_key"], j["stage"], j.get("part", ""))
        m = margin_key(j)
        if k not in out or m < out[k][0]:
            out[k] = (m, j)
    return {k: v[1] for k, v in out.items()}


def _value(x):
    """A figure as the list prints it and is compared at: 4 significant digits (a list value
    20.72 is a run's 20.715 to 20.725), inf stays inf, a missing or text figure as it is."""
    if x is None or isinstance(x, str):
        return x
    x = float(x)
    return x if not math.isfinite(x) else float(f"{x:.4g}")


def _is_inf(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isinf(x)


def figure_entry(r: spec.Row, j: dict) -> dict:
    """The entry of a failing judged figure (with `run`: the run that showed it): value, limit,
    margin; a value that is inf (never got there, e.g. not locked) with the bench's horizon,
    where the run ended."""
    e = dict(kind="figure", row=r.key, corner=spec.corner_label(j["corner_key"]), stage=j["stage"])
    if j.get("part"):
        e["part"] = j["part"]
    e.update(value=_value(j["value"]), unit=r.unit, limit=j["project_limit"],
             margin=_value(_finite_or_none(j["margin"])))
    if _is_inf(j["value"]):
        e["horizon"] = _value(j.get("horizon"))
    e["run"] = j["run"]
    return e


def not_measured_entries(r: spec.Row, stage: str, have) -> list[dict]:
    """The row's PVT sets at a stage with corners not in `have` ((row, corner key, stage, part)
    measured by anyone): one entry per set, a set named for CI and sign-off counting once, as CI's."""
    unmeasured = {c for c, _, p in r.points(stage=stage) if (r.key, c, stage, p) not in have}
    out, seen = [], set()
    for where in ("ci", "signoff"):
        for set_name in r.judged.get(where, {}).get(stage, ()):
            keys = spec.set_corner_keys(set_name)
            missing = [c for c in keys if c in unmeasured]
            if missing and set_name not in seen:
                out.append(dict(kind="not_measured", row=r.key, stage=stage, set=set_name,
                                missing=len(missing), of=len(keys), by=BY[where]))
            seen.add(set_name)
    return out


def compute(rows: dict, items: dict, run_figures: list[dict], passed: set, check_results: dict,
            report_figures: list[dict] = ()) -> list[dict]:
    """Every entry the list must hold for this run, in a fixed order. A point measured by this
    run (make test) and by the report counts at the worse of the two, whichever showed it (a
    CI 14 fJ and a sign-off 16 fJ: the 16 fJ is an entry, run make signoff); on a tie, CI's."""
    worst = measured([dict(j, run=BY["ci"]) for j in run_figures]
                     + [dict(j, run=j.get("run") or BY["signoff"]) for j in report_figures])
    entries = []
    for r in rows.values():
        for stage in r.stages():
            # failing figures at every point the row is required at
            for c, _, part in r.points(stage=stage):
                j = worst.get((r.key, c, stage, part))
                if j is not None and not j["passed"]:
                    entries.append(figure_entry(r, j))
            entries += not_measured_entries(r, stage, worst)
    for key, it in items.items():
        built, why = item_status(it, passed, check_results)
        if not built:
            entries.append(dict(kind="not_built", item=key, what=it["spec"]))
    return entries


def _finite_or_none(x):
    """A margin the list can print: None where the figure was no finite number."""
    return None if x is None or not math.isfinite(float(x)) else x


def key_of(e: dict) -> tuple:
    if e.get("kind") == "figure":
        return ("figure", e["row"], e["corner"], e["stage"], e.get("part", ""))
    if e.get("kind") == "not_measured":
        return ("not_measured", e["row"], e["stage"], e["set"])
    if e.get("kind") == "not_built":
        return ("not_built", e["item"])
    raise UnmetError(f"entry of unknown kind: {e}")


NUMBERS = ("value", "margin", "horizon")    # compared as the list prints them (_value)
BY_HAND = ("note", "attempts")               # written beside an entry, kept by --write: no run has them


def _same_value(a, b) -> bool:
    """Equal as the list prints them: 4 significant digits (20.72 and 21.11, 1.9 % apart,
    differ; so do 20.72 and 20.73), inf and None as they are."""
    a, b = _value(a), _value(b)
    if isinstance(a, float) and isinstance(b, float) and math.isnan(a) and math.isnan(b):
        return True
    return type(a) is type(b) and a == b


def differences(listed: dict, computed: dict) -> list[str]:
    """The fields in which two entries of one key differ: every field of either (note and
    attempts only where `computed` has them too: a run writes none), numbers at the list's
    printed precision."""
    fields = [f for f in dict.fromkeys(list(computed) + list(listed)) if f in computed or f not in BY_HAND]
    return [f for f in fields
            if not (_same_value(listed.get(f), computed.get(f)) if f in NUMBERS else listed.get(f) == computed.get(f))]


def compare(listed: list[dict], computed: list[dict]) -> list[str]:
    """Differences between the committed list and the run's truth (empty: the list is true):
    an entry missing or extra, and every field of an entry (kind, row, corner, stage, part,
    value, unit, limit, margin, horizon, run; set, missing, of, by; item, what; note and
    attempts where the truth has them)."""
    lk = {key_of(e): e for e in listed}
    ck = {key_of(e): e for e in computed}
    if len(lk) != len(listed):
        return ["the list holds an entry twice"]
    out = []
    for k, e in ck.items():
        if k not in lk:
            out.append(f"not on the list (a failure nobody owns): {_line(e)}")
            continue
        diff = differences(lk[k], e)
        if diff:
            out.append(f"listed {_line(lk[k])} but the run gives "
                       + "; ".join(f"{f} {e.get(f)!r} (listed {lk[k].get(f)!r})" for f in diff))
    for k, e in lk.items():
        if k not in ck:
            out.append(f"met now, must leave the list: {_line(e)}")
    return out


# ---------------------------------------------------------------------------
# The committed list held to what needs no run
# ---------------------------------------------------------------------------
FIELDS = {   # kind -> (fields an entry has, fields it may have)
    "figure": (("kind", "row", "corner", "stage", "value", "unit", "limit", "margin", "run"),
               ("part", "horizon", "note", "attempts")),
    "not_measured": (("kind", "row", "stage", "set", "missing", "of", "by"), ("note", "attempts")),
    "not_built": (("kind", "item", "what"), ("note", "attempts")),
}


def _resolution(x: float) -> float:
    """Half a unit of the last of the 4 significant digits x is printed with (0 for 0)."""
    return 0.0 if x == 0 or not math.isfinite(x) else 0.5 * 10.0 ** (math.floor(math.log10(abs(x))) - 3)


def margin_agrees(limit: spec.Limit, value: float, margin: float) -> bool:
    """A listed margin is its listed value's, each to the digits it is printed with: 20.72 fJ
    against <= 15 fJ gives -5.72 +- 0.0055, so -5.722 agrees; 21.11 (1.9 % up) gives -6.11
    and does not, nor does a margin of -5.7."""
    return abs(margin - limit.margin(value)) <= _resolution(value) + _resolution(margin) + 1e-12 * abs(value)


def _number(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool)


def _shape(e: dict) -> list[str]:
    kind = e.get("kind")
    if kind not in FIELDS:
        return [f"entry of unknown kind {kind!r}: {e}"]
    need, may = FIELDS[kind]
    out = [f"{kind} entry {e} lacks {f}" for f in need if e.get(f) is None and not (f == "margin" and f in e)]
    out += [f"{kind} entry {e} has a field no entry has: {f}" for f in e if f not in need + may]
    if "note" in e and not (isinstance(e["note"], str) and e["note"].strip()):
        out.append(f"{kind} entry {key_of(e)[1:]}: a note is text")
    for i, a in enumerate(e.get("attempts") or ()):
        if not isinstance(a, dict) or set(a) != set(ATTEMPT_FIELDS) or any(a[f] in (None, "") for f in ATTEMPT_FIELDS):
            out.append(f"{kind} entry {key_of(e)[1:]}: attempt {i + 1} needs exactly {ATTEMPT_FIELDS}, each given")
    return out


def _figure_problems(e: dict, rows: dict, ci: set, rep: dict) -> list[str]:
    name = f"figure {e['row']} {e['corner']} {e['stage']}" + (f" ({e['part']})" if e.get("part") else "")
    r = rows.get(e["row"])
    if r is None:
        return [f"{name}: no such row in the spec"]
    try:
        ck = spec.corner_key(e["corner"])
    except ValueError:
        return [f"{name}: no such corner"]
    part = e.get("part", "")
    out = []
    if e["corner"] != spec.corner_label(ck):
        out.append(f"{name}: the list names the corner {spec.corner_label(ck)!r}")
    if (ck, e["stage"], part) not in r.points() or ("part" in e) != bool(r.parts):
        out.append(f"{name}: not a (corner, stage, part) the row is required at")
    if e["unit"] != r.unit or e["limit"] != r.project.text():
        out.append(f"{name}: unit {e['unit']!r} and limit {e['limit']!r}; the spec's are {r.unit!r} and "
                   f"{r.project.text()!r}")
    v, m = e["value"], e.get("margin")
    if not _number(v) or (math.isfinite(v) and _value(v) != v):
        return out + [f"{name}: value {v!r} is not a number printed to 4 significant digits"]
    if r.project.ok(v):
        out.append(f"{name}: value {v} is inside the limit {e['limit']}: no failure")
    if not math.isfinite(v) and m is not None:
        out.append(f"{name}: a value that is no finite number has no margin")
    if math.isinf(v):
        if not (_number(e.get("horizon")) and math.isfinite(e["horizon"])):
            out.append(f"{name}: a value of inf names its horizon (where the run ended)")
    elif "horizon" in e:
        out.append(f"{name}: only a value of inf names a horizon")
    elif math.isfinite(v) and not (_number(m) and _value(m) == m and margin_agrees(r.project, v, m)):
        out.append(f"{name}: margin {m!r} is not that of the value {v} against {e['limit']} "
                   f"({r.project.margin(v):.4g})")
    point = (r.key, ck, e["stage"], part)
    j = rep.get(point)
    if e["run"] == BY["ci"]:
        if point not in ci:
            out.append(f"{name}: shown by make test, which does not measure it")
        elif j is not None and margin_key(j) < r.project.margin(v) - _resolution(v):
            out.append(f"{name}: the report's {j['value']} ({j['run']}) is worse and counts")
    elif j is None or j["run"] != e["run"]:
        out.append(f"{name}: shown by {e['run']!r}, which the report does not hold")
    else:
        diff = differences(e, figure_entry(r, j))
        if diff:
            out.append(f"{name}: the report ({j['run']}) gives another " + ", ".join(diff))
    return out


def check_without_run(entries: list[dict], rows: dict | None = None, items: dict | None = None,
                      report_figures: list[dict] | None = None, check_results: dict | None = None) -> list[str]:
    """What the committed list is held to without a run (the CI figures' values need the full
    run: tests/test_unmet.py): its entries' fields; each figure a point its row is required at,
    the row's unit and limit, a value outside it printed to 4 significant digits, the margin of
    that value, inf with a horizon; a figure the report shows is listed as the report gives it,
    and every failing point of the report is listed; the not-measured entries are those of the
    rows' sets with CI measuring its own sets (tests/test_unmet.py holds that it does) and the
    report its points; an item's text is the specification's, an item without evidence, with a
    missing file or a failing check is listed, and one built by its checks alone is not."""
    rows = rows if rows is not None else spec.load()
    items = items if items is not None else load_items()
    if report_figures is None:
        report_figures = _report_figures(load_signoff_report())
    if check_results is None:
        check_results = {c: run_check(c) for it in items.values() for c in (it.get("checks") or [])}
    out = [p for e in entries for p in _shape(e)]
    if out:
        return out
    if len({key_of(e) for e in entries}) != len(entries):
        return ["the list holds an entry twice"]
    listed = {key_of(e): e for e in entries}
    ci = {(r.key, c, s, p) for r in rows.values() for c, s, p in r.points("ci")}
    rep = measured([dict(j, run=j.get("run") or BY["signoff"]) for j in report_figures])
    for e in entries:
        if e["kind"] == "figure":
            out += _figure_problems(e, rows, ci, rep)
    for (key, c, s, p), j in rep.items():
        if not j["passed"] and ("figure", key, spec.corner_label(c), s, p) not in listed:
            out.append(f"not on the list: {key} {spec.corner_label(c)} {s} {p} = {j['value']} ({j['run']}) fails")
    have = ci | set(rep)
    expected = [e for r in rows.values() for s in r.stages() for e in not_measured_entries(r, s, have)]
    out += compare([e for e in entries if e["kind"] == "not_measured"], expected)
    for e in entries:
        if e["kind"] == "not_built" and e["item"] not in items:
            out.append(f"not built {e['item']}: no such item in spec/items.yaml")
        elif e["kind"] == "not_built" and e["what"] != items[e["item"]]["spec"]:
            out.append(f"not built {e['item']}: {e['what']!r}, the specification's item reads "
                       f"{items[e['item']]['spec']!r}")
    for key, it in items.items():
        files, tests, checks = it.get("files") or [], it.get("tests") or [], it.get("checks") or []
        missing = [f for f in files if not (pdk.REPO / f).exists()]
        failing = [c for c in checks if not check_results[c][0]]
        if not (tests or checks) or missing or failing:          # not built, whatever a run's tests do
            if ("not_built", key) not in listed:
                why = ("no evidence" if not (tests or checks) else f"missing {missing}" if missing
                       else f"failing {failing}")
                out.append(f"not on the list: item {key}, not built ({why})")
        elif not tests and ("not_built", key) in listed:           # built by its files and checks alone
            out.append(f"item {key} is built by its checks {checks}: it must leave the list")
    return out


# ---------------------------------------------------------------------------
# The committed list
# ---------------------------------------------------------------------------
def load_list(path: Path = UNMET_FILE) -> list[dict]:
    if not Path(path).exists():
        raise UnmetError(f"the unmet list {path} is missing")
    d = yaml.safe_load(Path(path).read_text()) or {}
    entries = d.get("unmet")
    if not isinstance(entries, list):
        raise UnmetError(f"{path}: needs a top-level `unmet:` list")
    for e in entries:
        key_of(e)
    return entries


def attempts_ok(e: dict) -> tuple[bool, str]:
    """An out-of-reach entry: ATTEMPTS_NEEDED recorded attempts, each with every field."""
    att = e.get("attempts") or []
    if len(att) < ATTEMPTS_NEEDED:
        return False, f"{len(att)} of {ATTEMPTS_NEEDED} recorded attempts"
    for i, a in enumerate(att):
        miss = [f for f in ATTEMPT_FIELDS if not isinstance(a, dict) or a.get(f) in (None, "")]
        if miss:
            return False, f"attempt {i + 1} lacks {miss}"
    return True, ""


def release_blockers(entries: list[dict]) -> list[dict]:
    """Entries that stop a release: all but figures shown out of reach by three attempts."""
    return [e for e in entries if not (e.get("kind") == "figure" and attempts_ok(e)[0])]


def _value_text(e: dict) -> str:
    """'20.72 fJ', or 'inf us (by 2.277 us)': a value of inf with the horizon the run reached."""
    u = e.get("unit", "")
    h = f" (by {e['horizon']} {u})".replace(" )", ")") if e.get("horizon") is not None else ""
    return f"{e['value']} {u}".strip() + h


def _margin_text(e: dict) -> str:
    """'-5.722 fJ': the listed margin in the row's unit, to the digits it is listed with ('None'
    where the value is no finite number)."""
    m = e.get("margin")
    if m is None or isinstance(m, bool) or not isinstance(m, (int, float)):
        return str(m)
    return f"{m:+} {e.get('unit', '')}".strip()


def _line(e: dict) -> str:
    if e["kind"] == "figure":
        part = f" ({e['part']})" if e.get("part") else ""
        return (f"{e['row']}{part} | {e['corner']} | {e['stage']} | {_value_text(e)} | "
                f"{e['limit']} | {_margin_text(e)} | {e.get('run')}")
    if e["kind"] == "not_measured":
        return f"{e['row']} | {e['set']} ({e['missing']} of {e['of']} corners) | {e['stage']} | not measured ({e['by']})"
    return f"{e['item']} | not built: {e.get('what', '')}"


def format_list(entries: list[dict]) -> str:
    """The list as every report prints: figure | corner | stage | value | limit | margin | status
    (a figure's status names the run that showed it)."""
    head = ("figure / item", "corner", "stage", "value", "limit", "margin", "status")
    lines = []
    for e in sorted(entries, key=lambda e: KIND_ORDER.index(e["kind"])):
        if e["kind"] == "figure":
            ok, why = attempts_ok(e)
            status = ("FAIL, out of reach (3 attempts)" if ok else "FAIL") + (f" ({e['run']})" if e.get("run") else "")
            lines.append((e["row"] + (f" ({e['part']})" if e.get("part") else ""), e["corner"], e["stage"],
                          _value_text(e), f"{e['limit']} {e.get('unit', '')}".strip(), _margin_text(e), status))
        elif e["kind"] == "not_measured":
            lines.append((e["row"], f"{e['set']}: {e['missing']} of {e['of']}", e["stage"], "-", "-", "-",
                          f"NOT MEASURED ({e['by']})"))
        else:
            lines.append((e["item"], "-", "-", "-", "-", "-", "NOT BUILT"))
    n = {k: sum(e["kind"] == k for e in entries) for k in KIND_ORDER}
    title = (f"== spec/unmet.yaml: {len(entries)} entries ({n['figure']} figures not met, "
             f"{n['not_measured']} row sets not measured, {n['not_built']} items not built)")
    return spec.text_table(head, lines, title)


def dump_list(entries: list[dict], old: list[dict] | None = None, path: Path = UNMET_FILE) -> Path:
    """Write the list: one flow-style entry per line; attempts and notes of old entries kept."""
    keep = {key_of(e): e for e in (old or [])}
    out = ["# What is not met, not measured or not built: the truth of the last full run (make test),",
           "# held against each run by tests/test_unmet.py and printed at the end of CI (make unmet).",
           "# Regenerate from a run's ledger with `python -m egret_taps.unmet --write`; an entry may",
           "# carry `note` and `attempts` (three: date, tried, best, analysis), which are kept.",
           "unmet:"]
    for e in entries:
        e = dict(e)
        o = keep.get(key_of(e), {})
        for extra in ("note", "attempts"):
            if extra in o:
                e[extra] = o[extra]
        if "attempts" in e:           # block style: the entry's fields, then its attempts one per line
            att = e.pop("attempts")
            block = yaml.safe_dump([e], default_flow_style=False, width=10_000, sort_keys=False)
            out += ["  " + ln for ln in block.splitlines()]
            out.append("    attempts:")
            out += ["      - " + yaml.safe_dump(a, default_flow_style=True, width=10_000, sort_keys=False).strip()
                    for a in att]
        else:
            out.append("  - " + yaml.safe_dump(e, default_flow_style=True, width=10_000, sort_keys=False).strip())
    path.write_text("\n".join(out) + "\n")
    return path


def truth_of(ledger: Ledger) -> list[dict]:
    """compute() for a session's ledger, with the committed sign-off report and every check."""
    rows, items = spec.load(), load_items()
    checks = {c: run_check(c) for it in items.values() for c in (it.get("checks") or [])}
    return compute(rows, items, ledger.figures, ledger.passed(), checks, _report_figures(load_signoff_report()))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the unmet list (spec/unmet.yaml)")
    ap.add_argument("--write", action="store_true", help="rewrite the list from the last run's ledger")
    ap.add_argument("--list", default=str(UNMET_FILE), help="the list to read (default spec/unmet.yaml)")
    a = ap.parse_args(argv)
    path = Path(a.list)
    if a.write:
        ledger = Ledger.load()
        old = load_list(path) if path.exists() else []
        dump_list(truth_of(ledger), old, path)
    entries = load_list(path)
    print(format_list(entries))
    for e in entries:
        if e.get("note"):
            print(f"  note ({' '.join(str(k) for k in key_of(e)[1:] if k)}): {e['note']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
