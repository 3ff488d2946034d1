"""Delay element: jitter from trnoise sources sized from .noise, checked on a static case.

There is no spec row for jitter: `figures()` returns nothing and `report()` gives the numbers
(build/element/element_jitter_<set>.json). Two cases of the control: Vctrl = 0 (minimum
delay) and Vctrl = VDD (maximum delay).

1. Static case, xschem/egret_element_tb_noise.sch: the DUT input is held by an ideal source
   at the mid-transition bias v_m (DC sweep: output at VDD/2), the DUT drives a real element
   + 5 fF. `.noise v(dut_out)` gives the output density S_out(f) of every device (DUT and
   load) and the input-referred density S_in(f) = S_out / |H|^2.
   The static case has a DC gain of 200-600 and a pole at a few to 60 MHz; below ~100 MHz
   the density is flicker noise (a slow wander, not edge-to-edge jitter, which a ~100 ns
   transient cannot sample), and above the unity-gain frequency f_u (|H| = 1: 0.8 GHz at
   ss cold, 3.5 GHz typical, 9 GHz ff hot) the input-referred density is only the output
   node's noise divided by a vanishing gain. The band that sets the edges is the decade
   below f_u: band = [f_u / 10, f_u], found from the .noise run at each corner and case.
2. trnoise sizing: one white source VTRN, repeated in series with the DUT input by ENOISE
   through a bench high-pass CHP/RHP at f_hp = the band's low edge (the static case's DC gain
   of 200-600 would turn the source's sub-band part into a slow output wander of tens of mV
   that modulates the gain and leaks into the band; the same injection is used for the
   edges, so jitter here is the noise above ~f_u/10, the edge-to-edge part; its response is
   in the prediction below). ngspice seeds its trnoise generator once per process (from the
   process id unless `rndseed` is set in .spiceinit, which the runner copies from the kit;
   `setseed` in the deck does not reach it): runs differ within the stated uncertainties.
   Density e_w such that the white source gives the .noise output in the band:
   e_w^2 = int_band S_out df / int_band |H|^2 df. ngspice's trnoise(NA, NT) is white below
   1/(2 NT), one-sided density 2 NA^2 NT, so NA = e_w / sqrt(2 NT).
3. Check (static case, transient): the DUT input at v_m plus that source; v(dut_out) is
   band-passed to the band (FFT) and its rms compared with the .noise prediction
   sqrt(int_band S_out |HP|^2 df); agreement = ratio - 1. Its statistical uncertainty (1 sigma)
   is 1 / (2 sqrt(B_eff T / 1.5)), with B_eff = (int S)^2 / int S^2 of the predicted band
   spectrum (it falls ~100x across the band, so B_eff ~ 0.3 B) and 1.5 the Hann window's ENBW.
4. Edges, xschem/egret_element_tb_chain.sch with the same injection (ENOISE between the
   second driver d2 and dut_in, so the drivers stay clean): N_EDGES pulses; the per-element
   jitter is the standard deviation of the d2 -> dut_out 50 % delay, rising and falling
   edges separately (relative uncertainty about 1/sqrt(2 N)). Each edge is measured from a
   time origin at its own input edge (meas td=), so a lost or extra output edge cannot shift
   the pairing; a delay outside [0.5, 2] x the median is reported as an error.
"""
from __future__ import annotations

import math
from typing import Sequence

import numpy as np

from .. import pdk, spec, spice
from . import _element as E

NT = 4e-12            # trnoise step: white to 1/(2 NT) = 125 GHz, far above the element's bandwidth
T_STATIC = 245e-9     # static transient length; the first 5 ns (settling) dropped
T_STATIC_QUICK = 105e-9
T_SETTLE = 5e-9
HANN_ENBW = 1.5       # equivalent noise bandwidth of the Hann window, bins
BAND_DECADES = 1.0    # the sizing/check band: [f_u / 10**BAND_DECADES, f_u]
CHP = 1e-12           # F, the injection high-pass capacitor (RHP follows from f_hp)
HP_OF_BAND = 1.0      # f_hp = band low edge x this
F_START = 1e5         # .noise start; the integrals use [1/T, 1/(2 NT)]
N_EDGES = 100         # pulses in the edge transient (rising and falling edges each)
N_EDGES_QUICK = 20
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
    """Densities, the band, the band integral of the output noise, and the sized trnoise."""
    lines = (run.folder / "noise.txt").read_text().splitlines()
    data = np.loadtxt(lines[1:], ndmin=2)
    names = [n.lower() for n in lines[0].split()]
    f = data[:, 0]
    s_out = data[:, names.index("onoise_spectrum")] ** 2            # V^2/Hz
    s_in = data[:, names.index("inoise_spectrum")] ** 2             # V^2/Hz at the input
    gain = np.sqrt(s_out / s_in)
    below = np.nonzero(gain < 1.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise spice.SimulationError(f"{run.folder}: no unity-gain crossing in the .noise sweep")
    k = below[0]                                                    # first point below unity
    # log-linear interpolation of the crossing
    f_u = float(10 ** np.interp(0.0, [math.log10(gain[k]), math.log10(gain[k - 1])],
                                [math.log10(f[k]), math.log10(f[k - 1])]))
    lo, hi = f_u / 10 ** BAND_DECADES, f_u
    band = (f >= lo) & (f <= hi)
    e_w = math.sqrt(float(np.trapezoid(s_out[band], f[band])) / float(np.trapezoid(gain[band] ** 2, f[band])))
    f_hp = lo * HP_OF_BAND
    hp2 = (f / f_hp) ** 2 / (1 + (f / f_hp) ** 2)                   # |HP|^2 of the injection
    k1 = int(np.argmin(abs(f - 1e6)))
    s_b = s_out[band] * hp2[band]
    b_eff = float(np.trapezoid(s_b, f[band]) ** 2 / np.trapezoid(s_b ** 2, f[band]))
    return {"b_eff_hz": b_eff, "vm_v": run["vm"], "vout_op_v": run["vout_op"],
            "dc_gain": float(gain[0]), "f_unity_hz": f_u, "band_hz": [lo, hi], "f_hp_hz": f_hp,
            "sigma_out_band_pred_v": math.sqrt(float(np.trapezoid(s_out[band] * hp2[band], f[band]))),
            "sigma_out_total_v": math.sqrt(float(np.trapezoid(s_out, f))),
            "e_in_at_1mhz_v_rthz": float(math.sqrt(s_in[k1])),
            "e_white_v_rthz": e_w,
            "trnoise_na_v": e_w / math.sqrt(2 * NT), "trnoise_nt_s": NT}


def band_rms(t: np.ndarray, v: np.ndarray, band: Sequence[float]) -> float:
    """rms of v(t) (uniform steps) inside `band`: straight line removed, Hann window
    (power-normalised), brick-wall selection of the FFT bins, Parseval. The static case's
    slow wander (DC gain ~600 at ss cold) leaks through a rectangular window into the band
    (it tripled the band rms at slow_cold); the Hann window's sidelobes do not."""
    dt = t[1] - t[0]
    if not np.allclose(np.diff(t), dt, rtol=1e-6, atol=1e-18):
        raise ValueError("band_rms needs a uniform time grid (ngspice linearize)")
    v = v - np.polyval(np.polyfit(t, v, 1), t)
    w = np.hanning(len(v))
    spec_ = np.fft.rfft(v * w)
    f = np.fft.rfftfreq(len(v), dt)
    keep = (f >= band[0]) & (f <= band[1])
    # one-sided: each kept bin (not DC/Nyquist) holds 2 |X|^2 / N^2 of the mean square
    return float(math.sqrt(2 * np.sum(abs(spec_[keep]) ** 2) / np.mean(w ** 2)) / len(v))


def _hp(f_hp: float) -> dict:
    return {"chp": CHP, "rhp": 1 / (2 * math.pi * CHP * f_hp)}


def static_tran_deck(corner: pdk.Corner, vctrl: float, vm: float, na: float, f_hp: float, name: str,
                     overrides: dict | None = None, t_len: float = T_STATIC) -> spice.Deck:
    ctl = f"""alter vctl dc={vctrl:.6g}
tran {NT / 2:.3g} {t_len:.4g} {T_SETTLE:.4g} {NT:.3g}
meas tran vavg avg v(dut_out)
linearize v(dut_out)
set wr_singlescale
set wr_vecnames
wrdata static.txt v(dut_out)
"""
    params = dict(cload=E.CLOAD, vctrl=vctrl, vin=vm, **_hp(f_hp))
    d = E.deck(E.TB_NOISE, corner, params, ctl, name, ["vavg"], overrides)
    d.text = _with_trnoise(d.text, na)
    return d


def _with_trnoise(text: str, na: float, line: str = "VTRN ntr GND 0") -> str:
    """The bench's 0 V VTRN becomes the sized white trnoise source."""
    if line not in text.splitlines():
        raise ValueError(f"testbench netlist lacks the line {line!r}")
    return text.replace(line, line[:-1] + f"dc 0 trnoise({na:.6g} {NT:.3g} 0 0)", 1)


# ---------------------------------------------------------------------------
# 4: edge jitter in the chain
# ---------------------------------------------------------------------------
def half_period(corner: pdk.Corner, vctrl_frac: float) -> float:
    """Half period of the pulse train. Long enough for one element to settle at the slowest
    control (ss cold: 0.45 ns rising), and for the high phase to survive the two drivers at the
    fastest control: there every element shortens a high pulse by t_fall - t_rise (ss cold:
    318 - 94 ps), so 0.6 ns left only ~0.15 ns at the DUT and the pulse died at slow_cold."""
    return 1.2e-9


def edge_deck(corner: pdk.Corner, vctrl_frac: float, na: float, f_hp: float, n_edges: int, name: str,
              overrides: dict | None = None) -> spice.Deck:
    v = corner.vdd
    th = half_period(corner, vctrl_frac)
    t0 = 0.2e-9 + NT / 4     # off the trnoise breakpoint grid (a coincident pulse corner stalls ngspice)
    lines = [f"alter vctl dc={vctrl_frac * v:.6g}", f"tran {NT / 2:.3g} {t0 + 2 * th * (n_edges + 1):.6g} 0 {NT:.3g}"]
    for k in range(1, n_edges + 1):
        for edge, td in (("rise", t0 + (k - 1) * 2 * th), ("fall", t0 + (k - 1) * 2 * th + th)):
            lines.append(f"meas tran {edge[0]}{k} trig v(d2) val={v / 2:g} td={td:.6g} {edge}=1 "
                         f"targ v(dut_out) val={v / 2:g} td={td:.6g} {edge}=1")
    params = dict(cload=E.CLOAD, vctrl=vctrl_frac * v, t0=t0, tedge=20e-12, thalf=th, tper=2 * th, **_hp(f_hp))
    expect = [f"{e}{k}" for k in range(1, n_edges + 1) for e in ("r", "f")]
    d = E.deck(E.TB_CHAIN, corner, params, "\n".join(lines), name, expect, overrides)
    d.text = _with_trnoise(d.text, na)
    return d


def parse_edges(run: spice.RunResult, n_edges: int) -> dict:
    r = np.array([run[f"r{k}"] for k in range(1, n_edges + 1)])
    f = np.array([run[f"f{k}"] for k in range(1, n_edges + 1)])
    for name, x in (("rising", r), ("falling", f)):
        med = float(np.median(x))
        bad = np.nonzero((x < 0.5 * med) | (x > 2 * med))[0]
        if len(bad):
            raise spice.SimulationError(f"deck {run.name}: {name} delays of edges {list(bad + 1)[:5]} "
                                        f"are far from the median {med * 1e12:.1f} ps (lost or extra edge)")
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
    t_len = T_STATIC_QUICK if quick else T_STATIC
    decks = []
    for c, case, frac in keys:
        nz = out[c.name][case]["noise"]
        decks.append(static_tran_deck(c, frac * c.vdd, nz["vm_v"], nz["trnoise_na_v"], nz["f_hp_hz"],
                                      f"static_{c.name}_{case}", overrides, t_len))
        decks.append(edge_deck(c, frac, nz["trnoise_na_v"], nz["f_hp_hz"], n, f"edges_{c.name}_{case}", overrides))
    runs = spice.run_decks(decks, g, progress=False)
    for i, (c, case, frac) in enumerate(keys):
        st, ed = runs[2 * i], runs[2 * i + 1]
        d = out[c.name][case]
        lines = (st.folder / "static.txt").read_text().splitlines()
        wave = np.loadtxt(lines[1:], ndmin=2)
        band = d["noise"]["band_hz"]
        sigma = band_rms(wave[:, 0], wave[:, 1], band)
        d["static_tran"] = {"sigma_out_band_v": sigma, "mean_out_v": st["vavg"],
                            "agreement": sigma / d["noise"]["sigma_out_band_pred_v"] - 1,
                            "uncertainty": 1 / (2 * math.sqrt(d["noise"]["b_eff_hz"] * (t_len - T_SETTLE) / HANN_ENBW))}
        d["edges"] = parse_edges(ed, n)
    return out


def _pvt(c: pdk.Corner) -> tuple:
    return (c.process, c.vdd, c.temp)


def figures(corners: Sequence[pdk.Corner], quick: bool = False) -> list[spec.Figure]:
    """Jitter has no spec row: run the report and keep it out of the table (returns []).
    Quick: typical only. Otherwise only the given corners that are typical, slow-cold or
    fast-hot (a 45-corner sign-off would spend ~1 h here for a figure without a row)."""
    keep = {_pvt(pdk.TYPICAL)} if quick else {_pvt(c) for c in pdk.pvt_set("short")}
    use = [c for c in corners if _pvt(c) in keep]
    if use:
        data = report(use, quick)
        name = "_".join(c.name for c in use) if len(use) <= 3 else f"{len(use)}corners"
        E.write_json(f"element_jitter_{name}", data)
    return []
