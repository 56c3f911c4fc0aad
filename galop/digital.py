"""Digital control block (rtl/): run its benches at RTL and gate level, and check the SAR on the ring table.

The benches are Verilog (rtl/tb/); this module only prepares their inputs and judges their printed output:
- tb_regs: every register written with several patterns and read back; control outputs follow.
- tb_pn: the per-pulse mask select against PRBS7 (x^7 + x^6 + 1) computed here independently.
- tb_sar: a ring model whose period comes from the line's f-versus-code table (the lead's
  build/line32/ring_*.csv when present, else the committed tests/cases table), one SAR per channel and
  corner; the result must be within tolerance, or as near as the table allows (its resolution).
Planted faults are patches applied to a copy of rtl/ (tests/faults/rtl_*.patch, galop/faults.py): the RTL has no
fault define.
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

from . import BUILD, ROOT, SPEC, GalopError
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
            check_provenance(p)        # a committed copy must come from the line as it is now (stale: error)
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


# ---------------------------------------------------------------- the simulated table's provenance

#: the bench templates the ring table (ring runs) and its SAR result (kappa: nominal pulse runs) come from
LINE_BENCH_TEMPLATES = ("line32/tb_ring.sp.j2", "line32/tb_pulse.sp.j2")
LINE_TABLE_FIX = "make sim-short digital-table"
LINE_INPUT_NAMES = {"line_netlist": "the line netlist (cells/line32/line32.sp.j2 + cells/delay_cell + cells/starve_bias "
                                    "+ galop/sizing.py via galop/netlist.py)"}


def _sha(text: str) -> str:
    import hashlib
    return hashlib.sha256(text.encode()).hexdigest()


def line_table_inputs() -> dict:
    """What the line's ring table is made from, hashed: the line's netlist as galop.netlist.line32() renders
    it for simulation (cells/line32/line32.sp.j2 with the stage and bias templates it includes and
    galop/sizing.py's SIZES, through galop/netlist.py) and the ring and pulse bench templates
    (cells/line32/tb_*.sp.j2). A change in any of them that changes the netlist or a bench changes a hash;
    an edit that leaves the rendered netlist as it was (a comment in sizing.py) does not."""
    from . import CELLS, netlist
    out = {"line_netlist": _sha(netlist.line32())}
    for t in LINE_BENCH_TEMPLATES:
        out[f"cells/{t}"] = _sha((CELLS / t).read_text())
    return out


def provenance_file(table: Path) -> Path:
    """tests/cases/digital_ring_table_sim_short.csv -> digital_ring_table_sim_short.source.json"""
    return Path(table).with_suffix(".source.json")


def write_provenance(table: Path, sar_json: Path, made_by: str, inputs: dict = None) -> Path:
    p = provenance_file(table)
    d = dict(made_by=made_by, fix=LINE_TABLE_FIX, inputs=inputs or line_table_inputs(),
             table_sha256=_sha(Path(table).read_text()),
             sar_sha256=_sha(Path(sar_json).read_text()) if sar_json and Path(sar_json).is_file() else None)
    p.write_text(json.dumps(d, indent=1) + "\n")
    return p


def check_provenance(table: Path) -> dict:
    """The committed table must have been made from the line as it is now: the hashes stored beside it
    (provenance_file) against line_table_inputs(), and the table and its SAR result against their own
    stored hashes (a hand edit). Raises a one-line GalopError naming the file and the fix."""
    table = Path(table)
    p = provenance_file(table)
    rel = table.relative_to(ROOT) if table.is_relative_to(ROOT) else table
    if not p.is_file():
        raise GalopError(f"{rel}: no {p.name} beside it (what the table was made from); run `{LINE_TABLE_FIX}`")
    try:
        d = json.loads(p.read_text())
        stored, t_sha, s_sha = d["inputs"], d["table_sha256"], d.get("sar_sha256")
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise GalopError(f"{p.relative_to(ROOT) if p.is_relative_to(ROOT) else p}: unreadable ({e!r}); "
                         f"run `{LINE_TABLE_FIX}`") from None
    now = line_table_inputs()
    changed = sorted(LINE_INPUT_NAMES.get(k, k) for k in set(now) | set(stored) if now.get(k) != stored.get(k))
    if changed:
        raise GalopError(f"{rel}: stale: made from another line ({', '.join(changed)} changed since); "
                         f"run `{LINE_TABLE_FIX}` and commit the table")
    if _sha(table.read_text()) != t_sha:
        raise GalopError(f"{rel}: edited after it was made (its hash differs from {p.name}); run `{LINE_TABLE_FIX}`")
    sj = targets_file(table)
    if s_sha is not None and (not sj.is_file() or _sha(sj.read_text()) != s_sha):
        raise GalopError(f"{sj.relative_to(ROOT) if sj.is_relative_to(ROOT) else sj}: missing or edited after it "
                         f"was made (hash in {p.name}); run `{LINE_TABLE_FIX}`")
    return d


def _cached_decks_match(table: Path, tag: str) -> tuple:
    """(checked, mismatched): for each row of a line-bench table, the ring deck cached in build/sim/<tag>/
    (galop.ring: meas.json holds the deck text) must contain the line netlist rendered now."""
    from . import netlist
    line = netlist.line32()
    n, bad = 0, []
    for r in ring.read_csv(table):
        f = BUILD / "sim" / tag / f"ring_{r['corner']}_{int(r['temp']) if r['temp'] == int(r['temp']) else r['temp']}_{r['code']}" / "meas.json"
        if not f.is_file():
            continue
        n += 1
        if line not in json.loads(f.read_text()).get("deck", ""):
            bad.append(f.parent.name)
    return n, bad


def copy_sim_table(form: str = "short", src_dir: Path = None, made_by: str = None) -> list:
    """`make digital-table`: commit-sized copies of the line bench's table and SAR result for CI:
    build/line32/{ring,sar}_line_<form>.{csv,json} (or src_dir) -> tests/cases/digital_{ring,sar}_table_sim_<form>
    .{csv,json}, with the hashes of what it was made from beside it (check_provenance). The table's ring decks
    cached under build/sim/ must hold the line netlist rendered now (else the table is older than the line)."""
    src_dir = Path(src_dir or BUILD / "line32")
    src = src_dir / f"ring_line_{form}.csv"
    if not src.is_file():
        raise GalopError(f"{src}: no simulated ring table; run `make sim-short` (or `make sim` for full) first")
    built = json.loads(provenance_file(src).read_text()) if provenance_file(src).is_file() else {}
    tag = built.get("tag", f"line_{form}")
    if built and built.get("inputs") != line_table_inputs():
        raise GalopError(f"{src}: made from another line (hashes in {provenance_file(src).name} differ from now); "
                         "rerun `make digital-table-sim` (or `make sim-short digital-table`)")
    n, bad = _cached_decks_match(src, tag)
    if bad:
        raise GalopError(f"{src}: made from another line netlist (ring decks {', '.join(bad[:3])} under build/sim/{tag} "
                         f"differ from galop.netlist.line32() now); rerun `make sim-short` first")
    if n == 0:
        raise GalopError(f"{src}: none of its ring decks is cached under build/sim/{tag}, so what it was made from "
                         "cannot be checked; rerun `make sim-short` in this build first")
    out = [SIM_CASES / f"digital_ring_table_sim_{form}.csv"]
    ring.write_csv(ring.read_csv(src), out[0])
    sj = targets_file(src)
    if sj.is_file():
        d = json.loads(sj.read_text())
        keep = ("corner", "temp", "channel_ghz", "code", "target_ring_mhz", "f_ring_mhz", "visited")
        small = {k: v for k, v in d.items() if k not in ("cal", "source")}
        small["cal"] = [{k: r[k] for k in keep if k in r} for r in d.get("cal", [])]
        how = "make digital-table-sim" if tag == "digital_line_short" else "make digital-table"
        small["source"] = f"copied from {sj.relative_to(ROOT) if sj.is_relative_to(ROOT) else sj} by `{how}`"
        out.append(SIM_CASES / f"digital_sar_table_sim_{form}.json")
        out[1].write_text(json.dumps(small, indent=1) + "\n")
    out.append(write_provenance(out[0], out[1] if len(out) > 1 else None,
                                made_by or f"make sim-short + make digital-table ({n} ring decks checked against "
                                "the line netlist)"))
    return out


LINE_SHORT_DIR = OUT / "line_short"


def sim_line_table(form: str = "short") -> Path:
    """The smallest run that gives `make sim-short`'s ring table and SAR result (no pulses beyond kappa, no
    Monte Carlo, no fault): the segment ends (codes 0/63 of each cap segment) at tt/27, ss/0, ff/85, kappa per
    channel characterised at tt/27 C (galop.line_bench.characterise_kappa: SAR plus a nominal pulse run), and
    the SAR per channel and corner (galop.line_bench.calibrate), the same functions make sim-short runs.
    Own run folders (tag digital_line_short): the decks are the same text as sim-short's. GALOP_JOBS workers.
    Writes build/digital/line_short/{ring,sar}_line_short.{csv,json} and the inputs' hashes."""
    from concurrent.futures import ProcessPoolExecutor
    from . import line_bench, ngspice
    from .hand import SHORT_CORNERS
    if form != "short":
        raise GalopError("sim_line_table: only the short form (tt/27, ss/0, ff/85); `make sim` makes the full table")
    tag = "digital_line_short"
    inputs = line_table_inputs()         # before the runs: what the decks are rendered from
    t0 = time.time()
    with ProcessPoolExecutor(max_workers=ngspice.workers()) as pool:
        tab = line_bench.Table(pool, tag)
        for (c, t) in SHORT_CORNERS:
            for code in (0, 63, 64, 127, 128, 191, 192, 255):
                tab.submit(c, t, code)
        print(f"line table: {len(tab.fut)} segment-end ring runs submitted on {ngspice.workers()} workers", flush=True)
        kappa = line_bench.characterise_kappa(pool, tab, tag)
        cal = line_bench.calibrate(tab, SHORT_CORNERS, kappa)
        rows = [f.result() for f in list(tab.fut.values())]     # every submitted run, segment ends included
    LINE_SHORT_DIR.mkdir(parents=True, exist_ok=True)
    table = ring.write_csv(rows, LINE_SHORT_DIR / f"ring_line_{form}.csv")
    sj = LINE_SHORT_DIR / f"sar_line_{form}.json"
    sj.write_text(json.dumps(dict(kappa={str(k): v for k, v in kappa.items()}, cal=cal), indent=1))
    d = json.loads(write_provenance(table, sj, "python -m galop.digital line-table").read_text())
    d["tag"] = tag
    provenance_file(table).write_text(json.dumps(d, indent=1) + "\n")
    print(f"line table: {len(rows)} ring runs, kappa " + ", ".join(f"{ch} GHz {k:.4f}" for ch, k in kappa.items())
          + f" ({time.time() - t0:.0f} s); wrote {table} and {sj.name}", flush=True)
    return table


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


# ---------------------------------------------------------------- the timing spec (spec/timing.csv)
#
# spec/timing.csv is our own table (the brief's spec/spec.csv stays frozen): clocks, the ring margin, input and
# output delays, design rules, derates, the RC corners and the STA corners (liberty + RC + check). flow/
# constraint.sdc is GENERATED from it (`make digital-sdc`); a test parses the SDC back and compares it with the
# table row by row, and compares the ORFS configuration (flow/config.mk) and flow/sta.tcl with it.

TIMING_CSV = SPEC / "timing.csv"
TIMING_COLUMNS = ["name", "kind", "value", "unit", "object", "ref", "reason"]
NUMERIC_KINDS = {"margin": "%", "clock": "ns", "input_delay": "ns", "output_delay": "ns", "load": "pF",
                 "max_transition": "ns", "max_capacitance": "pF", "derate": "-"}
OTHER_KINDS = {"clock_groups", "false_path", "rc", "corner"}
CORNER_CHECKS = ("setup", "hold", "report")
SDC_FILE = ROOT / "flow" / "constraint.sdc"
CONFIG_MK = ROOT / "flow" / "config.mk"
STA_TCL = ROOT / "flow" / "sta.tcl"
RING_TABLE_CI = SIM_CASES / "digital_ring_table_sim_short.csv"     # what the ring clock is derived from
HAND_JSON = ROOT / "docs" / "hand_analysis.json"                  # 15-corner stage sweep (make hand)


def _rel(p) -> str:
    p = Path(p)
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)


def load_timing(path: Path = TIMING_CSV) -> dict:
    """{name: row} in file order; numeric kinds get a float 'value'. Every row needs a reason."""
    path = Path(path)
    if not path.is_file():
        raise GalopError(f"{_rel(path)}: timing table missing; restore spec/timing.csv from git")
    rows = {}
    with open(path, newline="") as f:
        rd = csv.reader(f)
        if next(rd, None) != TIMING_COLUMNS:
            raise GalopError(f"{_rel(path)}:1: header must be {','.join(TIMING_COLUMNS)}; fix the table header")
        for n, rec in enumerate(rd, start=2):
            if not rec or not any(rec):
                continue
            if len(rec) != len(TIMING_COLUMNS):
                raise GalopError(f"{_rel(path)}:{n}: {len(rec)} fields, expected {len(TIMING_COLUMNS)}; fix the row")
            r = dict(zip(TIMING_COLUMNS, (x.strip() for x in rec)), line=n)
            if r["kind"] not in NUMERIC_KINDS and r["kind"] not in OTHER_KINDS:
                raise GalopError(f"{_rel(path)}:{n}: kind '{r['kind']}' unknown; use one of "
                                 f"{', '.join(sorted(set(NUMERIC_KINDS) | OTHER_KINDS))}")
            if not r["name"] or r["name"] in rows:
                raise GalopError(f"{_rel(path)}:{n}: name '{r['name']}' empty or repeated; fix the row")
            if not r["reason"]:
                raise GalopError(f"{_rel(path)}:{n}: row {r['name']} has no reason; every row states why")
            if r["kind"] in NUMERIC_KINDS:
                try:
                    r["value"] = float(r["value"])
                except ValueError:
                    raise GalopError(f"{_rel(path)}:{n}: value '{r['value']}' of {r['name']} is not a number") from None
                if r["unit"] != NUMERIC_KINDS[r["kind"]]:
                    raise GalopError(f"{_rel(path)}:{n}: unit of {r['name']} must be {NUMERIC_KINDS[r['kind']]}")
            rows[r["name"]] = r
    clocks = {r["name"] for r in rows.values() if r["kind"] == "clock"}
    rcs = {r["name"] for r in rows.values() if r["kind"] == "rc"}
    for r in rows.values():
        where = f"{_rel(path)}:{r['line']}"
        if r["kind"] in ("input_delay", "output_delay") and r["ref"] not in clocks:
            raise GalopError(f"{where}: {r['name']} refers to clock '{r['ref']}', not a clock row; fix the row")
        if r["kind"] == "corner":
            if r["object"] not in CORNER_CHECKS or r["ref"] not in rcs:
                raise GalopError(f"{where}: corner {r['name']} needs object in {CORNER_CHECKS} and ref naming an "
                                 "rc row; fix the row")
            if not (kit_stdcell() / "lib" / r["value"]).is_file():
                raise GalopError(f"{where}: liberty {r['value']} not in the kit ({kit_stdcell() / 'lib'}); "
                                 "name a file of libs.ref/sg13g2_stdcell/lib")
    for need in ("setup", "hold"):
        if sum(r["kind"] == "corner" and r["object"] == need for r in rows.values()) != 1:
            raise GalopError(f"{_rel(path)}: exactly one corner row must carry the {need} check; fix the table")
    return rows


def sta_corners(t: dict) -> list:
    """Corner rows in table order: [{name, liberty, check, rc}]."""
    return [dict(name=r["name"], liberty=r["value"], check=r["object"], rc=r["ref"])
            for r in t.values() if r["kind"] == "corner"]


def ring_f_max(table: Path = RING_TABLE_CI) -> tuple:
    """(f_ring_mhz, corner, temp, code) of the fastest ring entry of the line's simulated table."""
    rows = ring.read_csv(table)
    r = max(rows, key=lambda r: r["f_ring_mhz"])
    return r["f_ring_mhz"], r["corner"], int(r["temp"]), r["code"]


def ring_period_ns(f_mhz: float, margin_pct: float) -> float:
    """The ring clock: the fastest ring plus the margin, rounded DOWN to 10 ps (never looser than derived)."""
    return math.floor(1e3 / (f_mhz * (1 + margin_pct / 100)) * 100) / 100


def hand_corner_ratio(path: Path = HAND_JSON, ref: str = "ff/85", code: str = "63") -> tuple:
    """Across the hand analysis's 15-corner stage sweep: max over corners of td(ref)/td(corner) at the fastest
    code, minus 1, in % (how much faster than the table's fastest corner another corner runs), and that corner."""
    try:
        td = json.loads(Path(path).read_text())["td_table"]
        worst = max((td[ref][code] / d[code], k) for k, d in td.items())
    except (OSError, KeyError, ValueError, TypeError, ZeroDivisionError) as e:
        raise GalopError(f"{_rel(path)}: no td_table with {ref} code {code} ({e!r}); run `make hand`") from None
    return (worst[0] - 1) * 100, worst[1]


def check_ring_clock(t: dict, table: Path = RING_TABLE_CI, hand: Path = HAND_JSON) -> list:
    """The ring clock row against its derivation: period = ring_period_ns(fastest ring of the table, margin);
    the table's fastest corner must be the fastest of its corners (it is a segment end) and the margin must
    exceed how much faster any of the 15 hand-analysis corners runs than that corner. Mismatch messages."""
    out = []
    f, c, temp, code = ring_f_max(table)
    margin = t["ring_margin"]["value"]
    want = ring_period_ns(f, margin)
    if abs(t["ring"]["value"] - want) > 1e-9:
        out.append(f"row ring: period {t['ring']['value']} ns but the fastest ring of {_rel(table)} ({f:.2f} MHz at "
                   f"{c}/{temp} code {code}) plus ring_margin {margin:g} % gives {want} ns")
    extra, corner = hand_corner_ratio(hand, f"{c}/{temp}", str(code))
    if extra >= margin:
        out.append(f"row ring_margin: {margin:g} % does not cover the hand analysis's {corner}, {extra:.1f} % faster "
                   f"than {c}/{temp} at code {code}")
    return out


def _ports(obj: str) -> str:
    return f"[get_ports {{{obj}}}]" if " " in obj or "*" in obj else f"[get_ports {obj}]"


def sdc_text(t: dict) -> str:
    """flow/constraint.sdc from the table: one command per row (with the row's name and reason as a comment)."""
    out = [f"# GENERATED from spec/timing.csv by `make digital-sdc` (python -m galop.digital sdc): do not edit;",
           "# edit the table and regenerate. tests/test_digital_timing.py parses this file back and compares it",
           "# with the table row by row. Units: ns, pF (the kit liberty's)."]
    clocks = [r for r in t.values() if r["kind"] == "clock"]
    for r in t.values():
        k, v = r["kind"], r["value"]
        cmd = None
        if k == "clock":
            cmd = f"create_clock -name {r['name']} -period {v:g} {_ports(r['object'])}"
        elif k == "clock_groups":
            cmd = f"set_clock_groups -{r['value']} " + " ".join(f"-group {{{c}}}" for c in r["object"].split())
        elif k in ("input_delay", "output_delay"):
            cmd = f"set_{k} {v:g} -clock {r['ref']} {_ports(r['object'])}"
        elif k == "false_path":
            cmd = f"set_false_path -{r['value']} {_ports(r['object'])}"
        elif k in ("load", "max_transition", "max_capacitance"):
            obj = f"[{r['object']}]" if r["object"] in ("all_outputs", "current_design") else _ports(r["object"])
            cmd = f"set_{k} {v:g} {obj}"
        elif k == "derate":
            cmd = f"set_timing_derate -{r['object']} {v:g}"
        if cmd:
            out.append(f"# {r['name']}: {r['reason']}".replace("-period", "period"))
            out.append(cmd)
    if not clocks:
        raise GalopError(f"{_rel(TIMING_CSV)}: no clock rows; the SDC needs at least one clock")
    return "\n".join(out) + "\n"


_SDC_PORTS = r"\[get_ports (?:\{([^}]*)\}|(\S+?))\]"


def parse_sdc(text: str) -> tuple:
    """Read an SDC written in the subset sdc_text uses (independently of it): ({key: (value, where)}, [errors]).
    key: ('clock', name, port) -> period; ('clock_groups', kind, groups); (delay kind, clock, ports) -> value;
    ('false_path', dir, port); ('load'|'max_transition'|'max_capacitance', object) -> value;
    ('derate', late|early) -> value. Unknown commands are errors (a constraint not in the table)."""
    got, errs = {}, []
    pats = [
        (r"create_clock -name (\S+) -period (\S+) " + _SDC_PORTS + "$",
         lambda m: (("clock", m[1], (m[3] or m[4]).strip()), float(m[2]))),
        (r"set_clock_groups -(\w+)((?: -group \{[^}]*\})+)$",
         lambda m: (("clock_groups", m[1], " ".join(re.findall(r"\{([^}]*)\}", m[2]))), None)),
        (r"set_(input_delay|output_delay) (\S+) -clock (\S+) " + _SDC_PORTS + "$",
         lambda m: ((m[1], m[3], " ".join((m[4] or m[5]).split())), float(m[2]))),
        (r"set_false_path -(to|from|through) " + _SDC_PORTS + "$",
         lambda m: (("false_path", m[1], " ".join((m[2] or m[3]).split())), None)),
        (r"set_(load|max_transition|max_capacitance) (\S+) \[(all_outputs|current_design)\]$",
         lambda m: ((m[1], m[3]), float(m[2]))),
        (r"set_(load|max_transition|max_capacitance) (\S+) " + _SDC_PORTS + "$",
         lambda m: ((m[1], " ".join((m[3] or m[4]).split())), float(m[2]))),
        (r"set_timing_derate -(late|early) (\S+)$", lambda m: (("derate", m[1]), float(m[2]))),
    ]
    for n, line in enumerate(text.splitlines(), start=1):
        s = line.strip()
        if not s or s.startswith("#"):
            continue
        for pat, fn in pats:
            m = re.match(pat, s)
            if m:
                try:
                    key, val = fn(m)
                except ValueError:
                    errs.append(f"line {n}: '{s}': value is not a number")
                    break
                if key in got:
                    errs.append(f"line {n}: '{s}' repeats a constraint of line {got[key][1]}")
                got[key] = (val, n)
                break
        else:
            errs.append(f"line {n}: '{s}' is not a constraint of spec/timing.csv")
    return got, errs


def table_constraints(t: dict) -> dict:
    """The table's rows as parse_sdc keys: {key: (value, row name)}."""
    out = {}
    for r in t.values():
        k, v = r["kind"], r["value"]
        if k == "clock":
            out[("clock", r["name"], r["object"])] = (v, r["name"])
        elif k == "clock_groups":
            out[("clock_groups", r["value"], r["object"])] = (None, r["name"])
        elif k in ("input_delay", "output_delay"):
            out[(k, r["ref"], " ".join(r["object"].split()))] = (v, r["name"])
        elif k == "false_path":
            out[("false_path", r["value"], r["object"])] = (None, r["name"])
        elif k in ("load", "max_transition", "max_capacitance"):
            out[(k, " ".join(r["object"].split()))] = (v, r["name"])
        elif k == "derate":
            out[("derate", r["object"])] = (v, r["name"])
    return out


def compare_sdc(t: dict, text: str) -> list:
    """Row by row: every constraint row of the table is in the SDC with the same value, and the SDC holds
    nothing else. Returns mismatch messages (empty: they agree)."""
    got, out = parse_sdc(text)
    want = table_constraints(t)
    for key, (v, name) in want.items():
        if key not in got:
            out.append(f"row {name}: not in the SDC ({' '.join(map(str, key))})")
        elif v is not None and abs(got[key][0] - v) > 1e-9 * max(1.0, abs(v)):
            out.append(f"row {name}: table {v:g}, SDC line {got[key][1]} {got[key][0]:g}")
    for key, (v, n) in got.items():
        if key not in want:
            out.append(f"SDC line {n}: {' '.join(map(str, key))} has no row in spec/timing.csv")
    return out


def _mk_vars(text: str) -> dict:
    out = {}
    for line in re.sub(r"\\\n", " ", text).splitlines():
        m = re.match(r"\s*(?:export\s+)?([A-Z_][A-Z0-9_]*)\s*[:?]?=\s*(.*)$", line)
        if m:
            out[m.group(1)] = " ".join(m.group(2).split("#")[0].split())
    return out


def compare_flow(t: dict, config_text: str, sta_text: str) -> list:
    """flow/config.mk and flow/sta.tcl against the corner rows: ORFS optimises at the setup and hold corners
    (CORNERS, in table order) with the kit's liberty files named there (not the ORFS platform's copies), the
    per-corner layer RC that galop.digital writes from the rc rows (LAYER_PARASITICS_FILE), and the SDC
    generated from the table; sta.tcl hard-codes no liberty, RC file, clock or SDC (galop.digital hands it
    the corner's from the table). Returns mismatch messages."""
    out = []
    v = _mk_vars(config_text)
    opt = [c for c in sta_corners(t) if c["check"] in ("setup", "hold")]
    if v.get("CORNERS", "").split() != [c["name"] for c in opt]:
        out.append(f"config.mk CORNERS '{v.get('CORNERS', '')}': the table's setup/hold corners are "
                   f"'{' '.join(c['name'] for c in opt)}'")
    for c in sta_corners(t):
        key = "TYP_LIB_FILES" if c["check"] == "report" else f"{c['name'].upper()}_LIB_FILES"
        val = v.get(key, "")
        if not (val.endswith("/" + c["liberty"]) and "libs.ref/sg13g2_stdcell/lib/" in val and len(val.split()) == 1):
            out.append(f"config.mk {key} '{val}': row {c['name']} names the kit's libs.ref/sg13g2_stdcell/lib/"
                       f"{c['liberty']}")
    if v.get("LIB_FILES", "") != "$(TYP_LIB_FILES)":
        out.append(f"config.mk LIB_FILES '{v.get('LIB_FILES', '')}': must be $(TYP_LIB_FILES) (synthesis and reports)")
    if v.get("LAYER_PARASITICS_FILE", "") != "$(GALOP_LAYER_RC)":
        out.append("config.mk LAYER_PARASITICS_FILE: must be $(GALOP_LAYER_RC) (the per-corner layer RC of the rc rows)")
    if not v.get("SDC_FILE", "").endswith("/flow/constraint.sdc"):
        out.append(f"config.mk SDC_FILE '{v.get('SDC_FILE', '')}': must be the generated flow/constraint.sdc")
    body = "\n".join(l for l in sta_text.splitlines() if not l.strip().startswith("#"))
    for need in ("$::env(LIB)", "$::env(SDC)", "$::env(RC_TCL)", "$::env(RCX_RULES)", "$::env(CORNER)"):
        if need not in body:
            out.append(f"sta.tcl: does not read {need} (the corner's settings come from the table)")
    for bad, what in ((r"\.lib\b", "a liberty file"), (r"\.rules\b", "an RC rules file"), (r"create_clock|-period", "a clock"),
                      (r"\.sdc\b", "an SDC file")):
        if re.search(bad, body):
            out.append(f"sta.tcl: hard-codes {what}; it must come from the table through galop.digital")
    return out


def liberty_limits(lib: Path) -> dict:
    """From a liberty file: the largest slew index (ns), the load indices and the pins' max_capacitance values."""
    txt = Path(lib).read_text()
    idx1 = [float(x) for m in re.finditer(r'index_1 \("([^"]*)"\)', txt) for x in m.group(1).split(",")]
    caps = sorted({float(x) for x in re.findall(r"\bmax_capacitance : ([\d.]+);", txt)})
    return dict(max_slew_index=max(idx1), pin_max_caps=caps)


def check_design_rules(t: dict) -> list:
    """max_transition: at most 15 % of the fastest clock's period and no more than the setup liberty's largest
    slew index; max_capacitance: at least the heaviest load row (else no driver can meet it) and one of the
    pins' characterised limits of the setup liberty, at least drive 2's. Mismatch messages."""
    out = []
    setup = next(c for c in sta_corners(t) if c["check"] == "setup")
    lim = liberty_limits(kit_stdcell() / "lib" / setup["liberty"])
    fastest = min(r["value"] for r in t.values() if r["kind"] == "clock")
    mt = next((r for r in t.values() if r["kind"] == "max_transition"), None)
    mc = next((r for r in t.values() if r["kind"] == "max_capacitance"), None)
    if mt is None or mc is None:
        return ["the table needs a max_transition and a max_capacitance row"]
    if mt["value"] > 0.15 * fastest + 1e-12:
        out.append(f"row {mt['name']}: {mt['value']:g} ns is more than 15 % of the fastest clock period ({fastest:g} ns)")
    if mt["value"] > lim["max_slew_index"]:
        out.append(f"row {mt['name']}: {mt['value']:g} ns is beyond the liberty's slew index ({lim['max_slew_index']:g} ns)")
    heaviest = max((r["value"] for r in t.values() if r["kind"] == "load"), default=0.0)
    if mc["value"] < heaviest:
        out.append(f"row {mc['name']}: {mc['value']:g} pF is below the heaviest load row ({heaviest:g} pF): no driver can meet it")
    if mc["value"] not in lim["pin_max_caps"] or mc["value"] > lim["pin_max_caps"][min(1, len(lim["pin_max_caps"]) - 1)]:
        out.append(f"row {mc['name']}: {mc['value']:g} pF is not the liberty's drive-1 or drive-2 pin limit "
                   f"({', '.join(f'{x:g}' for x in lim['pin_max_caps'][:2])} pF)")
    return out


PORT_PROBES = {"d0": "starve*", "k1": "cap*", "mask5": "mask*"}   # one line input per digital output group


def port_loads(corner: str = "tt", temp: int = 27) -> dict:
    """Input capacitance (pF) of the line inputs the digital block drives: one of the starve code inputs (d0,
    one inverter), the heavier cap-bank bit k1 (it switches every stage's bank: 34 stages) and a mask input;
    flow/tb_port_load.sp.j2 at one corner, one ngspice run (the charge of a 0 -> vdd step / vdd)."""
    import jinja2
    from . import netlist, ngspice
    from .sim import VDD
    step = 1.0
    probes = {p: 0.3 + i * step for i, p in enumerate(PORT_PROBES)}
    inputs = [f"d{i}" for i in range(6)] + ["k0", "k1"] + [f"mask{k}" for k in range(32)]
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(ROOT / "flow")), undefined=jinja2.StrictUndefined)
    txt = env.get_template("tb_port_load.sp.j2").render(
        libs=pdk.model_libs(corner), temp=temp, line=netlist.line32(), vdd=VDD, inputs=inputs, probes=probes,
        step_ns=step, tstop=0.3 + len(probes) * step)
    pdk.check_deck(txt, corner, temp, f"flow/tb_port_load.sp.j2 ({corner}/{temp} C)")
    d = pdk.prepare_run_dir(OUT / "port_load" / f"{corner}_{temp}")
    (d / "tb.sp").write_text(txt)
    m = ngspice.run_deck(d / "tb.sp")["meas"]
    try:
        return {p: abs(m[f"q_{p}"]) / VDD * 1e12 for p in PORT_PROBES}
    except KeyError as e:
        raise GalopError(f"{d / 'tb.sp'}: measure {e} missing; see tb.log") from None


def wire_load_pf(t: dict) -> tuple:
    """(pF, um, pF/um): a wire across the tile: the side of the spec's tile_area limit (a square), at the
    Metal3 capacitance per um of the setup corner's layer RC (max RC)."""
    from .spec import load as load_spec
    side_um = math.sqrt(load_spec()["tile_area"].limit) * 1e3
    setup = next(c for c in sta_corners(t) if c["check"] == "setup")
    m = re.search(rf"set_layer_rc -corner {setup['name']} -layer Metal3 -resistance \S+ -capacitance (\S+)",
                  layer_rc_text(t))
    if not m:
        raise GalopError(f"{platform_dir() / 'setRC.tcl'}: no Metal3 layer RC; update galop/digital.py wire_load_pf")
    c_um = float(m.group(1))
    return side_um * c_um, side_um, c_um


def check_loads(t: dict, measured: dict, wire_pf: float) -> list:
    """The load rows against what they stand for: the all_outputs row at least a wire across the tile; each
    port group's row (object = the group of PORT_PROBES) at least that wire plus the measured input
    capacitance of its line input (port_loads). Mismatch messages."""
    out = []
    loads = {r["object"]: r for r in t.values() if r["kind"] == "load"}
    base = loads.get("all_outputs")
    if base is None:
        out.append("no load row for all_outputs")
    elif base["value"] < wire_pf:
        out.append(f"row {base['name']}: {base['value']:g} pF is less than a wire across the tile ({wire_pf:.4f} pF)")
    for probe, group in PORT_PROBES.items():
        need = wire_pf + measured[probe]
        r = loads.get(group)
        have = r["value"] if r else (base["value"] if base else 0.0)
        if have < need:
            out.append(f"row {r['name'] if r else 'load (' + group + ')'}: {have:g} pF on {group} is less than the "
                       f"wire {wire_pf:.4f} pF + the line's {probe} input {measured[probe]:.4f} pF")
    return out


# ---- RC corners: the kit's nominal OpenRCX rules scaled by the kit's own min/max-to-nominal ratios

def rcx_dir() -> Path:
    return pdk.pdk_root() / "libs.tech" / "librelane" / "openrcx"


def platform_dir() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise GalopError("FLOW_HOME: not set; export FLOW_HOME=/path/to/OpenROAD-flow-scripts/flow")
    return Path(home) / "platforms" / "ihp-sg13g2"


def parse_rcx(path: Path) -> list:
    """An OpenRCX rules file as a list of lines, each (text, section, [floats] or None); section =
    (metal, table, other) from the last 'Metal N TABLE [M]' line."""
    out, sec = [], None
    for line in Path(path).read_text().splitlines():
        m = re.match(r"^Metal (\d+) (\w+)(?: (\d+))?\s*$", line)
        if m:
            sec = (int(m.group(1)), m.group(2), m.group(3))
        nums = None
        if sec and re.match(r"^\s*-?[\d.]", line):
            try:
                nums = [float(x) for x in line.split()]
            except ValueError:
                nums = None
        out.append((line, sec, nums))
    return out


def rcx_ratios(num: Path, den: Path) -> dict:
    """{(section, column): sum(num)/sum(den)} over the numeric lines of two rules files of the same patterns;
    1.0 where the denominator sums to 0. The files must have the same lines apart from the numbers."""
    a, b = parse_rcx(num), parse_rcx(den)
    if len(a) != len(b) or any((x[1] != y[1]) or ((x[2] is None) != (y[2] is None)) for x, y in zip(a, b)):
        raise GalopError(f"{num}: not the same patterns as {den.name}; the kit's rules files changed (update galop/digital.py)")
    sa, sb = {}, {}
    for x, y in zip(a, b):
        if x[2] is None:
            continue
        for j, (p, q) in enumerate(zip(x[2], y[2])):
            sa[(x[1], j)] = sa.get((x[1], j), 0.0) + p
            sb[(x[1], j)] = sb.get((x[1], j), 0.0) + q
    return {k: (sa[k] / sb[k] if sb[k] else 1.0) for k in sa}


def rc_scale(t: dict, rc: str) -> tuple:
    """(rules ratios, {metal: (r_scale, c_scale)}) of an rc row: ref 'num.rules/den.rules' (files of the kit's
    openrcx folder) or '-' (nominal). C: sum of coupling + fringe (columns 1, 2) over the metal's capacitance
    tables; R: the RESOVER resistance column (3)."""
    ref = t[rc]["ref"]
    if ref == "-":
        return {}, {m: (1.0, 1.0) for m in range(1, 8)}
    num, den = (rcx_dir() / x for x in ref.split("/"))
    for f in (num, den):
        if not f.is_file():
            raise GalopError(f"{_rel(TIMING_CSV)}: row {rc}: {f} missing (the kit's openrcx rules); fix the row")
    rat = rcx_ratios(num, den)
    pn, pd = parse_rcx(num), parse_rcx(den)
    per = {}
    for m in range(1, 8):
        def tot(rows, cols, res):
            return sum(n[j] for _, s, n in rows if n is not None and s[0] == m and (s[1] == "RESOVER") == res
                       for j in cols)
        cd, rd = tot(pd, (1, 2), False), tot(pd, (3,), True)
        per[m] = (tot(pn, (3,), True) / rd if rd else 1.0, tot(pn, (1, 2), False) / cd if cd else 1.0)
    return rat, per


def write_rcx_rules(t: dict, rc: str, out: Path) -> Path:
    """The corner's OpenRCX rules: the nominal rules named in the rc row's object (the kit's IHP file, the same
    as the ORFS platform's rcx_patterns.rules) with every number scaled by its (section, column) ratio."""
    nominal = rcx_dir() / t[rc]["object"]
    rat, _ = rc_scale(t, rc)
    lines = []
    for text, sec, nums in parse_rcx(nominal):
        if nums is None or not rat:
            lines.append(text)
        else:
            lines.append(" ".join(f"{x * rat.get((sec, j), 1.0):g}" for j, x in enumerate(nums)))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"{lines[0]}\n" + "\n".join(lines[1:]) + "\n")
    return out


METAL_INDEX = {"Metal1": 1, "Metal2": 2, "Metal3": 3, "Metal4": 4, "Metal5": 5, "TopMetal1": 6, "TopMetal2": 7}


def layer_rc_text(t: dict, setrc: Path = None, corners=None) -> str:
    """Per-corner layer RC for global-route parasitics (ORFS LAYER_PARASITICS_FILE and the CI STA): the ORFS
    platform's setRC.tcl (one nominal set) with each metal scaled by its rc row's R and C ratios; set_wire_rc
    (placement estimates) by the mean of the routing layers Metal2-Metal5; vias unscaled (the rules hold no via
    data). One block per corner (default: the corner rows with setup or hold, ORFS's CORNERS), `-corner <name>`
    on every line."""
    setrc = Path(setrc or platform_dir() / "setRC.tcl")
    src = setrc.read_text()
    out = [f"# GENERATED by galop.digital from {setrc} and the rc rows of spec/timing.csv: do not edit"]
    for c in sta_corners(t):
        if (corners is None and c["check"] == "report") or (corners is not None and c["name"] not in corners):
            continue
        _, per = rc_scale(t, c["rc"])
        rmean = sum(per[m][0] for m in (2, 3, 4, 5)) / 4
        cmean = sum(per[m][1] for m in (2, 3, 4, 5)) / 4
        out.append(f"# corner {c['name']} ({c['check']}): rc row {c['rc']}")
        for line in src.splitlines():
            s = line.strip()
            if not s or s.startswith("#"):
                continue
            m = re.match(r"set_layer_rc -layer (\S+) -resistance (\S+) -capacitance (\S+)$", s)
            if m:
                r_s, c_s = per[METAL_INDEX[m.group(1)]]
                out.append(f"set_layer_rc -corner {c['name']} -layer {m.group(1)} -resistance "
                           f"{float(m.group(2)) * r_s:.6g} -capacitance {float(m.group(3)) * c_s:.6g}")
                continue
            m = re.match(r"set_wire_rc (-signal|-clock) -resistance (\S+) -capacitance (\S+)$", s)
            if m:
                out.append(f"set_wire_rc -corner {c['name']} {m.group(1)} -resistance {float(m.group(2)) * rmean:.6g} "
                           f"-capacitance {float(m.group(3)) * cmean:.6g}")
                continue
            m = re.match(r"set_layer_rc -via (\S+) -resistance (\S+)$", s)
            if m:
                out.append(f"set_layer_rc -corner {c['name']} -via {m.group(1)} -resistance {m.group(2)}")
                continue
            raise GalopError(f"{setrc}: line '{s}' not understood; update galop/digital.py layer_rc_text")
    return "\n".join(out) + "\n"


RC_DIR = OUT / "rc"


def write_rc_files(t: dict = None) -> dict:
    """build/digital/rc/: layer_rc.tcl (every corner) and <rc row>.rules (OpenRCX, one per rc row)."""
    t = t or load_timing()
    RC_DIR.mkdir(parents=True, exist_ok=True)
    (RC_DIR / "layer_rc.tcl").write_text(layer_rc_text(t))
    rules = {r["name"]: write_rcx_rules(t, r["name"], RC_DIR / f"{r['name']}.rules")
             for r in t.values() if r["kind"] == "rc"}
    return dict(layer_rc=RC_DIR / "layer_rc.tcl", rules=rules)


def corner_rc_tcl(t: dict, corner: str) -> Path:
    """The layer RC of one corner without '-corner' (the STA process holds one corner)."""
    txt = layer_rc_text(t, corners=[corner])
    blk = re.findall(rf"^(set_\w+_rc) -corner {re.escape(corner)} (.*)$", txt, re.M)
    p = RC_DIR / f"layer_rc_{corner}.tcl"
    RC_DIR.mkdir(parents=True, exist_ok=True)
    p.write_text(f"# corner {corner}: from {RC_DIR / 'layer_rc.tcl'}\n" + "\n".join(f"{a} {b}" for a, b in blk) + "\n")
    return p


def timing_mismatches(t: dict = None) -> list:
    """Everything tests/test_digital_timing.py compares, for the flow's own check record."""
    t = t or load_timing()
    out = compare_sdc(t, SDC_FILE.read_text())
    gen = sdc_text(t)
    if gen != SDC_FILE.read_text():
        out.append("flow/constraint.sdc is not what `make digital-sdc` writes from spec/timing.csv; regenerate it")
    out += compare_flow(t, CONFIG_MK.read_text(), STA_TCL.read_text())
    out += check_ring_clock(t)
    out += check_design_rules(t)
    return out


# ---- the timing gate: slow-corner setup and fast-corner hold

def parse_sta_report(text: str) -> dict:
    """The figures flow/sta.tcl prints: corner, liberty, rc, setup/hold worst slack (ns). A report without
    them is an error (never a pass)."""
    vals = dict(re.findall(r"^STA (corner|liberty|rc|stage)=(\S+)", text, re.M))
    num = {}
    for k in ("worst_setup_slack_ns", "worst_hold_slack_ns", "tns_ns"):
        m = re.search(rf"^{k}=([-+\d.eE]+|INF|-INF)\s*$", text, re.M)
        if m:
            try:
                num[k] = float(m.group(1).replace("INF", "inf"))
            except ValueError:
                pass
    for k in ("max_slew_violations", "max_capacitance_violations"):
        m = re.search(rf"^{k}=(\d+)\s*$", text, re.M)
        if m:
            num[k] = int(m.group(1))
    missing = [k for k in ("corner", "liberty", "rc") if k not in vals] + \
        [k for k in ("worst_setup_slack_ns", "worst_hold_slack_ns", "max_slew_violations",
                     "max_capacitance_violations") if k not in num]
    if missing:
        raise GalopError(f"STA report lacks {', '.join(missing)}; read the log (flow/sta.tcl prints them)")
    return dict(vals, **num)


def timing_gate(reports: dict, t: dict = None) -> dict:
    """reports: {corner name: parsed report}. The setup corner's worst setup slack and the hold corner's worst
    hold slack must be >= 0 (ns), each from a report at that corner's liberty and RC, and neither corner may
    break the table's max_transition / max_capacitance rows (violation counts 0); else FAIL. Returns
    {passed, worst_ns, worst_corner, worst_check, items: [(corner, check, slack, ok)], drv, errors}."""
    t = t or load_timing()
    items, errors = [], []
    for c in sta_corners(t):
        if c["check"] not in ("setup", "hold"):
            continue
        r = reports.get(c["name"])
        if r is None:
            errors.append(f"no STA report at corner {c['name']} ({c['check']})")
            continue
        if r["liberty"] != c["liberty"] or r["rc"] != c["rc"] or r["corner"] != c["name"]:
            errors.append(f"corner {c['name']}: report at {r['corner']}/{r['liberty']}/{r['rc']}, table says "
                          f"{c['liberty']} with {c['rc']}")
        s = r[f"worst_{c['check']}_slack_ns"]
        items.append((c["name"], c["check"], s, s >= 0))
        for k in ("max_slew_violations", "max_capacitance_violations"):
            if r[k] > 0:
                errors.append(f"corner {c['name']}: {r[k]} {k.replace('_', ' ')} (rows max_transition/max_capacitance)")
    worst = min(items, key=lambda x: x[2]) if items else (None, None, float("nan"), False)
    passed = bool(items) and not errors and all(x[3] for x in items) and len(items) == 2
    return dict(passed=passed, worst_ns=worst[2], worst_corner=worst[0], worst_check=worst[1], items=items,
                errors=errors)


def gate_note(g: dict) -> str:
    return "; ".join(f"{c} {k} slack {s:+.4f} ns" for c, k, s, _ in g["items"]) + \
        f"; worst {g['worst_check']} at {g['worst_corner']}" + \
        (f"; errors: {'; '.join(g['errors'])}" if g["errors"] else "")


# ---------------------------------------------------------------- physical flow (ORFS) and sign-off

ORFS_DIR = OUT / "orfs"
SIGN = OUT / "signoff"
ORFS_RES = ORFS_DIR / "results" / "ihp-sg13g2" / "galop_ctrl" / "base"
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


def orfs(target: str, work: Path = ORFS_DIR, layer_rc: Path = None) -> None:
    """ORFS (platform ihp-sg13g2) from a fresh run folder: ORFS does not notice config changes. layer_rc: the
    per-corner layer RC file (write_rc_files) that flow/config.mk hands to ORFS as LAYER_PARASITICS_FILE."""
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise GalopError("FLOW_HOME: not set or no ORFS Makefile there; export FLOW_HOME=/path/to/OpenROAD-flow-scripts/flow")
    _tool("openroad")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    layer_rc = layer_rc or write_rc_files()["layer_rc"]
    ncores = os.environ.get("GALOP_JOBS", "2")
    # ORFS's own make must not inherit our make's job server and flags (make test runs -j2): under it ORFS
    # ran its floorplan steps in parallel and lost 2_1_floorplan.sdc ("No rule to make target", 17 Dec)
    e = {k: v for k, v in pdk.env().items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    _run(["make", "-f", Path(home) / "Makefile", f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
          f"GALOP_ROOT={ROOT}", f"GALOP_LAYER_RC={layer_rc}", f"WORK_HOME={work}", f"NUM_CORES={ncores}", target],
         work / "orfs.log", f"ORFS {target}", cwd=work, env=e)


def drc(gds: Path, tag: str = "drc") -> dict:
    """Kit KLayout DRC, full deck with the antenna rules (galop.drc.KIT_ARGS: --no_density --antenna);
    violations counted from the lyrdb, and the report must hold the antenna deck's categories
    (galop.drc.check_antenna_ran)."""
    from . import drc as kdrc
    kit = pdk.pdk_root() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    d = SIGN / tag
    if d.exists():
        shutil.rmtree(d)
    _run([sys.executable, kit, f"--path={gds}", "--topcell=galop_ctrl", f"--run_dir={d}", *kdrc.KIT_ARGS],
         SIGN / f"{tag}.log", "kit DRC (full deck with antenna, --no_density)",
         check=False)       # exit 1 on violations: they are counted from the lyrdb below
    dbs = sorted(d.glob("*.lyrdb"))
    if not dbs:
        raise GalopError(f"{d}: the kit DRC wrote no .lyrdb; see {SIGN / (tag + '.log')}")
    kdrc.check_antenna_ran(dbs, d)
    import xml.etree.ElementTree as ET
    per_rule = {}
    for db in dbs:
        for it in ET.parse(db).getroot().iter("item"):
            cat = (it.findtext("category") or "?").strip("'")
            per_rule[cat] = per_rule.get(cat, 0) + 1
    return dict(violations=sum(per_rule.values()), per_rule=per_rule, lyrdb=[str(x) for x in dbs],
                antenna=sum(v for k, v in per_rule.items() if k.startswith("Ant.")))


def lvs(gds: Path, odb: Path) -> dict:
    """Kit LVS deep mode against write_cdl -include_fillers (+ the kit cell CDL, written as
    signoff/galop_ctrl_lvs_full.cdl, which the planted faults tests/faults/digital_*_cell.py damage copies of);
    status read from the summary, never the exit code (it is 0 on FAIL)."""
    tag = "lvs"
    cdl = SIGN / f"galop_ctrl_{tag}.cdl"
    masters = kit_stdcell() / "cdl" / "sg13g2_stdcell.cdl"
    e = pdk.env()
    e.update(ODB=str(odb), CDL_MASTERS=str(masters), CDL_OUT=str(cdl))
    _run(["openroad", "-exit", "-no_init", ROOT / "flow" / "cdl.tcl"], SIGN / f"cdl_{tag}.log",
         "write_cdl -include_fillers", env=e)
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
               "kit LVS (deep)")
    m = re.search(r"\|\s*Status\s*\|\s*(\w+)\s*\|", out)
    if not m:
        raise GalopError(f"{SIGN / (tag + '.log')}: no '| Status |' line in the kit LVS output; read the log")
    return dict(status=m.group(1), instances=n_dev)


def sta(corner: dict, stage: str, odb: Path, t: dict, log_dir: Path) -> dict:
    """STA of one corner row (flow/sta.tcl): the corner's kit liberty, the SDC generated from the table, and
    the corner's RC: global-route parasitics with its layer RC (stage grt) or OpenRCX with its rules (final)."""
    rc = write_rc_files(t)
    log_dir.mkdir(parents=True, exist_ok=True)
    e = pdk.env()
    e.update(ODB=str(odb), SDC=str(SDC_FILE), LIB=str(kit_stdcell() / "lib" / corner["liberty"]),
             CORNER=corner["name"], RC=corner["rc"], STAGE=stage, RC_TCL=str(corner_rc_tcl(t, corner["name"])),
             RCX_RULES=str(rc["rules"][corner["rc"]]), SPEF_OUT=str(log_dir / f"{corner['name']}.spef"))
    log = log_dir / f"sta_{stage}_{corner['name']}.log"
    out = _run(["openroad", "-exit", "-no_init", STA_TCL], log,
               f"STA {stage} {corner['name']} ({corner['liberty']}, {corner['rc']})", env=e)
    try:
        rep = parse_sta_report(out)
    except GalopError as err:
        raise GalopError(f"{log}: {err}") from None
    tot = re.search(r"^Total\s+([\d.eE+-]+)\s+([\d.eE+-]+)\s+([\d.eE+-]+)\s+([\d.eE+-]+)", out, re.M)
    if tot:
        rep.update(leakage_w=float(tot.group(3)), leakage_ua=float(tot.group(3)) / VDD * 1e6)
    rep["log"] = str(log)
    return rep


def print_gate(who: str, g: dict, reps: dict) -> None:
    for c, r in reps.items():
        print(f"{who}: STA {c:5s} {r['liberty']:36s} rc {r['rc']:7s} setup {r['worst_setup_slack_ns']:+8.4f} ns  "
              f"hold {r['worst_hold_slack_ns']:+8.4f} ns  slew/cap violations {r['max_slew_violations']}/"
              f"{r['max_capacitance_violations']}")
    for c, k, s, ok in g["items"]:
        print(f"{who}: {k:5s} slack at {c:5s} (gate)  measured {s:+.4f} ns  limit >= 0  {'PASS' if ok else 'FAIL'}")
    for e in g["errors"]:
        print(f"{who}: FAIL {e}")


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
    """`make digital`: ORFS to GDS (optimised at the table's setup and hold corners), DRC, LVS, STA at every
    corner row with its RC (OpenRCX), leakage, GLS of the final netlist. `--upto grt` (CI): ORFS through
    global route, then STA on the global-route parasitics at the setup corner (slow, max RC) and the hold
    corner (fast, min RC): the timing gate (timing_gate) and the table comparison (timing_mismatches)."""
    t0 = time.time()
    t = load_timing()
    rc = write_rc_files(t)
    mism = timing_mismatches(t)
    loads = port_loads()
    wire = wire_load_pf(t)
    print("digital timing spec: line inputs (tt/27, flow/tb_port_load.sp.j2) " +
          ", ".join(f"{p} {c * 1e3:.1f} fF" for p, c in loads.items()) +
          f"; wire across the tile {wire[1]:.0f} um x {wire[2] * 1e3:.4f} fF/um = {wire[0] * 1e3:.1f} fF")
    mism += check_loads(t, loads, wire[0])
    for m in mism:
        print(f"digital timing spec: MISMATCH {m}")
    corners = sta_corners(t)
    if upto == "grt":
        work = OUT / "orfs_grt"
        orfs("grt", work, rc["layer_rc"])
        log = (work / "logs" / "ihp-sg13g2" / "galop_ctrl" / "base" / "5_1_grt.log").read_text()
        odb = work / "results" / "ihp-sg13g2" / "galop_ctrl" / "base" / "5_1_grt.odb"
        reps = {c["name"]: sta(c, "grt", odb, t, work / "sta") for c in corners if c["check"] in ("setup", "hold")}
        g = timing_gate(reps, t)
        if "[ERROR" in log:
            g["errors"].append("[ERROR in 5_1_grt.log")
            g["passed"] = False
        print_gate("digital grt", g, reps)
        ok = g["passed"]
        print(f"digital grt: ORFS through global route, STA on global-route parasitics: {'PASS' if ok else 'FAIL'} "
              f"(worst {g['worst_check']} slack {g['worst_ns']:+.4f} ns at {g['worst_corner']}; {time.time() - t0:.0f} s)")
        records.check("digital:grt", ok, measured=round(g["worst_ns"], 4),
                      note=f"ORFS through global route; STA on global-route parasitics (ns): {gate_note(g)}")
        ts_ok = ok and not mism
        records.check("digital:timing_spec", ts_ok, measured=round(g["worst_ns"], 4),
                      note=f"spec/timing.csv vs flow/constraint.sdc, config.mk, sta.tcl and the ring table: "
                           f"{len(mism)} mismatches{(' (' + mism[0] + ')') if mism else ''}; STA after global route: "
                           f"{gate_note(g)}")
        return unmet.gate([n for n, k in (("digital:grt", ok), ("digital:timing_spec", ts_ok)) if not k],
                          who="digital grt")
    orfs("finish", ORFS_DIR, rc["layer_rc"])
    gds, odb = ORFS_RES / "6_final.gds", ORFS_RES / "6_final.odb"
    rep = dict(stats=block_stats(), timing_mismatches=mism)
    reps = {c["name"]: sta(c, "final", odb, t, SIGN) for c in corners}
    g = timing_gate(reps, t)
    rep["sta"], rep["timing_gate"] = reps, g
    typ = next((reps[c["name"]] for c in corners if c["check"] == "report"), None)
    with ThreadPoolExecutor(max_workers=2) as ex:
        fd, fl = ex.submit(drc, gds), ex.submit(lvs, gds, odb)
        rep["drc"], rep["lvs"] = fd.result(), fl.result()
    shutil.copyfile(ORFS_RES / "6_final.v", ORFS_DIR / "results" / "galop_ctrl_final.v")
    print("  GLS of the final netlist (registers, PRBS7, SAR):", flush=True)
    rep["gls_final"] = run_all("gls-final")
    SIGN.mkdir(parents=True, exist_ok=True)
    (SIGN / "report.json").write_text(json.dumps(rep, indent=1))
    s = rep["stats"]
    checks = [("DRC violations (kit full deck with antenna, --no_density)", rep["drc"]["violations"], "<= 0", rep["drc"]["violations"] == 0),
              ("LVS deep (status line)", rep["lvs"]["status"], "PASS", rep["lvs"]["status"] == "PASS"),
              (f"timing: {gate_note(g)}", f"{g['worst_ns']:+.4f}", ">= 0", g["passed"]),
              ("spec/timing.csv vs SDC/config/sta.tcl (mismatches)", len(mism), "0", not mism),
              ("GLS of the routed netlist", "errors" if rep["gls_final"] else "0 errors", "0 errors", rep["gls_final"] == 0)]
    print(f"digital: {s['cells']} cells ({s['cells_with_fill']} with fill/decap), die {s['die_w_um']:.1f} x "
          f"{s['die_h_um']:.1f} um = {s['die_area_um2'] / 1e6:.4f} mm2")
    for c, r in reps.items():
        if "leakage_ua" in r:
            print(f"digital: leakage {r['leakage_ua']:.2f} uA at {c} ({r['liberty']}; liberty, report_power)")
    print_gate("digital", g, reps)
    for name, val, lim, ok in checks:
        print(f"digital: {name[:60]:60s} measured {val!s:>10s} limit {lim:>8s} {'PASS' if ok else 'FAIL'}")
    ok = all(c[3] for c in checks)
    print(f"digital: {'PASS' if ok else 'FAIL'} ({time.time() - t0:.0f} s); report {SIGN / 'report.json'}"
          + (f"; typical leakage {typ['leakage_ua']:.2f} uA" if typ and "leakage_ua" in typ else ""))
    records.check("digital:flow", ok, measured=round(g["worst_ns"], 4),
                  note=f"ORFS to GDS: DRC {rep['drc']['violations']} (antenna rules {rep['drc'].get('antenna')}), LVS {rep['lvs']['status']}, routed STA with "
                       f"OpenRCX per corner (ns): {gate_note(g)}; GLS of the routed netlist")
    # the planted faults (M1 sliver and its twin, a missing cell and its twin) are tests/faults/digital_*.py on
    # copies of this GDS and CDL, run by `make digital` after this step (galop/faults.py)
    return unmet.gate([] if ok else ["digital:flow"], who="digital flow")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("step", choices=["rtl", "gls", "gls-final", "syn", "flow", "synth-table", "copy-table",
                                    "line-table", "sdc", "timing-check"])
    ap.add_argument("--form", choices=["short", "full"], default="short", help="copy-table: which line table")
    ap.add_argument("--upto", choices=["grt", "final"], default="final", help="flow: stop after global route (CI)")
    ap.add_argument("--jobs", type=int, default=int(os.environ.get("GALOP_JOBS", "2")))
    a = ap.parse_args(argv)
    defines = ()
    try:
        if a.step == "synth-table":
            print(f"wrote {write_synthetic()}")
            return 0
        if a.step == "copy-table":
            for p in copy_sim_table(a.form):
                print(f"wrote {p}")
            return 0
        if a.step == "line-table":
            sim_line_table(a.form)
            for p in copy_sim_table(a.form, LINE_SHORT_DIR, made_by="make digital-table-sim (python -m galop.digital "
                                    "line-table: the ring part of make sim-short)"):
                print(f"wrote {p}")
            return 0
        if a.step == "syn":
            synth(defines)
            s = synth_stats()
            print(f"digital syn: {s['cells']} cells, {s['area_um2']:.0f} um2 (Yosys, typical liberty)")
            return 0
        if a.step == "flow":
            return run_flow(a.upto)
        if a.step == "sdc":
            SDC_FILE.write_text(sdc_text(load_timing()))
            print(f"wrote {SDC_FILE} from {TIMING_CSV}")
            return 0
        if a.step == "timing-check":
            mism = timing_mismatches()
            for m in mism:
                print(f"MISMATCH {m}")
            print(f"spec/timing.csv vs flow: {len(mism)} mismatches")
            return 1 if mism else 0
        return run_all(a.step, defines, jobs=max(1, min(a.jobs, 3)))
    except GalopError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
