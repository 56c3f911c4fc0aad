"""Combiner cell (issue 5): template views, tree wiring, the planted fault (a patch on a copy), mask plan, and the bench's
analysis (spectrum centre/bandwidth, DB-BPSK shift and inversion, PPM trains) on synthetic pulses whose
answers are known, including pulses that must FAIL the checks. The transistor-level benches run in
`make combiner-sim-short` (CI) and `make combiner-sim`."""
import re

import numpy as np
import pytest

from galop import combiner_bench as cb


def _devices(text):
    return [l for l in text.splitlines() if re.match(r"^X?M\w+ ", l) and " sg13_lv_" in l]


def test_views_differ_only_in_prefix():
    sim, cdl = cb.cell(), cb.cell(sim=False)
    ds, dc = _devices(sim), _devices(cdl)
    assert ds and len(ds) == len(dc)
    assert all(a == "X" + b for a, b in zip(ds, dc))
    assert all(("sg13_lv_nmos" in l) or ("sg13_lv_pmos" in l) for l in dc)   # no ideal element in the cell
    assert not re.search(r"^[RCVIL]\w* ", cdl, re.M)


def test_ports_and_balanced_trees():
    cdl = cb.cell(sim=False)
    head = cdl[cdl.index(".subckt galop_combiner"):].split("\n*")[0].replace("\n+", " ")
    ports = head.split()[2:]
    assert ports[:4] == ["sel", "pulse", "vdd", "vss"]
    for k in range(1, 31):
        for p in (f"edge{k}", f"r0_{k}", f"r1_{k}", f"mask{k}"):
            assert p in ports
    for side, first in (("A", 2), ("B", 1)):
        leaves = re.findall(rf"^XT{side}1_\d (\S+) (\S+) \S+ vdd vss galop_cmb_t1$", cdl, re.M)
        assert len(leaves) == 8
        ins = [n for pair in leaves for n in pair]
        edges = sorted(int(n[4:]) for n in ins if n.startswith("edge"))
        assert edges == list(range(first, 31, 2))                 # even windows to A, odd to B, each once
        assert ins.count("vdd") == 1                              # the 16th input tied idle
    assert re.search(r"^XX wa wb pulse vdd vss galop_cmb_xor2$", cdl, re.M)


def _sub(cdl, name):
    return cdl[cdl.index(f".subckt {name} "):cdl.index(f".ends {name}")]


def test_tree_is_balanced_and_every_gate_symmetric():
    """Every leaf passes galop_cmb_t1 (NAND2) -> t2 (NOR2) -> t3 (NAND2) -> t4 (NOR2), and every gate's stack
    holds both input orders (a over b and b over a), so no window sees a different stack position."""
    cdl = cb.cell(sim=False)
    for lv in (1, 2, 3, 4):
        ds = [l.split() for l in _sub(cdl, f"galop_cmb_t{lv}").splitlines() if l.startswith("M")]
        assert len(ds) == 6
        par = "sg13_lv_pmos" if lv % 2 else "sg13_lv_nmos"        # NAND at odd levels: parallel PMOS
        assert sorted(d[2] for d in ds if d[5] == par) == ["a", "b"] and {d[1] for d in ds if d[5] == par} == {"y"}
        stack = [d for d in ds if d[5] != par]
        assert sorted(d[2] for d in stack if d[1] == "y") == ["a", "b"]   # both orders: a on top and b on top
    inst = {m[0]: (m[1].split(), m[2]) for m in re.findall(r"^(XT\S+) (.*) vdd vss (galop_cmb_t\d)$", cdl, re.M)}
    assert len(inst) == 30
    drv = {nets[2]: name for name, (nets, _) in inst.items()}
    for side in ("a", "b"):
        for name, (nets, sub) in inst.items():
            if sub != "galop_cmb_t1" or name[2] != side.upper():
                continue
            net, subs = nets[2], [sub]
            while net != f"w{side}":
                nxt = [n for n, (ns, _) in inst.items() if net in ns[:2]]
                assert len(nxt) == 1
                net, subs = inst[nxt[0]][0][2], subs + [inst[nxt[0]][1]]
            assert subs == ["galop_cmb_t1", "galop_cmb_t2", "galop_cmb_t3", "galop_cmb_t4"]
    assert drv["wa"] == "XTA4_0" and drv["wb"] == "XTB4_0"


def test_line_rate_fit_on_synthetic_edges():
    td, short = 123e-12, 40e-12
    r = dict(mask=cb.masks(4.05)[0], edges={})
    for k in range(1, 31):
        r["edges"][k] = (1e-9 + k * td, 1e-9 + (k + 2) * td - short)
    lr = cb.line_rate(r)
    assert lr["ok"] and abs(lr["td_ps"] - 123) < 1e-6 and abs(lr["window_short_ps"] - 40) < 1e-6
    assert abs(lr["f_line_mhz"] - 1e6 / (2 * 123)) < 1e-3


FAULT_STAGE = 1      # tests/faults/combiner_stuck.patch: stage 1's mask path stuck at 0


def test_stuck_mask_fault_changes_one_path_only(faulted):
    good = cb.cell(sim=False)
    bad = faulted("combiner_stuck", "from galop import combiner_bench as cb; print(cb.cell(sim=False))")
    assert "galop_cmb_mux_stuck" not in good and "galop_cmb_mux_stuck" in bad
    top_good = [l for l in good.splitlines() if l.startswith("XM")]
    top_bad = [l for l in bad.splitlines() if l.startswith("XM")]
    diff = [(g, b) for g, b in zip(top_good, top_bad) if g != b]
    assert len(diff) == 1 and diff[0][1].startswith(f"XM{FAULT_STAGE} ")
    for ch in (3.45, 4.05, 4.65):
        assert FAULT_STAGE in cb.masks(ch)[0]                  # the fault hits every channel's R0 burst


def test_mask_plan_pairs_and_r1_shift():
    for ch in (3.45, 4.05, 4.65):
        r0, r1 = cb.masks(ch)
        n = cb.cycles(ch)
        assert n % 2 == 0 and len(r0) == n                        # N windows = 2N toggles = N cycles
        s = r0[0]
        assert r0 == sorted(s + 4 * j + i for j in range(n // 2) for i in (0, 1))   # "1100 1100 ..."
        assert r1 == [k + 1 for k in r0]
        assert max(r1) + 2 <= 31                                  # the last window closes inside the line
        assert abs(cb.ideal_bw_mhz(ch) - cb.BW_BRIEF_MHZ) < 100


def _burst(f_hz, n_cycles, t0=1e-9, total=6e-9, shift=0.0, drop=None):
    """Synthetic rail-to-rail XOR output: 2N toggles at 1/(2f) spacing; drop = i: the toggles i and i+2 are
    lost (a window that never opens: its start and end, two stage delays apart)."""
    t = np.arange(0, total, cb.DT)
    tg = [t0 + shift + i / (2 * f_hz) for i in range(2 * n_cycles)]
    if drop is not None:
        tg = [x for j, x in enumerate(tg) if j not in (drop, drop + 2)]
    x = np.zeros_like(t)
    for a, b in zip(tg[0::2], tg[1::2]):
        x[(t >= a) & (t < b)] = 1.2
    return dict(pulse=x.astype(np.float32), toggles=tg, ch=f_hz / 1e9, corner="tt", temp=27, code=0,
                load="cap", mask=[])


def test_spectrum_centre_and_bandwidth_of_ideal_burst():
    for ch in (3.45, 4.05, 4.65):
        sp = cb.spectrum(_burst(ch * 1e9, cb.cycles(ch)))
        assert abs(sp["f_centre_mhz"] - ch * 1e3) < 10
        assert abs(sp["bw10_mhz"] / cb.ideal_bw_mhz(ch) - 1) < 0.05
        assert sp["resolution_mhz"] < 4


def test_checks_fail_on_wrong_frequency_and_on_a_missing_window():
    ch = 4.05
    off = cb.spectrum(_burst(ch * 1e9 * 1.02, cb.cycles(ch)))              # 81 MHz off
    assert abs(off["f_centre_mhz"] - ch * 1e3) > cb.CENTRE_TOL_MHZ
    hole = cb.spectrum(_burst(ch * 1e9, cb.cycles(ch), drop=FAULT_STAGE - cb.START_STAGE))  # the fault's window lost
    ok_c = abs(hole["f_centre_mhz"] - ch * 1e3) <= cb.CENTRE_TOL_MHZ
    ok_bw = abs(hole["bw10_mhz"] / cb.ideal_bw_mhz(ch) - 1) <= cb.BW_TOL
    assert not (ok_c and ok_bw)


def test_dbbpsk_shift_and_inversion():
    f = 4.05e9
    r0 = _burst(f, 10)
    r1 = _burst(f, 10, shift=0.5 / f)
    db = cb.dbbpsk(r0, r1, 4.05)
    assert db["ok"] and db["error_pct"] < 1 and db["rho0"] < -0.9
    late = cb.dbbpsk(r0, _burst(f, 10, shift=0.65 / f), 4.05)              # 30 % too late: must fail the row
    assert late["error_pct"] > 10
    # against the CHANNEL's half period: a pulse 5 % fast with its own half-period shift is 5 % off
    fast = cb.dbbpsk(_burst(1.05 * f, 10), _burst(1.05 * f, 10, shift=0.5 / (1.05 * f)), 4.05)
    assert fast["error_pct"] == pytest.approx(100 * (1 - 1 / 1.05), rel=1e-3)


def test_prbs_and_ppm_line_reduction():
    p7 = cb.prbs(7, 254)
    assert np.array_equal(p7[:127], p7[127:]) and 60 <= p7[:127].sum() <= 68
    f = 4.05e9
    r0, r1 = _burst(f, 10), _burst(f, 10, shift=0.5 / f)
    pp = cb.ppm_lines(r0, r1, f / 1e6, span_mhz=40.0)
    assert pp["reduction_db"] > 3                                          # lines fall with DB-BPSK
    same = cb.ppm_lines(r0, r0, f / 1e6, span_mhz=40.0)                    # "R1" = R0: no reduction
    assert abs(same["reduction_db"]) < 0.5


class _Reached(Exception):
    """Raised by a stand-in for pdk.prepare_run_dir: the job got past its corner check to the run folder."""


@pytest.mark.parametrize("corner,refused", [("xx", True), ("nokit", True), ("tt", False)])
def test_unknown_corner_is_refused(corner, refused, monkeypatch):
    """An unknown corner is refused before any run folder is made; a known one gets through to the run folder
    (the stand-in stops it there: no simulator)."""
    from galop import GalopError

    def stop(path):
        raise _Reached(str(path))
    monkeypatch.setattr(cb.pdk, "prepare_run_dir", stop)
    job = (corner, 27, 4.05, 100, 0, "t", dict(cin_ff=24.0))
    if refused:
        with pytest.raises(GalopError, match=f"unknown corner '{corner}'"):
            cb.pulse_job(job)
    else:
        with pytest.raises(_Reached, match=f"cmb_{corner}_27_4.05_100"):
            cb.pulse_job(job)


def test_cap_load_needs_the_measured_driver_capacitance(monkeypatch, tmp_path):
    """The 'cap' load is the driver's input capacitance measured in this build: a job without it is refused."""
    from galop import GalopError
    monkeypatch.setattr(cb.pdk, "prepare_run_dir", lambda p: tmp_path)
    with pytest.raises(GalopError, match="cin_ff"):
        cb.pulse_job(("tt", 27, 4.05, 100, 0, "t", dict(load="cap")))
    assert not hasattr(cb, "DRIVER_CIN_FF")


def test_driver_cin_is_measured(monkeypatch):
    """driver_cin_ff is the mean of cin_job's rising and falling charge, and refuses a non-positive value."""
    from galop import GalopError
    monkeypatch.setattr(cb, "cin_job", lambda job: dict(cin_rise_ff=20.0, cin_fall_ff=30.0))
    assert cb.driver_cin_ff("tt", 27) == pytest.approx(25.0)
    monkeypatch.setattr(cb, "cin_job", lambda job: dict(cin_rise_ff=0.0, cin_fall_ff=-1.0))
    with pytest.raises(GalopError, match="not positive"):
        cb.driver_cin_ff("tt", 27)
