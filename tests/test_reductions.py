"""The reductions that turn a bench's points into the figure judged against the specification:
every worst, least or greatest value, on unequal inputs in both orders (the worst first and
the worst last; for |x| a negative extreme), so that min for max, a dropped abs, an inverted
ratio or "the last one wins" fails here; and unmet.measured, which keeps the worse of two
figures of one point. Pure: no simulation, no build outputs (the mutations
in tests/mutations/reduction_*.diff run these tests on a copy of the repository)."""
from __future__ import annotations

import math

import pytest

from egret_taps import pdk, spec, spice, unmet
from egret_taps.benches import element_delay, element_energy, element_leakage, line_dnl_inl, line_leakage
from egret_taps.benches import _element as E
from egret_taps.benches import _line as L
from egret_taps.views import datasheet as ds

BOTH = pytest.mark.parametrize("order", ["worst_first", "worst_last"])


def ordered(items: list, order: str) -> list:
    """`items` is written worst first; 'worst_last' reverses it."""
    return list(items) if order == "worst_first" else list(reversed(items))


# ------------------------------------------------------------------ energy per edge (<= 15 fJ)
# Rising 16 fJ at one end of the control range and 9 fJ at the other: the figure is 16 fJ
# (fails 15 fJ); min for max would give 9 fJ (passes). Falling: 6 fJ against 4 fJ.
ENERGY_PTS = [{"vctrl_v": 0.0, "rise_fj": 16.0, "fall_fj": 6.0},
              {"vctrl_v": 0.6, "rise_fj": 12.0, "fall_fj": 5.0},
              {"vctrl_v": 1.2, "rise_fj": 9.0, "fall_fj": 4.0}]


@BOTH
def test_energy_figure_is_the_largest_over_the_control_range(order):
    w = element_energy.worst_over_control(ordered(ENERGY_PTS, order))
    assert (w["rise_worst_fj"], w["rise_worst_vctrl_v"]) == (16.0, 0.0)
    assert (w["fall_worst_fj"], w["fall_worst_vctrl_v"]) == (6.0, 0.0)


def test_energy_of_one_edge_does_not_pick_the_point_of_the_other():
    # rising worst at the top, falling worst at the bottom: each edge its own point
    pts = [{"vctrl_v": 0.0, "rise_fj": 9.0, "fall_fj": 6.0}, {"vctrl_v": 1.2, "rise_fj": 16.0, "fall_fj": 4.0}]
    w = element_energy.worst_over_control(pts)
    assert (w["rise_worst_fj"], w["rise_worst_vctrl_v"], w["fall_worst_fj"], w["fall_worst_vctrl_v"]) \
        == (16.0, 1.2, 6.0, 0.0)


@pytest.mark.parametrize("at", [0, 1, 2])
def test_energy_non_number_is_the_worst_wherever_it_stands(at):
    pts = [dict(p) for p in ENERGY_PTS]
    pts[at]["rise_fj"] = math.nan
    w = element_energy.worst_over_control(pts)
    assert math.isnan(w["rise_worst_fj"]) and w["rise_worst_vctrl_v"] == pts[at]["vctrl_v"]


def fake_run(values: dict) -> spice.RunResult:
    return spice.RunResult("fake", pdk.BUILD / "fake", values, 0.0)


@BOTH
def test_energy_parse_and_figures_carry_the_worst_of_each_edge(order):
    """parse_energy on measurements (no simulation): 3 Vctrl points, the rising energy largest at
    the bottom of the range or at its top, and to_figures judges that one."""
    c = pdk.TYPICAL
    rise_q = ordered([13e-15, 10e-15, 7e-15], order)        # Q_vdd per point, C (x 1.2 V: 15.6 .. 8.4 fJ)
    vals = {}
    for i in range(element_energy.N_VCTRL):
        vals |= {f"qrise_vdd{i}": rise_q[i], f"qrise_ctl{i}": 0.0, f"qfall_vdd{i}": 3e-15,
                 f"qfall_ctl{i}": 0.0, f"vhigh{i}": c.vdd, f"vlow{i}": 0.0}
    d = element_energy.parse_energy(fake_run(vals), c)
    at = E.vctrl_points(c, element_energy.N_VCTRL)[0 if order == "worst_first" else -1]
    assert d["rise_worst_fj"] == pytest.approx(1.2 * 13.0) and d["rise_worst_vctrl_v"] == pytest.approx(at)
    figs = element_energy.to_figures({c.name: d}, [c])
    rising = [f for f in figs if f.part == "rising edge"]
    assert len(rising) == 1 and rising[0].value == pytest.approx(15.6)
    assert not rising[0].judged(spec.load())["passed"]       # 15.6 fJ > 15 fJ


# ------------------------------------------------------------------ element leakage (cross-check)
def leak_pts(order: str) -> list[dict]:
    # 16 elements: -9 nA (a negative extreme: |I| = 9 is the worst) against 3 and 5 nA
    pts = [{"input": "high", "vctrl_v": 1.2, "line_na": -9.0, "one_na": -0.6, "ctl_line_na": 4.0, "ctl_one_na": -0.25},
           {"input": "low", "vctrl_v": 0.6, "line_na": 5.0, "one_na": 0.3, "ctl_line_na": 2.0, "ctl_one_na": 0.125},
           {"input": "low", "vctrl_v": 0.0, "line_na": 3.0, "one_na": 0.2, "ctl_line_na": -1.0, "ctl_one_na": 0.0625}]
    return ordered(pts, order)


@BOTH
def test_element_leakage_is_the_largest_magnitude_over_state_and_control(order):
    w = element_leakage.worst_over_points(leak_pts(order))
    assert w == {"line_worst_na": 9.0, "line_worst_at": ["high", 1.2], "one_worst_na": 0.6,
                 "ctl_line_worst_na": 4.0, "ctl_one_worst_na": 0.25}


# ------------------------------------------------------------------ line leakage (<= 20 / 500 nA)
def line_pts(order: str) -> tuple[list[dict], list[dict]]:
    # line + mux: -30 nA at input high, top of the range (|I| = 30 fails 20 nA) against 12 and 8 nA
    pts = [{"input": "high", "vctrl_v": 1.2, "line_na": -26.0, "mux_na": -4.0, "line_mux_na": -30.0},
           {"input": "low", "vctrl_v": 0.6, "line_na": 9.0, "mux_na": 3.0, "line_mux_na": 12.0},
           {"input": "low", "vctrl_v": 0.0, "line_na": 6.0, "mux_na": 2.0, "line_mux_na": 8.0}]
    drv = [{"code": 15, "drv_na": -7.0}, {"code": 0, "drv_na": 1.0}]
    return ordered(pts, order), ordered(drv, order)


@BOTH
def test_line_leakage_figure_is_the_largest_magnitude_over_state_and_control(order):
    w = line_leakage.worst_over_points(*line_pts(order))
    assert w["line_mux_worst_na"] == 30.0 and w["worst_at"] == {"input": "high", "vctrl_v": 1.2}
    assert (w["line_worst_na"], w["mux_worst_na"], w["drv_worst_na"]) == (26.0, 4.0, 7.0)
    assert w["with_driver_worst_na"] == 37.0


@pytest.mark.parametrize("at", [0, 2])
def test_line_leakage_non_number_is_the_worst(at):
    pts, drv = line_pts("worst_last")
    pts[at]["line_mux_na"] = math.nan
    w = line_leakage.worst_over_points(pts, drv)
    assert math.isnan(w["line_mux_worst_na"]) and w["worst_at"]["vctrl_v"] == pts[at]["vctrl_v"]


# ------------------------------------------------------------------ delay element summary
def curve(rise: list, fall: list, vhigh=None, vlow=None, vdd: float = 1.2) -> dict:
    n = len(rise)
    lo, hi = spec.control_range(vdd)
    return {"vdd": vdd, "vctrl_v": [lo + (hi - lo) * i / (n - 1) for i in range(n)], "rise_ps": rise,
            "fall_ps": fall, "vhigh_v": vhigh or [vdd] * n, "vlow_v": vlow or [0.0] * n}


@BOTH
def test_tuning_ratio_is_largest_over_smallest_rising_delay(order):
    # 200 ps / 50 ps = 4 (passes >= 3); inverted, 0.25 (would fail): the largest over the
    # smallest whichever end of the range holds which
    s = element_delay.summarise(curve(ordered([200.0, 120.0, 90.0, 50.0], order), [100.0] * 4))
    assert s["tuning_ratio"] == pytest.approx(4.0)


def test_tuning_ratio_of_a_law_with_its_extremes_inside_the_range():
    # the law dips below its bottom end and peaks above its top end: max/min = 240/40 = 6
    s = element_delay.summarise(curve([50.0, 40.0, 240.0, 200.0], [100.0] * 4))
    assert s["tuning_ratio"] == pytest.approx(6.0)
    assert (s["rise_at_0_ps"], s["rise_at_vdd_ps"]) == (50.0, 200.0)


@BOTH
def test_fall_shift_is_max_minus_min_over_min_and_never_negative(order):
    # (110 - 100) / 100 = 10 %; with min and max swapped, (100 - 110) / 110 = -9.1 % would pass any <= row
    s = element_delay.summarise(curve([50.0, 100.0, 150.0, 200.0], ordered([110.0, 104.0, 102.0, 100.0], order)))
    assert s["fall_shift_pct"] == pytest.approx(10.0)


@BOTH
def test_output_levels_are_the_worst_over_the_range(order):
    # lowest high level 1.08 V = 0.9 VDD, highest low level 0.12 V = 0.1 VDD
    s = element_delay.summarise(curve([50.0, 200.0], [100.0, 100.0], vhigh=ordered([1.08, 1.2], order),
                                      vlow=ordered([0.12, 0.0], order)))
    assert s["min_high_frac"] == pytest.approx(0.9) and s["max_low_frac"] == pytest.approx(0.1)


def test_delay_non_number_makes_the_figures_non_numbers():
    s = element_delay.summarise(curve([50.0, math.nan, 200.0], [100.0, math.nan, 101.0]))
    assert math.isnan(s["tuning_ratio"]) and math.isnan(s["fall_shift_pct"])


# ------------------------------------------------------------------ DNL / INL over Monte Carlo
# Two samples, 4 taps each (the reduction does not depend on 16): sample A holds the worst DNL,
# -0.30 LSB (negative: |DNL| counts), and the worst INL, -0.45 LSB; sample B the largest positive
# values, 0.10 and 0.20 (dropped abs would report those). Written at the first tap of A and the
# last tap of B; `order` also swaps the samples and the taps.
def mc_samples(order: str) -> list[dict]:
    a = {"seed": 1, "dnl_lsb": [-0.30, 0.05, 0.02, 0.01], "inl_lsb": [-0.45, 0.10, 0.05, 0.0]}
    b = {"seed": 2, "dnl_lsb": [0.01, 0.02, 0.03, 0.10], "inl_lsb": [0.02, 0.05, 0.10, 0.20]}
    out = []
    for s in ordered([a, b], order):
        out.append({**s, "dnl_lsb": ordered(s["dnl_lsb"], order), "inl_lsb": ordered(s["inl_lsb"], order),
                    "t_ps": [0.0, 125.0, 250.0, 375.0, 500.0], "lsb_ps": 125.0})
    return out


@BOTH
def test_dnl_worst_is_the_largest_magnitude_over_taps_and_samples(order):
    d = line_dnl_inl.summarise(mc_samples(order), pdk.TYPICAL, 0.6)
    assert d["dnl_worst_lsb"] == pytest.approx(0.30)


@BOTH
def test_inl_worst_is_the_largest_magnitude_over_taps_and_samples(order):
    d = line_dnl_inl.summarise(mc_samples(order), pdk.TYPICAL, 0.6)
    assert d["inl_worst_lsb"] == pytest.approx(0.45)


@BOTH
def test_dnl_inl_figures_are_the_worst(order):
    d = line_dnl_inl.summarise(mc_samples(order), pdk.TYPICAL, 0.6)
    figs = {f.key: f.value for f in line_dnl_inl.to_figures({"typical": d})}
    assert figs == pytest.approx({"dnl_mc": 0.30, "inl_mc": 0.45})


@BOTH
def test_inl_sigma_is_that_of_the_worst_tap(order):
    # per tap sigma over the 2 samples (n-1): |a - b| / sqrt 2; largest at A's -0.45 against B's 0.02
    d = line_dnl_inl.summarise(mc_samples(order), pdk.TYPICAL, 0.6)
    assert d["inl_sigma_max_lsb"] == pytest.approx(0.47 / math.sqrt(2))


def test_end_point_dnl_inl_of_tap_times():
    # tap 2 late by 50 ps of 125: DNL_2 = +0.4, DNL_3 = -0.4, INL_2 = +0.4; the worst |DNL| 0.4
    t = [0.0, 125.0, 300.0, 375.0, 500.0]
    dnl, inl, lsb = L.dnl_inl(t)
    assert lsb == pytest.approx(125.0)
    assert list(dnl) == pytest.approx([0.0, 0.4, -0.4, 0.0]) and list(inl) == pytest.approx([0.0, 0.4, 0.0, 0.0])


# ------------------------------------------------------------------ the datasheet's Monte Carlo statistics
@BOTH
def test_mc_stats_worst_is_the_largest_sample_not_the_last(order):
    st = ds.mc_stats(mc_samples(order), "dnl_lsb")
    assert st["n"] == 2 and st["worst"] == pytest.approx(0.30)
    assert st["mean"] == pytest.approx(0.20) and st["sigma"] == pytest.approx(0.2 / math.sqrt(2))
    assert ds.mc_stats(mc_samples(order), "inl_lsb")["worst"] == pytest.approx(0.45)


@BOTH
def test_mc_stats_matches_the_figure_of_its_run(order):
    # the datasheet finds the run of a figure by its worst: 0.30 LSB, whatever the samples' order
    data = {"name": "line_dnl_inl_typical.json", "mtime": 1.0, "data": {"samples": mc_samples(order)}}
    fig = {"key": "dnl_mc", "value": 0.30}
    m = ds.match_mc(fig, "dnl_lsb", [data])
    assert m is not None and m["worst"] == pytest.approx(0.30)


# ------------------------------------------------------------------ two figures of one point (unmet)
def two_figures(order: str, worse=16.0) -> list[dict]:
    # energy_edge at fast_hot, rising edge, measured twice (two benches): 16 fJ fails 15 fJ by
    # 1 fJ, 14 fJ passes by 1 fJ; the point is judged by the worse whatever comes last
    rows = spec.load()
    c = pdk.NAMED_CORNERS["fast_hot"]
    figs = [spec.Figure("energy_edge", c.name, v, stage="schematic", vdd=c.vdd, part="rising edge")
            for v in (worse, 14.0)]
    return ordered([f.judged(rows) for f in figs], order)


@BOTH
def test_unmet_measured_keeps_the_worse_of_two_figures_of_one_point(order):
    m = unmet.measured(two_figures(order))
    assert len(m) == 1
    (j,) = m.values()
    assert j["value"] == 16.0 and not j["passed"] and j["margin"] == pytest.approx(-1.0)


@BOTH
def test_unmet_measured_a_non_number_is_the_worse(order):
    (j,) = unmet.measured(two_figures(order, worse=math.nan)).values()
    assert math.isnan(j["value"]) and not j["passed"]
