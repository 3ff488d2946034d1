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
"""
from __future__ import annotations

import math
from typing import Sequence


from .. import pdk, spec, spice
from . import _element as E
from .element_delay import T0, T_EDGE, T_HALF, T_MAX_STEP

N_VCTRL = 3                  # bottom, middle, top of the control range (the energy grows to the top)
EDGES = {"rise": "rising edge", "fall": "falling edge"}


def energy_deck(corner: pdk.Corner, name: str, overrides: dict | None = None) -> spice.Deck:
    t_stop = T0 + 2 * T_HALF
    windows = {"rise": (T0, T0 + T_HALF), "fall": (T0 + T_HALF, T0 + 2 * T_HALF)}
    lines = []
    for i, v in enumerate(E.vctrl_points(corner, N_VCTRL)):
        lines.append(f"alter vctl dc={v:.6g}\ntran 1p {t_stop:.4g} 0 {T_MAX_STEP:.3g}")
        for edge, (a, b) in windows.items():
            lines.append(f"meas tran q{edge}_vdd{i} integ i(vqdd) from={a:.6g} to={b - 1e-12:.6g}\n"
                         f"meas tran q{edge}_ctl{i} integ i(vqctl) from={a:.6g} to={b - 1e-12:.6g}")
        # the DUT output really switched inside each window
        lines.append(f"meas tran vhigh{i} find v(dut_out) at={T0 + T_HALF - 10e-12:.6g}\n"
                     f"meas tran vlow{i} find v(dut_out) at={T0 + 2 * T_HALF - 10e-12:.6g}")
    params = dict(cload=E.CLOAD, vctrl=0.0, t0=T0, tedge=T_EDGE, thalf=T_HALF, tper=2 * T_HALF)
    expect = [f"q{e}_{s}{i}" for i in range(N_VCTRL) for e in ("rise", "fall")
              for s in ("vdd", "ctl")]
    return E.deck(E.TB_CHAIN, corner, params, "\n".join(lines), name, expect, overrides)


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


def run(corners: Sequence[pdk.Corner], overrides: dict | None = None, group: str = "element_energy") -> dict:
    decks = [energy_deck(c, c.name, overrides) for c in corners]
    results = spice.run_decks(decks, group + E.tag(overrides), progress=False)
    return {c.name: parse_energy(r, c) for c, r in zip(corners, results)}


def figures(corners: Sequence[pdk.Corner], quick: bool = False) -> list[spec.Figure]:
    data = run(corners)
    name = "_".join(c.name for c in corners) if len(corners) <= 3 else f"{len(corners)}corners"
    E.write_json(f"element_energy_{name}", data)
    return to_figures(data, corners)
