"""Deliberate test bug (a planted fault): one size of one device scaled in a copy of an LVS reference netlist.

``scale(text, device, param, factor)`` returns the netlist `text` with the value of
`param` (w, l, ...) on the line of `device` (its name as written: MMSW, RXRB, CXCT)
multiplied by `factor`, written with 12 significant digits in the value's own unit
(w=1.6u -> w=1.6000024u, w=2e-6 -> w=2.000003e-06).  tests/test_lvs_damage.py plants
factors 1 + 1.5 tol (must fail LVS) and 1 + 0.5 tol (must match), tol being the kit
compare's relative tolerance (egret_taps.layout.checks.LVS_PARAM_REL_TOL).

It edits a netlist, not a GDS, so it has no ``plant(layout, top)``; it also runs alone:
``python tests/faults/lvs_size_past_tolerance.py in.spice out.spice DEVICE PARAM FACTOR``.
A device line or parameter not found exactly once raises FaultDoesNotApply.
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

if __package__ in (None, ""):            # run alone: the faults package is tests/faults
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from faults import FaultDoesNotApply  # noqa: E402

NAME = Path(__file__).name
# a value as the LVS netlists write it: a number with an optional unit letter (u, n, m, p, f)
_VALUE = re.compile(r"([0-9.]+(?:[eE][+-]?\d+)?)([a-zA-Z]*)")


def scale(text: str, device: str, param: str, factor: float) -> str:
    """`text` with `param` of `device` multiplied by `factor` (see the module text)."""
    if not factor > 0:
        raise ValueError(f"{NAME}: factor {factor} must be positive")
    lines = text.splitlines()
    at = [i for i, ln in enumerate(lines) if ln.split()[:1] and ln.split()[0].lower() == device.lower()]
    if len(at) != 1:
        raise FaultDoesNotApply(f"{NAME}: device line {device!r} occurs {len(at)} times in the copy "
                                f"(needs exactly once)")
    tokens = lines[at[0]].split(" ")
    hits = [j for j, t in enumerate(tokens) if t.lower().startswith(param.lower() + "=")]
    if len(hits) != 1:
        raise FaultDoesNotApply(f"{NAME}: parameter {param}= occurs {len(hits)} times on {device}'s line "
                                f"{lines[at[0]]!r} (needs exactly once)")
    key, value = tokens[hits[0]].split("=", 1)
    m = _VALUE.fullmatch(value)
    if not m:
        raise FaultDoesNotApply(f"{NAME}: {device} {key}={value} is not a number with a unit letter")
    tokens[hits[0]] = f"{key}={float(m.group(1)) * factor:.12g}{m.group(2)}"
    lines[at[0]] = " ".join(tokens)
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


if __name__ == "__main__":
    src, dst, dev, par, fac = sys.argv[1:6]
    Path(dst).write_text(scale(Path(src).read_text(), dev, par, float(fac)))
