"""The planted-fault runner (galop/faults.py) and the fault files of tests/faults/: every file is headed as a
deliberate test bug with a check and expectations the runner reads; every patch applies to the product as it
is now (exactly, no fuzz) and, applied, damages nothing but what it says; a patch that no longer applies is a
one-line error naming it; the CDL damage helpers change exactly one thing; the product carries no fault option
(the options the issue named are gone from the generators, templates and benches)."""
import re
import subprocess
from pathlib import Path

import pytest

from galop import GalopError, faults

ROOT = Path(__file__).resolve().parents[1]


def test_every_fault_file_is_headed_and_its_patch_applies(tmp_path):
    allf = faults.files()
    assert len(allf) >= 30
    dst = tmp_path / "copy"                      # one copy of the sources: every patch is only dry-run on it
    for rel in faults.SOURCES:
        dst.joinpath(rel).parent.mkdir(parents=True, exist_ok=True)
        subprocess.run(["cp", "-r", str(ROOT / rel), str(dst / rel)], check=True)
    for name, path in allf.items():
        first = path.read_text().splitlines()[0]
        assert first.startswith("# DELIBERATE TEST BUG"), name
        h = faults.parse(path)
        assert re.fullmatch(r"[a-z0-9_]+(:[a-z0-9_./-]+)+", h["check"]), name
        assert h["run"] and h["expect"], name
        if path.suffix == ".patch":
            p = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "--fuzz=0", "-d", str(dst),
                                "-i", str(path)], capture_output=True, text=True)
            assert p.returncode == 0, f"{name}: {p.stdout}{p.stderr}"
            text = path.read_text()
            added = [ln for ln in text.splitlines() if ln.startswith("+") and not ln.startswith("+++")]
            assert any("DELIBERATE TEST BUG" in ln for ln in added), f"{name}: the damage itself is not marked"


def test_unheaded_file_and_stale_patch_are_one_line_errors(tmp_path):
    bad = tmp_path / "x.patch"
    bad.write_text("# a patch\n# check: fault:x\n# run: true\n# expect: lvs fail a.gds\n")
    with pytest.raises(GalopError, match="DELIBERATE TEST BUG"):
        faults.parse(bad)
    stale = tmp_path / "stale.patch"
    stale.write_text("# DELIBERATE TEST BUG: test\n# check: fault:x\n# run: true\n# expect: lvs fail a.gds\n"
                     "--- a/galop/netlist.py\n+++ b/galop/netlist.py\n@@ -1,2 +1,2 @@\n-no such line\n+x\n"
                     " nor this one\n")
    dst = tmp_path / "copy"
    (dst / "galop").mkdir(parents=True)
    (dst / "galop" / "netlist.py").write_text((ROOT / "galop" / "netlist.py").read_text())
    with pytest.raises(GalopError) as e:
        faults.apply_patch(stale, dst)
    msg = str(e.value)
    assert "stale.patch" in msg and "no longer applies" in msg and "\n" not in msg
    assert (dst / "galop" / "netlist.py").read_text() == (ROOT / "galop" / "netlist.py").read_text()


def test_expectations_parse_with_alternatives(tmp_path):
    p = tmp_path / "f.patch"
    p.write_text("# DELIBERATE TEST BUG: x\n# check: fault:x\n# run: {py} -m galop.x\n"
                 "# expect: check fail a:b or rows fail bench channel_centre tt27\n# expect: lvs pass g.gds\n")
    h = faults.parse(p)
    assert h["expect"] == [[["check", "fail", "a:b"], ["rows", "fail", "bench", "channel_centre", "tt27"]],
                           [["lvs", "pass", "g.gds"]]]
    assert faults._bench(h)
    p.write_text("# DELIBERATE TEST BUG: x\n# check: fault:x\n# run: true\n# expect: lvs maybe g.gds\n")
    with pytest.raises(GalopError, match="bad expect line"):
        faults.parse(p)


CDL = """* test
.subckt galop_delay_cell a on op vdd vss k0 k1
MNA on a vna vss sg13_lv_nmos w=7.0u l=0.13u ng=2 m=1
MPA on a vpa vdd sg13_lv_pmos w=14.0u l=0.13u ng=2 m=1
.ends galop_delay_cell
.subckt galop_line32 x y vdd vss
XS0 x y z vdd vss k0 k1 galop_delay_cell
.ends galop_line32
"""


def test_cdl_swap_and_scale_change_one_thing(tmp_path):
    f = tmp_path / "c.cdl"
    f.write_text(CDL)
    line = faults.cdl_swap_ports(f, "galop_delay_cell", "op", "on")
    assert line == ".subckt galop_delay_cell a op on vdd vss k0 k1"
    diff = [(a, b) for a, b in zip(CDL.splitlines(), f.read_text().splitlines()) if a != b]
    assert len(diff) == 1
    f.write_text(CDL)
    old, new = faults.cdl_scale(f, "galop_delay_cell", "MNA", "w", 2e-6)
    assert (old, new) == ("7.0u", "7.000014u")
    assert "MNA on a vna vss sg13_lv_nmos w=7.000014u l=0.13u" in f.read_text()
    assert "MPA on a vpa vdd sg13_lv_pmos w=14.0u" in f.read_text()
    f.write_text(CDL)
    assert faults.cdl_scale(f, "galop_delay_cell", "MNA", "l", 2e-6)[1] == "0.13000026u"
    for call in (lambda: faults.cdl_swap_ports(f, "nocell", "a", "b"),
                 lambda: faults.cdl_swap_ports(f, "galop_delay_cell", "op", "nosuch"),
                 lambda: faults.cdl_scale(f, "galop_delay_cell", "MXX", "w", 1e-6)):
        with pytest.raises(GalopError, match="update the fault script"):
            call()


def test_the_product_has_no_fault_options():
    """The switches issue 27 named are gone from the generators, templates, netlist.py and the benches."""
    words = ["--spacing-cut", "--drop-cap", "--drop-ring", "--open-ring", "--dummy-on-bus", "--no-dummy",
             "--spacing-delta", "--drop-finger", "--open-via", "--float-ring", "--resize", "--long-net",
             "starve_stage", "open_cap_bit", "short_stack", "open_legs", "stuck_mask", "short_enable",
             "starve_scale", "--fault-only", "spacing_cut", "drop_cap", "drop_ring", "open_ring", "drop_via",
             "drop_cell", "drc_fault_gds", "lvs_fault", "drc_fault"]
    files = [p for d in ("galop", "cells") for p in (ROOT / d).rglob("*")
             if p.suffix in (".py", ".j2") and p.name != "faults.py"] + list((ROOT / "mk").glob("*.mk"))
    pat = re.compile("|".join(rf"(?<![\w-]){re.escape(w)}(?![\w-])" for w in words))
    hits = [(p.relative_to(ROOT), m.group(0)) for p in files for m in pat.finditer(p.read_text())]
    assert not hits, hits


def _digital_lib():
    from galop import load_file
    return load_file(faults.FAULTS / "lib" / "digital_block.py", "digital_block_t27")


def test_digital_m1_box_is_one_free_standing_rectangle(tmp_path):
    """The digital block's DRC faults add exactly one Metal1 rectangle of the asked size, clear of all Metal1."""
    import klayout.db as kdb
    lib = _digital_lib()
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("galop_ctrl")
    m1 = ly.layer(8, 0)
    top.shapes(m1).insert(kdb.Box(0, 0, 20000, 20000))           # a block outline of Metal1 ...
    top.shapes(m1).insert(kdb.Box(0, 0, 4000, 4000))             # ... busy lower-left corner
    ly.write(str(tmp_path / "b.gds"))
    with pytest.raises(GalopError, match="no spot"):             # Metal1 everywhere: no free spot
        lib.m1_box(tmp_path / "b.gds", tmp_path / "o.gds", 155, 600)
    ly2 = kdb.Layout()
    ly2.dbu = 0.001
    t2 = ly2.create_cell("galop_ctrl")
    t2.shapes(ly2.layer(8, 0)).insert(kdb.Box(0, 0, 4000, 4000))
    t2.shapes(ly2.layer(1, 0)).insert(kdb.Box(0, 0, 20000, 20000))
    ly2.write(str(tmp_path / "c.gds"))
    lib.m1_box(tmp_path / "c.gds", tmp_path / "o.gds", 155, 600)
    out = kdb.Layout()
    out.read(str(tmp_path / "o.gds"))
    r = kdb.Region(out.top_cell().begin_shapes_rec(out.layer(8, 0)))
    new = [p.bbox() for p in r.each() if p.bbox() != kdb.Box(0, 0, 4000, 4000)]
    assert len(new) == 1 and new[0].width() == 155 and new[0].height() == 600
    assert new[0].left >= 4000 + lib.KEEP or new[0].bottom >= 4000 + lib.KEEP
    with pytest.raises(GalopError, match="no top cell"):
        lib.m1_box(tmp_path / "c.gds", tmp_path / "o2.gds", 155, 600, top="nokit_top")


def test_digital_cdl_drop_and_move_one_instance(tmp_path):
    lib = _digital_lib()
    cdl = tmp_path / "b.cdl"
    text = (".SUBCKT galop_ctrl a y VDD VSS\nX_1_ a n1 VDD VSS sg13g2_inv_1\nX_2_ n1 a\n+ y VDD VSS sg13g2_nand2_1\n"
            "X_3_ y n2 VDD VSS sg13g2_inv_1\n.ENDS galop_ctrl\n.SUBCKT sg13g2_nand2_1 A B Y VDD VSS\n"
            "M1 Y A VDD VDD sg13_lv_pmos\n.ENDS\n")
    cdl.write_text(text)
    assert "X_2_" in lib.drop_instance(cdl)
    got = cdl.read_text()
    assert "X_2_" not in got and "+ y VDD" not in got and got.count("X_") == 2 and "M1 Y A" in got
    cdl.write_text(text)
    lib.move_instance(cdl)
    lines = cdl.read_text().splitlines()
    assert lines[1].startswith("X_1_") and lines[2].startswith("X_3_") and lines[3].startswith("X_2_")
    assert lines[4] == "+ y VDD VSS sg13g2_nand2_1" and lines[5].startswith(".ENDS galop_ctrl")
    with pytest.raises(GalopError, match="no instance"):
        lib.drop_instance(cdl, "nokit")
