"""The corner mapping held to the kit's documented sense (issue 26): `make corner-sense`, run in `make test`
before any bench simulates.

galop/pdk.py maps each corner label (tt ss ff sf fs) to kit sections: model_libs (cornerMOSlv.lib lv MOS,
cornerCAP.lib MIM, cornerRES.lib rppd) and pad_libs (cornerMOShv.lib hv MOS, cornerRES.lib, cornerDIO.lib) for
the kit pad. Every bench deck takes its model lines from there (galop.netlist.render and galop.ngspice.run_deck
refuse any other lines: galop.pdk.check_deck / deck_corners). This bench renders, for every label (corner x
temperature of galop.pdk.TEMPS), cells/kit_sense/tb_corner_sense.sp.j2 with exactly those lines and `.temp`, and
measures each device family of unit kit devices on its own:
  - sg13_lv NMOS and PMOS saturation current (W/L 1/0.13 um, |Vgs| = |Vds| = 1.2 V);
  - the MIM capacitance of a 10 x 10 um cap_cmim (AC, 1 MHz); the resistance of a 1 x 10 um rppd (DC 0.1 V);
  - for the pad sections: sg13_hv NMOS/PMOS (1/0.45 um, 3.3 V), the rppd again, a schottky_nbl1 at 0.3 V
    forward (cornerDIO.lib's sections differ only in the schottky);
  - the temperature ngspice simulated at (a B source reading `temper`).
and requires the sense the kit documents (SENSE below, from the section headers of cornerMOSlv.lib /
cornerMOShv.lib "Slow n, Slow p" ..., cornerCAP.lib / cornerRES.lib "Best Case" / "Worst Case" and cornerDIO.lib
-3/+3 sigma) with galop/pdk.py's pairing (slow silicon with the largest caps and the highest rppd, fast with the
smallest and lowest, sf/fs typical): against tt at the same temperature a figure must move by at least MIN_SHIFT
in the documented direction, or stay within SAME_TOL where the pairing is typical; the read-back temperature
must equal the label within TEMP_TOL; and at each corner a strongly-on lv MOS must carry less current, and the rppd
more resistance, at each hotter label (TEMP_SENSE: at least a fraction per kelvin).
A miss prints one line naming the corner mapping (galop/pdk.py, the label, the family, the section the deck
loaded and the fix) and records check kit:corner_mapping FAILED (spec/scope.csv corner_mapping); exit 1 unless
spec/unmet.csv holds it (galop.unmet.gate).
"""
import argparse
import sys

from . import BUILD, GalopError
from . import netlist, ngspice, pdk, records, unmet

OUT = BUILD / "corner_sense"
CHECK = "kit:corner_mapping"
VDD, VHV = 1.2, 3.3
DEV = dict(w_lv=1, l_lv=0.13, w_hv=1, l_hv=0.45, w_cap=10, l_cap=10, w_res=1, l_res=10, v_res=0.1, v_dio=0.3)
#: a corner's figure must differ from tt's (same temperature) by at least this fraction in the documented
#: direction (the kit's corners move these unit devices by 10-30 %, the MIM and rppd by 10 %)
MIN_SHIFT = 0.03
#: where the pairing is typical (sf/fs caps, resistors, diodes), the figure must equal tt's within this fraction
SAME_TOL = 0.01
#: read-back temperature (C) against the label
TEMP_TOL = 0.01
#: (key, part, family, unit, scale, {corner: sense vs tt: -1 lower, +1 higher, 0 equal}, kit section it reads)
FAMILIES = (
    ("id_nmos_lv", "core", "sg13_lv NMOS Id", "uA", 1e6, {"ss": -1, "ff": 1, "sf": -1, "fs": 1},
     "model_libs: cornerMOSlv.lib mos_<corner>"),
    ("id_pmos_lv", "core", "sg13_lv PMOS Id", "uA", 1e6, {"ss": -1, "ff": 1, "sf": 1, "fs": -1},
     "model_libs: cornerMOSlv.lib mos_<corner>"),
    ("c_cmim", "core", "MIM C", "fF", 1e15, {"ss": 1, "ff": -1, "sf": 0, "fs": 0},
     "model_libs: cornerCAP.lib CAP_FOR (ss cap_wcs, ff cap_bcs, sf/fs cap_typ)"),
    ("r_rppd", "core", "rppd R", "ohm", 1, {"ss": 1, "ff": -1, "sf": 0, "fs": 0},
     "model_libs(res=True): cornerRES.lib RES_FOR (ss res_wcs, ff res_bcs, sf/fs res_typ)"),
    ("id_nmos_hv", "pad", "sg13_hv NMOS Id", "uA", 1e6, {"ss": -1, "ff": 1, "sf": -1, "fs": 1},
     "pad_libs: cornerMOShv.lib mos_<corner>"),
    ("id_pmos_hv", "pad", "sg13_hv PMOS Id", "uA", 1e6, {"ss": -1, "ff": 1, "sf": 1, "fs": -1},
     "pad_libs: cornerMOShv.lib mos_<corner>"),
    ("r_rppd_pad", "pad", "rppd R (pad)", "ohm", 1, {"ss": 1, "ff": -1, "sf": 0, "fs": 0},
     "pad_libs: cornerRES.lib RES_FOR"),
    ("i_schottky", "pad", "schottky I", "uA", 1e6, {"ss": -1, "ff": 1, "sf": 0, "fs": 0},
     "pad_libs: cornerDIO.lib DIO_FOR (ss dio_ss, ff dio_ff, sf/fs dio_tt)"),
)
#: what the kit documents for each sense (the fix names it)
KIT_SAYS = {
    ("MOS", "ss"): "mos_ss (Slow n, Slow p)", ("MOS", "ff"): "mos_ff (Fast n, Fast p)",
    ("MOS", "sf"): "mos_sf (Slow n, Fast p)", ("MOS", "fs"): "mos_fs (Fast n, Slow p)",
}
#: families whose value falls (-1) or rises (+1) with temperature at every corner, by at least this fraction per
#: kelvin between adjacent labels (strongly-on lv MOS: mobility, -0.07 to -0.09 %/K here; rppd: the kit's tc1
#: 170 ppm/K with its contact term, +0.013 to +0.016 %/K here)
TEMP_SENSE = {"id_nmos_lv": (-1, 2e-4), "id_pmos_lv": (-1, 2e-4), "r_rppd": (1, 5e-5)}
PARTS = ("core", "pad")


def labels() -> list:
    """Every corner label the benches may use: each MOS corner at each checked temperature."""
    return [(c, t) for c in pdk.MOS_CORNERS for t in pdk.TEMPS]


def render(corner: str, temp, part: str) -> str:
    """The sense deck of one label and part, with the model lines the benches get (model_libs / pad_libs)."""
    libs = pdk.model_libs(corner, res=True) if part == "core" else pdk.pad_libs(corner)
    return netlist.render("kit_sense/tb_corner_sense.sp.j2", libs=libs, temp=temp, corner=corner, part=part,
                          vdd=VDD, vhv=VHV, **DEV)


def run_job(deck) -> dict:
    return ngspice.run_deck(deck)["meas"]


def simulate(lab=None, out=None) -> tuple:
    """Render and run the decks of every label (default: labels()); ({(corner, temp): {key: value}},
    {(corner, temp, part): kit lines of the deck})."""
    lab = list(lab or labels())
    out = out or OUT
    decks, jobs, lines = [], [], {}
    for c, t in lab:
        for part in PARTS:
            txt = render(c, t, part)
            lines[(c, t, part)] = pdk.deck_corners(txt, f"corner sense {c}/{t}")[1]
            d = pdk.prepare_run_dir(out / f"{c}{t}_{part}")
            (d / "tb.sp").write_text(txt)
            decks.append((c, t, part))
            jobs.append(d / "tb.sp")
    res = ngspice.run_many(run_job, jobs)
    figs = {}
    for (c, t, part), m in zip(decks, res):
        f = figs.setdefault((c, t), {})
        for k, v in m.items():
            f[k if k != "temp_c" else f"temp_{part}"] = v
    return figs, lines


def _loaded(lines, c, t, part, fam_key) -> str:
    lib = {"id_nmos_lv": "cornerMOSlv.lib", "id_pmos_lv": "cornerMOSlv.lib", "c_cmim": "cornerCAP.lib",
           "r_rppd": "cornerRES.lib", "id_nmos_hv": "cornerMOShv.lib", "id_pmos_hv": "cornerMOShv.lib",
           "r_rppd_pad": "cornerRES.lib", "i_schottky": "cornerDIO.lib"}[fam_key]
    secs = [s for f, s in (lines or {}).get((c, t, part), []) if f == lib]
    return f"{lib} {secs[0]}" if secs else f"{lib} (not loaded)"


def evaluate(figs: dict, lines: dict = None) -> tuple:
    """(table rows, failure lines). figs: {(corner, temp): {key: value}} with tt at every temperature used."""
    rows, fails = [], []
    where = "galop/pdk.py corner mapping"
    for (c, t), f in sorted(figs.items(), key=lambda kv: (pdk.MOS_CORNERS.index(kv[0][0]), kv[0][1])):
        for part in PARTS:
            tr = f.get(f"temp_{part}")
            if tr is None:
                fails.append(f"{where}: label {c}/{t:g} C, {part} deck: no read-back temperature; see "
                             f"{OUT}/{c}{t}_{part}/tb.log")
            elif abs(tr - t) > TEMP_TOL:
                fails.append(f"{where}: label {c}/{t:g} C simulated at {tr:g} C ({part} deck); the deck's .temp must "
                             "be the label's temperature (galop.pdk.check_deck; the template's .temp line)")
        ref = figs.get(("tt", t), {})
        for key, part, fam, unit, sc, sense, src in FAMILIES:
            v, v0 = f.get(key), ref.get(key)
            if v is None or v0 is None:
                fails.append(f"{where}: label {c}/{t:g} C, {fam}: no figure (or no tt/{t:g} C reference); see "
                             f"{OUT}/{c}{t}_{part}/tb.log")
                continue
            ratio = v / v0
            s = 0 if c == "tt" else sense[c]
            ok = (ratio <= 1 - MIN_SHIFT if s < 0 else ratio >= 1 + MIN_SHIFT if s > 0
                  else abs(ratio - 1) <= SAME_TOL)
            rows.append(dict(corner=c, temp=t, key=key, family=fam, value=v * sc, unit=unit, ratio=ratio,
                             sense=s, ok=ok))
            if not ok:
                need = (f"<= x{1 - MIN_SHIFT:.3f}" if s < 0 else f">= x{1 + MIN_SHIFT:.3f}" if s > 0
                        else f"x1 +/- {SAME_TOL:g}")
                word = {-1: "lower than", 1: "higher than", 0: "equal to"}[s]
                kit = KIT_SAYS.get(("MOS", c), "") if key.startswith("id_") and "mos" in key else ""
                fails.append(f"{where}: label {c}/{t:g} C, {fam} {v * sc:.4g} {unit} is not {word} tt's "
                             f"{v0 * sc:.4g} {unit} (x{ratio:.3f}, need {need}; deck loaded "
                             f"{_loaded(lines, c, t, part, key)}); fix galop/pdk.py ({src})"
                             + (f" so '{c}' loads the kit's {kit}" if kit else ""))
    # temperature sense at each corner, adjacent labels
    for c in pdk.MOS_CORNERS:
        ts = sorted(t for (cc, t) in figs if cc == c)
        for lo, hi in zip(ts, ts[1:]):
            for key, (d, per_k) in TEMP_SENSE.items():
                a, b = figs[(c, lo)].get(key), figs[(c, hi)].get(key)
                if a is None or b is None:
                    continue
                slope = (b / a - 1) / (hi - lo)
                if not d * slope >= per_k:
                    fam = next(x[2] for x in FAMILIES if x[0] == key)
                    fails.append(f"{where}: {c} at {hi:g} C vs {lo:g} C: {fam} {100 * slope:+.4f} %/K, the kit's "
                                 f"sense is {'down' if d < 0 else 'up'} by >= {100 * per_k:g} %/K; the deck's .temp "
                                 "is not the label (the template's .temp line; galop.pdk.check_deck)")
    return rows, fails


def table(rows: list, figs: dict) -> str:
    keys = [x[0] for x in FAMILIES]
    hdr = f"  {'label':7s} {'T read':>6s} " + " ".join(f"{x[2] + ' ' + x[3]:>18s}" for x in FAMILIES)
    out = [hdr]
    byl = {}
    for r in rows:
        byl.setdefault((r["corner"], r["temp"]), {})[r["key"]] = r
    for (c, t), d in byl.items():
        cells = []
        for k in keys:
            r = d.get(k)
            cells.append(f"{'-':>18s}" if r is None else
                         f"{r['value']:9.4g} x{r['ratio']:.3f}{' ' if r['ok'] else '!'}".rjust(18))
        tr = figs[(c, t)].get("temp_core", float("nan"))
        out.append(f"  {c + str(t):7s} {tr:6.2f} " + " ".join(cells))
    return "\n".join(out)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.parse_args(argv)
    try:
        print(f"corner sense: {len(labels())} labels x {len(PARTS)} decks (galop/pdk.py model_libs / pad_libs, "
              f"cells/kit_sense/tb_corner_sense.sp.j2)", flush=True)
        figs, lines = simulate()
        rows, fails = evaluate(figs, lines)
    except GalopError as e:
        print(f"error: {e}", file=sys.stderr)
        records.check(CHECK, False, note=f"not run: {e}")
        return 1
    print(table(rows, figs))
    print(f"  (ratio vs tt at the same temperature; sense: ss/ff/sf/fs at least x{1 - MIN_SHIFT:.2f}/x{1 + MIN_SHIFT:.2f} "
          f"in the kit's direction, typical pairings within {SAME_TOL:.0%}; temperature read back within {TEMP_TOL:g} C; "
          f"lv Id down >= {100 * TEMP_SENSE['id_nmos_lv'][1]:g} %/K, rppd up >= {100 * TEMP_SENSE['r_rppd'][1]:g} %/K "
          "between adjacent labels; '!' a miss)")
    n = len(rows)
    records.check(CHECK, not fails, measured=len(fails),
                  note=f"{n} family figures at {len(figs)} labels, {len(fails)} sense failures"
                  + (": " + fails[0] if fails else ""))
    for f in fails:
        print(f"error: {f}", flush=True)
    print(f"corner sense: {'PASS' if not fails else 'FAIL'} ({n} figures, {len(fails)} failures, check {CHECK})",
          flush=True)
    return unmet.gate(failed_checks=[CHECK] if fails else [], who="corner-sense")


if __name__ == "__main__":
    sys.exit(main())
