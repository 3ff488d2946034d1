"""The ngspice runner reports failures as errors and really loads the corner sections."""
import os
import subprocess
import sys

import pytest

from egret_taps import pdk, spice

INV = """
VDD vdd 0 {vdd}
VIN in 0 pulse(0 {vdd} 100p 20p 20p 1n 2n)
XMP out in vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN out in 0 0 sg13_lv_nmos w=0.5u l=0.13u
C1 out 0 5f
"""


def inverter_deck(name, corner=pdk.TYPICAL, meas="tphl", extra=""):
    return spice.Deck(name, corner.lib_lines() + INV.format(vdd=corner.vdd) + f"""
.temp {corner.temp}
.control
tran 1p 3n
meas tran tphl trig v(in) val={corner.vdd/2} rise=1 targ v(out) val={corner.vdd/2} fall=1
{extra}
.endc
.end
""", expect=[meas])


def test_good_deck_gives_a_delay():
    r = spice.run_decks([inverter_deck("ok")], "test_runner", progress=False)[0]
    assert 5e-12 < r["tphl"] < 100e-12
    assert (r.folder / "deck.sp").exists() and (r.folder / "log.txt").exists()
    assert (r.folder / ".spiceinit").exists()


def test_broken_deck_is_an_error():
    bad = spice.Deck("broken", pdk.TYPICAL.lib_lines() + "XM1 a b c d no_such_model w=1u l=1u\n"
                     ".control\nop\n.endc\n.end\n", expect=["x"])
    with pytest.raises(spice.SimulationError, match="broken"):
        spice.run_deck(bad, pdk.BUILD / "runs" / "test_runner" / "broken")


def test_missing_measurement_is_an_error_naming_the_log_line():
    # the output never crosses 2 V, so the measurement fails inside ngspice
    deck = inverter_deck("missing", meas="never")
    deck.text = deck.text.replace(".endc", "meas tran never when v(out)=2.0\n.endc")
    with pytest.raises(spice.SimulationError, match="never") as e:
        spice.run_deck(deck, pdk.BUILD / "runs" / "test_runner" / "missing")
    assert "log.txt" in str(e.value)


def test_unknown_corner_section_fails_loudly():
    with pytest.raises(ValueError):
        pdk.Corner("xx")
    assert "mos_ss" in pdk.corner_sections("cornerMOSlv.lib")


def test_corner_decks_load_the_named_sections():
    """ss is slower than tt is slower than ff at the same supply and temperature: the
    .lib line really selects the section, it is not ignored."""
    decks = [inverter_deck(p, pdk.Corner(p, 1.2, 27.0)) for p in ("ss", "tt", "ff")]
    for d, p in zip(decks, ("ss", "tt", "ff")):
        assert f"mos_{p}\n" in d.text and f"cornerRES.lib" in d.text
    ss, tt, ff = (r["tphl"] for r in spice.run_decks(decks, "test_runner_corners", progress=False))
    assert ss > 1.1 * tt > 1.2 * ff


def test_mismatch_seeds_are_reproducible_and_different():
    corner = pdk.TYPICAL
    body = INV.format(vdd=1.2)
    ctl = "\n".join(f"setseed {s}\nreset\ntran 1p 3n\nmeas tran t{i} trig v(in) val=0.6 rise=1 "
                    f"targ v(out) val=0.6 fall=1" for i, s in enumerate([11, 12, 11]))
    deck = spice.Deck("mc", pdk.lib_lines("tt", mismatch=True) + body + f".control\n{ctl}\n.endc\n.end\n",
                      expect=["t0", "t1", "t2"])
    r = spice.run_deck(deck, pdk.BUILD / "runs" / "test_runner" / "mc")
    assert r["t0"] == r["t2"]          # same seed, same sample, bit for bit
    assert r["t0"] != r["t1"]          # another seed, another sample


def test_chunks_and_seeds():
    assert spice.chunks(list(range(30)), 4) == [list(range(0, 8)), list(range(8, 16)),
                                                list(range(16, 23)), list(range(23, 30))]


def test_mc_seeds_are_the_fixed_documented_values():
    """spice.mc_seeds: base 20261216, step 7919 (the seeds every Monte Carlo bench and the
    recorded results used); 30 distinct; the first n of a longer list are the n-list (a
    bench that adds samples keeps the old ones); a fresh interpreter gives the same list
    (no state, no time, no hash randomisation)."""
    assert spice.mc_seeds(3) == [20261216, 20269135, 20277054]
    s30 = spice.mc_seeds(30)
    assert len(s30) == len(set(s30)) == 30 and s30[29] == 20261216 + 29 * 7919
    assert s30[:3] == spice.mc_seeds(3)
    out = subprocess.run([sys.executable, "-c", "from egret_taps import spice; print(spice.mc_seeds(30))"],
                         capture_output=True, text=True, check=True, env=dict(os.environ, PYTHONHASHSEED="random"))
    assert out.stdout.strip() == str(s30)


def test_a_requested_pause_is_not_a_failure_but_a_real_error_is():
    """ngspice reports a `stop when` breakpoint (the DLL lock bench's stop/resume loop) with
    doAnalyses / 'simulation interrupted' lines; those are excused only right after
    'condition met: stop'. The same lines elsewhere still fail the deck."""
    from egret_taps import spice as S
    paused = ["1 : condition met: stop  when time > 4e-08", "doAnalyses: Too many iterations without convergence",
              "", "tran simulation interrupted"]
    assert all(S._paused(paused, i) for i in (1, 3))
    real = ["Initial Transient Solution", "doAnalyses: Too many iterations without convergence", "",
            "tran simulation interrupted"]
    assert not S._paused(real, 1) and not S._paused(real, 3)
