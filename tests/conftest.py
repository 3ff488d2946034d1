"""Session-wide pieces of the test suite.

The ledger: every bench test records the figures it measured (`record` fixture) and every
test's outcome is kept, so that tests/test_unmet.py, which runs last, can compute the truth
of this run (egret_taps.unmet) and hold spec/unmet.yaml against it.

The run's ledger file: a session of the whole suite (every tests/test_*.py collected, nothing
deselected) writes build/ledger/run.json (egret_taps.release.RunRecorder) with the commit it
ran on and whether the tree was clean, once the list is computed and again at its end; the
release gate (make release) and .ci/run's closing print read it.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from egret_taps import release, spec, unmet

LEDGER = unmet.Ledger()
RUN = release.RunRecorder()
LAST = "tests/test_unmet.py::"        # judged after every other test of the session


def pytest_collection_modifyitems(session, config, items):
    last = [i for i in items if i.nodeid.startswith(LAST)]
    items[:] = [i for i in items if not i.nodeid.startswith(LAST)] + last
    LEDGER.collected = [i.nodeid for i in items]


def pytest_runtest_logreport(report):
    LEDGER.outcome(report.nodeid, report.when, report.outcome)


def pytest_sessionstart(session):
    RUN.start()                       # the git state before any test ran


def pytest_deselected(items):
    RUN.deselected += len(items)      # -k, --lf, --deselect: a partial session


def pytest_collection_finish(session):
    root = Path(session.config.rootpath)
    files = [p.relative_to(root).as_posix() for p in sorted(Path(__file__).parent.glob("test_*.py"))]
    RUN.collected([i.nodeid for i in session.items], files, list(session.config.args))


def pytest_sessionfinish(session, exitstatus):
    RUN.finish(LEDGER, int(exitstatus))


@pytest.fixture(scope="session")
def run_record() -> release.RunRecorder:
    return RUN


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
