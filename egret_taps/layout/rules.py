"""SG13G2 design rules as data, read from the kit (never retyped).

Sources, in the order they are consulted by :func:`rule`:

1. ``libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json`` (key ``drc_rules``):
   the JSON that the kit's ``run_drc.py`` itself loads first (``generate_klayout_switches``),
   so the values drawn here are the values the DRC checks. Rule ``Cnt.f`` is key ``Cnt_f``;
   the MIM rules are spelled ``Mim_*`` there.
2. ``libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json``: run_drc.py's fallback
   (same keys; holds a few extra ones such as ``Cnt_c_digibnd``).
3. ``libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc``: rules that exist only as
   text there, as ``output("Act.d", "Min. Activ area (µm²) = 0.122")``; parsed by rule
   name (:func:`deck_rule`). The test suite checks that both sources agree where both have
   a rule.

The database unit (0.001 µm) is read from ``libs.tech/klayout/tech/sg13g2.lyt`` and the
manufacturing grid (0.005 µm) from the JSON key ``grid``.

Layer numbers come from :func:`egret_taps.pdk.layer` (``drc/rule_decks/layers_def.drc``).
Text (label) layers such as ``metal1_text`` (8/25) are declared there as ``labels(8, 25)``,
which ``pdk.layers()`` does not parse yet; :func:`layer` falls back to parsing those lines
from the same file.

:data:`R` is the ready-to-use :class:`Rules` object (µm): ``R.cnt_f``, ``R["Cnt.f"]``, ...
Every attribute named after a rule carries that rule's value; the few derived values
(e.g. ``cont_pitch``) are documented where they are defined.
"""
from __future__ import annotations

import functools
import json
import re
from dataclasses import dataclass, fields
from pathlib import Path

from egret_taps import pdk


# ---------------------------------------------------------------------------
# Kit files
# ---------------------------------------------------------------------------
def _tech_json() -> Path:
    return pdk.kit_file("libs.tech", "klayout", "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json")


def _default_json() -> Path:
    return pdk.kit_file("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")


def _maximal_deck() -> Path:
    return pdk.kit_file("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_maximal.drc")


def _lyt() -> Path:
    return pdk.kit_file("libs.tech", "klayout", "tech", "sg13g2.lyt")


@functools.lru_cache(maxsize=None)
def json_rules() -> dict[str, float]:
    """All ``drc_rules`` entries: the tech JSON over the deck's default JSON (both kit files;
    a missing one is pdk.KitMissing naming it)."""
    merged: dict[str, float] = {}
    for path in (_default_json(), _tech_json()):
        data = json.loads(path.read_text())
        merged.update({k: v for k, v in data["drc_rules"].items() if isinstance(v, (int, float))})
    if len(merged) < 100:
        raise pdk.KitMissing("DRC rule JSON parsed to fewer than 100 rules; format changed?")
    return merged


_OUTPUT_RE = re.compile(r'output\(\s*"([^"]+)"\s*,\s*"[^"]*?=\s*([0-9.]+)\s*"\s*\)')


@functools.lru_cache(maxsize=None)
def deck_rules() -> dict[str, float]:
    """Rules that carry their value in the message text of sg13g2_maximal.drc."""
    text = _maximal_deck().read_text(errors="replace")
    return {m.group(1): float(m.group(2)) for m in _OUTPUT_RE.finditer(text)}


def deck_rule(name: str) -> float:
    try:
        return deck_rules()[name]
    except KeyError:
        raise KeyError(f"rule {name!r} has no value in sg13g2_maximal.drc") from None


def _json_key(name: str) -> list[str]:
    """'Cnt.f' -> ['Cnt_f', ...]; the MIM rules are 'Mim_*' in the JSON."""
    key = name.replace(".", "_")
    keys = [key]
    if key.startswith("MIM_"):
        keys.append("Mim_" + key[4:])
    return keys


def rule(name: str) -> float:
    """Value (µm, µm² for area rules) of a rule named as in the kit's reports, e.g. 'Cnt.f'."""
    js = json_rules()
    for key in _json_key(name):
        if key in js:
            return float(js[key])
    return deck_rule(name)


@functools.lru_cache(maxsize=None)
def dbu() -> float:
    m = re.search(r"<dbu>\s*([0-9.]+)\s*</dbu>", _lyt().read_text())
    if not m:
        raise pdk.KitMissing("no <dbu> in sg13g2.lyt")
    return float(m.group(1))


def grid() -> float:
    return float(json_rules()["grid"])


# ---------------------------------------------------------------------------
# Layers
# ---------------------------------------------------------------------------
@functools.lru_cache(maxsize=None)
def _label_layers() -> dict[str, tuple[int, int]]:
    text = pdk.kit_file("libs.tech", "klayout", "tech", "drc", "rule_decks", "layers_def.drc").read_text()
    return {m.group(1): (int(m.group(2)), int(m.group(3)))
            for m in re.finditer(r"^\s*(\w+)\s*=\s*labels\(\s*(\d+)\s*,\s*(\d+)\s*\)", text, re.M)}


def layer(name: str) -> tuple[int, int]:
    """(layer, datatype) of a kit layer name: pdk.layer() first, then the deck's labels() lines."""
    try:
        return pdk.layer(name)
    except KeyError:
        labels = _label_layers()
        if name in labels:
            return labels[name]
        raise


# ---------------------------------------------------------------------------
# The values the primitives use
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Rules:
    """Design rules in µm (areas in µm²). Field ``act_a`` is rule ``Act.a`` and so on."""

    grid: float
    # Activ
    act_a: float   # min width
    act_b: float   # min space
    act_c: float   # min S/D extension beyond gate
    act_d: float   # min area
    # GatPoly
    gat_a: float   # min width (= min L)
    gat_b: float   # min space
    gat_c: float   # end cap over Activ
    gat_d: float   # space to Activ
    gat_e: float   # min area
    # pSD
    psd_a: float   # width
    psd_b: float   # space
    psd_c: float   # enclosure of P+Activ in NWell
    psd_c1: float  # enclosure of P+Activ in PWell (ptap)
    psd_d: float   # space to N+Activ in PWell
    psd_d1: float  # space to N+Activ in NWell
    psd_i: float   # enclosure of PFET gate
    psd_j: float   # space to NFET gate
    psd_k: float   # min area
    psd_l: float   # min enclosed area
    psd_n: float   # enclosure of p-type poly resistor
    # Cont
    cnt_a: float   # size
    cnt_b: float   # space
    cnt_b1: float  # space in arrays > cnt_b1_nr x cnt_b1_nr
    cnt_c: float   # Activ enclosure
    cnt_d: float   # GatPoly enclosure
    cnt_e: float   # Cont on GatPoly to Activ
    cnt_f: float   # Cont on Activ to GatPoly
    cnt_g1: float  # pSD space to Cont on nSD-Activ
    cnt_g2: float  # pSD overlap of Cont on pSD-Activ
    # Metal1..Metal5 (Mn = Metal2..Metal5)
    m1_a: float
    m1_b: float
    m1_c: float
    m1_c1: float
    m1_d: float
    mn_a: float
    mn_b: float
    mn_c: float
    mn_c1: float
    mn_d: float
    # Via1..Via4 (Vn = Via2..Via4)
    v1_a: float
    v1_b: float
    v1_b1: float
    v1_c: float
    v1_c1: float
    vn_a: float
    vn_b: float
    vn_b1: float
    vn_c: float
    vn_c1: float
    # NWell
    nw_a: float    # width
    nw_b: float    # space (same net)
    nw_b1: float   # PWell width between NWells of different nets
    nw_c: float    # enclosure of P+Activ
    nw_d: float    # space to N+Activ
    nw_e: float    # enclosure of N+Activ (ntap)
    nw_f: float    # space to P+Activ substrate tie
    # SalBlock / rppd
    sal_a: float
    sal_b: float
    sal_c: float   # extension over Activ or GatPoly
    sal_d: float
    sal_e: float   # space to Cont
    rppd_a: float  # min poly width
    rppd_b: float  # pSD enclosure of GatPoly
    rppd_c: float  # SalBlock space to Cont (min and max)
    rppd_e: float  # min SalBlock length
    # MIM / TopVia1 / TopMetal1
    mim_a: float   # min width
    mim_b: float
    mim_c: float   # Metal5 enclosure of MIM
    mim_d: float   # MIM enclosure of TopVia1 / Vmim
    mim_e: float   # TopMetal1 space to MIM
    mim_f: float   # min area
    tv1_a: float
    tv1_b: float
    tv1_c: float
    tv1_d: float   # TopMetal1 enclosure of TopVia1
    tm1_a: float
    tm1_b: float

    cnt_b1_nr: int = 4
    v1_b1_nr: int = 3

    def __getitem__(self, name: str) -> float:
        """R['Cnt.f'] = R.cnt_f."""
        return getattr(self, name.replace(".", "_").lower())

    # Derived values -------------------------------------------------------
    @property
    def cont_pitch(self) -> float:
        """Cont size + Cont space (Cnt.a + Cnt.b)."""
        return self.cnt_a + self.cnt_b

    @property
    def cont_land(self) -> float:
        """Smallest Activ/GatPoly square that holds one Cont (Cnt.a + 2 Cnt.c)."""
        return self.cnt_a + 2 * self.cnt_c


# fields whose rule is named differently in the kit (Mn.c1 exists only as M2.c1 ... M5.c1 text)
_RULE_NAME = {"mn_c1": "M2.c1"}


def _load() -> Rules:
    vals = {"grid": grid()}
    for f in fields(Rules):
        if f.name in vals or f.name.endswith("_nr"):
            continue
        head, _, tail = f.name.partition("_")
        head = {"act": "Act", "gat": "Gat", "psd": "pSD", "cnt": "Cnt", "nw": "NW", "sal": "Sal",
                "rppd": "Rppd", "mim": "MIM", "mn": "Mn", "vn": "Vn"}.get(head, head.upper())
        name = _RULE_NAME.get(f.name, f"{head}.{tail}")
        vals[f.name] = rule(name)
    vals["cnt_b1_nr"] = int(json_rules().get("Cnt_b1_nr", 4))
    vals["v1_b1_nr"] = int(json_rules().get("V1_b1_nr", 3))
    return Rules(**vals)


@functools.lru_cache(maxsize=None)
def rules() -> Rules:
    return _load()


class _Lazy:
    """Module attribute R that loads the rules on first use (import works without the kit)."""

    def __getattr__(self, name):
        return getattr(rules(), name)

    def __getitem__(self, name):
        return rules()[name]


R = _Lazy()
