"""The one reader of saved waveforms, and edge times from them (pure numpy).

Every bench that saves a waveform writes it with ngspice's `wrdata` under `set wr_singlescale`
and `set wr_vecnames`: one header line of vector names, then one row per time point, the scale
(time, or frequency) first. `read_columns` reads such a file by the names as written; `load`
keys a voltage v(node) by its node name and everything else (time, i(vsource), onoise_spectrum)
by its lower-case name. A missing file, a header whose count differs from the columns, or a
file with no row is an error naming the file: a waveform is never read as empty.

Edge times are the linear interpolation of a level crossing between the two samples around it
(`crossings`); a bench that measures the same edge with ngspice's `.meas` (which interpolates
the same way) and with this reader gets the same time to well under the time step.
"""
from __future__ import annotations

import warnings
from pathlib import Path

import numpy as np


class WaveError(RuntimeError):
    """A waveform file that cannot be read as the benches write it."""


def read_columns(path: str | Path) -> dict[str, np.ndarray]:
    """Columns of a `wrdata` file (wr_singlescale, wr_vecnames) by their names as written,
    lower case: {'time': ..., 'v(dut_out)': ..., 'i(vqdd)': ...}."""
    path = Path(path)
    if not path.exists():
        raise WaveError(f"waveform file missing: {path}")
    with open(path) as f:
        names = f.readline().split()
    if not names:
        raise WaveError(f"{path}: no header line of vector names (wrdata needs `set wr_vecnames`)")
    with warnings.catch_warnings():          # an empty body is judged below, not warned about
        warnings.simplefilter("ignore", UserWarning)
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] == 0:
        raise WaveError(f"{path}: no data row under the header {names}")
    if data.shape[1] != len(names):
        raise WaveError(f"{path}: {len(names)} names but {data.shape[1]} columns "
                        "(wrdata without `set wr_singlescale` writes a scale column per vector)")
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def node_key(name: str) -> str:
    """'v(dut_out)' -> 'dut_out'; any other name (time, i(vqdd)) as it is, lower case."""
    n = name.lower()
    return n[2:-1] if n.startswith("v(") and n.endswith(")") else n


def load(path: str | Path) -> dict[str, np.ndarray]:
    """Columns of a `wrdata` file by name: v(node) as node, others (time, i(vsource)) as
    written, lower case."""
    return {node_key(n): v for n, v in read_columns(path).items()}


def crossings(t: np.ndarray, v: np.ndarray, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Linearly interpolated crossing times of `level` and their direction (+1 rising, -1 falling)."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    tc = t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
    return tc, np.where(above[idx + 1], 1, -1)


def rising(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Interpolated rising crossings of `level`."""
    tc, direction = crossings(t, v, level)
    return tc[direction == 1]


def falling(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """Interpolated falling crossings of `level`."""
    tc, direction = crossings(t, v, level)
    return tc[direction == -1]


def first_edge(t, v, level, direction, t_from, t_to):
    """The first crossing of `level` in `direction` (+1 rising, -1 falling) in [t_from, t_to),
    or None."""
    tc, d = crossings(t, v, level)
    sel = (d == direction) & (tc >= t_from) & (tc < t_to)
    return float(tc[sel][0]) if sel.any() else None


def first_after(times: np.ndarray, t0: float, t1: float) -> float:
    """The first of `times` in [t0, t1), or NaN."""
    sel = times[(times >= t0) & (times < t1)]
    return float(sel[0]) if len(sel) else float("nan")
