"""Extraction post-processing (galop.pex) on small hand-written netlists, and the extracted-view helpers
of galop.pex_line (no Magic or ngspice run here; `make pex`, `make pex-short` run them)."""
import pytest

from galop import GalopError, pex, pex_line

# Magic-style RC netlist: net `a` split by extresist into a, a.t0, a.n0; its coupling to `b` (2 fF) kept
# at the named node AND spread once more onto a's resistor nodes to the substrate (1.2 + 0.8 fF), the
# double count of RTimothyEdwards/magic#550. `c` lost its coupling line (only the spread copy, 1.5 fF).
RAW = """\
.subckt top a b c vss
X0 a.t0 b vss vss sg13_lv_nmos w=1u l=0.13u
R0 a a.n0 10.0
R1 a.n0 a.t0 0.2
R2 c c.t0 5.0
C0 a b 2.0f
C1 a vss 0.5f
C2 a.t0 vss 1.2f **FLOATING
C3 a.n0 vss 0.8f **FLOATING
C4 c.t0 vss 1.5f
.ends top
"""


def _caps(text):
    out = {}
    for l in text.splitlines():
        f = l.split()
        if f and f[0][0] == "C":
            out[f[0]] = (f[1], f[2], pex._cval(f[3]))
    return out


def test_fix_extresist_caps_removes_the_double_count_only():
    text, summary = pex.fix_extresist_caps(RAW)
    c = _caps(text)
    assert "C2" not in c and "C3" not in c                  # a's spread copy of its kept coupling: gone
    assert c["C0"][2] == pytest.approx(2.0) and c["C1"][2] == pytest.approx(0.5)
    assert c["C4"][2] == pytest.approx(1.5)                 # c's coupling was lost: the spread copy stays
    assert summary["top"] == (pytest.approx(3.5), pytest.approx(2.0))
    assert "FLOATING" not in text


def test_reduce_rc_merges_small_resistors_and_keeps_ports():
    text, n = pex.reduce_rc(RAW, rmin=0.5)
    assert n == 1                                            # R1 (0.2 ohm) merged
    assert "R1" not in text and "R0 a a.n0 10.0" in text
    x0 = next(l for l in text.splitlines() if l.startswith("X0"))
    assert x0.split()[1] == "a.n0" and x0.endswith("w=1u l=0.13u")   # device terminal follows the merge
    two_ports = ".subckt t p q\nR0 p q 0.1\n.ends t\n"
    assert "R0 p q" in pex.reduce_rc(two_ports, 0.5)[0]     # two ports are never merged


def test_finish_orders_ports_and_requires_schematic_nets():
    raw = ".subckt galop_line32 b a vss\nR0 a op5.t1 1\nR1 op5.t1 b 1\n.ends galop_line32\n"
    out = pex.finish(raw, ["a", "b", "vss"], ["op5"])
    assert out.splitlines()[0] == ".subckt galop_line32 a b vss"
    with pytest.raises(GalopError, match="not named"):
        pex.finish(raw, ["a", "b", "vss"], ["op5", "on5"])
    with pytest.raises(GalopError, match="ports differ"):
        pex.finish(raw, ["a", "b", "vdd"], [])


def test_segment_model_and_code_prediction():
    nb = 24
    truth = {k: (40.0 + 30 * k, 1500.0 + 400 * k) for k in range(4)}
    ends = {(k, s): a + b / (nb + s) for k, (a, b) in truth.items() for s in (0, 63)}
    model = pex_line.segment_model(ends, nbase=nb)
    for k in range(4):
        assert model[k][0] == pytest.approx(truth[k][0]) and model[k][1] == pytest.approx(truth[k][1])
    a, b = truth[2]
    code = pex_line.predict_code(model, a + b / (nb + 40), nbase=nb)
    assert code == 2 * 64 + 40 or (code >> 6) == 3          # segment 3 first if it also reaches the td
    assert pex_line.parse_corners("tt27,ss0") == [("tt", 27), ("ss", 0)]


def test_eliminate_nodes_series_chain_and_caps():
    net = (".subckt t p q\nR0 p p.n0 10\nR1 p.n0 p.n1 20\nR2 p.n1 q 30\nC0 p.n0 vss 1f\nC1 p.n1 vss 2f\n"
           "X0 p q vss vss sg13_lv_nmos w=1u l=0.13u\n.ends t\n")
    text, n = pex.eliminate_nodes(net, tau_fs=1e6)
    assert n == 2
    rs = [l for l in text.splitlines() if l.startswith("R")]
    assert len(rs) == 1 and float(rs[0].split()[3]) == pytest.approx(60.0)       # series: 10 + 20 + 30
    c = {tuple(sorted(l.split()[1:3])): pex._cval(l.split()[3]) for l in text.splitlines() if l.startswith("C")}
    assert sum(c.values()) == pytest.approx(3.0)                                   # charge kept
    assert set(c) <= {("p", "vss"), ("q", "vss")}
    assert pex.eliminate_nodes(net, tau_fs=1.0)[1] == 0                            # slow nodes stay
