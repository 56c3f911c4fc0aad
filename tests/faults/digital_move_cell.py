# DELIBERATE TEST BUG: the missing cell's just-inside twin: the same instance moved to the end of the block's subcircuit in a copy of its LVS netlist (a benign edit): the kit LVS must PASS.
# A planted fault for make digital (galop/faults.py damages a copy under build/faults/); never apply it to the product.
# check: fault:digital_lvs_moved_cell
# copy: build/digital/orfs/results/ihp-sg13g2/galop_ctrl/base/6_final.gds build/digital/signoff/galop_ctrl_lvs_full.cdl
# run: {py} {fault} {copy}
# expect: lvs pass build/digital/fault/galop_ctrl.gds build/digital/fault/galop_ctrl.cdl
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from digital_block import main  # noqa: E402

sys.exit(main(sys.argv, "move_instance"))
