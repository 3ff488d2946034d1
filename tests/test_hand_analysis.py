"""Hand analysis (numpy/sympy) agrees with simulation of the element at typical within the
tolerances docs/analysis.md states, and the topology decision's numbers hold."""
import math

import pytest

from egret_taps import crosscheck, pdk, spec
from egret_taps.analysis import hand, report


@pytest.fixture(scope="module")
def simulated():
    return report.simulated_typical()


@pytest.fixture(scope="module")
def comparison(simulated):
    s = hand.element_sizes()
    return report.compare(report.hand_typical(s), simulated)


def test_predictions_agree_with_simulation(comparison, simulated):
    print("\nfigure              hand          sim           error   tolerance")
    for r in comparison:
        print(f"{r['figure']:<18} {r['hand']:<13.4g} {r['sim']:<13.4g} {100 * r['error']:+6.0f} %  {r['tolerance_text']}")
    # every figure with a stated tolerance is compared, the line leakage among them
    assert [r["figure"] for r in comparison] == list(report.TOLERANCE) + list(report.FACTOR)
    assert "leak_line16" in {r["figure"] for r in comparison}
    # the simulated line leakage it is compared with is itself checked a second way: the same
    # operating points' device currents on the 16 elements' supply (egret_taps.devcurrents)
    fig = next(c for c in simulated["leak_line16_checks"] if c.figure.startswith("leak_line16"))
    assert fig.first == pytest.approx(simulated["leak_line16"] * 1e9, rel=1e-12)
    leak = next(r for r in comparison if r["figure"] == "leak_line16")
    print(f"leak_line16: hand {leak['hand'] * 1e9:.4g} nA, ammeter {fig.first:.5g} nA, device sum {fig.second:.5g} nA "
          f"({fig.part})")
    crosscheck.require([fig], "leak_line16: ammeter against the device sum")
    bad = [r["figure"] for r in comparison if not r["within"]]
    assert not bad, f"hand analysis outside its stated tolerance: {bad}"


def test_comparison_judges_both_ways_and_needs_every_figure():
    """The comparison can fail: a figure off by more than its tolerance either way, a
    leakage off by more than its factor either way (low as well as high), a missing figure."""
    ref = {k: 1.0 for k in list(report.TOLERANCE) + list(report.FACTOR)}
    assert all(r["within"] for r in report.compare(ref, ref))
    f = report.FACTOR["leak_line16"]
    for hand_leak, ok in ((1.01 * f, False), (0.99 * f, True), (1.01 / f, True), (0.99 / f, False)):
        row = next(r for r in report.compare(dict(ref, leak_line16=hand_leak), ref) if r["figure"] == "leak_line16")
        assert row["within"] is ok, (hand_leak, row)
    tol = report.TOLERANCE["e_fall"]
    for hand_e, ok in ((1 + 1.01 * tol, False), (1 - 1.01 * tol, False), (1 - 0.99 * tol, True)):
        row = next(r for r in report.compare(dict(ref, e_fall=hand_e), ref) if r["figure"] == "e_fall")
        assert row["within"] is ok, (hand_e, row)
    sim = dict(ref)
    del sim["leak_line16"]
    with pytest.raises(KeyError, match="leak_line16"):
        report.compare(ref, sim)


def test_literal_topology_has_a_static_path_and_the_chosen_one_does_not():
    s = hand.element_sizes()
    d = hand.device_data(pdk.TYPICAL)
    v_lock = hand.vctrl_for(hand.LSB, s, d)
    literal = hand.static_current_literal(v_lock, s, d)
    chosen = hand.leakage(s, d)["worst"]
    # the literal element's static current at the lock point, 16 of them, against the line
    # leakage row (20 nA at tt 27 C): the literal topology breaks the row by orders of
    # magnitude, the chosen one draws leakage only
    limit = spec.load()["leak_line_tt27"].project.value * 1e-9
    assert hand.N_TAPS * literal > 100 * limit
    assert hand.N_TAPS * chosen < limit and literal / chosen > 1e3


def test_gate_driven_alternative_kicks_dc_current_into_the_held_node():
    s = hand.element_sizes()
    d = hand.device_data(pdk.TYPICAL)
    v = hand.vctrl_for(hand.LSB, s, d)
    assert hand.kick_gate_driven(v, s, d)["current_16_at_f"] > 1e-6
    assert hand.kick_series(v, s, d)["net_per_cycle"] == 0.0


def test_sympy_tuning_law_slope_is_positive():
    sym = hand.tuning_law_symbolic()
    import sympy as sp
    vals = {sp.Symbol("V_c", positive=True): 0.5, sp.Symbol("V_DD", positive=True): 1.2,
            sp.Symbol("V_t", positive=True): 0.38, sp.Symbol("alpha", positive=True): 1.3,
            sp.Symbol("K", positive=True): 1e-3, sp.Symbol("I_bl", positive=True): 1e-6,
            sp.Symbol("t_0", positive=True): 2e-11, sp.Symbol("tau", positive=True): 3e-11,
            sp.Symbol("I_ref", positive=True): 1e-4}
    assert float(sym["slope"].subs(vals)) > 0     # slower with a higher control voltage


def test_dll_hand_model_locks_and_holds_at_typical():
    rows = spec.load()
    s = hand.element_sizes()
    d = hand.device_data(pdk.TYPICAL)
    lt = hand.lock_time(s, d)
    assert rows["dll_lock_time"].project.ok(lt["t_lock"] * 1e6) and 0 < lt["v_lock"] < d.corner.vdd
    # the bang-bang dither step is a fraction of the lock window (the row's condition, in LSB)
    assert 0 < hand.dither_step(s, d) < rows["dll_lock_time"].condition("window") * hand.LSB
    assert rows["hold_droop"].project.ok(hand.droop(s, d)["lsb"])


def test_medium_step_is_a_charge_largest_far_from_lock():
    """The medium pump is a switched capacitor: its charge is C (vdd - vc) above the
    capacitor's threshold, so it shrinks towards a fast corner's lock voltage, and nothing
    below the supply."""
    p = hand.DllParams()
    q = [hand.medium_charge(v, 1.2, p) for v in (0.0, 0.45, 0.7, 1.0, 1.2)]
    assert q[0] == q[1] == pytest.approx(p.c_med * (1.2 - p.v_med))
    assert q[1] > q[2] > q[3] > q[4] == 0.0
    assert q[2] == pytest.approx(p.c_med * 0.5)
    # only while the burst has had no "too slow" decision, and only for a "too fast" one
    assert hand.pump_charge(1e-9, p, 1.0, 0.7, 1.2, medium=False) < hand.pump_charge(1e-9, p, 1.0, 0.7, 1.2, medium=True)
    assert hand.pump_charge(-1e-9, p, 1.0, 0.7, 1.2, medium=True) == pytest.approx(-p.i_fine * p.t_pulse)


@pytest.mark.parametrize("corner", pdk.pvt_set("short"), ids=lambda c: c.name)
def test_hand_lock_survives_the_laid_out_coarse_pulse_loss(corner):
    """The hand lock model with the coarse pulse 0.3 ns shorter (what its drivers lost after
    layout at slow-cold) still locks inside the row's limit: the medium step carries it."""
    import dataclasses
    rows = spec.load()
    s = hand.element_sizes()
    d = hand.device_data(corner)
    lossy = hand.lock_time(s, d, dataclasses.replace(hand.DllParams(), t_loss=0.3e-9))
    clean = hand.lock_time(s, d)
    assert rows["dll_lock_time"].project.ok(lossy["t_lock"] * 1e6), corner.name
    assert lossy["t_lock"] >= clean["t_lock"]          # a pulse lost costs time, never gains it
