"""Layout sign-off: every cell built, DRC (kit deck), LVS (kit deck) against its xschem
netlist with device sizes, the charge-pump guard-ring check, density on the tile.

    run_all(cells=None, mp=None) -> dict[name, CellResult]
    python -m egret_taps.layout.signoff [cell ...] [--doc] [--no-magic]
    python -m egret_taps.layout.signoff [cell ...] --views     (docs/img/layout_<cell>.png)

Each cell runs on its own (one DRC per cell: full deck, ``--no_density`` except the
tile, which is also checked with the density rules).  LVS compares with the schematic
netlist that ``egret_taps.xschem.netlist(<cell>, lvs=True)`` writes; besides the kit's
verdict (pins, nets, devices with W and L), :func:`device_totals` compares total gate
width per (model, L) of the extracted layout with the schematic's, so a size error shows
as a number.  Results go to build/layout/signoff.json; ``--doc`` rewrites the generated
table in docs/layout.md between its markers.  When the tile is LVS clean its extraction is
compared with Magic's net by net (``pex.compare_tile_with_magic``, a few minutes; skipped
with ``--no-magic``): a net outside its class tolerance fails the sign-off.
"""
from __future__ import annotations

import json
import re
import sys
import time
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from egret_taps import pdk
from egret_taps.layout import checks as C
from egret_taps.layout import primitives as P

OUT = pdk.BUILD / "layout"


# ---------------------------------------------------------------------------
# Schematic device totals (flattened LVS netlist)
# ---------------------------------------------------------------------------
_SIZE = re.compile(r"([0-9.eE+-]+)\s*([umn]?)")


def _si(v: str) -> float:
    """A netlist size in um ('1.6u', '2e-6', '0.13u'), not rounded: the kit's compare
    tolerance is relative 1e-6, i.e. 1.3e-7 um on a 0.13 um length (the layout builder's
    reader rounds to 1e-6 um, which would hide it)."""
    m = _SIZE.fullmatch(v.strip())
    if not m:
        raise ValueError(f"cannot read size {v!r}")
    return float(m.group(1)) * {"": 1e6, "u": 1.0, "m": 1e3, "n": 1e-3}[m.group(2)]


def _blocks(text: str) -> dict[str, list[str]]:
    text = re.sub(r"\n\+", " ", text)
    out: dict[str, list[str]] = {}
    cur = None
    for ln in text.splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            cur = t[1].lower()
            out.setdefault(cur, [])
        elif t[0].lower() == ".ends":
            cur = None
        elif cur is not None and not t[0].startswith("*"):
            out[cur].append(ln)
    return out


_DEVICE_MODELS = {"cap_cmim", "rppd", "rhigh", "rsil"}


def _add(tot: dict, model: str, length: float, w: float) -> None:
    """tot[(model, L)] += w, L kept as drawn: a length within the kit compare's relative
    tolerance (C.LVS_PARAM_REL_TOL, 1e-6) of one already there joins it, any other is a
    group of its own (rounding L to 4 decimals hid a 1.5e-6 change: 0.130000195 um)."""
    for m, l0 in tot:
        if m == model and abs(l0 - length) <= C.LVS_PARAM_REL_TOL * max(abs(l0), abs(length)):
            tot[(m, l0)] += w
            return
    tot[(model, length)] += w


def device_totals_schematic(netlist_text: str, top: str) -> dict[tuple[str, float], float]:
    """{(model, L): total W*M} of the flattened schematic (µm), L grouped as in :func:`_add`."""
    bl = _blocks(netlist_text)
    tot: dict = defaultdict(float)

    def walk(name: str, mult: float):
        for ln in bl[name.lower()]:
            t = ln.split()
            kind = t[0][0].upper()
            pos = [x for x in t[1:] if "=" not in x]
            params = {k.lower(): v for k, v in (x.split("=", 1) for x in t if "=" in x)}
            m = float(params.get("m", "1"))
            if kind == "M":
                _add(tot, pos[4], _si(params["l"]), _si(params["w"]) * m * mult)
            elif kind == "X" and pos[-1].lower().strip("$[]") not in _DEVICE_MODELS:
                sub = pos[-1].lower()
                if sub not in bl:
                    raise KeyError(f"subckt {sub} not in the netlist")
                walk(sub, mult * m)
            elif kind in "CR" or (kind == "X" and pos[-1].lower() in _DEVICE_MODELS):
                from egret_taps.layout.rows import device_model
                model = device_model(pos)
                _add(tot, model, _si(params.get("l", "0")), _si(params.get("w", "0")) * m * mult)
    walk(top, 1.0)
    return dict(tot)


def device_totals_layout(lvs: C.LvsResult) -> dict[tuple[str, float], float]:
    """{(model, L): total W} of the extracted layout (µm), L grouped as in :func:`_add`."""
    tot: dict = defaultdict(float)
    for d in lvs.devices:
        if "L" in d and "W" in d:
            _add(tot, d["model"], d["L"], d["W"])
        elif "w" in d and "l" in d:
            _add(tot, d["model"], d["l"], d["w"] * d.get("m", 1.0))
    return dict(tot)


def device_diff(sch: dict, lay: dict, rel: float = C.LVS_PARAM_REL_TOL) -> list[str]:
    """One line per (model, L) whose total W differs between schematic and layout by more
    than `rel`; an L found on one side only (a length changed past the tolerance) shows
    as a total on that side against 0 on the other.  (A W change of one device among many
    of its (model, L) moves the total by less: the LVS verdict names that device.)"""
    lay = dict(lay)
    out = []
    for (model, length), a in sorted(sch.items(), key=lambda kv: (kv[0][0], kv[0][1])):
        k = next((k for k in lay if k[0] == model and abs(k[1] - length) <= rel * max(abs(k[1]), abs(length))),
                 None)
        b = lay.pop(k) if k is not None else 0.0
        if abs(a - b) > rel * max(abs(a), abs(b), 1e-9):
            out.append(f"{model} L={length:.10g}: schematic W_total={a:.10g} um, layout {b:.10g} um")
    for (model, length), b in sorted(lay.items(), key=lambda kv: (kv[0][0], kv[0][1])):
        if abs(b) > 1e-9:
            out.append(f"{model} L={length:.10g}: schematic W_total=0 um, layout {b:.10g} um")
    return out


# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------
@dataclass
class CellSpec:
    name: str                                   # top cell (= xschem schematic name)
    build: Callable[[], tuple[Path, str]]       # writes the GDS, returns (gds, topcell)
    schematic: str | None = None                # xschem cell for LVS (None: no LVS)
    density: bool = False
    guard: bool = False                         # run the guard-ring check on this GDS
    reference: Callable[[], Path] | None = None  # LVS netlist when not an xschem cell


def _writer(fn, name: str, **kw) -> Callable[[], tuple[Path, str]]:
    def build():
        ly = P.new_layout()
        fn(ly, **kw)
        OUT.mkdir(parents=True, exist_ok=True)
        path = OUT / f"{name}.gds"
        ly.write(str(path))
        return path, name
    return build


def cells() -> dict[str, CellSpec]:
    from egret_taps.layout import dll, element, line16, tapmux, tile
    reg = {
        "egret_element": CellSpec("egret_element", _writer(element.element, "egret_element"), "egret_element"),
        "egret_line16": CellSpec("egret_line16", _writer(line16.line16, "egret_line16"), "egret_line16"),
    }
    reg.update(tapmux.signoff_cells())
    reg.update(dll.signoff_cells())
    reg.update(tile.signoff_cells())
    return reg


@dataclass
class CellResult:
    name: str
    area_um2: float
    bbox_um: tuple
    drc: C.DrcResult | None = None
    density: C.DrcResult | None = None
    lvs: C.LvsResult | None = None
    device_diff: list[str] = field(default_factory=list)
    guard: object | None = None
    seconds: float = 0.0

    @property
    def clean(self) -> bool:
        ok = self.drc is None or self.drc.clean
        ok &= self.density is None or self.density.clean
        ok &= self.lvs is None or (self.lvs.matched and not self.lvs.warnings and not self.device_diff)
        ok &= self.guard is None or bool(getattr(self.guard, "ok", False))
        return ok

    def row(self) -> dict:
        return dict(cell=self.name, area_um2=self.area_um2, bbox_um=self.bbox_um,
                    drc=None if self.drc is None else dict(errors=self.drc.errors, seconds=round(self.drc.seconds, 1)),
                    density=None if self.density is None else dict(errors=self.density.errors,
                                                                   seconds=round(self.density.seconds, 1)),
                    lvs=None if self.lvs is None else dict(matched=self.lvs.matched, reason=self.lvs.reason,
                                                           warnings=self.lvs.warnings,
                                                           seconds=round(self.lvs.seconds, 1),
                                                           devices=len(self.lvs.devices)),
                    device_diff=self.device_diff,
                    guard=None if self.guard is None else getattr(self.guard, "summary", lambda: str(self.guard))(),
                    clean=self.clean, seconds=round(self.seconds, 1))


def bbox_of(gds: Path, top: str) -> tuple[float, float, float, float]:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    b = ly.cell(top).dbbox()
    return (round(b.left, 4), round(b.bottom, 4), round(b.right, 4), round(b.top, 4))


_EXPR = re.compile(r"expr_eng\(")


def _eval_arith(expr: str) -> float:
    """Value of a plain arithmetic expression (numbers, + - * / and brackets only)."""
    import ast
    import operator as op
    ops = {ast.Add: op.add, ast.Sub: op.sub, ast.Mult: op.mul, ast.Div: op.truediv}

    def ev(n):
        if isinstance(n, ast.Expression):
            return ev(n.body)
        if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)):
            return float(n.value)
        if isinstance(n, ast.BinOp) and type(n.op) in ops:
            return ops[type(n.op)](ev(n.left), ev(n.right))
        if isinstance(n, ast.UnaryOp) and isinstance(n.op, (ast.USub, ast.UAdd)):
            return -ev(n.operand) if isinstance(n.op, ast.USub) else ev(n.operand)
        raise ValueError(f"not plain arithmetic: {expr!r}")
    return ev(ast.parse(expr.strip(), mode="eval"))


def lvs_reference_text(text: str) -> str:
    """The xschem LVS netlist as the kit LVS reader can take it: continuation lines joined
    and an ``expr_eng( ... )`` device value (the kit rppd symbol's value, arithmetic with
    blanks in it, which the kit reader would split into terminals) replaced by its number.
    Nothing else changes (names, nets, W, L, m stay as written)."""
    text = re.sub(r"\n\+", " ", text)
    out = []
    for ln in text.splitlines():
        while True:
            m = _EXPR.search(ln)
            if not m:
                break
            depth, i = 1, m.end()
            while depth and i < len(ln):
                depth += {"(": 1, ")": -1}.get(ln[i], 0)
                i += 1
            if depth:
                raise ValueError(f"unbalanced expr_eng in: {ln}")
            ln = ln[:m.start()] + f"{_eval_arith(ln[m.end():i - 1]):.6g}" + ln[i:]
        out.append(ln)
    return "\n".join(out) + "\n"


def lvs_reference_file(cdl: Path, copy: Path) -> Path:
    """`cdl` itself if the kit LVS reader can take it, else a copy at `copy` with
    lvs_reference_text applied (the kit reader splits a device line at blanks: it gets the
    rppd value as a number)."""
    text = cdl.read_text()
    clean = lvs_reference_text(text)
    if clean == text:
        return cdl
    copy.parent.mkdir(parents=True, exist_ok=True)
    copy.write_text(clean)
    return copy


def lvs_check(gds: Path, top: str, schematic: str | None, run_dir: Path | None = None,
              cdl: Path | None = None) -> tuple[C.LvsResult, list[str]]:
    """Kit LVS of `top` against the xschem LVS netlist of `schematic` (or the netlist file
    `cdl`), plus the device total comparison.  Returns (result, size differences)."""
    from egret_taps import xschem
    if cdl is None:
        cdl = xschem.netlist(schematic, lvs=True)
    schematic = schematic or top
    run_dir = Path(run_dir) if run_dir else pdk.BUILD / "lvs" / top
    cdl = lvs_reference_file(Path(cdl), run_dir.parent / f"{run_dir.name}_reference.cdl")
    res = C.run_lvs(gds, cdl, top, run_dir)
    sch = device_totals_schematic(Path(cdl).read_text(), schematic)
    return res, device_diff(sch, device_totals_layout(res))


def check_cell(spec: CellSpec, mp: int | None = None, drc: bool = True, lvs: bool = True) -> CellResult:
    t0 = time.time()
    gds, top = spec.build()
    bb = bbox_of(gds, top)
    res = CellResult(top, round((bb[2] - bb[0]) * (bb[3] - bb[1]), 3), bb)
    if drc:
        res.drc = C.run_drc(gds, top, OUT.parent / "drc" / top, mp=mp)
        if spec.density:
            res.density = C.run_drc(gds, top, OUT.parent / "drc" / f"{top}_density", mp=mp, density=True,
                                    extra=("--density_only",))
    if lvs and spec.schematic:
        res.lvs, res.device_diff = lvs_check(gds, top, spec.schematic)
    elif lvs and spec.reference:
        res.lvs, res.device_diff = lvs_check(gds, top, None, cdl=spec.reference())
    if spec.guard:
        from egret_taps.layout import guard_check
        res.guard = guard_check.check_gds(gds, top)
    res.seconds = time.time() - t0
    return res


def run_all(names: list[str] | None = None, mp: int | None = None) -> dict[str, CellResult]:
    reg = cells()
    names = names or list(reg)
    results = {n: check_cell(reg[n], mp=mp) for n in names}
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "signoff.json").write_text(json.dumps({n: r.row() for n, r in results.items()}, indent=1))
    return results


def table(results: dict[str, CellResult]) -> str:
    head = "| cell | bbox (um) | area (um^2) | DRC | LVS | devices | wall time (s) |"
    lines = [head, "|---|---|---|---|---|---|---|"]
    for r in results.values():
        x0, y0, x1, y1 = r.bbox_um
        drc = "-" if r.drc is None else ("clean" if r.drc.clean else f"{r.drc.total} errors")
        if r.density is not None:
            drc += ", density " + ("clean" if r.density.clean else f"{r.density.total} errors")
        lvs = "-" if r.lvs is None else ("match" if r.lvs.matched and not r.device_diff else "MISMATCH")
        if r.guard is not None:
            lvs += ", guard ring " + ("ok" if r.guard.ok else "FAIL")
        ndev = "-" if r.lvs is None else str(len(r.lvs.devices))
        lines.append(f"| {r.name} | {x1 - x0:.2f} x {y1 - y0:.2f} | {r.area_um2:.1f} | {drc} | {lvs} | {ndev} "
                     f"| {r.seconds:.0f} |")
    return "\n".join(lines)


IMG = pdk.REPO / "docs" / "img"


def write_views(names: list[str] | None = None, max_px: int = 1400) -> list[Path]:
    """docs/img/layout_<cell>.png for each cell (GDS rebuilt), sized to the cell's aspect
    ratio, the kit's filler layers (the tile's density fill) hidden; each kept below
    200 kB (shrunk by a third until it is)."""
    from egret_taps.layout import render_png
    reg = cells()
    hide = tuple(f"{l}/{d}" for n, (l, d) in pdk.layers().items() if n.endswith("_filler"))
    out = []
    for n in names or list(reg):
        gds, top = reg[n].build()
        x0, y0, x1, y1 = bbox_of(gds, top)
        ar = (x1 - x0) / max(y1 - y0, 1e-9)
        w, h = (max_px, max(120, int(max_px / ar))) if ar >= 1 else (max(120, int(max_px * ar)), max_px)
        png = IMG / f"layout_{top}.png"
        render_png(gds, top, png, w, h, hide=hide)
        while png.stat().st_size > 200_000 and min(w, h) > 240:
            w, h = w * 2 // 3, h * 2 // 3
            render_png(gds, top, png, w, h, hide=hide)
        out.append(png)
    return out


DOC = pdk.REPO / "docs" / "layout.md"
BEGIN, END = "<!-- signoff-table:begin -->", "<!-- signoff-table:end -->"


def write_doc_table(results: dict[str, CellResult]) -> None:
    text = DOC.read_text()
    if BEGIN not in text or END not in text:
        raise ValueError(f"{DOC} lacks the {BEGIN} / {END} markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    stamp = f"Generated by `python -m egret_taps.layout.signoff --doc` ({time.strftime('%Y-%m-%d')}, " \
            f"{C.os.environ.get('EGRET_WORKERS') or C.os.cpu_count()} DRC workers)."
    DOC.write_text(head + BEGIN + "\n" + stamp + "\n\n" + table(results) + "\n" + END + tail)


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    doc = "--doc" in argv
    if "--views" in argv:
        for p in write_views([a for a in argv if not a.startswith("--")] or None):
            print(p, p.stat().st_size)
        return 0
    names = [a for a in argv if not a.startswith("--")] or None
    res = run_all(names)
    print(table(res))
    for r in res.values():
        if r.drc is not None and not r.drc.clean:
            print(r.drc.summary())
        if r.density is not None and not r.density.clean:
            print(r.density.summary())
        if r.lvs is not None and not r.lvs.matched:
            print(r.lvs.summary())
        for d in r.device_diff:
            print(f"{r.name}: {d}")
        if r.guard is not None and not r.guard.ok:
            print(r.guard.summary())
    if doc:
        write_doc_table(res)
    ok = all(r.clean for r in res.values())
    tile = res.get("egret_tile")
    if tile is not None and tile.lvs is not None and tile.lvs.matched and "--no-magic" not in argv:
        # the tile's extraction, net by net against Magic's (pex.compare_tile_with_magic):
        # build/pex/egret_tile_magic_compare.json, one row per net over 1 fF
        from egret_taps import pex
        ok = pex.compare_tile_with_magic()["summary"]["pass"] and ok
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
