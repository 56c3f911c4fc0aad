One Make fragment per block (`mk/<block>.mk`), included by the top Makefile. A fragment defines its
targets and appends its CI short form to `TEST_TARGETS` and its full form to `ALL_TARGETS`.
