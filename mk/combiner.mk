# Edge combiners (issue 5): WORK IN PROGRESS, see docs/combiner.md. The cell does not yet make a correct
# pulse, so nothing is added to TEST_TARGETS or ALL_TARGETS; only the unit tests run (via pytest).
.PHONY: combiner-calibrate combiner-test
combiner-calibrate:   ## provisional codes per channel at tt/27, ss/0, ff/85 -> tests/cases/combiner_codes.csv
	$(PY) -m galop.combiner_bench --calibrate
combiner-test:
	$(PY) -m pytest -q tests/test_combiner.py
