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

Every deck is the line bench's testbench xschem/egret_line_tb_taps.sch (the line with the tile's
tap loads: next element + one multiplexer input + the wiring allowance, see benches/_line.py)
with its input source replaced. The start time of an interval is the 50 % crossing of the line
input. Times in the Verilog files
are ps. CLI: python -m egret_taps.views.verilog_model
"""
from __future__ import annotations

import json
import math
import os
import subprocess
import sys
import time
from dataclasses import dataclass, field

import numpy as np

from .. import line, pdk, spec, spice, tools, xschem
from ..analysis import hand
from ..benches import _line as L

OUT = pdk.BUILD / "verilog"
VERILOG = pdk.REPO / "verilog"
MODEL_V = VERILOG / "egret_tdc.v"
TB_V = VERILOG / "egret_tdc_tb.v"
PARAMS_VH = "egret_tdc_params.vh"
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")

N_TAPS = line.NTAPS - 1          # 16 taps carry the code (tap1 .. tap16); tap0 is the dummy's output
T_TOTAL = hand.T_TOTAL            # the DLL's target line delay (250 MHz half period), from the specification
T_EDGE = 20e-12                   # input edge of the characterisation run (as the element benches)
T_MAX_STEP = 5e-12                # tran max step of every run here (same in characterisation and compare)
N_COARSE = 4                      # coarse control sweep, 0 .. VDD
LOCK_DV = 0.005                   # V, second point of the local secant
LOCK_TOL = 0.25e-12               # secant steps until |t_line - T_TOTAL| < this
LOCK_ITER = 8                     # bracketed secant steps at most
GUARD = 2e-12                     # stops closer than this to a transistor tap crossing are excluded
PROBE = GUARD + 1e-12             # probes this far either side of a tap crossing (must agree)
N_RANDOM = 60                     # random stops per start edge over the whole line
N_INSIDE = 2                      # stops per start edge inside the guard band (counted, excluded)
T_REST_TIGHT = 0.3e-9             # "tight" edge: this much behind the previous falling edge at every tap
T_SETTLE = 2.0e-9                 # "quiet" edge: rises this long after the previous falling edge left tap16
SEED = 20261216


class ModelError(RuntimeError):
    """iverilog/vvp failed or the model's output is malformed."""


# ---------------------------------------------------------------------------
# transistor-level decks
# ---------------------------------------------------------------------------
def _deck(corner: pdk.Corner, vctrl: float, vin_source: str, control: str, name: str, expect) -> spice.Deck:
    """The line bench's testbench (egret_line_tb_taps: the line with the tile's tap loads, see
    benches/_line.py) with its input source replaced by `vin_source` (a source on node vin)."""
    body = xschem.bench_netlist(L.TB_TAPS)
    src = [ln for ln in body.splitlines() if ln.upper().startswith("VIN ")]
    if len(src) != 1 or src[0].split()[1:3] != ["vin", "GND"]:
        raise ValueError(f"{L.TB_TAPS}: expected one source 'VIN vin GND ...', found {src}")
    body = body.replace(src[0], vin_source, 1)
    # the source's pulse parameters stay defined (unused by a replaced source)
    params = dict(vctrl=vctrl, t0=0.1e-9, tedge=T_EDGE, thigh=T_TOTAL, tper=4 * T_TOTAL,
                  cwire=L.CWIRE, cout=L.COUT)
    return L.deck(L.TB_TAPS, corner, params, control, name, expect=expect, body=body)


def edge_deck(corner: pdk.Corner, vctrls, name: str, kind: str = "r", slope: float = T_EDGE) -> spice.Deck:
    """One edge into the line at rest, per control voltage: kind "r" a rising edge (input low
    before), "f" a falling edge (input high before). Crossing times of the input and every tap."""
    half, t0 = corner.vdd / 2, 0.1e-9
    lo, hi = (0.0, corner.vdd) if kind == "r" else (corner.vdd, 0.0)
    # rising: 16 elements up to the slow end of the control range (~1.8 x T_TOTAL at typical);
    # falling (no control, slower than the locked rising edge): 17 elements
    t_stop = t0 + slope + (2.2 if kind == "r" else 2.5) * T_TOTAL
    src = f"VIN vin GND PWL(0 {lo:g} {t0:.6g} {lo:g} {t0 + slope:.6g} {hi:g})"
    word = "rise" if kind == "r" else "fall"
    lines, expect = [], []
    for i, v in enumerate(vctrls):
        lines.append(f"alter vctl dc={v:.9g}")
        lines.append(f"tran 1p {t_stop:.6g} 0 {T_MAX_STEP:.3g}")
        lines.append(f"meas tran tin_{kind}{i} when v(vin)={half:g} {word}=1")
        expect.append(f"tin_{kind}{i}")
        for k in range(line.NTAPS):
            lines.append(f"meas tran {kind}{i}_{k} when v(tap{k})={half:g} {word}=1")
            expect.append(f"{kind}{i}_{k}")
    d = _deck(corner, vctrls[0], src, "\n".join(lines), name, expect)
    if kind == "f":     # operating point with the input high: the bench's node sets for that state
        d.text = d.text.replace(L.nodesets(False, corner.vdd), L.nodesets(True, corner.vdd), 1)
    return d


def _edges(run: spice.RunResult, i: int, kind: str = "r") -> np.ndarray:
    """Crossing times of tap0..tap16 from the input's 50 % crossing, s."""
    t_in = run[f"tin_{kind}{i}"]
    return np.array([run[f"{kind}{i}_{k}"] - t_in for k in range(line.NTAPS)])


def _t_line(run: spice.RunResult, i: int) -> float:
    e = _edges(run, i)
    return float(e[-1] - e[0])


# ---------------------------------------------------------------------------
# characterisation: lock control voltage and per-tap delays
# ---------------------------------------------------------------------------
def characterise(corner: pdk.Corner = pdk.TYPICAL, group: str = "verilog_char") -> dict:
    """Rounds of two or four decks (two workers): (A) N_COARSE points over the control range (spec); (B) the
    interpolated lock voltage and a point DV beside it; (C) at the voltage interpolated from B:
    the rising edge (lock check, delays), the falling edge, and the rising edge for every other
    start edge rate. C repeats with a secant step, kept inside the bracket of every point run so far, while the
    line delay misses 2.0 ns by > LOCK_TOL."""
    vdd = corner.vdd
    vs = list(np.linspace(*spec.control_range(vdd), N_COARSE))
    parts = spice.chunks(vs, 2)
    runs = spice.run_decks([edge_deck(corner, p, f"coarse_{j}") for j, p in enumerate(parts)], group, progress=False)
    totals = np.array([_t_line(r, i) for p, r in zip(parts, runs) for i in range(len(p))])
    if not (np.all(np.diff(totals) > 0) and totals[0] < T_TOTAL < totals[-1]):
        raise ValueError(f"line delay over the control range {totals * 1e12} ps does not bracket {T_TOTAL * 1e12} ps")
    # B: interpolation in log(delay) (the tuning law is close to exponential near the middle)
    v1 = float(np.interp(math.log(T_TOTAL), np.log(totals), vs))
    pts = [(v1, None), (v1 + LOCK_DV, None)]
    rb = spice.run_decks([edge_deck(corner, [v], f"lock_b{j}") for j, (v, _) in enumerate(pts)], group, progress=False)
    pts = [(v, _t_line(r, 0)) for (v, _), r in zip(pts, rb)]
    history = [{"vctrl_v": v, "t_line_ps": t * 1e12} for v, t in pts]
    others = [sl for sl in START_SLOPES if not math.isclose(sl, T_EDGE)]
    known = [(float(x), float(t)) for x, t in zip(vs, totals)] + list(pts)
    for it in range(LOCK_ITER):
        (va, ta), (vb, tb) = pts[-2], pts[-1]
        v = vb + (T_TOTAL - tb) * (vb - va) / (tb - ta) if tb != ta else math.nan
        # keep the step inside the tightest bracket known (the delay rises with Vctrl); where
        # the secant leaves it (a knee of the tuning law), interpolate in log(delay) inside it
        lo = max((p for p in known if p[1] < T_TOTAL), key=lambda p: p[0])
        hi = min((p for p in known if p[1] > T_TOTAL), key=lambda p: p[0])
        if not (lo[0] < v < hi[0]):
            f = (math.log(T_TOTAL) - math.log(lo[1])) / (math.log(hi[1]) - math.log(lo[1]))
            v = lo[0] + f * (hi[0] - lo[0])
        decks = [edge_deck(corner, [v], f"lock_c{it}"), edge_deck(corner, [v], f"fall_c{it}", kind="f")]
        decks += [edge_deck(corner, [v], f"slope_{_slope_key(sl)}ps_c{it}", slope=sl) for sl in others]
        rc = spice.run_decks(decks, group, progress=False)
        rise, t_line = _edges(rc[0], 0), _t_line(rc[0], 0)
        history.append({"vctrl_v": v, "t_line_ps": t_line * 1e12})
        pts.append((v, t_line))
        known.append((v, t_line))
        if abs(t_line - T_TOTAL) < LOCK_TOL:
            break
    else:
        raise ValueError(f"no lock control voltage within {LOCK_TOL * 1e12} ps: {history}")
    fall = _edges(rc[1], 0, "f")
    # the start driver's edge rate moves the dummy's delay (line input -> tap0)
    by_slope = {_slope_key(T_EDGE): list(rise * 1e12)}
    for sl, r in zip(others, rc[2:]):
        by_slope[_slope_key(sl)] = list(_edges(r, 0) * 1e12)
    d_rise = np.diff(np.concatenate([[0.0], rise]))
    d_fall = np.diff(np.concatenate([[0.0], fall]))
    return {"corner": corner.name, "vdd": vdd, "vctrl_lock_v": v,
            "t_line_ps": t_line * 1e12,
            "tap_rise_ps": list(rise * 1e12), "tap_fall_ps": list(fall * 1e12),
            "d_rise_ps": list(d_rise * 1e12), "d_fall_ps": list(d_fall * 1e12),
            "lsb_ps": t_line * 1e12 / N_TAPS,
            "coarse": {"vctrl_v": [float(x) for x in vs], "t_line_ps": list(totals * 1e12)},
            "lock_search": history,
            "t_edge_ps": T_EDGE * 1e12, "t_max_step_ps": T_MAX_STEP * 1e12,
            # tap rising crossing times (from the input's 50 % crossing) per start edge rate
            "tap_rise_by_slope_ps": by_slope,
            # delay scale relative to lock at both ends of the control range (the line's
            # rising delays scale together; the DLL's cold start is Vctrl = 0, the fast end)
            "scale_min": float(totals[0] / t_line), "scale_max": float(totals[-1] / t_line),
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
    deck: int               # which transistor-level deck carries it
    kind: str               # "first" (line at rest since t = 0), "quiet" (the line had T_SETTLE to
                            # recover after the previous falling edge left it), "tight" (follows the
                            # previous falling edge closely: outside the model's validity, reported)
    slope: float            # s, 0-100 % ramp of the start edge
    t_rise: float = 0.0     # s, start of the ramp in its deck
    t_high: float = 0.0     # s, start high time
    stops: list = field(default_factory=list)   # s, from the input's 50 % crossing

    @property
    def valid(self) -> bool:
        return self.kind in ("first", "quiet")


# (start edge rate, kind, deck): two decks for two workers
PLAN = ((50e-12, "first", 0), (20e-12, "tight", 0), (80e-12, "first", 1), (20e-12, "quiet", 1))
START_SLOPES = tuple(sorted({sl for sl, _, _ in PLAN}))


def design_intervals(ch: dict, plan=PLAN, seed: int = SEED) -> list[Edge]:
    """The start edges of `plan` and their stops: a probe just outside the guard band of every tap
    (alternately before and after it), N_INSIDE stops inside it, N_RANDOM stops spread over the
    whole line (0 .. tap16 + 100 ps). The start stays high until the line is through."""
    rng = np.random.default_rng(seed)
    tf = np.array(ch["tap_fall_ps"]) * 1e-12
    slopes = sorted({sl for sl, _, _ in plan})
    t_high = max(ch["tap_rise_by_slope_ps"][_slope_key(sl)][-1] for sl in slopes) * 1e-12 + 0.25e-9
    edges, prev = [], {}
    for e, (slope, kind, deck) in enumerate(plan):
        tr = np.array(ch["tap_rise_by_slope_ps"][_slope_key(slope)]) * 1e-12
        last = prev.get(deck)
        if last is None:
            if kind != "first":
                raise ValueError(f"plan: deck {deck} must begin with a 'first' edge")
            t = 0.2e-9
        else:
            if kind == "first":
                raise ValueError(f"plan: a 'first' edge must begin deck {deck}")
            t_fall = last.t_rise + last.slope + last.t_high     # previous start falls (ramp start)
            if kind == "tight":
                # behind the previous falling edge at every tap, with room for the falling
                # transition itself (a rising edge closer than that is bent by it)
                t = t_fall + float(np.max(tf - tr)) + T_REST_TIGHT
            else:
                t = t_fall + float(tf[-1]) + T_SETTLE
        ed = Edge(deck, kind, slope, t, t_high)
        for k in range(1, N_TAPS + 1):
            side = 1 if (k + e) % 2 else -1
            ed.stops.append(tr[k] + side * PROBE)
        inside = rng.choice(np.arange(1, N_TAPS + 1), N_INSIDE, replace=False)
        ed.stops += [tr[k] + rng.uniform(-0.5, 0.5) * GUARD for k in inside]
        ed.stops += list(rng.uniform(0.0, tr[-1] + 0.1e-9, N_RANDOM))
        edges.append(ed)
        prev[deck] = ed
    return edges


def codes_from_crossings(edges: list[Edge], crossings: dict) -> dict:
    """Transistor-level code of every stop: the taps 1..16 whose rising crossing (VDD/2, s from
    the input's 50 % crossing) lies before it; thermometer string tap16 first."""
    codes, therms = [], []
    for i, ed in enumerate(edges):
        c = np.asarray(crossings[i])
        for s in ed.stops:
            bits = [bool(c[k] < s) for k in range(1, N_TAPS + 1)]
            therms.append("".join("1" if b else "0" for b in reversed(bits)))
            codes.append(sum(bits))
    return {"codes": codes, "therms": therms}


def transistor_codes(ch: dict, edges: list[Edge], corner: pdk.Corner = pdk.TYPICAL,
                     group: str = "verilog_compare") -> dict:
    """The start edges in ngspice at the lock control voltage, one deck per Edge.deck: crossing
    times per edge (from the input's 50 % crossing) and the code of every stop."""
    half = corner.vdd / 2
    decks, parts = [], {}
    for i, ed in enumerate(edges):
        parts.setdefault(ed.deck, []).append(i)
    for j, idx in sorted(parts.items()):
        pwl = ["0 0"]
        for i in idx:
            ed = edges[i]
            t = ed.t_rise
            pwl += [f"{t:.6e} 0", f"{t + ed.slope:.6e} {corner.vdd:g}",
                    f"{t + ed.slope + ed.t_high:.6e} {corner.vdd:g}",
                    f"{t + 2 * ed.slope + ed.t_high:.6e} 0"]
        last = edges[idx[-1]]
        t_end = last.t_rise + last.slope + last.t_high
        src = "VIN vin GND PWL(" + " ".join(pwl) + ")"
        ctl = [f"tran 1p {t_end:.6e} 0 {T_MAX_STEP:.3g}"]
        expect = []
        for n, i in enumerate(idx, 1):
            ctl.append(f"meas tran tin_r{i} when v(vin)={half:g} rise={n}")
            expect.append(f"tin_r{i}")
            for k in range(line.NTAPS):
                ctl.append(f"meas tran r{i}_{k} when v(tap{k})={half:g} rise={n}")
                expect.append(f"r{i}_{k}")
        decks.append(_deck(corner, ch["vctrl_lock_v"], src, "\n".join(ctl), f"edges_{j}", expect))
    runs = spice.run_decks(decks, group, progress=False)
    crossings = {}
    for (j, idx), r in zip(sorted(parts.items()), runs):
        for i in idx:
            crossings[i] = _edges(r, i)
    out = codes_from_crossings(edges, crossings)
    out["crossings_ps"] = {i: list(c * 1e12) for i, c in crossings.items()}
    return out


# ---------------------------------------------------------------------------
# the Verilog model
# ---------------------------------------------------------------------------
def _run(cmd, what: str, timeout: float = 300.0) -> str:
    p = subprocess.run([tools.require(cmd[0]), *cmd[1:]], capture_output=True, text=True, timeout=timeout)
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
def _compare_set(edges, tr, mdl, guard, which) -> dict:
    out = {"compared": 0, "excluded": 0, "agree": 0, "disagree": [], "codes_seen": [],
           "stop_min_ps": math.inf, "stop_max_ps": -math.inf, "nearest_compared_ps": math.inf}
    seen, n = set(), 0
    for i, ed in enumerate(edges):
        c = np.array(tr["crossings_ps"][i]) * 1e-12
        for s in ed.stops:
            if which(ed):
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
                        out["disagree"].append({"interval": n, "edge": i, "kind": ed.kind, "stop_ps": s * 1e12,
                                                "transistor": tr["therms"][n], "model": mdl["therms"][n],
                                                "nearest_tap_ps": dist * 1e12})
            n += 1
    out["codes_seen"] = sorted(seen)
    return out


def compare(edges: list[Edge], tr: dict, mdl: dict, guard: float = GUARD) -> dict:
    """Exact agreement of code and thermometer pattern outside the guard band around any
    transistor-level tap crossing (taps 1..16); inside it the pair is excluded and counted.
    The main figures cover the edges inside the model's validity ("first", "quiet"); the
    "tight" edges (history) are compared the same way and reported under "history"."""
    out = _compare_set(edges, tr, mdl, guard, lambda ed: ed.valid)
    out["guard_ps"] = guard * 1e12
    out["history"] = _compare_set(edges, tr, mdl, guard, lambda ed: not ed.valid)
    return out


def run(corner: pdk.Corner = pdk.TYPICAL, t_hold_wait_ps: float = 0.0) -> dict:
    t0 = time.time()
    ch = characterise(corner)
    edges = design_intervals(ch)
    tr = transistor_codes(ch, edges, corner)
    mdl = model_codes_by_slope(ch, edges, t_hold_wait_ps=t_hold_wait_ps)
    cmp_ = compare(edges, tr, mdl)
    # how far the model's tap times (characterisation x calibrated scale; D0 of the edge rate)
    # sit from the compare run's, per edge
    tap_err = []
    for i, ed in enumerate(edges):
        c = np.array(tr["crossings_ps"][i])
        key = _slope_key(ed.slope)
        d = np.array(ch["d_rise_ps"])
        d[0] = ch["tap_rise_by_slope_ps"][key][0]
        tap_err.append(float(np.max(np.abs(c - np.cumsum(d) * mdl["lock"][key]["scale"]))))
    res = {"characterisation": ch, "lock": mdl["lock"], "hold": mdl["hold"], "comparison": cmp_,
           "max_tap_time_difference_ps": max(e for e, ed in zip(tap_err, edges) if ed.valid),
           "history_tap_time_difference_ps": max([e for e, ed in zip(tap_err, edges) if not ed.valid], default=None),
           "per_edge_tap_difference_ps": tap_err,
           "edges": [{"deck": e.deck, "kind": e.kind, "t_rise_ps": e.t_rise * 1e12, "slope_ps": e.slope * 1e12,
                      "t_high_ps": e.t_high * 1e12, "n_stops": len(e.stops)} for e in edges],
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
             f"outside validity (start {T_REST_TIGHT * 1e12:g} ps behind the previous falling edge): tap time difference "
             f"{res['history_tap_time_difference_ps']:.3f} ps, {c['history']['compared']} compared, "
             f"{len(c['history']['disagree'])} disagree",
             f"({res['seconds']:.0f} s)"]
    return "\n".join(lines)


if __name__ == "__main__":
    r = run()
    print(summary(r))
    sys.exit(1 if r["comparison"]["disagree"] else 0)
