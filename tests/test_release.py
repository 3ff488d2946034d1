"""The release gate (egret_taps.release, make release) and what CI prints at its end (.ci/run),
issue 24 items 9 and 10.

* refusals(), pure: each reason to refuse on its own, beside the one state that is allowed;
* the thin shell (release.main) with the git state, ledger and lists injected: a list file
  on the command line is refused even when it holds the committed list's entries;
* git_state, committed_list and tag on temporary git repositories (never tags in this one);
* make release in a temporary git repository made of this tree's files: UNMET=<a file
  holding []>, an emptied spec/unmet.yaml in the working tree, no ledger, a ledger of
  another commit: each refused, no tag made;
* .ci/run's ending on a fake ledger (CI_TEST_CMD in place of make test, a copy of the script
  in a temporary folder): the list this run computed and the difference, and on SIGTERM or
  SIGINT part way what is there, or that there is no ledger of this run.
"""
from __future__ import annotations

import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from egret_taps import release, unmet
from egret_taps.release import GitState

TREE = Path(__file__).resolve().parents[1]      # the tree under test (a mutation copy, or the repository)
C1, C2 = "1" * 40, "2" * 40


def _attempt(i):
    return dict(date=f"2026-12-1{i}", tried=f"try {i}", best=16.0, analysis="C V^2 floor")


FIG = dict(kind="figure", row="energy_edge", corner="fast_hot", stage="schematic", part="rising edge",
           value=20.72, unit="fJ", limit="<= 15", margin=-5.72)
OUT_OF_REACH = dict(FIG, attempts=[_attempt(i) for i in range(3)])
NOT_BUILT = dict(kind="not_built", item="pad_frame", what="a pad frame that instances sg13g2_io cells")


def _record(**kw) -> dict:
    r = dict(format=release.FORMAT, run_id="r1", commit=C1, clean=True, not_clean=[], full=True, started="s",
             saved="t", finished=True, exitstatus=0, figures=[], outcomes={"tests/test_a.py::t": "passed"},
             collected=["tests/test_a.py::t"], entries=[dict(FIG)])
    r.update(kw)
    return r


def _refusals(**kw):
    args = dict(state=GitState(C1), record=_record(), listed=[dict(OUT_OF_REACH)], truth=[dict(FIG)])
    args.update(kw)
    return release.refusals(**args)


# ---------------------------------------------------------------------------
# refusals (pure)
# ---------------------------------------------------------------------------
def test_a_clean_tree_at_the_ledgers_commit_with_only_out_of_reach_figures_is_allowed():
    assert _refusals() == []


def test_a_dirty_working_tree_is_refused_naming_the_change():
    r = _refusals(state=GitState(C1, (" M spec/unmet.yaml", "?? egret_taps/new.py")))
    assert len(r) == 1 and "not clean" in r[0] and "spec/unmet.yaml" in r[0] and "new.py" in r[0]
    assert _refusals(state=GitState(None, (), "no git repository"))[0].startswith("no commit to release")


def test_no_ledger_or_a_ledger_of_another_commit_is_refused():
    r = _refusals(record=None, truth=None)
    assert len(r) == 1 and "no ledger of a full run" in r[0]
    r = _refusals(record=_record(commit=C2), truth=None)
    assert len(r) == 1 and C2 in r[0] and C1 in r[0] and "make test" in r[0]
    assert "cannot be read" in _refusals(record=None, truth=None, ledger_error="build/ledger/run.json: cannot be read")[0]


def test_a_ledger_of_an_unclean_partial_unfinished_or_red_run_is_refused():
    r = _refusals(record=_record(clean=False, not_clean=["at the start:  M egret_taps/pex.py"]))
    assert len(r) == 1 and "not clean" in r[0] and "egret_taps/pex.py" in r[0]
    assert "partial session" in _refusals(record=_record(full=False))[0]
    assert "did not end" in _refusals(record=_record(finished=False, exitstatus=None))[0]
    r = _refusals(record=_record(exitstatus=1, outcomes={"tests/test_a.py::t": "failed"}))
    assert len(r) == 1 and "ended red" in r[0] and "tests/test_a.py::t" in r[0]


def test_a_list_file_other_than_the_committed_one_is_refused(tmp_path):
    other = tmp_path / "unmet.yaml"
    reason = release.list_arg_refusal(str(other), repo=TREE)
    assert reason and str(other) in reason and "committed spec/unmet.yaml" in reason
    assert release.list_arg_refusal(None, repo=TREE) is None
    assert release.list_arg_refusal("spec/unmet.yaml", repo=TREE, cwd=TREE) is None
    assert release.list_arg_refusal(str(TREE / "spec" / "unmet.yaml"), repo=TREE) is None
    assert _refusals(list_arg_reason=reason) == [reason]


def test_a_committed_list_other_than_the_recomputed_one_is_refused():
    """The issue's case: an emptied list.  The recomputed list still holds the figure."""
    r = _refusals(listed=[])
    assert len(r) == 1 and "not the list recomputed" in r[0] and "not on the list" in r[0]
    r = _refusals(listed=[dict(OUT_OF_REACH), dict(NOT_BUILT)])      # an entry the run does not give
    assert any("met now" in x for x in r)
    r = _refusals(record=_record(entries=[]))                         # the ledger's own list tampered
    assert len(r) == 1 and "ledger's own list" in r[0]


def test_an_entry_not_shown_out_of_reach_is_refused():
    r = _refusals(listed=[dict(FIG)])                                 # no attempts recorded
    assert len(r) == 1 and "not figures shown out of reach" in r[0] and "energy_edge" in r[0]
    r = _refusals(listed=[dict(OUT_OF_REACH), dict(NOT_BUILT)], truth=[dict(FIG), dict(NOT_BUILT)],
                  record=_record(entries=[dict(FIG), dict(NOT_BUILT)]))
    assert len(r) == 1 and "pad_frame" in r[0]


# ---------------------------------------------------------------------------
# the thin shell with the state injected
# ---------------------------------------------------------------------------
@pytest.fixture
def shell(monkeypatch, tmp_path):
    """release.main with an injected tree at C1, clean, its ledger, the committed list and the
    recomputation; returns (run main -> (exit, tags made), the state dict to change)."""
    st = dict(state=GitState(C1), listed=[dict(OUT_OF_REACH)], truth=[dict(FIG)], record=_record())
    run_file = tmp_path / "run.json"
    monkeypatch.setattr(release, "RUN_FILE", run_file)
    monkeypatch.setattr(release, "git_state", lambda repo=None: st["state"])
    monkeypatch.setattr(release, "committed_list", lambda commit, repo=None: [dict(e) for e in st["listed"]])
    monkeypatch.setattr(unmet, "truth_of", lambda ledger: [dict(e) for e in st["truth"]])

    def run(*argv):
        if st["record"] is None:
            run_file.unlink(missing_ok=True)
        else:
            release.write_run(st["record"], run_file)
        tags = []
        rc = release.main(list(argv) + ["--tag", "v9.9.9-test"], tagger=lambda name, commit: tags.append((name, commit)))
        return rc, tags
    return run, st


def test_the_shell_tags_the_checked_commit_only_when_allowed(shell, capsys):
    run, st = shell
    assert run() == (0, [("v9.9.9-test", C1)])
    assert "release allowed" in capsys.readouterr().out
    st["state"] = GitState(C1, (" M spec/unmet.yaml",))
    assert run() == (1, [])
    st["state"], st["record"] = GitState(C1), _record(commit=C2)
    assert run() == (1, [])
    st["record"] = None
    assert run() == (1, [])
    out = capsys.readouterr().out
    assert "release refused" in out and "no ledger of a full run" in out


def test_the_gate_refuses_a_list_file_given_on_the_command_line(shell, tmp_path, capsys):
    """Even a file that holds exactly the committed list's entries: the gate reads the list of
    the commit it releases, never a file named to it (make release UNMET=...)."""
    run, st = shell
    same = unmet.dump_list([dict(OUT_OF_REACH)], path=tmp_path / "same.yaml")
    empty = tmp_path / "empty.yaml"
    empty.write_text("unmet: []\n")
    for f in (same, empty):
        assert run("--list", str(f)) == (1, []), f
        out = capsys.readouterr().out
        assert "release refused" in out and f"the list {f} is not the committed spec/unmet.yaml" in out
    assert run("--list", str(TREE / "spec" / "unmet.yaml")) == (0, [("v9.9.9-test", C1)])


# ---------------------------------------------------------------------------
# git, on temporary repositories
# ---------------------------------------------------------------------------
GIT_ID = ["-c", "user.name=egret test", "-c", "user.email=egret@test.invalid", "-c", "commit.gpgsign=false",
          "-c", "tag.gpgsign=false"]


def _git(repo, *args):
    return subprocess.run(["git", *GIT_ID, *args], cwd=repo, capture_output=True, text=True, check=True).stdout


def _new_repo(path: Path, files: dict[str, str]) -> str:
    path.mkdir(parents=True, exist_ok=True)
    for rel, text in files.items():
        (path / rel).parent.mkdir(parents=True, exist_ok=True)
        (path / rel).write_text(text)
    _git(path, "init", "-q")
    # the gate's own `git tag -a` runs without -c: the repo carries an identity (an empty
    # HOME, as in CI, has none)
    for k, v in (("user.name", "egret test"), ("user.email", "egret@test.invalid"), ("tag.gpgSign", "false")):
        _git(path, "config", k, v)
    _git(path, "add", ".")
    _git(path, "commit", "-q", "-m", "test")
    return _git(path, "rev-parse", "HEAD").strip()


def test_git_state_names_the_commit_and_every_change(tmp_path):
    repo = tmp_path / "r"
    head = _new_repo(repo, {".gitignore": "build/\n", "a.py": "x = 1\n", "spec/unmet.yaml": "unmet: []\n"})
    assert release.git_state(repo) == GitState(head, ())
    (repo / "build").mkdir()
    (repo / "build" / "out.json").write_text("{}")          # ignored: generated output
    assert release.git_state(repo).clean
    (repo / "a.py").write_text("x = 2\n")
    assert release.git_state(repo).dirty == (" M a.py",)
    (repo / "a.py").write_text("x = 1\n")
    (repo / "new_test.py").write_text("")
    assert release.git_state(repo).dirty == ("?? new_test.py",)
    plain = tmp_path / "plain"
    plain.mkdir()
    st = release.git_state(plain)
    assert st.commit is None and not st.clean and st.error


def test_the_committed_list_is_read_from_the_commit_not_the_working_file(tmp_path):
    repo = tmp_path / "r"
    head = _new_repo(repo, {"spec/unmet.yaml": "unmet:\n  - {kind: not_built, item: pad_frame, what: x}\n"})
    (repo / "spec" / "unmet.yaml").write_text("unmet: []\n")     # emptied in the working tree
    assert release.committed_list(head, repo) == [dict(kind="not_built", item="pad_frame", what="x")]
    release.tag("v0.0.1-test", head, repo)
    assert _git(repo, "tag").split() == ["v0.0.1-test"]
    assert _git(repo, "rev-list", "-n", "1", "v0.0.1-test").strip() == head
    with pytest.raises(RuntimeError, match="v0.0.1-test"):
        release.tag("v0.0.1-test", head, repo)                  # a tag that exists is an error


# ---------------------------------------------------------------------------
# make release in a temporary repository of this tree's files
# ---------------------------------------------------------------------------
@pytest.fixture
def release_repo(tmp_path):
    """A git repository holding this tree's Makefile, pyproject.toml, egret_taps and spec,
    committed: make release runs the gate from it (its own egret_taps, cwd first)."""
    repo = tmp_path / "clone"
    repo.mkdir()
    ignore = shutil.ignore_patterns("__pycache__", "*.pyc")
    for d in ("egret_taps", "spec"):
        shutil.copytree(TREE / d, repo / d, ignore=ignore)
    for f in ("Makefile", "pyproject.toml", ".gitignore"):
        shutil.copy2(TREE / f, repo / f)
    _git(repo, "init", "-q")
    _git(repo, "add", ".")
    _git(repo, "commit", "-q", "-m", "release test")
    return repo


def _make_release(repo, *extra):
    env = {k: v for k, v in os.environ.items() if k not in ("UNMET", "PYTHONPATH", "MAKEFLAGS")}
    return subprocess.run(["make", "-s", "release", f"PY={sys.executable}", "STAMP=", "VERSION=0.0.0-test", *extra],
                          cwd=repo, env=dict(env, PDK="ihp-sg13g2"), capture_output=True, text=True)


def test_make_release_refuses_each_case_and_makes_no_tag(release_repo, tmp_path):
    repo = release_repo
    empty = tmp_path / "empty.yaml"
    empty.write_text("unmet: []\n")
    head = _git(repo, "rev-parse", "HEAD").strip()
    # UNMET=<a file holding []>: printed "release allowed" and tagged before
    r = _make_release(repo, f"UNMET={empty}")
    assert r.returncode != 0 and "release refused" in r.stdout, r.stdout + r.stderr
    assert f"the list {empty} is not the committed spec/unmet.yaml" in r.stdout
    # no ledger of a full run
    r = _make_release(repo)
    assert r.returncode != 0 and "no ledger of a full run" in r.stdout, r.stdout + r.stderr
    # a ledger of another commit
    release.write_run(_record(commit=C2), repo / "build" / "ledger" / "run.json")
    r = _make_release(repo)
    assert r.returncode != 0 and f"the ledger is of commit {C2}, the tree is at {head}" in r.stdout, r.stdout + r.stderr
    # an emptied spec/unmet.yaml in the working tree: a dirty tree, and the committed list is the one read
    release.write_run(_record(commit=head), repo / "build" / "ledger" / "run.json")
    (repo / "spec" / "unmet.yaml").write_text("unmet: []\n")
    r = _make_release(repo)
    assert r.returncode != 0 and "working tree is not clean" in r.stdout and "spec/unmet.yaml" in r.stdout, \
        r.stdout + r.stderr
    assert "not figures shown out of reach" in r.stdout            # the committed list's blockers, not []
    assert _git(repo, "tag") == ""


# ---------------------------------------------------------------------------
# .ci/run's ending, on a fake ledger
# ---------------------------------------------------------------------------
PROBE = dict(kind="not_built", item="ci_print_probe", what="an entry only this run computed")


def _ci_dir(tmp_path, record: dict | None) -> Path:
    d = tmp_path / "ci"
    (d / ".ci").mkdir(parents=True)
    shutil.copy2(TREE / ".ci" / "run", d / ".ci" / "run")
    if record is not None:
        release.write_run(record, d / "build" / "ledger" / "run.json")
    return d


def _ci_env(d: Path, cmd: str, run_id: str = "r-test") -> dict:
    env = {k: v for k, v in os.environ.items() if not k.startswith("CI_")}
    return dict(env, CI_TEST_CMD=cmd, CI_PYTHON=sys.executable, PYTHONPATH=str(TREE), HOME=str(d),
                EGRET_RUN_ID=run_id, PDK="ihp-sg13g2")


def test_ci_run_prints_the_list_this_run_computed_and_the_difference(tmp_path):
    listed = unmet.load_list()
    computed = [dict(PROBE)] + listed[1:]          # one entry new, the committed first one met
    d = _ci_dir(tmp_path, _record(run_id="r-test", entries=computed, commit=C1))
    r = subprocess.run(["bash", str(d / ".ci" / "run")], env=_ci_env(d, "exit 3"), capture_output=True, text=True,
                       timeout=120)
    out = r.stdout
    assert r.returncode == 3, out + r.stderr                        # the run's own exit status
    assert f"the list this run computed (build/ledger/run.json: run r-test, commit {C1}" in out, out
    assert "== computed by this run:" in out and "ci_print_probe" in out
    assert "== difference to the committed spec/unmet.yaml: 2" in out
    assert "not on the list (a failure nobody owns): ci_print_probe" in out
    assert f"met now, must leave the list: {unmet._line(listed[0])}" in out
    # the same ledger as the committed list: no difference
    release.write_run(_record(run_id="r-test", entries=listed), d / "build" / "ledger" / "run.json")
    out = subprocess.run(["bash", str(d / ".ci" / "run")], env=_ci_env(d, "true"), capture_output=True, text=True,
                         timeout=120).stdout
    assert "== the committed spec/unmet.yaml is this list (no difference)" in out, out
    # a ledger of another run is not shown as this run's
    out = subprocess.run(["bash", str(d / ".ci" / "run")], env=_ci_env(d, "true", "r-other"), capture_output=True,
                         text=True, timeout=120).stdout
    assert "no ledger of this run yet" in out and "of another run (run r-test" in out and "ci_print_probe" not in out


def _stopped(d: Path, sig: int, run_id: str = "r-test") -> tuple[int, str, float]:
    # SIGINT back to its default in the child: a suite started in the background (`make test &`,
    # nohup) hands its children SIGINT ignored, and bash can trap no signal ignored on entry, so
    # the stop would not be what a user's Ctrl-C on .ci/run is (seen: "sleep 60: exit 0")
    p = subprocess.Popen(["bash", str(d / ".ci" / "run")], env=_ci_env(d, "sleep 60", run_id), stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True,
                         preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    first = p.stdout.readline()                     # "CI: sleep 60 (run ...)": the run has started
    assert first.startswith("CI: sleep 60"), first
    time.sleep(0.5)
    t0 = time.time()
    p.send_signal(sig)
    out, _ = p.communicate(timeout=120)
    return p.returncode, first + out, time.time() - t0


def test_ci_run_stopped_part_way_prints_what_there_is(tmp_path):
    d = _ci_dir(tmp_path, None)
    rc, out, dt = _stopped(d, signal.SIGTERM)
    assert rc == 143 and "CI: stopped by SIGTERM part way" in out, out
    assert "CI: no ledger of this run yet (build/ledger/run.json does not exist)" in out
    assert dt < 30                                  # the run (sleep 60) ended with it, not waited for
    release.write_run(_record(run_id="r-test", entries=[dict(PROBE)], finished=False, exitstatus=None),
                      d / "build" / "ledger" / "run.json")
    rc, out, _ = _stopped(d, signal.SIGINT)
    assert rc == 130 and "CI: stopped by SIGINT part way" in out, out
    assert "the list this run computed" in out and "session not ended" in out and "ci_print_probe" in out


def test_ci_text_without_a_ledger_of_this_run_says_so():
    assert "no ledger of this run yet" in release.ci_text(None, "r1", [], "build/ledger/run.json")
    t = release.ci_text(_record(run_id="r0"), "r1", [], "build/ledger/run.json")
    assert "no ledger of this run yet" in t and "run r0" in t
    t = release.ci_text(_record(run_id="r1", entries=[dict(FIG)]), "r1", [dict(FIG)], "build/ledger/run.json")
    assert "no difference" in t and "energy_edge" in t


# ---------------------------------------------------------------------------
# the ledger a session writes (RunRecorder, wired in tests/conftest.py)
# ---------------------------------------------------------------------------
FILES = ["tests/test_a.py", "tests/test_unmet.py"]
IDS = ["tests/test_a.py::t", "tests/test_unmet.py::test_unmet_list_is_the_truth_of_this_run"]


def test_a_full_session_writes_its_ledger_with_its_commit_and_a_partial_one_none(tmp_path):
    repo = tmp_path / "r"
    head = _new_repo(repo, {".gitignore": "build/\n", "a.py": "x = 1\n"})
    led = unmet.Ledger(figures=[], outcomes={IDS[0]: "passed"}, collected=IDS)
    rec = release.RunRecorder(repo=repo, path=repo / "build" / "ledger" / "run.json", run_id="r9")
    rec.start()
    rec.collected(IDS, FILES)
    assert rec.full
    assert rec.save(led, [dict(FIG)]) == rec.path
    d = release.load_run(rec.path)
    assert (d["commit"], d["clean"], d["full"], d["finished"], d["run_id"]) == (head, True, True, False, "r9")
    assert d["entries"] == [FIG] and d["outcomes"] == {IDS[0]: "passed"}
    rec.finish(led, 0)
    d = release.load_run(rec.path)
    assert (d["finished"], d["exitstatus"]) == (True, 0)
    assert release.refusals(state=release.git_state(repo), record=d, listed=[dict(OUT_OF_REACH)],
                            truth=[dict(FIG)]) == []
    # partial sessions write nothing: a test file not collected, or tests deselected
    # partial sessions write nothing: a test file not collected, tests deselected, single tests named
    for i, (files, desel, args, why) in enumerate([(FILES + ["tests/test_b.py"], 0, ["tests"], "test_b.py"),
                                                   (FILES, 3, ["tests"], "3 tests deselected"),
                                                   (FILES, 0, IDS, "single tests named")]):
        p = tmp_path / f"partial{i}.json"
        part = release.RunRecorder(repo=repo, path=p, run_id="r9", deselected=desel)
        part.collected(IDS, files, args)
        assert not part.full and part.save(led, []) is None and part.finish(led, 0) is None and not p.exists()
        assert why in part.why_partial()


def test_a_tree_changed_during_the_run_makes_its_ledger_unclean(tmp_path):
    repo = tmp_path / "r"
    _new_repo(repo, {".gitignore": "build/\n", "a.py": "x = 1\n"})
    led = unmet.Ledger()
    rec = release.RunRecorder(repo=repo, path=tmp_path / "run.json", run_id="r9")
    rec.start()
    rec.collected(IDS, FILES)
    (repo / "a.py").write_text("x = 2\n")                   # edited while the suite ran
    rec.save(led, [])
    d = release.load_run(rec.path)
    assert not d["clean"] and d["not_clean"] == ["at the end:  M a.py"]
    _git(repo, "commit", "-qam", "second")                  # and committed before it ended
    rec.finish(led, 0)
    d = release.load_run(rec.path)
    assert not d["clean"] and any("the commit changed during the run" in x for x in d["not_clean"])
    assert any("not clean" in x for x in release.refusals(state=release.git_state(repo), record=d,
                                                         listed=[], truth=[]))
    # outside a git repository (a mutation copy): a ledger naming no commit, never releasable
    plain = tmp_path / "plain"
    plain.mkdir()
    rec = release.RunRecorder(repo=plain, path=tmp_path / "run2.json")
    rec.collected(IDS, FILES)
    rec.save(led, [])
    d = release.load_run(rec.path)
    assert d["commit"] is None and not d["clean"]
