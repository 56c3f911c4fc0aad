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
             "starve_scale", "--fault-only", "spacing_cut", "drop_cap", "drop_ring", "open_ring", "drop_via"]
    files = [p for d in ("galop", "cells") for p in (ROOT / d).rglob("*")
             if p.suffix in (".py", ".j2") and p.name != "faults.py"] + list((ROOT / "mk").glob("*.mk"))
    pat = re.compile("|".join(rf"(?<![\w-]){re.escape(w)}(?![\w-])" for w in words))
    hits = [(p.relative_to(ROOT), m.group(0)) for p in files for m in pat.finditer(p.read_text())]
    assert not hits, hits
