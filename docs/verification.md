# Verification: every reported figure against a second, independent measurement (issue 15)

A limit catches a figure that is too large or too small; it does not catch a figure that is wrong. A ring period
taken from a rising to a falling crossing, a supply current with ngspice's sign, the minimum over corners taken
where the typical value was meant, a factor of 2 in a definition: each gives a plausible number that can pass.
So each reported figure gets a second measurement, by another method and where possible another simulation,
and the two must agree within a tolerance that is small against those errors and large against the two methods'
known, measured difference.

`make crosscheck` (`galop/crosscheck.py`, in `make test` and `make`; unit tests `tests/test_crosscheck.py`) runs
the pairs marked **built**. The first figure is read from the bench's own output under `build/` (in `make test`
the CI forms run first; alone, a missing output makes the module run the bench's target and say so); the second
is simulated by the module itself from the project's templates (`cells/*`, rendered through `galop.netlist`,
`galop.pdk`, `galop.ngspice`) in `build/crosscheck/<form>/`, at tt/27 C. Each pair writes a check record
`crosscheck:<pair>`, and the run exits 1 on a disagreement that `spec/unmet.csv` does not hold.

For each pair, the tests build synthetic inputs whose answer is known and show that the true case PASSES and that
each of the four errors FAILS the comparison, made concrete for the figure as a bench would get it wrong (the
"caught" column), and that the comparison passes just inside its tolerance and fails just past it, both sides.

## The table

Status: **built** = runs in `make crosscheck` (CI) with a unit test; **not built** = the reason is given.
"this build" = the CI pairs' figures, checked against `build/crosscheck/ci/crosscheck.json` of every `make test`
by `galop.docs_check` (the benches' CI outputs: line `sim-ci`, `combiner-sim-short`, `driver-sim-short`).
(history: commit c98592b, `make crosscheck-full --form ci`; not re-run) for the full-form pairs:
**built (full form)** = runs in `make crosscheck-full` (`galop/crosscheck_full.py`, in `make` only: too costly for CI;
unit tests `tests/test_crosscheck_full.py`), check records `crosscheck:<pair>` of `spec/scope.csv` figure_crosschecks_full;
measured on 17 Dec at tt/27 C with `--form ci` (first figures from the CI benches' outputs of that day: `sim-ci`,
`driver-sim-short`, `driver-pex-short`, `stage-sim-short`'s range; the full benches were not run), second figures
simulated in `build/crosscheck/ci_full/`.

| figure (row / bench figure) | reported by | second method | tolerance | caught (x2 / edge / sense / min for max) | status, this build |
|---|---|---|---|---|---|
| ring frequency: f_RF the ring count predicts, 32 kappa f_ring at a calibrated code | line ring bench (`galop.ring`, `build/line32/ring_line_ci.csv`; kappa = the target-count register, `sar_line_ci.json` = `tests/cases/line_cal_codes.csv`) | the line in pulse mode at that code (`cells/line32/tb_pulse.sp.j2`, simulated here): 1/(2 td_pulse), td_pulse = mean spacing of edges 1..30 | 0.25 % of f (8.6 MHz at 3.45 GHz) | ring period over half the loop (x2, 100 %); op1 rise-to-FALL taken as the period (x2); kappa applied inverted, 32 f_ring / kappa (2.9 % at 3.45 GHz, where kappa = 0.9856 is furthest from 1: why this channel); the register's extreme kappa over channels for this channel's (1.6 %); also the pulse td over every other edge (x2) | **built** `crosscheck:ring_frequency`: <!--fig json build/crosscheck/ci/crosscheck.json pairs[name=ring_frequency].a-->3450.99<!--/fig--> vs <!--fig json build/crosscheck/ci/crosscheck.json pairs[name=ring_frequency].b-->3450.99<!--/fig--> MHz, diff <!--fig json build/crosscheck/ci/crosscheck.json pairs[name=ring_frequency].diff-->-0.0005<!--/fig--> MHz (3.45 GHz, code 237) |
| channel_centre (line32, schematic): 1/(2 x mean spacing of edges 1..30) | line bench (`sar_line_ci.json`) | FFT centre of the channel's pulse, line + combiners + XOR (`cells/combiner/tb_pulse.sp.j2`, simulated here; `galop.combiner_bench.spectrum`), against the line's rate put through the same estimator on an ideal square burst of the same toggle count (`ideal_centre_mhz`: a finite burst's -10 dB midpoint sits ~5 MHz below its edge rate) | 12.5 MHz (half the row) | edge times at 2 td (x2, f/2); spacing of like (rising) toggles = a full period (f/2); error sign flipped, f_ch - err for f_ch + err (moves the figure by 2 err: caught when err > 6.25 MHz; below that the row's |err| verdict is the same); another channel's centre, the min over channels (>= 600 MHz) | **built** `crosscheck:channel_centre`: <!--fig json build/crosscheck/ci/crosscheck.json pairs[name=channel_centre].a-->4646.99<!--/fig--> vs <!--fig json build/crosscheck/ci/crosscheck.json pairs[name=channel_centre].b-->4638.72<!--/fig--> MHz, diff <!--fig json build/crosscheck/ci/crosscheck.json pairs[name=channel_centre].diff-->+8.3<!--/fig--> MHz (4.65 GHz, code 83; see "What the centre pair found") |
| channel_centre (combiner): FFT centre of the transistor-level pulse | combiner bench (`build/combiner/centre.json`) | the edge rate of the pulse's own windows (`galop.combiner_bench.line_rate`) in the simulation above, through the ideal-burst estimator | 12.5 MHz | the same four, on the FFT side (an FFT centre at f/2 in the tests) | **built** `crosscheck:channel_centre_combiner`: <!--fig json build/crosscheck/ci/crosscheck.json pairs[name=channel_centre_combiner].a-->4638.72<!--/fig--> vs <!--fig json build/crosscheck/ci/crosscheck.json pairs[name=channel_centre_combiner].b-->4636.07<!--/fig--> MHz, diff <!--fig json build/crosscheck/ci/crosscheck.json pairs[name=channel_centre_combiner].diff-->+2.6<!--/fig--> MHz |
| dbbpsk_shift: R1 - R0 shift against 1/(2 f_ch) | line bench on its edges (`pulse_line_ci.json`) and combiner bench on the XOR toggles (`centre.json`): two benches, two simulations | each other (no simulation here) | 2 % of 1/(2 f_ch) (2.15 ps at 4.65 GHz; a fifth of the row) | R1 two stages after R0 (x2); toggles paired off by one (shift ~ 0); R0 - R1 (sign); the lowest channel's shift for this one (35 %) | **built** `crosscheck:dbbpsk_shift`: <!--fig json build/crosscheck/ci/crosscheck.json pairs[name=dbbpsk_shift].a-->107.472<!--/fig--> vs <!--fig json build/crosscheck/ci/crosscheck.json pairs[name=dbbpsk_shift].b-->107.356<!--/fig--> ps, diff <!--fig json build/crosscheck/ci/crosscheck.json pairs[name=dbbpsk_shift].diff-->+0.12<!--/fig--> ps (4.65 GHz) |
| peak_output (driver, schematic): the smaller of max - min and the peak-to-peak at f_ch of the load voltage, gain 7 (the pair compares max - min) | driver bench (`build/driver/gain_short.json`; the row = the lowest channel) | the same deck (`cells/driver/tb_gain.sp.j2`, gain 7 only, 1 ps step against the bench's 2 ps) analysed in frequency: Fourier lines at k f_ch (k = 1..15) over the whole periods of the burst's steady part, the periodic wave rebuilt from them, its peak-to-peak; and the fundamental's bound \|Vpp - 2\|A1\|\| <= 2 sum_k>=2 \|A_k\| must hold | 2 % | amplitude reported as Vpp (x2); the 0.5 ns settling counted from the burst's END edge (the ring-down); min - max (sign); the lowest gain setting for gain 7, and min - min | **built** `crosscheck:peak_output`: <!--fig json build/crosscheck/ci/crosscheck.json pairs[name=peak_output].a-->399.63<!--/fig--> vs <!--fig json build/crosscheck/ci/crosscheck.json pairs[name=peak_output].b-->399.76<!--/fig--> mVpp, diff <!--fig json build/crosscheck/ci/crosscheck.json pairs[name=peak_output].diff-->-0.13<!--/fig--> (4.65 GHz); 2\|A1\| = 414.3 mV, harmonic bound 78.9 mV holds (the last two: history: commit f90e1a1, `make crosscheck`; not re-run) |
| standby_leakage, the driver's share: supply current at rest, standby, DC operating point | driver bench (`build/driver/leakage.json`) | the same deck (`cells/driver/tb_leak.sp.j2`, the kit pad included) powered up from zero in standby (uic, gear) and the supply currents averaged over 100-200 us of simulated time (the 50-100 us average is reported: settled?) | 2 % | both supplies counted twice (x2); ngspice's sign, i(VDD) without the minus; standby taken the wrong way (the active idle current, 1.55x); the smallest (ss/0) or largest (ff/85) reported corner for tt/27; and an average taken before the stack nodes settled (the second method's own error) | **built** `crosscheck:standby_leakage`: <!--fig json build/crosscheck/ci/crosscheck.json pairs[name=standby_leakage].a-->9.8698<!--/fig--> vs <!--fig json build/crosscheck/ci/crosscheck.json pairs[name=standby_leakage].b-->9.8698<!--/fig--> nA, diff <!--fig json build/crosscheck/ci/crosscheck.json pairs[name=standby_leakage].diff-->+5.9e-6<!--/fig--> nA (50-100 us: 9.2389: settled) |
| freq_step (line32): 32 kappa f_ring at the code's starve neighbours, the row = the largest over channels | line bench (ring table; `sar_line_*.json` step_mhz) | 1/(2 td_pulse) of pulse-mode runs at each channel's code and its starve neighbours (9 line pulses, `cells/line32/tb_pulse.sp.j2`), the step taken the same way (`galop.metrics.freq_step_mhz`) | 20 % of the ring step, each channel and the row | neighbour's neighbour (x2: 100 %); td over every other edge (f and the step halve: 50 %); signed step, the slower neighbour's (sign); the smallest channel's step for the row (11.6 for 22.2 MHz: 48 %) | (history: commit c98592b, `make crosscheck-full`; not re-run) **built** (full form, `make crosscheck-full`) `crosscheck:freq_step`: 22.21 vs 19.98 MHz, diff +2.24 MHz (+11.2 %; row at 4.65 GHz code 83); 3.45 GHz 11.63 vs 11.24, 4.05 GHz 14.08 vs 13.26 MHz |
| edge_mismatch (line32, Monte Carlo) | line bench, MC dies | per-stage delay sigma with the kit's mismatch applied stage by stage (one stage's devices per seed, the others nominal, in a ring or the chain: each seed gives that stage's delay), against the pulse Monte Carlo's pooled sigma | factor sqrt 2 on the ratio of the two sigmas | x2 (a factor 2 in sigma) | **not built** (full form, `figure_crosschecks_mc`): counts: the pulse MC pools 29 spacings per die (dof large), so the second estimate decides: n samples give sigma within x[0.72, 1.28] (95 %, chi-square, n = 25; n = 10: [0.55, 1.45], cannot tell a factor 2); two estimates of n each: sqrt F(0.975; n-1, n-1) <= sqrt 2 needs n ~ 31. So >= 25 single-stage seeds (~25 line pulses, ~40 CPU-min); not run in this session |
| edge30_error (line32, Monte Carlo): worst \|(t_k - t_1) - (k-1) td_cal\| / td_cal | line bench, MC dies each calibrated by its own ring | the per-stage sigma above put through the edge-30 random walk (sigma of t_30 - t_1 = sqrt 29 sigma_stage td, the worst of n dies from its distribution) against the dies' figure; or the dies' combined pulses (XOR toggles) | factor sqrt 2 | | **not built** (`figure_crosschecks_mc`): the same >= 25 single-stage seeds; the worst-of-n comparison needs the die count of the row (20) on both sides |
| gain_steps (driver, schematic): steps of the transient Vpp between settings, the row = worst \|step - 2 dB\| over channels | driver bench (`gain_*.json`, its summary's step_err_db) | steps of the Fourier line at f_ch of each setting (same deck, all 8 settings, 2 ps, each setting's load wave written; `galop.crosscheck.fourier_lines` over the burst's whole steady periods), all three channels | 0.1 dB, each step and the row (a fifth of the row) | 10 log for 20 log (1 dB for 2); settings reversed (-2 dB); the best channel's error for the worst is caught only when channels differ by > 0.1 dB (at tt/27 C they differ by 0.025 dB: same verdict); a common factor of 2 cannot change a ratio (tested: passes) | (history: commit c98592b, `make crosscheck-full`; not re-run) **built** (full form) `crosscheck:gain_steps`: 0.120 vs 0.179 dB, diff -0.059 dB; worst single step 0.059 dB (the Fourier steps 0.02-0.06 dB larger, growing with the setting) |
| peak_output (driver, extracted): max - min of the load voltage, gain 7 | `make driver-pex(-short)` (`result_*.json`) | the peak pair's Fourier rebuild on the same extracted deck (gain 7 only, 1 ps, KLU) | 2 %, and the fundamental's bound | as the schematic peak pair | (history: commit c98592b, `make crosscheck-full`; not re-run) **built** (full form) `crosscheck:peak_output_extracted`: **FAIL** 426.12 vs 79.86 mVpp (4.65 GHz); bound broken (2\|A1\| 50.2 mV). The extracted driver's load is a DC step, not a burst: see "What the full pairs found". gain_steps on the extracted deck: not built (the same wave; its steps are steps of a DC level) |
| ring_frequency (line, extracted): 32 kappa f_ring of the extracted ring, kappa = the register (schematic, tt/27 C) | extracted ring (`galop.ring.ring_job`, extracted) | the extracted line in pulse mode at the same code (`galop.pex_line.pulse_job_ext`, 2 ps): 1/(2 td_pulse) | 0.25 % (the schematic pair's) | as the schematic ring pair (kappa inverted: only 0.23 % at 4.65 GHz, caught by the schematic pair at 3.45 GHz) | (history: commit c98592b, `make crosscheck-full`; not re-run) **built** (full form) `crosscheck:ring_frequency_extracted`: **FAIL** 2706.05 vs 2746.34 MHz, diff -40.3 MHz (-1.47 %; 4.65 GHz code 83): the extracted line's own kappa is 1.0160 against the register's 1.0011 |
| channel_centre, freq_step, edge30_error, edge_mismatch, dbbpsk_shift (line, extracted) | `make pex-short`, `pex-rows`, `pex-mc` | the combined pulse on the extracted line | as the schematic pairs | | **not built**: the extracted line's operating point alone is ~46 s with KLU (25k RC nodes); with the line's rebuild (issue 16) |
| standby_leakage (the tile row) | tile bench (issue 17); today a lower bound, line + bias DAC + driver in standby (`cells/driver/tb_tile_standby.sp.j2`, `build/driver/tile_standby.json`) | DC operating point AND a long power-up transient average of the tile | 2 % | as the driver's share | **not built**: needs the tile of issue 17 |
| energy_per_pulse (the tile row); today the driver's share, supply-charge integral over one pulse (`build/driver/energy.json`) | tile pulse bench (issue 17) | the sum over blocks (line + combiners + XOR + driver + bias, each block's own supply-charge integral) against the tile's supply-charge integral | (to set) | | **not built**: the tile energy sum needs the tile of issue 17 |
| tile_area | tile layout (issue 17) | the sum of the blocks' bounding boxes plus the routing channels, against the tile's bounding box | (to set) | | **not built**: no tile layout yet (issue 17) |
| stage delay at the range ends (pd_stage: code 63 fastest, code 192 slowest; `check:stage:range_*`) | stage bench (`galop/stage_bench.py`): mean spacing of op's rising crossings over 8 spacings of the 16-stage chain | a ring of 16 of the same stage closed with one inversion (the crossed pair; `cells/pd_stage/tb_ring.sp.j2`, the chain's bias DAC, code bits, window gates and edge loads, late inputs wrapped): period / (2 N), period over op8's rises 14..17 | 2 % each end (rise vs fall 0.3 %, fast end 0.75 %) | period / N (x2); rise to next fall as the period (1/2); the ends swapped; the fast end for both | (history: commit c98592b, `make crosscheck-full`; not re-run) **built** (full form) `crosscheck:stage_range`: **FAIL** at the slow end: fast 63.59 vs 64.07 ps (-0.75 %), slow 168.52 vs 175.95 ps (-4.2 %; the ring still lengthening: 174.41 over periods 4-7) |
| window-edge sigma (pd_stage Monte Carlo; `check:stage:mismatch_*`) | stage bench | the same ring of the stage per seed with the kit's mismatch on the stage devices only: the per-stage op delays of one period in the ring (16 per seed), each seed's in units of its own mean, against the chain's window-edge sigma | factor sqrt 2 | x2 | **not built** (`figure_crosschecks_mc`): 16 spacings per seed, so 2 seeds give ~30 samples (sigma within x[0.74, 1.26]) but the two figures are not the same quantity (op crossings in a self-timed ring vs window edges of a driven chain: the taps' own mismatch) and the ring's slow-end drift above must be understood first |
| per-net and per-delay extraction | Magic (`galop.pex`) | klayout-pex, a second extractor (`check:pex:kpex_per_net:*`, `check:stage:kpex_per_delay`) | docs/extraction.md | | built elsewhere (issue 14), a second extractor rather than a second method for a figure |
| liberty of the digital block | (does not exist yet) | | | | follows the same rule when it exists |

## Why these tolerances

(history: commit c98592b, `make crosscheck-full` and its CI pairs; not re-run)

- **ring_frequency 0.25 %.** kappa is the register's value, characterised at tt/27 C as T_ring / (64 td_pulse) at the
  channel's code with the same two decks, so at tt/27 C the two agree to numerical noise (here 0.00001 %). What
  0.25 % allows is the register going stale without a new `make sim-short line-codes` (the line changed by less than
  the SAR's step). It is below every error above and below the neighbouring code's f_ring (0.34 %). At ff/85 C kappa
  is 1 % off (docs/line.md): this pair at that corner would fail, as the channel_centre row does there.
- **channel_centre 12.5 MHz.** Measured components of the +8.2 MHz (4.65 GHz, code 83; a one-off rerun of the combined
  deck at a 2 ps step, `build/crosscheck/proto/cmb_2ps`): the combiner bench's 5 ps step moves the combined pulse's
  centre by -5.8 MHz (FFT centre 4638.83 at 5 ps, 4644.60 at 2 ps; the windows' edge rate 4641.59 / 4647.32); the rest,
  +2.4 MHz, is the combiner's own offset (+3.1 MHz against an ideal burst at its windows' rate, 2 ps) and the line's
  edge rate in the combined deck against the line alone with 3 fF taps (-5.5 MHz). Half the row stays well below a
  factor 2 or a swapped edge (GHz) and below another channel (600 MHz).
- **dbbpsk_shift 2 % of T/2.** Both benches shift R1 by one stage: the line's edge shift and the XOR's toggle shift
  differ by the combiner's window-to-window transfer delay only (0.1 ps here).
- **peak_output 2 %.** The rebuild is exact for a periodic wave: what is left is the cycle-to-cycle spread over the
  window (the transient takes the extreme cycle, the Fourier lines the average one) and the step (1 ps here, 2 ps in
  the bench): 0.03 % here. The fundamental alone (2 |A1| = 414 mV against 411 mVpp) differs by the harmonics'
  shape, which is why the rebuild, not the fundamental, is compared, and the fundamental is held to its rigorous
  bound instead.
- **standby_leakage 2 %.** A settled transient equals the operating point; 2 % leaves room for a slower settling at
  another corner or design (the window is 100-200 us; at tt/27 C the power-up is within 1.6 % of its end value at 5 us, 0.04 % at 20 us). An
  unsettled average fails (tested), and the 50-100 us figure is printed beside it.

- **freq_step 20 % of the ring step.** The step is the difference of two frequencies 0.5 % apart, so a 0.05 % change of
  the ring-to-pulse ratio from one code to the next (kappa drifts with the code: 1.0011 at code 83, 0.9856 at 237;
  the ring runs at 5 ps, the pulse at 2 ps) is 10 % of the step: measured 3.4 % (3.45 GHz), 5.8 % (4.05), 11.2 %
  (4.65; the pulse's step at 4.65 GHz is 19.98 MHz to code 82 and 18.41 MHz to code 84, the ring's 22.21). 20 % stays
  below a factor 2 (100 %), a halved f (50 %) and the smallest channel's step for the largest (48 %). The row's
  verdict (limit 50 MHz) is the same by either method.
- **gain_steps 0.1 dB.** The Fourier steps are 0.02-0.06 dB larger than the transient ones, growing with the setting
  (the harmonics' share of the peak moves with the drive); 0.1 dB is a fifth of the row, far below a 10 log step
  (1 dB) or a reversed order (4 dB). It cannot resolve the best channel for the worst at tt/27 C (0.095 against
  0.120 dB), where the row's verdict does not depend on it.
- **peak_output_extracted 2 %, ring_frequency_extracted 0.25 %:** the schematic pairs' tolerances, for the same
  reasons; both pairs fail by far more (below).
- **stage_range 2 %.** The chain's rise and fall waves differ by 0.3 % and the ring, which runs both, is 0.75 % slower
  at the fast end. The slow end misses by 4.2 % (below).

## What the full pairs found (report to the owners; the lead lists them)

(history: commit ec60949, `make crosscheck-full`; not re-run)

1. **The extracted driver's peak_output (426 mVpp) is a DC step, not a burst** (driver owner, `galop/driver_pex.py`).
   At tt/27 C, 4.65 GHz, gain 7, the extracted deck's load voltage stays at 0 until ~1.0 ns, rises to 0.42 V by
   1.5 ns, stays there (0.415-0.423 V: ~8 mV of ripple at f_ch) until the burst ends and falls back. Max - min over
   the bench's window is the step, 426.12 mVpp, to the same 5 digits at 2 ps (the bench) and at 1 ps (here): a
   swing would move with the step. Rerunning the bench's own `driver_bench.gain_job` on the extracted netlist with its
   wave written (`build/driver/run/xcheck_probe/gain_tt_27_4.65/wave_g7.txt`) gives the same wave. The schematic
   driver's load swings 0.005-0.416 V each cycle. So the extracted rows `peak_output` and `gain_steps` (record
   `driver_pex.json`, 426 mVpp and 0.079 dB) pass on the steps of a DC level. The extracted netlist's ngspice log
   warns of a singular matrix at `xdrv.enb1` and an internal PMOS gate; where the output stage stops switching is
   for the driver's owner to find. Session 8 (lead): the pre-driver node `pi` falls from 1.18 V to 0 within 0.5 ns
   and stays there while the input toggles. The bench now measures the peak-to-peak at f_ch over whole periods in
   its own deck and the rows judge the smaller of that and max - min (`galop/driver_bench.py rf_vpp_mv`): the
   extracted rows now read 43 mVpp and 0.53 dB and FAIL (listed); the schematic's do not move (411 mVpp).
2. **The extracted line's ring-to-pulse ratio is 1.0160, the register's 1.0011** (line owner, issue 16): at the
   4.65 GHz code 83 the extracted ring (84.468 MHz, T/64 = 184.98 ps) with the register predicts 2706.1 MHz, the
   extracted pulse (td 182.06 ps) makes 2746.3 MHz: 1.47 %, six times the 0.25 % tolerance; 40 MHz is more than
   the whole 25 MHz channel_centre row. A chip calibrated by its ring with the schematic register would sit ~40 MHz
   from where the count says, at 2.75 GHz here (the extracted line is too slow to reach the channel anyway). The
   register must be characterised on the extracted (then the silicon's) view.
3. **The pd stage's ring is 4.2 % slower than its chain at the slow end and still slowing** (stage owner, issue 16):
   code 192, 5 ps step: the ring's stage delay is 173.6 ps over periods 2-5, 174.4 over 4-7, 176.0 over 14-17,
   against the chain's 168.5 ps (rise; 169.0 fall). At the fast end (code 63) 64.07 against 63.59 ps, settled from
   the first periods. 100 pF of ideal decoupling on vbn/vbp (a probe only, `build/crosscheck/proto/ring_192_decap`)
   gives 176.07 ps: not the bias DAC's ripple. Something in the stage takes tens of ns to settle under continuous
   switching at low current; if the line is rebuilt on this stage, its ring (calibration) and its pulse (what is
   transmitted) differ by a code-dependent 0.75-4 %, which a single kappa register cannot absorb.

## What the centre pair found (report to the combiner's owner)

(history: commit f90e1a1, `make crosscheck` with a 2 ps rerun by hand; not re-run)

The combiner bench's `channel_centre` record at 4.65 GHz (|4638.8 - 4650| = 11.2 MHz, tt/27 C) holds -5.8 MHz of
numerical bias from its 5 ps transient step: at 2 ps the same pulse's FFT centre is 4644.6 MHz (5.4 MHz from the
channel). The row passes either way; the bias is 23 % of the row and belongs in the combiner's step choice.

## Cost

(history: commit c98592b, `make crosscheck` timed; not re-run)

`make crosscheck` (CI form; 17 Dec, `GALOP_JOBS=2`, 8-core host shared with other sessions at load ~11): 4 simulations
(the line pulse at 3.45 GHz ~90 s, the combined pulse at 4.65 GHz with the driver-input capacitance ~95 s, the
driver's gain-7 deck at 1 ps with its pad admittance ~12 s, the 200 us standby power-up ~3 s): **183 and 207 CPU-s
(user + system) in two runs, 96 and 107 s wall** (`/usr/bin/time`; the spread is the shared host's load). The pairs without a simulation read the benches' outputs only.

`make crosscheck-full` (17 Dec, `--form ci`, `GALOP_JOBS=2`, shared 8-core host): 17 simulations (9 line pulses, 3 driver
gain decks of 8 settings, 1 extracted driver deck at 1 ps, 2 stage rings of 17 periods, and the extracted line's ring
and pulse, cached from a first run of the same decks): **1078 CPU-s, 640 s wall** (`/usr/bin/time`: 1073 s user + 5 s
system); the extracted line's ring and pulse cost 446 and 505 CPU-s more when not cached (run once here). About 34
CPU-min in all without the cache; at 2 ps (the full form's stage step) the two stage rings take ~2.5x.

## Not built, and what would build them

1. Tile rows (standby_leakage of the tile, energy_per_pulse, tile_area): the tile of issue 17. The pairs are written
   above; the standby pair is the driver's, on the tile's deck.
2. Monte Carlo rows (edge_mismatch, edge30_error) and the stage's window-edge sigma (`figure_crosschecks_mc`): the
   second method and its counts are in the table (>= 25 single-stage seeds to tell a factor 2 at 95 %); not built in
   this session.
3. The extracted line's centre, step, edge30, mismatch and DB-BPSK pairs: with the line's rebuild (issue 16).
   gain_steps on the extracted driver: after finding 1 above (the pair would compare steps of a DC level).
