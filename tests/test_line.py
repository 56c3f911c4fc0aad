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
    whole = {("tt", 27), ("ss", 0), ("ff", 85)}
    assert {(r["corner"], r["temp"]) for r in rows} == whole | {(c, t) for c, t, _ in line_bench.END_PAIRS}
    for ct in whole:
        assert sorted(r["channel_ghz"] for r in rows if (r["corner"], r["temp"]) == ct) == [3.45, 4.05, 4.65]
    # every range-end pair has its committed SAR code (make line-end-codes)
    assert set(line_bench.END_PAIRS) <= {(r["corner"], r["temp"], r["channel_ghz"]) for r in rows}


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


# --- the tuning range's ends at the corners where they are worst (issue 24) ---

def slow_corner_f(code):
    """A fast corner: every code 1.6x faster than synthetic_f, so 3.45 GHz lies beyond the slowest code 3:0."""
    return 1.6 * synthetic_f(code)


def end_row(f, ch, code, kappa=1.0):
    row = dict(corner="ff", temp=0, channel_ghz=ch, code=code, kappa=kappa)
    return line_bench.verify_codes(FakeTable(f), [row])[0]


def test_slowest_and_fastest_codes_are_the_sar_range_ends():
    assert line_bench.SLOWEST == 192 and line_bench.FASTEST == 63
    assert min(range(256), key=synthetic_f) == line_bench.SLOWEST
    assert max(range(256), key=synthetic_f) == line_bench.FASTEST


def test_sar_answers_the_slowest_code_beyond_the_slow_end():
    """The SAR's answer for a channel slower than every code is the range's slow end (what make line-end-codes
    commits), and end_check marks it beyond reach."""
    tgt = target_ring_mhz_kappa(3.45, 1.0)
    assert 32 * slow_corner_f(192) > 3450 + 25            # the synthetic corner puts 3.45 GHz out of reach
    assert sar(slow_corner_f, tgt, 12 / 32).code == line_bench.SLOWEST
    r = line_bench.end_check(FakeTable(slow_corner_f), end_row(slow_corner_f, 3.45, 192))
    assert r["beyond"] == "slow end" and r["end_neighbour"][0] == 128


def test_end_check_fast_end_and_within_range():
    fast_f = lambda c: synthetic_f(c) / 1.5            # a slow corner: 4.65 GHz beyond the fastest code
    assert 32 * fast_f(63) < 4650 - 25
    r = line_bench.end_check(FakeTable(fast_f), end_row(fast_f, 4.65, 63))
    assert r["beyond"] == "fast end" and r["end_neighbour"][0] == 127
    # a code inside the range is not a range end: nothing beyond
    code = sar(synthetic_f, target_ring_mhz_kappa(4.05, 1.0), 12 / 32).code
    assert line_bench.end_check(FakeTable(synthetic_f), end_row(synthetic_f, 4.05, code))["beyond"] == ""
    # the slowest code with a target faster than it: not beyond
    r = dict(corner="ff", temp=0, channel_ghz=3.45, code=192, kappa=1.0, f_ring_mhz=synthetic_f(192),
             target_ring_mhz=1.01 * synthetic_f(192))
    assert line_bench.end_check(FakeTable(synthetic_f), r)["beyond"] == ""


def test_end_check_refuses_a_range_end_that_is_not_the_end():
    """Planted fault: the next cap segment's slow end (128) is slower than 192: the range's end is not code 192."""
    bad = lambda c: slow_corner_f(c) * (0.5 if c == 128 else 1.0)
    with pytest.raises(GalopError, match="not on the far side"):
        line_bench.end_check(FakeTable(bad), end_row(bad, 3.45, 192))


def end_case(td_ps, ch=3.45, code=192, f=slow_corner_f):
    r = line_bench.end_check(FakeTable(f), end_row(f, ch, code))
    r["td_cal_ps"] = td_ps                  # a ring that matches its pulse: edge30 measures the edges' spread only
    p = fake_pulse(code, td_ps)
    p["corner"], p["temp"] = "ff", 0
    return [r], line_bench.end_rows([r], [p])


@pytest.mark.parametrize("err_mhz, recorded", [(25.5, True), (24.5, False), (-25.5, True), (-24.5, False)])
def test_end_records_centre_at_the_limit(err_mhz, recorded):
    """One channel at its range end: a centre error just past 25 MHz (either sense) is a recorded FAIL of the row;
    just inside it is printed, not recorded (one channel of three is not the row)."""
    spec = load_spec()
    cal, ends = end_case(1e3 / (2 * (3.45 + err_mhz / 1e3)))
    recs, passes, fails = line_bench.end_records(cal, ends, spec)
    got = [x for x in recs if x["row"] == "channel_centre"]
    assert bool(got) == recorded
    if recorded:
        assert abs(got[0]["measured"] - abs(err_mhz)) < 0.05 and got[0]["corner"] == "ff" and got[0]["temp_c"] == 0
        assert "NO code reaches 3.45 GHz" in got[0]["note"]
        assert any(f.startswith("channel_centre ff/0C") for f in fails)
    else:
        assert any(m.startswith("channel_centre ff/0C 3.45 GHz") for m in passes)
    # the nominal edge rows of that channel are measured on the same pulse (uniform edges: pass, not recorded)
    assert not [x for x in recs if x["row"] in ("edge30_error", "edge_mismatch")]
