"""Behavioural Verilog model of the TDC against the transistor-level 16-tap line.

    characterise(corner)    transistor-level runs of xschem/egret_line16.sch: the control voltage
                            where the line delay t(tap16) - t(tap0) is the DLL's 2.0 ns (coarse sweep
                            over the full control range, then secant steps), and there the rising
                            and falling delay of every tap (line input -> tap0, tap(k-1) -> tap(k))
    write_params(ch)        build/verilog/egret_tdc_params.vh: the model's parameters from `ch`
    design_intervals(ch)    the (start, stop) pairs: K start edges with different input slopes and
                            histories, each with stop times spread over the whole line, probes just
                            outside the guard band of every tap, and a few inside it
    transistor_codes(...)   the same start edges in ngspice (line at the lock control voltage):
                            crossing times of every tap, code = taps 1..16 crossed (VDD/2) before stop
    model_codes(...)        iverilog + vvp of verilog/egret_tdc_tb.v: calibrate (behavioural DLL) on
                            the 2.0 ns reference, hold, then every interval; its codes
    compare(...)            the two code lists: exact agreement required outside the guard band
    run()                   all of it; build/verilog/compare.json

The line's taps carry the spec's load (next element + CLOAD, as the element benches); the
start time of an interval is the 50 % crossing of the line input. Times in the Verilog files
are ps. CLI: python -m egret_taps.views.verilog_model
"""
from __future__ import annotations

import json
import math
import os
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field

import numpy as np

from .. import line, pdk, spice
from ..analysis import hand
from ..benches import _element as E

OUT = pdk.BUILD / "verilog"
VERILOG = pdk.REPO / "verilog"
MODEL_V = VERILOG / "egret_tdc.v"
TB_V = VERILOG / "egret_tdc_tb.v"
PARAMS_VH = "egret_tdc_params.vh"
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")

N_TAPS = line.NTAPS - 1          # 16 taps carry the code (tap1 .. tap16); tap0 is the dummy's output
T_TOTAL = hand.T_TOTAL            # the DLL's target line delay (250 MHz half period), from the brief
T_EDGE = 20e-12                   # input edge of the characterisation run (as the element benches)
T_MAX_STEP = 2e-12                # tran max step of every run here (same in characterisation and compare)
N_COARSE = 5                      # coarse control sweep, 0 .. VDD
LOCK_TOL = 0.25e-12               # secant steps until |t_line - T_TOTAL| < this
GUARD = 2e-12                     # stops closer than this to a transistor tap crossing are excluded
PROBE = GUARD + 1e-12             # probes this far either side of a tap crossing (must agree)
START_SLOPES = (20e-12, 50e-12, 80e-12)   # 0-100 % edges of the start signal in the compare
N_RANDOM = 20                     # random stops per start edge over the whole line
N_INSIDE = 2                      # stops per start edge inside the guard band (counted, excluded)
T_REST_TIGHT = 0.3e-9            # closest follow-up of a start edge behind the previous falling edge
T_REST_LONG = 1.5e-9              # the other edges get this much more rest (settled line)
SEED = 20261216


class ModelError(RuntimeError):
    """iverilog/vvp failed or the model's output is malformed."""


# ---------------------------------------------------------------------------
# transistor-level decks
# ---------------------------------------------------------------------------
def _deck_text(corner: pdk.Corner, vctrl: float, vin_source: str, control: str, title: str) -> str:
    sub = line.line_subckt()
    pins = line.pins(sub, line.LINE)
    conn = {"in": "in", "vctrl": "vctrl", "vdd": "vdd", "vss": "vss",
            **{f"tap{k}": f"tap{k}" for k in range(line.NTAPS)}}
    missing = set(pins) ^ set(conn)
    if missing:
        raise ValueError(f"{line.LINE} pins changed: {sorted(missing)}")
    caps = "\n".join(f"CT{k} tap{k} 0 {E.CLOAD:.6g}" for k in range(line.NTAPS))
    return (f"* egret-taps verilog model: {title} at {corner.name}\n"
            + corner.lib_lines() + f".temp {corner.temp:g}\n" + sub + "\n"
            + f"VDD vdd 0 {corner.vdd:g}\nVSS vss 0 0\nVCTL vctrl 0 {vctrl:.9g}\n"
            + vin_source + "\n"
            + f"XLINE {' '.join(conn[p] for p in pins)} {line.LINE}\n" + caps + "\n"
            + ".control\n" + control.strip() + "\n.endc\n.end\n")


def _single_edge_control(corner: pdk.Corner, vctrls, t_stop: float, fall: bool) -> tuple[str, list]:
    half = corner.vdd / 2
    lines, expect = [], []
    for i, v in enumerate(vctrls):
        lines.append(f"alter vctl dc={v:.9g}")
        lines.append(f"tran 1p {t_stop:.6g} 0 {T_MAX_STEP:.3g}")
        lines.append(f"meas tran tin_r{i} when v(in)={half:g} rise=1")
        expect.append(f"tin_r{i}")
        for k in range(line.NTAPS):
            lines.append(f"meas tran r{i}_{k} when v(tap{k})={half:g} rise=1")
            expect.append(f"r{i}_{k}")
        if fall:
            lines.append(f"meas tran tin_f{i} when v(in)={half:g} fall=1")
            expect.append(f"tin_f{i}")
            for k in range(line.NTAPS):
                lines.append(f"meas tran f{i}_{k} when v(tap{k})={half:g} fall=1")
                expect.append(f"f{i}_{k}")
    return "\n".join(lines), expect


def edge_deck(corner: pdk.Corner, vctrls, name: str, t_high: float, fall: bool = False,
              slope: float = T_EDGE) -> spice.Deck:
    """One rising edge (and its falling edge t_high later if `fall`) into the line, per control."""
    t0 = 0.1e-9
    # the falling edge is slower than the rising one (no control): 2.5 x T_TOTAL for 17 elements
    t_stop = t0 + t_high + (2.5 * T_TOTAL if fall else 0.0)
    src = f"VIN in 0 PULSE(0 {corner.vdd:g} {t0:.6g} {slope:.3g} {T_EDGE:.3g} {t_high:.6g} {4 * t_stop:.6g})"
    ctl, expect = _single_edge_control(corner, vctrls, t_stop, fall)
    return spice.Deck(name, _deck_text(corner, vctrls[0], src, ctl, name), expect=expect)


def _edges(run: spice.RunResult, i: int, kind: str = "r") -> np.ndarray:
    """Crossing times of tap0..tap16 from the input's 50 % crossing, s."""
    t_in = run[f"tin_{kind}{i}"]
    return np.array([run[f"{kind}{i}_{k}"] - t_in for k in range(line.NTAPS)])


# ---------------------------------------------------------------------------
# characterisation: lock control voltage and per-tap delays
# ---------------------------------------------------------------------------
def characterise(corner: pdk.Corner = pdk.TYPICAL, group: str = "verilog_char") -> dict:
    vdd = corner.vdd
    # coarse: the whole control range (gives the model's scale range and the cold start)
    vs = list(np.linspace(0.0, vdd, N_COARSE))
    parts = spice.chunks(vs, 2)
    # long enough for the slowest end: 16 elements at Vctrl = VDD stay below 2.5 x T_TOTAL (typical)
    runs = spice.run_decks([edge_deck(corner, p, f"coarse_{j}", 2.5 * T_TOTAL) for j, p in enumerate(parts)],
                           group, progress=False)
    totals = []
    for p, r in zip(parts, runs):
        for i in range(len(p)):
            e = _edges(r, i)
            totals.append(e[-1] - e[0])
    totals = np.array(totals)
    if not (np.all(np.diff(totals) > 0) and totals[0] < T_TOTAL < totals[-1]):
        raise ValueError(f"line delay over the control range {totals * 1e12} ps does not bracket {T_TOTAL * 1e12} ps")
    # secant steps from the coarse bracket
    j = int(np.searchsorted(totals, T_TOTAL))
    pts = [(vs[j - 1], totals[j - 1]), (vs[j], totals[j])]
    history = []
    ch = None
    for it in range(6):
        (va, ta), (vb, tb) = pts[-2], pts[-1]
        v = vb + (T_TOTAL - tb) * (vb - va) / (tb - ta)
        r = spice.run_decks([edge_deck(corner, [v], f"lock_{it}", 1.25 * T_TOTAL + 0.3e-9, fall=True)],
                            group, progress=False)[0]
        rise, fall = _edges(r, 0, "r"), _edges(r, 0, "f")
        t_line = rise[-1] - rise[0]
        history.append({"vctrl_v": v, "t_line_ps": t_line * 1e12})
        pts.append((v, t_line))
        ch = {"vctrl_v": v, "rise": rise, "fall": fall, "t_line": t_line}
        if abs(t_line - T_TOTAL) < LOCK_TOL:
            break
    else:
        raise ValueError(f"no lock control voltage within {LOCK_TOL * 1e12} ps: {history}")
    # the start driver's edge rate moves the dummy's delay (line input -> tap0): one run per edge
    # rate of the compare at the lock control voltage
    others = [sl for sl in START_SLOPES if not math.isclose(sl, T_EDGE)]
    runs = spice.run_decks([edge_deck(corner, [ch["vctrl_v"]], f"slope_{sl * 1e12:g}ps", 1.25 * T_TOTAL + 0.3e-9,
                                      slope=sl) for sl in others], group, progress=False)
    by_slope = {_slope_key(T_EDGE): list(ch["rise"] * 1e12)}
    for sl, r in zip(others, runs):
        by_slope[_slope_key(sl)] = list(_edges(r, 0) * 1e12)
    d_rise = np.diff(np.concatenate([[0.0], ch["rise"]]))
    d_fall = np.diff(np.concatenate([[0.0], ch["fall"]]))
    return {"corner": corner.name, "vdd": vdd, "vctrl_lock_v": ch["vctrl_v"],
            "t_line_ps": ch["t_line"] * 1e12,
            "tap_rise_ps": list(ch["rise"] * 1e12), "tap_fall_ps": list(ch["fall"] * 1e12),
            "d_rise_ps": list(d_rise * 1e12), "d_fall_ps": list(d_fall * 1e12),
            "lsb_ps": ch["t_line"] * 1e12 / N_TAPS,
            "coarse": {"vctrl_v": [float(v) for v in vs], "t_line_ps": list(totals * 1e12)},
            "secant": history,
            "t_edge_ps": T_EDGE * 1e12,
            # tap rising crossing times (from the input's 50 % crossing) per start edge rate
            "tap_rise_by_slope_ps": by_slope,
            # delay scale relative to lock at both ends of the control range (the line's
            # rising delays scale together; the DLL's cold start is Vctrl = 0, the fast end)
            "scale_min": float(totals[0] / ch["t_line"]), "scale_max": float(totals[-1] / ch["t_line"]),
            "t_total_ps": T_TOTAL * 1e12}


def _slope_key(slope: float) -> str:
    return f"{slope * 1e12:g}"


def write_params(ch: dict, path=None, droop_per_ms: float = 0.0, slope: float = T_EDGE) -> "os.PathLike":
    """The instance parameter list of egret_tdc (included by the bench) from characterise();
    D0_RISE (line input -> tap0) for a start signal with the 0-100 % edge `slope`."""
    path = path or OUT / PARAMS_VH
    path.parent.mkdir(parents=True, exist_ok=True)
    d_rise = list(ch["d_rise_ps"])
    d_rise[0] = ch["tap_rise_by_slope_ps"][_slope_key(slope)][0]
    items = [f"D{k}_RISE({v:.6f})" for k, v in enumerate(d_rise)]
    items += [f"D{k}_FALL({v:.6f})" for k, v in enumerate(ch["d_fall_ps"])]
    items += [f"LSB_PS({ch['lsb_ps']:.6f})", f"SCALE_INIT({ch['scale_min']:.9f})",
              f"SCALE_MIN({ch['scale_min']:.9f})", f"SCALE_MAX({ch['scale_max']:.9f})",
              f"DROOP_PER_MS({droop_per_ms:.9g})"]
    head = (f"// generated by egret_taps.views.verilog_model from transistor-level runs of {line.LINE}\n"
            f"// corner {ch['corner']}, Vctrl = {ch['vctrl_lock_v']:.6f} V (line delay {ch['t_line_ps']:.3f} ps), "
            f"start edge {slope * 1e12:g} ps\n")
    path.write_text(head + ",\n".join("    ." + s for s in items) + "\n")
    return path


# ---------------------------------------------------------------------------
# intervals
# ---------------------------------------------------------------------------
@dataclass
class Edge:
    t_rise: float           # s, start of the input ramp in the transistor run
    slope: float            # s, 0-100 % ramp
    t_high: float           # s, input high time
    stops: list = field(default_factory=list)   # s, from the input's 50 % crossing


def design_intervals(ch: dict, slopes=START_SLOPES, seed: int = SEED) -> list[Edge]:
    """Two start edges per edge rate: one after a long rest (or the first), one following the
    previous falling edge closely (the line's history). Per edge: a probe just outside the guard
    band of every tap (alternately before and after it), N_INSIDE stops inside it, N_RANDOM stops
    spread over the whole line (0 .. tap16 + 100 ps)."""
    rng = np.random.default_rng(seed)
    tf = np.array(ch["tap_fall_ps"]) * 1e-12
    t_high = max(ch["tap_rise_by_slope_ps"][_slope_key(sl)][-1] for sl in slopes) * 1e-12 + 0.25e-9
    edges, t = [], 0.2e-9
    for e in range(2 * len(slopes)):
        slope = slopes[e // 2]
        tr = np.array(ch["tap_rise_by_slope_ps"][_slope_key(slope)]) * 1e-12
        ed = Edge(t, slope, t_high)
        for k in range(1, N_TAPS + 1):
            side = 1 if (k + e) % 2 else -1
            ed.stops.append(tr[k] + side * PROBE)
        inside = rng.choice(np.arange(1, N_TAPS + 1), N_INSIDE, replace=False)
        ed.stops += [tr[k] + rng.uniform(-0.5, 0.5) * GUARD for k in inside]
        ed.stops += list(rng.uniform(0.0, tr[-1] + 0.1e-9, N_RANDOM))
        edges.append(ed)
        # the next rising edge must stay behind this falling edge at every tap, with room for
        # the falling transition itself (a rising edge closer than that is bent by it)
        trail = float(np.max(tf - tr)) + T_REST_TIGHT
        rest = 0.0 if e % 2 == 0 else T_REST_LONG
        t = t + slope + t_high + trail + rest
    return edges


def transistor_codes(ch: dict, edges: list[Edge], corner: pdk.Corner = pdk.TYPICAL,
                     group: str = "verilog_compare", n_decks: int = 2) -> dict:
    """The start edges in ngspice at the lock control voltage: crossing times per edge (from the
    input's 50 % crossing, s) and, for every stop, the code of taps 1..16 crossed before it."""
    half = corner.vdd / 2
    decks, parts = [], spice.chunks(list(range(len(edges))), n_decks)
    for j, idx in enumerate(parts):
        base = edges[idx[0]].t_rise - 0.2e-9
        pwl = ["0 0"]
        for i in idx:
            ed = edges[i]
            t = ed.t_rise - base
            pwl += [f"{t:.6e} 0", f"{t + ed.slope:.6e} {corner.vdd:g}",
                    f"{t + ed.slope + ed.t_high:.6e} {corner.vdd:g}",
                    f"{t + 2 * ed.slope + ed.t_high:.6e} 0"]
        last = edges[idx[-1]]
        t_end = last.t_rise - base + last.slope + last.t_high
        src = "VIN in 0 PWL(" + " ".join(pwl) + ")"
        ctl = [f"tran 1p {t_end:.6e} 0 {T_MAX_STEP:.3g}"]
        expect = []
        for n, i in enumerate(idx, 1):
            ctl.append(f"meas tran tin_r{i} when v(in)={half:g} rise={n}")
            expect.append(f"tin_r{i}")
            for k in range(line.NTAPS):
                ctl.append(f"meas tran r{i}_{k} when v(tap{k})={half:g} rise={n}")
                expect.append(f"r{i}_{k}")
        decks.append(spice.Deck(f"edges_{j}", _deck_text(corner, ch["vctrl_lock_v"], src, "\n".join(ctl),
                                                          f"edges_{j}"), expect=expect))
    runs = spice.run_decks(decks, group, progress=False)
    crossings = {}
    for idx, r in zip(parts, runs):
        for i in idx:
            crossings[i] = _edges(r, i)
    codes, therms = [], []
    for i, ed in enumerate(edges):
        c = crossings[i]
        for s in ed.stops:
            bits = [bool(c[k] < s) for k in range(1, N_TAPS + 1)]
            therms.append("".join("1" if b else "0" for b in reversed(bits)))
            codes.append(sum(bits))
    return {"crossings_ps": {i: list(c * 1e12) for i, c in crossings.items()}, "codes": codes, "therms": therms}


# ---------------------------------------------------------------------------
# the Verilog model
# ---------------------------------------------------------------------------
def _run(cmd, what: str, timeout: float = 300.0) -> str:
    try:
        p = subprocess.run(cmd, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise ModelError(f"{cmd[0]} not found on PATH") from None
    out = p.stdout + p.stderr
    if p.returncode != 0 or "FATAL" in out.upper() or "error" in out.lower():
        raise ModelError(f"{what} failed (exit {p.returncode}): {out.strip()[-2000:]}")
    return out


def compile_model(out_dir=None) -> "os.PathLike":
    out_dir = out_dir or OUT
    vvp = out_dir / "egret_tdc_tb.vvp"
    if not (out_dir / PARAMS_VH).exists():
        raise ModelError(f"{out_dir / PARAMS_VH} missing: write_params() first")
    _run([IVERILOG, "-g2012", "-Wall", "-I", str(out_dir), "-o", str(vvp), str(MODEL_V), str(TB_V)], "iverilog")
    return vvp


def model_codes(edges: list[Edge], n_cal: int = 40, t_hold_wait_ps: float = 0.0, out_dir=None) -> dict:
    """Every (start, stop) pair of `edges` as its own interval in the Verilog bench, after
    calibration, with the parameters in out_dir/egret_tdc_params.vh (intervals 2.5 start-high
    times apart: the falling edge is through the line before the next)."""
    out_dir = out_dir or OUT
    out_dir.mkdir(parents=True, exist_ok=True)
    spacing = 2.5 * max(ed.t_high for ed in edges)
    rows, t = [], 0.0
    for ed in edges:
        for s in ed.stops:
            t += spacing
            rows.append(f"{t * 1e12:.4f} {(t + s) * 1e12:.4f} {(t + ed.t_high) * 1e12:.4f}")
    f_in, f_out = out_dir / "intervals.txt", out_dir / "codes_model.txt"
    f_in.write_text("\n".join(rows) + "\n")
    if f_out.exists():
        f_out.unlink()
    vvp = compile_model(out_dir)
    log = _run([VVP, "-n", str(vvp), f"+intervals={f_in}", f"+codes={f_out}",
                f"+t_ref_half={T_TOTAL * 1e12:.4f}", f"+n_cal={n_cal}", f"+t_hold_wait={t_hold_wait_ps:.4f}"], "vvp")
    (out_dir / "vvp.log").write_text(log)
    res: dict = {"log": log}
    for ln in log.splitlines():
        tok = ln.split()
        if tok and tok[0] == "LOCK":
            res["lock"] = {"scale": float(tok[1]), "error_ps": float(tok[2]), "locked": tok[3] == "1"}
        elif tok and tok[0] == "HOLD":
            res["hold"] = {"scale_before": float(tok[1]), "scale_after": float(tok[2]), "wait_ps": float(tok[3]),
                           "scale_held": float(tok[4])}
        elif tok and tok[0] == "INTERVALS":
            res["n_intervals"] = int(tok[1])
    if "WARNING" in log:
        raise ModelError(f"model warned: {log}")
    if "lock" not in res:
        raise ModelError(f"no LOCK line from the bench: {log}")
    therms, codes = [], []
    for i, ln in enumerate(l for l in f_out.read_text().splitlines() if l.strip()):
        idx, th, cnt = ln.split()
        if int(idx) != i or len(th) != N_TAPS or set(th) - {"0", "1"}:
            raise ModelError(f"malformed codes line {ln!r}")
        therms.append(th)
        codes.append(int(cnt))
    if len(codes) != len(rows) or res.get("n_intervals") != len(rows):
        raise ModelError(f"model wrote {len(codes)} codes for {len(rows)} intervals")
    res.update(codes=codes, therms=therms)
    return res


def model_codes_by_slope(ch: dict, edges: list[Edge], droop_per_ms: float = 0.0, t_hold_wait_ps: float = 0.0) -> dict:
    """model_codes() once per start edge rate (its own D0_RISE), codes merged in edge order.
    The default parameter file build/verilog/egret_tdc_params.vh is the characterisation edge's."""
    write_params(ch, droop_per_ms=droop_per_ms)
    groups: dict = {}
    for i, ed in enumerate(edges):
        groups.setdefault(_slope_key(ed.slope), []).append(i)
    per: dict = {}
    for key, idx in groups.items():
        d = OUT / f"start_{key}ps"
        write_params(ch, d / PARAMS_VH, droop_per_ms, slope=float(key) * 1e-12)
        per[key] = (idx, model_codes([edges[i] for i in idx], t_hold_wait_ps=t_hold_wait_ps, out_dir=d))
    codes, therms = [], []
    for i, ed in enumerate(edges):
        idx, m = per[_slope_key(ed.slope)]
        first = sum(len(edges[j].stops) for j in idx[:idx.index(i)])
        codes += m["codes"][first:first + len(ed.stops)]
        therms += m["therms"][first:first + len(ed.stops)]
    return {"codes": codes, "therms": therms,
            "lock": {k: m["lock"] for k, (_, m) in per.items()},
            "hold": {k: m.get("hold") for k, (_, m) in per.items()}}


# ---------------------------------------------------------------------------
# comparison
# ---------------------------------------------------------------------------
def compare(edges: list[Edge], tr: dict, mdl: dict, guard: float = GUARD) -> dict:
    """Exact agreement of code and thermometer pattern outside the guard band around any
    transistor-level tap crossing (taps 1..16); inside it the pair is excluded and counted."""
    out = {"guard_ps": guard * 1e12, "compared": 0, "excluded": 0, "agree": 0, "disagree": [],
           "codes_seen": [], "stop_min_ps": math.inf, "stop_max_ps": -math.inf, "nearest_compared_ps": math.inf}
    seen = set()
    n = 0
    for i, ed in enumerate(edges):
        c = np.array(tr["crossings_ps"][i]) * 1e-12
        for s in ed.stops:
            dist = float(np.min(np.abs(c[1:] - s)))
            if dist < guard:
                out["excluded"] += 1
            else:
                out["compared"] += 1
                out["nearest_compared_ps"] = min(out["nearest_compared_ps"], dist * 1e12)
                out["stop_min_ps"] = min(out["stop_min_ps"], s * 1e12)
                out["stop_max_ps"] = max(out["stop_max_ps"], s * 1e12)
                seen.add(tr["codes"][n])
                if tr["codes"][n] == mdl["codes"][n] and tr["therms"][n] == mdl["therms"][n]:
                    out["agree"] += 1
                else:
                    out["disagree"].append({"interval": n, "edge": i, "stop_ps": s * 1e12,
                                            "transistor": tr["therms"][n], "model": mdl["therms"][n],
                                            "nearest_tap_ps": dist * 1e12})
            n += 1
    out["codes_seen"] = sorted(seen)
    return out


def run(corner: pdk.Corner = pdk.TYPICAL, t_hold_wait_ps: float = 0.0) -> dict:
    t0 = time.time()
    ch = characterise(corner)
    edges = design_intervals(ch)
    tr = transistor_codes(ch, edges, corner)
    mdl = model_codes_by_slope(ch, edges, t_hold_wait_ps=t_hold_wait_ps)
    cmp_ = compare(edges, tr, mdl)
    # how far the model's tap times (characterisation x calibrated scale; D0 of the edge rate)
    # sit from the compare run's, per edge: the history and edge-rate effects the model leaves out
    tap_err = []
    for i, ed in enumerate(edges):
        c = np.array(tr["crossings_ps"][i])
        key = _slope_key(ed.slope)
        d = np.array(ch["d_rise_ps"])
        d[0] = ch["tap_rise_by_slope_ps"][key][0]
        tap_err.append(float(np.max(np.abs(c - np.cumsum(d) * mdl["lock"][key]["scale"]))))
    res = {"characterisation": ch, "lock": mdl["lock"], "hold": mdl["hold"], "comparison": cmp_,
           "max_tap_time_difference_ps": max(tap_err), "per_edge_tap_difference_ps": tap_err,
           "edges": [{"t_rise_ps": e.t_rise * 1e12, "slope_ps": e.slope * 1e12, "n_stops": len(e.stops)}
                     for e in edges],
           "transistor_crossings_ps": tr["crossings_ps"],
           "seconds": time.time() - t0}
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "compare.json").write_text(json.dumps(res, indent=1, default=float))
    return res


def summary(res: dict) -> str:
    ch, c, lk = res["characterisation"], res["comparison"], res["lock"]
    lines = [f"line {ch['corner']}: Vctrl(lock) = {ch['vctrl_lock_v']:.4f} V, t(tap16)-t(tap0) = "
             f"{ch['t_line_ps']:.2f} ps, LSB = {ch['lsb_ps']:.2f} ps, scale range {ch['scale_min']:.3f}..{ch['scale_max']:.3f}",
             "model calibrate: " + ", ".join(f"start {k} ps: scale {v['scale']:.6f}, last PD error {v['error_ps']:.4f} ps, "
                                             f"locked {v['locked']}" for k, v in lk.items()),
             f"intervals: {c['compared'] + c['excluded']}, compared {c['compared']}, agree {c['agree']}, "
             f"disagree {len(c['disagree'])}, excluded (|t_stop - t_tap| < {c['guard_ps']:g} ps) {c['excluded']}",
             f"codes seen {c['codes_seen'][0]}..{c['codes_seen'][-1]} ({len(c['codes_seen'])} values), stops "
             f"{c['stop_min_ps']:.1f}..{c['stop_max_ps']:.1f} ps, nearest compared stop to a tap {c['nearest_compared_ps']:.2f} ps",
             f"largest model-vs-transistor tap time difference {res['max_tap_time_difference_ps']:.3f} ps",
             f"({res['seconds']:.0f} s)"]
    return "\n".join(lines)


if __name__ == "__main__":
    r = run()
    print(summary(r))
    sys.exit(1 if r["comparison"]["disagree"] else 0)
