"""Output driver (issue 6): template, sizing plan, decoder logic at DC, and the checks' ability to fail.

The corner benches themselves run in `make driver-sim-short` (galop.driver_bench), which also asserts
that the planted fault (shorted stacked PMOS enable devices) fails the standby check.
"""
import math

import pytest

from galop import GalopError
from galop import driver_bench as db
from galop import driver_sizing as dz


def test_plan_is_linear_in_db():
    a = [dz.planned_amplitude(g) for g in range(8)]
    for g in range(1, 8):
        assert 20 * math.log10(a[g] / a[g - 1]) == pytest.approx(dz.STEP_DB)
    assert a[7] * dz.VDD * 1e3 >= 300          # the hand target itself must clear the peak limit


def test_legs_positive_and_in_range():
    lg = dz.legs()
    assert [d["k"] for d in lg] == list(range(8))
    assert all(d["wn"] > 0 and d["wp"] > d["wn"] for d in lg)
    assert all(d["wp"] / d["ngp"] <= dz.FINGER_MAX + 1e-9 for d in lg)


def test_template_views_and_fault_option():
    sim, cdl, bad = db.cell(), db.cell(sim=False), db.cell(short_stack=True)
    assert "\nXMPE7 " in sim and "\nMPE7 " in cdl and "\nXMPE7 " not in cdl
    # nominal: each PMOS enable stacks on its own node; fault: drain and source both at `out`
    assert "XMPE3 out enb3 xp3 vddo" in sim
    assert "XMPE3 out enb3 out vddo" in bad and "xp3" not in bad
    # the fault touches nothing else
    diff = [a for a, b in zip(sim.splitlines(), bad.splitlines()) if a != b]
    assert len(diff) == 16 and all(" xp" in a for a in diff)


def test_decoder_thermometer_and_standby():
    r = db.decode_job(("tt", 27, "pytest"))
    for c in range(8):
        en = [v > dz.VDD / 2 for v in r[(c, 0)][:7]]
        assert en == [k <= c for k in range(1, 8)], f"code {c}"
        assert r[(c, 0)][7] < dz.VDD / 2                   # base leg enabled when active
        assert all(v < 0.1 for v in r[(c, 1)][:7])         # standby: every leg off
        assert r[(c, 1)][7] > dz.VDD - 0.1                 # standby: base PMOS enable off


def test_gain_check_catches_non_monotonic_and_step_error():
    good = [100 * 10 ** (g * dz.STEP_DB / 20) for g in range(8)]
    chk = db.gain_check([dict(vpp_mv=list(good))])
    assert chk["monotonic"] and chk["step_err_db"] < 1e-9
    bad = list(good)
    bad[4], bad[5] = bad[5], bad[4]
    chk = db.gain_check([dict(vpp_mv=bad)])
    assert not chk["monotonic"] and chk["step_err_db"] > 0.5


def test_leak_check_fails_without_stack_cut_or_over_budget():
    row = dict(corner="tt", temp=27, stby_ua=0.006, stby_out_ua=0.001, idle_ua=0.01, idle_out_ua=0.0034)
    ok = dict(row, stack_cut=3.4)
    assert db.leak_check([ok])["status"] == "PASS"
    assert db.leak_check([dict(ok, stack_cut=1.0)])["status"] == "FAIL"
    assert db.leak_check([dict(ok, stby_ua=2.0)])["status"] == "FAIL"
    with pytest.raises(GalopError, match="tt/27"):
        db.leak_check([dict(ok, corner="ss")])


def test_unknown_corner_is_refused():
    with pytest.raises(GalopError, match="unknown corner"):
        db.gain_job(("typ", 27, 4.05, "pytest", False))


def test_open_leg_fault_option():
    bad = db.cell(open_legs=(6, 7))
    assert "XMPE7 out vdd xp7 vddo" in bad and "XMNE6 out vss xn6 vss" in bad
    assert "XMPE5 out enb5 xp5 vddo" in bad


# --- layout (cells/driver/layout.py): the drawn split must hold exactly the template's devices ---------
def _layout_mod():
    import importlib.util
    from pathlib import Path
    p = Path(__file__).resolve().parents[1] / "cells" / "driver" / "layout.py"
    spec = importlib.util.spec_from_file_location("driver_layout", p)
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


def test_layout_split_keeps_every_device_and_supply():
    L = _layout_mod()
    text = db.cell(sim=False)
    devs, ports = L.flatten(text)
    split = L.split_text(text)
    drawn = [l.split()[0] for l in split.splitlines() if l.startswith("M")]
    assert sorted(drawn) == sorted(d[0] for d in devs)
    # every final-stage PMOS sits on vddo (own n-well), nothing else does
    out_cell = split.split(f".subckt {L.OUTC} ")[1].split(".ends")[0]
    assert all(" vddo sg13_lv_pmos" in l for l in out_cell.splitlines() if "pmos" in l)
    assert "vddo" not in split.split(f".subckt {L.LOGIC} ")[1].split(".ends")[0]


def test_drawable_widths_on_finger_grid():
    s = db.drawable_sizes()
    for d in s["legs"]:
        for w, ng in ((d["wn"], d["ngn"]), (d["wp"], d["ngp"])):
            assert abs(w / ng * 100 - round(w / ng * 100)) < 1e-6
            assert abs(w / ng - [x for x in dz.legs() if x["k"] == d["k"]][0]["wn" if w == d["wn"] else "wp"] / ng) < 0.01


def test_pex_header_rewrite_and_port_guard():
    from galop import driver_pex as dp
    raw = (".subckt galop_driver in stby g0 g1 g2 vdd vss en1 out vddo\n"
           "X0 out in.t1 vss vss sg13_lv_nmos w=1u l=0.13u\nR0 in in.t1 3.0\nC0 out vss 1f\n.ends\n")
    ports = ["in", "stby", "g0", "g1", "g2", "out", "vdd", "vddo", "vss"]
    with pytest.raises(GalopError, match="no node"):
        dp.finish(raw, ports)                       # stby, g0.. are not nodes of this toy netlist
    ok = raw.replace("R0 in in.t1 3.0", "R0 in in.t1 3.0\nR1 stby g0 1\nR2 g1 g2 1\nR3 vdd vddo 1")
    text, n = dp.finish(ok, ports)
    assert text.splitlines()[0] == ".subckt galop_driver " + " ".join(ports)
    assert n == dict(R=4, C=1, nmos=1, pmos=0)
    # finger count guard: top-level PMOS fingers (sum of ng) + one per PMOS inside each gate instance
    top = db.cell(sim=False).split(".subckt galop_driver ")[1]
    ng_top = sum(int(l.split("ng=")[1].split()[0]) for l in top.splitlines() if l.startswith("M") and "pmos" in l)
    assert dp.sch_fingers()["pmos"] == ng_top + _gate_pmos()


def _gate_pmos():
    """PMOS count inside the decoder gate instances of the top cell."""
    text = db.cell(sim=False)
    per = {}
    cur = None
    for l in text.splitlines():
        f = l.split()
        if f and f[0] == ".subckt":
            cur = f[1]
            per[cur] = 0
        elif f and f[0] == ".ends":
            cur = None
        elif cur and f and f[0].startswith("M") and "pmos" in l:
            per[cur] += 1
    top = text.split(".subckt galop_driver ")[1]
    return sum(per[l.split()[-1]] for l in top.splitlines() if l.startswith("X"))
