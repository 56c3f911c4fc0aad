# Layout flow (issue 4): generators -> build/gds/, PNG views -> docs/, kit DRC and LVS, planted faults.
LAYOUT_CELLS := delay_cell starve_bias line32
LAYOUT_GDS   := $(foreach c,$(LAYOUT_CELLS),build/gds/galop_$(c).gds)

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

# Planted faults (galop/faults.py): each a deliberate test bug in tests/faults/ (a patch headed as one), applied
# to a copy of the sources under build/faults/<name>/; the copy's generator draws the GDS and the product's own
# check must FAIL on it (the record names the check; a patch that no longer applies is an error). The
# generators have no fault options. The unfaulted cells pass in `drc` and `lvs` above.
LAYOUT_FAULTS := spacing short size opencap_line short_line noring openring noring_line dummy_bus no_dummy
layout-faults:
	$(PY) -m galop.faults $(LAYOUT_FAULTS)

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
# (channel_centre as a lower bound when a channel is beyond reach; galop/pex_line.py short_form)
pex-short:
	$(PY) -m galop.pex_line short --runs 1
TEST_TARGETS += pex-short
ALL_TARGETS += pex pex-rows pex-mc
