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


def how_to_set() -> str:
    return (f"set PDK_ROOT to the folder that holds {PDK_NAME}/ (make tile PDK_ROOT=<folder>, "
            f"or export PDK_ROOT=<folder>)")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitMissing(f"kit {PDK_NAME} not found: PDK_ROOT is not set (the Makefile looks in its usual "
                         f"install places); {how_to_set()}")
    return Path(root)


def kit() -> Path:
    """The kit's folder; one line naming the path tried and how to set it where it is missing."""
    path = pdk_root() / PDK_NAME
    if not path.is_dir():
        raise KitMissing(f"kit {PDK_NAME} not found under PDK_ROOT={pdk_root()}: tried {path}; {how_to_set()}")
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
# Corners: the conditions, section pairs and PVT sets live in spec/egret_taps.yaml
# ---------------------------------------------------------------------------
SPEC_FILE = REPO / "spec" / "egret_taps.yaml"


@functools.lru_cache(maxsize=None)
def spec_data() -> dict:
    """The spec file as data (this layer reads only its conditions, sections and corners;
    egret_taps.spec reads the rows)."""
    import yaml
    if not SPEC_FILE.exists():
        raise FileNotFoundError(f"specification missing: {SPEC_FILE}")
    return yaml.safe_load(SPEC_FILE.read_text())


def _conditions() -> dict:
    return spec_data()["default_conditions"]


PROCESSES: tuple[str, ...] = tuple(_conditions()["corner"]["enumerate"])


def sections(process: str) -> dict[str, str]:
    """{'mos': 'mos_tt', 'res': 'res_typ', 'cap': 'cap_typ'}: the cornerMOSlv / cornerRES /
    cornerCAP sections the spec pairs with a process corner."""
    table = spec_data()["corner_sections"]
    if process not in table:
        raise ValueError(f"unknown process corner {process!r}; one of {sorted(table)}")
    return dict(table[process])


@dataclass(frozen=True)
class Corner:
    """One PVT point. `name` is what reports print; `id` names the point itself."""

    process: str = "tt"
    vdd: float = 1.2
    temp: float = 27.0
    name: str = ""

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise ValueError(f"unknown process corner {self.process!r}; one of {PROCESSES}")
        if not self.name:
            object.__setattr__(self, "name", self.id)

    @property
    def id(self) -> str:
        return corner_id(self.process, self.vdd, self.temp)

    def lib_lines(self, mismatch: bool = False, stat: bool = False) -> str:
        """`.lib` lines loading this corner's sections of cornerMOSlv, cornerRES, cornerCAP."""
        return lib_lines(self.process, mismatch=mismatch, stat=stat)


def corner_id(process: str, vdd: float, temp: float) -> str:
    return f"{process}_{vdd:.2f}V_{temp:g}C"


def lib_lines(process: str, mismatch: bool = False, stat: bool = False) -> str:
    if mismatch and stat:
        raise ValueError("mismatch and stat are exclusive sections")
    sec = sections(process)
    mos, res, cap = sec["mos"], sec["res"], sec["cap"]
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
    table = spec_data()["corner_sections"]
    for lib, kind in (("cornerMOSlv.lib", "mos"), ("cornerRES.lib", "res"), ("cornerCAP.lib", "cap")):
        missing = {s[kind] for s in table.values()} - corner_sections(lib)
        if missing:
            raise KitMissing(f"{lib} lacks sections {sorted(missing)}")


def _level(quantity: str, v) -> float:
    """A supply or temperature given as 'minimum' / 'typical' / 'maximum' of the conditions."""
    cond = _conditions()[quantity]
    return float(cond[v]) if isinstance(v, str) else float(v)


def _named_corners() -> dict[str, Corner]:
    return {name: Corner(c["process"], _level("vdd", c["vdd"]), _level("temperature", c["temperature"]), name)
            for name, c in spec_data()["corners"].items()}


NAMED_CORNERS: dict[str, Corner] = _named_corners()
TYPICAL = NAMED_CORNERS["typical"]
SLOW_COLD = NAMED_CORNERS["slow_cold"]
FAST_HOT = NAMED_CORNERS["fast_hot"]
# the leakage row at 27 C typical is the typical corner; ff 1.2 V 85 C is a device-
# characterisation point (egret_taps.analysis.devices), not a spec corner
TT_27 = TYPICAL
FF_85 = Corner("ff", 1.2, 85.0, "ff_85C")
LAYOUT = "layout"      # the corner name of layout rows (measured on the drawn cell, no PVT)


def _pvt_set(spec_entry) -> tuple[Corner, ...]:
    if isinstance(spec_entry, list):
        return tuple(NAMED_CORNERS[n] for n in spec_entry)
    procs = PROCESSES if spec_entry["process"] == "all" else tuple(spec_entry["process"])
    out = []
    for p in procs:
        for v in spec_entry["vdd"]:
            for t in spec_entry["temperature"]:
                c = Corner(p, _level("vdd", v), _level("temperature", t))
                # a point that is also a named corner carries its name
                named = [n for n in NAMED_CORNERS.values() if n.id == c.id]
                out.append(named[0] if named else c)
    return tuple(out)


PVT_SETS: dict[str, tuple[Corner, ...]] = {name: _pvt_set(e) for name, e in spec_data()["pvt_sets"].items()
                                           if e != [LAYOUT]}


def pvt_set(name: str) -> tuple[Corner, ...]:
    try:
        return PVT_SETS[name]
    except KeyError:
        raise ValueError(f"unknown PVT set {name!r}; one of {sorted(PVT_SETS)}") from None


def corner_by_name(name: str) -> Corner:
    """The Corner a report's corner name stands for: a named corner or a PVT id
    ('ss_1.08V_-40C'); anything else is an error naming it."""
    if name in NAMED_CORNERS:
        return NAMED_CORNERS[name]
    m = re.fullmatch(r"([a-z]{2})_([0-9.]+)V_(-?[0-9.]+)C", name)
    if not m:
        raise ValueError(f"unknown corner {name!r}: a named corner {sorted(NAMED_CORNERS)} or an id like tt_1.20V_27C")
    return Corner(m.group(1), float(m.group(2)), float(m.group(3)))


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


def _lvs_deck_lines(path: Path) -> list[str]:
    """The kit LVS deck's lines with its `# %include` files expanded in place (the order
    in which the deck runs them)."""
    out = []
    for ln in path.read_text().splitlines():
        m = re.match(r"\s*#\s*%include\s+(\S+)", ln)
        if m:
            inc = path.parent / m.group(1)
            if not inc.exists():
                raise KitMissing(f"kit LVS deck file missing: {inc} (included by {path})")
            out += _lvs_deck_lines(inc)
        else:
            out.append(ln)
    return out


_CONNECT = re.compile(r"^\s*connect\(\s*(\w+)\s*,\s*(\w+)\s*\)")


@functools.lru_cache(maxsize=None)
def lvs_connections() -> tuple[tuple[str, str], ...]:
    """Every `connect(a, b)` of the kit LVS deck (sg13g2.lvs with its includes), in the
    order the deck runs them."""
    deck = klayout_tech() / "lvs" / "sg13g2.lvs"
    if not deck.exists():
        raise KitMissing(f"kit LVS deck missing: {deck}")
    out = tuple((m.group(1), m.group(2)) for ln in _lvs_deck_lines(deck) if (m := _CONNECT.match(ln)))
    if len(out) < 20:
        raise KitMissing(f"{deck}: fewer than 20 connect() statements parsed; format changed?")
    return out


@functools.lru_cache(maxsize=None)
def lvs_general_connections() -> tuple[tuple[str, str], ...]:
    """The deck's inter-layer connectivity (rule_decks/general_connections.lvs): the chain
    diffusion / poly - cont - metal1 - via1 - ... - topmetal2 and the label layers."""
    f = klayout_tech() / "lvs" / "rule_decks" / "general_connections.lvs"
    if not f.exists():
        raise KitMissing(f"kit LVS deck file missing: {f}")
    out = tuple((m.group(1), m.group(2)) for ln in f.read_text().splitlines() if (m := _CONNECT.match(ln)))
    if len(out) < 20:
        raise KitMissing(f"{f}: fewer than 20 connect() statements parsed; format changed?")
    return out


@functools.lru_cache(maxsize=None)
def lvs_layer_sources() -> dict[str, tuple[int, int]]:
    """The LVS deck's drawn input layers: name -> (layer, datatype), from the
    get_polygons() / labels() lines of rule_decks/layers_definitions.lvs."""
    f = klayout_tech() / "lvs" / "rule_decks" / "layers_definitions.lvs"
    if not f.exists():
        raise KitMissing(f"kit LVS deck file missing: {f}")
    found = {m.group(1): (int(m.group(3)), int(m.group(4)))
             for m in re.finditer(r"^\s*(\w+)\s*=\s*(get_polygons|labels)\(\s*(\d+)\s*,\s*(\d+)\s*\)",
                                  f.read_text(), re.M)}
    if len(found) < 20:
        raise KitMissing(f"{f} parsed to fewer than 20 layers; format changed?")
    return found


def copy_spiceinit(folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    dst = folder / ".spiceinit"
    shutil.copyfile(spiceinit(), dst)
    return dst
