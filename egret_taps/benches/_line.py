"""Shared pieces of the line / tap-multiplexer benches (not a bench itself: no `figures`).

Every deck is an xschem testbench netlist (xschem/egret_line_tb_*.sch, netlisted headlessly by
egret_taps.xschem) with the corner's .lib lines, `.temp`, the bench parameters, node sets for the
operating point and a `.control` section written by the bench module:

  egret_line_tb_taps    ideal pulse -> egret_line16; every tap loaded by its next element, one
                        egret_tapmux input (code held static by ideal sources) and CWIRE
  egret_line_tb_glitch  the same line and multiplexer with the control-bit driver egret_tapdrv
                        clocked by the multiplexer's clksw, the binary code from ideal PWL sources

Tap load as in the tile: next element + one NAND2 input of the multiplexer + CWIRE = 2 fF wiring
allowance (a bench capacitor until extraction replaces it).
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import numpy as np

from .. import line, pdk, spec, spice, xschem

TB_TAPS = "egret_line_tb_taps"
TB_GLITCH = "egret_line_tb_glitch"
CWIRE = 2e-15            # F, wiring allowance on every tap
COUT = 5e-15             # F, load on the multiplexer output
NTAPS = line.NTAPS
T_TOTAL = 2.0e-9         # the DLL locks t(tap16) - t(tap0) to 2.0 ns
N_ELEM = NTAPS - 1       # 16 elements between tap0 and tap16
ELEMENTS = ["xd0"] + [f"xe{k}" for k in range(1, NTAPS)] + ["xd17"]
OUT_DIR = pdk.BUILD / "line"


def nodesets(vin_high: bool, vdd: float) -> str:
    """Operating-point hints: every element's internal inverter and its output at the logic level the
    static input implies (without them the PSP operating point of line + multiplexer from an all-zero
    start can fail to converge at low input)."""
    hi, lo = (vdd, 0.0) if not vin_high else (0.0, vdd)
    parts = [f"v(xline.{e}.inb)={hi:g}" for e in ELEMENTS]
    parts += [f"v(tap{k})={lo:g}" for k in range(NTAPS)]
    return ".nodeset " + " ".join(parts) + "\n"


def replace_block(netlist: str, cell: str, new_text: str) -> str:
    """Replace `.subckt cell ... .ends` in a netlist by new_text (which may carry child subckts
    already present: those are dropped)."""
    blocks = line.blocks(new_text)
    new_top = blocks[cell.lower()]
    pat = re.compile(rf"^\.subckt\s+{cell}\b.*?^\.ends\b[^\n]*\n?", re.S | re.M | re.I)
    if not pat.search(netlist):
        raise xschem.XschemError(f"no .subckt {cell} in the bench netlist")
    return pat.sub(lambda m: new_top, netlist, count=1)


def deck(tb: str, corner: pdk.Corner, params: dict, control: str, name: str, expect=(),
         mismatch: bool = False, vin_high: bool = False, body: str | None = None,
         timeout: float = 3600.0) -> spice.Deck:
    body = body if body is not None else xschem.bench_netlist(tb)
    par = "\n".join(f".param {k}={v:.6g}" for k, v in params.items())
    text = (f"* egret-taps line bench {name}: {tb} at {corner.name}{' (mismatch)' if mismatch else ''}\n"
            + corner.lib_lines(mismatch=mismatch)
            + f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n{par}\n"
            + nodesets(vin_high, corner.vdd)
            + body
            + ".control\n" + control.strip() + "\n.endc\n.end\n")
    return spice.Deck(name, text, expect=list(expect), timeout=timeout)


def lock_loop(corner: pdk.Corner, t0: float, t_stop: float, nmax: int = 14, tol: float = 0.3e-12,
              tstep: str = "5p") -> str:
    """ngspice control text: regula falsi (Illinois) on Vctrl over the control range (spec) until
    t(tap16) - t(tap0) = 2.0 ns within `tol`. A run whose tap16 edge is not reached by t_stop
    counts as too slow. Leaves the last transient in memory and the vector `vlock`."""
    half = corner.vdd / 2
    v_lo, v_hi = spec.control_range(corner.vdd)
    return f"""
let vlo = {v_lo:g}
let vhi = {v_hi:g}
let flo = -1e-9
let fhi = 1e-9
let side = 0
let v = {0.5 * corner.vdd:g}
let k = 0
let ferr = 1
while k < {nmax}
  alter vctl dc = $&v
  tran {tstep} {t_stop:.4g}
  let lt0 = -1
  let lt16 = -1
  meas tran lt0 when v(tap0)={half:g} rise=1
  meas tran lt16 when v(tap16)={half:g} rise=1
  if lt16 < 0
    let ferr = {t_stop - t0 - T_TOTAL:.4g}
  else
    let ferr = lt16 - lt0 - {T_TOTAL:g}
  end
  echo RESULT iter$&k $&v ferr$&k $&ferr
  if abs(ferr) < {tol:g}
    break
  end
  if ferr < 0
    let vlo = v
    let flo = ferr
    if side = -1
      let fhi = fhi / 2
    end
    let side = -1
  else
    let vhi = v
    let fhi = ferr
    if side = 1
      let flo = flo / 2
    end
    let side = 1
  end
  let v = vlo - flo * (vhi - vlo) / (fhi - flo)
  let k = k + 1
end
let vlock = v
echo RESULT vlock $&vlock lock_err $&ferr lock_iter $&k
"""


def tap_meas(corner: pdk.Corner, prefix: str = "", falling: bool = True) -> tuple[str, list[str]]:
    """meas lines for the 50 % crossing of every tap (rise, and fall if asked)."""
    half = corner.vdd / 2
    lines, names = [], []
    for k in range(NTAPS):
        lines.append(f"meas tran {prefix}r{k} when v(tap{k})={half:g} rise=1")
        names.append(f"{prefix}r{k}")
        if falling:
            lines.append(f"meas tran {prefix}f{k} when v(tap{k})={half:g} fall=1")
            names.append(f"{prefix}f{k}")
    return "\n".join(lines), names


def dnl_inl(t: np.ndarray) -> tuple[np.ndarray, np.ndarray, float]:
    """End-point DNL/INL of one line from its 17 tap times (the DLL locks the total):
    LSB' = (t16 - t0)/16, DNL_k = (t_k - t_(k-1))/LSB' - 1, INL_k = sum DNL = (t_k - t0)/LSB' - k."""
    t = np.asarray(t, dtype=float)
    lsb = (t[-1] - t[0]) / (len(t) - 1)
    dnl = np.diff(t) / lsb - 1.0
    inl = (t[1:] - t[0]) / lsb - np.arange(1, len(t))
    return dnl, inl, float(lsb)


def write_json(name: str, data, folder: Path = OUT_DIR) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.json"
    path.write_text(json.dumps(data, indent=1, sort_keys=True, default=float))
    return path


def is_typical(c: pdk.Corner) -> bool:
    return (c.process, c.vdd, c.temp) == (pdk.TYPICAL.process, pdk.TYPICAL.vdd, pdk.TYPICAL.temp)
