"""The plots, each built from small synthetic data (no simulation) and read back from its
drawing: every plot of a spec row draws the row's limit from the spec (spec.load(): the
project limit) in the row's unit and labels it; the traces are in the row's unit (a curve's
value at a known point is read back); every line and band with data is labelled and in its
axes' legend; the title names the stage the data is from, and not the other stage.

The limit lines carry the gid ``limit:<row>`` (egret_taps.benches._plot.limit_lines).
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np
import pytest

from egret_taps import pdk, spec
from egret_taps.analysis import pareto, report
from egret_taps.benches import _dll as D
from egret_taps.benches import _plot as P
from egret_taps.benches import dll_droop, dll_lock, element_delay, line_dnl_inl

ROWS = spec.load()
STAGES = {"schematic": "schematic (pre-layout)", "post_layout": "post-layout"}


# ---------------------------------------------------------------------------
# Reading a figure back
# ---------------------------------------------------------------------------
def _finite(a) -> list[float]:
    return [float(x) for x in np.asarray(a, dtype=float).ravel() if math.isfinite(x)]


def limit_line(fig, key: str, axes=None):
    """(axes, line) of the one line with gid limit:<key> in the figure (in `axes` if given)."""
    found = [(ax, ln) for ax in ([axes] if axes is not None else fig.axes) for ln in ax.lines
             if ln.get_gid() == f"limit:{key}"]
    assert len(found) == 1, f"{key}: {len(found)} limit lines (gid limit:{key}) in the figure"
    return found[0]


def check_limit(fig, key: str, *, vertical: bool = False, symmetric: bool = False, axes=None):
    """The row's limit line is at the spec's project limit (and its negative for a limit on a
    magnitude), across the axes, labelled with the limit and the row's unit. Returns its axes."""
    row = ROWS[key]
    ax, ln = limit_line(fig, key, axes)
    at, span = (ln.get_xdata(), ln.get_ydata()) if vertical else (ln.get_ydata(), ln.get_xdata())
    want = {row.project.value, -row.project.value} if symmetric else {row.project.value}
    assert set(_finite(at)) == want, f"{key}: limit line at {sorted(set(_finite(at)))}, the spec's {sorted(want)}"
    assert set(_finite(span)) == {0.0, 1.0}, f"{key}: the limit line does not span the axes"
    unit = row.unit or "no unit"
    label = ln.get_label()
    assert row.project.text() in label and unit in label, f"{key}: limit label {label!r} lacks the limit or unit"
    if row.spec_limit != row.project:
        assert any(x.get_gid() == f"spec_limit:{key}" for x in ax.lines), f"{key}: the specification's limit is not drawn"
    return ax


def _has_data(artist) -> bool:
    if hasattr(artist, "get_xydata"):
        return len(_finite(artist.get_xydata())) > 0
    if hasattr(artist, "get_offsets") and len(artist.get_offsets()) == 0 and not artist.get_paths():
        return False
    return True


def check_labels(fig):
    """Every line, band (patch) and collection with data has a label of its own, and that label is
    in its axes' legend (or the figure's)."""
    legends = [lg for lg in [*(ax.get_legend() for ax in fig.axes), *fig.legends] if lg is not None]
    for ax in fig.axes:
        texts = {t.get_text() for lg in legends for t in lg.get_texts()}
        for a in [*ax.lines, *ax.patches, *ax.collections]:
            if not _has_data(a):
                continue
            label = a.get_label()
            assert label and not label.startswith("_"), f"an unlabelled {type(a).__name__} in {ax.get_title()!r}"
            assert label in texts, f"{label!r} is not in the legend"


def titles(fig) -> str:
    sup = fig._suptitle.get_text() if fig._suptitle is not None else ""
    return " | ".join([sup] + [ax.get_title() for ax in fig.axes])


def check_stage(fig, stage: str):
    text = titles(fig)
    assert STAGES[stage] in text, f"title {text!r} does not name the stage {STAGES[stage]!r}"
    for other, words in STAGES.items():
        if other != stage:
            assert words not in text, f"title {text!r} names {words!r} for data of stage {stage}"


def trace(ax, label_part: str):
    """The one line of `ax` whose label holds label_part."""
    found = [ln for ln in ax.lines if label_part in ln.get_label()]
    assert len(found) == 1, f"{len(found)} traces labelled with {label_part!r}"
    return found[0]


def write_wave(path: Path, cols: dict) -> str:
    """A wrdata file (ngspice's, as D.load_wave reads it) of the given columns."""
    names = list(cols)
    data = np.column_stack([np.asarray(cols[n], dtype=float) for n in names])
    lines = [" ".join(f"{n:<14s}" for n in names)] + [" ".join(f"{x: .7e}" for x in r) for r in data]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# ---------------------------------------------------------------------------
# Synthetic data
# ---------------------------------------------------------------------------
def delay_curves() -> dict:
    v = [0.0, 0.3, 0.6, 0.9, 1.2]
    return {"typical": {"vctrl_v": v, "rise_ps": [56.0, 60.0, 85.0, 250.0, 280.0],
                        "fall_ps": [200.0, 200.5, 201.0, 203.0, 202.0], "vdd": 1.2},
            "slow_cold": {"vctrl_v": [x * 0.9 for x in v], "rise_ps": [95.0, 110.0, 340.0, 500.0, 510.0],
                          "fall_ps": [420.0, 421.0, 424.0, 426.0, 421.0], "vdd": 1.08}}


def lock_data(tmp_path: Path, stage: str) -> dict:
    out = {}
    for i, (n, t_lock) in enumerate((("typical", 0.27), ("slow_cold", 0.53))):
        t = np.linspace(0, D.T_CAL + (t_lock + 0.3) * 1e-6, 200)
        wave = write_wave(tmp_path / f"lock_{n}.txt", {"time": t, "v(vctrl)": 0.7 * np.clip((t - D.T_CAL) / (t_lock * 1e-6), 0, 1)})
        launches = D.T_CAL + np.arange(1, int((t_lock + 0.3) * 1e-6 / D.T_CMP)) * D.T_CMP
        err = np.where(launches - D.T_CAL < t_lock * 1e-6, -600.0 * (1 - (launches - D.T_CAL) / (t_lock * 1e-6)), 5.0)
        out[n] = {"wave": wave, "t_launch_ns": (launches * 1e9).tolist(), "err_total_ps": err.tolist(),
                  "locked": True, "t_lock_us": t_lock, "t_end_us": float(t[-1] * 1e6), "stage": stage}
    out["fast_hot"] = dict(out["typical"], locked=False, t_lock_us=math.inf, t_end_us=2.277)
    return out


DRIFT_MV, SLOPE_PS_PER_MV = 5.0, 10.0      # 50 ps over the hold: 0.4 LSB (5 in mV, 50 in ps)


def droop_data(tmp_path: Path, stage: str) -> dict:
    t_burst_us, v_lock = 1.0, 0.7
    t0 = D.T_CAL + t_burst_us * 1e-6
    t = np.concatenate([np.linspace(0, t0, 20), t0 + np.linspace(1e-9, dll_droop.T_HOLD + 1e-7, 200)])
    hist = {}
    for h in dll_droop.HISTORIES:
        sign = 1 if h == "below" else -1
        v = v_lock + np.where(t > t0, sign * DRIFT_MV * 1e-3 * (t - t0) / dll_droop.T_HOLD, 0.0)
        wave = write_wave(tmp_path / f"hold_{h}.txt", {"time": t, "v(vctrl)": v})
        hist[h] = {"hold_wave": wave, "hold": {"t_burst_us": t_burst_us, "v_lock": v_lock}}
    return {"typical": {"histories": hist, "slope_ps_per_mv": SLOPE_PS_PER_MV, "droop_lsb": 0.42,
                        "worst_history": "below", "stage": stage}}


def mc_data() -> dict:
    rng = np.random.default_rng(7)
    samples = []
    for seed in range(5):
        t = np.cumsum(np.r_[0.0, 125.0 + rng.normal(0, 3, 16)])
        lsb = (t[-1] - t[0]) / 16
        samples.append({"seed": seed, "dnl_lsb": (np.diff(t) / lsb - 1).tolist(),
                        "inl_lsb": ((t[1:] - t[0]) / lsb - np.arange(1, 17)).tolist()})
    worst = {k: max(abs(x) for s in samples for x in s[k]) for k in ("dnl_lsb", "inl_lsb")}
    return {"typical": {"n": len(samples), "samples": samples, "dnl_worst_lsb": worst["dnl_lsb"],
                        "inl_worst_lsb": worst["inl_lsb"]}}


def pareto_points() -> tuple[list, dict]:
    pts = [{"t_rise_ps": 50.0 + i, "e_rise_fj": 16.0 - 0.2 * i, "e_edge_fj": 17.0 - 0.2 * i} for i in range(20)]
    return pts, {k: pareto.front(pts, k) for k in ("e_rise_fj", "e_edge_fj")}


# ---------------------------------------------------------------------------
# The plots
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("stage", list(STAGES))
def test_delay_plot_draws_each_rows_limit_in_its_unit(stage):
    curves = delay_curves()
    fig = element_delay.draw(curves, stage)
    a_delay = check_limit(fig, "t_rise_min")
    a_ratio = check_limit(fig, "tuning_ratio")
    a_fall = check_limit(fig, "fall_shift")
    assert len({a_delay, a_ratio, a_fall}) == 3, "each row on its own axes (its own unit)"
    for n, c in curves.items():
        # ps as measured; the ratio's largest the row's max/min; the shift's largest the row's %
        assert list(trace(a_delay, f"rising, {n}").get_ydata()) == pytest.approx(c["rise_ps"])
        assert max(trace(a_ratio, n).get_ydata()) == pytest.approx(max(c["rise_ps"]) / min(c["rise_ps"]))
        shift = 100 * (max(c["fall_ps"]) - min(c["fall_ps"])) / min(c["fall_ps"])
        assert max(trace(a_fall, n).get_ydata()) == pytest.approx(shift)
    check_labels(fig)
    check_stage(fig, stage)


@pytest.mark.parametrize("stage", ["extracted", "post_layout"])
def test_lock_plot_draws_the_2_us_limit_and_labels_the_window(tmp_path, stage):
    data = lock_data(tmp_path, stage)
    fig = dll_lock.draw(data)
    row = ROWS["dll_lock_time"]
    a_v, a_err = fig.axes
    check_limit(fig, "dll_lock_time", vertical=True, axes=a_v)          # on both panels
    check_limit(fig, "dll_lock_time", vertical=True, axes=a_err)
    for n, d in data.items():
        if d["locked"]:
            ln = trace(a_err, f"lock point, {n}")
            assert set(_finite(ln.get_xdata())) == {d["t_lock_us"]}
            assert f"{d['t_lock_us']:.3f} {row.unit}" in ln.get_label()
        assert _finite(trace(a_err, f"total error, {n}").get_xdata())[0] == pytest.approx(
            d["t_launch_ns"][0] / 1e3 - D.T_CAL * 1e6)
    assert "not locked" in trace(a_err, "fast_hot").get_label()
    # the grey band: the lock window, +-0.25 LSB in ps, labelled as such
    win = ROWS["dll_lock_time"].condition("window") * D.LSB * 1e12
    bands = list(a_err.patches)
    assert len(bands) == 1 and "lock window" in bands[0].get_label()
    b = bands[0]
    assert b.get_y() == pytest.approx(-win) and b.get_y() + b.get_height() == pytest.approx(win)
    check_labels(fig)
    check_stage(fig, D.spec_stage(stage))


@pytest.mark.parametrize("stage", ["extracted", "post_layout"])
def test_droop_plot_is_in_lsb_with_its_limit(tmp_path, stage):
    data = droop_data(tmp_path, stage)
    fig = dll_droop.draw(data)
    ax = check_limit(fig, "hold_droop", symmetric=True)
    lsb_ps = D.LSB * 1e12
    end = DRIFT_MV * SLOPE_PS_PER_MV / lsb_ps          # 0.4 LSB, not 5 (mV) nor 50 (ps)
    assert max(_finite(trace(ax, "typical, locked from below").get_ydata())) == pytest.approx(end, rel=1e-3)
    assert min(_finite(trace(ax, "typical, locked from above").get_ydata())) == pytest.approx(-end, rel=1e-3)
    fig_mark = trace(ax, "figure, typical")
    assert _finite(fig_mark.get_ydata()) == [0.42] and "LSB" in fig_mark.get_label()
    assert "LSB" in ax.get_ylabel() and "mV" not in ax.get_ylabel()
    check_labels(fig)
    check_stage(fig, D.spec_stage(stage))


@pytest.mark.parametrize("stage", list(STAGES))
def test_dnl_inl_plot_draws_both_limits(stage):
    data = mc_data()
    fig = line_dnl_inl.draw(data, stage)
    a_dnl = check_limit(fig, "dnl_mc", symmetric=True)
    a_inl = check_limit(fig, "inl_mc", symmetric=True)
    assert a_dnl is not a_inl
    d = data["typical"]
    assert max(abs(y) for y in _finite(trace(a_dnl, "DNL, ").get_ydata())) == pytest.approx(d["dnl_worst_lsb"])
    assert max(abs(y) for y in _finite(trace(a_inl, "INL, ").get_ydata())) == pytest.approx(d["inl_worst_lsb"])
    check_labels(fig)
    check_stage(fig, stage)


def test_pareto_plot_draws_the_energy_and_delay_limits():
    pts, fr = pareto_points()
    fig = pareto.draw(pts, fr)
    check_limit(fig, "energy_edge")
    check_limit(fig, "t_rise_min", vertical=True)
    check_labels(fig)
    check_stage(fig, "schematic")


@pytest.mark.parametrize("stage", list(STAGES))
def test_tuning_law_plot_labels_the_lock_point_and_draws_the_delay_limit(stage):
    v = np.linspace(0, 1.2, 25)
    sim = {"curve_v": v[::4].tolist(), "curve_rise_s": ((57 + 200 * (v[::4] / 1.2) ** 3) * 1e-12).tolist()}
    fig = report.draw_tuning_law(v, (55 + 190 * (v / 1.2) ** 3) * 1e-12, sim, stage)
    ax = check_limit(fig, "t_rise_min")
    assert "lock point" in trace(ax, "lock point").get_label()
    check_labels(fig)
    check_stage(fig, stage)


def test_an_unknown_stage_is_an_error_not_a_title():
    with pytest.raises(ValueError, match="extracted"):
        P.stage_text("extracted")


# ---------------------------------------------------------------------------
# The checks themselves fail where they must
# ---------------------------------------------------------------------------
def _bare_figure(label: str | None = "a trace", title: str = "schematic (pre-layout)"):
    plt = P.pyplot()
    fig, ax = plt.subplots()
    ax.plot([0, 1], [0, 1], **({"label": label} if label else {}))
    ax.set_title(title)
    ax.legend() if label else None
    return fig


def test_the_checks_fail_on_a_plot_without_limit_label_or_stage():
    row = ROWS["t_rise_min"]
    fig = _bare_figure()
    with pytest.raises(AssertionError, match="0 limit lines"):
        check_limit(fig, "t_rise_min")
    # a limit line at another value (a literal that is not the spec's): fails
    fig.axes[0].axhline(row.project.value + 1, gid="limit:t_rise_min", label=f"limit {row.project.text()} ps")
    with pytest.raises(AssertionError, match="the spec's"):
        check_limit(fig, "t_rise_min")
    with pytest.raises(AssertionError, match="unlabelled|not in the legend"):
        check_labels(_bare_figure(label=None))
    fig2 = _bare_figure()
    fig2.axes[0].axhspan(-1, 1, color="0.85")          # a band without a label
    with pytest.raises(AssertionError, match="unlabelled"):
        check_labels(fig2)
    with pytest.raises(AssertionError, match="does not name the stage"):
        check_stage(_bare_figure(title="extracted line"), "schematic")
    with pytest.raises(AssertionError, match="names"):
        check_stage(_bare_figure(title="post-layout and schematic (pre-layout)"), "schematic")


def test_every_plot_of_the_package_is_tested_here():
    """A module that writes a plot (savefig) is one of those tested above: a new plot gets its test."""
    tested = {"egret_taps/benches/element_delay.py", "egret_taps/benches/dll_lock.py",
              "egret_taps/benches/dll_droop.py", "egret_taps/benches/line_dnl_inl.py",
              "egret_taps/analysis/pareto.py", "egret_taps/analysis/report.py"}
    writing = {str(p.relative_to(pdk.REPO)) for p in (pdk.REPO / "egret_taps").rglob("*.py")
               if re.search(r"\.savefig\(", p.read_text())}
    assert writing == tested, f"plots not tested here: {sorted(writing - tested)}; gone: {sorted(tested - writing)}"
