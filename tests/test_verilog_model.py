"""Behavioural Verilog model of the TDC (verilog/egret_tdc.v) against the transistor-level line
(xschem/egret_line16.sch, typical, DLL lock control voltage): the model's parameters come from a
transistor-level run in this session, its Icarus bench (verilog/egret_tdc_tb.v) calibrates on the
2.0 ns reference, holds, and converts the same (start, stop) intervals that ngspice runs."""
import copy

import numpy as np
import pytest

from egret_taps import pdk, tools
from egret_taps.views import verilog_model as vm

MIN_COMPARED = 200


@pytest.fixture(scope="module")
def result():
    for tool in (vm.IVERILOG, vm.VVP, "ngspice"):
        tools.require(tool)       # ToolMissing naming the tool and its Debian package
    res = vm.run(pdk.TYPICAL)
    print("\n" + vm.summary(res))
    return res


def test_characterisation_locks_the_line_at_the_dll_target(result):
    ch = result["characterisation"]
    assert abs(ch["t_line_ps"] - vm.T_TOTAL * 1e12) < vm.LOCK_TOL * 1e12
    assert 0.0 < ch["vctrl_lock_v"] < ch["vdd"]
    d = np.array(ch["d_rise_ps"][1:])
    assert len(d) == vm.N_TAPS and np.all(d > 0)
    assert ch["lsb_ps"] == pytest.approx(d.mean(), rel=1e-9)
    # the control range brackets the lock point: the model's scale range holds 1
    assert ch["scale_min"] < 1.0 < ch["scale_max"]


def test_params_file_carries_the_simulated_delays(result):
    text = (vm.OUT / vm.PARAMS_VH).read_text()
    ch = result["characterisation"]
    for k in (1, 8, 16):
        assert f".D{k}_RISE({ch['d_rise_ps'][k]:.6f})" in text
    assert f".LSB_PS({ch['lsb_ps']:.6f})" in text


def test_model_calibrates_from_cold_start(result):
    lsb = result["characterisation"]["lsb_ps"]
    for key, lk in result["lock"].items():
        assert lk["locked"], (key, lk)
        assert abs(lk["error_ps"]) < lsb / 4
        # starts at the fast end (scale_min ~0.45): calibration moved it to the lock point
        assert lk["scale"] == pytest.approx(1.0, abs=vm.LOCK_TOL / vm.T_TOTAL * 2)


def test_model_codes_agree_with_transistor_level(result):
    c = result["comparison"]
    ch = result["characterisation"]
    assert not c["disagree"], c["disagree"][:10]
    assert c["agree"] == c["compared"] >= MIN_COMPARED
    # the validity domain holds both a line at rest since t = 0 and one recovered after a pulse
    kinds = {e["kind"] for e in result["edges"]}
    assert {"first", "quiet"} <= kinds
    assert c["excluded"] <= 0.1 * (c["compared"] + c["excluded"])
    # the whole line: every code 0..16, stops from before tap1 to past tap16
    assert c["codes_seen"] == list(range(vm.N_TAPS + 1))
    assert c["stop_min_ps"] < ch["tap_rise_ps"][1] and c["stop_max_ps"] > ch["tap_rise_ps"][-1]
    assert c["stop_max_ps"] - c["stop_min_ps"] > vm.T_TOTAL * 1e12
    # every compared stop sits outside the guard band and the model's tap times agree to
    # within the probes' distance, so the agreement above is not luck of placement
    assert c["nearest_compared_ps"] >= c["guard_ps"]
    assert result["max_tap_time_difference_ps"] < vm.PROBE * 1e12


def test_comparison_catches_a_wrong_tap_delay(result):
    """A model with tap 8's delay 4 probe distances (12 ps, 0.1 LSB) too long must disagree: the
    calibration spreads the error over the line (the scale drops so that tap0 -> tap16 is 2.0 ns
    again), which leaves tap 8 half of it late and taps 1..7 up to half of it early."""
    ch = copy.deepcopy(result["characterisation"])
    ch["d_rise_ps"][8] += 4 * vm.PROBE * 1e12
    edges = vm.design_intervals(result["characterisation"])
    crossings = {int(k): v for k, v in result["transistor_crossings_ps"].items()}
    tr = vm.codes_from_crossings(edges, {k: np.array(v) * 1e-12 for k, v in crossings.items()})
    tr["crossings_ps"] = crossings
    try:
        bad = vm.model_codes_by_slope(ch, edges)
        c = vm.compare(edges, tr, bad)
    finally:
        vm.model_codes_by_slope(result["characterisation"], edges)      # restore the true parameter files
    assert len(c["disagree"]) >= 4, c
    late = [d for d in c["disagree"] if int(d["model"], 2) < int(d["transistor"], 2)]
    early = [d for d in c["disagree"] if int(d["model"], 2) > int(d["transistor"], 2)]
    assert late and early, c["disagree"]


def test_hold_keeps_the_scale_and_droops_at_the_parameterised_rate(result):
    """Hold over 1 ms: no drift with DROOP_PER_MS = 0; with the spec's limit (0.5 LSB of the
    16-LSB full scale per ms) the scale moves by exactly that."""
    ch = result["characterisation"]
    edges = vm.design_intervals(ch)[:1]
    edges[0].stops = edges[0].stops[:4]
    t_ms = 1e9   # ps
    out = vm.OUT / "hold_check"
    for droop in (0.0, 0.5 / vm.N_TAPS):
        vm.write_params(ch, out / vm.PARAMS_VH, droop_per_ms=droop)
        m = vm.model_codes(edges, t_hold_wait_ps=t_ms, out_dir=out)
        h = m["hold"]
        assert h["wait_ps"] == pytest.approx(t_ms)
        drift = (h["scale_after"] - h["scale_before"]) / h["scale_held"]     # relative to the held value
        assert drift == pytest.approx(droop, abs=1e-9)
        assert h["scale_held"] == pytest.approx(m["lock"]["scale"], abs=1e-9)
