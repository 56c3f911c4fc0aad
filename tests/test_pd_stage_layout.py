"""The hand-drawn stage of issue 14 (cells/pd_stage/layout.py), fast checks: the drawing follows the CDL
and PD_SIZES (no size hard-coded), op's lines are Metal2 and on's Metal4 with no MIM plate over the channel,
the chain abuts its stages and joins lated<k> to opx<k+2> on the late tracks below the NMOS row, each planted
fault (a patch in tests/faults/ applied to a copy of the sources, galop.faults: the generator has no fault
options) changes the drawing the way its check needs (issue 15: the spacing bar exactly Mn_b - 10 nm / Mn_b from
its line with the rule read from the kit deck's JSON, the smallest width changes, a closed ring left uncontacted
that the layout check must see), and a template that no longer fits the floorplan is a one-line error naming
the device. The kit DRC/LVS and the layout check of the real cells and of the faults
are the make targets stage-drc, stage-lvs, stage-layout-check and stage-faults (mk/stage.mk)."""
import json
import re
from pathlib import Path

import pytest

from galop import GalopError, stage_bench
from galop.layout.hand import Canvas
from galop.sizing import PD_SIZES

ROOT = Path(__file__).resolve().parents[1]


def _gen():
    from galop import load_file
    return load_file(ROOT / "cells" / "pd_stage" / "layout.py", "pd_stage_layout")


GEN = _gen()


def _stage(text=None, **kw):
    cv = Canvas.new(GEN.STAGE)
    st, info = GEN.build_stage(cv, text or GEN.cdl_stage(), **kw)
    return cv, st, info


_PROBE = """
import importlib.util, json, sys
spec = importlib.util.spec_from_file_location("g", "cells/pd_stage/layout.py")
g = importlib.util.module_from_spec(spec)
spec.loader.exec_module(g)
from galop.layout.hand import Canvas
from galop.layout import export
cv = Canvas.new(g.STAGE)
st, info = g.build_stage(cv, g.cdl_stage())
export.write_gds(cv.ly, cv.cell, "stage.gds")
mos = []
for inst in cv.cell.each_inst():
    c = cv.ly.cell(inst.cell_index)
    if c.is_pcell_variant() and c.name.split("$")[0] in ("nmos", "pmos"):
        p = c.pcell_parameters_by_name()
        mos.append((c.name.split("$")[0], float(str(p["w"]).rstrip("u")), float(str(p["l"]).rstrip("u")), int(p["ng"])))
box = lambda n: sorted([b.left, b.bottom, b.right, b.top] for b in (s.box for s in cv.cell.shapes(cv.li(n)).each()))
print(json.dumps(dict(info={k: v for k, v in info.items() if k in ("spacing_fault", "float_ring")},
                      x_src_a=st.col["A"]["x_src"], mos=sorted(mos), m2=box("Metal2"), activ=box("Activ"),
                      metal1=box("Metal1"), cont=len(box("Cont")))))
"""


def _faulted(tmp_path, fault):
    """The stage drawn by a copy of the sources with tests/faults/<fault>.patch applied (galop.faults): its
    facts as JSON, and the copy (stage.gds written there)."""
    from galop import faults
    dst = tmp_path / fault
    out = faults.run_in_patched_copy(fault, dst, _PROBE)
    return json.loads(out.strip().splitlines()[-1]), dst


def _mos(cv):
    """[(kind, w um, l um, ng)] of the MOS PCell instances in the stage."""
    out = []
    for inst in cv.cell.each_inst():
        c = cv.ly.cell(inst.cell_index)
        if c.is_pcell_variant() and c.name.split("$")[0] in ("nmos", "pmos"):
            p = c.pcell_parameters_by_name()
            out.append((c.name.split("$")[0], float(str(p["w"]).rstrip("u")), float(str(p["l"]).rstrip("u")),
                        int(p["ng"])))
    return sorted(out)


def _count(cv, layer, purpose="drawing"):
    li = cv.li(layer, purpose)
    return sum(1 for _ in cv.cell.shapes(li).each())


def _boxes(cv, layer):
    return [s.box for s in cv.cell.shapes(cv.li(layer)).each()]


def test_stage_draws_every_device_of_the_cdl():
    cv, st, info = _stage()
    text = GEN.cdl_stage()
    mos = [ln for ln in text.splitlines() if ln[:1] == "M"]
    caps = [ln for ln in text.splitlines() if ln[:1] == "C"]
    units = sum(int(ln.split("m=")[1].split()[0]) for ln in caps)
    assert len(_mos(cv)) == len(mos) and len(mos) > 30
    ncap = sum(1 for i in cv.cell.each_inst() if cv.ly.cell(i.cell_index).name.startswith("cmim"))
    assert ncap == units == 6
    msn = [m for m in _mos(cv) if m[0] == "nmos" and m[3] == PD_SIZES["ngs"]]
    assert msn == [("nmos", PD_SIZES["wsn"], PD_SIZES["ls"], PD_SIZES["ngs"])]
    # every port of the stage is labelled once (lated and opx included: the chain's late wire joins them)
    assert sorted(n for _, n, _ in cv.labels) == sorted(st.sub.ports)
    assert {"lated", "opx"} <= set(st.sub.ports)
    assert info["pitch"] > 0 and info["height"] > 0


def test_op_and_on_lines_take_different_layers_and_no_plate_covers_the_channel():
    """The floorplan's reason: op's column lines Metal2 (track Metal3), on's Metal4 (track Metal5), so no op
    line has an on line beside it on its own layer; no MIM (and so no Metal5 plate) between the NMOS top and
    the PMOS bottom; the late tracks (the chain's) below the NMOS row."""
    cv, st, info = _stage()
    lines = st.lines.values()
    assert {lay for x, net, lay in lines if net in ("op", "a")} == {2}
    assert {lay for x, net, lay in lines if net in ("on", "ab")} == {4}
    # on's Metal2 pads (via stacks) never overlap an op line's x, and vice versa on Metal4
    op_x = {x for x, net, lay in lines if net == "op"}
    on_x = {x for x, net, lay in lines if net == "on"}
    assert op_x and on_x and not op_x & on_x
    m5 = [b for b in _boxes(cv, "Metal5") if b.bottom < st.pbot and b.top > st.ntop]
    assert m5 and all(b.top <= info["ch"]["on"] + 100 and b.bottom >= info["ch"]["core"] - 100 for b in m5)
    mims = [b for boxes in info["caps"].values() for b in boxes]
    assert len(mims) == 6 and all(b[1] > st.pbot for b in mims)
    assert max(info["late_y"]) < st.ntop and info["ch"]["op"] < info["ch"]["core"] < info["ch"]["on"]


def test_stage_follows_pd_sizes():
    """A size change in PD_SIZES re-draws the devices (no width is hard-coded in the generator)."""
    p = dict(PD_SIZES, wn=PD_SIZES["wn"] + 1.0, wsn=PD_SIZES["wsn"] * 0.5, wb2p=PD_SIZES["wb2p"] + 0.4)
    cv0, s0, _ = _stage()
    cv1, s1, _ = _stage(stage_bench.stage_netlist(p, sim=False))
    w0 = [m[1] for m in _mos(cv0)]
    w1 = [m[1] for m in _mos(cv1)]
    assert PD_SIZES["wn"] in w0 and PD_SIZES["wn"] + 1.0 in w1 and PD_SIZES["wn"] not in w1
    assert PD_SIZES["wsn"] * 0.5 in w1 and PD_SIZES["wsn"] not in w1
    # the inverters hang 1 um deeper from the channel edge, the footer is half as tall (positions computed)
    a0, a1 = s0.m["A"][0], s1.m["A"][0]
    assert (a1.top - a1.bot) - (a0.top - a0.bot) == 1000 and a1.top == s1.ntop and a0.top == s0.ntop
    assert (s1.msn.top - s1.msn.bot) * 2 == s0.msn.top - s0.msn.bot


@pytest.mark.parametrize("change", [
    dict(wsn=24.0, wsp=48.0, ngs=6, cw=4.5, cl=4.5),                                 # the first-cut sizes
    dict(wn=2.0, wp=4.0, wkn=0.6, wkp=1.2, cw=3.0, cl=3.0, wsw=0.7, wswp=0.7),       # smaller core, wider switches
    dict(wn=4.5, wp=9.0, wkn=1.5, wkp=3.0, wsn=48.0, wsp=96.0, ngs=12),             # the lead's big set (8 um fingers)
    dict(wn=5.0, wp=10.0, wkn=2.0, wkp=4.0, wb1n=2.0, wb1p=0.6),                     # taps taller than the switches
])
def test_other_sizes_draw_every_device(change):
    """Other PD_SIZES (kit DRC and LVS were run on all four by hand: clean / PASS, stage and chain) still
    give a drawing with every device and cap unit of their CDL."""
    text = stage_bench.stage_netlist(dict(PD_SIZES, **change), sim=False)
    cv, _, info = _stage(text)
    assert len(_mos(cv)) == len([ln for ln in text.splitlines() if ln[:1] == "M"])
    ncap = sum(1 for i in cv.cell.each_inst() if cv.ly.cell(i.cell_index).name.startswith("cmim"))
    assert ncap == 6 and info["height"] > 0


def test_chain_abuts_stages_and_joins_lated_to_opx_two_stages_on(tmp_path):
    text = GEN.cdl_chain()
    top, st, info = GEN.build_chain(text, tmp_path / "c.gds")
    P, n = info["pitch"], stage_bench.N
    xs = sorted(i.trans.disp.x for i in top.cell.each_inst())
    assert xs == [k * P for k in range(n)]
    # stage k's lated is opx of stage min(k+2, n-1) (pd_chain.sp.j2); one Metal5 late track per stage on the
    # track of its parity, from stage k's lated jumper (a Via4) to that stage's opx line (a Via4 on its stack)
    ports = st.sub.ports
    conn = {int(k): dict(zip(ports, rest.split()))
            for k, rest in re.findall(r"^XS(\d+) (.*) galop_pd_stage$", text, re.M)}
    assert all(conn[k]["lated"] == conn[min(k + 2, n - 1)]["opx"] for k in range(n))
    m5 = _boxes(top, "Metal5")
    v4 = {(b.center().x, b.center().y) for b in _boxes(top, "Via4")}
    for k in range(n):
        j = min(k + 2, n - 1)
        y = info["late_y"][k % 2]
        xa, xb = k * P + info["lated_x"], j * P + info["opx_x"]
        assert any(b.center().y == y and b.left <= min(xa, xb) and b.right >= max(xa, xb) for b in m5), k
        assert (xa, y) in v4 and (xb, y) in v4, k
    late = [b for b in m5 if b.center().y in info["late_y"] and b.width() > 600]     # (not the via pads)
    assert len(late) == n
    assert len([b for b in late if b.width() > P]) == n - 2      # stage k -> opx<k+2> spans more than a pitch
    # ports of the chain = ports of the chain subcircuit (vss/vdd... are on the first stage)
    head = next(ln for ln in text.splitlines() if ln.startswith(f".subckt {GEN.CHAIN} "))
    assert sorted(set(n_ for m, n_, _ in top.labels)) == sorted(head.split()[2:])


def _m2_gap(cv, box):
    """Smallest Metal2-to-Metal2 distance from `box` (kdb.Box) to every other Metal2 shape of the cell."""
    kdb = GEN.kit.db()
    m2 = kdb.Region(cv.cell.begin_shapes_rec(cv.li("Metal2"))).merged()
    bar = kdb.Region(box)
    ep = (m2 - bar).separation_check(bar, 2000)
    return min(e.distance() for e in ep.each())


def test_spacing_rule_is_read_from_the_kit_deck():
    """Mn_b comes from the JSON the deck reads (M2.b is Mn.b for Metal2: 5_17_metaln.drc), the default file's
    value winning as in the deck's get_drc_values; the deck's M2.b check reads that key."""
    import json
    k = GEN.kit.klayout_dir()
    default = json.loads((k / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json").read_text())
    assert GEN.deck_rule("Mn_b") == round(default["drc_rules"]["Mn_b"] * 1000)
    deck = (k / "tech" / "drc" / "rule_decks" / "beol" / "5_17_metaln.drc").read_text()
    assert "drc_rules['Mn_b']" in deck and 'M#{met_no}.b' in deck
    with pytest.raises(GalopError, match="no DRC rule"):
        GEN.deck_rule("Nokit_rule")


@pytest.mark.parametrize("fault,delta", [("pd_spacing", -10), ("pd_spacing_at", 0)])
def test_spacing_fault_is_exactly_delta_from_the_rule(tmp_path, fault, delta):
    """The bar of tests/faults/pd_spacing.patch (pd_spacing_at.patch, its twin) sits Mn_b - 10 nm (Mn_b) from the
    a line, and that line is its only Metal2 neighbour within Mn_b + 0.1 um (the patched generator refuses
    anything else): -10 nm must fail M2.b, 0 (at the rule) must pass (make stage-faults runs the kit DRC on both)."""
    kdb = GEN.kit.db()
    cv0, st0, _ = _stage()
    got, _ = _faulted(tmp_path, fault)
    f = got["info"]["spacing_fault"]
    assert f["rule"] == "M2.b" and f["value_nm"] == GEN.deck_rule("Mn_b") and f["gap_nm"] == f["value_nm"] + delta
    old = sorted([b.left, b.bottom, b.right, b.top] for b in _boxes(cv0, "Metal2"))
    new = [b for b in got["m2"] if b not in old]
    assert len(new) == 1 and new[0][2] - new[0][0] == 200 and new[0][3] - new[0][1] == 720   # Mn.a, Mn.d
    cv0.cell.shapes(cv0.li("Metal2")).insert(kdb.Box(*new[0]))      # the same bar in the product's drawing
    assert _m2_gap(cv0, kdb.Box(*new[0])) == f["value_nm"] + delta
    assert new[0][0] == st0.col["A"]["x_src"] + 100 + f["value_nm"] + delta


def test_width_faults_are_the_smallest_changes(tmp_path):
    """tests/faults/pd_width.patch: one device 10 nm narrower (the generator's width grid on a one-finger device);
    pd_finger.patch: one finger fewer at the same finger width. Everything else drawn as the CDL says."""
    from collections import Counter
    cv0, _, _ = _stage()
    m0 = [tuple(x) for x in _mos(cv0)]
    m = [tuple(x) for x in _faulted(tmp_path, "pd_width")[0]["mos"]]
    wn = PD_SIZES["wn"]
    assert PD_SIZES["ngi"] == 1
    assert Counter(m0) - Counter(m) == Counter([("nmos", wn, 0.13, 1)])              # one device changed ...
    assert Counter(m) - Counter(m0) == Counter([("nmos", round(wn - 0.01, 3), 0.13, 1)])   # ... by 10 nm
    m = [tuple(x) for x in _faulted(tmp_path, "pd_finger")[0]["mos"]]
    ng, ws = PD_SIZES["ngs"], PD_SIZES["wsn"]
    assert ("nmos", ws * (ng - 1) / ng, PD_SIZES["ls"], ng - 1) in m
    assert ("nmos", ws, PD_SIZES["ls"], ng) not in m and len(m) == len(m0)


def test_float_ring_is_closed_uncontacted_and_the_layout_check_sees_it(tmp_path):
    """tests/faults/pd_floatring.patch: the NMOS ring's diffusion stays closed (the same Activ) but no Cont is left
    on it; the layout check must FAIL it, naming the floating ring, while the drawn stage passes (the matching
    case)."""
    from galop import layout_check
    from galop.layout import export
    cv0, _, _ = _stage()
    kind = "nmos"
    got, dst = _faulted(tmp_path, "pd_floatring")
    gone = got["info"]["float_ring"]["contacts_removed"]
    assert got["info"]["float_ring"]["kind"] == kind and gone > 10
    box = lambda n: sorted([b.left, b.bottom, b.right, b.top] for b in _boxes(cv0, n))   # noqa: E731
    assert got["activ"] == box("Activ") and got["metal1"] == box("Metal1")
    assert got["cont"] == _count(cv0, "Cont") - gone
    r = layout_check.check(dst / "stage.gds")
    assert r["rings"][kind]["rings"] == 0 and r["rings"][kind]["closed"] == 1
    assert any("no contact on them" in b for b in r["bad"]), r["bad"]
    assert r["rings"]["pmos"]["unprotected"] == 0
    gds = tmp_path / "ok" / "galop_pd_stage.gds"
    export.write_gds(cv0.ly, cv0.cell, gds)
    assert layout_check.check(gds)["bad"] == []


def test_bad_template_and_options_are_one_line_errors():
    text = "\n".join(ln for ln in GEN.cdl_stage().splitlines() if not ln.startswith("MSN "))
    with pytest.raises(GalopError, match="MSN"):
        _stage(text)
    # the old template (a late input through its own inverter, no opx/lated ports) is refused by name
    old = GEN.cdl_stage().replace(" lated opx edge", " late edge")
    with pytest.raises(GalopError, match="port"):
        _stage(old)


def test_drc_expect_clean_twin_is_judged_in_the_same_batch(tmp_path, monkeypatch, capsys):
    """galop.drc --expect-fail FAULT --expect-clean TWIN (stage-faults' spacing pair): exit 0 only when the
    fault has a violation AND the twin at the rule is clean; either side wrong is a failure named."""
    from collections import Counter
    from galop import drc, records
    monkeypatch.setattr(records, "REC_DIR", tmp_path / "records")
    found = {}
    monkeypatch.setattr(drc, "run", lambda g, topcell=None: Counter(found[Path(g).parent.name]))
    fault, twin = "build/gds/fault/x_below/c.gds", "build/gds/fault/x_at/c.gds"
    for below, at, rc in (({"M2.b": 1}, {}, 0), ({}, {}, 1), ({"M2.b": 1}, {"M2.b": 1}, 1)):
        found.update(x_below=below, x_at=at)
        assert drc.main(["--expect-fail", fault, "--expect-clean", twin]) == rc, (below, at)
        out = capsys.readouterr().out
        assert ("planted fault NOT caught" in out) == (not below)
        assert "x_at/c.gds: clean" in out if not at else "x_at/c.gds: 1 violations" in out
