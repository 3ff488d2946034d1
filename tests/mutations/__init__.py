"""Mutations of the tree that a gate must catch: one file each, applied to a copy of the
repository, never to the tree itself.

A mutation file is a unified diff against repository files (``--- a/<path>`` / ``+++
b/<path>`` per file; hunks are found by their text, as for the planted faults), preceded by
a description and one or more lines

    must fail: tests/<file>.py::<test>

naming the cheap tests that must fail on the mutated copy (and pass on an unmutated copy).
tests/test_mutations.py copies the tracked files to <run folder>/<name>/repo, the run folder
a fresh one under build/mutations for each session (beside each copy a
link `shared` to the folder the specification lives in, so `../shared` resolves as it does
for the repository), applies the diff and runs those tests there with pytest; the copy's
own egret_taps is the one imported (the working directory comes first on sys.path).
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import faults

HERE = Path(__file__).resolve().parent
REPO = HERE.parent.parent
_FILE = re.compile(r"^--- a/(\S+)\s*$")
_MUST = re.compile(r"^must fail:\s*(.+?)\s*$")       # a node id (it may hold blanks in [...])


@dataclass
class Mutation:
    name: str
    description: str
    files: dict[str, str]          # repository path -> its part of the diff
    must_fail: list[str]           # pytest node ids


def names() -> list[str]:
    return sorted(p.name for p in HERE.glob("*.diff"))


def load(name: str) -> Mutation:
    p = HERE / name
    if not p.is_file():
        raise FileNotFoundError(f"mutation {name}: no file tests/mutations/{name}")
    text = p.read_text()
    head, files, cur = [], {}, None
    for ln in text.splitlines():
        m = _FILE.match(ln)
        if m:
            cur = m.group(1)
            if cur in files:
                raise ValueError(f"{name}: {cur} has two sections")
            files[cur] = ""
        elif cur is None:
            head.append(ln)
        else:
            files[cur] += ln + "\n"
    must = [m.group(1) for m in map(_MUST.match, head) if m]
    if not files or not must:
        raise ValueError(f"{name}: needs at least one `--- a/<path>` section and one `must fail:` line")
    desc = "\n".join(ln for ln in head if not _MUST.match(ln)).strip()
    return Mutation(name, desc, files, must)


def tracked() -> list[str]:
    """The repository's tracked files (what a clean clone holds)."""
    out = subprocess.run(["git", "ls-files", "-z"], cwd=REPO, capture_output=True, check=True)
    return [f for f in out.stdout.decode().split("\0") if f]


def copy_tree(dst: Path) -> Path:
    """A fresh copy of the tracked files at dst/repo (dst emptied first); returns dst/repo."""
    dst = Path(dst)
    if dst.exists():
        shutil.rmtree(dst)
    root = dst / "repo"
    for f in tracked():
        src = REPO / f
        if src.is_file():
            (root / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, root / f)
    shared = REPO.parent / "shared"
    if shared.is_dir():
        os.symlink(shared, dst / "shared")
    return root


def apply(m: Mutation, root: Path) -> None:
    """Apply the mutation to the copy at `root` (each hunk found exactly once by its text)."""
    for rel, diff in m.files.items():
        f = root / rel
        if not f.is_file():
            raise faults.FaultDoesNotApply(f"{m.name}: no file {rel} in the copy")
        f.write_text(faults.apply_diff(f.read_text(), diff, f"{m.name} ({rel})"))


def run_tests(root: Path, node_ids: list[str]) -> tuple[int, str, list[str]]:
    """pytest on `node_ids` in the copy: (exit code, output, the node ids reported failed)."""
    env = {**os.environ, "PDK": "ihp-sg13g2", "PYTHONDONTWRITEBYTECODE": "1"}
    env.pop("PYTHONPATH", None)
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rf", "-p", "no:cacheprovider", *node_ids],
                       cwd=root, env=env, capture_output=True, text=True)
    out = p.stdout + p.stderr
    failed = re.findall(r"^FAILED (.+?)(?: - .*)?$", out, re.M)
    return p.returncode, out, failed
