# Extraction: Magic and klayout-pex, compared per net and per delay

Two extractors read the same GDS. Magic (`galop/pex.py`, flat) is the one the extracted benches use.
klayout-pex (kpex, 2.5D analytical engine, `galop/kpex.py`) is the second opinion. This page compares their
capacitance per net on a drawn test structure and on the delay cell, and the delay of the issue-14 sizing
chain simulated on both extractions ("Per delay"). It also records which way each one leans and which one signs off.
Every figure below was measured on this machine with the commands shown, except where a line says
"computed" (arithmetic from the kit's coefficients, shown next to the measured figure). The delay cell's table
is checked against this build's `make kpex-compare` by `galop.docs_check`; the other sections carry the commit
they were measured at.

## How to run

```
make setup-kpex        # .venv-kpex from pyenv's Python 3.12.1 (or python3.12): klayout-pex==0.6.12 with klayout==0.30.12
                       # (pinned in mk/kpex.mk); skips when both are installed; part of `make setup` (SETUP_TARGETS)
make kpex-compare      # draws the delay cell (cells/delay_cell/layout.py) and runs the comparison below
.venv/bin/python -m galop.kpex compare GDS --cdl CDL --top T [--nets a,b] [--ground vss,vdd] [--tag T]
.venv/bin/python -m galop.kpex extract GDS --cdl CDL --top T [--nets a,b]      # kpex alone
.venv/bin/python -m pytest -q tests/test_kpex.py                               # structure, bad input, parser
make kpex-delay        # per delay, CI form: one stage cell along the chain, tt/27 C, codes 63 and 192
make kpex-delay-chain  # per delay on the whole chain, tt/27 and ss/85 C (kpex ~21 min)
.venv/bin/python -m galop.stage_kpex compare --form chain|stage --corners tt27,ss85 --codes 63,192 [--tag T]
.venv/bin/python -m galop.stage_kpex extract --view kpex|magic_c|kpex_cell|magic_c_cell   # a bench netlist
.venv/bin/python -m pytest -q tests/test_stage_kpex.py                         # conversion, verdict, cache key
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

(history: commit 1553c13, `python -m galop.kpex compare` on the test structure; not re-run)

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
in `compare.json`) is the one the generator draws in this build. Magic took 0.4 s and kpex 21-30 s over three runs
(history: commit 1553c13, `make kpex-compare` timed; not re-run); the figures were identical across runs.

The table is this build's (`build/kpex/galop_delay_cell_<hash>/compare.json`; tags checked by `galop.docs_check`):

| net | Magic total | kpex total | Magic ground | kpex ground | Magic coupling | kpex coupling | kpex/Magic total | kpex/Magic coupling | larger C | largest partners, Magic / kpex |
|---|---|---|---|---|---|---|---|---|---|---|
| op | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.op.magic_total-->12.081<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.op.kpex_total-->7.778<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.op.magic_ground-->2.056<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.op.kpex_ground-->2.075<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.op.magic_coupling-->10.025<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.op.kpex_coupling-->5.703<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.op.ratio_total-->0.644<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.op.ratio_coupling-->0.569<!--/fig--> | Magic | xb1 2.09/1.12, xb0 1.96/1.03 |
| on | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.on.magic_total-->12.724<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.on.kpex_total-->8.609<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.on.magic_ground-->2.805<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.on.kpex_ground-->2.567<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.on.magic_coupling-->9.920<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.on.kpex_coupling-->6.042<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.on.ratio_total-->0.677<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.on.ratio_coupling-->0.609<!--/fig--> | Magic | xa1 2.10/1.11, xa0 2.02/1.05 |
| a | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.a.magic_total-->2.521<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.a.kpex_total-->2.074<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.a.magic_ground-->1.179<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.a.kpex_ground-->0.908<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.a.magic_coupling-->1.342<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.a.kpex_coupling-->1.167<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.a.ratio_total-->0.823<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.a.ratio_coupling-->0.870<!--/fig--> | Magic | on 0.71/0.60, op 0.29/0.15 |
| vna | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vna.magic_total-->17.835<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vna.kpex_total-->12.889<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vna.magic_ground-->13.571<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vna.kpex_ground-->9.010<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vna.magic_coupling-->4.265<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vna.kpex_coupling-->3.879<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vna.ratio_total-->0.723<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vna.ratio_coupling-->0.909<!--/fig--> | Magic | vbn 2.71/2.88, on 0.74/0.41 |
| vnb | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vnb.magic_total-->19.533<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vnb.kpex_total-->13.581<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vnb.magic_ground-->13.414<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vnb.kpex_ground-->8.791<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vnb.magic_coupling-->6.119<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vnb.kpex_coupling-->4.790<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vnb.ratio_total-->0.695<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vnb.ratio_coupling-->0.783<!--/fig--> | Magic | vbn 4.70/3.85, op 0.77/0.42 |
| vpa | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vpa.magic_total-->26.772<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vpa.kpex_total-->18.660<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vpa.magic_ground-->20.181<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vpa.kpex_ground-->12.246<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vpa.magic_coupling-->6.592<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vpa.kpex_coupling-->6.415<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vpa.ratio_total-->0.697<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vpa.ratio_coupling-->0.973<!--/fig--> | Magic | vbp 4.53/5.13, on 1.46/0.80 |
| vpb | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vpb.magic_total-->28.489<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vpb.kpex_total-->19.337<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vpb.magic_ground-->19.969<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vpb.kpex_ground-->12.005<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vpb.magic_coupling-->8.519<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vpb.kpex_coupling-->7.333<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vpb.ratio_total-->0.679<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.vpb.ratio_coupling-->0.861<!--/fig--> | Magic | vbp 6.49/6.08, op 1.49/0.82 |
| edge | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.edge.magic_total-->4.447<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.edge.kpex_total-->2.927<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.edge.magic_ground-->1.642<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.edge.kpex_ground-->1.377<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.edge.magic_coupling-->2.805<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.edge.kpex_coupling-->1.550<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.edge.ratio_total-->0.658<!--/fig--> | <!--fig json build/kpex/galop_delay_cell_*/compare.json nets.edge.ratio_coupling-->0.553<!--/fig--> | Magic | opd 0.98/0.55, lated 0.82/0.47 |

**Magic is the more pessimistic extractor on every timing net**: kpex's total is <!--fig json build/kpex/galop_delay_cell_*/compare.json nets[*].ratio_total agg=min-->0.64<!--/fig-->-<!--fig json build/kpex/galop_delay_cell_*/compare.json nets[*].ratio_total agg=max-->0.82<!--/fig--> of Magic's.

(history: commit 1553c13, `make kpex-compare`; not re-run) for the partner figures below:
The difference has the pattern of the sidewall term:
- On the stage outputs (op, on) and on edge, the coupling ratio is 0.55-0.61. The largest partners are
  neighbours drawn beside the net: the cap-bank plates xa*/xb* on op/on, opd and lated on edge.
- op's capacitance to the rails agrees: vss 1.397 Magic vs 1.454 kpex, vdd 0.659 vs 0.621.
- On the virtual rails, the ground column carries the difference, and it sits in the rail pairs:
  vna-vss 13.57 vs 9.01, vdd-vpb 19.05 vs 10.94.
- Pairs that are mostly overlap go the other way: vna-vbn 2.71 vs 2.88, vpa-vbp 4.53 vs 5.13. There kpex is
  up to 13 % higher.

Neither extractor bounds the truth from both sides. On the one structure with a field solution, Magic was
64 % high and kpex 16 % low on same-layer coupling. A delay taken from Magic is pessimistic on this cell. (history: commit 1553c13, `python -m galop.kpex compare` on the test structure; not re-run)
One taken from kpex can be optimistic wherever same-layer coupling dominates.

(history: commit 1553c13, `make kpex-compare`; not re-run)
kpex's own LVS step reports "Netlists don't match" on the delay cell. Its lvsdb shows why: 118 layout
devices (one per finger) against 36 schematic devices (ng/m kept). kpex runs its bundled deck with
`combine_devices=false`, so the circuit pair is NoMatch, with 98 device mismatches. The project's LVS
(kit deck) passes this cell. The extracted capacitances are per net and complete, as the device units and
the 13 named nets show.

## Per delay: both extractors in the stage bench

(history: commit 7a45024, `make kpex-delay-chain`; not re-run)

The issue-14 sizing chain (`galop_pd_chain`: `galop.stage_bench.N` = 16 abutted stages of `cells/pd_stage`,
the resistor-referenced bias DAC from its schematic beside it) simulated in the same bench
(`galop/stage_bench.py`) in four views. Built by `galop/stage_kpex.py`:

| view | what | netlist |
|---|---|---|
| schematic | the chain netlist, no wiring | `stage_bench.chain_netlist(sim=True)` |
| extracted (Magic RC) | Magic flat RC, MIM kept, magic#550 corrected: the **sign-off view** | `galop/stage_pex.py` |
| magic_c | Magic flat, C only (`kpex.MAGIC_C_SCRIPT`) | `stage_kpex.extract("magic_c")` |
| kpex | kpex 0.6.12 2.5D, C only, `--blackbox true`, on the flattened GDS | `stage_kpex.extract("kpex")` |

magic_c and kpex are the apples-to-apples pair: same bench, same C-only form, only the extractor differs.
C only is a fair delay comparison here because resistance is a small part of the delay. Measured on this
layout with every resistor of the Magic RC view scaled by 0.001 (`extracted` view, 5 ps step):

| corner | code | Magic RC | R x 0.001 | R's share | Magic C |
|---|---|---|---|---|---|
| tt/27 | 63 | 78.8 | 76.6 | 2.8 % | 76.4 |
| tt/27 | 192 | 201.8 | 199.2 | 1.3 % | 201.1 |
| ss/85 | 63 | 97.4 | 95.2 | 2.3 % | 95.0 |
| ss/85 | 192 | 249.8 | 246.7 | 1.2 % | 248.8 |

Capacitance on op/on is the rest of the extracted/schematic gap. The column "Magic RC/Magic C" below
measures the same thing again on every run. At code 192 Magic RC without its R is 0.8-0.9 % faster than
Magic C: the RC flow drops the coupling capacitance of unlabelled nets (see "Kit and tool findings").

How the extractions are made into bench netlists (`stage_kpex.to_bench`):
- Both extractors write one device per finger. kpex's LVS deck runs with `combine_devices=false`, and Magic
  always does. So each netlist is checked for the schematic's device UNITS: model, width of one finger,
  length (MIM: w, l), counted as m x ng. Both hold them: 864 units on the chain (16 x 54), 54 on the cell.
  Both are simulated as the kit's subcircuits with the extractor's per-finger w/l and as/ad/ps/pd.
- The ports are put in the schematic's order, read from `chain_netlist(sim=True)`. A missing port is a
  one-line error naming the netlist. kpex's extra ports (labelled internal nets, `sub!`) become internal
  nets; the substrate is tied to vss.
- Internal nets (`$N`, `a_X_Y#`) are renamed to their schematic name where connectivity gives one
  (`kpex.map_nets`: `XS8.vn` -> `xs8_vn`), else to `n_<name>`. Every capacitor is written as
  `C<n> a b <fF>f`.
- kpex reads the flattened GDS (`pex._flatten_all`, as Magic does). On the hierarchical chain it writes
  wrong netlists (see "Kit and tool findings"), and `to_bench` refuses any hierarchical extractor netlist.
- Cache: `build/stage_kpex/<tool>/<chain|stage>/<hash>/`, keyed by the GDS without its date stamps, the
  CDL and the recipe. A comparison fails if the layout or the template changes while it runs.

### Run time, and the CI form

(history: commit 7a45024, `make kpex-delay-chain` timed; not re-run)

Measured on this machine while two other sessions ran ngspice pools (load 8-10 on 8 cores). kpex was
single-threaded throughout.

| extraction | 13-stage chain (layout of afb080c) | 16-stage chain (this layout) | one stage cell |
|---|---|---|---|
| kpex 2.5D, C only | 1274 s flattened (1173 s hierarchical, unusable) | 1282 s, 1246 s (two drawings); peak 4.4 GB | 82-87 s (old stage), 58 s (this stage) |
| Magic C only | 5.5 s | 4.6-6.0 s | 0.6-0.9 s |
| Magic RC (`stage_pex`) | 49 s | 23 s | - |

A profile of kpex on one stage cell (66 s) puts 63 s in its 2.5D sidewall/fringe visitor. That visitor is
a Python callback per layout edge (157 k `emit_fringe` calls), and `--threads` does not reach it (it sets
FasterCap's threads only). The time grows with the number of stages.

Twenty minutes of one CPU is too slow for the CI form, so the two forms are:
- `make kpex-delay` (CI and make; `compare --form stage`, tt/27 C, codes 63 and 192). kpex and Magic C run
  on ONE stage cell (`build/gds/galop_pd_stage.gds`), and the extraction is instantiated 16 times in the
  schematic's chain subcircuit (`magic_c_cell`, `kpex_cell`). Magic C of the whole chain runs beside it,
  so `Magic C cell/chain` measures on every run what the cell form misses. 153 s wall with kpex cached,
  about 1 min more cold.
- `make kpex-delay-chain` (make only; `compare --form chain`, tt/27 and ss/85 C, codes 63 and 192). This is
  the whole chain: 1627 s wall, of which kpex took 1246 s, and the 16 simulations 379 s on 3 workers.

What the cell form misses is the wiring the chain adds around a stage. That is its neighbours' wiring
across the abutment and, above all, the tap wire from opx<k> to stage k-2's window gate, which the chain
draws. On nets that is large: opx 3.94 fF in the cell against 13.38 fF in the chain (Magic), op 6.29 vs 7.20,
on 7.00 vs 8.76. On delay it is small: `Magic C cell/chain` is 1.000-1.003, because the tap wire hangs on
opx, a buffer output that is not in the delay path. The cell form's kpex/Magic ratio, 0.957-0.958, equals
the chain's, 0.958-0.960, to 0.3 %. On the previous layout (afb080c, 13 stages, late wire on op) the cell
missed 2.8-3.3 % of the delay, and its ratio (0.897/0.913) was still within 1 % of the chain's (0.888/0.906).

### Measured: the whole chain (`make kpex-delay-chain`)

(history: commit e95d309, `make kpex-delay-chain`; not re-run)

Layout of commit e95d309 (16 stages; `make stage-layout`, GDS sha256 2fe66a519818...). Command:
`python -m galop.stage_kpex compare --form chain --corners tt27,ss85 --codes 63,192`. Figures are td rise in ps
at a 5 ps step, the mean spacing of op's rising crossings over stages 5-12. Code 63 is the fastest code and
code 192 the slowest (the range's ends).

| corner | code | schematic | Magic RC | Magic C | kpex C | Magic RC/sch | Magic C/sch | kpex C/sch | kpex C/Magic C | Magic RC/Magic C |
|---|---|---|---|---|---|---|---|---|---|---|
| tt/27 | 63 | 63.6 | 78.8 | 76.4 | 73.3 | 1.239 | 1.202 | 1.152 | 0.959 | 1.031 |
| tt/27 | 192 | 168.5 | 201.8 | 201.1 | 192.8 | 1.198 | 1.193 | 1.144 | 0.959 | 1.004 |
| ss/85 | 63 | 78.7 | 97.4 | 95.0 | 91.0 | 1.237 | 1.206 | 1.156 | 0.958 | 1.025 |
| ss/85 | 192 | 209.2 | 249.8 | 248.8 | 238.8 | 1.194 | 1.189 | 1.142 | 0.960 | 1.004 |

Timing nets of stage 8 (the middle of the measured stages), C only, fF. Ground is vss, vdd and the
substrate. late is the tap the stage's window gate reads, opx10; every opx has the same geometry.

| net | Magic C total | kpex C total | Magic C coupling | kpex C coupling | kpex/Magic total |
|---|---|---|---|---|---|
| op8 | 7.199 | 5.530 | 5.230 | 3.760 | 0.768 |
| on8 | 8.763 | 6.386 | 6.709 | 4.632 | 0.729 |
| opx8 (late of stage 6) | 13.384 | 8.971 | 8.709 | 5.359 | 0.670 |
| edge8 | 9.256 | 5.594 | 4.518 | 2.671 | 0.604 |
| vn (XS8) | 6.613 | 5.365 | 3.165 | 2.807 | 0.811 |
| vp (XS8) | 10.608 | 8.145 | 4.671 | 4.119 | 0.768 |

The CI form on the same layout (`make kpex-delay`, tt/27 C) gave kpex C (cell) 73.4 / 192.5 ps against
Magic C (cell) 76.6 / 201.1 ps at codes 63 / 192: kpex/Magic 0.958 / 0.957. In this build's `make test` the smaller
ratio is <!--fig check stage:kpex_per_delay-->0.957<!--/fig--> (check record `stage:kpex_per_delay`).

### Which extractor signs off, and why

(history: commit 7a45024, `make kpex-delay-chain`; not re-run)

- **Per delay, kpex is 4.0-4.2 % faster than Magic on the whole chain.** The ratio is 0.958-0.960 at both
  corners and both ends of the range, and the cell form gives the same. Per net, kpex's wiring
  capacitance is 0.60-0.81 of Magic's. The larger gaps are on nets whose capacitance is mostly same-layer
  coupling (edge, opx). The smaller ones are on the rails vn/vp, where overlap dominates. This is the
  sidewall term of "Test structure" again.
- **Nothing here shows which extractor is right.** The one structure with a field solution (two Metal3
  lines) puts the truth between them: Magic 64 % high, kpex 16 % low on same-layer coupling. That is one
  layer and one gap, and no 3D solver is installed (see "What the flow notes and upstream say").
- **So the sign-off view stays Magic RC, the more pessimistic extractor, for the limit that a slower stage
  can miss: the fast end** (code 63 <= 100 ps). Magic gives the longer delay there. The margin kpex would
  add is 4 %: 78.8 ps vs about 75.6 ps at tt/27 (Magic RC x 0.959).
- **For the slow end** (code 192 >= 151 ps), the pessimistic extractor is kpex: a shorter delay misses
  that limit. A slow end signed off on Magic RC must therefore hold 151 / 0.958 = 157.6 ps, so that kpex's
  view holds 151 ps too. At tt/27 and ss/85 it is far above that (201.8 and 249.8 ps). The fast corners,
  which bound the slow end (ff/0, docs/stage.md), are the ones to read against 157.6 ps rather than 151.
- The sign-off view is a Magic RC netlist that drops the coupling capacitance of unlabelled nets (next
  section). It is not the most pessimistic possible Magic view: at code 192 it is 0.8-0.9 % faster than
  Magic C with R added. That is inside the 4 % extractor spread. On the fast end (code 63) it makes no
  difference (R x 0.001: 76.6 vs Magic C 76.4 ps at tt/27). It goes away once the chain's internal nets carry
  labels.

## What the flow notes and upstream say

(history: commit 1553c13, `python -m galop.kpex compare` and the flow notes; not re-run)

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
  here (FasterCap is not a PyPI package), so the question stays open. Which extractor signs off, and why,
  is under "Per delay".

## Kit and tool findings

(history: commit 1553c13, `make kpex-compare` with the chain runs; not re-run)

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
- kpex 0.6.12 on a HIERARCHICAL GDS writes a wrong netlist. This was seen on the sizing chain: N instances
  of the stage cell, as `cells/pd_stage/layout.py` draws it.
  - The netlist keeps the hierarchy: the stage subcircuit with its devices, called N times. But every
    parasitic capacitor is written at the top level, and nets inside the stage cells keep their local
    names there.
  - On the 13-stage chain this gave 1142 capacitors at the top and none in the stage subcircuit.
  - Top-level nets `vn`, `xa0`, `$5`, ... gather the couplings of all 13 stages (59 capacitors on `vn`) and
    connect to no device. So each stage's internal nets lose their wiring capacitance, and a floating net
    couples the stages.
  - The device units are right, so no device check flags it.
  - `galop/stage_kpex.py` extracts the flattened GDS and refuses a hierarchical extractor netlist.
  - `galop.kpex compare` on a hierarchical GDS reads the same wrong netlist, e.g. the `chainprobe` run on
    the chain GDS. Its figures for nets inside the stage cells are not usable. On the delay cell and the
    stage cell every net is drawn in the top cell, so their per-net tables are not affected.
- Magic 8.3.629's RC flow drops the coupling capacitance of every UNLABELLED net. The flow is
  `extract do resistance`, `extresist all`, `ext2spice extresist on`, as in `galop/pex.py` and
  `galop/stage_pex.py`.
  - Measured on this chain: the `.ext` holds 2847 couplings (596.3 fF) that touch an internal net
    (`a_X_Y#`). The RC netlist holds none of them, while all 859 couplings between labelled nets are kept
    (496.1 fF).
  - The labelled side keeps its share as ground capacitance: op8 7.24 fF RC vs 7.20 C only.
  - The unlabelled side loses it. Stage 8: vn 6.61 -> 3.18 fF, xa1 6.43 -> 3.99, xa0 3.48 -> 2.61,
    opd 9.30 -> 8.49, vp 10.61 -> 10.15.
  - Per delay this is -0.8 to -0.9 % at code 192 (cap bank on) and nothing at code 63 (the R x 0.001 table
    above).
  - Remedies: label every internal net of the chain, as `galop/pex.py --name-nets` does for the line, so
    that `extresist` keeps them; or take the capacitance from the C-only run. Related upstream report:
    magic#550 (extresist moves coupling to the substrate and `killnode`s replaced nodes).
- kpex 0.6.12's 2.5D engine takes about 21 min and 4.4 GB on the 16-stage chain (198 x 32 um, 864 devices)
  and about 1 min per stage cell (single-threaded Python, see "Per delay").
