"""DNL/INL of the 16-tap line from device areas (Pelgrom), the second method of dnl_mc / inl_mc
(issue 17). Pure: netlist text, the kit's mismatch coefficients and a sensitivity run in,
numbers out; the sensitivity deck lives in egret_taps/benches/line_dnl_inl.py.

What the Monte Carlo bench (line_dnl_inl) samples, this module propagates to first order:

  1. sigma(Vth) of every transistor of the element (egret_element: 8 devices) and of the tap
     buffer (egret_tapbuf: 4 devices) from its area, A_VT / sqrt(m W L), with A_VT the kit's
     own coefficient (`sg13g2_lv_<n|p>mos_delvto_mm` of its mismatch library: 3.9 mV um nMOS,
     2.2 mV um pMOS), read from the kit, never typed in;
  2. the sensitivity of the tap times to each device's Vth, measured on the nominal line at the
     corner's lock voltage by a gate-offset source in series with that device's gate (a Vth
     shift) in one instance: d(step)/dVth for the step of the element itself (m = 0), the step
     before it (m = -1: its input loads the previous element), and the two after it (m = +1,
     +2: its output edge rate drives the next element). A tap buffer shifts its own tap (m = 0
     and, with the opposite sign, m = +1; its input also loads the element, so the two differ:
     MAN +0.28 / -0.33 ps/mV at typical). Measured one device at a time (--footprint of
     benches/line_dnl_inl.py, typical): every other step moves by < 1.7 % of m = 0, and the
     responses at elements 2, 8 and 14 agree within 4 %;
  3. the covariance of the 16 steps over the 18 elements (D0, E1..E16, D17) and 17 tap buffers,
     each device independent (the kit draws every instance on its own), every instance with
     the response of its device type (the line is 18 identical cells: translation);
  4. the end-point DNL/INL linearised about the nominal steps, and the statistics the bench
     reports (sigma of all DNL values, the largest per-tap INL sigma, the sigma of all steps)
     as the expected value of the same estimator over 30-sample draws from that covariance,
     with the nominal (systematic) steps included as the bench's statistics include them.

What it leaves out, and the tolerance that follows from it, is stated above OMITTED.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import crosscheck as X
from .. import pdk

ELEMENT = "egret_element"
TAPBUF = "egret_tapbuf"
CELLS = (ELEMENT, TAPBUF)
N_STEPS = 16                       # tap0 .. tap16
ELEMENT_SLOTS = 18                 # D0, E1..E16, D17 (element j drives node n_j)
TAPBUF_SLOTS = 17                  # buffer j: n_j -> tap j
OFFSETS = (-1, 0, 1, 2)            # steps j + m an instance j of a device moves (see docstring)
MISMATCH_LIB = "sg13g2_moslv_mismatch.lib"
OFFSET_SOURCE = "VDVT_"            # the gate-offset sources of the sensitivity deck: VDVT_<DEVICE>


class PelgromError(ValueError):
    """Missing or malformed input to the Pelgrom estimate (names what)."""


# ---------------------------------------------------------------------------
# the kit's coefficients and the devices' areas
# ---------------------------------------------------------------------------
def kit_mismatch(path: Path | None = None) -> dict:
    """The kit's mismatch parameters of the lv devices (its mismatch library, one-sigma values):
    {'nmos': {'delvto_mm': V um, 'factuo_mm': um, 'dw_mm': m, 'dl_mm': m}, 'pmos': {...}}."""
    path = path or (pdk.models_dir() / MISMATCH_LIB)
    text = Path(path).read_text()
    out: dict = {}
    for dev in ("nmos", "pmos"):
        out[dev] = {}
        for par in ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm"):
            m = re.search(rf"^\s*\.param\s+sg13g2_lv_{dev}_{par}\s*=\s*([-+0-9.eE]+)", text, re.M)
            if not m:
                raise PelgromError(f"{path}: no parameter sg13g2_lv_{dev}_{par}")
            out[dev][par] = float(m.group(1))
    return out


def avt_v_um(path: Path | None = None) -> dict:
    """A_VT (V um) per device type, the kit's delvto coefficient: sigma(Vth) = A_VT / sqrt(m W L)
    with W, L in um (the kit's agauss(0, delvto_mm / sqrt(m*l*w*1e12), 1))."""
    k = kit_mismatch(path)
    return {dev: k[dev]["delvto_mm"] for dev in ("nmos", "pmos")}


@dataclass(frozen=True)
class Device:
    cell: str
    name: str          # the instance name without its leading X, lower case: minv_n, mctl, ...
    kind: str          # nmos | pmos
    w_um: float
    l_um: float
    m: int

    @property
    def key(self) -> str:
        return f"{self.cell}.{self.name}"

    def sigma_vt(self, avt: dict) -> float:
        """V, the kit's sigma of this instance's threshold: A_VT / sqrt(m W L)."""
        return avt[self.kind] / math.sqrt(self.m * self.w_um * self.l_um)


_DEV_RE = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_(?:n|p)mos)\b(.*)$", re.I)


def _um(v: str) -> float:
    v = v.strip().lower()
    if v.endswith("u"):
        return float(v[:-1])
    if v.endswith("n"):
        return float(v[:-1]) * 1e-3
    return float(v) * 1e6


def _block(netlist: str, cell: str) -> re.Match:
    m = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*\n?", netlist, re.S | re.M | re.I)
    if not m:
        raise PelgromError(f"no .subckt {cell} in the netlist")
    return m


def device_dict(d: Device, avt: dict) -> dict:
    return {"key": d.key, "kind": d.kind, "w_um": d.w_um, "l_um": d.l_um, "m": d.m, "sigma_vt_v": d.sigma_vt(avt)}


def device_from(dct: dict) -> Device:
    cell, name = dct["key"].split(".")
    return Device(cell, name, dct["kind"], float(dct["w_um"]), float(dct["l_um"]), int(dct["m"]))


def devices_of(netlist: str, cell: str) -> list[Device]:
    """Every lv transistor of `cell` in a netlist text, with its W, L, m (a device of another
    model or a line that does not parse is an error: its mismatch would be left out)."""
    out = []
    for ln in _block(netlist, cell).group(0).splitlines()[1:]:
        s = ln.strip()
        if not s or s.startswith(("*", ".")):
            continue
        if not s.upper().startswith("X"):
            raise PelgromError(f"{cell}: element {s!r} is not a subcircuit device (its mismatch is unknown here)")
        m = _DEV_RE.match(s)
        if not m:
            raise PelgromError(f"{cell}: cannot read the device line {s!r}")
        params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", m.group(7)))
        try:
            w, l = _um(params["w"]), _um(params["l"])
        except KeyError as e:
            raise PelgromError(f"{cell}: {m.group(1)} has no {e.args[0]}=") from None
        out.append(Device(cell.lower(), m.group(1)[1:].lower(), "nmos" if m.group(6).lower().endswith("nmos") else "pmos",
                          w, l, int(float(params.get("m", "1")))))
    if not out:
        raise PelgromError(f"{cell}: no transistor")
    return out


def line_devices(netlist: str) -> list[Device]:
    """The element's and the tap buffer's devices (the cells the mismatch moves the taps by)."""
    return [d for c in CELLS for d in devices_of(netlist, c)]


def with_offset_sources(netlist: str, cells=CELLS) -> str:
    """The netlist with every device of `cells` driven at its gate through a 0 V source
    VDVT_<name> (from the gate net to a node of its own), which the sensitivity deck alters:
    a gate offset is a threshold shift of that one device."""
    for cell in cells:
        m = _block(netlist, cell)
        lines = []
        for ln in m.group(0).splitlines():
            dm = _DEV_RE.match(ln.strip())
            if dm:
                name = dm.group(1)[1:]
                gi = f"gdvt_{name.lower()}"
                lines.append(f"{OFFSET_SOURCE}{name} {gi} {dm.group(3)} 0")
                lines.append(f"{dm.group(1)} {dm.group(2)} {gi} {dm.group(4)} {dm.group(5)} {dm.group(6)}{dm.group(7)}")
            else:
                lines.append(ln)
        netlist = netlist[:m.start()] + "\n".join(lines) + "\n" + netlist[m.end():]
    return netlist


def offset_value(device: Device, dvt: float) -> float:
    """The gate source's value for a threshold shift of +dvt (|Vth| larger by dvt): an nMOS sees
    its gate dvt lower, a pMOS dvt higher."""
    return -dvt if device.kind == "nmos" else dvt


# ---------------------------------------------------------------------------
# the sensitivity plan: Hadamard over slots
# ---------------------------------------------------------------------------
# Four runs; in each, every slot carries three devices whose offsets follow columns 1..3 of the
# 4x4 Hadamard matrix (+-delta). A device's response is sum_r H[r][c] x steps_r / (4 delta):
# the nominal and every device's quadratic term cancel (the columns sum to zero); the slots'
# footprints (steps j-1 .. j+2) do not overlap, so four slots run at once: 12 devices in 4 runs.
# Column 1 x column 2 = column 3, so the interaction of two devices of a slot lands on the third;
# each device's offset is DELTA_SIGMAS of its own sigma(Vth), which makes that alias the
# interaction at the devices' actual spread (with one 20 mV for all, MCTL's 18 ps response
# interacting with MBLEED moved MSW's estimate by 17 %; at 2 sigma, below 1 % of the total).
HADAMARD = ((1, 1, 1, 1), (1, -1, 1, -1), (1, 1, -1, -1), (1, -1, -1, 1))
SLOTS = (2, 6, 10, 14)           # element / buffer index j of each slot: footprints 1-4, 5-8, 9-12, 13-16
DELTA_SIGMAS = 2.0               # each device's threshold shift, in its own sigma(Vth)


def plan(devices: list[Device]) -> list[tuple[int, int, Device]]:
    """(slot index j, Hadamard column c, device) for every device: three per slot."""
    per = len(HADAMARD) - 1
    if len(devices) > per * len(SLOTS):
        raise PelgromError(f"{len(devices)} devices: the plan holds {per * len(SLOTS)}")
    return [(SLOTS[i // per], 1 + i % per, d) for i, d in enumerate(devices)]


def delta(device: Device, avt: dict) -> float:
    """V, the threshold shift the sensitivity runs give `device` (+- this)."""
    return DELTA_SIGMAS * device.sigma_vt(avt)


def instance(device: Device, j: int) -> str:
    """The flattened name of device's gate-offset source in element / buffer j of the bench."""
    inst = f"xtb{j}" if device.cell == TAPBUF else ("xd0" if j == 0 else "xd17" if j == ELEMENT_SLOTS - 1 else f"xe{j}")
    return f"v.xline.{inst}.{OFFSET_SOURCE.lower()}{device.name}"


def runs(devices: list[Device], avt: dict) -> list[dict]:
    """The four runs of the plan: {flattened source name: volts} each."""
    return [{instance(dev, j): offset_value(dev, row[c] * delta(dev, avt)) for j, c, dev in plan(devices)}
            for row in HADAMARD]


def responses(tap_times: list, devices: list[Device], avt: dict) -> dict:
    """{device key: [d step_(j+m) / d Vth for m in OFFSETS] (s/V)} from the four runs' 17 tap
    times (s)."""
    y = np.asarray(tap_times, dtype=float)
    if y.shape != (len(HADAMARD), N_STEPS + 1):
        raise PelgromError(f"sensitivity runs: expected {len(HADAMARD)} x {N_STEPS + 1} tap times, got {y.shape}")
    steps = np.diff(y, axis=1)
    out = {}
    for j, c, dev in plan(devices):
        col = sum(HADAMARD[r][c] * steps[r] for r in range(len(HADAMARD))) / (len(HADAMARD) * delta(dev, avt))
        out[dev.key] = [float(col[j + m - 1]) for m in OFFSETS]
    return out


# ---------------------------------------------------------------------------
# covariance and the expected statistics
# ---------------------------------------------------------------------------
def step_jacobian(devices: list[Device], resp: dict, avt: dict) -> np.ndarray:
    """(16 x n) matrix: the steps' change per one-sigma Vth of every device instance (s)."""
    cols = []
    for dev in devices:
        if dev.key not in resp:
            raise PelgromError(f"no sensitivity for {dev.key}")
        r = resp[dev.key]
        sig = dev.sigma_vt(avt)
        slots = ELEMENT_SLOTS if dev.cell == ELEMENT else TAPBUF_SLOTS
        for j in range(slots):
            col = np.zeros(N_STEPS)
            for m, rm in zip(OFFSETS, r):
                k = j + m                       # step k: t_k - t_(k-1), k = 1..16
                if 1 <= k <= N_STEPS:
                    col[k - 1] = rm * sig
            cols.append(col)
    return np.array(cols).T


def step_covariance(devices: list[Device], resp: dict, avt: dict) -> np.ndarray:
    """(16 x 16) covariance of the steps (s^2)."""
    j = step_jacobian(devices, resp, avt)
    return j @ j.T


def endpoint_maps(steps_nom: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Linear maps (16 x 16) from small step changes (s) to the end-point DNL_k and INL_k (LSB)
    about the nominal steps: LSB' = sum(s)/16, DNL_k = s_k/LSB' - 1, INL_k = sum_(j<=k) s_j/LSB' - k."""
    s = np.asarray(steps_nom, dtype=float)
    n = len(s)
    lsb = s.sum() / n
    ones = np.ones(n)
    dnl = np.eye(n) / lsb - np.outer(s, ones) / (n * lsb ** 2)
    cum = np.cumsum(s)
    tri = np.tril(np.ones((n, n)))
    inl = tri / lsb - np.outer(cum, ones) / (n * lsb ** 2)
    return dnl, inl


STATISTICS = ("dnl_sigma_lsb", "inl_sigma_max_lsb", "inl_sigma_rms_lsb", "step_sigma_ps")


def statistics(steps_ps) -> dict:
    """The bench's sigmas of a set of lines (rows: samples, columns: the 16 steps, ps), as
    line_dnl_inl.summarise computes them (sample sigmas, ddof = 1): of all DNL values, the
    largest per-tap INL sigma, of all steps; and the rms over the 16 taps of the per-tap INL
    sigma (not a bench figure: the INL's sigma with less sampling noise than its largest tap).
    Several sets at once: a leading axis of replicas."""
    s = np.asarray(steps_ps, dtype=float)
    if s.ndim == 2:
        return {k: float(v[0]) for k, v in statistics(s[None]).items()}
    n = s.shape[-1]
    lsb = s.sum(axis=-1, keepdims=True) / n
    dnl = s / lsb - 1
    inl = np.cumsum(s, axis=-1) / lsb - np.arange(1, n + 1)
    flat = lambda x: x.reshape(x.shape[0], -1)
    inl_sig = inl.std(axis=1, ddof=1)
    return {"dnl_sigma_lsb": flat(dnl).std(axis=1, ddof=1), "inl_sigma_max_lsb": inl_sig.max(axis=1),
            "inl_sigma_rms_lsb": np.sqrt((inl_sig ** 2).mean(axis=1)), "step_sigma_ps": flat(s).std(axis=1, ddof=1)}


def sample_steps_ps(data: dict) -> np.ndarray:
    """(samples x 16) steps of the bench's samples (their tap times from tap0, ps)."""
    t = np.array([s["t_ps"] for s in data["samples"]], dtype=float)
    if t.ndim != 2 or t.shape[1] != N_STEPS + 1:
        raise PelgromError(f"samples: expected {N_STEPS + 1} tap times each, got shape {t.shape}")
    return np.diff(t, axis=1)


def expected(steps_nom_ps, cov_ps2: np.ndarray, n_samples: int = 30, replicas: int = 4000,
             seed: int = 20261216) -> dict:
    """statistics() of n_samples lines drawn from N(nominal steps, cov) (ps, ps^2), over
    `replicas` draws (fixed seed): each statistic's mean (the estimate) and relative spread
    (its sampling noise at n_samples), and per tap the population sigmas from the linear maps."""
    s0 = np.asarray(steps_nom_ps, dtype=float)
    cov = np.asarray(cov_ps2, dtype=float)
    if s0.shape != (N_STEPS,) or cov.shape != (N_STEPS, N_STEPS):
        raise PelgromError(f"nominal steps {s0.shape} / covariance {cov.shape}: expected {N_STEPS} steps")
    w, v = np.linalg.eigh(cov)
    a = v * np.sqrt(np.clip(w, 0, None))
    rng = np.random.default_rng(seed)
    st = s0 + rng.standard_normal((replicas, n_samples, N_STEPS)) @ a.T
    reps = statistics(st)
    dmap, imap = endpoint_maps(s0)
    out = {"n_samples": n_samples, "replicas": replicas, "seed": seed,
           "dnl_sigma_per_tap_lsb": np.sqrt(np.diag(dmap @ cov @ dmap.T)).tolist(),
           "inl_sigma_per_tap_lsb": np.sqrt(np.clip(np.diag(imap @ cov @ imap.T), 0, None)).tolist(),
           "step_sigma_per_tap_ps": np.sqrt(np.diag(cov)).tolist()}
    for k in STATISTICS:
        out[k] = float(reps[k].mean())
        out[k + "_spread"] = float(reps[k].std(ddof=1) / reps[k].mean())
    return out


def estimate(devices: list[Device], resp: dict, avt: dict, steps_nom_ps, n_samples: int = 30) -> dict:
    """The Pelgrom estimate of the bench's statistics at one corner (see the module's docstring);
    also sigma of one element's own step (m = 0, every device) in ps."""
    cov = step_covariance(devices, resp, avt) * 1e24
    out = expected(steps_nom_ps, cov, n_samples)
    own = [resp[d.key][OFFSETS.index(0)] * d.sigma_vt(avt) for d in devices if d.cell == ELEMENT]
    out["element_sigma_ps"] = float(np.sqrt(np.sum(np.square(own))) * 1e12)
    out["contributions_ps2"] = {d.key: float(np.sum(np.square(np.array(resp[d.key]) * d.sigma_vt(avt))) * 1e24)
                                for d in devices}
    return out


# ---------------------------------------------------------------------------
# the cross-check
# ---------------------------------------------------------------------------
# Tolerance of each statistic (relative, both ways): K_SPREAD x its sampling spread at 30
# samples, from the replicas (3.6 % for the DNL and step sigmas, 8.4-8.8 % for the largest
# per-tap INL sigma, 6.7-6.9 % for its rms over the taps), plus OMITTED: the kit also draws each
# device's mobility (factuo: 0.5 % / sqrt(W L) nMOS, 0.33 % pMOS) and its W and L (4 nm, 2 nm,
# not area scaled), which a threshold-only estimate does not carry. Measured by the Monte Carlo
# with those three at 0 (python -m egret_taps.benches.line_dnl_inl --mismatch-study, commit
# 9a23920, same 30 seeds): full / threshold-only sigma of the steps 1.156 / 1.201 / 1.191 and of
# the DNL 1.155 / 1.198 / 1.185 at typical / slow-cold / fast-hot (the INL's largest tap 1.22 /
# 1.06 / 1.23, within its own 9 % sampling spread of the same), so the estimate sits up to
# 1 - 1/1.201 = 17 % low; the estimate against the threshold-only Monte Carlo: steps 1.025 /
# 1.043 / 1.002 (its linearisation and the line's translation). Added linearly: the loosest
# check (the INL's largest tap) allows 42-43 %, which still fails a factor of 2 either way.
K_SPREAD = 3.0
OMITTED = 0.17
LABEL = {"dnl_sigma_lsb": "sigma of all DNL (16 taps x samples)",
         "inl_sigma_max_lsb": "largest per-tap INL sigma (end-point)",
         "inl_sigma_rms_lsb": "rms over taps of the per-tap INL sigma",
         "step_sigma_ps": "sigma of all tap-to-tap steps"}
UNIT = {"dnl_sigma_lsb": "LSB", "inl_sigma_max_lsb": "LSB", "inl_sigma_rms_lsb": "LSB", "step_sigma_ps": "ps"}
FIRST = "Monte Carlo, 30 fixed seeds (line_dnl_inl)"
SECOND = "Pelgrom: kit A_VT/sqrt(WL) x simulated d(step)/dVth, linear"


def checks(corner: str, mc: dict, est: dict, stage: str = "schematic") -> list:
    """The Monte Carlo's sigmas (`mc`: statistics() of the bench's samples, or its reported
    values) against the Pelgrom estimate `est` (estimate())."""
    out = []
    for k in STATISTICS:
        tol = OMITTED + K_SPREAD * est[k + "_spread"]
        out.append(X.Check(f"{'inl' if 'inl' in k else 'dnl'}_mc:{k}", corner, stage, float(mc[k]), est[k], FIRST, SECOND,
                           rel_tol=tol, unit=UNIT[k], part=f"{LABEL[k]}, rising edges",
                           why=f"{K_SPREAD:g} x the statistic's spread at {est['n_samples']} samples "
                               f"({100 * est[k + '_spread']:.1f} %) + {100 * OMITTED:.0f} % for the mobility, W and L "
                               f"mismatch the threshold-only estimate leaves out"))
    return out
