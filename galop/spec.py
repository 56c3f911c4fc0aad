"""The specification table (spec/spec.csv): one row per brief row, frozen after the foundation issue.

Columns: name, brief (the brief's figure, verbatim), limit (ours), unit, direction (<= or >=), conditions,
reason (empty unless our limit differs from the brief's figure), bench (what measures it).
"""
import csv
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

from . import SPEC, GalopError

COLUMNS = ["name", "brief", "limit", "unit", "direction", "conditions", "reason", "bench"]
ROWS = ["channel_centre", "freq_step", "edge_mismatch", "edge30_error", "dbbpsk_shift", "gain_steps",
        "peak_output", "standby_leakage", "energy_per_pulse", "tile_area"]


@dataclass(frozen=True)
class Row:
    name: str
    brief: str
    limit: float
    unit: str
    direction: str
    conditions: str
    reason: str
    bench: str

    def passes(self, value: float) -> bool:
        """A value that is not a finite number (None, NaN, +/-inf, a bool or a string) is no measurement and
        never passes, on either side of any limit (issue 22: +inf passed a >= row, NaN a <= row)."""
        if not is_measurement(value):
            return False
        return value <= self.limit if self.direction == "<=" else value >= self.limit

    def margin(self, value: float) -> float:
        """Positive when passing, in the row's unit; -inf for a value that is no measurement."""
        if not is_measurement(value):
            return float("-inf")
        return self.limit - value if self.direction == "<=" else value - self.limit


def fmt(value, spec=".4g") -> str:
    """A measured value for a table: formatted when it is a number (NaN and inf print as such), else repr."""
    if isinstance(value, numbers.Real) and not isinstance(value, bool):
        return format(value, spec)
    return repr(value)


def is_measurement(value) -> bool:
    """True only for a finite real number (int, float or a numpy scalar; not a bool): what a bench's measure can
    yield. NaN (a measure that failed), +/-inf (a division by a zero count), None, strings are not."""
    return (isinstance(value, numbers.Real) and not isinstance(value, bool) and type(value).__name__ != "bool_"
            and math.isfinite(value))


def load(path: Path = SPEC / "spec.csv") -> dict:
    path = Path(path)
    if not path.is_file():
        raise GalopError(f"{path}: specification table missing; restore spec/spec.csv from git")
    with open(path, newline="") as f:
        rd = csv.reader(f)
        header = next(rd, None)
        if header != COLUMNS:
            raise GalopError(f"{path}:1: header must be {','.join(COLUMNS)}; fix the table header")
        rows = {}
        for n, rec in enumerate(rd, start=2):
            if not rec or not any(rec):
                continue
            if len(rec) != len(COLUMNS):
                raise GalopError(f"{path}:{n}: {len(rec)} fields, expected {len(COLUMNS)}; fix the row")
            d = dict(zip(COLUMNS, rec))
            try:
                d["limit"] = float(d["limit"])
            except ValueError:
                raise GalopError(f"{path}:{n}: limit '{d['limit']}' is not a number; fix the row") from None
            if d["direction"] not in ("<=", ">="):
                raise GalopError(f"{path}:{n}: direction '{d['direction']}' must be <= or >=; fix the row")
            if not d["name"] or not d["brief"] or not d["unit"]:
                raise GalopError(f"{path}:{n}: name, brief and unit are required; fix the row")
            if d["name"] in rows:
                raise GalopError(f"{path}:{n}: duplicate row '{d['name']}'; keep one row per brief row")
            rows[d["name"]] = Row(**d)
    missing = [r for r in ROWS if r not in rows]
    if missing:
        raise GalopError(f"{path}: rows missing: {', '.join(missing)}; every brief row must stay in the table")
    return rows
