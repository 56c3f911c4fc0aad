# ORFS design config for the GALOP digital control block (platform ihp-sg13g2).
# Run through `make digital` (galop/digital.py sets WORK_HOME=build/digital/orfs and GALOP_ROOT).
export DESIGN_NAME     = galop_ctrl
export DESIGN_NICKNAME = galop_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(GALOP_ROOT)/rtl/galop_ctrl.v $(GALOP_ROOT)/rtl/spi_regs.v $(GALOP_ROOT)/rtl/pn_gen.v \
                       $(GALOP_ROOT)/rtl/ring_counter.v $(GALOP_ROOT)/rtl/sar_cal.v
export SDC_FILE      = $(GALOP_ROOT)/flow/constraint.sdc

# ~1700 cells, ~32000 um2 of cells (Yosys): 60 % utilisation gives a core of ~250 um, far above the ~54 um
# the platform PDN needs (flow notes, PDN-0185), so the platform's TopMetal ring and stripes fit this block.
# (45 % gave a 332 um die, 0.11 mm2: too much of the 0.25 mm2 tile.)
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.70
export USE_FILL         = 1
export TNS_END_PERCENT  = 100
