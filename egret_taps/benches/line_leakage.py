"""16-tap line with its tap multiplexer: static supply leakage (spec rows leak_line_tt27, leak_line_ff85).

Line + multiplexer (the figure): xschem/egret_line_tb_taps.sch, the line (D0, E1..E16, D17) and the
tap multiplexer on their own supply ammeters (VQLINE, VQMUX), the multiplexer's S/T bits held by
ideal sources at code 0, 2 fF on every tap. Input held static low or high (DC), Vctrl at the bottom,
middle and top of the control range: one operating point each, one deck per (corner, input state).
Figure (worst over input state and Vctrl): supply current of line + multiplexer, the table's
"16 elements + 2 dummies + tap multiplexer".

Control-bit driver (reported beside, not in the figure: it is not part of the row's definition and
can be power-gated with the code frozen in the multiplexer's S/T bits): xschem/egret_line_tb_glitch.sch
with the input low and the code (b3..b0, DC) at 0 and at 15, Vctrl = VDD/2, ammeter VQDRV. (With the
input high the operating point of line + multiplexer + driver does not converge from the kit
models; the driver's static state does not depend on the line input: its clock is then simply high.)
Data: build/line/line_leakage_<set>.json.
Rows: the corners the spec names for leak_line_tt27 (tt 1.2 V 27 C) and leak_line_ff85 (ff 85 C).
"""
from __future__ import annotations

import math
import re
from typing import Sequence

from .. import line, pdk, spec, spice, xschem
from . import _element as E
from . import _line as L

N_VCTRL = 3              # bottom, middle, top of the element's control range (spec)
ROWS = ("leak_line_tt27", "leak_line_ff85")
CODES = (0, 15)          # driver: code held at 0 and at 15
STATES = {"low": False, "high": True}


def _set_source(body: str, name: str, new: str) -> str:
    body, n = re.subn(rf"^{name}\s+.*$", new, body, count=1, flags=re.M)
    if n != 1:
        raise xschem.XschemError(f"{name} not found in the bench netlist")
    return body


def line_mux_deck(corner: pdk.Corner, state: str, name: str) -> spice.Deck:
    high = STATES[state]
    body = _set_source(xschem.bench_netlist(L.TB_TAPS), "VIN", f"VIN vin GND {corner.vdd if high else 0.0:g}")
    lines, expect = [], []
    for i, vc in enumerate(E.vctrl_points(corner, N_VCTRL)):
        lines.append(f"alter vctl dc={vc:.6g}\nop\n"
                     f"echo RESULT line{i} $&i(vqline) mux{i} $&i(vqmux) out{i} $&v(mux_out)")
        expect += [f"line{i}", f"mux{i}", f"out{i}"]
    params = dict(vctrl=0.0, t0=0.3e-9, tedge=30e-12, thigh=4e-9, tper=8e-9, cwire=L.CWIRE, cout=L.COUT)
    return L.deck(L.TB_TAPS, corner, params, "\n".join(lines), name, expect, vin_high=high, body=body)


def driver_deck(corner: pdk.Corner, name: str) -> spice.Deck:
    body = xschem.bench_netlist(L.TB_GLITCH)
    body = _set_source(body, "VIN", "VIN vin GND 0")
    lines, expect = [], []
    for code in CODES:
        for b in range(4):
            lines.append(f"alter vb{b} dc={((code >> b) & 1) * corner.vdd:g}")
        hint = " ".join(f"v(xdrv.xff{i}.m1)={corner.vdd * (code <= i):g}" for i in range(line.NCODES - 1))
        lines.append(f"op\necho RESULT drv_c{code} $&i(vqdrv) mux_c{code} $&i(vqmux) line_c{code} $&i(vqline)")
        expect += [f"drv_c{code}", f"mux_c{code}"]
    q0 = [corner.vdd * (CODES[0] <= i) for i in range(line.NCODES - 1)]
    hint = ".nodeset " + " ".join(f"v(xdrv.xff{i}.m1)={q:g} v(xdrv.xff{i}.m2)={corner.vdd - q:g} "
                                  f"v(xdrv.xff{i}.m3)={q:g} v(xdrv.xff{i}.s1)={corner.vdd - q:g} "
                                  f"v(xdrv.q{i})={q:g} v(xdrv.qb{i})={corner.vdd - q:g}"
                                  for i, q in enumerate(q0)) + "\n"
    params = dict(vctrl=corner.vdd / 2, t0=0.3e-9, tedge=30e-12, thigh=4e-9, tper=8e-9, cwire=L.CWIRE, cout=L.COUT)
    return L.deck(L.TB_GLITCH, corner, params, "\n".join(lines), name, expect, body=hint + body)


def run(corners: Sequence[pdk.Corner], group: str = "line_leakage") -> dict:
    decks, index = [], []
    for c in corners:
        for s in STATES:
            decks.append(line_mux_deck(c, s, f"{c.name}_{s}"))
            index.append((c, s))
        decks.append(driver_deck(c, f"{c.name}_driver"))
        index.append((c, "driver"))
    results = spice.run_decks(decks, group, progress=False)
    data: dict = {}
    for (c, s), r in zip(index, results):
        d = data.setdefault(c.name, {"corner": c.name, "process": c.process, "vdd": c.vdd, "temp": c.temp,
                                     "points": [], "driver": []})
        if s == "driver":
            for code in CODES:
                d["driver"].append({"code": code, "input": "low", "vctrl_v": c.vdd / 2,
                                    "drv_na": r[f"drv_c{code}"] * 1e9, "mux_na": r[f"mux_c{code}"] * 1e9})
            continue
        for i, vc in enumerate(E.vctrl_points(c, N_VCTRL)):
            ln, mx = r[f"line{i}"] * 1e9, r[f"mux{i}"] * 1e9
            d["points"].append({"input": s, "vctrl_v": float(vc), "line_na": ln, "mux_na": mx,
                                "line_mux_na": ln + mx, "out_v": r[f"out{i}"]})
    for d in data.values():
        d.update(worst_over_points(d["points"], d["driver"]))
    return data


def _rank(x: float) -> float:
    """Sort key of a worst: the larger is worse, a non-number the worst of all (judged, never dropped)."""
    return math.inf if math.isnan(x) else x


def worst_over_points(points: list[dict], driver: list[dict]) -> dict:
    """The figure: the LARGEST |line + multiplexer current| over input state and Vctrl (the rows'
    limits are maxima, 20 / 500 nA), with its point; beside it the largest |line|, |mux| and
    |driver| currents (pure). |I|: a current of either sign is leakage."""
    def largest(pts, k):
        return max((abs(p[k]) for p in pts), key=_rank)
    w = max(points, key=lambda p: _rank(abs(p["line_mux_na"])))
    out = {"line_mux_worst_na": abs(w["line_mux_na"]), "worst_at": {k: w[k] for k in ("input", "vctrl_v")},
           "line_worst_na": largest(points, "line_na"), "mux_worst_na": largest(points, "mux_na"),
           "drv_worst_na": largest(driver, "drv_na")}
    out["with_driver_worst_na"] = out["line_mux_worst_na"] + out["drv_worst_na"]
    return out


def row_of(c: pdk.Corner) -> str | None:
    """The leakage row the spec judges at this corner (tt 1.2 V 27 C; ff 85 C at any supply)."""
    found = [k for k in ROWS if spec.judged_at(k, c)]
    return found[0] if found else None


def figures(corners: Sequence[pdk.Corner], quick: bool = False) -> list[spec.Figure]:
    data = run(corners)
    name = "_".join(c.name for c in corners) if len(corners) <= 3 else f"{len(corners)}corners"
    L.write_json(f"line_leakage_{name}", data)
    figs = []
    for c in corners:
        key = row_of(c)
        if key:
            d = data[c.name]
            figs.append(spec.Figure(key, c.name, d["line_mux_worst_na"], vdd=c.vdd,
                                    note=f"line {d['line_worst_na']:.3g} + mux {d['mux_worst_na']:.3g} nA; "
                                         f"driver {d['drv_worst_na']:.3g} nA beside"))
    return figs
