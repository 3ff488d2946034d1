"""Delay element: energy per edge (spec row energy_edge: 15 fJ on each edge, every corner).

Bench: xschem/egret_element_tb_chain.sch (the delay bench's chain). The DUT alone is fed
through two 0 V ammeters, VQDD (its vdd) and VQCTL (its vctrl). One input pulse gives one
rising and one falling DUT edge; each window holds only that edge:
    rising  window [T0, T0 + T_HALF)          (the input rises at T0, falls at T0 + T_HALF)
    falling window [T0 + T_HALF, T0 + 2 T_HALF)
    E_edge = VDD * (Q_vdd + Q_vctrl) over the window (the control source's charge counted too)
at the bottom, middle and top of the element's control range (spec). Each edge is judged on
its own: the figure of the rising edge is the largest rising-edge energy over the control
range, that of the falling edge the largest falling-edge energy (parts 'rising edge' and
'falling edge' of the row; no mean of the two). Energies per point and the control charge
go to build/element/element_energy_<set>.json.

Second methods (egret_taps.energy_model, held to the figures by energy_model.checks): the same
deck saves the supply current, the DUT's channel currents and, after the sweep, the two static
states' operating points (node voltages, PSP capacitances); from them a charge model (sum of
C dV over the nets the DUT keeps high, plus the crowbar charge) per edge, and the period's
energy from one integral of the saved current against the two windows' sum. The bench's own
lines, and so its figures, are the same with or without them (energy_deck(second=False)).
"""
from __future__ import annotations

import math
import re
from typing import Sequence

from .. import energy_model as EM
from .. import pdk, spec, spice
from . import _element as E
from .element_delay import T0, T_EDGE, T_HALF, T_MAX_STEP

N_VCTRL = 3                  # bottom, middle, top of the control range (the energy grows to the top)
EDGES = {"rise": "rising edge", "fall": "falling edge"}


def windows() -> dict[str, tuple[float, float]]:
    """Each edge's window (s): [from, to] as the deck's `.meas integ` reads them."""
    return {"rise": (T0, T0 + T_HALF - 1e-12), "fall": (T0 + T_HALF, T0 + 2 * T_HALF - 1e-12)}


def _control(corner: pdk.Corner, topo: EM.Topology | None = None) -> str:
    """The bench's sweep (alter VCTL, tran, the windowed integrals); with `topo`, the second
    methods' lines too (energy_model): the supply current, the DUT's channel currents and its
    channel nodes saved per transient (wrdata), and after the sweep, per control voltage, the
    two static states' operating points (input low; VIN's pulse altered to start high) with
    every node voltage and PSP capacitance the charge model needs. The bench's own lines are
    the same either way (its figures do not change)."""
    t_stop = T0 + 2 * T_HALF
    vctrls = E.vctrl_points(corner, N_VCTRL)
    lines = []
    if topo is not None:
        tran = EM.tran_vectors(topo)
        lines.append("set wr_singlescale\nset wr_vecnames\n"
                     "save all " + " ".join(v for v in tran if v.startswith("@")))
    for i, v in enumerate(vctrls):
        lines.append(f"alter vctl dc={v:.6g}\ntran 1p {t_stop:.4g} 0 {T_MAX_STEP:.3g}")
        for edge, (a, b) in windows().items():
            lines.append(f"meas tran q{edge}_vdd{i} integ i(vqdd) from={a:.6g} to={b:.6g}\n"
                         f"meas tran q{edge}_ctl{i} integ i(vqctl) from={a:.6g} to={b:.6g}")
        # the DUT output really switched inside each window
        lines.append(f"meas tran vhigh{i} find v(dut_out) at={T0 + T_HALF - 10e-12:.6g}\n"
                     f"meas tran vlow{i} find v(dut_out) at={T0 + 2 * T_HALF - 10e-12:.6g}")
        if topo is not None:
            lines.append(EM.wrdata_line(f"{TRAN_FILE}{i}.txt", tran))
    if topo is not None:
        ops = EM.op_vectors(topo)
        pulse = [T0, T_EDGE, T_EDGE, T_HALF, 2 * T_HALF]
        for i, v in enumerate(vctrls):
            lines.append(f"alter vctl dc={v:.6g}\nop")
            lines.append(EM.wrdata_line(f"{OP_FILE}{i}_lo.txt", ops))
            lines.append("alter @vin[pulse] = [ " + " ".join(f"{x:.6g}" for x in [corner.vdd, 0.0] + pulse) + " ]\nop")
            lines.append(EM.wrdata_line(f"{OP_FILE}{i}_hi.txt", ops))
            lines.append("alter @vin[pulse] = [ " + " ".join(f"{x:.6g}" for x in [0.0, corner.vdd] + pulse) + " ]")
    return "\n".join(lines)


TRAN_FILE = "energy_tran"      # <i>.txt per control voltage, in the run folder
OP_FILE = "energy_op"          # <i>_lo.txt / <i>_hi.txt


def energy_deck(corner: pdk.Corner, name: str, overrides: dict | None = None, second: bool = True) -> spice.Deck:
    """The bench's deck; `second` (default) adds the second methods' lines (with_second_methods)."""
    params = dict(cload=E.CLOAD, vctrl=0.0, t0=T0, tedge=T_EDGE, thalf=T_HALF, tper=2 * T_HALF)
    expect = [f"q{e}_{s}{i}" for i in range(N_VCTRL) for e in ("rise", "fall")
              for s in ("vdd", "ctl")]
    deck = E.deck(E.TB_CHAIN, corner, params, _control(corner), name, expect, overrides)
    return with_second_methods(deck, corner) if second else deck


def with_second_methods(deck: spice.Deck, corner: pdk.Corner) -> spice.Deck:
    """The deck's control section rebuilt for the netlist it now holds (call it again after
    replacing the element by its extraction: node and device names change)."""
    topo = EM.topology(deck.text)
    text, n = re.subn(r"^\.control\n.*?^\.endc$", lambda _m: ".control\n" + _control(corner, topo) + "\n.endc",
                      deck.text, count=1, flags=re.S | re.M)
    if n != 1:
        raise ValueError(f"deck {deck.name}: no .control section to rebuild")
    return spice.Deck(deck.name, text, list(deck.expect), deck.timeout)


def parse_energy(run: spice.RunResult, corner: pdk.Corner) -> dict:
    """Per Vctrl point: rising/falling edge energy (fJ), control charge (fC), output levels;
    and per edge its worst point over the control range."""
    v = corner.vdd
    pts = []
    for i, vc in enumerate(E.vctrl_points(corner, N_VCTRL)):
        p = {"vctrl_v": float(vc), "vhigh_v": run[f"vhigh{i}"], "vlow_v": run[f"vlow{i}"]}
        for edge in EDGES:
            q_vdd, q_ctl = run[f"q{edge}_vdd{i}"], run[f"q{edge}_ctl{i}"]
            p[f"{edge}_fj"] = v * (q_vdd + q_ctl) * 1e15
            p[f"{edge}_ctl_fc"] = q_ctl * 1e15
        pts.append(p)
    return {"corner": corner.name, "vdd": v, "points": pts, **worst_over_control(pts)}


def _rank(x: float) -> float:
    """Sort key of a worst: the larger is worse, a non-number the worst of all (judged, never dropped)."""
    return math.inf if math.isnan(x) else x


def worst_over_control(pts: list[dict]) -> dict:
    """Per edge, the point of the control range with the LARGEST energy of that edge (the row's
    limit is a maximum, <= 15 fJ: the largest energy is the worst) and its Vctrl (pure)."""
    out = {}
    for edge in EDGES:
        worst = max(pts, key=lambda p: _rank(p[f"{edge}_fj"]))
        out[f"{edge}_worst_fj"] = worst[f"{edge}_fj"]
        out[f"{edge}_worst_vctrl_v"] = worst["vctrl_v"]
    return out


def to_figures(data: dict, corners: Sequence[pdk.Corner], stage: str = "schematic") -> list[spec.Figure]:
    """Two figures per corner, one per edge, each its worst over the control range."""
    return [spec.Figure("energy_edge", c.name, data[c.name][f"{edge}_worst_fj"], stage=stage, vdd=c.vdd,
                        part=part, note=f"at Vctrl = {data[c.name][f'{edge}_worst_vctrl_v']:.3g} V")
            for c in corners for edge, part in EDGES.items()]


def second_methods(run: spice.RunResult, corner: pdk.Corner) -> dict:
    """The second methods of one run (egret_taps.energy_model): per control voltage each edge's
    charge model and the period's energy from the saved supply current."""
    return EM.analyse(run.folder, corner.vdd, E.vctrl_points(corner, N_VCTRL), windows(),
                      (T0, T0 + 2 * T_HALF), TRAN_FILE, OP_FILE)


def run(corners: Sequence[pdk.Corner], overrides: dict | None = None, group: str = "element_energy") -> dict:
    """Per corner the bench's result (parse_energy) and, under 'second', the second methods'
    (energy_model.checks holds the two together)."""
    decks = [energy_deck(c, c.name, overrides) for c in corners]
    results = spice.run_decks(decks, group + E.tag(overrides), progress=False)
    return {c.name: {**parse_energy(r, c), "second": second_methods(r, c)} for c, r in zip(corners, results)}


def figures(corners: Sequence[pdk.Corner], quick: bool = False) -> list[spec.Figure]:
    data = run(corners)
    name = "_".join(c.name for c in corners) if len(corners) <= 3 else f"{len(corners)}corners"
    E.write_json(f"element_energy_{name}", data)
    return to_figures(data, corners)


FIXTURE = "tests/cases/second_methods/energy_edge.json"


def write_fixture(path) -> dict:
    """Run the bench with its second methods at the short PVT set, on the schematic and on the
    extracted element, and write both results (the bench's and the second methods', per
    corner) as the stored-results case of tests/test_energy_second_methods.py."""
    import json
    from pathlib import Path

    from .. import pex, unmet
    from . import pex_element
    path = Path(path)           # the command's argument: benches name no folder outside build/
    corners = pdk.pvt_set("short")
    commit = unmet.commit_of()
    stages = {"schematic": run(corners, group="fixture_element_energy"),
              "post_layout": pex_element.run_energy(corners, pex.extracted_subckt(pex_element.CELL),
                                                    group="fixture_pex_element_energy")}
    out = {"figure": "energy_edge", "set": "short", "commit": commit,
           "made_by": f"python -m egret_taps.benches.element_energy --fixture {FIXTURE} "
                      f"(element_energy.write_fixture) at commit {commit}",
           "stages": stages}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(out, indent=1, sort_keys=True) + "\n")
    return out


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description="the energy bench's stored-results case for its second methods")
    ap.add_argument("--fixture", metavar="PATH", required=True, help=f"where to write it ({FIXTURE})")
    write_fixture(ap.parse_args().fixture)
