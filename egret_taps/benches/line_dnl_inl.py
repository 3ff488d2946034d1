"""16-tap line: DNL and INL over Monte Carlo (device mismatch), 30 fixed seeds.

Bench: xschem/egret_line_tb_taps.sch (line + multiplexer input + 2 fF on every tap, as line_taps),
at the corner's `mos_<p>_mismatch` sections of cornerMOSlv.lib (pdk.lib_lines(p, mismatch=True)).

How mismatch is sampled: in the kit's *_mismatch sections every sg13_lv_nmos/pmos instance gets its
own threshold (and mobility) offsets drawn by `agauss(...)` when the netlist is parsed (Pelgrom:
sigma scales with 1/sqrt(W L); nmos delvto sigma 3.9 mV um, pmos 2.2 mV um). Inside one ngspice
process a `.control` loop does `setseed N` then `reset` then `tran` for each seed: `reset` re-parses
the parameters, so every seed is a new, independent draw for every transistor of the 18 elements and
the multiplexer, and the same seed gives the same sample bit for bit
(tests/test_runner.py::test_mismatch_seeds_are_reproducible_and_different). Seeds: spice.mc_seeds(30),
split over the workers (spice.chunks), one ngspice process per worker.

Vctrl is held at the nominal lock point of the corner (line_taps' lock loop without mismatch): the
DLL locks the total, so DNL/INL use the end-point definition per sample:
  LSB' = (t16 - t0)/16,  DNL_k = (t_k - t_(k-1))/LSB' - 1,  INL_k = (t_k - t0)/LSB' - k,  k = 1..16
The figures are the worst |DNL| and |INL| over the 16 taps and the 30 samples.
Figures: dnl_mc, inl_mc at every corner asked for (CI: the short set; sign-off: all 45). Samples go to
build/line/line_dnl_inl_<corner>.json, the distribution to docs/img/line_dnl_inl_mc.png.
"""
from __future__ import annotations

from typing import Sequence

import numpy as np

from .. import pdk, spec, spice
from . import _line as L
from . import line_taps

N_SEEDS = int(spec.load()["dnl_mc"].condition("samples"))       # 30 fixed seeds, the row's condition
T0 = 0.3e-9
T_STOP = T0 + 2.9e-9      # tap16 rises ~2.3 ns after t0 at lock
PLOT = "line_dnl_inl_mc.png"


def mc_deck(corner: pdk.Corner, vctrl: float, seeds: Sequence[int], name: str, models=None) -> spice.Deck:
    half = corner.vdd / 2
    lines, expect = [], []
    for j, seed in enumerate(seeds):
        lines.append(f"setseed {seed}\nreset\ntran 10p {T_STOP:.4g}")
        for k in range(L.NTAPS):
            lines.append(f"meas tran s{j}r{k} when v(tap{k})={half:g} rise=1")
            expect.append(f"s{j}r{k}")
    params = dict(vctrl=vctrl, t0=T0, tedge=30e-12, thigh=4e-9, tper=10e-9, cwire=L.CWIRE, cout=L.COUT)
    d = L.deck(L.TB_TAPS, corner, params, "\n".join(lines), name, expect, mismatch=True)
    if models is not None:       # an experiment's copy of the MOS library (mismatch_copy)
        lib = ".lib cornerMOSlv.lib "
        if d.text.count(lib) != 1:
            raise ValueError(f"{name}: expected one '{lib}' line in the deck")
        d.text = d.text.replace(lib, f".lib {models / 'cornerMOSlv.lib'} ")
    return d


def run(corner: pdk.Corner, vctrl: float, n: int = N_SEEDS, group: str = "line_dnl_inl", models=None) -> dict:
    seeds = spice.mc_seeds(n)
    parts = spice.chunks(seeds, spice.default_workers())
    decks = [mc_deck(corner, vctrl, part, f"{corner.name}_{i}", models) for i, part in enumerate(parts)]
    results = spice.run_decks(decks, group, progress=False)
    samples = []
    for part, r in zip(parts, results):
        for j, seed in enumerate(part):
            t = np.array([r[f"s{j}r{k}"] for k in range(L.NTAPS)])
            dnl, inl, lsb = L.dnl_inl(t)
            samples.append({"seed": seed, "t_ps": ((t - t[0]) * 1e12).tolist(), "lsb_ps": lsb * 1e12,
                            "dnl_lsb": dnl.tolist(), "inl_lsb": inl.tolist()})
    return summarise(samples, corner, vctrl)


def summarise(samples: list[dict], corner: pdk.Corner, vctrl: float) -> dict:
    dnl = np.array([s["dnl_lsb"] for s in samples])
    inl = np.array([s["inl_lsb"] for s in samples])
    lsb = np.array([s["lsb_ps"] for s in samples])
    steps = np.diff(np.array([s["t_ps"] for s in samples]), axis=1)
    return {"corner": corner.name, "vctrl_v": vctrl, "n": len(samples), "samples": samples,
            "dnl_worst_lsb": float(np.abs(dnl).max()), "inl_worst_lsb": float(np.abs(inl).max()),
            "dnl_sigma_lsb": float(dnl.std(ddof=1)), "inl_sigma_max_lsb": float(inl.std(axis=0, ddof=1).max()),
            "step_sigma_ps": float(steps.std(ddof=1)), "lsb_mean_ps": float(lsb.mean()),
            "lsb_sigma_ps": float(lsb.std(ddof=1)), "total_sigma_ps": float(16 * lsb.std(ddof=1))}


def draw(data: dict, stage: str = "schematic"):
    """plot()'s figure (returned, not written): DNL and INL of every tap and sample, per corner
    (the samples of a corner one trace), with the rows' limits (dnl_mc, inl_mc: on the magnitude,
    at + and -) in LSB; the title names `stage` (to_figures')."""
    from . import _plot as P
    plt = P.pyplot()
    rows = spec.load()
    fig, axs = plt.subplots(1, 2, figsize=(7.2, 3.8), dpi=90)
    for name, d in data.items():
        dnl = np.array([s["dnl_lsb"] for s in d["samples"]])
        inl = np.array([s["inl_lsb"] for s in d["samples"]])
        k = np.arange(1, dnl.shape[1] + 1)
        axs[0].plot(np.repeat(k[None, :], len(dnl), 0).ravel(), dnl.ravel(), ".", ms=2, alpha=0.5,
                    label=f"DNL, {d['n']} samples, {name}: worst {d['dnl_worst_lsb']:.3f} LSB")
        # every sample a polyline, one trace per corner (NaN between the samples)
        gap = np.full((len(inl), 1), np.nan)
        axs[1].plot(np.hstack([np.repeat(k[None, :], len(inl), 0), gap]).ravel(), np.hstack([inl, gap]).ravel(),
                    "-", lw=0.6, alpha=0.5, label=f"INL, {d['n']} samples, {name}: worst {d['inl_worst_lsb']:.3f} LSB")
    axs[0].set_title("DNL", fontsize=8)
    axs[1].set_title("INL (end-point)", fontsize=8)
    for ax, row in zip(axs, (rows["dnl_mc"], rows["inl_mc"])):
        P.limit_lines(ax, row, symmetric=True, where="on |DNL|" if row.key == "dnl_mc" else "on |INL|")
        lim = max(row.project.value, row.spec_limit.value)
        ax.set_xlabel("tap k")
        ax.set_ylabel(row.unit)
        ax.grid(alpha=0.3)
        ax.set_ylim(-1.1 * lim, 1.1 * lim)
        ax.legend(fontsize=6, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    fig.suptitle(f"16-tap line, {P.stage_text(stage)}: DNL and INL over Monte Carlo (device mismatch)", fontsize=9)
    fig.tight_layout()
    return fig


def plot(data: dict, path, stage: str = "schematic"):
    """draw() written to `path`; returns the figure (closed)."""
    import matplotlib.pyplot as plt
    fig = draw(data, stage)
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)
    return fig


def to_figures(data: dict) -> list[spec.Figure]:
    """Worst |DNL| and |INL| over the taps and the samples, per corner (name: its corner)."""
    figs = []
    for name, d in data.items():
        note = f"{d['n']} mismatch samples, worst over taps and samples"
        figs.append(spec.Figure("dnl_mc", name, d["dnl_worst_lsb"], vdd=d.get("vdd"), note=note))
        figs.append(spec.Figure("inl_mc", name, d["inl_worst_lsb"], vdd=d.get("vdd"), note=note))
    return figs


N_SEEDS_QUICK = 6        # make quick: a few seeds (the figure's note names how many); never the row's figure


def figures(corners: Sequence[pdk.Corner], quick: bool = False) -> list[spec.Figure]:
    """The row's N_SEEDS samples per corner; quick: N_SEEDS_QUICK, under names of their own (the
    datasheet's sample files and plot stay the full run's). The plot docs/img shows (typical) is
    written under build/ and copied there by make datasheet and the sign-off, never by a run."""
    cs = list(corners)
    tag = "_quick" if quick else ""
    taps = line_taps.run(cs, group=f"line_dnl_inl{tag}_lock")
    data = {}
    for c in cs:
        d = run(c, taps[c.name]["vctrl_lock_v"], n=N_SEEDS_QUICK if quick else N_SEEDS, group=f"line_dnl_inl{tag}")
        d["vdd"] = c.vdd
        data[c.name] = d
        L.write_json(f"line_dnl_inl{tag}_{c.name}", d)
    L.OUT_DIR.mkdir(parents=True, exist_ok=True)
    if "typical" in data:
        plot({"typical": data["typical"]}, L.OUT_DIR / (PLOT.replace(".png", "_quick.png") if quick else PLOT))
    return to_figures(data)


# ---------------------------------------------------------------------------
# Second method (issue 17): the sensitivities of the Pelgrom estimate
# ---------------------------------------------------------------------------
# One deck per corner on the nominal line (the corner's sections without mismatch) at the same
# lock voltage as the Monte Carlo: every device of the element and of the tap buffer is driven
# through a gate-offset source (a threshold shift of that one device, pelgrom_dnl.with_offset_
# sources); four transients (over the workers: each chunk starts from the zero offsets) set one
# instance per device to +-2 sigma(Vth) in the Hadamard pattern of pelgrom_dnl.plan. Same time step as the Monte Carlo (10 ps): its interpolation
# noise, ~0.15 ps per crossing (a 2 ps step moves the tap times by < 0.05 ps but costs 3x the
# CPU), is 5 % of the smallest response that matters (MCTL, 3 ps at 2 sigma) and < 0.1 % of
# the step variance.


def sens_deck(corner: pdk.Corner, vctrl: float, runs: Sequence[dict], name: str, body: str, first: int = 0) -> spice.Deck:
    """Transients of the nominal line (`body`: the bench netlist with the gate-offset sources),
    one per entry of `runs` ({flattened source name: volts}, every other source back at 0);
    17 tap crossings (rising, VDD/2) of each as q<run>r<tap>, runs numbered from `first`."""
    half = corner.vdd / 2
    lines, expect, on = [], [], set()
    for i, run_ in enumerate(runs, first):
        for src in sorted(on - set(run_)):
            lines.append(f"alter {src} dc=0")
        for src, v in run_.items():
            lines.append(f"alter {src} dc={v:.6g}")
        on = set(run_)
        lines.append(f"tran 10p {T_STOP:.4g}")
        for k in range(L.NTAPS):
            lines.append(f"meas tran q{i}r{k} when v(tap{k})={half:g} rise=1")
            expect.append(f"q{i}r{k}")
    params = dict(vctrl=vctrl, t0=T0, tedge=30e-12, thigh=4e-9, tper=10e-9, cwire=L.CWIRE, cout=L.COUT)
    return L.deck(L.TB_TAPS, corner, params, "\n".join(lines), name, expect, mismatch=False, body=body)


def sensitivities(corner: pdk.Corner, vctrl: float, group: str = "line_dnl_inl_sens") -> dict:
    """The Pelgrom estimate's inputs at one corner: the devices (W, L, sigma(Vth) from the kit's
    A_VT), each device's step responses (s/V) from the four transients (split over the workers,
    one ngspice process each), and the decks' seconds (summed)."""
    from .. import xschem
    from ..analysis import pelgrom_dnl as P
    body = xschem.bench_netlist(L.TB_TAPS)
    devices = P.line_devices(body)
    avt = P.avt_v_um()
    runs, offset = P.runs(devices, avt), P.with_offset_sources(body)
    parts = spice.chunks(list(range(len(runs))), spice.default_workers())
    decks = [sens_deck(corner, vctrl, [runs[i] for i in part], f"{corner.name}_sens_{j}", offset, first=part[0])
             for j, part in enumerate(parts)]
    res = spice.run_decks(decks, group, progress=False)
    values = {k: v for r in res for k, v in r.values.items()}
    times = [[values[f"q{i}r{k}"] for k in range(L.NTAPS)] for i in range(len(P.HADAMARD))]
    return {"corner": corner.name, "vctrl_v": vctrl, "avt_v_um": avt, "delta_sigmas": P.DELTA_SIGMAS,
            "devices": [P.device_dict(d, avt) for d in devices],
            "responses_s_per_v": P.responses(times, devices, avt), "tap_times_s": times,
            "seconds": sum(r.seconds for r in res)}


def mismatch_copy(zero: Sequence[str] = ("factuo", "dw", "dl"), folder=None):
    """An experiment, never a sign-off run: a copy under build/ of the kit's cornerMOSlv.lib and
    its lv mismatch library with the one-sigma values `zero` (of delvto, factuo, dw, dl) set to
    0 for both device types, the copy's sections including that library by its full path (a
    relative include resolves through the kit's sourcepath to the kit's own file). The Monte
    Carlo on it (run(..., models=folder)) shows what a subset of the kit's mismatch terms gives:
    with factuo, dw, dl at 0 the threshold-only part the Pelgrom estimate models."""
    import re
    from pathlib import Path
    from ..analysis import pelgrom_dnl as P
    folder = Path(folder or pdk.BUILD / ("kit_mismatch_without_" + "_".join(zero)))
    folder.mkdir(parents=True, exist_ok=True)
    src = pdk.models_dir()
    text = (src / P.MISMATCH_LIB).read_text()
    for par in zero:
        text, n = re.subn(rf"^(\s*\.param\s+sg13g2_lv_(?:n|p)mos_{par}_mm\s*=\s*)\S+", r"\g<1>0", text, flags=re.M)
        if n != 2:
            raise ValueError(f"{src / P.MISMATCH_LIB}: {n} lines of sg13g2_lv_*mos_{par}_mm (expected 2)")
    (folder / P.MISMATCH_LIB).write_text(text)
    corner_lib = (src / "cornerMOSlv.lib").read_text()
    corner_lib, n = re.subn(rf"^(\s*\.include\s+){re.escape(P.MISMATCH_LIB)}\s*$",
                            lambda m: m.group(1) + str(folder / P.MISMATCH_LIB), corner_lib, flags=re.M)
    if n == 0:
        raise ValueError(f"{src / 'cornerMOSlv.lib'}: no '.include {P.MISMATCH_LIB}'")
    (folder / "cornerMOSlv.lib").write_text(corner_lib)
    return folder


def pelgrom_checks(corner_name: str, data: dict, steps_nom_ps, sens: dict, stage: str = "schematic"):
    """(estimate, checks): the Monte Carlo's reported sigmas (and the rms INL sigma of its samples)
    against the Pelgrom estimate from `sens` (sensitivities()) about the nominal steps (ps, the
    locked line of line_taps)."""
    from ..analysis import pelgrom_dnl as P
    devices = [P.device_from(x) for x in sens["devices"]]
    est = P.estimate(devices, sens["responses_s_per_v"], sens["avt_v_um"], steps_nom_ps, n_samples=data["n"])
    mc = {k: data[k] for k in ("dnl_sigma_lsb", "inl_sigma_max_lsb", "step_sigma_ps")}
    mc["inl_sigma_rms_lsb"] = P.statistics(P.sample_steps_ps(data))["inl_sigma_rms_lsb"]
    return est, P.checks(corner_name, mc, est, stage)


# ---------------------------------------------------------------------------
# the stored results of the second methods' tests (tests/cases/second_methods/)
# ---------------------------------------------------------------------------
FIXTURE_CMD = "python -m egret_taps.benches.line_dnl_inl --fixture"


def fixture_samples(samples: list[dict]) -> list[dict]:
    """The few samples a stored fixture keeps: the worst |DNL|, the worst |INL| and the quietest
    (least worst |DNL|), each once, in seed order."""
    worst = lambda s, k: max(abs(x) for x in s[k])
    pick = {max(samples, key=lambda s: worst(s, "dnl_lsb"))["seed"], max(samples, key=lambda s: worst(s, "inl_lsb"))["seed"],
            min(samples, key=lambda s: worst(s, "dnl_lsb"))["seed"]}
    keys = ("seed", "t_ps", "lsb_ps", "dnl_lsb", "inl_lsb")
    return [{k: s[k] for k in keys} for s in samples if s["seed"] in pick]


def fixture(corners: Sequence[pdk.Corner], commit: str) -> dict:
    """A real run of the short set, reduced to what the stored tests need: per corner the nominal
    steps, the Monte Carlo's sigmas and figures, a few samples, the Pelgrom inputs and the
    model's code counts of those samples."""
    from ..analysis import pelgrom_dnl as P
    from ..views import code_density as CD
    taps = line_taps.run(list(corners), group="fixture_line_taps")
    out = {"made_by": f"{FIXTURE_CMD} <path> (commit {commit})",
           "what": "dnl_mc / inl_mc second methods: Monte Carlo sigmas against the Pelgrom estimate, "
                   "bench DNL/INL against the Verilog model's code density", "corners": {}}
    for c in corners:
        v = taps[c.name]["vctrl_lock_v"]
        d = run(c, v, group=f"fixture_line_dnl_inl_{c.name}")
        sens = sensitivities(c, v, group=f"fixture_line_sens_{c.name}")
        keep = fixture_samples(d["samples"])
        dens = CD.run_samples(keep, out_dir=CD.OUT / f"fixture_{c.name}")
        inl_sig = np.array([s["inl_lsb"] for s in d["samples"]]).std(axis=0, ddof=1)
        out["corners"][c.name] = {
            "vctrl_lock_v": v, "steps_nom_ps": list(np.diff(taps[c.name]["tap_rise_from_tap0_ps"])),
            "mc": {"n": d["n"], **{k: d[k] for k in ("dnl_sigma_lsb", "inl_sigma_max_lsb", "step_sigma_ps",
                                                      "dnl_worst_lsb", "inl_worst_lsb")},
                   "inl_sigma_rms_lsb": P.statistics(P.sample_steps_ps(d))["inl_sigma_rms_lsb"],
                   "inl_sigma_per_tap_lsb": inl_sig.tolist()},
            "samples": keep,
            "pelgrom": {k: sens[k] for k in ("avt_v_um", "delta_sigmas", "devices", "responses_s_per_v")},
            "code_density": {"hits_per_code": CD.N_PER_CODE, "counts": {str(r["seed"]): r["counts"] for r in dens}}}
    return out


def footprint(corner: pdk.Corner, vctrl: float, slot: int = 8, shifted: Sequence[str] = ("minv_n", "mctl", "man", "mbp"),
              others: Sequence[int] = (2, 14), group: str = "line_dnl_inl_footprint") -> dict:
    """What the Hadamard plan assumes, measured one device at a time (an experiment, +-2 sigma):
    each device's response over all 16 steps with the offset in element / buffer `slot` (the
    plan reads steps slot-1 .. slot+2 only), and for the `shifted` devices the same at the
    `others` slots (the plan gives every instance the response of its slot)."""
    from .. import xschem
    from ..analysis import pelgrom_dnl as P
    body = xschem.bench_netlist(L.TB_TAPS)
    devices = P.line_devices(body)
    avt = P.avt_v_um()
    todo = [(d, slot) for d in devices] + [(d, j) for d in devices if d.name in shifted for j in others]
    runs = [{P.instance(d, j): P.offset_value(d, sgn * P.delta(d, avt))} for d, j in todo for sgn in (1, -1)]
    r = spice.run_decks([sens_deck(corner, vctrl, runs, f"{corner.name}_footprint", P.with_offset_sources(body))],
                        group, progress=False)[0]
    y = np.array([[r[f"q{i}r{k}"] for k in range(L.NTAPS)] for i in range(len(runs))])
    steps = np.diff(y, axis=1)
    out = {"corner": corner.name, "slot": slot, "responses_s_per_v": {}}
    for n, (d, j) in enumerate(todo):
        resp = (steps[2 * n] - steps[2 * n + 1]) / (2 * P.delta(d, avt))
        out["responses_s_per_v"][f"{d.key}@{j}"] = resp.tolist()
    return out


def mismatch_study(corners: Sequence[pdk.Corner], zero: Sequence[str] = ("factuo", "dw", "dl")) -> dict:
    """The Monte Carlo (same seeds, same lock voltage) with the kit's full mismatch and with the
    `zero` terms at 0 (mismatch_copy), per corner: the three sigmas of each and their ratio, what
    the threshold-only Pelgrom estimate's tolerance allows for (pelgrom_dnl.OMITTED)."""
    taps = line_taps.run(list(corners), group="study_line_taps")
    models = mismatch_copy(zero)
    out = {}
    for c in corners:
        v = taps[c.name]["vctrl_lock_v"]
        full = run(c, v, group=f"study_mc_full_{c.name}")
        part = run(c, v, group=f"study_mc_without_{c.name}", models=models)
        out[c.name] = {"vctrl_lock_v": v, "without": list(zero)}
        for k in ("dnl_sigma_lsb", "inl_sigma_max_lsb", "step_sigma_ps"):
            out[c.name][k] = {"full": full[k], "without": part[k], "ratio": full[k] / part[k]}
    return out


def main(argv=None):
    import argparse
    import json
    from pathlib import Path
    ap = argparse.ArgumentParser(description="line DNL/INL: the second methods' stored fixture, the mismatch study")
    ap.add_argument("--fixture", help="write the stored fixture to this JSON file (tests/cases/second_methods/...)")
    ap.add_argument("--mismatch-study", action="store_true",
                    help="Monte Carlo with the kit's full mismatch and with threshold mismatch only, per corner")
    ap.add_argument("--footprint", action="store_true",
                    help="each device's step responses one at a time at typical (what the Hadamard plan assumes)")
    ap.add_argument("--set", default="short", help="PVT set (default: short, the CI corners)")
    a = ap.parse_args(argv)
    if a.footprint:
        c = pdk.TYPICAL
        res = footprint(c, line_taps.run([c], group="footprint_line_taps")[c.name]["vctrl_lock_v"])
        L.write_json("footprint", res)
        for key, r in res["responses_s_per_v"].items():
            j = int(key.split("@")[1])
            r0 = r[j - 1]
            near = {m: r[j + m - 1] for m in (-1, 0, 1, 2) if 1 <= j + m <= 16}
            far = max((abs(x) for k, x in enumerate(r, 1) if not -1 <= k - j <= 2), default=0.0)
            print(f"{key:28s} " + " ".join(f"m={m:+d} {v * 1e9:+.4f}" for m, v in near.items())
                  + f" ps/mV; largest elsewhere {far * 1e9:.4f} ps/mV ({100 * far / abs(r0):.1f} % of m=0)")
        return
    if a.mismatch_study:
        res = mismatch_study(pdk.pvt_set(a.set))
        L.write_json("mismatch_study", res)
        for name, r in res.items():
            print(name + ": " + ", ".join(f"{k} {r[k]['full']:.4g} full / {r[k]['without']:.4g} threshold only "
                                          f"= {r[k]['ratio']:.3f}" for k in ("dnl_sigma_lsb", "inl_sigma_max_lsb", "step_sigma_ps")))
        return
    if not a.fixture:
        ap.error("--fixture <path>, --mismatch-study or --footprint")
    from .. import unmet
    commit = unmet.commit_of()          # '-dirty' where tracked files differ from the commit
    data = fixture(pdk.pvt_set(a.set), commit)
    Path(a.fixture).parent.mkdir(parents=True, exist_ok=True)
    Path(a.fixture).write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")
    print(f"wrote {a.fixture}")


if __name__ == "__main__":
    main()
