"""A sign that the Monte Carlo dies actually differ (issue 23), for every Monte Carlo the benches run.

A Monte Carlo whose dies carry no mismatch (the kit's `_mismatch` library sections not loaded, the seed lines
missing, every die the same draw) measures the nominal die's systematic spread: the line's CI form then printed
edge_mismatch 0.078 % and edge30 0.0035 td, both "passing". This module holds each Monte Carlo against the
physics it is meant to sample: the hand analysis's Pelgrom estimate of the stage-delay sigma, computed from the
kit's mismatch parameters (galop.hand.mismatch_params reads sg13g2_moslv_mismatch.lib) and the circuit's sizes,
never from the measured figure.

The statistic. For a die with per-stage delays d_k (k = 1..n) and the nominal die of the SAME deck at the SAME
code and step with delays d0_k, each in units of its own mean (the die-common part, e.g. the shared bias DAC,
is taken out: edge_mismatch is judged the same way):
    x_k = d_k / mean(d) - d0_k / mean(d0),            RMS = sqrt(sum x_k^2 / n)
and for two dies i, j the same with d0 -> d_j, divided by sqrt(2) (both carry mismatch). If each stage's delay
carries an independent relative error of sigma, n * RMS^2 / sigma^2 is chi-square with nu = n - 1 degrees of
freedom (one is spent on the mean), so
    P(RMS < f sigma) = P(chi2_nu < n f^2).
The floor: f sigma_P with sigma_P the Pelgrom estimate and f = sqrt(chi2_nu^-1(ALPHA) / n), i.e. the RMS a die
WITH the estimated mismatch falls below only with probability ALPHA = 1e-4 (per comparison). Values (pytest
tests/test_mc_dies.py checks them):
  line, 29 stage delays (edges 1..30), nu 28:          f = 0.532, floor 0.471 % of sigma_P 0.886 %
  issue-14 stage chain, 8 window-edge spacings, nu 7:   f = 0.194, floor 0.214 % of sigma_P 1.106 %
The measured sigmas are about twice the estimates (line 1.9 %, stage 2.8-3.2 %), so the real chance of a false
fail is far smaller still (line: P(chi2_28 < 29 (0.471/1.9)^2 = 1.8) = 1e-12). A die without mismatch gives RMS 0
(the same deck without its mismatch draws is the nominal die, to the last digit: tests/cases/mc_dies_*.json).
A ring (the line's Monte Carlo dies are calibrated by their own rings) gives one number per die, its period:
x = T_die / T_nominal - 1 with n = 1, nu = 1 (no mean taken out); its sigma_P is the stage estimate over the 64
stage traversals of one period (32 stages, both edges): sigma_P / 8, only the stages' LOCAL mismatch (the shared
bias DAC's, which moves every stage alike and is what the rings measured: -1.7 .. +2.5 %, adds to it), and the
floor f = sqrt(chi2_1^-1(1e-4)) = 1.25e-4 of it: a ring that is the nominal ring to 1e-7 has no mismatch.
Comparisons: every die against the nominal die (where the deck's nominal run exists: the line's seed-0 run at
the Monte Carlo step, the extracted line's seed-0 run, the stage bench's seed-0 run at the Monte Carlo code) and
every pair of dies (a seed that does not reach the deck makes all dies one draw). The sign PASSES when the
smallest RMS over all comparisons reaches the floor; a failed sign is a failing check record `mc_dies:<mc>`
owned by scope items of its own (spec/scope.csv: mc_dies_line32_ci, mc_dies_pd_stage_ci,
mc_dies_line32_extracted_ci), which spec/unmet.csv does not hold, so the bench exits 1 and CI fails.
"""
import itertools
import math

import numpy as np

from . import records

ALPHA = 1e-4
RING_TRAVERSALS = 64       # one ring period: 32 stages, each crossed by a rising and a falling edge


def pelgrom_sigma_pct(circuit: str) -> float:
    """The hand analysis's Pelgrom estimate of one stage's delay sigma, in % (galop.hand.mismatch_budget with the
    kit's mismatch parameters): 'line' the line's two-inverter stage (docs/hand_analysis.md item 5, 0.89 %),
    'pd_stage' the issue-14 stage (the same budget on galop.sizing.PD_SIZES: its op rise through MPB and its on
    fall through MNA share the starved rails and the keeper, i.e. the two halves of the budget)."""
    from . import hand
    from .sizing import PD_SIZES, SIZES
    p = {"line": SIZES, "pd_stage": PD_SIZES}.get(circuit)
    if p is None:
        raise ValueError(f"pelgrom_sigma_pct: unknown circuit '{circuit}'; use line or pd_stage")
    return hand.mismatch_budget(hand.mismatch_params(), p=p)["sigma_td_pct"]


def floor_fraction(n: int, normalized: bool = True, alpha: float = ALPHA) -> float:
    """f with P(RMS < f sigma) = alpha for n values (n - 1 degrees of freedom when each is in units of its mean)."""
    from scipy.stats import chi2
    nu = n - 1 if normalized else n
    if nu < 1:
        raise ValueError(f"floor_fraction: {n} values leave no degree of freedom")
    return math.sqrt(chi2.ppf(alpha, nu) / n)


def false_fail_probability(n: int, fraction: float, sigma_ratio: float = 1.0, normalized: bool = True) -> float:
    """P(RMS < fraction sigma_P) for a die whose true sigma is sigma_ratio x sigma_P."""
    from scipy.stats import chi2
    nu = n - 1 if normalized else n
    return float(chi2.cdf(n * (fraction / sigma_ratio) ** 2, nu))


def _rel(d, normalized):
    d = np.asarray(d, dtype=float)
    if not np.all(np.isfinite(d)) or not d.size:
        raise ValueError("mc_dies: a die's delays are empty or not finite")
    return d / d.mean() if normalized else d


def comparisons(dies: dict, nominal=None, normalized: bool = True) -> list:
    """[(label, RMS in %)]: every die against the nominal die (if given) and every pair of dies (/sqrt 2).
    dies: {seed: per-stage delays}; normalized False: one value per die (a ring period), x = d / d0 - 1."""
    out = []
    if nominal is not None:
        n0 = _rel(nominal, normalized)
        for s, d in dies.items():
            x = _rel(d, normalized)
            if x.shape != n0.shape:
                raise ValueError(f"mc_dies: die {s} has {x.size} delays, the nominal die {n0.size}")
            diff = x - n0 if normalized else x / n0 - 1
            out.append((f"die {s} - nominal", 100 * float(np.sqrt(np.mean(diff ** 2)))))
    for (s1, d1), (s2, d2) in itertools.combinations(dies.items(), 2):
        a, b = _rel(d1, normalized), _rel(d2, normalized)
        diff = a - b if normalized else a / b - 1
        out.append((f"die {s1} - die {s2}", 100 * float(np.sqrt(np.mean(diff ** 2))) / math.sqrt(2)))
    return out


def sign(dies: dict, nominal, sigma_p_pct: float, normalized: bool = True, alpha: float = ALPHA) -> dict:
    """The sign for one Monte Carlo: passed, the smallest RMS and its comparison, the floor and how it is made."""
    dies = {s: d for s, d in dies.items()}
    cmp_ = comparisons(dies, nominal, normalized)
    n = len(np.atleast_1d(next(iter(dies.values())))) if dies else 0
    if not cmp_:
        return dict(passed=False, worst_pct=float("nan"), worst=f"nothing to compare ({len(dies)} die(s), "
                    f"{'a' if nominal is not None else 'no'} nominal die)", floor_pct=float("nan"),
                    sigma_p_pct=sigma_p_pct, fraction=float("nan"), n=n, dies=len(dies), comparisons=[])
    f = floor_fraction(n, normalized, alpha)
    worst = min(cmp_, key=lambda c: c[1])
    floor = f * sigma_p_pct
    return dict(passed=bool(worst[1] >= floor), worst_pct=worst[1], worst=worst[0], floor_pct=floor,
                sigma_p_pct=sigma_p_pct, fraction=f, n=n, dies=len(dies), comparisons=cmp_,
                median_pct=float(np.median([c[1] for c in cmp_])))


def describe(s: dict, what: str) -> str:
    if not s["comparisons"]:
        return f"{what}: NO SIGN ({s['worst']})"
    return (f"{what}: {s['dies']} dies x {s['n']} delays, smallest die difference {s['worst_pct']:.4g} % RMS "
            f"({s['worst']}; median {s['median_pct']:.3g} %) against the floor {s['floor_pct']:.3g} % = "
            f"{s['fraction']:.3g} x the Pelgrom sigma {s['sigma_p_pct']:.3g} % (P = {ALPHA:g} for a die with it) "
            f"-> {'the dies differ' if s['passed'] else 'NO MISMATCH SEEN: the dies are the nominal die or one draw'}")


def check(name: str, signs: list, rec_dir=None) -> bool:
    """Write the check record mc_dies:<name> from one or more signs [(what, sign)], print each, return passed."""
    ok = all(s["passed"] for _, s in signs)
    notes = [describe(s, what) for what, s in signs]
    for n in notes:
        print(f"  Monte Carlo sign {n}", flush=True)
    worst = min((s["worst_pct"] / s["floor_pct"] for _, s in signs if s["comparisons"]), default=float("nan"))
    records.check(f"mc_dies:{name}", ok, measured=None if math.isnan(worst) else round(worst, 6),
                  note="smallest die difference / floor (>= 1 passes); " + "; ".join(notes), rec_dir=rec_dir)
    return ok


def record_cases(part: str) -> list:
    """Copy this build's CI Monte Carlos (per-stage delays, ring periods, edge times) into
    tests/cases/mc_dies_{line_ci,stage_ci,pex_short}.json under `part` (with_mismatch / without_mismatch), the
    recorded inputs of tests/test_mc_dies.py. Reads build/line32/{pulse,sar}_line_ci.json (make sim-ci),
    build/stage/mc_ci_schematic_tt27.json (make stage-sim-short) and build/pex/short_mc.json (make pex-short)."""
    import json
    from . import BUILD, ROOT, GalopError, metrics

    def rd(p):
        if not p.is_file():
            raise GalopError(f"{p}: missing; run its CI bench first (make sim-ci, stage-sim-short, pex-short)")
        return json.loads(p.read_text())

    def put(name, data):
        f = ROOT / "tests" / "cases" / f"mc_dies_{name}.json"
        d = json.loads(f.read_text()) if f.is_file() else {}
        d[part] = data
        f.write_text(json.dumps(d, indent=1))
        return f

    cal = next(r for r in rd(BUILD / "line32" / "sar_line_ci.json")["cal"]
               if (r["corner"], r["temp"], r["channel_ghz"]) == ("tt", 27, 4.05))
    pulses = [p for p in rd(BUILD / "line32" / "pulse_line_ci.json") if p["code"] == cal["code"]
              and p["tstep"] == "5p" and "failed" not in p and (p["corner"], p["temp"]) == ("tt", 27)]
    nom = next(p for p in pulses if p["seed"] == 0)
    dies = [p for p in pulses if p["seed"] > 0]
    ps = lambda t: [round(1e12 * x, 6) for x in metrics.stage_delays(t)]     # noqa: E731
    out = [put("line_ci", dict(code=cal["code"], nominal=ps(nom["t"]), dies={str(p["seed"]): ps(p["t"]) for p in dies},
                               ring=dict(nominal=cal["td_ring_ps"], dies={str(p["seed"]): p["td_ring_die_ps"] for p in dies})))]
    st = rd(BUILD / "stage" / "mc_ci_schematic_tt27.json")
    dte = lambda te: [round(1e12 * x, 6) for x in np.diff(te)]                # noqa: E731
    out.append(put("stage_ci", dict(code=st["code"], nominal=dte(st["te"]["nominal"]),
                                    dies={s: dte(te) for s, te in st["te"]["dies"].items()},
                                    nominal_te=st["te"]["nominal"], dies_te=st["te"]["dies"])))
    px = rd(BUILD / "pex" / "short_mc.json")
    out.append(put("pex_short", dict(code=px["code"], nominal=ps(px["nominal"]["t"]),
                                     dies={str(r["seed"]): ps(r["t"]) for r in px["runs"]},
                                     nominal_t=px["nominal"]["t"], dies_t={str(r["seed"]): r["t"] for r in px["runs"]})))
    return out


if __name__ == "__main__":
    import sys
    if len(sys.argv) != 3 or sys.argv[1] != "--record-cases" or sys.argv[2] not in ("with_mismatch", "without_mismatch"):
        print("usage: python -m galop.mc_dies --record-cases with_mismatch|without_mismatch", file=sys.stderr)
        sys.exit(2)
    for f in record_cases(sys.argv[2]):
        print(f"wrote {f}")
