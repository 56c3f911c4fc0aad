# Output driver (issue 6) — schematic level

Wentzloff 2007 Fig. 6.4.4: a chain of scaled inverters whose final stage is split into gain legs with
stacked devices that set the gain and cut standby leakage. Cell: `cells/driver/driver.sp.j2`
(subckt `galop_driver in stby g0 g1 g2 out vdd vddo vss`), sizes and hand reasoning in
`galop/driver_sizing.py`, benches `cells/driver/tb_{gain,leak,decode}.sp.j2`, orchestration
`galop/driver_bench.py`, make fragment `mk/driver.mk`.

## Circuit
- `in` (XOR output, idle low) -> NAND2(in, act) -> inverter -> inverter -> `pi` -> 8 final legs -> `out`.
  Pre-driver taper 2.5, P/N 2.5, L = 0.13 um.
- Final stage: base leg 0 (on whenever active) plus legs 1..7 enabled by the thermometer decode
  t_k = (code >= k) of the 3b code (static CMOS decoder in the cell). Each leg per side is a stack of an
  enable device (at `out`) and a signal device (at the rail), equal widths, P/N = 3.4 (measured triode
  resistance ratio). Leg widths from the linear-in-dB plan (2 dB/step, 14 dB range), x_g = a_g/(1-a_g),
  with a per-setting correction CAL fitted at tt/27 C, 4.05 GHz.
- Standby (`stby` = 1): every PMOS enable off, every leg NMOS enable off except the base leg's (gate at
  vdd), which holds `out` low; the chain rests in its idle state, so each leg's off side is two off
  devices in series. `vddo` feeds the final stage only (its current and leakage measured apart).

## Bench
XOR stand-in: PWL square burst at the channel frequency, 35 ps edges, round(2 ns * f) cycles. Load: pad
as 0.20 pF (kit `sg13g2_IOPadAnalog` 0.16 pF at 5 GHz from `../shared/notes/sg13g2-flow-notes.md` plus a
0.04 pF bond-pad estimate), 100 nF ideal DC block, 50 ohm. Vpp = max - min of the load voltage from
0.5 ns into the burst to its end. Energy: -VDD * integral of (i(vdd) + i(vddo)) over the burst and 0.8 ns
of tail. Leakage: DC, input low, code 7, standby and active idle.

## Results (schematic, `make driver-sim`, after the enable-driver fix below)
| corner | peak mVpp 3.45/4.05/4.65 GHz (>= 300) | worst step error dB (<= 0.5) | monotonic |
|---|---|---|---|
| tt/27 | 496 (lowest, 4.65 GHz) | 0.02 | yes |
| ss/0  | 428 / 424 / 414 | 0.12 | yes |
| ff/85 | 602 / 595 / 586 | 0.17 | yes |
| sf/27 | 556 / 549 / 540 | 0.08 | yes |
| fs/27 | 464 / 460 / 456 | 0.09 | yes |
Energy per pulse at max gain: worst 19.1 pJ (48 % of the tile's 40 pJ; was 17 before the stiffer enables
raised the drive). Standby leakage tt/27 C 9.2 nA (output stage 1.0 nA, cut 3.3x); ff/85 C 421 nA.

Plot: `cells/driver/gain_vs_setting.png`.

Standby leakage (driver's share, `build/driver/leakage.json`; the tile row is summed later): tt/27 C
6.4 nA (output stage 1.0 nA; active idle 10.6 nA, output stage 3.4 nA: standby cut 3.3x); ss/0 C 0.75 nA;
ff/85 C 295 nA (cut 3.0x); sf/27 11.0 nA; fs/27 7.3 nA. The driver check (tt/27 C): <= 1 uA (10 % of the
tile's 10 uA) and the output stage's standby cut >= 2x.

Energy per pulse (driver's share, `build/driver/energy.json`): 14-17 pJ at max gain, about 40 % of the
tile's 40 pJ. Most of it is CV^2 of the 145 um of final-stage gate and its pre-driver plus the 50 ohm
dissipation; the line, combiners and XOR share the remaining ~23 pJ.

## Planted fault
`short_stack=True` (template option): every leg's PMOS enable device has drain shorted to source. Its
standby leakage at tt/27 C rises only to 9.7 nA (still far under 1 uA), but the output stage's standby
cut falls to 0.99x: the standby check FAILS. `make driver-sim-short` exits 1 unless it does.

`open_legs=(5, 6, 7)` (template option) holds the gain and peak checks: at tt/27 C, 4.05 GHz the top
steps collapse (step error 2.0 dB) and the peak falls to 250 mVpp; both rows FAIL, and
`make driver-sim-short` exits 1 unless they do. The 40 pJ energy bound (a driver alone using the whole
tile's budget) is a sanity check, not a spec row, and has no planted fault.

## Findings
- The absolute leakage budget cannot see a lost stack: the driver leaks nanoamperes. The check that
  catches it is the standby cut, the purpose of the stacked devices.
- A first NOR2(in, stby) input gate put `pi` low in standby (opposite to idle): the output floated and the
  "stack" was a single off device. The NAND2(in, act) keeps standby = idle.
- Signal device at the output gave a ~100 mVpp floor at the lowest setting; enable at the output fixed it.

## Layout (`make driver-layout driver-drc driver-lvs`)
Generator `cells/driver/layout.py` (GDS `build/gds/galop_driver.gds`, view `docs/layout_driver.png`),
drawn from the template's CDL (`galop.driver_bench.cell(sim=False)`); the CDL written beside the GDS is
the unmodified hierarchical template, and the kit LVS (deep) flattens both sides' helper cells (align).
- Two row cells of the row compiler (`galop/layout/rowcell.py`), stacked with Metal4 columns for the
  shared nets (`galop/layout/stack.py`): `galop_driver_logic` (decoder gates flattened + NAND2/inverter
  pre-driver, PMOS in a vdd n-well, 216.8 um wide) and `galop_driver_out` (the 8 legs, PMOS in their own
  vddo n-well with an n+ ring on vddo, NMOS in a p+ ring on vss). The final stage must have its own well:
  its PMOS bulk is vddo, so it cannot share the logic's n-well. Cell 216.8 x 63.1 um (0.0137 mm2).
- Legs are multi-finger kit PCells as in the template (e.g. leg 7 PMOS 30.8 um in 7 fingers).
- Heavy nets: Metal5 straps over the output cell's channel, out 3.18 um, vddo 3.79 um, vss 3.79 um wide,
  tied to their Metal3 tracks by Via3/Via4 stacks at every stub (19/17/13 stacks), labelled on Metal5.
- Leg wiring: every source/drain strip of a leg gets a Metal2 rail over its length with Via1 cuts every
  0.42 um, and three Metal3 bars per leg (rail, stack node, out) with Via2 wherever a rail of the same net
  crosses. Without it (row compiler alone: one Via1 + one Via2 per strip) the extracted legs lost 13-15 %
  of their DC drive (about 80 ohm in series with the base leg, Magic's 9 ohm/via and 17 ohm/contact);
  with it the loss is 6-8 %.
- Current density, kit LEF `sg13g2_tech.lef` (DCCURRENTDENSITY AVERAGE): Metal1 1 mA/um, Metal2-5
  2 mA/um, Via1-4 0.4 mA/cut. The driver draws <= 17 pJ / 1.2 V = 14 pC per pulse; at the tile's 10 MHz
  PRF that is <= 0.14 mA average, so a 3.18 um Metal5 strap runs at <= 0.05 mA/um (40x under) and a
  single stub (0.2 um Metal2, one via) at most the whole 0.14 mA (0.7 mA/um, 0.35 of a via's limit) even
  if one stub carried everything. The ~10 mA peak of an edge is 3 mA/um in the out strap: an IR-drop
  question answered by the extracted re-simulation below, not an EM limit.
- Finger grid: the kit PCell draws w/ng on its grid, so 30.79 um in 7 fingers came out 30.765 um and LVS
  failed on the size. `galop.driver_bench.drawable_sizes()` rounds every multi-finger width to ng x (a
  width per finger on 10 nm) for simulation and layout alike (largest change 41.45 -> 41.49 um).
- DRC: full deck, `--no_density`: 0 violations. LVS deep: PASS, 134 devices, sizes checked.
- Planted fault (`make driver-lvs`): `--resize MPE7=0.5` draws the top leg's PMOS enable at half width;
  LVS must FAIL (it does: PE7 MatchWithWarning, nets out/vddo/xp7 mismatch).

## Extracted view (`make driver-pex`, `galop/driver_pex.py`)
Magic R+C extraction of the flattened GDS (flow-notes recipe; 4459 R, 2720 C, 76 + 114 fingers equal to
the schematic's; ~3 s), header rewritten to the schematic port order, then `cells/driver/tb_gain.sp.j2`
on it (KLU solver: 2x faster; an extracted deck of 8 settings still takes ~3 min against ~20 s schematic).
Records `peak_output` and `gain_steps` with view=extracted (`build/records/driver_pex.json`).
Planted fault (both forms): the layout drawn with the legs 6 and 7 enable devices at 0.1x width, extracted
and simulated at tt/27 C, 4.05 GHz. With legs 6-7 thinned the peak was 300 mVpp, right at the limit, so
the fault thins legs 5-7: peak 257 mVpp (peak_output FAIL), step error 1.54 dB (gain_steps FAIL).
`make driver-pex-short` (CI) runs tt/27 C at 4.65 GHz and the fault: 2 min on 2 workers.

Results (`make driver-pex`, 578 s on 3 workers; worst channel, extracted (schematic)):
| corner | peak mVpp ext (sch) (>= 300) | worst step error dB ext (<= 0.5) | monotonic | top step 6->7 dB |
|---|---|---|---|---|
| tt/27 | 446 (496) | 0.06 | yes | 2.06 |
| ss/0  | 375 (414) | 0.14 | yes | 2.14 |
| ff/85 | 529 (586) | 0.12 | yes | 1.88 |

### Cause of the former top-step error (0.59 dB at ss/0 C, extracted)
Before the fix the extracted top step was 2.3-2.6 dB and the schematic's 1.98-2.12. Measured:
- DC drive per leg (pad forced at 0.1-1.1 V, increments per setting), extracted/schematic at tt/27 C:
  0.87-0.94, falling with leg size (leg 7 weakest). Wiring resistance would make the top step smaller,
  so it was not the leg-7 wiring nor its odd finger count.
- Transient probes at ss/0 C, 4.05 GHz: in the schematic the static enable gates bounced with every edge
  (enb7 -0.21..+0.25 V, en6 1.09..1.29 V, enb0 -0.18..+0.27 V); in the extracted netlist they stayed within
  0.07 V, held by 20-70 fF of wire capacitance of their tracks. The drivers were minimum decoder gates.
  Removing the largest coupling caps (enb7-pi 48 fF, out-en7 20 fF) from the extracted deck changed the
  top step by only 0.1 dB.
- With 4 um enable drivers the schematic itself showed the extracted pattern (top step 2.38/2.48/2.19 dB
  at tt/ss/ff): CAL had been fitted on a schematic whose wide legs were weakened by bouncing enables.
Fix: `galop_drv_einv`/`galop_drv_enand2` enable drivers (4 um; `WE_N/WE_P/WE_PN` in
`galop/driver_sizing.py`, reason in its ENABLE note), CAL re-fitted on the schematic (two moves, tt/27 C,
4.05 GHz). The views now agree in step shape; the extracted Vpp is 9-10 % under the schematic at every
setting (the DC drive loss of the leg wiring), which a dB step does not see.
Planted layout fault: legs 4-7 enable devices at 0.15x (0.1x on legs 5-7 now draws MNE6 at 0.28 um per
finger, where the PCell has no diffusion contact and the row compiler stops; and 5-7 would no longer take the
higher peak under 300): peak 258 mVpp, step error 1.39 dB, both FAIL.
The schematic open-leg fault is now legs 5-7 (legs 6-7 left 315 mVpp): peak 250 mVpp, both rows FAIL.

## Remaining
The kit pad's own SPICE (`sg13g2_io.spi`) instead of the capacitance, bond-wire inductance, and the XOR's
drive into the 12 um NAND input.
