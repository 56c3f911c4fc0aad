# The issue-14 stage's sizing bench (galop/stage_bench.py, docs/stage.md): a chain of 16 pseudo-differential
# stages (5 input, 9 measured edges, 2 loads) with its bias DAC (cells/pd_bias: poly-resistor reference). Check records stage:range_<view>_<corner> and stage:mismatch_<view>_<corner>.
# stage-sim-short (CI): schematic range at tt/27 C (the 8 segment ends, 5 ps step) and 3 Monte Carlo runs at the 4.05 GHz code
#   (indicative: the figure needs 20, its check is stage:mismatch_short_schematic_tt27) with the seed-0 nominal die: the dies
#   must differ from it and each other (galop/mc_dies.py, check mc_dies:pd_stage_schematic_tt27, issue 23).
# stage-pex-short (CI): the extracted chain's range at tt/27 C (galop/stage_pex.py: Magic flat RC).
# stage-sim (make): schematic and extracted range at the five corners and sf/fs at 27 C, Monte Carlo 20 at tt/27
#   and 10 at ss/0 and ff/85 in both views, the line's two-inverter stage in the same bench (schematic, for the
#   report), and the report table docs/stage_table.md (galop/stage_report.py).
.PHONY: stage-sim-short stage-sim stage-pex-short
STAGE_CORNERS := tt27,ss0,ss85,ff0,ff85,sf27,fs27
stage-sim-short:
	$(PY) -m galop.stage_bench range --view schematic --corners tt27 --tstep 5p --tag ci
	$(PY) -m galop.stage_bench mc --view schematic --corners tt27 --runs 3 --code auto --tag ci
stage-sim: stage-layout
	$(PY) -m galop.stage_bench range --view schematic --corners $(STAGE_CORNERS) --tag full
	$(PY) -m galop.stage_bench mc --view schematic --corners tt27 --runs 20 --code auto --tag full
	$(PY) -m galop.stage_bench mc --view schematic --corners ss0 --runs 10 --code auto --tag full
	$(PY) -m galop.stage_bench mc --view schematic --corners ff85 --runs 10 --code auto --tag full
	$(PY) -m galop.stage_bench range --view extracted --corners $(STAGE_CORNERS) --tag full
	$(PY) -m galop.stage_bench mc --view extracted --corners tt27 --runs 20 --code auto --tag full
	$(PY) -m galop.stage_bench mc --view extracted --corners ss0 --runs 10 --code auto --tag full
	$(PY) -m galop.stage_bench mc --view extracted --corners ff85 --runs 10 --code auto --tag full
	$(PY) -m galop.stage_bench explore --two --corners tt27,ss0,ss85,ff0,ff85 --tstep 5p --tag fulltwo
	$(PY) -m galop.stage_bench explore --old-bias --corners tt27,ss0,ss85,ff0,ff85 --codes 0,63 --tstep 5p --tag fulloldbias
	$(PY) -m galop.stage_report --tag full --out docs/stage_table.md
# CI form of the extracted chain: tt/27 C, the 8 segment ends at 5 ps (after stage-layout: one drawing)
stage-pex-short: stage-layout
	$(PY) -m galop.stage_bench range --view extracted --corners tt27 --tstep 5p --tag ci
TEST_TARGETS += stage-sim-short stage-pex-short
ALL_TARGETS += stage-sim
