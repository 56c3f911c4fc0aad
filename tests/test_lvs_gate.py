"""The LVS gate (galop/lvs.py) on constructed inputs (issue 15): each way an LVS run can look like a PASS
without being one must FAIL, and a matching case must PASS.

The LVS databases are built here with klayout.db (a layout of MOS3 devices drawn as diffusion crossed by
poly, a reference netlist written in code, KLayout's own NetlistComparer), in well under a second; the
runner's log is the text the kit's run_lvs.py prints (its summary table and KLayout's result line). The
run() path is exercised with a stand-in for the kit runner that writes a chosen log and database, so the
missing/unreadable-database and UNKNOWN-status paths are proven through the same code the make targets
use. The kit deck itself runs in `make lvs` / `make stage-lvs` / `make stage-faults`."""
import sys
import textwrap
from pathlib import Path

import pytest

from galop import GalopError, lvs, records

kdb = pytest.importorskip("klayout.db")

LOG_PASS = ("INFO : Congratulations! Netlists match.\n"
            "| Status           | PASS                                                         |\n")
LOG_FAIL = ("ERROR : Netlists don't match\n"
            "| Status           | FAIL                                                         |\n")
LOG_UNKNOWN = ("INFO : Congratulations! Netlists match.\n"
               "| Status           | UNKNOWN                                                      |\n")
CDL = ".subckt TOP a b\nM0 a b a a nmos w=1u l=0.2u\nM1 a b a a nmos w=2u l=0.2u\n.ends TOP\n"



def _extract_with_reference(ly, top, diff, poly, metal):
    """The toy deck: NMOS from diff x poly, S/D and poly and metal connected; an empty reference netlist with
    the NMOS class and a TOP circuit for the caller to fill. Returns (lvs db, reference, class, circuit)."""
    db = kdb.LayoutVsSchematic(kdb.RecursiveShapeIterator(ly, top, []))
    rd, rp, rm = db.make_layer(diff, "diff"), db.make_layer(poly, "poly"), db.make_layer(metal, "metal")
    gate, sd = rd & rp, rd - rp
    db.register(gate, "gate")
    db.register(sd, "sd")
    db.extract_devices(kdb.DeviceExtractorMOS3Transistor("NMOS"), {"SD": sd, "G": gate, "P": rp})
    db.connect(sd)
    db.connect(rp)
    db.connect(rm)
    db.connect(sd, rm)
    db.extract_netlist()
    ref = kdb.Netlist()
    dc = kdb.DeviceClassMOS3Transistor()
    dc.name = "NMOS"
    ref.add(dc)
    c = kdb.Circuit()
    c.name = "TOP"
    ref.add(c)
    return db, ref, dc, c

def make_lvsdb(path, lay=(1.0, 2.0), sch=(1.0, 2.0), compare=True):
    """An .lvsdb of circuit TOP: one layout MOS3 per width in `lay` (um; L 0.2 um), one schematic MOS3 per
    width in `sch`; the sources share one net, gates and drains are each device's own (distinct widths and a
    common source: an unambiguous match)."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TOP")
    diff, poly, metal = ly.layer(1, 0), ly.layer(2, 0), ly.layer(3, 0)
    for i, w in enumerate(lay):
        x, h = i * 5000, int(round(w * 1000))
        top.shapes(diff).insert(kdb.Box(x, 0, x + 3000, h))
        top.shapes(poly).insert(kdb.Box(x + 1400, -300, x + 1600, h + 300))
        top.shapes(metal).insert(kdb.Box(x + 200, -1000, x + 400, 500))      # left S/D down to the common bar
    if len(lay) > 1:
        top.shapes(metal).insert(kdb.Box(200, -1000, (len(lay) - 1) * 5000 + 400, -800))
    db, ref, dc, c = _extract_with_reference(ly, top, diff, poly, metal)
    common = c.create_net("s") if len(sch) > 1 else None
    for i, w in enumerate(sch):
        d = c.create_device(dc, f"M{i}")
        d.set_parameter("W", w)
        d.set_parameter("L", 0.2)
        for t in ("S", "G", "D"):
            d.connect_terminal(t, common if (t == "S" and common) else c.create_net(f"n{i}{t.lower()}"))
    db.reference = ref
    if compare:
        db.compare(kdb.NetlistComparer())
    db.write(str(path))
    return Path(path)


def judge(tmp_path, log=LOG_PASS, **kw):
    return lvs.verdict(log, lvs.parse_lvsdb(make_lvsdb(tmp_path / "t.lvsdb", **kw)))


# ---- verdict on constructed databases and logs --------------------------------------------------------
def test_matching_case_passes(tmp_path):
    ok, why = judge(tmp_path)
    assert ok and why == []
    db = lvs.parse_lvsdb(tmp_path / "t.lvsdb")
    assert db["devices"] == (2, 2) and db["netlist_devices"] == (2, 2) and db["bad"] == []


def test_status_unknown_is_a_fail(tmp_path):
    """IHP-Open-PDK #1196: the runner can say UNKNOWN; with everything else matching it is still a FAIL."""
    ok, why = judge(tmp_path, log=LOG_UNKNOWN)
    assert not ok and any("UNKNOWN" in w for w in why)
    assert lvs.run_status(LOG_UNKNOWN) == "UNKNOWN" and lvs.run_status(LOG_PASS) == "PASS"


def test_no_summary_or_no_match_line_is_a_fail(tmp_path):
    ok, why = judge(tmp_path, log="INFO : Congratulations! Netlists match.\n")   # runner stopped early
    assert not ok and any("status none" in w for w in why)
    ok, why = judge(tmp_path, log="| Status | PASS |\n")                          # KLayout's line missing
    assert not ok and any("Netlists match" in w for w in why)
    ok, why = judge(tmp_path, log=LOG_FAIL)
    assert not ok


def test_device_count_mismatch_fails(tmp_path):
    """One schematic device more than the layout: the counts differ (and the comparer says so too)."""
    ok, why = judge(tmp_path, sch=(1.0, 2.0, 3.0))
    assert not ok and any("device count layout 2 != schematic 3" in w for w in why)
    assert any("circuit TOP/TOP: 2 layout devices, 3 schematic" in w for w in why)


def test_count_mismatch_alone_fails_even_if_every_pair_matches(tmp_path):
    """The count comparison stands on its own: a database whose pairs all say Match but whose netlists
    hold different numbers of devices (or none) is a FAIL."""
    base = dict(bad=[], devices=(38, 38), netlist_devices=(38, 38), per_circuit=[("c", "C", 38, 38)])
    assert lvs.verdict(LOG_PASS, base) == (True, [])
    for change in (dict(netlist_devices=(38, 37)), dict(devices=(38, 37)),
                   dict(per_circuit=[("c", "C", 38, 37)]),
                   dict(devices=(0, 0), netlist_devices=(0, 0), per_circuit=[("c", "C", 0, 0)])):
        ok, why = lvs.verdict(LOG_PASS, dict(base, **change))
        assert not ok and why, change


def test_width_mismatch_fails(tmp_path):
    ok, why = judge(tmp_path, sch=(1.0, 2.01))        # one device 10 nm wider in the schematic
    assert not ok and any(w.startswith("device ") for w in why)


def test_empty_layout_fails(tmp_path):
    """IHP-Open-PDK #1197: an empty layout netlist against a schematic with devices."""
    ok, why = judge(tmp_path, lay=())
    assert not ok and any("no devices on one side (layout 0, schematic 2)" in w for w in why)


# ---- missing / unreadable / empty databases: one-line errors naming the file ----------------------------
def test_missing_lvsdb_is_an_error(tmp_path):
    p = tmp_path / "none.lvsdb"
    with pytest.raises(GalopError, match=r"none\.lvsdb: LVS database not found.*rerun") as e:
        lvs.parse_lvsdb(p)
    assert "\n" not in str(e.value)


def test_unreadable_lvsdb_is_an_error(tmp_path):
    p = tmp_path / "bad.lvsdb"
    p.write_text("#%lvsdb-klayout\nJ(\n W(TOP\n garbage ((( \n")
    with pytest.raises(GalopError, match=r"bad\.lvsdb: LVS database unreadable") as e:
        lvs.parse_lvsdb(p)
    assert "\n" not in str(e.value)
    p.write_text("not a database")             # klayout.db reads this without complaint, as empty
    with pytest.raises(GalopError, match=r"bad\.lvsdb: LVS database unreadable \(no '#%lvsdb-klayout' header"):
        lvs.parse_lvsdb(p)
    p.write_bytes(b"")
    with pytest.raises(GalopError, match=r"bad\.lvsdb: LVS database unreadable"):
        lvs.parse_lvsdb(p)


def test_empty_cross_reference_is_an_error(tmp_path):
    p = make_lvsdb(tmp_path / "nocmp.lvsdb", compare=False)        # extracted, never compared
    with pytest.raises(GalopError, match=r"nocmp\.lvsdb: empty cross reference"):
        lvs.parse_lvsdb(p)
    p = make_lvsdb(tmp_path / "void.lvsdb", lay=(), sch=())          # compared, nothing on either side
    with pytest.raises(GalopError, match=r"void\.lvsdb: empty cross reference"):
        lvs.parse_lvsdb(p)


# ---- the run()/main() path with a stand-in runner ---------------------------------------------------
FAKE_RUNNER = textwrap.dedent('''
    import os, shutil, sys
    run_dir = next(a.split("=", 1)[1] for a in sys.argv if a.startswith("--run_dir="))
    src = os.environ.get("FAKE_LVSDB", "")
    if src == "garbage":
        open(os.path.join(run_dir, "TOP.lvsdb"), "w").write("not a database")
    elif src:
        shutil.copy(src, os.path.join(run_dir, "TOP.lvsdb"))
    sys.stdout.write(os.environ["FAKE_LOG"])
''')


@pytest.fixture
def fake(tmp_path, monkeypatch):
    r = tmp_path / "run_lvs.py"
    r.write_text(FAKE_RUNNER)
    monkeypatch.setattr(lvs, "runner", lambda: r)
    monkeypatch.setattr(records, "REC_DIR", tmp_path / "records")
    monkeypatch.setattr(lvs, "BUILD", tmp_path / "build")      # run folders under tmp_path too
    gds = tmp_path / "TOP.gds"
    gds.write_bytes(b"\0")                 # never read: the stand-in runner ignores it
    (tmp_path / "TOP.cdl").write_text(CDL)

    def go(log, lvsdb, *args):
        monkeypatch.setenv("FAKE_LOG", log)
        monkeypatch.setenv("FAKE_LVSDB", str(lvsdb) if lvsdb else "")
        return lvs.main([str(gds), *args])
    return go, gds, tmp_path


def _check(tmp_path, fault=False):
    """The check record main() wrote for TOP.gds (lvs:top, or fault:lvs:top under --expect-fail)."""
    import json
    f = tmp_path / "records" / "checks" / (("fault__" if fault else "") + "lvs__top.json")
    return json.loads(f.read_text())


def test_run_path_pass_and_unknown(fake, capsys):
    go, gds, tmp = fake
    good = make_lvsdb(tmp / "good.lvsdb")
    assert go(LOG_PASS, good) == 0
    assert "PASS (runner PASS; devices layout 2, schematic 2" in capsys.readouterr().out
    assert _check(tmp)["passed"] is True
    # UNKNOWN with a matching database: a FAIL (exit 1 here: not on the unmet list) ...
    assert go(LOG_UNKNOWN, good) == 1
    assert "FAIL" in capsys.readouterr().out and _check(tmp)["passed"] is False
    # ... and so a planted fault reported UNKNOWN counts as caught (--expect-fail keeps its meaning)
    assert go(LOG_UNKNOWN, good, "--expect-fail") == 0
    assert _check(tmp, fault=True)["passed"] is True


def test_run_path_missing_or_unreadable_db_is_an_error_never_a_caught_fault(fake, capsys):
    go, gds, tmp = fake
    for db in (None, "garbage"):
        for args in ((), ("--expect-fail",)):
            assert go(LOG_FAIL, db, *args) == 2, (db, args)
            out = capsys.readouterr().out
            line = next(ln for ln in out.splitlines() if ln.startswith("error:"))
            assert "TOP.lvsdb" in line and "rerun" in line
            assert ("not found" if db is None else "unreadable") in line
            assert _check(tmp, fault=bool(args))["passed"] is False
    # a count mismatch through run(): FAIL, and a caught fault under --expect-fail
    short = make_lvsdb(tmp / "short.lvsdb", lay=(1.0,))
    assert go(LOG_PASS, short) == 1
    assert "device count layout 1 != schematic 2" in capsys.readouterr().out
    assert go(LOG_PASS, short, "--expect-fail") == 0
    assert _check(tmp, fault=True)["passed"] is True
    # and a matching case is a planted fault NOT caught
    assert go(LOG_PASS, make_lvsdb(tmp / "good.lvsdb"), "--expect-fail") == 1
    assert "planted fault NOT caught" in capsys.readouterr().out


def make_stacks_lvsdb(path, lay=((1.0, 1.0), (1.0, 1.0)), sch=((1.0, 1.0), (1.0, 1.0))):
    """Identical series stacks in parallel (the driver's single-diffusion legs): each stack one diffusion
    crossed by two gates (ga at the `a` end, gb at the `b` end), its middle node uncontacted and unlabelled;
    all `a` ends on one metal bar, all `b` ends on another, the gates on two more. Widths (um) per stack:
    (device at a, device at b); a stepped diffusion draws two widths."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TOP")
    diff, poly, metal = ly.layer(1, 0), ly.layer(2, 0), ly.layer(3, 0)
    n = len(lay)
    for i, (wa, wb) in enumerate(lay):
        x = i * 6000
        ha, hb = int(round(wa * 1000)), int(round(wb * 1000))
        top.shapes(diff).insert(kdb.Box(x, 0, x + 1700, ha))
        top.shapes(diff).insert(kdb.Box(x + 1700, 0, x + 3400, hb))
        for gx, net_y in ((x + 1000, -2000), (x + 2200, 4000)):
            top.shapes(poly).insert(kdb.Box(gx, net_y if net_y < 0 else -300, gx + 200,
                                            max(ha, hb) + 300 if net_y < 0 else net_y))
        top.shapes(metal).insert(kdb.Box(x + 200, -1000, x + 400, 200))           # a end down to bar a
        top.shapes(metal).insert(kdb.Box(x + 3000, 200, x + 3200, 3000))          # b end up to bar b
    top.shapes(metal).insert(kdb.Box(200, -1000, (n - 1) * 6000 + 400, -800))
    top.shapes(metal).insert(kdb.Box(3000, 2800, (n - 1) * 6000 + 3200, 3000))
    top.shapes(poly).insert(kdb.Box(1000, -2000, (n - 1) * 6000 + 1200, -1800))    # gate bar ga
    top.shapes(poly).insert(kdb.Box(2200, 3800, (n - 1) * 6000 + 2400, 4000))      # gate bar gb
    db, ref, dc, c = _extract_with_reference(ly, top, diff, poly, metal)
    a, b, ga, gb = (c.create_net(k) for k in ("a", "b", "ga", "gb"))
    for i, (wa, wb) in enumerate(sch):
        x = c.create_net(f"x{i}")
        for nm, w, g, s_, d_ in ((f"MA{i}", wa, ga, a, x), (f"MB{i}", wb, gb, x, b)):
            dev = c.create_device(dc, nm)
            dev.set_parameter("W", w)
            dev.set_parameter("L", 0.2)
            dev.connect_terminal("S", s_)
            dev.connect_terminal("G", g)
            dev.connect_terminal("D", d_)
    db.reference = ref
    db.compare(kdb.NetlistComparer())
    db.write(str(path))
    return Path(path)


def test_ambiguous_stack_nodes_pass_but_sizes_still_fail(tmp_path):
    """Parallel identical stacks leave their unlabelled middle nodes ambiguous (net pairs MatchWithWarning):
    counted, not failed. A stack drawn with one device at half width still FAILS (device pair), and so does
    a stack too few."""
    res = lvs.parse_lvsdb(make_stacks_lvsdb(tmp_path / "s.lvsdb"))
    assert len(res["ambiguous"]) == 2 and res["bad"] == []
    assert lvs.verdict(LOG_PASS, res) == (True, [])
    res = lvs.parse_lvsdb(make_stacks_lvsdb(tmp_path / "h.lvsdb", lay=((1.0, 1.0), (1.0, 0.5))))
    ok, why = lvs.verdict(LOG_PASS, res)
    assert not ok and any(w.startswith("device ") for w in why)
    res = lvs.parse_lvsdb(make_stacks_lvsdb(tmp_path / "c.lvsdb", lay=((1.0, 1.0),)))
    ok, why = lvs.verdict(LOG_PASS, res)
    assert not ok
