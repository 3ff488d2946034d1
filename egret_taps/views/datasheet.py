"""Datasheet generator: docs/datasheet.md from the spec table and the figures of the runs.

`python -m egret_taps.views.datasheet` reads spec/egret_taps.yaml, every build/figures/*.json
the flow (or a test) wrote (each a list of figures) and the Monte Carlo sample files under
build/line/, and writes docs/datasheet.md:

* a summary with one line per row of the table: the brief's limit, the project's limit with
  its status (the reasons are listed below the table; a limit that scales with VDD is also
  shown evaluated at the VDD of the worst corner, the limit the figure was judged against), the
  worst value over the corners PRE-layout and POST-layout side by side each with its corner,
  Monte Carlo statistics for the statistical rows, the margin and PASS/FAIL. A row without any
  figure reads "not measured", never PASS;
* the Monte Carlo statistics per corner;
* every figure, per corner, with the file it came from and that file's date (the run date);
* the plots under docs/img/ (PLOTS).

Every figure is judged again here against the current table (spec.Figure.judged), so the
limit printed and the limit judged are the same one. When several runs wrote the same figure
(row, stage, corner), the newest file wins and the older ones are listed as superseded.

Pre- and post-layout: the benches name their stage differently. The element and line benches
write 'schematic' (pre-layout) and 'extracted' (post-layout: pex_element, pex_line); the DLL
benches write 'extracted' for "DLL schematic + extracted line", which is still PRE-layout for
the DLL's own rows, and 'post_layout' for the DLL extracted as well. `layout_phase()` sorts it
out per row. Layout-only rows (areas, stage 'layout') are measured from layout and shown in the
post-layout column.

Exit status 1 (after writing the file) if any measured figure fails its project limit.
"""
from __future__ import annotations

import datetime
import json
import math
import sys
from pathlib import Path

from .. import pdk, spec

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

PRE, POST = "pre-layout", "post-layout"
# statistical rows: spec row key -> the per-sample list in line_dnl_inl's sample records
MC_SAMPLE_FIELD = {"dnl_mc": "dnl_lsb", "inl_mc": "inl_lsb"}
NOT_MEASURED = "not measured"


# ---------------------------------------------------------------- pure functions

def is_dll_row(key: str, bench: str = "") -> bool:
    """A row measured by a DLL bench: key dll_..., or its bench is egret_taps.benches.dll_...
    (hold_droop is a DLL row measured by benches/dll_droop.py)."""
    return key.startswith("dll_") or bench.rsplit(".", 1)[-1].startswith("dll_")


def layout_phase(key: str, stage: str, bench: str = "") -> str:
    """PRE or POST for a figure of row `key` written with bench stage `stage`.

    DLL rows: only 'post_layout' (DLL extracted too) is post-layout; 'extracted' there means DLL
    schematic + extracted line, i.e. pre-layout for the DLL. Other rows: 'extracted' (pex_element,
    pex_line) and 'layout' (areas measured on the layout) are post-layout, anything else pre."""
    stage = stage or "schematic"
    if is_dll_row(key, bench):
        return POST if stage == "post_layout" else PRE
    return POST if stage in ("extracted", "post_layout", "layout") else PRE


def fmt_date(mtime: float | None) -> str:
    if mtime is None:
        return "?"
    return datetime.datetime.fromtimestamp(mtime, tz=datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def limit_text(limit: spec.Limit, unit: str) -> str:
    return f"{limit.text()} {unit}".strip()


def judge(fig: dict, rows: dict[str, spec.Row]) -> dict:
    """A figure as read from a file, judged again against the current table (pure).

    Adds: phase (PRE/POST), project_limit/brief_limit at the figure's VDD, margin, passed.
    A row whose limit scales with VDD cannot be judged without the figure's VDD: FAIL."""
    row = rows[fig["key"]]
    f = spec.Figure(fig["key"], str(fig["corner"]), float(fig["value"]), stage=fig.get("stage") or "schematic",
                    note=fig.get("note", ""), vdd=fig.get("vdd"))
    out = dict(fig)
    out.update(f.judged(rows))
    out["source"], out["mtime"] = fig.get("source", "?"), fig.get("mtime")
    out["phase"] = layout_phase(f.key, f.stage, row.bench)
    if row.project.scale and f.vdd is None:
        out.update(passed=False, project_limit=row.project.text() + " at unknown VDD", margin=math.nan,
                   note=(f.note + "; " if f.note else "") + "no VDD in the figure: limit not evaluated")
    if isinstance(f.value, float) and math.isnan(f.value):
        out["margin"] = math.nan
    return out


def newest_only(figs: list[dict]) -> tuple[list[dict], list[dict]]:
    """(kept, superseded): one figure per (row, stage, corner), from the newest file (pure)."""
    best: dict[tuple, dict] = {}
    for f in figs:
        k = (f["key"], f.get("stage") or "schematic", str(f["corner"]))
        if k not in best or (f.get("mtime") or 0) > (best[k].get("mtime") or 0):
            best[k] = f
    kept = [f for f in figs if any(f is b for b in best.values())]
    return kept, [f for f in figs if not any(f is b for b in best.values())]


def worst(figs: list[dict]) -> dict | None:
    """The figure with the smallest margin (a NaN margin counts as the worst) (pure)."""
    if not figs:
        return None
    return min(figs, key=lambda f: -math.inf if math.isnan(f["margin"]) else f["margin"])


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
    v = float(fig["value"])
    for ds in sorted(datasets, key=lambda d: -(d.get("mtime") or 0)):
        samples = ds["data"].get("samples") or []
        if not samples or field not in samples[0]:
            continue
        st = mc_stats(samples, field)
        if abs(st["worst"] - v) <= 1e-9 * max(1.0, abs(v)):
            return dict(st, source=ds["name"], mtime=ds.get("mtime"))
    return None


def _num(x: float) -> str:
    return "NaN" if isinstance(x, float) and math.isnan(x) else f"{x:.4g}"


def value_cell(f: dict | None, unit: str, empty: str = NOT_MEASURED) -> str:
    if f is None:
        return empty
    return f"{_num(f['value'])} {unit}".strip() + f" ({f['corner']})"


def project_cell(row: spec.Row, decisive: list[tuple[str, dict]]) -> str:
    """Project limit + status; a VDD-scaled limit also at the VDD of each decisive figure."""
    base = limit_text(row.project, row.unit)
    if row.project.scale == "vdd_squared":
        base = f"{row.project.text()} x (VDD/{row.project.reference_vdd:g} V)^2 {row.unit}".strip()
        at: dict[str, list[str]] = {}      # limit at a VDD -> the decisive figures judged against it
        for phase, f in decisive:
            lim = ("VDD unknown" if f.get("vdd") is None
                   else f"{limit_text(row.project.at(f['vdd']), row.unit)} at {f['vdd']:g} V")
            at.setdefault(lim, []).append(f"{phase}, {f['corner']}")
        if at:
            base += "; " + "; ".join(f"{lim} ({'; '.join(who)})" for lim, who in at.items())
    return f"{base} [{row.status}]"


def summary_line(row: spec.Row, figs: list[dict], mc: dict | None = None) -> dict:
    """One row of the summary (pure). `figs`: judged figures of this row; `mc`: match_mc result
    for the row's worst statistical figure (None when the row is not statistical or has no data)."""
    pre = worst([f for f in figs if f["phase"] == PRE])
    post = worst([f for f in figs if f["phase"] == POST])
    layout_only = tuple(row.corners) == ("layout",)
    cells = {"figure": row.display, "brief": limit_text(row.brief, row.unit),
             "project": project_cell(row, [(p, f) for p, f in ((PRE, pre), (POST, post)) if f is not None]),
             "pre": value_cell(pre, row.unit, "- (layout only)" if layout_only else NOT_MEASURED),
             "post": value_cell(post, row.unit)}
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
        cells.update(margin="", brief_met="", verdict=NOT_MEASURED)
        return cells
    cells["margin"] = f"{w['margin']:+.3g} {row.unit}".strip() + f" ({w['phase']}, {w['corner']})"
    cells["brief_met"] = "yes" if all(f.get("brief_passed") for f in figs) else "no"
    if not all(f["passed"] for f in figs):
        cells["verdict"] = "FAIL"
    elif post is None:
        cells["verdict"] = "PASS (pre-layout only)"
    else:
        cells["verdict"] = "PASS"
    return cells


SUMMARY_HEAD = (("figure", "figure"), ("brief", "brief limit"), ("project", "project limit [status]"),
                ("pre", "worst pre-layout (corner)"), ("post", "worst post-layout (corner)"),
                ("mc", "Monte Carlo (worst per sample)"), ("margin", "margin (worst)"),
                ("brief_met", "meets brief"), ("verdict", "pass"))


def md_table(head: list[str], body: list[list[str]]) -> list[str]:
    esc = lambda s: str(s).replace("|", "\\|")
    return (["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
            + ["| " + " | ".join(esc(c) for c in r) + " |" for r in body])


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
    return [f"* **{r.display}** ({r.status}): {r.reason}" for r in rows.values()]


def corner_lines(rows: dict[str, spec.Row], figs: list[dict]) -> list[str]:
    """Every figure: row, phase, bench stage, corner, VDD, value, limit at that VDD, margin, pass,
    note, source file and its date (pure)."""
    order = list(rows)
    body = []
    for f in sorted(figs, key=lambda f: (order.index(f["key"]), f["phase"] != PRE, f.get("stage") or "",
                                         str(f["corner"]))):
        u = rows[f["key"]].unit
        vdd = f"{f['vdd']:g} V" if f.get("vdd") is not None else "-"
        body.append([rows[f["key"]].display, f["phase"], f.get("stage") or "schematic", str(f["corner"]), vdd,
                     f"{_num(f['value'])} {u}".strip(), f"{f['project_limit']} {u}".strip(),
                     f"{f['margin']:+.3g}", "PASS" if f["passed"] else "FAIL", f.get("note", ""),
                     f.get("source", "?"), fmt_date(f.get("mtime"))])
    return md_table(["figure", "layout phase", "bench stage", "corner", "VDD", "value", "project limit at VDD",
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
        if m is None:
            body.append([rows[f["key"]].display, str(f["corner"]), "-", "-", "-", f"{_num(f['value'])} {u}",
                         "no sample file of this run", "-"])
        else:
            body.append([rows[f["key"]].display, str(f["corner"]), str(m["n"]), f"{_num(m['mean'])} {u}",
                         f"{_num(m['sigma'])} {u}", f"{_num(m['worst'])} {u}", m["source"], fmt_date(m["mtime"])])
    return md_table(["figure", "corner", "N samples", "mean", "sigma", "worst", "sample file", "run date"], body)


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


def render(rows: dict[str, spec.Row], raw_figs: list[dict], datasets: list[dict] = (),
           plots: list[tuple[str, str, float | None]] = (), warnings: list[str] = ()) -> tuple[str, list[dict]]:
    """The whole datasheet text and the judged figures it shows (pure: no file access).
    `raw_figs`: figures as read (with source, mtime); `plots`: (title, file name, mtime or None)."""
    warnings = list(warnings)
    known = [f for f in raw_figs if f.get("key") in rows]
    for f in raw_figs:
        if f.get("key") not in rows:
            warnings.append(f"figure of unknown row {f.get('key')!r} in {f.get('source', '?')} ignored")
    kept, superseded = newest_only(known)
    figs = [judge(f, rows) for f in kept]
    datasets = list(datasets)
    mc = mc_for_rows(figs, datasets)
    used_mc = [m["mtime"] for m in mc.values() if m]
    lines = ["# egret-taps datasheet", "",
             "Generated by `python -m egret_taps.views.datasheet` from spec/egret_taps.yaml and the figures "
             f"under build/figures/ ({len(figs)} figures from {len({f['source'] for f in figs})} files). "
             "Do not edit by hand.", "",
             f"Runs: {date_range([f.get('mtime') for f in figs] + used_mc)} (file dates; each figure's source "
             "and date are in the per-corner table).", "",
             "IHP SG13G2 1.2 V CMOS (sg13_lv_nmos/pmos, cap_cmim). Conditions: 1.2 V +-10 %, -40 to 85 degC, "
             "load = next element + 5 fF. Corners: typical (tt 1.2 V 27 C), slow_cold (ss 1.08 V -40 C), "
             "fast_hot (ff 1.32 V 85 C); sign-off: 5 process x 3 supplies x 3 temperatures.", "",
             "Pre-layout = schematic; for the DLL rows also the DLL schematic with the extracted line. "
             "Post-layout = extracted (for the DLL rows: DLL extracted as well); areas are measured on the layout.",
             "", "## Summary (worst over corners)", ""]
    lines += summary_lines(rows, figs, mc)
    fails = failures(figs)
    if fails:
        lines += ["", f"**{len(fails)} figure(s) FAIL their project limit** (see the per-corner table)."]
    lines += ["", "### Project limits: status and reason", ""] + reason_lines(rows)
    if any(f["key"] in MC_SAMPLE_FIELD for f in figs):
        lines += ["", "## Monte Carlo", "",
                  "Per sample, the worst |DNL| (|INL|) over the 16 taps; mean, sigma (n-1) and worst over the samples.",
                  ""] + mc_lines(rows, [f for f in figs if f["key"] in MC_SAMPLE_FIELD], datasets)
    lines += ["", "## Every figure, per corner", ""] + corner_lines(rows, figs)
    if superseded:
        lines += ["", "Superseded by a newer run of the same figure (not used): "
                  + ", ".join(f"{s} ({fmt_date(m)})" for s, m in sorted({(f.get('source', '?'), f.get('mtime'))
                                                                            for f in superseded},
                                                                           key=lambda x: x[0]))]
    if warnings:
        lines += ["", "Warnings:", ""] + [f"* {w}" for w in warnings]
    if plots:
        lines += ["", "## Plots", ""]
        for title, name, mtime in plots:
            if mtime is None:
                lines += [f"### {title}", "", f"not generated yet (docs/img/{name})", ""]
            else:
                lines += [f"### {title}", "", f"![{title}](img/{name})", "", f"(docs/img/{name}, {fmt_date(mtime)})", ""]
    return "\n".join(lines).rstrip("\n") + "\n", figs


# ---------------------------------------------------------------- file access

def load_figures(folder: Path = spec.FIGURES_DIR, warnings: list[str] | None = None) -> list[dict]:
    """Every figure of every JSON file in `folder`, with its file name (source) and file date (mtime)."""
    figs = []
    for path in sorted(folder.glob("*.json")):
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as e:
            if warnings is not None:
                warnings.append(f"{path.name}: not JSON ({e})")
            continue
        mtime = path.stat().st_mtime
        if isinstance(data, list):
            for f in data:
                if isinstance(f, dict) and "key" in f and "value" in f:
                    figs.append(dict(f, source=path.name, mtime=mtime))
    return figs


def load_mc_datasets(folder: Path = MC_DIR) -> list[dict]:
    out = []
    for path in sorted(folder.glob(MC_GLOB)):
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError:
            continue
        if isinstance(data, dict) and data.get("samples"):
            out.append({"name": path.name, "mtime": path.stat().st_mtime, "data": data})
    return out


def plot_files(img: Path = IMG_DIR) -> list[tuple[str, str, float | None]]:
    return [(t, n, (img / n).stat().st_mtime if (img / n).exists() else None) for t, n in PLOTS]


def generate(figures_dir: Path | None = None, mc_dir: Path | None = None) -> tuple[str, list[dict]]:
    warnings: list[str] = []
    figs = load_figures(figures_dir or spec.FIGURES_DIR, warnings)
    return render(spec.load(), figs, load_mc_datasets(mc_dir or MC_DIR), plot_files(), warnings)


def main(figures_dir: Path | None = None, mc_dir: Path | None = None, out: Path | None = None) -> int:
    """Write the datasheet; exit status 1 (after writing) if any figure fails its project limit."""
    out = out or DATASHEET
    text, figs = generate(figures_dir, mc_dir)
    out.write_text(text)
    print(f"wrote {out} ({len(figs)} figures)")
    fails = failures(figs)
    for f in fails:
        print(f"FAIL: {f['display']} [{f['phase']}, {f['corner']}] = {f['value']:.4g} {f['unit']}, "
              f"limit {f['project_limit']} ({f['source']})", file=sys.stderr)
    if fails:
        print(f"{len(fails)} figure(s) fail their project limit", file=sys.stderr)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
