# GALOP flow. `make setup` once, then `make` (full main job) or `make test` (CI short form).
# PDK is forced to ihp-sg13g2 for every tool (this machine's default is sky130A).
export PDK := ihp-sg13g2
export PYTHONHASHSEED := 0
SHELL := /bin/bash
PY    := .venv/bin/python
SHARED ?= ../shared
N     ?= 500

# Each block adds its own targets in mk/<block>.mk and appends its CI steps to TEST_TARGETS and its
# full-form steps to ALL_TARGETS. Every bench runs in both: its short form in `make test`, its full form in
# `make`. A bench exits 1 only on a miss that spec/unmet.csv does not hold (galop.unmet.gate), so the run
# goes on past a listed miss; `make test` and `make` always end with the unmet list and the sign-off table
# (galop.unmet), which fail on any of the list's five rules (README, "The unmet list").
TEST_TARGETS := sim-ci line-faults
ALL_TARGETS := sim mc line-faults
SETUP_TARGETS :=
-include $(sort $(wildcard mk/*.mk))
# The corner mapping is checked before any step simulates with it (mk/corner_sense.mk, issue 26): every step of
# both forms waits for corner-sense, and with a wrong mapping make -k runs none of them (their figures would carry
# the wrong corner labels); the unmet list then names the failed check kit:corner_mapping.
$(filter-out corner-sense,$(sort $(TEST_TARGETS) $(ALL_TARGETS))) hand hand-short: | corner-sense

.PHONY: all all-steps setup refs refs-check hand hand-short sim sim-short sim-ci line-faults line-codes line-end-codes mc mc-groups segment-fit \
	stage-floor diff-probe signoff unmet unmet-full docs-check docs-untagged test test-steps failed-steps pytest clean records-clean

# The main job: every full form, then the unmet list in its full form (writes docs/signoff_full.json when
# the list holds). -k: one failing step does not hide the verdicts of the others; the exit status is kept.
all:
	@$(MAKE) --no-print-directory records-clean
	@$(MAKE) --no-print-directory -k all-steps; rc=$$?; \
	  $(PY) -m galop.unmet --form full --write-full; rc2=$$?; \
	  $(PY) -m galop.docs_check --form full; rc3=$$?; \
	  echo "make: steps exit $$rc, unmet list exit $$rc2, docs check exit $$rc3"; [ $$rc -eq 0 ] && [ $$rc2 -eq 0 ] && [ $$rc3 -eq 0 ]
all-steps: refs hand $(ALL_TARGETS)

setup:
	@python3 -m galop.toolcheck --install
	@command -v python3.11 >/dev/null || command -v python3 >/dev/null || { echo "setup: python3.11 not found; install Python 3.11" >&2; exit 1; }
	@python3 -c 'import sys; sys.exit(0 if sys.version_info[:2]==(3,11) else 1)' || { echo "setup: python3 is not 3.11; put Python 3.11 first on PATH" >&2; exit 1; }
	@test -x $(PY) || python3 -m venv .venv
	@$(PY) -m pip install -q --upgrade pip >/dev/null
	@$(PY) -m pip install -q -e . && echo "setup: .venv ready ($$($(PY) -c 'import numpy,scipy,laygo2,klayout; print("numpy",numpy.__version__,"scipy",scipy.__version__)'))"
	@for t in $(SETUP_TARGETS); do $(MAKE) --no-print-directory $$t || exit 1; done

# Reference documents, copied by command (byte-identical; INDEX.md lists their sha256).
refs:
	@test -d $(SHARED)/references || { echo "refs: $(SHARED)/references not found; set SHARED=path/to/shared" >&2; exit 1; }
	@mkdir -p docs/references && cp $(SHARED)/references/* docs/references/ && echo "refs: copied $$(ls $(SHARED)/references | wc -l) files to docs/references/"
refs-check:
	@$(PY) -m galop.refs

hand:
	$(PY) -m galop.hand
hand-short:
	GALOP_SHORT=1 $(PY) -m galop.hand

signoff:
	$(PY) -m galop.signoff
# the unmet list and the sign-off table against this build's records (ci form: what make test runs)
unmet:
	$(PY) -m galop.unmet --form ci
unmet-full:
	$(PY) -m galop.unmet --form full
# every tagged figure of README.md and docs/*.md against this build's outputs (galop/docs_check.py; the last
# step of make test / make, after every bench: never a prerequisite of a bench, so it never runs stale)
docs-check:
	$(PY) -m galop.docs_check --form ci
docs-untagged:
	$(PY) -m galop.docs_check --untagged

# the hand-analysis tests compare this build's short sweep with the committed full one: hand-short first
pytest: hand-short
	$(PY) -m pytest -q

# CI short form: reference check, unit tests, every bench's short form; then ALWAYS the unmet list and the
# sign-off table (even when a step failed), then the review cases that need this build's records
# (galop/review_cases.py: ../shared/cases/c-gate-nonfinite, each file on its own among the records, must fail
# the unmet-list check), the docs check (galop/docs_check.py), and the exit status of all four. Records start empty: a verdict
# comes from this run only. Two steps at a time (-j2): the single-threaded tools (KLayout DRC/LVS, Magic,
# ORFS, the layout generators) overlap the ngspice pools; lines of the two steps interleave (-Oline).
TEST_JOBS ?= 2
test:
	@$(MAKE) --no-print-directory records-clean
	@mkdir -p build; set -o pipefail; \
	  $(MAKE) --no-print-directory -k -j$(TEST_JOBS) -Oline test-steps 2>&1 | tee build/test_steps.log; rc=$$?; \
	  $(PY) -m galop.unmet --form ci; rc2=$$?; \
	  $(PY) -m galop.review_cases --shared $(SHARED) 2>&1 | tee build/review_cases.log; rc3=$${PIPESTATUS[0]}; \
	  $(PY) -m galop.docs_check --form ci 2>&1 | tee build/docs_check.log; rc4=$${PIPESTATUS[0]}; \
	  $(MAKE) --no-print-directory failed-steps LOG=build/test_steps.log; \
	  grep -E '^docs: .*:[0-9]+: ' build/docs_check.log | head -20 | sed 's/^/failed: /'; grep '^docs check' build/docs_check.log; \
	  grep '^review-cases' build/review_cases.log; \
	  echo "make test: steps exit $$rc, unmet list exit $$rc2, review cases exit $$rc3, docs check exit $$rc4"; \
	  [ $$rc -eq 0 ] && [ $$rc2 -eq 0 ] && [ $$rc3 -eq 0 ] && [ $$rc4 -eq 0 ]
test-steps: refs-check hand-short pytest $(TEST_TARGETS)

# the steps that failed and every error line of the run, repeated at the very end (a CI page shows only its tail)
failed-steps:
	@out=$$(grep -E '\*\*\* \[|^error:|^Error|Traceback|GalopError' $(LOG) | head -40); \
	  if [ -n "$$out" ]; then echo "$$out" | sed 's/^/failed: /'; else echo "failed steps: none"; fi

records-clean:
	rm -rf build/records

clean:
	rm -rf build

# Line benches (issue 3, in progress): ring table + SAR + pulse edges + Monte Carlo; the planted fault in line-faults.
sim:
	$(PY) -m galop.line_bench --form full
sim-short:
	$(PY) -m galop.line_bench --form short
# CI form: the committed SAR codes (tests/cases/line_cal_codes.csv, refreshed by `make sim-short line-codes`)
# checked against their neighbours, then pulses and Monte Carlo at those codes
sim-ci:
	$(PY) -m galop.line_bench --form ci
# planted faults (galop/faults.py): deliberate test bugs in tests/faults/, each a patch applied to a copy of the
# sources under build/faults/<name>/ where the product's own bench runs; line_starve: stage 10's starve devices at
# half width, the line bench's cheap CI form (4.05 GHz, nominal die) must FAIL edge_mismatch and edge30_error
line-faults:
	$(PY) -m galop.faults line_starve
line-codes:
	$(PY) -m galop.line_bench --save-codes
# the SAR at the tuning range's end pairs (ff/0 C 3.45 GHz, ss/85 C 4.65 GHz: galop/line_bench.py END_PAIRS) with the
# committed register kappa; adds their codes to tests/cases/line_cal_codes.csv (sim-short's SAR runs them too)
line-end-codes:
	$(PY) -m galop.line_bench --end-codes
# DAC/cap-bank sizing aid: ring at the segment ends, fit td = a + b/I, scan nbase/unit current/cap
segment-fit:
	$(PY) -m galop.segment_fit
# the stage's fast end against a bench wiring estimate and 8x the starve current (galop/stage_floor.py)
stage-floor:
	$(PY) -m galop.stage_floor
# the one-inversion candidate stage (cells/delay_cell_diff): speed with/without wiring, Monte Carlo mismatch
diff-probe:
	$(PY) -m galop.diff_probe
# one device group's share of the edge mismatch (Monte Carlo with the kit's mismatch on that group only)
mc-groups:
	$(PY) -m galop.mismatch_groups
mc:
	$(PY) -m galop.line_bench --mc-only --mc $(N)
