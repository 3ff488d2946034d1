"""Hold droop, the second method: the line's 16-element delay simulated directly at the lock
voltage and at the lock voltage moved by the droop voltage, against the droop bench's figure
(issue 17; pure post-processing, the decks are egret_taps.benches.dll_droop.direct_decks).

The first method (egret_taps.benches.dll_droop) turns volts into LSB with the tuning slope:

    droop = |slope| x (|step| + largest drift + |kick| x RATE x 1 ms) / LSB

with the slope from two decks at v_lock -+ 10 mV (a central difference, 100 ps maximum step),
per history, and the figure the larger history. This method takes the same measured volts (the
hold and kick decks: there is no other measurement of the held node), recomputes them itself
from the raw numbers (step, largest drift, kick per event), picks the larger history by those
volts, and gets the delay change without a slope: the 16-element delay t16 - t0 of one rising
edge simulated at v_lock and at v_lock + s dV (dV the history's total droop voltage, s the sign
of the held node's net change over the hold: the way the line really drifts; the figure is a
magnitude, so the delay change is taken as one). Three more decks bound its error and magnify a
small droop:

  resolution    v_lock + s dV again with the edge launched 13.7 ps later (another time grid
                through the same physics): |difference| is the decks' repeatability
                (RES_FLOOR_PS at least: the largest spread of five launch times at typical)
  v_lock -+ M dV  M = the multiple of dV nearest SPAN_V (10 mV, the slope decks' half span), at
                least 2: their difference over 2 M dV is the delay change per dV with the
                resolution divided by M (it tells a factor of 2 where dT(dV) is down at the
                resolution), and c = (T(+M dV) + T(-M dV) - 2 T(v_lock)) / (2 M^2) = (1/2) T''
                dV^2 the curvature dT(dV) holds and a tangent does not

Decks: the slope deck (one start pulse into the held line) with a 10 ps maximum step and reltol
1e-4 (dll_droop.DIRECT_TMAX, DIRECT_OPTIONS): at typical five launch times gave t16 - t0
within 0.08 ps and the change over 3.4 mV within 0.05 ps (the droop bench's 100 ps step: 1.2 ps
and 0.9 ps), for 8-12 s of CPU per 5 ns deck.

Checks per corner (`checks`):
  hold_droop (direct, dV)        figure against |T(v_lock + dV) - T(v_lock)| / LSB
  hold_droop (direct, -+M dV)    figure against |T(+M dV) - T(-M dV)| / (2 M LSB)
  hold_droop: volts              the droop voltage the figure stands for (figure x LSB / |slope|)
                                 against the larger history's volts from the raw terms: the
                                 arithmetic and the choice of history (a doubled term, the
                                 smaller history taken for the larger), to 1e-6
Allowed differences (absolute; the `why` of each check gives the run's numbers):
  resolution:  3 x the measured repeatability (the two ends of a difference, each within it,
               and 1.5x), over M for the -+M dV check
  slope:       SLOPE_ACC x the delay change: the droop bench's slope decks (100 ps step) read
               the slope within 1.9 % of the same two voltages simulated with a 10 ps step
               (short set, three launch times each: +0.6..+1.0 % typical, -0.7..-1.8 %
               slow-cold, -1.4..-1.9 % fast-hot; the 10 ps central slopes over -+10 mV and over
               -+M dV agree within 0.03 % at typical and slow-cold, 0.2 % at fast-hot over
               -+13.4 mV)
  curvature:   2 |c| for dV (the quadratic term the direct change holds, twice for the higher
               terms); none for -+M dV (a central difference has no quadratic term, and its span
               is the slope decks' within a factor 1.5)
The dV check's resolution term (0.3-0.4 ps) equals a quarter of the delay change at a droop of
about 0.01 LSB, 9x below the smallest figure of the short set (slow-cold, 0.09 LSB): below that
the dV check no longer tells a factor of 2 and the -+M dV check (resolution / M) does;
tests/test_dll_second_methods.py::test_small_droop_is_told_by_the_wide_points shows both.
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
SPAN_V = 10e-3                             # V: the wide points' distance from v_lock (the slope decks' -+10 mV)
T_SHIFT = 13.7e-12                         # s, the resolution repeat's later launch
RES_FLOOR_PS = 0.1                         # ps: five launch times at typical spread t16 - t0 by 0.08 ps
SLOPE_ACC = 0.025                          # the droop bench's slope (100 ps step) against 10 ps decks at the
                                           # same two voltages: within 1.9 % at the short set (module docstring)
VOLTS_REL = 1e-6                           # the volts check: the same numbers' arithmetic
POINTS = ("v_lock", "v_droop", "v_droop_repeat", "v_plus_m", "v_minus_m")


def history_volts(hold: dict, kick_uv_per_event: float, rate: float) -> float:
    """One history's droop voltage (V) from the raw measurements: the step at the switch
    opening, the largest drift over the hold and the kick per start event times the events in
    1 ms, added by magnitude (the row: "added by magnitude")."""
    return abs(hold["step_mv"]) * 1e-3 + abs(hold["excursion_mv"]) * 1e-3 + abs(kick_uv_per_event) * 1e-6 * rate * T_HOLD


def multiple(dv: float) -> int:
    """M: the multiple of dV nearest SPAN_V, at least 2."""
    if not dv > 0:
        raise ValueError(f"direct droop: no droop voltage to simulate (dV {dv!r} V)")
    return max(2, int(round(SPAN_V / dv)))


def plan(d: dict, v_lock: float, rate: float) -> dict:
    """The second method's points for one corner's droop data (dll_droop.assemble's dict):
    the larger history by its own volts, the sign of the held node's net change there, M, and
    the control voltages of POINTS with their launch delays."""
    volts = {h: history_volts(hd["hold"], d["kick"]["kick_uv_per_event"], rate) for h, hd in d["histories"].items()}
    worst = max(volts, key=volts.get)
    hold = d["histories"][worst]["hold"]
    sign = 1.0 if hold["step_mv"] + hold["drift_mv"] >= 0 else -1.0
    dv = volts[worst]
    m = multiple(dv)
    return {"history": worst, "volts": volts, "dv_v": dv, "sign": sign, "v_lock": v_lock, "m": m,
            "points": {"v_lock": (v_lock, 0.0), "v_droop": (v_lock + sign * dv, 0.0),
                       "v_droop_repeat": (v_lock + sign * dv, T_SHIFT),
                       "v_plus_m": (v_lock + sign * m * dv, 0.0), "v_minus_m": (v_lock - sign * m * dv, 0.0)}}


def delays(totals: dict, m: int) -> dict:
    """From the decks' t16 - t0 (s, by POINTS) and M: the delay change over dV, the change per
    dV from -+M dV, the measured repeatability and the curvature term (ps)."""
    missing = [p for p in POINTS if p not in totals or not math.isfinite(totals[p])]
    if missing:
        raise ValueError(f"direct droop: no delay for {missing}")
    t = {k: totals[k] * 1e12 for k in POINTS}
    return {"totals_ps": t, "m": m, "dt_ps": t["v_droop"] - t["v_lock"],
            "dt_wide_ps": (t["v_plus_m"] - t["v_minus_m"]) / (2 * m),
            "res_ps": max(abs(t["v_droop_repeat"] - t["v_droop"]), RES_FLOOR_PS),
            "c_ps": (t["v_plus_m"] + t["v_minus_m"] - 2 * t["v_lock"]) / (2 * m * m)}


def allowed(d: dict, p: dict, dl: dict) -> dict:
    """The two direct checks' allowed differences (ps) and their terms."""
    dt_fig = d["droop_lsb"] * LSB * 1e12
    slope_term = SLOPE_ACC * dt_fig
    res, c, m = dl["res_ps"], abs(dl["c_ps"]), dl["m"]
    return {"dv": 3 * res + slope_term + 2 * c, "wide": 3 * res / m + slope_term,
            "res": res, "slope": slope_term, "curv": 2 * c}


def resolution_dominated(d: dict, p: dict, dl: dict) -> bool:
    """Whether the dV check's resolution term is a quarter of the delay change or more (then it
    cannot tell a factor of 2 and the -+M dV check carries the figure)."""
    return 3 * dl["res_ps"] >= abs(dl["dt_ps"]) / 4


def checks(d: dict, p: dict, dl: dict, corner: str, stage: str) -> list[X.Check]:
    """One corner's checks (module docstring): d the droop bench's dict, p plan(), dl delays()."""
    lsb_ps = LSB * 1e12
    fig = d["droop_lsb"]
    slope = abs(d["slope_ps_per_mv"])
    dv_mv = p["dv_v"] * 1e3
    a = allowed(d, p, dl)
    m = dl["m"]
    part = (f"{p['history']} history (the larger by volts), dV {p['sign'] * dv_mv:+.4f} mV from v_lock "
            f"{p['v_lock']:.4f} V, t16 - t0 of the rising edge")
    first_m = f"dll_droop: |slope| {slope:.3f} ps/mV x volts"
    why_slope = f"slope decks' step {SLOPE_ACC:.1%} of {fig * lsb_ps:.2f} ps = {a['slope']:.3f} ps"
    return [
        X.Check("hold_droop", corner, stage, fig, abs(dl["dt_ps"]) / lsb_ps, first_m,
                "direct: |T(v_lock + dV) - T(v_lock)|", rel_tol=0.0, abs_tol=a["dv"] / lsb_ps, unit="LSB",
                part=part, why=f"resolution 3 x {a['res']:.3f} ps + {why_slope} + curvature 2 x {abs(dl['c_ps']):.3f} ps"),
        X.Check("hold_droop", corner, stage, fig, abs(dl["dt_wide_ps"]) / lsb_ps, first_m,
                f"direct: |T(+{m} dV) - T(-{m} dV)| / {2 * m}", rel_tol=0.0, abs_tol=a["wide"] / lsb_ps, unit="LSB",
                part=part + f"; -+{m} dV = -+{m * dv_mv:.2f} mV",
                why=f"resolution 3 x {a['res']:.3f} / {m} ps + {why_slope}"),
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
            "v_lock": p["v_lock"], "m": p["m"], "totals_s": {k: totals[k] for k in POINTS}}


def droop_of(c: dict) -> dict:
    """A stored corner in the form plan() and checks() read (dll_droop.assemble's keys)."""
    return {"droop_lsb": c["droop_lsb"], "slope_ps_per_mv": c["slope_ps_per_mv"],
            "worst_history": c["worst_history"], "kick": {"kick_uv_per_event": c["kick_uv_per_event"]},
            "histories": c["histories"]}


def write_fixture(droop_json: Path, direct_json: Path, out: Path = FIXTURE) -> Path:
    """The stored case from the droop fixture's results (tests/test_dll.py writes
    build/dll/test_dll_droop.json and test_dll_droop_direct.json)."""
    from . import unmet
    droop = json.loads(Path(droop_json).read_text())
    direct = json.loads(Path(direct_json).read_text())
    corners = {n: stored_corner(droop[n], direct[n]["plan"], direct[n]["totals_s"]) for n in droop}
    doc = {"made_by": f"python -m egret_taps.droop_direct {Path(droop_json).name} {Path(direct_json).name} "
                      f"(egret_taps.droop_direct.write_fixture, from tests/test_dll.py's droop and droop_direct), "
                      f"commit {unmet.commit_of(exclude=FIXTURE.parent)}",
           "what": "per corner: the droop bench's terms per history (mV), kick (uV per event), slope (ps/mV) and "
                   "figure (LSB); the direct decks' t16 - t0 (s) at v_lock, v_lock + dV, its repeat and v_lock -+ M dV",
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
