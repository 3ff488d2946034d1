"""Datasheet generator: docs/datasheet.md from the spec table and the figures of the runs.

`python -m egret_taps.views.datasheet` first refreshes the plots of docs/img from where the
benches wrote them under build/ (egret_taps.views.handover.refresh_docs_img), then reads
spec/egret_taps.yaml, every build/figures/*.json the flow (or a test) wrote (each a list of
figures), the Monte Carlo sample files under build/line/ and the unmet list spec/unmet.yaml, and
writes docs/datasheet.md:

* a header naming the commit it was generated at (`git rev-parse HEAD`);
* a summary with one line per row of the table: the specification's limit, the project's
  limit, the worst value PRE-layout (stage `schematic`) and POST-layout (stage `post_layout`)
  side by side, each with its corner (and its part, for rows judged in parts: each edge, each
  side), Monte Carlo statistics for the statistical rows, the worst margin, how many of the
  (corner, stage, part) points the spec requires are measured, and PASS/FAIL. A row without
  any figure reads "not measured", never PASS; a row whose measured figures all pass but
  that lacks required points reads "PASS where measured";
* the reasons of the project limits, the Monte Carlo statistics per corner, every figure with
  the file it came from and that file's date (the run date), the plots under docs/img/;
* at its end, the unmet list (egret_taps.unmet.format_list of spec/unmet.yaml).

Every figure is judged again here, by `spec.Figure.judged` only (the one judging code), against
the current table: the limit printed and the limit judged are the same one, and a limit never
depends on the supply. The stages are the spec's (spec.STAGES); nothing is guessed. A figure
file that is not a list of figures, or a figure whose stage is not one of spec.STAGES (old runs
wrote 'extracted' and 'layout') or that `judged()` rejects (unknown row, part, or a corner the
row is not judged at for that stage), is an error naming the file: nothing is dropped silently.
When several runs wrote the same figure (row, stage, corner, part), the newest file wins and the
older ones are listed as superseded.

Exit status: 1 (after writing the file) if any measured figure fails its project limit; 2
(nothing written) if an input file is malformed.

`committed_is_current()` is the evidence check of the specification's datasheet item
(spec/items.yaml): the committed docs/datasheet.md shows every row of the current spec
with its current limits under the generator's current summary heads.
"""
from __future__ import annotations

import datetime
import json
import math
import re
import sys
from pathlib import Path

from .. import pdk, spec, unmet

DATASHEET = pdk.REPO / "docs" / "datasheet.md"
IMG_DIR = pdk.REPO / "docs" / "img"
MC_DIR = pdk.BUILD / "line"
MC_GLOB = "*line_dnl_inl_*.json"      # egret_taps.benches.line_dnl_inl (and its test) write these
PLOTS = (
    ("Delay against control voltage", "element_delay_vs_vctrl.png"),
    ("Tuning law, hand analysis vs simulation", "tuning_law_hand_vs_sim.png"),
    ("Energy vs delay of the element's sizing", "energy_delay_pareto.png"),
    ("DNL / INL over Monte Carlo", "line_dnl_inl_mc.png"),
    ("DLL lock from cold start", "dll_lock.png"),
    ("Hold droop", "dll_droop.png"),
)

# The spec's stages as the datasheet names them (a label, not a mapping of bench names)
PRE, POST = "pre-layout", "post-layout"
PHASE = {"schematic": PRE, "post_layout": POST}
if tuple(PHASE) != spec.STAGES:
    raise spec.SpecError(f"the datasheet labels the stages {tuple(PHASE)}, the spec has {spec.STAGES}")
# statistical rows: spec row key -> the per-sample list in line_dnl_inl's sample records
MC_SAMPLE_FIELD = {"dnl_mc": "dnl_lsb", "inl_mc": "inl_lsb"}
NOT_MEASURED = "not measured"
PASS, FAIL, PASS_PARTIAL = "PASS", "FAIL", "PASS where measured"
UNMET_HEADING = "## Not met, not measured, not built (spec/unmet.yaml)"
UNMET_MISSING = "spec/unmet.yaml missing"
SUMMARY_HEADING = "## Summary (worst over corners and parts)"


# ---------------------------------------------------------------- pure functions

def fmt_date(mtime: float | None) -> str:
    if mtime is None:
        return "?"
    return datetime.datetime.fromtimestamp(mtime, tz=datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def limit_text(limit: spec.Limit, unit: str) -> str:
    """A limit as the datasheet prints it: `row.spec_limit.text()` / `row.project.text()` and the unit."""
    return f"{limit.text()} {unit}".strip()


def judge(fig: dict, rows: dict[str, spec.Row]) -> dict:
    """A figure as read from a file (with its `source` and `mtime`), judged again against the
    current table by spec.Figure.judged (pure). A figure without key, corner, value or a stage of
    spec.STAGES, or one judged() rejects, is a spec.SpecError naming its file and row."""
    src = fig.get("source", "?")
    missing = [k for k in ("key", "corner", "value") if k not in fig]
    if missing:
        raise spec.SpecError(f"{src}: figure {fig.get('key', '?')!r} lacks {missing}")
    stage = fig.get("stage")
    if stage not in spec.STAGES:
        raise spec.SpecError(f"{src}: figure of row {fig['key']!r} at {fig['corner']!r} has stage {stage!r}, "
                             f"not one of {spec.STAGES} (a file of an old run: run its bench again)")
    f = spec.Figure(str(fig["key"]), str(fig["corner"]), fig["value"], stage=stage, note=fig.get("note") or "",
                    vdd=fig.get("vdd"), part=fig.get("part") or "")
    try:
        out = f.judged(rows)
    except spec.SpecError as exc:
        raise spec.SpecError(f"{src}: {exc}") from None
    out.update(source=src, mtime=fig.get("mtime"), phase=PHASE[stage],
               corner_label=spec.corner_label(out["corner_key"]))
    return out


def judge_all(raw: list[dict], rows: dict[str, spec.Row]) -> list[dict]:
    """judge() of every figure; every figure that cannot be judged is named in one SpecError."""
    out, errors = [], []
    for f in raw:
        try:
            out.append(judge(f, rows))
        except spec.SpecError as exc:
            errors.append(str(exc))
    if errors:
        raise spec.SpecError(f"{len(errors)} figure(s) cannot be judged against the spec:\n  " + "\n  ".join(errors))
    return out


def point(f: dict) -> tuple:
    """(row, corner key, stage, part): the point of the spec a judged figure measures."""
    return f["key"], f["corner_key"], f["stage"], f.get("part") or ""


def newest_only(figs: list[dict]) -> tuple[list[dict], list[dict]]:
    """(kept, superseded) of judged figures: per point, only those of the newest file (figures of
    one file, or of files of the same date, are all kept: the worst of them counts) (pure)."""
    newest: dict[tuple, float] = {}
    for f in figs:
        k = point(f)
        newest[k] = max(newest.get(k, -math.inf), f.get("mtime") or 0)
    kept = [f for f in figs if (f.get("mtime") or 0) == newest[point(f)]]
    return kept, [f for f in figs if (f.get("mtime") or 0) != newest[point(f)]]


def worst(figs: list[dict]) -> dict | None:
    """The figure with the smallest margin (a NaN margin, a value that is no number, counts as
    the worst) (pure)."""
    return min(figs, key=unmet.margin_key) if figs else None


def mc_stats(samples: list[dict], field: str) -> dict:
    """Monte Carlo statistics of a per-sample figure: each sample's worst |x| over its taps, then
    mean, sigma (n-1) and worst over the samples, and N (pure)."""
    per = [max(abs(x) for x in s[field]) for s in samples]
    n = len(per)
    mean = sum(per) / n if n else math.nan
    sigma = math.sqrt(sum((x - mean) ** 2 for x in per) / (n - 1)) if n > 1 else math.nan
    return {"n": n, "mean": mean, "sigma": sigma, "worst": max(per) if per else math.nan}


def match_mc(fig: dict, field: str, datasets: list[dict]) -> dict | None:
    """The Monte Carlo data set (dict with name, mtime, data) whose samples give this figure's
    value as their worst: the run the figure came from. Returns stats + name + mtime, or None (pure)."""
    v = spec._number(fig["value"])
    if v is None or not math.isfinite(v):
        return None
    for ds in sorted(datasets, key=lambda d: -(d.get("mtime") or 0)):
        samples = ds["data"].get("samples") or []
        if not samples or field not in samples[0]:
            continue
        st = mc_stats(samples, field)
        if abs(st["worst"] - v) <= 1e-9 * max(1.0, abs(v)):
            return dict(st, source=ds["name"], mtime=ds.get("mtime"))
    return None


def _num(x) -> str:
    n = spec._number(x)
    if n is None:
        return "none" if x is None else repr(x)
    return "NaN" if math.isnan(n) else f"{n:.4g}"


def _margin(m) -> str:
    return "NaN" if m is None or (isinstance(m, float) and math.isnan(m)) else f"{m:+.3g}"


def where(f: dict) -> str:
    """'fast_hot' or 'fast_hot, rising edge': the corner (and part) of a judged figure."""
    return f["corner_label"] + (f", {f['part']}" if f.get("part") else "")


def value_cell(f: dict | None, unit: str, empty: str = NOT_MEASURED) -> str:
    if f is None:
        return empty
    return f"{_num(f['value'])} {unit}".strip() + f" ({where(f)})"


def summary_line(row: spec.Row, figs: list[dict], mc: dict | None = None) -> dict:
    """One row of the summary (pure). `figs`: judged figures of this row (newest only); `mc`:
    match_mc result for the row's worst statistical figure (None when there is none)."""
    pre = worst([f for f in figs if f["stage"] == "schematic"])
    post = worst([f for f in figs if f["stage"] == "post_layout"])
    stages = row.stages()
    layout_only = row.corners() == (pdk.LAYOUT,)
    not_pre = "- (layout only)" if layout_only else "- (not judged pre-layout)"
    need = set(row.points())
    have = {point(f)[1:] for f in figs} & need
    cells = {"figure": row.display, "spec": limit_text(row.spec_limit, row.unit),
             "project": limit_text(row.project, row.unit),
             "pre": value_cell(pre, row.unit) if "schematic" in stages else not_pre,
             "post": value_cell(post, row.unit) if "post_layout" in stages else "- (not judged post-layout)",
             "measured": f"{len(have)} of {len(need)}"}
    if row.key in MC_SAMPLE_FIELD:
        if mc is None:
            cells["mc"] = "no Monte Carlo data of this run" if figs else NOT_MEASURED
        else:
            cells["mc"] = (f"mean {_num(mc['mean'])}, sigma {_num(mc['sigma'])}, worst {_num(mc['worst'])} "
                           f"{row.unit}, N = {mc['n']}").replace("  ", " ")
    else:
        cells["mc"] = "-"
    w = worst(figs)
    if w is None:
        cells.update(margin="", spec_met="", verdict=NOT_MEASURED)
        return cells
    cells["margin"] = f"{_margin(w['margin'])} {row.unit}".strip() + f" ({w['phase']}, {where(w)})"
    cells["spec_met"] = "yes" if all(f["spec_passed"] for f in figs) else "no"
    if not all(f["passed"] for f in figs):
        cells["verdict"] = FAIL
    else:
        cells["verdict"] = PASS if have == need else PASS_PARTIAL
    return cells


SUMMARY_HEAD = (("figure", "figure"), ("spec", "spec limit"), ("project", "project limit"),
                ("pre", "worst pre-layout (corner, part)"), ("post", "worst post-layout (corner, part)"),
                ("mc", "Monte Carlo (worst per sample)"), ("margin", "margin (worst)"),
                ("measured", "measured of required (corner, stage, part)"), ("spec_met", "meets spec"),
                ("verdict", "pass"))


def _esc(s) -> str:
    return str(s).replace("|", "\\|")


def md_table(head: list[str], body: list[list[str]]) -> list[str]:
    return (["| " + " | ".join(_esc(h) for h in head) + " |", "|" + "---|" * len(head)]
            + ["| " + " | ".join(_esc(c) for c in r) + " |" for r in body])


def md_cells(line: str) -> list[str]:
    """The cells of a markdown table line written by md_table (escaped '|' kept as '|')."""
    inner = line.strip()
    if not (inner.startswith("|") and inner.endswith("|")):
        return []
    return [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", inner[1:-1])]


def summary_head_line() -> str:
    return md_table([h for _, h in SUMMARY_HEAD], [])[0]


def summary_lines(rows: dict[str, spec.Row], figs: list[dict], mc: dict[str, dict | None] | None = None) -> list[str]:
    """Markdown summary table, one line per row of the table (pure). `figs` judged; `mc`: row key ->
    match_mc result."""
    mc = mc or {}
    body = []
    for key, row in rows.items():
        c = summary_line(row, [f for f in figs if f["key"] == key], mc.get(key))
        body.append([c[k] for k, _ in SUMMARY_HEAD])
    return md_table([h for _, h in SUMMARY_HEAD], body)


def reason_lines(rows: dict[str, spec.Row]) -> list[str]:
    return [f"* **{r.display}**" + (f" (judged per part: {', '.join(r.parts)})" if r.parts else "")
            + f": {r.reason}" for r in rows.values()]


def corner_lines(rows: dict[str, spec.Row], figs: list[dict]) -> list[str]:
    """Every figure: row, part, stage, corner, PVT point, value, limits, margin, pass, note,
    source file and its date (pure)."""
    order = list(rows)
    body = []
    for f in sorted(figs, key=lambda f: (order.index(f["key"]), spec.STAGES.index(f["stage"]), f["corner_key"],
                                         f.get("part") or "")):
        u = rows[f["key"]].unit
        body.append([rows[f["key"]].display, f.get("part") or "-", f"{f['phase']} ({f['stage']})",
                     f["corner_label"], "-" if f["corner_key"] == pdk.LAYOUT else f["corner_key"],
                     f"{_num(f['value'])} {u}".strip(), f"{f['project_limit']} {u}".strip(),
                     f"{f['spec_limit']} {u}".strip(), f"{_margin(f['margin'])} {u}".strip(), PASS if f["passed"] else FAIL,
                     f.get("note") or "", f.get("source", "?"), fmt_date(f.get("mtime"))])
    return md_table(["figure", "part", "stage", "corner", "PVT", "value", "project limit", "spec limit",
                     "margin", "pass", "note", "source", "run date"], body)


def mc_lines(rows: dict[str, spec.Row], figs: list[dict], datasets: list[dict]) -> list[str]:
    """Monte Carlo statistics of every statistical figure (pure)."""
    body = []
    for f in figs:
        field = MC_SAMPLE_FIELD.get(f["key"])
        if field is None:
            continue
        m = match_mc(f, field, datasets)
        u = rows[f["key"]].unit
        head = [rows[f["key"]].display, f"{f['phase']}, {f['corner_label']}"]
        if m is None:
            body.append(head + ["-", "-", "-", f"{_num(f['value'])} {u}", "no sample file of this run", "-"])
        else:
            body.append(head + [str(m["n"]), f"{_num(m['mean'])} {u}", f"{_num(m['sigma'])} {u}",
                                f"{_num(m['worst'])} {u}", m["source"], fmt_date(m["mtime"])])
    return md_table(["figure", "stage, corner", "N samples", "mean", "sigma", "worst", "sample file", "run date"], body)


def mc_for_rows(figs: list[dict], datasets: list[dict]) -> dict[str, dict | None]:
    """Row key -> Monte Carlo stats of the row's worst statistical figure (pure)."""
    out = {}
    for key, field in MC_SAMPLE_FIELD.items():
        w = worst([f for f in figs if f["key"] == key])
        out[key] = match_mc(w, field, datasets) if w is not None else None
    return out


def failures(figs: list[dict]) -> list[dict]:
    return [f for f in figs if not f["passed"]]


def date_range(mtimes: list[float]) -> str:
    m = [t for t in mtimes if t is not None]
    if not m:
        return "no runs"
    lo, hi = fmt_date(min(m)), fmt_date(max(m))
    return lo if lo == hi else f"{lo} to {hi}"


def conditions_text() -> str:
    """The specification's conditions and the corners, as the spec states them."""
    dc = pdk.spec_data()["default_conditions"]
    v, t = dc["vdd"], dc["temperature"]
    named = "; ".join(f"{n} ({c.process} {c.vdd:g} V {c.temp:g} C)" for n, c in pdk.NAMED_CORNERS.items())
    return (f"Conditions: supply {v['minimum']:g} to {v['maximum']:g} V (typical {v['typical']:g} V), "
            f"{t['minimum']:g} to {t['maximum']:g} degC; load = {dc['cload']['text']}. Corners: {named}; "
            f"sign-off: {len(pdk.pvt_set('signoff'))} PVT points "
            f"({len(dc['corner']['enumerate'])} process x 3 supplies x 3 temperatures).")


def render(rows: dict[str, spec.Row], raw_figs: list[dict], datasets: list[dict] = (),
           plots: list[tuple[str, str, float | None]] = (), commit: str = "unknown",
           unmet_text: str | None = None, img_label: str = "docs/img") -> tuple[str, list[dict]]:
    """The whole datasheet text and the judged figures it shows (pure: no file access).
    `raw_figs`: figures as read (with source, mtime); `plots`: (title, file name, mtime or None);
    `commit`: the commit generated at; `unmet_text`: unmet.format_list of the list, None when the
    list file is missing; `img_label`: the folder the captions name for the plots (img/ beside the
    datasheet). A figure that cannot be judged raises spec.SpecError naming its file."""
    figs, superseded = newest_only(judge_all(raw_figs, rows))
    datasets = list(datasets)
    mc = mc_for_rows(figs, datasets)
    used_mc = [m["mtime"] for m in mc.values() if m]
    lines = ["# egret-taps datasheet", "",
             f"Generated at commit {commit} by `python -m egret_taps.views.datasheet` from spec/egret_taps.yaml "
             f"and the figures under build/figures/ ({len(figs)} figures from {len({f['source'] for f in figs})} "
             "files). Do not edit by hand.", "",
             f"Runs: {date_range([f.get('mtime') for f in figs] + used_mc)} (file dates; each figure's source "
             "and date are in the per-corner table).", "",
             "IHP SG13G2 1.2 V CMOS (sg13_lv_nmos/pmos, cap_cmim). " + conditions_text(), "",
             "Pre-layout = stage `schematic`; post-layout = stage `post_layout` (areas: measured on the drawn "
             "layout). Every limit is the specification's number or tighter and holds as it stands at every "
             "corner and supply; a row judged in parts (each edge, each side) is judged on every part, and its "
             "worst part is named. \"measured of required\" counts the (corner, stage, part) points the spec "
             "requires of the row in `make test` and `make signoff`.",
             "", SUMMARY_HEADING, ""]
    lines += summary_lines(rows, figs, mc)
    fails = failures(figs)
    if fails:
        lines += ["", f"**{len(fails)} figure(s) FAIL their project limit** (see the per-corner table)."]
    lines += ["", "### Project limits: reasons", ""] + reason_lines(rows)
    if any(f["key"] in MC_SAMPLE_FIELD for f in figs):
        lines += ["", "## Monte Carlo", "",
                  "Per sample, the worst |DNL| (|INL|) over the 16 taps; mean, sigma (n-1) and worst over the samples.",
                  ""] + mc_lines(rows, [f for f in figs if f["key"] in MC_SAMPLE_FIELD], datasets)
    lines += ["", "## Every figure, per corner", ""] + (corner_lines(rows, figs) if figs else
                                                        ["No figures under build/figures/."])
    if superseded:
        lines += ["", "Superseded by a newer run of the same figure (not used): "
                  + ", ".join(f"{s} ({fmt_date(m)})" for s, m in sorted({(f.get('source', '?'), f.get('mtime'))
                                                                            for f in superseded},
                                                                           key=lambda x: x[0]))]
    if plots:
        lines += ["", "## Plots", ""]
        for title, name, mtime in plots:
            if mtime is None:
                lines += [f"### {title}", "", f"not generated yet ({img_label}/{name})", ""]
            else:
                lines += [f"### {title}", "", f"![{title}](img/{name})", "", f"({img_label}/{name}, {fmt_date(mtime)})", ""]
    while lines and lines[-1] == "":
        lines.pop()
    lines += ["", UNMET_HEADING, ""]
    lines += [UNMET_MISSING] if unmet_text is None else ["```", unmet_text.rstrip("\n"), "```"]
    return "\n".join(lines).rstrip("\n") + "\n", figs


# ---------------------------------------------------------------- file access

def load_figures(folder: Path = spec.FIGURES_DIR) -> list[dict]:
    """Every figure of every JSON file in `folder`, with its file name (source) and file date
    (mtime). A file that is not JSON or not a list of figures is a spec.SpecError naming it."""
    figs, errors = [], []
    for path in sorted(folder.glob("*.json")):
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as e:
            errors.append(f"{path.name}: not JSON ({e})")
            continue
        if not isinstance(data, list) or not all(isinstance(f, dict) for f in data):
            errors.append(f"{path.name}: not a list of figures")
            continue
        mtime = path.stat().st_mtime
        figs += [dict(f, source=path.name, mtime=mtime) for f in data]
    if errors:
        raise spec.SpecError(f"figure files under {folder.name}/ that cannot be read:\n  " + "\n  ".join(errors))
    return figs


def load_mc_datasets(folder: Path = MC_DIR) -> list[dict]:
    """The Monte Carlo sample files; one that is not JSON is a spec.SpecError naming it."""
    out = []
    for path in sorted(folder.glob(MC_GLOB)):
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as e:
            raise spec.SpecError(f"Monte Carlo sample file {path.name}: not JSON ({e})") from None
        if isinstance(data, dict) and data.get("samples"):
            out.append({"name": path.name, "mtime": path.stat().st_mtime, "data": data})
    return out


def plot_files(img: Path = IMG_DIR) -> list[tuple[str, str, float | None]]:
    return [(t, n, (img / n).stat().st_mtime if (img / n).exists() else None) for t, n in PLOTS]


def unmet_text(path: Path = unmet.UNMET_FILE) -> str | None:
    """unmet.format_list of the list, or None where the list does not exist yet (a malformed
    list is an error: unmet.UnmetError)."""
    if not Path(path).exists():
        return None
    return unmet.format_list(unmet.load_list(path))


def generate(figures_dir: Path | None = None, mc_dir: Path | None = None,
             unmet_file: Path | None = None, out: Path = DATASHEET) -> tuple[str, list[dict]]:
    figs = load_figures(figures_dir or spec.FIGURES_DIR)
    return render(spec.load(), figs, load_mc_datasets(mc_dir or MC_DIR), plot_files(), unmet.commit_of(exclude=out),
                  unmet_text(unmet_file or unmet.UNMET_FILE))


def main(figures_dir: Path | None = None, mc_dir: Path | None = None, out: Path | None = None,
         unmet_file: Path | None = None) -> int:
    """Write the datasheet; exit status 1 (after writing) if any figure fails its project limit,
    2 (nothing written) if an input cannot be read or judged."""
    out = out or DATASHEET
    try:
        text, figs = generate(figures_dir, mc_dir, unmet_file, out)
    except (spec.SpecError, unmet.UnmetError) as exc:
        print(f"datasheet not written: {exc}", file=sys.stderr)
        return 2
    out.write_text(text)
    print(f"wrote {out.name} ({len(figs)} figures)")
    fails = failures(figs)
    for f in fails:
        print(f"FAIL: {f['display']}{' (' + f['part'] + ')' if f.get('part') else ''} [{f['phase']}, "
              f"{f['corner_label']}] = {_num(f['value'])} {f['unit']}, limit {f['project_limit']} ({f['source']})",
              file=sys.stderr)
    if fails:
        print(f"{len(fails)} figure(s) fail their project limit", file=sys.stderr)
    return 1 if fails else 0


# ---------------------------------------------------------------- evidence check

def committed_is_current(path: Path = DATASHEET, rows: dict[str, spec.Row] | None = None) -> tuple[bool, str]:
    """(True, '') only if the datasheet at `path` (default docs/datasheet.md) exists, its summary
    table has the generator's current column heads, and it shows every row of the current spec
    (by display name) with the specification's and the project's limit texts as the generator writes
    them, and no row the spec no longer has; else (False, why)."""
    rows = rows if rows is not None else spec.load()
    path = Path(path)
    try:
        name = path.resolve().relative_to(pdk.REPO.resolve()).as_posix()
    except ValueError:
        name = path.name
    if not path.exists():
        return False, f"{name} missing"
    lines = path.read_text().splitlines()
    head = summary_head_line()
    try:
        at = lines.index(head)
    except ValueError:
        return False, f"{name}: no summary table with the generator's current heads {[h for _, h in SUMMARY_HEAD]}"
    body = []
    for line in lines[at + 2:]:
        if not line.startswith("|"):
            break
        body.append(md_cells(line))
    col = {k: i for i, (k, _) in enumerate(SUMMARY_HEAD)}
    shown = {c[col["figure"]]: c for c in body if len(c) == len(SUMMARY_HEAD)}
    problems = []
    for r in rows.values():
        c = shown.get(r.display)
        if c is None:
            problems.append(f"row {r.display!r} ({r.key}) missing")
            continue
        for k, lim in (("spec", r.spec_limit), ("project", r.project)):
            want = limit_text(lim, r.unit)
            if c[col[k]] != want:
                problems.append(f"row {r.key}: {k} limit {c[col[k]]!r}, the spec's is {want!r}")
    extra = sorted(set(shown) - {r.display for r in rows.values()})
    problems += [f"row {d!r} is not in the spec" for d in extra]
    if problems:
        return False, f"{name} is stale: " + "; ".join(problems)
    return True, ""


if __name__ == "__main__":
    from .handover import refresh_docs_img      # make datasheet, make signoff: the plots first
    refresh_docs_img()
    sys.exit(main())
