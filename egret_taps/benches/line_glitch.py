"""Tap multiplexer: glitch check while the code switches with the input clock running.

Bench: xschem/egret_line_tb_glitch.sch: ideal clock vin -> egret_line16 (locked: Vctrl from
line_taps' lock loop at the same corner) -> 17 taps (next element + one mux NAND input + CWIRE)
-> egret_tapmux -> out (COUT); the control-bit driver egret_tapdrv is clocked by the multiplexer's
clksw (= tap16 delayed: the input's rising edge has reached the end of the line) and gets the
binary code b3..b0 from ideal PWL sources, which change in the low phase of the input, far from
the sampling edge (the code must be synchronous: stable around clksw's rising edge).

Code sequence (full form, figures()): 0 -> 1 -> ... -> 15 (every single step up), 15 -> ... -> 0
(every single step down), then the jumps of JUMPS (0 <-> 15 included); one code change per input
cycle, split into decks of SEGMENT cycles. Short form (tests): QUICK_TYPICAL at typical,
QUICK_EXTREME at the other corners (the widest jumps both ways and the single steps at the long end
of the return chain). Input clock per corner: high time from the measured clksw timing (high_time),
period = high time + growth of the pulse along the line + 0.8 ns.

Checks on the multiplexer output, from the waveform (wrdata, post-processed here):
  * exactly one rising and one falling 50 % crossing per input cycle, and as many crossings of
    20 % and 80 % of VDD as of 50 % (no runt pulse that misses the middle);
  * no pulse (high or low) narrower than MIN_PULSE;
  * the output follows the code: the rising edge in every cycle is the selected tap's edge plus the
    multiplexer delay of that code (within SELECT_TOL of the steady-state value).
Timing margins per code change (from the S and T waveforms, 50 % crossings):
  m_order1 = earliest S falling  - latest T rising   (old post-turn back to turn before pass)
  m_order2 = earliest T falling  - latest S rising   (new post-turn only after the turn cells)
  m_open   = first control edge  - rise of the highest involved tap at its cell
  m_close  = fall of the lowest involved tap         - last control edge
all > 0 for a glitch-free switch (docs/line.md); the worst of each is reported.
"""
from __future__ import annotations

import math
import re
from typing import Callable, Sequence

import numpy as np

from .. import line, pdk, spec, spice, wave, xschem
from . import _line as L
from . import line_taps

T0 = 0.3e-9
T_EDGE = 30e-12
MIN_PULSE = 0.25e-9      # stated minimum pulse width at the output (2 LSB)
SELECT_TOL = 20e-12
JUMPS = [(0, 15), (15, 0), (0, 8), (8, 15), (15, 7), (7, 12), (12, 3), (3, 0)]
SEGMENT = 12             # cycles per deck (full form)
# short form (tests): the widest jumps both ways, the single steps at the long end of the return
# chain (14 <-> 15), and at typical also steps at the short end and mid-scale; each list is one deck
QUICK_TYPICAL = ([0, 15, 0, 14, 15], [15, 1, 0, 8, 7])
QUICK_EXTREME = ([0, 15, 14], [14, 15, 0])
CODE_CHANGE_AT = 0.4     # fraction of the low phase after the input's falling edge
TSTEP = "20p"            # max time step: 20 ps (10 ps moves the slowest edge by < 20 ps, costs 2x)


def sequence(quick: bool = False) -> list[int]:
    """Code per input cycle (full form). codes[0] is the driver's initial state."""
    if quick:
        return [c for seg in QUICK_TYPICAL for c in seg]
    seq = list(range(0, 16)) + list(range(14, -1, -1))      # every single step up, then down
    for a, b in JUMPS:
        if seq[-1] != a:
            seq.append(a)
        seq.append(b)
    return seq


def segments(codes: list[int], n: int = SEGMENT) -> list[list[int]]:
    """Split a code sequence into decks of at most n cycles; each starts at the previous one's last
    code (its initial state), so every change of the sequence is simulated exactly once."""
    out, i = [], 0
    while i < len(codes) - 1:
        out.append(codes[i:i + n])
        i += n - 1
    return out


def plan(corner: pdk.Corner, quick: bool) -> list[list[int]]:
    if not quick:
        return segments(sequence(False))
    return [list(s) for s in (QUICK_TYPICAL if L.is_typical(corner) else QUICK_EXTREME)]


def pwl_bits(codes: list[int], tper: float, thigh: float, vdd: float) -> list[str]:
    """PWL text of b0..b3: the code of cycle n is set in the low phase of cycle n-1."""
    t_change = [T0 + (n - 1) * tper + thigh + CODE_CHANGE_AT * (tper - thigh) for n in range(len(codes))]
    out = []
    for bit in range(4):
        pts = [(0.0, ((codes[0] >> bit) & 1) * vdd)]
        for n in range(1, len(codes)):
            old, new = (codes[n - 1] >> bit) & 1, (codes[n] >> bit) & 1
            if old != new:
                pts += [(t_change[n], old * vdd), (t_change[n] + 50e-12, new * vdd)]
        out.append("pwl(" + " ".join(f"{t:.5g} {v:.4g}" for t, v in pts) + ")")
    return out


SAVE = (["time", "mux_out", "clksw", "vin"] + [f"tap{k}" for k in range(L.NTAPS)]
        + [f"s{i}" for i in range(line.NCODES)] + [f"t{j}" for j in range(1, L.NTAPS)])


def glitch_deck(corner: pdk.Corner, vctrl: float, tper: float, codes: list[int], name: str,
                edit: Callable[[str], str] | None = None, thigh: float = 4e-9) -> spice.Deck:
    """`edit`: applied to a copy of the bench netlist (a test's planted fault)."""
    body = xschem.bench_netlist(L.TB_GLITCH)
    if edit is not None:
        body = edit(body)
    for bit, pwl in enumerate(pwl_bits(codes, tper, thigh, corner.vdd)):
        body, n = re.subn(rf"^VB{bit}\s+b{bit}\s+GND\s+0\s*$", f"VB{bit} b{bit} GND {pwl}", body,
                                        flags=re.M)
        if n != 1:
            raise xschem.XschemError(f"VB{bit} not found in {L.TB_GLITCH}")
    # operating-point hints for the driver's latches (bistable: the solver needs a side), at codes[0]
    hint = []
    for i in range(line.NCODES - 1):
        q = corner.vdd if codes[0] <= i else 0.0
        nq = corner.vdd - q
        hint.append(f"v(xdrv.xff{i}.m1)={q:g} v(xdrv.xff{i}.m2)={nq:g} v(xdrv.xff{i}.m3)={q:g} "
                    f"v(xdrv.xff{i}.s1)={nq:g} v(xdrv.q{i})={q:g} v(xdrv.qb{i})={nq:g}")
    body = ".nodeset " + " ".join(hint) + "\n" + body
    t_stop = T0 + len(codes) * tper
    vecs = " ".join(f"v({v})" if v != "time" else "" for v in SAVE[1:])
    control = (f"set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
               f"tran {TSTEP} {t_stop:.5g}\n"
               f"wrdata wave.txt {vecs}\n"
               f"echo RESULT done 1\n")
    params = dict(vctrl=vctrl, t0=T0, tedge=T_EDGE, thigh=thigh, tper=tper, cwire=L.CWIRE, cout=L.COUT)
    return L.deck(L.TB_GLITCH, corner, params, control, name, expect=["done"], body=body)


# ---------------------------------------------------------------------------
# Post-processing (pure: waveform arrays in, checks and margins out)
# ---------------------------------------------------------------------------
# the one waveform reader and its crossings (egret_taps.wave)
load_wave = wave.load
crossings = wave.crossings
first_edge = wave.first_edge


def analyse(w: dict, codes: list[int], tper: float, vdd: float, thigh: float) -> dict:
    t = w["time"]
    half = vdd / 2
    n_cyc = len(codes)
    starts = T0 + tper * np.arange(n_cyc)
    tap_r = np.array([[first_edge(t, w[f"tap{k}"], half, 1, s, s + tper) or np.nan for k in range(L.NTAPS)]
                      for s in starts])
    tap_f = np.array([[first_edge(t, w[f"tap{k}"], half, -1, tap_r[n, k], tap_r[n, k] + 2 * tper) or np.nan
                       for k in range(L.NTAPS)] for n in range(n_cyc)])
    # cycle 0 is the initialisation cycle (the driver settles from its operating point): the output is
    # checked from the start of cycle 1, where the first code change is sampled, to the end
    t1 = starts[1]
    keep = t >= t1
    tk, vk = t[keep], w["mux_out"][keep]
    out50, dir50 = crossings(tk, vk, half)
    out20, _ = crossings(tk, vk, 0.2 * vdd)
    out80, _ = crossings(tk, vk, 0.8 * vdd)
    rises = out50[dir50 == 1]
    problems = []
    if len(rises) != n_cyc - 1:
        problems.append(f"{len(rises)} rising output edges in {n_cyc - 1} input cycles")
    if not (len(out20) == len(out50) == len(out80)):
        problems.append(f"runt pulse: {len(out20)}/{len(out50)}/{len(out80)} crossings of 20/50/80 % VDD")
    widths = np.diff(out50)
    hi_w = widths[dir50[:-1] == 1]
    lo_w = widths[dir50[:-1] == -1]
    min_pulse = float(widths.min()) if len(widths) else math.nan
    if len(widths) and min_pulse < MIN_PULSE:
        k = int(np.argmin(widths))
        problems.append(f"pulse of {min_pulse * 1e12:.0f} ps at {out50[k] * 1e9:.3f} ns (< {MIN_PULSE * 1e12:.0f} ps)")
    # selection: rising edge of cycle n comes from the code sampled in cycle n-1
    sel = []
    for n in range(1, min(n_cyc, len(rises) + 1)):
        c = codes[n - 1]
        sel.append((n, c, float(rises[n - 1] - tap_r[n, c])))
    sel_arr = np.array([(c, d) for _, c, d in sel]) if sel else np.zeros((0, 2))
    fit = resid = None
    if len(sel_arr) >= 2 and len(set(sel_arr[:, 0])) >= 2:
        fit = np.polyfit(sel_arr[:, 0], sel_arr[:, 1], 1)
        resid = sel_arr[:, 1] - np.polyval(fit, sel_arr[:, 0])
        bad = np.abs(resid) > SELECT_TOL
        for (n, c, d), r in zip(sel, resid):
            if abs(r) > SELECT_TOL:
                problems.append(f"cycle {n}: output edge {r * 1e12:+.0f} ps off the code-{c} path")
        if fit[0] <= 0:
            problems.append("multiplexer delay does not increase with the code")
    # timing of every code change
    changes = []
    for n in range(1, n_cyc):
        k, h = codes[n - 1], codes[n]
        if k == h:
            continue
        clk = first_edge(t, w["clksw"], half, 1, starts[n], starts[n] + tper)
        if clk is None:
            problems.append(f"cycle {n}: no clksw edge")
            continue
        win = (clk, clk + tper / 2)
        lo, hi = min(k, h), max(k, h)
        s_dir = -1 if h > k else 1
        s_edges = [first_edge(t, w[f"s{i}"], half, s_dir, *win) for i in range(lo, hi)]
        t_lh = first_edge(t, w[f"t{k + 1}"], half, 1, *win)
        t_hl = first_edge(t, w[f"t{h + 1}"], half, -1, *win)
        if None in s_edges or t_lh is None or t_hl is None:
            problems.append(f"cycle {n}: control bits of {k} -> {h} did not all switch")
            continue
        ctrl = s_edges + [t_lh, t_hl]
        chain = (fit[0] * (hi - lo)) if fit is not None else 0.0
        ev = {"cycle": n, "from": k, "to": h, "clk_ns": clk * 1e9,
              "t_T_LH_ns": t_lh * 1e9, "t_T_HL_ns": t_hl * 1e9,
              "t_S_first_ns": min(s_edges) * 1e9, "t_S_last_ns": max(s_edges) * 1e9,
              # old post-turn back to turn before any S moves; new post-turn after every S
              "m_order1_ps": (min(s_edges) - t_lh) * 1e12, "m_order2_ps": (t_hl - max(s_edges)) * 1e12,
              # all involved taps high at the lowest involved cell while the bits move
              "m_open_ps": (min(ctrl) - (tap_r[n, hi] + chain)) * 1e12,
              "m_close_ps": (tap_f[n, lo] - max(ctrl)) * 1e12,
              "sequence_ps": (max(ctrl) - min(ctrl)) * 1e12}
        changes.append(ev)
    worst = {}
    for key in ("m_order1_ps", "m_order2_ps", "m_open_ps", "m_close_ps"):
        if changes:
            e = min(changes, key=lambda x: x[key])
            worst[key] = {"value": e[key], "change": f"{e['from']}->{e['to']}", "cycle": e["cycle"]}
    return {"problems": problems, "glitch_free": not problems, "n_cycles": n_cyc,
            "n_rising": int(len(rises)), "n_crossings_20_50_80": [len(out20), len(out50), len(out80)],
            "min_pulse_ps": min_pulse * 1e12, "min_high_ps": float(hi_w.min() * 1e12) if len(hi_w) else None,
            "min_low_ps": float(lo_w.min() * 1e12) if len(lo_w) else None,
            "mux_delay_fit_ps": [float(fit[1] * 1e12), float(fit[0] * 1e12)] if fit is not None else None,
            "mux_delay_resid_max_ps": float(np.abs(resid).max() * 1e12) if resid is not None else None,
            "selection": [{"cycle": n, "code": c, "delay_ps": d * 1e12} for n, c, d in sel],
            "changes": changes, "worst": worst, "codes": codes, "tper_ns": tper * 1e9, "thigh_ns": thigh * 1e9}


def high_time(taps: dict) -> float:
    """Input high time: clksw comes t_clk after tap0's edge (line + replica chain); the control
    sequence takes about half the replica chain's delay again; 0.3 ns margin; rounded up to 0.1 ns."""
    t_clk = taps["clksw_from_tap0_ps"] * 1e-12
    return math.ceil((t_clk + 0.5 * (t_clk - T_TOTAL_LINE) + 0.3e-9) / 0.1e-9) * 0.1e-9


T_TOTAL_LINE = L.T_TOTAL


def run(corners: Sequence[pdk.Corner], taps: dict, quick: bool = False, edit: Callable[[str], str] | None = None,
        label: str | None = None, codes: list[int] | None = None, group: str = "line_glitch") -> dict:
    """Glitch check per corner; `taps` = line_taps.run() results of the same corners (lock point,
    pulse growth, clksw timing). `codes` (one sequence) overrides the plan. `edit` (with its
    `label` for the deck names and the report): a test's patch of a copy of the bench netlist."""
    decks, index = [], []
    for c in corners:
        tp = taps[c.name]
        thigh = high_time(tp)
        growth = max(tp["pulse_growth_ps"], 0.0) * 1e-12
        tper = math.ceil((thigh + growth + 0.8e-9) / 0.5e-9) * 0.5e-9
        segs = [codes] if codes else plan(c, quick)
        for j, seg in enumerate(segs):
            name = c.name + (f"_{label}" if label else "") + ("_quick" if quick else "") + f"_{j}"
            decks.append(glitch_deck(c, tp["vctrl_lock_v"], tper, seg, name, edit=edit, thigh=thigh))
            index.append((c, tper, thigh, seg))
    results = spice.run_decks(decks, group, progress=False)
    parts: dict = {}
    for (c, tper, thigh, seg), r in zip(index, results):
        a = analyse(load_wave(r.folder / "wave.txt"), seg, tper, c.vdd, thigh)
        a["sim_seconds"] = r.seconds
        parts.setdefault(c.name, []).append(a)
    return {name: merge(ps, name, label, taps[name]["vctrl_lock_v"]) for name, ps in parts.items()}


def merge(parts: list[dict], corner: str, label: str | None, vctrl: float) -> dict:
    """One corner's result from its decks: every check must hold in every deck. `label`
    names the edit of the bench netlist, if any."""
    worst = {}
    for key in ("m_order1_ps", "m_order2_ps", "m_open_ps", "m_close_ps"):
        cands = [p["worst"][key] for p in parts if key in p["worst"]]
        if cands:
            worst[key] = min(cands, key=lambda x: x["value"])
    fits = [p["mux_delay_fit_ps"] for p in parts if p["mux_delay_fit_ps"]]
    return {"corner": corner, "edit": label, "vctrl_v": vctrl, "parts": parts,
            "glitch_free": all(p["glitch_free"] for p in parts),
            "problems": [f"deck {i}: {x}" for i, p in enumerate(parts) for x in p["problems"]],
            "n_changes": sum(len(p["changes"]) for p in parts),
            "n_cycles": sum(p["n_cycles"] for p in parts),
            "min_pulse_ps": min(p["min_pulse_ps"] for p in parts),
            "mux_delay_fit_ps": fits[0] if fits else None, "worst": worst,
            "sim_seconds": sum(p["sim_seconds"] for p in parts)}


def summary_table(data: dict) -> str:
    head = ("corner", "glitch-free", "changes", "min pulse [ps]", "m_order1 [ps]", "m_order2 [ps]",
            "m_open [ps]", "m_close [ps]", "mux delay c=0 / step [ps]")
    rows = []
    for name, d in data.items():
        wv = d["worst"]
        f = lambda k: f"{wv[k]['value']:.0f} ({wv[k]['change']})" if k in wv else "-"
        fit = d["mux_delay_fit_ps"]
        rows.append((name + (f" [{d['edit']}]" if d.get("edit") else ""), "yes" if d["glitch_free"] else "NO",
                     str(d["n_changes"]), f"{d['min_pulse_ps']:.0f}", f("m_order1_ps"), f("m_order2_ps"),
                     f("m_open_ps"), f("m_close_ps"), f"{fit[0]:.0f} / {fit[1]:.1f}" if fit else "-"))
    lines = spec.text_table(head, rows).splitlines()
    for name, d in data.items():
        for p in d["problems"][:6]:
            lines.append(f"  {name}: {p}")
    return "\n".join(lines)


FLOW_QUICK = [0, 15, 0]  # make quick: one jump, the widest, both ways (one deck per corner)


def figures(corners: Sequence[pdk.Corner], quick: bool = False) -> list[spec.Figure]:
    taps = line_taps.run(corners, group="line_glitch_taps")
    data = run(corners, taps, quick=quick, codes=FLOW_QUICK if quick else None)
    name = ("quick_" if quick else "") + ("_".join(c.name for c in corners) if len(corners) <= 3
                                          else f"{len(corners)}corners")
    L.write_json(f"line_glitch_{name}", data)
    print(summary_table(data))
    return []       # no spec row: the glitch check is a pass/fail check (tests/test_line.py)
