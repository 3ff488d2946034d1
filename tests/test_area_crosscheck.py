"""Areas three ways on STORED results (egret_taps.layout.area_check; the CI run of the same
checks is tests/test_views.py::test_areas_three_ways). The fixture
tests/cases/second_methods/areas.json is one real measurement (its "made_by" names the command
and commit): the bench's element area and tile sides, the GDS read back, the LEF SIZE and the
datasheet's per-corner table. Here it is tampered with the ways a figure goes wrong: the tile's
width and height swapped, an area doubled, a stale datasheet figure (an older layout's), a
datasheet that does not show the row; each must fail the checks it concerns and no other, and
the untampered fixture must pass. No layout is built but the element (0.1 s) where the
committed-datasheet check needs it."""
from __future__ import annotations

import copy
import json
import math

import pytest

from egret_taps import crosscheck as X
from egret_taps import spec
from egret_taps.layout import area_check as A

STORED = json.loads(A.FIXTURE.read_text())
# an older layout's figures (docs/egret_tile.lef at commit 0d10794: SIZE 297.5 BY 279.695;
# the element at commit 79b7d94: 35.3 um^2)
STALE_TILE_HEIGHT, STALE_ELEMENT_AREA = 279.69, 35.3


def stored() -> dict:
    """The fixture, its datasheet values parsed from its stored table (the parser runs)."""
    m = copy.deepcopy(STORED)
    m["datasheet"] = A.datasheet_values(m["datasheet_table"])
    return m


def failing(m: dict) -> set[tuple[str, str, str]]:
    """(figure, part, second method) of every check of `m` that fails."""
    return {(c.figure, c.part, c.second_method.split()[0]) for c in A.checks(m) if not c.passed}


def _replace_value(table: str, display: str, part: str, new: str) -> str:
    """The per-corner table with the value cell of (display, part) replaced."""
    out = []
    hit = 0
    for ln in table.splitlines():
        cells = ln.split(" | ")
        if ln.startswith(f"| {display} | {part} |"):
            cells[5] = new
            hit += 1
            ln = " | ".join(cells)
        out.append(ln)
    assert hit == 1, (display, part)
    return "\n".join(out) + "\n"


ROWS = spec.load()
EL, TI = ROWS[A.ELEMENT].display, ROWS[A.TILE].display
ALL = {(A.ELEMENT, "element area"), (A.TILE, "tile width (x)"), (A.TILE, "tile height (y)")}


def test_fixture_names_its_maker_and_its_table_parses_to_its_values():
    assert STORED["made_by"].startswith("python -m egret_taps.layout.area_check --record (commit ")
    assert A.datasheet_values(STORED["datasheet_table"]) == STORED["datasheet"]
    assert set(STORED["bench"]) == {"element_area", "tile_core_area/width", "tile_core_area/height"}


def test_untampered_passes_and_every_check_tells_a_factor_of_two():
    checks = A.checks(stored())
    print("\n" + X.table(checks, "areas (stored)"))
    assert len(checks) == 9
    assert all(X.catches_factor_two(c) for c in checks)
    X.require(checks, "areas (stored)")
    # each figure by each of the three second methods
    assert {(c.figure, c.part, c.second_method.split()[0]) for c in checks} == \
        {(f, p, meth) for f, p in ALL for meth in ("GDS", "LEF", "datasheet")}


def test_tile_width_and_height_swapped_in_the_bench_fails_every_tile_check():
    m = stored()
    b = m["bench"]
    b["tile_core_area/width"], b["tile_core_area/height"] = b["tile_core_area/height"], b["tile_core_area/width"]
    assert failing(m) == {(A.TILE, p, meth) for p in ("tile width (x)", "tile height (y)")
                          for meth in ("GDS", "LEF", "datasheet")}


@pytest.mark.parametrize("method", ["gds", "lef"])
def test_sides_swapped_in_the_gds_or_the_lef_fail_that_method(method):
    m = stored()
    m[method]["tile"] = m[method]["tile"][::-1]
    name = {"gds": "GDS", "lef": "LEF"}[method]
    assert failing(m) == {(A.TILE, "tile width (x)", name), (A.TILE, "tile height (y)", name)}


def test_sides_swapped_in_the_datasheet_fail_its_checks():
    m = stored()
    t = m["datasheet_table"]
    w, h = STORED["datasheet"]["tile_core_area/width"], STORED["datasheet"]["tile_core_area/height"]
    t = _replace_value(t, TI, "width", f"{h:.4g} um")
    t = _replace_value(t, TI, "height", f"{w:.4g} um")
    m["datasheet"] = A.datasheet_values(t)
    assert failing(m) == {(A.TILE, "tile width (x)", "datasheet"), (A.TILE, "tile height (y)", "datasheet")}


def test_element_area_doubled_in_the_bench_fails_all_three():
    m = stored()
    m["bench"]["element_area"] *= 2
    assert failing(m) == {(A.ELEMENT, "element area", meth) for meth in ("GDS", "LEF", "datasheet")}


@pytest.mark.parametrize("method", ["gds", "lef"])
def test_element_side_doubled_in_the_gds_or_the_lef_fails_that_method(method):
    m = stored()
    m[method]["element"][0] *= 2
    assert failing(m) == {(A.ELEMENT, "element area", {"gds": "GDS", "lef": "LEF"}[method])}


def test_element_area_doubled_in_the_datasheet_fails_its_check():
    m = stored()
    v = STORED["datasheet"]["element_area"]
    m["datasheet"] = A.datasheet_values(_replace_value(m["datasheet_table"], EL, "-", f"{2 * v:.4g} um^2"))
    assert failing(m) == {(A.ELEMENT, "element area", "datasheet")}


def test_stale_datasheet_figures_fail():
    """The datasheet of an older layout: the tile's height 279.69 um (width unchanged) and the
    element's 35.3 um^2: exactly those two checks fail."""
    m = stored()
    t = _replace_value(m["datasheet_table"], TI, "height", f"{STALE_TILE_HEIGHT:.4g} um")
    t = _replace_value(t, EL, "-", f"{STALE_ELEMENT_AREA:.4g} um^2")
    m["datasheet"] = A.datasheet_values(t)
    assert failing(m) == {(A.TILE, "tile height (y)", "datasheet"), (A.ELEMENT, "element area", "datasheet")}


def test_a_datasheet_that_does_not_show_a_row_fails_it():
    m = stored()
    m["datasheet"] = A.datasheet_values("\n".join(ln for ln in m["datasheet_table"].splitlines()
                                                  if not ln.startswith(f"| {EL} |")) + "\n")
    assert "element_area" not in m["datasheet"]
    assert failing(m) == {(A.ELEMENT, "element area", "datasheet")}
    c = next(c for c in A.checks(m) if c.second_method.startswith("datasheet") and c.figure == A.ELEMENT)
    assert math.isnan(c.second) and not c.passed


@pytest.mark.parametrize("text, match", [
    ("# datasheet\n\nno table\n", "no section"),
    (A.PER_CORNER_HEADING + "\n\n| figure | stage | value |\n|---|---|---|\n", "lacks the heads"),
])
def test_datasheet_parser_refuses_what_it_cannot_read(text, match):
    with pytest.raises(A.AreaCheckError, match=match):
        A.datasheet_areas(text)


def test_datasheet_parser_refuses_a_row_shown_twice_and_a_value_that_is_no_number():
    t = STORED["datasheet_table"]
    line = next(ln for ln in t.splitlines() if ln.startswith(f"| {EL} |"))
    with pytest.raises(A.AreaCheckError, match="twice"):
        A.datasheet_areas(t + line + "\n")
    with pytest.raises(A.AreaCheckError, match="no number"):
        A.datasheet_areas(_replace_value(t, EL, "-", "big um^2"))
    with pytest.raises(A.AreaCheckError, match="corner 'typical'"):
        A.datasheet_areas(t.replace(f"| {EL} | - | post-layout (post_layout) | layout |",
                                    f"| {EL} | - | post-layout (post_layout) | typical |"))
    # a value the generator prints as NaN is read as NaN (the check then fails)
    assert math.isnan(A.datasheet_areas(_replace_value(t, EL, "-", "NaN um^2"))[(A.ELEMENT, "")])


def test_lef_size_reader():
    text = "VERSION 5.7 ;\nMACRO m\n  CLASS BLOCK ;\n  SIZE 10.5 BY 20.25 ;\nEND m\nEND LIBRARY\n"
    assert A.lef_size(text, "m") == (10.5, 20.25)
    with pytest.raises(A.AreaCheckError, match="no MACRO x"):
        A.lef_size(text, "x")
    with pytest.raises(A.AreaCheckError, match="no SIZE"):
        A.lef_size(text.replace("  SIZE 10.5 BY 20.25 ;\n", ""), "m")


# ---------------------------------------------------------------------------
# The committed datasheet's areas (an evidence check of the datasheet item)
# ---------------------------------------------------------------------------
def _datasheet_of(tmp_path, width_height_area) -> "Path":
    w, h, a = width_height_area
    figs = [spec.Figure(A.ELEMENT, "layout", a, stage="post_layout"),
            spec.Figure(A.TILE, "layout", w, stage="post_layout", part="width"),
            spec.Figure(A.TILE, "layout", h, stage="post_layout", part="height")]
    path = tmp_path / "datasheet.md"
    path.write_text(A.rendered_datasheet(figs, ROWS))
    return path


def _layout_now():
    from egret_taps.layout import element as E
    from egret_taps.layout import primitives as P
    from egret_taps.views import lef
    w, h = A.lef_size(lef.DOCS.read_text(), "egret_tile")
    return round(w, 2), round(h, 2), E.area_um2(E.element(P.new_layout()))


def test_committed_datasheet_check_passes_a_current_datasheet_and_fails_a_stale_one(tmp_path):
    w, h, a = _layout_now()
    ok, why = A.committed_datasheet_current(_datasheet_of(tmp_path, (w, h, a)))
    assert ok, why
    ok, why = A.committed_datasheet_current(_datasheet_of(tmp_path, (w, STALE_TILE_HEIGHT, a)))
    assert not ok and "tile_core_area/height" in why and "width" not in why, why
    ok, why = A.committed_datasheet_current(_datasheet_of(tmp_path, (h, w, a)))        # sides swapped
    assert not ok and "tile_core_area/width" in why and "tile_core_area/height" in why, why
    ok, why = A.committed_datasheet_current(_datasheet_of(tmp_path, (w, h, 2 * a)))
    assert not ok and "element_area" in why and "tile" not in why, why


def test_committed_datasheet_check_fails_without_its_inputs(tmp_path):
    ok, why = A.committed_datasheet_current(tmp_path / "none.md")
    assert not ok and "none.md missing" in why
    old = tmp_path / "old.md"
    old.write_text("# egret-taps datasheet\n\n## Every figure\n\n| figure | value |\n|---|---|\n")
    ok, why = A.committed_datasheet_current(old)
    assert not ok and "old.md" in why and "no section" in why, why
    w, h, a = _layout_now()
    ok, why = A.committed_datasheet_current(_datasheet_of(tmp_path, (w, h, a)), tmp_path / "none.lef")
    assert not ok and "none.lef missing" in why


def test_the_datasheet_item_names_the_area_check():
    """spec/items.yaml's datasheet item is built only while the committed datasheet shows the
    layout's areas; the check runs by its name (as the unmet list runs it)."""
    from egret_taps import unmet
    ref = "egret_taps.layout.area_check:committed_datasheet_current"
    assert ref in unmet.load_items()["view_datasheet"]["checks"]
    ok, why = unmet.run_check(ref)
    print(f"committed datasheet: {'current' if ok else why}")
    assert isinstance(ok, bool) and (ok or why)
