"""Netlists of the 16-tap line, the tap multiplexer and its control-bit driver (from xschem).

    subckt(cell, edits=None) -> str   `.subckt cell ... .ends` of any project schematic and of every
                                      cell below it, each subcircuit once, from the headless xschem
                                      netlist (egret_taps.xschem.netlist), never retyped
    line_subckt() / tapmux_subckt() / tapdrv_subckt()
    merge(*texts) -> str              several subckt texts with duplicate definitions dropped

Pins (netlist order, = the symbols' pin order):
    egret_line16  in vctrl tap0 tap1 ... tap16 vdd vss
    egret_tapmux  tap0 ... tap16 s0 ... s15 t1 ... t16 out clksw vdd vss
    egret_tapdrv  b0 b1 b2 b3 clk s0 ... s15 t1 ... t16 vdd vss

The driver's planted sequencing fault (T_j = NAND(A_j, A_j) instead of NAND(A_j, A_j delayed))
is a patch that tests/test_line.py applies to a copy of the glitch bench's netlist.
"""
from __future__ import annotations

import re

from . import xschem

LINE = "egret_line16"
MUX = "egret_tapmux"
DRV = "egret_tapdrv"
NTAPS = 17
NCODES = 16

_BLOCK_RE = re.compile(r"^\.subckt\s+(\S+)\b.*?^\.ends\b[^\n]*\n?", re.S | re.M | re.I)


def _uncomment_top(text: str) -> str:
    """A top-level xschem netlist comments its own .subckt wrapper (with `*+` continuations)."""
    out, in_header = [], False
    for ln in text.splitlines():
        if ln.lower().startswith("**.subckt"):
            out.append(ln[2:])
            in_header = True
            continue
        if in_header and ln.startswith("*+"):
            out.append(ln[1:])
            continue
        in_header = False
        if ln.lower().startswith("**.ends"):
            out.append(ln[2:])
            continue
        out.append(ln)
    return "\n".join(out) + "\n"


def blocks(text: str) -> dict[str, str]:
    """{subckt name: its text} of every .subckt block in a netlist text (first definition kept)."""
    found: dict[str, str] = {}
    for m in _BLOCK_RE.finditer(text):
        found.setdefault(m.group(1).lower(), m.group(0).rstrip() + "\n")
    return found


def merge(*texts: str) -> str:
    seen: dict[str, str] = {}
    for t in texts:
        for k, v in blocks(t).items():
            seen.setdefault(k, v)
    return "\n".join(seen.values())


def subckt(cell: str, edits=None) -> str:
    """Every subcircuit of `cell` (children first, the cell last), each once.

    edits: callable(text) -> text applied to the cell's own block (planted faults)."""
    text = _uncomment_top(xschem.netlist(cell).read_text())
    bl = blocks(text)
    if cell.lower() not in bl:
        raise xschem.XschemError(f"no .subckt {cell} in the netlist of {cell}.sch")
    top = bl.pop(cell.lower())
    if edits is not None:
        new = edits(top)
        if new == top:
            raise ValueError(f"edit of {cell} changed nothing")
        top = new
    return "\n".join(list(bl.values()) + [top])


def pins(subckt_text: str, cell: str) -> list[str]:
    """Pin names of `.subckt cell` in a subckt text (continuation lines joined)."""
    m = re.search(rf"^\.subckt\s+{cell}\b((?:[^\n]*\n\+)*[^\n]*)$", subckt_text, re.M | re.I)
    if not m:
        raise KeyError(f"no .subckt {cell}")
    return m.group(1).replace("\n+", " ").split()


def line_subckt() -> str:
    """egret_line16 and the element below it."""
    return subckt(LINE)


def tapmux_subckt() -> str:
    return subckt(MUX)


def tapdrv_subckt() -> str:
    return subckt(DRV)
