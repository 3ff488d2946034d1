"""The generated tables of the DLL's design note (docs/dll.md), each written by the code
that measures it between `<!-- name:begin/end -->` markers (egret_taps.docsec), from the
record docs/dll_runs.json: the figures of the DLL tests' last run (build/dll/test_dll_*.json,
written by tests/test_dll.py), with the commit they ran on.

    python -m egret_taps.views.dll_note            # the sections, from the committed record
    python -m egret_taps.views.dll_note --record   # first the record, from build/dll (after
                                                   # `pytest tests/test_dll.py`)

Sections:
  dll-lock    cold start at the short set (after layout): lock time, comparisons, static error, dither,
              detector offset, calibration power, bursts; the reversed pump beside it
  dll-hold    hold from two histories per corner: bursts, burst length, end-of-burst
              margin, step, drift and its largest excursion, kick, tuning slope, droop
              (the terms by magnitude), hold power; the row's figure per corner
  dll-burst   the burst deck (reference stopped) before and after layout: bursts, burst
              length, end-of-burst margin
  dll-slow    after layout at ss 1.08 V (-40, 27, 85 degC): the lock, and the detector's
              balance with vctrl forced (where its decision flips from up to dn)
tests/test_dll.py holds the sections to the record, and the record to the run (no stale table).
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from pathlib import Path

from egret_taps import docsec, pdk, spec

NOTE = pdk.REPO / "docs" / "dll.md"
RECORD = pdk.REPO / "docs" / "dll_runs.json"
BUILD_DLL = pdk.BUILD / "dll"

LOCK_KEYS = ("stage", "locked", "t_lock_us", "n_comparisons", "in_window", "vctrl_lock_v", "vctrl_end_v", "static_err_ps",
             "err_pp_ps", "pd_offset_ps", "p_line_cal_uw", "p_dll_cal_uw", "bursts", "t_end_us", "vdd")
HOLD_KEYS = ("bursts", "t_burst_us", "margin_ns", "step_mv", "drift_mv", "excursion_mv", "p_hold_line_nw",
             "p_hold_dll_nw")


def _num(x, fmt: str) -> str:
    if x is None:
        return "-"
    if isinstance(x, float) and not math.isfinite(x):
        return "inf" if x > 0 else ("-inf" if x < 0 else "nan")
    return format(x, fmt)


# ---------------------------------------------------------------------------
# The record (from the tests' JSON in build/dll)
# ---------------------------------------------------------------------------
def _load(name: str, build: Path) -> dict:
    p = build / f"{name}.json"
    if not p.exists():
        raise FileNotFoundError(f"{p} missing: run pytest tests/test_dll.py first")
    return json.loads(p.read_text())


def slim_lock(d: dict) -> dict:
    return {k: d.get(k) for k in LOCK_KEYS}


def slim_droop(d: dict) -> dict:
    hist = {h: {"hold": {k: hd["hold"].get(k) for k in HOLD_KEYS}, "droop_lsb": hd["droop_lsb"],
                "droop_parts_lsb": hd["droop_parts_lsb"], "p_hold_nw": hd["p_hold_nw"]}
            for h, hd in d["histories"].items()}
    return {"vdd": d["vdd"], "stage": d["stage"], "worst_history": d["worst_history"], "droop_lsb": d["droop_lsb"],
            "slope_ps_per_mv": d["slope_ps_per_mv"], "kick_uv_per_event": d["kick"]["kick_uv_per_event"],
            "kick_mv_1ms": d["kick_mv_1ms"], "p_cal_uw": d.get("p_cal_uw"), "p_hold_nw": d.get("p_hold_nw"),
            "p_avg_uw": d.get("p_avg_uw"), "histories": hist}


def slim_burst(d: dict) -> dict:
    return {k: d.get(k) for k in ("bursts", "t_burst_us", "margin_ns")}


def run_record(commit: str, build: Path = BUILD_DLL) -> dict:
    lock = _load("test_dll_lock_short", build)
    fault = _load("test_dll_lock_fault_cp_reversed", build)
    droop = _load("test_dll_droop", build)
    burst = _load("test_dll_burst", build)
    return {"commit": commit,
            "lock": {n: slim_lock(d) for n, d in lock.items()},
            "fault_cp_reversed": {**slim_lock(fault), "t_stop_us": fault.get("t_stop_us"),
                                  "vctrl_min_v": min(fault["vctrl_v"]), "vctrl_max_v": max(fault["vctrl_v"]),
                                  "err_max_ps": max(fault["err_total_ps"])},
            "droop": {n: slim_droop(d) for n, d in droop.items()},
            "burst": {st: {n: slim_burst(d) for n, d in dd.items()} for st, dd in burst.items()}}


# ---------------------------------------------------------------------------
# Tables (pure: record in, markdown out)
# ---------------------------------------------------------------------------
STAGE_LABEL = {"extracted": "pre-layout", "post_layout": "post-layout"}
STAGE_TEXT = {"extracted": "DLL schematic, line extracted",
              "post_layout": "DLL and line extracted, the tile's routing on the nets between them"}


def _lock_rows(lock: dict, stage: str) -> list[str]:
    """The lock-time row's lines (figure | corner | stage | value | limit | margin | pass), one
    per corner of a record's lock runs at one bench stage."""
    from egret_taps.benches import _dll
    row = spec.load()["dll_lock_time"]
    out = ["| figure | corner | stage | value | limit | margin | pass |", "|---|---|---|---|---|---|---|"]
    for n, d in lock.items():
        v = d["t_lock_us"]
        j = spec.Figure("dll_lock_time", n, v, stage=_dll.spec_stage(stage), vdd=d.get("vdd")).judged()
        out.append(f"| lock time from cold start (us) | {n} | {STAGE_LABEL[stage]} | {_num(v, '.3f')} | "
                   f"{row.project.text()} | {_num(j['margin'], '+.3f')} {row.unit} | {'PASS' if j['passed'] else 'FAIL'} |")
    return out


def lock_table(rec: dict) -> str:
    from egret_taps.benches import dll_lock
    stages = {d.get("stage", "extracted") for d in rec["lock"].values()}
    if len(stages) != 1:
        raise ValueError(f"the record's lock runs are of several stages: {sorted(stages)}")
    stage = stages.pop()
    out = [f"Commit {rec['commit']}, `pytest tests/test_dll.py` ({STAGE_TEXT[stage]}). Locked: "
           f">= {dll_lock.MIN_STAY} comparisons in a row inside +-{dll_lock.WINDOW_LSB:g} LSB; a deck that has "
           f"not locked runs to {dll_lock.T_STOP * 1e6:.3f} us.", ""] + _lock_rows(rec["lock"], stage)
    out += ["", "| corner | comparisons (in window) | vctrl at lock V | static error ps | dither p-p ps | "
            "detector offset ps | P calibrating uW (line + DLL) | bursts |", "|---|---|---|---|---|---|---|---|"]
    for n, d in rec["lock"].items():
        p = (d["p_line_cal_uw"] or 0) + (d["p_dll_cal_uw"] or 0) if d.get("p_line_cal_uw") is not None else None
        out.append(f"| {n} | {d['n_comparisons']} ({d['in_window']}) | {_num(d['vctrl_lock_v'], '.3f')} | "
                   f"{_num(d['static_err_ps'], '+.1f')} | {_num(d['err_pp_ps'], '.1f')} | "
                   f"{_num(d['pd_offset_ps'], '+.1f')} | {_num(p, '.0f')} | {d['bursts']} |")
    f = rec["fault_cp_reversed"]
    out += ["", f"Planted fault, charge pump reversed (typical, run to {_num(f['t_stop_us'], '.2f')} us, past the "
            f"healthy deck's end at {_num(rec['lock']['typical']['t_end_us'], '.3f')} us): {f['n_comparisons']} "
            f"comparisons, {f['in_window']} inside the window, total error at most {_num(f['err_max_ps'], '.0f')} ps, "
            f"vctrl between {_num(f['vctrl_min_v'] * 1e3, '+.1f')} and {_num(f['vctrl_max_v'] * 1e3, '+.1f')} mV "
            f"(the healthy loop: {_num(rec['lock']['typical']['vctrl_lock_v'], '.3f')} V at lock); locked: {f['locked']}."]
    return "\n".join(out)


def hold_table(rec: dict) -> str:
    from egret_taps.benches import dll_droop
    row = spec.load()["hold_droop"]
    out = ["| figure | corner | stage | value | limit | margin | pass |", "|---|---|---|---|---|---|---|"]
    for n, d in rec["droop"].items():
        j = spec.Figure("hold_droop", n, d["droop_lsb"], stage="schematic", vdd=d["vdd"]).judged()
        out.append(f"| hold droop over 1 ms (LSB), locked from {d['worst_history']} | {n} | pre-layout | "
                   f"{_num(d['droop_lsb'], '.3f')} | {row.project.text()} | {_num(j['margin'], '+.3f')} {row.unit} | "
                   f"{'PASS' if j['passed'] else 'FAIL'} |")
    out += ["", f"Per history (the hold node started {dll_droop.DV_HIST * 1e3:g} mV below or above the lock "
            f"voltage, {dll_droop.N_HIST} comparison(s), then the reference stopped): droop = |slope| x (|step| + "
            f"largest drift + |kick| x {dll_droop.RATE_TDC:.0e} starts/s x 1 ms).", "",
            "| corner | history | bursts | burst us | end margin ns | step mV | drift mV (end) | largest drift mV | "
            "kick uV/start | slope ps/mV | droop LSB (step + drift + kick) | P hold nW | P average uW |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for n, d in rec["droop"].items():
        for h, hd in d["histories"].items():
            o = hd["hold"]
            pt = hd["droop_parts_lsb"]
            out.append(f"| {n} | {h}{' (judged)' if h == d['worst_history'] else ''} | {o['bursts']} | "
                       f"{_num(o['t_burst_us'], '.3f')} | {_num(o['margin_ns'], '.2f')} | {_num(o['step_mv'], '+.3f')} | "
                       f"{_num(o['drift_mv'], '+.3f')} | {_num(o['excursion_mv'], '.3f')} | "
                       f"{_num(d['kick_uv_per_event'], '+.3f')} | {_num(d['slope_ps_per_mv'], '.2f')} | "
                       f"{_num(hd['droop_lsb'], '.3f')} ({pt['step']:.3f} + {pt['drift']:.3f} + {pt['kick']:.3f}) | "
                       f"{_num(hd['p_hold_nw'], '.1f')} | {_num(d['p_avg_uw'], '.2f')} |")
    return "\n".join(out)


def burst_table(rec: dict) -> str:
    from egret_taps.benches import dll_burst
    least = dll_burst.MARGIN_MIN * 1e9
    out = ["| figure | corner | stage | value | limit | margin | pass |", "|---|---|---|---|---|---|---|"]
    for st, dd in rec["burst"].items():
        for n, d in dd.items():
            m = d["margin_ns"]
            ok = d["bursts"] == 1 and m is not None and math.isfinite(m) and m >= least
            out.append(f"| end-of-burst margin (ns) | {n} | {STAGE_LABEL.get(st, st)} | {_num(m, '.3f')} | >= {least:g} | "
                       f"{_num(m - least, '+.3f')} ns | {'PASS' if ok else 'FAIL'} |")
    out += ["", "| corner | stage | bursts per calibrate | burst length us |", "|---|---|---|---|"]
    for st, dd in rec["burst"].items():
        for n, d in dd.items():
            out.append(f"| {n} | {STAGE_LABEL.get(st, st)} | {d['bursts']} | {_num(d['t_burst_us'], '.4f')} |")
    return "\n".join(out)


SLOW_SET = "ss_low"          # the PVT set of the DLL's slowest acquisition (ss, 1.08 V, three temperatures)


def slow_record(commit: str, build: Path = BUILD_DLL) -> dict:
    """The post-layout lock at the ss_low set (`python -m egret_taps.flow --set ss_low --only
    pex_dll`, part of make signoff) and the detector's balance there (benches.dll_offset, one
    file per corner, stage post_layout)."""
    names = [c.name for c in pdk.pvt_set(SLOW_SET)]
    lock = _load("pex_dll_lock_" + "_".join(names), build)
    offset = {n: _load(f"dll_offset_{n}_post_layout", build) for n in names}
    return {"commit": commit, "lock": {n: slim_lock(d) for n, d in lock.items()},
            "offset": {n: {"boundary": d["boundary"], "points": len(d["points"]),
                           "vforce_v": [min(p["vforce_v"] for p in d["points"]),
                                        max(p["vforce_v"] for p in d["points"])]}
                       for n, d in offset.items()}}


def slow_table(rec: dict) -> str:
    """Post-layout lock and detector balance at ss 1.08 V (the slowest acquisition)."""
    if "slow" not in rec:
        raise KeyError("the record has no ss_low runs: python -m egret_taps.views.dll_note --record-slow")
    sl = rec["slow"]
    out = [f"Commit {sl['commit']}, `python -m egret_taps.flow --set {SLOW_SET} --only pex_dll` (DLL and line "
           f"extracted, the tile's routing) and `python -m egret_taps.benches.dll_offset <corner> post_layout ...` "
           f"(vctrl forced, one comparison read per voltage).", ""] + _lock_rows(sl["lock"], "post_layout")
    out += ["", "| corner | comparisons (in window) | vctrl at lock V | static error ps | dither p-p ps | "
            "decision flips at total error ps | detector skew t16 - target ps |", "|---|---|---|---|---|---|---|"]
    for n, d in sl["lock"].items():
        b = sl["offset"].get(n, {}).get("boundary")
        flip = "-" if b is None else f"{b['err_total_ps']:+.1f} +- {b['err_total_ps_res']:.1f}"
        skew = "-" if b is None else f"{b['skew_ps']:+.1f} +- {b['skew_ps_res']:.1f}"
        out.append(f"| {n} | {d['n_comparisons']} ({d['in_window']}) | {_num(d['vctrl_lock_v'], '.3f')} | "
                   f"{_num(d['static_err_ps'], '+.1f')} | {_num(d['err_pp_ps'], '.1f')} | {flip} | {skew} |")
    return "\n".join(out)


SECTIONS = {"dll-lock": lock_table, "dll-hold": hold_table, "dll-burst": burst_table, "dll-slow": slow_table}


def _commit() -> str:
    return docsec.commit(pdk.REPO)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--record", action="store_true", help="record the last DLL test run (build/dll) first")
    ap.add_argument("--record-slow", action="store_true",
                    help=f"record the post-layout lock and detector balance at the {SLOW_SET} set (build/dll) first")
    args = ap.parse_args(argv)
    if args.record:
        old = json.loads(RECORD.read_text()) if RECORD.exists() else {}
        rec = run_record(_commit())
        if "slow" in old:
            rec["slow"] = old["slow"]       # its own runs, with their own commit
        RECORD.write_text(json.dumps(rec, indent=1) + "\n")
    if args.record_slow:
        rec = json.loads(RECORD.read_text())
        rec["slow"] = slow_record(_commit())
        RECORD.write_text(json.dumps(rec, indent=1) + "\n")
    if not RECORD.exists():
        raise FileNotFoundError(f"{RECORD} missing: run with --record after pytest tests/test_dll.py")
    rec = json.loads(RECORD.read_text())
    for name, fn in SECTIONS.items():
        docsec.write_section(NOTE, name, fn(rec))
    print(f"{NOTE.relative_to(pdk.REPO)} written from {RECORD.relative_to(pdk.REPO)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
