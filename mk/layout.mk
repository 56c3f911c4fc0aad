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

# Magic RC extraction of the line (MIM caps kept as devices; cached in build/pex/<gds hash>/) and a ring
# smoke re-simulation at tt/27 C against the schematic (codes 0 and 255). Not in CI yet: the extracted ring
# runs take minutes each on a loaded machine (see docs/layout.md).
.PHONY: pex
pex:
	$(PY) -m galop.pex --codes 0,255
