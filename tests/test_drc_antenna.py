"""Issue 21: every block DRC runs the kit's antenna rules (run_drc.py --antenna) and counts them.
Fast unit checks: the lyrdb counting of the antenna categories (merged report or separate part files), the
report without the antenna deck's categories is an error, galop.drc.run and galop.digital.drc pass the option,
the driver's generator refuses a gate-only net without its antenna diode. The kit runs themselves (every
block's DRC, the planted antenna fault and its twin) are make targets in `make test`."""
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from galop import GalopError, drc

ROOT = Path(__file__).resolve().parents[1]


def _lyrdb(cats, items):
    """A report-database text in the layout the kit's runner writes (hand-written here)."""
    c = "".join(f"<category><name>{k}</name></category>" for k in cats)
    i = "".join(f"<item><category>'{k}'</category><cell>T</cell><values><value>box: (0,0;1,1)</value></values>"
                f"</item>" for k in items)
    return (f"<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database><categories>{c}</categories>"
            f"<cells><cell><name>T</name></cell></cells><items>{i}</items></report-database>\n")


MAIN = ["M2.b", "Act.b"]


def test_antenna_categories_are_counted(tmp_path):
    # merged report (the runner's *_full.lyrdb): main and antenna categories in one file
    (tmp_path / "x_full.lyrdb").write_text(_lyrdb(MAIN + list(drc.ANTENNA_CATS) + ["Ant.b_Metal3"],
                                                  ["Ant.b_Metal3", "Ant.b_Metal3", "Ant.b_TopMetal2", "M2.b"]))
    c = drc.count_lyrdb(tmp_path)
    assert c["Ant.b_Metal3"] == 2 and c["Ant.b_TopMetal2"] == 1 and c["M2.b"] == 1
    assert drc.antenna_count(c) == 3 and sum(c.values()) == 4


def test_antenna_report_written_separately_is_counted(tmp_path):
    # single-worker mode: the runner leaves one report per deck; the antenna part must be read too
    (tmp_path / "x_main.lyrdb").write_text(_lyrdb(MAIN, []))
    (tmp_path / "x_antenna.lyrdb").write_text(_lyrdb(drc.ANTENNA_CATS, ["Ant.a"]))
    c = drc.count_lyrdb(tmp_path)
    assert c == Counter({"Ant.a": 1}) and drc.antenna_count(c) == 1


def test_report_without_the_antenna_deck_is_an_error(tmp_path):
    # a clean main report whose antenna part is missing (the runner drops a failed deck from its merge)
    (tmp_path / "x_full.lyrdb").write_text(_lyrdb(MAIN, []))
    with pytest.raises(GalopError, match="antenna deck did not run"):
        drc.count_lyrdb(tmp_path)
    # a deck stopped half-way: Ant.i (its last rule) missing
    (tmp_path / "x_full.lyrdb").write_text(_lyrdb(MAIN + [k for k in drc.ANTENNA_CATS if k != "Ant.i"], []))
    with pytest.raises(GalopError, match="Ant.i"):
        drc.count_lyrdb(tmp_path)
    assert drc.count_lyrdb(tmp_path, antenna=False) == Counter()


def test_run_passes_the_antenna_option(tmp_path, monkeypatch):
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")
    calls = []

    def fake(cmd, **kw):
        calls.append(cmd)
        rd = Path(next(a for a in cmd if a.startswith("--run_dir=")).split("=", 1)[1])
        (rd / "x_x_full.lyrdb").write_text(_lyrdb(MAIN + list(drc.ANTENNA_CATS), ["Ant.b_Metal4"]))
        return subprocess.CompletedProcess(cmd, 1, "", "")
    monkeypatch.setattr(drc.subprocess, "run", fake)
    c = drc.run(gds, run_dir=tmp_path / "r")
    assert c == Counter({"Ant.b_Metal4": 1})
    opts = [a for a in calls[0] if a.startswith("--") and "=" not in a]
    assert sorted(opts) == ["--antenna", "--no_density"]        # nothing else switched off


def test_run_without_antenna_categories_is_never_clean(tmp_path, monkeypatch):
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")

    def fake(cmd, **kw):
        rd = Path(next(a for a in cmd if a.startswith("--run_dir=")).split("=", 1)[1])
        (rd / "x_x_full.lyrdb").write_text(_lyrdb(MAIN, []))
        return subprocess.CompletedProcess(cmd, 0, "", "")
    monkeypatch.setattr(drc.subprocess, "run", fake)
    with pytest.raises(GalopError, match="antenna deck"):
        drc.run(gds, run_dir=tmp_path / "r")


def test_digital_drc_passes_the_antenna_option(tmp_path, monkeypatch):
    from galop import digital
    monkeypatch.setattr(digital, "SIGN", tmp_path)
    calls = []
    drop_antenna = False

    def fake(cmd, log, what, cwd=None, env=None, check=True):
        calls.append([str(c) for c in cmd])
        rd = Path(next(str(a) for a in cmd if str(a).startswith("--run_dir=")).split("=", 1)[1])
        rd.mkdir(parents=True, exist_ok=True)
        full = not drop_antenna
        (rd / "g_full.lyrdb").write_text(_lyrdb(MAIN + (list(drc.ANTENNA_CATS) if full else []),
                                                ["Ant.b_Metal2"] if full else ["M1.a"]))
        return ""
    monkeypatch.setattr(digital, "_run", fake)
    r = digital.drc(tmp_path / "g.gds")
    assert "--antenna" in calls[0] and "--no_density" in calls[0]
    assert r["violations"] == 1 and r["antenna"] == 1
    assert not any(a.startswith("--table=") for a in calls[0])          # the full deck, never a table subset
    drop_antenna = True                                                # a report without the antenna deck
    with pytest.raises(GalopError, match="antenna"):
        digital.drc(tmp_path / "g.gds", "drc2")


def _driver_layout():
    from galop import load_file
    return load_file(ROOT / "cells" / "driver" / "layout.py", "driver_layout_t21")


def test_driver_every_gate_only_net_has_its_antenna_diode():
    from galop import driver_bench as db
    L = _driver_layout()
    text = db.cell(sim=False)
    need = L.gate_only_nets(text)
    assert need == {"in", "stby", "g0", "g1", "g2"}          # the block's inputs: gates only
    assert {d[2] for d in L.diodes(text)} == need
    assert all(d[3] == "dantenna" and d[1] == "vss" and d[4] * d[5] > 160000 for d in L.diodes(text))  # Ant.g
    # a template that leaves one out is refused before anything is drawn
    bad = "\n".join(l for l in text.splitlines() if not l.startswith("DANT_g1 "))
    with pytest.raises(GalopError, match="g1"):
        L.antenna_diodes(None, None, bad)
    # the simulation netlist leaves them out (the kit model stalls a transient: test below bounds what it omits)
    assert "dantenna" not in db.cell(sim=True)


DIODE_DECK = """* one kit dantenna as the driver draws it (0.78 x 0.78 um), reverse biased: leakage (DC) and C (AC, 1 GHz)
.lib cornerMOSlv.lib mos_{corner}
.lib cornerDIO.lib {dio}
.temp {temp}
XD1 0 k dantenna w=0.78u l=0.78u
V1 k 0 dc {v} ac 1
.control
op
let ileak = -i(V1)
print ileak
ac lin 1 1e9 1e9
let cj = imag(-i(V1)) / (2 * pi * 1e9)
print cj
.endc
.end
"""


@pytest.mark.parametrize("corner,dio,temp", [("tt", "dio_tt", 27), ("ff", "dio_ff", 85)])
def test_antenna_diode_load_left_out_of_the_benches_is_small(tmp_path, corner, dio, temp):
    """What the transient benches omit (the five input diodes): per diode at 1.2 V reverse, C must stay under
    0.5 fF (2 % of the ~25 fF driver input the combiner bench measures) and the five together must leak under
    1 % of the tile's standby limit (spec standby_leakage), worst at ff/85 C. Measured with the kit model."""
    from galop import pdk, spec
    d = pdk.prepare_run_dir(tmp_path)
    (d / "d.sp").write_text(DIODE_DECK.format(corner=corner, dio=dio, temp=temp, v=1.2))
    r = subprocess.run(["ngspice", "-b", "d.sp"], cwd=d, env=pdk.env(), capture_output=True, text=True)
    vals = dict(l.replace(" ", "").split("=", 1) for l in r.stdout.splitlines()
                if l.replace(" ", "").startswith(("ileak=", "cj=")))
    i_na, c_ff = float(vals["ileak"]) * 1e9, float(vals["cj"]) * 1e15
    lim_ua = spec.load()["standby_leakage"].limit
    print(f"dantenna 0.78x0.78 at {corner}/{temp} C, 1.2 V reverse: C {c_ff:.3f} fF, leakage {i_na:.3f} nA; "
          f"five: {5 * i_na:.2f} nA of the {lim_ua} uA standby limit")
    assert 0 < c_ff < 0.5
    assert 0 < 5 * i_na < 0.01 * lim_ua * 1e3


def test_fault_script_is_marked_and_refuses_a_net_with_a_diode(tmp_path):
    p = ROOT / "tests" / "faults" / "lib" / "antenna_plate.py"
    assert "DELIBERATE TEST BUG" in p.read_text().splitlines()[0]
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    t = ly.create_cell("T")
    box = lambda l, d, *b: t.shapes(ly.layer(l, d)).insert(kdb.Box(*b))
    # one gate (poly over activ, 0.13 x 1 um) whose poly pad is contacted up to a Metal3 pin "g"
    box(1, 0, 0, 0, 1000, 1000)
    box(5, 0, 435, -300, 565, 1600)
    box(5, 0, 350, 1300, 650, 1600)
    box(6, 0, 420, 1370, 580, 1530)
    for l in ((8, 0), (10, 0), (30, 0)):
        box(*l, 300, 1250, 700, 1650)
    box(19, 0, 405, 1355, 595, 1545)
    box(29, 0, 405, 1355, 595, 1545)
    t.shapes(ly.layer(30, 25)).insert(kdb.Text("g", kdb.Trans(500, 1450)))
    gds = tmp_path / "t.gds"
    ly.write(str(gds))
    out = tmp_path / "f.gds"
    r = subprocess.run([sys.executable, str(p), str(gds), "--net", "g", "--ratio", "202", "--out", str(out),
                        "--height", "2"], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    ratio = float(r.stdout.split("ratio ")[1].split()[0])
    assert abs(ratio - 202) < 1.0 and out.is_file()
    # the same gate with a source/drain contact on its net (a diode to the deck) is refused
    box(6, 0, 100, 100, 260, 260)
    box(8, 0, 50, 50, 310, 1650)
    ly.write(str(gds))
    r = subprocess.run([sys.executable, str(p), str(gds), "--net", "g", "--ratio", "202", "--out", str(out)],
                       capture_output=True, text=True)
    assert r.returncode == 2 and "diffusion" in r.stdout
