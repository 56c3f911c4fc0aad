# Extraction: Magic and klayout-pex, compared per net

Two extractors read the same GDS. Magic (`galop/pex.py`, flat) is the one the extracted benches use.
klayout-pex (kpex, 2.5D analytical engine, `galop/kpex.py`) is the second opinion. This page compares their
capacitance per net on a drawn test structure and on the delay cell. It also records which way each one leans.
Every figure below was measured on this machine with the commands shown, except where a line says
"computed" (arithmetic from the kit's coefficients, shown next to the measured figure).

## How to run

```
make setup-kpex        # .venv-kpex from pyenv's Python 3.12.1 (or python3.12): klayout-pex==0.6.12 with klayout==0.30.12
                       # (pinned in mk/kpex.mk); skips when both are installed; part of `make setup` (SETUP_TARGETS)
make kpex-compare      # draws the delay cell (cells/delay_cell/layout.py) and runs the comparison below
.venv/bin/python -m galop.kpex compare GDS --cdl CDL --top T [--nets a,b] [--ground vss,vdd] [--tag T]
.venv/bin/python -m galop.kpex extract GDS --cdl CDL --top T [--nets a,b]      # kpex alone
.venv/bin/python -m pytest -q tests/test_kpex.py                               # structure, bad input, parser
```

Both runs are **C only**. kpex runs `kpex extract --pdk ihp-sg13g2 --gds X.gds --schematic X.cdl --cell T --2.5D
--blackbox true --threads 1 --cache-lvs false --out-dir D` with `PDK=ihp-sg13g2` forced (`galop.pdk.env()`).
Magic runs `galop.pex`'s recipe without its resistance steps (`gds read; load; select top cell; extract all;
ext2spice lvs; ext2spice cthresh 0; ext2spice`) on the flat copy that `galop.pex._flatten_all` writes. It
runs without extresist, so the coupling double count of magic#550 cannot occur. Run folders are
`build/kpex/<tag>/{magic,kpex}/`, one per run and emptied before it, with `compare.json` beside them.

Internal nets are renamed to the schematic's names by device connectivity (kpex writes `$N`, Magic `a_X_Y#`).
On the delay cell all 13 internal nets were named in both netlists, and both hold the schematic's device units
(58 nmos + 54 pmos fingers, 6 cap_cmim).
Columns (fF):
- **total**: every capacitor on the net.
- **ground**: the part to the substrate and to the rails vss and vdd (AC ground).
- **coupling**: total minus ground (to every other signal net).
- **larger C**: the extractor with the larger total, i.e. the more pessimistic one for delay.

Tools: klayout-pex 0.6.12 in `.venv-kpex` with the klayout 0.30.12 module (both pinned; its LVS step calls
the `klayout` 0.30.8 executable on PATH). Magic 8.3.629. Kit ihp-sg13g2 under `$PDK_ROOT`.

## Test structure: two parallel Metal3 lines

Two Metal3 lines, 0.2 um wide, 0.21 um apart and 50 um long, each with a pin and a text label. They are drawn
by `tests/test_kpex.py::draw_two_lines` (klayout.db, layers from the kit's layer table) into
`build/kpex/src/`; the GDS is not committed. Command:
`python -m galop.kpex compare build/kpex/src/kpex_lines.gds --cdl build/kpex/src/kpex_lines.cdl --top kpex_lines --nets a,b --tag kpex_lines`
(Magic 0.3 s, kpex 4.6 s; kpex's own LVS step: match).

| net | Magic total | kpex total | Magic ground | kpex ground | Magic coupling | kpex coupling | kpex/Magic coupling |
|---|---|---|---|---|---|---|---|
| a | 12.832 | 7.481 | 1.750 | 1.772 | 11.082 | 5.709 | 0.515 |
| b | 12.832 | 7.481 | 1.750 | 1.772 | 11.082 | 5.709 | 0.515 |

Per um of line, coupling is **Magic 0.222 fF/um, kpex 0.114 fF/um**, the same as the flow notes (11.08 / 5.71 fF).
Capacitance to the substrate agrees within 1.3 %.

Physics reference (computed by `tests/test_kpex.py` from the kit's own stack,
`libs.tech/parasitics/itf/sg13g2_typ.itf`: Metal3 0.49 um thick in an er = 4.1 oxide, 3.43 um above the substrate):
- Parallel plates of the facing sidewalls: eps0 er t / s = **0.0847 fF/um**. This is the floor of the test's window.
- 2D field solution of the cross-section: finite volumes on the ITF layers, 20 um box, grid converged at
  0.1359 / 0.1354 / 0.1352 fF/um for 20 / 10 / 5 nm. Result: **0.135 fF/um** coupling and 0.037 fF/um to the
  substrate per line (1.83 fF over 50 um, against 1.750 Magic and 1.772 kpex). The solver is checked against the
  closed form for thin coplanar strips (test_field_solver_matches_closed_form).
- Against that solution **kpex is 16 % low and Magic 64 % high** on same-layer coupling.

The test window is [plate, 2 x plate] = [0.085, 0.169] fF/um: a factor-2 error cannot stay inside it. kpex is
inside. Magic is outside, and back inside at half weight. The test asserts exactly this, so it fails the day a
Magic update changes the sidewall term.

Both numbers follow the kit's one coefficient. Both tools carry `defaultsidewall allm3 metal3 37.679 -0.045`:
the Magic tech file `ihp-sg13g2-extract.tech` and kpex's `ihp-sg13g2_tech.pb.json` (Metal3: 37.679 aF/um,
offset -0.045 um).
- Computed: 37.679 x 50 / (0.21 - 0.04) = 11.082 fF, i.e. the full coefficient with the offset rounded to
  -0.04. Magic measured 11.082 fF.
- Computed: 0.5 x 37.679 x 50 / (0.21 - 0.045) = 5.709 fF, i.e. half the coefficient. kpex measured 5.709 fF.

## Delay cell: timing nets

Command: `make kpex-compare`, i.e. `python -m galop.kpex compare build/gds/galop_delay_cell.gds --cdl
build/gds/galop_delay_cell.cdl --top galop_delay_cell --nets op,on,a,vna,vnb,vpa,vpb,edge`. The GDS (sha256
e6ce2685ec95fc5d...) is the one HEAD's generator draws. Magic took 0.4 s and kpex 21-30 s over three runs;
the figures were identical across runs.

| net | Magic total | kpex total | Magic ground | kpex ground | Magic coupling | kpex coupling | kpex/Magic total | kpex/Magic coupling | larger C | largest partners, Magic / kpex |
|---|---|---|---|---|---|---|---|---|---|---|
| op | 12.081 | 7.778 | 2.056 | 2.075 | 10.025 | 5.703 | 0.644 | 0.569 | Magic | xb1 2.09/1.12, xb0 1.96/1.03 |
| on | 12.724 | 8.609 | 2.805 | 2.567 | 9.920 | 6.042 | 0.677 | 0.609 | Magic | xa1 2.10/1.11, xa0 2.02/1.05 |
| a | 2.521 | 2.074 | 1.179 | 0.908 | 1.342 | 1.167 | 0.823 | 0.870 | Magic | on 0.71/0.60, op 0.29/0.15 |
| vna | 17.835 | 12.889 | 13.571 | 9.010 | 4.265 | 3.879 | 0.723 | 0.909 | Magic | vbn 2.71/2.88, on 0.74/0.41 |
| vnb | 19.533 | 13.581 | 13.414 | 8.791 | 6.119 | 4.790 | 0.695 | 0.783 | Magic | vbn 4.70/3.85, op 0.77/0.42 |
| vpa | 26.772 | 18.660 | 20.181 | 12.246 | 6.592 | 6.415 | 0.697 | 0.973 | Magic | vbp 4.53/5.13, on 1.46/0.80 |
| vpb | 28.489 | 19.337 | 19.969 | 12.005 | 8.519 | 7.333 | 0.679 | 0.861 | Magic | vbp 6.49/6.08, op 1.49/0.82 |
| edge | 4.447 | 2.927 | 1.642 | 1.377 | 2.805 | 1.550 | 0.658 | 0.553 | Magic | opd 0.98/0.55, lated 0.82/0.47 |

**Magic is the more pessimistic extractor on every timing net**: kpex's total is 0.64-0.82 of Magic's.

The difference has the pattern of the sidewall term:
- On the stage outputs (op, on) and on edge, the coupling ratio is 0.55-0.61. The largest partners are
  neighbours drawn beside the net: the cap-bank plates xa*/xb* on op/on, opd and lated on edge.
- op's capacitance to the rails agrees: vss 1.397 Magic vs 1.454 kpex, vdd 0.659 vs 0.621.
- On the virtual rails, the ground column carries the difference, and it sits in the rail pairs:
  vna-vss 13.57 vs 9.01, vdd-vpb 19.05 vs 10.94.
- Pairs that are mostly overlap go the other way: vna-vbn 2.71 vs 2.88, vpa-vbp 4.53 vs 5.13. There kpex is
  up to 13 % higher.

Neither extractor bounds the truth from both sides. On the one structure with a field solution, Magic was
64 % high and kpex 16 % low on same-layer coupling. A delay taken from Magic is pessimistic on this cell.
One taken from kpex can be optimistic wherever same-layer coupling dominates.

kpex's own LVS step reports "Netlists don't match" on the delay cell. Its lvsdb shows why: 118 layout
devices (one per finger) against 36 schematic devices (ng/m kept). kpex runs its bundled deck with
`combine_devices=false`, so the circuit pair is NoMatch, with 98 device mismatches. The project's LVS
(kit deck) passes this cell. The extracted capacitances are per net and complete, as the device units and
the 13 named nets show.

## What the flow notes and upstream say

- Flow notes (Extraction): Magic 8.3.629 and kpex 0.6.12 disagree on same-layer (sidewall) coupling. On the
  two Metal3 lines they give 11.08 fF (0.222 fF/um) and 5.71 fF (0.114 fF/um) against a plate bound of
  0.085 fF/um; substrate and plate caps agree. Upstream: magic#557 and klayout-pex#197 ("newer Magic applies
  0.5x the coefficient"). In the notes' RC runs, halving Magic's sidewall moved the delay cell's
  extracted/schematic delay ratio from 1.72 to 1.57. That was not re-measured here (C only).
- magic#557 (filed on Magic 8.3.681) reports that Magic since 8.3.679 emits half the tech-file sidewall
  coefficient. klayout-pex#197/#198 (kpex 0.3.15, which applied the full coefficient) report a FasterCap
  solve agreeing with the full coefficient, for Metal1 at a 0.2 um gap. klayout-pex PR #208 ("Reflect MAGIC
  sidewall fix in KPEX/2.5D analytical engine") then made kpex's 2.5D engine follow newer Magic.
- On this machine the two tools sit on opposite sides of that change. Magic 8.3.629 predates 8.3.679 and
  applies the full coefficient. kpex 0.6.12 applies half (the arithmetic above matches both to four digits).
  Our 2D field solution for Metal3 (0.135 fF/um) is nearer the half value. That disagrees with the upstream
  FasterCap statement for Metal1. The two are not the same layer or gap, and no 3D field solver is installed
  here (FasterCap is not a PyPI package), so the question stays open. Say which extractor signs off and why
  in the sign-off, not here.

## Kit and tool findings

- kpex 0.6.12 passes `-rd thr=22` to its LVS step (hard-coded in `klayout_pex/klayout/lvs_runner.py`). Its
  bundled SG13G2 deck never reads `thr`, and the LVS process was measured single-threaded (`ps` nlwp = 1);
  `--threads 1` only sets FasterCap's threads.
- kpex runs LVS with its own copy of the SG13G2 deck and stack (`klayout_pex/pdk/ihp-sg13g2`,
  `klayout_pex_protobuf/ihp-sg13g2_tech.pb.json`), not the kit's files. Its Metal3 entries agree with the kit's
  ITF and Magic tech on thickness (0.49 um), dielectric (4.1) and sidewall coefficient (37.679 aF/um, -0.045 um).
- kpex 0.6.12 requires the klayout module >= 0.30.12. The project's `.venv` pins 0.30.8, so kpex can only live
  in its own venv.
- The kit's `sg13g2_typ.itf` lists `DIELECTRIC oxTopMetal2` twice (lines 22 and 24); it is harmless here, far
  above Metal3.
