"""Planted faults: each a deliberate test bug applied to a COPY, never a switch in the product.

A fault is one file in tests/faults/: a unified diff (NAME.patch, applied with `patch -p1` to a copy of the
sources) or a small script (NAME.py, damaging a copy of generated files, e.g. a GDS or CDL). Its first line
says it is a deliberate test bug (the runner refuses a file whose first line does not), then header lines:
  # check: NAME            the check record written in build/records/checks/ (spec/scope.csv proofs name it)
  # copy: PATH [PATH ...]  what is copied into the copy (relative to the project): for a .patch the sources
                           (galop/ cells/ spec/ tests/cases/ rtl/ flow/ docs/ without references/) and these;
                           a missing file is an error,
                           unless it ends in '?' (copied if present: a cache the fault does not touch, e.g. the
                           kit pad's extraction, that the copy would otherwise rebuild)
  # run: COMMAND           run in the copy (cwd = the copy, PYTHONPATH = the copy for a .patch: the copy's galop
                           is used; this tree for a .py, which damages copied files with cdl_swap_ports /
                           cdl_scale below); {py} = this Python, {copy} = the copy, {fault} = the fault file;
                           repeatable
  # expect: TOOL fail|pass PATH [ARG]
                           the product's own check (this tree's galop) on a file of the copy; TOOL is
                           drc (ARG: top cell), lvs (ARG: CDL, default beside the GDS), layout_check; `fail`
                           means the check must fail (the fault is caught), `pass` that it must pass (a
                           fault's just-inside twin); repeatable: all must hold
                           check fail NAME: the bench run in the copy wrote check NAME as failed
                           (build/records/checks/ of the copy)
                           rows fail BENCH ROW[+ROW] [CORNER]: the bench run in the copy wrote a FAIL record
                           of each ROW in build/records/BENCH.json of the copy (at CORNER, e.g. tt27)
                           A or B (alternatives on one line): the line holds when one of them holds
The copy is build/faults/NAME/ (made afresh every run); the checks run in build/faults/NAME/run/. The record
passes when every expectation holds. A patch that no longer applies to the product is a one-line error naming
the patch and the fix (edit a copy of the product the same way, `diff -u`, keep the header).
Usage: python -m galop.faults NAME|GLOB [...]   (names are the file stems in tests/faults/)
       python -m galop.faults --list
"""
import argparse
import fnmatch
import os
import re
import shlex
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

from . import BUILD, ROOT, GalopError, records, unmet

FAULTS = ROOT / "tests" / "faults"
OUT = BUILD / "faults"
MARK = "DELIBERATE TEST BUG"
SOURCES = ("galop", "cells", "spec", "tests/cases", "rtl", "flow", "docs")
_HEAD = re.compile(r"^#\s*(check|copy|run|expect):\s*(.*?)\s*$")
_LOCK = threading.Lock()        # klayout.db checks in-process one at a time


def files() -> dict:
    """{name: path} of every fault file in tests/faults/."""
    return {p.stem: p for p in sorted(FAULTS.glob("*")) if p.suffix in (".patch", ".py")}


def parse(path: Path) -> dict:
    """The header of one fault file: {'check', 'copy': [...], 'run': [...], 'expect': [[...]]}."""
    path = Path(path)
    lines = path.read_text().splitlines()
    first = lines[0] if lines else ""
    if MARK not in first.upper():
        raise GalopError(f"{path}: its first line must say '{MARK}' (every planted fault is headed as one); add it")
    h = {"check": None, "copy": [], "run": [], "expect": []}
    for ln in lines[:60]:
        m = _HEAD.match(ln)
        if not m:
            continue
        k, v = m.groups()
        if k == "check":
            h["check"] = v
        elif k == "copy":
            h["copy"] += v.split()
        elif k == "run":
            h["run"].append(v)
        else:
            h["expect"].append([alt.split() for alt in v.split(" or ")])
    if not h["check"] or not h["expect"]:
        raise GalopError(f"{path}: header needs '# check: NAME' and at least one '# expect: ...' line; add them")
    for e in (alt for line in h["expect"] for alt in line):
        if len(e) < 3 or e[0] not in ("drc", "lvs", "layout_check", "check", "rows") or e[1] not in ("fail", "pass"):
            raise GalopError(f"{path}: bad expect line '{' '.join(e)}'; use 'TOOL fail|pass PATH' "
                             "(TOOL: drc, lvs, layout_check, check, rows)")
    return h


def _copy(h: dict, path: Path, dst: Path):
    if dst.exists():
        shutil.rmtree(dst)
    dst.mkdir(parents=True)
    todo = (list(SOURCES) if path.suffix == ".patch" else []) + h["copy"]
    ign = shutil.ignore_patterns("__pycache__", "*.pyc", "*.tmp", "references")
    for rel in todo:
        optional = rel.endswith("?")
        rel = rel.rstrip("?")
        src = ROOT / rel
        if not src.exists():
            if optional:
                continue
            raise GalopError(f"{path}: '{rel}' to copy not found; build it first (its make target), then rerun")
        (dst / rel).parent.mkdir(parents=True, exist_ok=True)
        if src.is_dir():
            shutil.copytree(src, dst / rel, ignore=ign)
        else:
            shutil.copy2(src, dst / rel)


def apply_patch(path: Path, dst: Path):
    """`patch -p1` the copy; a patch that does not apply exactly (no fuzz) is a one-line GalopError."""
    base = ["patch", "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch", "-r", "-",
            "-d", str(dst), "-i", str(path)]
    for extra in (["--dry-run"], []):
        p = subprocess.run(base + extra, capture_output=True, text=True)
        if p.returncode != 0:
            why = next((ln for ln in (p.stdout + p.stderr).splitlines() if re.search(r"FAILED|can't find|malformed|"
                        r"Reversed|No file", ln)), (p.stdout + p.stderr).strip().splitlines()[-1:] or ["?"])
            why = why if isinstance(why, str) else why[0]
            raise GalopError(f"{path}: no longer applies to the product ({why.strip()}); the code it damages "
                             "changed: make the same damage in a copy of the new code and rewrite the diff "
                             "(diff -u, keep the header)")


def _fmt(s: str, dst: Path, path: Path) -> str:
    return s.replace("{py}", sys.executable).replace("{copy}", str(dst)).replace("{fault}", str(path))


def _expect(e: list, dst: Path, run: Path, path: Path):
    """(held, note) of one expectation."""
    tool, sense, target = e[0], e[1], e[2]
    want_fail = sense == "fail"
    if tool in ("drc", "lvs", "layout_check"):
        f = dst / target
        if not f.is_file():
            raise GalopError(f"{path}: {target} not written in the copy ({dst}); read the run output above")
        if tool == "drc":
            from . import drc
            c = drc.run(f, e[3] if len(e) > 3 else None, run_dir=run / "drc" / f.stem)
            n = sum(c.values())
            failed = n > 0
            note = "clean" if not n else f"{n} violations (" + ", ".join(f"{k}:{v}" for k, v in sorted(c.items())) + ")"
        elif tool == "lvs":
            from . import lvs
            r = lvs.run(f, dst / e[3] if len(e) > 3 else None, run_dir=run / "lvs" / f.stem)
            failed = not r["ok"]
            note = ("FAIL; " + "; ".join(r["why"][:4])) if failed else "PASS"
        else:
            from . import layout_check
            with _LOCK:
                r = layout_check.check(f)
            failed = bool(r["bad"])
            note = ("FAIL; " + "; ".join(r["bad"][:3])) if failed else "PASS"
        return failed == want_fail, f"{tool} {target}: {note}"
    recs = dst / "build" / "records"
    if tool == "check":
        import json
        p = recs / "checks" / (target.replace(":", "__").replace("/", "_") + ".json")
        if not p.is_file():
            raise GalopError(f"{path}: the bench in the copy wrote no check {target} ({p}); read its output above")
        r = json.loads(p.read_text())
        verdict = "FAIL" if not r["passed"] else "PASS"
        return (not r["passed"]) == want_fail, f"check {target}: {verdict} ({r.get('note', '')[:120]})"
    # rows fail BENCH ROW[+ROW] [CORNER]
    from . import spec as specmod
    rows = e[3].split("+") if len(e) > 3 else []
    corner = e[4] if len(e) > 4 else None
    got = [r for r in records.read_all(recs) if r["source"] == f"{target}.json"]
    if not got:
        raise GalopError(f"{path}: the bench in the copy wrote no records {target}.json; read its output above")
    held, notes = True, []
    for row in rows:
        rs = [r for r in got if r["row"] == row
              and (corner is None or records.corner_key(r["corner"], r["temp_c"]) == corner)]
        if not rs:
            raise GalopError(f"{path}: no {row} record at {corner or 'any corner'} in the copy's {target}.json")
        spec_row = specmod.load()[row]
        fails = [r for r in rs if r.get("invalid") or not spec_row.passes(r["measured"])]
        failed = bool(fails)
        held &= failed == want_fail
        vals = ", ".join(f"{r['measured']:.4g}" for r in rs[:3])
        notes.append(f"{row} {'FAIL' if failed else 'PASS'} ({vals})")
    return held, f"rows {target}: " + "; ".join(notes)


def run_in_patched_copy(name: str, dst: Path, code: str) -> str:
    """Tests' helper: copy the sources to dst, apply tests/faults/<name>.patch, run `code` by this Python there
    (cwd and PYTHONPATH the copy) and return its stdout; a failed run is a GalopError with its stderr tail."""
    path = FAULTS / f"{name}.patch"
    _copy(parse(path), path, dst)
    apply_patch(path, dst)
    p = subprocess.run([sys.executable, "-c", code], cwd=dst, env=dict(os.environ, PYTHONPATH=str(dst)),
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise GalopError(f"{path}: the code run in its copy failed: {p.stderr[-800:]}")
    return p.stdout


def _bench(h: dict) -> bool:
    """A fault whose copy runs a bench (its expectations read the bench's records)."""
    return any(x[0] in ("check", "rows") for line in h["expect"] for x in line)


def run_one(name: str, path: Path) -> dict:
    """Copy, damage, run, check one fault; write its check record. Returns {'name', 'check', 'ok', 'notes'}."""
    t0 = time.time()
    h = parse(path)
    dst = OUT / name
    _copy(h, path, dst)
    if path.suffix == ".patch":
        apply_patch(path, dst)
    run = dst / "run"
    run.mkdir(parents=True, exist_ok=True)
    from .pdk import env
    e = env()
    e["PYTHONPATH"] = str(dst) if path.suffix == ".patch" else str(ROOT)
    for i, cmd in enumerate(h["run"]):
        args = shlex.split(_fmt(cmd, dst, path))
        lines = []
        with open(run / f"cmd{i}.log", "w") as log:      # streamed: a bench in the copy prints its progress
            log.write(f"$ {cmd}\n")
            p = subprocess.Popen(args, cwd=dst, env=e, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for ln in p.stdout:
                log.write(ln)
                lines.append(ln.rstrip())
                if _bench(h):
                    print(f"  [{name}] {ln.rstrip()}", flush=True)
            p.wait()
        tail = " | ".join(lines[-2:])
        print(f"faults: {name}: ran `{cmd}` exit {p.returncode}: {tail[:200]}", flush=True)
        if p.returncode != 0 and not _bench(h):
            raise GalopError(f"{path}: `{cmd}` failed in the copy (exit {p.returncode}); read {run}/cmd{i}.log")
    ok, notes = True, []
    for line in h["expect"]:
        got = [_expect(ex, dst, run, path) for ex in line]
        held = any(g[0] for g in got)
        ok &= held
        notes.append(("" if held else "NOT AS EXPECTED: ") + " or ".join(g[1] for g in got))
    records.check(h["check"], ok, measured=len(notes), note=f"planted fault {path.name}: " + " | ".join(notes)[:400])
    fail_kind = any(x[1] == "fail" for line in h["expect"] for x in line)
    word = ("caught" if ok else "NOT CAUGHT") if fail_kind else ("as expected" if ok else "NOT AS EXPECTED")
    print(f"faults: {name}: {word} -> {h['check']} "
          f"({'; '.join(notes)[:300]}) [{time.time() - t0:.0f} s]", flush=True)
    return {"name": name, "check": h["check"], "ok": ok, "notes": notes}


def _subckt(lines: list, cell: str, path) -> int:
    hit = [i for i, ln in enumerate(lines) if ln.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(hit) != 1:
        raise GalopError(f"{path}: {len(hit)} '.subckt {cell}' lines (want 1); the fault names a cell the CDL "
                         "no longer has: update the fault script")
    return hit[0]


def cdl_swap_ports(path, cell: str, p: str, q: str) -> str:
    """Swap ports p and q in the .subckt line of `cell` in a CDL copy (a deliberate test bug). In a SUB-cell the
    parent's instances then connect the wrong nets; in the top cell's own line the pins pair by name and LVS
    still matches (not a fault). Returns the new line."""
    path = Path(path)
    lines = path.read_text().splitlines()
    i = _subckt(lines, cell, path)
    f = lines[i].split()
    for n in (p, q):
        if f[2:].count(n) != 1:
            raise GalopError(f"{path}: port {n} not (once) on the .subckt {cell} line; update the fault script")
    a, b = f.index(p), f.index(q)
    f[a], f[b] = f[b], f[a]
    lines[i] = " ".join(f)
    path.write_text("\n".join(lines) + "\n")
    return lines[i]


def cdl_scale(path, cell: str, dev: str, param: str, rel: float) -> tuple:
    """Device `dev` of `cell` in a CDL copy: its `param` (w or l, SI suffix kept) times (1 + rel), written with
    12 significant digits (a deliberate test bug). Returns (old text, new text)."""
    path = Path(path)
    lines = path.read_text().splitlines()
    i = _subckt(lines, cell, path)
    j = next((k for k in range(i + 1, len(lines)) if lines[k].split()[:1] == [dev]
              or lines[k].lower().startswith(".ends")), None)
    if j is None or lines[j].lower().startswith(".ends"):
        raise GalopError(f"{path}: no device {dev} in .subckt {cell}; update the fault script")
    m = re.search(rf"\b{param}=([0-9.eE+-]+)([a-zA-Z]?)", lines[j])
    if not m:
        raise GalopError(f"{path}: device {dev} has no {param}=; update the fault script")
    new = f"{float(m.group(1)) * (1 + rel):.12g}{m.group(2)}"
    lines[j] = lines[j][:m.start(1)] + new + lines[j][m.end(2):]
    path.write_text("\n".join(lines) + "\n")
    return m.group(1) + m.group(2), new


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("names", nargs="*", help="fault names or globs (stems of tests/faults/*)")
    ap.add_argument("--list", action="store_true")
    a = ap.parse_args(argv)
    allf = files()
    if a.list:
        for n, p in allf.items():
            print(f"{n}: {parse(p)['check']}")
        return 0
    todo = []
    for pat in a.names:
        hit = [n for n in allf if fnmatch.fnmatch(n, pat)]
        if not hit:
            print(f"error: tests/faults/: no fault matches '{pat}'; see `python -m galop.faults --list`")
            return 2
        todo += [n for n in hit if n not in todo]
    if not todo:
        print("error: name at least one fault; see `python -m galop.faults --list`")
        return 2
    from concurrent.futures import ThreadPoolExecutor
    # a bench in a copy runs its own pool of GALOP_JOBS ngspice workers: benches one at a time; the layout and
    # CDL faults (one single-threaded tool run each) GALOP_JOBS at once
    bench = [n for n in todo if _bench(parse(allf[n]))]
    jobs = max(1, min(len(todo), int(os.environ.get("GALOP_JOBS", "2"))))
    print(f"faults: {len(todo)} planted fault(s) ({len(bench)} bench runs one at a time, the others {jobs} at "
          f"once): {' '.join(todo)}", flush=True)
    with ThreadPoolExecutor(jobs) as ex, ThreadPoolExecutor(1) as ex1:
        futs = {n: (ex1 if n in bench else ex).submit(run_one, n, allf[n]) for n in todo}
    bad, errors = [], 0
    for n, f in futs.items():
        try:
            r = f.result()
        except GalopError as e:
            print(f"error: {e}", flush=True)
            try:
                records.check(parse(allf[n])["check"], False, note=f"error: {str(e)[:200]}")
            except GalopError:
                pass
            errors += 1
            continue
        if not r["ok"]:
            bad.append(r["check"])
    if bad:
        print("faults: NOT as expected: " + ", ".join(bad))
    rc = unmet.gate(bad, who="faults")
    return 2 if errors else rc


if __name__ == "__main__":
    sys.exit(main())
