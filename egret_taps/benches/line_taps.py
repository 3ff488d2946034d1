"""16-tap line: tap delays with the line locked to 2.0 ns, LSB, systematic DNL/INL per corner.

Bench: xschem/egret_line_tb_taps.sch. An ideal pulse drives egret_line16 (D0, E1..E16, D17);
every tap is loaded as in the tile: its next element, one NAND2 input of egret_tapmux (code held
static at 0 by ideal sources) and CWIRE = 2 fF. One deck per corner:

  1. lock: regula falsi (Illinois) on Vctrl inside ngspice's .control loop until
     t(tap16) - t(tap0) = 2.0 ns (rising edges, 50 % crossings) within 0.3 ps
     (the DLL closes this loop in the tile; here the bench does);
  2. at the lock point one longer transient with a single input pulse (high for THIGH) measures
     every tap's rising and falling crossing and the multiplexer output (code 0).

Per corner: vctrl at lock, rising delay of every tap from tap0, LSB = (t16 - t0)/16 (= mean
tap-to-tap delay), systematic DNL/INL (end-point, from the nominal line), falling delays and the
growth of the pulse width along the line (falling edges are not locked: the element's falling
delay differs from the 125 ps rising delay at lock).

No spec row: the figures of this bench are context for dnl_mc/inl_mc and the DLL. Curves go to
build/line/line_taps_<set>.json; the nominal lock voltages are what line_dnl_inl uses.
"""
from __future__ import annotations

from typing import Sequence

import numpy as np

from .. import pdk, spec, spice
from . import _line as L

T0 = 0.3e-9              # input rising edge
T_EDGE = 30e-12
T_LOCK_STOP = T0 + 2.9e-9
T_HIGH = 0.6e-9          # pulse used for the falling-edge measurement
T_FINAL_STOP = T0 + T_HIGH + 17 * 0.5e-9    # falling edge through 17 elements at slow-cold (0.33 ns each
                                            # pre-layout, 0.42 ns extracted)
LOCK_TOL_PS = 1.0        # |t16 - t0 - 2.0 ns| below this: the control range reached the lock point
TSTEP = "10p"            # max time step (5 ps changes the tap times by < 1 ps)


def taps_deck(corner: pdk.Corner, name: str) -> spice.Deck:
    meas, names = L.tap_meas(corner)
    half = corner.vdd / 2
    control = (L.lock_loop(corner, T0, T_LOCK_STOP, tstep=TSTEP)
               + f"alter vctl dc = $&vlock\ntran {TSTEP} {T_FINAL_STOP:.4g}\n" + meas + "\n"
               + f"meas tran rout when v(mux_out)={half:g} rise=1\n"
               + f"meas tran fout when v(mux_out)={half:g} fall=1\n"
               + f"meas tran rclk when v(clksw)={half:g} rise=1\n")
    params = dict(vctrl=corner.vdd / 2, t0=T0, tedge=T_EDGE, thigh=T_HIGH, tper=4 * T_FINAL_STOP,
                  cwire=L.CWIRE, cout=L.COUT)
    return L.deck(L.TB_TAPS, corner, params, control, name,
                  expect=names + ["vlock", "lock_err", "rout", "fout", "rclk"])


def parse(run: spice.RunResult, corner: pdk.Corner) -> dict:
    rise = np.array([run[f"r{k}"] for k in range(L.NTAPS)])
    fall = np.array([run[f"f{k}"] for k in range(L.NTAPS)])
    dnl, inl, lsb = L.dnl_inl(rise)
    steps = np.diff(rise)
    fsteps = np.diff(fall)
    width = fall - rise
    return {"corner": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
            "vctrl_lock_v": run["vlock"], "lock_err_ps": run["lock_err"] * 1e12,
            "locked": bool(abs(run["lock_err"]) * 1e12 < LOCK_TOL_PS),
            "lock_iterations": int(run.values.get("lock_iter", -1)),
            "total_ps": float((rise[-1] - rise[0]) * 1e12), "lsb_ps": lsb * 1e12,
            "tap_rise_from_tap0_ps": ((rise - rise[0]) * 1e12).tolist(),
            "tap_fall_from_tap0_ps": ((fall - fall[0]) * 1e12).tolist(),
            "rise_step_ps": (steps * 1e12).tolist(), "fall_step_ps": (fsteps * 1e12).tolist(),
            "fall_step_mean_ps": float(fsteps.mean() * 1e12),
            "pulse_width_tap0_ps": float(width[0] * 1e12), "pulse_width_tap16_ps": float(width[-1] * 1e12),
            "pulse_growth_ps": float((width[-1] - width[0]) * 1e12),
            "dnl_sys_lsb": dnl.tolist(), "inl_sys_lsb": inl.tolist(),
            "dnl_sys_max_lsb": float(np.abs(dnl).max()), "inl_sys_max_lsb": float(np.abs(inl).max()),
            "mux_delay_code0_rise_ps": float((run["rout"] - rise[0]) * 1e12),
            "mux_delay_code0_fall_ps": float((run["fout"] - fall[0]) * 1e12),
            "clksw_from_tap0_ps": float((run["rclk"] - rise[0]) * 1e12),
            "sim_seconds": run.seconds}


_RUNS: dict = {}      # corner points -> data of this process's run: the lock of a corner is run once
                      # (the DNL/INL and glitch benches lock the line first; the flow reuses it)


def run(corners: Sequence[pdk.Corner], group: str = "line_taps") -> dict:
    key = tuple((c.name, c.id) for c in corners)
    if key in _RUNS:
        return _RUNS[key]
    decks = [taps_deck(c, c.name) for c in corners]
    results = spice.run_decks(decks, group, progress=False)
    _RUNS[key] = out = {c.name: parse(r, c) for c, r in zip(corners, results)}
    return out


def summary_table(data: dict) -> str:
    head = ("corner", "vctrl lock [V]", "total [ps]", "LSB [ps]", "step min/max [ps]", "sys DNL/INL [LSB]",
            "fall step [ps]", "pulse growth [ps]")
    rows = []
    for name, d in data.items():
        rows.append((name, f"{d['vctrl_lock_v']:.4f}", f"{d['total_ps']:.2f}", f"{d['lsb_ps']:.2f}",
                     f"{min(d['rise_step_ps']):.1f}/{max(d['rise_step_ps']):.1f}",
                     f"{d['dnl_sys_max_lsb']:.3f}/{d['inl_sys_max_lsb']:.3f}", f"{d['fall_step_mean_ps']:.1f}",
                     f"{d['pulse_growth_ps']:.0f}"))
    return spec.text_table(head, rows)


def figures(corners: Sequence[pdk.Corner], quick: bool = False) -> list[spec.Figure]:
    data = run(corners)
    name = "_".join(c.name for c in corners) if len(corners) <= 3 else f"{len(corners)}corners"
    L.write_json(f"line_taps_{name}", data)
    print(summary_table(data))
    return []       # no spec row; see dnl_mc / inl_mc (line_dnl_inl)
