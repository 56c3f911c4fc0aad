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

Options for planted faults: `resize={device: factor}` draws a device at a scaled width (LVS must fail),
`short=(net_a, net_b)` adds a Metal3 strap between two tracks (LVS must fail), `spacing_cut=True` draws
two Metal2 stubs 0.1 um apart, under M2.b (DRC must fail).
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


def build(sub: Sub, resize=None, short=None, spacing_cut=False, cellname=None, drop_ring=None, drop_cap=None,
          open_ring=None):
    """Lay out `sub`; return (laygo2 Design, info dict with track y per net and the cell box).
    Planted faults: drop_ring='nmos'|'pmos' leaves that group's guard ring out (its n-well stays);
    open_ring='nmos'|'pmos' cuts a 1 um gap into that ring's bottom side;
    drop_cap=NAME leaves one unit of cap NAME (its MIM PCell and plate connections) out of the layout."""
    lib = templates.library()
    d = Design(name=cellname or sub.name, libname="galop")
    resize = resize or {}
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
            w = int(round(v.w * resize.get(v.name, 1.0) / 10)) * 10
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
        if spacing_cut and kind == "nmos":
            # planted fault: a Metal2 stub 0.10 um beside the first gate stub (M2.b is 0.21 um)
            _, scx, scy = [s for s in stubs if s[0] == devs[0].nets[1]][0]
            box(d, "Metal2", scx + 200, scy, scx + 400, scy + 600)

    # ---- rings ---------------------------------------------------------------------------------------
    ring_top_in = row_top + RING_CLEAR
    ring_bot_in = -RING_CLEAR - 200
    supply = {"nmos": None, "pmos": None}
    for kind, (gx0, _, gx1, _) in group_box.items():
        bnet = next(v.nets[3] for v in mos if v.kind == kind)
        supply[kind] = bnet
        rx0, rx1 = gx0 - RING_CLEAR, gx1 + RING_CLEAR
        if kind == drop_ring:     # planted fault: no ring (same footprint, so nothing else moves)
            X0, Y0, X1, Y1 = rx0 - 360, ring_bot_in - 360, rx1 + 360, ring_top_in + 360
            if kind == "pmos":
                box(d, "NWell", X0 - NW_ENC, Y0 - NW_ENC, X1 + NW_ENC, Y1 + NW_ENC)
            group_box[kind] = [X0, Y0, X1, Y1]
            continue
        X0, Y0, X1, Y1 = draw.ring(d, rx0, ring_bot_in, rx1, ring_top_in, kind="p" if kind == "nmos" else "n",
                                   gap=1000 if kind == open_ring else 0)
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
    if drop_cap and drop_cap not in {c.name for c in caps}:
        raise GalopError(f"{sub.name}: drop_cap={drop_cap}: no such cap (have {', '.join(c.name for c in caps)})")
    d_real, dropped = d, False
    for c in units:
        # planted fault: the first unit of cap `drop_cap` is drawn into a scratch design (its slot stays
        # empty, nothing else moves), so that bank bit is open in the layout while the CDL still has it
        d = d_real
        if c.name == drop_cap and not dropped:
            d, dropped = Design(name="_dropped_cap", libname="galop"), True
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
        tvy = oy + (mim[1] + mim[3]) // 2
        tvx = (isl_x0 + isl_x1) // 2
        cbox(d, "TopVia1", tvx, tvy, R["tv1"], R["tv1"])
        half = R["tm1_w"] // 2
        tm_end = tvx + R["tv1"] // 2 + R["tv1_tm1_enc"]
        box(d, "TopMetal1", ox + mim[0] + 170, tvy - half, tm_end, tvy + half)
        iy0, iy1 = min(tvy - 310, ty[top_net] - 200), max(tvy + 310, ty[top_net] + 200)
        box(d, "Metal5", isl_x0, iy0, isl_x1, iy1)
        draw.stack(d, 3, 4, tvx, ty[top_net])
        # next plate: TM1.b 1.64 um from this strap to the next cap's TopMetal1. The PCell's TopMetal1 inset
        # grows with the plate (4 um units fell 0.05 um short with a 10 nm margin): keep a 0.2 um margin.
        cx = grids.snap(max(tm_end + R["tm1_space"] - (mim[0] - m5[0]) - 170 + 200, isl_x1 + R["mx_space"]))
        ch1 = max(ch1, oy + m5[3] + 300, tvy + half)
    d = d_real
    if cx > cell_x1:
        raise GalopError(f"{sub.name}: {len(units)} cap units do not fit over the channel")

    # ---- planted short -------------------------------------------------------------------------------
    if short:
        a, b = short
        sx = cell_x1 - 1500
        box(d, "Metal3", sx - 100, min(ty[a], ty[b]) - 100, sx + 100, max(ty[a], ty[b]) + 100)

    # ---- ports: label on each port's track at the left end ------------------------------------------
    for p in sub.ports:
        draw.label(d, "Metal3", p, cell_x0, ty[p] - 100, cell_x0 + 400, ty[p] + 100)
    info = dict(tracks=ty, box=(cell_x0, min(b[1] for b in group_box.values()) - NW_ENC, cell_x1, ch1),
                supply=supply, nets=nets, group_box=group_box)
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
        if width <= max_width or n == len([v for v in sub.devs if v.kind != "cmim"]):
            break
        n += 1
    d = Design(name=cellname or sub.name, libname="galop")
    y = 0
    tracks, ybot, ytop = {}, None, 0
    band_tracks = []
    for i, (bd, inf) in enumerate(built):
        x0, y0, x1, y1 = inf["box"]
        dx, dy = -x0, y - y0
        _copy_into(d, bd, dx, dy, f"b{i}_")
        band_tracks.append({net: ty + dy for net, ty in inf["tracks"].items()})
        for net, ty in band_tracks[-1].items():
            tracks.setdefault(net, ty)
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
                band_boxes=[inf["box"] for _, inf in built])
    return d, info
