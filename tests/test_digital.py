"""Digital control block: the Python side of the benches, the planted faults, and bad input.

The clean RTL and gate-level benches run in `make digital-rtl` / `make digital-gls` (CI); here each planted
fault (a patch on a copy of rtl/, tests/faults/rtl_*.patch: the RTL has no fault define) must make its bench
fail, so the checks can fail.
"""
import csv
import shutil

import pytest

from galop import GalopError
from galop import digital, ring

def need_iverilog(fn):
    """iverilog is installed by `make setup`; a missing one is a failure here, never a skip."""
    import functools

    @functools.wraps(fn)
    def wrapped(*a, **k):
        assert shutil.which("iverilog"), "iverilog: not on PATH; run `make setup` (Debian package iverilog)"
        return fn(*a, **k)
    return wrapped


def test_prbs7_reference_is_maximal_length():
    s = digital.prbs7(254)
    assert s[:127] == s[127:254]
    assert all(s[:127] != s[p:p + 127] for p in range(1, 127))
    assert sum(s[:127]) == 64


def test_synthetic_table_is_the_generator_output(tmp_path):
    p = digital.write_synthetic(tmp_path / "t.csv")
    assert p.read_text() == digital.SYNTH_TABLE.read_text(), \
        "tests/cases/digital_ring_table_synthetic.csv differs from galop.digital.synthetic_rows(); regenerate it"


def test_table_reader_interpolates_short_tables(tmp_path):
    rows = [r for r in digital.synthetic_rows() if r["corner"] == "tt" and r["temp"] == 27]
    keep = [r for r in rows if (r["code"] & 63) in (0, 20, 40, 63)]
    p = ring.write_csv(keep, tmp_path / "short.csv")
    table, n = digital.complete(ring.read_csv(p))
    assert n == 256 - 16
    full = {r["code"]: r["f_ring_mhz"] for r in rows}
    for code in range(256):    # the synthetic table is close to linear in f within a segment
        assert abs(table[("tt", 27)][code] - full[code]) / full[code] < 0.01


def test_segment_without_two_codes_has_no_model(tmp_path):
    """A short table whose cap segment 3 holds one code: that segment's other codes are MISSING (the bench
    counts a visit there as an error); a corner with fewer than 2 codes is refused."""
    rows = [r for r in digital.synthetic_rows() if r["corner"] == "tt" and r["temp"] == 27
            and (r["code"] < 192 or r["code"] == 255)]
    table, _ = digital.complete(ring.read_csv(ring.write_csv(rows, tmp_path / "seg.csv")))
    t = table[("tt", 27)]
    assert t[255] is not digital.MISSING and t[200] is digital.MISSING and t[100] is not digital.MISSING
    one = [r for r in rows if r["code"] == 255]
    with pytest.raises(GalopError, match="at least 2"):
        digital.complete(ring.read_csv(ring.write_csv(one, tmp_path / "bad.csv")))


def _tt27(tmp_path, name):
    rows = [r for r in digital.synthetic_rows() if r["corner"] == "tt" and r["temp"] == 27]
    return ring.write_csv(rows, tmp_path / name)


def test_targets_kappa_form_is_read(tmp_path):
    """The lead's form: {"kappa": {"3.45": k, ...}, "cal": [...]}: target = f_ch/32/kappa_ch at every corner."""
    p = _tt27(tmp_path, "ring_line_short.csv")
    cal = [dict(corner="tt", temp=27, channel_ghz=ch, code=100 + i) for i, ch in enumerate(digital.CHANNELS_GHZ)]
    kappa = {"3.45": 1.01, "4.05": 1.02, "4.65": 1.03}
    (tmp_path / "sar_line_short.json").write_text(digital.json.dumps(dict(kappa=kappa, cal=cal)))
    t, desc, src = digital.load_targets(p, [("tt", 27), ("ss", 0)])
    assert src.name == "sar_line_short.json" and "kappa" in desc
    assert abs(t[("tt", 27, 4.05)]["target_ring_mhz"] - 4050 / 32 / 1.02) < 1e-9
    assert abs(t[("ss", 0, 4.65)]["target_ring_mhz"] - 4650 / 32 / 1.03) < 1e-9
    assert t[("tt", 27, 4.65)]["code"] == 102 and t[("ss", 0, 3.45)]["code"] is None
    (tmp_path / "sar_line_short.json").write_text(digital.json.dumps(dict(kappa={"3.45": 1.0}, cal=cal)))
    with pytest.raises(GalopError, match="sar_line_short.json"):
        digital.load_targets(p, [("tt", 27)])


def test_targets_old_form_and_default(tmp_path, capsys):
    """Old form {"t_off_ps", "cal"}: each cal row's target; no file: kappa 1.0 with a printed warning."""
    p = _tt27(tmp_path, "digital_ring_table_sim_x.csv")
    cal = [dict(corner="tt", temp=27, channel_ghz=ch, code=100, target_ring_mhz=ch * 1e3 / 33) for ch in
           digital.CHANNELS_GHZ]
    t, _, src = digital.load_targets(p, [("tt", 27)])
    assert src is None and "WARNING" in capsys.readouterr().out
    assert abs(t[("tt", 27, 4.05)]["target_ring_mhz"] - 4050 / 32) < 1e-9
    (tmp_path / "digital_sar_table_sim_x.json").write_text(digital.json.dumps(dict(t_off_ps=50.0, cal=cal)))
    t, _, src = digital.load_targets(p, [("tt", 27)])
    assert src.name == "digital_sar_table_sim_x.json"
    assert abs(t[("tt", 27, 4.05)]["target_ring_mhz"] - 4050 / 33) < 1e-9
    (tmp_path / "digital_sar_table_sim_x.json").write_text("{}")
    with pytest.raises(GalopError, match="digital_sar_table_sim_x.json"):
        digital.load_targets(p, [("tt", 27)])


def test_table_lookup_order(tmp_path, monkeypatch):
    """build/line32/ring_line_{full,short}.csv (the line bench's names), then the committed
    tests/cases/digital_ring_table_sim_*.csv, then the synthetic table."""
    monkeypatch.delenv("GALOP_RING_TABLE", raising=False)
    monkeypatch.setattr(digital, "BUILD", tmp_path / "build")
    monkeypatch.setattr(digital, "SIM_CASES", tmp_path / "cases")
    assert digital.find_table() == (digital.SYNTH_TABLE, False)
    digital.write_provenance(_tt27(tmp_path / "cases", "digital_ring_table_sim_short.csv"), None, "test")
    assert digital.find_table() == (tmp_path / "cases" / "digital_ring_table_sim_short.csv", True)
    _tt27(tmp_path / "build" / "line32", "ring_line_short.csv")
    assert digital.find_table()[0].name == "ring_line_short.csv"
    _tt27(tmp_path / "build" / "line32", "ring_line_full.csv")
    assert digital.find_table()[0].name == "ring_line_full.csv"


def test_rtl_mirrors_the_python_early_stop_code(monkeypatch):
    from galop import sar
    assert digital.rtl_fine_code() == sar.FINE_CODE
    monkeypatch.setattr(sar, "FINE_CODE", sar.FINE_CODE + 1)
    with pytest.raises(GalopError, match="FINE_CODE"):
        digital.rtl_fine_code()


def test_missing_table_and_unknown_view_give_clear_errors(tmp_path):
    with pytest.raises(GalopError, match="ring table missing"):
        digital.check_sar("rtl", table_path=tmp_path / "none.csv")
    with pytest.raises(GalopError, match="unknown"):
        digital.netlist_files("spice")


def _in_copy(faulted, fault, call):
    import json
    out = faulted(fault, "import json\nfrom galop import digital\n"
                         f"r = {call}\nprint(json.dumps(r, default=str))")
    return json.loads(out.strip().splitlines()[-1])


@need_iverilog
def test_fault_reg_bit_fails_register_bench(faulted):
    r = _in_copy(faulted, "rtl_reg_bit", 'digital.check_regs("rtl")')
    assert r["errors"] > 0


@need_iverilog
def test_fault_pn_tap_fails_pn_bench(faulted):
    r = _in_copy(faulted, "rtl_pn_tap", 'digital.check_pn("rtl")')
    assert r["errors"] > 0 and r["seq_mismatch"] > 0


@need_iverilog
def test_fault_sar_order_fails_sar_bench(faulted):
    r = _in_copy(faulted, "rtl_sar_order", 'digital.check_sar("rtl", table_path=digital.SYNTH_TABLE)')
    assert r["errors"] > 0
    assert sum(c["converged"] for c in r["cases"]) < len(r["cases"]) // 2


# ---------------------------------------------------------------- the committed simulated table is the line's

def test_committed_sim_table_was_made_from_this_line():
    """CI fails here (and in make digital-rtl) when the line's netlist or its ring/pulse benches changed after
    the committed table was made: run `make sim-short digital-table` and commit the table."""
    d = digital.check_provenance(digital.SIM_CASES / "digital_ring_table_sim_short.csv")
    assert d["inputs"] == digital.line_table_inputs()


def _made_table(tmp_path):
    p = _tt27(tmp_path, "digital_ring_table_sim_x.csv")
    sj = tmp_path / "digital_sar_table_sim_x.json"
    sj.write_text(digital.json.dumps(dict(kappa={"3.45": 1.0, "4.05": 1.0, "4.65": 1.0}, cal=[])))
    digital.write_provenance(p, sj, "test")
    return p, sj


def test_line_netlist_change_makes_the_table_stale(tmp_path, monkeypatch):
    from galop import netlist
    p, _ = _made_table(tmp_path)
    digital.check_provenance(p)
    monkeypatch.setattr(netlist, "SIZES", dict(netlist.SIZES))          # same sizes: same netlist, still fresh
    digital.check_provenance(p)
    monkeypatch.setattr(netlist, "SIZES", dict(netlist.SIZES, wsw=netlist.SIZES["wsw"] + 0.01))   # one switch 10 nm wider
    with pytest.raises(GalopError) as e:
        digital.check_provenance(p)
    msg = str(e.value)
    assert "digital_ring_table_sim_x.csv" in msg and "stale" in msg and "make sim-short digital-table" in msg
    assert "line netlist" in msg and "\n" not in msg


def test_line_template_and_bench_changes_make_the_table_stale(tmp_path, monkeypatch):
    import galop
    from galop import netlist
    p, _ = _made_table(tmp_path)
    cells = tmp_path / "cells"
    shutil.copytree(galop.CELLS / "line32", cells / "line32")
    monkeypatch.setattr(galop, "CELLS", cells)
    digital.check_provenance(p)
    tb = cells / "line32" / "tb_ring.sp.j2"
    tb.write_text(tb.read_text().replace(".option method=gear", ".option method=trap"))
    with pytest.raises(GalopError, match="tb_ring.sp.j2"):
        digital.check_provenance(p)
    monkeypatch.undo()
    env = netlist.jinja2.Environment(loader=netlist.jinja2.FileSystemLoader(str(cells)),
                                     undefined=netlist.jinja2.StrictUndefined, keep_trailing_newline=True)
    shutil.copytree(galop.CELLS / "delay_cell", cells / "delay_cell")
    shutil.copytree(galop.CELLS / "starve_bias", cells / "starve_bias")
    monkeypatch.setattr(netlist, "_ENV", env)
    digital.check_provenance(p)                          # the same templates, loaded from the copy
    t = cells / "line32" / "line32.sp.j2"
    t.write_text(t.read_text().replace("XLD1 op1 vdd vss galop_tapload", "XLD1 op1 vdd vss galop_tapload\nXLD2 op2 vdd vss galop_tapload"))
    with pytest.raises(GalopError, match="stale.*line netlist"):
        digital.check_provenance(p)


def test_edited_or_unsourced_table_fails(tmp_path):
    p, sj = _made_table(tmp_path)
    p.write_text(p.read_text().replace("\n", "\n", 1) + "\n")
    with pytest.raises(GalopError, match="edited after it was made"):
        digital.check_provenance(p)
    p, sj = _made_table(tmp_path)
    sj.write_text(sj.read_text().replace("1.0", "1.01", 1))
    with pytest.raises(GalopError, match="digital_sar_table_sim_x.json: missing or edited"):
        digital.check_provenance(p)
    digital.provenance_file(p).unlink()
    with pytest.raises(GalopError, match="no digital_ring_table_sim_x.source.json.*make sim-short digital-table"):
        digital.check_provenance(p)


def test_find_table_refuses_a_stale_committed_copy(tmp_path, monkeypatch):
    from galop import netlist
    monkeypatch.delenv("GALOP_RING_TABLE", raising=False)
    monkeypatch.setattr(digital, "BUILD", tmp_path / "build")
    monkeypatch.setattr(digital, "SIM_CASES", tmp_path / "cases")
    digital.write_provenance(_tt27(tmp_path / "cases", "digital_ring_table_sim_short.csv"), None, "test")
    assert digital.find_table()[1]
    monkeypatch.setattr(netlist, "SIZES", dict(netlist.SIZES, wsw=netlist.SIZES["wsw"] + 0.01))
    with pytest.raises(GalopError, match="stale"):
        digital.find_table()


def test_copy_checks_the_cached_decks(tmp_path, monkeypatch):
    """make digital-table copies a table only if its ring decks (cached under build/sim/<tag>/) hold the line
    netlist rendered now; then the copy carries the hashes."""
    from galop import netlist
    monkeypatch.setattr(digital, "BUILD", tmp_path / "build")
    monkeypatch.setattr(digital, "SIM_CASES", tmp_path / "cases")
    src = _tt27(tmp_path / "build" / "line32", "ring_line_short.csv")
    rows = ring.read_csv(src)[:3]
    ring.write_csv(rows, src)
    with pytest.raises(GalopError, match="none of its ring decks is cached"):
        digital.copy_sim_table("short")
    for r in rows:
        d = tmp_path / "build" / "sim" / "line_short" / f"ring_{r['corner']}_{int(r['temp'])}_{r['code']}"
        d.mkdir(parents=True)
        (d / "meas.json").write_text(digital.json.dumps(dict(deck="* tb\n" + netlist.line32() + ".end\n", meas={})))
    out = digital.copy_sim_table("short")
    assert digital.check_provenance(out[0])["inputs"] == digital.line_table_inputs()
    from galop.sizing import SIZES
    other = netlist.line32(p=dict(SIZES, wn=SIZES["wn"] + 1.0))        # another line (was: a faulted one)
    (d / "meas.json").write_text(digital.json.dumps(dict(deck="* tb\n" + other, meas={})))
    with pytest.raises(GalopError, match="made from another line netlist"):
        digital.copy_sim_table("short")
