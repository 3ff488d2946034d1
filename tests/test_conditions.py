"""Every numeric condition of spec/egret_taps.yaml and every row's PVT sets held against the
specification's own words, read from the specification itself (beside the repository; CI has
it there): its conditions line (supply, temperature range, load), its table's figure cells (the
typical temperature, the DLL's total delay and reference, the hold time, where a row is judged),
its opening (the element count), its proof paragraph (30 fixed-seed Monte Carlo samples; typical
plus slow-cold and fast-hot corners) and its CI paragraph (typical and at least two extreme
corners, a short fixed-seed Monte Carlo where matching matters).

Nothing here reads an expected number from the spec file it checks: a named corner moved off
its supply or temperature, the DLL's reference changed, a row judged at fewer corners than its
words demand each fail here, whatever corner names other tests happen to spell."""
from __future__ import annotations

import functools
import math
import re

import pytest
import yaml

from egret_taps import line, pdk, spec
from egret_taps.benches import _dll, _line

SPECIFICATION = pdk.REPO.parent / "shared" / "MISSION.md"     # the specification, beside the repository
SPEC = yaml.safe_load(pdk.SPEC_FILE.read_text())
COND = SPEC["default_conditions"]
ROWS = spec.load()
LAYOUT = pdk.LAYOUT


def specification() -> str:
    """The specification's text; its absence is an error naming where it was looked for."""
    if not SPECIFICATION.is_file():
        raise FileNotFoundError(f"the specification is missing: {SPECIFICATION} (CI puts it beside the repository)")
    return SPECIFICATION.read_text(encoding="utf-8")


def _find(pattern: str, what: str) -> re.Match:
    m = re.search(pattern, specification(), re.M)
    assert m, f"the specification's {what} is not found (pattern {pattern!r})"
    return m


def _r(x: float) -> float:
    """Supplies and temperatures compared to the micro-unit (1.2 x 0.9 is 1.0799999999999998)."""
    return round(float(x), 6)


@functools.lru_cache(maxsize=None)
def words() -> dict:
    """The specification's numbers, each parsed from its own sentence."""
    m = _find(r"^Specification \(([0-9.]+) V ±([0-9.]+)%, [−-]([0-9.]+) to ([0-9.]+) °C; "
              r"the load is the next element plus ([0-9.]+) fF\):$", "conditions line")
    vnom, tol, tcold, thot, extra_ff = (float(x) for x in m.groups())
    typ_temp = float(_find(r"^\| Leakage of 16-tap line, ([0-9]+) °C typical \|", "27 °C typical row").group(1))
    fast_temp = float(_find(r"^\| Leakage of 16-tap line, ([0-9]+) °C fast \|", "85 °C fast row").group(1))
    dll = _find(r"^\| DLL lock of ([0-9.]+) ns total, ([0-9.]+) MHz half-period, all corners \|", "DLL row")
    hold = float(_find(r"^\| Hold droop over ([0-9.]+) ms \|", "droop row").group(1))
    samples = int(_find(r"runs ([0-9]+) fixed-seed Monte Carlo samples", "proof paragraph").group(1))
    sixteen = _find(r"^(\w+) of these elements form the tapped line", "opening").group(1)
    taps = int(_find(r"^\| Leakage of ([0-9]+)-tap line", "leakage row").group(1))
    proof = _find(r"drives every bench at (typical) plus (slow)-(cold) and (fast)-(hot) corners", "proof paragraph")
    ci = _find(r"at (typical) and at least (two) extreme corners, plus a short fixed-seed Monte Carlo where "
               r"matching matters", "CI paragraph")
    return dict(vdd=(_r(vnom * (1 - tol / 100)), _r(vnom), _r(vnom * (1 + tol / 100))),
                temp=(-tcold, typ_temp, thot), fast_temp=fast_temp, load_extra=extra_ff * 1e-15,
                total_delay=float(dll.group(1)) * 1e-9, reference=float(dll.group(2)) * 1e6,
                hold=hold * 1e-3, samples=samples, elements=taps,
                elements_word={"sixteen": 16}.get(sixteen.lower()), proof=proof.groups(), ci=ci.groups())


def test_the_specification_s_numbers_as_parsed():
    # the parse itself, pinned: 1.2 V +-10 %, -40 / 27 / 85 degC, 5 fF, 2.0 ns at 250 MHz, 1 ms, 30 samples, 16
    w = words()
    assert w["vdd"] == (1.08, 1.2, 1.32) and w["temp"] == (-40.0, 27.0, 85.0) and w["fast_temp"] == 85.0
    assert math.isclose(w["load_extra"], 5e-15) and math.isclose(w["total_delay"], 2.0e-9)
    assert w["reference"] == 250e6 and math.isclose(w["hold"], 1e-3) and w["samples"] == 30
    assert w["elements"] == w["elements_word"] == 16


def test_a_missing_specification_is_an_error_naming_it(monkeypatch, tmp_path):
    gone = tmp_path / "shared" / "MISSION.md"
    monkeypatch.setitem(globals(), "SPECIFICATION", gone)
    with pytest.raises(FileNotFoundError, match=re.escape(str(gone))):
        specification()


# ---------------------------------------------------------------------------
# Supply, temperature, load
# ---------------------------------------------------------------------------
def test_supply_and_temperature_are_the_conditions_line():
    w = words()
    got_v = tuple(_r(COND["vdd"][k]) for k in ("minimum", "typical", "maximum"))
    got_t = tuple(float(COND["temperature"][k]) for k in ("minimum", "typical", "maximum"))
    assert got_v == w["vdd"], f"supply minimum/typical/maximum {got_v}, the specification's 1.2 V +-10 % {w['vdd']}"
    # typical 27 degC: the table's "27 degC typical" leakage row
    assert got_t == w["temp"], f"temperature minimum/typical/maximum {got_t}, the specification's {w['temp']}"
    assert COND["vdd"]["unit"] == "V" and COND["temperature"]["unit"] == "degC"


def test_the_load_is_the_next_element_plus_5_fF():
    c = COND["cload"]
    assert c["elements"] == 1 and c["unit"] == "F"
    assert math.isclose(c["extra"], words()["load_extra"], rel_tol=1e-9), f"load extra {c['extra']} F, not 5 fF"
    assert math.isclose(spec.load_extra(), 5e-15, rel_tol=1e-9)


def test_the_control_range_lies_within_the_supply():
    # a project choice (the specification names no number): fractions of VDD, 0 V .. VDD at most
    cr = COND["control_range"]
    assert cr["unit"] == "x VDD" and 0.0 <= cr["minimum"] < cr["maximum"] <= 1.0
    assert spec.control_range(1.2) == (0.0, 1.2)


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# The named corners, from the proof paragraph's words "typical plus slow-cold and fast-hot": slow is
# the ss process with the lowest supply (the slowest point), cold the lowest temperature; fast is
# ff with the highest supply, hot the highest temperature. These are the CI paragraph's extreme
# corners. Each as (process, supply, temperature) and the id the corner carries.
NAMED = {
    "typical": ("tt", 1.2, 27.0, "tt_1.20V_27C"),
    "slow_cold": ("ss", 1.08, -40.0, "ss_1.08V_-40C"),
    "fast_hot": ("ff", 1.32, 85.0, "ff_1.32V_85C"),
}


def _word_corner(name: str) -> tuple[str, float, float]:
    """A corner name's words as the conditions line's numbers: 'slow_cold' -> ss, 1.08 V, -40 C."""
    w = words()
    lo_v, typ_v, hi_v = w["vdd"]
    cold, typ_t, hot = w["temp"]
    if name == "typical":
        return "tt", typ_v, typ_t
    speed, temp = name.split("_")
    process, vdd = {"slow": ("ss", lo_v), "fast": ("ff", hi_v)}[speed]
    return process, vdd, {"cold": cold, "hot": hot}[temp]


def test_the_named_corners_are_the_proof_paragraph_s():
    w = words()
    assert w["proof"] == ("typical", "slow", "cold", "fast", "hot")
    assert set(SPEC["corners"]) == set(NAMED), f"named corners {sorted(SPEC['corners'])}; the table here {sorted(NAMED)}"


@pytest.mark.parametrize("name", sorted(NAMED))
def test_a_named_corner_carries_its_supply_and_temperature(name):
    process, vdd, temp, cid = NAMED[name]
    assert _word_corner(name) == (process, vdd, temp)
    e = SPEC["corners"][name]
    level = {q: _r(COND[q][v]) if isinstance(v, str) else _r(v) for q, v in (("vdd", e["vdd"]),
                                                                            ("temperature", e["temperature"]))}
    assert (e["process"], level["vdd"], level["temperature"]) == (process, vdd, temp), \
        f"{name} is {e} = {e['process']}, {level['vdd']} V, {level['temperature']} C; its words say " \
        f"{process}, {vdd} V, {temp} C"
    c = pdk.NAMED_CORNERS[name]
    assert (c.process, _r(c.vdd), _r(c.temp), c.id) == (process, vdd, temp, cid)


def _all_corners() -> dict[str, pdk.Corner]:
    out = {f"corner {n}": c for n, c in pdk.NAMED_CORNERS.items()}
    out.update({f"set {s}: {c.id}": c for s, cs in pdk.PVT_SETS.items() for c in cs})
    return out


def test_every_corner_is_on_the_conditions_grid():
    # supply in {0.9, 1, 1.1} x 1.2 V, temperature in {-40, 27, 85} degC, process a kit MOS corner:
    # no corner of the spec file lies between or beyond the conditions' levels
    w = words()
    off = {k: (c.process, c.vdd, c.temp) for k, c in _all_corners().items()
           if _r(c.vdd) not in w["vdd"] or _r(c.temp) not in w["temp"] or c.process not in SPEC["corner_sections"]}
    assert not off, f"corners off the specification's levels {w['vdd']} V x {w['temp']} C: {off}"
    for c in _all_corners().values():
        m = re.fullmatch(r"([a-z]{2})_([0-9.]+)V_(-?[0-9.]+)C", c.id)
        assert m and (m.group(1), float(m.group(2)), float(m.group(3))) == (c.process, _r(c.vdd), _r(c.temp)), c


# ---------------------------------------------------------------------------
# Row conditions
# ---------------------------------------------------------------------------
def test_the_dll_locks_2_ns_to_the_250_MHz_half_period():
    w = words()
    c = ROWS["dll_lock_time"].conditions
    assert c["reference"]["unit"] == "Hz" and c["reference"]["value"] == w["reference"], \
        f"DLL reference {c['reference']['value']} Hz, the specification's 250 MHz"
    assert c["total_delay"]["unit"] == "s" and math.isclose(c["total_delay"]["value"], w["total_delay"])
    # the half period of 250 MHz is the 2.0 ns total the line locks to
    assert math.isclose(1 / (2 * c["reference"]["value"]), c["total_delay"]["value"], rel_tol=1e-9)
    # the DLL bench runs on these: a 4 ns reference period, LSB = 2.0 ns / 16 = 125 ps
    assert math.isclose(_dll.T_REF, 4e-9) and math.isclose(_dll.T_TOTAL, 2e-9)
    assert math.isclose(_dll.LSB, 125e-12)
    assert re.search(r"\bcold\b", c["start"]), "DLL lock from a cold start (the benches list)"


def test_the_line_has_the_specification_s_sixteen_elements():
    assert line.NCODES == _line.N_ELEM == words()["elements"] == 16
    # the droop's LSB is the locked total over the 16 elements: 2.0 ns / 16 = 125 ps
    m = re.search(r"LSB = ([0-9.]+) ps", ROWS["hold_droop"].conditions["measure"])
    assert m and float(m.group(1)) == 125.0 and math.isclose(words()["total_delay"] / 16, 125e-12)


def test_the_droop_is_held_over_1_ms():
    c = ROWS["hold_droop"].conditions["hold"]
    assert c["unit"] == "s" and math.isclose(c["value"], words()["hold"]), f"hold {c}, the specification's 1 ms"


@pytest.mark.parametrize("key", ["dnl_mc", "inl_mc"])
def test_the_monte_carlo_rows_run_30_fixed_seed_samples(key):
    row = ROWS[key]
    assert "Monte Carlo" in row.spec_row
    assert row.condition("samples") == words()["samples"] == 30
    assert "mismatch" in row.conditions["corner"]


# ---------------------------------------------------------------------------
# Where each row is judged
# ---------------------------------------------------------------------------
def table_rows() -> list[str]:
    """The figure cells of the specification's table."""
    return re.findall(r"^\| (?!Figure |---)(.+?) \| .+ \|$", specification(), re.M)


def domain(figure: str) -> set | str:
    """The (process, supply, temperature) points a row's words cover, on the conditions' levels:
    every process, supply and temperature unless the words narrow them ('typical': tt at the
    nominal supply and 27 degC; 'fast': ff; 'N degC': that temperature). Area rows: 'layout'."""
    w = words()
    if figure.endswith("area"):
        return LAYOUT
    procs, vdds, temps = set(SPEC["corner_sections"]), set(w["vdd"]), set(w["temp"])
    if re.search(r"\btypical\b", figure):
        procs, vdds, temps = {"tt"}, {w["vdd"][1]}, {w["temp"][1]}
    if re.search(r"\bfast\b", figure):
        procs = {"ff"}
    if re.search(r"\bslow\b", figure):
        procs = {"ss"}
    if m := re.search(r"(-?[0-9]+) °C", figure):
        temps = {float(m.group(1))}
    return {(p, v, t) for p in procs for v in vdds for t in temps}


def test_the_rows_words_as_corner_domains():
    # 'typical' rows: one point; '85 degC fast': ff at 85 degC, 3 supplies; every other PVT row all
    # 5 x 3 x 3 = 45 points; the two area rows on the layout
    sizes = {f: (d if d == LAYOUT else len(d)) for f in table_rows() for d in [domain(f)]}
    assert sizes == {
        "Minimum rising delay, typical": 1, "Tuning ratio, max/min": 45,
        "Falling-delay shift over control range": 45, "Leakage of 16-tap line, 27 °C typical": 1,
        "Leakage of 16-tap line, 85 °C fast": 3, "Energy per edge per element": 45,
        "DLL lock of 2.0 ns total, 250 MHz half-period, all corners": 45, "Hold droop over 1 ms": 45,
        "DNL, Monte Carlo": 45, "INL, Monte Carlo": 45, "Element area": LAYOUT, "Tile core area": LAYOUT}
    assert domain("Leakage of 16-tap line, 85 °C fast") == {("ff", v, 85.0) for v in (1.08, 1.2, 1.32)}


def _points(key: str, where: str, stage: str) -> set | str:
    keys = ROWS[key].corners(where, stage)
    if keys == (LAYOUT,):
        return LAYOUT
    return {(c.process, _r(c.vdd), _r(c.temp)) for c in map(pdk.corner_by_name, keys)}


def _row_key(figure: str) -> str:
    found = [k for k, r in ROWS.items() if r.spec_row == figure]
    assert len(found) == 1, f"specification row {figure!r} is in the spec file {len(found)} times"
    return found[0]


def _slug(figure: str) -> str:
    """A figure cell as a test id: 'DNL, Monte Carlo' -> 'dnl_monte_carlo'."""
    return re.sub(r"[^a-z0-9.]+", "_", figure.lower()).strip("_")


@pytest.mark.parametrize("figure", table_rows(), ids=_slug)
def test_each_row_is_judged_where_its_words_and_the_ci_paragraph_say(figure):
    key, dom = _row_key(figure), domain(figure)
    row = ROWS[key]
    if dom == LAYOUT:
        # measured on the drawn cell: no PVT point, after layout only
        for where in ("ci", "signoff"):
            assert row.stages(where) == ("post_layout",) and _points(key, where, "post_layout") == LAYOUT, \
                (key, where)
        return
    # sign-off: before and after layout, at every point of the row's words and at no other
    assert row.stages("signoff") == ("schematic", "post_layout"), f"{key}: sign-off stages {row.stages('signoff')}"
    for stage in row.stages("signoff"):
        got = _points(key, "signoff", stage)
        assert got == dom, f"{key} sign-off {stage}: missing {sorted(dom - got)}, outside its words {sorted(got - dom)}"
    # CI: the proof paragraph's typical, slow-cold and fast-hot corners where the row's words reach
    # (all three for a row over every corner: typical and two extreme corners; a DNL/INL row is
    # judged there too, with its Monte Carlo), at every stage CI judges, never outside the words
    need = {NAMED[n][:3] for n in NAMED} & dom
    assert need and row.stages("ci"), f"{key}: CI judges nothing"
    for stage in row.stages("ci"):
        got = _points(key, "ci", stage)
        assert need <= got, f"{key} CI {stage}: judged at {sorted(got)}, lacks {sorted(need - got)}"
        assert got <= dom, f"{key} CI {stage}: {sorted(got - dom)} outside its words"
    if dom == domain("Tuning ratio, max/min"):                     # a row over every corner
        assert len(need) == 3


def test_every_row_of_the_spec_file_is_a_row_of_the_specification():
    assert sorted(r.spec_row for r in ROWS.values()) == sorted(table_rows()) and len(ROWS) == 12
