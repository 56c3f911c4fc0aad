"""galop.kpex: the second extractor (klayout-pex) beside Magic, per-net capacitance compared.

The structure test draws two parallel Metal3 lines (0.2 um wide, 0.21 um apart, 50 um long, one label each)
with klayout.db, runs both extractors through `galop.kpex.compare`, and judges each extractor's coupling per
um against a window derived from physics with the kit's own stack (libs.tech/parasitics/itf/sg13g2_typ.itf):
  lower floor: the parallel-plate capacitance of the facing sidewalls, eps0 er t / s (fringe only adds);
  upper bound: twice that. The window is exactly a factor 2 wide, so no value and its double (or half)
  both pass: a factor-2 error fails. A 2D field solution of the same cross-section (finite differences
  on the ITF's dielectric layers, ground plane at the substrate) must lie inside the window, which checks
  that the window itself holds the physics.
Magic 8.3.629 applies the kit's Metal3 sidewall coefficient at twice the weight kpex does (flow notes:
magic#557, klayout-pex#197): its coupling is asserted OUTSIDE the window and back inside at half weight.
When a Magic release fixes it, that test fails: move Magic into the window test then.
"""
import json
import re
from pathlib import Path

import numpy as np
import pytest
import scipy.sparse as sp
import scipy.sparse.linalg as spl
from scipy.special import ellipk

from galop import GalopError, kpex
from galop.layout import kit
from galop.pdk import pdk_root

CASES = Path(__file__).parent / "cases"
W_UM, S_UM, L_UM = 0.2, 0.21, 50.0
EPS0_FF_PER_UM = 8.8541878128e-3


# ------------------------------------------------------------------------------------------ the kit
def itf_stack():
    """[(kind, name, thickness um, er)] of the kit's typical ITF, top to bottom (file order)."""
    itf = pdk_root() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
    out = []
    for kind, name, body in re.findall(r"^(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{([^}]*)\}", itf.read_text(), re.M):
        kv = dict(re.findall(r"(\w+)\s*=\s*([\w.]+)", body))
        out.append((kind, name, float(kv["THICKNESS"]), float(kv.get("ER", "nan"))))
    assert out, f"{itf}: no layers read"
    return out


def metal3_geometry():
    """(t, er of the dielectric that embeds Metal3, z of Metal3's bottom above the substrate, dielectric
    layers bottom-up as (z0, z1, er)). In an ITF a conductor sits at the bottom of the dielectric listed
    just above it; dielectrics are listed top to bottom and stack on the substrate."""
    st = itf_stack()
    i = next(k for k, l in enumerate(st) if l[0] == "CONDUCTOR" and l[1] == "Metal3")
    t = st[i][2]
    er = next(l[3] for l in reversed(st[:i]) if l[0] == "DIELECTRIC")
    diel = [l for l in st if l[0] == "DIELECTRIC"]
    layers, z = [], 0.0
    for _, name, th, e in reversed(diel):
        layers.append((z, z + th, e))
        z += th
    z3 = sum(l[2] for l in st[i + 1:] if l[0] == "DIELECTRIC")
    return t, er, z3, layers


def plate_fF_per_um():
    t, er, _, _ = metal3_geometry()
    return EPS0_FF_PER_UM * er * t / S_UM


def window():
    p = plate_fF_per_um()
    return p, 2.0 * p


# ------------------------------------------------------------------------ 2D field solution (physics)
def _axis(fine_lo, fine_hi, lo, hi, h, marks=()):
    """Grid points: step h on [fine_lo, fine_hi], growing by 1.25x per step outside it to lo/hi; marks
    (dielectric interfaces) are inserted exactly."""
    pts = list(np.arange(fine_lo, fine_hi + h / 2, h))
    x, d = fine_hi, h
    while x < hi:
        d *= 1.25
        x = min(hi, x + d)
        pts.append(x)
    x, d = fine_lo, h
    while x > lo:
        d *= 1.25
        x = max(lo, x - d)
        pts.append(x)
    pts += [m for m in marks if lo < m < hi]
    return np.unique(np.round(pts, 9))


def field_solution(h=0.01, geometry=None):
    """Coupling and one line's ground capacitance per um (fF/um) of the two lines' cross-section: finite
    volumes on a graded grid, ground plane at the substrate (z = 0), the ITF's dielectric layers, zero
    normal field on the far sides (20 um away) and top. Line A at 1 V, line B and ground at 0: C_ab = -Q_B.
    geometry: (t, er, z3, layers) as metal3_geometry() returns (default: the kit's Metal3)."""
    t, _, z3, layers = geometry or metal3_geometry()
    zmax = 20.0
    x = _axis(-(W_UM + S_UM / 2) - 0.3, W_UM + S_UM / 2 + 0.3, -20.0, 20.0, h,
              marks=(-(W_UM + S_UM / 2), -S_UM / 2, S_UM / 2, W_UM + S_UM / 2))
    z = _axis(z3 - 0.3, z3 + t + 0.3, 0.0, zmax, h, marks=tuple(l[1] for l in layers) + (z3, z3 + t))
    nx, nz = len(x), len(z)
    dx, dz = np.diff(x), np.diff(z)
    zm = 0.5 * (z[:-1] + z[1:])
    er = np.ones_like(zm)
    for z0, z1, e in layers:
        er[(zm >= z0) & (zm < z1)] = e
    idx = np.arange(nx * nz).reshape(nx, nz)
    # horizontal edges (i,j)-(i+1,j): the node's z span, half below and half above, each with its er
    span = np.zeros(nz)
    span[:-1] += 0.5 * dz * er
    span[1:] += 0.5 * dz * er
    gh = span[None, :] / dx[:, None]
    wx = np.zeros(nx)
    wx[:-1] += 0.5 * dx
    wx[1:] += 0.5 * dx
    gv = wx[:, None] * er[None, :] / dz[None, :]
    a = np.concatenate([idx[:-1, :].ravel(), idx[:, :-1].ravel()])
    b = np.concatenate([idx[1:, :].ravel(), idx[:, 1:].ravel()])
    g = np.concatenate([gh.ravel(), gv.ravel()])
    n = nx * nz
    lap = sp.coo_matrix((np.concatenate([g, g, -g, -g]), (np.concatenate([a, b, a, b]),
                         np.concatenate([a, b, b, a]))), shape=(n, n)).tocsr()
    X, Z = np.meshgrid(x, z, indexing="ij")
    zin = (Z >= z3 - 1e-9) & (Z <= z3 + t + 1e-9)
    A = zin & (X >= -(W_UM + S_UM / 2) - 1e-9) & (X <= -S_UM / 2 + 1e-9)
    B = zin & (X >= S_UM / 2 - 1e-9) & (X <= W_UM + S_UM / 2 + 1e-9)
    G = Z <= 1e-12
    fixed = (A | B | G).ravel()
    v = np.where(A.ravel(), 1.0, 0.0)
    free = ~fixed
    v[free] = spl.spsolve(lap[free][:, free].tocsc(), -lap[free][:, fixed] @ v[fixed])
    q = lap @ v
    q_a, q_b = q[A.ravel()].sum(), q[B.ravel()].sum()
    return -q_b * EPS0_FF_PER_UM, (q_a + q_b) * EPS0_FF_PER_UM      # C_ab; C_a,ground = Q_A - C_ab


# ---------------------------------------------------------------------------------- the structure
def draw_two_lines(out: Path) -> Path:
    """Two parallel Metal3 lines, each with a pin shape and a text label (a, b) at its left end."""
    kdb = kit.db()
    ly = kdb.Layout()
    ly.dbu = kit.DBU
    c = ly.create_cell("kpex_lines")
    m3, pin, txt = (ly.layer(*kit.layer("Metal3", p)) for p in ("drawing", "pin", "text"))
    w, s, length = (round(v / kit.DBU) for v in (W_UM, S_UM, L_UM))
    for name, y0 in (("a", 0), ("b", w + s)):
        c.shapes(m3).insert(kdb.Box(0, y0, length, y0 + w))
        c.shapes(pin).insert(kdb.Box(0, y0, w, y0 + w))
        c.shapes(txt).insert(kdb.Text(name, kdb.Trans(w // 2, y0 + w // 2)))
    ly.write(str(out))
    return out


@pytest.fixture(scope="module")
def lines(tmp_path_factory):
    d = tmp_path_factory.mktemp("kpex_lines")
    gds = draw_two_lines(d / "kpex_lines.gds")
    cdl = d / "kpex_lines.cdl"
    cdl.write_text(".subckt kpex_lines a b\n.ends kpex_lines\n")
    said = []
    res = kpex.compare(gds, cdl, "kpex_lines", nets=["a", "b"], root=d / "runs", tag="lines", log=said.append)
    return dict(res=res, said=said, dir=d / "runs" / "lines")


def test_window_holds_the_field_solution():
    lo, hi = window()
    assert 0.08 < lo < 0.09, f"parallel-plate floor {lo:.4f} fF/um: the ITF's Metal3 or its dielectric changed"
    c_ab, c_g = field_solution()
    print(f"2D field solution: coupling {c_ab:.4f} fF/um, ground {c_g:.4f} fF/um per line; "
          f"window [{lo:.4f}, {hi:.4f}]")
    assert lo < c_ab < hi
    assert 0 < c_g < c_ab               # the substrate is 16x farther than the neighbour


def test_field_solver_matches_closed_form():
    """The solver on a case with a closed form: two thin coplanar strips (w, s as drawn) in one dielectric,
    10 um above the ground plane. Their mutual capacitance without ground, C_ab + C_ag/2 (the path through
    ground in series), tends to eps K(k')/K(k), k = s/(s + 2w), as the thickness goes to zero; a finite
    thickness only adds. Checked at t = 4 nm: above the closed form by less than 5 %."""
    k = S_UM / (S_UM + 2 * W_UM)
    closed = EPS0_FF_PER_UM * 4.1 * ellipk(1 - k * k) / ellipk(k * k)
    c_ab, c_g = field_solution(h=0.002, geometry=(0.004, 4.1, 10.0, [(0.0, 100.0, 4.1)]))
    assert closed < c_ab + c_g / 2 < 1.05 * closed


def test_two_lines_kpex_coupling_in_physics_window(lines):
    lo, hi = window()
    r = lines["res"]["nets"]["a"]
    k = r["kpex_coupling"] / L_UM
    assert lo <= k <= hi, f"kpex coupling {k:.4f} fF/um outside the physics window [{lo:.4f}, {hi:.4f}]"
    assert not lo <= 2 * k <= hi and not lo <= k / 2 <= hi     # the window catches a factor 2 here
    assert set(r["pairs"]) == {"b"} and r["pairs"]["b"]["kpex"] == r["kpex_coupling"]
    assert lines["res"]["nets"]["b"]["kpex_coupling"] == pytest.approx(r["kpex_coupling"], rel=1e-6)


def test_two_lines_magic_sidewall_doubled_magic557(lines):
    """Magic 8.3.629 is out of the window high, by the factor of its doubled sidewall term (magic#557)."""
    lo, hi = window()
    m = lines["res"]["nets"]["a"]["magic_coupling"] / L_UM
    assert m > hi, f"Magic coupling {m:.4f} fF/um is inside [{lo:.4f}, {hi:.4f}]: magic#557 fixed? update docs"
    assert lo <= m / 2 <= hi
    assert lines["res"]["nets"]["a"]["ratio_coupling"] == pytest.approx(0.5, abs=0.05)


def test_two_lines_ground_agrees_and_table_reports_both(lines):
    res = lines["res"]
    for n in ("a", "b"):
        r = res["nets"][n]
        assert r["magic_ground"] > 0 and r["kpex_ground"] > 0
        assert r["kpex_ground"] == pytest.approx(r["magic_ground"], rel=0.10)   # plate and fringe to substrate
        row = next(l for l in res["table"].splitlines() if l.split()[0] == n)
        assert f"{r['magic_coupling']:.3f}" in row and f"{r['kpex_coupling']:.3f}" in row
        assert row.split()[-1] == "Magic"
    saved = json.loads((lines["dir"] / "compare.json").read_text())
    assert saved["nets"] == res["nets"] and saved["kpex"]["version"] == kpex.pinned_version()
    assert any(l.startswith("net ") for l in lines["said"])
    assert (lines["dir"] / "kpex").is_dir() and (lines["dir"] / "magic").is_dir()


# ------------------------------------------------------------------------------------- bad input
def _one_line_error(capsys, argv):
    rc = kpex.main(argv)
    out = capsys.readouterr().out.strip().splitlines()
    assert rc == 2 and len(out) == 1 and out[0].startswith("error: ")
    return out[0]


def test_missing_gds_names_the_file(tmp_path, capsys):
    missing = tmp_path / "nothere.gds"
    cdl = tmp_path / "x.cdl"
    cdl.write_text(".subckt x a\n.ends x\n")
    line = _one_line_error(capsys, ["compare", str(missing), "--cdl", str(cdl), "--top", "x"])
    assert str(missing) in line and "make layout" in line


def test_missing_cdl_and_wrong_top_name_the_file(tmp_path, capsys):
    gds = draw_two_lines(tmp_path / "l.gds")
    line = _one_line_error(capsys, ["compare", str(gds), "--cdl", str(tmp_path / "no.cdl"), "--top", "kpex_lines"])
    assert str(tmp_path / "no.cdl") in line
    cdl = tmp_path / "l.cdl"
    cdl.write_text(".subckt kpex_lines a b\n.ends kpex_lines\n")
    line = _one_line_error(capsys, ["compare", str(gds), "--cdl", str(cdl), "--top", "other"])
    assert str(gds) in line and "--top" in line


def test_kpex_not_installed_names_the_venv(tmp_path, monkeypatch):
    monkeypatch.setattr(kpex, "KPEX_VENV", tmp_path / "venv")
    with pytest.raises(GalopError) as e:
        kpex.kpex_exe()
    assert str(tmp_path / "venv") in str(e.value) and "make setup-kpex" in str(e.value)
    assert "\n" not in str(e.value)


# ----------------------------------------------------------------------------------------- parse
def test_parse_and_map():
    sch = kpex.parse_spice((CASES / "kpex_buf.cdl").read_text(), "kpex_buf")
    ext = kpex.parse_spice((CASES / "kpex_buf.spice").read_text(), "kpex_buf")
    assert ext["ports"] == ["a", "y", "vb", "vdd", "vss", "sub!"]
    assert len(ext["devices"]) == 10
    assert ext["caps"][("$3", "y")] == pytest.approx(0.75)           # two parallel capacitors summed
    assert ext["caps"][("$3", "a")] == pytest.approx(1.2)            # 0.0012p
    assert ext["caps"][("a", "vss")] == pytest.approx(0.75)          # 750a
    assert ext["caps"][("$3", "vdd")] == pytest.approx(2.0)          # 2e-15
    assert kpex.device_units(ext["devices"]) == kpex.device_units(sch["devices"]) == \
        {"sg13_lv_nmos": 6, "sg13_lv_pmos": 3, "cap_cmim": 1}
    mapping = kpex.map_nets(ext, sch)
    assert mapping == {"$3": "m", "$5": "s1", "$7": "xc"}          # drain/source swapped on X$1, X$10
    nets = kpex.per_net(kpex.rename(ext, mapping), ground=("vss", "vdd"))
    m = nets["m"]
    assert m["total"] == pytest.approx(5.55)
    assert m["ground"] == pytest.approx(3.5)                         # sub! 1.5 + vdd 2.0
    assert m["coupling"] == pytest.approx(2.05)
    assert m["pairs"] == pytest.approx({"y": 0.75, "a": 1.2, "$9": 0.1})
    assert nets["y"]["ground"] == pytest.approx(3.0) and nets["y"]["coupling"] == pytest.approx(0.75)
    assert nets["s1"]["total"] == 0.0


def test_ambiguous_net_stays_unmapped():
    """Two identical devices that differ only in an unnamed net: no name is guessed."""
    sch = kpex.parse_spice(".subckt t g vss\nMA p g vss vss sg13_lv_nmos w=1u l=0.13u\n"
                           "MB q g vss vss sg13_lv_nmos w=1u l=0.13u\n.ends t\n")
    ext = kpex.parse_spice(".SUBCKT t g vss\nX$1 \\$1 g vss vss sg13_lv_nmos w=1e-06 l=1.3e-07\n"
                           "X$2 \\$2 g vss vss sg13_lv_nmos w=1e-06 l=1.3e-07\n.ENDS t\n")
    assert kpex.map_nets(ext, sch) == {}


def test_bad_netlist_names_the_file(tmp_path):
    bad = tmp_path / "empty.spice"
    with pytest.raises(GalopError, match=re.escape(str(bad))):
        kpex.parse_spice("* nothing\n", "x", where=str(bad))
    with pytest.raises(GalopError, match="no subcircuit other"):
        kpex.parse_spice(".subckt x a\n.ends\n", "other", where=str(bad))
