"""Two-row (standard-cell style) floorplan of a row cell: the line's cells (issue 4, extraction slowdown).

Why: the one-row compact cell put every NMOS and PMOS of the delay cell side by side in one 151 um row,
so every inverter output (op, on, the next stage's input) ran tens of um of Metal3 from its NMOS drain
to its PMOS drain; that wiring made the extracted line ~2x slower than its schematic (docs/layout.md).

Floorplan, bottom to top:
  - the NMOS row inside one p+ substrate ring, every device hung from the row's top edge (gate bars and
    strip vias at the top, facing the channel);
  - the routing channel: horizontal Metal3 tracks, the NMOS supply (vss) in the lowest row, the PMOS
    supply (vdd) in the highest, every other net a track only over its own pins;
  - the PMOS row in an n-well with an n+ ring, every device standing on the row's bottom edge (gate bars
    and strip vias at the bottom, facing the channel).
Devices are placed in COLUMNS: the two rows are ordered together (order_rows) so that the x spans of
the nets over both rows are small, weighted as in rowcell.order_units (the chain nets op/a, on/late
heaviest, quiet distribution nets light); an inverter's NMOS then sits under its PMOS and its output is
two Metal2 stubs and a track a few um long. Equal L and ng give equal x pitch, so a pair aligns exactly.
The wide starve devices go where their rails are shortest (next to the inverter they feed).
Tracks are assigned by the constrained left-edge rule of channel routing: a Metal2 stub from the NMOS
row and one from the PMOS row that would overlap (x closer than the Metal2 pitch, different nets) force
the NMOS net's track below the PMOS net's (vertical constraint graph); a cycle is an error naming the nets.
MIM caps sit over the channel at their switches (rowcell's cap geometry: Metal5 plate down a Via4/Via3
stack to its track, TopMetal1 strap to a Metal5 island and down).
Same options, faults and info as rowcell.build_compact (galop.layout.stack reads tracks, spans, box,
supply, m4_keep).
"""
import math
import random

import numpy as np
from laygo2.object.database import Design

from .. import GalopError
from . import draw, grids, templates
from .draw import box, cbox, via
from .kit import R
from .rowcell import Dev
from .rowcell import (CH_CLEAR, DEV_GAP, GATE_PAD_X, MIN_TRACK, NW_ENC, RING_CLEAR, ROW_GAP, SUP_EXTRA,
                      WELL_GAP, WIDTH_WEIGHT, CHAIN_WEIGHT, _cap_geom, _critical_nets, _unit_geom)

RING_W = 360                  # guard ring width (draw.ring default)
STEPS = 40000                 # annealing steps of order_rows
CONFLICT_W = 20000.0          # cost of one NMOS/PMOS middle-channel stub pair of different nets at one x


def _pin_nets(v):
    """Net of each pin of a MOS unit in rowcell._unit_geom's order: S/D strips left to right, then the gate."""
    d_, g_, s_, _ = v.nets
    return [s_ if i % 2 == 0 else d_ for i in range(v.ng + 1)] + [g_]


RAIL_EXTRA = 800              # nm added to a rail's 0.2 um track (outwards, into its own extra row space)
RAIL_W = 20.0                 # um: a non-supply net on the source/drain of a device this wide is a starved rail
RAIL_WEIGHT = 2.0             # weight of a rail (vna ...): its span is the series R from the starve device's
#                               drain capacitance (the charge reservoir of an edge) to the inverter


def rails_and_starved(sub, supplies):
    """(rails, starved nodes): rails are the non-supply nets on the source/drain of a device at least
    RAIL_W wide (the starve footer/header outputs vna, vpa ...); starved nodes are the drains of the
    devices sourced from a rail (the slow, cap-loaded nodes whose every fF is delay: sa, sb or on, op)."""
    mos = [v for v in sub.devs if v.kind in ("nmos", "pmos")]
    rails = {n for v in mos if v.w * v.m >= RAIL_W * 1000 for n in (v.nets[0], v.nets[2]) if n not in supplies}
    starved = set()
    for v in mos:
        d_, _, s_, _ = v.nets
        for x, y in ((d_, s_), (s_, d_)):
            if y in rails and x not in rails and x not in supplies:
                starved.add(x)
    return rails, starved


def _weights(sub, units, find, quiet, joined, supplies):
    """Net weight of the ordering cost: 1 / (device capacitance on the net, ~1 fF per um of MOS width,
    1.5 fF/um^2 of MIM: a plate net's wire only adds to its bank bit), times CHAIN_WEIGHT for the chained nets and the starved nodes, 0.1 for quiet
    ones, 0 for supplies; rails RAIL_WEIGHT."""
    wsum = {}
    for v in sub.devs:
        if v.kind in ("nmos", "pmos"):
            for n in v.nets[:3]:
                wsum[find(n)] = wsum.get(find(n), 0) + v.w * v.m / 1000
        else:
            for n in v.nets:
                wsum[find(n)] = wsum.get(find(n), 0) + 1.5 * v.w * v.l * v.m / 1e6
    rails, starved = rails_and_starved(sub, supplies)
    chain = {find(n) for pq in joined for n in pq} | {find(n) for n in starved}
    out = {}
    for v in units:
        for n in v.nets:
            f = find(n)
            if n in supplies:
                out[f] = 0.0
            elif n in rails:
                out[f] = RAIL_WEIGHT
            else:
                out[f] = (0.1 if n in quiet else CHAIN_WEIGHT if f in chain else 1.0) / max(wsum.get(f, 1.0), 1.0)
    return out


def order_rows(sub, quiet=(), joined=(), conflict_w=None):
    """(NMOS units, PMOS units), each left to right, minimising the summed weighted x span of the nets
    over both rows plus WIDTH_WEIGHT x the wider row. Joined port pairs (op of one stage is a of the next)
    count as one net. Starts: netlist order, the wide units at the row ends, and a PMOS row sorted to sit
    over the NMOS it shares most nets with; local search then seeded simulated annealing (moves, block
    moves and swaps within a row); deterministic."""
    conflict_w = CONFLICT_W if conflict_w is None else conflict_w
    key = (repr(sub), tuple(sorted(quiet)), tuple(sorted(joined)), conflict_w)
    if key in _CACHE:
        return tuple(list(r) for r in _CACHE[key])
    mos = [x for x in sub.devs if x.kind in ("nmos", "pmos")]
    supplies = {v.nets[3] for v in mos}
    root = {}

    def find(n):
        while root.get(n, n) != n:
            n = root[n]
        return n
    for p_, q_ in joined:
        a_, b_ = find(p_), find(q_)
        if a_ != b_ and a_ not in supplies and b_ not in supplies:
            root[b_] = a_
    geo = {}
    for v in mos:
        par, px, adv = _unit_geom(v)
        geo[v.name] = ([(find(n), dx) for n, dx in px], adv)
    rows = [[v for v in mos for _ in range(v.m) if v.kind == k] for k in ("nmos", "pmos")]
    # the shorter row is padded with empty slots of one small device's pitch, so that whole columns can
    # move together and every NMOS can find its PMOS above it (the plate clamps made the NMOS row 4
    # units longer; without slots the stage inverters drifted apart and the chain tracks doubled)
    gap_adv = min(geo[v.name][1] for v in mos)
    short_, long_ = (0, 1) if len(rows[0]) < len(rows[1]) else (1, 0)
    for i in range(len(rows[long_]) - len(rows[short_])):
        g = Dev(f"_gap{i}", "gap", [], 0, 0)
        geo[g.name] = ([], gap_adv)
        rows[short_].append(g)
    wt = _weights(sub, mos, find, quiet, joined, supplies)

    mid = {n for n, c in channels(sub).items() if c == "mid"}
    midpins = {v.name: [(n, dx) for (n, dx), n0 in zip(geo[v.name][0], _pin_nets(v)) if n0 in mid]
               for v in mos}
    midpins.update({v.name: [] for r in rows for v in r if v.kind == "gap"})

    def cost(rs):
        lo, hi = {}, {}
        wmax = 0
        mp = ([], [])
        for r, seq in enumerate(rs):
            x = 0
            for v in seq:
                px, adv = geo[v.name]
                for n, dx in px:
                    xx = x + dx
                    if xx < lo.get(n, 1 << 60):
                        lo[n] = xx
                    if xx > hi.get(n, -1):
                        hi[n] = xx
                mp[r].extend((x + dx, n) for n, dx in midpins[v.name])
                x += adv
            wmax = max(wmax, x)
        # middle-channel stubs of different nets facing each other (an NMOS and a PMOS pin closer than
        # the Metal2 pitch): each is a vertical constraint of the channel, and a cycle of them is unroutable
        bad = 0
        if mp[0] and mp[1]:
            a_, b_ = sorted(mp[0]), sorted(mp[1])
            j = 0
            for x, n in a_:
                while j < len(b_) and b_[j][0] <= x - 410:
                    j += 1
                k = j
                while k < len(b_) and b_[k][0] < x + 410:
                    bad += b_[k][1] != n
                    k += 1
        return sum(wt[n] * (hi[n] - lo[n]) for n in lo) + WIDTH_WEIGHT * wmax + conflict_w * bad

    def improve(rs):
        best = cost(rs)
        better = True
        while better:
            better = False
            if len(rs[0]) == len(rs[1]):        # whole columns (an NMOS and the PMOS over it) moved together
                for i in range(len(rs[0])):
                    for j in range(len(rs[0])):
                        if i == j:
                            continue
                        t = []
                        for seq in rs:
                            s = seq[:i] + seq[i + 1:]
                            s.insert(j, seq[i])
                            t.append(s)
                        c = cost(t)
                        if c < best - 1e-6:
                            best, rs, better = c, t, True
            for r in range(2):
                seq = rs[r]
                for i in range(len(seq)):
                    for j in range(len(seq)):
                        if i == j:
                            continue
                        s = seq[:i] + seq[i + 1:]
                        s.insert(j, seq[i])
                        t = [s, rs[1]] if r == 0 else [rs[0], s]
                        c = cost(t)
                        if c < best - 1e-6:
                            best, rs, seq, better = c, t, s, True
        return best, rs

    def ends(seq):
        if not seq:
            return []
        med = sorted(geo[v.name][1] for v in seq)[len(seq) // 2]
        big = sorted((v for v in seq if geo[v.name][1] > 2 * med), key=lambda v: -geo[v.name][1])
        out = [v for v in seq if v not in big]
        for i, v in enumerate(big):
            out = [v] + out if i % 2 == 0 else out + [v]
        return out

    def over(nseq, pseq):
        """PMOS sorted by the mean position of the NMOS they share nets with (pairs in columns)."""
        pos = {}
        for i, v in enumerate(nseq):
            for n in v.nets[:3]:
                pos.setdefault(n, []).append(i)
        def k(iv):
            i, v = iv
            xs = [x for n in v.nets[:3] if n not in supplies for x in pos.get(n, [])]
            return (sum(xs) / len(xs) if xs else i * len(nseq) / max(len(pseq), 1), i)
        return [v for _, v in sorted(enumerate(pseq), key=k)]

    rnd = random.Random(0)
    n0, p0 = rows
    starts = [[list(n0), list(p0)], [ends(n0), ends(p0)], [ends(n0), over(ends(n0), p0)]]
    starts += [[rnd.sample(n0, len(n0)), rnd.sample(p0, len(p0))] for _ in range(4)]
    best = None
    for st in starts:
        c = improve(st)
        if best is None or c[0] < best[0] - 1e-6:
            best = c
    cur_c, cur = best
    temp = 0.05 * cur_c
    steps = STEPS if len(n0) + len(p0) >= 4 else 0
    for _ in range(steps):
        both = len(cur[0]) == len(cur[1]) and rnd.random() < 0.3    # a move of whole columns
        r = rnd.randrange(2) if n0 and p0 else (0 if n0 else 1)
        n_ = len(cur[r])
        if n_ < 2:
            continue
        u = rnd.random()
        i = rnd.randrange(n_)
        if u < 0.4 and n_ > 2:
            L = rnd.randint(2, min(5, n_ - 1))
            i = rnd.randrange(n_ - L + 1)
            j = rnd.randrange(n_ - L + 1)
            mv = lambda seq: (lambda rest: rest[:j] + seq[i:i + L] + rest[j:])(seq[:i] + seq[i + L:])  # noqa: E731
        elif u < 0.7:
            j = rnd.randrange(n_)
            def mv(seq):
                s = list(seq)
                s[i], s[j] = s[j], s[i]
                return s
        else:
            j = rnd.randrange(n_)
            def mv(seq):
                s = seq[:i] + seq[i + 1:]
                s.insert(j, seq[i])
                return s
        if both:
            t = [mv(cur[0]), mv(cur[1])]
        else:
            t = [mv(cur[0]), cur[1]] if r == 0 else [cur[0], mv(cur[1])]
        c = cost(t)
        if c < cur_c or rnd.random() < math.exp(-(c - cur_c) / max(temp, 1e-9)):
            cur_c, cur = c, t
            if c < best[0] - 1e-6:
                best = (c, [list(t[0]), list(t[1])])
        temp *= (1e-4) ** (1 / steps)
    best = improve(best[1])
    _CACHE[key] = tuple(list(r) for r in best[1])
    return tuple(list(r) for r in best[1])


_CACHE = {}


def assign_rows(span, below, groups, bottom, top):
    """Constrained left-edge channel assignment. span: {net: (x0, x1)}; below: {net: nets whose tracks
    must lie in a lower row}; groups: priority lists (groups[0] packed first in every row); `bottom`
    nets get exclusive rows at the bottom, `top` nets at the top. Returns {net: row}."""
    row = {}
    for n in bottom:
        if n in span:
            row[n] = len(row)
    r = len(row)
    rest = [n for n in span if n not in row and n not in top]
    prio = {}
    for gi, g in enumerate(groups):
        for n in g:
            prio.setdefault(n, gi)
    while len([n for n in rest if n not in row]):
        done = {n for n, rr in row.items() if rr < r}
        used = []
        for n in sorted((n for n in rest if n not in row), key=lambda n: (prio.get(n, len(groups)), span[n][0], n)):
            if not below.get(n, set()) <= done:
                continue
            a, b = span[n]
            if any(a < e + ROW_GAP and s < b + ROW_GAP for s, e in used):
                continue
            row[n] = r
            used.append((a, b))
        if not used:
            left = sorted(n for n in rest if n not in row)
            raise GalopError(f"vertical constraint cycle among nets {', '.join(left)}: an NMOS and a PMOS "
                             "stub of different nets share an x; reorder the rows")
        r += 1
    for n in top:
        if n in span:
            bad = [m for m in below.get(n, ()) if m not in row]
            if bad:
                raise GalopError(f"supply {n} must lie above {bad}")
            row[n] = r
            r += 1
    return row


TIMING_ROOM = 4000            # x kept free of MIM via stacks beyond the chained ports' pins (the column slots)


def _place_caps(units, want, x_lo, x_hi, window):
    """Plate x (cx) of each MIM unit, in the order given: as near its wanted x as the packing allows,
    between x_lo and x_hi, and with no via stack inside `window` (x0, x1) when given: the units wanted
    left of the window go leftwards from it, the others rightwards (the split with the least
    displacement). None if they do not fit."""
    geo = [_cap_geom(c, 0) for c in units]
    s0 = [g["vx"] - 190 for g in geo]              # stack extent relative to cx
    s1 = [g["tvx"] + 190 for g in geo]
    adv = [g["next"] for g in geo]
    if window is not None:      # every split of the (x-sorted) units into a left and a right group; the least displacement
        best = None
        for k in range(len(units) + 1):
            p = _place_split(units, want, x_lo, x_hi, window, geo, s0, s1, adv, k)
            if p is not None:
                c = sum(abs(a - w[0]) for a, w in zip(p, want))
                if best is None or c < best[0]:
                    best = (c, p)
        return best[1] if best else None
    return _place_split(units, want, x_lo, x_hi, None, geo, s0, s1, adv, 0)


def _place_split(units, want, x_lo, x_hi, window, geo, s0, s1, adv, k):
    """_place_caps with units[:k] left of the window and units[k:] right of it (None: no fit)."""
    pos = [None] * len(units)
    left, right = list(range(k)), list(range(k, len(units)))
    lo_r = x_lo if window is None else None
    prev = None
    for i in right:
        p = max(want[i][0], x_lo, pos[prev] + adv[prev] if prev is not None else -(1 << 60),
                window[1] - s0[i] if window else -(1 << 60))
        pos[i] = int(10 * -(-p // 10))
        prev = i
    for j in reversed(range(len(right))):       # pull back from the right edge
        i = right[j]
        lim = x_hi - adv[i] if j == len(right) - 1 else pos[right[j + 1]] - adv[i]
        pos[i] = min(pos[i], int(10 * (lim // 10)))
        if pos[i] < (lo_r if lo_r is not None else window[1] - s0[i]):
            return None
    nxt = None
    for i in reversed(left):
        p = min(want[i][0], window[0] - s1[i], pos[nxt] - adv[i] if nxt is not None else 1 << 60)
        pos[i] = int(10 * (p // 10))
        if pos[i] < x_lo:
            return None
        nxt = i
    if left and right and pos[left[-1]] + adv[left[-1]] > pos[right[0]]:
        return None
    return pos


def channels(sub):
    """{net: 'n' | 'mid' | 'p'}: the channel a net's track runs in. A net with NMOS and PMOS pins (an
    inverter's input or output, a transmission gate's nodes) or on a MIM plate goes to the middle
    channel; a net with NMOS pins only (vss, the NMOS rails vna/vnb, vbn, k0 ...) to the channel under
    the NMOS row, one with PMOS pins only (vdd, vpa/vpb, vbp, kb0 ...) to the channel over the PMOS row.
    The middle channel, which every timing stub crosses, then holds only the nets that need it."""
    mos = [v for v in sub.devs if v.kind in ("nmos", "pmos")]
    kinds = {}
    for v in mos:
        for n in v.nets[:3]:
            kinds.setdefault(n, set()).add(v.kind)
    capn = {n for c in sub.devs if c.kind == "cmim" for n in c.nets}
    sup = {v.nets[3]: v.kind for v in mos}
    out = {}
    for n, k in kinds.items():
        if n in sup:
            if k - {sup[n]}:
                raise GalopError(f"{sub.name}: supply {n} on a {'PMOS' if sup[n] == 'nmos' else 'NMOS'} "
                                 "terminal; the two-row cell cannot reach it")
            out[n] = "n" if sup[n] == "nmos" else "p"
        elif len(k) == 2 or n in capn:
            out[n] = "mid"
        else:
            out[n] = "n" if "nmos" in k else "p"
    for n in capn:
        out.setdefault(n, "mid")
    return out


def build(sub, **kw):
    """Lay out `sub` (see _build). The ordering penalises facing middle-channel stubs of different nets;
    where its optimum still leaves a cycle of vertical constraints, it is repeated with that penalty
    10x and 100x (the first acyclic order wins)."""
    err = None
    for f in (1, 10, 100):
        try:
            return _build(sub, conflict_w=CONFLICT_W * f, **kw)
        except GalopError as e:
            if "vertical constraint cycle" not in str(e):
                raise
            err = e
    raise GalopError(f"{sub.name}: {err}")


def _build(sub, cellname=None, quiet=(), access=None, joined=(), keep_free=None, conflict_w=None):
    """Lay out `sub` in the two-row floorplan with three channels (under the NMOS row, between the rows,
    over the PMOS row: galop.layout.tworow.channels); return (laygo2 Design, info) like
    rowcell.build_compact. A supply that a MIM plate needs gets a second track in the middle channel,
    tied to its guard ring (info['tracks'] holds the outer one, which carries the current).
    keep_free=(x0, x1): x from the cell's left edge kept free of MIM via stacks besides the chained
    ports' own window (the line passes the stage's window, info['cap_window'], to its other cells)."""
    lib = templates.library()
    d = Design(name=cellname or sub.name, libname="galop")
    access = access or {}
    mos = [x for x in sub.devs if x.kind in ("nmos", "pmos")]
    caps = [x for x in sub.devs if x.kind == "cmim"]
    if {v.kind for v in mos} != {"nmos", "pmos"}:
        raise GalopError(f"{sub.name}: the two-row floorplan needs NMOS and PMOS devices; use the one-row cell")
    nets = list(dict.fromkeys(list(sub.ports) + [n for x in sub.devs for n in x.nets]))
    nrow, prow = order_rows(sub, quiet, joined=tuple(joined), conflict_w=conflict_w)
    gap_pitch = min(_unit_geom(v)[2] for v in mos)
    supply = {k: next(v.nets[3] for v in mos if v.kind == k) for k in ("nmos", "pmos")}
    chan = channels(sub)
    mid_sup = [n for n in (supply["nmos"], supply["pmos"]) if any(n in c.nets for c in caps)]
    stubs = []     # (channel, net, x, y end at the device or ring)

    def params(v):
        w = int(round(v.w / 10)) * 10
        par = dict(w=templates.um(w), l=templates.um(v.l), ng=v.ng)
        return par, templates.mos_pins(par, v.kind)

    def fingers(pins):
        return (max(pins[k].xy[1][1] for k in pins if k.startswith("g")),
                min(pins[k].xy[0][1] for k in pins if k.startswith("g")))

    def draw_mos(v, par, pins, ox, dy):
        """A MOS unit at (ox, dy): a pin whose net runs in the middle channel is contacted at the end of
        the device facing it (NMOS: top, PMOS: bottom), any other at the outer end."""
        inst = lib[v.kind].generate(name=f"{v.name}_{ox}", params=par, transform="R0")
        inst.xy = np.array([ox, dy])
        d.append(inst)
        sd = [pins[k] for k in sorted((k for k in pins if k.startswith("sd")), key=lambda s: int(s[2:]))]
        dnet, gnet, snet, _ = v.nets
        outer = "n" if v.kind == "nmos" else "p"
        lo, hi = [], []

        def up(net):           # contact at the top end of the device?
            return (chan[net] == "mid") == (v.kind == "nmos")
        for i, p in enumerate(sd):
            (px0, py0), (px1, py1) = p.xy.tolist()
            cx = ox + (px0 + px1) // 2
            net = snet if i % 2 == 0 else dnet
            if up(net):
                vy = dy + py1 - 145
                box(d, "Metal1", cx - 105, vy - 295, cx + 105, vy + 145)   # M1.d: strip + pad >= 0.09 um^2
            else:
                vy = dy + py0 + 145
                box(d, "Metal1", cx - 105, vy - 145, cx + 105, vy + 295)
            via(d, 1, cx, vy, horizontal_below=False, horizontal_above=False)
            # the stub starts at the via centre (cbox puts the pad on 10 nm: an end at vy +- 145 left 5 nm gaps)
            stubs.append(("mid" if chan[net] == "mid" else outer, net, cx, vy))
        ft, fb = fingers(pins)
        fx1 = max(pins[k].xy[1][0] for k in pins if k.startswith("g"))
        if up(gnet):
            gcy = dy + -(-(ft + 140) // 10) * 10      # contact centre on 10 nm, bar overlaps the fingers
        else:
            gcy = dy + (fb - 140) // 10 * 10
        box(d, "GatPoly", ox + GATE_PAD_X[0], gcy - 150, ox + fx1, gcy + 150)
        gcx = ox + (GATE_PAD_X[0] + GATE_PAD_X[1]) // 2
        cbox(d, "Cont", gcx, gcy, R["cnt"], R["cnt"])
        cbox(d, "Metal1", gcx, gcy, 300, 400)
        via(d, 1, gcx, gcy, horizontal_below=False, horizontal_above=False)
        stubs.append(("mid" if chan[gnet] == "mid" else outer, gnet, gcx, gcy))
        # extent for the ring: poly ends RING_CLEAR + 20 inside, gate pads RING_CLEAR
        return min(dy + fb - 20, gcy - 200), max(dy + ft + 20, gcy + 200), (gcx, gcy)

    # ---- NMOS row: device tops (the top gate pad's top) aligned at y = 0 -------------------------------
    x, n_lo, first_gate = 0, [], None
    xs_n = []
    gap_x = {}
    for v in nrow:
        if v.kind == "gap":         # an empty slot: one small device's pitch
            x += gap_pitch
            continue
        par, pins = params(v)
        ft, _ = fingers(pins)
        dy = -(-(-(ft + 140) // 10) * 10 + 200)
        ox = grids.snap(x - GATE_PAD_X[0])
        xs_n.append((v, par, pins, ox, dy))
        x = ox + max(b[2] for b in templates.geometry(v.kind, par)["Activ.drawing"]) + DEV_GAP
    n_x1 = x - DEV_GAP
    x, xs_p = 0, []
    for v in prow:
        if v.kind == "gap":
            x += gap_pitch
            continue
        par, pins = params(v)
        xs_p.append((v, par, pins, grids.snap(x - GATE_PAD_X[0])))
        x = xs_p[-1][3] + max(b[2] for b in templates.geometry(v.kind, par)["Activ.drawing"]) + DEV_GAP
    gx1 = max(n_x1, x - DEV_GAP)
    rx0, rx1 = -RING_CLEAR, gx1 + RING_CLEAR          # both rings span the same x
    for v, par, pins, ox, dy in xs_n:
        lo, hi, g = draw_mos(v, par, pins, ox, dy)
        n_lo.append(lo)
        first_gate = first_gate or g

    def ring(kind, y0, y1):
        X0, Y0, X1, Y1 = rx0 - RING_W, y0 - RING_W, rx1 + RING_W, y1 + RING_W
        draw.ring(d, rx0, y0, rx1, y1, kind="p" if kind == "nmos" else "n")
        if kind == "pmos":
            box(d, "NWell", X0 - NW_ENC, Y0 - NW_ENC, X1 + NW_ENC, Y1 + NW_ENC)
        return X0, Y0, X1, Y1

    nbox = ring("nmos", min(n_lo) - RING_CLEAR, RING_CLEAR)
    cell_x0, cell_x1 = nbox[0] - NW_ENC, nbox[2] + NW_ENC
    nst = max(2, (nbox[2] - nbox[0]) // 10000)
    ring_x = [grids.snap(nbox[0] + 600 + i * (nbox[2] - nbox[0] - 1200) // nst) for i in range(nst + 1)]

    def ring_stubs(kind, ch, y_side):
        """Via1 on a ring side and a Metal2 stub to the supply's track in channel ch."""
        for cx in ring_x:
            if any(abs(cx - s[2]) < grids.M2_MIN_PITCH for s in stubs if s[0] == ch):
                continue
            via(d, 1, cx, y_side, horizontal_below=True, horizontal_above=False)
            stubs.append((ch, supply[kind], cx, y_side))
    ring_stubs("nmos", "n", nbox[1] + RING_W // 2)
    if supply["nmos"] in mid_sup:
        ring_stubs("nmos", "mid", nbox[3] - RING_W // 2)

    # ---- PMOS pin x (their y comes once the middle channel's height is known) --------------------------
    pstub_x = []
    for v, par, pins, ox in xs_p:
        sd = [pins[k] for k in sorted((k for k in pins if k.startswith("sd")), key=lambda s: int(s[2:]))]
        dnet, gnet, snet, _ = v.nets
        for i, p in enumerate(sd):
            pstub_x.append((snet if i % 2 == 0 else dnet, ox + (int(p.xy[0][0]) + int(p.xy[1][0])) // 2))
        pstub_x.append((gnet, ox + (GATE_PAD_X[0] + GATE_PAD_X[1]) // 2))

    # ---- MIM cap x: each unit's TopVia1 island over its net's pins, packed left to right ---------------
    units = [c for c in caps for _ in range(c.m)]
    pin_x = [(n, x_) for _, n, x_, _ in stubs] + pstub_x
    want = []
    for c in units:
        xs = [x_ for n, x_ in pin_x if n == c.nets[0]] or [(cell_x0 + cell_x1) // 2]
        g0 = _cap_geom(c, 0)
        want.append((sum(xs) / len(xs) - g0["tvx"], g0["next"]))
    idx = sorted(range(len(units)), key=lambda i: (want[i][0], i))
    units, want = [units[i] for i in idx], [want[i] for i in idx]
    # the chained ports' pins (op/a, on/late) keep TIMING_ROOM free of MIM via stacks on both sides: the
    # line's timing columns land there (a stack in the way pushed them aside and every stage's timing
    # tracks were extended to reach them)
    tx = [x_ for n, x_ in pin_x if any(n in pq for pq in joined)]
    window = (min(tx) - TIMING_ROOM, max(tx) + TIMING_ROOM) if tx else None
    if keep_free:       # x (from the cell's left edge) where the line's timing columns pass (the stage's window)
        kf = (cell_x0 + keep_free[0], cell_x0 + keep_free[1])
        window = (min(window[0], kf[0]), max(window[1], kf[1])) if window else kf
    pos = _place_caps(units, want, cell_x0 + 1000, cell_x1, window) if window else None
    if pos is None:
        pos = _place_caps(units, want, cell_x0 + 1000, cell_x1, None)
    if pos is None:
        raise GalopError(f"{sub.name}: {len(units)} cap units do not fit over the channel")
    cgeo = [_cap_geom(c, cx) for c, cx in zip(units, pos)]

    # ---- track x spans per channel --------------------------------------------------------------------
    pts = {}
    for ch, n, x_, _ in stubs:
        pts.setdefault((ch, n), []).append(x_)
    for n, x_ in pstub_x:
        pts.setdefault(("mid" if chan[n] == "mid" else "p", n), []).append(x_)
    for c, g in zip(units, cgeo):
        pts.setdefault(("mid", c.nets[1]), []).append(g["vx"])
        pts.setdefault(("mid", c.nets[0]), []).append(g["tvx"])
    if supply["pmos"] in mid_sup:
        pts.setdefault(("mid", supply["pmos"]), [])
    home = {n: (chan[n], n) for n in nets if n in chan}      # the track the assembler and the ports use
    for n, xs in access.items():
        if n not in home:
            raise GalopError(f"{sub.name}: access asked for {n}, which is no net of the cell")
        pts[home[n]] += [min(max(int(v), cell_x0 + 400), cell_x1 - 400) for v in xs]
    span = {}
    for k, xs in pts.items():
        if k[1] in supply.values():
            span[k] = (cell_x0, cell_x1)
        elif xs:
            a_, b_ = min(xs) - 145, max(xs) + 145
            if b_ - a_ < MIN_TRACK:
                b_ = min(a_ + MIN_TRACK, cell_x1)
                a_ = b_ - MIN_TRACK
            span[k] = (a_, b_)

    # ---- rows: middle channel with vertical constraints; outer channels supply nearest the ring -------
    crit = _critical_nets(sub, quiet, joined, set(supply.values()))
    rails, starved = rails_and_starved(sub, set(supply.values()))
    plate = [c.nets[0] for c in caps if c.nets[1] in supply.values()] + \
            [c.nets[1] for c in caps if c.nets[0] in supply.values()]
    rows = {}
    for ch in ("n", "mid", "p"):
        sp = {n: v for (c_, n), v in span.items() if c_ == ch}
        below = {}
        if ch == "mid":
            lows = [(n, x_) for c_, n, x_, _ in stubs if c_ == "mid"]
            for pn, px in pstub_x:
                if chan[pn] != "mid":
                    continue
                for nn, nx in lows:
                    if nn != pn and abs(nx - px) < grids.M2_MIN_PITCH:
                        below.setdefault(pn, set()).add(nn)
            groups = [plate, [n for n in sp if n in crit or n in starved]]
            bottom = [supply["nmos"]] if supply["nmos"] in mid_sup else []
            top = [supply["pmos"]] if supply["pmos"] in mid_sup else []
        else:
            groups = [[n for n in sp if n in rails], [n for n in sp if n not in quiet]]
            bottom, top = [supply["nmos" if ch == "n" else "pmos"]], []
        groups.append(list(sp))
        rows[ch] = assign_rows(sp, below, groups, bottom=bottom, top=top) if sp else {}
    P = 630     # track pitch (grids.M3_H_COMPACT)
    ty = {}
    yb0 = nbox[1] - CH_CLEAR                   # channel under the NMOS row: row 0 nearest the ring
    # a rail (vna ... : the starve device's drain to its inverter) gets a RAIL_EXTRA wider track, outwards
    # (extracted ring, tt/27 C code 127: shorting the rails' resistance took 12 ps off 162 with 0.2 um tracks)
    def rail_shift(ch):
        rr = sorted({r for n, r in rows[ch].items() if n in rails})
        return {r: RAIL_EXTRA * sum(1 for q in rr if q < r) for r in set(rows[ch].values())}
    shift = {ch: rail_shift(ch) for ch in ("n", "p")}
    for n, r in rows["n"].items():
        ty[("n", n)] = yb0 - r * P - shift["n"][r]
    ch0 = grids.snap(nbox[3] + CH_CLEAR)       # middle channel: widened vss over the NMOS ring's top side
    for n, r in rows["mid"].items():
        ty[("mid", n)] = ch0 + r * P
    mid_top = max([ty[k] for k in ty if k[0] == "mid"] + [nbox[3]])
    nwell_y0 = grids.snap(max(mid_top + grids.M3_W // 2 + CH_CLEAR, nbox[3] + WELL_GAP))
    pring_bot_in = nwell_y0 + NW_ENC + RING_W
    prow_bot = pring_bot_in + RING_CLEAR            # bottom edge of the PMOS bottom gate pads
    p_hi = []
    for v, par, pins, ox in xs_p:
        _, fb = fingers(pins)
        dy = prow_bot - ((fb - 140) // 10 * 10 - 200)
        _, hi, _ = draw_mos(v, par, pins, ox, dy)
        p_hi.append(hi)
    pbox = ring("pmos", pring_bot_in, max(p_hi) + RING_CLEAR)
    yt0 = pbox[3] + NW_ENC + CH_CLEAR               # channel over the PMOS row (outside the n-well)
    for n, r in rows["p"].items():
        ty[("p", n)] = yt0 + r * P + shift["p"][r]
    ring_stubs("pmos", "p", pbox[3] - RING_W // 2)
    if supply["pmos"] in mid_sup:
        ring_stubs("pmos", "mid", pbox[1] + RING_W // 2)

    for k, y in ty.items():
        a_, b_ = span[k]
        box(d, "Metal3", a_, y - grids.M3_W // 2, b_, y + grids.M3_W // 2)
        if k[1] in rails and k[0] in ("n", "p"):
            box(d, "Metal3", a_, y, b_, y + (RAIL_EXTRA + grids.M3_W // 2) * (1 if k[0] == "p" else -1))
    # supply tracks widened over their rings (Metal1 below): the 0.2 um supply tracks added up to ~20 ohm
    widen = [(("n", supply["nmos"]), +1), (("p", supply["pmos"]), -1), (("mid", supply["nmos"]), -1),
             (("mid", supply["pmos"]), +1)]
    for k, sgn in widen:
        if k in ty:
            y = ty[k]
            box(d, "Metal3", span[k][0], y, span[k][1], y + sgn * (grids.M3_W // 2 + SUP_EXTRA))
    for ch, net, cx, ye in stubs:
        y = ty[(ch, net)]
        box(d, "Metal2", cx - 100, min(ye, y - 145), cx + 100, max(ye, y + 145))
        via(d, 2, cx, y, horizontal_below=False, horizontal_above=True)

    # ---- MIM caps over the middle channel --------------------------------------------------------------
    m4_keep = []
    ch1 = max([ty[k] for k in ty if k[0] == "p"] + [pbox[3] + NW_ENC]) + grids.M3_W // 2 + 110
    for c, g in zip(units, cgeo):
        m5, mim, ox = g["m5"], g["mim"], g["ox"]
        yt, yb = ty[("mid", c.nets[0])], ty[("mid", c.nets[1])]
        oy = min(yt, yb) - 300 - m5[1]
        inst = lib["cmim"].generate(name=f"{c.name}_{ox}", params=g["par"], transform="R0")
        inst.xy = np.array([ox, oy])
        d.append(inst)
        if not (oy + m5[1] + 300 <= max(yt, yb) <= oy + m5[3] - 300):
            raise GalopError(f"{sub.name}: cap {c.name} plate does not span the {c.nets[1]} and {c.nets[0]} tracks")
        draw.stack(d, 3, 4, g["vx"], yb)
        tvy = 10 * round((oy + (mim[1] + mim[3]) // 2) / 10)   # as cbox centres the via (10 nm)
        tvx = g["tvx"]
        cbox(d, "TopVia1", tvx, tvy, R["tv1"], R["tv1"])
        half = R["tm1_w"] // 2
        box(d, "TopMetal1", ox + mim[0] + 170, tvy - half, g["tm_end"], tvy + half)
        box(d, "Metal5", g["isl_x0"], min(tvy - 310, yt - 200), g["isl_x1"], max(tvy + 310, yt + 200))
        draw.stack(d, 3, 4, tvx, yt)
        m4_keep += [(g["vx"] - 190, g["vx"] + 190), (tvx - 190, tvx + 190)]
        ch1 = max(ch1, oy + m5[3] + 300, tvy + half)

    tracks = {n: ty[home[n]] for n in home if home[n] in ty}
    spans = {n: span[home[n]] for n in tracks}
    for p in sub.ports:
        if p not in tracks:
            raise GalopError(f"{sub.name}: port {p} is used by no device")
        draw.label(d, "Metal3", p, spans[p][0], tracks[p] - 100, spans[p][0] + 400, tracks[p] + 100)
    # the box ends half a Metal3 space beyond the outer tracks (the assembler adds CELL_GAP_TWOROW)
    y0 = min([ty[k] for k in ty if k[0] == "n"] + [nbox[1]]) - grids.M3_W // 2 - 110
    info = dict(tracks=tracks, box=(cell_x0, y0, cell_x1, ch1), supply=supply, nets=nets, spans=spans,
                m4_keep=sorted(m4_keep), rows={ch: max(r.values()) + 1 if r else 0 for ch, r in rows.items()},
                order=[v.name for v in nrow if v.kind != "gap"] + [v.name for v in prow if v.kind != "gap"],
                group_box={"nmos0": list(nbox), "pmos1": list(pbox)}, channel=chan,
                cap_window=(window[0] - cell_x0, window[1] - cell_x0) if window else None)
    return d, info
