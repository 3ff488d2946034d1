"""Leakage, second method (issue 17): the supply current as the sum of the transistors' terminal
currents (egret_taps.devcurrents) held to the ammeters, on STORED results (no simulation).

tests/cases/second_methods/leakage.json holds both methods of a real CI run
(tests/test_line.py::test_leakage_line_with_mux at typical and fast-hot, two input states x three
Vctrl x codes 0 and 15, and the driver; tests/test_element.py::test_leakage_of_sixteen_elements at
the short set), written by `python -m egret_taps.devcurrents fixture` (its "made_by" names the
commit). Here the bench's side is tampered with the way a bench goes wrong (the best point reported
as the worst, a factor of 2, input low's current reported as input high's, the two ammeters
swapped, a point dropped) and the cross-check must fail on the very check that names it; untampered,
it passes. The netlist flattening and the sign convention are tested on small texts.
"""
from __future__ import annotations

import copy
import json
import math
import re
from pathlib import Path

import pytest

from egret_taps import crosscheck as X
from egret_taps import devcurrents as D
from egret_taps import pdk, spice
from egret_taps.benches import line_leakage

FIXTURE = Path(__file__).parent / "cases" / "second_methods" / "leakage.json"
STORED = json.loads(FIXTURE.read_text())
LINE = STORED["line_leakage"]
ELEMENT = STORED["element_leakage"]
CORNERS = sorted(LINE)
CODES = tuple(STORED["figure_codes"])


def line_checks(d: dict, corner: str) -> list:
    return D.line_checks(d, STORED["rows"][corner], "schematic", CODES)


def failing(checks) -> list[str]:
    return [c.part for c in X.failures(checks)]


def best(points: list) -> dict:
    return min(points, key=lambda p: abs(p["line_mux_na"]))


# ---------------------------------------------------------------------------
# the fixture and the untampered run
# ---------------------------------------------------------------------------
def test_fixture_names_what_made_it_and_holds_every_point():
    made = STORED["made_by"]
    assert re.fullmatch(r"[0-9a-f]{40}", made["commit"]), made
    assert "egret_taps.devcurrents" in made["command"] and "write_fixture" in made["command"]
    assert CORNERS == ["fast_hot", "typical"]
    assert STORED["rows"] == {"typical": "leak_line_tt27", "fast_hot": "leak_line_ff85"}
    for c in CORNERS:
        d = LINE[c]
        pts = d["points"] + d["points_beside"]
        keys = {(p["input"], round(p["vctrl_v"], 6), p["code"]) for p in pts}
        assert len(keys) == len(pts) == 2 * line_leakage.N_VCTRL * len(line_leakage.MUX_CODES)
        assert keys == {(q["input"], round(q["vctrl_v"], 6), q["code"]) for q in d["device_sum"]}
        assert {e["code"] for e in d["driver"]} == {q["code"] for q in d["device_sum_driver"]} == {0, 15}
    assert sorted(ELEMENT) == ["fast_hot", "slow_cold", "typical"]


def test_untampered_run_passes_and_each_check_tells_a_factor_of_two():
    checks = [x for c in CORNERS for x in line_checks(LINE[c], c)]
    print("\n" + X.table(checks, "stored line leakage"))
    X.require(checks, "stored line leakage")
    assert all(X.catches_factor_two(x) for x in checks)
    el = [x for c in sorted(ELEMENT) for x in D.element_checks(ELEMENT[c])]
    X.require(el, "stored element leakage")
    assert all(X.catches_factor_two(x) for x in el if abs(x.first) > 2 * x.abs_tol)
    # the largest differences of the two methods are those the tolerance's reason states
    # (egret_taps.devcurrents: 4.3e-5 / 1.5e-4 relative above 0.1 nA, 1.7e-5 nA below)
    rel = max(abs(x.difference) / abs(x.first) for x in checks if abs(x.first) > 0.1)
    rel_el = max(abs(x.difference) / abs(x.first) for x in el if abs(x.first) > 0.1)
    small = max(abs(x.difference) for x in el if abs(x.first) <= 0.1)
    assert rel < 5e-5 and rel_el < 2e-4 and small < 2e-5, (rel, rel_el, small)
    assert 5 * max(rel, rel_el) < D.REL_TOL and 5 * small < D.ABS_TOL_NA


def test_the_report_names_the_state_point_and_code_of_each_figure():
    for c in CORNERS:
        d = LINE[c]
        fig = line_checks(d, c)[0]
        w = d["worst_at"]
        assert fig.part == f"figure (line + mux): worst at input {w['input']}, Vctrl {w['vctrl_v']:.3g} V, code {w['code']}"
        assert fig.second_method.endswith(D.where(w))
        text = line_leakage.note(d)
        assert text.startswith(f"at input {w['input']}, Vctrl {w['vctrl_v']:.3g} V, code {w['code']}: line ")
        assert "input low worst" in text and "input high worst" in text and "code 15" in text


# ---------------------------------------------------------------------------
# tampered bench results fail the check that names them
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_min_for_max_fails_the_figure(corner):
    """The best state and point reported as the worst."""
    d = copy.deepcopy(LINE[corner])
    b = best(d["points"])
    assert abs(b["line_mux_na"]) < 0.95 * d["line_mux_worst_na"]        # the points differ enough to tell
    d["line_mux_worst_na"] = abs(b["line_mux_na"])
    d["worst_at"] = {k: b[k] for k in ("input", "vctrl_v", "code")}
    bad = failing(line_checks(d, corner))
    assert bad == [f"figure (line + mux): worst at {D.where(b)}"], bad


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("state", ["low", "high"])
def test_min_for_max_within_a_state_fails_that_state(corner, state):
    d = copy.deepcopy(LINE[corner])
    b = best([p for p in d["points"] if p["input"] == state])
    d["worst_by_state"][state] = {"line_mux_na": abs(b["line_mux_na"]), **{k: b[k] for k in ("input", "vctrl_v", "code")}}
    bad = failing(line_checks(d, corner))
    assert bad == [f"input {state} (line + mux): worst at {D.where(b)}"], bad


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails_the_figure(corner, factor):
    d = copy.deepcopy(LINE[corner])
    d["line_mux_worst_na"] *= factor
    bad = failing(line_checks(d, corner))
    assert len(bad) == 1 and bad[0].startswith("figure"), bad


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_in_one_ammeter_reading_fails_that_point(corner, factor):
    d = copy.deepcopy(LINE[corner])
    p = d["points"][1]                    # input low, mid-range Vctrl: not the worst point
    p["mux_na"] *= factor
    bad = failing(line_checks(d, corner))
    assert bad == [f"mux (VQMUX), {D.where(p)}"], bad


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_in_the_device_sum_fails(corner, factor):
    """The second method's side doubled or halved: the point and the worst it sets fail."""
    d = copy.deepcopy(LINE[corner])
    w = d["worst_at"]
    q = next(q for q in d["device_sum"] if all(q[k] == v for k, v in w.items()))
    q["line_na"] *= factor
    q["line_mux_na"] = q["line_na"] + q["mux_na"]
    bad = failing(line_checks(d, corner))
    assert f"line (VQLINE), {D.where(w)}" in bad
    assert any(b.startswith("figure") for b in bad) and any(b.startswith(f"input {w['input']}") for b in bad)


@pytest.mark.parametrize("corner", CORNERS)
def test_swapped_state_fails(corner):
    """Input low's current reported as input high's (and high's as low's)."""
    d = copy.deepcopy(LINE[corner])
    lo, hi = d["worst_by_state"]["low"]["line_mux_na"], d["worst_by_state"]["high"]["line_mux_na"]
    assert abs(lo - hi) > 0.05 * max(lo, hi)
    d["worst_by_state"]["low"]["line_mux_na"], d["worst_by_state"]["high"]["line_mux_na"] = hi, lo
    bad = failing(line_checks(d, corner))
    assert sorted(b.split(" (")[0] for b in bad) == ["input high", "input low"], bad


@pytest.mark.parametrize("corner", CORNERS)
def test_swapped_state_labels_of_the_points_fail(corner):
    d = copy.deepcopy(LINE[corner])
    for p in d["points"] + d["points_beside"]:
        p["input"] = {"low": "high", "high": "low"}[p["input"]]
    bad = failing(line_checks(d, corner))
    # every point whose line current differs between the states by more than the tolerance
    assert len(bad) >= 2 * line_leakage.N_VCTRL, bad


@pytest.mark.parametrize("corner", CORNERS)
def test_swapped_ammeters_fail(corner):
    d = copy.deepcopy(LINE[corner])
    for p in d["points"]:
        p["line_na"], p["mux_na"] = p["mux_na"], p["line_na"]
    bad = failing(line_checks(d, corner))
    assert len(bad) == 2 * len(d["points"]), bad


@pytest.mark.parametrize("corner", CORNERS)
def test_a_dropped_point_or_a_missing_method_fails(corner):
    d = copy.deepcopy(LINE[corner])
    gone = d["device_sum"].pop(4)
    assert {f"line (VQLINE), {D.where(gone)}", f"mux (VQMUX), {D.where(gone)}"} <= set(failing(line_checks(d, corner)))
    d = copy.deepcopy(LINE[corner])
    gone = d["points"].pop(2)
    assert f"line (VQLINE), {D.where(gone)}: no bench point" in failing(line_checks(d, corner))
    d = copy.deepcopy(LINE[corner])
    d["device_sum"] = []
    d["device_sum_driver"] = []
    checks = line_checks(d, corner)
    assert checks and not any(x.passed for x in checks)
    with pytest.raises(X.CrossCheckError):
        X.require(checks)


@pytest.mark.parametrize("corner", sorted(ELEMENT))
def test_element_bench_tampered_fails(corner):
    """The 16 elements' worst (the hand analysis's leak_line16): min for max, a factor of 2, the
    states swapped."""
    d0 = ELEMENT[corner]
    assert not failing(D.element_checks(d0))
    d = copy.deepcopy(d0)
    b = min(d["points"], key=lambda p: abs(p["line_na"]))
    d["line_worst_na"], d["line_worst_at"] = abs(b["line_na"]), [b["input"], b["vctrl_v"]]
    assert failing(D.element_checks(d)) == [f"16 elements: worst at {D.where(b)}"]
    for f in (2.0, 0.5):
        d = copy.deepcopy(d0)
        d["line_worst_na"] *= f
        assert failing(D.element_checks(d)) == [f"16 elements: worst at {D.where(dict(zip(('input', 'vctrl_v'), d0['line_worst_at'])))}"]
    d = copy.deepcopy(d0)
    for p in d["points"]:
        p["input"] = {"low": "high", "high": "low"}[p["input"]]
    assert len(failing(D.element_checks(d))) >= line_leakage.N_VCTRL


# ---------------------------------------------------------------------------
# the worsts (unequal inputs, both orders)
# ---------------------------------------------------------------------------
PTS = [{"input": "high", "vctrl_v": 1.2, "code": 0, "line_mux_na": -30.0, "line_na": -26.0, "mux_na": -4.0},
       {"input": "low", "vctrl_v": 0.6, "code": 0, "line_mux_na": 12.0, "line_na": 9.0, "mux_na": 3.0},
       {"input": "high", "vctrl_v": 0.0, "code": 0, "line_mux_na": 20.0, "line_na": 17.0, "mux_na": 3.0},
       {"input": "low", "vctrl_v": 0.0, "code": 0, "line_mux_na": 8.0, "line_na": 6.0, "mux_na": 2.0}]


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
def test_worst_is_the_largest_magnitude_in_either_order(order):
    pts = PTS if order == "worst_first" else PTS[::-1]
    assert D.worst(pts, "line_mux_na") is next(p for p in pts if p["line_mux_na"] == -30.0)
    assert D.worst(pts, "line_mux_na", lambda p: p["input"] == "low")["line_mux_na"] == 12.0
    assert D.worst(pts, "line_mux_na", lambda p: False) is None
    w = line_leakage.worst_over_points(pts, [{"drv_na": 1.0}])
    assert w["line_mux_worst_na"] == 30.0 and w["worst_at"] == {"input": "high", "vctrl_v": 1.2, "code": 0}
    assert w["worst_by_state"] == {"high": {"line_mux_na": 30.0, "input": "high", "vctrl_v": 1.2, "code": 0},
                                   "low": {"line_mux_na": 12.0, "input": "low", "vctrl_v": 0.6, "code": 0}}


@pytest.mark.parametrize("at", [0, 3])
def test_a_non_number_is_the_worst(at):
    pts = copy.deepcopy(PTS)
    pts[at]["line_mux_na"] = math.nan
    assert D.worst(pts, "line_mux_na") is pts[at]


# ---------------------------------------------------------------------------
# the device sum itself (small netlists)
# ---------------------------------------------------------------------------
NET = """* small bench
VDD vdd GND 1.2
VQ vdd vdd_a 0
VIN in GND 0
XA in out vdd_a GND inv
CL out GND 1f
.subckt inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u
+ ng=1
XMT vdd a y vss sg13_lv_nmos w=1u l=0.13u
.ends
.control
op
echo RESULT x 1
.endc
"""


def test_flatten_finds_each_terminal_on_the_supply():
    flat = D.flatten(NET)
    assert [(d.path, d.kind, d.nets) for d in flat.devices] == [
        ("xa.xmp", "p", ("out", "in", "vdd_a", "vdd_a")), ("xa.xmn", "n", ("out", "in", "gnd", "gnd")),
        ("xa.xmt", "n", ("vdd_a", "in", "out", "gnd"))]
    assert flat.devices[0].osdi == "n.xa.xmp.nsg13_lv_pmos"
    terms = D.on_net(flat, "vdd_a", "VQ")
    assert [(d.path, ts) for d, ts in terms] == [("xa.xmp", ("s", "b")), ("xa.xmt", ("d",))]
    text, keys = D.probe_lines(terms, "p0")
    assert keys == ["p0:xa.xmp:s", "p0:xa.xmp:b", "p0:xa.xmt:d"]
    assert text.splitlines() == ["let dvq_s = @n.xa.xmp.nsg13_lv_pmos[ise]", "let dvq_b = @n.xa.xmp.nsg13_lv_pmos[ibe]",
                                 "echo RESULT p0:xa.xmp:s $&dvq_s p0:xa.xmp:b $&dvq_b", "unlet dvq_s dvq_b",
                                 "let dvq_d = @n.xa.xmt.nsg13_lv_nmos[ide]", "echo RESULT p0:xa.xmt:d $&dvq_d",
                                 "unlet dvq_d"]


def small_deck(terms, tag="p0", rename=None) -> spice.Deck:
    text, keys = D.probe_lines(terms, tag)
    if rename:
        text = text.replace(*rename)
    body = NET[:NET.index(".control")]
    return spice.Deck("devsum", pdk.TYPICAL.lib_lines() + ".temp 85\n" + body
                      + ".control\nop\necho RESULT vq $&i(vq)\n" + text + "\n.endc\n.end\n", expect=["vq", *keys])


def test_the_device_sum_equals_the_ammeter_on_a_small_deck(tmp_path):
    """ngspice with the kit's PSP models, the input low: the pmos on (its source and bulk on the
    metered net, reported in the nmos sense) carries the off nmos's leakage, an nmos has its drain
    on the net: the sum with the pmos negated is the ammeter's current, without it it is not."""
    terms = D.on_net(D.flatten(NET), "vdd_a", "vq")
    r = spice.run_deck(small_deck(terms), tmp_path / "ok")
    s = D.supply_current(terms, r.values, "p0")
    print(f"ammeter {r['vq']:.6g} A, device sum {s['total']:.6g} A ({s['by_kind']})")
    assert r["vq"] > 0 and s["total"] == pytest.approx(r["vq"], rel=1e-3)
    unsigned = sum(v for k, v in r.values.items() if k.startswith("p0:"))
    assert abs(unsigned - r["vq"]) > 0.5 * r["vq"]


def test_a_device_ngspice_cannot_find_fails_the_run(tmp_path):
    terms = D.on_net(D.flatten(NET), "vdd_a", "vq")
    with pytest.raises(spice.SimulationError, match="malformed RESULT|not a number"):
        spice.run_deck(small_deck(terms, rename=("@n.xa.xmt.", "@n.xa.xmx.")), tmp_path / "bad")


def test_supply_current_negates_the_pmos_and_refuses_a_missing_value():
    terms = D.on_net(D.flatten(NET), "vdd_a", "vq")
    # PSP reports a pmos in the nmos sense: ise = -2 nA is 2 nA into the source from the supply
    vals = {"p0:xa.xmp:s": -2e-9, "p0:xa.xmp:b": -0.1e-9, "p0:xa.xmt:d": 0.5e-9}
    s = D.supply_current(terms, vals, "p0")
    assert s["total"] == pytest.approx(2.6e-9) and s["terminals"] == 3 and s["devices"] == 2
    assert s["by_terminal"] == pytest.approx({"drain_source": 2.5e-9, "bulk": 0.1e-9})
    assert s["by_kind"] == pytest.approx({"p": 2.1e-9, "n": 0.5e-9})
    del vals["p0:xa.xmt:d"]
    with pytest.raises(KeyError, match="p0:xa.xmt:d"):
        D.supply_current(terms, vals, "p0")


@pytest.mark.parametrize("bad, match", [
    ("XMR y vdd R1", "neither a kit transistor nor a subcircuit"),
    ("RX y vdd 1k", "not a transistor, subcircuit or capacitor"),
    ("XMQ y a vdd sg13_lv_pmos w=1u l=0.13u", "3 terminals"),
])
def test_flatten_refuses_what_the_sum_cannot_count(bad, match):
    with pytest.raises(D.NetlistError, match=match):
        D.flatten(NET.replace(".ends", bad + "\n.ends"))


def test_a_supply_net_fed_by_more_than_its_ammeter_is_refused():
    flat = D.flatten(NET.replace("VIN in GND 0", "VIN in GND 0\nRLEAK vdd_a GND 1G"))
    with pytest.raises(D.NetlistError, match="rleak"):
        D.on_net(flat, "vdd_a", "vq")
    with pytest.raises(D.NetlistError, match="expected the ammeter vqx"):
        D.on_net(D.flatten(NET), "vdd_a", "vqx")
    with pytest.raises(D.NetlistError, match="no transistor"):
        D.on_net(D.flatten(NET.replace("XA in out vdd_a GND inv", "XA in out vdd GND inv")), "vdd_a", "vq")


def test_bracketed_instance_names_are_renamed_or_refused():
    bus = NET.replace("XA in out", "XA[3] in out")
    with pytest.raises(D.NetlistError, match="bracketed"):
        D.flatten(bus)
    plain = D.plain_instance_names(bus)
    assert "XA_3 in out" in plain and D.flatten(plain).devices[0].path == "xa_3.xmp"
    with pytest.raises(D.NetlistError, match="exists"):
        D.plain_instance_names(bus + "XA_3 a b vdd GND inv\n")


def test_the_bench_decks_probe_every_supply_terminal():
    """The line + multiplexer deck: every S/T bit on its own source, the code set per op, the
    device currents echoed after each op (netlisting only, no simulation)."""
    deck = line_leakage.line_mux_deck(pdk.TYPICAL, "low", "t")
    terms = line_leakage.supply_terms(deck.text)
    n = {part: sum(len(ts) for _, ts in t) for part, t in terms.items()}
    assert n == {"line": 212, "mux": 408}
    keys = [k for k in deck.expect if ":" in k]
    assert len(keys) == sum(n.values()) * line_leakage.N_VCTRL * len(line_leakage.MUX_CODES)
    assert deck.text.count("\nop\n") == line_leakage.N_VCTRL * len(line_leakage.MUX_CODES)
    assert "alter vms14 dc=0" in deck.text and "alter vmt16 dc=0" in deck.text     # code 15
    assert line_leakage.mux_bits(0) == {**{f"s{i}": 1 for i in range(16)}, "t1": 0,
                                        **{f"t{j}": 1 for j in range(2, 17)}}
    b15 = line_leakage.mux_bits(15)
    assert [p for p, v in b15.items() if v == 0] == [f"s{i}" for i in range(15)] + ["t16"]
    with pytest.raises(ValueError):
        line_leakage.mux_bits(16)
