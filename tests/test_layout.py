"""Layout flow unit checks (fast): the generators follow the CDL and SIZES, and the DRC/LVS wrappers
guard against empty inputs and count violations. The kit DRC/LVS runs of the real cells and of the
planted faults are the make targets `drc`, `lvs` and `layout-faults` (all in `make test`)."""
from pathlib import Path

import pytest

from galop import GalopError, drc, lvs, netlist
from galop.layout import rowcell
from galop.sizing import SIZES
from laygo2.object.physical import Instance



def _mos_widths(design):
    return sorted(float(e.params["w"].rstrip("u")) for _, e in design.items()
                  if isinstance(e, Instance) and e.cellname in ("nmos", "pmos"))


def test_cdl_parse_matches_template():
    text = netlist.delay_cell(sim=False)
    sub = rowcell.parse_cdl(text)
    lines = [l for l in text.splitlines() if l[:1] and l[0] in "MC"]
    assert len(sub.devs) == len(lines) and len(sub.devs) > 20
    assert sub.ports[:3] == ["a", "on", "op"]
    msna = next(d for d in sub.devs if d.name == "MSNA")
    assert (msna.w, msna.ng) == (round(SIZES["wsn"] * 1000), SIZES["ngs"])


def test_generator_is_parametric_in_sizes():
    """A size change in SIZES re-draws the devices (no width is hard-coded in the generator)."""
    p = dict(SIZES, wn=SIZES["wn"] + 1.0, wsn=SIZES["wsn"] * 0.5)
    d0, _ = rowcell.build(rowcell.parse_cdl(netlist.delay_cell(sim=False)))
    d1, _ = rowcell.build(rowcell.parse_cdl(netlist.delay_cell(sim=False, p=p)))
    w0, w1 = _mos_widths(d0), _mos_widths(d1)
    assert SIZES["wn"] in w0 and SIZES["wn"] + 1.0 in w1 and SIZES["wn"] not in w1
    assert SIZES["wsn"] * 0.5 in w1 and SIZES["wsn"] not in w1


def test_lvs_refuses_empty_schematic(tmp_path):
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"\0")
    (tmp_path / "x.cdl").write_text(".subckt x a b\n.ends x\n")
    with pytest.raises(GalopError, match="no devices"):
        lvs.run(gds)


TWO_ITEMS_LYRDB = '''<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>hand-written test input: two M2.b items and one Act.b item</description>
 <categories><category><name>M2.b</name></category><category><name>Act.b</name></category></categories>
 <cells><cell><name>T</name></cell></cells>
 <items>
  <item><category>'M2.b'</category><cell>T</cell><values><value>edge-pair: (0,0;1,0)/(0,0.1;1,0.1)</value></values></item>
  <item><category>'M2.b'</category><cell>T</cell><values><value>edge-pair: (2,0;3,0)/(2,0.1;3,0.1)</value></values></item>
  <item><category>'Act.b'</category><cell>T</cell><values><value>edge-pair: (5,0;6,0)/(5,0.1;6,0.1)</value></values></item>
 </items>
</report-database>
'''


def test_drc_counts_lyrdb_items(tmp_path):
    (tmp_path / "t.lyrdb").write_text(TWO_ITEMS_LYRDB)   # hand-written: two M2.b items, one Act.b
    c = drc.count_lyrdb(tmp_path, antenna=False)   # (the antenna categories: tests/test_drc_antenna.py)
    assert c["M2.b"] == 2 and c["Act.b"] == 1 and sum(c.values()) == 3
    with pytest.raises(GalopError, match="no .lyrdb"):
        drc.count_lyrdb(tmp_path / "empty")


def test_missing_gds_is_a_clear_error(tmp_path):
    with pytest.raises(GalopError, match="make layout"):
        drc.run(tmp_path / "none.gds")


def test_starve_bias_folds_to_the_stage_width():
    """The bias DAC (87 unit legs, one 726 um row unfolded) is folded into bands no wider than the delay
    cell, with every device unit kept (the line's width is then set by its stages)."""
    cell = rowcell.parse_cdl(netlist.delay_cell(sim=False), "galop_delay_cell")
    x0, _, x1, _ = rowcell.build(cell)[1]["box"]
    bias = rowcell.parse_cdl(netlist.starve_bias(sim=False))
    d, info = rowcell.build_folded(bias, x1 - x0)
    assert info["bands"] > 1 and info["box"][2] - info["box"][0] <= x1 - x0
    n_units = sum(v.m for v in bias.devs)
    n_inst = sum(1 for _, e in d.items() if isinstance(e, Instance) and e.cellname in ("nmos", "pmos", "cmim"))
    assert n_inst == n_units


def test_layout_check_rings_pass(tmp_path):
    """The ring check passes the real delay cell (GDS read back). That it fails a dropped and an opened ring is
    shown by the planted faults tests/faults/noring.patch and openring.patch (galop.faults, make layout-faults)."""
    from galop import layout_check
    from galop.layout import cellgen
    text = netlist.delay_cell(sim=False)
    ok, _ = cellgen.generate("galop_delay_cell", text, tmp_path / "ok" / "galop_delay_cell.gds")
    assert layout_check.check(ok)["bad"] == []


def test_compact_cell_tracks_only_over_their_pins():
    """Compact row (the line's cells): signal tracks are shorter than the cell; supplies run full width."""
    from galop import load_file
    m = load_file(Path(__file__).resolve().parents[1] / "cells/delay_cell/layout.py", "dl")
    sub = rowcell.parse_cdl(netlist.delay_cell(sim=False))
    _, info = rowcell.build(sub, **m.opts())
    x0, _, x1, _ = info["box"]
    full = [n for n, (a, b) in info["spans"].items() if (a, b) == (x0, x1)]
    assert set(full) == set(info["supply"].values())
    assert info["spans"]["op"][1] - info["spans"]["op"][0] < 0.5 * (x1 - x0)


def _two_row(sub_name="galop_delay_cell"):
    from galop import load_file
    m = load_file(Path(__file__).resolve().parents[1] / "cells/delay_cell/layout.py", "dl")
    return rowcell.parse_cdl(netlist.delay_cell(sim=False)), m.opts()


def test_two_row_cell_puts_inverters_in_columns():
    """Two-row floorplan (the line's cells): every NMOS lies below the middle channel and every PMOS above
    it, nets of one device kind run in the outer channels,
    a stage inverter's NMOS and PMOS gates share one x (a column), the chain nets' tracks are short and
    the cell is far narrower than the one-row cell (151 um before)."""
    from galop.layout import tworow
    sub, opts = _two_row()
    assert opts.get("tworow")
    d, info = rowcell.build(sub, **opts)
    ys = {e.cellname: [] for _, e in d.items() if isinstance(e, Instance)}
    for _, e in d.items():
        if isinstance(e, Instance):
            ys[e.cellname].append(int(e.xy[1]))
    mid = [info["tracks"][n] for n in info["tracks"] if info["channel"][n] == "mid"]
    assert {"a", "op", "on", "late"} <= {n for n in info["tracks"] if info["channel"][n] == "mid"}
    assert max(ys["nmos"]) < min(mid) < max(mid) < min(ys["pmos"])
    for n, ch in info["channel"].items():       # one-kind nets in the outer channels
        if ch == "n":
            assert info["tracks"][n] < min(ys["nmos"]), n
        elif ch == "p":
            assert info["tracks"][n] > max(ys["pmos"]), n
    x = {}
    for _, e in d.items():
        if isinstance(e, Instance) and e.cellname in ("nmos", "pmos"):
            x[e.name.rsplit("_", 1)[0]] = int(e.xy[0])
    nmos = {v.name: v for v in sub.devs if v.kind == "nmos"}
    # the stage's inverters (same drain and gate, driving a chained port): NMOS right under the PMOS
    pairs = [(n, p.name) for p in sub.devs if p.kind == "pmos" for n, v in nmos.items()
             if v.nets[:2] == p.nets[:2] and v.nets[0] in ("on", "op")]
    assert pairs and all(x[n] == x[p] for n, p in pairs), pairs
    x0, _, x1, _ = info["box"]
    assert x1 - x0 < 100000
    for n in ("op", "a"):
        assert info["spans"][n][1] - info["spans"][n][0] < 10000, n


def test_two_row_track_order_respects_stub_overlap():
    """Constrained left edge: a net that must lie below another gets the lower row; a cycle is a clear error."""
    from galop.layout import tworow
    span = {"vss": (0, 10000), "vdd": (0, 10000), "p": (0, 5000), "q": (0, 5000), "r": (6000, 9000)}
    row = tworow.assign_rows(span, {"p": {"q"}}, [["p", "q", "r"]], bottom=["vss"], top=["vdd"])
    assert row["vss"] == 0 and row["q"] < row["p"] < row["vdd"] and row["r"] == row["q"]
    with pytest.raises(GalopError, match="cycle"):
        tworow.assign_rows(span, {"p": {"q"}, "q": {"p"}}, [["p", "q", "r"]], bottom=["vss"], top=["vdd"])


def test_drc_reruns_a_crashed_deck_once_and_never_takes_a_crash_as_clean(tmp_path, monkeypatch):
    """galop.drc.run: a KLayout crash (signal 11, no violations counted) runs the deck once more; a second
    crash is an error, never a clean result; a clean rerun after one crash is clean."""
    import subprocess
    from collections import Counter
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")
    crash = (1, "ERROR: Signal number: 11\n")

    def fake(results, calls):
        def run(cmd, **kw):
            rc, out = results[min(len(calls), len(results) - 1)]
            calls.append(cmd)
            return subprocess.CompletedProcess(cmd, rc, out, "")
        return run
    monkeypatch.setattr(drc, "count_lyrdb", lambda d, antenna=True: Counter())
    calls = []
    monkeypatch.setattr(drc.subprocess, "run", fake([crash, crash], calls))
    with pytest.raises(GalopError, match="DRC deck failed"):
        drc.run(gds, run_dir=tmp_path / "r1")
    assert len(calls) == 2
    calls = []
    monkeypatch.setattr(drc.subprocess, "run", fake([crash, (0, "")], calls))
    assert drc.run(gds, run_dir=tmp_path / "r2") == Counter()
    assert len(calls) == 2


def test_kit_pycell_import_is_safe_in_parallel():
    """The kit's PCell library writes <tmp>/<module>_pre.py at a fixed name and removes it after importing:
    parallel imports raced (FileNotFoundError: /tmp/via_stack_code_pre.py, CI of 17 Dec). galop.layout.kit.db()
    gives each import a private temporary folder: 6 interpreters importing at once must all register SG13_dev."""
    import subprocess
    import sys
    code = ("from galop.layout import kit; kdb = kit.db(); "
            "import sys; sys.exit(0 if kdb.Library.library_by_name('SG13_dev') is not None else 3)")
    procs = [subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
             for _ in range(6)]
    outs = [(p.wait(), p.stdout.read().decode()[-300:]) for p in procs]
    assert all(rc == 0 for rc, _ in outs), outs


def test_committed_plots_are_small():
    """The brief: committed plots < 300 kB (300 000 bytes); galop.layout.png keeps its views under MAX_BYTES."""
    import subprocess
    from galop import ROOT
    from galop.layout import png
    assert png.MAX_BYTES < 300_000
    files = subprocess.run(["git", "ls-files", "*.png"], cwd=ROOT, capture_output=True, text=True).stdout.split()
    assert files, "no committed plot found: git ls-files failed?"
    big = [(f, (ROOT / f).stat().st_size) for f in files if (ROOT / f).is_file() and (ROOT / f).stat().st_size >= 300_000]
    assert not big, f"plots of 300 kB or more: {big}"
