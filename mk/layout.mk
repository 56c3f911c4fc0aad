# Layout flow (issue 4): generators -> build/gds/, PNG views -> docs/, kit DRC and LVS, planted faults.
LAYOUT_CELLS := delay_cell starve_bias line32
LAYOUT_GDS   := $(foreach c,$(LAYOUT_CELLS),build/gds/galop_$(c).gds)

.PHONY: layout drc lvs layout-faults layout-check lvs-cdl-faults

layout:
	@for c in $(LAYOUT_CELLS); do $(PY) cells/$$c/layout.py || exit 1; \
	  $(PY) -m galop.layout.png build/gds/galop_$$c.gds docs/layout_$$c.png || exit 1; done

drc: layout
	$(PY) -m galop.drc $(LAYOUT_GDS)

lvs: layout
	$(PY) -m galop.lvs $(LAYOUT_GDS)

# Guard rings closed and contacted around every gate, dummy end stage present and off the edge bus.
layout-check: layout
	$(PY) -m galop.layout_check $(LAYOUT_GDS)

# Planted faults (galop/faults.py): each a deliberate test bug in tests/faults/ (a patch headed as one), applied
# to a copy of the sources under build/faults/<name>/; the copy's generator draws the GDS and the product's own
# check must FAIL on it (the record names the check; a patch that no longer applies is an error). The
# generators have no fault options. The unfaulted cells pass in `drc` and `lvs` above.
LAYOUT_FAULTS := spacing short size opencap_line short_line noring openring noring_line dummy_bus no_dummy
layout-faults:
	$(PY) -m galop.faults $(LAYOUT_FAULTS)

# CDL damage that LVS alone must catch, on copies of the drawn GDS and their CDL (tests/faults/cdl_*.py):
#  two ports swapped in a SUB-cell's .subckt line (galop_delay_cell op/on and k0/k1 in the line, galop_pd_stage
#  vbn/vbp in the pd chain): the parent's LVS must FAIL; the same swap in the TOP cell's own line (cdl_swap_top)
#  must still PASS (top pins pair by name: no fault, kept to show it);
#  MNA's W 2e-6 wider and its L 2e-6 longer, just past the kit deck's MOS tolerance (KLayout's default 1e-6 of the
#  mean: the deck sets none for MOS) must FAIL; its twin, W 0.5e-6 wider, inside the tolerance, must PASS;
#  the driver's MPS0_0 W 2e-6 wider must FAIL too (the driver's LVS passes with ambiguous net pairs, galop/lvs.py).
LVS_CDL_FAULTS := cdl_swap_opon cdl_swap_k0k1 cdl_swap_pd cdl_swap_top cdl_w_past cdl_w_inside cdl_l_past cdl_w_past_driver
lvs-cdl-faults: layout stage-layout driver-layout
	$(PY) -m galop.faults $(LVS_CDL_FAULTS)

TEST_TARGETS += drc lvs layout-check layout-faults lvs-cdl-faults
ALL_TARGETS  += layout drc lvs layout-check layout-faults lvs-cdl-faults

# Extracted view of the line (galop/pex.py: flat Magic RC extraction, MIM caps kept as cap_cmim; cached in
# build/pex/). galop/pex_line.py: ring extracted vs schematic (galop.ring.ring_job, variant extracted=True),
# the line rows with view=extracted, fixed-seed Monte Carlo of the extracted line. The extracted/schematic
# ratio is a printed figure only (docs/layout.md), never a pass/fail: the extracted rows are the gates.
.PHONY: pex pex-rows pex-mc pex-short
# pex: the extracted/schematic ring table (a report: the rows below are the gates)
pex:
	$(PY) -m galop.pex_line ring --form full --codes 63,127,191,255 --corners tt27,ss0,ss85,ff0,ff85
# the five line rows on the extracted line at the brief's corners (code search on extracted pulses)
pex-rows:
	$(PY) -m galop.pex_line rows --corners tt27,ss0,ss85,ff0,ff85
# 40 fixed-seed Monte Carlo runs of the extracted line (after pex-rows: at its 4.05 GHz code of tt/27 C)
pex-mc: pex-rows
	$(PY) -m galop.pex_line mc --runs 40
# CI short form, one corner (tt/27 C): extraction, the fastest code nominal and 1 Monte Carlo run (the 60-min
# CI budget: each extracted pulse is ~8 CPU-minutes)
# (channel_centre as a lower bound when a channel is beyond reach; galop/pex_line.py short_form); the Monte Carlo die must
# differ from the nominal die (galop/mc_dies.py, check mc_dies:line32_extracted_tt27, issue 23)
pex-short:
	$(PY) -m galop.pex_line short --runs 1
TEST_TARGETS += pex-short
ALL_TARGETS += pex pex-rows pex-mc

# Planted antenna fault (issue 21), test-owned (no product switch): tests/faults/lib/antenna_plate.py damages a COPY
# of the clean delay cell, a Metal3 plate on its gate-only `mask` input. At metal/gate 202 the kit's antenna
# rules (Ant.b, limit 200) must fail it, and only they (--expect-rule Ant.); its twin at 198 must pass.
.PHONY: layout-antenna-fault
ANTENNA_FAULT_DIR := build/gds/fault
layout-antenna-fault: layout
	$(PY) tests/faults/lib/antenna_plate.py build/gds/galop_delay_cell.gds --net mask --ratio 202 --out $(ANTENNA_FAULT_DIR)/antenna/galop_delay_cell.gds
	$(PY) tests/faults/lib/antenna_plate.py build/gds/galop_delay_cell.gds --net mask --ratio 198 --out $(ANTENNA_FAULT_DIR)/antenna_twin/galop_delay_cell.gds
	$(PY) -m galop.drc --expect-fail $(ANTENNA_FAULT_DIR)/antenna/galop_delay_cell.gds --expect-rule Ant. \
	  --expect-clean $(ANTENNA_FAULT_DIR)/antenna_twin/galop_delay_cell.gds
TEST_TARGETS += layout-antenna-fault
ALL_TARGETS  += layout-antenna-fault
