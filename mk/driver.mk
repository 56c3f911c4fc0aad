# Output driver (issue 6): gain/peak/energy/leakage benches at schematic level, planted faults.
# driver-sim-short (CI): tt/27, ss/85 (lowest swing), ff/0 (highest energy) x 3 channels, ss/0 and ff/85 at
# 4.65 GHz (galop/driver_bench.py SHORT_PLAN), into the kit pad (its layout extracted once per kit
# GDS by Magic, its admittance measured in AC per deck: cells/driver/tb_pad.sp.j2), leakage, the tile's
# standby lower bound at tt/27 (check driver:tile_standby_short); the driver's energy and standby allocations
# come from docs/tile_budget.md. Exits 1 on a failure spec/unmet.csv does not hold.
# driver-faults (CI and make): the planted faults, each a patch applied to a copy in which the bench's cheap form
# runs (galop/faults.py; the bench and templates have no fault options): the bias DAC's standby stack shorted
# (tile_stack: the tile's standby must FAIL), the driver's PMOS enables shorted (driver_stack: its own standby
# check must FAIL), legs 5-7 open (driver_open_legs: gain_steps and peak_output must FAIL).
# driver-sim (full): the five brief corners x 3 channels, adds sf/27 and fs/27, the tile standby at ss/0 and ff/85 and the bias DAC's on-current
# (tile budget), and refreshes cells/driver/gain_vs_setting.png.
# Layout (cells/driver/layout.py): driver-layout draws build/gds/galop_driver.gds (+ CDL) and
# docs/layout_driver.png; driver-drc (full deck with the antenna rules, --no_density --antenna) and driver-lvs (deep, sizes) on it;
# driver-lvs also runs the planted fault tests/faults/driver_leg.patch (a copy whose generator draws the top
# leg's PMOS enable at half width; galop/faults.py) and requires LVS to FAIL.
# driver-pex: Magic R+C extraction + gain bench on the extracted netlist (the five brief corners x 3 channels,
# schematic beside it); driver-pex-short (CI): the five brief corners at 4.65 GHz (session 10). Both then run the planted thin-leg layout
# fault (tests/faults/driver_thin_legs.patch: a copy drawing the top four legs' enables at 0.15x width, extracted,
# tt/27 4.05 GHz: peak_output and gain_steps must FAIL).
.PHONY: driver-sim driver-sim-short driver-fault driver-faults driver-calibrate driver-layout driver-drc driver-lvs driver-pex driver-pex-short
DRIVER_GDS := build/gds/galop_driver.gds
driver-sim:
	$(PY) -m galop.driver_bench --form full
driver-sim-short:
	$(PY) -m galop.driver_bench --form short
DRIVER_FAULTS := tile_stack driver_stack driver_open_legs
driver-faults driver-fault:
	$(PY) -m galop.faults $(DRIVER_FAULTS)
driver-calibrate:
	$(PY) -m galop.driver_bench --calibrate
driver-layout:
	$(PY) cells/driver/layout.py --out $(DRIVER_GDS)
	$(PY) -m galop.layout.png $(DRIVER_GDS) docs/layout_driver.png
driver-drc: driver-layout
	$(PY) -m galop.drc $(DRIVER_GDS)
driver-lvs: driver-layout
	$(PY) -m galop.lvs $(DRIVER_GDS)
	$(PY) -m galop.faults driver_leg
driver-pex:
	$(PY) -m galop.driver_pex --form full
	$(PY) -m galop.faults driver_thin_legs
driver-pex-short:
	$(PY) -m galop.driver_pex --form short
	$(PY) -m galop.faults driver_thin_legs
TEST_TARGETS += driver-sim-short driver-faults driver-drc driver-lvs driver-pex-short
ALL_TARGETS += driver-sim driver-faults driver-drc driver-lvs driver-pex
