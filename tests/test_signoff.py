"""The sign-off report: statuses, pending rows, exit code, bad records."""
import json

import pytest

from galop import GalopError, records, signoff


def run(tmp_path, recs, capsys):
    d = tmp_path / "rec"
    records.write("synthetic", recs, d)
    rc = signoff.main(["--records", str(d), "--out", str(tmp_path / "report.json")])
    return rc, json.loads((tmp_path / "report.json").read_text()), capsys.readouterr().out


def test_fail_record_makes_exit_nonzero(tmp_path, capsys):
    rc, rep, out = run(tmp_path, [records.record("freq_step", "tt", 27, 75.0)], capsys)
    assert rc == 1
    r = [x for x in rep if x["row"] == "freq_step"][0]
    assert r["status"] == "FAIL" and r["limit"] == 50 and r["brief"].startswith("frequency step")
    assert "FAIL" in out


def test_pass_and_pending(tmp_path, capsys):
    rc, rep, out = run(tmp_path, [records.record("peak_output", "ss", 0, 350.0)], capsys)
    assert rc == 0
    assert [x["status"] for x in rep if x["row"] == "peak_output"] == ["PASS"]
    pend = [x for x in rep if x["status"] == "PENDING"]
    assert len(pend) == 9 and "9 PENDING" in out
    keys = {"row", "corner", "temp_c", "view", "measured", "limit", "brief", "unit", "status"}
    assert all(set(x) == keys for x in rep)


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
