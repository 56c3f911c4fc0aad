"""Hand-analysis figures against the brief, and the committed doc against the code and this build."""
import json
import math

import pytest

from galop import ROOT, BUILD, GalopError, hand


def test_stage_delays_match_brief():
    assert [round(hand.stage_delay_ps(f), 1) for f in (3.45, 4.05, 4.65)] == [144.9, 123.5, 107.5]


def test_ring_is_f_over_32():
    for f in hand.CHANNELS_GHZ:
        assert hand.ring_freq_mhz(f) == pytest.approx(f * 1e3 / 32)
        # a ring period is 64 stage delays
        assert 1e3 / hand.ring_freq_mhz(f) == pytest.approx(64 * hand.stage_delay_ps(f) / 1e3)


def test_pulse_plan_fits_30_edges_and_550mhz():
    for f in hand.CHANNELS_GHZ:
        p = hand.pulse_plan(f)
        assert p["fits"] and p["edges"] <= 30
        n = p["cycles"]   # whole cycles: rounding N by at most 1/2 bounds the bandwidth error
        assert 550 * n / (n + 0.5) <= p["bw10_mhz"] <= 550 * n / (n - 0.5)


def test_bridge_is_not_a_random_walk():
    assert hand.bridge_sigma(30) == pytest.approx(math.sqrt(30 * 2 / 32))
    assert hand.bridge_sigma(32) == 0.0
    assert hand.bridge_sigma(16) < math.sqrt(16)


def test_mismatch_params_read_from_kit_file():
    mm = hand.mismatch_params()
    assert set(mm) == {f"{d}_{k}" for d in ("nmos", "pmos") for k in ("delvto", "factuo", "dw", "dl")}
    assert all(v > 0 for v in mm.values())


def test_mismatch_params_missing_file_entry(tmp_path):
    f = tmp_path / "bad.lib"
    f.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.004\n")
    with pytest.raises(GalopError, match="bad.lib"):
        hand.mismatch_params(f)


def test_driver_gain_plan_linear_in_db():
    d = hand.driver_plan(step_db=2.0)
    g = d["g_total_ms"]
    a = [x / (1 + x * 1e-3 * 50) for x in g]  # amplitude ~ G R/(1+G R)
    steps = [20 * math.log10(a[i + 1] / a[i]) for i in range(7)]
    assert all(s == pytest.approx(2.0, abs=1e-6) for s in steps)
    assert all(w > 0 for w in d["leg_weights"])


def test_committed_doc_is_regenerated_from_committed_data():
    data = json.loads((ROOT / "docs" / "hand_analysis.json").read_text())
    assert (ROOT / "docs" / "hand_analysis.md").read_text() == hand.to_markdown(data), \
        "docs/hand_analysis.md is stale: run `make hand` and commit docs/"


def test_committed_doc_agrees_with_this_build():
    """The short sweep run by `make test` must reproduce the committed full sweep at shared corners:
    a sizing or template change without `make hand` makes this fail."""
    short = BUILD / "hand" / "hand.json"
    assert short.is_file(), f"{short}: no short sweep; run `make hand-short` first (make test does)"
    s = json.loads(short.read_text())["td_table"]
    full = json.loads((ROOT / "docs" / "hand_analysis.json").read_text())["td_table"]
    shared = [k for k in s if k in full]
    assert shared, "no corner in common between the short and the committed sweep"
    for k in shared:
        for code, td in s[k].items():
            assert td == pytest.approx(full[k][code], rel=0.01), f"{k} code {code}: {td} vs committed {full[k][code]}"


def test_short_sweep_reports_every_corner():
    short = BUILD / "hand" / "hand.json"
    assert short.is_file(), f"{short}: no short sweep; run `make hand-short` first (make test does)"
    h = json.loads(short.read_text())
    cov = h["item3"]["coverage"]
    assert {(r["corner"], r["temp"]) for r in cov} == {tuple(x) for x in hand.SWEEP_CI_CORNERS}
    for r in cov:   # a coverage verdict consistent with its own numbers
        lo, hi = hand.stage_delay_ps(4.65), hand.stage_delay_ps(3.45)
        assert r["covers"] == (r["td_fast_ps"] <= lo and r["td_slow_ps"] >= hi and not r["gap"])
