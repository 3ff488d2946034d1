"""The element's jitter bench (egret_taps.benches.element_jitter) and its second method
(egret_taps.jitter_check): seeded noise that reproduces, the held-offset prediction's math, the
deck layout, and the cross-check on stored results, which must fail when the edges are swapped,
a jitter is doubled or the minimum-delay case stands in for the maximum-delay one.

The bench's run at typical is tests/test_element.py::test_jitter_trnoise_sized_from_noise_agrees_and_is_reported.
"""
from __future__ import annotations

import copy
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from egret_taps import crosscheck as X
from egret_taps import jitter_check as JC
from egret_taps import pdk, spice
from egret_taps.benches import element_jitter as J

STORED = Path(__file__).parent / "cases" / "second_methods" / "element_jitter.json"
NA = 1e-3                       # V, the probe source's standard deviation
N_SAMPLES = 20


# ---------------------------------------------------------------------------
# seeds: the same seed gives the same samples, another seed other samples
# ---------------------------------------------------------------------------
def _probe_deck(name: str, seed: int, source: str) -> spice.Deck:
    """A resistor on a noise source; the samples read in the middle of each hold interval."""
    meas = "\n".join(f"meas tran a{i} find v(n) at={(i + 0.5) * J.NT:.6g}" for i in range(N_SAMPLES))
    tran = J._seeded_tran(seed, f"tran {J.NT / 4:.3g} {(N_SAMPLES + 1) * J.NT:.6g} 0 {J.NT / 4:.3g}")
    return spice.Deck(name, f"* seed probe\nVN n 0 {source}\nR1 n 0 1k\n.control\n{tran}\n{meas}\n.endc\n.end\n",
                      expect=[f"a{i}" for i in range(N_SAMPLES)])


def _samples(runs) -> list[np.ndarray]:
    return [np.array([r[f"a{i}"] for i in range(N_SAMPLES)]) for r in runs]


def test_seeded_trrandom_gives_the_same_samples_run_after_run_and_another_seed_others():
    """Three ngspice processes: seed 11, seed 12, seed 11 again, on the bench's own source line
    (element_jitter.noise_source) and seeding (setseed right before the only tran)."""
    decks = [_probe_deck(f"trrandom_{i}_{s}", s, J.noise_source(NA)) for i, s in enumerate((11, 12, 11))]
    a, b, c = _samples(spice.run_decks(decks, "test_jitter_seeds", progress=False))
    print(f"seed 11: {a[:4]}...\nseed 12: {b[:4]}...")
    assert np.array_equal(a, c)                     # same seed, same samples, bit for bit
    assert np.count_nonzero(a != b) == N_SAMPLES    # another seed: every sample another
    assert 0.3 * NA < a.std() < 3 * NA and len(set(a)) == N_SAMPLES   # real draws, not a constant


def test_trnoise_is_not_reproduced_by_setseed_in_this_ngspice():
    """Why the bench uses TRRANDOM: TRNOISE's white samples come from ngspice-45's Wallace pools,
    filled at start-up from the process id; setseed does not reach them. Two processes with the
    same seed draw different samples (if a future ngspice reseeds the pools, this fails and says
    TRNOISE could come back)."""
    src = f"dc 0 trnoise({NA:g} {J.NT:.3g} 0 0)"
    a, b = _samples(spice.run_decks([_probe_deck(f"trnoise_{i}", 11, src) for i in range(2)],
                                    "test_jitter_seeds", progress=False))
    assert not np.array_equal(a, b)


def _control(text: str) -> list[str]:
    body = text.split(".control", 1)[1].split(".endc", 1)[0]
    return [ln.strip() for ln in body.splitlines() if ln.strip()]


def test_every_noise_deck_seeds_once_right_before_its_only_tran_and_the_held_decks_draw_nothing():
    c = pdk.TYPICAL
    decks = [J.static_tran_deck(c, 0.0, 0.5, 1e-3, 4e8, "s", seed_=J.seed("static", "min_delay")),
             J.edge_deck(c, 1.0, 1e-3, 4e8, 3, "e", seed_=J.seed("edges", "max_delay"))]
    for d, kind, case in zip(decks, ("static", "edges"), ("min_delay", "max_delay")):
        ctl = _control(d.text)
        trans = [i for i, ln in enumerate(ctl) if re.match(r"tran\b", ln)]
        assert len(trans) == 1, ctl                  # one tran per process (gauss0 keeps half a pair)
        assert ctl[trans[0] - 1] == f"setseed {J.seed(kind, case)}"
        assert "trrandom(2" in d.text and "trnoise" not in d.text.lower()
    assert d.text.count("trrandom(2") == J.SLOTS     # every slot of the jitter bench has its own source
    assert len(set(J.SEEDS.values())) == len(J.SEEDS)   # every deck kind and case its own draw
    with pytest.raises(ValueError, match="setseed"):
        J._seeded_tran(0, "tran 1p 1n")
    timing = {"d2_rise_s": 90e-12, "d2_fall_s": 402e-12, "rise_s": 46e-12, "fall_s": 208e-12}
    for d in (J.timing_deck(c, 0.0, "t"), J.held_deck(c, 0.0, timing, "h")):
        assert "trrandom" not in d.text and "trnoise" not in d.text and "setseed" not in d.text


# ---------------------------------------------------------------------------
# the second method's math (pure)
# ---------------------------------------------------------------------------
E_W, F_HP = 12.6e-9, 4.6e8      # V/rtHz and Hz, typical's sizing


def test_held_response_is_the_central_difference_and_cancels_the_square_term():
    d = 10e-3
    tau = lambda x: 200e-12 - 0.6e-9 * x + 3e-9 * x ** 2          # noqa: E731
    g = JC.held_response([tau(d)] * 3, [tau(-d)] * 3, d)
    assert np.allclose(g, -0.6e-9, rtol=1e-9)
    with pytest.raises(ValueError):
        JC.held_response([1.0], [1.0], 0.0)
    with pytest.raises(ValueError):
        JC.held_response([1.0, 2.0], [1.0], d)


def test_a_ramp_response_has_the_sinc_spectrum_and_a_held_step_the_sources_rms():
    # g falls linearly from g0 to 0 over T: h = g0/T on [0, T], |H| = |g0 sinc(f T)|
    g0, t = -0.6e-9, 100e-12
    s = np.linspace(-200e-12, 200e-12, 401)
    g = np.interp(s, [0, t], [g0, 0.0])
    f = np.array([1e8, 2e9, 5e9, 1.5e10])
    assert np.allclose(abs(JC.response_spectrum(s, g, f)), abs(g0 * np.sinc(f * t)), rtol=1e-3, atol=1e-15)
    # a value held up to the crossing at 0 (g = g0 up to 0, then 0): delta_tau = g0 n(0),
    # sigma = |g0| x the source's rms: e_w^2 (1/(2 NT) - ~pi f_hp / 2), the high-pass's share
    s = np.array([-300e-12, -100e-12, 0.0])
    pred = JC.predicted_jitter(s, np.full(3, g0), E_W, F_HP, J.NT)
    rms = E_W * math.sqrt(1 / (2 * J.NT) - math.pi * F_HP / 2)
    assert math.isclose(pred, abs(g0) * rms, rel_tol=0.01)
    # the source at the DUT input is the bench's: NA = e_w / sqrt(2 NT) samples, high-passed
    assert math.isclose(rms, E_W / math.sqrt(2 * J.NT), rel_tol=0.02)


def test_the_prediction_scales_with_the_density_and_the_response():
    s = np.linspace(-100e-12, 150e-12, 30)
    g = -0.6e-9 / (1 + np.exp(s / 20e-12))
    p = JC.predicted_jitter(s, g, E_W, F_HP, J.NT)
    assert math.isclose(JC.predicted_jitter(s, 2 * g, E_W, F_HP, J.NT), 2 * p, rel_tol=1e-9)
    assert math.isclose(JC.predicted_jitter(s, g, 2 * E_W, F_HP, J.NT), 2 * p, rel_tol=1e-9)
    # a slower response (the same DC sensitivity spread over 4x the time) collects less of the
    # white source: the jitter falls
    assert JC.predicted_jitter(4 * s, g, E_W, F_HP, J.NT) < 0.7 * p
    with pytest.raises(ValueError):
        JC.response_spectrum(s[::-1], g, np.array([1e9]))


@pytest.mark.parametrize("n,tol", [(100, 0.2355), (200, 0.1806), (87, 0.2497), (86, 0.2509), (20, 0.4968)])
def test_the_tolerance_is_three_standard_errors_and_the_model_in_quadrature(n, tol):
    assert math.isclose(JC.rel_tolerance(n), tol, abs_tol=1e-4)
    assert math.isclose(JC.rel_tolerance(n) ** 2, 9 / (2 * (n - 1)) + JC.MODEL_TOL ** 2)


@pytest.mark.parametrize("n", (20, 86))
def test_too_few_edges_cannot_make_a_check(n):
    """20 edges: 3 standard errors are 49 %, with the model 50 %; 86: 25.1 %. At 1/4 and past it
    a check that passes could pass a halved prediction too."""
    rep = {"typical": {"max_delay": {"vctrl_v": 1.2,
                                     "edges": {"n_edges": n, "rise_jitter_ps": 0.4, "fall_jitter_ps": 0.15},
                                     "held": {"rise_pred_ps": 0.43, "fall_pred_ps": 0.17}}}}
    with pytest.raises(ValueError, match="factor of 2"):
        JC.checks(rep)
    rep["typical"]["max_delay"]["edges"]["n_edges"] = 87
    assert len(JC.checks(rep)) == 2


def _check(first, second, n):
    rep = {"typical": {"max_delay": {"vctrl_v": 1.2, "edges": {"n_edges": n, "rise_jitter_ps": first, "fall_jitter_ps": first},
                                     "held": {"rise_pred_ps": second, "fall_pred_ps": second}}}}
    return JC.checks(rep)[0]


@pytest.mark.parametrize("n", (87, 100, 200))
def test_every_passing_check_tells_a_factor_of_two_at_both_ends_of_its_band(n):
    """The reason for MAX_TOL: the measured value just inside the band, above and below."""
    t = JC.rel_tolerance(n)
    for a in (1 + t * 0.9999, 1 - t * 0.9999):
        c = _check(a, 1.0, n)
        assert c.passed and X.catches_factor_two(c), (n, a)
    assert not _check(1 + t * 1.0001, 1.0, n).passed and not _check(1 - t * 1.0001, 1.0, n).passed


def test_the_band_is_set_by_the_prediction_not_by_the_draw():
    """A low draw and a high draw the same distance from the prediction get the same allowance."""
    lo, hi = _check(0.8, 1.0, 100), _check(1.2, 1.0, 100)
    assert lo.allowed == hi.allowed == pytest.approx(JC.rel_tolerance(100))
    assert lo.passed and hi.passed


def test_edge_statistics_reject_a_lost_edge_and_unequal_counts():
    r = [45e-12] * 9 + [46e-12]
    f = [208e-12] * 10
    st = J.edge_stats(r, f, "ok")
    assert st["n_edges"] == 10 and math.isclose(st["rise_jitter_ps"], np.std(np.array(r) * 1e12, ddof=1))
    with pytest.raises(spice.SimulationError, match="lost or extra"):
        J.edge_stats(r[:-1] + [3 * 45e-12], f, "lost")          # an edge paired with the next one
    with pytest.raises(spice.SimulationError, match="falling"):
        J.edge_stats(r, f[:-1] + [0.3 * 208e-12], "fast")
    with pytest.raises(ValueError):
        J.edge_stats(r, f[:-1], "short")


def test_a_noise_file_without_its_columns_is_an_error_naming_it(tmp_path):
    run = spice.RunResult("noise_x", tmp_path, {"vm": 0.5, "vout_op": 0.6}, 0.0)
    with pytest.raises(Exception, match="noise.txt"):
        J.parse_noise(run)                                              # no file
    (tmp_path / "noise.txt").write_text("frequency onoise_spectrum\n1e5 1e-7\n1e6 1e-8\n")
    with pytest.raises(Exception, match="inoise_spectrum"):
        J.parse_noise(run)                                              # a column missing
    (tmp_path / "noise.txt").write_text("frequency onoise_spectrum inoise_spectrum\n1e5 1e-7\n")
    with pytest.raises(Exception, match="noise.txt"):
        J.parse_noise(run)                                              # a row short of a column


# ---------------------------------------------------------------------------
# held decks: layout
# ---------------------------------------------------------------------------
TIMING = {  # parse_timing at typical and slow_cold (element_jitter.timing_deck), s
    ("typical", "max_delay"): {"d2_rise_s": 358e-12, "d2_fall_s": 397e-12, "rise_s": 208e-12, "fall_s": 206e-12},
    ("slow_cold", "max_delay"): {"d2_rise_s": 643e-12, "d2_fall_s": 599e-12, "rise_s": 401e-12, "fall_s": 322e-12},
}


@pytest.mark.parametrize("key", list(TIMING), ids=lambda k: "_".join(k))
def test_held_experiments_each_have_their_own_slot_and_period_and_do_not_overlap(key):
    corner, case = pdk.NAMED_CORNERS[key[0]], key[1]
    frac, timing = J.CASES[case], TIMING[key]
    plan = J.held_plan(corner, frac, timing)
    assert plan["pre_s"] >= J.HELD_PRE_MIN
    # the earliest step is before the other edge's crossing and its delay
    th = J.half_period(corner, frac)
    assert plan["pre_s"] > th + abs(timing["d2_rise_s"] - timing["d2_fall_s"]) - max(timing["rise_s"], timing["fall_s"])
    slots = J._held_slots(plan)
    n = len(plan["rise"])
    assert len(slots) == len({(p, k) for p, k, *_ in slots}) == 2 * 2 * n   # one experiment per (period, slot)
    assert {(e, i, sg) for _, _, e, i, sg in slots} == {(e, i, sg) for e in ("rise", "fall") for i in range(n)
                                                        for sg in (1, -1)}
    assert min(p for p, *_ in slots) == 3                                   # 1, 2: references
    last_rise = max(p for p, _, e, *_ in slots if e == "rise")
    assert all(p > last_rise for p, _, e, *_ in slots if e == "fall")       # a period holds one edge's experiments
    d = J.held_deck(corner, frac, timing, "h")       # raises if a slot's offsets overlap
    periods = max(p for p, *_ in slots)
    assert len(d.expect) == periods * 2 * J.SLOTS
    for k in range(1, J.SLOTS + 1):
        line = next(ln for ln in d.text.splitlines() if ln.startswith(f"VTRN{k} "))
        vals = [float(x) for x in re.search(r"pwl\((.*)\)", line).group(1).split()]
        t, v = np.array(vals[::2]), np.array(vals[1::2])
        assert np.all(np.diff(t) > 0) and set(np.round(abs(v[v != 0]), 9)) == {J.HELD_DELTA}
        # each removal is HELD_SETTLE or more before the slot's next step
        ons, offs = t[1::4], t[3::4]
        assert len(ons) == len(offs) > 1 and np.all(ons[1:] - offs[:-1] >= J.HELD_SETTLE * (1 - 1e-6))


def test_a_half_period_too_short_for_the_held_steps_is_an_error_naming_the_corner():
    slow = {"d2_rise_s": 700e-12, "d2_fall_s": 300e-12, "rise_s": 1.2e-9, "fall_s": 1.2e-9}
    with pytest.raises(ValueError, match="slow_cold"):
        J.held_plan(pdk.SLOW_COLD, 1.0, slow)


# ---------------------------------------------------------------------------
# the cross-check on stored results
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def stored() -> dict:
    data = json.loads(STORED.read_text())
    assert re.match(r"python -m egret_taps\.benches\.element_jitter --store ", data["made_by"]["command"])
    assert re.fullmatch(r"[0-9a-f]{7,40}", data["made_by"]["commit"])
    return data["report"]


def _checks(rep: dict) -> list[X.Check]:
    return JC.checks(rep)


def test_stored_results_pass_the_cross_check_and_each_check_tells_a_factor_of_two(stored):
    checks = _checks(stored)
    print("\n" + X.table(checks, f"element jitter, stored ({STORED.name})"))
    assert {c.part.split(",")[0] for c in checks} == {"rising edge", "falling edge"}
    assert {c.corner for c in checks} >= {"typical"}
    X.require(checks, "element jitter, stored")
    assert all(X.catches_factor_two(c) for c in checks)


def _failing_parts(rep: dict) -> set:
    return {(c.corner, c.part.split(" (")[0]) for c in X.failures(_checks(rep))}


def test_swapped_edges_fail_the_cross_check(stored):
    """The rising jitter reported as the falling one (and back): every maximum-delay case fails
    (the bleeder-limited rising edge jitters 2.5-3x the falling one), whatever the corner."""
    bad = copy.deepcopy(stored)
    for cases in bad.values():
        for d in cases.values():
            e = d["edges"]
            e["rise_jitter_ps"], e["fall_jitter_ps"] = e["fall_jitter_ps"], e["rise_jitter_ps"]
    with pytest.raises(X.CrossCheckError):
        X.require(_checks(bad))
    failing = _failing_parts(bad)
    for corner in stored:
        assert {(corner, "rising edge, max_delay"), (corner, "falling edge, max_delay")} <= failing


@pytest.mark.parametrize("edge", ("rise", "fall"))
def test_a_doubled_jitter_fails_its_check_and_only_its_own(stored, edge):
    for corner, cases in stored.items():
        for case in cases:
            bad = copy.deepcopy(stored)
            bad[corner][case]["edges"][f"{edge}_jitter_ps"] *= 2
            word = "rising" if edge == "rise" else "falling"
            assert _failing_parts(bad) == {(corner, f"{word} edge, {case}")}
            halved = copy.deepcopy(stored)
            halved[corner][case]["held"][f"{edge}_pred_ps"] /= 2           # the second method halved
            assert _failing_parts(halved) == {(corner, f"{word} edge, {case}")}


def test_the_minimum_delay_case_taken_for_the_maximum_delay_one_fails(stored):
    for corner, cases in stored.items():
        bad = copy.deepcopy(stored)
        bad[corner]["max_delay"]["edges"] = copy.deepcopy(cases["min_delay"]["edges"])
        assert (corner, "rising edge, max_delay") in _failing_parts(bad)
        with pytest.raises(X.CrossCheckError):
            X.require(_checks(bad))


def test_a_stored_report_without_the_second_method_is_no_check(stored):
    bare = {c: {k: {x: y for x, y in d.items() if x != "held"} for k, d in cases.items()} for c, cases in stored.items()}
    with pytest.raises(X.CrossCheckError, match="no check"):
        X.require(_checks(bare), "element jitter")
