# Tile budget: energy per pulse and standby leakage

The two tile rows of `spec/spec.csv` that are sums over blocks, split into one allocation per block. Each
table's `allocation` column must add up to its row's limit exactly: `galop.driver_bench.tile_budget()` reads
both tables and refuses the file otherwise (tests/test_driver.py tests it at and just past the sum), and the
driver bench takes the driver's allocations (`id` = `driver`) from here for its energy and standby checks.
Nothing else reads this file yet: the tile rows themselves are measured by the tile bench (issue 17,
`spec/unmet.csv`).

Every `measured` figure below is from this build, with the bench that gives it; "not measured" says which
bench would and that no record of it exists. Allocations are the plan, chosen from those figures.

## Energy per pulse

Row `energy_per_pulse`: 40 pJ, supply charge over one pulse, the bias over one PRF period at 10 MHz.

| id | block | allocation | measured pJ (this build) | bench, record |
|---|---|---|---|---|
| driver | output driver, max gain | 20.0 | 17.04 tt/27, 15.36 ss/0, **19.44 ff/85** (4.65 GHz; 16.2-19.4 over the channels) | `make driver-sim-short`: supply charge of vdd + vddo over the burst and 0.8 ns of tail into the kit pad (extracted) + 50 ohm; `build/driver/energy.json` |
| line | 32-stage line, one pulse | 9.0 | 6.50 / 7.64 / 8.78 tt/27 (codes 83 / 167 / 237) | line pulse bench (`make sim-ci`, `galop/pulse.py`): qdd = integral of i(VDD) from the clock edge over the 32 edges (includes the bias DAC's static current for that ~5 ns); `build/line32/pulse_line_ci.json` (seed 0, 2 ps). Other corners: no record in this build |
| bias_dac | line bias DAC, static over one 100 ns PRF period | 9.5 | tt/27: 11.55 / 10.95 / 9.11 (codes 237 / 167 / 83: 96.3 / 91.3 / 75.9 uA); ss/0: 10.80 / 9.66 / 8.18; ff/85: 9.16 / **12.49** / 11.03 (104.1 uA at code 241) | `make driver-sim` tile standby deck (`cells/driver/tb_tile_standby.sp.j2`, pm = 1 with the clock low: DAC on, line quiet; the line's leakage is in it, 2.8 uA at ff/85) x VDD / PRF; `build/driver/tile_standby.json` (`active_static_ua`) |
| combiners_xor | two 15-input combiners + XOR | 1.5 | not measured: the combiner bench integrates qdd (`cells/combiner/tb_pulse.sp.j2`) but writes no record of it; hand estimate 1.2 pJ (C V^2, `docs/hand_analysis.md` item 8, not a measurement) | combiner bench |
| total | | 40.0 | | |

**The energy budget does not close with the bias DAC on for the whole PRF period.** The worst measured
figure of each block sums to 19.44 + 8.78 + 12.49 + 1.2 = 41.9 pJ (over 40), and per corner: tt/27 at
3.45 GHz 16.2 + 8.8 + 11.6 + 1.2 = 37.8 pJ (2.2 pJ left), ff/85 driver 19.0-19.4 and DAC up to 12.5 pJ
(the line at ff/85 has no record). The driver cannot give: with the real pad its ss/0 peak is 323 mVpp
against 300 (docs/driver.md). The bias DAC is the block over its share (up to 12.5 against 9.5 pJ): its
current is static while enabled, and enabling it for the whole 100 ns between pulses costs 9-12 pJ of the
40. Enabling it a settling time before each pulse, or a smaller DAC current, is the line's decision
(issues 16/17); until then `energy_per_pulse` stays on the unmet list (tile bench not built).

## Standby leakage

Row `standby_leakage`: 10 uA, standby asserted, tt 27 C (typical).

| id | block | allocation | measured uA (this build, tt/27 C) | bench, record |
|---|---|---|---|---|
| digital | SPI registers, mask select, counter, SAR FSM | 6.0 | not measured in this build | liberty leakage of the placed design (`make digital`, ORFS report_power, `galop/digital.py`) |
| line_bias | 32-stage line and its bias DAC (en = 0) | 1.0 | 0.066-0.068 (calibrated codes; ss/0 0.005, ff/85 2.8-3.0) | `make driver-sim-short` tile standby deck, `build/driver/tile_standby.json` (`line_bias_ua`) |
| combiners_xor | two combiners + XOR | 0.5 | not measured | combiner bench (no standby deck) |
| driver | output driver (vdd + vddo), stby = 1 | 1.0 | 0.0092 (ss/0 0.0010, ff/85 0.42) | `make driver-sim-short` leakage deck `cells/driver/tb_leak.sp.j2`, `build/driver/leakage.json` |
| reserve | unallocated | 1.5 | | |
| total | | 10.0 | | |

The measured part (line, bias DAC, driver) is 0.077 uA at tt/27 C, 3.4 uA at ff/85 C. With the bias DAC's
standby stack shorted (the planted tile fault) the same part is 11.0-26.0 uA at tt/27 C: the row fails on
it (docs/driver.md, "The tile's standby").
