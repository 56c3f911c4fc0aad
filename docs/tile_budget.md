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
| driver | output driver, max gain | 20.0 | <!--fig json build/driver/energy.json rows[corner=tt,temp=27,f_ghz=4.65].energy_pj_max_gain-->16.41<!--/fig--> tt/27, <!--fig json build/driver/energy.json rows[corner=ss,temp=0,f_ghz=4.65].energy_pj_max_gain-->13.86<!--/fig--> ss/0, **<!--fig json build/driver/energy.json rows[corner=ff,temp=85,f_ghz=4.65].energy_pj_max_gain-->19.23<!--/fig--> ff/85** (4.65 GHz; <!--fig json build/driver/energy.json rows[corner=tt].energy_pj_max_gain rows[corner=ff].energy_pj_max_gain agg=min-->16.4<!--/fig-->-<!--fig json build/driver/energy.json rows[*].energy_pj_max_gain agg=max-->19.9<!--/fig--> over the channels at tt/27 and ff/85) | `make driver-sim-short`: supply charge of vdd + vddo over the burst and 0.8 ns of tail into the kit pad (extracted) + 50 ohm; `build/driver/energy.json` |
| line | 32-stage line, one pulse | 9.0 | <!--fig json build/line32/pulse_line_ci.json [corner=tt,temp=27,code=83,seed=0,tstep=2p].q scale=-1.2e12-->6.50<!--/fig--> / <!--fig json build/line32/pulse_line_ci.json [corner=tt,temp=27,code=167,seed=0,tstep=2p].q scale=-1.2e12-->7.64<!--/fig--> / <!--fig json build/line32/pulse_line_ci.json [corner=tt,temp=27,code=237,seed=0,tstep=2p].q scale=-1.2e12-->8.78<!--/fig--> tt/27 (codes 83 / 167 / 237) | line pulse bench (`make sim-ci`, `galop/pulse.py`): qdd = integral of i(VDD) from the clock edge over the 32 edges (includes the bias DAC's static current for that ~5 ns); `build/line32/pulse_line_ci.json` (seed 0, 2 ps). Other corners: no record in this build |
| bias_dac | line bias DAC, static over one 100 ns PRF period | 9.5 | tt/27: <!--fig json build/driver/tile_standby.json runs[corner=tt].rows[f_ghz=3.45].active_static_ua scale=0.12 form=full-->11.55<!--/fig--> / <!--fig json build/driver/tile_standby.json runs[corner=tt].rows[f_ghz=4.05].active_static_ua scale=0.12 form=full-->10.95<!--/fig--> / <!--fig json build/driver/tile_standby.json runs[corner=tt].rows[f_ghz=4.65].active_static_ua scale=0.12 form=full-->9.11<!--/fig--> (codes 237 / 167 / 83: <!--fig json build/driver/tile_standby.json runs[corner=tt].rows[f_ghz=3.45].active_static_ua form=full-->96.3<!--/fig--> / <!--fig json build/driver/tile_standby.json runs[corner=tt].rows[f_ghz=4.05].active_static_ua form=full-->91.3<!--/fig--> / <!--fig json build/driver/tile_standby.json runs[corner=tt].rows[f_ghz=4.65].active_static_ua form=full-->75.9<!--/fig--> uA); ss/0: <!--fig json build/driver/tile_standby.json runs[corner=ss,fault=False].rows[f_ghz=3.45].active_static_ua scale=0.12 form=full-->10.80<!--/fig--> / <!--fig json build/driver/tile_standby.json runs[corner=ss,fault=False].rows[f_ghz=4.05].active_static_ua scale=0.12 form=full-->9.66<!--/fig--> / <!--fig json build/driver/tile_standby.json runs[corner=ss,fault=False].rows[f_ghz=4.65].active_static_ua scale=0.12 form=full-->8.18<!--/fig-->; ff/85: <!--fig json build/driver/tile_standby.json runs[corner=ff,fault=False].rows[f_ghz=3.45].active_static_ua scale=0.12 form=full-->9.16<!--/fig--> / **<!--fig json build/driver/tile_standby.json runs[corner=ff,fault=False].rows[f_ghz=4.05].active_static_ua scale=0.12 form=full-->12.49<!--/fig-->** / <!--fig json build/driver/tile_standby.json runs[corner=ff,fault=False].rows[f_ghz=4.65].active_static_ua scale=0.12 form=full-->11.03<!--/fig--> (<!--fig json build/driver/tile_standby.json runs[corner=ff,fault=False].rows[f_ghz=4.05].active_static_ua form=full-->104.1<!--/fig--> uA at code <!--fig json build/driver/tile_standby.json runs[corner=ff,fault=False].rows[f_ghz=4.05].code form=full-->241<!--/fig-->) | `make driver-sim` tile standby deck (`cells/driver/tb_tile_standby.sp.j2`, pm = 1 with the clock low: DAC on, line quiet; the line's leakage is in it, <!--fig json build/driver/tile_standby.json runs[corner=ff,fault=False].rows[*].line_bias_ua agg=min form=full-->2.8<!--/fig--> uA at ff/85) x VDD / PRF; `build/driver/tile_standby.json` (`active_static_ua`) |
| combiners_xor | two 15-input combiners + XOR | 1.5 | not measured: the combiner bench integrates qdd (`cells/combiner/tb_pulse.sp.j2`) but writes no record of it; hand estimate <!--fig json build/hand/hand.json item8.energy.combiners_pj-->1.2<!--/fig--> pJ (C V^2, `docs/hand_analysis.md` item 8, not a measurement) | combiner bench |
| total | | 40.0 | | |

**The energy budget does not close with the bias DAC on for the whole PRF period.** The worst measured
figure of each block sums to <!--fig json build/driver/energy.json worst_pj-->19.93<!--/fig--> + <!--fig json build/line32/pulse_line_ci.json [corner=tt,temp=27,code=237,seed=0,tstep=2p].q scale=-1.2e12-->8.78<!--/fig--> + <!--fig json build/driver/tile_standby.json runs[corner=ff,fault=False].rows[f_ghz=4.05].active_static_ua scale=0.12 form=full-->12.49<!--/fig--> + <!--fig json build/hand/hand.json item8.energy.combiners_pj-->1.2<!--/fig--> = 41.9 pJ (over 40), and per corner: tt/27 at
3.45 GHz <!--fig json build/driver/energy.json rows[corner=tt,temp=27,f_ghz=3.45].energy_pj_max_gain-->16.5<!--/fig--> + <!--fig json build/line32/pulse_line_ci.json [corner=tt,temp=27,code=237,seed=0,tstep=2p].q scale=-1.2e12-->8.8<!--/fig--> + <!--fig json build/driver/tile_standby.json runs[corner=tt].rows[f_ghz=3.45].active_static_ua scale=0.12 form=full-->11.6<!--/fig--> + 1.2 = 38.1 pJ (1.9 pJ left), ff/85 driver <!--fig json build/driver/energy.json rows[corner=ff].energy_pj_max_gain agg=min-->19.2<!--/fig-->-<!--fig json build/driver/energy.json rows[corner=ff].energy_pj_max_gain agg=max-->19.9<!--/fig--> and DAC up to <!--fig json build/driver/tile_standby.json runs[corner=ff,fault=False].rows[f_ghz=4.05].active_static_ua scale=0.12 form=full-->12.5<!--/fig--> pJ
(the line at ff/85 has no record). The sums are of the tagged figures (the DAC's: `make driver-sim`). The driver
cannot give: with the real pad its ss/0 peak is <!--fig rec peak_output ss0 schematic-->329.5<!--/fig--> mVpp against 300 (docs/driver.md). The bias DAC is the block over its share (up to <!--fig json build/driver/tile_standby.json runs[corner=ff,fault=False].rows[f_ghz=4.05].active_static_ua scale=0.12 form=full-->12.5<!--/fig--> against 9.5 pJ): its
current is static while enabled, and enabling it for the whole 100 ns between pulses costs <!--fig json build/driver/tile_standby.json runs[corner=ss,fault=False].rows[f_ghz=4.65].active_static_ua scale=0.12 form=full-->8<!--/fig-->-<!--fig json build/driver/tile_standby.json runs[corner=ff,fault=False].rows[f_ghz=4.05].active_static_ua scale=0.12 form=full-->12<!--/fig--> pJ of the
40. Enabling it a settling time before each pulse, or a smaller DAC current, is the line's decision
(issues 16/17); until then `energy_per_pulse` stays on the unmet list (tile bench not built).

## Standby leakage

Row `standby_leakage`: 10 uA, standby asserted, tt 27 C (typical).

| id | block | allocation | measured uA (this build, tt/27 C) | bench, record |
|---|---|---|---|---|
| digital | SPI registers, mask select, counter, SAR FSM | 6.0 | not measured in this build | liberty leakage of the placed design (`make digital`, ORFS report_power, `galop/digital.py`) |
| line_bias | 32-stage line and its bias DAC (en = 0) | 1.0 | <!--fig json build/driver/tile_standby.json runs[corner=tt].rows[*].line_bias_ua agg=min-->0.066<!--/fig-->-<!--fig json build/driver/tile_standby.json runs[corner=tt].rows[*].line_bias_ua agg=max-->0.068<!--/fig--> (calibrated codes; ss/0 <!--fig json build/driver/tile_standby.json runs[corner=ss,fault=False].rows[*].line_bias_ua agg=max form=full-->0.005<!--/fig-->, ff/85 <!--fig json build/driver/tile_standby.json runs[corner=ff,fault=False].rows[*].line_bias_ua agg=min form=full-->2.8<!--/fig-->-<!--fig json build/driver/tile_standby.json runs[corner=ff,fault=False].rows[*].line_bias_ua agg=max form=full-->3.0<!--/fig-->) | `make driver-sim-short` tile standby deck, `build/driver/tile_standby.json` (`line_bias_ua`) |
| combiners_xor | two combiners + XOR | 0.5 | not measured | combiner bench (no standby deck) |
| driver | output driver (vdd + vddo), stby = 1 | 1.0 | <!--fig json build/driver/leakage.json rows[corner=tt].stby_ua-->0.0099<!--/fig--> (ss/0 <!--fig json build/driver/leakage.json rows[corner=ss,temp=0].stby_ua-->0.0011<!--/fig-->, ff/85 <!--fig json build/driver/leakage.json rows[corner=ff,temp=85].stby_ua-->0.45<!--/fig-->) | `make driver-sim-short` leakage deck `cells/driver/tb_leak.sp.j2`, `build/driver/leakage.json` |
| reserve | unallocated | 1.5 | | |
| total | | 10.0 | | |

The measured part (line, bias DAC, driver) is <!--fig json build/driver/tile_standby.json check.max_ua-->0.078<!--/fig--> uA at tt/27 C, <!--fig json build/driver/tile_standby.json runs[corner=ff,fault=False].rows[*].sum_ua agg=max form=full-->3.4<!--/fig--> uA at ff/85 C. With the bias DAC's
standby stack shorted (the planted tile fault) the same part is <!--fig json build/faults/tile_stack/build/driver/tile_standby.json runs[corner=tt].rows[*].sum_ua agg=min-->11.0<!--/fig-->-<!--fig json build/faults/tile_stack/build/driver/tile_standby.json runs[corner=tt].rows[*].sum_ua agg=max-->26.0<!--/fig--> uA at tt/27 C: the row fails on
it (docs/driver.md, "The tile's standby").

## Area (the blocks as drawn; the tile_area row waits for the tile)

Row `tile_area`: 0.25 mm2, the bounding box of the laid-out tile without pads. No tile layout exists yet
(`spec/unmet.csv`: tile_area, tile_layout). The blocks as this build draws them, bounding boxes of the GDS
read with KLayout (checked by `galop.docs_check` on every `make test`; the digital block by `make`):

| block | GDS | w x h um | mm2 |
|---|---|---|---|
| line (32 stages + bias DAC) | `build/gds/galop_line32.gds` (`make layout`) | <!--fig gds build/gds/galop_line32.gds w_um-->81.06<!--/fig--> x <!--fig gds build/gds/galop_line32.gds h_um-->1421.27<!--/fig--> | <!--fig gds build/gds/galop_line32.gds area_mm2-->0.115<!--/fig--> |
| combiners + XOR | `build/gds/galop_combiner.gds` (`make combiner-layout`) | <!--fig gds build/gds/galop_combiner.gds w_um-->90.84<!--/fig--> x <!--fig gds build/gds/galop_combiner.gds h_um-->709.37<!--/fig--> | <!--fig gds build/gds/galop_combiner.gds area_mm2-->0.064<!--/fig--> |
| output driver | `build/gds/galop_driver.gds` (`make driver-layout`) | <!--fig gds build/gds/galop_driver.gds w_um-->250.95<!--/fig--> x <!--fig gds build/gds/galop_driver.gds h_um-->54.24<!--/fig--> | <!--fig gds build/gds/galop_driver.gds area_mm2-->0.014<!--/fig--> |
| digital (ORFS die) | `build/digital/signoff/report.json` (`make digital`) | <!--fig json build/digital/signoff/report.json stats.die_w_um form=full-->220.8<!--/fig--> x <!--fig json build/digital/signoff/report.json stats.die_h_um form=full-->220.8<!--/fig--> | <!--fig json build/digital/signoff/report.json stats.die_area_um2 scale=1e-6 form=full-->0.0487<!--/fig--> |

The four blocks alone, before any routing between them, take nearly the whole 0.25 mm2 row: the row is at
risk as drawn (the line is the largest block). The hand analysis's pre-layout area guess
(`docs/hand_analysis.md` item 8) is not a prediction of this row.
