"""galop.stage_kpex: an extractor's netlist of the chain made into a bench netlist, and the per-delay check.

The conversion runs on a small committed case (tests/cases/stage_kpex_chain.sp, its schematic in the form of
galop.stage_bench.chain_netlist(sim=True), and stage_kpex_chain_kpex.spice, the same circuit in kpex's
C-only form): ports in the schematic's order, device units (one finger of one copy) equal to the schematic's,
internal nets renamed unique and simulator-safe, parasitics kept; the converted netlist is simulated with the
kit's models. The check record's verdict (device units and ports of both extractions) fails on a planted
finger count and on a missing port, and passes when they are equal.
"""
import json
import re
from pathlib import Path

import pytest

from galop import GalopError, kpex, ngspice, pdk
from galop import records, stage_kpex as sk

CASES = Path(__file__).parent / "cases"
SCH = CASES / "stage_kpex_chain.sp"
RAW = CASES / "stage_kpex_chain_kpex.spice"
TOP = "tst_chain"


def sch():
    return sk.schematic(SCH.read_text(), TOP, where=str(SCH))


def convert(raw=None, where=RAW):
    return sk.to_bench(raw if raw is not None else RAW.read_text(), sch(), str(where), "kpex", top=TOP)


def test_ports_in_schematic_order_and_substrate_tied():
    text, info = convert()
    head = next(l for l in text.splitlines() if l.startswith(".subckt"))
    assert head == ".subckt tst_chain a0 y0 y1 vdd vss vb"        # the extractor wrote vss vdd y1 vb a0 y0 sub!
    assert info["extra_ports"] == ["sub!"]
    out = kpex.parse_spice(text, TOP)
    assert out["ports"] == sch()["ports"]
    assert out["caps"][("vss", "y0")] == pytest.approx(1.5)         # the cap to sub! lands on vss


def test_device_units_equal_the_schematic():
    text, info = convert()
    out = kpex.parse_spice(text, TOP)
    assert len(out["devices"]) == 10                                 # one per finger: ng=2 gave two devices
    assert sk.sized_units(out["devices"]) == sk.sized_units(sch()["devices"])
    assert sk.sized_units(sch()["devices"])[("sg13_lv_nmos", 2000, 500)] == 4    # 2 stages x ng=2 of w/ng
    assert info["units_equal"] and info["units_diff"] == []
    assert all(d[0].startswith("X") for d in out["devices"])         # kit devices are subcircuit calls
    assert {d[1] for d in out["devices"]} == {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim"}


def test_internal_nets_renamed_unique_and_parasitics_kept():
    text, info = convert()
    assert "$" not in text.split(".subckt", 1)[1] and "!" not in text.split(".subckt", 1)[1]
    out = kpex.parse_spice(text, TOP)
    nets = {n for _, _, nodes, _ in out["devices"] for n in nodes}
    assert {"xs0_s", "xs1_s"} <= nets                               # $4 and $9 named by connectivity
    x8 = next(d for d in out["devices"] if d[0] == "X8")
    assert x8[2] == ["xs1_s", "y0", "y1", "vss"]                    # drain/source as written (swap is legal)
    caps = out["caps"]
    assert caps[("a0", "y0")] == pytest.approx(0.5)                  # two parallel capacitors summed
    assert caps[("xs0_s", "xs1_s")] == pytest.approx(0.05)
    assert caps[("n_12", "y1")] == pytest.approx(0.1)                # a floating piece: unique name, kept
    assert caps[("vss", "y1")] == pytest.approx(2.0)
    assert not any(c == 0 for c in caps.values())                   # the zero capacitor (Cext_9) dropped
    assert info["unmapped"] == ["$12"] and info["mapped"] == 2


def test_missing_port_is_a_one_line_error_naming_the_file(tmp_path):
    bad = tmp_path / "no_vb.spice"
    bad.write_text(RAW.read_text().replace(".SUBCKT tst_chain vss vdd y1 vb a0 y0 sub!",
                                           ".SUBCKT tst_chain vss vdd y1 a0 y0 sub!"))
    with pytest.raises(GalopError) as e:
        convert(bad.read_text(), where=bad)
    msg = str(e.value)
    assert str(bad) in msg and "vb" in msg and "make stage-layout" in msg and "\n" not in msg


def test_non_kit_device_is_an_error(tmp_path):
    bad = RAW.read_text().replace("X$10 y1 vss cap_cmim", "X$10 y1 vss rppd")
    with pytest.raises(GalopError, match="rppd"):
        convert(bad, where=tmp_path / "r.spice")


def test_hierarchical_extraction_is_refused(tmp_path):
    """kpex 0.6.12 on a hierarchical GDS writes every parasitic at the top with the subcells' local net names
    (one floating `vn` for all stages): such a netlist is refused, not simulated."""
    hier = tmp_path / "hier.spice"
    hier.write_text(".SUBCKT tst_stage a y vdd vss vb\nX$1 y a s vss sg13_lv_nmos w=1e-06 l=1.3e-07\n.ENDS tst_stage\n"
                    ".SUBCKT tst_chain a0 y0 y1 vdd vss vb\nX$1 a0 y0 vdd vss vb tst_stage\n"
                    "X$2 y0 y1 vdd vss vb tst_stage\nCext_1 s y0 1f\n.ENDS tst_chain\n")
    with pytest.raises(GalopError) as e:
        convert(hier.read_text(), where=hier)
    assert str(hier) in str(e.value) and "hierarchical" in str(e.value) and "\n" not in str(e.value)


def test_planted_finger_count_fails_the_verdict():
    planted = re.sub(r"^X\$7 .*\n", "", RAW.read_text(), flags=re.M)   # stage 1's starve device loses a finger
    _, info = convert(planted)
    assert not info["units_equal"]
    assert info["units_diff"] == ["sg13_lv_nmos w=2000n l=500n: schematic 4, extracted 3"]
    su = sk.sized_units(sch()["devices"])
    bad = sk.sized_units(kpex.parse_spice(planted, TOP)["devices"])
    ref = {"kpex": su, "magic_c": su}
    ok, why = sk.verdict(ref, {"kpex": bad, "magic_c": su}, {"kpex": True, "magic_c": True})
    assert not ok and why == ["kpex device units differ (sg13_lv_nmos w=2000n l=500n: schematic 4, extracted 3)"]
    ok, why = sk.verdict(ref, {"kpex": su, "magic_c": su}, {"kpex": True, "magic_c": True})
    assert ok and why == []
    ok, why = sk.verdict(ref, {"kpex": su, "magic_c": su}, {"kpex": True, "magic_c": False})
    assert not ok and why == ["magic_c lacks schematic ports"]
    ok, why = sk.verdict(ref, {}, {})
    assert not ok                                                   # nothing checked is no pass


def test_a_wider_finger_is_a_different_unit():
    """Same count, other width: the units are sized, not counted by model only."""
    planted = RAW.read_text().replace("X$3 y0 a0 \\$4 vss sg13_lv_nmos w=1e-06", "X$3 y0 a0 \\$4 vss sg13_lv_nmos w=1.2e-06")
    _, info = convert(planted)
    assert not info["units_equal"] and len(info["units_diff"]) == 2
    assert kpex.device_units(kpex.parse_spice(planted, TOP)["devices"]) == kpex.device_units(sch()["devices"])


def test_converted_netlist_simulates_with_the_kit(tmp_path):
    """The bench netlist is a netlist ngspice runs with the kit's models: a0 low -> y0 high, y1 low."""
    text, _ = convert()
    d = pdk.prepare_run_dir(tmp_path / "run")
    deck = d / "tb.sp"
    deck.write_text(pdk.model_libs("tt") + ".option rshunt=1e12\n" + text + "XC a0 y0 y1 vdd vss vb tst_chain\n"
                    "VDD vdd 0 1.2\nVSS vss 0 0\nVB vb 0 0.8\nVA a0 0 0\n"
                    ".control\nset num_threads=1\nop\nprint v(y0) v(y1)\n"
                    ".endc\n.end\n")
    log = ngspice.run_deck(deck)["log"]
    v = {k: float(x) for k, x in re.findall(r"^v\((y[01])\)\s*=\s*([-+\d.eE]+)", log, re.M)}
    assert v["y0"] > 1.1 and v["y1"] < 0.1, log[-600:]


def _out(passed=True, reasons=()):
    views = ("schematic", "extracted", "magic_c", "kpex")
    return dict(form="chain", gds="x.gds", gds_sha256="0", stages=13, middle_stage=5, tstep="5p",
                magic_rc="rc.spice", views=list(views), pair=["kpex", "magic_c"], passed=passed,
                reasons=list(reasons), nets={}, table="| t |",
                rows=[dict(corner="tt", temp=27, code=63, td={v: 100.0 + i for i, v in enumerate(views)},
                           kpex_over_magic=0.97)],
                extraction={v: dict(seconds=1.0, devices=10, caps=7) for v in ("kpex", "magic_c")},
                seconds=dict(total=1.0, simulations=1.0, jobs=4))


def test_report_writes_the_check_from_the_verdict(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sk, "OUT", tmp_path / "out")
    assert sk.report(_out(True), "t", rec_dir=tmp_path) == 0
    rec = records.read_checks(tmp_path)[sk.CHECK]
    assert rec["passed"] is True and rec["measured"] == 0.97 and "kpex/magic_c per delay 0.970-0.970" in rec["note"]
    assert json.loads((tmp_path / "out" / "compare_t.json").read_text())["passed"] is True
    sk.report(_out(False, ["kpex device units differ (x)"]), "t", rec_dir=tmp_path)
    rec = records.read_checks(tmp_path)[sk.CHECK]
    assert rec["passed"] is False and "FAIL: kpex device units differ" in rec["note"]
    assert "stage:kpex_per_delay: FAIL" in capsys.readouterr().out


def test_the_check_proves_a_scope_item():
    from galop import unmet
    scope = unmet.load_scope()
    assert any(("check", sk.CHECK) in it["proofs"] for it in scope.values())


def test_timing_nets_of_the_chain_schematic():
    """The middle stage's timing nets are read from the current chain template, whatever its tap ports."""
    s = sk.schematic()
    t = sk.timing_nets(s, 5)
    assert t["op"] == "op5" and t["on"] == "on5" and t["edge"] == "edge5"
    assert t["vn"] == "XS5.vn" and t["vp"] == "XS5.vp"
    assert t["opx"] in ("opx5", "XS5.opx") and t["late"] in ("opx7", "op7")
    c = sk.timing_nets(sk.schematic(None, sk.STAGE))
    assert c["op"] == "op" and c["vn"] == "vn" and c["late"] in ("lated", "late") and c["opx"] == "opx"


def test_cell_form_replaces_the_stage_definition_only():
    """The cell form keeps the schematic chain and swaps its stage subcircuit for the extracted one."""
    text, _ = convert()
    chain = SCH.read_text()
    new = sk.replace_subckt(chain, "tst_chain", text)
    assert new.count(".subckt tst_chain") == 1 and "X8 xs1_s y0 y1 vss sg13_lv_nmos" in new
    assert ".subckt tst_stage a y vdd vss vb" in new                 # the other subcircuit kept
    with pytest.raises(GalopError, match="no subcircuit other"):
        sk.replace_subckt(chain, "other", text)


def _gds(dates: bytes, xy: int) -> bytes:
    """A minimal GDS stream: HEADER, BGNLIB (dates), LIBNAME, BGNSTR (dates), STRNAME, BOUNDARY ... ENDLIB."""
    def rec(rtype, dtype, payload=b""):
        return (4 + len(payload)).to_bytes(2, "big") + bytes([rtype, dtype]) + payload
    return (rec(0x00, 0x02, (600).to_bytes(2, "big")) + rec(0x01, 0x02, dates) + rec(0x02, 0x06, b"LB")
            + rec(0x05, 0x02, dates) + rec(0x06, 0x06, b"TP") + rec(0x08, 0x00) + rec(0x0D, 0x02, b"\0\x08")
            + rec(0x10, 0x03, xy.to_bytes(4, "big") * 2) + rec(0x11, 0x00) + rec(0x07, 0x00) + rec(0x04, 0x00))


def test_gds_key_ignores_dates_only():
    a, b = _gds(bytes(24), 100), _gds(bytes(range(24)), 100)
    assert a != b and sk.gds_key(a) == sk.gds_key(b)                # a redraw at another time: same cache
    assert sk.gds_key(_gds(bytes(24), 101)) != sk.gds_key(a)        # one coordinate moved: another cache
    with pytest.raises(GalopError, match="GDS stream broken"):
        sk.gds_key(a[:-4] + b"\0\x02\x04\0")                       # a record shorter than its header
