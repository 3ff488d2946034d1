"""Placement of the DLL's timing-critical gates (egret_taps.layout.dll CRIT_GATES): one run
of slots in the first row of the DLL's rows, beside the pump's inputs and the replica element.

Before this placement the detector was split over two rows and the extracted lock settled
86-131 ps off (docs/dll.md); these tests fail if a renamed gate drops out of the group or
the group is split again."""
from __future__ import annotations

from types import SimpleNamespace as NS

import klayout.db as kdb
import pytest

from egret_taps.layout import dll as D
from egret_taps.layout import rows


def _slot(name: str, width_um: float):
    dev = NS(dev=NS(name=name))
    return NS(p=dev, n=None, width=rows.du(width_um))


def test_anchor_slots_moves_the_ranked_run_to_x():
    slots = [_slot(f"A{i}", 10.0) for i in range(6)] + [_slot("C2", 1.0), _slot("C1", 1.0)]
    rank = {"C1": 0, "C2": 1}.get
    out = [s.p.dev.name for s in rows.anchor_slots(slots, rank, 25.0)]
    # the others' running width reaches 25 um after three slots (30 um): the run goes there,
    # in rank order
    assert out == ["A0", "A1", "A2", "C1", "C2", "A3", "A4", "A5"]


def test_anchor_slots_beyond_the_row_appends():
    slots = [_slot("A0", 10.0), _slot("C1", 1.0)]
    out = [s.p.dev.name for s in rows.anchor_slots(slots, {"C1": 0}.get, 500.0)]
    assert out == ["A0", "C1"]


@pytest.fixture(scope="module")
def dll_rows():
    D.schematic()              # xschem/egret_dll.sch: an error naming it where missing
    seen = {}
    orig = rows.block

    def spy(*a, **k):
        b = orig(*a, **k)
        seen[a[1]] = b
        return b

    rows.block = spy
    try:
        ly = kdb.Layout()
        ly.dbu = 0.001
        D.dll(ly)
    finally:
        rows.block = orig
    return D, seen[D.DLL + "_rows"]


def test_every_critical_gate_is_in_the_dll(dll_rows):
    D, blk = dll_rows
    names = [pl.dev.name for sl in blk.slots for pl in (sl.p, sl.n) if pl]
    found = {D.CRIT_GATES[r] for r in map(D.crit_rank, names) if r is not None}
    assert found == set(D.CRIT_GATES), f"not in the netlist: {set(D.CRIT_GATES) - found}"


def test_critical_gates_form_one_run_in_the_first_row_near_the_pump(dll_rows):
    D, blk = dll_rows
    crit = [sl for sl in blk.slots if any(D.crit_rank(pl.dev.name) is not None for pl in (sl.p, sl.n) if pl)]
    assert {sl.row for sl in crit} == {0}
    xs = sorted(sl.x0 for sl in crit)
    row0 = sorted((sl for sl in blk.slots if sl.row == 0), key=lambda sl: sl.x0)
    idx = [row0.index(sl) for sl in sorted(crit, key=lambda sl: sl.x0)]
    assert idx == list(range(idx[0], idx[0] + len(idx))), "critical run interrupted by other slots"
    assert abs(rows.um(xs[0]) - D.CRIT_X) < 10.0
