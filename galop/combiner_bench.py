"""Combiner benches (issue 5): line + edge combiners + XOR + PRF gate + output driver, transistor level.

STATUS: WORK IN PROGRESS. The cell does not yet make a correct pulse (see docs/combiner.md): only the
simulation job (pulse_job), the code table handling and --calibrate exist; the spectrum, DB-BPSK,
PPM and record-writing parts described below are NOT written. Nothing here writes a sign-off record.

Planned content:

Per (corner, channel) at the line's calibrated code: the R0 pulse and the R1 (DB-BPSK) pulse. From them:
  - spectrum of the transistor-level pulse (numpy FFT, Tukey-windowed record, zero-padded): centre
    frequency = midpoint of the -10 dB band around the peak in 2-6.5 GHz, checked within +/-25 MHz of the
    channel (build/combiner/centre.json; not a spec row yet: the lead decides), -10 dB bandwidth beside 550 MHz;
  - DB-BPSK: shift of the R1 pulse against the R0 pulse (cross-correlation peak) against half the RF
    period of the R0 pulse (spec row dbbpsk_shift, records bench "combiner"), and the zero-lag correlation
    (about -1: the effective inversion);
  - PPM trains with and without DB-BPSK built from the simulated pulses (galop.combiner_ppm): spectral-line
    reduction beside the paper's 10 dB (reported only);
  - reset: `pulse` stays low after the PRF clock falls, and both combiners are idle (0) after the reset.
Codes: build/line32/sar_*.json (SAR-calibrated by galop.line_bench) when present, else the PROVISIONAL
table tests/cases/combiner_codes.csv (`--calibrate` rewrites it), or --code for one channel.
  python -m galop.combiner_bench --form short   CI: 3 channels at tt/27, planted fault (stuck mask path)
  python -m galop.combiner_bench --form full    3 channels x tt/27, ss/0, ff/85, plots
Exits 1 on a failed check or an uncaught planted fault.
"""
import argparse
import csv
import json
import sys
import time
from pathlib import Path

import numpy as np

from . import BUILD, ROOT, GalopError
from . import netlist, ngspice, pdk, records
from .hand import CHANNELS_GHZ, pulse_plan
from .sim import VDD, bits

NAME = "galop_combiner"
OUT = BUILD / "combiner"
CODES_CSV = ROOT / "tests" / "cases" / "combiner_codes.csv"
CELL_DIR = ROOT / "cells" / "combiner"
CORNERS_FULL = (("tt", 27), ("ss", 0), ("ff", 85))
CORNERS_SHORT = (("tt", 27),)
CENTRE_TOL_MHZ = 25.0
BW_BRIEF_MHZ = 550.0
FAULT_STAGE = 9          # planted fault: stage 9's mask path stuck at 0 (an edge inside every channel's pulse)
TCLK = 0.3e-9            # PRF clock rising edge in the bench
TFALL = 6.0e-9           # PRF clock falling edge (the line's reset edges follow it)
TSTOP = 8.5e-9
DT = 1e-12               # uniform resampling step of the waveforms
BAND = (2.0e9, 6.5e9)    # where the spectral peak is searched (above the envelope lump, below 2 f_RF)
NFFT = 1 << 18           # zero-padded FFT length at DT: 3.81 MHz bin spacing

#: device sizes (um); wf: widest finger (a device wider is split into ceil(w/wf) fingers).
#: pulse generator: pg_n delay inverters pd_*, NOR2 pn_*; NAND4 n4_*, NOR4 r4_* (the parallel devices carry
#: the active edge, the stacks end the pulse); flip-flop: transmission gates and inverters t_*, NOR2 PMOS t_pn (master) and t_pq/t_nq
#: (q, sized so q rises and falls alike), keepers k_*; final XOR (XNOR core xi/x_ph/x_n + inverter xo,
#: scaled by k_f); mux m_*; output gate g_* (NAND2) and o_* (inverter driving the driver's 6+6 um NAND).
SIZES = dict(l=0.13, wf=4.0,
             pg_n=3, pd_n=0.5, pd_p=1.0, pn_n=2.0, pn_p=2.0,
             n4_n=4.0, n4_p=6.0, n4_ngn=1, r4_n=2.0, r4_p=8.0, r4_ngp=2,
             t_n=1.0, t_p=2.0, t_pn=4.0, t_nq=2.0, t_pq=6.0, k_n=0.3, k_p=0.5,
             xi_n=0.5, xi_p=1.0, x_ph=1.0, x_n=1.0, xo_n=1.0, xo_p=2.0, k_f=2.0,
             m_n=0.5, m_p=1.0, g_n=4.0, g_p=4.0, o_n=5.0, o_p=10.0, o_ngn=2, o_ngp=3)


def cell(sim=True, stuck_mask=None, s=None) -> str:
    """The combiner netlist (sim: X-prefixed kit devices; else the LVS CDL); stuck_mask=k plants the fault."""
    return netlist.render("combiner/combiner.sp.j2", name=NAME, X="X" if sim else "", s=s or SIZES,
                          stuck_mask=stuck_mask)


def masks(ch_ghz: float) -> tuple:
    """R0 = stages 1..2N (N cycles of the channel's 550 MHz pulse plan), R1 = R0 shifted by one stage."""
    n_e = pulse_plan(ch_ghz)["edges"]
    return list(range(1, n_e + 1)), list(range(2, n_e + 2))


# ------------------------------------------------------------------------------------------- codes
def load_codes(path: Path = CODES_CSV) -> tuple:
    """{(corner, temp, channel): code} and where it came from: build/line32/sar_*.json first."""
    sar = sorted((BUILD / "line32").glob("sar_line_*.json"))
    if sar:
        src = max(sar, key=lambda p: p.stat().st_mtime)
        try:
            cal = json.loads(src.read_text())["cal"]
            return {(r["corner"], int(r["temp"]), float(r["channel_ghz"])): int(r["code"]) for r in cal}, str(src)
        except (KeyError, ValueError, json.JSONDecodeError):
            raise GalopError(f"{src}: not a SAR result of galop.line_bench; rerun make sim-short") from None
    path = Path(path)
    if not path.is_file():
        raise GalopError(f"{path}: no codes (and no build/line32/sar_*.json); run "
                         "python -m galop.combiner_bench --calibrate or make sim-short")
    out = {}
    with open(path) as f:
        rows = [l for l in f if l.strip() and not l.lstrip().startswith("#")]
    for n, r in enumerate(csv.DictReader(rows), start=1):
        try:
            out[(r["corner"], int(r["temp"]), float(r["channel_ghz"]))] = int(r["code"])
        except (KeyError, ValueError, TypeError):
            raise GalopError(f"{path}: row {n} is not corner,temp,channel_ghz,code; fix or rerun --calibrate") from None
    return out, f"{path} (PROVISIONAL)"


def calibrate(corners, jobs_tag="combiner_cal") -> dict:
    """SAR (galop.sar rule) on the line's first-lap stage frequency f = 1/(2 td_stage) from ring runs."""
    from concurrent.futures import ThreadPoolExecutor, ProcessPoolExecutor
    from . import ring
    from .sar import sar
    cache = {}
    with ProcessPoolExecutor(max_workers=ngspice.workers()) as pool:
        def f_of(c, t, code):
            if (c, t, code) not in cache:
                cache[(c, t, code)] = pool.submit(ring.ring_job, (code, c, t, jobs_tag))
            return cache[(c, t, code)].result()["f_stage_mhz"]

        def one(arg):
            (c, t), ch = arg
            r = sar(lambda code: f_of(c, t, code), ch * 1e3, CENTRE_TOL_MHZ)
            print(f"  calibrate {c}/{t}C {ch} GHz: code {r.code}, f_stage {r.f_ring_mhz:.0f} MHz "
                  f"({len(r.visited)} ring runs)", flush=True)
            return (c, t, ch), r.code
        with ThreadPoolExecutor(max_workers=9) as ex:
            return dict(ex.map(one, [(ct, ch) for ct in corners for ch in CHANNELS_GHZ]))


def write_codes(codes: dict, path: Path = CODES_CSV):
    head = [l for l in Path(path).read_text().splitlines() if l.startswith("#")] if Path(path).is_file() else []
    lines = head + ["corner,temp,channel_ghz,code"]
    lines += [f"{c},{t},{ch},{code}" for (c, t, ch), code in sorted(codes.items())]
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------------------- simulation
def pulse_job(job) -> dict:
    """job = (corner, temp, channel, code, sel, tag, variant) -> resampled waveforms and measures."""
    corner, temp, ch, code, sel, tag, var = job
    pdk.check_corner(corner, f"combiner job {tag}")
    from . import driver_bench
    d = pdk.prepare_run_dir(BUILD / "sim" / tag / f"cmb_{corner}_{temp}_{ch}_{code}_s{sel}")
    r0, r1 = masks(ch)
    txt = netlist.render("combiner/tb_pulse.sp.j2", libs=pdk.model_libs(corner), temp=temp, corner=corner,
                         line=netlist.line32(), combiner=cell(stuck_mask=var.get("stuck_mask")),
                         driver=driver_bench.cell(), vdd=VDD, code=code, bits=bits(code), sel=sel, r0=r0, r1=r1,
                         tclk=TCLK, tfall=TFALL, tstep=var.get("tstep", "5p"), tstop=TSTOP, wave="wave.txt")
    (d / "tb.sp").write_text(txt)
    m = ngspice.run_deck(d / "tb.sp", timeout=1800)["meas"]
    w = np.loadtxt(d / "wave.txt", skiprows=1)
    t = np.arange(0.0, TSTOP, DT)
    res = dict(corner=corner, temp=temp, ch=ch, code=code, sel=sel, stuck=var.get("stuck_mask"))
    for i, k in enumerate(("pulse", "ca", "cb", "out")):
        res[k] = np.interp(t, w[:, 0], w[:, 1 + i]).astype(np.float32)
    res.update(t0=0.0, dt=DT, qdd=m["qdd"], qddo=m["qddo"], ppost=m["ppost"], capost=m["capost"],
               cbpost=m["cbpost"])
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--calibrate", action="store_true", help="write provisional codes to tests/cases/combiner_codes.csv")
    ap.add_argument("--form", choices=("short", "full"))
    a = ap.parse_args(argv)
    try:
        if a.calibrate:
            t0 = time.time()
            write_codes(calibrate(CORNERS_FULL))
            print(f"combiner: provisional codes written to {CODES_CSV} in {time.time() - t0:.0f} s")
            return 0
        raise GalopError("galop/combiner_bench.py: the pulse benches are not written yet (the combiner does "
                         "not make a correct pulse, docs/combiner.md); only --calibrate runs")
    except GalopError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
