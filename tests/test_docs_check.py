"""galop.docs_check: tagged figures against a build's outputs, history notes, generated docs (issue 25)."""
import json
import subprocess

import pytest

from galop import ROOT, GalopError, docs_check as dc


def build_with(tmp_path, recs=(), checks=(), files=None):
    b = tmp_path / "build"
    (b / "records" / "checks").mkdir(parents=True)
    (b / "records" / "driver.json").write_text(json.dumps(list(recs)))
    for c in checks:
        (b / "records" / "checks" / (c["check"].replace(":", "__") + ".json")).write_text(json.dumps(c))
    for rel, data in (files or {}).items():
        p = b / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(json.dumps(data))
    return b


def rec(row, corner, temp, view, v):
    return dict(row=row, corner=corner, temp_c=temp, view=view, measured=v, note="")


def run_doc(tmp_path, body, build, form="ci"):
    d = tmp_path / "doc.md"
    d.write_text(body)
    return dc.check_doc(d, dc.Sources(build, tmp_path), form, root=tmp_path)


PEAK = [rec("peak_output", "ss", 0, "schematic", 303.1746)]


@pytest.mark.parametrize("shown, ok", [
    ("303.2", True),     # 303.1746 rounds to 303.2
    ("303.17", True),
    ("303", True),
    ("303.1", False),    # just past: 303.1746 is 0.0746 above, half a unit is 0.05
    ("303.22", False),   # just past: 0.0454 above, half a unit 0.005
    ("**303.2** mVpp", True),
    ("323", False),      # the figure
])
def test_rec_figure_within_its_printed_precision(tmp_path, shown, ok):
    r = run_doc(tmp_path, f"peak <!--fig rec peak_output ss0 schematic-->{shown}<!--/fig--> at ss/0\n",
                build_with(tmp_path, PEAK))
    assert r["checked"] == 1
    assert (r["errors"] == []) == ok, r["errors"]
    if not ok:
        assert r["errors"][0].startswith("doc.md:1: doc says") and "record peak_output ss0 schematic" in r["errors"][0]


def test_tolerance_edges_exact():
    assert dc.within(303.25, 303.2, 0.05) and dc.within(303.15, 303.2, 0.05)
    assert not dc.within(303.2501, 303.2, 0.05) and not dc.within(303.1499, 303.2, 0.05)
    assert dc.printed("0.0092", "x") == (0.0092, pytest.approx(0.00005))
    assert dc.printed("+3.17", "x") == (3.17, pytest.approx(0.005))


def test_margin_against_the_spec_limit(tmp_path):
    b = build_with(tmp_path, PEAK)
    good = run_doc(tmp_path, "<!--fig rec peak_output ss0 schematic margin=1-->+3.17<!--/fig--> mV\n", b)
    bad = run_doc(tmp_path, "<!--fig rec peak_output ss0 schematic margin=1-->23<!--/fig--> mV\n", b)
    assert good["errors"] == [] and len(bad["errors"]) == 1


def test_missing_record_fails_naming_doc_line_and_record(tmp_path):
    r = run_doc(tmp_path, "\n\nx <!--fig rec peak_output ff85 extracted-->300<!--/fig-->\n", build_with(tmp_path, PEAK))
    assert len(r["errors"]) == 1
    e = r["errors"][0]
    assert e.startswith("doc.md:3:") and "peak_output ff85 extracted" in e and "not in this build" in e
    assert "\n" not in e


def test_ambiguous_record_needs_agg(tmp_path):
    b = build_with(tmp_path, [rec("channel_centre", "tt", 27, "schematic", v) for v in (8.0, 6.9, 11.2)])
    amb = run_doc(tmp_path, "<!--fig rec channel_centre tt27 schematic-->11.2<!--/fig-->\n", b)
    assert "3 values match" in amb["errors"][0]
    ok = run_doc(tmp_path, "<!--fig rec channel_centre tt27 schematic agg=max-->11.2<!--/fig-->\n", b)
    lo = run_doc(tmp_path, "<!--fig rec channel_centre tt27 schematic agg=min-->6.9<!--/fig-->\n", b)
    past = run_doc(tmp_path, "<!--fig rec channel_centre tt27 schematic agg=min-->7.0<!--/fig-->\n", b)
    assert ok["errors"] == [] and lo["errors"] == [] and len(past["errors"]) == 1


def test_json_filters_scale_and_pooled_paths(tmp_path):
    rows = [dict(corner=c, temp=t, f_ghz=f, vpp_mv=[0] * 7 + [v], vf_mv=[0] * 7 + [w], stby_ua=s)
            for c, t, f, v, w, s in (("ss", 0, 4.65, 323.0, 303.17, 0.00101), ("tt", 27, 4.65, 411.0, 415.0, 0.0092))]
    b = build_with(tmp_path, files={"driver/gain_short.json": dict(rows=rows)})
    f = "json build/driver/gain_short.json"
    body = (f"a <!--fig {f} rows[corner=ss,temp=0,f_ghz=4.65].vpp_mv.7-->323<!--/fig-->\n"
            f"b <!--fig {f} rows[corner=ss,temp=0,f_ghz=4.65].vpp_mv.7 rows[corner=ss,temp=0,f_ghz=4.65].vf_mv.7 agg=min-->303.2<!--/fig-->\n"
            f"c <!--fig {f} rows[corner=tt].stby_ua scale=1000-->9.2<!--/fig--> nA\n"
            f"d <!--fig {f} rows[*].vpp_mv.7 agg=max-->411<!--/fig-->\n"
            f"e <!--fig {f} rows[corner=tt].stby_ua scale=1000-->9.3<!--/fig--> nA\n")
    r = run_doc(tmp_path, body, b)
    assert r["checked"] == 5
    assert len(r["errors"]) == 1 and r["errors"][0].startswith("doc.md:5:")


def test_check_record_and_missing_file(tmp_path):
    b = build_with(tmp_path, checks=[dict(check="fault:driver_open_legs", passed=True, measured=210.4849)])
    r = run_doc(tmp_path, "peak <!--fig check fault:driver_open_legs-->210<!--/fig-->, old <!--fig check "
                          "fault:driver_open_legs-->250<!--/fig-->, <!--fig json build/nothing.json a-->1<!--/fig-->\n", b)
    assert r["checked"] == 2 and len(r["errors"]) == 2
    assert "doc says 250" in r["errors"][0] and "check fault:driver_open_legs is 210.485" in r["errors"][0]
    assert "build/nothing.json a: not in this build" in r["errors"][1]


def test_gds_bounding_box(tmp_path):
    import klayout.db as db
    b = build_with(tmp_path)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("galop_x")
    top.shapes(ly.layer(8, 0)).insert(db.Box(0, 0, 81060, 1421270))
    (b / "gds").mkdir()
    ly.write(str(b / "gds" / "galop_x.gds"))
    r = run_doc(tmp_path, "w <!--fig gds build/gds/galop_x.gds w_um-->81.06<!--/fig--> um, "
                          "<!--fig gds build/gds/galop_x.gds area_mm2-->0.115<!--/fig--> mm2, "
                          "<!--fig gds build/gds/galop_x.gds area_mm2-->0.037<!--/fig--> mm2\n", b)
    assert r["checked"] == 3 and len(r["errors"]) == 1 and "doc says 0.037" in r["errors"][0]


def test_form_full_tags_are_left_to_make(tmp_path):
    b = build_with(tmp_path)
    body = "<!--fig rec peak_output sf27 schematic form=full-->497<!--/fig-->\n"
    ci = run_doc(tmp_path, body, b, form="ci")
    full = run_doc(tmp_path, body, b, form="full")
    assert ci["skipped"] == 1 and ci["errors"] == []
    assert full["checked"] == 0 and "not in this build" in full["errors"][0]


@pytest.mark.parametrize("body, msg", [
    ("<!--fig rec peak_output ss0 schematic-->376 / 360<!--/fig-->\n", "exactly one number"),
    ("<!--fig rec peak_output ss0 schematic-->376\n", "not closed"),
    ("<!--fig peak_output ss0-->376<!--/fig-->\n", "unknown source"),
    ("<!--fig rec peak_output ss0 schematic agg=mean-->376<!--/fig-->\n", "agg=mean"),
    ("<!--fig rec peak_output ss0 schematic frm=full-->376<!--/fig-->\n", "unknown option"),
    ("<!--fig json /etc/passwd a-->1<!--/fig-->\n", "must be under build/"),
    ("old 250 mVpp (history: 34f7d49 make driver-sim)\n", "history note does not read"),
])
def test_malformed_tags_fail_with_one_line(tmp_path, body, msg):
    r = run_doc(tmp_path, body, build_with(tmp_path, PEAK))
    assert len(r["errors"]) == 1 and msg in r["errors"][0] and r["errors"][0].startswith("doc.md:1:")


def _git(*a, cwd):
    subprocess.run(["git", *a], cwd=cwd, check=True, capture_output=True)


def test_history_note_needs_a_commit_this_clone_holds(tmp_path):
    _git("init", "-q", cwd=tmp_path)
    (tmp_path / "f").write_text("x")
    _git("add", "f", cwd=tmp_path)
    _git("-c", "user.name=t", "-c", "user.email=t@t", "commit", "-qm", "x", cwd=tmp_path)
    sha = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, capture_output=True,
                         text=True).stdout.strip()
    b = build_with(tmp_path)
    ok = run_doc(tmp_path, f"peak 250 mVpp (history: commit {sha}, `make driver-sim`; superseded)\n", b)
    also = run_doc(tmp_path, f"peak 250 mVpp (history: commit {sha}, `make driver-pex`; not re-run)\n", b)
    bad = run_doc(tmp_path, "peak 250 mVpp (history: commit 0123456, `make driver-sim`; superseded)\n", b)
    assert ok["errors"] == [] and ok["history"] == 1 and also["errors"] == []
    assert "0123456" in bad["errors"][0] and "does not hold" in bad["errors"][0]


def _repo(tmp_path, module_text):
    (tmp_path / "galop").mkdir(exist_ok=True)
    (tmp_path / "galop" / "gen.py").write_text(module_text)
    (tmp_path / "Makefile").write_text("gen:\n\t$(PY) -m galop.gen\nother:\n\techo\n")


def test_generated_doc_is_not_read(tmp_path):
    _repo(tmp_path, "OUT = 'docs/doc.md'\n")
    b = build_with(tmp_path)
    for marker in ("Generated by `make gen`", "Generated by `python -m galop.gen --x`"):
        r = run_doc(tmp_path, f"# T\n\n{marker}\n\n<!--fig nonsense-->1<!--/fig-->\n", b)
        assert r.get("generated") and r["errors"] == [], (marker, r["errors"])


@pytest.mark.parametrize("marker, msg", [
    ("Generated by hand", "names no"),
    ("Generated by `make nosuch`", "no Makefile"),
    ("Generated by `make other`", "does not name doc.md"),
    ("Generated by `python -m galop.gen`", "does not name doc.md"),
])
def test_generated_marker_must_name_its_writer(tmp_path, marker, msg):
    _repo(tmp_path, "OUT = 'docs/other.md'\n")
    r = run_doc(tmp_path, f"# T\n\n{marker}\n\n323 mVpp\n", build_with(tmp_path))
    assert len(r["errors"]) == 1 and msg in r["errors"][0] and r["errors"][0].startswith("doc.md:1:")


def test_untagged_lists_bare_figures_only(tmp_path):
    d = tmp_path / "doc.md"
    d.write_text("peak 323 mVpp here\nchecked <!--fig rec a tt27 schematic-->303.2<!--/fig--> mVpp\n\n"
                 "old 250 mVpp (history: commit 0123456, `make x`; superseded)\n")
    assert dc.untagged(d, tmp_path) == [(1, "323 mVpp")]


def test_every_committed_tag_parses():
    """Each tag in README.md and docs/*.md is well formed; against an empty build each one is only missing."""
    empty = ROOT / "build" / "_docs_check_empty"
    for f in dc.doc_files():
        r = dc.check_doc(f, dc.Sources(empty), "any")
        for e in r["errors"]:
            assert "not in this build" in e, e


def test_section_note_covers_its_section_only(tmp_path):
    d = tmp_path / "doc.md"
    d.write_text("# A\n\n## Old\n\n(history: commit 0123456, `make x`; superseded)\n\npeak 250 mVpp\n\n### sub\n\n"
                 "step 1.5 dB\n\n## New\n\npeak 323 mVpp\n")
    assert dc.untagged(d, tmp_path) == [(15, "323 mVpp")]


def test_caption_note_covers_the_table_it_introduces(tmp_path):
    d = tmp_path / "doc.md"
    d.write_text("Old table (history: commit 0123456, `make x`; superseded):\n\n| a | 250 mVpp |\n\n"
                 "New: 323 mVpp\n")
    assert dc.untagged(d, tmp_path) == [(5, "323 mVpp")]


def test_generated_marker_in_a_comment(tmp_path):
    d = tmp_path / "t.md"
    d.write_text("<!-- generated by `python -m x` -->\n| a | 1 ps |\n")
    assert dc.untagged(d, tmp_path) == [] and dc.is_generated(d.read_text())


@pytest.mark.parametrize("path", ["extraction.seconds", "rows[*].wall_s", "stats.cpu_s", "run.elapsed"])
def test_a_timing_is_no_checked_figure(path):
    """A wall or CPU time depends on the machine's load: a tag on it would be a timed test (it failed a clean
    2-CPU CI once: 'extraction.seconds' 4.2 against a doc's 3)."""
    with pytest.raises(GalopError, match="timing is no checked figure"):
        dc.parse_tag(f"json build/x.json {path}", "doc.md:1")


@pytest.mark.parametrize("path", ["rows[corner=tt].stby_ua", "summary[corner=tt,temp=27].step_err_db", "meta.extracted.R"])
def test_a_measured_figure_is_still_taggable(path):
    dc.parse_tag(f"json build/x.json {path}", "doc.md:1")
