"""Layout of the tap multiplexer (xschem/egret_tapmux.sch) and its control-bit driver
(xschem/egret_tapdrv.sch), placed and routed at transistor level by
:func:`egret_taps.layout.rows.block` from the schematics' LVS netlists.

Pin sides are chosen for the tile's floorplan (line above the multiplexer, driver below
it): the multiplexer takes tap0..tap16 on its top edge (out there too) and meets the
driver's s/t and clk with its s/t and clksw on its bottom edge; the driver takes b0..b3
on its bottom edge.
"""
from __future__ import annotations

import klayout.db as kdb

from egret_taps.layout import rows

MUX = "egret_tapmux"
DRV = "egret_tapdrv"
MUX_ROW_WIDTH = 60.0
DRV_ROW_WIDTH = 80.0


def _netlist(cell: str) -> str:
    from egret_taps import xschem
    return xschem.netlist(cell, lvs=True).read_text()


def _sides(pins, top_prefixes, bottom_prefixes):
    out = {}
    for p in pins:
        base = p.rstrip("0123456789")
        if base in bottom_prefixes:
            out[p] = "bottom"
        elif base in top_prefixes:
            out[p] = "top"
    return out


MUX_TOP, MUX_BOTTOM = {"tap", "out"}, {"s", "t", "clksw"}
DRV_TOP, DRV_BOTTOM = {"s", "t", "clk"}, {"b"}


def tapmux(layout: kdb.Layout | None = None, *, name: str = MUX, row_width: float = MUX_ROW_WIDTH,
           pins: bool = True) -> rows.Block:
    text = _netlist(MUX)
    pl = rows.parse(text)[MUX][0]
    return rows.block(layout, name, text, MUX, row_width=row_width, pins=pins,
                      pin_side=_sides(pl, MUX_TOP, MUX_BOTTOM))


def tapdrv(layout: kdb.Layout | None = None, *, name: str = DRV, row_width: float = DRV_ROW_WIDTH,
           pins: bool = True) -> rows.Block:
    text = _netlist(DRV)
    pl = rows.parse(text)[DRV][0]
    return rows.block(layout, name, text, DRV, row_width=row_width, pins=pins,
                      pin_side=_sides(pl, DRV_TOP, DRV_BOTTOM))


def signoff_cells() -> dict:
    from egret_taps.layout.signoff import CellSpec, _writer
    return {
        MUX: CellSpec(MUX, _writer(lambda ly: tapmux(ly), MUX), MUX),
        DRV: CellSpec(DRV, _writer(lambda ly: tapdrv(ly), DRV), DRV),
    }
