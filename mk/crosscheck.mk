# Cross-checks (issue 15, galop/crosscheck.py, docs/verification.md): reported figures measured a second,
# independent way at tt/27 C and compared (check records crosscheck:<pair>; exits 1 on a disagreement that
# spec/unmet.csv does not hold). The first figures are the benches' outputs under build/: in `make test` the CI
# forms (sim-ci, combiner-sim-short, driver-sim-short), in `make` the full forms (sim, combiner-sim,
# driver-sim), run first (order-only prerequisites); alone, `make crosscheck` runs a bench only if its output
# is missing (and says so). Own simulations (build/crosscheck/<form>/): the line in pulse mode at the 3.45 GHz
# code, line + combiners + XOR at 4.65 GHz, the driver's gain-7 deck at 1 ps, a 200 us power-up of its standby
# deck. Cost (ci form, 17 Dec, GALOP_JOBS=2 on a shared 8-core host at load ~11): 4 simulations, 183-208 CPU-s,
# 96-107 s wall (/usr/bin/time, two runs).
.PHONY: crosscheck
CROSSCHECK_FORM := $(if $(filter all-steps,$(MAKECMDGOALS)),full,ci)
ifneq ($(filter test-steps,$(MAKECMDGOALS)),)
crosscheck: | sim-ci combiner-sim-short driver-sim-short
endif
ifneq ($(filter all-steps,$(MAKECMDGOALS)),)
crosscheck: | sim combiner-sim driver-sim
endif
crosscheck:
	$(PY) -m galop.crosscheck --form $(CROSSCHECK_FORM)
TEST_TARGETS += crosscheck
ALL_TARGETS += crosscheck

# crosscheck-full (issue 15, galop/crosscheck_full.py, docs/verification.md; `make` only, too costly for CI): the
# full-form pairs at tt/27 C, check records crosscheck:<pair> (spec/scope.csv figure_crosschecks_full): freq_step by
# pulse runs at each channel's calibrated code and its starve neighbours (9 line pulses); gain_steps by the Fourier
# line at f_ch of all 8 settings (3 driver decks); peak_output on the extracted driver by its Fourier lines (1 deck,
# 1 ps); ring_frequency on the extracted line (its ring and its pulse at the 4.65 GHz code); stage_range by a
# 16-stage ring of the pd stage (cells/pd_stage/tb_ring.sp.j2) at the range ends. First figures: the full benches'
# outputs (sim, driver-sim, driver-pex, stage-sim; run first in `make`). Cost: docs/verification.md "Cost".
.PHONY: crosscheck-full
ifneq ($(filter all-steps,$(MAKECMDGOALS)),)
crosscheck-full: | sim driver-sim driver-pex stage-sim
endif
crosscheck-full:
	$(PY) -m galop.crosscheck_full --form full
ALL_TARGETS += crosscheck-full
