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
- **`make pex`** (`galop/pex.py`): Magic, hierarchical (kit PCells flattened into our cells, our cells
  kept): `extract do resistance`, `extresist`, `ext2spice cthresh 0 extresist on`; MIM caps stay
  `cap_cmim` calls. klayout-pex was not used: it needs its own Python 3.12 venv, its RC mode crashes on
  some layouts and it fails on hierarchical GDS (flow notes). Flat Magic extraction of the line took
  187 s, hierarchical 32 s (133 s on a loaded machine). The netlist's top ports are put in the order of
  `galop.netlist.line32(sim=True)` and each stage's pin nets get the schematic's names (a net that would
  get two names is an error), so `ring.ring_job((code, corner, temp, tag, {"extracted": True}))` runs the
  lead's ring bench unchanged. Device fingers match the schematic exactly (checked each run).
  With ~25k RC nodes ngspice's default solver took 5.5 min for the ring's operating point;
  `.option klu` (added for the extracted variant) took 46 s.

## Not done yet

- pex at ss/0 and ff/85, the sign-off rows with view=extracted, and the 40-run extracted Monte Carlo
  (`make pex-mc`); `make pex` is not in CI (extracted ring runs take minutes each).
