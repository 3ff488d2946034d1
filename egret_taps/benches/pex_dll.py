"""Post-layout re-simulation of the DLL's cold-start lock (stage 'post_layout').

The same lock deck as egret_taps.benches.dll_lock (one comparison per ngspice stop/resume,
ends MIN_STAY = 16 comparisons after lock, else at the horizon: the row's 2 us limit and
those 16 comparisons) with the DLL as laid out: `.subckt egret_dll` replaced by the
extracted cell (egret_taps.pex, kit LVS devices + lumped wiring capacitance; the replica
elements XR/XRL inside it), the line extracted as in the pre-layout run, and the tile's
routing on the nets between the blocks (pex.with_tile_wiring).

Figures: the lock-time row with stage 'post_layout' (not locked inside +-0.25 LSB = fail).
12-17 min of CPU per corner on this machine (0.53-0.85 us simulated, each deck ending 16
comparisons after its lock); a corner that does not lock runs the whole horizon (2.277 us).
CI runs the same decks at the short set (tests/test_dll.py); `--set ss_low` gives the
slowest acquisition (ss, 1.08 V, three temperatures).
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
