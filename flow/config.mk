# ORFS design config for the GALOP digital control block (platform ihp-sg13g2).
# Run through `make digital` (galop/digital.py sets WORK_HOME=build/digital/orfs and GALOP_ROOT).
export DESIGN_NAME     = galop_ctrl
export DESIGN_NICKNAME = galop_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(GALOP_ROOT)/rtl/galop_ctrl.v $(GALOP_ROOT)/rtl/spi_regs.v $(GALOP_ROOT)/rtl/pn_gen.v \
                       $(GALOP_ROOT)/rtl/ring_counter.v $(GALOP_ROOT)/rtl/sar_cal.v
export SDC_FILE      = $(GALOP_ROOT)/flow/constraint.sdc

# ~1115 cells, ~18500 um2 of cells (Yosys; 97 of the register bits are latches). The first version
# (1770 cells, 32650 um2) at 45 % gave a 332 um die (0.11 mm2). At 65 % / 0.75: core 183 um (33600 um2,
# 67 % after placement buffering), die 220.8 um = 0.0487 mm2 (tile budget ~0.05 mm2); routed DRC-clean with
# the decap-free fill below, slow-corner setup slack +0.59 ns. The core stays well above the ~54 um the
# platform PDN needs (flow notes, PDN-0185).
export CORE_UTILIZATION = 65
export PLACE_DENSITY    = 0.75
export USE_FILL         = 1
# Fill without decaps: ORFS inserts filler cells AFTER detailed routing, so the router never sees the M1
# inside sg13g2_decap_4/8. Twice a Via1 pad on a pin next to a decap came out 0.145 um from the decap's M1
# (kit DRC M1.b, 0.18 um). Plain fillers hold only the rails; decaps also leaked (about 1 uA of 2.6 uA).
export FILL_CELLS       = sg13g2_fill_1 sg13g2_fill_2
export TNS_END_PERCENT  = 100
