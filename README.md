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
make            # main job: every bench's full form, then the unmet list (full form), the sign-off table, the docs check
make test       # CI (what .ci/run runs): the kit corner-sense check first, every bench's short form and planted
                #   fault, then the unmet list, the sign-off table, the review cases (../shared/cases/c-gate-nonfinite)
                #   and the docs check (every tagged figure of the docs against this run: "Figures in the docs")
```

What `make test` shows and what it does not (session 10, issues 27-28; details in the sections below):
- shown in CI: every laid-out block clean on the kit's full DRC deck WITH its antenna rules (`--antenna`), LVS
  deep; planted faults as patches/scripts on copies (no fault option in the product), incl. an antenna-only DRC
  fault with its just-inside twin, CDL port swaps in a sub-cell line and W/L just past the LVS tolerance; the
  corner mapping held to the kit's sense at 15 labels before any bench; every CI Monte Carlo shows its dies
  differ (Pelgrom floor); a record without a finite number fails the list; the line at tt/27 plus its range
  ends at ff/0 (3.45 GHz: FAILS by <!--fig rec channel_centre ff0 schematic-->107<!--/fig--> MHz, listed) and ss/85 (4.65 GHz); the driver at tt/27, ss/85, ff/0
  (every channel) and ss/0, ff/85 (4.65 GHz), schematic PASS; the extracted driver (4.65 GHz, redrawn in
  session 10: single-diffusion leg stacks and the pre-driver in one compact block) at tt/27 PASS (peak
  <!--fig rec peak_output tt27 extracted-->363<!--/fig--> mVpp, steps) and at ss/85 steps PASS, peak FAIL (<!--fig rec peak_output ss85 extracted-->189<!--/fig--> mVpp, listed with analysis and
  nine attempts, the ninth (segmented legs) drawn and extracted worse, 106 mVpp, not adopted: docs/driver.md); the extracted line at tt/27 (TopMetal2 supply straps added in session 10):
  fastest code 3612 MHz, so channel_centre, edge30_error, dbbpsk_shift FAIL and edge_mismatch is indicative,
  each listed with its analysis and 11-13 measured attempts (docs/layout.md "Extracted line: analysis and
  attempts"; the cure, the issue-14 stage built into the line, is issue 16).
- not shown: the line's ss/0, ff/85 rows and its Monte Carlo at the extreme corners (make sim-short / sim);
  any full form (`make`: not run this session); the digital block's GDS, DRC, LVS and its four layout faults
  (`make digital` only: run by hand this session, all as expected, docs/digital.md); the extracted rows at
  ss0/ss85/ff0/ff85 of the line and ss0/ff0/ff85 of the driver (the driver's at 4.65 GHz ARE in CI since this
  session: ss/0 219 mVpp FAIL and listed, ff/0 and ff/85 pass; its other two channels only in `make driver-pex`); the tile.

Benchmark (18 Dec, session 10): commit 28f6423 (the product of this session; later commits change docs, the list
and attempt patches only), plain `.ci/run` on a clean clone with a read-only shared/, empty HOME, CI=true,
`taskset -c 0,1` (2 CPUs) while two other jobs used 2-4 of the machine's other cores: exit 0 in 2827 s wall (47.1 min),
5515 CPU-s user + 72 s sys; every step, the unmet list, the review cases and the docs check passed; the budget (60 min on
2 cores) holds by ~13 min (history: commit 28f6423, `.ci/run` on 2 pinned CPUs; not re-run).

Benchmark (17 Dec, session 9): commit 2b8d155, plain `.ci/run` on a clean clone with a read-only shared/, empty
HOME, CI=true, `taskset -c 0,1` (2 CPUs), the rest of the 8-core machine nearly idle: 3113 s wall (51.9 min),
6088 CPU-s user + 67 s sys; every step, the unmet list and the review cases passed, and the docs check failed on one
tag of a wall time (fixed in the next commit: a timing is no checked figure). The largest step is the line's
sim-ci (1224 s wall on 2 workers, with the range ends); the budget (60 min on 2 cores) holds by ~8 min
(history: commit 2b8d155, `.ci/run` on 2 pinned CPUs; not re-run).

Benchmark (17 Dec, session 8): fresh clones with a read-only shared/, empty HOME, `taskset -c` on 2 CPUs,
`make setup && make test` with every recipe line timed through a make SHELL wrapper (wall and CPU, children
included); two or three such runs and helpers shared the 8-core machine, so wall times are pessimistic:
- commit 030a1ff, plain `.ci/run` (no wrapper), with one other run beside it: exit 0 in 2636 s (43.9 min)
  (history: commit 030a1ff, `.ci/run`; not re-run).
- commit 62dd421: exit 0 in 3276 s wall (54.6 min); `make test`'s steps 5694 CPU-s in 3156 s. Largest steps (CPU-s):
  line sim-ci 1354 (tt/27 only, 3 Monte Carlo dies with their rings), pex-short 659, combiner short 503,
  driver short 463, digital-grt 324, kpex-delay 315, stage-pex-short 307, driver-pex-short 198, crosscheck 170,
  stage-sim-short 161 (range), hand-short 139, pytest 94 (history: commit 62dd421, `make test` timed; not re-run).
- commit c98592b (the same with hand-short at 3 corners and 4 dies): exit 0 in 3119 s (52.0 min), 6074 CPU-s
  (history: commit c98592b, `make test` timed; superseded).
- commit 21ec83a: exit 0 in 3128 s, 6103 CPU-s (history: commit 21ec83a, `make test` timed; superseded).
On an otherwise idle 2-core machine `make test` is about CPU/2 + setup: ~49 min. Session 7 measured 104.8 min
(the line's CI form at 3 corners: 4246 s alone; history: commit 030a1ff, `make test` timed; superseded); its cuts are in galop/line_bench.py (CI_CORNERS) and
galop/hand.py (SWEEP_CI_CORNERS), with the rows they stop running on the unmet list.
Session 6: 2450 s on 2 CPUs (history: commit 18e5381, `make test` timed; superseded).

`make setup` needs Python 3.11 and 3.12 (pyenv), ngspice 45, KLayout 0.30, Magic 8.3, Yosys, OpenROAD,
Icarus Verilog and `$PDK_ROOT/ihp-sg13g2`; a missing tool that a Debian package provides is installed
(root, `apt-get update` once), anything else missing is named in a one-line error. `PDK=ihp-sg13g2` is forced
by the Makefile and by `galop.pdk.env()` for every tool run (this machine's default is sky130A), and
the kit's `.spiceinit` is copied beside every deck in its run folder under `build/`.

## The unmet list (read this before any figure)

`spec/unmet.csv` is the one place a miss may stand. Every `make test` (CI) and every `make` ends by printing
it (each entry, its listed best figure, this build's figure beside it, a count) and then the sign-off table
(every record: measured, limit, brief figure, margin, corner, view; `FAIL*` = a listed miss, `PASS~` = a
Monte Carlo pass on fewer runs than the row needs, which proves nothing yet; a FAIL on few runs is a FAIL).
The run FAILS, naming the item, when:
1. a FAIL record or a failing check is not on the list (a Monte Carlo row's entry holds a FAIL only when its best
   figure itself fails the row: an "(indicative)" pass, a passing figure or "not run" holds none;
   `galop.unmet.holds_fail`, issue 23);
2. a listed (row, corner, view) now has a PASS record (take it off);
3. a required (row, corner, view) (every spec row at tt27, ss0, ss85, ff0, ff85, schematic AND extracted;
   tile_area once) or an item of `spec/scope.csv` (every cell, view, bench, planted fault and phase-2 item
   of the brief, with the make target and the records that prove it) is neither proven nor listed;
4. a listed "not built" item now produces its records;
5. a row record holds no finite measurement (NaN, +/-Infinity, null, a string or a bool as `measured`): it is
   no measurement, so it is neither a PASS nor a listed miss, whatever the list holds; the error names the
   records file and the record's index. A malformed record (unknown corner or view, no temperature, a negative
   Monte Carlo count) stops the check with a one-line error naming the file. A check record whose figure is
   NaN/inf cannot pass (`galop/records.py`, `galop/spec.py` `is_measurement`).

After the list, `make test` runs the review cases that need this build's records (`galop/review_cases.py`):
each file of `../shared/cases/c-gate-nonfinite` (committed copy: `tests/fixtures/c-gate-nonfinite`) is added
on its own to a copy of `build/records`, and the unmet-list check must then exit non-zero naming it; `make test`
fails if it does not (or if the build's own check fails, since the case needs a passing build).

CI runs the short forms; a cell or item that only `make` runs is proven in CI only by the committed
`docs/signoff_full.json` that `make` writes, and only while the design sources are unchanged (hash), else it
stays on the list. Columns: item, kind (row | cell | view | bench | fault | phase2), corner, view, best
figure with unit (or "not built" / "not run"), attempts (where three recorded attempts are), note.

**Release rule:** no tag is cut while the list holds an entry that is not proven out of reach, i.e. an
entry without an analysis and three recorded attempts (the `attempts` column) and its best figure.
`python -m galop.unmet --draft` prints what this build leaves unmet, to edit into the list.

## Figures in the docs

Every measured figure in this README and `docs/*.md` is one of three kinds (`galop/docs_check.py`):
1. **generated**: written by the command that measures it (`docs/hand_analysis.md` by `make hand`, re-rendered
   from its committed JSON by `python -m galop.hand --render`; `docs/stage_table.md` by the stage bench); such a
   file says "Generated by" in its first lines;
2. **tagged**: ``<!--fig SOURCE ARGS-->303.2<!--/fig-->`` (invisible when rendered) names the record or build output
   that holds it: `rec ROW CORNER VIEW` (a row record, e.g. `rec peak_output ss0 schematic`, `margin=1` for its
   margin), `check NAME` (a check record), `json build/FILE PATH` (any JSON the benches write, with filters such
   as `rows[corner=ss,temp=0,f_ghz=4.65].vpp_mv.7` and `agg=min|max|sum`), `gds build/FILE w_um|h_um|area_mm2` (the
   bounding box of a GDS this build draws); `scale=` converts units. The figure must equal the build's value
   within half a unit of its last printed digit (303.2 accepts 303.15-303.25). `make test` ends with
   `python -m galop.docs_check --form ci` after every bench and fails on a mismatch or a tag whose record is
   missing, one line each naming the doc, line and record; tags with `form=full` are figures only `make` makes and
   are checked at the end of `make` (`--form full`);
3. **history**: a figure this build does not remake sits in a paragraph (a block of non-blank lines) that carries
   ``(history: commit abc1234, `make X`; superseded)`` (or ``; not re-run)``: measured once, not contradicted), on
   one line: the commit and command it came from. A note that is the whole first paragraph under a heading covers
   the section; a note in a caption ending with ':' covers the table or list it introduces. The named commit must
   exist in the clone (the check fails otherwise).
A wall or CPU time is never tagged (it depends on the machine and its load; the check refuses a `json` tag on a key such as `seconds`, `wall_s` or `cpu_s`): timings are history or benchmark figures.
A figure of the design (a size, a limit, a channel frequency) is none of these. `make docs-untagged` lists the
number+unit figures that are neither tagged nor under a history note (an aid, not a gate: it cannot tell a design
value from a measurement, so it cannot fail a run; what it lists after this change is design values and a few
derived sums).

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

What runs in `make test` (CPU-seconds of each step run alone on branch i27, GALOP_JOBS=2, on a shared 8-core
machine; the old figure is the same step, or the old inline fault's runs, measured the same way on 34f7d49;
(history: commit 1caded8, `python -m galop.faults` each step timed alone; not re-run):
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
  it from both sides. New in make test: 28 CPU-s. Session 10 adds cdl_w_past_driver: the driver's MPS0_0 W 2e-6
  wider FAILS its LVS too, the cell whose LVS passes with ambiguous net pairs (galop/lvs.py; about 5 CPU-s).
- `line-faults` (stage 10's starve devices at half width; the line bench's cheap CI form in the copy: 4.05 GHz,
  nominal die, the committed code, 1 ring + 2 pulses): edge_mismatch 14.8 % and edge30_error 0.69 td FAIL; 101
  CPU-s (old inline fault inside sim-ci, 1 ring + 1 pulse at 5 ps: 76).
- `driver-faults` (tile_stack: the tile's standby lower bound 11.0-26.0 uA FAILS the 10 uA row at every code;
  driver_stack: the driver's own standby check FAILS, cut 0.99x; driver_open_legs: gain_steps and peak_output
  FAIL): 46 CPU-s (old `driver_bench --fault`: 63, with a fault-free tile deck that driver-sim-short now runs);
  `driver-pex-short` then runs driver_thin_legs (extracted, 4.05 GHz: peak 17 mVpp, steps 1.53 dB FAIL): the
  step 154 CPU-s in all (old 157). The healthy extracted driver then already FAILED both rows (43 mVpp, 0.53 dB
  at 4.65 GHz) (history: commit 34f7d49, `make driver-pex-short`; superseded). Since issue 28 the healthy
  extracted driver passes both rows at tt/27 and the fault (legs 4-7 enables at 0.15x) FAILS them: 183 mVpp,
  2.00 dB; `make driver-pex-short` with the fault 230 CPU-s (user + sys, this shared machine, 17 Dec).
- `combiner-fault` (stage 1's mask stuck at 0; the bench's short form at 4.05 GHz in the copy, R0 and R1): the
  combiner's pulse check FAILS; 80 CPU-s (old `--fault-only`, the driver's input C and one R0 transient: 51).
- In all, the fault steps: about 600 CPU-s against 544 before (+56, of which 28 are the new CDL faults). A whole
  `make test` of this branch (clean clone of 2bb887b, TEST_JOBS=2, GALOP_JOBS=2, the machine shared with other
  runs): 3940 CPU-s, 41 min wall; the fault steps in it 664 CPU-s (a loaded machine's CPU-seconds run higher).
- pytest runs the RTL faults (rtl_reg_bit, rtl_pn_tap, rtl_sar_order: patches on a copy of rtl/) and checks that
  every fault file is headed and applies to the product as it is now.

The digital block's layout faults are scripts in `tests/faults/` too (session 10), run by `make digital` after the
flow on copies of the routed GDS and its LVS netlist (`galop/digital.py` has no fault code left):
digital_m1_sliver (a Metal1 rectangle 0.155 um wide, M1.a is 0.16: DRC must FAIL) with its twin digital_m1_inside
(0.160 um: must PASS), digital_drop_cell (one nand2 instance left out of the CDL: LVS must FAIL) with its twin
digital_move_cell (the same instance moved: must PASS). They need the full ORFS flow, which `make test` does not
run, so they stay on spec/unmet.csv as not run in CI (fault_digital_drc, fault_digital_lvs). The line's opened cap-bank bit for the tuning range
(fault_line_open_cap_tuning) stays not built (its template option is gone with the others).

## Make targets (the steps of the flow)

Each block adds its targets in `mk/<block>.mk`; its CI short form joins `make test` through `TEST_TARGETS`
and its full form joins `make` through `ALL_TARGETS`. Every bench is in both. A bench exits 1 only on a
miss that is not on the unmet list, so the run continues past a listed miss.

| target | what it does | in |
|---|---|---|
| `refs` / `refs-check` | copies `../shared/references/*` to `docs/references/` / verifies sha256 | make / test |
| `corner-sense` | the corner mapping of `galop/pdk.py` held to the kit's documented sense at every label (`galop/corner_sense.py`, "Benches"); every other step waits for it | make, test |
| `hand` / `hand-short` | hand analysis: equations + stage sweep (15 corners / tt27, the CI budget), regenerates `docs/hand_analysis.{md,json}` | make / test |
| `sim` / `sim-ci` | line benches (`galop/line_bench.py`, `docs/line.md`): ring f versus code, SAR, pulse edges, Monte Carlo; `sim` all 256 codes x 15 corners, `sim-ci` the committed codes at tt27 (the CI budget) and the tuning range's ends where they are worst (ff0 3.45 GHz, ss85 4.65 GHz: one channel each, +358 CPU-s) | make / test |
| `line-faults`, `driver-faults`, `combiner-fault`, `lvs-cdl-faults`, `digital-faults` | planted faults (`galop/faults.py`, `tests/faults/`, below): line starve; driver stack/open legs/tile stack; combiner stuck mask; CDL port swaps and W/L just past the LVS tolerance; RTL faults (pytest in CI, `digital-faults` by hand) | make, test |
| `mc N=500` | 500-run Monte Carlo of the line at tt/27 C | make |
| `sim-short`, `line-codes`, `line-end-codes` | the SAR at tt27/ss0/ff85 with 20/10/10 Monte Carlo runs and at the range-end pairs; copy its codes to `tests/cases/line_cal_codes.csv` (`line-end-codes`: the SAR at the range-end pairs only, merged into that file) | by hand after a design change |
| `segment-fit`, `mc-groups`, `stage-floor`, `diff-probe` | sizing aids (print only, sign nothing off) | by hand |
| `layout`, `drc`, `lvs`, `layout-check`, `layout-faults` | line cells: generators, kit DRC (full deck with the kit's antenna rules: `--no_density --antenna`), kit LVS deep, guard-ring/dummy check, planted faults | make, test |
| `layout-antenna-fault` | planted antenna fault (issue 21), test-owned: `tests/faults/lib/antenna_plate.py` damages a copy of the delay cell with a Metal3 plate on its gate-only `mask` input: at metal/gate area 202 the kit's antenna rules (Ant.b, limit 200) must fail it, and only they; its twin at 198 must pass. Every block DRC of `make test` (`drc`, `stage-drc`, `combiner-drc`, `driver-drc`, and the DRC faults) runs `galop/drc.py`, i.e. the full deck with `--antenna` | make, test |
| `pex` / `pex-rows` / `pex-mc` / `pex-short` | extracted line (Magic flat RC): ring table (report), the rows at the five corners, 40-run Monte Carlo / CI form at tt/27 C | make / test |
| `driver-*` | output driver (`mk/driver.mk`, `docs/driver.md`) | make, test |
| `digital-rtl`, `digital-gls`, `digital-grt` / `digital` | SPI registers, PN mask select, ring counter, SAR FSM; Yosys + ORFS, kit DRC (full deck with antenna rules)/LVS (`docs/digital.md`). The block's GDS, and so its DRC and LVS, exist only in `make digital` (full): CI stops at global route | test / make |
| `combiner-*` | edge combiners + XOR (`mk/combiner.mk`, `docs/combiner.md`) | make, test |
| `stage-layout`, `stage-drc`, `stage-lvs`, `stage-layout-check`, `stage-faults` | issue-14 pseudo-differential stage drawn by hand (`cells/pd_stage/layout.py`) and its 16-stage chain; planted faults incl. an open via | make, test |
| `stage-sim-short` / `stage-pex-short` / `stage-sim` | the stage's sizing bench (`galop/stage_bench.py`, `docs/stage.md`): range at the segment ends and Monte Carlo, schematic / extracted chain at tt/27 / both views at the five corners and sf/fs 27 C, Monte Carlo 20/10/10 at the 4.05 GHz code, the report table `docs/stage_table.md` (`galop/stage_report.py`) | test / test / make |
| `setup-kpex`, `kpex-compare`, `kpex-delay` / `kpex-delay-chain` | second extractor klayout-pex in `.venv-kpex` (part of `make setup`); per-net C against Magic (`galop/kpex.py`, `docs/extraction.md`); per delay: both extractors, C only, in the stage bench beside the schematic and Magic RC (`galop/stage_kpex.py`, `docs/extraction.md` "Per delay"), on one stage cell along the chain at tt/27 / on the whole chain at tt/27 and ss/85 | setup / make, test / make |
| `crosscheck` | every reported figure against a second, independent measurement (`galop/crosscheck.py`, `docs/verification.md`) | make, test |
| `docs-check` / `docs-untagged` | every tagged figure of README.md and docs/*.md against this build's outputs (the last step of `make test` and `make`, after the unmet list) / the figures not yet tagged or marked as history | end of test and make / by hand |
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
                         metrics.py (one definition per spec row), crosscheck.py (second measurements),
                         docs_check.py (every tagged figure of the docs against this build)
spec/scope.csv           every item of the brief with its make target and proof; spec/unmet.csv what is not met
tests/                   pytest (tests/cases: our inputs; tests/fixtures: from elsewhere)
docs/                    hand_analysis.md (generated), verification.md (figure cross-checks), tile_budget.md,
                         references/ (copied by `make refs`)
```

Every cell is one jinja2 template that renders both the simulation netlist (kit devices are
subcircuits: `X` prefix) and the LVS CDL (`M`/`C` prefixes), so layout will be checked against exactly
what was simulated. One exception: the output driver's five antenna diodes (kit dantenna on its gate-only
inputs, issue 21) are in its CDL only; the kit's diode model stalls an ngspice transient, and what the benches
omit is measured (0.27 fF, <= 0.36 nA per diode; docs/driver.md). Ideal sources and load capacitors live only in the benches (`tb_*.sp.j2`).

## Benches

- `python -m galop.corner_sense` (`make corner-sense`, in `make test` and `make` before every other step: the
  Makefile makes each step wait for it, and a failure stops them) — the corner mapping held to its labels (issue
  26). `galop/pdk.py` is the one place that maps a corner label to kit sections: `model_libs` (cornerMOSlv.lib
  `mos_<c>`, cornerCAP.lib `CAP_FOR`, cornerRES.lib `RES_FOR`) and `pad_libs` for the kit pad (cornerMOShv.lib
  `mos_<c>`, cornerRES.lib, cornerDIO.lib `DIO_FOR`). For each of the 15 labels (tt ss ff sf fs x 0/27/85 C:
  `pdk.TEMPS`; a bench label at another temperature is refused) the bench renders
  `cells/kit_sense/tb_corner_sense.sp.j2` with exactly those lines and `.temp`, and measures unit kit devices
  family by family: sg13_lv NMOS / PMOS saturation current (W/L 1/0.13 um, |Vgs| = |Vds| = 1.2 V), a 10 x 10 um
  cap_cmim (AC, 1 MHz), a 1 x 10 um rppd (0.1 V DC); with `pad_libs` sg13_hv NMOS / PMOS (1/0.45 um, 3.3 V), the
  rppd again and a schottky_nbl1 at 0.3 V; and the temperature ngspice used (a B source reading `temper`).
  Required, against tt at the same temperature: ss both MOS currents at most x0.97, ff at least x1.03, sf NMOS
  lower and PMOS higher, fs the reverse (the kit's section headers: "Slow n, Slow p", ...); the pairing
  `galop/pdk.py` documents for MIM and rppd (ss: cap_wcs / res_wcs, at least x1.03; ff: cap_bcs / res_bcs, at most
  x0.97; sf/fs: typical, within 1 %) and for the schottky (ss lower, ff higher, sf/fs equal); the read-back
  temperature equal to the label within 0.01 C; at each corner the lv MOS currents falling by at least
  0.02 %/K and the rppd rising by at least 0.005 %/K from each temperature label to the next. A miss prints one
  line `galop/pdk.py corner mapping: label ss/0 C, sg13_lv NMOS Id ... (deck loaded cornerMOSlv.lib mos_ff); fix
  ...` and records check `kit:corner_mapping` FAILED (spec/scope.csv `corner_mapping`; the unmet list fails on
  it). Figures of this build: "Kit and tool findings". Cost: 30 op/AC decks, about 2 CPU-s.
  What keeps the benches on that mapping: `galop.netlist.render` refuses a deck rendered with `libs=` unless it
  names its label (`corner=`, `temp=`) and its kit corner-library lines are exactly `model_libs`/`pad_libs`'s
  sections for that label (their `_mismatch` twins allowed) with one `.temp` equal to the label
  (`pdk.check_deck`; the two decks written outside the templates call it too); `galop.ngspice.run_deck` refuses
  any deck whose kit lines are no single label's sections or whose `.temp` is not a checked label
  (`check_models`); tests/test_corner_sense.py scans the sources (every `libs=` built only from
  `model_libs`/`pad_libs` of the same corner, no `.lib corner*.lib` string outside `galop/pdk.py`, one
  `.temp {{ temp }}` per bench template, every label in the make fragments and sources inside the checked set),
  ties `model_libs(mismatch=True)` to the checked nominal sections (and checks that the kit's `_mismatch` sections
  carry their nominal section's corner parameters), and runs the check on both sides: the real mapping passes;
  deliberately wrong copies (ss/ff MOS swapped, sf/fs swapped, ss retyped to tt, cap / rppd / diode pairings
  swapped, sf paired with cap_wcs, the pad's hv ss/ff swapped, 85 C decks simulated at 0 C) fail with the line
  naming the mapping; each margin has a case just inside and just past. Not checked: that a bench records its
  figures under the same label variable it rendered with (each bench passes one `corner` to both; the render
  guard ties the deck to the `corner=` it is given); the `_stat` sections (not used).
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

What a Monte Carlo in `make test` proves (issue 23; `galop/mc_dies.py`). Each one must show that its dies carry
the kit's mismatch: the per-stage delays of every die, in units of the die's mean, against the nominal die of the
same deck, code and step and against every other die; the smallest RMS difference must reach a floor derived from
the hand analysis's Pelgrom estimate sigma_P of the stage-delay sigma (kit mismatch parameters and the circuit's
sizes, never the measured figure): floor = sigma_P sqrt(chi2_nu^-1(1e-4) / n), the RMS a die WITH sigma_P falls
below once in 10^4. A die without mismatch is the nominal die to the last digit (RMS 0). A failed sign is a
failing check `mc_dies:<mc>` owned by its own scope item, which the list does not hold: the bench exits 1, CI fails.

| Monte Carlo in CI | dies | floor | smallest die difference, with the kit's mismatch | without (decks rendered with no mismatch sections) |
|---|---|---|---|---|
| line, `make sim-ci` (pulse, 29 stage delays) | 3 + nominal | 0.471 % (0.532 x 0.886 %) | 1.554 % (median 1.97 %): PASS | 0 %: FAIL, exit 1 |
| line, its dies' rings (period) | 3 + nominal | 1.4e-5 % (0.886 % / 8, x 1.25e-4) | 0.251 % (median 1.52 %): PASS | 0 %: FAIL, exit 1 |
| issue-14 stage, `make stage-sim-short` (8 window-edge spacings) | 3 + nominal (seed 0, added) | 0.214 % (0.194 x 1.106 %) | 2.121 % (median 3.06 %): PASS | 0 %: FAIL, exit 1 |
| extracted line, `make pex-short` (29 stage delays) | 1 + nominal | 0.471 % | 1.444 %: PASS | 0 %: FAIL, exit 1 |

Held against the specification: a Monte Carlo row on fewer runs than it needs is "PASS~" and stays listed (it
proves no pass), but its FAIL fails CI unless the list gives a FAIL figure (see the unmet list, rule 1):
edge30_error is the worst over fixed seeds from 1, so a FAIL on the CI's seeds 1..3 IS the 20-run sign-off's FAIL;
edge_mismatch's sample sigma over the CI's dies is the row's own estimator (docstring of `galop.unmet.holds_fail`).
What the CI Monte Carlo does NOT prove: a pass of edge_mismatch / edge30_error (3 dies at tt/27 C; the rows need
20 and run at ss/0, ff/85 only in `make sim-short`); the extracted line's figure (1 die at the fastest code; before session 10's TopMetal2 supply straps its
NOMINAL die had a 1.45 % stage-to-stage spread, a 5 % ramp of the stage delay along the line from the supply IR
drop, now 0.3 %: docs/line.md, docs/layout.md attempt 13); that each die's ring is the SAME die as its pulse (its mismatch is shown drawn; the pulse and ring
offsets of a die agreed to 0.06-0.32 % here, not checked). The full forms (`make sim`, `mc`, `stage-sim`, `pex-mc`)
write the same signs (their checks are owned by the listed full-form items). Cost in `make test`: the stage's
seed-0 chain run, +12 CPU-s (stage-sim-short's Monte Carlo 39.4 -> 51.5 CPU-s, loaded host); the line and the
extracted line reuse runs they already made; the signs and their tests take about 2 s.

How to run each line bench:

```
make sim-ci            # CI form (in make test): tt/27 whole (the 60-minute budget) at the committed SAR codes
                       #   (tests/cases/line_cal_codes.csv): each code checked against its neighbours (still the
                       #   SAR's answer?), pulses, 3 MC dies each calibrated by its own ring (indicative: the row
                       #   needs 20; the dies must differ from the nominal die: check mc_dies:line32_tt27), plus the tuning range's ends
                       #   where they are worst: ff/0 C at 3.45 GHz (slow end) and ss/85 C at 4.65 GHz (fast end),
                       #   that channel's committed code, its neighbours, the next cap segment's end when the code is
                       #   a range end, its nominal pulse (a failing figure is a record: ff/0 C 3.45 GHz FAILS, see
                       #   the unmet list; a pass on one channel is printed only). ss/0 and ff/85 are listed as not
                       #   run in CI
make line-end-codes    # the SAR at those range-end pairs (committed kappa); adds their codes to line_cal_codes.csv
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
  (history: commit baed5fa, `make sim-short` on the old stage; superseded)

- A cap bank switched at the bottom plate left the plate floating: ring laps differed by 20 %.
  The switch is now a transmission gate on the output side (history: commit baed5fa, `make sim-short` on the old bank; superseded).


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
  (history: commit c10ca12, `python -c` imports by hand; not re-run)

- The kit's analog pad `sg13g2_IOPadAnalog` (libs.ref/sg13g2_io/spice) simulates in DC and AC (with its rppd bulk
  `sub!` tied) but not in transient: the secondary protection's `dantenna` (darea model: 0.7 us transit time, soft
  breakdown) behind its 587 ohm stalls ngspice. Its schematic holds <!--fig json build/driver/pad_short.json rows[*].c_kit_schematic_pf agg=min-->0.15<!--/fig-->-<!--fig json build/driver/pad_short.json rows[*].c_kit_schematic_pf agg=max-->0.17<!--/fig--> pF; its extracted layout with the bond
  pad <!--fig json build/driver/pad_short.json rows[*].c_pf agg=min-->0.71<!--/fig-->-<!--fig json build/driver/pad_short.json rows[*].c_pf agg=max-->0.73<!--/fig--> pF (the bond pad model in sg13g2_bondpad.lib is an empty placeholder). The driver benches load
  the output with the measured admittance (docs/driver.md).
- The ORFS platform ihp-sg13g2 ships standard-cell liberty revision 0.1.3, the kit 0.1.4 (about 1800 lines of
  timing tables differ, footprints renamed): flow/config.mk hands ORFS the kit's files. ORFS has one RC corner
  (`rcx_patterns.rules`, Metal1 capacitance 1e-10 in setRC.tcl); the kit's min/nom/max openrcx rules (Magic-made)
  carry 2.1-2.6x IHP's nominal capacitance, even "min" 1.9x, so spec/timing.csv scales IHP's nominal by the
  kit's max/nom and min/nom ratios (docs/digital.md). (history: commit 112ef4a, `diff` of the kit files by hand; not re-run)

- The kit's rppd poly resistor (cells/pd_bias) has TC1 170 ppm/K and +/-10 % sheet resistance over
  res_bcs/res_wcs; galop/pdk.py pairs res_wcs with ss and res_bcs with ff (the pessimistic pairing).
- The corner sections measured (`make corner-sense`, unit devices as in "Benches"; 17 Dec, this machine), ratio to
  tt at 27 C (tt: lv NMOS 400.5 uA, lv PMOS 211.5 uA, MIM 151.6 fF, rppd 2639 ohm, hv NMOS 532.7 uA, hv PMOS
  219.3 uA, schottky 6.19 uA):

  | label | lv NMOS | lv PMOS | MIM C | rppd R | hv NMOS | hv PMOS | schottky |
  |---|---|---|---|---|---|---|---|
  | ss | x0.791 | x0.806 | x1.099 | x1.097 | x0.871 | x0.823 | x0.725 |
  | ff | x1.230 | x1.287 | x0.901 | x0.903 | x1.134 | x1.179 | x1.345 |
  | sf | x0.889 | x1.133 | x1.000 | x1.000 | x0.933 | x1.091 | x1.000 |
  | fs | x1.110 | x0.899 | x1.000 | x1.000 | x1.065 | x0.912 | x1.000 |

  The MOS, MIM and rppd ratios hold within 0.01 at 0 and 85 C; the schottky's spread with temperature (ss x0.695
  at 0 C to x0.798 at 85 C, ff x1.411 to x1.224). Temperature at tt, 0/27/85 C: lv NMOS 408.0/400.5/380.5 uA, lv PMOS
  215.2/211.5/206.7 uA, rppd 2630/2639/2664 ohm (+0.013 to +0.016 %/K: the kit's tc1 170 ppm/K less its contact
  term), MIM flat; ngspice reads back exactly the deck's `.temp`. Every section behaves as its kit header says
  (cornerMOSlv/MOShv "Slow n, Slow p" ..., cornerCAP/cornerRES "Best Case" = smaller C and R); cornerDIO's
  sections change only the schottky (the pad's dantenna/dpantenna are the same in all three).
