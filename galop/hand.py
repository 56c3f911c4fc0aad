"""Hand analysis of the GALOP tile, as code: each function is one equation or one budget.

`make hand` (python -m galop.hand) prints all eight items, writes build/hand/hand.json and regenerates
docs/hand_analysis.md. Item 3 and 4 run a quick ngspice sweep of the first-cut stage (a 12-stage ring of
the real delay cell with its bias DAC) over corners; GALOP_SHORT=1 runs the CI subset (tt/27: SWEEP_CI_CORNERS).
"""
import json
import math
import os
import re
import sys
import time

import numpy as np

from . import BUILD, ROOT, GalopError
from . import ngspice, pdk, sim
from .sizing import SIZES

CHANNELS_GHZ = (3.45, 4.05, 4.65)
BW_MHZ = 550.0
N_STAGES = 32
USABLE_EDGES = 30
ACCURACY_MHZ = 25.0
VDD = sim.VDD
FULL_CORNERS = [(c, t) for c in pdk.MOS_CORNERS for t in (0, 27, 85)]
SHORT_CORNERS = [("tt", 27), ("ss", 0), ("ff", 85)]
#: the corners of the CI sweep (`make hand-short`): tt/27 C only, the 60-minute CI budget (3 corners took 430
#: CPU-s of it); its job in CI is to show the committed full sweep (docs/hand_analysis.*) still describes the
#: design at a shared corner (tests/test_hand.py); the corner spread is the full sweep's (make hand)
SWEEP_CI_CORNERS = [("tt", 27)]


# ---------------------------------------------------------------- item 1
def stage_delay_ps(f_ghz: float) -> float:
    """td = 1/(2f): every stage edge is half an RF period once the two combiners are XORed."""
    return 1e3 / (2.0 * f_ghz)


def ring_freq_mhz(f_ghz: float) -> float:
    """Ring mode: 32 non-inverting stages closed with one inversion, period 64 td, so f_ring = f/32."""
    return f_ghz * 1e3 / N_STAGES


# ---------------------------------------------------------------- item 2
def sinc_10db_x() -> float:
    """x where |sin(pi x)/(pi x)| = 10^(-10/20): the -10 dB half-width of a rectangular-envelope pulse."""
    from scipy.optimize import brentq
    return brentq(lambda x: abs(np.sinc(x)) - 10 ** (-0.5), 0.3, 0.99)


def pulse_plan(f_ghz: float) -> dict:
    """Cycles N for a 550 MHz (-10 dB) pulse: BW = 2 x10 / Tp with Tp = N/f, so N = 2 x10 f / BW.
    Edges = 2N (one per half cycle) must fit in the 30 usable edges."""
    x10 = sinc_10db_x()
    n = max(1, round(2 * x10 * f_ghz * 1e3 / BW_MHZ))
    tp_ns = n / f_ghz
    return dict(cycles=n, edges=2 * n, pulse_ns=tp_ns, bw10_mhz=2 * x10 / tp_ns * 1e3,
                fits=2 * n <= USABLE_EDGES)


# ---------------------------------------------------------------- items 3, 4: the sweep
def sweep_jobs(corners, tag="hand"):
    """Per corner: both ends of every cap segment (codes 64c and 64c+63) and, in cap segment 1, the
    starve codes 64+{0,8,16,32,48,63} for the shape of f versus code (item 4)."""
    codes = sorted({64 * c for c in range(4)} | {64 * c + 63 for c in range(4)} | {64 + s for s in (8, 16, 32, 48)})
    return [(code, c, t, tag) for (c, t) in corners for code in codes]


def run_sweep(corners) -> list:
    t0 = time.time()
    res = ngspice.run_many(sim.stage_ring, sweep_jobs(corners), progress="stage sweep (corner x code)")
    print(f"  stage sweep: {len(res)} simulations in {time.time() - t0:.0f} s")
    return res


def td_table(res) -> dict:
    tab = {}
    for r in res:
        tab.setdefault((r["corner"], r["temp"]), {})[r["code"]] = r["td_ps"]
    return tab


def range_coverage(tab) -> list:
    """Required: 107.5 ps (4.65 GHz) and 144.9 ps (3.45 GHz) reachable at every corner, i.e.
    fastest code (starve 63, cap 0) <= 107.5 ps and slowest (starve 0, cap 3) >= 144.9 ps."""
    lo, hi = stage_delay_ps(max(CHANNELS_GHZ)), stage_delay_ps(min(CHANNELS_GHZ))
    out = []
    for (c, t), d in sorted(tab.items()):
        fast, slow = d[63], d[192]
        segs = [(d[64 * k + 63], d[64 * k]) for k in range(4)]
        # a gap between segments k and k+1 (next segment's fastest slower than this one's slowest) matters only
        # where it falls inside the required range [lo, hi]
        gaps = [segs[k + 1][0] > segs[k][1] and segs[k][1] < hi and segs[k + 1][0] > lo for k in range(3)]
        out.append(dict(corner=c, temp=t, td_fast_ps=fast, td_slow_ps=slow, margin_fast_pct=100 * (lo - fast) / lo,
                        margin_slow_pct=100 * (slow - hi) / hi, segments=segs, gap=any(gaps),
                        covers=fast <= lo and slow >= hi and not any(gaps)))
    return out


def code_steps(tab) -> list:
    """Item 4. In a cap segment f = 1/(2 td) rises with the DAC current I_b + code*I_u, compressed at
    high code by the inverter's own delay. The local step is df/dcode from the simulated shape
    (cap segment 1, codes 64+{0..63}), applied to each channel as the same relative step (the segment shape is assumed
    alike at every channel; the line bench measures the real step at the calibrated code)."""
    out = []
    for (c, t), d in sorted(tab.items()):
        s = np.array([0, 8, 16, 32, 48, 63])
        f = np.array([1e3 / (2 * d[64 + k]) for k in s])  # GHz
        slope = np.diff(f) / np.diff(s) * 1e3               # MHz per code, piecewise
        rel = (np.diff(f) / np.diff(s)) / f[:-1]             # relative step per code
        worst_rel = float(rel.max())
        out.append(dict(corner=c, temp=t, slope_mhz=[float(x) for x in slope], worst_rel_pct=100 * worst_rel,
                        step_mhz={str(ch): 1e3 * ch * worst_rel for ch in CHANNELS_GHZ}))
    return out


def bits_needed(tab) -> dict:
    """How many bits a uniform code would need: the span of f over corners that must be covered,
    divided by a 2*25 MHz step (so the nearest code is within +/-25 MHz)."""
    # span the code must cover at the fastest corner down to the slowest
    f_need_hi = max(CHANNELS_GHZ)
    f_need_lo = min(CHANNELS_GHZ)
    sp = [d[63] / d[192] for d in tab.values()]   # td ratio each corner's full range spans
    corner_spread = max(d[64] for d in tab.values()) / min(d[64] for d in tab.values())
    # the code must reach f_hi at the slowest corner and f_lo at the fastest: span in tt-equivalent f
    span_ghz = f_need_hi * math.sqrt(corner_spread) - f_need_lo / math.sqrt(corner_spread)
    n_codes = span_ghz * 1e3 / (2 * ACCURACY_MHZ)
    return dict(corner_spread=corner_spread, span_ghz=span_ghz, codes=n_codes, bits=math.log2(n_codes),
                seven_bits_ok=n_codes <= 128, range_ratio=[1 / x for x in sp])


# ---------------------------------------------------------------- item 5
def mismatch_params(path=None) -> dict:
    """Read the kit's lv MOS mismatch parameters from sg13g2_moslv_mismatch.lib (never retyped)."""
    path = path or (pdk.pdk_root() / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib")
    txt = open(path).read()
    out = {}
    for dev in ("nmos", "pmos"):
        for k in ("delvto", "factuo", "dw", "dl"):
            m = re.search(rf"sg13g2_lv_{dev}_{k}_mm\s*=\s*([-+0-9.eE]+)", txt)
            if not m:
                raise GalopError(f"{path}: parameter sg13g2_lv_{dev}_{k}_mm not found; check the kit version")
            out[f"{dev}_{k}"] = float(m.group(1))
    return out


def sigma_current_pct(mm, dev, w_um, l_um, vov):
    """Per-device relative current sigma in saturation, the kit's model: delvto sigma = A/sqrt(W L),
    factuo sigma = B/sqrt(W L), plus dW/W and dL/L; gm/I = 2/Vov (square law; an upper bound)."""
    area = w_um * l_um
    svt = mm[f"{dev}_delvto"] / math.sqrt(area)
    sb = mm[f"{dev}_factuo"] / math.sqrt(area)
    sw = mm[f"{dev}_dw"] * 1e6 / w_um
    sl = mm[f"{dev}_dl"] * 1e6 / l_um
    return 100 * math.sqrt((2 * svt / vov) ** 2 + sb ** 2 + sw ** 2 + sl ** 2)


def mismatch_budget(mm, vov_n=0.2, vov_p=0.3, inv_share=0.6, p=None) -> dict:
    """sigma(td)/td of one stage. A stage is two starved inverters: inverter A's falling output (its
    footer and NMOS) and inverter B's rising output (its header and PMOS), each about td/2, so their
    relative sigmas add in quadrature and halve. Within an inverter the starve current sets (1-inv_share)
    of the delay and the inverter's own drive the rest (inv_share: the sweep shows the first cut mostly
    inverter-limited, code 63 only ~10 % faster than code 0). The DAC and vbn/vbp are shared by all
    stages: their mismatch moves every stage alike (calibrated out). The mask NAND adds its threshold
    mismatch over the edge's slew; that term is measured by Monte Carlo, not budgeted here. p: the sizes
    (default the line's SIZES; galop.mc_dies passes the issue-14 stage's PD_SIZES)."""
    p = p or SIZES
    s_n = sigma_current_pct(mm, "nmos", p["wsn"], p["ls"], vov_n)
    s_p = sigma_current_pct(mm, "pmos", p["wsp"], p["ls"], vov_p)
    s_in = sigma_current_pct(mm, "nmos", p["wn"], p["l"], 0.5)
    s_ip = sigma_current_pct(mm, "pmos", p["wp"], p["l"], 0.5)
    s_c = 100 * 0.01 / math.sqrt(p["cw"] * p["cl"])  # cap_carea_mm: 1 %/sqrt(area um^2) (capacitors_mod_mismatch.lib)
    starve = math.hypot(s_n, s_p) / 2
    inv = math.hypot(s_in, s_ip) / 2
    total = math.sqrt(((1 - inv_share) * starve) ** 2 + (inv_share * inv) ** 2 + (s_c / 2) ** 2)
    return dict(sigma_starve_n_pct=s_n, sigma_starve_p_pct=s_p, sigma_inv_n_pct=s_in, sigma_inv_p_pct=s_ip,
                sigma_cap_pct=s_c, sigma_td_pct=total)


def bridge_sigma(k: int, n: int = N_STAGES) -> float:
    """Edge k error relative to k*td_avg when calibration fixes the total of n stage delays: the partial
    sum S_k minus k/n of the total is a Brownian bridge, var = sigma^2 k (n-k)/n (not sigma^2 k)."""
    return math.sqrt(k * (n - k) / n)


# ---------------------------------------------------------------- item 7
def driver_plan(step_db=2.0, vpp_min=0.3, r_load=50.0, r_on_um_n=1.1e3, r_on_um_p=2.6e3, stack=2) -> dict:
    """Final stage as a resistive divider into 50 ohm: Vpp = VDD * R_L / (R_L + R_on). Vpp >= 0.3 V
    needs R_on <= R_L (VDD/Vpp - 1). The stacked (standby) device doubles R_on per leg, so widths are
    doubled. R_on*W of ~1.1 kohm.um (n) and 2.6 kohm.um (p) at 1.2 V are first-cut estimates to be checked
    by the driver bench. 3b linear-in-dB gain: setting s has amplitude A7 * 10^(-(7-s) step/20); with
    G = 1/R_on of the on legs, A = G R_L/(1 + G R_L), so G_s = a/(1-a)/R_L with a = A_s/VDD."""
    target_vpp = 0.45   # design margin over 0.3 V for corners, pad loss and the DC-block divider
    r_on_max = r_load * (VDD / target_vpp - 1)
    wn = stack * r_on_um_n / r_on_max
    wp = stack * r_on_um_p / r_on_max
    a7 = target_vpp / VDD
    g = []
    for s in range(8):
        a = a7 * 10 ** (-(7 - s) * step_db / 20)
        g.append(a / (1 - a) / r_load)
    legs = [g[0]] + [g[s] - g[s - 1] for s in range(1, 8)]
    return dict(step_db=step_db, r_on_max_ohm=r_on_max, wn_um=wn, wp_um=wp, vpp_max=target_vpp,
                vpp_min_setting=VDD * a7 * 10 ** (-7 * step_db / 20),
                leg_weights=[x / legs[0] for x in legs], g_total_ms=[1e3 * x for x in g])


# ---------------------------------------------------------------- item 8
def energy_budget(bias_ua_avg, prf_mhz=10.0, cg_ff_per_um=1.0) -> dict:
    """Dynamic energy C V^2 per node that rises and falls once per pulse, plus the bias DAC's static
    current over one PRF period. Gate capacitance ~1 fF per um of width at L=0.13 um (estimate)."""
    p = SIZES
    c_node = cg_ff_per_um * (p["wn"] + p["wp"] + p["wnm"] + p["wpm"]) \
        + 1.6 * p["cw"] * p["cl"] * 1.5 + 0.5 * (p["wn"] + p["wp"])  # gates + mean cap bank + drains, fF
    e_line = 33 * 2 * c_node * 1e-15 * VDD ** 2 * 1e12   # two nodes per stage, each charged once a pulse
    e_comb = 30 * 8e-15 * VDD ** 2 * 1e12 + 2 * 20 * 15e-15 * VDD ** 2 * 1e12
    e_drv = 2 * 13 * 60e-15 * VDD ** 2 * 1e12  # tapered chain ~ 3x last-stage gate cap, toggles 2N times
    e_bias = bias_ua_avg * 1e-6 * VDD / (prf_mhz * 1e6) * 1e12
    return dict(c_node_ff=c_node, line_pj=e_line, combiners_pj=e_comb, driver_pj=e_drv, bias_pj=e_bias,
                total_pj=e_line + e_comb + e_drv + e_bias, prf_mhz=prf_mhz)


def area_budget() -> dict:
    """First-cut pre-layout area guess (written before any block was drawn): line 33 stages x ~14x12 um, bias,
    combiners and XOR, driver, digital (~800 cells of ~12 um^2 at 70 % utilisation), and routing overhead 1.5x.
    It is NOT a prediction of the tile_area row: the laid-out blocks are several times larger (docs/tile_budget.md,
    "Area", figures checked against the GDS this build draws by galop.docs_check). Kept as the record of the plan."""
    a = dict(line=33 * 14 * 12, bias=30 * 25, combiners=2 * 40 * 30, driver=60 * 40, digital=800 * 12 / 0.7)
    tot = sum(a.values()) * 1.5
    return dict(parts_um2=a, total_mm2=tot * 1e-6)


# ---------------------------------------------------------------- report
def analyse(short: bool) -> dict:
    corners = SWEEP_CI_CORNERS if short else FULL_CORNERS
    print(f"hand analysis ({'short: ' + ', '.join(f'{c}/{t}C' for c, t in corners) if short else 'full: 15 corners'})")
    res = run_sweep(corners)
    tab = td_table(res)
    bias = ngspice.run_many(sim.bias_dc, [(0, "tt", 27, 1, "hand"), (63, "tt", 27, 1, "hand"),
                                          (0, "tt", 27, 0, "hand")])
    mm = mismatch_params()
    mb = mismatch_budget(mm)
    fixed = {f"{c}/{t}": d[96] if 96 in d else d[64 + 32] for (c, t), d in tab.items()}
    return dict(
        short=short,
        item1=[dict(f_ghz=f, td_ps=stage_delay_ps(f), f_ring_mhz=ring_freq_mhz(f), ring_period_ns=64 * stage_delay_ps(f) / 1e3)
               for f in CHANNELS_GHZ],
        item2=[dict(f_ghz=f, **pulse_plan(f)) for f in CHANNELS_GHZ],
        item3=dict(td_required_ps=[stage_delay_ps(max(CHANNELS_GHZ)), stage_delay_ps(min(CHANNELS_GHZ))],
                   coverage=range_coverage(tab), fixed_code_96_ps=fixed,
                   fixed_code_spread=max(fixed.values()) / min(fixed.values())),
        item4=dict(steps=code_steps(tab), bits=bits_needed(tab)),
        item5=dict(params=mm, budget=mb, edge30_bridge_factor=bridge_sigma(30),
                   edge30_sigma_td_at_limit=0.02 * bridge_sigma(30)),
        item6=dict(offset="one stage = td = T_RF/2 exactly by construction",
                   sigma_shift_pct=mb["sigma_td_pct"], budget_pct=10.0,
                   sigmas_in_budget=10.0 / mb["sigma_td_pct"]),
        item7=driver_plan(),
        item8=dict(bias_ua=[b["idd_ua"] for b in bias], energy=energy_budget((bias[0]["idd_ua"] + bias[1]["idd_ua"]) / 2),
                   standby_bias_ua=bias[2]["idd_ua"], area=area_budget()),
        td_table={f"{c}/{t}": {str(k): v for k, v in sorted(d.items())} for (c, t), d in sorted(tab.items())},
    )


def to_markdown(h: dict) -> str:
    L = ["# GALOP hand analysis", "",
         "Generated by `make hand` (`python -m galop.hand`); the numbers come from the equations in",
         "`galop/hand.py` and, for items 3-5, from the ngspice sweep of the first-cut stage and the kit's",
         "mismatch file. " + ("This copy is the CI short form (tt/27 C)." if h["short"] else
                             "This copy is the full form (5 corners x 0/27/85 C)."), ""]
    L += ["## 1. Stage delay and ring frequency", "", "| channel GHz | td ps | f_ring MHz | ring period ns |", "|---|---|---|---|"]
    L += [f"| {r['f_ghz']} | {r['td_ps']:.1f} | {r['f_ring_mhz']:.2f} | {r['ring_period_ns']:.3f} |" for r in h["item1"]]
    L += ["", "td = 1/(2f); the ring (32 non-inverting stages closed with one inversion) has a period of 64 td, "
          "so f_ring = f/32.", ""]
    L += ["## 2. Edges per channel for a 550 MHz pulse", "", "| channel GHz | cycles | edges | pulse ns | -10 dB BW MHz | fits 30 |", "|---|---|---|---|---|---|"]
    L += [f"| {r['f_ghz']} | {r['cycles']} | {r['edges']} | {r['pulse_ns']:.2f} | {r['bw10_mhz']:.0f} | {r['fits']} |" for r in h["item2"]]
    L += ["", "Rectangular envelope: -10 dB bandwidth = 2 x10 / Tp with |sinc(x10)| = -10 dB "
          f"(x10 = {sinc_10db_x():.3f}); cycles rounded to whole RF cycles.", ""]
    i3 = h["item3"]
    L += ["## 3. Tuning range over corners", "",
          f"Required at every corner: td from {i3['td_required_ps'][0]:.1f} ps (4.65 GHz) to {i3['td_required_ps'][1]:.1f} ps (3.45 GHz).",
          "", "| corner | fastest td ps (code 63) | margin % | slowest td ps (code 192) | margin % | segments overlap | covers |", "|---|---|---|---|---|---|---|"]
    L += [f"| {r['corner']}/{r['temp']}C | {r['td_fast_ps']:.1f} | {r['margin_fast_pct']:.1f} | {r['td_slow_ps']:.1f} | "
          f"{r['margin_slow_pct']:.1f} | {not r['gap']} | {r['covers']} |" for r in i3["coverage"]]
    bad = [f"{r['corner']}/{r['temp']}C" for r in i3["coverage"] if not r["covers"]]
    verdict = ("The fastest and slowest codes bracket both channel extremes, with overlapping segments, at "
               "every simulated corner." if not bad else
               "FINDING: this sizing does NOT cover the required range without a gap at " + ", ".join(bad) +
               " on this 12-stage ring (10 ps step, one extra inverter in the loop: its td runs a few % "
               "above the line's). The line's own ring (galop/line_bench.py, 5 ps step) is the judge: its "
               "channel_centre row says whether the SAR reaches each channel (no spec row moves).")
    L += ["", f"At a fixed code (96) the stage delay spans {i3['fixed_code_spread']:.2f}x over the simulated corners.",
          "A fixed analog starve bias spanned about 4x here (flow notes): its current sits near threshold. This design",
          "makes the starve current with a 6b DAC of PMOS legs whose gates are at the rails (strong inversion, the",
          "spread of ordinary logic), mirrored into one footer and one header per inverter; the 2b MIM bank gives",
          "four segments meant to overlap. " + verdict, "",
          "Why not the paper's topology as drawn: code-gated legs inside each stage put code-dependent gate",
          "capacitance on the virtual rails (ring laps see a stiff rail, a pulse a rail at rest), and a",
          "pseudo-differential pair with a weak starved keeper drifted apart under mismatch (4-8 % sigma);",
          "the stage is two starved inverters in series.", ""]
    i4 = h["item4"]
    L += ["## 4. Code step and resolution", "", "| corner | worst relative step % | step at 3.45 / 4.05 / 4.65 GHz, MHz |", "|---|---|---|"]
    L += [f"| {r['corner']}/{r['temp']}C | {r['worst_rel_pct']:.2f} | " + " / ".join(f"{v:.0f}" for v in r["step_mhz"].values()) + " |" for r in i4["steps"]]
    b = i4["bits"]
    L += ["", f"Corner spread of td at one code: {b['corner_spread']:.2f}x. The span a uniform code must cover is "
          f"{b['span_ghz']:.2f} GHz, i.e. {b['codes']:.0f} codes of 50 MHz, {b['bits']:.2f} bits: 7 bits "
          f"{'suffice' if b['seven_bits_ok'] else 'do NOT suffice'} for a uniform code. The real code is not uniform "
          "(step largest at starve code 0 of a segment), so 8 bits with overlapping cap segments are used and the "
          "step at the calibrated code is a spec row (freq_step), measured on the line.", ""]
    i5 = h["item5"]
    mb = i5["budget"]
    L += ["## 5. Mismatch budget (Pelgrom, kit parameters)", "",
          "Read from `sg13g2_moslv_mismatch.lib`: " + ", ".join(f"{k}={v:g}" for k, v in i5["params"].items()), "",
          f"Per-stage current sigma: starve N {mb['sigma_starve_n_pct']:.2f} %, starve P {mb['sigma_starve_p_pct']:.2f} %, "
          f"inverter N {mb['sigma_inv_n_pct']:.2f} %, inverter P {mb['sigma_inv_p_pct']:.2f} %, MIM {mb['sigma_cap_pct']:.2f} %.",
          f"Estimated sigma(td)/td = {mb['sigma_td_pct']:.2f} % (limit 2 %).", "",
          f"Edge 30: calibration fixes the ring total, so the error of edge k against k*td_avg is a bridge, "
          f"sigma_k = sigma_td sqrt(k(32-k)/32) = {i5['edge30_bridge_factor']:.2f} sigma_td at k=30; even at the 2 % limit "
          f"this is {i5['edge30_sigma_td_at_limit']:.3f} td against 0.25 td. The systematic part (the ring includes the "
          "input mux, stage 0 and 31 see other loads) is measured on the line, not budgeted here.", ""]
    i6 = h["item6"]
    L += ["## 6. DB-BPSK", "", "R1 is R0 offset by one stage, so the pulse moves by one td = T_RF/2 exactly when td is "
          f"calibrated. Error: the delay of the one extra stage against the mean, sigma {i6['sigma_shift_pct']:.2f} % of "
          f"T_RF/2, i.e. the +/-10 % budget is {i6['sigmas_in_budget']:.1f} sigma.", ""]
    d = h["item7"]
    L += ["## 7. Output driver", "",
          f"R_on of the final stage <= {d['r_on_max_ohm']:.0f} ohm for {d['vpp_max']:.2f} Vpp (0.3 V limit plus margin) into 50 ohm; "
          f"with the stacked standby device: NMOS {d['wn_um']:.0f} um, PMOS {d['wp_um']:.0f} um total width (first cut).",
          f"3b gain, {d['step_db']:.0f} dB steps (14 dB range, {d['vpp_min_setting'] * 1e3:.0f} mVpp at the lowest setting): "
          "leg conductances relative to the first leg " + ", ".join(f"{w:.2f}" for w in d["leg_weights"]) +
          " (the 3b code is decoded to seven thermometer legs so each step adds one leg).", ""]
    e = h["item8"]["energy"]
    a = h["item8"]["area"]
    L += ["## 8. Energy, leakage and area", "",
          f"Line node ~{e['c_node_ff']:.0f} fF: line {e['line_pj']:.1f} pJ, combiners+XOR {e['combiners_pj']:.1f} pJ, "
          f"driver {e['driver_pj']:.1f} pJ, bias DAC (static {h['item8']['bias_ua'][0]:.0f}-{h['item8']['bias_ua'][1]:.0f} uA "
          f"at {e['prf_mhz']:.0f} MHz PRF) {e['bias_pj']:.1f} pJ: total {e['total_pj']:.1f} pJ per pulse (limit 40).",
          f"Standby: the bias DAC draws {h['item8']['standby_bias_ua'] * 1e3:.1f} nA with en=0; the rest is leakage of "
          "the line, driver (stacked devices) and digital, summed from their benches.",
          f"Area: first-cut pre-layout guess {a['total_mm2']:.3f} mm2 (" + ", ".join(f"{k} {v:.0f}" for k, v in a["parts_um2"].items())
          + " um2, times 1.5 for routing). This is NOT a prediction of the tile_area row (0.25 mm2): it was written "
          "before any block was drawn, and the laid-out blocks alone are several times larger. Their bounding boxes, "
          "measured on the GDS this build draws, are in docs/tile_budget.md (\"Area\", checked by "
          "`python -m galop.docs_check`); the tile_area row waits for the tile layout (spec/unmet.csv).", ""]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    if argv and "--render" in argv:
        # text-only change of to_markdown: re-render the committed doc from the committed full sweep (no simulation)
        src = ROOT / "docs" / "hand_analysis.json"
        try:
            h = json.loads(src.read_text())
        except (OSError, json.JSONDecodeError) as e:
            print(f"error: {src}: cannot read ({e}); run `make hand` to remake it", file=sys.stderr)
            return 2
        if h.get("short"):
            print(f"error: {src}: holds a short sweep; run `make hand` (the full form) to remake it", file=sys.stderr)
            return 2
        (ROOT / "docs" / "hand_analysis.md").write_text(to_markdown(h))
        print(f"hand: docs/hand_analysis.md re-rendered from {src.name}")
        return 0
    short = os.environ.get("GALOP_SHORT") == "1" or (argv and "--short" in argv)
    try:
        h = analyse(bool(short))
    except GalopError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    out = BUILD / "hand"
    out.mkdir(parents=True, exist_ok=True)
    (out / "hand.json").write_text(json.dumps(h, indent=1, default=float))
    md = to_markdown(h)
    (out / "hand_analysis.md").write_text(md)
    if not short:
        (ROOT / "docs" / "hand_analysis.md").write_text(md)
        (ROOT / "docs" / "hand_analysis.json").write_text(json.dumps(h, indent=1, default=float))
    print(md)
    bad = [r for r in h["item3"]["coverage"] if not r["covers"]]
    from . import records, unmet
    name = "hand:coverage_" + ("short" if short else "full")
    records.check(name, not bad, measured=len(bad),
                  note="12-stage ring of the real stage covers both channel extremes without a segment gap at "
                       + ("every swept corner" if not bad else "all but " + ", ".join(f"{r['corner']}/{r['temp']}C" for r in bad)))
    if bad:
        # The hand analysis reports; the sign-off row channel_centre (line bench) is the gate.
        print("WARNING: the first-cut stage does not cover both channel extremes at " +
              ", ".join(f"{r['corner']}/{r['temp']}C" for r in bad) + " (see item 3)", file=sys.stderr)
        return unmet.gate([name], who="hand")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
