"""The digital block's timing spec (spec/timing.csv) against the SDC, the ORFS configuration and sta.tcl, and
the timing gate of `make digital-grt` / `make digital` (slow-corner setup, fast-corner hold).

flow/constraint.sdc is generated from the table (`make digital-sdc`); these tests parse it back independently
(galop.digital.parse_sdc) and compare it row by row, and each comparison is shown to fail on a constructed
mismatch just past agreement (one 10 ps step of a period, one file name, one corner swapped).
"""
import json
import re
import shutil

import pytest

from galop import GalopError, ROOT
from galop import digital, ring
from galop.spec import load as load_spec


@pytest.fixture(scope="module")
def t():
    return digital.load_timing()


# ---------------------------------------------------------------- the table and the committed flow agree

def test_sdc_is_generated_from_the_table(t):
    assert digital.SDC_FILE.read_text() == digital.sdc_text(t), \
        "flow/constraint.sdc differs from what `make digital-sdc` writes from spec/timing.csv; regenerate it"


def test_sdc_matches_the_table_row_by_row(t):
    assert digital.compare_sdc(t, digital.SDC_FILE.read_text()) == []
    got, errs = digital.parse_sdc(digital.SDC_FILE.read_text())
    assert errs == []
    # every constraint row of the table is one SDC command (no row is skipped by the parser)
    n_rows = sum(r["kind"] not in ("margin", "rc", "corner") for r in t.values())
    assert len(got) == n_rows


def test_flow_configuration_matches_the_table(t):
    assert digital.compare_flow(t, digital.CONFIG_MK.read_text(), digital.STA_TCL.read_text()) == []


def test_ring_clock_is_derived_from_the_line_table(t):
    assert digital.check_ring_clock(t) == []
    f, c, temp, code = digital.ring_f_max()
    assert t["ring"]["value"] == digital.ring_period_ns(f, t["ring_margin"]["value"])
    assert t["ring"]["value"] <= 1e3 / (f * (1 + t["ring_margin"]["value"] / 100))     # rounded down, never looser


def test_reference_and_prf_periods_follow_their_sources(t):
    assert t["clk"]["value"] == pytest.approx(1e9 / digital.F_REF_HZ)
    m = re.search(r"PRF period at ([\d.]+) MHz", load_spec()["energy_per_pulse"].conditions)
    assert m, "spec/spec.csv energy_per_pulse no longer names the PRF"
    assert t["prf"]["value"] == pytest.approx(1e3 / float(m.group(1)))


def test_design_rules_fit_the_liberty_and_the_loads(t):
    assert digital.check_design_rules(t) == []


def test_corners_pair_slow_with_max_rc_and_fast_with_min_rc(t):
    c = {x["check"]: x for x in digital.sta_corners(t)}
    assert "slow" in c["setup"]["liberty"] and c["setup"]["rc"] == "rc_max"
    assert "fast" in c["hold"]["liberty"] and c["hold"]["rc"] == "rc_min"
    _, slow = digital.rc_scale(t, c["setup"]["rc"])
    _, fast = digital.rc_scale(t, c["hold"]["rc"])
    for m in range(1, 8):        # (R, C) scale per metal: max above nominal, min below
        assert slow[m][0] > 1 and slow[m][1] > 1 and fast[m][0] < 1 and fast[m][1] < 1


# ---------------------------------------------------------------- each comparison fails just past agreement

def _sdc():
    return digital.SDC_FILE.read_text()


def test_sdc_period_one_step_off_fails(t):
    p = t["ring"]["value"]
    bad = _sdc().replace(f"-period {p:g} [get_ports ring_in]", f"-period {p + 0.01:g} [get_ports ring_in]")
    assert bad != _sdc()
    msg = digital.compare_sdc(t, bad)
    assert len(msg) == 1 and msg[0].startswith("row ring:")


def test_sdc_missing_extra_and_unknown_constraints_fail(t):
    lines = _sdc().splitlines()
    no_hold = "\n".join(l for l in lines if not l.startswith("set_timing_derate -early"))
    assert [m for m in digital.compare_sdc(t, no_hold) if m.startswith("row derate_early: not in the SDC")]
    extra = _sdc() + "set_input_delay 1 -clock ring [get_ports {mosi}]\n"
    assert any("has no row" in m for m in digital.compare_sdc(t, extra))
    unknown = _sdc() + "set_multicycle_path 4 -setup -to [get_pins cnt*]\n"
    assert any("not a constraint of spec/timing.csv" in m for m in digital.compare_sdc(t, unknown))
    moved = _sdc().replace("-clock prf [get_ports {mask* mask_sel}]", "-clock clk [get_ports {mask* mask_sel}]")
    assert any(m.startswith("row out_mask: not in the SDC") for m in digital.compare_sdc(t, moved))


def test_table_edit_without_sdc_fails(t):
    t2 = {k: dict(v) for k, v in t.items()}
    t2["derate_late"]["value"] = 1.051
    assert [m for m in digital.compare_sdc(t2, _sdc()) if m.startswith("row derate_late:")]
    t2["derate_late"]["value"] = 1.05
    assert digital.compare_sdc(t2, _sdc()) == []


def test_flow_mismatches_are_caught(t):
    cfg, sta = digital.CONFIG_MK.read_text(), digital.STA_TCL.read_text()
    platform_lib = cfg.replace("$(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow",
                               "$(PLATFORM_DIR)/lib/sg13g2_stdcell_slow")
    assert any("SLOW_LIB_FILES" in m for m in digital.compare_flow(t, platform_lib, sta))
    swapped = re.sub(r"(CORNERS\s*=\s*)slow fast", r"\1fast slow", cfg)
    assert any("CORNERS" in m for m in digital.compare_flow(t, swapped, sta))
    wrong_lib = cfg.replace("sg13g2_stdcell_fast_1p32V_m40C.lib", "sg13g2_stdcell_fast_1p65V_m40C.lib")
    assert any("FAST_LIB_FILES" in m for m in digital.compare_flow(t, wrong_lib, sta))
    no_rc = "\n".join(l for l in cfg.splitlines() if "LAYER_PARASITICS_FILE" not in l)
    assert any("LAYER_PARASITICS_FILE" in m for m in digital.compare_flow(t, no_rc, sta))
    hard = sta.replace("read_liberty $::env(LIB)", "read_liberty /x/sg13g2_stdcell_typ_1p20V_25C.lib")
    msgs = digital.compare_flow(t, cfg, hard)
    assert any("liberty file" in m for m in msgs)
    no_env = sta.replace("$::env(RCX_RULES)", "/x/rc_max.rules")
    msgs = digital.compare_flow(t, cfg, no_env)
    assert any("$::env(RCX_RULES)" in m for m in msgs) and any("RC rules file" in m for m in msgs)


def _table_with(tmp_path, scale):
    rows = ring.read_csv(digital.RING_TABLE_CI)
    for r in rows:
        r["f_ring_mhz"] *= scale
    return ring.write_csv(rows, tmp_path / "digital_ring_table_sim_short.csv")


def test_ring_clock_fails_when_the_line_runs_faster(t, tmp_path):
    """A ring 1 % faster than the table's (a new line) must fail the committed period; the same table passes."""
    assert digital.check_ring_clock(t, _table_with(tmp_path, 1.0)) == []
    msg = digital.check_ring_clock(t, _table_with(tmp_path, 1.01))
    assert len(msg) == 1 and msg[0].startswith("row ring:")


def test_ring_margin_must_cover_the_fastest_hand_corner(t, tmp_path):
    extra, corner = digital.hand_corner_ratio()
    assert 0 < extra < t["ring_margin"]["value"]
    d = json.loads(digital.HAND_JSON.read_text())
    f, c, temp, code = digital.ring_f_max()
    d["td_table"]["zz/0"] = {str(code): d["td_table"][f"{c}/{temp}"][str(code)] / (1 + t["ring_margin"]["value"] / 100 + 1e-3)}
    (tmp_path / "hand.json").write_text(json.dumps(d))
    msg = digital.check_ring_clock(t, hand=tmp_path / "hand.json")
    assert any(m.startswith("row ring_margin:") and "zz/0" in m for m in msg)
    d["td_table"]["zz/0"] = {str(code): d["td_table"][f"{c}/{temp}"][str(code)] / (1 + t["ring_margin"]["value"] / 100 - 1e-3)}
    (tmp_path / "hand.json").write_text(json.dumps(d))
    assert digital.check_ring_clock(t, hand=tmp_path / "hand.json") == []


def test_design_rule_rows_fail_past_their_limits(t):
    t2 = {k: dict(v) for k, v in t.items()}
    fastest = min(r["value"] for r in t.values() if r["kind"] == "clock")
    t2["max_transition"]["value"] = round(0.15 * fastest, 4) + 0.001
    assert any(m.startswith("row max_transition") for m in digital.check_design_rules(t2))
    t2["max_transition"]["value"] = round(0.15 * fastest, 4) - 0.001
    assert digital.check_design_rules(t2) == []
    heaviest = max(r["value"] for r in t.values() if r["kind"] == "load")
    t2["load_cap"]["value"] = t2["max_capacitance"]["value"] + 0.001
    assert any("below the heaviest load" in m for m in digital.check_design_rules(t2))
    t2["load_cap"]["value"] = heaviest
    t2["max_capacitance"]["value"] = 1.2
    assert any("drive-1 or drive-2" in m for m in digital.check_design_rules(t2))


def test_load_rows_against_wire_and_measured_inputs(t):
    wire = digital.wire_load_pf(t)[0]
    assert 0 < wire <= t["load_out"]["value"]
    ok = {p: t[{"starve*": "load_starve", "cap*": "load_cap", "mask*": "load_mask"}[g]]["value"] - wire - 1e-4
          for p, g in digital.PORT_PROBES.items()}
    assert digital.check_loads(t, ok, wire) == []
    for p in ok:
        over = dict(ok, **{p: ok[p] + 2e-4})
        msg = digital.check_loads(t, over, wire)
        assert len(msg) == 1 and digital.PORT_PROBES[p] in msg[0]
    assert any(m.startswith("row load_out") for m in digital.check_loads(t, ok, t["load_out"]["value"] + 1e-4))


# ---------------------------------------------------------------- the timing gate

def _report(corner, lib, rc, setup, hold, slew=0, cap=0):
    return (f"STA corner={corner}\nSTA liberty={lib}\nSTA rc={rc}\nSTA stage=grt\n"
            f"worst_setup_slack_ns={setup:.4f}\nworst_hold_slack_ns={hold:.4f}\ntns_ns=0.0000\n"
            f"max_slew_violations={slew}\nmax_capacitance_violations={cap}\n")


def _reports(t, slow_setup=0.5, slow_hold=0.2, fast_setup=1.5, fast_hold=0.1, **kw):
    c = {x["name"]: x for x in digital.sta_corners(t)}
    return {"slow": digital.parse_sta_report(_report("slow", c["slow"]["liberty"], "rc_max", slow_setup, slow_hold,
                                                     **kw)),
            "fast": digital.parse_sta_report(_report("fast", c["fast"]["liberty"], "rc_min", fast_setup, fast_hold))}


def test_gate_passes_at_zero_and_fails_one_step_below(t):
    g = digital.timing_gate(_reports(t, slow_setup=0.0, fast_hold=0.0), t)
    assert g["passed"] and g["worst_ns"] == 0.0
    g = digital.timing_gate(_reports(t, slow_setup=-0.0001), t)
    assert not g["passed"] and g["worst_corner"] == "slow" and g["worst_check"] == "setup"
    g = digital.timing_gate(_reports(t, fast_hold=-0.0001), t)
    assert not g["passed"] and g["worst_corner"] == "fast" and g["worst_check"] == "hold"


def test_gate_reads_setup_at_slow_and_hold_at_fast(t):
    """The corner and the check are not interchangeable: a negative setup at slow fails even when fast's setup
    is positive, a negative hold at fast fails even when slow's hold is positive; the other corner's figures
    do not gate (slow hold, fast setup)."""
    assert not digital.timing_gate(_reports(t, slow_setup=-0.2, fast_setup=2.0), t)["passed"]
    assert not digital.timing_gate(_reports(t, fast_hold=-0.05, slow_hold=0.3), t)["passed"]
    assert digital.timing_gate(_reports(t, slow_hold=-0.05, fast_setup=-0.2), t)["passed"]


def test_gate_fails_on_a_report_from_the_wrong_corner_or_missing(t):
    r = _reports(t)
    r["slow"]["liberty"] = digital.sta_corners(t)[1]["liberty"]      # the slow report run with the fast liberty
    g = digital.timing_gate(r, t)
    assert not g["passed"] and g["errors"]
    r = _reports(t)
    r["fast"]["rc"] = "rc_max"
    assert not digital.timing_gate(r, t)["passed"]
    r = _reports(t)
    del r["fast"]
    assert not digital.timing_gate(r, t)["passed"]


def test_gate_fails_on_one_design_rule_violation(t):
    assert digital.timing_gate(_reports(t, slew=0, cap=0), t)["passed"]
    assert not digital.timing_gate(_reports(t, slew=1), t)["passed"]
    assert not digital.timing_gate(_reports(t, cap=1), t)["passed"]


def test_report_without_figures_is_an_error():
    with pytest.raises(GalopError, match="worst_hold_slack_ns"):
        digital.parse_sta_report("STA corner=slow\nSTA liberty=x.lib\nSTA rc=rc_max\nworst_setup_slack_ns=1.0\n"
                                 "max_slew_violations=0\nmax_capacitance_violations=0\n")


def test_report_parses_negative_and_infinite_slack():
    r = digital.parse_sta_report(_report("slow", "a.lib", "rc_max", -0.1234, 0.5).replace("0.5000", "INF"))
    assert r["worst_setup_slack_ns"] == -0.1234 and r["worst_hold_slack_ns"] == float("inf")


# ---------------------------------------------------------------- RC corners from the kit's files

def test_scaled_rules_bracket_the_nominal(t, tmp_path):
    nom = digital.parse_rcx(digital.rcx_dir() / t["rc_nom"]["object"])
    hi = digital.parse_rcx(digital.write_rcx_rules(t, "rc_max", tmp_path / "max.rules"))
    lo = digital.parse_rcx(digital.write_rcx_rules(t, "rc_min", tmp_path / "min.rules"))
    assert len(nom) == len(hi) == len(lo)
    n_up = 0
    for (a, sec, x), (b, _, y), (c, _, z) in zip(nom, hi, lo):
        if x is None:
            assert a == b == c
            continue
        for j, (p, q, r) in enumerate(zip(x, y, z)):
            assert r <= p * (1 + 1e-5) + 1e-12 and q >= p * (1 - 1e-5) - 1e-12
            n_up += q > p * 1.01
    assert n_up > 1000          # the capacitance and resistance columns moved, not only the geometry


def test_rules_of_other_patterns_are_refused(t, tmp_path):
    src = digital.rcx_dir() / "ihp-sg13g2.max.magic.rules"
    lines = src.read_text().splitlines()
    i = next(k for k, l in enumerate(lines) if l.startswith("Metal 2 OVER 0"))
    bad = tmp_path / "bad.rules"
    bad.write_text("\n".join(lines[:i + 3] + lines[i + 4:]) + "\n")       # one pattern line missing
    with pytest.raises(GalopError, match="not the same patterns"):
        digital.rcx_ratios(bad, digital.rcx_dir() / "ihp-sg13g2.nom.magic.rules")


def test_layer_rc_orders_the_corners(t):
    txt = digital.layer_rc_text(t)
    c = {k: float(v) for k, v in re.findall(r"-corner (\w+) -layer Metal3 -resistance \S+ -capacitance (\S+)", txt)}
    nom = float(re.search(r"-layer Metal3 -resistance \S+ -capacitance (\S+)",
                          (digital.platform_dir() / "setRC.tcl").read_text()).group(1))
    assert c["fast"] < nom < c["slow"]
    assert "-corner typ" not in txt            # ORFS defines only the setup and hold corners


# ---------------------------------------------------------------- bad input

def test_bad_timing_tables_give_one_line_errors(tmp_path):
    import csv
    import io
    src = digital.TIMING_CSV.read_text().splitlines()

    def no_reason(line):
        if not line.startswith("clk,"):
            return line
        rec = next(csv.reader([line]))
        buf = io.StringIO()
        csv.writer(buf, lineterminator="").writerow(rec[:-1] + [""])
        return buf.getvalue()
    cases = {
        "no_reason": (no_reason, "no reason"),
        "bad_kind": (lambda l: l.replace(",clock,", ",klock,", 1) if l.startswith("clk,") else l, "kind 'klock'"),
        "nokit_lib": (lambda l: l.replace("sg13g2_stdcell_slow_1p08V_125C.lib", "nokit_slow.lib"), "not in the kit"),
        "bad_clock_ref": (lambda l: l.replace(",mask* mask_sel,prf,", ",mask* mask_sel,prff,"), "not a clock row"),
    }
    for name, (fn, pat) in cases.items():
        p = tmp_path / f"{name}.csv"
        p.write_text("\n".join(fn(l) for l in src) + "\n")
        with pytest.raises(GalopError, match=pat) as e:
            digital.load_timing(p)
        assert f"{name}.csv" in str(e.value) and "\n" not in str(e.value)
