# The 32-stage line and its calibration ring (issue 3) — STATUS: 4 of 5 rows PASS; edge_mismatch FAILS

Templates: `cells/delay_cell/delay_cell.sp.j2` (stage, and the stage-0 mux variant), `cells/starve_bias/`
(6b DAC + mirrors), `cells/line32/line32.sp.j2` (32 stages + 2 dummies). Sizes and their reasons:
`galop/sizing.py`. Benches: `galop/line_bench.py` (`make sim-ci`, `sim-short`, `sim`, `mc N=500`).
Plots: `cells/line32/f_vs_code_short.png` (f_RF = 32 f_ring per corner, the codes the short form ran),
`cells/line32/mc_hist_short.png` (stage-delay deviation, 20 Monte Carlo runs at tt/27 C).

## Calibration: what the ring measures and what the SAR targets

The channel centre is judged on the **pulse**: 1 / (2 x mean spacing of edges 1..30) of a nominal
pulse-mode run at the calibrated code (2 ps step). The ring is what the chip can count; the SAR (the rule
of `galop/sar.py`, mirrored by `rtl/sar_cal.v`) targets f_ring = f_ch / 32 / kappa_ch with
kappa_ch = T_ring / (64 td_pulse), characterised once per channel at tt/27 C (the target-count register).

Session-3 findings that set this up (all measured in this build, schematic view):

| finding | before | after |
|---|---|---|
| ring transient step | 20 ps: ring period 3.2 % long at td = 70 ps (4831 vs 4679 ps), error shrinking with slower codes | 5 ps ring (within 0.4 % of 1-2 ps), 2 ps pulse (0.06 %) |
| window gate loading op/on directly | a stage with mask = 1 was 2.5 % slower (Miller through the NAND3): td depended on the mask pattern | two-inverter taps on op and on: mask-independent |
| unstarved tristate-inverter mux closing the ring | T_ring - 64 td_pulse = 208 ps at tt/27, 245 ps at ss/0, 165 ps at ff/85: kappa moved 0.4 % (16 MHz at 4.05 GHz) with the corner | stage 0 is a starved AOI22 (`galop_delay_cell_mux`): everything in the loop is starved; kappa = 1.005-1.010, tracking td |
| segment gaps | nbase 24, 4 um diodes, 4 um caps: 4.65 GHz at tt/27 fell between segment 2's fastest (115.3 ps) and segment 1's slowest (106.1 ps): +62 MHz | nbase 36, 8 um diodes (half the current per unit), 3.2 um caps, from a fit td = a_k + b_k/(nbase + code) |

## Results (`make sim-short`, this build, schematic)

kappa (tt/27 C): 3.45 GHz 1.0074, 4.05 GHz 1.0062, 4.65 GHz 1.0101.

| corner | 3.45 GHz code / centre error / step | 4.05 GHz | 4.65 GHz |
|---|---|---|---|
| tt/27 | 138 / +5.0 / 33.9 MHz | 168 / +1.5 / 14.1 | 74 / +1.4 / 34.3 |
| ss/0 | 184 / -5.0 / 8.6 | 88 / +16.6 / 19.8 | 5 / -2.3 / 35.1 |
| ff/85 | 214 / -2.4 / 26.3 | 255 / -9.5 / 9.6 | 154 / **-21.8** / 24.1 |

Limits: channel_centre |error| <= 25 MHz (PASS everywhere, worst margin 3.2 MHz at ff/85 4.65 GHz: the
quantisation of a 24 MHz step plus the residual corner dependence of kappa), freq_step <= 50 MHz (PASS,
worst 35.1 MHz). The RTL SAR on the same table converges 9/9 within 10.7 MHz (`make digital-rtl`).

| corner | edge_mismatch sigma (limit 2 %) | edge30 error (limit 0.25 td) | DB-BPSK shift (limit 10 %) | MC runs |
|---|---|---|---|---|
| tt/27 | **5.39 % FAIL** | 0.222 td PASS | 0.63 % PASS | 20 |
| ss/0 | **5.54 % FAIL** | 0.197 td PASS | 0.54 % PASS | 9 (seed 10: NaN operating point, excluded) |
| ff/85 | **4.22 % FAIL** | 0.199 td PASS | 0.34 % PASS | 10 |

edge30 is judged per die against its own calibrated td ((t30 - t1)/29: its ring fixes its total, so the
error is a bridge, hand analysis item 5). The bench first used the nominal run's td for every Monte Carlo
die and reported 0.42-0.75 td: that charged each die's mean mismatch, which its own calibration removes,
29 times. Planted fault (stage 10's starve devices at half width, tt/27 C, 4.05 GHz code, nominal + 3
seeds): mismatch 17.4 %, edge30 0.69 td: both rows fail, caught.

Why the mismatch rows fail (measured): the nominal pulse's stage delays are flat (0.18 % spread); under
Monte Carlo consecutive stage delays are anti-correlated (113.2 then 130.2 ps): the random part sits in
the edge TIMES, not in the stages. The edge passes op -> a minimum inverter (0.3/0.6 um, L 0.13) -> an
inverter -> the NAND3; the first inverter switches on the starved stage's slow edge, so its threshold
mismatch (about 25 mV sigma at W*L = 0.04 um2) becomes ~2-4 ps of edge offset. Next step (probe in
progress at the end of session 3): larger first tap inverters (0.6/1.2 um at L 0.26 um makes the stage
~12 % slower, so the cap/DAC sizing and the committed codes must be redone), or a faster edge into the
taps (a sharpening stage shared by the tap and the window gate).

## How the CI form works

`make sim-ci` (not yet in `make test`, because the mismatch rows fail) re-simulates only the committed
codes (`tests/cases/line_cal_codes.csv`, written by `make sim-short line-codes`) and their segment
neighbours at tt/27, ss/0, ff/85; a code that is no longer the SAR's local answer fails with "run
make sim-short line-codes" (a design change since the codes were committed). Pulses, 20 Monte Carlo runs
at tt (5 at ss/ff) and the planted fault follow at those codes.

## Kit/tool notes (this session)

- ngspice `.option autostop` ends the ring transient when its `.meas` are done (40 % shorter runs).
- The pulse bench's operating point failed (NaN on every node) at ss/0 C code 63 without a `.nodeset` of
  the quiet line; with `.option klu` it converged but a transient then failed at its last time point.
- A Monte Carlo sample (ss/0 C seed 10) gives a NaN operating point that no solver option fixes: listed
  and excluded by the bench; more than 10 % such seeds fail the bench.
- The hand analysis's 12-stage ring (10 ps step, an extra inverter in the loop) shows 1-2 ps gaps between
  segments at sf corners, tt/85 and ss/85 (at ss/85 C it lies at 4.05 GHz); the line at those corners is
  only simulated by `make sim` (full form), not run this session.
