"""Post-layout re-simulation of the DLL's cold-start lock (stage 'post_layout').

The same lock deck as egret_taps.benches.dll_lock (one comparison per ngspice stop/resume,
ends 6 comparisons after lock) with the DLL as laid out: `.subckt egret_dll` replaced by
the extracted cell (egret_taps.pex, kit LVS devices + lumped wiring capacitance; the
replica elements XR/XRL inside it), the line extracted as in the pre-layout run.  The
tile's own routes (lin, tap0..tap16 to the multiplexer) are not in this deck: the taps
keep the benches' 2 fF wiring allowance (docs/dll.md gives the tile's extracted figures).

Figures: the lock-time row with stage 'post_layout' (not locked inside +-0.25 LSB = fail).
About 15-20 min of CPU per corner.
"""
from __future__ import annotations

from typing import Sequence

from .. import pdk, spec
from . import _dll as D
from . import dll_lock

STAGE = "post_layout"


def figures(corners: Sequence[pdk.Corner], quick: bool = False) -> list[spec.Figure]:
    data = dll_lock.run(corners, stage=STAGE, group="pex_dll_lock")
    name = "_".join(c.name for c in corners) if len(corners) <= 3 else f"{len(corners)}corners"
    D.write_json(f"pex_dll_lock_{name}", data)
    print("post-layout (extracted egret_dll):")
    print(dll_lock.summary_table(data))
    dll_lock.plot(data, D.OUT_DIR / f"pex_dll_lock_{name}.png")
    return dll_lock.to_figures(data)
