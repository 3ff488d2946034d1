"""Top-level driver: `python -m egret_taps.flow --set typical|short|signoff [--quick]`.

Runs every bench module found in egret_taps/benches/ (a module is a bench when it
defines `figures(corners, quick=False) -> list[spec.Figure]`), prints one table per bench
(figure | corner | value | project limit | spec limit | margin | pass) and writes the
figures as JSON under build/figures/. Exit status 1 if any figure fails its project limit.
New benches join by being added to the package; nothing here lists them. Every run keeps its
figures in the report docs/signoff_report.yaml (each with its bench, the run, the commit it
ran on): `--set signoff` (make signoff) writes it anew, any other run (`--set ss_low --only
pex_dll`, `--quick`) replaces its own benches' figures at the points it measured. spec/unmet.yaml
judges the report beside CI, the worse at a point counting: a targeted run that fails (a lock
not seen by the end of its deck) is a figure entry, not a note.
"""
from __future__ import annotations

import argparse
import importlib
import pkgutil
import sys
import time

from . import pdk, spec, unmet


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


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--set", default="typical", choices=sorted(pdk.PVT_SETS))
    ap.add_argument("--quick", action="store_true", help="short form of each bench")
    ap.add_argument("--only", default="", help="comma-separated bench module names")
    args = ap.parse_args(argv)
    corners = pdk.pvt_set(args.set)
    rows = spec.load()
    only = {s for s in args.only.split(",") if s}
    failed, every = [], {}
    t0 = time.time()
    print("== specification (spec/egret_taps.yaml; spec beside project)")
    print(spec.rows_table(rows))
    for mod in bench_modules():
        name = mod.__name__.rsplit(".", 1)[1]
        if only and name not in only:
            continue
        t1 = time.time()
        print(f"\n== {name} ({args.set}{', quick' if args.quick else ''})", flush=True)
        figs = mod.figures(corners, quick=args.quick)
        if not figs:          # a bench with no spec row (e.g. jitter) reports in its own JSON
            print(f"   (no spec figures; data under build/)  ({time.time() - t1:.0f} s)")
            continue
        print(spec.table(figs, rows))
        spec.write_json(f"{name}_{args.set}", figs, rows)
        every[name] = figs
        failed += [f for f in figs if not f.judged(rows)["passed"]]
        print(f"   ({time.time() - t1:.0f} s)")
    full = args.set == "signoff" and not only and not args.quick
    if every:
        run = unmet.BY["signoff"] if full else (f"flow --set {args.set}" + (" --quick" if args.quick else "")
                                                 + (f" --only {','.join(sorted(only))}" if only else ""))
        print(f"report ({run}): {unmet.record_run(every, run, full, rows)}")
    print(f"\n{'ALL PASS' if not failed else f'{len(failed)} FIGURE(S) FAIL'}  ({time.time() - t0:.0f} s)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
