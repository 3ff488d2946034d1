"""Wrappers around the kit's KLayout DRC and LVS, with parsed, structured results.

API::

    run_drc(gds, topcell, run_dir=None, density=False, mp=None, extra=()) -> DrcResult
        DrcResult.errors: {rule name: count}, .total, .clean, .report (lyrdb paths)
    run_lvs(gds, cdl, topcell, run_dir=None, extra=()) -> LvsResult
        LvsResult.matched (True/False), .reason, .devices (extracted, from the lvsdb),
        .mismatches (text lines of non-matching objects), .extracted (netlist path)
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
match") and cross-checked with the cross-reference in the ``.lvsdb``.  The kit's default
(strict top-level ports: missing or misnamed pins are errors) is kept.
"""
from __future__ import annotations

import os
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


def _lvsdb_report(path: Path) -> tuple[bool | None, list[dict], list[str]]:
    """Read the lvsdb: overall match per circuit pair, extracted devices, mismatching objects."""
    import klayout.db as kdb

    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    ok: bool | None = None
    bad: list[str] = []
    devices: list[dict] = []
    nl = lvs.netlist()
    for c in nl.each_circuit():
        for d in c.each_device():
            params = {p.name: d.parameter(p.name) for p in d.device_class().parameter_definitions()}
            devices.append({"circuit": c.name, "model": d.device_class().name, **params})
    for cp in xref.each_circuit_pair():
        st = cp.status()
        good = st in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning)
        ok = good if ok is None else (ok and good)
        name = (cp.first() or cp.second()).name if (cp.first() or cp.second()) else "?"
        if not good:
            bad.append(f"circuit {name}: {st}")
        for dp in xref.each_device_pair(cp):
            if dp.status() not in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning):
                a, b = dp.first(), dp.second()
                bad.append(f"device layout={_dev_str(a)} schematic={_dev_str(b)}: {dp.status()}")
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning):
                a, b = np_.first(), np_.second()
                bad.append(f"net layout={a.name if a else None} schematic={b.name if b else None}: {np_.status()}")
        for pp in xref.each_pin_pair(cp):
            if pp.status() not in (kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning):
                a, b = pp.first(), pp.second()
                bad.append(f"pin layout={a.name() if a else None} schematic={b.name() if b else None}: {pp.status()}")
    return ok, devices, bad


def _dev_str(d) -> str:
    if d is None:
        return "None"
    ps = " ".join(f"{p.name}={d.parameter(p.name):.4g}" for p in d.device_class().parameter_definitions()
                  if d.parameter(p.name))
    return f"{d.device_class().name}({ps})"


def run_lvs(gds: Path | str, cdl: Path | str, topcell: str, run_dir: Path | str | None = None,
            extra: tuple[str, ...] = (), timeout: float = 1800) -> LvsResult:
    """Run the kit LVS of `topcell` in `gds` against the CDL netlist `cdl`."""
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
    log_text = "\n".join(p.read_text(errors="replace") for p in run_dir.glob("*.log"))
    log_text += proc.stdout
    lvsdbs = sorted(run_dir.glob("*.lvsdb"))
    extracted = next(iter(sorted(run_dir.glob("*.cir"))), None)
    if "Congratulations! Netlists match." in log_text:
        log_ok: bool | None = True
    elif "Netlists don't match" in log_text:
        log_ok = False
    else:
        log_ok = None
    db_ok, devices, bad = (None, [], [])
    if lvsdbs:
        try:
            db_ok, devices, bad = _lvsdb_report(lvsdbs[0])
        except Exception as exc:  # a damaged lvsdb is a tool failure, reported below
            bad = [f"lvsdb unreadable: {exc}"]
    if log_ok is None and db_ok is None:
        raise CheckError(f"LVS gave no outcome (exit {proc.returncode}); see {run_dir}/run_lvs.stdout")
    matched = bool(log_ok if log_ok is not None else db_ok) and db_ok is not False
    if matched:
        reason = "netlists match"
    elif log_ok and db_ok is False:
        reason = "log says match but the lvsdb cross-reference does not"
    else:
        reason = "netlists do not match" + (f": {bad[0]}" if bad else
                                            " (no circuit pair in the lvsdb: an empty layout circuit?)")
    warnings = sorted({ln.split(" : ", 1)[-1].strip() for ln in log_text.splitlines()
                       if any(k in ln for k in _LOG_WARN)})
    return LvsResult(topcell, matched, reason, run_dir, dt, extracted, devices, bad, warnings)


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
