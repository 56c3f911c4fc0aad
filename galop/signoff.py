"""Sign-off report: every record of every spec row, with limit, brief figure, margin, corner and view.

Reads build/records/*.json, writes build/signoff/report.json and prints a table. Status per record is
PASS or FAIL against our limit (an 'invalid' record FAILs whatever its value); a FAIL whose (row, corner,
view) stands on spec/unmet.csv is printed as "FAIL*" (listed). There is no PENDING: which required cells
have no record, and whether that is allowed, is galop.unmet's question (`make test` ends with both).
Exit code 1 on any FAIL that is not listed (`python -m galop.signoff`).
"""
import argparse
import json
import sys
from pathlib import Path

from . import BUILD, GalopError
from . import spec as specmod
from .records import read_all


def build_report(rows: dict, recs: list, unmet: dict = None) -> list:
    from .records import corner_key
    unmet = unmet or {}
    out = []
    for r in recs:
        if r["row"] not in rows:
            raise GalopError(f"build/records/{r.get('source', '?')}: record for unknown row '{r['row']}'; "
                             "use a row name from spec/spec.csv")
        row = rows[r["row"]]
        ok = row.passes(r["measured"]) and not r.get("invalid")
        key = (row.name, corner_key(r["corner"], r["temp_c"]), r["view"])
        from .unmet import holds_fail, mc_runs_required
        listed = key in unmet and holds_fail(unmet[key], rows)   # a Monte Carlo FAIL is held only with its figure (issue 23)
        short = ok and r.get("mc_runs", 0) < mc_runs_required(*key)
        note = r.get("note", "") + (f" INVALID: {r['invalid']}" if r.get("invalid") else "")
        out.append(dict(row=row.name, corner=r["corner"], temp_c=r["temp_c"], view=r["view"],
                        measured=r["measured"], limit=row.limit, brief=row.brief, unit=row.unit,
                        direction=row.direction, margin=row.margin(r["measured"]),
                        status=("PASS~" if short else "PASS") if ok else ("FAIL*" if listed else "FAIL"), note=note,
                        source=r.get("source", "")))
    order = list(rows)
    out.sort(key=lambda d: (order.index(d["row"]), d["view"], str(d["corner"]), str(d["temp_c"])))
    return out


def print_report(rep: list) -> None:
    print(f"{'row':17s} {'corner':7s} {'T/C':>4s} {'view':10s} {'measured':>10s} {'limit':>10s} "
          f"{'margin':>9s} {'unit':5s} status  brief")
    for d in rep:
        m = specmod.fmt(d["measured"])
        g = "-" if d["margin"] is None else f"{d['margin']:+.3g}"
        t = "-" if d["temp_c"] is None else str(d["temp_c"])
        lim = f"{d['direction']}{d['limit']:g}"
        print(f"{d['row']:17s} {d['corner']:7s} {t:>4s} {d['view']:10s} {m:>10s} {lim:>10s} {g:>9s} "
              f"{d['unit']:5s} {d['status']:7s} {d['brief']}" + (f"  [{d['note']}]" if d['note'] else ""))
    n = {s: sum(1 for d in rep if d["status"] == s) for s in ("PASS", "PASS~", "FAIL", "FAIL*")}
    print(f"sign-off: {len(rep)} records: {n['PASS']} PASS, {n['PASS~']} indicative PASS (PASS~: fewer Monte Carlo "
          f"runs than the row needs), {n['FAIL*']} FAIL on the unmet list (FAIL*), {n['FAIL']} FAIL not on it")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--records", default=None, help="records folder (default build/records)")
    ap.add_argument("--spec", default=None, help="spec table (default spec/spec.csv)")
    ap.add_argument("--out", default=str(BUILD / "signoff" / "report.json"))
    ap.add_argument("--unmet", default=None, help="unmet list (default spec/unmet.csv)")
    a = ap.parse_args(argv)
    from . import unmet as unmetmod
    try:
        rows = specmod.load(a.spec) if a.spec else specmod.load()
        listed = unmetmod.load_unmet(rows, unmetmod.load_scope(), Path(a.unmet) if a.unmet else unmetmod.UNMET)
        rep = build_report(rows, read_all(Path(a.records) if a.records else None), listed)
    except GalopError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    keep = ("row", "corner", "temp_c", "view", "measured", "limit", "brief", "unit", "status", "source")
    out.write_text(json.dumps([{k: d[k] for k in keep} for d in rep], indent=1))
    print_report(rep)
    return 1 if any(d["status"] == "FAIL" for d in rep) else 0


if __name__ == "__main__":
    sys.exit(main())
