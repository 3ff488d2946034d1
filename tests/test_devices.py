"""Device characterisation benches (egret_taps.analysis.devices) against independent
expectations: the kit-measured figures in shared/notes/sg13g2-facts.md, the kit's own
mismatch parameters, physics (orderings, monotonic curves) and cross-checks between
benches that measure the same thing two ways. Runs tt 27 C, ff 85 C at 1.2 V and 1.32 V,
and the 200-draw Pelgrom deck at tt.
"""
import numpy as np
import pytest

from egret_taps import pdk
from egret_taps.analysis import devices as dv


def within(x, ref, rel):
    return abs(x - ref) <= rel * ref


@pytest.fixture(scope="module")
def char():
    return dv.characterise(dv.LEAK_SET, set_name="test_devices")


@pytest.fixture(scope="module")
def tt(char):
    return char["summary"][pdk.TT_27.name]


def test_ion_sane_and_nmos_stronger(char, tt):
    assert 250 < tt["ion_nmos_ua_per_um"] < 600
    assert 100 < tt["ion_pmos_ua_per_um"] < 350
    assert tt["ion_nmos_ua_per_um"] > 1.4 * tt["ion_pmos_ua_per_um"]
    # fast-hot at 1.32 V drives more than typical
    assert char["summary"][pdk.FAST_HOT.name]["ion_nmos_ua_per_um"] > 1.2 * tt["ion_nmos_ua_per_um"]
    # the single-figure function gives the same number as the batch
    assert dv.ion_per_um("nmos", pdk.TYPICAL, 1.0) == pytest.approx(tt["ion_nmos_ua_per_um"] * 1e-6, rel=1e-6)


def test_tg_resistance_matches_facts(tt):
    # facts (Wn = 1 um, tt): 0.7 k passing ground, 1.9 k / 1.0 k passing VDD at Wp = 1 / 2 um,
    # mid-rail 5-7 k. These agree with the small-signal resistance.
    assert within(tt["tg_small_signal_1/1_gnd_kohm"], 0.7, 0.3)
    assert within(tt["tg_small_signal_1/1_vdd_kohm"], 1.9, 0.3)
    assert within(tt["tg_small_signal_1/2_vdd_kohm"], 1.0, 0.3)
    assert 5 * 0.7 < tt["tg_small_signal_1/1_mid_kohm"] < 7 * 1.3
    for pair in ("1/1", "1/2"):
        # charging over the swing sees the device leave deep triode: larger than at the rail...
        assert tt[f"tg_large_signal_{pair}_vdd_kohm"] > tt[f"tg_small_signal_{pair}_vdd_kohm"]
        assert tt[f"tg_large_signal_{pair}_gnd_kohm"] > tt[f"tg_small_signal_{pair}_gnd_kohm"]
        # ...and smaller than the worst point of the swing (mid-rail, both devices weak)
        assert tt[f"tg_large_signal_{pair}_mid_kohm"] < tt[f"tg_small_signal_{pair}_mid_kohm"]


def test_tg_function_and_single_device_cross_check(char, tt):
    c = char["corners"][pdk.TT_27.name]["sweep"]
    vgs_n, vgs_p = np.array(c["nmos"]["vgs_v"]), np.array(c["pmos"]["vgs_v"])
    ron_n = float(np.interp(1.2, vgs_n, c["nmos"]["ron_lin_ohm_um"]))
    ron_p = float(np.interp(1.2, vgs_p, c["pmos"]["ron_lin_ohm_um"]))
    # passing ground the pmos is off: TG = nmos alone; passing VDD: TG = pmos alone (1 um)
    assert tt["tg_small_signal_1/1_gnd_kohm"] * 1e3 == pytest.approx(ron_n, rel=0.05)
    assert tt["tg_small_signal_1/1_vdd_kohm"] * 1e3 == pytest.approx(ron_p, rel=0.05)
    r = dv.tg_on_resistance(1.0, 2.0, pdk.TYPICAL, "vdd")
    assert r["small_signal_ohm"] == pytest.approx(tt["tg_small_signal_1/2_vdd_kohm"] * 1e3, rel=1e-6)
    assert r["large_signal_ohm"] == pytest.approx(tt["tg_large_signal_1/2_vdd_kohm"] * 1e3, rel=0.02)


def test_ron_and_pmos_tuning_curve(char):
    c = char["corners"][pdk.TT_27.name]
    for dev in ("nmos", "pmos"):
        vgs = np.array(c["sweep"][dev]["vgs_v"])
        ron = np.array(c["sweep"][dev]["ron_lin_ohm_um"])
        on = vgs > 0.6
        assert np.all(np.diff(ron[on]) < 0)                    # more gate drive, less resistance
        assert ron[vgs <= 0.0].min() > 1e3 * ron[-1]           # off vs fully on
    law = dv.pmos_id_vs_vg(pdk.TYPICAL)
    vg, i = np.array(law["vg_v"]), np.array(law["id_sat_a_per_um"])
    assert vg[0] == pytest.approx(0) and vg[-1] == pytest.approx(1.2)
    assert np.all(np.diff(i) <= 0)                             # raising the control voltage starves it
    assert i[0] == pytest.approx(c["static"]["pmos"]["ion_a_per_um"][dv.SIZES.index(1.0)], rel=0.01)
    assert i[-1] < 1e-3 * i[0]


def test_gate_and_junction_capacitance(char, tt):
    # facts: gate capacitance averaged over a 0-1.2 V swing 1.7 (n) / 1.4 (p) fF/um
    assert within(tt["cg_avg_nmos_ff_per_um"], 1.7, 0.3)
    assert within(tt["cg_avg_pmos_ff_per_um"], 1.4, 0.3)
    c = char["corners"][pdk.TT_27.name]
    for dev in ("nmos", "pmos"):
        ss = c["cap_small_signal"][dev]["cgg_vds0_f_per_um"]
        assert ss[-1] > 1.2 * ss[0]                            # inversion > depletion
        # the swing average lies between the small-signal extremes
        assert min(ss) < tt[f"cg_avg_{dev}_ff_per_um"] * 1e-15 < max(ss)
        cap = c["cap_avg"][dev]
        i = cap["w_um"].index(1.0)
        assert 0.1e-15 < cap["cj_avg_f_per_um"][i] < 1.5e-15
        # drain charge goes to bulk (junction) and gate (overlap): charge conservation
        assert cap["cd_avg_f_per_um"][i] == pytest.approx(cap["cj_avg_f_per_um"][i] + cap["cgd_ov_avg_f_per_um"][i], rel=0.05)
        # reverse bias shrinks the junction: small-signal drain cap falls with |Vdb|
        assert np.all(np.diff(c["cap_small_signal"][dev]["cdd_off_f_per_um"]) < 0)


def test_off_leakage(char, tt):
    # facts: tt 27 C nmos 26 pA/um, pmos 45 pA/um; ff 1.32 V 85 C nmos 1.9 nA, pmos 4.3 nA
    assert 26 / 2 < tt["ioff_nmos_pa_per_um"] < 26 * 2
    assert 45 / 2 < tt["ioff_pmos_pa_per_um"] < 45 * 2
    fh = char["summary"][pdk.FAST_HOT.name]
    assert 1900 / 2 < fh["ioff_nmos_pa_per_um"] < 1900 * 2
    assert 4300 / 2 < fh["ioff_pmos_pa_per_um"] < 4300 * 2
    for hot in (pdk.FF_85.name, pdk.FAST_HOT.name):
        for dev in ("nmos", "pmos"):
            assert char["summary"][hot][f"ioff_{dev}_pa_per_um"] > 20 * tt[f"ioff_{dev}_pa_per_um"]
            assert char["fits"]["relative_to_typical"][hot][f"ioff_{dev}_pa_per_um"] > 20


def test_gate_leakage(char, tt):
    # an inverted pFET (gate 0, S = D = B = VDD) tunnels more than an off one (edge overlap only)
    assert tt["igate_pmos_held_at_0_pa_per_um"] > 3 * tt["igate_off_pmos_pa_per_um"]
    # and far below the drain leakage of an off device
    assert tt["igate_off_pmos_pa_per_um"] < 0.2 * tt["ioff_pmos_pa_per_um"]
    p = char["corners"][pdk.TT_27.name]["sweep"]["pmos"]
    vg, ig = np.array(p["vg_v"]), np.array(p["igate_vs_vg_a_per_um"])
    assert ig[vg == 0][0] == pytest.approx(tt["igate_pmos_held_at_0_pa_per_um"] * 1e-12, rel=0.01)
    assert ig[vg == 0][0] > 10 * ig[-1]                        # Vg = VDD: no field, little current


def test_threshold_and_body_effect(char, tt):
    assert 0.25 < tt["vth_sat_cc_nmos_v"] < 0.5 and 0.25 < tt["vth_sat_cc_pmos_v"] < 0.5
    assert tt["vth_lin_cc_nmos_v"] > tt["vth_sat_cc_nmos_v"]  # DIBL
    fh = char["summary"][pdk.FAST_HOT.name]
    assert fh["vth_sat_cc_nmos_v"] < tt["vth_sat_cc_nmos_v"]
    vth = char["corners"][pdk.TT_27.name]["sweep"]["nmos"]["vth_sat_cc_v"]
    assert np.all(np.diff(vth) > 0.005)                        # body effect, every 0.2 V step
    # the nmos passing VDD stops at VDD - Vtn(Vsb): direct measurement vs solve on Vth(Vsb)
    # (the solve uses Vth at |Vds| = VDD, the follower sits at |Vds| = Vtn: DIBL, < 60 mV)
    for name in (pdk.TT_27.name, pdk.FAST_HOT.name):
        s = char["summary"][name]
        assert s["nmos_pass_high_v"] == pytest.approx(s["nmos_pass_high_solved_v"], abs=0.06)
    assert tt["nmos_pass_high_v"] < 1.2 - tt["vth_sat_cc_nmos_v"]


def test_pelgrom_avt(char):
    # kit mismatch sections: delvto sigma 3.9 mV um (nmos), 2.2 mV um (pmos)
    p = char["pelgrom_tt"]
    assert p["draws_per_geom"] >= 200
    assert within(p["nmos"]["a_vt_mv_um"], 3.9, 0.25)
    assert within(p["pmos"]["a_vt_mv_um"], 2.2, 0.25)
    for dev in ("nmos", "pmos"):
        assert np.all(np.diff(p[dev]["sigma_vth_v"]) < 0)      # larger area, smaller sigma


def test_single_figure_functions_agree_with_the_batch(char):
    c = char["corners"][pdk.TT_27.name]
    leak = dv.off_leakage("pmos", pdk.TYPICAL, 1.0)
    assert leak["ioff_drain_a_per_um"] == pytest.approx(c["static"]["pmos"]["ioff_drain_a_per_um"][dv.SIZES.index(1.0)], rel=1e-6)
    vth = dv.threshold("nmos", pdk.TYPICAL)
    assert vth["vth_sat_cc_v"] == pytest.approx(c["sweep"]["nmos"]["vth_sat_cc_v"], rel=1e-6)
    with pytest.raises(ValueError):
        dv.ion_per_um("xmos")
