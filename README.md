# GALOP — pulsed-UWB edge-combining transmitter tile on IHP SG13G2

A test-chip tile for a 3-channel (3.45 / 4.05 / 4.65 GHz, 550 MHz pulses) pulsed-UWB transmitter after
Wentzloff & Chandrakasan, ISSCC 2007 (`docs/references/`): a 32-stage current-starved delay line that
doubles as a calibration ring, masked edges, two interleaved 15-edge combiners, XOR, DB-BPSK mask
registers and a scaled-inverter output driver, on 1.2 V `sg13_lv` devices. Phase 2 adds the PWAM-(4x2)
bipolar driver of Tang et al.

## Two commands

```
make setup      # tools (apt-installs a missing one that Debian packages), kit, .venv (Python 3.11, pinned),
                #   .venv-kpex (Python 3.12, klayout-pex pinned: the second extractor)
make            # main job: every bench's full form, then the unmet list (full form) and the sign-off table
make test       # CI (what .ci/run runs): every bench's short form, then the unmet list and the sign-off table
```

Benchmark (17 Dec, session 8): fresh clones with a read-only shared/, empty HOME, `taskset -c` on 2 CPUs,
`make setup && make test` with every recipe line timed through a make SHELL wrapper (wall and CPU, children
included); two or three such runs and helpers shared the 8-core machine, so wall times are pessimistic:
- commit 030a1ff, plain `.ci/run` (no wrapper), with one other run beside it: exit 0 in 2636 s (43.9 min).
- commit 62dd421: exit 0 in 3276 s wall (54.6 min); `make test`'s steps 5694 CPU-s in 3156 s. Largest steps (CPU-s):
  line sim-ci 1354 (tt/27 only, 3 Monte Carlo dies with their rings), pex-short 659, combiner short 503,
  driver short 463, digital-grt 324, kpex-delay 315, stage-pex-short 307, driver-pex-short 198, crosscheck 170,
  stage-sim-short 161 (range), hand-short 139, pytest 94.
- commit c98592b (the same with hand-short at 3 corners and 4 dies): exit 0 in 3119 s (52.0 min), 6074 CPU-s.
- commit 21ec83a: exit 0 in 3128 s, 6103 CPU-s.
On an otherwise idle 2-core machine `make test` is about CPU/2 + setup: ~49 min. Session 7 measured 104.8 min
(the line's CI form at 3 corners: 4246 s alone); its cuts are in galop/line_bench.py (CI_CORNERS) and
galop/hand.py (SWEEP_CI_CORNERS), with the rows they stop running on the unmet list.
(Session 6, commit 18e5381: 2450 s on 2 CPUs.)

`make setup` needs Python 3.11 and 3.12 (pyenv), ngspice 45, KLayout 0.30, Magic 8.3, Yosys, OpenROAD,
Icarus Verilog and `$PDK_ROOT/ihp-sg13g2`; a missing tool that a Debian package provides is installed
(root, `apt-get update` once), anything else missing is named in a one-line error. `PDK=ihp-sg13g2` is forced
by the Makefile and by `galop.pdk.env()` for every tool run (this machine's default is sky130A), and
the kit's `.spiceinit` is copied beside every deck in its run folder under `build/`.

## The unmet list (read this before any figure)

`spec/unmet.csv` is the one place a miss may stand. Every `make test` (CI) and every `make` ends by printing
it (each entry, its listed best figure, this build's figure beside it, a count) and then the sign-off table
(every record: measured, limit, brief figure, margin, corner, view; `FAIL*` = a listed miss, `PASS~` = a
Monte Carlo pass on fewer runs than the row needs, which proves nothing yet). The run FAILS, naming the
item, when:
1. a FAIL record or a failing check is not on the list;
2. a listed (row, corner, view) now has a PASS record (take it off);
3. a required (row, corner, view) (every spec row at tt27, ss0, ss85, ff0, ff85, schematic AND extracted;
   tile_area once) or an item of `spec/scope.csv` (every cell, view, bench, planted fault and phase-2 item
   of the brief, with the make target and the records that prove it) is neither proven nor listed;
4. a listed "not built" item now produces its records.

CI runs the short forms; a cell or item that only `make` runs is proven in CI only by the committed
`docs/signoff_full.json` that `make` writes, and only while the design sources are unchanged (hash), else it
stays on the list. Columns: item, kind (row | cell | view | bench | fault | phase2), corner, view, best
figure with unit (or "not built" / "not run"), attempts (where three recorded attempts are), note.

**Release rule:** no tag is cut while the list holds an entry that is not proven out of reach, i.e. an
entry without an analysis and three recorded attempts (the `attempts` column) and its best figure.
`python -m galop.unmet --draft` prints what this build leaves unmet, to edit into the list.

## Planted faults (`galop/faults.py`, `tests/faults/`)

A bug planted in the project's code is a PATCH applied to a COPY, never a switch in the product: the layout
generators, templates, `galop/netlist.py`, the benches and the RTL have no fault option (`tests/test_faults.py`
greps for the old ones). Each fault is one file in `tests/faults/`, whose first line says it is a deliberate test bug,
with a header naming its check record, what to run in the copy and what must come out:
- `NAME.patch` (a unified diff): `python -m galop.faults NAME` copies the sources (`galop/ cells/ spec/ tests/cases/
  rtl/ flow/ docs/`) to `build/faults/NAME/`, applies the patch with `patch -p1 --fuzz=0` (a patch that no longer
  applies is a one-line error naming it and the fix), runs the product's own generator or bench there with the
  copy's `galop` (PYTHONPATH = the copy), then the product's own check (this tree's `galop.drc` / `galop.lvs` /
  `galop.layout_check` on the copy's GDS, or the bench's records in the copy), and writes the check record in
  `build/records/checks/` under the same names as before (spec/scope.csv).
- `NAME.py` (a script): damages a copy of generated files (the drawn GDS and its CDL) and the check runs on it.

What runs in `make test` (CPU-seconds of each step run alone on this branch, GALOP_JOBS=2, on a shared 8-core
machine; the old figure is the same step, or the old inline fault's runs, measured the same way on 34f7d49):
- `layout-faults` (10 patches: delay-cell spacing cut, vbn-vbp short, MSNA half width, PMOS ring left out, NMOS
  ring opened; line mask5-edge5 short, one CA0 unit left out, the bias DAC's NMOS ring left out, the dummy's
  edge on the edge31 bus, no dummy): each FAILS its check; 216 CPU-s (old: 216 with the generator options).
  Every faulted GDS is byte-identical to the one the removed generator options drew.
- `stage-faults` (9 patches on the pd stage: a Metal2 bar 10 nm below M2.b FAILS DRC and its twin at M2.b
  PASSES; short, half width, MNA 10 nm narrower, one finger fewer, an open via on op FAIL LVS; the NMOS ring left
  out or left uncontacted FAIL the layout check): 54 CPU-s (old 55); GDS byte-identical to the old ones.
- `driver-lvs`/`combiner-lvs` (driver_leg, combiner_xor: a device at half width FAILS LVS): 11 CPU-s (old 12).
- `lvs-cdl-faults` (scripts on copies of the drawn CDL, LVS alone must judge them): ports swapped in a SUB-cell's
  `.subckt` line (galop_delay_cell op/on and k0/k1 in galop_line32.cdl; galop_pd_stage vbn/vbp in
  galop_pd_chain.cdl) FAIL the parent's LVS; the same swap in the TOP cell's own line PASSES (the kit LVS pairs
  top pins by name: no fault, kept to show it). MNA's W 2e-6 wider and its L 2e-6 longer FAIL; W 0.5e-6 wider
  PASSES: the kit deck sets no parameter tolerance for MOS (rule_decks/: only inductors and diodes have one), so
  KLayout's default applies, W and L equal within 1e-6 of their mean (dbDeviceClass.cc), and these runs bracket
  it from both sides. New in make test: 28 CPU-s.
- `line-faults` (stage 10's starve devices at half width; the line bench's cheap CI form in the copy: 4.05 GHz,
  nominal die, the committed code, 1 ring + 2 pulses): edge_mismatch 14.8 % and edge30_error 0.69 td FAIL; 101
  CPU-s (old inline fault inside sim-ci, 1 ring + 1 pulse at 5 ps: 76).
- `driver-faults` (tile_stack: the tile's standby lower bound 11.0-26.0 uA FAILS the 10 uA row at every code;
  driver_stack: the driver's own standby check FAILS, cut 0.99x; driver_open_legs: gain_steps and peak_output
  FAIL): 46 CPU-s (old `driver_bench --fault`: 63, with a fault-free tile deck that driver-sim-short now runs);
  `driver-pex-short` then runs driver_thin_legs (extracted, 4.05 GHz: peak 17 mVpp, steps 1.53 dB FAIL): the
  step 154 CPU-s in all (old 157). The healthy extracted driver already FAILS both rows (listed on the unmet list:
  43 mVpp, 0.53 dB at 4.65 GHz), so this fault's FAIL does not yet tell a broken layout from this one.
- `combiner-fault` (stage 1's mask stuck at 0; the bench's short form at 4.05 GHz in the copy, R0 and R1): the
  combiner's pulse check FAILS; 80 CPU-s (old `--fault-only`, the driver's input C and one R0 transient: 51).
- In all, the fault steps: about 600 CPU-s against 544 before (+56, of which 28 are the new CDL faults). A whole
  `make test` of this branch (clean clone of 2bb887b, TEST_JOBS=2, GALOP_JOBS=2, the machine shared with other
  runs): 3940 CPU-s, 41 min wall; the fault steps in it 664 CPU-s (a loaded machine's CPU-seconds run higher).
- pytest runs the RTL faults (rtl_reg_bit, rtl_pn_tap, rtl_sar_order: patches on a copy of rtl/) and checks that
  every fault file is headed and applies to the product as it is now.

Left open (still product code): the digital block's full-form faults (`make digital` only, not in CI): the M1
sliver (`galop.digital.drc_fault_gds`, a damaged GDS copy) and the missing cell (`galop.digital.lvs(drop_cell=True)`,
a damaged CDL copy) are drawn by functions of `galop/digital.py`, not by a patch or script in `tests/faults/`
(spec/unmet.csv: fault_digital_drc, fault_digital_lvs). The line's opened cap-bank bit for the tuning range
(fault_line_open_cap_tuning) stays not built (its template option is gone with the others).

## Make targets (the steps of the flow)

Each block adds its targets in `mk/<block>.mk`; its CI short form joins `make test` through `TEST_TARGETS`
and its full form joins `make` through `ALL_TARGETS`. Every bench is in both. A bench exits 1 only on a
miss that is not on the unmet list, so the run continues past a listed miss.

| target | what it does | in |
|---|---|---|
| `refs` / `refs-check` | copies `../shared/references/*` to `docs/references/` / verifies sha256 | make / test |
| `hand` / `hand-short` | hand analysis: equations + stage sweep (15 corners / tt27, the CI budget), regenerates `docs/hand_analysis.{md,json}` | make / test |
| `sim` / `sim-ci` | line benches (`galop/line_bench.py`, `docs/line.md`): ring f versus code, SAR, pulse edges, Monte Carlo; `sim` all 256 codes x 15 corners, `sim-ci` the committed codes at tt27 (the CI budget) | make / test |
| `line-faults`, `driver-faults`, `combiner-fault`, `lvs-cdl-faults`, `digital-faults` | planted faults (`galop/faults.py`, `tests/faults/`, below): line starve; driver stack/open legs/tile stack; combiner stuck mask; CDL port swaps and W/L just past the LVS tolerance; RTL faults (pytest in CI, `digital-faults` by hand) | make, test |
| `mc N=500` | 500-run Monte Carlo of the line at tt/27 C | make |
| `sim-short`, `line-codes` | the SAR at tt27/ss0/ff85 with 20/10/10 Monte Carlo runs; copy its codes to `tests/cases/line_cal_codes.csv` | by hand after a design change |
| `segment-fit`, `mc-groups`, `stage-floor`, `diff-probe` | sizing aids (print only, sign nothing off) | by hand |
| `layout`, `drc`, `lvs`, `layout-check`, `layout-faults` | line cells: generators, kit DRC (full deck, `--no_density`), kit LVS deep, guard-ring/dummy check, planted faults | make, test |
| `pex` / `pex-rows` / `pex-mc` / `pex-short` | extracted line (Magic flat RC): ring table (report), the rows at the five corners, 40-run Monte Carlo / CI form at tt/27 C | make / test |
| `driver-*` | output driver (`mk/driver.mk`, `docs/driver.md`) | make, test |
| `digital-rtl`, `digital-gls`, `digital-grt` / `digital` | SPI registers, PN mask select, ring counter, SAR FSM; Yosys + ORFS, kit DRC/LVS (`docs/digital.md`) | test / make |
| `combiner-*` | edge combiners + XOR (`mk/combiner.mk`, `docs/combiner.md`) | make, test |
| `stage-layout`, `stage-drc`, `stage-lvs`, `stage-layout-check`, `stage-faults` | issue-14 pseudo-differential stage drawn by hand (`cells/pd_stage/layout.py`) and its 16-stage chain; planted faults incl. an open via | make, test |
| `stage-sim-short` / `stage-pex-short` / `stage-sim` | the stage's sizing bench (`galop/stage_bench.py`, `docs/stage.md`): range at the segment ends and Monte Carlo, schematic / extracted chain at tt/27 / both views at the five corners and sf/fs 27 C, Monte Carlo 20/10/10 at the 4.05 GHz code, the report table `docs/stage_table.md` (`galop/stage_report.py`) | test / test / make |
| `setup-kpex`, `kpex-compare`, `kpex-delay` / `kpex-delay-chain` | second extractor klayout-pex in `.venv-kpex` (part of `make setup`); per-net C against Magic (`galop/kpex.py`, `docs/extraction.md`); per delay: both extractors, C only, in the stage bench beside the schematic and Magic RC (`galop/stage_kpex.py`, `docs/extraction.md` "Per delay"), on one stage cell along the chain at tt/27 / on the whole chain at tt/27 and ss/85 | setup / make, test / make |
| `crosscheck` | every reported figure against a second, independent measurement (`galop/crosscheck.py`, `docs/verification.md`) | make, test |
| `unmet` / `unmet-full` | the unmet list and the sign-off table against this build's records; `make test` then repeats every failed step and error line of the run (`failed-steps`, from `build/test_steps.log`) | end of test / make |
| `signoff` | the sign-off table alone (`build/signoff/report.json`) | by hand |
| `datasheet` | not built (on the unmet list) | - |

## Where things are

```
spec/spec.csv            the specification table: brief figure, our limit, reason (frozen: spec.csv.sha256)
cells/delay_cell/        delay cell template (two starved inverters, cap bank, window gate NAND3), 12-stage ring bench
cells/delay_cell_diff/   candidate one-inversion stage for issue 4 (pseudo-differential, starved keeper) + its ring bench; not used by the line
cells/pd_stage/          issue-14 stage: template (shared starved rails, keeper, window end from opx<k+2>), sizing chain, bench, hand layout
cells/pd_bias/           issue-14 stage's bias DAC with a poly-resistor (rppd) reference (schematic; layout with the line, issue 16)
cells/starve_bias/       6b code DAC and mirror bias of the line (template), DC bench
cells/line32/            32-stage line with ring/pulse mux (template), ring and pulse benches
galop/                   Python: hand.py (equations), pdk.py, ngspice.py, netlist.py, sizing.py, sim.py,
                         ring.py, sar.py, pulse.py, line_bench.py, spec.py, records.py, signoff.py,
                         segment_fit.py, mismatch_groups.py, stage_floor.py, diff_probe.py (sizing aids),
                         unmet.py (the unmet list's rules), stage_bench.py / stage_pex.py / stage_report.py (issue-14 stage),
                         kpex.py / stage_kpex.py (second extractor: per net / per delay),
                         metrics.py (one definition per spec row), crosscheck.py (second measurements)
spec/scope.csv           every item of the brief with its make target and proof; spec/unmet.csv what is not met
tests/                   pytest (tests/cases: our inputs; tests/fixtures: from elsewhere)
docs/                    hand_analysis.md (generated), verification.md (figure cross-checks), tile_budget.md,
                         references/ (copied by `make refs`)
```

Every cell is one jinja2 template that renders both the simulation netlist (kit devices are
subcircuits: `X` prefix) and the LVS CDL (`M`/`C` prefixes), so layout will be checked against exactly
what was simulated. Ideal sources and load capacitors live only in the benches (`tb_*.sp.j2`).

## Benches

- `python -m galop.hand [--short]` — stage sweep: a 12-stage ring of the real delay cell with its bias
  DAC, codes at both ends of every cap segment plus the shape of one segment, over corners. A 4-stage
  ring was tried first and gave wrong delays (its edges never reached the rails).
- `python -m galop.line_bench --form ci|short|full` — the line's ring table (`build/line32/ring_*.csv`,
  plot `f_vs_code_*.png`), the SAR rule of `galop/sar.py` per channel and corner against the target
  f_ch / 32 / kappa_ch (kappa_ch = T_ring / (64 td_pulse), characterised at tt/27 C: the target-count
  register value), pulse-mode edges at the calibrated codes (the channel centre is judged on the pulse:
  1 / (2 x mean edge spacing of edges 1..30)), Monte Carlo with the kit's mismatch sections (`setseed K` + `mc_source`, seeds
  from 1). Its planted fault (stage 10's starve devices at half width) is a patch on a copy (`make line-faults`,
  below); `--form ci --channels 4.05 --mc 0 --no-code-check` is the cheap form that copy runs.
  Jobs run one ngspice thread each in a process pool over `nproc` (`GALOP_JOBS` overrides).

How to run each line bench:

```
make sim-ci            # CI form (in make test): tt/27 only (the 60-minute budget) at the committed SAR codes
                       #   (tests/cases/line_cal_codes.csv): each code checked against its neighbours (still the
                       #   SAR's answer?), pulses, 3 MC dies each calibrated by its own ring (indicative: the row
                       #   needs 20); ss/0 and ff/85 are listed as not run in CI
make line-faults       # the planted starve fault (a patch on a copy, the bench's cheap form there; in make test)
make sim-short         # tt/27, ss/0, ff/85: kappa characterised at tt/27, the whole SAR per channel (ring
                       #   runs on demand), pulses, 20+10+10 MC
make line-codes        # copy sim-short's codes to tests/cases/line_cal_codes.csv (commit it after a design change)
make sim               # all 256 codes x 15 corners, SAR everywhere, 100 MC at tt (hours on 8 cores)
make mc N=500          # Monte Carlo only, tt/27 C, N fixed seeds from 1
GALOP_JOBS=4 make ...  # worker count (default nproc); one ngspice thread per job
```
Results: `build/line32/{ring_*.csv, f_vs_code_*.png, sar_*.json, pulse_*.json, mc_hist_*.png}`
and `build/records/line32.json` for `make signoff`. Ring results are cached per identical deck under
`build/sim/`, so a rerun only simulates what changed.

## Tools and packages

ngspice is driven directly with control scripts (`ngspice -b`), not through spicelib: spicelib runs
`-b -r`, which disables `meas` (flow notes). spicelib is still installed as the brief lists it.
laygo2 0.6.9 is pinned with its undeclared dependencies (numpy, pyyaml, matplotlib) for the layout
issues. All packages are pinned in `pyproject.toml`.

## Kit and tool findings (this machine)

- A pseudo-differential current-starved stage with a weak starved keeper behaved as two interleaved
  single-ended chains: under mismatch the chains drifted and stage-to-stage sigma was 4-8 %. The
  stage is now two starved inverters in series (complementary outputs by construction).
- A cap bank switched at the bottom plate left the plate floating: ring laps differed by 20 %.
  The switch is now a transmission gate on the output side.
- Code-gated starve legs inside each stage put code-dependent gate capacitance on the virtual rails;
  the starve current now comes from a shared 6b DAC mirrored into one footer/header per inverter.
- A starve device drawn as 96 um in 4 fingers (24 um per finger, beyond the model's 10 um) gave the
  line a NaN operating point ("Transient op failed") with no other warning. `galop.netlist` now refuses
  any device outside the sg13_lv model range (W 0.15-10 um per finger, L 0.13-10 um) when it renders.
- With every finger in range, the operating point still failed at ss/0 C: the MIM plates behind off
  cap-bank switches float. The benches set `.option rshunt=1e12` (1.2 pA per node; it does not matter
  for delays, and leakage benches will state it).
- The kit's MOS mismatch draws a length error dL of 2 nm sigma on EVERY instance whatever its width
  (`sg13g2_moslv_mismatch.lib` dl_mm): at L 0.13 um it is 1.5 % of L and sets the issue-14 stage's inverter
  mismatch; width does not average it, L does (docs/stage.md). Magic extracts a multi-finger device as one
  device per finger, so an extracted Monte Carlo draws dL per finger where the schematic draws it once.
- klayout-pex 0.6.12 writes a wrong netlist for a hierarchical GDS (every parasitic at the top level under the
  subcell's local net names): extract a flattened GDS (galop/stage_kpex.py refuses hierarchical netlists).
- The kit's PCell library (`sg13g2_pycell_lib/__init__.py`) preprocesses modules into
  `tempfile.gettempdir()/<module>_pre.py`, a fixed name, and deletes it after importing: two processes that import
  it at once race and one dies with FileNotFoundError (`/tmp/via_stack_code_pre.py`; 1 of 6 parallel imports
  failed here). It failed CI's kpex-delay on 17 Dec. `galop.layout.kit.db()` gives each import a private
  temporary folder (tests/test_layout.py imports it in 6 processes at once).
- The kit's analog pad `sg13g2_IOPadAnalog` (libs.ref/sg13g2_io/spice) simulates in DC and AC (with its rppd bulk
  `sub!` tied) but not in transient: the secondary protection's `dantenna` (darea model: 0.7 us transit time, soft
  breakdown) behind its 587 ohm stalls ngspice. Its schematic holds 0.16 pF; its extracted layout with the bond
  pad 0.71-0.73 pF (the bond pad model in sg13g2_bondpad.lib is an empty placeholder). The driver benches load
  the output with the measured admittance (docs/driver.md).
- The ORFS platform ihp-sg13g2 ships standard-cell liberty revision 0.1.3, the kit 0.1.4 (about 1800 lines of
  timing tables differ, footprints renamed): flow/config.mk hands ORFS the kit's files. ORFS has one RC corner
  (`rcx_patterns.rules`, Metal1 capacitance 1e-10 in setRC.tcl); the kit's min/nom/max openrcx rules (Magic-made)
  carry 2.1-2.6x IHP's nominal capacitance, even "min" 1.9x, so spec/timing.csv scales IHP's nominal by the
  kit's max/nom and min/nom ratios (docs/digital.md).
- The kit's rppd poly resistor (cells/pd_bias) has TC1 170 ppm/K and +/-10 % sheet resistance over
  res_bcs/res_wcs; galop/pdk.py pairs res_wcs with ss and res_bcs with ff (the pessimistic pairing).
