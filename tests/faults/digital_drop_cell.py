# DELIBERATE TEST BUG: one sg13g2_nand2_1 instance left out of a copy of the routed digital block's LVS netlist: the kit LVS must FAIL.
# A planted fault for make digital (galop/faults.py damages a copy under build/faults/); never apply it to the product.
# check: fault:digital_lvs_missing_cell
# copy: build/digital/orfs/results/ihp-sg13g2/galop_ctrl/base/6_final.gds build/digital/signoff/galop_ctrl_lvs_full.cdl
# run: {py} {fault} {copy}
# expect: lvs fail build/digital/fault/galop_ctrl.gds build/digital/fault/galop_ctrl.cdl
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from digital_block import main  # noqa: E402

sys.exit(main(sys.argv, "drop_instance"))
