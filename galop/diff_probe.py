"""Probe of the one-inversion candidate stage (cells/delay_cell_diff) for issue 4: speed and mismatch.

Why: galop/stage_floor.py shows the line's two-inverter stage cannot reach 107.5 ps at ss/0 C once the
layout's wiring is on op/on. This probe asks the same questions of the pseudo-differential stage on a
12-stage ring with the line's bias DAC (cells/delay_cell_diff/tb_ring_diff.sp.j2):
  - td at the fast end of segment 0 (code 63) and the slow end of segment 3 (code 192), with and without
    the bench wiring estimate of galop/stage_floor.py (20/25 fF on op/on);
  - edge-to-edge sigma of the window edges te<1..9> over fixed-seed Monte Carlo runs (setseed K +
    mc_source, seeds from 1), the same statistic as the line's edge_mismatch row (galop/pulse.py).
Run: python -m galop.diff_probe [--runs N] [--code C]   (make diff-probe). Nothing here is signed off.
"""
import argparse
import sys

import numpy as np

from . import BUILD
from . import netlist, ngspice, pdk
from .sim import VDD, bits
from .sizing import SIZES
from .stage_floor import WIRE

N = 12
KEEPER = dict(wkn=2.0, wkp=4.0, lk=0.13)     # 0.3x the inverters: starved like them (first cut)


def ring_job(job) -> dict:
    """job = (code, corner, temp, tag, p, seed) -> td (ring period / 2N) and the window edge times."""
    code, corner, temp, tag, p, seed = job
    p = dict(SIZES, **KEEPER, **p)
    d = pdk.prepare_run_dir(BUILD / "sim" / "diff_probe" / f"{tag}_{corner}_{temp}_{code}_s{seed}")
    cell = netlist.render("delay_cell_diff/delay_cell_diff.sp.j2", name="galop_delay_cell_diff", X="X", p=p)
    txt = netlist.render("delay_cell_diff/tb_ring_diff.sp.j2", libs=pdk.model_libs(corner, mismatch=seed > 0),
                         temp=temp, corner=corner, cell=cell, bias=netlist.starve_bias(p=p), vdd=VDD, bits=bits(code),
                         tstep="5p", tstop="18n", n=N, cw_op=p.get("_cw_op", 0), cw_on=p.get("_cw_on", 0),
                         mc=seed > 0, seed=seed, tmeas="7n")
    (d / "tb.sp").write_text(txt)
    m = ngspice.run_deck(d / "tb.sp")["meas"]
    # one wave: edge 1's first window after tmeas, then each later edge's first window after it
    t1 = m["te1"]
    te = [m[f"te{k}"] if m[f"te{k}"] >= t1 else m[f"tf{k}"] for k in range(N)]
    return dict(td=(m["tb"] - m["ta"]) / (2 * N) * 1e12, te=te)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--runs", type=int, default=10)
    ap.add_argument("--code", type=int, default=158)
    a = ap.parse_args(argv)
    pts = [("tt", 27, 63), ("ss", 0, 63), ("ff", 85, 63), ("ff", 85, 192)]
    wires = {"schematic": {}, "wiring": dict(_cw_op=WIRE[0], _cw_on=WIRE[1])}
    jobs = [(code, c, t, name, w, 0) for name, w in wires.items() for c, t, code in pts]
    jobs += [(a.code, "tt", 27, "mc", {}, s) for s in range(a.runs + 1)]
    res = ngspice.run_many(ring_job, jobs, progress="diff probe (speed + Monte Carlo)")
    print(f"{'case':10s} " + " ".join(f"{c}/{t} code {code:3d}" for c, t, code in pts) + "   (td ps)")
    for name in wires:
        print(f"{name:10s} " + " ".join(f"{r['td']:16.1f}" for j, r in zip(jobs, res) if j[3] == name))
    dev = []
    for j, r in zip(jobs, res):
        if j[3] == "mc" and j[5] > 0:
            d = np.diff(np.array(r["te"][1:10]))        # edges 1..9: away from the ring's swap
            dev += list(d / d.mean() - 1)
    td = next(r["td"] for j, r in zip(jobs, res) if j[3] == "mc" and j[5] == 0)
    print(f"Monte Carlo tt/27 C code {a.code} (td {td:.1f} ps): edge-to-edge sigma {100 * np.std(dev, ddof=1):.2f} % "
          f"of td over {a.runs} runs (line limit 2 %)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
