"""The line's benches on the Magic RC-extracted view (galop.pex): ring ratio, line rows, Monte Carlo.

  python -m galop.pex_line ring [--codes 63,127,191,255] [--corners tt27,ss0,ff85]
      ring f versus code, schematic and extracted at the same codes (galop.ring.ring_job, variant
      dict(extracted=True)); prints and writes build/pex/ring_<form>.json with the extracted/schematic
      ratio of the stage delay per corner and code. A report only (no pass/fail): the extracted rows are the gate.
  python -m galop.pex_line rows [--corners ...]
      the line rows with view=extracted (build/records/line32_pex.json): for every channel and corner the
      code whose extracted PULSE gives the channel (channel_centre: is it reachable by some code), the
      frequency step to its starve neighbours (freq_step), and edge30_error of the nominal pulses.
  python -m galop.pex_line short [--runs 3]
      the CI form (`make pex-short`, one corner: tt/27 C): extraction, one nominal extracted pulse at the
      fastest code (63) and fixed-seed Monte Carlo (seeds 1..runs) at that code, all at 5 ps. Records at
      view=extracted: channel_centre as a LOWER BOUND when a channel lies beyond the fastest code's frequency
      (the error of the best code is at least that distance; nothing is recorded when every channel is
      inside the range: deciding it needs the code search of `rows`), and the Monte Carlo rows on `runs` runs
      (a PASS on fewer runs than the row's count is indicative only, galop.unmet).
  python -m galop.pex_line mc --runs 40
      fixed-seed Monte Carlo (seeds 1..N, setseed + mc_source) of the extracted line in pulse mode at the
      4.05 GHz code of tt/27 C: edge_mismatch, edge30_error, dbbpsk_shift (build/records/line32_pex_mc.json).

How a code is found without the ring SAR (an extracted ring run is ~10x a schematic one): the stage delay
follows td = a_k + b_k / (nbase + s) inside cap segment k (galop/sizing.py); the extracted ring at the fast
end of each segment (s = 63, the `ring` runs) and the schematic ring at both ends (s = 0 scaled by that
segment's extracted/schematic ratio) fix a_k, b_k per corner; the code predicted for the channel's td is
then run as an extracted pulse (5 ps step), the model is shifted by the pulse's miss and the prediction
repeated until the code repeats (<= 4 pulses); the code's starve neighbours give the step, and one pulse
at the bench's 2 ps step gives the centre. The channel row asks whether SOME code reaches the channel (spec.csv); on chip the
ring SAR finds it. Jobs run in a process pool (GALOP_JOBS workers), one ngspice thread each.
"""
import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from . import BUILD, GalopError
from . import metrics, netlist, ngspice, pdk, pex, pulse, records, ring, unmet
from .hand import CHANNELS_GHZ, SHORT_CORNERS
from .sim import VDD, bits
from .sizing import SIZES
from .spec import load as load_spec

OUT = BUILD / "pex"
EXT = dict(extracted=True)


# Monte Carlo step: 5 ps. galop/pulse.py measured the mean stage delay at 5 ps within 0.43 % of 1 ps (2 ps:
# 0.06 %); a common offset of every stage does not move the edge-to-edge sigma, and an extracted pulse at
# 2 ps took ~2.5x as long
MC_TSTEP = "5p"
SEARCH_TSTEP = "5p"        # the code search and the step to the neighbours; the centre at pulse.TSTEP


def pulse_job_ext(job) -> dict:
    """galop.pulse.pulse_job on the extracted line: job = (code, corner, temp, tag, seed, variant) with
    variant {td_ps, tstep}; same bench (cells/line32/tb_pulse.sp.j2), clock and load as the schematic one,
    and its step (pulse.TSTEP) unless tstep is given (Monte Carlo: MC_TSTEP)."""
    code, corner, temp, tag, seed, var = job
    pdk.check_corner(corner, f"pulse job {tag}")
    step = var.get("tstep", pulse.TSTEP)
    # one run folder per (code, seed, step): the code search (5 ps) and the centre run (2 ps) of one code
    # must not share a folder when two workers run them at once
    d = pdk.prepare_run_dir(BUILD / "sim" / tag / f"pulse_{corner}_{temp}_{code}_s{seed}_{step}")
    td_ps = var.get("td_ps", 200.0)
    tstop = pulse.TCLK + 0.2e-9 + 36 * td_ps * 1e-12
    txt = netlist.render("line32/tb_pulse.sp.j2", libs=pdk.model_libs(corner, mismatch=seed > 0), temp=temp,
                         line=".option klu\n" + pex.extracted_line32(), vdd=VDD, code=code, bits=bits(code), corner=corner,
                         mc=seed > 0, seed=seed, tclk=pulse.TCLK, tstep=step,
                         tstop=f"{tstop * 1e9:.3f}n", cload=pulse.CLOAD)
    # KLU (as galop.ring.ring_job for the extracted line: the default solver's operating point of the
    # extracted line ran > 10 min, KLU's 43 s) and the quiet line's state (every op low, every on high)
    # as .ic instead of the bench's .nodeset, as the ring bench starts
    if ".nodeset " not in txt:
        raise GalopError("cells/line32/tb_pulse.sp.j2: no .nodeset line to turn into .ic for the extracted line")
    txt = txt.replace(".nodeset ", ".ic ", 1)
    # edge 0 (the mux stage's window, unused by the combiners and by every row: pulse.stage_delays takes
    # edges 1..30) did not fall in the extracted line at tt/27 C code 127 and its failed .meas stopped the
    # deck: it is not measured here
    te0 = re.compile(r"^meas tran te0 .*$", re.M)
    if not te0.search(txt):
        raise GalopError("cells/line32/tb_pulse.sp.j2: no 'meas tran te0' line; update galop/pex_line.py")
    txt = te0.sub("* te0 not measured on the extracted line (galop/pex_line.py)", txt)
    m = ring._cached(d, txt)
    if m is None:
        (d / "tb.sp").write_text(txt)
        m = ngspice.run_deck(d / "tb.sp")["meas"]
        (d / "meas.json").write_text(json.dumps(dict(deck=txt, meas=m)))
    t = np.array([float("nan")] + [m[f"te{k}"] for k in range(1, 32)])
    return dict(code=code, corner=corner, temp=temp, seed=seed, t=t.tolist(), q=m["qdd"])


def td_pulse_ps(r) -> float:
    return 1e12 * float(np.mean(pulse.stage_delays(r["t"])))


parse_corners = pdk.parse_corners


# ---- goal: extracted / schematic ring -------------------------------------------------------------------
def ring_ratio(pool, corners, codes, tag="pex") -> list:
    """Schematic and extracted ring at every (corner, code); rows with the ratio of the stage delay."""
    jobs = [(code, c, t, f"{tag}_sch") for (c, t) in corners for code in codes]
    jobs += [(code, c, t, f"{tag}_ext", EXT) for (c, t) in corners for code in codes]
    futs = [pool.submit(ring.ring_job, j) for j in jobs]
    t0 = time.time()
    res = []
    for i, f in enumerate(futs):
        res.append(f.result())
        print(f"  ring {jobs[i][3]} {jobs[i][1]}/{jobs[i][2]}C code {jobs[i][0]}: td_stage "
              f"{res[-1]['td_stage_ps']:.1f} ps ({i + 1}/{len(futs)}, {time.time() - t0:.0f} s)", flush=True)
    n = len(jobs) // 2
    rows = []
    for s, x in zip(res[:n], res[n:]):
        rows.append(dict(corner=s["corner"], temp=s["temp"], code=s["code"], td_sch_ps=s["td_stage_ps"],
                         td_ext_ps=x["td_stage_ps"], f_rf_sch_mhz=s["f_rf_mhz"], f_rf_ext_mhz=x["f_rf_mhz"],
                         ratio=x["td_stage_ps"] / s["td_stage_ps"]))
    return rows


def print_ratio(rows):
    print(f"{'corner':8s} {'code':>5s} {'td sch ps':>10s} {'td ext ps':>10s} {'ext/sch':>8s}")
    for r in rows:
        print(f"{r['corner'] + '/' + str(r['temp']):8s} {r['code']:5d} {r['td_sch_ps']:10.1f} {r['td_ext_ps']:10.1f} "
              f"{r['ratio']:8.3f}")
    for (c, t) in dict.fromkeys((r["corner"], r["temp"]) for r in rows):
        rr = [r["ratio"] for r in rows if (r["corner"], r["temp"]) == (c, t)]
        print(f"  {c}/{t}C: extracted/schematic stage delay {min(rr):.3f} .. {max(rr):.3f} (mean {np.mean(rr):.3f})")


# ---- line rows on the extracted view -------------------------------------------------------------------
def segment_model(ends: dict, nbase=SIZES["nbase"]):
    """{seg: (a, b)} of td = a + b / (nbase + s) from the ring td at s = 0 and s = 63 of each segment."""
    out = {}
    for seg in range(4):
        t0, t63 = ends[(seg, 0)], ends[(seg, 63)]
        x0, x63 = 1 / nbase, 1 / (nbase + 63)
        b = (t0 - t63) / (x0 - x63)
        out[seg] = (t63 - b * x63, b)
    return out


def predict_code(model, td_ps, shift=None, nbase=SIZES["nbase"]):
    """The code whose modelled td is nearest td_ps (segments from the largest cap down, as the SAR; a
    segment is taken if td_ps lies inside its range). shift: {seg: ps} added to a segment's model."""
    shift = shift or {}
    best = None
    for seg in (3, 2, 1, 0):
        a, b = model[seg]
        a += shift.get(seg, 0.0)
        s = b / (td_ps - a) - nbase if td_ps > a else 1e9
        s = int(round(min(max(s, 0), 63)))
        err = abs(a + b / (nbase + s) - td_ps)
        if best is None or err < best[0] - 1e-9:
            best = (err, 64 * seg + s)
    return best[1]


_RUNS, _LOCK = {}, __import__("threading").Lock()


def find_code(pool, model, corner, temp, ch_ghz, tag, tries=4):
    """Pulses (extracted, SEARCH_TSTEP) at the predicted code until the code repeats; then the best code's
    starve neighbours (SEARCH_TSTEP: the step is a difference at one time step) and the best code once
    more at the bench's own step (pulse.TSTEP) for the centre. Returns (code, {code: run}, final run)."""
    td_target = 1e6 / (2 * ch_ghz * 1e3)
    runs, shift = {}, {}
    nb = SIZES["nbase"]

    def run(code, tstep, td):
        # one future per (corner, code, step): channels that land on the same code (the fastest code when
        # no code reaches them) share the run instead of racing in one run folder
        key = (corner, temp, code, tstep, tag)
        with _LOCK:
            if key not in _RUNS:
                _RUNS[key] = pool.submit(pulse_job_ext, (code, corner, temp, tag, 0, dict(td_ps=1.3 * td, tstep=tstep)))
        return _RUNS[key].result()
    code = predict_code(model, td_target)
    for _ in range(tries):
        if code in runs:
            break
        seg = code >> 6
        a, b = model[seg]
        guess = a + shift.get(seg, 0.0) + b / (nb + (code & 63))
        runs[code] = run(code, SEARCH_TSTEP, guess)
        td = td_pulse_ps(runs[code])
        shift[seg] = td - (a + b / (nb + (code & 63)))
        print(f"  {corner}/{temp}C {ch_ghz} GHz: code {code} ({seg}:{code & 63}) pulse td {td:.2f} ps -> "
              f"{1e6 / (2 * td):.1f} MHz ({SEARCH_TSTEP} step)", flush=True)
        code = predict_code(model, td_target, shift)
    best = min(runs, key=lambda c: abs(1e6 / (2 * td_pulse_ps(runs[c])) - ch_ghz * 1e3))
    seg = best & ~63
    for n in (best - 1, best + 1):
        if seg <= n <= seg + 63 and n not in runs:
            runs[n] = run(n, SEARCH_TSTEP, td_pulse_ps(runs[best]))
    final = run(best, pulse.TSTEP, td_pulse_ps(runs[best]))
    return best, runs, final


def _threads(fn, args_list):
    """fn(*args) for every args in parallel threads (each waits on pool futures); re-raise the first error."""
    import threading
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


def line_rows_ext(pool, corners, tag="pex_rows"):
    """Per corner: the segment model (extracted ring at s = 63 from `ring`, scaled schematic shape), a code
    per channel from extracted pulses (all channels and corners in parallel), the rows."""
    fast = [64 * k + 63 for k in range(4)]
    slow = [64 * k for k in range(4)]
    ext = {(c, t, code): pool.submit(ring.ring_job, (code, c, t, "pex_ext", EXT)) for (c, t) in corners for code in fast}
    sch = {(c, t, code): pool.submit(ring.ring_job, (code, c, t, "pex_sch"))
           for (c, t) in corners for code in fast + slow}
    models, ends_all = {}, {}
    for (c, t) in corners:
        ends = {}
        for k in range(4):
            e63 = ext[(c, t, 64 * k + 63)].result()["td_stage_ps"]
            s63 = sch[(c, t, 64 * k + 63)].result()["td_stage_ps"]
            s0 = sch[(c, t, 64 * k)].result()["td_stage_ps"]
            # s = 0 end estimated: the schematic's at s = 0 times this segment's extracted/schematic ratio
            ends[(k, 63)], ends[(k, 0)] = e63, s0 * e63 / s63
        models[(c, t)], ends_all[(c, t)] = segment_model(ends), ends
        print(f"  {c}/{t}C extracted segment ranges (td_stage ps; s=0 ends scaled from the schematic): " +
              ", ".join(f"seg{k} {ends[(k, 63)]:.1f}-{ends[(k, 0)]:.1f}" for k in range(4)), flush=True)
    found = {}

    def one(c, t, ch):
        found[(c, t, ch)] = find_code(pool, models[(c, t)], c, t, ch, tag)
    _threads(one, [(c, t, ch) for (c, t) in corners for ch in CHANNELS_GHZ])
    out, cal = {}, []
    for (c, t) in corners:
        rows_c = []
        for ch in CHANNELS_GHZ:
            code, runs, final = found[(c, t, ch)]
            td = td_pulse_ps(final)
            f = 1e6 / (2 * td)
            f5 = 1e6 / (2 * td_pulse_ps(runs[code]))
            steps = [abs(1e6 / (2 * td_pulse_ps(runs[n])) - f5) for n in (code - 1, code + 1) if n in runs]
            rows_c.append(dict(corner=c, temp=t, channel_ghz=ch, code=code, td_pulse_ps=td, f_centre_mhz=f,
                               error_mhz=f - ch * 1e3, step_mhz=max(steps) if steps else float("nan"),
                               # against what this bench's calibration sets: its code search targets the
                               # channel's td 1/(2 f_ch) on the pulse (no ring: galop.metrics.td_target_ps)
                               edge30_error=metrics.edge30_error_td([final], metrics.td_target_ps(ch)),
                               pulses=len(runs) + 1,
                               td_search_step_ps=td_pulse_ps(runs[code])))
        cal += rows_c
        ends = ends_all[(c, t)]
        out[(c, t)] = dict(channel_centre=max(abs(r["error_mhz"]) for r in rows_c),
                           freq_step=max(r["step_mhz"] for r in rows_c),
                           edge30_error=max(r["edge30_error"] for r in rows_c),
                           segments={f"seg{k}": [ends[(k, 63)], ends[(k, 0)]] for k in range(4)})
    return out, cal


def mc_ext(pool, runs, code, corner="tt", temp=27, td_ps=140.0, tag="pex_mc"):
    jobs = [(code, corner, temp, tag, s, dict(td_ps=1.3 * td_ps, tstep=MC_TSTEP)) for s in range(1, runs + 1)]
    futs = [pool.submit(pulse_job_ext, j) for j in jobs]
    res = []
    t0 = time.time()
    for i, f in enumerate(futs):
        res.append(f.result())
        print(f"  Monte Carlo (extracted) seed {jobs[i][4]}: td {td_pulse_ps(res[-1]):.2f} ps "
              f"({i + 1}/{len(jobs)}, {time.time() - t0:.0f} s)", flush=True)
    return res


def channels_beyond(f_max_mhz: float) -> dict:
    """{channel GHz: MHz beyond the fastest code's f}: channels above f_max cannot be reached by any code, so
    the channel_centre error at this corner is at least the largest of these (a lower bound, pex-short)."""
    return {ch: ch * 1e3 - f_max_mhz for ch in CHANNELS_GHZ if ch * 1e3 > f_max_mhz}


FAST_CODE = 63      # cap segment 0 (no MIM unit switched), starve code 63 (all DAC legs on): the fastest code


def short_form(pool, runs: int) -> int:
    """CI form at tt/27 C (see the module docstring); exit status from galop.unmet.gate."""
    spec = load_spec()
    t0 = time.time()
    c, t = "tt", 27
    jobs = [(FAST_CODE, c, t, "pex_short", s, dict(td_ps=190.0, tstep=MC_TSTEP)) for s in range(0, runs + 1)]
    futs = [pool.submit(pulse_job_ext, j) for j in jobs]
    res = []
    for i, f in enumerate(futs):
        res.append(f.result())
        print(f"  extracted pulse tt/27C code {FAST_CODE} seed {jobs[i][4]}: td {td_pulse_ps(res[-1]):.2f} ps "
              f"({i + 1}/{len(jobs)}, {time.time() - t0:.0f} s)", flush=True)
    nom, mc = res[0], res[1:]
    f_max = 1e6 / (2 * td_pulse_ps(nom))
    beyond = channels_beyond(f_max)
    recs = []
    if beyond:
        lb = max(beyond.values())
        recs.append(records.record("channel_centre", c, t, lb, view="extracted",
                                   note=f"LOWER BOUND: fastest code {FAST_CODE} gives {f_max:.1f} MHz (5 ps step); "
                                        + ", ".join(f"{ch} GHz is {d:.0f} MHz beyond it" for ch, d in beyond.items())))
    else:
        print(f"  every channel lies below the fastest code's {f_max:.1f} MHz: channel_centre needs the code "
              "search (`make pex-rows`); not recorded by the CI form")
    sig = metrics.edge_mismatch_pct(mc)
    note = (f"{len(mc)} MC runs (seeds 1..{len(mc)}), extracted line, code {FAST_CODE} (the fastest: the 4.05 GHz "
            f"code of the row's definition is not reachable when f_max = {f_max:.0f} MHz < 4050)")
    figs = [("edge_mismatch", sig)]
    if beyond:
        # edge30 and DB-BPSK at this code are those of the channels whose calibration ends here (the channels
        # beyond the fastest code: the search saturates at it), against what the calibration sets for them,
        # 1/(2 f_ch) (galop.metrics); the 5 ps runs are not rescaled to 2 ps here (+0.4 % td: pessimistic)
        e30 = max(metrics.edge30_error_td(mc, metrics.td_target_ps(ch)) for ch in beyond)
        db = max(metrics.dbbpsk_edges_pct(mc, ch) for ch in beyond)
        figs += [("edge30_error", e30), ("dbbpsk_shift", db)]
        note += "; edge30/DB-BPSK against 1/(2 f_ch) of " + ", ".join(f"{ch} GHz" for ch in beyond)
    else:
        print("  edge30_error / dbbpsk_shift: no channel calibrates to the fastest code; they need the code search "
              "(`make pex-rows`, `make pex-mc`); not recorded by the CI form")
    for name, v in figs:
        recs.append(records.record(name, c, t, v, view="extracted", note=note,
                                   mc_runs=len(mc) if name != "dbbpsk_shift" else None))
    records.write("line32_pex_short", recs)
    # the sign that the Monte Carlo die differs from the nominal die of the same deck, code and step (and the
    # dies from each other): galop.mc_dies, issue 23
    signed = mc_sign(mc, nom)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "short_mc.json").write_text(json.dumps(dict(code=FAST_CODE, tstep=MC_TSTEP, nominal=nom, runs=mc)))
    failed = []
    for r in recs:
        ok = spec[r["row"]].passes(r["measured"])
        print(f"  {r['row']} tt/27C extracted: {r['measured']:.4g} {spec[r['row']].unit} (limit "
              f"{spec[r['row']].direction}{spec[r['row']].limit:g}, brief: {spec[r['row']].brief}) "
              f"{'PASS' if ok else 'FAIL'}  [{r['note'][:90]}]")
        if not ok:
            failed.append((r["row"], "tt27", "extracted"))
    print(f"pex_line short: {len(res)} extracted pulses in {time.time() - t0:.0f} s on {ngspice.workers()} workers")
    return unmet.gate([] if signed else [f"mc_dies:{MC_SIGN}"], failed, who="pex_line short")


MC_SIGN = "line32_extracted_tt27"     # check mc_dies:<this>, written by `short` and `mc` (both at tt/27 C)


def mc_sign(mc, nominal=None) -> bool:
    """galop.mc_dies on the extracted line's Monte Carlo: per-stage delays (edges 1..30) of each die against the
    nominal die (when the bench ran it) and each other, floor from the line stage's Pelgrom estimate (the same
    devices; the extraction adds wiring, not devices, though Magic splits fingers: docs/stage.md)."""
    from . import mc_dies
    s = mc_dies.sign({r["seed"]: pulse.stage_delays(r["t"]) for r in mc},
                     None if nominal is None else pulse.stage_delays(nominal["t"]), mc_dies.pelgrom_sigma_pct("line"))
    return mc_dies.check(MC_SIGN, [("extracted line tt/27C pulse per-stage delays", s)])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=("ring", "rows", "mc", "short"))
    ap.add_argument("--codes", default="63,127,191,255")
    ap.add_argument("--corners", default="tt27,ss0,ff85")
    ap.add_argument("--runs", type=int, default=40, help="Monte Carlo runs (mc)")
    ap.add_argument("--code", type=int, default=None, help="mc: code (default: the 4.05 GHz code of `rows` at tt/27)")
    ap.add_argument("--form", default="short", help="name of the result file (ring_<form>.json, ...)")
    a = ap.parse_args(argv)
    t0 = time.time()
    OUT.mkdir(parents=True, exist_ok=True)
    try:
        corners = parse_corners(a.corners)
        path = pex.extract()
        ok, msg = pex.check(path)
        print(f"pex_line: {path}: {msg}", flush=True)
        if not ok:
            return 1
        m = json.loads((path.parent / "meta.json").read_text())
        os.environ["GALOP_PEX_NETLIST"] = str(path)       # every worker simulates this netlist
        with ProcessPoolExecutor(max_workers=ngspice.workers()) as pool:
            if a.what == "ring":
                codes = [int(c) for c in a.codes.split(",")]
                rows = ring_ratio(pool, corners, codes)
                (OUT / f"ring_{a.form}.json").write_text(json.dumps(dict(meta=m, rows=rows), indent=1))
                print_ratio(rows)
                print(f"pex_line ring ({a.form}): {len(rows)} codes x 2 views in {time.time() - t0:.0f} s on "
                      f"{ngspice.workers()} workers")
                # a report, not a gate: the ratio is printed only; the extracted rows (`rows`, `short`, `mc`) are
                # what pass or fail (issue 15: a ratio limit was a check that could not catch a wrong row)
                return 0
            if a.what == "rows":
                spec = load_spec()
                out, cal = line_rows_ext(pool, corners)
                recs = []
                for (c, t), rr in out.items():
                    for name in ("channel_centre", "freq_step", "edge30_error"):
                        recs.append(records.record(name, c, t, rr[name], view="extracted",
                                                   note="nominal pulses, code found on the extracted pulse",
                                                   mc_runs=0 if name == "edge30_error" else None))
                records.write("line32_pex", recs)
                (OUT / f"rows_{a.form}.json").write_text(json.dumps(dict(
                    rows={f"{c}/{t}": v for (c, t), v in out.items()}, cal=cal), indent=1))
                failed = []
                for r in cal:
                    print(f"  {r['corner']}/{r['temp']}C {r['channel_ghz']} GHz: code {r['code']} "
                          f"({r['code'] >> 6}:{r['code'] & 63}) td {r['td_pulse_ps']:.2f} ps -> {r['f_centre_mhz']:.1f} MHz "
                          f"(error {r['error_mhz']:+.1f}), step {r['step_mhz']:.1f} MHz, edge30 {r['edge30_error']:.3f} td")
                for (c, t), rr in out.items():
                    for name in ("channel_centre", "freq_step", "edge30_error"):
                        ok = spec[name].passes(rr[name])
                        if not ok:
                            failed.append((name, f"{c}{t}", "extracted"))
                        print(f"  {name} {c}/{t}C extracted: {rr[name]:.3g} (limit {spec[name].direction}"
                              f"{spec[name].limit:g}) {'PASS' if ok else 'FAIL'}")
                print(f"pex_line rows: {time.time() - t0:.0f} s on {ngspice.workers()} workers")
                return unmet.gate([], failed, who="pex_line rows")
            if a.what == "short":
                return short_form(pool, a.runs)
            # Monte Carlo
            spec = load_spec()
            # td_cal: what the calibration sets at the 4.05 GHz code (the row's definition), 1/(2 f_ch); the
            # Monte Carlo runs' 5 ps times go on the 2 ps axis by the code's 2 ps / 5 ps nominal pair from `rows`
            ch = 4.05
            code, td, scale = a.code, metrics.td_target_ps(ch), 1.0
            td_run = 190.0      # only the transient's length (tstop bound), never a reference
            rows_p = OUT / "rows_short.json"
            if code is None:
                if not rows_p.is_file():
                    raise GalopError(f"{rows_p}: no extracted calibration; run `python -m galop.pex_line rows` "
                                     "first or give --code")
                cal = json.loads(rows_p.read_text())["cal"]
                r = next(r for r in cal if (r["corner"], r["temp"], r["channel_ghz"]) == ("tt", 27, 4.05))
                code, scale, td_run = r["code"], r["td_pulse_ps"] / r["td_search_step_ps"], r["td_pulse_ps"]
            res = mc_ext(pool, a.runs, code, td_ps=td_run, tag=f"pex_mc")
    except GalopError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    sig = metrics.edge_mismatch_pct(res)
    e30 = metrics.edge30_error_td(res, td, scale)
    db = metrics.dbbpsk_edges_pct(res, ch, scale)
    note = (f"{len(res)} MC runs (seeds 1..{len(res)}), extracted line, code {code}; edge30/DB-BPSK against "
            f"1/(2 f_ch) = {td:.2f} ps, step scale {scale:.5f}")
    records.write(f"line32_pex_mc{len(res)}",
                  [records.record("edge_mismatch", "tt", 27, sig, view="extracted", note=note, mc_runs=len(res)),
                   records.record("edge30_error", "tt", 27, e30, view="extracted", note=note, mc_runs=len(res)),
                   records.record("dbbpsk_shift", "tt", 27, db, view="extracted", note=note)])
    records.check(f"mc:line_ext{len(res)}", True, measured=len(res), note=f"{len(res)} extracted Monte Carlo runs done")
    signed = mc_sign(res)         # no nominal run in this form: the dies against each other
    (OUT / f"mc_{a.runs}.json").write_text(json.dumps(dict(code=code, td_ps=td, runs=res), indent=1))
    failed = []
    for name, v in (("edge_mismatch", sig), ("edge30_error", e30), ("dbbpsk_shift", db)):
        ok = spec[name].passes(v)
        if not ok:
            failed.append((name, "tt27", "extracted"))
        print(f"  {name} tt/27C extracted, {len(res)} MC runs: {v:.4g} (limit {spec[name].direction}"
              f"{spec[name].limit:g}) {'PASS' if ok else 'FAIL'}")
    print(f"pex_line mc: {len(res)} runs in {time.time() - t0:.0f} s on {ngspice.workers()} workers")
    return unmet.gate([] if signed else [f"mc_dies:{MC_SIGN}"], failed, who="pex_line mc")


if __name__ == "__main__":
    sys.exit(main())
