"""The flow as a designer meets it (issue 25): bad input is an error listing the valid names, a run
that judged nothing says so, the last lines name every failing figure and whether the committed
list holds it, the exit status follows CI's rule, a missing kit is one line, `make quick` runs
its short list only, progress counts decks, and no run writes a tracked file.

Most tests run egret_taps.flow.main over stand-in benches (bench name -> its figures, no
simulation) with every output folder under tmp_path; the one real run is the element's quick
benches (seconds), with every tracked file's date and size held before and after."""
from __future__ import annotations

import os
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest
import yaml

from egret_taps import flow, pdk, spec, spice, unmet
from egret_taps.views import handover as H

REPO = pdk.REPO
BENCHES = [flow.bench_name(m) for m in flow.bench_modules()]
# a failing figure the committed list holds (spec/unmet.yaml: energy_edge, typical, post_layout)
LISTED = dict(key="energy_edge", corner="typical", value=17.87, stage="post_layout", part="rising edge")


def fig(key="t_rise_min", corner="typical", value=50.0, stage="schematic", part=""):
    return spec.Figure(key, corner, value, stage=stage, part=part)


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    """run(argv, benches) -> (exit status, stdout, stderr): flow.main over stand-in benches (name
    -> list of figures, or an exception the bench raises); run folders, figure files and the
    report under tmp_path. run.calls: the (bench, quick) each call made."""
    monkeypatch.setattr(flow, "OUT", tmp_path / "build")
    monkeypatch.setattr(flow, "TIMES", tmp_path / "build" / "times.json")
    monkeypatch.setattr(spec, "FIGURES_DIR", tmp_path / "figures")
    monkeypatch.setattr(unmet, "SIGNOFF_REPORT", tmp_path / "signoff_report.yaml")
    monkeypatch.delenv("MAKELEVEL", raising=False)      # make test runs the tests under make
    calls = []

    def bench(name, figs):
        def figures(corners, quick=False):
            calls.append((name, quick))
            if isinstance(figs, Exception):
                raise figs
            return list(figs)
        return types.SimpleNamespace(__name__=f"egret_taps.benches.{name}", figures=figures)

    def _run(argv, benches):
        mods = [bench(n, f) for n, f in benches.items()]
        monkeypatch.setattr(flow, "bench_modules", lambda: mods)
        capsys.readouterr()
        rc = flow.main(argv)
        out, err = capsys.readouterr()
        return rc, out, err
    _run.calls = calls
    return _run


def ending(out: str) -> list[str]:
    """The run's last lines: from '== end of' on."""
    lines = out.splitlines()
    at = max(i for i, ln in enumerate(lines) if ln.startswith("== end of"))
    return lines[at:]


# ------------------------------------------------------------------ bad input
def test_an_unknown_bench_is_an_error_listing_the_benches(capsys):
    rc = flow.main(["--only", "nosuch_bench"])
    out, err = capsys.readouterr()
    assert rc == 2 and "ALL PASS" not in out + err
    assert "unknown bench nosuch_bench" in err
    assert all(b in err for b in BENCHES), err
    assert len(err.strip().splitlines()) == 1


def test_an_unknown_bench_beside_known_ones_runs_nothing(run):
    rc, out, err = run(["--only", "element_delay,nosuch"], {"element_delay": [fig()], "line_taps": []})
    assert rc == 2 and run.calls == [] and "unknown bench nosuch" in err and "element_delay, line_taps" in err


def test_only_that_names_no_bench_is_an_error(run):
    rc, out, err = run(["--only", ","], {"element_delay": [fig()]})
    assert rc == 2 and run.calls == [] and "names no bench" in err


def test_an_unknown_set_is_an_error_listing_the_sets(capsys):
    rc = flow.main(["--set", "nosuch"])
    out, err = capsys.readouterr()
    assert rc == 2 and "unknown PVT set 'nosuch'" in err
    assert all(s in err for s in pdk.PVT_SETS), err


def test_a_run_that_judged_no_figure_says_so(run):
    rc, out, err = run([], {"line_taps": [], "line_glitch": []})
    assert rc == 3
    assert "ALL PASS" not in out
    assert ending(out)[-1] == "exit status 3: NO FIGURE JUDGED: the benches run give no figure of a spec row"


# ------------------------------------------------------------------ the ending and the exit status
def test_a_failure_on_the_list_exits_0_and_is_named(run):
    rc, out, err = run([], {"element_delay": [fig()], "pex_element": [fig(**LISTED)]})
    last = ending(out)
    assert rc == 0, out
    assert "  energy_edge (rising edge) | typical | post_layout | 17.87 fJ | limit <= 15 fJ | on the list" in last
    assert last[-1].startswith("exit status 0: every failing figure is on spec/unmet.yaml")
    assert "ALL PASS" not in out


def test_a_failure_not_on_the_list_exits_1_and_says_so(run):
    rc, out, err = run([], {"element_delay": [fig(value=70.0)], "pex_element": [fig(**LISTED)]})
    last = ending(out)
    assert rc == 1
    assert "  t_rise_min | typical | schematic | 70 ps | limit <= 60 ps | NOT on the list" in last
    assert any(ln.endswith("| on the list") and ln.startswith("  energy_edge") for ln in last)
    assert "2 FIGURE(S) FAIL their project limit (1 on the list spec/unmet.yaml, 1 NOT on it):" in last
    assert last[-1].startswith("exit status 1: 1 failing figure(s) NOT on spec/unmet.yaml")


def test_a_lock_not_seen_is_named_with_its_horizon(run):
    from egret_taps.benches import dll_lock
    names = [c.name for c in pdk.pvt_set("ss_low")]
    figs = dll_lock.to_figures({names[2]: dict(stage="post_layout", vdd=1.08, locked=False, t_lock_us=float("inf"),
                                               t_end_us=2.277)})
    rc, out, err = run(["--set", "ss_low", "--only", "pex_dll"], {"pex_dll": figs})
    assert rc == 1
    assert f"  dll_lock_time | {names[2]} | post_layout | inf us (by 2.277 us) | limit <= 2 us | NOT on the list" \
        in ending(out)


def test_the_list_decides(run, tmp_path, monkeypatch):
    """The same failing figure with a list that does not hold it: exit 1."""
    bare = tmp_path / "unmet.yaml"
    bare.write_text("unmet:\n" + "".join(f"  - {yaml.safe_dump(e, default_flow_style=True, width=10_000).strip()}\n"
                                         for e in unmet.load_list() if e["kind"] != "figure"))
    monkeypatch.setattr(unmet, "UNMET_FILE", bare)
    rc, out, err = run([], {"pex_element": [fig(**LISTED)]})
    assert rc == 1 and any(ln.startswith("  energy_edge") and ln.endswith("| NOT on the list") for ln in ending(out))


def test_under_make_the_ending_says_how_make_shows_the_status(run, monkeypatch):
    monkeypatch.setenv("MAKELEVEL", "1")
    rc, out, err = run([], {"element_delay": [fig(value=70.0)]})
    assert rc == 1 and ending(out)[-1].startswith("exit status 1 (make prints it as Error 1 and exits 2): ")


def test_all_pass_only_when_every_figure_passes(run):
    rc, out, err = run([], {"element_delay": [fig()]})
    assert rc == 0 and ending(out)[-1] == "exit status 0: ALL PASS (1 figures)"


def test_a_bench_that_fails_is_named_at_the_end_and_the_run_goes_on(run, tmp_path):
    rc, out, err = run([], {"dll_droop": spice.SimulationError("deck typical failed in build/runs: timestep too small"),
                            "element_delay": [fig()]})
    last = ending(out)
    assert rc == 1 and ("element_delay", False) in run.calls
    assert "  dll_droop did not finish: SimulationError: deck typical failed in build/runs: timestep too small" in last
    assert last[-1] == "exit status 1: 1 part(s) of the run did not finish"
    assert "timestep too small" in (tmp_path / "build" / "flow" / "typical" / "errors" / "dll_droop.txt").read_text()


def test_the_last_lines_name_the_run_folder(run, tmp_path):
    rc, out, err = run(["--set", "short", "--only", "element_delay"], {"element_delay": [fig()]})
    folder = tmp_path / "build" / "flow" / "short_element_delay"
    assert f"run folder: {folder}/ (figures, unmet_run.yaml beside spec_unmet.yaml)" in ending(out)
    assert (folder / "figures" / "element_delay_short.json").exists() and (folder / "spec_unmet.yaml").exists()


# ------------------------------------------------------------------ what a run writes
def test_only_the_signoff_and_record_write_the_report(run, tmp_path):
    report = tmp_path / "signoff_report.yaml"
    run([], {"element_delay": [fig()]})
    run(["--quick", "--only", "element_delay"], {"element_delay": [fig()]})
    assert not report.exists(), "make tile / make quick wrote the report"
    run(["--only", "element_delay", "--record"], {"element_delay": [fig()]})
    assert [f["run"] for f in unmet.load_signoff_report(report)["figures"]] == ["flow --set typical --only element_delay"]


def test_a_quick_run_keeps_its_figures_in_its_run_folder(run, tmp_path):
    """The datasheet's input (build/figures) holds full runs only."""
    run(["--quick", "--only", "element_delay"], {"element_delay": [fig()]})
    assert not (tmp_path / "figures").exists()
    assert (tmp_path / "build" / "flow" / "typical_quick_element_delay" / "figures" / "element_delay_typical.json").exists()
    run(["--only", "element_delay"], {"element_delay": [fig()]})
    assert (tmp_path / "figures" / "element_delay_typical.json").exists()


def test_the_run_unmet_list_marks_what_is_not_on_the_list(run, tmp_path):
    run([], {"element_delay": [fig(value=70.0)], "pex_element": [fig(**LISTED)]})
    d = yaml.safe_load((tmp_path / "build" / "flow" / "typical" / "unmet_run.yaml").read_text())
    assert [(e["row"], e["corner"], e["stage"], e["value"]) for e in d["unmet"]] == [
        ("t_rise_min", "typical", "schematic", 70.0), ("energy_edge", "typical", "post_layout", 17.87)]
    assert [e["row"] for e in d["not_on_list"]] == ["t_rise_min"]
    assert all(e["run"].startswith("flow --set typical at ") for e in d["unmet"])


SKIP_DIRS = {"build", ".venv", ".git", "__pycache__", ".pytest_cache"}


def _tracked_state() -> dict:
    """Every file of the repository outside what is generated (build/, .venv, caches): its date
    and size (a new file counts as a change; no git needed, so a copy of the tree works too)."""
    out = {}
    for root, dirs, files in os.walk(REPO):
        dirs[:] = [d for d in dirs if d not in SKIP_DIRS and not d.endswith(".egg-info")]
        for f in files:
            st = os.stat(os.path.join(root, f))
            out[os.path.relpath(os.path.join(root, f), REPO)] = (st.st_mtime_ns, st.st_size)
    assert "egret_taps/flow.py" in out and "docs/datasheet.md" in out
    return out


def test_a_quick_run_writes_no_tracked_file(tmp_path, monkeypatch, capsys):
    """A real quick run of the element's benches: every tracked file as it was (date and size),
    its figures in its run folder."""
    monkeypatch.setattr(flow, "OUT", tmp_path / "build")
    monkeypatch.setattr(flow, "TIMES", tmp_path / "build" / "times.json")
    before = _tracked_state()
    rc = flow.main(["--quick", "--only", "element_delay,element_energy,element_leakage"])
    out = capsys.readouterr().out
    changed = sorted(f for f, s in _tracked_state().items() if s != before.get(f))
    assert changed == [], f"the quick run wrote tracked files: {changed}"
    assert rc in (0, 1) and "== end of flow --set typical --quick --only" in out
    assert sorted(p.name for p in (tmp_path / "build" / "flow" / "typical_quick_element_delay_element_energy_"
                                                         "element_leakage" / "figures").iterdir()) == [
        "element_delay_typical.json", "element_energy_typical.json"]


def _curves(corners):
    v = [0.0, 0.6, 1.2]
    return {c.name: {"corner": c.name, "vctrl_v": v, "rise_ps": [55.0, 90.0, 200.0], "fall_ps": [60.0, 61.0, 62.0],
                     "summary": {"rise_at_0_ps": 55.0, "tuning_ratio": 3.6, "fall_shift_pct": 3.3}}
            for c in corners}


def test_element_delay_writes_the_docs_plot_under_build(tmp_path, monkeypatch):
    """The short set's plot (the one docs/img shows) goes to the bench's folder under build/."""
    from egret_taps.benches import _element as E, element_delay as D
    monkeypatch.setattr(E, "OUT_DIR", tmp_path / "element")
    monkeypatch.setattr(D, "run", lambda corners, quick=False: _curves(corners))
    before = _tracked_state()
    D.figures(pdk.pvt_set("short"))
    assert [f for f, s in _tracked_state().items() if s != before.get(f)] == []
    assert (tmp_path / "element" / D.PLOT).exists()


def _mc(corner, vctrl, n=30, group=""):
    from egret_taps.benches import line_dnl_inl as M
    rng = np.random.default_rng(1)
    samples = []
    for i in range(n):
        t = np.cumsum(np.r_[0.0, 125.0 + rng.normal(0, 3, 16)])
        dnl = list(np.diff(t) / (t[-1] / 16) - 1)
        samples.append({"seed": i, "t_ps": list(t), "lsb_ps": t[-1] / 16, "dnl_lsb": dnl,
                        "inl_lsb": list(t[1:] / (t[-1] / 16) - np.arange(1, 17))})
    return M.summarise(samples, corner, vctrl)


def test_line_dnl_inl_writes_under_build_and_quick_under_its_own_names(tmp_path, monkeypatch):
    from egret_taps.benches import _line as L, line_dnl_inl as M, line_taps
    written = []
    monkeypatch.setattr(L, "OUT_DIR", tmp_path / "line")
    monkeypatch.setattr(L, "write_json", lambda name, data: written.append((name, data["n"])))
    monkeypatch.setattr(line_taps, "run", lambda cs, group="": {c.name: {"vctrl_lock_v": 0.74} for c in cs})
    monkeypatch.setattr(M, "run", _mc)
    before = _tracked_state()
    M.figures(pdk.pvt_set("typical"))
    M.figures(pdk.pvt_set("typical"), quick=True)
    assert [f for f, s in _tracked_state().items() if s != before.get(f)] == []
    assert written == [("line_dnl_inl_typical", M.N_SEEDS), ("line_dnl_inl_quick_typical", M.N_SEEDS_QUICK)]
    assert sorted(p.name for p in (tmp_path / "line").glob("*.png")) == ["line_dnl_inl_mc.png",
                                                                         "line_dnl_inl_mc_quick.png"]
    assert 1 < M.N_SEEDS_QUICK < M.N_SEEDS


def test_the_line_is_locked_once_per_corner_in_a_run(monkeypatch):
    """make quick's line benches (taps, DNL/INL, glitch) share the lock of a corner."""
    from egret_taps.benches import line_taps
    decks = []
    monkeypatch.setattr(line_taps, "_RUNS", {})
    monkeypatch.setattr(line_taps.spice, "run_decks", lambda ds, group, progress=True: decks.extend(ds) or ds)
    monkeypatch.setattr(line_taps, "parse", lambda r, c: {"vctrl_lock_v": 0.74})
    a = line_taps.run(pdk.pvt_set("typical"), group="x")
    b = line_taps.run(pdk.pvt_set("typical"), group="y")
    line_taps.run(pdk.pvt_set("short"))
    assert a is b and [d.name for d in decks] == ["typical", "typical", "slow_cold", "fast_hot"]


def test_no_bench_names_a_path_outside_build():
    """Benches write under build/ only (pdk.BUILD and their output folders): none names the
    repository's root (docs/, the plots of docs/img are refreshed by make datasheet)."""
    for p in sorted((REPO / "egret_taps" / "benches").glob("*.py")):
        assert "pdk.REPO" not in p.read_text(), f"{p.name} names the repository root"


def test_docs_img_is_refreshed_from_build(tmp_path, monkeypatch):
    src = tmp_path / "build" / "x.png"
    src.parent.mkdir()
    src.write_bytes(b"png")
    monkeypatch.setattr(H, "DOCS_IMG", tmp_path / "img")
    monkeypatch.setattr(H, "DOCS_PLOTS", {"x.png": src, "y.png": tmp_path / "build" / "y.png"})
    assert H.refresh_docs_img(echo=False) == [tmp_path / "img" / "x.png"]
    assert (tmp_path / "img" / "x.png").read_bytes() == b"png" and not (tmp_path / "img" / "y.png").exists()


def test_the_docs_plots_are_the_datasheets_and_come_from_build():
    from egret_taps.views import datasheet as ds
    assert set(H.DOCS_PLOTS) <= {name for _, name in ds.PLOTS}
    assert all(pdk.BUILD in src.parents for src in H.DOCS_PLOTS.values())


# ------------------------------------------------------------------ make quick
def test_quick_runs_its_list_only_in_short_form(run):
    benches = {n: [] for n in list(flow.QUICK) + ["dll_droop", "pex_dll", "pex_line", "dll_lock"]}
    benches["element_delay"] = [fig()]
    rc, out, err = run(["--quick"], benches)
    assert run.calls == [(n, True) for n in benches if n in flow.QUICK]
    assert rc == 0


def test_the_quick_list_is_the_element_and_line_on_the_schematic():
    assert set(flow.QUICK) <= set(BENCHES)
    assert not [b for b in flow.QUICK if b.startswith(("dll_", "pex_", "layout_"))]
    assert {"element_delay", "element_energy", "line_taps", "line_glitch", "line_dnl_inl"} <= set(flow.QUICK)


def test_a_hand_over_is_not_a_quick_run(run):
    rc, out, err = run(["--quick", "--handover"], {"element_delay": [fig()]})
    assert rc == 2 and run.calls == []


# ------------------------------------------------------------------ the hand-over folder
def test_the_hand_over_holds_the_run_and_the_tile(tmp_path, monkeypatch):
    """write_run + write_products on a run folder: figures, run list beside the committed one,
    GDS, LEF, the tile's schematic netlist, the extracted netlists of the run (extraction stood
    in for), the datasheet of the run's figures, contents.txt naming every file."""
    from egret_taps import pex
    folder = tmp_path / "handover"
    (folder / "figures").mkdir(parents=True)
    rows = spec.load()
    js = [f.judged(rows) for f in (fig(value=70.0), fig(**LISTED))]
    (folder / "figures" / "x_typical.json").write_text(__import__("json").dumps(js))
    pexdir = tmp_path / "pex"
    pexdir.mkdir()
    monkeypatch.setattr(pex, "PEX_DIR", pexdir)
    monkeypatch.setattr(pex, "tile_wiring", lambda: (pexdir / "egret_tile_lumped.spice").write_text(".subckt egret_tile\n"))
    names = H.write_run(folder, __import__("time").time(), js, [js[0]], "flow --set typical", rows)
    names += H.write_products(folder, 0.0, rows)
    for f in ("gds/egret_tile.gds", "lef/egret_tile.lef", "netlist/schematic/egret_tile.spice",
              "netlist/extracted/egret_tile_lumped.spice", "datasheet.md", "unmet_run.yaml", "spec_unmet.yaml",
              "contents.txt"):
        assert (folder / f).is_file(), f
    assert "MACRO egret_tile" in (folder / "lef" / "egret_tile.lef").read_text()
    sheet = (folder / "datasheet.md").read_text()
    assert "x_typical.json" in sheet and "docs/img" not in sheet
    contents = (folder / "contents.txt").read_text()
    assert all(f in contents for f in ("gds/egret_tile.gds", "lef/egret_tile.lef", "datasheet.md"))
    assert (folder / "spec_unmet.yaml").read_text() == unmet.UNMET_FILE.read_text()


def test_the_hand_over_names_a_missing_extraction(tmp_path, monkeypatch):
    from egret_taps import pex
    monkeypatch.setattr(pex, "PEX_DIR", tmp_path)
    monkeypatch.setattr(pex, "tile_wiring", lambda: None)
    with pytest.raises(FileNotFoundError, match="egret_tile_lumped.spice"):
        H.write_netlists(tmp_path / "h", 0.0)


# ------------------------------------------------------------------ progress
def test_progress_counts_decks_and_estimates_from_those_done():
    assert spice.progress_line("g", 3, 8, 30.0, "typical_2", 12.0) == \
        "  [g] deck 3 of 8 done (typical_2, 12 s); 30 s so far, about 50 s left"
    assert spice.progress_line("g", 8, 8, 600.0, "x", 300.0) == "  [g] deck 8 of 8 done (x, 5.0 min); 10.0 min so far"


class _Done:
    def __init__(self, r):
        self.r = r

    def result(self):
        return self.r


class _Executor:
    """Hands back a finished result for every deck (no ngspice)."""
    def submit(self, fn, deck, folder):
        return _Done(spice.RunResult(deck.name, Path(folder), {}, 1.0))


def test_run_decks_prints_a_line_per_finished_deck(capsys, monkeypatch):
    decks = [spice.Deck(f"d{i}", "* x\n.end\n") for i in range(5)]
    spice.run_decks(decks, "g", executor=_Executor(), progress=False)
    assert capsys.readouterr().err == "", "a short group of a caller that asked for none"
    spice.run_decks(decks, "g", executor=_Executor())
    err = capsys.readouterr().err.splitlines()
    assert [ln.split(" done")[0] for ln in err] == [f"  [g] deck {k} of 5" for k in range(1, 6)]
    monkeypatch.setattr(spice, "LONG_S", 0.0)        # a group that has run long: lines even without progress
    spice.run_decks(decks[:2], "g", executor=_Executor(), progress=False)
    assert len(capsys.readouterr().err.splitlines()) == 2


# ------------------------------------------------------------------ the kit
def test_a_missing_kit_is_one_line(run, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    rc, out, err = run([], {"element_delay": [fig()]})
    assert rc == 2 and run.calls == []
    assert err.strip() == (f"flow: error: kit ihp-sg13g2 not found under PDK_ROOT={tmp_path / 'nokit'}: tried "
                           f"{tmp_path / 'nokit' / 'ihp-sg13g2'}; {pdk.how_to_set()}")


def test_a_missing_kit_from_the_command_line_has_no_traceback(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"), PDK=pdk.PDK_NAME)
    p = subprocess.run([sys.executable, "-m", "egret_taps.flow", "--quick"], cwd=REPO, env=env,
                       capture_output=True, text=True, timeout=300)
    assert p.returncode == 2 and "Traceback" not in p.stderr
    assert p.stderr.strip().splitlines() == [
        f"flow: error: kit ihp-sg13g2 not found under PDK_ROOT={tmp_path / 'nokit'}: tried "
        f"{tmp_path / 'nokit' / 'ihp-sg13g2'}; {pdk.how_to_set()}"]


# ------------------------------------------------------------------ the Makefile's variables
def make(*args, py: str = "false") -> subprocess.CompletedProcess:
    """make in the repository; PY=false and no stamp: a recipe that runs fails at once."""
    return subprocess.run(["make", "-s", *args, f"PY={py}", "STAMP="], cwd=REPO, capture_output=True, text=True,
                          timeout=300, stdin=subprocess.DEVNULL)


def test_make_with_a_wrong_kit_path_says_so_in_one_line(tmp_path):
    p = make("quick", f"PDK_ROOT={tmp_path / 'nokit'}")
    lines = (p.stdout + p.stderr).strip().splitlines()
    assert p.returncode != 0 and len(lines) == 1, lines
    assert f"tried {tmp_path / 'nokit' / 'ihp-sg13g2'}; set PDK_ROOT to the folder that holds ihp-sg13g2/" in lines[0]


def test_make_refuses_a_variable_it_does_not_take():
    p = make("quick", "CORNER=nosuch")
    msg = p.stdout + p.stderr
    assert p.returncode != 0 and "CORNER=nosuch: not a variable of this Makefile" in msg
    assert all(s in msg for s in pdk.PVT_SETS) and "SET=" in msg and "ONLY=" in msg
    p = make("test", "SET=short")
    assert p.returncode != 0 and "make test takes neither" in p.stdout + p.stderr


def test_make_passes_set_and_only_to_the_flow():
    p = subprocess.run(["make", "-n", "quick", "SET=short", "ONLY=line_taps", "STAMP="], cwd=REPO,
                       capture_output=True, text=True, timeout=60)
    assert "-m egret_taps.flow --set 'short' --quick --only 'line_taps'" in p.stdout
    p = subprocess.run(["make", "-n", "tile", "STAMP="], cwd=REPO, capture_output=True, text=True, timeout=60)
    assert "-m egret_taps.flow --set 'typical' --handover" in p.stdout


def test_make_quick_with_an_unknown_set_is_the_flows_error():
    p = make("quick", "SET=nosuch", py=sys.executable)
    assert p.returncode != 0 and "flow: error: unknown PVT set 'nosuch'" in p.stderr
    assert "Traceback" not in p.stderr
