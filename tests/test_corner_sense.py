"""The corner mapping is held to its labels (issue 26): galop/corner_sense.py's physical sense check on both
sides (the real mapping passes; deliberately swapped copies fail, naming galop/pdk.py), its margins just inside
and just past, and the guards that keep every bench deck on the one checked mapping (galop.pdk.check_deck in
galop.netlist.render, galop.ngspice.check_models in run_deck, a scan of the sources)."""
import ast
import re
from pathlib import Path

import pytest

from galop import GalopError, corner_sense as cs, netlist, ngspice, pdk, records

ROOT = Path(__file__).resolve().parents[1]
KEYS = [f[0] for f in cs.FAMILIES]


@pytest.fixture
def quiet_records(tmp_path, monkeypatch):
    """Check records of these tests go to tmp_path, never over the build's own kit:corner_mapping verdict."""
    monkeypatch.setattr(records, "REC_DIR", tmp_path / "records")
    monkeypatch.setattr(cs, "OUT", tmp_path / "corner_sense")
    return tmp_path


def _fails(tmp_path, lab):
    figs, lines = cs.simulate(lab, out=tmp_path / "cs")
    return cs.evaluate(figs, lines)[1]


# --- both sides on the kit: the real mapping passes, deliberately wrong copies fail -------------------------
def test_real_mapping_passes_at_every_label(quiet_records):
    figs, lines = cs.simulate(out=quiet_records / "cs")
    rows, fails = cs.evaluate(figs, lines)
    assert fails == []
    assert set(figs) == set(cs.labels()) and len(rows) == len(cs.labels()) * len(cs.FAMILIES)
    assert all(abs(figs[(c, t)]["temp_core"] - t) < 1e-9 for c, t in figs)


def _swap(text, a, b):
    return text.replace(a, "\0").replace(b, a).replace("\0", b)


AT27 = [(c, 27) for c in pdk.MOS_CORNERS]


# DELIBERATE TEST BUG (issue 26's input): a copy of model_libs that loads mos_ff for "ss" and mos_ss for "ff"
def test_swapped_ss_ff_mos_sections_fail_naming_the_mapping(quiet_records, monkeypatch):
    real = pdk.model_libs
    monkeypatch.setattr(pdk, "model_libs", lambda c, **kw: _swap(real(c, **kw), "mos_ss", "mos_ff"))
    fails = _fails(quiet_records, AT27)
    for c in ("ss", "ff"):
        for fam in ("sg13_lv NMOS Id", "sg13_lv PMOS Id"):
            assert any(f"label {c}/27 C, {fam}" in f and "galop/pdk.py" in f for f in fails), (c, fam, fails)
    assert all("label sf" not in f and "label fs" not in f and "MIM" not in f for f in fails)
    assert all("\n" not in f for f in fails)
    assert any("cornerMOSlv.lib mos_ff" in f and "label ss" in f and "mos_ss (Slow n, Slow p)" in f for f in fails)


# DELIBERATE TEST BUG: sf and fs swapped (each still one slow and one fast device: only the per-family sense sees it)
def test_swapped_sf_fs_fail_on_each_family(quiet_records, monkeypatch):
    real = pdk.model_libs
    monkeypatch.setattr(pdk, "model_libs", lambda c, **kw: _swap(real(c, **kw), "mos_sf", "mos_fs"))
    fails = _fails(quiet_records, [("tt", 27), ("sf", 27), ("fs", 27)])
    assert sum("sg13_lv NMOS" in f for f in fails) == 2 and sum("sg13_lv PMOS" in f for f in fails) == 2


# DELIBERATE TEST BUG: "ss" retyped to the typical section (no swap, no shift)
def test_ss_mapped_to_typical_fails(quiet_records, monkeypatch):
    real = pdk.model_libs
    monkeypatch.setattr(pdk, "model_libs", lambda c, **kw: real(c, **kw).replace("mos_ss", "mos_tt"))
    fails = _fails(quiet_records, [("tt", 85), ("ss", 85)])
    assert any("label ss/85 C, sg13_lv NMOS Id" in f and "x1.000" in f for f in fails)


# DELIBERATE TEST BUGS on copies of the cap / resistor / diode pairing and on the pad's hv MOS sections
@pytest.mark.parametrize("table,swap,families", [
    ("CAP_FOR", dict(ss="cap_bcs", ff="cap_wcs"), ["MIM C"]),
    ("CAP_FOR", dict(sf="cap_wcs"), ["MIM C"]),
    ("RES_FOR", dict(ss="res_bcs", ff="res_wcs"), ["rppd R", "rppd R (pad)"]),
    ("DIO_FOR", dict(ss="dio_ff", ff="dio_ss"), ["schottky I"]),
])
def test_swapped_pairing_fails(quiet_records, monkeypatch, table, swap, families):
    monkeypatch.setattr(pdk, table, dict(getattr(pdk, table), **swap))
    lab = [("tt", 0)] + [(c, 0) for c in swap]
    fails = _fails(quiet_records, lab)
    for c in swap:
        for fam in families:
            assert any(f"label {c}/0 C, {fam} " in f for f in fails), (c, fam, fails)
    assert not any("NMOS" in f or "PMOS" in f for f in fails)


def test_swapped_pad_hv_sections_fail(quiet_records, monkeypatch):
    real = pdk.pad_libs      # DELIBERATE TEST BUG: a copy of pad_libs with the hv MOS ss/ff sections swapped
    monkeypatch.setattr(pdk, "pad_libs", lambda c: _swap(real(c), "mos_ss", "mos_ff"))
    fails = _fails(quiet_records, [("tt", 27), ("ss", 27)])
    assert any("label ss/27 C, sg13_hv NMOS Id" in f for f in fails)
    assert any("label ss/27 C, sg13_hv PMOS Id" in f for f in fails)
    assert not any("sg13_lv" in f for f in fails)


def test_wrong_simulated_temperature_fails(quiet_records, monkeypatch):
    """DELIBERATE TEST BUG after the render guard: the 85 C decks simulate at 0 C (read back and by the sense)."""
    real = cs.render
    monkeypatch.setattr(cs, "render", lambda c, t, part: real(c, t, part).replace(".temp 85", ".temp 0")
                        if t == 85 else real(c, t, part))
    fails = _fails(quiet_records, [("tt", 27), ("tt", 85)])
    assert any("label tt/85 C simulated at 0 C" in f for f in fails)
    assert any("tt at 85 C vs 27 C: sg13_lv NMOS Id" in f for f in fails)


def test_main_records_the_failure_and_exits_1(quiet_records, monkeypatch, capsys):
    real = pdk.model_libs    # DELIBERATE TEST BUG: ss/ff swapped (the whole make step on a wrong mapping)
    monkeypatch.setattr(pdk, "model_libs", lambda c, **kw: _swap(real(c, **kw), "mos_ss", "mos_ff"))
    monkeypatch.setattr(cs, "labels", lambda: [("tt", 0), ("ss", 0), ("ff", 0)])
    assert cs.main([]) == 1
    out = capsys.readouterr().out
    assert "error: galop/pdk.py corner mapping: label ss/0 C" in out and "corner sense: FAIL" in out
    chk = records.read_checks(quiet_records / "records")[cs.CHECK]
    assert chk["passed"] is False and chk["measured"] > 0


def test_unmet_list_sees_a_failed_corner_mapping():
    """The check record is read by galop.unmet: FAILED and not listed is an error naming the scope item."""
    from galop import spec, unmet
    rows, scope = spec.load(), unmet.load_scope()
    listed = unmet.load_unmet(rows, scope)
    bad = unmet.evaluate("ci", rows, scope, listed, [], {cs.CHECK: dict(check=cs.CHECK, passed=False, source="x")})
    assert any(e.startswith("corner_mapping (bench, make corner-sense): not proven (check kit:corner_mapping FAILED)")
               for e in bad["errors"])
    good = unmet.evaluate("ci", rows, scope, listed, [], {cs.CHECK: dict(check=cs.CHECK, passed=True, source="x")})
    assert good["items"]["corner_mapping"]["proven"] and not any("corner_mapping" in e for e in good["errors"])
    assert unmet.unlisted([cs.CHECK]) == [f"check {cs.CHECK}"]


def test_main_passes_on_the_real_mapping(quiet_records, monkeypatch):
    monkeypatch.setattr(cs, "labels", lambda: [("tt", 27), ("sf", 27)])
    assert cs.main([]) == 0
    assert records.read_checks(quiet_records / "records")[cs.CHECK]["passed"] is True


# --- the margins, just inside and just past (figures made up here: evaluate() is pure) -----------------------
def _figs(corner="ss", temps=(27,), **ratio):
    """tt at each temperature with every figure 1.0; `corner` at each with the kit's sense x1.2 (x1.0 where
    the pairing is typical) unless ratio overrides a key."""
    figs = {}
    for t in temps:
        figs[("tt", t)] = dict({k: 1.0 for k in KEYS}, temp_core=t, temp_pad=t)
        if corner != "tt":
            f = {k: 1.0 + 0.2 * fam[5][corner] for k, fam in zip(KEYS, cs.FAMILIES)}
            f.update(ratio)
            figs[(corner, t)] = dict(f, temp_core=t, temp_pad=t)
    return figs


def test_evaluate_passes_the_kit_sense():
    for c in ("ss", "ff", "sf", "fs"):
        assert cs.evaluate(_figs(c))[1] == []


@pytest.mark.parametrize("corner,key,inside,past", [
    ("ss", "id_nmos_lv", 1 - cs.MIN_SHIFT - 1e-4, 1 - cs.MIN_SHIFT + 1e-4),       # must be lower
    ("ff", "id_pmos_lv", 1 + cs.MIN_SHIFT + 1e-4, 1 + cs.MIN_SHIFT - 1e-4),       # must be higher
    ("sf", "id_pmos_lv", 1 + cs.MIN_SHIFT + 1e-4, 1 + cs.MIN_SHIFT - 1e-4),
    ("fs", "id_nmos_hv", 1 + cs.MIN_SHIFT + 1e-4, 1 + cs.MIN_SHIFT - 1e-4),
    ("ss", "c_cmim", 1 + cs.MIN_SHIFT + 1e-4, 1 + cs.MIN_SHIFT - 1e-4),           # largest caps with ss
    ("ff", "r_rppd", 1 - cs.MIN_SHIFT - 1e-4, 1 - cs.MIN_SHIFT + 1e-4),           # lowest rppd with ff
    ("sf", "c_cmim", 1 + cs.SAME_TOL - 1e-4, 1 + cs.SAME_TOL + 1e-4),             # typical pairing: equal
    ("fs", "r_rppd_pad", 1 - cs.SAME_TOL + 1e-4, 1 - cs.SAME_TOL - 1e-4),
    ("ss", "i_schottky", 1 - cs.MIN_SHIFT - 1e-4, 1 - cs.MIN_SHIFT + 1e-4),
])
def test_shift_margin(corner, key, inside, past):
    assert cs.evaluate(_figs(corner, **{key: inside}))[1] == []
    fails = cs.evaluate(_figs(corner, **{key: past}))[1]
    fam = next(f[2] for f in cs.FAMILIES if f[0] == key)
    assert len(fails) == 1 and f"label {corner}/27 C, {fam} " in fails[0] and "galop/pdk.py" in fails[0]


def test_temperature_readback_margin():
    figs = _figs("ss")
    figs[("ss", 27)]["temp_core"] = 27 + cs.TEMP_TOL - 1e-6
    assert cs.evaluate(figs)[1] == []
    figs[("ss", 27)]["temp_pad"] = 27 + cs.TEMP_TOL + 1e-6
    fails = cs.evaluate(figs)[1]
    assert len(fails) == 1 and "simulated at" in fails[0] and "pad deck" in fails[0]


@pytest.mark.parametrize("key", ["id_nmos_lv", "r_rppd"])
def test_temperature_sense_margin(key):
    d, per_k = cs.TEMP_SENSE[key]
    figs = _figs("tt", temps=(0, 27))
    for k, (dk, pk) in cs.TEMP_SENSE.items():       # every temperature-sensitive family well inside its sense
        figs[("tt", 27)][k] = 1 + dk * 2 * pk * 27
    figs[("tt", 27)][key] = 1 + d * (per_k * 27 + 1e-6)
    assert cs.evaluate(figs)[1] == []
    figs[("tt", 27)][key] = 1 + d * (per_k * 27 - 1e-6)
    fails = cs.evaluate(figs)[1]
    assert len(fails) == 1 and "tt at 27 C vs 0 C" in fails[0]


def test_missing_reference_is_a_failure():
    figs = _figs("ss")
    del figs[("tt", 27)]["id_nmos_lv"]
    assert any("no figure" in f for f in cs.evaluate(figs)[1])


# --- every bench deck on the one checked mapping ---------------------------------------------------------------
def test_render_refuses_a_deck_whose_models_are_not_its_label():
    kw = dict(code=0, corner="ss", temp=0, bias=netlist.starve_bias(), vdd=1.2, en=1, bits=[0] * 6)
    assert "mos_ss" in netlist.render("starve_bias/tb_bias_dc.sp.j2", libs=pdk.model_libs("ss"), **kw)
    with pytest.raises(GalopError, match=r"cells/starve_bias/tb_bias_dc.sp.j2 .*'ss'.*model_libs\('ss'\)"):
        netlist.render("starve_bias/tb_bias_dc.sp.j2", libs=pdk.model_libs("ff"), **kw)
    with pytest.raises(GalopError, match="no one corner label's sections"):
        netlist.render("starve_bias/tb_bias_dc.sp.j2",
                       libs=".lib cornerMOSlv.lib mos_ss\n.lib cornerCAP.lib cap_bcs\n", **kw)
    with pytest.raises(GalopError, match="pass corner= and temp="):
        netlist.render("starve_bias/tb_bias_dc.sp.j2", libs=pdk.model_libs("ss"),
                       **{k: v for k, v in kw.items() if k != "corner"}, corner_=0)


def test_check_deck_temperature_and_unknown_labels():
    with pytest.raises(GalopError, match=r"deck.sp: deck labelled ss/0 C has .temp line\(s\) \['27'\]"):
        pdk.check_deck(pdk.model_libs("ss") + ".temp 27\n", "ss", 0, "deck.sp")
    with pytest.raises(GalopError, match="deck.sp: temperature '50' C is not a checked label"):
        pdk.check_deck(pdk.model_libs("ss") + ".temp 50\n", "ss", 50, "deck.sp")
    with pytest.raises(GalopError, match="loads no kit corner library"):
        pdk.check_deck(".temp 27\n", "tt", 27, "deck.sp")
    assert pdk.check_deck(pdk.model_libs("tt", mismatch=True, res=True) + pdk.pad_libs("tt") + ".temp 27\n",
                          "tt", 27, "deck.sp")


def test_unknown_corner_is_one_line_naming_the_file_and_fix():
    with pytest.raises(GalopError) as e:
        pdk.model_libs("typ")
    msg = str(e.value)
    assert msg.startswith("galop/pdk.py model_libs: unknown corner 'typ'; use one of tt, ss, ff, sf, fs") and "\n" not in msg
    with pytest.raises(GalopError, match=r"^--corners: temperature '50' C is not a checked label; use one of 0, 27, 85"):
        pdk.parse_corners("tt27,ss50")
    with pytest.raises(GalopError, match=r"^--corners: unknown corner 'xx'"):
        pdk.parse_corners("xx27")


def test_run_deck_refuses_a_mixed_mapping_before_simulating(tmp_path):
    d = pdk.prepare_run_dir(tmp_path / "run")
    deck = d / "tb.sp"
    deck.write_text("* hand-written\n.lib cornerMOSlv.lib mos_ff\n.lib cornerCAP.lib cap_wcs\n.temp 27\n.end\n")
    with pytest.raises(GalopError, match=r"tb.sp: the deck's kit model lines .* galop.pdk.model_libs"):
        ngspice.run_deck(deck)
    assert not (d / "tb.log").exists()
    deck.write_text(pdk.model_libs("ff") + ".temp 42\n.end\n")
    with pytest.raises(GalopError, match="temperature '42' C is not a checked label"):
        ngspice.run_deck(deck)


def test_mismatch_sections_follow_the_checked_nominal_ones():
    """model_libs(mismatch=True) is the checked nominal mapping with the kit's _mismatch twins, and in the kit
    each _mismatch section carries its nominal section's corner parameters (read from the kit files)."""
    for c in pdk.MOS_CORNERS:
        nom = re.findall(r"^\.lib (\S+) (\S+)$", pdk.model_libs(c, res=True), re.M)
        mm = re.findall(r"^\.lib (\S+) (\S+)$", pdk.model_libs(c, mismatch=True, res=True), re.M)
        assert mm == [(f, s + "_mismatch") for f, s in nom]
    models = pdk.pdk_root() / "libs.tech" / "ngspice" / "models"
    for lib in ("cornerMOSlv.lib", "cornerCAP.lib", "cornerRES.lib"):
        secs, cur = {}, None
        for ln in (models / lib).read_text().splitlines():
            m = re.match(r"\s*\.lib\s+(\S+)\s*$", ln, re.I)
            if m:
                cur = secs.setdefault(m.group(1).lower(), {})
            elif re.match(r"\s*\.endl", ln, re.I):
                cur = None
            elif cur is not None and (m := re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)", ln, re.I)):
                cur[m.group(1).lower()] = m.group(2)
        for c in pdk.MOS_CORNERS:
            for f, s in re.findall(r"^\.lib (\S+) (\S+)$", pdk.model_libs(c, res=True), re.M):
                if f == lib:
                    assert secs[s] and secs[s] == secs[s + "_mismatch"], (lib, s)


def _calls_with_libs():
    out = []
    for p in sorted((ROOT / "galop").rglob("*.py")):
        for n in ast.walk(ast.parse(p.read_text())):
            if isinstance(n, ast.Call) and any(k.arg == "libs" for k in n.keywords):
                out.append((p, n))
    return out


def test_every_bench_deck_takes_its_models_from_the_checked_place():
    """Every deck rendered with libs= names its label (corner=, temp=: the render guard then checks it) and builds
    libs only from galop.pdk.model_libs / pad_libs called with that same corner."""
    calls = _calls_with_libs()
    assert len(calls) >= 15
    for p, n in calls:
        kw = {k.arg: k.value for k in n.keywords}
        where = f"{p.relative_to(ROOT)}:{n.lineno}"
        assert "corner" in kw and "temp" in kw or p.name == "digital.py", where
        corner = ast.unparse(kw.get("corner", ast.Name("corner")))
        parts = []

        def walk(e):
            if isinstance(e, ast.BinOp) and isinstance(e.op, ast.Add):
                walk(e.left), walk(e.right)
            else:
                parts.append(e)
        walk(kw["libs"])
        for e in parts:
            ok = (isinstance(e, ast.Call) and ast.unparse(e.func).split(".")[-1] in ("model_libs", "pad_libs")
                  and e.args and ast.unparse(e.args[0]) == corner)
            assert ok or (p.name == "corner_sense.py" and isinstance(e, ast.Name)), (where, ast.unparse(e))


def test_no_model_section_is_spelled_outside_galop_pdk():
    """A kit model line ('.lib cornerX.lib section', or an .include of the kit's MOS / cap / resistor model files
    that would bypass the corner sections) is written by galop/pdk.py only; templates get it through {{ libs }}
    and have exactly one '.temp {{ temp }}' line."""
    pat = re.compile(r"\.(lib|include|inc)\s+\S*(corner\w*|sg13g2_mos\w*|capacitors_\w*|resistors_\w*)\.lib", re.I)
    for p in sorted((ROOT / "galop").rglob("*.py")):
        if p.name == "pdk.py":
            continue
        for n in ast.walk(ast.parse(p.read_text())):
            if isinstance(n, ast.Constant) and isinstance(n.value, str):
                assert not pat.search(n.value), f"{p.relative_to(ROOT)}:{n.lineno}"
    tbs = [p for d in ("cells", "flow") for p in sorted((ROOT / d).rglob("*.j2"))]
    with_libs = 0
    for p in tbs:
        t = p.read_text()
        assert not pat.search(t), p
        if "{{ libs }}" in t:
            with_libs += 1
            assert len(re.findall(r"^\.temp\s", t, re.M)) == 1 and "\n.temp {{ temp }}\n" in t, p
    assert with_libs >= 14


def test_labels_cover_every_label_the_benches_use():
    """The sense check runs every corner at every temperature label found in the make fragments and sources."""
    text = "\n".join(p.read_text() for p in list((ROOT / "mk").glob("*.mk")) + [ROOT / "Makefile"])
    used = {(c, int(t)) for c, t in re.findall(r"\b(tt|ss|ff|sf|fs)(\d+)\b", text)}
    src = "\n".join(p.read_text() for p in (ROOT / "galop").rglob("*.py"))
    used |= {(c, int(t)) for c, t in re.findall(r"\(\"(tt|ss|ff|sf|fs)\", *(-?\d+)\)", src)}
    assert used and used <= set(cs.labels()), used - set(cs.labels())
