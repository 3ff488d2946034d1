"""16-tap line: DNL and INL over Monte Carlo (device mismatch), 30 fixed seeds.

Bench: xschem/egret_line_tb_taps.sch (line + multiplexer input + 2 fF on every tap, as line_taps),
at the corner's `mos_<p>_mismatch` sections of cornerMOSlv.lib (pdk.lib_lines(p, mismatch=True)).

How mismatch is sampled: in the kit's *_mismatch sections every sg13_lv_nmos/pmos instance gets its
own threshold (and mobility) offsets drawn by `agauss(...)` when the netlist is parsed (Pelgrom:
sigma scales with 1/sqrt(W L); nmos delvto sigma 3.9 mV um, pmos 2.2 mV um). Inside one ngspice
process a `.control` loop does `setseed N` then `reset` then `tran` for each seed: `reset` re-parses
the parameters, so every seed is a new, independent draw for every transistor of the 18 elements and
the multiplexer, and the same seed gives the same sample bit for bit
(tests/test_runner.py::test_mismatch_seeds_are_reproducible_and_different). Seeds: spice.mc_seeds(30),
split over the workers (spice.chunks), one ngspice process per worker.

Vctrl is held at the nominal lock point of the corner (line_taps' lock loop without mismatch): the
DLL locks the total, so DNL/INL use the end-point definition per sample:
  LSB' = (t16 - t0)/16,  DNL_k = (t_k - t_(k-1))/LSB' - 1,  INL_k = (t_k - t0)/LSB' - k,  k = 1..16
The figures are the worst |DNL| and |INL| over the 16 taps and the 30 samples.
Figures: dnl_mc, inl_mc at every corner asked for (CI: the short set; sign-off: all 45). Samples go to
build/line/line_dnl_inl_<corner>.json, the distribution to docs/img/line_dnl_inl_mc.png.
"""
from __future__ import annotations

from typing import Sequence

import numpy as np

from .. import pdk, spec, spice
from . import _line as L
from . import line_taps

N_SEEDS = int(spec.load()["dnl_mc"].condition("samples"))       # 30 fixed seeds, the row's condition
T0 = 0.3e-9
T_STOP = T0 + 2.9e-9      # tap16 rises ~2.3 ns after t0 at lock
PLOT = "line_dnl_inl_mc.png"


def mc_deck(corner: pdk.Corner, vctrl: float, seeds: Sequence[int], name: str) -> spice.Deck:
    half = corner.vdd / 2
    lines, expect = [], []
    for j, seed in enumerate(seeds):
        lines.append(f"setseed {seed}\nreset\ntran 10p {T_STOP:.4g}")
        for k in range(L.NTAPS):
            lines.append(f"meas tran s{j}r{k} when v(tap{k})={half:g} rise=1")
            expect.append(f"s{j}r{k}")
    params = dict(vctrl=vctrl, t0=T0, tedge=30e-12, thigh=4e-9, tper=10e-9, cwire=L.CWIRE, cout=L.COUT)
    return L.deck(L.TB_TAPS, corner, params, "\n".join(lines), name, expect, mismatch=True)


def run(corner: pdk.Corner, vctrl: float, n: int = N_SEEDS, group: str = "line_dnl_inl") -> dict:
    seeds = spice.mc_seeds(n)
    parts = spice.chunks(seeds, spice.default_workers())
    decks = [mc_deck(corner, vctrl, part, f"{corner.name}_{i}") for i, part in enumerate(parts)]
    results = spice.run_decks(decks, group, progress=False)
    samples = []
    for part, r in zip(parts, results):
        for j, seed in enumerate(part):
            t = np.array([r[f"s{j}r{k}"] for k in range(L.NTAPS)])
            dnl, inl, lsb = L.dnl_inl(t)
            samples.append({"seed": seed, "t_ps": ((t - t[0]) * 1e12).tolist(), "lsb_ps": lsb * 1e12,
                            "dnl_lsb": dnl.tolist(), "inl_lsb": inl.tolist()})
    return summarise(samples, corner, vctrl)


def summarise(samples: list[dict], corner: pdk.Corner, vctrl: float) -> dict:
    dnl = np.array([s["dnl_lsb"] for s in samples])
    inl = np.array([s["inl_lsb"] for s in samples])
    lsb = np.array([s["lsb_ps"] for s in samples])
    steps = np.diff(np.array([s["t_ps"] for s in samples]), axis=1)
    return {"corner": corner.name, "vctrl_v": vctrl, "n": len(samples), "samples": samples,
            "dnl_worst_lsb": float(np.abs(dnl).max()), "inl_worst_lsb": float(np.abs(inl).max()),
            "dnl_sigma_lsb": float(dnl.std(ddof=1)), "inl_sigma_max_lsb": float(inl.std(axis=0, ddof=1).max()),
            "step_sigma_ps": float(steps.std(ddof=1)), "lsb_mean_ps": float(lsb.mean()),
            "lsb_sigma_ps": float(lsb.std(ddof=1)), "total_sigma_ps": float(16 * lsb.std(ddof=1))}


def draw(data: dict, stage: str = "schematic"):
    """plot()'s figure (returned, not written): DNL and INL of every tap and sample, per corner
    (the samples of a corner one trace), with the rows' limits (dnl_mc, inl_mc: on the magnitude,
    at + and -) in LSB; the title names `stage` (to_figures')."""
    from . import _plot as P
    plt = P.pyplot()
    rows = spec.load()
    fig, axs = plt.subplots(1, 2, figsize=(7.2, 3.8), dpi=90)
    for name, d in data.items():
        dnl = np.array([s["dnl_lsb"] for s in d["samples"]])
        inl = np.array([s["inl_lsb"] for s in d["samples"]])
        k = np.arange(1, dnl.shape[1] + 1)
        axs[0].plot(np.repeat(k[None, :], len(dnl), 0).ravel(), dnl.ravel(), ".", ms=2, alpha=0.5,
                    label=f"DNL, {d['n']} samples, {name}: worst {d['dnl_worst_lsb']:.3f} LSB")
        # every sample a polyline, one trace per corner (NaN between the samples)
        gap = np.full((len(inl), 1), np.nan)
        axs[1].plot(np.hstack([np.repeat(k[None, :], len(inl), 0), gap]).ravel(), np.hstack([inl, gap]).ravel(),
                    "-", lw=0.6, alpha=0.5, label=f"INL, {d['n']} samples, {name}: worst {d['inl_worst_lsb']:.3f} LSB")
    axs[0].set_title("DNL", fontsize=8)
    axs[1].set_title("INL (end-point)", fontsize=8)
    for ax, row in zip(axs, (rows["dnl_mc"], rows["inl_mc"])):
        P.limit_lines(ax, row, symmetric=True, where="on |DNL|" if row.key == "dnl_mc" else "on |INL|")
        lim = max(row.project.value, row.spec_limit.value)
        ax.set_xlabel("tap k")
        ax.set_ylabel(row.unit)
        ax.grid(alpha=0.3)
        ax.set_ylim(-1.1 * lim, 1.1 * lim)
        ax.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    fig.suptitle(f"16-tap line, {P.stage_text(stage)}: DNL and INL over Monte Carlo (device mismatch)", fontsize=9)
    fig.tight_layout()
    return fig


def plot(data: dict, path, stage: str = "schematic"):
    """draw() written to `path`; returns the figure (closed)."""
    import matplotlib.pyplot as plt
    fig = draw(data, stage)
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)
    return fig


def to_figures(data: dict) -> list[spec.Figure]:
    """Worst |DNL| and |INL| over the taps and the samples, per corner (name: its corner)."""
    figs = []
    for name, d in data.items():
        note = f"{d['n']} mismatch samples, worst over taps and samples"
        figs.append(spec.Figure("dnl_mc", name, d["dnl_worst_lsb"], vdd=d.get("vdd"), note=note))
        figs.append(spec.Figure("inl_mc", name, d["inl_worst_lsb"], vdd=d.get("vdd"), note=note))
    return figs


N_SEEDS_QUICK = 6        # make quick: a few seeds (the figure's note names how many); never the row's figure


def figures(corners: Sequence[pdk.Corner], quick: bool = False) -> list[spec.Figure]:
    """The row's N_SEEDS samples per corner; quick: N_SEEDS_QUICK, under names of their own (the
    datasheet's sample files and plot stay the full run's). The plot docs/img shows (typical) is
    written under build/ and copied there by make datasheet and the sign-off, never by a run."""
    cs = list(corners)
    tag = "_quick" if quick else ""
    taps = line_taps.run(cs, group=f"line_dnl_inl{tag}_lock")
    data = {}
    for c in cs:
        d = run(c, taps[c.name]["vctrl_lock_v"], n=N_SEEDS_QUICK if quick else N_SEEDS, group=f"line_dnl_inl{tag}")
        d["vdd"] = c.vdd
        data[c.name] = d
        L.write_json(f"line_dnl_inl{tag}_{c.name}", d)
    L.OUT_DIR.mkdir(parents=True, exist_ok=True)
    if "typical" in data:
        plot({"typical": data["typical"]}, L.OUT_DIR / (PLOT.replace(".png", "_quick.png") if quick else PLOT))
    return to_figures(data)
