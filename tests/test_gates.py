"""Every gate at its limit (issue 15), and the measurement functions' power to change a verdict.

Part 1, the gates: for each of the ten rows of spec/spec.csv (read through galop.spec, never copied here), a
record just past the limit must FAIL and one just inside must PASS (limit -/+ 0.1 %), in both directions where
the row is a window (channel_centre, dbbpsk_shift, edge30_error: |error| <= limit; gain_steps: a step too large
or too small). Each case goes through the code the benches use: galop.spec.Row.passes (a bench's failed cells),
galop.unmet.cell_status (the sign-off verdict) and galop.unmet.main on a private records folder and private
copies of the unmet list and scope (the CI gate). The sense (<= / >=) is tested by flipping it in a private
copy of spec.csv: the verdicts must flip.

Part 2, the measurement functions (galop.metrics for the line and combiner rows, the combiner's FFT centre and
DB-BPSK, galop.driver_bench's gain/peak and leakage checks) on synthetic edge lists, waveforms and records:
just inside / just past each limit through the function, and the mutations that must change the verdict: a
factor of 2 in the delay or period, a swapped rising/falling edge, a swapped sense, and the min taken for the
max over corners, channels or runs.
The tile's energy and area rows have no tile-level measurement function in the tree yet (the tile bench is issue
17): for them the gate is tested on records, and the driver's energy share on galop.driver_bench.worst_energy /
energy_ok; leakage on galop.driver_bench.tile_standby_check (the row) and leak_check (the driver's share).
"""
import numpy as np
import pytest

from galop import line_bench, metrics, pulse, records, spec, unmet
from galop import combiner_bench as cb
from galop import driver_bench as db
from galop import driver_sizing as dz

ROWS = spec.load()
ALL_CELLS = unmet.required_cells(ROWS)
EPS = 1e-3                      # 0.1 % of the limit
CHS = (3.45, 4.05, 4.65)
WINDOW_ROWS = ("channel_centre", "dbbpsk_shift", "edge30_error", "gain_steps")   # |error| <= limit


# ------------------------------------------------------------------------------------------- the gates
def rec(row, value, corner="tt", temp=27, **kw):
    if row == "tile_area":
        return records.record(row, "-", "-", value, view="-", **kw)
    mc = unmet.mc_runs_required(row, records.corner_key(corner, temp), "schematic")
    return records.record(row, corner, temp, value, mc_runs=mc or None, **kw)


def cell_key(row):
    return (row, "-", "-") if row == "tile_area" else (row, "tt27", "schematic")


def inside(row):
    r = ROWS[row]
    return r.limit * (1 - EPS) if r.direction == "<=" else r.limit * (1 + EPS)


def past(row):
    r = ROWS[row]
    return r.limit * (1 + EPS) if r.direction == "<=" else r.limit * (1 - EPS)


def gate_rc(tmp_path, recs, capsys, spec_path=None):
    """galop.unmet.main (the CI gate) on private tables: every required cell listed except the one under test,
    a scope with one proven item."""
    rd = tmp_path / "rec"
    if rd.exists():
        import shutil
        shutil.rmtree(rd)
    records.write("case", recs, rd)
    records.check("drc:thing", True, rec_dir=rd)
    scope = tmp_path / "scope.csv"
    scope.write_text("item,kind,target,form,proof,note\nthing,cell,make thing,ci,check:drc:thing,x\n")
    um = tmp_path / "unmet.csv"
    keys = {cell_key(r["row"]) for r in recs}
    um.write_text("item,kind,corner,view,best,attempts,note\n"
                  + "".join(f"{r},row,{c},{v},1 x,,\n" for (r, c, v) in ALL_CELLS if (r, c, v) not in keys))
    argv = ["--form", "full", "--records", str(rd), "--unmet", str(um), "--scope", str(scope), "--no-signoff"]
    if spec_path:
        argv += ["--spec", str(spec_path)]
    rc = unmet.main(argv)
    return rc, capsys.readouterr().out


@pytest.mark.parametrize("row", spec.ROWS)
def test_every_row_at_its_limit(row, tmp_path, capsys):
    r = ROWS[row]
    ok, bad = rec(row, inside(row)), rec(row, past(row))
    assert r.passes(ok["measured"]) and not r.passes(bad["measured"])
    assert r.passes(r.limit)                       # the limit itself is inside (<= and >= are inclusive)
    st = unmet.cell_status([ok], ROWS)[cell_key(row)]["status"]
    assert st == "PASS", st
    assert unmet.cell_status([bad], ROWS)[cell_key(row)]["status"] == "FAIL"
    rc, out = gate_rc(tmp_path, [ok], capsys)
    assert rc == 0, out
    rc, out = gate_rc(tmp_path, [bad], capsys)
    k = cell_key(row)
    assert rc == 1 and f"{k[0]} {k[1]}/{k[2]}: FAIL" in out and "not on spec/unmet.csv" in out


def bench_failed_cells(recs, rows=ROWS):
    """What every bench hands to unmet.gate: the (row, corner, view) of each record that fails its row."""
    return [(r["row"], records.corner_key(r["corner"], r["temp_c"]), r["view"]) for r in recs
            if not rows[r["row"]].passes(r["measured"]) or r.get("invalid")]


@pytest.mark.parametrize("row", spec.ROWS)
def test_every_row_at_its_limit_through_a_benchs_gate(row, tmp_path, monkeypatch, capsys):
    """The bench path: failed cells from the records, then galop.unmet.gate on private tables (nothing listed:
    the just-past record exits 1 naming the cell; listed: held, exit 0; the just-inside record: no failure)."""
    scope = tmp_path / "scope.csv"
    scope.write_text("item,kind,target,form,proof,note\nthing,cell,make thing,ci,check:drc:thing,x\n")
    um = tmp_path / "unmet.csv"
    monkeypatch.setattr(unmet.load_scope, "__defaults__", (scope,))
    monkeypatch.setattr(unmet.load_unmet, "__defaults__", (um,))
    k = cell_key(row)
    um.write_text("item,kind,corner,view,best,attempts,note\n")
    assert bench_failed_cells([rec(row, inside(row))]) == []
    assert unmet.gate([], bench_failed_cells([rec(row, inside(row))]), who="t") == 0
    assert bench_failed_cells([rec(row, past(row))]) == [k]
    assert unmet.gate([], bench_failed_cells([rec(row, past(row))]), who="t") == 1
    assert f"NOT on the list: {k[0]} {k[1]}/{k[2]}" in capsys.readouterr().out
    # listed with its FAIL figure (a Monte Carlo row's FAIL is held only so: galop.unmet.holds_fail, issue 23)
    um.write_text(f"item,kind,corner,view,best,attempts,note\n{k[0]},row,{k[1]},{k[2]},{past(row)} x,,\n")
    assert unmet.gate([], bench_failed_cells([rec(row, past(row))]), who="t") == 0


@pytest.mark.parametrize("row", spec.ROWS)
def test_swapped_sense_flips_the_verdict(row, tmp_path, capsys):
    """A table whose sense is flipped (<= for >=) must turn the just-inside case into a FAIL and the just-past
    case into a PASS: the gate reads the direction from spec.csv."""
    text = (spec.SPEC / "spec.csv").read_text().splitlines()
    out = []
    for ln in text:
        if ln.startswith(row + ","):
            d = ROWS[row].direction
            assert f",{d}," in ln
            ln = ln.replace(f",{d},", ",>=," if d == "<=" else ",<=,", 1)
        out.append(ln)
    p = tmp_path / "spec.csv"
    p.write_text("\n".join(out) + "\n")
    flipped = spec.load(p)
    assert flipped[row].direction != ROWS[row].direction
    assert not flipped[row].passes(inside(row)) and flipped[row].passes(past(row))
    assert unmet.cell_status([rec(row, inside(row))], flipped)[cell_key(row)]["status"] == "FAIL"
    rc, txt = gate_rc(tmp_path, [rec(row, inside(row))], capsys, spec_path=p)
    assert rc == 1 and "FAIL" in txt


@pytest.mark.parametrize("row", spec.ROWS)
def test_worst_record_of_a_cell_decides(row):
    """Two records of one cell (two benches, or two channels): the worst decides, never the best."""
    st = unmet.cell_status([rec(row, inside(row)), rec(row, past(row))], ROWS)[cell_key(row)]
    assert st["status"] == "FAIL" and st["worst"]["measured"] == past(row)


def test_invalid_and_short_monte_carlo_records():
    assert unmet.cell_status([rec("gain_steps", 0.1, invalid="not monotonic")], ROWS)[cell_key("gain_steps")][
        "status"] == "FAIL"
    few = records.record("edge30_error", "tt", 27, inside("edge30_error"), mc_runs=19)
    assert unmet.cell_status([few], ROWS)[cell_key("edge30_error")]["status"] == "INDICATIVE"


# ------------------------------------------------------------------------------------------- line edges
def edges(td_ps, n=32, t0=1e-9):
    return t0 + np.arange(n) * td_ps * 1e-12


def run_of(t, code=0, seed=0, tstep=pulse.TSTEP, corner="tt", temp=27, td_cal_die_ps=None):
    r = dict(code=code, corner=corner, temp=temp, seed=seed, t=list(map(float, t)), tstep=tstep)
    if td_cal_die_ps is not None:
        r["td_cal_die_ps"] = td_cal_die_ps          # the die's own ring calibration (line_bench.attach_die_ring)
    return r


def line_case(td_by_ch=None, mc=None, td_cal=None, corner="tt", temp=27, step_mhz=10.0, die_rings=None):
    """line_bench.line_rows on synthetic pulses: nominal runs per channel (codes 0, 1, 2), Monte Carlo runs at
    the 4.05 GHz code (code 1) with a seed-0 reference at the MC step; die_rings: each die's td_cal_die (default
    the nominal td_cal: the die's ring as the nominal one)."""
    td_by_ch = td_by_ch or {ch: metrics.td_target_ps(ch) for ch in CHS}
    cal = [dict(corner=corner, temp=temp, channel_ghz=ch, code=i, step_mhz=step_mhz,
                td_cal_ps=(td_cal or {}).get(ch, metrics.td_target_ps(ch))) for i, ch in enumerate(CHS)]
    p = [run_of(edges(td_by_ch[ch]), code=i, corner=corner, temp=temp) for i, ch in enumerate(CHS)]
    p.append(run_of(edges(td_by_ch[4.05]), code=1, seed=0, tstep=pulse.TSTEP_MC, corner=corner, temp=temp))
    mc = mc or [edges(td_by_ch[4.05])] * 2
    for s, (t, dr) in enumerate(zip(mc, die_rings or [cal[1]["td_cal_ps"]] * len(mc)), start=1):
        p.append(run_of(t, code=1, seed=s, tstep=pulse.TSTEP_MC, corner=corner, temp=temp, td_cal_die_ps=dr))
    return line_bench.line_rows(cal, p, [(corner, temp)])[(corner, temp)]


def verdict(row, value):
    return ROWS[row].passes(value)


def test_ideal_line_passes_every_line_row():
    rr = line_case()
    for row in ("channel_centre", "freq_step", "edge_mismatch", "edge30_error", "dbbpsk_shift"):
        assert verdict(row, rr[row]), (row, rr[row])
    assert rr["channel_centre"] < 1e-6 and rr["edge30_error"] < 1e-9 and rr["dbbpsk_shift"] < 1e-9


@pytest.mark.parametrize("sign", [+1, -1])
def test_channel_centre_at_the_limit_both_sides(sign):
    lim = ROWS["channel_centre"].limit
    for d, ok in ((lim * (1 - EPS), True), (lim * (1 + EPS), False)):
        f = 4.05e3 + sign * d
        t = edges(1e6 / (2 * f))
        assert metrics.centre_mhz(t) == pytest.approx(f, abs=1e-6)
        err = abs(metrics.centre_error_mhz(metrics.centre_mhz(t), 4.05))
        assert verdict("channel_centre", err) is ok
        # and through line_rows, the 4.05 GHz channel off, the others on it: worst over channels (max, not min)
        rr = line_case({3.45: metrics.td_target_ps(3.45), 4.05: 1e6 / (2 * f), 4.65: metrics.td_target_ps(4.65)},
                       td_cal={4.05: 1e6 / (2 * f)})
        assert verdict("channel_centre", rr["channel_centre"]) is ok


def test_channel_centre_factor_two_and_min_for_max():
    rr = line_case({ch: 2 * metrics.td_target_ps(ch) for ch in CHS})            # every stage 2x slow
    assert not verdict("channel_centre", rr["channel_centre"])
    # one channel 30 MHz off: the row is the max over channels; the min over channels would pass
    td = {ch: metrics.td_target_ps(ch) for ch in CHS}
    td[4.65] = 1e6 / (2 * (4650 + 30))
    rr = line_case(td)
    assert not verdict("channel_centre", rr["channel_centre"])
    errs = [abs(metrics.centre_error_mhz(1e6 / (2 * td[ch]), ch)) for ch in CHS]
    assert verdict("channel_centre", min(errs)) and not verdict("channel_centre", max(errs))


def test_freq_step_at_the_limit_and_max_over_neighbours_and_channels():
    lim = ROWS["freq_step"].limit
    f = 4050.0
    assert verdict("freq_step", metrics.freq_step_mhz(f, [f - lim * (1 - EPS), f + 1]))
    assert not verdict("freq_step", metrics.freq_step_mhz(f, [f - lim * (1 + EPS), f + 1]))
    assert not verdict("freq_step", metrics.freq_step_mhz(f, [f + 1, f + lim * (1 + EPS)]))   # either neighbour
    assert not verdict("freq_step", metrics.freq_step_mhz(f, [f + 30, f - 30]) * 2)         # a factor of 2
    with pytest.raises(ValueError):
        metrics.freq_step_mhz(f, [])
    # line_rows takes the max over channels of the calibration rows' steps
    cal = [dict(corner="tt", temp=27, channel_ghz=ch, code=i, step_mhz=s, td_cal_ps=metrics.td_target_ps(ch))
           for i, (ch, s) in enumerate(zip(CHS, (10.0, lim * (1 + EPS), 10.0)))]
    p = [run_of(edges(metrics.td_target_ps(ch)), code=i) for i, ch in enumerate(CHS)]
    p += [run_of(edges(metrics.td_target_ps(4.05)), code=1, seed=s, tstep=pulse.TSTEP_MC,
                 td_cal_die_ps=metrics.td_target_ps(4.05)) for s in (0, 1)]
    assert not verdict("freq_step", line_bench.line_rows(cal, p, [("tt", 27)])[("tt", 27)]["freq_step"])


def test_line_calibration_steps_use_the_shared_definition():
    """verify_codes (the CI form's SAR check) records metrics.freq_step_mhz of the ring estimates and the
    td_cal of the ring at the code over the register's kappa (1/(2 f_est))."""
    def f_ring(code):
        return 1e6 / (64 * (100 + 0.5 * (63 - (code & 63))))

    class Tab:
        def get(self, c, t, code):
            f = f_ring(code)
            return dict(f_ring_mhz=f, td_stage_ps=1e6 / (64 * f), td_ring_ps=1e6 / (64 * f))
    code, k = 20, 1.01
    ch = 32 * f_ring(code) * k / 1e3                   # the channel whose SAR target is exactly this code
    out = line_bench.verify_codes(Tab(), [dict(corner="tt", temp=27, channel_ghz=ch, code=code, kappa=k)])[0]
    assert out["step_mhz"] == pytest.approx(metrics.freq_step_mhz(
        32 * f_ring(code) * k, [32 * f_ring(code - 1) * k, 32 * f_ring(code + 1) * k]))
    assert out["td_cal_ps"] == pytest.approx(1e6 / (64 * f_ring(code)) / k)
    assert out["td_cal_ps"] == pytest.approx(1e6 / (2 * out["f_est_mhz"]))
    assert out["td_cal_ps"] == pytest.approx(metrics.td_target_ps(ch))


def mismatch_edges(sigma, td_ps=120.0, seed=1):
    """Edges whose 29 stage delays (edges 1..30) have exactly the relative std `sigma` (ddof 1)."""
    z = np.random.default_rng(seed).standard_normal(29)
    z = (z - z.mean()) / z.std(ddof=1)
    d = td_ps * 1e-12 * (1 + sigma * z)
    t = np.zeros(32)
    t[1] = 1e-9
    t[2:31] = 1e-9 + np.cumsum(d)
    t[0], t[31] = t[1] - d[0], t[30] + d[-1]
    return t


def test_edge_mismatch_at_the_limit_and_its_mutations():
    lim = ROWS["edge_mismatch"].limit / 100
    ok = [run_of(mismatch_edges(lim * (1 - EPS)))]
    bad = [run_of(mismatch_edges(lim * (1 + EPS)))]
    assert metrics.edge_mismatch_pct(ok) == pytest.approx(100 * lim * (1 - EPS))
    assert verdict("edge_mismatch", metrics.edge_mismatch_pct(ok))
    assert not verdict("edge_mismatch", metrics.edge_mismatch_pct(bad))
    # a factor of 2 in the deviations
    assert not verdict("edge_mismatch", metrics.edge_mismatch_pct([run_of(mismatch_edges(0.6 * 2 * lim))]))
    assert verdict("edge_mismatch", metrics.edge_mismatch_pct([run_of(mismatch_edges(0.6 * lim))]))
    # a uniformly slower die (2x every delay) is not mismatch: the row is relative to the die's own mean
    assert metrics.edge_mismatch_pct([run_of(2 * (mismatch_edges(0.6 * lim) - 1e-9) + 1e-9)]) == pytest.approx(
        metrics.edge_mismatch_pct([run_of(mismatch_edges(0.6 * lim))]))
    # one bad die among good ones moves the pooled sigma over the limit (pooled, not the best run)
    runs = [run_of(mismatch_edges(0.5 * lim, seed=s)) for s in range(1, 5)] + [run_of(mismatch_edges(4 * lim, seed=9))]
    assert not verdict("edge_mismatch", metrics.edge_mismatch_pct(runs))
    assert min(metrics.edge_mismatch_pct([r]) for r in runs) < 100 * lim


@pytest.mark.parametrize("sign", [+1, -1])
def test_edge30_at_the_limit_both_sides(sign):
    lim = ROWS["edge30_error"].limit
    td = 123.0
    for e, ok in ((lim * (1 - EPS), True), (lim * (1 + EPS), False)):
        t = edges(td)
        t[30] += sign * e * td * 1e-12                   # edge 30 early or late by e td
        v = metrics.edge30_error_td([run_of(t)], td)
        assert v == pytest.approx(e) and verdict("edge30_error", v) is ok


def test_edge30_is_not_blind_to_a_uniformly_slow_die():
    """The old definition (each die against its own (t30 - t1)/29) gave 0 at edge 30 for ANY uniform die. Against
    td_cal, a die 1 % slow is 0.29 td late at edge 30: FAIL; a factor of 2 is 29 td."""
    td = metrics.td_target_ps(4.05)
    assert metrics.edge30_error_td([run_of(edges(td))], td) < 1e-9
    assert metrics.edge30_error_td([run_of(edges(1.01 * td))], td) == pytest.approx(0.29)
    assert not verdict("edge30_error", metrics.edge30_error_td([run_of(edges(1.01 * td))], td))
    assert metrics.edge30_error_td([run_of(edges(2 * td))], td) == pytest.approx(29)
    with pytest.raises(ValueError):
        metrics.edge30_error_td([run_of(edges(td))], None)


def test_edge30_swapped_edge_and_worst_over_runs():
    td = 120.0
    # edge 30 read on the window's other crossing (its end, stage 32's edge: 2 td later) must fail
    t = edges(td)
    t[30] = t[30] + 2 * td * 1e-12
    assert not verdict("edge30_error", metrics.edge30_error_td([run_of(t)], td))
    # one Monte Carlo die 0.3 td late among good ones: the worst over runs decides (the best would pass)
    good = [run_of(edges(td)) for _ in range(3)]
    late = edges(td)
    late[20:] += 0.3 * td * 1e-12
    runs = good + [run_of(late)]
    assert not verdict("edge30_error", metrics.edge30_error_td(runs, td))
    assert verdict("edge30_error", min(metrics.edge30_error_td([r], td) for r in runs))


def test_edge30_through_line_rows_channels_and_monte_carlo():
    # every channel's nominal pulse exactly at its td_cal, one Monte Carlo die late at edge 25 by 0.26 td
    td405 = metrics.td_target_ps(4.05)
    late = edges(td405)
    late[25:] += 0.26 * td405 * 1e-12
    rr = line_case(mc=[edges(td405), late])
    assert rr["edge30_mc"] == pytest.approx(0.26) and not verdict("edge30_error", rr["edge30_error"])
    # the 4.65 GHz channel's nominal pulse 1 % slow against its td_cal: worst over channels
    td = {ch: metrics.td_target_ps(ch) for ch in CHS}
    td[4.65] *= 1.01
    rr = line_case(td, td_cal={ch: metrics.td_target_ps(ch) for ch in CHS})
    assert not verdict("edge30_error", rr["edge30_error"])
    # the Monte Carlo step's common bias is scaled out: MC runs 0.4 % slow at 5 ps as their seed-0 reference
    cal = [dict(corner="tt", temp=27, channel_ghz=ch, code=i, step_mhz=10.0, td_cal_ps=metrics.td_target_ps(ch))
           for i, ch in enumerate(CHS)]
    p = [run_of(edges(metrics.td_target_ps(ch)), code=i) for i, ch in enumerate(CHS)]
    p += [run_of(edges(1.004 * td405), code=1, seed=s, tstep=pulse.TSTEP_MC, td_cal_die_ps=td405) for s in (0, 1, 2)]
    rr = line_bench.line_rows(cal, p, [("tt", 27)])[("tt", 27)]
    assert rr["step_scale"] == pytest.approx(1 / 1.004) and rr["edge30_mc"] < 1e-9


def test_each_monte_carlo_die_is_calibrated_by_its_own_ring():
    """A die 2.6 % slow everywhere (a bias-DAC offset) whose own ring is 2.6 % slow too is moved back by its SAR:
    edge30 ~0. Judged against the nominal die's calibration instead it would be 0.75 td (FAIL); and a die whose
    pulse is 2.6 % slow while its ring is not (the pulse path alone slow) is not calibrated out: FAIL."""
    td405 = metrics.td_target_ps(4.05)
    slow = edges(1.026 * td405)
    rr = line_case(mc=[edges(td405), slow], die_rings=[td405, 1.026 * td405])
    assert rr["edge30_mc"] < 1e-9 and rr["dbbpsk_mc"] < 1e-9 and verdict("edge30_error", rr["edge30_error"])
    assert rr["die_offsets_pct"] == pytest.approx([0.0, 2.6])
    assert metrics.edge30_error_td([run_of(slow)], td405) == pytest.approx(0.754)
    rr = line_case(mc=[edges(td405), slow], die_rings=[td405, td405])
    assert not verdict("edge30_error", rr["edge30_error"]) and rr["edge30_mc"] == pytest.approx(0.754)
    # a factor of 2 between the die's ring and its pulse is not calibrated away either
    rr = line_case(mc=[edges(2 * td405)], die_rings=[td405])
    assert not verdict("edge30_error", rr["edge30_error"]) and not verdict("dbbpsk_shift", rr["dbbpsk_shift"])


@pytest.mark.parametrize("sign", [+1, -1])
def test_dbbpsk_at_the_limit_both_sides(sign):
    lim = ROWS["dbbpsk_shift"].limit / 100
    ch = 4.05
    half = metrics.td_target_ps(ch) * 1e-12
    t0 = 1e-9 + np.arange(20) * half
    for e, ok in ((lim * (1 - EPS), True), (lim * (1 + EPS), False)):
        v = metrics.dbbpsk_shift_pct(t0, t0 + half * (1 + sign * e), ch)
        assert v == pytest.approx(100 * e) and verdict("dbbpsk_shift", v) is ok
        # the line's edges: every stage delay (hence the one-stage shift) off by the same fraction
        v = metrics.dbbpsk_edges_pct([run_of(edges(1e12 * half * (1 + sign * e)))], ch)
        assert v == pytest.approx(100 * e) and verdict("dbbpsk_shift", v) is ok


def test_dbbpsk_is_not_blind_to_a_uniformly_slow_line():
    """The old definition compared two mean spacings of the same stages: a uniform 2x stage delay gave 0.000 %.
    Against 1/(2 f_ch) it is 100 %."""
    ch = 4.05
    assert metrics.dbbpsk_edges_pct([run_of(edges(metrics.td_target_ps(ch)))], ch) < 1e-9
    v = metrics.dbbpsk_edges_pct([run_of(edges(2 * metrics.td_target_ps(ch)))], ch)
    assert v == pytest.approx(100) and not verdict("dbbpsk_shift", v)
    rr = line_case({c: 2 * metrics.td_target_ps(c) for c in CHS})
    assert not verdict("dbbpsk_shift", rr["dbbpsk_shift"])


def test_dbbpsk_swapped_edge_worst_over_channels_and_runs():
    ch = 4.05
    half = metrics.td_target_ps(ch) * 1e-12
    t0 = 1e-9 + np.arange(20) * half
    # R1 = R0 inverted (its rising and falling toggles swapped, no shift): the same toggle times, 100 % error
    assert not verdict("dbbpsk_shift", metrics.dbbpsk_shift_pct(t0, t0, ch))
    # a toggle count mismatch is not a shift
    with pytest.raises(ValueError):
        metrics.dbbpsk_shift_pct(t0, t0[:-1], ch)
    # worst over runs: one Monte Carlo die whose stages are 12 % slow (its one-stage shift 12 % long)
    td = metrics.td_target_ps(ch)
    runs = [run_of(edges(td)), run_of(edges(1.12 * td))]
    assert not verdict("dbbpsk_shift", metrics.dbbpsk_edges_pct(runs, ch))
    assert verdict("dbbpsk_shift", min(metrics.dbbpsk_edges_pct([r], ch) for r in runs))
    # worst over channels: the 3.45 GHz nominal pulse 12 % slow (the others on target)
    tdc = {c: metrics.td_target_ps(c) for c in CHS}
    tdc[3.45] *= 1.12
    assert not verdict("dbbpsk_shift", line_case(tdc)["dbbpsk_shift"])


def test_pulse_plan_is_the_combiners():
    for ch in CHS:
        r0, r1 = metrics.pulse_edges(ch)
        m0, m1 = cb.masks(ch)
        assert r0[0] == m0[0] and len(r0) == 2 * len(m0) and r1 == [k + 1 for k in r0]
        assert max(r1) <= metrics.LAST


# ------------------------------------------------------------------------------------------- combiner
def burst(f_hz, n_cycles, t0=1e-9, total=7e-9, shift=0.0, fall_late=0.0):
    """Rail-to-rail XOR output: 2N toggles at 1/(2f); fall_late delays every falling toggle."""
    t = np.arange(0, total, cb.DT)
    tg = [t0 + shift + i / (2 * f_hz) + (fall_late if i % 2 else 0.0) for i in range(2 * n_cycles)]
    x = np.zeros_like(t)
    for a, b in zip(tg[0::2], tg[1::2]):
        x[(t >= a) & (t < b)] = 1.2
    return dict(pulse=x.astype(np.float32), toggles=tg)


def pair(f_line_hz, ch, sel_shift=None):
    """Synthetic R0/R1 results of pulse_job for a line whose edges run at f_line: window k of the mask starts at
    edge k and ends at edge k+2, toggles on every edge s..s+2N-1 (R1 one stage later)."""
    half = 1 / (2 * f_line_hz)
    out = []
    for sel, mask in enumerate(cb.masks(ch)):
        t_edge = {k: 1e-9 + k * half for k in range(0, 34)}
        ed = {k: (t_edge[k], t_edge[k + 2]) for k in range(1, 31)}
        b = burst(f_line_hz, cb.cycles(ch), t0=t_edge[mask[0]])
        out.append(dict(b, ch=ch, corner="tt", temp=27, code=0, load="cap", mask=mask, edges=ed, sel=sel))
    return out


def test_combiner_centre_is_against_the_channel_not_the_line():
    """The old record referred the FFT centre to the line's own edge rate: a line 3 % slow recorded ~4.5 MHz and
    passed. Now the record is |FFT centre - f_ch|: about 120 MHz, FAIL; on the channel it passes."""
    ch = 4.05
    on = cb.analyse(*pair(ch * 1e9, ch))
    assert verdict("channel_centre", abs(on["centre_err_mhz"])) and on["centre_ok"]
    slow = cb.analyse(*pair(0.97 * ch * 1e9, ch))
    assert abs(slow["centre_ref_err_mhz"]) < ROWS["channel_centre"].limit        # the blind figure (report only)
    assert not verdict("channel_centre", abs(slow["centre_err_mhz"])) and not slow["centre_ok"]
    assert slow["centre_err_mhz"] < -100
    fast = cb.analyse(*pair(1.03 * ch * 1e9, ch))                                # the other side of the window
    assert not verdict("channel_centre", abs(fast["centre_err_mhz"])) and fast["centre_err_mhz"] > 100
    # a factor of 2 in the period
    half = cb.spectrum(burst(ch * 1e9 / 2, cb.cycles(ch)))
    assert not verdict("channel_centre", abs(metrics.centre_error_mhz(half["f_centre_mhz"], ch)))


def test_combiner_fft_centre_sees_a_shift_of_the_window_limit():
    """The FFT centre follows the pulse's frequency: a burst moved by 25 MHz moves the centre by 25 MHz within a
    couple of MHz (so the +/-25 MHz row is a measurable window, not swamped by the estimator)."""
    ch = 4.05
    c0 = cb.spectrum(burst(ch * 1e9, cb.cycles(ch)))["f_centre_mhz"]
    for d in (+25.0, -25.0):
        c = cb.spectrum(burst((ch * 1e3 + d) * 1e6, cb.cycles(ch)))["f_centre_mhz"]
        assert (c - c0) == pytest.approx(d, abs=2.0)


@pytest.mark.parametrize("sign", [+1, -1])
def test_combiner_dbbpsk_against_the_channel(sign):
    ch = 4.05
    lim = ROWS["dbbpsk_shift"].limit / 100
    half = 1 / (2 * ch * 1e9)
    r0 = burst(ch * 1e9, 10)
    for e, ok in ((lim * (1 - EPS), True), (lim * (1 + EPS), False)):
        d = cb.dbbpsk(r0, burst(ch * 1e9, 10, shift=half * (1 + sign * e)), ch)
        assert d["ok"] and d["error_pct"] == pytest.approx(100 * e, rel=1e-6) and verdict("dbbpsk_shift",
                                                                                          d["error_pct"]) is ok
    # a pulse 2x slow with its R1 one of ITS half periods later: the old figure (against the pulse's own
    # centre) was ~0 %; against 1/(2 f_ch) it is 100 %
    slow0, slow1 = burst(ch * 1e9 / 2, 10), burst(ch * 1e9 / 2, 10, shift=2 * half)
    assert not verdict("dbbpsk_shift", cb.dbbpsk(slow0, slow1, ch)["error_pct"])
    # R1 = R0 inverted without the shift (rising and falling swapped): FAIL
    assert not verdict("dbbpsk_shift", cb.dbbpsk(r0, r0, ch)["error_pct"])


def test_combiner_records_fail_a_slow_line(monkeypatch, tmp_path, capsys):
    """run() end to end on synthetic pulses (no simulator): a line 3 % slow must record a failing
    channel_centre at the channel that is off, the others pass."""
    ch_off = 4.65
    monkeypatch.setattr(cb, "driver_cin_ff", lambda c="tt", t=27: 24.0)
    monkeypatch.setattr(cb, "load_codes", lambda: ({("tt", 27, ch): i for i, ch in enumerate(CHS)}, "synthetic"))

    def fake_run_many(fn, jobs, progress=""):
        out = []
        for (c, t, ch, code, sel, tag, var) in jobs:
            f = ch * 1e9 * (0.97 if ch == ch_off else 1.0)
            r = pair(f, ch)[sel]
            r.update(stuck=var.get("stuck_mask"), qdd=0.0, code=code)
            if var.get("stuck_mask"):
                r["toggles"] = r["toggles"][1:]
            out.append(r)
        return out
    monkeypatch.setattr(cb.ngspice, "run_many", fake_run_many)
    monkeypatch.setattr(cb, "plot_pulses", lambda pairs, path: path)
    monkeypatch.setattr(cb, "OUT", tmp_path)
    monkeypatch.setattr(cb.records, "REC_DIR", tmp_path / "rec")
    monkeypatch.setattr(cb.unmet, "gate", lambda checks, cells, who="": (checks, cells))
    checks, cells = cb.run("short")
    import json
    recs = json.loads((tmp_path / "rec" / "combiner.json").read_text())
    centre = {r["note"].split(" GHz")[0].split()[-1]: r["measured"] for r in recs if r["row"] == "channel_centre"}
    assert not verdict("channel_centre", centre[str(ch_off)])
    assert all(verdict("channel_centre", v) for k, v in centre.items() if k != str(ch_off))
    assert ("channel_centre", "tt27", "schematic") in cells
    # a line 3 % slow shifts R1 by 3 % more than 1/(2 f_ch): inside the 10 % DB-BPSK row
    db_rec = [r for r in recs if r["row"] == "dbbpsk_shift" and r["note"].startswith(str(ch_off))]
    assert db_rec and db_rec[0]["measured"] == pytest.approx(100 * (1 / 0.97 - 1), rel=1e-3)
    assert ("dbbpsk_shift", "tt27", "schematic") not in cells
    assert "fault:combiner_stuck_mask" not in checks                    # the planted fault is caught
    capsys.readouterr()


# ------------------------------------------------------------------------------------------- driver
def vpp_plan(peak_mv=400.0, step_db=None):
    step = dz.STEP_DB if step_db is None else step_db
    return [peak_mv * 10 ** (-(7 - g) * step / 20) for g in range(8)]


@pytest.mark.parametrize("sign", [+1, -1])
def test_gain_step_at_the_limit_both_sides(sign):
    lim = ROWS["gain_steps"].limit
    for e, ok in ((lim * (1 - EPS), True), (lim * (1 + EPS), False)):
        v = vpp_plan()
        for g in range(4, 8):                  # step 3 -> 4 too large (+) or too small (-) by e dB
            v[g] *= 10 ** (sign * e / 20)
        chk = db.gain_check([dict(vpp_mv=v)])
        assert chk["monotonic"] and chk["step_err_db"] == pytest.approx(e)
        assert verdict("gain_steps", chk["step_err_db"]) is ok


def test_gain_step_factor_two_swapped_and_worst_channel():
    # a factor of 2 in one setting's amplitude: a 6 dB step
    v = vpp_plan()
    v[7] *= 2
    assert not verdict("gain_steps", db.gain_check([dict(vpp_mv=v)])["step_err_db"])
    # two settings swapped: not monotonic -> an invalid record, FAIL whatever the step figure
    v = vpp_plan()
    v[3], v[4] = v[4], v[3]
    chk = db.gain_check([dict(vpp_mv=v)])
    assert not chk["monotonic"]
    r = rec("gain_steps", chk["step_err_db"], invalid="" if chk["monotonic"] else "gain not monotonic")
    assert unmet.cell_status([r], ROWS)[cell_key("gain_steps")]["status"] == "FAIL"
    # the worst channel decides
    bad = vpp_plan()
    for g in range(4, 8):
        bad[g] *= 10 ** (0.6 / 20)
    assert not verdict("gain_steps", db.gain_check([dict(vpp_mv=vpp_plan()), dict(vpp_mv=bad)])["step_err_db"])


def test_peak_at_the_limit_factor_two_and_min_over_channels():
    lim = ROWS["peak_output"].limit
    assert verdict("peak_output", db.gain_check([dict(vpp_mv=vpp_plan(lim * (1 + EPS)))])["peak_mvpp"])
    assert not verdict("peak_output", db.gain_check([dict(vpp_mv=vpp_plan(lim * (1 - EPS)))])["peak_mvpp"])
    # Vp taken for Vpp (a factor of 2) fails a 400 mVpp driver
    assert not verdict("peak_output", db.gain_check([dict(vpp_mv=vpp_plan(400.0 / 2))])["peak_mvpp"])
    # the lowest channel decides (>= row: the min over channels; the max would pass)
    chk = db.gain_check([dict(vpp_mv=vpp_plan(400.0)), dict(vpp_mv=vpp_plan(lim * (1 - EPS)))])
    assert not verdict("peak_output", chk["peak_mvpp"])


def test_driver_leakage_share_at_its_budget():
    """galop.driver_bench.leak_check: the driver's standby current against its allocation (docs/tile_budget.md,
    passed in) and the output stage's standby cut, each at its limit."""
    budget = 1.0
    row = dict(corner="tt", temp=27, stby_out_ua=0.001, idle_ua=0.01, idle_out_ua=0.0034, stack_cut=3.4)
    assert db.leak_check([dict(row, stby_ua=budget * (1 - EPS))], budget)["status"] == "PASS"
    assert db.leak_check([dict(row, stby_ua=budget * (1 + EPS))], budget)["status"] == "FAIL"
    assert db.leak_check([dict(row, stby_ua=0.5, stack_cut=db.STACK_CUT_MIN * (1 + EPS))], budget)["status"] == "PASS"
    assert db.leak_check([dict(row, stby_ua=0.5, stack_cut=db.STACK_CUT_MIN * (1 - EPS))], budget)["status"] == "FAIL"
    assert db.leak_check([dict(row, stby_ua=2 * 0.6 * budget)], budget)["status"] == "FAIL"      # a factor of 2


def test_tile_standby_row_through_the_driver_benchs_check():
    """galop.driver_bench.tile_standby_check judges the tile's standby sum against the standby_leakage row: it
    must pass at EVERY channel's code (the max decides); fails_all says whether every code fails (the planted
    tile_stack fault's note)."""
    row = ROWS["standby_leakage"]

    def runs(*ua):
        return dict(rows=[dict(sum_ua=u) for u in ua])
    ok, bad = row.limit * (1 - EPS), row.limit * (1 + EPS)
    c = db.tile_standby_check(runs(0.1, 0.2, ok), row)
    assert c["passed"] and not c["fails_all"]
    c = db.tile_standby_check(runs(0.1, 0.2, bad), row)        # one channel over: max
    assert not c["passed"] and not c["fails_all"] and c["max_ua"] == bad
    c = db.tile_standby_check(runs(bad, bad, bad), row)
    assert not c["passed"] and c["fails_all"] and c["min_ua"] == bad


def test_energy_worst_over_corners_and_its_allocation():
    """galop.driver_bench.worst_energy (the max over corners and channels) and energy_ok (<= the allocation)."""
    alloc = 10.0
    rows = [dict(energy_pj_max_gain=e) for e in (3.0, alloc * (1 + EPS), 4.0)]
    assert db.worst_energy(rows) == alloc * (1 + EPS) and not db.energy_ok(db.worst_energy(rows), alloc)
    assert min(r["energy_pj_max_gain"] for r in rows) < alloc                       # the min would pass
    assert db.energy_ok(alloc * (1 - EPS), alloc) and not db.energy_ok(alloc * (1 + EPS), alloc)
    assert not db.energy_ok(2 * 0.6 * alloc, alloc)                                  # a factor of 2


# ------------------------------------------------------------------------------------------- extracted line
class _DonePool:
    """A stand-in process pool: submit runs nothing and returns a finished future with a synthetic pulse."""
    def __init__(self, td_ps):
        self.td_ps = td_ps

    def submit(self, fn, job):
        from concurrent.futures import Future
        f = Future()
        code, corner, temp, tag, seed, var = job
        t = edges(self.td_ps)
        t[0] = float("nan")                             # edge 0 is not measured on the extracted line
        f.set_result(dict(code=code, corner=corner, temp=temp, seed=seed, t=list(map(float, t)), q=0.0))
        return f


def test_pex_short_judges_the_saturated_channels_against_their_td(monkeypatch, tmp_path):
    """pex_line short (CI): at the fastest code the channels beyond its frequency calibrate there; their edge30 and
    DB-BPSK are against 1/(2 f_ch) (before: the die's own mean and the pulse's own spacing, i.e. 0). A line whose
    fastest code makes 3533 MHz is 31.6 % slow for 4.65 GHz: both rows FAIL. When every channel is inside the
    range nothing but edge_mismatch is recorded (the code search decides)."""
    import json
    from galop import pex_line
    monkeypatch.setattr(pex_line.records, "REC_DIR", tmp_path)
    monkeypatch.setattr(pex_line, "OUT", tmp_path / "pex")       # never the build's own pex folder (CI runs pex-short beside pytest)
    monkeypatch.setattr(pex_line.unmet, "gate", lambda checks, cells, who="": cells)
    cells = pex_line.short_form(_DonePool(1e6 / (2 * 3533.0)), 2)
    recs = {r["row"]: r["measured"] for r in json.loads((tmp_path / "line32_pex_short.json").read_text())}
    assert recs["edge30_error"] == pytest.approx(29 * (4650 / 3533 - 1), rel=1e-6)
    assert recs["dbbpsk_shift"] == pytest.approx(100 * (4650 / 3533 - 1), rel=1e-6)
    assert recs["channel_centre"] == pytest.approx(4650 - 3533, rel=1e-6)
    assert {("edge30_error", "tt27", "extracted"), ("dbbpsk_shift", "tt27", "extracted")} <= set(cells)
    assert ("edge_mismatch", "tt27", "extracted") not in cells
    cells = pex_line.short_form(_DonePool(1e6 / (2 * 4700.0)), 2)
    recs = {r["row"] for r in json.loads((tmp_path / "line32_pex_short.json").read_text())}
    assert recs == {"edge_mismatch"} and not cells
