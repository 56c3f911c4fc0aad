"""Sizing aid for the line's DAC and cap bank: ring at the segment ends, fit, scan.

Why: the stage follows td = a_k + b_k / I within cap segment k (I = nbase + starve code, in DAC units): a_k
is the inverter-limited floor, b_k the starved part. One code step is b/I^2 (coarse at low codes) and the
segments must overlap at every corner over the channels' td (107.5-144.9 ps). Ring runs at codes 0, 16, 63
of each segment at tt/27, ss/0, ff/85 give a_k, b_k (least squares over the 3 points); the scan then moves
nbase, the unit current u (u = old diode width / new one) and the cap increment cs (unit cap area scale,
applied to the part of a_k, b_k above segment 0) and scores each by the SAR rule of galop/sar.py on the
model: worst centre error and worst step. The winner is only a proposal: `make sim-short` judges it.
Run: python -m galop.segment_fit   (uses galop/sizing.py as it stands; ring runs cached in build/sim/segfit)
"""
import sys

import numpy as np

from . import ngspice, ring
from .sizing import SIZES

CORNERS = [("tt", 27), ("ss", 0), ("ff", 85)]
CH_TD = [144.93, 123.46, 107.53]        # ps: 1 / (2 f_ch) for 3.45, 4.05, 4.65 GHz
POINTS = (0, 16, 63)


def fit(td: dict, nbase: int) -> dict:
    """{(corner, temp, k): (a, b)} from {(corner, temp, code): td_ring_ps}."""
    model = {}
    for ct in CORNERS:
        for k in range(4):
            i = np.array([nbase + c for c in POINTS], float)
            y = np.array([td[ct + (64 * k + c,)] for c in POINTS])
            a, b = np.linalg.lstsq(np.c_[np.ones(3), 1 / i], y, rcond=None)[0]
            model[ct + (k,)] = (a, b)
    return model


def score(model, nb, u, cs, verbose=False, margin=0.93):
    """(worst step MHz, worst |centre error| MHz) of the SAR on the model; (inf, inf) if a channel is missed.
    margin: a segment counts only if its fastest td is below margin x the channel's td (headroom)."""
    ws = we = 0.0
    for ct in CORNERS:
        a0, b0 = model[ct + (0,)]
        seg = []
        for k in range(4):
            a, b = model[ct + (k,)]
            seg.append(np.array([a0 + (a - a0) * cs + (b0 + (b - b0) * cs) / (u * (nb + c)) for c in range(64)]))
        for ch in CH_TD:
            best = None
            for k in (3, 2, 1, 0):
                td = seg[k]
                if td[63] > ch * margin:
                    continue
                c = int(np.argmin(abs(td - ch)))
                err = (1 / (2 * td[c]) - 1 / (2 * ch)) * 1e6
                st = max(abs(1 / (2 * td[min(c + 1, 63)]) - 1 / (2 * td[c])),
                         abs(1 / (2 * td[c]) - 1 / (2 * td[max(c - 1, 0)]))) * 1e6
                if best is None or abs(err) < best[0]:
                    best = (abs(err), k, c, st, err)
                if abs(err) < 12 and c >= 16:
                    break
            if best is None:
                return float("inf"), float("inf")
            ws, we = max(ws, best[3]), max(we, best[0])
            if verbose:
                print(f"  {ct[0]}/{ct[1]} {1e3 / (2 * ch):.2f} GHz: segment {best[1]} code {best[2]}, "
                      f"error {best[4]:+.1f} MHz, step {best[3]:.1f} MHz")
        if verbose:
            print(f"  {ct[0]}/{ct[1]}: fastest {seg[0][63]:.1f} ps, slowest {seg[3][0]:.1f} ps")
    return ws, we


def main(argv=None):
    nb0 = SIZES["nbase"]
    jobs = [(64 * k + c, co, t, "segfit") for co, t in CORNERS for k in range(4) for c in POINTS]
    res = ngspice.run_many(ring.ring_job, jobs, progress="segment ends (codes x corners)")
    td = {(r["corner"], r["temp"], r["code"]): r["td_ring_ps"] for r in res}
    for co, t in CORNERS:
        print(f"{co}/{t}: " + " | ".join(" ".join(f"{td[(co, t, 64 * k + c)]:.1f}" for c in POINTS) for k in range(4)))
    model = fit(td, nb0)
    print("as sized:")
    score(model, nb0, 1.0, 1.0, verbose=True)
    cand = []
    for nb in range(12, 72, 2):
        for u in np.arange(0.7, 2.0, 0.05):
            for cs in np.arange(0.6, 1.5, 0.05):
                ws, we = score(model, nb, u, cs)
                if np.isfinite(we):
                    cand.append((max(we, ws / 2), we, ws, nb, round(float(u), 2), round(float(cs), 2)))
    if not cand:
        print("error: galop/segment_fit.py: no nbase/unit/cap scale reaches every channel at every corner; "
              "the stage's floor a_k is too slow (resize the inverters)")
        return 1
    cand.sort()
    for c in cand[:8]:
        print("  score %.1f: error %.1f MHz, step %.1f MHz at nbase %d, unit current x%.2f, cap area x%.2f" % c)
    print("best, in detail:")
    score(model, *cand[0][3:], verbose=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
