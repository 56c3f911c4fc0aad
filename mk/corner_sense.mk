# The corner mapping's physical sense (issue 26, galop/corner_sense.py, README "Kit findings"): every corner label
# (tt ss ff sf fs x 0/27/85 C) rendered with exactly the model lines galop/pdk.py gives the benches (model_libs,
# pad_libs) and its .temp, unit kit devices measured family by family against the kit's documented sense.
# Check record kit:corner_mapping (spec/scope.csv corner_mapping). Every simulating step waits for it (the top
# Makefile: order-only prerequisite): a wrong mapping stops the benches before they record mislabelled figures.
# Cost: 30 ngspice op/ac decks, ~3 CPU-s (README).
.PHONY: corner-sense
corner-sense:
	$(PY) -m galop.corner_sense
TEST_TARGETS += corner-sense
ALL_TARGETS += corner-sense
