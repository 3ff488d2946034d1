"""Energy per edge: its second methods (egret_taps.energy_model) on stored results, no simulation.

The stored case tests/cases/second_methods/energy_edge.json holds a real run of the energy
bench with its second methods at the short PVT set, schematic and extracted (its "made_by"
names the command and the commit). On it the cross-check passes as stored, and fails where
the case is tampered with as a wrong bench would report: a charge doubled, the edges swapped
(the rising edge reported as the falling), the best point of the control range taken for the
worst. The accounting of the charge model is held on small hand cases whose answer is known.
The live run of the same checks is tests/test_element.py::test_energy_per_edge (schematic) and
tests/test_pex.py::test_element_post_layout_energy_second_methods (extracted).
"""
import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from egret_taps import crosscheck, energy_model as EM, pdk
from egret_taps.benches import element_energy

CASE = Path(__file__).parent / "cases" / "second_methods" / "energy_edge.json"
EDGES = ("rise", "fall")
NAME = {"rise": "rising edge", "fall": "falling edge"}


@pytest.fixture(scope="module")
def case():
    d = json.loads(CASE.read_text())
    assert d["figure"] == "energy_edge" and "element_energy.write_fixture" in d["made_by"] and d["commit"] in d["made_by"]
    assert sorted(d["stages"]) == ["post_layout", "schematic"]
    return d


def stages(case):
    return [(stage, copy.deepcopy(data)) for stage, data in case["stages"].items()]


def failed(checks) -> set[tuple[str, str]]:
    """(corner, part) of every failing check."""
    return {(c.corner, c.part) for c in crosscheck.failures(checks)}


def parts(data, corner: str, edge: str) -> dict[str, set[str]]:
    """The check parts of one corner and edge: per point (model), the figure's two checks."""
    pts = [f"{NAME[edge]}, Vctrl {p['vctrl_v']:.2f} V" for p in data[corner]["points"]]
    sums = [f"rising + falling, Vctrl {p['vctrl_v']:.2f} V" for p in data[corner]["points"]]
    return {"points": set(pts), "sums": set(sums), "figure": {f"{NAME[edge]} (figure: worst over the control range)"}}


# ---------------------------------------------------------------------------
# as stored: every check passes and each can tell a factor of 2
# ---------------------------------------------------------------------------
def test_stored_case_passes_and_every_check_tells_a_factor_of_two(case):
    for stage, data in stages(case):
        checks = EM.checks(data, stage)
        print("\n" + crosscheck.table(checks, title=f"energy_edge, {stage} (stored)"))
        assert len(checks) == len(data) * (3 * len(next(iter(data.values()))["points"]) + 4)
        assert {c.stage for c in checks} == {stage}
        assert all(crosscheck.catches_factor_two(c) for c in checks)
        crosscheck.require(checks, f"energy_edge {stage}")
        # every figure the bench reports has both of its checks, and the table names its edge
        for corner in data:
            for edge in EDGES:
                fig = [c for c in checks if c.corner == corner and c.part == f"{NAME[edge]} (figure: worst over the control range)"]
                assert len(fig) == 2 and {c.first for c in fig} == {data[corner][f"{edge}_worst_fj"]}
        assert "rising edge (figure" in crosscheck.table(checks) and "falling edge (figure" in crosscheck.table(checks)


# ---------------------------------------------------------------------------
# tampered: a doubled charge, swapped edges, the best point for the worst
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("edge", EDGES)
def test_a_doubled_bench_charge_fails_at_that_corner_and_edge_only(case, edge):
    for stage, data in stages(case):
        for corner in data:
            bad = copy.deepcopy(data)
            for p in bad[corner]["points"]:
                p[f"{edge}_fj"] *= 2
            bad[corner][f"{edge}_worst_fj"] *= 2
            got = failed(EM.checks(bad, stage))
            want = parts(data, corner, edge)
            other = parts(data, corner, "fall" if edge == "rise" else "rise")
            # the model of every point, every period sum, both checks of the figure, and the
            # other edge's figure (the period less this edge's window)
            assert got == {(corner, p) for p in want["points"] | want["sums"] | want["figure"] | other["figure"]}, \
                (stage, corner)


@pytest.mark.parametrize("edge", EDGES)
def test_a_doubled_model_charge_fails(case, edge):
    """The second method's capacitive charge doubled (a C x dV counted twice) fails its checks."""
    for stage, data in stages(case):
        for corner in data:
            bad = copy.deepcopy(data)
            vdd = bad[corner]["vdd"]
            for s in bad[corner]["second"]["points"]:
                m = s[edge]
                m["model_fj"] = vdd * (2 * m["cap_fc"] + m["sc_fc"])
            got = failed(EM.checks(bad, stage))
            want = parts(data, corner, edge)
            assert want["points"] <= {p for c, p in got if c == corner}
            assert {c for c, _ in got} == {corner}


def test_swapped_edges_fail(case):
    """Rising reported as falling: the whole bench result of a corner with its edges exchanged
    fails the model at every point (the period sum cannot see it: it is the model's job); the
    figures alone exchanged fail both checks of each figure."""
    for stage, data in stages(case):
        for corner in data:
            bad = copy.deepcopy(data)
            d = bad[corner]
            for p in d["points"]:
                p["rise_fj"], p["fall_fj"] = p["fall_fj"], p["rise_fj"]
            d["rise_worst_fj"], d["fall_worst_fj"] = d["fall_worst_fj"], d["rise_worst_fj"]
            got = failed(EM.checks(bad, stage))
            for edge in EDGES:
                want = parts(data, corner, edge)
                assert {(corner, p) for p in want["points"] | want["figure"]} <= got
            assert {c for c, _ in got} == {corner}

            fig_only = copy.deepcopy(data)
            d = fig_only[corner]
            d["rise_worst_fj"], d["fall_worst_fj"] = d["fall_worst_fj"], d["rise_worst_fj"]
            got = failed(EM.checks(fig_only, stage))
            assert {p for _, p in got} == {f"{NAME[e]} (figure: worst over the control range)" for e in EDGES}
            assert len(crosscheck.failures(EM.checks(fig_only, stage))) == 4 and {c for c, _ in got} == {corner}


@pytest.mark.parametrize("edge", EDGES)
def test_the_best_point_taken_for_the_worst_fails(case, edge):
    """The figure taken at the SMALLEST energy over the control range: the period's check of
    the figure (its tolerance is below the spread of every edge over the control range in the
    case) fails at every corner and stage."""
    for stage, data in stages(case):
        for corner in data:
            energies = [p[f"{edge}_fj"] for p in data[corner]["points"]]
            assert data[corner][f"{edge}_worst_fj"] == max(energies)
            bad = copy.deepcopy(data)
            bad[corner][f"{edge}_worst_fj"] = min(energies)
            got = crosscheck.failures(EM.checks(bad, stage))
            part = f"{NAME[edge]} (figure: worst over the control range)"
            assert (corner, part, True) in [(c.corner, c.part, c.second_method.startswith("period")) for c in got]
            assert {(c.corner, c.part) for c in got} == {(corner, part)}, (stage, corner)


def test_the_worst_of_the_second_methods_is_their_largest_in_either_order(case):
    """The figure's second values are the largest over the control range whichever order the
    points come in (the stored points reversed give the same checks)."""
    for stage, data in stages(case):
        rev = copy.deepcopy(data)
        for d in rev.values():
            d["points"].reverse()
            d["second"]["points"].reverse()
        key = lambda cs: sorted((c.corner, c.part, c.second_method, round(c.second, 9)) for c in cs)
        assert key(EM.checks(data, stage)) == key(EM.checks(rev, stage))
        for corner, d in data.items():
            fig = {c.second_method: c.second for c in EM.checks(data, stage)
                   if c.corner == corner and c.part.startswith("rising edge (figure")}
            assert fig[EM.MODEL + ", largest over Vctrl"] == max(s["rise"]["model_fj"] for s in d["second"]["points"])


@pytest.mark.parametrize("kind,tol", [("model", EM.MODEL_TOL), ("period", EM.PERIOD_TOL)])
@pytest.mark.parametrize("side", [+1, -1])
def test_each_tolerance_just_past_each_side_fails_and_just_inside_passes(case, kind, tol, side):
    data = case["stages"]["schematic"]
    corner = "typical"
    checks = EM.checks(data, "schematic")
    one = [c for c in checks if c.corner == corner and c.part.startswith("rising edge, Vctrl 0.00")] if kind == "model" \
        else [c for c in checks if c.corner == corner and c.part.startswith("rising + falling, Vctrl 0.00")]
    assert len(one) == 1 and one[0].rel_tol == tol
    c = one[0]
    assert c.with_second(c.first * (1 + side * tol * 1.01)).passed is False
    assert c.with_second(c.first * (1 + side * tol * 0.99)).passed is True


def test_a_missing_or_garbled_second_result_is_an_error_or_a_failure(case):
    data = copy.deepcopy(case["stages"]["schematic"])
    no_second = copy.deepcopy(data)
    del no_second["typical"]["second"]
    with pytest.raises(EM.EnergyModelError, match="typical: no second-method result"):
        EM.checks(no_second, "schematic")
    short = copy.deepcopy(data)
    short["slow_cold"]["second"]["points"].pop()
    with pytest.raises(EM.EnergyModelError, match="slow_cold: the second methods' control voltages"):
        EM.checks(short, "schematic")
    moved = copy.deepcopy(data)
    moved["fast_hot"]["second"]["points"][1]["vctrl_v"] += 0.1
    with pytest.raises(EM.EnergyModelError, match="fast_hot"):
        EM.checks(moved, "schematic")
    nan = copy.deepcopy(data)
    nan["typical"]["second"]["points"][0]["period_fj"] = math.nan
    bad = crosscheck.failures(EM.checks(nan, "schematic"))
    # the point's sum, and each figure's period check (a NaN is never dropped from a largest)
    assert sorted((c.corner, c.part) for c in bad) == [
        ("typical", "falling edge (figure: worst over the control range)"),
        ("typical", "rising + falling, Vctrl 0.00 V"), ("typical", "rising edge (figure: worst over the control range)")]
    for order in (lambda v: v, lambda v: v[::-1]):
        assert math.isnan(EM.largest(order([1.0, math.nan, 3.0]))) and EM.largest(order([1.0, 2.0, 3.0])) == 3.0
    with pytest.raises(crosscheck.CrossCheckError):
        crosscheck.require(EM.checks(nan, "schematic"))


# ---------------------------------------------------------------------------
# the charge model's accounting on hand cases
# ---------------------------------------------------------------------------
# an inverting cell as DUT: its output falls when its input rises
HAND = """* hand case
.param cl=5f
VQDD vdd vdd_dut 0
VQCTL vctrl vctrl_dut 0
XDUT dut_in dut_out vctrl_dut vdd_dut 0 cell
XLOAD dut_out ld vctrl vdd 0 cell
CL dut_out 0 {cl}
.subckt cell in out vctrl vdd vss
XP out in vdd vdd sg13_lv_pmos w=1u l=0.13u
XN out2 in vss vss sg13_lv_nmos w=1u l=0.13u
R1 out out2 10
C1 out vss 2f
C2 out vdd 3f
C3 out2 in 1f
.ends
.control
op
.endc
.end
"""


def hand_state(topo, vin: float, vdd: float = 1.2, devs=None):
    """(voltages, device parameters) of the hand case: all PSP capacitances zero unless given."""
    vout = vdd - vin
    volts = {n: 0.0 for n in topo.nodes()} | {"0": 0.0, "vdd": vdd, "vdd_dut": vdd, "vctrl": 0.3, "vctrl_dut": 0.3,
                                             "dut_in": vin, "dut_out": vout, "xdut.out2": vout, "ld": vin,
                                             "xload.out2": vin}
    zero = {m.name: {p: 0.0 for p in EM.OP_PARAMS} for m in topo.model_mos}
    for name, p in (devs or {}).items():
        zero[name] |= p
    return volts, zero


def test_topology_of_the_hand_case():
    topo = EM.topology(HAND)
    assert [m.name for m in topo.dut_mos] == ["n.xdut.xp.nsg13_lv_pmos", "n.xdut.xn.nsg13_lv_nmos"]
    xp = topo.dut_mos[0]
    assert (xp.d, xp.g, xp.s, xp.b, xp.polarity) == ("dut_out", "dut_in", "vdd_dut", "vdd_dut", -1)
    assert topo.net("xdut.out2") == "dut_out"                  # joined by R1
    assert topo.supply_nets == {"vdd_dut", "vctrl_dut"}
    assert topo.dut_nets == {"dut_out", "vdd_dut", "vctrl_dut"}
    # the next element's input devices are in the model (gate on dut_out), its others not
    assert {m.name for m in topo.model_mos} == {m.name for m in topo.dut_mos} | {"n.xload.xp.nsg13_lv_pmos",
                                                                              "n.xload.xn.nsg13_lv_nmos"}
    want = sorted([("dut_out", "0", 5e-15),                     # CL, {cl} of the .param
                   ("dut_out", "0", 2e-15), ("dut_out", "vdd_dut", 3e-15), ("xdut.out2", "dut_in", 1e-15),
                   ("xload.out2", "dut_out", 1e-15)])          # the next element's coupling to its input
    got = sorted(topo.model_caps)
    assert [g[:2] for g in got] == [w[:2] for w in want]
    assert [g[2] for g in got] == pytest.approx([w[2] for w in want], rel=1e-12)


def test_capacitive_charge_bills_the_nets_the_dut_keeps_high():
    """Input rises, output falls: only the capacitance from the output to the DUT's supply is
    paid (3 fF x 1.2 V). Input falls, output rises: the output's capacitance to ground (2 fF),
    the load (5 fF), the coupling to the input and the next element's coupling from its input
    to its output, each at twice the swing (2 x 1 fF x 2.4 V); the capacitance to vdd costs
    nothing. The period: (2 + 3 + 5) fF x 1.2 V + 2 x 1 fF x 2.4 V."""
    topo = EM.topology(HAND)
    lo, hi = hand_state(topo, 0.0), hand_state(topo, 1.2)
    q_rise, by_rise, billed_rise = EM.capacitive_charge(topo, lo, hi, 1.2)
    q_fall, by_fall, billed_fall = EM.capacitive_charge(topo, hi, lo, 1.2)
    assert billed_rise == {"vdd_dut", "vctrl_dut"} and billed_fall == {"vdd_dut", "vctrl_dut", "dut_out"}
    assert q_rise == pytest.approx(3e-15 * 1.2, rel=1e-12)
    assert q_fall == pytest.approx((2e-15 + 5e-15) * 1.2 + 2 * 1e-15 * 2.4, rel=1e-12)
    assert by_fall["vdd_dut"] == pytest.approx(-3e-15 * 1.2) and by_fall["dut_out"] == pytest.approx(16.8e-15)
    assert q_rise + q_fall == pytest.approx(10e-15 * 1.2 + 2 * 1e-15 * 2.4)


def test_device_capacitances_are_averaged_over_the_two_states_and_follow_the_channel_direction():
    """An overlap capacitance of the DUT's pmos (gate dut_in, drain dut_out, source vdd_dut)
    taken as the mean of its two states; the next element's input capacitance (its nmos cgb)
    paid when the output rises."""
    topo = EM.topology(HAND)
    p, n = "n.xdut.xp.nsg13_lv_pmos", "n.xload.xn.nsg13_lv_nmos"
    lo = hand_state(topo, 0.0, devs={p: {"cgdol": 1e-15, "cgsol": 2e-15}, n: {"cgb": 4e-15, "cbg": 4e-15}})
    hi = hand_state(topo, 1.2, devs={p: {"cgdol": 3e-15, "cgsol": 2e-15}, n: {"cgb": 2e-15, "cbg": 2e-15}})
    base = EM.capacitive_charge(topo, *(hand_state(topo, v) for v in (1.2, 0.0)), 1.2)[0]
    q_fall = EM.capacitive_charge(topo, hi, lo, 1.2)[0] - base
    # the pmos conducts from vdd_dut (source, high) to dut_out: not reversed in either state
    assert not EM.reversed_channel(topo.dut_mos[0], lo[0]) and not EM.reversed_channel(topo.dut_mos[0], hi[0])
    # input falls 1.2 V, output rises 1.2 V: gate-drain mean 2 fF x 2.4 V on dut_out; gate-source
    # 2 fF x 1.2 V drawn through vdd_dut; the load's gate (mean 3 fF) x 1.2 V on dut_out
    assert q_fall == pytest.approx(2e-15 * 2.4 + 2e-15 * 1.2 + 3e-15 * 1.2, rel=1e-12)


def test_a_reversed_device_has_its_drain_and_source_capacitances_exchanged():
    m = EM.Mos("n.x.nsg13_lv_nmos", 1, "a", "g", "b", "0")
    assert EM.reversed_channel(m, {"a": 0.0, "b": 1.0}) and not EM.reversed_channel(m, {"a": 1.0, "b": 0.0})
    pm = EM.Mos("n.y.nsg13_lv_pmos", -1, "a", "g", "b", "vdd")
    assert EM.reversed_channel(pm, {"a": 1.0, "b": 0.0}) and not EM.reversed_channel(pm, {"a": 0.0, "b": 1.0})
    params = {k: 0.0 for k in EM.OP_PARAMS} | {"cgs": 5.0, "cgd": 1.0, "cjs": 7.0, "cjd": 3.0}
    fwd, rev = EM.terminal_caps(m, params, False), EM.terminal_caps(m, params, True)
    assert (fwd[("g", "s")], fwd[("g", "d")], fwd[("s", "b")], fwd[("d", "b")]) == (5.0, 1.0, 7.0, 3.0)
    assert (rev[("g", "d")], rev[("g", "s")], rev[("d", "b")], rev[("s", "b")]) == (5.0, 1.0, 7.0, 3.0)
    assert rev[("b", "d")] == 7.0 and fwd[("b", "s")] == 7.0


def test_crowbar_charge_is_the_channel_current_out_of_the_billed_nets():
    topo = EM.topology(HAND)
    t = np.linspace(0.0, 4e-9, 401)
    ids = np.full_like(t, 1e-6)                                    # 1 uA over the 1 ns window = 1 fC
    tran = {"time": t, "v(dut_out)": np.full_like(t, 0.6), "v(vdd_dut)": np.full_like(t, 1.2),
            "v(xdut.out2)": np.full_like(t, 0.6),
            "@n.xdut.xp.nsg13_lv_pmos[ids]": ids, "@n.xdut.xn.nsg13_lv_nmos[ids]": 2 * ids}
    # output ending low (input rose): the pmos (vdd_dut -> dut_out) straddles, the nmos not
    q, devs = EM.crowbar_charge(topo, tran, {"vdd_dut", "vctrl_dut"}, 1e-9, 2e-9)
    assert devs == ["n.xdut.xp.nsg13_lv_pmos"] and q == pytest.approx(1e-15, rel=1e-9)
    # output ending high: the nmos (dut_out -> ground) straddles
    q, devs = EM.crowbar_charge(topo, tran, {"vdd_dut", "vctrl_dut", "dut_out"}, 1e-9, 2e-9)
    assert devs == ["n.xdut.xn.nsg13_lv_nmos"] and q == pytest.approx(2e-15, rel=1e-9)
    # the billed side below the other reverses the current's sign
    tran["v(xdut.out2)"] = np.full_like(t, -0.1)
    assert EM.crowbar_charge(topo, tran, {"vdd_dut", "vctrl_dut", "dut_out"}, 1e-9, 2e-9)[0] == pytest.approx(-2e-15)
    tran["v(dut_out)"] = tran["v(xdut.out2)"] = np.full_like(t, 1.3)
    assert EM.crowbar_charge(topo, tran, {"vdd_dut", "vctrl_dut"}, 1e-9, 2e-9)[0] == pytest.approx(-1e-15)


def test_integral_interpolates_its_ends_and_refuses_a_window_outside():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.array([0.0, 2.0, 2.0, 0.0])
    assert EM.integral(t, y, 0.5, 2.5) == pytest.approx(0.5 * (1 + 2) * 0.5 + 2.0 + 0.5 * (2 + 1) * 0.5)
    assert EM.integral(t, y, 0.0, 3.0) == pytest.approx(4.0)
    with pytest.raises(EM.EnergyModelError, match="outside the saved waveform"):
        EM.integral(t, y, -1.0, 2.0)


def test_missing_files_columns_and_netlist_errors_are_named(tmp_path):
    from egret_taps import wave
    f = tmp_path / "energy_op0_lo.txt"
    with pytest.raises(wave.WaveError, match="energy_op0_lo.txt"):
        EM.read_vectors(f, ["v(a)"])
    f.write_text(" vdd v(a)\n 1.2 0.5\n")
    assert EM.read_vectors(f, ["v(a)"])["v(a)"][0] == 0.5
    with pytest.raises(EM.EnergyModelError, match="energy_op0_lo.txt: no column 'v\\(b\\)'"):
        EM.read_vectors(f, ["v(a)", "v(b)"])
    f.write_text(" vdd v(a)\n")                    # a header and no row: never read as empty
    with pytest.raises(wave.WaveError, match="no data row"):
        EM.read_vectors(f, ["v(a)"])
    with pytest.raises(EM.EnergyModelError, match="no instance xdut"):
        EM.topology(HAND.replace("XDUT", "XOTHER"))
    with pytest.raises(EM.EnergyModelError, match="no .param cl"):
        EM.topology(HAND.replace(".param cl=5f\n", ""))
    with pytest.raises(EM.EnergyModelError, match="is no number"):
        EM.topology(HAND.replace("C1 out vss 2f", "C1 out vss two"))
    with pytest.raises(EM.EnergyModelError, match="no deck"):
        element_energy.second_methods(type("R", (), {"folder": tmp_path})(), pdk.TYPICAL)


def test_the_bench_deck_is_the_same_with_and_without_its_second_methods():
    """The second methods add lines to the deck; the bench's own lines (the sweep, the
    windowed integrals, the output levels) are unchanged, so its figures are."""
    plain = element_energy.energy_deck(pdk.TYPICAL, "t", second=False).text
    full = element_energy.energy_deck(pdk.TYPICAL, "t").text
    head = lambda s: s.split(".control", 1)[0]
    assert head(plain) == head(full)
    body = lambda s: s.split(".control", 1)[1].splitlines()
    extra, want = [], list(body(plain))
    for ln in body(full):               # the bench's lines, in their order, within the full deck
        if want and ln == want[0]:
            want.pop(0)
        else:
            extra.append(ln)
    assert not want, want
    assert all(ln.split()[0] in ("set", "save", "wrdata", "alter", "op") for ln in extra), extra
    # the alters after the sweep restore VIN's pulse as the netlist gives it
    assert extra[-1] == "alter @vin[pulse] = [ 0 1.2 1e-10 2e-11 2e-11 2.5e-09 5e-09 ]"
    topo = EM.topology(full)
    assert len(topo.dut_mos) == 8 and len(topo.model_mos) == 12
    assert topo.supply_nets == {"vdd_dut", "vctrl_dut"}
    assert topo.dut_nets == {"vdd_dut", "vctrl_dut", "dut_out", "xdut.inb", "xdut.x"}
