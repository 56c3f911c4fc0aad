# Second extractor (issue 14): klayout-pex (kpex) in its own Python 3.12 venv, beside Magic (galop/pex.py).
# kpex needs Python >= 3.12 and the klayout module >= 0.30.12, while the project's .venv is Python 3.11 with
# klayout 0.30.8 (pyproject), so it lives in .venv-kpex and galop/kpex.py runs its `kpex` script as a tool,
# like magic. pip installs klayout-pex and what it declares (klayout, matplotlib, protobuf, rich, ...).
# Pinned: klayout-pex and the klayout module its 2.5D engine computes with, the versions measured in
# docs/extraction.md; setup-kpex skips the install when both are already at these versions.
KPEX_VERSION    := 0.6.12
KPEX_KLAYOUT    := 0.30.12
KPEX_VENV    := .venv-kpex
KPEX_PY      := $(KPEX_VENV)/bin/python
KPEX_BASE_PY := $(shell p="$$(pyenv root 2>/dev/null)/versions/3.12.1/bin/python"; \
                  if [ -x "$$p" ]; then echo "$$p"; else command -v python3.12 2>/dev/null; fi)

.PHONY: setup-kpex kpex-compare

setup-kpex:
	@if [ -x $(KPEX_PY) ] && [ "$$($(KPEX_PY) -m pip show klayout-pex klayout 2>/dev/null | sed -n 's/^Version: //p' | tr '\n' ' ')" = "$(KPEX_VERSION) $(KPEX_KLAYOUT) " ]; then \
	  echo "setup-kpex: $(KPEX_VENV) has klayout-pex $(KPEX_VERSION) (klayout $(KPEX_KLAYOUT))"; exit 0; fi; \
	test -n "$(KPEX_BASE_PY)" || { echo "setup-kpex: Python 3.12 not found; install it (pyenv install 3.12.1, or a python3.12 on PATH)" >&2; exit 1; }; \
	{ test -x $(KPEX_PY) || $(KPEX_BASE_PY) -m venv $(KPEX_VENV); } || { echo "setup-kpex: $(KPEX_BASE_PY) -m venv $(KPEX_VENV) failed; install Python 3.12 with its venv module" >&2; exit 1; }; \
	$(KPEX_PY) -m pip install -q --upgrade pip >/dev/null && \
	$(KPEX_PY) -m pip install -q "klayout-pex==$(KPEX_VERSION)" "klayout==$(KPEX_KLAYOUT)" || { echo "setup-kpex: pip install klayout-pex==$(KPEX_VERSION) into $(KPEX_VENV) failed; check PyPI access and rerun make setup-kpex" >&2; exit 1; }; \
	echo "setup-kpex: $(KPEX_VENV) ready (klayout-pex $$($(KPEX_PY) -m pip show klayout-pex | sed -n 's/^Version: //p'))"

# Per-net capacitance, Magic (flat, C only) against kpex (2.5D, C only), on the delay cell's timing nets
# (docs/extraction.md). The capacitances are a report (neither extractor is the truth, flow notes); the check
# record pex:kpex_per_net:<top> is whether the two extractions hold the schematic's devices and every net.
# After `layout` (which draws the delay cell): under make -j2 a second drawing of the same GDS would race
# with DRC/LVS reading it.
kpex-compare: setup-kpex layout stage-layout
	$(PY) -m galop.kpex compare build/gds/galop_delay_cell.gds --cdl build/gds/galop_delay_cell.cdl \
	  --top galop_delay_cell --nets op,on,a,vna,vnb,vpa,vpb,edge
	$(PY) -m galop.kpex compare build/gds/galop_pd_stage.gds --cdl build/gds/galop_pd_stage.cdl \
	  --top galop_pd_stage --nets op,on,a,ab,vn,vp,edge

SETUP_TARGETS += setup-kpex
TEST_TARGETS += kpex-compare
ALL_TARGETS += kpex-compare

# Per delay (issue 14): the stage's sizing chain extracted by kpex (2.5D, C only, MIM kept as devices, on the
# flattened GDS) and by Magic (C only), made into bench netlists (galop/stage_kpex.py) and simulated in the
# stage bench (galop/stage_bench.py) beside the schematic and Magic RC (the sign-off view): td per view,
# kpex/Magic per delay, and a middle stage's timing-net C (docs/extraction.md "Per delay"). Check record
# stage:kpex_per_delay: every extraction holds the schematic's device units and every port.
# kpex-delay (CI and make): tt/27 C, codes 63 and 192 (the range's two ends), kpex and Magic C on ONE stage
#   cell instantiated along the chain (kpex ~1 min), Magic C of the whole chain beside it (what the cell form
#   misses). kpex on the whole chain takes ~21 min (1274 s for 13 stages, 1282 s for 16; its 2.5D engine is
#   single-threaded Python), too slow for CI, so:
# kpex-delay-chain (make): the whole chain, tt/27 and ss/85 C, codes 63 and 192 (the table in the docs).
# Both after setup-kpex and stage-layout (one drawing of the GDS under make -j2); the extractions are cached by
# the GDS's hash (build/stage_kpex/); their own run tags (kpex_*): stage-sim-short's folders (tag ci) are not shared.
.PHONY: kpex-delay kpex-delay-chain
kpex-delay: setup-kpex stage-layout
	$(PY) -m galop.stage_kpex compare --form stage --corners tt27 --codes 63,192 --tag kpex_ci
kpex-delay-chain: setup-kpex stage-layout
	$(PY) -m galop.stage_kpex compare --form chain --corners tt27,ss85 --codes 63,192 --tag kpex_full

TEST_TARGETS += kpex-delay
ALL_TARGETS += kpex-delay kpex-delay-chain
