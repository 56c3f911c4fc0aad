"""The specification table: complete, well-formed, frozen; bad rows give a one-line error."""
import hashlib

import pytest

from galop import ROOT, GalopError, spec

FROZEN = ROOT / "spec" / "spec.csv.sha256"


def test_all_ten_rows_present():
    rows = spec.load()
    assert list(rows) == spec.ROWS
    for r in rows.values():
        assert r.brief and r.unit and r.direction in ("<=", ">=")


def test_brief_figures_kept_and_revisions_have_reasons():
    rows = spec.load()
    brief = {"channel_centre": 25, "freq_step": 50, "edge_mismatch": 2, "edge30_error": 0.25,
             "dbbpsk_shift": 10, "gain_steps": 0.5, "peak_output": 300, "standby_leakage": 10,
             "energy_per_pulse": 40, "tile_area": 0.25}
    for name, fig in brief.items():
        if rows[name].limit != fig:
            assert rows[name].reason, f"{name}: limit differs from the brief's {fig} without a reason"


def test_table_is_frozen():
    h = hashlib.sha256((ROOT / "spec" / "spec.csv").read_bytes()).hexdigest()
    assert FROZEN.read_text().split()[0] == h, "spec/spec.csv changed after it was frozen"


@pytest.mark.parametrize("mutate,msg", [
    (lambda t: t.replace(",25,MHz,", ",abc,MHz,", 1), "not a number"),
    (lambda t: t.replace(",50,MHz,<=,", ",50,MHz,=<,", 1), "direction"),
    (lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("tile_area")), "rows missing"),
    (lambda t: t.replace("name,brief", "nam,brief", 1), "header"),
    (lambda t: t + "tile_area,x,1,mm2,<=,,,\n", "duplicate"),
    (lambda t: t + "short,row\n", "fields"),
])
def test_malformed_rows_are_reported_with_file(tmp_path, mutate, msg):
    bad = tmp_path / "spec.csv"
    bad.write_text(mutate((ROOT / "spec" / "spec.csv").read_text()))
    with pytest.raises(GalopError, match=msg) as e:
        spec.load(bad)
    assert str(bad) in str(e.value) and "\n" not in str(e.value)
