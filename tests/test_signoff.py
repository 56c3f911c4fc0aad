"""The sign-off report: statuses, pending rows, exit code, bad records."""
import json

import pytest

from galop import GalopError, records, signoff


def run(tmp_path, recs, capsys):
    d = tmp_path / "rec"
    records.write("synthetic", recs, d)
    um = tmp_path / "unmet.csv"          # an empty list: every FAIL counts
    um.write_text("item,kind,corner,view,best,attempts,note\n")
    rc = signoff.main(["--records", str(d), "--out", str(tmp_path / "report.json"), "--unmet", str(um)])
    return rc, json.loads((tmp_path / "report.json").read_text()), capsys.readouterr().out


def test_fail_record_makes_exit_nonzero(tmp_path, capsys):
    rc, rep, out = run(tmp_path, [records.record("freq_step", "tt", 27, 75.0)], capsys)
    assert rc == 1
    r = [x for x in rep if x["row"] == "freq_step"][0]
    assert r["status"] == "FAIL" and r["limit"] == 50 and r["brief"].startswith("frequency step")
    assert "FAIL" in out


def test_pass_and_no_pending(tmp_path, capsys):
    """A row without a record is not a silent PENDING here: the report lists records only, and which required
    cells lack one is galop.unmet's rule 3 (tests/test_unmet.py)."""
    rc, rep, out = run(tmp_path, [records.record("peak_output", "ss", 0, 350.0)], capsys)
    assert rc == 0
    assert [x["status"] for x in rep] == ["PASS"]
    assert "PENDING" not in out
    keys = {"row", "corner", "temp_c", "view", "measured", "limit", "brief", "unit", "status", "source"}
    assert all(set(x) == keys for x in rep)


def test_listed_fail_is_marked_and_does_not_fail_the_report(tmp_path, capsys):
    um = tmp_path / "unmet.csv"
    um.write_text("item,kind,corner,view,best,attempts,note\nfreq_step,row,tt27,schematic,75 MHz,,\n")
    d = tmp_path / "rec"
    records.write("synthetic", [records.record("freq_step", "tt", 27, 75.0)], d)
    rc = signoff.main(["--records", str(d), "--out", str(tmp_path / "r.json"), "--unmet", str(um)])
    rep = json.loads((tmp_path / "r.json").read_text())
    assert rc == 0 and rep[0]["status"] == "FAIL*"
    records.write("synthetic", [records.record("freq_step", "ss", 0, 75.0)], d)      # another corner: not listed
    assert signoff.main(["--records", str(d), "--out", str(tmp_path / "r.json"), "--unmet", str(um)]) == 1


def test_direction_ge(tmp_path, capsys):
    rc, rep, _ = run(tmp_path, [records.record("peak_output", "tt", 27, 299.0)], capsys)
    assert rc == 1


def test_unknown_corner_rejected():
    with pytest.raises(GalopError, match="unknown corner"):
        records.record("freq_step", "xx", 27, 1.0)


def test_nonconverged_measurement_rejected():
    with pytest.raises(GalopError, match="did not converge"):
        records.record("freq_step", "tt", 27, float("nan"))


def test_unknown_row_is_an_error(tmp_path, capsys):
    d = tmp_path / "rec"
    d.mkdir()
    (d / "x.json").write_text(json.dumps([dict(row="nope", corner="tt", temp_c=27, view="schematic", measured=1)]))
    assert signoff.main(["--records", str(d), "--out", str(tmp_path / "r.json")]) == 2
    assert "unknown row" in capsys.readouterr().err
