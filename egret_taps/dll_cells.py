"""The DLL's transistor-level cells, described once in Python and written out as xschem
schematics and symbols (xschem/egret_dll*.sch/.sym).

    python -m egret_taps.dll_cells          rewrite xschem/egret_dll*.sch and .sym
    spice(cell)                              the cell's .subckt text (same devices, for checks)

The description is the design: each cell is a list of devices (sg13_lv_nmos, sg13_lv_pmos,
cap_cmim, rppd) and instances of other project cells, with W/L in um. The schematic places
every device on a grid and names every net with lab_pin labels at the device's pin points,
so the xschem netlist carries exactly these devices (tests/test_dll.py compares the two).
Gates and flip-flops are built here from transistors; no kit standard cell is used.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import pdk

SCH_DIR = pdk.REPO / "xschem"
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


@dataclass
class Mos:
    name: str
    kind: str            # "n" or "p"
    d: str
    g: str
    s: str
    b: str
    w: float             # um
    l: float = 0.13      # um
    m: int = 1

    @property
    def model(self) -> str:
        return pdk.NMOS if self.kind == "n" else pdk.PMOS


@dataclass
class Cmim:
    name: str
    plus: str
    minus: str
    w: float             # um
    l: float             # um
    m: int = 1


@dataclass
class Rppd:
    name: str
    p: str
    n: str
    w: float             # um
    l: float             # um
    body: str = "vss"
    m: int = 1


@dataclass
class Vsrc:
    """Bench-only ideal voltage source (testbench schematics only)."""
    name: str
    p: str
    n: str
    value: str


@dataclass
class Cap:
    """Bench-only ideal capacitor (testbench schematics only)."""
    name: str
    p: str
    n: str
    value: str


@dataclass
class Inst:
    name: str
    cell: str
    conn: dict           # pin -> net


@dataclass
class Cell:
    name: str
    pins: list           # [(pin, dir)] dir in {"in", "out", "inout"}; order = symbol/subckt order
    body: list = field(default_factory=list)
    doc: str = ""

    def add(self, *items):
        self.body.extend(items)
        return self


CELLS: dict[str, Cell] = {}


def cell(name, pins, doc=""):
    c = Cell(name, pins, [], doc)
    CELLS[name] = c
    return c


def _sym_file_pins(name: str) -> list:
    """(pin, dir, x, y) of a symbol drawn elsewhere in the project (xschem/<name>.sym)."""
    text = (SCH_DIR / f"{name}.sym").read_text()
    out = []
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) dir=(\w+)", text, re.M):
        x1, y1, x2, y2 = map(float, m.group(1, 2, 3, 4))
        out.append((m.group(5), m.group(6), round((x1 + x2) / 2), round((y1 + y2) / 2)))
    if not out:
        raise ValueError(f"no pins in {name}.sym")
    return out


def cell_pins(name: str) -> list:
    """[(pin, dir)] of a project cell: one described here, or a symbol drawn by hand."""
    if name in CELLS:
        return CELLS[name].pins
    return [(p, d) for p, d, _x, _y in _sym_file_pins(name)]


def _um(x: float) -> str:
    return f"{x:g}u"


# ---------------------------------------------------------------------------
# SPICE text of a cell (the same devices the xschem netlist carries)
# ---------------------------------------------------------------------------
def spice(c: Cell) -> str:
    out = [f".subckt {c.name} " + " ".join(p for p, _ in c.pins)]
    for it in c.body:
        out.append(_spice_line(it))
    out.append(f".ends {c.name}")
    return "\n".join(out) + "\n"


def dev_name(it) -> str:
    """Schematic instance name of a kit device: M... for MOS, X... for cap_cmim / rppd (the
    kit symbols' spiceprefix X is added by xschem in front), so no device name reads as an
    ideal R or C."""
    prefix = "M" if isinstance(it, Mos) else "X"
    return it.name if it.name.startswith(prefix) else prefix + it.name


def _spice_line(it) -> str:
    if isinstance(it, Mos):
        return (f"X{dev_name(it)} {it.d} {it.g} {it.s} {it.b} {it.model} w={_um(it.w)} l={_um(it.l)} "
                f"ng=1 m={it.m}")
    if isinstance(it, Cmim):
        return f"X{dev_name(it)} {it.plus} {it.minus} cap_cmim w={it.w:g}e-6 l={it.l:g}e-6 m={it.m}"
    if isinstance(it, Rppd):
        return f"X{dev_name(it)} {it.p} {it.n} {it.body} rppd w={it.w:g}e-6 l={it.l:g}e-6 m={it.m} b=0"
    if isinstance(it, Inst):
        pins = [p for p, _ in cell_pins(it.cell)]
        return f"{it.name} " + " ".join(it.conn[p] for p in pins) + f" {it.cell}"
    raise TypeError(it)


def spice_all(top: str) -> str:
    """The .subckt of `top` and of every project cell below it (children first)."""
    seen, order = set(), []

    def walk(name):
        if name in seen or name not in CELLS:
            return
        seen.add(name)
        for it in CELLS[name].body:
            if isinstance(it, Inst):
                walk(it.cell)
        order.append(name)

    walk(top)
    return "".join(spice(CELLS[n]) for n in order)


# ---------------------------------------------------------------------------
# xschem schematic and symbol
# ---------------------------------------------------------------------------
_MOS_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
_MOS_PINS_P = {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}
GRID = 240


def _lab(x, y, net, k, right=True):
    return (f"C {{lab_pin.sym}} {x} {y} {2 if right else 0} 0 "
            f"{{name=l{k} sig_type=std_logic lab={net}}}\n")


def _sym_pins(c: Cell):
    """Pin positions of the generated symbol: inputs left, outputs right, vdd top, vss bottom,
    other inouts right (below the outputs)."""
    ins = [p for p, d in c.pins if d == "in"]
    outs = [p for p, d in c.pins if d == "out"] + [p for p, d in c.pins if d == "inout" and p not in ("vdd", "vss")]
    n = max(len(ins), len(outs), 1)
    h = 20 * (n + 1)
    pos = {}
    for i, p in enumerate(ins):
        pos[p] = (-100, -h // 2 + 20 * (i + 1))
    for i, p in enumerate(outs):
        pos[p] = (100, -h // 2 + 20 * (i + 1))
    if any(p == "vdd" for p, _ in c.pins):
        pos["vdd"] = (0, -h // 2 - 20)
    if any(p == "vss" for p, _ in c.pins):
        pos["vss"] = (0, h // 2 + 20)
    return pos, h


def symbol(c: Cell) -> str:
    pos, h = _sym_pins(c)
    out = ["v {xschem version=3.4.7 file_version=1.2}",
           "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
           "V {}", "S {}", "E {}"]
    top, bot = -h // 2, h // 2
    out += [f"L 4 -80 {top} 80 {top} {{}}", f"L 4 -80 {bot} 80 {bot} {{}}",
            f"L 4 -80 {top} -80 {bot} {{}}", f"L 4 80 {top} 80 {bot} {{}}"]
    texts = []
    for p, d in c.pins:
        x, y = pos[p]
        if x < 0:
            out.append(f"L 4 -100 {y} -80 {y} {{}}")
            texts.append(f"T {{{p}}} -75 {y - 6} 0 0 0.15 0.15 {{}}")
        elif x > 0:
            out.append(f"L 4 80 {y} 100 {y} {{}}")
            texts.append(f"T {{{p}}} 75 {y - 6} 0 1 0.15 0.15 {{}}")
        elif y < 0:
            out.append(f"L 4 0 {y} 0 {top} {{}}")
            texts.append(f"T {{{p}}} 3 {top + 2} 0 0 0.15 0.15 {{}}")
        else:
            out.append(f"L 4 0 {bot} 0 {y} {{}}")
            texts.append(f"T {{{p}}} 3 {bot - 14} 0 0 0.15 0.15 {{}}")
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d}}}")
    out += texts
    out.append(f"T {{@symname}} -60 -6 0 0 0.2 0.2 {{}}")
    out.append(f"T {{@name}} 40 {top - 20} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def schematic(c: Cell) -> str:
    out = [HEADER]
    if c.doc:
        text = c.doc.replace("{", "(").replace("}", ")")
        out.append(f"T {{{text}}} -200 -400 0 0 0.3 0.3 {{}}\n")
    k = 0
    for i, (p, d) in enumerate(c.pins):
        sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[d]
        out.append(f"C {{{sym}}} -200 {-300 + 40 * i} 0 0 {{name=p{i} lab={p}}}\n")
    ncol = 6
    for i, it in enumerate(c.body):
        x0, y0 = (i % ncol) * GRID, (i // ncol) * GRID
        if isinstance(it, Mos):
            pins = _MOS_PINS if it.kind == "n" else _MOS_PINS_P
            out.append(f"C {{sg13g2_pr/{it.model}.sym}} {x0} {y0} 0 0 {{name={dev_name(it)}\nl={_um(it.l)}\n"
                       f"w={_um(it.w)}\nng=1\nm={it.m}\nmodel={it.model}\nspiceprefix=X\n}}\n")
            for pin, (dx, dy) in pins.items():
                out.append(_lab(x0 + dx, y0 + dy, getattr(it, pin), k, dx > 0 or pin == "b"))
                k += 1
        elif isinstance(it, Cmim):
            out.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x0} {y0} 0 0 {{name={dev_name(it)}\nmodel=cap_cmim\n"
                       f"w={it.w:g}e-6\nl={it.l:g}e-6\nm={it.m}\nspiceprefix=X\n}}\n")
            out.append(_lab(x0, y0 - 30, it.plus, k)); k += 1
            out.append(_lab(x0, y0 + 30, it.minus, k)); k += 1
        elif isinstance(it, Rppd):
            out.append(f"C {{sg13g2_pr/rppd.sym}} {x0} {y0} 0 0 {{name={dev_name(it)}\nw={it.w:g}e-6\n"
                       f"l={it.l:g}e-6\nmodel=rppd\nbody={it.body}\nspiceprefix=X\nb=0\nm={it.m}\n}}\n")
            out.append(_lab(x0, y0 - 30, it.p, k)); k += 1
            out.append(_lab(x0, y0 + 30, it.n, k)); k += 1
        elif isinstance(it, (Vsrc, Cap)):
            sym = "vsource.sym" if isinstance(it, Vsrc) else "capa.sym"
            val = it.value.replace("{", "\\{").replace("}", "\\}")
            out.append(f"C {{{sym}}} {x0} {y0} 0 0 {{name={it.name}\nvalue=\"{val}\"\nm=1}}\n")
            for net, dy in ((it.p, -30), (it.n, 30)):
                if net == "GND":
                    out.append(f"C {{gnd.sym}} {x0} {y0 + dy} 0 0 {{name=l{k} lab=GND}}\n")
                else:
                    out.append(_lab(x0, y0 + dy, net, k))
                k += 1
        elif isinstance(it, Inst):
            if it.cell in CELLS:
                sub_pins = CELLS[it.cell].pins
                pos, _ = _sym_pins(CELLS[it.cell])
            else:
                spins = _sym_file_pins(it.cell)
                sub_pins = [(p, d) for p, d, _x, _y in spins]
                pos = {p: (x, y) for p, _d, x, y in spins}
            if set(it.conn) != {p for p, _ in sub_pins}:
                raise ValueError(f"{it.name}: pins {sorted(it.conn)} != {it.cell}'s {sorted(p for p, _ in sub_pins)}")
            out.append(f"C {{{it.cell}.sym}} {x0} {y0} 0 0 {{name={it.name}}}\n")
            for p, _d in sub_pins:
                dx, dy = pos[p]
                out.append(_lab(x0 + dx, y0 + dy, it.conn[p], k, dx >= 0)); k += 1
        else:
            raise TypeError(it)
    return "".join(out)


def write_all(cells=None, folder: Path | None = None) -> list[Path]:
    paths = []
    folder = Path(folder or SCH_DIR)
    for c in (cells or CELLS.values()):
        items = ((".sch", schematic(c)),) if "_tb" in c.name else ((".sch", schematic(c)), (".sym", symbol(c)))
        for suffix, text in items:
            p = folder / f"{c.name}{suffix}"
            p.write_text(text)
            paths.append(p)
    return paths


# ---------------------------------------------------------------------------
# Gate helpers (static CMOS from transistors)
# ---------------------------------------------------------------------------
def inv(c: Cell, name, a, y, wn=0.3, wp=0.6, l=0.13, vdd="vdd", vss="vss"):
    c.add(Mos(f"{name}_N", "n", y, a, vss, vss, wn, l), Mos(f"{name}_P", "p", y, a, vdd, vdd, wp, l))


def nand2(c: Cell, name, a, b, y, wn=0.4, wp=0.5, vdd="vdd", vss="vss"):
    m = f"{name}_m"
    c.add(Mos(f"{name}_NA", "n", y, a, m, vss, wn), Mos(f"{name}_NB", "n", m, b, vss, vss, wn),
          Mos(f"{name}_PA", "p", y, a, vdd, vdd, wp), Mos(f"{name}_PB", "p", y, b, vdd, vdd, wp))


def nor2(c: Cell, name, a, b, y, wn=0.3, wp=1.0, vdd="vdd", vss="vss"):
    m = f"{name}_m"
    c.add(Mos(f"{name}_NA", "n", y, a, vss, vss, wn), Mos(f"{name}_NB", "n", y, b, vss, vss, wn),
          Mos(f"{name}_PA", "p", m, a, vdd, vdd, wp), Mos(f"{name}_PB", "p", y, b, m, vdd, wp))


def tgate(c: Cell, name, a, y, en, enb, wn=0.3, wp=0.3, l=0.13, vdd="vdd", vss="vss"):
    c.add(Mos(f"{name}_N", "n", y, en, a, vss, wn, l), Mos(f"{name}_P", "p", y, enb, a, vdd, wp, l))


# ===========================================================================
# The DLL's cells
# ===========================================================================
def _dffr():
    """Static master-slave flip-flop, rising-edge, asynchronous active-high reset.
    Master: TG (clock low) into m1, m2 = NAND(m1, R_b), kept by INV + TG (clock high).
    Slave:  TG (clock high) m2 into s1, Q = NOR(s1, R), kept by INV + TG (clock low).
    R forces m2 = 1 and Q = 0; with either clock level every latch node then agrees with
    Q = 0 (s1 = 1 through the open slave gate or its keeper), so the release is clean."""
    c = cell("egret_dll_dffr", [("d", "in"), ("ck", "in"), ("r", "in"), ("q", "out"), ("qb", "out"),
                                ("vdd", "inout"), ("vss", "inout")],
             "egret_dll_dffr: rising-edge D flip-flop with asynchronous reset (r high: q = 0), transistor level")
    inv(c, "ICK", "ck", "ckb", wn=0.2, wp=0.3)
    inv(c, "ICK2", "ckb", "ckd", wn=0.3, wp=0.5)
    tgate(c, "T1", "d", "m1", "ckb", "ckd", wn=0.3, wp=0.3)
    inv(c, "IRB", "r", "rb", wn=0.2, wp=0.3)
    nand2(c, "NM", "m1", "rb", "m2", wn=0.4, wp=0.4)
    inv(c, "IFM", "m2", "m1f", wn=0.15, wp=0.15)
    tgate(c, "T2", "m1f", "m1", "ckd", "ckb", wn=0.15, wp=0.15)
    tgate(c, "T3", "m2", "s1", "ckd", "ckb", wn=0.3, wp=0.3)
    nor2(c, "NS", "s1", "r", "q", wn=0.4, wp=1.0)
    inv(c, "IFS", "q", "s1f", wn=0.15, wp=0.15)
    tgate(c, "T4", "s1f", "s1", "ckb", "ckd", wn=0.15, wp=0.15)
    inv(c, "IQB", "q", "qb", wn=0.3, wp=0.5)
    return c


def nand3(c: Cell, name, a, b, cc, y, wn=0.6, wp=0.5, vdd="vdd", vss="vss"):
    m1, m2 = f"{name}_m1", f"{name}_m2"
    c.add(Mos(f"{name}_NA", "n", y, a, m1, vss, wn), Mos(f"{name}_NB", "n", m1, b, m2, vss, wn),
          Mos(f"{name}_NC", "n", m2, cc, vss, vss, wn),
          Mos(f"{name}_PA", "p", y, a, vdd, vdd, wp), Mos(f"{name}_PB", "p", y, b, vdd, vdd, wp),
          Mos(f"{name}_PC", "p", y, cc, vdd, vdd, wp))


def nor3(c: Cell, name, a, b, cc, y, wn=0.3, wp=1.2, vdd="vdd", vss="vss"):
    m1, m2 = f"{name}_m1", f"{name}_m2"
    c.add(Mos(f"{name}_NA", "n", y, a, vss, vss, wn), Mos(f"{name}_NB", "n", y, b, vss, vss, wn),
          Mos(f"{name}_NC", "n", y, cc, vss, vss, wn),
          Mos(f"{name}_PA", "p", m1, a, vdd, vdd, wp), Mos(f"{name}_PB", "p", m2, b, m1, vdd, wp),
          Mos(f"{name}_PC", "p", y, cc, m2, vdd, wp))


def aoi22(c: Cell, name, a1, a2, b1, b2, y, wn=0.6, wp=1.2, vdd="vdd", vss="vss"):
    """y = NOT(a1 a2 + b1 b2): nMOS pairs in series (a1 at the output), pMOS pairs in parallel
    over each other (a-pair on the supply side)."""
    ma, mb, mp = f"{name}_ma", f"{name}_mb", f"{name}_mp"
    c.add(Mos(f"{name}_NA1", "n", y, a1, ma, vss, wn), Mos(f"{name}_NA2", "n", ma, a2, vss, vss, wn),
          Mos(f"{name}_NB1", "n", y, b1, mb, vss, wn), Mos(f"{name}_NB2", "n", mb, b2, vss, vss, wn),
          Mos(f"{name}_PA1", "p", mp, a1, vdd, vdd, wp), Mos(f"{name}_PA2", "p", mp, a2, vdd, vdd, wp),
          Mos(f"{name}_PB1", "p", y, b1, mp, vdd, wp), Mos(f"{name}_PB2", "p", y, b2, mp, vdd, wp))


def _pd():
    """Bang-bang phase detector on rising edges: a symmetric arbiter decides which of tap16
    and the target came first, and the fine pump acts for one fixed pulse (PLS, a reference
    half period from the sequencer) in the direction of that decision.
      arbiter  o16 = NAND3(l16, wrst_b, ot),  ot = NAND3(lt, wrst_b, o16)   (a mutex: the
               first request pulls its output low and holds the other high; wrst clears it)
      up = NOR(o16, pls_b): tap16 first, line too fast;  dn = NOR(ot, pls_b): target first
               (also when no tap16 edge comes in the window: line too slow)
    Why bang-bang: the static error of a loop with a linear (pulse-width) detector is half the
    difference of its up and dn paths, gates, wires, drivers and the pump's two branches
    included. Laid out, those paths came 100-300 ps apart (docs/dll.md). Here the lock point
    is the arbiter's balance point, two equal gates side by side, and what follows the
    decision (pulse, drivers, up/dn charge mismatch) sets only the step size of the dither
    around it. The decision is read 2 ns after the target edge (the pulse starts in the next
    reference high phase), so a near-tie resolves long before it is used.
    The requests are the two edges caught in set/reset latches (cleared by wrst), so a
    decision holds through the pump pulse.
    Coarse outputs (the large pump, acquisition from the cold start): a set/reset latch on
    tap16 delayed by T_C (two inverters, ~0.1 ns) against the target's latch, sent to the
    pump as two levels (csa: L16C set, csb: LT not set) that the pump combines into the
    coarse pulse: current for the part of a "line too fast" error beyond T_C (proportional:
    it brings the line within T_C in a few comparisons)
    One-sided on purpose: a cold start is always "line too fast", and with no coarse down a
    coarse step that overshoots (slow-cold, where the tuning curve steepens 30x towards the
    lock point) is taken back by the fine pump alone, so the coarse pump cannot limit-cycle.
    Inside T_C only the fine bang-bang pump acts."""
    c = cell("egret_dll_pd", [("tgt", "in"), ("tap16", "in"), ("wrst", "in"), ("pls_b", "in"),
                              ("up", "out"), ("dn", "out"), ("csa", "out"), ("csb", "out"),
                              ("vdd", "inout"), ("vss", "inout")],
             "egret_dll_pd: bang-bang phase detector (arbiter on rising edges, one fixed pump pulse per "
             "comparison). up: tap16 before the target; dn: target first, or no tap16 edge in the window.")
    inv(c, "IWB", "wrst", "wrst_b", wn=0.3, wp=0.6)
    # input buffers: the same cell on both sides (egret_t16buf). tap16 reaches this cell
    # already buffered: the tile places that buffer at the line's end, so the long run to
    # the detector hangs on the buffer, not on the last element (13 fF more on tap16 made
    # the last step 0.9 LSB long); the target passes its own copy here.
    c.add(Inst("XBT", "egret_t16buf", dict(a="tgt", y="tgt_d", vdd="vdd", vss="vss")))
    # edge latches: set by the rising edge, cleared by wrst, so the arbiter's requests stay
    # up until the window closes (the line's tap16 pulse and the target end 1-3 ns after
    # their edges, inside the pump pulse: a mutex on the raw edges handed the grant over
    # when the winner's request fell). The same gates on both sides.
    #   l16 = NOR(wrst, l16b), l16b = NOR(tap16, l16);   lt likewise on the target
    nor2(c, "NL1", "wrst", "l16b", "l16", wn=0.3, wp=0.6)
    nor2(c, "NL2", "tap16", "l16", "l16b", wn=0.3, wp=0.6)
    nor2(c, "NT1", "wrst", "ltb", "lt", wn=0.3, wp=0.6)
    nor2(c, "NT2", "tgt_d", "lt", "ltb", wn=0.3, wp=0.6)
    inv(c, "IDL", "l16", "l16_1", wn=0.3, wp=0.6)       # the same load on l16 as IDT on lt
    inv(c, "IDT", "lt", "lt_1", wn=0.3, wp=0.6)
    # arbiter: the request on the input next to the output (it comes last, the stack below
    # is already discharged), the other side's output at the bottom of the stack
    nand3(c, "NA16", "l16", "wrst_b", "ot", "o16", wn=ARB_WN, wp=ARB_WP)
    nand3(c, "NAT", "lt", "wrst_b", "o16", "ot", wn=ARB_WN, wp=ARB_WP)
    # decision read out during the pump pulse (pls_b low): both sides the same gate
    nor2(c, "NU", "o16", "pls_b", "up", wn=0.4, wp=1.2)
    nor2(c, "ND", "ot", "pls_b", "dn", wn=0.4, wp=1.2)
    # coarse: tap16 delayed by T_C into its own latch, against the target's latch (the
    # target side carries an equal inverter: the same load on the buffered tap16 and tgt_d)
    inv(c, "It16cA", "tap16", "t16c_a", wn=0.3, wp=0.6, l=T_C_L)
    inv(c, "ITDM", "tgt_d", "tgt_dm", wn=0.3, wp=0.6, l=T_C_L)
    inv(c, "It16cB", "t16c_a", "t16c", wn=0.3, wp=0.6, l=T_C_L)
    nor2(c, "NC1", "wrst", "l16cb", "l16c", wn=0.3, wp=0.6)
    nor2(c, "NC2", "t16c", "l16c", "l16cb", wn=0.3, wp=0.6)
    # coarse: two levels leave for the pump through equal buffer pairs, and the coarse pulse
    # is formed there, at the switch drivers' input (NAND2 of the two):
    #   csa = L16C set (tap16 + T_C) and the window open     csb = LT not set (target not yet)
    # Levels make one step per comparison and the pulse no longer crosses the DLL: a pulse
    # of error - T_C formed here and sent to the pump died on the way (laid out, the coarse
    # pump stopped 0.47 ns short of lock at slow-cold, pre-layout 0.13-0.22 ns). csa falls
    # with wrst one gate before csb rises (the latch clears behind NT1 and IDT), so the pump's
    # NAND2 gives no pulse while wrst clears the latches.
    nor2(c, "NCA", "l16cb", "wrst", "ca", wn=0.3, wp=0.6)        # ca = l16c and not wrst
    inv(c, "ICA1", "ca", "ca_1", wn=OUT_BUF[0][0], wp=OUT_BUF[0][1])
    inv(c, "ICA2", "ca_1", "csa", wn=OUT_BUF[1][0], wp=OUT_BUF[1][1])
    inv(c, "ICB1", "lt_1", "cb_1", wn=OUT_BUF[0][0], wp=OUT_BUF[0][1])
    inv(c, "ICB2", "cb_1", "csb", wn=OUT_BUF[1][0], wp=OUT_BUF[1][1])
    # the same load on l16_1 as ICB1 on lt_1 (l16 and lt, the arbiter's requests, see their
    # inverters' outputs through the Miller capacitance)
    inv(c, "ICBD", "l16_1", "cbd", wn=OUT_BUF[0][0], wp=OUT_BUF[0][1])
    return c


ROUTE_DUMMY = (0.5, 0.42)  # um (w, l) of each device of the replica out's route-load pair (egret_dll)
ARB_WN, ARB_WP = 0.6, 0.6   # um, arbiter NAND3s (three nMOS in series: 0.6 um each)
IN_WN, IN_WP = 0.3, 0.75    # um, the end-of-line buffer's input inverter (threshold near VDD/2)
BUF_WN, BUF_WP = 1.5, 3.75  # um, its output inverter: drives the tile's ~100 um run to the detector


def _t16buf():
    """End-of-line buffer: two inverters. The first (0.3/0.75 um, threshold near VDD/2) is
    the only load it puts on the line's last tap, the second drives the wire to the DLL's
    detector. One cell for both detector inputs: the tile puts it at the line's end on
    tap16, the detector passes its target through its own copy (XBT in egret_dll_pd).
    Why an inverter first: a gate with a skewed threshold (the NOR2 latch: low) delays a
    slow edge more than a fast one, so the two inputs' different loads became an offset
    (8 ps at fast-hot, tap16 3 fF more loaded than the target)."""
    c = cell("egret_t16buf", [("a", "in"), ("y", "out"), ("vdd", "inout"), ("vss", "inout")],
             "egret_t16buf: end-of-line buffer of the line's tap16 for the DLL (and the DLL's own copy on its target)")
    inv(c, "IA", "a", "ab", wn=IN_WN, wp=IN_WP)
    inv(c, "IB", "ab", "y", wn=BUF_WN, wp=BUF_WP)
    return c
OUT_BUF = ((0.6, 1.2), (2.0, 4.0))   # um (wn, wp): output buffer pairs of the sequencer's launch /
                                     # target and of the detector (fanout ~3, ~1.5 kohm pull-up)
T_C_L = 0.13     # um, length of the coarse-window delay inverters: switch A must turn on after B has
                 # turned off at zero error, gate edges of the coarse switches included




def _seq():
    """Sequencer: reference division, launch and target gating, comparison window, and the
    calibrate burst.
      q1, q2  2-bit Johnson counter on reference FALLING edges (q1 <- not q2, q2 <- q1):
              states 00 -> 10 -> 11 -> 01, 4 ns each, so one comparison every 16 ns
      lin     = ref AND s0 (s0 = q1 AND q2): the line input is high for the reference half period that
              starts with the rising edge inside state 11 (s0), once per 16 ns; the falling
              edge has 14 ns to clear the line at every corner (the line's pulse grows by up to
              ~5 ns over 16 elements: the falling delay is the slower one)
              while idle (hold): lin = start, through the same last gates (AOI22 + NOR2), so
              the line is the TDC's delay line; start must stay low while calibrating
      st      = s0 sampled on the reference rising edge (high 0..4 ns after a launch)
      tgt_pre = ref_b AND st: rises on the reference falling edge 2.0 ns after the launch
      wrst    = NOT (q2 AND run): detector cleared 6..14 ns after the launch (window -2..6 ns)
      pls_b   = NOT (ref AND q2 AND NOT q1): the fine pump's pulse, the reference high phase of
              state 01 (4..6 ns after the launch, 2 ns after the target); the states change on
              falling reference edges, while ref is low, so the pulse has no glitch, and it
              ends on a falling edge before wrst (a flip-flop later) clears the arbiter
      run     set/reset latch: set by cal (a pulse from the system), reset by the burst timer
      timer   a pMOS of the pump's bias mirror charges C_T from 0 while running; the
              inverter pair trips at ~VDD/2 (t_burst ~ C_T VDD/2 / I_T) and ends the burst;
              C_T is discharged by `tclr`, `done` through two inverters, not by `idle`: the
              timer's end signal `tend` can fall only after `done` has risen and passed two
              more gates, so the latch's reset input is never released before the latch has
              ended the burst (with `idle` clearing the timer, tend fell ~1.2 ns after done
              rose at typical: a race that a coarse time step resolved as two extra bursts)
    The hold switch closes only after a delayed copy of run agrees (sw_on = run AND run_d) and
    the middle-node keeper is on only when both are low (keep = NOR(run, run_d)): never both."""
    pins = [("ref", "in"), ("cal", "in"), ("start", "in"), ("vbp", "in"), ("lin", "out"), ("tgt_pre", "out"), ("wrst", "out"),
            ("pls_b", "out"), ("run", "out"), ("sw_on", "out"), ("sw_onb", "out"), ("keep", "out"), ("keepb", "out"),
            ("done", "out"), ("vdd", "inout"), ("vss", "inout")]
    c = cell("egret_dll_seq", pins,
             "egret_dll_seq: reference divider (launch every 16 ns), launch/target gating, window reset, fine pump pulse, "
             "calibrate burst timer and hold sequencing (non-overlapping hold switch / keeper controls)")
    inv(c, "IR", "ref", "ref_b", wn=0.3, wp=0.6)
    c.add(Inst("XF1", "egret_dll_dffr", dict(d="q2b", ck="ref_b", r="idle", q="q1", qb="q1b", vdd="vdd", vss="vss")),
          Inst("XF2", "egret_dll_dffr", dict(d="q1", ck="ref_b", r="idle", q="q2", qb="q2b", vdd="vdd", vss="vss")),
          Inst("XFT", "egret_dll_dffr", dict(d="s0", ck="ref", r="idle", q="st", qb="stb", vdd="vdd", vss="vss")))
    nand2(c, "NS0", "q1", "q2", "s0b", wn=0.3, wp=0.3)
    inv(c, "IS0", "s0b", "s0", wn=0.3, wp=0.6)
    # launch and target through the same gate and the same edge (NOR2, output rising on a
    # falling input), each NOR driven by an equal inverter of a phase splitter:
    #   ref -> 2 buffer inverters -> refi;  refi -> INV -> INV -> rp (in phase, falls at ref fall)
    #                                       refi -> TG (always on) -> INV -> rn (falls at ref rise)
    # The always-on transmission gate stands in for the first inverter of the in-phase branch,
    # so both edges pass two stages of about equal delay (a single-ended reference edge pair
    # otherwise needs one inversion more on one side).
    inv(c, "IB1", "ref", "ref_i1", wn=0.3, wp=0.6)
    inv(c, "IB2", "ref_i1", "refi", wn=0.6, wp=1.2)
    inv(c, "IS1", "refi", "rp_1", wn=SPL_WN, wp=SPL_WP)
    tgate(c, "TS1", "refi", "rn_1", "vdd", "vss", wn=SPL_TG, wp=SPL_TG)
    # last stage of each branch: AOI22, the same gate on both sides so the two edges stay
    # matched; its second leg passes the system's start edge to the line while idle (hold:
    # the line works as the TDC's delay line) and is tied off on the target side
    aoi22(c, "AS3", "rn_1", "run", "start", "idle", "rn", wn=0.8, wp=1.6)
    aoi22(c, "AS2", "rp_1", "run", "vss", "idle", "rp", wn=0.8, wp=1.6)
    # s0b gated by run: while idle the launch NOR passes start (lin = start)
    nor2(c, "NG0", "s0", "idle", "s0g", wn=0.3, wp=0.6)
    nor2(c, "NL", "rn", "s0g", "lin_0", wn=0.3, wp=NOR_WP)
    nor2(c, "NT", "rp", "stb", "tgt_0", wn=0.3, wp=NOR_WP)
    # both leave the sequencer through equal buffer pairs (the NOR2's series pMOS is ~10 kohm
    # rising): the launch and target wires differ by ~13 fF in layout (the target came
    # 180-250 ps late after extraction, unbuffered); behind the buffer's pull-up the same
    # difference costs ~10 ps
    for name, a, y in (("IBL", "lin_0", "lin"), ("IBT", "tgt_0", "tgt_pre")):
        inv(c, f"{name}1", a, f"{y}_1", wn=OUT_BUF[0][0], wp=OUT_BUF[0][1])
        inv(c, f"{name}2", f"{y}_1", y, wn=OUT_BUF[1][0], wp=OUT_BUF[1][1])
    # window reset
    nand2(c, "NW", "q2", "run", "wrst", wn=0.3, wp=0.3)
    # fine pump pulse (active low): the pulse's length is the reference's half period at
    # every corner, so the fine step is I_fine x 2 ns
    nand3(c, "NPL", "ref", "q2", "q1b", "pls_b", wn=0.6, wp=0.6)
    # run latch (NOR set/reset): run = NOR(tend, done), done = NOR(cal, run)
    nor2(c, "NR1", "tend", "done", "run", wn=0.3, wp=0.6)
    nor2(c, "NR2", "cal", "run", "done", wn=0.3, wp=0.6)
    inv(c, "IRUN", "run", "idle", wn=0.3, wp=0.6)
    # burst timer
    c.add(Mos("MTI", "p", "vt", "vbp", "vdd", "vdd", T_W, T_L),
          Mos("MTR", "n", "vt", "tclr", "vss", "vss", 0.3, 0.13),
          Cmim("CT", "vt", "vss", T_CW, T_CW))
    inv(c, "ITC1", "done", "done_b", wn=0.15, wp=0.15, l=0.5)
    inv(c, "ITC2", "done_b", "tclr", wn=0.15, wp=0.15, l=0.5)
    inv(c, "IT1", "vt", "vt_b", wn=0.15, wp=0.15, l=1.0)
    inv(c, "IT2", "vt_b", "tend", wn=0.3, wp=0.6)
    # delayed run and the non-overlapping hold switch / keeper controls
    inv(c, "ID0", "run", "rd0", wn=0.15, wp=0.15, l=1.0)
    inv(c, "ID1", "rd0", "rd1", wn=0.15, wp=0.15, l=1.0)
    nand2(c, "NSW", "run", "rd1", "sw_onb", wn=0.3, wp=0.3)
    inv(c, "ISW", "sw_onb", "sw_on", wn=0.3, wp=0.6)
    nor2(c, "NK", "run", "rd1", "keep", wn=0.3, wp=0.6)
    inv(c, "IK", "keep", "keepb", wn=0.3, wp=0.6)
    return c


SPL_WN, SPL_WP = 0.4, 0.8           # um, phase splitter: first inverter of the in-phase branch
SPL_TG = 0.8                        # um, phase splitter: the always-on TG of the other branch
NOR_WP = 1.6                        # um, launch and target NOR2 (series pMOS)
T_W, T_L = 1.0, 6.0                 # um, burst-timer current source (a mirror of the pump bias)
T_CW = 36.0                         # um, burst-timer cap_cmim side (~2 pF)


CP_FINE_W = 0.3    # fine pump: one source of 0.3 unit (~20 uA at typical), on for the 2 ns
                   # pulse in the decision's direction: 40 fC, 0.8 mV on 51 pF, a step of the
                   # 16-element delay of ~8 ps at typical (slope 10.5 ps/mV), ~16 ps at
                   # slow-cold (30 ps/mV, 0.66 x current), ~4 ps at fast-hot: the dither stays
                   # inside the +-31 ps window and the fine pump walks the last T_C in < 40
                   # comparisons (0.6 us) at fast-hot
CP_MED_CAP = (10.0, 2.0, 3)  # um (w, l, m): medium pump (up only, gear shift), a switched capacitor:
                       # an nMOS gate of 60 um^2 (~0.7 pF in inversion) held at vdd between pulses
                       # and dumped onto vcp for the 2 ns pulse of every "too fast" decision until
                       # the first "too slow" one of the burst. Its step, ~C (vdd - vcp) / C_hold,
                       # is largest where acquisition is slowest (slow-cold, vcp ~0.3 V far from
                       # lock, the tuning curve flat: ~6.5 mV) and smallest near the fast corners'
                       # lock (fast-hot ~1 V: ~4 mV, ~30 ps); it overshoots the lock point by at
                       # most one step, which the fine pump takes back. A charge, not a current
                       # for a time: it does not depend on the pulse's width at the switch (the
                       # gate-switched current source it replaces gave 100 fC at slow-cold
                       # pre-layout, and laid out walked ~1.3 ps per comparison there)
CP_MED_PRE = 2.0   # um, the medium capacitor's precharge pMOS (~6 ns to vdd at slow-cold, 14 ns between pulses)
CP_MED_TG = 8.0    # um, the dump transmission gate (each device)
CP_COARSE = 60     # coarse pump units (switches A and B, acquisition): ~3.5 mA at typical
CP_BIAS = 8        # units in the bias branches (8 x the unit current, ~0.5 mA: the bias with its
                   # decoupling settles in ~20 ns after en)
CP_LN = 1.0        # um, nMOS source length
CP_LP = 0.5        # um, pMOS source length
CP_WN, CP_WP = 8.0, 16.0      # um, source unit widths (~67 uA per unit at typical)
CP_WN_SW, CP_WP_SW = 2.0, 4.0  # um, switch width per unit: < 0.1 V drop, so the pump keeps its
                               # current up to vcp = 1.1 V at ff 1.32 V (fast-hot lock ~1.07 V)
CP_RB = (2.0, 8.0)             # um (w, l), bias rppd
CP_CDEC = (50.0, 5.0, 5)       # um (w, l, m): MOS decoupling on vbp and vbn, ~10 pF each: holds
                               # the bias against the kick of the source nodes when the switches
                               # close (without it the pumped charge was 1/3 short)
# switch-driver inverters (wn, wp) in um: fine switches 1.2 um (p) / 0.6 um (n) of gate (the
# 2 ns pulse needs no taper), coarse 360 / 180 um
CP_DRV_UP = {"F": [(0.4, 0.8)]}
CP_DRV_DN = {"F": [(0.3, 0.6), (0.4, 0.8)]}
CP_DRV_C = [(4.0, 8.0), (24.0, 48.0)]   # the coarse switch's gate driver, from the NAND2 of csa, csb


def _cp():
    """Charge pump, switches on the supply side of the current sources (the sources' drains
    stay on the output, so no charge is shared into vcp when a switch closes).
      bias (only while en): rppd from vdd to the nMOS diode MBN (CP_BIAS units) -> vbn;
      MBN2 (CP_BIAS units) into the pMOS diode MBP (CP_BIAS units) -> vbp; each diode has an
      always-on replica of its branch's switch in series, so the mirrors see the same source
      voltages as the output units.
      fine   up  : MPSWF (gate up_drv, low = on) -> MPSRCF (CP_FINE_W of a pMOS unit, gate vbp) -> vcp
             dn  : MNSRCF (CP_FINE_W of an nMOS unit, gate vbn) -> MNSWF (gate dn_drv) -> vss
             (bang-bang: one of the two for the sequencer's 2 ns pulse per comparison)
      medium up  : a switched capacitor MCMS (precharged to vdd by MPPC) dumped onto vcp by the
             TG TMD for an up pulse, only until the first dn of the burst: the gear latch fm
             (set by dn, cleared while en is low) then holds it off
      coarse (up only, CP_COARSE units): MPSWC (gate swc, low while csa and csb are both
             high: tap16 + T_C to the target) -> MPSRCC -> vcp
    When disabled vbn is pulled to vss and vbp to vdd (sources off)."""
    c = cell("egret_dll_cp", [("up", "in"), ("dn", "in"), ("csa", "in"), ("csb", "in"), ("en", "in"),
                              ("vcp", "out"), ("vbp", "out"), ("vdd", "inout"), ("vss", "inout")],
             "egret_dll_cp: fine + coarse charge pump, source-side switches, rppd-referenced bias enabled by en")
    inv(c, "IEN", "en", "enb", wn=0.3, wp=0.6)
    # switch drivers from the detector's outputs to the switch gates: fine up -> 1 inverter ->
    # up_drvf (low = pMOS switch on), dn -> 2 inverters -> dn_drvf; each coarse control (active
    # low) -> 2 tapered inverters -> its switch's gate
    for sfx, up, dn in (("F", "up", "dn"),):
        lo = sfx.lower()
        stages = len(CP_DRV_UP[sfx])
        chain_up = [up] + [f"up_{k}{lo}" for k in range(1, stages)] + [f"up_drv{lo}"]
        for k, (wn, wp) in enumerate(CP_DRV_UP[sfx]):
            inv(c, f"IU{k + 1}{sfx}", chain_up[k], chain_up[k + 1], wn=wn, wp=wp)
        if dn is None:
            continue
        chain_dn = [dn, f"dn_1{lo}", f"dn_drv{lo}"]
        for k, (wn, wp) in enumerate(CP_DRV_DN[sfx]):
            inv(c, f"ID{k + 1}{sfx}", chain_dn[k], chain_dn[k + 1], wn=wn, wp=wp)
    # the coarse pulse, formed here from the detector's two levels (active low), then two
    # tapered inverters to the switch's gate
    nand2(c, "NCP", "csa", "csb", "up_c_b", wn=2.0, wp=2.0)
    chain = ["up_c_b", "up_1c", "swc"]
    for k, (wn, wp) in enumerate(CP_DRV_C):
        inv(c, f"IU{k + 1}C", chain[k], chain[k + 1], wn=wn, wp=wp)
    # gear latch: fm = NOR(enb, fmb), fmb = NOR(dn, fm); the medium pump's switch is on for
    # an up pulse while fmb is high (no dn yet in this burst)
    nor2(c, "NG1", "enb", "fmb", "fm", wn=0.3, wp=0.6)
    nor2(c, "NG2", "dn", "fm", "fmb", wn=0.3, wp=0.6)
    nand2(c, "NMD", "up", "fmb", "up_drvm", wn=1.0, wp=2.0)
    inv(c, "IMD", "up_drvm", "med_on", wn=1.0, wp=2.0)
    # medium step: cms held at vdd by MPPC while med_on is low, dumped onto vcp through TMD
    # while med_on is high (an up pulse before the first dn); MCMS is the capacitor
    tgate(c, "TMD", "cms", "vcp", "med_on", "up_drvm", wn=CP_MED_TG, wp=CP_MED_TG)
    c.add(Mos("MPPC", "p", "cms", "med_on", "vdd", "vdd", CP_MED_PRE, 0.13),
          Mos("MCMS", "n", "vss", "cms", "vss", "vss", *CP_MED_CAP))
    nb = CP_BIAS
    c.add(Mos("MPEN", "p", "ra", "enb", "vdd", "vdd", 2.0, 0.13),
          Rppd("RB", "ra", "vbn", *CP_RB),
          Mos("MBN", "n", "vbn", "vbn", "sbn", "vss", CP_WN, CP_LN, nb),
          Mos("MBNSW", "n", "sbn", "en", "vss", "vss", CP_WN_SW, 0.13, nb),
          Mos("MBNOFF", "n", "vbn", "enb", "vss", "vss", 0.3, 0.13),
          Mos("MBN2", "n", "vbp", "vbn", "sbn2", "vss", CP_WN, CP_LN, nb),
          Mos("MBN2SW", "n", "sbn2", "en", "vss", "vss", CP_WN_SW, 0.13, nb),
          Mos("MBP", "p", "vbp", "vbp", "sbp", "vdd", CP_WP, CP_LP, nb),
          Mos("MBPSW", "p", "sbp", "vss", "vdd", "vdd", CP_WP_SW, 0.13, nb),
          Mos("MBPOFF", "p", "vbp", "en", "vdd", "vdd", 0.3, 0.13),
          Mos("MCBN", "n", "vss", "vbn", "vss", "vss", *CP_CDEC),
          Mos("MCBP", "p", "vdd", "vbp", "vdd", "vdd", *CP_CDEC))
    f = CP_FINE_W
    c.add(Mos("MPSWF", "p", "nuf", "up_drvf", "vdd", "vdd", f * CP_WP_SW, 0.13),
          Mos("MPSRCF", "p", "vcp", "vbp", "nuf", "vdd", f * CP_WP, CP_LP),
          # one switch that moves only while the coarse pump acts: two stacked switches
          # driven by the levels (one on at tap16 + T_C, one off at the target) kicked the
          # source node in every comparison (Cgd x 1.2 V, ~0.1 pC), and the source passed
          # it on into vcp near lock
          Mos("MPSWC", "p", "nuc", "swc", "vdd", "vdd", CP_WP_SW, 0.13, CP_COARSE),
          Mos("MPSRCC", "p", "vcp", "vbp", "nuc", "vdd", CP_WP, CP_LP, CP_COARSE))
    c.add(Mos("MNSRCF", "n", "vcp", "vbn", "ndf", "vss", f * CP_WN, CP_LN),
          Mos("MNSWF", "n", "ndf", "dn_drvf", "vss", "vss", f * CP_WN_SW, 0.13))
    return c


def _hold():
    """Hold switch and middle-node keeper (a T-switch whose middle node is the pump output).
      SW: transmission gate vcp <-> vctrl, closed while calibrating (sw_on).
      keeper (hold only): vcp is tied through KSW to a mid-rail node made by a stack of
      long-channel diode-connected devices (2 pMOS over 2 nMOS, sub-threshold, nA), so during
      hold both devices of SW see a strongly negative V_GS whatever the held voltage is, and
      the pump's off-state leakage cannot drag vcp to a rail."""
    c = cell("egret_dll_hold", [("vcp", "inout"), ("vctrl", "inout"), ("sw_on", "in"), ("sw_onb", "in"),
                                ("keep", "in"), ("keepb", "in"), ("vdd", "inout"), ("vss", "inout")],
             "egret_dll_hold: hold transmission gate vcp-vctrl and the mid-rail keeper of vcp during hold")
    tgate(c, "SW", "vcp", "vctrl", "sw_on", "sw_onb", wn=SW_W, wp=SW_W, l=0.13)
    c.add(Mos("KP1", "p", "k1", "k1", "vdd", "vdd", 0.15, KL),
          Mos("KP2", "p", "vmid", "vmid", "k1", "vdd", 0.15, KL),
          Mos("KN2", "n", "vmid", "vmid", "k2", "vss", 0.15, KL),
          Mos("KN1", "n", "k2", "k2", "vss", "vss", 0.15, KL))
    tgate(c, "KSW", "vmid", "vcp", "keep", "keepb", wn=0.3, wp=0.3)
    return c


SW_W = 40.0      # um, hold switch devices: ~60 ohm, so vcp stays within the pump's compliance at I_cp
KL = 4.0         # um, keeper device length


def _replica():
    """The target's replica of the line's input end: R0 (as D0, driven by tgt_pre) loaded by
    R1 (as E1) and one tap buffer (as tap0's): out = R0's edge through the same buffer, what
    the multiplexer sees of tap0. Laid out by the line's own generator (layout.line16.replica)."""
    c = cell("egret_replica", [("in", "in"), ("vctrl", "in"), ("out", "out"), ("vdd", "inout"), ("vss", "inout")],
             "egret_replica: the DLL's target path, a copy of the line's input end (two elements, one tap buffer)")
    s = dict(vctrl="vctrl", vdd="vdd", vss="vss")
    c.add(Inst("XR0", "egret_element", dict(**{"in": "in"}, out="n0", **s)),
          Inst("XR1", "egret_element", dict(**{"in": "n0"}, out="n1", **s)),
          Inst("XTB0", "egret_tapbuf", dict(a="n0", y="out", vdd="vdd", vss="vss")))
    return c


def _top():
    """The DLL: sequencer, phase detector, charge pump, hold switch + keeper, the cap_cmim hold
    capacitor on vctrl, and the target path's replica of the line's input end.
    Target path: tgt_pre -> XREP (egret_replica: R0 at vctrl like the line's dummy D0, loaded
    like every node of the line by the next element R1 and a tap buffer, laid out by the
    line's generator) -> tgt (the buffered edge, like the multiplexer's tap0; one NAND2 input
    as the multiplexer's) -> the detector's input buffer, so the target edge carries the
    delay of the launch edge's way to the multiplexer's tap0. tap16 comes the same way: the
    line's tap buffer, then the tile's end-of-line buffer (a copy of the detector's XBT)."""
    c = cell("egret_dll", [("ref", "in"), ("cal", "in"), ("start", "in"), ("tap16", "in"), ("lin", "out"),
                           ("done", "out"), ("vctrl", "inout"), ("vdd", "inout"), ("vss", "inout")],
             "egret_dll: single-edge DLL of the 16-tap line (calibrate burst, then hold on cap_cmim)")
    s = dict(vdd="vdd", vss="vss")
    c.add(Inst("XSEQ", "egret_dll_seq", dict(ref="ref", cal="cal", start="start", vbp="vbp", lin="lin", tgt_pre="tgt_pre", wrst="wrst",
                                              pls_b="pls_b", run="run", sw_on="sw_on", sw_onb="sw_onb", keep="keep",
                                              keepb="keepb", done="done", **s)),
          # the replica's control from vcp, the pump's side of the hold switch: equal to vctrl
          # while calibrating, and in hold its two control gates' leakage goes to the keeper,
          # not onto the hold capacitor (their gate current is what drifts the held voltage)
          Inst("XREP", "egret_replica", dict(**{"in": "tgt_pre"}, out="tgt", vctrl="vcp", **s)),
          # the load of a buffered tap in the tile besides its route: one NAND2 input of the
          # tap multiplexer (0.42/0.42 um)
          Mos("MRLN", "n", "vss", "tgt", "vss", "vss", 0.42, 0.13),
          Mos("MRLP", "p", "vdd", "tgt", "vdd", "vdd", 0.42, 0.13),
          # ... and the rest of a tap's route in the tile: tap0's route to the multiplexer is
          # ~13 fF (docs/pex.md), the replica's out ~6 fF in the DLL; a gate pair makes up the
          # difference (without it the target came 12 / 21 / 31 ps early at fast-hot /
          # typical / slow-cold after extraction)
          Mos("MRW_N", "n", "vss", "tgt", "vss", "vss", *ROUTE_DUMMY),
          Mos("MRW_P", "p", "vdd", "tgt", "vdd", "vdd", *ROUTE_DUMMY),
          Inst("XPD", "egret_dll_pd", dict(tgt="tgt", tap16="tap16", wrst="wrst", pls_b="pls_b", up="up", dn="dn", csa="csa", csb="csb",
                                           **s)),
          Inst("XCP", "egret_dll_cp", dict(up="up", dn="dn", csa="csa", csb="csb", en="run", vcp="vcp",
                                           vbp="vbp", **s)),
          Inst("XHOLD", "egret_dll_hold", dict(vcp="vcp", vctrl="vctrl", sw_on="sw_on", sw_onb="sw_onb",
                                                keep="keep", keepb="keepb", **s)),
          Cmim("CHOLD", "vctrl", "vss", C_HOLD_W, C_HOLD_W, C_HOLD_M))
    return c


C_HOLD_W = 71.0   # um, one cap_cmim unit (MIM.g: at most 5625 um^2 per device)
C_HOLD_M = 8      # units: ~59 pF (droop 0.56 LSB at fast-hot with 7 units of 70 um: the lock there sits
                  # on a 8 ps/mV slope since the tap buffers; 71 um keeps the tile 297.5 um wide)


def _tb():
    """One testbench for every DLL bench (egret_taps.benches.dll_lock / dll_droop / dll_burst):
    the DLL closing the loop around egret_line16, each tap loaded as in the tile (next element
    inside the line, one NAND2 input of the tap multiplexer, cwire of wiring). Ideal sources
    only here: supply (with ammeters VQLINE, VQDLL), reference clock, calibrate pulse, start
    pulses, and the event clock (no load: it only bounds the simulator's step).
    Every timing is a parameter so that one deck template serves lock, droop and power."""
    c = cell("egret_dll_tb", [],
             "egret_dll_tb: DLL + 16-tap line bench. Parameters: vdd; ref pulse tref0 tper tedge nref "
             "(pulses, 0: without end); cal pulse tcal tcalw; start pulses tst0 tsthi tstper; event clock "
             "tevt nevt; cwire. The bench modules add the corner .lib lines, .ic of the hold node and the "
             ".control section.")
    taps = [f"tap{k}" for k in range(17)]
    c.add(Vsrc("VDD", "vdd", "GND", "{vdd}"),
          Vsrc("VQLINE", "vdd", "vdd_line", "0"),
          Vsrc("VQDLL", "vdd", "vdd_dll", "0"),
          Vsrc("VREF", "ref", "GND", "pulse(0 {vdd} {tref0} {tedge} {tedge} {tper/2-tedge} {tper} {nref})"),
          Vsrc("VCAL", "cal", "GND", "pulse(0 {vdd} {tcal} {tedge} {tedge} {tcalw} 1)"),
          Vsrc("VSTART", "start", "GND", "pulse(0 {vdd} {tst0} {tedge} {tedge} {tsthi} {tstper})"),
          # the event clock: drives nothing; its corners are simulator breakpoints every tevt/4
          # for nevt periods, a bound on the time step over a window where the circuit itself
          # sets none (the burst timer's slow ramp: a 1 us step there jumped over the end of the
          # burst, see benches/dll_burst.py)
          Vsrc("VEVT", "evt", "GND", "pulse(0 1 0 {tevt/4} {tevt/4} {tevt/4} {tevt} {nevt})"),
          Inst("XLINE", "egret_line16", dict(**{"in": "lin"}, vctrl="vctrl", vdd="vdd_line", vss="GND",
                                            **{t: t for t in taps})),
          # the tile's end-of-line buffer (egret_t16buf at the line's end) feeds the DLL
          Inst("XB16", "egret_t16buf", dict(a="tap16", y="t16b", vdd="vdd_dll", vss="GND")),
          Inst("XDLL", "egret_dll", dict(ref="ref", cal="cal", start="start", tap16="t16b", lin="lin",
                                         done="done", vctrl="vctrl", vdd="vdd_dll", vss="GND")))
    for k, t in enumerate(taps):
        c.add(Inst(f"XLD{k}", "egret_tm_nand2", dict(a=t, b="GND", y=f"nld{k}", vdd="vdd_line", vss="GND")),
              Cap(f"CW{k}", t, "GND", "{cwire}"))
    return c


def build():
    CELLS.clear()
    _dffr(); _t16buf(); _replica(); _pd(); _seq(); _cp(); _hold(); _top(); _tb()
    return CELLS


build()

if __name__ == "__main__":
    for p in write_all():
        print(p.relative_to(pdk.REPO))
