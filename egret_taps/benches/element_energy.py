"""Delay element: energy per edge.

Bench: xschem/egret_element_tb_chain.sch (the delay bench's chain). The DUT alone is fed
through two 0 V ammeters, VQDD (its vdd) and VQCTL (its vctrl). One input pulse gives one
rising and one falling DUT edge; each window holds only that edge:
    rising  window [T0, T0 + T_HALF)          (the input rises at T0, falls at T0 + T_HALF)
    falling window [T0 + T_HALF, T0 + 2 T_HALF)
    E_edge = VDD * (Q_vdd + Q_vctrl) over the window (the control source's charge counted too)
energy_edge = mean of the rising- and falling-edge energies, at the Vctrl that gives the
largest mean (0, VDD/2 and VDD are simulated). The spec row scales its 15 fJ with
(VDD / 1.2 V)^2 (spec.Limit.at); `limit_fj` is the same number for the JSON. Rising and falling energies and the
control charge per edge go to build/element/element_energy_<set>.json.
"""
from __future__ import annotations

from typing import Sequence

from .. import pdk, spec, spice
from . import _element as E
from .element_delay import T0, T_EDGE, T_HALF, T_MAX_STEP

VCTRL_FRACTIONS = (0.0, 0.5, 1.0)
ENERGY_LIMIT_FJ = 15.0       # spec row energy_edge at 1.2 V; scaled with VDD^2 at other supplies


def limit_fj(corner: pdk.Corner) -> float:
    """15 fJ at 1.2 V, scaled with VDD^2 (C V^2) at the other supplies."""
    return ENERGY_LIMIT_FJ * (corner.vdd / 1.2) ** 2


def energy_deck(corner: pdk.Corner, name: str, overrides: dict | None = None) -> spice.Deck:
    t_stop = T0 + 2 * T_HALF
    windows = {"rise": (T0, T0 + T_HALF), "fall": (T0 + T_HALF, T0 + 2 * T_HALF)}
    lines = []
    for i, f in enumerate(VCTRL_FRACTIONS):
        lines.append(f"alter vctl dc={f * corner.vdd:.6g}\ntran 1p {t_stop:.4g} 0 {T_MAX_STEP:.3g}")
        for edge, (a, b) in windows.items():
            lines.append(f"meas tran q{edge}_vdd{i} integ i(vqdd) from={a:.6g} to={b - 1e-12:.6g}\n"
                         f"meas tran q{edge}_ctl{i} integ i(vqctl) from={a:.6g} to={b - 1e-12:.6g}")
        # the DUT output really switched inside each window
        lines.append(f"meas tran vhigh{i} find v(dut_out) at={T0 + T_HALF - 10e-12:.6g}\n"
                     f"meas tran vlow{i} find v(dut_out) at={T0 + 2 * T_HALF - 10e-12:.6g}")
    params = dict(cload=E.CLOAD, vctrl=0.0, t0=T0, tedge=T_EDGE, thalf=T_HALF, tper=2 * T_HALF)
    expect = [f"q{e}_{s}{i}" for i in range(len(VCTRL_FRACTIONS)) for e in ("rise", "fall")
              for s in ("vdd", "ctl")]
    return E.deck(E.TB_CHAIN, corner, params, "\n".join(lines), name, expect, overrides)


def parse_energy(run: spice.RunResult, corner: pdk.Corner) -> dict:
    """Per Vctrl point: rising/falling edge energy (fJ), control charge (fC), output levels."""
    v = corner.vdd
    pts = []
    for i, f in enumerate(VCTRL_FRACTIONS):
        p = {"vctrl_v": f * v, "vhigh_v": run[f"vhigh{i}"], "vlow_v": run[f"vlow{i}"]}
        for edge in ("rise", "fall"):
            q_vdd, q_ctl = run[f"q{edge}_vdd{i}"], run[f"q{edge}_ctl{i}"]
            p[f"{edge}_fj"] = v * (q_vdd + q_ctl) * 1e15
            p[f"{edge}_ctl_fc"] = q_ctl * 1e15
        p["mean_fj"] = (p["rise_fj"] + p["fall_fj"]) / 2
        pts.append(p)
    worst = max(pts, key=lambda p: p["mean_fj"])
    return {"corner": corner.name, "vdd": v, "points": pts, "energy_edge_fj": worst["mean_fj"],
            "rise_fj": worst["rise_fj"], "fall_fj": worst["fall_fj"],
            "worst_vctrl_v": worst["vctrl_v"], "limit_fj": limit_fj(corner)}


def run(corners: Sequence[pdk.Corner], overrides: dict | None = None, group: str = "element_energy") -> dict:
    decks = [energy_deck(c, c.name, overrides) for c in corners]
    results = spice.run_decks(decks, group + E.tag(overrides), progress=False)
    return {c.name: parse_energy(r, c) for c, r in zip(corners, results)}


def figures(corners: Sequence[pdk.Corner], quick: bool = False) -> list[spec.Figure]:
    data = run(corners)
    name = "_".join(c.name for c in corners) if len(corners) <= 3 else f"{len(corners)}corners"
    E.write_json(f"element_energy_{name}", data)
    return [spec.Figure("energy_edge", c.name, data[c.name]["energy_edge_fj"], vdd=c.vdd,
                        note=f"rising {data[c.name]['rise_fj']:.3g} fJ, falling {data[c.name]['fall_fj']:.3g} fJ "
                             f"at Vctrl = {data[c.name]['worst_vctrl_v']:g} V")
            for c in corners]
