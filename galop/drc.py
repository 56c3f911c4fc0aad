"""DRC of generated layouts with the kit's full KLayout deck (run_drc.py), antenna rules included.

What runs: the kit runner with `--no_density --antenna`, i.e. its main tables (ihp-sg13g2.drc), its
sg13g2_maximal deck and its antenna deck (rule_decks/antenna.drc, section 7.1: Ant.a-i). The runner leaves
the antenna deck out unless `--antenna` is given (before issue 21 it was not, and the driver's 10 Ant.b
violations went unseen). The one rule set not run is density/fill (M*.j/k, AFil, GFil, TM*.c/d): it applies
to the finished, filled tile and not to a block. Violations are counted from the .lyrdb files (the exit code
alone is not trusted; the runner merges its per-deck reports into one *_full.lyrdb and deletes the parts);
the report must hold the antenna deck's categories (it is proof that the deck ran to its end: a deck that
failed is dropped from the merge by the runner without an error), else the run is an error. Any violation,
a missing report, or a failed run is a FAIL.
Usage: python -m galop.drc GDS [GDS ...] [--topcell T] [--expect-fail [--expect-rule P] [--expect-clean GDS ...]]
  --expect-fail: planted faults, each must have a violation. --expect-clean GDS (repeatable): run in the same
  batch (the kit runs in parallel, GALOP_JOBS at once) GDS that must be clean, e.g. a planted fault's twin drawn
  exactly at the rule (a verdict at the limit needs both sides). --expect-rule P: a planted fault counts as
  caught only if every violation's rule starts with P (e.g. `Ant.`: a fault only the antenna rules see).
"""
import argparse
import os
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from . import BUILD, GalopError
from . import records, unmet
from .pdk import env, pdk_root, kit_runner


#: the runner's options for every block DRC of the project (galop/digital.py's drc() uses them too)
KIT_ARGS = ("--no_density", "--antenna")
#: categories the kit's antenna deck writes even when clean (Ant.i is its last rule): their presence in the
#: report shows the deck ran to its end
ANTENNA_CATS = ("Ant.a", "Ant.c", "Ant.b_Metal1", "Ant.b_TopMetal2", "Ant.e_TopMetal2", "Ant.d_Via1",
                "Ant.f_TopVia2", "Ant.g", "Ant.h", "Ant.i")


def deck() -> Path:
    return kit_runner("drc")


def antenna_count(c: Counter) -> int:
    """Violations of the antenna rules (section 7.1, Ant.*) in a per-rule count."""
    return sum(v for k, v in c.items() if k.startswith("Ant."))


def check_antenna_ran(files, where) -> None:
    """The antenna deck's categories must be in the reports (the runner drops a failed deck silently)."""
    cats = set()
    for f in files:
        cs = ET.parse(f).getroot().find("categories")
        cats |= {(x.findtext("name") or "").strip("'") for x in (cs.iter("category") if cs is not None else ())}
    missing = [k for k in ANTENNA_CATS if k not in cats]
    if missing:
        raise GalopError(f"{where}: the kit's antenna deck did not run to its end (no {', '.join(missing)} in "
                         "the report); read its *_antenna.log there")


def count_lyrdb(run_dir: Path, antenna: bool = True) -> Counter:
    """Violations per rule, from every .lyrdb the deck wrote (the merged report, or the parts if the runner
    did not merge). antenna: the antenna deck's categories must be there (check_antenna_ran)."""
    files = sorted(Path(run_dir).glob("*.lyrdb"))
    if not files:
        raise GalopError(f"{run_dir}: the DRC deck wrote no .lyrdb; read its log in that folder")
    if antenna:
        check_antenna_ran(files, run_dir)
    c = Counter()
    for f in files:
        root = ET.parse(f).getroot()
        for item in root.iter("item"):
            cat = item.findtext("category") or "?"
            c[cat.strip("'")] += 1
    return c


def _tag(gds: Path) -> str:
    """Run-folder name: the GDS path under build/gds (faulted copies share a cell name)."""
    try:
        return str(gds.with_suffix("").relative_to((BUILD / "gds").resolve()))
    except ValueError:
        # a GDS outside build/gds: its own folder (two files of one cell name must never share a run folder)
        import hashlib
        return f"ext/{gds.stem}_{hashlib.sha1(str(gds).encode()).hexdigest()[:10]}"


def run(gds: Path, topcell: str = None, run_dir: Path = None) -> Counter:
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise GalopError(f"{gds}: GDS not found; run `make layout` first")
    topcell = topcell or gds.stem
    run_dir = Path(run_dir or BUILD / "drc" / _tag(gds)).resolve()
    if run_dir.exists():
        for f in run_dir.glob("*"):
            if f.is_file():
                f.unlink()
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [sys.executable, str(deck()), f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}",
           *KIT_ARGS]
    e = env()
    e["KLAYOUT_PATH"] = str(pdk_root() / "libs.tech" / "klayout")
    for attempt in (1, 2):
        proc = subprocess.run(cmd, capture_output=True, text=True, env=e, cwd=run_dir)
        log = proc.stdout + proc.stderr
        (run_dir / "run_drc.log").write_text(log)
        c = count_lyrdb(run_dir, antenna=False) if list(run_dir.glob("*.lyrdb")) else Counter()
        # KLayout 0.30.8 crashed once (signal 11 in the sg13g2_maximal deck, 8 threads, combiner, 16 Dec) on
        # a layout that ran clean before and after: a crashed tool is run once more, never taken as a result
        # (a crashed part is dropped from the runner's merged report, whatever the exit code)
        if "Signal number:" in log and attempt == 1:
            print(f"drc: {gds.name}: KLayout crashed ({run_dir}/run_drc.log); running the deck once more", flush=True)
            (run_dir / "run_drc.crash1.log").write_text(log)
            for f in run_dir.glob("*.lyrdb"):
                f.unlink()
            continue
        break
    if proc.returncode != 0 and not c:
        raise GalopError(f"{run_dir}/run_drc.log: the DRC deck failed (exit {proc.returncode}) without "
                         "violations in its report; read the log")
    return count_lyrdb(run_dir)   # no report, or no antenna categories in it: an error, never a clean result


def main(argv=None):
    ap = argparse.ArgumentParser(description="kit DRC (full deck with the antenna rules, --no_density) of GDS files")
    ap.add_argument("gds", nargs="+")
    ap.add_argument("--topcell")
    ap.add_argument("--expect-fail", action="store_true", help="planted fault: pass only if DRC fails")
    ap.add_argument("--expect-clean", action="append", default=[], metavar="GDS",
                    help="also run this GDS in the batch; it must be clean (a fault's twin at the rule)")
    ap.add_argument("--expect-rule", metavar="PREFIX",
                    help="with --expect-fail: every violation of a fault must be of a rule starting with PREFIX")
    a = ap.parse_args(argv)
    bad = []
    missed = False
    t0 = time.time()
    todo = [(g, a.expect_fail) for g in a.gds] + [(g, False) for g in a.expect_clean]
    from concurrent.futures import ThreadPoolExecutor
    jobs = max(1, min(len(todo), int(os.environ.get("GALOP_JOBS", "2"))))
    with ThreadPoolExecutor(jobs) as ex:   # one kit run per GDS, GALOP_JOBS at once
        futs = [ex.submit(lambda g: run(Path(g), a.topcell), g) for g, _ in todo]
    for (g, expect_fail), f in zip(todo, futs):
        try:
            c = f.result()
        except GalopError as e:
            print(f"error: {e}")
            return 2
        n = sum(c.values())
        rules = ", ".join(f"{k}:{v}" for k, v in sorted(c.items()))
        status = ("clean" if n == 0 else f"{n} violations ({rules})") + f"; antenna rules: {antenna_count(c)}"
        print(f"drc: {g}: {status}{' (planted fault)' if expect_fail else ''} [batch {time.time() - t0:.0f} s]",
              flush=True)
        name = unmet.check_name("drc", g, expect_fail)
        ok = (n == 0) != expect_fail
        if expect_fail and a.expect_rule and any(not k.startswith(a.expect_rule) for k in c):
            ok = False
            status += f"; expected only {a.expect_rule}* rules"
        records.check(name, ok, measured=n, note=("planted fault: " if expect_fail else "") + status)
        if not ok:
            bad.append(name)
            missed |= expect_fail
    if missed:
        print("drc: planted fault NOT caught")
    return unmet.gate(bad, who="drc")


if __name__ == "__main__":
    sys.exit(main())
