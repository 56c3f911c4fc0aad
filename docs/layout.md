# Layout flow (issue 4, part 1)

`make layout` draws every cell into `build/gds/` (never committed) and a PNG of each into `docs/`;
`make drc` and `make lvs` run the kit's own decks on them; `make layout-faults` plants the faults.
All four run in `make test` (about 1.5 min on this machine together).

| cell | generator | size | DRC (full deck, `--no_density`) | LVS (deep) |
|---|---|---|---|---|
| `galop_delay_cell` | `cells/delay_cell/layout.py` | 161.9 x 20.1 um | 0 violations | PASS, 28 devices |
| `galop_starve_bias` | `cells/starve_bias/layout.py` | 109.3 x 71.6 um (7 bands; was 726.5 x 15.7) | 0 violations | PASS, 21 devices |
| `galop_line32` | `cells/line32/layout.py` | 726.5 x 902.7 um | 0 violations | PASS, 6 circuits / 59 devices (hierarchical) |

(Measured when this page was written; `make drc lvs` prints the current figures.)

## How a cell is drawn

- **Templates** (`galop/layout/templates.py`): laygo2 `ParameterizedInstanceTemplate`s around the kit
  PCells `nmos`, `pmos`, `cmim`, `ptap1`, `ntap1` (library `SG13_dev`, loaded through the `klayout`
  module: `galop/layout/kit.py`). Bounding boxes and pins (S/D strips, gate fingers, cap plates) are read
  from the PCell geometry, so no PCell dimension is assumed (the kit "dog-bones" narrow devices, for example).
- **Grids** (`galop/layout/grids.py`): laygo2 `OneDimGrid`s: 10 nm placement, Metal3 channel tracks on
  0.42 um, Metal4 columns on 0.84 um.
- **Row compiler** (`galop/layout/rowcell.py`): takes the cell's LVS CDL (rendered from the same jinja2
  template as the simulation netlist, sizes from `galop/sizing.py`), places all NMOS in a row inside a p+
  substrate ring and all PMOS in an n-well with an n+ ring, one horizontal Metal3 track per net above
  them, Via1 + a vertical Metal2 stub from every S/D strip and gate to its track, and the MIM caps over
  the channel (Metal5 plate down a Via4/Via3 stack, TopMetal1 strap to a Metal5 island and down).
- **Assembler** (`galop/layout/stack.py`): stacks row cells (line: bias, gates, stages 0..31, dummy) and
  wires every multi-pin net as a straight vertical Metal4 column with one Via3 per cell (the bias, code
  and supply distribution is identical for every stage).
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
