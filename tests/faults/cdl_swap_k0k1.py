# DELIBERATE TEST BUG: ports k0 and k1 swapped in the .subckt galop_delay_cell line of a copy of galop_line32.cdl (a SUB-cell: the parent's LVS must FAIL).
# A planted fault for CI (galop/faults.py damages a copy under build/faults/); never apply it to the product.
# (A swap in the TOP cell's own .subckt line is no fault: the kit LVS pairs top pins by name and still matches.)
# check: fault:lvs:cdl_swap_k0k1/galop_line32
# copy: build/gds/galop_line32.gds build/gds/galop_line32.cdl
# run: {py} {fault} {copy}
# expect: lvs fail build/gds/galop_line32.gds
import sys
from pathlib import Path

from galop import GalopError
from galop.faults import cdl_swap_ports

try:
    line = cdl_swap_ports(Path(sys.argv[1]) / "build/gds/galop_line32.cdl", "galop_delay_cell", "k0", "k1")
except GalopError as e:
    sys.exit(f"error: {e}")
print(f"swapped k0/k1: {line}")
