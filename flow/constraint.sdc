# GENERATED from spec/timing.csv by `make digital-sdc` (python -m galop.digital sdc): do not edit;
# edit the table and regenerate. tests/test_digital_timing.py parses this file back and compares it
# with the table row by row. Units: ns, pF (the kit liberty's).
# clk: Reference clock 20 MHz: the calibration counter's scale (galop/digital.py F_REF_HZ: 2^10-cycle gate, 12.8 counts per MHz of ring) and the SPI oversampling (f_sck <= f_clk/8, rtl/spi_regs.v) are built on it; the test checks the period against F_REF_HZ
create_clock -name clk -period 50 [get_ports clk]
# ring: The line in ring mode at its fastest ring (fastest code of the fastest corner in tests/cases/digital_ring_table_sim_short.csv, the simulated table) plus ring_margin: period = 1/(f_max x (1 + margin)) rounded down to 10 ps; the test recomputes it from the table, so a new table or margin that changes it fails until this row and the SDC follow
create_clock -name ring -period 3.67 [get_ports ring_in]
# prf: Pulse repetition clock 10 MHz: the PRF of spec/spec.csv (energy_per_pulse: one PRF period at 10 MHz); the test reads it from there
create_clock -name prf -period 100 [get_ports prf_clk]
# async: Three independent sources (the off-chip reference, the on-chip ring, the PRF clock): every crossing goes through two-flop synchronisers and the count bus is read only 16 reference cycles after it stopped (rtl/ring_counter.v), so no path between them is timed
set_clock_groups -asynchronous -group {clk} -group {ring} -group {prf}
# in_ctrl: SPI pins and the reset are asynchronous to clk and pass two-flop synchronisers; 10 % of the reference period bounds the pad and wire delay to the first flop
set_input_delay 5 -clock clk [get_ports {rst_n sck csn mosi}]
# out_ctrl: Quasi-static control outputs to the line, the driver and the pads (they change once per register write or SAR step, microseconds apart); 10 % of the reference period for the wires across the tile
set_output_delay 5 -clock clk [get_ports {miso starve* cap* gain* standby mode_ring tmux* cal_busy}]
# out_mask: The mask select and the mask bits to the combiners' mask gates must settle within 10 % of the PRF period, long before the next pulse's edges (a pulse lasts under 3 ns; it starts on the PRF edge)
set_output_delay 10 -clock prf [get_ports {mask* mask_sel}]
# ring_div: ring/64 (a divided clock, rtl/ring_counter.v) to a pad for a counter on the test bench: no register on chip captures it
set_false_path -to [get_ports ring_div]
# load_out: Every output drives a wire to its block: at most across the tile, the side of spec.csv tile_area (0.25 mm2 square: 500 um) at the Metal3 capacitance per um of the setup corner's layer RC (rc_max); make digital-grt checks the row against that product
set_load 0.11 [all_outputs]
# load_starve: The wire (load_out) plus the line's starve-code input (one inverter in galop_line32), measured by flow/tb_port_load.sp.j2 at tt/27 (galop.digital port_loads); make digital-grt checks the row against wire + measurement
set_load 0.12 [get_ports {starve*}]
# load_cap: The wire (load_out) plus the line's cap-bank bit k1: it switches the MIM bank of all 34 stages (galop_line32 k0/k1), measured by flow/tb_port_load.sp.j2 at tt/27; make digital-grt checks the row against wire + measurement
set_load 0.32 [get_ports {cap*}]
# load_mask: The wire (load_out) plus one stage's mask input (its window gate), measured by flow/tb_port_load.sp.j2 at tt/27; make digital-grt checks the row against wire + measurement
set_load 0.12 [get_ports {mask*}]
# max_transition: At most 15 % of the ring clock period, so a slow edge cannot take the cycle, and inside the kit liberty's characterised slew range (its largest slew index, 2.51 ns): no delay comes from extrapolation; the test reads both
set_max_transition 0.4 [current_design]
# max_capacitance: Above the heaviest port (load_cap) so that a strong enough driver can meet it, and no more than the kit liberty characterises for a drive-2 output (0.6 pF): a net never relies on an extrapolated table; every pin's own liberty limit (0.3 pF at drive 1) applies as well; the test reads the liberty
set_max_capacitance 0.6 [current_design]
# derate_late: The kit liberty has no OCV, AOCV or LVF data: a flat +5 % on late cell and net delays (setup: launch clock and data late) for within-die variation. The line's own Monte Carlo shows 4-5 % sigma for one minimum-size stage, which averages down over a path of several cells
set_timing_derate -late 1.05
# derate_early: The same flat on-chip variation, -5 % on early delays (setup: the capture clock; hold: launch clock and data early)
set_timing_derate -early 0.95
