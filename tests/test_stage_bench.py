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


def test_chain_netlist_renders_13_stages_in_model_range():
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
