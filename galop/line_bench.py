"""The line's sign-off benches: ring table, SAR calibration, pulse edges, Monte Carlo, planted fault.

  python -m galop.line_bench --form short   CI: tt/27, ss/0, ff/85; SAR visits simulated lazily;
                                            MC 20 runs at tt (10 at ss/ff); the planted fault
  python -m galop.line_bench --form full    `make sim`: all 256 codes x 15 corners, MC 100 at tt
  python -m galop.line_bench --mc 500       `make mc N=500`: Monte Carlo only, at tt/27 C

Writes build/line32/{ring_<form>.csv, sar_<form>.json, pulse_<form>.json, fault.json}, plots, and
records for the sign-off report (build/records/line32.json). Exits 1 if a row fails or the fault passes.
"""
import argparse
import json
import sys
import threading
import time
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import BUILD, GalopError
from . import ngspice, pulse, records, ring
from .hand import CHANNELS_GHZ, FULL_CORNERS, SHORT_CORNERS
from .sar import ring_offset_ps, sar, target_ring_mhz_abs
from .spec import load as load_spec

OUT = BUILD / "line32"
FAULT_STAGE = 10
SEED_FAULT = (1, 2, 3, 4, 5)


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
        return [f.result() for f in self.fut.values() if f.done() and f.exception() is None]


def calibrate(tab: Table, corners, t_off, tol_rf_mhz=12.0) -> list:
    """SAR per (corner, channel) in parallel threads; each step waits for its ring simulation. The early-stop
    window is 12 MHz (RF), half the 25 MHz row: the ring-to-pulse offset eps is taken at tt/27 C and moves
    by up to ~15 MHz over corners."""
    out = [None] * (len(corners) * len(CHANNELS_GHZ))

    def chain(i, c, t, ch):
        tgt = target_ring_mhz_abs(ch, t_off)
        res = sar(lambda code: tab.get(c, t, code)["f_ring_mhz"], tgt, tol_rf_mhz / 32)
        code = res.code
        seg = code & ~63
        nb = [n for n in (code - 1, code + 1) if seg <= n <= seg + 63]
        row = tab.get(c, t, code)
        f_c = row["f_stage_mhz"]
        steps = [abs(tab.get(c, t, n)["f_stage_mhz"] - f_c) for n in nb]
        out[i] = dict(corner=c, temp=t, channel_ghz=ch, code=code, visited=len(res.visited),
                      f_ring_mhz=res.f_ring_mhz, target_ring_mhz=tgt, f_centre_mhz=f_c,
                      error_mhz=f_c - ch * 1e3, step_mhz=max(steps), td_stage_ps=row["td_stage_ps"])
        print(f"  SAR {c}/{t}C {ch} GHz: code {code} ({code >> 6}:{code & 63}) after {len(res.visited)} ring runs, "
              f"centre {f_c / 1e3:.4f} GHz, error {f_c - ch * 1e3:+.1f} MHz, step {max(steps):.1f} MHz", flush=True)

    ths = [threading.Thread(target=chain, args=(i, c, t, ch))
           for i, ((c, t), ch) in enumerate((ct, ch) for ct in corners for ch in CHANNELS_GHZ)]
    errs = []

    def guard(th):
        try:
            th.run()
        except Exception as e:  # noqa: BLE001 - reported below as one line
            errs.append(e)

    runners = [threading.Thread(target=guard, args=(th,)) for th in ths]
    for r in runners:
        r.start()
    for r in runners:
        r.join()
    if errs:
        raise errs[0]
    return out


def run_pulses(pool, cal, corners, n_mc_tt, n_mc_other, tag, variant=None):
    """Nominal pulses at every calibrated code; Monte Carlo at the 4.05 GHz code of each corner."""
    jobs = []
    for r in cal:
        v = dict(td_ps=r["td_stage_ps"] * 1.3, **(variant or {}))
        jobs.append((r["code"], r["corner"], r["temp"], tag, 0, v))
        if r["channel_ghz"] == 4.05:
            n = n_mc_tt if (r["corner"], r["temp"]) == ("tt", 27) else n_mc_other
            jobs += [(r["code"], r["corner"], r["temp"], tag, s, v) for s in range(1, n + 1)]
    t0 = time.time()
    futs = [pool.submit(pulse.pulse_job, j) for j in jobs]
    res = []
    for i, f in enumerate(futs):
        res.append(f.result())
        if (i + 1) % max(1, len(futs) // 10) == 0 or i + 1 == len(futs):
            print(f"  pulse/Monte Carlo {tag}: {i + 1}/{len(futs)} runs", flush=True)
    print(f"  pulse {tag}: {len(res)} runs in {time.time() - t0:.0f} s")
    return res


def line_rows(cal, pulses, corners) -> dict:
    """Per corner: the five line rows (worst over channels, and over MC runs where run)."""
    out = {}
    for (c, t) in corners:
        cc = [r for r in cal if (r["corner"], r["temp"]) == (c, t)]
        pp = [p for p in pulses if (p["corner"], p["temp"]) == (c, t)]
        code405 = next(r for r in cc if r["channel_ghz"] == 4.05)
        mc = [p for p in pp if p["code"] == code405["code"]]
        e30 = max(pulse.edge30_error_td([p for p in pp if p["code"] == r["code"]], r["td_stage_ps"]) for r in cc)
        out[(c, t)] = dict(
            channel_centre=max(abs(r["error_mhz"]) for r in cc),
            freq_step=max(r["step_mhz"] for r in cc),
            edge_mismatch=pulse.edge_mismatch_pct(mc),
            edge30_error=e30,
            dbbpsk_shift=pulse.dbbpsk_error_pct(mc),
            n_mc=sum(1 for p in mc if p["seed"] > 0))
    return out


def check_rows(rows_by_corner, spec) -> list:
    fails = []
    for (c, t), rows in rows_by_corner.items():
        for name, v in rows.items():
            if name in spec and not spec[name].passes(v):
                fails.append(f"{name} {c}/{t}C = {v:.4g} (limit {spec[name].direction}{spec[name].limit:g})")
    return fails


def plot_hist(pulses, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    mc = [p for p in pulses if p["seed"] > 0]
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


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--form", choices=("short", "full"), default="short")
    ap.add_argument("--mc", type=int, default=None, help="Monte Carlo runs at tt (default 20 short, 100 full)")
    ap.add_argument("--mc-only", action="store_true", help="only the Monte Carlo at tt/27 C (make mc)")
    ap.add_argument("--no-fault", action="store_true")
    a = ap.parse_args(argv)
    t_start = time.time()
    spec = load_spec()
    full = a.form == "full"
    corners = FULL_CORNERS if full else SHORT_CORNERS
    if a.mc_only:
        corners = [("tt", 27)]
    n_mc = a.mc if a.mc is not None else (100 if full else 20)
    n_mc_other = 0 if a.mc_only else (20 if full else 10)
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
            # nominal ring offset from tt/27 C: segment ends
            ref = {code: tab.get("tt", 27, code) for code in (63, 127, 191, 255, 192)}
            t_off = ring_offset_ps(ref)
            print(f"  ring offset T_off = {t_off:.1f} ps per ring period (T_ring - 64 td_stage, tt/27 C)")
            cal = calibrate(tab, corners, t_off)
            t_ring = time.time() - t0
            rows_ring = tab.rows()
            ring.write_csv(rows_ring, OUT / f"ring_{tag}.csv")
            ring.plot(rows_ring, OUT / f"f_vs_code_{tag}.png", f"line32 ring: f_RF = 32 f_ring ({a.form} form)")
            pulses = run_pulses(pool, cal, corners, n_mc, n_mc_other, tag)
            rows = line_rows(cal, pulses, corners)
            fault = None
            if not a.no_fault and not a.mc_only:
                tt = [r for r in cal if (r["corner"], r["temp"]) == ("tt", 27)]
                fj = []
                for r in tt:
                    v = dict(td_ps=r["td_stage_ps"] * 1.6, starve_stage=FAULT_STAGE)
                    fj.append((r["code"], "tt", 27, tag + "_fault", 0, v))
                    if r["channel_ghz"] == 4.05:
                        fj += [(r["code"], "tt", 27, tag + "_fault", s, v) for s in SEED_FAULT]
                fp = [f.result() for f in [pool.submit(pulse.pulse_job, j) for j in fj]]
                fault = line_rows(cal, fp, [("tt", 27)])[("tt", 27)]
    except GalopError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    recs = []
    for (c, t), rr in rows.items():
        for name in ("channel_centre", "freq_step", "edge_mismatch", "edge30_error", "dbbpsk_shift"):
            recs.append(records.record(name, c, t, rr[name], note=f"{rr['n_mc']} MC runs" if name in
                                       ("edge_mismatch", "edge30_error", "dbbpsk_shift") else ""))
    if not a.mc_only:
        records.write("line32", recs)
    else:
        records.write("line32_mc", [r for r in recs if r["row"] in ("edge_mismatch", "edge30_error", "dbbpsk_shift")])
    (OUT / f"sar_{tag}.json").write_text(json.dumps(dict(t_off_ps=t_off, cal=cal), indent=1))
    (OUT / f"pulse_{tag}.json").write_text(json.dumps(pulses))
    plot_hist(pulses, OUT / f"mc_hist_{tag}.png", f"line32 stage delay, tt/27 C, {a.form}")
    wall = time.time() - t_start
    print(f"line32 {a.form}: ring+SAR {t_ring:.0f} s, total {wall:.0f} s on {ngspice.workers()} workers")
    print(f"{'corner':8s} {'centre MHz':>11s} {'step MHz':>9s} {'mismatch %':>11s} {'edge30 td':>10s} {'dbbpsk %':>9s} {'MC':>4s}")
    for (c, t), rr in rows.items():
        print(f"{c + '/' + str(t):8s} {rr['channel_centre']:11.1f} {rr['freq_step']:9.1f} {rr['edge_mismatch']:11.3f} "
              f"{rr['edge30_error']:10.4f} {rr['dbbpsk_shift']:9.3f} {rr['n_mc']:4d}")
    fails = check_rows(rows, spec)
    rc = 0
    for f in fails:
        print(f"FAIL {f}")
        rc = 1
    if fault is not None:
        ff = check_rows({("tt", 27): {k: fault[k] for k in ("edge_mismatch", "edge30_error")}}, spec)
        (OUT / "fault.json").write_text(json.dumps(dict(stage=FAULT_STAGE, rows=fault, fails=ff), indent=1))
        print(f"planted fault (stage {FAULT_STAGE} starve at half width): mismatch {fault['edge_mismatch']:.2f} %, "
              f"edge30 {fault['edge30_error']:.3f} td -> {'caught' if len(ff) == 2 else 'NOT CAUGHT'}")
        if len(ff) != 2:
            rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main())
