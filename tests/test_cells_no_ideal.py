"""Every signed-off cell renders to kit devices only: no ideal source, resistor or switch (the brief's rule)."""
import pytest

from galop import netlist


def _cells():
    from galop import combiner_bench, driver_bench, stage_bench
    return {"delay_cell": netlist.delay_cell(sim=False), "starve_bias": netlist.starve_bias(sim=False),
            "line32": netlist.line32(sim=False), "driver": driver_bench.cell(sim=False),
            "combiner": combiner_bench.cell(sim=False), "pd_chain": stage_bench.chain_netlist(sim=False),
            "pd_bias": netlist.pd_bias(sim=False)}


@pytest.mark.parametrize("name", ["delay_cell", "starve_bias", "line32", "driver", "combiner", "pd_chain",
                                  "pd_bias"])
def test_cell_has_no_ideal_element(name):
    text = _cells()[name]
    assert text.count("sg13_lv_") > 0, f"{name}: no kit device rendered"
    assert netlist.ideal_elements(text) == [], f"{name}: ideal elements in a signed-off cell"


def test_checker_catches_a_planted_ideal_source():
    planted = netlist.delay_cell(sim=False).replace(".ends", "VBAD vbn vss 0.6\nRBAD a on 1k\n.ends", 1)
    assert netlist.ideal_elements(planted) == ["VBAD vbn vss 0.6", "RBAD a on 1k"]


def test_kit_resistor_is_a_device_and_an_ideal_one_is_not():
    """cells/pd_bias's reference resistor is the kit's rppd (CDL form R... rppd w= l=); an ideal R is still caught."""
    text = netlist.pd_bias(sim=False)
    assert "RREF vref xr rppd w=" in text and netlist.ideal_elements(text) == []
    planted = text.replace("RREF vref xr rppd w=", "RREF vref xr 60k w=")
    assert netlist.ideal_elements(planted) == [next(l for l in planted.splitlines() if l.startswith("RREF"))]
    assert "XRREF vref xr vss rppd " in netlist.pd_bias(sim=True)
