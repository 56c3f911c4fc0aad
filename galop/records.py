"""Measurement records: what every bench and check writes for the sign-off report and the unmet list.

Two kinds, both under build/records/:
- a row record {row, corner, temp_c, view, measured, note[, invalid][, mc_runs]}: a figure of a spec row (spec/spec.csv)
  at one corner and view; benches write lists of them to build/records/<bench>.json. `invalid` (a reason)
  makes the record FAIL whatever its value: e.g. more Monte Carlo seeds failed their operating point than the
  bench's fixed exclusion count allows, so the figure is not a measurement of the whole population.
- a check record {check, passed, measured, note}: a verdict that is not a spec row (DRC clean, LVS PASS, a
  planted fault caught, a layout check), one file per check in build/records/checks/<check>.json. The scope
  table (spec/scope.csv) names the checks that prove each item of the brief.
galop.unmet joins both with spec/unmet.csv (the one place a miss may stand).
"""
import json
import math
import re
from pathlib import Path

from . import BUILD, GalopError
from .pdk import MOS_CORNERS
from .spec import is_measurement

VIEWS = ("schematic", "extracted", "-")
REC_DIR = BUILD / "records"
_CHECK = re.compile(r"^[a-z0-9_]+(:[a-z0-9_./-]+)+$")


def corner_key(corner, temp_c) -> str:
    """'tt27', 'ss0', 'ff85'; '-' for a row without a corner (tile_area)."""
    return "-" if corner == "-" else f"{corner}{int(temp_c)}"


def record(row, corner, temp_c, measured, view="schematic", note="", invalid="", mc_runs=None):
    """One row record. mc_runs: the Monte Carlo runs behind a Monte Carlo row's figure (galop.unmet compares
    it with the row's required count: a PASS on fewer runs is indicative, a FAIL is a FAIL)."""
    if corner not in MOS_CORNERS and corner not in ("mc", "-"):
        raise GalopError(f"record for {row}: unknown corner '{corner}'; use one of {', '.join(MOS_CORNERS)} or mc")
    if view not in VIEWS:
        raise GalopError(f"record for {row}: unknown view '{view}'; use schematic, extracted or -")
    if measured is None or isinstance(measured, bool) or not math.isfinite(float(measured)):
        raise GalopError(f"record for {row} at {corner}/{temp_c}C: no finite measurement (a simulation "
                         "did not converge or a measure failed); rerun the bench and read its log")
    r = dict(row=row, corner=corner, temp_c=temp_c, view=view, measured=float(measured), note=note)
    if invalid:
        r["invalid"] = str(invalid)
    if mc_runs is not None:
        r["mc_runs"] = int(mc_runs)
    return r


def write(bench: str, recs: list, rec_dir: Path = None) -> Path:
    d = Path(rec_dir or REC_DIR)
    d.mkdir(parents=True, exist_ok=True)
    p = d / f"{bench}.json"
    p.write_text(json.dumps(recs, indent=1))
    return p


def check(name: str, passed: bool, measured=None, note: str = "", rec_dir: Path = None) -> dict:
    """Write one check record (overwrites the previous verdict of the same check). name: lower case,
    ':'-separated, e.g. 'drc:galop_line32', 'fault:line_starve_half_width'."""
    if not _CHECK.match(name):
        raise GalopError(f"check name '{name}': use lower-case words joined by ':' (e.g. drc:galop_line32)")
    d = Path(rec_dir or REC_DIR) / "checks"
    d.mkdir(parents=True, exist_ok=True)
    r = dict(check=name, passed=bool(passed), measured=measured, note=note)
    (d / (name.replace(":", "__").replace("/", "_") + ".json")).write_text(json.dumps(r, indent=1))
    return r


def read_all(rec_dir: Path = None) -> list:
    """Every row record under rec_dir (default build/records), each with 'source' (its file)."""
    d = Path(rec_dir or REC_DIR)
    out = []
    for p in sorted(d.glob("*.json")) if d.is_dir() else []:
        try:
            recs = json.loads(p.read_text())
        except json.JSONDecodeError as e:
            raise GalopError(f"{p}: not valid JSON ({e.msg}); delete it and rerun its bench") from None
        if not isinstance(recs, list):
            raise GalopError(f"{p}: a records file holds a JSON list of row records; rerun its bench")
        for n, r in enumerate(recs, start=1):
            if not isinstance(r, dict):
                raise GalopError(f"{p}: record {n} is not an object; rerun its bench")
            for k in ("row", "corner", "temp_c", "view", "measured"):
                if k not in r:
                    raise GalopError(f"{p}: record {n} lacks '{k}'; rerun its bench")
            _check_fields(p, n, r)
            r.setdefault("source", p.name)
            r["index"] = n
            if not is_measurement(r["measured"]):
                # no measurement: neither a PASS nor a listed miss (galop.unmet makes it an error whatever
                # the list holds); the record is kept so the tables still show it
                r["nonfinite"] = repr(r["measured"])
                r["invalid"] = r.get("invalid") or f"measured {r['measured']!r} is not a finite number"
            out.append(r)
    return out


def _check_fields(p: Path, n: int, r: dict) -> None:
    """The fields every consumer keys on: a malformed record is an error naming the file and the record."""
    where = f"{p}: record {n} ({r.get('row')!r})"
    if not isinstance(r["row"], str):
        raise GalopError(f"{where}: 'row' must be a row name of spec/spec.csv; rerun its bench")
    if r["corner"] not in MOS_CORNERS and r["corner"] not in ("mc", "-"):
        raise GalopError(f"{where}: unknown corner {r['corner']!r}; use one of {', '.join(MOS_CORNERS)}, mc or -")
    if r["view"] not in VIEWS:
        raise GalopError(f"{where}: unknown view {r['view']!r}; use schematic, extracted or -")
    if r["corner"] != "-" and not is_measurement(r["temp_c"]):
        raise GalopError(f"{where}: temp_c {r['temp_c']!r} is not a finite temperature; rerun its bench")
    if "mc_runs" in r and (not isinstance(r["mc_runs"], int) or isinstance(r["mc_runs"], bool) or r["mc_runs"] < 0):
        raise GalopError(f"{where}: mc_runs {r['mc_runs']!r} is not a run count; rerun its bench")


def read_checks(rec_dir: Path = None) -> dict:
    """{check name: record} from build/records/checks/."""
    d = Path(rec_dir or REC_DIR) / "checks"
    out = {}
    for p in sorted(d.glob("*.json")) if d.is_dir() else []:
        try:
            r = json.loads(p.read_text())
        except json.JSONDecodeError as e:
            raise GalopError(f"{p}: not valid JSON ({e.msg}); delete it and rerun its check") from None
        if not isinstance(r, dict) or "check" not in r or "passed" not in r:
            raise GalopError(f"{p}: a check record needs 'check' and 'passed'; rerun its check")
        if not isinstance(r["passed"], bool):
            raise GalopError(f"{p}: 'passed' is {r['passed']!r}, not true or false; rerun its check")
        m = r.get("measured")
        if r["passed"] and isinstance(m, float) and not math.isfinite(m):
            # a check whose figure is NaN/inf has measured nothing: it cannot pass (issue 22)
            r["passed"] = False
            r["note"] = f"{r.get('note', '')} [measured {m!r} is not a finite number: no pass]".strip()
        r["source"] = p.name
        out[r["check"]] = r
    return out
