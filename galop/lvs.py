"""LVS of generated layouts with the kit's KLayout deck (run_lvs.py --run_mode=deep).

The schematic is the CDL written from the same jinja2 template as the simulation netlist (galop.netlist
with sim=False). run_lvs.py exits 0 even on a mismatch and can print UNKNOWN where it should say FAIL
(IHP-Open-PDK #1196), so the verdict is never the exit code. A GDS PASSES only when all of these hold
(galop.lvs.verdict; every other outcome is a FAIL):
  * the runner's summary says `| Status | PASS |` (UNKNOWN, FAIL or no summary at all: FAIL);
  * the KLayout log says "Congratulations! Netlists match." and not "Netlists don't match";
  * the .lvsdb cross reference lists every circuit, net, device and pin pair as Match (a MatchWithWarning,
    i.e. a size/parameter mismatch, is a FAIL, as is any parameter/property warning in the log). One
    exception, for nets only: KLayout marks a net pair MatchWithWarning when the comparison had to pair
    symmetric nets by choice (ambiguous nets: the internal nodes of identical stacks in parallel, e.g. the
    driver's single-diffusion leg stacks, whose nodes carry no label). Such a pair, with both sides present,
    is counted and printed, not failed: the netlists are isomorphic either way, and every device pair
    (sizes), pin pair and circuit pair must still be an exact Match;
  * the device counts agree: in every paired circuit the extracted layout circuit holds as many devices
    as the schematic circuit (after the deck's combination), the totals agree, and both are non-zero
    (an empty layout netlist can pass, IHP-Open-PDK #1197; a schematic read with no devices as well).
A missing or unreadable .lvsdb, or one whose cross reference is empty (no circuit or no device pair: the
comparison did not run), is a one-line error naming the file (galop.GalopError; exit 2): never a PASS, and
under --expect-fail never a caught fault either. So is a CDL without devices.
Usage: python -m galop.lvs GDS [GDS ...] [--cdl X.cdl] [--topcell T] [--expect-fail]
"""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import BUILD, GalopError, records, unmet
from .pdk import env, kit_runner

_DEV_LINE = re.compile(r"^\s*[MCRmcr]\S*\s", re.M)
_STATUS = re.compile(r"\|\s*Status\s*\|\s*(\S+)\s*\|")
_FIX = "rerun `python -m galop.lvs` on the GDS and read run_lvs.log in that folder"


def runner() -> Path:
    return kit_runner("lvs")


def run_status(log: str) -> str:
    """The runner's summary status (`| Status | PASS |`): 'PASS', 'FAIL', 'UNKNOWN', ... or 'none' when the
    log holds no summary (the runner stopped early)."""
    m = _STATUS.findall(log)
    return m[-1].upper() if m else "none"


def _count(circuit) -> int:
    return 0 if circuit is None else sum(1 for _ in circuit.each_device())


def parse_lvsdb(path: Path) -> dict:
    """Read a KLayout .lvsdb through klayout.db. Returns {'bad': [every circuit/net/device/pin pair whose
    status is not Match], 'devices': (layout, schematic) devices over the cross reference's device pairs,
    'netlist_devices': (layout, schematic) devices of the paired circuits in the two netlists,
    'per_circuit': [(layout circuit, schematic circuit, n layout, n schematic)]}.
    A missing or unreadable file or an empty cross reference is a GalopError naming the file."""
    path = Path(path)
    if not path.is_file():
        raise GalopError(f"{path}: LVS database not found (the deck wrote no .lvsdb); {_FIX}")
    try:
        head = path.open("rb").read(64)
    except OSError as e:
        raise GalopError(f"{path}: LVS database unreadable ({e.strerror}); {_FIX}") from None
    if not head.startswith(b"#%lvsdb-klayout"):
        raise GalopError(f"{path}: LVS database unreadable (no '#%lvsdb-klayout' header: not a KLayout LVS "
                         f"database, or truncated); {_FIX}")
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except Exception as e:      # noqa: BLE001  (klayout raises RuntimeError with a multi-line text)
        msg = str(e).strip().splitlines()[0] if str(e).strip() else type(e).__name__
        raise GalopError(f"{path}: LVS database unreadable ({msg[:120]}); {_FIX}") from None
    xref = lvs.xref()
    pairs = list(xref.each_circuit_pair()) if xref is not None else []
    if not pairs:
        raise GalopError(f"{path}: empty cross reference in the LVS database (the comparison did not run); {_FIX}")
    ok = kdb.NetlistCrossReference.Match
    bad = []
    ambiguous = []
    nl = ns = 0
    per = []
    for cp in pairs:
        a, b = cp.first(), cp.second()
        names = "/".join(c.name if c else "-" for c in (a, b))
        if cp.status() != ok:
            bad.append(f"circuit {names} {cp.status()}")
        per.append((a.name if a else "-", b.name if b else "-", _count(a), _count(b)))
        for kind, it in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                         ("pin", xref.each_pin_pair)):
            for pp in it(cp):
                if kind == "device":
                    nl += pp.first() is not None
                    ns += pp.second() is not None
                if pp.status() != ok:
                    x, y = pp.first(), pp.second()
                    nm = "/".join((v.expanded_name() if v is not None else "-") for v in (x, y))
                    if (kind == "net" and pp.status() == kdb.NetlistCrossReference.MatchWithWarning
                            and x is not None and y is not None):
                        ambiguous.append(nm)       # see the docstring: symmetric nets, paired by choice
                        continue
                    bad.append(f"{kind} {nm} {pp.status()}")
    if nl + ns == 0 and not any(p[2] or p[3] for p in per):
        raise GalopError(f"{path}: empty cross reference in the LVS database (no device on either side); {_FIX}")
    return {"bad": bad, "ambiguous": ambiguous, "devices": (nl, ns), "per_circuit": per,
            "netlist_devices": (sum(p[2] for p in per), sum(p[3] for p in per))}


def verdict(log: str, db: dict) -> tuple:
    """(ok, reasons): the PASS rule of the module docstring applied to the runner/KLayout log text and a
    parse_lvsdb result. Every reason is one short phrase; ok is True only when there is none."""
    why = []
    nlay, nsch = db["devices"]
    dl, ds = db["netlist_devices"]
    if nlay == 0 or nsch == 0 or dl == 0 or ds == 0:
        why.append(f"no devices on one side (layout {dl}, schematic {ds})")
    if nlay != nsch or dl != ds:
        why.append(f"device count layout {dl} != schematic {ds} (cross reference {nlay}/{nsch})")
    for a, b, n_a, n_b in db["per_circuit"]:
        if n_a != n_b:
            why.append(f"circuit {a}/{b}: {n_a} layout devices, {n_b} schematic")
    why += db["bad"]
    why += [ln.strip() for ln in log.splitlines()
            if re.search(r"parameter|MatchWithWarning|property", ln, re.I) and re.search(r"mismatch|warning", ln, re.I)]
    status = run_status(log)
    if status != "PASS":
        why.append(f"runner status {status}" + ("" if status == "FAIL" else " (not PASS: a FAIL)"))
    if "Congratulations! Netlists match" not in log:
        why.append("log: no 'Netlists match'")
    if "Netlists don't match" in log:
        why.append("log: netlists don't match")
    return (not why), why


def _tag(gds: Path) -> str:
    """Run-folder name: the GDS path under build/gds (faulted copies share a cell name)."""
    try:
        return str(gds.with_suffix("").relative_to((BUILD / "gds").resolve()))
    except ValueError:
        # a GDS outside build/gds: its own folder (two files of one cell name must never share a run folder)
        import hashlib
        return f"ext/{gds.stem}_{hashlib.sha1(str(gds).encode()).hexdigest()[:10]}"


def run(gds: Path, cdl: Path = None, topcell: str = None, run_dir: Path = None) -> dict:
    gds = Path(gds).resolve()
    cdl = Path(cdl or gds.with_suffix(".cdl")).resolve()
    topcell = topcell or gds.stem
    for f, what in ((gds, "GDS"), (cdl, "CDL")):
        if not f.is_file():
            raise GalopError(f"{f}: {what} not found; run `make layout` first")
    ndev = len(_DEV_LINE.findall(cdl.read_text()))
    if ndev == 0:
        raise GalopError(f"{cdl}: schematic has no devices (an empty netlist can report PASS); "
                         "render it with galop.netlist(..., sim=False)")
    run_dir = Path(run_dir or BUILD / "lvs" / _tag(gds)).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for f in run_dir.glob("*"):
        if f.is_file():
            f.unlink()
    cmd = [sys.executable, str(runner()), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", "--run_mode=deep"]
    proc = subprocess.run(cmd, capture_output=True, text=True, env=env(), cwd=run_dir)
    log = proc.stdout + proc.stderr
    (run_dir / "run_lvs.log").write_text(log)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    db_path = dbs[0] if dbs else run_dir / f"{topcell}.lvsdb"
    res = parse_lvsdb(db_path)          # missing / unreadable / empty: GalopError naming the file
    ok, why = verdict(log, res)
    dl, ds = res["netlist_devices"]
    return {"ok": ok, "why": why, "status": run_status(log), "schematic_devices": ds, "cdl_device_lines": ndev,
            "layout_devices": dl, "bad": res["bad"], "ambiguous": res.get("ambiguous", []), "run_dir": run_dir,
            "lvsdb": db_path}


def main(argv=None):
    ap = argparse.ArgumentParser(description="kit LVS (deep) of GDS files against their CDL")
    ap.add_argument("gds", nargs="+")
    ap.add_argument("--cdl")
    ap.add_argument("--topcell")
    ap.add_argument("--expect-fail", action="store_true", help="planted fault: pass only if LVS fails")
    a = ap.parse_args(argv)
    bad = []
    errors = 0
    t0 = time.time()
    from concurrent.futures import ThreadPoolExecutor
    jobs = max(1, min(len(a.gds), int(os.environ.get("GALOP_JOBS", "2"))))
    with ThreadPoolExecutor(jobs) as ex:   # one kit run per GDS, GALOP_JOBS at once
        futs = [ex.submit(lambda g: run(Path(g), a.cdl, a.topcell), g) for g in a.gds]
    for g, f in zip(a.gds, futs):
        name = unmet.check_name("lvs", g, a.expect_fail)
        try:
            r = f.result()
        except GalopError as e:
            # an error is never a PASS and, under --expect-fail, never a caught fault
            print(f"error: {e}", flush=True)
            records.check(name, False, note=f"error: {str(e)[:200]}")
            errors += 1
            continue
        status = "PASS" if r["ok"] else "FAIL"
        detail = "" if r["ok"] else "; " + "; ".join(r["why"][:6])
        amb = f"; {len(r['ambiguous'])} ambiguous net pairs (symmetric stacks)" if r["ambiguous"] else ""
        print(f"lvs: {g}: {status} (runner {r['status']}; devices layout {r['layout_devices']}, "
              f"schematic {r['schematic_devices']}, CDL lines {r['cdl_device_lines']}{amb}){detail} "
              f"[batch {time.time() - t0:.0f} s]", flush=True)
        ok = r["ok"] != a.expect_fail
        records.check(name, ok, measured=r["layout_devices"],
                      note=("planted fault: " if a.expect_fail else "") + status + detail[:200])
        if not ok:
            bad.append(name)
    if a.expect_fail and bad:
        print("lvs: planted fault NOT caught")
    rc = unmet.gate(bad, who="lvs")
    return 2 if errors else rc


if __name__ == "__main__":
    sys.exit(main())
