# Output driver (issue 6): gain/peak/energy/leakage benches at schematic level, planted fault.
# driver-sim-short (CI): tt/27, ss/85 (lowest swing), ff/0 (highest energy) x 3 channels, ss/0 and ff/85 at
# 4.65 GHz (galop/driver_bench.py SHORT_PLAN), into the kit pad (its layout extracted once per kit
# GDS by Magic, its admittance measured in AC per deck: cells/driver/tb_pad.sp.j2), leakage, the tile's
# standby at tt/27 with and without the bias DAC's standby stack shorted (must FAIL standby_leakage), the
# driver's shorted-stack fault (must FAIL its standby check) and the open-leg fault; the driver's energy and
# standby allocations come from docs/tile_budget.md. Exits 1 on a failure spec/unmet.csv does not hold.
# driver-sim (full): the five brief corners x 3 channels, adds sf/27 and fs/27, the tile standby at ss/0 and ff/85 and the bias DAC's on-current
# (tile budget), and refreshes cells/driver/gain_vs_setting.png.
# Layout (cells/driver/layout.py): driver-layout draws build/gds/galop_driver.gds (+ CDL) and
# docs/layout_driver.png; driver-drc (full deck, --no_density) and driver-lvs (deep, sizes) on it;
# driver-lvs also draws the planted fault (top leg's PMOS enable at half width) and requires LVS to FAIL.
# driver-pex: Magic R+C extraction + gain bench on the extracted netlist (the five brief corners x 3 channels,
# schematic beside it, planted thin-leg layout fault); driver-pex-short (CI): tt/27 and ss/85 at 4.65 GHz
# + fault.
.PHONY: driver-sim driver-sim-short driver-fault driver-calibrate driver-layout driver-drc driver-lvs driver-pex driver-pex-short
DRIVER_GDS := build/gds/galop_driver.gds
DRIVER_FAULT_GDS := build/gds/fault/driver_leg/galop_driver.gds
driver-sim:
	$(PY) -m galop.driver_bench --form full
driver-sim-short:
	$(PY) -m galop.driver_bench --form short
driver-fault:
	$(PY) -m galop.driver_bench --fault
driver-calibrate:
	$(PY) -m galop.driver_bench --calibrate
driver-layout:
	$(PY) cells/driver/layout.py --out $(DRIVER_GDS)
	$(PY) -m galop.layout.png $(DRIVER_GDS) docs/layout_driver.png
driver-drc: driver-layout
	$(PY) -m galop.drc $(DRIVER_GDS)
driver-lvs: driver-layout
	$(PY) -m galop.lvs $(DRIVER_GDS)
	$(PY) cells/driver/layout.py --resize MPE7=0.5 --out $(DRIVER_FAULT_GDS)
	$(PY) -m galop.lvs --expect-fail $(DRIVER_FAULT_GDS)
driver-pex:
	$(PY) -m galop.driver_pex --form full
driver-pex-short:
	$(PY) -m galop.driver_pex --form short
TEST_TARGETS += driver-sim-short driver-drc driver-lvs driver-pex-short
ALL_TARGETS += driver-sim driver-drc driver-lvs driver-pex
