"""Output driver (issue 6): template, sizing plan, decoder logic at DC, and the checks' ability to fail.

The corner benches themselves run in `make driver-sim-short` (galop.driver_bench), which also asserts
that the planted faults are caught (shorted stacked PMOS enables: the driver's standby check; the bias DAC's
standby stack shorted: the tile's standby_leakage row; open legs: gain_steps and peak_output). Here: every
gate at its limit, the tile budget, the pad's extraction and AC measurement at tt/27 C.
"""
import math
import re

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


def test_template_views_and_fault_patch(faulted):
    """The views of the template; tests/faults/driver_stack.patch (on a copy) shorts the PMOS enables only."""
    sim, cdl = db.cell(), db.cell(sim=False)
    bad = faulted("driver_stack", "from galop import driver_bench as db; print(db.cell())")
    assert "\nXMPE7_0 " in sim and "\nMPE7_0 " in cdl and "\nXMPE7_0 " not in cdl
    # nominal: each finger stack of a PMOS enable has its own node (one Activ per stack, issue 28); the
    # simulation view carries the drawn diffusion areas, the LVS view does not
    assert "XMPE3_0 out enb3 xp3_0 vddo" in sim and "XMPS3_1 xp3_1 pi vddo vddo" in sim
    line = next(l for l in sim.splitlines() if l.startswith("XMPE3_0 "))
    w = float(line.split("w=")[1].split("u")[0])
    assert f"ad={w * dz.SD_STRIP:.4g}p" in line and f"as={w * dz.SD_NODE:.4g}p" in line
    assert " ad=" not in next(l for l in cdl.splitlines() if l.startswith("MPE3_0 "))
    # fault: drain and source both at `out`
    assert "XMPE3_0 out enb3 out vddo" in bad and "xp3_" not in bad
    # the fault touches nothing else: the two lines of every PMOS finger stack
    diff = [a for a, b in zip(sim.splitlines(), bad.splitlines()) if a != b]
    assert len(diff) == 2 * sum(d["ngp"] for d in dz.legs()) and all(" xp" in a for a in diff)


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
    assert db.leak_check([ok], 1.0)["status"] == "PASS"
    assert db.leak_check([dict(ok, stack_cut=1.0)], 1.0)["status"] == "FAIL"
    assert db.leak_check([dict(ok, stby_ua=2.0)], 1.0)["status"] == "FAIL"
    with pytest.raises(GalopError, match="tt/27"):
        db.leak_check([dict(ok, corner="ss")], 1.0)


def test_leak_check_at_its_limits():
    ok = dict(corner="tt", temp=27, stby_ua=0.5, stby_out_ua=0.001, idle_ua=0.01, idle_out_ua=0.0034,
              stack_cut=3.4)
    b = 0.5
    assert db.leak_check([dict(ok, stby_ua=b)], b)["pass_budget"]                 # at the allocation
    assert not db.leak_check([dict(ok, stby_ua=b * 1.001)], b)["pass_budget"]     # 0.1 % past it
    assert db.leak_check([dict(ok, stack_cut=db.STACK_CUT_MIN)], 1.0)["pass_cut"]
    assert not db.leak_check([dict(ok, stack_cut=db.STACK_CUT_MIN * 0.999)], 1.0)["pass_cut"]
    # the check reads tt/27 (the row's condition), not another corner's figure
    other = dict(ok, corner="ff", temp=85, stby_ua=b * 2, stack_cut=1.0)
    assert db.leak_check([dict(ok, stby_ua=b), other], b)["status"] == "PASS"
    assert db.leak_check([dict(ok, stby_ua=b * 2), dict(other, stby_ua=b)], b)["status"] == "FAIL"


def test_energy_check_at_its_limit_and_takes_the_worst():
    rows = [dict(energy_pj_max_gain=e) for e in (15.0, 19.4, 17.0)]
    assert db.worst_energy(rows) == 19.4                       # the max over corners and channels, not the min
    assert db.energy_ok(20.0, 20.0) and not db.energy_ok(20.0 * 1.001, 20.0)
    assert db.energy_ok(db.worst_energy(rows), 19.4) and not db.energy_ok(db.worst_energy(rows), 19.39)


# --- the tile budget (docs/tile_budget.md): it must sum to the spec rows ---------------------------------
BUDGET = """# budget
## Energy per pulse
| id | block | allocation |
|---|---|---|
| driver | d | {e_drv} |
| line | l | 25 |
| total | | 40 |
## Standby leakage
| id | block | allocation |
|---|---|---|
| driver | d | 1.0 |
| digital | x | 9.0 |
"""


def test_tile_budget_committed_sums_to_the_rows():
    from galop.spec import load
    spec = load()
    b = db.tile_budget()
    for row, alloc in b.items():
        assert sum(alloc.values()) == pytest.approx(spec[row].limit, rel=1e-12)
    e, leak = db.driver_budget()
    assert 0 < e < spec["energy_per_pulse"].limit and 0 < leak < spec["standby_leakage"].limit


def test_tile_budget_must_add_up(tmp_path):
    p = tmp_path / "b.md"
    p.write_text(BUDGET.format(e_drv="15"))
    assert db.driver_budget(p) == (15.0, 1.0)
    p.write_text(BUDGET.format(e_drv="15.015"))               # 0.1 % of a row past its limit
    with pytest.raises(GalopError, match="sum to 40.015"):
        db.tile_budget(p)
    p.write_text(BUDGET.format(e_drv="14.985"))               # and under it
    with pytest.raises(GalopError, match="not the energy_per_pulse"):
        db.tile_budget(p)
    p.write_text(BUDGET.format(e_drv="x"))
    with pytest.raises(GalopError, match="not a number"):
        db.tile_budget(p)
    p.write_text(BUDGET.format(e_drv="15").replace("## Standby leakage", "## Other"))
    with pytest.raises(GalopError, match="Standby leakage"):
        db.tile_budget(p)
    p.write_text(BUDGET.format(e_drv="15").replace("| driver | d | 15 |", "| drv | d | 15 |"))
    with pytest.raises(GalopError, match="driver"):
        db.driver_budget(p)


# --- the tile's standby and its planted fault (bias-DAC standby stack shorted) --------------------------
def _tile(sums):
    return dict(rows=[dict(sum_ua=x) for x in sums])


def test_tile_standby_check_against_the_row_limit():
    from galop.spec import load
    row = load()["standby_leakage"]
    lim = row.limit
    assert db.tile_standby_check(_tile([0.08, lim]), row)["passed"]           # at the limit: passes
    c = db.tile_standby_check(_tile([0.08, lim * 1.001]), row)                # just past at one code: fails
    assert not c["passed"] and not c["fails_all"] and c["max_ua"] == lim * 1.001
    assert db.tile_standby_check(_tile([lim * 1.001, 26.0]), row)["fails_all"]


def test_bias_fault_patch_and_line_netlist(faulted):
    from galop import netlist
    assert db.line_netlist() == netlist.line32()
    bad = faulted("tile_stack", "from galop import driver_bench as db; print(db.line_netlist(), end='')")
    diff = [(a, b) for a, b in zip(netlist.line32().splitlines(), bad.splitlines()) if a != b]
    assert len(diff) == 12                                      # MPL<i> and MPE<i> of the six legs, nothing else
    assert all(("XMPL" in a or "XMPE" in a) and " vbn " in b for a, b in diff)
    assert "XMPE3 vbn enb vbn vdd" in bad and "XMPL3 vbn cb3 vdd vdd" in bad
    cdl = netlist.starve_bias(sim=False)
    assert "MPE3 vbn enb xl3 vdd" in cdl                        # the LVS view is untouched


def test_cal_codes(tmp_path):
    c = db.cal_codes("tt", 27)
    assert sorted(c) == sorted(db.CHANNELS_GHZ) and all(0 <= v < 256 for v in c.values())
    p = tmp_path / "codes.csv"
    p.write_text("corner,temp,channel_ghz,code,kappa\ntt,27,3.45,200,1\n")
    with pytest.raises(GalopError, match="every channel"):
        db.cal_codes("tt", 27, p)
    with pytest.raises(GalopError, match="missing"):
        db.cal_codes("tt", 27, tmp_path / "none.csv")


def test_prf_from_the_spec():
    from galop.spec import load
    assert db.prf_mhz(load()) == 10.0


# --- the pad --------------------------------------------------------------------------------------------
def test_kit_pad_devices_have_models_and_the_pad_is_not_copied():
    text = db.kit_pad_spice().read_text()
    dev = db.kit_devices(text, db.PAD_CELL)
    # clamps, ESD diodes and the secondary protection's resistor, all kit ngspice models
    assert set(dev) == {"sg13_hv_nmos", "sg13_hv_pmos", "dantenna", "dpantenna", "rppd"}
    from pathlib import Path
    root = Path(__file__).resolve().parents[1]
    for f in list((root / "cells").rglob("*")) + list((root / "galop").rglob("*.py")):
        if f.is_file():
            assert ".subckt sg13g2_iopadanalog" not in f.read_text(errors="ignore").lower(), f


def test_kit_devices_flattens_and_counts():
    toy = (".subckt a x y\nX1 x y b_cell\nX2 x y b_cell\nX3 x y dantenna l=1u w=1u\n.ends\n"
           ".subckt b_cell p q\nXm p q p p sg13_hv_nmos l=0.6u w=4.4u\nXr p q sub! rppd l=2u w=1u\n.ends\n")
    assert db.kit_devices(toy, "a") == {"sg13_hv_nmos": 2, "rppd": 2, "dantenna": 1}
    with pytest.raises(GalopError, match="no subckt"):
        db.kit_devices(toy, "zz")


def test_pad_net_caps_and_instance():
    net = "C0 pad vss 0.25677p\nC1 iovdd pad 100.9f\nC2 vdd vss 1p\nX0 pad a iovdd iovdd sg13_hv_pmos w=1u l=1u\n"
    c = db.pad_net_caps(net)
    assert c == {"vss": pytest.approx(256.77e-15), "iovdd": pytest.approx(100.9e-15)}
    assert db.pad_instance(["pad", "padres", "vss", "iovdd", "vdd"], "pe", "pr") == \
        f"XE pe pr 0 iovdd vdd {db.PAD_X}"
    with pytest.raises(GalopError, match="unknown"):
        db.pad_instance(["pad", "gate"], "pe", "pr")


def test_pad_load_is_the_admittance():
    pad = dict(f={"4.05": dict(c_pf=0.7, g_ms=1.0)})
    assert db.pad_load(pad, 4.05) == (0.7, 1000.0)


def test_kit_iovdd_from_liberty(tmp_path, monkeypatch):
    assert 1.2 < db.kit_iovdd() < 5.0                          # the kit's typical IO liberty
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "sg13g2_io_typ_x.lib").write_text("voltage_map (vdd, 1.5);\nvoltage_map (iovdd, 2.5);\n")
    monkeypatch.setattr(db, "kit_io", lambda: tmp_path)
    with pytest.raises(GalopError, match="voltage_map"):
        db.kit_iovdd()                                         # no liberty with the driver's VDD
    (tmp_path / "lib" / "sg13g2_io_typ_y.lib").write_text(f"voltage_map (vdd, {dz.VDD});\nvoltage_map (iovdd, 2.5);\n")
    assert db.kit_iovdd() == 2.5


def test_pad_measured_in_this_build():
    """The kit pad at tt/27 C: the extracted layout (+ bond pad) is larger than the kit schematic at every
    channel (the schematic has no wiring), both lossy capacitances; extraction keeps every device."""
    x = db.extracted_pad()
    assert x["devices"] == db.kit_devices(db.kit_pad_spice().read_text(), db.PAD_CELL)
    assert x["wiring_c_total_ff"] > 0 and x["bond_c_ff"] > 0
    r = db.pad_job(("tt", 27, db.OUT / "run" / "pytest" / "pad"))
    for f in db.CHANNELS_GHZ:
        y = r["f"][f"{f:g}"]
        assert y["c_pf"] > y["c_sch_pf"] + x["bond_c_ff"] * 1e-3 and y["g_ms"] > 0 and y["g_sch_ms"] > 0


def test_bench_decks_use_the_pad():
    pad = dict(f={"4.05": dict(c_pf=0.7, g_ms=1.0, c_sch_pf=0.16, g_sch_ms=0.8)})
    from galop import netlist, pdk
    txt = netlist.render("driver/tb_gain.sp.j2", libs="", temp=27, cell="", name=db.NAME, vdd=1.2, corner="tt",
                         f_ghz=4.05, tr_ps=35, ncyc=8, pwl="0 0", cpad_pf=db.pad_load(pad, 4.05)[0],
                         rpad=db.pad_load(pad, 4.05)[1], rl=50, tstep="2p", tstop="3n", t_from="1n", t_to="2n",
                         wave="")
    assert "\nCPAD pad 0 0.7p\nRPAD pad 0 1000.0\n" in txt
    leak = netlist.render("driver/tb_leak.sp.j2", libs=db.pad_libs("tt"), temp=27, cell="", name=db.NAME,
                          vdd=1.2, corner="tt", kit_spi=db.kit_pad_spice(), iovdd=db.kit_iovdd(), rl=50)
    assert f".include {db.kit_pad_spice()}" in leak and "XPAD vss vdd vss iovdd pad padres sg13g2_IOPadAnalog" in leak
    assert str(pdk.pdk_root()) in leak and ".global sub!" in leak
    assert "cornerMOShv.lib mos_tt" in db.pad_libs("tt") and "dio_tt" in db.pad_libs("fs")


def test_unknown_corner_is_refused():
    with pytest.raises(GalopError, match="unknown corner"):
        db.gain_job(("typ", 27, 4.05, "pytest", False))


def test_open_leg_fault_patch(faulted):
    bad = faulted("driver_open_legs", "from galop import driver_bench as db; print(db.cell())")
    assert "XMPE7_0 out vdd xp7_0 vddo" in bad and "XMNE6_1 out vss xn6_1 vss" in bad and "XMNE5_0 out vss xn5_0 vss" in bad
    assert "XMPE4_2 out enb4 xp4_2 vddo" in bad


# --- layout (cells/driver/layout.py): the drawn split must hold exactly the template's devices ---------
def _layout_mod():
    from pathlib import Path
    from galop import load_file
    return load_file(Path(__file__).resolve().parents[1] / "cells" / "driver" / "layout.py", "driver_layout")


def test_layout_split_keeps_every_device_and_supply():
    L = _layout_mod()
    text = db.cell(sim=False)
    devs, ports = L.flatten(text)
    split = L.split_text(text)
    drawn = [l.split()[0] for l in split.splitlines() if l.startswith("M")]
    assert sorted(drawn) == sorted(d[0] for d in devs)
    # every final-stage PMOS sits on vddo (own n-well); the pre-driver, drawn beside the legs (issue 28), on
    # vdd (its own n-well); nothing in the logic cell is on vddo
    out_cell = split.split(f".subckt {L.OUTC} ")[1].split(".ends")[0]
    for l in out_cell.splitlines():
        if "pmos" in l:
            pre = re.fullmatch(L.PRE_DEV, l.split()[0])
            assert (" vdd sg13_lv_pmos" if pre else " vddo sg13_lv_pmos") in l, l
    assert {l.split()[0] for l in out_cell.splitlines() if re.fullmatch(L.PRE_DEV, l.split()[0] if l.split() else "")} \
        == {"MP1A", "MP1B", "MN1A", "MN1B", "MP2", "MN2", "MP3", "MN3"}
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


def test_peak_is_judged_on_the_rf_swing_not_a_dc_step():
    """A load that steps to 420 mV and stays (max - min 420 mV) but carries 43 mV at f_ch must FAIL peak_output
    (the extracted driver of 17 Dec); a square-ish burst whose fundamental is 4/pi above max - min keeps its
    max - min; records without vf_mv keep max - min."""
    from galop.spec import load
    lim = load()["peak_output"]
    plan = [100 * 10 ** (g * dz.STEP_DB / 20) for g in range(8)]
    good = dict(vpp_mv=plan, vf_mv=[v * 4 / math.pi for v in plan])
    assert db.gain_check([good])["peak_mvpp"] == pytest.approx(plan[7])
    step = dict(vpp_mv=[420.0] * 8, vf_mv=[43.0] * 8)
    assert not lim.passes(db.gain_check([step])["peak_mvpp"])
    assert lim.passes(db.gain_check([dict(vpp_mv=[420.0] * 8)])["peak_mvpp"])     # blind without vf_mv
    assert db.rf_vpp_mv(dict(vpp_mv=[1.0, 2.0], vf_mv=[3.0, 0.5])) == [1.0, 0.5]


def test_short_plan_runs_the_worst_corners_at_every_channel():
    """Issue 24: the CI form holds the swing where it is lowest (ss/85) and the energy where it is highest
    (ff/0) at every channel; the five brief corners all appear; the full form runs every channel everywhere."""
    short = {(c, t): set(fs) for c, t, fs in db.plan("short")}
    assert set(short) == set(db.BRIEF_CORNERS)
    for ct in (("tt", 27), ("ss", 85), ("ff", 0)):
        assert short[ct] == set(db.CHANNELS_GHZ)
    assert all(4.65 in fs for fs in short.values())          # the channel of the lowest peak everywhere
    full = db.plan("full")
    assert {(c, t) for c, t, _ in full} >= set(db.BRIEF_CORNERS) | {("sf", 27), ("fs", 27)}
    assert all(set(fs) == set(db.CHANNELS_GHZ) for _, _, fs in full)


def test_pre_driver_chain_polarity_and_taper(monkeypatch):
    """The pre-driver inverts an odd number of times (NAND + an even PRE_INV), ends on pi, and its widths rise
    from the NAND towards the final stage; the template draws exactly that chain."""
    for n in (2, 4):
        monkeypatch.setattr(dz, "PRE_INV", n)
        inv = dz.pre_driver()["inv"]
        assert [s["a"] for s in inv] == [f"p{i}" for i in range(1, n + 1)] and inv[-1]["y"] == "pi"
        tot = [s["wn"] + s["wp"] for s in inv]
        assert tot == sorted(tot) and tot[0] > dz.WP1 + 1 / (1 / dz.WN1 + 1 / dz.WN1B)
        assert all(abs(s["wp"] / s["wn"] - dz.PN_PRE) < 0.05 for s in inv)
        cdl = db.cell(sim=False)
        for s in inv:
            assert f"\nMP{s['k']} {s['y']} {s['a']} vdd vdd " in cdl and f"\nMN{s['k']} {s['y']} {s['a']} vss vss " in cdl
        assert f"\nMP{n + 2} " not in cdl


def _out_design(L):
    from galop.layout import rowcell
    return L.out_cell(rowcell.parse_cdl(L.split_text(db.cell(sim=False)), L.OUTC))


def _stack_nodes(d, L):
    """(bare, contacted): the stack nodes of a drawn final stage (two gates S_X apart over one Activ, per row),
    and those with a contact on them."""
    from laygo2.object.physical import Rect
    rects = {}
    for _, e in d.items():
        if isinstance(e, Rect):
            (x0, y0), (x1, y1) = e.xy.tolist()
            rects.setdefault(e.layer[0], []).append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    act, cont = rects["Activ"], rects["Cont"]
    fingers = [g for g in rects["GatPoly"] if g[2] - g[0] == 130]
    mid = (min(g[1] + g[3] for g in fingers) + max(g[1] + g[3] for g in fingers)) / 4   # between the two rows
    bare, hit = 0, []
    for row in (lambda g: (g[1] + g[3]) / 2 < mid, lambda g: (g[1] + g[3]) / 2 >= mid):
        gates = sorted({(g[0], g[2]) for g in fingers if row(g)})
        ract = [r for r in act if row(r)]
        for (a0, a1), (b0, b1) in zip(gates, gates[1:]):
            if b0 - a1 != L.S_X:
                continue
            span = [r for r in ract if r[0] < b0 and r[2] > a1]      # the diffusion under the gap
            assert span, (a1, b0)
            if any(c[0] < b0 and c[2] > a1 and c[1] < r[3] and c[3] > r[1] for r in span for c in cont):
                hit.append((a1, b0))
            else:
                bare += 1
    return bare, hit


def test_out_cell_stacks_are_single_diffusion_with_bare_nodes():
    """Issue 28, lever 1: every leg stack is one Activ crossed by two gates S_X apart, and nothing but diffusion
    lies on the node between them (no contact, so no wiring can reach it): one bare node per finger stack of
    the template (the LVS of `make driver-lvs` proves the connectivity). A contact dropped on one node is seen."""
    from galop.layout.draw import cbox
    L = _layout_mod()
    d, info = _out_design(L)
    bare, hit = _stack_nodes(d, L)
    assert hit == [] and bare == sum(d_["ngn"] + d_["ngp"] for d_ in dz.legs())
    # the check can fail: a contact on the first node of the NMOS row
    from laygo2.object.physical import Rect
    g = sorted(e.xy.tolist() for _, e in d.items() if isinstance(e, Rect) and e.layer[0] == "GatPoly"
               and abs(e.xy[1][0] - e.xy[0][0]) == 130 and min(e.xy[0][1], e.xy[1][1]) < 0)[0]
    cbox(d, "Cont", max(g[0][0], g[1][0]) + L.S_X // 2, 500, 160, 160)
    bare2, hit2 = _stack_nodes(d, L)
    assert len(hit2) == 1 and bare2 == bare - 1


def test_out_cell_refuses_diffusion_areas_the_layout_does_not_draw(monkeypatch):
    """The simulation view's stack diffusion (driver_sizing SD_STRIP/SD_NODE) must be the drawn one."""
    L = _layout_mod()
    monkeypatch.setattr(dz, "SD_NODE", 0.2)
    with pytest.raises(GalopError, match="SD_STRIP/SD_NODE disagree"):
        _out_design(L)
