# Edge combiners, XOR and DB-BPSK mask select (issue 5): cells/combiner/, galop/combiner_bench.py, docs/combiner.md.
# combiner-sim-short (CI): line + combiner + driver-input load (the driver's `in` capacitance, measured by cin_job
#   in every run) at tt/27, 3 channels, R0 and R1 pulses, spectra, centre check (build/combiner/centre.json,
#   channel_centre records: |FFT centre - f_ch|), DB-BPSK record (against 1/(2 f_ch)), PPM report.
#   Exits 1 if a check fails that spec/unmet.csv does not hold.
# combiner-fault (CI and make): the planted fault tests/faults/combiner_stuck.patch (stage 1's mask path stuck at
#   0) on a copy in which `combiner_bench --form short --channels 4.05` runs (galop/faults.py): its centre,
#   bandwidth or toggle check must FAIL. The bench and template have no fault option.
#   Wall time with GALOP_JOBS=2: 3 min 37 s on a shared 8-core machine (load ~8), up to 8 min 39 s at load 13
#   (docs/combiner.md; 7 transients, 5 ps step).
# combiner-sim (full): tt/27, ss/0, ff/85 x 3 channels with the real output driver as the load.
# combiner-layout/drc/lvs: build/gds/galop_combiner.gds (+ CDL), docs/layout_combiner.png; kit DRC (full deck with
#   the antenna rules, --no_density --antenna) and deep LVS (status from the lvsdb); combiner-lvs also runs the planted layout fault
#   tests/faults/combiner_xor.patch (a copy drawing the XOR output NMOS at half width; galop/faults.py) and
#   requires LVS to FAIL.
# combiner-calibrate: line codes per channel when the line's own SAR codes (tests/cases/line_cal_codes.csv,
#   build/line32/sar_*.json) are absent: ring SAR (galop.ring + galop.sar) then pulse-mode refinement (the code
#   whose line edge rate over the pulse's edges is nearest the channel) -> tests/cases/combiner_codes.csv.
.PHONY: combiner-sim combiner-sim-short combiner-fault combiner-layout combiner-drc combiner-lvs combiner-calibrate
COMBINER_GDS := build/gds/galop_combiner.gds
combiner-sim:
	$(PY) -m galop.combiner_bench --form full
combiner-sim-short:
	$(PY) -m galop.combiner_bench --form short
combiner-fault:
	$(PY) -m galop.faults combiner_stuck
combiner-calibrate:
	$(PY) -m galop.combiner_bench --calibrate
	$(PY) -m galop.combiner_bench --calibrate-pulse
combiner-layout:
	$(PY) cells/combiner/layout.py --out $(COMBINER_GDS)
	$(PY) -m galop.layout.png $(COMBINER_GDS) docs/layout_combiner.png
combiner-drc: combiner-layout
	$(PY) -m galop.drc $(COMBINER_GDS)
combiner-lvs: combiner-layout
	$(PY) -m galop.lvs $(COMBINER_GDS)
	$(PY) -m galop.faults combiner_xor
TEST_TARGETS += combiner-sim-short combiner-fault combiner-drc combiner-lvs
ALL_TARGETS += combiner-sim combiner-fault combiner-drc combiner-lvs
