"""Issue 23: every Monte Carlo the benches run must show that its dies differ, and fail when they carry no mismatch.

Recorded per-stage delays (tests/cases/mc_dies_*.json, written from this build's CI runs by
tests/cases/mc_dies_cases.source.json's command): each Monte Carlo of `make test` with the kit's mismatch and
the same run with its decks rendered WITHOUT the mismatch sections (a temporary local edit of
galop.pdk.model_libs, not committed: the product has no such switch). The planted faults here are patches
applied to COPIES of the product's deck renderers (issue 27), never options of the product.
"""
import importlib.util
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from galop import line_bench, mc_dies, pex_line, records, stage_bench, unmet

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


def case(name):
    return json.loads((CASES / f"mc_dies_{name}.json").read_text())


def dies_of(c):
    return {int(s): np.asarray(d, float) for s, d in c["dies"].items()}


# ------------------------------------------------------------------------------------------- the floor
def test_the_floor_comes_from_the_kit_and_the_hand_analysis():
    """sigma_P of the line is the hand analysis's item-5 figure (docs/hand_analysis.json), the stage's the same
    budget on PD_SIZES; the fractions are the chi-square quantiles at ALPHA the module docstring quotes."""
    hj = json.loads((ROOT / "docs" / "hand_analysis.json").read_text())
    assert mc_dies.pelgrom_sigma_pct("line") == pytest.approx(hj["item5"]["budget"]["sigma_td_pct"], rel=1e-9)
    assert mc_dies.pelgrom_sigma_pct("pd_stage") == pytest.approx(1.106, abs=0.001)
    assert mc_dies.floor_fraction(29) == pytest.approx(0.532, abs=0.001)
    assert mc_dies.floor_fraction(8) == pytest.approx(0.194, abs=0.001)
    assert mc_dies.floor_fraction(1, normalized=False) == pytest.approx(1.25e-4, rel=0.01)
    # by construction: a die with exactly the Pelgrom sigma falls below the floor with probability ALPHA
    for n in (29, 8):
        assert mc_dies.false_fail_probability(n, mc_dies.floor_fraction(n)) == pytest.approx(mc_dies.ALPHA, rel=1e-6)
    # with the measured sigma (line 1.9 %, twice the estimate) the chance is negligible
    assert mc_dies.false_fail_probability(29, mc_dies.floor_fraction(29), 1.9 / 0.886) < 1e-11
    with pytest.raises(ValueError, match="unknown circuit"):
        mc_dies.pelgrom_sigma_pct("nokit")


def _die_at(nominal, rms_pct, seed=1):
    """A die whose per-stage difference from the nominal die (each in units of its mean) has exactly rms_pct RMS:
    d = mean(d0) (d0/mean(d0) + lam u), u zero-mean, so the die's mean is the nominal's and x = lam u."""
    rng = np.random.default_rng(seed)
    u = rng.standard_normal(len(nominal))
    u -= u.mean()
    u /= math.sqrt(np.mean(u ** 2))
    return nominal.mean() * (nominal / nominal.mean() + rms_pct / 100 * u)


@pytest.mark.parametrize("circuit,n", [("line", 29), ("pd_stage", 8)])
def test_the_sign_at_its_floor_both_sides(circuit, n):
    nominal = np.linspace(100.0, 104.0, n)
    sp = mc_dies.pelgrom_sigma_pct(circuit)
    floor = mc_dies.floor_fraction(n) * sp
    for k, ok in ((1.001, True), (0.999, False)):
        s = mc_dies.sign({1: _die_at(nominal, k * floor)}, nominal, sp)
        assert s["passed"] is ok and s["worst_pct"] == pytest.approx(k * floor, rel=1e-9)
    # a factor two either way, and the count: a second die at the floor's half fails the lot
    assert mc_dies.sign({1: _die_at(nominal, 2 * floor)}, nominal, sp)["passed"]
    assert not mc_dies.sign({1: _die_at(nominal, 0.5 * floor)}, nominal, sp)["passed"]
    two = {1: _die_at(nominal, 3 * floor, 1), 2: _die_at(nominal, 0.5 * floor, 2)}
    assert not mc_dies.sign(two, nominal, sp)["passed"]


def test_the_ring_sign_at_its_floor_both_sides():
    sp = mc_dies.pelgrom_sigma_pct("line") / 8
    floor = mc_dies.floor_fraction(1, normalized=False) * sp
    for k, ok in ((1.001, True), (0.999, False), (-1.001, True), (-0.999, False)):
        s = mc_dies.sign({1: 70.0 * (1 + k * floor / 100)}, 70.0, sp, normalized=False)
        assert s["passed"] is ok, (k, s)
    # two dies the same draw: their pair fails even though each differs from the nominal ring
    s = mc_dies.sign({1: 71.0, 2: 71.0}, 70.0, sp, normalized=False)
    assert not s["passed"] and s["worst"] == "die 1 - die 2"


def test_nothing_to_compare_is_no_sign():
    s = mc_dies.sign({1: np.ones(29)}, None, 0.9)
    assert not s["passed"] and "nothing to compare" in s["worst"]
    s = mc_dies.sign({}, np.ones(29), 0.9)
    assert not s["passed"]


# ------------------------------------------------------------------------------- recorded Monte Carlos
@pytest.mark.parametrize("bench,circuit", [("line_ci", "line"), ("pex_short", "line"), ("stage_ci", "pd_stage")])
def test_recorded_monte_carlo_with_and_without_mismatch(bench, circuit):
    """The CI Monte Carlos as this build ran them: with the kit's mismatch the dies differ by far more than the
    floor; the same decks without the mismatch sections are the nominal die (RMS 0) and fail; one die replaced
    by the nominal die, or every die made one draw, fails too."""
    c = case(bench)
    sp = mc_dies.pelgrom_sigma_pct(circuit)
    good, none = c["with_mismatch"], c["without_mismatch"]
    s = mc_dies.sign(dies_of(good), np.asarray(good["nominal"]), sp)
    assert s["passed"] and s["worst_pct"] > 2 * s["floor_pct"], mc_dies.describe(s, bench)
    s0 = mc_dies.sign(dies_of(none), np.asarray(none["nominal"]), sp)
    assert not s0["passed"] and s0["worst_pct"] < 0.01 * s0["floor_pct"], mc_dies.describe(s0, bench)
    d = dies_of(good)
    one = {**d, min(d): np.asarray(good["nominal"])}
    assert not mc_dies.sign(one, np.asarray(good["nominal"]), sp)["passed"]
    if len(d) > 1:
        same = {k: d[min(d)] for k in d}
        s1 = mc_dies.sign(same, np.asarray(good["nominal"]), sp)
        assert not s1["passed"] and s1["worst"].startswith("die ") and "nominal" not in s1["worst"]


def test_recorded_line_rings_with_and_without_mismatch():
    c = case("line_ci")
    sp = mc_dies.pelgrom_sigma_pct("line") / 8
    for k, ok in (("with_mismatch", True), ("without_mismatch", False)):
        r = c[k]["ring"]
        s = mc_dies.sign({int(a): b for a, b in r["dies"].items()}, r["nominal"], sp, normalized=False)
        assert s["passed"] is ok, mc_dies.describe(s, k)


def _line_runs(c):
    """The recorded line Monte Carlo as galop.line_bench's pulse results (edge times from the delays)."""
    def t_of(d):
        return [float("nan")] + list(1e-9 + 1e-12 * np.concatenate([[0.0], np.cumsum(d)])) + [float("nan")]
    ref = [dict(seed=0, t=t_of(c["nominal"]))]
    mc = [dict(seed=int(s), t=t_of(d), td_ring_die_ps=c["ring"]["dies"][s]) for s, d in c["dies"].items()]
    return dict(td_ring_ps=c["ring"]["nominal"]), ref, mc


@pytest.mark.parametrize("kind,ok", [("with_mismatch", True), ("without_mismatch", False)])
def test_line_bench_sign_and_its_check_fail_ci(kind, ok, tmp_path):
    """line_bench.mc_signs on the recorded dies, its check record, and the unmet list's verdict: a failed
    sign is owned by mc_dies_line32_ci, which spec/unmet.csv does not hold, so the bench's gate exits 1."""
    cal, ref, mc = _line_runs(case("line_ci")[kind])
    signs = line_bench.mc_signs(cal, ref, mc)
    assert [w for w, _ in signs] == ["pulse per-stage delays", "ring period"]
    assert mc_dies.check("line32_tt27", signs, rec_dir=tmp_path) is ok
    rec = records.read_checks(tmp_path)["mc_dies:line32_tt27"]
    assert rec["passed"] is ok and (rec["measured"] >= 1) is ok
    assert unmet.gate([] if ok else ["mc_dies:line32_tt27"], who="t") == (0 if ok else 1)


def test_every_ci_sign_is_owned_by_an_unlisted_item():
    """The CI forms' sign checks cannot be held by the list as it stands: each is owned by an item of its own
    (scope) that spec/unmet.csv does not list."""
    names = ["mc_dies:line32_tt27", "mc_dies:pd_stage_schematic_tt27", "mc_dies:line32_extracted_tt27"]
    assert unmet.unlisted(names) == [f"check {n}" for n in names]
    scope = unmet.load_scope()
    for item in ("mc_dies_line32_ci", "mc_dies_pd_stage_ci", "mc_dies_line32_extracted_ci"):
        assert scope[item]["form"] == "ci"


class _Done:
    def __init__(self, r):
        self.r = r

    def result(self):
        return self.r


def test_pex_short_fails_on_a_die_without_mismatch(monkeypatch, tmp_path):
    """pex_line short (make pex-short) on the recorded extracted pulses: exit 0 with the kit's mismatch, 1 with
    the same decks without it (its rows are listed; the sign is not)."""
    monkeypatch.setattr(pex_line.records, "REC_DIR", tmp_path)
    monkeypatch.setattr(pex_line, "OUT", tmp_path)
    for kind, rc in (("with_mismatch", 0), ("without_mismatch", 1)):
        c = case("pex_short")[kind]
        runs = {0: c["nominal_t"], **{int(s): t for s, t in c["dies_t"].items()}}

        class Pool:
            def submit(self, fn, job):
                return _Done(dict(code=job[0], corner=job[1], temp=job[2], seed=job[4], t=runs[job[4]], q=0.0))
        assert pex_line.short_form(Pool(), len(runs) - 1) == rc, kind
        assert records.read_checks(tmp_path)["mc_dies:line32_extracted_tt27"]["passed"] is (rc == 0)


def test_stage_bench_mc_fails_on_dies_without_mismatch(monkeypatch, tmp_path):
    """stage_bench mc (make stage-sim-short's Monte Carlo) on the recorded chain runs: its seed-0 nominal run and
    the dies; exit 0 with the kit's mismatch (its sigma row is listed), 1 without (the sign is not listed)."""
    monkeypatch.setattr(records, "REC_DIR", tmp_path)
    monkeypatch.setattr(stage_bench, "OUT", tmp_path)
    for kind, rc in (("with_mismatch", 0), ("without_mismatch", 1)):
        c = case("stage_ci")[kind]
        te = {0: c["nominal_te"], **{int(s): t for s, t in c["dies_te"].items()}}

        def run_many(fn, jobs, progress=""):
            return [dict(seed=j["seed"], te=te[j["seed"]], tr=te[j["seed"]], tf=te[j["seed"]], td_rise_ps=100.0)
                    for j in jobs]
        monkeypatch.setattr(stage_bench.ngspice, "run_many", run_many)
        assert stage_bench.main(["mc", "--view", "schematic", "--corners", "tt27", "--runs", str(len(te) - 1),
                                 "--code", str(c["code"]), "--tag", "t"]) == rc, kind
        assert records.read_checks(tmp_path)["mc_dies:pd_stage_schematic_tt27"]["passed"] is (rc == 0)


# ------------------------------------------------------------- planted faults on copies of the renderers
def _planted_copy(module: str, old: str, new: str, tmp_path):
    """A copy of galop/<module>.py with one patch (the planted fault), imported as galop._planted_<module>."""
    src = (ROOT / "galop" / f"{module}.py").read_text()
    assert src.count(old) >= 1, f"galop/{module}.py: the planted patch no longer applies ({old!r})"
    f = tmp_path / f"_planted_{module}.py"
    f.write_text(src.replace(old, new))
    spec = importlib.util.spec_from_file_location(f"galop._planted_{module}", f)
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


def _draws(deck: str) -> dict:
    """What a rendered deck draws: the kit's mismatch library sections and its Monte Carlo seed."""
    seed = re.search(r"^setseed (\d+)$", deck, re.M)
    return dict(mismatch=bool(re.search(r"^\.lib cornerMOSlv\.lib mos_\w+_mismatch$", deck, re.M)),
                seed=int(seed.group(1)) if seed and re.search(r"^mc_source$", deck, re.M) else None)


def _capture_decks(monkeypatch):
    """Every deck the benches hand to ngspice, answered with plausible measurements (pulse or ring bench)."""
    from galop import ngspice
    decks = []

    def run_deck(path):
        txt = Path(path).read_text()
        decks.append(txt)
        if "in ring mode" in txt:
            return dict(meas=dict(ta=1e-9, tb=5e-9, t30=3e-9), log="")
        if "stage sizing bench" in txt:
            return dict(meas={**{f"{w}{k}": 1e-9 + k * 1e-10 for w in ("tr", "tf", "te") for k in range(20)},
                              "qdd": 0.0, "idc": 0.0}, log="")
        return dict(meas={**{f"te{k}": 1e-9 + k * 1e-10 for k in range(32)}, "qdd": 0.0}, log="")
    monkeypatch.setattr(ngspice, "run_deck", run_deck)
    return decks


@pytest.mark.parametrize("planted", [False, True])
def test_line_decks_draw_the_kits_mismatch_with_their_own_seed(planted, monkeypatch, tmp_path):
    """The line's Monte Carlo decks (pulse and ring) as rendered: each die loads the mismatch sections and its own
    seed. The planted fault of issue 23 (the decks rendered with mismatch=False) on copies of galop/pulse.py and
    galop/ring.py is seen here AND by the measured sign (recorded above)."""
    from galop import pulse, ring
    if planted:
        pulse = _planted_copy("pulse", "mismatch=seed > 0", "mismatch=False", tmp_path)
        ring = _planted_copy("ring", "mismatch=seed > 0", "mismatch=False", tmp_path)
    monkeypatch.setattr(pulse, "BUILD", tmp_path)
    monkeypatch.setattr(ring, "BUILD", tmp_path)
    decks = _capture_decks(monkeypatch)
    for s in (1, 2):
        pulse.pulse_job((167, "tt", 27, "t", s, dict(tstep="5p")))
    for s in (1, 2):
        ring.ring_job((167, "tt", 27, "t", dict(seed=s)))
    d = [_draws(x) for x in decks]
    assert [x["seed"] for x in d] == [1, 2, 1, 2]
    assert all(x["mismatch"] for x in d) is (not planted)


@pytest.mark.parametrize("planted", [False, True])
def test_stage_decks_draw_the_kits_mismatch_with_their_own_seed(planted, monkeypatch, tmp_path):
    """The stage bench's Monte Carlo decks: the seed-0 nominal die without mismatch, each die with the mismatch
    sections (MOS, MIM and the resistor reference) and its own seed; the planted fault (mismatch=False) on a copy
    of galop/stage_bench.py is seen."""
    sb = _planted_copy("stage_bench", "mismatch=seed > 0", "mismatch=False", tmp_path) if planted else stage_bench
    monkeypatch.setattr(sb, "BUILD", tmp_path)
    decks = _capture_decks(monkeypatch)
    for s in (0, 1, 2):
        sb.chain_job(dict(code=242, corner="tt", temp=27, tag="t", seed=s, tstep="5p"))
    d = [_draws(x) for x in decks]
    assert [x["seed"] for x in d] == [None, 1, 2] and not d[0]["mismatch"]
    assert all(x["mismatch"] for x in d[1:]) is (not planted)
    assert all(bool(re.search(r"^\.lib cornerRES\.lib res_typ_mismatch$", x, re.M)) for x in decks[1:]) is (not planted)


@pytest.mark.parametrize("planted", [False, True])
def test_extracted_line_decks_draw_the_kits_mismatch_with_their_own_seed(planted, monkeypatch, tmp_path):
    """pex_line's pulse decks (make pex-short / pex-mc; the extracted netlist stubbed: only the deck is read):
    the nominal die without mismatch, each die with it and its own seed; the planted fault on a copy is seen."""
    px = _planted_copy("pex_line", "mismatch=seed > 0", "mismatch=False", tmp_path) if planted else pex_line
    monkeypatch.setattr(px, "BUILD", tmp_path)
    monkeypatch.setattr(px.pex, "extracted_line32", lambda force=False: "* extracted line (stub)\n")
    decks = _capture_decks(monkeypatch)
    for s in (0, 1, 2):
        px.pulse_job_ext((63, "tt", 27, "t", s, dict(tstep="5p")))
    d = [_draws(x) for x in decks]
    assert [x["seed"] for x in d] == [None, 1, 2] and not d[0]["mismatch"]
    assert all(x["mismatch"] for x in d[1:]) is (not planted)
