"""Shared pieces of the delay element's benches (not a bench itself: no `figures`).

Every bench deck is an xschem testbench netlist (xschem/egret_element_tb_*.sch, netlisted
headlessly) with the corner's .lib lines, `.temp`, the bench parameters and a `.control`
section that the bench module writes. Size overrides (sizing studies) replace the element's
subcircuit in the netlist, see egret_taps.xschem.element_subckt; an `edit` (a test's patch)
is applied to a copy of the bench netlist.
"""
from __future__ import annotations

import json
from pathlib import Path
from typing import Callable

import numpy as np

from .. import pdk, spec, spice, xschem

CLOAD = spec.load_extra()  # F on every element output beside the next element (the specification: + 5 fF)
TB_CHAIN = "egret_element_tb_chain"      # pulse -> 2 driver elements -> DUT -> load element
TB_NOISE = "egret_element_tb_noise"      # DUT input held by an ideal source (static case)
TB_LINE16 = "egret_element_tb_line16"    # 16-element line + single element, static input
OUT_DIR = pdk.BUILD / "element"
# bench parameters every deck defines unless the bench sets them: the jitter injection's
# high-pass (CHP, RHP in the chain and noise benches; idle while VTRN is 0 V)
DEFAULT_PARAMS = {"chp": 1e-12, "rhp": 1e3}


def deck(tb: str, corner: pdk.Corner, params: dict, control: str, name: str,
         expect=(), overrides: dict | None = None, timeout: float = 1800.0,
         edit: Callable[[str], str] | None = None) -> spice.Deck:
    """One ngspice deck: the testbench netlist at `corner` with `params` and `control`;
    `edit(text) -> text`, if given, is applied to (a copy of) the bench netlist."""
    body = xschem.bench_netlist(tb, overrides)
    if edit is not None:
        body = edit(body)
    par = "\n".join(f".param {k}={v:.6g}" for k, v in {**DEFAULT_PARAMS, **params}.items())
    text = (f"* egret-taps element bench {name}: {tb} at {corner.name}\n"
            + corner.lib_lines()
            + f".temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n{par}\n"
            + body
            + ".control\n" + control.strip() + "\n.endc\n.end\n")
    return spice.Deck(name, text, expect=list(expect), timeout=timeout)


def vctrl_points(corner: pdk.Corner, n: int) -> np.ndarray:
    """n points over the element's control range (spec: default_conditions.control_range,
    0 V fastest to VDD slowest), both ends included."""
    lo, hi = spec.control_range(corner.vdd)
    return np.linspace(lo, hi, n)


def tag(overrides: dict | None) -> str:
    """A run-group suffix naming the overrides: {'MCTL': {'w': 0.15}} -> '_MCTL_w0p15'."""
    if not overrides:
        return ""
    return "".join(f"_{d}_" + "_".join(f"{k}{v:g}".replace(".", "p") for k, v in p.items())
                   for d, p in sorted(overrides.items()))


def write_json(name: str, data) -> Path:
    OUT_DIR.mkdir(parents=True, exist_ok=True)
    path = OUT_DIR / f"{name}.json"
    path.write_text(json.dumps(data, indent=1, sort_keys=True))
    return path
