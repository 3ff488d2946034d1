"""dnl_mc / inl_mc second methods on STORED results (issue 17): no simulation; the Verilog model
runs (iverilog + vvp, a few seconds).

tests/cases/second_methods/line_dnl_inl.json holds, per corner of the short set, from one real run
(its "made_by"): the locked line's nominal steps, the Monte Carlo's sigmas and figures, three of
its samples (the worst |DNL|, the worst |INL|, the quietest) and the Pelgrom estimate's inputs
(the devices, the kit's A_VT, each device's step sensitivities). Untampered, both cross-checks
pass; a doubled or halved sigma, the least value for the largest, and the taps reversed or two
swapped each make them fail. The CI run of the same checks is in tests/test_line.py
(test_dnl_inl_pelgrom_crosscheck, test_dnl_inl_code_density_crosscheck).
"""
from __future__ import annotations

import copy
import json
from pathlib import Path

import numpy as np
import pytest

from egret_taps import crosscheck as X
from egret_taps import pdk
from egret_taps.analysis import pelgrom_dnl as P
from egret_taps.benches import _line as L
from egret_taps.benches import line_dnl_inl
from egret_taps.views import code_density as CD

FIXTURE = Path(__file__).parent / "cases" / "second_methods" / "line_dnl_inl.json"
CORNERS = ("typical", "slow_cold", "fast_hot")


@pytest.fixture(scope="module")
def fx() -> dict:
    data = json.loads(FIXTURE.read_text())
    assert data["made_by"].startswith(line_dnl_inl.FIXTURE_CMD)
    assert sorted(data["corners"]) == sorted(CORNERS)
    return data


# ---------------------------------------------------------------------------
# Pelgrom
# ---------------------------------------------------------------------------
def estimate(d: dict, avt_scale: float = 1.0) -> dict:
    devices = [P.device_from(x) for x in d["pelgrom"]["devices"]]
    avt = {k: v * avt_scale for k, v in d["pelgrom"]["avt_v_um"].items()}
    return P.estimate(devices, d["pelgrom"]["responses_s_per_v"], avt, d["steps_nom_ps"], n_samples=d["mc"]["n"])


@pytest.fixture(scope="module")
def est(fx) -> dict:
    return {c: estimate(fx["corners"][c]) for c in CORNERS}


def pelgrom_checks(fx, est, c, mc=None, e=None):
    m = {k: fx["corners"][c]["mc"][k] for k in P.STATISTICS}
    m.update(mc or {})
    return P.checks(c, m, {**est[c], **(e or {})})


@pytest.mark.parametrize("c", CORNERS)
def test_pelgrom_agrees_with_the_stored_monte_carlo(fx, est, c):
    checks = pelgrom_checks(fx, est, c)
    print("\n" + X.table(checks, f"stored: Monte Carlo vs Pelgrom, {c}"))
    X.require(checks)
    assert [ch.figure.split(":")[1] for ch in checks] == list(P.STATISTICS)
    for ch in checks:
        assert X.catches_factor_two(ch), ch
        assert ch.rel_tol < 0.45, ch           # the loosest (INL's largest tap, 0.43) still tells 2x


@pytest.mark.parametrize("factor", (2.0, 0.5), ids=("doubled", "halved"))
@pytest.mark.parametrize("stat", P.STATISTICS)
@pytest.mark.parametrize("c", CORNERS)
def test_pelgrom_a_doubled_or_halved_monte_carlo_sigma_fails(fx, est, c, stat, factor):
    checks = pelgrom_checks(fx, est, c, mc={stat: factor * fx["corners"][c]["mc"][stat]})
    bad = X.failures(checks)
    assert [ch.figure.split(":")[1] for ch in bad] == [stat]


@pytest.mark.parametrize("factor", (2.0, 0.5), ids=("doubled", "halved"))
@pytest.mark.parametrize("c", CORNERS)
def test_pelgrom_a_doubled_or_halved_a_vt_fails_every_check(fx, c, factor):
    e = {c: estimate(fx["corners"][c], avt_scale=factor)}
    assert len(X.failures(pelgrom_checks(fx, e, c))) == len(P.STATISTICS)


@pytest.mark.parametrize("c", CORNERS)
def test_pelgrom_least_inl_sigma_for_the_largest_fails(fx, est, c):
    """min for max on the Monte Carlo side: the per-tap INL sigma of the tap where it is least
    (tap 16's is 0 by the end-point definition; the least of taps 1..15) fails the check."""
    per = fx["corners"][c]["mc"]["inl_sigma_per_tap_lsb"]
    assert per[-1] == pytest.approx(0.0, abs=1e-9)
    assert max(per) == pytest.approx(fx["corners"][c]["mc"]["inl_sigma_max_lsb"], rel=1e-12)
    bad = X.failures(pelgrom_checks(fx, est, c, mc={"inl_sigma_max_lsb": min(per[:-1])}))
    assert [ch.figure for ch in bad] == ["inl_mc:inl_sigma_max_lsb"]


@pytest.mark.parametrize("c", CORNERS)
def test_pelgrom_estimate_of_the_stored_samples_statistics(fx, c):
    """The estimate's statistics are the bench's own: statistics() on the stored samples equals
    line_dnl_inl.summarise exactly, and the same code with the least per-tap INL sigma taken for
    the largest does not (min for max in the second method is caught here, exactly: the
    tolerance of the INL check, 0.42-0.43, is wider than the 0.26 between the estimate's least
    and largest per-tap sigma)."""
    d = fx["corners"][c]
    corner = pdk.corner_by_name(c)
    s = line_dnl_inl.summarise(copy.deepcopy(d["samples"]), corner, d["vctrl_lock_v"])
    steps = P.sample_steps_ps(d)
    mine = P.statistics(steps)
    for k in ("dnl_sigma_lsb", "inl_sigma_max_lsb", "step_sigma_ps"):
        assert mine[k] == pytest.approx(s[k], rel=1e-9)
    lsb = steps.sum(axis=1, keepdims=True) / 16
    inl = np.cumsum(steps, axis=1) / lsb - np.arange(1, 17)
    least = inl.std(axis=0, ddof=1)[:-1].min()          # the tampered estimator's value
    assert least != pytest.approx(s["inl_sigma_max_lsb"], rel=0.05)


def test_pelgrom_every_device_of_the_line_is_carried(fx):
    for c in CORNERS:
        keys = [x["key"] for x in fx["corners"][c]["pelgrom"]["devices"]]
        assert len(keys) == 12 and sorted(keys) == sorted(fx["corners"][c]["pelgrom"]["responses_s_per_v"])
        assert sum(k.startswith(P.ELEMENT + ".") for k in keys) == 8


def test_pelgrom_a_missing_sensitivity_is_an_error(fx):
    d = copy.deepcopy(fx["corners"]["typical"])
    del d["pelgrom"]["responses_s_per_v"]["egret_tapbuf.man"]
    with pytest.raises(P.PelgromError, match="egret_tapbuf.man"):
        estimate(d)


# ---------------------------------------------------------------------------
# Pelgrom: the pieces (pure)
# ---------------------------------------------------------------------------
def test_kit_coefficients_are_read_from_the_kit(tmp_path):
    k = P.kit_mismatch()
    assert k["nmos"]["delvto_mm"] == pytest.approx(0.0039) and k["pmos"]["delvto_mm"] == pytest.approx(0.0022)
    assert P.avt_v_um() == {"nmos": k["nmos"]["delvto_mm"], "pmos": k["pmos"]["delvto_mm"]}
    garbled = tmp_path / "mm.lib"
    garbled.write_text((pdk.models_dir() / P.MISMATCH_LIB).read_text().replace("sg13g2_lv_pmos_delvto_mm", "x"))
    with pytest.raises(P.PelgromError, match="sg13g2_lv_pmos_delvto_mm"):
        P.kit_mismatch(garbled)


NETLIST = """* test
.subckt egret_element in out vctrl vdd vss
XMINV_N inb in vss vss sg13_lv_nmos w=0.9u l=0.13u ng=2 m=1
XMCTL x vctrl vdd vdd sg13_lv_pmos w=12.0u l=0.13u ng=6 m=1
.ends
.subckt egret_tapbuf a y vdd vss
XMAN ab a vss vss sg13_lv_nmos w=0.4u l=0.3u ng=1 m=2
.ends
"""


def test_devices_and_offset_sources():
    devs = P.line_devices(NETLIST)
    assert [(d.key, d.kind, d.w_um, d.l_um, d.m) for d in devs] == [
        ("egret_element.minv_n", "nmos", 0.9, 0.13, 1), ("egret_element.mctl", "pmos", 12.0, 0.13, 1),
        ("egret_tapbuf.man", "nmos", 0.4, 0.3, 2)]
    assert devs[2].sigma_vt({"nmos": 0.0039, "pmos": 0.0022}) == pytest.approx(0.0039 / np.sqrt(2 * 0.4 * 0.3))
    text = P.with_offset_sources(NETLIST)
    assert "VDVT_MCTL gdvt_mctl vctrl 0\nXMCTL x gdvt_mctl vdd vdd sg13_lv_pmos w=12.0u" in text
    assert "VDVT_MAN gdvt_man a 0\nXMAN ab gdvt_man vss vss sg13_lv_nmos" in text
    assert text.count("VDVT_") == 3
    assert P.offset_value(devs[0], 0.01) == -0.01 and P.offset_value(devs[1], 0.01) == 0.01
    assert P.instance(devs[1], 0) == "v.xline.xd0.vdvt_mctl" and P.instance(devs[1], 17) == "v.xline.xd17.vdvt_mctl"
    assert P.instance(devs[2], 16) == "v.xline.xtb16.vdvt_man"


@pytest.mark.parametrize("bad, match", [
    (NETLIST.replace("XMAN", "RMAN"), "not a subcircuit device"),
    (NETLIST.replace(" l=0.3u", ""), "no l="),
    (NETLIST.replace("egret_tapbuf", "egret_other"), "no .subckt egret_tapbuf"),
])
def test_devices_of_a_garbled_netlist_is_an_error(bad, match):
    with pytest.raises(P.PelgromError, match=match):
        P.line_devices(bad)


def test_hadamard_responses_recover_a_linear_line():
    """Four runs of a line whose steps respond linearly (and with a common quadratic term) to
    each device's offset: responses() gives back every device's footprint exactly."""
    devs = P.line_devices(NETLIST) * 4            # 12 entries, as the real plan
    devs = [P.Device(d.cell, f"{d.name}{i}", d.kind, d.w_um, d.l_um, d.m) for i, d in enumerate(devs)]
    avt = {"nmos": 0.0039, "pmos": 0.0022}
    rng = np.random.default_rng(3)
    true = {d.key: rng.normal(0, 1e-9, len(P.OFFSETS)) for d in devs}
    base = np.full(P.N_STEPS, 125e-12)
    runs = []
    for row in P.HADAMARD:
        steps = base.copy()
        for j, c, d in P.plan(devs):
            dv = row[c] * P.delta(d, avt)
            for m, r in zip(P.OFFSETS, true[d.key]):
                steps[j + m - 1] += r * dv + 3e-9 * dv ** 2         # the quadratic term cancels
        runs.append(np.concatenate([[0.0], np.cumsum(steps)]))
    got = P.responses(runs, devs, avt)
    for d in devs:
        assert np.allclose(got[d.key], true[d.key], rtol=1e-9, atol=1e-20), d.key
    with pytest.raises(P.PelgromError, match="tap times"):
        P.responses(runs[:3], devs, avt)


def test_jacobian_places_each_instance_on_its_own_steps():
    dev = P.Device(P.ELEMENT, "x", "nmos", 1.0, 1.0, 1)
    buf = P.Device(P.TAPBUF, "y", "nmos", 1.0, 1.0, 1)
    avt = {"nmos": 1.0, "pmos": 1.0}
    j = P.step_jacobian([dev, buf], {dev.key: [1.0, 10.0, 100.0, 1000.0], buf.key: [0.0, 1.0, -1.0, 0.0]}, avt)
    assert j.shape == (P.N_STEPS, P.ELEMENT_SLOTS + P.TAPBUF_SLOTS)
    # D0 (j = 0) moves step 1 by m = +1 and step 2 by m = +2, not itself (its delay is before tap0)
    assert j[:, 0].tolist() == [100.0, 1000.0] + [0.0] * 14
    assert j[:, 8][6:10].tolist() == [1.0, 10.0, 100.0, 1000.0]
    assert j[:, 17].tolist() == [0.0] * 15 + [1.0]           # D17 only loads tap16's element
    assert j[:, 18].tolist() == [-1.0] + [0.0] * 15           # buffer 0: tap0 later, step 1 shorter
    assert j[:, 18 + 16].tolist() == [0.0] * 15 + [1.0]


def test_endpoint_maps_are_the_bench_definition_linearised():
    rng = np.random.default_rng(5)
    s0 = 125.0 + rng.normal(0, 2, 16)
    dmap, imap = P.endpoint_maps(s0)
    ds = rng.normal(0, 1e-4, 16)
    t = lambda s: np.concatenate([[0.0], np.cumsum(s)])
    d1, i1, _ = L.dnl_inl(t(s0 + ds))
    d0, i0, _ = L.dnl_inl(t(s0))
    assert np.allclose(d1 - d0, dmap @ ds, atol=1e-10) and np.allclose(i1 - i0, imap @ ds, atol=1e-10)


# ---------------------------------------------------------------------------
# Verilog code density
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def density(fx, tmp_path_factory) -> dict:
    out = tmp_path_factory.mktemp("code_density")
    return {c: CD.run_samples(fx["corners"][c]["samples"], fx["corners"][c]["code_density"]["hits_per_code"],
                              out_dir=out / c) for c in CORNERS}


def bench(fx, c, samples=None, **figs) -> dict:
    d = fx["corners"][c]
    return {"dnl_worst_lsb": d["mc"]["dnl_worst_lsb"], "inl_worst_lsb": d["mc"]["inl_worst_lsb"],
            "samples": samples if samples is not None else d["samples"], **figs}


def density_checks(fx, density, c, **kw):
    shown, rest = CD.checks(c, bench(fx, c, **kw), density[c])
    return shown, shown + rest


def with_taps(s: dict, t) -> dict:
    """The sample as the bench would report it had it read these tap times (its LSB' kept
    positive: a bench that reads its taps in another order still reports a plausible LSB)."""
    dnl, inl, lsb = L.dnl_inl(np.asarray(t))
    return {**s, "dnl_lsb": dnl.tolist(), "inl_lsb": inl.tolist(), "lsb_ps": abs(lsb)}


@pytest.mark.parametrize("c", CORNERS)
def test_code_density_agrees_with_the_stored_samples(fx, density, c):
    shown, every = density_checks(fx, density, c)
    print("\n" + X.table(shown, f"stored: Monte Carlo vs Verilog code density, {c}"))
    X.require(every)
    assert all(X.catches_factor_two(ch) for ch in every)
    # the stored figures are the worst over the stored samples (they hold the worst ones)
    d = fx["corners"][c]
    assert d["mc"]["dnl_worst_lsb"] == max(max(abs(x) for x in s["dnl_lsb"]) for s in d["samples"])
    assert d["mc"]["inl_worst_lsb"] == max(max(abs(x) for x in s["inl_lsb"]) for s in d["samples"])
    # the model gives the counts it gave when the fixture was written
    assert {str(r["seed"]): r["counts"] for r in density[c]} == d["code_density"]["counts"]


@pytest.mark.parametrize("c", CORNERS)
def test_code_density_counts_are_the_midpoint_grid_over_the_tap_times(fx, density, c):
    """What the model's codes must be: the number of bin midpoints between consecutive tap
    times (numpy), exactly, for every stored sample."""
    for s, r in zip(fx["corners"][c]["samples"], density[c]):
        t = np.array(s["t_ps"]) - s["t_ps"][0]
        n = CD.N_CODES * r["hits_per_code"]
        mid = (np.arange(n) + 0.5) * t[-1] / n
        expect = np.diff(np.searchsorted(mid, t, side="left"))
        assert r["counts"] == expect.tolist()


@pytest.mark.parametrize("which", ("dnl", "inl"))
@pytest.mark.parametrize("c", CORNERS)
def test_code_density_least_for_the_worst_fails(fx, density, c, which):
    least = min(min(abs(x) for x in s[f"{which}_lsb"][:-1 if which == "inl" else None]) for s in fx["corners"][c]["samples"])
    shown, every = density_checks(fx, density, c, **{f"{which}_worst_lsb": least})
    assert [ch.figure for ch in X.failures(every)] == [f"{which}_mc"]


@pytest.mark.parametrize("c", CORNERS)
def test_code_density_doubled_dnl_fails(fx, density, c):
    samples = [{**s, "dnl_lsb": [2 * x for x in s["dnl_lsb"]]} for s in fx["corners"][c]["samples"]]
    d = fx["corners"][c]["mc"]
    _, every = density_checks(fx, density, c, samples=samples, dnl_worst_lsb=2 * d["dnl_worst_lsb"])
    bad = {ch.figure for ch in X.failures(every)}
    assert {"dnl_mc", "code_width"} <= bad


@pytest.mark.parametrize("c", CORNERS)
def test_code_density_taps_in_reverse_order_fail(fx, density, c):
    """A bench that reads its taps in reverse order reports the same worst |DNL| and |INL|
    (reversed DNL; INL_k becomes -INL_(16-k)): the figures' rows cannot see it, the per-code
    rows must."""
    samples = [with_taps(s, s["t_ps"][::-1]) for s in fx["corners"][c]["samples"]]
    for s, s0 in zip(samples, fx["corners"][c]["samples"]):
        assert max(map(abs, s["dnl_lsb"])) == pytest.approx(max(map(abs, s0["dnl_lsb"])))
        assert max(map(abs, s["inl_lsb"])) == pytest.approx(max(map(abs, s0["inl_lsb"])))
    shown, every = density_checks(fx, density, c, samples=samples)
    bad = X.failures(every)
    assert not [ch for ch in bad if ch.figure in ("dnl_mc", "inl_mc")]
    assert {ch.figure for ch in bad} == {"code_width", "code_transition"}
    assert len(bad) >= 0.5 * len(every)


def _worst_sample(d: dict) -> tuple[dict, int]:
    """The stored sample at the worst |DNL| and the index (0-based) of its worst step."""
    s = max(d["samples"], key=lambda s: max(map(abs, s["dnl_lsb"])))
    return s, int(np.argmax(np.abs(s["dnl_lsb"])))


@pytest.mark.parametrize("c", CORNERS)
def test_code_density_two_taps_swapped_fail(fx, density, c):
    """The bench takes tap k's crossing for tap k+1 and the other way round (k: the end of the
    worst-DNL sample's worst step): a step goes negative, the figure and the codes fail."""
    d = fx["corners"][c]
    s, k = _worst_sample(d)
    t = list(s["t_ps"])
    a = k + 1 if k + 1 < 16 else k                 # taps a and a+1 (1..16), a+1 <= 16
    t[a], t[a + 1] = t[a + 1], t[a]
    samples = [with_taps(s, t) if x["seed"] == s["seed"] else x for x in d["samples"]]
    _, every = density_checks(fx, density, c, samples=samples,
                              dnl_worst_lsb=max(max(map(abs, x["dnl_lsb"])) for x in samples))
    bad = X.failures(every)
    assert {"dnl_mc", "code_width", "code_transition"} <= {ch.figure for ch in bad}


@pytest.mark.parametrize("c", CORNERS)
def test_code_density_two_steps_swapped_fail(fx, density, c):
    """Two adjacent elements' steps exchanged (the worst-DNL sample's worst step and its
    neighbour): the figures stay, the per-code rows of that sample must fail."""
    d = fx["corners"][c]
    s, k = _worst_sample(d)
    steps = list(np.diff(s["t_ps"]))
    n = k + 1 if k + 1 < 16 else k - 1
    steps[k], steps[n] = steps[n], steps[k]
    swapped = with_taps(s, np.concatenate([[s["t_ps"][0]], s["t_ps"][0] + np.cumsum(steps)]))
    samples = [swapped if x["seed"] == s["seed"] else x for x in d["samples"]]
    _, every = density_checks(fx, density, c, samples=samples)
    bad = X.failures(every)
    assert {ch.figure for ch in bad} == {"code_width", "code_transition"}
    assert all(f"seed {s['seed']}," in ch.part for ch in bad)


def test_code_density_refuses_taps_out_of_order_and_bad_histograms(fx):
    s = fx["corners"]["typical"]["samples"][0]
    t = list(s["t_ps"])
    t[3], t[4] = t[4], t[3]
    with pytest.raises(CD.DensityError, match="not increasing"):
        CD.params_for(t)
    with pytest.raises(CD.DensityError, match="17 tap times"):
        CD.sweep(t[:-1])
    with pytest.raises(CD.DensityError, match="outside 0..15"):
        CD.histogram([0, 3, 16], 3)
    with pytest.raises(CD.DensityError, match="2 codes for 3 stops"):
        CD.histogram([0, 3], 3)
    with pytest.raises(CD.DensityError, match="empty"):
        CD.from_histogram([0] * 16, 2000.0)
    d = {"dnl_worst_lsb": 0.1, "inl_worst_lsb": 0.1, "samples": [s]}
    with pytest.raises(CD.DensityError, match="no code density"):
        CD.checks("typical", d, [])


# ---------------------------------------------------------------------------
# every worst / largest on unequal inputs, in both orders
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", ("stored", "reversed"))
def test_code_density_figure_is_the_worst_sample_in_either_order(fx, density, order):
    """The model's figure is its worst over the samples wherever the worst sample sits; the
    samples' worst values are unequal (the quietest has the least)."""
    c = "typical"
    samples = fx["corners"][c]["samples"]
    dens = density[c] if order == "stored" else density[c][::-1]
    samples = samples if order == "stored" else samples[::-1]
    worst = [r["dnl_worst_lsb"] for r in dens]
    assert len(set(worst)) == len(worst)
    shown, every = CD.checks(c, bench(fx, c, samples=samples), dens)
    assert shown[0].figure == "dnl_mc" and shown[0].second == max(worst)
    assert shown[1].figure == "inl_mc" and shown[1].second == max(r["inl_worst_lsb"] for r in dens)
    X.require(every)


@pytest.mark.parametrize("order", ("stored", "reversed"))
def test_statistics_largest_inl_sigma_in_either_tap_order(fx, order):
    """statistics() takes the largest per-tap INL sigma: with the steps in reverse order the
    per-tap sigmas reverse (INL_k becomes -INL_(16-k)) and the largest stays the largest."""
    steps = P.sample_steps_ps(fx["corners"]["typical"])
    steps = steps if order == "stored" else steps[:, ::-1]
    lsb = steps.sum(axis=1, keepdims=True) / 16
    per = (np.cumsum(steps, axis=1) / lsb - np.arange(1, 17)).std(axis=0, ddof=1)
    assert len(set(np.round(per[:-1], 12))) == 15
    assert P.statistics(steps)["inl_sigma_max_lsb"] == pytest.approx(per.max(), rel=1e-12)
