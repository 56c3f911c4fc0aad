# The delay stage, sized with its layout (issue 14)

STATUS (session 7, commit 7a45024): the EXTRACTED chain meets the range at every corner of the brief
(tt/27, ss/0, ss/85, ff/0, ff/85 C; sf/fs 27 C in the full form); the edge mismatch does NOT meet 2 %
(about 3 %, on spec/unmet.csv with its analysis and attempts below). The table that issue 14 asks for
(extracted/schematic per corner, wiring per timing net, pitch and area, energy per stage per edge, beside the
line's two-inverter stage on the same bench) is generated: `docs/stage_table.md` (`make stage-sim` rewrites it).
(history: commit 7a45024, `make stage-sim`; not re-run)

The issue: fastest code <= 100 ps (0.93 x 107.5), slowest >= 151 ps (1.04 x 144.9), cap segments overlapping,
edge mismatch sigma <= 2 % of td, on the extracted chain of at least 8 abutted stages with the real bias DAC.

## Where things are

| what | file | run |
|---|---|---|
| stage (one template for simulation and LVS) | `cells/pd_stage/pd_stage.sp.j2` | |
| sizing chain (16 stages: 5 settling, 9 measured edges, 2 loads; lated<k> = opx<k+2>) | `cells/pd_stage/pd_chain.sp.j2` | |
| bias DAC with a poly-resistor reference | `cells/pd_bias/pd_bias.sp.j2` (`galop.netlist.pd_bias`) | |
| bench (chain + DAC, complementary step, both waves; static current before the edge) | `cells/pd_stage/tb_chain.sp.j2`, `galop/stage_bench.py` | `make stage-sim-short`, `make stage-sim` |
| sizes and their reasons | `galop/sizing.py` (`PD_SIZES`) | |
| layout (hand placement, one file) | `cells/pd_stage/layout.py` | `make stage-layout stage-drc stage-lvs` |
| extracted chain (Magic flat RC, MIM kept: the sign-off view) | `galop/stage_pex.py` | `make stage-pex-short`, `make stage-sim` |
| second extractor, per net and per delay | `galop/kpex.py`, `galop/stage_kpex.py`, `docs/extraction.md` | `make kpex-compare kpex-delay` |
| the report table | `galop/stage_report.py` -> `docs/stage_table.md` | end of `make stage-sim` |

td is the mean spacing of op's rising crossings over the 8 measured spacings (the falling wave's is within
0.5 %) (history: commit 7a45024, `make stage-sim-short`; not re-run); the window edge is edge<k> falling (what the combiners see). "cw N" below is a wiring estimate, an
ideal N fF capacitor on every op and on in the BENCH only (explore), used to size before drawing; nothing
measured with cw is a sign-off figure.

## Where the extracted delay went (the previous layout; what-if on its extracted netlist)

(history: commit 7a45024, `make stage-pex-short` with edited netlists; superseded)

The previous stage (committed at the start of session 7) was 128.4 ps extracted against 86.7 ps in the
schematic at ss/85 C, code 63. Editing the extracted netlist (13-stage chain, the line's DAC, 5 ps step):

| change to the extracted netlist | ss/85 code 63 | ff/0 code 192 |
|---|---|---|
| none | 128.4 | 188.5 |
| every R x 0.001 | 126.8 | 187.3 |
| every C x 0.5 | 108.0 | 163.9 |
| every C x 0 | 87.5 | 139.0 |
| only the C on op<k>/on<k> x 0 | 86.3 | 145.3 |

Resistance is worth 1.3 %; the capacitance on op and on is the whole gap (op5 18.4 fF: 2.6 fF to the late
track op6 beside it, 1.9 fF to on5, the rest to the rails and the substrate). So the redesign attacked the
capacitance on the two timing nets and nothing else.

## Topology: one inversion per stage, the window end from a tap buffer

(history: commit 7a45024, `python -m galop.stage_bench explore`; not re-run)

The stage stays pseudo-differential (a -> on, ab -> op, shared starved footer/header, cross-coupled keeper on
the same rails, session 6; why one inversion: the two-inverter stage's floor, docs/stage.md history below).
One change: the window END of stage k (the late input of its NAND3) used to be op<k+2> through a late
inverter in stage k, so op carried a two-pitch wire and a third gate. It is now opx<k+2>, the first tap
inverter's output of stage k+2 (a port): op carries one tap and no long wire; the late inverter and the
`on` dummy that mirrored it are gone. Both ends of the window now pass through an opx edge of the same load,
so the window length is unchanged to first order. Schematic, ss/85 C, code 63, old bias, no wiring: 86.7 ->
80.2 ps; the gain is the layout's (next section).
Attempts that did not pay (schematic, cw 8, tt/27 C, code 160): a separate late inverter on op at stage k+2
(keeps opx light): window sigma 4.13 % (no better), ss/85 code 63 97.1 ps (6 ps slower).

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
Stage cell <!--fig gds build/gds/galop_pd_stage.gds w_um-->13.22<!--/fig--> x <!--fig gds build/gds/galop_pd_stage.gds h_um-->32.30<!--/fig--> um (its bounding box in this build; stages abut with overlap), the 16-stage chain
<!--fig gds build/gds/galop_pd_chain.gds w_um-->199.50<!--/fig--> x <!--fig gds build/gds/galop_pd_chain.gds h_um-->32.30<!--/fig--> um. Session 7 recorded a pitch of 12.38 um, height 31.41 um, 389 um2 and a chain of
198.08 x 31.41 um; the previous floorplan (late inverter and its dummy) was 13.23 x 30.50 um
(history: commit 7a45024, `make stage-layout`; superseded). Kit DRC (full deck with the antenna rules, `--no_density --antenna`) clean, LVS deep
PASS (chain and stage), layout check PASS; planted faults caught (`make stage-faults`), each at its check's limit
(issue 15): a floating Metal2 bar 10 nm below M2.b (0.21 um, read from the kit deck's rule JSON) fails DRC and the
same bar exactly at 0.21 um passes; vbn-vbp short, footer at half width, MNA 10 nm narrower, the footer with one
finger fewer and one via left out of op (an open) fail LVS; the NMOS ring left out and the NMOS ring closed but
uncontacted fail the layout check. The same checks
pass with the first-cut sizes, a smaller core (2/4, keeper 0.6/1.2), inverters 4.5/9 with keeper 1.5/3 and
footers 48/96 in 12 fingers (pitch 15.42 um: the window gate's NMOS stack sits beside the wider footer), and
inverters 5/10 with a 2/0.6 first tap. (history: commit 7a45024, `make stage-sim-short` with layout probes; not re-run)

(history: commit 7a45024, `python -m galop.stage_bench explore --view extracted`; not re-run)
Wiring of a middle stage (stage 5 of the chain), Magic flat RC (`python -m galop.stage_bench explore --view
extracted`, sums of the C lines of the extracted netlist) against the previous floorplan (old template):

| net | previous (fF) | now (fF) | now: largest partners (Magic C-only .ext, fF) |
|---|---|---|---|
| op5 | 18.4 | 7.2 | vp 1.10, vdd (n-well) 1.01, substrate 0.94, on4 0.59, vn 0.57, on5 0.56, xb1 0.42 |
| on5 | 14.9 | 8.8 | vp 1.12, substrate 1.05, vdd 0.96, vn 0.60, op6 0.59, op5 0.56, xa1 0.54 |
| opx5 (with the late wire) | 3.1 (no late wire) | 12.8 | vdd 2.44, kb0 1.84, substrate 1.59, opd 1.40 |
| edge5 | 9.9 | 9.0 | substrate 2.66, vdd 1.87, xb1 1.55, opd 1.25 |

(history: commit 7a45024, `python -m galop.stage_bench explore --view extracted`; not re-run)
op-on coupling fell from 1.94 to 0.56 fF, the late tracks' 3.8 fF left op. About 4 fF of each of op and on is
the kit PCell's own geometry as Magic sees it: a drain strip 0.35 um from its source strip (vn/vp) and from its
gate's poly (B's gate is on4: the op5-on4 0.59 fF). ss/85 C, code 63 (`--tstep 5p`, 16-stage bench with the
galop_pd_bias reference): extracted 93.6 ps rise / 94.2 ps fall against 74.9 ps in the schematic; with every
capacitor on op<k>/on<k> removed from the extracted netlist 75.5 ps, so op/on wiring is still the whole gap
(18 ps for 16 fF). The late wire made opx heavier (12.8 fF on the 1.2/0.3 um first tap): both ends of the
window (opd<k> from opx<k>, the end from opx<k+2>) pass through an opx edge of the same load, so it cancels in
the window to first order, but a slower opx edge makes the first tap's mismatch count more.


## The bias DAC: a poly-resistor reference (cells/pd_bias)

(history: commit 7a45024, `make stage-sim`; not re-run)

The line's DAC (cells/starve_bias) takes its current from PMOS legs whose gates sit at the rails: the current
tracks the MOS corner, lowest at the slow corner where the stage is slowest, so the corner spread of the stage
compounds instead of cancelling (session 6: code-63 current 39.2 uA at ss/85 against 68.0 uA at ff/0, 0.58).
cells/pd_bias keeps the DAC (nbase 40 + 6b binary legs into the NMOS diode, a copy into the PMOS diode, the
standby clamps) and mirrors every leg from one PMOS diode (nr = 16 units of 0.5/2 um) whose current is set by a
p+ poly resistor (rppd, 0.5 x 110 um, 260 ohm/sq): I_ref = (VDD - |Vgs|) / R. Standby opens the resistor and
pulls the mirror gate to vdd. The resistor's corner goes with the MOS corner the way the caps' does
(galop/pdk.py RES_FOR: ss with res_wcs, 286 ohm/sq, the least current; ff with res_bcs, 234): the pessimistic
pairing for both ends of the range. Static current of chain + DAC before the edge (schematic):

| uA | tt/27 | ss/0 | ss/85 | ff/0 | ff/85 |
|---|---|---|---|---|---|
| code 0 | 62.7 | 53.3 | 54.2 | 74.1 | 75.6 |
| code 63 | 133.1 | 113.4 | 115.1 | 156.6 | 158.7 |

Code 63, ss/85 over ff/0: 0.735 (the line's DAC 0.58): the temperature dependence is gone (ss/0 and ss/85
agree within 1.5 %); what is left is the resistor's +/-10 % (paired) and the diode's |Vgs| (higher at ss).
The side-by-side on the same chain is in docs/stage_table.md (`--old-bias`). What this bought: with the line's
DAC the extracted chain's fast end at ss/85 needs the floor that the layout cannot give; with it, the range
closes at every corner (next section). The DAC is simulated from its schematic beside the extracted chain (a
DC source with decaps; its wiring to the stages is in the chain's extraction); its layout is not drawn yet
(pd_bias_layout on spec/unmet.csv: with the line, issue 16). rppd's layout rule: the model's leff depends on
the bends (b); the schematic has b=0 and the layout must draw it straight or re-render with its bends.

## Range (extracted chain, Magic RC; the sign-off view)

(history: commit 7a45024, `make stage-sim`; superseded)

The figures below are session 7's; `make stage-sim` (2 ps step) writes this build's into docs/stage_table.md with the schematic beside it; sf/27 and fs/27 (full form) give 77.8 / 196.1 and 80.0 / 210.9 ps, PASS:

| corner | fastest (code 63) | slowest (code 192) | segments (fast-slow ps) | verdict |
|---|---|---|---|---|
| tt/27 | 78.7 | 201.8 | 78.7-99.9, 95.9-126.8, 119.0-163.1, 144.2-201.8 | PASS |
| ss/0 | 93.2 | 242.3 | 93.2-119.7, 113.5-151.6, 141.3-195.9, 171.3-242.3 | PASS |
| ss/85 | 97.3 | 249.7 | 97.3-121.7, 118.9-154.7, 148.7-200.7, 181.3-249.7 | PASS (2.7 ps) |
| ff/0 | 64.7 | 164.6 | 64.7-82.6, 78.7-104.7, 97.0-133.6, 116.9-164.6 | PASS (13.9 ps) |
| ff/85 | 67.2 | 168.4 | 67.2-83.7, 82.1-106.6, 101.5-136.3, 122.8-168.4 | PASS |

What sets the ends:
- Fast end (ss/85 C, code 63): the stage's floor. 20 % more reference current (rl 100 um) bought 2.3 ps
  (98.5 -> 96.2 ps) and left a 1 ps segment overlap at ss/85, so the current stays at rl 110. The floor is
  the inverters' drive into their own and the next stage's devices plus ~8 fF of wiring per node (op/on).
- Slow end (ff/0 C, code 192): the MIM unit (3.5 um) with the least starving current; 13.9 ps margin.
- Overlap: the narrowest is ss/85 between segments 0 and 1 (121.7 vs 118.9 ps). A larger MIM unit raises
  the slow end and shrinks the overlap; a smaller one the reverse.
- The schematic (no wiring) misses the slow end at ff/0 and ff/85 (137.1 / 140.3 ps): the stage is sized for
  its extracted view, as the issue asks; the schematic is not the sign-off view (spec/unmet.csv lists it).

## Edge mismatch: NOT met (3 % schematic, 4 % extracted; analysis and three recorded attempts)

(history: commit 7a45024, `make stage-sim` with Monte Carlo probes; not re-run)

Monte Carlo with the kit's mismatch sections (`setseed K` + `mc_source`, seeds 1..N), window-edge sigma =
sigma of edge<k+1> - edge<k> over the 8 measured spacings and the runs, in % of each run's own mean td. The
full form runs at the 4.05 GHz code of each view and corner (`--code auto`: galop.stage_bench.code_for_td
from the range run), 20 runs at tt/27 and 10 at ss/0 and ff/85, in both views: docs/stage_table.md.

| view | tt/27 (20 runs) | ss/0 (10) | ff/85 (10) |
|---|---|---|---|
| schematic: window edge / op rise % | 3.21 / 2.79 (code 241) | 2.81 / 2.45 (169) | 3.06 / 2.70 (206) |
| extracted: window edge / op rise % | 4.03 / 2.87 (code 177) | 4.06 / 2.74 (97) | 4.68 / 3.54 (140) |

The op crossings are about the same in both views; the window edge is worse extracted. The tap path's share,
sqrt(window^2 - op^2), is 1.6 % in the schematic and 2.8 % extracted at tt/27: in the layout the first tap's
output opx carries the late wire to stage k-2 (13.4 fF, Magic), which the schematic does not have, so opx
falls slower and the second tap's threshold error (and the first tap's drive error) become larger time
errors. This is the price of taking the window end off op; the next step is a separate late buffer on opx
(the start path's opx light again, the late wire on the buffer), which moves the window end by the buffer's
delay and so belongs with the combiners' window timing (issue 16).

The dies must differ (issue 23, `galop/mc_dies.py`): every Monte Carlo of the chain also runs its seed-0 nominal
die (same deck, code and 5 ps step; one more chain run, ~12 CPU-s in `make stage-sim-short`), and each die's 8
window-edge spacings (units of its mean) minus the nominal die's, and every pair of dies, must reach the floor
sigma_P sqrt(chi2_7^-1(1e-4) / 8) = 0.194 x 1.106 % = 0.214 % RMS, sigma_P the hand analysis's Pelgrom budget on
this stage's sizes (`mismatch_budget(p=PD_SIZES)`: a die with that sigma falls below it with probability 1e-4).
Check `mc_dies:pd_stage_<view>_<corner>` (CI: scope item `mc_dies_pd_stage_ci`, not listed). CI form, tt/27 C
code 242, 3 dies: smallest 2.121 % (median 3.06 %), PASS; the same decks without the kit's mismatch sections
(a temporary local edit, not committed): 0 %, FAIL, exit 1 (their window-edge "sigma" 0.11 %, which passed the
2 % row). The CI Monte Carlo proves that the mismatch is drawn, not the row: its 3 runs are indicative and the
stage's miss stands on the list with its 20-run figure.

A bench artefact first: the ideal complementary step starts the two interleaved chains with a skew that
alternates and decays about 0.6x per stage; with NO mismatch, stages 2..10 gave spacings 114.0 117.8 115.5
116.8 116.1 116.5 116.3 116.4 ps, a 0.95 % "sigma" that was the bench's. The chain now has 5 settling stages
(16 in all): 0.17 % without mismatch.

Where it comes from (schematic, cw 8, tt/27, code 160, mismatch on one device group only, 10-12 runs):

| group | window-edge sigma % | op rise sigma % |
|---|---|---|
| inverters A, B (3/6 um, L 0.13) | 2.15 | 2.17 |
| inverters at L 0.20 | 1.04 | 1.06 |
| first tap 1.2/0.3 um (13-stage bench, 0.76 % of it the artefact) | 3.03 | 0.93 |
| first tap 2.4/0.3 um (13-stage bench) | 1.92 | 0.94 |
| keeper, starve devices, cap switches, NAND3 (13-stage bench; ~0.9 % artefact each) | 0.96 / 0.87 / 1.15 / 0.96 | 1.13 / 1.07 / 1.34 / 0.93 |

Two terms: the inverters' and the first tap's. Both are the same mechanism: a starved edge is a slow ramp,
so a threshold error dV of the device that receives it becomes a time error dV / slew, and td itself is
C V / I, so the ratio is about sigma(V_trip) / V_swing whatever the current. For the inverters the kit's dL
sets sigma(V_trip): 2 nm sigma on EVERY instance whatever its width (sg13g2_moslv_mismatch.lib
dl_mm = 2e-9), 1.5 % of L at 0.13 um, which width does not average away (5/10 um inverters with 2.5/5 keeper
and proportional current: 2.63 %, the same). Only L does: L 0.20 halves the term. For the tap the area
(sigma(Vt) = 3.9 mV um / sqrt(W L) for the NMOS that sees op rise) sets it: 2.4 um took it from ~2.9 to
~1.75 %. The pseudo-differential chains add the alternating-skew mode (the keeper sets how fast it dies).

Attempts (schematic, cw 8: the extracted wiring is ~8 fF per node; 16-stage bench, 12 runs, tt/27, code 160;
the ss/85 code-63 column is the fast end the range needs <= 100 ps, with the extracted view ~1 ps above cw 8):

| attempt | window-edge sigma % | op rise sigma % | td at code 160 ps | ss/85 code 63 ps |
|---|---|---|---|---|
| start of session (tap 1.2/0.3, keeper 1/2, L 0.13) | 3.69 | 2.63 | 117.0 | 91.1 |
| 1: first tap 2.4/0.3 (committed) | 2.97 | 2.58 | 122.4 | 96.3 |
| 1, EXTRACTED: first tap 3.0/0.3 (12 runs, code 177) | 3.56 | 2.60 | 126.0 | 99.8 extracted (0.2 ps margin) |
| 1, EXTRACTED: first tap 3.6/0.3 (12 runs, code 177; committed 2.4 gives 4.03 % over 20) | 2.75 | 2.46 | 128.7 | 102.3 extracted: FAIL |
| 1: + keeper 1.5/3, starve 40/80 | 2.55 | 2.23 | 122.1 | 100.9 |
| 1: + inverters 4/8, keeper 2/4, starve 43/86 | 2.53 | 2.08 | 116.9 | 100.2 |
| 1: + inverters 5/10, keeper 2.5/5, starve 54/108 | 2.63 | 2.03 | 104.6 | 94.4 |
| 2: inverters at L 0.16 | 2.07 | 1.70 | 141.2 | 111.4 |
| 2: L 0.16, 4.5/9, keeper 1.5/3, starve 64/128 | 2.29 | 1.60 | 99.3 | 90.3, but a segment spans only 1.19x: slowest 108 ps at ff/0 |
| 2: inverters at L 0.20 | 1.67 | 1.17 | 164.4 | 131.8 |
| 3: tap averaging both chains (NOR of op and the dummy's NOT on) | 4.86 | 3.21 | 121.0 | - |
| 3: differential tap (its NMOS source on `on`; 13-stage bench) | 4.13 | 2.92 | 126.6 | 100.9 |
| 3: a separate late inverter on op (13-stage bench) | 4.13 | 2.70 | 122.8 | 97.1 |

Why it is out of reach here: the fast end at ss/85 C has 2.7 ps (extracted) and sits on the stage's floor;
every change that lowers the sigma raises the floor by more than that (L 0.16: +15 ps; a stronger keeper:
+5 ps; a 3.6 um first tap: +5 ps extracted, 102.3 ps), and the change that keeps the floor (bigger devices with proportional current) does not move the
sigma because the kit's dL does not average with width. Under 2 % needs L >= ~0.16 um on the inverters AND a
floor ~15 ps lower at ss/85 C: fewer devices on op/on (the cap switches' junctions, the dummy), or a topology
whose receiving threshold does not see a starved ramp. Not tried, noted: the extracted view splits a
multi-finger device into one device per finger (Magic), and the kit's mismatch then draws dL per finger,
while the schematic draws one per instance: a two-finger inverter would average dL by sqrt(2) in the
extracted view only. That is a modelling question (is line-edge roughness independent per finger?) and no
figure here rests on it.

## The stage in a ring (session 8: a cross-check that disagrees; for issue 16)

(history: commit cfae6ec, `make crosscheck-full`; not re-run)

`make crosscheck-full` (galop/crosscheck_full.py, `cells/pd_stage/tb_ring.sp.j2`: 16 stages with the last pair
crossed into the first, the one inversion, td = period / 32, the chain bench's bias DAC, code bits, window gates
and loads) measured the range ends of the schematic stage at tt/27 C against the chain bench: the fast end
agrees (64.07 ps in the ring, 63.59 ps in the chain, -0.75 %), the slow end does not (code 192: 176.0 ps in the
ring against 168.5 ps, -4.2 %), and the ring keeps slowing (173.6, 174.4, 176.0 ps over periods 2-5, 4-7,
14-17). 100 pF of ideal decoupling on vbn/vbp (a probe only) gives 176.07 ps: not the bias DAC's ripple. A line
on this stage whose calibration ring runs 0.75-4 % from its pulse mode, by code, cannot be calibrated by one
kappa register: issue 16 must find the cause (a node that charges over many laps at the slow codes, e.g. the
keeper or the shared starved rails) before it builds the line's ring on this stage.

## Two extractors, per net and per delay (docs/extraction.md "Per delay", `make kpex-delay`)

(history: commit 7a45024, `make kpex-delay-chain`; not re-run)

The same chain extracted by Magic (RC: the sign-off view; and C only) and by klayout-pex 2.5D (C only, MIM
kept as devices, on the flattened GDS), simulated in this bench (`galop/stage_kpex.py`, helper's
measurement on this layout, 5 ps step):

| corner, code | schematic | Magic RC | Magic C | kpex C | kpex / Magic C |
|---|---|---|---|---|---|
| tt/27, 63 | 63.6 | 78.8 | 76.4 | 73.3 | 0.959 |
| tt/27, 192 | 168.5 | 201.8 | 201.1 | 192.8 | 0.959 |
| ss/85, 63 | 78.7 | 97.4 | 95.0 | 91.0 | 0.958 |
| ss/85, 192 | 209.2 | 249.8 | 248.8 | 238.8 | 0.960 |

Per net (stage 8, fF, Magic / kpex): op 7.20 / 5.53, on 8.76 / 6.39, opx 13.38 / 8.97, edge 9.26 / 5.59.
kpex gives 4 % less delay everywhere; Magic is the pessimist for the fast end, which signs off on Magic RC
(97.3 ps at ss/85). For the slow end the pessimist is kpex: the Magic slowest at ff/0 (164.6 ps) read with
kpex's 0.958 is 157.7 ps, still >= 150.7. So the range holds with either extractor. The layout puts op and
on on different metal layers because Magic charges same-layer neighbours heavily and different-layer
neighbours almost nothing; kpex agrees within the 4 % above, so the gain is not one extractor's artefact.
Tool findings (helper): kpex 0.6.12 writes a wrong netlist for a HIERARCHICAL GDS (every parasitic at the top
level under the stage's local net names: extract a flattened GDS); Magic's extresist flow drops the coupling
of unlabelled nets (-0.8 to -0.9 % of td at code 192, none at code 63). kpex on the whole chain takes ~21 min
(single-threaded Python), so CI runs it on one stage cell instantiated along the chain (58 s; kpex/Magic 0.958
there too).

## History (what the previous sessions measured, kept short)

(history: commit 18e5381, `make stage-sim`; superseded)

- Session 6: this topology's first layout (12 columns, late inverter on op, MIM over the channel; 13.23 x
  30.50 um) with the line's DAC, candidate D sizes (3/6 inverters, keeper 1/2, starve 32/64 um, diodes
  2.3/4.6 um, nbase 40, MIM 3.2 um, taps 1.2/0.3): extracted fastest 99.8 / 116.9 / 128.6 / 80.8 / 88.0 ps
  (tt27 ss0 ss85 ff0 ff85), slowest 240-329 ps, ext/sch 1.34-1.52; window-edge sigma 3.48 % extracted
  (12 runs, 13-stage bench with its 0.95 % artefact). A probe with an ideal corner-independent reference
  showed the range needs a reference that does not track the MOS corner AND a lower floor: both are in now.
- The topology choice (session 6, same chain bench, cw 5, code 63, ss/85 C): the line's two-inverter stage
  112.7 ps (7/14 um) or 122.5 ps (re-sized small) against 101.9 ps for the pseudo-differential stage; the
  two-inverter stage has no alternating-skew mode, which is why it was chosen in session 1, and its floor is
  what rules it out. The keeper sets the mode's decay: op sigma 7.3 / 3.0 / 2.0 % at keeper 0.13x / 0.33x /
  0.67x of the inverters, the last 23 % slower.
- Starving against speed (session 6, tt/27, cw 5): td = a + b/I per cap segment; with four segments the total
  range of one corner is at most about r(3r - 2) for a segment span r, so the stage must stay starve-limited
  (footers 32/64 um at L 0.5 um, mirror ratio ~14) for the spans to overlap.

## What remains (spec/unmet.csv)

(history: commit 7a45024, `make stage-sim`; not re-run)

- Edge mismatch <= 2 % on the extracted chain: 4.0-4.7 % (3.2 % schematic; analysis and attempts above).
  First lever: a separate late buffer on opx (the start path's opx light again; a 3.6 um first tap shows what
  a faster opx edge buys, 2.75 % extracted, but at +5 ps). Then a lower floor at ss/85 C so that the
  inverters can take a longer L.
- The schematic view misses the slow end at ff/0 and ff/85 (sized for the extracted view).
- cells/pd_bias has no layout yet (drawn with the line, issue 16: the rppd's bends change its leff).
- The line on this stage (issue 16): its rows, the SAR target, the combiners' window timing with the
  opx-driven window end.
