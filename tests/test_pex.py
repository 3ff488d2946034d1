"""Parasitic extraction (egret_taps.pex, egret_taps.pex_coeffs) and post-layout re-simulation
of the delay element's short benches (egret_taps.benches.pex_element).

* coefficients parsed from the kit ITF, checked by a hand computation from the raw file
  lines and against Magic's extract tech (a second, independent kit file);
* hand-computed parallel-plate test structures (Metal1 over substrate, Metal2 over Metal1);
* the element: kit LVS clean, devices as the schematic, per-net C against Magic within
  MAGIC_TOL, an RC network, the extracted subcircuit substituted into a bench netlist;
* re-simulation of the element's delay / energy / leakage benches (quick form, short PVT set)
  on the extracted netlist, printed beside the schematic figures and recorded (stage
  post_layout) for tests/test_unmet.py.
"""
import json
import math

import numpy as np
import re

import pytest

from egret_taps import pdk, pex, spec, xschem
from egret_taps import pex_coeffs as PC

EPS0 = 8.8541878128e-3        # fF/um (hand value of eps0, not the module's constant)
MAGIC_TOL = 0.25              # per-net total C of the element: |ours - Magic| / Magic
CELL = "egret_element"


# ---------------------------------------------------------------------------
# coefficients
# ---------------------------------------------------------------------------
def _raw_itf() -> dict:
    """name -> dict of fields, read straight from the ITF lines (independent of the parser)."""
    out = {}
    for ln in PC.itf_path().read_text().splitlines():
        m = re.match(r"\s*(DIELECTRIC|CONDUCTOR|VIA)\s+(\w+)\s*\{([^}]*)\}", ln)
        if m:
            out.setdefault(m.group(2), dict(re.findall(r"(\w+)=([\w.]+)", m.group(3))))
    return out


def test_itf_stack_and_hand_area_caps():
    st, raw = PC.stack(), _raw_itf()
    # Metal1 over the substrate: fox + nitride + dummyOx under it (hand series formula)
    t_er = [(float(raw[n]["THICKNESS"]), float(raw[n]["ER"])) for n in ("fox", "nitride", "dummyOx")]
    hand_m1 = EPS0 * 1e3 / sum(t / e for t, e in t_er)                     # aF/um^2
    assert st.area_cap("Metal1") == pytest.approx(hand_m1, rel=1e-9)
    # Metal2 over Metal1: ox1 minus the Metal1 thickness
    gap = float(raw["ox1"]["THICKNESS"]) - float(raw["Metal1"]["THICKNESS"])
    assert st.area_cap("Metal2", "Metal1") == pytest.approx(EPS0 * 1e3 * float(raw["ox1"]["ER"]) / gap, rel=1e-9)
    # sheet and cut resistances are the file's
    assert st.rsheet("Metal1") == float(raw["Metal1"]["RPSQ"])
    assert st.via_between("Metal1", "Metal2").rpv == float(raw["Via1"]["RPV"])
    assert PC.contact_rpv("Activ") == float(raw["ContIntActiv"]["RPV"])
    assert PC.contact_rpv("GatPoly") == float(raw["Cont"]["RPV"])


def test_itf_agrees_with_magic_tech():
    """Area caps to substrate from the ITF stack vs Magic's defaultareacap (capiche);
    fringe per edge vs Magic's defaultperimeter (25 %: TopMetal2 is +22 %); sheet R vs Magic's resist lines."""
    st, mg = PC.stack(), PC.magic()
    for cond, plane in PC.MAGIC_PLANE.items():
        assert st.area_cap(cond) == pytest.approx(mg.areacap[plane], rel=0.05), cond
        assert st.fringe(cond) == pytest.approx(mg.perimeter[plane], rel=0.25), cond
        if plane in mg.resist:
            assert st.rsheet(cond) == pytest.approx(mg.resist[plane], rel=1e-6), cond


def test_itf_parser_rejects_a_stack_without_diffusion():
    with pytest.raises(pdk.KitMissing):
        PC.parse_itf("DIELECTRIC a {THICKNESS=1 ER=4}\nCONDUCTOR M {THICKNESS=0.4 RPSQ=0.1}\nDIELECTRIC b {THICKNESS=1 ER=4}\n")


# ---------------------------------------------------------------------------
# hand-computed structures
# ---------------------------------------------------------------------------
def _lumped(name, shapes, pins):
    gds = pex.structure_gds(name, shapes)
    geo = pex.geometry_from_gds(gds, name)
    text, red, _ = pex.extract_geometry(geo, pins, pex.Options(lumped=True))
    return pex.pair_caps(text)


def test_metal1_plate_over_substrate_matches_parallel_plate():
    """C(L) = a L^2 + 4 f L for square plates of side L: two sizes give a (area term) and
    f (fringe per edge length); a must be eps0/sum(t/ER) by hand."""
    st, raw = PC.stack(), _raw_itf()
    c = {}
    for L in (20.0, 40.0):
        c[L] = _lumped(f"t_m1plate_{L:g}", [("metal1_drw", (0, 0, L, L), "a")], ["a", "sub"])[("a", "sub")] * 1e15
    a = (c[40.0] / 40.0 - c[20.0] / 20.0) / 20.0               # fF/um^2
    f = (c[20.0] - a * 400.0) / 80.0                            # fF/um
    hand = EPS0 / sum(float(raw[n]["THICKNESS"]) / float(raw[n]["ER"]) for n in ("fox", "nitride", "dummyOx"))
    print(f"\nMetal1 plate: area {a * 1e3:.3f} aF/um^2 (hand {hand * 1e3:.3f}), fringe {f * 1e3:.2f} aF/um")
    assert a == pytest.approx(hand, rel=1e-3)
    assert f * 1e3 == pytest.approx(st.fringe("Metal1"), rel=1e-3)
    # Magic (kit extract tech) on the same 40 um plate
    gds = pex.PEX_DIR / "structures" / "t_m1plate_40.gds"
    m = pex.magic_caps(gds, "t_m1plate_40").net_c["a"] * 1e15
    print(f"40 um plate: ours {c[40.0]:.2f} fF, Magic {m:.2f} fF, parallel plate alone {hand * 1600:.2f} fF")
    assert c[40.0] == pytest.approx(m, rel=0.05)


def test_metal2_over_metal1_overlap_matches_parallel_plate():
    """Metal2 square (side L) centred on a larger Metal1 plate: the M1-M2 capacitance is
    a L^2 + 4 f L with a = eps0 ER(ox1) / (t(ox1) - t(Metal1)) by hand; Metal2 sees no substrate."""
    raw = _raw_itf()
    c = {}
    for L in (10.0, 20.0):
        caps = _lumped(f"t_m2m1_{L:g}", [("metal1_drw", (-5, -5, L + 5, L + 5), "a"),
                                         ("metal2_drw", (0, 0, L, L), "b")], ["a", "b", "sub"])
        c[L] = caps[("a", "b")] * 1e15
        assert ("b", "sub") not in caps          # shielded by the Metal1 plate
    a = (c[20.0] / 20.0 - c[10.0] / 10.0) / 10.0
    hand = EPS0 * float(raw["ox1"]["ER"]) / (float(raw["ox1"]["THICKNESS"]) - float(raw["Metal1"]["THICKNESS"]))
    print(f"\nMetal2 over Metal1: {a * 1e3:.3f} aF/um^2 (hand {hand * 1e3:.3f})")
    assert a == pytest.approx(hand, rel=1e-3)


def test_coupling_of_two_lines_falls_with_spacing_and_shields_ground():
    caps = {}
    for s in (0.18, 0.5, 1.5):
        caps[s] = _lumped(f"t_pair_{s:g}".replace(".", "p"),
                          [("metal1_drw", (0, 0, 20, 0.16), "a"), ("metal1_drw", (0, 0.16 + s, 20, 0.32 + s), "b")],
                          ["a", "b", "sub"])
    cc = [caps[s][("a", "b")] for s in (0.18, 0.5, 1.5)]
    cg = [caps[s][("a", "sub")] for s in (0.18, 0.5, 1.5)]
    assert cc[0] > cc[1] > cc[2] > 0
    assert cg[0] < cg[1] < cg[2]


def test_a_line_between_two_others_shields_their_coupling():
    """Three parallel Metal1 lines a | b | c (0.16 um wide, 0.3 um apart, 20 um long): a and
    c face each other only through b, so they have no same-layer coupling at all, and a-b
    is what the pair alone gives (KLayout's two-layer separation check does not shield: the
    extractor cuts each pair by what lies between)."""
    w, s_, L = 0.16, 0.3, 20.0
    three = _lumped("t_three_lines", [("metal1_drw", (0, 0, L, w), "a"),
                                      ("metal1_drw", (0, w + s_, L, 2 * w + s_), "b"),
                                      ("metal1_drw", (0, 2 * (w + s_), L, 3 * w + 2 * s_), "c")], ["a", "b", "c", "sub"])
    pair = _lumped("t_two_lines", [("metal1_drw", (0, 0, L, w), "a"),
                                   ("metal1_drw", (0, w + s_, L, 2 * w + s_), "b")], ["a", "b", "sub"])
    print(f"\na-b {three[('a', 'b')] * 1e15:.3f} fF (pair alone {pair[('a', 'b')] * 1e15:.3f}), "
          f"a-c {three.get(('a', 'c'), 0.0) * 1e15:.4f} fF")
    assert three.get(("a", "c"), 0.0) < 0.01 * three[("a", "b")]
    assert three[("a", "b")] == pytest.approx(pair[("a", "b")], rel=1e-3)
    assert three[("b", "c")] == pytest.approx(three[("a", "b")], rel=1e-3)


# ---------------------------------------------------------------------------
# the per-net verdict against Magic (pure: synthetic rows)
# ---------------------------------------------------------------------------
def _row(net, ratio, cls, shares=None):
    shares = shares or {k: float(k == cls) for k in pex.MAGIC_CLASS_TOL}
    return pex.NetAgreement(net, 10.0, 10.0 * ratio, 10.0, shares, cls, pex.net_tolerance(shares))


def test_a_mixed_net_gets_the_loosest_tolerance_of_its_large_shares():
    """A class holding a third of a net sets its tolerance when looser than the largest
    share's; just under a third it does not; a pure net gets its class's."""
    third = pex.MAGIC_SHARE_MIN
    over = {"area": 0.0, "fringe": third * (1 + 1e-3), "coupling": 1 - third * (1 + 1e-3)}
    under = {"area": 0.0, "fringe": third * (1 - 1e-3), "coupling": 1 - third * (1 - 1e-3)}
    assert pex.net_class(over) == pex.net_class(under) == "coupling"
    assert pex.net_tolerance(over) == pex.MAGIC_CLASS_TOL["fringe"]
    assert pex.net_tolerance(under) == pex.MAGIC_CLASS_TOL["coupling"]
    for shares in (over, under):
        tol = pex.net_tolerance(shares)
        for sign in (+1, -1):
            assert _row("m", 1 + sign * tol * (1 - 1e-3), "coupling", shares).passed
            assert not _row("m", 1 + sign * tol * (1 + 1e-3), "coupling", shares).passed
    for k in pex.MAGIC_CLASS_TOL:                     # a pure net: its class's tolerance
        assert pex.net_tolerance({c: float(c == k) for c in pex.MAGIC_CLASS_TOL}) == pex.MAGIC_CLASS_TOL[k]
    # an area-dominated net with a third of coupling: the looser of the two, in either order
    for shares in ({"area": 0.6, "fringe": 0.0, "coupling": 0.4}, {"coupling": 0.4, "fringe": 0.0, "area": 0.6}):
        assert pex.net_tolerance(shares) == max(pex.MAGIC_CLASS_TOL["area"], pex.MAGIC_CLASS_TOL["coupling"])
    with pytest.raises(pex.PexError):
        pex.net_tolerance({"area": 0.5, "fringe": 0.2, "coupling": 0.2})


@pytest.mark.parametrize("cls", sorted(pex.MAGIC_CLASS_TOL))
def test_magic_verdict_just_past_each_side_fails(cls):
    tol = pex.MAGIC_CLASS_TOL[cls]
    for sign in (+1, -1):
        assert _row("n", 1 + sign * tol * (1 - 1e-3), cls).passed
        assert not _row("n", 1 + sign * tol * (1 + 1e-3), cls).passed
    assert not _row("n", math.nan, cls).passed


@pytest.mark.parametrize("cls", sorted(pex.MAGIC_CLASS_TOL))
@pytest.mark.parametrize("sign", (+1, -1))
def test_one_net_past_its_tolerance_among_passing_ones_is_named(cls, sign):
    tol = pex.MAGIC_CLASS_TOL[cls]
    rows = [_row(f"n{k}", 1 + 0.5 * tol * (-1) ** k, cls) for k in range(6)]
    rows.insert(3, _row("bad", 1 + sign * tol * (1 + 1e-3), cls))
    assert [r.net for r in rows if not r.passed] == ["bad"]
    assert pex.agreement_table(rows).splitlines()[2].startswith("| bad |")     # worst first
    assert "FAIL" in pex.agreement_table(rows).splitlines()[2]


def test_net_class_is_the_largest_share_in_either_order():
    for shares, want in (({"area": 0.2, "fringe": 0.5, "coupling": 0.3}, "fringe"),
                         ({"area": 0.6, "fringe": 0.1, "coupling": 0.3}, "area"),
                         ({"area": 0.1, "fringe": 0.3, "coupling": 0.6}, "coupling")):
        assert pex.net_class(shares) == want
        assert pex.net_class(dict(reversed(list(shares.items())))) == want


def test_magic_expectation_translates_the_sidewall_term():
    """Two Metal1 lines at 0.18 um: Magic's sidewall fit gives 1.7-1.8x our coupling (and the
    field solution); the expectation built from our terms with Magic's fit lands within the
    coupling class tolerance of Magic's own figure, our raw figure does not."""
    name = "t_pair_mag"
    gds = pex.structure_gds(name, [("metal1_drw", (0, 0, 20, 0.16), "a"), ("metal1_drw", (0, 0.34, 20, 0.5), "b")])
    geo = pex.geometry_from_gds(gds, name)
    ex = pex.Extractor(geo, pex.Options(lumped=True))
    network = ex.build()
    exp = pex.magic_expectation(network, geo, ["a", "b", "sub"])
    m = pex.magic_caps(gds, name)
    ours, theirs = exp["a"]["ours_fF"], m.net_c["a"] * 1e15
    print(f"\nline a: ours {ours:.3f} fF, Magic {theirs:.3f} fF, expected {exp['a']['expected_fF']:.3f} fF")
    assert theirs / ours > 1 + pex.MAGIC_CLASS_TOL["coupling"]          # the raw figures disagree
    assert exp["a"]["expected_fF"] == pytest.approx(theirs, rel=pex.MAGIC_CLASS_TOL["coupling"])
    assert pex.net_class(exp["a"]["shares"]) == "coupling" and exp["a"]["gate_fF"] == 0.0


@pytest.fixture(scope="module")
def tm1_over_m5():
    """The TopMetal1-over-Metal5 structure at three sides, through the kit LVS (as the
    cells are): side -> (Extraction, a-b parasitic fF)."""
    out = {}
    for side in (10.0, 20.0, 30.0):
        name = f"t_tm1m5_{side:g}"
        gds, ref = pex.mim_plate_structure(name, side)
        # plates as whole tiles (max_tile 100 um): the same area and edge terms, seconds not minutes
        ex = pex.extract(name, gds=gds, schematic=ref, opts=pex.Options(lumped=True, max_tile_um=100.0))
        out[side] = (ex, pex.pair_caps(ex.text)[("a", "b")] * 1e15)
    return out


def test_topmetal1_over_metal5_plate_matches_parallel_plate(tm1_over_m5):
    """C(L) = a L^2 + b L + c for the TopMetal1 plate over the Metal5 plate of the other net:
    the second difference over L = 10, 20, 30 um is a, by hand eps0 ER(ox5) / (t(ox5) -
    t(Metal5)) (TopMetal1 sits on ox5, Metal5 is embedded in it).  The cap_cmim plate (6 x 6
    um, net a) shields its area: c = -36 um^2 x a.  A TopMetal1 named Metal5 (the drawn
    layer that contains it) gives neither."""
    raw = _raw_itf()
    c = {L: v for L, (_, v) in tm1_over_m5.items()}
    a = (c[30.0] - 2 * c[20.0] + c[10.0]) / 200.0
    hand = EPS0 * float(raw["ox5"]["ER"]) / (float(raw["ox5"]["THICKNESS"]) - float(raw["Metal5"]["THICKNESS"]))
    b = (c[20.0] - c[10.0]) / 10.0 - a * 30.0
    c0 = c[10.0] - a * 100.0 - b * 10.0
    print(f"\nTopMetal1 over Metal5: {a * 1e3:.3f} aF/um^2 (hand {hand * 1e3:.3f}); "
          f"constant {c0:.4f} fF (MIM shield, hand {-36.0 * hand:.4f} fF)")
    assert a == pytest.approx(hand, rel=1e-3)
    assert c0 == pytest.approx(-36.0 * hand, rel=0.02)
    for ex, _ in tm1_over_m5.values():
        assert ex.summary["cap_by_kind_fF"].get("area:TopMetal1", 0) > 0
        assert ex.unplaced_cuts == 0


def test_topmetal1_over_metal5_agrees_with_magic(tm1_over_m5):
    """Magic (kit tech) on the same structures: the a-b parasitic within 5 % (its mimcap
    type shields the plate as ours does)."""
    for side in (10.0, 30.0):
        ex, ours = tm1_over_m5[side]
        m = pex.magic_caps(pex.PEX_DIR / "structures" / f"t_tm1m5_{side:g}.gds", f"t_tm1m5_{side:g}")
        theirs = m.pair_c[("a", "b")] * 1e15
        print(f"side {side:g} um: a-b ours {ours:.3f} fF, Magic {theirs:.3f} fF")
        assert ours == pytest.approx(theirs, rel=0.05)


def test_lvs_layers_named_by_the_deck(tm1_over_m5):
    """The anonymous connectivity layers of the lvsdb are named after the kit deck's own
    connect() statements: TopMetal1 over the Metal5 plate is TopMetal1, the Metal1 label
    layer is the deck's metal1_text (8/25), and a database whose connectivity does not
    follow the deck is refused, naming the layer."""
    ex, _ = tm1_over_m5[10.0]
    lvsdb = next((pex.PEX_DIR / "t_tm1m5_10" / "lvs").glob("*.lvsdb"))
    text = lvsdb.read_text()
    names = pex.deck_layer_names(text)
    cls = pex.classify_layers(text)
    by_deck = {v: k for k, v in names.items()}
    assert cls[by_deck["topmetal1_con"]] == "TopMetal1" and cls[by_deck["metal5_con"]] == "Metal5"
    assert cls[by_deck["cont_drw"]] == "Cont" and cls[by_deck["poly_con"]] == "GatPoly"
    assert pdk.lvs_layer_sources()["metal1_text"] == (8, 25)
    geo = pex.geometry_from_lvsdb(lvsdb, pex.PEX_DIR / "structures" / "t_tm1m5_10.gds", "t_tm1m5_10")
    assert set(geo.nets["a"]) == {"TopMetal1"} and set(geo.nets["b"]) == {"Metal5"}
    assert geo.mim and set(geo.mim) == {"a"}
    # swap two layers' numbers in the connectivity: the naming no longer reproduces it
    m5, tm1 = by_deck["metal5_con"], by_deck["topmetal1_con"]
    swapped = re.sub(rf"\b({m5}|{tm1})\b", lambda m_: tm1 if m_.group(1) == m5 else m5, text)
    with pytest.raises(pex.PexError, match="connect"):
        pex.deck_layer_names(swapped)
    # a layer whose GDS source is not the deck's
    m1t = by_deck["metal1_text"]
    if re.search(rf"^\s*L\({m1t} '8/25'\)", text, re.M):
        with pytest.raises(pex.PexError, match="8/25|10/25"):
            pex.deck_layer_names(re.sub(rf"L\({m1t} '8/25'\)", f"L({m1t} '10/25')", text))


# ---------------------------------------------------------------------------
# the element
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def element():
    return pex.extract(CELL)


def test_element_netlist_has_schematic_pins_devices_and_rc(element):
    sch = xschem.element_subckt()
    assert element.pins == pex.schematic_pins(CELL, sch)
    assert element.text.splitlines()[2].split()[:2] == [".subckt", CELL]
    sch_devs = {n.lstrip("X").upper(): (m, p) for n, m, p in xschem.devices(sch)}
    ext = {d.name.upper(): d for d in element.devices}
    assert set(ext) == set(sch_devs)
    for name, d in ext.items():
        model, p = sch_devs[name]
        assert d.model == model
        assert d.params["W"] == pytest.approx(float(p["w"].rstrip("u")), rel=1e-6), name
        assert d.params["L"] == pytest.approx(float(p["l"].rstrip("u")), rel=1e-6), name
        assert d.params["AS"] > 0 and d.params["PD"] > 0
    assert element.unplaced_cuts == 0 and element.summary["islands"] == 0
    assert element.n_res > 10                      # contacts, vias, poly and wires
    ladders = [ln for ln in element.text.splitlines() if ln.startswith("R") and "vctrl_n" in ln]
    assert ladders, "the vctrl net has no resistors"
    for net in element.pins + ["inb", "x"]:
        assert element.net_c.get(net, 0) > 0.1e-15, net


def _agreement(cell, rows):
    print(f"\n{cell}: our extraction against Magic (kit tech), per net over {pex.MAGIC_MIN_FF:g} fF\n"
          + pex.agreement_table(rows))
    bad = [f"{r.net} ({r.cls}: Magic/expected {r.ratio:.3f}, tolerance ±{r.tol:.0%})" for r in rows if not r.passed]
    assert not bad, f"{cell}: nets outside their class tolerance: {bad}"


def _note_section(name, generated, how):
    from egret_taps import docsec
    from egret_taps.views import pex_note
    assert docsec.section(pex_note.NOTE, name) == generated, \
        f"docs/pex.md section {name} differs from what the code writes now: {how}"


def test_element_capacitance_agrees_with_magic():
    from egret_taps.views import pex_note
    rows = pex.compare_with_magic(pex.extraction(CELL, lumped=True), min_fF=0.0)
    assert {r.net for r in rows} >= {"vdd", "vss", "vctrl", "in", "out", "inb", "x"}   # every net is named
    _agreement(CELL, rows)
    _note_section("pex-magic-element", pex_note.element_magic_table(rows), "python -m egret_taps.views.pex_note")


@pytest.fixture(scope="module")
def dll_lumped():
    return pex.extraction("egret_dll", lumped=True)


def test_dll_capacitance_agrees_with_magic(dll_lumped):
    """Every DLL net over 1 fF in either extraction, Magic's figure against the expectation
    from our terms (its sidewall fit and gate-area term, see pex.MAGIC_CLASS_TOL), within its
    class tolerance.  vctrl (the hold node, TopMetal1 over the cap_cmim array) is among them."""
    rows = pex.compare_with_magic(dll_lumped)
    names = {r.net for r in rows}
    assert len(rows) > 100 and {"vctrl", "vbp", "tap16", "tgt_pre", "keep", "keepb"} <= names
    _agreement("egret_dll", rows)
    vctrl = next(r for r in rows if r.net == "vctrl")
    assert vctrl.ours_fF == pytest.approx(vctrl.magic_fF, rel=0.10)   # plate fringe, no false Metal5 area
    from egret_taps.views import pex_note
    _note_section("pex-magic-dll", pex_note.dll_magic_summary(rows), "python -m egret_taps.views.pex_note --dll")


def test_pex_note_coefficients_and_structures_are_current():
    from egret_taps.views import pex_note
    _note_section("pex-coefficients", pex_note.coefficients_table(), "python -m egret_taps.views.pex_note")
    rows = pex_note.structures()
    assert all(r["ok"] for r in rows), [r["structure"] for r in rows if not r["ok"]]
    _note_section("pex-structures", pex_note.structures_table(rows), "python -m egret_taps.views.pex_note")


def test_pex_note_resimulation_table_is_the_record():
    """The before/after table of docs/pex.md is what the code writes from the committed record
    (docs/pex_resim.json: the post-layout runs of the two commits it names)."""
    import json
    from egret_taps.views import pex_note
    rec = json.loads(pex_note.RESIM_RECORD.read_text())
    assert {"before", "after"} <= set(rec) and rec["before"]["commit"] != rec["after"]["commit"]
    _note_section("pex-resim", pex_note.resim_table(rec), "python -m egret_taps.views.pex_note --resim")


def test_field_solution_justifies_the_coupling_tolerance():
    """The committed field-solution record (docs/pex_field2d.json, minutes per case) beside
    our extractor and Magic on the same line pairs: ours within 10 % of the field solution at
    every spacing (the coupling class's reason), Magic's sidewall fit at least 1.5x it at
    minimum spacing (why it is translated, not trusted); the note's table is what the code
    writes from the record."""
    import json
    from egret_taps.views import pex_note
    record = json.loads(pex_note.FIELD_RECORD.read_text())
    assert [(c["layer"], c["width_um"], c["spacing_um"]) for c in record["cases"]] == list(PC.FIELD_CASES)
    rows = pex_note.field_rows(record)
    for r in rows:
        assert r["ours_c"] == pytest.approx(r["field_c"], rel=0.10), r
    smallest = min(rows, key=lambda r: r["spacing"])
    assert smallest["magic_c"] > 1.5 * smallest["field_c"], smallest
    _note_section("pex-field", pex_note.field_table(rows, record), "python -m egret_taps.views.pex_note")


def test_substitute_replaces_only_the_cell(element):
    tb = xschem.bench_netlist("egret_element_tb_chain")
    sub = pex.extracted_subckt(CELL)
    out = pex.substitute(tb, CELL, sub)
    assert len(re.findall(rf"^\.subckt {CELL}\b", out, re.M)) == 1
    # the control pFET appears as LVS extracted it: the schematic's W and L, with S/D areas
    w_sch = [float(p["w"].rstrip("u")) for n, _, p in xschem.devices(xschem.element_subckt()) if n == "XMCTL"]
    m = re.search(r"^XMCTL .*sg13_lv_pmos w=([0-9.]+)u l=0\.13u as=", out, re.M)
    assert m and w_sch and abs(float(m.group(1)) - w_sch[0]) < 1e-6 and out.count("\nC") > 50
    with pytest.raises(pex.PexError):
        pex.substitute(tb, CELL, sub.replace(f".subckt {CELL} in out", f".subckt {CELL} out in", 1))
    with pytest.raises(pex.PexError):
        pex.substitute("* no cell here\n", CELL, sub)


# ---------------------------------------------------------------------------
# re-simulation (short benches, short PVT set)
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def post_figures(element):
    from egret_taps.benches import pex_element
    return pex_element.figures(pdk.pvt_set("short"), quick=True)


@pytest.fixture(scope="module")
def pre_figures():
    from egret_taps.benches import element_delay
    return element_delay.figures(pdk.pvt_set("short"), quick=True)


def test_element_post_layout_benches_run_and_show_the_parasitics(post_figures, pre_figures, record):
    rows = spec.load()
    print("\n" + spec.table(pre_figures, rows, title="element: schematic (quick sweep, for comparison)"))
    record(post_figures, "element: extracted (stage post_layout)")
    assert {f.stage for f in post_figures} == {"post_layout"}
    keys = {(f.key, f.corner, f.part) for f in post_figures}
    short = [c.name for c in pdk.pvt_set("short")]
    want = {("t_rise_min", "typical", "")} | {(k, c, "") for k in ("tuning_ratio", "fall_shift") for c in short} \
        | {("energy_edge", c, p) for c in short for p in ("rising edge", "falling edge")}
    assert keys == want, sorted(keys ^ want)
    pre = {(f.key, f.corner): f.value for f in pre_figures}
    post = {(f.key, f.corner): f.value for f in post_figures}
    # wiring capacitance slows the rising edge (more than 2 %: the extraction is not empty)
    assert post[("t_rise_min", "typical")] > 1.02 * pre[("t_rise_min", "typical")]


def test_element_post_layout_delay_from_the_saved_waveforms_agrees_with_meas(post_figures):
    """Second method of the extracted element's delay figures (issue 17), on the run
    post_figures made (no new simulation): every point's delays read from its saved waveform and
    the three figures computed from them (egret_taps.delay_check), held to the .meas delays and
    the reported post-layout figures at each corner of the short set."""
    import json

    from egret_taps import crosscheck, delay_check
    from egret_taps.benches import _element as E
    from egret_taps.benches import element_delay
    curves = json.loads((E.OUT_DIR / "pex_element_delay_quick.json").read_text())
    figs = [f for f in post_figures if f.key in delay_check.KEYS]
    # the file is that run's: its summaries are the figures reported
    short = pdk.pvt_set("short")
    assert [(f.key, f.corner, f.value) for f in element_delay.to_figures(curves, short, stage="post_layout")] == \
        [(f.key, f.corner, f.value) for f in figs]
    checks = delay_check.same_run_checks_of_run(figs, curves, "post_layout")
    print("\n" + crosscheck.table(checks, "extracted element delay: .meas against the saved waveform (same run)"))
    assert {(c.figure, c.corner) for c in checks if c.figure in delay_check.KEYS} == {(f.key, f.corner) for f in figs}
    assert all(crosscheck.catches_factor_two(c) for c in checks)
    print(f"largest |.meas - waveform|: {max(abs(c.difference) for c in checks if c.unit == 'ps'):.2e} ps")
    crosscheck.require(checks, "extracted element delay, same run")


def test_element_post_layout_energy_second_methods(post_figures):
    """The extracted element's energy per edge against its second methods (egret_taps.energy_model:
    the charge model with the extraction's wiring capacitors, and the period's integral), on the
    run post_figures made (pex_element.figures writes it to build/element/)."""
    from egret_taps import crosscheck, energy_model
    from egret_taps.benches import _element as E
    data = json.loads((E.OUT_DIR / "pex_element_energy_quick.json").read_text())
    short = pdk.pvt_set("short")
    assert sorted(data) == sorted(c.name for c in short)
    figs = {(f.corner, f.part): f.value for f in post_figures if f.key == "energy_edge"}
    for c in short:             # the data read is the figures' own run
        assert (data[c.name]["rise_worst_fj"], data[c.name]["fall_worst_fj"]) == \
            (figs[(c.name, "rising edge")], figs[(c.name, "falling edge")])
    print("\n" + energy_model.breakdown(data))
    checks = energy_model.checks(data, "post_layout")
    print("\n" + crosscheck.table(checks, title="energy_edge (extracted, short PVT set): second methods"))
    assert all(crosscheck.catches_factor_two(c) for c in checks)
    crosscheck.require(checks, "energy_edge, post_layout")


# ---------------------------------------------------------------------------
# Extracted 16-tap line: the lock at every corner of the short set
# ---------------------------------------------------------------------------
def test_extracted_line_locks_at_fast_hot():
    """The DLL must lock the line to 2.0 ns at every corner. The slow end of the control
    range (fast-hot) is set by the bleeder and node x, where the wiring capacitance counts;
    the schematic line locks at all three corners (tests/test_line.py), and here the
    extracted line (devices, RC ladders, coupling; its tap buffers keep the tile's routing
    off the elements) must lock at fast-hot with headroom."""
    from egret_taps.benches import _line as L
    from egret_taps.benches import line_taps, pex_line
    # fast-hot only: the DLL locks the extracted line (lumped) at all three corners
    # (tests/test_dll.py), which leaves this RC-ladder run for the corner at the slow end
    data = pex_line.run_taps([pdk.FAST_HOT], group="test_pex_line_taps")
    L.write_json("test_pex_line_taps_fast_hot", data)
    print("\n== extracted line, lock loop\n" + line_taps.summary_table(data))
    for name, d in data.items():
        assert d["locked"] and abs(d["total_ps"] - 2000.0) < 1.0, f"{name}: extracted line not locked ({d['total_ps']:.1f} ps)"
        assert 0.0 < d["vctrl_lock_v"] < 0.95 * d["vdd"], f"{name}: lock at {d['vctrl_lock_v']:.3f} V, no headroom"
        steps = np.array(d["rise_step_ps"])
        assert np.all(steps > 0.9 * d["lsb_ps"]) and np.all(steps < 1.1 * d["lsb_ps"]), f"{name}: {steps}"


# ---------------------------------------------------------------------------
# Density fill: floating metal, eliminated from the capacitance network
# ---------------------------------------------------------------------------
def test_eliminate_floating_by_hand():
    """One floating node f between nodes 1 and 2 with c1, c2 and c0 to node 0 (ground):
    c12 = c1 c2 / (c1 + c2 + c0), c10 = c1 c0 / ..., c20 = c2 c0 / ... (star-mesh); no
    ground: the series combination; beside one node only: nothing; two floating nodes in a
    chain: the series of all three; unequal inputs in both orders give the same result."""
    f = "f"
    out = pex.eliminate_floating({(1, f): 2.0, (f, 2): 3.0, (0, f): 5.0, (1, 2): 0.25}, {f})
    assert out == pytest.approx({(1, 2): 0.25 + 6.0 / 10.0, (0, 1): 10.0 / 10.0, (0, 2): 15.0 / 10.0}, rel=1e-12)
    assert pex.eliminate_floating({(1, f): 2.0, (2, f): 3.0}, {f}) == pytest.approx({(1, 2): 1.2}, rel=1e-12)
    assert pex.eliminate_floating({(1, f): 2.0, (1, 2): 0.5}, {f}) == {(1, 2): 0.5}
    chain = {(1, "f"): 2.0, ("f", "g"): 3.0, ("g", 2): 4.0}
    hand = 1.0 / (1 / 2.0 + 1 / 3.0 + 1 / 4.0)
    assert pex.eliminate_floating(chain, {"f", "g"}) == pytest.approx({(1, 2): hand}, rel=1e-12)
    swapped = {(2, "f"): 2.0, ("f", "g"): 3.0, ("g", 1): 4.0}          # the same chain, ends swapped
    assert pex.eliminate_floating(swapped, {"f", "g"}) == pytest.approx({(1, 2): hand}, rel=1e-12)
    big = {(1, f): 2.0, (2, f): 30.0}
    assert pex.eliminate_floating(big, {f})[(1, 2)] == pytest.approx(60.0 / 32.0, rel=1e-12)
    assert pex.eliminate_floating({(2, f): 2.0, (1, f): 30.0}, {f})[(1, 2)] == pytest.approx(60.0 / 32.0, rel=1e-12)


@pytest.mark.parametrize("bad", [math.nan, -1e-18, math.inf])
def test_eliminate_floating_refuses_bad_caps(bad):
    with pytest.raises(pex.PexError, match="between nodes"):
        pex.eliminate_floating({(1, "f"): bad, (2, "f"): 1.0}, {"f"})
    with pytest.raises(pex.PexError, match="itself"):
        pex.eliminate_floating({(1, 1): 1.0}, set())


def _fill_caps(name, shapes, mode):
    gds = pex.structure_gds(name, shapes)
    geo = pex.geometry_from_gds(gds, name)
    text, _, _ = pex.extract_geometry(geo, ["a", "b", "sub"], pex.Options(lumped=True, fill=mode))
    return pex.pair_caps(text)


def test_floating_fill_between_plates_is_the_series_of_its_overlaps():
    """Metal1 plate a, a Metal2 fill plate and a Metal3 plate b, all S x S and aligned: the
    fill's caps are a's overlap (alpha12 S^2), b's overlap (alpha23 S^2) and its edges' fringe
    to the substrate (4 F S), so after its elimination S^2 / C_ab = 1/alpha12 + 1/alpha23 +
    4F / (alpha12 alpha23 S): the intercept over 1/S (two sizes) is the series of the two
    overlap caps per um^2, by hand (t_ox1 - t_M1)/(eps0 ER_ox1) + (t_ox2 - t_M2)/(eps0 ER_ox2)
    - the fill takes its own thickness out of the gap.  The fill's caps, kept as a node,
    are the overlaps alone (1e-3)."""
    raw = _raw_itf()
    t = lambda n: float(raw[n]["THICKNESS"])                        # noqa: E731
    er = lambda n: float(raw[n]["ER"])                              # noqa: E731
    a12 = EPS0 * er("ox1") / (t("ox1") - t("Metal1"))              # fF/um^2
    a23 = EPS0 * er("ox2") / (t("ox2") - t("Metal2"))
    y = {}
    for S in (10.0, 20.0):
        shapes = [("metal1_drw", (0, 0, S, S), "a"), ("metal3_drw", (0, 0, S, S), "b"),
                  ("metal2_filler", (0, 0, S, S), None)]
        kept = _fill_caps(f"t_fill_sand_{S:g}", shapes, "keep")
        fill = next(n for pair in kept for n in pair if n.startswith("_fill_Metal2"))
        assert kept[tuple(sorted((fill, "a")))] * 1e15 == pytest.approx(a12 * S * S, rel=1e-3)
        assert kept[tuple(sorted((fill, "b")))] * 1e15 == pytest.approx(a23 * S * S, rel=1e-3)
        assert ("a", "b") not in kept                               # b sees a only through the fill
        y[S] = S * S / (_fill_caps(f"t_fill_sand_{S:g}", shapes, "floating")[("a", "b")] * 1e15)
    slope = (y[10.0] - y[20.0]) / (1 / 10.0 - 1 / 20.0)
    inv = y[10.0] - slope / 10.0
    print(f"\nfloating Metal2 fill between Metal1 and Metal3: {1e3 / inv:.3f} aF/um^2 "
          f"(hand series {1e3 / (1 / a12 + 1 / a23):.3f}; no fill {PC.stack().area_cap('Metal3', 'Metal1'):.3f})")
    assert inv == pytest.approx(1 / a12 + 1 / a23, rel=1e-3)
    assert slope > 0                                                # the fill's fringe to the substrate


def test_fill_treatments_bound_the_floating_one():
    """Two Metal1 lines under one Metal2 fill plate: the floating fill couples them by
    c_af c_bf / (c_af + c_bf + c_fg) of the fill's own caps (kept as a node), and each line's
    total lies between the fill ignored and the fill grounded (a floating conductor raises
    the capacitance, a grounded one more)."""
    shapes = [("metal1_drw", (0, 0, 20, 2), "a"), ("metal1_drw", (0, 4, 20, 6), "b"),
              ("metal2_filler", (-1, -1, 21, 7), None)]
    c = {m: _fill_caps("t_fill_lines", shapes, m) for m in pex.FILL_MODES}
    kept = c["keep"]
    fill = next(n for pair in kept for n in pair if n.startswith("_fill"))
    caf, cbf, cfg = (kept[tuple(sorted((fill, x)))] for x in ("a", "b", "sub"))
    assert c["floating"][("a", "b")] == pytest.approx(kept.get(("a", "b"), 0.0) + caf * cbf / (caf + cbf + cfg), rel=1e-9)
    total = {m: sum(v for k, v in c[m].items() if "a" in k) for m in ("ignore", "floating", "grounded")}
    print("\nline a total [fF]: " + ", ".join(f"{m} {v * 1e15:.3f}" for m, v in total.items()))
    assert total["ignore"] < total["floating"] < total["grounded"]
    assert ("a", "b") not in c["grounded"] and not any(n.startswith("_fill") for p in c["floating"] for n in p)


def test_fill_on_a_net_and_unknown_treatment_are_errors():
    gds = pex.structure_gds("t_fill_touch", [("metal1_drw", (0, 0, 20, 2), "a"), ("metal1_filler", (0, 2, 4, 6), None)])
    with pytest.raises(pex.PexError, match="Metal1 fill touches net a"):
        pex.geometry_from_gds(gds, "t_fill_touch")
    gds = pex.structure_gds("t_fill_mode", [("metal1_drw", (0, 0, 20, 2), "a"), ("metal2_filler", (0, 0, 4, 4), None)])
    geo = pex.geometry_from_gds(gds, "t_fill_mode")
    with pytest.raises(pex.PexError, match="unknown fill treatment 'shorted'"):
        pex.extract_geometry(geo, ["a", "sub"], pex.Options(lumped=True, fill="shorted"))


FILL_STRUCTURES = {
    # two Metal1 lines under a Metal2 fill plate
    "lines": [("metal1_drw", (0, 0, 20, 2), "a"), ("metal1_drw", (0, 4, 20, 6), "b"),
              ("metal2_filler", (-1, -1, 21, 7), None)],
    # Metal2 fill between Metal1 and Metal3 plates
    "plates": [("metal1_drw", (0, 0, 20, 20), "a"), ("metal3_drw", (0, 0, 20, 20), "b"),
               ("metal2_filler", (0, 0, 20, 20), None)],
    # GatPoly fill crossing Activ fill under the two lines (a gate on the substrate)
    "poly": [("metal1_drw", (0, 0, 20, 2), "a"), ("metal1_drw", (0, 4, 20, 6), "b"),
             ("activ_filler", (0, -2, 5, 8), None), ("gatpoly_filler", (2, -2.2, 3, 8.2), None)],
}


@pytest.mark.parametrize("name", sorted(FILL_STRUCTURES))
def test_magic_loses_what_lies_over_fill_and_the_drawn_copy_restores_it(name):
    """Magic reads the filler layers as its fill types, which shield but carry no
    capacitance rule: on the Metal2 fill between plates, b (over the fill) keeps only its
    fringe.  On the copy with the fill drawn (magic_fill_copy) and reduced as ours
    (magic_filled_net_caps), Magic's nets are within 20 % of ours."""
    gds = pex.structure_gds(f"t_mfill_{name}", FILL_STRUCTURES[name])
    geo = pex.geometry_from_gds(gds, f"t_mfill_{name}")
    text, _, _ = pex.extract_geometry(geo, ["a", "b", "sub"], pex.Options(lumped=True))
    ours = pex.net_caps(text)
    copy = pex.PEX_DIR / "structures" / f"t_mfill_{name}_drawn.gds"
    fill = pex.magic_fill_copy(gds, f"t_mfill_{name}", copy)
    assert set(fill.values()) == ({"grounded"} if name == "poly" else {"floating"})
    filled = pex.magic_filled_net_caps(pex.magic_caps(copy, f"t_mfill_{name}"), fill, "sub")
    drawn = pex.magic_caps(gds, f"t_mfill_{name}").net_c
    for n in ("a", "b"):
        print(f"{name} {n}: ours {ours[n] * 1e15:.3f} fF, Magic (fill drawn) {filled[n] * 1e15:.3f}, "
              f"Magic (fill types) {drawn[n] * 1e15:.3f}")
        assert filled[n] == pytest.approx(ours[n], rel=0.2), n
    if name == "plates":
        assert drawn["b"] < 0.25 * ours["b"]


def test_eliminate_floating_floor_moves_small_couplings_to_ground():
    """Couplings through fill below the floor go from both their nodes to ground: every
    other node keeps its total; at the floor itself the coupling stays."""
    caps = {(1, "f"): 1.0, (2, "f"): 1e-3, (0, "f"): 10.0}
    exact = pex.eliminate_floating(caps, {"f"})
    c12 = exact[(1, 2)]
    floored = pex.eliminate_floating(caps, {"f"}, ground=0, c_floor=c12 * (1 + 1e-3))
    kept = pex.eliminate_floating(caps, {"f"}, ground=0, c_floor=c12 * (1 - 1e-3))
    assert (1, 2) not in floored and kept[(1, 2)] == pytest.approx(c12, rel=1e-12)
    for node in (1, 2):
        tot = lambda d: sum(v for k, v in d.items() if node in k)      # noqa: E731
        assert tot(floored) == pytest.approx(tot(exact), rel=1e-12)


def test_magic_net_names_are_not_ladder_nodes():
    """Our RC ladder nodes are net_n<k>; a Magic node is a net whatever its name (the label
    of net mux.rep7.n1 is mux_rep7_n1): magic_caps keeps it apart from mux_rep7."""
    text = "C1 mux_rep7 vss 1f\nC2 mux_rep7_n1 vss 2f\nC3 a_n1 a_n2 5f\n"
    assert pex.net_caps(text) == pytest.approx({"mux_rep7": 3e-15, "vss": 3e-15})
    assert pex.net_caps(text, ladders=False) == pytest.approx(
        {"mux_rep7": 1e-15, "mux_rep7_n1": 2e-15, "vss": 3e-15, "a_n1": 5e-15, "a_n2": 5e-15})
    assert pex.pair_caps(text, ladders=False)[("mux_rep7_n1", "vss")] == pytest.approx(2e-15)
    assert ("a", "a") not in pex.pair_caps(text) and ("a_n1", "a_n2") in pex.pair_caps(text, ladders=False)


@pytest.mark.parametrize("magic_pass,flags,want_rc,called", [
    (True, [], 0, True), (False, [], 1, True), (False, ["--no-magic"], 0, False)])
def test_signoff_runs_the_tile_magic_comparison(monkeypatch, tmp_path, magic_pass, flags, want_rc, called):
    """layout.signoff compares the LVS-clean tile with Magic and fails on a net outside its
    class (the comparison itself replaced here: it takes minutes); --no-magic skips it."""
    from egret_taps.layout import checks, signoff
    lvs = checks.LvsResult("egret_tile", True, "match", tmp_path, 1.0)
    fake = {"egret_tile": signoff.CellResult("egret_tile", 1.0, (0, 0, 1, 1), lvs=lvs)}
    monkeypatch.setattr(signoff, "run_all", lambda names=None, mp=None: fake)
    seen = []
    monkeypatch.setattr(pex, "compare_tile_with_magic",
                        lambda *a, **k: seen.append(1) or {"summary": {"pass": magic_pass}})
    assert signoff.main(["egret_tile"] + flags) == want_rc
    assert bool(seen) == called


def test_magic_expectation_with_fill_is_reduced_like_the_extraction():
    """On a network with floating fill the expectation of Magic's figure is summed per pair
    and reduced over the fill as the extraction is: our totals equal the extracted net
    totals, and a Metal1 line beside a Metal1 fill square at 0.5 um has its coupling
    translated with Magic's sidewall fit before the fill is eliminated (expected > ours)."""
    shapes = [("metal1_drw", (0, 0, 20, 0.5), "a"), ("metal1_filler", (0, 1.0, 20, 3.0), None),
              ("metal2_drw", (0, 0, 20, 4.0), "b")]
    gds = pex.structure_gds("t_fill_expect", shapes)
    geo = pex.geometry_from_gds(gds, "t_fill_expect")
    text, _, network = pex.extract_geometry(geo, ["a", "b", "sub"], pex.Options(lumped=True))
    assert network.floating and any(side is not None for side in network.cap_side)
    e = pex.magic_expectation(network, geo, ["a", "b", "sub"])
    ours = pex.net_caps(text)
    assert not any(k.startswith("_fill") or k.startswith("~") for k in e)
    for n in ("a", "b"):
        assert e[n]["ours_fF"] == pytest.approx(ours[n] * 1e15, rel=1e-5), n     # the text keeps 6 digits
    assert e["a"]["expected_fF"] > e["a"]["ours_fF"]
