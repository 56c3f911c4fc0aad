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
    column's extension.
laygo2 Instances of libname 'galop' stand for the own subcells; the exporter resolves them.
"""
import re

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance

from .. import GalopError
from . import draw, export, grids, rowcell
from .draw import box, via

COL_X0 = 40000      # first Metal4 column: right of the MIM caps (which use Metal4 pads) of every cell
CELL_GAP = 2000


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


def build(text: str, top: str, order=None, short=None, fold_to=None, cell_opts=None):
    """fold_to: name of a subcell whose width sets the line's; any wider subcell is folded into bands
    of that width (rowcell.build_folded). cell_opts: {subcell: rowcell.build keyword options} (faults)."""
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
        designs[s], infos[s] = rowcell.build(subs[s], **cell_opts.get(s, {}))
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
                designs[s], infos[s] = rowcell.build_folded(subs[s], target, **cell_opts.get(s, {}))
                m4 = infos[s].get("m4_x")
                if not m4 or m4[0] - infos[s]["box"][0] >= clear:
                    break
                target += clear - (m4[0] - infos[s]["box"][0]) + 1000
    d = Design(name=top, libname="galop")
    y = 0
    pins = {}          # net -> [(x_end_of_track, y)]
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
        xmax = max(xmax, ox + x1)
        y = grids.snap(oy + y1 + CELL_GAP)
    # columns for multi-pin nets, in port order then first use
    multi = [n for n in pins if len(pins[n]) > 1]
    col = {n: COL_X0 + int(np.asarray(grids.M4_V[i]).ravel()[0]) for i, n in enumerate(multi)}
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
        xend, py, xstart = pins[p][0]
        draw.label(d, "Metal3", p, xstart + 100, py - 100, xstart + 500, py + 100)
    if short:
        a, b = short
        ya, yb = pins[a][0][1], pins[b][0][1]
        xs = pins[a][0][2] + 800
        box(d, "Metal3", xs - 100, min(ya, yb) - 100, xs + 100, max(ya, yb) + 100)
    return d, designs, dict(columns=col, height=y, width=xmax, infos=infos)


def to_gds(text, top, path, **kw):
    d, designs, info = build(text, top, **kw)
    kdb_ly = None
    cells = {}
    for s, sd in designs.items():
        kdb_ly, c = export.to_layout(sd, kdb_ly)
        cells[s] = c
    ly, topc = export.to_layout(d, kdb_ly, subcells=cells)
    export.write_gds(ly, topc, path)
    return info
