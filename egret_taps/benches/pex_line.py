"""Post-layout re-simulation of the 16-tap line (stage 'extracted').

The line benches (egret_taps.benches.line_taps, ...) build their decks from the xschem
testbenches, which carry `.subckt egret_line16` (and its elements).  Here the same decks
are built with the benches' own deck functions and `.subckt egret_line16` is replaced by the
flat extracted cell (egret_taps.pex: the 144 devices of D0, E1..E16, D17 as the kit LVS
extracted them, the vctrl track and tap nets as RC ladders, every coupling capacitance).
Internal nets keep their ngspice hierarchical names (xd0.inb, ...) so the benches'
`.nodeset` lines still apply.  In the flow each buffered tap carries its route in the tile as
extracted (pex.with_tile_wiring) in place of the bench's 2 fF allowance.

Figures: none of line_taps' rows are spec rows; the lock voltage, LSB, systematic DNL/INL
go to build/line/pex_line_taps_<set>.json beside the schematic run's, and the table prints.
"""
from __future__ import annotations

from typing import Sequence

from .. import pdk, pex, spec, spice
from . import _line as L
from . import line_taps as T

CELL = "egret_line16"


def _post(deck: spice.Deck, sub: str) -> spice.Deck:
    return spice.Deck(deck.name, pex.substitute(deck.text, CELL, sub), list(deck.expect), deck.timeout)


def run_taps(corners: Sequence[pdk.Corner], sub: str | None = None, group: str = "pex_line_taps",
             tile: bool = False) -> dict:
    """`tile`: every buffered tap loaded by its route in the tile as extracted
    (pex.with_tile_wiring) instead of the 2 fF allowance."""
    sub = sub or pex.extracted_subckt(CELL)
    decks = [_post(T.taps_deck(c, c.name), sub) for c in corners]
    if tile:
        decks = [spice.Deck(d.name, pex.with_tile_wiring(d.text), list(d.expect), d.timeout) for d in decks]
    results = spice.run_decks(decks, group, progress=False)
    return {c.name: T.parse(r, c) for c, r in zip(corners, results)}


def figures(corners: Sequence[pdk.Corner], quick: bool = False) -> list[spec.Figure]:
    data = run_taps(corners, tile=True)
    name = "_".join(c.name for c in corners) if len(corners) <= 3 else f"{len(corners)}corners"
    L.write_json(f"pex_line_taps_{name}", data)
    print("post-layout (extracted egret_line16, each tap loaded by its route in the tile as extracted):")
    print(T.summary_table(data))
    return []
