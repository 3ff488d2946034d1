"""Post-layout re-simulation of the delay element's benches (stage 'post_layout').

The element's benches (element_delay, element_energy, element_leakage) build their decks
from the xschem testbench netlists, which carry `.subckt egret_element`.  Here the same
decks are built with the benches' own deck functions, the schematic subcircuit is replaced
by the extracted one (egret_taps.pex.extracted_subckt: devices as the kit LVS extracted
them, with AS/AD/PS/PD, plus the wiring R and C from klayout.db geometry), and the
results go through the benches' own parse/summary functions.  Every element in a bench
(drivers, DUT, load, the 16-element line of the leakage bench) is the extracted cell.

Figures: the element's spec rows (delay, tuning, fall shift, energy per edge) with stage
'post_layout'.
"""
from __future__ import annotations

from typing import Sequence

from .. import pdk, pex, spec, spice
from . import _element as E
from . import element_delay as D
from . import element_energy as EN
from . import element_leakage as LK

CELL = "egret_element"


def _post(deck: spice.Deck, sub: str) -> spice.Deck:
    return spice.Deck(deck.name, pex.substitute(deck.text, CELL, sub), list(deck.expect), deck.timeout)


def run_delay(corners: Sequence[pdk.Corner], quick: bool, sub: str, group: str = "pex_element_delay") -> dict:
    n = D.N_VCTRL_QUICK if quick else D.N_VCTRL
    n_chunks = 1 if quick else 2
    decks, index = [], []
    for c in corners:
        for j, part in enumerate(spice.chunks(list(E.vctrl_points(c, n)), n_chunks)):
            decks.append(_post(D.delay_deck(c, part, f"{c.name}_{j}"), sub))
            index.append((c, part))
    results = spice.run_decks(decks, group, progress=False)
    curves: dict = {}
    for (c, part), r in zip(index, results):
        p = D.parse_delay(r, part)
        cur = curves.setdefault(c.name, {"corner": c.name, "process": c.process, "vdd": c.vdd, "temp": c.temp,
                                         "vctrl_v": [], "rise_ps": [], "fall_ps": [], "vhigh_v": [], "vlow_v": [],
                                         "wave_files": []})
        for k in D.CURVE_KEYS:
            cur[k] += p[k]
    for cur in curves.values():
        cur["summary"] = D.summarise(cur)
    return curves


def run_energy(corners: Sequence[pdk.Corner], sub: str, group: str = "pex_element_energy") -> dict:
    """The energy bench on the extracted element, with its second methods (their lines are
    written for the extracted netlist: its nodes and wiring capacitors)."""
    decks = [EN.with_second_methods(_post(EN.energy_deck(c, c.name, second=False), sub), c) for c in corners]
    results = spice.run_decks(decks, group, progress=False)
    return {c.name: {**EN.parse_energy(r, c), "second": EN.second_methods(r, c)} for c, r in zip(corners, results)}


def run_leakage(corners: Sequence[pdk.Corner], sub: str, group: str = "pex_element_leakage") -> dict:
    decks = [_post(LK.leakage_deck(c, c.name), sub) for c in corners]
    results = spice.run_decks(decks, group, progress=False)
    return {c.name: LK.parse_leakage(r, c) for c, r in zip(corners, results)}


STAGE = "post_layout"


def figures(corners: Sequence[pdk.Corner], quick: bool = False) -> list[spec.Figure]:
    """The element's rows after extraction (stage post_layout). The 16 extracted elements'
    leakage goes to JSON only: the leakage rows are the whole line's (line_leakage)."""
    sub = pex.extracted_subckt(CELL)
    name = "quick" if quick else "_".join(c.name for c in corners) if len(corners) <= 3 else f"{len(corners)}corners"
    curves = run_delay(corners, quick, sub)
    E.write_json(f"pex_element_delay_{name}", curves)
    figs = D.to_figures(curves, corners, stage=STAGE)
    energy = run_energy(corners, sub)
    E.write_json(f"pex_element_energy_{name}", energy)
    figs += EN.to_figures(energy, corners, stage=STAGE)
    E.write_json(f"pex_element_leakage_{name}", run_leakage(corners, sub))
    for f in figs:
        f.note = ("extracted (egret_taps.pex); " + f.note).rstrip("; ")
    return figs
