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


BRIEF = {"channel_centre": 25, "freq_step": 50, "edge_mismatch": 2, "edge30_error": 0.25,
         "dbbpsk_shift": 10, "gain_steps": 0.5, "peak_output": 300, "standby_leakage": 10,
         "energy_per_pulse": 40, "tile_area": 0.25}


def unexplained_revisions(rows) -> list:
    """Rows whose limit differs from the brief's figure without a reason."""
    return [n for n, fig in BRIEF.items() if rows[n].limit != fig and not rows[n].reason]


def test_brief_figures_kept_and_revisions_have_reasons(tmp_path):
    rows = spec.load()
    assert set(BRIEF) == set(rows)
    assert unexplained_revisions(rows) == []
    # every limit is the brief's figure (spec.csv holds no revision today) or carries its reason
    for name, fig in BRIEF.items():
        assert rows[name].limit == fig or rows[name].reason, name
    # the check can fail: a copy with a revised limit and no reason is caught; with a reason it is not
    text = (ROOT / "spec" / "spec.csv").read_text()
    bad = tmp_path / "bad.csv"
    bad.write_text(text.replace(",25,MHz,<=,", ",30,MHz,<=,", 1))
    assert unexplained_revisions(spec.load(bad)) == ["channel_centre"]
    lines = text.splitlines()
    i = next(n for n, l in enumerate(lines) if l.startswith("channel_centre,"))
    assert lines[i].endswith(",,line32 ring table + galop.sar")          # reason column empty today
    lines[i] = lines[i].replace(",25,MHz,<=,", ",30,MHz,<=,", 1).replace(
        ",,line32 ring table + galop.sar", ",a reason,line32 ring table + galop.sar")
    ok = tmp_path / "ok.csv"
    ok.write_text("\n".join(lines) + "\n")
    assert spec.load(ok)["channel_centre"].limit == 30 and unexplained_revisions(spec.load(ok)) == []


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
