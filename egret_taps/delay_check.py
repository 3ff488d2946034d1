"""Second methods of the delay element's figures (issue 17): minimum rising delay (t_rise_min),
tuning ratio and falling-delay shift. Pure post-processing; the decks are the bench's
(egret_taps.benches.element_delay).

The bench measures each point's delays with ngspice `.meas` (trig/targ at VDD/2) and reports
the figures through element_delay.summarise. Two other ways to the same numbers:

1. The same run, read another way. Each point of the bench's sweep saves v(dut_in) and
   v(dut_out) (`wrdata`, element_delay.WAVE); `point` reads it with the one shared reader
   (egret_taps.wave) and takes the rising delay as the first rising VDD/2 crossing of dut_out
   after the first rising VDD/2 crossing of dut_in (falling alike), and the DUT's input slew
   (10-90 %) around that edge. `figures` computes the three figures from those curves, written
   out here again (not element_delay.summarise). `same_run_checks` holds every point's delays
   and each reported figure to them. Both methods interpolate linearly between the same time
   points; the file keeps 8 significant digits (`option numdgt=7`: 0.1 fs at 5 ns), so they agree
   to about a femtosecond (measured: at most 0.05 fs at every point of the short set, before
   and after layout).

2. Another driver. The DUT driven by inverters (xschem/egret_element_tb_inv.sch, from
   egret_taps.schgen: a plain inverter, then an inverter whose pull-up is starved by a pFET on
   vctrl) instead of two elements, the same load (the next element + 5 fF), one deck at typical
   (element_delay.run_inverter_driven). Its delays come from its waveforms by `point`; its figures
   by `figures`; `driver_checks` holds them to the element-driven bench's within tolerances set
   by the measured difference of the DUT's input slew between the two drivers (below, RISE_TOL
   etc.), and holds that slew difference itself (the tolerances' premise).

Which edge each figure is: t_rise_min and tuning_ratio are the rising edge, fall_shift the
falling edge (element_delay.EDGE; each check's `part`).

    python -m egret_taps.delay_check --fixture     writes tests/cases/second_methods/element_delay.json
    python -m egret_taps.delay_check --slew-study  the slews and delays the driver tolerances quote
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path
from typing import Sequence

from . import crosscheck as X
from . import pdk, spec, unmet, wave
from .benches.element_delay import EDGE

KEYS = ("t_rise_min", "tuning_ratio", "fall_shift")
UNIT = {"t_rise_min": "ps", "tuning_ratio": "", "fall_shift": "%"}
LEVEL = 0.5            # delays between the VDD/2 crossings (the bench's .meas val = VDD/2)
SLEW = (0.1, 0.9)      # the DUT's input slew: 10 % to 90 % of VDD

MEAS = ".meas (ngspice)"
WAVES = "wrdata + egret_taps.wave"
INV = "inverter-driven deck, wrdata + egret_taps.wave"
ELEM_SLEW = "element-driven, wrdata + egret_taps.wave"

# --- 1. the same run: .meas against the saved waveform -------------------------------------
MEAS_TOL_PS = 0.01
MEAS_WHY = ("the same waveform samples, both interpolated linearly at VDD/2; wrdata keeps 8 significant "
            "digits (0.1 fs at 5 ns); measured at most 0.05 fs over the short set's 39 points before layout "
            "and its 15 after; allowed 0.01 ps per delay and what that makes of each figure")

# --- 2. the inverter-driven deck, typical ----------------------------------------------------
# Every number here from `python -m egret_taps.delay_check --slew-study` (the element and benches
# of commit 1e512a5; the same values as the stored run's in tests/cases/second_methods/).
# The DUT's input slew (10-90 %) at typical, element-driven / inverter-driven (13 points):
# rising 47.6 / 58.1 ps at Vctrl = 0,
# 61.0 / 69.5 at 0.5 V, 474 / 514 at 0.8 V, 675 / 733 at VDD (+22 % at most, +10.5 ps at 0 V);
# falling 144.5 / 150.0 ps at 0 V to 144.2 / 148.1 at VDD (+3.8 % at most).
# The DUT's delay against its input slew (the plain-inverter variant, plain_driver): rising
# at Vctrl = 0, 75.1 ps slew: 51.28 ps against 45.57 ps at 47.6 ps (0.21 ps per ps of slew);
# falling, 130.3 ps slew: 203.60 ps against 208.13 ps at 144.5 ps (0.32 ps per ps). (That variant
# gives 75-76 ps rising slew at every vctrl, so 156.10 ps at VDD against 208.14 ps, -25 %, and a
# tuning ratio of 3.04 against 4.57, -33 %: too far to tell a halving, hence the starved stage.)
# So the slew difference should move the rising delay by about 0.21 x 10.5 = 2.2 ps at 0 V
# (4.8 % of 45.6 ps; measured +1.13 ps, +2.5 %, the most over the 13 points) and the falling
# delay by about 0.32 x 5.5 = 1.8 ps (0.9 %; measured +2.0..+2.1 ps, +1.0 %: the 10-90 % slew is
# not all of the edge's shape). Each tolerance is about twice the larger of estimate and
# measurement, and far from the 50 % / 100 % of a halved or doubled delay.
SLEW_WHY = ("the drivers differ: the inverter's pull-up is starved by a pFET on vctrl so the slew follows "
            "vctrl as the element's output does; measured +22 % rising at 0 V (58.1 / 47.6 ps), +8.6 % at "
            "VDD (733 / 675 ps), +3.8 % falling (150.0 / 144.5 ps); allowed rising 30 %, falling 10 %: "
            "the delay tolerances below assume no more")
RISE_SLEW_TOL, FALL_SLEW_TOL = 0.30, 0.10
RISE_TOL = 0.06
RISE_WHY = ("input slew +10.5 ps at 0 V (58.1 / 47.6 ps) at about 0.21 ps of rising delay per ps of slew "
            "(plain inverter: 75.1 ps slew gives 51.28 ps against 45.57 ps) = 2.2 ps, 4.8 % of 45.6 ps; "
            "measured at most +2.5 % (0 V); allowed 6 %")
FALL_TOL = 0.03
FALL_WHY = ("input slew +5.5 ps (150.0 / 144.5 ps) at about 0.32 ps of falling delay per ps of slew (plain "
            "inverter: 130.3 ps slew gives 203.60 ps against 208.13 ps) = 1.8 ps, 0.9 % of 208 ps; measured "
            "+1.0 % (+2.0..+2.1 ps at every point); allowed 3 %")
RATIO_TOL = 0.06
RATIO_WHY = ("max/min of the rising delays: its largest (VDD, slews 733 / 675 ps, measured +0.8 %) over its "
             "smallest (0 V, +2.5 %): measured -1.6 %; allowed 6 % (the rising delay's own tolerance)")
SHIFT_TOL = 0.06
SHIFT_WHY = ("(max - min)/min of the falling delays: a slew offset the same at every vctrl shifts every "
             "falling delay alike and cancels; what stays is how the difference varies over the range: "
             "measured +2.02..+2.10 ps (0.08 ps, 0.04 %-points), the figure 0.179 % / 0.193 %; allowed "
             "0.06 %-points (0.12 ps of 208 ps): a figure of 0.18 % halved or doubled is off by 0.09 / 0.18")


class DelayCheckError(RuntimeError):
    """A waveform without the edge the bench's sweep must have, or curves that cannot be compared."""


def point(path: str | Path, vdd: float) -> dict:
    """One sweep point's delays and input slews from its waveform file (v(dut_in), v(dut_out)).
    rise_ps: first rising VDD/2 crossing of dut_out after the first rising one of dut_in;
    fall_ps alike; rise_slew_ps / fall_slew_ps: dut_in from 10 % to 90 % (90 % to 10 %) around
    its VDD/2 crossing. An edge that is not there is a DelayCheckError naming the file."""
    w = wave.load(path)
    missing = [k for k in ("time", "dut_in", "dut_out") if k not in w]
    if missing:
        raise DelayCheckError(f"{path}: no column {missing} (have {sorted(w)})")
    t, a, b = w["time"], w["dut_in"], w["dut_out"]
    lo, mid, hi = SLEW[0] * vdd, LEVEL * vdd, SLEW[1] * vdd
    out = {}
    for edge, d, start, end in (("rise", +1, lo, hi), ("fall", -1, hi, lo)):
        t_in = wave.first_edge(t, a, mid, d, t[0], math.inf)
        if t_in is None:
            raise DelayCheckError(f"{path}: dut_in has no {edge} edge through {mid:g} V")
        t_out = wave.first_edge(t, b, mid, d, t_in, math.inf)
        if t_out is None:
            raise DelayCheckError(f"{path}: dut_out has no {edge} edge through {mid:g} V after dut_in's at "
                                  f"{t_in * 1e9:.4f} ns")
        tc, dc = wave.crossings(t, a, start)
        before = tc[(dc == d) & (tc <= t_in)]
        t_end = wave.first_edge(t, a, end, d, t_in, math.inf)
        if not len(before) or t_end is None:
            raise DelayCheckError(f"{path}: dut_in's {edge} edge does not span {start:g} .. {end:g} V")
        out[f"{edge}_ps"] = (t_out - t_in) * 1e12
        out[f"{edge}_slew_ps"] = (t_end - before[-1]) * 1e12
    return out


def wave_curve(wave_files: Sequence[str], vctrl_v: Sequence[float], vdd: float) -> dict:
    """Delays and input slews of every point of a sweep, from its waveform files."""
    if len(wave_files) != len(vctrl_v):
        raise DelayCheckError(f"{len(wave_files)} waveform files for {len(vctrl_v)} control voltages")
    pts = [point(p, vdd) for p in wave_files]
    return {"vdd": float(vdd), "vctrl_v": [float(v) for v in vctrl_v],
            **{k: [p[k] for p in pts] for k in ("rise_ps", "fall_ps", "rise_slew_ps", "fall_slew_ps")}}


def figures(curve: dict) -> dict:
    """The three figures of one corner's curve (vctrl_v, rise_ps, fall_ps, vdd), written out:
    t_rise_min the rising delay at the control range's minimum (the fastest setting);
    tuning_ratio the largest rising delay over the smallest; fall_shift 100 x (largest falling
    delay - smallest) / smallest. A non-number in a curve makes every figure NaN."""
    v, rise, fall = list(curve["vctrl_v"]), list(curve["rise_ps"]), list(curve["fall_ps"])
    lo, hi = spec.control_range(curve["vdd"])
    if not v or not math.isclose(min(v), lo, abs_tol=1e-9) or not math.isclose(max(v), hi, abs_tol=1e-9):
        raise DelayCheckError(f"the sweep {v} does not span the control range {lo:g} .. {hi:g} V")
    if not all(math.isfinite(x) for x in rise + fall):
        return {k: math.nan for k in KEYS}
    at_lo = rise[v.index(min(v))]
    largest_rise, smallest_rise = max(rise), min(rise)
    largest_fall, smallest_fall = max(fall), min(fall)
    return {"t_rise_min": at_lo,
            "tuning_ratio": largest_rise / smallest_rise,
            "fall_shift": 100.0 * (largest_fall - smallest_fall) / smallest_fall}


def reported_of(figs: Sequence[spec.Figure], corner: str) -> dict:
    """{row: value} of the delay rows among `figs` at `corner` (the bench's reported figures)."""
    out = {}
    for f in figs:
        if f.key in KEYS and f.corner == corner:
            if f.key in out:
                raise DelayCheckError(f"two figures of {f.key} at {corner}")
            out[f.key] = float(f.value)
    return out


def _same_points(a: dict, b: dict, what: str):
    va, vb = list(a["vctrl_v"]), list(b["vctrl_v"])
    if len(va) != len(vb) or any(not math.isclose(x, y, abs_tol=1e-9) for x, y in zip(va, vb)):
        raise DelayCheckError(f"{what}: the control voltages differ ({va} / {vb})")


QUANTITY = {"rise_ps": ("rising delay", "rising edge"), "fall_ps": ("falling delay", "falling edge"),
            "rise_slew_ps": ("DUT input slew 10-90 %", "rising edge"),
            "fall_slew_ps": ("DUT input slew 10-90 %", "falling edge")}


def _point_checks(corner, stage, first, second, how: dict) -> list[X.Check]:
    """Per point, each quantity of `how` ({key: (first method, second method, rel_tol, abs_tol,
    why)}): first[key][i] against second[key][i]."""
    out = []
    for key, (m1, m2, rel, abs_, why) in how.items():
        name, edge = QUANTITY[key]
        if len(first[key]) != len(first["vctrl_v"]) or len(second[key]) != len(first["vctrl_v"]):
            raise DelayCheckError(f"{corner} {stage}: {key} has not one value per control voltage")
        for v, x1, x2 in zip(first["vctrl_v"], first[key], second[key]):
            out.append(X.Check(name, corner, stage, float(x1), float(x2), m1, m2, rel_tol=rel, abs_tol=abs_,
                               unit="ps", part=f"{edge}, Vctrl {v:.3g} V", why=why))
    return out


def same_run_checks(reported: dict, bench: dict, waves: dict, corner: str, stage: str) -> list[X.Check]:
    """The bench's .meas delays (`bench`: vctrl_v, rise_ps, fall_ps) point by point and its
    reported figures (`reported`: {row: value} at this corner) against the same run's waveforms
    (`waves`: wave_curve) and the figures computed from them."""
    _same_points(bench, waves, f"{corner} {stage}")
    out = _point_checks(corner, stage, bench, waves, {k: (MEAS, WAVES, 0.0, MEAS_TOL_PS, MEAS_WHY)
                                                      for k in ("rise_ps", "fall_ps")})
    second = figures(waves)
    # each figure's allowance from MEAS_TOL_PS per delay: the ratio's relative error is at most
    # the sum of its two delays' relative errors; the shift moves by 2 tolerances over the smallest
    rise, fall = [x for x in bench["rise_ps"]], [x for x in bench["fall_ps"]]
    ok = all(math.isfinite(x) and x > 0 for x in rise + fall)
    allow = {"t_rise_min": (0.0, MEAS_TOL_PS, MEAS_WHY),
             "tuning_ratio": ((MEAS_TOL_PS / min(rise) + MEAS_TOL_PS / max(rise)) if ok else 0.0, 0.0, MEAS_WHY),
             "fall_shift": (0.0, 100.0 * 2 * MEAS_TOL_PS / min(fall) if ok else 0.0, MEAS_WHY)}
    return out + _figure_checks(reported, second, corner, stage, allow, "bench (.meas, summarise)",
                                "waveform crossings, figures()")


def _figure_checks(reported: dict, second: dict, corner: str, stage: str, allow: dict, first_method: str,
                   second_method: str) -> list[X.Check]:
    """One Check per reported figure (`reported`: {row: value}) against `second` (figures()'s),
    `allow`: {row: (rel_tol, abs_tol, why)}; no reported figure is an error."""
    if not reported:
        raise DelayCheckError(f"{corner} {stage}: no reported delay figure to check")
    return [X.Check(key, corner, stage, reported[key], second[key], first_method, second_method,
                    rel_tol=allow[key][0], abs_tol=allow[key][1], unit=UNIT[key], part=EDGE[key], why=allow[key][2])
            for key in KEYS if key in reported]


def same_run_checks_of_run(figs: Sequence[spec.Figure], curves: dict, stage: str) -> list[X.Check]:
    """same_run_checks at every corner of `curves` (element_delay.run's or pex_element.run_delay's,
    with their wave_files) for the figures `figs` reported from them."""
    out = []
    if not curves:
        raise DelayCheckError(f"{stage}: no curve to check")
    for name, cur in curves.items():
        if "wave_files" not in cur:
            raise DelayCheckError(f"{name} {stage}: the curve names no waveform files (a run before they were saved?)")
        waves = wave_curve(cur["wave_files"], cur["vctrl_v"], cur["vdd"])
        out += same_run_checks(reported_of(figs, name), cur, waves, name, stage)
    return out


def driver_checks(reported: dict, bench: dict, elem_waves: dict, inv: dict, corner: str,
                  stage: str = "schematic") -> list[X.Check]:
    """The element-driven bench (`bench`: its .meas delays; `elem_waves`: the input slews of its
    waveforms; `reported`: its figures at this corner) against the inverter-driven deck's curve
    (`inv`: wave_curve) and the figures computed from it; the DUT's input slews held first."""
    _same_points(bench, inv, f"{corner}: element-driven / inverter-driven")
    _same_points(elem_waves, inv, f"{corner}: element-driven waves / inverter-driven")
    first = {"vctrl_v": bench["vctrl_v"], "rise_ps": bench["rise_ps"], "fall_ps": bench["fall_ps"],
             "rise_slew_ps": elem_waves["rise_slew_ps"], "fall_slew_ps": elem_waves["fall_slew_ps"]}
    bench_m = "element-driven bench (.meas)"
    out = _point_checks(corner, stage, first, inv, {
        "rise_slew_ps": (ELEM_SLEW, INV, RISE_SLEW_TOL, 0.0, SLEW_WHY),
        "fall_slew_ps": (ELEM_SLEW, INV, FALL_SLEW_TOL, 0.0, SLEW_WHY),
        "rise_ps": (bench_m, INV, RISE_TOL, 0.0, RISE_WHY),
        "fall_ps": (bench_m, INV, FALL_TOL, 0.0, FALL_WHY)})
    second = figures(inv)
    allow = {"t_rise_min": (RISE_TOL, 0.0, RISE_WHY), "tuning_ratio": (RATIO_TOL, 0.0, RATIO_WHY),
             "fall_shift": (0.0, SHIFT_TOL, SHIFT_WHY)}
    return out + _figure_checks(reported, second, corner, stage, allow, "element-driven bench",
                                "inverter-driven deck, figures()")


# ---------------------------------------------------------------------------
# the slew study behind the driver tolerances (python -m egret_taps.delay_check --slew-study)
# ---------------------------------------------------------------------------
def plain_driver(netlist: str) -> str:
    """The inverter-driven bench with its second stage a plain inverter (MI2P 1.0 um, source on
    vdd; MI2N at L 0.13; no MSTV, MBLD): a fixed input slew at every vctrl. A study variant of
    the bench, run only by slew_study."""
    lines, hit = [], set()
    for ln in netlist.splitlines():
        name = ln.split()[0] if ln.split() else ""
        if name in ("XMSTV", "XMBLD"):
            hit.add(name)
            continue
        if name == "XMI2P":
            hit.add(name)
            ln = "XMI2P dut_in d1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1"
        if name == "XMI2N":
            hit.add(name)
            ln = "XMI2N dut_in d1 GND GND sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1"
        lines.append(ln)
    if hit != {"XMSTV", "XMBLD", "XMI2P", "XMI2N"}:
        raise DelayCheckError(f"plain_driver: the bench has not the second stage it edits (found {sorted(hit)})")
    return "\n".join(lines) + "\n"


def slew_study(corner: pdk.Corner = pdk.TYPICAL) -> str:
    """The element-driven bench, the inverter-driven deck and its plain-inverter variant at
    `corner`: the DUT's input slews and delays at each control voltage, side by side (the
    numbers quoted above for the driver tolerances)."""
    from .benches import element_delay
    cur = element_delay.run([corner], group="delay_check_slew_study")[corner.name]
    rows = {"element-driven": wave_curve(cur["wave_files"], cur["vctrl_v"], cur["vdd"])}
    for name, edit in (("inverter-driven", None), ("plain inverter", plain_driver)):
        inv = element_delay.run_inverter_driven(corner, group=f"delay_check_slew_study_{name.split()[0]}", edit=edit)
        rows[name] = wave_curve(inv["wave_files"], inv["vctrl_v"], inv["vdd"])
    lines = ["driver | Vctrl [V] | rise slew [ps] | rise delay [ps] | fall slew [ps] | fall delay [ps]",
             "---|---|---|---|---|---"]
    for name, c in rows.items():
        for i, v in enumerate(c["vctrl_v"]):
            lines.append(f"{name} | {v:.3g} | {c['rise_slew_ps'][i]:.1f} | {c['rise_ps'][i]:.2f} | "
                         f"{c['fall_slew_ps'][i]:.1f} | {c['fall_ps'][i]:.2f}")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# the stored-results fixture (tests/cases/second_methods/element_delay.json)
# ---------------------------------------------------------------------------
FIXTURE = pdk.REPO / "tests" / "cases" / "second_methods" / "element_delay.json"


def stored(curves: dict, figs: Sequence[spec.Figure], inv: dict | None) -> dict:
    """The fixture's content from a run: per corner the bench's .meas curves and reported
    figures, the same run's waveform curves, and (at the inverter deck's corner) that deck's
    curve; no path, no waveform."""
    out = {}
    for name, cur in curves.items():
        waves = wave_curve(cur["wave_files"], cur["vctrl_v"], cur["vdd"])
        d = {"bench": {"vdd": cur["vdd"], **{k: list(cur[k]) for k in ("vctrl_v", "rise_ps", "fall_ps",
                                                                       "vhigh_v", "vlow_v")}},
             "reported": reported_of(figs, name), "waves": waves}
        if inv is not None and inv["corner"] == name:
            d["inverter_driven"] = wave_curve(inv["wave_files"], inv["vctrl_v"], inv["vdd"])
        out[name] = d
    return out


def write_fixture(path: Path = FIXTURE) -> Path:
    """Runs the bench at the short PVT set and the inverter-driven deck at typical and writes the
    fixture (the decks of tests/test_element.py's delay tests)."""
    from .benches import element_delay
    corners = pdk.pvt_set("short")
    made_by = f"python -m egret_taps.delay_check --fixture, commit {unmet.commit_of(exclude=FIXTURE)}"
    curves = element_delay.run(corners, group="delay_check_fixture")
    figs = element_delay.to_figures(curves, corners)
    inv = element_delay.run_inverter_driven(pdk.TYPICAL, group="delay_check_fixture_inv")
    data = {"made_by": made_by,
            "what": "element_delay at the short PVT set (full sweep) and the inverter-driven deck at typical: "
                    "the bench's .meas curves and reported figures, the same run's waveform curves, the "
                    "inverter-driven curve (egret_taps.delay_check.stored)",
            "corners": stored(curves, figs, inv)}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m egret_taps.delay_check", description=__doc__.split("\n\n")[0])
    ap.add_argument("--fixture", action="store_true", help=f"run the benches and write {FIXTURE.relative_to(pdk.REPO)}")
    ap.add_argument("--slew-study", action="store_true",
                    help="the DUT's input slew and delays at typical: element-driven, inverter-driven, plain inverter")
    a = ap.parse_args(argv)
    if not (a.fixture or a.slew_study):
        ap.print_help()
        return 2
    if a.slew_study:
        print(slew_study())
    if a.fixture:
        print(write_fixture().relative_to(pdk.REPO))
    return 0


if __name__ == "__main__":
    sys.exit(main())
