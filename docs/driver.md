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

## Results (schematic, `make driver-sim`)
| corner | peak mVpp 3.45/4.05/4.65 GHz (>= 300) | worst step error dB (<= 0.5) | monotonic | E/pulse pJ at max gain |
|---|---|---|---|---|
| tt/27 | 463 / 447 / 434 | 0.05 | yes | 14.4 / 14.6 / 15.1 |
| ss/0  | 391 / 382 / 373 | 0.12 | yes | 12.5 / 13.0 / 14.0 |
| ff/85 | 548 / 526 / 505 | 0.16 | yes | 16.6 / 16.7 / 17.0 |
| sf/27 | 499 / 476 / 458 | 0.16 | yes | 14.9 / 14.9 / 15.2 |
| fs/27 | 430 / 418 / 409 | 0.14 | yes | 13.8 / 14.3 / 14.9 |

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

`open_legs=(6, 7)` (template option) holds the gain and peak checks: at tt/27 C, 4.05 GHz the top two
steps collapse (step error 2.0 dB) and the peak falls to 280 mVpp; both rows FAIL, and
`make driver-sim-short` exits 1 unless they do. The 40 pJ energy bound (a driver alone using the whole
tile's budget) is a sanity check, not a spec row, and has no planted fault.

## Findings
- The absolute leakage budget cannot see a lost stack: the driver leaks nanoamperes. The check that
  catches it is the standby cut, the purpose of the stacked devices.
- A first NOR2(in, stby) input gate put `pi` low in standby (opposite to idle): the output floated and the
  "stack" was a single off device. The NAND2(in, act) keeps standby = idle.
- Signal device at the output gave a ~100 mVpp floor at the lowest setting; enable at the output fixed it.

## Remaining
Layout (DRC/LVS), extracted-view benches, the kit pad's own SPICE (`sg13g2_io.spi`) instead of the
capacitance, bond-wire inductance, and the XOR's drive into the 12 um NAND input.
