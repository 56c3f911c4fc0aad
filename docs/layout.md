# Layout flow (issue 4)

`make layout` draws every cell into `build/gds/` (never committed) and a PNG of each into `docs/`;
`make drc` and `make lvs` run the kit's own decks on them; `make layout-check` checks rings and dummies;
`make layout-faults` plants the faults. All run in `make test`.

| cell | generator | size | DRC (full deck, `--no_density`) | LVS (deep) |
|---|---|---|---|---|
| `galop_delay_cell` | `cells/delay_cell/layout.py` (compact) | 151.4 x 22.9 um | 0 violations | PASS, 34 devices |
| `galop_starve_bias` | `cells/starve_bias/layout.py` (folded to the stage width) | 145.6 x 100.6 um (10 bands) | 0 violations | PASS, 21 devices |
| `galop_line32` | `cells/line32/layout.py` (compact cells, stage 0 = `galop_delay_cell_mux`) | 151.4 x 1103.4 um | 0 violations | PASS, 103 devices (hierarchical) |

(Session 4, on the lead's netlists of that day: two-inverter taps, tapload, AOI22 mux stage; `make drc
lvs` prints the current figures.) Times on this machine (8 cores shared with other sessions, load 5-12):
`make layout` 45-50 s, `make drc lvs layout-check layout-faults` 8-14 min.

## How a cell is drawn

- **Templates** (`galop/layout/templates.py`): laygo2 `ParameterizedInstanceTemplate`s around the kit
  PCells `nmos`, `pmos`, `cmim`, `ptap1`, `ntap1` (library `SG13_dev`, loaded through the `klayout`
  module: `galop/layout/kit.py`). Bounding boxes and pins (S/D strips, gate fingers, cap plates) are read
  from the PCell geometry, so no PCell dimension is assumed (the kit "dog-bones" narrow devices, for example).
- **Grids** (`galop/layout/grids.py`): laygo2 `OneDimGrid`s: 10 nm placement, Metal3 channel tracks on
  0.42 um (0.63 um in compact cells), Metal4 columns on 0.84 um.
- **Row compiler** (`galop/layout/rowcell.py`): takes the cell's LVS CDL (rendered from the same jinja2
  template as the simulation netlist, sizes from `galop/sizing.py`), places all NMOS in a row inside a p+
  substrate ring and all PMOS in an n-well with an n+ ring, one horizontal Metal3 track per net above
  them, Via1 + a vertical Metal2 stub from every S/D strip and gate to its track, and the MIM caps over
  the channel (Metal5 plate down a Via4/Via3 stack, TopMetal1 strap to a Metal5 island and down).
- **Compact row cells** (`rowcell.build_compact`, every cell of the line): the MOS units are ordered by
  connectivity (`order_units`: local search + seeded annealing over the summed, capacitance-weighted x
  span of the nets; NMOS and PMOS runs alternate, each run in its own ring and n-well), and each net's
  Metal3 track runs only over its own pins. Nets share channel rows (left-edge). Rows: the cap bank's
  bottom supply first (widened 1 um down over the rings), then the timing nets (the ports the line
  chains: op/a, on/late, and the cap-plate nets one switch away), the other signals, the quiet
  distribution nets, the other supply last (widened 1 um up). Which ports are quiet and which the line
  chains is read from the line's CDL (`stack.quiet_ports`, `stack.joined_ports`).
- **Assembler** (`galop/layout/stack.py`, `build_compact`): stacks the cells (line: gates, bias, stages
  0..31, dummies); every supply gets two 4 um Metal4 straps over the whole line with a row of Via3 on
  each cell's supply track; every other multi-pin net one Metal4 column placed at the 0.84 um slot that
  needs the least Metal3 to reach its pins, timing columns (two-instance nets: op<k>, on<k>, the ring
  return) one free slot from their neighbours.
- **Exporter** (`galop/layout/export.py`): laygo2 Design -> klayout.db -> GDS (laygo2's own GDS exporter
  is unusable: flow notes).
- **Guard rings** (`galop/layout/draw.py: ring`): hand-drawn Activ + Cont + Metal1 (+ pSD), no kit PCell.

Where laygo2 cannot express something the code says so and uses Rects / klayout.db directly: vias with
asymmetric end enclosures, the rings, the TopMetal1 straps, and the whole export.

## Checks

- `galop/drc.py`: kit `run_drc.py`, full deck, only `--no_density`; violations counted from the `.lyrdb`.
- `galop/lvs.py`: kit `run_lvs.py --run_mode=deep`; the verdict comes from the `.lvsdb` cross reference
  (every circuit, net, device and pin pair must be `Match`; `MatchWithWarning`, i.e. a size/parameter
  difference, fails) plus the log's result line, never from the exit code. A CDL without devices is refused.
- Planted faults (`make layout-faults`, generator options): `--spacing-cut` (Metal2 0.10 um from a stub)
  -> DRC M2.b fails; `--short vbn,vbp` (delay cell) and `--short mask5,edge5` (line) -> LVS fails;
  `--resize MSNA=0.5` (starve footer drawn at half width) -> LVS fails.

## Part 2 (issue 4)

- **Folded bias** (`rowcell.build_folded`): the bias DAC's unit legs (one 726 um row before) are cut into
  bands, each a row cell with its own rings and channel, stacked and joined by Metal4 columns at the right
  edge. The line assembler (`stack.build(fold_to="galop_delay_cell")`) folds any subcell wider than the
  stage to the stage's width, and widens the target just enough for the bias's own columns to clear the
  line's Metal4 columns. After the lead's re-size (89 line columns) the line is 146.7 um wide (stage
  117.2 um; the line's columns, not the bias, set the extra width). DRC clean, LVS PASS.
- **`make layout-check`** (`galop/layout_check.py`, reads only the GDS): every NMOS gate must lie inside
  the hole of a closed, contacted p+ ring, every PMOS gate inside a closed, contacted n+ ring; the line
  must hold dummy end stages (delay cells whose `edge` is not an `edge<k>` port) with their edge net
  reaching no other pin (connectivity by klayout.db LayoutToNetlist over Metal1-TopMetal1), fed from a
  stage's `op`, and no stage edge shared. Faults (`make layout-faults`): `--drop-ring`, `--open-ring`
  (1 um gap), `--dummy-on-bus`, `--no-dummy`: each fails.
- **Opened cap_cmim bank bit**: `--drop-cap CAP` leaves one MIM unit out of the drawing while the CDL is
  the unmodified template: LVS fails (delay cell and line).
## Extracted view (`make pex`, `make pex-rows`, `make pex-mc`, `make pex-short`)

**Extraction** (`galop/pex.py`): Magic 8.3, FLAT: the line is drawn with `--name-nets` (a text label with
the CDL name on every internal net of the line), the subcells' labels and pin shapes are removed and the
GDS is flattened in KLayout, so Magic names op5, on5, vbn ... as the schematic does and the bench probes
(`v(xl.op16)`) work unchanged. `extract do resistance`, `extresist`, `ext2spice cthresh 0 extresist on`;
MIM caps stay `cap_cmim` calls. klayout-pex was not used (flow notes: own Python 3.12 venv, RC mode
crashes, fails on hierarchical GDS). Found and corrected this session:

| finding | effect | fix |
|---|---|---|
| hierarchical ext2spice (used before) dropped every coupling between a cell's net and the internal nets it exports as extra pins | delay cell `op`: 10 of its 15 fF of coupling in no netlist line | flat extraction |
| `extresist` double counts coupling (RTimothyEdwards/magic#550): each coupling cap is added again to the net's substrate cap and spread over its resistor nodes, while ext2spice keeps the surviving coupling caps | delay-cell chain 282 ps vs 198 ps per stage (1.4x) | `fix_extresist_caps`: the spread copy is cut to the couplings that were lost (D - K per net) |
| 0.2 um Metal4 supply columns over the 1.1 mm line | 340-580 ohm from the port to far stages; ring 35 % slower than with ideal supplies | two 4 um Metal4 straps per supply with a Via3 row per cell, supply tracks widened 1 um: 3-6 % left |
| ngspice without KLU on the extracted pulse bench | operating point > 10 min (gmin stepping) | `.option klu` (43 s), `.ic` of the quiet line as the ring bench |

The network is reduced after extraction: resistors under 0.5 ohm merged, resistor nodes faster than
100 fs with at most three resistors eliminated (star-mesh, exact at DC): 19.6k R -> 14.2k R; the ring
period at tt/27 C, code 127 moved by less than 0.1 ps. Extraction ~4-5 min (drawing 45 s, Magic 100-200 s).

**Ring, extracted vs schematic** (`make pex`, codes 63/127/191/255 = the fast end of each cap segment,
`galop.ring.ring_job` with `dict(extracted=True)`; 69 min on 2 workers, ~10-15 min per extracted run):

| corner | code 63 | code 127 | code 191 | code 255 | ext/sch |
|---|---|---|---|---|---|
| tt/27 | 74.4 -> 165.8 ps | 91.5 -> 198.8 | 116.8 -> 237.4 | 147.9 -> 285.3 | 1.93-2.23 |
| ss/0 | 90.6 -> 199.9 | 111.5 -> 239.7 | 143.1 -> 288.1 | 181.5 -> 346.9 | 1.91-2.21 |
| ff/85 | 62.0 -> 139.7 | 76.4 -> 167.9 | 97.5 -> 199.5 | 124.0 -> 240.1 | 1.94-2.25 |

The extracted line is about 2x slower than the schematic, 2.2x at the fast codes. Its fastest stage
delay is 166 ps at tt/27 C and 200 ps at ss/0 C, beyond the 144.9 ps of 3.45 GHz: on the extracted view
no channel is reachable at tt and ss (only 3.45 GHz at ff/85). The goal of ~10 % is far off; where the
extra delay sits (an ad-hoc bench outside the flow: a chain of 6 flat-extracted delay cells with ideal
bias at tt/27 C, code 127; schematic 82.7 ps, extracted 142 ps):

- the stage nets `op`, `on` and the next stage's `a` carry ~14 + 14 + 4 fF of wiring in the cell and
  ~20 / 24 fF at the line level (`op<k>`, `on<k>` with the Metal4 columns to stage k+1 and k-2); every
  fF costs ~1.3 ps (zeroing the wiring caps of op, on, a alone gives back the schematic delay exactly);
  Magic's Metal3 sidewall coefficient is ~0.2 fF/um at the 0.21 um minimum space;
- resistance adds ~12 %, nearly all of it in the starved virtual rails (vna/vnb/vpa/vpb: the starve
  devices are 18 um wide and sit at the ends of the row): zeroing their resistance took the chain from
  142 to 128 ps; the supplies after the straps ~3-6 %, vbn/vbp none.
- measured improvements this session (chain delay, cell alone): timing nets in the lowest rows
  171 -> 149 ps, 0.63 um track pitch -> 139, chain weight 300 -> 129 (C only); line level: supply
  straps 266 -> 199 ps (ring, tt/27 C, code 127).

A layout at ~10 % would need op + on + a under ~7 fF of wiring in the line, less than the next stage's
input connection alone; the schematic's stage nets are small (the fast segment is 68 ps with the cap
bank off) so wiring dominates. See the report to the lead: the sizing has to take the extracted load.

## Not done yet

- pex at ss/0 and ff/85, the sign-off rows with view=extracted, and the 40-run extracted Monte Carlo
  (`make pex-mc`); `make pex` is not in CI (extracted ring runs take minutes each).
