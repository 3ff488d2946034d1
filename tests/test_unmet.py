"""The unmet list against the truth of this run (runs last: tests/conftest.py orders it).

Every bench test of the session recorded its figures in the ledger and every test's outcome
is known; egret_taps.unmet computes from them (and from the committed sign-off report) what
is not met, not measured or not built, and spec/unmet.yaml must say exactly that: a failure
that is not on the list turns CI red, and an entry that is met now must leave the list.
"""
from __future__ import annotations

from egret_taps import spec, unmet


def test_every_row_is_judged_at_every_ci_corner_it_names(ledger):
    rows = spec.load()
    have = set(unmet.measured(ledger.figures))
    missing = [f"{r.key} {stage} {spec.corner_label(c)} {p}".strip()
               for r in rows.values() for c, stage, p in r.points("ci") if (r.key, c, stage, p) not in have]
    assert not missing, f"rows the spec judges in CI that no test of this run measured: {missing}"


def test_unmet_list_is_the_truth_of_this_run(ledger, run_record):
    items = unmet.load_items()
    evidence = {t for it in items.values() for t in (it.get("tests") or [])}
    not_collected = sorted(evidence - set(ledger.collected))
    assert not not_collected, ("evidence tests of spec/items.yaml not in this session (a partial run? "
                               f"the list is judged on the whole suite, make test): {not_collected}")
    truth = unmet.truth_of(ledger)
    path = ledger.save(entries=truth)
    # the full run's ledger with its commit, read by make release and .ci/run (none for a partial session)
    run = run_record.save(ledger, truth)
    print("\n" + unmet.format_list(truth) + f"\n(ledger: {path}; "
          + (f"full run: {run})" if run else f"partial session, no full-run ledger: {run_record.why_partial()})"))
    diff = unmet.compare(unmet.load_list(), truth)
    assert not diff, "spec/unmet.yaml is not the truth of this run:\n  " + "\n  ".join(diff)
