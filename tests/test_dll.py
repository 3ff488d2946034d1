"""The single-edge DLL (issue 5): schematics, lock from a cold start and hold droop at the
short set (figures recorded for tests/test_unmet.py), the calibrate/hold power, and the
planted charge-pump fault.

The benches run on the extracted line (lumped capacitance, see egret_taps.benches._dll):
at ff 1.32 V 85 C only the line as built reaches 2.0 ns. Every figure is printed beside its
limit (pytest -rA).
"""
from __future__ import annotations

import re
import time

import numpy as np
import pytest

from egret_taps import dll_cells, line, pdk, spec, spice, xschem
from egret_taps.benches import _dll as D
from egret_taps.benches import dll_droop, dll_lock

SHORT = pdk.pvt_set("short")
T_FAULT = 0.16e-6     # s: the reversed pump is judged by this time (a healthy DLL is far along by then)


@pytest.fixture(scope="module")
def rows():
    return spec.load()


@pytest.fixture(scope="module")
def lock_runs():
    """The three corners and the planted fault in one batch (4 decks share the workers)."""
    t0 = time.time()
    # slow-cold first: it takes longest (32 comparisons to lock), the fault deck shortest
    order = sorted(SHORT, key=lambda c: c.name != "slow_cold")
    decks = [dll_lock.lock_deck(c, f"{c.name}_extracted") for c in order]
    decks.append(dll_lock.lock_deck(pdk.TYPICAL, "typical_extracted_cp_reversed", fault="cp_reversed",
                                    t_stop=T_FAULT))
    res = spice.run_decks(decks, "test_dll_lock")
    data = {c.name: dll_lock.result(r, c) for c, r in sorted(zip(order, res[:3]), key=lambda cr: SHORT.index(cr[0]))}
    fault = dll_lock.result(res[3], pdk.TYPICAL, fault="cp_reversed")
    D.write_json("test_dll_lock_short", data)
    D.write_json("test_dll_lock_fault_cp_reversed", fault)
    dll_lock.plot(data, D.OUT_DIR / "test_dll_lock_short.png")
    print(f"\n== dll_lock, cold start ({time.time() - t0:.0f} s)\n" + dll_lock.summary_table(data))
    return data, fault


@pytest.fixture(scope="module")
def droop(lock_runs):
    data, _ = lock_runs
    t0 = time.time()
    out = dll_droop.run(SHORT, data, group="test_dll_droop")
    D.write_json("test_dll_droop", out)
    dll_droop.plot(out, D.OUT_DIR / "test_dll_droop.png")
    print(f"\n== dll_droop ({time.time() - t0:.0f} s)\n" + dll_droop.summary_table(out))
    return out


# ---------------------------------------------------------------------------
# Sources (no simulation)
# ---------------------------------------------------------------------------
def test_committed_dll_schematics_are_the_generated_ones(tmp_path):
    paths = dll_cells.write_all(folder=tmp_path)
    assert paths
    for p in paths:
        committed = dll_cells.SCH_DIR / p.name
        assert committed.exists(), f"{p.name} missing: run python -m egret_taps.dll_cells"
        assert committed.read_text() == p.read_text(), f"{p.name} differs from egret_taps.dll_cells: regenerate"


def test_xschem_netlist_carries_the_described_devices():
    """Every device of every DLL cell in the description appears in xschem's netlist with
    its model and W/L (the schematic places them by label only, so this is the check that
    the drawing is the design)."""
    text = line.subckt("egret_dll")
    blocks = line.blocks(text)

    def norm(devs):
        out = []
        for inst, model, par in devs:
            p = {k: round(_si(v), 12) for k, v in par.items() if k in ("w", "l", "m")}
            out.append((inst.lower(), model, tuple(sorted(p.items()))))
        return sorted(out)

    for name, c in dll_cells.CELLS.items():
        if "_tb" in name:
            continue
        ours = norm(xschem.devices(dll_cells.spice(c)))
        theirs = norm(xschem.devices(blocks[name]))
        assert ours == theirs, f"{name}: {sorted(set(ours) ^ set(theirs))[:6]}"


def _si(v: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    scale = {"": 1, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3}[m.group(2).lower()]
    return float(m.group(1)) * scale


def test_dll_holds_only_kit_devices_and_own_cells():
    """No ideal element in the signed-off block: every line is an sg13_lv MOS, a cap_cmim,
    an rppd or an instance of a project cell."""
    text = line.subckt("egret_dll")
    own = set(line.blocks(text)) | {"egret_element"}
    for name, block in line.blocks(text).items():
        for ln in block.splitlines()[1:]:
            if not ln or ln[0] in "*." or ln.startswith("+"):
                continue
            assert ln[0] in "Xx", f"{name}: non-subcircuit element {ln!r}"
            model = ln.split()[-1] if "=" not in ln.split()[-1] else [t for t in ln.split() if "=" not in t][-1]
            assert model in own or model in (pdk.NMOS, pdk.PMOS, pdk.CMIM, pdk.RPPD), f"{name}: {ln}"


def test_charge_pump_fault_edit_swaps_the_pump_inputs():
    body = D.body("schematic")
    bad = D.body("schematic", fault="cp_reversed")
    assert re.search(r"^XCP up dn csa csb ", body, re.M) and re.search(r"^XCP dn up vss csb ", bad, re.M)


def test_lock_point_definition():
    """The lock index: first comparison after which the error stays inside, with enough
    comparisons after it; NaN (no tap16 edge) counts as outside."""
    w = D.LSB * dll_lock.WINDOW_LSB
    e = np.array([-5, -2, 0.5, 2, 0.2, -0.1] + [0.1] * 10) * w
    assert dll_lock.lock_point(e) == 4
    assert dll_lock.lock_point(e[:8]) is None                     # 4 inside, fewer than MIN_STAY
    e2 = e.copy()
    e2[-1] = np.nan
    assert dll_lock.lock_point(e2) is None


def test_lumped_line_extraction_is_close_to_the_rc_form():
    """The DLL benches use the lumped-C extraction of the line; the 16-element delay at one
    control voltage differs from the RC-ladder extraction by less than 1 % (typical)."""
    c = pdk.TYPICAL
    from egret_taps import pex
    decks = []
    for stage, sub in (("lumped", D.line_subckt("extracted")), ("rc", pex.extracted_subckt(D.LINE))):
        text = pex.substitute(D.body("schematic"), D.LINE, sub)
        decks.append(dll_droop.slope_deck(c, 0.75, f"line_{stage}", text=text))
    lumped, rc = spice.run_decks(decks, "test_dll_lumped_vs_rc")
    diff = (lumped["total"] - rc["total"]) / rc["total"]
    print(f"\n16-element delay at 0.75 V: lumped {lumped['total'] * 1e12:.1f} ps, RC {rc['total'] * 1e12:.1f} ps "
          f"({diff * 100:+.2f} %)")
    assert 1.5e-9 < rc["total"] < 3.5e-9
    assert abs(diff) < 0.01


# ---------------------------------------------------------------------------
# Lock
# ---------------------------------------------------------------------------
def test_lock_from_cold_start(lock_runs, rows, record):
    data, _ = lock_runs
    figs = dll_lock.to_figures(data)
    record(figs, "== dll_lock_time (cold start, DLL schematic, extracted line)")
    spec.write_json("test_dll_lock", figs, rows)
    assert [f.corner for f in figs] == [c.name for c in SHORT] and {f.stage for f in figs} == {"schematic"}
    for name, d in data.items():
        # the loop starts from the fast end: the first comparison sees the line too fast
        assert d["err_total_ps"][0] < -200, name
        if d["locked"]:       # a figure inside the limit is a lock inside the row's window
            assert abs(d["static_err_ps"]) < dll_lock.WINDOW_LSB * D.LSB * 1e12, name
            assert 0.05 * d["vdd"] < d["vctrl_lock_v"] < 0.95 * d["vdd"], f"{name}: lock at {d['vctrl_lock_v']:.3f} V"
        else:
            assert d["t_lock_us"] == float("inf"), name


def test_planted_fault_reversed_pump_fails_the_lock_bench(lock_runs):
    """Reversed pump polarity: the detector's up pulses discharge the hold node, the line
    stays at its fastest and the bench reports no lock, where the healthy DLL at the same
    time is already more than halfway to its lock voltage."""
    data, fault = lock_runs
    healthy = data["typical"]
    assert not fault["locked"]
    assert fault["t_lock_us"] == float("inf")
    assert fault["vctrl_end_v"] < 0.05, fault["vctrl_end_v"]
    i = int(np.searchsorted(np.array(healthy["t_launch_ns"]), T_FAULT * 1e9)) - 1
    assert healthy["vctrl_v"][i] > 0.5 * healthy["vctrl_lock_v"]
    assert not spec.Figure("dll_lock_time", "typical", fault["t_lock_us"]).judged()["passed"]


# ---------------------------------------------------------------------------
# Hold
# ---------------------------------------------------------------------------
def test_hold_droop(droop, rows, lock_runs, record):
    data, _ = lock_runs
    figs = dll_droop.to_figures(droop)
    record(figs, f"== hold_droop over {dll_droop.T_HOLD * 1e3:g} ms (DLL schematic, extracted line)")
    spec.write_json("test_dll_droop", figs, rows)
    assert [f.corner for f in figs] == [c.name for c in SHORT]
    for name, d in droop.items():
        # the burst outlasts the lock at that corner, with margin
        assert d["hold"]["t_burst_us"] > 1.5 * data[name]["t_lock_us"], name
        assert d["hold"]["t_burst_us"] < 10, name
        assert d["slope_ps_per_mv"] > 0.5, name       # delay grows with vctrl, and the deck saw it
        assert d["kick"]["tap16_edges"] >= d["kick"]["events"] - 1, "start pulses did not reach tap16"


def test_average_power_in_the_stated_duty_cycle(droop):
    for name, d in droop.items():
        print(f"{name}: P_cal {d['p_cal_uw']:.0f} uW for {d['hold']['t_burst_us']:.2f} us, "
              f"P_hold {d['p_hold_nw']:.1f} nW, average {d['p_avg_uw']:.3f} uW "
              f"(one burst per {dll_droop.T_REPEAT * 1e3:g} ms)")
        assert 0 < d["p_hold_nw"] < d["p_cal_uw"] * 1e3
        assert d["p_avg_uw"] < 20.0     # microwatt level, as the brief asks of the calibrate/hold scheme


def test_offset_bench_interpolates_zero_charge():
    """benches.dll_offset: the static error predicted where the pumped charge changes sign."""
    from egret_taps.benches import dll_offset
    pts = [dict(err_total_ps=-100.0, skew_ps=-90.0, charge_fc=300.0),
           dict(err_total_ps=100.0, skew_ps=110.0, charge_fc=-100.0),
           dict(err_total_ps=300.0, skew_ps=310.0, charge_fc=-500.0)]
    z = dll_offset.zero_charge(pts)
    assert z["err_total_ps"] == pytest.approx(50.0)
    assert z["skew_ps"] == pytest.approx(60.0)
    assert dll_offset.zero_charge([p for p in pts if p["charge_fc"] < 0]) is None
