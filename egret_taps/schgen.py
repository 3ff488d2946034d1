"""Generator of the line's and the tap multiplexer's xschem schematics and symbols (and of the
element's inverter-driven delay bench, egret_element_tb_inv).

    python -m egret_taps.schgen            (re)writes the files listed in CELLS under xschem/

The regular, wide cells of this part of the tile (a 16-element line with 17 taps, a 17-cell
multiplexer, a 15-flip-flop driver with its thermometer decoder) are easier to keep right when
written by a program than drawn by hand: every instance pin gets a net label at its exact
coordinate, so the connectivity is the list below and nothing else. The written .sch/.sym files
are the committed sources (open them in xschem); this module is how they were made, and
tests/test_line.py checks that the committed files equal what it writes.

Devices: only sg13_lv_nmos / sg13_lv_pmos (kit symbols sg13g2_pr/...) and the project's own
cells (egret_element and the egret_tm_* gates below). Testbench-only parts (sources, capacitors)
appear only in the *_tb_* schematics.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import pdk

SCH_DIR = pdk.REPO / "xschem"
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

NTAPS = 17           # tap0 .. tap16
NCODES = 16          # code c = 0 .. 15 selects tap c

# kit MOS symbol pin offsets (sg13g2_pr/sg13_lv_[np]mos.sym, rotation 0): D G S B
_MOS_PINS = {"nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
             "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}}


def _esc(v: str) -> str:
    return v.replace("{", "\\{").replace("}", "\\}")


@dataclass
class Sch:
    """A flat list of xschem objects, connectivity by net labels at pin coordinates."""
    text: str = ""
    lines: list = field(default_factory=list)
    _n: int = 0

    def _lab(self, x, y, net, right=False):
        self._n += 1
        if net == "GND":        # the ground symbol (netlists as GND with .GLOBAL GND)
            self.lines.append(f"C {{gnd.sym}} {x} {y} 0 0 {{name=l{self._n} lab=GND}}")
            return
        rot = "2" if right else "0"
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {rot} 0 {{name=l{self._n} sig_type=std_logic lab={net}}}")

    def note(self, text: str, x=-200, y=-400):
        self.lines.append(f"T {{{_esc(text)}}} {x} {y} 0 0 0.3 0.3 {{}}")

    def mos(self, kind: str, name: str, x: int, y: int, d, g, s, b, w: float, l: float = 0.13, ng: int = 1):
        model = f"sg13_lv_{kind}"
        self.lines.append(f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nl={l:g}u\nw={w:g}u\nng={ng}\nm=1\n"
                          f"model={model}\nspiceprefix=X\n}}")
        for pin, net in (("d", d), ("g", g), ("s", s), ("b", b)):
            dx, dy = _MOS_PINS[kind][pin]
            self._lab(x + dx, y + dy, net, right=dx > 0)

    def inst(self, sym: "Sym", name: str, x: int, y: int, conn: dict):
        missing = set(p for p, _ in sym.pins) ^ set(conn)
        if missing:
            raise KeyError(f"{name} ({sym.name}): pins not matched {sorted(missing)}")
        self.lines.append(f"C {{{sym.name}.sym}} {x} {y} 0 0 {{name={name}}}")
        for pin, (px, py) in sym.coords().items():
            self._lab(x + px, y + py, conn[pin], right=px > 0)

    def raw(self, line: str):
        self.lines.append(line)

    def ports(self, sym: "Sym", x=-600, y=-600):
        kinds = {"in": "ipin", "out": "opin", "inout": "iopin"}
        for i, (p, d) in enumerate(sym.pins):
            self.lines.append(f"C {{{kinds[d]}.sym}} {x} {y + 30 * i} 0 0 {{name=p{i} lab={p}}}")

    def write(self, path: Path) -> str:
        out = HEADER + "\n".join(self.lines) + "\n"
        path.write_text(out)
        return out


@dataclass
class Sym:
    """A box symbol: inputs on the left, outputs on the right, vdd on top, vss at the bottom."""
    name: str
    pins: list            # [(name, "in"|"out"|"inout")] in netlist order
    width: int = 120

    def _sides(self):
        left = [p for p, d in self.pins if d == "in"]
        right = [p for p, d in self.pins if d == "out"]
        top = [p for p, d in self.pins if d == "inout" and p != "vss"]
        bot = [p for p, d in self.pins if d == "inout" and p == "vss"]
        return left, right, top, bot

    def height(self):
        left, right, _, _ = self._sides()
        return 20 * (max(len(left), len(right), 1) + 1)

    def coords(self) -> dict:
        left, right, top, bot = self._sides()
        h, w = self.height(), self.width
        c = {}
        for i, p in enumerate(left):
            c[p] = (-w // 2 - 20, -h // 2 + 20 * (i + 1))
        for i, p in enumerate(right):
            c[p] = (w // 2 + 20, -h // 2 + 20 * (i + 1))
        for i, p in enumerate(top):
            c[p] = (-w // 2 + 20 + 40 * i, -h // 2 - 20)
        for i, p in enumerate(bot):
            c[p] = (0, h // 2 + 20)
        return c

    def text(self) -> str:
        h, w = self.height(), self.width
        x0, y0, x1, y1 = -w // 2, -h // 2, w // 2, h // 2
        out = ["v {xschem version=3.4.7 file_version=1.2}",
               'G {}\nK {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\nV {}\nS {}\nE {}',
               f"L 4 {x0} {y0} {x1} {y0} {{}}", f"L 4 {x0} {y1} {x1} {y1} {{}}",
               f"L 4 {x0} {y0} {x0} {y1} {{}}", f"L 4 {x1} {y0} {x1} {y1} {{}}"]
        dirs = dict(self.pins)
        for p, (px, py) in self.coords().items():
            if px < x0:
                out.append(f"L 4 {px} {py} {x0} {py} {{}}")
                out.append(f"T {{{p}}} {x0 + 4} {py - 6} 0 0 0.12 0.12 {{}}")
            elif px > x1:
                out.append(f"L 4 {x1} {py} {px} {py} {{}}")
                out.append(f"T {{{p}}} {x1 - 4} {py - 6} 0 1 0.12 0.12 {{}}")
            else:
                y_edge = y0 if py < y0 else y1
                out.append(f"L 4 {px} {py} {px} {y_edge} {{}}")
                out.append(f"T {{{p}}} {px + 3} {y_edge + (2 if py < y0 else -12)} 0 0 0.12 0.12 {{}}")
        for p, d in self.pins:
            px, py = self.coords()[p]
            out.append(f"B 5 {px - 2.5} {py - 2.5} {px + 2.5} {py + 2.5} {{name={p} dir={d}}}")
        out.append(f"T {{@symname}} {x0 + 4} {y0 + 4} 0 0 0.2 0.2 {{}}")
        out.append(f"T {{@name}} {x0} {y0 - 30} 0 0 0.2 0.2 {{}}")
        return "\n".join(out) + "\n"


PWR = [("vdd", "inout"), ("vss", "inout")]

# ---------------------------------------------------------------------------
# Leaf gates (transistor level). Sizes in um; L = 0.13 unless given.
# ---------------------------------------------------------------------------
SIZES = {
    # mux data path: small and equal input on every tap
    "nand2": dict(wn=0.42, wp=0.42),
    "inv": dict(wn=0.3, wp=0.45),
    "inv4": dict(wn=1.2, wp=1.8),      # clock and output buffers
    "nor2": dict(wn=0.2, wp=0.6),
    # delay stage of the S/T timing: long-channel, minimum-width inverter pair
    "dly": dict(wn=0.15, wp=0.15, l=0.6),
    "dff": dict(wn=0.3, wp=0.45, wfb_n=0.15, wfb_p=0.15, lfb=0.3),
    # tap buffer of the line: the first inverter (threshold near VDD/2) is the one load it
    # puts on an element's output and makes up the element's design load (the next element
    # + 5 fF: ~4.5 fF of gate at L 0.3), the second drives the tap's route to the
    # multiplexer. L 0.3 for both: the buffers' leakage at ff 1.32 V 85 C, 5.0 nA each at
    # worst (gate current of the first, off current of the second), keeps the line + mux row
    # under 500 nA (0.4/1.0 um at L 0.13 for the second: 8.8 nA each, 537 nA in all)
    "tapbuf": dict(wn_a=0.4, wp_a=1.0, l_a=0.3, wn_b=0.3, wp_b=0.75, l_b=0.2),
}

SYM_INV = Sym("egret_tm_inv", [("a", "in"), ("y", "out")] + PWR, 80)
SYM_INV4 = Sym("egret_tm_inv4", [("a", "in"), ("y", "out")] + PWR, 80)
SYM_NAND2 = Sym("egret_tm_nand2", [("a", "in"), ("b", "in"), ("y", "out")] + PWR, 80)
SYM_NOR2 = Sym("egret_tm_nor2", [("a", "in"), ("b", "in"), ("y", "out")] + PWR, 80)
SYM_DLY = Sym("egret_tm_dly", [("a", "in"), ("y", "out")] + PWR, 80)
SYM_DFF = Sym("egret_tm_dff", [("d", "in"), ("clk", "in"), ("q", "out"), ("qb", "out")] + PWR, 100)
SYM_CELL = Sym("egret_tm_cell", [("tap", "in"), ("s", "in"), ("t", "in"), ("xin", "in"),
                                 ("r", "out"), ("xout", "out"), ("g", "out")] + PWR, 120)
SYM_ELEMENT = Sym("egret_element", [])      # drawn by the element engineer; pins set below
SYM_TAPBUF = Sym("egret_tapbuf", [("a", "in"), ("y", "out")] + PWR, 80)


def gate_tapbuf(sym: Sym, wn_a, wp_a, l_a, wn_b, wp_b, l_b):
    s = Sch()
    s.note("Tap buffer of the line: two inverters, y = a. The elements see only the first inverter's input\n"
           "(the tap's route to the multiplexer hangs on the second): every element drives the same load.")
    _inv(s, "A", "a", "ab", wn_a, wp_a, l_a, x=0)
    _inv(s, "B", "ab", "y", wn_b, wp_b, l_b, x=300)
    s.ports(sym)
    return s


def _inv(sch: Sch, p: str, a: str, y: str, wn: float, wp: float, l: float = 0.13, x=0, y0=0):
    sch.mos("pmos", f"M{p}P", x, y0, d=y, g=a, s="vdd", b="vdd", w=wp, l=l)
    sch.mos("nmos", f"M{p}N", x, y0 + 150, d=y, g=a, s="vss", b="vss", w=wn, l=l)


def _tg(sch: Sch, p: str, a: str, b: str, gn: str, gp: str, wn: float, wp: float, l: float = 0.13, x=0, y0=0):
    sch.mos("nmos", f"M{p}N", x, y0 + 150, d=a, g=gn, s=b, b="vss", w=wn, l=l)
    sch.mos("pmos", f"M{p}P", x, y0, d=a, g=gp, s=b, b="vdd", w=wp, l=l)


def gate_inv(sym: Sym, wn, wp, title):
    s = Sch()
    s.note(title)
    _inv(s, "", "a", "y", wn, wp)
    s.ports(sym)
    return s


def gate_nand2(sym: Sym, wn, wp):
    s = Sch()
    s.note("NAND2: y = not(a and b). Series nMOS (a at the output), parallel pMOS.")
    s.mos("pmos", "MPA", 0, 0, d="y", g="a", s="vdd", b="vdd", w=wp)
    s.mos("pmos", "MPB", 200, 0, d="y", g="b", s="vdd", b="vdd", w=wp)
    s.mos("nmos", "MNA", 0, 150, d="y", g="a", s="n1", b="vss", w=wn)
    s.mos("nmos", "MNB", 0, 300, d="n1", g="b", s="vss", b="vss", w=wn)
    s.ports(sym)
    return s


def gate_nor2(sym: Sym, wn, wp):
    s = Sch()
    s.note("NOR2: y = not(a or b). Series pMOS (a at the output), parallel nMOS.")
    s.mos("pmos", "MPB", 0, 0, d="p1", g="b", s="vdd", b="vdd", w=wp)
    s.mos("pmos", "MPA", 0, 150, d="y", g="a", s="p1", b="vdd", w=wp)
    s.mos("nmos", "MNA", 0, 300, d="y", g="a", s="vss", b="vss", w=wn)
    s.mos("nmos", "MNB", 200, 300, d="y", g="b", s="vss", b="vss", w=wn)
    s.ports(sym)
    return s


def gate_dly(sym: Sym, wn, wp, l):
    s = Sch()
    s.note("Delay stage of the control-bit driver: two long-channel minimum-width inverters, y = a delayed by t_dly.")
    _inv(s, "1", "a", "m", wn, wp, l, x=0)
    _inv(s, "2", "m", "y", wn, wp, l, x=300)
    s.ports(sym)
    return s


def gate_dff(sym: Sym, z):
    """Positive-edge master-slave flip-flop from transmission gates (static, no reset)."""
    s = Sch()
    s.note("DFF, positive edge: local clock inverters (ckb, ck); master latch transparent while clk = 0 "
           "(TG1 d->m1, inverter m1->m2, weak feedback m2->m3->TG2->m1); slave transparent while clk = 1 "
           "(TG3 m2->s1, inverter s1->q, weak feedback q->qb->TG4->s1). q = d sampled at the rising clk edge.")
    wn, wp = z["wn"], z["wp"]
    _inv(s, "CK1", "clk", "ckb", wn, wp, x=0)
    _inv(s, "CK2", "ckb", "ck", wn, wp, x=300)
    _tg(s, "TG1", "d", "m1", "ckb", "ck", wn, wp, x=600)
    _inv(s, "I1", "m1", "m2", wn, wp, x=900)
    _inv(s, "I2", "m2", "m3", z["wfb_n"], z["wfb_p"], z["lfb"], x=1200)
    _tg(s, "TG2", "m3", "m1", "ck", "ckb", z["wfb_n"], z["wfb_p"], x=1500)
    _tg(s, "TG3", "m2", "s1", "ck", "ckb", wn, wp, x=1800)
    _inv(s, "I3", "s1", "q", wn, wp, x=2100)
    _inv(s, "I4", "q", "qb", wn, wp, x=2400)
    _tg(s, "TG4", "qb", "s1", "ckb", "ck", z["wfb_n"], z["wfb_p"], x=2700)
    s.ports(sym)
    return s


def mux_cell(sym: Sym):
    s = Sch()
    s.note("Tap-multiplexer cell i (pass / turn / post-turn, after the NAND-based glitch-free DCDL):\n"
           "g = NAND(tap, s)   (turn: g = not tap; pass, s = 0: g = 1)\n"
           "r = NAND(g, xin)   (return chain, true polarity: r_i = tap_i OR r_(i+1) in turn, r_(i+1) in pass)\n"
           "xout = NAND(r, t)  (post-turn, t = 0: xout = 1 blocks everything beyond this cell)", -200, -500)
    s.inst(SYM_NAND2, "XG", 0, 0, dict(a="tap", b="s", y="g", vdd="vdd", vss="vss"))
    s.inst(SYM_NAND2, "XR", 250, 0, dict(a="g", b="xin", y="r", vdd="vdd", vss="vss"))
    s.inst(SYM_NAND2, "XX", 500, 0, dict(a="r", b="t", y="xout", vdd="vdd", vss="vss"))
    s.ports(sym)
    return s


# ---------------------------------------------------------------------------
# The 16-tap line
# ---------------------------------------------------------------------------
TAPS = [f"tap{i}" for i in range(NTAPS)]
SYM_LINE = Sym("egret_line16", [("in", "in"), ("vctrl", "in")] + [(t, "out") for t in TAPS] + PWR, 140)
ELEMENT_PINS = ["in", "out", "vctrl", "vdd", "vss"]


def _element(s: Sch, name: str, x: int, y: int, a: str, y_: str, vctrl: str, vdd: str, vss: str):
    """An egret_element instance (its symbol is drawn by hand, not a Sym) with a label on each pin."""
    s.raw(f"C {{egret_element.sym}} {x} {y} 0 0 {{name={name}}}")
    # egret_element.sym pins: in (-80,0) out (80,0) vctrl (-40,-60) vdd (0,-60) vss (0,60)
    for (px, py), net in zip([(-80, 0), (80, 0), (-40, -60), (0, -60), (0, 60)], [a, y_, vctrl, vdd, vss]):
        s._lab(x + px, y + py, net, right=px > 0)


def line16():
    s = Sch()
    s.note("egret_line16: in -> dummy D0 (its output n0, so E1 sees an element-driven edge like every other\n"
           "element) -> E1 .. E16 (n_k = output of E_k) -> dummy D17 (loads n16 as every n_k is loaded by its\n"
           "next element). All 18 elements share vctrl. Each n_k drives a tap buffer XTBk whose output is tap_k:\n"
           "every element sees the next element and one buffer input, whatever the tile routes from its tap.\n"
           "Line delay = t(tap16) - t(tap0) = 16 elements (DLL: 2.0 ns).", -200, -600)
    nodes = [f"n{k}" for k in range(NTAPS)]
    chain = ["in"] + nodes + ["d17_out"]
    names = ["XD0"] + [f"XE{k}" for k in range(1, 17)] + ["XD17"]
    for i, name in enumerate(names):
        _element(s, name, 200 * (i % 6), 250 * (i // 6), chain[i], chain[i + 1], "vctrl", "vdd", "vss")
    for k in range(NTAPS):
        x, y = 200 * (k % 6), 1000 + 200 * (k // 6)
        s.inst(SYM_TAPBUF, f"XTB{k}", x, y, {"a": nodes[k], "y": TAPS[k], "vdd": "vdd", "vss": "vss"})
    s.ports(SYM_LINE)
    return s


# ---------------------------------------------------------------------------
# The tap multiplexer (17 cells) and its control-bit driver
# ---------------------------------------------------------------------------
S_PINS = [f"s{i}" for i in range(NCODES)]             # s0 .. s15 (s16 tied high inside)
T_PINS = [f"t{j}" for j in range(1, NTAPS)]           # t1 .. t16 (t0 tied high inside)
SYM_MUX = Sym("egret_tapmux", [(t, "in") for t in TAPS] + [(p, "in") for p in S_PINS + T_PINS]
              + [("out", "out"), ("clksw", "out")] + PWR, 160)
B_PINS = ["b0", "b1", "b2", "b3"]
SYM_DRV = Sym("egret_tapdrv", [(b, "in") for b in B_PINS] + [("clk", "in")]
              + [(p, "out") for p in S_PINS + T_PINS] + PWR, 160)


def tapmux():
    s = Sch()
    s.note("egret_tapmux: thermometer-coded glitch-free tap multiplexer, 17 cells C0..C16 (cell i on tap i).\n"
           "Code c (0..15): cells i < c pass (s=0,t=1), cell c turn (s=1,t=1), cell c+1 post-turn (s=1,t=0),\n"
           "cells > c+1 turn. out = r0 = tap_c through the return chain (2 NANDs per cell) and a 2-inverter buffer.\n"
           "Every tap sees one NAND input (cell 16 has s tied high: it is the post-turn cell of code 15).\n"
           "clksw = tap16 through a replica of the longest return path (XREP1..32, 16 cells x 2 NANDs) and an\n"
           "inverter: it rises when the input's rising edge has reached the end of the line AND run through a whole\n"
           "return chain, so every cell's chain node is settled high. It clocks the control-bit driver (egret_tapdrv).",
           -200, -700)
    for i in range(NTAPS):
        x, y = 300 * (i % 6), 300 * (i // 6)
        s.inst(SYM_CELL, f"XC{i}", x, y, dict(
            tap=f"tap{i}", s=f"s{i}" if i < NCODES else "vdd", t=f"t{i}" if i > 0 else "vdd",
            xin=f"x{i + 1}" if i < NTAPS - 1 else "vdd", r=f"r{i}", xout=f"x{i}", g=f"g{i}",
            vdd="vdd", vss="vss"))
    s.inst(SYM_INV, "XOB1", 0, 1000, dict(a="r0", y="outb", vdd="vdd", vss="vss"))
    s.inst(SYM_INV4, "XOB2", 200, 1000, dict(a="outb", y="out", vdd="vdd", vss="vss"))
    # replica of the longest return path (16 cells x 2 NANDs, chain input alternately on b and a as in
    # the cells' r and x gates): clksw rises when tap16's rising edge has run through a whole chain
    prev = f"g{NTAPS - 1}"
    for m in range(2 * (NTAPS - 1)):
        y = f"rep{m + 1}"
        pins = dict(a="vdd", b=prev) if m % 2 == 0 else dict(a=prev, b="vdd")
        s.inst(SYM_NAND2, f"XREP{m + 1}", 200 * (m % 8), 1300 + 200 * (m // 8), dict(**pins, y=y, vdd="vdd", vss="vss"))
        prev = y
    s.inst(SYM_INV, "XCK", 400, 1000, dict(a=prev, y="clksw", vdd="vdd", vss="vss"))
    s.ports(SYM_MUX)
    return s


class Logic:
    """A tiny netlist builder: inverters / NAND2 / NOR2 instances with generated nets."""

    def __init__(self, sch: Sch, prefix: str, x0: int = 0, y0: int = 0):
        self.s, self.p, self.n, self.x0, self.y0 = sch, prefix, 0, x0, y0
        self.inv_of: dict = {}

    def _place(self):
        self.n += 1
        return self.x0 + 200 * ((self.n - 1) % 8), self.y0 + 150 * ((self.n - 1) // 8)

    def inv(self, a: str) -> str:
        if a in ("0", "1"):
            return "1" if a == "0" else "0"
        if a not in self.inv_of:
            y = f"{self.p}n{self.n + 1}"
            x, yy = self._place()
            self.s.inst(SYM_INV, f"X{self.p}{self.n}", x, yy, dict(a=a, y=y, vdd="vdd", vss="vss"))
            self.inv_of[a], self.inv_of[y] = y, a
        return self.inv_of[a]

    def _g2(self, sym, a, b):
        y = f"{self.p}n{self.n + 1}"
        x, yy = self._place()
        self.s.inst(sym, f"X{self.p}{self.n}", x, yy, dict(a=a, b=b, y=y, vdd="vdd", vss="vss"))
        return y

    def and2(self, a, b):
        if "0" in (a, b):
            return "0"
        if a == "1":
            return b
        if b == "1":
            return a
        return self.inv(self._g2(SYM_NAND2, a, b))

    def or2(self, a, b):
        if "1" in (a, b):
            return "1"
        if a == "0":
            return b
        if b == "0":
            return a
        return self.inv(self._g2(SYM_NOR2, a, b))


def thermometer(logic: Logic, bits: list[str]) -> list[str]:
    """S_i = (c <= i), i = 0 .. 2^n - 1, for the binary code c = bits (LSB first), by the recursion
    th_n[i] = not b_(n-1) and th_(n-1)[i]        for i <  2^(n-1)
    th_n[i] = not b_(n-1) or  th_(n-1)[i - half] for i >= 2^(n-1)."""
    th = ["1"]                      # n = 0: c = 0 <= 0
    for b in bits:
        nb = logic.inv(b)
        th = [logic.and2(nb, t) for t in th] + [logic.or2(nb, t) for t in th]
    return th


def tapdrv():
    s = Sch()
    s.note("egret_tapdrv: control bits of the tap multiplexer.\n"
           "1. binary code b3..b0 -> thermometer D_i = (c <= i), i = 0..14 (D_15 = 1), own NAND/NOR/INV gates;\n"
           "2. 15 flip-flops FF_i clocked by clk (= clksw of the multiplexer: the input's rising edge has left the\n"
           "   line and run through a replica return chain; every tap and chain node is high): Q_i.\n"
           "   The code must be stable around that edge (change it while the input is low).\n"
           "3. S_i = Q_i delayed by one delay stage (t_dly);\n"
           "   A_j = Q_(j-1) and not Q_(j-2)  (cell j is post-turn), NOR2(QB_(j-1), Q_(j-2)), Q_(-1) = 0, Q_15 = 1;\n"
           "   T_j = NAND(A_j, A_j delayed by one delay stage): T rises (post-turn -> turn) one NOR + NAND after\n"
           "   Q, falls (turn -> post-turn) NOR + t_dly + NAND after Q; S moves t_dly after Q, in between.\n"
           "   Order at every code change: old post-turn cell back to turn, then S (pass <-> turn), then the new\n"
           "   post-turn cell.", -200, -900)
    lg = Logic(s, "D", 0, 0)
    th = thermometer(lg, B_PINS)
    assert th[-1] == "1" and len(th) == NCODES
    # constant-1 nets from the decoder get a tie-high (an inverter with its input at vss)
    def net(v):
        if v == "1":
            s.inst(SYM_INV, "XTIEH", 2000, 0, dict(a="vss", y="tieh", vdd="vdd", vss="vss"))
            return "tieh"
        return v
    s.inst(SYM_INV4, "XCKB", 0, 1400, dict(a="clk", y="ckbuf_b", vdd="vdd", vss="vss"))
    s.inst(SYM_INV4, "XCKBUF", 200, 1400, dict(a="ckbuf_b", y="ckbuf", vdd="vdd", vss="vss"))
    for i in range(NCODES - 1):
        x, y = 500 * (i % 5), 1700 + 200 * (i // 5)
        s.inst(SYM_DFF, f"XFF{i}", x, y, dict(d=th[i], clk="ckbuf", q=f"q{i}", qb=f"qb{i}", vdd="vdd", vss="vss"))
        s.inst(SYM_DLY, f"XSD{i}", x + 250, y, dict(a=f"q{i}", y=f"s{i}", vdd="vdd", vss="vss"))
    s.inst(SYM_INV, "XS15", 2600, 1700, dict(a="vss", y="s15", vdd="vdd", vss="vss"))
    for j in range(1, NTAPS):
        x, y = 1100 * ((j - 1) % 4), 2600 + 200 * ((j - 1) // 4)
        a = "vss" if j == NTAPS - 1 else f"qb{j - 1}"      # QB_15 = 0
        b = "vss" if j == 1 else f"q{j - 2}"                # Q_(-1) = 0
        s.inst(SYM_NOR2, f"XA{j}", x, y, dict(a=a, b=b, y=f"a{j}", vdd="vdd", vss="vss"))
        s.inst(SYM_DLY, f"XAD{j}", x + 250, y, dict(a=f"a{j}", y=f"ad{j}", vdd="vdd", vss="vss"))
        s.inst(SYM_NAND2, f"XT{j}", x + 750, y, dict(a=f"a{j}", b=f"ad{j}", y=f"t{j}", vdd="vdd", vss="vss"))
    s.ports(SYM_DRV)
    return s


# ---------------------------------------------------------------------------
# Testbenches
# ---------------------------------------------------------------------------
def _src(s: Sch, name, p, n, value, x, y):
    s.raw(f"C {{vsource.sym}} {x} {y} 0 0 {{name={name}\nvalue=\"{_esc(value)}\"}}")
    s._lab(x, y - 30, p)
    s._lab(x, y + 30, n)


def _cap(s: Sch, name, p, value, x, y):
    s.raw(f"C {{capa.sym}} {x} {y} 0 0 {{name={name}\nm=1\nvalue=\"{_esc(value)}\"}}")
    s._lab(x, y - 30, p)
    s._lab(x, y + 30, "GND")


def _common_tb(s: Sch):
    _src(s, "VDD", "vdd", "GND", "{vdd}", -400, -300)
    _src(s, "VCTL", "vctrl", "GND", "{vctrl}", -280, -300)
    _src(s, "VQLINE", "vdd", "vdd_line", "0", -160, -300)
    _src(s, "VQMUX", "vdd", "vdd_mux", "0", -40, -300)
    _src(s, "VIN", "vin", "GND",
         "pulse(0 {vdd} {t0} {tedge} {tedge} {thigh} {tper})", -400, -100)
    s.inst(SYM_LINE, "XLINE", 0, 300, dict(**{"in": "vin", "vctrl": "vctrl", "vdd": "vdd_line", "vss": "GND"},
                                           **{t: t for t in TAPS}))
    for i, t in enumerate(TAPS):
        _cap(s, f"CW{i}", t, "{cwire}", 300 + 60 * i, 700)


def tb_taps():
    s = Sch()
    s.note("egret_line16 tap bench: ideal pulse vin -> XLINE; every tap loaded as in the tile: next element (inside\n"
           "the line), one egret_tapmux input (XMUX, code held static by ideal sources: shi = vdd, tlo = 0, i.e. code 0)\n"
           "and cwire (2 fF wiring allowance until extraction). Supply ammeters VQLINE, VQMUX. Parameters vdd vctrl\n"
           "t0 tedge thigh tper cwire cout and the corner .lib lines come from egret_taps/benches/_line.py.", -400, -700)
    _common_tb(s)
    _src(s, "VSHI", "shi", "GND", "{vdd}", 80, -300)
    _src(s, "VTLO", "tlo", "GND", "0", 200, -300)
    conn = {t: t for t in TAPS}
    conn.update({p: "shi" for p in S_PINS})
    conn.update({p: ("tlo" if p == "t1" else "shi") for p in T_PINS})
    conn.update(out="mux_out", clksw="clksw", vdd="vdd_mux", vss="GND")
    s.inst(SYM_MUX, "XMUX", 800, 300, conn)
    _cap(s, "COUT", "mux_out", "{cout}", 1100, 700)
    return s


def tb_glitch():
    s = Sch()
    s.note("egret_tapmux glitch bench: ideal clock vin -> XLINE -> taps (next element + mux input + cwire) -> XMUX;\n"
           "XDRV (control-bit driver) clocked by the multiplexer's clksw, binary code b3..b0 from ideal sources\n"
           "VB0..VB3 (the bench writes their PWL waveforms), cout on the output. Supply ammeters VQLINE, VQMUX, VQDRV.",
           -400, -700)
    _common_tb(s)
    _src(s, "VQDRV", "vdd", "vdd_drv", "0", 80, -300)
    for k, b in enumerate(B_PINS):
        _src(s, f"V{b.upper()}", b, "GND", "0", 200 + 120 * k, -300)
    conn = {t: t for t in TAPS}
    conn.update({p: p for p in S_PINS + T_PINS})
    conn.update(out="mux_out", clksw="clksw", vdd="vdd_mux", vss="GND")
    s.inst(SYM_MUX, "XMUX", 800, 300, conn)
    dconn = {b: b for b in B_PINS}
    dconn.update({p: p for p in S_PINS + T_PINS})
    dconn.update(clk="clksw", vdd="vdd_drv", vss="GND")
    s.inst(SYM_DRV, "XDRV", 1400, 300, dconn)
    _cap(s, "COUT", "mux_out", "{cout}", 1100, 700)
    return s


# The element's delay with another driver (issue 17: the delay's second method). Sizes in um.
ELEMENT_INV_DRIVER = dict(
    # first stage: a plain inverter, vin -> d1 (d1 carries 5 fF as every driver output of the
    # element chain bench)
    wn1=0.3, wp1=0.6,
    # second stage, d1 -> dut_in: an inverter whose pull-up is starved by a pFET on vctrl, with a
    # bleeder pFET (gate at ground) beside it, so that the DUT's rising input slews with vctrl as
    # in the line (a plain inverter gives 75 ps 10-90 % at every vctrl, where the element chain
    # gives 48 ps at 0 V and 675 ps at VDD, typical: the rising delay at VDD came out 25 % low and
    # the tuning ratio 33 %, too loose to tell a halving). The sizes match the element chain's
    # input slew at typical: 58 ps at 0 V, 733 ps at VDD rising, 148-150 ps falling (element
    # chain 48 / 675 / 144 ps; python -m egret_taps.delay_check --slew-study)
    wn2=0.15, ln2=0.14, wp2=2.4, ng_p2=2, w_starve=12.0, ng_starve=6, w_bleed=0.15, l_bleed=0.22)


def tb_element_inv():
    z = ELEMENT_INV_DRIVER
    s = Sch()
    s.note("egret_element driven by inverters: ideal pulse vin -> inverter MI1 -> d1 -> inverter MI2 (its pull-up\n"
           "starved by MSTV on vctrl, bleeder MBLD) -> dut_in -> XDUT -> dut_out -> XLOAD (the next element),\n"
           "cload (5 fF) on d1, dut_in, dut_out and ld_out: the DUT's load as in egret_element_tb_chain, its\n"
           "driver not an element. Parameters vdd vctrl cload t0 tedge thalf tper and the corner .lib lines\n"
           "come from egret_taps/benches/element_delay.py (inv_deck).", -400, -700)
    _src(s, "VDD", "vdd", "GND", "{vdd}", -400, -300)
    _src(s, "VCTL", "vctrl", "GND", "{vctrl}", -280, -300)
    _src(s, "VIN", "vin", "GND", "pulse(0 {vdd} {t0} {tedge} {tedge} {thalf} {tper})", -400, -100)
    s.mos("pmos", "MI1P", -100, -150, d="d1", g="vin", s="vdd", b="vdd", w=z["wp1"])
    s.mos("nmos", "MI1N", -100, 0, d="d1", g="vin", s="GND", b="GND", w=z["wn1"])
    s.mos("pmos", "MSTV", 200, -300, d="s2", g="vctrl", s="vdd", b="vdd", w=z["w_starve"], ng=z["ng_starve"])
    s.mos("pmos", "MBLD", 350, -300, d="s2", g="GND", s="vdd", b="vdd", w=z["w_bleed"], l=z["l_bleed"])
    s.mos("pmos", "MI2P", 200, -150, d="dut_in", g="d1", s="s2", b="vdd", w=z["wp2"], ng=z["ng_p2"])
    s.mos("nmos", "MI2N", 200, 0, d="dut_in", g="d1", s="GND", b="GND", w=z["wn2"], l=z["ln2"])
    _element(s, "XDUT", 600, -100, "dut_in", "dut_out", "vctrl", "vdd", "GND")
    _element(s, "XLOAD", 900, -100, "dut_out", "ld_out", "vctrl", "vdd", "GND")
    for k, net in enumerate(("d1", "dut_in", "dut_out", "ld_out")):
        _cap(s, f"C{net.upper()}", net, "{cload}", 100 + 150 * k, 200)
    return s


# ---------------------------------------------------------------------------
GATES = {
    "egret_tm_inv": (SYM_INV, lambda: gate_inv(SYM_INV, SIZES["inv"]["wn"], SIZES["inv"]["wp"],
                                                "Inverter (tap multiplexer and driver logic)")),
    "egret_tm_inv4": (SYM_INV4, lambda: gate_inv(SYM_INV4, SIZES["inv4"]["wn"], SIZES["inv4"]["wp"],
                                                  "Buffer inverter (clock and output)")),
    "egret_tm_nand2": (SYM_NAND2, lambda: gate_nand2(SYM_NAND2, **SIZES["nand2"])),
    "egret_tm_nor2": (SYM_NOR2, lambda: gate_nor2(SYM_NOR2, **SIZES["nor2"])),
    "egret_tm_dly": (SYM_DLY, lambda: gate_dly(SYM_DLY, **SIZES["dly"])),
    "egret_tm_dff": (SYM_DFF, lambda: gate_dff(SYM_DFF, SIZES["dff"])),
    "egret_tm_cell": (SYM_CELL, lambda: mux_cell(SYM_CELL)),
    "egret_tapbuf": (SYM_TAPBUF, lambda: gate_tapbuf(SYM_TAPBUF, **SIZES["tapbuf"])),
    "egret_line16": (SYM_LINE, line16),
    "egret_tapmux": (SYM_MUX, tapmux),
    "egret_tapdrv": (SYM_DRV, tapdrv),
    "egret_line_tb_taps": (None, tb_taps),
    "egret_line_tb_glitch": (None, tb_glitch),
    "egret_element_tb_inv": (None, tb_element_inv),
}


def render() -> dict[str, str]:
    """{file name: text} of every generated file (nothing written)."""
    out = {}
    for name, (sym, make) in GATES.items():
        sch = make()
        out[f"{name}.sch"] = HEADER + "\n".join(sch.lines) + "\n"
        if sym is not None:
            out[f"{name}.sym"] = sym.text()
    return out


def write(folder: Path = SCH_DIR) -> list[Path]:
    paths = []
    for fname, text in render().items():
        p = folder / fname
        p.write_text(text)
        paths.append(p)
    return paths


if __name__ == "__main__":
    for p in write():
        print(p.relative_to(pdk.REPO))
    sys.exit(0)
