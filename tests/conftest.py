"""Session-wide pieces of the test suite.

The ledger: every bench test records the figures it measured (`record` fixture) and every
test's outcome is kept, so that tests/test_unmet.py, which runs last, can compute the truth
of this run (egret_taps.unmet) and hold spec/unmet.yaml against it.
"""
from __future__ import annotations

import pytest

from egret_taps import spec, unmet

LEDGER = unmet.Ledger()
LAST = "tests/test_unmet.py::"        # judged after every other test of the session


def pytest_collection_modifyitems(session, config, items):
    last = [i for i in items if i.nodeid.startswith(LAST)]
    items[:] = [i for i in items if not i.nodeid.startswith(LAST)] + last
    LEDGER.collected = [i.nodeid for i in items]


def pytest_runtest_logreport(report):
    LEDGER.outcome(report.nodeid, report.when, report.outcome)


@pytest.fixture(scope="session")
def ledger() -> unmet.Ledger:
    return LEDGER


@pytest.fixture
def record(ledger):
    """record(figures, title=''): judge the figures against the spec, print them beside their
    limits and keep them in the session's ledger. Returns the judged dicts. A figure that
    fails is not a test failure here: tests/test_unmet.py holds it against spec/unmet.yaml."""
    rows = spec.load()

    def _record(figures, title: str = "") -> list[dict]:
        judged = ledger.record(list(figures), rows)
        print("\n" + spec.table(list(figures), rows, title=title))
        return judged
    return _record


@pytest.fixture(scope="session")
def tile_gds():
    """(GDS, reference netlist) of the tile, built once per session: build/layout/
    fixture_egret_tile.gds (egret_taps.layout.tile.tile) and fixture_egret_tile_ref.cdl
    (tile.tile_netlist(), as xschem writes it: lvs_check cleans it for the kit reader)."""
    import time

    from egret_taps import pdk
    from egret_taps.layout import primitives as P
    from egret_taps.layout import tile as T

    t0 = time.time()
    ly = P.new_layout()
    T.tile(ly)
    out = pdk.BUILD / "layout"
    out.mkdir(parents=True, exist_ok=True)
    gds, cdl = out / "fixture_egret_tile.gds", out / "fixture_egret_tile_ref.cdl"
    ly.write(str(gds))
    cdl.write_text(T.tile_netlist())
    print(f"\ntile GDS and reference built in {time.time() - t0:.1f} s")
    return gds, cdl
