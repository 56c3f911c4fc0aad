"""The stage's sizing bench (issue 14): a chain of pseudo-differential stages with the line's bias DAC,
schematic and EXTRACTED (the chain laid out with abutted stages), at the brief's corners.

Figures (per corner and view):
- td at every cap segment's ends (codes 64k and 64k+63): the range (fastest code 63 <= 100 ps = 0.93 x
  107.5; slowest code 192 >= 151 ps = 1.04 x 144.9) and whether the segments overlap (each segment's fast end
  faster than the next one's slow end... i.e. td(64k+63) <= td(64(k+1)) is NOT required; overlap means
  td(64(k+1)+63) <= td(64k), so every td between the ends is reachable);
- td is the mean spacing of op's rising crossings over the measured stages; the falling wave gives td_fall
  (the ring sees both: their difference is reported);
- edge mismatch: sigma of the window-edge spacings (edge<k> falling, what the combiners see) over the
  measured stages and Monte Carlo runs, in % of the die's own mean (as galop/pulse.py edge_mismatch_pct);
- energy per stage per edge: supply charge of the first wave x VDD / (n stages), bias DAC included.
Jobs run one ngspice thread each in a process pool (GALOP_JOBS, else nproc).

  python -m galop.stage_bench explore [--corners tt27,ss0,ff85] [--cw 5] [--set key=value ...]
  python -m galop.stage_bench range --view schematic|extracted [--corners ...]     (check records)
  python -m galop.stage_bench mc --view ... --runs 20 --code 160 --corners tt27      (check records)
The range and mc forms write check records (galop.records.check): stage:range_<view>_<corner> (fast, slow
and overlap against the figures above) and stage:mismatch_<view>_<corner> (sigma <= 2 % on at least the
issue's run count: 20 at tt/27 C, 10 elsewhere; fewer runs write stage:mismatch_short_<view>_<corner>,
the CI form's indicative figure); their misses stand on spec/unmet.csv (galop.unmet.gate).
"""
import argparse
import json
import sys
import time

import numpy as np

from . import BUILD, GalopError
from . import netlist, ngspice, pdk, pulse
from .sim import VDD, bits
from .sizing import PD_SIZES, SIZES

OUT = BUILD / "stage"
# 5 input stages + 9 measured edges (8 spacings) + 2 loads (lated<k> = opx<k+2>). Five, not two: the ideal
# complementary step starts the two interleaved chains with a skew that alternates and decays ~0.6x per stage
# (tt/27 C, code 160, NO mismatch: spacings 114.0 117.8 115.5 116.8 116.1 116.5 116.3 116.4 ps from stage 2, a
# 0.95 % "sigma" that is the bench's, not the silicon's); from stage 5 on it is below 0.2 %.
N = 16
FIRST, LAST = 5, 12         # measured stages: spacings op<k> -> op<k+1> for k = FIRST..LAST
SEG_ENDS = [c for k in range(4) for c in (64 * k, 64 * k + 63)]
FAST_MAX_PS, SLOW_MIN_PS = 0.93 * 1e3 / (2 * 4.65), 1.04 * 1e3 / (2 * 3.45)
CORNERS5 = [("tt", 27), ("ss", 0), ("ss", 85), ("ff", 0), ("ff", 85)]


def stage_netlist(p=None, sim=True, name="galop_pd_stage") -> str:
    return netlist.render("pd_stage/pd_stage.sp.j2", name=name, X="X" if sim else "", p=p or PD_SIZES)


def chain_netlist(p=None, sim=True, n=N, two=False) -> str:
    """The chain subcircuit galop_pd_chain with its stage (what the layout draws and LVS checks). two=True:
    the line's two-inverter stage (cells/delay_cell) in the same chain, for comparison."""
    if two:
        cell = netlist.delay_cell("galop_two_stage", sim=sim, p=p)
        return cell + netlist.render("pd_stage/pd_chain.sp.j2", n=n, stage="galop_two_stage", X="X" if sim else "", two=True)
    return stage_netlist(p, sim) + netlist.render("pd_stage/pd_chain.sp.j2", n=n, stage="galop_pd_stage",
                                                  X="X" if sim else "", two=False)


parse_corners = pdk.parse_corners


def chain_job(job) -> dict:
    """job = dict(code, corner, temp, tag, seed, p, cw, view, tstep) -> td_rise/td_fall (ps), edge times.
    The half period (each wave's time) starts at 3 ns and doubles once if a stage has not switched: a bound
    by count (one retry), not by seconds."""
    if "thalf_ns" in job:
        return _chain_job(job)
    try:
        return _chain_job(dict(job, thalf_ns=3.0))
    except GalopError as e:
        if "did not switch" not in str(e) and "out of interval" not in str(e):
            raise
        return _chain_job(dict(job, thalf_ns=8.0))


def _chain_job(job) -> dict:
    code, corner, temp, seed = job["code"], job["corner"], job["temp"], job.get("seed", 0)
    p = dict(SIZES if job.get("two") else PD_SIZES, **job.get("p", {}))
    view = job.get("view", "schematic")
    tstep = job.get("tstep", "2p")
    thalf = job["thalf_ns"]
    d = pdk.prepare_run_dir(BUILD / "sim" / "stage" / job["tag"] / f"{view}_{corner}_{temp}_{code}_s{seed}_{tstep}_h{thalf:g}")
    if view == "extracted":
        from . import stage_pex
        chain = stage_pex.extracted_chain()
    elif view in ("kpex", "magic_c", "kpex_cell", "magic_c_cell"):   # C only, per delay (galop/stage_kpex.py)
        from . import stage_kpex
        chain = stage_kpex.extracted_chain(view)
    else:
        chain = chain_netlist(p, two=job.get("two", False))
    if job.get("mm_only"):
        chain = mismatch_only(chain, job["mm_only"])
    # the line's DAC (legs gated at the rails): for comparison, and with the line's two-inverter stage
    old_bias = job.get("bias") == "starve" or bool(job.get("two"))
    bias = netlist.starve_bias(p=p) if old_bias else netlist.pd_bias(p=p)
    txt = netlist.render("pd_stage/tb_chain.sp.j2", libs=pdk.model_libs(corner, mismatch=seed > 0, res=not old_bias),
                         temp=temp, corner=corner, chain=chain, bias=bias, bias_name="galop_starve_bias" if old_bias else "galop_pd_bias",
                         vdd=VDD, bits=bits(code), n=N,
                         first=FIRST, last=LAST, cw=job.get("cw", 0), mc=seed > 0, seed=seed, tstep=tstep,
                         thalf=f"{thalf}n", thalf2=f"{thalf + 0.05}n", tstop=f"{2 * thalf}n",
                         klu=view == "extracted", iref=job.get("iref", 0), p=p)
    (d / "tb.sp").write_text(txt)
    m = ngspice.run_deck(d / "tb.sp")["meas"]
    ks = range(FIRST, LAST + 2)
    miss = [k for k in ks if f"tr{k}" not in m or f"tf{k}" not in m or f"te{k}" not in m]
    if miss:
        raise GalopError(f"{d / 'tb.sp'}: stage(s) {miss} did not switch within the bench's {thalf} ns half period; "
                         "the stage is slower than the bench allows (raise thalf_ns) or stuck (read tb.log)")
    tr = np.array([m[f"tr{k}"] for k in ks])
    tf = np.array([m[f"tf{k}"] for k in ks])
    te = np.array([m[f"te{k}"] for k in ks])
    return dict(code=code, corner=corner, temp=temp, seed=seed, view=view,
                td_rise_ps=1e12 * float(np.mean(np.diff(tr))), td_fall_ps=1e12 * float(np.mean(np.diff(tf))),
                te=te.tolist(), tr=tr.tolist(), tf=tf.tolist(), e_stage_fj=1e15 * abs(m["qdd"]) * VDD / N,
                idc_ua=1e6 * abs(m.get("idc", float("nan"))))


TD_405_PS = 1e3 / (2 * 4.05)    # the stage delay of the middle channel: where the line's edge_mismatch row is judged


def code_for_td(td_ps: float, range_json, corner: str, temp: int) -> int:
    """The code whose td is td_ps at (corner, temp), from a range run's segment ends: the cap segment whose ends
    bracket td_ps (the one where it sits nearest the middle, in 1/I), then the starve code from the per-segment
    model td = a + b / (nbase + code) through the two ends (galop/sizing.py: I_DAC = nbase + code units).
    A td outside every segment, or no run for that corner, is a one-line error."""
    from pathlib import Path
    p = Path(range_json)
    if not p.is_file():
        raise GalopError(f"{p}: missing; run the range form first (galop.stage_bench range --tag ... --view ...)")
    rr = {r["code"]: r["td_rise_ps"] for r in json.loads(p.read_text()) if (r["corner"], r["temp"]) == (corner, temp)}
    if not set(SEG_ENDS) <= set(rr):
        raise GalopError(f"{p}: no segment ends for {corner}/{temp}; run the range form at that corner")
    nb = PD_SIZES["nbase"]
    best = None
    for k in range(4):
        fast, slow = rr[64 * k + 63], rr[64 * k]
        if not fast <= td_ps <= slow:
            continue
        b = (slow - fast) / (1 / nb - 1 / (nb + 63))       # td = a + b / I through both ends
        a = fast - b / (nb + 63)
        code = int(round(1 / ((td_ps - a) / b) - nb))
        centre = abs(code - 31.5)
        if best is None or centre < best[0]:
            best = (centre, 64 * k + min(63, max(0, code)))
    if best is None:
        raise GalopError(f"{p}: no cap segment reaches {td_ps:.1f} ps at {corner}/{temp}; the range misses it")
    return best[1]


def mismatch_only(text: str, pattern: str) -> str:
    """The chain with mismatch only on the stage devices matching `pattern` (galop.pulse.mismatch_only)."""
    return pulse.mismatch_only(text, pattern, cells=("galop_pd_stage", "galop_two_stage"))


def edge_sigma_pct(runs, key="te") -> float:
    """sigma of the spacings of `key` (te: window edges, what the combiners see; tr/tf: op crossings) in % of
    each run's own mean spacing (the die's calibrated td)."""
    d = np.concatenate([np.diff(r[key]) / np.mean(np.diff(r[key])) for r in runs])
    return 100 * float(np.std(d, ddof=1))


def range_table(res) -> list:
    """Per (view, corner): fastest/slowest td, segment ends, overlap, verdicts against the issue's figures."""
    out = []
    for key in dict.fromkeys((r["view"], r["corner"], r["temp"]) for r in res):
        rr = {r["code"]: r["td_rise_ps"] for r in res if (r["view"], r["corner"], r["temp"]) == key}
        fast, slow = rr[63], rr[192]
        overlap = all(rr[64 * (k + 1) + 63] <= rr[64 * k] for k in range(3))
        out.append(dict(view=key[0], corner=key[1], temp=key[2], fast_ps=fast, slow_ps=slow, overlap=overlap,
                        segments={k: (rr[64 * k + 63], rr[64 * k]) for k in range(4)},
                        ok=fast <= FAST_MAX_PS and slow >= SLOW_MIN_PS and overlap))
    return out


def print_range(rows):
    print(f"{'view':10s} {'corner':7s} {'fast ps':>8s} {'slow ps':>8s} overlap  segments (fast-slow ps)")
    for r in rows:
        segs = " | ".join(f"{a:.1f}-{b:.1f}" for a, b in r["segments"].values())
        print(f"{r['view']:10s} {r['corner'] + '/' + str(r['temp']):7s} {r['fast_ps']:8.1f} {r['slow_ps']:8.1f} "
              f"{str(r['overlap']):7s}  {segs}  {'PASS' if r['ok'] else 'FAIL'} (fast <= {FAST_MAX_PS:.1f}, "
              f"slow >= {SLOW_MIN_PS:.1f})")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=("explore", "range", "mc"))
    ap.add_argument("--view", default="schematic",
                    choices=("schematic", "extracted", "kpex", "magic_c", "kpex_cell", "magic_c_cell"))
    ap.add_argument("--corners", default="tt27,ss0,ff85")
    ap.add_argument("--cw", type=float, default=0.0, help="explore: wiring estimate on op/on (fF, bench only)")
    ap.add_argument("--set", action="append", default=[], help="explore: size override key=value")
    ap.add_argument("--codes", default=None)
    ap.add_argument("--runs", type=int, default=20)
    ap.add_argument("--code", default="160", help="mc: the code, or 'auto': the 4.05 GHz code of this view and "
                    "corner from range_<tag>_<view>.json (code_for_td)")
    ap.add_argument("--tag", default="explore")
    ap.add_argument("--tstep", default="2p", help="transient step (CI forms: 5p, within 0.4 %% of 2p on td)")
    ap.add_argument("--mm-only", default=None, help="mc: mismatch only on stage devices matching this regex")
    ap.add_argument("--two", action="store_true", help="the line's two-inverter stage in the same chain")
    ap.add_argument("--old-bias", action="store_true", help="explore: the line's DAC (cells/starve_bias, legs gated "
                    "at the rails) instead of cells/pd_bias, to compare the two references on the same chain")
    ap.add_argument("--iref", default=None, help="explore: probe with an ideal reference current instead of the "
                    "DAC, 'I0,I63' in A (the current at starve code 0 and 63; linear in between)")
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        corners = parse_corners(a.corners)
        if a.view == "extracted":       # once, before the pool: workers extracting into one folder raced
            from . import stage_pex
            print(f"stage_bench: extracted chain {stage_pex.extract()}", flush=True)
        elif a.view in ("kpex", "magic_c", "kpex_cell", "magic_c_cell"):
            from . import stage_kpex
            print(f"stage_bench: {a.view} chain {stage_kpex.extract(a.view)}", flush=True)
        p = {k: float(v) if "." in v else int(v) for k, v in (s.split("=") for s in a.set)}
        if a.what in ("explore", "range"):
            codes = [int(c) for c in a.codes.split(",")] if a.codes else SEG_ENDS
            if a.iref and a.what != "explore":
                raise GalopError("--iref is a probe: use it with explore only")
            i0, i63 = (float(x) for x in a.iref.split(",")) if a.iref else (0.0, 0.0)
            if a.old_bias and a.what != "explore":
                raise GalopError("--old-bias is a comparison: use it with explore only")
            jobs = [dict(code=code, corner=c, temp=t, tag=a.tag, p=p, cw=a.cw, view=a.view, two=a.two, tstep=a.tstep,
                         bias="starve" if a.old_bias else "pd",
                         **({"iref": i0 + (i63 - i0) * (code & 63) / 63} if a.iref else {}))
                    for (c, t) in corners for code in codes]
            res = ngspice.run_many(chain_job, jobs, progress=f"stage chain {a.view}")
            for r in res:
                print(f"  {r['view']} {r['corner']}/{r['temp']} code {r['code']:3d}: td rise {r['td_rise_ps']:.1f} ps, "
                      f"fall {r['td_fall_ps']:.1f} ps, E {r['e_stage_fj']:.1f} fJ/stage/edge, I(vdd) static {r.get('idc_ua', 0):.1f} uA")
            failed = []
            if set(SEG_ENDS) <= set(codes):
                rows = range_table(res)
                print_range(rows)
                if a.what == "range":
                    from . import records
                    for r in rows:
                        name = f"stage:range_{r['view']}_{r['corner']}{r['temp']}"
                        records.check(name, r["ok"], measured=r["fast_ps"],
                                      note=f"fast {r['fast_ps']:.1f} ps (<= {FAST_MAX_PS:.1f}), slow {r['slow_ps']:.1f} ps "
                                           f"(>= {SLOW_MIN_PS:.1f}), segments overlap {r['overlap']}")
                        if not r["ok"]:
                            failed.append(name)
            OUT.mkdir(parents=True, exist_ok=True)
            (OUT / f"{a.what}_{a.tag}_{a.view}.json").write_text(json.dumps(res, indent=1))
            if a.what == "range":
                from . import unmet
                print(f"stage_bench range: {time.time() - t0:.0f} s on {ngspice.workers()} workers")
                return unmet.gate(failed, who="stage_bench range")
        else:
            c, t = corners[0]
            if a.code == "auto":
                a.code = code_for_td(TD_405_PS, OUT / f"range_{a.tag}_{a.view}.json", c, t)
                print(f"Monte Carlo {a.view} {c}/{t}: the 4.05 GHz code ({TD_405_PS:.1f} ps) is {a.code}", flush=True)
            a.code = int(a.code)
            # seed 0: the nominal die of the same deck, code and step, for the sign that the dies differ
            # (galop.mc_dies, issue 23); the figures below are over seeds 1..runs only
            jobs = [dict(code=a.code, corner=c, temp=t, tag=a.tag, p=p, cw=a.cw, view=a.view, seed=s, tstep="5p",
                         mm_only=a.mm_only, two=a.two)
                    for s in range(0, a.runs + 1)]
            res = ngspice.run_many(chain_job, jobs, progress=f"stage Monte Carlo {a.view}")
            nominal, res = res[0], res[1:]
            sig = edge_sigma_pct(res)
            OUT.mkdir(parents=True, exist_ok=True)
            (OUT / f"mc_{a.tag}_{a.view}_{c}{t}.json").write_text(json.dumps(
                dict(runs=len(res), code=a.code, window_sigma_pct=sig, op_rise_sigma_pct=edge_sigma_pct(res, "tr"),
                     op_fall_sigma_pct=edge_sigma_pct(res, "tf"), td_ps=float(np.mean([r["td_rise_ps"] for r in res])),
                     mm_only=a.mm_only, overrides=p,
                     te=dict(nominal=nominal["te"], dies={str(r["seed"]): r["te"] for r in res})), indent=1))
            print(f"Monte Carlo {a.view} {c}/{t} code {a.code}: op rise sigma {edge_sigma_pct(res, 'tr'):.2f} %, fall "
                  f"{edge_sigma_pct(res, 'tf'):.2f} %; window-edge sigma {sig:.2f} % over "
                  f"{len(res)} runs (limit 2 %), td {np.mean([r['td_rise_ps'] for r in res]):.1f} ps")
            if not a.mm_only and not p:
                from . import mc_dies, records, unmet
                # the dies must differ from the nominal die and from each other by more than the Pelgrom floor
                sign = mc_dies.sign({r["seed"]: np.diff(r["te"]) for r in res}, np.diff(nominal["te"]),
                                    mc_dies.pelgrom_sigma_pct("line" if a.two else "pd_stage"))
                sign_name = f"{'two_stage' if a.two else 'pd_stage'}_{a.view}_{c}{t}"
                signed = mc_dies.check(sign_name, [(f"stage chain {a.view} {c}/{t}C window-edge spacings", sign)])
                need = 20 if (c, t) == ("tt", 27) else 10
                name = f"stage:mismatch_{'' if len(res) >= need else 'short_'}{a.view}_{c}{t}"
                from .spec import load as load_spec
                ok = load_spec()["edge_mismatch"].passes(sig)      # the line's row limit (2 %), not a copy
                records.check(name, ok, measured=sig, note=f"window-edge sigma {sig:.2f} % over {len(res)} runs "
                                                            f"(seeds 1..{len(res)}), code {a.code}")
                print(f"stage_bench mc: {time.time() - t0:.0f} s on {ngspice.workers()} workers")
                return unmet.gate(([] if ok else [name]) + ([] if signed else [f"mc_dies:{sign_name}"]),
                                  who="stage_bench mc")
    except GalopError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(f"stage_bench {a.what}: {time.time() - t0:.0f} s on {ngspice.workers()} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
