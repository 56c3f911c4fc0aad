"""Combiner benches (issue 5): line + window-OR combiners + XOR into the driver's input, transistor level.

Per (corner, channel) at the line's calibrated code: the R0 pulse and the R1 (DB-BPSK) pulse. From them:
  - the pulse's toggles (every line edge t_s .. t_s+2N-1 must toggle `pulse` exactly once), and the
    combiner delay from each window's start/end to its toggle: the spread over windows is the stack-position
    delay difference of the NAND4/NOR4 trees (window ends go through the series stacks);
  - spectrum of the transistor-level pulse (numpy FFT, Tukey-windowed record, zero-padded; resolution
    printed): centre = midpoint of the -10 dB band around the peak in 2-6.5 GHz; the channel_centre record
    (bench "combiner") is |FFT centre - f_ch| against the CHANNEL frequency (galop.metrics.centre_error_mhz),
    limit from spec/spec.csv; the -10 dB bandwidth checked within BW_TOL of the ideal N-cycle square burst
    (reported beside the brief's 550 MHz);
  - DB-BPSK: shift of the R1 pulse against the R0 pulse (mean toggle-time difference) against half the
    CHANNEL's RF period 1/(2 f_ch) (galop.metrics.dbbpsk_shift_pct; spec row dbbpsk_shift, records bench
    "combiner"), and the zero-lag correlation coefficient of the band-passed pulses (about -1: the inversion);
  - PPM trains with and without DB-BPSK built from the simulated pulses (PRF 10 MHz, 30 ns PPM shift,
    PRBS9 data, PRBS7 selecting R0/R1): spectral-line reduction beside the paper's 10 dB (reported only).
Planted fault: tests/faults/combiner_stuck.patch (stage 1's mask path stuck at 0, on a copy; galop/faults.py runs
`--form short --channels 4.05` there): the centre, bandwidth or toggle check must fail. No fault option here.
Codes: build/line32/sar_*.json (SAR-calibrated by galop.line_bench) when present, else
tests/cases/combiner_codes.csv (written by --calibrate from galop.ring + galop.sar).
  python -m galop.combiner_bench --form short   CI: 3 channels at tt/27 (R0, R1), load = the driver's input
                                                capacitance measured in this run (cin_job on the driver
                                                netlist of galop.driver_bench); --channels: only those
  python -m galop.combiner_bench --form full    3 channels x tt/27, ss/0, ff/85, the real driver as load;
Exits 1 on a failed check.
"""
import argparse
import csv
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import BUILD, ROOT, GalopError
from . import metrics, netlist, ngspice, pdk, records, unmet
from .spec import load as load_spec
from .hand import CHANNELS_GHZ, sinc_10db_x
from .sim import VDD, bits

NAME = "galop_combiner"
OUT = BUILD / "combiner"
CODES_CSV = ROOT / "tests" / "cases" / "combiner_codes.csv"
CELL_DIR = ROOT / "cells" / "combiner"
CORNERS_FULL = (("tt", 27), ("ss", 0), ("ff", 85))
CORNERS_SHORT = (("tt", 27),)
CENTRE_TOL_MHZ = load_spec()["channel_centre"].limit     # the row's limit (spec/spec.csv), not a copy
BW_BRIEF_MHZ = metrics.BW_BRIEF_MHZ
BW_TOL = 0.15            # -10 dB bandwidth within +/-15 % of the ideal N-cycle burst (pulse-shape check)
# The planted stuck mask (tests/faults/combiner_stuck.patch) is at stage 1, not mid-burst: a window lost in the
# middle (stage 9) inverts the rest of the burst; on ideal bursts (tests/test_combiner.py) that moves the centre
# by < 10 MHz and the -10 dB bandwidth by only 9-13 %, inside BW_TOL, so only the toggle-count check (timing)
# sees it. A lost first window shortens the burst and adds a double-width half cycle: bandwidth +25 %.
START_STAGE = metrics.START_STAGE   # s: first selected stage of R0
TCLK = 0.2e-9            # PRF clock rising edge in the bench
DT = 1e-12               # uniform resampling step of the waveforms
TSTEP = "5p"             # transient step and maximum step: against 2p (tt/27, 4.05 GHz) the toggle times moved by
                         # 1.5 ps all together and the half periods by <= 0.3 ps; the run takes half the time
BAND = (2.0e9, 6.5e9)    # where the spectral peak is searched
NFFT = 1 << 18           # zero-padded FFT length at DT: 3.81 MHz bin spacing
PRF = 10e6
PPM_SHIFT = 30e-9
N_TRAIN = 1016           # pulses in the PPM trains (8 PRBS7 periods)
#: The short form's load (and the planted fault's) is the output driver's `in` capacitance, measured by cin_job
#: on the driver netlist of this build (galop.driver_bench.cell()) at each corner the bench runs, in every run:
#: driver_cin_ff(). (It was a constant, 24.7 fF, measured once.)

#: device sizes (um); wf: widest finger. Trees (galop_cmb_t1..t4, per level): t1 NAND2, t2 NOR2, t3 NAND2, t4 NOR2
#: (_p PMOS, _n NMOS); a window's START runs through the parallel devices of every level (t1_p, t2_n, t3_p,
#: t4_n), its END through the stacks (t1_n, t2_p, t3_n, t4_p). The stacks are sized weak on purpose: the line's
#: window edge<k> closes early (its end comes from on<k+2>, half a stage before stage k+2's edge; measured
#: 14-50 ps short of 2 td at VDD/2 over the 9 corner/channel codes of the line of f4f592e, following td/2), and
#: the tree's end delay exceeds its start delay by a fixed skew (~25 ps at tt/27, more at ss, less at ff) chosen
#: as the compromise over those nine points (5 % stronger or weaker stacks lose toggles at ff/85 or ss/0 4.65 GHz:
#: docs/combiner.md). TREE_BALANCED is the tree for a window gate whose end comes from op<k+2> through one
#: inverter (measured 7-12 ps short at every code on a private copy of the line: the
#: fix proposed to the line, docs/combiner.md). t1 loads the line's window gate (NAND3 1/0.5 um): kept small.
#: XOR: input buffers xb1/xb2, complement inverter xi, true-path transmission gate xt, XNOR core x_ph/x_n
#: (half stacks in both orders), output chain xo1/xo2/xo into the driver's input. Mask mux m_*.
SIZES = dict(l=0.13, wf=5.0,
             t1_p=1.65, t1_n=0.67, t2_p=1.79, t2_n=1.1, t3_p=3.3, t3_n=1.4, t4_p=2.8, t4_n=1.65,
             xb1_n=3.3, xb1_p=6.6, xb2_n=6.1, xb2_p=12.0,
             xi_n=8.4, xi_p=10.5, xt_n=3.75, xt_p=3.0, x_ph=4.75, x_n=2.35,
             xo1_n=2.4, xo1_p=5.8, xo2_n=2.7, xo2_p=4.5, xo_n=4.6, xo_p=11.1,
             m_n=0.5, m_p=1.0)
#: balanced tree (start delay = end delay within a few ps at tt/27): use with a window gate whose end is not early
TREE_BALANCED = dict(t1_n=0.75, t2_p=2.0, t3_n=1.5, t4_p=3.0)
#: Session 5: the line's late input is op<k+2> through one inverter (cells/delay_cell), so the trees are the
#: balanced ones. With the skewed trees above and the session-5 taps (window 8-29 ps short, not following td/2)
#: combiner-sim-short lost toggles at 4.05 and 4.65 GHz (12/20, 14/24).
SIZES = dict(SIZES, **TREE_BALANCED)


def tree_order():
    """Windows of each side: A = the even stages 2..30, B = the odd stages 1..29 (15 each). Every input of
    galop_cmb_or16 is the same path, so the order carries no timing meaning (it only names the pins)."""
    return dict(a=list(range(2, 31, 2)) + [None], b=list(range(1, 31, 2)) + [None])


def inorder() -> list:
    """(level, index) of the 15 tree gates in in-order (p = 1..15: level = 1 + trailing zeros of p, index =
    p >> level): the netlist order, which the layout stacks bottom-up, so every parent sits midway between its
    children and the two nets into a gate are drawn the same length."""
    out = []
    for p in range(1, 16):
        lv = (p & -p).bit_length()
        out.append((lv, p >> lv))
    return out


def cell(sim=True, s=None) -> str:
    """The combiner netlist (sim: X-prefixed kit devices; else the LVS CDL).
    Refuses a width whose per-finger share is off the 5 nm grid: the row compiler draws the finger rounded
    (12.2 um in 3 fingers came out 12.195 um) and LVS then fails on W (MatchWithWarning)."""
    import re
    text = netlist.render("combiner/combiner.sp.j2", name=NAME, X="X" if sim else "", s=s or SIZES,
                          tree=tree_order(), inorder=inorder())
    for m in re.finditer(r"^\S+ .* w=([\d.]+)u l=[\d.]+u ng=(\d+)", text, re.M):
        w, ng = float(m.group(1)), int(m.group(2))
        if abs(round(w / ng / 0.005) * 0.005 * ng - w) > 1e-6:
            raise GalopError(f"combiner: {m.group(0).split()[0]} w={w:g} um in {ng} fingers is off the 5 nm grid "
                             "per finger; change galop/combiner_bench.py SIZES")
    return text


#: the pulse plan (even N cycles per channel, R0 pairs "1100..." from START_STAGE, R1 one stage later) is the one
#: galop.metrics uses for the line's DB-BPSK row on its edges (galop.hand's plan has N = 9/11/12)
cycles = metrics.cycles
masks = metrics.masks


def ideal_bw_mhz(ch_ghz: float) -> float:
    return 2 * sinc_10db_x() * ch_ghz * 1e3 / cycles(ch_ghz)


# ------------------------------------------------------------------------------------------- codes
LINE_CODES = ROOT / "tests" / "cases" / "line_cal_codes.csv"


def _read_csv_codes(path: Path) -> dict:
    out = {}
    with open(path) as f:
        rows = [l for l in f if l.strip() and not l.lstrip().startswith("#")]
    for n, r in enumerate(csv.DictReader(rows), start=1):
        try:
            out[(r["corner"], int(r["temp"]), float(r["channel_ghz"]))] = int(r["code"])
        except (KeyError, ValueError, TypeError):
            raise GalopError(f"{path}: row {n} is not corner,temp,channel_ghz,code; fix or rerun the calibration") from None
    return out


def load_codes(path: Path = CODES_CSV, prefer_build=True) -> tuple:
    """{(corner, temp, channel): code} and where it came from. Order: the line's committed SAR codes
    (tests/cases/line_cal_codes.csv, `make line-codes`: the codes CI uses for the committed line), then the
    line bench's SAR result in build/line32/sar_line_*.json, then this bench's own pulse-mode codes (path)."""
    if prefer_build and LINE_CODES.is_file():
        return _read_csv_codes(LINE_CODES), str(LINE_CODES)
    sar = sorted((BUILD / "line32").glob("sar_line_*.json")) if prefer_build else []
    if sar:
        src = max(sar, key=lambda p: p.stat().st_mtime)
        try:
            cal = json.loads(src.read_text())["cal"]
            return {(r["corner"], int(r["temp"]), float(r["channel_ghz"])): int(r["code"]) for r in cal}, str(src)
        except (KeyError, ValueError, TypeError, json.JSONDecodeError):
            raise GalopError(f"{src}: not a SAR result of galop.line_bench; rerun make sim-short") from None
    path = Path(path)
    if not path.is_file():
        raise GalopError(f"{path}: no codes (and no tests/cases/line_cal_codes.csv or build/line32/sar_*.json); run "
                         "python -m galop.combiner_bench --calibrate-pulse or make sim-short")
    return _read_csv_codes(path), str(path)


def calibrate(corners, jobs_tag="combiner_cal") -> dict:
    """SAR (galop.sar rule) on the line's stage frequency f = 1/(2 td_stage) from ring runs."""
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


def calibrate_pulse(codes: dict, corners, tag="combiner_calp", max_runs=5) -> dict:
    """Refine codes in PULSE mode: the code of the same cap segment whose line edge rate over the edges the R0
    pulse uses (line_rate: 1/(2 td), td fitted over the selected windows' start and end crossings) is nearest
    the channel, from runs of this bench (line + combiner, R0, the short form's load). This is what the
    line's SAR is being changed to target; until its build/line32/sar_line_short.json exists, these codes
    stand in for it. Secant steps on the starve code from the given start codes."""
    from concurrent.futures import ThreadPoolExecutor, ProcessPoolExecutor
    cin = {ct: driver_cin_ff(*ct) for ct in corners}
    with ProcessPoolExecutor(max_workers=ngspice.workers()) as pool:
        cache = {}

        def f_of(c, t, code, ch):
            if (c, t, code) not in cache:
                cache[(c, t, code)] = pool.submit(pulse_job, (c, t, ch, code, 0, tag,
                                                              dict(load="cap", cin_ff=cin[(c, t)])))
            lr = line_rate(cache[(c, t, code)].result())
            if not lr["ok"]:
                raise GalopError(f"calibrate-pulse {c}/{t}C code {code}: a selected window never opened")
            return lr["f_line_mhz"]

        def one(arg):
            (c, t), ch = arg
            code = codes[(c, t, ch)]
            tgt = ch * 1e3
            seen = {}

            def f(k):
                if k not in seen:
                    seen[k] = f_of(c, t, k, ch)
                return seen[k]
            f(code)
            for _ in range(4 * max_runs):
                if len(seen) >= 3 * max_runs:
                    break
                best = min(seen, key=lambda k: abs(seen[k] - tgt))
                seg = best & ~63
                up = seen[best] < tgt                              # need faster: higher starve code
                side = best + (1 if up else -1)
                if not seg <= side <= seg + 63:
                    # the segment ends on the wrong side: the neighbouring cap setting's far end (less cap is
                    # faster: cap - 1 when a faster code is needed)
                    nseg = seg - 64 if up else seg + 64
                    if not 0 <= nseg <= 192:
                        break
                    k = nseg if up else nseg + 63
                    if k in seen:
                        break
                    f(k)
                    continue
                if side in seen:
                    break                                          # bracketed: best is the nearest code
                same = [k for k in seen if k != best and k & ~63 == seg]
                nxt = side
                if same:
                    other = min(same, key=lambda k: abs(k - best))
                    if seen[other] != seen[best]:
                        slope = (seen[best] - seen[other]) / (best - other)
                        guess = min(max(int(round(best + (tgt - seen[best]) / slope)), seg), seg + 63)
                        if guess not in seen:
                            nxt = guess
                f(nxt)
            best = min(seen, key=lambda k: abs(seen[k] - tgt))
            print(f"  pulse-mode {c}/{t}C {ch} GHz: start code {code} -> {best}, f_line {seen[best]:.1f} MHz "
                  f"({seen[best] - tgt:+.1f}); visited " + ", ".join(f"{k}:{v:.0f}" for k, v in sorted(seen.items())),
                  flush=True)
            return (c, t, ch), best
        with ThreadPoolExecutor(max_workers=9) as ex:
            return dict(ex.map(one, [(ct, ch) for ct in corners for ch in CHANNELS_GHZ if (*ct, ch) in codes]))


def write_codes(codes: dict, path: Path = CODES_CSV):
    head = [l for l in Path(path).read_text().splitlines() if l.startswith("#")] if Path(path).is_file() else []
    lines = head + ["corner,temp,channel_ghz,code"]
    lines += [f"{c},{t},{ch},{code}" for (c, t, ch), code in sorted(codes.items())]
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------------------- simulation
def tstop_for(ch_ghz: float, sel: int = 1) -> float:
    """Long enough for the last window of the pulse (R0 or R1) to close and the combiner's ~0.5 ns latency to
    pass at td = 1/(2 f) +30 % (a miss shows as lost toggles)."""
    last = max(masks(ch_ghz)[1 if sel else 0])
    return TCLK + (last + 2) * 1.3 / (2 * ch_ghz * 1e9) + 0.8e-9


def pulse_job(job) -> dict:
    """job = (corner, temp, channel, code, sel, tag, variant) -> resampled waveforms and measures.
    variant: load ('cap' | 'driver'), cin_ff (the 'cap' load: driver_cin_ff() of
    this build, required), tstep, sizes (a SIZES dict: sizing runs)."""
    corner, temp, ch, code, sel, tag, var = job
    pdk.check_corner(corner, f"combiner job {tag}")
    load = var.get("load", "cap")
    d = pdk.prepare_run_dir(BUILD / "sim" / tag / f"cmb_{corner}_{temp}_{ch}_{code}_s{sel}_{load}")
    r0, r1 = masks(ch)
    tstop = tstop_for(ch, sel)
    drv = ""
    cin = var.get("cin_ff")
    if load == "cap" and not (cin and cin > 0):
        raise GalopError("galop/combiner_bench.py pulse_job: a 'cap' load needs cin_ff, the driver input capacitance "
                         "measured in this build (driver_cin_ff); pass it in the job's variant")
    if load == "driver":
        from . import driver_bench
        drv = driver_bench.cell()
    txt = netlist.render("combiner/tb_pulse.sp.j2", libs=pdk.model_libs(corner), temp=temp, corner=corner,
                         line=netlist.line32(), combiner=cell(s=var.get("sizes")), driver=drv, load=load,
                         cin=(cin or 0.0) * 1e-15, vdd=VDD, code=code, bits=bits(code), sel=sel, r0=r0, r1=r1,
                         tclk=TCLK, tfall=None, tstep=var.get("tstep", TSTEP), tstop=tstop, wave="wave.txt")
    m = None
    if os.environ.get("GALOP_REUSE") and (d / "tb.sp").is_file() and (d / "tb.sp").read_text() == txt \
            and (d / "wave.txt").is_file() and (d / "tb.log").is_file():
        # development aid: the same deck already ran here; reuse its wave and measures
        m = {k.lower(): float(v) for k, v in ngspice._MEAS.findall((d / "tb.log").read_text())}
    if not m or "qdd" not in m:
        (d / "tb.sp").write_text(txt)
        m = ngspice.run_deck(d / "tb.sp")["meas"]
    w = np.loadtxt(d / "wave.txt", skiprows=1)
    t = np.arange(0.0, tstop, DT)
    res = dict(corner=corner, temp=temp, ch=ch, code=code, sel=sel, load=load, dt=DT,
               qdd=m["qdd"], mask=r1 if sel else r0)
    res["pulse"] = np.interp(t, w[:, 0], w[:, 1]).astype(np.float32)
    # crossing times of the window edges (from the raw, unresampled wave: exact interpolation)
    res["edges"] = {k: (_cross(w[:, 0], w[:, 3 + k], VDD / 2, -1), _cross(w[:, 0], w[:, 3 + k], VDD / 2, +1))
                    for k in range(1, 31)}
    res["toggles"] = _cross_all(w[:, 0], w[:, 1], VDD / 2)
    return res


def driver_cin_ff(corner="tt", temp=27) -> float:
    """The driver's `in` capacitance at (corner, temp), measured now by cin_job on this build's driver netlist:
    the mean of the rising and falling charge / VDD. Run in the main process, once per corner and bench run."""
    r = cin_job((corner, temp, "cin"))
    c = 0.5 * (r["cin_rise_ff"] + r["cin_fall_ff"])
    if not c > 0:
        raise GalopError(f"build/sim/cin/cin_{corner}_{temp}/tb.sp: driver input capacitance {c:g} fF is not "
                         "positive; see tb.log (the driver netlist of galop/driver_bench.py)")
    print(f"  driver input capacitance at {corner}/{temp}C (cin_job, this build's driver): rise {r['cin_rise_ff']:.2f} "
          f"fF, fall {r['cin_fall_ff']:.2f} fF -> load {c:.2f} fF", flush=True)
    return c


def cin_job(job=("tt", 27, "cin")) -> dict:
    """Input capacitance of the driver's `in` pin: charge drawn from a 40 ps ideal ramp 0 -> VDD / VDD."""
    corner, temp, tag = job
    from . import driver_bench
    d = pdk.prepare_run_dir(BUILD / "sim" / tag / f"cin_{corner}_{temp}")
    txt = (f"* driver input capacitance\n{pdk.model_libs(corner)}.temp {temp}\n.option method=gear reltol=1e-3\n"
           f"{driver_bench.cell()}\nVDD vdd 0 {VDD}\nVDDO vddo 0 {VDD}\nVSS vss 0 0\nVSB stby 0 0\n"
           f"VG0 g0 0 {VDD}\nVG1 g1 0 {VDD}\nVG2 g2 0 {VDD}\nVIN in 0 PWL(0 0 0.5n 0 0.54n {VDD} 1.5n {VDD} 1.54n 0)\n"
           "XD in stby g0 g1 g2 out vdd vddo vss galop_driver\nRL out 0 50\n.control\nset num_threads=1\n"
           "tran 1p 2.5n\nmeas tran qr integ i(VIN) from=0.45n to=1.45n\nmeas tran qf integ i(VIN) from=1.45n to=2.45n\n"
           ".endc\n.end\n")
    pdk.check_deck(txt, corner, temp, f"{d / 'tb.sp'} (driver input capacitance, {corner}/{temp} C)")
    (d / "tb.sp").write_text(txt)
    m = ngspice.run_deck(d / "tb.sp")["meas"]
    return dict(cin_rise_ff=-m["qr"] / VDD * 1e15, cin_fall_ff=m["qf"] / VDD * 1e15)


def _cross(t, v, th, sign):
    """First crossing of th with the given sign (-1 falling, +1 rising), linear interpolation; nan if none."""
    s = np.sign(v - th)
    idx = np.nonzero((s[:-1] != s[1:]) & (s[1:] == sign))[0]
    if not len(idx):
        return float("nan")
    i = idx[0]
    return float(t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def _cross_all(t, v, th):
    s = v > th
    idx = np.nonzero(s[:-1] != s[1:])[0]
    return [float(t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])) for i in idx]


# ------------------------------------------------------------------------------------------- analysis
def events(r) -> list:
    """Expected toggle sources in time order: (time, 'start'|'end', k) of every selected window."""
    ev = []
    for k in r["mask"]:
        f, ri = r["edges"][k]
        ev += [(f, "start", k), (ri, "end", k)]
    return sorted(ev)


def line_rate(r) -> dict:
    """The line's own edge rate over the edges this pulse uses: every selected window k gives its start (stage
    k's edge, window gate falling) and its end (stage k+2's edge, rising). Least-squares fit of the crossing
    times against the stage index with one common slope td and separate start/end intercepts (the window gate's
    start/end offset is a constant, not a rate). f_line = 1/(2 td): what the line's SAR calibrates; the
    combiner must put the pulse centre there."""
    rows, ys = [], []
    for k in r["mask"]:
        f, ri = r["edges"][k]
        if np.isnan(f) or np.isnan(ri):
            return dict(ok=False)
        rows += [(k, 1.0, 0.0), (k + 2, 0.0, 1.0)]
        ys += [f, ri]
    a = np.array(rows, dtype=float)
    sol, *_ = np.linalg.lstsq(a, np.array(ys), rcond=None)
    td = float(sol[0])
    return dict(ok=True, td_ps=td * 1e12, f_line_mhz=1 / (2 * td) / 1e6,
                window_short_ps=float(sol[1] - sol[2]) * 1e12)


def timing(r) -> dict:
    """The combiner's own timing, independent of the line's calibration: every toggle of `pulse` is paired
    with the window edge that caused it (the line's edge<k> crossing VDD/2), transfer delay = toggle time -
    edge time. Classes: pulse rising/falling x window start/end (4 classes; rising toggles come from side A's
    windows with the R0 mask at an odd start stage, falling ones from B). spread = max over the classes of
    the peak-to-peak transfer delay within the class over the burst: the window-to-window error of the cell.
    Also the mean per class (the systematic start/end and rise/fall offsets) and the half periods."""
    ev, tg = events(r), r["toggles"]
    out = dict(n_toggles=len(tg), n_expected=len(ev), ok=len(tg) == len(ev) and not any(np.isnan(e[0]) for e in ev))
    if out["ok"]:
        d = np.array([t - e[0] for t, e in zip(tg, ev)])
        rise = np.arange(len(tg)) % 2 == 0              # the pulse idles low: toggles 0, 2, ... rise
        start = np.array([e[1] == "start" for e in ev])
        cls = {}
        for dn, dm in (("rise", rise), ("fall", ~rise)):
            for kn, km in (("start", start), ("end", ~start)):
                x = d[dm & km]
                if len(x):
                    cls[f"{dn}_{kn}"] = dict(mean_ps=1e12 * float(np.mean(x)), ptp_ps=1e12 * float(np.ptp(x)),
                                             n=int(len(x)))
        ds, de = d[start], d[~start]
        hp = np.diff(tg)
        out.update(delays_ps=[1e12 * float(x) for x in d], classes=cls,
                   spread_ps=max(c["ptp_ps"] for c in cls.values()),
                   d_start_ps=1e12 * float(np.mean(ds)), d_end_ps=1e12 * float(np.mean(de)),
                   d_rise_ps=1e12 * float(np.mean(d[rise])), d_fall_ps=1e12 * float(np.mean(d[~rise])),
                   spread_start_ps=1e12 * float(np.ptp(ds)), spread_end_ps=1e12 * float(np.ptp(de)),
                   half_period_ps=1e12 * float(np.mean(hp)), half_period_ptp_ps=1e12 * float(np.ptp(hp)),
                   t_first=tg[0], t_last=tg[-1])
    return out


def _record(r, pad=2e-9):
    """The pulse over [first toggle - pad, last toggle + pad] minus its idle level, Tukey-windowed."""
    from scipy.signal.windows import tukey
    x = r["pulse"].astype(float)
    tg = r["toggles"]
    if not tg:
        return np.zeros(16), 0
    i0 = max(0, int((tg[0] - pad) / DT))
    i1 = min(len(x), int((tg[-1] + pad) / DT))
    seg = x[i0:i1] - x[i0]
    return seg * tukey(len(seg), 0.2), i0


def ideal_centre_mhz(f_mhz: float, n_toggles: int) -> float:
    """-10 dB centre of an ideal square burst of n_toggles toggles at 1/(2 f) spacing (same record and window)."""
    tg = [2e-9 + i / (2 * f_mhz * 1e6) for i in range(n_toggles)]
    t = np.arange(0.0, tg[-1] + 3e-9, DT)
    x = np.zeros_like(t)
    for a, b in zip(tg[0::2], tg[1::2]):
        x[(t >= a) & (t < b)] = VDD
    return spectrum(dict(pulse=x.astype(np.float32), toggles=tg))["f_centre_mhz"]


def spectrum(r) -> dict:
    """Windowed, zero-padded FFT of the pulse: peak, -10 dB band around it, centre = band midpoint."""
    seg, _ = _record(r)
    spec = np.abs(np.fft.rfft(seg, NFFT)) ** 2
    f = np.fft.rfftfreq(NFFT, DT)
    band = (f >= BAND[0]) & (f <= BAND[1])
    ib = np.nonzero(band)[0]
    ip = ib[np.argmax(spec[ib])]
    th = spec[ip] / 10.0
    lo = ip
    while lo > 0 and spec[lo - 1] >= th:
        lo -= 1
    hi = ip
    while hi < len(spec) - 1 and spec[hi + 1] >= th:
        hi += 1

    def interp(i_in, i_out):
        return f[i_out] + (th - spec[i_out]) * (f[i_in] - f[i_out]) / (spec[i_in] - spec[i_out])
    f_lo, f_hi = interp(lo, lo - 1), interp(hi, hi + 1)
    return dict(f_peak_mhz=f[ip] / 1e6, f_lo_mhz=f_lo / 1e6, f_hi_mhz=f_hi / 1e6,
                f_centre_mhz=(f_lo + f_hi) / 2e6, bw10_mhz=(f_hi - f_lo) / 1e6,
                resolution_mhz=1 / (NFFT * DT) / 1e6, record_ns=len(seg) * DT * 1e9,
                f=f, psd_db=10 * np.log10(spec / spec[ip] + 1e-30))


def _bandpass(x, f_c):
    X = np.fft.rfft(x, NFFT)
    f = np.fft.rfftfreq(NFFT, DT)
    X[(f < 0.5 * f_c) | (f > 1.5 * f_c)] = 0
    return np.fft.irfft(X, NFFT)


def dbbpsk(r0, r1, ch_ghz, f_band_mhz=None) -> dict:
    """R1 against R0: shift = mean toggle-time difference (same toggle index), error against half the CHANNEL's
    RF period 1/(2 f_ch) (galop.metrics.dbbpsk_shift_pct, the row); and the zero-lag correlation coefficient of
    the pulses band-passed around f_band_mhz (default the channel; -1 = inverted), a report."""
    t0, t1 = np.array(r0["toggles"]), np.array(r1["toggles"])
    if len(t0) != len(t1) or not len(t0):
        return dict(ok=False)
    err = metrics.dbbpsk_shift_pct(t0, t1, ch_ghz)
    fc = (f_band_mhz or ch_ghz * 1e3) * 1e6
    a, b = _bandpass(r0["pulse"].astype(float), fc), _bandpass(r1["pulse"].astype(float), fc)
    n = min(len(r0["pulse"]), len(r1["pulse"]))
    a, b = a[:n], b[:n]
    rho = float(np.dot(a, b) / np.sqrt(np.dot(a, a) * np.dot(b, b)))
    return dict(ok=True, shift_ps=metrics.shift_ps(t0, t1), half_period_ps=metrics.td_target_ps(ch_ghz),
                error_pct=err, rho0=rho)


def prbs(order: int, n: int, seed: int = 1) -> np.ndarray:
    """PRBS7 (x^7+x^6+1) or PRBS9 (x^9+x^5+1) bits, LFSR from `seed`."""
    taps = {7: (7, 6), 9: (9, 5)}[order]
    state, out = seed, []
    for _ in range(n):
        bit = ((state >> (taps[0] - 1)) ^ (state >> (taps[1] - 1))) & 1
        state = ((state << 1) | bit) & ((1 << order) - 1)
        out.append(bit)
    return np.array(out)


def ppm_lines(r0, r1, f_centre_mhz, span_mhz=400.0, step_hz=None) -> dict:
    """Spectra of PPM trains built from the simulated pulses: X(f) = sum_n P_bn(f) exp(-j2pi f (n T + d_n tau)).
    Without DB-BPSK every pulse is R0; with it PRBS7 picks R0/R1. The line reduction is the ratio of the
    PSD maxima over the band f_centre +/- span/2 (lines at multiples of the PRF stand out of the continuum).
    Grid step = PRF/8 so every line m*PRF is on the grid."""
    step = step_hz or PRF / 8
    seg0, i00 = _record(r0, pad=2e-9)
    seg1, i01 = _record(r1, pad=2e-9)
    f0 = np.round((f_centre_mhz * 1e6 - span_mhz * 5e5) / PRF) * PRF      # on the PRF grid: lines at m*PRF
    f = np.arange(f0, f0 + span_mhz * 1e6, step)

    def ft(seg, i0):
        tt = (i0 + np.arange(len(seg))) * DT
        return np.array([np.sum(seg * np.exp(-2j * np.pi * fk * tt)) * DT for fk in f])
    p0, p1 = ft(seg0, i00), ft(seg1, i01)
    data, sel = prbs(9, N_TRAIN), prbs(7, N_TRAIN)
    tn = np.arange(N_TRAIN) / PRF + data * PPM_SHIFT
    ph = np.exp(-2j * np.pi * np.outer(tn, f))                  # N_TRAIN x len(f)
    x_ppm = p0 * ph.sum(axis=0)
    x_bpsk = p0 * ph[sel == 0].sum(axis=0) + p1 * ph[sel == 1].sum(axis=0)
    s_ppm, s_bpsk = np.abs(x_ppm) ** 2, np.abs(x_bpsk) ** 2
    red = 10 * np.log10(s_ppm.max() / s_bpsk.max())
    return dict(reduction_db=float(red), span_mhz=span_mhz, step_khz=step / 1e3, n_pulses=N_TRAIN,
                f=f, s_ppm=s_ppm, s_bpsk=s_bpsk)


def analyse(r0, r1) -> dict:
    """All figures of one (corner, channel): timing of both pulses, spectrum of R0, DB-BPSK."""
    ch = r0["ch"]
    tm0 = timing(r0)
    tm1 = timing(r1) if r1 is not None else dict(ok=True)
    out = dict(corner=r0["corner"], temp=r0["temp"], channel_ghz=ch, code=r0["code"], cycles=cycles(ch),
               mask_r0=r0["mask"], timing_r0=tm0, timing_r1=tm1, load=r0["load"])
    sp = spectrum(r0)
    out.update({k: v for k, v in sp.items() if k not in ("f", "psd_db")})
    # the row's figure: the FFT centre against the channel (galop.metrics), whatever the line's own edge rate
    out["centre_err_mhz"] = metrics.centre_error_mhz(out["f_centre_mhz"], ch)
    lr = line_rate(r0)
    out["line"] = lr
    out["centre_ref_err_mhz"] = out["centre_err_mhz"]
    if lr["ok"]:
        out["f_line_mhz"] = lr["f_line_mhz"]
        out["centre_vs_line_mhz"] = out["f_centre_mhz"] - lr["f_line_mhz"]
        # the same burst made ideal (square, every half period 1/(2 f_line)): its -10 dB centre sits a few MHz
        # below f_line (the estimator on a finite burst); what is left is the combiner's own offset
        out["f_ideal_mhz"] = ideal_centre_mhz(lr["f_line_mhz"], len(r0["toggles"]) or 2 * cycles(ch))
        out["centre_vs_ideal_mhz"] = out["f_centre_mhz"] - out["f_ideal_mhz"]
        # referred to a line whose edge rate is at the channel: the combiner's part of the error, a REPORT
        # only (it hides a line running off the channel; the row is centre_err_mhz)
        out["centre_ref_err_mhz"] = out["f_centre_mhz"] * ch * 1e3 / lr["f_line_mhz"] - ch * 1e3
    out["bw_ideal_mhz"] = ideal_bw_mhz(ch)
    out["centre_ok"] = abs(out["centre_err_mhz"]) <= CENTRE_TOL_MHZ
    out["bw_ok"] = abs(out["bw10_mhz"] / out["bw_ideal_mhz"] - 1) <= BW_TOL
    if r1 is not None:
        out["dbbpsk"] = dbbpsk(r0, r1, ch, out["f_centre_mhz"])
    # the cell's own checks (toggles, pulse shape); the rows (channel_centre, dbbpsk_shift) are judged on their
    # records against spec/spec.csv, so a listed row miss stays a row miss (galop.unmet), not a failed check
    out["pass"] = bool(tm0["ok"] and out["bw_ok"] and (r1 is None or tm1["ok"]))
    return out


# ------------------------------------------------------------------------------------------- plots
def plot_pulses(pairs, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    n = len(pairs)
    fig, axs = plt.subplots(n, 2, figsize=(9, 1.5 * n + 0.6), dpi=60, squeeze=False)
    for i, (r0, r1, a) in enumerate(pairs):
        ax = axs[i][0]
        ax.plot(np.arange(len(r0["pulse"])) * DT * 1e9, r0["pulse"], lw=0.6, label="R0")
        ax.plot(np.arange(len(r1["pulse"])) * DT * 1e9, r1["pulse"] - 1.4, lw=0.6, label="R1 (-1.4 V)")
        ax.set_title(f"{a['corner']}/{a['temp']}C {a['channel_ghz']} GHz code {a['code']}", fontsize=7)
        ax.tick_params(labelsize=6)
        sp = spectrum(r0)
        ax = axs[i][1]
        m = (sp["f"] > 1e9) & (sp["f"] < 8e9)
        ax.plot(sp["f"][m] / 1e9, sp["psd_db"][m], lw=0.6)
        ax.axhline(-10, color="k", lw=0.4, ls=":")
        ax.axvline(a["channel_ghz"], color="r", lw=0.4)
        ax.set_ylim(-40, 2)
        ax.set_title(f"fc {a['f_centre_mhz']:.0f} MHz, BW10 {a['bw10_mhz']:.0f} MHz", fontsize=7)
        ax.tick_params(labelsize=6)
    axs[-1][0].set_xlabel("t (ns)", fontsize=7)
    axs[-1][1].set_xlabel("f (GHz)", fontsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path


# ------------------------------------------------------------------------------------------- main
def run(form: str, channels=None) -> int:
    corners = CORNERS_FULL if form == "full" else CORNERS_SHORT
    load = "driver" if form == "full" else "cap"
    codes, src = load_codes()
    print(f"combiner ({form}): codes from {src}; load {load}; FFT bin {1 / (NFFT * DT) / 1e6:.2f} MHz "
          f"(dt {DT * 1e12:.0f} ps, NFFT {NFFT}, Tukey 0.2 window on the record)", flush=True)
    tag = f"combiner_{form}"
    # the 'cap' load: the driver's input capacitance measured now, at every corner a 'cap' job runs
    cin = {ct: driver_cin_ff(*ct) for ct in ([("tt", 27)] if load == "driver" else list(corners))}
    jobs = []
    for (c, t) in corners:
        for ch in channels or CHANNELS_GHZ:
            if (c, t, ch) not in codes:
                raise GalopError(f"{src}: no code for {c}/{t}C {ch} GHz; rerun the calibration")
            jobs += [(c, t, ch, codes[(c, t, ch)], sel, tag,
                      dict(load=load, **({"cin_ff": cin[(c, t)]} if load == "cap" else {}))) for sel in (0, 1)]
    t0 = time.time()
    good = ngspice.run_many(pulse_job, jobs, progress="combiner pulses")
    print(f"  {len(good)} transients in {time.time() - t0:.0f} s ({ngspice.workers()} workers)", flush=True)
    OUT.mkdir(parents=True, exist_ok=True)
    results, recs, pairs, fails = [], [], [], []
    for i in range(0, len(good), 2):
        r0, r1 = good[i], good[i + 1]
        a = analyse(r0, r1)
        results.append(a)
        pairs.append((r0, r1, a))
        db = a["dbbpsk"]
        tm = a["timing_r0"]
        print(f"  {a['corner']}/{a['temp']}C {a['channel_ghz']} GHz code {a['code']}: toggles "
              f"{tm['n_toggles']}/{tm['n_expected']}, centre {a['f_centre_mhz']:.1f} MHz (err "
              f"{a['centre_err_mhz']:+.1f}, limit +/-{CENTRE_TOL_MHZ:.0f}), BW10 {a['bw10_mhz']:.0f} MHz "
              f"(ideal {a['bw_ideal_mhz']:.0f}, brief {BW_BRIEF_MHZ:.0f})", flush=True)
        if "f_line_mhz" in a:
            print(f"      line edge rate over the used edges 1/(2 td) = {a['f_line_mhz']:.1f} MHz (td "
                  f"{a['line']['td_ps']:.2f} ps, channel error {a['f_line_mhz'] - a['channel_ghz'] * 1e3:+.1f} MHz; "
                  f"window {a['line']['window_short_ps']:.1f} ps short of 2 td); pulse centre - line rate "
                  f"{a['centre_vs_line_mhz']:+.1f} MHz; - ideal burst at the line rate ({a['f_ideal_mhz']:.1f}) "
                  f"{a['centre_vs_ideal_mhz']:+.1f} MHz (the combiner's own offset); referred to a line at the "
                  f"channel {a['centre_ref_err_mhz']:+.1f} MHz (report only)", flush=True)
        load_txt = (f"load {a['load']}" + (f" {cin[(a['corner'], a['temp'])]:.2f} fF (driver input, measured)"
                                           if a["load"] == "cap" else " (real driver, 50 ohm)"))
        recs.append(records.record(
            "channel_centre", a["corner"], a["temp"], abs(a["centre_err_mhz"]),
            note=f"|FFT centre - f_ch| of the transistor-level pulse, {a['channel_ghz']} GHz code {a['code']}: centre "
                 f"{a['f_centre_mhz']:.1f} MHz ({a['centre_err_mhz']:+.1f})"
                 + (f"; line edge rate {a['f_line_mhz']:.1f} MHz, ideal burst there {a['f_ideal_mhz']:.1f}"
                    if "f_line_mhz" in a else "") + f"; {load_txt}"))
        for nm, t_ in (("R0", tm), ("R1", a["timing_r1"])):
            if t_.get("ok") and "classes" in t_:
                print(f"      {nm} transfer delay (window edge at VDD/2 -> pulse toggle), mean / p-p over the burst: "
                      + "; ".join(f"{k} {c['mean_ps']:.1f} / {c['ptp_ps']:.1f}" for k, c in t_["classes"].items())
                      + f" ps; spread {t_['spread_ps']:.1f} ps; half period {t_['half_period_ps']:.1f} ps "
                        f"(p-p {t_['half_period_ptp_ps']:.1f})")
        if "e_comb_pj" in a:
            print(f"      combiner energy per pulse (its own supply, R0): {a['e_comb_pj']:.3f} pJ")
        if db.get("ok") and not (tm["ok"] and a["timing_r1"]["ok"]):
            db["ok"] = False            # a pulse lost toggles: its shift is not a DB-BPSK measurement
        if db.get("ok"):
            print(f"      DB-BPSK: shift {db['shift_ps']:.1f} ps vs 1/(2 f_ch) {db['half_period_ps']:.1f} ps -> "
                  f"{db['error_pct']:.2f} % (limit 10 %); correlation at zero lag {db['rho0']:+.3f}")
            recs.append(records.record("dbbpsk_shift", a["corner"], a["temp"], db["error_pct"],
                                       note=f"{a['channel_ghz']} GHz code {a['code']}, shift {db['shift_ps']:.1f} ps "
                                            f"vs 1/(2 f_ch) {db['half_period_ps']:.1f} ps, rho0 {db['rho0']:+.3f}, "
                                            f"{load_txt}"))
            if a["corner"] == "tt":
                pp = ppm_lines(r0, r1, a["f_centre_mhz"])
                a["ppm"] = {k: v for k, v in pp.items() if k not in ("f", "s_ppm", "s_bpsk")}
                print(f"      PPM (PRF 10 MHz, 30 ns, PRBS9 data, {pp['n_pulses']} pulses) with DB-BPSK "
                      f"(PRBS7 R0/R1): spectral line reduction {pp['reduction_db']:.1f} dB (paper: 10 dB; reported only)")
        else:
            fails.append(f"{a['corner']}/{a['temp']}C {a['channel_ghz']} GHz: DB-BPSK not measurable (toggles lost)")
        if not a["pass"]:
            fails.append(f"{a['corner']}/{a['temp']}C {a['channel_ghz']} GHz: toggles ok={tm['ok']} "
                         f"bw_ok={a['bw_ok']}")
    (OUT / "centre.json").write_text(json.dumps(dict(form=form, codes_from=src, tol_mhz=CENTRE_TOL_MHZ,
                                                     bw_tol=BW_TOL, results=results), indent=1, default=float))
    records.write("combiner", recs)
    if not channels:
        png = plot_pulses(pairs, CELL_DIR / f"pulses_{form}.png")
        print(f"  wrote {OUT / 'centre.json'}, build/records/combiner.json, {png.relative_to(ROOT)}")
    for f_ in fails:
        print(f"FAIL: {f_}")
    failed_checks = []
    health = fails
    records.check(f"combiner:pulses_{form}", not health, measured=len(health),
                  note="every pulse keeps its toggles and its -10 dB bandwidth within the combiner's check, DB-BPSK "
                       "measurable (the rows channel_centre and dbbpsk_shift: their records): "
                       + ("; ".join(health)[:300] if health else "all"))
    if health:
        failed_checks.append(f"combiner:pulses_{form}")
    spec = load_spec()
    for r in recs:
        print(f"  {r['row']} {r['corner']}/{r['temp_c']}C: {r['measured']:.4g} {spec[r['row']].unit} (limit "
              f"{spec[r['row']].direction}{spec[r['row']].limit:g}) {'PASS' if spec[r['row']].passes(r['measured']) else 'FAIL'}"
              f"  [{r['note'][:100]}]")
    failed_cells = [(r["row"], records.corner_key(r["corner"], r["temp_c"]), r["view"]) for r in recs
                    if not spec[r["row"]].passes(r["measured"])]
    return unmet.gate(failed_checks, failed_cells, who=f"combiner {form}")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--calibrate", action="store_true", help="write codes to tests/cases/combiner_codes.csv")
    ap.add_argument("--calibrate-pulse", action="store_true",
                    help="refine the codes of tests/cases/combiner_codes.csv in pulse mode (line edge rate)")
    ap.add_argument("--form", choices=("short", "full"), default="short")
    ap.add_argument("--corner", action="append", help="with --calibrate: only these corners (e.g. ss/0)")
    ap.add_argument("--channels", default=None, help="only these channels (GHz, comma-separated; a cheap form)")
    ap.add_argument("--cin", action="store_true", help="measure the driver's input capacitance")
    a = ap.parse_args(argv)
    try:
        if a.cin:
            print(cin_job())
            return 0
        if a.calibrate:
            t0 = time.time()
            corners = [c for c in CORNERS_FULL if not a.corner or f"{c[0]}/{c[1]}" in a.corner]
            old = load_codes(CODES_CSV, prefer_build=False)[0] if CODES_CSV.is_file() else {}
            write_codes({**old, **calibrate(corners)})
            print(f"combiner: codes written to {CODES_CSV} in {time.time() - t0:.0f} s")
            return 0
        if a.calibrate_pulse:
            t0 = time.time()
            corners = [c for c in CORNERS_FULL if not a.corner or f"{c[0]}/{c[1]}" in a.corner]
            old, _ = load_codes(CODES_CSV, prefer_build=False)
            write_codes({**old, **calibrate_pulse(old, corners)})
            print(f"combiner: pulse-mode codes written to {CODES_CSV} in {time.time() - t0:.0f} s")
            return 0
        chans = None if a.channels is None else [float(x) for x in a.channels.split(",")]
        if chans and set(chans) - set(CHANNELS_GHZ):
            raise GalopError(f"--channels {a.channels}: use channels of {CHANNELS_GHZ}")
        return run(a.form, chans)
    except GalopError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
