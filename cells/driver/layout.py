"""Layout generator of the output driver (cells/driver/driver.sp.j2, CDL galop.driver_bench.cell(sim=False)).

Two row cells, stacked (galop.layout.stack), because the final stage has its own supply and n-well:
  - galop_driver_logic: decoder gates (flattened from the template's galop_drv_* subcircuits) and the
    pre-driver NAND2 + inverters, one compact row (rowcell.build_compact: clusters of NMOS / PMOS each in
    its own ring / n-well, each net's track only over its pins; the pre-driver at the left end beside the
    Metal4 columns; logic_compact(), _cached_order()). Folding it to the output cell's width needs 5 bands
    whose own Metal4 columns collide with the stack's, for little area gained;
  - galop_driver_out: the 8 final legs (enable + signal device per side, multi-finger as in the template),
    PMOS in their own vddo n-well with an n+ ring on vddo, NMOS in a p+ ring on vss.
Shared nets (pi, enables, vdd, vss) run as vertical Metal4 columns. The heavy nets of the final stage
(out, vddo, vss) get wide horizontal Metal5 straps over the output cell's channel, tied to their Metal3
track by a Via3/Via4 stack at every source/drain stub of that net; the straps are the cell's pins for the
pad (out) and the supplies (Metal5 labels; the Metal3 track labels stay for the tile assembly).

Current density (kit LEF sg13g2_tech.lef, DCCURRENTDENSITY AVERAGE): Metal1 1 mA/um, Metal2-5 2 mA/um,
Via1-4 0.4 mA per cut, TopVia1 1.4 mA. The driver draws 12-17 pC per pulse (build/driver/energy.json:
E/VDD); at the tile's 10 MHz PRF that is <= 0.2 mA average, shared by the legs' stubs: each
Metal5 strap (STRAP_MIN_W or wider) carries <= 0.1 mA/um average, >= 20x under the limit; the ~10 mA
peak of a pulse edge gives about 3 mA/um peak in a strap (peak is not the EM figure; its IR drop is in
the extracted re-simulation).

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
HEAVY = ("vss", "out", "vddo")       # nets of the final stage's current path, strapped on Metal5
STRAP_MIN_W = 2000                   # nm
COL_KEEP = 800                       # nm: no via stack within this of a Metal4 column (stack.py's)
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
    out = [d for d in devs if d[1][3] == "vddo" or re.fullmatch(r"M[NP][ES]\d+", d[0])]
    logic = [d for d in devs if d not in out]
    nets_o = {n for d in out for n in d[1]}
    nets_l = {n for d in logic for n in d[1]}
    shared = nets_o & nets_l
    # output cell port order: heavy tracks 9 apart so each Metal5 strap can be ~3.5 um wide
    en = sorted(n for n in shared if n.startswith("en")) + []
    p_out = ["vss", "pi"] + [n for n in en if not n.startswith("enb")] + ["out"] + \
        [n for n in en if n.startswith("enb")] + ["vddo"] + sorted(shared - set(en) - {"vss", "pi"})
    p_out = list(dict.fromkeys(p_out))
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


def _via2_xs(design, y):
    """x centres of the Via2 cuts on the track at y (the stubs that land there)."""
    from laygo2.object.physical import Rect
    xs = []
    for _, e in design.items():
        if isinstance(e, Rect) and e.layer[0] == "Via2":
            (x0, y0), (x1, y1) = e.xy.tolist()
            if (y0 + y1) // 2 == y:
                xs.append((x0 + x1) // 2)
    return sorted(xs)


def straps(design, info, cols_x):
    """Metal5 straps of the heavy nets over the output cell's channel, via stacks at the stubs."""
    ty = info["tracks"]
    x0, _, x1, _ = info["box"]
    ys = sorted(ty[n] for n in HEAVY)
    res = {}
    for i, n in enumerate(HEAVY):
        y = ty[n]
        lo = (ys[i - 1] + y) // 2 + 300 if i > 0 else y - 2200
        hi = (ys[i + 1] + y) // 2 - 300 if i < len(HEAVY) - 1 else y + 2200
        lo, hi = 10 * (lo // 10), 10 * (hi // 10)
        if hi - lo < STRAP_MIN_W:
            raise GalopError(f"cells/driver/layout.py: Metal5 strap of {n} only {(hi - lo) / 1e3:.2f} um wide; "
                             "space the heavy tracks further apart")
        box(design, "Metal5", x0, lo, x1, hi)
        xs = [x for x in _via2_xs(design, y) if all(abs(x - c) > COL_KEEP for c in cols_x)]
        if not xs:
            raise GalopError(f"cells/driver/layout.py: no stub of {n} free of the Metal4 columns")
        # Via3 + Via4 at every stub; stubs closer than a Metal4 pad pitch share one Metal4 bar (M4.b)
        groups = [[xs[0]]]
        for x in xs[1:]:
            if x - groups[-1][-1] < 380 + R["mx_space"]:
                groups[-1].append(x)
            else:
                groups.append([x])
        for g in groups:
            for x in g:
                for v in (3, 4):
                    draw.cbox(design, f"Via{v}", x, y, R["via"], R["via"])
            box(design, "Metal4", g[0] - 190, y - 190, g[-1] + 190, y + 190)
        draw.label(design, "Metal5", n, x0, lo, x0 + 2000, hi)
        res[n] = dict(width_um=(hi - lo) / 1e3, vias=len(xs))
    return res


def leg_wiring(design, devs):
    """Low-resistance wiring inside each final-stage leg (output cell). The row compiler reaches every
    source/drain strip with one Via1 and one Via2 at its channel end; extracted, that put about 80 ohm in
    series with the base leg (Magic's via 9 ohm/cut, contact 17 ohm) and cut every setting's drive by
    13-15 %. Here every strip gets a Metal2 rail over its whole length with Via1 cuts every 0.41 um,
    and each leg gets three horizontal Metal3 bars over its fingers (rail, stack node, out) with Via2
    cuts wherever a rail of the same net crosses its bar: the stack node (xn_k/xp_k) is joined inside the
    leg and the leg's out/rail strips are tied together before their stubs reach the tracks."""
    from laygo2.object.physical import Instance
    from galop.layout import templates
    nets = {n: nn for n, nn, _ in devs}
    legs = {}
    for _, e in list(design.items()):
        if not isinstance(e, Instance) or e.cellname not in ("nmos", "pmos"):
            continue
        dev = e.name.rsplit("_", 1)[0]
        m = re.fullmatch(r"M([NP])[ES](\d+)", dev)
        if not m:
            continue
        pins = templates.mos_pins(e.params, e.cellname)
        sd = [pins[k] for k in sorted((k for k in pins if k.startswith("sd")), key=lambda q: int(q[2:]))]
        d_, _, s_, _ = nets[dev]
        ox, oy = (int(v) for v in e.xy)
        strips = []
        for i, p in enumerate(sd):
            (px0, py0), (px1, py1) = p.xy.tolist()
            cx = ox + (px0 + px1) // 2
            y0, y1 = oy + py0, oy + py1
            box(design, "Metal1", cx - 105, y0, cx + 105, y1)            # strip widened to 0.21 for Via1
            box(design, "Metal2", cx - 100, y0, cx + 100, y1)            # rail, joins the stub at the top
            top_free = y1 - 145 - 95 - R["via_space"]                    # below the compiler's Via1
            y = -(-(y0 + 60 + 95) // 10) * 10       # centres on 10 nm (cbox rounds), pitch 0.42
            while y + 95 <= top_free:
                draw.cbox(design, "Via1", cx, y, R["via"], R["via"])
                y += 420
            strips.append((s_ if i % 2 == 0 else d_, cx, y0, y1))
        legs.setdefault((m.group(1), m.group(2)), []).extend(strips)
    nbars = 0
    for (kind, k), strips in legs.items():
        y0 = max(s[2] for s in strips) + 60
        y1 = min(s[3] for s in strips) - 10          # the rail continues into the stub above the strip
        rail = "vss" if kind == "N" else "vddo"
        stacknode = f"x{kind.lower()}{k}"
        order = [rail, stacknode, "out"]
        bw = (y1 - y0 - 2 * R["mx_space"]) // 3 // 10 * 10
        if bw < R["via"] + 30:
            continue             # fingers too short for the bars (counted: build() requires all 16)
        nv = max(1, (bw - 30 + R["via_space"]) // 420)
        for j, net in enumerate(order):
            xs = [s[1] for s in strips if s[0] == net]
            if not xs:
                continue
            b0 = y0 + j * (bw + R["mx_space"])
            ext = max(150, (-(-R["mx_area"] // bw) - (max(xs) - min(xs))) // 20 * 10 + 20)   # M3.d area, 10 nm
            box(design, "Metal3", min(xs) - ext, b0, max(xs) + ext, b0 + bw)
            span = nv * 420 - R["via_space"]
            c0 = 10 * ((b0 + (bw - span) // 2 + R["via"] // 2) // 10)
            for x in xs:
                for v in range(nv):
                    draw.cbox(design, "Via2", x, c0 + v * 420, R["via"], R["via"])
        nbars += 1
    return nbars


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
    key = (repr(sub), (), (), 8, ())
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


def logic_compact(drawn: str, opts: dict) -> dict:
    """cell options of the logic cell drawn compact (rowcell.build_compact: each net's Metal3 track only over
    its own pins). With the full-width tracks of rowcell.build every logic net ran over the cell's 217 um:
    the pre-driver's p1 carried 111 fF, the NAND's series node 100 fF and p2 64 fF of Metal3 (Magic), and
    the extracted pre-driver stopped toggling at 4.65 GHz (docs/driver.md, "Extracted driver: cause and
    attempts"). Each port track is extended to its Metal4 column (stack.build places the columns at fixed
    x: a first pass gives them) and, for a port of the driver, to the cell's left edge, where stack.build
    labels it."""
    from galop.layout import rowcell
    _, _, info = stack.build(drawn, NAME, order=lambda i: (i[0] != "XL",), cell_opts=opts)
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


def build(text: str, path: Path):
    drawn = split_text(text)
    opts = {}
    opts[LOGIC] = logic_compact(drawn, opts)
    d, designs, info = stack.build(drawn, NAME, order=lambda i: (i[0] != "XL",), cell_opts=opts)
    oinfo = info["infos"][OUTC]
    # the output cell sits above the logic cell; stack's columns are at absolute x (cell left edges at 0)
    cols = [c - (-oinfo["box"][0]) for c in info["columns"].values()]
    st = straps(designs[OUTC], oinfo, cols)
    nb = leg_wiring(designs[OUTC], flatten(text)[0])
    if nb != 16:
        raise GalopError(f"cells/driver/layout.py: only {nb} of 16 legs got their Metal3 bars")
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
    return dict(info, straps=st, antenna_diodes=nd, width=max(info["width"], bb.width()))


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
    s = ", ".join(f"{n} {v['width_um']:.2f} um / {v['vias']} via stacks" for n, v in info["straps"].items())
    print(f"layout: {NAME} -> {a.out} ({info['width'] / 1000:.1f} x {info['height'] / 1000:.1f} um, "
          f"{len(info['columns'])} Metal4 columns; Metal5 straps: {s}; {info['antenna_diodes']} antenna diodes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
