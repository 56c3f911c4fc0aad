"""The line's sign-off benches: ring table, SAR calibration, pulse edges, Monte Carlo.

  python -m galop.line_bench --form ci      CI: tt/27 whole (the 60-minute CI budget on 2 cores, README),
                                            at the committed codes (tests/cases/line_cal_codes.csv) and
                                            their neighbours: the SAR's answer checked locally; pulses,
                                            MC 3 dies with their own rings (indicative);
                                            and the tuning range's ends where they are worst (END_PAIRS: ff/0 C
                                            3.45 GHz, ss/85 C 4.65 GHz): that channel's committed code, its
                                            neighbours, the next cap segment's end when the code is a range end,
                                            its nominal pulse. ss/0 and ff/85 run in the short form (make sim-short)
  python -m galop.line_bench --form ci --channels 4.05 --mc 0 --no-code-check
                                            a cheap CI form: one channel, the nominal die, the committed code
                                            taken as it is (no neighbour rings, so no freq_step record;
                                            no range-end pair outside --channels): what
                                            the planted starve fault needs (tests/faults/line_starve.patch,
                                            applied to a copy by galop/faults.py; the bench has no fault option)
  python -m galop.line_bench --form short   `make sim-short`: tt/27, ss/0, ff/85 with the whole SAR (ring runs
                                            on demand, kappa characterised at tt/27), MC 20 (10 at ss/ff), and
                                            the SAR at the END_PAIRS
  python -m galop.line_bench --save-codes   copy the short run's codes to tests/cases (`make line-codes`)
  python -m galop.line_bench --end-codes    the SAR at the END_PAIRS only, with the committed kappa; their codes
                                            added to tests/cases (`make line-end-codes`)
  python -m galop.line_bench --form full    `make sim`: all 256 codes x 15 corners, MC 100 at tt
  python -m galop.line_bench --mc 500       `make mc N=500`: Monte Carlo only, at tt/27 C

Writes build/line32/{ring_<form>.csv, sar_<form>.json, pulse_<form>.json}, plots, and
records for the sign-off report (build/records/line32.json). Exits 1 if a row fails.
"""
import argparse
import json
import sys
import threading
import time
from pathlib import Path
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import BUILD, ROOT, GalopError
from . import metrics, ngspice, pdk, pulse, records, ring, unmet
from .hand import CHANNELS_GHZ, FULL_CORNERS, SHORT_CORNERS
from .sar import sar, target_ring_mhz_kappa
from .spec import load as load_spec

OUT = BUILD / "line32"
#: CI form's corners and counts (make test must end within 60 min on 2 cores, README): tt/27 C only (the line's
#: ci form was 27 ring + 26 pulse runs at 3 corners, ~70 CPU-minutes of the budget on session 7's host: the
#: ss/0 and ff/85 rows are in the short form, and on the unmet list as not run in CI); Monte Carlo 3 dies, each
#: with its own ring (its calibration, galop.metrics; the row needs 20: a pass on fewer is indicative,
#: galop.unmet; a fail is a fail); the planted starve fault runs in a patched copy (tests/faults/line_starve.patch:
#: the cheap form above, nominal die; it failed both rows by 7x in sim-short: 14.8 %, 0.66 td). Session 8
#: measured this form at 1546 CPU-s with 4 dies and a faulted seed, 6103
#: CPU-s for all of make test on 2 cores (52 min): every ring or pulse run here is ~90 CPU-s.
CI_CORNERS = [("tt", 27)]
CI_MC_TT, CI_MC_OTHER = 3, 0
#: The tuning range's ends at the corners where they are worst (issue 24): (corner, temp, channel). The slow end
#: (3.45 GHz, the slowest code's reach) is worst at ff/0 C, the fast end (4.65 GHz, the fastest code's) at ss/85 C.
#: Their codes come from the SAR at that corner like every other (`make line-end-codes`: the SAR with the register's
#: kappa, rows added to tests/cases/line_cal_codes.csv); the CI form checks each against its starve neighbours and, at
#: a range end, against the next cap segment's same end (end_check), and runs its nominal pulse: channel_centre,
#: freq_step, edge30_error and dbbpsk_shift of that one channel (no Monte Carlo there: edge_mismatch stays listed).
END_PAIRS = [("ff", 0, 3.45), ("ss", 85, 4.65)]


class Table:
    """Ring results by (corner, temp, code), simulated on first use in a shared process pool."""

    def __init__(self, pool, tag, variant=None):
        self.pool, self.tag, self.variant = pool, tag, variant
        self.fut, self.lock = {}, threading.Lock()

    def submit(self, corner, temp, code):
        key = (corner, temp, code)
        with self.lock:
            if key not in self.fut:
                job = (code, corner, temp, self.tag) + ((self.variant,) if self.variant else ())
                self.fut[key] = self.pool.submit(ring.ring_job, job)
            return self.fut[key]

    def get(self, corner, temp, code):
        return self.submit(corner, temp, code).result()

    def rows(self):
        """Every submitted run, waiting for those still in flight (a segment end submitted for the table but
        not yet read by the SAR was dropped from ring_<tag>.csv before: found by the digital table's regeneration);
        runs that raised are left out (their error is raised where the SAR reads them)."""
        return [f.result() for f in list(self.fut.values()) if f.exception() is None]


KAPPA0 = 1.007    # starting ring-to-pulse ratio for the tt/27 C characterisation (measured 1.005-1.010)


def pulse_td_ps(r) -> float:
    """The pulse-mode stage delay of one run: mean spacing of the usable edges 1..30 (galop.metrics)."""
    return metrics.td_pulse_ps(r["t"])


def _threads(fn, args_list):
    """Run fn(*args) for every args in parallel threads (each waits on pool futures); re-raise the first error."""
    errs = []

    def guard(a):
        try:
            fn(*a)
        except Exception as e:  # noqa: BLE001 - re-raised below
            errs.append(e)

    ths = [threading.Thread(target=guard, args=(a,)) for a in args_list]
    for t in ths:
        t.start()
    for t in ths:
        t.join()
    if errs:
        raise errs[0]


def characterise_kappa(pool, tab: Table, tag, tol_rf_mhz=12.0) -> dict:
    """kappa_ch = T_ring / (64 td_pulse) at the channel's tt/27 C code, per channel (in parallel): SAR with
    the current kappa, a nominal pulse at the code found, kappa from the two; again until the code repeats
    (<= 3 passes). This is the characterisation that fills the target-count register (one value per channel)."""
    kappa = {}

    def one(ch):
        k, seen = KAPPA0, set()
        for _ in range(3):
            res = sar(lambda code: tab.get("tt", 27, code)["f_ring_mhz"], target_ring_mhz_kappa(ch, k),
                      tol_rf_mhz / 32)
            if res.code in seen:
                break
            seen.add(res.code)
            row = tab.get("tt", 27, res.code)
            pr = pool.submit(pulse.pulse_job, (res.code, "tt", 27, tag, 0, dict(td_ps=row["td_stage_ps"] * 1.05))).result()
            k = row["td_ring_ps"] / pulse_td_ps(pr)
            print(f"  kappa {ch} GHz (tt/27 C): code {res.code} after {len(res.visited)} ring runs, T_ring/64 "
                  f"{row['td_ring_ps']:.2f} ps, pulse td {pulse_td_ps(pr):.2f} ps -> kappa {k:.4f}", flush=True)
        kappa[ch] = k

    _threads(one, [(ch,) for ch in CHANNELS_GHZ])
    return {ch: kappa[ch] for ch in CHANNELS_GHZ}


def calibrate(tab: Table, corners, kappa: dict, tol_rf_mhz=12.0, pairs=None) -> list:
    """SAR per (corner, channel) in parallel threads; each step waits for its ring simulation. Target:
    f_ch/32/kappa_ch (the register value from tt/27 C). The early-stop window is 12 MHz (RF), half the 25 MHz
    row. The centre itself is judged later on the pulse at the code found (line_rows); here the step is the
    ring-estimated f_RF = 32 kappa_ch f_ring between the code and its neighbours in the segment."""
    pairs = pairs or [(c, t, ch) for (c, t) in corners for ch in CHANNELS_GHZ]
    out = [None] * len(pairs)

    def chain(i, c, t, ch):
        tgt = target_ring_mhz_kappa(ch, kappa[ch])
        res = sar(lambda code: tab.get(c, t, code)["f_ring_mhz"], tgt, tol_rf_mhz / 32)
        code = res.code
        seg = code & ~63
        nb = [n for n in (code - 1, code + 1) if seg <= n <= seg + 63]
        row = tab.get(c, t, code)
        f_est = 32 * row["f_ring_mhz"] * kappa[ch]
        step = metrics.freq_step_mhz(f_est, [32 * tab.get(c, t, n)["f_ring_mhz"] * kappa[ch] for n in nb])
        out[i] = dict(corner=c, temp=t, channel_ghz=ch, code=code, visited=len(res.visited),
                      f_ring_mhz=res.f_ring_mhz, target_ring_mhz=tgt, kappa=kappa[ch], f_est_mhz=f_est,
                      step_mhz=step, td_stage_ps=row["td_stage_ps"], td_ring_ps=row["td_ring_ps"],
                      td_cal_ps=metrics.td_cal_ring_ps(row["td_ring_ps"], kappa[ch]))
        print(f"  SAR {c}/{t}C {ch} GHz: code {code} ({code >> 6}:{code & 63}) after {len(res.visited)} ring runs, "
              f"ring estimate {f_est / 1e3:.4f} GHz, step {step:.1f} MHz", flush=True)

    _threads(chain, [(i, c, t, ch) for i, (c, t, ch) in enumerate(pairs)])
    return out


def die_rings(pool, code, corner, temp, tag, seeds, variant=None) -> dict:
    """{seed: future of that Monte Carlo die's ring at the code} (ring.ring_job with its mismatch seed): the ring
    that calibrates that die (galop.metrics: td_cal_die)."""
    return {s: pool.submit(ring.ring_job, (code, corner, temp, tag, dict(variant or {}, seed=s))) for s in seeds}


def attach_die_ring(p: dict, fut, kappa: float) -> dict:
    """Put the die's own calibration (td_cal_die_ps) on a pulse result; a ring that fails marks the die failed."""
    try:
        p["td_ring_die_ps"] = fut.result()["td_ring_ps"]      # also the ring's Monte Carlo sign (galop.mc_dies)
        p["td_cal_die_ps"] = metrics.td_cal_ring_ps(p["td_ring_die_ps"], kappa)
    except GalopError as e:
        print(f"  ring of MC seed {p['seed']} at {p['corner']}/{p['temp']}C code {p['code']} FAILED, the die is "
              f"excluded: {str(e)[:160]}", flush=True)
        p["failed"] = f"ring: {e}"
    return p


def run_pulses(pool, cal, corners, n_mc_tt, n_mc_other, tag, variant=None):
    """Nominal pulses (2 ps step) at every calibrated code; Monte Carlo at the 4.05 GHz code of each corner
    at the MC step (pulse.TSTEP_MC) with a seed-0 reference at that step, and each Monte Carlo die's ring at
    the code (its own calibration: td_cal_die_ps on its pulse result)."""
    jobs, rings = [], {}
    for r in cal:
        v = dict(td_ps=r["td_stage_ps"] * 1.05, **(variant or {}))
        jobs.append((r["code"], r["corner"], r["temp"], tag, 0, v))
        if r["channel_ghz"] == 4.05:
            n = n_mc_tt if (r["corner"], r["temp"]) == ("tt", 27) else n_mc_other
            vm = dict(v, tstep=pulse.TSTEP_MC)
            jobs += [(r["code"], r["corner"], r["temp"], tag, s, vm) for s in range(0, n + 1)]
    t0 = time.time()
    futs = [pool.submit(pulse.pulse_job, j) for j in jobs]
    for r in cal:
        if r["channel_ghz"] == 4.05:
            n = n_mc_tt if (r["corner"], r["temp"]) == ("tt", 27) else n_mc_other
            for s, f in die_rings(pool, r["code"], r["corner"], r["temp"], tag, range(1, n + 1), variant).items():
                rings[(r["corner"], r["temp"], r["code"], s)] = (f, r["kappa"])
    res = []
    for i, (j, f) in enumerate(zip(jobs, futs)):
        try:
            res.append(f.result())
            key = (j[1], j[2], j[0], j[4])
            if j[4] > 0 and key in rings:
                attach_die_ring(res[-1], *rings[key])
        except GalopError as e:
            if j[4] == 0:           # a nominal run must converge
                raise
            # A Monte Carlo seed whose operating point is NaN on every node (seen: ss/0 C seed 10, tt/27 C seed 7
            # in session 2; KLU, gmin and itl1 do not help): a model-evaluation failure of the kit's mismatch
            # sample, not a circuit state. Listed, excluded, and counted: too many fail the bench (line_rows).
            print(f"  MC seed {j[4]} at {j[1]}/{j[2]}C code {j[0]} FAILED and is excluded: {str(e)[:160]}", flush=True)
            res.append(dict(code=j[0], corner=j[1], temp=j[2], seed=j[4], tstep=j[5].get("tstep", pulse.TSTEP),
                            failed=str(e)))
        if (i + 1) % max(1, len(futs) // 10) == 0 or i + 1 == len(futs):
            print(f"  pulse/Monte Carlo {tag}: {i + 1}/{len(futs)} runs", flush=True)
    print(f"  pulse {tag}: {len(res)} runs and {len(rings)} Monte Carlo die rings in {time.time() - t0:.0f} s")
    return res


def nominal_of(cal_row, pulses, tstep=None):
    """The nominal (seed 0) pulse at a calibration row's code and corner, at the bench step (or tstep)."""
    tstep = tstep or pulse.TSTEP
    return next(p for p in pulses if p["code"] == cal_row["code"] and p["seed"] == 0 and p["tstep"] == tstep
                and "failed" not in p and (p["corner"], p["temp"]) == (cal_row["corner"], cal_row["temp"]))


def centre_of(cal_row, pulses) -> dict:
    """The channel centre as the pulse sees it (galop.metrics.centre_mhz: 1/(2 td_pulse), td_pulse = mean edge
    spacing of the nominal pulse at the calibrated code); error against the channel."""
    nom = nominal_of(cal_row, pulses)
    f = metrics.centre_mhz(nom["t"])
    return dict(td_pulse_ps=metrics.td_pulse_ps(nom["t"]), f_centre_mhz=f,
                error_mhz=metrics.centre_error_mhz(f, cal_row["channel_ghz"]))


def line_rows(cal, pulses, corners) -> dict:
    """Per corner: the five line rows (worst over channels, and over MC runs where run), by the definitions of
    galop/metrics.py. Fills each cal row with its pulse centre and its nominal pulse's edge30 and DB-BPSK.
    edge30_error against td_cal (the td the chip's calibration sets: T_ring(code) / (64 kappa_reg), cal row
    'td_cal_ps'), dbbpsk_shift against 1/(2 f_ch): each channel's nominal pulse, and the Monte Carlo runs at
    the 4.05 GHz code (their 5 ps times scaled to the 2 ps axis by metrics.step_scale)."""
    out = {}
    for r in cal:
        if (r["corner"], r["temp"]) in corners:
            r.update(centre_of(r, pulses))
            nom = nominal_of(r, pulses)
            r["edge30_nominal_td"] = metrics.edge30_error_td([nom], r["td_cal_ps"])
            r["dbbpsk_nominal_pct"] = metrics.dbbpsk_edges_pct([nom], r["channel_ghz"])
    for (c, t) in corners:
        cc = [r for r in cal if (r["corner"], r["temp"]) == (c, t)]
        pp = [p for p in pulses if (p["corner"], p["temp"]) == (c, t)]
        code405 = next(r for r in cc if r["channel_ghz"] == 4.05)
        mc_all = [p for p in pp if p["code"] == code405["code"] and p["tstep"] == pulse.TSTEP_MC]   # incl. seed-0 ref
        ref = [p for p in mc_all if p["seed"] == 0 and "failed" not in p]
        mc = [p for p in mc_all if p["seed"] > 0 and "failed" not in p]
        e30 = max(r["edge30_nominal_td"] for r in cc)
        db = max(r["dbbpsk_nominal_pct"] for r in cc)
        e30_mc = db_mc = scale = dies = None
        if ref and mc:
            # each die as its own ring calibrates it (metrics.die_scale), on the 2 ps axis (metrics.step_scale)
            scale = metrics.step_scale(nominal_of(code405, pulses), ref[0])
            dies = [metrics.die_scale(code405["td_cal_ps"], p["td_cal_die_ps"], scale) for p in mc]
            e30_mc = metrics.edge30_error_td(mc, code405["td_cal_ps"], dies)
            db_mc = metrics.dbbpsk_edges_pct(mc, 4.05, dies)
            e30, db = max(e30, e30_mc), max(db, db_mc)
        out[(c, t)] = dict(
            mc_sign=mc_signs(code405, ref, mc),
            channel_centre=max(abs(r["error_mhz"]) for r in cc),
            freq_step=None if any(r["step_mhz"] is None for r in cc) else max(r["step_mhz"] for r in cc),
            # the Monte Carlo dies (seeds >= 1); the nominal die alone when none ran (its systematic spread)
            edge_mismatch=metrics.edge_mismatch_pct(mc or ref),
            edge30_error=e30,
            dbbpsk_shift=db,
            edge30_mc=e30_mc, dbbpsk_mc=db_mc, step_scale=scale,
            die_offsets_pct=None if dies is None else [100 * (scale / d - 1) for d in dies],
            n_mc=len(mc),
            mc_failed=[p["seed"] for p in mc_all if "failed" in p])
    return out


def mc_signs(cal_row, ref, mc) -> list:
    """The sign that the Monte Carlo dies differ (galop.mc_dies, issue 23), [(what, sign)]: the pulses' per-stage
    delays (edges 1..30) of each die against the nominal die of the same deck and step (the seed-0 run at
    pulse.TSTEP_MC) and against each other; each die's ring period against the nominal ring at the code (the
    table's, same step) and against each other. Empty when no die ran."""
    if not mc:
        return []
    from . import mc_dies
    sp = mc_dies.pelgrom_sigma_pct("line")
    out = [("pulse per-stage delays", mc_dies.sign({p["seed"]: metrics.stage_delays(p["t"]) for p in mc},
                                                   metrics.stage_delays(ref[0]["t"]) if ref else None, sp))]
    rings = {p["seed"]: p["td_ring_die_ps"] for p in mc if "td_ring_die_ps" in p}
    if rings:
        out.append(("ring period", mc_dies.sign(rings, cal_row.get("td_ring_ps"), sp / mc_dies.RING_TRAVERSALS ** 0.5,
                                                normalized=False)))
    return out


def _fmt(v, f=".1f") -> str:
    """A figure, or '-' where this form did not measure it (freq_step under --no-code-check)."""
    return "-" if v is None else format(v, f)


def check_rows(rows_by_corner, spec) -> list:
    fails = []
    for (c, t), rows in rows_by_corner.items():
        for name, v in rows.items():
            if name in spec and v is not None and not spec[name].passes(v):
                fails.append(f"{name} {c}/{t}C = {v:.4g} (limit {spec[name].direction}{spec[name].limit:g})")
    return fails


def plot_hist(pulses, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    mc = [p for p in pulses if p["seed"] > 0 and "failed" not in p]
    if not mc:
        return
    d = np.concatenate([pulse.stage_delays(p["t"]) / pulse.stage_delays(p["t"]).mean() for p in mc])
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=90)
    ax.hist(100 * (d - 1), bins=40, color="tab:blue", alpha=0.8)
    ax.axvline(-2, color="r", ls=":")
    ax.axvline(2, color="r", ls=":")
    ax.set_xlabel("stage delay deviation from the die mean (%)")
    ax.set_ylabel("count")
    ax.set_title(f"{title}: {len(mc)} runs, sigma {100 * d.std(ddof=1):.2f} %", fontsize=9)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


CODES_CASE = ROOT / "tests" / "cases" / "line_cal_codes.csv"


def save_codes(sar_json: Path, out: Path = CODES_CASE, merge: bool = False) -> Path:
    """Commit-able copy of a short/full run's calibration (corner, temp, channel, code, kappa) for the CI form.
    merge: keep the committed rows of every (corner, temp, channel) the run did not calibrate (`make line-end-codes`
    adds the range-end pairs to the short run's codes)."""
    if not sar_json.is_file():
        raise GalopError(f"{sar_json}: no SAR result; run `make sim-short` first")
    cal = json.loads(sar_json.read_text())["cal"]
    rows = {(r["corner"], int(r["temp"]), r["channel_ghz"]): (r["code"], r["kappa"]) for r in cal}
    if merge and out.is_file():
        for r in load_codes(out):
            rows.setdefault((r["corner"], r["temp"], r["channel_ghz"]), (r["code"], r["kappa"]))
    rows = sorted(k + v for k, v in rows.items())
    out.write_text("corner,temp,channel_ghz,code,kappa\n" + "".join(f"{c},{t},{ch},{code},{k:.6f}\n"
                                                                   for c, t, ch, code, k in rows))
    print(f"wrote {out} ({len(rows)} rows from {sar_json})")
    return out


def load_codes(path: Path = CODES_CASE) -> list:
    if not path.is_file():
        raise GalopError(f"{path}: committed calibration codes missing; run `make sim-short line-codes`")
    out = []
    for n, line in enumerate(path.read_text().splitlines()[1:], start=2):
        try:
            c, t, ch, code, k = line.split(",")
            out.append(dict(corner=pdk.check_corner(c, f"{path}:{n}"), temp=int(t), channel_ghz=float(ch),
                            code=int(code), kappa=float(k)))
        except ValueError as e:
            raise GalopError(f"{path}:{n}: malformed row ({e}); regenerate with `make sim-short line-codes`") from None
    return out


def verify_codes(tab: Table, rows: list, check: bool = True) -> list:
    """CI form of the SAR: the committed code must still be the SAR's answer locally: among the code and its
    segment neighbours it is the nearest to the target, and the target lies between the neighbours (or the
    code is a segment end). Stale codes (a design change since `make line-codes`) fail with that hint.
    check=False (--no-code-check, a cheap form): the code is taken as committed, no neighbour is simulated
    and its step is not known (step_mhz None: no freq_step record)."""
    out, stale = [], []

    def one(r):
        c, t, ch, code, k = r["corner"], r["temp"], r["channel_ghz"], r["code"], r["kappa"]
        tgt = target_ring_mhz_kappa(ch, k)
        seg = code & ~63
        nb = [n for n in (code - 1, code + 1) if seg <= n <= seg + 63] if check else []
        f = {n: tab.get(c, t, n)["f_ring_mhz"] for n in [code] + nb}
        nearest = min(f, key=lambda n: abs(f[n] - tgt))
        lo, hi = min(f.values()), max(f.values())
        ends = (code & 63) in (0, 63)
        if check and (nearest != code or not (lo <= tgt <= hi or ends)):
            stale.append(f"{c}/{t}C {ch} GHz code {code}")
        row = tab.get(c, t, code)
        f_est = 32 * row["f_ring_mhz"] * k
        out.append(dict(corner=c, temp=t, channel_ghz=ch, code=code, visited=len(f), f_ring_mhz=row["f_ring_mhz"],
                        target_ring_mhz=tgt, kappa=k, f_est_mhz=f_est, td_stage_ps=row["td_stage_ps"],
                        td_ring_ps=row["td_ring_ps"], td_cal_ps=metrics.td_cal_ring_ps(row["td_ring_ps"], k),
                        step_mhz=metrics.freq_step_mhz(f_est, [32 * f[n] * k for n in nb]) if check else None))
        print(f"  code check {c}/{t}C {ch} GHz: code {code}, ring estimate {f_est / 1e3:.4f} GHz, neighbours "
              + ", ".join(f"{n}: {32 * f[n] * k / 1e3:.4f}" for n in nb) + (" (STALE)" if nearest != code else ""),
              flush=True)

    _threads(one, [(r,) for r in rows])
    if stale:
        raise GalopError(f"{CODES_CASE}: codes no longer the SAR's answer ({'; '.join(stale)}); the design changed: "
                         "run `make sim-short line-codes` (the range-end pairs alone: `make line-end-codes`) and commit "
                         "the new codes")
    return out


#: The tuning range's two ends (galop.sar: cap setting 3 = most capacitance, starve 0 = least current): the slowest
#: code 3:0 and the fastest 0:63. Each is checked against the next cap segment's same end (end_check).
SLOWEST, FASTEST = 3 << 6 | 0, 0 << 6 | 63


def end_check(tab: Table, r: dict) -> dict:
    """Whether a calibrated row's channel lies beyond the tuning range: its code is the range's slowest (fastest)
    code and the ring there is still faster (slower) than the target. The claim 'no code reaches it' rests on the
    ring falling with the starve code inside a segment (verify_codes checks the starve neighbour) and with the cap
    setting at the same starve code: the next cap segment's same end (code 128 beside 192, 127 beside 63) is
    simulated and must lie on the far side, else the range's end is not where the SAR's rule assumes (GalopError).
    Sets r['beyond'] ('slow end' | 'fast end' | '') and r['end_neighbour'] (code, ring estimate MHz)."""
    c, t, code, tgt = r["corner"], r["temp"], r["code"], r["target_ring_mhz"]
    r["beyond"], r["end_neighbour"] = "", None
    if code == SLOWEST and r["f_ring_mhz"] > tgt:
        other, side = code - 64, "slow end"
    elif code == FASTEST and r["f_ring_mhz"] < tgt:
        other, side = code + 64, "fast end"
    else:
        return r
    f_other = tab.get(c, t, other)["f_ring_mhz"]
    r["end_neighbour"] = (other, 32 * f_other * r["kappa"])
    if (side == "slow end" and f_other <= r["f_ring_mhz"]) or (side == "fast end" and f_other >= r["f_ring_mhz"]):
        raise GalopError(f"{c}/{t}C {r['channel_ghz']} GHz: code {other} ({32 * f_other * r['kappa']:.1f} MHz) is not on "
                         f"the far side of the range end {code} ({r['f_est_mhz']:.1f} MHz): the ring is not monotonic in "
                         "the cap setting, so the SAR's range ends (galop.sar) do not hold; run `make sim-short` and read "
                         "ring_line_short.csv")
    r["beyond"] = side
    print(f"  range end {c}/{t}C {r['channel_ghz']} GHz: code {code} ({r['f_est_mhz']:.1f} MHz ring estimate) is the "
          f"{side}; next segment's {other}: {32 * f_other * r['kappa']:.1f} MHz: the channel lies beyond the range",
          flush=True)
    return r


def end_rows(end_cal: list, pulses: list) -> dict:
    """The rows of each range-end pair (one channel at its corner) from its nominal pulse and its ring neighbours:
    {(corner, temp, channel): {row: figure}}. One channel of three: a figure that fails is a fail of the row (the
    row is the worst over the channels); a pass proves nothing about the other two (main records only the fails)."""
    out = {}
    for r in end_cal:
        r.update(centre_of(r, pulses))
        nom = nominal_of(r, pulses)
        out[(r["corner"], r["temp"], r["channel_ghz"])] = dict(
            channel_centre=abs(r["error_mhz"]), freq_step=r["step_mhz"],
            edge30_error=metrics.edge30_error_td([nom], r["td_cal_ps"]),
            dbbpsk_shift=metrics.dbbpsk_edges_pct([nom], r["channel_ghz"]))
    return out


def end_records(end_cal: list, ends_by: dict, spec) -> tuple:
    """(records, passes, fails) of the range-end pairs: a row figure that fails its limit is recorded (the row is the
    worst over the three channels, so one channel's fail is the row's fail, at least this figure); a pass is printed
    only (one channel of three proves nothing about the row; its cell stays on spec/unmet.csv)."""
    recs, passes, fails = [], [], []
    for r in end_cal:
        c, t, ch = r["corner"], r["temp"], r["channel_ghz"]
        where = (f"{ch} GHz only (a range-end pair of galop.line_bench.END_PAIRS; the CI and short forms run no other "
                 f"channel at this corner): code {r['code']} ({r['code'] >> 6}:"
                 f"{r['code'] & 63}), pulse centre {r['f_centre_mhz']:.1f} MHz")
        if r["beyond"]:
            nb_code, nb_f = r["end_neighbour"]
            where += (f"; code {r['code']} is the range's {r['beyond']} (starve neighbour and next cap segment's code "
                      f"{nb_code}, {nb_f:.1f} MHz ring estimate, lie on the far side): NO code reaches {ch} GHz here")
        for name, v in ends_by[(c, t, ch)].items():
            if spec[name].passes(v):
                passes.append(f"{name} {c}/{t}C {ch} GHz = {v:.4g} (limit {spec[name].direction}{spec[name].limit:g}): "
                              "pass on this channel, not a record of the row")
                continue
            fails.append(f"{name} {c}/{t}C = {v:.4g} at {ch} GHz (limit {spec[name].direction}{spec[name].limit:g})"
                         + (f": no code reaches {ch} GHz at {c}/{t}C" if r["beyond"] and name == "channel_centre" else ""))
            recs.append(records.record(name, c, t, v, note=f"worst over channels >= this figure: {where}",
                                       mc_runs=0 if name in ("edge_mismatch", "edge30_error") else None))
    return recs, passes, fails


def end_codes(pairs=None) -> int:
    """The SAR (galop.sar, as the chip runs it) at each range-end pair with the target-count register's kappa (the
    committed tt/27 C characterisation); its answer, the nearest code it found (the range's end code when the channel
    lies beyond the range), goes into tests/cases/line_cal_codes.csv beside the short run's codes."""
    pairs = pairs or END_PAIRS
    kappa = {r["channel_ghz"]: r["kappa"] for r in load_codes() if (r["corner"], r["temp"]) == ("tt", 27)}
    if set(kappa) != set(CHANNELS_GHZ):
        raise GalopError(f"{CODES_CASE}: no tt/27 C kappa for every channel; run `make sim-short line-codes` first")
    OUT.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    with ProcessPoolExecutor(max_workers=ngspice.workers()) as pool:
        tab = Table(pool, "line_end")
        cal = calibrate(tab, [], kappa, pairs=pairs)
        rows_ring = tab.rows()
    ring.write_csv(rows_ring, OUT / "ring_line_end.csv")
    js = OUT / "sar_line_end.json"
    js.write_text(json.dumps(dict(kappa={str(k): v for k, v in kappa.items()}, cal=cal), indent=1))
    print(f"line-end-codes: {len(rows_ring)} ring runs in {time.time() - t0:.0f} s")
    save_codes(js, merge=True)
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--form", choices=("ci", "short", "full"), default="short",
                    help="ci: committed codes checked locally (tests/cases/line_cal_codes.csv) instead of the SAR")
    ap.add_argument("--save-codes", action="store_true", help="copy the short run's codes to tests/cases")
    ap.add_argument("--mc", type=int, default=None, help="Monte Carlo runs at tt (default 20 short, 100 full)")
    ap.add_argument("--mc-only", action="store_true", help="only the Monte Carlo at tt/27 C (make mc)")
    ap.add_argument("--end-codes", action="store_true",
                    help="the SAR at the range-end pairs (END_PAIRS) with the committed register kappa; rows added to "
                         "tests/cases/line_cal_codes.csv (make line-end-codes)")
    ap.add_argument("--channels", default=None,
                    help="ci form: only these channels (GHz, comma-separated; a cheap form)")
    ap.add_argument("--no-code-check", action="store_true",
                    help="ci form: take the committed codes as they are (no neighbour rings, no freq_step record)")
    a = ap.parse_args(argv)
    if a.save_codes:
        try:
            save_codes(OUT / "sar_line_short.json")
        except GalopError as e:
            print(f"error: {e}", file=sys.stderr)
            return 2
        return 0
    if a.end_codes:
        try:
            return end_codes()
        except GalopError as e:
            print(f"error: {e}", file=sys.stderr)
            return 2
    t_start = time.time()
    spec = load_spec()
    full = a.form == "full"
    corners = FULL_CORNERS if full else CI_CORNERS if a.form == "ci" else SHORT_CORNERS
    if a.mc_only:
        corners = [("tt", 27)]
    n_mc = a.mc if a.mc is not None else (100 if full else CI_MC_TT if a.form == "ci" else 20)
    n_mc_other = 0 if a.mc_only else (20 if full else 10 if a.form == "short" else CI_MC_OTHER)
    tag = f"line_{a.form}" if not a.mc_only else f"line_mc{n_mc}"
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        with ProcessPoolExecutor(max_workers=ngspice.workers()) as pool:
            tab = Table(pool, tag)
            t0 = time.time()
            if full and not a.mc_only:
                for (c, t) in corners:          # the whole table, all 256 codes per corner
                    for code in range(256):
                        tab.submit(c, t, code)
                n = len(tab.fut)
                for i, f in enumerate(list(tab.fut.values())):
                    f.result()
                    if (i + 1) % 64 == 0:
                        print(f"  ring table: {i + 1}/{n} runs ({time.time() - t0:.0f} s)", flush=True)
            if a.form == "short" and not a.mc_only:   # segment ends: the digital SAR model needs them
                for (c, t) in corners:
                    for code in (0, 63, 64, 127, 128, 191, 192, 255):
                        tab.submit(c, t, code)
            # the range-end pairs at corners this form does not calibrate whole (issue 24: ff/0 C slow end, ss/85 C
            # fast end; the full form's SAR runs every corner)
            ends = [] if a.mc_only else [e for e in END_PAIRS if (e[0], e[1]) not in corners]
            if a.form == "ci":
                chs = None if a.channels is None else {float(x) for x in a.channels.split(",")}
                ends = [e for e in ends if chs is None or e[2] in chs]      # a cheap form's channels only
                committed = load_codes()
                end_rows_in = [r for r in committed if (r["corner"], r["temp"], r["channel_ghz"]) in ends]
                missing = set(ends) - {(r["corner"], r["temp"], r["channel_ghz"]) for r in end_rows_in}
                if missing:
                    raise GalopError(f"{CODES_CASE}: no committed code for the range-end pair(s) "
                                     f"{sorted(missing)}; run `make line-end-codes` and commit the file")
                if not a.no_code_check:
                    for r in end_rows_in:       # the next segment's same end, wanted if the code is a range end
                        if r["code"] in (SLOWEST, FASTEST):
                            tab.submit(r["corner"], r["temp"], r["code"] - 64 if r["code"] == SLOWEST else r["code"] + 64)
                both = verify_codes(tab, [r for r in committed if (r["corner"], r["temp"]) in corners
                                          and (chs is None or r["channel_ghz"] in chs)] + end_rows_in,
                                    check=not a.no_code_check)
                cal = [r for r in both if (r["corner"], r["temp"]) in corners]
                end_cal = [r for r in both if (r["corner"], r["temp"]) not in corners]
                if not cal:
                    raise GalopError(f"{CODES_CASE}: no committed code for channels {a.channels}; use 3.45, 4.05, 4.65")
                if end_cal and a.no_code_check:
                    raise GalopError("galop/line_bench.py: --no-code-check leaves the range-end pairs without their "
                                     "neighbours (END_PAIRS needs them); give --channels without 3.45 and 4.65")
                kappa = {r["channel_ghz"]: r["kappa"] for r in cal if (r["corner"], r["temp"]) == ("tt", 27)}
                end_tab = tab
            else:
                kappa = characterise_kappa(pool, tab, tag)
                cal = calibrate(tab, corners, kappa)
                # the range ends' rings in their own table (ring_line_end.csv, as make line-end-codes): ring_line_short.csv
                # stays the three whole corners the digital SAR table is made from (galop/digital.py)
                end_tab = Table(pool, "line_end")
                end_cal = calibrate(end_tab, [], kappa, pairs=ends) if ends else []
            for r in end_cal:
                end_check(end_tab, r)
            if end_tab is not tab and end_cal:
                ring.write_csv(end_tab.rows(), OUT / "ring_line_end.csv")
            # the range-end pairs' nominal pulses, submitted first (a handful of runs)
            end_futs = [pool.submit(pulse.pulse_job, (r["code"], r["corner"], r["temp"], tag, 0,
                                                      dict(td_ps=r["td_stage_ps"] * 1.05))) for r in end_cal]
            print("  target-count register: kappa " + ", ".join(f"{ch} GHz {k:.4f}" for ch, k in kappa.items()))
            t_ring = time.time() - t0
            rows_ring = tab.rows()
            ring.write_csv(rows_ring, OUT / f"ring_{tag}.csv")
            ring.plot(rows_ring, OUT / f"f_vs_code_{tag}.png", f"line32 ring: f_RF = 32 f_ring ({a.form} form)")
            pulses = run_pulses(pool, cal, corners, n_mc, n_mc_other, tag)
            rows = line_rows(cal, pulses, corners)
            end_pulses = [f.result() for f in end_futs]
            ends_by = end_rows(end_cal, end_pulses)
            pulses += end_pulses
    except GalopError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    recs = []
    for (c, t), rr in rows.items():
        n_fail, n_all = len(rr["mc_failed"]), rr["n_mc"] + len(rr["mc_failed"])
        # fixed, counted exclusion rule (no wall clock is involved since ngspice runs have no timeout): up to
        # 10 % of the seeds may fail their operating point and are listed; more make the Monte Carlo rows
        # invalid (FAIL), because the figure no longer describes the population
        bad_mc = (f"{n_fail} of {n_all} Monte Carlo seeds failed to converge ({rr['mc_failed']}), more than 10 %"
                  if n_fail > 0.1 * max(1, n_all) else "")
        cc = [r for r in cal if (r["corner"], r["temp"]) == (c, t)]
        defs = dict(
            channel_centre="|f_centre - f_ch|, f_centre = 1/(2 mean spacing of edges 1..30) of the nominal pulse; "
                           + ", ".join(f"{r['channel_ghz']} GHz {r['error_mhz']:+.1f}" for r in cc),
            freq_step="ring estimate 32 kappa f_ring to the starve neighbours; "
                      + ", ".join(f"{r['channel_ghz']} GHz {_fmt(r['step_mhz'])}" for r in cc),
            edge_mismatch="sigma of the stage delays (edges 1..30), each die against its own mean",
            edge30_error="worst |(t_k - t_1) - (k-1) td_cal| / td_cal, td_cal = T_ring(code)/(64 kappa_reg); nominal "
                         + ", ".join(f"{r['channel_ghz']} GHz {r['edge30_nominal_td']:.3f} (td_cal {r['td_cal_ps']:.2f} "
                                     f"ps, pulse td {r['td_pulse_ps']:.2f})" for r in cc)
                         + (f"; MC at 4.05 GHz {rr['edge30_mc']:.3f} (each die calibrated by its own ring)"
                            if rr["edge30_mc"] is not None else ""),
            dbbpsk_shift="|mean(t_R1 - t_R0) - 1/(2 f_ch)| / (1/(2 f_ch)) on the R0/R1 edges; nominal "
                         + ", ".join(f"{r['channel_ghz']} GHz {r['dbbpsk_nominal_pct']:.2f}" for r in cc)
                         + (f"; MC at 4.05 GHz {rr['dbbpsk_mc']:.2f}" if rr["dbbpsk_mc"] is not None else ""))
        for name in ("channel_centre", "freq_step", "edge_mismatch", "edge30_error", "dbbpsk_shift"):
            if rr[name] is None:        # freq_step under --no-code-check: not measured, no record
                print(f"  {name} {c}/{t}C: not measured in this form (--no-code-check), no record")
                continue
            mc_row = name in ("edge_mismatch", "edge30_error", "dbbpsk_shift")
            note = ((f"{rr['n_mc']} MC runs" + (f" (seeds {rr['mc_failed']} failed to converge, excluded)"
                                                if rr["mc_failed"] else "") + "; ") if mc_row else "") + defs[name]
            recs.append(records.record(name, c, t, rr[name], note=note, invalid=bad_mc if mc_row else "",
                                       mc_runs=rr["n_mc"] if mc_row else None))
    end_recs, end_passes, end_fails = end_records(end_cal, ends_by, spec)
    recs += end_recs
    if not a.mc_only:
        records.write("line32", recs)
    else:
        records.write(f"line32_mc{n_mc}", [r for r in recs if r["row"] in ("edge_mismatch", "edge30_error", "dbbpsk_shift")])
        rr = rows[("tt", 27)]
        records.check(f"mc:line{n_mc}", not any(r.get("invalid") for r in recs), measured=rr["n_mc"],
                      note=f"{rr['n_mc']} Monte Carlo runs at tt/27 C done (seeds 1..{n_mc}; failed: {rr['mc_failed']})")
    (OUT / f"sar_{tag}.json").write_text(json.dumps(dict(kappa={str(k): v for k, v in kappa.items()}, cal=cal + end_cal),
                                                    indent=1))
    (OUT / f"pulse_{tag}.json").write_text(json.dumps(pulses))
    plot_hist(pulses, OUT / f"mc_hist_{tag}.png", f"line32 stage delay, tt/27 C, {a.form}")
    wall = time.time() - t_start
    for r in cal:
        print(f"  {r['corner']}/{r['temp']}C {r['channel_ghz']} GHz: code {r['code']} ({r['code'] >> 6}:{r['code'] & 63}), "
              f"pulse td {r['td_pulse_ps']:.2f} ps -> centre {r['f_centre_mhz']:.1f} MHz, error {r['error_mhz']:+.1f} "
              f"(limit +/-{spec['channel_centre'].limit:g}), step {_fmt(r['step_mhz'])} MHz (limit {spec['freq_step'].limit:g}); "
              f"td_cal {r['td_cal_ps']:.2f} ps (1/(2 f_ch) {metrics.td_target_ps(r['channel_ghz']):.2f}): edge30 "
              f"{r['edge30_nominal_td']:.4f} td, DB-BPSK {r['dbbpsk_nominal_pct']:.3f} % (nominal pulse)")
    print(f"line32 {a.form}: ring+SAR {t_ring:.0f} s, total {wall:.0f} s on {ngspice.workers()} workers")
    print(f"{'corner':8s} {'centre MHz':>11s} {'step MHz':>9s} {'mismatch %':>11s} {'edge30 td':>10s} {'dbbpsk %':>9s} {'MC':>4s}")
    for (c, t), rr in rows.items():
        print(f"{c + '/' + str(t):8s} {rr['channel_centre']:11.1f} {_fmt(rr['freq_step'], '9.1f')} {rr['edge_mismatch']:11.3f} "
              f"{rr['edge30_error']:10.4f} {rr['dbbpsk_shift']:9.3f} {rr['n_mc']:4d}"
              + (f"   (Monte Carlo at 4.05 GHz, each die calibrated by its own ring: edge30 {rr['edge30_mc']:.4f} td, "
                 f"DB-BPSK {rr['dbbpsk_mc']:.3f} %; 5 ps -> 2 ps step scale {rr['step_scale']:.5f}; the dies' ring "
                 f"offsets " + " ".join(f"{x:+.2f}" for x in rr["die_offsets_pct"]) + " %)"
                 if rr["edge30_mc"] is not None else ""))
    for r in end_cal:
        e = ends_by[(r["corner"], r["temp"], r["channel_ghz"])]
        print(f"  range end {r['corner']}/{r['temp']}C {r['channel_ghz']} GHz: code {r['code']} ({r['code'] >> 6}:"
              f"{r['code'] & 63}){' [' + r['beyond'] + ', beyond reach]' if r['beyond'] else ''}: pulse td "
              f"{r['td_pulse_ps']:.2f} ps -> centre {r['f_centre_mhz']:.1f} MHz, error {r['error_mhz']:+.1f} (limit "
              f"+/-{spec['channel_centre'].limit:g}), step {e['freq_step']:.1f} MHz (limit {spec['freq_step'].limit:g}), "
              f"edge30 {e['edge30_error']:.4f} td (nominal), DB-BPSK {e['dbbpsk_shift']:.3f} % (nominal)")
    for m in end_passes:
        print(f"  {m}")
    fails = check_rows(rows, spec)
    fails += end_fails
    failed_cells = [(r["row"], records.corner_key(r["corner"], r["temp_c"]), r["view"]) for r in recs
                    if not spec[r["row"]].passes(r["measured"]) or r.get("invalid")]
    for r in recs:
        if r.get("invalid"):
            fails.append(f"{r['row']} {r['corner']}/{r['temp_c']}C: {r['invalid']}")
        elif r["row"] == "edge_mismatch" and any(rr["mc_failed"] for rr in rows.values()):
            print(f"NOTE Monte Carlo {r['corner']}/{r['temp_c']}C: {r['note']}")
    for f in fails:
        print(f"FAIL {f}")
    failed_checks = []
    from . import mc_dies
    for (c, t), rr in rows.items():             # the Monte Carlo's sign that its dies differ (issue 23)
        if rr["mc_sign"]:
            name = f"line32_mc{n_mc}" if a.mc_only else f"line32_{c}{t}"
            if not mc_dies.check(name, [(f"line {c}/{t}C {w}", s) for w, s in rr["mc_sign"]]):
                failed_checks.append(f"mc_dies:{name}")
    return unmet.gate(failed_checks, failed_cells, who=f"line32 {a.form}")


if __name__ == "__main__":
    sys.exit(main())
