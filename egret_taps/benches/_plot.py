"""Shared pieces of the benches' plots (not a bench itself: no `figures`).

Every plot of a spec row draws the row's limit, read from the spec (spec.load(): the project
limit, and the specification's own where it differs), as a labelled line in the row's unit;
every trace and band it draws carries a label in the legend; its title names the stage the
data is from (`stage_text`). A limit line carries the gid ``limit:<row>`` (the specification's,
where drawn apart, ``spec_limit:<row>``) so that a test finds it among the axes' lines
(tests/test_plots.py).
"""
from __future__ import annotations

import math

from .. import spec

STAGE_TEXT = {"schematic": "schematic (pre-layout)", "post_layout": "post-layout"}


def pyplot():
    """matplotlib.pyplot on the file backend (no display)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def stage_text(stage: str) -> str:
    """A spec stage as a title names it: 'schematic (pre-layout)', 'post-layout'."""
    if stage not in STAGE_TEXT:
        raise ValueError(f"stage {stage!r} is not one of {tuple(STAGE_TEXT)}")
    return STAGE_TEXT[stage]


def unit_text(row: spec.Row) -> str:
    """The row's unit as a label prints it ('ps'; a dimensionless row says so)."""
    return row.unit or "(ratio, no unit)"


def limit_label(row: spec.Row, limit: spec.Limit | None = None, what: str = "limit", where: str = "") -> str:
    """'limit t_rise_min: <= 60 ps (rising at Vctrl = 0, typical)'."""
    limit = limit or row.project
    return f"{what} {row.key}: {limit.text()} {unit_text(row)}" + (f" ({where})" if where else "")


def _draw(ax, value: float, symmetric: bool, vertical: bool, **kw):
    """One Line2D across the axes at `value` (and at -value too if symmetric: one artist,
    one label, the two levels split by a NaN)."""
    import numpy as np
    levels = [value, -value] if symmetric else [value]
    span, at = [], []
    for v in levels:
        span += [0.0, 1.0, math.nan]
        at += [v, v, math.nan]
    span, at = np.array(span[:-1]), np.array(at[:-1])
    if vertical:
        line, = ax.plot(at, span, transform=ax.get_xaxis_transform(), **kw)
    else:
        line, = ax.plot(span, at, transform=ax.get_yaxis_transform(), **kw)
    return line


def limit_lines(ax, row: spec.Row, *, symmetric: bool = False, vertical: bool = False, where: str = "",
                color: str = "r") -> list:
    """The row's project limit as a dashed line across the axes in the row's unit (at +- the
    limit where `symmetric`: a limit on a magnitude), labelled; the specification's limit as a
    dotted one where it differs from the project's. Returns the lines."""
    out = [_draw(ax, row.project.value, symmetric, vertical, color=color, lw=1.0, ls="--",
                 label=limit_label(row, where=where), gid=f"limit:{row.key}")]
    if row.spec_limit != row.project:
        out.append(_draw(ax, row.spec_limit.value, symmetric, vertical, color=color, lw=0.8, ls=":",
                         label=limit_label(row, row.spec_limit, "specification", where),
                         gid=f"spec_limit:{row.key}"))
    return out

