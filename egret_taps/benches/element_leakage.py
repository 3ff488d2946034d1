"""Delay element: static supply leakage, single element and a line of 16, and the control
source's current (gate leakage of MCTL, what the DLL's hold capacitor sees).

Bench: xschem/egret_element_tb_line16.sch: a line of 16 elements and a single element, each on
its own supply ammeter (VQLINE, VQONE) and control ammeter (VQCLINE, VQCONE), input held
static at 0 or VDD by an ideal source, 5 fF on every output. One operating point per
(input state, Vctrl) in one deck per corner.

No spec figure: the leakage rows are the whole line's (16 elements, 2 dummies, the tap
multiplexer; egret_taps.benches.line_leakage). Here, worst of input static low / high and of
Vctrl at the bottom, middle and top of the control range: the 16 elements alone, the single
element, and the control current (the DLL's hold node sees it), to
build/element/element_leakage_<set>.json; a cross-check of the line bench.

Second method (issue 17, egret_taps.devcurrents): each operating point also echoes the terminal
currents of every transistor on the four metered nets; their sums are held to the ammeters by
devcurrents.element_checks.
"""
from __future__ import annotations

import math
from typing import Sequence

from .. import devcurrents, pdk, spec, spice, xschem
from . import _element as E

N_VCTRL = 3                               # bottom, middle, top of the control range
STATES = {"low": 0.0, "high": 1.0}       # input held at 0 / VDD
# part: (net, its ammeter): the 16 elements' and the single element's supply and control pins
SUPPLIES = {"line": ("vdd_line", "vqline"), "one": ("vdd_one", "vqone"),
            "ctl_line": ("vctrl_line", "vqcline"), "ctl_one": ("vctrl_one", "vqcone")}


def supply_terms(text: str) -> dict:
    """{part: [(device, terminals on the part's net)]}: the device sum's terms of each ammeter."""
    flat = devcurrents.flatten(text)
    return {part: devcurrents.on_net(flat, net, ammeter) for part, (net, ammeter) in SUPPLIES.items()}


def leakage_deck(corner: pdk.Corner, name: str, overrides: dict | None = None) -> spice.Deck:
    lines, expect = [], []
    # the 16 elements are the bus XL[15:0]: named XL_k in the deck so that ngspice can address
    # their devices (the device sums of the second method)
    body = devcurrents.plain_instance_names(xschem.bench_netlist(E.TB_LINE16, overrides))
    terms = supply_terms(body)
    for s, fin in STATES.items():
        for i, vc in enumerate(E.vctrl_points(corner, N_VCTRL)):
            k = f"{s}{i}"
            lines.append(f"alter vin dc={fin * corner.vdd:.6g}\nalter vctl dc={vc:.6g}\nop\n"
                         f"echo RESULT line_{k} $&i(vqline) one_{k} $&i(vqone) "
                         f"ctl_line_{k} $&i(vqcline) ctl_one_{k} $&i(vqcone) out_{k} $&v(one_out) vin_{k} $&i(vin)")
            expect += [f"line_{k}", f"one_{k}", f"ctl_line_{k}", f"ctl_one_{k}"]
            for part in SUPPLIES:
                text, keys = devcurrents.probe_lines(terms[part], k)
                lines.append(text)
                expect += keys
    params = dict(cload=E.CLOAD, vctrl=0.0, vin=0.0)
    return E.deck(E.TB_LINE16, corner, params, "\n".join(lines), name, expect, overrides,
                  edit=devcurrents.plain_instance_names)


def device_sums(run: spice.RunResult, corner: pdk.Corner, text: str) -> list:
    """The second method: each point's currents as sums of the device terminal currents (nA)."""
    terms = supply_terms(text)
    out = []
    for s in STATES:
        for i, vc in enumerate(E.vctrl_points(corner, N_VCTRL)):
            sums = {part: devcurrents.supply_current(terms[part], run.values, f"{s}{i}") for part in SUPPLIES}
            out.append({"input": s, "vctrl_v": float(vc), **{f"{part}_na": sums[part]["total"] * 1e9 for part in SUPPLIES},
                        **{f"{part}_by_na": {m: v * 1e9 for m, v in sums[part]["by_terminal"].items()}
                           for part in SUPPLIES}})
    return out


def parse_leakage(run: spice.RunResult, corner: pdk.Corner) -> dict:
    """Currents in nA (supply: drawn from vdd, positive; control: through VQC* from the vctrl
    source into the pins; vin: ngspice sign of the input source, XL[0] and XONE gates)."""
    pts = []
    for s, fin in STATES.items():
        for i, vc in enumerate(E.vctrl_points(corner, N_VCTRL)):
            k = f"{s}{i}"
            pts.append({"input": s, "vctrl_v": float(vc),
                        "line_na": run[f"line_{k}"] * 1e9, "one_na": run[f"one_{k}"] * 1e9,
                        "ctl_line_na": run[f"ctl_line_{k}"] * 1e9, "ctl_one_na": run[f"ctl_one_{k}"] * 1e9,
                        "out_v": run[f"out_{k}"], "vin_na": run[f"vin_{k}"] * 1e9})
    return {"corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
            "points": pts, **worst_over_points(pts)}


def _rank(x: float) -> float:
    """Sort key of a worst: the larger is worse, a non-number the worst of all (kept, never dropped)."""
    return math.inf if math.isnan(x) else x


def worst_over_points(pts: list[dict]) -> dict:
    """The LARGEST |current| over input state and Vctrl, of the 16 elements (with its point),
    the single element and the control currents (pure). |I|: a current of either sign is leakage."""
    def largest(k):
        return max((abs(p[k]) for p in pts), key=_rank)
    worst = max(pts, key=lambda p: _rank(abs(p["line_na"])))
    return {"line_worst_na": abs(worst["line_na"]), "line_worst_at": [worst["input"], worst["vctrl_v"]],
            "one_worst_na": largest("one_na"), "ctl_one_worst_na": largest("ctl_one_na"),
            "ctl_line_worst_na": largest("ctl_line_na")}


def run(corners: Sequence[pdk.Corner], overrides: dict | None = None, group: str = "element_leakage") -> dict:
    decks = [leakage_deck(c, c.name, overrides) for c in corners]
    results = spice.run_decks(decks, group + E.tag(overrides), progress=False)
    return {c.name: {**parse_leakage(r, c), "device_sum": device_sums(r, c, d.text), "seconds": r.seconds}
            for c, d, r in zip(corners, decks, results)}


def figures(corners: Sequence[pdk.Corner], quick: bool = False) -> list[spec.Figure]:
    """No spec figure: the leakage rows are measured on the whole line (16 elements, the two
    dummies and the tap multiplexer) by egret_taps.benches.line_leakage. The element's own
    numbers (single element, 16 elements, the vctrl gate current that feeds the DLL droop)
    are recorded under build/element/ for the datasheet and the DLL."""
    data = run(corners)
    name = "_".join(c.name for c in corners) if len(corners) <= 3 else f"{len(corners)}corners"
    E.write_json(f"element_leakage_{name}", data)
    return []
