# Layout flow (issue 4, part 1)

`make layout` draws every cell into `build/gds/` (never committed) and a PNG of each into `docs/`;
`make drc` and `make lvs` run the kit's own decks on them; `make layout-faults` plants the faults.
All four run in `make test` (about 1.5 min on this machine together).

| cell | generator | size | DRC (full deck, `--no_density`) | LVS (deep) |
|---|---|---|---|---|
| `galop_delay_cell` | `cells/delay_cell/layout.py` | 161.9 x 20.1 um | 0 violations | PASS, 28 devices |
| `galop_starve_bias` | `cells/starve_bias/layout.py` | 726.5 x 15.7 um | 0 violations | PASS, 21 devices |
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

## Not done yet (issue 4 continues)

- The starve-bias DAC is 726 um long: each DAC unit leg (m copies of 0.15/6 um) is its own PCell in one
  row. A folded (multi-row) bias is the next step; it sets the line's width today.
- `make layout-check` (guard rings closed, dummy end cell present and unconnected), the opened-cap-bit
  fault, extraction (`make pex`) and re-simulation.
