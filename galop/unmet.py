"""The unmet list (spec/unmet.csv): the one place a miss may stand, checked against this build's records.

Three committed tables meet here:
- spec/spec.csv, the brief's ten rows (frozen). Every row is required at the brief's corners (REQUIRED_CORNERS:
  typical plus SS and FF at 0 and 85 C) in both views (schematic and extracted: every block is laid out);
  tile_area has one cell, corner '-' and view '-' (the bounding box of the laid-out tile).
- spec/scope.csv, every item of the brief (cells, views, benches, planted faults, phase-2 items) with the make
  target that builds it, the form that runs it (ci: `make test`; full: only `make`), and its proof: the
  records that show it is built and working (`check:NAME` must PASS; `rows:BENCH:ROW[+ROW]@CORNER[+CORNER]/VIEW`
  must exist in build/records/BENCH.json: their verdict is the row's own).
- spec/unmet.csv, what is not met yet: a (row, corner, view) without a PASS record, or a scope item not proven.

`python -m galop.unmet --form ci|full` prints the list (with this build's figure beside the listed best), then
the sign-off table, and exits 1 naming each violation of the four rules:
  1. a FAIL (row record or check) that is not on the list;
  2. a listed (row, corner, view) that now has a PASS record (take it off);
  3. a required (row, corner, view) or a scope item that is neither proven nor listed;
  4. a listed item that now produces its records (built: take it off, or list the figure it misses by);
  5. a row record that holds no finite number (NaN, inf, null, text): no measurement, so neither a PASS nor a
     listed miss (issue 22; galop.records.read_all marks it, galop.spec.Row never passes it).
In the ci form, a required cell or a full-form item that `make test` does not run counts as proven only by the
committed full-run summary (docs/signoff_full.json, written by `make`) made from the same design sources
(same hash); otherwise it must be on the list. There is no PENDING: a cell is PASS, listed, or an error.
"""
import argparse
import csv
import hashlib
import json
import sys
from pathlib import Path

from . import ROOT, SPEC, GalopError
from . import records as recmod
from . import spec as specmod

UNMET = SPEC / "unmet.csv"
SCOPE = SPEC / "scope.csv"
FULL_SUMMARY = ROOT / "docs" / "signoff_full.json"
UNMET_COLUMNS = ["item", "kind", "corner", "view", "best", "attempts", "note"]
SCOPE_COLUMNS = ["item", "kind", "target", "form", "proof", "note"]
KINDS = ("row", "cell", "view", "bench", "fault", "phase2")
REQUIRED_CORNERS = ("tt27", "ss0", "ss85", "ff0", "ff85")
ROW_VIEWS = ("schematic", "extracted")
#: design sources whose hash ties a full-run summary to the design it ran on
DESIGN_SOURCES = ("cells", "galop", "rtl", "flow", "spec/spec.csv", "tests/cases")


def required_cells(rows: dict) -> list:
    """[(row, corner, view)] every spec row must PASS at (or list)."""
    out = []
    for name in rows:
        if name == "tile_area":
            out.append((name, "-", "-"))
            continue
        out += [(name, c, v) for v in ROW_VIEWS for c in REQUIRED_CORNERS]
    return out


def _read_csv(path: Path, columns: list, what: str) -> list:
    if not path.is_file():
        raise GalopError(f"{path}: {what} missing; restore it from git")
    with open(path, newline="") as f:
        rd = csv.reader(f)
        header = next(rd, None)
        if header != columns:
            raise GalopError(f"{path}:1: header must be {','.join(columns)}; fix the table header")
        out = []
        for n, rec in enumerate(rd, start=2):
            if not rec or not any(x.strip() for x in rec):
                continue
            if len(rec) != len(columns):
                raise GalopError(f"{path}:{n}: {len(rec)} fields, expected {len(columns)}; fix the row")
            d = {k: v.strip() for k, v in zip(columns, rec)}
            d["line"] = n
            out.append(d)
    return out


def load_scope(path: Path = SCOPE) -> dict:
    out = {}
    for d in _read_csv(Path(path), SCOPE_COLUMNS, "scope table"):
        where = f"{path}:{d['line']}"
        if d["kind"] not in KINDS or d["kind"] == "row":
            raise GalopError(f"{where}: kind '{d['kind']}' must be one of cell, view, bench, fault, phase2; fix the row")
        if d["form"] not in ("ci", "full"):
            raise GalopError(f"{where}: form '{d['form']}' must be ci or full; fix the row")
        if d["item"] in out:
            raise GalopError(f"{where}: duplicate item '{d['item']}'; keep one line per item")
        d["proofs"] = [parse_proof(p, where) for p in d["proof"].split()]
        out[d["item"]] = d
    return out


def parse_proof(tok: str, where: str) -> tuple:
    """'check:NAME' -> ('check', NAME); 'rows:line32:A+B@tt27+ss0/schematic' -> ('rows', [(line32, A, tt27,
    schematic), ...]): records of bench line32 (build/records/line32.json). The bench is named because two
    benches may record one row (the line and the combiner both record channel_centre)."""
    if tok.startswith("check:"):
        return ("check", tok[len("check:"):])
    parts = tok.split(":")
    if len(parts) == 3 and parts[0] == "rows" and "@" in parts[2] and "/" in parts[2]:
        bench = parts[1]
        names, rest = parts[2].split("@", 1)
        corners, view = rest.rsplit("/", 1)
        return ("rows", [(bench, n, c, view) for n in names.split("+") for c in corners.split("+")])
    raise GalopError(f"{where}: proof '{tok}' must be check:NAME or rows:BENCH:ROW[+ROW]@CORNER[+CORNER]/VIEW; "
                     "fix the row")


def load_unmet(rows: dict, scope: dict, path: Path = UNMET) -> dict:
    """{key: entry}; key (row, corner, view) for kind row, the item name otherwise."""
    out = {}
    cells = set(required_cells(rows))
    for d in _read_csv(Path(path), UNMET_COLUMNS, "unmet list"):
        where = f"{path}:{d['line']}"
        if d["kind"] not in KINDS:
            raise GalopError(f"{where}: kind '{d['kind']}' must be one of {', '.join(KINDS)}; fix the row")
        if not d["best"]:
            raise GalopError(f"{where}: 'best' is empty; give the best figure with its unit, or 'not built'")
        if d["kind"] == "row":
            if d["item"] not in rows:
                raise GalopError(f"{where}: '{d['item']}' is not a row of spec/spec.csv; fix the item")
            key = (d["item"], d["corner"], d["view"])
            if key not in cells:
                raise GalopError(f"{where}: {d['item']} {d['corner']}/{d['view']} is not a required cell "
                                 f"(corners {', '.join(REQUIRED_CORNERS)}, views {', '.join(ROW_VIEWS)}); fix the row")
        else:
            if d["item"] not in scope:
                raise GalopError(f"{where}: '{d['item']}' is not an item of spec/scope.csv; add it there or fix the name")
            if d["kind"] != scope[d["item"]]["kind"]:
                raise GalopError(f"{where}: kind '{d['kind']}' differs from spec/scope.csv ('{scope[d['item']]['kind']}')")
            key = d["item"]
        if key in out:
            raise GalopError(f"{where}: duplicate entry {key}; keep one line per item")
        out[key] = d
    return out


#: Monte Carlo rows and the runs their sign-off needs (issue 16: schematic 20 at tt/27 C and 10 at the other
#: corners; extracted 40 at tt/27 C by `make pex-mc`, 10 elsewhere). A PASS on fewer runs is INDICATIVE: it
#: neither proves the cell nor takes it off the list; a FAIL on any number of runs is a FAIL.
MC_ROWS = ("edge_mismatch", "edge30_error")


def mc_runs_required(row: str, corner: str, view: str) -> int:
    if row not in MC_ROWS:
        return 0
    if corner == "tt27":
        return 40 if view == "extracted" else 20
    return 10


def holds_fail(entry: dict, rows: dict = None) -> bool:
    """Whether a listed entry of spec/unmet.csv holds a FAIL of its cell (issue 23). For a Monte Carlo row (MC_ROWS)
    the list must hold the FAIL explicitly: its best figure is a number that itself fails the row's limit (e.g.
    '9.41 td'). An indicative pass ('1.787 % (indicative)': fewer runs than mc_runs_required, e.g. the line's CI
    form on 3 dies), a passing figure, or no figure ('not run ...') holds no FAIL: that cell FAILing fails the
    bench's gate, the unmet check and shows as FAIL (not FAIL*) in the sign-off table until the list gives the
    figure. Every other entry holds its cell's FAIL as before. A FAIL on few runs needs no more runs:
    - edge30_error is the worst over the dies, and the dies are fixed seeds from 1: the CI form's seeds 1..3 are
      among the sign-off's 1..20 at the same code, so the sign-off worst is >= the CI worst: a CI FAIL IS the
      sign-off's FAIL, with no statistics involved;
    - edge_mismatch is the pooled sample sigma s of N dies x 29 stage delays (nu = 28 N degrees of freedom), the
      same estimator sign-off compares with the limit L on 20 dies (no confidence bound there either). On 3 dies
      (nu 84) its one-sided 95 % interval is sigma > s sqrt(nu / chi2_0.95(nu)) = 0.889 s, so s > 2.25 % shows
      sigma > 2 % with 95 % confidence, and s just above L is a FAIL of the row's own estimator that only more
      runs could turn (their seeds 4..20 pooled with 1..3), never a pass shown."""
    import re
    if entry.get("kind") != "row" or entry.get("item") not in MC_ROWS:
        return True
    best = entry.get("best", "")
    m = re.match(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", best)
    if "indicative" in best.lower() or not m:
        return False
    rows = rows or specmod.load()
    return not rows[entry["item"]].passes(float(m.group(1)))


def cell_status(recs: list, rows: dict) -> dict:
    """{(row, cornerkey, view): {'status': PASS|INDICATIVE|FAIL, 'worst': record}} over every record of the
    build: a cell FAILs if any of its records fails (a row measured by two benches must pass in both);
    'worst' is the record with the smallest margin (an invalid record counts as the worst). A passing Monte
    Carlo row on fewer runs than mc_runs_required is INDICATIVE."""
    out = {}
    for r in recs:
        if r["row"] not in rows:
            raise GalopError(f"build/records/{r.get('source', '?')}: record for unknown row '{r['row']}'; "
                             "use a row name from spec/spec.csv")
        row = rows[r["row"]]
        key = (r["row"], recmod.corner_key(r["corner"], r["temp_c"]), r["view"])
        m = float("-inf") if r.get("invalid") else row.margin(r["measured"])  # -inf for no finite number
        short = r.get("mc_runs", 0) < mc_runs_required(*key)
        cur = out.get(key)
        if cur is None:
            out[key] = cur = dict(worst=r, margin=m, short=False)
        elif m < cur["margin"]:
            cur.update(worst=r, margin=m)
        cur["short"] |= short
    for v in out.values():
        v["status"] = "FAIL" if not v["margin"] >= 0 else ("INDICATIVE" if v["short"] else "PASS")
    return out


def design_hash(root: Path = ROOT) -> str:
    """sha256 over the design sources (DESIGN_SOURCES), file names and contents, sorted."""
    h = hashlib.sha256()
    for src in DESIGN_SOURCES:
        p = root / src
        files = sorted(x for x in p.rglob("*") if x.is_file()) if p.is_dir() else ([p] if p.is_file() else [])
        for f in files:
            if "__pycache__" in f.parts or f.suffix in (".pyc", ".png"):
                continue
            h.update(str(f.relative_to(root)).encode() + b"\0" + f.read_bytes() + b"\0")
    return h.hexdigest()


def load_full_summary(path: Path = FULL_SUMMARY) -> dict:
    """The committed full-run summary if it was made from the current design sources, else {}."""
    if not Path(path).is_file():
        return {}
    try:
        s = json.loads(Path(path).read_text())
    except json.JSONDecodeError as e:
        raise GalopError(f"{path}: not valid JSON ({e.msg}); rerun `make` to rewrite it") from None
    return s if s.get("design_hash") == design_hash() else {}


def bench_cells(recs: list) -> set:
    """{(bench, row, cornerkey, view)} present in this build (bench: the records file's stem)."""
    return {(Path(r.get("source", "?")).stem, r["row"], recmod.corner_key(r["corner"], r["temp_c"]), r["view"])
            for r in recs}


def proven(item: dict, cells: set, checks: dict) -> tuple:
    """(all proofs present, any proof present, what is missing) for one scope item; cells from bench_cells."""
    missing, present = [], 0
    for kind, what in item["proofs"]:
        if kind == "check":
            c = checks.get(what)
            if c is not None:
                present += 1
            if c is None or not c["passed"]:
                missing.append(f"check {what} " + ("not run" if c is None else "FAILED"))
        else:
            for key in what:
                if key in cells:
                    present += 1
                else:
                    missing.append(f"no {key[1]} record of {key[0]} at {key[2]}/{key[3]}")
    return (not missing and bool(item["proofs"])), present > 0, missing


def evaluate(form: str, rows: dict, scope: dict, unmet: dict, recs: list, checks: dict, full: dict = None) -> dict:
    """Apply the five rules; return {'errors': [...], 'cells': ..., 'items': ...}."""
    full = full or {}
    errs = []
    cells = cell_status(recs, rows)
    full_cells = {tuple(k.split("|")): v for k, v in full.get("cells", {}).items()}
    full_items = set(full.get("proven_items", []))
    # checks that belong to no scope item: a verdict nobody reads
    owned = {w for it in scope.values() for k, w in it["proofs"] if k == "check"}
    for name, c in checks.items():
        if name not in owned:
            errs.append(f"check {name} (build/records/checks/{c['source']}) proves no item of spec/scope.csv; add it there")
    # a record that holds no finite number is no measurement: neither a PASS nor a listed miss (issue 22)
    for r in recs:
        if r.get("nonfinite") is not None:
            errs.append(f"{r['row']} {recmod.corner_key(r['corner'], r['temp_c'])}/{r['view']}: record "
                        f"{r.get('index', '?')} of build/records/{r.get('source', '?')} holds measured = "
                        f"{r['nonfinite']}, not a finite number: no measurement, neither a PASS nor a listed miss; "
                        "rerun its bench and read its log")
    # rows
    req = required_cells(rows)
    for key, st in sorted(cells.items()):
        listed = key in unmet
        w = st["worst"]
        if st["status"] == "FAIL" and not (listed and holds_fail(unmet[key], rows)):
            errs.append(f"{key[0]} {key[1]}/{key[2]}: FAIL ({specmod.fmt(w['measured'])} {rows[key[0]].unit}, limit "
                        f"{rows[key[0]].direction}{rows[key[0]].limit:g}, {w.get('source', '?')}) is not on spec/unmet.csv"
                        + (f" (listed as '{unmet[key]['best']}', which is no FAIL figure: list the FAIL figure)"
                           if listed else ""))
        if st["status"] == "PASS" and listed:
            errs.append(f"{key[0]} {key[1]}/{key[2]}: now PASS ({specmod.fmt(w['measured'])} {rows[key[0]].unit}); "
                        "take it off spec/unmet.csv")
    for key in req:
        if key in unmet or cells.get(key, {}).get("status") in ("PASS", "FAIL"):
            continue
        if form == "ci" and full_cells.get(key) == "PASS":
            continue
        ind = cells.get(key, {}).get("status") == "INDICATIVE"
        errs.append(f"{key[0]} {key[1]}/{key[2]}: " + (f"only an INDICATIVE pass (fewer Monte Carlo runs than "
                    f"{mc_runs_required(*key)})" if ind else "no PASS record") + f" in this build ({form} form)"
                    + (" nor in a current docs/signoff_full.json" if form == "ci" else "")
                    + " and not on spec/unmet.csv")
    # scope items
    items = {}
    present = bench_cells(recs)
    for name, it in scope.items():
        ok, any_, missing = proven(it, present, checks)
        items[name] = dict(proven=ok, missing=missing)
        listed = name in unmet
        runs_here = form == "full" or it["form"] == "ci"
        if listed:
            if ok:
                errs.append(f"{name}: proven in this build ({it['target']}); take it off spec/unmet.csv")
            elif any_ and unmet[name]["best"].lower() == "not built":
                errs.append(f"{name}: listed as 'not built' but now produces records ({it['target']}); list what "
                            "it misses by, or take it off spec/unmet.csv")
            continue
        if ok:
            continue
        if runs_here:
            errs.append(f"{name} ({it['kind']}, {it['target']}): not proven ({'; '.join(missing)}) and not on spec/unmet.csv")
        elif name not in full_items:
            errs.append(f"{name} ({it['kind']}, {it['target']}, full form): not run by make test, not proven by a "
                        "current docs/signoff_full.json, and not on spec/unmet.csv")
    # checks that FAIL: their item must be listed (already an error above if not: not proven and not listed)
    return dict(errors=errs, cells=cells, items=items)


def print_list(unmet: dict, rows: dict, cells: dict, items: dict) -> None:
    print(f"UNMET LIST (spec/unmet.csv): {len(unmet)} entries; no release is cut while it holds an entry that "
          "is not proven out of reach (analysis + three recorded attempts)")
    print(f"  {'item':28s} {'kind':6s} {'corner':6s} {'view':10s} {'listed best':28s} {'this build':22s} attempts")
    for key, d in sorted(unmet.items(), key=lambda kv: (kv[1]["kind"] != "row", str(kv[0]))):
        if d["kind"] == "row":
            st = cells.get(key)
            now = "not run" if st is None else f"{specmod.fmt(st['worst']['measured'])} {rows[key[0]].unit} {st['status']}"
        else:
            it = items.get(d["item"], {})
            now = "proven" if it.get("proven") else "not proven"
        print(f"  {d['item']:28s} {d['kind']:6s} {d['corner']:6s} {d['view']:10s} {d['best'][:28]:28s} {now[:22]:22s} "
              f"{d['attempts'] or '-'}")
    by_kind = {}
    for d in unmet.values():
        by_kind[d["kind"]] = by_kind.get(d["kind"], 0) + 1
    print("unmet: " + ", ".join(f"{n} {k}" for k, n in sorted(by_kind.items())) + f" ({len(unmet)} in all)")


def write_full_summary(ev: dict, path: Path = FULL_SUMMARY) -> Path:
    cells = {"|".join(k): v["status"] for k, v in ev["cells"].items()}
    s = dict(design_hash=design_hash(), cells=cells,
             proven_items=sorted(n for n, v in ev["items"].items() if v["proven"]))
    Path(path).write_text(json.dumps(s, indent=1, sort_keys=True))
    return Path(path)


def unlisted(failed_checks=(), failed_cells=()) -> list:
    """The failures a bench or check found that spec/unmet.csv does not hold (what makes it exit 1).
    failed_checks: check names; failed_cells: (row, cornerkey, view). A check is held when the scope item it
    proves is listed. Used by every bench and check so that `make test` runs on past a listed miss and stops
    at an unlisted one."""
    rows = specmod.load()
    scope = load_scope()
    listed = load_unmet(rows, scope)
    out = []
    for name in failed_checks:
        owners = [n for n, it in scope.items() if ("check", name) in it["proofs"]]
        if not owners or not all(o in listed for o in owners):
            out.append(f"check {name}" + ("" if owners else " (proves no item of spec/scope.csv)"))
    for key in failed_cells:
        if tuple(key) not in listed or not holds_fail(listed[tuple(key)], rows):
            out.append(f"{key[0]} {key[1]}/{key[2]}" + (" (listed without its FAIL figure)"
                                                       if tuple(key) in listed else ""))
    return out


def gate(failed_checks=(), failed_cells=(), who="") -> int:
    """Print which failures are listed and which are not; 1 if any is not on spec/unmet.csv, else 0."""
    failed_checks, failed_cells = list(failed_checks), list(failed_cells)
    if not failed_checks and not failed_cells:
        return 0
    try:
        bad = unlisted(failed_checks, failed_cells)
    except GalopError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    n = len(failed_checks) + len(failed_cells)
    print(f"{who}: {n} failure(s), {n - len(bad)} held by spec/unmet.csv" +
          (f"; NOT on the list: {', '.join(bad)}" if bad else ""), flush=True)
    return 1 if bad else 0


def check_name(kind: str, gds, expect_fail: bool = False) -> str:
    """Check name of a layout verdict: 'drc:galop_line32', or for a planted fault (a GDS under
    build/gds/fault/) 'fault:drc:spacing/galop_delay_cell'."""
    from . import BUILD
    p = Path(gds).resolve().with_suffix("")
    try:
        tag = str(p.relative_to((BUILD / "gds").resolve()))
    except ValueError:
        tag = p.name
    if tag.startswith("fault/"):
        tag = tag[len("fault/"):]
    return ("fault:" if expect_fail else "") + f"{kind}:{tag.lower()}"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--form", choices=("ci", "full"), default="ci")
    ap.add_argument("--records", default=None, help="records folder (default build/records)")
    ap.add_argument("--unmet", default=str(UNMET))
    ap.add_argument("--scope", default=str(SCOPE))
    ap.add_argument("--spec", default=None)
    ap.add_argument("--write-full", action="store_true", help="full form: write docs/signoff_full.json")
    ap.add_argument("--no-signoff", action="store_true", help="do not print the sign-off table")
    ap.add_argument("--draft", action="store_true",
                    help="print draft spec/unmet.csv lines for what this build leaves unmet (to edit and commit)")
    a = ap.parse_args(argv)
    from . import signoff
    try:
        rows = specmod.load(a.spec) if a.spec else specmod.load()
        scope = load_scope(Path(a.scope))
        unmet = load_unmet(rows, scope, Path(a.unmet))
        rd = Path(a.records) if a.records else None
        recs, checks = recmod.read_all(rd), recmod.read_checks(rd)
        full = load_full_summary() if a.form == "ci" else {}
        ev = evaluate(a.form, rows, scope, unmet, recs, checks, full)
    except GalopError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if a.draft:
        print(",".join(UNMET_COLUMNS))
        for key in required_cells(rows):
            st = ev["cells"].get(key)
            if st and st["status"] == "PASS":
                continue
            old = unmet.get(key, {})
            best = (f"{specmod.fmt(st['worst']['measured'])} {rows[key[0]].unit}" + (" (indicative)" if st["status"] == "INDICATIVE" else "")
                    if st else old.get("best", "not run"))
            print(",".join([key[0], "row", key[1], key[2], best, old.get("attempts", ""), old.get("note", "")]))
        for name, it in scope.items():
            if not ev["items"][name]["proven"]:
                old = unmet.get(name, {})
                print(",".join([name, it["kind"], "-", "-", old.get("best", "not built" if it["target"] == "-" else "not run"),
                                old.get("attempts", ""), old.get("note", "")]))
        return 0
    print_list(unmet, rows, ev["cells"], ev["items"])
    if not a.no_signoff:
        print()
        signoff.print_report(signoff.build_report(rows, recs, unmet))
    if a.form == "full" and a.write_full and not ev["errors"]:
        print(f"wrote {write_full_summary(ev)}")
    for e in ev["errors"]:
        print(f"UNMET-LIST ERROR: {e}")
    n = len(ev["errors"])
    print(f"unmet-list check ({a.form} form): " + ("PASS" if not n else f"{n} error(s)"))
    return 1 if ev["errors"] else 0


if __name__ == "__main__":
    sys.exit(main())
