"""Full-form cross-checks (issue 15): the pairs of docs/verification.md too costly for CI (`make crosscheck-full`).

Same rule as galop/crosscheck.py (whose helpers this module reuses): a reported figure is measured a second,
independent way, here from the project's templates (cells/*) through galop.netlist / galop.pdk / galop.ngspice in
build/crosscheck/<form>_full/, and the two must agree within a tolerance that is small against a factor of 2, a
swapped edge or sense and the minimum taken for the maximum, and large against the two methods' measured
difference. Every pair is at tt/27 C. Check records crosscheck:<name> (spec/scope.csv row figure_crosschecks_full).

Pairs and their engineering intent:
- freq_step: the line bench reports the frequency step at each channel's calibrated code from the RING table
  (32 kappa f_ring at the code's starve neighbours; the row = the largest over channels). The ring is a proxy:
  what the chip transmits is the pulse. Here the line runs in pulse mode at the code and its neighbours (code +-1
  in the segment), f = 1/(2 td_pulse) each, and the step is taken the same way (galop.metrics.freq_step_mhz).
  Each channel's two steps and the row figures (max over channels) must agree to FSTEP_TOL of the ring step: a
  step of the wrong code (neighbour's neighbour: x2), the pulse td over every other edge (f/2: the step halves),
  the smallest channel's step for the largest, all fail.
- gain_steps: the driver bench reports each setting's transient max - min and the step error in 20 log10 of
  their ratios (worst over channels and steps against the planned 2 dB). Here the same deck (all 8 settings, the
  bench's 2 ps step) writes each setting's load wave, and the amplitude of its Fourier line at f_ch over the
  burst's whole steady periods (galop.crosscheck.fourier_lines) gives the steps instead. The harmonics' share
  moves with the setting, so the two step sets differ by a little (tt/27 C: the Fourier steps are 0.02-0.06 dB
  larger, growing with the setting); each step and the row figure must agree to GAIN_TOL_DB (a fifth of the
  0.5 dB row). A step in 10 log10 (the x2 of a ratio: 1 dB for 2) and settings taken in reverse (the sense: -2 dB)
  fail; the best channel's error for the worst fails when the channels differ by more than GAIN_TOL_DB (at
  tt/27 C they differ by 0.025 dB, below what the two methods resolve, and the row's verdict is the same).
- peak_output_extracted: the extracted driver (galop.driver_pex, Magic RC) reports Vpp at gain 7 as transient
  max - min. As galop.crosscheck's peak pair on the schematic, the same extracted deck is run at gain 7 only at
  a 1 ps step and its load wave rebuilt from its Fourier lines at k f_ch (k = 1..15); the rebuilt peak-to-peak
  must agree to PEAK_TOL, and the fundamental's bound |Vpp - 2|A1|| <= 2 sum_k>=2 |A_k| must hold.
- ring_frequency_extracted: on the extracted line, does the ring count with the target-count register's kappa
  (characterised on the schematic at tt/27 C) still predict the pulse? The extracted ring's 32 kappa f_ring
  against 1/(2 td_pulse) of the extracted line in pulse mode, both at the 4.65 GHz calibrated code. Tolerance
  RING_TOL (0.25 %, the schematic pair's): a miss means the register must be characterised on the extracted view.
- stage_range: the issue-14 stage's range ends (galop.stage_bench: td = mean spacing of op's rising crossings of
  a 16-stage chain driven by an ideal step, fastest code 63 and slowest code 192) against a RING of the same stage
  (cells/pd_stage/tb_ring.sp.j2: RING_N stages closed with one inversion, the crossed pair; td = period / (2 N)),
  which no ideal input edge shapes and which averages both edge directions, as the line's calibration ring does.
  Each end to STAGE_TOL: half a period (rise to fall) for the period, period / N, or the two ends swapped fail.

Not built here: figure_crosschecks_mc (a second Monte Carlo method for edge_mismatch, edge30_error and the stage's
window-edge sigma; docs/verification.md says why and what it needs).
"""
import math
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from . import BUILD, ROOT, GalopError
from . import metrics, netlist, ngspice, pdk
from . import crosscheck as cx
from .crosscheck import CORNER, PEAK_TOL, RING_TOL, compare, rel_tol
from .sim import VDD, bits

FSTEP_CH = (3.45, 4.05, 4.65)
FSTEP_TOL = 0.20            # of the ring step (measured ring-vs-pulse difference up to 10 % at 4.65 GHz)
GAIN_TOL_DB = 0.1           # dB, each step and the row figure (a fifth of the row; measured difference 0.06 dB)
STEP_DB = 2.0               # the driver's planned step (galop.driver_sizing.STEP_DB, checked at run time)
EXT_RING_CH = 4.65          # the extracted ring pair: the 4.65 GHz calibrated code (the fastest of the three)
STAGE_TOL = 0.02            # relative, each range end (rise vs fall 0.3 %, fast end 0.75 %: docs/verification.md)
RING_N = 16                 # stages in the stage's ring (the chain bench's length)
# the ring's period is read over periods RING_SKIP..RING_SKIP+RING_PERIODS of op8's rising crossings; an early
# window from RING_EARLY shows how far it had settled (tt/27 C code 192, 5 ps: 173.6 ps from rise 2, 175.0 from 6,
# 176.0 from 14: the slow end keeps lengthening; code 63: 64.00 from 2, 64.07 from 14)
RING_PROBE, RING_EARLY, RING_SKIP, RING_PERIODS = 8, 4, 14, 3
STAGE_ENDS = {"fast": 63, "slow": 192}     # galop.stage_bench: range ends (range_table's rr[63], rr[192])
PAIRS = ("freq_step", "gain_steps", "peak_output_extracted", "ring_frequency_extracted", "stage_range")

#: where each form's first figures come from (galop.crosscheck.FORMS for the line and driver, plus the
#: extracted driver's and the stage's bench outputs and the make targets that write them)
FORMS = {
    "ci": dict(cx.FORMS["ci"], driver_pex="short", driver_pex_target="driver-pex-short", stage_tag="ci",
               stage_tstep="5p", stage_target="stage-sim-short"),
    "full": dict(cx.FORMS["full"], driver_pex="full", driver_pex_target="driver-pex", stage_tag="full",
                 stage_tstep="2p", stage_target="stage-sim"),
}


# ------------------------------------------------------------------------------------------- comparisons
def steps_from(f_code_mhz: float, f_nb_mhz) -> float:
    """The row's step (galop.metrics.freq_step_mhz) from frequencies at the code and its neighbours."""
    return metrics.freq_step_mhz(f_code_mhz, f_nb_mhz)


def freq_step_pair(ring_steps: dict, pulse_steps: dict, ring_row: float = None, note="") -> dict:
    """ring_steps / pulse_steps: {channel: step MHz}; ring_row: the bench's row figure (default: the largest ring
    step, as galop.line_bench records it). Passes when every channel's two steps agree to FSTEP_TOL of the ring
    step and the bench's row figure agrees with the largest pulse step likewise; a channel missing on either side
    fails."""
    chans = sorted(set(ring_steps) | set(pulse_steps))
    per = {}
    ok = True
    for ch in chans:
        a, b = ring_steps.get(ch, math.nan), pulse_steps.get(ch, math.nan)
        r = compare(f"freq_step_{ch}", a, b, rel_tol(a, FSTEP_TOL), "MHz", "ring", "pulse")
        per[ch] = dict(ring=a, pulse=b, diff=r["diff"], ok=r["passed"])
        ok &= r["passed"]
    a = ring_row if ring_row is not None else (max(ring_steps.values()) if ring_steps else math.nan)
    b = max(pulse_steps.values()) if pulse_steps else math.nan
    r = compare("freq_step", a, b, rel_tol(a, FSTEP_TOL), "MHz",
                "largest ring-estimated step over channels (line bench)",
                "largest pulse-mode step over channels (simulated here)", note)
    r.update(per_channel=per, passed=bool(r["passed"] and ok))
    return r


def steps_db(amp) -> list:
    """20 log10 of each setting's amplitude over the one below (galop.driver_bench.steps_db, any amplitude)."""
    return [20 * math.log10(amp[g] / amp[g - 1]) if amp[g] > 0 and amp[g - 1] > 0 else -math.inf
            for g in range(1, len(amp))]


def step_error_db(steps, planned=STEP_DB) -> float:
    """The row's figure for one channel: worst |step - planned| (a non-monotonic step is >= planned away)."""
    return max(abs(s - planned) for s in steps)


def gain_pair(bench_steps: dict, fft_steps: dict, bench_row: float = None, note="") -> dict:
    """bench_steps / fft_steps: {channel: [7 steps in dB]}; bench_row: the bench's row figure (its summary's
    step_err_db; default: recomputed from bench_steps). Every step to GAIN_TOL_DB and the bench's row figure
    against the worst Fourier step error over channels and steps to GAIN_TOL_DB; a channel missing on either
    side fails."""
    chans = sorted(set(bench_steps) | set(fft_steps))
    ok, worst = True, 0.0
    for ch in chans:
        a, b = bench_steps.get(ch), fft_steps.get(ch)
        if not a or not b or len(a) != len(b):
            ok = False
            continue
        d = max(abs(x - y) if math.isfinite(x) and math.isfinite(y) else math.inf for x, y in zip(a, b))
        worst = max(worst, d)
        ok &= d <= GAIN_TOL_DB
    ra = bench_row if bench_row is not None else max((step_error_db(s) for s in bench_steps.values()),
                                                     default=math.nan)
    rb = max((step_error_db(s) for s in fft_steps.values()), default=math.nan)
    r = compare("gain_steps", ra, rb, GAIN_TOL_DB, "dB",
                "worst step error, transient max - min (driver bench)",
                "worst step error, Fourier line at f_ch of each setting (simulated here)", note)
    r.update(worst_step_diff_db=worst, passed=bool(r["passed"] and ok))
    return r


def ext_ring_pair(f_ring_mhz: float, kappa: float, td_pulse_ps: float, note="") -> dict:
    b = 1e6 / (2.0 * td_pulse_ps) if td_pulse_ps and td_pulse_ps > 0 else math.nan
    return compare("ring_frequency_extracted", cx.f_est_mhz(f_ring_mhz, kappa), b, rel_tol(b, RING_TOL), "MHz",
                   "32 kappa f_ring, extracted ring (kappa: the register)",
                   "1/(2 td_pulse), extracted line in pulse mode (simulated here)", note)


def ring_td_ps(t_a: float, t_b: float, periods: int, n: int) -> float:
    """Stage delay of a ring of n stages closed with one inversion: period / (2 n), the period from two like
    (rising) crossings `periods` periods apart."""
    return 1e12 * (t_b - t_a) / periods / (2 * n)


def stage_pair(chain_td: dict, ring_td: dict, note="") -> dict:
    """chain_td / ring_td: {'fast': ps, 'slow': ps}. Each end to STAGE_TOL of the ring's figure; the record's
    figure is the fast end (the bench's stage:range record's measured value)."""
    ends = {}
    ok = True
    for e in STAGE_ENDS:
        a, b = chain_td.get(e, math.nan), ring_td.get(e, math.nan)
        r = compare(f"stage_range_{e}", a, b, rel_tol(b, STAGE_TOL), "ps", "chain", "ring")
        ends[e] = dict(chain=a, ring=b, diff=r["diff"], tol=r["tol"], ok=r["passed"])
        ok &= r["passed"]
    f = ends["fast"]
    r = compare("stage_range", f["chain"], f["ring"], f["tol"], "ps",
                "fast-end td, chain mean op rise spacing (stage bench)",
                "period / (2 N) of a ring of the stage (simulated here)", note)
    r.update(ends=ends, passed=bool(r["passed"] and ok))
    return r


# ------------------------------------------------------------------------------------------- first figures
def driver_steps(form: str, run_missing=True) -> tuple:
    """{channel: bench steps (dB)} of the driver bench at tt/27 C (transient max - min of every setting) and its
    row figure (the summary's step_err_db, what galop.driver_bench records)."""
    f = FORMS[form]
    p = cx.need(BUILD / "driver" / f"gain_{f['driver_form']}.json", f["driver_target"], run_missing)
    d = cx._json(p)
    out = {}
    for r in d.get("rows", []):
        if (r.get("corner"), r.get("temp")) == CORNER:
            out[float(r["f_ghz"])] = steps_db(r["vpp_mv"])
    row = next((s["step_err_db"] for s in d.get("summary", []) if (s.get("corner"), s.get("temp")) == CORNER), None)
    if not out or row is None:
        raise GalopError(f"{p}: no {CORNER[0]}/{CORNER[1]}C rows or summary; rerun `make {f['driver_target']}`")
    return out, float(row), cx._src(p)


def driver_pex_first(form: str, ch: float, run_missing=True) -> tuple:
    """The extracted driver bench's Vpp at gain 7 (tt/27 C, channel) and the extracted netlist it ran."""
    f = FORMS[form]
    p = cx.need(BUILD / "driver_pex" / f"result_{f['driver_pex']}.json", f["driver_pex_target"], run_missing)
    d = cx._json(p)
    r = next((x for x in d.get("rows", []) if x.get("kind") == "ext" and (x.get("corner"), x.get("temp"))
              == CORNER and float(x.get("f_ghz", 0)) == ch), None)
    if r is None:
        raise GalopError(f"{p}: no extracted {CORNER[0]}/{CORNER[1]}C {ch} GHz row; rerun `make {f['driver_pex_target']}`")
    net = BUILD / "driver_pex" / d["meta"]["key"] / "galop_driver_pex.spice"
    if not net.is_file():
        raise GalopError(f"{net}: the extracted driver netlist of {p.name} is gone; rerun `make {f['driver_pex_target']}`")
    return float(r["vpp_mv"][7]), net, cx._src(p)


def stage_chain_ends(form: str, run_missing=True) -> tuple:
    """The stage bench's td (op rise spacing) at the range ends, schematic, tt/27 C."""
    f = FORMS[form]
    p = cx.need(BUILD / "stage" / f"range_{f['stage_tag']}_schematic.json", f["stage_target"], run_missing)
    rr = {r["code"]: r for r in cx._json(p) if (r.get("corner"), r.get("temp")) == CORNER}
    miss = [c for c in STAGE_ENDS.values() if c not in rr]
    if miss:
        raise GalopError(f"{p}: no {CORNER[0]}/{CORNER[1]}C run at code(s) {miss}; rerun `make {f['stage_target']}`")
    return {e: rr[c]["td_rise_ps"] for e, c in STAGE_ENDS.items()}, \
        {e: rr[c]["td_fall_ps"] for e, c in STAGE_ENDS.items()}, cx._src(p)


# ------------------------------------------------------------------------------------------- simulations
def all_gain_waves(txt: str, where: str) -> str:
    """The rendered gain deck (8 settings, one `print vpp_g e_pj_g` each) with every setting's load wave written
    (wrdata wave_g<g>.txt) after its measurements."""
    out, n = [], 0
    for line in txt.splitlines():
        out.append(line)
        m = re.match(r"\s*print vpp_(\d) e_pj_\1\s*$", line)
        if m:
            out.append(f"wrdata wave_g{m.group(1)}.txt v(load) v(in)")
            n += 1
    if n != 8:
        raise GalopError(f"{where}: expected 8 'print vpp_<g> e_pj_<g>' lines (one per gain setting), found {n}; "
                         "update galop/crosscheck_full.py to the template")
    return "\n".join(out) + "\n"


def _gain_deck(d: Path, ch: float, cell_text: str, tstep: str, klu: bool) -> tuple:
    from . import driver_bench as db
    from . import driver_sizing as dz
    corner, temp = CORNER
    pad = db.pad_job((corner, temp, d))
    c_pad, r_pad = db.pad_load(pad, ch)
    pwl, n, t_end = db.burst_pwl(ch)
    t_from, t_to = 0.2 + 0.5, t_end + 0.1            # the bench's Vpp window (galop.driver_bench.gain_job)
    txt = netlist.render("driver/tb_gain.sp.j2", libs=pdk.model_libs(corner), temp=temp, cell=cell_text,
                         name=db.NAME, vdd=dz.VDD, corner=corner, f_ghz=ch, tr_ps=db.TR_PS, ncyc=n, pwl=pwl,
                         cpad_pf=f"{c_pad:.5g}", rpad=f"{r_pad:.5g}", rl=dz.RL, tstep=tstep,
                         tstop=f"{t_end + 0.8:.3f}n", t_from=f"{t_from:.3f}n", t_to=f"{t_to:.3f}n",
                         wave="", klu=klu)
    return txt, t_from, t_end, c_pad, r_pad


def sim_gain_fourier(job) -> dict:
    """cells/driver/tb_gain.sp.j2 (schematic driver, all 8 settings, the bench's 2 ps step, the pad measured
    here): the amplitude of each setting's Fourier line at f_ch over the burst's whole steady periods."""
    _, d, ch = job
    from . import driver_bench as db
    from . import driver_sizing as dz
    if abs(dz.STEP_DB - STEP_DB) > 1e-9:
        raise GalopError(f"galop/driver_sizing.py: STEP_DB {dz.STEP_DB} is not {STEP_DB}; update galop/crosscheck_full.py")
    d = pdk.prepare_run_dir(d)
    txt, t_from, t_end, _, _ = _gain_deck(d, ch, db.cell(), "2p", False)
    m = cx._run(d, all_gain_waves(txt, "cells/driver/tb_gain.sp.j2"))
    amp = []
    for g in range(8):
        w = np.loadtxt(d / f"wave_g{g}.txt")
        amp.append(2e3 * abs(cx.fourier_lines(w[:, 0], w[:, 1], ch * 1e9, t_from * 1e-9, t_end * 1e-9, n_harm=1)[0]))
    return dict(ch=ch, a1_mv=amp, vpp_here_mv=[1e3 * m.get(f"vpp_{g}", math.nan) for g in range(8)])


def sim_peak_ext(job) -> dict:
    """The extracted driver's gain deck at gain 7 only, galop.crosscheck.PEAK_TSTEP: Fourier lines of the load."""
    _, d, ch, net = job
    d = pdk.prepare_run_dir(d)
    txt, t_from, t_end, c_pad, r_pad = _gain_deck(d, ch, Path(net).read_text(), cx.PEAK_TSTEP, True)
    txt = cx._only_last_setting(txt, "cells/driver/tb_gain.sp.j2").replace("\n.endc", "\nwrdata wave_g7.txt v(load) v(in)\n.endc", 1)
    m = cx._run(d, txt)
    w = np.loadtxt(d / "wave_g7.txt")
    lines = cx.fourier_lines(w[:, 0], w[:, 1], ch * 1e9, t_from * 1e-9, t_end * 1e-9)
    return dict(lines_re=lines.real.tolist(), lines_im=lines.imag.tolist(), vpp_here_mv=1e3 * m.get("vpp_7", math.nan),
                n_periods=int(math.floor((t_end - t_from) * ch + 1e-9)), pad_c_pf=c_pad, pad_r_ohm=r_pad)


def sim_ext_ring(job) -> dict:
    """The extracted line's ring at the code (galop.ring.ring_job, variant extracted; cached per deck)."""
    from . import ring
    _, tag, code = job
    return ring.ring_job((code, CORNER[0], CORNER[1], tag, dict(extracted=True)))


def sim_ext_pulse(job) -> dict:
    """The extracted line in pulse mode at the code, the bench's 2 ps step (galop.pex_line.pulse_job_ext)."""
    from . import pex_line
    _, tag, code, td_ps = job
    r = pex_line.pulse_job_ext((code, CORNER[0], CORNER[1], tag, 0, dict(td_ps=td_ps)))
    return dict(t=r["t"])


def stage_ring_deck(code: int, tstep: str, n: int = RING_N) -> str:
    from .sizing import PD_SIZES
    from . import stage_bench as sb
    corner, temp = CORNER
    td_max = 400.0                    # ps, a bound only (the slowest end is ~150 ps at tt/27 C); autostop ends it
    tstop = (RING_SKIP + RING_PERIODS + 2) * 2 * n * td_max * 1e-12
    return netlist.render("pd_stage/tb_ring.sp.j2", libs=pdk.model_libs(corner, res=True), temp=temp,
                          stage=sb.stage_netlist(PD_SIZES), stage_name="galop_pd_stage",
                          bias=netlist.pd_bias(p=PD_SIZES), bias_name="galop_pd_bias", vdd=VDD, bits=bits(code),
                          corner=corner, n=n, probe=RING_PROBE, skip=RING_SKIP, periods=RING_PERIODS, early=RING_EARLY, tstep=tstep,
                          tstop=f"{tstop * 1e9:.2f}n")


def sim_stage_ring(job) -> dict:
    _, d, code, tstep = job
    d = pdk.prepare_run_dir(d)
    m = cx._run(d, stage_ring_deck(code, tstep))
    if not {"ta", "tb", "tfa", "tfb", "tea", "teb"} <= set(m):
        raise GalopError(f"{d / 'tb.sp'}: the stage ring did not run {RING_SKIP + RING_PERIODS} periods (stuck or "
                         "latched); see tb.log")
    return dict(code=code, td_ps=ring_td_ps(m["ta"], m["tb"], RING_PERIODS, RING_N),
                td_fall_ps=ring_td_ps(m["tfa"], m["tfb"], RING_PERIODS, RING_N),
                td_early_ps=ring_td_ps(m["tea"], m["teb"], RING_PERIODS, RING_N))


def _job(job):
    return {"pulse": cx.sim_line_pulse, "gain": sim_gain_fourier, "peak_ext": sim_peak_ext, "ext_ring": sim_ext_ring,
            "ext_pulse": sim_ext_pulse, "stage_ring": sim_stage_ring}[job[0]](job)


# ------------------------------------------------------------------------------------------- the run
def run(form: str, run_missing: bool = True, only=None) -> list:
    want = set(only or PAIRS)
    if want - set(PAIRS):
        raise GalopError(f"crosscheck_full --only {', '.join(sorted(want - set(PAIRS)))}: unknown; use {', '.join(PAIRS)}")
    f = FORMS[form]
    base = BUILD / "crosscheck" / f"{form}_full"
    tag = "crosscheck_full"       # the extracted line's ring/pulse run folders (build/sim/<tag>/, cached per deck)
    print(f"crosscheck-full ({form}): {', '.join(p for p in PAIRS if p in want)} at {CORNER[0]}/{CORNER[1]}C; first "
          f"figures from the benches' outputs under build/, second ones simulated in {base.relative_to(ROOT)}/",
          flush=True)
    first, jobs = {}, []
    if "freq_step" in want:
        cals = {ch: cx.line_cal(form, ch, run_missing) for ch in FSTEP_CH}
        first["freq_step"] = cals
        for ch, cal in cals.items():
            seg = cal["code"] & ~63
            for code in [cal["code"]] + [n for n in (cal["code"] - 1, cal["code"] + 1) if seg <= n <= seg + 63]:
                jobs.append(("pulse", base / "freq_step" / f"pulse_{code}", code,
                             1.05 * cal.get("td_stage_ps", metrics.td_target_ps(ch))))
    if "gain_steps" in want:
        first["gain_steps"] = driver_steps(form, run_missing)
        jobs += [("gain", base / "gain_steps" / f"gain_{ch}", ch) for ch in sorted(first["gain_steps"][0])]
    if "peak_output_extracted" in want:
        first["peak_output_extracted"] = driver_pex_first(form, cx.PEAK_CH, run_missing)
        jobs.append(("peak_ext", base / "peak_output_extracted" / f"gain7_{cx.PEAK_CH}", cx.PEAK_CH,
                     str(first["peak_output_extracted"][1])))
    if "ring_frequency_extracted" in want:
        cal = cx.line_cal(form, EXT_RING_CH, run_missing)
        first["ring_frequency_extracted"] = cal
        jobs.append(("ext_ring", tag, cal["code"]))
        # tstop bound: the extracted stage is ~1.5x the schematic one; rounded to 10 ps (one deck text: cached)
        jobs.append(("ext_pulse", tag, cal["code"], 10.0 * round(0.16 * cal["td_stage_ps"])))
    if "stage_range" in want:
        first["stage_range"] = stage_chain_ends(form, run_missing)
        jobs += [("stage_ring", base / "stage_range" / f"ring{RING_N}_{code}_{f['stage_tstep']}", code,
                  f["stage_tstep"]) for code in STAGE_ENDS.values()]
    # the longest first (the extracted line's pulse and ring), so the pool's tail is short
    order = {"ext_pulse": 0, "ext_ring": 1, "peak_ext": 2, "gain": 3, "pulse": 4, "stage_ring": 5}
    jobs.sort(key=lambda j: order[j[0]])
    t0 = time.time()
    res = ngspice.run_many(_job, jobs, progress="crosscheck-full simulations")
    wall = time.time() - t0
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    by = list(zip(jobs, res))

    out = []
    if "freq_step" in first:
        cals = first["freq_step"]
        f_pulse = {j[2]: 1e6 / (2 * metrics.td_pulse_ps(np.asarray(r["t"]))) for j, r in by if j[0] == "pulse"}
        ring_s, pulse_s, parts = {}, {}, []
        for ch, cal in cals.items():
            nb = [n for n in (cal["code"] - 1, cal["code"] + 1) if n in f_pulse]
            ring_s[ch] = float(cal["step_mhz"])
            pulse_s[ch] = steps_from(f_pulse[cal["code"]], [f_pulse[n] for n in nb])
            parts.append(f"{ch} GHz code {cal['code']}: ring {ring_s[ch]:.2f}, pulse {pulse_s[ch]:.2f} MHz (pulse f "
                         + ", ".join(f"{n}: {f_pulse[n]:.2f}" for n in [cal["code"]] + nb) + ")")
        out.append(freq_step_pair(ring_s, pulse_s, max(float(c["step_mhz"]) for c in cals.values()), note=f"{'; '.join(parts)}; {cals[FSTEP_CH[0]]['source']}"))
    if "gain_steps" in first:
        bench, bench_row, src = first["gain_steps"]
        g = {r["ch"]: r for j, r in by if j[0] == "gain"}
        fft = {ch: steps_db(r["a1_mv"]) for ch, r in g.items()}
        out.append(gain_pair(bench, fft, bench_row, note="; ".join(
            f"{ch} GHz steps bench " + " ".join(f"{s:.3f}" for s in bench[ch]) + " / Fourier "
            + " ".join(f"{s:.3f}" for s in fft[ch]) + " dB" for ch in sorted(fft)) + f"; {src}"))
    if "peak_output_extracted" in first:
        vpp, net, src = first["peak_output_extracted"]
        p = next(r for j, r in by if j[0] == "peak_ext")
        lines = np.array(p["lines_re"]) + 1j * np.array(p["lines_im"])
        r = cx.peak_pair(vpp, lines, note=(
            f"{cx.PEAK_CH} GHz gain 7, extracted ({net.parent.name}): bench {vpp:.2f} mVpp ({src}); here "
            f"{p['n_periods']} whole periods, harmonics 1..{cx.N_HARM}, {cx.PEAK_TSTEP} step, this run's own "
            f"max - min {p['vpp_here_mv']:.2f} mVpp; pad {p['pad_c_pf']:.3f} pF || {p['pad_r_ohm']:.0f} ohm"))
        r["note"] += (f"; fundamental 2|A1| {r['fundamental_2a1_mv']:.1f} mV, harmonic bound "
                      f"{r['harmonic_bound_mv']:.1f} mV ({'holds' if r['bound_ok'] else 'BROKEN'})")
        r["name"] = "peak_output_extracted"
        r["a_is"] = "transient max - min (extracted driver bench)"
        out.append(r)
    if "ring_frequency_extracted" in first:
        cal = first["ring_frequency_extracted"]
        rg = next(r for j, r in by if j[0] == "ext_ring")
        td = metrics.td_pulse_ps(np.asarray(next(r for j, r in by if j[0] == "ext_pulse")["t"], float))
        out.append(ext_ring_pair(rg["f_ring_mhz"], cal["kappa"], td, note=(
            f"{EXT_RING_CH} GHz code {cal['code']}, kappa {cal['kappa']:.6f} (the register, schematic, "
            f"{cal['source']}); extracted ring f {rg['f_ring_mhz']:.4f} MHz (T/64 {rg['td_ring_ps']:.2f} ps), "
            f"extracted pulse td {td:.3f} ps: the extracted line's own kappa T_ring/(64 td_pulse) = "
            f"{rg['td_ring_ps'] / td:.5f}")))
    if "stage_range" in first:
        rise, fall, src = first["stage_range"]
        rr = {r["code"]: r for j, r in by if j[0] == "stage_ring"}
        ring = {e: rr[c]["td_ps"] for e, c in STAGE_ENDS.items()}
        out.append(stage_pair(rise, ring, note="; ".join(
            f"{e} code {c}: chain rise {rise[e]:.2f} ps (fall {fall[e]:.2f}), ring of {RING_N} period/(2N) "
            f"{ring[e]:.2f} ps (from falls {rr[c]['td_fall_ps']:.2f}; periods {RING_EARLY}-{RING_EARLY + RING_PERIODS}: "
            f"{rr[c]['td_early_ps']:.2f})" for e, c in STAGE_ENDS.items())
            + f"; {f['stage_tstep']} step; {src}"))

    return cx.report(out, form, base, "crosscheck-full", len(jobs), wall, cpu)


def main(argv=None) -> int:
    return cx.cli(run, "crosscheck-full", "full", __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
