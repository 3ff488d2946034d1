"""Second methods: every reported figure computed a second, independent way, and the two held
together (pure; no simulation here).

A figure that only one bench computes can be wrong in ways no limit catches: a factor of 2 in a
charge integral, the rising and falling edges swapped, the smallest value reported for the
largest, a sign that cancels two terms. Each reported figure therefore has a second
computation (another simulation, the same waveform read by other code, a hand model), and a
`Check` holds the two together within a stated tolerance.

Tolerances: a check's allowed difference is max(abs_tol, rel_tol x |first|). It must be tight
enough that a factor of 2 either way fails (a doubled value is +100 %, a halved one -50 %):
`Check` refuses rel_tol >= 0.5, and `catches_factor_two` tells whether a given check would
still pass with either value doubled or halved (a test asserts that it would not). Where the
second method is a model (Pelgrom, a noise integral) whose agreement is looser, the check
says so in its `why`, and the tests still show a doubled or swapped input failing it.

Every check prints as one row of `table`: figure | corner | stage | part | first method |
value | second method | value | difference | allowed | pass.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, replace
from typing import Iterable, Sequence


class CrossCheckError(AssertionError):
    """Two methods of one figure disagree (or one gave no number)."""


@dataclass(frozen=True)
class Check:
    figure: str               # the spec row (or the quantity) both methods compute
    corner: str
    stage: str                # schematic / post_layout / layout
    first: float              # the bench's value (the figure as reported)
    second: float             # the same quantity by the second method
    first_method: str
    second_method: str
    rel_tol: float
    abs_tol: float = 0.0
    unit: str = ""
    part: str = ""            # the edge, the state, the side: what of the figure this is
    why: str = ""             # the tolerance's reason, with numbers

    def __post_init__(self):
        if not 0.0 <= self.rel_tol < 0.5:
            raise ValueError(f"{self.figure} {self.corner}: rel_tol {self.rel_tol} cannot tell a factor of 2 "
                             "(it must be >= 0 and < 0.5)")
        if self.abs_tol < 0:
            raise ValueError(f"{self.figure} {self.corner}: abs_tol {self.abs_tol} < 0")

    @property
    def difference(self) -> float:
        return self.second - self.first

    @property
    def allowed(self) -> float:
        return max(self.abs_tol, self.rel_tol * abs(self.first))

    @property
    def passed(self) -> bool:
        """Both values numbers and |second - first| <= allowed. A NaN or inf in either is a
        failure, never a pass."""
        if not (math.isfinite(self.first) and math.isfinite(self.second)):
            return False
        return abs(self.difference) <= self.allowed

    def with_first(self, value: float) -> "Check":
        """The same check with the first method's value replaced (a tampered result)."""
        return replace(self, first=float(value))

    def with_second(self, value: float) -> "Check":
        return replace(self, second=float(value))


def catches_factor_two(c: Check) -> bool:
    """Whether the check fails for each of: first doubled, first halved, second doubled,
    second halved (on its own values). A check that passes any of them cannot tell a factor
    of 2 at this point."""
    trials = (c.with_first(2 * c.first), c.with_first(c.first / 2),
              c.with_second(2 * c.second), c.with_second(c.second / 2))
    return not any(t.passed for t in trials)


def failures(checks: Iterable[Check]) -> list[Check]:
    return [c for c in checks if not c.passed]


def _num(x: float, unit: str) -> str:
    if not math.isfinite(x):
        return str(x)
    return f"{x:.5g}{(' ' + unit) if unit else ''}"


HEAD = ("figure", "corner", "stage", "part", "first method", "value", "second method", "value",
        "difference", "allowed", "pass")


def table(checks: Sequence[Check], title: str = "") -> str:
    """The checks as a markdown table, one row each (every check printed, passed or not)."""
    lines = [f"### {title}"] if title else []
    lines.append("| " + " | ".join(HEAD) + " |")
    lines.append("|" + "---|" * len(HEAD))
    for c in checks:
        cells = (c.figure, c.corner, c.stage, c.part or "-", c.first_method, _num(c.first, c.unit),
                 c.second_method, _num(c.second, c.unit), _num(c.difference, c.unit), _num(c.allowed, c.unit),
                 "PASS" if c.passed else "FAIL")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def require(checks: Sequence[Check], title: str = "") -> None:
    """Raise CrossCheckError naming every check whose two methods disagree; an empty list is an
    error too (nothing was cross-checked)."""
    checks = list(checks)
    if not checks:
        raise CrossCheckError(f"{title or 'cross-check'}: no check to judge")
    bad = failures(checks)
    if bad:
        raise CrossCheckError(f"{title or 'cross-check'}: {len(bad)} of {len(checks)} disagree:\n"
                              + table(bad))
