"""Every mutation in tests/mutations is caught: applied to a copy of the repository, the cheap
tests it names fail there (for a test failure, not a collection error), and the same tests
pass on an unmutated copy. The copies live in a run folder of this session under
build/mutations (one per session, so two sessions never share a copy), removed at the end."""
from __future__ import annotations

import os
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import faults
import mutations as M
import pytest

from egret_taps import pdk

OUT = pdk.BUILD / "mutations"
WORKERS = int(os.environ.get("EGRET_WORKERS") or os.cpu_count() or 1)



@pytest.fixture(scope="module")
def runs() -> dict:
    """{mutation: (exit code, output, failed ids)}, and '' for the unmutated copy running the
    union of the must-fail tests; in parallel, one copy each."""
    names = M.names()
    assert names, "no mutation in tests/mutations"
    OUT.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(prefix="run_", dir=OUT) as tmp:
        yield _all(names, Path(tmp))


def _all(names: list[str], out: Path) -> dict:
    every = sorted({t for n in names for t in M.load(n).must_fail})

    def clean():
        return "", M.run_tests(M.copy_tree(out / "_unmutated"), every)

    def one(n):
        root = M.copy_tree(out / n.removesuffix(".diff"))
        m = M.load(n)
        M.apply(m, root)
        return n, M.run_tests(root, m.must_fail)
    with ThreadPoolExecutor(max_workers=WORKERS) as ex:
        futs = [ex.submit(clean)] + [ex.submit(one, n) for n in names]
        return dict(f.result() for f in futs)


def test_the_must_fail_tests_pass_on_an_unmutated_copy(runs):
    rc, out, failed = runs[""]
    assert rc == 0 and not failed, f"on the unmutated copy (exit {rc}):\n{out[-3000:]}"


@pytest.mark.parametrize("name", M.names())
def test_mutation_is_caught(runs, name):
    m = M.load(name)
    rc, out, failed = runs[name]
    print(f"\n{name}: {m.description.splitlines()[0]}\n  failed: {failed}")
    assert rc == 1, f"{name}: exit {rc} (1 = tests failed; 0 = the mutation survived; >1 = an error, " \
                    f"not a test failure):\n{out[-3000:]}"
    missed = [t for t in m.must_fail if not any(f == t or f.startswith(t + "[") for f in failed)]
    assert not missed, f"{name}: these tests passed on the mutation: {missed}\n{out[-3000:]}"


def test_a_mutation_file_names_its_files_and_tests(tmp_path, monkeypatch):
    (tmp_path / "x.diff").write_text("about\nmust fail: tests/a.py::t\n--- a/spec/x.yaml\n+++ b/spec/x.yaml\n"
                                     "@@ -1 +1 @@\n-a\n+b\n")
    (tmp_path / "y.diff").write_text("no test named\n--- a/spec/x.yaml\n+++ b/spec/x.yaml\n@@ -1 +1 @@\n-a\n+b\n")
    monkeypatch.setattr(M, "HERE", tmp_path)
    m = M.load("x.diff")
    assert m.must_fail == ["tests/a.py::t"] and list(m.files) == ["spec/x.yaml"] and m.description == "about"
    with pytest.raises(ValueError, match="must fail"):
        M.load("y.diff")
    root = tmp_path / "copy"
    (root / "spec").mkdir(parents=True)
    (root / "spec" / "x.yaml").write_text("c\n")
    with pytest.raises(faults.FaultDoesNotApply, match="occurs 0 times"):
        M.apply(m, root)
    (root / "spec" / "x.yaml").write_text("a\n")
    M.apply(m, root)
    assert (root / "spec" / "x.yaml").read_text() == "b\n"
