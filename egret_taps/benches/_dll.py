"""Shared pieces of the DLL benches (not a bench itself: no `figures`).

One testbench, xschem/egret_dll_tb.sch (written by egret_taps.dll_cells): the DLL closes its
loop around egret_line16, every tap loaded as in the tile (next element inside the line, one
NAND2 input of the tap multiplexer, CWIRE of wiring). Ideal sources only in the bench: supply
with ammeters VQLINE / VQDLL, the 250 MHz reference, the calibrate pulse and the start pulses.
Every timing is a .param, so lock, droop and power use the same template.

The line in these decks is the extracted one (`line="extracted"`, the default): at ff 1.32 V
85 C the schematic line tops out short of 2.0 ns and only reaches it with its wiring
(tests/test_pex.py), so a lock bench on the schematic line would test a line that is not the
one built. The extraction used is the lumped-capacitance form of egret_taps.pex (every net's
capacitance to substrate and its couplings, no wire resistance): the RC-ladder form is 5x
slower to simulate and moves the 16-element delay by 0.4 % (10 ps of 2.5 ns at typical,
compared by tests/test_dll.py::test_lumped_line_extraction_is_close_to_the_rc_form).

Simulator accuracy (measured on this deck at typical, locked, 40 ns): with a 100 ps maximum
step the default tolerances put t(tap16) - t(tap0) 100 ps off a 5 ps-step run and a 20 ps step
23 ps off; reltol 3e-4 with trtol 1 (OPTIONS) stays within 1 ps at 100 ps maximum step, for
1.15 s of CPU per simulated ns.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from .. import line, pdk, pex, spec, spice, wave, xschem
from . import _line

TB = "egret_dll_tb"
DLL = "egret_dll"
LINE = "egret_line16"
ELEMENT = "egret_element"
REPLICA = "egret_replica"
_LOCK = spec.load()["dll_lock_time"]
T_REF = 1.0 / _LOCK.condition("reference")   # reference period (250 MHz): the target is its half period
T_REF0 = 1.0e-9           # first reference rising edge
T_EDGE = 30e-12
T_CAL = 5.0e-9            # calibrate pulse (the system's request)
T_CALW = 2.0e-9
T_CMP = 4 * T_REF         # one comparison per 16 ns (egret_dll_seq)
T_TOTAL = _LOCK.condition("total_delay")     # 2.0 ns, the row's condition
LSB = T_TOTAL / line.NCODES                   # 16 elements between tap0 and tap16
CWIRE = 2e-15             # wiring allowance on every tap, as the line benches
TMAX = "100p"
# rshunt: 1 Tohm from every node to ground. The pump's switched source nodes float while
# their switches are open, and at slow-cold the operating point found no solution without
# a DC path (gmin and source stepping failed); 1 pA per volt is 8 uV over 1 ms on the
# 51 pF hold node, against a measured drift of millivolts
OPTIONS = ".options reltol=3e-4 trtol=1 rshunt=1e12"
NEVER = 1.0               # s: a pulse source that starts after every bench ends
OUT_DIR = pdk.BUILD / "dll"


def spec_stage(stage: str) -> str:
    """The spec stage of a DLL bench stage: 'extracted' (the DLL's schematic around the
    extracted line) is the DLL's pre-layout stage, 'schematic' too; 'post_layout' (the DLL
    extracted as well) is post-layout."""
    if stage not in ("schematic", "extracted", "post_layout"):
        raise ValueError(f"unknown DLL bench stage {stage!r}")
    return "post_layout" if stage == "post_layout" else "schematic"


def idle_ic(vdd: float) -> dict:
    """The DLL's state before the first calibrate pulse (its run latch is bistable: the
    operating point alone does not pick a side)."""
    return {"xdll.run": 0.0, "done": vdd}


def line_subckt(stage: str) -> str | None:
    """The line the deck uses: 'extracted' (lumped C, see above) or 'schematic' (None: the
    xschem netlist's own). Stage 'post_layout' (body()) also swaps the DLL for its own
    extraction."""
    if stage == "schematic":
        return None
    if stage in ("extracted", "post_layout"):
        return pex.extracted_subckt(LINE, lumped=True)
    raise ValueError(f"unknown line stage {stage!r}")


def body(stage: str = "extracted", tile_wiring: bool = True) -> str:
    """The bench netlist at a stage. `tile_wiring=False` (post_layout only) leaves the tile's
    routing out (the taps keep the benches' allowance): for a bench that does not depend on
    the nets between the blocks, so that it needs no extraction of the tile."""
    text = xschem.bench_netlist(TB)
    sub = line_subckt("extracted" if stage == "post_layout" else stage)
    if stage == "post_layout":
        # the DLL as laid out too (kit LVS devices + lumped parasitics; replica elements inside),
        # and the tile's routing on the nets between the blocks (each tap's route to the
        # multiplexer, the buffered tap16's run to the detector, lin) in place of the
        # benches' 2 fF allowance: the loads of the tile as built
        text = pex.substitute(text, DLL, pex.extracted_subckt(DLL, lumped=True))
        if tile_wiring:
            text = pex.with_tile_wiring(text, nets=("t16b", "lin"))
    if sub is not None:
        text = pex.substitute(text, LINE, sub)
        # the elements as extracted too (the DLL's target replica is built of them): the
        # target must carry the delay of the line's first dummy as built, or the lock is off
        # by their difference (65 ps at fast-hot with a schematic replica element against
        # the extracted line)
        text = pex.substitute(text, ELEMENT, pex.extracted_subckt(ELEMENT, lumped=True))
        if stage != "post_layout":
            # the DLL's target replica as drawn by the line's generator (its two elements,
            # tap buffer and stubs), beside the line as drawn
            text = pex.substitute(text, REPLICA, pex.extracted_subckt(REPLICA, lumped=True))
    return text


def deck(corner: pdk.Corner, name: str, control: str, params: dict, ic: dict, stage: str = "extracted",
         expect=("done",), timeout: float = 5400.0, options: str = OPTIONS,
         text: str | None = None, tile_wiring: bool = True) -> spice.Deck:
    """A DLL bench deck: the corner, options, parameters and .ic around the bench netlist
    (`text`, else body(stage)) and the control block."""
    # nref 0: the reference without end; the event clock one period long unless a bench
    # sets its window (benches.dll_burst.event_clock)
    base = dict(vdd=corner.vdd, tref0=T_REF0, tper=T_REF, tedge=T_EDGE, nref=0, tcal=T_CAL, tcalw=T_CALW,
                tst0=NEVER, tsthi=2e-9, tstper=16e-9, tevt=100e-9, nevt=1, cwire=CWIRE)
    base.update(params)
    par = "\n".join(f".param {k}={v:.6g}" for k, v in base.items())
    ics = ".ic " + " ".join(f"v({n})={v:.6g}" for n, v in ic.items()) + "\n" if ic else ""
    deck_text = (f"* egret-taps DLL bench {name}: {TB} at {corner.name}, line {stage}\n"
                 + corner.lib_lines() + f"{options}\n.temp {corner.temp:g}\n{par}\n" + ics
                 + _line.nodesets(False, corner.vdd)
                 + (text if text is not None else body(stage, tile_wiring))
                 + ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n" + control.strip()
                 + "\n.endc\n.end\n")
    return spice.Deck(name, deck_text, expect=list(expect), timeout=timeout)


# ---------------------------------------------------------------------------
# Waveform helpers (pure)
# ---------------------------------------------------------------------------
load_wave = wave.load
rising = wave.rising
falling = wave.falling
first_after = wave.first_after


# s: the shortest lin pulse that is a launch: three quarters of the reference's 2 ns high phase
# (a launch passes the whole high phase: 2.004-2.009 ns at the short set). As run rises, the
# launch gate hands lin from `start` to the reference and lets part of a high phase through
# while the detector is held cleared by wrst: 0.3-0.5 ns at typical and fast-hot, 1.01 ns at
# slow-cold after layout (no target edge and no pump pulse follow it; the lock judge,
# egret_taps.lock_judge, found it counted as a comparison when this bound was a quarter period,
# 1.0 ns)
LAUNCH_MIN = 0.75 * T_REF / 2


def launches(t: np.ndarray, lin: np.ndarray, vdd: float) -> tuple[np.ndarray, int]:
    """Launches into the line: rising edges of lin that stay high for at least LAUNCH_MIN
    (a launch is the reference's 2 ns high phase), and the count of shorter pulses (the part
    of a high phase the launch gate lets through as run rises)."""
    tc, direction = wave.crossings(t, lin, vdd / 2)
    out, short = [], 0
    for i in np.nonzero(direction == 1)[0]:
        fall = tc[i + 1] if i + 1 < len(tc) else np.inf
        if fall - tc[i] >= LAUNCH_MIN:
            out.append(tc[i])
        else:
            short += 1
    return np.array(out), short


def write_json(name: str, data) -> Path:
    return _line.write_json(name, data, folder=OUT_DIR)
