"""Column assembler: places row cells (galop.layout.rowcell) of a hierarchical CDL in one vertical stack
and wires the top-level nets with vertical Metal4 columns.

Every subcell is drawn by the row compiler with its ports on full-width Metal3 tracks. In the top cell:
  - instances are stacked bottom-up in the given order, left edges aligned, one orientation (R0);
  - every net with two or more pins gets its own vertical Metal4 column (grid galop.layout.grids.M4_V)
    right of the cap region, with Via3 onto each pin's track; a track that ends left of its column is
    extended in Metal3 in the top cell (nothing else lies right of a narrower cell);
  - global nets (supplies, bias, code) thus run as uniform straight columns along the whole line, with
    one via per cell at the same place in every stage (symmetric distribution);
  - ports of the top cell are a Metal3 box + label over a pin's track (single-pin nets) or over the
    column's extension, or where a cell asks for it (info["port_box"]: {port: box on its Metal3}, e.g.
    the driver's supply straps, so the supply enters at the stage that draws the current).
laygo2 Instances of libname 'galop' stand for the own subcells; the exporter resolves them.
"""
import re

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Text

from .. import GalopError
from . import draw, export, grids, rowcell
from .draw import box, via
from .kit import R as _RULES

R_VIA = _RULES["via"]

COL_X0 = 40000      # first Metal4 column: right of the MIM caps (which use Metal4 pads) of every cell
CELL_GAP = 2000
CELL_GAP_TWOROW = 500         # two-row cells end in Metal3 channels (no well or ring at their edges)


def parse_instances(text: str, top: str):
    """[(inst, [nets], subckt)] of the top subckt, and its port list."""
    body, ports, inside = [], None, False
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for l in lines:
        f = l.split()
        if not f:
            continue
        if f[0].lower() == ".subckt" and f[1] == top:
            ports, inside = f[2:], True
        elif f[0].lower() == ".ends":
            inside = False
        elif inside and f[0][0] in "Xx":
            body.append((f[0], f[1:-1], f[-1]))
        elif inside and f[0][0] in "MmCc":
            raise GalopError(f"CDL of {top}: top-level device {f[0]}; the assembler takes subcells only")
    if ports is None:
        raise GalopError(f"CDL: subckt {top} not found")
    return body, ports


def build(text: str, top: str, order=None, fold_to=None, compact=False, name_nets=False, tworow=False, cell_opts=None,
          col_x0=None, top_straps=False):
    """compact=True: build_compact (the line). fold_to: name of a subcell whose width sets the line's; any wider subcell is folded into bands
    of that width (rowcell.build_folded). cell_opts: {subcell: rowcell.build keyword options}, e.g. the driver's
    logic cell drawn compact (cells/driver/layout.py logic_compact); design options only, no fault options;
    `builder`: another generator of the same interface, (Sub, **options) -> (Design, info with box and
    tracks, each port track reaching the cell's right edge), e.g. the driver's final stage (out_cell).
    col_x0: x of the first Metal4 column (default COL_X0), right of a wider own cell.
    top_straps (compact only): a TopMetal2 strap over every supply strap (build_compact)."""
    if compact:
        return build_compact(text, top, order=order, fold_to=fold_to, name_nets=name_nets, tworow=tworow,
                             top_straps=top_straps)
    insts, ports = parse_instances(text, top)
    if order:
        insts = sorted(insts, key=order)
    subs, infos, designs = {}, {}, {}
    cell_opts = cell_opts or {}
    names = list(dict.fromkeys(s for _, _, s in insts))
    if fold_to:
        names.sort(key=lambda s: s != fold_to)     # build the reference cell first
    ref_w = None
    for s in names:
        subs[s] = rowcell.parse_cdl(text, s)
        opts = dict(cell_opts.get(s, {}))
        builder = opts.pop("builder", rowcell.build)      # a cell drawn by its own generator (the driver's final stage)
        designs[s], infos[s] = builder(subs[s], **opts)
        w = infos[s]["box"][2] - infos[s]["box"][0]
        if s == fold_to:
            ref_w = w
        elif ref_w and w > ref_w:
            # fold to the stage width; if the folded cell's own Metal4 columns would then sit under the
            # line's columns (many line nets), widen the target just enough to clear them
            n_cols = len({n for _, nets, _ in insts for n in nets
                          if sum(n in nn for _, nn, _ in insts) > 1})
            clear = COL_X0 + n_cols * int(np.asarray(grids.M4_V[1]).ravel()[0]) + 600
            target = ref_w
            for _ in range(20):
                designs[s], infos[s] = rowcell.build_folded(subs[s], target)
                m4 = infos[s].get("m4_x")
                if not m4 or m4[0] - infos[s]["box"][0] >= clear:
                    break
                target += clear - (m4[0] - infos[s]["box"][0]) + 1000
    d = Design(name=top, libname="galop")
    y = 0
    pins = {}          # net -> [(x_end_of_track, y)]
    port_box = {}      # net -> label box asked for by a cell (info["port_box"])
    xmax = 0
    for name, nets, s in insts:
        x0, y0, x1, y1 = infos[s]["box"]
        sub = subs[s]
        if len(nets) != len(sub.ports):
            raise GalopError(f"CDL of {top}: {name} has {len(nets)} nets, {s} has {len(sub.ports)} ports")
        ox, oy = -x0, y - y0
        inst = Instance(xy=np.array([ox, oy]), libname="galop", cellname=s, name=name, transform="R0")
        d.append(inst)
        for p, n in zip(sub.ports, nets):
            pins.setdefault(n, []).append((ox + x1, oy + infos[s]["tracks"][p], ox + x0))
            pb = infos[s].get("port_box", {}).get(p)     # a cell may name where a top port belongs (a strap)
            if pb is not None:
                port_box.setdefault(n, (pb[0] + ox, pb[1] + oy, pb[2] + ox, pb[3] + oy))
        xmax = max(xmax, ox + x1)
        y = grids.snap(oy + y1 + CELL_GAP)
    # columns for multi-pin nets, in port order then first use
    multi = [n for n in pins if len(pins[n]) > 1]
    col = {n: (col_x0 or COL_X0) + int(np.asarray(grids.M4_V[i]).ravel()[0]) for i, n in enumerate(multi)}
    for s, inf in infos.items():    # a folded cell's own Metal4 columns must lie right of the line's
        if inf.get("m4_x") and col and inf["m4_x"][0] - inf["box"][0] < max(col.values()) + 600:
            raise GalopError(f"{top}: the Metal4 columns of folded {s} overlap the line's columns; "
                             "widen the fold target or move COL_X0")
    for n in multi:
        cx = col[n]
        ys = [py for _, py, _ in pins[n]]
        for xend, py, _ in pins[n]:
            if xend < cx + 300:
                box(d, "Metal3", xend - 200, py - grids.M3_W // 2, cx + 300, py + grids.M3_W // 2)
            via(d, 3, cx, py, horizontal_below=True, horizontal_above=False)
        box(d, "Metal4", cx - 100, min(ys) - 145, cx + 100, max(ys) + 145)
    for p in ports:
        if p not in pins:
            raise GalopError(f"CDL of {top}: port {p} is not used by any instance")
        if p in port_box:
            draw.label(d, "Metal3", p, *port_box[p])
            continue
        xend, py, xstart = pins[p][0]
        draw.label(d, "Metal3", p, xstart + 100, py - 100, xstart + 500, py + 100)
    return d, designs, dict(columns=col, height=y, width=xmax, infos=infos)


def to_gds(text, top, path, **kw):
    """Draw and write the GDS; kw as build() (compact=True for the line)."""
    d, designs, info = build(text, top, **kw)
    kdb_ly = None
    cells = {}
    for s, sd in designs.items():
        kdb_ly, c = export.to_layout(sd, kdb_ly)
        cells[s] = c
    ly, topc = export.to_layout(d, kdb_ly, subcells=cells)
    export.write_gds(ly, topc, path)
    return info


# --- compact assembly (the line): columns where the pins are, tracks only as long as needed -----------
COL_PITCH = 840
SUP_STRAP_W = 4000            # supply strap width (Metal4); SUP_STRAPS straps per supply net
SUP_STRAP_WS = (SUP_STRAP_W, 3000, 2400, 2000)   # narrower straps where the full one finds no room
SUP_STRAPS = 2
#: top_straps=True (the line): a TopMetal2 strap over each Metal4 supply strap, joined to it at every cell's supply
#: track by Via4 + Metal5 + TopVia1 + TopMetal1 + TopVia2. The Metal4 straps (3 um, the MIM via stacks leave no
#: wider lane) fed from the line's bottom made the extracted stage delay grow linearly up the line (tt/27 C, code 63:
#: stage 1 137.1 ps, stage 30 144.5 ps; shorting every supply resistor: flat, 133.2 ps); with the TopMetal2 straps
#: the slope is gone (docs/layout.md, attempt 13)
TOP_STRAP_W = 8000            # TopMetal2 strap width where TM2.bR's 5 um spacing allows it, else <= 4.9 um
TIMING_SEP = 2                # a timing column keeps TIMING_SEP pitches to its neighbours (Magic: Metal4
#                               sidewall 49.5 aF/um / spacing: 33 aF/um at 2 pitches, 77 at 1)
SEP_TRADE = 200000            # nm x instances of track extension worth a timing column at the plain pitch
#                               (Magic: a neighbour at 1 instead of 3 pitches adds ~2 fF per 35 um of overlap;
#                               an extension on all 34 stages is shared by the whole family of chain nets)
TIMING_ROOM = TIMING_SEP * COL_PITCH   # x kept free of supply straps on both sides of a chained port's pins
COL_KEEP = 100 + 210          # column half width + M4.b: distance a column keeps from a Metal4 keepout


#: a net on this many instances or more is a distribution net (supplies, bias, codes). The line's chain nets
#: reach at most three: op<k> -> a<k+1> and late<k-2> (session 5: the late input reads op<k+2>).
DIST_MIN = 4


def quiet_ports(text: str, top: str, sub: str) -> list:
    """Ports of subcell `sub` that are bound, in `top`, to nets shared by DIST_MIN or more instances
    (distribution nets: supplies, bias, codes) on most of its instances. The row compiler lets their tracks run longer."""
    insts, _ = parse_instances(text, top)
    use = {}
    for _, nets, _ in insts:
        for n in set(nets):
            use[n] = use.get(n, 0) + 1
    ports = rowcell.parse_cdl(text, sub).ports
    mine = [nets for _, nets, s in insts if s == sub]
    # quiet where it is so on most instances (a dummy stage's inputs tied to vss do not make them quiet)
    return sorted(p for k, p in enumerate(ports) if 2 * sum(use[nets[k]] >= DIST_MIN for nets in mine) > len(mine))


def joined_ports(text: str, top: str, sub: str) -> list:
    """Port pairs (p, q) of subcell `sub` joined in `top` by a net that is not a distribution net
    (fewer than DIST_MIN instances) and reaches p on one instance of `sub` and q on another (the chain
    op<k> -> a<k+1> and late of stage k-2). The row compiler then places p's and q's devices
    together, so one short column serves both."""
    insts, _ = parse_instances(text, top)
    ports = rowcell.parse_cdl(text, sub).ports
    where = {}
    for name, nets, s in insts:
        for n in set(nets):
            where.setdefault(n, set()).add(name)
    out = set()
    for n, names in where.items():
        if len(names) >= DIST_MIN:
            continue
        hits = [(name, p) for name, nets, s in insts if s == sub for p, m in zip(ports, nets) if m == n]
        for i, (x, p) in enumerate(hits):
            for y, q in hits[i + 1:]:
                if x != y and p != q:
                    out.add(tuple(sorted((p, q))))
    return sorted(out)


def build_compact(text: str, top: str, order=None, fold_to=None, name_nets=False, tworow=False, top_straps=False):
    """Stack the instances like build(), but every own cell is a compact row cell (rowcell.build_compact:
    tracks only over their pins) and every multi-pin net's vertical Metal4 column is put where its pins
    are: nets are taken shortest first (by the number of cells the column passes), each at the 0.84 um
    grid x that needs the least Metal3 to reach its pins' tracks (quiet distribution nets count 0.1),
    clear of the cells' Metal4 (MIM via stacks, a folded cell's own columns) and of every column already
    placed that overlaps it in height. A chain net op<k> -> a<k+1> thus gets a column over both tracks,
    a few um long, instead of both tracks running to a column at the cell edge. Each cell is then
    redrawn with its port tracks extended to their columns (rowcell access=). A subcell wider than
    `fold_to` is folded (rowcell.build_folded, legacy full tracks) and reached anywhere on its tracks.
    name_nets=True (extraction only, galop.pex): every internal net of `top` also gets a text label (no
    pin) with its CDL name on one of its Metal3 tracks, so a flat extraction names op5, on5, ... as the
    schematic does. tworow=True: every own cell that is not folded is drawn in the two-row floorplan
    (galop.layout.tworow: NMOS row, channel, PMOS row, devices in columns)."""
    insts, ports = parse_instances(text, top)
    if order:
        insts = sorted(insts, key=order)
    names = list(dict.fromkeys(s for _, _, s in insts))
    if fold_to:
        names.sort(key=lambda s: s != fold_to)
    subs, infos, designs, quiet, folded, joined, extra = {}, {}, {}, {}, set(), {}, {}
    ref_w = None
    for s in names:
        subs[s] = rowcell.parse_cdl(text, s)
        quiet[s] = quiet_ports(text, top, s)
        est = sum(rowcell._unit_width(v) * v.m for v in subs[s].devs if v.kind != "cmim")
        if tworow:      # two rows: the wider of the NMOS and the PMOS row
            est = max(sum(rowcell._unit_width(v) * v.m for v in subs[s].devs if v.kind == k) for k in ("nmos", "pmos"))
        if ref_w and est > 1.5 * ref_w:      # clearly wider than the stage: fold without ordering it
            folded.add(s)                    # (after the other cells: to the widest of them)
            continue
        joined[s] = joined_ports(text, top, s)
        if tworow and ref_w and infos[fold_to].get("cap_window"):    # the stage's timing window, kept free
            extra[s] = dict(keep_free=infos[fold_to]["cap_window"])   # of MIM via stacks in every cell
        designs[s], infos[s] = rowcell.build(subs[s], compact=True, tworow=tworow, quiet=quiet[s], joined=joined[s],
                                             **extra.get(s, {}))
        w = infos[s]["box"][2] - infos[s]["box"][0]
        if s == fold_to:
            ref_w = w
        elif ref_w and w > ref_w and not tworow:   # (two rows: a slightly wider stage 0 sets the line's width)
            designs[s], infos[s] = rowcell.build_folded(subs[s], ref_w)
            folded.add(s)
    fold_w = max([ref_w or 0] + [infos[s]["box"][2] - infos[s]["box"][0] for s in infos if s not in folded])
    for s in folded:
        if s not in infos:
            designs[s], infos[s] = rowcell.build_folded(subs[s], fold_w)
    for i, (name, nets, s) in enumerate(insts):
        if len(nets) != len(subs[s].ports):
            raise GalopError(f"CDL of {top}: {name} has {len(nets)} nets, {s} has {len(subs[s].ports)} ports")
    pins = {}
    for i, (name, nets, s) in enumerate(insts):
        for p, n in zip(subs[s].ports, nets):
            pins.setdefault(n, []).append((i, s, p))

    # two ports of one instance on the same net (a dummy stage's inputs tied to vss): joined inside that
    # instance by a short column where both tracks are (a tie net of their own), not by extending the
    # cell's track (shared by every instance) to the net's column
    for n in list(pins):
        by_inst = {}
        for i, s, p in pins[n]:
            by_inst.setdefault(i, []).append((i, s, p))
        if len(by_inst) < 2 and len(pins[n]) < 2:
            continue
        for i, group in by_inst.items():
            if len(group) < 2:
                continue
            s = group[0][1]
            sp = infos[s]["spans"]
            group.sort(key=lambda t: -(sp[t[2]][1] - sp[t[2]][0]))   # the widest track stays on the net
            anchor = group[0]
            for t in group[1:]:
                pins[f"{n}#tie{i}{t[2]}"] = [anchor, t]
                pins[n].remove(t)

    def top_span(s, p):
        x0 = infos[s]["box"][0]
        a, b = infos[s]["spans"][p]
        return a - x0, b - x0

    def keep(s):
        x0 = infos[s]["box"][0]
        k = [(a - x0, b - x0) for a, b in infos[s].get("m4_keep", [])]
        if infos[s].get("m4_x"):
            a, b = infos[s]["m4_x"]
            k.append((a - x0 - 300, b - x0 + 300))
        return k
    keeps = {s: keep(s) for s in names}
    width = max(infos[s]["box"][2] - infos[s]["box"][0] for s in names)
    multi = [n for n in pins if len(pins[n]) > 1]
    rng = {n: (min(i for i, _, _ in pins[n]), max(i for i, _, _ in pins[n])) for n in multi}
    ninst = {s: sum(1 for _, _, t in insts if t == s) for s in names}
    placed = []        # (x, lo, hi, timing, half width)
    col = {}
    # supplies first: SUP_STRAPS wide Metal4 straps per supply net over the whole line, each with a row of
    # Via3 on every cell's supply track. The 0.2 um supply columns used before had 340-580 ohm from the
    # port to the far stages (Magic, flat): the extracted ring ran 35 % slower than with ideal supplies.
    supplies = [n for n in multi if "#tie" not in n
                and any(p in infos[s].get("supply", {}).values() for _, s, p in pins[n])]
    straps = {}
    slots = len(supplies) * SUP_STRAPS
    # the chained ports' x (op/a, on/late of the stages) with room for their columns' slots: a strap there
    # would push the timing columns aside, and every stage's timing tracks would be extended to reach them
    busy = [(a - TIMING_ROOM, b + TIMING_ROOM) for s_ in names if s_ not in folded
            for p_ in {q for pq in joined.get(s_, ()) for q in pq} for a, b in [top_span(s_, p_)]]
    for j, n in enumerate(supplies):
        lo, hi = rng[n]
        crossed = {insts[i][2] for i in range(lo, hi + 1)}
        for k in range(SUP_STRAPS):
            tgt = width * (2 * (k * len(supplies) + j) + 1) // (2 * slots)
            # the full SUP_STRAP_W where the cells' Metal4 keep-outs leave room, else the widest that fits
            # (narrow two-row cells: the MIM via stacks take most of the width)
            done = False
            for busy_ok in (False, True):       # a narrower strap off the timing pins before one on them
                for sw in SUP_STRAP_WS:
                    hw = sw // 2
                    cands = sorted(range(600 + hw, width - 600 - hw, 420), key=lambda x: (abs(x - tgt), x))
                    x = next((x for x in cands
                              if (busy_ok or not any(a < x + hw and x - hw < b for a, b in busy))
                              and not any(a - COL_KEEP < x + hw and x - hw < b + COL_KEEP
                                          for s_ in crossed for a, b in keeps[s_])
                              and not any(abs(x - px) < ph + hw + 600 and not (hi < plo or phi < lo)
                                          for px, plo, phi, _, ph in placed)), None)
                    if x is not None:
                        straps.setdefault(n, []).append((x, hw))
                        placed.append((x, lo, hi, False, hw))
                        done = True
                        break
                if done:
                    break
            if not done:
                raise GalopError(f"{top}: no room for a {SUP_STRAP_WS[-1] / 1000:.1f} um Metal4 strap of {n} "
                                 f"(width {width / 1000:.1f} um; Metal4 kept out: " + "; ".join(
                                     f"{s_} " + ",".join(f"{a / 1000:.1f}-{b / 1000:.1f}" for a, b in keeps[s_])
                                     for s_ in crossed) + ")")
    multi = [n for n in multi if n not in straps]
    ncand = width // COL_PITCH + 2 * len(multi) + 2
    # timing nets (the chain op<k> -> a<k+1> and late<k-2>, on<k> -> the next stage, the ring return):
    # fewer than DIST_MIN instances, not a tie. Their columns keep one free 0.84 um slot to any neighbouring
    # column (Metal4 sidewall coupling:
    # at the 0.84 um pitch neighbouring on<k> columns coupled ~2 fF over their two-stage run).
    timing = {n for n in multi if "#tie" not in n and len({i for i, _, _ in pins[n]}) < DIST_MIN}
    # shortest first; among equals bottom-up (greedy interval colouring: the chain takes regular slots)
    for n in sorted(multi, key=lambda n: (rng[n][1] - rng[n][0], rng[n][0], n)):
        lo, hi = rng[n]
        crossed = {insts[i][2] for i in range(lo, hi + 1)}
        best = None
        # a timing column keeps TIMING_SEP pitches; where that would extend a cell's tracks (the dummy
        # stages' nets next to the ring return), the plain pitch is taken if it extends them less
        # a long column (the ring return on31 along the whole line) runs beside every chain column it
        # passes: it keeps the timing space and never takes the plain pitch (at the plain pitch it coupled
        # 5.3 fF into every on<k> of the slot beside it; farther out, every stage's on/late tracks grow)
        long_ = hi - lo > 3
        for sep in ((TIMING_SEP,) if long_ else (TIMING_SEP, 1)):
            for k in range(ncand):
                x = 600 + k * COL_PITCH
                if any(a - COL_KEEP < x < b + COL_KEEP for s in crossed for a, b in keeps[s]):
                    continue
                if any(abs(x - px) < (ph + 100 + 600 if ph > 100 else
                                      sep * COL_PITCH if (n in timing or pt or long_) else COL_PITCH)
                       and not (hi < plo or phi < lo) for px, plo, phi, pt, ph in placed):
                    continue
                c = 0.0
                for _, s, p in pins[n]:
                    a, b = top_span(s, p)
                    # a cell's track is drawn once for all its instances: extending it costs that many times
                    c += ninst[s] * (0.1 if p in quiet[s] else 1.0) * max(0, a + 300 - x, x - (b - 300))
                c += x * 1e-6
                if best is None or c < best[0] - (SEP_TRADE if sep == 1 else 0.0):
                    best = (c, x)
            if best is not None and best[0] < SEP_TRADE:
                break
        if best is None:
            raise GalopError(f"{top}: no free Metal4 column for {n}")
        col[n] = best[1]
        placed.append((best[1], lo, hi, n in timing, 100))
    # redraw each compact cell with its port tracks reaching their columns
    access = {}
    for n, x in col.items():
        for _, s, p in pins[n]:
            if s not in folded:
                access.setdefault(s, {}).setdefault(p, set()).add(x + infos[s]["box"][0])
    for s in names:
        if s in access and s not in folded:
            designs[s], infos[s] = rowcell.build(subs[s], compact=True, tworow=tworow, quiet=quiet[s], joined=joined[s],
                                                 access={p: sorted(v) for p, v in access[s].items()},
                                                 **extra.get(s, {}))
    d = Design(name=top, libname="galop")
    y = 0
    at = {}            # net -> [(y of the pin's track, span in top x, cell box x1 in top x)]
    pin_at = {}        # (instance index, port) -> the same
    xmax = 0
    for i, (name, nets, s) in enumerate(insts):
        x0, y0, x1, y1 = infos[s]["box"]
        ox, oy = -x0, y - y0
        d.append(Instance(xy=np.array([ox, oy]), libname="galop", cellname=s, name=name, transform="R0"))
        for p, n in zip(subs[s].ports, nets):
            a, b = infos[s]["spans"][p]
            pin_at[(i, p)] = (oy + infos[s]["tracks"][p], (a + ox, b + ox), x1 + ox)
            at.setdefault(n, []).append(pin_at[(i, p)])
        xmax = max(xmax, x1 + ox)
        y = grids.snap(oy + y1 + (CELL_GAP_TWOROW if tworow else CELL_GAP))
    for n, cx in col.items():
        ys = []
        for py, (a, b), xend in (pin_at[(i, p)] for i, _, p in pins[n]):
            if not (a + 145 <= cx <= b - 145):
                if cx < a or a + 145 > cx > xend:
                    raise GalopError(f"{top}: column of {n} at x={cx / 1000:.2f} um misses its track "
                                     f"({a / 1000:.2f}..{b / 1000:.2f} um) inside a cell")
                box(d, "Metal3", b - 200, py - grids.M3_W // 2, cx + 300, py + grids.M3_W // 2)
            via(d, 3, cx, py, horizontal_below=True, horizontal_above=False)
            ys.append(py)
        box(d, "Metal4", cx - 100, min(ys) - 145, cx + 100, max(ys) + 145)
        xmax = max(xmax, cx + 300)
    for n, xs in straps.items():
        ys = []
        for py, (a, b), _ in (pin_at[(i, p)] for i, _, p in pins[n]):
            for x, hw in xs:
                if not (a + 145 <= x - hw and x + hw <= b - 145):
                    # a small cell's track ends short of the strap: extended in Metal3 (its currents are small)
                    if a + 145 > x - hw:
                        raise GalopError(f"{top}: strap of {n} at x={x / 1000:.2f} um lies left of its track "
                                         f"({a / 1000:.2f}..{b / 1000:.2f} um)")
                    box(d, "Metal3", b - 200, py - grids.M3_W // 2, x + hw, py + grids.M3_W // 2)
                for vx in range(x - hw + 300, x + hw - 299, 600):
                    via(d, 3, vx, py, horizontal_below=True, horizontal_above=False)
            ys.append(py)
        for x, hw in xs:
            box(d, "Metal4", x - hw, min(ys) - 1000, x + hw, max(ys) + 1000)
            xmax = max(xmax, x + hw + 300)
        if top_straps:
            allx = [sx for ss in straps.values() for sx, _ in ss]
            for x, hw in xs:
                # TM2.b 2 um; TM2.bR 5 um beside a line wider than 5 um over 50 um: a wide strap keeps 5 um
                dn = min([abs(x - sx) for sx in allx if sx != x] + [10 * TOP_STRAP_W])
                w2 = min(TOP_STRAP_W, dn - 5000) if dn - 5000 >= 5000 else min(4900, dn - 2000)
                w2 = 20 * (w2 // 20)
                if w2 < 2000:
                    raise GalopError(f"{top}: no room for a TopMetal2 strap of {n} at x={x / 1000:.2f} um "
                                     "(TM2.a 2 um, TM2.b 2 um to the next strap)")
                box(d, "TopMetal2", x - w2 // 2, min(ys) - 2000, x + w2 // 2, max(ys) + 2000)
                # the stack at every cell's supply track, except in a folded cell (the bias: its MIM decoupling
                # caps use Metal5 and TopMetal1 beside its tracks); TV1 and TV2 side by side in the TopMetal1 pad
                for py in (pin_at[(i, p)][0] for i, s_, p in pins[n] if s_ not in folded):
                    draw.cbox(d, "Metal5", x, py, 1900, 1900)
                    for vx in (x - 300, x + 300):
                        for vy in (py - 300, py + 300):
                            draw.cbox(d, "Via4", vx, vy, R_VIA, R_VIA)
                    draw.cbox(d, "TopVia1", x, py - 600, 420, 420)           # TV1.a; M5 encloses 0.14 (TV1.c)
                    draw.cbox(d, "TopMetal1", x, py, 2000, 3000)             # TV1.d 0.42, TV2.c 0.5, TM1.a
                    draw.cbox(d, "TopVia2", x, py + 550, 900, 900)           # TV2.a; TM2 encloses it (TV2.d)
    for p in ports:
        if p not in at:
            raise GalopError(f"CDL of {top}: port {p} is not used by any instance")
        py, (a, b), _ = at[p][0]
        draw.label(d, "Metal3", p, a + 100, py - 100, a + 500, py + 100)
    if name_nets:
        for n, where in at.items():
            if n in ports:
                continue
            py, (a, b), _ = where[0]
            d.append(Text(xy=np.array([a + 150, py]), layer=["Metal3", "text"], text=n))
    lengths = {n: max(pin_at[(i, p)][0] for i, _, p in pins[n]) - min(pin_at[(i, p)][0] for i, _, p in pins[n])
               for n in col}
    return d, designs, dict(columns=col, height=y, width=xmax, infos=infos, column_len=lengths, straps=straps)


def merge_cells(text: str, top: str, subs: set, name: str, inst: str = "XGATES") -> str:
    """The CDL text with every instance in `top` of a subcircuit in `subs` (the line's small gates and
    tap loads, ~13 um tall each when stacked one per row) replaced by ONE instance `inst` of a new flat
    subcircuit `name` holding all their devices (device names suffixed with the instance name, internal
    nets prefixed with it; ports: the top nets they touch). For the drawing only: the row compiler then
    places the gates side by side in one two-row cell. LVS compares the drawn hierarchy against the
    unmodified CDL: the kit deck's `align` flattens the circuits that exist on one side only."""
    insts, _ = parse_instances(text, top)
    hit = [(i, nets, s) for i, nets, s in insts if s in subs]
    if not hit:
        return text
    devs, ports = [], []
    for i, nets, s in hit:
        sub = rowcell.parse_cdl(text, s)
        m = dict(zip(sub.ports, nets))
        for n in nets:
            if n not in ports:
                ports.append(n)
        for v in sub.devs:
            mapped = [m.get(n, f"{i.lower()}_{n}") for n in v.nets]
            if v.kind == "cmim":
                devs.append(f"C{v.name[1:]}{i} {' '.join(mapped)} cap_cmim w={v.w / 1000:g}u l={v.l / 1000:g}u m={v.m}")
            else:
                model = "sg13_lv_nmos" if v.kind == "nmos" else "sg13_lv_pmos"
                devs.append(f"M{v.name[1:]}{i} {' '.join(mapped)} {model} w={v.w / 1000:g}u l={v.l / 1000:g}u "
                            f"ng={v.ng} m={v.m}")
    new = [f".subckt {name} {' '.join(ports)}"] + devs + [f".ends {name}", ""]
    out, done, inside = [], False, False
    names = {i for i, _, _ in hit}
    for l in text.splitlines():
        f = l.split()
        if f and f[0].lower() == ".subckt" and f[1] == top:
            inside = True
        elif f and f[0].lower() == ".ends":
            inside = False
        if inside and f and f[0] in names:
            if not done:
                out.append(f"{inst} {' '.join(ports)} {name}")
                done = True
            continue
        out.append(l)
    return "\n".join(new + out) + "\n"
