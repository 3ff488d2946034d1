"""The specification table: loaded from spec/egret_taps.yaml (the single source), checked
against measured figures, and printed as

    figure | corner | value | project limit | brief limit | margin | pass

Every figure that a bench produces becomes a Figure; `judge()` holds it against its row
and `write_json()` keeps a machine-readable copy under build/figures/ for the datasheet.
"""
from __future__ import annotations

import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import yaml

from . import pdk

SPEC_FILE = pdk.REPO / "spec" / "egret_taps.yaml"
FIGURES_DIR = pdk.BUILD / "figures"


@dataclass(frozen=True)
class Limit:
    kind: str      # "maximum" or "minimum"
    value: float
    scale: str = ""            # "vdd_squared": the limit scales with (VDD / reference_vdd)^2
    reference_vdd: float = 1.2

    def at(self, vdd: float | None) -> "Limit":
        """The limit that applies at supply `vdd` (C*V^2 figures scale with VDD^2)."""
        if self.scale == "vdd_squared" and vdd is not None:
            return Limit(self.kind, self.value * (vdd / self.reference_vdd) ** 2)
        if self.scale not in ("", "vdd_squared"):
            raise ValueError(f"unknown limit scaling {self.scale!r}")
        return self

    def ok(self, x: float) -> bool:
        if x is None or (isinstance(x, float) and math.isnan(x)):
            return False
        return x <= self.value if self.kind == "maximum" else x >= self.value

    def margin(self, x: float) -> float:
        """Positive = inside the limit, in the row's unit."""
        return self.value - x if self.kind == "maximum" else x - self.value

    def text(self) -> str:
        return ("<= " if self.kind == "maximum" else ">= ") + f"{self.value:.6g}"


@dataclass(frozen=True)
class Row:
    key: str
    display: str
    unit: str
    project: Limit
    brief: Limit
    brief_text: str
    status: str
    reason: str
    conditions: dict
    bench: str
    corners: tuple


def _limit(d: dict) -> Limit:
    (kind, value), = [(k, v) for k, v in d.items() if k in ("maximum", "minimum")]
    if isinstance(value, dict):
        value = value["value"]
    return Limit(kind, float(value), d.get("scale", ""), float(d.get("reference_vdd", 1.2)))


def load(path: Path = SPEC_FILE) -> dict[str, Row]:
    data = yaml.safe_load(Path(path).read_text())
    rows = {}
    for key, p in data["parameters"].items():
        rows[key] = Row(key=key, display=p["display"], unit=p.get("unit", ""),
                        project=_limit(p["spec"]), brief=_limit(p["brief"]),
                        brief_text=p["brief"].get("text", ""), status=p["status"],
                        reason=p.get("reason", ""), conditions=p.get("conditions", {}),
                        bench=p["bench"], corners=tuple(p.get("corners", [])))
    return rows


@dataclass
class Figure:
    key: str            # spec row key
    corner: str         # corner name (or "MC 30 seeds", "layout", ...)
    value: float
    stage: str = "schematic"   # "schematic" or "extracted"
    note: str = ""
    vdd: float | None = None   # supply of the corner, for limits that scale with VDD

    def judged(self, rows: dict[str, Row] | None = None) -> dict:
        rows = rows or load()
        row = rows[self.key]
        project, brief = row.project.at(self.vdd), row.brief.at(self.vdd)
        ok = project.ok(self.value)
        return dict(asdict(self), display=row.display, unit=row.unit,
                    project_limit=project.text(), brief_limit=brief.text(),
                    margin=project.margin(self.value), passed=bool(ok),
                    brief_passed=bool(brief.ok(self.value)))


def table(figures: list[Figure], rows: dict[str, Row] | None = None, title: str = "") -> str:
    rows = rows or load()
    head = ("figure", "corner", "value", "project limit", "brief limit", "margin", "pass")
    lines = []
    for f in figures:
        j = f.judged(rows)
        unit = j["unit"]
        lines.append((f"{j['display']}" + (f" [{f.stage}]" if f.stage != "schematic" else ""),
                      f.corner, f"{f.value:.4g} {unit}", f"{j['project_limit']} {unit}",
                      f"{j['brief_limit']} {unit}", f"{j['margin']:+.3g}", "PASS" if j["passed"] else "FAIL"))
    widths = [max(len(str(r[i])) for r in [head] + lines) for i in range(len(head))]
    fmt = " | ".join("{:<%d}" % w for w in widths)
    out = [title] if title else []
    out += [fmt.format(*head), "-+-".join("-" * w for w in widths)]
    out += [fmt.format(*r) for r in lines]
    return "\n".join(out)


def write_json(name: str, figures: list[Figure], rows: dict[str, Row] | None = None) -> Path:
    FIGURES_DIR.mkdir(parents=True, exist_ok=True)
    path = FIGURES_DIR / f"{name}.json"
    path.write_text(json.dumps([f.judged(rows) for f in figures], indent=1))
    return path


def all_passed(figures: list[Figure], rows: dict[str, Row] | None = None) -> bool:
    return all(f.judged(rows)["passed"] for f in figures)


def rows_table(rows: dict[str, Row] | None = None) -> str:
    """The specification itself: brief limit beside the project's, status and reason."""
    rows = rows or load()
    head = ("figure", "brief", "project", "status", "conditions")
    lines = []
    for r in rows.values():
        p = r.project.text() + (" x (VDD/1.2V)^2" if r.project.scale == "vdd_squared" else "")
        lines.append((r.display, f"{r.brief.text()} {r.unit}".strip(), f"{p} {r.unit}".strip(), r.status,
                      "; ".join(f"{k}: {v}" for k, v in r.conditions.items())))
    widths = [max(len(str(x[i])) for x in [head] + lines) for i in range(len(head))]
    fmt = " | ".join("{:<%d}" % w for w in widths)
    out = [fmt.format(*head), "-+-".join("-" * w for w in widths)] + [fmt.format(*x) for x in lines]
    revised = [r for r in rows.values() if r.status == "revised"]
    for r in revised:
        out.append(f"  revised '{r.display}': {r.reason}")
    return "\n".join(out)


if __name__ == "__main__":
    print(rows_table())
