"""DELIBERATE TEST BUG (a tool of the tests, not a fault file of galop/faults.py: tests/faults/lib/): a planted fault for the kit's antenna rules, owned by the tests, never by the product.

It damages a COPY of a clean block GDS: a Metal3-or-whichever-metal plate, joined by a strip to the pin of one
gate-only net (no diffusion on the net, so no protection diode), sized so the net's cumulative metal area
over its gate area is RATIO. The kit's Ant.b limit is 200 (metal/gate, without a diode; ratio >= 200 is a
violation): a copy at 202 must FAIL the DRC with the antenna deck, its twin at 198 must PASS it (the gate
shown at its limit on both sides). The strip and plate leave the block at the edge nearest the pin, outside
its bounding box, and the free room they need is checked (a wide plate keeps 2 um from everything).
The net's gate and metal areas are measured here with the antenna deck's connectivity (KLayout
LayoutToNetlist: GatPoly/Activ gate, Cont, Metal1..TopMetal2 with their vias), printed with the ratio drawn.

Usage: python tests/faults/lib/antenna_plate.py GDS --net NET --ratio R --out OUT [--topcell T] [--height UM]
Bad input (no such pin, a net with a diode, no free edge) gives a one-line error and exit 2.
"""
import argparse
import sys
from pathlib import Path

LAYERS = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), nsd_block=(7, 21), psd=(14, 0),
              m1=(8, 0), v1=(19, 0), m2=(10, 0), v2=(29, 0), m3=(30, 0), v3=(49, 0), m4=(50, 0),
              v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0), tv2=(133, 0), tm2=(134, 0))
STACK = ["cont", "m1", "v1", "m2", "v2", "m3", "v3", "m4", "v4", "m5", "tv1", "tm1", "tv2", "tm2"]
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
PIN_TEXT = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25)}
SPACE = 210          # nm, M2-M5 space (M*.b)
KEEP = 2000          # nm, the plate's distance from the block
UM2 = 1e-6           # um^2 per nm^2


class Bad(Exception):
    pass


def net_areas(ly, top, kdb, metal, label):
    """(gate um^2, metal um^2 on Metal1..TopMetal2, diffusion um^2, the pin's polygon) of the net whose pin
    text `label` sits on `metal`."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    R = {k: l2n.make_layer(ly.layer(*v), k) for k, v in LAYERS.items()}
    gate = R["poly"] & R["activ"]
    pof = R["poly"] - R["activ"]
    diff = R["activ"] - R["poly"] - R["nsd_block"]
    for r, n in ((gate, "gate"), (pof, "pof"), (diff, "diff")):
        l2n.register(r, n)
        l2n.connect(r)          # a derived layer conducts only once declared
    for a, b in ((pof, gate), (gate, R["cont"]), (pof, R["cont"]), (diff, R["cont"])):
        l2n.connect(a, b)
    for a, b in zip(STACK, STACK[1:]):
        l2n.connect(R[a], R[b])
    for k in STACK:
        l2n.connect(R[k])
    l2n.extract_netlist()
    pts = []
    it = top.begin_shapes_rec(ly.layer(*PIN_TEXT[metal]))
    while not it.at_end():
        if it.shape().is_text() and it.shape().text.string == label:
            pts.append(it.shape().text.transformed(it.trans()).position())
        it.next()
    if not pts:
        raise Bad(f"no pin text '{label}' on {metal} in {top.name}; pass --net with a pin of the block")
    net = l2n.probe_net(R[metal], pts[0])
    if net is None:
        raise Bad(f"pin '{label}' of {top.name} is on no {metal} shape")
    area = lambda r: l2n.shapes_of_net(net, r, True).merged().area() * UM2
    g, d = area(gate), area(diff)
    m = sum(area(R[k]) for k in METALS)
    pin = [p for p in kdb.Region(top.begin_shapes_rec(ly.layer(*LAYERS[metal]))).merged().each()
           if p.bbox().contains(pts[0])]
    return g, m, d, pin[0], pts[0]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("--net", required=True)
    ap.add_argument("--ratio", type=float, required=True, help="metal/gate area ratio to draw (kit limit 200)")
    ap.add_argument("--out", required=True)
    ap.add_argument("--topcell")
    ap.add_argument("--metal", default="m3", choices=sorted(PIN_TEXT))
    ap.add_argument("--height", type=float, default=10.0, help="plate height, um")
    a = ap.parse_args(argv)
    import klayout.db as kdb
    try:
        if not Path(a.gds).is_file():
            raise Bad(f"{a.gds}: GDS not found; draw the block first (make layout)")
        ly = kdb.Layout()
        ly.read(a.gds)
        top = ly.cell(a.topcell) if a.topcell else ly.top_cell()
        if top is None:
            raise Bad(f"no top cell {a.topcell}")
        g, m, d, pin, pt = net_areas(ly, top, kdb, a.metal, a.net)
        if g <= 0:
            raise Bad(f"net '{a.net}' reaches no gate; choose a gate input of the block")
        if d > 0.16:
            raise Bad(f"net '{a.net}' reaches {d:.2f} um^2 of diffusion (a diode to the kit's antenna deck); "
                      "choose a gate-only input")
        add = a.ratio * g - m                       # um^2 of metal to add (strip + plate)
        bb, pb = top.bbox(), pin.bbox()
        mreg = kdb.Region(top.begin_shapes_rec(ly.layer(*LAYERS[a.metal]))).merged()
        others = mreg - kdb.Region(pin)
        w = min(pb.height(), pb.width())
        h = int(round(a.height * 1000 / 10)) * 10
        cy = 10 * ((pb.bottom + pb.top) // 20)
        cx = 10 * ((pb.left + pb.right) // 20)
        # strip from the pin to KEEP outside the block, then the plate; try the nearest edge first
        cands = sorted([("left", pb.left - bb.left), ("right", bb.right - pb.right),
                        ("down", pb.bottom - bb.bottom), ("up", bb.top - pb.top)], key=lambda t: t[1])
        for side, _ in cands:
            if side == "left":
                strip = kdb.Box(bb.left - KEEP, cy - w // 2, pb.left + w, cy + w // 2)
            elif side == "right":
                strip = kdb.Box(pb.right - w, cy - w // 2, bb.right + KEEP, cy + w // 2)
            elif side == "down":
                strip = kdb.Box(cx - w // 2, bb.bottom - KEEP, cx + w // 2, pb.bottom + w)
            else:
                strip = kdb.Box(cx - w // 2, pb.top - w, cx + w // 2, bb.top + KEEP)
            if not others.interacting(kdb.Region(strip).sized(SPACE - 1)).count():
                break
        else:
            raise Bad(f"no free path on {a.metal} from pin '{a.net}' to an edge of {top.name}")
        s_new = (kdb.Region(strip) - mreg).area() * UM2
        rest = add - s_new
        if rest <= h * 1e-3 * 0.2:
            raise Bad(f"ratio {a.ratio} needs {add:.2f} um^2 more metal, less than the strip to the edge; "
                      "use a larger ratio")
        L = int(round(rest / (h * 1e-3) * 1000 / 5)) * 5    # nm, 5 nm grid
        if side == "left":
            plate = kdb.Box(strip.left - L, cy - h // 2, strip.left, cy + h // 2)
        elif side == "right":
            plate = kdb.Box(strip.right, cy - h // 2, strip.right + L, cy + h // 2)
        elif side == "down":
            plate = kdb.Box(cx - h // 2, strip.bottom - L, cx + h // 2, strip.bottom)
        else:
            plate = kdb.Box(cx - h // 2, strip.top, cx + h // 2, strip.top + L)
        top.shapes(ly.layer(*LAYERS[a.metal])).insert(strip)
        top.shapes(ly.layer(*LAYERS[a.metal])).insert(plate)
        g2, m2, _, _, _ = net_areas(ly, top, kdb, a.metal, a.net)
        Path(a.out).parent.mkdir(parents=True, exist_ok=True)
        ly.write(a.out)
    except Bad as e:
        print(f"error: {a.gds}: {e}")
        return 2
    print(f"antenna fault: {a.out}: net {a.net} of {top.name}: gate {g2:.4f} um^2, metal {m:.2f} -> {m2:.2f} um^2 "
          f"({a.metal} plate {plate.width() / 1e3:.3f} x {plate.height() / 1e3:.3f} um to the {side}), "
          f"ratio {m2 / g2:.2f} (asked {a.ratio}; kit Ant.b limit 200, violation at >= 200)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
