"""The hand-drawn stage of issue 14 (cells/pd_stage/layout.py), fast checks: the drawing follows the CDL
and PD_SIZES (no size hard-coded), the chain abuts its stages and joins late two stages on, each planted
fault changes the drawing the way its check needs, and a template that no longer fits the floorplan is a
one-line error naming the device. The kit DRC/LVS and the layout check of the real cells and of the faults
are the make targets stage-drc, stage-lvs, stage-layout-check and stage-faults (mk/stage.mk)."""
import importlib.util
from pathlib import Path

import pytest

from galop import GalopError, stage_bench
from galop.layout import kit
from galop.layout.hand import Canvas
from galop.sizing import PD_SIZES

ROOT = Path(__file__).resolve().parents[1]


def _gen():
    spec = importlib.util.spec_from_file_location("pd_stage_layout", ROOT / "cells" / "pd_stage" / "layout.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


GEN = _gen()


def _stage(text=None, **kw):
    cv = Canvas.new(GEN.STAGE)
    cv.drop_via = kw.pop("open_via", None)
    st, info = GEN.build_stage(cv, text or GEN.cdl_stage(), **kw)
    return cv, st, info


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
    # every port of the stage is labelled once
    assert sorted(n for _, n, _ in cv.labels) == sorted(st.sub.ports)
    assert info["pitch"] > 0 and info["height"] > 0


def test_stage_follows_pd_sizes():
    """A size change in PD_SIZES re-draws the devices (no width is hard-coded in the generator)."""
    p = dict(PD_SIZES, wn=PD_SIZES["wn"] + 1.0, wsn=PD_SIZES["wsn"] * 0.5, wb2p=PD_SIZES["wb2p"] + 0.4)
    cv0, _, i0 = _stage()
    cv1, _, i1 = _stage(stage_bench.stage_netlist(p, sim=False))
    w0 = [m[1] for m in _mos(cv0)]
    w1 = [m[1] for m in _mos(cv1)]
    assert PD_SIZES["wn"] in w0 and PD_SIZES["wn"] + 1.0 in w1 and PD_SIZES["wn"] not in w1
    assert PD_SIZES["wsn"] * 0.5 in w1 and PD_SIZES["wsn"] not in w1
    assert i1["height"] != i0["height"]      # the NMOS row and MSN are computed from the sizes


@pytest.mark.parametrize("change", [
    dict(wsn=24.0, wsp=48.0, ngs=6, cw=4.5, cl=4.5),                                 # the first-cut sizes
    dict(wn=2.0, wp=4.0, wkn=0.6, wkp=1.2, cw=3.0, cl=3.0, wsw=0.7, wswp=0.7),       # smaller core, wider switches
])
def test_other_sizes_draw_every_device(change):
    """Other PD_SIZES (kit DRC and LVS were run on both by hand: clean / PASS, stage and chain) still give
    a drawing with every device and cap unit of their CDL."""
    text = stage_bench.stage_netlist(dict(PD_SIZES, **change), sim=False)
    cv, _, info = _stage(text)
    assert len(_mos(cv)) == len([ln for ln in text.splitlines() if ln[:1] == "M"])
    ncap = sum(1 for i in cv.cell.each_inst() if cv.ly.cell(i.cell_index).name.startswith("cmim"))
    assert ncap == 6 and info["height"] > 0


def test_chain_abuts_stages_and_joins_late_two_stages_on(tmp_path):
    top, st, info = GEN.build_chain(GEN.cdl_chain(), tmp_path / "c.gds")
    P = info["pitch"]
    xs = sorted(i.trans.disp.x for i in top.cell.each_inst())
    assert xs == [k * P for k in range(stage_bench.N)]
    # one late track per stage on the two late heights, each with a Via2 at both ends
    li = top.li("Metal3")
    tracks = [s.box for s in top.cell.shapes(li).each()
              if s.box.center().y in (info["ch"]["TL0"], info["ch"]["TL1"]) and s.box.width() > 600]
    assert len(tracks) == stage_bench.N
    inner = [b for b in tracks if b.width() > P]        # stage k -> op<k+2> spans more than a pitch
    assert len(inner) == stage_bench.N - 2
    # ports of the chain = ports of the chain subcircuit (vss/vdd... are on the first stage)
    head = next(ln for ln in GEN.cdl_chain().splitlines() if ln.startswith(f".subckt {GEN.CHAIN} "))
    want = head.split()[2:]
    assert sorted(set(n for _, n, _ in top.labels)) == sorted(want)


def test_faults_change_the_drawing():
    cv0, _, _ = _stage()
    n2 = _count(cv0, "Metal2")
    cv, _, _ = _stage(spacing_cut=True)
    assert _count(cv, "Metal2") == n2 + 1
    cv, _, _ = _stage(short=("vbn", "vbp"))
    assert _count(cv, "Via3") == _count(cv0, "Via3") + 2
    assert _count(cv, "Metal4") > _count(cv0, "Metal4")
    cv, _, _ = _stage(resize={"MSN": 0.5})
    assert ("nmos", PD_SIZES["wsn"] * 0.5, PD_SIZES["ls"], PD_SIZES["ngs"]) in _mos(cv)
    cv, _, _ = _stage(drop_ring="nmos")
    assert _count(cv, "pSD") < _count(cv0, "pSD")
    cv, _, _ = _stage(open_via="op")
    assert len(cv.dropped) == 1
    assert len([v for v in cv.vias if v[0] == "op"]) == len([v for v in cv0.vias if v[0] == "op"]) - 1
    assert sum(_count(cv, f"Via{i}") for i in (1, 2)) == sum(_count(cv0, f"Via{i}") for i in (1, 2)) - 1


def test_bad_template_and_options_are_one_line_errors():
    text = "\n".join(ln for ln in GEN.cdl_stage().splitlines() if not ln.startswith("MSN "))
    with pytest.raises(GalopError, match="MSN"):
        _stage(text)
    with pytest.raises(GalopError, match="MXX"):
        _stage(resize={"MXX": 0.5})
    with pytest.raises(GalopError, match="not a through track"):
        _stage(short=("vbn", "opd"))
    assert GEN.main(["--cell", "stage", "--open-via", "nonet", "--out", "/dev/null/x.gds"]) == 1
