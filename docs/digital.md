# Digital control block (issue 7)

`rtl/` (Verilog-2005), `flow/` (Yosys script, ORFS config, SDC, OpenROAD scripts), `galop/digital.py`
(runs the benches and the flow and checks their results), `tests/test_digital.py`, `mk/digital.mk`.

## What the block does

| part | file | function |
|---|---|---|
| top | `rtl/galop_ctrl.v` | wiring; forces ring mode and leaves standby while the calibration runs; the line sees the SAR's trial code while it is busy |
| serial registers | `rtl/spi_regs.v` | SPI mode 0, MSB first, frame = 1b write + 7b address + 32b data; oversampled in the reference-clock domain (f_sck <= f_clk/8); every register reads back |
| PN select | `rtl/pn_gen.v` | PRBS7 x^7+x^6+1 (ITU-T O.150), all-ones seed, clocked by the PRF clock: one R0/R1 select per pulse; fixed-select mode |
| ring counter | `rtl/ring_counter.v` | 6b divider on `ring_in` (ring/64 to the pad); 12b counter counts ring/4 (enable every 4th ring cycle) during a gate of 2^10 reference cycles; the count bus is read directly once it is static (16 reference cycles after the gate) |
| SAR FSM | `rtl/sar_cal.v` | the rule of `galop/sar.py` in counts (below); the result goes to the delay-code register |

Register map (32-bit words):

| addr | name | bits |
|---|---|---|
| 0x00 | R0 | [29:0] mask register 0 |
| 0x01 | R1 | [29:0] mask register 1 (the paper's R1 is R0 shifted by one; here both load freely) |
| 0x02 | DCODE | [5:0] starve, [7:6] cap (written by the SAR at the end of a calibration) |
| 0x03 | CFG | [2:0] gain, [3] standby, [4] mode_ring, [6:5] test-mux select, [7] pn_fixed, [8] fixed_sel |
| 0x04 | CALTGT | [11:0] target count, [23:16] tolerance (counts) |
| 0x05 | CALCTL | write [0]=1: start calibration (reads 0) |
| 0x06 | STATUS (RO) | [0] busy, [1] done, [2] within, [13:8] measurements, [27:16] \|count - target\| of the chosen code, [31] its count was above the target |
| 0x07 | PNSTATE (RO) | [6:0] PRBS7 state (synchronised; coherent only while the PRF clock is idle) |

Counter scale: with the reference clock at 20 MHz, count = f_ring/4 x 1024 / 20 MHz = 12.8 counts per MHz
of f_ring (one count = 2.5 MHz of f_RF = 32 f_ring). The target count register holds
`round(12.8 x target_ring_mhz)` with `target_ring_mhz = f_ch/32/kappa_ch` (the lead's rule, galop/sar.py
`target_ring_mhz_kappa`): `kappa_ch = T_ring/(64 td_pulse)`, one value per channel characterised at tt/27 C by
`galop.line_bench` and written to `build/line32/sar_line_<form>.json` as
`{"kappa": {"3.45": k1, "4.05": k2, "4.65": k3}, "cal": [...]}`; the register value is the same at every corner.
The bench also accepts the previous form `{"t_off_ps": T, "cal": [...]}` (each cal row's `target_ring_mhz`),
and with no JSON beside the table it uses kappa = 1.0 for every channel and prints a WARNING (the synthetic
table's case). The tolerance is the line bench's early-stop window (12 MHz of f_RF, read from
`galop.line_bench.calibrate`) in counts (4). A measurement takes 52 us; a calibration 1 to 32 measurements.

## The SAR rule (same as galop/sar.py, as of the lead's commit a1772d6: FINE_CODE 16, largest cap first)

For cap = 3..0 (slowest segment first): measure starve 63 (the segment's fastest); keep it if nearest so
far; stop if within tol; if even that counts less than the target (too slow), next smaller cap. Else six SAR steps on the starve code
(keep bit b if count <= target: a higher starve code is a faster ring, more counts), consider the result
(its count is already known) and the next code up (measured), keep the nearer; stop if the best is within
tol, else next cap. At the end the best code seen is written to DCODE and `within` says whether it met
tol. Differences from the Python model: when no starve bit is kept, the RTL measures starve 0 (Python reads
f(code 0) from the table without counting it as a visit), so it makes one measurement more; and the RTL works
on integer counts (+/-1 count of gate phase), so on a near-tie it can pick the neighbouring code; the bench prints where the code differs from
`galop/sar.py` run on the same table (2 of 45 cases on the committed synthetic table with kappa 1.0, both within tolerance and as near as the Python code within 2 counts).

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
- Ring table (first found): `GALOP_RING_TABLE=path`; `build/line32/ring_line_full.csv` (`make sim`), then
  `build/line32/ring_line_short.csv` (`make sim-short`: tt/27, ss/0, ff/85, codes 0/63 of every cap segment
  plus every code the line's SAR visited), each with its `sar_line_<form>.json` (kappa) beside it; then the
  committed CI copy `tests/cases/digital_ring_table_sim_{full,short}.csv` with
  `tests/cases/digital_sar_table_sim_<form>.json`; else **`tests/cases/digital_ring_table_synthetic.csv`:
  SYNTHETIC** (an analytic td(code) with 2 % ring offset, made by `galop.digital.synthetic_rows()`, checked
  by a test against its generator). It exercises the FSM; it says nothing about the real line. Codes a
  short table lacks are interpolated linearly within their cap segment (the count is printed; a code whose
  segment has fewer than 2 simulated codes is an error).
- CI copy of the simulated table: after the lead's `make sim-short`, `make digital-table` copies
  `build/line32/ring_line_short.csv` and `sar_line_short.json` (kappa, the cal rows' corner/temp/channel/code/
  target) to `tests/cases/digital_{ring,sar}_table_sim_short.{csv,json}`; commit both. Refresh it the same way
  whenever the line or its SAR changes (the copy's JSON records where it came from).
- Gate level: the same three benches on the Yosys netlist (`digital-gls`) and, in `make digital`, on the
  routed ORFS netlist, with the kit's `sg13g2_stdcell.v` + `sg13g2_udp.v` (zero-delay; timing is signed
  off by STA).
- Planted faults (patches on a copy of rtl/, `tests/faults/rtl_*.patch`; the RTL has no fault define):
  rtl_sar_order (keeps a bit when the ring is too fast), rtl_reg_bit (R1 bit 17 does not load), rtl_pn_tap
  (wrong PRBS tap); each fails its bench (pytest; `make digital-faults` runs them through galop.faults). In
  `make digital`, after the flow, `python -m galop.faults 'digital_*'` damages copies (build/faults/NAME/) of the
  routed GDS and of the LVS netlist the flow wrote (signoff/galop_ctrl_lvs_full.cdl), each by a headed test
  script (tests/faults/digital_*.py, tools in tests/faults/lib/digital_block.py): a free-standing Metal1
  rectangle 0.155 x 0.600 um (M1.a min width 0.16 um) must FAIL the kit DRC (full deck with antenna) and its
  0.160 um twin must PASS; one sg13g2_nand2_1 instance left out of the CDL must FAIL the kit LVS and the same
  instance moved to the end of the subcircuit must PASS. galop/digital.py has no fault code (issue 27).

## Physical flow (`make digital`)

ORFS (platform ihp-sg13g2, `flow/config.mk`, `flow/constraint.sdc`) from a fresh run folder under
`build/digital/orfs`; kit KLayout DRC full deck with the antenna rules, `--no_density --antenna` (violations counted from the lyrdb;
the script exits 1 on violations, so its exit code is not used); kit LVS deep mode against
`write_cdl -include_fillers -masters <kit cdl>` followed by the kit cell CDL (status read from the
`| Status |` line; the instance count is checked non-zero); OpenROAD STA with the routed SPEF at the slow
(1.08 V, 125 C) and typical liberty; leakage from `report_power`; GLS of the routed netlist.
Results: `build/digital/signoff/report.json`.

Timing spec (issue 15): `spec/timing.csv` is our own table (the brief's spec.csv stays frozen), each row with
its reason; `make digital-sdc` writes `flow/constraint.sdc` from it and tests/test_digital_timing.py reads the
SDC, `flow/config.mk` and `flow/sta.tcl` back and compares them with the table row by row. Clocks: clk 50 ns
(20 MHz reference), ring 3.67 ns (the fastest ring of the line's table, ff/85 code 63, 226.85 MHz, plus 20 %
margin, rounded down to 10 ps), prf 100 ns; all asynchronous (two-flop synchronisers; the count bus is read only
after it stopped). Output loads: a 500 um Metal3 wire (102 fF, max RC) plus the line's inputs measured at tt/27
by `flow/tb_port_load.sp.j2` (d0 6.0 fF, k1 197 fF: it switches every stage's cap bank, mask 5.7 fF). (history: commit 112ef4a, `make digital-grt` printout; not re-run) Derates
late 1.05 / early 0.95. Corners: slow (1.08 V, 125 C) liberty with max RC for setup, fast (1.32 V, -40 C) with
min RC for hold, typical reported; the kit's own liberty files (the ORFS platform ships an older revision, see
README findings). `digital-grt` (CI) gates on the slow-corner setup and fast-corner hold slack after global
route and on design-rule violations; the full flow repeats it on the routed, extracted netlist.
A first version clocked the counter from a divider flop (a generated clock): OpenROAD CTS crashed (signal 11)
on it, so the counter now runs on the ring clock with an enable.

Issue 21 (17 Dec, `make digital`, 2 jobs, 2653 s on a loaded machine): the kit DRC now runs with its antenna deck
(`--antenna`, section 7.1): <!--fig json build/digital/signoff/report.json drc.violations form=full-->0<!--/fig--> violations, 0 of them antenna rules (ORFS's own repair_antennas after global
route found 0 as well, GRT-0012); LVS PASS, slow setup +0.445 ns, fast hold +0.094 ns, GLS 0 errors, both
planted faults caught. The block's GDS exists only in `make digital`: CI (`digital-grt`) stops at global
route, so CI runs no DRC of the digital block.

Session 8 (17 Dec, `make digital`, 3 jobs, 817 s): <!--fig json build/digital/signoff/report.json stats.cells form=full-->1687<!--/fig--> cells, die <!--fig json build/digital/signoff/report.json stats.die_area_um2 scale=1e-6 form=full-->0.0487<!--/fig--> mm2, DRC 0, LVS PASS, both planted
faults caught, GLS of the routed netlist 0 errors; slack slow setup +0.445 ns (ring counter carry, 3.57 of
3.67 ns), slow hold +0.237, fast setup +2.350, fast hold +0.094 ns, typical setup +1.661 / hold +0.149 ns; no
transition or capacitance violation; leakage 0.29 uA typical, 1.28 uA slow (history: commit 112ef4a, `make digital`; not re-run).
Session 10 (17 Dec, `make digital` on f0b554b's flow, 4 jobs, flow 627 s, then `python -m galop.faults 'digital_*'`
with the new fault scripts, 180 s wall): DRC 0 (antenna 0), LVS PASS (4127 instances with fill), slack slow setup
+0.445 / fast hold +0.094 ns, GLS 0 errors; the four layout faults on copies: the 0.155 um Metal1 rectangle gave
1 violation (M1.a), its 0.160 um twin clean, the CDL without one nand2 instance FAIL (galop_ctrl NoMatch, net
mismatches), the same instance moved PASS (history: commit db5ff3d, `make digital`; not re-run).
After global route (CI, this build's check record `digital:grt`): worst slack <!--fig check digital:grt-->+0.0915<!--/fig--> ns. The table below is session 3's run (older SDC), kept for its history.

## Results (this machine, `make digital` with GALOP_JOBS=2: 65 % utilisation, place density 0.75, decap-free fill)

(history: commit b2c5ad9, `make digital`; superseded)

| item | measured | limit / note |
|---|---|---|
| cells (logic incl. taps and buffers, without fill) | 1587 (4354 with fillers) | Yosys alone: 1115 cells, 18533 um2 (97 latch bits) |
| block area (die) | 220.8 x 220.8 um = 0.0487 mm2 | tile row 0.25 mm2 for everything (line ~0.16, driver 0.014): digital <= ~0.05 |
| worst setup slack, slow 1.08 V 125 C, routed SPEF | +0.59 ns (ring_in counter, 250 MHz); clk +43.1 ns, prf +87.5 ns, recovery +43.3 ns | >= 0; typical corner +1.84 ns |
| worst hold slack, slow / typical | +0.27 / +0.16 ns | >= 0 |
| leakage (liberty, report_power) | 0.26 uA (0.31 uW) at typ 1.2 V 25 C; 1.15 uA at slow 1.08 V 125 C | tile standby limit 10 uA for the whole tile |
| kit DRC full deck with antenna, --no_density --antenna | 0 violations (0 antenna; issue 21 run) | 0; planted M1 sliver: 2 violations |
| kit LVS deep vs write_cdl -include_fillers | PASS (status line) | planted missing cell: FAIL |
| GLS of the routed netlist | 0 errors (regs, PRBS7, 45 SAR cases) | |
| SAR on the table | committed SYNTHETIC table (no simulated table existed when this was run): 45/45 within 25 MHz, worst 18 MHz, all as near as galop/sar.py within 2 counts | simulated table: see "Open points" |
| `make digital` wall time, 2 jobs | 1525 s (ORFS 1204 s of which detailed route 919 s, global route 210 s; DRC 256 s; LVS 42 s + fault 41 s in parallel with DRC; GLS 62 s) | shared machine, load average 7-13 from other sessions |

Earlier (45 %, 1770-cell flop-register version): 2502 cells, 0.110 mm2, setup +0.37 ns, leakage 0.41 uA typ.

CI (`make test`) runs `digital-rtl` (21 s), `digital-gls` (78 s, Yosys netlist), `digital-grt` (267 s, ORFS
through global route), and the digital pytest (24 s, planted faults): about 6.5 min on 2 jobs. The full flow
(25 min here, most of it detailed route) stays in `make` (`ALL_TARGETS`) only: with the other blocks' CI it
would not stay well within the 60-minute budget.

Fill finding: with the platform's default fill (sg13g2_decap_4/8 included) two runs each had one M1.b
violation (0.145 um < 0.18 um) between a Via1 pad on a pin and the M1 of a neighbouring decap: ORFS places
fill after detailed routing, so the router never sees the decap's M1. `flow/config.mk` fills with
sg13g2_fill_1/2 only; the decaps were also 2.2 uA of the 2.6 uA typical leakage.

Open points:
- The SAR has not yet run on the line's SIMULATED table: `build/line32/ring_line_short.csv` and
  `sar_line_short.json` (kappa form) did not exist while this was done (the lead's line bench was being
  changed to kappa). The bench reads both as soon as they exist (tested with a kappa JSON on a copy of the
  synthetic table: 45/45 within); then run `make digital-rtl`, `make digital-table` and commit the copy.
- ORFS takes 20-25 min on 2 cores on this shared machine (detailed route dominates), so CI runs ORFS only
  through global route (`digital-grt`, about 4.5 min).
