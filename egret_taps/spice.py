"""Batch ngspice runner.

Each deck gets its own run folder under build/runs/<group>/<name>/ holding the deck
(deck.sp), the kit's .spiceinit copied beside it, and the log (log.txt); results are
parsed into a dict and written to results.json in the same folder.

Results come from two kinds of output lines:
  * `.meas` / `meas` results:        ``tr_min = 5.1e-11 targ=... trig=...``
  * lines a control loop echoes:     ``RESULT key value [key value ...]``
A deck declares the result names it must produce (`expect`); any name missing, any
NaN, a non-zero exit or an ngspice fatal error is raised as SimulationError naming the
deck and the log line that explains it. Nothing is ever silently returned as zero.

Decks run in parallel through any concurrent.futures-style executor (anything with
`submit(fn, *args)` returning objects with `.result()`), local processes by default, so
a Dask distributed Client can be passed unchanged for a large Monte Carlo.
"""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Sequence

from . import pdk, tools

NGSPICE = os.environ.get("NGSPICE", "ngspice")
_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEAS_RE = re.compile(rf"^\s*([A-Za-z_][\w.\[\]]*)\s*=\s*({_NUM}|nan|-?inf)\b", re.I)
_FATAL_RE = re.compile(r"(fatal|aborted|singular matrix|timestep too small|"
                       r"could not find|unknown subckt|no such file|unable to find|"
                       r"error on line|simulation interrupted|Too many iterations|"
                       r"doAnalyses|cannot open)", re.I)


class SimulationError(RuntimeError):
    """A deck failed: message names the deck, its folder and the log line."""


@dataclass
class Deck:
    name: str                      # run-folder name, unique within a group
    text: str                      # the full deck
    expect: Sequence[str] = ()     # result names that must be present
    timeout: float = 1800.0

    def with_threads(self) -> str:
        """One ngspice thread per process: N processes in parallel then give ~N x one."""
        if ".control" in self.text and "num_threads" not in self.text:
            return self.text.replace(".control", ".control\nset num_threads=1", 1)
        return self.text


@dataclass
class RunResult:
    name: str
    folder: Path
    values: dict
    seconds: float

    def __getitem__(self, key):
        try:
            return self.values[key]
        except KeyError:
            raise SimulationError(f"deck {self.name}: no result {key!r} (have {sorted(self.values)[:20]}...) "
                                  f"see {self.folder / 'log.txt'}") from None


def parse_output(text: str) -> dict:
    """Pull every `name = value` measurement line and every `RESULT k v ...` line."""
    values: dict = {}
    for line in text.splitlines():
        if line.startswith("RESULT"):
            parts = line.split()[1:]
            if len(parts) % 2:
                raise SimulationError(f"malformed RESULT line: {line!r}")
            for k, v in zip(parts[::2], parts[1::2]):
                values[k] = _to_float(v, line)
            continue
        m = _MEAS_RE.match(line)
        if m and not line.lstrip().startswith(("v(", "i(")):
            values[m.group(1).lower()] = _to_float(m.group(2), line)
    return values


def _to_float(v: str, line: str) -> float:
    try:
        return float(v)
    except ValueError:
        if v.lower() in ("nan", "-nan"):
            return math.nan
        # ngspice prints failed echo substitutions as the variable name
        raise SimulationError(f"not a number in output line: {line!r}") from None


def _explain(name: str, log: str) -> str:
    """The log line most likely to say why `name` is missing."""
    for line in log.splitlines():
        low = line.lower()
        if name.lower() in low and ("fail" in low or "error" in low):
            return line.strip()
    for line in log.splitlines():
        if "error" in line.lower():
            return line.strip()
    return "(no error line in log)"


def _paused(lines: list[str], i: int) -> bool:
    """Line i is ngspice's report of a requested pause (a `stop when` breakpoint of a
    control loop that resumes): it follows "condition met: stop" and is followed by
    "simulation interrupted", whatever reason text doAnalyses prints in between."""
    before = [ln for ln in lines[max(0, i - 4):i] if ln.strip()]
    after = [ln for ln in lines[i + 1:i + 4] if ln.strip()]
    if "simulation interrupted" in lines[i]:
        return any("condition met: stop" in ln for ln in before[-2:])
    return (bool(before) and "condition met: stop" in before[-1]
            and bool(after) and "simulation interrupted" in after[0])


def run_deck(deck: Deck, folder: str | os.PathLike) -> RunResult:
    """Run one deck in `folder` (created). Top-level so process executors can pickle it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    pdk.copy_spiceinit(folder)
    (folder / "deck.sp").write_text(deck.with_threads())
    t0 = time.time()
    exe = tools.require(NGSPICE)
    try:
        proc = subprocess.run([exe, "-b", "deck.sp"], cwd=folder, env=pdk.sim_env(),
                              capture_output=True, text=True, timeout=deck.timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"deck {deck.name}: timeout after {deck.timeout:.0f} s in {folder}") from None
    log = proc.stdout + "\n--- stderr ---\n" + proc.stderr
    (folder / "log.txt").write_text(log)
    seconds = time.time() - t0
    lines = log.splitlines()
    for i, line in enumerate(lines):
        if _FATAL_RE.search(line) and "warning" not in line.lower() and not _paused(lines, i):
            raise SimulationError(f"deck {deck.name} failed in {folder}: {line.strip()}")
    if proc.returncode != 0:
        raise SimulationError(f"deck {deck.name} exited {proc.returncode} in {folder}: {_explain('', log)}")
    values = parse_output(proc.stdout)
    for key in deck.expect:
        if key.lower() not in {k.lower() for k in values}:
            raise SimulationError(f"deck {deck.name}: measurement {key!r} missing in {folder}/log.txt: "
                                  f"{_explain(key, log)}")
    bad = [k for k, v in values.items() if isinstance(v, float) and (math.isnan(v) or math.isinf(v))]
    if bad:
        raise SimulationError(f"deck {deck.name}: NaN/inf in {bad[:5]} ({folder}/log.txt)")
    (folder / "results.json").write_text(json.dumps(values, indent=1, sort_keys=True))
    return RunResult(deck.name, folder, values, seconds)


def default_workers() -> int:
    return int(os.environ.get("EGRET_WORKERS", os.cpu_count() or 2))


# Progress (stderr): a line per finished deck, with the count done and the time left estimated
# from the decks done, for a group of more than FEW decks or once a group has run LONG_S seconds
# (then also for a caller that asked for no progress: a long silence says nothing). ANNOUNCE (the
# flow sets it) adds a line when a group starts. These are printouts only: nothing is stopped.
FEW = 3
LONG_S = 60.0
ANNOUNCE = False


def _clock(s: float) -> str:
    return f"{s:.0f} s" if s < 90 else f"{s / 60:.1f} min"


def progress_line(group: str, done: int, n: int, elapsed: float, name: str, seconds: float) -> str:
    """'  [group] deck 3 of 8 done (name, 41 s); 1.9 min so far, about 3.2 min left' (the time
    left: the decks still to finish at the mean pace of those done)."""
    left = n - done
    est = f", about {_clock(elapsed / done * left)} left" if left else ""
    return f"  [{group}] deck {done} of {n} done ({name}, {_clock(seconds)}); {_clock(elapsed)} so far{est}"


def run_decks(decks: Iterable[Deck], group: str, executor=None, progress: bool = True) -> list[RunResult]:
    """Run decks in parallel under build/runs/<group>/; results in the order given.

    `executor`: anything with submit(fn, *args) -> future with .result(); defaults to a
    local process pool with one worker per core (EGRET_WORKERS overrides). `progress`: a line
    per finished deck for a group of more than FEW decks (False: only once the group has run
    LONG_S seconds).
    """
    decks = list(decks)
    names = [d.name for d in decks]
    if len(set(names)) != len(names):
        raise ValueError(f"duplicate deck names in group {group}")
    root = pdk.BUILD / "runs" / group
    own = executor is None
    workers = max(1, min(default_workers(), len(decks) or 1))
    if own:
        executor = ProcessPoolExecutor(max_workers=workers)
    try:
        t0 = time.time()
        if ANNOUNCE and decks:
            print(f"  [{group}] {len(decks)} deck(s) started"
                  + (f" on {workers} worker(s)" if own else ""), file=sys.stderr, flush=True)
        futures = [executor.submit(run_deck, d, str(root / d.name)) for d in decks]
        pending = dict(zip(futures, range(len(decks))))
        results: list = [None] * len(decks)
        done = 0
        while pending:
            fut = _next_done(pending)
            i = pending.pop(fut)
            results[i] = fut.result()
            done += 1
            elapsed = time.time() - t0
            if (progress and len(decks) > FEW) or elapsed >= LONG_S:
                print(progress_line(group, done, len(decks), elapsed, decks[i].name, results[i].seconds),
                      file=sys.stderr, flush=True)
        return results
    finally:
        if own:
            executor.shutdown(wait=False, cancel_futures=True)


def _next_done(pending: dict):
    """The first of the pending futures to finish (concurrent.futures' own, or any object with
    .result(), taken in order)."""
    from concurrent.futures import FIRST_COMPLETED, Future, wait
    futs = list(pending)
    if all(isinstance(f, Future) for f in futs):
        return next(iter(wait(futs, return_when=FIRST_COMPLETED).done))
    return futs[0]


def chunks(seq: Sequence, n: int) -> list[list]:
    """Split seq into n nearly equal contiguous chunks (one ngspice process per chunk)."""
    n = max(1, min(n, len(seq)))
    k, r = divmod(len(seq), n)
    out, i = [], 0
    for j in range(n):
        size = k + (1 if j < r else 0)
        out.append(list(seq[i:i + size]))
        i += size
    return out


def mc_seeds(n: int, base: int = 20261216) -> list[int]:
    """Fixed seeds: the same n always gives the same samples, bit for bit."""
    return [base + 7919 * i for i in range(n)]
