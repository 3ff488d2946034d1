"""Hold droop, the second method: the line's 16-element delay simulated directly at the lock
voltage and at the lock voltage moved by the droop voltage, against the droop bench's figure
(issue 17; pure post-processing, the decks are egret_taps.benches.dll_droop.direct_decks).

The first method (egret_taps.benches.dll_droop) turns volts into LSB with the tuning slope:

    droop = |slope| x (|step| + largest drift + |kick| x RATE x 1 ms) / LSB

with the slope from two decks at v_lock -+ 10 mV (a central difference), per history, and the
figure the larger history. This method takes the same measured volts (the hold and kick decks:
there is no other measurement of the held node) and recomputes them itself from the raw
numbers (step, largest drift, kick per event), picks the larger history by those volts, and
gets the delay change without any slope: the 16-element delay t16 - t0 of one rising edge
simulated at v_lock and at v_lock + s dV (dV the history's total droop voltage, s the sign of the
held node's net change over the hold: the way the line really drifts; the figure is a
magnitude, so the delay change is taken as one). Two more decks bound its own error:

  resolution    the point v_lock + s dV again with the edge launched 13.7 ps later (another
                time grid through the same physics): |difference| is the deck's repeatability
                (RES_FLOOR_PS at least: the largest spread of five launch times measured at
                typical)
  linearity     the point v_lock + M s dV (M = 4): q = dT(M dV) / M - dT(dV) = (M - 1) x
                (1/2) T'' dV^2 is the curvature the slope (a tangent) does not see, (M - 1)
                times what it adds to dT(dV)

Decks: the slope deck (one start pulse into the held line) with a 10 ps maximum step and
reltol 1e-4 (dll_droop.DIRECT_TMAX, DIRECT_OPTIONS): at typical, five launch times gave t16 - t0 within
0.08 ps and the change over 3.4 mV within 0.05 ps (the droop bench's 100 ps step: 1.2 ps and
0.9 ps), for 8-9 s of CPU per 5 ns deck.

Checks per corner (`checks`):
  hold_droop (direct, dV)    figure against |dT(dV)| / LSB
  hold_droop (direct, M dV)  figure against |dT(M dV)| / (M LSB): the same conversion over a
                             span M times larger, which still tells a factor of 2 when dT(dV) is
                             down at the resolution
  hold_droop: volts          the droop voltage the figure stands for (figure x LSB / |slope|)
                             against the larger history's volts recomputed from the raw terms:
                             arithmetic and the choice of the history (a doubled term, the
                             smaller history taken for the larger), to 1e-6
Allowed differences (abs, in LSB; the `why` of each check gives the numbers of the run):
  resolution:  3 x the measured repeatability (the two ends of a difference each within it,
               1.5x margin), over M for the M dV check
  slope:       the droop bench's slope decks (100 ps step) repeat within SLOPE_RES_PS at one
               voltage (measured, typical, five launch times): the slope within
               SLOPE_RES_PS / 20 mV, times dV
  curvature:   2 |q| / (M - 1) for dV, 2 M |q| / (M - 1) for M dV (the measured quadratic
               term, twice, for the cubic and the central slope's own error)
"""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

from . import crosscheck as X
from . import spec

LSB = spec.load()["dll_lock_time"].condition("total_delay") / 16    # s, 125 ps
_DROOP = spec.load()["hold_droop"]
T_HOLD = _DROOP.condition("hold")          # s, 1 ms
M = 4                                      # the linearity point's multiple of dV
T_SHIFT = 13.7e-12                         # s, the resolution repeat's later launch
RES_FLOOR_PS = 0.1                         # ps: five launch times at typical spread t16 - t0 by 0.08 ps
SLOPE_RES_PS = 1.2                         # ps: the droop bench's slope deck (100 ps step, reltol 3e-4)
                                           # gave t16 - t0 over 1.19 ps at five launch times (typical, v 0.684 V)
SLOPE_SPAN_MV = 20.0                       # mV: the droop bench's slope decks at v_lock -+ 10 mV
VOLTS_REL = 1e-6                           # the volts check: the same numbers' arithmetic
POINTS = ("v_lock", "v_droop", "v_droop_repeat", "v_droop_m")


def history_volts(hold: dict, kick_uv_per_event: float, rate: float) -> float:
    """One history's droop voltage (V) from the raw measurements: the step at the switch
    opening, the largest drift over the hold and the kick per start event times the events in
    1 ms, added by magnitude (the row: "added by magnitude")."""
    return abs(hold["step_mv"]) * 1e-3 + abs(hold["excursion_mv"]) * 1e-3 + abs(kick_uv_per_event) * 1e-6 * rate * T_HOLD


def plan(d: dict, v_lock: float, rate: float) -> dict:
    """The second method's points for one corner's droop data (dll_droop.assemble's dict):
    the larger history by its own volts, the sign of the held node's net change there, and the
    four control voltages (POINTS) with their launch times."""
    volts = {h: history_volts(hd["hold"], d["kick"]["kick_uv_per_event"], rate) for h, hd in d["histories"].items()}
    worst = max(volts, key=volts.get)
    hold = d["histories"][worst]["hold"]
    net = hold["step_mv"] + hold["drift_mv"]
    sign = 1.0 if net >= 0 else -1.0
    dv = volts[worst]
    return {"history": worst, "volts": volts, "dv_v": dv, "sign": sign, "v_lock": v_lock,
            "points": {"v_lock": (v_lock, 0.0), "v_droop": (v_lock + sign * dv, 0.0),
                       "v_droop_repeat": (v_lock + sign * dv, T_SHIFT),
                       "v_droop_m": (v_lock + sign * M * dv, 0.0)}}


def delays(totals: dict) -> dict:
    """From the four decks' t16 - t0 (s, by POINTS): the delay changes (ps) and the measured
    resolution and curvature."""
    missing = [p for p in POINTS if p not in totals or not math.isfinite(totals[p])]
    if missing:
        raise ValueError(f"direct droop: no delay for {missing}")
    t = {k: totals[k] * 1e12 for k in POINTS}
    dt1 = t["v_droop"] - t["v_lock"]
    dtm = t["v_droop_m"] - t["v_lock"]
    return {"totals_ps": t, "dt_ps": dt1, "dt_m_ps": dtm,
            "res_ps": max(abs(t["v_droop_repeat"] - t["v_droop"]), RES_FLOOR_PS),
            "q_ps": dtm / M - dt1}


def checks(d: dict, p: dict, dl: dict, corner: str, stage: str) -> list[X.Check]:
    """One corner's checks (module docstring): d the droop bench's dict, p plan(), dl delays()."""
    lsb_ps = LSB * 1e12
    fig = d["droop_lsb"]
    slope = abs(d["slope_ps_per_mv"])
    dv_mv = p["dv_v"] * 1e3
    res, q = dl["res_ps"], abs(dl["q_ps"])
    slope_err = SLOPE_RES_PS / SLOPE_SPAN_MV * dv_mv
    a1 = 3 * res + slope_err + 2 * q / (M - 1)
    am = 3 * res / M + slope_err + 2 * M * q / (M - 1)
    part = (f"{p['history']} history (the larger by volts), dV {p['sign'] * dv_mv:+.4f} mV from v_lock "
            f"{p['v_lock']:.4f} V, 16-element rising delay")
    why = lambda a: (f"resolution 3 x {res:.3f} ps + slope decks {SLOPE_RES_PS:g} ps / {SLOPE_SPAN_MV:g} mV x "
                     f"{dv_mv:.3f} mV = {slope_err:.3f} ps + curvature {a:.3f} ps (q = {dl['q_ps']:+.3f} ps)")
    first_m = f"dll_droop: |slope| {slope:.3f} ps/mV x volts"
    return [
        X.Check("hold_droop", corner, stage, fig, abs(dl["dt_ps"]) / lsb_ps, first_m,
                "direct: |T(v_lock + dV) - T(v_lock)|", rel_tol=0.0, abs_tol=a1 / lsb_ps, unit="LSB",
                part=part, why=why(2 * q / (M - 1))),
        X.Check("hold_droop", corner, stage, fig, abs(dl["dt_m_ps"]) / (M * lsb_ps), first_m,
                f"direct: |T(v_lock + {M} dV) - T(v_lock)| / {M}", rel_tol=0.0, abs_tol=am / lsb_ps, unit="LSB",
                part=part + f", over {M} dV", why=why(2 * M * q / (M - 1))),
        X.Check("hold_droop: volts", corner, stage, fig * lsb_ps / slope, dv_mv,
                "figure x LSB / |slope|", "max over histories of |step| + drift + |kick|, raw",
                rel_tol=VOLTS_REL, unit="mV", part=f"{p['history']} history",
                why="the same measured numbers added again: only the arithmetic and the history's choice differ"),
    ]


# ---------------------------------------------------------------------------
# Stored results (tests/cases/second_methods/dll_droop.json)
# ---------------------------------------------------------------------------
FIXTURE = Path(__file__).resolve().parent.parent / "tests" / "cases" / "second_methods" / "dll_droop.json"
HOLD_KEYS = ("step_mv", "drift_mv", "excursion_mv")


def stored_corner(d: dict, p: dict, totals: dict) -> dict:
    """One corner as the stored case: the droop bench's terms per history, its slope and
    figure, and the direct decks' delays."""
    return {"stage": d["stage"], "droop_lsb": d["droop_lsb"], "worst_history": d["worst_history"],
            "slope_ps_per_mv": d["slope_ps_per_mv"], "kick_uv_per_event": d["kick"]["kick_uv_per_event"],
            "histories": {h: {"hold": {k: hd["hold"][k] for k in HOLD_KEYS}, "droop_lsb": hd["droop_lsb"],
                              "droop_parts_lsb": hd["droop_parts_lsb"]} for h, hd in d["histories"].items()},
            "v_lock": p["v_lock"], "totals_s": {k: totals[k] for k in POINTS}}


def droop_of(c: dict) -> dict:
    """A stored corner in the form plan() and checks() read (dll_droop.assemble's keys)."""
    return {"droop_lsb": c["droop_lsb"], "slope_ps_per_mv": c["slope_ps_per_mv"],
            "worst_history": c["worst_history"], "kick": {"kick_uv_per_event": c["kick_uv_per_event"]},
            "histories": c["histories"]}


def write_fixture(droop_json: Path, direct_json: Path, out: Path = FIXTURE) -> Path:
    """The stored case from the droop fixture's results (tests/test_dll.py writes
    build/dll/test_dll_droop.json and test_dll_droop_direct.json)."""
    from .lock_judge import _commit
    droop = json.loads(Path(droop_json).read_text())
    direct = json.loads(Path(direct_json).read_text())
    corners = {n: stored_corner(droop[n], direct[n]["plan"], direct[n]["totals_s"]) for n in droop}
    doc = {"made_by": f"python -m egret_taps.droop_direct {Path(droop_json).name} {Path(direct_json).name} "
                      f"(egret_taps.droop_direct.write_fixture, from tests/test_dll.py's droop and droop_direct), "
                      f"commit {_commit()}",
           "what": "per corner: the droop bench's terms per history (mV), kick (uV per event), slope (ps/mV) and "
                   "figure (LSB); the direct decks' t16 - t0 (s) at v_lock, v_lock + dV, its repeat and v_lock + 4 dV",
           "rate_tdc": direct["_rate_tdc"], "corners": corners}
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(doc, indent=1) + "\n")
    return out


def main(argv: list[str]) -> int:
    from .benches import _dll as D
    paths = [Path(a) for a in argv] or [D.OUT_DIR / "test_dll_droop.json", D.OUT_DIR / "test_dll_droop_direct.json"]
    if len(paths) != 2 or not all(p.exists() for p in paths):
        print(f"usage: python -m egret_taps.droop_direct [DROOP_JSON DIRECT_JSON] (missing: "
              f"{[str(p) for p in paths if not p.exists()]}: run pytest tests/test_dll.py first)", file=sys.stderr)
        return 2
    print(write_fixture(*paths))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
