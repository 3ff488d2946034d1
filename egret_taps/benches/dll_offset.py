"""Open-loop offset of the DLL's detector + pump: where the net charge per comparison is zero.

The cold-start lock bench (dll_lock) takes 6-20 min of CPU per corner; the static error it
settles at is set by one thing, the total error at which the detector and pump deliver no
net charge.  This bench finds that point directly: vctrl is held by a source (VFORCE) at a
few voltages around the lock point, the DLL runs a few comparisons, and for each voltage
it gives the total error t16 - t0 - 2.0 ns, the detector's input skew t16 - tgt, and the
charge the pump pushes into VFORCE over the last comparison.  Interpolating the charge to
zero gives the predicted static error (and the detector offset) in ~2 min per corner, for
sizing and placement of the detector, pre- or post-layout (stage as in benches._dll).

    python -m egret_taps.benches.dll_offset [corner] [stage] [v0 v1 ...]
                                    (build/dll/dll_offset_<corner>_<stage>.json; docs/dll.md's
                                    detector-balance table is recorded from it, views.dll_note)
"""
from __future__ import annotations

import sys
from typing import Sequence

import numpy as np

from .. import pdk, spice
from . import _dll as D

T_RUN = 150e-9            # s: the last comparison (launch ~129 ns) is the one measured
SAVE = ("lin", "tap0", "tap16", "xdll.tgt")


def offset_deck(corner: pdk.Corner, vforce: float, stage: str = "extracted") -> spice.Deck:
    text = D.body(stage) + f"VFORCE vctrl 0 DC {vforce:.6g}\n"
    vecs = " ".join(f"v({n})" for n in SAVE) + " i(VFORCE)"
    control = f"tran {D.TMAX} {T_RUN:.4g}\nwrdata offset.txt {vecs}\necho RESULT done 1\n"
    return D.deck(corner, f"{corner.name}_{stage}_v{vforce:.4f}", control, params={},
                  ic=D.idle_ic(corner.vdd), stage=stage, text=text)


def comparison(w: dict, vdd: float) -> dict:
    """Edges and pumped charge of the last complete comparison of one forced-vctrl run (pure)."""
    t, half = w["time"], vdd / 2
    lin = D.rising(t, w["lin"], half)
    if len(lin) < 1:
        raise ValueError("no launch in the run")
    t_l = lin[lin <= t[-1] - 14e-9][-1]          # the last launch with its whole window
    after = lambda k: D.first_after(D.rising(t, w[k], half), t_l, t_l + 8e-9)
    t0, t16, tgt = after("tap0"), after("tap16"), after("xdll.tgt")
    m = (t >= t_l) & (t <= t_l + 14e-9)
    cur = next(v for k, v in w.items() if k.lower() == "i(vforce)")
    q = float(np.trapezoid(cur[m], t[m]))
    return dict(err_total_ps=(t16 - t0 - D.T_TOTAL) * 1e12, skew_ps=(t16 - tgt) * 1e12,
                tgt_late_ps=(tgt - t0 - D.T_TOTAL) * 1e12, charge_fc=q * 1e15)


def zero_charge(points: Sequence[dict]) -> dict | None:
    """Linear interpolation of err_total and skew at zero pumped charge between the two
    neighbouring points whose charges differ in sign (pure); None without a sign change."""
    pts = sorted(points, key=lambda p: p["err_total_ps"])
    for a, b in zip(pts, pts[1:]):
        if a["charge_fc"] == 0.0:
            return dict(err_total_ps=a["err_total_ps"], skew_ps=a["skew_ps"])
        if a["charge_fc"] * b["charge_fc"] < 0:
            f = a["charge_fc"] / (a["charge_fc"] - b["charge_fc"])
            return {k: a[k] + f * (b[k] - a[k]) for k in ("err_total_ps", "skew_ps")}
    return None


def decision_boundary(points: Sequence[dict]) -> dict | None:
    """Where the detector's decision flips from "up" (net charge into vctrl > 0: tap16 first)
    to "dn" (< 0), between the two neighbouring points (by total error) of opposite sign
    (pure): the midpoint of err_total and skew, and half their spacing (the resolution).
    Unlike zero_charge it does not weigh the two charges: below the boundary the medium step
    adds to the fine pump's "up" until the first "dn" of the burst, so the charges on the
    two sides differ tenfold. None without a flip."""
    pts = sorted(points, key=lambda p: p["err_total_ps"])
    for a, b in zip(pts, pts[1:]):
        if a["charge_fc"] > 0 > b["charge_fc"]:
            return {**{k: (a[k] + b[k]) / 2 for k in ("err_total_ps", "skew_ps")},
                    **{f"{k}_res": abs(b[k] - a[k]) / 2 for k in ("err_total_ps", "skew_ps")}}
    return None


def run(corner: pdk.Corner, vforces: Sequence[float], stage: str = "extracted", group: str = "dll_offset") -> dict:
    decks = [offset_deck(corner, v, stage) for v in vforces]
    res = spice.run_decks(decks, group)
    pts = []
    for v, r in zip(vforces, res):
        p = comparison(D.load_wave(r.folder / "offset.txt"), corner.vdd)
        p["vforce_v"] = v
        pts.append(p)
    return dict(corner=corner.name, stage=stage, points=pts, zero=zero_charge(pts), boundary=decision_boundary(pts))


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    c = pdk.corner_by_name(argv[0] if argv else "typical")   # a named corner or a PVT id; else an error naming it
    stage = argv[1] if len(argv) > 1 else "extracted"
    D.spec_stage(stage)                                       # an unknown stage is an error naming it
    vs = [float(x) for x in argv[2:]] or [0.70, 0.72, 0.74]
    out = run(c, vs, stage)
    print(f"written: {D.write_json(f'dll_offset_{c.name}_{stage}', out)}")
    for p in out["points"]:
        print(f"vctrl {p['vforce_v']:.3f} V  err {p['err_total_ps']:+7.1f} ps  skew t16-tgt {p['skew_ps']:+7.1f} ps"
              f"  target late {p['tgt_late_ps']:+6.1f} ps  charge {p['charge_fc']:+8.1f} fC")
    z = out["zero"]
    print("zero net charge:", "none in range" if z is None else
          f"static error {z['err_total_ps']:+.1f} ps, detector skew {z['skew_ps']:+.1f} ps")
    b = out["boundary"]
    print("decision flips up -> dn:", "not in range" if b is None else
          f"total error {b['err_total_ps']:+.1f} +- {b['err_total_ps_res']:.1f} ps, "
          f"detector skew {b['skew_ps']:+.1f} +- {b['skew_ps_res']:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
