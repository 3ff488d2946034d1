"""The delay element's second methods (egret_taps.delay_check) on STORED results: no simulation.

tests/cases/second_methods/element_delay.json holds a real run (its "made_by" names the command
and commit): element_delay at the short PVT set (the bench's .meas curves and reported figures,
and the same run's waveform curves) and the inverter-driven deck at typical. Untampered, every
cross-check passes; with the rising and falling curves swapped, the minimum taken for the maximum
in the tuning ratio, or a delay doubled (on either side: the bench's or the second method's), the
cross-check fails, at the figure the tampering touches."""
from __future__ import annotations

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from egret_taps import crosscheck as X
from egret_taps import delay_check as DC
from egret_taps.benches import element_delay

FIXTURE = Path(__file__).parent / "cases" / "second_methods" / "element_delay.json"
DATA = json.loads(FIXTURE.read_text())
CORNERS = sorted(DATA["corners"])
INV_CORNER = "typical"


def reported_by_bench(bench: dict, corner: str) -> dict:
    """What the bench reports from a (possibly tampered) .meas curve: its own summarise."""
    s = element_delay.summarise(bench)
    out = {"tuning_ratio": s["tuning_ratio"], "fall_shift": s["fall_shift_pct"]}
    if "t_rise_min" in DATA["corners"][corner]["reported"]:
        out["t_rise_min"] = s["rise_at_0_ps"]
    return out


def checks(corner: str, bench=None, reported=None, waves=None, inv=None) -> tuple[list, list]:
    """The same-run checks and (at typical) the driver checks of the stored run, with any of
    its four parts replaced."""
    d = DATA["corners"][corner]
    bench = d["bench"] if bench is None else bench
    reported = d["reported"] if reported is None else reported
    waves = d["waves"] if waves is None else waves
    same = DC.same_run_checks(reported, bench, waves, corner, "schematic")
    drv = []
    if corner == INV_CORNER:
        drv = DC.driver_checks(reported, bench, waves, d["inverter_driven"] if inv is None else inv, corner)
    return same, drv


def failing(cs) -> set:
    return {c.figure for c in X.failures(cs)}


def test_fixture_is_a_real_run_named_by_its_command():
    assert DATA["made_by"].startswith("python -m egret_taps.delay_check --fixture, commit ")
    assert CORNERS == ["fast_hot", "slow_cold", "typical"]
    assert "inverter_driven" in DATA["corners"][INV_CORNER]
    # the reported figures are the bench's summarise of its stored curve (the file is one run)
    for c in CORNERS:
        assert reported_by_bench(DATA["corners"][c]["bench"], c) == pytest.approx(DATA["corners"][c]["reported"],
                                                                                   rel=1e-12)


@pytest.mark.parametrize("corner", CORNERS)
def test_untampered_run_passes_every_check_and_each_check_tells_a_factor_of_two(corner):
    same, drv = checks(corner)
    print("\n" + X.table(same + drv, f"element delay, stored run, {corner}"))
    X.require(same, f"same run, {corner}")
    if corner == INV_CORNER:
        X.require(drv, "inverter-driven deck")
        assert {c.figure for c in drv} >= set(DC.KEYS)
    assert {c.figure for c in same} >= {"tuning_ratio", "fall_shift"}
    bad = [(c.figure, c.part) for c in same + drv if not X.catches_factor_two(c)]
    assert not bad, bad
    # the same run read twice: far under 0.1 ps at every point (measured: ~5e-5 ps)
    worst = max(abs(c.difference) for c in same if c.unit == "ps")
    print(f"{corner}: largest |.meas - waveform| delay difference {worst:.2e} ps")
    assert worst < 1e-3


def test_each_figure_says_its_edge():
    same, drv = checks(INV_CORNER)
    parts = {c.figure: c.part for c in same + drv if c.figure in DC.KEYS}
    assert parts["t_rise_min"].startswith("rising edge") and parts["tuning_ratio"].startswith("rising edge")
    assert parts["fall_shift"].startswith("falling edge")
    assert element_delay.EDGE == {k: parts[k] for k in DC.KEYS}


def swap_edges(curve: dict) -> dict:
    out = copy.deepcopy(curve)
    out["rise_ps"], out["fall_ps"] = curve["fall_ps"], curve["rise_ps"]
    return out


def double(curve: dict, key: str, i: int) -> dict:
    out = copy.deepcopy(curve)
    out[key][i] *= 2
    return out


@pytest.mark.parametrize("corner", CORNERS)
def test_swapped_edges_fail_on_either_side(corner):
    d = DATA["corners"][corner]
    # the bench with its edges swapped (its .meas curves and so its figures)
    bad = swap_edges(d["bench"])
    same, drv = checks(corner, bench=bad, reported=reported_by_bench(bad, corner))
    assert {"tuning_ratio", "fall_shift"} <= failing(same), X.table(same)
    if corner == INV_CORNER:
        assert set(DC.KEYS) <= failing(drv), X.table(drv)
        assert "t_rise_min" in failing(same)
    # the second method with its edges swapped
    same, drv = checks(corner, waves=swap_edges(d["waves"]))
    assert {"tuning_ratio", "fall_shift", "rising delay", "falling delay"} <= failing(same)
    if corner == INV_CORNER:
        _, drv = checks(corner, inv=swap_edges(d["inverter_driven"]))
        assert set(DC.KEYS) <= failing(drv), X.table(drv)


@pytest.mark.parametrize("how", ["min/min", "min/max"])
@pytest.mark.parametrize("corner", CORNERS)
def test_min_for_max_in_the_tuning_ratio_fails(corner, how):
    d = DATA["corners"][corner]
    rise = np.array(d["bench"]["rise_ps"])
    wrong = rise.min() / (rise.min() if how == "min/min" else rise.max())
    same, drv = checks(corner, reported=dict(d["reported"], tuning_ratio=float(wrong)))
    assert failing(same) == {"tuning_ratio"}, X.table(same)
    if corner == INV_CORNER:
        assert failing(drv) == {"tuning_ratio"}
    # the other order: the second method's ratio taken min for max, the bench's right
    same, drv = checks(corner)
    sides = [(same, d["waves"])] + ([(drv, d["inverter_driven"])] if corner == INV_CORNER else [])
    for cs, second in sides:
        w = np.array(second["rise_ps"])
        c, = [c for c in cs if c.figure == "tuning_ratio"]
        assert c.passed and not c.with_second(w.min() / (w.min() if how == "min/min" else w.max())).passed


@pytest.mark.parametrize("corner", CORNERS)
def test_min_for_max_in_the_fall_shift_fails(corner):
    d = DATA["corners"][corner]
    fall = np.array(d["bench"]["fall_ps"])
    wrong = 100 * (fall.min() - fall.max()) / fall.max()
    same, drv = checks(corner, reported=dict(d["reported"], fall_shift=float(wrong)))
    assert failing(same) == {"fall_shift"}
    if corner == INV_CORNER:
        assert failing(drv) == {"fall_shift"}


@pytest.mark.parametrize("corner", CORNERS)
def test_a_doubled_delay_fails_on_either_side(corner):
    d = DATA["corners"][corner]
    n = len(d["bench"]["vctrl_v"])
    # the bench's fastest rising delay doubled: t_rise_min (typical) and the point itself
    bad = double(d["bench"], "rise_ps", 0)
    same, drv = checks(corner, bench=bad, reported=reported_by_bench(bad, corner))
    assert "rising delay" in failing(same) and "tuning_ratio" in failing(same)
    if corner == INV_CORNER:
        assert {"t_rise_min", "rising delay"} <= failing(drv) and "t_rise_min" in failing(same)
    # the slowest rising delay doubled: the tuning ratio doubles
    bad = double(d["bench"], "rise_ps", n - 1)
    same, drv = checks(corner, bench=bad, reported=reported_by_bench(bad, corner))
    assert "tuning_ratio" in failing(same)
    if corner == INV_CORNER:
        assert "tuning_ratio" in failing(drv)
    # one falling delay doubled: the fall shift (~100 %)
    bad = double(d["bench"], "fall_ps", n // 2)
    same, drv = checks(corner, bench=bad, reported=reported_by_bench(bad, corner))
    assert {"fall_shift", "falling delay"} <= failing(same)
    if corner == INV_CORNER:
        assert "fall_shift" in failing(drv)
    # the second method's delay doubled instead
    same, _ = checks(corner, waves=double(d["waves"], "rise_ps", n - 1))
    assert {"tuning_ratio", "rising delay"} <= failing(same)
    if corner == INV_CORNER:
        # (the fastest doubled: the ratio's smallest moves to the next point, 47.1 ps, and the ratio by
        # 2.3 %; the point and t_rise_min fail)
        _, drv = checks(corner, inv=double(d["inverter_driven"], "rise_ps", 0))
        assert {"t_rise_min", "rising delay"} <= failing(drv)
        _, drv = checks(corner, inv=double(d["inverter_driven"], "rise_ps", n - 1))
        assert {"tuning_ratio", "rising delay"} <= failing(drv)
        # every delay of one deck doubled (a unit slip): each point fails; the ratio cannot see it
        both = {k: [2 * x for x in v] if k in ("rise_ps", "fall_ps") else v for k, v in d["inverter_driven"].items()}
        _, drv = checks(corner, inv=both)
        assert {"t_rise_min", "rising delay", "falling delay"} <= failing(drv)


def test_the_slew_premise_fails_when_a_driver_is_much_slower():
    """The driver checks hold the DUT's input slew first: an inverter-driven slew twice the
    element-driven one (or half of it) fails there."""
    d = DATA["corners"][INV_CORNER]
    for k in ("rise_slew_ps", "fall_slew_ps"):
        for f in (2.0, 0.5):
            inv = copy.deepcopy(d["inverter_driven"])
            inv[k] = [f * x for x in inv[k]]
            _, drv = checks(INV_CORNER, inv=inv)
            assert failing(drv) == {"DUT input slew 10-90 %"}


# ---------------------------------------------------------------------------
# figures(): plain max/min, unequal inputs in both orders
# ---------------------------------------------------------------------------
def curve(rise, fall, vdd=1.2):
    n = len(rise)
    return {"vdd": vdd, "vctrl_v": list(np.linspace(0, vdd, n)), "rise_ps": list(rise), "fall_ps": list(fall)}


def test_figures_take_the_largest_and_smallest_wherever_they_are_in_either_order():
    rise, fall = [50.0, 40.0, 200.0, 180.0], [100.0, 103.0, 101.0, 99.0]
    want = {"t_rise_min": 50.0, "tuning_ratio": 5.0, "fall_shift": 100 * 4.0 / 99.0}
    assert DC.figures(curve(rise, fall)) == pytest.approx(want, rel=1e-12)
    rev = curve(rise, fall)
    rev = {k: (v[::-1] if isinstance(v, list) else v) for k, v in rev.items()}      # vctrl descending
    assert DC.figures(rev) == pytest.approx(want, rel=1e-12)
    # the bench's summarise on the same (ascending) curve agrees
    s = element_delay.summarise(dict(curve(rise, fall), vhigh_v=[1.2] * 4, vlow_v=[0.0] * 4))
    assert (s["rise_at_0_ps"], s["tuning_ratio"], s["fall_shift_pct"]) == pytest.approx(tuple(want.values()))


def test_figures_refuse_a_sweep_short_of_the_control_range_and_give_nan_for_a_nan():
    c = curve([50.0, 60.0, 70.0], [100.0, 100.0, 100.0])
    with pytest.raises(DC.DelayCheckError, match="control range"):
        DC.figures(dict(c, vctrl_v=[0.0, 0.3, 0.6]))
    f = DC.figures(dict(c, rise_ps=[50.0, math.nan, 70.0]))
    assert all(math.isnan(v) for v in f.values())
    same = DC.same_run_checks({"tuning_ratio": 1.4}, c, dict(c, rise_ps=[50.0, math.nan, 70.0]), "typical",
                              "schematic")
    assert "tuning_ratio" in failing(same)


# ---------------------------------------------------------------------------
# point(): delays and slews from a waveform file
# ---------------------------------------------------------------------------
def ramp(t, t0, width, vdd):
    return np.clip((t - t0) / width, 0, 1) * vdd


def write_wave(path, t, a, b):
    rows = "\n".join(f" {x:.9e} {y:.9e} {z:.9e}" for x, y, z in zip(t, a, b))
    path.write_text(" time v(dut_in) v(dut_out)\n" + rows + "\n")


def test_point_reads_known_delays_and_slews(tmp_path):
    vdd = 1.2
    t = np.arange(0, 5e-9, 1e-12)
    # input: rises at 1 ns over 100 ps (10-90: 80 ps), falls at 3 ns over 200 ps (160 ps)
    a = ramp(t, 1e-9, 100e-12, vdd) - ramp(t, 3e-9, 200e-12, vdd)
    # output: its 50 % 40 ps after the input's on the rise, 250 ps on the fall
    b = ramp(t, 1e-9 + 40e-12, 100e-12, vdd) - ramp(t, 3e-9 + 250e-12, 200e-12, vdd)
    p = tmp_path / "wave0.txt"
    write_wave(p, t, a, b)
    got = DC.point(p, vdd)
    assert got == pytest.approx({"rise_ps": 40.0, "fall_ps": 250.0, "rise_slew_ps": 80.0, "fall_slew_ps": 160.0},
                                abs=1e-6)
    # an output that never falls: an error naming the file and the edge
    write_wave(p, t, a, ramp(t, 1e-9 + 40e-12, 100e-12, vdd))
    with pytest.raises(DC.DelayCheckError, match=r"wave0\.txt: dut_out has no fall edge"):
        DC.point(p, vdd)
    # a file without the input's column
    p.write_text(" time v(dut_out)\n 0 0\n 1e-12 1.2\n")
    with pytest.raises(DC.DelayCheckError, match="dut_in"):
        DC.point(p, vdd)
    with pytest.raises(Exception, match="missing"):
        DC.point(tmp_path / "nowave.txt", vdd)
    with pytest.raises(DC.DelayCheckError, match="2 waveform files for 3"):
        DC.wave_curve([str(p), str(p)], [0.0, 0.6, 1.2], vdd)


def test_checks_refuse_curves_at_other_control_voltages():
    d = DATA["corners"][INV_CORNER]
    moved = dict(d["inverter_driven"], vctrl_v=[v + 0.01 for v in d["inverter_driven"]["vctrl_v"]])
    with pytest.raises(DC.DelayCheckError, match="control voltages differ"):
        checks(INV_CORNER, inv=moved)
    with pytest.raises(DC.DelayCheckError, match="no reported delay figure"):
        DC.same_run_checks({}, d["bench"], d["waves"], INV_CORNER, "schematic")
    with pytest.raises(DC.DelayCheckError, match="names no waveform files"):
        DC.same_run_checks_of_run([], {INV_CORNER: d["bench"]}, "schematic")
    with pytest.raises(DC.DelayCheckError, match="no curve"):
        DC.same_run_checks_of_run([], {}, "schematic")


def test_the_slew_study_variant_makes_the_second_stage_a_plain_inverter_and_nothing_else():
    from egret_taps import xschem
    body = xschem.bench_netlist(element_delay.TB_INV)
    plain = DC.plain_driver(body)
    gone = set(body.splitlines()) - set(plain.splitlines())
    assert sorted(ln.split()[0] for ln in gone) == ["XMBLD", "XMI2N", "XMI2P", "XMSTV"]
    assert "XMI2P dut_in d1 vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1" in plain.splitlines()
    assert len(plain.splitlines()) == len(body.splitlines()) - 2
    with pytest.raises(DC.DelayCheckError, match="second stage"):
        DC.plain_driver(plain)
