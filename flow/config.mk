# ORFS design config for the GALOP digital control block (platform ihp-sg13g2).
# Run through `make digital` (galop/digital.py sets WORK_HOME=build/digital/orfs and GALOP_ROOT).
export DESIGN_NAME     = galop_ctrl
export DESIGN_NICKNAME = galop_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(GALOP_ROOT)/rtl/galop_ctrl.v $(GALOP_ROOT)/rtl/spi_regs.v $(GALOP_ROOT)/rtl/pn_gen.v \
                       $(GALOP_ROOT)/rtl/ring_counter.v $(GALOP_ROOT)/rtl/sar_cal.v
export SDC_FILE      = $(GALOP_ROOT)/flow/constraint.sdc

# ~1700 cells, ~32000 um2 of cells (Yosys): 45 % utilisation gives a 332 um die (0.11 mm2), far above the
# ~54 um core the platform PDN needs (flow notes, PDN-0185), so the platform's TopMetal ring and stripes fit.
# 60 % (292 um die, 0.085 mm2) routed with one M1.b spacing violation (kit DRC, at 177.135,57.235 um):
# kept at 45 % (DRC-clean) until that is understood; the area is a large share of the 0.25 mm2 tile.
export CORE_UTILIZATION = 45
export PLACE_DENSITY    = 0.60
export USE_FILL         = 1
export TNS_END_PERCENT  = 100
