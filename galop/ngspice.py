"""Run ngspice control-script decks in batch and read their results.

Decks are run directly (`ngspice -b deck.sp`) rather than through spicelib's `-b -r` mode, which disables
`.meas`/`meas` (flow notes). Each job uses one thread; parallelism comes from a process pool over nproc.
Results come back as `name = value` lines printed by `print`/`meas`, or as wrdata files read by numpy.
A run is bounded by count, never by seconds: the deck's transient length and step (tstop, tmax), ngspice's
iteration limits (itl1 for the operating point, itl4 per time point) and its own "timestep too small"
abort. A wall-clock timeout would let a loaded machine silently drop runs (a Monte Carlo seed lost to load
is a different population), so there is none.
"""
import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import GalopError
from .pdk import env

FAIL_PATTERNS = ("timestep too small", "simulation(s) aborted", "doAnalyses: TRAN:  Timestep too small",
                 "no such vector", "Error: ", "error on line", "could not find a valid modelname",
                 "unknown subckt", "Unable to find definition")
_MEAS = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)", re.M)


def run_deck(deck: Path) -> dict:
    """Run one deck; return {'meas': {name: value}, 'log': text}. Raise GalopError on non-convergence."""
    deck = Path(deck)
    check_models(deck.read_text(errors="replace"), str(deck))
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=env(),
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise GalopError("ngspice: not on PATH; install ngspice 45 (make setup checks it)") from None
    log = proc.stdout + proc.stderr
    (deck.parent / (deck.stem + ".log")).write_text(log)
    low = log.lower()
    for pat in FAIL_PATTERNS:
        if pat.lower() in low:
            line = next((l for l in log.splitlines() if pat.lower() in l.lower()), pat)
            raise GalopError(f"{deck}: ngspice failed ({line.strip()[:120]}); see {deck.stem}.log, "
                             "check the netlist or the transient settings")
    if proc.returncode != 0:
        raise GalopError(f"{deck}: ngspice exited {proc.returncode}; see {deck.stem}.log")
    meas = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(proc.stdout)}
    return {"meas": meas, "log": log}


def check_models(text: str, where: str) -> None:
    """Every deck run here: its kit corner-library lines must be galop.pdk's sections of one corner label
    (pdk.deck_corners: a bench cannot bypass the checked mapping, galop/corner_sense.py), and a .temp line, if
    any, one of the checked temperature labels (pdk.TEMPS). Benches check the label itself when they render
    (galop.netlist.render, pdk.check_deck)."""
    from . import pdk
    _, lines = pdk.deck_corners(text, where)
    temps = pdk._TEMP.findall(text)
    if lines and len(temps) > 1:
        raise GalopError(f"{where}: {len(temps)} .temp lines; a deck simulates one label, keep one")
    for t in temps:
        pdk.check_temp(t, where)


def workers() -> int:
    """GALOP_JOBS, else the CPUs this process may run on (what `nproc` says: a CI runner or `taskset` may
    allow fewer than os.cpu_count(), and one ngspice per allowed CPU is the fastest, flow notes)."""
    n = os.environ.get("GALOP_JOBS")
    if n:
        return int(n)
    try:
        return len(os.sched_getaffinity(0)) or 2
    except AttributeError:          # not on Linux
        return os.cpu_count() or 2


def run_many(fn, jobs, progress: str = "", chunks=1):
    """Map fn over jobs in a process pool, printing progress (label, done of total)."""
    jobs = list(jobs)
    out = [None] * len(jobs)
    with ProcessPoolExecutor(max_workers=workers()) as ex:
        futs = {ex.submit(fn, j): i for i, j in enumerate(jobs)}
        done = 0
        from concurrent.futures import as_completed
        for f in as_completed(futs):
            out[futs[f]] = f.result()
            done += 1
            if progress and (done == len(jobs) or done % max(1, len(jobs) // 20) == 0):
                print(f"  {progress}: {done}/{len(jobs)} done", flush=True)
    return out
