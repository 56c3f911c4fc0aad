# Timing constraints of galop_ctrl. Three asynchronous clock domains:
#  clk      reference clock, 20 MHz (50 ns); registers, SPI oversampling, gate timer, SAR FSM
#  ring_in  the delay line in ring mode: up to 250 MHz (4 ns) at the fast corner, with margin
#           (the gated counter runs on ring_in with an enable every 4th cycle: no derived clock)
#  prf_clk  pulse repetition clock, 10 MHz (100 ns); PN generator
# SPI pins are asynchronous to clk (two-flop synchronisers): constrained by a nominal 10 % input delay.
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
create_clock -name ring -period 4.0 [get_ports ring_in]
create_clock -name prf -period 100.0 [get_ports prf_clk]
set_clock_groups -asynchronous -group {clk} -group {ring} -group {prf}
set_input_delay 5.0 -clock clk [get_ports {rst_n sck csn mosi}]
set_output_delay 5.0 -clock clk [get_ports {miso starve* cap* gain* standby mode_ring tmux* cal_busy}]
set_output_delay 10.0 -clock prf [get_ports {mask* mask_sel}]
set_load 0.02 [all_outputs]
