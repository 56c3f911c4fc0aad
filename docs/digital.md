# Digital control block (issue 7)

`rtl/` (Verilog-2005), `flow/` (Yosys script, ORFS config, SDC, OpenROAD scripts), `galop/digital.py`
(runs the benches and the flow and checks their results), `tests/test_digital.py`, `mk/digital.mk`.

## What the block does

| part | file | function |
|---|---|---|
| top | `rtl/galop_ctrl.v` | wiring; forces ring mode and leaves standby while the calibration runs; the line sees the SAR's trial code while it is busy |
| serial registers | `rtl/spi_regs.v` | SPI mode 0, MSB first, frame = 1b write + 7b address + 32b data; oversampled in the reference-clock domain (f_sck <= f_clk/8); every register reads back |
| PN select | `rtl/pn_gen.v` | PRBS7 x^7+x^6+1 (ITU-T O.150), all-ones seed, clocked by the PRF clock: one R0/R1 select per pulse; fixed-select mode |
| ring counter | `rtl/ring_counter.v` | 6b divider on `ring_in` (ring/64 to the pad); counter counts ring/4 (enable every 4th ring cycle) during a gate of 2^10 reference cycles; result read back through two flops after the gate |
| SAR FSM | `rtl/sar_cal.v` | the rule of `galop/sar.py` in counts (below); the result goes to the delay-code register |

Register map (32-bit words):

| addr | name | bits |
|---|---|---|
| 0x00 | R0 | [29:0] mask register 0 |
| 0x01 | R1 | [29:0] mask register 1 (the paper's R1 is R0 shifted by one; here both load freely) |
| 0x02 | DCODE | [5:0] starve, [7:6] cap (written by the SAR at the end of a calibration) |
| 0x03 | CFG | [2:0] gain, [3] standby, [4] mode_ring, [6:5] test-mux select, [7] pn_fixed, [8] fixed_sel |
| 0x04 | CALTGT | [12:0] target count, [23:16] tolerance (counts) |
| 0x05 | CALCTL | write [0]=1: start calibration (reads 0) |
| 0x06 | STATUS (RO) | [0] busy, [1] done, [2] within, [15:8] measurements, [28:16] count of the chosen code |
| 0x07 | PNSTATE (RO) | [6:0] PRBS7 state (synchronised; coherent only while the PRF clock is idle) |

Counter scale: with the reference clock at 20 MHz, count = f_ring/4 x 1024 / 20 MHz = 12.8 counts per MHz
of f_ring (one count = 2.5 MHz of f_RF = 32 f_ring). The target count register holds
`round(12.8 x target_ring_mhz)` with `target_ring_mhz = f_ch/32/(1+eps)` (galop/sar.py: eps is the ring's
offset against the first-lap stage delay, measured on the tt/27 C table); the tolerance is 25 MHz of f_RF
(the channel_centre limit) in counts (9). A measurement takes 51 us; a calibration 1 to 32 measurements.

## The SAR rule (same as galop/sar.py, as of the lead's commit 2595f9d)

For cap = 3..0 (slowest segment first): measure starve 63 (the segment's fastest); keep it if nearest so
far; stop if within tol; if even that counts less than the target (too slow), next smaller cap. Else six SAR steps on the starve code
(keep bit b if count <= target: a higher starve code is a faster ring, more counts), consider the result
(its count is already known) and the next code up (measured), keep the nearer; stop if the best is within
tol, else next cap. At the end the best code seen is written to DCODE and `within` says whether it met
tol. Differences from the Python model: when no starve bit is kept, the RTL measures starve 0 (Python reads
f(code 0) from the table without counting it as a visit), so it makes one measurement more; and the RTL works
on integer counts (+/-1 count of gate phase), so on a near-tie it can pick the neighbouring code; the bench prints where the code differs from
`galop/sar.py` run on the same table (3 of 45 cases on the committed table, all within tolerance).

## Benches and how they are judged

- `tb_regs`: reset values, six patterns (all ones, all zeros, alternating, three random) written to every
  register and read back, an unused address (reads 0, write ignored), outputs follow (starve, cap, gain,
  standby, mode, tmux), mask = R0 / R1 in fixed-select mode.
- `tb_pn`: 300 PRF clocks; `galop/digital.py` compares the selects with PRBS7 computed as the bit recurrence
  b[k] = b[k-6] xor b[k-7] (not the RTL's shift register), checks period 127 and 64 ones per period, the
  mask output following the select, and both fixed-select settings.
- `tb_sar`: the ring model toggles `ring_in` with the half-period of the code the DUT drives, read from the
  ring table (all corners in one file). For every channel (3.45/4.05/4.65 GHz) x corner, the code chosen must
  be within 25 MHz of the channel or, where the table cannot reach that, no farther than the best code in
  the whole table plus 2 counts (its resolution); the `within` flag must agree with the counts.
- Ring table: `build/line32/ring_full.csv` then `ring_short.csv` (the lead's line bench) when present, else
  `tests/cases/digital_ring_table_sim*.csv`, else **`tests/cases/digital_ring_table_synthetic.csv`:
  SYNTHETIC** (an analytic td(code) with 2 % ring offset, made by `galop.digital.synthetic_rows()`, checked
  by a test against its generator). It exercises the FSM; it says nothing about the real line. Codes a
  short table lacks are interpolated linearly within their cap segment (the count is printed).
  `GALOP_RING_TABLE=path` selects a table by hand.
- Gate level: the same three benches on the Yosys netlist (`digital-gls`) and, in `make digital`, on the
  routed ORFS netlist, with the kit's `sg13g2_stdcell.v` + `sg13g2_udp.v` (zero-delay; timing is signed
  off by STA).
- Planted faults (Verilog defines, `--fault`): `GALOP_FAULT_SAR_ORDER` (keeps a bit when the ring is too
  fast), `GALOP_FAULT_REG_BIT` (R1 bit 17 does not load), `GALOP_FAULT_PN_TAP` (wrong PRBS tap); each
  fails its bench (pytest). In `make digital`: an M1 sliver added to a copy of the GDS must give DRC
  violations, and a CDL with one cell left out must give LVS FAIL.

## Physical flow (`make digital`)

ORFS (platform ihp-sg13g2, `flow/config.mk`, `flow/constraint.sdc`) from a fresh run folder under
`build/digital/orfs`; kit KLayout DRC full deck with `--no_density` (violations counted from the lyrdb;
the script exits 1 on violations, so its exit code is not used); kit LVS deep mode against
`write_cdl -include_fillers -masters <kit cdl>` followed by the kit cell CDL (status read from the
`| Status |` line; the instance count is checked non-zero); OpenROAD STA with the routed SPEF at the slow
(1.08 V, 125 C) and typical liberty; leakage from `report_power`; GLS of the routed netlist.
Results: `build/digital/signoff/report.json`.

Clocks (SDC): clk 50 ns (20 MHz reference), ring_in 4 ns (250 MHz, above any simulated ring), prf_clk
100 ns; all asynchronous to one another (two-flop synchronisers; the count bus is read only after it
stopped). A first version clocked the counter from a divider flop (a generated clock): OpenROAD CTS
crashed (signal 11) on it, so the counter now runs on `ring_in` with an enable.

## Results (this machine, `make digital`: 45 % utilisation, decap-free fill, SAR order cap 3..0)

| item | measured | limit / note |
|---|---|---|
| cells (logic, without fill) | 2502 (15766 with fillers) | Yosys alone: about 1770 cells, 32650 um2 |
| block area (die) | 331.5 x 331.5 um = 0.110 mm2 | tile limit 0.25 mm2 for everything: too large a share (see below) |
| worst setup slack, slow 1.08 V 125 C, routed SPEF | +0.37 ns (ring_in domain at 250 MHz) | >= 0; clk domain (20 MHz) about +43 ns |
| worst hold slack, slow / typical | +0.29 / +0.18 ns | >= 0 |
| leakage (liberty, report_power) | 0.41 uA at typ 1.2 V 25 C; 1.79 uA at slow 1.08 V 125 C | tile standby limit 10 uA for the whole tile |
| kit DRC full deck, --no_density | 0 violations | 0; planted M1 sliver: 2 violations (M1.a) |
| kit LVS deep vs write_cdl -include_fillers | PASS | planted missing cell: FAIL |
| GLS of the routed netlist | 0 errors (regs, PRBS7, 45 SAR cases) | |
| SAR on the table (committed SYNTHETIC table) | worst error 17 MHz, 45/45 within 25 MHz | no simulated table existed yet |
| `make digital` wall time | 1460 s (ORFS 926 s, DRC 481 s) on 2 jobs, shared machine | |

Fill finding: with the platform's default fill (sg13g2_decap_4/8 included) two runs each had one M1.b
violation (0.145 um < 0.18 um) between a Via1 pad on a pin and the M1 of a neighbouring decap: ORFS places
fill after detailed routing, so the router never sees the decap's M1. `flow/config.mk` fills with
sg13g2_fill_1/2 only; the decaps were also 2.2 uA of the 2.6 uA typical leakage.

Open points: at 60 % utilisation the die was 292 um (0.085 mm2; its M1.b came from the same decap
pattern); with decap-free fill it may route clean and could replace 45 % (not rerun). The register file is flop-heavy (378 flops, 57 % of the cell area: R0/R1, a 32b read shift
register and 31b input shift register); sharing the shift registers would shrink the block.
ORFS takes 9-19 min on 2 cores on this shared machine (detailed route dominates), so CI runs ORFS only
through global route (`digital-grt`, about 3 min).
