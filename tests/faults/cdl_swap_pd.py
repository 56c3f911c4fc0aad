# DELIBERATE TEST BUG: ports vbn and vbp swapped in the .subckt galop_pd_stage line of a copy of galop_pd_chain.cdl (a SUB-cell: the parent's LVS must FAIL).
# A planted fault for CI (galop/faults.py damages a copy under build/faults/); never apply it to the product.
# (A swap in the TOP cell's own .subckt line is no fault: the kit LVS pairs top pins by name and still matches.)
# check: fault:lvs:cdl_swap_pd/galop_pd_chain
# copy: build/gds/galop_pd_chain.gds build/gds/galop_pd_chain.cdl
# run: {py} {fault} {copy}
# expect: lvs fail build/gds/galop_pd_chain.gds
import sys
from pathlib import Path

from galop import GalopError
from galop.faults import cdl_swap_ports

try:
    line = cdl_swap_ports(Path(sys.argv[1]) / "build/gds/galop_pd_chain.cdl", "galop_pd_stage", "vbn", "vbp")
except GalopError as e:
    sys.exit(f"error: {e}")
print(f"swapped vbn/vbp: {line}")
