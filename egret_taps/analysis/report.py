"""Hand analysis beside simulation of the first-cut element (`make analysis`).

Runs the hand-analysis model (egret_taps.analysis.hand) at the short PVT set and the
element's benches at typical, writes build/analysis/hand_report.md and .json, and the
tuning-law plot (hand vs simulation) to docs/img/tuning_law_hand_vs_sim.png.
The tolerances below are the ones docs/analysis.md states; tests/test_hand_analysis.py
holds the comparison to them.
"""
from __future__ import annotations

import json
import math
import sys

import numpy as np

from .. import devcurrents, pdk
from . import hand

# Agreement the report claims between hand analysis and simulation (relative error).
# Why each is what it is: docs/analysis.md, section "Hand analysis beside simulation".
TOLERANCE = {
    "t_rise_min": 0.30,     # switch-level model; the input slope term is approximate
    "t_rise_max": 0.35,     # charge sharing from node x left out (speeds the slow end)
    "tuning_ratio": 0.30,
    "tuning_ratio_mctl_wmin": 0.35,
    "t_fall": 0.40,         # contention with the still-on pull-up and the slow inb edge
    "e_rise": 0.30,         # crowbar current left out
    "e_fall": 0.45,         # crowbar in the select inverter left out
    "e_mean": 0.30,
}
# Figures held to a factor, both ways (hand / simulation within [1/f, f]).
FACTOR = {
    "leak_line16": 2.5,     # per-um leakage of a 1-um device scaled to each width
}


def simulated_typical() -> dict:
    """First-cut element simulated at typical with the element benches."""
    from ..benches import element_delay, element_energy, element_leakage
    corner = pdk.TYPICAL
    cur = element_delay.run([corner], quick=False, group="analysis_element_delay")[corner.name]
    # sizing study: MCTL at one finger of the model's minimum width (the narrow-width curve)
    narrow = element_delay.run([corner], quick=True, overrides={"MCTL": {"w": pdk.model_wmin(pdk.PMOS), "ng": 1}},
                               group="analysis_element_delay")[corner.name]
    en = element_energy.run([corner], group="analysis_element_energy")[corner.name]
    p0 = en["points"][0]
    sim = {"t_rise_min": cur["summary"]["rise_at_0_ps"] * 1e-12,
           "t_rise_max": cur["summary"]["rise_at_vdd_ps"] * 1e-12,
           "tuning_ratio": cur["summary"]["tuning_ratio"],
           "tuning_ratio_mctl_wmin": narrow["summary"]["tuning_ratio"],
           "t_fall": cur["fall_ps"][0] * 1e-12,
           "e_rise": p0["rise_fj"] * 1e-15, "e_fall": p0["fall_fj"] * 1e-15, "e_mean": (p0["rise_fj"] + p0["fall_fj"]) / 2 * 1e-15,
           "curve_v": cur["vctrl_v"], "curve_rise_s": [x * 1e-12 for x in cur["rise_ps"]]}
    # the element bench's line of 16 elements (xschem/egret_element_tb_line16.sch), worst
    # of input low / high and Vctrl: the hand figure is 16 x one element's worst leakage
    lk = element_leakage.run([corner])[corner.name]
    sim["leak_line16"] = lk["line_worst_na"] * 1e-9
    # the same figure a second way (issue 17): the sum of the device currents of the 16
    # elements' supply at each point, its worst; held to the ammeter by the hand-analysis test
    sim["leak_line16_checks"] = devcurrents.element_checks(lk)
    return sim


def hand_typical(s: hand.ElementSizes | None = None) -> dict:
    s = s or hand.element_sizes()
    d = hand.device_data(pdk.TYPICAL)
    e = hand.energy(s, d)
    return {"t_rise_min": float(hand.t_rise(0.0, s, d)), "t_rise_max": float(hand.t_rise(d.corner.vdd, s, d)),
            "tuning_ratio": hand.tuning_ratio(s, d), "tuning_ratio_mctl_wmin": hand.tuning_ratio(s, d, narrow=True),
            "t_fall": hand.t_fall(s, d), "e_rise": e["rise"], "e_fall": e["fall"], "e_mean": e["mean"],
            "leak_line16": hand.N_TAPS * hand.leakage(s, d)["worst"]}


def compare(hand_fig: dict, sim_fig: dict) -> list[dict]:
    """Rows: figure, hand, simulation, relative error, tolerance (and its text), within (pure).
    Every figure of TOLERANCE and FACTOR is compared: a missing one is a KeyError."""
    rows = []
    for k, tol in TOLERANCE.items():
        h, sm = hand_fig[k], sim_fig[k]
        err = (h - sm) / sm
        rows.append({"figure": k, "hand": h, "sim": sm, "error": err, "tolerance": tol,
                     "tolerance_text": f"{100 * tol:.0f} %", "within": abs(err) <= tol})
    for k, f in FACTOR.items():
        h, sm = hand_fig[k], sim_fig[k]
        rows.append({"figure": k, "hand": h, "sim": sm, "error": (h - sm) / sm, "tolerance": f,
                     "tolerance_text": f"factor {f:g}", "within": 1.0 / f <= h / sm <= f})
    return rows


def draw_tuning_law(hand_v, hand_rise_s, sim: dict, stage: str = "schematic"):
    """plot_tuning_law()'s figure (returned, not written): the hand model's rising delay against
    Vctrl at typical beside the simulated curve (`sim`: curve_v, curve_rise_s; simulated at
    `stage`), the lock point (1 LSB of the line) and the t_rise_min row's limit (its figure is the
    rising delay at Vctrl = 0, typical) from the spec, in ps."""
    from .. import spec
    from ..benches import _plot as P
    plt = P.pyplot()
    fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=90)
    ax.plot(hand_v, np.asarray(hand_rise_s) * 1e12, "-", label="hand analysis")
    ax.plot(sim["curve_v"], np.array(sim["curve_rise_s"]) * 1e12, "o", ms=3,
            label=f"ngspice, first cut, {P.stage_text(stage)}")
    ax.axhline(hand.LSB * 1e12, color="grey", lw=0.8, ls=":",
               label=f"lock point: 1 LSB = {hand.LSB * 1e12:g} ps (the line's total / 16)")
    ax.text(0.02, hand.LSB * 1e12 * 1.04, f"lock point {hand.LSB * 1e12:g} ps", fontsize=7, color="grey")
    P.limit_lines(ax, spec.load()["t_rise_min"], where="at Vctrl = 0")
    ax.set_xlabel("Vctrl [V]")
    ax.set_ylabel("rising delay [ps]")
    ax.set_title(f"tuning law at typical (tt, 1.2 V, 27 C): hand vs {P.stage_text(stage)}", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6)
    fig.tight_layout()
    return fig


def plot_tuning_law(s, sim: dict, path, stage: str = "schematic") -> None:
    import matplotlib.pyplot as plt
    d = hand.device_data(pdk.TYPICAL)
    v = np.linspace(0, d.corner.vdd, 121)
    fig = draw_tuning_law(v, hand.t_rise(v, s, d), sim, stage)
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)


def _fmt(k, x):
    if k.startswith("t_"):
        return f"{x * 1e12:.1f} ps"
    if k.startswith("e_"):
        return f"{x * 1e15:.2f} fJ"
    if k.startswith("leak"):
        return f"{x * 1e9:.3g} nA"
    return f"{x:.3g}"


def main() -> int:
    out = pdk.BUILD / "analysis"
    out.mkdir(parents=True, exist_ok=True)
    s = hand.element_sizes()
    per_corner = {c.name: hand.summary(c, s) for c in pdk.pvt_set("short")}
    sim = simulated_typical()
    rows = compare(hand_typical(s), sim)
    sym = hand.tuning_law_symbolic()
    lines = ["# Hand analysis beside simulation (generated by `make analysis`)", "",
             f"Element sizes (from the netlist): {json.dumps({k: v for k, v in s.__dict__.items()})}", "",
             "## Typical: hand vs first-cut simulation", "",
             "| figure | hand | simulation | error | tolerance | within |", "|---|---|---|---|---|---|"]
    for r in rows:
        lines.append(f"| {r['figure']} | {_fmt(r['figure'], r['hand'])} | {_fmt(r['figure'], r['sim'])} | "
                     f"{100 * r['error']:+.0f} % | {r['tolerance_text']} | {'yes' if r['within'] else 'NO'} |")
    lines += ["", "## Hand analysis over the short PVT set", ""]
    keys = [k for k in per_corner["typical"] if k not in ("corner",)]
    lines.append("| quantity | " + " | ".join(per_corner) + " |")
    lines.append("|---|" + "---|" * len(per_corner))
    for k in keys:
        lines.append(f"| {k} | " + " | ".join(f"{per_corner[c].get(k, math.nan):.4g}" for c in per_corner) + " |")
    lines += ["", "## Tuning law (sympy)", "", f"t(Vc) = {sp_str(sym['t'])}", "",
              f"dt/dVc = {sp_str(sym['slope'])}", "", f"ratio = {sp_str(sym['ratio'])}", ""]
    (out / "hand_report.md").write_text("\n".join(lines))
    (out / "hand_report.json").write_text(json.dumps({"per_corner": per_corner, "typical_vs_sim": rows,
                                                      "sizes": s.__dict__}, indent=1, default=float))
    img = pdk.REPO / "docs" / "img"
    img.mkdir(parents=True, exist_ok=True)
    plot_tuning_law(s, sim, img / "tuning_law_hand_vs_sim.png")
    print("\n".join(lines))
    return 0 if all(r["within"] for r in rows) else 1


def sp_str(e) -> str:
    import sympy as sp
    return sp.sstr(e)


if __name__ == "__main__":
    sys.exit(main())
