"""Layout of the tap multiplexer (xschem/egret_tapmux.sch) and its control-bit driver
(xschem/egret_tapdrv.sch), placed and routed at transistor level by
:func:`egret_taps.layout.rows.block` from the schematics' LVS netlists.

Pin sides are chosen for the tile's floorplan (line above the multiplexer, driver below
it): the multiplexer takes tap0..tap16 on its top edge and the driver's s/t on its bottom
edge; the driver gives s/t on its top edge and takes b0..b3, clk on its bottom edge.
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


def tapmux(layout: kdb.Layout | None = None, *, name: str = MUX, row_width: float = MUX_ROW_WIDTH) -> rows.Block:
    text = _netlist(MUX)
    pins = rows.parse(text)[MUX][0]
    return rows.block(layout, name, text, MUX, row_width=row_width,
                      pin_side=_sides(pins, {"tap", "out", "clksw"}, {"s", "t"}))


def tapdrv(layout: kdb.Layout | None = None, *, name: str = DRV, row_width: float = DRV_ROW_WIDTH) -> rows.Block:
    text = _netlist(DRV)
    pins = rows.parse(text)[DRV][0]
    return rows.block(layout, name, text, DRV, row_width=row_width,
                      pin_side=_sides(pins, {"s", "t"}, {"b", "clk"}))


def signoff_cells() -> dict:
    from egret_taps.layout.signoff import CellSpec, _writer
    return {
        MUX: CellSpec(MUX, _writer(lambda ly: tapmux(ly), MUX), MUX),
        DRV: CellSpec(DRV, _writer(lambda ly: tapdrv(ly), DRV), DRV),
    }
