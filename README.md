# GALOP — pulsed-UWB edge-combining transmitter tile on IHP SG13G2

A test-chip tile for a 3-channel (3.45 / 4.05 / 4.65 GHz, 550 MHz pulses) pulsed-UWB transmitter after
Wentzloff & Chandrakasan, ISSCC 2007 (`docs/references/`): a 32-stage current-starved delay line that
doubles as a calibration ring, masked edges, two interleaved 15-edge combiners, XOR, DB-BPSK mask
registers and a scaled-inverter output driver, on 1.2 V `sg13_lv` devices. Phase 2 adds the PWAM-(4x2)
bipolar driver of Tang et al.

## Two commands

```
make setup      # checks tools and kit, makes .venv (Python 3.11) with the pinned packages
make            # main job: references, hand analysis (full sweep), sign-off report
make test       # CI short form (what .ci/run runs): reference check, short sweep, pytest, sign-off
```

Measured 16 Dec: `bash .ci/run` in a fresh clone pinned to 2 CPUs took 28.4 min (exit 0, 99 pytest passed,
sign-off 14 PASS / 0 FAIL / 6 PENDING). The line's CI form `make sim-ci` is not in it yet (issue 3).

`make setup` needs Python 3.11, ngspice 45, KLayout 0.30, Magic 8.3, Yosys, OpenROAD, Icarus Verilog
and `$PDK_ROOT/ihp-sg13g2`; anything missing is named in a one-line error. `PDK=ihp-sg13g2` is forced
by the Makefile and by `galop.pdk.env()` for every tool run (this machine's default is sky130A), and
the kit's `.spiceinit` is copied beside every deck in its run folder under `build/`.

## Make targets (the steps of the flow)

Each block adds its targets in `mk/<block>.mk`; its CI short form joins `make test` through `TEST_TARGETS`
and its full form joins `make` through `ALL_TARGETS`.

| target | what it does | status |
|---|---|---|
| `refs` | copies `../shared/references/*` to `docs/references/` (`refs-check` verifies sha256) | done |
| `hand` / `hand-short` | hand analysis: equations + stage sweep (15 corners / tt27 ss0 ff85), regenerates `docs/hand_analysis.{md,json}`; pytest checks the short sweep against the committed full one | done |
| `sim`, `sim-short`, `sim-ci`, `line-codes`, `mc N=500` | line benches (`galop/line_bench.py`, `docs/line.md`): ring f versus code, SAR calibration, pulse edges, Monte Carlo, planted starve fault | 4 of 5 line rows PASS at tt/27, ss/0, ff/85 (schematic); channel_centre fails at ff/85 C 3.45 GHz (+38.7 MHz: ring-to-pulse ratio drift), so `sim-ci` is not in `make test` (issue 3) |
| `segment-fit`, `mc-groups`, `stage-floor`, `diff-probe` | sizing aids: DAC/cap-bank fit and scan, one device group's share of the edge mismatch, the stage's fast end against a wiring estimate, the one-inversion candidate stage (`cells/delay_cell_diff`, issue 4) | aids only: they print, they sign nothing off |
| `layout`, `drc`, `lvs`, `layout-check`, `layout-faults` | laygo2/klayout.db generators of delay cell, starve bias, line; kit DRC (full deck, `--no_density`), kit LVS deep (status read from the lvsdb, never the exit code); guard-ring and dummy-stage check; planted faults (`mk/layout.mk`, `docs/layout.md`) | done for the line (issue 4) |
| `pex`, `pex-rows`, `pex-mc`, `pex-short` | Magic flat RC extraction of the line (`galop/pex.py`), extracted ring, rows and Monte Carlo (`galop/pex_line.py`) | extraction and re-simulation run; the extracted line is 1.6-1.8x slower than the schematic and misses 4.65 GHz: the stage topology must change (issue 4, `docs/layout.md`) |
| `driver-sim(-short)`, `driver-layout`, `driver-drc`, `driver-lvs`, `driver-pex(-short)`, `driver-fault` | output driver (`mk/driver.mk`, `docs/driver.md`) | schematic rows pass; extracted step being fixed (issue 6) |
| `digital-rtl`, `digital-gls`, `digital-grt`, `digital` | SPI registers, PN mask select, ring counter, SAR FSM; Yosys + ORFS, kit DRC/LVS (`mk/digital.mk`, `docs/digital.md`) | done: 0.0487 mm2, DRC 0, LVS PASS, SAR converges on the line's simulated table (issue 7) |
| `combiner-*` | edge combiners + XOR (`mk/combiner.mk`, `docs/combiner.md`) | rows PASS at tt/27, ss/0, ff/85; `combiner-sim-short` in CI (issue 5) |
| `signoff` | reads `build/records/*.json`, prints every spec row per corner (measured, limit, brief figure, margin, view, PASS/FAIL/PENDING), writes `build/signoff/report.json`, exits 1 on any FAIL | done |
| `datasheet` | later | not started |

## Where things are

```
spec/spec.csv            the specification table: brief figure, our limit, reason (frozen: spec.csv.sha256)
cells/delay_cell/        delay cell template (two starved inverters, cap bank, window gate NAND3), 12-stage ring bench
cells/delay_cell_diff/   candidate one-inversion stage for issue 4 (pseudo-differential, starved keeper) + its ring bench; not used by the line
cells/starve_bias/       6b code DAC and mirror bias of the line (template), DC bench
cells/line32/            32-stage line with ring/pulse mux (template), ring and pulse benches
galop/                   Python: hand.py (equations), pdk.py, ngspice.py, netlist.py, sizing.py, sim.py,
                         ring.py, sar.py, pulse.py, line_bench.py, spec.py, records.py, signoff.py,
                         segment_fit.py, mismatch_groups.py, stage_floor.py, diff_probe.py (sizing aids)
tests/                   pytest (tests/cases: our inputs; tests/fixtures: from elsewhere)
docs/                    hand_analysis.md (generated), references/ (copied by `make refs`)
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
  from 1), and the planted fault (stage 10's starve devices at half width, made by the same template).
  Jobs run one ngspice thread each in a process pool over `nproc` (`GALOP_JOBS` overrides).

How to run each line bench:

```
make sim-ci            # CI form (not yet in make test): tt/27, ss/0, ff/85 at the committed SAR codes (tests/cases/line_cal_codes.csv):
                       #   each code checked against its neighbours (still the SAR's answer?), pulses,
                       #   20 MC at tt + 5 at ss/ff, planted fault
make sim-short         # tt/27, ss/0, ff/85: kappa characterised at tt/27, the whole SAR per channel (ring
                       #   runs on demand), pulses, 20+10+10 MC, fault
make line-codes        # copy sim-short's codes to tests/cases/line_cal_codes.csv (commit it after a design change)
make sim               # all 256 codes x 15 corners, SAR everywhere, 100 MC at tt (hours on 8 cores)
make mc N=500          # Monte Carlo only, tt/27 C, N fixed seeds from 1
GALOP_JOBS=4 make ...  # worker count (default nproc); one ngspice thread per job
```
Results: `build/line32/{ring_*.csv, f_vs_code_*.png, sar_*.json, pulse_*.json, mc_hist_*.png, fault.json}`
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
