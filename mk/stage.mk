# Pseudo-differential delay stage of issue 14 (cells/pd_stage/layout.py): the stage drawn by hand and the
# sizing chain of galop.stage_bench.N abutted stages that the extracted sizing bench simulates. Kit DRC (full
# deck with the antenna rules, --no_density --antenna), kit LVS (deep) of the chain and of the stage alone, the guard-ring check, and the
# planted faults (each must make its check fail; --expect-fail exits 1 if it does not). All in make test and
# make (the stage is small: layout ~10 s, DRC/LVS ~1 min).
PD_STAGE_GDS := build/gds/galop_pd_stage.gds
PD_CHAIN_GDS := build/gds/galop_pd_chain.gds
PD_GDS       := $(PD_CHAIN_GDS) $(PD_STAGE_GDS)
PD_GEN       := $(PY) cells/pd_stage/layout.py --cell stage

.PHONY: stage-layout stage-drc stage-lvs stage-layout-check stage-faults

# GDS + LVS CDL of the stage and the chain, and the stage's PNG view
stage-layout:
	$(PD_GEN) --out $(PD_STAGE_GDS)
	$(PY) cells/pd_stage/layout.py --cell chain --out $(PD_CHAIN_GDS)
	$(PY) -m galop.layout.png $(PD_STAGE_GDS) docs/layout_pd_stage.png

stage-drc: stage-layout
	$(PY) -m galop.drc $(PD_GDS)

stage-lvs: stage-layout
	$(PY) -m galop.lvs $(PD_GDS)

stage-layout-check: stage-layout
	$(PY) -m galop.layout_check $(PD_GDS)

# planted faults on the stage alone, each at the check's limit (issue 15), each a deliberate test bug in
# tests/faults/pd_*.patch applied to a copy of the sources (galop/faults.py; the generator has no fault options):
#  DRC: a floating Metal2 bar 10 nm below M2.b (Mn_b, read from the kit deck's rule JSON) from the a line must
#       fail, the same bar exactly AT the rule must be clean (pd_spacing_at, its twin);
#  LVS: a vbn-vbp short, MSN at half width, MNA 10 nm narrower (the smallest drawable change), MSN with one
#       finger fewer, one via left out of op (an open);
#  layout check: the NMOS guard ring left out, the NMOS guard ring closed but with no contact on it.
STAGE_FAULTS := pd_spacing pd_spacing_at pd_short pd_size pd_width pd_finger pd_open pd_noring pd_floatring
stage-faults:
	$(PY) -m galop.faults $(STAGE_FAULTS)

TEST_TARGETS += stage-drc stage-lvs stage-layout-check stage-faults
ALL_TARGETS += stage-drc stage-lvs stage-layout-check stage-faults
