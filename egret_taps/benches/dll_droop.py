"""DLL hold: droop of the line delay over 1 ms (spec row hold_droop), the burst, and the
average power of line + DLL over one calibrate/hold cycle.

Bench: xschem/egret_dll_tb.sch (egret_taps.benches._dll), the extracted line, around the
lock voltage the lock bench found at the same corner. Three kinds of deck:

  hold   two histories: the hold node starts DV_HIST below the lock voltage (`below`) or
         above it (`above`), the calibrate pulse at 5 ns starts the burst, and the reference
         runs for N_HIST comparisons, so the loop's last decisions (up from below, down from
         above, the medium pump's gear latch) are those of a lock reached from that side;
         then the reference stops, the burst timer runs out, `done` rises, the hold switch
         opens and the keeper takes the pump node; then 1 ms of hold with the line idle.
         The event clock bounds the step over the burst window (benches.dll_burst: a 1 us
         step there jumped over the end of the burst). Gives the bursts per calibrate, the
         burst length, the end-of-burst margin, the step at the switch opening (charge
         injection and the keeper taking over), the drift over 1 ms (every leak on the held
         node: switch sub-threshold and junction, the control pFETs' gate current, the cap)
         and its largest excursion, and the power in hold.
  kick   hold state, the line working as the TDC (start pulses every T_KICK into the line
         through the DLL's start path): the net change of vctrl per start event, measured
         at the same phase of N_KICK successive events (linear fit).
  slope  hold state, one start pulse each at v_lock +- DV_SLOPE: the tuning slope of the
         total (16-element) delay, d(t16 - t0)/dVctrl, which converts volts to LSB.

Droop (LSB), per history: the largest excursion of the 16-element delay over the hold, the
three terms added by magnitude (a step down and a drift up do not cancel):

    droop = |slope| * (|step| + max over the hold |v(t) - v(after the step)| + |kick/event| * RATE_TDC * 1 ms) / LSB

and the row's figure is the larger of the two histories. RATE_TDC is the start-event rate
the tile is specified for in hold (stated below).

Power: P_avg = (P_cal t_burst + P_hold (T_REPEAT - t_burst)) / T_REPEAT with P_cal from the
lock bench (line + DLL while locked and comparing), P_hold the supply power in hold (the
larger of the two histories; the test holds them equal within HOLD_POWER_TOL).
"""
from __future__ import annotations

import math
from pathlib import Path
from typing import Sequence

import numpy as np

from .. import pdk, spec, spice
from . import _dll as D
from . import dll_burst as B
from . import dll_lock

T_HOLD = spec.load()["hold_droop"].condition("hold")   # s, the row's hold interval (1 ms)
T_REPEAT = T_HOLD        # s, one calibrate burst per hold interval, for the power figure
RATE_TDC = 1e6           # start events per second in hold: one TDC measurement per us (IR-UWB pulse rate)
T_KICK = 16e-9           # s, start-pulse period of the kick deck
N_KICK = 7           # start events: a fit over the 6 after the first (the kick is ~1 % of the droop)
DV_SLOPE = 10e-3         # V
SETTLE = 50e-9           # s after `done` before the step is read
HISTORIES = {"below": -1, "above": +1}
DV_HIST = 5e-3           # V, the hold node's start off the lock voltage (~50 ps of 16-element delay
                         # at 10 ps/mV: outside the +-31 ps window, a few fine steps away)
N_HIST = 1               # comparisons before the reference stops (one decision: up from below, down from above)
HOLD_POWER_TOL = 0.10    # the two histories' hold power agree within 10 % (a second burst or a
                         # latch left in the wrong state is a factor of 10 or more)
TMAX_HOLD = "1u"         # maximum step of the hold deck after the burst window (1000 steps over
                         # the static hold); over the window the event clock bounds it


def _hold_ic(corner: pdk.Corner, v: float) -> dict:
    return {"vctrl": v, "xdll.vcp": v, **D.idle_ic(corner.vdd)}


def hold_deck(corner: pdk.Corner, v_lock: float, name: str, stage: str = "extracted",
              history: str = "below") -> spice.Deck:
    t_end = B.T_WINDOW + T_HOLD     # the burst ends inside the window (checked), then 1 ms of hold
    nets = B.NETS
    control = (f"tran 100p {t_end:.6g} 0 {TMAX_HOLD}\n"
               f"wrdata hold.txt v(vctrl) v(xdll.vcp) v({nets['done']}) v({nets['run']}) v({nets['tend']}) "
               f"v(lin) v(xdll.pls_b) i(vqline) i(vqdll)\n"
               f"echo RESULT done 1\n")
    v0 = v_lock + HISTORIES[history] * DV_HIST
    # the reference: its pulse j rises at tref0 + 4 ns j. The counter starts on the first
    # falling edge after run rises: at 7 ns (typical, fast-hot: comparison k launches on pulse
    # 4k - 1 and pumps on pulse 4k) or, with run rising later, at 11 ns (slow-cold: launch on
    # 4k, pump on 4k + 1). 4 N_HIST + 2 pulses hold N_HIST whole comparisons either way, and
    # no launch of another (tests/test_dll.py counts launches and pump pulses)
    nref = 4 * N_HIST + 2
    return D.deck(corner, name, control, params={"nref": nref, **B.event_clock(B.T_WINDOW)},
                  ic=_hold_ic(corner, v0), stage=stage, options=B.OPTIONS)


def kick_deck(corner: pdk.Corner, v_lock: float, name: str, stage: str = "extracted") -> spice.Deck:
    t_end = 5e-9 + (N_KICK + 0.5) * T_KICK
    control = (f"tran {D.TMAX} {t_end:.6g}\n"
               f"wrdata kick.txt v(vctrl) v(start) v(tap0) v(tap16) v(xdll.run)\n"
               f"echo RESULT done 1\n")
    ic = {"vctrl": v_lock, "xdll.vcp": corner.vdd / 2, **D.idle_ic(corner.vdd)}
    return D.deck(corner, name, control, params={"tref0": D.NEVER, "tcal": D.NEVER, "tst0": 5e-9,
                                                 "tstper": T_KICK}, ic=ic, stage=stage)


def slope_deck(corner: pdk.Corner, v: float, name: str, stage: str = "extracted", text: str | None = None,
               t_start: float = 1e-9, tmax: str = D.TMAX, options: str = D.OPTIONS,
               t_stop: float = 12e-9) -> spice.Deck:
    """One start pulse at t_start into the held line at vctrl = v: the 16-element delay
    t16 - t0 of its rising edge (RESULT total)."""
    half = corner.vdd / 2
    control = (f"tran {tmax} {t_stop:.6g}\n"
               f"meas tran t0 when v(tap0)={half:g} rise=1\n"
               f"meas tran t16 when v(tap16)={half:g} rise=1\n"
               f"let total = t16 - t0\n"
               f"echo RESULT total $&total\n")
    ic = {"vctrl": v, "xdll.vcp": corner.vdd / 2, **D.idle_ic(corner.vdd)}
    return D.deck(corner, name, control, params={"tref0": D.NEVER, "tcal": D.NEVER, "tst0": t_start,
                                                 "tstper": 1.0}, ic=ic, stage=stage, expect=("total",),
                  text=text, options=options)


# The second method's decks (egret_taps.droop_direct): the slope deck at five points (voltage, launch),
# finer than the slope decks (at typical, five launch times put t16 - t0 within 0.08 ps with a
# 10 ps step and reltol 1e-4, within 1.2 ps with the 100 ps step), 5 ns long (the edge starts at
# 1 ns, tap0 follows by 0.4-0.6 ns, the line adds 2.0 ns in lock and no point is more than 15 mV
# (0.2 ns) off it: tap16 by 3.7 ns at every corner of the short set)
DIRECT_TMAX = "10p"
DIRECT_OPTIONS = ".options reltol=1e-4 trtol=1 rshunt=1e12"
DIRECT_STOP = 5e-9


def direct_decks(corner: pdk.Corner, points: dict, stage: str = "extracted") -> list[spice.Deck]:
    """The direct droop decks of one corner: `points` {name: (vctrl, launch delay)} from
    droop_direct.plan."""
    return [slope_deck(corner, v, f"{corner.name}_direct_{k}", stage, t_start=1e-9 + shift, tmax=DIRECT_TMAX,
                       options=DIRECT_OPTIONS, t_stop=DIRECT_STOP) for k, (v, shift) in points.items()]


def direct_run(corners: Sequence[pdk.Corner], droop: dict, lock: dict, stage: str = "extracted",
               group: str = "dll_droop_direct") -> dict:
    """The second method's decks for each corner's droop (run()'s data) around the lock bench's
    v_lock: per corner its plan, the decks' t16 - t0 (s) and their CPU time."""
    from .. import droop_direct as DX
    plans = {c.name: DX.plan(droop[c.name], lock[c.name]["vctrl_lock_v"], RATE_TDC) for c in corners}
    decks = [dk for c in corners for dk in direct_decks(c, plans[c.name]["points"], stage)]
    res = iter(spice.run_decks(decks, group))
    out = {"_rate_tdc": RATE_TDC}
    for c in corners:
        rs = [next(res) for _ in plans[c.name]["points"]]
        out[c.name] = {"plan": plans[c.name], "totals_s": {k: r["total"] for k, r in zip(plans[c.name]["points"], rs)},
                       "cpu_s": sum(r.seconds for r in rs)}
    return out


# ---------------------------------------------------------------------------
# Post-processing (pure)
# ---------------------------------------------------------------------------
def analyse_hold(w: dict, vdd: float) -> dict:
    t = w["time"]
    nets = B.NETS
    burst = B.analyse_burst(t, w[nets["run"]], w[nets["done"]], w[nets["tend"]], vdd)
    out = {"bursts": burst["bursts"], "t_burst_us": burst["t_burst_us"], "margin_ns": burst["margin_ns"]}
    if "lin" in w:        # the history's comparisons: launches into the line, pump pulses (pls_b low)
        launch, glitches = D.launches(t, w["lin"], vdd)
        out["launches"] = int(len(launch))
        out["start_glitches"] = glitches
        out["pump_pulses"] = int(len(D.falling(t, w["xdll.pls_b"], vdd / 2)))
    if not math.isfinite(burst["t_burst_us"]):
        return out
    td = burst["t_done_s"]
    v_before = float(np.interp(td - 5e-9, t, w["vctrl"]))
    v_after = float(np.interp(td + SETTLE, t, w["vctrl"]))
    t_end = td + SETTLE + T_HOLD
    if t[-1] < t_end - 1e-9:
        raise spice.SimulationError(f"hold run ends at {t[-1]:.4g} s, before {t_end:.4g} s")
    v_end = float(np.interp(t_end, t, w["vctrl"]))
    sel = (t >= td + SETTLE) & (t <= t_end)
    excursion = float(np.max(np.abs(w["vctrl"][sel] - v_after)))
    i_line = np.trapezoid(w["i(vqline)"][sel], t[sel]) / (t_end - td - SETTLE)
    i_dll = np.trapezoid(w["i(vqdll)"][sel], t[sel]) / (t_end - td - SETTLE)
    out.update(v_lock=v_before, step_mv=(v_after - v_before) * 1e3, drift_mv=(v_end - v_after) * 1e3,
               excursion_mv=max(excursion, abs(v_end - v_after)) * 1e3,
               p_hold_line_nw=vdd * i_line * 1e9, p_hold_dll_nw=vdd * i_dll * 1e9)
    return out


def analyse_kick(w: dict, vdd: float) -> dict:
    """Net vctrl change per start event: vctrl sampled just before each start edge (the same
    phase of every event), least-squares slope over the events after the first."""
    t = w["time"]
    starts = D.rising(t, w["start"], vdd / 2)
    if len(starts) < 4:
        raise spice.SimulationError(f"kick deck: {len(starts)} start edges")
    v = np.array([np.interp(s - 0.2e-9, t, w["vctrl"]) for s in starts])
    n = np.arange(len(v))
    slope = np.polyfit(n[1:], v[1:], 1)[0]
    t16 = D.rising(t, w["tap16"], vdd / 2)
    # no calibrate pulse in this deck: no burst (the run latch never sets)
    bursts = int(len(D.rising(t, w["xdll.run"], vdd / 2)))
    return {"kick_uv_per_event": float(slope * 1e6), "events": int(len(v)), "tap16_edges": int(len(t16)),
            "bursts": bursts, "v_samples": v.tolist()}


def droop_lsb(hold: dict, kick: dict, slope_s_per_v: float) -> dict:
    """One history's droop: the three terms' magnitudes added (volts to 16-element delay by
    the tuning slope's magnitude), in LSB, with each term."""
    kick_v = kick["kick_uv_per_event"] * 1e-6 * RATE_TDC * T_HOLD
    terms = {"step": abs(hold["step_mv"]) * 1e-3, "drift": abs(hold["excursion_mv"]) * 1e-3, "kick": abs(kick_v)}
    return {"kick_mv_1ms": kick_v * 1e3, "dv_total_mv": sum(terms.values()) * 1e3,
            "slope_ps_per_mv": slope_s_per_v * 1e12 / 1e3,
            "droop_lsb": abs(slope_s_per_v) * sum(terms.values()) / D.LSB,
            "droop_parts_lsb": {k: abs(slope_s_per_v) * x / D.LSB for k, x in terms.items()}}


def worst_history(per_history: dict, key: str) -> tuple[str, float]:
    """(history, value) of the largest `key` over the histories (droop, hold power)."""
    name = max(per_history, key=lambda h: per_history[h][key])
    return name, per_history[name][key]


def average_power(p_cal_uw: float, p_hold_nw: float, t_burst_us: float) -> float:
    """uW over one cycle of T_REPEAT."""
    tb = t_burst_us * 1e-6
    return (p_cal_uw * 1e-6 * tb + p_hold_nw * 1e-9 * (T_REPEAT - tb)) / T_REPEAT * 1e6


def run(corners: Sequence[pdk.Corner], lock: dict, stage: str = "extracted", group: str = "dll_droop") -> dict:
    """`lock`: the lock bench's data per corner name (v_lock, calibration power)."""
    decks = []
    for c in corners:
        v = lock[c.name]["vctrl_lock_v"]
        decks += [hold_deck(c, v, f"{c.name}_hold_{h}", stage, h) for h in HISTORIES]
        decks += [kick_deck(c, v, f"{c.name}_kick", stage),
                  slope_deck(c, v - DV_SLOPE, f"{c.name}_slope_lo", stage),
                  slope_deck(c, v + DV_SLOPE, f"{c.name}_slope_hi", stage)]
    return assemble(corners, lock, spice.run_decks(decks, group), stage)


def assemble(corners: Sequence[pdk.Corner], lock: dict, res: list, stage: str = "extracted") -> dict:
    """Per corner, from its decks' results in run()'s order (the holds, kick, slope lo / hi):
    each history's hold and droop, the row's figure (the larger history) and the power."""
    n = len(HISTORIES) + 3
    out = {}
    for i, c in enumerate(corners):
        r = res[n * i: n * i + n]
        r_hold, (r_kick, r_lo, r_hi) = r[:len(HISTORIES)], r[len(HISTORIES):]
        kick = analyse_kick(D.load_wave(r_kick.folder / "kick.txt"), c.vdd)
        slope = (r_hi["total"] - r_lo["total"]) / (2 * DV_SLOPE)
        hist = {}
        for h, rh in zip(HISTORIES, r_hold):
            hold = analyse_hold(D.load_wave(rh.folder / "hold.txt"), c.vdd)
            hist[h] = dict(hold=hold, hold_wave=str(rh.folder / "hold.txt"), **droop_lsb(hold, kick, slope))
            hist[h]["p_hold_nw"] = hold["p_hold_line_nw"] + hold["p_hold_dll_nw"]
        worst, droop = worst_history(hist, "droop_lsb")
        d = dict(corner=c.name, vdd=c.vdd, stage=stage, kick=kick, histories=hist, worst_history=worst,
                 droop_lsb=droop, slope_ps_per_mv=slope * 1e9, hold=hist[worst]["hold"],
                 hold_wave=hist[worst]["hold_wave"], kick_mv_1ms=hist[worst]["kick_mv_1ms"],
                 droop_parts_lsb=hist[worst]["droop_parts_lsb"])
        d["p_hold_nw"] = worst_history(hist, "p_hold_nw")[1]
        lk = lock[c.name]
        if "p_line_cal_uw" in lk:
            d["p_cal_uw"] = lk["p_line_cal_uw"] + lk["p_dll_cal_uw"]
            t_burst = max(hist[h]["hold"]["t_burst_us"] for h in hist)
            d["p_avg_uw"] = average_power(d["p_cal_uw"], d["p_hold_nw"], t_burst)
        out[c.name] = d
    return out


def to_figures(data: dict) -> list[spec.Figure]:
    def note(d):
        h, parts = d["hold"], d["droop_parts_lsb"]
        return (f"line {d['stage']}; locked from {d['worst_history']} (the larger of two histories); "
                f"|step| {abs(h['step_mv']):.3f} mV, largest drift {h['excursion_mv']:.3f} mV, "
                f"|kick| {abs(d['kick_mv_1ms']):.3f} mV at {RATE_TDC:.0e} starts/s; "
                f"LSB step {parts['step']:.3f} + drift {parts['drift']:.3f} + kick {parts['kick']:.3f}")
    return [spec.Figure("hold_droop", n, d["droop_lsb"], stage=D.spec_stage(d["stage"]), vdd=d["vdd"], note=note(d))
            for n, d in data.items()]


def summary_table(data: dict) -> str:
    head = ("corner", "history", "bursts", "t_burst us", "margin ns", "step mV", "drift mV", "largest drift mV",
            "kick uV/event", "slope ps/mV", "droop LSB", "P_cal uW", "P_hold nW", "P_avg uW")
    rows = []
    for n, d in data.items():
        k = d["kick"]
        for hname, hd in d["histories"].items():
            h = hd["hold"]
            g = lambda key, f: f.format(h[key]) if key in h else "-"
            rows.append((n, hname + (" *" if hname == d["worst_history"] else ""), str(h["bursts"]),
                         g("t_burst_us", "{:.3f}"), g("margin_ns", "{:.2f}"), g("step_mv", "{:+.3f}"),
                         g("drift_mv", "{:+.3f}"), g("excursion_mv", "{:.3f}"),
                         f"{k['kick_uv_per_event']:+.3f}", f"{d['slope_ps_per_mv']:.2f}", f"{hd['droop_lsb']:.3f}",
                         f"{d.get('p_cal_uw', math.nan):.0f}", f"{hd.get('p_hold_nw', math.nan):.1f}",
                         f"{d.get('p_avg_uw', math.nan):.2f}"))
    return spec.text_table(head, rows) + "\n(* the history judged: the larger droop)"


def draw(data: dict):
    """plot()'s figure (returned, not written): the change of the 16-element delay over the hold
    interval in LSB, the row's unit (the held control voltage's change from its value at the
    burst's end, times the corner's tuning slope, over the LSB: the droop bench's conversion),
    per corner and history (solid: from below, dashed: from above), from the switch opening;
    the row's limit (hold_droop, on the magnitude: at + and -) and each corner's figure (|step|
    + largest drift + |kick|, the history judged) at the end of the hold. The title names the
    stage of the runs (their `stage`)."""
    from . import _plot as P
    plt = P.pyplot()
    row = spec.load()["hold_droop"]
    lsb_ps = D.LSB * 1e12
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for n, d in data.items():
        color = None
        for h, hd in d["histories"].items():
            w = D.load_wave(Path(hd["hold_wave"]))
            t, hold = w["time"], hd["hold"]
            if not math.isfinite(hold["t_burst_us"]):
                continue
            t0 = D.T_CAL + hold["t_burst_us"] * 1e-6
            sel = t > t0
            dt_lsb = (w["vctrl"][sel] - hold["v_lock"]) * 1e3 * d["slope_ps_per_mv"] / lsb_ps
            line, = ax.plot((t[sel] - t0) * 1e3, dt_lsb, color=color, ls="-" if h == "below" else "--",
                            label=f"delay change, {n}, locked from {h}")
            color = line.get_color()
        ax.plot([T_HOLD * 1e3], [d["droop_lsb"]], "D", ms=4, color=color,
                label=f"figure, {n}: {d['droop_lsb']:.3f} {row.unit} (|step| + drift + |kick|, from {d['worst_history']})")
    P.limit_lines(ax, row, symmetric=True, where="on the magnitude")
    ax.set_xlabel("time after the burst (ms)")
    ax.set_ylabel(f"16-element delay change ({row.unit} = {lsb_ps:g} ps)")
    stages = {d.get("stage", "extracted") for d in data.values()}
    ax.set_title("Hold droop over 1 ms, " + "; ".join(
        f"{P.stage_text(D.spec_stage(s))}: {dll_lock.STAGE_WHAT.get(s, s)}" for s in sorted(stages)), fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=2)
    fig.tight_layout()
    return fig


def plot(data: dict, path: Path) -> Path:
    """draw() written to `path` (docs/img/dll_droop.png)."""
    import matplotlib.pyplot as plt
    fig = draw(data)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)
    plt.close(fig)
    return path


def _lock_data(corners: Sequence[pdk.Corner]) -> dict:
    """The lock bench's results for these corners (run once per process: dll_lock.run keeps them)."""
    return dll_lock.run(corners)


def figures(corners: Sequence[pdk.Corner], quick: bool = False) -> list[spec.Figure]:
    data = run(corners, _lock_data(corners))
    name = "_".join(c.name for c in corners) if len(corners) <= 3 else f"{len(corners)}corners"
    D.write_json(f"dll_droop_{name}", data)
    print(summary_table(data))
    plot(data, D.OUT_DIR / f"dll_droop_{name}.png")
    return to_figures(data)
