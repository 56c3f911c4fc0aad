# DELIBERATE TEST BUG: the driver's MPS0_0 (leg 0's first PMOS signal device) W in a copy of its CDL made 2e-6 (2 ppm) wider, just past the kit LVS's W tolerance: LVS must FAIL.
# A planted fault for CI (galop/faults.py damages a copy under build/faults/); never apply it to the product.
# The driver is the cell whose LVS the gate passes with ambiguous net pairs (galop/lvs.py: KLayout pairs the
# unlabelled nodes of identical parallel leg stacks by choice and marks them MatchWithWarning); this fault shows
# that a device size just past KLayout's default tolerance (1e-6 of the mean; the kit deck sets none for MOS)
# still FAILS there, as cdl_w_past does on the delay cell.
# check: fault:lvs:cdl_w_past_driver/galop_driver
# copy: build/gds/galop_driver.gds build/gds/galop_driver.cdl
# run: {py} {fault} {copy}
# expect: lvs fail build/gds/galop_driver.gds
import sys
from pathlib import Path

from galop import GalopError
from galop.faults import cdl_scale

try:
    old, new = cdl_scale(Path(sys.argv[1]) / "build/gds/galop_driver.cdl", "galop_driver", "MPS0_0", "w", 2e-6)
except GalopError as e:
    sys.exit(f"error: {e}")
print(f"MPS0_0 w: {old} -> {new} ({2e-6:+.1e} relative)")
