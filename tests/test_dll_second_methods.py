"""The DLL's second methods on stored results and made-up edges (no simulation): the lock judge
(egret_taps.lock_judge: the lock run read from tap0, tap16 and the reference only) and the direct
droop (egret_taps.droop_direct: the line's delay simulated at v_lock and v_lock + dV).

The stored cases (tests/cases/second_methods/dll_lock.json, dll_droop.json) were written from a
run of tests/test_dll.py by the command in their "made_by" field. Untampered, every cross-check
passes; with tap0 and tap16 swapped, the edge direction swapped, a droop term or the slope
doubled, or the smaller history taken for the larger, it fails. The same checks run on the live
runs in tests/test_dll.py (test_lock_judge_agrees_with_the_lock_bench,
test_direct_droop_agrees_with_the_droop_figure).
"""
from __future__ import annotations

import copy
import json
import math

import numpy as np
import pytest

from egret_taps import crosscheck as X
from egret_taps import droop_direct as DX
from egret_taps import lock_judge as J
from egret_taps.benches import dll_droop

LOCK = json.loads(J.FIXTURE.read_text())
DROOP = json.loads(DX.FIXTURE.read_text())
RUNS = sorted(LOCK["runs"])
CORNERS = sorted(DROOP["corners"])


# ---------------------------------------------------------------------------
# Lock: the stored runs
# ---------------------------------------------------------------------------
def lock_checks(run: dict, bench: dict | None = None, **tamper) -> list[X.Check]:
    """The judge on a stored run's edges (tamper: swap_taps / swap_direction) against the stored
    bench figures (or `bench`)."""
    j = J.judge(J.pair(J.edges_from_rows(run["comparisons"], **tamper)), run["t_cal_s"])
    return J.checks(bench or J.stored_bench(run), j, run["corner"], run["stage"])


def test_stored_lock_case_is_whole():
    assert "made_by" in LOCK and "commit" in LOCK["made_by"]
    assert set(RUNS) == {"fast_hot", "slow_cold", "typical", "typical_cp_reversed"}
    for name, run in LOCK["runs"].items():
        assert len(run["comparisons"]) == run["bench"]["n_comparisons"] >= 30, name
        assert all(len(r) == len(J.COLUMNS) for r in run["comparisons"]), name
    assert not LOCK["runs"]["typical_cp_reversed"]["bench"]["locked"]
    assert all(LOCK["runs"][n]["bench"]["locked"] for n in ("fast_hot", "slow_cold", "typical"))


@pytest.mark.parametrize("name", RUNS)
def test_stored_lock_runs_pass_the_judge(name):
    run = LOCK["runs"][name]
    checks = lock_checks(run)
    print("\n" + X.table(checks, f"dll_lock_time, stored run {name}"))
    X.require(checks, name)
    assert all(X.catches_factor_two(c) for c in checks), name


@pytest.mark.parametrize("name", RUNS)
def test_swapped_taps_fail_the_judge(name):
    """tap16 read as tap0 and tap0 as tap16: no run passes (no comparison is found, or none
    inside the window)."""
    with pytest.raises((X.CrossCheckError, J.LockJudgeError)):
        X.require(lock_checks(LOCK["runs"][name], swap_taps=True), name)


@pytest.mark.parametrize("name", RUNS)
def test_swapped_edge_direction_fails_the_judge(name):
    """Falling edges read as rising ones (reference, tap0 and tap16): the comparisons are the
    reference's low phases, t16 - t0 of the falling edges; the count, the total delay or the
    lock differ."""
    with pytest.raises((X.CrossCheckError, J.LockJudgeError)):
        X.require(lock_checks(LOCK["runs"][name], swap_direction=True), name)


def test_swapped_taps_alone_and_direction_alone_of_one_net_fail():
    """Only tap16 read on its falling edge: the total delay moves by tap16's pulse width."""
    run = LOCK["runs"]["typical"]
    e = J.edges_from_rows(run["comparisons"])
    e["tap16"] = {"rise": e["tap16"]["fall"], "fall": e["tap16"]["rise"]}
    j = J.judge(J.pair(e), run["t_cal_s"])
    with pytest.raises(X.CrossCheckError):
        X.require(J.checks(J.stored_bench(run), j, "typical", run["stage"]))


@pytest.mark.parametrize("name", [n for n in RUNS if LOCK["runs"][n]["bench"]["locked"]])
@pytest.mark.parametrize("factor", (2.0, 0.5))
def test_doubled_or_halved_lock_time_fails(name, factor):
    run = LOCK["runs"][name]
    bench = J.stored_bench(run)
    bench["t_lock_us"] *= factor
    with pytest.raises(X.CrossCheckError, match="dll_lock_time"):
        X.require(lock_checks(run, bench=bench), name)


def test_first_entry_into_the_window_taken_for_the_lock_fails():
    """A bench that took the first comparison inside the window (not the first of the last
    stretch that stays) for the lock point: where a run entered the window and left it again
    before locking, the lock time differs and the check fails; at least one stored run did."""
    seen = 0
    for name, run in LOCK["runs"].items():
        if not run["bench"]["locked"]:
            continue
        rows = run["comparisons"]
        total = [(r[J.COLUMNS.index("tap16_rise")] - r[J.COLUMNS.index("tap0_rise")]) * 1e-9 for r in rows]
        first = next(k for k, x in enumerate(total) if abs(x - J.TOTAL) <= J.WINDOW)
        j = J.judge(J.pair(J.edges_from_rows(rows)), run["t_cal_s"])
        if first == j["k_lock"]:
            continue
        seen += 1
        bench = J.stored_bench(run)
        bench["t_lock_us"] = rows[first][J.COLUMNS.index("tap16_rise")] * 1e-3 - run["t_cal_s"] * 1e6
        with pytest.raises(X.CrossCheckError):
            X.require(lock_checks(run, bench=bench), name)
    assert seen >= 1


def test_locked_against_not_locked_fails():
    run = LOCK["runs"]["typical"]
    bench = J.stored_bench(run)
    bench.update(locked=False, t_lock_us=math.inf)
    checks = lock_checks(run, bench=bench)
    assert [c for c in checks if not c.passed and "locked: bench False, judge True" in c.part]
    fault = LOCK["runs"]["typical_cp_reversed"]
    bench = J.stored_bench(fault)
    bench.update(locked=True, t_lock_us=0.3)
    assert X.failures(lock_checks(fault, bench=bench))


# ---------------------------------------------------------------------------
# Lock: the judge's rules on made-up edges
# ---------------------------------------------------------------------------
def _edges(totals_ps, t_cal=5.015e-9, glitch=False, part=False):
    """Edges of a run with one comparison per 16 ns from 13 ns: the reference every 4 ns (2 ns
    high), tap0 0.5 ns after the launching rise for 2 ns, tap16 `total` after tap0; with glitch,
    a 0.3 ns pulse on tap0 in the high phase at 9 ns (no launch); with part, a 1.7 ns pulse on
    tap0 from 9.8 ns, over the end of that high phase (the gate opening late in it: no launch,
    only the launching phase, one period in four, tells it)."""
    rr = 1e-9 + 4e-9 * np.arange(4 * len(totals_ps) + 4)
    launch = 13e-9 + 16e-9 * np.arange(len(totals_ps))
    t0r = launch + 0.5e-9
    t16r = t0r + np.array(totals_ps) * 1e-12
    t0r_all, t0f_all = list(t0r), list(t0r + 2e-9)
    if glitch:
        t0r_all.insert(0, 9.3e-9)
        t0f_all.insert(0, 9.6e-9)
    if part:
        t0r_all.insert(0, 9.8e-9)
        t0f_all.insert(0, 11.5e-9)
    return {"ref": {"rise": rr, "fall": rr + 2e-9},
            "tap0": {"rise": np.array(t0r_all), "fall": np.array(t0f_all)},
            "tap16": {"rise": t16r, "fall": t16r + 2e-9}}


@pytest.mark.parametrize("extra", ("glitch", "part"))
def test_judge_pairs_each_launching_high_phase_and_skips_the_glitch(extra):
    totals = [1000.0] * 3 + [2000.0] * J.STAY
    comps = J.pair(_edges(totals, **{extra: True}))
    assert len(comps) == len(totals)
    assert np.allclose([c["ref_rise"] for c in comps], 13e-9 + 16e-9 * np.arange(len(totals)))
    j = J.judge(comps, 5.015e-9)
    assert j["locked"] and j["k_lock"] == 3
    assert j["t_lock_us"] == pytest.approx((13e-9 + 3 * 16e-9 + 0.5e-9 + 2e-9 - 5.015e-9) * 1e6)


@pytest.mark.parametrize("side", (+1, -1), ids=("slow side", "fast side"))
def test_judge_window_edge_and_stay_count(side):
    """Just inside the window counts, just past it does not; STAY comparisons lock, STAY - 1 do
    not; one comparison just past the window in the stretch restarts it."""
    w = J.WINDOW * 1e12
    inside = 2000.0 + side * w * (1 - 1e-6)
    outside = 2000.0 + side * w * (1 + 1e-6)
    j = lambda totals: J.judge(J.pair(_edges(totals)), 5e-9)
    assert j([1000.0] + [inside] * J.STAY)["k_lock"] == 1
    assert not j([1000.0] + [inside] * (J.STAY - 1))["locked"]
    r = j([inside] * 4 + [outside] + [inside] * J.STAY)
    assert r["locked"] and r["k_lock"] == 5
    assert not j([inside] * (J.STAY + 4) + [outside])["locked"]


def test_judge_counts_a_missing_tap16_edge_as_outside():
    e = _edges([2000.0] * (J.STAY + 2))
    e["tap16"]["rise"] = np.delete(e["tap16"]["rise"], 1)
    r = J.judge(J.pair(e), 5e-9)
    assert r["n"] == J.STAY + 2 and math.isnan(r["total_ps"][1]) and r["k_lock"] == 2


def test_judge_refuses_a_run_it_cannot_read():
    with pytest.raises(J.LockJudgeError, match="no comparison"):
        J.judge([], 5e-9)
    with pytest.raises(J.LockJudgeError, match=r"\['ref'\]"):
        J.edges({"time": np.arange(3.0), "tap0": np.zeros(3), "tap16": np.zeros(3)}, 1.2)
    for off, ok in ((0.99 * J.REF_TOL, True), (1.01 * J.REF_TOL, False)):   # the reference's high phase
        e = _edges([2000.0] * J.STAY)
        e["ref"]["fall"] = e["ref"]["fall"] + off
        if ok:
            assert J.judge(J.pair(e), 5e-9)["locked"]
        else:
            with pytest.raises(J.LockJudgeError, match="half period"):
                J.judge(J.pair(e), 5e-9)
    with pytest.raises(J.LockJudgeError, match="tcal"):
        J.calibrate_edge(".param tedge=3e-11\n")
    assert J.calibrate_edge(".param tcal=5e-09\n.param tedge=3e-11\n") == pytest.approx(5.015e-9)


# ---------------------------------------------------------------------------
# Droop: the stored corners
# ---------------------------------------------------------------------------
def droop_checks(name: str, d: dict | None = None) -> list[X.Check]:
    """The second method on a stored corner: its plan from the (maybe tampered) droop data `d`,
    the stored direct delays."""
    c = DROOP["corners"][name]
    d = d or DX.droop_of(c)
    p = DX.plan(d, c["v_lock"], DROOP["rate_tdc"])
    assert p["m"] == c["m"], "the stored decks were made for another plan"
    dl = DX.delays(c["totals_s"], p["m"])
    return DX.checks(d, p, dl, name, c["stage"])


def rebuilt(c: dict, factor: dict | None = None, slope_factor: float = 1.0, pick=max) -> dict:
    """The droop bench's figure recomputed from the stored raw numbers by its own functions
    (dll_droop.droop_lsb, worst_history), with a term multiplied as a bench bug would (the
    bench's arithmetic sees `factor` x the term; the raw numbers the second method reads are
    the stored ones), the slope multiplied, or `pick` (min: the smaller history) in place of
    the larger."""
    factor = factor or {}
    d = copy.deepcopy(DX.droop_of(c))
    slope = c["slope_ps_per_mv"] * slope_factor * 1e-9      # s/V
    kick = {"kick_uv_per_event": c["kick_uv_per_event"] * factor.get("kick", 1.0)}
    for h, hd in d["histories"].items():
        hold = dict(hd["hold"], step_mv=hd["hold"]["step_mv"] * factor.get("step", 1.0),
                    excursion_mv=hd["hold"]["excursion_mv"] * factor.get("drift", 1.0))
        hd["droop_lsb"] = dll_droop.droop_lsb(hold, kick, slope)["droop_lsb"]
    name = pick(d["histories"], key=lambda h: d["histories"][h]["droop_lsb"])
    d.update(droop_lsb=d["histories"][name]["droop_lsb"], worst_history=name, slope_ps_per_mv=slope * 1e9)
    return d


def test_stored_droop_case_is_whole():
    assert "made_by" in DROOP and "commit" in DROOP["made_by"]
    assert set(CORNERS) == {"fast_hot", "slow_cold", "typical"}
    for n, c in DROOP["corners"].items():
        assert set(c["totals_s"]) == set(DX.POINTS) and set(c["histories"]) == set(dll_droop.HISTORIES), n
        # the stored figure is the bench's own arithmetic on the stored numbers
        assert rebuilt(c)["droop_lsb"] == pytest.approx(c["droop_lsb"], rel=1e-9), n


@pytest.mark.parametrize("name", CORNERS)
def test_stored_droop_passes_the_direct_delays(name):
    checks = droop_checks(name)
    print("\n" + X.table(checks, f"hold_droop, stored corner {name}"))
    X.require(checks, name)
    assert all(X.catches_factor_two(c) for c in checks), name


@pytest.mark.parametrize("name", CORNERS)
@pytest.mark.parametrize("tamper", ({"drift": 2.0}, {"step": 2.0}, {"kick": 2.0}, {"slope": 2.0}, {"slope": 0.5},
                                    {"pick": "min"}),
                         ids=("drift doubled", "step doubled", "kick doubled", "slope doubled", "slope halved",
                              "smaller history"))
def test_tampered_droop_fails(name, tamper):
    """A droop term doubled in the bench's sum, the slope doubled or halved, the smaller history
    taken for the larger: the cross-check fails at every corner. Which check catches it is
    printed: the volts check (the figure's own voltage against the raw terms) catches a term and
    the history exactly; the direct delays catch the slope and the dominant term (drift)."""
    c = DROOP["corners"][name]
    terms = {k: v for k, v in tamper.items() if k in ("drift", "step", "kick")}
    d = rebuilt(c, terms, slope_factor=tamper.get("slope", 1.0), pick=min if tamper.get("pick") == "min" else max)
    if tamper.get("pick") == "min":
        assert d["droop_lsb"] < c["droop_lsb"], "the two histories are equal: min for max cannot be seen"
    checks = droop_checks(name, d)
    print("\n" + X.table(checks, f"hold_droop, stored corner {name}, tampered {tamper}"))
    with pytest.raises(X.CrossCheckError):
        X.require(checks, name)
    if "slope" in tamper or "drift" in tamper:
        # the direct delays themselves (not only the volts' arithmetic) see these
        assert not [ck for ck in checks if ck.figure == "hold_droop" and ck.passed]


def test_direct_delays_refuse_a_missing_point():
    c = DROOP["corners"]["typical"]
    t = dict(c["totals_s"])
    del t["v_minus_m"]
    with pytest.raises(ValueError, match="v_minus_m"):
        DX.delays(t, c["m"])
    t = dict(c["totals_s"], v_lock=math.nan)
    with pytest.raises(ValueError, match="v_lock"):
        DX.delays(t, c["m"])
    with pytest.raises(ValueError, match="no droop voltage"):
        DX.multiple(0.0)


def test_plan_takes_the_larger_history_by_volts_in_either_order():
    c = DROOP["corners"]["typical"]
    d = DX.droop_of(c)
    for order in (("below", "above"), ("above", "below")):
        d2 = dict(d, histories={h: d["histories"][h] for h in order})
        p = DX.plan(d2, c["v_lock"], DROOP["rate_tdc"])
        assert p["dv_v"] == max(p["volts"].values()) and p["history"] == max(p["volts"], key=p["volts"].get)
    # unequal histories both ways round: swap the holds and the choice follows
    d3 = copy.deepcopy(d)
    d3["histories"]["below"]["hold"], d3["histories"]["above"]["hold"] = \
        d["histories"]["above"]["hold"], d["histories"]["below"]["hold"]
    assert DX.plan(d3, c["v_lock"], DROOP["rate_tdc"])["history"] != DX.plan(d, c["v_lock"], DROOP["rate_tdc"])["history"]


def test_small_droop_is_told_by_the_wide_points():
    """A droop whose delay change is down at the decks' resolution (made up: 0.4 ps, the
    typical curve of the stored run shrunk to dV = 0.037 mV, each deck off by up to the
    resolution): the dV check can no longer tell a factor of 2, the -+M dV check (M dV about
    10 mV, the resolution over M) still does, and both pass untampered."""
    c = DROOP["corners"]["typical"]
    d = copy.deepcopy(DX.droop_of(c))
    shrink = 0.011
    for hd in d["histories"].values():
        hd["hold"] = {k: v * shrink for k, v in hd["hold"].items()}
    d["kick"]["kick_uv_per_event"] *= shrink
    p = DX.plan(d, c["v_lock"], DROOP["rate_tdc"])
    slope = c["slope_ps_per_mv"]                        # ps/mV
    d["droop_lsb"] = slope * p["dv_v"] * 1e3 / (DX.LSB * 1e12)
    curve = lambda v: 2000.0 + slope * (v - p["v_lock"]) * 1e3 + 0.04 * ((v - p["v_lock"]) * 1e3) ** 2   # ps
    noise = {"v_lock": 0.0, "v_droop": 0.08, "v_droop_repeat": -0.02, "v_plus_m": -0.08, "v_minus_m": 0.08}
    totals = {k: (curve(v) + noise[k]) * 1e-12 for k, (v, _) in p["points"].items()}
    dl = DX.delays(totals, p["m"])
    assert p["m"] > 100 and abs(dl["dt_ps"]) < 0.5 and DX.resolution_dominated(d, p, dl)
    dv_check, wide, volts = DX.checks(d, p, dl, "made-up", "extracted")
    print("\n" + X.table([dv_check, wide, volts], "a droop at the resolution"))
    X.require([dv_check, wide, volts])
    assert not X.catches_factor_two(dv_check)
    assert X.catches_factor_two(wide) and X.catches_factor_two(volts)
    for f in (2.0, 0.5):
        assert not wide.with_first(f * wide.first).passed
