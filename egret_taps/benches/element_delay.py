"""Delay element: rising delay against control voltage, and the falling edge held constant.

Bench: xschem/egret_element_tb_chain.sch. An ideal pulse drives two real elements, which
drive the DUT; the DUT drives a real element; 5 fF on every element output. All elements
share the control voltage (as in the line). Delays are 50 %-to-50 % from the DUT input
(dut_in) to its output (dut_out), first rising and first falling edge of one pulse.

One deck per corner and chunk of the control sweep; the sweep is unrolled in the deck's
.control section (alter VCTL, tran, meas, wrdata), so a corner costs one ngspice start-up. Each
point's v(dut_in), v(dut_out) is saved beside the deck (WAVE; the curve's wave_files): the
second method reads the delays from it (egret_taps.delay_check).

Second driver (issue 17): inv_deck / run_inverter_driven, the DUT driven by inverters
(xschem/egret_element_tb_inv.sch) with the same load, one deck at typical, read only from its
waveforms; egret_taps.delay_check holds both against the figures here.

Figures (spec rows):
  t_rise_min    rising delay at Vctrl = 0, at the typical corner (tt 1.2 V 27 C) only
  tuning_ratio  largest / smallest rising delay over the control range (the row's max/min), every corner
  fall_shift    (max - min) / min of the falling delay over the control range, every corner, %
The control range is the spec's (default_conditions.control_range: 0 V .. VDD). Each figure's
note says its edge (EDGE): the rows have no parts.
Curves go to build/element/element_delay_<set>.json and a PNG plot.
"""
from __future__ import annotations

from typing import Callable, Sequence

import numpy as np

from .. import pdk, spec, spice
from . import _element as E

N_VCTRL = 13            # full sweep: 0.1 V steps at 1.2 V
N_VCTRL_QUICK = 5       # quick: 0, VDD/4, ... VDD
T0 = 0.1e-9             # first input edge
T_EDGE = 20e-12         # ideal source edge; the DUT sees the slope of two real elements
T_HALF = 2.5e-9         # > 3 x the slowest rising delay (ss cold, Vctrl = VDD: ~0.5 ns per element)
T_MAX_STEP = 2e-12      # tran max step: 50 %-crossings resolved to well under 1 ps
PLOT = "element_delay_vs_vctrl.png"
TB_INV = "egret_element_tb_inv"   # the second driver: inverters -> DUT -> load element (issue 17)
WAVE = "wave{i}.txt"    # v(dut_in), v(dut_out) of point i, in the deck's run folder


def delay_deck(corner: pdk.Corner, vctrls: Sequence[float], name: str,
               overrides: dict | None = None, edit: Callable[[str], str] | None = None) -> spice.Deck:
    half = corner.vdd / 2
    t_stop = T0 + 2 * T_HALF
    # the waveform of every point (the second method reads it: egret_taps.delay_check); numdgt 7:
    # 8 significant digits, times to 0.1 fs at 5 ns, so the crossings read from the file equal
    # the .meas ones to well under 1 fs (measured 0.05 fs at most)
    lines = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for i, v in enumerate(vctrls):
        lines.append(f"alter vctl dc={v:.6g}\n"
                     f"tran 1p {t_stop:.4g} 0 {T_MAX_STEP:.3g}\n"
                     f"meas tran rise{i} trig v(dut_in) val={half:g} rise=1 targ v(dut_out) val={half:g} rise=1\n"
                     f"meas tran fall{i} trig v(dut_in) val={half:g} fall=1 targ v(dut_out) val={half:g} fall=1\n"
                     # output level just before the falling input edge: full swing at every Vctrl?
                     f"meas tran vhigh{i} find v(dut_out) at={T0 + T_HALF - 10e-12:.6g}\n"
                     f"meas tran vlow{i} find v(dut_out) at={T0 + 2 * T_HALF - 10e-12:.6g}\n"
                     f"wrdata {WAVE.format(i=i)} v(dut_in) v(dut_out)")
    params = dict(cload=E.CLOAD, vctrl=float(vctrls[0]), t0=T0, tedge=T_EDGE, thalf=T_HALF, tper=2 * T_HALF)
    expect = [f"{k}{i}" for i in range(len(vctrls)) for k in ("rise", "fall", "vhigh", "vlow")]
    return E.deck(E.TB_CHAIN, corner, params, "\n".join(lines), name, expect, overrides, edit=edit)


def inv_deck(corner: pdk.Corner, vctrls: Sequence[float], name: str,
             edit: Callable[[str], str] | None = None) -> spice.Deck:
    """The second driver (issue 17): the DUT driven by inverters (TB_INV) instead of two elements,
    the same load, the same sweep and input pulse as delay_deck. No .meas: its delays are read
    from the saved waveforms only (egret_taps.delay_check). `edit`: a change of (a copy of) the
    bench netlist (delay_check.plain_driver: the slew study)."""
    t_stop = T0 + 2 * T_HALF
    lines = ["set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for i, v in enumerate(vctrls):
        lines.append(f"alter vctl dc={v:.6g}\n"
                     f"tran 1p {t_stop:.4g} 0 {T_MAX_STEP:.3g}\n"
                     f"wrdata {WAVE.format(i=i)} v(dut_in) v(dut_out)")
    lines.append(f"echo RESULT points {len(vctrls)}")
    params = dict(cload=E.CLOAD, vctrl=float(vctrls[0]), t0=T0, tedge=T_EDGE, thalf=T_HALF, tper=2 * T_HALF)
    return E.deck(TB_INV, corner, params, "\n".join(lines), name, ["points"], edit=edit)


def run_inverter_driven(corner: pdk.Corner = pdk.TYPICAL, n: int = N_VCTRL, group: str = "element_delay_inv",
                        edit: Callable[[str], str] | None = None) -> dict:
    """The inverter-driven deck at `corner` over n points of the control range (the full sweep's
    points by default, so that each is compared with the element-driven one at the same Vctrl):
    {corner, vdd, vctrl_v, wave_files, seconds} (one deck, one ngspice start-up)."""
    vctrls = [float(v) for v in E.vctrl_points(corner, n)]
    r, = spice.run_decks([inv_deck(corner, vctrls, corner.name, edit)], group, progress=False)
    if r["points"] != len(vctrls):
        raise spice.SimulationError(f"{r.folder}: {r['points']:g} points written, not {len(vctrls)}")
    return {"corner": corner.name, "vdd": corner.vdd, "vctrl_v": vctrls, "seconds": r.seconds,
            "wave_files": [str(r.folder / WAVE.format(i=i)) for i in range(len(vctrls))]}


def parse_delay(run: spice.RunResult, vctrls: Sequence[float]) -> dict:
    n = len(vctrls)
    return {"vctrl_v": [float(v) for v in vctrls],
            "rise_ps": [run[f"rise{i}"] * 1e12 for i in range(n)],
            "fall_ps": [run[f"fall{i}"] * 1e12 for i in range(n)],
            "vhigh_v": [run[f"vhigh{i}"] for i in range(n)],
            "vlow_v": [run[f"vlow{i}"] for i in range(n)],
            "wave_files": [str(run.folder / WAVE.format(i=i)) for i in range(n)]}


CURVE_KEYS = ("vctrl_v", "rise_ps", "fall_ps", "vhigh_v", "vlow_v", "wave_files")


def summarise(curve: dict) -> dict:
    """The spec figures of one corner's curve (pure).

    tuning_ratio: the row's words, "max/min": the LARGEST rising delay over the control range
    over the SMALLEST (>= 1 by construction). Every delay between the two is reachable (the delay
    is continuous in Vctrl), so this is the tuning range whatever the shape of the law; for the
    monotonic law of the element (tests/test_element.py::test_delay_vs_control) it is the delay
    at the top of the range over that at the bottom.
    fall_shift_pct: the row's "(max - min) / min" of the falling delay, >= 0 by construction.
    A non-number anywhere in a curve makes its figures non-numbers (np.max / np.min keep NaN)."""
    rise, fall = np.array(curve["rise_ps"], dtype=float), np.array(curve["fall_ps"], dtype=float)
    v = np.array(curve["vctrl_v"])
    lo, hi = spec.control_range(curve["vdd"])
    if not (np.isclose(v[0], lo) and np.isclose(v[-1], hi)):
        raise ValueError(f"the sweep must span the control range {lo:g} .. {hi:g} V (spec), not {v[0]:g} .. {v[-1]:g} V")
    return {"rise_at_0_ps": float(rise[0]), "rise_at_vdd_ps": float(rise[-1]),
            "tuning_ratio": float(np.max(rise) / np.min(rise)),
            "fall_shift_pct": float(100 * (np.max(fall) - np.min(fall)) / np.min(fall)),
            "fall_mean_ps": float(fall.mean()),
            # the worst output levels: the LOWEST high level, the HIGHEST low level
            "min_high_frac": float(np.min(curve["vhigh_v"]) / curve["vdd"]),
            "max_low_frac": float(np.max(curve["vlow_v"]) / curve["vdd"])}


def run(corners: Sequence[pdk.Corner], quick: bool = False, overrides: dict | None = None,
        group: str = "element_delay", edit: Callable[[str], str] | None = None, label: str = "") -> dict:
    """Curves per corner name: vctrl, rising/falling delay, output levels, and the summary.
    `overrides`: device sizes of a sizing study; `edit` (named `label` in the run folder): a
    test's patch of a copy of the bench netlist."""
    if edit is not None and not label:
        raise ValueError("element_delay.run: an edit needs a label (its run folder's name)")
    n = N_VCTRL_QUICK if quick else N_VCTRL
    # split each corner's sweep in two decks so that 3 corners keep 2+ workers busy
    n_chunks = 1 if quick else 2
    decks, index = [], []
    for c in corners:
        for j, part in enumerate(spice.chunks(list(E.vctrl_points(c, n)), n_chunks)):
            decks.append(delay_deck(c, part, f"{c.name}_{j}", overrides, edit))
            index.append((c, part))
    results = spice.run_decks(decks, group + E.tag(overrides) + (f"_{label}" if label else ""), progress=False)
    curves: dict = {}
    for (c, part), r in zip(index, results):
        p = parse_delay(r, part)
        cur = curves.setdefault(c.name, {"corner": c.name, "process": c.process, "vdd": c.vdd,
                                         "temp": c.temp, "vctrl_v": [], "rise_ps": [], "fall_ps": [],
                                         "vhigh_v": [], "vlow_v": [], "wave_files": []})
        for k in CURVE_KEYS:
            cur[k] += p[k]
    for cur in curves.values():
        cur["summary"] = summarise(cur)
    return curves


# which edge each figure is (the rows have no parts: the figure's note says it, and the
# cross-check's table prints it as the part)
EDGE = {"t_rise_min": "rising edge, Vctrl at the control range's minimum",
        "tuning_ratio": "rising edge, max/min over the control range",
        "fall_shift": "falling edge, (max - min)/min over the control range"}


def to_figures(curves: dict, corners: Sequence[pdk.Corner], stage: str = "schematic") -> list[spec.Figure]:
    figs = []
    for c in corners:
        s = curves[c.name]["summary"]
        if spec.judged_at("t_rise_min", c):          # the row's words: typical only
            figs.append(spec.Figure("t_rise_min", c.name, s["rise_at_0_ps"], stage=stage, vdd=c.vdd,
                                    note=EDGE["t_rise_min"]))
        figs.append(spec.Figure("tuning_ratio", c.name, s["tuning_ratio"], stage=stage, vdd=c.vdd,
                                note=EDGE["tuning_ratio"]))
        figs.append(spec.Figure("fall_shift", c.name, s["fall_shift_pct"], stage=stage, vdd=c.vdd,
                                note=EDGE["fall_shift"]))
    return figs


def draw(curves: dict, stage: str = "schematic"):
    """plot()'s figure (returned, not written): three panels, each of a row in its unit with the
    row's limit from the spec. Delays against Vctrl (t_rise_min: the rising delay at Vctrl = 0,
    typical); the rising delay over its smallest (tuning_ratio: the curve's largest value is the
    row's max/min); the falling delay's rise over its smallest, % (fall_shift: the curve's largest
    value is the row's (max - min) / min). `stage`: the stage of the curves (to_figures')."""
    from . import _plot as P
    plt = P.pyplot()
    rows = spec.load()
    fig, (a0, a1, a2) = plt.subplots(1, 3, figsize=(11.0, 4.6), dpi=90)
    for k, (name, cur) in enumerate(curves.items()):
        col = f"C{k}"
        v = cur["vctrl_v"]
        rise, fall = np.array(cur["rise_ps"], dtype=float), np.array(cur["fall_ps"], dtype=float)
        a0.plot(v, rise, "o-", ms=3, color=col, label=f"rising, {name}")
        a0.plot(v, fall, "--", color=col, label=f"falling, {name}")
        a1.plot(v, rise / np.min(rise), "o-", ms=3, color=col, label=f"rising, {name}")
        a2.plot(v, 100 * (fall - np.min(fall)) / np.min(fall), "o-", ms=3, color=col, label=f"falling, {name}")
    P.limit_lines(a0, rows["t_rise_min"], where="rising at Vctrl = 0, typical")
    P.limit_lines(a1, rows["tuning_ratio"], where="on the curve's largest")
    P.limit_lines(a2, rows["fall_shift"], where="on the curve's largest")
    for ax, ylabel in ((a0, "delay, 50 % to 50 % [ps]"), (a1, "rising delay / smallest [ratio]"),
                       (a2, "falling delay - smallest [% of smallest]")):
        ax.set_xlabel("Vctrl [V]")
        ax.set_ylabel(ylabel, fontsize=8)
        ax.grid(alpha=0.3)
        ax.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.21))
    a0.set_title("delay (t_rise_min)", fontsize=8)
    a1.set_title("tuning ratio (max/min)", fontsize=8)
    a2.set_title("falling-delay shift", fontsize=8)
    fig.suptitle(f"egret_element, {P.stage_text(stage)}: delay vs control (load: next element + 5 fF)",
                 fontsize=9)
    fig.tight_layout()
    return fig


def plot(curves: dict, path, stage: str = "schematic"):
    """draw() written to `path`; returns the figure (closed)."""
    fig = draw(curves, stage)
    import matplotlib.pyplot as plt
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)
    return fig


def figures(corners: Sequence[pdk.Corner], quick: bool = False) -> list[spec.Figure]:
    curves = run(corners, quick)
    name = "quick" if quick else "_".join(c.name for c in corners) if len(corners) <= 3 else f"{len(corners)}corners"
    E.write_json(f"element_delay_{name}", curves)
    E.OUT_DIR.mkdir(parents=True, exist_ok=True)
    plot(curves, E.OUT_DIR / f"element_delay_{name}.png")
    # the plot docs/img shows is the short PVT set, full sweep: written under build/, copied to
    # docs/img by make datasheet and the sign-off (egret_taps.views.handover), never by a run
    if not quick and tuple(corners) == pdk.pvt_set("short"):
        plot(curves, E.OUT_DIR / PLOT)
    return to_figures(curves, corners)
