"""Everything that knows IHP SG13G2: kit paths, corner sections, PVT sets, layers.

The kit is found through $PDK_ROOT (never a machine path in the repository). The
machine's $PDK names another kit, so everything here uses PDK_NAME explicitly and
every ngspice run gets PDK=ihp-sg13g2 in its environment.
"""
from __future__ import annotations

import functools
import os
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

PDK_NAME = "ihp-sg13g2"

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"


class KitMissing(RuntimeError):
    """The kit (or a file the project needs from it) is not where $PDK_ROOT says."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitMissing("PDK_ROOT is not set; the Makefile sets it to where the kit is found")
    return Path(root)


def kit() -> Path:
    path = pdk_root() / PDK_NAME
    if not path.is_dir():
        raise KitMissing(f"{PDK_NAME} not found under PDK_ROOT={pdk_root()}")
    return path


def kit_file(*parts: str) -> Path:
    path = kit().joinpath(*parts)
    if not path.exists():
        raise KitMissing(f"kit file missing: {path}")
    return path


def spiceinit() -> Path:
    return kit_file("libs.tech", "ngspice", ".spiceinit")


def models_dir() -> Path:
    return kit_file("libs.tech", "ngspice", "models")


def xschemrc() -> Path:
    return kit_file("libs.tech", "xschem", "xschemrc")


def klayout_tech() -> Path:
    return kit_file("libs.tech", "klayout", "tech")


def sim_env() -> dict:
    """Environment for any kit tool: PDK names this kit whatever the machine says."""
    env = dict(os.environ)
    env["PDK"] = PDK_NAME
    env["PDK_ROOT"] = str(pdk_root())
    return env


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
# Resistor and capacitor corners follow the MOS corner: the slow MOS corner gets the
# worst-case-speed R and C (high R, high C), the fast one the best case.
_RES_OF = {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs", "sf": "res_typ", "fs": "res_typ"}
_CAP_OF = {"tt": "cap_typ", "ss": "cap_wcs", "ff": "cap_bcs", "sf": "cap_typ", "fs": "cap_typ"}


@dataclass(frozen=True)
class Corner:
    """One PVT point. `name` is what reports print."""

    process: str = "tt"
    vdd: float = 1.2
    temp: float = 27.0
    name: str = ""

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise ValueError(f"unknown process corner {self.process!r}; one of {PROCESSES}")
        if not self.name:
            object.__setattr__(self, "name", f"{self.process}_{self.vdd:.2f}V_{self.temp:g}C")

    def lib_lines(self, mismatch: bool = False, stat: bool = False) -> str:
        """`.lib` lines loading this corner's sections of cornerMOSlv, cornerRES, cornerCAP."""
        return lib_lines(self.process, mismatch=mismatch, stat=stat)


def lib_lines(process: str, mismatch: bool = False, stat: bool = False) -> str:
    if mismatch and stat:
        raise ValueError("mismatch and stat are exclusive sections")
    mos = f"mos_{process}"
    res, cap = _RES_OF[process], _CAP_OF[process]
    if mismatch:
        mos += "_mismatch"
        res += "_mismatch"
        cap += "_mismatch"
    if stat:
        if process != "tt":
            raise ValueError("the kit has _stat sections for tt only")
        mos += "_stat"
        res += "_stat"
        cap += "_stat"
    check_sections()
    return (f".lib cornerMOSlv.lib {mos}\n"
            f".lib cornerRES.lib {res}\n"
            f".lib cornerCAP.lib {cap}\n")


@functools.lru_cache(maxsize=None)
def corner_sections(libname: str) -> frozenset:
    """Section names defined in a kit corner file (parsed, so a renamed section fails loudly)."""
    text = (models_dir() / libname).read_text(errors="replace")
    return frozenset(m.group(1).lower() for m in re.finditer(r"^\s*\.lib\s+(\S+)\s*$", text, re.M | re.I))


def check_sections():
    for lib, names in (("cornerMOSlv.lib", [f"mos_{p}" for p in PROCESSES]),
                       ("cornerRES.lib", set(_RES_OF.values())),
                       ("cornerCAP.lib", set(_CAP_OF.values()))):
        missing = set(names) - corner_sections(lib)
        if missing:
            raise KitMissing(f"{lib} lacks sections {sorted(missing)}")


TYPICAL = Corner("tt", 1.2, 27.0, "typical")
SLOW_COLD = Corner("ss", 1.08, -40.0, "slow_cold")
FAST_HOT = Corner("ff", 1.32, 85.0, "fast_hot")
# leakage rows of the table are defined at these two points
TT_27 = TYPICAL
FF_85 = Corner("ff", 1.2, 85.0, "ff_85C")

PVT_SETS: dict[str, tuple[Corner, ...]] = {
    "typical": (TYPICAL,),
    "short": (TYPICAL, SLOW_COLD, FAST_HOT),
    "signoff": tuple(Corner(p, v, t) for p in PROCESSES for v in (1.08, 1.2, 1.32) for t in (-40.0, 27.0, 85.0)),
}


def pvt_set(name: str) -> tuple[Corner, ...]:
    try:
        return PVT_SETS[name]
    except KeyError:
        raise ValueError(f"unknown PVT set {name!r}; one of {sorted(PVT_SETS)}") from None


# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
CMIM = "cap_cmim"
RPPD = "rppd"
L_MIN = 0.13  # um, lv devices
W_MIN = 0.15  # um, read from the model's wmin below when asked


@functools.lru_cache(maxsize=None)
def model_wmin(device: str = NMOS) -> float:
    text = kit_file("libs.tech", "ngspice", "models", "sg13g2_moslv_mod.lib").read_text()
    m = re.search(rf"\.subckt\s+{device}\b.*?wmin=([0-9.eE+-]+)", text, re.S)
    if not m:
        raise KitMissing(f"wmin of {device} not found in sg13g2_moslv_mod.lib")
    return float(m.group(1)) * 1e6


def model_fold_lengths(device: str = PMOS) -> tuple[float, float]:
    """(z1, z2) in um of a MOS subcircuit: the outer and inner source/drain lengths the
    model's pre-layout areas take for a folded (ng > 1) device."""
    text = kit_file("libs.tech", "ngspice", "models", "sg13g2_moslv_mod.lib").read_text()
    m = re.search(rf"\.subckt\s+{device}\b.*?z1=([0-9.eE+-]+)\s+z2=([0-9.eE+-]+)", text, re.S)
    if not m:
        raise KitMissing(f"z1/z2 of {device} not found in sg13g2_moslv_mod.lib")
    return float(m.group(1)) * 1e6, float(m.group(2)) * 1e6


# ---------------------------------------------------------------------------
# Layers (parsed from the kit's DRC layer definitions; never retyped)
# ---------------------------------------------------------------------------
@functools.lru_cache(maxsize=None)
def layers() -> dict[str, tuple[int, int]]:
    """Map of the DRC deck's layer names (e.g. 'activ_drw', 'gatpoly_drw', 'metal1_pin',
    'metal1_text') to (layer, datatype), parsed from rule_decks/layers_def.drc (polygon
    layers from its get_polygons() lines, text layers from its labels() lines)."""
    text = kit_file("libs.tech", "klayout", "tech", "drc", "rule_decks", "layers_def.drc").read_text()
    found = {m.group(1): (int(m.group(3)), int(m.group(4)))
             for m in re.finditer(r"^\s*(\w+)\s*=\s*(get_polygons|labels)\(\s*(\d+)\s*,\s*(\d+)\s*\)", text, re.M)}
    if len(found) < 20:
        raise KitMissing("layers_def.drc parsed to fewer than 20 layers; format changed?")
    return found


def layer(name: str) -> tuple[int, int]:
    try:
        return layers()[name]
    except KeyError:
        raise KeyError(f"layer {name!r} not in the kit's layers_def.drc") from None


def copy_spiceinit(folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    dst = folder / ".spiceinit"
    shutil.copyfile(spiceinit(), dst)
    return dst
