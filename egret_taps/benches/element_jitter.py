"""Delay element: jitter from transient noise sources sized from .noise, checked on a static
case, and held to a second method (the delay's response to held source values).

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
   ss cold, 4.6 GHz typical, 9 GHz ff hot) the input-referred density is only the output
   node's noise divided by a vanishing gain. The band that sets the edges is the decade
   below f_u: band = [f_u / 10, f_u], found from the .noise run at each corner and case.
2. Sizing: one white source VTRN, repeated at the DUT input by ENOISE through a bench high-pass
   CHP/RHP at f_hp = the band's low edge (the static case's DC gain of 200-600 would turn the
   source's sub-band part into a slow output wander of tens of mV that modulates the gain and
   leaks into the band; the same injection is used for the edges, so jitter here is the noise
   above ~f_u/10, the edge-to-edge part). Density e_w such that the white source gives the
   .noise output in the band: e_w^2 = int_band S_out df / int_band |H|^2 df.
   The source is ngspice's TRRANDOM type 2: a gaussian sample of standard deviation NA held for
   NT, one-sided density 2 NA^2 NT sinc^2(f NT) (white to within 1.7 % up to 9 GHz for NT = 8 ps),
   so NA = e_w / sqrt(2 NT). Not TRNOISE: ngspice-45 draws TRNOISE's white samples from the
   Wallace generator (GaussWa), whose pools are filled once at start-up from the process id;
   `setseed` (and `set rndseed` in .spiceinit) reseed only the Tausworthe generator, so two
   processes with the same seed drew different TRNOISE samples. TRRANDOM type 2 returns
   NA x gauss0() (ngspice's trrandom_state_get), a polar Box-Muller draw from the Tausworthe
   generator that `setseed` reseeds. Each noise deck therefore runs `setseed <fixed seed>` right
   before its only `tran`: the same seed gives the same samples, bit for bit, run after run, and
   another seed other samples (tests/test_jitter.py holds both, and that TRNOISE is not
   reproduced). One tran per ngspice process: gauss0 keeps the second value of each pair, so a
   second setseed + tran in the same process started one sample off (seen: the draws of seed 11
   alternated between two sequences over three setseed 11 + tran in one process).
   Fixed seeds make each result the same every run; its uncertainty stays that of one draw.
3. Check (static case, transient): the DUT input at v_m plus that source; v(dut_out) is
   band-passed to the band (FFT) and its rms compared with the .noise prediction
   sqrt(int_band S_out |HP|^2 df); agreement = ratio - 1. Its statistical uncertainty (1 sigma)
   is 1 / (2 sqrt(B_eff T / 1.5)), with B_eff = (int S)^2 / int S^2 of the predicted band
   spectrum (it falls ~100x across the band, so B_eff ~ 0.3 B) and 1.5 the Hann window's ENBW.
4. Edges, xschem/egret_element_tb_jitter.sch: the chain bench's pulse -> X1 -> X2 -> d2, and
   SLOTS = 4 DUT slots on d2, each with its own source: EBUFk copies d2 without loading it and
   ENOISEk adds VTRNk high-passed, so dut_ink = v(d2) + v(nhpk); XDUTk drives XLOADk (5 fF each).
   A replica element (+ its load element) loads d2 as the DUT does in the chain bench, so the
   mean delays are the chain bench's (45.6 / 208.1 ps rising, 208.1 / 206.0 ps falling at
   typical, min / max delay). The four slots give four independent edges per input edge: at
   typical, maximum delay, 25 periods of four slots (100 edges) took 40-48 s of CPU, 50 periods
   of one slot (50 edges) 36 s.
   In the chain bench the source sat in series between d2 and the DUT input, so the DUT's input
   capacitance pushed the source's steps into d2, the delay's trigger node. With the quick form
   at typical (report([TYPICAL], quick=True, tb=E.TB_CHAIN, held=False), 25 edges) the trigger's
   own delay d1 -> d2 jittered by 0.37 ps rms on rising edges at maximum delay (0.12 ps falling;
   0.02 / 0.10 ps at minimum delay), and the DUT's rising jitter at maximum delay read 0.57 ps;
   buffered (report([TYPICAL], quick=True), 100 edges) d1 -> d2 jitters by 0.003 ps and the
   DUT's rising jitter is 0.41 ps, against 0.43 ps from the second method. Every edge deck
   measures the trigger's own jitter (d1 -> d2) beside the DUT's.
   The per-element jitter is the standard deviation of the d2 -> dut_outk 50 % delay over every
   period and slot, rising and falling edges separately (relative standard error
   1/sqrt(2 (N - 1)) for N edges). Each edge is measured from a time origin at its own input
   edge (meas td=), so a lost or extra output edge cannot shift the pairing; a delay outside
   [0.5, 2] x the median is an error.
5. Second method (egret_taps.jitter_check), no random draw: deterministic transients of the
   same bench in which the source steps by +-HELD_DELTA at a time s from the edge's input
   crossing and is held until the output has crossed, g(s) = d tau / d offset; the jitter is
   sqrt(int S(f) |H(f)|^2 df), H the transform of -dg/ds and S the source's density. A timing
   deck (three noiseless periods) places the steps first. Each slot of a held deck runs its own
   experiments, so a period holds four.
"""
from __future__ import annotations

import math
from typing import Sequence

import numpy as np

from .. import jitter_check as JC
from .. import pdk, spec, spice, wave
from . import _element as E

NT = 8e-12            # noise sample time: white (sinc^2 >= 0.98) to 9 GHz, above f_u at every corner;
                      # 4 ps doubles the breakpoints: an edge deck of 20 periods (one slot) took
                      # 32 s of CPU against 17 s; the held prediction moved 0.2-1.8 % between them
T_STATIC = 245e-9     # static transient length; the first 5 ns (settling) dropped
T_STATIC_QUICK = 105e-9
T_SETTLE = 5e-9
HANN_ENBW = 1.5       # equivalent noise bandwidth of the Hann window, bins
BAND_DECADES = 1.0    # the sizing/check band: [f_u / 10**BAND_DECADES, f_u]
CHP = 1e-12           # F, the injection high-pass capacitor (RHP follows from f_hp)
HP_OF_BAND = 1.0      # f_hp = band low edge x this
F_START = 1e5         # .noise start; the integrals use [1/T, 1/(2 NT)]
SLOTS = 4             # DUT slots of the jitter bench: 4 independent edges per input edge
N_PERIODS = 50        # pulses in the edge transient: 200 rising and 200 falling edges
N_PERIODS_QUICK = 25  # the quick form: 100 edges each, a std known to 7 % (1 sigma), which lets the
                      # second method's check tell a factor of 2 (jitter_check.rel_tolerance)
CASES = {"min_delay": 0.0, "max_delay": 1.0}   # Vctrl as a fraction of VDD
TB_JITTER = "egret_element_tb_jitter"          # the chain with the injection buffered (step 4)
T_EDGE = 20e-12       # the ideal pulse's edges (the DUT sees the slope of two real elements)
# fixed seeds of the noise decks (ngspice setseed), per deck kind and case; the same at every corner
SEEDS = {("static", "min_delay"): 20261601, ("static", "max_delay"): 20261602,
         ("edges", "min_delay"): 20261611, ("edges", "max_delay"): 20261612}


def seed(kind: str, case: str) -> int:
    try:
        return SEEDS[(kind, case)]
    except KeyError:
        raise ValueError(f"no fixed seed for a {kind!r} deck of case {case!r}") from None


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
    """Densities, the band, the band integral of the output noise, and the sized source."""
    cols = wave.read_columns(run.folder / "noise.txt")
    for need in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if need not in cols:
            raise wave.WaveError(f"{run.folder / 'noise.txt'}: no column {need!r} (have {sorted(cols)})")
    f = cols["frequency"]
    s_out = cols["onoise_spectrum"] ** 2                            # V^2/Hz
    s_in = cols["inoise_spectrum"] ** 2                             # V^2/Hz at the input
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
            "source_na_v": e_w / math.sqrt(2 * NT), "source_nt_s": NT}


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


def noise_source(na: float) -> str:
    """The white source's value: TRRANDOM type 2, a gaussian sample of standard deviation `na`
    held for NT (mean 0, no delay)."""
    return f"dc 0 trrandom(2 {NT:.3g} 0 {na:.6g} 0)"


def _with_source(text: str, value: str, line: str) -> str:
    """The bench's 0 V source `line` (e.g. 'VTRN ntr GND 0') becomes `value` (the noise source,
    or the held offsets' PWL)."""
    if line not in text.splitlines():
        raise ValueError(f"testbench netlist lacks the line {line!r}")
    return text.replace(line, line[:-1] + value, 1)


def _slot_line(k: int) -> str:
    return f"VTRN{k} ntr{k} GND 0"


def _seeded_tran(seed_: int, tran: str) -> str:
    """`setseed` right before the deck's only tran (see the module docstring, step 2)."""
    if not isinstance(seed_, int) or seed_ <= 0:
        raise ValueError(f"seed {seed_!r}: ngspice setseed takes a positive integer")
    return f"setseed {seed_}\n{tran}"


def static_tran_deck(corner: pdk.Corner, vctrl: float, vm: float, na: float, f_hp: float, name: str,
                     overrides: dict | None = None, t_len: float = T_STATIC, seed_: int = 1) -> spice.Deck:
    ctl = f"""alter vctl dc={vctrl:.6g}
{_seeded_tran(seed_, f"tran {NT / 2:.3g} {t_len:.4g} {T_SETTLE:.4g} {NT:.3g}")}
meas tran vavg avg v(dut_out)
linearize v(dut_out)
set wr_singlescale
set wr_vecnames
wrdata static.txt v(dut_out)
"""
    params = dict(cload=E.CLOAD, vctrl=vctrl, vin=vm, **_hp(f_hp))
    d = E.deck(E.TB_NOISE, corner, params, ctl, name, ["vavg"], overrides)
    d.text = _with_source(d.text, noise_source(na), "VTRN ntr GND 0")
    return d


# ---------------------------------------------------------------------------
# 4: edge jitter in the chain
# ---------------------------------------------------------------------------
def half_period(corner: pdk.Corner, vctrl_frac: float) -> float:
    """Half period of the pulse train. Long enough for one element to settle at the slowest
    control (ss cold: 0.45 ns rising), and for the high phase to survive the two drivers at the
    fastest control: there every element shortens a high pulse by t_fall - t_rise (ss cold:
    318 - 94 ps), so 0.6 ns left only ~0.15 ns at the DUT and the pulse died at slow_cold."""
    return 1.2e-9


def _t0() -> float:
    """The first input edge, off the noise source's NT grid (a pulse corner on a breakpoint of the
    source stalled ngspice)."""
    return 0.2e-9 + NT / 4


def edge_deck(corner: pdk.Corner, vctrl_frac: float, na: float, f_hp: float, n_periods: int, name: str,
              overrides: dict | None = None, seed_: int = 1, tb: str = TB_JITTER) -> spice.Deck:
    """n_periods pulses with the sized source in every DUT slot; per period j and slot k the
    DUT's delay (r<j>_<k>, f<j>_<k>: d2 -> dut_out<k>), and per period the trigger's own delay
    (rd<j>, fd<j>: d1 -> d2), which the buffered bench keeps clean. tb=E.TB_CHAIN: the chain
    bench (one DUT, the source in series between d2 and dut_in: the old, kicked trigger)."""
    v = corner.vdd
    th, t0 = half_period(corner, vctrl_frac), _t0()
    slots = range(1, SLOTS + 1) if tb == TB_JITTER else [0]
    out_of = (lambda k: f"dut_out{k}") if tb == TB_JITTER else (lambda k: "dut_out")
    lines = [f"alter vctl dc={vctrl_frac * v:.6g}",
             _seeded_tran(seed_, f"tran {NT / 2:.3g} {t0 + 2 * th * (n_periods + 1):.6g} 0 {NT:.3g}")]
    expect = []
    for j in range(1, n_periods + 1):
        for edge, td in (("rise", t0 + (j - 1) * 2 * th), ("fall", t0 + (j - 1) * 2 * th + th)):
            for k in slots:
                lines.append(f"meas tran {edge[0]}{j}_{k} trig v(d2) val={v / 2:g} td={td:.6g} {edge}=1 "
                             f"targ v({out_of(k)}) val={v / 2:g} td={td:.6g} {edge}=1")
                expect.append(f"{edge[0]}{j}_{k}")
            lines.append(f"meas tran {edge[0]}d{j} trig v(d1) val={v / 2:g} td={td:.6g} {edge}=1 "
                         f"targ v(d2) val={v / 2:g} td={td:.6g} {edge}=1")
            expect.append(f"{edge[0]}d{j}")
    params = dict(cload=E.CLOAD, vctrl=vctrl_frac * v, t0=t0, tedge=T_EDGE, thalf=th, tper=2 * th, **_hp(f_hp))
    d = E.deck(tb, corner, params, "\n".join(lines), name, expect, overrides)
    for k in slots:
        d.text = _with_source(d.text, noise_source(na), _slot_line(k) if k else "VTRN ntr GND 0")
    return d


def edge_stats(rise: Sequence[float], fall: Sequence[float], name: str = "") -> dict:
    """Mean and standard deviation (ddof 1) of the rising and falling delays (s -> ps); a delay
    outside [0.5, 2] x its edge's median is an error (a lost or extra edge)."""
    r, f = np.asarray(rise, float), np.asarray(fall, float)
    if len(r) != len(f) or len(r) < 2:
        raise ValueError(f"{name}: {len(r)} rising and {len(f)} falling delays (need the same number, >= 2)")
    for word, x in (("rising", r), ("falling", f)):
        med = float(np.median(x))
        bad = np.nonzero((x < 0.5 * med) | (x > 2 * med))[0]
        if len(bad):
            raise spice.SimulationError(f"{name}: {word} delays of edges {list(bad + 1)[:5]} "
                                        f"are far from the median {med * 1e12:.1f} ps (lost or extra edge)")
    n = len(r)
    return {"n_edges": n, "rise_mean_ps": float(r.mean() * 1e12), "fall_mean_ps": float(f.mean() * 1e12),
            "rise_jitter_ps": float(r.std(ddof=1) * 1e12), "fall_jitter_ps": float(f.std(ddof=1) * 1e12),
            "rel_uncertainty": 1 / math.sqrt(2 * (n - 1))}


def parse_edges(run: spice.RunResult, n_periods: int, tb: str = TB_JITTER) -> dict:
    """The DUT's edge statistics over every period and slot (n_edges = periods x slots), and the
    trigger's (d1 -> d2, per period) under 'trigger'."""
    slots = range(1, SLOTS + 1) if tb == TB_JITTER else [0]
    out = edge_stats([run[f"r{j}_{k}"] for j in range(1, n_periods + 1) for k in slots],
                     [run[f"f{j}_{k}"] for j in range(1, n_periods + 1) for k in slots], f"deck {run.name}")
    trig = edge_stats([run[f"rd{j}"] for j in range(1, n_periods + 1)],
                      [run[f"fd{j}"] for j in range(1, n_periods + 1)], f"deck {run.name} (d1 -> d2)")
    out["periods"] = n_periods
    out["trigger"] = {k: trig[k] for k in ("rise_jitter_ps", "fall_jitter_ps", "rise_mean_ps", "fall_mean_ps")}
    return out


# ---------------------------------------------------------------------------
# 5: the second method's decks: the delay's response to held source values
# ---------------------------------------------------------------------------
HELD_DELTA = 10e-3     # V, the held offset (+-): ~12 x the source's band rms (0.8 mV), 1.7 % of VDD/2;
                       # the delay's second-order term is 0.05-0.33 ps at 10 mV (2.6 % of the first-
                       # order 12.7 ps at maximum delay, rising), and the +- difference cancels it
HELD_RHP = 1e6         # ohm: with CHP = 1 pF the high-pass holds a step to 0.1 % over 1 ns
HELD_RAMP = 1e-12      # s, the offset's rise
HELD_PRE = 1.6e-9      # s, the earliest step before the input crossing: past the other edge's
                       # crossing (1.2 ns earlier, with its transition), whose memory g carries (at
                       # slow_cold, maximum delay, the falling edge's g is 0.606 ps/mV before the
                       # preceding rising edge and 0.570 ps/mV after it)
HELD_PRE_MIN = 1.0e-9  # s, the least that may be left clear of the same slot's previous experiment
HELD_HOLD = 0.15e-9    # s, the offset is removed this long after the output crossing
HELD_SETTLE = 0.3e-9   # s, between one experiment's removal and the next one's earliest step
HELD_N_PRE = 7         # steps from -pre to -80 ps (~250 ps apart: across the other edge)
HELD_N_FINE = 20       # steps from -60 ps to the output crossing + 20 ps (+ 2 later steps):
                       # at typical, min delay, rising (the sharpest g) 14 steps predicted 0.095 ps,
                       # 20 steps 0.094 ps, 40 steps 0.096 ps (1 ps max step) to 0.099 ps (5 ps);
                       # the other edges and cases moved < 2 %
HELD_MAX_STEP = 5e-12  # tran max step of the noiseless decks: within 3 % of 1 ps at a fifth of the CPU


def timing_deck(corner: pdk.Corner, vctrl_frac: float, name: str, overrides: dict | None = None) -> spice.Deck:
    """Three noiseless periods of the jitter bench: when d2 crosses VDD/2 after each input edge
    (from the edge's start) and the DUT's delays, in period 3 (the held decks place their steps)."""
    v = corner.vdd
    th, t0 = half_period(corner, vctrl_frac), _t0()
    tp = t0 + 4 * th
    ctl = [f"alter vctl dc={vctrl_frac * v:.6g}", f"tran 1p {t0 + 6 * th:.6g} 0 {HELD_MAX_STEP:.3g}"]
    for edge, td in (("rise", tp), ("fall", tp + th)):
        ctl.append(f"meas tran x{edge[0]} when v(d2)={v / 2:g} td={td:.6g} {edge}=1")
        ctl.append(f"meas tran {edge[0]} trig v(d2) val={v / 2:g} td={td:.6g} {edge}=1 "
                   f"targ v(dut_out1) val={v / 2:g} td={td:.6g} {edge}=1")
    params = dict(cload=E.CLOAD, vctrl=vctrl_frac * v, t0=t0, tedge=T_EDGE, thalf=th, tper=2 * th)
    return E.deck(TB_JITTER, corner, params, "\n".join(ctl), name, ["xr", "xf", "r", "f"], overrides)


def parse_timing(run: spice.RunResult, corner: pdk.Corner, vctrl_frac: float) -> dict:
    th = half_period(corner, vctrl_frac)
    tp = _t0() + 4 * th
    return {"d2_rise_s": run["xr"] - tp, "d2_fall_s": run["xf"] - tp - th,
            "rise_s": run["r"], "fall_s": run["f"]}


def held_grid(delay: float, pre: float) -> np.ndarray:
    """Step times (s, from the input crossing): HELD_N_PRE from -pre to -80 ps, HELD_N_FINE from
    -60 ps to the output crossing + 20 ps, then + 50 and + 100 ps (g = 0 there)."""
    return np.concatenate([np.linspace(-pre, -80e-12, HELD_N_PRE), np.linspace(-60e-12, delay + 20e-12, HELD_N_FINE),
                           [delay + 50e-12, delay + 100e-12]])


def held_plan(corner: pdk.Corner, vctrl_frac: float, timing: dict) -> dict:
    """The step grids per edge and the earliest step `pre`. The rising experiments run first,
    SLOTS per period, then the falling ones: each slot's previous experiment is the same edge one
    period earlier, removed HELD_HOLD after its output crossing, HELD_SETTLE before the earliest
    step. A period holding both edges' experiments (tried first) put the rising offsets into
    the falling edges' g through the memory above: +5.5 % on the falling prediction at
    slow_cold, maximum delay."""
    th = half_period(corner, vctrl_frac)
    dr, df = timing["rise_s"], timing["fall_s"]
    pre = min(HELD_PRE, 2 * th - max(dr, df) - HELD_HOLD - HELD_SETTLE)
    if pre < HELD_PRE_MIN:
        raise ValueError(f"{corner.name} Vctrl {vctrl_frac:g} VDD: only {pre * 1e12:.0f} ps before the edge "
                         "are clear of the previous held offset (half period too short)")
    return {"pre_s": pre, "rise": held_grid(dr, pre), "fall": held_grid(df, pre)}


def _held_slots(plan: dict) -> list[tuple[int, int, str, int, int]]:
    """(period, slot, edge, grid index, sign) of every experiment: each (step, sign) of an edge on
    its own slot, SLOTS per period, the + and - of a step side by side; all rising experiments
    first, then all falling ones; periods 1 and 2 hold none."""
    out = []
    first = 3
    for e in ("rise", "fall"):
        todo = [(i, sign) for i in range(len(plan[e])) for sign in (1, -1)]
        for m, (i, sign) in enumerate(todo):
            out.append((first + m // SLOTS, 1 + m % SLOTS, e, i, sign))
        first += -(-len(todo) // SLOTS)
    return out


def held_deck(corner: pdk.Corner, vctrl_frac: float, timing: dict, name: str,
              overrides: dict | None = None, delta: float = HELD_DELTA) -> spice.Deck:
    """Periods 1, 2 without offset (warm-up, reference); then per experiment (slot, edge, step
    s_i, sign) the slot's source steps to sign x delta at s_i from the edge's input crossing and
    is removed HELD_HOLD after its output crossing. No noise: the deck is deterministic."""
    v = corner.vdd
    th, t0 = half_period(corner, vctrl_frac), _t0()
    plan = held_plan(corner, vctrl_frac, timing)
    slots = _held_slots(plan)
    periods = max(x[0] for x in slots)
    events: dict = {k: [] for k in range(1, SLOTS + 1)}
    for p, k, edge, i, sign in slots:
        base = t0 + (p - 1) * 2 * th + (0 if edge == "rise" else th) + timing[f"d2_{edge}_s"]
        on, off = base + plan[edge][i], base + timing[f"{edge}_s"] + HELD_HOLD
        events[k].append((on, off, sign * delta))
    ctl = [f"alter vctl dc={vctrl_frac * v:.6g}", f"tran 1p {t0 + 2 * th * periods + th:.6g} 0 {HELD_MAX_STEP:.3g}"]
    expect = []
    for p in range(1, periods + 1):
        tp = t0 + (p - 1) * 2 * th
        for edge, td in (("rise", tp), ("fall", tp + th)):
            for k in range(1, SLOTS + 1):
                ctl.append(f"meas tran {edge[0]}{p}_{k} trig v(d2) val={v / 2:g} td={td:.6g} {edge}=1 "
                           f"targ v(dut_out{k}) val={v / 2:g} td={td:.6g} {edge}=1")
                expect.append(f"{edge[0]}{p}_{k}")
    params = dict(cload=E.CLOAD, vctrl=vctrl_frac * v, t0=t0, tedge=T_EDGE, thalf=th, tper=2 * th,
                  chp=CHP, rhp=HELD_RHP)
    d = E.deck(TB_JITTER, corner, params, "\n".join(ctl), name, expect, overrides)
    for k, ev in events.items():
        pts = [(0.0, 0.0)]
        for on, off, x in sorted(ev):
            pts += [(on, 0.0), (on + HELD_RAMP, x), (off, x), (off + HELD_RAMP, 0.0)]
        times = [t for t, _ in pts]
        if any(b <= a for a, b in zip(times, times[1:])):
            raise ValueError(f"{name}: held offsets of slot {k} overlap")
        d.text = _with_source(d.text, "pwl(" + " ".join(f"{t:.7g} {x:.6g}" for t, x in pts) + ")", _slot_line(k))
    return d


def parse_held(run: spice.RunResult, corner: pdk.Corner, vctrl_frac: float, timing: dict,
               delta: float = HELD_DELTA) -> dict:
    """Per edge: the step times s, g(s) (s/V), the reference delays (period 2, per slot) and the
    warm-up ones (period 1): their spread is the deck's numerical floor."""
    plan = held_plan(corner, vctrl_frac, timing)
    out: dict = {"delta_v": delta, "pre_s": plan["pre_s"]}
    by = {(edge, i, sign): run[f"{edge[0]}{p}_{k}"] for p, k, edge, i, sign in _held_slots(plan)}
    for edge in ("rise", "fall"):
        n = len(plan[edge])
        plus = [by[(edge, i, 1)] for i in range(n)]
        minus = [by[(edge, i, -1)] for i in range(n)]
        ref = [run[f"{edge[0]}{p}_{k}"] for p in (1, 2) for k in range(1, SLOTS + 1)]
        out[edge] = {"s": [float(x) for x in plan[edge]],
                     "g_s_per_v": [float(x) for x in JC.held_response(plus, minus, delta)],
                     "tau_ref_s": float(np.mean(ref)), "tau_ref_spread_s": float(np.ptp(ref))}
    return out


def held_prediction(held: dict, noise: dict) -> dict:
    """The second method's jitter per edge (ps), the shortcut for comparison (ps), and the
    flatness of g over the two earliest steps (relative: the response spectrum takes g flat
    before the grid)."""
    out = {}
    for edge in ("rise", "fall"):
        s, g = np.array(held[edge]["s"]), np.array(held[edge]["g_s_per_v"])
        out[f"{edge}_pred_ps"] = JC.predicted_jitter(s, g, noise["e_white_v_rthz"], noise["f_hp_hz"], NT) * 1e12
        out[f"{edge}_dc_band_ps"] = JC.dc_band_estimate(g, noise["e_white_v_rthz"], noise["f_hp_hz"],
                                                        noise["band_hz"]) * 1e12
        out[f"{edge}_dc_sens_ps_per_mv"] = float(g[0]) * 1e9
        out[f"{edge}_flat"] = float(abs(g[1] - g[0]) / max(abs(g[0]), 1e-30))
        out[f"{edge}_tail_ps_per_mv"] = float(g[-1]) * 1e9
    return out


# ---------------------------------------------------------------------------
def report(corners: Sequence[pdk.Corner], quick: bool = False, overrides: dict | None = None,
           group: str = "element_jitter", tb: str = TB_JITTER, held: bool = True) -> dict:
    """Per corner and case: .noise figures, the sized source, static agreement, edge jitter, and
    (held=True, the jitter bench only) the held-offset prediction of the edge jitter."""
    if held and tb != TB_JITTER:
        raise ValueError(f"the held-offset decks use {TB_JITTER}; with tb={tb!r} pass held=False")
    g = group + E.tag(overrides) + ("" if tb == TB_JITTER else f"_{tb}")
    keys = [(c, case, frac) for c in corners for case, frac in CASES.items()]
    first = [noise_deck(c, frac * c.vdd, f"noise_{c.name}_{case}", overrides) for c, case, frac in keys]
    if held:
        first += [timing_deck(c, frac, f"timing_{c.name}_{case}", overrides) for c, case, frac in keys]
    runs1 = spice.run_decks(first, g, progress=False)
    out: dict = {}
    for i, (c, case, frac) in enumerate(keys):
        d = out.setdefault(c.name, {})[case] = {"vctrl_v": frac * c.vdd, "noise": parse_noise(runs1[i])}
        if held:
            d["timing"] = parse_timing(runs1[len(keys) + i], c, frac)
    n = N_PERIODS_QUICK if quick else N_PERIODS
    t_len = T_STATIC_QUICK if quick else T_STATIC
    decks, index = [], []
    for c, case, frac in keys:
        d = out[c.name][case]
        nz = d["noise"]
        decks.append(static_tran_deck(c, frac * c.vdd, nz["vm_v"], nz["source_na_v"], nz["f_hp_hz"],
                                      f"static_{c.name}_{case}", overrides, t_len, seed("static", case)))
        decks.append(edge_deck(c, frac, nz["source_na_v"], nz["f_hp_hz"], n, f"edges_{c.name}_{case}",
                               overrides, seed("edges", case), tb))
        index += [("static", c, case, frac), ("edges", c, case, frac)]
        if held:
            decks.append(held_deck(c, frac, d["timing"], f"held_{c.name}_{case}", overrides))
            index.append(("held", c, case, frac))
    runs = spice.run_decks(decks, g, progress=False)
    for (kind, c, case, frac), r in zip(index, runs):
        d = out[c.name][case]
        d.setdefault("seconds", {})[kind] = r.seconds
        if kind == "static":
            cols = wave.read_columns(r.folder / "static.txt")
            band = d["noise"]["band_hz"]
            sigma = band_rms(cols["time"], cols["v(dut_out)"], band)
            d["static_tran"] = {"sigma_out_band_v": sigma, "mean_out_v": r["vavg"], "seed": seed("static", case),
                                "agreement": sigma / d["noise"]["sigma_out_band_pred_v"] - 1,
                                "uncertainty": 1 / (2 * math.sqrt(d["noise"]["b_eff_hz"] * (t_len - T_SETTLE) / HANN_ENBW))}
        elif kind == "edges":
            d["edges"] = {**parse_edges(r, n, tb), "seed": seed("edges", case)}
        else:
            h = parse_held(r, c, frac, d["timing"])
            d["held_response"] = h
            d["held"] = held_prediction(h, d["noise"])
    return out


def draws(corner: pdk.Corner, case: str, seeds: Sequence[int], n_periods: int = N_PERIODS,
          group: str = "element_jitter_draws") -> dict:
    """The edge jitter of `case` at `corner` for each of `seeds` (independent draws of the same
    edge deck): how far one draw falls from the second method's prediction, and from the next
    draw. Returns {seed: edges} and the noise sizing used."""
    frac = CASES[case]
    nz = parse_noise(spice.run_decks([noise_deck(corner, frac * corner.vdd, f"noise_{corner.name}_{case}")],
                                     group, progress=False)[0])
    decks = [edge_deck(corner, frac, nz["source_na_v"], nz["f_hp_hz"], n_periods,
                       f"edges_{corner.name}_{case}_{s}", seed_=s) for s in seeds]
    runs = spice.run_decks(decks, group, progress=False)
    return {"noise": nz, "edges": {s: parse_edges(r, n_periods) for s, r in zip(seeds, runs)}}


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


def store_second_method(path, corners: Sequence[pdk.Corner] = (pdk.TYPICAL,), quick: bool = False,
                        commit: str = "") -> dict:
    """Run the report at `corners` and write the part the second method's check reads (small:
    tests/cases/second_methods/), with the command and the commit that made it."""
    import json
    from pathlib import Path
    data = report(corners, quick, group="element_jitter_store")
    names = " ".join(c.name for c in corners)
    out = {"made_by": {"command": f"python -m egret_taps.benches.element_jitter --store {path} "
                                  f"--corners {names}" + (" --quick" if quick else ""),
                       "commit": commit or "(uncommitted)"},
           "what": "per corner and case: the edge jitter over N edges (first method, seeded TRRANDOM) and the "
                   "held-offset prediction (second method), as egret_taps.jitter_check.checks reads them",
           "report": JC.stored_subset(data)}
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(out, indent=1, sort_keys=True) + "\n")
    E.write_json(f"element_jitter_store_{'_'.join(c.name for c in corners)}", data)
    return out


def _main(argv=None) -> int:
    import argparse
    from .. import crosscheck
    ap = argparse.ArgumentParser(description="element jitter: write the second method's stored results")
    ap.add_argument("--store", required=True, help="the JSON fixture to write")
    ap.add_argument("--corners", nargs="+", default=["typical"], help="named corners (pdk.NAMED_CORNERS)")
    ap.add_argument("--quick", action="store_true")
    a = ap.parse_args(argv)
    unknown = [n for n in a.corners if n not in pdk.NAMED_CORNERS]
    if unknown:
        ap.error(f"unknown corner(s) {unknown}; one of {sorted(pdk.NAMED_CORNERS)}")
    corners = [pdk.NAMED_CORNERS[n] for n in a.corners]
    from .. import unmet
    commit = unmet.commit_of()          # '-dirty' where tracked files differ from the commit
    out = store_second_method(a.store, corners, a.quick, commit)
    checks = JC.checks(out["report"])
    print(crosscheck.table(checks, "element jitter: trnoise edges vs held-offset prediction"))
    return 0 if checks and not crosscheck.failures(checks) else 1


if __name__ == "__main__":
    raise SystemExit(_main())
