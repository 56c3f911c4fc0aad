"""Cross-checks (galop/crosscheck.py, docs/verification.md) on synthetic inputs whose answers are known.

For every pair: the true case (the first bench's figure made the bench's way, the second figure the cross-check's
way) must PASS, and each of the errors the issue names must FAIL the comparison: a factor of 2 in the definition,
a swapped edge, a swapped sense and the minimum taken for the maximum (each made concrete for the figure, the
way a bench would get it wrong; docs/verification.md lists them). Each comparison is also taken just inside and
just past its tolerance, on both sides. The simulations themselves run in `make crosscheck`.
"""
import math

import numpy as np
import pytest

from galop import GalopError, line_bench, metrics, netlist, spec
from galop import combiner_bench as cb
from galop import crosscheck as xc
from galop import driver_bench as db
from galop import driver_sizing as dz

EPS = 1e-3


def edges(td_s, t0=0.66e-9, n=32, wiggle=0.2e-12):
    """32 line edge times at spacing td with a small alternating stage-to-stage deviation."""
    k = np.arange(n)
    return t0 + k * td_s + wiggle * (-1.0) ** k


def kappas():
    """The target-count register at tt/27 C (tests/cases/line_cal_codes.csv): the values the CI check uses."""
    return {r["channel_ghz"]: r["kappa"] for r in line_bench.load_codes() if (r["corner"], r["temp"]) == xc.CORNER}


# ------------------------------------------------------------------------------------------- comparison
@pytest.mark.parametrize("sign", (+1, -1))
def test_compare_at_its_tolerance(sign):
    assert xc.compare("x", 10 + sign * 0.5 * (1 - EPS), 10, 0.5, "u", "a", "b")["passed"]
    assert not xc.compare("x", 10 + sign * 0.5 * (1 + EPS), 10, 0.5, "u", "a", "b")["passed"]


def test_compare_refuses_nan_and_a_tolerance_that_is_not_positive():
    assert not xc.compare("x", math.nan, 10, 0.5, "u", "a", "b")["passed"]
    assert not xc.compare("x", 10, math.nan, 0.5, "u", "a", "b")["passed"]
    with pytest.raises(ValueError):
        xc.compare("x", 10, 10, 0.0, "u", "a", "b")


# ------------------------------------------------------------------------------------------- ring frequency
def ring_case(ch=xc.RING_CH):
    """A line whose pulse td gives exactly 1/(2 td) = f, and its ring whose period is 64 kappa td (kappa the
    register's, as characterised); op1 rises at ta and ta + T, falls at ta + T/2 (the ring bench's node)."""
    k = kappas()[ch]
    td = 1 / (2 * (ch * 1e9 + 1.3e6))
    t = edges(td)
    period = 64 * k * metrics.td_pulse_ps(t) * 1e-12
    ta = 1.0e-9
    return dict(kappa=k, t=t, ta=ta, tb=ta + period, tfall=ta + period / 2)


def f_ring_bench(t1, t2):
    """The ring bench's figure from two crossings of op1 (MHz)."""
    return 1e-6 / (t2 - t1)


def test_ring_true_case_passes():
    c = ring_case()
    r = xc.ring_pair(f_ring_bench(c["ta"], c["tb"]), c["kappa"], metrics.td_pulse_ps(c["t"]))
    assert r["passed"] and abs(r["diff"]) < 1e-6 * r["b"]


@pytest.mark.parametrize("mutation", ["factor2_half_loop", "edge_rise_to_fall", "sense_kappa_inverted",
                                      "min_for_max_kappa", "factor2_pulse_td"])
def test_ring_mutations_fail(mutation):
    c = ring_case()
    td = metrics.td_pulse_ps(c["t"])
    k = c["kappa"]
    f_ring = f_ring_bench(c["ta"], c["tb"])
    if mutation == "factor2_half_loop":          # the period counted over 32 stage delays, not 64
        f_ring = f_ring_bench(c["ta"], c["ta"] + (c["tb"] - c["ta"]) / 2)
    elif mutation == "edge_rise_to_fall":        # op1's rise to its FALL taken as the period
        f_ring = f_ring_bench(c["ta"], c["tfall"])
    elif mutation == "sense_kappa_inverted":     # f_est = 32 f_ring / kappa
        k = 1 / k
    elif mutation == "min_for_max_kappa":        # the register's extreme over channels for this channel's value
        ks = kappas()
        k = max(ks.values()) if k == min(ks.values()) else min(ks.values())
    elif mutation == "factor2_pulse_td":         # the pulse's td taken over every other edge
        td = 1e12 * float(np.mean(np.diff(c["t"][metrics.FIRST:metrics.LAST + 1:2])))
    assert not xc.ring_pair(f_ring, k, td)["passed"]


@pytest.mark.parametrize("x", (+xc.RING_TOL, -xc.RING_TOL))
def test_ring_at_its_tolerance(x):
    c = ring_case()
    td = metrics.td_pulse_ps(c["t"])
    b = 1e6 / (2 * td)
    for s, ok in ((1 - EPS, True), (1 + EPS, False)):
        f_ring = b * (1 + x * s) / (32 * c["kappa"])
        assert xc.ring_pair(f_ring, c["kappa"], td)["passed"] is ok


# ------------------------------------------------------------------------------------------- peak output
F = 4.65e9
T_S, N_CYC = 0.2e-9, 9
T_END = T_S + N_CYC / F
T_FROM, T_TO = T_S + 0.5e-9, T_END + 0.1e-9        # the driver bench's window


def burst(scale=1.0, dt=1e-12):
    """Load voltage of a driven burst: fundamental + 2nd/3rd/5th harmonics (the measured 7 % / 12 % / 2 %), a DC
    level, a 60 ps rise of the envelope, and a 50 ps ring-down after the last input edge."""
    t = np.arange(0, T_END + 1.5e-9, dt)
    ph = 2 * np.pi * F * (t - T_S)
    wave = 0.2 * (np.sin(ph) + 0.07 * np.sin(2 * ph + 0.4) + 0.12 * np.sin(3 * ph + 0.2) + 0.02 * np.sin(5 * ph))
    env = np.where(t < T_S, 0.0, 1 - np.exp(-(t - T_S) / 60e-12)) * np.where(t > T_END, np.exp(-(t - T_END) / 50e-12), 1.0)
    return t, scale * (0.19 + wave) * env


def peak_b(t, v):
    return xc.fourier_lines(t, v, F, T_FROM, T_END)


def test_fourier_lines_of_a_sine():
    t = np.arange(0, 3e-9, 1e-12)
    lines = xc.fourier_lines(t, 0.3 * np.sin(2 * np.pi * F * t + 0.7) + 0.1, F, 0.5e-9, 2.5e-9)
    assert abs(abs(lines[0]) - 0.3) < 1e-4 and np.abs(lines[1:]).max() < 1e-4
    assert abs(xc.vpp_from_lines(lines) - 0.6) < 1e-3


def test_peak_true_case_passes():
    t, v = burst()
    r = xc.peak_pair(1e3 * xc.vpp_transient(t, v, T_FROM, T_TO), peak_b(t, v))
    assert r["passed"] and r["bound_ok"]
    assert abs(r["fundamental_2a1_mv"] - 400) < 2          # 2 |A1| is the fundamental's amplitude x 2


@pytest.mark.parametrize("mutation", ["factor2_amplitude", "edge_window_at_burst_end", "sense_min_minus_max",
                                      "min_for_max_gain", "min_for_max_in_maxmin"])
def test_peak_mutations_fail(mutation):
    t, v = burst()
    a = xc.vpp_transient(t, v, T_FROM, T_TO)
    m = (t >= T_FROM) & (t <= T_TO)
    if mutation == "factor2_amplitude":          # the amplitude (half the swing) reported as Vpp
        a = a / 2
    elif mutation == "edge_window_at_burst_end":  # the 0.5 ns settling counted from the burst's END edge
        a = xc.vpp_transient(t, v, T_END + 0.5e-9, T_END + 0.5e-9 + (T_TO - T_FROM))
    elif mutation == "sense_min_minus_max":
        a = v[m].min() - v[m].max()
    elif mutation == "min_for_max_gain":         # the lowest gain setting's swing (7 steps of 2 dB) for gain 7
        tt, vv = burst(10 ** (-7 * dz.STEP_DB / 20))
        a = xc.vpp_transient(tt, vv, T_FROM, T_TO)
    elif mutation == "min_for_max_in_maxmin":    # min - min
        a = v[m].min() - v[m].min()
    assert not xc.peak_pair(1e3 * a, peak_b(t, v))["passed"]


@pytest.mark.parametrize("x", (+xc.PEAK_TOL, -xc.PEAK_TOL))
def test_peak_at_its_tolerance(x):
    t, v = burst()
    lines = peak_b(t, v)
    b = 1e3 * xc.vpp_from_lines(lines)
    assert xc.peak_pair(b * (1 + x * (1 - EPS)), lines)["passed"]
    assert not xc.peak_pair(b * (1 + x * (1 + EPS)), lines)["passed"]


def test_peak_harmonic_bound_is_required():
    """A bench figure that agrees with the rebuild but not with the fundamental's bound cannot pass: lines whose
    rebuild is the same swing but whose fundamental is far off (a mislabelled line) break the bound."""
    t, v = burst()
    lines = peak_b(t, v)
    a = 1e3 * xc.vpp_from_lines(lines)
    fake = lines.copy()
    fake[0] *= 0.5                                  # half the fundamental ...
    fake[1:] = 0                                    # ... and no harmonics: the bound is 0
    r = xc.peak_pair(a, fake)
    assert not r["bound_ok"] and not r["passed"]


# ------------------------------------------------------------------------------------------- standby leakage
I_DD, I_DDO, I_IDLE = 8.2e-9, 1.0e-9, 14.3e-9


def power_up():
    """Supply currents (ngspice sign: negative = drawn) of a power-up in standby: a fast charging spike and a
    slow (5 us) settling of the stack nodes on top of the rest currents."""
    t = np.unique(np.concatenate([np.geomspace(1e-13, 2e-4, 3000), np.linspace(0, 2e-4, 2001)]))
    i_dd = -(I_DD + 5e-3 * np.exp(-t / 1e-9) + 2e-8 * np.exp(-t / 5e-6))
    i_ddo = -(I_DDO + 1e-3 * np.exp(-t / 1e-9) + 5e-9 * np.exp(-t / 5e-6))
    return t, i_dd, i_ddo


def leak_b(window=xc.LEAK_WINDOW_US):
    t, i_dd, i_ddo = power_up()
    return 1e9 * xc.window_avg(t, -(i_dd + i_ddo), window[0] * 1e-6, window[1] * 1e-6)


def test_leak_true_case_passes():
    r = xc.leak_pair(1e9 * (I_DD + I_DDO), leak_b())
    assert r["passed"] and abs(r["diff"]) < 1e-3


@pytest.mark.parametrize("mutation", ["factor2_supply_twice", "sense_ngspice_sign", "edge_stby_polarity",
                                      "min_for_max_corner", "max_for_min_corner", "unsettled_window"])
def test_leak_mutations_fail(mutation):
    corners = {"tt27": I_DD + I_DDO, "ss0": 1.01e-9, "ff85": 421e-9}
    a, b = 1e9 * corners["tt27"], leak_b()
    if mutation == "factor2_supply_twice":       # vdd + vddo counted twice (both operating points summed)
        a = 2 * a
    elif mutation == "sense_ngspice_sign":       # i(VDD) as ngspice prints it (negative) without the minus
        a = -a
    elif mutation == "edge_stby_polarity":       # stby taken the wrong way: the active idle current
        a = 1e9 * I_IDLE
    elif mutation == "min_for_max_corner":       # the smallest of the reported corners for the typical one
        a = 1e9 * min(corners.values())
    elif mutation == "max_for_min_corner":
        a = 1e9 * max(corners.values())
    elif mutation == "unsettled_window":         # the transient averaged before the stack nodes settled
        b = leak_b((1.0, 10.0))
    assert not xc.leak_pair(a, b)["passed"]


@pytest.mark.parametrize("x", (+xc.LEAK_TOL, -xc.LEAK_TOL))
def test_leak_at_its_tolerance(x):
    b = leak_b()
    assert xc.leak_pair(b * (1 + x * (1 - EPS)), b)["passed"]
    assert not xc.leak_pair(b * (1 + x * (1 + EPS)), b)["passed"]


def test_leak_deck_keeps_the_netlist_and_replaces_the_control():
    txt = netlist.render("driver/tb_leak.sp.j2", libs="", temp=27, cell=db.cell(), name=db.NAME, vdd=dz.VDD,
                         corner="tt", kit_spi="/nokit/sg13g2_io.spi", iovdd=3.3, rl=dz.RL)
    out = xc.leak_deck(txt, dz.VDD)
    head = txt[:txt.index("\n.control")]
    assert out.startswith(head) and " uic" in out and "\nop\n" not in out and out.count(".control") == 1
    with pytest.raises(GalopError, match="tb_leak"):
        xc.leak_deck(txt.replace(f"VSTBY stby 0 {dz.VDD:g}", "VSTBY stby 0 0"), dz.VDD)


def test_gain_deck_keeps_only_gain_7():
    txt = netlist.render("driver/tb_gain.sp.j2", libs="", temp=27, cell="", name=db.NAME, vdd=dz.VDD, corner="tt",
                         f_ghz=4.65, tr_ps=35, ncyc=9, pwl="0 0", cpad_pf="0.7", rpad="900", rl=dz.RL, tstep="1p",
                         tstop="3n", t_from="0.7n", t_to="2.2n", wave="w.txt", klu=False)
    out = xc._only_last_setting(txt, "tb_gain")
    assert out.count("\ntran ") == 1 and "vmax7" in out and "vmax6" not in out and "wrdata w.txt" in out
    assert "alter vg2 dc=1.2" in out and "set num_threads=1" in out
    with pytest.raises(GalopError, match="alter vg0"):
        xc._only_last_setting(out, "tb_gain")


# ------------------------------------------------------------------------------------------- channel centre
def combined(t_line, ch, pattern_ps=3.0, latency=0.45e-9, edge=20e-12):
    """The channel's pulse from line edges: toggles at R0's edges (+ latency, + an alternating half-period
    pattern as the combiner's windows leave), 20 ps ramps, on the combiner bench's 1 ps grid; (FFT centre, n)."""
    e0, _ = metrics.pulse_edges(ch)
    tg = np.asarray(t_line)[e0] + latency + pattern_ps * 1e-12 * (-1.0) ** np.arange(len(e0))
    t = np.arange(0, tg[-1] + 3e-9, cb.DT)
    lvl = np.arange(len(tg)) % 2 == 0                   # toggles 0, 2, .. rise
    pts_t = np.concatenate([[0.0], np.ravel([[x - edge / 2, x + edge / 2] for x in tg])])
    pts_v = np.concatenate([[0.0], np.ravel([[0.0, 1.2] if r else [1.2, 0.0] for r in lvl])])
    x = np.interp(t, pts_t, pts_v).astype(np.float32)
    return cb.spectrum(dict(pulse=x, toggles=list(tg)))["f_centre_mhz"], len(tg)


def centre_case(f_mhz=4652.0, ch=xc.CENTRE_CH):
    t = edges(1 / (2 * f_mhz * 1e6))
    f_fft, n = combined(t, ch)
    return t, f_fft, n


def test_centre_true_case_passes_both_directions():
    t, f_fft, n = centre_case()
    a = metrics.centre_mhz(t)
    assert xc.centre_pair("channel_centre", a, f_fft, n, "a", "b")["passed"]
    assert xc.centre_pair("channel_centre_combiner", a, f_fft, n, "a", "b", edges_first=False)["passed"]


@pytest.mark.parametrize("mutation", ["factor2_td", "edge_like_toggles", "sense_error_sign", "min_for_max_channel",
                                      "factor2_fft_side"])
def test_centre_mutations_fail(mutation):
    f_line = 4652.0 if mutation != "sense_error_sign" else xc.CENTRE_CH * 1e3 + 20    # 20 MHz high for the sign
    t, f_fft, n = centre_case(f_line)
    a = metrics.centre_mhz(t)
    if mutation == "factor2_td":                 # the edge times' spacing doubled (td of two stages)
        a = metrics.centre_mhz(2 * t)
    elif mutation == "edge_like_toggles":        # spacing between like (rising) toggles of the pulse: a full period
        e0, _ = metrics.pulse_edges(xc.CENTRE_CH)
        a = 1e-6 / (2 * float(np.mean(np.diff(t[e0][::2]))))
    elif mutation == "sense_error_sign":         # f_ch - error reported for f_ch + error
        a = 2 * xc.CENTRE_CH * 1e3 - a
    elif mutation == "min_for_max_channel":      # the lowest channel's centre taken for this channel's
        a = metrics.centre_mhz(edges(1 / (2 * 3.4515e9)))
    elif mutation == "factor2_fft_side":         # the combiner direction: an FFT centre at half the frequency
        f_fft = f_fft / 2
    assert not xc.centre_pair("channel_centre", a, f_fft, n, "a", "b")["passed"]
    assert not xc.centre_pair("channel_centre_combiner", a, f_fft, n, "a", "b", edges_first=False)["passed"]


@pytest.mark.parametrize("x", (+1, -1))
def test_centre_at_its_tolerance(x):
    t, f_fft, n = centre_case()
    a = metrics.centre_mhz(t)
    ideal = cb.ideal_centre_mhz(a, n)
    tol = xc.centre_tol_mhz()
    assert tol == 0.5 * spec.load()["channel_centre"].limit       # half the row, read from spec/spec.csv
    for s, ok in ((1 - EPS, True), (1 + EPS, False)):
        assert xc.centre_pair("c", a, ideal - x * tol * s, n, "a", "b")["passed"] is ok


def test_centre_nan_fft_fails():
    t, f_fft, n = centre_case()
    assert not xc.centre_pair("c", metrics.centre_mhz(t), math.nan, n, "a", "b")["passed"]


# ------------------------------------------------------------------------------------------- DB-BPSK shift
def dbbpsk_case(ch=xc.DBBPSK_CH, f_line_mhz=4640.0):
    t = edges(1 / (2 * f_line_mhz * 1e6))
    e0, e1 = metrics.pulse_edges(ch)
    tog0, tog1 = t[e0] + 0.45e-9, t[e1] + 0.45e-9 + 0.1e-12
    return t, e0, e1, tog0, tog1


def test_dbbpsk_true_case_passes():
    t, e0, e1, tog0, tog1 = dbbpsk_case()
    assert xc.dbbpsk_pair(metrics.shift_ps(t[e0], t[e1]), metrics.shift_ps(tog0, tog1), xc.DBBPSK_CH)["passed"]


@pytest.mark.parametrize("mutation", ["factor2_two_stages", "edge_paired_off_by_one", "sense_r0_minus_r1",
                                      "min_for_max_channel"])
def test_dbbpsk_mutations_fail(mutation):
    t, e0, e1, tog0, tog1 = dbbpsk_case()
    a = metrics.shift_ps(t[e0], t[e1])
    if mutation == "factor2_two_stages":         # R1 taken two stages after R0
        a = metrics.shift_ps(t[e0], t[np.asarray(e0) + 2])
    elif mutation == "edge_paired_off_by_one":   # R1's toggle k against R0's toggle k + 1
        a = metrics.shift_ps(t[e0][1:], t[e1][:-1])
    elif mutation == "sense_r0_minus_r1":
        a = metrics.shift_ps(t[e1], t[e0])
    elif mutation == "min_for_max_channel":      # the shift at the lowest channel's code for this channel's
        t3, e03, e13, _, _ = dbbpsk_case(3.45, 3452.0)
        a = metrics.shift_ps(t3[e03], t3[e13])
    assert not xc.dbbpsk_pair(a, metrics.shift_ps(tog0, tog1), xc.DBBPSK_CH)["passed"]


@pytest.mark.parametrize("x", (+1, -1))
def test_dbbpsk_at_its_tolerance(x):
    tol = xc.DBBPSK_TOL * metrics.td_target_ps(xc.DBBPSK_CH)
    b = 107.4
    assert xc.dbbpsk_pair(b + x * tol * (1 - EPS), b, xc.DBBPSK_CH)["passed"]
    assert not xc.dbbpsk_pair(b + x * tol * (1 + EPS), b, xc.DBBPSK_CH)["passed"]


# ------------------------------------------------------------------------------------------- inputs
def test_a_missing_first_figure_names_the_file_and_the_target(tmp_path, monkeypatch):
    monkeypatch.setattr(xc, "BUILD", tmp_path)
    with pytest.raises(GalopError, match=r"sar_line_ci\.json: missing; run `make sim-ci`"):
        xc.line_cal("ci", xc.RING_CH, run_missing=False)
    with pytest.raises(GalopError, match=r"gain_short\.json: missing; run `make driver-sim-short`"):
        xc.driver_vpp_mv("ci", xc.PEAK_CH, run_missing=False)


def test_unknown_pair_is_refused():
    with pytest.raises(GalopError, match="unknown"):
        xc.run("ci", run_missing=False, only=["ring_freq"])


def test_committed_kappa_makes_the_sense_swap_visible():
    """RING_CH is chosen where the register's kappa is furthest from 1: there kappa used inverted moves f_est
    by more than the tolerance (else the sense of kappa would go unseen)."""
    k = kappas()[xc.RING_CH]
    assert abs(k * k - 1) > 2 * xc.RING_TOL
    assert abs(k - 1) == max(abs(v - 1) for v in kappas().values())


@pytest.mark.parametrize("passed, rc", ((True, 0), (False, 1)))
def test_exit_status_follows_the_pairs(monkeypatch, passed, rc):
    """A disagreement exits 1 (it is on no list: spec/unmet.csv holds items, not one pair's miss); agreement 0."""
    monkeypatch.setattr(xc, "run", lambda form, run_missing, only: [dict(name="ring_frequency", passed=passed)])
    assert xc.main(["--form", "ci"]) == rc


def test_a_bad_input_exits_2(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(xc, "BUILD", tmp_path)
    assert xc.main(["--no-run-missing", "--only", "ring_frequency"]) == 2
    assert "sar_line_ci.json: missing; run `make sim-ci`" in capsys.readouterr().err


def test_a_dead_second_simulation_fails_the_pair():
    """A flat wave, a zero current or a failed run (NaN) as the second figure fails the pair; it does not pass and
    does not stop the run."""
    assert not xc.peak_pair(400.0, np.zeros(xc.N_HARM, complex))["passed"]
    assert not xc.leak_pair(9.2, 0.0)["passed"]
    assert not xc.leak_pair(9.2, math.nan)["passed"]
    assert not xc.ring_pair(109.4, 0.9856, math.nan)["passed"]


def test_report_writes_records_summary_and_keeps_the_verdicts(tmp_path, monkeypatch, capsys):
    """galop.crosscheck.report (shared with crosscheck_full): one check record per pair with its verdict, the
    summary JSON under the given base and label, and a printed line per pair."""
    import json as _json
    import resource
    from galop import records
    monkeypatch.setattr(records, "REC_DIR", tmp_path / "rec")
    pairs = [dict(name="ring_frequency", passed=True, diff=0.1, a_is="a", a=1.0, b_is="b", b=1.1, unit="MHz",
                  tol=1.0, note="ok"),
             dict(name="peak_output", passed=False, diff=-9.0, a_is="a", a=2.0, b_is="b", b=11.0, unit="mV",
                  tol=1.0, note="bad")]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    out = xc.report(pairs, "ci", tmp_path / "base", "crosscheck-full", 2, 1.0, cpu)
    assert out is pairs and all(p["form"] == "ci" for p in out)
    rec = {p.name: _json.loads(p.read_text())["passed"] for p in (tmp_path / "rec" / "checks").glob("*.json")}
    assert rec == {"crosscheck__ring_frequency.json": True, "crosscheck__peak_output.json": False}
    summary = _json.loads((tmp_path / "base" / "crosscheck_full.json").read_text())
    assert [p["name"] for p in summary["pairs"]] == ["ring_frequency", "peak_output"]
    text = capsys.readouterr().out
    assert "PASS crosscheck:ring_frequency" in text and "FAIL crosscheck:peak_output" in text
