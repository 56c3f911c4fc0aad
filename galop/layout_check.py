"""Layout check of generated GDS (issue 4): reads the GDS only, no generator data.

1. Guard rings. Every NMOS gate (GatPoly over Activ, outside NWell) must lie inside the hole of a closed
   p+ substrate ring (Activ under pSD outside NWell, merged: a polygon with a hole), and every PMOS gate
   (inside NWell) inside the hole of a closed n+ well ring (Activ in NWell without pSD). A ring counts
   only if it is contacted (a Cont on its diffusion with Metal1 over it), i.e. tied by metal rather than a
   floating diffusion loop; a closed ring without one is reported as floating. A ring opened anywhere has
   no hole, so the gates it should hold are reported unprotected. (Which net the ring's metal reaches is
   LVS's to judge: a ring tied to a floating metal leaves the devices' bulk off vss/vdd there.)
2. Dummy end cells (cells holding delay-cell instances, i.e. the line). Connectivity of Metal1-TopMetal1
   with their vias and labels is extracted by klayout.db (LayoutToNetlist) over the hierarchy. The line
   must hold at least one delay cell whose `edge` is not a top-level port (the dummy end stages); each
   `edge` net must reach no other pin and no port (unconnected to the combiner bus), and its input `a`
   must be the `op` net of another stage (it loads the last stage). Every other stage's edge must be a
   top-level `edge<k>` port.
Usage: python -m galop.layout_check GDS [GDS ...] [--expect-fail]
"""
import argparse
import sys
import time
from pathlib import Path

from . import GalopError, records, unmet
from .layout import kit

STAGE = "galop_delay_cell"
CONDUCTORS = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
              "TopVia1", "TopMetal1"]


def _load(gds: Path):
    kdb = kit.db()
    gds = Path(gds)
    if not gds.is_file():
        raise GalopError(f"{gds}: GDS not found; run `make layout` first")
    ly = kdb.Layout()
    ly.read(str(gds))
    tops = ly.top_cells()
    if len(tops) != 1:
        raise GalopError(f"{gds}: {len(tops)} top cells; a generated GDS has one")
    return kdb, ly, tops[0]


def _region(kdb, ly, top, name, purpose="drawing"):
    l, d = kit.layer(name, purpose)
    li = ly.find_layer(l, d)
    if li is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(li)).merged()


def _holes(kdb, ring: "Region") -> "Region":
    out = kdb.Region()
    for p in ring.each():
        for h in range(p.holes()):
            out.insert(kdb.Polygon(list(p.each_point_hole(h))))
    return out.merged()


def check_rings(kdb, ly, top) -> dict:
    """Gates per kind, closed contacted rings per kind, and the gates outside every ring's hole."""
    R = lambda n: _region(kdb, ly, top, n)   # noqa: E731
    act, poly, nw, psd, cont, m1 = R("Activ"), R("GatPoly"), R("NWell"), R("pSD"), R("Cont"), R("Metal1")
    gates = (poly & act)
    tie = cont.interacting(m1)          # a contact with metal over it (a Cont alone ties nothing)
    out = {}
    for kind, g, ring in (("nmos", gates - nw, (act & psd) - nw), ("pmos", gates & nw, (act & nw) - psd)):
        closed = kdb.Region([p for p in ring.each() if p.holes() > 0])
        contacted = closed.interacting(tie)
        floating = closed.not_interacting(tie)
        holes = _holes(kdb, contacted)
        bad = g.not_inside(holes)
        out[kind] = dict(gates=g.count(), rings=contacted.count(), closed=closed.count(),
                         floating=floating.count(), floating_gates=g.inside(_holes(kdb, floating)).count(),
                         open_or_floating=ring.count() - contacted.count(),
                         unprotected=bad.count(), where=[(round(b.left * kit.DBU, 3), round(b.bottom * kit.DBU, 3))
                                                         for b in (p.bbox() for p in list(bad.each())[:3])])
    return out


def _netlist(kdb, ly, top):
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    lay = {}
    for n in CONDUCTORS:
        l, d = kit.layer(n)
        li = ly.find_layer(l, d)
        lay[n] = l2n.make_layer(li if li is not None else ly.layer(l, d), n)
    for a, b in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(lay[a])
        l2n.connect(lay[a], lay[b])
    l2n.connect(lay[CONDUCTORS[-1]])
    for n in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        try:
            l, d = kit.layer(n, "text")
        except GalopError:
            continue
        li = ly.find_layer(l, d)
        if li is not None:
            t = l2n.make_text_layer(li, n + "_text")
            l2n.connect(lay[n], t)
    l2n.extract_netlist()
    return l2n, l2n.netlist()    # the netlist lives only as long as its l2n


def check_dummy(kdb, ly, top) -> dict:
    """None if the cell holds no delay-cell instances; else a dict of findings (problems in 'bad')."""
    l2n, nl = _netlist(kdb, ly, top)
    topc = nl.circuit_by_name(top.name)
    # the stage and its variants (galop_delay_cell_mux: stage 0 with the input mux), each with its pins
    stages = [c for c in nl.each_circuit() if c.name == STAGE or c.name.startswith(STAGE + "_")]
    if topc is None or not stages or topc in stages:
        return None
    pins = {}
    for c in stages:
        pin = {}
        for p in c.each_pin():
            net = c.net_for_pin(p.id())
            if net is not None and net.name:
                pin[net.name] = p.id()
        for need in ("op", "edge", "mask"):
            if need not in pin:
                raise GalopError(f"{top.name}: {c.name} has no labelled '{need}' port in the GDS")
        pins[c.name] = pin
    # ports of the top cell: its labelled nets (a top circuit has no pins; every label this flow
    # draws at the top is a port)
    ports = {n.cluster_id: n.name for n in topc.each_net() if n.name}
    insts = [sc for sc in topc.each_subcircuit() if sc.circuit_ref().name in pins]

    def net(sc, name):
        pin = pins[sc.circuit_ref().name]
        return sc.net_for_pin(pin[name]) if name in pin else None

    def npins(n):
        return 0 if n is None else (sum(1 for _ in n.each_subcircuit_pin()) + sum(1 for _ in n.each_pin()))

    bad = []
    dummies = []
    edges = set()
    for sc in insts:
        e = net(sc, "edge")
        name = e.name if e is not None else ""
        if e is not None and name.startswith("edge") and name[4:].isdigit() and e.cluster_id in ports:
            edges.add(name)
        else:
            dummies.append(sc)
    ops = {net(sc, "op").cluster_id for sc in insts if net(sc, "op") is not None}
    if not dummies:
        bad.append("no dummy end stage (a delay cell whose edge is no edge<k> port)")
    for sc in dummies:
        e, a, m = net(sc, "edge"), net(sc, "a"), net(sc, "mask")
        if e is not None and (npins(e) > 1 or e.cluster_id in ports):
            bad.append(f"dummy {sc.expanded_name()}: edge net '{e.expanded_name()}' reaches {npins(e) - 1} other "
                       "pin(s)/port(s): it must be unconnected to the combiner bus")
        if sc.circuit_ref().name != STAGE:
            bad.append(f"dummy {sc.expanded_name()}: a {sc.circuit_ref().name} off the edge bus")
        elif a is None or a.cluster_id not in ops:
            bad.append(f"dummy {sc.expanded_name()}: input a is not a stage's op (it does not load the last stage)")
    for sc in insts:
        e = net(sc, "edge")
        if sc not in dummies and npins(e) > 1:
            bad.append(f"stage {sc.expanded_name()}: edge net {e.name} is shared with another cell "
                       "(a dummy or second stage on the combiner bus)")
    n_edge_ports = sum(1 for n in ports.values() if n.startswith("edge") and n[4:].isdigit())
    if len(edges) != n_edge_ports:
        bad.append(f"{len(edges)} stages drive edge ports, the line has {n_edge_ports} edge<k> ports")
    return dict(stages=len(insts) - len(dummies), dummies=len(dummies), edge_ports=len(edges), bad=bad)


def check(gds: Path) -> dict:
    kdb, ly, top = _load(gds)
    rings = check_rings(kdb, ly, top)
    bad = []
    for kind, r in rings.items():
        what = "p+ substrate" if kind == "nmos" else "n+ well"
        if r["unprotected"]:
            bad.append(f"{r['unprotected']} of {r['gates']} {kind} gates not inside a closed, contacted "
                       f"{what} ring (first at {r['where']})")
        if r["floating_gates"]:
            bad.append(f"{r['floating']} closed {what} ring(s) around {r['floating_gates']} {kind} gates with no "
                       "contact on them (floating: no Cont with Metal1 on the ring's diffusion)")
        if r["gates"] and not r["closed"]:
            bad.append(f"no closed {kind} guard ring at all")
    if not (rings["nmos"]["gates"] + rings["pmos"]["gates"]):
        bad.append("no MOS gates found: nothing to protect (empty or wrong GDS)")
    dummy = check_dummy(kdb, ly, top)
    if dummy:
        bad += dummy["bad"]
    return dict(cell=top.name, rings=rings, dummy=dummy, bad=bad)


def main(argv=None):
    ap = argparse.ArgumentParser(description="guard-ring and dummy-cell check of generated GDS")
    ap.add_argument("gds", nargs="+")
    ap.add_argument("--expect-fail", action="store_true", help="planted fault: pass only if the check fails")
    a = ap.parse_args(argv)
    missed = []
    for g in a.gds:
        t0 = time.time()
        try:
            r = check(Path(g))
        except GalopError as e:
            print(f"error: {e}")
            return 2
        rn, rp = r["rings"]["nmos"], r["rings"]["pmos"]
        s = (f"nmos {rn['gates'] - rn['unprotected']}/{rn['gates']} gates in {rn['rings']} p+ rings, "
             f"pmos {rp['gates'] - rp['unprotected']}/{rp['gates']} gates in {rp['rings']} n+ rings")
        if r["dummy"]:
            d = r["dummy"]
            s += f"; {d['stages']} stages on edge ports, {d['dummies']} dummy end stage(s)"
        status = "FAIL" if r["bad"] else "PASS"
        print(f"layout-check: {g}: {status}: {s} [{time.time() - t0:.1f} s]", flush=True)
        for b in r["bad"]:
            print(f"  - {b}")
        name = unmet.check_name("layout_check", g, a.expect_fail)
        ok = bool(r["bad"]) == a.expect_fail
        records.check(name, ok, measured=len(r["bad"]), note=("planted fault: " if a.expect_fail else "") + status)
        if not ok:
            missed.append(name)
    if a.expect_fail and missed:
        print("layout-check: planted fault NOT caught")
    return unmet.gate(missed, who="layout-check")


if __name__ == "__main__":
    sys.exit(main())
