"""Two-sided channel routing between blocks: Metal4 stubs, Metal5 trunks.

    route(sk, pins, y_bot, y_top, edges=None) -> ChannelResult

`pins` are (net, x, y_end, side): a Metal4 pin of a block ending at y_end, below the
channel (side 'bottom', y_end <= y_bot) or above it (side 'top', y_end >= y_top).  Each net
gets one Metal5 trunk on a track inside [y_bot, y_top]; every pin's Metal4 is extended to
its net's track and joined with a Via4.  `edges` maps a net to 'left' / 'right': its trunk
runs to that end of the channel (x_min / x_max) and a pin (Metal5) is made there.

Tracks are assigned bottom-up, left-edge first, under the vertical constraints of the
classic channel problem: a top pin and a bottom pin of different nets closer than a pitch
need the top pin's net at least two tracks higher (the facing Metal4 ends then keep Mn.b).
A cycle raises (move a pin).  Pins of one side
closer than a pitch must be of one net.  Options (the tile's channel B): wider track
pitch, least trunk lengths, nets offered the lowest tracks first, nets kept apart from
other trunks (see :func:`assign`).
"""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field

import klayout.db as kdb

from egret_taps.layout import primitives as P
from egret_taps.layout.rules import R
from egret_taps.layout.stick import Sketch

du, du_up, um = P.du, P.du_up, P.um


@dataclass
class ChannelResult:
    tracks: int
    height: int                       # dbu needed for the tracks
    track_y: dict = field(default_factory=dict)
    edge_pins: dict = field(default_factory=dict)   # net -> Port (Metal5) at the channel end


def pitch() -> int:
    w = max(du_up(R.mn_a), du(R.vn_a) + 2 * du_up(R.mn_c))
    p = w + du_up(R.mn_b)
    return p + (-p) % (2 * P._g())


def needed_height(n_tracks: int, track_pitch: int | None = None) -> int:
    return (n_tracks + 1) * (track_pitch or pitch())


def assign(pins, x_min: int, x_max: int, edges=None, track_pitch: int | None = None,
           min_len=None, first=(), isolate=None):
    """Track per net (0 = lowest) honouring the vertical constraints; returns
    (track of each net, intervals).

    `track_pitch` (>= pitch()) spaces the trunks wider (less coupling between them);
    `min_len` maps a net to the least length of its trunk (dbu; the trunk is extended
    evenly on both sides, inside [x_min, x_max]: equal trunks for equal loads); nets in
    `first` are offered each track before the others (the lowest tracks: the shortest
    stubs from the bottom pins); `isolate` maps a net to k: no other trunk runs beside it
    (overlapping in x) on the k tracks above or below."""
    edges = edges or {}
    min_len = min_len or {}
    isolate = isolate or {}
    pp = pitch()
    tp = track_pitch or pp
    if tp < pp:
        raise ValueError("track pitch below the channel pitch")
    # facing stubs of two nets one track apart keep Mn.b when the tracks are 2 pitches apart
    dmin = 1 if tp >= 2 * pp else 2
    w = max(du_up(R.mn_a), du(R.vn_a) + 2 * du_up(R.mn_c))
    ext = w // 2 + du_up(R.mn_c1)
    xs = defaultdict(list)
    for net, x, _, _ in pins:
        xs[net].append(x)
    iv = {}
    for net, v in xs.items():
        lo, hi = min(v), max(v)
        if edges.get(net) == "left":
            lo = x_min
        if edges.get(net) == "right":
            hi = x_max
        if lo == hi and net not in edges:
            continue                   # a single pin: nothing to join
        short = min_len.get(net, 0) - (hi - lo)
        if short > 0:
            g2 = 2 * P._g()                   # both ends stay on the grid
            short += (-short) % g2
            lo, hi = lo - short // 2, hi + short - short // 2
            if lo < x_min:
                lo, hi = x_min, hi + (x_min - lo)
            if hi > x_max:
                lo, hi = lo - (hi - x_max), x_max
        iv[net] = (lo - ext, hi + ext)
    # same-side pins too close
    for side in ("top", "bottom"):
        s = sorted((x, n) for n, x, _, sd in pins if sd == side)
        for (x1, n1), (x2, n2) in zip(s, s[1:]):
            if n1 != n2 and x2 - x1 < pp:
                raise ValueError(f"{side} pins {n1} and {n2} closer than a pitch ({um(x2 - x1)} um)")
    above = defaultdict(set)          # net -> nets that must be below it
    tops = [(n, x) for n, x, _, sd in pins if sd == "top" and n in iv]
    bots = [(n, x) for n, x, _, sd in pins if sd == "bottom" and n in iv]
    for nt, xt in tops:
        for nb, xb in bots:
            if nt != nb and abs(xt - xb) < pp:
                above[nt].add(nb)
    placed: dict[str, int] = {}

    def crowded(n, t):
        lo, hi = iv[n]
        for m, tm in placed.items():
            k = max(isolate.get(n, 0), isolate.get(m, 0))
            if 0 < abs(tm - t) <= k and iv[m][0] < hi and lo < iv[m][1]:
                return True
        return False
    rank = {n: i for i, n in enumerate(first)}
    todo = sorted(iv, key=lambda n: (rank.get(n, len(rank)), iv[n][0]))
    track = 0
    while todo:
        right = None
        progress = False
        for n in list(todo):
            lo, hi = iv[n]
            if right is not None and lo < right + du_up(R.mn_b):
                continue
            # facing stubs of two nets: their Metal4 ends are Mn.b apart only two tracks apart
            if any(b not in placed or placed[b] > track - dmin for b in above[n]):
                continue
            if crowded(n, track):
                continue
            placed[n] = track
            right = hi
            todo.remove(n)
            progress = True
        if not progress and not any(n for n in todo if all(b in placed for b in above[n])):
            raise ValueError(f"channel: cyclic vertical constraints among {todo[:6]}")
        track += 1
    return placed, iv


def route(sk: Sketch, pins, y_bot: int, y_top: int, x_min: int, x_max: int, edges=None,
          track_pitch: int | None = None, min_len=None, first=(), isolate=None) -> ChannelResult:
    """Draw the channel (see :func:`assign` for the options)."""
    edges = edges or {}
    placed, iv = assign(pins, x_min, x_max, edges, track_pitch, min_len, first, isolate)
    n_tr = 1 + max(placed.values(), default=-1)
    pp = track_pitch or pitch()
    w = max(du_up(R.mn_a), du(R.vn_a) + 2 * du_up(R.mn_c))
    if y_bot + needed_height(n_tr, pp) > y_top:
        raise ValueError(f"channel too low: {n_tr} tracks need {um(needed_height(n_tr, pp))} um, "
                         f"have {um(y_top - y_bot)} um")
    ty = {n: y_bot + pp + t * pp for n, t in placed.items()}
    ext = du(R.vn_a) // 2 + du_up(R.mn_c1)
    res = ChannelResult(n_tr, needed_height(n_tr, pp), ty)
    for n, (lo, hi) in iv.items():
        sk.rect("metal5_drw", lo, ty[n] - w // 2, hi, ty[n] + w // 2)
        if n in edges:
            x0 = x_min if edges[n] == "left" else x_max - du(1.0)
            box = kdb.Box(x0, ty[n] - w // 2, x0 + du(1.0), ty[n] + w // 2)
            res.edge_pins[n] = P.Port(n, "metal5_drw", box)
    for n, x, y_end, side in pins:
        if n not in ty:
            continue
        y = ty[n]
        lo, hi = (min(y_end, y), max(y_end, y))
        sk.rect("metal4_drw", x - w // 2, lo - ext, x + w // 2, hi + ext)
        sk.via(4, x, y, "y", "x")
    return res
