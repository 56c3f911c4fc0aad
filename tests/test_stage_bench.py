"""The stage sizing bench's gates (galop/stage_bench.py) at their limits, on synthetic results."""
import re

import numpy as np
import pytest

from galop import GalopError, stage_bench as sb


def table(fast=90.0, slow=160.0, overlap=True, corner=("tt", 27)):
    """Synthetic td at the 8 segment ends of one corner: segment k spans [fast*1.3^k, fast*1.3^k*1.4]
    (overlapping), with code 192 (segment 3's slow end) set to `slow`."""
    res = []
    for k in range(4):
        f = fast * 1.3 ** k
        s = f * (1.4 if overlap else 1.1)
        if k == 3:
            s = slow
        res += [dict(view="schematic", corner=corner[0], temp=corner[1], code=64 * k + 63, td_rise_ps=f),
                dict(view="schematic", corner=corner[0], temp=corner[1], code=64 * k, td_rise_ps=s)]
    return res


def verdict(**kw):
    return sb.range_table(table(**kw))[0]["ok"]


def test_limits_are_the_issue_figures():
    assert sb.FAST_MAX_PS == pytest.approx(0.93 * 107.5268, rel=1e-4)
    assert sb.SLOW_MIN_PS == pytest.approx(1.04 * 144.9275, rel=1e-4)


def test_fast_end_at_its_limit():
    assert verdict(fast=sb.FAST_MAX_PS * 0.999)
    assert not verdict(fast=sb.FAST_MAX_PS * 1.001)


def test_slow_end_at_its_limit_and_sense():
    assert verdict(slow=sb.SLOW_MIN_PS * 1.001)
    assert not verdict(slow=sb.SLOW_MIN_PS * 0.999)


def test_segments_must_overlap():
    assert not verdict(overlap=False, slow=200.0)


def test_range_reads_code_63_as_fast_and_192_as_slow():
    r = sb.range_table(table(fast=80.0, slow=170.0))[0]
    assert r["fast_ps"] == 80.0 and r["slow_ps"] == 170.0   # a swapped pair would give 170 / 80


def test_edge_sigma_is_relative_to_each_run_and_catches_a_factor_two():
    t = np.arange(9) * 100e-12
    even = dict(te=t.tolist())
    assert sb.edge_sigma_pct([even, even]) == pytest.approx(0.0, abs=1e-9)
    jit = t.copy()
    jit[4] += 2e-12                                             # one edge 2 ps late: spacings 102 and 98 ps
    s1 = sb.edge_sigma_pct([dict(te=jit.tolist())])
    jit2 = t.copy()
    jit2[4] += 4e-12
    s2 = sb.edge_sigma_pct([dict(te=jit2.tolist())])
    assert s2 == pytest.approx(2 * s1, rel=1e-6) and s1 > 0
    # a die twice as slow with the same relative jitter has the same sigma (its own mean)
    assert sb.edge_sigma_pct([dict(te=(2 * jit).tolist())]) == pytest.approx(s1, rel=1e-9)


def test_unknown_corner_is_refused():
    with pytest.raises(GalopError, match="unknown corner"):
        sb.parse_corners("xx27")


def test_extracted_ports_must_match_the_schematic():
    from galop import stage_pex
    raw = ".subckt galop_pd_chain a0 ab0 vdd\nR1 a0 vdd 1\n.ends galop_pd_chain\n"
    with pytest.raises(GalopError, match="extracted ports differ"):
        stage_pex._order_ports(raw, ["a0", "ab0", "vss"])
    out = stage_pex._order_ports(raw, ["vdd", "ab0", "a0"])
    assert ".subckt galop_pd_chain vdd ab0 a0" in out


def test_chain_netlist_renders_n_stages_in_model_range():
    txt = sb.chain_netlist(sim=False)
    assert len(re.findall(r"^XS\d+ .* galop_pd_stage$", txt, re.M)) == sb.N
    assert "\nMSN " in txt and "cap_cmim" in txt


def test_ideal_reference_probe_is_refused_outside_explore(capsys):
    assert sb.main(["range", "--iref", "1e-6,2e-6", "--corners", "tt27"]) == 2
    assert "--iref is a probe" in capsys.readouterr().err


def test_lower_bound_of_the_channel_error_at_its_limit():
    from galop.pex_line import channels_beyond
    assert channels_beyond(4650.1) == {}                            # every channel reachable: no bound
    b = channels_beyond(4649.9)
    assert list(b) == [4.65] and b[4.65] == pytest.approx(0.1)
    b = channels_beyond(3533.2)                                     # the extracted line: 4.05 and 4.65 beyond
    assert max(b.values()) == pytest.approx(1116.8) and 3.45 not in b


def test_stage_mismatch_gate_is_the_spec_row():
    from galop.spec import load
    row = load()["edge_mismatch"]
    assert row.passes(1.999) and row.passes(2.0) and not row.passes(2.001)


def test_chain_takes_the_window_end_from_opx_two_stages_on():
    """lated<k> = opx<k+2> (the late wire hangs on a tap buffer, not on op); the last stages read the last opx."""
    txt = sb.chain_netlist(sim=False)
    rows = {int(m.group(1)): m.group(0).split() for m in re.finditer(r"^XS(\d+) .*$", txt, re.M)}
    for k, r in rows.items():
        assert r[-4] == f"opx{min(k + 2, sb.N - 1)}" and r[-3] == f"opx{k}", r
    stage = sb.stage_netlist(sim=False)
    head = next(l for l in stage.splitlines() if l.startswith(".subckt"))
    assert head.split()[-3:] == ["lated", "opx", "edge"]
    assert not re.search(r"^M\w+ \S+ op\b.*$", "\n".join(l for l in stage.splitlines() if " late " in l), re.M)


def test_measured_stages_are_settled_and_loaded():
    """Five input stages before the first measured edge (the start-up skew decays ~0.6x a stage: 0.95 %
    of false sigma from stage 2, < 0.2 % from stage 5), two loads after the last (lated = opx<k+2>)."""
    assert sb.FIRST >= 5 and sb.N - 1 - (sb.LAST + 1) >= 2 and sb.LAST - sb.FIRST + 1 >= 8


def test_resistor_corner_goes_with_the_mos_corner():
    from galop import pdk
    assert "res_wcs" in pdk.model_libs("ss", res=True) and "res_bcs" in pdk.model_libs("ff", res=True)
    assert "res_typ_mismatch" in pdk.model_libs("tt", mismatch=True, res=True)
    assert "cornerRES" not in pdk.model_libs("tt")


def test_report_sums_each_nets_capacitance_and_finds_the_rails():
    """galop.stage_report: a net's total is every C on any of its nodes (suffixes folded), coupling counted on
    both sides; vn/vp are the nets the vbn/vbp-gated devices connect to, not the rails."""
    from galop import stage_report as r
    text = "\n".join(["C1 op8.t1 vss 1.5f", "C2 op8.n2 on8 0.25f", "C3 on8 vss 2f", "R1 op8.t1 op8.n2 3",
                      "X1 a_1_2.t1 vbn.t3 vss.t4 vss.t5 sg13_lv_nmos w=4u l=0.5u",
                      "X2 a_9_9.t1 vbp.t3 vdd.t4 vdd.t5 sg13_lv_pmos w=8u l=0.5u"])
    c = r.net_caps(text)
    assert c["op8"] == pytest.approx(1.75) and c["on8"] == pytest.approx(2.25) and c["vss"] == pytest.approx(3.5)
    assert r.rail_nets(text, "vbn") == {"a_1_2"} and r.rail_nets(text, "vbp") == {"a_9_9"}


def test_report_names_the_target_of_a_missing_input(tmp_path, monkeypatch):
    from galop import stage_report as r
    monkeypatch.setattr(r, "OUT", tmp_path)
    with pytest.raises(GalopError, match="make stage-sim"):
        r.ranges("full")


def test_code_for_td_picks_the_bracketing_segment_and_model(tmp_path):
    """td = a + b / (nbase + code) per segment: a td at a segment's fast end gives code 64k+63, at its slow end
    64k; a td between two overlapping segments takes the one where it is more central; a td outside every
    segment is refused."""
    import json
    from galop.sizing import PD_SIZES
    nb = PD_SIZES["nbase"]
    rows = []
    for k, (a, b) in enumerate([(40.0, 3000.0), (55.0, 4000.0), (75.0, 5000.0), (100.0, 6000.0)]):
        for code in (0, 63):
            rows.append(dict(corner="tt", temp=27, code=64 * k + code, td_rise_ps=a + b / (nb + code)))
    p = tmp_path / "r.json"
    p.write_text(json.dumps(rows))
    slow3 = next(r["td_rise_ps"] for r in rows if r["code"] == 192)
    assert sb.code_for_td(slow3 - 1e-9, p, "tt", 27) == 192                        # segment 3's slow end
    assert sb.code_for_td(40.0 + 3000.0 / (nb + 63) + 1e-9, p, "tt", 27) == 63      # segment 0's fast end
    assert sb.code_for_td(55.0 + 4000.0 / (nb + 20), p, "tt", 27) == 64 + 20      # only segment 1 holds it
    with pytest.raises(GalopError, match="no cap segment"):
        sb.code_for_td(1.0, p, "tt", 27)
    with pytest.raises(GalopError, match="no segment ends"):
        sb.code_for_td(100.0, p, "ss", 0)
