"""Delay element: jitter from trnoise sources sized from .noise, checked on a static case.

There is no spec row for jitter: `figures()` returns nothing and `report()` gives the numbers
(build/element/element_jitter_<set>.json). Two cases of the control: Vctrl = 0 (minimum
delay) and Vctrl = VDD (maximum delay).

1. Static case, xschem/egret_element_tb_noise.sch: the DUT input is held by an ideal source
   at the mid-transition bias v_m (DC sweep: output at VDD/2), the DUT drives a real element
   + 5 fF. `.noise v(dut_out)` gives the output density S_out(f) of every device (DUT and
   load) and the input-referred density S_in(f) = S_out / |H|^2.
   The static case has a DC gain of ~300 and a pole near 60 MHz, and below ~100 MHz
   the density is flicker noise: that part is a slow wander, not edge-to-edge jitter, and a
   transient of ~100 ns cannot sample it. The trnoise source is therefore sized on the
   thermal floor, in the band EDGE_BAND (0.3-3 GHz, the edges' own band: 50-300 ps).
2. trnoise sizing: one white voltage source in series with the DUT input (VNOISE) with the
   band-mean input-referred density e_w. ngspice's trnoise(NA, NT) is white below 1/(2 NT),
   one-sided density 2 NA^2 NT, so NA = e_w / sqrt(2 NT).
3. Check (static case, transient): the DUT input at v_m plus that source; v(dut_out) is
   band-passed to EDGE_BAND (FFT) and its rms compared with the .noise prediction
   sqrt(int_band S_out df); agreement = ratio - 1 (statistical uncertainty ~1/sqrt(B T)).
4. Edges, xschem/egret_element_tb_chain.sch with the same source in VNOISE (between the
   second driver d2 and dut_in, so the drivers stay clean): N_EDGES pulses; the per-element
   jitter is the standard deviation of the d2 -> dut_out 50 % delay, rising and falling
   edges separately (relative uncertainty about 1/sqrt(2 N)).
"""
from __future__ import annotations

import math
from typing import Sequence

import numpy as np

from .. import pdk, spec, spice
from . import _element as E

NT = 4e-12            # trnoise step: white to 1/(2 NT) = 125 GHz, far above the element's bandwidth
T_STATIC = 85e-9      # static transient length; the first 5 ns (settling) dropped
T_SETTLE = 5e-9
EDGE_BAND = (0.3e9, 3e9)   # Hz: the thermal floor, where the edges' noise comes from
F_START = 1e5         # .noise start; the integrals use [1/T, 1/(2 NT)]
N_EDGES = 100         # pulses in the edge transient (rising and falling edges each)
N_EDGES_QUICK = 40
CASES = {"min_delay": 0.0, "max_delay": 1.0}   # Vctrl as a fraction of VDD


# ---------------------------------------------------------------------------
# 1 + 3: static case: bias, .noise, and the transient with the sized source
# ---------------------------------------------------------------------------
def noise_deck(corner: pdk.Corner, vctrl: float, name: str, overrides: dict | None = None) -> spice.Deck:
    """Bias search and .noise at the static case (the transient check is a second deck)."""
    v = corner.vdd
    ctl = f"""alter vctl dc={vctrl:.6g}
dc vin 0 {v:g} 0.5m
meas dc vm when v(dut_out)={v / 2:g}
set vmid=$&vm
alter vin dc=$vmid
op
echo RESULT vm $vmid vout_op $&v(dut_out)
noise v(dut_out) vin dec 40 {F_START:g} {1 / (2 * NT):.6g}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum inoise_spectrum
echo RESULT noise_done 1
"""
    params = dict(cload=E.CLOAD, vctrl=vctrl, vin=v / 2)
    return E.deck(E.TB_NOISE, corner, params, ctl, name, ["vm", "vout_op", "noise_done"], overrides)


def parse_noise(run: spice.RunResult) -> dict:
    """Densities, the band integral of the output noise, and the sized trnoise source."""
    lines = (run.folder / "noise.txt").read_text().splitlines()
    data = np.loadtxt(lines[1:], ndmin=2)
    names = [n.lower() for n in lines[0].split()]
    f = data[:, 0]
    s_out = data[:, names.index("onoise_spectrum")] ** 2            # V^2/Hz
    s_in = data[:, names.index("inoise_spectrum")] ** 2             # V^2/Hz at the input
    lo, hi = EDGE_BAND
    band = (f >= lo) & (f <= hi)
    e_w = math.sqrt(float(np.trapezoid(s_in[band], f[band])) / (f[band][-1] - f[band][0]))
    k = int(np.argmin(abs(f - 1e6)))
    return {"vm_v": run["vm"], "vout_op_v": run["vout_op"],
            "dc_gain": float(math.sqrt(s_out[0] / s_in[0])),
            "sigma_out_band_pred_v": math.sqrt(float(np.trapezoid(s_out[band], f[band]))),
            "sigma_out_total_v": math.sqrt(float(np.trapezoid(s_out, f))),
            "e_in_at_1mhz_v_rthz": float(math.sqrt(s_in[k])),
            "e_white_v_rthz": e_w, "band_hz": list(EDGE_BAND),
            "trnoise_na_v": e_w / math.sqrt(2 * NT), "trnoise_nt_s": NT}


def band_rms(t: np.ndarray, v: np.ndarray, band=EDGE_BAND) -> float:
    """rms of v(t) (uniform steps) inside `band` (brick-wall FFT filter, Parseval)."""
    dt = t[1] - t[0]
    if not np.allclose(np.diff(t), dt, rtol=1e-6, atol=1e-18):
        raise ValueError("band_rms needs a uniform time grid (ngspice linearize)")
    spec_ = np.fft.rfft(v - v.mean())
    f = np.fft.rfftfreq(len(v), dt)
    keep = (f >= band[0]) & (f <= band[1])
    # one-sided: each kept bin (not DC/Nyquist) holds 2 |X|^2 / N^2 of the mean square
    return float(math.sqrt(2 * np.sum(abs(spec_[keep]) ** 2)) / len(v))


def static_tran_deck(corner: pdk.Corner, vctrl: float, vm: float, na: float, name: str,
                     overrides: dict | None = None) -> spice.Deck:
    ctl = f"""alter vctl dc={vctrl:.6g}
tran {NT / 2:.3g} {T_STATIC:.4g} {T_SETTLE:.4g} {NT:.3g}
meas tran vavg avg v(dut_out)
linearize v(dut_out)
set wr_singlescale
set wr_vecnames
wrdata static.txt v(dut_out)
"""
    params = dict(cload=E.CLOAD, vctrl=vctrl, vin=vm)
    d = E.deck(E.TB_NOISE, corner, params, ctl, name, ["vavg"], overrides)
    d.text = _with_trnoise(d.text, "VNOISE dut_in vin 0", na)
    return d


def _with_trnoise(text: str, line: str, na: float) -> str:
    """The bench's 0 V VNOISE becomes the sized white trnoise source."""
    if line not in text:
        raise ValueError(f"testbench netlist lacks the line {line!r}")
    return text.replace(line, line[:-1] + f"dc 0 trnoise({na:.6g} {NT:.3g} 0 0)", 1)


# ---------------------------------------------------------------------------
# 4: edge jitter in the chain
# ---------------------------------------------------------------------------
def half_period(corner: pdk.Corner, vctrl_frac: float) -> float:
    """Half period long enough for one element to settle (the chain pipelines the edges):
    ~2x the slowest element delay at that control (ss cold, max: 0.5 ns)."""
    return 0.6e-9 if vctrl_frac == 0.0 else 1.2e-9


def edge_deck(corner: pdk.Corner, vctrl_frac: float, na: float, n_edges: int, name: str,
              overrides: dict | None = None) -> spice.Deck:
    v = corner.vdd
    th = half_period(corner, vctrl_frac)
    t0 = 0.2e-9 + NT / 4     # off the trnoise breakpoint grid (a coincident pulse corner stalls ngspice)
    lines = [f"alter vctl dc={vctrl_frac * v:.6g}", f"tran {NT / 2:.3g} {t0 + 2 * th * (n_edges + 1):.6g} 0 {NT:.3g}"]
    for k in range(1, n_edges + 1):
        for edge in ("rise", "fall"):
            lines.append(f"meas tran {edge[0]}{k} trig v(d2) val={v / 2:g} {edge}={k} "
                         f"targ v(dut_out) val={v / 2:g} {edge}={k}")
    params = dict(cload=E.CLOAD, vctrl=vctrl_frac * v, t0=t0, tedge=20e-12, thalf=th, tper=2 * th)
    expect = [f"{e}{k}" for k in range(1, n_edges + 1) for e in ("r", "f")]
    d = E.deck(E.TB_CHAIN, corner, params, "\n".join(lines), name, expect, overrides)
    d.text = _with_trnoise(d.text, "VNOISE dut_in d2 0", na)
    return d


def parse_edges(run: spice.RunResult, n_edges: int) -> dict:
    r = np.array([run[f"r{k}"] for k in range(1, n_edges + 1)])
    f = np.array([run[f"f{k}"] for k in range(1, n_edges + 1)])
    return {"n_edges": n_edges, "rise_mean_ps": float(r.mean() * 1e12), "fall_mean_ps": float(f.mean() * 1e12),
            "rise_jitter_ps": float(r.std(ddof=1) * 1e12), "fall_jitter_ps": float(f.std(ddof=1) * 1e12),
            "rel_uncertainty": 1 / math.sqrt(2 * (n_edges - 1))}


# ---------------------------------------------------------------------------
def report(corners: Sequence[pdk.Corner], quick: bool = False, overrides: dict | None = None,
           group: str = "element_jitter") -> dict:
    """Per corner and case: .noise figures, trnoise sizing, static agreement, edge jitter."""
    g = group + E.tag(overrides)
    keys = [(c, case, frac) for c in corners for case, frac in CASES.items()]
    noise_runs = spice.run_decks([noise_deck(c, frac * c.vdd, f"noise_{c.name}_{case}", overrides)
                                  for c, case, frac in keys], g, progress=False)
    out: dict = {}
    for (c, case, frac), r in zip(keys, noise_runs):
        out.setdefault(c.name, {})[case] = {"vctrl_v": frac * c.vdd, "noise": parse_noise(r)}
    n = N_EDGES_QUICK if quick else N_EDGES
    decks = []
    for c, case, frac in keys:
        nz = out[c.name][case]["noise"]
        decks.append(static_tran_deck(c, frac * c.vdd, nz["vm_v"], nz["trnoise_na_v"],
                                      f"static_{c.name}_{case}", overrides))
        decks.append(edge_deck(c, frac, nz["trnoise_na_v"], n, f"edges_{c.name}_{case}", overrides))
    runs = spice.run_decks(decks, g, progress=False)
    for i, (c, case, frac) in enumerate(keys):
        st, ed = runs[2 * i], runs[2 * i + 1]
        d = out[c.name][case]
        lines = (st.folder / "static.txt").read_text().splitlines()
        wave = np.loadtxt(lines[1:], ndmin=2)
        sigma = band_rms(wave[:, 0], wave[:, 1])
        d["static_tran"] = {"sigma_out_band_v": sigma, "mean_out_v": st["vavg"],
                            "agreement": sigma / d["noise"]["sigma_out_band_pred_v"] - 1,
                            "uncertainty": 1 / math.sqrt((EDGE_BAND[1] - EDGE_BAND[0]) * (T_STATIC - T_SETTLE))}
        d["edges"] = parse_edges(ed, n)
    return out


def figures(corners: Sequence[pdk.Corner], quick: bool = False) -> list[spec.Figure]:
    """Jitter has no spec row: run the report (typical only in quick mode), keep it out of the table."""
    use = [c for c in corners if c.name == pdk.TYPICAL.name] if quick else list(corners)
    if use:
        data = report(use, quick)
        name = "_".join(c.name for c in use) if len(use) <= 3 else f"{len(use)}corners"
        E.write_json(f"element_jitter_{name}", data)
    return []
