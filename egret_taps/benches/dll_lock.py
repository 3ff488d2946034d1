"""DLL lock from a cold start: spec row dll_lock_time (and the calibration power).

Bench: xschem/egret_dll_tb.sch (egret_taps.benches._dll). The hold capacitor and the pump
output start discharged (.ic vctrl = vcp = 0: the line at its fastest), the reference runs at
250 MHz from t = 1 ns and the system's calibrate pulse comes at 5 ns. The DLL launches an edge
into the line every 16 ns and compares tap16 with its target (the reference's falling edge
through a replica of the line's first dummy element).

Per comparison (one launch of the line), from the waveforms:
  total error   e_k = t(tap16) - t(tap0) - 2.0 ns    what the TDC sees (its full scale)
  detector error     t(tap16) - t(target)            what the phase detector sees
Lock time: from the calibrate edge to the tap16 edge of the first comparison after which the
total error stays within the row's window (+-0.25 LSB = +-31.25 ps) for every comparison to the end of the run,
with at least MIN_STAY comparisons (the row's `stay` condition, 16) from it on (else: not locked,
reported as inf). A deck that has not locked runs to the horizon: the row's limit (2 us after the
calibrate edge) plus the MIN_STAY comparisons that would confirm a lock at the limit, so a slow
lock is told from no lock.
Also: vctrl at lock, the static error (mean of e_k over the locked comparisons), and the
average supply power of line + DLL while calibrating in lock (the last MIN_STAY comparisons).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np

from .. import pdk, spec, spice
from . import _dll as D

_ROW = spec.load()["dll_lock_time"]
WINDOW_LSB = _ROW.condition("window")       # +-0.25 LSB, the row's condition
MIN_STAY = int(_ROW.condition("stay"))      # comparisons in a row inside the window (16: 256 ns)
T_LIMIT = _ROW.project.value * 1e-6         # s, the row's limit (2 us from the calibrate edge)
# s, the longest a deck runs: a lock at the limit confirmed by MIN_STAY comparisons, and one
# comparison to spare (a deck that locks stops MIN_STAY comparisons after its lock point)
T_STOP = D.T_CAL + T_LIMIT + (MIN_STAY + 1) * D.T_CMP
# `ref`: the reference as it enters the DLL (the bench's VREF), for the independent lock judge
# (egret_taps.lock_judge), which reads only tap0, tap16 and ref
SAVE = ["vctrl", "xdll.vcp", "lin", "tap0", "tap16", "ref", "xdll.tgt", "xdll.up", "xdll.dn", "xdll.run", "done"]


def lock_deck(corner: pdk.Corner, name: str, stage: str = "extracted", t_stop: float = T_STOP,
              min_stay: int = MIN_STAY, text: str | None = None) -> spice.Deck:
    """Cold-start deck. The transient runs in steps of one comparison (ngspice stop/resume):
    12 ns after each launch the last comparison's total error is measured, and the run ends
    once min_stay comparisons in a row are inside the window (or at t_stop). A launch is
    counted once: after the burst ends no launch comes, and the last one is not counted again.
    The analysis in Python then judges the whole waveform by the same definition (lock_point).
    `text`: the bench netlist to use instead of the stage's (a test's patched copy)."""
    half = corner.vdd / 2
    win = WINDOW_LSB * D.LSB
    vecs = " ".join(f"v({v})" for v in SAVE) + " i(vqline) i(vqdll)"
    control = f"""
stop when time > 40n
tran {D.TMAX} {t_stop:.4g}
let n_in = 0
let k = 0
let tnow = 0
let t_done = 0
let t_eval = 0
while k < {max_steps(t_stop)}
  let tnow = time[length(time) - 1]
  if tnow > {t_stop - 1e-12:.6g}
    break
  end
  meas tran tl when v(lin)={half:g} rise=last
  if tl > t_done
    let t_eval = tl + 12e-9
  else
    let t_eval = tnow + {D.T_CMP:.6g}
  end
  if tnow > t_eval
    let t_done = tl
    meas tran t0 when v(tap0)={half:g} rise=last
    meas tran t16 when v(tap16)={half:g} rise=last
    let err = t16 - t0 - {D.T_TOTAL:g}
    if t16 < tl
      let err = 1
    end
    if abs(err) < {win:.6g}
      let n_in = n_in + 1
    else
      let n_in = 0
    end
    echo RESULT cmp$&k $&tl err$&k $&err
    if n_in >= {min_stay}
      break
    end
    let t_eval = tl + {D.T_CMP + 12e-9:.6g}
  end
  delete all
  stop when time > $&t_eval
  resume
  let k = k + 1
end
wrdata lock.txt {vecs}
echo RESULT done 1
echo RESULT t_end $&tnow
"""
    ic = {"vctrl": 0.0, "xdll.vcp": 0.0, **D.idle_ic(corner.vdd)}
    return D.deck(corner, name, control, params={}, ic=ic, stage=stage, text=text)


def max_steps(t_stop: float) -> int:
    """The control loop's bound (a count): one stop per comparison up to t_stop, and as many
    again for the stops between launches."""
    return 2 * (int(t_stop / D.T_CMP) + 2)


# ---------------------------------------------------------------------------
# Post-processing (pure: waveform arrays in, figures out)
# ---------------------------------------------------------------------------
def comparisons(w: dict, vdd: float) -> dict:
    """Per launch of the line (D.launches: the start-of-burst glitch on lin is no launch):
    edge times and errors (s)."""
    t = w["time"]
    half = vdd / 2
    r_lin, glitches = D.launches(t, w["lin"], vdd)
    r0, r16, rt = (D.rising(t, w[k], half) for k in ("tap0", "tap16", "xdll.tgt"))
    out = {"t_launch": [], "t16": [], "err_total": [], "err_pd": [], "vctrl": []}
    for tl in r_lin:
        t0 = D.first_after(r0, tl, tl + D.T_CMP)
        t16 = D.first_after(r16, tl, tl + D.T_CMP)
        tg = D.first_after(rt, tl, tl + D.T_CMP)
        if math.isnan(t0):
            continue          # launch too close to the end of the run
        out["t_launch"].append(tl)
        out["t16"].append(t16)
        out["err_total"].append(t16 - t0 - D.T_TOTAL)
        out["err_pd"].append(t16 - tg)
        out["vctrl"].append(float(np.interp(tl, t, w["vctrl"])))
    return {**{k: np.array(v) for k, v in out.items()}, "start_glitches": glitches}


def lock_point(err: np.ndarray, window: float = WINDOW_LSB * D.LSB, min_stay: int = MIN_STAY) -> int | None:
    """Index of the first comparison after which |err| <= window to the end (NaN = outside),
    if at least min_stay comparisons follow it; else None."""
    inside = np.abs(np.nan_to_num(err, nan=np.inf)) <= window
    if not inside[-1]:
        return None
    k = len(inside)
    while k > 0 and inside[k - 1]:
        k -= 1
    return k if len(inside) - k >= min_stay else None


def analyse(w: dict, vdd: float) -> dict:
    c = comparisons(w, vdd)
    k = lock_point(c["err_total"])
    t = w["time"]
    res = {"n_comparisons": int(len(c["t_launch"])),
           "t_launch_ns": (c["t_launch"] * 1e9).tolist(),
           "err_total_ps": (c["err_total"] * 1e12).tolist(),
           "err_pd_ps": (c["err_pd"] * 1e12).tolist(),
           "vctrl_v": c["vctrl"].tolist(),
           "vctrl_end_v": float(w["vctrl"][-1]),
           "t_end_us": float(t[-1] * 1e6),
           # rising edges of the run latch: one calibrate pulse, one burst
           "bursts": int(len(D.rising(t, w["xdll.run"], vdd / 2))),
           "start_glitches": c["start_glitches"],
           "in_window": int(np.sum(np.abs(np.nan_to_num(c["err_total"], nan=np.inf)) <= WINDOW_LSB * D.LSB)),
           "locked": k is not None}
    if k is None:
        res.update(t_lock_us=math.inf, vctrl_lock_v=float(w["vctrl"][-1]))
        return res
    res["t_lock_us"] = float((c["t16"][k] - D.T_CAL) * 1e6)
    res["vctrl_lock_v"] = float(np.mean(c["vctrl"][k:]))
    res["static_err_ps"] = float(np.mean(c["err_total"][k:]) * 1e12)
    res["err_pp_ps"] = float(np.ptp(c["err_total"][k:]) * 1e12)
    res["pd_offset_ps"] = float(np.mean(c["err_pd"][k:]) * 1e12)
    # calibration power in lock: mean supply current over the last MIN_STAY comparisons (16:
    # 256 ns, the fine dither's up and down steps both in it)
    t_a = c["t_launch"][-MIN_STAY]
    t_b = c["t_launch"][-1]
    sel = (t >= t_a) & (t <= t_b)
    for key, col in (("p_line_cal_uw", "i(vqline)"), ("p_dll_cal_uw", "i(vqdll)")):
        i_avg = np.trapezoid(w[col][sel], t[sel]) / (t_b - t_a)
        res[key] = float(vdd * i_avg * 1e6)
    return res


def result(run: spice.RunResult, corner: pdk.Corner, stage: str = "extracted") -> dict:
    """One lock deck's figures (analyse) with its corner, stage, wave file and CPU time."""
    wave = run.folder / "lock.txt"
    d = analyse(D.load_wave(wave), corner.vdd)
    d.update(corner=corner.name, vdd=corner.vdd, stage=stage, wave=str(wave), cpu_s=run.seconds)
    return d


_RUNS: dict = {}      # (corner names, stage, t_stop) -> data of this process's runs (the droop
                      # bench runs the lock first; the flow then reuses it instead of re-running)


def run(corners: Sequence[pdk.Corner], stage: str = "extracted", group: str = "dll_lock",
        t_stop: float = T_STOP) -> dict:
    key = (tuple(c.name for c in corners), stage, t_stop)
    if key in _RUNS:
        return _RUNS[key]
    decks = [lock_deck(c, f"{c.name}_{stage}", stage, t_stop) for c in corners]
    results = spice.run_decks(decks, group)
    out = {c.name: result(r, c, stage) for c, r in zip(corners, results)}
    _RUNS[key] = out
    return out


@dataclass
class LockFigure(spec.Figure):
    """A lock-time figure with its horizon: where the deck ended (us from its start), the time
    by which a lock that was not seen (value inf) had not come; None for a lock seen."""
    horizon: float | None = None


def to_figures(data: dict) -> list[spec.Figure]:
    return [LockFigure("dll_lock_time", name, d["t_lock_us"], stage=D.spec_stage(d["stage"]), vdd=d["vdd"],
                       note=(f"line {d['stage']}; " + (f"vctrl {d['vctrl_lock_v']:.3f} V, static error "
                                                       f"{d['static_err_ps']:+.1f} ps" if d["locked"]
                                                       else f"not locked when the run ended, {d['t_end_us']:.3f} us")),
                       horizon=None if d["locked"] else d["t_end_us"])
            for name, d in data.items()]


def summary_table(data: dict) -> str:
    head = ("corner", "locked", "t_lock us", "vctrl V", "static err ps", "pp ps", "PD offset ps",
            "P_line uW", "P_dll uW")
    rows = []
    for n, d in data.items():
        g = lambda k, f="{:.3g}": f.format(d[k]) if k in d else "-"
        rows.append((n, str(d["locked"]), g("t_lock_us", "{:.3f}"), g("vctrl_lock_v", "{:.3f}"),
                     g("static_err_ps", "{:+.1f}"), g("err_pp_ps", "{:.1f}"), g("pd_offset_ps", "{:+.1f}"),
                     g("p_line_cal_uw", "{:.0f}"), g("p_dll_cal_uw", "{:.0f}")))
    return spec.text_table(head, rows)


STAGE_WHAT = {"extracted": "the DLL's schematic, the line extracted", "schematic": "DLL and line schematics",
              "post_layout": "DLL and line extracted, tile routing"}


def draw(data: dict):
    """plot()'s figure (returned, not written): the control voltage and the total error against
    the time from the calibrate edge, per corner; the lock window (the band) and each corner's
    lock point; the row's limit (dll_lock_time, from the calibrate edge) on both panels. The
    title names the stage of the runs (their `stage`)."""
    from . import _plot as P
    plt = P.pyplot()
    row = spec.load()["dll_lock_time"]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 6.0), sharex=True)
    t_cal = D.T_CAL * 1e6
    for n, d in data.items():
        w = D.load_wave(d["wave"])
        a1.plot(w["time"] * 1e6 - t_cal, w["vctrl"], label=f"vctrl, {n}")
        t = np.array(d["t_launch_ns"]) / 1e3 - t_cal
        how = "" if d["locked"] else f" (not locked by {d['t_end_us'] - t_cal:.3f} us)"
        line, = a2.plot(t, d["err_total_ps"], ".-", ms=3, label=f"total error, {n}{how}")
        if d["locked"]:
            a2.axvline(d["t_lock_us"], ls=":", lw=0.8, color=line.get_color(),
                       label=f"lock point, {n}: {d['t_lock_us']:.3f} {row.unit}")
    win = WINDOW_LSB * D.LSB * 1e12
    a2.axhspan(-win, win, color="0.85", label=f"lock window: +-{WINDOW_LSB:g} LSB (+-{win:g} ps), "
                                              f"{MIN_STAY} comparisons in it confirm a lock")
    for ax in (a1, a2):
        P.limit_lines(ax, row, vertical=True, where="from the calibrate edge")
        ax.legend(fontsize=6, loc="lower right")
        ax.grid(alpha=0.3)
    a2.set_ylim(-3 * win * 8, 3 * win * 2)
    a1.set_ylabel("vctrl (V)")
    a2.set_ylabel(f"t16 - t0 - {D.T_TOTAL * 1e9:.1f} ns (ps)")
    a2.set_xlabel(f"time from the calibrate edge ({row.unit})")
    stages = {d.get("stage", "extracted") for d in data.values()}
    a1.set_title("DLL lock from a cold start, " + "; ".join(
        f"{P.stage_text(D.spec_stage(s))}: {STAGE_WHAT.get(s, s)}" for s in sorted(stages)), fontsize=9)
    fig.tight_layout()
    return fig


def plot(data: dict, path: Path) -> Path:
    """Control voltage and total error against time, one line per corner (docs/img/dll_lock.png)."""
    import matplotlib.pyplot as plt
    fig = draw(data)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)
    plt.close(fig)
    return path


def figures(corners: Sequence[pdk.Corner], quick: bool = False) -> list[spec.Figure]:
    data = run(corners)
    name = "_".join(c.name for c in corners) if len(corners) <= 3 else f"{len(corners)}corners"
    D.write_json(f"dll_lock_{name}", data)
    print(summary_table(data))
    plot(data, D.OUT_DIR / f"dll_lock_{name}.png")
    return to_figures(data)
