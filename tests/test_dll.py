"""The single-edge DLL: schematics, lock from a cold start and hold droop at the short set
(figures recorded for tests/test_unmet.py), one burst per calibrate and the end-of-burst
margin (pre- and post-layout), the calibrate/hold power from two histories, and the planted
charge-pump fault.

The benches run on the extracted line (lumped capacitance, see egret_taps.benches._dll):
at ff 1.32 V 85 C only the line as built reaches 2.0 ns. Every figure is printed beside its
limit (pytest -rA).
"""
from __future__ import annotations

import re
import time
from concurrent.futures import ProcessPoolExecutor

import faults
import numpy as np
import pytest

from egret_taps import crosscheck as X
from egret_taps import dll_cells, line, lock_judge, pdk, spec, spice, wave, xschem
from egret_taps import droop_direct as DX
from egret_taps.benches import _dll as D
from egret_taps.benches import dll_burst, dll_droop, dll_lock

SHORT = pdk.pvt_set("short")
STAGE = "post_layout"   # the lock in CI: the DLL as laid out (benches._dll.body)
# s: the reversed pump's deck runs this long: the healthy DLL's horizon at typical (its lock
# and the MIN_STAY comparisons that confirm it end at 0.525 us after layout; the test holds
# this above it)
T_FAULT = 0.62e-6
N_FIRST = 4           # comparisons: "from the first comparisons" of the reversed pump


def reversed_pump(netlist: str) -> str:
    """The planted fault tests/faults/cp_reversed.diff on a copy of the bench netlist: the
    charge pump's up input takes the detector's dn and its down input the detector's up
    (crossed wires at the pump: the loop's sign flips); the coarse up, which has no down
    partner to swap with, is left off (its level csa tied low)."""
    return faults.patch_text(netlist, "cp_reversed.diff")


@pytest.fixture(scope="module")
def rows():
    return spec.load()


@pytest.fixture(scope="module")
def lock_runs():
    """The cold-start lock after layout at the three corners (the DLL extracted, the line
    extracted, the tile's routing on the nets between them: what is built), and the planted
    fault on the DLL's schematic (a patch of its `XCP` line): 4 decks share the workers. The
    lock before layout (the DLL's schematic) runs in the flow (`make signoff`)."""
    t0 = time.time()
    group = "test_dll_lock"
    fault_deck = dll_lock.lock_deck(pdk.TYPICAL, "typical_extracted_cp_reversed", t_stop=T_FAULT,
                                    text=reversed_pump(D.body("extracted")))
    with ProcessPoolExecutor(max_workers=spice.default_workers()) as pool:
        # the reversed pump's deck (the DLL's schematic) needs no extraction of the DLL or the
        # tile: it runs while this process extracts them for the post-layout decks (7.5 min of
        # one core in a 2-core run, c7cda85, where the other core waited)
        fault_run = pool.submit(spice.run_deck, fault_deck, str(pdk.BUILD / "runs" / group / fault_deck.name))
        # longest first, so that the workers share them evenly
        order = sorted(SHORT, key=lambda c: c.name != "slow_cold")
        decks = [dll_lock.lock_deck(c, f"{c.name}_{STAGE}", stage=STAGE) for c in order]
        res = spice.run_decks(decks, group, executor=pool)
        fault = {**dll_lock.result(fault_run.result(), pdk.TYPICAL), "fault": "cp_reversed"}
    data = {c.name: dll_lock.result(r, c, STAGE) for c, r in sorted(zip(order, res), key=lambda cr: SHORT.index(cr[0]))}
    fault["t_stop_us"] = T_FAULT * 1e6
    D.write_json("test_dll_lock_short", data)
    D.write_json("test_dll_lock_fault_cp_reversed", fault)
    dll_lock.plot(data, D.OUT_DIR / "test_dll_lock_short.png")
    print(f"\n== dll_lock, cold start, {STAGE} ({time.time() - t0:.0f} s)\n" + dll_lock.summary_table(data))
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


@pytest.fixture(scope="module")
def droop_direct(droop, lock_runs):
    """The droop's second method (egret_taps.droop_direct): per corner five one-edge decks of
    the held line, at v_lock, at v_lock + dV (dV the larger history's droop voltage), the same
    again launched 13.7 ps later, and at v_lock -+ M dV (M dV about 10 mV)."""
    data, _ = lock_runs
    t0 = time.time()
    out = dll_droop.direct_run(SHORT, droop, data, group="test_dll_droop_direct")
    D.write_json("test_dll_droop_direct", out)
    cpu = sum(out[c.name]["cpu_s"] for c in SHORT)
    print(f"\n== hold droop, direct delays ({time.time() - t0:.0f} s, {cpu:.0f} s of ngspice over "
          f"{len(DX.POINTS) * len(SHORT)} decks)")
    return out


bursts_fine: dict = {}      # the burst fixture's resolution check (typical, event clock twice as dense)


@pytest.fixture(scope="module")
def bursts(lock_runs):
    """The burst deck (reference stopped) at the short set, the DLL's schematic and the DLL
    extracted (post-layout, the tile's routing on its nets), hold node at the lock voltage."""
    data, _ = lock_runs
    t0 = time.time()
    v = {n: d["vctrl_lock_v"] for n, d in data.items()}
    decks = [dll_burst.burst_deck(c, v[c.name], f"{c.name}_{st}", st) for st in ("extracted", "post_layout")
             for c in SHORT]
    # the resolution check: typical, breakpoints twice as dense
    decks.append(dll_burst.burst_deck(pdk.TYPICAL, v["typical"], "typical_extracted_fine", t_evt=dll_burst.T_EVT / 2))
    res = spice.run_decks(decks, "test_dll_burst")
    out = {st: {c.name: dll_burst.result(r, c, st) for c, r in zip(SHORT, res[i * 3:i * 3 + 3])}
           for i, st in enumerate(("extracted", "post_layout"))}
    D.write_json("test_dll_burst", out)
    out_fine = dll_burst.result(res[-1], pdk.TYPICAL, "extracted")
    D.write_json("test_dll_burst_fine", out_fine)
    bursts_fine.update(out_fine)
    print(f"\n== dll_burst ({time.time() - t0:.0f} s)")
    for st, d in out.items():
        print(dll_burst.summary_table(d))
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
    bad = reversed_pump(body)
    assert re.search(r"^XCP up dn csa csb ", body, re.M) and re.search(r"^XCP dn up vss csb ", bad, re.M)
    diff = [(a, b) for a, b in zip(body.splitlines(), bad.splitlines()) if a != b]
    assert len(diff) == 1 and len(body.splitlines()) == len(bad.splitlines())
    with pytest.raises(faults.FaultDoesNotApply, match="cp_reversed.diff"):
        reversed_pump(bad)


def test_lock_point_definition():
    """The lock index: first comparison after which the error stays inside, with MIN_STAY
    comparisons from it on; NaN (no tap16 edge) counts as outside."""
    w = D.LSB * dll_lock.WINDOW_LSB
    n = dll_lock.MIN_STAY
    e = np.array([-5, -2, 0.5, 2, 0.2, -0.1] + [0.1] * (n - 2))
    assert dll_lock.lock_point(e * w) == 4                        # exactly MIN_STAY inside from index 4
    assert dll_lock.lock_point(e[:-1] * w) is None                # MIN_STAY - 1: not yet a lock
    e2 = e.copy()
    e2[-1] = np.nan
    assert dll_lock.lock_point(e2 * w) is None
    # the window's edge, both sides: just inside counts, just outside does not
    for sign in (-1, 1):
        inside = np.full(n, sign * (1 - 1e-6))
        outside = inside.copy()
        outside[n // 2] = sign * (1 + 1e-6)                       # one comparison just past the window
        assert dll_lock.lock_point(inside * w) == 0
        assert dll_lock.lock_point(np.concatenate([outside, inside]) * w) == n // 2 + 1


def test_lock_is_judged_by_count_over_the_rows_horizon(rows):
    """Locked means the row's `stay` condition (>= 16 comparisons in a row inside the window),
    and a deck that has not locked runs past the row's limit by those comparisons."""
    row = rows["dll_lock_time"]
    assert dll_lock.MIN_STAY == row.condition("stay") >= 16
    assert dll_lock.T_STOP >= D.T_CAL + row.project.value * 1e-6 + dll_lock.MIN_STAY * D.T_CMP
    deck = dll_lock.lock_deck(pdk.TYPICAL, "typical_extracted")
    assert f"if n_in >= {dll_lock.MIN_STAY}" in deck.text
    assert re.search(r"^tran \S+ " + re.escape(f"{dll_lock.T_STOP:.4g}") + r"$", deck.text, re.M)
    assert dll_lock.max_steps(dll_lock.T_STOP) >= 2 * dll_lock.T_STOP / D.T_CMP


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
    record(figs, "== dll_lock_time (cold start, DLL and line extracted, the tile's routing)")
    spec.write_json("test_dll_lock", figs, rows)
    assert [f.corner for f in figs] == [c.name for c in SHORT] and {f.stage for f in figs} == {"post_layout"}
    for name, d in data.items():
        # the loop starts from the fast end: the first comparison sees the line too fast
        assert d["err_total_ps"][0] < -200, name
        assert d["bursts"] == 1, f"{name}: {d['bursts']} bursts for one calibrate"
        assert d["start_glitches"] <= 1, name       # the lin pulse as run rises, at most once
        if d["locked"]:       # a figure inside the limit is a lock inside the row's window
            assert abs(d["static_err_ps"]) < dll_lock.WINDOW_LSB * D.LSB * 1e12, name
            assert 0.05 * d["vdd"] < d["vctrl_lock_v"] < 0.95 * d["vdd"], f"{name}: lock at {d['vctrl_lock_v']:.3f} V"
            k = dll_lock.lock_point(np.array(d["err_total_ps"]) * 1e-12)
            assert d["n_comparisons"] - k >= dll_lock.MIN_STAY, name
        else:                 # not locked: the deck ran to the horizon
            assert d["t_lock_us"] == float("inf"), name
            assert d["t_end_us"] >= dll_lock.T_STOP * 1e6 - 1e-3, name


def test_planted_fault_reversed_pump_fails_the_lock_bench(lock_runs):
    """Reversed pump polarity, judged over the healthy DLL's horizon at typical (its lock and
    the comparisons that confirm it): from the first comparisons the control voltage moves
    the wrong way (down, or stays pinned at the fast end, where the healthy loop pulls it up),
    and no comparison ever enters the window."""
    data, fault = lock_runs
    healthy = data["typical"]
    assert healthy["locked"]
    assert fault["t_end_us"] >= healthy["t_end_us"], "the fault's deck ended before the healthy DLL's horizon"
    assert fault["n_comparisons"] >= healthy["n_comparisons"]
    assert not fault["locked"] and fault["t_lock_us"] == float("inf")
    assert fault["in_window"] == 0, f"{fault['in_window']} comparisons inside the window"
    assert fault["bursts"] == 1
    v_f = np.array(fault["vctrl_v"])
    v_h = np.array(healthy["vctrl_v"])
    dv_h = v_h[N_FIRST] - v_h[0]
    dv_f = v_f[1:N_FIRST + 1] - v_f[0]
    assert dv_h > 0.05, f"healthy vctrl rose only {dv_h * 1e3:.1f} mV in {N_FIRST} comparisons"
    assert np.all(dv_f <= 0.02 * dv_h), f"reversed pump: vctrl moved {dv_f * 1e3} mV (healthy +{dv_h * 1e3:.0f} mV)"
    assert np.max(v_f) - v_f[0] <= 0.02 * dv_h, "reversed pump: vctrl rose over the horizon"
    assert np.all(np.array(fault["err_total_ps"]) < -dll_lock.WINDOW_LSB * D.LSB * 1e12)
    assert not spec.Figure("dll_lock_time", "typical", fault["t_lock_us"]).judged()["passed"]
    # the reason: the detector is right and the pump does not follow it. In both runs the
    # detector answers every comparison with `up` (the line too fast) and never `dn`; the
    # healthy pump raises vcp over each of the first up pulses, the reversed one never does
    # (at the fast end, vctrl = 0, its wrong-way charge can pull vcp a few mV below ground at
    # most: a dead pump would look the same there; the crossed wires themselves are held by
    # test_charge_pump_fault_edit_swaps_the_pump_inputs)
    h = pump_steps(D.load_wave(healthy["wave"]), healthy["vdd"])
    f = pump_steps(D.load_wave(fault["wave"]), fault["vdd"])
    print(f"vcp over each up pulse: healthy {np.round(h['dvcp_mv'][:N_FIRST], 2)} mV, "
          f"reversed pump {np.round(f['dvcp_mv'][:N_FIRST], 2)} mV ({len(f['dvcp_mv'])} pulses)")
    assert len(f["up_per_cmp"]) >= fault["n_comparisons"] - 1
    assert f["dn_per_cmp"] == [0] * len(f["dn_per_cmp"]), f["dn_per_cmp"]
    assert f["up_per_cmp"] == [1] * len(f["up_per_cmp"]), f["up_per_cmp"]
    assert h["up_per_cmp"][:N_FIRST] == [1] * N_FIRST and h["dn_per_cmp"][:N_FIRST] == [0] * N_FIRST
    step = min(h["dvcp_mv"][:N_FIRST])
    assert step > 2.0, f"healthy pump: vcp rose only {step:.2f} mV over an up pulse"
    assert max(f["dvcp_mv"]) <= 0.02 * step, f"reversed pump: vcp rose {max(f['dvcp_mv']):.2f} mV over an up pulse"


def pump_steps(w: dict, vdd: float) -> dict:
    """Per comparison (launch of the line, dll_lock.comparisons): how many `up` and `dn`
    pulses of the detector start in it (rising 50 % crossings of xdll.up / xdll.dn from the
    launch to the next, T_CMP), and for each up pulse the change of the pump's output vcp
    from 0.1 ns before its rise to 1 ns after its fall (mV)."""
    t = w["time"]
    # comparisons whose window the run saw to its end (the last launch may come just before it)
    launches = [tl for tl in dll_lock.comparisons(w, vdd)["t_launch"] if tl + D.T_CMP <= t[-1]]
    if not launches:
        raise AssertionError("no complete comparison in the waveform")
    out = {}
    for k in ("up", "dn"):
        r = D.rising(t, w[f"xdll.{k}"], vdd / 2)
        out[f"{k}_per_cmp"] = [int(np.sum((r >= tl) & (r < tl + D.T_CMP))) for tl in launches]
    tc, direction = wave.crossings(t, w["xdll.up"], vdd / 2)
    steps = []
    for i in np.nonzero(direction == 1)[0]:
        if i + 1 >= len(tc):
            break                       # a pulse cut by the end of the run
        a, b = tc[i] - 0.1e-9, tc[i + 1] + 1e-9
        steps.append(float(np.interp(b, t, w["xdll.vcp"]) - np.interp(a, t, w["xdll.vcp"])) * 1e3)
    out["dvcp_mv"] = steps
    return out


def test_pump_steps_reads_pulses_and_vcp_steps():
    """pump_steps on a made-up waveform: two launches, an up pulse in each (the first
    raising vcp by 10 mV, the second lowering it by 3 mV), a dn pulse in the second; a run
    that ends before the second comparison's window is over counts the first alone."""
    t = np.linspace(0, 40e-9, 40001)
    vdd = 1.2

    def pulse(t0, t1):
        return np.where((t >= t0) & (t < t1), vdd, 0.0)
    lin = pulse(2e-9, 4e-9) + pulse(18e-9, 20e-9)
    w = {"time": t, "lin": lin, "tap0": pulse(2.1e-9, 4.1e-9) + pulse(18.1e-9, 20.1e-9),
         "tap16": pulse(4.1e-9, 6e-9) + pulse(20.1e-9, 22e-9), "xdll.tgt": pulse(4e-9, 6e-9) + pulse(20e-9, 22e-9),
         "xdll.up": pulse(6e-9, 8e-9) + pulse(22e-9, 24e-9), "xdll.dn": pulse(25e-9, 26e-9),
         "vctrl": np.zeros_like(t)}
    w["xdll.vcp"] = np.interp(t, [0, 6e-9, 8e-9, 22e-9, 24e-9, 40e-9], [0, 0, 0.01, 0.01, 0.007, 0.007])
    got = pump_steps(w, vdd)
    assert got["up_per_cmp"] == [1, 1] and got["dn_per_cmp"] == [0, 1]
    assert got["dvcp_mv"] == pytest.approx([10.0, -3.0], abs=1e-6)
    cut = {k: v[t <= 30e-9] for k, v in w.items()}
    got = pump_steps(cut, vdd)
    assert got["up_per_cmp"] == [1] and got["dn_per_cmp"] == [0]


def test_lock_judge_agrees_with_the_lock_bench(lock_runs):
    """dll_lock_time's second method (egret_taps.lock_judge): each lock run's saved wave read
    from tap0, tap16 and the reference only, its own pairing of edges and its own lock rule from
    the row's words, against the bench (the in-deck stop rule's end and the Python analysis):
    the comparisons, locked or not, the lock time, the total delay in lock, where the deck
    stopped; at the three corners after layout and for the reversed pump (not locked, none in
    the window, by both)."""
    data, fault = lock_runs
    checks = []
    runs = [(n, d, "") for n, d in data.items()] + [("typical", fault, "reversed pump (planted fault)")]
    for name, d, part in runs:
        j = lock_judge.judge_wave(d["wave"], d["vdd"])
        assert j["locked"] == d["locked"], (name, part)
        checks += lock_judge.checks(d, j, name, d["stage"], part)
        if part:
            assert j["n_inside"] == 0 and not j["locked"]
    print("\n" + X.table(checks, "dll_lock_time: the lock bench against the judge (tap0, tap16, ref)"))
    X.require(checks, "dll_lock_time")
    assert all(X.catches_factor_two(c) for c in checks)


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
        assert set(d["histories"]) == set(dll_droop.HISTORIES)
        for h, hd in d["histories"].items():
            hold = hd["hold"]
            # the burst outlasts the lock at that corner, with margin
            assert hold["t_burst_us"] > 1.5 * data[name]["t_lock_us"], (name, h)
            assert hold["t_burst_us"] < dll_burst.T_WINDOW * 1e6, (name, h)
            # the figure is the larger of the two histories, each the three terms' magnitudes
            assert d["droop_lsb"] >= hd["droop_lsb"]
            assert hd["droop_lsb"] == pytest.approx(sum(hd["droop_parts_lsb"].values()), rel=1e-9)
            assert hold["excursion_mv"] >= abs(hold["drift_mv"])
            # the history: its comparisons, each launched and pumped, then the reference stopped
            assert hold["launches"] == hold["pump_pulses"] == dll_droop.N_HIST, (name, h, hold)
        assert d["slope_ps_per_mv"] > 0.5, name       # delay grows with vctrl, and the deck saw it
        assert d["kick"]["tap16_edges"] >= d["kick"]["events"] - 1, "start pulses did not reach tap16"


def test_direct_droop_agrees_with_the_droop_figure(droop, droop_direct):
    """hold_droop's second method (egret_taps.droop_direct): the 16-element delay simulated at
    v_lock and at v_lock + dV (and -+M dV) against the figure (slope x volts), within the decks'
    measured resolution, the slope decks' step and the measured curvature; the droop voltage the
    figure stands for against the raw terms; the same history judged larger by both. Every check
    tells a factor of 2, the dV check unless the resolution dominates it (then the -+M dV one)."""
    checks = []
    for c in SHORT:
        dd, d = droop_direct[c.name], droop[c.name]
        p = dd["plan"]
        dl = DX.delays(dd["totals_s"], p["m"])
        assert p["history"] == d["worst_history"], c.name
        small = DX.resolution_dominated(d, p, dl)
        print(f"{c.name}: dV {p['dv_v'] * 1e3:.4f} mV ({p['history']}), dT {dl['dt_ps']:.3f} ps, "
              f"per dV from -+{p['m']} dV {dl['dt_wide_ps']:.3f} ps, repeat {dl['res_ps']:.3f} ps, "
              f"curvature {dl['c_ps']:+.3f} ps" + (" (resolution-dominated)" if small else ""))
        cs = DX.checks(d, p, dl, c.name, d["stage"])
        checks += cs
        for ck in cs:
            assert X.catches_factor_two(ck) or (small and ck is cs[0]), (c.name, ck.second_method)
    print("\n" + X.table(checks, "hold_droop: slope x volts against the direct delays"))
    X.require(checks, "hold_droop")


def test_one_burst_per_calibrate_in_every_dll_bench(lock_runs, droop, bursts):
    """Each calibrate pulse starts exactly one burst (rising edge of the run latch) in every
    DLL deck at the short set: lock (healthy and reversed pump), hold from both histories,
    the burst deck before and after layout; the kick deck has no calibrate pulse and no burst."""
    data, fault = lock_runs
    seen = {f"lock {n}": d["bursts"] for n, d in data.items()}
    seen["lock typical cp_reversed"] = fault["bursts"]
    for n, d in droop.items():
        seen.update({f"hold {n} {h}": hd["hold"]["bursts"] for h, hd in d["histories"].items()})
    for st, dd in bursts.items():
        seen.update({f"burst {n} {st}": d["bursts"] for n, d in dd.items()})
    assert len(seen) == 3 + 1 + 3 * len(dll_droop.HISTORIES) + 6
    assert all(v == 1 for v in seen.values()), {k: v for k, v in seen.items() if v != 1}
    for n, d in droop.items():
        assert d["kick"]["bursts"] == 0, f"kick deck {n}: a burst without a calibrate pulse"


def test_end_of_burst_margin_before_and_after_layout(bursts, droop):
    """The run latch ends the burst before its reset input (the timer's end) is released:
    margin = t(tend falls) - t(done rises) >= MARGIN_MIN at every corner of the short set, the
    DLL's schematic and the DLL extracted. The hold decks (the reference running at first,
    two histories) measure the same margin: an independent run of the same sequence."""
    least = dll_burst.MARGIN_MIN * 1e9
    for st, dd in bursts.items():
        for n, d in dd.items():
            print(f"{st:12s} {n:10s} burst {d['t_burst_us']:.4f} us, margin {d['margin_ns']:.3f} ns (least {least:.2f})")
            assert least <= d["margin_ns"] < 50, (st, n)
    for n, d in droop.items():
        for h, hd in d["histories"].items():
            m = hd["hold"]["margin_ns"]
            assert m == pytest.approx(bursts["extracted"][n]["margin_ns"], rel=0.15), (n, h)
            assert hd["hold"]["t_burst_us"] == pytest.approx(bursts["extracted"][n]["t_burst_us"], rel=0.02), (n, h)


def test_burst_is_resolved_by_the_event_clock(bursts):
    """Breakpoints twice as dense move the burst's end by less than 0.1 ns and the margin by
    less than 5 %: the event clock resolves the end of the burst (a 1 us step missed it by
    0.4 us)."""
    d = bursts["extracted"]["typical"]
    f = bursts_fine
    print(f"burst {d['t_burst_us']:.5f} / {f['t_burst_us']:.5f} us, margin {d['margin_ns']:.3f} / {f['margin_ns']:.3f} ns")
    assert f["bursts"] == d["bursts"] == 1
    assert abs(f["t_burst_us"] - d["t_burst_us"]) < 1e-4
    assert f["margin_ns"] == pytest.approx(d["margin_ns"], rel=0.05)


def test_hold_power_is_the_same_from_both_histories(droop):
    for name, d in droop.items():
        p = {h: hd["p_hold_nw"] for h, hd in d["histories"].items()}
        print(f"{name}: hold power {p} nW")
        lo, hi = min(p.values()), max(p.values())
        assert lo > 0
        assert (hi - lo) / hi <= dll_droop.HOLD_POWER_TOL, f"{name}: {p}"
        assert d["p_hold_nw"] == hi


def test_average_power_in_the_stated_duty_cycle(droop):
    for name, d in droop.items():
        print(f"{name}: P_cal {d['p_cal_uw']:.0f} uW for {d['hold']['t_burst_us']:.2f} us, "
              f"P_hold {d['p_hold_nw']:.1f} nW, average {d['p_avg_uw']:.3f} uW "
              f"(one burst per {dll_droop.T_REPEAT * 1e3:g} ms)")
        assert 0 < d["p_hold_nw"] < d["p_cal_uw"] * 1e3
        assert d["p_avg_uw"] < 20.0     # microwatt level, as the specification asks of the calibrate/hold scheme


# ---------------------------------------------------------------------------
# Post-processing on made-up waveforms (no simulation)
# ---------------------------------------------------------------------------
def _burst_waves(t_done, t_tend_fall, second_burst=False, vdd=1.2):
    """Logic waveforms of one burst: run high from 6 ns to just before done rises, done low from
    the calibrate edge (5 ns) to t_done, tend high from 1 ns before done to t_tend_fall; with
    second_burst, run sets again 2 ns after done and stays high 1.2 us."""
    t = np.linspace(0, 4e-6, 400001)
    run = ((t > 6e-9) & (t < t_done - 0.3e-9)) | (second_burst & (t > t_done + 2e-9) & (t < t_done + 1.2e-6))
    done = ~((t > 5e-9) & (t < t_done))
    tend = (t > t_done - 1e-9) & (t < t_tend_fall)
    return t, run * vdd, done * vdd, tend * vdd


def test_burst_analysis_counts_bursts_and_signs_the_margin():
    vdd = 1.2
    t, run, done, tend = _burst_waves(2.0e-6, 2.0e-6 + 1.0e-9)
    d = dll_burst.analyse_burst(t, run, done, tend, vdd)
    assert d["bursts"] == 1
    assert d["t_burst_us"] == pytest.approx(2.0 - D.T_CAL * 1e6, abs=1e-4)
    assert d["margin_ns"] == pytest.approx(1.0, abs=0.02)
    # tend released before done rose: a negative margin, below the least accepted
    t, run, done, tend = _burst_waves(2.0e-6, 2.0e-6 - 0.5e-9)
    d = dll_burst.analyse_burst(t, run, done, tend, vdd)
    assert d["margin_ns"] == pytest.approx(-0.5, abs=0.02) and d["margin_ns"] < dll_burst.MARGIN_MIN * 1e9
    t, run, done, tend = _burst_waves(2.0e-6, 2.0e-6 + 1.0e-9, second_burst=True)
    assert dll_burst.analyse_burst(t, run, done, tend, vdd)["bursts"] == 2


def test_launches_are_told_from_the_start_glitch():
    """A launch is lin high for three quarters of the reference's high phase or more; the
    ~0.3 ns pulse as run rises and the 1.01 ns part of a high phase seen at slow-cold are
    counted apart; a pulse just past the bound is a launch, just short of it not."""
    vdd = 1.2
    t = np.linspace(0, 76e-9, 76001)
    q = D.LAUNCH_MIN
    assert 1.01e-9 < q < 2.0e-9
    pulses = [(6.3e-9, 0.3e-9), (13.3e-9, 2.0e-9), (29.3e-9, q * 1.01), (45.3e-9, q * 0.99), (61.3e-9, 1.01e-9)]
    lin = np.zeros_like(t)
    for t0, width in pulses:
        lin[(t >= t0) & (t < t0 + width)] = vdd
    launch, short = D.launches(t, lin, vdd)
    assert short == 3
    assert np.allclose(launch, [13.3e-9, 29.3e-9], atol=2e-12)


def test_least_margin_and_worst_history_pick_the_right_end():
    """Unequal inputs in both orders: the least margin is the smaller, the droop and the hold
    power judged are the larger."""
    for a, b in ((0.4, 1.3), (1.3, 0.4)):
        data = {"x": {"margin_ns": a}, "y": {"margin_ns": b}}
        assert dll_burst.least_margin(data) == (("x", a) if a < b else ("y", b))
        hist = {"below": {"droop_lsb": a, "p_hold_nw": b}, "above": {"droop_lsb": b, "p_hold_nw": a}}
        assert dll_droop.worst_history(hist, "droop_lsb")[1] == max(a, b)
        assert dll_droop.worst_history(hist, "p_hold_nw")[1] == max(a, b)


def test_droop_adds_the_terms_by_magnitude():
    """A step down and a drift up do not cancel; the slope's sign does not matter; one term
    just past the limit's worth fails the row while the others are zero."""
    kick = {"kick_uv_per_event": 0.0}
    slope = 10e-12 / 1e-3                         # 10 ps/mV
    hold = {"step_mv": -1.0, "drift_mv": +1.0, "excursion_mv": 1.0}
    d = dll_droop.droop_lsb(hold, kick, slope)
    assert d["droop_lsb"] == pytest.approx(2 * 10e-12 / D.LSB)
    assert dll_droop.droop_lsb(hold, kick, -slope)["droop_lsb"] == pytest.approx(d["droop_lsb"])
    limit = spec.load()["hold_droop"].project.value
    dv_at_limit = limit * D.LSB / slope            # V of excursion worth the limit
    for term in ("step", "drift", "kick"):
        for f in (1 - 1e-3, 1 + 1e-3):
            dv = f * dv_at_limit
            h = {"step_mv": 0.0, "drift_mv": 0.0, "excursion_mv": 0.0}
            k = {"kick_uv_per_event": 0.0}
            if term == "step":
                h["step_mv"] = -dv * 1e3
            elif term == "drift":
                h["drift_mv"] = -dv * 1e3
                h["excursion_mv"] = dv * 1e3
            else:
                k["kick_uv_per_event"] = -dv * 1e6 / (dll_droop.RATE_TDC * dll_droop.T_HOLD)
            x = dll_droop.droop_lsb(h, k, slope)["droop_lsb"]
            passed = spec.Figure("hold_droop", "typical", x).judged()["passed"]
            assert passed == (f < 1), (term, f, x)


def test_hold_excursion_is_the_largest_over_the_hold():
    """A drift that goes out and comes back: the excursion is its peak, not its end value."""
    vdd = 1.2
    t = np.linspace(0, 1.2e-3, 120001)
    t_done = 2.0e-6
    run = np.where((t > 6e-9) & (t < t_done - 0.3e-9), vdd, 0.0)
    done = np.where((t > 5e-9) & (t < t_done), 0.0, vdd)
    tend = np.where((t > t_done - 1e-9) & (t < t_done + 1e-9), vdd, 0.0)
    bump = 2e-3 * np.sin(np.pi * np.clip((t - t_done - 100e-9) / (dll_droop.T_HOLD * 0.9), 0, 1))
    w = {"time": t, "vctrl": 0.6 + bump, "xdll.run": run, "done": done, "xdll.xseq.tend": tend,
         "i(vqline)": np.full_like(t, 1e-9), "i(vqdll)": np.full_like(t, 2e-9)}
    h = dll_droop.analyse_hold(w, vdd)
    assert h["bursts"] == 1
    assert h["excursion_mv"] == pytest.approx(2.0, rel=0.01)
    assert abs(h["drift_mv"]) < 0.5
    assert h["p_hold_line_nw"] == pytest.approx(1.2, rel=1e-3) and h["p_hold_dll_nw"] == pytest.approx(2.4, rel=1e-3)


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


def test_offset_bench_finds_the_decision_flip_in_either_order():
    """benches.dll_offset.decision_boundary: the midpoint between the last "up" and the first
    "dn" point (not weighed by the charges, which differ tenfold with the medium step), and
    half the spacing; the same answer whatever the points' order; none without a flip, and a
    "dn" below an "up" (a detector of the wrong sense) is no flip."""
    from egret_taps.benches import dll_offset
    pts = [dict(err_total_ps=-40.0, skew_ps=-30.0, charge_fc=260.0),
           dict(err_total_ps=-10.0, skew_ps=0.0, charge_fc=250.0),
           dict(err_total_ps=10.0, skew_ps=20.0, charge_fc=-18.0),
           dict(err_total_ps=40.0, skew_ps=50.0, charge_fc=-18.0)]
    for order in (pts, pts[::-1]):
        b = dll_offset.decision_boundary(order)
        assert b["err_total_ps"] == pytest.approx(0.0) and b["err_total_ps_res"] == pytest.approx(10.0)
        assert b["skew_ps"] == pytest.approx(10.0) and b["skew_ps_res"] == pytest.approx(10.0)
    assert dll_offset.decision_boundary(pts[:2]) is None
    flipped = [dict(p, charge_fc=-p["charge_fc"]) for p in pts]
    assert dll_offset.decision_boundary(flipped) is None


# ---------------------------------------------------------------------------
# The design note's tables: written from the record, the record from this run
# ---------------------------------------------------------------------------
def test_dll_note_tables_are_the_record():
    """docs/dll.md's generated sections are what egret_taps.views.dll_note writes from the
    committed record docs/dll_runs.json."""
    import json
    from egret_taps import docsec
    from egret_taps.views import dll_note
    rec = json.loads(dll_note.RECORD.read_text())
    for name, fn in dll_note.SECTIONS.items():
        assert docsec.section(dll_note.NOTE, name) == fn(rec), \
            f"docs/dll.md section {name} differs from the record: python -m egret_taps.views.dll_note"


def test_dll_record_is_this_run(lock_runs, droop, bursts):
    """The committed record (and so the note's tables) holds this run's figures: lock time
    within one comparison, errors within 2 ps, droop, margin, burst and power within 5 %."""
    import json
    from egret_taps.views import dll_note
    data, fault = lock_runs
    rec = json.loads(dll_note.RECORD.read_text())
    how = "stale: pytest tests/test_dll.py, then python -m egret_taps.views.dll_note --record"
    assert set(rec["lock"]) == set(data) and set(rec["droop"]) == set(droop), how
    for n, d in data.items():
        r = rec["lock"][n]
        assert r["locked"] == d["locked"], (n, how)
        if d["locked"]:
            assert abs(r["t_lock_us"] - d["t_lock_us"]) <= D.T_CMP * 1e6 * 1.01, (n, how)
            assert abs(r["static_err_ps"] - d["static_err_ps"]) <= 2.0, (n, how)
    assert rec["fault_cp_reversed"]["in_window"] == fault["in_window"] == 0, how
    for n, d in droop.items():
        r = rec["droop"][n]
        assert r["droop_lsb"] == pytest.approx(d["droop_lsb"], rel=0.05, abs=0.005), (n, how)
        assert r["p_hold_nw"] == pytest.approx(d["p_hold_nw"], rel=0.05), (n, how)
    for st, dd in bursts.items():
        for n, d in dd.items():
            r = rec["burst"][st][n]
            assert r["bursts"] == d["bursts"], (st, n, how)
            assert r["t_burst_us"] == pytest.approx(d["t_burst_us"], rel=0.05), (st, n, how)
            assert r["margin_ns"] == pytest.approx(d["margin_ns"], rel=0.05), (st, n, how)
