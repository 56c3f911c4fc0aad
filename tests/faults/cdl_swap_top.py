# DELIBERATE TEST BUG (a non-fault, kept to show it): ports op and on swapped in the TOP cell's own .subckt line of a copy of galop_delay_cell.cdl: the kit LVS pairs top pins by name, so it must still PASS.
# A planted fault for CI (galop/faults.py damages a copy under build/faults/); never apply it to the product.
# check: lvs:cdl_swap_top/galop_delay_cell
# copy: build/gds/galop_delay_cell.gds build/gds/galop_delay_cell.cdl
# run: {py} {fault} {copy}
# expect: lvs pass build/gds/galop_delay_cell.gds
import sys
from pathlib import Path

from galop import GalopError
from galop.faults import cdl_swap_ports

try:
    line = cdl_swap_ports(Path(sys.argv[1]) / "build/gds/galop_delay_cell.cdl", "galop_delay_cell", "op", "on")
except GalopError as e:
    sys.exit(f"error: {e}")
print(f"swapped op/on: {line}")
