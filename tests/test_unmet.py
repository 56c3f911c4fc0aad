"""The unmet list's four rules, each shown failing on a planted case and passing just inside it.

Every case runs galop.unmet.main on a private records folder and private copies of spec/unmet.csv and
spec/scope.csv (tests/cases/unmet_*), so the committed tables are not involved.
"""
import json
import shutil
from pathlib import Path

import pytest

from galop import GalopError, records, spec, unmet

CASES = Path(__file__).parent / "cases"
ROWS = spec.load()
ALL_CELLS = unmet.required_cells(ROWS)


def write_tables(tmp_path, listed_rows=(), listed_items=(), scope_lines=None):
    """A scope with two items (a built one proven by a check and one row record; a not-built one) and an
    unmet list holding every required cell except those the case removes, plus the given items."""
    scope = tmp_path / "scope.csv"
    scope.write_text("item,kind,target,form,proof,note\n" + "\n".join(scope_lines or [
        "thing,cell,make thing,ci,check:drc:thing rows:case:freq_step@tt27/schematic,a built item",
        "later,phase2,-,ci,check:phase2:later,an item not built",
    ]) + "\n")
    um = tmp_path / "unmet.csv"
    lines = ["item,kind,corner,view,best,attempts,note"]
    for (r, c, v) in listed_rows:
        lines.append(f"{r},row,{c},{v},1 x,,")
    for name, kind, best in listed_items:
        lines.append(f"{name},{kind},-,-,{best},,")
    um.write_text("\n".join(lines) + "\n")
    return scope, um


def run(tmp_path, recs, checks, listed_rows, listed_items, capsys, form="ci"):
    rd = tmp_path / "rec"
    if rd.exists():
        shutil.rmtree(rd)
    records.write("case", recs, rd)
    for name, ok in checks:
        records.check(name, ok, rec_dir=rd)
    scope, um = write_tables(tmp_path, listed_rows, listed_items)
    rc = unmet.main(["--form", form, "--records", str(rd), "--unmet", str(um), "--scope", str(scope)])
    return rc, capsys.readouterr().out


def everything_but(*keys):
    return [k for k in ALL_CELLS if k not in keys]


GOOD_RECS = [records.record("freq_step", "tt", 27, 30.0)]
FS = ("freq_step", "tt27", "schematic")


def test_consistent_build_passes(tmp_path, capsys):
    rc, out = run(tmp_path, GOOD_RECS, [("drc:thing", True)], everything_but(FS),
                  [("later", "phase2", "not built")], capsys)
    assert rc == 0, out
    assert "unmet-list check (ci form): PASS" in out and "UNMET LIST" in out
    assert out.index("UNMET LIST") < out.index("sign-off:")          # the list first, then the table


def test_rule1_unlisted_fail_record(tmp_path, capsys):
    # just past the limit (50.05 > 50 MHz) and not listed: CI fails naming the row
    rc, out = run(tmp_path, [records.record("freq_step", "tt", 27, 50.05)], [("drc:thing", True)],
                  everything_but(FS), [("later", "phase2", "not built")], capsys)
    assert rc == 1 and "freq_step tt27/schematic: FAIL" in out and "not on spec/unmet.csv" in out
    # just inside (exactly at the limit) passes
    rc, out = run(tmp_path, [records.record("freq_step", "tt", 27, 50.0)], [("drc:thing", True)],
                  everything_but(FS), [("later", "phase2", "not built")], capsys)
    assert rc == 0, out


def test_rule1_sense_of_a_ge_row(tmp_path, capsys):
    pk = ("peak_output", "tt27", "schematic")
    rc, out = run(tmp_path, GOOD_RECS + [records.record("peak_output", "tt", 27, 299.7)], [("drc:thing", True)],
                  everything_but(FS, pk), [("later", "phase2", "not built")], capsys)
    assert rc == 1 and "peak_output tt27/schematic: FAIL" in out
    rc, out = run(tmp_path, GOOD_RECS + [records.record("peak_output", "tt", 27, 300.3)], [("drc:thing", True)],
                  everything_but(FS, pk), [("later", "phase2", "not built")], capsys)
    assert rc == 0, out


def test_listed_fail_is_allowed(tmp_path, capsys):
    rc, out = run(tmp_path, [records.record("freq_step", "tt", 27, 75.0)], [("drc:thing", True)],
                  ALL_CELLS, [("later", "phase2", "not built")], capsys)
    assert rc == 0, out
    assert "FAIL*" in out


def test_rule2_listed_cell_now_passes(tmp_path, capsys):
    rc, out = run(tmp_path, GOOD_RECS, [("drc:thing", True)], ALL_CELLS, [("later", "phase2", "not built")], capsys)
    assert rc == 1 and "now PASS" in out and "take it off" in out


def test_rule3_required_cell_neither_proven_nor_listed(tmp_path, capsys):
    miss = ("edge30_error", "ff85", "extracted")
    rc, out = run(tmp_path, GOOD_RECS, [("drc:thing", True)], everything_but(FS, miss),
                  [("later", "phase2", "not built")], capsys)
    assert rc == 1 and "edge30_error ff85/extracted: no PASS record" in out


def test_rule3_scope_item_neither_proven_nor_listed(tmp_path, capsys):
    rc, out = run(tmp_path, GOOD_RECS, [("drc:thing", True)], everything_but(FS), [], capsys)
    assert rc == 1 and "later (phase2, -): not proven" in out
    # a built item whose check FAILS and is not listed
    rc, out = run(tmp_path, GOOD_RECS, [("drc:thing", False)], everything_but(FS),
                  [("later", "phase2", "not built")], capsys)
    assert rc == 1 and "thing (cell, make thing): not proven (check drc:thing FAILED)" in out
    # ... which listing holds
    rc, out = run(tmp_path, GOOD_RECS, [("drc:thing", False)], everything_but(FS),
                  [("later", "phase2", "not built"), ("thing", "cell", "DRC 3 violations")], capsys)
    assert rc == 0, out


def test_rule4_listed_not_built_item_produces_records(tmp_path, capsys):
    # the not-built item now writes its check (failing): listed as 'not built', so CI fails
    rc, out = run(tmp_path, GOOD_RECS, [("drc:thing", True), ("phase2:later", False)], everything_but(FS),
                  [("later", "phase2", "not built")], capsys)
    assert rc == 1 and "listed as 'not built' but now produces records" in out
    # proven: take it off
    rc, out = run(tmp_path, GOOD_RECS, [("drc:thing", True), ("phase2:later", True)], everything_but(FS),
                  [("later", "phase2", "3 of 4 states")], capsys)
    assert rc == 1 and "later: proven in this build" in out


def test_rows_proof_names_its_bench(tmp_path, capsys):
    """A row record of another bench does not prove the item: 'thing' needs freq_step from bench 'case'."""
    rd = tmp_path / "rec"
    records.write("other", GOOD_RECS, rd)
    records.check("drc:thing", True, rec_dir=rd)
    scope, um = write_tables(tmp_path, everything_but(FS), [("later", "phase2", "not built")])
    rc = unmet.main(["--records", str(rd), "--unmet", str(um), "--scope", str(scope)])
    out = capsys.readouterr().out
    assert rc == 1 and "no freq_step record of case at tt27/schematic" in out


def test_orphan_check_is_an_error(tmp_path, capsys):
    rc, out = run(tmp_path, GOOD_RECS, [("drc:thing", True), ("drc:stray", True)], everything_but(FS),
                  [("later", "phase2", "not built")], capsys)
    assert rc == 1 and "drc:stray" in out and "proves no item" in out


def test_monte_carlo_count_makes_a_pass_indicative(tmp_path, capsys):
    em = ("edge_mismatch", "tt27", "schematic")
    r19 = records.record("edge_mismatch", "tt", 27, 1.5, mc_runs=19)
    r20 = records.record("edge_mismatch", "tt", 27, 1.5, mc_runs=20)
    # 19 runs: indicative; not listed -> error; listed -> fine (and not 'take it off')
    rc, out = run(tmp_path, GOOD_RECS + [r19], [("drc:thing", True)], everything_but(FS, em),
                  [("later", "phase2", "not built")], capsys)
    assert rc == 1 and "only an INDICATIVE pass" in out
    rc, out = run(tmp_path, GOOD_RECS + [r19], [("drc:thing", True)], everything_but(FS),
                  [("later", "phase2", "not built")], capsys)
    assert rc == 0, out
    # 20 runs: a real PASS; listed -> take it off
    rc, out = run(tmp_path, GOOD_RECS + [r20], [("drc:thing", True)], everything_but(FS),
                  [("later", "phase2", "not built")], capsys)
    assert rc == 1 and "edge_mismatch tt27/schematic: now PASS" in out
    # a FAIL on few runs is a FAIL
    rc, out = run(tmp_path, GOOD_RECS + [records.record("edge_mismatch", "tt", 27, 2.01, mc_runs=3)],
                  [("drc:thing", True)], everything_but(FS, em), [("later", "phase2", "not built")], capsys)
    assert rc == 1 and "edge_mismatch tt27/schematic: FAIL" in out


def test_invalid_record_fails_whatever_its_value(tmp_path, capsys):
    r = records.record("freq_step", "tt", 27, 1.0, invalid="3 of 10 seeds failed")
    rc, out = run(tmp_path, [r], [("drc:thing", True)], everything_but(FS), [("later", "phase2", "not built")], capsys)
    assert rc == 1 and "freq_step tt27/schematic: FAIL" in out


def test_full_summary_proves_cells_ci_does_not_run(tmp_path, capsys, monkeypatch):
    miss = ("edge30_error", "ff0", "schematic")
    summ = tmp_path / "full.json"
    summ.write_text(json.dumps(dict(design_hash=unmet.design_hash(), cells={"|".join(miss): "PASS"},
                                    proven_items=[])))
    monkeypatch.setattr(unmet, "FULL_SUMMARY", summ)
    monkeypatch.setattr(unmet.load_full_summary, "__defaults__", (summ,))
    rc, out = run(tmp_path, GOOD_RECS, [("drc:thing", True)], everything_but(FS, miss),
                  [("later", "phase2", "not built")], capsys)
    assert rc == 0, out
    # a summary of other design sources proves nothing
    summ.write_text(json.dumps(dict(design_hash="0" * 64, cells={"|".join(miss): "PASS"}, proven_items=[])))
    rc, out = run(tmp_path, GOOD_RECS, [("drc:thing", True)], everything_but(FS, miss),
                  [("later", "phase2", "not built")], capsys)
    assert rc == 1 and "edge30_error ff0/schematic" in out
    # the full form never takes the summary: it must run the cell itself
    summ.write_text(json.dumps(dict(design_hash=unmet.design_hash(), cells={"|".join(miss): "PASS"}, proven_items=[])))
    rc, out = run(tmp_path, GOOD_RECS, [("drc:thing", True)], everything_but(FS, miss),
                  [("later", "phase2", "not built")], capsys, form="full")
    assert rc == 1


@pytest.mark.parametrize("line,msg", [
    ("freq_step,row,tt27,schematic,,,", "'best' is empty"),
    ("freq_step,row,tt28,schematic,1 MHz,,", "not a required cell"),
    ("nope,row,tt27,schematic,1 MHz,,", "not a row of spec/spec.csv"),
    ("later,cell,-,-,not built,,", "differs from spec/scope.csv"),
    ("unknown_item,cell,-,-,not built,,", "not an item of spec/scope.csv"),
    ("freq_step,rowz,tt27,schematic,1 MHz,,", "kind 'rowz'"),
    ("freq_step,row,tt27,schematic,1 MHz,", "6 fields, expected 7"),
])
def test_malformed_unmet_rows_name_the_file_and_line(tmp_path, line, msg):
    scope, um = write_tables(tmp_path)
    um.write_text("item,kind,corner,view,best,attempts,note\n" + line + "\n")
    with pytest.raises(GalopError, match=msg) as e:
        unmet.load_unmet(ROWS, unmet.load_scope(scope), um)
    assert f"{um}:2" in str(e.value) and "\n" not in str(e.value)


def test_gate_exit_status(tmp_path, monkeypatch, capsys):
    scope, um = write_tables(tmp_path, [FS], [("later", "phase2", "not built")])
    monkeypatch.setattr(unmet, "SCOPE", scope)
    monkeypatch.setattr(unmet, "UNMET", um)
    monkeypatch.setattr(unmet.load_scope, "__defaults__", (scope,))
    monkeypatch.setattr(unmet.load_unmet, "__defaults__", (um,))
    assert unmet.gate([], [FS], who="t") == 0                      # listed cell
    assert unmet.gate([], [("freq_step", "ss0", "schematic")], who="t") == 1
    assert unmet.gate(["phase2:later"], who="t") == 0              # its item is listed
    assert unmet.gate(["drc:thing"], who="t") == 1                 # its item is not
    assert unmet.gate(["drc:nobody"], who="t") == 1                # owned by no item
    assert unmet.gate([], [], who="t") == 0


def test_committed_tables_load_and_every_listed_item_exists():
    scope = unmet.load_scope()
    listed = unmet.load_unmet(ROWS, scope)
    assert len(scope) >= 40 and listed
    # every not-built item of the brief's scope is in scope.csv (issue 13's list)
    for item in ("tile_layout", "io_pads", "analog_test_mux", "ring_divider", "lef", "line_veriloga", "datasheet",
                 "measurement_plan", "ppm_xspice", "pwam_driver", "line32_mc500", "line32_extracted_mc40",
                 "fault_line_open_cap_tuning", "fault_tile_standby_stack", "fault_layout_open_net"):
        assert item in scope, item
    # proofs name real spec rows and required corners/views
    cells = set(unmet.required_cells(ROWS))
    for it in scope.values():
        for kind, what in it["proofs"]:
            if kind == "rows":
                assert all((r, c, v) in cells for b, r, c, v in what), (it["item"], what)


# --- issue 22: a record that holds no finite number is no measurement -------------------------------------
NONFINITE = [float("nan"), float("inf"), float("-inf")]


def _raw_run(tmp_path, raw_recs, listed_rows, capsys, checks=(("drc:thing", True),)):
    """Like run(), but the records file is written as raw JSON (NaN/Infinity as Python's json writes them), the
    way a bench that bypassed galop.records.record would leave it."""
    rd = tmp_path / "rec"
    if rd.exists():
        shutil.rmtree(rd)
    rd.mkdir()
    (rd / "case.json").write_text(json.dumps([r for r in raw_recs]))
    for name, ok in checks:
        records.check(name, ok, rec_dir=rd)
    scope, um = write_tables(tmp_path, listed_rows, [("later", "phase2", "not built")])
    rc = unmet.main(["--form", "ci", "--records", str(rd), "--unmet", str(um), "--scope", str(scope)])
    return rc, capsys.readouterr().out


def _raw(row, value, corner="tt", temp=27):
    return dict(row=row, corner=corner, temp_c=temp, view="schematic", measured=value, note="planted")


@pytest.mark.parametrize("value", NONFINITE, ids=["nan", "inf", "-inf"])
@pytest.mark.parametrize("row", ["peak_output", "freq_step"])         # both senses: >= and <=
def test_nonfinite_record_fails_unlisted(tmp_path, capsys, row, value):
    key = (row, "tt27", "schematic")
    recs = [_raw("freq_step", 30.0)] + ([_raw(row, value)] if row != "freq_step" else [_raw(row, value)])
    rc, out = _raw_run(tmp_path, recs, everything_but(FS, key), capsys)
    assert rc == 1, out
    assert "not a finite number" in out and f"{row} tt27/schematic: record" in out and "case.json" in out
    assert "unmet-list check (ci form): PASS" not in out


@pytest.mark.parametrize("value", NONFINITE, ids=["nan", "inf", "-inf"])
def test_nonfinite_record_fails_even_when_listed(tmp_path, capsys, value):
    # a listed miss needs a figure: NaN is not one, so the list does not excuse it
    pk = ("peak_output", "ss0", "schematic")
    rc, out = _raw_run(tmp_path, [_raw("freq_step", 30.0), _raw("peak_output", value, "ss", 0)],
                       everything_but(FS), capsys)
    assert pk in everything_but(FS)
    assert rc == 1 and "not a finite number" in out, out


def test_nonfinite_beside_a_passing_record_of_the_same_cell(tmp_path, capsys):
    # the NaN first, then a real pass: order must not let the pass hide it
    pk = ("peak_output", "tt27", "schematic")
    recs = [_raw("peak_output", float("nan")), _raw("peak_output", 400.0), _raw("freq_step", 30.0)]
    rc, out = _raw_run(tmp_path, recs, everything_but(FS, pk), capsys)
    assert rc == 1 and "not a finite number" in out, out


@pytest.mark.parametrize("value", [299.99, 300.0, 1e6])              # just past, at, far inside (>= 300)
def test_finite_values_near_the_limit_keep_their_verdict(tmp_path, capsys, value):
    pk = ("peak_output", "tt27", "schematic")
    rc, out = _raw_run(tmp_path, [_raw("peak_output", value), _raw("freq_step", 30.0)], everything_but(FS, pk), capsys)
    assert (rc == 0) == (value >= 300.0), out
    assert "not a finite number" not in out


@pytest.mark.parametrize("value", [None, "303.2", True])
def test_non_numeric_measured_is_no_measurement(tmp_path, capsys, value):
    pk = ("peak_output", "tt27", "schematic")
    rc, out = _raw_run(tmp_path, [_raw("peak_output", value), _raw("freq_step", 30.0)], everything_but(FS, pk), capsys)
    assert rc == 1 and "not a finite number" in out, out


@pytest.mark.parametrize("field,value,msg", [("corner", "xx", "unknown corner"), ("view", "layout", "unknown view"),
                                             ("temp_c", float("nan"), "temp_c"), ("mc_runs", -1, "mc_runs")])
def test_malformed_record_fields_name_the_file(tmp_path, capsys, field, value, msg):
    r = _raw("freq_step", 30.0)
    r[field] = value
    rc, out = _raw_run(tmp_path, [r], everything_but(FS), capsys)
    err = capsys.readouterr().err
    assert rc == 2
    with pytest.raises(GalopError, match=msg):
        records.read_all(tmp_path / "rec")


@pytest.mark.parametrize("value", NONFINITE, ids=["nan", "inf", "-inf"])
def test_row_never_passes_a_nonfinite_value(value):
    for r in ROWS.values():
        assert not r.passes(value) and r.margin(value) == float("-inf")


def test_check_with_nonfinite_figure_cannot_pass(tmp_path):
    records.check("drc:thing", True, measured=float("nan"), rec_dir=tmp_path)
    assert records.read_checks(tmp_path)["drc:thing"]["passed"] is False
    records.check("drc:thing", True, measured=0, rec_dir=tmp_path)
    assert records.read_checks(tmp_path)["drc:thing"]["passed"] is True


def test_shared_case_files_fail_the_check(tmp_path, capsys):
    """The committed copies of the review's case (tests/fixtures/c-gate-nonfinite, from ../shared/cases): each
    file on its own among otherwise consistent records."""
    fx = Path(__file__).parent / "fixtures" / "c-gate-nonfinite"
    files = sorted(fx.glob("records_*.json"))
    assert len(files) == 2
    for f in files:
        recs = json.loads(f.read_text())
        keys = {(r["row"], records.corner_key(r["corner"], r["temp_c"]), r["view"]) for r in recs}
        rc, out = _raw_run(tmp_path, [_raw("freq_step", 30.0)] + recs, everything_but(FS, *keys), capsys)
        assert rc == 1 and "not a finite number" in out, (f.name, out)


def _mc_tables(tmp_path, best):
    """The committed scope (cells it names need no listing here) and an unmet list holding every required cell,
    with edge_mismatch tt27/schematic's best figure given."""
    um = tmp_path / "unmet_mc.csv"
    em = ("edge_mismatch", "tt27", "schematic")
    lines = ["item,kind,corner,view,best,attempts,note"] + [f"{r},row,{c},{v},1 x,," for (r, c, v) in everything_but(em)]
    lines.append(f"edge_mismatch,row,tt27,schematic,{best},,")
    um.write_text("\n".join(lines) + "\n")
    return um


@pytest.mark.parametrize("best,held", [("1.787 % (indicative)", False), ("2.01 %", True), ("2.0 %", False),
                                       ("not run in CI (session 7: 1.6 % (indicative) on 3 MC runs)", False),
                                       ("not run", False)])
def test_an_indicative_listing_holds_no_fail(tmp_path, capsys, monkeypatch, best, held):
    """Issue 23: a Monte Carlo row listed as an indicative pass (too few runs) holds that status only; a FAIL of
    the same cell (on any number of runs) must be listed with its figure: the bench gate, the unmet check and the
    sign-off table all say so; a listed figure that itself fails the limit holds it (2.01 %; 2.0 % is a pass, no
    FAIL figure). Just inside (2.0 %, 3 runs: indicative) the same listing holds."""
    um = _mc_tables(tmp_path, best)
    listed = unmet.load_unmet(ROWS, unmet.load_scope(), um)
    em = ("edge_mismatch", "tt27", "schematic")
    assert unmet.holds_fail(listed[em]) is held
    monkeypatch.setattr(unmet.load_unmet, "__defaults__", (um,))
    assert unmet.gate([], [em], who="t") == (0 if held else 1)
    out = capsys.readouterr().out
    assert held or "listed without its FAIL figure" in out
    rd = tmp_path / "rec"
    for value, status in ((2.0001, "FAIL"), (2.0, "INDICATIVE")):
        if rd.exists():
            shutil.rmtree(rd)
        records.write("case", [records.record("edge_mismatch", "tt", 27, value, mc_runs=3)], rd)
        ev = unmet.evaluate("full", ROWS, unmet.load_scope(), listed, records.read_all(rd), {}, {})
        assert ev["cells"][em]["status"] == status
        bad = [e for e in ev["errors"] if e.startswith("edge_mismatch tt27/schematic")]
        assert bool(bad) == (status == "FAIL" and not held), bad
        from galop import signoff
        rep = signoff.build_report(ROWS, records.read_all(rd), listed)
        assert rep[0]["status"] == {"FAIL": "FAIL*" if held else "FAIL", "INDICATIVE": "PASS~"}[status]


def test_rows_other_than_monte_carlo_keep_their_listing():
    """holds_fail only concerns the Monte Carlo rows: every other entry holds its FAIL; a Monte Carlo entry holds
    one only with a figure that fails the row (the limit's both sides, and a figure with no number)."""
    assert unmet.holds_fail(dict(kind="row", item="channel_centre", best="38.73 MHz (indicative)"))
    assert unmet.holds_fail(dict(kind="row", item="channel_centre", best="not run"))
    assert unmet.holds_fail(dict(kind="row", item="edge30_error", best="9.41 td"))
    assert unmet.holds_fail(dict(kind="row", item="edge30_error", best="0.2501 td"))
    assert not unmet.holds_fail(dict(kind="row", item="edge30_error", best="0.25 td"))
    assert not unmet.holds_fail(dict(kind="row", item="edge30_error", best="0.08755 td (indicative)"))
    assert not unmet.holds_fail(dict(kind="row", item="edge_mismatch", best="not run in CI"))
    assert unmet.holds_fail(dict(kind="bench", item="pd_stage_bench_short", best="window-edge sigma 3.21 % (indicative)"))
