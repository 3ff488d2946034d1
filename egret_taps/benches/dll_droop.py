"""DLL hold: droop of the line delay over 1 ms (spec row hold_droop), burst length and the
average power of line + DLL over one calibrate/hold cycle.

Bench: xschem/egret_dll_tb.sch (egret_taps.benches._dll), the extracted line, at the lock
voltage the lock bench found at the same corner. Three kinds of deck:

  hold   the DLL in calibrate with the hold node at the lock voltage (.ic), the reference
         stopped (no comparisons: the loop is already locked, what is tested here is the
         sequence), calibrate pulse at 5 ns: the burst timer runs, `done` rises, the hold
         switch opens and the keeper takes the pump node; then 1 ms of hold with the line
         idle. Gives the burst length, the step at the switch opening (charge injection and
         the keeper taking over) and the drift over 1 ms (every leak on the held node:
         switch sub-threshold and junction, the control pFETs' gate current, the cap).
  kick   hold state, the line working as the TDC (start pulses every T_KICK into the line
         through the DLL's start path): the net change of vctrl per start event, measured
         at the same phase of N_KICK successive events (linear fit).
  slope  hold state, one start pulse each at v_lock +- DV_SLOPE: the tuning slope of the
         total (16-element) delay, d(t16 - t0)/dVctrl, which converts volts to LSB.

Droop (LSB) = |slope| * |step + drift(1 ms) + kick/event * RATE_TDC * 1 ms| / LSB, each term
reported. RATE_TDC is the start-event rate the tile is specified for in hold (stated below).

Power: P_avg = (P_cal t_burst + P_hold (T_REPEAT - t_burst)) / T_REPEAT with P_cal from the
lock bench (line + DLL while locked and comparing), P_hold the supply power in hold.
"""
from __future__ import annotations

import math
from pathlib import Path
from typing import Sequence

import numpy as np

from .. import pdk, spec, spice
from . import _dll as D
from . import dll_lock

T_HOLD = spec.load()["hold_droop"].condition("hold")   # s, the row's hold interval (1 ms)
T_REPEAT = T_HOLD        # s, one calibrate burst per hold interval, for the power figure
RATE_TDC = 1e6           # start events per second in hold: one TDC measurement per us (IR-UWB pulse rate)
T_KICK = 16e-9           # s, start-pulse period of the kick deck
N_KICK = 12
DV_SLOPE = 10e-3         # V
SETTLE = 50e-9           # s after `done` before the step is read
T_BURST_MAX = 4e-6       # s, the hold deck's allowance for the burst
TMAX_HOLD = "1u"         # maximum step of the hold deck (1000 steps over the static hold; edges are LTE-limited)


def _hold_ic(corner: pdk.Corner, v_lock: float) -> dict:
    return {"vctrl": v_lock, "xdll.vcp": v_lock, **D.idle_ic(corner.vdd)}


def hold_deck(corner: pdk.Corner, v_lock: float, name: str, stage: str = "extracted") -> spice.Deck:
    t_end = T_BURST_MAX + T_HOLD     # the burst ends within T_BURST_MAX (checked), then 1 ms of hold
    control = (f"tran 100p {t_end:.6g} 0 {TMAX_HOLD}\n"
               f"wrdata hold.txt v(vctrl) v(xdll.vcp) v(done) v(xdll.run) i(vqline) i(vqdll)\n"
               f"echo RESULT done 1\n")
    return D.deck(corner, name, control, params={"tref0": D.NEVER}, ic=_hold_ic(corner, v_lock), stage=stage)


def kick_deck(corner: pdk.Corner, v_lock: float, name: str, stage: str = "extracted") -> spice.Deck:
    t_end = 5e-9 + (N_KICK + 0.5) * T_KICK
    control = (f"tran {D.TMAX} {t_end:.6g}\n"
               f"wrdata kick.txt v(vctrl) v(start) v(tap0) v(tap16)\n"
               f"echo RESULT done 1\n")
    ic = {"vctrl": v_lock, "xdll.vcp": corner.vdd / 2, **D.idle_ic(corner.vdd)}
    return D.deck(corner, name, control, params={"tref0": D.NEVER, "tcal": D.NEVER, "tst0": 5e-9,
                                                 "tstper": T_KICK}, ic=ic, stage=stage)


def slope_deck(corner: pdk.Corner, v: float, name: str, stage: str = "extracted", text: str | None = None) -> spice.Deck:
    half = corner.vdd / 2
    control = (f"tran {D.TMAX} 12n\n"
               f"meas tran t0 when v(tap0)={half:g} rise=1\n"
               f"meas tran t16 when v(tap16)={half:g} rise=1\n"
               f"let total = t16 - t0\n"
               f"echo RESULT total $&total\n")
    ic = {"vctrl": v, "xdll.vcp": corner.vdd / 2, **D.idle_ic(corner.vdd)}
    return D.deck(corner, name, control, params={"tref0": D.NEVER, "tcal": D.NEVER, "tst0": 1e-9,
                                                 "tstper": 1.0}, ic=ic, stage=stage, expect=("total",),
                  text=text)


# ---------------------------------------------------------------------------
# Post-processing (pure)
# ---------------------------------------------------------------------------
def analyse_hold(w: dict, vdd: float) -> dict:
    t = w["time"]
    done = D.rising(t, w["done"], vdd / 2)
    if not len(done):
        return {"t_burst_us": math.inf}
    td = float(done[0])
    v_before = float(np.interp(td - 5e-9, t, w["vctrl"]))
    v_after = float(np.interp(td + SETTLE, t, w["vctrl"]))
    t_end = td + SETTLE + T_HOLD
    if t[-1] < t_end - 1e-9:
        raise spice.SimulationError(f"hold run ends at {t[-1]:.4g} s, before {t_end:.4g} s")
    v_end = float(np.interp(t_end, t, w["vctrl"]))
    sel = (t >= td + SETTLE) & (t <= t_end)
    i_line = np.trapezoid(w["i(vqline)"][sel], t[sel]) / (t_end - td - SETTLE)
    i_dll = np.trapezoid(w["i(vqdll)"][sel], t[sel]) / (t_end - td - SETTLE)
    return {"t_burst_us": (td - D.T_CAL) * 1e6, "v_lock": v_before, "step_mv": (v_after - v_before) * 1e3,
            "drift_mv": (v_end - v_after) * 1e3, "p_hold_line_nw": vdd * i_line * 1e9,
            "p_hold_dll_nw": vdd * i_dll * 1e9}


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
    return {"kick_uv_per_event": float(slope * 1e6), "events": int(len(v)), "tap16_edges": int(len(t16)),
            "v_samples": v.tolist()}


def droop_lsb(hold: dict, kick: dict, slope_s_per_v: float) -> dict:
    kick_v = kick["kick_uv_per_event"] * 1e-6 * RATE_TDC * T_HOLD
    dv = hold["step_mv"] * 1e-3 + hold["drift_mv"] * 1e-3 + kick_v
    return {"kick_mv_1ms": kick_v * 1e3, "dv_total_mv": dv * 1e3,
            "slope_ps_per_mv": slope_s_per_v * 1e12 / 1e3,
            "droop_lsb": abs(slope_s_per_v * dv) / D.LSB,
            "droop_parts_lsb": {k: abs(slope_s_per_v * x) / D.LSB for k, x in
                                (("step", hold["step_mv"] * 1e-3), ("drift", hold["drift_mv"] * 1e-3),
                                 ("kick", kick_v))}}


def average_power(p_cal_uw: float, p_hold_nw: float, t_burst_us: float) -> float:
    """uW over one cycle of T_REPEAT."""
    tb = t_burst_us * 1e-6
    return (p_cal_uw * 1e-6 * tb + p_hold_nw * 1e-9 * (T_REPEAT - tb)) / T_REPEAT * 1e6


def run(corners: Sequence[pdk.Corner], lock: dict, stage: str = "extracted", group: str = "dll_droop") -> dict:
    """`lock`: the lock bench's data per corner name (v_lock, calibration power)."""
    decks = []
    for c in corners:
        v = lock[c.name]["vctrl_lock_v"]
        decks += [hold_deck(c, v, f"{c.name}_hold", stage), kick_deck(c, v, f"{c.name}_kick", stage),
                  slope_deck(c, v - DV_SLOPE, f"{c.name}_slope_lo", stage),
                  slope_deck(c, v + DV_SLOPE, f"{c.name}_slope_hi", stage)]
    res = spice.run_decks(decks, group)
    out = {}
    for i, c in enumerate(corners):
        r_hold, r_kick, r_lo, r_hi = res[4 * i: 4 * i + 4]
        hold = analyse_hold(D.load_wave(r_hold.folder / "hold.txt"), c.vdd)
        kick = analyse_kick(D.load_wave(r_kick.folder / "kick.txt"), c.vdd)
        slope = (r_hi["total"] - r_lo["total"]) / (2 * DV_SLOPE)
        d = dict(corner=c.name, vdd=c.vdd, stage=stage, hold=hold, kick=kick, hold_wave=str(r_hold.folder / "hold.txt"),
                 **droop_lsb(hold, kick, slope))
        lk = lock[c.name]
        if "p_line_cal_uw" in lk:
            d["p_cal_uw"] = lk["p_line_cal_uw"] + lk["p_dll_cal_uw"]
            d["p_hold_nw"] = hold["p_hold_line_nw"] + hold["p_hold_dll_nw"]
            d["p_avg_uw"] = average_power(d["p_cal_uw"], d["p_hold_nw"], hold["t_burst_us"])
        out[c.name] = d
    return out


def to_figures(data: dict) -> list[spec.Figure]:
    return [spec.Figure("hold_droop", n, d["droop_lsb"], stage=D.spec_stage(d["stage"]), vdd=d["vdd"],
                        note=(f"line {d['stage']}; step {d['hold']['step_mv']:+.3f} mV, drift {d['hold']['drift_mv']:+.3f} mV, "
                              f"kick {d['kick_mv_1ms']:+.3f} mV at {RATE_TDC:.0e} starts/s"))
            for n, d in data.items()]


def summary_table(data: dict) -> str:
    head = ("corner", "t_burst us", "step mV", "drift mV", "kick uV/event", "slope ps/mV", "droop LSB",
            "P_cal uW", "P_hold nW", "P_avg uW")
    rows = []
    for n, d in data.items():
        h, k = d["hold"], d["kick"]
        rows.append((n, f"{h['t_burst_us']:.3f}", f"{h['step_mv']:+.3f}", f"{h['drift_mv']:+.3f}",
                     f"{k['kick_uv_per_event']:+.3f}", f"{d['slope_ps_per_mv']:.2f}", f"{d['droop_lsb']:.3f}",
                     f"{d.get('p_cal_uw', math.nan):.0f}", f"{d.get('p_hold_nw', math.nan):.1f}",
                     f"{d.get('p_avg_uw', math.nan):.2f}"))
    return spec.text_table(head, rows)


def plot(data: dict, path: Path) -> Path:
    """Held control voltage over the hold interval, per corner (docs/img/dll_droop.png)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 3.4))
    for n, d in data.items():
        w = D.load_wave(Path(d["hold_wave"]))
        t = w["time"]
        sel = t > 0.5e-6
        ax.plot(t[sel] * 1e3, (w["vctrl"][sel] - d["hold"]["v_lock"]) * 1e3, label=n)
    ax.set_xlabel("time (ms)")
    ax.set_ylabel("vctrl - v_lock (mV)")
    ax.set_title("Hold: control voltage on the cap_cmim (extracted line)")
    ax.legend(fontsize=8)
    fig.tight_layout()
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
