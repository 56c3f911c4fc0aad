# Output driver (issue 6): gain/peak/energy/leakage benches at schematic level, planted fault.
# driver-sim-short (CI): tt/27, ss/0, ff/85 x 3 channels, leakage, and the planted fault (shorted stacked
# PMOS enable devices) which must FAIL the driver's standby check; exits 1 otherwise.
# driver-sim (full): adds sf/27 and fs/27 and refreshes cells/driver/gain_vs_setting.png.
.PHONY: driver-sim driver-sim-short driver-fault driver-calibrate
driver-sim:
	$(PY) -m galop.driver_bench --form full
driver-sim-short:
	$(PY) -m galop.driver_bench --form short
driver-fault:
	$(PY) -m galop.driver_bench --fault
driver-calibrate:
	$(PY) -m galop.driver_bench --calibrate
TEST_TARGETS += driver-sim-short
ALL_TARGETS += driver-sim
