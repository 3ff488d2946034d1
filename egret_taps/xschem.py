"""Headless xschem netlisting of the project's schematics (xschem/*.sch).

    netlist(cell_sch, lvs=False) -> Path      the netlist under build/netlist/[lvs/]
    element_subckt(overrides=None) -> str      the delay element's .subckt text, from the
                                              xschem netlist, with device sizes overridden
    bench_netlist(tb_sch, overrides=None)      a testbench netlist (body only, no .end) with
                                              the element's subcircuit replaced when overridden

xschem runs with the kit's xschemrc (device symbols sg13g2_pr/...) and PDK=ihp-sg13g2.
Exit code 10 means the netlister warned (open or undriven net): the netlist is written but
the schematic is wrong, so it is an error here unless allow_warnings=True.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from . import pdk, tools

XSCHEM = os.environ.get("XSCHEM", "xschem")
SCH_DIR = pdk.REPO / "xschem"
NETLIST_DIR = pdk.BUILD / "netlist"
ELEMENT = "egret_element"


class XschemError(RuntimeError):
    """xschem failed or warned: the message names the schematic and the log line."""


def _sch_path(cell_sch) -> Path:
    p = Path(cell_sch)
    if p.suffix != ".sch":
        p = p.with_suffix(".sch")
    if not p.is_absolute() and not p.exists():
        p = SCH_DIR / p.name
    if not p.exists():
        raise XschemError(f"schematic not found: {cell_sch}")
    return p.resolve()


def _log_problem(log: str) -> str:
    for key in ("error", "warning"):
        for line in log.splitlines():
            if key in line.lower():
                return line.strip()
    return "(no error or warning line in the log)"


def netlist(cell_sch, lvs: bool = False, allow_warnings: bool = False) -> Path:
    """Netlist `cell_sch` (a path, or a name under xschem/) with headless xschem.

    lvs=True gives the LVS form (`M...` device lines, a real .subckt with PININFO).
    Returns build/netlist/[lvs/]<cell>.spice; raises XschemError with the log line on failure.
    """
    sch = _sch_path(cell_sch)
    out_dir = NETLIST_DIR / ("lvs" if lvs else "")
    out_dir.mkdir(parents=True, exist_ok=True)
    dst = out_dir / f"{sch.stem}.spice"
    # own temporary folder per call: parallel benches may netlist the same cell at once
    with tempfile.TemporaryDirectory(dir=out_dir, prefix=f".{sch.stem}_") as tmp:
        tmp = Path(tmp)
        log_path = tmp / "xschem.log"
        cmd = [tools.require(XSCHEM), "-n", "-s", "-q", "-x", "--rcfile", str(pdk.xschemrc()), "-o", str(tmp),
               "-l", str(log_path)]
        if lvs:
            cmd += ["--tcl", "set lvs_netlist 1; set top_subckt 1"]
        cmd.append(str(sch))
        proc = subprocess.run(cmd, cwd=sch.parent, env=pdk.sim_env(), capture_output=True,
                              text=True, timeout=120)
        log = (log_path.read_text(errors="replace") if log_path.exists() else "") + proc.stdout + proc.stderr
        produced = tmp / f"{sch.stem}.spice"
        if proc.returncode not in (0, 10) or not produced.exists():
            raise XschemError(f"xschem failed on {sch.name} (exit {proc.returncode}): {_log_problem(log)}")
        if proc.returncode == 10 and not allow_warnings:
            raise XschemError(f"xschem warned on {sch.name} (exit 10): {_log_problem(log)}")
        shutil.copyfile(log_path if log_path.exists() else produced, out_dir / f"{sch.stem}.log")
        os.replace(produced, dst)
    return dst


# ---------------------------------------------------------------------------
# The delay element's subcircuit, with size overrides
# ---------------------------------------------------------------------------
_SUBCKT_RE = re.compile(rf"^\.subckt\s+{ELEMENT}\b.*?^\.ends\b[^\n]*\n?", re.S | re.M | re.I)


def _apply_overrides(text: str, overrides: dict | None) -> str:
    """Change w/l (um) of named devices: {'MCTL': {'w': 0.15}}. Names are the schematic's
    instance names; the netlist line carries xschem's spiceprefix (X)."""
    if not overrides:
        return text
    lines = text.splitlines()
    for dev, params in overrides.items():
        idx = [i for i, ln in enumerate(lines)
               if ln.split() and ln.split()[0].upper() in (dev.upper(), "X" + dev.upper(), "M" + dev.upper())]
        if len(idx) != 1:
            raise KeyError(f"device {dev!r} found {len(idx)} times in the {ELEMENT} netlist")
        i = idx[0]
        for key, value in params.items():
            if key.lower() not in ("w", "l", "m", "ng"):
                raise KeyError(f"override {key!r} of {dev}: only w, l (um), m, ng")
            pat = re.compile(rf"(\s{key}=)\S+", re.I)
            if not pat.search(lines[i]):
                raise KeyError(f"{dev} line has no {key}=: {lines[i]}")
            # literal micrometres (never a `{p}u` expression, which ngspice misreads)
            new = f"{float(value):g}u" if key.lower() in ("w", "l") else f"{int(value)}"
            lines[i] = pat.sub(lambda m: m.group(1) + new, lines[i])
    return "\n".join(lines) + "\n"


def element_subckt(overrides: dict | None = None) -> str:
    """The element's `.subckt egret_element in out vctrl vdd vss ... .ends`, taken from the
    xschem netlist of xschem/egret_element.sch (never retyped), sizes overridden if asked."""
    text = netlist(ELEMENT).read_text()
    # a top-level netlist comments the subckt wrapper out: restore it
    text = re.sub(r"^\*\*(\.subckt|\.ends)", r"\1", text, flags=re.M | re.I)
    m = _SUBCKT_RE.search(text)
    if not m:
        raise XschemError(f"no .subckt {ELEMENT} in the netlist of {ELEMENT}.sch")
    return _apply_overrides(m.group(0), overrides)


def bench_netlist(tb_sch, overrides: dict | None = None) -> str:
    """Netlist body of a testbench (everything before `.end`), with the element's subcircuit
    replaced by element_subckt(overrides) when overrides are given."""
    text = netlist(tb_sch).read_text()
    text = re.sub(r"^\.end\s*$", "", text, flags=re.M | re.I).rstrip() + "\n"
    if overrides:
        if not _SUBCKT_RE.search(text):
            raise XschemError(f"{tb_sch}: no .subckt {ELEMENT} to override")
        sub = element_subckt(overrides)
        text = _SUBCKT_RE.sub(lambda m: sub, text, count=1)
    return text


def devices(subckt_text: str) -> list[tuple[str, str, dict]]:
    """(instance, model, {w, l, ...}) of every device line of a .subckt text (X or M lines)."""
    out = []
    for ln in subckt_text.splitlines():
        tok = ln.split()
        if not tok or tok[0][0].upper() not in "XM" or tok[0].startswith("*"):
            continue
        params = dict(t.split("=", 1) for t in tok if "=" in t)
        model = [t for t in tok[1:] if "=" not in t][-1]
        out.append((tok[0], model, params))
    return out
