"""The one list of what is not met: spec/unmet.yaml, held against the truth of a run.

The truth of a run is computed here from
  * the figures the run measured (`make test`: every bench test records its figures), judged
    against spec/egret_taps.yaml, and, for the (row, corner, stage) that only `make signoff`
    measures, the figures of its generated, committed report (SIGNOFF_REPORT, which names the
    commit it ran on);
  * the items of the specification (spec/items.yaml), each built only by evidence code checks:
    files that exist, tests that ran and passed in this session, check functions.

Three kinds of entry (one per line in the YAML, flow style):
  figure        a (row, corner, stage[, part]) that is required and measured and fails:
                value, limit, margin
  not_measured  a row's PVT set at a stage with corners nobody measured: how many, of how many,
                and which target measures them (make test or make signoff)
  not_built     an item of the specification without its evidence

`compute()` gives the entries of a run (pure: figures, outcomes and check results in, entries
out); `compare()` holds the committed list against them: an entry missing from the list is a
failure nobody owned (CI red), a listed entry the run does not produce is met now and must
leave the list. An entry may carry `attempts` (three, each with date, tried, best, analysis):
it stays on the list, printed with its best figure, and is the only kind of entry that may
stand at a release (`release_blockers`, `make release`).

    python -m egret_taps.unmet                 print the list (make unmet)
    python -m egret_taps.unmet --release       exit 1 while the list holds a blocking entry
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
VALUE_RTOL = 0.02          # a listed figure and the run's agree to 2 % (a stale value is caught)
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


def write_signoff_report(figures: list, rows: dict | None = None, path: Path = SIGNOFF_REPORT) -> Path:
    """The report `make signoff` commits: every figure of the run, judged, with the commit."""
    rows = rows or spec.load()
    figs = [dict(key=j["key"], corner=j["corner"], stage=j["stage"], part=j["part"], value=j["value"],
                 note=j["note"]) for j in (f.judged(rows) for f in figures)]
    path.write_text(yaml.safe_dump(dict(commit=commit_of(exclude=path), date=_now(), figures=figs),
                                   sort_keys=False, width=200))
    return path


def _report_figures(report: dict | None) -> list[dict]:
    if not report:
        return []
    rows = spec.load()
    return [spec.Figure(f["key"], f["corner"], f["value"], f.get("stage", "schematic"), f.get("note", ""),
                        part=f.get("part", "")).judged(rows) for f in report["figures"]]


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
def measured(judged: list[dict]) -> dict:
    """(row, corner key, stage, part) -> the worst judged figure there (several benches may
    measure one row: the one with the least margin counts; a non-number is the worst)."""
    out = {}
    for j in judged:
        k = (j["key"], j["corner_key"], j["stage"], j.get("part", ""))
        m = j["margin"]
        m = -math.inf if m is None or (isinstance(m, float) and math.isnan(m)) else m
        if k not in out or m < out[k][0]:
            out[k] = (m, j)
    return {k: v[1] for k, v in out.items()}


def _value(x):
    """A figure as the list prints it: 4 significant digits (the run's own value; the list
    is compared within VALUE_RTOL), inf stays inf, a missing or text figure as it is."""
    if x is None or isinstance(x, str):
        return x
    x = float(x)
    return x if not math.isfinite(x) else float(f"{x:.4g}")


def compute(rows: dict, items: dict, run_figures: list[dict], passed: set, check_results: dict,
            report_figures: list[dict] = ()) -> list[dict]:
    """Every entry the list must hold for this run, in a fixed order."""
    run = measured(run_figures)
    rep = measured(list(report_figures))
    entries = []
    for r in rows.values():
        for stage in r.stages():
            # failing figures at every point the row is required at
            for c, _, part in r.points(stage=stage):
                j = run.get((r.key, c, stage, part)) or rep.get((r.key, c, stage, part))
                if j is not None and not j["passed"]:
                    e = dict(kind="figure", row=r.key, corner=spec.corner_label(c), stage=stage)
                    if part:
                        e["part"] = part
                    e.update(value=_value(j["value"]), unit=r.unit, limit=j["project_limit"],
                             margin=_value(_finite_or_none(j["margin"])))
                    entries.append(e)
            # corners nobody measured, per PVT set (a set named for CI and sign-off counts once,
            # as CI's)
            unmeasured = {c for c, _, p in r.points(stage=stage)
                          if (r.key, c, stage, p) not in run and (r.key, c, stage, p) not in rep}
            seen = set()
            for where in ("ci", "signoff"):
                for set_name in r.judged.get(where, {}).get(stage, ()):
                    keys = spec.set_corner_keys(set_name)
                    missing = [c for c in keys if c in unmeasured]
                    if missing and set_name not in seen:
                        entries.append(dict(kind="not_measured", row=r.key, stage=stage, set=set_name,
                                            missing=len(missing), of=len(keys), by=BY[where]))
                    seen.add(set_name)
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


def _same_value(a, b) -> bool:
    a, b = _value(a), _value(b)
    if a is None or b is None or isinstance(a, str) or isinstance(b, str):
        return a == b
    if math.isinf(a) or math.isinf(b):
        return a == b
    return math.isclose(a, b, rel_tol=VALUE_RTOL, abs_tol=1e-12)


def compare(listed: list[dict], computed: list[dict]) -> list[str]:
    """Differences between the committed list and the run's truth (empty: the list is true)."""
    lk = {key_of(e): e for e in listed}
    ck = {key_of(e): e for e in computed}
    if len(lk) != len(listed):
        return ["the list holds an entry twice"]
    out = []
    for k, e in ck.items():
        if k not in lk:
            out.append(f"not on the list (a failure nobody owns): {_line(e)}")
            continue
        le = lk[k]
        if e["kind"] == "figure":
            if not _same_value(le.get("value"), e["value"]) or le.get("limit") != e["limit"]:
                out.append(f"listed {_line(le)} but the run gives value {e['value']} limit {e['limit']}")
        if e["kind"] == "not_measured" and (le.get("missing"), le.get("of"), le.get("by")) != \
                (e["missing"], e["of"], e["by"]):
            out.append(f"listed {_line(le)} but the run gives {e['missing']} of {e['of']} by {e['by']}")
    for k, e in lk.items():
        if k not in ck:
            out.append(f"met now, must leave the list: {_line(e)}")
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


def _line(e: dict) -> str:
    if e["kind"] == "figure":
        part = f" ({e['part']})" if e.get("part") else ""
        return (f"{e['row']}{part} | {e['corner']} | {e['stage']} | {e['value']} {e.get('unit', '')} | "
                f"{e['limit']} | {e.get('margin')}")
    if e["kind"] == "not_measured":
        return f"{e['row']} | {e['set']} ({e['missing']} of {e['of']} corners) | {e['stage']} | not measured ({e['by']})"
    return f"{e['item']} | not built: {e.get('what', '')}"


def format_list(entries: list[dict]) -> str:
    """The list as every report prints: figure | corner | stage | value | limit | margin | status."""
    head = ("figure / item", "corner", "stage", "value", "limit", "margin", "status")
    lines = []
    for e in sorted(entries, key=lambda e: KIND_ORDER.index(e["kind"])):
        if e["kind"] == "figure":
            ok, why = attempts_ok(e)
            status = "FAIL, out of reach (3 attempts)" if ok else "FAIL"
            lines.append((e["row"] + (f" ({e['part']})" if e.get("part") else ""), e["corner"], e["stage"],
                          f"{e['value']} {e.get('unit', '')}".strip(), f"{e['limit']} {e.get('unit', '')}".strip(),
                          e.get("margin"), status))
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
