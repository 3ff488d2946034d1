"""DLL lock time, the second method: the cold-start lock waveform judged from three nets only,
tap0, tap16 and the reference, by rules written from the row's words (issue 17).

The first method is the lock bench (egret_taps.benches.dll_lock): its deck's control loop
stops the run once the row's `stay` count of comparisons in a row sits inside the window, and
its Python analysis finds the launches on the line's input `lin`, pairs tap0 and tap16 with
each launch and finds the lock point. This module uses none of that: it calls no function of
the bench and takes no constant from it. It reads the saved wave (`dll_lock.SAVE` holds `ref`
for it) through the project's one reader (egret_taps.wave), the row's conditions from the
specification (spec/egret_taps.yaml, dll_lock_time) and the calibrate edge from the deck's own
parameters (tcal, tedge).

Comparisons (own pairing, from the reference's edges): the line is launched by the reference's
high phase (the DLL's launch gate passes the reference to the line's input), so a comparison is
a high phase of the reference, from its rising edge r to its falling edge f, in which tap0
rises (after r, before f: the launch gate and the first dummy element take 0.5 ns at typical,
1.1 ns at slow-cold, of the 2 ns high phase) and falls only after f (the whole high phase went
down the line; the part of a high phase the gate lets through as a burst starts ends before f,
or starts too late to rise before it), and which is one of every PERIODS reference periods
(the row: "one comparison per 16 ns", four periods of the 250 MHz reference): the phase, counted
in reference periods from the first rising edge, that most such high phases share. Its
end-of-line edge is tap16's first rising edge after that tap0 edge and before the next
comparison's (none: the comparison is outside the window). Edges are the crossings of vdd/2.

Lock rule (the row: "locked: total delay within +-0.25 LSB of 2.0 ns and staying there";
"staying there: at least 16 comparisons in a row inside the window"; LSB = total / 16; the
time from the calibrate edge): the total delay of a comparison is t(tap16) - t(tap0); the
window is |total - 2.0 ns| <= 0.25 LSB (31.25 ps), edge included; the run locked at the first
comparison of its last unbroken stretch inside the window if that stretch reaches the end of
the run and holds at least 16 comparisons; the lock time is that comparison's tap16 edge less
the calibrate pulse's 50 % point (tcal + tedge / 2, the deck's parameters). The scan runs
forward (the bench's runs backward from the end).

The checks (`checks`) hold the bench's figures against the judge's: the number of comparisons,
locked or not, the lock time, the mean total delay over the locked comparisons, and where the
deck's own stop rule ended the run (the run's last sample, the bench's `t_end_us`): 12 ns (the
loop's evaluation delay, T_EVAL) after the launch of the 16th comparison in the window, which
the judge times by the reference's rising edge (lin lags it by the launch gate, up to 0.76 ns).
"""
from __future__ import annotations

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

from . import crosscheck as X
from . import spec, unmet, wave

NETS = ("tap0", "tap16", "ref")
_ROW = spec.load()["dll_lock_time"]
TOTAL = _ROW.condition("total_delay")          # s, 2.0 ns: what the line's 16 elements add up to
ELEMENTS = 16                                  # the row: "LSB = total / 16"
LSB = TOTAL / ELEMENTS                         # 125 ps
WINDOW = _ROW.condition("window") * LSB        # s, +-0.25 LSB = +-31.25 ps
STAY = int(_ROW.condition("stay"))             # comparisons in a row inside the window
HALF_PERIOD = 0.5 / _ROW.condition("reference")  # s, the reference's half period: the target, 2.0 ns
PERIODS = 4                                    # reference periods per comparison (the row's `stay`: "one
                                               # comparison per 16 ns", at 4 ns per period)
# s: the bench's reference must have this half period (the row's target) to 1 ps; a reference of
# another frequency or duty would make every comparison's target another number than TOTAL
REF_TOL = 1e-12
# s: the deck's control loop judges a comparison 12 ns after its launch (after tap16 has arrived,
# 2-3 ns after the launch, and before the next launch 16 ns after it) and, in lock, stops there
T_EVAL = 12e-9


class LockJudgeError(ValueError):
    """A wave the judge cannot read as a lock run (a net missing, no comparison, a reference
    that is not the row's)."""


def calibrate_edge(deck_text: str) -> float:
    """The calibrate pulse's 50 % point from the deck's parameters: tcal + tedge / 2 (s)."""
    par = {}
    for name in ("tcal", "tedge"):
        m = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", deck_text, re.M | re.I)
        if not m:
            raise LockJudgeError(f"deck has no `.param {name}=`: the calibrate edge is unknown")
        par[name] = float(m.group(1))
    return par["tcal"] + par["tedge"] / 2


def edges(w: dict, vdd: float) -> dict:
    """Rising and falling crossings of vdd/2 of tap0, tap16 and ref (s): {net: {rise, fall}}."""
    missing = [n for n in ("time",) + NETS if n not in w]
    if missing:
        raise LockJudgeError(f"the wave has no {missing} (has {sorted(w)})")
    out = {}
    for net in NETS:
        tc, d = wave.crossings(w["time"], w[net], vdd / 2)
        out[net] = {"rise": tc[d == 1], "fall": tc[d == -1]}
    return out


def _after(times: np.ndarray, t: float) -> int:
    """Index of the first of the sorted `times` strictly after t (len(times) if none)."""
    return int(np.searchsorted(times, t, side="right"))


def pair(e: dict) -> list[dict]:
    """The comparisons (module docstring): per launching high phase of the reference its
    edges {ref_rise, ref_fall, tap0_rise, tap0_fall, tap16_rise} (s; tap16_rise NaN: none)."""
    rr, rf = (np.sort(np.asarray(e["ref"][k], float)) for k in ("rise", "fall"))
    t0r, t0f = (np.sort(np.asarray(e["tap0"][k], float)) for k in ("rise", "fall"))
    t16r = np.sort(np.asarray(e["tap16"]["rise"], float))
    out = []
    for r in rr:
        j = _after(rf, r)
        if j == len(rf):
            break                       # the run ended inside this high phase
        f = rf[j]
        for a in t0r[(t0r > r) & (t0r < f)]:
            i = _after(t0f, a)
            if i < len(t0f) and t0f[i] > f:
                out.append({"ref_rise": float(r), "ref_fall": float(f), "tap0_rise": float(a),
                            "tap0_fall": float(t0f[i])})
                break
    if out:
        # the launching phase: reference periods from the first rising edge, modulo PERIODS
        period = 2 * HALF_PERIOD
        phase = [int(round((c["ref_rise"] - rr[0]) / period)) % PERIODS for c in out]
        main = max(set(phase), key=phase.count)
        out = [c for c, ph in zip(out, phase) if ph == main]
    for k, c in enumerate(out):
        nxt = out[k + 1]["tap0_rise"] if k + 1 < len(out) else math.inf
        i = _after(t16r, c["tap0_rise"])
        c["tap16_rise"] = float(t16r[i]) if i < len(t16r) and t16r[i] < nxt else math.nan
    return out


def judge(comps: list[dict], t_cal: float) -> dict:
    """The lock rule (module docstring) over the comparisons in time order."""
    if not comps:
        raise LockJudgeError("no comparison: tap0 never carried a high phase of the reference")
    half = np.array([c["ref_fall"] - c["ref_rise"] for c in comps])
    if np.max(np.abs(half - HALF_PERIOD)) > REF_TOL:
        raise LockJudgeError(f"the reference's half period is {half.min() * 1e9:.4f}..{half.max() * 1e9:.4f} ns, "
                             f"not the row's {HALF_PERIOD * 1e9:g} ns")
    total = np.array([c["tap16_rise"] - c["tap0_rise"] for c in comps])
    inside = [bool(abs(x - TOTAL) <= WINDOW) for x in total]     # NaN compares False: outside
    start = None                 # first comparison of the current stretch inside the window
    for k, ok in enumerate(inside):
        if not ok:
            start = None
        elif start is None:
            start = k
    n = len(comps)
    locked = start is not None and n - start >= STAY
    res = {"n": n, "total_ps": [x * 1e12 for x in total], "inside": inside, "n_inside": int(sum(inside)),
           "locked": locked, "t_cal_s": t_cal, "last_err_ps": float((total[-1] - TOTAL) * 1e12)}
    if not locked:
        res.update(t_lock_us=math.inf, k_lock=None)
        return res
    res.update(k_lock=start, t_lock_us=float((comps[start]["tap16_rise"] - t_cal) * 1e6),
               mean_total_ps=float(np.mean(total[start:]) * 1e12),
               # where the deck's loop, counting from the lock comparison, reached STAY in a row
               t_stop_rule_us=float((comps[start + STAY - 1]["ref_rise"] + T_EVAL) * 1e6))
    return res


def judge_wave(path: str | Path, vdd: float, deck_text: str | None = None) -> dict:
    """Judge a lock run's saved wave (`lock.txt`; the deck beside it, `deck.sp`, gives the
    calibrate edge unless `deck_text` is given). Adds the comparisons' edges and the wave's end."""
    path = Path(path)
    if deck_text is None:
        deck = path.parent / "deck.sp"
        if not deck.exists():
            raise LockJudgeError(f"no deck beside {path}: the calibrate edge is unknown")
        deck_text = deck.read_text()
    w = wave.load(path)
    comps = pair(edges(w, vdd))
    res = judge(comps, calibrate_edge(deck_text))
    res.update(comparisons=comps, t_end_us=float(w["time"][-1] * 1e6))
    return res


# ---------------------------------------------------------------------------
# The cross-check: the bench's figures against the judge's
# ---------------------------------------------------------------------------
WHY_COUNT = "the same launches: the count is exact"
WHY_T = ("the same tap16 edge, read from the same samples, from the calibrate pulse's 50 % point (15 ps "
         "after the bench's tcal): 0.1 ns allowed, against 16 ns between comparisons")
WHY_TOTAL = ("t16 - t0 of the same edges from the same samples (the interpolations agree to < 0.001 ps): 0.5 ps "
             "allowed, against the 31.25 ps window")
WHY_STOP = ("the loop stops at the first sample after 12 ns past the 16th comparison's launch on lin, "
            "which follows the reference by the launch gate (0.33 / 0.47 / 0.76 ns at fast-hot / typical / "
            "slow-cold after layout), with a 100 ps maximum step: 1 ns allowed, against 16 ns between comparisons")


def checks(bench: dict, judged: dict, corner: str, stage: str, part: str = "") -> list[X.Check]:
    """The bench's figures (dll_lock.result: n_comparisons, locked, t_lock_us, static_err_ps,
    err_total_ps, t_end_us) against the judge's. A disagreement on locked or not is a failing
    check (its values inf)."""
    p = (part + "; " if part else "")
    mk = lambda fig, first, second, m1, m2, abs_tol, unit, what, why: X.Check(
        fig, corner, stage, float(first), float(second), m1, m2, rel_tol=0.0, abs_tol=abs_tol,
        unit=unit, part=p + what, why=why)
    out = [mk("dll_lock_time: comparisons", bench["n_comparisons"], judged["n"], "launches on lin",
              "reference high phases carried by tap0", 0.0, "", "comparisons in the run", WHY_COUNT)]
    b_lock, j_lock = bool(bench["locked"]), bool(judged["locked"])
    if b_lock != j_lock:
        out.append(mk("dll_lock_time", bench["t_lock_us"], judged["t_lock_us"], "dll_lock", "judge (tap0/tap16/ref)",
                      1e-4, "us", f"locked: bench {b_lock}, judge {j_lock}", WHY_T))
        return out
    if not b_lock:
        out.append(mk("dll_lock_time: last total error", bench["err_total_ps"][-1], judged["last_err_ps"],
                      "dll_lock t16 - t0 - 2 ns", "judge t16 - t0 - 2 ns", 0.5, "ps",
                      "not locked by the horizon (both): the last comparison, rising edges", WHY_TOTAL))
        return out
    out += [
        mk("dll_lock_time", bench["t_lock_us"], judged["t_lock_us"], "dll_lock (lock point, tap16 - tcal)",
           "judge (tap0/tap16/ref, forward scan)", 1e-4, "us",
           "locked; tap16 rising edge of the lock comparison, from the calibrate edge", WHY_T),
        mk("dll_lock_time: total delay in lock", TOTAL * 1e12 + bench["static_err_ps"], judged["mean_total_ps"],
           "dll_lock 2 ns + static error", "judge mean t16 - t0", 0.5, "ps",
           "mean over the locked comparisons, rising edges", WHY_TOTAL),
        mk("dll_lock_time: deck end", bench["t_end_us"], judged["t_stop_rule_us"], "in-deck stop rule (last sample)",
           f"judge: {STAY}th comparison in the window + 12 ns", 1e-3, "us",
           "where the control loop ended the run", WHY_STOP),
    ]
    return out


# ---------------------------------------------------------------------------
# Stored results: per-comparison edge times and the bench's figures (tests/cases/second_methods/)
# ---------------------------------------------------------------------------
FIXTURE = Path(__file__).resolve().parent.parent / "tests" / "cases" / "second_methods" / "dll_lock.json"
BENCH_KEYS = ("n_comparisons", "locked", "t_lock_us", "static_err_ps", "t_end_us")
# per comparison: the reference's edges around its launching high phase (the falling edge before
# it and the rising edge after it too: the low phases either side, which a judge reading the
# falling edges as rising would take for high phases), tap0's and tap16's edges
COLUMNS = ("ref_fall_before", "ref_rise", "ref_fall", "ref_rise_after", "tap0_rise", "tap0_fall", "tap16_rise",
           "tap16_fall")


def _nearest(times: np.ndarray, t: float, after: bool) -> float:
    """The first of the sorted `times` after t (after=True) or the last before it, NaN if none."""
    if after:
        i = _after(times, t)
        return float(times[i]) if i < len(times) else math.nan
    i = int(np.searchsorted(times, t, side="left")) - 1
    return float(times[i]) if i >= 0 else math.nan


def stored_run(d: dict) -> dict:
    """One lock run (dll_lock.result's dict: corner, stage, vdd and its wave on disk) as the
    stored case: the bench's figures (dll_lock.analyse of the wave, at this commit) and, per
    comparison the judge found, the edge times of COLUMNS (ns, to 1 fs), with the calibrate edge."""
    from .benches import dll_lock          # the first method, for the stored case only
    path = Path(d["wave"])
    w = wave.load(path)
    d = {**d, **dll_lock.analyse(w, d["vdd"])}
    e = edges(w, d["vdd"])
    rows = []
    for c in pair(e):
        c = dict(c, ref_fall_before=_nearest(e["ref"]["fall"], c["ref_rise"], after=False),
                 ref_rise_after=_nearest(e["ref"]["rise"], c["ref_fall"], after=True),
                 tap16_fall=(_nearest(e["tap16"]["fall"], c["tap16_rise"], after=True)
                             if math.isfinite(c["tap16_rise"]) else math.nan))
        rows.append([None if not math.isfinite(c[k]) else round(c[k] * 1e9, 6) for k in COLUMNS])
    bench = {k: d.get(k) for k in BENCH_KEYS}
    bench["err_last_ps"] = d["err_total_ps"][-1]
    return {"corner": d["corner"], "stage": d["stage"], "vdd": d["vdd"],
            "t_cal_s": calibrate_edge((path.parent / "deck.sp").read_text()),
            "bench": bench, "columns_ns": list(COLUMNS), "comparisons": rows}


def edges_from_rows(rows: list, swap_taps: bool = False, swap_direction: bool = False) -> dict:
    """Edge lists of a stored run (the inverse of stored_run's rows); `swap_taps` reads tap16
    as tap0 and tap0 as tap16, `swap_direction` falling edges as rising and rising as falling
    on all three nets (the two tampered trials of the stored test)."""
    a = np.array([[np.nan if x is None else x for x in r] for r in rows], float) * 1e-9
    col = {k: a[:, i] for i, k in enumerate(COLUMNS)}
    e = {"ref": {"rise": np.union1d(col["ref_rise"], col["ref_rise_after"]),
                 "fall": np.union1d(col["ref_fall_before"], col["ref_fall"])},
         "tap0": {"rise": col["tap0_rise"], "fall": col["tap0_fall"]},
         "tap16": {"rise": col["tap16_rise"], "fall": col["tap16_fall"]}}
    if swap_taps:
        e["tap0"], e["tap16"] = e["tap16"], e["tap0"]
    if swap_direction:
        e = {n: {"rise": v["fall"], "fall": v["rise"]} for n, v in e.items()}
    return {n: {k: np.sort(v[np.isfinite(v)]) for k, v in d.items()} for n, d in e.items()}


def stored_bench(run: dict) -> dict:
    """The stored bench figures in the form `checks` reads."""
    b = dict(run["bench"])
    b["t_lock_us"] = math.inf if b["t_lock_us"] is None else b["t_lock_us"]
    b["err_total_ps"] = [b["err_last_ps"]]
    return b


def write_fixture(lock_json: Path, reversed_pump_json: Path, out: Path = FIXTURE) -> Path:
    """tests/cases/second_methods/dll_lock.json from the lock fixture's results (tests/test_dll.py
    writes build/dll/test_dll_lock_short.json and test_dll_lock_fault_cp_reversed.json, each
    run's wave still in its run folder)."""
    data = json.loads(Path(lock_json).read_text())
    reversed_pump = json.loads(Path(reversed_pump_json).read_text())
    runs = {n: stored_run(d) for n, d in data.items()}
    runs["typical_cp_reversed"] = stored_run(reversed_pump)
    doc = {"made_by": f"python -m egret_taps.lock_judge {lock_json.name} {reversed_pump_json.name} (egret_taps.lock_judge."
                      f"write_fixture, from tests/test_dll.py's lock_runs), commit {unmet.commit_of(exclude=FIXTURE.parent)}",
           "what": "per lock run: the bench's figures (dll_lock) and, per comparison the judge found, the edge "
                   "times (ns) of ref, tap0 and tap16; tap16_fall: tap16's falling edge after its rising one",
           "runs": runs}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(dumps(doc))
    return out


def dumps(doc) -> str:
    """JSON with every innermost list (a comparison's edge times) on one line."""
    text = json.dumps(doc, indent=1)
    return re.sub(r"\[\s*([^\[\]{}]*?)\s*\]", lambda m: "[" + re.sub(r"\s*\n\s*", " ", m.group(1)) + "]", text) + "\n"


def main(argv: list[str]) -> int:
    from .benches import _dll as D
    if len(argv) not in (0, 2):
        print("usage: python -m egret_taps.lock_judge [LOCK_JSON REVERSED_PUMP_JSON] (default: build/dll/"
              "test_dll_lock_short.json build/dll/test_dll_lock_fault_cp_reversed.json)", file=sys.stderr)
        return 2
    paths = [Path(a) for a in argv] or [D.OUT_DIR / "test_dll_lock_short.json",
                                        D.OUT_DIR / "test_dll_lock_fault_cp_reversed.json"]
    for p in paths:
        if not p.exists():
            print(f"missing {p}: run pytest tests/test_dll.py first", file=sys.stderr)
            return 2
    print(write_fixture(*paths))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
