# Layout flow (issue 4): generators -> build/gds/, PNG views -> docs/, kit DRC and LVS, planted faults.
LAYOUT_CELLS := delay_cell starve_bias line32
LAYOUT_GDS   := $(foreach c,$(LAYOUT_CELLS),build/gds/galop_$(c).gds)
FAULT_DIR    := build/gds/fault

.PHONY: layout drc lvs layout-faults layout-check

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

# Planted faults: each made by a generator option; each check must FAIL on it (--expect-fail exits 1
# if the fault is not caught). The unfaulted cells pass in `drc` and `lvs` above.
layout-faults:
	$(PY) cells/delay_cell/layout.py --spacing-cut --out $(FAULT_DIR)/spacing/galop_delay_cell.gds
	$(PY) cells/delay_cell/layout.py --short vbn,vbp --out $(FAULT_DIR)/short/galop_delay_cell.gds
	$(PY) cells/delay_cell/layout.py --resize MSNA=0.5 --out $(FAULT_DIR)/size/galop_delay_cell.gds
	$(PY) -m galop.drc --expect-fail $(FAULT_DIR)/spacing/galop_delay_cell.gds
	$(PY) cells/line32/layout.py --short mask5,edge5 --out $(FAULT_DIR)/short_line/galop_line32.gds
	$(PY) cells/line32/layout.py --drop-cap galop_delay_cell:CA0 --out $(FAULT_DIR)/opencap_line/galop_line32.gds
	$(PY) -m galop.lvs --expect-fail $(FAULT_DIR)/short/galop_delay_cell.gds $(FAULT_DIR)/size/galop_delay_cell.gds \
	  $(FAULT_DIR)/short_line/galop_line32.gds $(FAULT_DIR)/opencap_line/galop_line32.gds
	$(PY) cells/delay_cell/layout.py --drop-ring pmos --out $(FAULT_DIR)/noring/galop_delay_cell.gds
	$(PY) cells/delay_cell/layout.py --open-ring nmos --out $(FAULT_DIR)/openring/galop_delay_cell.gds
	$(PY) cells/line32/layout.py --drop-ring galop_starve_bias:nmos --out $(FAULT_DIR)/noring_line/galop_line32.gds
	$(PY) cells/line32/layout.py --dummy-on-bus --out $(FAULT_DIR)/dummy_bus/galop_line32.gds
	$(PY) cells/line32/layout.py --no-dummy --out $(FAULT_DIR)/no_dummy/galop_line32.gds
	$(PY) -m galop.layout_check --expect-fail $(FAULT_DIR)/noring/galop_delay_cell.gds $(FAULT_DIR)/openring/galop_delay_cell.gds \
	  $(FAULT_DIR)/noring_line/galop_line32.gds $(FAULT_DIR)/dummy_bus/galop_line32.gds $(FAULT_DIR)/no_dummy/galop_line32.gds

TEST_TARGETS += drc lvs layout-check layout-faults
ALL_TARGETS  += layout drc lvs layout-check layout-faults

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

# Planted antenna fault (issue 21), test-owned (no product switch): tests/faults/antenna_plate.py damages a COPY
# of the clean delay cell, a Metal3 plate on its gate-only `mask` input. At metal/gate 202 the kit's antenna
# rules (Ant.b, limit 200) must fail it, and only they (--expect-rule Ant.); its twin at 198 must pass.
.PHONY: layout-antenna-fault
layout-antenna-fault: layout
	$(PY) tests/faults/antenna_plate.py build/gds/galop_delay_cell.gds --net mask --ratio 202 --out $(FAULT_DIR)/antenna/galop_delay_cell.gds
	$(PY) tests/faults/antenna_plate.py build/gds/galop_delay_cell.gds --net mask --ratio 198 --out $(FAULT_DIR)/antenna_twin/galop_delay_cell.gds
	$(PY) -m galop.drc --expect-fail $(FAULT_DIR)/antenna/galop_delay_cell.gds --expect-rule Ant. \
	  --expect-clean $(FAULT_DIR)/antenna_twin/galop_delay_cell.gds
TEST_TARGETS += layout-antenna-fault
ALL_TARGETS  += layout-antenna-fault
