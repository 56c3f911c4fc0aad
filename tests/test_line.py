"""The line bench's calibration logic on synthetic tables (no simulator): SAR convergence, the CI form's
stale-code check, the committed-codes parser, the pulse-based centre and the row check."""
import numpy as np
import pytest

from galop import GalopError, line_bench, pulse
from galop.sar import sar, target_ring_mhz_kappa
from galop.spec import load as load_spec


def synthetic_f(code):
    """f_ring (MHz) of a 4-segment line: td = a_k + b_k / (36 + c) ps, segments overlapping."""
    k, c = code >> 6, code & 63
    a, b = [(66, 860), (80, 1400), (96, 2300), (129, 3400)][k]
    td = a + b / (36 + c)
    return 1e6 / (64 * td)


class FakeTable:
    def __init__(self, f):
        self.f = f

    def get(self, c, t, code):
        fr = self.f(code)
        return dict(f_ring_mhz=fr, td_stage_ps=1e6 / (64 * fr), td_ring_ps=1e6 / (64 * fr))


@pytest.mark.parametrize("ch", [3.45, 4.05, 4.65])
def test_sar_finds_nearest_code(ch):
    tgt = target_ring_mhz_kappa(ch, 1.0)
    res = sar(synthetic_f, tgt, 12 / 32)
    err = abs(synthetic_f(res.code) - tgt)
    seg = res.code & ~63
    # the code is at least as near as its segment neighbours
    for n in (res.code - 1, res.code + 1):
        if seg <= n <= seg + 63:
            assert err <= abs(synthetic_f(n) - tgt) + 1e-9
    assert 32 * err < 25


def codes_for(f, kappa=1.0):
    rows = []
    for ch in (3.45, 4.05, 4.65):
        res = sar(f, target_ring_mhz_kappa(ch, kappa), 12 / 32)
        rows.append(dict(corner="tt", temp=27, channel_ghz=ch, code=res.code, kappa=kappa))
    return rows


def test_verify_codes_accepts_sar_answers():
    rows = codes_for(synthetic_f)
    cal = line_bench.verify_codes(FakeTable(synthetic_f), rows)
    assert {r["code"] for r in cal} == {r["code"] for r in rows}
    assert all(r["step_mhz"] > 0 for r in cal)


def test_verify_codes_catches_stale_codes():
    """Planted fault: the design got 3 % faster since the codes were committed."""
    rows = codes_for(synthetic_f)
    with pytest.raises(GalopError, match="no longer the SAR's answer"):
        line_bench.verify_codes(FakeTable(lambda c: 1.03 * synthetic_f(c)), rows)


def test_load_codes_malformed(tmp_path):
    p = tmp_path / "codes.csv"
    p.write_text("corner,temp,channel_ghz,code,kappa\ntt,27,4.05,abc,1.0\n")
    with pytest.raises(GalopError, match="malformed"):
        line_bench.load_codes(p)
    p.write_text("corner,temp,channel_ghz,code,kappa\nxx,27,4.05,12,1.0\n")
    with pytest.raises(GalopError):
        line_bench.load_codes(p)
    with pytest.raises(GalopError, match="missing"):
        line_bench.load_codes(tmp_path / "none.csv")


def test_committed_codes_parse():
    rows = line_bench.load_codes()
    assert {(r["corner"], r["temp"]) for r in rows} == {("tt", 27), ("ss", 0), ("ff", 85)}
    assert sorted({r["channel_ghz"] for r in rows}) == [3.45, 4.05, 4.65]


def fake_pulse(code, td_ps, seed=0, tstep=pulse.TSTEP):
    """A pulse result of td_ps per stage; a Monte Carlo die carries its own ring calibration (here the
    stage delay itself: a die whose ring matches its pulse)."""
    t = 1e-9 + np.arange(32) * td_ps * 1e-12
    r = dict(code=code, corner="tt", temp=27, seed=seed, t=t.tolist(), tstep=tstep)
    if seed > 0:
        r["td_cal_die_ps"] = td_ps
    return r


def test_centre_from_pulse_and_row_check():
    spec = load_spec()
    cal = [dict(corner="tt", temp=27, channel_ghz=ch, code=i, step_mhz=10.0, td_cal_ps=1e3 / (2 * ch))
           for i, ch in enumerate((3.45, 4.05, 4.65))]
    good = [fake_pulse(i, 1e3 / (2 * ch)) for i, ch in enumerate((3.45, 4.05, 4.65))]
    good += [fake_pulse(1, 1e3 / (2 * 4.05), seed=s, tstep=pulse.TSTEP_MC) for s in (0, 1, 2)]
    rows = line_bench.line_rows([dict(r) for r in cal], good, [("tt", 27)])
    assert rows[("tt", 27)]["channel_centre"] < 0.5
    assert not [f for f in line_bench.check_rows(rows, spec) if f.startswith("channel_centre")]
    # planted fault: the 4.05 GHz pulse 1 % slow -> about 40 MHz low: the centre row must fail
    bad = [fake_pulse(i, 1e3 / (2 * ch) * (1.01 if ch == 4.05 else 1)) for i, ch in enumerate((3.45, 4.05, 4.65))]
    bad += good[3:]
    rows = line_bench.line_rows([dict(r) for r in cal], bad, [("tt", 27)])
    assert rows[("tt", 27)]["channel_centre"] > 35
    assert [f for f in line_bench.check_rows(rows, spec) if f.startswith("channel_centre")]


def test_mismatch_only_switches_off_all_but_the_group():
    """galop.pulse.mismatch_only: every kit device gets mm_ok=0 except the stage devices of the group."""
    from galop import netlist, pulse
    from galop.mismatch_groups import GROUPS
    line = netlist.line32()
    out = pulse.mismatch_only(line, GROUPS["tap1"])
    cur, on, off = None, [], 0
    for ln in out.splitlines():
        if ln.lower().startswith(".subckt"):
            cur = ln.split()[1]
        elif ln.startswith("X") and ("sg13_lv_" in ln or "cap_cmim" in ln):
            if "mm_ok=0" in ln:
                off += 1
            else:
                on.append((cur, ln.split()[0]))
    assert on and off
    assert {d for _, d in on} == {"XMBN1", "XMBP1", "XMBN3", "XMBP3"}
    assert all(c.startswith("galop_delay_cell") for c, _ in on)
