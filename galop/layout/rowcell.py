"""Row-and-channel cell compiler: lays out a CDL subcircuit of kit MOS and MIM devices.

Floorplan (one orientation for every device, so a cell is a regular strip):
  - one device row: all NMOS (netlist order) inside a p+ substrate guard ring, then all PMOS inside an
    n-well with an n+ ring; every PCell is placed unrotated (gate fingers vertical);
  - above the row a routing channel: one horizontal Metal3 track per net over the whole cell width;
  - each source/drain strip gets Via1 at its channel end and a vertical Metal2 stub up to its net's
    track (Via2); each gate gets a GatPoly bar over its fingers, a contact pad left of the device and a
    Metal2 stub; the rings reach their supply track the same way;
  - MIM caps (cmim PCells) sit over the channel: the Metal5 plate drops to its net's track by a
    Via4/Via3 stack, the TopMetal1 plate reaches a Metal5 island through TopVia1 and drops the same way.
laygo2 holds the placement (Instances from the templates, Rects, Pins) and the track grid; what laygo2's
router cannot express (vias with asymmetric enclosures, rings, TopMetal1 straps) is drawn as Rects by
galop.layout.draw, and the design is exported through klayout.db (galop.layout.export).

The generators have no fault options: the CI's planted faults are patches applied to a copy of this code
(tests/faults/, galop/faults.py).
"""
import re
from dataclasses import dataclass, field

import numpy as np
from laygo2.object.database import Design

from .. import GalopError
from . import draw, grids, templates
from .draw import box, cbox, via
from .kit import R


@dataclass
class Dev:
    name: str
    kind: str            # nmos | pmos | cmim
    nets: list           # MOS: d g s b ; cap: t b
    w: int               # nm (MOS total width over ng)
    l: int
    ng: int = 1
    m: int = 1


@dataclass
class Sub:
    name: str
    ports: list
    devs: list = field(default_factory=list)


_NUM = r"([\d.]+)u"


def parse_cdl(text: str, name: str = None) -> Sub:
    """Read one .subckt of a CDL made by galop.netlist (M/C devices only, no hierarchy)."""
    subs, cur = {}, None
    for line in text.splitlines():
        t = line.split("*")[0].strip() if not line.lstrip().startswith("*") else ""
        if not t:
            continue
        low = t.lower()
        if low.startswith(".subckt"):
            f = t.split()
            cur = Sub(f[1], f[2:])
            subs[cur.name] = cur
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None and t[0] in "Mm":
            f = t.split()
            kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(f[5])
            if kind is None:
                raise GalopError(f"CDL of {cur.name}: device {f[0]} model {f[5]} not supported by the compiler")
            kv = dict(re.findall(r"(\w+)=([\w.]+)", t))
            cur.devs.append(Dev(f[0], kind, f[1:5], _nm(kv["w"]), _nm(kv["l"]), int(kv.get("ng", 1)),
                                int(kv.get("m", 1))))
        elif cur is not None and t[0] in "Cc":
            f = t.split()
            kv = dict(re.findall(r"(\w+)=([\w.]+)", t))
            cur.devs.append(Dev(f[0], "cmim", f[1:3], _nm(kv["w"]), _nm(kv["l"]), 1, int(kv.get("m", 1))))
        elif cur is not None and t[0] in "Xx":
            cur.hier = t.split()[0]
    if not subs:
        raise GalopError("CDL: no .subckt found; render it with galop.netlist(..., sim=False)")
    if name is None:
        name = list(subs)[-1]
    if name not in subs:
        raise GalopError(f"CDL: subckt {name} not found (have {', '.join(subs)})")
    if getattr(subs[name], "hier", None):
        raise GalopError(f"CDL of {name}: hierarchical instance {subs[name].hier}; the row compiler "
                         "takes flat cells (galop.layout.stack assembles hierarchy)")
    return subs[name]


def _nm(s: str) -> int:
    s = s.lower().rstrip("u")
    return int(round(float(s) * 1000))


# --- geometry constants of the compiler (nm) ---------------------------------------------------------
GATE_PAD_X = (-500, -200)     # poly/M1 gate pad left of the device origin (Cnt.e: >= 0.14 um to Activ)
DEV_GAP = 700                 # active edge to next device origin: gate M1 pad 0.18 um from the last strip pad
RING_CLEAR = 600              # device feature to ring inner edge (pSD/NWell clearances)
WELL_GAP = 1400               # p ring outer edge to n-well edge (NW to N+/P+ Activ spacings)
NW_ENC = 400                  # n-well enclosure of the n+ ring
CH_CLEAR = 600                # ring top to first track


# --- compact mode: connectivity-ordered row, tracks only over their own pins ----------------------------
ROW_GAP = 300                 # end-to-end gap of two tracks sharing a channel row (M3.b 0.21 um + margin)
MIN_TRACK = 1000              # shortest track drawn (M3.d area; room for a port label)
SUP_EXTRA = 1000              # extra width of a supply track in the lowest / top channel row


def _unit_geom(v: Dev):
    """(params, [(net, x offset of the pin from the unit's left x)], advance) of one unit of a MOS device,
    as build() places it: S/D strip centres, the gate pad, and the x step to the next device."""
    w = int(round(v.w / 10)) * 10
    par = dict(w=templates.um(w), l=templates.um(v.l), ng=v.ng)
    pins = templates.mos_pins(par, v.kind)
    sd = [pins[k] for k in sorted((k for k in pins if k.startswith("sd")), key=lambda s: int(s[2:]))]
    dnet, gnet, snet, _ = v.nets
    off = -GATE_PAD_X[0]
    px = [(snet if i % 2 == 0 else dnet, off + (int(p.xy[0][0]) + int(p.xy[1][0])) // 2) for i, p in enumerate(sd)]
    px.append((gnet, off + (GATE_PAD_X[0] + GATE_PAD_X[1]) // 2))
    ax1 = max(b[2] for b in templates.geometry(v.kind, par)["Activ.drawing"])
    return par, px, off + ax1 + DEV_GAP


GROUP_GAP = RING_CLEAR + 360 + WELL_GAP + NW_ENC + 360 + RING_CLEAR - DEV_GAP   # extra x of a cluster break
WIDTH_WEIGHT = 0.01           # cost of one nm of row width against weighted net spans
CHAIN_WEIGHT = 300.0          # nets the assembler chains from instance to instance (the line's signal path): op, on, a, late
#                               (10 -> 300 cut the extracted chain delay of the stage from 139 to 129 ps at tt/27 C, code 127)


def order_units(sub: Sub, quiet=(), restarts=8, joined=()):
    """Order the MOS units (m copies one by one) of `sub` in ONE row so that connected devices sit side
    by side: NMOS and PMOS may alternate, each run of one kind (a cluster) gets its own guard ring (and
    n-well), so an inverter's NMOS can sit right next to its PMOS. Minimises the summed weighted x span
    of the nets' pins plus a little of the row width (a cluster break costs GROUP_GAP). Weights: body
    nets 0 (full-width tracks anyway), else 1 / (device capacitance on the net, ~1 fF per um of MOS width, 1.5 fF/um^2 of MIM), so a starved virtual
    rail on a 100 um footer may run longer than `on`; times 0.1 for `quiet` nets (static distribution:
    bias, codes). Local search (move one unit anywhere) from the netlist order (NMOS first), from the
    wide units pushed to both ends, and from `restarts` seeded shuffles; deterministic. joined: port pairs (p, q) that the assembler connects
    outside the cell (op of one stage is a of the next): they count as one net, so the row puts them
    where one short column reaches both; being the path from stage to stage (the ring's timing), such
    nets weigh CHAIN_WEIGHT times more than the cell's other nets (the edge buffers, say). Returns the list of Dev units, left to right."""
    import math
    import random
    key = (repr(sub), tuple(sorted(quiet)), restarts, tuple(sorted(joined)))
    if key in _ORDER_CACHE:
        return list(_ORDER_CACHE[key])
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
        geo[v.name] = (par, [(find(n), dx) for n, dx in px], adv)
    units = [v for k in ("nmos", "pmos") for v in mos for _ in range(v.m) if v.kind == k]
    # a net's wire matters against the device capacitance already on it
    # (about fF: ~1 fF per um of MOS width on a terminal, ~1.5 fF/um^2 of MIM plate)
    wsum = {}
    for v in mos:
        for n in v.nets[:3]:
            wsum[find(n)] = wsum.get(find(n), 0) + v.w * v.m / 1000
    for c in sub.devs:
        if c.kind == "cmim":
            for n in c.nets:
                wsum[find(n)] = wsum.get(find(n), 0) + 1.5 * c.w * c.l * c.m / 1e6
    chain = {find(n) for pq in joined for n in pq}
    wt = {find(n): 0.0 if n in supplies else (0.1 if n in quiet else CHAIN_WEIGHT if find(n) in chain else 1.0)
          / max(wsum.get(find(n), 1.0), 1.0) for v in mos for n in v.nets}

    def cost(seq):
        lo, hi = {}, {}
        x, prev = 0, None
        for v in seq:
            if prev is not None and v.kind != prev:
                x += GROUP_GAP
            prev = v.kind
            _, px, adv = geo[v.name]
            for n, dx in px:
                xx = x + dx
                if xx < lo.get(n, 1 << 60):
                    lo[n] = xx
                if xx > hi.get(n, -1):
                    hi[n] = xx
            x += adv
        return sum(wt[n] * (hi[n] - lo[n]) for n in lo) + WIDTH_WEIGHT * x

    def improve(seq):
        best = cost(seq)
        better = True
        while better:
            better = False
            for i in range(len(seq)):
                for j in range(len(seq)):
                    if i == j:
                        continue
                    s = seq[:i] + seq[i + 1:]
                    s.insert(j, seq[i])
                    c = cost(s)
                    if c < best - 1e-6:
                        best, seq, better = c, s, True
        return best, seq

    # starts: the netlist order; the widest units (above the median row width) pushed out to both ends
    # with the small ones in the middle in netlist order; seeded shuffles
    med = sorted(geo[v.name][2] for v in units)[len(units) // 2]
    big = [v for v in units if geo[v.name][2] > 2 * med]
    small = [v for v in units if v not in big]
    ends = small
    for i, v in enumerate(sorted(big, key=lambda v: -geo[v.name][2])):
        ends = [v] + ends if i % 2 == 0 else ends + [v]
    rnd = random.Random(0)
    starts = [list(units), ends] + [rnd.sample(units, len(units)) for _ in range(restarts)]
    best = None
    for st in starts:
        c = improve(st)
        if best is None or c[0] < best[0] - 1e-6:
            best = c
    # simulated annealing from the best local optimum: moves of one unit, of a block of 2-5 units, and
    # swaps (a PMOS buffer can only join a PMOS run through states with extra cluster breaks, which
    # single improving moves never accept); seeded, so the row is the same on every run
    cur_c, cur = best
    temp = 0.05 * cur_c
    steps = 30000 if len(cur) >= 4 else 0
    for k in range(steps):
        n_ = len(cur)
        r = rnd.random()
        i = rnd.randrange(n_)
        if r < 0.4:
            L = rnd.randint(2, min(5, n_ - 1))
            i = rnd.randrange(n_ - L + 1)
            blk, rest = cur[i:i + L], cur[:i] + cur[i + L:]
            j = rnd.randrange(len(rest) + 1)
            s_ = rest[:j] + blk + rest[j:]
        elif r < 0.7:
            j = rnd.randrange(n_)
            s_ = list(cur)
            s_[i], s_[j] = s_[j], s_[i]
        else:
            s_ = cur[:i] + cur[i + 1:]
            s_.insert(rnd.randrange(n_), cur[i])
        c = cost(s_)
        if c < cur_c or rnd.random() < math.exp(-(c - cur_c) / max(temp, 1e-9)):
            cur_c, cur = c, s_
            if c < best[0] - 1e-6:
                best = (c, list(s_))
        temp *= (1e-4) ** (1 / steps)
    best = improve(best[1])
    _ORDER_CACHE[key] = list(best[1])
    return best[1]


_ORDER_CACHE = {}


def _critical_nets(sub: Sub, quiet=(), joined=(), supplies=()):
    """Nets on the stage-to-stage path: the ports the assembler chains (joined pairs) and every net one
    MOS channel away from them that is neither quiet nor a supply and carries under 20 um of device
    width (the cap-bank plates behind the switches; not the starved virtual rails)."""
    chain = {n for pq in joined for n in pq}
    width = {}
    for v in sub.devs:
        if v.kind in ("nmos", "pmos"):
            for n in v.nets[:3]:
                width[n] = width.get(n, 0) + v.w * v.m / 1000
    out = set(chain)
    for v in sub.devs:
        if v.kind in ("nmos", "pmos"):
            d_, _, s_, _ = v.nets
            for a_, b_ in ((d_, s_), (s_, d_)):
                if a_ in chain and b_ not in quiet and b_ not in supplies and width.get(b_, 0) < 20:
                    out.add(b_)
    return out


def _cap_geom(c: Dev, cx: int):
    """Positions of one MIM unit whose plate region starts at x = cx (the arithmetic of the legacy
    row): PCell origin, bottom-plate via x, TopMetal1 strap end, Metal5 island, and the next unit's cx."""
    par = dict(w=templates.um(c.w), l=templates.um(c.l))
    g = templates.geometry("cmim", par)
    m5 = g["Metal5.drawing"][0]
    mim = g["MIM.drawing"][0]
    ox = grids.snap(cx - m5[0])
    m5x1 = ox + m5[2]
    vx = ox + m5[0] + 300
    isl_x0 = m5x1 + R["mx_space"] + 90
    isl_x1 = isl_x0 + R["tv1"] + 2 * R["tv1_m5_enc"]
    tvx = (isl_x0 + isl_x1) // 2
    tm_end = tvx + R["tv1"] // 2 + R["tv1_tm1_enc"]
    # next plate: TM1.b 1.64 um from this strap to the next cap's TopMetal1. The PCell's TopMetal1 inset
    # grows with the plate (4 um units fell 0.05 um short with a 10 nm margin): keep a 0.2 um margin.
    nxt = grids.snap(max(tm_end + R["tm1_space"] - (mim[0] - m5[0]) - 170 + 200, isl_x1 + R["mx_space"]))
    return dict(par=par, m5=m5, mim=mim, ox=ox, vx=vx, isl_x0=isl_x0, isl_x1=isl_x1, tvx=tvx, tm_end=tm_end,
                next=nxt)


def _pack_rows(iv: dict, first: list):
    """Left-edge channel assignment: nets in `first` get rows 0, 1, ... of their own; the others share
    rows where their x intervals (with ROW_GAP) do not overlap. Returns {net: row}."""
    row, ends = {}, []
    for n in first:
        row[n] = len(ends)
        ends.append(1 << 60)
    for n in sorted((n for n in iv if n not in row), key=lambda n: (iv[n][0], iv[n][1], n)):
        for r, e in enumerate(ends):
            if e + ROW_GAP <= iv[n][0]:
                row[n] = r
                ends[r] = iv[n][1]
                break
        else:
            row[n] = len(ends)
            ends.append(iv[n][1])
    return row


def _pack_rows_low(iv: dict, groups: list, last: list, first=()):
    """Left-edge channel assignment by priority: the nets of groups[0] first (they get the lowest rows,
    nearest the devices: the shortest Metal2 stubs), then groups[1] ... fill the rows left free or add
    rows; the nets in `last` (full-width supplies) get rows of their own on top. Returns {net: row}."""
    row, ends = {}, []
    for n in first:
        row[n] = len(ends)
        ends.append(1 << 60)
    for g in groups:
        for n in sorted((n for n in g if n in iv and n not in row and n not in last),
                        key=lambda n: (iv[n][0], iv[n][1], n)):
            for r, e in enumerate(ends):
                if e + ROW_GAP <= iv[n][0]:
                    row[n] = r
                    ends[r] = iv[n][1]
                    break
            else:
                row[n] = len(ends)
                ends.append(iv[n][1])
    for n in sorted(n for n in iv if n not in row and n not in last):
        raise GalopError(f"_pack_rows_low: net {n} in no group")
    for n in last:
        if n in row:
            continue
        row[n] = len(ends)
        ends.append(1 << 60)
    return row


def build(sub: Sub, cellname=None, compact=False, tworow=False, **ckw):
    """Lay out `sub`; return (laygo2 Design, info dict with track y per net and the cell box)."""
    if tworow:      # the line's cells: NMOS row, channel, PMOS row (galop.layout.tworow)
        from . import tworow as _tworow
        return _tworow.build(sub, cellname=cellname, **ckw)
    if compact:
        return build_compact(sub, cellname=cellname, **ckw)
    if ckw:
        raise GalopError(f"{sub.name}: options {sorted(ckw)} need compact=True")
    lib = templates.library()
    d = Design(name=cellname or sub.name, libname="galop")
    mos = [x for x in sub.devs if x.kind in ("nmos", "pmos")]
    caps = [x for x in sub.devs if x.kind == "cmim"]
    nets = []
    for p in sub.ports:
        if p not in nets:
            nets.append(p)
    for x in sub.devs:
        for n in x.nets:
            if n not in nets:
                nets.append(n)
    # a cap's plate spans about six tracks: put each cap's top-plate net right after its plate net
    for c in caps:
        t, b = c.nets
        if t in nets and b in nets and t not in sub.ports:
            nets.remove(t)
            nets.insert(nets.index(b) + 1, t)
    stubs = []   # (net, x_center, y_bottom)

    # ---- device row --------------------------------------------------------------------------------
    x = 0
    group_box = {}
    row_top = 0
    for kind in ("nmos", "pmos"):
        devs = [v for v in mos for _ in range(v.m) if v.kind == kind]
        if not devs:
            continue
        if kind == "pmos" and "nmos" in group_box:
            x = group_box["nmos"][2] + RING_CLEAR + 360 + WELL_GAP + NW_ENC + 360 + RING_CLEAR
        x0 = x
        for v in devs:
            w = int(round(v.w / 10)) * 10
            par = dict(w=templates.um(w), l=templates.um(v.l), ng=v.ng)
            tp = lib[kind]
            ox = grids.snap(x - GATE_PAD_X[0])
            inst = tp.generate(name=f"{v.name}_{ox}", params=par, transform="R0")
            inst.xy = np.array([ox, 0])
            d.append(inst)
            pins = templates.mos_pins(par, kind)
            sd = [pins[k] for k in sorted((k for k in pins if k.startswith("sd")), key=lambda s: int(s[2:]))]
            fg = [pins[k] for k in sorted((k for k in pins if k.startswith("g")), key=lambda s: int(s[1:]))]
            dnet, gnet, snet, _b = v.nets
            for i, p in enumerate(sd):
                (px0, py0), (px1, py1) = p.xy.tolist()
                cx = ox + (px0 + px1) // 2
                vy = py1 - 145
                via(d, 1, cx, vy, horizontal_below=False, horizontal_above=False)
                box(d, "Metal1", cx - 105, vy - 295, cx + 105, vy + 145)   # M1.d: strip + pad >= 0.09 um^2
                stubs.append((snet if i % 2 == 0 else dnet, cx, vy - 145))
            # gate bar over the finger ends, contact pad on the left
            ft = max(p.xy[1][1] for p in fg)
            fx1 = max(p.xy[1][0] for p in fg)
            gcy = -(-(ft + 140) // 10) * 10           # contact centre on 10 nm, bar overlaps the fingers
            bar0, bar1 = gcy - 150, gcy + 150         # Cnt.d: 0.07 um poly around the 0.16 um contact
            box(d, "GatPoly", ox + GATE_PAD_X[0], bar0, ox + fx1, bar1)
            gcx = ox + (GATE_PAD_X[0] + GATE_PAD_X[1]) // 2
            cbox(d, "Cont", gcx, gcy, R["cnt"], R["cnt"])
            cbox(d, "Metal1", gcx, gcy, 300, 400)
            via(d, 1, gcx, gcy, horizontal_below=False, horizontal_above=False)
            stubs.append((gnet, gcx, gcy - 145))
            row_top = max(row_top, gcy + 200)
            ax1 = ox + max(b[2] for b in templates.geometry(kind, par)["Activ.drawing"])
            x = ax1 + DEV_GAP
        group_box[kind] = [x0, 0, x - DEV_GAP, None]

    # ---- rings ---------------------------------------------------------------------------------------
    ring_top_in = row_top + RING_CLEAR
    ring_bot_in = -RING_CLEAR - 200
    supply = {"nmos": None, "pmos": None}
    for kind, (gx0, _, gx1, _) in group_box.items():
        bnet = next(v.nets[3] for v in mos if v.kind == kind)
        supply[kind] = bnet
        rx0, rx1 = gx0 - RING_CLEAR, gx1 + RING_CLEAR
        X0, Y0, X1, Y1 = draw.ring(d, rx0, ring_bot_in, rx1, ring_top_in, kind="p" if kind == "nmos" else "n")
        if kind == "pmos":
            box(d, "NWell", X0 - NW_ENC, Y0 - NW_ENC, X1 + NW_ENC, Y1 + NW_ENC)
        group_box[kind] = [X0, Y0, X1, Y1]
        # ring to its supply track: stubs every ~10 um along the top edge
        n = max(2, (X1 - X0) // 10000)
        for i in range(n + 1):
            cx = grids.snap(X0 + 600 + i * (X1 - X0 - 1200) // n)
            if any(abs(cx - s[1]) < grids.M2_MIN_PITCH for s in stubs):
                continue
            via(d, 1, cx, ring_top_in + 180, horizontal_below=True, horizontal_above=False)
            stubs.append((bnet, cx, ring_top_in + 180 - 145))
    cell_x0 = min(b[0] for b in group_box.values()) - (NW_ENC if "pmos" in group_box and len(group_box) == 1 else 0)
    cell_x1 = max(b[2] for b in group_box.values()) + (NW_ENC if "pmos" in group_box else 0)
    top_ring = max(b[3] for b in group_box.values()) + (NW_ENC if "pmos" in group_box else 0)

    # ---- channel: one Metal3 track per net ------------------------------------------------------------
    ch0 = grids.snap(top_ring + CH_CLEAR)
    ty = {n: grids.track_y(i, ch0) for i, n in enumerate(nets)}
    for n in nets:
        box(d, "Metal3", cell_x0, ty[n] - grids.M3_W // 2, cell_x1, ty[n] + grids.M3_W // 2)
    for net, cx, yb in stubs:
        box(d, "Metal2", cx - 100, yb, cx + 100, ty[net] + 145)
        via(d, 2, cx, ty[net], horizontal_below=False, horizontal_above=True)
    ch1 = ty[nets[-1]] + 400

    # ---- MIM caps over the channel -------------------------------------------------------------------
    cx = cell_x0 + 1000
    units = [c for c in caps for _ in range(c.m)]
    m4_keep = []
    for c in units:
        par = dict(w=templates.um(c.w), l=templates.um(c.l))
        g = templates.geometry("cmim", par)
        m5 = g["Metal5.drawing"][0]
        mim = g["MIM.drawing"][0]
        top_net, bot_net = c.nets
        ylo = min(ty[top_net], ty[bot_net])
        oy = ylo - 300 - m5[1]           # plate bottom 0.3 um under the lower of its two tracks
        ox = grids.snap(cx - m5[0])
        inst = lib["cmim"].generate(name=f"{c.name}_{cx}", params=par, transform="R0")
        inst.xy = np.array([ox, oy])
        d.append(inst)
        m5x1 = ox + m5[2]
        # bottom plate: Via4/Via3 to its track inside the plate
        if not (oy + m5[1] + 300 <= ty[bot_net] <= oy + m5[3] - 300):
            raise GalopError(f"{sub.name}: cap {c.name} plate does not span the {bot_net} track; "
                             "order the nets so a cap's two tracks are within its plate")
        vx = ox + m5[0] + 300
        draw.stack(d, 3, 4, vx, ty[bot_net])
        # top plate: TopMetal1 strap to a Metal5 island right of the plate
        isl_x0 = m5x1 + R["mx_space"] + 90
        isl_x1 = isl_x0 + R["tv1"] + 2 * R["tv1_m5_enc"]
        tvy = 10 * round((oy + (mim[1] + mim[3]) // 2) / 10)   # as cbox centres the via (10 nm)
        tvx = (isl_x0 + isl_x1) // 2
        cbox(d, "TopVia1", tvx, tvy, R["tv1"], R["tv1"])
        half = R["tm1_w"] // 2
        tm_end = tvx + R["tv1"] // 2 + R["tv1_tm1_enc"]
        box(d, "TopMetal1", ox + mim[0] + 170, tvy - half, tm_end, tvy + half)
        iy0, iy1 = min(tvy - 310, ty[top_net] - 200), max(tvy + 310, ty[top_net] + 200)
        box(d, "Metal5", isl_x0, iy0, isl_x1, iy1)
        draw.stack(d, 3, 4, tvx, ty[top_net])
        m4_keep += [(vx - 190, vx + 190), (tvx - 190, tvx + 190)]
        # next plate: TM1.b 1.64 um from this strap to the next cap's TopMetal1. The PCell's TopMetal1 inset
        # grows with the plate (4 um units fell 0.05 um short with a 10 nm margin): keep a 0.2 um margin.
        cx = grids.snap(max(tm_end + R["tm1_space"] - (mim[0] - m5[0]) - 170 + 200, isl_x1 + R["mx_space"]))
        ch1 = max(ch1, oy + m5[3] + 300, tvy + half)
    if cx > cell_x1:
        raise GalopError(f"{sub.name}: {len(units)} cap units do not fit over the channel")

    # ---- ports: label on each port's track at the left end ------------------------------------------
    for p in sub.ports:
        draw.label(d, "Metal3", p, cell_x0, ty[p] - 100, cell_x0 + 400, ty[p] + 100)
    info = dict(tracks=ty, box=(cell_x0, min(b[1] for b in group_box.values()) - NW_ENC, cell_x1, ch1),
                supply=supply, nets=nets, group_box=group_box,
                spans={n: (cell_x0, cell_x1) for n in nets}, m4_keep=sorted(m4_keep))
    return d, info


def build_compact(sub: Sub, cellname=None, quiet=(), access=None, joined=()):
    """Compact row cell (the line's cells): devices in the order of order_units() (connected devices
    side by side; NMOS and PMOS clusters alternate, each cluster in its own guard ring, PMOS clusters in
    their own n-well), each MIM unit over the switch of its own net, and each net's Metal3 track only
    over the x range of its own pins; nets share a channel row where their tracks do not overlap
    (left-edge), supplies keep full-width rows (their rings tap them everywhere). Ports are labelled at
    the left end of their track; an assembler reaches a port where it asks: access={net: [x, ...]}
    (cell coordinates) extends that track to those x (clamped into the cell)."""
    lib = templates.library()
    d = Design(name=cellname or sub.name, libname="galop")
    access = access or {}
    mos = [x for x in sub.devs if x.kind in ("nmos", "pmos")]
    caps = [x for x in sub.devs if x.kind == "cmim"]
    nets = list(dict.fromkeys(list(sub.ports) + [n for x in sub.devs for n in x.nets]))
    stubs = []   # (net, x_center, y_bottom)
    seq = order_units(sub, quiet, joined=tuple(joined))

    # ---- device row: clusters of one kind, every device hung from one common top edge ----------------
    # (gate bars and strip vias all at the top: a small device's stubs are as short as a big one's, not
    # the height difference longer; long parallel Metal2 stubs were most of a signal net's capacitance)
    placed = []
    for v in seq:
        w = int(round(v.w / 10)) * 10
        par = dict(w=templates.um(w), l=templates.um(v.l), ng=v.ng)
        pins = templates.mos_pins(par, v.kind)
        ft = max(pins[k].xy[1][1] for k in pins if k.startswith("g"))
        gcy = -(-(ft + 140) // 10) * 10           # contact centre on 10 nm, bar overlaps the fingers
        placed.append((v, par, pins, gcy))
    row_top = max(g + 200 for *_, g in placed)
    x = 0
    clusters = []          # [kind, x0, x1(active end), box]
    dys = []
    for v, par, pins, gcy0 in placed:
        kind = v.kind
        dy = row_top - (gcy0 + 200)
        dys.append(dy)
        if clusters and clusters[-1][0] != kind:
            x = clusters[-1][2] + GROUP_GAP + DEV_GAP
        if not clusters or clusters[-1][0] != kind:
            clusters.append([kind, x, None, None])
        ox = grids.snap(x - GATE_PAD_X[0])
        inst = lib[kind].generate(name=f"{v.name}_{ox}", params=par, transform="R0")
        inst.xy = np.array([ox, dy])
        d.append(inst)
        sd = [pins[k] for k in sorted((k for k in pins if k.startswith("sd")), key=lambda s: int(s[2:]))]
        fg = [pins[k] for k in sorted((k for k in pins if k.startswith("g")), key=lambda s: int(s[1:]))]
        dnet, gnet, snet, _b = v.nets
        for i, p in enumerate(sd):
            (px0, py0), (px1, py1) = p.xy.tolist()
            cx = ox + (px0 + px1) // 2
            vy = dy + py1 - 145
            via(d, 1, cx, vy, horizontal_below=False, horizontal_above=False)
            box(d, "Metal1", cx - 105, vy - 295, cx + 105, vy + 145)   # M1.d: strip + pad >= 0.09 um^2
            stubs.append((snet if i % 2 == 0 else dnet, cx, vy - 145))
        fx1 = max(p.xy[1][0] for p in fg)
        gcy = dy + gcy0
        box(d, "GatPoly", ox + GATE_PAD_X[0], gcy - 150, ox + fx1, gcy + 150)
        gcx = ox + (GATE_PAD_X[0] + GATE_PAD_X[1]) // 2
        cbox(d, "Cont", gcx, gcy, R["cnt"], R["cnt"])
        cbox(d, "Metal1", gcx, gcy, 300, 400)
        via(d, 1, gcx, gcy, horizontal_below=False, horizontal_above=False)
        stubs.append((gnet, gcx, gcy - 145))
        x = ox + max(b[2] for b in templates.geometry(kind, par)["Activ.drawing"]) + DEV_GAP
        clusters[-1][2] = x - DEV_GAP

    # ---- rings, one per cluster ------------------------------------------------------------------------
    ring_top_in = row_top + RING_CLEAR
    ring_bot_in = min(dys) - RING_CLEAR - 200
    supply = {}
    for cl in clusters:
        kind, gx0, gx1, _ = cl
        bnet = next(v.nets[3] for v in mos if v.kind == kind)
        supply.setdefault(kind, bnet)
        rx0, rx1 = gx0 - RING_CLEAR, gx1 + RING_CLEAR
        X0, Y0, X1, Y1 = draw.ring(d, rx0, ring_bot_in, rx1, ring_top_in, kind="p" if kind == "nmos" else "n")
        if kind == "pmos":
            box(d, "NWell", X0 - NW_ENC, Y0 - NW_ENC, X1 + NW_ENC, Y1 + NW_ENC)
        cl[3] = [X0, Y0, X1, Y1]
        n = max(2, (X1 - X0) // 10000)
        for i in range(n + 1):
            cx = grids.snap(X0 + 600 + i * (X1 - X0 - 1200) // n)
            if any(abs(cx - s[1]) < grids.M2_MIN_PITCH for s in stubs):
                continue
            via(d, 1, cx, ring_top_in + 180, horizontal_below=True, horizontal_above=False)
            stubs.append((bnet, cx, ring_top_in + 180 - 145))
    enc = lambda cl: NW_ENC if cl[0] == "pmos" else 0   # noqa: E731
    cell_x0 = clusters[0][3][0] - enc(clusters[0])
    cell_x1 = clusters[-1][3][2] + enc(clusters[-1])
    top_ring = max(cl[3][3] + enc(cl) for cl in clusters)
    bot = min(cl[3][1] - enc(cl) for cl in clusters)

    # ---- MIM cap x positions: each unit's TopVia1 island over its net's pins, packed left to right -----
    units = [c for c in caps for _ in range(c.m)]
    want = []
    for c in units:
        xs = [s[1] for s in stubs if s[0] == c.nets[0]] or [(cell_x0 + cell_x1) // 2]
        g0 = _cap_geom(c, 0)
        want.append((sum(xs) / len(xs) - g0["tvx"], g0["next"]))
    idx = sorted(range(len(units)), key=lambda i: (want[i][0], i))
    units, want = [units[i] for i in idx], [want[i] for i in idx]
    pos = []
    for i, (wx, _) in enumerate(want):
        p = max(wx, cell_x0 + 1000, pos[-1] + want[i - 1][1] if pos else -(1 << 60))
        pos.append(int(10 * -(-p // 10)))
    for i in reversed(range(len(pos))):
        lim = cell_x1 - want[i][1] if i == len(pos) - 1 else pos[i + 1] - want[i][1]
        pos[i] = min(pos[i], int(10 * (lim // 10)))
    if pos and pos[0] < cell_x0 + 1000:
        raise GalopError(f"{sub.name}: {len(units)} cap units do not fit over the channel")
    cgeo = [_cap_geom(c, cx) for c, cx in zip(units, pos)]

    # ---- channel: tracks over their own pins, rows shared (left-edge) ---------------------------------
    ch0 = grids.snap(top_ring + CH_CLEAR)
    pts = {n: [] for n in nets}
    for net, cx, _ in stubs:
        pts[net].append(cx)
    for c, g in zip(units, cgeo):
        pts[c.nets[1]].append(g["vx"])
        pts[c.nets[0]].append(g["tvx"])
    for n, xs in access.items():
        if n not in pts:
            raise GalopError(f"{sub.name}: access asked for {n}, which is no net of the cell")
        pts[n] += [min(max(int(v), cell_x0 + 400), cell_x1 - 400) for v in xs]
    sup = list(dict.fromkeys(supply.values()))
    full = list(sup)
    span = {}
    for n in nets:
        if n in full:
            span[n] = (cell_x0, cell_x1)
        elif pts[n]:
            a_, b_ = min(pts[n]) - 145, max(pts[n]) + 145
            if b_ - a_ < MIN_TRACK:
                b_ = min(a_ + MIN_TRACK, cell_x1)
                a_ = b_ - MIN_TRACK
            span[n] = (a_, b_)
    # rows: the timing nets (the chain's nets and the nets one switch away from them, small device
    # width on the net) lowest, nearest the devices; then the other signals; quiet nets; supplies on top
    crit = _critical_nets(sub, quiet, joined, set(sup))
    others = [n for n in span if n not in crit and n not in quiet and n not in full]
    row = _pack_rows_low(span, [[n for n in span if n in crit], others,
                                [n for n in span if n in quiet and n not in full]], full,
                         first=[n for n in full if any(c.nets[1] == n for c in caps)])
    ty = {n: grids.track_y(row[n], ch0, grids.M3_H_COMPACT) for n in span}
    for n in ty:
        box(d, "Metal3", span[n][0], ty[n] - grids.M3_W // 2, span[n][1], ty[n] + grids.M3_W // 2)
    # a supply track in the lowest row is widened down (over the rings: Metal1 below), one in the top
    # row up, by SUP_EXTRA: the 0.2 um supply tracks added up to ~20 ohm along a stage (Magic, flat)
    top_row = max(row.values())
    ch1 = max(ty.values()) + 400
    for n in sup:
        if n in row and row[n] == 0:
            box(d, "Metal3", span[n][0], ty[n] - grids.M3_W // 2 - SUP_EXTRA, span[n][1], ty[n])
        elif n in row and row[n] == top_row:
            box(d, "Metal3", span[n][0], ty[n], span[n][1], ty[n] + grids.M3_W // 2 + SUP_EXTRA)
            ch1 = max(ch1, ty[n] + grids.M3_W // 2 + SUP_EXTRA + 300)
    for net, cx, yb in stubs:
        box(d, "Metal2", cx - 100, yb, cx + 100, ty[net] + 145)
        via(d, 2, cx, ty[net], horizontal_below=False, horizontal_above=True)

    # ---- MIM caps over the channel ---------------------------------------------------------------------
    m4_keep = []
    for c, g in zip(units, cgeo):
        m5, mim, ox = g["m5"], g["mim"], g["ox"]
        top_net, bot_net = c.nets
        oy = min(ty[top_net], ty[bot_net]) - 300 - m5[1]
        inst = lib["cmim"].generate(name=f"{c.name}_{ox}", params=g["par"], transform="R0")
        inst.xy = np.array([ox, oy])
        d.append(inst)
        if not (oy + m5[1] + 300 <= ty[bot_net] <= oy + m5[3] - 300):
            raise GalopError(f"{sub.name}: cap {c.name} plate does not span the {bot_net} track")
        draw.stack(d, 3, 4, g["vx"], ty[bot_net])
        tvy = 10 * round((oy + (mim[1] + mim[3]) // 2) / 10)   # as cbox centres the via (10 nm)
        tvx = g["tvx"]
        cbox(d, "TopVia1", tvx, tvy, R["tv1"], R["tv1"])
        half = R["tm1_w"] // 2
        box(d, "TopMetal1", ox + mim[0] + 170, tvy - half, g["tm_end"], tvy + half)
        iy0, iy1 = min(tvy - 310, ty[top_net] - 200), max(tvy + 310, ty[top_net] + 200)
        box(d, "Metal5", g["isl_x0"], iy0, g["isl_x1"], iy1)
        draw.stack(d, 3, 4, tvx, ty[top_net])
        m4_keep += [(g["vx"] - 190, g["vx"] + 190), (tvx - 190, tvx + 190)]
        ch1 = max(ch1, oy + m5[3] + 300, tvy + half)

    for p in sub.ports:
        if p not in ty:
            raise GalopError(f"{sub.name}: port {p} is used by no device")
        draw.label(d, "Metal3", p, span[p][0], ty[p] - 100, span[p][0] + 400, ty[p] + 100)
    info = dict(tracks=ty, box=(cell_x0, bot, cell_x1, ch1), supply=supply, nets=nets, spans=span,
                m4_keep=sorted(m4_keep), rows=max(row.values()) + 1, order=[v.name for v in seq],
                group_box={f"{cl[0]}{i}": cl[3] for i, cl in enumerate(clusters)})
    return d, info


# --- folding: a long row cut into bands ------------------------------------------------------------
BAND_GAP = 2000     # top of one band's channel/caps to the next band's ring/well
FOLD_COL_GAP = 1000  # last band edge to the first inter-band Metal4 column


def _unit_width(v: Dev) -> int:
    """Estimated row width of one unit (m=1) of a MOS device, as build() places it."""
    par = dict(w=templates.um(v.w), l=templates.um(v.l), ng=v.ng)
    act = templates.geometry(v.kind, par)["Activ.drawing"]
    return -GATE_PAD_X[0] + max(b[2] for b in act) + DEV_GAP + 10


def _bands(sub: Sub, n: int) -> list:
    """Cut the devices of `sub` into n bands of about equal row width. Order: NMOS, then the PMOS that
    share a net with a cap (so band 0 holds every track its caps span), then the other PMOS in netlist
    order; a device with m>1 may be split between two bands (the copies are parallel units anyway).
    The caps go to band 0."""
    caps = [x for x in sub.devs if x.kind == "cmim"]
    capnets = {n_ for c in caps for n_ in c.nets} - {"vdd", "vss"} if caps else set()
    mos = [x for x in sub.devs if x.kind != "cmim"]
    key = lambda v: (v.kind != "nmos", not (set(v.nets[:3]) & capnets))   # noqa: E731
    units = [v for v in sorted(mos, key=key) for _ in range(v.m)]
    total = sum(_unit_width(v) for v in units)
    bands, cur, acc, target = [], [], 0, total / n
    for v in units:
        w = _unit_width(v)
        if cur and acc + w / 2 > target * (len(bands) + 1) and len(bands) < n - 1:
            bands.append(cur)
            cur = []
        cur.append(v)
        acc += w
    bands.append(cur)
    out = []
    for i, b in enumerate(bands):
        devs = []
        for v in b:      # merge consecutive copies back into one Dev with m
            if devs and devs[-1].name == v.name:
                devs[-1].m += 1
            else:
                devs.append(Dev(v.name, v.kind, list(v.nets), v.w, v.l, v.ng, 1))
        if i == 0:
            devs += caps
        used = {n_ for d_ in devs for n_ in d_.nets}
        out.append(Sub(f"{sub.name}_band{i}", [p for p in sub.ports if p in used], devs))
    return out


def _copy_into(d, src, dx, dy, prefix):
    """Copy every element of laygo2 Design `src` into `d`, shifted by (dx, dy); pins become plain metal
    (the band's labels are not ports of the folded cell)."""
    from laygo2.object.physical import Instance, Pin, Rect, Text
    off = np.array([dx, dy])
    for name, e in src.items():
        if isinstance(e, Instance):
            d.append(Instance(xy=np.asarray(e.xy) + off, libname=e.libname, cellname=e.cellname,
                              name=f"{prefix}{name}", transform=e.transform, params=e.params))
        elif isinstance(e, Pin):
            d.append(Rect(xy=np.asarray(e.xy) + off, layer=[e.layer[0], "drawing"]))
        elif isinstance(e, Rect):
            d.append(Rect(xy=np.asarray(e.xy) + off, layer=list(e.layer)))
        elif isinstance(e, Text):
            d.append(Text(xy=np.asarray(e.xy) + off, layer=list(e.layer), text=e.text))


def build_folded(sub: Sub, max_width: int, cellname=None, **kw):
    """Lay out `sub` as a stack of bands no wider than `max_width` (nm), each band a row cell of build()
    with its own rings and channel; nets used by two or more bands join through vertical Metal4 columns
    right of the bands (one Via3 per band track; tracks extended in Metal3 to their column). The
    fewest bands that fit are used. Ports are labelled on their lowest band's track, at the left edge.
    Returns (Design, info) like build(); info['m4_x'] is the x span of the internal Metal4 columns (an
    assembler must keep its own Metal4 out of it)."""
    est = sum(_unit_width(v) * v.m for v in sub.devs if v.kind != "cmim")
    n = max(1, int(est // max_width))
    while True:
        if n > 64:
            raise GalopError(f"{sub.name}: cannot fold into bands of {max_width / 1000:.1f} um; "
                             "a single device is wider, widen the target")
        bands = _bands(sub, n)
        built = [build(b, **kw) for b in bands]
        seen = {}
        for i, (_, inf) in enumerate(built):
            for net in inf["tracks"]:
                seen.setdefault(net, []).append(i)
        multi = [net for net in seen if len(seen[net]) > 1]
        wmax = max(inf["box"][2] - inf["box"][0] for _, inf in built)
        width = wmax + FOLD_COL_GAP + len(multi) * int(np.asarray(grids.M4_V[1]).ravel()[0]) + 300
        if width <= max_width or n >= sum(v.m for v in sub.devs if v.kind != "cmim"):
            break
        n += 1
    d = Design(name=cellname or sub.name, libname="galop")
    y = 0
    tracks, ybot, ytop = {}, None, 0
    band_tracks = []
    spans, m4_keep = {}, []
    for i, (bd, inf) in enumerate(built):
        x0, y0, x1, y1 = inf["box"]
        dx, dy = -x0, y - y0
        _copy_into(d, bd, dx, dy, f"b{i}_")
        band_tracks.append({net: ty + dy for net, ty in inf["tracks"].items()})
        for net, ty in band_tracks[-1].items():
            tracks.setdefault(net, ty)
            spans.setdefault(net, (0, x1 - x0))
        m4_keep += [(a + dx, b + dx) for a, b in inf.get("m4_keep", [])]
        ybot = dy + y0 if ybot is None else ybot
        ytop = dy + y1
        y = grids.snap(ytop + BAND_GAP)
    col0 = grids.snap(wmax + FOLD_COL_GAP)
    col = {net: col0 + int(np.asarray(grids.M4_V[i]).ravel()[0]) for i, net in enumerate(multi)}
    for net in multi:
        cx = col[net]
        ys = [bt[net] for bt in band_tracks if net in bt]
        for (_, inf), bt in zip(built, band_tracks):
            if net in bt:
                bx1 = inf["box"][2] - inf["box"][0]
                box(d, "Metal3", bx1 - 200, bt[net] - grids.M3_W // 2, cx + 300, bt[net] + grids.M3_W // 2)
                via(d, 3, cx, bt[net], horizontal_below=True, horizontal_above=False)
        box(d, "Metal4", cx - 100, min(ys) - 145, cx + 100, max(ys) + 145)
    for p in sub.ports:
        if p not in tracks:
            raise GalopError(f"{sub.name}: port {p} is used by no device")
        draw.label(d, "Metal3", p, 0, tracks[p] - 100, 400, tracks[p] + 100)
    x1 = max([wmax] + [c + 300 for c in col.values()])
    info = dict(tracks=tracks, box=(0, ybot, x1, ytop), bands=len(built), nets=list(tracks),
                m4_x=(col0 - 300, x1) if col else None,
                band_boxes=[inf["box"] for _, inf in built], spans=spans, m4_keep=sorted(m4_keep))
    return d, info
