# Layout flow (issue 4)

`make layout` draws every cell into `build/gds/` (never committed) and a PNG of each into `docs/`;
`make drc` and `make lvs` run the kit's own decks on them; `make layout-check` checks rings and dummies;
`make layout-faults` plants the faults. All run in `make test`.

| cell | generator | size | DRC (full deck with antenna, `--no_density --antenna`) | LVS (deep) |
|---|---|---|---|---|
| `galop_delay_cell` | `cells/delay_cell/layout.py` (two-row) | <!--fig gds build/gds/galop_delay_cell.gds w_um-->73.4<!--/fig--> x <!--fig gds build/gds/galop_delay_cell.gds h_um-->33.7<!--/fig--> um | <!--fig check drc:galop_delay_cell-->0<!--/fig--> violations | PASS, <!--fig check lvs:galop_delay_cell-->36<!--/fig--> devices |
| `galop_starve_bias` | `cells/starve_bias/layout.py` (folded to the stage width) | <!--fig gds build/gds/galop_starve_bias.gds w_um-->64.2<!--/fig--> x <!--fig gds build/gds/galop_starve_bias.gds h_um-->253.5<!--/fig--> um (31 bands) | <!--fig check drc:galop_starve_bias-->0<!--/fig--> violations | PASS, <!--fig check lvs:galop_starve_bias-->21<!--/fig--> devices |
| `galop_line32` | `cells/line32/layout.py` (two-row cells, stage 0 = `galop_delay_cell_mux`, gates merged) | <!--fig gds build/gds/galop_line32.gds w_um-->81.1<!--/fig--> x <!--fig gds build/gds/galop_line32.gds h_um-->1421.3<!--/fig--> um = <!--fig gds build/gds/galop_line32.gds area_mm2-->0.115<!--/fig--> mm2 | <!--fig check drc:galop_line32-->0<!--/fig--> violations | PASS, <!--fig check lvs:galop_line32-->129<!--/fig--> devices (hierarchical; the merged gate cell flattened by the deck's `align`) |
The table is this build's (`make layout drc lvs`; checked by `galop.docs_check`).

The two-row floorplan's first run drew delay cell 75.4 x 33.8, line 83.0 x 1411.7 um (history: commit e818a45, `make layout`; superseded).
Tile budget: line <!--fig gds build/gds/galop_line32.gds area_mm2-->0.115<!--/fig--> + combiner <!--fig gds build/gds/galop_combiner.gds area_mm2-->0.064<!--/fig--> + digital <!--fig json build/digital/signoff/report.json stats.die_area_um2 scale=1e-6 form=full-->0.049<!--/fig--> + driver <!--fig gds build/gds/galop_driver.gds area_mm2-->0.014<!--/fig--> mm2 of 0.25 before the
tile's routing and pads (docs/tile_budget.md, "Area"; the tile_area row stays on the unmet list until the tile is assembled).

Inside the line (the two-row floorplan's first run) (history: commit e818a45, `make layout` timed; superseded): 34 stages x 34.3 um pitch, the folded bias 184 um (22 bands; 31 bands,
254 um at nbase 56), the
14 gates and tap loads side by side in one two-row cell (`stack.merge_cells`: -170 um against one per
row). Times on this machine: `make layout` ~70 s, `make drc lvs layout-check` ~2.5 min, `make
layout-faults` ~4.5 min.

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
- **Two-row cells** (`galop/layout/tworow.py`, every cell of the line since session 5): see the section
  below. The one-row modes stay for the combiner and the driver (their GDS is byte-identical).
- **Compact row cells** (`rowcell.build_compact`, the line's cells until session 4): the MOS units are ordered by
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
  return) one free slot from their neighbours. In the line (`top_straps=True`, issue 28) a TopMetal2 strap (4.9-8 um)
  lies over each Metal4 supply strap, joined to it at every stage's and the gate cell's supply track (Via4 array,
  Metal5 pad, TopVia1, TopMetal1 pad, TopVia2; not in the folded bias, whose MIM decoupling caps use Metal5 and
  TopMetal1 there): see "Extracted line: analysis and attempts", attempt 13.
- **Exporter** (`galop/layout/export.py`): laygo2 Design -> klayout.db -> GDS (laygo2's own GDS exporter
  is unusable: flow notes).
- **Guard rings** (`galop/layout/draw.py: ring`): hand-drawn Activ + Cont + Metal1 (+ pSD), no kit PCell.

Where laygo2 cannot express something the code says so and uses Rects / klayout.db directly: vias with
asymmetric end enclosures, the rings, the TopMetal1 straps, and the whole export.

## Two-row floorplan of the line's cells (session 5, `galop/layout/tworow.py`)

(history: commit e818a45, `make pex` on the two-row line; superseded)

Why: the one-row compact cell put every NMOS and PMOS of the stage side by side in one 151 um row, so each
inverter output ran tens of um of Metal3 between its NMOS and its PMOS drain (extracted line ~2x slower
than the schematic, see below). Every own cell of the line that is not folded (`galop_delay_cell`,
`galop_delay_cell_mux`, the gates and tap loads) is now drawn standard-cell style, bottom to top:

- a channel for the nets with NMOS pins only (vss nearest the ring, widened over it; the NMOS rails
  vna/vnb; vbn, k0, k1; the NAND's stack nodes), contacted at the bottom end of the NMOS devices;
- the NMOS row in its p+ ring, devices hung from a common top edge;
- the middle channel: only the nets with NMOS and PMOS pins or on a MIM plate (a, on, op, late, the
  cap-bank nodes, the taps), plus a second vss track for the MIM bottom plates (tied through the ring);
- the PMOS row in its n-well and n+ ring, devices standing on a common bottom edge;
- a channel for the nets with PMOS pins only (vdd, vpa/vpb, vbp, kb0, kb1).

The rows are ordered together (`order_rows`: local search and seeded annealing, moves of one device, a
block, a swap, or a whole column): the cost is the x span of each net over both rows, weighted by
1/(device capacitance on the net), times 300 for the chained ports (op/a, on/late) and the starved nodes
(drains of the devices sourced from a rail), 0.1 for quiet distribution nets, and a fixed weight for the
rails. Equal L and ng give equal pitch, so an inverter's NMOS and PMOS land in one column (test
`test_two_row_cell_puts_inverters_in_columns`); the 96/192 um starve devices sit at the row ends next to
the inverter they feed (rails 24-25 um instead of up to 70 um). Middle-channel tracks follow the
constrained left-edge rule (an NMOS stub and a PMOS stub of different nets closer than the Metal2 pitch
put the NMOS net lower; a cycle is a one-line error). The MIM via stacks keep 4 um clear of the chained
ports' pins, and the line passes that window to its other cells (`keep_free`), so the chain's Metal4
columns land over their pins.

In the line (`galop/layout/stack.py`, `build_compact(tworow=True)`): the gates and tap loads are merged
into one two-row cell (`merge_cells`, drawing only: the CDL written for LVS is the template's); cells
abut with 0.5 um (their edges are Metal3 channels, no wells); the rails (vna ...) run on 1 um tracks; the bias is folded to the widest line cell after the others are drawn; supply
straps avoid the chained ports' pins (narrower straps, 1.2-3 um, where the MIM stacks leave no 4 um
lane); timing columns are coloured bottom-up (op<k> alternates two slots, on<k> three); a column whose
spacing would extend every stage's tracks takes the plain pitch; the ring return keeps the timing space.
Found on the way: the second dummy stage XSD2 was ordered among the gates at the bottom of the line, so
op32/on33 ran its whole length (86 fF onto k0, 5 fF into every on<k>); it now sits after XSD.

Magic C-only extraction of the cell alone (no line columns; wiring capacitance per net): op 11.3 -> 5.6 fF,
on 12.3 -> 5.9, a 3.6 -> 1.8, late 4.2 -> 1.7 (one row -> two rows with three channels; the first two-row
version with a single channel gave 12.4 / 13.5: every timing stub crossed the quiet and rail tracks).

## Checks

- `galop/drc.py`: kit `run_drc.py --no_density --antenna`: its main tables, its maximal deck and its antenna deck
  (section 7.1, Ant.a-i; the runner leaves it out without `--antenna`, and did until issue 21); only density/fill
  is not run. Violations counted from the `.lyrdb` (the runner's merged report), which must hold the antenna
  deck's categories or the run is an error (the runner drops a failed deck from its merge silently).
- `galop/lvs.py`: kit `run_lvs.py --run_mode=deep`; the verdict comes from the `.lvsdb` cross reference
  (every circuit, net, device and pin pair must be `Match`; `MatchWithWarning`, i.e. a size/parameter
  difference, fails) plus the log's result line, never from the exit code. A CDL without devices is refused.
- Planted faults (`make layout-faults`: patches on a copy of the generators, `tests/faults/`, galop/faults.py;
  the generators have no fault options): spacing (Metal2 0.10 um from a stub) -> DRC M2.b fails; short
  (vbn-vbp, delay cell) and short_line (mask5-edge5, line) -> LVS fails; size (MSNA drawn at half width) ->
  LVS fails.

## Part 2 (issue 4)

- (history: commit 11eb093, `make layout`; superseded)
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
  stage's `op`, and no stage edge shared. Faults (`make layout-faults`, patches): noring, openring
  (1 um gap), noring_line, dummy_bus, no_dummy: each fails.
- **Opened cap_cmim bank bit**: opencap_line (a patch) leaves one MIM unit of CA0 out of the drawing while the CDL is
  the unmodified template: LVS fails (delay cell and line).
## Extracted view (`make pex`, `make pex-rows`, `make pex-mc`, `make pex-short`)

(history: commit e818a45, `make pex`; superseded)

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

**Ring, extracted vs schematic, two-row line (session 5)** (`make pex`, codes 63/127/191/255 = the fast
end of each cap segment, td_stage = op1 -> op30 / 29; 50 min on 2 workers, ~5 min per extracted run), on
the lead's netlist of 14:55 UTC that day (34-device stage, schematic 97.1 ps at tt/27 code 127; layout of
commit 68df882, before the gate merge and the wide rails):

| corner | code 63 | code 127 | code 191 | code 255 | ext/sch |
|---|---|---|---|---|---|
| tt/27 | 80.7 -> 135.1 ps (1.675) | 97.1 -> 161.6 (1.665) | 117.7 -> 187.9 (1.597) | 140.0 -> 221.3 (1.580) | 1.58-1.68 |
| ss/0 | 96.9 -> 160.0 (1.651) | 116.8 -> 192.0 (1.644) | 142.4 -> 225.0 (1.580) | 170.2 -> 266.0 (1.563) | 1.56-1.65 |
| ff/85 | 68.6 -> 116.0 (1.692) | 82.6 -> 138.6 (1.679) | 99.9 -> 160.2 (1.604) | 118.7 -> 188.2 (1.586) | 1.59-1.69 |

Same netlist, one-row layout of session 4 (commit 9e31f0c in a scratch worktree, tt/27 code 127):
97.2 -> 195.0 ps (2.01). Two-row: 161.6 ps (1.665), -33 ps per stage. Wiring capacitance per stage net
in the line (Magic, flat; sum of every C on the net): op16 26.2 -> 16.1 fF, on16 26.4 -> 20.4 fF.
Final layout (commit dfc40d6: gates merged, 1 um rails, empty slots in the shorter row) on the lead's
netlist of 16:30 (5/10 um stage inverters, plate clamps, bias re-fit): tt/27 code 127 90.2 -> 163.5 ps
(1.81; op16 / on16 wiring ~20 / 25 fF, the heavier stage's own pins). The full table was not re-run.

Where the remaining extra delay sits (diagnostic runs outside the flow, tt/27 code 127, the extracted
netlist edited: build/exp/layout2/diag*.py): on the 14:10 netlist (schematic 91.5, extracted 170.9 ps)
removing every wiring capacitor on op<k>/on<k> gave 106.8 ps, removing all wiring C 104.7 ps: the
stage nets' ~37 fF of wiring cost ~64 ps (~1.7 ps/fF for op+on together), resistance and the rest ~13 ps.
On the 14:55 netlist (161.6 ps): shorting the supply resistances gave 149.6 ps (the straps are 1.2-3 um:
the MIM via stacks of the narrow cells leave no 4 um lanes), shorting the starve rails 149.7 ps (then on
0.2 um tracks; now 1 um). A ratio of 1.25 would need op + on under ~5 fF of wiring per stage: the chain
hop op<k> -> a<k+1> is one stage pitch (~34 um of Metal4) and on<k> -> late<k-2> two pitches, ~4-6 fF of
column each before any cell wiring. The layout cannot get there alone; see the report to the lead.

**Ring, extracted vs schematic, one-row line (session 4)** (`make pex` as above; 69 min on 2 workers):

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

## Why the extracted line cannot reach 4.65 GHz with this stage (measured 16 Dec), and what would

(history: commit e870707, `make stage-floor` with the pex_line ring; not re-run)

The committed line (16 Dec: late input = op<k+2>, 7/14 um inverters, nbase 56), `python -m galop.pex_line ring
--codes 63,255 --corners ss0,tt27,ff85` (Magic flat RC extraction, 14391 R, 8549 C; 15 min on 4 workers):

| corner | code 63 (fastest) sch -> ext | code 255 sch -> ext | ext/sch |
|---|---|---|---|
| ss/0 | 97.6 -> 168.1 ps | 167.8 -> 271.3 | 1.62-1.72 |
| tt/27 | 81.2 -> 141.4 | 138.7 -> 226.3 | 1.63-1.74 |
| ff/85 | 69.1 -> 121.5 | 119.2 -> 194.6 | 1.63-1.76 |

Extracted, the fastest code reaches only 3.45 GHz at tt/27 C, 3.45 and 4.05 GHz at ff/85 C, and no channel
at ss/0 C (168 ps against 144.9 for 3.45 GHz). The channel_centre row fails after extraction at every
corner; the other extracted rows (`make pex-rows`, `make pex-mc`) were not run on this line.

The line's rows pass at schematic level (docs/line.md), but the extracted line is 1.6-1.8x slower (tables
above). Two probes tell whether sizing could close that gap; both run the hand analysis's 12-stage ring
with the line's bias DAC, and put a wiring estimate (ideal C in the bench only: 20 fF on every op, 25 fF
on every on: Magic's op16/on16 wiring in the two-row line, extracted in the cut-off try on its netlist and
not re-extracted per net this session) on the schematic:

`make stage-floor` (galop/stage_floor.py), td in ps:

| case | tt/27 code 63 | ss/0 code 63 | ff/85 code 63 | ff/85 code 192 |
|---|---|---|---|---|
| as sized | 87.9 | 105.0 | 75.3 | 167.0 |
| 8x DAC unit current | 72.9 | 86.0 | 62.9 | 97.8 |
| wiring estimate | 121.0 | 145.2 | 103.6 | 217.1 |
| 8x current + wiring | 96.0 | 113.8 | 82.6 | 121.5 |

- The fast end is not starve-limited: 8x the DAC unit current buys 17-18 % at code 63. Two inverters in series, each
  loading the next stage's gates, the taps and the switch junctions, set a floor of ~72 ps at tt/27 C in
  this kit (an unstarved 5/10 um inverter alone took 32.6 ps per stage half on the same nodes).
- With the wiring estimate the fastest code at ss/0 C is 145 ps as sized and 114 ps with 8x the current:
  4.65 GHz (107.5 ps) is out of reach whatever the DAC, and the real extraction is heavier still (wiring
  on a, late and the rails, supply R: 1.6-1.8x against the estimate's 1.38x).

So the stage topology, not its sizing, has to change. `make diff-probe` (galop/diff_probe.py) measures the
candidate `cells/delay_cell_diff`: one inversion per stage, pseudo-differential (a -> on and ab -> op, both
starved, a starved cross-coupled keeper at 0.3x), with the same cap bank, taps and window gate; in a line
a = op<k-1>, ab = on<k-1>, so op still rises and on falls at every stage edge and the combiners, the ring
(64 td) and the benches stay as they are:

| case (td ps) | tt/27 code 63 | ss/0 code 63 | ff/85 code 63 | ff/85 code 192 |
|---|---|---|---|---|
| schematic | 61.2 | 71.3 | 54.7 | 142.4 |
| wiring estimate | 81.2 | 95.0 | 72.7 | 178.7 |

It halves the stage floor's inverter count; with the same wiring estimate its fastest code at ss/0 C is
95.0 ps (12 % under 107.5; the two-inverter stage's 145.2), and its first-cut edge mismatch is 2.37 % (10 runs, tt/27 C, code 158, td 96.1 ps) (limit 2 %; keeper ratio and tap sizes not yet
tuned). That is not yet enough on its own: the real extraction of the two-inverter line was ~1.2x heavier
than this estimate (1.6-1.8x against 1.38x), which would put the candidate near 110 ps at ss/0 C. The
next step for issue 4: the line on this stage (line template, mux stage 0 for both rails,
layout of the cell), then its own extraction; the layout's wiring (two-row cell 75 x 34 um, set by the
96/192 um starve devices) is the other lever: the hop op<k> -> a<k+1> is one stage pitch.

## Extracted line: analysis and attempts

The unmet list (spec/unmet.csv) holds every extracted row of the line: at tt/27 C `channel_centre` (lower bound
<!--fig rec channel_centre tt27 extracted bench=line32_pex_short-->1038<!--/fig--> MHz at 4.65 GHz), `edge30_error` (<!--fig rec edge30_error tt27 extracted bench=line32_pex_short-->8.299<!--/fig--> td) and `dbbpsk_shift`
(<!--fig rec dbbpsk_shift tt27 extracted bench=line32_pex_short-->28.78<!--/fig--> %) FAIL in CI (`make pex-short`; `edge_mismatch` <!--fig rec edge_mismatch tt27 extracted bench=line32_pex_short-->1.48<!--/fig--> % on one die
at the wrong code, indicative), and the other corners are not run. Their `attempts` column points here (the release rule: analysis, three recorded attempts,
the best figure). What follows names only measurements that were made, with the commit that recorded them.

**What the misses are.** All three tt/27 C rows measure one thing, the extracted line's rate. `make pex-short` runs
the extracted pulse at the fastest code (63 = cap 0, starve 63; 5 ps step): its edges are 1/(2 x 3612 MHz) apart (since
9cc0355; 3533 MHz before it), so 4.65 GHz (and 4.05 GHz, 438 MHz short) lies beyond the range: channel_centre >=
4650 - 3612 = 1038 MHz. The two edge rows are judged against 4.65 GHz's half period (galop/metrics.py, issue 15), so
they are that rate error again: dbbpsk_shift = 4650/3612 - 1 = 28.7 % (measured 28.78 %), edge30_error ~ 29 x 0.287 =
8.3 td (measured 8.299 td).
Nothing in them is a separate timing fault: they fall, or stay, with the rate.

**Where the extracted delay comes from (measured earlier, sections above).** The extracted stage is 1.6-1.8x its
schematic (two-row floorplan; 1.9-2.2x one-row). Diagnostic runs on the extracted netlist (tt/27 C, code 127,
schematic 91.5 ps, extracted 170.9 ps, 16 Dec): zeroing every wiring capacitor on op<k>/on<k> gave 106.8 ps,
zeroing all wiring C 104.7 ps: the ~37 fF of wiring on the two stage nets is ~64 ps of the 79 ps (~1.7 ps/fF for
op + on), resistance and the rest ~13 ps (supply straps narrowed to 1.2-3 um by the MIM via stacks: shorting the
supply R 161.6 -> 149.6 ps; the starve rails: 149.7 ps, since put on 1 um tracks). The chain hop op<k> -> a<k+1> is
one stage pitch (~34 um of Metal4) and the late hop two pitches (on<k> -> late<k-2> on that netlist, op<k> ->
late<k-2> since e870707: attempts 7 and 11): ~4-6 fF of column each before any cell wiring. The stage's own floor (`make stage-floor`, schematic with a bench wiring estimate of 20/25 fF on op/on,
the two-row layout's figures): two starved inverters in series do 72 ps at tt/27 C with 8x the DAC current and
114 ps at ss/0 C with 8x current + wiring, against 107.5 ps for 4.65 GHz: this stage topology cannot reach 4.65
GHz after extraction whatever the DAC or the layout (the layout's best case, op + on + a under ~7 fF, is less
than the next stage's input connection alone). So the cure is the stage (issue 14: one inversion per stage, the
layout drawn for op/on capacitance) built into the line (issue 16); the attempts below are what was tried and
measured on the way.

**Attempts on the extracted line** (Magic flat RC, galop/pex.py; figure = the fastest code's extracted stage delay
at tt/27 C and the frequency 1/(2 td) it gives; 4.65 GHz needs 107.5 ps, 4.05 GHz 123.5 ps):

| # | what changed | commit (change / measurement) | command | fastest code, tt/27 C, extracted | f = 1/(2 td) |
|---|---|---|---|---|---|
| 1 | one-row compact cells: timing nets in the lowest channel rows, 0.63 um pitch, chain weight 300, 2 x 4 um Metal4 supply straps (the straps alone: ring 266 -> 199 ps at code 127) | 09c6e99 / 9e31f0c | `make pex` (then `python -m galop.pex_line ring --form full --codes 63,127,191,255 --corners tt27,ss0,ff85 --max-ratio 3`; 69 min on 2 workers) | code 63: 165.8 ps (schematic 74.4; ext/sch 1.93-2.23 over codes and corners) | 3016 MHz |
| 2 | two-row floorplan (NMOS row, middle channel, PMOS row, inverters in columns); dummy XSD2 moved off the gates | 8a5e111, 68df882 / e818a45 (lead's 14:55 netlist) | `make pex`, the same command (50 min on 2 workers) | code 63: 135.1 ps (schematic 80.7; ext/sch 1.56-1.69); one-row on the same netlist: code 127 195.0 vs two-row 161.6 ps | 3701 MHz (ring td_stage) |
| 3 | gates and tap loads merged into one two-row cell, rails on 1 um tracks (shorting the rails' R took 12 ps off 162), shorter row padded (dfc40d6) | 172d380, dfc40d6 / e818a45 (lead's 16:30 netlist) | an extracted ring at code 127, tt/27 C (the command line was not recorded) | code 127 only: 163.5 ps (schematic 90.2; 1.81); the fastest code was not run | - |
| 4 | the line as committed from 804eee2 to f0b554b: late input = op<k+2> through one inverter, 7/14 um inverters, nbase 56 (the schematic rows' mismatch fix, e870707), on attempt 3's layout | e870707 / 804eee2 | `python -m galop.pex_line ring --codes 63,255 --corners ss0,tt27,ff85` | code 63: 141.4 ps (schematic 81.2; ss/0 168.1, ff/85 121.5 ps) | 3536 MHz (ss/0 2974, ff/85 4115) |
| - | the CI form on attempt 4's line (the line's cells unchanged from 804eee2 to f0b554b; superseded by attempt 13 in 9cc0355) | f90e1a1 to f0b554b; rerun on branch `line` 17 Dec 18:55 UTC beside attempt 5 and on branch `line2` 22:31 UTC (the same figures; three dies: 9.41 td, 31.96 %, 1.993 %) | `make pex-short` (pulse at code 63 and one Monte Carlo die, 5 ps) | pulse 141.5 ps: channel_centre >= 1117 MHz, edge30 9.135 td, dbbpsk 31.13 %, edge_mismatch 1.828 % (1 die; an earlier CI run with 3 dies: 9.41 td, 31.96 %, 1.993 %) | 3533.2 MHz |
| 5 | three 4 um-class Metal4 supply straps per supply instead of two (`SUP_STRAPS = 3` in galop/layout/stack.py; the straps are the supply-R lever named below: shorting all supply R took 161.6 -> 149.6 ps) | scratch change on branch `line` after 41a1048, measured 17 Dec 18:40 UTC, NOT committed | `python cells/line32/layout.py --out build/attempt/galop_line32.gds`, `python -m galop.lvs` / `python -m galop.drc` on it (LVS PASS 129 devices, DRC clean; line 83.2 x 1421.8 um, was 81.0), then `python -m galop.pex_line short --runs 1` (14921 R, 8396 C) | pulse 140.54 ps: channel_centre >= 1092 MHz, edge30 8.871 td, dbbpsk 30.38 %, edge_mismatch 1.627 % (1 die) | 3557.8 MHz (+24.8 MHz, +0.7 %) |
| 6 | timing columns kept three 0.84 um pitches from their neighbours instead of two (`TIMING_SEP = 3` in galop/layout/stack.py): on the line of f0b554b op16 carries 31.9 fF of wiring C, 11.5 fF of it coupling to op13-op19 (Magic, every C on the net's nodes summed), which the spacing was to cut | scratch on branch `line2` from f0b554b, measured 17 Dec 22:40 UTC, NOT adopted; `docs/attempts/line_a6.patch` | `python cells/line32/layout.py --out build/attempt/galop_line32.gds`, `python -m galop.lvs`, `python -m galop.drc`, `python -m galop.layout_check` on it (LVS PASS 129 devices, DRC clean with antenna, layout-check PASS; 81.0 x 1423.7 um), then `python -m galop.pex_line short --runs 1` (14806 R, 8393 C) | pulse 141.23 ps: channel_centre >= 1110 MHz, edge30 9.102 td, dbbpsk 30.63 %, edge_mismatch 2.275 % (1 die); op16 wiring 31.0 fF | 3540.4 MHz (+7 MHz, +0.2 %) |
| 7 | the op<k> hop shortened: the late-input inverter (MBN3/MBP3, the window end's tap) moved from stage k (input op<k+2>) into stage k+2 as that stage's own tap of its op (new output `opl`, net latd<k+2>, read by stage k's NAND as `lated`); the tap loads XLD0/XLD1 dropped (stages 0 and 1 now carry their own tap). The same devices on the same nodes in the schematic; in the layout op<k>'s Metal4 column runs one stage pitch (to a<k+1>) instead of three (late<k-2> .. a<k+1>), and the two-pitch hop hangs on the tap's output | scratch on branch `line2` from f0b554b, measured 17 Dec 22:44 UTC, NOT adopted; `docs/attempts/line_a7.patch` | the same (LVS PASS 125 devices, DRC clean, layout-check PASS; 81.0 x 1416.1 um; 14414 R, 8643 C) | pulse 132.20 ps: channel_centre >= 868 MHz, edge30 6.451 td, dbbpsk 21.68 %, edge_mismatch 2.164 % (1 die); op16 wiring 31.9 -> 20.3 fF, latd16 14.7 fF | 3782.0 MHz (+249 MHz, +7.0 %) |
| 8 | attempt 7 with the stage inverters 1.5x (`wn 10.5, wp 21, ngi 3` in galop/sizing.py, was 7/14 um in 2 fingers; the mux stage's AOI too): more drive against the wiring C, more gate load on the previous stage | scratch on branch `line2`, measured 17 Dec 22:51 UTC, NOT adopted; `docs/attempts/line_a8.patch` | the same (LVS PASS 125, DRC clean, layout-check PASS; 83.5 x 1377.2 um; 14746 R, 8975 C) | pulse 150.12 ps: channel_centre >= 1319 MHz (3.45 GHz out of reach too, by 119 MHz), edge30 11.26 td, dbbpsk 38.28 %, edge_mismatch 2.21 % (1 die) | 3330.6 MHz (-451 MHz against attempt 7) |
| 9 | attempt 7 with three supply straps per supply (`SUP_STRAPS = 3`, attempt 5's lever; on this line the third straps fit at 2.4 um without widening it) | scratch on branch `line2`, measured 17 Dec 22:56 UTC, NOT adopted; `docs/attempts/line_a9.patch` | the same (LVS PASS 125, DRC clean, layout-check PASS; 81.0 x 1416.7 um; 14536 R, 8636 C) | pulse 130.70 ps: channel_centre >= 824.4 MHz, edge30 6.238 td, dbbpsk 20.96 %, edge_mismatch 2.165 % (1 die) | 3825.6 MHz (+43.6 MHz against attempt 7) |
| 10 | attempt 9 with the stage inverters 5/10 um (`wn 5, wp 10`, the size before e870707): less gate load, less drive | scratch on branch `line2`, measured 17 Dec 23:01 UTC, NOT adopted; `docs/attempts/line_a10.patch` | the same (LVS PASS 125, DRC clean, layout-check PASS; 81.0 x 1395.3 um; 14484 R, 8607 C) | pulse 130.35 ps: channel_centre >= 814.1 MHz, edge30 6.126 td, dbbpsk 20.72 %, edge_mismatch 2.013 % (1 die) | 3835.9 MHz (+10.3 MHz against attempt 9) |
| 11 | attempt 7's tap move drawn only, the netlist unchanged: cells/line32/layout.py draws each stage as a variant holding the tap of its own op (`move_late_taps`: the late tap moved to the stage it reads, the tap loads become stages 0/1's own taps, the dummies keep their tied tap and add an own tap), the kit LVS flattening the variants against the CDL's stages (as the merged gate cell); galop/layout_check.py had to accept a drawn stage variant as a dummy (its edge gets no pin) and the opencap_line fault patch to name the variant | scratch on branch `line2` from ea8d0c4, measured 17 Dec 23:28 UTC, NOT adopted; `docs/attempts/line_a11.patch` | the same (LVS PASS, 1281 devices compared flat, DRC clean, layout-check PASS; 81.0 x 1411.0 um; 14410 R, 8609 C) | pulse 138.54 ps: channel_centre >= 1041 MHz, edge30 8.44 td, dbbpsk 28.55 %, edge_mismatch 2.883 % (1 die); op16 wiring 20.8 fF, op16_tap 15.7 fF | 3609.1 MHz (+76 MHz; attempt 7 with the same cell content: +249 MHz) |
| 12 | four supply straps per supply (`SUP_STRAPS = 4`; the extra ones 2.0-2.4 um) on the line of f0b554b, aimed at the delay ramp found below | scratch on branch `line2` from ea8d0c4, measured 17 Dec 23:36 UTC, NOT adopted; `docs/attempts/line_a12.patch` | the same (LVS PASS 129 devices, DRC clean, layout-check PASS; 83.2 x 1424.3 um; 15055 R, 8448 C) | pulse 139.00 ps: channel_centre >= 1053 MHz, edge30 8.479 td, dbbpsk 29.07 %, edge_mismatch 1.927 % (1 die); stage-delay ramp 3.02 % over 29 stages (was 4.88 %) | 3597.1 MHz (+64 MHz) |
| 13 | a TopMetal2 strap over each Metal4 supply strap (4.9-8 um; TM2.b/TM2.bR spacing kept), joined to it at every stage's and the gate cell's supply track (Via4 x4, Metal5 pad, TopVia1, TopMetal1 pad, TopVia2; not in the folded bias, whose MIM decoupling caps use Metal5/TopMetal1 there); `build_compact(top_straps=True)` for the line only | ADOPTED: 9cc0355 (measured as a scratch copy 23:43 UTC, then on the branch with `make pex-short`) | `make layout drc lvs layout-check layout-faults lvs-cdl-faults pex-short` (LVS PASS 129 devices, DRC clean with antenna, layout-check PASS, every line fault caught; 81.0 x 1421.8 um; 14938 R, 8409 C) | pulse 138.41 ps: channel_centre >= 1038 MHz, edge30 8.299 td, dbbpsk 28.78 %, edge_mismatch 1.48 % (1 die); ramp 0.31 % over 29 stages | 3612.3 MHz (+79 MHz, +2.2 %) |
| 14 | attempt 7 (the late tap moved into the stage it reads) on the line with the TopMetal2 supply straps of attempt 13 | scratch on branch `line2`: `docs/attempts/line_a7.patch` applied on e9d926f, measured 18 Dec 00:03 UTC, NOT adopted (it changes the line's netlist, as 7) | the same (LVS PASS 125 devices, DRC clean, layout-check PASS; 81.0 x 1416.1 um; 14551 R, 8677 C) | pulse 128.80 ps: channel_centre >= 768.1 MHz, edge30 5.536 td, dbbpsk 19.09 %, edge_mismatch 1.572 % (1 die); ramp 0.19 % over 29 stages | 3881.9 MHz (+270 MHz against 13; the best of all attempts) |

Attempt 5 was not adopted: 0.7 % (25 of the 1117 MHz missing at 4.65 GHz) for 2.2 um more line width (the tile budget's
0.242 of 0.25 mm2 grows), in the shared layout assembler, outside this task's files; it confirms that the supply
resistance is a few percent of the gap and the wiring capacitance on op/on the rest.

What attempts 6-10 show
(history: commit 69f2358, `python -m galop.pex_line short --runs 1` on each attempt's GDS drawn from docs/attempts/ and checked as in the table; not re-run).
The wiring C on the stage nets of the line
of f0b554b, summed over every C line on the net's nodes of this build's Magic netlist: op16 31.9 fF (14.6 fF to vss,
11.5 fF to op13-op19), on16 13.6 fF.
- The op<k> wiring is the lever, and most of it is the late hop. Timing columns one pitch farther apart (6) left
  op16 at 31.0 fF and the fastest code at +7 MHz: the op-to-op coupling is mostly not between the Metal4 columns.
  Moving the window end's tap into the stage it reads (7) took op16 to 20.3 fF (the hop, now on the tap's output
  latd16, carries 14.7 fF) and the fastest code from 141.52 to 132.20 ps: +249 MHz, +7.0 %, ~0.8 ps per fF taken off
  op. In the schematic attempt 7 is the same circuit: a schematic pulse at tt/27 C, code 63 (galop.pulse.pulse_job,
  2 ps step) gives 80.738 ps on both netlists, and one Monte Carlo die (seed 1, 5 ps) 80.213 / 80.212 ps with an edge
  sigma of 2.316 / 2.337 % (the taps' mismatch draws fall on other instances).
- The stage inverters are at their optimum against this wiring: 1.5x (8) is 13.6 % slower than 7 (each inverter's
  gate load on the previous stage grows faster than the starved drive), 5/10 um (10) 0.3 % faster than 7/14 (9); the
  7/14 size came with e870707, the schematic rows' mismatch fix.
- A third supply strap per supply adds 1.1 % on attempt 7's line (9; attempt 5: 0.7 % on attempt 4's).
- Best: attempt 10, 3835.9 MHz, and with the committed sizes attempt 9, 3825.6 MHz: 4.65 GHz stays >= 814 MHz away
  and 4.05 GHz >= 214 MHz; the extracted stage is still 1.61x its schematic (130.70 against 80.95 ps at the 5 ps
  step). No layout or sizing attempt on this stage brings 4.05 or 4.65 GHz within reach at tt/27 C; the cure stays
  the stage (issue 14) built into the line (issue 16). Attempt 7's lever, the window end taken from a tap and not from
  op<k+2>, is what cells/pd_stage already does (opx<k+2>).
- edge_mismatch on three dies at the fastest code (seeds 1-3; `--runs 3`): the line of f0b554b 1.993 %, attempt 9
  2.045 %: no change beyond the estimator's spread. One-die figures move by up to 0.45 % with no circuit change
  (attempt 6: 1.828 -> 2.275 %; likely because a new extraction numbers the devices differently, so a seed's
  mismatch draws land on other devices: not checked).

None of attempts 6-10 is adopted. Attempts 7-10 change the line's netlist (the stage's ports and the tap loads; 8 and
10 also its sizes), and the committed digital ring table is made from that netlist: galop/digital.py
(check_provenance) refuses the table as "stale: made from another line" once the netlist changes, and this task may
not re-make the table. Adopting them would also need make sim-ci's line steps, the stage benches
(cells/delay_cell/tb_stage_ring.sp.j2 wires the stage's ports), the planted faults and every tagged figure of the
line re-run on the new netlist: none of that was run. Attempt 6 changes the layout only, but its 0.2 % lies within
the one-die spread. No attempt closes any of the four rows.

What attempts 11-14 show
(history: commit 9cc0355, `python -m galop.pex_line short --runs 1` on the scratch GDS of docs/attempts/line_a11.patch, line_a12.patch and line_a7.patch on e9d926f and on this build's line; not re-run).
- The extracted stage delay grew linearly up the line: on the line before 9cc0355 (nominal pulse, tt/27 C, code 63, 5 ps)
  stage 1 took 137.1 ps and stage 30 144.5 ps, 4.88 % over 29 stages, where the schematic is flat (80.5-80.8 ps). So
  the one-die extracted edge_mismatch (1.828 %) was mostly this ramp, not mismatch: the nominal die alone gives a
  per-stage sigma of 1.45 %. Diagnostic runs on that extracted netlist, edited outside the flow (build/attempt/diag.py,
  not committed): every supply resistor shorted: flat (0.23 % over 29 stages), 133.15 ps; every vbn/vbp resistor
  shorted: the ramp stays (5.88 %), 142.30 ps. The cause is the supply's IR drop along the 1.4 mm line fed at its
  bottom: each stage's starve devices take their gate bias from the DAC at the bottom, so a local supply shift moves
  their current.
- More Metal4 straps cut the slope (three on attempt 7's line: 5.50 -> 4.09 %; four on the line of f0b554b, 12:
  3.02 %) but widen the line; a TopMetal2 strap over each Metal4 strap (13) removes it (0.31 %; the nominal die's sigma
  0.25 %) at no width and runs 2.2 % faster: adopted in 9cc0355. On three dies (seeds 1-3, `--runs 3`) edge_mismatch
  is 1.528 % (before: 1.993 %), edge30 8.572 td (9.41), dbbpsk 29.6 % (31.96). The rest of the ideal-supply gain
  (133.15 against 138.41 ps) is not in the straps: stage 1, next to the supply port, still takes 137.0 ps against
  132.1 ps with ideal supplies (the cells' own supply tracks and vias, not analysed further).
- Attempt 11 drew attempt 7's cells without changing the netlist (so the ring table would stay valid) but gained 2.1 %
  where attempt 7 gained 7.0 %, with op16's wiring cut as far (20.8 against 20.3 fF); where the rest went (the row
  compiler places each drawn variant on its own) was not analysed. With that gain, its one-die edge_mismatch of
  2.883 % and a layout check relaxed for it, it was not adopted.
- The two levers add up: attempt 7's netlist on the TopMetal2-strapped line (14) runs at 128.80 ps, 3881.9 MHz, the
  best of all attempts; 4.65 GHz is still >= 768 MHz away and 4.05 GHz >= 168 MHz. Not adopted, for attempt 7's
  reason (the line's netlist, and with it the ring table, would change).

Attempts on the stage that will replace the line's (issue 14; NOT a line: the rows above cannot be re-measured on
it until issue 16 builds the line on it): the pseudo-differential stage (cells/pd_stage), window end from opx<k+2>,
layout redrawn for op/on capacitance (op 18.4 -> 7.2 fF, on 14.9 -> 8.8 fF; e95d309); its extracted 16-stage chain
with the real bias DAC (`make stage-sim`, 7a45024) meets the range at tt/27, ss/0, ss/85, ff/0, ff/85 and sf/fs 27 C:
fastest 97.3 ps at ss/85 (5139 MHz), slowest 164.6 ps at ff/0 (3038 MHz), segments overlapping; its window-edge
sigma 4.0-4.7 % extracted is on the list (docs/stage.md).

**Per row (what the `attempts` column says):**
- `channel_centre` tt/27 extracted: 13 measured attempts at the fastest code (1, 2 and 4-14; attempt 3 measured code
  127 only). Best figure: attempt 14 (scratch, not adopted), 3881.9 MHz at code 63 (pulse), i.e. >= 768.1 MHz at
  4.65 GHz (>= 168 MHz at 4.05 GHz); with the committed netlist attempt 13, adopted: 3612.3 MHz, >= 1038 MHz (`make
  pex-short`; before 9cc0355: 3533 MHz, >= 1117 MHz).
- `edge30_error` and `dbbpsk_shift` tt/27 extracted: 11 measured attempts as rows at the fastest code (attempt 4, `make
  pex-short` from f90e1a1 to f0b554b: 9.135 td, 31.13 % on one die, 9.41 td, 31.96 % on three; 5: 8.871 td, 30.38 %;
  6: 9.102 td, 30.63 %; 7: 6.451 td, 21.68 %; 8: 11.26 td, 38.28 %; 9: 6.238 td, 20.96 % (three dies: 6.238 td,
  21.23 %); 10: 6.126 td, 20.72 %; 11: 8.44 td, 28.55 %; 12: 8.479 td, 29.07 %; 13, committed: 8.299 td, 28.78 %
  (three dies: 8.572 td, 29.6 %); 14: 5.536 td, 19.09 %, the best; 5-12 and 14 scratch, not adopted). Before f90e1a1
  pex-short reported 0.189 td and 0.29 % on the same line with the old definitions, which were blind to the rate
  (docs/line.md): not a measurement of these rows. Attempts 1-3 changed the rate that sets these figures but did not
  measure these rows.
- `edge_mismatch` tt/27 extracted: measured on 11 layouts, one Monte Carlo die each at the fastest code (4: 1.828 %,
  1.993 % on three dies; 5: 1.627 %; 6: 2.275 %; 7: 2.164 %; 8: 2.21 %; 9: 2.165 %, 2.045 % on three dies; 10: 2.013 %;
  11: 2.883 %; 12: 1.927 %; 13, committed: 1.48 %, 1.528 % on three dies, the best; 14: 1.572 %). Attempts 12 and 13
  aimed at this row (its systematic part, the supply ramp: above); the others at the rate. Indicative only: the row
  needs 40 runs at the 4.05 GHz code, out of reach (fastest 3612 MHz committed, 3882 MHz in attempt 14).
- the other extracted rows and corners (`make pex-rows`, `make pex-mc` not run on this line): no attempt measured
  them; where attempt 4 measured the fastest code at that corner (ss/0: 2974 MHz, ff/85: 4115 MHz) the list cites
  it as the reach bound; ss/85 and ff/0 C extracted were never run.

## Not done yet

(history: commit e818a45, `make pex`; not re-run)

- the sign-off rows with view=extracted (`make pex-rows`) and the 40-run extracted Monte Carlo
  (`make pex-mc`) on the two-row line. CI runs `make pex-short` (tt/27 C: extraction, the fastest code and 3
  Monte Carlo runs; channel_centre recorded as a lower bound); `make pex`, `pex-rows`, `pex-mc` are in `make`.
- the full `make pex` table on the final layout and the lead's final netlist (the table above is one
  netlist and two layout commits back).
- supply straps: 1.2-3 um instead of 2 x 4 um (7 % of the extracted stage delay at tt/27 code 127);
  TopMetal2 straps (unused layer) would leave the Metal4 lanes to the columns.
- the mux stage (stage 0) has no chained-port weighting (its ra track runs ~40 um to the ring return);
  td_stage (op1 -> op30) does not see it, the ring frequency does.
