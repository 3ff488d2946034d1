"""Planted faults live in tests/faults (a diff on a netlist copy or a KLayout script on a GDS
copy), never in the product: no module under egret_taps/ keeps a fault switch (a parameter
or a table of faults), every fault file is planted by a test, and the diff applier is strict
(a hunk must occur exactly once, so a fault cannot silently plant nothing or plant twice).
The faults themselves are caught in tests/test_element.py, test_dll.py, test_line.py,
test_layout_cells.py and test_lvs_damage.py."""
from __future__ import annotations

import ast
import re
from pathlib import Path

import faults
import pytest

from egret_taps import pdk, unmet

PACKAGE = pdk.REPO / "egret_taps"
TESTS = pdk.REPO / "tests"
# a parameter or a module / class name that switches a fault on: the old switches were
# poly_fault, cut_vctrl, cut_vctrl_at, short_out, ring, tie, cp_ring, fault and FAULTS
# (case matters: DEFAULT_PARAMS and CUT_LAYERS are not switches)
SWITCH = re.compile(r"(^|_)(fault|FAULT)S?(_|$)|sabotage|^cut_|^short_|^(cp_)?ring$|^tie$")


def fault_switches(source: str, where: str = "") -> list[str]:
    """Names in `source` (Python) that look like a fault switch: function parameters and
    module- or class-level assignment targets matching SWITCH."""
    found = []
    tree = ast.parse(source)
    for node in ast.walk(tree):
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)):
            a = node.args
            for arg in a.posonlyargs + a.args + a.kwonlyargs + [x for x in (a.vararg, a.kwarg) if x]:
                if SWITCH.search(arg.arg):
                    found.append(f"{where}:{node.lineno}: parameter {arg.arg}")
    for scope in [tree] + [n for n in ast.walk(tree) if isinstance(n, ast.ClassDef)]:
        for node in scope.body:
            targets = node.targets if isinstance(node, ast.Assign) else \
                [node.target] if isinstance(node, ast.AnnAssign) else []
            for t in targets:
                for n in ast.walk(t):
                    if isinstance(n, ast.Name) and SWITCH.search(n.id):
                        found.append(f"{where}:{node.lineno}: name {n.id}")
    return found


def test_no_module_of_the_product_keeps_a_fault_switch():
    files = sorted(PACKAGE.rglob("*.py"))
    assert len(files) > 30
    found = [f for p in files for f in fault_switches(p.read_text(), str(p.relative_to(pdk.REPO)))]
    assert not found, "fault switches in the product: " + "; ".join(found)


@pytest.mark.parametrize("source", [
    "def draw(sk, devs, cut_vctrl=False):\n    pass\n",
    "def element(ly, *, poly_fault: bool = False):\n    pass\n",
    "def cp(ly, text=None, ring=True, tie=True):\n    pass\n",
    "def dll_lock(corner, fault=None):\n    pass\n",
    "FAULTS = {'t_early': lambda t: t}\n",
    "class Bench:\n    FAULT_TABLE: dict = {}\n",
    "f = lambda text, short_out=False: text\n",
])
def test_the_switch_scan_finds_each_kind_of_switch(source):
    assert fault_switches(source), source


def test_the_switch_scan_passes_ordinary_names():
    assert not fault_switches("def lock(corner, t_stop=1e-6, *, edit=None, label=''):\n    ring_box = 1\n"
                              "DEFAULT_PARAMS = {}\n")


def test_every_fault_file_is_planted_by_a_test_and_listed():
    files = sorted(p.name for p in faults.HERE.iterdir() if p.suffix in (".diff", ".py") and p.name != "__init__.py")
    assert len(files) >= 9
    tests = "\n".join(p.read_text() for p in TESTS.glob("test_*.py"))
    unused = [f for f in files if f'"{f}"' not in tests]
    assert not unused, f"fault files no test plants: {unused}"
    items = unmet.load_items()
    listed = {f for it in items.values() if it["kind"] == "planted_fault" for f in it.get("files") or []}
    assert {f"tests/faults/{f}" for f in files} == listed, "the planted-fault items name their fault files"


def test_each_diff_has_a_description_and_hunks():
    for p in faults.HERE.glob("*.diff"):
        head = p.read_text().split("\n--- ", 1)[0]
        assert len(head.split()) > 20, f"{p.name}: say what the fault is and what must catch it"
        assert faults.hunks(p.read_text())


# ---------------------------------------------------------------------------
# the applier
# ---------------------------------------------------------------------------
DIFF = "about\n--- a\n+++ b\n@@ -1,2 +1,2 @@\n keep\n-old\n+new\n"


def _fault(tmp_path, monkeypatch, text=DIFF):
    (tmp_path / "x.diff").write_text(text)
    monkeypatch.setattr(faults, "HERE", tmp_path)


def test_patch_applies_once_by_content(tmp_path, monkeypatch):
    _fault(tmp_path, monkeypatch)
    assert faults.patch_text("a\nkeep\nold\nz\n", "x.diff") == "a\nkeep\nnew\nz\n"
    with pytest.raises(faults.FaultDoesNotApply, match="occurs 0 times"):
        faults.patch_text("a\nkeep\nnew\nz\n", "x.diff")


def test_patch_refuses_an_ambiguous_place(tmp_path, monkeypatch):
    _fault(tmp_path, monkeypatch)
    with pytest.raises(faults.FaultDoesNotApply, match="occurs 2 times"):
        faults.patch_text("keep\nold\nkeep\nold\n", "x.diff")


def test_a_missing_fault_file_is_an_error_naming_it(tmp_path, monkeypatch):
    monkeypatch.setattr(faults, "HERE", tmp_path)
    with pytest.raises(FileNotFoundError, match="nothere.diff"):
        faults.patch_text("x\n", "nothere.diff")


def test_a_diff_without_hunks_is_an_error():
    with pytest.raises(ValueError, match="no hunk"):
        faults.hunks("--- a\n+++ b\n")


def test_plant_gds_never_edits_the_original(tmp_path):
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.create_cell("top")
    src = tmp_path / "a.gds"
    ly.write(str(src))
    with pytest.raises(ValueError, match="must not be the original"):
        faults.plant_gds(src, src, "guard_ring_deleted.py", "top")
    with pytest.raises(faults.FaultDoesNotApply, match="no cell nokit_top"):
        faults.plant_gds(src, tmp_path / "b.gds", "guard_ring_deleted.py", "nokit_top")
    with pytest.raises(faults.FaultDoesNotApply, match="no egret_dll_cp"):
        faults.plant_gds(src, tmp_path / "c.gds", "guard_ring_deleted.py", "top")
    assert Path(src).read_bytes() == (tmp_path / "a.gds").read_bytes()
