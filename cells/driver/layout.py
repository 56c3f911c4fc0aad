"""Layout generator of the output driver (cells/driver/driver.sp.j2, CDL galop.driver_bench.cell(sim=False)).

Two cells, stacked (galop.layout.stack), because the final stage has its own supply and n-well:
  - galop_driver_logic: the static decoder gates and the leg-enable drivers (flattened from the template's
    galop_drv_* subcircuits), one compact row of the row compiler (rowcell.build_compact: clusters of NMOS /
    PMOS each in its own ring / n-well, each net's track only over its pins; logic_compact(), _cached_order());
  - galop_driver_out: the 8 final legs AND the whole pre-driver (NAND2, both inverters), drawn here
    (out_cell; issue 28): every leg finger pair is one Activ with two gates (no wiring on a stack node), the
    legs a compact two-row block (NMOS row, PMOS row in its vddo n-well) with the pi bus between the rows,
    Metal3 rail/out bars and Metal4/Metal5 plates over them; the pre-driver at the rows' right end in its own
    vdd n-well, on the block's supply bars (the row compiler's one-via strips had put 22-49 ohm in the
    pre-driver's supply and the extracted chain swallowed its pulses: docs/driver.md, "Extracted driver:
    cause and attempts").
Shared nets (enables, act, vdd, vss) run as vertical Metal4 columns right of the final-stage cell. The
supplies vdd and vss are labelled on the final-stage cell's bars (stack.build port_box), out and vddo at its
left edge.

Current density (kit LEF sg13g2_tech.lef, DCCURRENTDENSITY AVERAGE): Metal1 1 mA/um, Metal2-5 2 mA/um,
Via1-4 0.4 mA per cut, TopVia1 1.4 mA. The driver draws 12-17 pC per pulse (build/driver/energy.json:
E/VDD); at the tile's 10 MHz PRF that is <= 0.2 mA average, shared by the strips: each Metal3-5 bar or
plate of the final stage (> 2 um wide) carries <= 0.1 mA/um average, >= 20x under the limit, every strip
reaches its bar by a Via2 column; the ~10 mA peak of a pulse edge gives a few mA/um peak in a bar (peak is
not the EM figure; its IR drop is in the extracted re-simulation).

The CDL written beside the GDS is always the unmodified template (hierarchical); the kit LVS flattens the
two layout cells and the template's gate subcircuits (align) and compares the flat netlists.
No fault options: the CI's planted faults are patches applied to a copy (tests/faults/, galop/faults.py).
Run: python cells/driver/layout.py [--out PATH]
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from galop import BUILD, GalopError  # noqa: E402
from galop import driver_bench  # noqa: E402
from galop.layout import draw, export, stack  # noqa: E402
from galop.layout.draw import box  # noqa: E402
from galop.layout.kit import R  # noqa: E402

NAME = "galop_driver"
LOGIC = "galop_driver_logic"
OUTC = "galop_driver_out"
PRE_DEV = r"M[NP]\d+[AB]?"           # pre-driver devices (template top level: MP1A, MN1B, MP2, MN3, ...)


def cdl() -> str:
    return driver_bench.cell(sim=False)


def _lines(text):
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:]
        else:
            out.append(raw)
    return out


def flatten(text: str, top: str = NAME):
    """Devices of `top` with its gate subcircuits expanded: [(name, [d g s b], rest_of_line)], ports.
    Instance-internal nets are named <inst>_<net>, device names M<inst>_<dev>."""
    subs, cur = {}, None
    for l in _lines(text):
        f = l.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            cur = subs[f[1]] = dict(ports=f[2:], body=[])
        elif f[0].lower() == ".ends":
            cur = None
        elif cur is not None and not f[0].startswith("*"):
            cur["body"].append(f)
    if top not in subs:
        raise GalopError(f"cells/driver/driver.sp.j2: subckt {top} not in the rendered CDL")

    def expand(name, nets, prefix):
        s = subs[name]
        mp = dict(zip(s["ports"], nets))
        devs = []
        for f in s["body"]:
            if f[0][0] in "Xx":
                inner = [mp.get(n, f"{prefix}{n}") for n in f[1:-1]]
                devs += expand(f[-1], inner, f"{prefix}{f[0]}_")
            elif f[0][0] in "Dd" and not prefix:
                continue         # the top cell's antenna diodes: drawn by antenna_diodes(), not the rows
            elif f[0][0] in "Mm":
                nn = [mp.get(n, f"{prefix}{n}") for n in f[1:5]]
                nm = f[0] if not prefix else f"M{prefix}{f[0][1:]}"
                devs.append((nm, nn, " ".join(f[5:])))
            else:
                raise GalopError(f"cells/driver/driver.sp.j2: {name}: line {' '.join(f)} not supported by the layout")
        return devs
    return expand(top, subs[top]["ports"], ""), subs[top]["ports"]


def split_text(text: str) -> str:
    """The drawn hierarchy: top = logic cell + output cell, as CDL text for galop.layout.stack."""
    devs, ports = flatten(text)
    out = [d for d in devs if d[1][3] == "vddo" or re.fullmatch(r"M[NP][ES]\d+_\d+", d[0])
           or re.fullmatch(PRE_DEV, d[0])]            # the whole pre-driver sits at the legs (issue 28)
    logic = [d for d in devs if d not in out]
    nets_o = {n for d in out for n in d[1]}
    nets_l = {n for d in logic for n in d[1]}
    shared = nets_o & nets_l
    # output cell port order: heavy tracks 9 apart so each Metal5 strap can be ~3.5 um wide
    en = sorted(n for n in shared if n.startswith("en")) + []
    p_out = ["vss", "act"] + [n for n in en if not n.startswith("enb")] + ["out"] + \
        [n for n in en if n.startswith("enb")] + ["vddo"] + sorted(shared - set(en) - {"vss", "pi"})
    p_out = list(dict.fromkeys(p_out + [p for p in ports if p in nets_o]))
    p_log = [p for p in ports if p in nets_l] + sorted(shared - set(ports))
    missing = (nets_o | nets_l) & set(ports) - set(p_out) - set(p_log)
    if missing:
        raise GalopError(f"cells/driver/layout.py: ports {missing} lost in the split")

    def sub(name, pl, dl):
        return [f".subckt {name} {' '.join(pl)}"] + [f"{n} {' '.join(nn)} {r}" for n, nn, r in dl] + [f".ends {name}"]
    t = sub(LOGIC, p_log, logic) + sub(OUTC, p_out, out)
    t += [f".subckt {NAME} {' '.join(ports)}", f"XL {' '.join(p_log)} {LOGIC}", f"XO {' '.join(p_out)} {OUTC}",
          f".ends {NAME}"]
    return "\n".join(t) + "\n"


def diodes(text: str):
    """The top subcircuit's diode lines: [(name, anode, cathode, model, w_nm, l_nm)]."""
    out, cur = [], None
    for l in _lines(text):
        f = l.split()
        if f and f[0].lower() == ".subckt":
            cur = f[1]
        elif f and f[0].lower() == ".ends":
            cur = None
        elif cur == NAME and f and f[0][0] in "Dd":
            kv = dict(re.findall(r"(\w+)=([\d.]+)u", l))
            if f[3] != "dantenna" or f[1] != "vss" or "w" not in kv or "l" not in kv:
                raise GalopError(f"cells/driver/driver.sp.j2: {f[0]}: only `D<name> vss <net> dantenna w=..u l=..u` "
                                 "(an antenna diode to the substrate) is drawn")
            out.append((f[0], f[1], f[2], f[3], round(float(kv["w"]) * 1000), round(float(kv["l"]) * 1000)))
    return out


def gate_only_nets(text: str) -> set:
    """Nets of the driver that reach gates but no source/drain diffusion inside the block (kit antenna rule
    Ant.b: such a gate sees its whole routing as antenna unless a protection diode is on the net)."""
    devs, _ = flatten(text)
    sd = {n for _, (d_, g_, s_, b_), _ in devs for n in (d_, s_, b_)}
    return {g_ for _, (d_, g_, s_, b_), _ in devs} - sd


def antenna_diodes(ly, top, text: str) -> int:
    """Draw the template's dantenna diodes in the top cell, left of the block, each tied to its net's Metal3
    pin track (the track is extended left to a Via2/Via1 stack on the diode). Every gate-only net must have
    one (for any input added later too); the free space the extensions and diodes need is checked, never
    assumed. Diode k (tracks bottom-up): Activ w x l (n+, no pSD, outside any n-well) under Recog.diode,
    2 x 2 contacts, Metal1 over the Activ, Via1 at its centre, a Metal2 riser at x_k to the track."""
    from galop.layout.kit import db, layer
    kdb = db()
    dio = diodes(text)
    need = gate_only_nets(text)
    have = {d[2] for d in dio}
    if need - have:
        raise GalopError(f"cells/driver/driver.sp.j2: nets {sorted(need - have)} drive gates only (no diffusion "
                         "in the block): add a `D<name> vss <net> dantenna w=0.78u l=0.78u` line for each "
                         "(kit antenna rule Ant.b)")
    if have - need:
        raise GalopError(f"cells/driver/driver.sp.j2: antenna diodes on {sorted(have - need)}, nets that "
                         "already reach a diffusion; remove them")
    L = {k: ly.layer(*layer(*k.split("."))) for k in ("Activ.drawing", "Cont.drawing", "Metal1.drawing",
                                                        "Via1.drawing", "Metal2.drawing", "Via2.drawing",
                                                        "Metal3.drawing", "Metal3.text", "Recog.diode")}
    m3 = kdb.Region(top.begin_shapes_rec(L["Metal3.drawing"])).merged()
    pins = {}
    for sh in top.shapes(L["Metal3.text"]).each():
        if sh.is_text() and sh.text.string in have:
            pt = kdb.Point(sh.text.x, sh.text.y)
            tr = [p for p in m3.each() if p.inside(pt) or p.bbox().contains(pt)]
            if tr:
                pins[sh.text.string] = tr[0]
    if have - set(pins):
        raise GalopError(f"cells/driver/layout.py: no Metal3 pin track found for {sorted(have - set(pins))}")
    bb = top.bbox()
    rows = sorted(dio, key=lambda d: pins[d[2]].bbox().center().y)
    ylow = min(pins[d[2]].bbox().bottom for d in rows)
    v, c = R["via"], R["cnt"]
    for k, (name, _, net, _, w, l) in enumerate(rows):
        tb = pins[net].bbox()
        yt = tb.center().y
        xk = 10 * ((bb.left - 700 - k * 450) // 10)           # risers 0.45 um apart (M2 space 0.21)
        yk = 10 * ((ylow - 1000 - max(w, l) // 2 - k * (max(w, l) + 520)) // 10)   # Act.b space 0.21 +
        a = kdb.Box(xk - w // 2, yk - l // 2, xk + w // 2, yk + l // 2)
        ext = kdb.Box(xk - v // 2 - 50, tb.bottom, tb.left + 10, tb.top)
        others = m3 - kdb.Region(pins[net])
        if others.interacting(kdb.Region(ext).sized(R["mx_space"] - 1)).count() or a.bottom < bb.bottom:
            raise GalopError(f"cells/driver/layout.py: no free room left of the block for {net}'s antenna diode "
                             "track; move the input pins to the block's left edge")
        top.shapes(L["Activ.drawing"]).insert(a)
        top.shapes(L["Recog.diode"]).insert(a.enlarged(20, 20))
        top.shapes(L["Metal1.drawing"]).insert(a)
        for dx in (-170, 170):
            for dy in (-170, 170):
                top.shapes(L["Cont.drawing"]).insert(kdb.Box(xk + dx - c // 2, yk + dy - c // 2,
                                                             xk + dx + c // 2, yk + dy + c // 2))
        top.shapes(L["Via1.drawing"]).insert(kdb.Box(xk - v // 2, yk - v // 2, xk + v // 2, yk + v // 2))
        top.shapes(L["Metal2.drawing"]).insert(kdb.Box(xk - 100, yk - v // 2 - 50, xk + 100, yt + v // 2 + 50))
        top.shapes(L["Via2.drawing"]).insert(kdb.Box(xk - v // 2, yt - v // 2, xk + v // 2, yt + v // 2))
        top.shapes(L["Metal3.drawing"]).insert(ext)
    return len(rows)


def _cached_order(sub) -> None:
    """The compact row's device order (rowcell.order_units, without the seeded shuffles: ~20 s for the logic
    cell's 58 devices, the static decoder is most of them) kept in
    build/layout_order/<sha256 of the cell>.json, so the four draws of one `make test` (layout, LVS fault,
    pex + pex fault) search it once. The order is deterministic (seeded); the file only saves the search.
    Seeds rowcell's in-process cache with the same key build_compact() asks for."""
    import hashlib
    import json
    from galop.layout import rowcell
    # rowcell.order_units' own cache key (sub, quiet, restarts, joined) as build_compact() asks for it. It was
    # a 5-tuple here that order_units never asks for: the cache missed, build_compact searched its own order
    # (8 restarts, ~100 s per draw) and the pre-driver was NOT at the row's left end (found 17 Dec, issue 28)
    key = (repr(sub), (), 8, ())
    recipe = "order_units restarts=0, then the pre-driver moved to the left end (v3)"
    f = BUILD / "layout_order" / (hashlib.sha256((repr(key) + recipe).encode()).hexdigest()[:16] + ".json")
    if key in rowcell._ORDER_CACHE:
        return
    if f.is_file():
        by = {v.name: v for v in sub.devs}
        names = json.loads(f.read_text())
        if sorted(names) == sorted(v.name for v in sub.devs if v.kind in ("nmos", "pmos") for _ in range(v.m)):
            rowcell._ORDER_CACHE[key] = [by[n] for n in names]
            return
    seq = rowcell.order_units(sub, restarts=0)   # the two deterministic starts + annealing: 19 s (8 shuffles: 80 s)
    # the pre-driver (NAND2 MP1A.. and inverters MP2, MN2, ..: the template's top-level devices) at the
    # row's left end, next to the Metal4 columns (stack.COL_X0 on): order_units does not see where the
    # `pi` column is, and one order put inverter 3 150 um away from it (pi 229 fF, p2 165 ohm, extracted)
    pre = [v for v in seq if re.fullmatch(PRE_DEV, v.name)]
    seq = pre + [v for v in seq if v not in pre]
    rowcell._ORDER_CACHE[key] = seq
    f.parent.mkdir(parents=True, exist_ok=True)
    f.write_text(json.dumps([v.name for v in seq]))


def logic_compact(drawn: str, opts: dict, cx0: int = None) -> dict:
    """cell options of the logic cell drawn compact (rowcell.build_compact: each net's Metal3 track only over
    its own pins). With the full-width tracks of rowcell.build every logic net ran over the cell's 217 um:
    the pre-driver's p1 carried 111 fF, the NAND's series node 100 fF and p2 64 fF of Metal3 (Magic), and
    the extracted pre-driver stopped toggling at 4.65 GHz (docs/driver.md, "Extracted driver: cause and
    attempts"). Each port track is extended to its Metal4 column (stack.build places the columns at fixed
    x: a first pass gives them) and, for a port of the driver, to the cell's left edge, where stack.build
    labels it."""
    from galop.layout import rowcell
    _, _, info = stack.build(drawn, NAME, order=lambda i: (i[0] != "XL",), cell_opts=opts, col_x0=cx0)
    sub = rowcell.parse_cdl(drawn, LOGIC)
    _cached_order(sub)
    _, cinfo = rowcell.build(sub, compact=True)
    x0 = cinfo["box"][0]
    top_ports = next(l.split()[2:] for l in drawn.splitlines() if l.startswith(f".subckt {NAME} "))
    xl = next(l.split() for l in drawn.splitlines() if l.startswith("XL "))
    access = {}
    for p, n in zip(sub.ports, xl[1:-1]):
        xs = []
        if n in info["columns"]:
            xs.append(info["columns"][n] + x0)
        if n in top_ports:
            xs.append(x0 + 300)
        if xs:
            access[p] = xs
    return dict(compact=True, access=access)


def col_x0(drawn: str) -> int:
    """x of the first Metal4 column: stack.COL_X0, or right of the final-stage cell if that is wider."""
    from galop.layout import rowcell
    _, oi = out_cell(rowcell.parse_cdl(drawn, OUTC))
    return max(stack.COL_X0, 10 * ((oi["box"][2] - oi["box"][0] + 1000) // 10))


def build(text: str, path: Path):
    drawn = split_text(text)
    opts = {OUTC: dict(builder=out_cell)}
    cx0 = col_x0(drawn)
    opts[LOGIC] = logic_compact(drawn, opts, cx0)
    d, designs, info = stack.build(drawn, NAME, order=lambda i: (i[0] != "XL",), cell_opts=opts, col_x0=cx0)
    ly = None
    cells = {}
    for s, sd in designs.items():
        ly, c = export.to_layout(sd, ly)
        cells[s] = c
    ly, topc = export.to_layout(d, ly, subcells=cells)
    nd = antenna_diodes(ly, topc, text)
    export.write_gds(ly, topc, path)
    Path(path).with_suffix(".cdl").write_text(text)
    bb = topc.bbox()                 # with the antenna diodes left of the stack
    return dict(info, antenna_diodes=nd, width=max(info["width"], bb.width()))


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default=str(BUILD / "gds" / f"{NAME}.gds"))
    a = ap.parse_args(argv)
    try:
        text = cdl()
        info = build(text, Path(a.out))
    except GalopError as e:
        print(f"error: {e}")
        return 1
    print(f"layout: {NAME} -> {a.out} ({info['width'] / 1000:.1f} x {info['height'] / 1000:.1f} um, "
          f"{len(info['columns'])} Metal4 columns; {info['antenna_diodes']} antenna diodes)")
    return 0



# --- the final stage, drawn here (issue 28): single-diffusion stacks in a compact two-row block ----------
# Local rule values (nm), kit deck names: a contacted strip keeps 0.11 um from the gates on each side of its
# 0.16 um contacts (Cnt.f) with 0.07 um of Activ at a free end (Cnt.c); the stack node between the two gates
# of a stack carries no contact and is Gat.b1 (0.25 um, GatPoly space on Activ) wide; fingers end 0.18 um
# past the Activ (Gat.c) and 0.18 um short of the other gate's poly bar (Gat.b).
S_END = 340            # Activ edge -> first gate (0.07 + 0.16 + 0.11)
S_MID = 380            # contacted strip between two gates
S_X = 250              # stack node (Gat.b1)
ENDCAP = 180           # Gat.c
PBAR = 300             # poly bar (0.16 contact + 2 x 0.07, Cnt.d)
PBAR_Y = ENDCAP + 180  # Activ edge -> poly bar (endcap + Gat.b)
TAP_W = 360
TAP_GAP = 600          # leg Activ -> tap Activ (pSD 0.18 around the P+ legs, the p+ tap's own pSD)
LEG_GAP = 300          # leg islands (Act.b 0.21; strips' Metal1 0.18 apart)
V_PITCH = 420          # a single via column (Vn.b 0.22)
VA_PITCH = 500         # a via array (Vn.b1 0.29)
WIDE_SP = 300          # wide metal space (Mn.e 0.24, M1.e 0.22)
TRK_W, TRK_PITCH = 200, 630   # the enable tracks (grids.M3_H_COMPACT)
PORT_W = 400           # port tracks of the stack assembler (its extensions are 0.2 um)


def _leg_pairs(sub, kind):
    """{leg: [(E device, S device), ...]} of one kind from the output cell's CDL (MPE<k>_<i>/MPS<k>_<i>)."""
    legs = {}
    devs = {v.name: v for v in sub.devs}
    for v in sub.devs:
        m = re.fullmatch(rf"M{kind}E(\d+)_(\d+)", v.name)
        if not m:
            continue
        s = devs.get(f"M{kind}S{m.group(1)}_{m.group(2)}")
        if s is None or s.nets[0] != v.nets[2] or v.nets[0] != "out":
            raise GalopError(f"cells/driver/driver.sp.j2: {v.name} has no signal device in series "
                             f"(M{kind}S{m.group(1)}_{m.group(2)} from its node {v.nets[2]} to the rail)")
        if v.ng != 1 or s.ng != 1 or v.m != 1 or s.m != 1:
            raise GalopError(f"cells/driver/driver.sp.j2: {v.name}: each drawn stack is one finger pair (ng=1 m=1)")
        legs.setdefault(int(m.group(1)), []).append((v, s))
    return dict(sorted(legs.items()))


def _row(d, kind, legs, x_start, fy, rail, hmax):
    """One row of stacks (local frame: Activ from y=0 up, the enable bars below, the signal bar above),
    drawn through fy (local y -> global y). Per leg the elements run rail strip, signal gate, stack node,
    enable gate, out strip, enable gate, node, signal gate, rail strip, ... (fingers mirrored, each strip
    shared by two stacks). Returns dict(strips=[(net, cx, m0, m1)], ebar={net: (x0, x1)}, sbar, x0, x1)."""
    def B(layer, x0, y0, x1, y1):
        a, b = fy(y0), fy(y1)
        box(d, layer, x0, min(a, b), x1, max(a, b))
    c = R["cnt"]
    strips, ebar, sg = [], {}, []
    x = x_start
    L = None
    for k, pairs in legs.items():
        el = [("strip", rail)]
        net = rail
        for i, (e, s) in enumerate(pairs):
            g = [s, e] if i % 2 == 0 else [e, s]
            el += [("gate", g[0]), ("node", None), ("gate", g[1])]
            net = "out" if net == rail else rail
            el.append(("strip", net))
        # x extents and heights
        eg = []
        for j, (t, v) in enumerate(el):
            if t == "strip":
                w = S_END if j in (0, len(el) - 1) else S_MID
                nb = [el[q][1].w for q in (j - 1, j + 1) if 0 <= q < len(el)]
                B("Activ", x, 0, x + w, max(nb))
                hc = min(nb)
                cx = x + 150 if j == 0 else (x + w - 150 if j == len(el) - 1 else x + w // 2)
                cx = 10 * round(cx / 10)
                n = max(1, (hc - 140 + 180) // 340)
                span = n * 340 - 180
                cy0 = (hc - span) // 2
                for q in range(n):
                    B("Cont", cx - c // 2, cy0 + q * 340, cx + c // 2, cy0 + q * 340 + c)
                m0, m1 = cy0 - 50, cy0 + span + 50
                B("Metal1", cx - 105, m0, cx + 105, m1)
                strips.append((v, cx, m0, m1))
                x += w
            elif t == "gate":
                L = v.l
                B("Activ", x, 0, x + v.l, v.w)
                if v.name[2] == "S":
                    B("GatPoly", x, -ENDCAP, x + v.l, hmax + PBAR_Y + PBAR)
                    sg.append(x)
                else:
                    B("GatPoly", x, -PBAR_Y - PBAR, x + v.l, v.w + ENDCAP)
                    eg.append(x)
                x += v.l
            else:
                h0, h1 = el[j - 1][1].w, el[j + 1][1].w
                B("Activ", x, 0, x + S_X // 2, h0)
                B("Activ", x + S_X // 2, 0, x + S_X, h1)
                x += S_X
        en = pairs[0][0].nets[1]
        bx0, bx1 = min(eg), max(eg) + L
        if bx1 - bx0 < PBAR + 20:           # one finger: the bar is at least a contact pad wide (10 nm grid)
            m = 10 * ((bx0 + bx1) // 20)
            bx0, bx1 = m - PBAR // 2 - 10, m + PBAR // 2 + 10
        ebar[en] = (bx0, bx1)
        B("GatPoly", bx0, -PBAR_Y - PBAR, bx1, -PBAR_Y)
        x += LEG_GAP
    sb0 = hmax + PBAR_Y
    B("GatPoly", min(sg), sb0, max(sg) + L, sb0 + PBAR)
    return dict(strips=strips, ebar=ebar, sbar=(min(sg), max(sg) + L, sb0), x0=x_start, x1=x - LEG_GAP)


def _poly_contacts(d, fy, x0, x1, yb):
    """Contacts along a poly bar (local y yb..yb+PBAR) and the Metal1 over it."""
    c = R["cnt"]
    n = max(1, (x1 - x0 - 300) // 400 + 1)
    span = (n - 1) * 400
    cx0 = (x0 + x1) // 2 - span // 2
    for j in range(n):
        cx = 10 * round((cx0 + j * 400) / 10)
        a, b = fy(yb + 70), fy(yb + 70 + c)
        box(d, "Cont", cx - c // 2, min(a, b), cx + c // 2, max(a, b))


def _vias(d, n, xs, y0, y1, pitch=V_PITCH):
    """A column of Via<n> at each x in xs over y0..y1 (centres inside by the 0.05 um end enclosure)."""
    v = R["via"]
    # centres on the 10 nm grid draw.cbox rounds to, inside the 0.05 um end enclosure after that rounding
    lo, hi = -(-(min(y0, y1) + 50 + v // 2) // 10) * 10, (max(y0, y1) - 50 - v // 2) // 10 * 10
    if hi < lo:
        return 0
    m = (hi - lo) // pitch + 1
    off = (hi - lo - (m - 1) * pitch) // 20 * 10
    for x in xs:
        for j in range(m):
            draw.cbox(d, f"Via{n}", x, lo + off + j * pitch, v, v)
    return m * len(xs)


def _via_array(d, n, x0, x1, y0, y1):
    v = R["via"]
    xs = list(range(10 * ((x0 + 50 + v // 2) // 10 + 1), x1 - 50 - v // 2, VA_PITCH))
    return _vias(d, n, xs, y0, y1, VA_PITCH)


def _inv(d, v, x, fy, rail, hmax, drain="pi", nf=None):
    """The pre-driver's last inverter device v (ng fingers, drain `pi`, gate at the outer poly bar like an
    enable) in a row from x: strips alternate rail (source) and pi (drain). Returns (strips, gate bar, x_end)."""
    def B(layer, x0, y0, x1, y1):
        a, b = fy(y0), fy(y1)
        box(d, layer, x0, min(a, b), x1, max(a, b))
    c = R["cnt"]
    ng = nf or v.ng                 # drawn fingers (parallel fingers of one device: LVS adds their widths)
    wf = v.w // ng
    if wf * ng != v.w or wf % 10:
        raise GalopError(f"cells/driver/driver.sp.j2: {v.name} w={v.w / 1e3}u is no whole number of "
                         f"{ng} fingers on the 0.01 um grid (galop/driver_sizing.py pre_driver)")
    strips, gs = [], []
    for j in range(2 * ng + 1):
        if j % 2 == 0:                                   # strip: source (rail) on even, drain (pi) on odd
            w = S_END if j in (0, 2 * ng) else S_MID
            B("Activ", x, 0, x + w, wf)
            cx = 10 * round((x + 150 if j == 0 else (x + w - 150 if j == 2 * ng else x + w // 2)) / 10)
            n = max(1, (wf - 140 + 180) // 340)
            span = n * 340 - 180
            cy0 = (wf - span) // 2
            for q in range(n):
                B("Cont", cx - c // 2, cy0 + q * 340, cx + c // 2, cy0 + q * 340 + c)
            B("Metal1", cx - 105, cy0 - 50, cx + 105, cy0 + span + 50)
            strips.append((rail if j % 4 == 0 else drain, cx, cy0 - 50, cy0 + span + 50))
            x += w
        else:
            B("Activ", x, 0, x + v.l, wf)
            B("GatPoly", x, -PBAR_Y - PBAR, x + v.l, wf + ENDCAP)
            gs.append(x)
            x += v.l
    bar = (min(gs), max(gs) + v.l)
    if bar[1] - bar[0] < PBAR + 20:               # one finger: the bar is at least a contact pad wide
        m = 10 * ((bar[0] + bar[1]) // 20)
        bar = (m - PBAR // 2 - 10, m + PBAR // 2 + 10)
    B("GatPoly", bar[0], -PBAR_Y - PBAR, bar[1], -PBAR_Y)
    return strips, bar, x


def _tap(d, f, tx, h, kind):
    """A tap strip (Activ TAP_W x h, contacts, Metal1) at x tx; p+ (pSD) for the substrate, n+ in a well."""
    a, b = sorted((f(0), f(h)))
    box(d, "Activ", tx, a, tx + TAP_W, b)
    if kind == "p":
        box(d, "pSD", tx - 100, a - 100, tx + TAP_W + 100, b + 100)
    cx = tx + TAP_W // 2
    n = max(1, (h - 140 + 180) // 340)
    span = n * 340 - 180
    cy0 = (h - span) // 2
    for j in range(n):
        p, q = sorted((f(cy0 + j * 340), f(cy0 + j * 340 + R["cnt"])))
        box(d, "Cont", cx - 80, p, cx + 80, q)
    p, q = sorted((f(cy0 - 50), f(cy0 + span + 50)))
    box(d, "Metal1", cx - 105, p, cx + 105, q)
    return cx, cy0 - 50, cy0 + span + 50


def out_cell(sub, cellname=None):
    """The final stage (galop_driver_out) and the pre-driver's last inverter as a compact two-row block
    (issue 28, docs/driver.md "Extracted driver: cause and attempts").
    Legs: each finger pair is ONE Activ with two gates (rail strip - signal gate - uncontacted stack node -
    enable gate - out strip, mirrored finger to finger), so no stack node has any wiring. NMOS row below,
    PMOS row (n-well on vddo) above, mirrored: the signal (pi) poly bars face each other across a short
    Metal1/Metal2 pi bus in the middle, the enable bars face outwards to their Metal3 tracks (en<k> below,
    enb<k> above). Over each row two Metal3 bars (rail outside, out inside) take every strip's Metal2 rail by
    Via2; Metal4 plates over them by Via3 arrays (vss, vddo; one out plate over both out bars and the pi bus).
    The last inverter (drain pi: MN3/MP3 of the template) sits at the right end of the rows, its drains on
    the pi bus, its sources on the vss bar and on a vdd bar of its own (own n-well on vdd, NW.b1 1.8 um from
    the vddo well), its gate bars outside like the enables, joined to the `p2` track by a Metal4 riser.
    Taps (p+ on vss, n+ on each well's net) at the row ends (LU.a/b 20 um).
    Ports (stack assembler): tracks to the cell's right edge (the Metal4 columns lie right of it); out and
    vddo (own nets) also reach the left edge, where the assembler labels them; the supplies vss and vdd are
    labelled on their bars here (info["port_box"]), so the supply enters at the stages that draw the current."""
    from laygo2.object.database import Design
    from galop import driver_sizing as dz
    if (S_MID / 2, S_X / 2) != (round(dz.SD_STRIP * 1000), round(dz.SD_NODE * 1000)):
        raise GalopError("cells/driver/layout.py: S_MID/S_X and galop/driver_sizing.py SD_STRIP/SD_NODE disagree; "
                         "the simulation view's diffusion areas must be the drawn ones")
    d = Design(name=cellname or sub.name, libname="galop")
    legs = {k: _leg_pairs(sub, k) for k in "NP"}
    if not legs["N"] or not legs["P"]:
        raise GalopError(f"cells/driver/driver.sp.j2: {sub.name} needs MNE<k>_<i>/MPE<k>_<i> stacks")
    pre = {v.name: v for v in sub.devs if re.fullmatch(PRE_DEV, v.name)}
    inv = {(v.kind, v.nets[0]): v for v in pre.values() if v.nets[0] in ("pi", "p2")}
    nand = {n: pre.get(n) for n in ("MP1A", "MP1B", "MN1A", "MN1B")}
    if set(inv) != {(k, n) for k in ("nmos", "pmos") for n in ("pi", "p2")} or None in nand.values() \
            or len(pre) != 8 or nand["MN1A"].nets[2] != nand["MN1B"].nets[0]:
        raise GalopError(f"cells/driver/layout.py: {sub.name} needs the whole pre-driver (NAND2 MP1A/MP1B/MN1A/"
                         "MN1B -> p1 -> inverter -> p2 -> inverter -> pi)")
    hN = max([max(e.w, s.w) for p in legs["N"].values() for e, s in p] + [v.w // v.ng for v in pre.values() if v.kind == "nmos"])
    hP = max([max(e.w, s.w) for p in legs["P"].values() for e, s in p] + [v.w // v.ng for v in pre.values() if v.kind == "pmos"])
    # the NAND drawn in fingers of at most the row height: MP1A 2, MP1B 1, MN1A 2, MN1B (act, 10 um) 4
    nfx = {n: v.ng for n, v in nand.items()}           # galop/driver_sizing.py NG1
    x_start = TAP_GAP + TAP_W + 600
    gap = 300                                           # between the two signal bars
    YP = hN + PBAR_Y + PBAR + gap + PBAR + PBAR_Y + hP
    fN = lambda y: y
    fP = lambda y: YP - y
    rN = _row(d, "N", legs["N"], x_start, fN, "vss", hN)
    rP = _row(d, "P", legs["P"], x_start, fP, "vddo", hP)
    X_LEGS = max(rN["x1"], rP["x1"])
    # P row: vddo taps, then (n-well gap) the vdd well: tap, MP3, NAND (MP1A, MP1B), MP2, tap
    tl = _tap(d, fP, x_start - TAP_GAP - TAP_W, hP, "n")
    tr = _tap(d, fP, rP["x1"] + TAP_GAP, hP, "n")
    rP["strips"] += [("vddo",) + tl, ("vddo",) + tr]
    wo_x0, wo_x1 = x_start - TAP_GAP - TAP_W - 400, rP["x1"] + TAP_GAP + TAP_W + 400
    wv_x0 = wo_x1 + 2000                                # NW.b1 1.8 um between wells of different nets
    t1 = _tap(d, fP, wv_x0 + 400, hP, "n")
    xi = wv_x0 + 400 + TAP_W + TAP_GAP
    sp, barP, xe = _inv(d, inv[("pmos", "pi")], xi, fP, "vdd", hP)
    xpa = xe + 600
    spa, barPA, xe = _inv(d, nand["MP1A"], xpa, fP, "vdd", hP, drain="p1", nf=nfx["MP1A"])
    spb, barPB, xe = _inv(d, nand["MP1B"], xe + 600, fP, "vdd", hP, drain="p1", nf=nfx["MP1B"])
    xi2 = xe + 600
    sp2, barP2, xe = _inv(d, inv[("pmos", "p2")], xi2, fP, "vdd", hP, drain="p2")
    box(d, "pSD", xi - 180, fP(hP + PBAR_Y + PBAR) - 150, xe + 180, fP(-PBAR_Y - PBAR) + 300)
    t2 = _tap(d, fP, xe + TAP_GAP, hP, "n")
    wv_x1 = xe + TAP_GAP + TAP_W + 400
    pinv = sp + spa + spb + sp2 + [("vdd",) + t1, ("vdd",) + t2]
    # N row: vss tap, legs, MN3, NAND (MN1A, MN1B: x1 strips joined on the inner slot), MN2, vss tap
    nl = _tap(d, fN, x_start - TAP_GAP - TAP_W, hN, "p")
    xn = max(rN["x1"] + 600, xi)
    sn, barN, xne = _inv(d, inv[("nmos", "pi")], xn, fN, "vss", hN)
    xna = max(xne + 600, xpa)
    x1n = nand["MN1A"].nets[2]
    sna, barNA, xne = _inv(d, nand["MN1A"], xna, fN, x1n, hN, drain="p1", nf=nfx["MN1A"])
    snb, barNB, xne = _inv(d, nand["MN1B"], xne + 600, fN, x1n, hN, drain="vss", nf=nfx["MN1B"])
    x1_span = (xna, xne)
    xn2 = max(xne + 600, xi2)
    sn2, barN2, xne = _inv(d, inv[("nmos", "p2")], xn2, fN, "vss", hN, drain="p2")
    nr = _tap(d, fN, xne + TAP_GAP, hN, "p")
    rN["strips"] += [("vss",) + nl, ("vss",) + nr] + sn + sna + snb + sn2
    allst = rN["strips"] + pinv
    p1_x0 = min(cx for n, cx, _, _ in allst if n == "p1") - 300     # the p1 bus (middle): NAND -> its riser
    pi_x1 = max(cx for n, cx, _, _ in allst if n == "pi") + 300     # the pi bus ends at the last pi drain
    XL = x_start - TAP_GAP - TAP_W - 400
    XR = max(wv_x1, xne + TAP_GAP + TAP_W + 400)
    x_r = [XR + 600 + i * 840 for i in range(5)]      # Metal4 risers: p2, vdd, p1, in, act
    # wells, pSD over the P legs and their poly
    nw0 = fP(hP) - 310 - 200
    nw1 = fP(-PBAR_Y - PBAR) + 400
    box(d, "NWell", wo_x0, nw0, wo_x1, nw1)
    box(d, "NWell", wv_x0, nw0, wv_x1, nw1)
    box(d, "pSD", rP["x0"] - 180, fP(hP + PBAR_Y + PBAR) - 150, rP["x1"] + 180, fP(-PBAR_Y - PBAR) + 300)
    if nw0 - hN < 310 + 100:
        raise GalopError("cells/driver/layout.py: the n-well comes within NW.d of the NMOS row; widen the gap")
    # Metal3 bars: rail (outer), out (inner, over the legs only); Metal2 rails on every strip reach their bar;
    # the inverter's drains reach the pi bus
    bars = {}
    pi_lo = hN + PBAR_Y - 40                           # local y of the pi bus (Metal1) on each side
    for r, f, h, extra in ((rN, fN, hN, []), (rP, fP, hP, pinv)):
        r1 = max(700, h // 2 - 150)                     # rail bar over the lower half, out bar the upper
        rb = (-PBAR_Y - PBAR, r1)
        ob = (r1 + WIDE_SP, h + 250)
        bars[f] = (rb, ob)
        for net, cx, m0, m1 in r["strips"] + extra:
            if net in ("pi", "p1"):
                top = h + PBAR_Y + PBAR + gap // 2     # into the middle (the pi bus, the p1 bus)
                bar = None
            elif net in ("p2", x1n):                    # inverter 2's drains, the NAND's stack node: inner slot
                bar = ob
                top = max(m1, bar[1])
            else:
                bar = ob if net == "out" else rb
                top = max(m1, bar[1])      # a short leg's strips reach up into their bar (Via2 column over it)
            p, q = sorted((f(m0), f(top)))
            box(d, "Metal2", cx - 100, p, cx + 100, q)
            _vias(d, 1, [cx], f(m0), f(m1))
            if bar is None:
                continue
            lo, hi = max(m0, bar[0]), min(top, bar[1])
            if hi - lo < 300:
                raise GalopError(f"cells/driver/layout.py: a {net} strip at x={cx} misses its Metal3 bar")
            _vias(d, 2, [cx], f(lo), f(hi))
    rbN, obN = bars[fN]
    rbP, obP = bars[fP]
    XO = X_LEGS + 400                                   # out bars and plate end here (legs only)
    box(d, "Metal3", XL, rbN[0], XR, rbN[1])
    box(d, "Metal3", XL, obN[0], XO, obN[1])
    box(d, "Metal3", XL, fP(obP[1]), XO, fP(obP[0]))
    box(d, "Metal3", XL, fP(rbP[1]), wo_x1, fP(rbP[0]))             # vddo bar
    box(d, "Metal3", wo_x1 + 300, fP(rbP[1]), XR, fP(rbP[0]))       # vdd bar (the inverter's sources)
    # pi: Metal1 over both signal bars and between them, Metal2 over it, contacts along both bars
    sx0 = min(rN["sbar"][0], rP["sbar"][0])
    sx1 = max(rN["sbar"][1], rP["sbar"][1])
    _poly_contacts(d, fN, rN["sbar"][0], rN["sbar"][1], rN["sbar"][2])
    _poly_contacts(d, fP, rP["sbar"][0], rP["sbar"][1], rP["sbar"][2])
    y_pi0 = rN["sbar"][2] - 40
    y_pi1 = fP(rP["sbar"][2]) + 40
    box(d, "Metal1", sx0 - 200, y_pi0, pi_x1, y_pi1)
    m2a, m2b = max(y_pi0, fN(obN[1]) + WIDE_SP), min(y_pi1, fP(obP[1]) - WIDE_SP)
    if m2b - m2a < 400:
        raise GalopError("cells/driver/layout.py: no room for the pi bus between the out bars")
    box(d, "Metal2", sx0, m2a, pi_x1, m2b)
    _via_array(d, 1, sx0, pi_x1, m2a, m2b)
    if p1_x0 < pi_x1 + WIDE_SP:
        raise GalopError("cells/driver/layout.py: the NAND's p1 bus runs into the pi bus")
    box(d, "Metal2", p1_x0, m2a, x_r[2] + 300, m2b)     # p1: the NAND's drains -> its riser
    y_p1 = 10 * ((m2a + m2b) // 20)
    draw.via(d, 2, x_r[2], y_p1, horizontal_below=True, horizontal_above=False)
    draw.via(d, 3, x_r[2], y_p1, horizontal_below=False, horizontal_above=False)
    draw.pad(d, "Metal3", x_r[2], y_p1)                 # M3.d: the stack's Metal3 at minimum area
    # the NAND's stack node x1: the inner slot over MN1A/MN1B
    a, b = sorted((fN(obN[0]), fN(obN[1])))
    box(d, "Metal3", x1_span[0], a, x1_span[1], b)
    # Metal4: plates over the rail bars and the out bars (+ the pi bus between them), Via3 arrays
    o0, o1 = obN[0], fP(obP[0])
    box(d, "Metal3", XL, o0, XO, o1)
    for x0, y0, x1, y1 in ((XL, o0, XO, o1), (XL, rbN[0], XR, rbN[1]), (XL, fP(rbP[1]), wo_x1, fP(rbP[0])),
                           (wo_x1 + 300, fP(rbP[1]), XR, fP(rbP[0]))):
        for m, v in (("Metal4", 3), ("Metal5", 4)):      # Metal4 and Metal5 plates in parallel
            box(d, m, x0, y0, x1, y1)
            _via_array(d, v, x0, x1, y0, y1)
    # enable and inverter gate bars: contacts, Metal1, Via1, a Metal2 drop to a track
    tracks = {}
    x_pi_end = x_r[-1] + 1200
    x_cell1 = x_pi_end
    top_p2 = None
    for r, f, ibar, ibar2, ba, bb, sfx in ((rN, fN, barN, barN2, barNA, barNB, ""),
                                           (rP, fP, barP, barP2, barPA, barPB, "_top")):
        t0 = -PBAR_Y - PBAR - 700               # local y of the first track (below the rail bar's Metal4)
        gbars = dict(r["ebar"])
        gbars["p2" + sfx] = ibar
        gbars["p1" + sfx] = ibar2
        gbars["in" + sfx] = ba
        gbars["act" + sfx] = bb
        order = sorted(gbars.items(), key=lambda kv: -kv[1][0])
        for i, (en, (bx0, bx1)) in enumerate(order):
            _poly_contacts(d, f, bx0, bx1, -PBAR_Y - PBAR)
            p, q = sorted((f(-PBAR_Y - PBAR - 40), f(-PBAR_Y + 40)))
            box(d, "Metal1", bx0 - 100, p, bx1 + 100, q)
            cx = 10 * ((bx0 + bx1) // 20)
            ty = t0 - i * TRK_PITCH
            yv1 = f(-PBAR_Y - PBAR // 2)
            draw.via(d, 1, cx, yv1, horizontal_below=True, horizontal_above=False)
            p, q = sorted((yv1, f(ty)))
            box(d, "Metal2", cx - 100, p - 145, cx + 100, q + 145)
            draw.via(d, 2, cx, f(ty), horizontal_below=False, horizontal_above=True)
            x_end = {"p2_top": x_r[0], "p1_top": x_r[2], "p2": x_r[0], "p1": x_r[2], "in_top": x_r[3],
                     "in": x_r[3], "act_top": x_r[4]}.get(en, x_cell1 - 300) + 300
            x_beg = XL if en == "in" else cx - 200          # `in` is labelled at the cell's left edge
            box(d, "Metal3", x_beg, f(ty) - TRK_W // 2, x_end, f(ty) + TRK_W // 2)
            tracks[en] = f(ty)
    # risers: p2 from the top track down to the bottom one; vdd from the bottom track up to the vdd bar
    y_vdd_bar = 10 * ((fP(rbP[0]) + fP(rbP[1])) // 20)
    box(d, "Metal3", XR - 200, y_vdd_bar - PORT_W // 2, x_r[1] + 300, y_vdd_bar + PORT_W // 2)
    # inverter 2's drains: the inner Metal3 slot over it (N and P), on to the p2 riser
    p2_ys = []
    for f, ob, x0 in ((fN, obN, xn2), (fP, obP, xi2)):
        a, b = sorted((f(ob[0]), f(ob[1])))
        box(d, "Metal3", x0, a, x_r[0] + 300, b)
        p2_ys.append(10 * ((a + b) // 20))
    for x, ya, yb in ((x_r[0], tracks["p2"], tracks.pop("p2_top")), (x_r[1], tracks["vdd"], y_vdd_bar),
                      (x_r[2], tracks["p1"], tracks.pop("p1_top")), (x_r[3], tracks["in"], tracks.pop("in_top")),
                      (x_r[4], tracks["act"], tracks.pop("act_top"))):
        if x == x_r[0]:
            for y in p2_ys:
                draw.via(d, 3, x, y, horizontal_below=True, horizontal_above=False)
        for y in (ya, yb):
            draw.via(d, 3, x, y, horizontal_below=True, horizontal_above=False)
        box(d, "Metal4", x - 200, min(ya, yb) - 145, x + 200, max(ya, yb) + 145)
    # pi leaves right of the out plate only as the bus itself (no port: pi is internal to this cell now)
    tracks["vss"] = 10 * ((rbN[0] + rbN[1]) // 20)
    box(d, "Metal3", XR, tracks["vss"] - PORT_W // 2, x_cell1, tracks["vss"] + PORT_W // 2)
    tracks["vddo"] = 10 * ((fP(rbP[0]) + fP(rbP[1])) // 20)
    tracks["out"] = 10 * ((o0 + o1) // 20)
    missing = set(sub.ports) - set(tracks)
    if missing:
        raise GalopError(f"cells/driver/layout.py: ports {sorted(missing)} of {sub.name} not drawn")
    ys = [v for v in tracks.values()]
    y0 = min(ys) - 600
    y1 = max(ys) + 600
    for p in sub.ports:
        if p in ("vss", "vdd"):
            continue              # labelled on their bars only (port_box): one place for the supply to enter
        lx = XL if p in ("out", "vddo", "in") else x_cell1 - 400
        draw.label(d, "Metal3", p, lx, tracks[p] - 100, lx + 400, tracks[p] + 100)
    # the driver's supply ports sit on this cell's bars (stack.build port_box): vss on the NMOS rail bar at
    # the left edge, vdd on the inverter's vdd bar (the logic cell's supplies join them by their columns)
    # vss enters between the legs and the pre-driver: the legs' current then never flows under the
    # pre-driver's sources (with the port at the left end the legs' ground bounce reached the pre-driver)
    xv = xn - 1200
    port_box = {"vss": (xv, tracks["vss"] - 200, xv + 400, tracks["vss"] + 200),
                "vdd": (XR - 400, y_vdd_bar - 200, XR, y_vdd_bar + 200)}
    for p, b in port_box.items():
        draw.label(d, "Metal3", p, *b)
    info = dict(tracks=tracks, box=(XL - 100, y0, x_cell1, y1), nets=list(tracks), rows=dict(N=rN, P=rP),
                port_box=port_box)
    return d, info

if __name__ == "__main__":
    sys.exit(main())
