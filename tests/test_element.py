"""The delay element (xschem/egret_element.sch): netlist, benches at typical + slow-cold +
fast-hot (their figures recorded in the session's ledger and judged against spec/unmet.yaml by
tests/test_unmet.py), the delay's second methods (the same run's waveforms; an inverter-driven
deck at typical: egret_taps.delay_check), the planted fault (MCTL at minimum width: tests/faults/mctl_min_width.diff
on a copy of the delay bench's netlist), and the jitter bench at
typical. The spec tables print in `pytest -rA` output."""
import math
import re
from pathlib import Path

import faults
import numpy as np
import pytest

from egret_taps import crosscheck, delay_check, devcurrents, energy_model, jitter_check, pdk, spec, xschem
from egret_taps.benches import element_delay, element_energy, element_jitter, element_leakage

SHORT = pdk.pvt_set("short")
CASES = Path(__file__).parent / "cases"
KIT_DEVICES = {pdk.NMOS, pdk.PMOS}


@pytest.fixture(scope="module")
def rows():
    return spec.load()


def judge_and_print(figs, rows, title):
    print("\n" + spec.table(figs, rows, title=title))
    return [f for f in figs if not f.judged(rows)["passed"]]


# ---------------------------------------------------------------------------
# netlist
# ---------------------------------------------------------------------------
def test_element_netlist_has_only_kit_devices_and_names_mctl():
    sub = xschem.element_subckt()
    assert sub.splitlines()[0].split()[:7] == [".subckt", "egret_element", "in", "out", "vctrl", "vdd", "vss"]
    body = [ln for ln in sub.splitlines()[1:] if ln.strip() and not ln.startswith("*") and not ln.startswith(".ends")]
    devs = xschem.devices(sub)
    assert len(devs) == len(body) == 8, body          # every line is a device line, no R/C/V/E
    assert {m for _, m, _ in devs} <= KIT_DEVICES
    by_name = {n.upper(): ln.split() for n, ln in ((ln.split()[0], ln) for ln in body)}
    mctl = by_name["XMCTL"]                            # d g s b: x vctrl vdd vdd
    assert mctl[1:5] == ["x", "vctrl", "vdd", "vdd"] and mctl[5] == pdk.PMOS
    msw = by_name["XMSW"]                              # in series with MCTL: source on x
    assert msw[3] == "x" and msw[1] == "out"
    # the LVS form: M-prefixed device lines, the same devices
    lvs = xschem.netlist("egret_element", lvs=True).read_text()
    m_lines = [ln for ln in lvs.splitlines() if ln.startswith("M")]
    assert len(m_lines) == 8 and any(ln.split()[0] == "MMCTL" for ln in m_lines)
    assert {ln.split()[5] for ln in m_lines} <= KIT_DEVICES


def test_overrides_change_one_device_and_reject_unknown_names():
    base = xschem.element_subckt()
    wmin = pdk.model_wmin(pdk.PMOS)
    small = xschem.element_subckt({"MCTL": {"w": wmin}})
    diff = [(a, b) for a, b in zip(base.splitlines(), small.splitlines()) if a != b]
    assert len(diff) == 1 and diff[0][0].startswith("XMCTL")
    assert re.search(rf"\bw={wmin:g}u\b", diff[0][1])
    with pytest.raises(KeyError):
        xschem.element_subckt({"MNOPE": {"w": 1.0}})
    with pytest.raises(KeyError):
        xschem.element_subckt({"MCTL": {"vth": 1.0}})
    # the testbench carries the overridden subcircuit
    tb = xschem.bench_netlist("egret_element_tb_chain", {"MCTL": {"w": wmin}})
    assert re.search(rf"^XMCTL x vctrl vdd vdd \S+ w={wmin:g}u", tb, re.M)
    assert len(re.findall(r"^\.subckt egret_element\s", tb, re.M)) == 1


def test_netlister_reports_xschem_warnings_as_errors():
    with pytest.raises(xschem.XschemError, match="exit 10"):
        xschem.netlist(CASES / "xschem_open_net.sch")
    with pytest.raises(xschem.XschemError, match="not found"):
        xschem.netlist("no_such_cell")


# ---------------------------------------------------------------------------
# benches at the short PVT set
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def delay_curves():
    return element_delay.run(SHORT, group="test_element_delay")


def test_delay_vs_control(delay_curves, record):
    figs = element_delay.to_figures(delay_curves, SHORT)
    assert {f.key for f in figs} == {"t_rise_min", "tuning_ratio", "fall_shift"}
    assert len([f for f in figs if f.key == "t_rise_min"]) == 1        # typical only
    for name, cur in delay_curves.items():
        s = cur["summary"]
        print(f"{name}: rise {s['rise_at_0_ps']:.1f} -> {s['rise_at_vdd_ps']:.1f} ps, "
              f"fall {s['fall_mean_ps']:.1f} ps, output high >= {s['min_high_frac']:.3f} VDD")
        # full swing at every control voltage (the bleeder's job) and a monotonic tuning law
        assert s["min_high_frac"] > 0.95 and s["max_low_frac"] < 0.05
        rise = cur["rise_ps"]
        assert all(b >= a - 0.5 for a, b in zip(rise, rise[1:])), rise
        # the sweep spans the spec's control range, both ends
        assert (cur["vctrl_v"][0], cur["vctrl_v"][-1]) == pytest.approx(spec.control_range(cur["vdd"]))
    record(figs, "element_delay (short PVT set)")


def test_delay_from_the_saved_waveforms_agrees_with_meas(delay_curves):
    """Second method, same run (issue 17): every point's delays read from its saved waveform
    (egret_taps.wave crossings) and the three figures computed from them (delay_check.figures,
    not element_delay.summarise), held to the .meas delays and the reported figures at each
    corner of the short set."""
    figs = element_delay.to_figures(delay_curves, SHORT)
    checks = delay_check.same_run_checks_of_run(figs, delay_curves, "schematic")
    print("\n" + crosscheck.table(checks, "element delay: .meas against the saved waveform (same run)"))
    assert sorted((c.figure, c.corner) for c in checks if c.figure in delay_check.KEYS) == sorted(
        (f.key, f.corner) for f in figs)
    for f in figs:                                   # each figure says its edge
        assert f.note == element_delay.EDGE[f.key] and f.note.startswith("falling" if f.key == "fall_shift" else "rising")
    assert all(crosscheck.catches_factor_two(c) for c in checks)
    worst = max(abs(c.difference) for c in checks if c.unit == "ps")
    print(f"largest |.meas - waveform| over {len(checks)} checks: {worst:.2e} ps")
    crosscheck.require(checks, "element delay, same run")


def test_delay_with_an_inverter_driver_agrees_with_the_element_driven_bench(delay_curves):
    """Second method, another driver (issue 17): the DUT driven by inverters
    (egret_element_tb_inv: a plain inverter, then one starved by a pFET on vctrl) with the same
    load, at typical over the same 13 control voltages; its delays (from its waveforms) and
    figures held to the element-driven bench's within the tolerances the measured input-slew
    difference sets (delay_check: rising 6 %, falling 3 %, fall shift 0.06 %-points)."""
    c = pdk.TYPICAL
    inv = element_delay.run_inverter_driven(c, group="test_element_delay_inv")
    deck = (Path(inv["wave_files"][0]).parent / "deck.sp").read_text()
    # the DUT's driver is the inverter pair, not an element: two elements in the deck, DUT and load
    assert re.findall(r"^(X\w+) .* egret_element$", deck, re.M) == ["XDUT", "XLOAD"]
    assert re.search(r"^XMI2P dut_in d1 s2 vdd sg13_lv_pmos ", deck, re.M)
    cur = delay_curves[c.name]
    elem = delay_check.wave_curve(cur["wave_files"], cur["vctrl_v"], cur["vdd"])
    second = delay_check.wave_curve(inv["wave_files"], inv["vctrl_v"], inv["vdd"])
    figs = element_delay.to_figures(delay_curves, SHORT)
    checks = delay_check.driver_checks(delay_check.reported_of(figs, c.name), cur, elem, second, c.name)
    print("\n" + crosscheck.table(checks, "element delay: element-driven bench against the inverter-driven deck, typical"))
    print(f"inverter-driven deck: {inv['seconds']:.1f} s")
    assert {x.figure for x in checks} >= set(delay_check.KEYS)
    assert all(crosscheck.catches_factor_two(x) for x in checks)
    crosscheck.require(checks, "element delay, inverter driver")


def test_energy_per_edge(record):
    data = element_energy.run(SHORT, group="test_element_energy")
    for c in SHORT:
        d = data[c.name]
        for p in d["points"]:
            print(f"{c.name} Vctrl {p['vctrl_v']:.2f} V: rising {p['rise_fj']:.2f} fJ, falling {p['fall_fj']:.2f} fJ, "
                  f"vctrl charge {p['rise_ctl_fc']:+.4f}/{p['fall_ctl_fc']:+.4f} fC")
            assert p["rise_fj"] > 0 and p["fall_fj"] > 0
            assert p["vhigh_v"] > 0.95 * c.vdd and p["vlow_v"] < 0.05 * c.vdd   # one full edge per window
        # the figure of each edge is its worst over the control range, whose ends are both simulated
        assert [p["vctrl_v"] for p in d["points"]][::len(d["points"]) - 1] == pytest.approx(spec.control_range(c.vdd))
        for edge in ("rise", "fall"):
            assert d[f"{edge}_worst_fj"] == max(p[f"{edge}_fj"] for p in d["points"])
    figs = element_energy.to_figures(data, SHORT)
    assert sorted((f.corner, f.part) for f in figs) == sorted((c.name, p) for c in SHORT
                                                               for p in ("rising edge", "falling edge"))
    record(figs, "element_energy (short PVT set): each edge judged")
    # second methods on the same run (egret_taps.energy_model): per edge the charge model
    # (sum of C dV at the operating points + the crowbar charge), and the period's integral
    # of the saved supply current against the two windows' sum
    print("\n" + energy_model.breakdown(data))
    checks = energy_model.checks(data, "schematic")
    print("\n" + crosscheck.table(checks, title="energy_edge (schematic, short PVT set): second methods"))
    assert len(checks) == len(SHORT) * (3 * element_energy.N_VCTRL + 4)
    assert all(crosscheck.catches_factor_two(c) for c in checks)
    crosscheck.require(checks, "energy_edge, schematic")


def test_leakage_of_sixteen_elements():
    """The element's own leakage bench (16 elements, a single element, the control current):
    no spec figure (the rows are the whole line's, tests/test_line.py), a cross-check."""
    data = element_leakage.run(SHORT, group="test_element_leakage")
    for c in SHORT:
        d = data[c.name]
        print(f"{c.name}: line of 16 {d['line_worst_na']:.3g} nA (at {d['line_worst_at']}), single {d['one_worst_na']:.3g} nA, "
              f"vctrl current of 16 {d['ctl_line_worst_na']:.3g} nA, of one {d['ctl_one_worst_na']:.3g} nA")
        for p in d["points"]:
            assert p["line_na"] > 0                                   # drawn from vdd
            # the line is 16 elements; with the input high it also feeds 15 inputs' gate current,
            # which the single element takes from VIN (VIN feeds two inputs: XL[0] and XONE)
            gate_in = -p["vin_na"] / 2 if p["input"] == "high" else 0.0
            assert math.isclose(p["line_na"], 16 * p["one_na"] + 15 * gate_in, rel_tol=0.05), p
            assert (p["out_v"] > 0.95 * c.vdd) if p["input"] == "high" else (p["out_v"] < 0.05 * c.vdd)
    # leakage grows hot and fast: fast-hot above typical by more than 10x
    assert data["fast_hot"]["line_worst_na"] > 10 * data["typical"]["line_worst_na"]
    element_leakage.E.write_json("test_element_leakage", data)
    # second method (issue 17): the same operating points' device terminal currents on each
    # metered net (supply and control of the 16 elements and of the single one)
    checks = [x for c in SHORT for x in devcurrents.element_checks(data[c.name])]
    print("\n" + crosscheck.table(checks, "element leakage: ammeters against the sum of device currents"))
    print("ngspice: " + ", ".join(f"{c.name} {data[c.name]['seconds']:.1f} s" for c in SHORT))
    crosscheck.require(checks, "element leakage")
    # a check can tell a factor of 2 wherever its relative term decides; where the current is
    # below 0.1 nA the absolute 0.1 pA decides (the control current at Vctrl = VDD is ~1e-6 nA:
    # the gate at its source's potential), and a doubled value still fails where it is > 0.1 pA
    assert all(crosscheck.catches_factor_two(x) for x in checks if abs(x.first) > 2 * x.abs_tol)
    assert all(crosscheck.catches_factor_two(x) for x in checks if x.figure.startswith("leak_line16"))


def mctl_min_width(netlist: str) -> str:
    """The planted fault tests/faults/mctl_min_width.diff on a copy of a bench netlist."""
    return faults.patch_text(netlist, "mctl_min_width.diff")


def test_mctl_fault_patch_draws_the_smallest_control_pfet():
    """The smallest control pFET that can be drawn: one finger at the kit model's minimum
    width (keeping the schematic's 6 fingers would make each 0.025 um, below what can exist).
    The patch changes that one line of the element and nothing else, and applies once."""
    wmin = pdk.model_wmin(pdk.PMOS)
    body = xschem.bench_netlist(element_delay.E.TB_CHAIN)
    bad = mctl_min_width(body)
    diff = [(a, b) for a, b in zip(body.splitlines(), bad.splitlines()) if a != b]
    assert len(diff) == 1 and len(body.splitlines()) == len(bad.splitlines())
    assert re.search(rf"^XMCTL x vctrl vdd vdd {pdk.PMOS} w={wmin:g}u l=0.13u ng=1\b", diff[0][1]), diff
    with pytest.raises(faults.FaultDoesNotApply):
        mctl_min_width(bad)


def test_planted_fault_mctl_at_minimum_width_fails_tuning_ratio(rows, delay_curves):
    wmin = pdk.model_wmin(pdk.PMOS)
    curves = element_delay.run(SHORT, quick=True, edit=mctl_min_width, label="mctl_min_width",
                               group="test_element_fault")
    # the runs really simulated the shrunk device
    deck = (pdk.BUILD / "runs" / "test_element_fault_mctl_min_width" / f"{pdk.TYPICAL.name}_0"
            / "deck.sp").read_text()
    assert re.search(rf"^XMCTL .* w={wmin:g}u", deck, re.M) and re.search(r"^XMCTL .* ng=1\b", deck, re.M)
    figs = [f for f in element_delay.to_figures(curves, SHORT) if f.key == "tuning_ratio"]
    failed = judge_and_print(figs, rows, f"planted fault: MCTL w = {wmin:g} um")
    assert failed, "the planted fault (MCTL at minimum width) was not caught by the tuning-ratio row"
    assert len(failed) == len(SHORT)            # caught at every corner, not by luck at one
    for f in figs:                              # and the good element passes at the same corners
        good = delay_curves[f.corner]["summary"]["tuning_ratio"]
        print(f"{f.corner}: tuning ratio {good:.2f} -> {f.value:.2f} with the fault")
        assert good > 1.5 * f.value
    for c in SHORT:
        assert_mctl_is_the_reason(delay_curves[c.name], curves[c.name])


def assert_mctl_is_the_reason(good: dict, bad: dict) -> None:
    """The ratio falls because of MCTL, the control pFET in series with the pull-up: the
    fault's curve (at its own control voltages; the healthy curve interpolated there) has
    * the falling delay within 3 % of the healthy one at every control voltage (the pull-down
      TG does not pass MCTL; measured 0.5-0.7 %);
    * its smallest rising delay at Vctrl = 0, where MCTL is fully on and sets the fast end,
      as in the healthy curve; and that fast end slowed far more than the slow end
      (min x 3.2, max x 1.3-1.8 at the three corners), which is what lowers max / min."""
    v = np.array(bad["vctrl_v"])
    gv = np.array(good["vctrl_v"])
    fall_g = np.interp(v, gv, good["fall_ps"])
    rise_g = np.interp(v, gv, good["rise_ps"])
    fall_b, rise_b = np.array(bad["fall_ps"]), np.array(bad["rise_ps"])
    name = bad["corner"]
    assert np.all(np.abs(fall_b / fall_g - 1) < 0.03), (name, fall_g, fall_b)
    assert int(np.argmin(rise_b)) == 0 and int(np.argmin(good["rise_ps"])) == 0, (name, rise_g, rise_b)
    fast, slow = rise_b.min() / rise_g.min(), rise_b.max() / rise_g.max()
    print(f"{name}: fault / healthy rising delay: fast end x{fast:.2f}, slow end x{slow:.2f}; "
          f"falling within {np.max(np.abs(fall_b / fall_g - 1)) * 100:.2f} %")
    assert fast > 1.5 * slow, (name, fast, slow)


# ---------------------------------------------------------------------------
# jitter (no spec row): typical, quick
# ---------------------------------------------------------------------------
def test_jitter_trnoise_sized_from_noise_agrees_and_is_reported():
    """The static check (.noise against the transient), the edge jitter over 100 edges per edge
    and case (25 periods x 4 DUT slots), and the second method (held offsets, no draw) held to it
    (egret_taps.jitter_check). The noise decks are seeded (element_jitter.SEEDS): every run draws
    the same samples, but each figure is still one draw, so the bounds stay statistical."""
    data = element_jitter.report([pdk.TYPICAL], quick=True, group="test_element_jitter")
    d = data[pdk.TYPICAL.name]
    for case, x in d.items():
        nz, st, ed, hd = x["noise"], x["static_tran"], x["edges"], x["held"]
        print(f"{case} (Vctrl {x['vctrl_v']:.2f} V): e_w {nz['e_white_v_rthz'] * 1e9:.2f} nV/rtHz, "
              f"band rms .noise {nz['sigma_out_band_pred_v'] * 1e3:.2f} mV vs transient {st['sigma_out_band_v'] * 1e3:.2f} mV "
              f"({st['agreement']:+.1%}, +-{st['uncertainty']:.0%}); jitter rising {ed['rise_jitter_ps']:.3f} ps rms "
              f"(held offsets {hd['rise_pred_ps']:.3f}), falling {ed['fall_jitter_ps']:.3f} ps rms "
              f"(held offsets {hd['fall_pred_ps']:.3f}) over {ed['n_edges']} edges; trigger d1->d2 "
              f"{ed['trigger']['rise_jitter_ps']:.4f} / {ed['trigger']['fall_jitter_ps']:.4f} ps")
        assert abs(nz["vout_op_v"] - pdk.TYPICAL.vdd / 2) < 0.01          # the static case is mid-transition
        # the source's amplitude convention and the sizing: a factor-2 error in the density would be
        # -29 % / +41 %; 4 standard errors of one draw (seeded: the same draw every run)
        assert abs(st["agreement"]) < 4 * st["uncertainty"]
        assert 0 < ed["rise_jitter_ps"] < 5 and 0 < ed["fall_jitter_ps"] < 5
        # the trigger node d2 is clean: its own jitter is under 15 % of the DUT's (buffered, at
        # typical: 0.7-9 %, the 9 % being the numerical floor of 0.008 ps against 0.095 ps; the
        # chain bench's series source kicked d2 to 34-67 %)
        for e in ("rise", "fall"):
            assert ed["trigger"][f"{e}_jitter_ps"] < 0.15 * ed[f"{e}_jitter_ps"], (case, e)
            # the noiseless delay of the held decks' reference periods is the noisy edges' mean
            assert abs(ed[f"{e}_mean_ps"] - x["held_response"][e]["tau_ref_s"] * 1e12) < 1.0, (case, e)
            assert x["held"][f"{e}_flat"] < 0.02       # g flat over the earliest steps, as the model takes it
    agr = [x["static_tran"]["agreement"] for x in d.values()]
    unc = [x["static_tran"]["uncertainty"] for x in d.values()]
    assert abs(sum(agr) / len(agr)) < 4 * math.sqrt(sum(u * u for u in unc)) / len(unc)
    # the slow (bleeder-limited) rising edge collects more noise than the fastest one
    assert d["max_delay"]["edges"]["rise_jitter_ps"] > 2 * d["min_delay"]["edges"]["rise_jitter_ps"]
    checks = jitter_check.checks(data)
    print("\n" + crosscheck.table(checks, "element jitter at typical: trnoise edges vs held-offset prediction"))
    assert len(checks) == 4 and all(crosscheck.catches_factor_two(c) for c in checks)
    crosscheck.require(checks, "element jitter at typical")


def test_band_rms_reads_a_sine_in_band_and_rejects_a_trend_and_out_of_band_tones():
    import numpy as np
    t = np.arange(0, 80e-9, 2e-12)
    band = (0.3e9, 3e9)
    in_band = 0.01 * np.sin(2 * np.pi * 1.0e9 * t)
    out_band = 0.05 * np.sin(2 * np.pi * 10e9 * t) + 0.05 * np.sin(2 * np.pi * 25e6 * t)
    trend = 0.2 * t / t[-1]
    rms = element_jitter.band_rms(t, in_band + out_band + trend, band)
    assert math.isclose(rms, 0.01 / math.sqrt(2), rel_tol=0.03)
    assert element_jitter.band_rms(t, out_band + trend, band) < 0.1 * rms
