"""Review cases run against this build (the cases under ../shared/cases that issues name; committed copies in
tests/fixtures/ are used where shared/ is not beside the clone).

c-gate-nonfinite (issue 22): a row record whose measured value is not a finite number (NaN, Infinity) is no
measurement. Each case file is added ON ITS OWN to a copy of this build's records (build/records, after the
benches of `make test` wrote them), and `galop.unmet --form ci` must then exit non-zero and name the record
("not a finite number"). Run only when the unmet-list check of the unchanged records passes: the case shows the
check turns on the planted record, not on something else. Exit 1 naming the case file when the check passes it.

Usage: python -m galop.review_cases [--records DIR] [--shared DIR]
"""
import argparse
import contextlib
import io
import shutil
import sys
from pathlib import Path

from . import BUILD, ROOT, GalopError
from . import unmet

FIXTURES = ROOT / "tests" / "fixtures"


def case_dir(name: str, shared: Path) -> Path:
    for d in (Path(shared) / "cases" / name, FIXTURES / name):
        if d.is_dir():
            return d
    raise GalopError(f"{Path(shared) / 'cases' / name}: review case not found (nor in tests/fixtures/{name}); "
                     "put shared/ beside the clone or restore the fixture from git")


def _unmet(rec_dir: Path) -> tuple:
    out = io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(out):
        rc = unmet.main(["--form", "ci", "--records", str(rec_dir), "--no-signoff"])
    return rc, out.getvalue()


def nonfinite(records: Path, shared: Path) -> list:
    """[(case file, ok, what)]: each c-gate-nonfinite file on its own among this build's records."""
    src = case_dir("c-gate-nonfinite", shared)
    files = sorted(src.glob("records_*.json"))
    if not files:
        raise GalopError(f"{src}: no records_*.json case files; restore the case")
    rc0, out0 = _unmet(records)
    if rc0 != 0:
        return [(str(src), False, "the unmet-list check of this build's own records fails already "
                 f"(exit {rc0}); the case needs a build whose check passes: fix that first")]
    res = []
    for f in files:
        work = BUILD / "review_cases" / "c-gate-nonfinite" / f.stem
        if work.exists():
            shutil.rmtree(work)
        shutil.copytree(records, work)
        shutil.copy(f, work / f"zz_case_{f.name}")
        rc, out = _unmet(work)
        named = [l for l in out.splitlines() if "UNMET-LIST ERROR" in l and "not a finite number" in l
                 and f"zz_case_{f.name}" in l]
        ok = rc != 0 and bool(named)
        res.append((f.name, ok, named[0].strip() if named else f"exit {rc}, no error names the record"))
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--records", default=str(BUILD / "records"))
    ap.add_argument("--shared", default=str(ROOT.parent / "shared"))
    a = ap.parse_args(argv)
    try:
        res = nonfinite(Path(a.records), Path(a.shared))
    except GalopError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    bad = 0
    for name, ok, what in res:
        print(f"review case c-gate-nonfinite {name}: " + ("FAILS the unmet-list check as it must" if ok else
              "NOT CAUGHT") + f" ({what})")
        bad += not ok
    print(f"review-cases: {len(res) - bad} passed, {bad} failed")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
