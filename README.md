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

`make setup` needs Python 3.11, ngspice 45, KLayout 0.30, Magic 8.3, Yosys, OpenROAD, Icarus Verilog
and `$PDK_ROOT/ihp-sg13g2`; anything missing is named in a one-line error. `PDK=ihp-sg13g2` is forced
by the Makefile and by `galop.pdk.env()` for every tool run (this machine's default is sky130A), and
the kit's `.spiceinit` is copied beside every deck in its run folder under `build/`.

## Make targets (the steps of the flow)

| target | what it does | status |
|---|---|---|
| `refs` | copies `../shared/references/*` to `docs/references/` (`refs-check` verifies sha256) | done |
| `hand` | hand analysis: equations + first-cut stage sweep (15 corners), writes `build/hand/hand.json`, regenerates `docs/hand_analysis.{md,json}` | done |
| `hand-short` | the same at tt/27, ss/0, ff/85 C (CI); pytest checks it against the committed full sweep | done |
| `signoff` | reads `build/records/*.json`, prints every spec row per corner (measured, limit, brief figure, margin, view, PASS/FAIL/PENDING), writes `build/signoff/report.json`, exits 1 on any FAIL | done |
| `sim`, `sim-short`, `mc N=500` | line benches: ring f versus code, SAR calibration, pulse edges, Monte Carlo, planted fault | in progress (issue 3), not in `make`/`make test` yet |
| `layout`, `drc`, `lvs`, `pex`, `datasheet` | later issues | not started |

## Where things are

```
spec/spec.csv            the specification table: brief figure, our limit, reason (frozen: spec.csv.sha256)
cells/delay_cell/        delay cell template (two starved inverters, cap bank, mask NAND), 12-stage ring bench
cells/starve_bias/       6b code DAC and mirror bias of the line (template), DC bench
cells/line32/            32-stage line with ring/pulse mux (template), ring and pulse benches
galop/                   Python: hand.py (equations), pdk.py, ngspice.py, netlist.py, sizing.py, sim.py,
                         ring.py, sar.py, pulse.py, line_bench.py, spec.py, records.py, signoff.py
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
- `python -m galop.line_bench --form short|full` — the line's ring table (`build/line32/ring_*.csv`,
  plot `f_vs_code_*.png`), the SAR rule of `galop/sar.py` per channel and corner, pulse-mode edges at
  the calibrated codes, Monte Carlo with the kit's mismatch sections (`setseed K` + `mc_source`, seeds
  from 1), and the planted fault (stage 10's starve devices at half width, made by the same template).
  Jobs run one ngspice thread each in a process pool over `nproc` (`GALOP_JOBS` overrides).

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
