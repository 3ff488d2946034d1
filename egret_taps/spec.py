"""The specification table: loaded from spec/egret_taps.yaml (the single source), checked
against measured figures, and printed as

    figure | corner | stage | value | limit | spec | margin | pass

Every figure that a bench produces becomes a Figure; `Figure.judged()` holds it against its
row and `write_json()` keeps a machine-readable copy under build/figures/ for the datasheet.
A limit is the specification's number (or tighter) and applies as it stands at every corner: there
is no scaling, no averaging of parts, no best-of. A figure that is not a finite number
fails; a figure at a stage, corner or part its row does not name is an error.
"""
from __future__ import annotations

import functools
import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import yaml

from . import pdk

SPEC_FILE = pdk.SPEC_FILE
FIGURES_DIR = pdk.BUILD / "figures"
STAGES = ("schematic", "post_layout")
WHERE = ("ci", "signoff")          # make test / make signoff
KINDS = ("maximum", "minimum")


class SpecError(ValueError):
    """The spec file, or a figure held against it, is malformed: the message names it."""


def _number(x) -> float | None:
    """x as a float, or None for a missing figure or one that is no number (a bool included)."""
    if x is None or isinstance(x, (bool, str)):
        return None
    try:
        return float(x)
    except (TypeError, ValueError):
        return None


@dataclass(frozen=True)
class Limit:
    kind: str      # "maximum" or "minimum"
    value: float

    def __post_init__(self):
        if self.kind not in KINDS:
            raise SpecError(f"limit kind {self.kind!r} is not one of {KINDS}")
        if not math.isfinite(self.value):
            raise SpecError(f"limit value {self.value!r} is not a finite number")

    def ok(self, x) -> bool:
        """Inside the limit. None, NaN, +inf and -inf are never inside (a missing figure, a
        failed measurement or a run that never got there)."""
        x = _number(x)
        if x is None or not math.isfinite(x):
            return False
        return x <= self.value if self.kind == "maximum" else x >= self.value

    def margin(self, x) -> float:
        """Positive = inside the limit, in the row's unit (NaN for a non-number)."""
        x = _number(x)
        if x is None or math.isnan(x):
            return math.nan
        return self.value - x if self.kind == "maximum" else x - self.value

    def tighter_or_equal(self, other: "Limit") -> bool:
        """This limit is the same as `other` or stricter (same sense)."""
        if self.kind != other.kind:
            return False
        return self.value <= other.value if self.kind == "maximum" else self.value >= other.value

    def text(self) -> str:
        return ("<= " if self.kind == "maximum" else ">= ") + f"{self.value:.6g}"


@dataclass(frozen=True)
class Row:
    key: str
    display: str
    unit: str
    project: Limit
    spec_limit: Limit
    spec_text: str
    spec_row: str
    status: str
    reason: str
    conditions: dict
    bench: str
    parts: tuple = ()
    judged: dict = field(default_factory=dict)     # where -> {stage: (pvt set names)}

    def sets(self, where: str | None = None, stage: str | None = None) -> tuple[str, ...]:
        out = []
        for w, stages in self.judged.items():
            if where not in (None, w):
                continue
            for s, names in stages.items():
                if stage in (None, s):
                    out += [n for n in names if n not in out]
        return tuple(out)

    def stages(self, where: str | None = None) -> tuple[str, ...]:
        return tuple(s for s in STAGES if any(s in st for w, st in self.judged.items() if where in (None, w)))

    def corners(self, where: str | None = None, stage: str | None = None) -> tuple[str, ...]:
        """Corner keys (pdk ids, or 'layout') the row is judged at, in set order."""
        out = []
        for name in self.sets(where, stage):
            out += [k for k in set_corner_keys(name) if k not in out]
        return tuple(out)

    def points(self, where: str | None = None, stage: str | None = None) -> tuple[tuple[str, str, str], ...]:
        """Every (corner key, stage, part) the row is judged at (part '' for a row without
        parts), stage by stage in set order."""
        return tuple((c, s, p) for s in self.stages(where) if stage in (None, s)
                     for c in self.corners(where, s) for p in (self.parts or ("",)))

    def condition(self, name: str) -> float:
        """A numeric condition of the row (a window, a hold time, a sample count)."""
        c = self.conditions.get(name)
        if not isinstance(c, dict) or not isinstance(c.get("value"), (int, float)):
            raise SpecError(f"row {self.key} has no numeric condition {name!r} (spec/egret_taps.yaml)")
        return float(c["value"])


def set_corner_keys(name: str) -> tuple[str, ...]:
    """Corner keys of a PVT set named in a row's `judged` ('layout' for the layout set)."""
    if name == pdk.LAYOUT:
        return (pdk.LAYOUT,)
    return tuple(c.id for c in pdk.pvt_set(name))


def corner_key(name: str) -> str:
    """The key of a report's corner name: 'typical' -> 'tt_1.20V_27C'; 'layout' stays."""
    return pdk.LAYOUT if name == pdk.LAYOUT else pdk.corner_by_name(name).id


def corner_label(key: str) -> str:
    """A corner key as reports print it: the named corner where one is, else the id."""
    for n, c in pdk.NAMED_CORNERS.items():
        if c.id == key:
            return n
    return key


def _limit(d: dict, where: str) -> Limit:
    if any(k in d for k in ("scale", "reference_vdd", "scaled")):
        raise SpecError(f"{where}: a limit never scales (found {sorted(d)})")
    found = [(k, v) for k, v in d.items() if k in KINDS]
    if len(found) != 1:
        raise SpecError(f"{where}: needs exactly one of {KINDS}, found {sorted(d)}")
    (kind, value), = found
    return Limit(kind, float(value))


def _row(key: str, p: dict) -> Row:
    judged = {}
    for where, stages in (p.get("judged") or {}).items():
        if where not in WHERE:
            raise SpecError(f"row {key}: judged.{where} is not one of {WHERE}")
        for stage, names in stages.items():
            if stage not in STAGES:
                raise SpecError(f"row {key}: stage {stage!r} is not one of {STAGES}")
            for n in names:
                set_corner_keys(n)          # an unknown set fails here, naming it
        judged[where] = {s: tuple(n) for s, n in stages.items()}
    if not judged.get("ci") or not judged.get("signoff"):
        raise SpecError(f"row {key}: judged needs both ci and signoff")
    row = Row(key=key, display=p["display"], unit=p.get("unit", ""),
              project=_limit(p["spec"], f"{key}.spec"), spec_limit=_limit(p["specification"], f"{key}.specification"),
              spec_text=p["specification"].get("text", ""), spec_row=p.get("spec_row", ""), status=p["status"],
              reason=p.get("reason", ""), conditions=p.get("conditions", {}), bench=p["bench"],
              parts=tuple(p.get("parts", ())), judged=judged)
    if row.status != "confirmed":
        raise SpecError(f"row {key}: status {row.status!r}; milestone 1 is closed, every row is confirmed")
    if not row.project.tighter_or_equal(row.spec_limit):
        raise SpecError(f"row {key}: project limit {row.project.text()} is looser than the specification's "
                        f"{row.spec_limit.text()}")
    return row


def load(path: Path = SPEC_FILE) -> dict[str, Row]:
    """The rows of a spec file (parsed once per file version: benches ask for it per corner)."""
    path = Path(path)
    return dict(_load(str(path), path.stat().st_mtime_ns))


@functools.lru_cache(maxsize=8)
def _load(path: str, mtime_ns: int) -> dict[str, Row]:
    data = yaml.safe_load(Path(path).read_text())
    return {key: _row(key, p) for key, p in data["parameters"].items()}


def judged_at(key: str, corner: "pdk.Corner | str", stage: str | None = None) -> bool:
    """Whether row `key` is judged at this corner (any stage, or the one given)."""
    name = corner if isinstance(corner, str) else corner.name
    return corner_key(name) in load()[key].corners(stage=stage)


def control_range(vdd: float) -> tuple[float, float]:
    """(lowest, highest) control voltage of the element at supply `vdd` (the spec's
    default_conditions.control_range, in fractions of VDD)."""
    cr = pdk.spec_data()["default_conditions"]["control_range"]
    return float(cr["minimum"]) * vdd, float(cr["maximum"]) * vdd


def load_extra() -> float:
    """The load beside the next element's input (F): the specification's 5 fF."""
    return float(pdk.spec_data()["default_conditions"]["cload"]["extra"])


@dataclass
class Figure:
    key: str            # spec row key
    corner: str         # a named corner, a PVT id ('ss_1.08V_-40C') or 'layout'
    value: float
    stage: str = "schematic"   # "schematic" (pre-layout) or "post_layout"
    note: str = ""
    vdd: float | None = None   # supply of the corner (printed; limits do not depend on it)
    part: str = ""             # for rows with parts: which one ('rising edge', 'width', ...)

    def check(self, rows: dict[str, Row]) -> Row:
        """The row this figure belongs to; an unknown row, stage, part or a corner the row is
        not judged at is a SpecError naming it."""
        if self.key not in rows:
            raise SpecError(f"figure of unknown row {self.key!r}")
        row = rows[self.key]
        if self.stage not in STAGES:
            raise SpecError(f"{self.key}: stage {self.stage!r} is not one of {STAGES}")
        if row.parts and self.part not in row.parts:
            raise SpecError(f"{self.key}: part {self.part!r} is not one of the row's parts {row.parts}")
        if not row.parts and self.part:
            raise SpecError(f"{self.key}: the row has no parts (got {self.part!r})")
        try:
            key = corner_key(self.corner)
        except ValueError as exc:
            raise SpecError(f"{self.key}: {exc}") from None
        if key not in row.corners(stage=self.stage):
            raise SpecError(f"{self.key}: corner {self.corner!r} at stage {self.stage} is not one the row "
                            f"names (sets {row.sets(stage=self.stage) or 'none at this stage'})")
        return row

    def judged(self, rows: dict[str, Row] | None = None) -> dict:
        rows = rows or load()
        row = self.check(rows)
        value = self.value
        return dict(asdict(self), display=row.display, unit=row.unit, corner_key=corner_key(self.corner),
                    project_limit=row.project.text(), spec_limit=row.spec_limit.text(),
                    margin=row.project.margin(value), passed=row.project.ok(value),
                    spec_passed=row.spec_limit.ok(value))

    def label(self, rows: dict[str, Row]) -> str:
        row = rows[self.key]
        return row.display + (f" ({self.part})" if self.part else "")


def _fmt(x) -> str:
    return "none" if x is None else f"{x:.4g}"


def margin_text(margin, unit: str = "") -> str:
    """A margin as every report prints it: signed, 3 significant digits, in the row's unit
    ('+14.4 ps', '-2.94 fJ', '+0.21 LSB'); a dimensionless row (unit '', the tuning ratio)
    prints no unit ('+2.2'); a margin that is no number (the figure was none) is 'NaN'."""
    m = _number(margin)
    if m is None or math.isnan(m):
        return "NaN"
    return f"{m:+.3g} {unit}".strip()


TABLE_HEAD = ("figure", "corner", "stage", "value", "limit", "spec", "margin", "pass")


def text_table(head, lines, title: str = "") -> str:
    """Columns padded to their widest cell, ' | ' between them, a rule under the head."""
    widths = [max(len(str(r[i])) for r in [head] + list(lines)) for i in range(len(head))]
    fmt = " | ".join("{:<%d}" % w for w in widths)
    out = [title] if title else []
    out += [fmt.format(*head).rstrip(), "-+-".join("-" * w for w in widths)]
    out += [fmt.format(*(str(x) for x in r)).rstrip() for r in lines]
    return "\n".join(out)


def table(figures: list[Figure], rows: dict[str, Row] | None = None, title: str = "") -> str:
    rows = rows or load()
    lines = []
    for f in figures:
        j = f.judged(rows)
        unit = j["unit"]
        lines.append((f.label(rows), f.corner, f.stage, f"{_fmt(f.value)} {unit}".strip(),
                      f"{j['project_limit']} {unit}".strip(), f"{j['spec_limit']} {unit}".strip(),
                      margin_text(j["margin"], unit), "PASS" if j["passed"] else "FAIL"))
    return text_table(TABLE_HEAD, lines, title)


def write_json(name: str, figures: list[Figure], rows: dict[str, Row] | None = None) -> Path:
    FIGURES_DIR.mkdir(parents=True, exist_ok=True)
    path = FIGURES_DIR / f"{name}.json"
    path.write_text(json.dumps([f.judged(rows) for f in figures], indent=1))
    return path


def all_passed(figures: list[Figure], rows: dict[str, Row] | None = None) -> bool:
    return all(f.judged(rows)["passed"] for f in figures)


def rows_table(rows: dict[str, Row] | None = None) -> str:
    """The specification itself: its limit beside the project's, where it is judged."""
    rows = rows or load()
    head = ("figure", "spec", "project", "parts", "ci", "signoff")

    def where(r, w):
        return "; ".join(f"{s}: {'+'.join(r.judged[w][s])}" for s in STAGES if s in r.judged[w])
    lines = [(r.display, f"{r.spec_limit.text()} {r.unit}".strip(), f"{r.project.text()} {r.unit}".strip(),
              ", ".join(r.parts) or "-", where(r, "ci"), where(r, "signoff")) for r in rows.values()]
    return text_table(head, lines)


if __name__ == "__main__":
    print(rows_table())
