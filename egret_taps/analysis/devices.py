"""Device characterisation of sg13_lv_nmos / sg13_lv_pmos for the hand analysis.

Every number here comes from an ngspice run of the kit's own models through
egret_taps.spice; nothing is typed in. Each figure has three parts:

  * ``<figure>_deck(corner, ...)`` -> spice.Deck      (deck generation only)
  * ``parse_<figure>(run, ...)``   -> dict of numbers (pure post-processing of a RunResult:
                                                         its values and the curve files it wrote)
  * ``<figure>(...)``                                 (convenience: build, run, parse)

and ``characterise(corners, sizes)`` runs all decks of all corners in one batch, fits the
simple models the hand analysis uses, and writes build/analysis/devices_<set>.json.

Conventions
  * Per-um figures are normalised to the drawn width W; sizes are W in um at L = 0.13 um,
    ng = 1, as/ad/ps/pd left at 0 so that the kit's subcircuit computes them
    (sg13g2_moslv_mod.lib, ng = 1: as = ad = max(W, wmin) * z1, ps = pd = 2 * (max(W, wmin) + z1),
    z1 = 0.34 um): every drain/source junction is a 0.34 um long diffusion strip, as drawn by a
    single-finger device with one contact row.
  * Currents are magnitudes (A), resistances in ohm, capacitances in F, voltages in V.
  * pmos voltages are quoted as magnitudes (|Vgs|, |Vds|, |Vth|).
"""
from __future__ import annotations

import json
import math
from pathlib import Path
from typing import Iterable, Sequence

import numpy as np

from .. import pdk, spice, wave

L = pdk.L_MIN                                    # 0.13 um
SIZES = (0.15, 0.3, 0.5, 1.0, 2.0, 3.0)          # candidate widths of the element, um
TG_PAIRS = ((0.3, 0.6), (0.5, 1.0), (1.0, 1.0), (1.0, 2.0), (2.0, 3.0))   # (Wn, Wp) um
PASSING = ("gnd", "mid", "vdd")
VSB = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0)             # body bias for Vth(Vsb), V (to 1.0: covers VDD - Vtn at ff)
# Constant-current threshold criterion: |Id| = 100 nA * W / L (the usual foundry definition).
I_CC_PER_SQUARE = 100e-9
VDS_LIN = 0.05        # V, |Vds| for linear-region Vth (gm-max and constant current)
VDS_RON = 0.01        # V, |Vds| for the linear-region on-resistance
DV = 0.005            # V, gate sweep step
C_TG_LOAD = 20e-15    # F, load charged through the TG for the large-signal resistance
F_AC = 1e6            # Hz, small-signal frequency: |wC| >> leakage conductance, << 1/(R C)
CG_BIAS = (0.0, 0.3, 0.6, 0.9, 1.2)   # |Vgs| for the small-signal gate capacitance (clipped to VDD)
CJ_BIAS = (0.0, 0.6, 1.2)             # |Vdb| for the small-signal drain capacitance (clipped to VDD)
RAMP = 100e-12        # s, edge of the charge-measurement ramps
# Pelgrom geometries (W, L) um: short-channel sizes the design uses, plus long devices
# for a clean area law.
MM_GEOMS = ((0.3, 0.13), (1.0, 0.13), (3.0, 0.13), (1.0, 1.0), (3.0, 3.0))
MM_INSTANCES = 40     # independent devices per geometry and type in one netlist
MM_SEEDS = 5          # re-samples (setseed + reset) -> 200 draws per geometry and type

MODEL = {"nmos": pdk.NMOS, "pmos": pdk.PMOS}
ANALYSIS_DIR = pdk.BUILD / "analysis"


def _device(device: str) -> str:
    try:
        return MODEL[device]
    except KeyError:
        raise ValueError(f"device must be one of {sorted(MODEL)}, not {device!r}") from None


def _m(w_um: float) -> str:
    """A width or length in metres for an instance line (never `{x}u`, see spice pitfalls)."""
    return f"{w_um * 1e-6:.6g}"


def _head(title: str, corner: pdk.Corner, mismatch: bool = False) -> str:
    # first line is the title: keep the .lib lines off it
    return (f"* egret-taps device bench: {title} at {corner.name}\n"
            + pdk.lib_lines(corner.process, mismatch=mismatch)
            + f".temp {corner.temp:g}\n"
            + f"VDD vdd 0 {corner.vdd:g}\n")


def _tag(x: float) -> str:
    """A number as a name fragment: 0.15 -> 0p15."""
    return f"{x:g}".replace(".", "p").replace("-", "m")


def _read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Columns of an ngspice `wrdata` file by their names as written (egret_taps.wave)."""
    return wave.read_columns(path)


def _curves(run: spice.RunResult, filename: str) -> dict[str, np.ndarray]:
    path = run.folder / filename
    if not path.exists():
        raise spice.SimulationError(f"deck {run.name}: curve file {filename} missing in {run.folder}")
    return _read_wrdata(path)


# ---------------------------------------------------------------------------
# 1. Saturation current |Id| at |Vgs| = |Vds| = VDD, and 5. off-state currents
# ---------------------------------------------------------------------------
def static_deck(corner: pdk.Corner, sizes: Sequence[float] = SIZES, l: float = L) -> spice.Deck:
    """One operating point: for every width, an on device (|Vgs| = |Vds| = VDD) and an off
    device (Vgs = 0, |Vds| = VDD) with an ammeter on each terminal, both types; and the pmos
    gate held at 0 with S = D = B = VDD (what a held control node sees through a pFET gate)."""
    v = corner.vdd
    lines, keys = [], []
    for i, w in enumerate(sizes):
        for dev in ("nmos", "pmos"):
            t = f"{dev[0]}{i}"
            if dev == "nmos":
                # on: gate vdd, drain ammeter to vdd
                lines.append(f"VON_{t} don_{t} 0 {v:g}\nXON_{t} don_{t} vdd 0 0 {pdk.NMOS} w={_m(w)} l={_m(l)}")
                # off: every terminal through its own ammeter (drain at VDD, rest at 0)
                lines.append(f"VOFFD_{t} doff_{t} 0 {v:g}\nVOFFG_{t} goff_{t} 0 0\n"
                             f"VOFFS_{t} soff_{t} 0 0\nVOFFB_{t} boff_{t} 0 0\n"
                             f"XOFF_{t} doff_{t} goff_{t} soff_{t} boff_{t} {pdk.NMOS} w={_m(w)} l={_m(l)}")
            else:
                lines.append(f"VON_{t} don_{t} 0 0\nXON_{t} don_{t} 0 vdd vdd {pdk.PMOS} w={_m(w)} l={_m(l)}")
                lines.append(f"VOFFD_{t} doff_{t} 0 0\nVOFFG_{t} goff_{t} 0 {v:g}\n"
                             f"VOFFS_{t} soff_{t} 0 {v:g}\nVOFFB_{t} boff_{t} 0 {v:g}\n"
                             f"XOFF_{t} doff_{t} goff_{t} soff_{t} boff_{t} {pdk.PMOS} w={_m(w)} l={_m(l)}")
                # pFET gate leakage with its gate held at 0 and S = D = B = VDD
                lines.append(f"VHG_{t} hg_{t} 0 0\nXH_{t} vdd hg_{t} vdd vdd {pdk.PMOS} w={_m(w)} l={_m(l)}")
            keys.append(t)
    # nmos passing VDD (gate and drain at VDD) into a 100 nA * W/L sink at W = 1 um: the
    # level it stops at, VDD - Vtn(Vsb) measured directly (cross-check of the Vth(Vsb) solve)
    i_cc = I_CC_PER_SQUARE * 1.0 / l
    lines.append(f"XPH vdd vdd passhigh 0 {pdk.NMOS} w={_m(1.0)} l={_m(l)}\nIPH passhigh 0 {i_cc:.6g}")
    echo = [f"echo RESULT pass_high $&v(passhigh)"]
    for t in keys:
        echo.append(f"echo RESULT ion_{t} $&i(von_{t}) idoff_{t} $&i(voffd_{t}) igoff_{t} $&i(voffg_{t})"
                    f" isoff_{t} $&i(voffs_{t}) iboff_{t} $&i(voffb_{t})")
        if t.startswith("p"):
            echo.append(f"echo RESULT ighold_{t} $&i(vhg_{t})")
    expect = [f"ion_{t}" for t in keys]
    text = (_head("static", corner) + "\n".join(lines)
            + "\n.control\nop\n" + "\n".join(echo) + "\n.endc\n.end\n")
    return spice.Deck(f"static_{corner.name}", text, expect=expect)


def parse_static(run: spice.RunResult, sizes: Sequence[float] = SIZES) -> dict:
    """Per device type: lists over `sizes` of Ion and the off-state currents, all per um."""
    out = {}
    for dev in ("nmos", "pmos"):
        d = {"w_um": list(sizes)}
        for key, name in (("ion", "ion_a_per_um"), ("idoff", "ioff_drain_a_per_um"),
                          ("igoff", "ioff_gate_a_per_um"), ("isoff", "ioff_source_a_per_um"),
                          ("iboff", "ioff_bulk_a_per_um")):
            d[name] = [abs(run[f"{key}_{dev[0]}{i}"]) / w for i, w in enumerate(sizes)]
        if dev == "nmos":
            d["pass_high_v"] = run["pass_high"]
        if dev == "pmos":
            d["igate_held_at_0_a_per_um"] = [abs(run[f"ighold_p{i}"]) / w for i, w in enumerate(sizes)]
        out[dev] = d
    return out


def ion_per_um(device: str, corner: pdk.Corner = pdk.TYPICAL, w: float = 1.0, l: float = L) -> float:
    """|Id| per um of width at |Vgs| = |Vds| = VDD (A/um)."""
    _device(device)
    run = spice.run_decks([static_deck(corner, (w,), l)], f"devices/ion_{corner.name}_{_tag(w)}_{_tag(l)}", progress=False)[0]
    return parse_static(run, (w,))[device]["ion_a_per_um"][0]


def off_leakage(device: str, corner: pdk.Corner = pdk.TYPICAL, w: float = 1.0) -> dict:
    """Off-state currents per um (A/um) at Vgs = 0, |Vds| = VDD: drain (subthreshold + junction
    + GIDL, what the supply sees), its split into source / bulk / gate, and for the pmos the
    gate current of an inverted device (gate 0, S = D = B = VDD: a held control node)."""
    _device(device)
    run = spice.run_decks([static_deck(corner, (w,))], f"devices/leak_{corner.name}_{_tag(w)}", progress=False)[0]
    return {k: v[0] for k, v in parse_static(run, (w,))[device].items() if isinstance(v, list) and k != "w_um"}


# ---------------------------------------------------------------------------
# 3, 5, 6. DC gate sweeps: R_on(|Vgs|), Id(Vg) of the pmos, gate leakage vs Vg, Vth(Vsb)
# ---------------------------------------------------------------------------
def sweep_deck(corner: pdk.Corner, w: float = 1.0, l: float = L, vsb: Sequence[float] = VSB) -> spice.Deck:
    """Two DC sweeps of a shared gate node, every device on its own drain ammeter:
    nmos: gate `gn` 0..VDD (Vgs); pmos: gate `gp` 0..VDD (|Vgs| = VDD - Vg).
      lin_<b>   |Vds| = 50 mV at |Vsb| = vsb[b]   (Vth by gm-max and constant current)
      sat_<b>   |Vds| = VDD   at |Vsb| = vsb[b]   (Vth by constant current in saturation)
      ron       |Vds| = 10 mV                      (linear on-resistance)
      half      |Vds| = VDD/2, pmos only           (Id(Vg) with the drain at mid-rail)
      gl        S = D = B tied (0 for nmos, VDD for pmos), gate through an ammeter
    """
    v = corner.vdd
    n, p = [], []
    for b, vb in enumerate(vsb):
        # nmos: source 0, bulk at -Vsb; pmos: source VDD, bulk at VDD + Vsb
        n.append(f"VNB{b} nb{b} 0 {-vb:g}")
        for kind, vds in (("lin", VDS_LIN), ("sat", v)):
            n.append(f"VN_{kind}{b} dn_{kind}{b} 0 {vds:g}\n"
                     f"XN_{kind}{b} dn_{kind}{b} gn 0 nb{b} {pdk.NMOS} w={_m(w)} l={_m(l)}")
        p.append(f"VPB{b} pb{b} 0 {v + vb:g}")
        for kind, vds in (("lin", VDS_LIN), ("sat", v)):
            p.append(f"VP_{kind}{b} dp_{kind}{b} 0 {v - vds:g}\n"
                     f"XP_{kind}{b} dp_{kind}{b} gp vdd pb{b} {pdk.PMOS} w={_m(w)} l={_m(l)}")
    n.append(f"VN_ron dn_ron 0 {VDS_RON:g}\nXN_ron dn_ron gn 0 0 {pdk.NMOS} w={_m(w)} l={_m(l)}")
    p.append(f"VP_ron dp_ron 0 {v - VDS_RON:g}\nXP_ron dp_ron gp vdd vdd {pdk.PMOS} w={_m(w)} l={_m(l)}")
    p.append(f"VP_half dp_half 0 {v / 2:g}\nXP_half dp_half gp vdd vdd {pdk.PMOS} w={_m(w)} l={_m(l)}")
    n.append(f"VN_gl gn_gl gn 0\nXN_gl 0 gn_gl 0 0 {pdk.NMOS} w={_m(w)} l={_m(l)}")
    p.append(f"VP_gl gp_gl gp 0\nXP_gl vdd gp_gl vdd vdd {pdk.PMOS} w={_m(w)} l={_m(l)}")
    kinds = [f"{k}{b}" for b in range(len(vsb)) for k in ("lin", "sat")] + ["ron"]
    nvec = " ".join(f"i(vn_{k})" for k in kinds + ["gl"])
    pvec = " ".join(f"i(vp_{k})" for k in kinds + ["half", "gl"])
    text = (_head("sweep", corner) + f"VGN gn 0 0\nVGP gp 0 {v:g}\n" + "\n".join(n + p) + f"""
.control
set wr_singlescale
set wr_vecnames
dc VGN 0 {v:g} {DV:g}
wrdata sweep_n.txt {nvec}
dc VGP 0 {v:g} {DV:g}
wrdata sweep_p.txt {pvec}
echo RESULT sweep_done 1
.endc
.end
""")
    return spice.Deck(f"sweep_{corner.name}", text, expect=["sweep_done"])


def vth_constant_current(vgs: np.ndarray, id_abs: np.ndarray, i_crit: float) -> float:
    """|Vgs| at which |Id| first reaches i_crit (log-linear interpolation)."""
    k = int(np.argmax(id_abs >= i_crit))
    if id_abs[k] < i_crit or k == 0:
        return math.nan
    y0, y1 = math.log(id_abs[k - 1]), math.log(id_abs[k])
    return float(vgs[k - 1] + (math.log(i_crit) - y0) / (y1 - y0) * (vgs[k] - vgs[k - 1]))


def vth_gm_max(vgs: np.ndarray, id_abs: np.ndarray, vds: float) -> float:
    """Linear extrapolation at maximum gm in the linear region: Vth = Vgs* - Id/gm - Vds/2."""
    gm = np.gradient(id_abs, vgs)
    k = int(np.argmax(gm))
    return float(vgs[k] - id_abs[k] / gm[k] - vds / 2)


def parse_sweep(run: spice.RunResult, vdd: float, w: float = 1.0, l: float = L,
                vsb: Sequence[float] = VSB) -> dict:
    i_cc = I_CC_PER_SQUARE * w / l
    out = {"criteria": {"vth_cc_a": i_cc, "vth_cc_definition": "|Id| = 100 nA * W/L",
                        "vds_lin_v": VDS_LIN, "vds_ron_v": VDS_RON, "w_um": w, "l_um": l}}
    for dev in ("nmos", "pmos"):
        c = _curves(run, f"sweep_{dev[0]}.txt")
        vg = c["v-sweep"]
        vgs = vg if dev == "nmos" else vdd - vg
        order = np.argsort(vgs)
        vgs = vgs[order]
        cur = {k: np.abs(a[order]) for k, a in c.items() if k != "v-sweep"}
        pre = f"i(v{dev[0]}_"
        d = {"vgs_v": vgs.tolist()}
        d["vsb_v"] = list(vsb)
        d["vth_lin_cc_v"] = [vth_constant_current(vgs, cur[f"{pre}lin{b})"], i_cc) for b in range(len(vsb))]
        d["vth_lin_gmmax_v"] = [vth_gm_max(vgs, cur[f"{pre}lin{b})"], VDS_LIN) for b in range(len(vsb))]
        d["vth_sat_cc_v"] = [vth_constant_current(vgs, cur[f"{pre}sat{b})"], i_cc) for b in range(len(vsb))]
        with np.errstate(divide="ignore"):
            ron = np.where(cur[f"{pre}ron)"] > 0, VDS_RON / cur[f"{pre}ron)"], np.inf)
        d["ron_lin_ohm_um"] = (ron * w).tolist()          # R_on * W at |Vds| = 10 mV
        d["id_sat_a_per_um"] = (cur[f"{pre}sat0)"] / w).tolist()     # |Vds| = VDD
        if dev == "pmos":
            d["id_half_a_per_um"] = (cur[f"{pre}half)"] / w).tolist()  # |Vds| = VDD/2
        # gate current vs gate voltage with S = D = B tied to the rail the device's source uses;
        # indexed by the gate voltage itself (0..VDD), not |Vgs|
        d["vg_v"] = c["v-sweep"].tolist()
        d["igate_vs_vg_a_per_um"] = (np.abs(c[f"{pre}gl)"]) / w).tolist()
        out[dev] = d
    return out


def on_resistance_curve(device: str, corner: pdk.Corner = pdk.TYPICAL, w: float = 1.0) -> dict:
    """R_on * W (ohm um) at |Vds| = 10 mV against |Vgs| 0..VDD (R_on(Vctrl) of a pFET with its
    gate at a control voltage: |Vgs| = VDD - Vctrl)."""
    _device(device)
    r = sweep(corner, w)[device]
    return {"vgs_v": r["vgs_v"], "ron_lin_ohm_um": r["ron_lin_ohm_um"]}


def pmos_id_vs_vg(corner: pdk.Corner = pdk.TYPICAL, w: float = 1.0) -> dict:
    """The tuning law's device curve: pmos, source at VDD, |Id| per um against the gate
    voltage Vg = 0..VDD with the drain at 0 (|Vds| = VDD) and at VDD/2."""
    r = sweep(corner, w)["pmos"]
    vg = [corner.vdd - x for x in r["vgs_v"]]
    return {"vg_v": vg[::-1], "id_sat_a_per_um": r["id_sat_a_per_um"][::-1],
            "id_half_a_per_um": r["id_half_a_per_um"][::-1]}


def sweep(corner: pdk.Corner = pdk.TYPICAL, w: float = 1.0, l: float = L) -> dict:
    run = spice.run_decks([sweep_deck(corner, w, l)], f"devices/sweep_{corner.name}_{_tag(w)}_{_tag(l)}", progress=False)[0]
    return parse_sweep(run, corner.vdd, w, l)


def threshold(device: str, corner: pdk.Corner = pdk.TYPICAL, w: float = 1.0) -> dict:
    """Vth (V, magnitude) against |Vsb|: constant current 100 nA*W/L at |Vds| = 50 mV and
    = VDD, and gm-max linear extrapolation at |Vds| = 50 mV."""
    _device(device)
    r = sweep(corner, w)[device]
    return {k: r[k] for k in ("vsb_v", "vth_lin_cc_v", "vth_lin_gmmax_v", "vth_sat_cc_v")}


def nmos_pass_high(vdd: float, vsb: Sequence[float], vth: Sequence[float]) -> float:
    """Level an nmos with gate and drain at VDD pulls its source to: V = VDD - Vtn(Vsb = V),
    solved on the measured Vth(Vsb) (linear interpolation, fixed point)."""
    x = vdd - vth[0]
    for _ in range(50):
        x = vdd - float(np.interp(x, vsb, vth))
    if not vsb[0] <= x <= vsb[-1] * 1.05:
        return math.nan
    return x


# ---------------------------------------------------------------------------
# 2. Transmission-gate on-resistance (small and large signal); 4. small-signal capacitances
# ---------------------------------------------------------------------------
def _tg(name: str, a: str, b: str, wn: float, wp: float) -> str:
    """TG between a and b: nmos gate at VDD, bulk 0; pmos gate at 0, bulk VDD."""
    return (f"XN{name} {a} vdd {b} 0 {pdk.NMOS} w={_m(wn)} l={_m(L)}\n"
            f"XP{name} {a} 0 {b} vdd {pdk.PMOS} w={_m(wp)} l={_m(L)}\n")


def _level(passing: str, vdd: float) -> float:
    return {"gnd": 0.0, "mid": vdd / 2, "vdd": vdd}[passing]


def ac_deck(corner: pdk.Corner, tg_pairs: Sequence[tuple] = TG_PAIRS, w: float = 1.0) -> spice.Deck:
    """One small-signal run at F_AC:
      * TG: both ends held at the passed level, 1 V ac on end b -> R = 1 / Re(Y).
      * gate capacitance of a W device at |Vgs| in CG_BIAS with |Vds| = 0 (S = D = B) and
        |Vds| = VDD (saturation): C = Im(I) / (2 pi f).
      * drain capacitance, gate off, at |Vdb| in CJ_BIAS (junction + gate-drain overlap).
    """
    v = corner.vdd
    lines, res = [], []
    for k, (wn, wp) in enumerate(tg_pairs):
        for ps in PASSING:
            lv = _level(ps, v)
            t = f"{k}{ps}"
            lines.append(f"VTA{t} ta{t} 0 {lv:g}\nVTB{t} tb{t} 0 dc {lv:g} ac 1\n" + _tg(t, f"ta{t}", f"tb{t}", wn, wp))
            res.append(f"let y = real(i(vtb{t}))\necho RESULT tgss_{t} $&y")
    for j, vb in enumerate(CG_BIAS):
        vb = min(vb, v)
        for sat, vds in ((0, 0.0), (1, v)):
            t = f"{j}_{sat}"
            lines.append(f"VCGN{t} cgn{t} 0 dc {vb:g} ac 1\nVCDN{t} cdn{t} 0 {vds:g}\n"
                         f"XCGN{t} cdn{t} cgn{t} 0 0 {pdk.NMOS} w={_m(w)} l={_m(L)}")
            lines.append(f"VCGP{t} cgp{t} 0 dc {v - vb:g} ac 1\nVCDP{t} cdp{t} 0 {v - vds:g}\n"
                         f"XCGP{t} cdp{t} cgp{t} vdd vdd {pdk.PMOS} w={_m(w)} l={_m(L)}")
            res.append(f"let y = imag(i(vcgn{t}))\necho RESULT cgn_{t} $&y")
            res.append(f"let y = imag(i(vcgp{t}))\necho RESULT cgp_{t} $&y")
    for j, vb in enumerate(CJ_BIAS):
        vb = min(vb, v)
        lines.append(f"VCJN{j} cjn{j} 0 dc {vb:g} ac 1\nXCJN{j} cjn{j} 0 0 0 {pdk.NMOS} w={_m(w)} l={_m(L)}")
        lines.append(f"VCJP{j} cjp{j} 0 dc {v - vb:g} ac 1\nXCJP{j} cjp{j} vdd vdd vdd {pdk.PMOS} w={_m(w)} l={_m(L)}")
        res.append(f"let y = imag(i(vcjn{j}))\necho RESULT cjn_{j} $&y")
        res.append(f"let y = imag(i(vcjp{j}))\necho RESULT cjp_{j} $&y")
    text = (_head("small-signal", corner) + "\n".join(lines)
            + f"\n.control\nac lin 1 {F_AC:g} {F_AC:g}\n" + "\n".join(res) + "\n.endc\n.end\n")
    return spice.Deck(f"ac_{corner.name}", text, expect=[f"tgss_0{p}" for p in PASSING])


def parse_ac(run: spice.RunResult, vdd: float, tg_pairs: Sequence[tuple] = TG_PAIRS, w: float = 1.0) -> dict:
    omega = 2 * math.pi * F_AC
    tg = {}
    for k, (wn, wp) in enumerate(tg_pairs):
        tg[f"{wn:g}/{wp:g}"] = {ps: 1.0 / abs(run[f"tgss_{k}{ps}"]) for ps in PASSING}
    cg = {}
    for dev in ("nmos", "pmos"):
        bias = [min(b, vdd) for b in CG_BIAS]
        cg[dev] = {"vgs_v": bias,
                   "cgg_vds0_f_per_um": [abs(run[f"cg{dev[0]}_{j}_0"]) / omega / w for j in range(len(bias))],
                   "cgg_sat_f_per_um": [abs(run[f"cg{dev[0]}_{j}_1"]) / omega / w for j in range(len(bias))],
                   "vdb_v": [min(b, vdd) for b in CJ_BIAS],
                   "cdd_off_f_per_um": [abs(run[f"cj{dev[0]}_{j}"]) / omega / w for j in range(len(CJ_BIAS))]}
    return {"tg_small_signal_ohm": tg, "cap_small_signal": cg}


def tran_deck(corner: pdk.Corner, tg_pairs: Sequence[tuple] = TG_PAIRS, sizes: Sequence[float] = SIZES,
              c_load: float = C_TG_LOAD) -> spice.Deck:
    """One transient, independent sub-circuits side by side:
      * TG large signal: end a steps (1 ps edge) and end b, loaded by c_load, follows.
          vdd: a 0 -> VDD, b from 0, time from a to b crossing VDD/2
          gnd: a VDD -> 0, b from VDD, time from a to b crossing VDD/2
          mid: a 0 -> VDD/2, b from 0, time from a to b crossing VDD/4
      * gate charge: gate ramps over the full swing (nmos 0 -> VDD, S = D = B = 0;
        pmos VDD -> 0, S = D = B = VDD); charge integrated on the gate ammeter.
      * drain charge: drain ramps over the full swing with the device off; charge on the
        drain, bulk (junction) and gate (overlap) ammeters.
    """
    v = corner.vdd
    t0, tstop = 50e-12, 3e-9
    lines = [f"VSTEP step 0 pulse(0 {v:g} {t0:g} 1p 1p 1 2)",
             f"VSTEPF stepf 0 pulse({v:g} 0 {t0:g} 1p 1p 1 2)",
             f"VSTEPH steph 0 pulse(0 {v / 2:g} {t0:g} 1p 1p 1 2)",
             f"VRAMP ramp 0 pulse(0 {v:g} {t0:g} {RAMP:g} 1p 1 2)",
             f"VRAMPF rampf 0 pulse({v:g} 0 {t0:g} {RAMP:g} 1p 1 2)"]
    meas = []
    src = {"vdd": "step", "gnd": "stepf", "mid": "steph"}
    for k, (wn, wp) in enumerate(tg_pairs):
        for ps in PASSING:
            t = f"{k}{ps}"
            lines.append(_tg(t, src[ps], f"lb{t}", wn, wp) + f"CL{t} lb{t} 0 {c_load:g}")
            lv, edge = (v / 4, "rise") if ps == "mid" else (v / 2, "fall" if ps == "gnd" else "rise")
            meas.append(f"meas tran tgt_{t} trig v({src[ps]}) val={lv:g} {edge}=1 targ v(lb{t}) val={lv:g} {edge}=1")
    tq = t0 + RAMP + 400e-12    # charge settled (intrinsic time constants are ps)
    for i, w in enumerate(sizes):
        lines.append(f"VQGN{i} ramp qgn{i} 0\nXQGN{i} 0 qgn{i} 0 0 {pdk.NMOS} w={_m(w)} l={_m(L)}")
        lines.append(f"VQGP{i} rampf qgp{i} 0\nXQGP{i} vdd qgp{i} vdd vdd {pdk.PMOS} w={_m(w)} l={_m(L)}")
        lines.append(f"VQDN{i} ramp qdn{i} 0\nVQDNG{i} qdng{i} 0 0\nVQDNB{i} qdnb{i} 0 0\n"
                     f"XQDN{i} qdn{i} qdng{i} 0 qdnb{i} {pdk.NMOS} w={_m(w)} l={_m(L)}")
        lines.append(f"VQDP{i} rampf qdp{i} 0\nVQDPG{i} qdpg{i} 0 {v:g}\nVQDPB{i} qdpb{i} 0 {v:g}\n"
                     f"XQDP{i} qdp{i} qdpg{i} vdd qdpb{i} {pdk.PMOS} w={_m(w)} l={_m(L)}")
        for name in (f"vqgn{i}", f"vqgp{i}", f"vqdn{i}", f"vqdng{i}", f"vqdnb{i}",
                     f"vqdp{i}", f"vqdpg{i}", f"vqdpb{i}"):
            meas.append(f"meas tran q_{name} integ i({name}) from={t0 - 10e-12:g} to={tq:g}")
    text = (_head("transient", corner) + "\n".join(lines)
            + f"\n.control\ntran 0.5p {tstop:g}\n" + "\n".join(meas) + "\n.endc\n.end\n")
    return spice.Deck(f"tran_{corner.name}", text,
                      expect=[f"tgt_{k}{p}" for k in range(len(tg_pairs)) for p in PASSING])


def parse_tran(run: spice.RunResult, vdd: float, tg_pairs: Sequence[tuple] = TG_PAIRS,
               sizes: Sequence[float] = SIZES, c_load: float = C_TG_LOAD) -> dict:
    tg = {}
    for k, (wn, wp) in enumerate(tg_pairs):
        # single-pole RC: 50 % of the step after R C ln 2
        tg[f"{wn:g}/{wp:g}"] = {ps: run[f"tgt_{k}{ps}"] / (c_load * math.log(2)) for ps in PASSING}
    cap = {}
    for dev in ("nmos", "pmos"):
        t = dev[0]
        q = lambda name, i: abs(run[f"q_vq{name}{i}"])   # noqa: E731  charge magnitude, C
        cap[dev] = {"w_um": list(sizes),
                    "cg_avg_f_per_um": [q(f"g{t}", i) / vdd / w for i, w in enumerate(sizes)],
                    "cd_avg_f_per_um": [q(f"d{t}", i) / vdd / w for i, w in enumerate(sizes)],
                    "cj_avg_f_per_um": [q(f"d{t}b", i) / vdd / w for i, w in enumerate(sizes)],
                    "cgd_ov_avg_f_per_um": [q(f"d{t}g", i) / vdd / w for i, w in enumerate(sizes)]}
    return {"tg_large_signal_ohm": tg, "cap_avg": cap, "tg_c_load_f": c_load}


def tg_on_resistance(wn: float, wp: float, corner: pdk.Corner = pdk.TYPICAL, passing: str = "vdd") -> dict:
    """Effective on-resistance (ohm) of a TG (nmos gate VDD, pmos gate 0) passing `passing`.

    small_signal_ohm: 1/Re(Y) with both ends at the passed level. Use it for the settled
      node (noise, hold/settling of a node sitting at that level, kT/C, droop paths).
    large_signal_ohm: t50 / (C ln 2) charging C_TG_LOAD = 20 fF through the TG (mid: 0 -> VDD/2,
      time to VDD/4). Use it for delays: t_pd ~ 0.69 R C_L of a TG driving C_L.
    """
    if passing not in PASSING:
        raise ValueError(f"passing must be one of {PASSING}")
    pairs = ((wn, wp),)
    g = f"devices/tg_{corner.name}_{_tag(wn)}_{_tag(wp)}"
    ac, tr = spice.run_decks([ac_deck(corner, pairs), tran_deck(corner, pairs, sizes=(1.0,))], g, progress=False)
    key = f"{wn:g}/{wp:g}"
    return {"small_signal_ohm": parse_ac(ac, corner.vdd, pairs)["tg_small_signal_ohm"][key][passing],
            "large_signal_ohm": parse_tran(tr, corner.vdd, pairs, (1.0,))["tg_large_signal_ohm"][key][passing]}


def capacitances(corner: pdk.Corner = pdk.TYPICAL, sizes: Sequence[float] = SIZES) -> dict:
    ac, tr = spice.run_decks([ac_deck(corner, TG_PAIRS[:1]), tran_deck(corner, TG_PAIRS[:1], sizes)],
                             f"devices/caps_{corner.name}", progress=False)
    return {"avg": parse_tran(tr, corner.vdd, TG_PAIRS[:1], sizes)["cap_avg"],
            "small_signal": parse_ac(ac, corner.vdd, TG_PAIRS[:1])["cap_small_signal"]}


# ---------------------------------------------------------------------------
# 7. Pelgrom mismatch
# ---------------------------------------------------------------------------
def mismatch_deck(corner: pdk.Corner = pdk.TYPICAL, geoms: Sequence[tuple] = MM_GEOMS,
                  instances: int = MM_INSTANCES, seeds: Sequence[int] | None = None) -> spice.Deck:
    """Many identical diode-connected devices, each fed 100 nA * W/L (the constant-current Vth
    criterion, in saturation since Vds = Vgs); the kit's mismatch section gives every instance
    its own agauss draw at parse time, `setseed` + `reset` draws again. |Vgs| spread = Vth spread."""
    seeds = list(seeds if seeds is not None else spice.mc_seeds(MM_SEEDS))
    lines, echo = [], []
    for g, (w, l) in enumerate(geoms):
        i_cc = I_CC_PER_SQUARE * w / l
        for k in range(instances):
            lines.append(f"IN{g}_{k} 0 mn{g}_{k} {i_cc:.6g}\nXMN{g}_{k} mn{g}_{k} mn{g}_{k} 0 0 {pdk.NMOS} w={_m(w)} l={_m(l)}")
            lines.append(f"IP{g}_{k} mp{g}_{k} 0 {i_cc:.6g}\nXMP{g}_{k} mp{g}_{k} mp{g}_{k} vdd vdd {pdk.PMOS} w={_m(w)} l={_m(l)}")
    ctl = []
    for s_i, seed in enumerate(seeds):
        ctl += [f"setseed {seed}", "reset", "op"]
        for g in range(len(geoms)):
            for t in ("n", "p"):
                for k0 in range(0, instances, 10):   # keep echo lines short
                    ctl.append("echo RESULT " + " ".join(f"v{t}_{s_i}_{g}_{k} $&v(m{t}{g}_{k})"
                                                         for k in range(k0, min(k0 + 10, instances))))
    text = (_head("mismatch", corner, mismatch=True) + "\n".join(lines)
            + "\n.control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    return spice.Deck(f"mismatch_{corner.name}", text,
                      expect=[f"v{t}_{len(seeds) - 1}_{len(geoms) - 1}_{instances - 1}" for t in "np"])


def parse_mismatch(run: spice.RunResult, vdd: float, geoms: Sequence[tuple] = MM_GEOMS,
                   instances: int = MM_INSTANCES, n_seeds: int = MM_SEEDS) -> dict:
    out = {"geoms_um": [list(g) for g in geoms], "draws_per_geom": instances * n_seeds,
           "method": "sigma of |Vgs| of diode-connected devices at |Id| = 100 nA*W/L; "
                     "A_VT from least squares of sigma = A / sqrt(W L) through the origin"}
    for dev in ("nmos", "pmos"):
        t = dev[0]
        sig, mean = [], []
        for g in range(len(geoms)):
            v = np.array([run[f"v{t}_{s}_{g}_{k}"] for s in range(n_seeds) for k in range(instances)])
            if dev == "pmos":
                v = vdd - v
            sig.append(float(np.std(v, ddof=1)))
            mean.append(float(np.mean(v)))
        x = np.array([1 / math.sqrt(w * l) for w, l in geoms])      # 1/um
        y = np.array(sig)
        a = float(np.dot(x, y) / np.dot(x, x))                      # V um
        out[dev] = {"sigma_vth_v": sig, "mean_vgs_v": mean, "inv_sqrt_wl_per_um": x.tolist(),
                    "a_vt_mv_um": a * 1e3,
                    # the long devices alone (last two geometries): no short-channel dL/dW terms
                    "a_vt_long_only_mv_um": float(np.dot(x[-2:], y[-2:]) / np.dot(x[-2:], x[-2:])) * 1e3}
    return out


def pelgrom(corner: pdk.Corner = pdk.TYPICAL, seeds: Sequence[int] | None = None) -> dict:
    seeds = list(seeds if seeds is not None else spice.mc_seeds(MM_SEEDS))
    run = spice.run_decks([mismatch_deck(corner, seeds=seeds)], f"devices/mismatch_{corner.name}", progress=False)[0]
    return parse_mismatch(run, corner.vdd, n_seeds=len(seeds))


# ---------------------------------------------------------------------------
# All figures over a PVT set
# ---------------------------------------------------------------------------
def corner_decks(corner: pdk.Corner, sizes: Sequence[float] = SIZES,
                 tg_pairs: Sequence[tuple] = TG_PAIRS) -> list[spice.Deck]:
    return [static_deck(corner, sizes), sweep_deck(corner), ac_deck(corner, tg_pairs),
            tran_deck(corner, tg_pairs, sizes)]


def parse_corner(runs: Sequence[spice.RunResult], corner: pdk.Corner, sizes: Sequence[float] = SIZES,
                 tg_pairs: Sequence[tuple] = TG_PAIRS) -> dict:
    static, sw, ac, tr = runs
    d = {"corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd, "temp": corner.temp},
         "static": parse_static(static, sizes), "sweep": parse_sweep(sw, corner.vdd)}
    d.update(parse_ac(ac, corner.vdd, tg_pairs))
    d.update(parse_tran(tr, corner.vdd, tg_pairs, sizes))
    vn = d["sweep"]["nmos"]
    d["nmos_pass_high_v"] = d["static"]["nmos"]["pass_high_v"]
    d["nmos_pass_high_solved_v"] = nmos_pass_high(corner.vdd, vn["vsb_v"], vn["vth_sat_cc_v"])
    return d


def summary(c: dict, w: float = 1.0) -> dict:
    """The headline numbers of one corner at W = w (one of the sizes)."""
    s, sw = c["static"], c["sweep"]
    i = s["nmos"]["w_um"].index(w)
    out = {}
    for dev in ("nmos", "pmos"):
        out[f"ion_{dev}_ua_per_um"] = s[dev]["ion_a_per_um"][i] * 1e6
        out[f"ioff_{dev}_pa_per_um"] = s[dev]["ioff_drain_a_per_um"][i] * 1e12
        out[f"igate_off_{dev}_pa_per_um"] = s[dev]["ioff_gate_a_per_um"][i] * 1e12
        out[f"vth_lin_cc_{dev}_v"] = sw[dev]["vth_lin_cc_v"][0]
        out[f"vth_lin_gmmax_{dev}_v"] = sw[dev]["vth_lin_gmmax_v"][0]
        out[f"vth_sat_cc_{dev}_v"] = sw[dev]["vth_sat_cc_v"][0]
        out[f"cg_avg_{dev}_ff_per_um"] = c["cap_avg"][dev]["cg_avg_f_per_um"][i] * 1e15
        out[f"cd_avg_{dev}_ff_per_um"] = c["cap_avg"][dev]["cd_avg_f_per_um"][i] * 1e15
        out[f"cj_avg_{dev}_ff_per_um"] = c["cap_avg"][dev]["cj_avg_f_per_um"][i] * 1e15
        vgs = np.array(sw[dev]["vgs_v"])
        out[f"ron_lin_{dev}_at_vdd_ohm_um"] = float(np.interp(c["corner"]["vdd"], vgs, sw[dev]["ron_lin_ohm_um"]))
    out["igate_pmos_held_at_0_pa_per_um"] = s["pmos"]["igate_held_at_0_a_per_um"][i] * 1e12
    out["vth_nmos_vsb_v"] = dict(zip(map(str, sw["nmos"]["vsb_v"]), sw["nmos"]["vth_sat_cc_v"]))
    out["nmos_pass_high_v"] = c["nmos_pass_high_v"]
    out["nmos_pass_high_solved_v"] = c["nmos_pass_high_solved_v"]
    for kind in ("small_signal", "large_signal"):
        for pair, r in c[f"tg_{kind}_ohm"].items():
            for ps, val in r.items():
                out[f"tg_{kind}_{pair}_{ps}_kohm"] = val / 1e3
    return out


def _fit_log_linear(x: np.ndarray, y: np.ndarray) -> tuple[float, float]:
    """ln y = a + b x, least squares; returns (a, b)."""
    b, a = np.polyfit(x, np.log(y), 1)
    return float(a), float(b)


def fits(per_corner: dict[str, dict]) -> dict:
    """Simple models over the corners run:
      * leakage vs temperature per (process, vdd) with >= 2 temperatures: I = I0 exp(T / T0),
        reported as the temperature rise that doubles it;
      * Ion per process: ln Ion linear in VDD and T -> % per 100 mV and % per 10 degC
        (needs >= 3 corners of that process spanning both);
      * Ion and leakage of every corner relative to tt 1.2 V 27 degC, when that was run.
    """
    out = {"leakage_doubling_degc": {}, "ion_sensitivity": {}, "relative_to_typical": {}}
    rows = [(c["corner"], summary(c)) for c in per_corner.values()]
    for dev in ("nmos", "pmos"):
        groups: dict = {}
        for corner, s in rows:
            groups.setdefault((corner["process"], corner["vdd"]), []).append((corner["temp"], s[f"ioff_{dev}_pa_per_um"]))
        for (proc, vdd), pts in groups.items():
            if len({t for t, _ in pts}) >= 2:
                _, b = _fit_log_linear(np.array([t for t, _ in pts]), np.array([i for _, i in pts]))
                out["leakage_doubling_degc"][f"{dev}_{proc}_{vdd:.2f}V"] = math.log(2) / b
        procs: dict = {}
        for corner, s in rows:
            procs.setdefault(corner["process"], []).append((corner["vdd"], corner["temp"], s[f"ion_{dev}_ua_per_um"]))
        for proc, pts in procs.items():
            a = np.array(pts)
            if len(pts) >= 3 and len(set(a[:, 0])) >= 2 and len(set(a[:, 1])) >= 2:
                x = np.column_stack([np.ones(len(a)), a[:, 0], a[:, 1]])
                coef, *_ = np.linalg.lstsq(x, np.log(a[:, 2]), rcond=None)
                out["ion_sensitivity"][f"{dev}_{proc}"] = {"pct_per_100mv": coef[1] * 10, "pct_per_10degc": coef[2] * 1000}
    typ = next((s for corner, s in rows if corner["process"] == "tt" and corner["vdd"] == 1.2
                and corner["temp"] == 27.0), None)
    if typ:
        for corner, s in rows:
            out["relative_to_typical"][corner["name"]] = {
                k: s[k] / typ[k] for k in ("ion_nmos_ua_per_um", "ion_pmos_ua_per_um",
                                           "ioff_nmos_pa_per_um", "ioff_pmos_pa_per_um")}
    return out


def characterise(corners: Iterable[pdk.Corner] | str = "typical", sizes: Sequence[float] = SIZES,
                 tg_pairs: Sequence[tuple] = TG_PAIRS, mismatch: bool = True,
                 mismatch_seeds: Sequence[int] | None = None, set_name: str | None = None,
                 executor=None) -> dict:
    """Every figure at every corner (one batch of decks), the fits, and Pelgrom at tt.
    `corners` is a PVT-set name or a sequence of Corners. Writes
    build/analysis/devices_<set>.json and returns the same dict."""
    if isinstance(corners, str):
        set_name = set_name or corners
        corners = pdk.pvt_set(corners)
    corners = list(corners)
    set_name = set_name or "custom"
    if 1.0 not in sizes:
        raise ValueError("sizes must include 1.0 um (the per-um headline figures are taken there)")
    decks = [d for c in corners for d in corner_decks(c, sizes, tg_pairs)]
    seeds = list(mismatch_seeds if mismatch_seeds is not None else spice.mc_seeds(MM_SEEDS))
    if mismatch:
        decks.append(mismatch_deck(pdk.TYPICAL, seeds=seeds))
    runs = spice.run_decks(decks, f"devices_{set_name}", executor=executor)
    per = {}
    for j, c in enumerate(corners):
        per[c.name] = parse_corner(runs[4 * j:4 * j + 4], c, sizes, tg_pairs)
    result = {"set": set_name, "sizes_um": list(sizes), "l_um": L, "tg_pairs_um": [list(p) for p in tg_pairs],
              "corners": per, "summary": {n: summary(c) for n, c in per.items()}, "fits": fits(per)}
    if mismatch:
        result["pelgrom_tt"] = parse_mismatch(runs[-1], pdk.TYPICAL.vdd, n_seeds=len(seeds))
    ANALYSIS_DIR.mkdir(parents=True, exist_ok=True)
    (ANALYSIS_DIR / f"devices_{set_name}.json").write_text(json.dumps(result, indent=1))
    return result


def main(argv=None):
    import argparse
    ap = argparse.ArgumentParser(description="device characterisation over a PVT set")
    ap.add_argument("--set", default="typical", help="typical | short | signoff | leak (tt 27 C, ff 85 C at 1.2 and 1.32 V)")
    a = ap.parse_args(argv)
    corners = LEAK_SET if a.set == "leak" else pdk.pvt_set(a.set)
    r = characterise(corners, set_name=a.set)
    for name, s in r["summary"].items():
        print(f"== {name}")
        for k, v in s.items():
            print(f"  {k:40s} {v if isinstance(v, dict) else f'{v:.4g}'}")
    if "pelgrom_tt" in r:
        print("A_VT mV um: nmos %.3g  pmos %.3g" % (r["pelgrom_tt"]["nmos"]["a_vt_mv_um"],
                                                    r["pelgrom_tt"]["pmos"]["a_vt_mv_um"]))
    print("fits:", json.dumps(r["fits"], indent=1))


# the leakage rows: tt 27 degC, ff 85 degC at nominal and at +10 % supply
LEAK_SET = (pdk.TT_27, pdk.FF_85, pdk.FAST_HOT)

if __name__ == "__main__":
    main()
