"""Layout foundation: kit rules as data, klayout.db device primitives, DRC/LVS wrappers.

- :mod:`egret_taps.layout.rules`       design rules parsed from the kit (``R.cnt_f``, ``rule('Cnt.f')``)
- :mod:`egret_taps.layout.primitives`  nmos, pmos, cap_cmim, rppd, ptap, ntap, guard_ring, via_stack
- :mod:`egret_taps.layout.checks`      run_drc, run_lvs (kit decks, parsed results), CDL writer
- :func:`render_png`                    PNG of a cell (klayout.lay.LayoutView with the kit's .lyp)

A PNG from the command line::

    python -m egret_taps.layout build/layout/prim_array.gds prim_array build/views/prim_array.png
"""
from __future__ import annotations

from pathlib import Path


def render_png(gds: Path | str, topcell: str, png: Path | str, width: int = 1600, height: int = 1200,
               hide: tuple[str, ...] = ()) -> Path:
    """Write a PNG of `topcell` of `gds`, coloured with the kit's layer properties (sg13g2.lyp).

    `hide` lists 'layer/datatype' strings to switch off (e.g. '8/25' texts).  Uses
    klayout.lay.LayoutView from the PyPI klayout module (no display needed)."""
    import klayout.lay as lay

    from egret_taps import pdk

    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    idx = view.load_layout(str(gds), True)
    cv = view.cellview(idx)
    cv.set_cell_name(topcell)
    view.load_layer_props(str(pdk.kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp")))
    if hide:
        it = view.begin_layers()
        while not it.at_end():
            node = it.current()
            if f"{node.source_layer}/{node.source_datatype}" in hide:
                node.visible = False
            it.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    return png
