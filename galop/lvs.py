"""LVS of generated layouts with the kit's KLayout deck (run_lvs.py --run_mode=deep).

The schematic is the CDL written from the same jinja2 template as the simulation netlist (galop.netlist
with sim=False). run_lvs.py exits 0 even on a mismatch, so the verdict is read from the .lvsdb cross
reference (every circuit, net, device and pin status) and from the log's result line, never from the
exit code. Guards: the CDL must hold devices, the extracted layout netlist must hold as many devices as
the schematic after combination, and any size/parameter mismatch or MatchWithWarning is a FAIL.
Usage: python -m galop.lvs GDS [--cdl X.cdl] [--topcell T] [--expect-fail]
"""
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import BUILD, GalopError, records, unmet
from .pdk import env, kit_runner, pdk_root

_DEV_LINE = re.compile(r"^\s*[MCRmcr]\S*\s", re.M)


def runner() -> Path:
    return kit_runner("lvs")


def parse_lvsdb(path: Path) -> dict:
    """Read a KLayout .lvsdb through klayout.db and list every cross-reference pair (circuit, net,
    device, pin) whose status is not Match. Returns {'bad': [...], 'devices': (layout, schematic)}."""
    import klayout.db as kdb
    lvs = kdb.LayoutVsSchematic()
    lvs.read(str(path))
    xref = lvs.xref()
    if xref is None:
        raise GalopError(f"{path}: no cross reference in the LVS database; the comparison did not run")
    ok = kdb.NetlistCrossReference.Match
    bad = []
    nl = ns = 0
    for cp in xref.each_circuit_pair():
        names = "/".join(c.name if c else "-" for c in (cp.first(), cp.second()))
        if cp.status() != ok:
            bad.append(f"circuit {names} {cp.status()}")
        for kind, it in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                         ("pin", xref.each_pin_pair)):
            for pp in it(cp):
                if kind == "device":
                    nl += pp.first() is not None
                    ns += pp.second() is not None
                if pp.status() != ok:
                    a, b = pp.first(), pp.second()
                    nm = "/".join((x.expanded_name() if x is not None else "-") for x in (a, b))
                    bad.append(f"{kind} {nm} {pp.status()}")
    return {"bad": bad, "devices": (nl, ns)}


def _tag(gds: Path) -> str:
    """Run-folder name: the GDS path under build/gds (faulted copies share a cell name)."""
    try:
        return str(gds.with_suffix("").relative_to((BUILD / "gds").resolve()))
    except ValueError:
        return gds.stem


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
    if not dbs:
        raise GalopError(f"{run_dir}/run_lvs.log: the LVS deck wrote no .lvsdb (exit {proc.returncode}); "
                         "read the log")
    res = parse_lvsdb(dbs[0])
    nlay, nsch = res["devices"]
    log_match = "Congratulations! Netlists match" in log
    log_fail = "Netlists don't match" in log
    warn = [l.strip() for l in log.splitlines() if re.search(r"parameter|MatchWithWarning|property", l, re.I)
            and re.search(r"mismatch|warning", l, re.I)]
    ok = log_match and not log_fail and not res["bad"] and nlay > 0 and nsch > 0 and not warn
    return {"ok": ok, "schematic_devices": nsch, "cdl_device_lines": ndev, "layout_devices": nlay, "bad": res["bad"], "warn": warn,
            "log_match": log_match, "run_dir": run_dir}


def main(argv=None):
    ap = argparse.ArgumentParser(description="kit LVS (deep) of GDS files against their CDL")
    ap.add_argument("gds", nargs="+")
    ap.add_argument("--cdl")
    ap.add_argument("--topcell")
    ap.add_argument("--expect-fail", action="store_true", help="planted fault: pass only if LVS fails")
    a = ap.parse_args(argv)
    bad = []
    t0 = time.time()
    from concurrent.futures import ThreadPoolExecutor
    jobs = max(1, min(len(a.gds), int(os.environ.get("GALOP_JOBS", "2"))))
    with ThreadPoolExecutor(jobs) as ex:   # one kit run per GDS, GALOP_JOBS at once
        futs = [ex.submit(lambda g: run(Path(g), a.cdl, a.topcell), g) for g in a.gds]
    for g, f in zip(a.gds, futs):
        try:
            r = f.result()
        except GalopError as e:
            print(f"error: {e}")
            return 2
        status = "PASS" if r["ok"] else "FAIL"
        detail = "" if r["ok"] else ("; " + "; ".join((r["bad"] + r["warn"])[:6]) if (r["bad"] or r["warn"])
                                     else "; log: netlists don't match")
        print(f"lvs: {g}: {status} (devices matched: layout {r['layout_devices']}, "
              f"schematic {r['schematic_devices']}, CDL lines {r['cdl_device_lines']}){detail} [batch {time.time() - t0:.0f} s]", flush=True)
        name = unmet.check_name("lvs", g, a.expect_fail)
        ok = r["ok"] != a.expect_fail
        records.check(name, ok, measured=r["layout_devices"],
                      note=("planted fault: " if a.expect_fail else "") + status + detail[:200])
        if not ok:
            bad.append(name)
    if a.expect_fail and bad:
        print("lvs: planted fault NOT caught")
    return unmet.gate(bad, who="lvs")


if __name__ == "__main__":
    sys.exit(main())
