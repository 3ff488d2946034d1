"""Energy per edge, computed a second way (pure post-processing; the deck lines come from
egret_taps/benches/element_energy.py).

The bench (element_energy) integrates the DUT's supply charge in one window per edge:
E_edge = VDD x (Q(VQDD) + Q(VQCTL)). Two independent computations are held against it:

1. Charge model. The DUT draws, over one edge, the charge that its capacitances take on the
   nets it keeps high, plus the charge that runs straight through from those nets to the
   nets it pulls low (the short-circuit, or crowbar, charge):

       Q_edge = sum over terminals t on the billed nets B of  dQ_t   +   Q_sc

   B = the DUT's supply nets (vdd_dut, vctrl_dut: both ammeters count) and every net of the
   DUT (its internal nodes and its output) that is high at the end of the edge (its charge
   came from, or went back to, the DUT's supply through its pull-up). A net that ends low is
   discharged to ground: its charge is not the supply's. This is exact by Kirchhoff's current
   law on the set B (the sources' current into B = the charge change of every terminal in B
   + the channel current from B to nets outside it); the gate and junction currents between
   B and the nets outside it (pA to nA: under 0.01 fC in a 2.5 ns window) are left out.

   dQ_t is the model part: the linear charge change of terminal t from the operating point's
   small-signal capacitances (ngspice `op`, the PSP devices' cdd..cbb, cgsol, cgdol, cjs, cjd
   and every capacitor of the netlist: the 5 fF load, the wiring C after extraction), taken as
   the mean of the two static states around the edge (input low, input high):
       dQ_t = sum over u != t of  C_tu (dV_t - dV_u)
   with dV each node's swing between the two states. A coupling capacitance between two
   nodes that swing in opposite directions counts with the full relative swing (Miller);
   the next element's input (its gate capacitances to its own nodes) is part of the sum.

   Q_sc is measured separately in the same transient: the channel current (PSP's `ids`,
   saved per device) of every DUT transistor with one channel terminal in B and the other
   outside it, integrated over the edge's window. It is small where the edges are fast
   (-0.07..+0.26 fC against 5-12 fC of C dV at typical) and grows where the output rises
   slowly against its pull-down (2.0 fC at fast_hot, Vctrl = VDD; 2.5 fC extracted); it is
   the part a capacitance model cannot give.

   OSDI PSP reports its operating point in the device's internal orientation: the channel
   terminal at the higher potential is the drain of an nmos (for a pmos the lower one), so
   cgd/cgs, cgdol/cgsol, cjd/cjs and ids are swapped back to the netlist's terminals where
   the device conducts the other way (measured: an nmos with d and s exchanged reports the
   same cgs, and its cjd is the area of its netlist source).

2. Period sum. The rising and falling windows tile the input period (each window stops 1 ps
   before the next, where the DUT is static: leakage x 2 ps < 1e-21 C). The supply current
   (i(vqdd) + i(vqctl)) saved with wrdata and integrated in Python over the whole period
   must equal the sum of the two windowed `.meas integ` results.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import pdk, wave

# the kit's transistors and their polarity; each is a subcircuit of the kit's model library
# holding one PSP device named N<model>, which ngspice calls n.<path>.n<model>
KIT_MOS = {pdk.NMOS: 1, pdk.PMOS: -1}
DUT = "xdut"                     # the instance whose edge energy the bench measures
# PSP's intrinsic capacitances, internal orientation d g s b: C_xy = -dQx/dVy (x != y)
TERMS = ("d", "g", "s", "b")
INTRINSIC = tuple(f"c{x}{y}" for x in TERMS for y in TERMS if x != y)
# two-terminal capacitances PSP reports beside them: overlap gate-source / gate-drain,
# source / drain junction (to bulk)
EXTRINSIC = {"cgsol": ("g", "s"), "cgdol": ("g", "d"), "cjs": ("s", "b"), "cjd": ("d", "b")}
OP_PARAMS = INTRINSIC + tuple(EXTRINSIC)
GROUND = "0"


class EnergyModelError(RuntimeError):
    """A netlist or saved result the second method cannot read (never read as zero)."""


# ---------------------------------------------------------------------------
# The bench netlist, flattened one level (egret_element instances) and read for the model
# ---------------------------------------------------------------------------
_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3, "g": 1e9, "t": 1e12}


def number(token: str, params: dict[str, float]) -> float:
    """A SPICE value: 5e-15, 3.6f, 1meg, or {name} of a .param."""
    tok = token.strip()
    m = re.fullmatch(r"\{\s*([A-Za-z_]\w*)\s*\}", tok)
    if m:
        key = m.group(1).lower()
        if key not in params:
            raise EnergyModelError(f"value {token!r}: no .param {key}")
        return params[key]
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", tok)
    if not m:
        raise EnergyModelError(f"value {token!r} is no number")
    v, suf = float(m.group(1)), m.group(2).lower()
    if suf.startswith("meg"):
        return v * 1e6
    return v * _SI.get(suf[:1], 1.0) if suf else v


@dataclass
class Mos:
    name: str                    # ngspice's name of the OSDI device: n.xdut.xminv_n.nsg13_lv_nmos
    polarity: int                # +1 nmos, -1 pmos
    d: str
    g: str
    s: str
    b: str

    def node(self, term: str) -> str:
        return getattr(self, term)


@dataclass
class Topology:
    mos: list[Mos]
    caps: list[tuple[str, str, float]]
    groups: dict[str, str]                     # node -> its net (resistor-joined nodes share one)
    dut_nets: set[str]                         # nets the DUT powers (supplies, internal nodes, output)
    supply_nets: set[str]                      # the measured supplies' nets (always billed)
    dut_mos: list[Mos] = field(default_factory=list)

    def net(self, node: str) -> str:
        return self.groups.get(node, node)

    @property
    def model_mos(self) -> list[Mos]:
        """Every transistor with a terminal on a net the DUT powers (the DUT's own and the
        next element's input devices)."""
        return [m for m in self.mos if any(self.net(m.node(t)) in self.dut_nets for t in TERMS)]

    @property
    def model_caps(self) -> list[tuple[str, str, float]]:
        return [c for c in self.caps if self.net(c[0]) in self.dut_nets or self.net(c[1]) in self.dut_nets]

    def nodes(self) -> list[str]:
        """Every node the model needs the voltage of (ground excluded), sorted."""
        out = {m.node(t) for m in self.model_mos for t in TERMS} | {n for c in self.model_caps for n in c[:2]}
        out |= {m.node(t) for m in self.dut_mos for t in ("d", "s")}
        return sorted(out - {GROUND})


def _lines(text: str) -> list[str]:
    """The netlist's lines before .control, '+' continuations joined, comments dropped."""
    out: list[str] = []
    for raw in text.split("\n.control", 1)[0].splitlines():
        ln = raw.strip()
        if not ln or ln.startswith("*"):
            continue
        if ln.startswith("+"):
            if not out:
                raise EnergyModelError(f"continuation line with nothing before it: {raw!r}")
            out[-1] += " " + ln[1:]
        else:
            out.append(ln)
    return out


def _node(n: str) -> str:
    n = n.lower()
    return GROUND if n in ("0", "gnd") else n


def topology(deck_text: str, dut: str = DUT) -> Topology:
    """The bench netlist's transistors, capacitors and resistor-joined nets, the element
    subcircuits expanded (node `x` of instance XDUT is `xdut.x`, as ngspice names it)."""
    params: dict[str, float] = {}
    subckts: dict[str, tuple[list[str], list[str]]] = {}
    top: list[str] = []
    cur = None
    for ln in _lines(deck_text):
        tok = ln.split()
        key = tok[0].lower()
        if key == ".subckt":
            cur = tok[1].lower()
            subckts[cur] = ([p.lower() for p in tok[2:] if "=" not in p], [])
        elif key == ".ends":
            cur = None
        elif key == ".param":
            for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", ln[len(".param"):]):
                params[k.lower()] = number(v, params)
        elif key.startswith("."):
            continue
        elif cur is not None:
            subckts[cur][1].append(ln)
        else:
            top.append(ln)

    mos: list[Mos] = []
    caps: list[tuple[str, str, float]] = []
    joins: list[tuple[str, str]] = []
    dut_pins: dict[str, str] = {}

    def element(ln: str, prefix: str, nodemap) -> None:
        tok = ln.split()
        name = tok[0].lower()
        kind = name[0]
        if kind == "x":
            args = [t for t in tok[1:] if "=" not in t]
            model = args[-1].lower()
            nodes = [nodemap(n) for n in args[:-1]]
            path = f"{prefix}{name}"
            if model in KIT_MOS:
                if len(nodes) != 4:
                    raise EnergyModelError(f"{model} instance with {len(nodes)} nodes: {ln!r}")
                mos.append(Mos(f"n.{path}.n{model}", KIT_MOS[model], *nodes))
            elif model in subckts:
                pins, body = subckts[model]
                if len(pins) != len(nodes):
                    raise EnergyModelError(f"{name}: {len(nodes)} nodes for the {len(pins)} pins of {model}")
                outer = dict(zip(pins, nodes))
                if name == dut:
                    dut_pins.update(outer)
                inner = lambda n, o=outer, p=path: o.get(n.lower(), _node(n) if _node(n) == GROUND else f"{p}.{n.lower()}")
                for sub_ln in body:
                    element(sub_ln, path + ".", inner)
            # any other subcircuit (none in the element benches) holds no device the model reads
        elif kind == "c":
            if len(tok) < 4:
                raise EnergyModelError(f"capacitor line with {len(tok)} fields: {ln!r}")
            caps.append((nodemap(tok[1]), nodemap(tok[2]), number(tok[3], params)))
        elif kind == "r":
            joins.append((nodemap(tok[1]), nodemap(tok[2])))

    for ln in top:
        element(ln, "", _node)
    if not dut_pins:
        raise EnergyModelError(f"no instance {dut} of a subcircuit in the deck")
    for pin in ("in", "out", "vdd", "vctrl", "vss"):
        if pin not in dut_pins:
            raise EnergyModelError(f"{dut} has no pin {pin!r} (pins {sorted(dut_pins)})")

    # resistor-joined nodes are one net (the extracted wiring's RC ladders)
    parent: dict[str, str] = {}

    def find(n: str) -> str:
        while parent.get(n, n) != n:
            n = parent[n]
        return n

    for a, b in joins:
        ra, rb = find(a), find(b)
        if ra != rb:
            # ground, then a pin of the DUT, names the net
            keep, drop = sorted((ra, rb), key=lambda n: (n != GROUND, n.startswith(dut + "."), n))
            parent[drop] = keep
    every = {m.node(t) for m in mos for t in TERMS} | {n for c in caps for n in c[:2]} | {n for j in joins for n in j}
    groups = {n: find(n) for n in every | set(dut_pins.values())}
    net = lambda n: groups.get(n, n)
    ground, dut_in = net(GROUND), net(dut_pins["in"])
    supply = {net(dut_pins["vdd"]), net(dut_pins["vctrl"])}
    owned = {net(n) for n in every if n.startswith(dut + ".")} | {net(dut_pins["out"])} | supply
    dut_nets = owned - {ground, dut_in}
    if ground in supply or dut_in in supply:
        raise EnergyModelError(f"{dut}: a supply pin on ground or on the input net")
    topo = Topology(mos, caps, groups, dut_nets, supply)
    topo.dut_mos = [m for m in mos if m.name.startswith(f"n.{dut}.")]
    if not topo.dut_mos:
        raise EnergyModelError(f"no transistor inside {dut}")
    return topo


# ---------------------------------------------------------------------------
# ngspice control lines (the bench module puts them into its deck)
# ---------------------------------------------------------------------------
def op_vectors(topo: Topology) -> list[str]:
    """What one operating point writes: every node voltage the model needs, then the PSP
    capacitances of every transistor on a net the DUT powers."""
    return [f"v({n})" for n in topo.nodes()] + [f"@{m.name}[{p}]" for m in topo.model_mos for p in OP_PARAMS]


def tran_vectors(topo: Topology) -> list[str]:
    """What each transient writes: the two ammeters, the channel current of each DUT transistor
    and the voltages of its channel terminals (the current's direction)."""
    nodes = sorted({m.node(t) for m in topo.dut_mos for t in ("d", "s")} - {GROUND})
    return (["i(vqdd)", "i(vqctl)"] + [f"@{m.name}[ids]" for m in topo.dut_mos] + [f"v({n})" for n in nodes])


def wrdata_line(path: str, vectors: list[str]) -> str:
    """The control line that saves `vectors` of the current plot to `path` (one line of some
    300 vectors, 8.5 k characters after extraction, reads and writes whole in ngspice-45)."""
    return f"wrdata {path} " + " ".join(vectors)


def read_vectors(path: Path, vectors: list[str]) -> dict[str, np.ndarray]:
    """The columns `vectors` (and the scale) of a file wrdata_line wrote; a missing file or
    vector is an error naming it."""
    cols = wave.read_columns(path)
    missing = [v for v in vectors if v.lower() not in cols]
    if missing:
        raise EnergyModelError(f"{path}: no column {missing[0]!r}" + (f" (and {len(missing) - 1} more)" if len(missing) > 1 else ""))
    return cols


# ---------------------------------------------------------------------------
# The charge model
# ---------------------------------------------------------------------------
def _op_state(cols: dict[str, np.ndarray], topo: Topology) -> tuple[dict[str, float], dict[str, dict[str, float]]]:
    """(node voltages, {device: {param: value}}) of one operating-point file set."""
    volts = {GROUND: 0.0}
    for n in topo.nodes():
        volts[n] = float(cols[f"v({n})"][0])
    devs = {m.name: {p: float(cols[f"@{m.name}[{p}]"][0]) for p in OP_PARAMS} for m in topo.model_mos}
    for name, d in devs.items():
        bad = [p for p, v in d.items() if not math.isfinite(v)]
        if bad:
            raise EnergyModelError(f"{name}: no number for {bad}")
    return volts, devs


def reversed_channel(m: Mos, volts: dict[str, float]) -> bool:
    """Whether PSP runs this device with d and s exchanged (internal drain = netlist source):
    an nmos whose netlist drain is below its source, a pmos whose drain is above."""
    return m.polarity * (volts[m.d] - volts[m.s]) < 0


def terminal_caps(m: Mos, p: dict[str, float], reverse: bool) -> dict[tuple[str, str], float]:
    """{(x, y): C_xy} in the netlist's terminal names (d g s b), x != y: dQ_x = sum_y C_xy (dV_x - dV_y).
    Intrinsic C_xy is PSP's -dQx/dVy (not symmetric); the overlap and junction capacitances
    add to both (x, y) and (y, x)."""
    swap = {"d": "s", "s": "d", "g": "g", "b": "b"} if reverse else {t: t for t in TERMS}
    out: dict[tuple[str, str], float] = {}
    for x in TERMS:
        for y in TERMS:
            if x != y:
                out[(swap[x], swap[y])] = p[f"c{x}{y}"]
    for key, (x, y) in EXTRINSIC.items():
        a, b = swap[x], swap[y]
        out[(a, b)] += p[key]
        out[(b, a)] += p[key]
    return out


@dataclass
class EdgeModel:
    edge: str                       # 'rise' / 'fall' (the DUT input's edge, the output follows it)
    q_cap: float                    # C, the capacitive charge billed to the DUT's supplies
    q_sc: float                     # C, the crowbar charge (channel current out of the billed nets)
    by_net: dict[str, float]        # C, q_cap per billed net
    billed: list[str]               # the billed nets
    crowbar_devices: list[str]


def billed_nets(topo: Topology, after: dict[str, float], vdd: float) -> set[str]:
    """The DUT's supply nets and each DUT net that is high (> VDD/2) in the state after the edge."""
    out = set(topo.supply_nets)
    for n, v in after.items():
        net = topo.net(n)
        if net in topo.dut_nets and v > vdd / 2:
            out.add(net)
    # a net is judged by one voltage: every node of it must agree (an RC ladder is static here)
    for n, v in after.items():
        net = topo.net(n)
        if net in topo.dut_nets and net not in topo.supply_nets and (net in out) != (v > vdd / 2):
            raise EnergyModelError(f"net {net}: node {n} at {v:.3g} V disagrees with the rest of its net")
    return out


def capacitive_charge(topo: Topology, before, after, vdd: float) -> tuple[float, dict[str, float], set[str]]:
    """(Q_cap, per billed net, billed nets) of the edge from state `before` to `after`, each
    state (node voltages, device parameters) of one operating point."""
    (vb, db), (va, da) = before, after
    billed = billed_nets(topo, va, vdd)
    dv = {n: va[n] - vb[n] for n in va}
    by_net: dict[str, float] = {}

    def bill(node: str, q: float) -> None:
        net = topo.net(node)
        if net in billed:
            by_net[net] = by_net.get(net, 0.0) + q

    for m in topo.model_mos:
        cb = terminal_caps(m, db[m.name], reversed_channel(m, vb))
        ca = terminal_caps(m, da[m.name], reversed_channel(m, va))
        for (x, y) in cb:
            c = 0.5 * (cb[(x, y)] + ca[(x, y)])
            bill(m.node(x), c * (dv[m.node(x)] - dv[m.node(y)]))
    for a, b, c in topo.model_caps:
        bill(a, c * (dv[a] - dv[b]))
        bill(b, c * (dv[b] - dv[a]))
    return sum(by_net.values()), by_net, billed


def integral(t: np.ndarray, y: np.ndarray, a: float, b: float) -> float:
    """Trapezoid integral of y(t) over [a, b], y interpolated linearly at both ends."""
    if not (t[0] <= a < b <= t[-1]):
        raise EnergyModelError(f"window [{a:.4g}, {b:.4g}] s outside the saved waveform [{t[0]:.4g}, {t[-1]:.4g}] s")
    inside = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inside], [b]))
    yy = np.concatenate(([np.interp(a, t, y)], y[inside], [np.interp(b, t, y)]))
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def crowbar_charge(topo: Topology, tran: dict[str, np.ndarray], billed: set[str], a: float, b: float) -> tuple[float, list[str]]:
    """The channel charge of the DUT's transistors from the billed nets to the others over
    [a, b]: PSP's ids is the channel current from the higher to the lower of d and s."""
    t = tran["time"]
    q, devs = 0.0, []
    v = lambda n: np.zeros_like(t) if n == GROUND else tran[f"v({n})"]
    for m in topo.dut_mos:
        ind, ins = topo.net(m.d) in billed, topo.net(m.s) in billed
        if ind == ins:
            continue
        hi, lo = (m.d, m.s) if ind else (m.s, m.d)
        i = np.sign(v(hi) - v(lo)) * tran[f"@{m.name}[ids]"]
        q += integral(t, i, a, b)
        devs.append(m.name)
    return q, devs


def edge_models(topo: Topology, lo, hi, tran: dict[str, np.ndarray], windows: dict[str, tuple[float, float]],
                vdd: float) -> dict[str, EdgeModel]:
    """The model of each edge: rising (input low -> high) and falling (high -> low)."""
    out = {}
    for edge, (before, after) in {"rise": (lo, hi), "fall": (hi, lo)}.items():
        q_cap, by_net, billed = capacitive_charge(topo, before, after, vdd)
        q_sc, devs = crowbar_charge(topo, tran, billed, *windows[edge])
        out[edge] = EdgeModel(edge, q_cap, q_sc, by_net, sorted(billed), devs)
    return out


def period_charge(tran: dict[str, np.ndarray], t0: float, t1: float) -> float:
    """The DUT's supply charge (both ammeters) over the whole input period, one integral."""
    return integral(tran["time"], tran["i(vqdd)"] + tran["i(vqctl)"], t0, t1)


# ---------------------------------------------------------------------------
# One run folder -> both second methods per control voltage (JSON-ready)
# ---------------------------------------------------------------------------
def analyse(folder: Path, vdd: float, vctrls, windows: dict[str, tuple[float, float]], period: tuple[float, float],
            tran_stem: str, op_stem: str) -> dict:
    """Both second methods of one energy deck's run folder (deck.sp and the wrdata files the
    bench's second-method lines wrote): per control voltage, each edge's model (capacitive
    and crowbar charge, VDD x their sum in fJ, the charge per billed net) and the period's
    energy from one integral of the saved supply current."""
    folder = Path(folder)
    deck = folder / "deck.sp"
    if not deck.exists():
        raise EnergyModelError(f"no deck in {folder}")
    topo = topology(deck.read_text())
    tv, ov = tran_vectors(topo), op_vectors(topo)
    points = []
    for i, vc in enumerate(vctrls):
        tran = read_vectors(folder / f"{tran_stem}{i}.txt", tv)
        lo = _op_state(read_vectors(folder / f"{op_stem}{i}_lo.txt", ov), topo)
        hi = _op_state(read_vectors(folder / f"{op_stem}{i}_hi.txt", ov), topo)
        p = {"vctrl_v": float(vc), "period_fj": vdd * period_charge(tran, *period) * 1e15}
        for edge, m in edge_models(topo, lo, hi, tran, windows, vdd).items():
            p[edge] = {"model_fj": vdd * (m.q_cap + m.q_sc) * 1e15, "cap_fc": m.q_cap * 1e15, "sc_fc": m.q_sc * 1e15,
                       "by_net_fc": {k: v * 1e15 for k, v in sorted(m.by_net.items())},
                       "crowbar_devices": m.crowbar_devices}
        points.append(p)
    return {"points": points, "devices": len(topo.model_mos), "capacitors": len(topo.model_caps)}


# ---------------------------------------------------------------------------
# The checks (pure: from the bench's result and the second methods' result per corner)
# ---------------------------------------------------------------------------
EDGE_NAMES = {"rise": "rising edge", "fall": "falling edge"}
BENCH = "VDD x window .meas integ i(vqdd)+i(vqctl)"
MODEL = "VDD x (sum C dV at op + crowbar ids)"
SUM = "rising + falling windows (.meas)"
PERIOD = "one integral over the period (wrdata, Python)"

MODEL_TOL = 0.15
MODEL_WHY = ("the model is 0.6..7.9 % above the bench at the 18 points (3 corners x 3 Vctrl x 2 edges) of the "
             "schematic and 0.6..6.4 % after extraction: its MOS capacitances are the mean of the two end states "
             "(their voltage dependence between is not linear), and it bills a full swing where the window ends "
             "before a slow node has settled (slow_cold, Vctrl = VDD: out 6 mV, 29 mV extracted, below VDD at "
             "the window's end); 15 % is about twice the largest; a doubled (+100 %) or halved (-50 %) value and "
             "a swapped edge (the rising edge is 2.0..2.7 x the falling at every point) lie far outside")
PERIOD_TOL = 5e-4
PERIOD_WHY = ("the windows tile the period but for 1 ps at the end of each, where the DUT is static or nearly "
              "(at most 1.5 uA seen, extracted slow_cold at Vctrl = VDD: 0.0015 fC); measured difference "
              "<= 0.0018 % schematic, <= 0.0056 % extracted; 0.05 % is ~10x that and below the smallest "
              "spread of an edge's energy over the control range (0.34 %, slow_cold falling edge), so the best "
              "point taken for the worst fails")
PERIOD_WORST_WHY = ("the edge's energy as the period's integral minus the other edge's window, its largest over "
                    "the control range against the figure; " + PERIOD_WHY)


def largest(values) -> float:
    """The largest value; a non-number anywhere makes it a non-number (judged, never dropped:
    Python's max keeps or skips a NaN by its position)."""
    values = [float(v) for v in values]
    if not values:
        raise EnergyModelError("no value to take the largest of")
    return math.nan if any(math.isnan(v) for v in values) else max(values)


def _vc(p: dict) -> str:
    return f"Vctrl {p['vctrl_v']:.2f} V"


def checks(data: dict, stage: str) -> list:
    """Every check of the energy per edge for each corner of `data` ({corner: the bench's
    result (element_energy.parse_energy) with the second methods' result under 'second'}):
    per control voltage and edge the model against the bench, per control voltage the period
    against the two windows' sum, and per edge the figure (its worst over the control range)
    against the worst of the model and of the period's difference."""
    from .crosscheck import Check
    out = []
    for corner, d in data.items():
        if "second" not in d:
            raise EnergyModelError(f"{corner}: no second-method result ('second') beside the bench's")
        pts, sec = d["points"], d["second"]["points"]
        vb, vs = [p["vctrl_v"] for p in pts], [s["vctrl_v"] for s in sec]
        if len(vb) != len(vs) or any(abs(a - b) > 1e-6 for a, b in zip(vb, vs)):
            raise EnergyModelError(f"{corner}: the second methods' control voltages {[s['vctrl_v'] for s in sec]} "
                                   f"are not the bench's {[p['vctrl_v'] for p in pts]}")
        kw = dict(figure="energy_edge", corner=corner, stage=stage, unit="fJ")
        for p, s in zip(pts, sec):
            for edge, name in EDGE_NAMES.items():
                out.append(Check(first=p[f"{edge}_fj"], second=s[edge]["model_fj"], first_method=BENCH,
                                 second_method=MODEL, rel_tol=MODEL_TOL, part=f"{name}, {_vc(p)}", why=MODEL_WHY, **kw))
            out.append(Check(first=p["rise_fj"] + p["fall_fj"], second=s["period_fj"], first_method=SUM,
                             second_method=PERIOD, rel_tol=PERIOD_TOL, part=f"rising + falling, {_vc(p)}",
                             why=PERIOD_WHY, **kw))
        for edge, name in EDGE_NAMES.items():
            other = "fall" if edge == "rise" else "rise"
            fig = d[f"{edge}_worst_fj"]
            part = f"{name} (figure: worst over the control range)"
            out.append(Check(first=fig, second=largest(s[edge]["model_fj"] for s in sec), first_method=BENCH,
                             second_method=MODEL + ", largest over Vctrl", rel_tol=MODEL_TOL, part=part,
                             why=MODEL_WHY, **kw))
            out.append(Check(first=fig, second=largest(s["period_fj"] - p[f"{other}_fj"] for p, s in zip(pts, sec)),
                             first_method=BENCH, second_method=f"period integral - {EDGE_NAMES[other]} window, "
                             "largest over Vctrl", rel_tol=PERIOD_TOL, part=part, why=PERIOD_WORST_WHY, **kw))
    return out


def breakdown(data: dict) -> str:
    """Per corner, control voltage and edge: the bench's energy, the model's and its parts
    (capacitive charge per billed net, crowbar charge), as a markdown table."""
    lines = ["| corner | Vctrl | edge | bench fJ | model fJ | C dV fC (per billed net) | crowbar fC | period fJ |",
             "|---|---|---|---|---|---|---|---|"]
    for corner, d in data.items():
        for p, s in zip(d["points"], d["second"]["points"]):
            for edge, name in EDGE_NAMES.items():
                m = s[edge]
                nets = ", ".join(f"{k} {v:+.3f}" for k, v in m["by_net_fc"].items())
                lines.append(f"| {corner} | {p['vctrl_v']:.2f} V | {name} | {p[f'{edge}_fj']:.3f} | {m['model_fj']:.3f} | "
                             f"{m['cap_fc']:.3f} ({nets}) | {m['sc_fc']:+.3f} | "
                             f"{s['period_fj']:.4f} |")
    return "\n".join(lines)
