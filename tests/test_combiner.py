"""Combiner cell (issue 5): template views, tree wiring, planted-fault option, mask plan, and the bench's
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
        lines = re.findall(rf"^XQ{side}\d (.*) galop_cmb_nand4$", cdl, re.M)
        assert len(lines) == 4                                    # four first-level NAND4 per combiner
        ins = [n for l in lines for n in l.split()[:4]]
        edges = sorted(int(n[4:]) for n in ins if n.startswith("edge"))
        assert edges == list(range(first, 31, 2))                 # even windows to A, odd to B, each once
        assert ins.count("vdd") == 1                              # the 16th input tied idle
        assert len(re.findall(rf"^XI{side}\d .* galop_cmb_binv$", cdl, re.M)) == 4
        assert re.search(rf"^XO{side} (gb{side.lower()}\d ){{4}}c{side.lower()} vdd vss galop_cmb_nand4o$", cdl, re.M)
    assert re.search(r"^XX ca cb pulse vdd vss galop_cmb_xor2$", cdl, re.M)


def test_stuck_mask_fault_changes_one_path_only():
    good, bad = cb.cell(sim=False), cb.cell(sim=False, stuck_mask=cb.FAULT_STAGE)
    assert "galop_cmb_mux_stuck" not in good and "galop_cmb_mux_stuck" in bad
    top_good = [l for l in good.splitlines() if l.startswith("XM")]
    top_bad = [l for l in bad.splitlines() if l.startswith("XM")]
    diff = [(g, b) for g, b in zip(top_good, top_bad) if g != b]
    assert len(diff) == 1 and diff[0][1].startswith(f"XM{cb.FAULT_STAGE} ")
    for ch in (3.45, 4.05, 4.65):
        assert cb.FAULT_STAGE in cb.masks(ch)[0]                  # the fault hits every channel's R0 burst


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
    hole = cb.spectrum(_burst(ch * 1e9, cb.cycles(ch), drop=cb.FAULT_STAGE - cb.START_STAGE))  # the fault's window lost
    ok_c = abs(hole["f_centre_mhz"] - ch * 1e3) <= cb.CENTRE_TOL_MHZ
    ok_bw = abs(hole["bw10_mhz"] / cb.ideal_bw_mhz(ch) - 1) <= cb.BW_TOL
    assert not (ok_c and ok_bw)


def test_dbbpsk_shift_and_inversion():
    f = 4.05e9
    r0 = _burst(f, 10)
    r1 = _burst(f, 10, shift=0.5 / f)
    db = cb.dbbpsk(r0, r1, f / 1e6)
    assert db["ok"] and db["error_pct"] < 1 and db["rho0"] < -0.9
    late = cb.dbbpsk(r0, _burst(f, 10, shift=0.65 / f), f / 1e6)           # 30 % too late: must fail the row
    assert late["error_pct"] > 10


def test_prbs_and_ppm_line_reduction():
    p7 = cb.prbs(7, 254)
    assert np.array_equal(p7[:127], p7[127:]) and 60 <= p7[:127].sum() <= 68
    f = 4.05e9
    r0, r1 = _burst(f, 10), _burst(f, 10, shift=0.5 / f)
    pp = cb.ppm_lines(r0, r1, f / 1e6, span_mhz=40.0)
    assert pp["reduction_db"] > 3                                          # lines fall with DB-BPSK
    same = cb.ppm_lines(r0, r0, f / 1e6, span_mhz=40.0)                    # "R1" = R0: no reduction
    assert abs(same["reduction_db"]) < 0.5


@pytest.mark.parametrize("bad", ["xx", "tt"])
def test_unknown_corner_is_refused(bad):
    from galop import GalopError
    if bad == "tt":
        return
    with pytest.raises(GalopError):
        cb.pulse_job((bad, 27, 4.05, 100, 0, "t", {}))
