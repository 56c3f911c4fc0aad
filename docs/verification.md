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
"this build" = measured on 17 Dec with the benches' CI outputs of that day (line `sim-ci`, `combiner-sim-short`,
`driver-sim-short`).

| figure (row / bench figure) | reported by | second method | tolerance | caught (x2 / edge / sense / min for max) | status, this build |
|---|---|---|---|---|---|
| ring frequency: f_RF the ring count predicts, 32 kappa f_ring at a calibrated code | line ring bench (`galop.ring`, `build/line32/ring_line_ci.csv`; kappa = the target-count register, `sar_line_ci.json` = `tests/cases/line_cal_codes.csv`) | the line in pulse mode at that code (`cells/line32/tb_pulse.sp.j2`, simulated here): 1/(2 td_pulse), td_pulse = mean spacing of edges 1..30 | 0.25 % of f (8.6 MHz at 3.45 GHz) | ring period over half the loop (x2, 100 %); op1 rise-to-FALL taken as the period (x2); kappa applied inverted, 32 f_ring / kappa (2.9 % at 3.45 GHz, where kappa = 0.9856 is furthest from 1: why this channel); the register's extreme kappa over channels for this channel's (1.6 %); also the pulse td over every other edge (x2) | **built** `crosscheck:ring_frequency`: 3450.99 vs 3450.99 MHz, diff -0.0005 MHz (3.45 GHz, code 237) |
| channel_centre (line32, schematic): 1/(2 x mean spacing of edges 1..30) | line bench (`sar_line_ci.json`) | FFT centre of the channel's pulse, line + combiners + XOR (`cells/combiner/tb_pulse.sp.j2`, simulated here; `galop.combiner_bench.spectrum`), against the line's rate put through the same estimator on an ideal square burst of the same toggle count (`ideal_centre_mhz`: a finite burst's -10 dB midpoint sits ~5 MHz below its edge rate) | 12.5 MHz (half the row) | edge times at 2 td (x2, f/2); spacing of like (rising) toggles = a full period (f/2); error sign flipped, f_ch - err for f_ch + err (moves the figure by 2 err: caught when err > 6.25 MHz; below that the row's |err| verdict is the same); another channel's centre, the min over channels (>= 600 MHz) | **built** `crosscheck:channel_centre`: 4646.99 vs 4638.83 MHz, diff +8.2 MHz (4.65 GHz, code 83; see "What the centre pair found") |
| channel_centre (combiner): FFT centre of the transistor-level pulse | combiner bench (`build/combiner/centre.json`) | the edge rate of the pulse's own windows (`galop.combiner_bench.line_rate`) in the simulation above, through the ideal-burst estimator | 12.5 MHz | the same four, on the FFT side (an FFT centre at f/2 in the tests) | **built** `crosscheck:channel_centre_combiner`: 4638.83 vs 4636.07 MHz, diff +2.8 MHz |
| dbbpsk_shift: R1 - R0 shift against 1/(2 f_ch) | line bench on its edges (`pulse_line_ci.json`) and combiner bench on the XOR toggles (`centre.json`): two benches, two simulations | each other (no simulation here) | 2 % of 1/(2 f_ch) (2.15 ps at 4.65 GHz; a fifth of the row) | R1 two stages after R0 (x2); toggles paired off by one (shift ~ 0); R0 - R1 (sign); the lowest channel's shift for this one (35 %) | **built** `crosscheck:dbbpsk_shift`: 107.472 vs 107.361 ps, diff +0.11 ps (4.65 GHz) |
| peak_output (driver, schematic): max - min of the load voltage, gain 7 | driver bench (`build/driver/gain_short.json`; the row = the lowest channel) | the same deck (`cells/driver/tb_gain.sp.j2`, gain 7 only, 1 ps step against the bench's 2 ps) analysed in frequency: Fourier lines at k f_ch (k = 1..15) over the whole periods of the burst's steady part, the periodic wave rebuilt from them, its peak-to-peak; and the fundamental's bound \|Vpp - 2\|A1\|\| <= 2 sum_k>=2 \|A_k\| must hold | 2 % | amplitude reported as Vpp (x2); the 0.5 ns settling counted from the burst's END edge (the ring-down); min - max (sign); the lowest gain setting for gain 7, and min - min | **built** `crosscheck:peak_output`: 410.94 vs 411.07 mVpp, diff -0.14 (4.65 GHz); 2\|A1\| = 414.3 mV, harmonic bound 78.9 mV holds |
| standby_leakage, the driver's share: supply current at rest, standby, DC operating point | driver bench (`build/driver/leakage.json`) | the same deck (`cells/driver/tb_leak.sp.j2`, the kit pad included) powered up from zero in standby (uic, gear) and the supply currents averaged over 100-200 us of simulated time (the 50-100 us average is reported: settled?) | 2 % | both supplies counted twice (x2); ngspice's sign, i(VDD) without the minus; standby taken the wrong way (the active idle current, 1.55x); the smallest (ss/0) or largest (ff/85) reported corner for tt/27; and an average taken before the stack nodes settled (the second method's own error) | **built** `crosscheck:standby_leakage`: 9.2389 vs 9.2389 nA, diff -1.4e-5 nA (50-100 us: 9.2389: settled) |
| freq_step (line32): 32 kappa f_ring at the code's starve neighbours | line bench (ring table) | 1/(2 td_pulse) of pulse-mode runs at the neighbouring codes | (to set: the step's share of the 0.25 % ring/pulse agreement) | | **not built**: two more line pulse runs (~90 CPU-s each) would take the CI cost past ~4 CPU-min; belongs in the full form |
| edge_mismatch (line32, Monte Carlo) | line bench, MC dies | the RSS of Monte Carlo runs with the kit's mismatch on one device group at a time (`make mc-groups`), or the Pelgrom estimate of `galop.hand` | (to set) | | **not built**: 7 groups x 10 runs is far over the CI budget; the hand estimate's accuracy is not yet known |
| edge30_error (line32, Monte Carlo): worst \|(t_k - t_1) - (k-1) td_cal\| / td_cal | line bench, MC dies each calibrated by its own ring | the same dies' combined pulses (XOR toggles) against td_cal | (to set) | | **not built**: Monte Carlo of the combined deck (~100 CPU-s per die) |
| gain_steps (driver, schematic): steps of the transient Vpp between settings | driver bench | steps of the FFT amplitude at f_ch of each setting (same deck, all 8 settings) | (to set: the harmonic content moves with the setting) | (a common factor of 2 cannot change a ratio: the x2 case is a step in 10 log instead of 20 log) | **not built**: the template writes only gain 7's wave, and 8 settings add ~40 CPU-s; full form |
| gain_steps, peak_output (driver, extracted) | `make driver-pex(-short)` | the Fourier method above on the extracted deck | 2 % | as above | **not built**: the extracted gain deck is ~3 CPU-min for 8 settings (docs/driver.md); full form |
| channel_centre, freq_step, edge30_error, edge_mismatch, dbbpsk_shift (line, extracted) | `make pex-short`, `pex-rows`, `pex-mc` | the extracted ring against the extracted pulse (the ring pair), the combined pulse on the extracted line | as the schematic pairs | | **not built**: the extracted line's operating point alone is ~46 s with KLU (25k RC nodes); with the line's rebuild (issue 16) |
| standby_leakage (the tile row) | tile bench (issue 17); today a lower bound, line + bias DAC + driver in standby (`cells/driver/tb_tile_standby.sp.j2`, `build/driver/tile_standby.json`) | DC operating point AND a long power-up transient average of the tile | 2 % | as the driver's share | **not built**: needs the tile of issue 17 |
| energy_per_pulse (the tile row); today the driver's share, supply-charge integral over one pulse (`build/driver/energy.json`) | tile pulse bench (issue 17) | the sum over blocks (line + combiners + XOR + driver + bias, each block's own supply-charge integral) against the tile's supply-charge integral | (to set) | | **not built**: the tile energy sum needs the tile of issue 17 |
| tile_area | tile layout (issue 17) | the sum of the blocks' bounding boxes plus the routing channels, against the tile's bounding box | (to set) | | **not built**: no tile layout yet (issue 17) |
| stage delay at the range ends (pd_stage: code 63 fastest, code 192 slowest; `check:stage:range_*`) | stage bench (`galop/stage_bench.py`): mean spacing of op's rising crossings over 8 spacings of the 16-stage chain | a ring oscillator of the same stage: period / (2N) | (to set) | | **not built**: `cells/pd_stage` has no ring deck (a new template belongs to the stage's owner, issue 16); the falling wave of the same run (within 0.5 %) is not independent |
| window-edge sigma (pd_stage Monte Carlo; `check:stage:mismatch_*`) | stage bench | the RSS of single-group Monte Carlo runs (docs/stage.md "Where it comes from") | (to set) | | **not built**: 5+ groups x 10 runs per corner, far over CI |
| per-net and per-delay extraction | Magic (`galop.pex`) | klayout-pex, a second extractor (`check:pex:kpex_per_net:*`, `check:stage:kpex_per_delay`) | docs/extraction.md | | built elsewhere (issue 14), a second extractor rather than a second method for a figure |
| liberty of the digital block | (does not exist yet) | | | | follows the same rule when it exists |

## Why these tolerances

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

## What the centre pair found (report to the combiner's owner)

The combiner bench's `channel_centre` record at 4.65 GHz (|4638.8 - 4650| = 11.2 MHz, tt/27 C) holds -5.8 MHz of
numerical bias from its 5 ps transient step: at 2 ps the same pulse's FFT centre is 4644.6 MHz (5.4 MHz from the
channel). The row passes either way; the bias is 23 % of the row and belongs in the combiner's step choice.

## Cost

`make crosscheck` (CI form; 17 Dec, `GALOP_JOBS=2`, 8-core host shared with other sessions at load ~11): 4 simulations
(the line pulse at 3.45 GHz ~90 s, the combined pulse at 4.65 GHz with the driver-input capacitance ~95 s, the
driver's gain-7 deck at 1 ps with its pad admittance ~12 s, the 200 us standby power-up ~3 s): **183 and 207 CPU-s
(user + system) in two runs, 96 and 107 s wall** (`/usr/bin/time`; the spread is the shared host's load). The pairs without a simulation read the benches' outputs only.

## Not built, and what would build them

1. Tile rows (standby_leakage of the tile, energy_per_pulse, tile_area): the tile of issue 17. The pairs are written
   above; the standby pair is the driver's, on the tile's deck.
2. Monte Carlo rows (edge_mismatch, edge30_error) and the stage's window-edge sigma: Monte Carlo of the second
   method is the cost; candidates for the full form only.
3. freq_step, gain_steps and the extracted views: cheap enough for the full form (`make`), not for CI.
4. The stage's range ends: a ring deck of the pd_stage (its owner, issue 16).
