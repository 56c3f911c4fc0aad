"""Bad input gives a clear one-line error naming the file: missing PDK, unknown corner, no convergence."""
import pytest

from galop import GalopError, ngspice, pdk


def test_missing_pdk(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(GalopError, match="PDK_ROOT"):
        pdk.env()


def test_wrong_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(GalopError, match="cornerMOSlv.lib"):
        pdk.pdk_root()


def test_unknown_corner():
    with pytest.raises(GalopError, match="unknown corner 'typ'"):
        pdk.model_libs("typ")


def test_env_forces_ihp(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")      # a made-up kit name: whatever PDK says, ihp-sg13g2 is used
    assert pdk.env()["PDK"] == "ihp-sg13g2"


def test_failed_simulation_names_the_deck(tmp_path):
    d = pdk.prepare_run_dir(tmp_path / "run")
    assert (d / ".spiceinit").is_file()
    deck = d / "broken.sp"
    # a measurement that can never trigger: the runner must refuse to return a silent result
    deck.write_text("* broken\n" + pdk.model_libs("tt") +
                    "V1 a 0 0.5\nR1 a 0 1k\n.control\ntran 1n 10n\nmeas tran t1 when v(a)=2 rise=1\n.endc\n.end\n")
    with pytest.raises(GalopError) as e:
        ngspice.run_deck(deck)
    assert "broken.sp" in str(e.value) and "\n" not in str(e.value)


def test_device_outside_model_range_is_refused():
    from galop import netlist
    from galop.sizing import SIZES
    with pytest.raises(GalopError, match="outside the sg13_lv model range"):
        netlist.line32(p=dict(SIZES, ngs=4))      # 24 um PMOS fingers: the kit model ends at 10 um


def test_nominal_netlists_render_in_range():
    from galop import netlist
    txt = netlist.line32()
    assert txt.count("galop_delay_cell") >= 33 and "cap_cmim" in txt
    cdl = netlist.line32(sim=False)
    assert "\nMNA " in cdl and "\nXMNA " not in cdl      # the CDL view uses M/C prefixes for LVS
