# DELIBERATE TEST BUG: the sliver's just-inside twin: Metal1 0.160 x 0.600 um (M1.a met exactly, area 0.096 um^2) in a copy of the routed digital block: the kit DRC must PASS.
# A planted fault for make digital (galop/faults.py damages a copy under build/faults/); never apply it to the product.
# The kit deck's Metal1 rules: M1.a min width 0.16 um, M1.d min area 0.09 um^2 (sg13g2_tech_default.json).
# check: fault:digital_drc_m1_inside
# copy: build/digital/orfs/results/ihp-sg13g2/galop_ctrl/base/6_final.gds
# run: {py} {fault} {copy}
# expect: drc pass build/digital/fault/galop_ctrl.gds galop_ctrl
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
from digital_block import main  # noqa: E402

sys.exit(main(sys.argv, "m1_box", 160, 600))
