"""Hand analysis of the delay element, the 16-tap line and the DLL (numpy + sympy).

Every device number comes from the characterisation benches (egret_taps.analysis.devices,
ngspice on the kit models); nothing is typed in except the element's sizes, which are
read from the element's netlist (the xschem schematic is the single source).

Element (see docs/analysis.md for the topology decision):
    MINV_N/MINV_P  select inverter  in -> inb
    MPU_N          pull-up TG nMOS   x -> out,   gate in
    MCTL           control pFET      vdd -> x,   gate vctrl
    MBLEED         bleeder pFET      vdd -> x,   gate vss (bounds the slowest delay)
    MSW            pull-up TG pMOS   x -> out,   gate inb
    MPD_N/MPD_P    pull-down TG      out -> vss, gates inb / in

Models (each one function, pure: device data + sizes -> figure):
  (a) t_rise = t_inv + C_out * (VDD/2) * (1/(I_sw + I_npu) + 1/(I_ctl(Vc) + I_bl))
      t_fall = t_invr + C_out * (VDD/2) / I_pd
  (b) tuning law t_rise(Vc) from the measured pMOS I_D(V_G) curve; ratio t_rise(VDD)/t_rise(0);
      sympy form with the alpha-power law for the slope d t / d Vc.
  (c) leakage: sum of off-device drain currents + on-device gate currents per input state.
  (d) energy per edge: E_rise = C_out VDD^2 + C_x dV_x VDD, E_fall = C_inb VDD^2 (no crowbar).
  (e) DLL: lock time from the Vc trajectory dVc/dt = I_cp * duty(Vc) / C_hold;
      droop = (16 I_g,MCTL(V_lock) + I_switch) * 1 ms / C_hold, in LSB through the slope.
  (f) DNL/INL: sigma of each element's delay from Pelgrom sigma(Vth) of MCTL, MSW and MINV_N.
"""
from __future__ import annotations

import json
import math
import re
from dataclasses import asdict, dataclass, replace
from functools import lru_cache

import numpy as np
import sympy as sp

from .. import dll_cells, pdk, spec
from . import devices

_ROWS = spec.load()
N_TAPS = 16
T_TOTAL = _ROWS["dll_lock_time"].condition("total_delay")   # s, locked line delay (250 MHz half period)
T_REF = 1.0 / _ROWS["dll_lock_time"].condition("reference")  # s, reference period
LSB = T_TOTAL / N_TAPS            # 125 ps
C_EXT = spec.load_extra()         # F, the specification's load beyond the next element's input
T_HOLD = _ROWS["hold_droop"].condition("hold")              # s, hold interval of the droop row


@dataclass(frozen=True)
class ElementSizes:
    """W, L in um of each device (names as in the schematic)."""
    minv_n: tuple = (1.0, 0.13)
    minv_p: tuple = (0.45, 0.13)
    mpu_n: tuple = (0.15, 0.13)
    mctl: tuple = (4.0, 0.13)
    mbleed: tuple = (0.15, 0.20)
    msw: tuple = (2.15, 0.13)
    mpd_n: tuple = (0.22, 0.13)
    mpd_p: tuple = (0.20, 0.13)
    mctl_ng: int = 1               # MCTL fingers (its drain x is folded inside for even ng)

    @property
    def gate_area_mctl(self) -> float:
        return self.mctl[0] * self.mctl[1]


def sizes_from_netlist(text: str) -> ElementSizes:
    """Read W/L of every device of the element subcircuit from its SPICE text."""
    got = {}
    for line in text.splitlines():
        m = re.match(r"^\s*X?(M\w+)\s+.*?\bw\s*=\s*([0-9.eE+-]+)(u?)\s+l\s*=\s*([0-9.eE+-]+)(u?)", line, re.I)
        if not m:
            continue
        name = m.group(1).lower()
        w = float(m.group(2)) * (1 if m.group(3) else 1e6)
        l = float(m.group(4)) * (1 if m.group(5) else 1e6)
        got[name] = (round(w, 4), round(l, 4))
        if name == "mctl":
            ng = re.search(r"\bng\s*=\s*(\d+)", line, re.I)
            got["mctl_ng"] = int(ng.group(1)) if ng else 1
    fields = {f: got[f] for f in ElementSizes.__dataclass_fields__ if f in got}
    missing = set(ElementSizes.__dataclass_fields__) - set(fields) - {"mctl_ng"}
    if missing:
        raise ValueError(f"element netlist lacks devices {sorted(missing)}")
    return ElementSizes(**fields)


def element_sizes() -> ElementSizes:
    """The element's sizes from the xschem netlist (single source; an error where xschem or
    the schematic is missing)."""
    from .. import xschem
    return sizes_from_netlist(xschem.element_subckt())


# ---------------------------------------------------------------------------
# Device data (from the characterisation benches)
# ---------------------------------------------------------------------------
@dataclass
class DeviceData:
    corner: pdk.Corner
    vg: np.ndarray             # pMOS gate voltage, source at VDD
    ip_half: np.ndarray        # |Id| per um, W=1 L=0.13, drain at VDD/2 (A/um)
    ip_gate: np.ndarray        # pMOS gate current per um with S=D=B=VDD vs Vg (A/um)
    in_half: float             # nMOS |Id| per um at Vgs=VDD, Vds=VDD/2
    in_sat: float
    in_pu_avg: float           # nMOS passing VDD (gate = drain = VDD), per um, averaged over
                               # out = 0..VDD/2 including the body effect on Vtn (A/um)
    ip_sat: float
    bleeder_half: float        # |Id| of the bleeder device (its W, L) at Vg=0, drain VDD/2 (A)
    narrow_ip_half: np.ndarray # per um, W=0.15 L=0.13 (MCTL at the model minimum width)
    cg_n: float                # F/um averaged over the swing
    cg_p: float
    cd_n: float
    cd_p: float
    ioff_n: float              # A/um drain off-current at |Vds|=VDD, W=1
    ioff_p: float
    igoff_n: float             # A/um gate current of an off device
    igoff_p: float
    ig_on_p: float             # A/um gate current of an on pMOS (gate 0, S=D=B=VDD)
    avt_n: float               # Pelgrom A_VT, V*um
    avt_p: float


def _sweep(corner, w, l):
    return devices.sweep(corner, w, l)


def device_data(corner: pdk.Corner = pdk.TYPICAL, bleeder: tuple | None = None) -> DeviceData:
    """Device data at `corner`; the bleeder's current at the schematic's MBLEED (W, L)
    unless `bleeder` is given."""
    return _device_data(corner, tuple(bleeder or element_sizes().mbleed))


@lru_cache(maxsize=None)
def _device_data(corner: pdk.Corner, bleeder: tuple) -> DeviceData:
    sw = _sweep(corner, 1.0, 0.13)
    p, n = sw["pmos"], sw["nmos"]
    vgs_p = np.array(p["vgs_v"])
    vg = corner.vdd - vgs_p
    order = np.argsort(vg)
    vdd = corner.vdd
    # nMOS at Vgs = VDD is saturated down to Vds ~ 0.35 V: at VDD/2 take the saturation
    # current less channel-length modulation over VDD/2 (~10 % in this kit's Ion vs Vds)
    in_half = 0.9 * float(np.interp(vdd, n["vgs_v"], n["id_sat_a_per_um"]))
    ig_order = np.argsort(p["vg_v"])
    bl = _sweep(corner, *bleeder)["pmos"]
    narrow = _sweep(corner, 0.15, 0.13)["pmos"]
    caps = devices.capacitances(corner, sizes=(1.0,))["avg"]
    st = devices.parse_static(devices.spice.run_decks([devices.static_deck(corner, (1.0,))],
                                                      f"hand/static_{corner.name}", progress=False)[0], (1.0,))
    pel = _pelgrom()
    # nMOS pull-up of the TG: Vgs = VDD - Vout, Vsb = Vout; average over Vout in [0, VDD/2]
    vn = np.array(n["vgs_v"]); idn = np.array(n["id_sat_a_per_um"])
    vsb, vth = np.array(n["vsb_v"]), np.array(n["vth_sat_cc_v"])
    vouts = np.linspace(0, vdd / 2, 13)
    in_pu_avg = float(np.mean([np.interp(vdd - vo - (np.interp(vo, vsb, vth) - vth[0]), vn, idn) for vo in vouts]))
    return DeviceData(
        corner=corner, vg=vg[order], in_pu_avg=in_pu_avg,
        ip_half=np.array(p["id_half_a_per_um"])[order],
        ip_gate=np.interp(vg[order], np.array(p["vg_v"])[ig_order], np.array(p["igate_vs_vg_a_per_um"])[ig_order]),
        in_half=in_half,
        in_sat=float(np.interp(vdd, n["vgs_v"], n["id_sat_a_per_um"])),
        ip_sat=float(np.interp(vdd, p["vgs_v"], p["id_sat_a_per_um"])),
        bleeder_half=float(np.interp(vdd, bl["vgs_v"], bl["id_half_a_per_um"])) * bleeder[0],
        narrow_ip_half=np.array(narrow["id_half_a_per_um"])[np.argsort(vdd - np.array(narrow["vgs_v"]))],
        cg_n=caps["nmos"]["cg_avg_f_per_um"][0], cg_p=caps["pmos"]["cg_avg_f_per_um"][0],
        cd_n=caps["nmos"]["cd_avg_f_per_um"][0], cd_p=caps["pmos"]["cd_avg_f_per_um"][0],
        ioff_n=st["nmos"]["ioff_drain_a_per_um"][0], ioff_p=st["pmos"]["ioff_drain_a_per_um"][0],
        igoff_n=st["nmos"]["ioff_gate_a_per_um"][0], igoff_p=st["pmos"]["ioff_gate_a_per_um"][0],
        ig_on_p=st["pmos"]["igate_held_at_0_a_per_um"][0],
        avt_n=pel["avt_n"], avt_p=pel["avt_p"])


@lru_cache(maxsize=None)
def _pelgrom() -> dict:
    r = devices.pelgrom()
    return {"avt_n": r["nmos"]["a_vt_mv_um"] * 1e-3, "avt_p": r["pmos"]["a_vt_mv_um"] * 1e-3}


# ---------------------------------------------------------------------------
# Capacitances of the element's nodes
# ---------------------------------------------------------------------------
def c_in(s: ElementSizes, d: DeviceData) -> float:
    """Input capacitance: gates on `in` (MINV_N, MINV_P, MPU_N, MPD_P)."""
    return d.cg_n * (s.minv_n[0] + s.mpu_n[0]) + d.cg_p * (s.minv_p[0] + s.mpd_p[0])


def c_out(s: ElementSizes, d: DeviceData, c_ext: float = C_EXT) -> float:
    """Everything the output charges: next element's input + 5 fF + own drains on `out`."""
    own = d.cd_p * (s.msw[0] + s.mpd_p[0]) + d.cd_n * (s.mpu_n[0] + s.mpd_n[0])
    return c_ext + c_in(s, d) + own


def c_inb(s: ElementSizes, d: DeviceData) -> float:
    return d.cg_p * s.msw[0] + d.cg_n * s.mpd_n[0] + d.cd_n * s.minv_n[0] + d.cd_p * s.minv_p[0]


def drain_fold_factor(ng: int) -> float:
    """Drain junction of a device in ng fingers relative to one finger of the same W: for
    even ng the drain is the inner regions (area W*z2/2 against W*z1, the model's own
    pre-layout formula, z1/z2 from the kit); odd ng shares the outer regions half and half."""
    z1, z2 = pdk.model_fold_lengths(pdk.PMOS)
    if ng <= 1:
        return 1.0
    if ng % 2 == 0:
        return (z2 / 2) / z1
    return (z1 + (ng - 1) / 2 * z2) / ng / z1


def c_x(s: ElementSizes, d: DeviceData) -> float:
    """Node x: MCTL's drain (folded, x inside), MBLEED's drain, the TG's sources."""
    return (d.cd_p * (s.mctl[0] * drain_fold_factor(s.mctl_ng) + s.mbleed[0] + s.msw[0])
            + d.cd_n * s.mpu_n[0])


# ---------------------------------------------------------------------------
# (a) delays, (b) tuning law
# ---------------------------------------------------------------------------
def i_ctl(vc, s: ElementSizes, d: DeviceData, narrow: bool = False):
    """Control pFET current at drain VDD/2 against Vctrl (A); L scaling 0.13/L (first order)."""
    if narrow:   # MCTL at the model's minimum width (narrow-width curve)
        return np.interp(vc, d.vg, d.narrow_ip_half) * pdk.model_wmin(pdk.PMOS) * (0.13 / s.mctl[1])
    return np.interp(vc, d.vg, d.ip_half) * s.mctl[0] * (0.13 / s.mctl[1])


def t_inverter(s: ElementSizes, d: DeviceData, edge: str = "fall") -> float:
    """Select inverter delay: C_inb * VDD/2 / I; the falling inb (input rising) uses MINV_N."""
    i = d.in_half * s.minv_n[0] if edge == "fall" else np.interp(0.0, d.vg, d.ip_half) * s.minv_p[0]
    return c_inb(s, d) * d.corner.vdd / 2 / i


# Input-slope term (Sakurai-Newton alpha-power model): a ramp input of full duration t_T adds
# t_T * (1/2 - (1 - Vt/VDD)/(1 + alpha)) to the step response; alpha = 1.3, Vt/VDD = 0.32
# gives 0.20 t_T. In a chain the input ramp is the previous element's output: 20-80 % in
# ~2 t_pull, i.e. t_T ~ 2 t_pull / 0.6.
SLOPE_FACTOR = (0.5 - (1 - 0.32) / (1 + 1.3)) * 2 / 0.6


def t_pull_up(vc, s: ElementSizes, d: DeviceData, c_ext: float = C_EXT, narrow: bool = False):
    """Output charged to VDD/2 through the pull-up TG (MSW || MPU_N) in series with
    MCTL || MBLEED, one time per bottleneck (series R add):
      t = Cout (VDD/2) / I_TG  +  max(0, (Cout + Cx) VDD/2 - Cx VDD) / I_ctl+bl
    The first term is the TG charging out with x held near VDD (Vctrl = 0). In the second,
    node x (precharged to VDD while the output is low) has shared its charge with out and the
    two rise together on the control devices' current: what bounds the slowest delay
    (at Vctrl = VDD only the bleeder feeds it)."""
    i_sw = np.interp(0.0, d.vg, d.ip_half) * s.msw[0]
    i_par = i_ctl(vc, s, d, narrow) + d.bleeder_half
    i_npu = d.in_pu_avg * s.mpu_n[0]          # the TG's nMOS half, also fed from x
    co, cx, v = c_out(s, d, c_ext), c_x(s, d), d.corner.vdd
    return co * v / 2 / (i_sw + i_npu) + np.maximum((co + cx) * v / 2 - cx * v, 0.0) / i_par


def t_rise(vc, s: ElementSizes, d: DeviceData, c_ext: float = C_EXT, narrow: bool = False):
    """(a)/(b) rising delay against the control voltage: the select inverter, then the
    pull-up, plus the input-slope term of the pull-up (the input is an element's output)."""
    tp = t_pull_up(vc, s, d, c_ext, narrow)
    return t_inverter(s, d, "fall") + tp * (1 + SLOPE_FACTOR)


def t_fall(s: ElementSizes, d: DeviceData, c_ext: float = C_EXT) -> float:
    """Falling delay: the output discharged by MPD_P at once and MPD_N after the inverter
    turns; first order: the inverter's rising delay plus discharge by MPD_N || MPD_P."""
    i_pd = d.in_half * s.mpd_n[0] + np.interp(0.0, d.vg, d.ip_half) * s.mpd_p[0] * 0.5
    tp = c_out(s, d, c_ext) * d.corner.vdd / 2 / i_pd
    return t_inverter(s, d, "rise") + tp * (1 + SLOPE_FACTOR)


def tuning_ratio(s: ElementSizes, d: DeviceData, narrow: bool = False) -> float:
    """The tuning ratio (spec: max/min of the rising delay over the control range); the hand law
    rises steadily with Vctrl, so it is the delay at the top of the range over that at its bottom."""
    lo, hi = spec.control_range(d.corner.vdd)
    return float(t_rise(hi, s, d, narrow=narrow) / t_rise(lo, s, d, narrow=narrow))


def tuning_law_symbolic():
    """sympy: the tuning law with an alpha-power control device and its slope.
    t(Vc) = t0 + tau * I_ref / (K (VDD - Vc - Vt)^alpha + I_bl)."""
    vc, vdd, vt, alpha, K, ibl, t0, tau, iref = sp.symbols("V_c V_DD V_t alpha K I_bl t_0 tau I_ref", positive=True)
    i = K * (vdd - vc - vt) ** alpha
    t = t0 + tau * iref / (i + ibl)
    slope = sp.simplify(sp.diff(t, vc))
    ratio = sp.simplify(t.subs(vc, vdd - vt) / t.subs(vc, 0))   # control device off at Vc >= VDD-Vt
    return {"t": t, "slope": slope, "ratio": ratio}


def slope_at(vc: float, s: ElementSizes, d: DeviceData, dv: float = 5e-3) -> float:
    """d t_rise / d Vc (s/V) from the model, central difference."""
    return float((t_rise(vc + dv, s, d) - t_rise(vc - dv, s, d)) / (2 * dv))


def vctrl_for(t_target: float, s: ElementSizes, d: DeviceData) -> float:
    """Control voltage at which the element delay equals t_target (the DLL's lock point)."""
    v = np.linspace(0, d.corner.vdd, 2401)
    t = t_rise(v, s, d)
    if not (t[0] <= t_target <= t[-1]):
        return math.nan
    return float(np.interp(t_target, t, v))


# ---------------------------------------------------------------------------
# (c) leakage
# ---------------------------------------------------------------------------
def leakage(s: ElementSizes, d: DeviceData) -> dict:
    """Static supply current of one element (A) with the input low and high.
    Input low: out=0, inb=VDD: MINV_N, MPU_N, MSW off with |Vds|=VDD.
    Input high: out=VDD, inb=0: MINV_P, MPD_N, MPD_P off with |Vds|=VDD.
    Plus the gate currents of the devices that are on (small at 27 C, not at 85 C).
    Plus, in either state, the gate current of MCTL (source and drain at VDD) into the control
    source: drawn from VDD, largest with the control low (ctl_gate, worst over the control range).
    worst = the worse input state at the worst control voltage (what the leakage bench
    reports as the worst of input low / high and Vctrl)."""
    low = (d.ioff_n * (s.minv_n[0] + s.mpu_n[0]) + d.ioff_p * s.msw[0]
           + d.ig_on_p * s.minv_p[0] + d.igoff_n * s.minv_n[0])
    high = (d.ioff_p * (s.minv_p[0] + s.mpd_p[0]) + d.ioff_n * s.mpd_n[0]
            + d.ig_on_p * (s.msw[0]) + d.igoff_p * s.minv_p[0])
    ctl = max(i_gate_mctl(float(vc), s, d) for vc in np.linspace(*spec.control_range(d.corner.vdd), 13))
    return {"in_low": low, "in_high": high, "ctl_gate": ctl, "worst": max(low, high) + ctl}


def i_gate_mctl(vc: float, s: ElementSizes, d: DeviceData) -> float:
    """Gate current of one MCTL (source/drain at VDD) at control voltage vc (A): what leaks
    onto the held control node; scales with the gate area (W*L)."""
    return float(np.interp(vc, d.vg, d.ip_gate)) * s.mctl[0] * (s.mctl[1] / 0.13)


# ---------------------------------------------------------------------------
# (d) energy per edge
# ---------------------------------------------------------------------------
def energy(s: ElementSizes, d: DeviceData, vc: float = 0.0) -> dict:
    """C*V^2 energy drawn from VDD per edge, crowbar left out (the report states the error).
    Rising: the output node (5 fF + next input + own drains) charged from VDD, plus node x
    recharged after sharing its charge with the output when MSW turns on.
    Falling: the inverter charges inb (MSW and MPD_N gates, its own drains)."""
    v = d.corner.vdd
    co, cx = c_out(s, d), c_x(s, d)
    dvx = v * co / (co + cx) * cx / (co + cx)    # x's drop while sharing with the output
    e_rise = co * v * v + cx * dvx * v
    e_fall = c_inb(s, d) * v * v
    return {"rise": e_rise, "fall": e_fall, "mean": (e_rise + e_fall) / 2}


# ---------------------------------------------------------------------------
# (e) DLL: lock time and hold droop
# ---------------------------------------------------------------------------
# pump unit current at typical (one 8/1 um nMOS, 16/0.5 um pMOS source of egret_dll_cp in its
# mirror), measured: 0.93 mA from the 16 units of the first (linear) fine pump
I_PUMP_UNIT = 0.93e-3 / 16


@dataclass(frozen=True)
class DllParams:
    """The DLL as built (egret_taps.dll_cells): one comparison per 16 ns; a bang-bang fine pump
    (the arbiter's decision, one fixed pulse of a reference half period, CP_FINE_W of a pump
    unit) and a one-sided coarse pump for a "line too fast" error beyond T_C (CP_COARSE
    units, proportional to the excess). Currents at typical from the pump's unit; the corner
    factor of the rppd-referenced bias is applied below."""
    i_fine: float = dll_cells.CP_FINE_W * I_PUMP_UNIT     # A
    t_pulse: float = T_REF / 2                            # s, the fine pump's pulse (T_ref / 2)
    i_coarse: float = dll_cells.CP_COARSE * I_PUMP_UNIT  # A
    t_c: float = 0.10e-9           # s, coarse threshold
    # s, the part of the coarse pulse its drivers lose before the switch conducts: 0 before
    # layout; laid out, at slow-cold, the pulse died ~0.3 ns short of lock (docs/dll.md)
    t_loss: float = 0.0
    # F, the medium pump's switched capacitor (CP_MED_CAP: an nMOS gate in inversion, ~11 fF/um^2
    # measured from its gate charge at typical), dumped from vdd onto the hold node for every
    # "too fast" decision until the first "too slow" one; below v_med it leaves inversion
    c_med: float = dll_cells.CP_MED_CAP[0] * dll_cells.CP_MED_CAP[1] * dll_cells.CP_MED_CAP[2] * 11e-15
    v_med: float = 0.45            # V, the capacitor's threshold (its charge is counted above it)
    # F, the cap_cmim hold capacitor: C_HOLD_M units of C_HOLD_W^2 at 1.49 fF/um^2 (51 pF
    # measured for 7 units of 70 um)
    c_hold: float = dll_cells.C_HOLD_M * dll_cells.C_HOLD_W ** 2 * 1.49e-15
    t_cmp: float = 16e-9           # s, one comparison per 4 reference periods
    window: float = _ROWS["dll_lock_time"].condition("window")   # LSB, lock window on the total-delay error
    i_switch_leak: float = 0.0     # A, hold-switch leakage (counted by the droop bench)


# pump current relative to typical (the bias is an rppd into a diode: lower at ss, higher at ff)
PUMP_CORNER = {"tt": 1.0, "ss": 0.66, "ff": 1.43, "sf": 1.0, "fs": 1.0}


def pump_charge(err: float, p: DllParams, k: float = 1.0, vc: float = 0.0, vdd: float = 1.2,
                medium: bool = False) -> float:
    """Net charge into the hold node for one comparison, err = t(target) - t(tap16) > 0 when
    the line is too fast: the fine pump +-i_fine t_pulse by the sign of err (bang-bang), the
    coarse pump (up only) for the part of err beyond t_c + t_loss, and, while `medium` (no
    "too slow" decision yet in the burst), the medium capacitor's charge c_med (vdd - vc),
    counted from v_med up (a charge, not a current: no corner factor k)."""
    fine = p.i_fine * p.t_pulse * (1.0 if err > 0 else -1.0)
    q = k * (fine + p.i_coarse * max(err - p.t_c - p.t_loss, 0.0))
    if medium and err > 0:
        q += medium_charge(vc, vdd, p)
    return q


def medium_charge(vc: float, vdd: float, p: DllParams = DllParams()) -> float:
    """Charge (C) of one medium step at hold-node voltage vc: the switched capacitor from vdd
    down to vc, its inversion charge only above v_med."""
    return p.c_med * max(vdd - max(vc, p.v_med), 0.0)


def lock_time(s: ElementSizes, d: DeviceData, p: DllParams = DllParams()) -> dict:
    """Cold start (Vc = 0, line fastest), comparison by comparison until |t_line - T_total|
    < window * LSB (first entry; the bench also demands that it stays). The medium step acts
    until the first "too slow" comparison (the gear latch)."""
    vc, t, n = 0.0, 0.0, 0
    k = PUMP_CORNER.get(d.corner.process, 1.0)
    vdd = d.corner.vdd
    medium = True
    hist = []
    while n < 2000:
        t_line = N_TAPS * float(t_rise(vc, s, d))
        err = T_TOTAL - t_line
        hist.append((t, vc, err))
        if abs(err) < p.window * LSB:
            return {"t_lock": t, "v_lock": vc, "cycles": n, "trajectory": np.array(hist)}
        medium = medium and err > 0
        vc = min(max(vc + pump_charge(err, p, k, vc, vdd, medium) / p.c_hold, 0.0), vdd)
        t += p.t_cmp
        n += 1
    return {"t_lock": math.inf, "v_lock": vc, "cycles": n, "trajectory": np.array(hist)}


def steps_per_comparison(vc: float, s: ElementSizes, d: DeviceData, p: DllParams = DllParams()) -> dict:
    """What one comparison moves at control voltage vc, per pump: the charge (C) and the step
    of the 16-element delay (s) through the tuning slope there; the coarse pump at an error of
    t_c + t_loss + 100 ps (what is left of its pulse then: 100 ps)."""
    k = PUMP_CORNER.get(d.corner.process, 1.0)
    slope = N_TAPS * slope_at(vc, s, d)           # s/V
    q = {"fine": k * p.i_fine * p.t_pulse, "medium": medium_charge(vc, d.corner.vdd, p),
         "coarse_100ps": k * p.i_coarse * 100e-12}
    return {"slope_s_per_v": slope, **{f"q_{n}": v for n, v in q.items()},
            **{f"dt_{n}": slope * v / p.c_hold for n, v in q.items()}}


def dither_step(s: ElementSizes, d: DeviceData, p: DllParams = DllParams()) -> float:
    """Step of the 16-element delay per comparison at lock (s): N dt/dVc k i_fine t_pulse /
    C_hold. The bang-bang loop dithers between neighbouring steps around the arbiter's
    balance point, so this must stay well inside the lock window."""
    v = vctrl_for(LSB, s, d)
    k = PUMP_CORNER.get(d.corner.process, 1.0)
    return N_TAPS * slope_at(v, s, d) * k * p.i_fine * p.t_pulse / p.c_hold


def droop(s: ElementSizes, d: DeviceData, p: DllParams = DllParams()) -> dict:
    """Hold droop over 1 ms: held-node leakage = gate current of the 16 control pFETs at the
    lock voltage + switch leakage; kick from the elements' edges is capacitive (Cgd of MCTL
    to a node x that returns to VDD each cycle) and nets to zero charge per cycle.
    Droop in LSB = change of the total line delay / LSB (the TDC's full-scale error)."""
    v = vctrl_for(LSB, s, d)
    i = N_TAPS * i_gate_mctl(v, s, d) + p.i_switch_leak
    dv = i * T_HOLD / p.c_hold
    dt_total = N_TAPS * slope_at(v, s, d) * dv
    return {"v_lock": v, "i_leak": i, "dv": dv, "lsb": dt_total / LSB}


# ---------------------------------------------------------------------------
# (f) DNL / INL from Pelgrom
# ---------------------------------------------------------------------------
def sigma_delay(s: ElementSizes, d: DeviceData, vc: float | None = None) -> float:
    """sigma of one element's rising delay at the lock point (s): the pull current through
    MCTL varies as gm/I * dVth, MSW as its share of the series resistance, the inverter's
    delay as dVth / (Vgs - Vt) of MINV_N; contributions add in power."""
    vc = vctrl_for(LSB, s, d) if vc is None else vc
    v = d.corner.vdd
    dv = 5e-3
    i0 = i_ctl(vc, s, d) + d.bleeder_half
    gm = abs(float(i_ctl(vc + dv, s, d) - i_ctl(vc - dv, s, d))) / (2 * dv)
    sig_vt = lambda a, wl: a / math.sqrt(wl[0] * wl[1])
    i_sw = np.interp(0.0, d.vg, d.ip_half) * s.msw[0]
    t_par = c_out(s, d) * v / 2 / i0
    t_sw = c_out(s, d) * v / 2 / i_sw
    k = 1 + SLOPE_FACTOR
    s_ctl = k * t_par * gm / i0 * sig_vt(d.avt_p, s.mctl)
    s_sw = k * t_sw * 1.3 / (v - 0.38) * sig_vt(d.avt_p, s.msw)       # alpha/(Vgs-Vt), alpha~1.3
    s_inv = t_inverter(s, d) * 1.3 / (v - 0.38) * sig_vt(d.avt_n, s.minv_n)
    return float(math.sqrt(s_ctl ** 2 + s_sw ** 2 + s_inv ** 2))


def dnl_inl_expected(s: ElementSizes, d: DeviceData, samples: int = 30, rng_seed: int = 1) -> dict:
    """Expected worst DNL/INL over `samples` lines of 16 independent elements (numpy MC on
    the Pelgrom sigma): DNL_k = t_k/LSB' - 1, INL_k = sum DNL, LSB' = mean tap delay
    (the DLL locks the total, i.e. end-point fit)."""
    sig = sigma_delay(s, d) / LSB
    rng = np.random.default_rng(rng_seed)
    t = 1 + sig * rng.standard_normal((samples, N_TAPS))
    t = t / t.mean(axis=1, keepdims=True)
    dnl = t - 1
    inl = np.cumsum(dnl, axis=1)
    return {"sigma_lsb": sig, "dnl_worst": float(np.abs(dnl).max()), "inl_worst": float(np.abs(inl).max())}


# ---------------------------------------------------------------------------
# Topology decision: why the control pFET sits in series with the select pFET
# ---------------------------------------------------------------------------
def static_current_literal(vc: float, s: ElementSizes, d: DeviceData) -> float:
    """The specification's literal element: the pull-up TG's pFET has its gate at Vctrl (not inb).
    With the output held low by the pull-down TG that pFET still conducts from VDD: its
    saturation current at Vg = Vctrl flows to ground for as long as the output is low (A).
    Sized as our pull-up path (W = MSW's width) for a like-for-like comparison."""
    i_sat_per_um = np.interp(vc, d.vg, d.ip_half) * 1.15    # |Vds| ~ VDD instead of VDD/2
    return float(i_sat_per_um * s.msw[0])


def kick_gate_driven(vc: float, s: ElementSizes, d: DeviceData, f_edge: float = 250e6) -> dict:
    """Alternative: keep the pFET's gate switched between VDD (off) and Vctrl (on) by a
    driver whose low rail is the control node. Each rising edge dumps C_g (VDD - Vctrl) from
    the pFET's gate into the control node, never taken back (the gate is recharged from VDD):
    a DC current of N C_g (VDD - Vctrl) f into the held node."""
    q = d.cg_p * s.mctl[0] * (d.corner.vdd - vc)
    return {"charge_per_edge": q, "current_16_at_f": N_TAPS * q * f_edge}


def kick_series(vc: float, s: ElementSizes, d: DeviceData, p: DllParams = DllParams()) -> dict:
    """Chosen topology: MCTL's source is VDD and its drain x dips when MSW turns on and
    recovers to VDD, so the control node sees only C_gd(MCTL) * dV_x, returned within the
    same cycle (net charge per cycle zero). Ripple on the held node for all 16 elements at
    once, worst case, with dV_x = VDD * C_out / (C_out + C_x)."""
    cgd = 0.5 * d.cg_p * s.mctl[0] * 0.5          # overlap + half channel in linear region, ~
    co, cx = c_out(s, d), c_x(s, d)
    dvx = d.corner.vdd * co / (co + cx)
    q = cgd * dvx
    return {"charge_per_edge": q, "net_per_cycle": 0.0, "ripple_16": N_TAPS * q / p.c_hold}


def summary(corner: pdk.Corner, s: ElementSizes | None = None, p: DllParams = DllParams()) -> dict:
    """Every hand-analysis figure at one corner (plain numbers, SI units)."""
    s = s or element_sizes()
    d = device_data(corner)
    v = corner.vdd
    e = energy(s, d)
    lk = leakage(s, d)
    vl = vctrl_for(LSB, s, d)
    out = {
        "corner": corner.name, "vdd": v,
        "c_in_f": c_in(s, d), "c_out_f": c_out(s, d), "c_inb_f": c_inb(s, d), "c_x_f": c_x(s, d),
        "t_rise_min_s": float(t_rise(0.0, s, d)), "t_rise_max_s": float(t_rise(v, s, d)),
        "tuning_ratio": tuning_ratio(s, d), "tuning_ratio_mctl_wmin": tuning_ratio(s, d, narrow=True),
        "t_fall_s": t_fall(s, d),
        "e_rise_j": e["rise"], "e_fall_j": e["fall"], "e_mean_j": e["mean"],
        "leak_element_in_low_a": lk["in_low"], "leak_element_in_high_a": lk["in_high"],
        "leak_element_ctl_gate_a": lk["ctl_gate"],
        "leak_line16_a": N_TAPS * lk["worst"],
        "v_lock": vl,
    }
    if not math.isnan(vl):
        lt = lock_time(s, d, p)
        dr = droop(s, d, p)
        out.update({"slope_at_lock_s_per_v": slope_at(vl, s, d), "t_lock_s": lt["t_lock"],
                    "dither_step_s": dither_step(s, d, p), "i_hold_leak_a": dr["i_leak"],
                    "droop_v": dr["dv"], "droop_lsb": dr["lsb"],
                    "sigma_delay_s": sigma_delay(s, d), **{k: v2 for k, v2 in dnl_inl_expected(s, d).items()},
                    "static_literal_a": static_current_literal(vl, s, d),
                    "kick_gate_driven_a": kick_gate_driven(vl, s, d)["current_16_at_f"],
                    "kick_series_ripple_v": kick_series(vl, s, d, p)["ripple_16"]})
    return out
