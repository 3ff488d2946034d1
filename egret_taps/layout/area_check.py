"""Areas three ways (spec rows element_area and tile_core_area; issue 17): the bench's figure
held against the written GDS, the LEF SIZE and the datasheet (pure but for `measure`).

The bench's figure (first method) is what egret_taps.benches.layout_area reports: the
generator's own bounding box of the cell it has just drawn (Prim.bbox_um, i.e. Cell.bbox() of
the in-memory layout; the element's area rounded to 1e-4 um^2, each side of the tile to
0.01 um). The second methods:

* GDS: the cell written to a GDS file and read back into a fresh klayout.db Layout; the box
  is the union of the bounding boxes of every layer's shapes, flattened (Region of
  begin_shapes_rec per layer: texts and empty cells left out), in database units. Another
  code path than Cell.bbox() of the generator's layout, and it sees what was written.
* LEF: the SIZE statement of the LEF text, read by egret_taps.views.lef.read_lef. The tile's
  LEF is the hand-over view (`make views`; docs/egret_tile.lef is the committed copy,
  tests/test_views.py holds it equal to what the writer gives). The element is no hand-over
  macro and has no committed LEF: the same writer (views.lef.lef_text) gives one of the
  element's cell in about 1 ms (pins from its symbol), written for this check only.
* datasheet: the value column of the datasheet's table "Every figure, per corner"
  (egret_taps.views.datasheet), parsed back from its markdown. In CI the datasheet text is the
  generator's render() of this run's area figures; `committed_datasheet_current` holds the
  committed docs/datasheet.md against the layout (an evidence check of the datasheet item).

Each figure gets one Check per second method (first = the bench's value). The element's
area is compared as an area (w x h of the second method); the tile's width and height each
as a side, so a swap of width and height fails (the sides differ by 1.2 um, the tolerance is
6 nm). Tolerances, with their numbers, are in each check's `why`.

    python -m egret_taps.layout.area_check --record   build the cells, write the stored
                                                      fixture tests/cases/second_methods/areas.json
"""
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from pathlib import Path

import klayout.db as kdb

from egret_taps import crosscheck as X
from egret_taps import pdk, spec, unmet

ELEMENT, TILE = "element_area", "tile_core_area"
FIGURES = ((ELEMENT, ""), (TILE, "width"), (TILE, "height"))     # (row, part) in the bench's order
CELL_OF = {ELEMENT: "element", TILE: "tile"}
FIXTURE = pdk.REPO / "tests" / "cases" / "second_methods" / "areas.json"
DBU_UM = 0.001                  # the layouts' database unit (P.new_layout), um
PER_CORNER_HEADING = "## Every figure, per corner"
SIG_DIGITS = 4                  # the datasheet prints values with '%.4g' (datasheet._num)


class AreaCheckError(ValueError):
    """An input of the area check cannot be read (named in the message)."""


# ---------------------------------------------------------------------------
# Second methods: readers
# ---------------------------------------------------------------------------
def gds_size(gds: Path | str, top: str) -> tuple[float, float]:
    """(width, height) in um of cell `top` of the GDS file, read back into a fresh layout: the
    union of every layer's flattened shapes' bounding boxes (texts left out)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    if not ly.has_cell(top):
        raise AreaCheckError(f"{gds}: no cell {top}")
    box = kdb.Box()
    for li in ly.layer_indexes():
        box += kdb.Region(ly.cell(top).begin_shapes_rec(li)).bbox()
    if box.empty():
        raise AreaCheckError(f"{gds}: cell {top} holds no shape")
    return box.width() * ly.dbu, box.height() * ly.dbu


def lef_size(text: str, macro: str) -> tuple[float, float]:
    """(width, height) in um: the SIZE of MACRO `macro` of a LEF text."""
    from egret_taps.views import lef
    m = lef.read_lef(text).get(macro)
    if m is None:
        raise AreaCheckError(f"LEF: no MACRO {macro}")
    if "size" not in m:
        raise AreaCheckError(f"LEF: MACRO {macro} has no SIZE")
    return m["size"]


def element_lef_text(cell: kdb.Cell) -> str:
    """The element's LEF from the tile's LEF writer (pins and their directions from the
    element's symbol, xschem/egret_element.sym)."""
    from egret_taps import dll_cells
    from egret_taps.views import lef
    return lef.lef_text(cell, [(p, d) for p, d in dll_cells.cell_pins(cell.name)])


def datasheet_areas(text: str, rows: dict | None = None) -> dict[tuple[str, str], float]:
    """{(row, part): value} of the area rows in the datasheet's per-corner table (stage
    post_layout, corner layout); a value the datasheet prints as NaN or none is NaN. A row
    that appears twice for one part, or a table without its heads, is an AreaCheckError. A row
    the table does not show is left out (the check then has no second value and fails)."""
    rows = rows or spec.load()
    lines = text.splitlines()
    try:
        at = lines.index(PER_CORNER_HEADING)
    except ValueError:
        raise AreaCheckError(f"datasheet: no section {PER_CORNER_HEADING!r}") from None
    from egret_taps.views import datasheet as DS
    head = None
    body = []
    for ln in lines[at + 1:]:
        if ln.startswith("## "):
            break
        if not ln.startswith("|"):
            if head is not None and body:
                break
            continue
        cells = DS.md_cells(ln)
        if head is None:
            head = cells
            continue
        if set(ln.replace("|", "").strip()) <= {"-"}:
            continue
        body.append(cells)
    need = ("figure", "part", "stage", "corner", "value")
    if head is None or not all(h in head for h in need):
        raise AreaCheckError(f"datasheet: the per-corner table lacks the heads {need} (has {head})")
    col = {h: head.index(h) for h in need}
    display = {rows[k].display: k for k in (ELEMENT, TILE)}
    out: dict[tuple[str, str], float] = {}
    for c in body:
        if len(c) != len(head):
            raise AreaCheckError(f"datasheet: per-corner line of {len(c)} cells, head has {len(head)}: {c}")
        key = display.get(c[col["figure"]])
        if key is None or "post_layout" not in c[col["stage"]]:
            continue
        if c[col["corner"]] != spec.corner_label(pdk.LAYOUT):
            raise AreaCheckError(f"datasheet: {key} at corner {c[col['corner']]!r}: the area rows are "
                                 f"judged at {spec.corner_label(pdk.LAYOUT)!r} alone")
        part = "" if c[col["part"]] == "-" else c[col["part"]]
        if (key, part) in out:
            raise AreaCheckError(f"datasheet: {key} {part or ''} shown twice in the per-corner table")
        tok = c[col["value"]].split()
        try:
            out[(key, part)] = float(tok[0]) if tok and tok[0] not in ("none",) else math.nan
        except ValueError:
            raise AreaCheckError(f"datasheet: {key} {part}: value {c[col['value']]!r} is no number") from None
    return out


# ---------------------------------------------------------------------------
# The checks (pure)
# ---------------------------------------------------------------------------
def _print_tol(value: float) -> float:
    """Half a unit of the last digit '%.4g' prints of `value` (the datasheet's rounding)."""
    if not math.isfinite(value) or value == 0:
        return 0.0
    return 0.5 * 10 ** (math.floor(math.log10(abs(value))) - (SIG_DIGITS - 1))


def _second(size: tuple[float, float] | None, key: str, part: str) -> float:
    if size is None:
        return math.nan
    w, h = size
    return w * h if key == ELEMENT else {"width": w, "height": h}[part]


def checks(m: dict) -> list[X.Check]:
    """Checks of the measurements `m` (as `measure` returns and the stored fixture holds):
    m['bench'] = {'element_area': a, 'tile_core_area/width': w, 'tile_core_area/height': h};
    m['gds'] and m['lef'] = {'element': [w, h], 'tile': [w, h]};
    m['datasheet'] = {same keys as bench} (a missing key: NaN, the check fails)."""
    out = []
    for key, part in FIGURES:
        name = f"{key}/{part}" if part else key
        first = float(m["bench"].get(name, math.nan))
        cell = CELL_OF[key]
        unit = "um^2" if key == ELEMENT else "um"
        what = "area" if key == ELEMENT else f"{part} (x)" if part == "width" else f"{part} (y)"
        if key == ELEMENT:
            # the bench rounds the area to 1e-4 um^2 (element.area_um2); w and h of the GDS and the
            # LEF are on the 1 nm grid, their product exact to 1e-6 um^2: 1e-4 allows the rounding
            # only (the element is 33.5 um^2: x2 or /2 is off by 17-34 um^2)
            geo_tol, geo_why = 1e-4, "bench rounds the area to 1e-4 um^2; w x h on the 1 nm grid is exact"
        else:
            # the bench rounds each side to 0.01 um (+-0.005), the GDS/LEF sides are on the 1 nm
            # grid: 6 nm; a swap moves a side by |w - h| (1.23 um), a factor 2 by ~150 um
            geo_tol, geo_why = 0.006, "bench rounds a side to 0.01 um (+-0.005), GDS/LEF on the 1 nm grid (+0.001)"
        for meth, label in (("gds", "GDS read back (klayout.db, all layers flat)"),
                            ("lef", "LEF SIZE" + (" (writer on the element)" if cell == "element" else ""))):
            size = m[meth].get(cell)
            out.append(X.Check(key, pdk.LAYOUT, "post_layout", first, _second(size, key, part),
                               "bench bbox (generator)", label, rel_tol=0.0, abs_tol=geo_tol, unit=unit,
                               part=f"{cell} {what}", why=geo_why))
        ds = float(m["datasheet"].get(name, math.nan))
        tol = _print_tol(first) * 1.001 + geo_tol
        out.append(X.Check(key, pdk.LAYOUT, "post_layout", first, ds, "bench bbox (generator)",
                           "datasheet per-corner table", rel_tol=0.0, abs_tol=tol, unit=unit,
                           part=f"{cell} {what}",
                           why=f"the datasheet prints {SIG_DIGITS} significant digits: +-{_print_tol(first):g} {unit} "
                               f"at this value, plus the bench's rounding"))
    return out


# ---------------------------------------------------------------------------
# Measure (builds the cells; CI's test reuses a built tile and its LEF)
# ---------------------------------------------------------------------------
def bench_values(figs) -> dict[str, float]:
    """{'element_area': a, 'tile_core_area/width': w, ...} of the bench's spec.Figure list."""
    out = {}
    for f in figs:
        name = f"{f.key}/{f.part}" if f.part else f.key
        if name in out:
            raise AreaCheckError(f"bench reports {name} twice")
        out[name] = float(f.value)
    missing = [f"{k}/{p}" if p else k for k, p in FIGURES if (f"{k}/{p}" if p else k) not in out]
    if missing:
        raise AreaCheckError(f"bench reports no {missing}")
    return out


def rendered_datasheet(figs, rows: dict | None = None) -> str:
    """The datasheet the generator writes from these figures alone (its render(), no file)."""
    from egret_taps.views import datasheet as DS
    rows = rows or spec.load()
    raw = [dict(f.judged(rows), source="layout_area.json", mtime=None) for f in figs]
    text, _ = DS.render(rows, raw)
    return text


def datasheet_values(text: str, rows: dict | None = None) -> dict[str, float]:
    return {(f"{k}/{p}" if p else k): v for (k, p), v in datasheet_areas(text, rows).items()}


def measure(tile_cell: kdb.Cell, tile_lef: str, figs, workdir: Path, datasheet_text: str | None = None) -> dict:
    """The measurements of `checks`: `figs` the bench's figures (layout_area.figures), the tile
    as built (its cell and its LEF text); the element is built here (0.1 s). Both cells are
    written to GDS under `workdir` and read back. `datasheet_text`: the datasheet to parse
    (default: the generator's render of `figs`)."""
    from egret_taps.layout import element as E
    from egret_taps.layout import primitives as P
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    ly_e = P.new_layout()
    el = E.element(ly_e)
    e_gds = workdir / f"{E.CELL}.gds"
    ly_e.write(str(e_gds))
    t_gds = workdir / f"{tile_cell.name}.gds"
    tile_cell.layout().write(str(t_gds))
    rows = spec.load()
    text = datasheet_text if datasheet_text is not None else rendered_datasheet(figs, rows)
    return {"bench": bench_values(figs),
            "gds": {"element": list(gds_size(e_gds, E.CELL)), "tile": list(gds_size(t_gds, tile_cell.name))},
            "lef": {"element": list(lef_size(element_lef_text(el.cell), E.CELL)),
                    "tile": list(lef_size(tile_lef, tile_cell.name))},
            "datasheet": datasheet_values(text, rows),
            "datasheet_table": area_table(text, rows)}


def area_table(text: str, rows: dict | None = None) -> str:
    """The datasheet's per-corner section cut to its heading, its table head and the area
    rows: what the stored fixture keeps of the datasheet (datasheet_areas reads it)."""
    rows = rows or spec.load()
    lines = text.splitlines()
    if PER_CORNER_HEADING not in lines:
        raise AreaCheckError(f"datasheet: no section {PER_CORNER_HEADING!r}")
    at = lines.index(PER_CORNER_HEADING)
    table = []
    for ln in lines[at + 1:]:
        if ln.startswith("## "):
            break
        if ln.startswith("|"):
            table.append(ln)
    keep = table[:2] + [ln for ln in table[2:] if ln.startswith(("| " + rows[ELEMENT].display + " |",
                                                                  "| " + rows[TILE].display + " |"))]
    return "\n".join([PER_CORNER_HEADING, ""] + keep) + "\n"


# ---------------------------------------------------------------------------
# Evidence check: the committed datasheet shows the layout's areas
# ---------------------------------------------------------------------------
def committed_datasheet_current(path: Path | None = None, lef_path: Path | None = None) -> tuple[bool, str]:
    """(True, '') only if the committed datasheet (docs/datasheet.md) shows the element's area
    and the tile's width and height of the current layout: the element built here, the tile by
    its committed LEF's SIZE (docs/egret_tile.lef, which tests/test_views.py holds equal to the
    layout's). A row it does not show, or shows stale, is (False, why)."""
    from egret_taps.layout import element as E
    from egret_taps.layout import primitives as P
    from egret_taps.views import datasheet as DS
    from egret_taps.views import lef
    path = Path(path or DS.DATASHEET)
    lef_path = Path(lef_path or lef.DOCS)
    for p in (path, lef_path):
        if not p.exists():
            return False, f"{p.name} missing"
    try:
        shown = datasheet_values(path.read_text())
    except AreaCheckError as exc:
        return False, f"{path.name}: {exc}"
    try:
        tw, th = lef_size(lef_path.read_text(), "egret_tile")
    except AreaCheckError as exc:
        return False, f"{lef_path.name}: {exc}"
    el = E.element(P.new_layout())
    layout = {ELEMENT: E.area_um2(el), f"{TILE}/width": round(tw, 2), f"{TILE}/height": round(th, 2)}
    bad = []
    for name, want in layout.items():
        got = shown.get(name, math.nan)
        tol = _print_tol(want) * 1.001 + 0.006
        if not (math.isfinite(got) and abs(got - want) <= tol):
            bad.append(f"{name}: datasheet {'not shown' if name not in shown else got}, layout {want:g}")
    if bad:
        return False, f"{path.name} does not show the layout's areas: " + "; ".join(bad)
    return True, ""


# ---------------------------------------------------------------------------
def record(path: Path = FIXTURE) -> dict:
    """Build the cells, measure every method and write the stored fixture (tests on stored
    results tamper with it)."""
    from egret_taps.benches import layout_area
    from egret_taps.layout import primitives as P
    from egret_taps.layout import tile as T
    from egret_taps import tile_cells
    from egret_taps.views import lef
    figs = layout_area.figures(())
    ly = P.new_layout()
    tp = T.tile(ly)
    m = measure(tp.cell, lef.lef_text(tp.cell, tile_cells.tile_pins()), figs, pdk.BUILD / "layout" / "area_check")
    path = Path(path)
    out = {"made_by": f"python -m egret_taps.layout.area_check --record (commit {unmet.commit_of(exclude=path)})", **m}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(out, indent=1) + "\n")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--record", action="store_true", help=f"write {FIXTURE.relative_to(pdk.REPO)}")
    a = ap.parse_args(argv)
    if not a.record:
        ap.print_help()
        return 2
    m = record()
    print(X.table(checks(m), "areas three ways"))
    return 0 if not X.failures(checks(m)) else 1


if __name__ == "__main__":
    sys.exit(main())
