"""egret_taps.crosscheck (two methods of one figure held together) and egret_taps.wave (the one
waveform reader): no simulation."""
from __future__ import annotations

import math

import numpy as np
import pytest

from egret_taps import crosscheck as X
from egret_taps import wave


def check(first=100.0, second=100.0, rel=0.02, abs_=0.0, **kw):
    return X.Check("t_rise_min", "typical", "schematic", first, second, ".meas", "python crossings",
                   rel_tol=rel, abs_tol=abs_, unit="ps", **kw)


@pytest.mark.parametrize("sign", (+1, -1), ids=("second above", "second below"))
def test_relative_term_just_inside_passes_just_past_fails(sign):
    allowed = 0.02 * 100.0
    assert check(second=100.0 + sign * allowed * (1 - 1e-6)).passed
    assert not check(second=100.0 + sign * allowed * (1 + 1e-6)).passed


@pytest.mark.parametrize("sign", (+1, -1), ids=("second above", "second below"))
def test_absolute_term_just_inside_passes_just_past_fails(sign):
    # abs_tol 3 ps is larger than 2 % of 100 ps: it is the term that decides
    assert check(second=100.0 + sign * 3.0 * (1 - 1e-6), abs_=3.0).passed
    assert not check(second=100.0 + sign * 3.0 * (1 + 1e-6), abs_=3.0).passed


@pytest.mark.parametrize("bad", (math.nan, math.inf, -math.inf))
def test_a_non_number_in_either_method_fails(bad):
    assert not check(first=bad).passed
    assert not check(second=bad).passed


def test_a_tolerance_that_cannot_tell_a_factor_of_two_is_refused():
    with pytest.raises(ValueError, match="factor of 2"):
        check(rel=0.5)
    with pytest.raises(ValueError):
        check(abs_=-1.0)
    assert X.catches_factor_two(check(rel=0.25))
    # an absolute allowance as large as the value passes a halved value: not a check
    assert not X.catches_factor_two(check(abs_=60.0))


def test_require_names_each_disagreeing_check_and_refuses_an_empty_list():
    good, bad = check(), check(second=150.0)
    X.require([good])
    with pytest.raises(X.CrossCheckError, match=r"1 of 2 disagree") as e:
        X.require([good, bad], "delay")
    assert "150" in str(e.value) and "FAIL" in str(e.value)
    with pytest.raises(X.CrossCheckError, match="no check"):
        X.require([], "delay")


def test_table_prints_every_check_with_its_verdict():
    t = X.table([check(part="rising edge"), check(second=150.0, part="falling edge")], "delay")
    rows = [ln for ln in t.splitlines() if ln.startswith("| t_rise_min")]
    assert len(rows) == 2
    assert "rising edge" in rows[0] and rows[0].endswith("PASS |")
    assert "falling edge" in rows[1] and rows[1].endswith("FAIL |")
    assert "| figure | corner | stage | part | first method |" in t


# ---------------------------------------------------------------------------
# the waveform reader
# ---------------------------------------------------------------------------
def test_reader_keys_voltages_by_node_and_reads_every_column(tmp_path):
    p = tmp_path / "w.txt"
    p.write_text(" time v(dut_out) i(vqdd)\n 0 0 1e-6\n 1e-12 0.6 2e-6\n 2e-12 1.2 3e-6\n")
    w = wave.load(p)
    assert set(w) == {"time", "dut_out", "i(vqdd)"}
    assert w["dut_out"].tolist() == [0, 0.6, 1.2]
    assert set(wave.read_columns(p)) == {"time", "v(dut_out)", "i(vqdd)"}


@pytest.mark.parametrize("text,why", [
    (None, "missing"),
    ("", "no header"),
    (" time v(a)\n", "no data row"),
    (" time v(a) v(b)\n 0 1 0 2\n", "2 names"),        # wrdata without wr_singlescale
], ids=("missing", "empty", "header only", "scale per vector"))
def test_reader_refuses_a_file_it_cannot_read(tmp_path, text, why):
    p = tmp_path / "w.txt"
    if text is not None:
        p.write_text(text)
    with pytest.raises((wave.WaveError, ValueError), match=why if why != "2 names" else "3 names but 4 columns"):
        wave.load(p)


def test_crossings_interpolate_and_tell_rising_from_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    tc, d = wave.crossings(t, v, 0.25)
    assert tc.tolist() == pytest.approx([0.25, 2.75]) and d.tolist() == [1, -1]
    assert wave.rising(t, v, 0.25).tolist() == pytest.approx([0.25])
    assert wave.falling(t, v, 0.25).tolist() == pytest.approx([2.75])
    assert wave.first_edge(t, v, 0.25, -1, 0.0, 4.0) == pytest.approx(2.75)
    assert wave.first_edge(t, v, 0.25, -1, 3.0, 4.0) is None
    assert wave.first_after(np.array([0.25, 2.75]), 1.0, 3.0) == pytest.approx(2.75)
    assert math.isnan(wave.first_after(np.array([0.25]), 1.0, 3.0))
