# The 32-stage line and its calibration ring — STATUS: see spec/unmet.csv (printed by every make test): channel_centre FAILS at ff/0 C 3.45 GHz (no code reaches it: +107.0 MHz, sim-ci), at ff/85 C 3.45 GHz (+38.7 MHz, sim-short session 5, schematic) and at every extracted corner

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

Session-3 findings that set this up (schematic view) (history: commit 3724290, `make sim-short` on the session-3 line; superseded):

| finding | before | after |
|---|---|---|
| ring transient step | 20 ps: ring period 3.2 % long at td = 70 ps (4831 vs 4679 ps), error shrinking with slower codes | 5 ps ring (within 0.4 % of 1-2 ps), 2 ps pulse (0.06 %) |
| window gate loading op/on directly | a stage with mask = 1 was 2.5 % slower (Miller through the NAND3): td depended on the mask pattern | two-inverter taps on op and on: mask-independent |
| unstarved tristate-inverter mux closing the ring | T_ring - 64 td_pulse = 208 ps at tt/27, 245 ps at ss/0, 165 ps at ff/85: kappa moved 0.4 % (16 MHz at 4.05 GHz) with the corner | stage 0 is a starved AOI22 (`galop_delay_cell_mux`): everything in the loop is starved; kappa = 1.005-1.010, tracking td |
| segment gaps | nbase 24, 4 um diodes, 4 um caps: 4.65 GHz at tt/27 fell between segment 2's fastest (115.3 ps) and segment 1's slowest (106.1 ps): +62 MHz | nbase 36, 8 um diodes (half the current per unit), 3.2 um caps, from a fit td = a_k + b_k/(nbase + code) |

## Row definitions (issue 15: `galop/metrics.py`, one per row, called by the line, pex-line and combiner benches)

The line's edge rows were blind to a line running at the wrong rate, and are mended:
- **edge30_error** = worst |(t_k - t_1) - (k-1) td_cal| / td_cal over edges k = 2..30 (edge 30 the last; edge 0 is
  the mux stage's, used by no pulse and not measured on the extracted line) and over runs. td_cal is what the
  calibration SETS: the SAR puts the ring on f_ch / 32 / kappa_reg (the target-count register), so
  td_cal = T_ring(code) / (64 kappa_reg) of the ring at the calibrated code (= 1/(2 f_est)). A Monte Carlo die is
  calibrated by its OWN ring (ring.ring_job with the die's mismatch seed): one DAC scales every stage, so the
  die after its SAR is the die at the nominal code scaled by td_cal / td_cal_die. Before, each die was judged
  against its own (t30 - t1)/29, zero at edge 30 by construction; pex_line used a typed-in 140 ps. The extracted
  bench has no ring calibration (its code search runs on the pulse) and uses the SAR's target 1/(2 f_ch).
- **dbbpsk_shift** = |mean(t_R1 - t_R0) - 1/(2 f_ch)| / (1/(2 f_ch)) on the R0/R1 toggle edges of the combiner's
  pulse plan (R0 = edges 1..2N, R1 = 2..2N+1, N = 10/10/12), against the CHANNEL's half period; each channel's
  nominal pulse and the Monte Carlo dies at the 4.05 GHz code. Before, it compared two mean spacings of nearly
  the same stages: a uniform 2x stage delay gave 0.000 %.
- edge_mismatch now pools the Monte Carlo dies only (seeds >= 1); the nominal die was pooled with them.
- Monte Carlo runs (5 ps step) are put on the 2 ps axis by the nominal 2 ps / 5 ps td ratio (0.99918 at tt/27 C
  code 167) before an absolute reference is applied: the 5 ps step's +0.08-0.4 % is numerical
  (history: commit f90e1a1, `make sim-ci`; not re-run).

**This build's CI form** (`make sim-ci`, tt/27 C, <!--fig json build/records/line32.json [row=edge_mismatch].mc_runs-->3<!--/fig--> Monte Carlo dies, the committed codes; `build/records/line32.json`):
edge30_error <!--fig rec edge30_error tt27 schematic bench=line32-->0.100<!--/fig--> td (nominal pulses <!--fig json build/line32/sar_line_ci.json cal[corner=tt,temp=27,channel_ghz=4.65].edge30_nominal_td-->0.003<!--/fig--> / <!--fig json build/line32/sar_line_ci.json cal[corner=tt,temp=27,channel_ghz=4.05].edge30_nominal_td-->0.003<!--/fig--> / <!--fig json build/line32/sar_line_ci.json cal[corner=tt,temp=27,channel_ghz=3.45].edge30_nominal_td-->0.003<!--/fig--> td at 4.65 / 4.05 / 3.45 GHz),
dbbpsk_shift <!--fig rec dbbpsk_shift tt27 schematic bench=line32-->0.46<!--/fig--> %, edge_mismatch <!--fig rec edge_mismatch tt27 schematic bench=line32-->1.89<!--/fig--> % (3 dies: indicative, the rows need 20);
planted fault: edge_mismatch <!--fig json build/faults/line_starve/build/records/line32.json [row=edge_mismatch].measured-->14.79<!--/fig--> %, edge30 <!--fig json build/faults/line_starve/build/records/line32.json [row=edge30_error].measured-->0.687<!--/fig--> td: caught.

Issue 15 with 8 dies (history: commit f90e1a1, `make sim-ci` with 8 dies; superseded): edge30_error 0.110 td (before: 0.088 td; the
nominal pulses 0.003 td at all three channels; 0.755 td if the dies were NOT recalibrated by their own rings:
their rings sit -1.71 .. +2.48 % from the nominal one, their pulses -1.77 .. +2.60 %: a common offset of the
whole die, far above what 29 independent stages average to, which the die's own SAR removes; the shared bias DAC
and mirrors are the suspects, not yet separated by `make mc-groups`),
dbbpsk_shift 0.67 % (before 0.32 %), edge_mismatch 1.895 % (before 1.787 % with the nominal die pooled). Planted
fault: edge30 0.685 td (before 0.655), mismatch 14.67 %: caught. Cost: the 8 + 3 die rings (Monte Carlo and
fault) are 11 ring runs, 91-127 s each on this loaded host (~1240 CPU-s).

This build's `make pex-short` (extracted, tt/27 C, 1 Monte Carlo die at the fastest code 63 = 3612 MHz since the TopMetal2 supply straps of 9cc0355
(3533 MHz before; docs/layout.md), where 4.05 and 4.65
GHz saturate): edge30_error <!--fig rec edge30_error tt27 extracted bench=line32_pex_short-->8.30<!--/fig--> td and dbbpsk_shift <!--fig rec dbbpsk_shift tt27 extracted bench=line32_pex_short-->28.78<!--/fig--> % against 4.65 GHz's 1/(2 f_ch), both FAIL (before
issue 15: 0.189 td and 0.29 %, blind to the line being 32 % too slow for that channel) (history: commit f90e1a1, `make pex-short`; superseded); edge_mismatch <!--fig rec edge_mismatch tt27 extracted bench=line32_pex_short-->1.480<!--/fig--> %.

## What the Monte Carlo in CI proves (issue 23, `galop/mc_dies.py`)

Issue 23: with the pulse and ring decks rendered WITHOUT the kit's mismatch sections, `make sim-ci` printed
edge_mismatch 0.078 % and edge30_error 0.0035 td as "PASS~" beside their indicative listings and CI stayed green.
Reproduced here (17 Dec, a temporary local edit of `galop.pdk.model_libs`, not committed): 0.07783 % and 0.003458 td,
the dies' rings +0.00 % from the nominal ring. Two mends:

1. The sign that the dies differ, for the pulses and the rings, check `mc_dies:line32_<corner>` (scope item
   `mc_dies_line32_ci`, not listed). Pulses: each die's 29 stage delays (edges 1..30) in units of its mean, minus
   the nominal die's (the seed-0 run of the same deck at the Monte Carlo step, which the bench already runs for its
   step scale), RMS over the stages; also every pair of dies (/sqrt 2). The floor is sigma_P sqrt(chi2_28^-1(1e-4)
   / 29) = 0.532 x 0.886 % = 0.471 %, sigma_P the hand analysis's Pelgrom estimate (item 5): a die WITH that sigma
   falls below it with probability 1e-4; with the measured ~1.9 % the chance is ~1e-12. Rings: each die's period
   against the table's nominal ring at the code (same step) and the other dies, floor 1.25e-4 x sigma_P / 8 (64
   stage traversals, local mismatch only; the shared bias DAC moves the rings by -1.7..+2.5 %, far above it).
   | tt/27 C, code 167, 3 dies | pulse: smallest / median RMS | ring: smallest / median |
   |---|---|---|
   | with the kit's mismatch | 1.554 / 1.97 % (floor 0.471): PASS | 0.251 / 1.52 % (floor 1.4e-5): PASS |
   | decks without the mismatch sections | 0 / 0 %: FAIL, `line32 ci: ... NOT on the list: check mc_dies:line32_tt27`, exit 1 | 0 / 0 %: FAIL |
   Cost: none in simulation (the nominal Monte Carlo-step run and the rings already ran); the sign is ~0.1 s.
2. The short Monte Carlo held against the specification: a FAIL on 3 dies is a FAIL, and the list's
   "(indicative)" entries (edge_mismatch 1.787 %, edge30_error 0.08755 td at tt27) now hold only the indicative
   status: a Monte Carlo row's entry holds a FAIL only when its best figure itself fails the row, so a FAIL of
   those cells fails CI until the list gives the FAIL figure (`galop.unmet.holds_fail`; for edge30_error, the
   worst over seeds 1..3 cannot exceed the worst over the sign-off's seeds 1..20).
Not proven by CI: a PASS of either Monte Carlo row (3 dies where 20 are needed; ss/0 and ff/85 only in sim-short).

The extracted line (`make pex-short`, 1 die at code 63): with the mismatch the die differs from the nominal
extracted die by 1.444 % RMS in this build (1.451 % before the TopMetal2 straps; PASS), without it by 0 (FAIL,
exit 1). Before the straps the extracted NOMINAL die (no mismatch at all) had a stage-to-stage spread of 1.447 %,
a near-linear ramp of the stage delay along the line from -3.1 % (stage 1) to +2.1 % (stage 29) of the mean (the
schematic's nominal die: 0.079 %), so 1.45 of pex-short's 1.83 % edge_mismatch was systematic
(history: commit f0b554b, `make pex-short`; superseded). Session 10 found the cause, the supply IR drop along the line (shorting
every supply resistor in the extracted netlist removed the ramp; shorting the bias rails' did not), and the line
now carries a TopMetal2 strap over each Metal4 supply strap: the ramp fell from 4.9 % to 0.3 % over 29 stages
(docs/layout.md, attempt 13).

## Results (`make sim-short`, session 5, schematic)

(history: commit e870707, `make sim-short`; superseded)
Two runs this session. **Run 1** (session 4's taps, late = on<k+2>, NAND3 PMOS 0.5 um) passed all five rows
at the three corners (centre 9.6/3.6/20.1 MHz, step 23.2/20.8/26.5 MHz, mismatch 1.66/1.59/1.70 %, edge30
0.116/0.092/0.133 td, DB-BPSK 0.26/0.20/0.23 % at tt27/ss0/ff85), but its windows were 8-29 ps too LONG
and the combiners lost toggles at 4.05/4.65 GHz (see the window-gate section below). **Run 2** is the line
as committed (late = op<k+2> through one inverter, NAND3 PMOS 1.5 um, balanced combiner trees); 64 min on
6 workers (ring + SAR 50 min: the SAR chains are sequential, ff/85 3.45 GHz took 32 ring runs of ~65 s;
52 pulse runs in 14.5 min):

kappa (tt/27 C, the target-count register; this build's `make sim-ci` reads the committed ones): 3.45 GHz <!--fig json build/line32/sar_line_ci.json kappa.{3.45}-->0.9856<!--/fig-->, 4.05 GHz <!--fig json build/line32/sar_line_ci.json kappa.{4.05}-->0.9892<!--/fig-->, 4.65 GHz <!--fig json build/line32/sar_line_ci.json kappa.{4.65}-->1.0011<!--/fig-->
(run 2 found 1.0016 at 4.65 GHz; history: commit e870707, `make sim-short`; superseded).

| corner | 3.45 GHz code / centre error / step | 4.05 GHz | 4.65 GHz |
|---|---|---|---|
| tt/27 (this build, `make sim-ci`) | <!--fig json build/line32/sar_line_ci.json cal[corner=tt,temp=27,channel_ghz=3.45].code-->237<!--/fig--> / <!--fig json build/line32/sar_line_ci.json cal[corner=tt,temp=27,channel_ghz=3.45].error_mhz-->+1.0<!--/fig--> / <!--fig json build/line32/sar_line_ci.json cal[corner=tt,temp=27,channel_ghz=3.45].step_mhz-->11.6<!--/fig--> MHz | <!--fig json build/line32/sar_line_ci.json cal[corner=tt,temp=27,channel_ghz=4.05].code-->167<!--/fig--> / <!--fig json build/line32/sar_line_ci.json cal[corner=tt,temp=27,channel_ghz=4.05].error_mhz-->+5.0<!--/fig--> / <!--fig json build/line32/sar_line_ci.json cal[corner=tt,temp=27,channel_ghz=4.05].step_mhz-->14.1<!--/fig--> | <!--fig json build/line32/sar_line_ci.json cal[corner=tt,temp=27,channel_ghz=4.65].code-->83<!--/fig--> / <!--fig json build/line32/sar_line_ci.json cal[corner=tt,temp=27,channel_ghz=4.65].error_mhz-->+2.8<!--/fig--> / <!--fig json build/line32/sar_line_ci.json cal[corner=tt,temp=27,channel_ghz=4.65].step_mhz-->22.2<!--/fig--> |
| ss/0 (run 2) | 177 / -7.0 / 10.1 | 100 / +7.0 / 13.3 | 18 / +9.8 / 20.1 |
| ff/85 (run 2) | 206 / **+38.7** / 25.3 | 241 / +0.1 / 13.6 | 162 / -18.4 / 19.2 |
ss/0 and ff/85: run 2 (history: commit e870707, `make sim-short`; not re-run).

Run 2's Monte Carlo, before issue 15's row definitions (history: commit e870707, `make sim-short`; superseded):
| corner | edge_mismatch sigma (limit 2 %) | edge30 error (limit 0.25 td) | DB-BPSK shift (limit 10 %) | MC runs |
|---|---|---|---|---|
| tt/27 | 1.76 % PASS | 0.116 td PASS | 0.32 % PASS | 20 |
| ss/0 | 1.72 % PASS | 0.098 td PASS | 0.28 % PASS | 10 |
| ff/85 | 1.77 % PASS | 0.126 td PASS | 0.31 % PASS | 10 |

(history: commit e870707, `make sim-short`; superseded)
freq_step PASS everywhere (worst 25.3 MHz, limit 50). Planted fault (stage 10's starve devices at half
width): mismatch 14.8 %, edge30 0.66 td: caught. No Monte Carlo seed failed its operating point.

(history: commit e870707, `make sim-short` and ring/pulse probes; not re-run)
**Why channel_centre fails at ff/85 C 3.45 GHz (measured):** the SAR reaches the ring target (ring estimate
3454.0 MHz) but the pulse runs at 3488.7 MHz: the ring-to-pulse ratio kappa = T_ring / (64 td_pulse) is 1 %
higher at ff/85 C than the tt/27 C value in the target-count register. The ring times both edge directions
of every stage, the pulse only the launched one (op rising); the taps on op are NMOS-strong (low threshold),
so they switch, and load op through their Miller capacitance, early in a rising ramp and late in a falling
one: op rises slower than it falls, by an amount that moves with the corner. Run 1 had one NMOS-strong tap
on op and a PMOS-strong one on on; run 2 has two NMOS-strong taps on op and none on on. Probe (ring and
pulse at the same code, tt/27 C vs ff/85 C; kappa at 3.45 GHz codes 237/206, 4.65 GHz codes 83/162):

| on-node dummy / late inverter | kappa 3.45 GHz tt -> ff | kappa 4.65 GHz tt -> ff | pulse td at code 83, tt |
|---|---|---|---|
| none / 3.6/0.3 (committed) | 0.9856 -> 0.9955 (1.0 %) | 1.0011 -> 0.9955 (0.56 %) | 107.5 ps |
| 0.3/3.6 PMOS-strong / 3.6/0.3 | 0.9871 -> 0.9903 (0.32 %) | 0.9952 -> 0.9909 (0.43 %) | 114.7 |
| none / 1.2/2.4 | 0.9466 (ring run suspect, not re-run) -> 1.0016 | 1.0057 -> 1.0013 | 106.0 |
| 1.2/2.4 / 1.2/2.4 | 0.9937 -> 0.9987 (0.50 %) | 1.0024 -> 0.9994 (0.30 %) | 113.1 |
| 3.6/0.3 NMOS-strong / 3.6/0.3 | 0.9939 -> 0.9990 (0.51 %) | 1.0039 -> 1.0002 (0.37 %) | 114.5 |
| 7.2/0.6 NMOS-strong / 3.6/0.3 | 1.0019 -> 1.0029 (0.10 %) | 1.0075 -> 1.0052 (0.23 %) | 121.8 |

(history: commit e870707, `ngspice -b` on probe decks by hand; not re-run)
Only the last (on loaded exactly as op: two NMOS-strong inputs) brings the drift near 0.1-0.2 %, and it is
13 % slower, which costs the ss/0 C 4.65 GHz reach: the DAC and caps would need a re-fit (`make
segment-fit`) and `make sim-short` again. A 0.3-0.5 % drift is 10-23 MHz at these channels, on top of the
quantisation (half a 20-25 MHz step): the 25 MHz row has no room for it. Not done this session.

(history: commit e870707, `make mc-groups`; not re-run)
How edge_mismatch was brought under 2 % (session 4, `make mc-groups`: Monte Carlo with the kit's mismatch
on ONE device group of the stages at a time, `mm_ok=0` on the others): with 0.3/0.6 um taps the 5.2 %
sigma was tap1 4.45 % (+) inverters 1.90 (+) tap2 1.08 (+) NAND 0.89 (+) cap switches 0.67 (+) starve
0.23 (+) caps 0.18. The first tap inverter switches on the starved stage's slow edge, so its threshold
offset over that slope is edge time. op RISES at a line edge: its first tap is NMOS-strong (3.6/0.3 um),
the second PMOS-strong; the late input (session 5: op<k+2> through one inverter of the same size, see
below) reads the same kind of edge. The remaining largest term is
the inverters' dL (2 nm sigma on every device, 1.5 % of L at 0.13 um). Numbers per candidate in
`galop/sizing.py`.

(history: commit e870707, `make segment-fit`; not re-run)
The re-fit after the taps slowed the stage (`make segment-fit`: ring at codes 0, 16, 63 of every segment,
fit td = a_k + b_k/(nbase + code), scan of nbase x unit current x cap area): session 4's nbase 54, 4/8 um
diodes, 3.45 um caps left 3.45 GHz at ff/85 C out of reach (slowest code 143.7 ps, +28.7 MHz). The scan
with a 4 % slow-end and 7 % fast-end margin chose nbase 56, 5/10 um diodes, 3.36 um caps (modelled ff/85
slowest 152.6 ps, ss/0 fastest 94.5 ps); the line then landed as in the table above.

## The window gate and the combiners (session 5)

(history: commit e870707, `make combiner-sim-short` with sizing probes; superseded)
The window edge<k> = NAND3(mask<k>, opd<k>, lated<k>) must last 2 td for the combiners to OR windows into a
clean square wave. Session 4's skewed taps (on `op` and, mirror-skewed, on `on<k+2>`) made the windows 8-29
ps LONG, varying with the code, and the combiners (skewed for the old line's 14-50 ps SHORT windows) lost
toggles at 4.05 and 4.65 GHz (12/20, 14/24). Two changes, both measured:
- `late` = op<k+2> through ONE inverter (the combiner helper's proposal, docs/combiner.md): both window ends
  are now read on a rising op by the same NMOS-strong inverter, so the window offset no longer depends on
  how far on leads op (which moves with the cap segment);
- the NAND3's PMOS (which ends the window when lated falls) 0.5 -> 1.5 um: start minus end offset at codes
  81/233 (tt/27 C, 3 fF) -47.6/-46.3 ps at 0.5 um, +8.9/+9.0 ps at 1.5 um (galop/sizing.py), i.e. the
  window is 9 ps short at every code, what the balanced combiner trees (TREE_BALANCED, now the combiner's
  sizing) were made for. combiner-sim-short on the previous codes: 20/20, 20/20, 24/24 toggles, window 9.2
  ps short at all three channels, combiner offset +1.6/+2.5/+3.3 MHz against an ideal burst at the line rate.

## How the CI form works

`make sim-ci` (in `make test`; its misses stand on spec/unmet.csv) re-simulates only committed SAR codes
(`tests/cases/line_cal_codes.csv`) and their starve neighbours: a code that is no longer the SAR's local answer
fails with "run make sim-short line-codes" (a design change since the codes were committed).
- tt/27 C whole: the three channels' codes and neighbours, their nominal pulses, 3 Monte Carlo dies at the 4.05 GHz
  code each calibrated by its own ring (fewer than the row's 20: a pass is indicative), the planted fault on the
  nominal die. ss/0 and ff/85 C (`make sim-short`) are listed as not run in CI (the 60-minute budget).
- the tuning range's ends at the corners where they are worst (issue 24; `END_PAIRS` in galop/line_bench.py):
  ff/0 C for the slow end (3.45 GHz: the fast corner's strongest starve current against the cap bank's largest
  load) and ss/85 C for the fast end (4.65 GHz). For each, the committed code of the SAR at that corner (`make
  line-end-codes`, or `make sim-short`, which runs these pairs too), its starve neighbours, and when the code is
  a range end (3:0 = 192 the slowest, 0:63 = 63 the fastest) with the channel beyond it, the next cap segment's
  same end (128, 127) which must lie on the far side (else the range end is not where the SAR assumes: an error);
  then the code's nominal pulse: channel_centre, freq_step, edge30_error (nominal, against the ring calibration's
  td_cal) and dbbpsk_shift of that ONE channel. A figure that fails is recorded (the row is the worst over three
  channels, so it fails at least by that); a pass is printed and not recorded (one channel does not prove the
  row; its cell stays on the list with the figure in the note). No Monte Carlo runs there (edge_mismatch stays
  listed). The same code serves any corner and channel put in `END_PAIRS`.

Measured by `make sim-ci` (17 Dec, GALOP_JOBS=2 on the shared host at load ~25; the two FAILs are tagged and re-checked by every `make test`, the rest (history: commit e8d101c, `make sim-ci`; not re-run):

| pair | code | ring estimate (32 kappa f_ring) | pulse centre | error (limit +/-25) | step (limit 50) | edge30 nominal (limit 0.25) | DB-BPSK (limit 10) |
|---|---|---|---|---|---|---|---|
| ff/0 C 3.45 GHz | 192 (3:0, slowest; 193: 3547.0, next segment's 128: 4238.0 MHz) | 3513.4 MHz | 3557.0 MHz | **+<!--fig rec channel_centre ff0 schematic-->107.0<!--/fig--> MHz FAIL** (margin -82.0) | 33.7 MHz | **<!--fig rec edge30_error ff0 schematic-->0.3554<!--/fig--> td FAIL** (margin -0.105) | 3.007 % |
| ss/85 C 4.65 GHz | 42 (0:42; 41: 4637.5, 43: 4662.5 MHz) | 4650.1 MHz | 4656.6 MHz | +6.6 MHz (margin 18.4) | 12.6 MHz | 0.0403 td | 0.131 % |

tt/27 C in the same run: centre +5.0/+1.0/+2.8 MHz (4.05/3.45/4.65 GHz), step 22.2 MHz, edge_mismatch 1.891 %
(3 dies), edge30 0.0996 td, DB-BPSK 0.465 %; fault caught (14.79 %, 0.685 td).

**Which code is slowest at ff/0 C** (the SAR's 32 ring runs, `make line-end-codes`, build/line32/ring_line_end.csv,
f_RF = 32 f_ring): the starve-0 codes of the four cap segments 0, 64, 128, 192 give 6400, 5267, 4300, 3565 MHz, and
inside segment 3 the ring rises with the starve code (192, 193, 194, 196, 200, 208, 224, 255: 3565 ... 4676 MHz):
192 = 3:0 is the slowest code, as docs/hand_analysis.md names it, and the SAR's answer.

**Why no code reaches 3.45 GHz at ff/0 C** (two causes, each alone past the window): (1) the range: at starve
code 0 the stage runs on the DAC's base legs alone (nbase 56), whose current is largest at ff/0 C, against the
cap bank's largest setting; the ring estimate at code 192 is 3513.4 MHz, 38 MHz above 3475 MHz. A fit of segment
3 at ff/0 C to this build's ring runs (td = a + b/(nbase + s): a 77.1 ps, b 3507 ps; the starved part is 62.6 of
140.3 ps) says nbase 52 would add ~4.8 ps at code 192 while ss/85 C's fastest code moves 4859 -> 4822 MHz
(32 f_ring; still above 4650). (2) the ring-to-pulse ratio: the pulse at code 192 runs 1.24 % faster than the
tt/27 C register kappa predicts (3557.0 vs 3513.4 MHz), as it did at ff/85 C (1.0 %, above); that alone is
+44 MHz, so a wider range would still leave the SAR's code ~40 MHz off at ff/0 C. The same drift makes the
nominal edge30_error 0.355 td (29 edges x 1.24 % against the calibration's td_cal). What it would take: the
range widened (nbase or the top cap segment, `make segment-fit`, `make sim-short`) AND the drift removed (the
on-node loading probe above: 0.1-0.2 % at a 13 % speed cost) or the stage replaced (issue 14's stage: extracted
chain slowest 164.6 ps at ff/0 C; the line rebuild is issue 16). Neither was made or measured here.

Cost of the range ends in `make test`: 6 ring runs (192, 193, 128 at ff/0 C; 41, 42, 43 at ss/85 C) and 2 nominal
pulses, measured alone under `/usr/bin/time` on 2 workers: 357.6 CPU-s (user 355.5 + sys 2.1), 298 s wall. The
whole `make sim-ci` with them: 1129.9 CPU-s, 1003 s wall on 2 workers (host load 13-26 from other runs; session
8's README figure for the tt/27 C form alone was 1354 CPU-s on its host).
The full table (`make sim`, 256 codes x 15 corners) was not run: at the measured ~65 s per ring run it is
about 3840 x 65 s / 8 workers = 8.7 h on this machine.

## Kit/tool notes (sessions 3-5)

- (history: commit e870707, `make sim-short` timed; not re-run)
  Session 5: a pulse run's operating point took 48 s with the default solver (dynamic gmin stepping, the
  nodeset notwithstanding) and 15 s with `.option klu`, with identical edge times; KLU is now first and
  the default solver the fallback (either has rescued a run the other failed). For the ring deck KLU saved
  only 9 % (62 vs 68 s): not changed.

- (history: commit 3724290, `make sim-short`; not re-run)
  ngspice `.option autostop` ends the ring transient when its `.meas` are done (40 % shorter runs).
- The pulse bench's operating point failed (NaN on every node) at ss/0 C code 63 without a `.nodeset` of
  the quiet line; with `.option klu` it converged but a transient then failed at its last time point.
- A Monte Carlo sample (ss/0 C seed 10) gives a NaN operating point that no solver option fixes: listed
  and excluded by the bench; more than 10 % such seeds fail the bench.
- The hand analysis's 12-stage ring (10 ps step, an extra inverter in the loop) shows 1-2 ps gaps between
  segments at sf corners, tt/85 and ss/85 (at ss/85 C it lies at 4.05 GHz); the line at those corners is
  only simulated by `make sim` (full form), not run this session.
