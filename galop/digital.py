"""Digital control block (rtl/): run its benches at RTL and gate level, and check the SAR on the ring table.

The benches are Verilog (rtl/tb/); this module only prepares their inputs and judges their printed output:
- tb_regs: every register written with several patterns and read back; control outputs follow.
- tb_pn: the per-pulse mask select against PRBS7 (x^7 + x^6 + 1) computed here independently.
- tb_sar: a ring model whose period comes from the line's f-versus-code table (the lead's
  build/line32/ring_*.csv when present, else the committed tests/cases table), one SAR per channel and
  corner; the result must be within tolerance, or as near as the table allows (its resolution).
Planted faults are Verilog defines (GALOP_FAULT_*) handed to iverilog/Yosys, never edited copies.
"""
import argparse
import csv
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import BUILD, ROOT, GalopError
from . import pdk, records, ring, unmet
from .sar import sar, target_ring_mhz_abs

RTL = ROOT / "rtl"
OUT = BUILD / "digital"
RTL_FILES = ["galop_ctrl.v", "spi_regs.v", "pn_gen.v", "ring_counter.v", "sar_cal.v"]
SYNTH_TABLE = ROOT / "tests" / "cases" / "digital_ring_table_synthetic.csv"
CHANNELS_GHZ = (3.45, 4.05, 4.65)
TOL_RF_MHZ = 25.0             # spec channel_centre limit: the SAR's result must be within it (or the table's best)
CW = int(re.search(r"localparam\s+CW\s*=\s*(\d+)", (ROOT / "rtl" / "galop_ctrl.v").read_text()).group(1))  # counter width
# Counter: ring/4 counted over 2^10 reference cycles at 20 MHz (rtl/ring_counter.v, rtl/tb/tb_common.vh)
F_REF_HZ = 20e6
GATE_CYCLES = 1 << 10
COUNTS_PER_MHZ = 1e6 / 4 * GATE_CYCLES / F_REF_HZ      # 12.8 counts per MHz of f_ring
FAULTS = {
    "sar_order": "GALOP_FAULT_SAR_ORDER",     # SAR keeps a bit when the ring is too FAST (wrong ordering)
    "reg_bit": "GALOP_FAULT_REG_BIT",         # R1 bit 17 does not load
    "pn_tap": "GALOP_FAULT_PN_TAP",           # PRBS feedback from the wrong tap
}


def kit_stdcell() -> Path:
    return pdk.pdk_root() / "libs.ref" / "sg13g2_stdcell"


def _tool(name: str) -> str:
    p = shutil.which(name)
    if not p:
        raise GalopError(f"{name}: not on PATH; install it (make setup checks the tools)")
    return p


# ---------------------------------------------------------------- ring table

def synthetic_rows() -> list:
    """A SYNTHETIC ring table (not simulated) for CI when the line's table is absent: 5 corners x 0/27/85 C x
    256 codes, td = k * 140 ps * (1 + 0.3 cap) / (1 + 0.4 starve/63) with a small code-dependent ripple,
    k from the corner and temperature, T_ring = 64 td (1 + 2 %). Overlapping cap segments cover 3.45-4.65 GHz
    at every corner. It only exercises the FSM; it says nothing about the real line."""
    kc = {"ff": 0.82, "tt": 0.90, "sf": 0.93, "fs": 0.95, "ss": 1.00}
    rows = []
    for corner, k0 in kc.items():
        for temp in (0, 27, 85):
            k = k0 * (1 + 0.0007 * (temp - 27))
            for code in range(256):
                cap, s = code >> 6, code & 63
                ripple = 1 + 0.002 * math.sin(1.7 * s + cap)
                td = k * 140.0 * (1 + 0.3 * cap) / (1 + 0.4 * s / 63) * ripple
                td_ring = td * 1.02
                f_ring = 1e6 / (64 * td_ring)
                rows.append(dict(code=code, corner=corner, temp=float(temp), f_ring_mhz=round(f_ring, 4),
                                 td_ring_ps=round(td_ring, 4), td_stage_ps=round(td, 4),
                                 f_rf_mhz=round(32 * f_ring, 3), f_stage_mhz=round(1e6 / (2 * td), 3)))
    return rows


def write_synthetic(path: Path = SYNTH_TABLE) -> Path:
    return ring.write_csv(synthetic_rows(), Path(path))


SIM_CASES = ROOT / "tests" / "cases"      # committed copies of the line's simulated table (make digital-table)


def find_table() -> tuple:
    """The table the SAR test uses: GALOP_RING_TABLE if set; else the lead's simulated one in build/line32
    (ring_line_full.csv, then ring_line_short.csv: galop.line_bench writes ring_<tag>.csv with tag
    line_<form>); else the committed copy tests/cases/digital_ring_table_sim_{full,short}.csv; else the
    SYNTHETIC one. Returns (path, is_simulated)."""
    env = os.environ.get("GALOP_RING_TABLE")
    if env:
        return Path(env), "synthetic" not in Path(env).name
    for name in ("ring_line_full.csv", "ring_line_short.csv"):
        p = BUILD / "line32" / name
        if p.is_file():
            return p, True
    for name in ("digital_ring_table_sim_full.csv", "digital_ring_table_sim_short.csv"):
        p = SIM_CASES / name
        if p.is_file():
            return p, True
    return SYNTH_TABLE, False


def targets_file(table_path: Path) -> Path:
    """The SAR result that goes with a ring table (first 'ring_' -> 'sar_', .json): build/line32/
    ring_line_<form>.csv -> sar_line_<form>.json; tests/cases/digital_ring_table_sim_<form>.csv ->
    digital_sar_table_sim_<form>.json."""
    p = Path(table_path)
    return p.with_name(p.name.replace("ring_", "sar_", 1)).with_suffix(".json")


def target_ring_kappa(f_channel_ghz: float, kappa: float) -> float:
    """The lead's ring-to-pulse correction: target_ring_mhz = f_ch / 32 / kappa_ch, kappa_ch = T_ring /
    (64 td_pulse) measured at tt/27 C."""
    return f_channel_ghz * 1e3 / 32 / kappa


def load_targets(table_path: Path, keys=None) -> tuple:
    """Targets per (corner, temp, channel_ghz): dict(target_ring_mhz, code) from the line bench's SAR
    result beside the table (targets_file). Accepted forms:
      {"kappa": {"3.45": k1, "4.05": k2, "4.65": k3}, "cal": [...]}   target = f_ch/32/kappa_ch at every corner
      {"t_off_ps": T, "cal": [...]}                                     old form: each cal row's target_ring_mhz
                                                                        (else 1/(64 td_ch + T_off))
    The cal rows (corner, temp, channel_ghz, code) give the line bench's chosen code for comparison.
    No file: kappa = 1.0 for every channel, with a printed warning (returns source None).
    keys: the table's (corner, temp) keys, needed for the kappa form and the default.
    Returns (targets, description, path or None)."""
    p = targets_file(table_path)
    keys = list(keys or [])
    if not p.is_file():
        print(f"  WARNING: no SAR result {p.name} beside the ring table: target_ring_mhz = f_ch/32 with a default "
              "kappa = 1.0 (no ring-to-pulse correction); the codes are checked against galop/sar.py and the table, "
              "not against the line bench's calibration", flush=True)
        return ({(c, int(t), ch): dict(target_ring_mhz=target_ring_kappa(ch, 1.0), code=None)
                 for c, t in keys for ch in CHANNELS_GHZ}, "default kappa = 1.0 (no SAR result beside the table)", None)
    try:
        d = json.loads(p.read_text())
        codes = {(r["corner"], int(r["temp"]), float(r["channel_ghz"])): int(r["code"]) for r in d.get("cal", [])}
        if "kappa" in d:
            kap = {float(k): float(v) for k, v in d["kappa"].items()}
            miss = [ch for ch in CHANNELS_GHZ if not any(abs(ch - k) < 1e-6 for k in kap)]
            if miss:
                raise KeyError(f"kappa for {miss} GHz")
            kappa = {ch: next(v for k, v in kap.items() if abs(ch - k) < 1e-6) for ch in CHANNELS_GHZ}
            out = {(c, int(t), ch): dict(target_ring_mhz=target_ring_kappa(ch, kappa[ch]),
                                         code=codes.get((c, int(t), ch))) for c, t in keys for ch in CHANNELS_GHZ}
            for r in d.get("cal", []):     # the line bench's own targets must be the same rule
                k = (r["corner"], int(r["temp"]), float(r["channel_ghz"]))
                if "target_ring_mhz" in r and k in out and \
                        abs(float(r["target_ring_mhz"]) / out[k]["target_ring_mhz"] - 1) > 1e-4:
                    print(f"  WARNING: {p.name}: {k} target {float(r['target_ring_mhz']):.3f} MHz differs from "
                          f"f/32/kappa = {out[k]['target_ring_mhz']:.3f} MHz; using kappa", flush=True)
            desc = f"{p} (kappa " + ", ".join(f"{ch}: {kappa[ch]:.4f}" for ch in CHANNELS_GHZ) + ")"
            return out, desc, p
        if "t_off_ps" in d:
            t_off = float(d["t_off_ps"])
            out = {(c, int(t), ch): dict(target_ring_mhz=target_ring_mhz_abs(ch, t_off), code=codes.get((c, int(t), ch)))
                   for c, t in keys for ch in CHANNELS_GHZ}
            for r in d.get("cal", []):
                k = (r["corner"], int(r["temp"]), float(r["channel_ghz"]))
                if "target_ring_mhz" in r:
                    out[k] = dict(target_ring_mhz=float(r["target_ring_mhz"]), code=int(r["code"]))
            return out, f"{p} (old form: T_off {t_off:.1f} ps)", p
        raise KeyError("neither 'kappa' nor 't_off_ps'")
    except (KeyError, ValueError, TypeError, AttributeError, StopIteration, json.JSONDecodeError) as e:
        raise GalopError(f"{p}: not a SAR result of galop.line_bench ({e!r}); rerun make sim-short") from None


def copy_sim_table(form: str = "short") -> list:
    """`make digital-table`: commit-sized copies of the line bench's table and SAR result for CI:
    build/line32/{ring,sar}_line_<form>.{csv,json} -> tests/cases/digital_{ring,sar}_table_sim_<form>.{csv,json}."""
    src = BUILD / "line32" / f"ring_line_{form}.csv"
    if not src.is_file():
        raise GalopError(f"{src}: no simulated ring table; run `make sim-short` (or `make sim` for full) first")
    out = [SIM_CASES / f"digital_ring_table_sim_{form}.csv"]
    ring.write_csv(ring.read_csv(src), out[0])
    sj = targets_file(src)
    if sj.is_file():
        d = json.loads(sj.read_text())
        keep = ("corner", "temp", "channel_ghz", "code", "target_ring_mhz", "f_ring_mhz", "visited")
        small = {k: v for k, v in d.items() if k != "cal"}
        small["cal"] = [{k: r[k] for k in keep if k in r} for r in d.get("cal", [])]
        small["source"] = f"copied from {sj.relative_to(ROOT)} by `make digital-table`"
        out.append(SIM_CASES / f"digital_sar_table_sim_{form}.json")
        out[1].write_text(json.dumps(small, indent=1) + "\n")
    return out


def early_stop_rf_mhz() -> float:
    """The SAR's early-stop window in MHz of f_RF: galop.line_bench.calibrate's (the rule the line's codes
    were chosen with), read from its signature so a change there is followed here."""
    import inspect
    from . import line_bench
    try:
        return float(inspect.signature(line_bench.calibrate).parameters["tol_rf_mhz"].default)
    except (AttributeError, KeyError, TypeError, ValueError):
        raise GalopError("galop.line_bench.calibrate: no tol_rf_mhz default; the SAR test reads its early-stop "
                         "window from there (update galop/digital.py early_stop_rf_mhz)") from None


def rtl_fine_code() -> int:
    """FINE_CODE of rtl/sar_cal.v; it must equal galop.sar.FINE_CODE (the rule the RTL mirrors)."""
    from . import sar as sar_mod
    m = re.search(r"parameter\s+FINE_CODE\s*=\s*(\d+)", (RTL / "sar_cal.v").read_text())
    if not m:
        raise GalopError("rtl/sar_cal.v: no FINE_CODE parameter; the RTL must mirror galop/sar.py's early-stop code")
    v = int(m.group(1))
    if v != sar_mod.FINE_CODE:
        raise GalopError(f"rtl/sar_cal.v: FINE_CODE {v} but galop/sar.py FINE_CODE {sar_mod.FINE_CODE}; "
                         "update the RTL parameter to mirror the Python rule")
    return v


MISSING = None     # a code with no simulated neighbour in its cap segment (short tables)


def complete(rows: list) -> tuple:
    """{(corner, temp): {code: f_ring_mhz or MISSING}} over all 256 codes; codes the table lacks are
    interpolated linearly in f within their cap segment (extrapolated from the two nearest codes at the
    segment's ends); a segment with fewer than 2 simulated codes has no model: its missing codes are
    MISSING (the bench flags a visit there). Returns (table, number of interpolated entries)."""
    out, n_interp = {}, 0
    for key, d in ring.by_corner(rows).items():
        if len(d) < 2:
            raise GalopError(f"ring table {key}: {len(d)} codes; the SAR model needs at least 2 "
                             "(run `make sim` for the full table)")
        full = {}
        for cap in range(4):
            have = sorted(c & 63 for c in d if c >> 6 == cap)
            for s in range(64):
                code = cap * 64 + s
                if code in d:
                    full[code] = d[code]["f_ring_mhz"]
                    continue
                if len(have) < 2:
                    full[code] = MISSING
                    continue
                lo = max([h for h in have if h < s], default=None)
                hi = min([h for h in have if h > s], default=None)
                if lo is None:
                    lo, hi = have[0], have[1]
                elif hi is None:
                    lo, hi = have[-2], have[-1]
                f_lo, f_hi = d[cap * 64 + lo]["f_ring_mhz"], d[cap * 64 + hi]["f_ring_mhz"]
                full[code] = f_lo + (f_hi - f_lo) * (s - lo) / (hi - lo)
                n_interp += 1
        out[key] = full
    return out, n_interp


def sar_cases(table: dict, targets: dict, tol_rf: float) -> list:
    """One case per (corner, temp, channel) of the table: target and tolerance in counts, and
    galop/sar.py's answer on the same (completed) table with the same target and window."""
    cases = []
    for ci, key in enumerate(sorted(table)):
        for ch in CHANNELS_GHZ:
            t = targets.get((key[0], int(key[1]), ch))
            if t is None:
                raise GalopError(f"SAR targets: no entry for {key[0]}/{key[1]} C {ch} GHz; the table and its "
                                 "sar_line_*.json do not match (regenerate both)")
            tgt_mhz = t["target_ring_mhz"]
            tgt = round(tgt_mhz * COUNTS_PER_MHZ)
            if not 0 < tgt < (1 << CW):
                raise GalopError(f"SAR target {tgt_mhz:.2f} MHz = {tgt} counts does not fit the {CW}b counter")
            tol = int(tol_rf / 32 * COUNTS_PER_MHZ)
            f_t = table[key]

            def f_of(c, f_t=f_t):
                if f_t[c] is MISSING:
                    raise LookupError(c)
                return f_t[c]
            try:
                ref = sar(f_of, tgt / COUNTS_PER_MHZ, tol / COUNTS_PER_MHZ)
                py_code, py_n = ref.code, len(ref.visited)
            except LookupError as e:
                py_code, py_n = None, None
                print(f"  note: galop/sar.py visits code {e.args[0]} at {key[0]}/{key[1]} C {ch} GHz, which the "
                      "table cannot model (no 2 codes in its segment)")
            cases.append(dict(corner=key[0], temp=key[1], ci=ci, channel_ghz=ch, target=tgt, tol=tol,
                              target_mhz=tgt_mhz, py_code=py_code, py_nmeas=py_n, line_code=t["code"]))
    return cases


def write_sar_inputs(table: dict, cases: list, d: Path) -> tuple:
    d.mkdir(parents=True, exist_ok=True)
    keys = sorted(table)
    if len(keys) * 256 > 8192 or len(cases) > 256:
        raise GalopError(f"ring table: {len(keys)} corners is more than tb_sar.v holds (32); split the table")
    tab = d / "ring_fs.hex"
    with open(tab, "w") as f:
        for key in keys:
            for code in range(256):
                v = table[key][code]
                f.write(f"{0 if v is MISSING else round(5e8 / v):08x}\n")      # half period in fs (0: no model)
    cs = d / "cases.hex"
    with open(cs, "w") as f:
        for c in cases:
            f.write(f"{c['ci']:08x}\n{c['target']:08x}\n{c['tol']:08x}\n")
    return tab, cs


# ---------------------------------------------------------------- simulation

def netlist_files(view: str, defines=()) -> list:
    """Design files for a view: 'rtl' (rtl/*.v) or 'gls' (the Yosys netlist + kit cell models)."""
    if view == "rtl":
        return [RTL / f for f in RTL_FILES]
    if view == "gls":
        net = synth(defines)
        v = kit_stdcell() / "verilog"
        return [net, v / "sg13g2_stdcell.v", v / "sg13g2_udp.v"]
    if view == "gls-final":
        net = OUT / "orfs" / "results" / "galop_ctrl_final.v"   # copied there by run_flow
        if not net.is_file():
            raise GalopError(f"{net}: no ORFS netlist; run `make digital` first")
        v = kit_stdcell() / "verilog"
        return [net, v / "sg13g2_stdcell.v", v / "sg13g2_udp.v"]
    raise GalopError(f"view '{view}': unknown; use rtl, gls or gls-final")


def run_bench(bench: str, view: str, defines=(), plusargs=(), tag="") -> str:
    """Compile and run one bench with iverilog/vvp; return its printed output."""
    iv, vvp = _tool("iverilog"), _tool("vvp")
    d = OUT / "sim" / f"{view}{('_' + tag) if tag else ''}"
    d.mkdir(parents=True, exist_ok=True)
    exe = d / f"{bench}.vvp"
    cmd = [iv, "-g2005", "-I", str(RTL / "tb"), "-o", str(exe)] + [f"-D{x}" for x in defines] + \
        [str(RTL / "tb" / f"{bench}.v")] + [str(p) for p in netlist_files(view, defines)]
    p = subprocess.run(cmd, capture_output=True, text=True)
    errs = [l for l in p.stderr.splitlines() if "error" in l.lower() and "sorry" not in l]
    if p.returncode != 0 or errs:
        raise GalopError(f"rtl/tb/{bench}.v: iverilog failed ({(errs or p.stderr.splitlines() or ['?'])[0][:160]})")
    p = subprocess.run([vvp, "-n", str(exe)] + list(plusargs), capture_output=True, text=True, cwd=d)
    (d / f"{bench}.log").write_text(p.stdout + p.stderr)
    if "RESULT" not in p.stdout:
        raise GalopError(f"rtl/tb/{bench}.v: bench ended without a RESULT line; see {d / (bench + '.log')}")
    return p.stdout


def errors_of(out: str) -> int:
    m = re.search(r"RESULT \w+ errors=(\d+)", out)
    return int(m.group(1))


def prbs7(n: int) -> list:
    """x^7 + x^6 + 1 from the all-ones seed, as a bit recurrence b[k] = b[k-6] ^ b[k-7] (independent of
    the RTL's shift-register form)."""
    b = [1] * 7                       # b[0..6]: the seed, oldest first
    while len(b) < 7 + n:
        b.append(b[-6] ^ b[-7])
    return b[7:]


def check_regs(view: str, defines=()) -> dict:
    out = run_bench("tb_regs", view, defines, tag="_".join(defines).lower())
    mism = [l for l in out.splitlines() if l.startswith("MISMATCH")]
    return dict(bench="tb_regs", errors=errors_of(out), first=mism[:3])


def check_pn(view: str, defines=()) -> dict:
    out = run_bench("tb_pn", view, defines, tag="_".join(defines).lower())
    seq = [int(l.split()[1]) for l in out.splitlines() if l.startswith("PN ")]
    exp = prbs7(len(seq))
    bad = sum(a != b for a, b in zip(seq, exp)) + abs(len(seq) - 300)
    period = next((p for p in range(1, 200) if seq[p:p + 127] == seq[:127]), None)
    ones = sum(seq[:127])
    errs = errors_of(out) + bad + (period != 127) + (ones != 64)
    return dict(bench="tb_pn", errors=errs, seq_mismatch=bad, period=period, ones_per_period=ones)


def check_sar(view: str, defines=(), table_path=None, jobs=2) -> dict:
    """Run tb_sar over every channel x corner of the ring table (split over `jobs` vvp processes) and judge
    each case: converged (within TOL_RF_MHZ of the channel, scaled from the ring error, or no farther than
    the table's best code plus the counter resolution), the within flag consistent with the counts, and
    the same code as galop/sar.py on the same table or an error no worse than its within the resolution."""
    fine = rtl_fine_code()
    path, simulated = (Path(table_path), "synthetic" not in Path(table_path).name) if table_path else find_table()
    rows = ring.read_csv(path)
    table, n_interp = complete(rows)
    n_missing = sum(v is MISSING for t in table.values() for v in t.values())
    keys = sorted(table)
    targets, tdesc, tpath = load_targets(path, keys)
    tol_rf = early_stop_rf_mhz()
    cases = sar_cases(table, targets, tol_rf)
    tag = "_".join(defines).lower()
    parts = [cases[i::jobs] for i in range(jobs)]
    d = OUT / "sim" / f"{view}{('_' + tag) if tag else ''}"

    def one(i):
        tab, cs = write_sar_inputs(table, parts[i], d / f"sar{i}")
        out = run_bench("tb_sar", view, defines, tag=f"{tag}_sar{i}" if tag else f"sar{i}",
                        plusargs=[f"+table={tab}", f"+cases={cs}", f"+ncases={len(parts[i])}"]) \
            if parts[i] else "RESULT tb_sar errors=0"
        return out

    if view != "rtl":
        netlist_files(view, defines)          # synthesise once before the parallel runs
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        outs = list(ex.map(one, range(jobs)))
    res, errs = [], 0
    resolution = 2 / COUNTS_PER_MHZ                    # +/-1 count of gate phase, +/-0.5 of target rounding
    for part, out in zip(parts, outs):
        errs += errors_of(out)
        got = [dict(kv.split("=") for kv in l.split()[1:]) for l in out.splitlines() if l.startswith("SAR ")]
        if len(got) != len(part):
            raise GalopError(f"rtl/tb/tb_sar.v: {len(got)} results for {len(part)} cases; see the bench log")
        for c, g in zip(part, got):
            f_t = table[(c["corner"], c["temp"])]
            code = int(g["code"])
            tgt = c["target_mhz"]
            rf = c["channel_ghz"] * 1e3 / tgt               # MHz of f_RF per MHz of f_ring near the target
            err_ring = (f_t[code] - tgt) if f_t[code] is not MISSING else float("inf")
            opt = min(abs(f - tgt) for f in f_t.values() if f is not MISSING)
            within = abs(err_ring) * rf <= TOL_RF_MHZ
            converged = within or abs(err_ring) <= opt + resolution
            cnt_err = int(g["err"])
            flag_ok = int(g["within"]) == int(cnt_err <= c["tol"])
            py = c["py_code"]
            py_err = abs(f_t[py] - tgt) if py is not None else None
            same_py = py is not None and (code == py or abs(err_ring) <= py_err + resolution)
            ok = converged and flag_ok and same_py
            errs += not ok
            res.append(dict(c, code=code, err_counts=cnt_err, above=int(g["above"]), within_flag=int(g["within"]),
                            nmeas=int(g["nmeas"]), t_us=int(g["t_us"]), interpolated=code not in
                            {r["code"] for r in ring.by_corner(rows)[(c["corner"], int(c["temp"]))].values()},
                            error_rf_mhz=err_ring * rf, best_rf_mhz=opt * rf,
                            py_error_rf_mhz=(f_t[py] - tgt) * rf if py is not None else None,
                            within_tol=within, converged=converged, flag_ok=flag_ok, same_as_py=(code == py),
                            match_py=same_py, same_as_line=(code == c["line_code"]) if c["line_code"] is not None
                            else None))
    res.sort(key=lambda c: (c["corner"], c["temp"], c["channel_ghz"]))
    return dict(bench="tb_sar", errors=errs, table=str(path), targets=tdesc, simulated=simulated, interpolated=n_interp,
                missing=n_missing, tol_rf_mhz=tol_rf, fine_code=fine, corners=len(keys), cases=res)


# ---------------------------------------------------------------- synthesis

def synth(defines=()) -> Path:
    """Yosys to sg13g2_stdcell (typical liberty); netlist under build/digital/syn[_fault]/."""
    yosys = _tool("yosys")
    tag = "_".join(defines).lower()
    d = OUT / ("syn" + (("_" + tag) if tag else ""))
    net = d / "galop_ctrl_syn.v"
    srcs = [RTL / f for f in RTL_FILES] + [ROOT / "flow" / "syn.tcl"]
    if net.is_file() and all(net.stat().st_mtime > s.stat().st_mtime for s in srcs):
        return net
    d.mkdir(parents=True, exist_ok=True)
    e = pdk.env()
    e.update(LIB=str(kit_stdcell() / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"), OUT=str(d), RTL=str(RTL),
             DEFINES=" ".join(defines))
    p = subprocess.run([yosys, "-q", "-l", str(d / "yosys.log"), "-c", str(ROOT / "flow" / "syn.tcl")],
                       env=e, capture_output=True, text=True)
    if p.returncode != 0 or not net.is_file():
        raise GalopError(f"flow/syn.tcl: Yosys failed ({(p.stderr.strip().splitlines() or ['?'])[-1][:160]}); "
                         f"see {d / 'yosys.log'}")
    return net


def synth_stats(d: Path = OUT / "syn") -> dict:
    txt = (d / "stat.txt").read_text()
    cells = int(re.search(r"(\d+)\s+[\d.E+]+\s+cells", txt).group(1)) if re.search(r"(\d+)\s+[\d.E+]+\s+cells", txt) \
        else int(re.search(r"Number of cells:\s+(\d+)", txt).group(1))
    area = float(re.search(r"Chip area for module '\\galop_ctrl':\s+([\d.]+)", txt).group(1))
    return dict(cells=cells, area_um2=area)


# ---------------------------------------------------------------- reports

def print_sar(r: dict) -> None:
    print(f"  SAR table: {r['table']} ({'simulated' if r['simulated'] else 'SYNTHETIC, not simulated'}; "
          f"{r['corners']} corners, {r['interpolated']} entries interpolated within their cap segment, "
          f"{r['missing']} without a model); targets: {r['targets']}")
    print(f"  early-stop window {r['tol_rf_mhz']:.0f} MHz (line_bench), FINE_CODE {r['fine_code']}; "
          f"judged: within {TOL_RF_MHZ:.0f} MHz or the table's best + {2 / COUNTS_PER_MHZ:.2f} MHz ring (2 counts)")
    print(f"  {'corner':8s} {'ch GHz':>6s} {'code':>4s} {'cap':>3s} {'starve':>6s} {'err MHz':>8s} "
          f"{'best':>6s} {'py':>4s} {'py err':>7s} {'line':>4s} {'nmeas':>5s} status")
    for c in r["cases"]:
        st = "PASS" if (c["converged"] and c["flag_ok"] and c["match_py"]) else "FAIL"
        st += "" if c["within_tol"] else " (best the table allows)" if c["converged"] else " (not converged)"
        st += "" if c["flag_ok"] else " (within flag wrong)"
        st += "" if c["match_py"] else " (differs from galop/sar.py)"
        st += " [interpolated code]" if c["interpolated"] else ""
        pe = f"{c['py_error_rf_mhz']:+7.1f}" if c["py_error_rf_mhz"] is not None else "    n/a"
        lc = f"{c['line_code']:4d}" if c["line_code"] is not None else " n/a"
        print(f"  {c['corner']}/{int(c['temp']):<4d} {c['channel_ghz']:6.2f} {c['code']:4d} {c['code'] >> 6:3d} "
              f"{c['code'] & 63:6d} {c['error_rf_mhz']:+8.1f} {abs(c['best_rf_mhz']):6.1f} "
              f"{c['py_code'] if c['py_code'] is not None else -1:4d} {pe} {lc} {c['nmeas']:5d} {st}")
    worst = max(abs(c["error_rf_mhz"]) for c in r["cases"])
    n_py = sum(c["same_as_py"] for c in r["cases"])
    n_line = [c["same_as_line"] for c in r["cases"] if c["same_as_line"] is not None]
    print(f"  SAR: worst |error| {worst:.1f} MHz (ring error scaled to f_RF; limit {TOL_RF_MHZ:.0f} MHz), "
          f"{sum(c['within_tol'] for c in r['cases'])}/{len(r['cases'])} within, "
          f"{sum(c['converged'] for c in r['cases'])}/{len(r['cases'])} converged; same code as galop/sar.py in "
          f"{n_py}/{len(r['cases'])}, same or as near within 2 counts in {sum(c['match_py'] for c in r['cases'])}"
          + (f"; same code as the line bench's SAR in {sum(n_line)}/{len(n_line)}" if n_line else ""))


def run_all(view: str, defines=(), jobs=2) -> int:
    t0 = time.time()
    res = []
    for fn in (check_regs, check_pn):
        r = fn(view, defines)
        print(f"digital {view}: {r['bench']}: {r['errors']} errors" +
              (f" (first: {r['first']})" if r.get("first") else "") +
              (f" (period {r['period']}, {r['ones_per_period']} ones)" if r["bench"] == "tb_pn" else ""), flush=True)
        res.append(r)
    r = check_sar(view, defines, jobs=jobs)
    print_sar(r)
    print(f"digital {view}: tb_sar: {r['errors']} errors", flush=True)
    res.append(r)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{view}.json").write_text(json.dumps(res, indent=1))
    n = sum(x["errors"] for x in res)
    print(f"digital {view}: {'PASS' if n == 0 else 'FAIL'} ({n} errors, {time.time() - t0:.0f} s)")
    if defines:         # a planted-fault run: its verdict belongs to the test that planted it
        return 0 if n == 0 else 1
    name = "digital:" + view.replace("-", "_")
    records.check(name, n == 0, measured=n, note=f"registers, PRBS7 and SAR benches on the {view} view: {n} errors")
    return unmet.gate([] if n == 0 else [name], who=f"digital {view}")


# ---------------------------------------------------------------- physical flow (ORFS) and sign-off

ORFS_DIR = OUT / "orfs"
SIGN = OUT / "signoff"
ORFS_RES = ORFS_DIR / "results" / "ihp-sg13g2" / "galop_ctrl" / "base"
LIB_CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "typ": "sg13g2_stdcell_typ_1p20V_25C.lib"}
VDD = 1.2


def _run(cmd, log: Path, what: str, cwd=None, env=None, check=True) -> str:
    """Run a tool, log its output, raise a one-line GalopError on a non-zero exit."""
    t0 = time.time()
    print(f"  {what} ...", flush=True)
    p = subprocess.run([str(c) for c in cmd], cwd=cwd, env=env or pdk.env(), capture_output=True, text=True)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(p.stdout + p.stderr)
    if check and p.returncode != 0:
        tail = (p.stdout + p.stderr).strip().splitlines()[-1:] or ["?"]
        raise GalopError(f"{what}: exit {p.returncode} ({tail[0][:140]}); see {log}")
    print(f"  {what}: {time.time() - t0:.0f} s", flush=True)
    return p.stdout + p.stderr


def orfs(target: str, work: Path = ORFS_DIR) -> None:
    """ORFS (platform ihp-sg13g2) from a fresh run folder: ORFS does not notice config changes."""
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise GalopError("FLOW_HOME: not set or no ORFS Makefile there; export FLOW_HOME=/path/to/OpenROAD-flow-scripts/flow")
    _tool("openroad")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    ncores = os.environ.get("GALOP_JOBS", "2")
    # ORFS's own make must not inherit our make's job server and flags (make test runs -j2): under it ORFS
    # ran its floorplan steps in parallel and lost 2_1_floorplan.sdc ("No rule to make target", 17 Dec)
    e = {k: v for k, v in pdk.env().items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    _run(["make", "-f", Path(home) / "Makefile", f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
          f"GALOP_ROOT={ROOT}", f"WORK_HOME={work}", f"NUM_CORES={ncores}", target],
         work / "orfs.log", f"ORFS {target}", cwd=work, env=e)


def drc(gds: Path, tag: str = "drc", tables=()) -> dict:
    """Kit KLayout DRC, full deck (or the given tables), --no_density (block level); violations counted
    from the lyrdb."""
    kit = pdk.pdk_root() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    d = SIGN / tag
    if d.exists():
        shutil.rmtree(d)
    _run([sys.executable, kit, f"--path={gds}", "--topcell=galop_ctrl", f"--run_dir={d}", "--no_density"]
         + [f"--table={t}" for t in tables], SIGN / f"{tag}.log",
         f"kit DRC ({', '.join(tables) if tables else 'full deck'}, --no_density){' [planted fault]' if tables else ''}",
         check=False)       # exit 1 on violations: they are counted from the lyrdb below
    dbs = sorted(d.glob("*.lyrdb"))
    if not dbs:
        raise GalopError(f"{d}: the kit DRC wrote no .lyrdb; see {SIGN / (tag + '.log')}")
    import xml.etree.ElementTree as ET
    per_rule = {}
    for db in dbs:
        for it in ET.parse(db).getroot().iter("item"):
            cat = (it.findtext("category") or "?").strip("'")
            per_rule[cat] = per_rule.get(cat, 0) + 1
    return dict(violations=sum(per_rule.values()), per_rule=per_rule, lyrdb=[str(x) for x in dbs])


def lvs(gds: Path, odb: Path, drop_cell: bool = False) -> dict:
    """Kit LVS deep mode against write_cdl -include_fillers (+ the kit cell CDL); status read from the
    summary, never the exit code (it is 0 on FAIL). drop_cell: planted fault, one logic cell left out."""
    tag = "lvs_fault" if drop_cell else "lvs"
    cdl = SIGN / f"galop_ctrl_{tag}.cdl"
    masters = kit_stdcell() / "cdl" / "sg13g2_stdcell.cdl"
    e = pdk.env()
    e.update(ODB=str(odb), CDL_MASTERS=str(masters), CDL_OUT=str(cdl))
    _run(["openroad", "-exit", "-no_init", ROOT / "flow" / "cdl.tcl"], SIGN / f"cdl_{tag}.log",
         "write_cdl -include_fillers", env=e)
    if drop_cell:
        lines = cdl.read_text().splitlines()
        i = next(k for k, l in enumerate(lines) if l.startswith("X") and "nand2_1" in " ".join(lines[k:k + 3]))
        j = i + 1
        while j < len(lines) and lines[j].startswith("+"):
            j += 1
        cdl.write_text("\n".join(lines[:i] + lines[j:]) + "\n")
    n_dev = sum(1 for l in cdl.read_text().splitlines() if l.startswith("X"))
    if n_dev == 0:
        raise GalopError(f"{cdl}: no instances in the block CDL (an empty netlist can report PASS); check {SIGN / 'cdl.log'}")
    # write_cdl -masters only orders the pins: the cell subcircuits must follow the top cell
    full = SIGN / f"galop_ctrl_{tag}_full.cdl"
    full.write_text(cdl.read_text() + "\n" + masters.read_text())
    kit = pdk.pdk_root() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    d = SIGN / tag
    if d.exists():
        shutil.rmtree(d)
    out = _run([sys.executable, kit, f"--layout={gds}", f"--netlist={full}", "--topcell=galop_ctrl",
                f"--run_dir={d}", "--run_mode=deep"], SIGN / f"{tag}.log",
               "kit LVS (deep)" + (" [planted fault: one cell left out of the CDL]" if drop_cell else ""))
    m = re.search(r"\|\s*Status\s*\|\s*(\w+)\s*\|", out)
    if not m:
        raise GalopError(f"{SIGN / (tag + '.log')}: no '| Status |' line in the kit LVS output; read the log")
    return dict(status=m.group(1), instances=n_dev)


def sta(corner: str) -> dict:
    """Routed-block STA (SPEF) and leakage at one liberty corner."""
    e = pdk.env()
    e.update(ODB=str(ORFS_RES / "6_final.odb"), SDC=str(ORFS_RES / "6_final.sdc"),
             SPEF=str(ORFS_RES / "6_final.spef"), LIB=str(kit_stdcell() / "lib" / LIB_CORNERS[corner]),
             CORNER=corner)
    out = _run(["openroad", "-exit", "-no_init", ROOT / "flow" / "sta.tcl"], SIGN / f"sta_{corner}.log",
               f"STA {corner}", env=e)
    setup = re.search(r"worst_setup_slack_ns=([-\d.eE+]+)", out)
    hold = re.search(r"worst_hold_slack_ns=([-\d.eE+]+)", out)
    tot = re.search(r"^Total\s+([\d.eE+-]+)\s+([\d.eE+-]+)\s+([\d.eE+-]+)\s+([\d.eE+-]+)", out, re.M)
    if not (setup and hold and tot):
        raise GalopError(f"{SIGN / f'sta_{corner}.log'}: slack or power report missing; read the log")
    return dict(corner=corner, setup_slack_ns=float(setup.group(1)), hold_slack_ns=float(hold.group(1)),
                leakage_w=float(tot.group(3)), leakage_ua=float(tot.group(3)) / VDD * 1e6)


def drc_fault_gds(gds: Path) -> Path:
    """Planted DRC fault: the block with one 0.10 x 0.10 um Metal1 square (below M1 width and area)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell("galop_ctrl")
    b = top.bbox()
    top.shapes(ly.layer(8, 0)).insert(kdb.Box(b.left + 2000, b.bottom + 2000, b.left + 2100, b.bottom + 2100))
    out = SIGN / "galop_ctrl_drc_fault.gds"
    SIGN.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def block_stats() -> dict:
    """Cell count (without fillers, decaps and taps) and areas from the final DEF."""
    txt = (ORFS_RES / "6_final.def").read_text()
    units = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", txt).group(1))
    x0, y0, x1, y1 = map(int, re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", txt).groups())
    comps = re.findall(r"^\s*- \S+ (sg13g2_\w+)", txt, re.M)
    logic = [c for c in comps if not re.match(r"sg13g2_(fill|decap)", c)]
    return dict(cells=len(logic), cells_with_fill=len(comps), die_w_um=(x1 - x0) / units,
                die_h_um=(y1 - y0) / units, die_area_um2=(x1 - x0) * (y1 - y0) / units ** 2)


def run_flow(upto: str = "final") -> int:
    """`make digital`: ORFS to GDS, DRC, LVS, STA (slow and typical), leakage, GLS of the final netlist.
    `--upto grt` (CI): ORFS through global route, with the slow-corner check of the placed design."""
    t0 = time.time()
    if upto == "grt":
        work = OUT / "orfs_grt"
        orfs("grt", work)
        log = (work / "logs" / "ihp-sg13g2" / "galop_ctrl" / "base" / "5_1_grt.log").read_text()
        ok = "[ERROR" not in log
        print(f"digital grt: ORFS through global route {'PASS' if ok else 'FAIL'} ({time.time() - t0:.0f} s)")
        records.check("digital:grt", ok, note="ORFS through global route without [ERROR in 5_1_grt.log")
        return unmet.gate([] if ok else ["digital:grt"], who="digital grt")
    orfs("finish")
    gds, odb = ORFS_RES / "6_final.gds", ORFS_RES / "6_final.odb"
    rep = dict(stats=block_stats())
    rep["sta"] = {c: sta(c) for c in ("slow", "typ")}
    with ThreadPoolExecutor(max_workers=2) as ex:
        fd, fl = ex.submit(drc, gds), ex.submit(lvs, gds, odb)
        ff = ex.submit(lambda: (lvs(gds, odb, drop_cell=True), drc(drc_fault_gds(gds), "drc_fault", ("metal1",))))
        rep["drc"], rep["lvs"] = fd.result(), fl.result()
        rep["lvs_fault"], rep["drc_fault"] = ff.result()
    shutil.copyfile(ORFS_RES / "6_final.v", ORFS_DIR / "results" / "galop_ctrl_final.v")
    print("  GLS of the final netlist (registers, PRBS7, SAR):", flush=True)
    rep["gls_final"] = run_all("gls-final")
    SIGN.mkdir(parents=True, exist_ok=True)
    (SIGN / "report.json").write_text(json.dumps(rep, indent=1))
    s, sl, ty = rep["stats"], rep["sta"]["slow"], rep["sta"]["typ"]
    checks = [("DRC violations (kit full deck, --no_density)", rep["drc"]["violations"], "<= 0", rep["drc"]["violations"] == 0),
              ("LVS deep (status line)", rep["lvs"]["status"], "PASS", rep["lvs"]["status"] == "PASS"),
              ("setup slack slow 1.08 V 125 C (ns)", sl["setup_slack_ns"], ">= 0", sl["setup_slack_ns"] >= 0),
              ("hold slack slow 1.08 V 125 C (ns)", sl["hold_slack_ns"], ">= 0", sl["hold_slack_ns"] >= 0),
              ("hold slack typ 1.2 V 25 C (ns)", ty["hold_slack_ns"], ">= 0", ty["hold_slack_ns"] >= 0),
              ("planted fault: DRC on an M1 sliver (violations)", rep["drc_fault"]["violations"], ">= 1",
               rep["drc_fault"]["violations"] >= 1),
              ("planted fault: LVS with a cell missing", rep["lvs_fault"]["status"], "FAIL",
               rep["lvs_fault"]["status"] != "PASS"),
              ("GLS of the routed netlist", "errors" if rep["gls_final"] else "0 errors", "0 errors", rep["gls_final"] == 0)]
    print(f"digital: {s['cells']} cells ({s['cells_with_fill']} with fill/decap), die {s['die_w_um']:.1f} x "
          f"{s['die_h_um']:.1f} um = {s['die_area_um2'] / 1e6:.4f} mm2")
    print(f"digital: leakage {ty['leakage_ua']:.2f} uA at typ 1.2 V 25 C ({ty['leakage_w'] * 1e6:.2f} uW), "
          f"{sl['leakage_ua']:.2f} uA at slow 1.08 V 125 C (liberty; for the tile's standby row, limit 10 uA for the tile)")
    for name, val, lim, ok in checks:
        print(f"digital: {name:46s} measured {val!s:>10s} limit {lim:>8s} {'PASS' if ok else 'FAIL'}")
    ok = all(c[3] for c in checks[:5]) and checks[7][3]
    print(f"digital: {'PASS' if ok or all(c[3] for c in checks) else 'FAIL'} ({time.time() - t0:.0f} s); "
          f"report {SIGN / 'report.json'}")
    records.check("digital:flow", ok, note="ORFS to GDS: DRC 0, LVS PASS, setup/hold slack >= 0, GLS of the routed netlist")
    records.check("fault:digital_drc_m1_sliver", checks[5][3], measured=rep["drc_fault"]["violations"])
    records.check("fault:digital_lvs_missing_cell", checks[6][3], note=str(rep["lvs_fault"]["status"]))
    bad = [n for n, k in (("digital:flow", ok), ("fault:digital_drc_m1_sliver", checks[5][3]),
                          ("fault:digital_lvs_missing_cell", checks[6][3])) if not k]
    return unmet.gate(bad, who="digital flow")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("step", choices=["rtl", "gls", "gls-final", "syn", "flow", "synth-table", "copy-table"])
    ap.add_argument("--form", choices=["short", "full"], default="short", help="copy-table: which line table")
    ap.add_argument("--fault", choices=sorted(FAULTS), help="planted fault (Verilog define)")
    ap.add_argument("--upto", choices=["grt", "final"], default="final", help="flow: stop after global route (CI)")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("GALOP_JOBS", "2")))
    a = ap.parse_args(argv)
    defines = (FAULTS[a.fault],) if a.fault else ()
    try:
        if a.step == "synth-table":
            print(f"wrote {write_synthetic()}")
            return 0
        if a.step == "copy-table":
            for p in copy_sim_table(a.form):
                print(f"wrote {p}")
            return 0
        if a.step == "syn":
            synth(defines)
            s = synth_stats()
            print(f"digital syn: {s['cells']} cells, {s['area_um2']:.0f} um2 (Yosys, typical liberty)")
            return 0
        if a.step == "flow":
            return run_flow(a.upto)
        return run_all(a.step, defines, jobs=max(1, min(a.jobs, 3)))
    except GalopError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
