"""Cross-checks (issue 15): a reported figure measured a second, independent way, and the two compared.

A bench can report a wrong figure that no limit catches: a period taken from a rising to a falling crossing, a
current with its sign flipped, the minimum taken where the maximum was meant, a factor of 2 in a definition.
Each pair below measures one reported figure again by another method (in most pairs another simulation, run
here from the project's templates in cells/* through galop.netlist / galop.pdk / galop.ngspice, in run folders
under build/crosscheck/<form>/), and requires the two to agree within a tolerance that is small against the
errors named above and large against the two methods' known, measured difference. The first figure is read from
the bench's own output under build/ (if it is missing, the bench's make target is run first and that is said).
docs/verification.md tabulates every reported figure, its second method, tolerance and status.

Pairs (check records crosscheck:<name>, build/records/checks/; the run exits 1 on a disagreement that
spec/unmet.csv does not hold):
- ring_frequency: the line's ring bench (galop.ring, `make sim-ci`) says what RF frequency the line makes at a
  calibrated code: f_est = 32 kappa f_ring (kappa the target-count register, tests/cases/line_cal_codes.csv).
  The pulse-mode line (cells/line32/tb_pulse.sp.j2, simulated here at that code) makes 1/(2 td_pulse). They must
  agree to RING_TOL (0.25 %): the ring is only useful for calibration if its count predicts the pulse. Done at
  3.45 GHz, where kappa is furthest from 1, so a kappa applied the wrong way round (2.9 %) shows.
- peak_output: the driver bench (`make driver-sim-short`) reports Vpp at maximum gain as transient max - min of
  the load voltage. Here the same deck (cells/driver/tb_gain.sp.j2, gain 7 only, 1 ps step against the bench's
  2 ps) is analysed in frequency: the Fourier lines of the load voltage at f_ch and its harmonics over whole
  periods of the burst's steady part, and the peak-to-peak of the periodic wave they rebuild. Tolerance
  PEAK_TOL (2 %). The fundamental alone (2 |A1|, "FFT amplitude at f_ch") is reported beside it with its
  harmonic bound |Vpp - 2|A1|| <= 2 sum_k>=2 |A_k|, which must hold too.
- standby_leakage: the driver's standby current (its share of the tile row, build/driver/leakage.json) is a DC
  operating point (cells/driver/tb_leak.sp.j2). Here the same deck is powered up from zero in standby (uic)
  and the supply currents are averaged over a long window after it has settled (LEAK_WINDOW, by count of
  simulated time, not wall time). An operating point on a state the circuit does not reach, a sign or a
  supply counted twice shows. Tolerance LEAK_TOL (2 %).
- channel_centre: the line bench reports the centre as 1/(2 x mean spacing of edges 1..30) of the nominal pulse;
  the channel's pulse itself (line + combiners + XOR, cells/combiner/tb_pulse.sp.j2, simulated here) has an FFT
  centre (galop.combiner_bench.spectrum, the combiner row's definition). A finite burst's -10 dB midpoint sits a
  few MHz below its edge rate whatever the circuit, so the FFT centre is compared with the centre of an ideal
  square burst of the same toggle count at the line bench's rate (galop.combiner_bench.ideal_centre_mhz): what
  is left is the combiner's own offset and the loading/step difference of the two decks. Tolerance CENTRE_TOL
  (half the channel_centre row: 12.5 MHz).
- channel_centre_combiner: the other direction, from the same simulation: the combiner bench's FFT centre
  (build/combiner/centre.json) against the ideal burst at the edge rate of the windows in the pulse simulated
  here (galop.combiner_bench.line_rate). Same tolerance.
- dbbpsk_shift: two benches already measure the DB-BPSK shift in separate simulations: the line bench on its
  edges (R1's edges s+1..s+2N against R0's s..s+2N-1, build/line32/pulse_*.json) and the combiner bench on the
  XOR output's toggles (build/combiner/centre.json). The shifts (ps) must agree to DBBPSK_TOL (2 % of the
  channel's half period, a fifth of the row). No simulation here.
"""
import argparse
import json
import math
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import BUILD, ROOT, GalopError
from . import metrics, netlist, ngspice, pdk, records, unmet
from .sim import VDD, bits
from .spec import load as load_spec

OUT = BUILD / "crosscheck"
CORNER = ("tt", 27)
RING_CH = 3.45          # kappa furthest from 1 (0.9856): a kappa used inverted moves f_est by 2.9 %
CENTRE_CH = 4.65        # the largest line/combiner centre difference at tt/27 C (the hardest case)
PEAK_CH = 4.65          # the channel the peak_output row reports at tt/27 C (the lowest Vpp)
DBBPSK_CH = 4.65
RING_TOL = 0.0025       # relative
PEAK_TOL = 0.02         # relative
LEAK_TOL = 0.02         # relative
DBBPSK_TOL = 0.02       # of the channel's half period 1/(2 f_ch)
N_HARM = 15             # Fourier lines rebuilt for the peak (15 x 4.65 GHz = 70 GHz; 1 ps step: Nyquist 500 GHz)
PEAK_TSTEP = "1p"       # the bench runs 2 ps
LEAK_TSTOP_US, LEAK_WINDOW_US = 200.0, (100.0, 200.0)   # power-up transient, averaging window
LEAK_SETTLE_US = (50.0, 100.0)                          # the window before it: reported (is it settled?)


def centre_tol_mhz(spec=None) -> float:
    """Half the channel_centre row's limit (spec/spec.csv): the two centre methods may differ by the combiner's
    own offset and the two decks' loading and step (measured 3-9 MHz at tt/27 C), never by a row's worth."""
    return 0.5 * (spec or load_spec())["channel_centre"].limit


#: where each form's first figures come from, and the make target that writes them
FORMS = {
    "ci": dict(line="line_ci", line_target="sim-ci", combiner_form="short", combiner_target="combiner-sim-short",
               driver_form="short", driver_target="driver-sim-short", load="cap"),
    "full": dict(line="line_full", line_target="sim", combiner_form="full", combiner_target="combiner-sim",
                 driver_form="full", driver_target="driver-sim", load="driver"),
}


# ------------------------------------------------------------------------------------------- comparison
def compare(name: str, a: float, b: float, tol: float, unit: str, a_is: str, b_is: str, note: str = "") -> dict:
    """One pair: passes when both figures are finite and |a - b| <= tol (tol in the figures' unit, > 0)."""
    if not tol > 0:
        raise ValueError(f"crosscheck {name}: tolerance {tol} must be positive")
    a = math.nan if a is None else float(a)
    b = math.nan if b is None else float(b)
    finite = math.isfinite(a) and math.isfinite(b)
    diff = float(a - b) if finite else math.nan
    ok = bool(finite and abs(diff) <= tol)
    return dict(name=name, a=a, b=b, diff=diff, tol=tol, unit=unit, passed=ok, a_is=a_is, b_is=b_is, note=note)


def rel_tol(b: float, rel: float) -> float:
    """rel x |b|; a second figure of 0 or NaN (a dead or failed simulation) gets a vanishing tolerance, so the pair
    fails on it instead of stopping the run."""
    return max(rel * abs(b), 1e-12) if b is not None and math.isfinite(b) else 1.0


# ring frequency ------------------------------------------------------------------------------------
def f_est_mhz(f_ring_mhz: float, kappa: float) -> float:
    """The RF frequency the ring count says the line makes: 32 kappa f_ring (the SAR's estimate)."""
    return 32.0 * kappa * f_ring_mhz


def ring_pair(f_ring_mhz: float, kappa: float, td_pulse_ps: float, note="") -> dict:
    """ring bench (32 kappa f_ring) against the pulse-mode line (1/(2 td_pulse)), RING_TOL relative."""
    b = 1e6 / (2.0 * td_pulse_ps)
    return compare("ring_frequency", f_est_mhz(f_ring_mhz, kappa), b, rel_tol(b, RING_TOL), "MHz",
                   "32 kappa f_ring (ring bench)", "1/(2 td_pulse) (pulse-mode line, simulated here)", note)


# peak output ---------------------------------------------------------------------------------------
def vpp_transient(t, v, t0: float, t1: float) -> float:
    """The driver bench's definition: max - min of the load voltage over [t0, t1]."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    m = (t >= t0) & (t <= t1)
    if not m.any():
        raise ValueError(f"vpp_transient: no sample in [{t0}, {t1}]")
    return float(v[m].max() - v[m].min())


def fourier_lines(t, v, f_hz: float, t0: float, t1: float, n_harm: int = N_HARM, per_period: int = 1000):
    """Complex amplitudes A_k (k = 1..n_harm) of v at k f over the whole periods that fit in [t0, t1]
    (v resampled uniformly; the DC term is dropped). |A_1| is the amplitude at f."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    n_per = int(math.floor((t1 - t0) * f_hz + 1e-9))
    if n_per < 1:
        raise ValueError(f"fourier_lines: [{t0}, {t1}] holds no whole period of {f_hz / 1e9:g} GHz")
    tt = t0 + np.arange(n_per * per_period) / (per_period * f_hz)
    vv = np.interp(tt, t, v)
    k = np.arange(1, n_harm + 1)[:, None]
    return 2.0 * np.mean(vv[None, :] * np.exp(-2j * np.pi * k * f_hz * tt[None, :]), axis=1)


def vpp_from_lines(lines, points: int = 4000) -> float:
    """Peak-to-peak of the periodic wave sum_k Re(A_k exp(j 2 pi k x)) over one period."""
    x = np.arange(points) / points
    k = np.arange(1, len(lines) + 1)[:, None]
    w = np.real(np.asarray(lines)[:, None] * np.exp(2j * np.pi * k * x[None, :])).sum(axis=0)
    return float(w.max() - w.min())


def peak_pair(vpp_bench_mv: float, lines, note="") -> dict:
    """The bench's transient Vpp against the Fourier rebuild (PEAK_TOL relative); also requires the
    fundamental's bound |Vpp - 2|A1|| <= 2 sum_k>=2 |A_k| (+ PEAK_TOL) to hold."""
    lines = np.asarray(lines)
    b = 1e3 * vpp_from_lines(lines)
    a1 = 2e3 * abs(lines[0])
    bound = 2e3 * float(np.abs(lines[1:]).sum())
    r = compare("peak_output", vpp_bench_mv, b, rel_tol(b, PEAK_TOL), "mVpp",
                "transient max - min (driver bench)", "Fourier lines at k f_ch rebuilt (simulated here)", note)
    ok_bound = bool(math.isfinite(vpp_bench_mv) and abs(vpp_bench_mv - a1) <= bound + rel_tol(b, PEAK_TOL))
    r.update(fundamental_2a1_mv=a1, harmonic_bound_mv=bound, bound_ok=ok_bound, passed=r["passed"] and ok_bound)
    return r


# standby leakage -----------------------------------------------------------------------------------
def window_avg(t, x, t0: float, t1: float) -> float:
    """Time average of x over [t0, t1] (trapezoid on the simulator's own time points, ends interpolated)."""
    t, x = np.asarray(t, float), np.asarray(x, float)
    m = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[m], [t1]])
    xx = np.concatenate([[np.interp(t0, t, x)], x[m], [np.interp(t1, t, x)]])
    return float(np.trapezoid(xx, tt) / (t1 - t0))


def leak_pair(i_dc_na: float, i_tran_na: float, note="") -> dict:
    return compare("standby_leakage", i_dc_na, i_tran_na, rel_tol(i_tran_na, LEAK_TOL), "nA",
                   "DC operating point (driver bench)", "power-up transient average (simulated here)", note)


# channel centre ------------------------------------------------------------------------------------
def centre_pair(name: str, f_edges_mhz: float, f_fft_mhz: float, n_toggles: int, a_is: str, b_is: str,
                edges_first: bool = True, tol_mhz: float = None, note="") -> dict:
    """Edge-spacing centre against the FFT centre of the channel's pulse. The FFT's -10 dB midpoint of a finite
    burst sits below its edge rate, so the edge rate is put through the same estimator on an ideal square burst
    of n_toggles toggles (galop.combiner_bench.ideal_centre_mhz) before the two are compared. edges_first: the
    first figure (a) is the edge-spacing one (the line bench's record); else a is the FFT centre (the combiner's)."""
    from .combiner_bench import ideal_centre_mhz
    tol = tol_mhz if tol_mhz is not None else centre_tol_mhz()
    if not (f_edges_mhz > 0 and math.isfinite(f_edges_mhz)):
        ideal = math.nan
    else:
        ideal = ideal_centre_mhz(f_edges_mhz, n_toggles)
    a, b = (ideal, f_fft_mhz) if edges_first else (f_fft_mhz, ideal)
    r = compare(name, a, b, tol, "MHz", a_is, b_is, note)
    r.update(f_edges_mhz=f_edges_mhz, f_fft_mhz=f_fft_mhz, ideal_burst_mhz=ideal, n_toggles=n_toggles)
    return r


# DB-BPSK shift -------------------------------------------------------------------------------------
def dbbpsk_pair(shift_edges_ps: float, shift_toggles_ps: float, ch_ghz: float, note="") -> dict:
    return compare("dbbpsk_shift", shift_edges_ps, shift_toggles_ps, DBBPSK_TOL * metrics.td_target_ps(ch_ghz),
                   "ps", "R1 - R0 on the line's edges (line bench)",
                   "R1 - R0 on the XOR output's toggles (combiner bench)", note)


# ------------------------------------------------------------------------------------------- first figures
def need(path: Path, target: str, run_missing: bool = True) -> Path:
    """The first bench's output file; if it is missing, run its make target (said), else a one-line error."""
    path = Path(path)
    if not path.is_file():
        if not run_missing:
            raise GalopError(f"{path}: missing; run `make {target}` first (the first figure of a cross-check)")
        print(f"crosscheck: {path.relative_to(ROOT)} missing: running `make {target}` to write it", flush=True)
        rc = subprocess.run(["make", "--no-print-directory", target], cwd=ROOT).returncode
        if not path.is_file():
            raise GalopError(f"{path}: still missing after `make {target}` (exit {rc}); read its log")
        if rc:
            print(f"crosscheck: `make {target}` exited {rc} (a miss it reports stands on its own); its output is used",
                  flush=True)
    return path


def _json(path: Path):
    try:
        return json.loads(Path(path).read_text())
    except json.JSONDecodeError as e:
        raise GalopError(f"{path}: not valid JSON ({e.msg}); rerun the bench that writes it") from None


def _src(path: Path) -> str:
    p = Path(path)
    return f"{p.relative_to(ROOT)} ({time.strftime('%H:%M:%S', time.localtime(p.stat().st_mtime))})"


def line_cal(form: str, ch: float, run_missing=True) -> dict:
    """The line bench's calibration row at tt/27 C for a channel (code, kappa, f_ring, f_centre)."""
    f = FORMS[form]
    p = need(BUILD / "line32" / f"sar_{f['line']}.json", f["line_target"], run_missing)
    cal = _json(p).get("cal", [])
    row = next((r for r in cal if (r.get("corner"), int(r.get("temp", -999)), float(r.get("channel_ghz", 0)))
                == (CORNER[0], CORNER[1], ch)), None)
    if row is None:
        raise GalopError(f"{p}: no {CORNER[0]}/{CORNER[1]}C {ch} GHz row; rerun `make {f['line_target']}`")
    for k in ("code", "kappa", "f_ring_mhz"):
        if k not in row:
            raise GalopError(f"{p}: the {ch} GHz row lacks '{k}'; rerun `make {f['line_target']}`")
    row["source"] = _src(p)
    return row


def ring_f_mhz(form: str, code: int, run_missing=True) -> tuple:
    """f_ring (MHz) of the ring bench's table at tt/27 C and the code, and the table's name."""
    from . import ring
    f = FORMS[form]
    p = need(BUILD / "line32" / f"ring_{f['line']}.csv", f["line_target"], run_missing)
    for r in ring.read_csv(p):
        if (r["corner"], int(r["temp"]), r["code"]) == (CORNER[0], CORNER[1], code):
            return r["f_ring_mhz"], _src(p)
    raise GalopError(f"{p}: no ring run at {CORNER[0]}/{CORNER[1]}C code {code}; rerun `make {f['line_target']}`")


def line_nominal_edges(form: str, code: int, run_missing=True) -> tuple:
    """Edge times (s) of the line bench's nominal pulse (2 ps step) at tt/27 C and the code."""
    from . import pulse
    f = FORMS[form]
    p = need(BUILD / "line32" / f"pulse_{f['line']}.json", f["line_target"], run_missing)
    for r in _json(p):
        if (r.get("corner"), r.get("temp"), r.get("code"), r.get("seed"), r.get("tstep")) == \
                (CORNER[0], CORNER[1], code, 0, pulse.TSTEP) and "failed" not in r:
            return np.asarray(r["t"], float), _src(p)
    raise GalopError(f"{p}: no nominal pulse at {CORNER[0]}/{CORNER[1]}C code {code}; rerun `make {f['line_target']}`")


def combiner_result(form: str, ch: float, run_missing=True) -> tuple:
    """The combiner bench's analysis at tt/27 C and the channel (build/combiner/centre.json of the form's run)."""
    f = FORMS[form]
    p = need(BUILD / "combiner" / "centre.json", f["combiner_target"], run_missing)
    d = _json(p)
    if d.get("form") != f["combiner_form"] and run_missing:
        print(f"crosscheck: {p.relative_to(ROOT)} holds the {d.get('form')} form: running `make {f['combiner_target']}`",
              flush=True)
        subprocess.run(["make", "--no-print-directory", f["combiner_target"]], cwd=ROOT)
        d = _json(p)
    if d.get("form") != f["combiner_form"]:
        raise GalopError(f"{p}: written by the {d.get('form')} form, not {f['combiner_form']}; run "
                         f"`make {f['combiner_target']}`")
    r = next((x for x in d.get("results", []) if (x.get("corner"), x.get("temp"), x.get("channel_ghz"))
              == (CORNER[0], CORNER[1], ch)), None)
    if r is None:
        raise GalopError(f"{p}: no {CORNER[0]}/{CORNER[1]}C {ch} GHz result; rerun `make {f['combiner_target']}`")
    return r, _src(p)


def driver_vpp_mv(form: str, ch: float, gain: int = 7, run_missing=True) -> tuple:
    f = FORMS[form]
    p = need(BUILD / "driver" / f"gain_{f['driver_form']}.json", f["driver_target"], run_missing)
    rows = _json(p).get("rows", [])
    r = next((x for x in rows if (x.get("corner"), x.get("temp"), x.get("f_ghz")) == (CORNER[0], CORNER[1], ch)), None)
    if r is None:
        raise GalopError(f"{p}: no {CORNER[0]}/{CORNER[1]}C {ch} GHz row; rerun `make {f['driver_target']}`")
    return float(r["vpp_mv"][gain]), _src(p)


def driver_standby_na(form: str, run_missing=True) -> tuple:
    f = FORMS[form]
    p = need(BUILD / "driver" / "leakage.json", f["driver_target"], run_missing)
    r = next((x for x in _json(p).get("rows", []) if (x.get("corner"), x.get("temp")) == CORNER), None)
    if r is None:
        raise GalopError(f"{p}: no {CORNER[0]}/{CORNER[1]}C standby row; rerun `make {f['driver_target']}`")
    return 1e3 * float(r["stby_ua"]), _src(p)


# ------------------------------------------------------------------------------------------- simulations
def _run(d: Path, txt: str) -> dict:
    (d / "tb.sp").write_text(txt)
    return ngspice.run_deck(d / "tb.sp")["meas"]


def sim_line_pulse(job) -> dict:
    """The line alone in pulse mode at a code (cells/line32/tb_pulse.sp.j2 with galop.pulse's step, clock and
    edge load), nominal. Returns the 32 edge times."""
    _, d, code, td_ps = job
    from . import pulse
    corner, temp = CORNER
    d = pdk.prepare_run_dir(d)
    tstop = pulse.TCLK + 0.4e-9 + 33 * td_ps * 1e-12

    def deck(klu):
        return netlist.render("line32/tb_pulse.sp.j2", libs=pdk.model_libs(corner), temp=temp, line=netlist.line32(),
                              vdd=VDD, code=code, bits=bits(code), corner=corner, mc=False, seed=0, tclk=pulse.TCLK,
                              tstep=pulse.TSTEP, tstop=f"{tstop * 1e9:.3f}n", cload=pulse.CLOAD, klu=klu)
    try:
        m = _run(d, deck(True))
    except GalopError as e:             # galop.pulse: KLU first, the default solver as the fallback
        print(f"  {d.name}: KLU failed ({str(e)[:80]}), retrying with the default solver", flush=True)
        m = _run(d, deck(False))
    return dict(t=[m[f"te{k}"] for k in range(32)])


def sim_combined_pulse(job) -> dict:
    """Line + combiners + XOR (cells/combiner/tb_pulse.sp.j2, the combiner bench's step and clock), R0 pulse at
    the code; load as the combiner bench's form: the driver's input capacitance (measured here, cin_job) or
    the real driver. Returns the FFT centre, the toggles and the line's edge rate over the selected windows."""
    _, d, ch, code, load = job
    from . import combiner_bench as cb
    corner, temp = CORNER
    d = pdk.prepare_run_dir(d)
    cin = None
    drv = ""
    if load == "cap":
        rel = Path("..") / d.relative_to(BUILD)          # cin_job writes under build/sim/<tag>: keep it here
        c = cb.cin_job((corner, temp, str(rel)))
        cin = 0.5 * (c["cin_rise_ff"] + c["cin_fall_ff"])
    else:
        from . import driver_bench
        drv = driver_bench.cell()
    r0, r1 = cb.masks(ch)
    tstop = cb.tstop_for(ch, 0)
    txt = netlist.render("combiner/tb_pulse.sp.j2", libs=pdk.model_libs(corner), temp=temp, corner=corner,
                         line=netlist.line32(), combiner=cb.cell(), driver=drv, load=load, cin=(cin or 0.0) * 1e-15,
                         vdd=VDD, code=code, bits=bits(code), sel=0, r0=r0, r1=r1, tclk=cb.TCLK, tfall=None,
                         tstep=cb.TSTEP, tstop=tstop, wave="wave.txt")
    _run(d, txt)
    w = np.loadtxt(d / "wave.txt", skiprows=1)
    t = np.arange(0.0, tstop, cb.DT)
    r = dict(mask=r0, pulse=np.interp(t, w[:, 0], w[:, 1]).astype(np.float32),
             edges={k: (cb._cross(w[:, 0], w[:, 3 + k], VDD / 2, -1), cb._cross(w[:, 0], w[:, 3 + k], VDD / 2, +1))
                    for k in range(1, 31)},
             toggles=cb._cross_all(w[:, 0], w[:, 1], VDD / 2))
    sp = cb.spectrum(r)
    lr = cb.line_rate(r)
    return dict(f_centre_mhz=sp["f_centre_mhz"], n_toggles=len(r["toggles"]), cin_ff=cin,
                f_line_mhz=lr["f_line_mhz"] if lr["ok"] else math.nan, n_expected=2 * cb.cycles(ch))


def _only_last_setting(txt: str, where: str) -> str:
    """cells/driver/tb_gain.sp.j2 runs the 8 gain settings in turn (one `alter vg0` block each): keep the
    control section's header and the last block (gain 7, the one that writes the wave)."""
    lines = txt.splitlines()
    blocks = [i for i, l in enumerate(lines) if l.strip().lower().startswith("alter vg0 ")]
    try:
        c0 = next(i for i, l in enumerate(lines) if l.strip().lower() == ".control")
    except StopIteration:
        c0 = None
    if c0 is None or len(blocks) != 8 or blocks[0] < c0:
        raise GalopError(f"{where}: expected a .control section with 8 'alter vg0' blocks (one per gain setting); "
                         "update galop/crosscheck.py to the template")
    return "\n".join(lines[:blocks[0]] + lines[blocks[-1]:]) + "\n"


def sim_driver_peak(job) -> dict:
    """cells/driver/tb_gain.sp.j2 at maximum gain only, PEAK_TSTEP, the pad load measured here (driver_bench's
    pad_job); returns the Fourier lines of the load voltage and this run's own transient max - min."""
    _, d, ch = job
    from . import driver_bench as db
    from . import driver_sizing as dz
    corner, temp = CORNER
    d = pdk.prepare_run_dir(d)
    pad = db.pad_job((corner, temp, d))
    c_pad, r_pad = db.pad_load(pad, ch)
    pwl, n, t_end = db.burst_pwl(ch)
    t_from, t_to = 0.2 + 0.5, t_end + 0.1            # the bench's Vpp window (galop.driver_bench.gain_job)
    txt = netlist.render("driver/tb_gain.sp.j2", libs=pdk.model_libs(corner), temp=temp, cell=db.cell(),
                         name=db.NAME, vdd=dz.VDD, corner=corner, f_ghz=ch, tr_ps=db.TR_PS, ncyc=n, pwl=pwl,
                         cpad_pf=f"{c_pad:.5g}", rpad=f"{r_pad:.5g}", rl=dz.RL, tstep=PEAK_TSTEP,
                         tstop=f"{t_end + 0.8:.3f}n", t_from=f"{t_from:.3f}n", t_to=f"{t_to:.3f}n",
                         wave="wave_g7.txt", klu=False)
    m = _run(d, _only_last_setting(txt, "cells/driver/tb_gain.sp.j2"))
    w = np.loadtxt(d / "wave_g7.txt")
    t, v = w[:, 0], w[:, 1]
    lines = fourier_lines(t, v, ch * 1e9, t_from * 1e-9, t_end * 1e-9)
    return dict(lines_re=lines.real.tolist(), lines_im=lines.imag.tolist(), vpp_here_mv=1e3 * m.get("vpp_7", math.nan),
                n_periods=int(math.floor((t_end - t_from) * ch + 1e-9)), pad_c_pf=c_pad, pad_r_ohm=r_pad)


LEAK_CONTROL = """.control
set num_threads=1
* power-up from zero (uic: no operating point) in standby, then the supply currents averaged after settling;
* gear: the deck's default trapezoidal rule rings point to point (+/-28 uA at 1 us steps) once the steps grow
option method=gear
tran 10p {tstop}u 0 1u uic
wrdata leak_tran.txt i(vdd) i(vddo)
.endc
"""


def leak_deck(txt: str, vdd: float) -> str:
    """The rendered standby deck with its control section (operating points) replaced by LEAK_CONTROL; the
    netlist above it, standby asserted, is kept as rendered."""
    where = "cells/driver/tb_leak.sp.j2"
    if txt.count("\n.control") != 1 or txt.count("\n.endc") != 1:
        raise GalopError(f"{where}: expected one .control section; update galop/crosscheck.py to the template")
    if f"\nVSTBY stby 0 {vdd:g}\n" not in txt:
        raise GalopError(f"{where}: standby (VSTBY stby 0 {vdd:g}) is no longer the deck's state before its control "
                         "section; update galop/crosscheck.py to the template")
    i0 = txt.index("\n.control") + 1
    i1 = txt.index("\n.endc") + len("\n.endc\n")
    return txt[:i0] + LEAK_CONTROL.format(tstop=LEAK_TSTOP_US) + txt[i1:]


def sim_driver_leak(job) -> dict:
    """cells/driver/tb_leak.sp.j2 (standby, the kit pad, the bench's supplies) with a power-up transient in place
    of its operating points; returns the supply currents averaged over LEAK_WINDOW and LEAK_SETTLE (nA)."""
    _, d = job
    from . import driver_bench as db
    from . import driver_sizing as dz
    corner, temp = CORNER
    d = pdk.prepare_run_dir(d)
    txt = netlist.render("driver/tb_leak.sp.j2", libs=pdk.model_libs(corner) + db.pad_libs(corner), temp=temp,
                         cell=db.cell(), name=db.NAME, vdd=dz.VDD, corner=corner, kit_spi=db.kit_pad_spice(),
                         iovdd=db.kit_iovdd(), rl=dz.RL)
    _run(d, leak_deck(txt, dz.VDD))
    w = np.loadtxt(d / "leak_tran.txt")
    t, i_dd, i_ddo = w[:, 0], w[:, 1], w[:, 3]
    if not t[-1] >= LEAK_WINDOW_US[1] * 1e-6 * (1 - 1e-9):
        raise GalopError(f"{d / 'tb.sp'}: the transient stopped at {t[-1] * 1e6:.3g} us, before {LEAK_WINDOW_US[1]:g} us; "
                         "see tb.log")
    supply = -(i_dd + i_ddo)          # ngspice: a source's current flows into its + node; drawn current is -i
    return dict(i_na=1e9 * window_avg(t, supply, *(x * 1e-6 for x in LEAK_WINDOW_US)),
                i_settle_na=1e9 * window_avg(t, supply, *(x * 1e-6 for x in LEAK_SETTLE_US)),
                i_out_na=1e9 * window_avg(t, -i_ddo, *(x * 1e-6 for x in LEAK_WINDOW_US)), n_points=len(t))


def _job(job):
    return {"line_pulse": sim_line_pulse, "combined": sim_combined_pulse, "peak": sim_driver_peak,
            "leak": sim_driver_leak}[job[0]](job)


# ------------------------------------------------------------------------------------------- the run
PAIRS = ("ring_frequency", "peak_output", "standby_leakage", "channel_centre", "channel_centre_combiner",
         "dbbpsk_shift")


def _same_code(what: str, code, line_code: int, form: str) -> None:
    if code != line_code:
        raise GalopError(f"{what} ran at code {code}, the line bench at {line_code}: the two benches read different "
                         f"calibrations; run `make sim-short line-codes` (tests/cases/line_cal_codes.csv) and "
                         f"`make {FORMS[form]['line_target']} {FORMS[form]['combiner_target']}`")


def run(form: str, run_missing: bool = True, only=None) -> list:
    want = set(only or PAIRS)
    if want - set(PAIRS):
        raise GalopError(f"crosscheck --only {', '.join(sorted(want - set(PAIRS)))}: unknown; use {', '.join(PAIRS)}")
    f = FORMS[form]
    base = OUT / form
    print(f"crosscheck ({form}): {', '.join(p for p in PAIRS if p in want)} at {CORNER[0]}/{CORNER[1]}C; first "
          f"figures from the benches' outputs under build/, second ones simulated in {base.relative_to(ROOT)}/",
          flush=True)
    # every first figure (and the code it was taken at) before any simulation: a missing one is run or named now
    first = {}
    if "ring_frequency" in want:
        cal = line_cal(form, RING_CH, run_missing)
        first["ring_frequency"] = (cal,) + ring_f_mhz(form, cal["code"], run_missing)
    if "channel_centre" in want or "channel_centre_combiner" in want:
        cal = line_cal(form, CENTRE_CH, run_missing)
        f_edges = cal.get("f_centre_mhz")
        if f_edges is None:
            f_edges = metrics.centre_mhz(line_nominal_edges(form, cal["code"], run_missing)[0])
        first["channel_centre"] = (cal, f_edges)
        if "channel_centre_combiner" in want:
            cr, src = combiner_result(form, CENTRE_CH, run_missing)
            _same_code(f"build/combiner/centre.json {CENTRE_CH} GHz", cr.get("code"), cal["code"], form)
            first["channel_centre_combiner"] = (cr, src)
    if "peak_output" in want:
        first["peak_output"] = driver_vpp_mv(form, PEAK_CH, 7, run_missing)
    if "standby_leakage" in want:
        first["standby_leakage"] = driver_standby_na(form, run_missing)
    if "dbbpsk_shift" in want:
        cal = line_cal(form, DBBPSK_CH, run_missing)
        t, src_l = line_nominal_edges(form, cal["code"], run_missing)
        cr, src_c = combiner_result(form, DBBPSK_CH, run_missing)
        _same_code(f"build/combiner/centre.json {DBBPSK_CH} GHz", cr.get("code"), cal["code"], form)
        if not cr.get("dbbpsk", {}).get("ok"):
            raise GalopError(f"build/combiner/centre.json: no DB-BPSK measurement at {DBBPSK_CH} GHz (toggles lost); "
                             f"the combiner bench fails on it: read `make {f['combiner_target']}`")
        first["dbbpsk_shift"] = (cal, t, src_l, cr, src_c)

    jobs = []
    if "ring_frequency" in first:
        cal = first["ring_frequency"][0]
        jobs.append(("line_pulse", base / "ring_frequency" / f"pulse_{cal['code']}", cal["code"],
                     1.05 * cal.get("td_stage_ps", metrics.td_target_ps(RING_CH))))
    if "channel_centre" in first:
        cal = first["channel_centre"][0]
        jobs.append(("combined", base / "channel_centre" / f"cmb_{CENTRE_CH}_{cal['code']}", CENTRE_CH, cal["code"],
                     f["load"]))
    if "peak_output" in want:
        jobs.append(("peak", base / "peak_output" / f"gain7_{PEAK_CH}", PEAK_CH))
    if "standby_leakage" in want:
        jobs.append(("leak", base / "standby_leakage" / "leak_tran"))
    t0 = time.time()
    res = dict(zip([j[0] for j in jobs], ngspice.run_many(_job, jobs, progress="crosscheck simulations")))
    wall = time.time() - t0
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    out = []
    if "ring_frequency" in first:
        cal, f_ring, src = first["ring_frequency"]
        td = metrics.td_pulse_ps(np.asarray(res["line_pulse"]["t"]))
        out.append(ring_pair(f_ring, cal["kappa"], td, note=(
            f"{RING_CH} GHz code {cal['code']}, kappa {cal['kappa']:.6f} (the register, {cal['source']}); f_ring "
            f"{f_ring:.4f} MHz ({src}); pulse td here {td:.3f} ps, so the ring the pulse predicts is "
            f"1/(64 kappa td) = {1e6 / (64 * cal['kappa'] * td):.4f} MHz")))
    if "combined" in res:
        c = res["combined"]
        cal, f_edges = first["channel_centre"]
        if c["n_toggles"] != c["n_expected"]:         # not a pulse of the channel: both pairs fail, said
            print(f"crosscheck: the combined pulse toggled {c['n_toggles']} times, not {c['n_expected']}; its FFT "
                  f"centre is not the channel's (see {base / 'channel_centre'})", flush=True)
            c["f_centre_mhz"] = c["f_line_mhz"] = math.nan
        load = f"load {f['load']}" + (f" {c['cin_ff']:.2f} fF (driver input, measured here)" if c["cin_ff"] else "")
        if "channel_centre" in want:
            out.append(centre_pair(
                "channel_centre", f_edges, c["f_centre_mhz"], c["n_toggles"],
                "line bench 1/(2 mean edge spacing) through the FFT estimator on an ideal burst",
                "FFT centre of the combined pulse (simulated here)",
                note=f"{CENTRE_CH} GHz code {cal['code']}: line bench {f_edges:.2f} MHz ({cal['source']}); FFT centre "
                     f"here {c['f_centre_mhz']:.2f} MHz, {c['n_toggles']} toggles; {load}"))
        if "channel_centre_combiner" in first:
            cr, src = first["channel_centre_combiner"]
            out.append(centre_pair(
                "channel_centre_combiner", c["f_line_mhz"], cr["f_centre_mhz"], c["n_toggles"],
                "FFT centre of the combined pulse (combiner bench)",
                "edge rate of the pulse's windows (simulated here) through the FFT estimator on an ideal burst",
                edges_first=False,
                note=f"{CENTRE_CH} GHz code {cr['code']}: combiner bench {cr['f_centre_mhz']:.2f} MHz ({src}); the "
                     f"windows' edge rate here {c['f_line_mhz']:.2f} MHz; {load}"))
    if "peak" in res:
        p = res["peak"]
        lines = np.array(p["lines_re"]) + 1j * np.array(p["lines_im"])
        vpp, src = first["peak_output"]
        r = peak_pair(vpp, lines, note=(
            f"{PEAK_CH} GHz gain 7: bench {vpp:.2f} mVpp ({src}); here {p['n_periods']} whole periods, harmonics "
            f"1..{N_HARM}, {PEAK_TSTEP} step, this run's own max - min {p['vpp_here_mv']:.2f} mVpp; pad "
            f"{p['pad_c_pf']:.3f} pF || {p['pad_r_ohm']:.0f} ohm"))
        r["note"] += (f"; fundamental 2|A1| {r['fundamental_2a1_mv']:.1f} mV, harmonic bound "
                      f"{r['harmonic_bound_mv']:.1f} mV ({'holds' if r['bound_ok'] else 'BROKEN'})")
        out.append(r)
    if "leak" in res:
        lk = res["leak"]
        i_dc, src = first["standby_leakage"]
        out.append(leak_pair(i_dc, lk["i_na"], note=(
            f"driver standby, vdd + vddo: bench operating point {i_dc:.4f} nA ({src}); power-up transient here "
            f"({lk['n_points']} points), average over {LEAK_WINDOW_US[0]:g}-{LEAK_WINDOW_US[1]:g} us {lk['i_na']:.4f} "
            f"nA ({LEAK_SETTLE_US[0]:g}-{LEAK_SETTLE_US[1]:g} us: {lk['i_settle_na']:.4f} nA); output stage "
            f"{lk['i_out_na']:.4f} nA")))
    if "dbbpsk_shift" in first:
        cal, t, src_l, cr, src_c = first["dbbpsk_shift"]
        e0, e1 = metrics.pulse_edges(DBBPSK_CH)
        out.append(dbbpsk_pair(metrics.shift_ps(t[e0], t[e1]), cr["dbbpsk"]["shift_ps"], DBBPSK_CH, note=(
            f"{DBBPSK_CH} GHz code {cal['code']}: line edges ({src_l}) against XOR toggles ({src_c}); 1/(2 f_ch) "
            f"{metrics.td_target_ps(DBBPSK_CH):.2f} ps")))

    return report(out, form, base, "crosscheck", len(jobs), wall, cpu)


def report(out: list, form: str, base: Path, label: str, n_sims: int, wall: float, cpu) -> list:
    """Write each pair's check record crosscheck:<name> and <base>/<label>.json, and print the pairs (shared by
    galop.crosscheck and galop.crosscheck_full). cpu: resource usage of the children (ru_utime, ru_stime)."""
    for r in out:
        r["form"] = form
        records.check(f"crosscheck:{r['name']}", r["passed"], measured=r["diff"],
                      note=f"{r['a_is']} {r['a']:.6g} vs {r['b_is']} {r['b']:.6g} {r['unit']}: diff "
                           f"{r['diff']:+.4g} (tol {r['tol']:.4g}); {r['note']}")
    base.mkdir(parents=True, exist_ok=True)
    summary = dict(form=form, corner=CORNER, wall_s=round(wall, 1), cpu_s=round(cpu.ru_utime + cpu.ru_stime, 1),
                   workers=ngspice.workers(), pairs=out)
    path = base / f"{label.replace('-', '_')}.json"
    path.write_text(json.dumps(summary, indent=1, default=float))
    shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    print(f"{label} ({form}): {n_sims} simulations in {wall:.0f} s wall, {summary['cpu_s']:.0f} CPU-s "
          f"({ngspice.workers()} workers); {shown}")
    for r in out:
        print(f"  {'PASS' if r['passed'] else 'FAIL'} crosscheck:{r['name']}: {r['a']:.6g} vs {r['b']:.6g} {r['unit']}, "
              f"diff {r['diff']:+.4g} (tol {r['tol']:.4g})\n      {r['note']}")
    return out


def cli(run_fn, label: str, default_form: str, doc: str, argv=None) -> int:
    """The command line of galop.crosscheck and galop.crosscheck_full: exit 2 on bad input, else the unmet
    list's gate over the pairs that disagree."""
    ap = argparse.ArgumentParser(description=doc, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--form", choices=tuple(FORMS), default=default_form,
                    help="whose outputs give the first figures: ci (make test's benches) or full (make's)")
    ap.add_argument("--no-run-missing", action="store_true", help="a missing first figure is an error (no make)")
    ap.add_argument("--only", action="append", help="run only these pairs (development)")
    a = ap.parse_args(argv)
    try:
        out = run_fn(a.form, not a.no_run_missing, a.only)
    except GalopError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return unmet.gate([f"crosscheck:{r['name']}" for r in out if not r["passed"]], who=f"{label} {a.form}")


def main(argv=None) -> int:
    return cli(run, "crosscheck", "ci", __doc__, argv)


if __name__ == "__main__":
    sys.exit(main())
