"""How fast can the stage go once it is laid out? The fast end of the line against wiring and current.

Why: the extracted line was 1.6-1.8x slower than the schematic (docs/layout.md) and its fastest code no
longer reached 4.65 GHz (107.5 ps). Two questions decide whether sizing can fix that: (1) is the fast end
limited by the starve current (then more DAC current helps) or by the stage itself (two inverters in
series, each driving the next stage's gates, taps and switch junctions); (2) what does a wiring load of
the size Magic extracts on op/on cost. The 12-stage ring bench of the hand analysis (galop.sim.stage_ring)
runs at the fastest code of segment 0 (63) and the slowest of segment 3 (192) with:
  - the sizing as it stands;
  - 8x the DAC unit current (bias diodes at 1/8 width): the current-limited part of td vanishes;
  - a wiring estimate in the BENCH only (ideal C on every op/on: 20/25 fF, the op16/on16 wiring Magic
    extracted from the two-row line, docs/layout.md), alone and with the 8x current.
Run: python -m galop.stage_floor   (make stage-floor). Prints td per case; nothing is asserted here: the
line's rows are judged by galop.line_bench and galop.pex_line.
"""
import sys

from . import ngspice, sim
from .sizing import SIZES

POINTS = [("tt", 27, 63), ("ss", 0, 63), ("ff", 85, 63), ("ff", 85, 192)]
WIRE = (20, 25)      # fF on op / on: Magic's wiring on op16 / on16 in the two-row line, extracted in the
                     # previous try on its netlist (docs/layout.md); an estimate input, not a result of this probe


def cases():
    x8 = dict(wmd=SIZES["wmd"] / 8, wmdp=SIZES["wmdp"] / 8)
    return {"as sized": {}, "8x current": x8,
            "wiring": dict(_cw_op=WIRE[0], _cw_on=WIRE[1]),
            "8x current + wiring": dict(x8, _cw_op=WIRE[0], _cw_on=WIRE[1])}


def main(argv=None) -> int:
    cs = cases()
    jobs = [(code, c, t, "stage_floor", dict(v, _sfx=f"_{i}", _tstop="40n"))
            for i, v in enumerate(cs.values()) for (c, t, code) in POINTS]
    res = ngspice.run_many(sim.stage_ring, jobs, progress="stage floor (cases x points)")
    print(f"{'case':22s} " + " ".join(f"{c}/{t} code {code:3d}" for c, t, code in POINTS) + "   (td ps, 12-stage ring)")
    for i, name in enumerate(cs):
        row = [r["td_ps"] for j, r in zip(jobs, res) if j[4]["_sfx"] == f"_{i}"]
        print(f"{name:22s} " + " ".join(f"{v:16.1f}" for v in row))
    print("channel td: 144.9 (3.45 GHz), 123.5 (4.05 GHz), 107.5 ps (4.65 GHz)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
