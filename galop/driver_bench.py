"""Output driver benches (issue 6): gain steps, peak output, standby leakage and energy per pulse.

  python -m galop.driver_bench --form short    CI: tt/27, ss/0, ff/85 x 3 channels + leakage + planted fault
  python -m galop.driver_bench --form full     `make driver-sim`: also sf/27 and fs/27, plot into cells/driver/
  python -m galop.driver_bench --calibrate     fit of the per-setting CAL factors at tt/27 C, 4.05 GHz

Records gain_steps (worst |step - planned step| in dB over the three channels; a non-monotonic step is at
least the planned step away, so it fails) and peak_output (lowest Vpp at maximum gain over the channels)
for the sign-off report (build/records/driver.json). The driver's standby leakage and energy per pulse
are its shares of tile rows summed later: they go to build/driver/leakage.json and energy.json and are
checked here against the driver's own budget (below), not recorded as tile rows.

Driver standby check (both must hold at tt/27 C, the row's typical condition; ss/ff reported):
  * leakage <= LEAK_BUDGET_UA: the driver's allocation of the tile's 10 uA;
  * the standby cut: final-stage (vddo) rest current in standby <= idle / STACK_CUT_MIN. The stacked
    enable devices exist to cut the output stage's leakage (Wentzloff Fig. 6.4.4): two stacked off
    devices leak 4.7x less than one (galop/driver_sizing.py); the drain junctions of the low output are
    not cut, so the stage as a whole must at least halve. The absolute budget alone cannot see a lost
    stack: the driver leaks nanoamperes against a microampere budget.
Planted fault (--fault, also run by both forms): every leg's PMOS enable device shorted drain to source
(template option short_stack); the standby check must FAIL for it.
Planted fault for gain_steps and peak_output (also in both forms): legs 5-7 open (template option
open_legs); both rows must FAIL for it.
Exit code 1 if any check fails or the planted fault is not caught.
"""
import argparse
import json
import math
import shutil
import sys
import time

from . import BUILD, CELLS, GalopError
from . import driver_sizing as dz
from . import netlist, ngspice, pdk, records, unmet
from .hand import CHANNELS_GHZ, SHORT_CORNERS
from .spec import load as load_spec

OUT = BUILD / "driver"
NAME = "galop_driver"
FULL_CORNERS = SHORT_CORNERS + [("sf", 27), ("fs", 27)]
TR_PS = 35.0
BURST_NS = 2.0
LEAK_BUDGET_UA = 1.0      # 10 % of the tile's 10 uA: the line's 32 stages and bias hold most of the width
STACK_CUT_MIN = 2.0       # standby must at least halve the output stage's rest current (one stack: 4.7x on the channel)
BUDGET_AT = ("tt", 27)
CUT_AT = ("tt", 27)
ENERGY_SHARE_PJ = 40.0    # a driver that alone used the whole tile's 40 pJ could never fit


def drawable_sizes() -> dict:
    """dz.sizes() with every multi-finger width made ng x (a width per finger on the 10 nm grid): the kit
    PCell draws w/ng snapped to its grid, so 30.79 um in 7 fingers came out 30.765 um and LVS failed on
    the size. The change is under 0.1 % of any device (30.79 -> 30.80, 41.45 -> 41.49 um)."""
    s = dz.sizes()

    def snap(w, ng):
        return round(ng * round(w / ng, 2), 2)
    for d in s["legs"]:
        d["wn"], d["wp"] = snap(d["wn"], d["ngn"]), snap(d["wp"], d["ngp"])
    q = s["pre"]
    for w, ng in (("wp2", "ng2"), ("wp3", "ng3"), ("wn3", "ngn3")):
        q[w] = snap(q[w], q[ng])
    return s


def cell(sim=True, short_stack=False, open_legs=()) -> str:
    """The driver netlist (sim: X-prefixed kit devices; else CDL for LVS); faults as template options.
    Sizes: drawable_sizes() (simulation and layout use the same, drawable, widths)."""
    return netlist.render("driver/driver.sp.j2", name=NAME, X="X" if sim else "", s=drawable_sizes(),
                          short_stack=short_stack, open_legs=tuple(open_legs))


def burst_pwl(f_ghz: float, t0_ns=0.2) -> tuple:
    """PWL points of a rail-to-rail square burst of about BURST_NS at f (the XOR output stand-in)."""
    per = 1.0 / f_ghz
    n = max(1, round(BURST_NS * f_ghz))
    tr = TR_PS * 1e-3
    pts = [(0.0, 0.0)]
    for c in range(n):
        t = t0_ns + c * per
        pts += [(t, 0.0), (t + tr, dz.VDD), (t + per / 2, dz.VDD), (t + per / 2 + tr, 0.0)]
    return " ".join(f"{t:.4f}n {v:g}" for t, v in pts), n, t0_ns + n * per


def gain_job(job) -> dict:
    """All 8 gain settings at one (corner, temp, channel): Vpp at the 50 ohm load and supply energy.
    job = (corner, temp, f_ghz, tag, wave[, open_legs[, cell_text]]); cell_text replaces the schematic
    cell (galop.driver_pex passes the extracted netlist, same subckt name and port order)."""
    corner, temp, f_ghz, tag, wave = job[:5]
    open_legs = job[5] if len(job) > 5 else ()
    text = job[6] if len(job) > 6 else None       # another view of the cell (extracted netlist text)
    pdk.check_corner(corner)
    d = pdk.prepare_run_dir(OUT / "run" / tag / f"gain_{corner}_{temp}_{f_ghz}")
    pwl, n, t_end = burst_pwl(f_ghz)
    wfile = "wave_g7.txt" if wave else ""
    txt = netlist.render("driver/tb_gain.sp.j2", libs=pdk.model_libs(corner), temp=temp,
                         cell=text or cell(open_legs=open_legs),
                         name=NAME, vdd=dz.VDD, corner=corner, f_ghz=f_ghz, tr_ps=TR_PS, ncyc=n, pwl=pwl,
                         cpad_pf=dz.C_PAD_PF + dz.C_BONDPAD_PF, rl=dz.RL, tstep="2p",
                         tstop=f"{t_end + 0.8:.3f}n", t_from=f"{0.2 + 0.5:.3f}n", t_to=f"{t_end + 0.1:.3f}n",
                         wave=wfile, klu=text is not None)     # KLU: 2x faster on the extracted netlist
    (d / "tb.sp").write_text(txt)
    m = ngspice.run_deck(d / "tb.sp")["meas"]
    try:
        vpp = [m[f"vpp_{g}"] * 1e3 for g in range(8)]
        e = [m[f"e_pj_{g}"] for g in range(8)]
    except KeyError as k:
        raise GalopError(f"{d / 'tb.sp'}: measure {k} missing; see tb.log") from None
    return dict(corner=corner, temp=temp, f_ghz=f_ghz, vpp_mv=vpp, energy_pj=e,
                wave=str(d / wfile) if wave else "")


def leak_job(job) -> dict:
    """Rest currents (standby and active idle) of the driver at (corner, temp)."""
    corner, temp, tag, short_stack = job
    pdk.check_corner(corner)
    d = pdk.prepare_run_dir(OUT / "run" / tag / f"leak_{corner}_{temp}{'_fault' if short_stack else ''}")
    txt = netlist.render("driver/tb_leak.sp.j2", libs=pdk.model_libs(corner), temp=temp,
                         cell=cell(short_stack=short_stack), name=NAME, vdd=dz.VDD, corner=corner,
                         cpad_pf=dz.C_PAD_PF + dz.C_BONDPAD_PF, rl=dz.RL)
    (d / "tb.sp").write_text(txt)
    m = ngspice.run_deck(d / "tb.sp")["meas"]
    try:
        r = dict(corner=corner, temp=temp, short_stack=short_stack,
                 stby_ua=(m["ileak_dd"] + m["ileak_ddo"]) * 1e6, stby_out_ua=m["ileak_ddo"] * 1e6,
                 idle_ua=(m["iidle_dd"] + m["iidle_ddo"]) * 1e6, idle_out_ua=m["iidle_ddo"] * 1e6)
    except KeyError as k:
        raise GalopError(f"{d / 'tb.sp'}: value {k} missing; see tb.log") from None
    r["stack_cut"] = r["idle_out_ua"] / r["stby_out_ua"] if r["stby_out_ua"] > 0 else math.inf
    return r


def decode_job(job) -> dict:
    """DC check of the gain decoder: leg enables at every (code, stby) at one corner."""
    corner, temp, tag = job
    d = pdk.prepare_run_dir(OUT / "run" / tag / f"decode_{corner}_{temp}")
    txt = netlist.render("driver/tb_decode.sp.j2", libs=pdk.model_libs(corner), temp=temp, cell=cell(),
                         name=NAME, vdd=dz.VDD, corner=corner)
    (d / "tb.sp").write_text(txt)
    m = ngspice.run_deck(d / "tb.sp")["meas"]
    try:
        return {(c, s): [m[f"en{k}_{c}_{s}"] for k in range(1, 8)] + [m[f"enb0_{c}_{s}"]]
                for c in range(8) for s in (0, 1)}
    except KeyError as k:
        raise GalopError(f"{d / 'tb.sp'}: value {k} missing; see tb.log") from None


def steps_db(vpp: list) -> list:
    return [20 * math.log10(vpp[g] / vpp[g - 1]) if vpp[g] > 0 and vpp[g - 1] > 0 else -math.inf
            for g in range(1, 8)]


def gain_check(res: dict) -> dict:
    """Worst step error (dB) and monotonicity over one corner's channels."""
    errs, mono = [], True
    for r in res:
        st = steps_db(r["vpp_mv"])
        r["steps_db"] = st
        mono &= all(s > 0 for s in st)
        errs.append(max(abs(s - dz.STEP_DB) for s in st))
    return dict(step_err_db=max(errs), monotonic=mono, peak_mvpp=min(r["vpp_mv"][7] for r in res))


def leak_check(rows: list) -> dict:
    """The driver's standby check over the leakage results (needs tt/27 and ff/85)."""
    by = {(r["corner"], r["temp"]): r for r in rows}
    if BUDGET_AT not in by or CUT_AT not in by:
        raise GalopError("galop/driver_bench.py: the standby check needs tt/27 and ff/85 leakage runs")
    ok_budget = by[BUDGET_AT]["stby_ua"] <= LEAK_BUDGET_UA
    ok_cut = by[CUT_AT]["stack_cut"] >= STACK_CUT_MIN
    return dict(stby_ua=by[BUDGET_AT]["stby_ua"], budget_ua=LEAK_BUDGET_UA, stack_cut=by[CUT_AT]["stack_cut"],
                stack_cut_min=STACK_CUT_MIN, pass_budget=ok_budget, pass_cut=ok_cut,
                status="PASS" if ok_budget and ok_cut else "FAIL")


def leak_text(chk: dict, what: str) -> str:
    return (f"{what}: standby at tt/27C {chk['stby_ua'] * 1e3:.2f} nA (budget {LEAK_BUDGET_UA * 1e3:.0f} nA), "
            f"standby cut of the output stage at {CUT_AT[0]}/{CUT_AT[1]}C {chk['stack_cut']:.2f}x (min {STACK_CUT_MIN:g}x) "
            f"-> driver standby check {chk['status']}")


def plot(gain: list, path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=90)
    for r in gain:
        db = [20 * math.log10(v / 1e3) for v in r["vpp_mv"]]
        ax.plot(range(8), db, marker="o", ms=3, lw=1,
                label=f"{r['corner']}/{r['temp']}C {r['f_ghz']} GHz")
    ref = gain[0]["vpp_mv"][7] / 1e3
    ax.plot(range(8), [20 * math.log10(ref) - (7 - g) * dz.STEP_DB for g in range(8)], "k--", lw=1,
            label=f"plan: {dz.STEP_DB:g} dB/step")
    ax.axhline(20 * math.log10(0.3), color="r", lw=0.8, ls=":", label="300 mVpp")
    ax.set_xlabel("gain setting (3b code)")
    ax.set_ylabel("Vpp at 50 ohm [dBV]")
    ax.set_title("GALOP driver gain versus setting (schematic)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=5.5, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def calibrate() -> int:
    """Fit of CAL at tt/27 C, 4.05 GHz: relative steps from the measured max, two fixed-point moves."""
    r = gain_job(("tt", 27, 4.05, "cal", False))
    v = r["vpp_mv"]
    k = v[7] / 1e3 / dz.VDD / dz.planned_amplitude(7)
    new = []
    for g in range(8):
        a_t = dz.planned_amplitude(g)
        a_m = v[g] / 1e3 / dz.VDD / k
        x = lambda a: a / (1 - a)      # noqa: E731
        new.append(round(dz.CAL[g] * x(a_t) / x(min(a_m, 0.95)), 3))
    print("measured Vpp (mV):", [f"{x:.1f}" for x in v])
    print("steps (dB):", [f"{s:.2f}" for s in steps_db(v)])
    print("suggested CAL =", tuple(new))
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--form", choices=("short", "full"), default="short")
    ap.add_argument("--fault", action="store_true", help="run only the planted fault (shorted stack)")
    ap.add_argument("--calibrate", action="store_true")
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        if a.calibrate:
            return calibrate()
        OUT.mkdir(parents=True, exist_ok=True)
        if a.fault:
            run_fault()
            run_gain_fault(load_spec())
            ck = records.read_checks()
            return unmet.gate([n for n in ("fault:driver_open_legs", "fault:driver_stack_short_own_check")
                               if not ck[n]["passed"]], who="driver faults")
        return run(a.form, t0)
    except GalopError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


GAIN_FAULT_LEGS = (5, 6, 7)   # (6, 7) left 315 mVpp once the enables were made stiff (peak +12 %)


def run_gain_fault(spec) -> int:
    """Planted fault for gain_steps and peak_output: legs 6 and 7 open (enables tied off), tt/27 C,
    4.05 GHz. Both checks must FAIL."""
    r = gain_job(("tt", 27, 4.05, "fault_gain", False, GAIN_FAULT_LEGS))
    chk = gain_check([r])
    ok_g = spec["gain_steps"].passes(chk["step_err_db"]) and chk["monotonic"]
    ok_p = spec["peak_output"].passes(chk["peak_mvpp"])
    (OUT / "fault_gain.json").write_text(json.dumps(dict(chk, open_legs=GAIN_FAULT_LEGS, row=r), indent=1))
    print(f"planted fault (legs {GAIN_FAULT_LEGS} open), tt/27C 4.05 GHz: step error {chk['step_err_db']:.2f} dB, "
          f"monotonic={chk['monotonic']} -> gain_steps {'PASS' if ok_g else 'FAIL'}; peak {chk['peak_mvpp']:.0f} "
          f"mVpp -> peak_output {'PASS' if ok_p else 'FAIL'}")
    records.check("fault:driver_open_legs", not (ok_g or ok_p), measured=chk["peak_mvpp"],
                  note=f"legs {GAIN_FAULT_LEGS} open, tt/27C 4.05 GHz: step error {chk['step_err_db']:.2f} dB, "
                       f"peak {chk['peak_mvpp']:.0f} mVpp")
    if ok_g or ok_p:
        print("driver: open-leg fault NOT caught by " + " and ".join(
            n for n, ok in (("gain_steps", ok_g), ("peak_output", ok_p)) if ok), file=sys.stderr)
        return 1
    print("driver: open-leg fault caught (gain_steps and peak_output FAIL as they must)")
    return 0


def run_fault() -> int:
    """Planted fault: shorted stacked PMOS enable devices; the standby check must FAIL."""
    rows = ngspice.run_many(leak_job, [(c, tc, "fault", True) for c, tc in sorted({BUDGET_AT, CUT_AT})])
    r = dict(leak_check(rows), rows=rows)
    (OUT / "fault.json").write_text(json.dumps(r, indent=1))
    print(leak_text(r, "planted fault (shorted stacked PMOS enable devices)"))
    records.check("fault:driver_stack_short_own_check", r["status"] != "PASS",
                  note="shorted stacked PMOS enable devices against the driver's own standby check (not the tile's "
                       "standby_leakage row: see spec/unmet.csv)")
    if r["status"] == "PASS":
        print("driver: planted fault NOT caught by the standby leakage check", file=sys.stderr)
        return 1
    print("driver: planted fault caught (standby leakage check FAILS as it must)")
    return 0


def run(form: str, t0: float) -> int:
    corners = SHORT_CORNERS if form == "short" else FULL_CORNERS
    spec = load_spec()
    gjobs = [(c, t, f, form, (c, t, f) == ("tt", 27, 4.05)) for c, t in corners for f in CHANNELS_GHZ]
    ljobs = [(c, t, form, False) for c, t in corners]
    print(f"driver ({form}): {len(gjobs)} gain decks (8 settings each) + {len(ljobs)} leakage decks "
          f"on {ngspice.workers()} workers", flush=True)
    both = ngspice.run_many(_any_job, [("g", j) for j in gjobs] + [("l", j) for j in ljobs], "driver decks")
    gain, leak = both[:len(gjobs)], both[len(gjobs):]
    fails = []
    recs = []
    summary = []
    print(f"{'corner':8s} {'peak mVpp (3.45/4.05/4.65)':28s} {'step err dB':>11s} {'mono':>5s}  E@g7 pJ")
    for c, t in corners:
        res = [r for r in gain if (r["corner"], r["temp"]) == (c, t)]
        chk = gain_check(res)
        note = ("monotonic" if chk["monotonic"] else "NOT monotonic") + \
            f"; planned step {dz.STEP_DB:g} dB; worst of {', '.join(str(f) for f in CHANNELS_GHZ)} GHz"
        recs.append(records.record("gain_steps", c, t, chk["step_err_db"], note=note,
                                   invalid="" if chk["monotonic"] else "gain not monotonic"))
        recs.append(records.record("peak_output", c, t, chk["peak_mvpp"],
                                   note="gain 7, lowest of the 3 channels, 50 ohm after pad C and DC block"))
        ok_g = spec["gain_steps"].passes(chk["step_err_db"]) and chk["monotonic"]
        ok_p = spec["peak_output"].passes(chk["peak_mvpp"])
        if not ok_g:
            fails.append(f"gain_steps {c}/{t}C: step error {chk['step_err_db']:.2f} dB, monotonic={chk['monotonic']}")
        if not ok_p:
            fails.append(f"peak_output {c}/{t}C: {chk['peak_mvpp']:.0f} mVpp < {spec['peak_output'].limit:g}")
        peaks = " / ".join(f"{r['vpp_mv'][7]:.0f}" for r in res)
        ens = " / ".join(f"{r['energy_pj'][7]:.2f}" for r in res)
        print(f"{c + '/' + str(t):8s} {peaks:28s} {chk['step_err_db']:11.2f} {str(chk['monotonic']):>5s}  {ens}")
        summary.append(dict(corner=c, temp=t, **chk))
    for r in gain:
        print(f"  {r['corner']}/{r['temp']}C {r['f_ghz']} GHz Vpp(mV) by setting: "
              + " ".join(f"{v:.0f}" for v in r["vpp_mv"]) + "  steps(dB): "
              + " ".join(f"{s:.2f}" for s in r["steps_db"]))
    # energy: the driver's share of the tile's energy_per_pulse row
    en = [dict(corner=r["corner"], temp=r["temp"], f_ghz=r["f_ghz"], energy_pj_by_setting=r["energy_pj"],
               energy_pj_max_gain=r["energy_pj"][7], burst_ns=BURST_NS) for r in gain]
    worst_e = max(e["energy_pj_max_gain"] for e in en)
    (OUT / "energy.json").write_text(json.dumps(dict(
        note="driver's share only (supply charge of vdd + vddo over one ~2 ns pulse and its tail); the tile "
             "row energy_per_pulse is summed later", tile_limit_pj=spec["energy_per_pulse"].limit,
        worst_pj=worst_e, rows=en), indent=1))
    print(f"energy per pulse (driver share, max gain): worst {worst_e:.2f} pJ = "
          f"{100 * worst_e / spec['energy_per_pulse'].limit:.0f} % of the tile's 40 pJ")
    records.check(f"driver:energy_share_{form}", worst_e <= ENERGY_SHARE_PJ, measured=worst_e,
                  note=f"driver's energy per pulse at max gain <= {ENERGY_SHARE_PJ:g} pJ (its share of the tile's 40 pJ)")
    if worst_e > ENERGY_SHARE_PJ:
        fails.append(f"energy: driver alone {worst_e:.1f} pJ > {ENERGY_SHARE_PJ:g} pJ")
    # leakage: the driver's share of the tile's standby_leakage row
    chk = leak_check(leak)
    (OUT / "leakage.json").write_text(json.dumps(dict(
        note="driver's share only (vdd + vddo at rest, standby); the tile row standby_leakage is summed "
             "later; the driver budget and the standby cut are checked at tt/27 C, others reported",
        tile_limit_ua=spec["standby_leakage"].limit, check=chk, rows=leak), indent=1))
    for r in leak:
        print(f"leakage {r['corner']}/{r['temp']}C: standby {r['stby_ua'] * 1e3:.2f} nA "
              f"(output stage {r['stby_out_ua'] * 1e3:.2f} nA), active idle {r['idle_ua'] * 1e3:.2f} nA "
              f"(output stage {r['idle_out_ua'] * 1e3:.2f} nA), output-stage cut {r['stack_cut']:.1f}x")
    print(leak_text(chk, "driver"))
    records.check(f"driver:standby_share_{form}", chk["status"] == "PASS", note=leak_text(chk, "driver")[:300])
    if chk["status"] != "PASS":
        fails.append(leak_text(chk, "standby leakage (driver)"))
    (OUT / f"gain_{form}.json").write_text(json.dumps(dict(summary=summary, rows=gain), indent=1))
    records.write("driver", recs)
    plot(gain, OUT / f"gain_vs_setting_{form}.png")
    if form == "full":
        shutil.copyfile(OUT / "gain_vs_setting_full.png", CELLS / "driver" / "gain_vs_setting.png")
    run_fault()
    run_gain_fault(spec)          # planted faults, both forms: their verdicts are check records
    for f in fails:
        print(f"driver FAIL: {f}", file=sys.stderr)
    print(f"driver ({form}): {'PASS' if not fails else 'FAIL'} in {time.time() - t0:.0f} s")
    failed_cells = [(r["row"], records.corner_key(r["corner"], r["temp_c"]), r["view"]) for r in recs
                    if not spec[r["row"]].passes(r["measured"]) or r.get("invalid")]
    ck = records.read_checks()
    failed_checks = [n for n in ("fault:driver_open_legs", "fault:driver_stack_short_own_check",
                                 f"driver:energy_share_{form}", f"driver:standby_share_{form}") if not ck[n]["passed"]]
    return unmet.gate(failed_checks, failed_cells, who=f"driver {form}")


def _any_job(j):
    kind, job = j
    return gain_job(job) if kind == "g" else leak_job(job)


if __name__ == "__main__":
    sys.exit(main())
