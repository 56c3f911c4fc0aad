# ORFS design config for the GALOP digital control block (platform ihp-sg13g2).
# Run through `make digital` (galop/digital.py sets WORK_HOME=build/digital/orfs and GALOP_ROOT).
export DESIGN_NAME     = galop_ctrl
export DESIGN_NICKNAME = galop_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(GALOP_ROOT)/rtl/galop_ctrl.v $(GALOP_ROOT)/rtl/spi_regs.v $(GALOP_ROOT)/rtl/pn_gen.v \
                       $(GALOP_ROOT)/rtl/ring_counter.v $(GALOP_ROOT)/rtl/sar_cal.v
export SDC_FILE      = $(GALOP_ROOT)/flow/constraint.sdc

# Timing corners of spec/timing.csv (tests/test_digital_timing.py compares these lines with the table): ORFS
# optimises at the setup corner (slow, max RC) and the hold corner (fast, min RC) at once (read_liberty.tcl:
# <CORNER>_LIB_FILES per corner); synthesis and reports use the typical library. The kit's own liberty files
# (libs.ref, revision 0.1.4), not the platform's copies (0.1.3, different timing tables). The per-corner layer RC
# (LAYER_PARASITICS_FILE) is written by galop.digital from the table's rc rows and the platform's setRC.tcl.
export CORNERS               = slow fast
export SLOW_LIB_FILES        = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES        = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES         = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES             = $(TYP_LIB_FILES)
export LAYER_PARASITICS_FILE = $(GALOP_LAYER_RC)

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
