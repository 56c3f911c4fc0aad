"""Which devices make the edge mismatch: Monte Carlo of the line in pulse mode with the kit's mismatch on
ONE device group of the stages at a time (mm_ok=0 on all others), at one code and corner.

Why: the edge_mismatch row is a sigma of stage delays measured at the combiner's inputs (edge<k>), so it
holds the stage itself and the window path (taps, NAND). Sigmas of independent groups add in quadrature;
this tells where area buys the most. Session 4 used it to size the taps (galop/sizing.py).
Run: python -m galop.mismatch_groups [--code C] [--runs N] [--groups tap1,inv,...]
"""
import argparse
import sys

import numpy as np

from . import GalopError, ngspice, pulse

#: device-name patterns of cells/delay_cell/delay_cell.sp.j2
GROUPS = dict(inv=r"M[NP][AB]\d?", starve=r"MS[NP][AB]", capsw=r"MK[NP][AB]\d", caps=r"C[AB]\d",
              tap1=r"MB[NP][13]", tap2=r"MB[NP][24]", nand=r"M[NP]M\d", all=r".*")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--code", type=int, default=168)
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=27)
    ap.add_argument("--runs", type=int, default=8)
    ap.add_argument("--td-ps", type=float, default=200.0, help="upper stage delay, sizes the transient")
    ap.add_argument("--groups", default=",".join(GROUPS))
    a = ap.parse_args(argv)
    groups = a.groups.split(",")
    bad = [g for g in groups if g not in GROUPS]
    if bad:
        print(f"error: galop/mismatch_groups.py: unknown group(s) {bad}; use {', '.join(GROUPS)}")
        return 1
    jobs = [(a.code, a.corner, a.temp, f"mm_groups/{g}", s, dict(mm_only=GROUPS[g], td_ps=a.td_ps, tstep=pulse.TSTEP_MC,
                                                              tagx=g))
            for g in groups for s in range(1, a.runs + 1)]
    try:
        res = ngspice.run_many(pulse.pulse_job, jobs, progress=f"mismatch groups ({a.corner}/{a.temp:g} C code {a.code})")
    except GalopError as e:
        print(f"error: {e}")
        return 1
    print(f"{'group':8s} {'sigma %':>8s} {'td ps':>7s}")
    for g in groups:
        runs = [r for j, r in zip(jobs, res) if j[5]["tagx"] == g]
        td = np.mean([pulse.stage_delays(r["t"]).mean() for r in runs]) * 1e12
        print(f"{g:8s} {pulse.edge_mismatch_pct(runs):8.2f} {td:7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
