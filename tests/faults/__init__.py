"""Planted faults: one file per fault, each applied by a test to a copy, never to the product.

* ``<name>.diff``: a unified diff on a copy of a netlist or deck. Its hunks are found by
  their text (the old lines, context included, must occur exactly once in the copy), not by
  line number, so one diff applies to every netlist holding the block (the element's
  schematic, a bench that includes it).
* ``<name>.py`` with ``plant(layout, top) -> dict``: a short KLayout Python script that
  edits a copy of the GDS that the sign-off ran on and returns where it planted the fault
  (``box_um``: x0, y0, x1, y1) and what it touched. It also runs alone:
  ``python tests/faults/<name>.py in.gds out.gds [topcell]``.
* ``<name>.py`` without ``plant``: an edit of a copy of a netlist that a diff cannot hold
  because it is computed (lvs_size_past_tolerance.py scales one size by a factor taken from
  the LVS compare's tolerance).

A patch or script that no longer finds its place raises :class:`FaultDoesNotApply`, naming
the fault file and what it looked for: the fault is then rewritten for the new design, it
never silently plants nothing.
"""
from __future__ import annotations

import importlib.util
import re
import shutil
from pathlib import Path

HERE = Path(__file__).resolve().parent


class FaultDoesNotApply(RuntimeError):
    """The fault's diff or script found no (or no unique) place in the copy."""


def path(name: str) -> Path:
    p = HERE / name
    if not p.is_file():
        raise FileNotFoundError(f"planted fault {name}: no file {p.relative_to(HERE.parent.parent)}")
    return p


_HUNK = re.compile(r"^@@ -\d+(?:,\d+)? \+\d+(?:,\d+)? @@")


def hunks(diff_text: str) -> list[tuple[list[str], list[str]]]:
    """[(old lines, new lines)] of a unified diff (file headers skipped)."""
    out: list[tuple[list[str], list[str]]] = []
    cur = None
    for ln in diff_text.splitlines():
        if _HUNK.match(ln):
            cur = ([], [])
            out.append(cur)
        elif cur is None:                 # the file headers (--- a, +++ b) before the first hunk
            continue
        elif ln.startswith(" "):
            cur[0].append(ln[1:])
            cur[1].append(ln[1:])
        elif ln.startswith("-"):
            cur[0].append(ln[1:])
        elif ln.startswith("+"):
            cur[1].append(ln[1:])
        elif ln == "":
            cur[0].append("")
            cur[1].append("")
        elif not ln.startswith("\\"):
            raise ValueError(f"not a unified-diff line: {ln!r}")
    if not out:
        raise ValueError("no hunk in the diff")
    return out


def apply_diff(text: str, diff_text: str, label: str) -> str:
    """`text` with the hunks of `diff_text` applied, each found by its text exactly once."""
    lines = text.splitlines()
    for old, new in hunks(diff_text):
        n = len(old)
        at = [i for i in range(len(lines) - n + 1) if lines[i:i + n] == old]
        if len(at) != 1:
            raise FaultDoesNotApply(f"{label}: the hunk starting {old[0]!r} occurs {len(at)} times in the "
                                    f"copy (needs exactly once)")
        lines[at[0]:at[0] + n] = new
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


def patch_text(text: str, name: str) -> str:
    """`text` (a copy of a netlist) with the fault `name` (a .diff in tests/faults) applied."""
    diff = path(name)
    return apply_diff(text, diff.read_text(), diff.name)


def module(name: str):
    """The fault file `name` (a .py in tests/faults), loaded as a module."""
    p = path(name)
    spec = importlib.util.spec_from_file_location(f"faults_{p.stem}", p)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def script(name: str):
    """The GDS fault script `name` as a module (its plant(layout, top))."""
    mod = module(name)
    p = path(name)
    if not callable(getattr(mod, "plant", None)):
        raise FaultDoesNotApply(f"{p.name}: no plant(layout, top)")
    return mod


def plant_gds(src: Path, dst: Path, name: str, top: str) -> dict:
    """Copy the GDS `src` to `dst` and plant the fault script `name` in the copy's `top`;
    returns what the script reports."""
    import klayout.db as kdb
    src, dst = Path(src), Path(dst)
    if src.resolve() == dst.resolve():
        raise ValueError(f"{name}: the copy must not be the original ({src})")
    dst.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(src, dst)
    ly = kdb.Layout()
    ly.read(str(dst))
    if not ly.has_cell(top):
        raise FaultDoesNotApply(f"{name}: no cell {top} in {src.name}")
    info = script(name).plant(ly, ly.cell(top))
    ly.write(str(dst))
    return info
