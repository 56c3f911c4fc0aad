# The delay stage, sized with its layout (issue 14) — STATUS: not signed off (spec/unmet.csv)

The line's two-inverter stage (cells/delay_cell) meets its rows only in the schematic: extracted, it is
1.6-1.8x slower and no channel is reachable at ss/0 C (docs/layout.md). Issue 14 asks for a stage that
holds its range AFTER extraction: fastest code <= 100 ps (0.93 x 107.5), slowest >= 151 ps (1.04 x 144.9),
cap segments overlapping, at tt/27, ss/0, ss/85, ff/0, ff/85 C; edge mismatch sigma <= 2 %; both on the
extracted chain of at least 8 abutted stages with the real bias DAC.

## Where things are

| what | file | run |
|---|---|---|
| stage (schematic, one template for simulation and LVS) | `cells/pd_stage/pd_stage.sp.j2` | |
| sizing chain (13 stages: 2 input, 9 measured edges, 2 loads; late = op<k+2>) | `cells/pd_stage/pd_chain.sp.j2` | |
| bench (chain + the line's bias DAC `cells/starve_bias`, complementary step, both waves) | `cells/pd_stage/tb_chain.sp.j2`, `galop/stage_bench.py` | `make stage-sim-short`, `make stage-sim` |
| sizes and their reasons | `galop/sizing.py` (`PD_SIZES`) | |
| layout (hand placement, one file) | `cells/pd_stage/layout.py` | `make stage-layout stage-drc stage-lvs` |
| extracted chain (Magic flat RC, as the line) | `galop/stage_pex.py` | `make stage-pex-short`, `make stage-sim` |
| second extractor (klayout-pex) | `galop/kpex.py`, `docs/extraction.md` | `make kpex-compare` |

Figures in the tables below were measured in this build with `python -m galop.stage_bench` (schematic
chain, 2 ps step unless noted, td = mean spacing of op's rising crossings over the 8 measured stages; "cw 5"
is a wiring estimate of 5 fF on every op and on, an ideal capacitor in the BENCH only, standing in for the
compact layout until its extraction runs). Nothing below is signed off: the sign-off view is the extracted
chain.

## Topology: why one inversion per stage

Same chain, same bench, cw 5, code 63 (fastest), ss/85 C (the slowest corner at the fast end):

| stage | td ps |
|---|---|
| line's two-inverter stage as sized (7/14 um, 96/192 um starve, 3.6/0.3 taps) | 112.7 |
| two-inverter stage re-sized small (2/4 um, 24/48 um starve, 1.2/0.3 taps, 0.5 um switches) | 122.5 |
| pseudo-differential, one inversion (candidate C below) | 101.9 |
| pseudo-differential, weak starving (candidate A: 24/48 um starve, 0.6 um diodes, weak keeper) | 73.3 |

Two inverters in series put two gate delays and the inner node in every stage; after extraction the old
stage's floor was ~1.7x its schematic. The pseudo-differential stage (a -> on, ab -> op, a = op<k-1>,
ab = on<k-1>) has one gate delay per stage, keeps op rising and on falling at every stage edge (window gate,
combiners and the 64-td ring unchanged), and shares one footer and one header per stage: at an edge on
falls through the footer while op rises through the header, so the two never draw on the same rail.

## What the first cut taught (tt/27 C, code 63, no wiring)

| change from the first cut (2/4 um inverters, keeper 0.6/1.2, starve 16/32 um L 0.5, diodes 5/10 um, taps 3.6/0.3) | td ps |
|---|---|
| first cut | 177 |
| starve devices x4 (64/128 um) | 150 |
| starve devices x16 (256/512 um): not starved any more | 66.9 |
| keeper 0.15 um at L 2 (almost none) | 160 |
| first taps 0.5/0.3 um (the old line's 3.6/0.3 load op four times over) | 112 |
| bias diodes 1.25/2.5 um (4x the mirror ratio: the footer's overdrive, not its width, was short) | 101.9 |
| ... and first taps 1.2/0.3 um | 77.5 |

## Starving against speed (the trade the range rests on)

A cap segment spans the starve code's current ratio (nbase + 63)/nbase = 2.1 only if the stage is starve
limited: td = a + b/I, a the unstarved floor. Segments overlap only if each one's span exceeds the cap step;
with four segments the total range of one corner is at most r(3r - 2) for a span r, and the range the issue
needs is 1.51 (151/100) times the corner spread (ss/85 fast end over ff/0 slow end, measured 1.6 below), so
r must reach ~1.35. tt/27 C, cw 5, inverters 3/6, keeper 1/2, taps 1.2/0.3 (td ps at code 63 / code 0):

| footer/header um (L 0.5) | diodes 0.6/1.2 | 1.25/2.5 | 2.5/5 | 5/10 |
|---|---|---|---|---|
| 8/16 | 111.3 / 131.8 | 134.3 / 187.9 | 195.8 / 313.5 | 345.6 / 569.4 |
| 16/32 | 78.9 / 87.7 | 88.6 / 109.3 | 111.8 / 163.1 | 176.2 / 288.5 |
| 32/64 | 62.7 / 66.5 | 66.8 / 74.6 | 75.3 / 91.9 | 95.5 / 141.5 |

Unstarved floor (256/512 um footers, cw 5): 48.8 ps at tt/27, 61.7 at ss/85 (keeper 0.4/0.8: 42.6 / 53.8;
inverters 2/4: 61.1 / 77.4; 4/8 with keeper 1.3/2.6: 45.4 / 57.4).

## Candidates over the five corners (schematic, cw 5; fastest = code 63, slowest = code 192)

| candidate | corner | fastest | slowest | segments overlap | verdict |
|---|---|---|---|---|---|
| A: 24/48 starve, diodes 0.6/1.2, caps 4.5 um, keeper 0.4/0.8 | tt/27 | 57.9 | 133.8 | no (segment span 1.07) | FAIL |
| | ss/85 | 73.3 | 177.6 | no | FAIL |
| | ff/0 | 47.1 | 106.5 | no | FAIL |
| C: 32/64 starve, diodes 3/6, caps 2.4 um, keeper 1/2 | tt/27 | 78.9 | 160.7 | yes (span 1.27) | PASS |
| | ss/0 | 92.1 | 186.2 | yes | PASS |
| | ss/85 | 101.9 | 218.8 | yes | FAIL (fast) |
| | ff/0 | 63.8 | 126.4 | yes | FAIL (slow) |
| | ff/85 | 69.9 | 145.5 | yes | FAIL (slow) |

Candidate C spans 2.0-2.1x at one corner against the ~2.4x needed: the corner spread (ss/85 fast end over
ff/0 at the same code, 1.6) is the problem. The bias DAC's PMOS legs (gates at the rails) track the
process, so the starve current is lowest exactly where the devices are slowest; the spread compounds
instead of cancelling. A larger per-segment span does it: nbase 40 instead of 56 (DAC current ratio 103/40
= 2.6 over the starve code instead of 2.1), with the diode and cap re-fit. The ratio that matters is the
slowest code at ff/0 over the fastest at ss/85 (>= 150.7/100 = 1.507); four variants at nbase 40 (5 ps step):

| diodes um | MIM um | keeper | ss/85 code 63 | ff/0 code 192 | ratio |
|---|---|---|---|---|---|
| 2.6/5.2 | 2.8 | 1/2 | 101.6 | 152.2 | 1.498 |
| 3.25/6.5 (starve 40/80 um) | 2.8 | 1/2 | 97.1 | 145.1 | 1.494 |
| 2.3/4.6 | 3.1 | 1/2 | 98.2 | 148.6 | 1.513 |
| 2.3/4.6 | 3.0 | 0.8/1.6 | 92.3 | 136.6 | 1.480 |

**Candidate D** (committed PD_SIZES: nbase 40, diodes 2.3/4.6 um, 3.2 um MIM units, keeper 1/2, starve
32/64 um), all five corners, cw 5, 5 ps step: PASS at every corner, with 1.7 ps (fast, ss/85) and 0.8 ps
(slow, ff/0) of margin:

| corner | fastest (code 63) | slowest (code 192) | segments (fast-slow ps) |
|---|---|---|---|
| tt/27 | 76.3 | 193.1 | 76.3-102.4, 91.8-128.0, 111.1-159.5, 132.1-193.1 |
| ss/0 | 89.0 | 221.5 | 89.0-118.0, 106.8-146.8, 129.7-183.2, 154.4-221.5 |
| ss/85 | 98.3 | 265.8 | 98.3-135.0, 119.3-171.3, 146.5-217.3, 176.0-265.8 |
| ff/0 | 61.9 | 151.5 | 61.9-82.4, 74.1-102.3, 88.8-126.0, 104.8-151.5 |
| ff/85 | 67.7 | 177.8 | 67.7-93.2, 81.9-117.8, 99.1-146.8, 117.8-177.8 |

That is a schematic with an assumed 5 fF of wiring per node: the extraction below shows the estimate was
optimistic (Magic puts ~18 fF on op of a middle stage).

## The layout (cells/pd_stage/layout.py, `make stage-layout`; view docs/layout_pd_stage.png)

Drawn by hand placement in KLayout Python (galop/layout/hand.py: kit PCells, vias that know their net, gate
contacts, tap rings, labels); every size read from the CDL, none typed in the generator. The floorplan is laid
out for one figure: the wiring capacitance on op and on, which is the whole extracted/schematic gap (ss/85 C,
code 63: about 1.1 ps per fF on either net). Ten one-finger columns, each NMOS under its PMOS on the same x,
A | K1 | B | K2 | TA0 | TA1 | D1 | TB0 | TB1 | T1 (inverters, keeper, bank A's switches, on's dummy, bank B's
switches, the first tap), mirrored so that same-net drains face each other; each such pair (A|K1 and TA0|TA1 on
on, B|K2 and TB0|TB1 on op) shares one line across the 2.58 um channel. Magic charges a same-layer neighbour
1/s and almost nothing across layers, so op's lines are Metal2 with a Metal3 track low in the channel and on's
are Metal4 with a Metal5 track high in it: no op line has an on line beside it on its own layer. The rings'
channel sides are Activ only (one contact mid-cell for LU.d), so no vss/vdd Metal1 lies under the lines. The
MIM caps sit in the upper region only (a Metal5 plate over on's Metal4 lines costs 0.09 fF/um), their vss from
a Metal4 strap. The template's late wire (lated<k> = opx<k+2>, two pitches) is a Metal5 track in the lower
region, away from op/on; the window gate's NMOS (beside the footer) and PMOS (over the switches) are joined by
Metal4 jumpers in a lane at the right, at least 1 um from any on line. The footer sits beside vss and the header
beside vdd, with vn/vp as 1 um Metal1 + Metal2 buses; a/ab enter on the left edge at the heights where op/on
leave on the right, so stages join by abutment.
Stage pitch 12.38 um, height 31.41 um, 389 um2 (previous floorplan with the late inverter and its dummy:
13.23 x 30.50 um); the 16-stage chain 198.08 x 31.41 um. Kit DRC (full deck, `--no_density`) clean, LVS deep
PASS (chain and stage), layout check PASS; planted faults caught (`make stage-faults`): spacing cut (DRC M2.b),
vbn-vbp short, footer at half width, one via left out of op (an open), NMOS ring left out. The same checks
pass with the first-cut sizes, a smaller core (2/4, keeper 0.6/1.2), inverters 4.5/9 with keeper 1.5/3 and
footers 48/96 in 12 fingers (pitch 15.42 um: the window gate's NMOS stack sits beside the wider footer), and
inverters 5/10 with a 2/0.6 first tap.

Wiring of a middle stage (stage 5 of the chain), Magic flat RC (`python -m galop.stage_bench explore --view
extracted`, sums of the C lines of the extracted netlist) against the previous floorplan (old template):

| net | previous (fF) | now (fF) | now: largest partners (Magic C-only .ext, fF) |
|---|---|---|---|
| op5 | 18.4 | 7.2 | vp 1.10, vdd (n-well) 1.01, substrate 0.94, on4 0.59, vn 0.57, on5 0.56, xb1 0.42 |
| on5 | 14.9 | 8.8 | vp 1.12, substrate 1.05, vdd 0.96, vn 0.60, op6 0.59, op5 0.56, xa1 0.54 |
| opx5 (with the late wire) | 3.1 (no late wire) | 12.8 | vdd 2.44, kb0 1.84, substrate 1.59, opd 1.40 |
| edge5 | 9.9 | 9.0 | substrate 2.66, vdd 1.87, xb1 1.55, opd 1.25 |

op-on coupling fell from 1.94 to 0.56 fF, the late tracks' 3.8 fF left op. About 4 fF of each of op and on is
the kit PCell's own geometry as Magic sees it: a drain strip 0.35 um from its source strip (vn/vp) and from its
gate's poly (B's gate is on4: the op5-on4 0.59 fF). ss/85 C, code 63 (`--tstep 5p`, 16-stage bench with the
galop_pd_bias reference): extracted 93.6 ps rise / 94.2 ps fall against 74.9 ps in the schematic; with every
capacitor on op<k>/on<k> removed from the extracted netlist 75.5 ps, so op/on wiring is still the whole gap
(18 ps for 16 fF). The late wire made opx heavier (12.8 fF on the 1.2/0.3 um first tap): both ends of the
window (opd<k> from opx<k>, the end from opx<k+2>) pass through an opx edge of the same load, so it cancels in
the window to first order, but a slower opx edge makes the first tap's mismatch count more.

## Extracted chain (galop/stage_pex.py: Magic flat RC as the line, MIM kept; schematic bias DAC beside it)

`python -m galop.stage_bench explore --view extracted --corners tt27,ss0,ss85,ff0,ff85 --tstep 5p` (127 s on
6 workers) and the same schematic (no wiring estimate):

| corner | fastest sch -> ext (ps) | slowest sch -> ext (ps) | ext/sch code 63 / 192 / 0 / 255 | segments overlap (ext) | verdict (ext) |
|---|---|---|---|---|---|
| tt/27 | 67.6 -> 99.8 | 177.9 -> 240.4 | 1.476 / 1.351 / 1.504 / 1.363 | yes | PASS (0.2 ps margin) |
| ss/0 | 78.7 -> 116.9 | 203.6 -> 276.8 | 1.485 / 1.359 / 1.520 / 1.368 | yes | FAIL (fast) |
| ss/85 | 86.7 -> 128.6 | 245.3 -> 329.3 | 1.483 / 1.343 / 1.515 / 1.356 | yes | FAIL (fast) |
| ff/0 | 55.0 -> 80.8 | 139.6 -> 188.8 | 1.470 / 1.352 / 1.490 / 1.366 | yes | PASS |
| ff/85 | 60.0 -> 88.0 | 164.5 -> 220.0 | 1.467 / 1.337 / 1.485 / 1.355 | yes | PASS |

The extracted/schematic ratio is 1.34-1.52 (the old line 1.6-1.8); the falling wave is within 0.5 % of the
rising one (ring and pulse see the same delay). Supply charge of chain + bias DAC over one wave, per stage
(code 63): 126-144 fJ schematic, 187-205 fJ extracted. Magic is the pessimist on every timing net of the
stage: kpex 2.5D gives op 6.87 vs 10.67 fF, on 8.06 vs 12.83, a 1.15 vs 1.46, ab 1.39 vs 1.91, vn 5.53 vs
7.03, vp 8.33 vs 11.34, edge 6.13 vs 9.51 (`make kpex-compare`; docs/extraction.md: on two Metal3 lines a
2D field solve sits between them, kpex 16 % low and Magic 64 % high on coupling). Sign-off stays on Magic
until a per-delay comparison (kpex RC netlist in the same bench) shows otherwise: not built.

**Where the corner spread comes from, and where the floor is (probe, `explore --iref`):** the bias DAC's
current (the PMOS legs with their gates at the rails) is 22.8/54.3 uA at starve code 0/63 at tt/27 C, 16.2/39.2
at ss/85 and 28.8/68.0 at ff/0 (DC operating point of cells/starve_bias with PD_SIZES): a 1.74x spread
between the two corners that bound the range. The probe replaces that current by an ideal, corner-independent
reference (bench only, explore only) into the same diodes, on the EXTRACTED chain (5 ps step):

| reference (x tt/27's DAC current) | ss/85 fastest | ff/0 slowest | ss/0 fastest | ratio ff0 slow / ss85 fast (need >= 1.507) |
|---|---|---|---|---|
| the DAC itself | 128.6 | 188.8 | 116.9 | 1.47 |
| ideal, 1.0x | 116.0 | 213.4 | - | 1.84 |
| ideal, 1.4x | 109.4 | 170.6 | 104.0 | 1.56 |
| ideal, 1.7x | 106.3 | 154.4 | 100.9 | 1.45 |

A corner-independent reference would give the range the ratio it needs (1.84 against 1.507), but the fast
end then runs into the extracted stage's own floor: at ss/85 C more current stops helping near 105 ps. So
two things are needed, and neither is sizing alone: a reference that does not track the MOS corner (a poly
resistor reference, for example), and a lower floor at ss/85 C after extraction (the wiring on op/on, the
keeper's share, the load of taps and dummies).

What sets the ends: the fast end is not starve-limited enough to buy back the wiring (ss/85 C: 86.7 ps in the
schematic, +42 ps extracted), the slow end (cap segment 3, starve code 0) has 38-80 ps of margin. The next
step is to trade that slow-end margin for the fast end (smaller MIM unit with a wider span, or the late
track's 3-4 fF off op) and to lower the floor.

## Edge mismatch (Monte Carlo, kit mismatch sections, seeds from 1, tt/27 C, code 160, cw 5)

| keeper (of inverters 3/6) | op rise sigma | window-edge sigma | td ps | runs |
|---|---|---|---|---|
| 0.4/0.8 (0.13x) | 7.34 % | 7.15 % | 97.9 | 12 |
| 1.0/2.0 (0.33x) | 2.97 % | 3.45 % | 111.5 | 9 |
| 2.0/4.0 (0.67x) | 2.00 % | 2.41 % | 136.3 | 9 |
| candidate D (1/2, nbase 40) | 2.70 % | 3.23 % | 124.4 | 10 |
| candidate D with inverters 6/12, keeper 2/4 | 1.67 % | 2.32 % | 155.3 | 10 |
| candidate D, EXTRACTED chain (Magic) | 2.69 % | 3.48 % | 158.2 | 12 |

Why (keeper 1/2, mismatch on ONE device group at a time, 8 runs, op rise / window edge): inverters
3.42 / 3.16 %, keeper 1.71 / 1.40, starve 1.51 / 1.23, taps 1.48 / 2.72. The op sigma does not go below
~1 % with any single group: part of it is not random. Each of the two interleaved chains (op of even stages
with on of odd ones, and the other) alternates pull-down and pull-up transitions; the spacing op<k+1> - op<k>
is the skew between the chains, s_k = -s_(k-1) + (dP - dN), which alternates around (dP - dN)/2 unless the
keeper pulls it in. A random delay in one stage starts the same alternation, so the keeper strength sets
both the drift and the speed. The two-inverter stage has no such mode (every stage has one pull-down and
one pull-up in series), which is why it was chosen in session 1; its floor is what rules it out now.

## What remains (on spec/unmet.csv)

- the extracted chain (layout, Magic and klayout-pex) and its range and mismatch at the five corners;
- a stage that meets range AND mismatch at once: candidate D meets the range in the schematic with the
  wiring estimate by 1-2 ps, and its edge mismatch is 3.23 % (limit 2 %). Doubling the inverters and
  keeper brings the op crossings to 1.7 % but the window edges (first taps 1.2/0.3 um) to 2.3 % and the
  stage 25 % slower, which the range cannot afford. Next levers: a corner-independent reference for the DAC
  (it would shrink the 1.6x corner spread that forces the wide span), larger taps on a faster edge.
