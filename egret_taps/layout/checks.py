"""Wrappers around the kit's KLayout DRC and LVS, with parsed, structured results.

API::

    run_drc(gds, topcell, run_dir=None, density=False, mp=None, extra=()) -> DrcResult
        DrcResult.errors: {rule name: count}, .total, .clean, .report (lyrdb paths)
    run_lvs(gds, cdl, topcell, run_dir=None, extra=()) -> LvsResult
        LvsResult.matched (True/False), .reason, .devices (extracted, from the lvsdb),
        .mismatches (text lines of non-matching objects), .extracted (netlist path)
    lvs_verdict(log_text, lvsdb) -> LvsVerdict   the verdict run_lvs gives, on stored files
    LVS_PARAM_REL_TOL                            the device-parameter tolerance of the compare
    write_cdl(path, subckt, pins, devices) / cdl_text(...)   schematic netlist for a cell
    MosDev / ResDev / CapDev                                 device lines for it

Both scripts are the kit's own (``libs.tech/klayout/tech/drc/run_drc.py`` and
``lvs/run_lvs.py``), run with the Python of this environment (``sys.executable``: it has
the PyPI ``klayout`` module the scripts import) and the ``klayout`` binary on PATH.
Run folders default to ``build/drc/<topcell>`` and ``build/lvs/<topcell>`` and are
emptied first, so a result never comes from an earlier run.

DRC options used: the full deck (main tables + the "maximal"/extra deck, pin, forbidden,
off-grid and angle checks) without density (``--no_density``: density is a chip-level
rule, a lone cell always fails it) and with ``--mp`` parts in parallel, which splits the
same tables over processes and drops nothing.  Nothing else is switched off.

LVS: ``run_lvs.py`` exits 0 whether or not the netlists match, so the outcome is read
from the KLayout log ("Congratulations! Netlists match." / "ERROR : Netlists don't
match") and from the cross-reference in the ``.lvsdb``, which must agree: a device pair
that is not a plain match (a parameter off by more than LVS_PARAM_REL_TOL is paired "with
warning"), or a top-cell pin paired with a pin of another name or with none, fails the
verdict, and the reason names the device and parameter with both values, or the pins,
before the nets that fail in consequence.  A log without an outcome and a missing or
unreadable lvsdb are a CheckError, never a verdict.  The kit's defaults are kept: flat
mode, strict top-level ports (missing or misnamed pins are errors).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from egret_taps import pdk, tools


def _python() -> str:
    venv_py = pdk.REPO / ".venv" / "bin" / "python"
    return str(venv_py) if venv_py.exists() else sys.executable


def _fresh(run_dir: Path) -> Path:
    run_dir = Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    return run_dir


class CheckError(RuntimeError):
    """The tool did not run to a result (crash, missing file); not a DRC/LVS failure."""


# ---------------------------------------------------------------------------
# DRC
# ---------------------------------------------------------------------------
@dataclass
class DrcResult:
    topcell: str
    errors: dict[str, int]
    reports: list[Path]
    run_dir: Path
    seconds: float
    markers: dict[str, list[tuple[str, str]]] = field(default_factory=dict)

    @property
    def total(self) -> int:
        return sum(self.errors.values())

    @property
    def clean(self) -> bool:
        return self.total == 0

    def summary(self) -> str:
        if self.clean:
            return f"DRC {self.topcell}: clean ({self.seconds:.1f} s)"
        rules = ", ".join(f"{k}: {v}" for k, v in sorted(self.errors.items()))
        return f"DRC {self.topcell}: {self.total} errors ({rules})"


def parse_lyrdb(path: Path) -> tuple[Counter, dict[str, list[tuple[str, str]]]]:
    """Count the items of a KLayout report database per category (rule name).

    Also returns up to 20 (cell, value) markers per rule for diagnosis."""
    root = ET.parse(path).getroot()
    counts: Counter = Counter()
    markers: dict[str, list[tuple[str, str]]] = {}
    items = root.find("items")
    if items is None:
        return counts, markers
    for item in items.findall("item"):
        cat = (item.findtext("category") or "").strip().strip("'")
        cell = (item.findtext("cell") or "").strip()
        counts[cat] += 1
        vals = item.find("values")
        v = vals.findtext("value") if vals is not None else ""
        lst = markers.setdefault(cat, [])
        if len(lst) < 20:
            lst.append((cell, (v or "").strip()))
    return counts, markers


def run_drc(gds: Path | str, topcell: str, run_dir: Path | str | None = None, density: bool = False,
            mp: int | None = None, extra: tuple[str, ...] = (), timeout: float = 1800) -> DrcResult:
    """Run the kit DRC on `topcell` of `gds`; returns violations per rule."""
    gds = Path(gds).resolve()
    run_dir = _fresh(Path(run_dir) if run_dir else pdk.BUILD / "drc" / topcell).resolve()
    script = pdk.klayout_tech() / "drc" / "run_drc.py"
    tools.require("klayout")     # the kit's script runs `klayout -b`
    mp = mp or int(os.environ.get("EGRET_WORKERS") or os.cpu_count() or 1)
    cmd = [_python(), str(script), f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}",
           f"--mp={mp}"]
    if not density:
        cmd.append("--no_density")
    cmd += list(extra)
    t0 = time.time()
    proc = subprocess.run(cmd, cwd=run_dir, env=pdk.sim_env(), capture_output=True, text=True,
                          timeout=timeout)
    dt = time.time() - t0
    (run_dir / "run_drc.stdout").write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    reports = sorted(run_dir.glob("*.lyrdb"))
    if not reports:
        raise CheckError(f"DRC produced no .lyrdb (exit {proc.returncode}); see {run_dir}/run_drc.stdout")
    total: Counter = Counter()
    markers: dict = {}
    for rep in reports:
        c, m = parse_lyrdb(rep)
        total.update(c)
        for k, v in m.items():
            markers.setdefault(k, []).extend(v)
    return DrcResult(topcell, dict(total), reports, run_dir, dt, markers)


# ---------------------------------------------------------------------------
# LVS
# ---------------------------------------------------------------------------
@dataclass
class LvsResult:
    topcell: str
    matched: bool
    reason: str
    run_dir: Path
    seconds: float
    extracted: Path | None = None
    devices: list[dict] = field(default_factory=list)   # extracted: {'model', 'W', 'L', ...}
    mismatches: list[str] = field(default_factory=list)
    warnings: list[str] = field(default_factory=list)   # extractor complaints from the log

    def summary(self) -> str:
        s = f"LVS {self.topcell}: {'match' if self.matched else 'MISMATCH'} - {self.reason}"
        if self.mismatches:
            s += "\n  " + "\n  ".join(self.mismatches[:20])
        return s


# KLayout's device compare when a device class brings no comparer of its own: each primary
# parameter must agree within a relative 1e-6 (measured on the element's MSW, the pump's
# MNCP_NA and RXRB, the DLL's CXCT: x (1 + 0.5e-6) matches, x (1 + 1.5e-6) fails).  The
# kit's LVS decks set no comparer for MOS (W, L), cap_cmim (A, P, m) or rppd (w, l, ps, b,
# m; its R is not compared): only the inductor (5 % on w, s, d) and diode (1 % on A, P)
# classes carry EqualDeviceParameters, in the rule deck custom_devices.lvs.
# tests/test_lvs_damage.py reads the decks and fails if that changes.
LVS_PARAM_REL_TOL = 1e-6

# the words for the kit's short parameter names, for the verdict text
_PARAM_WORD = {"W": "width", "L": "length", "w": "width", "l": "length", "A": "area", "P": "perimeter",
               "m": "multiplier"}
_LIST = 8      # names listed per kind of mismatch in a reason (the full list is in .mismatches)


@dataclass
class LvsVerdict:
    matched: bool
    reason: str
    devices: list[dict]          # extracted (layout) devices with their parameters
    mismatches: list[str]        # one line per non-matching object of the cross-reference


def _log_outcome(log_text: str) -> bool | None:
    if "Congratulations! Netlists match." in log_text:
        return True
    if "Netlists don't match" in log_text:
        return False
    return None


def _rel(a: float, b: float) -> float:
    return abs(a - b) / max(abs(a), abs(b), 1e-300)


def _param_diffs(a, b) -> list[str]:
    """'W layout 1.6 vs schematic 1.6000024 (relative 1.5e-06)' for each primary parameter
    of the pair that differs beyond the compare tolerance."""
    out = []
    for pd in a.device_class().parameter_definitions():
        if not pd.is_primary:
            continue
        va, vb = a.parameter(pd.name), b.parameter(pd.name)
        if _rel(va, vb) > LVS_PARAM_REL_TOL:
            word = _PARAM_WORD.get(pd.name)
            name = f"{pd.name} ({word})" if word else pd.name
            out.append(f"{name} layout {va:.10g} vs schematic {vb:.10g} (relative {_rel(va, vb):.2g})")
    return out


def _few(items: list[str]) -> str:
    s = ", ".join(items[:_LIST])
    return s + (f", ... ({len(items)} in all)" if len(items) > _LIST else "")


def _net_name(n) -> str:
    return n.expanded_name() if n is not None else "-"


def _net_pair_str(sch: str, lay: str) -> str:
    if sch == "-":
        return f"layout {lay} (no schematic net)"
    if lay == "-":
        return f"{sch} (no layout net)"
    return sch if sch.lower() == lay.lower() else f"{sch} (layout {lay})"


def _named_first(pairs: list[tuple[str, str]]) -> list[tuple[str, str]]:
    """(schematic, layout) net names: the nets paired on both sides first (the mismatch sits
    on them), then those of one side only, the schematic's names before the layout's '$n'."""
    return sorted(pairs, key=lambda p: ("-" in p, p[0] == "-", _natural(p[0]), _natural(p[1])))


def _natural(s: str) -> list:
    """Sort key: tap2 before tap10."""
    return [(0, int(t), "") if t.isdigit() else (1, 0, t) for t in re.split(r"(\d+)", s)]


def _instance(expanded: str) -> str:
    """The instance path of a flattened schematic device name ('LINE.D0.MSW' -> 'LINE.D0')."""
    return expanded.rpartition(".")[0]


def lvs_verdict(log_text: str, lvsdb: Path | str | None) -> LvsVerdict:
    """The verdict of one kit LVS run from its log text and its ``.lvsdb``.

    Matched only when the log says "Netlists match" and the cross-reference pairs every
    circuit, device, pin and net: a device pair that is not a plain Match (the kit logs a
    parameter difference as MatchWithWarning) and a top-circuit pin paired with a pin of
    another name, or with none, are mismatches whatever the log says.  The reason leads with
    the cause (device parameters with both values, pins) before the devices and nets that
    fail in consequence.  A log without an outcome, or a missing or unreadable lvsdb, is a
    CheckError naming it: never a verdict."""
    import klayout.db as kdb

    log_ok = _log_outcome(log_text)
    if log_ok is None:
        raise CheckError("the kit LVS log holds no outcome (neither 'Netlists match' nor 'Netlists don't match')")
    if lvsdb is None or not Path(lvsdb).is_file():
        raise CheckError(f"LVS database {lvsdb} missing: the kit LVS wrote no cross-reference")
    lvsdb = Path(lvsdb)
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb))
    except RuntimeError as exc:       # the reader's own error: truncated or damaged file
        raise CheckError(f"LVS database {lvsdb} unreadable: {exc}") from exc
    xref, layout_nl = lvs.xref(), lvs.netlist()
    pairs = list(xref.each_circuit_pair()) if xref is not None else []
    if layout_nl is None or not pairs:
        raise CheckError(f"LVS database {lvsdb} holds no cross-reference (truncated?)")

    devices = []
    for c in layout_nl.each_circuit():
        for d in c.each_device():
            params = {p.name: d.parameter(p.name) for p in d.device_class().parameter_definitions()}
            devices.append({"circuit": c.name, "model": d.device_class().name, **params})

    good = (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
    lines: list[str] = []
    param_causes: list[str] = []
    renamed: list[str] = []
    unpaired: list[str] = []
    topo_devices: list[str] = []
    nets: list[tuple[str, str]] = []
    circuits: list[str] = []
    per_instance: Counter = Counter()     # schematic devices per instance path (flattened names)
    topo_instance: Counter = Counter()
    for cp in pairs:
        a_c, b_c = cp.first(), cp.second()
        cname = (a_c or b_c).name
        if a_c is None or b_c is None:
            circuits.append(f"circuit {cname} only in the {'schematic' if a_c is None else 'layout'}")
        elif cp.status() not in good:
            lines.append(f"circuit {cname}: {cp.status()}")
        for dp in xref.each_device_pair(cp):
            a, b = dp.first(), dp.second()
            if b is not None:
                per_instance[_instance(b.expanded_name())] += 1
            if dp.status() == kdb.NetlistCrossReference.Match:
                continue
            lines.append(f"device layout={_dev_str(a)} schematic={_dev_str(b)}: {dp.status()}")
            if a is None or b is None:
                side = "layout" if b is None else "schematic"
                topo_devices.append(f"{(a or b).expanded_name()} ({(a or b).device_class().name.lower()}, "
                                    f"only in the {side})")
                topo_instance[_instance(b.expanded_name()) if b is not None else None] += 1
                continue
            diff = _param_diffs(a, b)
            if dp.status() == kdb.NetlistCrossReference.MatchWithWarning:
                # paired by its connections, its parameters differ: the cause itself
                param_causes.append(f"device {b.expanded_name()} (layout {a.expanded_name()}, "
                                    f"{a.device_class().name}): " + (", ".join(diff) or "parameters differ"))
            else:
                topo_devices.append(f"{b.expanded_name()} (layout {a.expanded_name()}"
                                    + (f"; {', '.join(diff)}" if diff else "") + ")")
                topo_instance[_instance(b.expanded_name())] += 1
        # a top circuit's pins are paired by name (the kit's strict port mode): a pin paired
        # with a pin of another name was paired by topology, i.e. the ports moved
        top = a_c is not None and not list(a_c.each_ref())
        for pp in xref.each_pin_pair(cp):
            a, b = pp.first(), pp.second()
            if a is not None and b is not None and (not top or a.name().lower() == b.name().lower()) \
                    and pp.status() in good:
                continue
            lines.append(f"pin layout={a.name() if a else None} schematic={b.name() if b else None}: "
                         f"{pp.status()}")
            if a is not None and "," in a.name():
                # KLayout names a net with several labels 'a,b': those pins are one net
                shorted = ", ".join(f"`{n}`" for n in a.name().split(","))
                unpaired.append(f"layout pins {shorted} are one net (shorted), "
                                + (f"paired with schematic {b.name()}" if b is not None else "unpaired"))
            elif a is None:
                unpaired.append(f"schematic pin `{b.name()}` unpaired")
            elif b is None:
                unpaired.append(f"layout pin `{a.name()}` unpaired")
            else:
                renamed.append(f"layout {a.name()} = schematic {b.name()}")
        for np_ in xref.each_net_pair(cp):
            if np_.status() in good:
                continue
            a, b = np_.first(), np_.second()
            lines.append(f"net layout={a.name if a else None} schematic={b.name if b else None}: {np_.status()}")
            nets.append((_net_name(b), _net_name(a)))
        for sp in xref.each_subcircuit_pair(cp):
            if sp.status() not in good:
                a, b = sp.first(), sp.second()
                lines.append(f"subcircuit layout={a.expanded_name() if a else None} "
                             f"schematic={b.expanded_name() if b else None}: {sp.status()}")
                circuits.append(f"subcircuit {(b or a).expanded_name()}: {sp.status()}")

    causes: list[str] = []
    causes += param_causes
    if renamed:
        causes.append("pins paired by topology, not by name: " + ", ".join(sorted(renamed, key=_natural)))
    causes += sorted(unpaired)
    if len(topo_devices) > _LIST:
        # many: where they sit tells more than their names (the instances wholly lost first)
        rank = sorted((k for k in topo_instance if k is not None),
                      key=lambda k: (-topo_instance[k] / per_instance[k], -topo_instance[k], _natural(k)))
        where = [f"{k or '(top)'} {topo_instance[k]} of {per_instance[k]}" for k in rank]
        if topo_instance[None]:
            where.append(f"{topo_instance[None]} only in the layout")
        causes.append(f"devices whose connections differ, {len(topo_devices)} in {len(rank)} schematic "
                      f"instances: " + _few(where))
    elif topo_devices:
        causes.append(f"devices whose connections differ: {', '.join(sorted(topo_devices))}")
    if nets:
        causes.append("nets mismatched: " + _few([_net_pair_str(s, l) for s, l in _named_first(nets)]))
    causes += circuits
    bad = bool(causes) or any(ln.startswith("circuit") for ln in lines)
    if log_ok and not bad:
        return LvsVerdict(True, "netlists match", devices, [])
    if log_ok:
        reason = "the kit's log says match but its cross-reference does not: " + "; ".join(causes or lines)
    elif causes or lines:
        reason = "netlists do not match: " + "; ".join(causes or lines)
    else:
        reason = ("netlists do not match (the kit's log says so) yet its cross-reference pairs every circuit, "
                  "device, pin and net: nothing to name")
    return LvsVerdict(False, reason, devices, lines)


def _dev_str(d) -> str:
    if d is None:
        return "None"
    ps = " ".join(f"{p.name}={d.parameter(p.name):.10g}" for p in d.device_class().parameter_definitions()
                  if d.parameter(p.name))
    return f"{d.expanded_name()} {d.device_class().name}({ps})"


def lvsdb_path(run_dir: Path, gds: Path) -> Path:
    """Where the kit's run_lvs.py writes the database: <run_dir>/<layout name up to its
    first dot>.lvsdb."""
    return Path(run_dir) / f"{Path(gds).name.split('.')[0]}.lvsdb"


def run_lvs(gds: Path | str, cdl: Path | str, topcell: str, run_dir: Path | str | None = None,
            extra: tuple[str, ...] = (), timeout: float = 1800) -> LvsResult:
    """Run the kit LVS of `topcell` in `gds` against the CDL netlist `cdl`; the verdict is
    :func:`lvs_verdict` of its log and lvsdb."""
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    run_dir = _fresh(Path(run_dir) if run_dir else pdk.BUILD / "lvs" / topcell).resolve()
    script = pdk.klayout_tech() / "lvs" / "run_lvs.py"
    tools.require("klayout")     # the kit's script runs `klayout -b`
    cmd = [_python(), str(script), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={topcell}",
           f"--run_dir={run_dir}"] + list(extra)
    t0 = time.time()
    proc = subprocess.run(cmd, cwd=run_dir, env=pdk.sim_env(), capture_output=True, text=True,
                          timeout=timeout)
    dt = time.time() - t0
    (run_dir / "run_lvs.stdout").write_text(proc.stdout + "\n--- stderr ---\n" + proc.stderr)
    log_text = "\n".join(p.read_text(errors="replace") for p in sorted(run_dir.glob("*.log")))
    log_text += proc.stdout
    extracted = next(iter(sorted(run_dir.glob("*.cir"))), None)
    try:
        v = lvs_verdict(log_text, lvsdb_path(run_dir, gds))
    except CheckError as exc:
        raise CheckError(f"LVS of {topcell} (exit {proc.returncode}): {exc}; see {run_dir}/run_lvs.stdout") from exc
    warnings = sorted({ln.split(" : ", 1)[-1].strip() for ln in log_text.splitlines()
                       if any(k in ln for k in _LOG_WARN)})
    return LvsResult(topcell, v.matched, v.reason, run_dir, dt, extracted, v.devices, v.mismatches, warnings)


# extractor messages of the kit decks that mean a device was drawn but not (fully) recognised
_LOG_WARN = ("don't touch", "should be", "recheck", "doesn't exist", "are invalid", "| WARNING")


# ---------------------------------------------------------------------------
# CDL
# ---------------------------------------------------------------------------
def _si(v_um: float) -> str:
    return f"{v_um:.6g}u"


@dataclass
class MosDev:
    """`M<name> D G S B model W=<w*nf> L=<l>` (total width; the kit LVS combines fingers)."""

    d: str
    g: str
    s: str
    b: str
    model: str
    w: float
    l: float
    nf: int = 1

    def line(self, name: str) -> str:
        return (f"M{name} {self.d} {self.g} {self.s} {self.b} {self.model} "
                f"W={_si(self.w * self.nf)} L={_si(self.l)} ng={self.nf}")


@dataclass
class ResDev:
    """`R<name> PLUS MINUS SUB rppd w=.. l=..` (poly resistor with its substrate node)."""

    plus: str
    minus: str
    sub: str
    w: float
    l: float
    model: str = "rppd"

    def line(self, name: str) -> str:
        return f"R{name} {self.plus} {self.minus} {self.sub} {self.model} w={_si(self.w)} l={_si(self.l)}"


@dataclass
class CapDev:
    """`C<name> PLUS MINUS cap_cmim w=.. l=..`."""

    plus: str
    minus: str
    w: float
    l: float
    model: str = "cap_cmim"

    def line(self, name: str) -> str:
        return f"C{name} {self.plus} {self.minus} {self.model} w={_si(self.w)} l={_si(self.l)}"


def cdl_text(subckt: str, pins: list[str], devices: list) -> str:
    lines = [f"* {subckt}: written by egret_taps.layout.checks", f".SUBCKT {subckt} {' '.join(pins)}"]
    lines += [d.line(str(i + 1)) for i, d in enumerate(devices)]
    lines += [".ENDS", ""]
    return "\n".join(lines)


def write_cdl(path: Path | str, subckt: str, pins: list[str], devices: list) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(cdl_text(subckt, pins, devices))
    return path
