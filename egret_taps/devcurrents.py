"""Second method of the leakage figures: a supply's current as the sum of the transistors'
terminal currents at the same operating point (issue 17).

The leakage benches read the static supply current on an ammeter (a 0 V source, e.g. VQLINE).
Here the same operating point is read a second way: every kit transistor is a PSP 103 OSDI
instance inside the kit's sg13_lv_nmos / sg13_lv_pmos subcircuit, named by ngspice
`n.<instance path>.nsg13_lv_nmos` (or `..._pmos`), and reports its four terminal currents as
operating-point values `ide`, `ige`, `ise`, `ibe` (drain, gate, source, bulk; they sum to zero
per device). The supply's current is the sum, over every device terminal wired to the supply
net, of the current into that terminal: the subthreshold drain/source currents of the devices
that are off, the gate tunnelling currents of the gates tied to the supply, and the
bulk-junction currents of the n-wells. Both methods count the same currents (KCL at the
supply net), so they agree to the printing precision; a wrong point, state, part or worst in
either shows as a difference.

Sign: the PSP model reports a PMOS's currents in the NMOS sense (measured on a probe deck: a
pmos with ide = +5.95e-10 A beside an nmos with ide = +5.95e-10 A on one floating node, KCL
holds only with the pmos negated; a pmos supply ammeter read 1.7874e-9 A where the pmos ise +
ibe summed to -1.78739e-9 A). `SIGN` holds that. `mult` (m) is inside the reported values
(same probe: m=2 nmos against m=3 pmos balanced).

Pure except `probe_lines`, which writes ngspice control text; nothing here runs a simulation.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

from . import crosscheck as X

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
SIGN = {"n": 1.0, "p": -1.0}              # reported -> current into the terminal
TERMINALS = ("d", "g", "s", "b")          # the kit subcircuit's pin order
OPVAR = {"d": "ide", "g": "ige", "s": "ise", "b": "ibe"}
# the breakdown by terminal kind: a drain or source on the supply carries the channel's
# (subthreshold) current, its junction and the gate current that leaves the channel through that
# terminal (MCTL's source feeds its gate's tunnelling current into the control pin); a gate on
# the supply its tunnelling current; a bulk on the supply the n-well's junctions
KIND = {"d": "drain_source", "s": "drain_source", "g": "gate", "b": "bulk"}


class NetlistError(ValueError):
    """A netlist the device sum cannot account for (an element that could carry DC current
    into a supply net without being a kit transistor, an unknown subcircuit)."""


@dataclass(frozen=True)
class Device:
    path: str                  # xline.xe1.xminv_p: the instance path, lower case, '.'-joined
    kind: str                  # "n" | "p"
    nets: tuple                # (d, g, s, b) as top-level net names (internal: path-prefixed)

    @property
    def osdi(self) -> str:
        """ngspice's name of the PSP instance inside the kit subcircuit."""
        return f"n.{self.path}.nsg13_lv_{self.kind}mos"

    def on(self, net: str) -> tuple:
        """The terminals of this device wired to `net`."""
        return tuple(t for t, n in zip(TERMINALS, self.nets) if n == net)


@dataclass
class Flat:
    devices: list = field(default_factory=list)
    # top-level element lines (sources, capacitors, ...): (name, nets)
    top: list = field(default_factory=list)


def _logical_lines(text: str) -> list[list[str]]:
    text = re.sub(r"\n\+", " ", text)
    out = []
    for ln in text.splitlines():
        t = ln.split()
        if t and not t[0].startswith("*"):
            out.append(t)
    return out


def flatten(netlist: str) -> Flat:
    """Every kit transistor of a bench netlist (top level + its .subckt blocks), with its
    terminals on top-level nets. Inside a subcircuit only kit transistors, other subcircuits
    and capacitors (no DC current) may appear; anything else is a NetlistError naming it,
    because its current would be missing from the sum."""
    subs: dict = {}
    top: list = []
    cur = None
    control = False
    for t in _logical_lines(netlist):
        head = t[0].lower()
        if control or head == ".control":        # a deck's control section: no elements
            control = head != ".endc"
            continue
        if head == ".subckt":
            cur = t[1].lower()
            subs[cur] = ([p.lower() for p in t[2:] if "=" not in p], [])
        elif head == ".ends":
            cur = None
        elif head.startswith("."):
            continue
        elif cur is not None:
            subs[cur][1].append(t)
        else:
            top.append(t)
    flat = Flat()

    def walk(body, netmap, path, where):
        for t in body:
            name = t[0].lower()
            pos = [x.lower() for x in t[1:] if "=" not in x]
            kind = name[0]
            if kind == "c":
                continue
            if kind != "x":
                raise NetlistError(f"{where}: {t[0]} is not a transistor, subcircuit or capacitor; "
                                   "its current would be missing from the device sum")
            cell, conn = pos[-1], [netmap.get(x, path + x) for x in pos[:-1]]
            if cell in MODELS:
                if "[" in path + name:
                    raise NetlistError(f"{where}: {path + name}: ngspice cannot address a device under a "
                                       "bracketed instance name (rename it: plain_instance_names)")
                if len(conn) != 4:
                    raise NetlistError(f"{where}: {t[0]} ({cell}) has {len(conn)} terminals, not 4")
                flat.devices.append(Device((path + name).replace("/", "."), MODELS[cell], tuple(conn)))
            elif cell in subs:
                pins = subs[cell][0]
                if len(pins) != len(conn):
                    raise NetlistError(f"{where}: {t[0]} gives {len(conn)} nets to {cell} of {len(pins)} pins")
                walk(subs[cell][1], dict(zip(pins, conn)), path + name + "/", cell)
            else:
                raise NetlistError(f"{where}: {t[0]} calls {cell}, neither a kit transistor nor a "
                                   "subcircuit of the netlist")

    for t in top:
        name = t[0].lower()
        if name[0] == "x":
            walk([t], {}, "", "top level")
        else:
            flat.top.append((name, [x.lower() for x in t[1:3]]))
    # top-level nets keep their names: walk([t], {}, "") maps a top net x to "" + x
    return flat


def plain_instance_names(netlist: str) -> str:
    """xschem names a bus of instances X<name>[k]; ngspice's @device[param] syntax cannot name a
    device under such an instance. Rename each to X<name>_k (the circuit is unchanged; a name
    that already exists is an error)."""
    pat = re.compile(r"^([XxCcRr]\w*)\[(\d+)\](?=\s)", re.M)
    names = {m.group(0).split()[0].lower() for m in re.finditer(r"^\S+", netlist, re.M)}
    for m in pat.finditer(netlist):
        new = f"{m.group(1)}_{m.group(2)}".lower()
        if new in names:
            raise NetlistError(f"renaming {m.group(0)} to {new}: that name exists")
    return pat.sub(lambda m: f"{m.group(1)}_{m.group(2)}", netlist)


def on_net(flat: Flat, net: str, ammeter: str) -> list:
    """(device, terminals) of every device with a terminal on `net`. The net must be fed by
    the ammeter alone: any other top-level element on it (a source, a resistor) would carry
    current that neither the ammeter nor the device sum sees the same way."""
    net, ammeter = net.lower(), ammeter.lower()
    feeding = [name for name, nets in flat.top if net in nets and not name.startswith("c")]
    if feeding != [ammeter]:
        raise NetlistError(f"net {net}: fed by {feeding or 'nothing'}, expected the ammeter {ammeter} alone")
    found = [(d, d.on(net)) for d in flat.devices if d.on(net)]
    if not found:
        raise NetlistError(f"net {net}: no transistor terminal on it")
    return found


def key(tag: str, dev: Device, terminal: str) -> str:
    return f"{tag}:{dev.path}:{terminal}"


def probe_lines(terms: list, tag: str) -> tuple[str, list[str]]:
    """ngspice control text (after an `op`) that echoes the reported current of each
    (device, terminals) of `terms` as `RESULT <tag>:<path>:<terminal> value`, and the keys.
    Each value is unlet after its echo: a device ngspice cannot find then leaves its variable
    undefined, the echo lacks the value and the RESULT line fails to parse (a SimulationError),
    where a reused variable would silently repeat the previous device's current."""
    lines, keys = [], []
    for dev, ts in terms:
        echo = []
        for t in ts:
            lines.append(f"let dvq_{t} = @{dev.osdi}[{OPVAR[t]}]")
            k = key(tag, dev, t)
            echo.append(f"{k} $&dvq_{t}")
            keys.append(k)
        lines.append("echo RESULT " + " ".join(echo))
        lines.append("unlet " + " ".join(f"dvq_{t}" for t in ts))
    return "\n".join(lines), keys


def supply_current(terms: list, values: dict, tag: str) -> dict:
    """The supply's current (A, into the devices) as the sum of the device terminal currents
    read back under `tag`, with its breakdown by terminal kind (KIND) and by device kind. A
    missing value is a KeyError naming it (never a zero)."""
    total, by_term, by_kind = 0.0, {}, {}
    for dev, ts in terms:
        for t in ts:
            k = key(tag, dev, t)
            if k not in values:
                raise KeyError(f"device current {k} not in the run's results")
            i = SIGN[dev.kind] * values[k]
            total += i
            by_term[KIND[t]] = by_term.get(KIND[t], 0.0) + i
            by_kind[dev.kind] = by_kind.get(dev.kind, 0.0) + i
    return {"total": total, "by_terminal": by_term, "by_kind": by_kind,
            "terminals": sum(len(ts) for _, ts in terms), "devices": len(terms)}


# ---------------------------------------------------------------------------
# The two methods held together (egret_taps.crosscheck)
# ---------------------------------------------------------------------------
# Both methods count the same currents (KCL at the supply net). What separates them: the
# echo prints each value to 5-6 significant digits (<= 5e-6 of each), and the operating point
# balances each node's currents only to its convergence (ngspice ABSTOL 1 pA). Measured (the CI
# runs of tests/test_line.py and tests/test_element.py, stored in
# tests/cases/second_methods/leakage.json): line + multiplexer + driver at most 4.3e-5 of the value
# (3.5e-4 nA of the driver's 8.25 nA at typical; 8.0e-4 nA of 473 nA at fast-hot); the element
# bench at most 1.5e-4 of a value above 0.1 nA (1.7e-5 nA of 0.117 nA at slow-cold) and 1.7e-5 nA
# absolute below it. Allowed: 0.1 % of the ammeter's value, at least 1e-4 nA (0.1 pA): 6x the
# largest difference measured either way, and 500x tighter than a factor of 2.
REL_TOL = 1e-3
ABS_TOL_NA = 1e-4
WHY = ("KCL at the supply net: the ammeter's current and the sum of the device terminal currents on "
       "that net count the same currents; they differ by the 5-6 printed digits and the operating "
       "point's convergence (measured <= 4.3e-5 of the value on the line benches, <= 1.5e-4 of the "
       "element bench's 0.117 nA, <= 1.7e-5 nA below 0.1 nA); allowed 0.1 % (>= 1e-4 nA)")
AMMETER = "ammeter at the op"
DEVICE_SUM = "sum of device terminal currents"


def _rank(x: float) -> float:
    return math.inf if math.isnan(x) else x


def worst(points: list, key: str, select=lambda p: True) -> dict | None:
    """The point of `points` (those `select` keeps) with the LARGEST |p[key]| (a leakage of either
    sign; a non-number ranks worst, it is never dropped), or None if none is kept (pure)."""
    kept = [p for p in points if select(p)]
    return max(kept, key=lambda p: _rank(abs(p[key]))) if kept else None


def where(p: dict | None) -> str:
    """A point's state in words: input, Vctrl and (if the bench has one) the multiplexer code."""
    if p is None:
        return "no point"
    text = f"input {p['input']}, Vctrl {p['vctrl_v']:.3g} V"
    return text + (f", code {p['code']}" if "code" in p else "")


def _same(p: dict, q: dict) -> bool:
    return (p["input"] == q["input"] and math.isclose(p["vctrl_v"], q["vctrl_v"], abs_tol=1e-9)
            and p.get("code") == q.get("code"))


def _check(figure, d, stage, first, second, part, first_method, second_method) -> X.Check:
    return X.Check(figure, d["corner"], stage, float(first), float(second), first_method, second_method,
                   rel_tol=REL_TOL, abs_tol=ABS_TOL_NA, unit="nA", part=part, why=WHY)


def _worst_check(figure, d, stage, first, first_at, dev, select, key, what, first_method) -> X.Check:
    w = worst(dev, key, select)
    second = abs(w[key]) if w is not None else math.nan
    return _check(figure, d, stage, first, second, f"{what}: worst at {where(first_at)}",
                  first_method, f"{DEVICE_SUM}, worst at {where(w)}")


def _point_checks(figure, d, stage, bench_pts, dev, parts, first_method) -> list:
    """One check per (point, part): the bench's ammeter value against the device sum of the same
    point (matched by input, Vctrl, code). A point either method lacks is a check on NaN (fails)."""
    out = []
    for p in bench_pts:
        q = next((q for q in dev if _same(p, q)), None)
        for part, meter in parts.items():
            out.append(_check(figure, d, stage, p[f"{part}_na"], q[f"{part}_na"] if q else math.nan,
                              f"{part} ({meter}), {where(p)}", f"{first_method} {meter}", DEVICE_SUM))
    for q in dev:
        if not any(_same(p, q) for p in bench_pts):
            for part, meter in parts.items():
                out.append(_check(figure, d, stage, math.nan, q[f"{part}_na"],
                                  f"{part} ({meter}), {where(q)}: no bench point", f"{first_method} {meter}",
                                  DEVICE_SUM))
    return out


def line_checks(d: dict, row: str, stage: str = "schematic", figure_codes=(0,)) -> list:
    """Checks of one corner of egret_taps.benches.line_leakage's data (`d`), pure:
      - the figure (row): the bench's worst |line + mux| against the device sum's own worst over
        the same points (input low / high x Vctrl, the figure's codes);
      - each input state's worst, as the bench reports it (worst_by_state);
      - the other codes' worst (reported beside the figure);
      - every point's line and multiplexer current (VQLINE, VQMUX), every code;
      - the control-bit driver (VQDRV, reported beside), each code."""
    dev = d["device_sum"]
    meters = "VQLINE + VQMUX"
    out = [_worst_check(row, d, stage, d["line_mux_worst_na"], d["worst_at"], dev,
                        lambda p: p["code"] in figure_codes, "line_mux_na",
                        "figure (line + mux)", f"{AMMETER} {meters}")]
    states = list(dict.fromkeys(list(d["worst_by_state"]) + [p["input"] for p in dev]))
    for s in states:
        ws = d["worst_by_state"].get(s)
        out.append(_worst_check(row, d, stage, ws["line_mux_na"] if ws else math.nan, ws or {"input": s, "vctrl_v": math.nan},
                                dev, lambda p, s=s: p["input"] == s and p["code"] in figure_codes, "line_mux_na",
                                f"input {s} (line + mux)", f"{AMMETER} {meters}"))
    if d.get("points_beside") or any(p["code"] not in figure_codes for p in dev):
        b = d.get("beside_codes") or {}
        out.append(_worst_check(row, d, stage, b.get("line_mux_worst_na", math.nan),
                                b.get("worst_at") or {"input": "?", "vctrl_v": math.nan}, dev,
                                lambda p: p["code"] not in figure_codes, "line_mux_na",
                                "other codes, beside (line + mux)", f"{AMMETER} {meters}"))
    out += _point_checks(row, d, stage, d["points"] + d.get("points_beside", []), dev,
                         {"line": "VQLINE", "mux": "VQMUX"}, AMMETER)
    drv = d.get("device_sum_driver", [])
    for e in d["driver"]:
        q = next((q for q in drv if q["code"] == e["code"]), None)
        out.append(_check(f"{row} (driver, beside)", d, stage, e["drv_na"], q["drv_na"] if q else math.nan,
                          f"driver (VQDRV), {where(e)}", f"{AMMETER} VQDRV", DEVICE_SUM))
    return out


def element_checks(d: dict, stage: str = "schematic") -> list:
    """Checks of one corner of egret_taps.benches.element_leakage's data (no spec figure: the
    16 elements' worst feeds the hand analysis's leak_line16), pure: the 16 elements' worst
    (line_worst_na) and every point's supply (VQLINE, VQONE) and control (VQCLINE, VQCONE)
    currents against the device sums of the same nets."""
    dev = d["device_sum"]
    at = dict(zip(("input", "vctrl_v"), d["line_worst_at"]))
    out = [_worst_check("leak_line16 (16 elements)", d, stage, d["line_worst_na"], at, dev, lambda p: True,
                        "line_na", "16 elements", f"{AMMETER} VQLINE")]
    # the other parts' worsts, which the bench reports without their point
    for part, meter, what in (("one", "VQONE", "single element"), ("ctl_line", "VQCLINE", "control current of 16"),
                              ("ctl_one", "VQCONE", "control current of one")):
        w = worst(dev, f"{part}_na")
        out.append(_check("element leakage", d, stage, d[f"{part}_worst_na"], abs(w[f"{part}_na"]) if w else math.nan,
                          f"{what}: worst over the points", f"{AMMETER} {meter}",
                          f"{DEVICE_SUM}, worst at {where(w)}"))
    out += _point_checks("element leakage", d, stage, d["points"], dev,
                         {"line": "VQLINE", "one": "VQONE", "ctl_line": "VQCLINE", "ctl_one": "VQCONE"}, AMMETER)
    return out


# ---------------------------------------------------------------------------
# Stored results: the fixture the cheap tests tamper with
# ---------------------------------------------------------------------------
FIXTURE = "tests/cases/second_methods/leakage.json"
RUNS = {"line_leakage": "build/line/test_line_leakage.json",          # tests/test_line.py writes it
        "element_leakage": "build/element/test_element_leakage.json"}  # tests/test_element.py writes it


def write_fixture(repo=None, out: str = FIXTURE) -> dict:
    """Copy the two leakage benches' results of the last CI run (RUNS: both methods, every point)
    into the committed fixture, naming this command and the commit that ran. A missing run is an
    error naming its file; so is a run from a dirty tree (the fixture must name what made it)."""
    import json
    import subprocess
    from pathlib import Path
    from . import pdk
    repo = Path(repo or pdk.REPO)
    git = lambda *a: subprocess.run(["git", *a], cwd=repo, capture_output=True, text=True, check=True).stdout.strip()
    if git("status", "--porcelain", "--untracked-files=no"):
        raise RuntimeError(f"{repo}: the tree has uncommitted changes; commit, rerun the tests, then write the fixture")
    data = {}
    for name, rel in RUNS.items():
        path = repo / rel
        if not path.exists():
            raise FileNotFoundError(f"{path}: no run (run tests/test_line.py::test_leakage_line_with_mux and "
                                    "tests/test_element.py::test_leakage_of_sixteen_elements first)")
        if path.stat().st_mtime < int(git("log", "-1", "--format=%ct")):
            raise RuntimeError(f"{path} is older than the commit HEAD: rerun the tests at this commit")
        data[name] = json.loads(path.read_text())
    from .benches import line_leakage
    fixture = {"made_by": {"command": "python -m egret_taps.devcurrents fixture (egret_taps.devcurrents.write_fixture)",
                           "commit": git("rev-parse", "HEAD"), "runs": RUNS},
               "rows": {c.name: line_leakage.row_of(c) for c in pdk.pvt_set("short") if c.name in data["line_leakage"]},
               "figure_codes": list(line_leakage.FIGURE_CODES), **data}
    (repo / out).parent.mkdir(parents=True, exist_ok=True)
    (repo / out).write_text(json.dumps(fixture, indent=1, sort_keys=True) + "\n")
    return fixture


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("what", choices=["fixture"], help=f"fixture: write {FIXTURE} from the last CI run")
    ap.parse_args(argv)
    f = write_fixture()
    print(f"wrote {FIXTURE} (commit {f['made_by']['commit']})")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
