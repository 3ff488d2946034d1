"""16-tap line with its tap multiplexer: static supply leakage (spec rows leak_line_tt27, leak_line_ff85).

Line + multiplexer (the figure): xschem/egret_line_tb_taps.sch, the line (D0, E1..E16, D17) and the
tap multiplexer on their own supply ammeters (VQLINE, VQMUX), 2 fF on every tap. The bench draws the
multiplexer's S/T bits on two shared ideal sources (code 0); the deck gives each bit its own ideal
source so that the control section sets the code. Input held static low or high (DC), Vctrl at the
bottom, middle and top of the control range, the code at 0 and at 15: one operating point each, one
deck per (corner, input state).
Figure (worst over input state and Vctrl at code 0): supply current of line + multiplexer, the
table's "16 elements + 2 dummies + tap multiplexer". Code 15 (cells 0..14 pass, 15 turns, 16
post-turn) is reported beside with its own worst: the row's words name the input state, not the
code. Each figure's point (input, Vctrl, code) is kept with it, and each input state's worst.

Second method (issue 17, egret_taps.devcurrents): at each of those operating points the deck also
echoes every kit transistor's terminal currents on the supply nets (PSP's ide/ige/ise/ibe of the
devices with a drain, gate, source or bulk on vdd_line / vdd_mux / vdd_drv); their sum is the
supply's current a second way, held to the ammeter by devcurrents.line_checks.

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

from .. import devcurrents, line, pdk, spec, spice, xschem
from . import _element as E
from . import _line as L

N_VCTRL = 3              # bottom, middle, top of the element's control range (spec)
ROWS = ("leak_line_tt27", "leak_line_ff85")
CODES = (0, 15)          # driver: code held at 0 and at 15
STATES = {"low": False, "high": True}
MUX_CODES = (0, 15)      # line + multiplexer: the S/T bits held at code 0 and at code 15
FIGURE_CODES = (0,)      # the codes the figure is the worst over (the others reported beside)
SUPPLIES = {"line": ("vdd_line", "vqline"), "mux": ("vdd_mux", "vqmux")}   # part: (net, ammeter)
DRIVER_SUPPLY = ("vdd_drv", "vqdrv")


def _set_source(body: str, name: str, new: str) -> str:
    body, n = re.subn(rf"^{name}\s+.*$", new, body, count=1, flags=re.M)
    if n != 1:
        raise xschem.XschemError(f"{name} not found in the bench netlist")
    return body


def mux_bits(code: int) -> dict:
    """The multiplexer's S/T pins at `code` (docs/line.md, the states of the cells): cells below
    the code pass (S=0), the code's cell turns (S=1), the next cell is post-turn (T=0), every
    other cell turns (S=1, T=1). {pin: 0 | 1} for s0..s15 and t1..t16 (S_16, T_0 are tied)."""
    if not 0 <= code < line.NCODES:
        raise ValueError(f"multiplexer code {code} outside 0..{line.NCODES - 1}")
    bits = {f"s{i}": int(i >= code) for i in range(line.NCODES)}
    bits.update({f"t{j}": int(j != code + 1) for j in range(1, line.NCODES + 1)})
    return bits


def _bit_sources(body: str) -> str:
    """The bench holds every S/T bit of XMUX on two shared nets (shi, tlo: code 0). Give each bit
    its own ideal source (VMS<i>, VMT<j>, net ms<i> / mt<j>) so that the deck's control section can
    set any code with `alter`; the nets and sources of the line and the ammeters stay as drawn."""
    m = re.search(r"^XMUX\b[^\n]*(?:\n\+[^\n]*)*", body, re.M)
    if not m:
        raise xschem.XschemError("XMUX not found in the bench netlist")
    tok = m.group(0).replace("\n+", " ").split()
    pins = line.pins(body, line.MUX)
    if len(tok) != len(pins) + 2:
        raise xschem.XschemError(f"XMUX has {len(tok) - 2} nets for {len(pins)} pins of {line.MUX}")
    bits = mux_bits(0)
    nets = [f"m{p}" if p in bits else n for p, n in zip(pins, tok[1:-1])]
    src = "\n".join(f"VM{p.upper()} m{p} GND 0" for p in bits)
    return body[:m.start()] + src + "\n" + " ".join([tok[0]] + nets + [tok[-1]]) + body[m.end():]


def supply_terms(text: str) -> dict:
    """{part: [(device, terminals on the part's supply)]} of the line + multiplexer bench (the
    device sum's terms; the ammeter alone must feed each supply net)."""
    flat = devcurrents.flatten(text)
    return {part: devcurrents.on_net(flat, net, ammeter) for part, (net, ammeter) in SUPPLIES.items()}


def line_mux_deck(corner: pdk.Corner, state: str, name: str, codes: Sequence[int] = MUX_CODES) -> spice.Deck:
    """One deck per (corner, input state): for each multiplexer code of `codes` and each Vctrl
    point an operating point, its ammeter currents and every supply-side device current."""
    high = STATES[state]
    body = _set_source(xschem.bench_netlist(L.TB_TAPS), "VIN", f"VIN vin GND {corner.vdd if high else 0.0:g}")
    body = _bit_sources(body)
    terms = supply_terms(body)
    lines, expect = [], []
    for code in codes:
        lines += [f"alter vm{p} dc={b * corner.vdd:g}" for p, b in mux_bits(code).items()]
        for i, vc in enumerate(E.vctrl_points(corner, N_VCTRL)):
            k = f"c{code}_{i}"
            lines.append(f"alter vctl dc={vc:.6g}\nop\n"
                         f"echo RESULT line_{k} $&i(vqline) mux_{k} $&i(vqmux) out_{k} $&v(mux_out)")
            expect += [f"line_{k}", f"mux_{k}", f"out_{k}"]
            for part in SUPPLIES:
                text, keys = devcurrents.probe_lines(terms[part], k)
                lines.append(text)
                expect += keys
    params = dict(vctrl=0.0, t0=0.3e-9, tedge=30e-12, thigh=4e-9, tper=8e-9, cwire=L.CWIRE, cout=L.COUT)
    return L.deck(L.TB_TAPS, corner, params, "\n".join(lines), name, expect, vin_high=high, body=body)


def driver_terms(text: str) -> list:
    """(device, terminals) on the driver's supply (vdd_drv, fed by VQDRV alone)."""
    return devcurrents.on_net(devcurrents.flatten(text), *DRIVER_SUPPLY)


def driver_deck(corner: pdk.Corner, name: str) -> spice.Deck:
    body = xschem.bench_netlist(L.TB_GLITCH)
    body = _set_source(body, "VIN", "VIN vin GND 0")
    terms = driver_terms(body)
    lines, expect = [], []
    for code in CODES:
        for b in range(4):
            lines.append(f"alter vb{b} dc={((code >> b) & 1) * corner.vdd:g}")
        hint = " ".join(f"v(xdrv.xff{i}.m1)={corner.vdd * (code <= i):g}" for i in range(line.NCODES - 1))
        lines.append(f"op\necho RESULT drv_c{code} $&i(vqdrv) mux_c{code} $&i(vqmux) line_c{code} $&i(vqline)")
        expect += [f"drv_c{code}", f"mux_c{code}"]
        text, keys = devcurrents.probe_lines(terms, f"drv_c{code}")
        lines.append(text)
        expect += keys
    q0 = [corner.vdd * (CODES[0] <= i) for i in range(line.NCODES - 1)]
    hint = ".nodeset " + " ".join(f"v(xdrv.xff{i}.m1)={q:g} v(xdrv.xff{i}.m2)={corner.vdd - q:g} "
                                  f"v(xdrv.xff{i}.m3)={q:g} v(xdrv.xff{i}.s1)={corner.vdd - q:g} "
                                  f"v(xdrv.q{i})={q:g} v(xdrv.qb{i})={corner.vdd - q:g}"
                                  for i, q in enumerate(q0)) + "\n"
    params = dict(vctrl=corner.vdd / 2, t0=0.3e-9, tedge=30e-12, thigh=4e-9, tper=8e-9, cwire=L.CWIRE, cout=L.COUT)
    return L.deck(L.TB_GLITCH, corner, params, "\n".join(lines), name, expect, body=hint + body)


def run(corners: Sequence[pdk.Corner], group: str = "line_leakage", codes: Sequence[int] = MUX_CODES) -> dict:
    """Every deck of the corners; `codes`: the multiplexer codes of the line + mux decks (the figure
    is the worst over those of FIGURE_CODES, the others are reported beside)."""
    if not set(FIGURE_CODES) <= set(codes):
        raise ValueError(f"codes {list(codes)} leave out the figure's codes {list(FIGURE_CODES)}")
    decks, index = [], []
    for c in corners:
        for s in STATES:
            decks.append(line_mux_deck(c, s, f"{c.name}_{s}", codes))
            index.append((c, s))
        decks.append(driver_deck(c, f"{c.name}_driver"))
        index.append((c, "driver"))
    results = spice.run_decks(decks, group, progress=False)
    data: dict = {}
    for (c, s), deck, r in zip(index, decks, results):
        d = data.setdefault(c.name, {"corner": c.name, "process": c.process, "vdd": c.vdd, "temp": c.temp,
                                     "points": [], "points_beside": [], "device_sum": [], "driver": [],
                                     "seconds": {}})
        d["seconds"][s] = r.seconds
        if s == "driver":
            terms = driver_terms(deck.text)
            for code in CODES:
                at = {"code": code, "input": "low", "vctrl_v": c.vdd / 2}
                d["driver"].append({**at, "drv_na": r[f"drv_c{code}"] * 1e9, "mux_na": r[f"mux_c{code}"] * 1e9})
                sm = devcurrents.supply_current(terms, r.values, f"drv_c{code}")
                d.setdefault("device_sum_driver", []).append(
                    {**at, "drv_na": sm["total"] * 1e9, "drv_by_na": {m: v * 1e9 for m, v in sm["by_terminal"].items()},
                     "terminals": sm["terminals"]})
            continue
        terms = supply_terms(deck.text)
        for code in codes:
            for i, vc in enumerate(E.vctrl_points(c, N_VCTRL)):
                k = f"c{code}_{i}"
                ln, mx = r[f"line_{k}"] * 1e9, r[f"mux_{k}"] * 1e9
                at = {"input": s, "vctrl_v": float(vc), "code": code}
                p = {**at, "line_na": ln, "mux_na": mx, "line_mux_na": ln + mx, "out_v": r[f"out_{k}"]}
                d["points" if code in FIGURE_CODES else "points_beside"].append(p)
                # the second method: the same operating point's device currents on each supply
                sums = {part: devcurrents.supply_current(terms[part], r.values, k) for part in SUPPLIES}
                d["device_sum"].append({**at, **{f"{part}_na": sums[part]["total"] * 1e9 for part in SUPPLIES},
                                        "line_mux_na": sum(sums[part]["total"] for part in SUPPLIES) * 1e9,
                                        **{f"{part}_by_na": {m: v * 1e9 for m, v in sums[part]["by_terminal"].items()}
                                           for part in SUPPLIES},
                                        "terminals": {part: sums[part]["terminals"] for part in SUPPLIES}})
    for d in data.values():
        d.update(worst_over_points(d["points"], d["driver"]))
        d["beside_codes"] = worst_over_points(d["points_beside"], d["driver"]) if d["points_beside"] else {}
    return data


def _rank(x: float) -> float:
    """Sort key of a worst: the larger is worse, a non-number the worst of all (judged, never dropped)."""
    return math.inf if math.isnan(x) else x


def worst_over_points(points: list[dict], driver: list[dict]) -> dict:
    """The figure: the LARGEST |line + multiplexer current| over input state and Vctrl (the rows'
    limits are maxima, 20 / 500 nA), with its point; the largest of each input state alone, with
    its point; beside it the largest |line|, |mux| and |driver| currents (pure). |I|: a current of
    either sign is leakage."""
    def largest(pts, k):
        return max((abs(p[k]) for p in pts), key=_rank)
    w = max(points, key=lambda p: _rank(abs(p["line_mux_na"])))
    out = {"line_mux_worst_na": abs(w["line_mux_na"]), "worst_at": {k: w[k] for k in ("input", "vctrl_v")},
           "line_worst_na": largest(points, "line_na"), "mux_worst_na": largest(points, "mux_na"),
           "drv_worst_na": largest(driver, "drv_na"), "worst_by_state": {}}
    if "code" in w:
        out["worst_at"]["code"] = w["code"]
    for s in dict.fromkeys(p["input"] for p in points):
        ws = max((p for p in points if p["input"] == s), key=lambda p: _rank(abs(p["line_mux_na"])))
        out["worst_by_state"][s] = {"line_mux_na": abs(ws["line_mux_na"]),
                                    **{k: ws[k] for k in ("input", "vctrl_v", "code") if k in ws}}
    out["with_driver_worst_na"] = out["line_mux_worst_na"] + out["drv_worst_na"]
    return out


def row_of(c: pdk.Corner) -> str | None:
    """The leakage row the spec judges at this corner (tt 1.2 V 27 C; ff 85 C at any supply)."""
    found = [k for k in ROWS if spec.judged_at(k, c)]
    return found[0] if found else None


def note(d: dict) -> str:
    """The figure's point and parts in words: where the worst is (input, Vctrl, code), its line and
    multiplexer currents, each input state's worst, the other codes' worst and the driver beside."""
    w = d["worst_at"]
    p = next(p for p in d["points"] if all(p.get(k) == v for k, v in w.items()))
    text = (f"at {devcurrents.where(w)}: line {p['line_na']:.4g} + mux {p['mux_na']:.4g} nA; "
            + "; ".join(f"input {s} worst {ws['line_mux_na']:.4g} nA at {devcurrents.where(ws)}"
                        for s, ws in d["worst_by_state"].items()))
    if d.get("beside_codes"):
        b = d["beside_codes"]
        text += f"; beside: {b['line_mux_worst_na']:.4g} nA at {devcurrents.where(b['worst_at'])}"
    return text + f"; driver {d['drv_worst_na']:.3g} nA beside"


def figures(corners: Sequence[pdk.Corner], quick: bool = False) -> list[spec.Figure]:
    data = run(corners)
    name = "_".join(c.name for c in corners) if len(corners) <= 3 else f"{len(corners)}corners"
    L.write_json(f"line_leakage_{name}", data)
    figs = []
    for c in corners:
        key = row_of(c)
        if key:
            d = data[c.name]
            figs.append(spec.Figure(key, c.name, d["line_mux_worst_na"], vdd=c.vdd, note=note(d)))
    return figs


def main(argv=None) -> int:
    """python -m egret_taps.benches.line_leakage [--codes all|0,15] [--group NAME]: the bench at the
    rows' CI corners (typical, fast-hot) over the given multiplexer codes, each state's and code's
    worst printed, and the device-sum cross-check (egret_taps.devcurrents) printed and required."""
    import argparse
    from .. import crosscheck
    ap = argparse.ArgumentParser(description=main.__doc__.splitlines()[0])
    ap.add_argument("--codes", default=",".join(map(str, MUX_CODES)), help="'all' or a comma list of codes 0..15")
    ap.add_argument("--group", default="line_leakage_codes")
    a = ap.parse_args(argv)
    codes = tuple(range(line.NCODES)) if a.codes == "all" else tuple(int(x) for x in a.codes.split(","))
    corners = [c for c in pdk.pvt_set("short") if row_of(c)]
    data = run(corners, group=a.group, codes=codes)
    L.write_json(a.group, data)
    checks = []
    for c in corners:
        d = data[c.name]
        pts = d["points"] + d["points_beside"]
        print(f"{c.name}: figure {d['line_mux_worst_na']:.5g} nA ({note(d)})")
        for s in STATES:
            print(f"  input {s}: worst over Vctrl per code: " + ", ".join(
                f"{k}: {max(abs(p['line_mux_na']) for p in pts if p['code'] == k and p['input'] == s):.5g}" for k in codes))
        w = max(pts, key=lambda p: _rank(abs(p["line_mux_na"])))
        print(f"  worst over every code run: {abs(w['line_mux_na']):.5g} nA at {devcurrents.where(w)}")
        checks += devcurrents.line_checks(d, row_of(c), "schematic", FIGURE_CODES)
    print(crosscheck.table(checks, "ammeters against the sum of device currents"))
    crosscheck.require(checks, "line leakage")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
