"""galop.crosscheck_full on synthetic inputs (pure Python): each pair passes on the true case, fails on a factor of
2, a swapped edge or sense and the minimum taken for the maximum, and its tolerance is tested just inside and just
past, both sides."""
import math

import numpy as np
import pytest

from galop import crosscheck as cx
from galop import crosscheck_full as cf

# ----------------------------------------------------------------------------- freq_step
F = {3.45: (3450.99, 3439.36, 3462.50), 4.05: (4054.99, 4040.91, 4069.2), 4.65: (4652.82, 4630.60, 4675.3)}


def _steps(freqs):
    return {ch: cf.steps_from(f[0], f[1:]) for ch, f in freqs.items()}


RING = _steps(F)
PULSE = {ch: s * 1.01 for ch, s in RING.items()}          # the pulse's own small difference


def test_freq_step_true_case_passes():
    r = cf.freq_step_pair(RING, PULSE)
    assert r["passed"] and r["a"] == pytest.approx(max(RING.values()))


def test_freq_step_factor_two_fails():
    # the neighbour's neighbour (code +-2): twice the step
    assert not cf.freq_step_pair(RING, {ch: 2 * s for ch, s in RING.items()})["passed"]


def test_freq_step_every_other_edge_fails():
    # td over every other edge (2 td): f and every step halve
    f2 = {ch: tuple(x / 2 for x in f) for ch, f in F.items()}
    assert not cf.freq_step_pair(RING, _steps(f2))["passed"]


def test_freq_step_sense_fails():
    # signed step (f_neighbour - f_code), the smallest taken: the slower neighbour's negative step
    signed = {ch: min(x - f[0] for x in f[1:]) for ch, f in F.items()}
    assert not cf.freq_step_pair(RING, signed)["passed"]


def test_freq_step_min_for_max_fails():
    # the bench's row as the smallest channel's step (11.6 MHz) instead of the largest (22.2 MHz)
    assert not cf.freq_step_pair(RING, PULSE, ring_row=min(RING.values()))["passed"]


def test_freq_step_missing_channel_fails():
    p = dict(PULSE)
    del p[4.05]
    assert not cf.freq_step_pair(RING, p)["passed"]


@pytest.mark.parametrize("sign", (+1, -1))
def test_freq_step_tolerance_edges(sign):
    inside = {ch: s * (1 + sign * 0.999 * cf.FSTEP_TOL) for ch, s in RING.items()}
    past = {ch: s * (1 + sign * 1.001 * cf.FSTEP_TOL) for ch, s in RING.items()}
    assert cf.freq_step_pair(RING, inside)["passed"]
    assert not cf.freq_step_pair(RING, past)["passed"]


def test_freq_step_one_channel_past_fails():
    p = dict(RING)
    p[3.45] = RING[3.45] * (1 + 1.001 * cf.FSTEP_TOL)        # the row (4.65 GHz) agrees; one channel does not
    assert not cf.freq_step_pair(RING, p)["passed"]


# ----------------------------------------------------------------------------- gain_steps
def _amps(step_db=2.04, a0=86.8, n=8):
    return [a0 * 10 ** (step_db * g / 20) for g in range(n)]


VPP = {3.45: _amps(2.04), 4.05: _amps(2.10), 4.65: _amps(2.35)}
BENCH = {ch: cf.steps_db(v) for ch, v in VPP.items()}
FFT = {ch: [s - 0.01 for s in st] for ch, st in BENCH.items()}


def test_gain_true_case_passes():
    r = cf.gain_pair(BENCH, FFT)
    assert r["passed"] and r["a"] == pytest.approx(0.35)


def test_gain_ten_log_fails():
    # the x2 of a ratio: 10 log10 (power ratio formula on amplitudes): 1 dB for 2
    ten = {ch: [10 * math.log10(v[g] / v[g - 1]) for g in range(1, 8)] for ch, v in VPP.items()}
    assert not cf.gain_pair(BENCH, ten)["passed"]
    assert not cf.gain_pair(ten, FFT)["passed"]


def test_gain_reversed_settings_fail():
    # settings taken in reverse order (sense): every step -2 dB
    rev = {ch: cf.steps_db(v[::-1]) for ch, v in VPP.items()}
    assert not cf.gain_pair(BENCH, rev)["passed"]


def test_gain_min_for_max_fails():
    best = min(cf.step_error_db(s) for s in BENCH.values())       # the best channel's error for the worst
    assert not cf.gain_pair(BENCH, FFT, bench_row=best)["passed"]
    assert cf.gain_pair(BENCH, FFT, bench_row=max(cf.step_error_db(s) for s in BENCH.values()))["passed"]


def test_gain_amplitude_factor_two_is_not_a_step():
    # a common factor of 2 (Vpp for amplitude) cannot change a ratio: the pair passes, as it must
    assert cf.gain_pair(BENCH, {ch: cf.steps_db([2 * a for a in v]) for ch, v in VPP.items()})["passed"]


@pytest.mark.parametrize("sign", (+1, -1))
def test_gain_tolerance_edges(sign):
    one = {ch: list(st) for ch, st in BENCH.items()}
    one[4.05][3] += sign * 0.999 * cf.GAIN_TOL_DB
    assert cf.gain_pair(BENCH, one)["passed"]
    one[4.05][3] += sign * 0.002 * cf.GAIN_TOL_DB
    assert not cf.gain_pair(BENCH, one)["passed"]


# ----------------------------------------------------------------------------- peak (extracted): galop.crosscheck's
def _wave(f=4.65e9, vpp=0.426, n_per=8, ppp=400):
    t = np.arange(n_per * ppp + 1) / (ppp * f)
    return t, 0.5 * vpp * np.sin(2 * np.pi * f * t)


def test_peak_extracted_true_and_factor_two():
    t, v = _wave()
    lines = cx.fourier_lines(t, v, 4.65e9, 0.0, t[-1])
    assert cx.peak_pair(426.0, lines)["passed"]
    assert not cx.peak_pair(2 * 426.0, lines)["passed"]        # amplitude reported as Vpp
    assert not cx.peak_pair(-426.0, lines)["passed"]           # min - max


# ----------------------------------------------------------------------------- ring (extracted)
K = 1.001137
TD = 155.0                      # ps, extracted pulse td
F_RING = 1e6 / (64 * K * TD)    # the ring whose count predicts that pulse exactly


def test_ext_ring_true_case_passes():
    assert cf.ext_ring_pair(F_RING, K, TD)["passed"]


def test_ext_ring_errors_fail():
    assert not cf.ext_ring_pair(F_RING / 2, K, TD)["passed"]              # period over half the loop
    assert not cf.ext_ring_pair(F_RING, K, 2 * TD)["passed"]              # td over every other edge
    # kappa applied inverted: 32 f_ring / kappa. Caught where kappa is far from 1 (0.9856, the 3.45 GHz register:
    # 2.9 %); at 4.65 GHz (1.0011) it moves f by 0.23 %, inside RING_TOL: the schematic pair at 3.45 GHz catches it
    k345 = 0.9856
    f345 = 1e6 / (64 * k345 * TD)
    assert cf.ext_ring_pair(f345, k345, TD)["passed"]
    assert not cf.ext_ring_pair(f345, 1 / k345, TD)["passed"]
    assert not cf.ext_ring_pair(F_RING, K, math.nan)["passed"]            # dead pulse


@pytest.mark.parametrize("sign", (+1, -1))
def test_ext_ring_tolerance_edges(sign):
    assert cf.ext_ring_pair(F_RING * (1 + sign * 0.999 * cx.RING_TOL), K, TD)["passed"]
    assert not cf.ext_ring_pair(F_RING * (1 + sign * 1.002 * cx.RING_TOL), K, TD)["passed"]


# ----------------------------------------------------------------------------- stage range
CHAIN = {"fast": 96.0, "slow": 158.0}
N = cf.RING_N


def _ring_times(td_ps, n=N, periods=cf.RING_PERIODS):
    period = 2 * n * td_ps * 1e-12
    return 1e-9, 1e-9 + periods * period


def test_ring_td_definition():
    ta, tb = _ring_times(100.0)
    assert cf.ring_td_ps(ta, tb, cf.RING_PERIODS, N) == pytest.approx(100.0)


def test_stage_true_case_passes():
    ring = {e: cf.ring_td_ps(*_ring_times(CHAIN[e] * 1.005), cf.RING_PERIODS, N) for e in CHAIN}
    assert cf.stage_pair(CHAIN, ring)["passed"]


def test_stage_factor_two_fails():
    # period / N instead of period / (2 N)
    ring = {e: 2 * CHAIN[e] for e in CHAIN}
    assert not cf.stage_pair(CHAIN, ring)["passed"]


def test_stage_rise_to_fall_period_fails():
    # a rising to the next FALLING crossing taken as the period: half of it
    ring = {e: CHAIN[e] / 2 for e in CHAIN}
    assert not cf.stage_pair(CHAIN, ring)["passed"]


def test_stage_ends_swapped_fail():
    # fast and slow end swapped (the sense of the range), and the fastest taken for both ends (min for max)
    assert not cf.stage_pair(CHAIN, {"fast": CHAIN["slow"], "slow": CHAIN["fast"]})["passed"]
    assert not cf.stage_pair({"fast": CHAIN["fast"], "slow": CHAIN["fast"]}, CHAIN)["passed"]


@pytest.mark.parametrize("end", ("fast", "slow"))
@pytest.mark.parametrize("sign", (+1, -1))
def test_stage_tolerance_edges(end, sign):
    ok = dict(CHAIN)
    ok[end] = CHAIN[end] * (1 + sign * 0.999 * cf.STAGE_TOL)
    assert cf.stage_pair(ok, CHAIN)["passed"]
    bad = dict(CHAIN)
    bad[end] = CHAIN[end] * (1 + sign * 1.001 * cf.STAGE_TOL)
    assert not cf.stage_pair(bad, CHAIN)["passed"]


def test_gain_wave_insertion():
    txt = "\n".join(f"tran 2p 3n\nprint vpp_{g} e_pj_{g}" for g in range(8))
    out = cf.all_gain_waves(txt, "x")
    assert out.count("wrdata wave_g") == 8 and "wrdata wave_g7.txt" in out
    with pytest.raises(Exception):
        cf.all_gain_waves("print vpp_0 e_pj_0", "x")
