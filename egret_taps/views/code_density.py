"""Code-density test of the behavioural TDC model (verilog/egret_tdc.v) on Monte Carlo lines: the
second method of dnl_mc / inl_mc (issue 17).

The Monte Carlo bench (benches/line_dnl_inl.py) takes each sample's 17 tap times and computes
the end-point DNL/INL by differencing them (benches/_line.py dnl_inl). Here the same tap times
become the model's tap delays (D1_RISE .. D16_RISE = t_k - t_(k-1); the model's delay scale
fixed at 1, so its calibration moves nothing), and the model converts stop times swept
uniformly over the line: N_PER_CODE x 16 stops at the midpoints of equal bins from tap0's
crossing to tap16's (the span the DLL locks: the end-point definition's full scale). The codes
the model writes (taps 1..16 crossed) are counted, and

    LSB' = N / 16 hits,  DNL_k = h_(k-1) / LSB' - 1,  INL_k = sum_(j<k) h_j / LSB' - k,  k = 1..16

(code k-1 is the bin between tap k-1 and tap k). Code width and transition time in ps follow
from the bin: width_k = h_(k-1) x T/N, transition_k = sum_(j<k) h_j x T/N.

Quantisation, exact for a midpoint grid: the count below any transition is the number of
midpoints below it, within 1/2 of (t_k - t0)/(T/N), so each transition is within T/(2N) and each
width within T/N (one hit); in LSB: |INL error| <= 1/(2 N_PER_CODE), |DNL error| <=
1/N_PER_CODE. The model's delays are written to 1e-6 ps and its time unit rounds every delay
to 1 fs: 17 delays, <= 9 fs, against a bin of 2000 ps / N (1.25 ps at N_PER_CODE = 100).
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from . import verilog_model as vm

N_PER_CODE = 100                    # hits per code: DNL within 1/100 = 0.01 LSB, INL within 0.005 LSB
                                    # (~0.3 s of vvp per sample; the figures are 0.14 .. 0.27 LSB)
D0_PS = 100.0                       # ps, line input -> tap0 in the model (any positive delay: the
                                    # sweep starts at tap0's crossing, so it cancels)
MARGIN_PS = 300.0                   # ps, start stays high this long past tap16 (the falling edge
                                    # must not overtake the rising one: the model would warn)
OUT = vm.OUT / "code_density"
N_CODES = vm.N_TAPS                 # 16


class DensityError(ValueError):
    """Tap times the model cannot take, or a histogram that does not add up."""


def _check_taps(t_ps) -> np.ndarray:
    t = np.asarray(t_ps, dtype=float)
    if t.shape != (N_CODES + 1,):
        raise DensityError(f"expected {N_CODES + 1} tap times, got {t.shape}")
    if not np.all(np.isfinite(t)):
        raise DensityError(f"tap times not all numbers: {t}")
    if not np.all(np.diff(t) > 0):
        raise DensityError(f"tap times not increasing (a tap out of order or a negative delay): {t}")
    return t


def params_for(t_ps) -> dict:
    """The characterisation dict verilog_model.write_params takes, from one line's tap times (ps;
    any origin): rising delays d_k = t_k - t_(k-1), D0 = D0_PS; the falling delays the same (the
    conversion never sees a falling edge: start stays high past tap16); scale fixed at 1."""
    t = _check_taps(t_ps)
    d = [D0_PS] + list(np.diff(t))
    span = float(t[-1] - t[0])
    return {"corner": "monte_carlo_sample", "vctrl_lock_v": math.nan, "t_line_ps": span,
            "d_rise_ps": d, "d_fall_ps": d, "lsb_ps": span / N_CODES,
            "tap_rise_by_slope_ps": {vm._slope_key(vm.T_EDGE): [D0_PS]},
            "scale_min": 1.0, "scale_max": 1.0}


def sweep(t_ps, n_per_code: int = N_PER_CODE) -> vm.Edge:
    """One start edge and N = 16 n_per_code stops at the bin midpoints over tap0 .. tap16 (s,
    from the start's crossing, as the model's bench takes them)."""
    t = _check_taps(t_ps)
    span = t[-1] - t[0]
    n = N_CODES * n_per_code
    stops_ps = D0_PS + (np.arange(n) + 0.5) * span / n
    return vm.Edge(deck=0, kind="first", slope=vm.T_EDGE, t_rise=0.0,
                   t_high=(D0_PS + span + MARGIN_PS) * 1e-12, stops=list(stops_ps * 1e-12))


def from_histogram(h, span_ps: float) -> dict:
    """End-point DNL/INL, widths and transitions from the counts of codes 0..15."""
    h = np.asarray(h, dtype=float)
    if h.shape != (N_CODES,):
        raise DensityError(f"expected {N_CODES} code counts, got {h.shape}")
    n = h.sum()
    if n <= 0:
        raise DensityError("empty histogram")
    per = n / N_CODES
    bin_ps = span_ps / n
    cum = np.cumsum(h)
    return {"hits": int(n), "hits_per_code": per, "bin_ps": bin_ps,
            "dnl_lsb": (h / per - 1).tolist(), "inl_lsb": (cum / per - np.arange(1, N_CODES + 1)).tolist(),
            "width_ps": (h * bin_ps).tolist(), "transition_ps": (cum * bin_ps).tolist(),
            "dnl_worst_lsb": float(np.abs(h / per - 1).max()),
            "inl_worst_lsb": float(np.abs(cum / per - np.arange(1, N_CODES + 1)).max()),
            "dnl_tol_lsb": 1.0 / per, "inl_tol_lsb": 0.5 / per}


def histogram(codes, n_stops: int) -> np.ndarray:
    """Counts of codes 0..15; a stop coded 16 (past tap16) or a code out of range is an error:
    every stop lies before tap16's crossing."""
    c = np.asarray(codes, dtype=int)
    if len(c) != n_stops:
        raise DensityError(f"{len(c)} codes for {n_stops} stops")
    bad = c[(c < 0) | (c >= N_CODES)]
    if len(bad):
        raise DensityError(f"{len(bad)} codes outside 0..{N_CODES - 1} (first {bad[:5].tolist()})")
    return np.bincount(c, minlength=N_CODES)


def run_sample(t_ps, n_per_code: int = N_PER_CODE, out_dir: Path | None = None) -> dict:
    """The model's code density of one line (tap times in ps): params written, iverilog + vvp of
    verilog/egret_tdc_tb.v, the codes counted."""
    t = _check_taps(t_ps)
    out_dir = Path(out_dir or OUT)
    vm.write_params(params_for(t), out_dir / vm.PARAMS_VH)
    ed = sweep(t, n_per_code)
    m = vm.model_codes([ed], n_cal=2, out_dir=out_dir)
    therms = m["therms"]
    # a thermometer code: ones from tap1 up, then zeros (the model's flip-flops sample taps in order)
    for th, c in zip(therms, m["codes"]):
        if th != "0" * (N_CODES - c) + "1" * c:
            raise DensityError(f"code {c} with pattern {th} (not a thermometer code)")
    h = histogram(m["codes"], len(ed.stops))
    res = from_histogram(h, float(t[-1] - t[0]))
    res["counts"] = h.tolist()
    return res


def run_samples(samples: list[dict], n_per_code: int = N_PER_CODE, out_dir: Path | None = None) -> list[dict]:
    """run_sample for each Monte Carlo sample ({'seed', 't_ps', ...} as line_dnl_inl stores them)."""
    out_dir = Path(out_dir or OUT)
    out = []
    for s in samples:
        r = run_sample(s["t_ps"], n_per_code, out_dir / f"seed_{s['seed']}")
        r["seed"] = s["seed"]
        out.append(r)
    return out


# ---------------------------------------------------------------------------
# the cross-check against the bench
# ---------------------------------------------------------------------------
# The model's delays are the bench's tap times to 1e-6 ps and its time unit rounds each of the
# 17 delays to 1 fs: a transition can move by <= 9 fs, 0.7 % of a 1.25 ps bin. The quantisation
# bounds (1 hit per width, 1/2 hit per transition) get 5 % of a hit on top for that.
ROUNDING_HITS = 0.05
FIRST = "Monte Carlo tap times, differenced (benches/_line.py dnl_inl)"
SECOND = "Verilog model code density (egret_tdc.v, iverilog)"


def _worst(samples: list[dict], key: str) -> dict:
    return max(samples, key=lambda s: max(abs(x) for x in s[key]))


def checks(corner: str, data: dict, density: list[dict], stage: str = "schematic") -> tuple[list, list]:
    """(printed, rest): the bench's figures (worst |DNL|, |INL| over taps and samples) against the
    model's histogram over the same samples, and per code the bench's widths (1 + DNL_k) LSB' and
    transitions (k + INL_k) LSB' against the histogram's, in ps: printed for the bench's
    worst-DNL and worst-INL samples, `rest` for every other sample (held the same, not printed).
    `data`: the bench's result (dnl_worst_lsb, inl_worst_lsb, samples with seed, lsb_ps,
    dnl_lsb, inl_lsb); `density`: run_samples of the same samples."""
    from .. import crosscheck as X
    by_seed = {r["seed"]: r for r in density}
    samples = data["samples"]
    missing = [s["seed"] for s in samples if s["seed"] not in by_seed]
    if missing:
        raise DensityError(f"{corner}: no code density of samples {missing}")
    n = {r["hits_per_code"] for r in density}
    if len(n) != 1:
        raise DensityError(f"{corner}: samples swept with different hits per code {sorted(n)}")
    n = n.pop()
    rows = [X.Check("dnl_mc", corner, stage, data["dnl_worst_lsb"], max(by_seed[s["seed"]]["dnl_worst_lsb"] for s in samples),
                    FIRST, SECOND, rel_tol=0.0, abs_tol=(1 + ROUNDING_HITS) / n, unit="LSB",
                    part=f"worst |DNL| over 16 taps x {len(samples)} samples, rising edges",
                    why=f"code density quantisation: {n:g} hits per code, a width within 1 hit = {1 / n:.4g} LSB "
                        f"(+{ROUNDING_HITS:g} hit for the model's 1 fs rounding)"),
            X.Check("inl_mc", corner, stage, data["inl_worst_lsb"], max(by_seed[s["seed"]]["inl_worst_lsb"] for s in samples),
                    FIRST, SECOND, rel_tol=0.0, abs_tol=(0.5 + ROUNDING_HITS) / n, unit="LSB",
                    part=f"worst |INL| (end-point) over 16 taps x {len(samples)} samples, rising edges",
                    why=f"midpoint grid of {n:g} hits per code: a transition within 1/2 hit = {0.5 / n:.4g} LSB "
                        f"(+{ROUNDING_HITS:g} hit for the model's 1 fs rounding)")]
    show_width, show_trans = _worst(samples, "dnl_lsb")["seed"], _worst(samples, "inl_lsb")["seed"]
    printed, rest = list(rows), []
    for s in samples:
        h = by_seed[s["seed"]]
        b = h["bin_ps"]
        lsb = s["lsb_ps"]
        for k in range(N_CODES):
            w = X.Check("code_width", corner, stage, (1 + s["dnl_lsb"][k]) * lsb, h["width_ps"][k], FIRST, SECOND,
                        rel_tol=0.0, abs_tol=(1 + ROUNDING_HITS) * b, unit="ps",
                        part=f"seed {s['seed']}, code {k} (tap{k} -> tap{k + 1}, DNL_{k + 1})",
                        why=f"1 hit of {b:.4g} ps")
            t = X.Check("code_transition", corner, stage, (k + 1 + s["inl_lsb"][k]) * lsb, h["transition_ps"][k],
                        FIRST, SECOND, rel_tol=0.0, abs_tol=(0.5 + ROUNDING_HITS) * b, unit="ps",
                        part=f"seed {s['seed']}, tap{k + 1} from tap0 (INL_{k + 1})",
                        why=f"1/2 hit of {b:.4g} ps")
            (printed if s["seed"] == show_width else rest).append(w)
            (printed if s["seed"] == show_trans else rest).append(t)
    return printed, rest
