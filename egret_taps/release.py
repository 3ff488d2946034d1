"""The release gate (`make release`) and the ledger of the last full run it reads.

The ledger of a full run
------------------------
A session of the test suite that collected every tests/test_*.py file and deselected
nothing (`make test`) writes build/ledger/run.json when tests/test_unmet.py has computed the
list, and again when the session ends: the judged figures, every test's outcome, the list the
run computed, the run id (CI's EGRET_RUN_ID), the session's exit status, and the git state of
the tree it ran on: the commit, and whether the tree was clean at the start and at the end
(no tracked change, no untracked file that .gitignore does not cover, the same commit).
A partial session (one file, -k, --lf) never writes it.

The gate
--------
    python -m egret_taps.release [--tag vX.Y.Z]     (make release)

recomputes the list from that ledger with egret_taps.unmet's own functions (truth_of) and
refuses (exit 1, each reason printed) when
  * a list file is named (--list, make's UNMET) that is not the committed spec/unmet.yaml;
  * the working tree is not clean, or is no git repository;
  * there is no ledger of a full run, it is of another commit, its tree was not clean, its
    session did not end or ended red (exit status, failed tests named);
  * the committed spec/unmet.yaml (read from the commit, not the working file) is not the
    list recomputed from the ledger, or the ledger's own list is not its recomputation;
  * the committed list holds an entry other than a figure shown out of reach by three
    recorded attempts (unmet.release_blockers).
Otherwise it prints "release allowed" and, with --tag, tags the commit it checked.

What CI prints at its end
-------------------------
    python -m egret_taps.release --ci LEDGER [--run-id ID]

the list this run computed (the ledger's), and its difference to the committed list; with
no ledger of this run (none, or one of another run id) it says so.
"""
from __future__ import annotations

import argparse
import datetime
import json
import os
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from . import pdk, unmet

RUN_FILE = pdk.BUILD / "ledger" / "run.json"
LIST_REL = "spec/unmet.yaml"              # the committed list, relative to the repository
FORMAT = 1
SHOW = 8                                   # reasons listed by name before "... and N more"


def _now() -> str:
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M:%S UTC")


def _rel(p: Path) -> str:
    try:
        return str(Path(p).relative_to(pdk.REPO))
    except ValueError:
        return str(p)


def _some(xs: list, n: int = SHOW) -> str:
    xs = list(xs)
    return "; ".join(map(str, xs[:n])) + (f"; ... and {len(xs) - n} more" if len(xs) > n else "")


# ---------------------------------------------------------------------------
# The git state of a tree (thin shell around git)
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class GitState:
    commit: str | None                     # HEAD; None where the tree is no git repository
    dirty: tuple[str, ...] = ()            # `git status --porcelain` lines
    error: str = ""                        # why commit is None

    @property
    def clean(self) -> bool:
        return self.commit is not None and not self.dirty


def git_state(repo: Path = pdk.REPO) -> GitState:
    """HEAD of `repo` and every change of its working tree: tracked files modified, staged or
    deleted, and untracked files .gitignore does not cover (a new test file or module changes
    a run as much as an edit)."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=repo, capture_output=True, text=True)
    try:
        head = git("rev-parse", "--verify", "HEAD")
        top = git("rev-parse", "--show-toplevel")
    except OSError as exc:
        return GitState(None, (), f"git not runnable: {exc}")
    if head.returncode or top.returncode:
        return GitState(None, (), f"{repo} is no git repository with a commit: {(head.stderr or top.stderr).strip()}")
    if Path(top.stdout.strip()).resolve() != Path(repo).resolve():
        return GitState(None, (), f"{repo} is not the top of its git repository ({top.stdout.strip()})")
    st = git("status", "--porcelain=v1", "--untracked-files=all")
    if st.returncode:
        return GitState(None, (), f"git status failed: {st.stderr.strip()}")
    return GitState(head.stdout.strip(), tuple(ln for ln in st.stdout.splitlines() if ln.strip()))


def tag(name: str, commit: str, repo: Path = pdk.REPO) -> None:
    """An annotated tag `name` on `commit` (the one the gate checked, not whatever HEAD is by now)."""
    r = subprocess.run(["git", "tag", "-a", name, "-m", f"egret-taps {name.lstrip('v')}", commit],
                       cwd=repo, capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(f"git tag {name} {commit} failed: {r.stderr.strip()}")


# ---------------------------------------------------------------------------
# The ledger of a run (written from tests/conftest.py)
# ---------------------------------------------------------------------------
@dataclass
class RunRecorder:
    """The session's side of build/ledger/run.json: the git state at its start, what it
    collected, and the writes (save() after the list is computed, finish() at the end)."""
    repo: Path = pdk.REPO
    path: Path = RUN_FILE
    run_id: str | None = field(default_factory=lambda: os.environ.get("EGRET_RUN_ID") or None)
    start_state: GitState | None = None
    started: str = ""
    deselected: int = 0
    nodeids: list = field(default_factory=list)
    missing_files: list = field(default_factory=list)
    narrowed: list = field(default_factory=list)     # arguments naming single tests (file::test)
    entries: list | None = None

    def start(self) -> None:
        if self.start_state is None:
            self.start_state, self.started = git_state(self.repo), _now()

    def collected(self, nodeids: list[str], test_files: list[str], args: list[str] = ()) -> None:
        """The session's final items, the test files on disk (relative to the rootdir) and the
        session's arguments (a file::test argument narrows even a session that spans every file)."""
        self.start()
        self.nodeids = list(nodeids)
        have = {n.split("::")[0] for n in nodeids}
        self.missing_files = sorted(set(test_files) - have)
        self.narrowed = [a for a in args if "::" in a]

    @property
    def full(self) -> bool:
        return bool(self.nodeids) and not self.missing_files and self.deselected == 0 and not self.narrowed

    def why_partial(self) -> str:
        why = []
        if self.missing_files:
            why.append(f"test files not collected: {_some(self.missing_files, 4)}")
        if self.deselected:
            why.append(f"{self.deselected} tests deselected")
        if self.narrowed:
            why.append(f"single tests named: {_some(self.narrowed, 2)}")
        return "; ".join(why) or "nothing collected"

    def _record(self, ledger: unmet.Ledger, exitstatus: int | None) -> dict:
        end = git_state(self.repo)
        st = self.start_state or GitState(None, (), "session start not recorded")
        not_clean = []
        if st.commit is None:
            not_clean.append(f"no commit: {st.error}")
        not_clean += [f"at the start: {d}" for d in st.dirty]
        if end.commit != st.commit:
            not_clean.append(f"the commit changed during the run: {st.commit} -> {end.commit}")
        not_clean += [f"at the end: {d}" for d in end.dirty if d not in st.dirty]
        return dict(format=FORMAT, run_id=self.run_id, commit=st.commit, clean=not not_clean,
                    not_clean=not_clean, full=self.full, started=self.started, saved=_now(),
                    finished=exitstatus is not None, exitstatus=exitstatus,
                    figures=ledger.figures, outcomes=ledger.outcomes, collected=self.nodeids or ledger.collected,
                    entries=self.entries)

    def save(self, ledger: unmet.Ledger, entries: list[dict]) -> Path | None:
        """After the list is computed (tests/test_unmet.py): the ledger of a full session, not
        yet finished; a partial session writes nothing (None)."""
        self.entries = list(entries)
        if not self.full:
            return None
        return write_run(self._record(ledger, None), self.path)

    def finish(self, ledger: unmet.Ledger, exitstatus: int) -> Path | None:
        """At the session's end: the same ledger with every outcome and the exit status."""
        if not self.full or self.entries is None:
            return None
        return write_run(self._record(ledger, int(exitstatus)), self.path)


def write_run(record: dict, path: Path = RUN_FILE) -> Path:
    """Written whole or not at all (a reader stopped part way never sees half a file)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=".run.", dir=path.parent)
    with os.fdopen(fd, "w") as f:
        json.dump(record, f, indent=1)
    os.replace(tmp, path)
    return path


class LedgerError(RuntimeError):
    """The ledger file exists but cannot be read as one: the message names it."""


def load_run(path: Path = RUN_FILE) -> dict | None:
    """The ledger of the last full run, or None where there is none."""
    path = Path(path)
    if not path.exists():
        return None
    try:
        d = json.loads(path.read_text())
    except (OSError, ValueError) as exc:
        raise LedgerError(f"{path} is no readable ledger: {exc}") from None
    need = {"format", "commit", "clean", "full", "finished", "exitstatus", "figures", "outcomes", "entries"}
    if not isinstance(d, dict) or need - set(d) or d.get("format") != FORMAT:
        raise LedgerError(f"{path}: a ledger of format {FORMAT} with {sorted(need)}")
    return d


def ledger_of(record: dict) -> unmet.Ledger:
    return unmet.Ledger(figures=record["figures"], outcomes=record["outcomes"],
                        collected=record.get("collected") or [])


def committed_list(commit: str, repo: Path = pdk.REPO) -> list[dict]:
    """spec/unmet.yaml as committed at `commit` (never the working file), read by unmet.load_list."""
    r = subprocess.run(["git", "show", f"{commit}:{LIST_REL}"], cwd=repo, capture_output=True, text=True)
    if r.returncode:
        raise unmet.UnmetError(f"{LIST_REL} is not in commit {commit}: {r.stderr.strip()}")
    with tempfile.TemporaryDirectory() as d:
        p = Path(d) / "unmet.yaml"
        p.write_text(r.stdout)
        return unmet.load_list(p)


# ---------------------------------------------------------------------------
# The gate (pure: the state in, the reasons to refuse out)
# ---------------------------------------------------------------------------
def list_arg_refusal(list_arg: str | None, repo: Path = pdk.REPO, cwd: Path | None = None) -> str | None:
    """A list named on the command line is refused unless it is the committed spec/unmet.yaml."""
    if list_arg in (None, ""):
        return None
    p = Path(list_arg)
    p = p if p.is_absolute() else Path(cwd or Path.cwd()) / p
    if p.resolve() == (Path(repo) / LIST_REL).resolve():
        return None
    return (f"the list {list_arg} is not the committed {LIST_REL}: the gate reads only the list of the "
            f"commit it releases")


def refusals(*, state: GitState, record: dict | None, listed: list[dict] | None, truth: list[dict] | None,
             list_arg_reason: str | None = None, ledger_error: str = "", list_error: str = "") -> list[str]:
    """Every reason the release is refused (empty: allowed).

    state       the working tree (git_state)
    record      the ledger of the last full run (load_run), None where there is none
    listed      the committed list (committed_list), None where it could not be read
    truth       the list recomputed from the record (unmet.truth_of), None where not computed
    """
    out = []
    if list_arg_reason:
        out.append(list_arg_reason)
    if state.commit is None:
        out.append(f"no commit to release: {state.error}")
    elif state.dirty:
        out.append(f"the working tree is not clean ({len(state.dirty)} changes: {_some(state.dirty, 5)}): "
                   f"a release is of a commit, with nothing beside it")
    if ledger_error:
        out.append(ledger_error)
    elif record is None:
        out.append(f"no ledger of a full run ({_rel(RUN_FILE)}): run `make test` on this commit")
    else:
        if state.commit is not None and record["commit"] != state.commit:
            out.append(f"the ledger is of commit {record['commit']}, the tree is at {state.commit}: "
                       f"run `make test` on this commit")
        if not record["clean"]:
            out.append(f"the ledger's run was on a tree that was not clean: {_some(record.get('not_clean') or [], 5)}")
        if not record["full"]:
            out.append("the ledger is of a partial session, not the full suite")
        if not record["finished"]:
            out.append("the ledger's session did not end (stopped after the list was computed)")
        elif record["exitstatus"] != 0:
            failed = sorted(n for n, o in record["outcomes"].items() if o == "failed")
            out.append(f"the ledger's run ended red (exit status {record['exitstatus']}; {len(failed)} tests failed"
                       + (f": {_some(failed, 5)})" if failed else ")"))
    if list_error:
        out.append(list_error)
    if listed is not None and truth is not None:
        diff = unmet.compare(listed, truth)
        if diff:
            out.append(f"the committed {LIST_REL} is not the list recomputed from the ledger "
                       f"({len(diff)} differences): {_some(diff, 5)}")
        if record is not None:
            own = unmet.compare(record["entries"] or [], truth)
            if own:
                out.append(f"the ledger's own list is not its recomputation ({len(own)} differences): {_some(own, 3)}")
    if listed is not None:
        blockers = unmet.release_blockers(listed)
        if blockers:
            out.append(f"{len(blockers)} entries of the committed list are not figures shown out of reach by "
                       f"{unmet.ATTEMPTS_NEEDED} recorded attempts: "
                       f"{_some([' '.join(str(k) for k in unmet.key_of(e)) for e in blockers], 5)}")
    return out


def gate(list_arg: str | None = None, repo: Path | None = None, run_file: Path | None = None,
         ) -> tuple[list[str], GitState, list | None]:
    """The thin shell: read the state, the ledger and the committed list, recompute with
    unmet.truth_of, judge (refusals).  Returns (reasons to refuse, the state, the list)."""
    repo = Path(repo or pdk.REPO)
    state = git_state(repo)
    record, ledger_error = None, ""
    try:
        record = load_run(run_file or RUN_FILE)
    except LedgerError as exc:
        ledger_error = str(exc)
    listed, list_error = None, ""
    if state.commit is not None:
        try:
            listed = committed_list(state.commit, repo)
        except unmet.UnmetError as exc:
            list_error = f"the committed list cannot be read: {exc}"
    truth = None
    if record is not None and listed is not None and record["commit"] == state.commit:
        truth = unmet.truth_of(ledger_of(record))
    reasons = refusals(state=state, record=record, listed=listed, truth=truth,
                       list_arg_reason=list_arg_refusal(list_arg, repo), ledger_error=ledger_error,
                       list_error=list_error)
    return reasons, state, listed


# ---------------------------------------------------------------------------
# What CI prints at its end (pure)
# ---------------------------------------------------------------------------
def ci_text(record: dict | None, run_id: str | None, listed: list[dict], ledger_path: str) -> str:
    """The list this run computed and its difference to the committed list; with no ledger of
    this run, a line that says so (and what the file there is, if any)."""
    if record is None:
        return (f"CI: no ledger of this run yet ({ledger_path} does not exist): the run stopped before "
                f"tests/test_unmet.py computed the list; there is no computed list to print")
    if run_id and record.get("run_id") != run_id:
        return (f"CI: no ledger of this run yet: {ledger_path} is of another run (run {record.get('run_id')}, "
                f"commit {record.get('commit')}, {record.get('saved', '?')}); the run stopped before "
                f"tests/test_unmet.py computed this run's list")
    entries = record.get("entries") or []
    state = ("ended, exit status %s" % record["exitstatus"]) if record.get("finished") else \
        "not ended (stopped after the list was computed)"
    head = (f"CI: the list this run computed ({ledger_path}: run {record.get('run_id')}, commit "
            f"{record.get('commit')}{'' if record.get('clean') else ' (tree not clean)'}, session {state})")
    table = unmet.format_list(entries).replace("== spec/unmet.yaml:", "== computed by this run:", 1)
    diff = unmet.compare(listed, entries)
    if diff:
        tail = (f"== difference to the committed {LIST_REL}: {len(diff)}\n" + "\n".join(f"  - {d}" for d in diff))
    else:
        tail = f"== the committed {LIST_REL} is this list (no difference)"
    return "\n".join([head, table, tail])


def main(argv=None, tagger=None) -> int:
    ap = argparse.ArgumentParser(description="the release gate (make release) and CI's closing print")
    ap.add_argument("--tag", help="tag the checked commit with this name when the release is allowed")
    ap.add_argument("--list", help=f"refused unless it is the committed {LIST_REL} (make's UNMET)")
    ap.add_argument("--ci", metavar="LEDGER", help="print the list of the run whose ledger this is, and its "
                                                   "difference to the committed list (.ci/run)")
    ap.add_argument("--run-id", help="with --ci: the run's id (EGRET_RUN_ID)")
    a = ap.parse_args(argv)
    if a.ci:
        try:
            record = load_run(Path(a.ci))
        except LedgerError as exc:
            print(f"CI: ERROR: {exc}")
            return 1
        print(ci_text(record, a.run_id, unmet.load_list(), a.ci))
        return 0
    reasons, state, listed = gate(a.list)
    if listed is not None:
        print(unmet.format_list(listed).replace("== spec/unmet.yaml:", f"== {LIST_REL} of commit {state.commit}:", 1))
    if reasons:
        print(f"\nrelease refused ({len(reasons)} reasons):")
        for r in reasons:
            print(f"  - {r}")
        return 1
    print(f"\nrelease allowed: commit {state.commit}, clean, its full run green, the committed list is the "
          f"run's and holds only figures shown out of reach")
    if a.tag:
        (tagger or tag)(a.tag, state.commit)
        print(f"tagged {a.tag} on {state.commit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
