"""Top-level driver: `python -m egret_taps.flow --set <PVT set> [--quick] [--only a,b] [--handover] [--record]`.

Runs the bench modules found in egret_taps/benches/ (a module is a bench when it defines
`figures(corners, quick=False) -> list[spec.Figure]`; new benches join by being added to the
package), prints one table per bench (figure | corner | stage | value | limit | spec | margin |
pass) and ends with what failed.

What runs:
  * every bench at the set's corners (`make tile`: --set typical --handover);
  * `--quick` (`make quick`): the benches of QUICK only, each in its short form (the element's
    delay, energy and leakage, the line's taps and leakage, one glitch jump, a few Monte Carlo
    seeds): minutes, for iteration. The DLL, its droop and the extraction stay in `make tile`;
  * `--only a,b`: those benches (in their short form with --quick).
An unknown set or bench is an error listing the valid names; a run that judged no figure says so
and exits non-zero, never "ALL PASS".

Where it writes (never a tracked file unless asked):
  * the run folder: build/handover/<set>/ with --handover (the hand-over set: the tile's GDS,
    LEF, schematic and extracted netlists, the figures, the plots, the datasheet of this run, the
    unmet list of this run beside the committed one; egret_taps.views.handover), else
    build/flow/<set>[_quick][_<benches>]/ (figures, plots, the run's failures);
  * build/figures/<bench>_<set>.json for a run in full form (the datasheet's input; a quick
    run's figures stay in its run folder);
  * docs/signoff_report.yaml only for the whole sign-off (`--set signoff`, make signoff) or with
    `--record` (a targeted run that belongs in the report, e.g. `--set ss_low --only pex_dll
    --record`): the run's figures, each with its bench, the run and the commit (the whole
    sign-off writes it anew, any other recorded run replaces its own benches' figures at the
    points it measured). spec/unmet.yaml judges the report beside CI;
  * docs/img: never (python -m egret_taps.views.datasheet, in make datasheet and make signoff,
    refreshes it from build/: views.handover.refresh_docs_img).

Exit status (CI's rule, spec/unmet.yaml): 0 when every figure passes or every failing figure is
a figure entry of the committed list (row, corner, stage, part); 1 when a failing figure is not
on the list or a bench did not finish; 2 for bad input (unknown set or bench, no kit); 3 when no
figure was judged. The last lines name the run folder, every failing figure (row, corner, stage,
value, limit) with "on the list" / "NOT on the list", and the rule that gave the exit status.
"""
from __future__ import annotations

import argparse
import importlib
import json
import os
import pkgutil
import shutil
import sys
import time
import traceback
from pathlib import Path

from . import pdk, spec, spice, unmet

# make quick: bench -> what its short form runs (all at the set's corners, on the schematic)
QUICK = {
    "element_delay": "delay against control voltage, 5 points",
    "element_energy": "energy per edge",
    "element_leakage": "the element's leakage (JSON only)",
    "line_taps": "the line locked, every tap",
    "line_leakage": "the line's and multiplexer's leakage",
    "line_glitch": "one code jump 0 -> 15 -> 0 with the clock running",
    "line_dnl_inl": "DNL/INL over a few Monte Carlo seeds",
}
OUT = pdk.BUILD                              # run folders below build/
TIMES = pdk.BUILD / "flow" / "times.json"    # each bench's time in the last runs (for the estimate)
EXIT_OK, EXIT_FAIL, EXIT_INPUT, EXIT_NOTHING = 0, 1, 2, 3


class InputError(ValueError):
    """A set, bench or option that does not exist: the message lists the valid names."""


def bench_modules():
    from . import benches
    mods = []
    for info in sorted(pkgutil.iter_modules(benches.__path__), key=lambda i: i.name):
        if info.name.startswith("_"):
            continue
        mod = importlib.import_module(f"{benches.__name__}.{info.name}")
        if hasattr(mod, "figures"):
            mods.append(mod)
    return mods


def bench_name(mod) -> str:
    return mod.__name__.rsplit(".", 1)[1]


def corners_of(set_name: str) -> tuple:
    if set_name not in pdk.PVT_SETS:
        raise InputError(f"unknown PVT set {set_name!r}: the sets are {', '.join(sorted(pdk.PVT_SETS))}")
    return pdk.pvt_set(set_name)


def select(mods: list, only: str, quick: bool) -> list:
    """The benches a run runs, in package order: those named by --only (each must exist), else
    QUICK's with --quick (each must exist), else all."""
    names = [bench_name(m) for m in mods]
    if only:
        wanted = [s.strip() for s in only.split(",") if s.strip()]
        if not wanted:
            raise InputError(f"--only {only!r} names no bench: the benches are {', '.join(names)}")
        unknown = [w for w in wanted if w not in names]
        if unknown:
            raise InputError(f"unknown bench{'es' if len(unknown) > 1 else ''} {', '.join(unknown)}: "
                             f"the benches are {', '.join(names)}")
        return [m for m in mods if bench_name(m) in wanted]
    if quick:
        missing = [q for q in QUICK if q not in names]
        if missing:
            raise InputError(f"the quick list names {', '.join(missing)}, which are not benches: "
                             f"the benches are {', '.join(names)}")
        return [m for m in mods if bench_name(m) in QUICK]
    return mods


def run_folder(set_name: str, quick: bool, only: list[str], handover: bool) -> Path:
    if handover:
        return OUT / "handover" / set_name
    return OUT / "flow" / "_".join([set_name] + (["quick"] if quick else []) + sorted(only))


def _load_times() -> dict:
    try:
        return json.loads(TIMES.read_text())
    except (OSError, ValueError):
        return {}


def _save_times(times: dict) -> None:
    TIMES.parent.mkdir(parents=True, exist_ok=True)
    TIMES.write_text(json.dumps(times, indent=1, sort_keys=True))


def _minutes(s: float) -> str:
    return f"{s:.0f} s" if s < 90 else f"{s / 60:.1f} min"


def header(k: int, n: int, name: str, tag: str, key: str, times: dict, left: list[str]) -> str:
    """'== bench k of n: name (typical) [last run 16.1 min; about 40 min left by the last run's times]'"""
    last = times.get(f"{key}:{name}")
    known = [times[f"{key}:{b}"] for b in left if f"{key}:{b}" in times]
    est = []
    if last is not None:
        est.append(f"last run {_minutes(last)}")
    if known:
        est.append(f"about {_minutes(sum(known))} left by the last run's times"
                   + (f" ({len(left) - len(known)} bench(es) never timed)" if len(known) < len(left) else ""))
    return f"\n== bench {k} of {n}: {name} ({tag})" + (f"  [{'; '.join(est)}]" if est else "")


def failing_lines(failed: list[dict], listed: set) -> tuple[list[str], list[dict]]:
    """One line per failing figure (row, corner, stage, value, limit, on the list or not) and the
    failures not on the list."""
    lines, not_listed = [], []
    for j in failed:
        key = ("figure", j["key"], spec.corner_label(j["corner_key"]), j["stage"], j.get("part") or "")
        on = key in listed
        if not on:
            not_listed.append(j)
        part = f" ({j['part']})" if j.get("part") else ""
        value = j["value"]
        v = f"{value:.4g}" if isinstance(value, (int, float)) else str(value)
        by = f" (by {j['horizon']:.4g} {j['unit']})".replace(" )", ")") if j.get("horizon") is not None else ""
        lines.append(f"  {j['key']}{part} | {spec.corner_label(j['corner_key'])} | {j['stage']} | "
                     f"{v} {j['unit']}".rstrip() + by + f" | limit {j['project_limit']} {j['unit']}".rstrip()
                     + f" | {'on the list' if on else 'NOT on the list'}")
    return lines, not_listed


def listed_figures(path: Path | None = None) -> set:
    """The (figure, row, corner, stage, part) keys of the committed list's figure entries."""
    return {unmet.key_of(e) for e in unmet.load_list(path or unmet.UNMET_FILE) if e.get("kind") == "figure"}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--set", default="typical", help=f"PVT set: {', '.join(sorted(pdk.PVT_SETS))}")
    ap.add_argument("--quick", action="store_true", help="the quick benches (QUICK), each in its short form")
    ap.add_argument("--only", default="", help="comma-separated bench module names")
    ap.add_argument("--handover", action="store_true",
                    help="write the hand-over set into build/handover/<set>/ (make tile)")
    ap.add_argument("--record", action="store_true",
                    help="keep the run's figures in docs/signoff_report.yaml (the whole sign-off always does)")
    args = ap.parse_args(argv)
    try:
        if args.handover and args.quick:
            raise InputError("--handover is the full run's (make tile), not a quick run's")
        corners = corners_of(args.set)
        mods = select(bench_modules(), args.only, args.quick)
        listed = listed_figures()
        pdk.kit()
    except InputError as exc:
        print(f"flow: error: {exc}", file=sys.stderr)
        return EXIT_INPUT
    except pdk.KitMissing as exc:
        print(f"flow: error: {exc}", file=sys.stderr)
        return EXIT_INPUT
    except unmet.UnmetError as exc:
        print(f"flow: error: {exc}", file=sys.stderr)
        return EXIT_INPUT
    only = sorted(bench_name(m) for m in mods) if args.only else []
    full = args.set == "signoff" and not only and not args.quick
    run = unmet.BY["signoff"] if full else (f"flow --set {args.set}" + (" --quick" if args.quick else "")
                                             + (f" --only {','.join(only)}" if only else ""))
    folder = run_folder(args.set, args.quick, only, args.handover)
    if folder.exists():
        shutil.rmtree(folder)
    (folder / "figures").mkdir(parents=True)
    rows = spec.load()
    tag = args.set + (", quick" if args.quick else "")
    key = args.set + ("/quick" if args.quick else "")
    times = _load_times()
    failed, every, errors, judged = [], {}, [], 0
    t0 = time.time()
    print(f"== {run}: {len(mods)} bench(es) at {len(corners)} corner(s) of {args.set}; run folder {_rel(folder)}")
    print("== specification (spec/egret_taps.yaml; spec beside project)")
    print(spec.rows_table(rows))
    names = [bench_name(m) for m in mods]
    spice.ANNOUNCE = True
    try:
        for k, mod in enumerate(mods, 1):
            name = names[k - 1]
            print(header(k, len(mods), name, tag, key, times, names[k - 1:]), flush=True)
            t1 = time.time()
            try:
                figs = mod.figures(corners, quick=args.quick)
            except pdk.KitMissing:
                raise
            except Exception as exc:       # the bench did not finish: said at the end, the run goes on
                (folder / "errors").mkdir(exist_ok=True)
                (folder / "errors" / f"{name}.txt").write_text(traceback.format_exc())
                errors.append((name, f"{type(exc).__name__}: {str(exc).splitlines()[0] if str(exc) else ''}"))
                print(f"   bench {name} did not finish: {errors[-1][1]} (traceback: "
                      f"{_rel(folder / 'errors' / (name + '.txt'))})  ({_minutes(time.time() - t1)})", flush=True)
                continue
            times[f"{key}:{name}"] = round(time.time() - t1, 1)
            _save_times(times)
            if not figs:          # a bench with no spec row (e.g. jitter) reports in its own JSON
                print(f"   (no spec figures; data under build/)  ({_minutes(time.time() - t1)})")
                continue
            print(spec.table(figs, rows))
            js = [f.judged(rows) for f in figs]
            (folder / "figures" / f"{name}_{args.set}.json").write_text(json.dumps(js, indent=1))
            if not args.quick:
                spec.write_json(f"{name}_{args.set}", figs, rows)
            every[name] = figs
            judged += len(js)
            failed += [j for j in js if not j["passed"]]
            print(f"   ({_minutes(time.time() - t1)})", flush=True)
    except pdk.KitMissing as exc:
        print(f"flow: error: {exc}", file=sys.stderr)
        return EXIT_INPUT
    finally:
        spice.ANNOUNCE = False
    from .views import handover as H
    if every and (args.record or full):
        print(f"report ({run}): {unmet.record_run(every, run, full, rows)}")
    lines, not_listed = failing_lines(failed, listed)
    products = H.write_run(folder, t0, failed, not_listed, run, rows)
    if args.handover:
        try:
            products += H.write_products(folder, t0, rows)
        except pdk.KitMissing as exc:
            print(f"flow: error: {exc}", file=sys.stderr)
            return EXIT_INPUT
        except Exception as exc:
            (folder / "errors").mkdir(exist_ok=True)
            (folder / "errors" / "handover.txt").write_text(traceback.format_exc())
            errors.append(("hand-over", f"{type(exc).__name__}: {str(exc).splitlines()[0] if str(exc) else ''}"))
    return ending(run, folder, len(mods), judged, failed, lines, not_listed, errors, products,
                  time.time() - t0, args.handover, args.quick)


def _rel(p: Path) -> str:
    try:
        return str(Path(p).resolve().relative_to(pdk.REPO.resolve()))
    except ValueError:
        return str(p)


def ending(run: str, folder: Path, n_benches: int, judged: int, failed: list, lines: list[str],
           not_listed: list, errors: list, products: list[str], seconds: float, handover: bool,
           quick: bool = False) -> int:
    """The last lines: the run folder and what is in it, every failing figure and whether it is
    on the list, the benches that did not finish, and the exit status with its rule."""
    out = [f"\n== end of {run}: {n_benches} bench(es), {judged} figure(s) judged, {_minutes(seconds)}"]
    out.append(f"{'hand-over' if handover else 'run'} folder: {_rel(folder)}/ ({', '.join(products)})")
    if quick:
        out.append("quick: each bench in its short form (a few Monte Carlo seeds, one glitch jump), not the "
                   "rows' full conditions (make tile, make test)")
    for name, why in errors:
        out.append(f"  {name} did not finish: {why}")
    if failed:
        out.append(f"{len(failed)} FIGURE(S) FAIL their project limit ({len(failed) - len(not_listed)} on the "
                   f"list spec/unmet.yaml, {len(not_listed)} NOT on it):")
        out += lines
    if errors:
        status, why = EXIT_FAIL, f"{len(errors)} part(s) of the run did not finish"
    elif judged == 0:
        status, why = EXIT_NOTHING, "NO FIGURE JUDGED: the benches run give no figure of a spec row"
    elif not_listed:
        status, why = EXIT_FAIL, (f"{len(not_listed)} failing figure(s) NOT on spec/unmet.yaml "
                                  "(a failure nobody owns turns CI red)")
    elif failed:
        status, why = EXIT_OK, "every failing figure is on spec/unmet.yaml (a listed failure does not turn CI red)"
    else:
        status, why = EXIT_OK, f"ALL PASS ({judged} figures)"
    under_make = " (make prints it as Error 1 and exits 2)" if status and os.environ.get("MAKELEVEL") else ""
    out.append(f"exit status {status}{under_make}: {why}")
    print("\n".join(out), flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
