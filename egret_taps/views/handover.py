"""The hand-over set of a flow run, in one folder (egret_taps.flow writes it; `make tile`:
build/handover/typical/), and the refresh of the plots the design notes show.

Every run folder (write_run):
  figures/<bench>_<set>.json   the run's figures, judged (spec.Figure.judged)
  plots/, data/                the plots and data files the benches wrote during the run
                               (build/element, build/line, build/dll)
  unmet_run.yaml               the run's failing figures as spec/unmet.yaml writes a figure entry
                               (`unmet:`), and those that are no figure entry of the committed
                               list (`not_on_list:`)
  spec_unmet.yaml              the committed list, beside it
A hand-over (write_products, flow --handover) adds:
  gds/egret_tile.gds           the tile as built (egret_taps.layout.tile, with its fill)
  lef/egret_tile.lef           its LEF abstract (egret_taps.views.lef, checked against the layout)
  netlist/schematic/           the tile's LVS netlist from its xschem schematics (every block's
                               subcircuit in it) and its log
  netlist/extracted/           every extracted netlist of the run (build/pex: the tile's, with
                               the line's and the DLL's it is composed of, and the element's)
  img/, datasheet.md           the datasheet of this run's figures (egret_taps.views.datasheet),
                               its plots beside it
  contents.txt                 what is here: the run, its commit and date, one line per file

`refresh_docs_img()` (python -m egret_taps.views.datasheet: make datasheet, make signoff): the
plots under docs/img that benches produce, copied from where the benches wrote them under build/
(DOCS_PLOTS). A flow run never writes docs/img itself.

    python -m egret_taps.views.handover --docs-img     refresh docs/img from build/
"""
from __future__ import annotations

import argparse
import datetime
import json
import shutil
import sys
from pathlib import Path

import yaml

from .. import pdk, spec, unmet

DOCS_IMG = pdk.REPO / "docs" / "img"
# docs/img name -> where the bench writes it under build/ (the run it shows)
DOCS_PLOTS = {
    "element_delay_vs_vctrl.png": pdk.BUILD / "element" / "element_delay_vs_vctrl.png",   # short set, full sweep
    "line_dnl_inl_mc.png": pdk.BUILD / "line" / "line_dnl_inl_mc.png",                    # typical, 30 seeds
}
DATA_DIRS = ("element", "line", "dll")       # the benches' output folders under build/
EXTRACTED_NEEDED = ("egret_tile_lumped.spice",)


def _rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(pdk.REPO.resolve()))
    except ValueError:
        return str(p)


def written_since(t0: float, pattern: str, dirs=DATA_DIRS) -> list[Path]:
    """Files matching `pattern` in the benches' output folders written at or after t0."""
    out = []
    for d in dirs:
        folder = pdk.BUILD / d
        if folder.is_dir():
            out += [p for p in sorted(folder.glob(pattern)) if p.is_file() and p.stat().st_mtime >= t0 - 1]
    return out


def _copy(files: list[Path], dst: Path) -> list[Path]:
    dst.mkdir(parents=True, exist_ok=True)
    return [Path(shutil.copy2(f, dst / f.name)) for f in files]


def run_entries(failed: list[dict], run: str, rows: dict) -> list[dict]:
    """The run's failing figures as the list writes a figure entry (unmet.figure_entry)."""
    commit = unmet._short(unmet.commit_of())
    return [unmet.figure_entry(rows[j["key"]], dict(j, run=f"{run} at {commit}")) for j in failed]


def write_run(folder: Path, t0: float, failed: list[dict], not_listed: list[dict], run: str,
              rows: dict) -> list[str]:
    """What every run folder holds besides its figures: the plots and data of the run, its
    unmet list beside the committed one. Returns the names of what was written."""
    folder = Path(folder)
    out = ["figures"]
    plots = written_since(t0, "*.png")
    if plots:
        _copy(plots, folder / "plots")
        out.append(f"{len(plots)} plots")
    data = written_since(t0, "*.json")
    if data:
        _copy(data, folder / "data")
        out.append("data")
    entries = run_entries(failed, run, rows)
    keys = {(j["key"], j["corner_key"], j["stage"], j.get("part") or "") for j in not_listed}
    nl = [e for e, j in zip(entries, failed) if (j["key"], j["corner_key"], j["stage"], j.get("part") or "") in keys]
    head = (f"# The figures of this run ({run}) that fail their project limit, as spec/unmet.yaml writes a\n"
            f"# figure entry; not_on_list: those that are no figure entry of the committed list\n"
            f"# (spec_unmet.yaml beside this file). Figures only: the rows not measured and the items not\n"
            f"# built are the committed list's.\n")
    def block(name, es):       # one flow-style entry per line, as spec/unmet.yaml writes them
        return [f"{name}:" + ("" if es else " []")] + [
            "  - " + yaml.safe_dump(dict(e), default_flow_style=True, width=10_000, sort_keys=False).strip()
            for e in es]
    (folder / "unmet_run.yaml").write_text(head + "\n".join(block("unmet", entries) + block("not_on_list", nl)) + "\n")
    shutil.copy2(unmet.UNMET_FILE, folder / "spec_unmet.yaml")
    out.append("unmet_run.yaml beside spec_unmet.yaml")
    return out


def write_gds_lef(folder: Path) -> tuple[Path, Path]:
    from . import lef
    gds = Path(folder) / "gds" / "egret_tile.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    ly, _cell = lef.build_tile()
    ly.write(str(gds))
    return gds, lef.write(Path(folder) / "lef" / "egret_tile.lef")


def write_netlists(folder: Path, t0: float) -> tuple[list[Path], list[Path]]:
    """The tile's schematic (LVS) netlist and every extracted netlist of the run; the tile's
    extraction is made here where the run did not make it (pex.tile_wiring: the tile, line and
    DLL extracted, lumped)."""
    from .. import pex, xschem
    sch = Path(folder) / "netlist" / "schematic"
    net = xschem.netlist("egret_tile", lvs=True)
    schem = _copy([net] + ([net.with_suffix(".log")] if net.with_suffix(".log").exists() else []), sch)
    pex.tile_wiring()
    made = [p for p in sorted(pex.PEX_DIR.glob("egret_*.spice")) if p.stat().st_mtime >= t0 - 1]
    missing = [n for n in EXTRACTED_NEEDED if n not in {p.name for p in made}]
    if missing:
        raise FileNotFoundError(f"extracted netlist(s) {missing} not written by this run under {_rel(pex.PEX_DIR)}")
    return schem, _copy(made, Path(folder) / "netlist" / "extracted")


def write_datasheet(folder: Path) -> Path:
    """datasheet.md of the run's figures (folder/figures) with the docs plots the run produced
    beside it (folder/img), the committed list at its end."""
    from . import datasheet as ds
    folder = Path(folder)
    img = folder / "img"
    img.mkdir(parents=True, exist_ok=True)
    plots = folder / "plots"
    for name in DOCS_PLOTS:
        if (plots / name).exists():
            shutil.copy2(plots / name, img / name)
    out = folder / "datasheet.md"
    text, _figs = ds.render(spec.load(), ds.load_figures(folder / "figures"), ds.load_mc_datasets(folder / "data"),
                            [p for p in ds.plot_files(img) if p[2] is not None], unmet.commit_of(),
                            ds.unmet_text(), img_label="img")
    out.write_text(text)
    return out


def write_products(folder: Path, t0: float, rows: dict | None = None) -> list[str]:
    """The tile's products into the hand-over folder, and contents.txt naming every file."""
    folder = Path(folder)
    gds, lef_path = write_gds_lef(folder)
    schem, extracted = write_netlists(folder, t0)
    sheet = write_datasheet(folder)
    write_contents(folder)
    return ["tile GDS", "LEF", "schematic netlist", f"{len(extracted)} extracted netlists", "datasheet.md",
            "contents.txt"]


def write_contents(folder: Path) -> Path:
    folder = Path(folder)
    files = sorted(p for p in folder.rglob("*") if p.is_file() and p.name != "contents.txt")
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [f"egret_tile hand-over, commit {unmet.commit_of()}, {date}", ""]
    lines += [f"{p.relative_to(folder)}  ({p.stat().st_size} bytes)" for p in files]
    path = folder / "contents.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def refresh_docs_img(echo: bool = True) -> list[Path]:
    """Copy the plots docs/img shows from where the benches wrote them (DOCS_PLOTS); a plot no
    run has produced under build/ keeps the committed one (said)."""
    done = []
    for name, src in DOCS_PLOTS.items():
        if src.exists():
            DOCS_IMG.mkdir(parents=True, exist_ok=True)
            done.append(Path(shutil.copy2(src, DOCS_IMG / name)))
            if echo:
                print(f"docs/img/{name} <- {_rel(src)}")
        elif echo:
            print(f"docs/img/{name} kept: {_rel(src)} not produced by a run yet")
    return done


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="hand-over set; docs/img refresh")
    ap.add_argument("--docs-img", action="store_true", help="refresh docs/img from the plots under build/")
    a = ap.parse_args(argv)
    if not a.docs_img:
        ap.error("nothing asked: --docs-img (the hand-over set is written by python -m egret_taps.flow --handover)")
    refresh_docs_img()
    return 0


if __name__ == "__main__":
    sys.exit(main())
