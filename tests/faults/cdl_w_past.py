# DELIBERATE TEST BUG: the delay cell's MNA W in a copy of its CDL made 2e-6 (2 ppm) wider, just past the kit LVS's W tolerance: LVS must FAIL.
# A planted fault for CI (galop/faults.py damages a copy under build/faults/); never apply it to the product.
# The kit's LVS deck (sg13g2.lvs, rule_decks/) sets no parameter tolerance for the MOS classes, so KLayout's
# default applies: W and L equal within 1e-6 of their mean (dbDeviceClass.cc, default_relative_tolerance).
# cdl_w_past (+2e-6 W) must FAIL, its twin cdl_w_inside (+0.5e-6 W) must PASS, cdl_l_past (+2e-6 L) must FAIL:
# the kit's tolerance measured from both sides in this build.
# check: fault:lvs:cdl_w_past/galop_delay_cell
# copy: build/gds/galop_delay_cell.gds build/gds/galop_delay_cell.cdl
# run: {py} {fault} {copy}
# expect: lvs fail build/gds/galop_delay_cell.gds
import sys
from pathlib import Path

from galop import GalopError
from galop.faults import cdl_scale

try:
    old, new = cdl_scale(Path(sys.argv[1]) / "build/gds/galop_delay_cell.cdl", "galop_delay_cell", "MNA", "w", 2e-6)
except GalopError as e:
    sys.exit(f"error: {e}")
print(f"MNA w: {old} -> {new} ({2e-6:+.1e} relative)")
