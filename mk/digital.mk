# Digital control block (issue 7): rtl/, flow/, galop/digital.py. See docs/digital.md.
.PHONY: digital-rtl digital-syn digital-gls digital-grt digital digital-faults digital-table digital-table-sim digital-sdc digital-timing-check

digital-rtl:          ## iverilog benches on the RTL (registers, PRBS7, SAR on the ring table)
	$(PY) -m galop.digital rtl
digital-syn:          ## Yosys to sg13g2_stdcell (typical liberty)
	$(PY) -m galop.digital syn
digital-gls: digital-syn   ## the same benches on the Yosys netlist with the kit cell models
	$(PY) -m galop.digital gls
digital-table:        ## copy build/line32/{ring,sar}_line_short.* to tests/cases/digital_{ring,sar}_table_sim_short.* (CI copy)
	$(PY) -m galop.digital copy-table --form short
digital-table-sim:    ## the smallest run giving sim-short's ring table + SAR result (ring runs + kappa pulses, tt27/ss0/ff85), then copy it
	$(PY) -m galop.digital line-table --form short
digital-sdc:          ## write flow/constraint.sdc from spec/timing.csv (commit both)
	$(PY) -m galop.digital sdc
digital-timing-check: ## spec/timing.csv against flow/constraint.sdc, flow/config.mk, flow/sta.tcl and the ring table
	$(PY) -m galop.digital timing-check
digital-faults:       ## each planted fault (a patch on a copy of rtl/, tests/faults/rtl_*.patch) must make its bench fail
	$(PY) -m galop.faults 'rtl_*'
digital-grt:          ## ORFS through global route (CI form), STA slow/setup (max RC) + fast/hold (min RC): the timing gate
	$(PY) -m galop.digital flow --upto grt
digital:              ## full: ORFS to GDS, kit DRC (full deck with antenna, --no_density), LVS deep, STA per corner of spec/timing.csv with OpenRCX, leakage, GLS; then the layout faults
	$(PY) -m galop.digital flow
	$(PY) -m galop.faults 'digital_*'
# digital_* (tests/faults/digital_*.py, issue 27): copies of the routed GDS and its LVS netlist, each damaged in
# one place by a headed test script: a Metal1 rectangle 0.155 um wide (M1.a 0.16: DRC must FAIL) and its
# 0.160 um twin (must PASS); one nand2 instance left out of the CDL (LVS must FAIL) and the same instance
# moved (must PASS). galop/digital.py has no fault code.

TEST_TARGETS += digital-rtl digital-gls digital-grt
ALL_TARGETS += digital
