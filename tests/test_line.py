"""16-tap line, tap multiplexer and its control-bit driver (issue 4).

Runs (short form, typical + slow-cold + fast-hot): the lock loop and tap delays, the glitch check
while the code switches, leakage at the corners its rows name; the 30-seed Monte Carlo DNL/INL at
each corner of the short set; the planted sequencing fault. Every figure is printed beside its
limit (pytest -rA) and recorded for tests/test_unmet.py.
"""
from __future__ import annotations

import re
import time

import faults
import numpy as np
import pytest

from egret_taps import crosscheck, devcurrents, line, pdk, schgen, spec, spice
from egret_taps.benches import _line as L
from egret_taps.benches import line_dnl_inl, line_glitch, line_leakage, line_taps
from egret_taps.views import code_density

SHORT = pdk.pvt_set("short")


@pytest.fixture(scope="module")
def rows():
    return spec.load()


@pytest.fixture(scope="module")
def taps():
    t0 = time.time()
    data = line_taps.run(SHORT, group="test_line_taps")
    print(f"\n== line_taps (lock loop + tap delays), {time.time() - t0:.0f} s\n" + line_taps.summary_table(data))
    return data


# ---------------------------------------------------------------------------
# Sources and netlists (no simulation)
# ---------------------------------------------------------------------------
def test_committed_schematics_are_the_generated_ones():
    for fname, text in schgen.render().items():
        path = schgen.SCH_DIR / fname
        assert path.exists(), f"{fname} missing: run python -m egret_taps.schgen"
        assert path.read_text() == text, f"{fname} differs from egret_taps.schgen: regenerate"


def test_pins_of_line_mux_driver():
    assert line.pins(line.line_subckt(), line.LINE) == (["in", "vctrl"] + [f"tap{k}" for k in range(17)]
                                                        + ["vdd", "vss"])
    mux = line.pins(line.tapmux_subckt(), line.MUX)
    assert mux == ([f"tap{k}" for k in range(17)] + [f"s{i}" for i in range(16)]
                   + [f"t{j}" for j in range(1, 17)] + ["out", "clksw", "vdd", "vss"])
    drv = line.pins(line.tapdrv_subckt(), line.DRV)
    assert drv == ["b0", "b1", "b2", "b3", "clk"] + mux[17:49] + ["vdd", "vss"]


def test_design_blocks_hold_only_lv_mos_and_own_cells():
    text = line.merge(line.line_subckt(), line.tapmux_subckt(), line.tapdrv_subckt())
    own = set(line.blocks(text))
    for name, block in line.blocks(text).items():
        for ln in block.splitlines()[1:]:
            tok = ln.split()
            if not tok or tok[0].startswith(("*", ".", "+")):
                continue
            model = [t for t in tok[1:] if "=" not in t][-1].lower()
            assert tok[0][0].upper() == "X", f"{name}: non-subcircuit element {ln!r}"
            assert model in ("sg13_lv_nmos", "sg13_lv_pmos") or model in own, f"{name}: {ln!r}"


def _gate_eval(block: str, inputs: dict) -> dict:
    """Evaluate the inverter / NAND2 / NOR2 instances of a subckt block as logic (fixed point)."""
    gates = []
    for ln in block.splitlines():
        tok = ln.split()
        if tok and tok[-1] in ("egret_tm_inv", "egret_tm_nand2", "egret_tm_nor2"):
            gates.append((tok[-1], tok[1:-3]))
    v = dict(inputs, vss=0, vdd=1)
    for _ in range(len(gates) + 1):
        changed = False
        for kind, pins in gates:
            ins, out = pins[:-1], pins[-1]
            if any(i not in v for i in ins):
                continue
            x = [v[i] for i in ins]
            y = {"egret_tm_inv": lambda: 1 - x[0], "egret_tm_nand2": lambda: 1 - (x[0] & x[1]),
                 "egret_tm_nor2": lambda: 1 - (x[0] | x[1])}[kind]()
            if v.get(out) != y:
                v[out], changed = y, True
        if not changed:
            break
    return v


def test_driver_decoder_is_thermometer_and_post_turn_is_one_hot():
    """The driver's gates, read from its netlist: D_i = (c <= i) into FF_i, and with Q = D the
    T bits mark exactly cell c+1 post-turn (Table I of the reference: pass 0/1, turn 1/1, post 1/0)."""
    block = line.blocks(line.tapdrv_subckt())[line.DRV]
    ff = {}                                   # i -> (d, q, qb) nets of flip-flop i
    for ln in block.splitlines():
        m = re.match(r"^XFF(\d+)\s+(\S+)\s+\S+\s+(\S+)\s+(\S+)", ln)
        if m:
            ff[int(m.group(1))] = m.group(2, 3, 4)
    assert sorted(ff) == list(range(15))
    for c in range(16):
        bits = {f"b{k}": (c >> k) & 1 for k in range(4)}
        v = _gate_eval(block, bits)
        d = [v[ff[i][0]] for i in range(15)]
        assert d == [int(c <= i) for i in range(15)], f"code {c}: thermometer {d}"
        # flip-flops transparent for the check: q = d, qb = not d
        v2 = _gate_eval(block, {**bits, **{ff[i][1]: d[i] for i in range(15)},
                                **{ff[i][2]: 1 - d[i] for i in range(15)}})
        a = [v2[f"a{j}"] for j in range(1, 17)]
        assert a == [int(j == c + 1) for j in range(1, 17)], f"code {c}: post-turn bits {a}"
        assert v2["s15"] == 1                 # cell 15 is never in pass


def t_early(netlist: str) -> str:
    """The planted sequencing fault tests/faults/t_early.diff on a copy of a netlist holding
    the driver: in the driver's block T_j = NAND(A_j, A_j) instead of NAND(A_j, A_j delayed),
    so a new post-turn cell is switched at once, before the old post-turn cell is back in turn
    and before the pass cells have turned (docs/line.md)."""
    return faults.patch_text(netlist, "t_early.diff")


def test_planted_fault_edit_touches_every_t_gate():
    good = line.blocks(line.tapdrv_subckt())[line.DRV]
    bad = line.blocks(t_early(line.tapdrv_subckt()))[line.DRV]
    diff = [(a, b) for a, b in zip(good.splitlines(), bad.splitlines()) if a != b]
    assert len(diff) == 16 and all(a.startswith("XT") and " ad" in a and " ad" not in b for a, b in diff)
    assert {a.split()[0] for a, _ in diff} == {f"XT{j}" for j in range(1, 17)}
    with pytest.raises(faults.FaultDoesNotApply, match="t_early.diff"):
        t_early(t_early(line.tapdrv_subckt()))


def test_dnl_inl_definition():
    t = np.arange(17) * 125.0
    t[5] += 25.0
    dnl, inl, lsb = L.dnl_inl(t)
    assert lsb == pytest.approx(125.0)
    assert dnl[4] == pytest.approx(0.2) and dnl[5] == pytest.approx(-0.2) and inl[4] == pytest.approx(0.2)
    assert np.abs(inl[-1]) < 1e-12            # end-point: INL_16 = 0 by definition


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------
# Every node of the line carries the next element and a tap buffer's input (~4.5 fF of gate at
# L 0.3: the element's design load, next element + 5 fF, with the stub), so the schematic
# line locks at all three corners (Vctrl 0.74 / 0.45 / 1.15 V; before the tap buffers the
# schematic line, with no wiring, stayed at 1.58 ns at fast-hot).
SCHEMATIC_LOCKS = ("typical", "slow_cold", "fast_hot")


def test_tap_delays_locked_line(taps):
    for name, d in taps.items():
        if name not in SCHEMATIC_LOCKS:
            assert not d["locked"] and d["vctrl_lock_v"] == pytest.approx(d["vdd"])
            assert d["total_ps"] > 1500.0, f"{name}: schematic line reaches only {d['total_ps']:.0f} ps"
            continue
        assert d["locked"] and abs(d["total_ps"] - 2000.0) < 1.0, f"{name}: line not locked ({d['total_ps']:.2f} ps)"
        assert d["lsb_ps"] == pytest.approx(125.0, abs=0.1)
        steps = np.array(d["rise_step_ps"])
        assert np.all(steps > 0.9 * d["lsb_ps"]) and np.all(steps < 1.1 * d["lsb_ps"]), f"{name}: {steps}"
        assert d["dnl_sys_max_lsb"] < 0.1 and d["inl_sys_max_lsb"] < 0.1
        assert 0.0 < d["vctrl_lock_v"] < d["vdd"]


_MC: dict = {}        # corner name -> the Monte Carlo of this session (its second methods reuse it)


def monte_carlo(corner, taps) -> dict:
    """The 30-seed Monte Carlo at the corner's lock voltage, run once per session."""
    if corner.name not in _MC:
        d = line_dnl_inl.run(corner, taps[corner.name]["vctrl_lock_v"], group=f"test_line_mc_{corner.name}")
        d["vdd"] = corner.vdd
        _MC[corner.name] = d
    return _MC[corner.name]


@pytest.mark.parametrize("corner", SHORT, ids=[c.name for c in SHORT])
def test_dnl_inl_monte_carlo(corner, taps, record):
    t0 = time.time()
    d = monte_carlo(corner, taps)
    L.write_json(f"test_line_dnl_inl_{corner.name}", d)
    line_dnl_inl.plot({corner.name: d}, L.OUT_DIR / f"test_line_dnl_inl_{corner.name}.png")
    figs = line_dnl_inl.to_figures({corner.name: d})
    print(f"\n== line_dnl_inl {corner.name}, {d['n']} seeds, {time.time() - t0:.0f} s: step sigma "
          f"{d['step_sigma_ps']:.2f} ps, DNL sigma {d['dnl_sigma_lsb']:.4f} LSB, INL sigma (worst tap) "
          f"{d['inl_sigma_max_lsb']:.4f} LSB, LSB' {d['lsb_mean_ps']:.2f} +- {d['lsb_sigma_ps']:.2f} ps")
    n = int(spec.load()["dnl_mc"].condition("samples"))
    assert d["n"] == n and len({s["seed"] for s in d["samples"]}) == n
    assert [s["seed"] for s in d["samples"]] == spice.mc_seeds(n)      # the fixed seeds
    assert d["step_sigma_ps"] > 0.1, "mismatch not applied: all samples alike"
    # the worst is the worst: no sample beyond it, one sample at it
    assert d["dnl_worst_lsb"] == max(max(abs(x) for x in s["dnl_lsb"]) for s in d["samples"])
    record(figs, f"line_dnl_inl ({corner.name}, {d['n']} seeds)")


@pytest.mark.parametrize("corner", SHORT, ids=[c.name for c in SHORT])
def test_dnl_inl_pelgrom_crosscheck(corner, taps):
    """Second method of dnl_mc / inl_mc (issue 17): the Monte Carlo's sigmas against the Pelgrom
    estimate (kit A_VT / sqrt(W L) of every element and tap-buffer device x its simulated step
    sensitivity, one deck of four transients at the same lock voltage)."""
    d = monte_carlo(corner, taps)
    t0 = time.time()
    sens = line_dnl_inl.sensitivities(corner, taps[corner.name]["vctrl_lock_v"], group=f"test_line_sens_{corner.name}")
    est, checks = line_dnl_inl.pelgrom_checks(corner.name, d, np.diff(taps[corner.name]["tap_rise_from_tap0_ps"]), sens)
    L.write_json(f"test_line_dnl_inl_pelgrom_{corner.name}", {"sensitivities": sens, "estimate": est})
    print(f"\n== dnl_inl Pelgrom {corner.name}: sensitivity decks {sens['seconds']:.0f} s (ngspice, summed over its decks), all {time.time() - t0:.0f} s; "
          f"one element's own step sigma {est['element_sigma_ps']:.2f} ps\n"
          + crosscheck.table(checks, f"DNL/INL sigmas, {corner.name}: Monte Carlo vs Pelgrom"))
    assert all(crosscheck.catches_factor_two(c) for c in checks)
    crosscheck.require(checks, f"dnl_inl Pelgrom {corner.name}")


@pytest.mark.parametrize("corner", SHORT, ids=[c.name for c in SHORT])
def test_dnl_inl_code_density_crosscheck(corner, taps):
    """Second method of dnl_mc / inl_mc (issue 17): every Monte Carlo sample's tap times as the
    behavioural Verilog model's tap delays, stops swept uniformly over tap0 .. tap16, DNL/INL from
    the model's code histogram against the bench's, per code and as the figures."""
    d = monte_carlo(corner, taps)
    t0 = time.time()
    dens = code_density.run_samples(d["samples"], out_dir=code_density.OUT / f"test_{corner.name}")
    shown, rest = code_density.checks(corner.name, d, dens)
    print(f"\n== dnl_inl code density {corner.name}: {len(dens)} samples x {dens[0]['hits']} hits "
          f"({dens[0]['hits_per_code']:g} per code), {time.time() - t0:.0f} s\n"
          + crosscheck.table(shown, f"DNL/INL, {corner.name}: Monte Carlo vs Verilog code density "
                                    "(figures; code widths of the worst-DNL sample, transitions of the worst-INL sample)")
          + f"\n{len(rest)} more per-code checks of the other samples: {len(crosscheck.failures(rest))} disagree")
    assert all(crosscheck.catches_factor_two(c) for c in shown + rest)
    crosscheck.require(shown + rest, f"dnl_inl code density {corner.name}")


def test_glitch_free_code_switching(taps):
    t0 = time.time()
    data = line_glitch.run(SHORT, taps, quick=True, group="test_line_glitch")
    L.write_json("test_line_glitch_short", data)
    print(f"\n== line_glitch (short form), {time.time() - t0:.0f} s\n" + line_glitch.summary_table(data))
    for name, d in data.items():
        assert d["glitch_free"], f"{name}: {d['problems']}"
        assert d["n_changes"] >= 4
        assert d["min_pulse_ps"] >= line_glitch.MIN_PULSE * 1e12
        for key, w in d["worst"].items():
            assert w["value"] > 0, f"{name}: {key} = {w['value']:.0f} ps at {w['change']}"
        fit = d["mux_delay_fit_ps"]
        assert fit is not None and fit[1] > 0


def test_planted_fault_post_turn_before_turn_is_caught(taps):
    """Planted fault: the driver switches the new post-turn cell at once (T_j = NAND(A_j, A_j)), before the
    old post-turn cell is back in turn and before the pass cells have turned. The glitch check must
    see it: this test fails if the faulty driver passes."""
    data = line_glitch.run([pdk.TYPICAL], taps, edit=t_early, label="t_early", codes=[0, 15, 0],
                           group="test_line_fault")
    print("\n== planted fault t_early (typical, 0 -> 15 -> 0)\n" + line_glitch.summary_table(data))
    d = data["typical"]
    assert not d["glitch_free"], "planted sequencing fault NOT caught by the glitch check"
    assert d["worst"]["m_order2_ps"]["value"] < 0       # and the measured order is indeed broken
    assert_caught_for_its_own_reason(d)


GLITCH_KINDS = (r"\d+ rising output edges in \d+ input cycles", r"runt pulse: ", r"pulse of \d+ ps at ")


def assert_caught_for_its_own_reason(d: dict) -> None:
    """What t_early breaks, and only that: at every code change the new post-turn cell's T
    falls before the last pass cell's S has turned (m_order2 < 0, the order the fault removes),
    while the other three orders hold (m_order1, m_open, m_close > 0); every problem the check
    reports is an output glitch (an extra edge, a runt or a narrow pulse), not a wrong
    selection or a missing control edge; and each narrow pulse starts between the early T edge
    of a change and the end of the half cycle after its clksw edge, the window the check reads
    that change's control edges in (line_glitch.analyse): the glitch is that change's."""
    parts = d["parts"]
    changes = [c for p in parts for c in p["changes"]]
    assert changes and len(changes) == d["n_changes"]
    for c in changes:
        where = f"{c['from']}->{c['to']}"
        assert c["m_order2_ps"] < 0, f"{where}: new post-turn after the pass cells ({c['m_order2_ps']:.0f} ps)"
        for k in ("m_order1_ps", "m_open_ps", "m_close_ps"):
            assert c[k] > 0, f"{where}: {k} = {c[k]:.0f} ps: the fault broke another order too"
    problems = [x for p in parts for x in p["problems"]]
    assert problems
    for x in problems:
        assert any(re.match(k, x) for k in GLITCH_KINDS), f"not an output glitch: {x}"
    tper = parts[0]["tper_ns"]
    pulses = [float(m.group(1)) for x in problems for m in [re.match(r"pulse of \d+ ps at ([\d.]+) ns", x)] if m]
    assert pulses, f"no narrow pulse named: {problems}"
    for t in pulses:
        assert any(c["t_T_HL_ns"] <= t <= c["clk_ns"] + tper / 2 for c in changes), \
            (t, [(c["from"], c["to"], c["t_T_HL_ns"], c["clk_ns"]) for c in changes])


def test_leakage_line_with_mux(record):
    corners = [c for c in SHORT if line_leakage.row_of(c)]
    assert [c.name for c in corners] == ["typical", "fast_hot"]          # the rows' CI corners
    data = line_leakage.run(corners, group="test_line_leakage")
    L.write_json("test_line_leakage", data)
    figs = [spec.Figure(line_leakage.row_of(c), c.name, data[c.name]["line_mux_worst_na"], vdd=c.vdd)
            for c in corners]
    print("\n== line_leakage (line + mux; driver beside: "
          + ", ".join(f"{c.name} {data[c.name]['drv_worst_na']:.3g} nA" for c in corners) + ")")
    record(figs, "line_leakage")
    for c in corners:
        pts = data[c.name]["points"] + data[c.name]["points_beside"]
        assert {p["code"] for p in pts} == set(line_leakage.MUX_CODES)
        lows = [p for p in pts if p["input"] == "low"]
        highs = [p for p in pts if p["input"] == "high"]
        # the multiplexer passes the selected tap: at code 0 tap0, at code 15 tap15, both = the input
        assert all(p["out_v"] < 0.1 * c.vdd for p in lows) and all(p["out_v"] > 0.9 * c.vdd for p in highs)
        # the figure is line + multiplexer, worst over input state and the control range at code 0
        assert data[c.name]["line_mux_worst_na"] == max(abs(p["line_mux_na"]) for p in data[c.name]["points"])
        assert {p["code"] for p in data[c.name]["points"]} == set(line_leakage.FIGURE_CODES)
    # second method (issue 17): the same operating points' device terminal currents on each supply
    checks = [x for c in corners
              for x in devcurrents.line_checks(data[c.name], line_leakage.row_of(c), "schematic",
                                               line_leakage.FIGURE_CODES)]
    print("\n" + crosscheck.table(checks, "line leakage: ammeters against the sum of device currents"))
    for c in corners:
        d = data[c.name]
        print(f"{c.name}: ngspice {sum(d['seconds'].values()):.1f} s for {len(d['seconds'])} decks "
              f"({', '.join(f'{k} {v:.1f} s' for k, v in d['seconds'].items())}); device terms per point: "
              f"{d['device_sum'][0]['terminals']}; driver {d['device_sum_driver'][0]['terminals']}")
    crosscheck.require(checks, "line leakage")
    # every check whose relative term decides can tell a factor of 2 (all of these do: the
    # smallest current here is 2.7 nA, the absolute allowance 1e-4 nA)
    assert all(crosscheck.catches_factor_two(x) for x in checks)
    assert len(checks) == len(corners) * (1 + 2 + 1 + 2 * 2 * len(line_leakage.MUX_CODES) * line_leakage.N_VCTRL
                                          + len(line_leakage.CODES))
