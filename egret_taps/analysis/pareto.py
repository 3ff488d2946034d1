"""Energy-delay trade of the element's sizing at typical (the milestone-1 energy revision).

`python -m egret_taps.analysis.pareto` walks the element's widths (coordinate descent from
the schematic's sizes, ngspice on the element's own chain bench with size overrides) twice:
minimising the rising-edge energy and the energy of the worse edge (the energy_edge row's
figure at the bottom of the control range), each subject to the rising delay there staying
below a target (the t_rise_min row's limit, and 5 ps either side of it). Every evaluated point is
kept; the front (lowest energy for a given delay) is plotted to
docs/img/energy_delay_pareto.png and written to build/analysis/pareto.json.
MCTL is capped at 4 um: its gate area sets the hold droop (docs/analysis.md).
"""
from __future__ import annotations

import json
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .. import pdk, spec, spice

# device -> (min W, max W) in um explored
RANGES = {"MINV_N": (0.3, 3.0), "MINV_P": (0.15, 2.0), "MSW": (0.5, 6.0), "MCTL": (1.0, 4.0),
          "MPD_N": (0.15, 2.0), "MPD_P": (0.15, 2.0)}
STEPS = (0.8, 1.25)


def evaluate(widths: dict, tag: str) -> dict:
    """Rising delay at Vctrl=0 and the edge energies at typical for one sizing."""
    from ..benches import element_delay as D, element_energy as EN
    ov = {k: {"w": round(v, 3)} for k, v in widths.items()}
    c = pdk.TYPICAL
    rd, re_ = spice.run_decks([D.delay_deck(c, [0.0], "d", ov), EN.energy_deck(c, "e", ov)],
                              f"pareto/{tag}", progress=False, executor=_SERIAL)
    e = EN.parse_energy(re_, c)["points"][0]
    return {"widths": widths, "t_rise_ps": rd["rise0"] * 1e12, "e_rise_fj": e["rise_fj"],
            "e_fall_fj": e["fall_fj"], "e_edge_fj": max(e["rise_fj"], e["fall_fj"])}


class _Serial:
    """Runs decks in the calling thread (the descent parallelises over candidates)."""
    def submit(self, fn, *a):
        class F:
            def __init__(s, v): s.v = v
            def result(s): return s.v
        return F(fn(*a))


_SERIAL = _Serial()


def descend(start: dict, objective: str, t_max_ps: float, iters: int = 12, workers: int | None = None) -> list[dict]:
    cost = lambda p: p[objective] + 2.0 * max(0.0, p["t_rise_ps"] - t_max_ps)
    points = []
    cur = evaluate(start, f"{objective}_start")
    points.append(cur)
    n = 0
    for it in range(iters):
        cands = []
        for dev, (lo, hi) in RANGES.items():
            for f in STEPS:
                w = dict(cur["widths"])
                w[dev] = float(np.clip(w[dev] * f, lo, hi))
                if w != cur["widths"]:
                    cands.append(w)
        with ThreadPoolExecutor(workers or spice.default_workers()) as ex:
            res = list(ex.map(lambda a: evaluate(a[1], f"{objective}_{it}_{a[0]}"), enumerate(cands)))
        points += res
        best = min(res, key=cost)
        print(f"  {objective} iter {it}: t_rise {best['t_rise_ps']:.1f} ps, {objective} {best[objective]:.2f} fJ",
              file=sys.stderr, flush=True)
        if cost(best) >= cost(cur):
            break
        cur = best
    return points


def front(points: list[dict], key: str) -> list[dict]:
    """Lowest `key` energy for each delay: the Pareto front, sorted by delay (pure)."""
    out, best = [], float("inf")
    for p in sorted(points, key=lambda p: p["t_rise_ps"]):
        if p[key] < best:
            out.append(p)
            best = p[key]
    return out


def draw(pts: list[dict], fr: dict, stage: str = "schematic"):
    """main()'s figure (returned, not written): every evaluated sizing and the fronts, energy per
    edge against the rising delay at Vctrl = 0, typical, with the rows' limits from the spec
    (energy_edge in fJ, t_rise_min in ps); the sizings are simulated at `stage` (the element's
    schematic with size overrides)."""
    from ..benches import _plot as P
    plt = P.pyplot()
    rows = spec.load()
    fig, ax = plt.subplots(figsize=(5.2, 3.8), dpi=90)
    for k, lab in (("e_rise_fj", "rising edge"), ("e_edge_fj", "worse of rising and falling")):
        dots, = ax.plot([p["t_rise_ps"] for p in pts], [p[k] for p in pts], ".", ms=2, alpha=0.4,
                        label=f"every sizing evaluated: {lab}")
        ax.plot([p["t_rise_ps"] for p in fr[k]], [p[k] for p in fr[k]], "-o", ms=3, color=dots.get_color(),
                label=f"front: {lab}")
    P.limit_lines(ax, rows["t_rise_min"], vertical=True, color="grey")
    P.limit_lines(ax, rows["energy_edge"], color="r")
    ax.set_xlim(40, 100)
    ax.set_xlabel("rising delay at Vctrl = 0, typical [ps]")
    ax.set_ylabel("energy per edge [fJ]")
    ax.set_title(f"element sizing, {P.stage_text(stage)}: energy vs delay (5 fF + next element load)", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6)
    fig.tight_layout()
    return fig


def main() -> int:
    from . import hand
    s = hand.element_sizes()
    start = {"MINV_N": s.minv_n[0], "MINV_P": s.minv_p[0], "MSW": s.msw[0], "MCTL": s.mctl[0],
             "MPD_N": s.mpd_n[0], "MPD_P": s.mpd_p[0]}
    rows = spec.load()
    t_lim = rows["t_rise_min"].project.value
    pts = []
    for obj in ("e_rise_fj", "e_edge_fj"):
        for t_max in (t_lim - 5.0, t_lim, t_lim + 5.0):
            pts += descend(start, obj, t_max)
    out = pdk.BUILD / "analysis"
    out.mkdir(parents=True, exist_ok=True)
    fr = {k: front(pts, k) for k in ("e_rise_fj", "e_edge_fj")}
    (out / "pareto.json").write_text(json.dumps({"points": pts, "front": fr}, indent=1))
    fig = draw(pts, fr)
    fig.savefig(pdk.REPO / "docs" / "img" / "energy_delay_pareto.png", metadata={"Software": None})
    for k in fr:
        ok = [p for p in fr[k] if rows["t_rise_min"].project.ok(p["t_rise_ps"])]
        best = min(ok, key=lambda p: p[k]) if ok else None
        print(f"{k}: lowest with t_rise {rows['t_rise_min'].project.text()} ps: " + (f"{best[k]:.2f} fJ at {best['t_rise_ps']:.1f} ps" if best else "none"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
