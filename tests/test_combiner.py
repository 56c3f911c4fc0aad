"""Combiner cell (issue 5, work in progress): template views, the planted-fault option and the mask plan.

The cell does not yet make a correct pulse (docs/combiner.md); these tests hold only what is true now.
"""
import re

from galop import combiner_bench as cb


def _devices(text):
    return [l for l in text.splitlines() if re.match(r"^X?M\w+ ", l) and " sg13_lv_" in l]


def test_views_differ_only_in_prefix():
    sim, cdl = cb.cell(), cb.cell(sim=False)
    ds, dc = _devices(sim), _devices(cdl)
    assert ds and len(ds) == len(dc)
    assert all(a == "X" + b for a, b in zip(ds, dc))
    assert all(("sg13_lv_nmos" in l) or ("sg13_lv_pmos" in l) for l in dc)   # no ideal element in the cell


def test_top_ports_and_interleaving():
    cdl = cb.cell(sim=False)
    head = cdl[cdl.index(".subckt galop_combiner"):].split("\n* ")[0].replace("\n+", " ")
    ports = head.split()[2:]
    for k in range(1, 31):
        for p in (f"edge{k}", f"r0_{k}", f"r1_{k}", f"mask{k}"):
            assert p in ports
    # even edges to combiner A, odd to B
    a = re.findall(r"^XPA\d+ (edge\d+) ", cdl, re.M)
    b = re.findall(r"^XPB\d+ (edge\d+) ", cdl, re.M)
    assert sorted(int(e[4:]) for e in a) == list(range(2, 31, 2))
    assert sorted(int(e[4:]) for e in b) == list(range(1, 30, 2))


def test_stuck_mask_fault_changes_one_path_only():
    good, bad = cb.cell(sim=False), cb.cell(sim=False, stuck_mask=cb.FAULT_STAGE)
    assert f"XM{cb.FAULT_STAGE} " in bad and "galop_cmb_mux_stuck" in bad
    top_good = [l for l in good.splitlines() if l.startswith("XM")]
    top_bad = [l for l in bad.splitlines() if l.startswith("XM")]
    diff = [(g, b) for g, b in zip(top_good, top_bad) if g != b]
    assert len(diff) == 1 and diff[0][1].endswith("galop_cmb_mux_stuck")


def test_mask_plan_r1_is_r0_shifted_by_one_stage():
    for ch in (3.45, 4.05, 4.65):
        r0, r1 = cb.masks(ch)
        assert r1 == [k + 1 for k in r0] and len(r0) % 2 == 0 and max(r1) <= 30
