"""Measurement records: what every bench writes for the sign-off report.

A record is {row, corner, temp_c, view, measured, note}; benches write lists of them to
build/records/<bench>.json. The sign-off module joins them with the spec table.
"""
import json
import math
from pathlib import Path

from . import BUILD, GalopError
from .pdk import MOS_CORNERS

VIEWS = ("schematic", "extracted")
REC_DIR = BUILD / "records"


def record(row, corner, temp_c, measured, view="schematic", note=""):
    if corner not in MOS_CORNERS and corner != "mc":
        raise GalopError(f"record for {row}: unknown corner '{corner}'; use one of {', '.join(MOS_CORNERS)} or mc")
    if view not in VIEWS:
        raise GalopError(f"record for {row}: unknown view '{view}'; use schematic or extracted")
    if measured is None or not math.isfinite(float(measured)):
        raise GalopError(f"record for {row} at {corner}/{temp_c}C: no finite measurement (a simulation "
                         "did not converge or a measure failed); rerun the bench and read its log")
    return dict(row=row, corner=corner, temp_c=temp_c, view=view, measured=float(measured), note=note)


def write(bench: str, recs: list, rec_dir: Path = None) -> Path:
    d = Path(rec_dir or REC_DIR)
    d.mkdir(parents=True, exist_ok=True)
    p = d / f"{bench}.json"
    p.write_text(json.dumps(recs, indent=1))
    return p


def read_all(rec_dir: Path = None) -> list:
    d = Path(rec_dir or REC_DIR)
    out = []
    for p in sorted(d.glob("*.json")) if d.is_dir() else []:
        try:
            recs = json.loads(p.read_text())
        except json.JSONDecodeError as e:
            raise GalopError(f"{p}: not valid JSON ({e.msg}); delete it and rerun its bench") from None
        for r in recs:
            for k in ("row", "corner", "temp_c", "view", "measured"):
                if k not in r:
                    raise GalopError(f"{p}: a record lacks '{k}'; rerun its bench")
            r.setdefault("source", p.name)
            out.append(r)
    return out
