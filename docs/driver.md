# Output driver (issue 6) — schematic level

Wentzloff 2007 Fig. 6.4.4: a chain of scaled inverters whose final stage is split into gain legs with
stacked devices that set the gain and cut standby leakage. Cell: `cells/driver/driver.sp.j2`
(subckt `galop_driver in stby g0 g1 g2 out vdd vddo vss`), sizes and hand reasoning in
`galop/driver_sizing.py`, benches `cells/driver/tb_{gain,leak,decode,pad,tile_standby}.sp.j2` (pad: the kit
pad's admittance; tile_standby: the tile's standby fault), orchestration `galop/driver_bench.py`, make
fragment `mk/driver.mk`; the tile budget it reads: `docs/tile_budget.md`.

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
XOR stand-in: PWL square burst at the channel frequency, 35 ps edges, round(2 ns * f) cycles. Load: the
kit's analog pad `sg13g2_IOPadAnalog` and its bond pad ("Pad" below: C || R measured in this build at the
deck's corner and channel, <!--fig json build/driver/pad_short.json rows[*].c_pf agg=min-->0.71<!--/fig-->-<!--fig json build/driver/pad_short.json rows[*].c_pf agg=max-->0.73<!--/fig--> pF || <!--fig json build/driver/pad_short.json rows[*].r_ohm agg=min scale=0.001-->0.86<!--/fig-->-<!--fig json build/driver/pad_short.json rows[*].r_ohm agg=max scale=0.001-->1.13<!--/fig--> kohm at the CI corners), 100 nF ideal DC block, 50 ohm. Vpp = max - min
of the load voltage from 0.5 ns into the burst to its end. Energy: -VDD * integral of (i(vdd) + i(vddo))
over the burst and 0.8 ns of tail. Leakage: DC, input low, code 7, standby and active idle, into the kit's
pad netlist itself.

## Results (schematic, `make driver-sim-short` / `make driver-sim`, with the measured pad)
The peak is the RF swing the peak_output row judges (`rf_vpp_mv`: the smaller of max - min and the swing of the
component at f_ch, at gain 7); tt/27, ss/85, ff/0 (every channel) and ss/0, ff/85 (4.65 GHz only, n/r: not run in CI) are checked against `make test`'s run
(`build/driver/gain_short.json`), sf/27 and fs/27 against `make`'s (`gain_full.json`) by `galop.docs_check`. The
sf/27 and fs/27 rows are still the figures of `make driver-sim` at commit f90e1a1 (max - min, before the RF measure);
`make` has not been run since, so they are unconfirmed until it is (it fails on them if they moved).

| corner | peak mVpp 3.45/4.05/4.65 GHz (>= 300) | worst step error dB (<= 0.5) | monotonic |
|---|---|---|---|
| tt/27 | <!--fig json build/driver/gain_short.json rows[corner=tt,temp=27,f_ghz=3.45].vpp_mv.7 rows[corner=tt,temp=27,f_ghz=3.45].vf_mv.7 agg=min-->467<!--/fig--> / <!--fig json build/driver/gain_short.json rows[corner=tt,temp=27,f_ghz=4.05].vpp_mv.7 rows[corner=tt,temp=27,f_ghz=4.05].vf_mv.7 agg=min-->433<!--/fig--> / <!--fig json build/driver/gain_short.json rows[corner=tt,temp=27,f_ghz=4.65].vpp_mv.7 rows[corner=tt,temp=27,f_ghz=4.65].vf_mv.7 agg=min-->398<!--/fig--> | <!--fig json build/driver/gain_short.json summary[corner=tt,temp=27].step_err_db-->0.11<!--/fig--> | yes |
| ss/85 | <!--fig json build/driver/gain_short.json rows[corner=ss,temp=85,f_ghz=3.45].vpp_mv.7 rows[corner=ss,temp=85,f_ghz=3.45].vf_mv.7 agg=min-->359<!--/fig--> / <!--fig json build/driver/gain_short.json rows[corner=ss,temp=85,f_ghz=4.05].vpp_mv.7 rows[corner=ss,temp=85,f_ghz=4.05].vf_mv.7 agg=min-->328<!--/fig--> / <!--fig json build/driver/gain_short.json rows[corner=ss,temp=85,f_ghz=4.65].vpp_mv.7 rows[corner=ss,temp=85,f_ghz=4.65].vf_mv.7 agg=min-->306<!--/fig--> | <!--fig json build/driver/gain_short.json summary[corner=ss,temp=85].step_err_db-->0.15<!--/fig--> | yes |
| ff/0 | <!--fig json build/driver/gain_short.json rows[corner=ff,temp=0,f_ghz=3.45].vpp_mv.7 rows[corner=ff,temp=0,f_ghz=3.45].vf_mv.7 agg=min-->592<!--/fig--> / <!--fig json build/driver/gain_short.json rows[corner=ff,temp=0,f_ghz=4.05].vpp_mv.7 rows[corner=ff,temp=0,f_ghz=4.05].vf_mv.7 agg=min-->557<!--/fig--> / <!--fig json build/driver/gain_short.json rows[corner=ff,temp=0,f_ghz=4.65].vpp_mv.7 rows[corner=ff,temp=0,f_ghz=4.65].vf_mv.7 agg=min-->514<!--/fig--> | <!--fig json build/driver/gain_short.json summary[corner=ff,temp=0].step_err_db-->0.07<!--/fig--> | yes |
| ss/0 | n/r / n/r / <!--fig json build/driver/gain_short.json rows[corner=ss,temp=0,f_ghz=4.65].vpp_mv.7 rows[corner=ss,temp=0,f_ghz=4.65].vf_mv.7 agg=min-->329.5<!--/fig--> | <!--fig json build/driver/gain_short.json summary[corner=ss,temp=0].step_err_db-->0.12<!--/fig--> | yes |
| ff/85 | n/r / n/r / <!--fig json build/driver/gain_short.json rows[corner=ff,temp=85,f_ghz=4.65].vpp_mv.7 rows[corner=ff,temp=85,f_ghz=4.65].vf_mv.7 agg=min-->479<!--/fig--> | <!--fig json build/driver/gain_short.json summary[corner=ff,temp=85].step_err_db-->0.09<!--/fig--> | yes |
| sf/27 | <!--fig json build/driver/gain_full.json rows[corner=sf,temp=27,f_ghz=3.45].vpp_mv.7 rows[corner=sf,temp=27,f_ghz=3.45].vf_mv.7 agg=min form=full-->497<!--/fig--> / <!--fig json build/driver/gain_full.json rows[corner=sf,temp=27,f_ghz=4.05].vpp_mv.7 rows[corner=sf,temp=27,f_ghz=4.05].vf_mv.7 agg=min form=full-->472<!--/fig--> / <!--fig json build/driver/gain_full.json rows[corner=sf,temp=27,f_ghz=4.65].vpp_mv.7 rows[corner=sf,temp=27,f_ghz=4.65].vf_mv.7 agg=min form=full-->447<!--/fig--> | <!--fig json build/driver/gain_full.json summary[corner=sf,temp=27].step_err_db form=full-->0.06<!--/fig--> | yes |
| fs/27 | <!--fig json build/driver/gain_full.json rows[corner=fs,temp=27,f_ghz=3.45].vpp_mv.7 rows[corner=fs,temp=27,f_ghz=3.45].vf_mv.7 agg=min form=full-->413<!--/fig--> / <!--fig json build/driver/gain_full.json rows[corner=fs,temp=27,f_ghz=4.05].vpp_mv.7 rows[corner=fs,temp=27,f_ghz=4.05].vf_mv.7 agg=min form=full-->396<!--/fig--> / <!--fig json build/driver/gain_full.json rows[corner=fs,temp=27,f_ghz=4.65].vpp_mv.7 rows[corner=fs,temp=27,f_ghz=4.65].vf_mv.7 agg=min form=full-->376<!--/fig--> | <!--fig json build/driver/gain_full.json summary[corner=fs,temp=27].step_err_db form=full-->0.17<!--/fig--> | yes |
ss/0 C, 4.65 GHz keeps <!--fig rec peak_output ss0 schematic margin=1-->29.5<!--/fig--> mV over the 300 mVpp limit (record peak_output ss0 schematic: <!--fig rec peak_output ss0 schematic-->329.5<!--/fig--> mVpp; its max - min is <!--fig json build/driver/gain_short.json rows[corner=ss,temp=0,f_ghz=4.65].vpp_mv.7-->329<!--/fig-->).
The top step (6 -> 7) reads up to <!--fig json build/driver/gain_short.json rows[corner=ss,temp=0].steps_db.6 agg=max-->2.12<!--/fig--> dB at ss/0 (CAL was fitted on the 0.20 pF pad).

Before the measured pad (ideal 0.20 pF, max - min): peak 506 / 501 / 496 mVpp at tt/27, 428 / 424 / 414 at ss/0,
602 / 595 / 586 at ff/85, 556 / 549 / 540 at sf/27, 464 / 460 / 456 at fs/27; worst step errors 0.04 / 0.12 / 0.17 /
0.08 / 0.09 dB; the real pad cost 17-22 % of the peak (history: commit b31c52f, `make driver-sim`; superseded).

Plot: `cells/driver/gain_vs_setting.png`.

Energy per pulse (driver's share, `build/driver/energy.json`), CI corners: <!--fig json build/driver/energy.json rows[*].energy_pj_max_gain agg=min-->13.2<!--/fig-->-<!--fig json build/driver/energy.json rows[*].energy_pj_max_gain agg=max-->19.9<!--/fig--> pJ at max gain (worst ff/85 C,
4.65 GHz: <!--fig json build/driver/energy.json worst_pj-->19.93<!--/fig--> pJ; tt/27 <!--fig json build/driver/energy.json rows[corner=tt].energy_pj_max_gain agg=min-->16.4<!--/fig-->-<!--fig json build/driver/energy.json rows[corner=tt].energy_pj_max_gain agg=max-->16.5<!--/fig-->). Checked against the driver's allocation of 20 pJ in the written tile
budget `docs/tile_budget.md` (its tables sum to the rows; the bench reads them). Most of it is CV^2 of the
145 um of final-stage gate and its pre-driver plus the 50 ohm dissipation.

Standby leakage (driver's share, `build/driver/leakage.json`): tt/27 C <!--fig json build/driver/leakage.json rows[corner=tt].stby_ua scale=1000-->9.87<!--/fig--> nA (output stage <!--fig json build/driver/leakage.json rows[corner=tt].stby_out_ua scale=1000-->1.12<!--/fig--> nA;
active idle <!--fig json build/driver/leakage.json rows[corner=tt].idle_ua scale=1000-->15.4<!--/fig--> nA, output stage <!--fig json build/driver/leakage.json rows[corner=tt].idle_out_ua scale=1000-->3.68<!--/fig--> nA: standby cut <!--fig json build/driver/leakage.json rows[corner=tt].stack_cut-->3.3<!--/fig-->x); ss/0 C <!--fig json build/driver/leakage.json rows[corner=ss,temp=0].stby_ua scale=1000-->1.1<!--/fig--> nA; ff/85 C <!--fig json build/driver/leakage.json rows[corner=ff,temp=85].stby_ua scale=1000-->452<!--/fig--> nA (cut <!--fig json build/driver/leakage.json rows[corner=ff,temp=85].stack_cut-->3.0<!--/fig-->x);
sf/27 <!--fig json build/driver/leakage.json rows[corner=sf].stby_ua scale=1000 form=full-->14.2<!--/fig--> nA; fs/27 <!--fig json build/driver/leakage.json rows[corner=fs].stby_ua scale=1000 form=full-->11.9<!--/fig--> nA (sf and fs: `make driver-sim`). The driver check (tt/27 C): <= its 1 uA allocation in `docs/tile_budget.md`
and the output stage's standby cut >= 2x (the driver's own design check: see "The tile's standby").

## Planted faults
Each is a patch on a copy (`tests/faults/`, `make driver-faults`; the templates and the bench have no fault
option; the copy runs the bench's cheap form `--only ... --corners tt27 [--channels 4.05]`).
driver_stack: every leg's PMOS enable device has drain shorted to source. Its
standby leakage at tt/27 C rises only to 12.5 nA (from 9.2: the tile's 10 uA row cannot see it), but the
output stage's standby cut falls to 0.99x: the driver's standby check FAILS (the fault check is written only
if it does) (history: commit 1caded8, `python -m galop.faults` in a copy; not re-run).

The tile fault (tile_stack, `fault:tile_standby_stack_short`): the line's bias DAC with its standby stack
shorted must FAIL the tile's standby check `driver:tile_standby_short` (below).

driver_open_legs (legs 5-7 open) holds the gain and peak checks: at tt/27 C, 4.05 GHz the top
steps collapse (step error 2.0 dB) and the peak falls to 210 mVpp (this build); both rows FAIL in the copy (history: commit 1caded8, `python -m galop.faults` in a copy; not re-run). The 40 pJ energy bound (a driver alone using the whole
tile's budget) is a sanity check, not a spec row, and has no planted fault.

## Pad (issue 15)
The bench used to load the driver with an ideal 0.20 pF typed in from the flow notes. Measured here:
- The kit ships a SPICE netlist of the pad, `libs.ref/sg13g2_io/spice/sg13g2_io.spi` (the CDL beside it
  cannot be read: `$SUB=sub! $[res_rppd]`). Every device of `sg13g2_IOPadAnalog` has a model in the kit's
  ngspice libs: 20 `sg13_hv_nmos` + 40 `sg13_hv_pmos` clamps (gates through rppd to the rails: cornerMOShv),
  3 `dantenna` + 3 `dpantenna` diodes (cornerDIO), 3 `rppd` (cornerRES), secondary protection included.
- Its rppd bulk node `sub!` is a local node of each subcircuit: the operating point is singular ("check
  node xp.xnclamp.sub!", gmin and source stepping fail; the transient op then puts 5.2 uA through the pad
  at 0.6 V). With `.global sub!` tied to ground it converges (0.13 nA at 0.6 V). The decks do that.
  (history: commit f90e1a1, `ngspice -b` on hand decks; not re-run)

- It simulates at DC and in AC, NOT in transient. The pad alone, 50 ohm from a 4.05 GHz 0-1.2 V square,
  `tran 2p 3n`: after 150 s it was still at 0.24 ns (the first edge), with gear, trap, trtol=50 and
  chgtol=1e-12 alike (earlier sessions: 150 s twice). Bisected: clamps alone run in 3.3 s, the DC diodes
  alone in 0.2 s; the secondary protection alone does not finish; its `dantenna` (l 3.1 w 0.64 um) behind
  587 ohm, ideal R included, takes 39 s for 3 ns. A copy of the diode model `darea` with tt = 0 (it has
  tt = 0.7 us), or rs = 0, or nbv = 1 (it has a soft breakdown, nbv = 48.9) runs in 0.3 s: the diffusion
  charge of that model behind a resistor collapses the time step (~20 fs). A kit-model issue; the kit's
  model is used as shipped, so the gain bench cannot instantiate the pad. (history: commit f90e1a1, `ngspice -b` on hand decks; not re-run)

- The schematic has no wiring. The kit's LAYOUT of the cell (`sg13g2_io.gds`, copied into `build/` only,
  subcell labels dropped, flattened) extracted by Magic (C only, `cells/driver/pad_extract.tcl.j2`) keeps all
  <!--fig json build/driver/pad_short.json extraction.devices[*] agg=sum-->69<!--/fig--> devices (checked equal to the schematic's) and adds <!--fig json build/driver/pad_short.json extraction.wiring_c_total_ff-->421<!--/fig--> fF on the pad net: <!--fig json build/driver/pad_short.json extraction.wiring_c_ff.vss-->257<!--/fig--> fF to iovss/substrate,
  <!--fig json build/driver/pad_short.json extraction.wiring_c_ff.iovdd-->101<!--/fig--> fF to iovdd, <!--fig json build/driver/pad_short.json extraction.wiring_c_ff.vdd-->20<!--/fig--> fF to vdd, <!--fig json build/driver/pad_short.json extraction.wiring_c_ff.a_5044_13476# json build/driver/pad_short.json extraction.wiring_c_ff.a_5044_1676# agg=sum-->35<!--/fig--> fF to the clamp gates, most of it the 60 drain fingers interleaved with
  their source rails.
- The bond pad: the kit's spice `bondpad` model (`sg13g2_bondpad.lib`) is an empty placeholder. The kit's
  bondpad PCell at its defaults (80 um octagon, TopMetal2 down to Metal3) extracted the same way: <!--fig json build/driver/pad_short.json extraction.bond_c_ff-->94.6<!--/fig--> fF.

- klayout-pex 2.5D (second extractor, run by hand once): 405 fF on the pad net (it merges pad and padres), 4 % from
  Magic; bond pad 97.5 fF (history: commit f90e1a1, `kpex --pdk ihp_sg13g2` by hand; not re-run).

- So the gain bench's pad is C || R = the AC admittance at the deck's channel frequency of the extracted
  pad cell + the bond pad, measured at the deck's corner and temperature (`cells/driver/tb_pad.sp.j2`, run in
  each gain deck's folder as `tb_pad.sp`, at the pad's DC level 0 V), the kit schematic's beside it:

| at tt/27 C | 3.45 GHz | 4.05 GHz | 4.65 GHz |
|---|---|---|---|
| bench pad (extracted + bond pad) | <!--fig json build/driver/pad_short.json rows[corner=tt,temp=27,f_ghz=3.45].c_pf-->0.721<!--/fig--> pF, <!--fig json build/driver/pad_short.json rows[corner=tt,temp=27,f_ghz=3.45].r_ohm-->1107<!--/fig--> ohm | <!--fig json build/driver/pad_short.json rows[corner=tt,temp=27,f_ghz=4.05].c_pf-->0.718<!--/fig--> pF, <!--fig json build/driver/pad_short.json rows[corner=tt,temp=27,f_ghz=4.05].r_ohm-->993<!--/fig--> ohm | <!--fig json build/driver/pad_short.json rows[corner=tt,temp=27,f_ghz=4.65].c_pf-->0.715<!--/fig--> pF, <!--fig json build/driver/pad_short.json rows[corner=tt,temp=27,f_ghz=4.65].r_ohm-->901<!--/fig--> ohm |
| kit schematic alone | <!--fig json build/driver/pad_short.json rows[corner=tt,temp=27,f_ghz=3.45].c_kit_schematic_pf-->0.165<!--/fig--> pF | <!--fig json build/driver/pad_short.json rows[corner=tt,temp=27,f_ghz=4.05].c_kit_schematic_pf-->0.162<!--/fig--> pF | <!--fig json build/driver/pad_short.json rows[corner=tt,temp=27,f_ghz=4.65].c_kit_schematic_pf-->0.159<!--/fig--> pF |
Over the CI corners <!--fig json build/driver/pad_short.json rows[*].c_pf agg=min-->0.706<!--/fig-->-<!--fig json build/driver/pad_short.json rows[*].c_pf agg=max-->0.732<!--/fig--> pF and <!--fig json build/driver/pad_short.json rows[*].r_ohm agg=min-->862<!--/fig-->-<!--fig json build/driver/pad_short.json rows[*].r_ohm agg=max-->1131<!--/fig--> ohm. The old 0.20 pF was 3.6x low. The leakage benches
instantiate the kit's netlist itself (DC works); the pad's own leakage is drawn from iovdd (3.3 V, read
from the kit's typical IO liberty) and is not the tile's.
- Cost: extraction once per kit GDS (`build/driver/pad/<hash>/`: a few seconds of Magic; a wall time, so not a checked figure), then an AC run per gain deck.

## The tile's standby (issue 15)
The driver's output stage leaks 1 nA of the driver's 9 nA at tt/27 C against the tile's 10 uA row: no fault
of its stacks can move the row (shorted: 12.5 nA). The stack whose loss the row sees is the line's bias DAC's:
59-111 uA when enabled (history: commit 1caded8, `python -m galop.faults` in a copy; not re-run), cut in standby by one PMOS (`MPE<i>`) stacked on each selected code leg. Planted:
`tests/faults/tile_stack.patch` shorts them in a copy of `cells/starve_bias/starve_bias.sp.j2` (the product
template has no fault option). Deck `cells/driver/tb_tile_standby.sp.j2`: the line with its DAC and the driver into the
kit pad, standby as the tile holds it (pm = rm = 0, clock low, each channel's committed calibrated code held,
driver stby = 1), summing the line's vdd and the driver's vdd + vddo: a lower bound of the tile's standby
(no combiners, XOR or digital), which can FAIL the row but never PASS it (no row record is written).

| tt/27 C (the row) | 3.45 GHz code <!--fig json build/driver/tile_standby.json runs[corner=tt].rows[f_ghz=3.45].code-->237<!--/fig--> | 4.05 GHz code <!--fig json build/driver/tile_standby.json runs[corner=tt].rows[f_ghz=4.05].code-->167<!--/fig--> | 4.65 GHz code <!--fig json build/driver/tile_standby.json runs[corner=tt].rows[f_ghz=4.65].code-->83<!--/fig--> |
|---|---|---|---|
| line + bias + driver | <!--fig json build/driver/tile_standby.json runs[corner=tt].rows[f_ghz=3.45].sum_ua-->0.0778<!--/fig--> uA | <!--fig json build/driver/tile_standby.json runs[corner=tt].rows[f_ghz=4.05].sum_ua-->0.0778<!--/fig--> uA | <!--fig json build/driver/tile_standby.json runs[corner=tt].rows[f_ghz=4.65].sum_ua-->0.0760<!--/fig--> uA |
| with MPE<0..5> shorted | <!--fig json build/faults/tile_stack/build/driver/tile_standby.json runs[corner=tt].rows[f_ghz=3.45].sum_ua-->26.0<!--/fig--> uA | <!--fig json build/faults/tile_stack/build/driver/tile_standby.json runs[corner=tt].rows[f_ghz=4.05].sum_ua-->22.6<!--/fig--> uA | <!--fig json build/faults/tile_stack/build/driver/tile_standby.json runs[corner=tt].rows[f_ghz=4.65].sum_ua-->**11.03**<!--/fig--> uA |
Caught at every channel (row 10 uA). The fault current is the selected legs' current into the vbn clamp,
so it scales with the code: 6b part 45 / 39 / 19 here. At ss/0 C, 4.65 GHz (code <!--fig json build/driver/tile_standby.json runs[corner=ss,fault=True].rows[f_ghz=4.65].code form=full-->18<!--/fig-->) it is <!--fig json build/driver/tile_standby.json runs[corner=ss,fault=True].rows[f_ghz=4.65].sum_ua form=full-->9.61<!--/fig--> uA and
would pass the row; ff/85 C <!--fig json build/driver/tile_standby.json runs[corner=ff,fault=True].rows[*].sum_ua agg=min form=full-->11.2<!--/fig-->-<!--fig json build/driver/tile_standby.json runs[corner=ff,fault=True].rows[*].sum_ua agg=max form=full-->31.3<!--/fig--> uA (fault-free <!--fig json build/driver/tile_standby.json runs[corner=ff,fault=False].rows[*].sum_ua agg=min form=full-->3.2<!--/fig-->-<!--fig json build/driver/tile_standby.json runs[corner=ff,fault=False].rows[*].sum_ua agg=max form=full-->3.4<!--/fig--> uA; ss/0 and ff/85: `make driver-sim`).
The row is typical (tt/27) only, where the weakest channel clears it by <!--fig json build/faults/tile_stack/build/driver/tile_standby.json check.min_ua-->11.03<!--/fig--> uA against 10. Recommendation: make standby force every code leg on behind its
standby device (cb = 0 while en = 0): the stack then carries the whole 6b DAC (36 uA at tt/27 C) whatever
the code, and a lost stack always fails the row (history: commit f90e1a1, `ngspice -b` on a hand deck; not re-run).

The issue-14 DAC (`cells/pd_bias`) is code-independent in
this respect: its standby switch `MNR` sits in the reference branch; measured once by hand here (DC, tt/27 C,
en = 0): 0.15-0.17 nA, and with `MNR` shorted 20.7 uA at codes 0, 19 and 63 alike (the resistor across vdd
through `MPCR`). When the line takes that DAC (issue 16), plant the tile fault on `MNR`.
(history: commit f90e1a1, `ngspice -b` on a hand deck; not re-run)

CI: two decks of 3 operating points each, about 20-40 s each (the line's operating point needs gmin
stepping; KLU saves 20 %) (history: commit f90e1a1, `make driver-sim-short` timed; not re-run). `make driver-sim` also holds each code with the DAC on (pm = 1, clock low) for
the tile budget's bias-energy figure, and runs ss/0 and ff/85.

The driver's own stack-short fault stays on the driver's standby-cut check (2x), which is a design check of
the driver, not a substitute for the row.

## Findings
- The absolute leakage budget cannot see a lost driver stack: the driver leaks nanoamperes. The check that
  catches it is the standby cut, the purpose of the stacked devices; the tile row is proven on the bias
  DAC's stack instead (above).
- A first NOR2(in, stby) input gate put `pi` low in standby (opposite to idle): the output floated and the
  "stack" was a single off device. The NAND2(in, act) keeps standby = idle.
- Signal device at the output gave a ~100 mVpp floor at the lowest setting; enable at the output fixed it
  (history: commit b0ad3bc, `make driver-sim`; superseded).

## Layout (`make driver-layout driver-drc driver-lvs`)
Generator `cells/driver/layout.py` (GDS `build/gds/galop_driver.gds`, view `docs/layout_driver.png`),
drawn from the template's CDL (`galop.driver_bench.cell(sim=False)`); the CDL written beside the GDS is
the unmodified hierarchical template, and the kit LVS (deep) flattens both sides' helper cells (align).
- Two cells stacked with Metal4 columns for the shared nets (`galop/layout/stack.py`, its first column
  right of the wider cell: `col_x0`): `galop_driver_logic`, the static decoder and the leg-enable drivers,
  drawn by the row compiler (`galop/layout/rowcell.py`, compact: each net's Metal3 track over its own pins;
  PMOS in a vdd n-well), and `galop_driver_out`, drawn by the driver's own generator (`out_cell`, issue 28):
  the 8 legs and the whole pre-driver (NAND2, both inverters). Cell <!--fig gds build/gds/galop_driver.gds w_um-->250.9<!--/fig--> x <!--fig gds build/gds/galop_driver.gds h_um-->54.2<!--/fig--> um (<!--fig gds build/gds/galop_driver.gds area_mm2-->0.0136<!--/fig--> mm2) with the five antenna diodes left of the stack.
- Final stage: every leg finger pair is one Activ crossed by two gates (rail strip, signal gate, uncontacted
  0.25 um stack node, enable gate, out strip; fingers mirrored so each contacted strip serves two stacks), so
  no stack node carries wiring; the template lists one series stack per finger (`MPE<k>_<i>`, `MPS<k>_<i>`,
  node `xp<k>_<i>`) with the drawn diffusion in its simulation view. NMOS row below, PMOS row above in its
  own vddo n-well, mirrored: the signal poly bars face each other across the pi bus (Metal1 + Metal2, Via1
  array), the enable bars face out to their Metal3 tracks. Over each row a rail bar (lower half) and an out
  bar (upper half) in Metal3 take every strip's Metal2 rail by a Via2 column; Metal4 and Metal5 plates over
  them by via arrays (vss, vddo, out; the out plate spans both rows' out bars and the pi bus). Taps (p+ on
  vss, n+ on the well's net) at both row ends (LU.a/b 20 um).
- Pre-driver at the right end of the same rows, in fingers no taller than the rows (galop/driver_sizing.py
  NG1): PMOS in a vdd n-well of their own (NW.b1 1.8 um from the vddo well), sources on a vdd bar and on the
  vss bar; the NAND's drains and the last inverter's on middle buses (p1, pi), inverter 2's drains on the
  inner Metal3 slot, gate bars outside like the enables; p1, p2, `in` and `act` joined top to bottom by
  Metal4 risers right of the rows. The supply ports vdd and vss are labelled on the cell's bars
  (`stack.build` port_box: vss between the legs and the pre-driver, vdd on the pre-driver's bar), out and
  vddo at the cell's left edge; the logic cell reaches them through its Metal4 columns.
- Before issue 28 (history: commit e6b35d4, `make driver-layout`; superseded): both cells were row-compiler
  cells, the legs multi-finger kit PCells (leg 7 PMOS 30.8 um in 7 fingers) with Metal2 rails, three
  Metal3 bars per leg (rail, stack node, out) and Metal5 straps over the output cell's channel (out 3.18 um,
  vddo/vss 3.79 um); the row compiler alone (one Via1 + one Via2 per strip) had cost the legs 13-15 % of
  their DC drive, those bars 6-8 %; the pre-driver sat in the logic cell. Cell 278.9 x 55.8 um.
- Current density, kit LEF `sg13g2_tech.lef` (DCCURRENTDENSITY AVERAGE): Metal1 1 mA/um, Metal2-5
  2 mA/um, Via1-4 0.4 mA/cut. The driver's energy check bounds its charge by its 20 pJ allocation
  (docs/tile_budget.md): 20 pJ / 1.2 V = 17 pC per pulse; at the tile's 10 MHz PRF that is <= 0.17 mA average,
  so a 3.18 um strap (the final stage's Metal3-5 bars and plates are wider) runs at <= 0.053 mA/um (38x under) and a single stub (0.2 um Metal2, one via) at
  most the whole 0.17 mA (0.83 mA/um, 0.42 of a via's limit) even if one stub carried everything. The ~10 mA peak of an edge is 3 mA/um in such a strap: an IR-drop
  question answered by the extracted re-simulation below, not an EM limit.
- Finger grid: the kit PCell draws w/ng on its grid, so 30.79 um in 7 fingers came out 30.765 um and LVS
  failed on the size. `galop.driver_bench.drawable_sizes()` rounds every multi-finger width to ng x (a
  width per finger on 10 nm) for simulation and layout alike (largest change 41.45 -> 41.49 um).
- DRC: full deck with the kit's antenna rules (`--no_density --antenna`): <!--fig check drc:galop_driver-->0<!--/fig--> violations. Before issue 21 the
  antenna deck was not run, and it found 10 (Ant.b_Metal3..TopMetal2 at two gates, the `stby` and `in` inputs:
  long Metal2/Metal3 routes on small gates with no diffusion on the net). Every gate-only net (the five inputs)
  now has the kit's dantenna (0.78 x 0.78 um, Recog.diode, to the substrate) in the template and the layout,
  left of the block on its pin track (+2.9 um of width); the generator refuses a gate-only net without one.
  The diodes are in the LVS CDL only, not in any simulated netlist: the kit's dantenna model does not finish
  a transient in ngspice 45 (one gain setting: 2.8 CPU-s without them, not done after 10 CPU-min with them),
  and Magic 8.3.629 segfaults in `extract do resistance` on a dantenna, so galop/driver_pex.py extracts with
  the diodes' Activ taken out (their metal stays as wiring). What the benches leave out is measured by
  `tests/test_drc_antenna.py` with the kit model (1.2 V reverse): 0.275 fF and 0.094 nA per diode at tt/27 C,
  0.266 fF and 0.359 nA at ff/85 C (five: 1.8 nA, against the tile's 10 uA standby limit; 0.27 fF against the
  ~25 fF driver input). LVS deep: PASS, <!--fig check lvs:galop_driver-->187<!--/fig--> devices (the five diodes included; parallel fingers
  combined), sizes checked; the 35 stack nodes of identical parallel stacks are paired by choice (ambiguous
  nets, counted by galop/lvs.py, never a device mismatch).
- Planted fault (`make driver-lvs`): `tests/faults/driver_leg.patch` makes a copy of the generator draw the top
  leg's PMOS enable (its six finger stacks `MPE7_<i>`) at half width; LVS must FAIL (it does: circuit NoMatch,
  nets XP7_<i> mismatch).

## Extracted view (`make driver-pex`, `galop/driver_pex.py`)
Magic R+C extraction of the flattened GDS (flow-notes recipe; <!--fig json build/driver_pex/result_short.json meta.extracted.R-->5693<!--/fig--> R, <!--fig json build/driver_pex/result_short.json meta.extracted.C-->2683<!--/fig--> C, <!--fig json build/driver_pex/result_short.json meta.extracted.nmos-->77<!--/fig--> + <!--fig json build/driver_pex/result_short.json meta.extracted.pmos-->124<!--/fig--> fingers equal to
the schematic's), header rewritten to the schematic port order, then `cells/driver/tb_gain.sp.j2`
on it (KLU solver: 2x faster; an extracted deck of 8 settings took ~3 min against ~20 s schematic)
(history: commit f54b44a, `make driver-pex` timed; not re-run).
Records `peak_output` and `gain_steps` with view=extracted (`build/records/driver_pex.json`).
Planted fault (both forms): the layout drawn with the legs 6 and 7 enable devices at 0.1x width, extracted
and simulated at tt/27 C, 4.05 GHz. With legs 6-7 thinned the peak was 300 mVpp, right at the limit, so
the fault thins legs 5-7: peak 257 mVpp (peak_output FAIL), step error 1.54 dB (gain_steps FAIL).
`make driver-pex-short` (CI) runs tt/27 C at 4.65 GHz and then the fault: 2 min on 2 workers. The fault is now
`tests/faults/driver_thin_legs.patch` on a copy (galop/faults.py; driver_pex and the generator have no fault
option), whose `driver_pex --form short --channels 4.05` gave peak 17 mVpp and step error 1.53 dB (both FAIL) in
this build (issue 27) (history: commit 1caded8, `python -m galop.faults` in a copy; not re-run). With the finger
stacks (issue 28) the patch thins every finger stack's enable device of legs 4-7 (`M[PN]E[4-7]_<i>`, drawn as a
stepped Activ: the enable side at 0.15x); in this build it gives peak 183 mVpp and step error 2.00 dB, not
monotonic: both FAIL, while the healthy layout now passes both rows at tt/27 C (`make driver-pex-short`, 17 Dec).

With the measured pad (tt/27 and ss/0 C at 4.65 GHz, max - min): extracted 426 mVpp at tt/27 (schematic 411)
and 357 mVpp at ss/0 (schematic 323); step error 0.08 dB at tt/27. The extracted view read ABOVE the
schematic (it read 10 % below with the 0.20 pF pad: 448 vs 496 at tt/27). Max - min counted a step, not a
burst: see the last section (history: commit f90e1a1, `make driver-pex-short`; superseded).

Results before the pad change (`make driver-pex`, 578 s on 3 workers; worst channel, extracted (schematic))
(history: commit e2ed788, `make driver-pex`; superseded):
| corner | peak mVpp ext (sch) (>= 300) | worst step error dB ext (<= 0.5) | monotonic | top step 6->7 dB |
|---|---|---|---|---|
| tt/27 | 446 (496) | 0.06 | yes | 2.06 |
| ss/0  | 375 (414) | 0.14 | yes | 2.14 |
| ff/85 | 529 (586) | 0.12 | yes | 1.88 |

### Cause of the former top-step error (0.59 dB at ss/0 C, extracted)
The figures of this section are the 0.20 pF pad's
(history: commit e2ed788, `make driver-pex` with probes by hand; superseded)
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
higher peak under 300): peak 258 mVpp, step error 1.39 dB, both FAIL (history: commit e2ed788, `make driver-pex`; superseded).
The schematic open-leg fault is legs 5-7 (legs 6-7 left 315 mVpp) (history: commit e2ed788, `make driver-sim-short`; superseded); in
this build peak 210 mVpp, step error 2.0 dB, both rows FAIL (history: commit 1caded8, `python -m galop.faults` in a copy; not re-run).

## Remaining
Bond-wire inductance; the XOR's drive into the 12 um NAND input; CAL re-fitted on the measured pad (top
step above 2.1 dB at ss/0 and fs/27, "Results"); why the extracted view now reads above the schematic; `make driver-pex` with
the measured pad at every corner.

## The extracted driver does not deliver RF (found 17 Dec, session 8; on the unmet list)

The full-form cross-check (galop/crosscheck_full.py, docs/verification.md) rebuilt the extracted driver's load
voltage from its Fourier lines and got 80 mVpp where the bench had recorded 426 mVpp
(history: commit ec60949, `make crosscheck-full`; superseded) (the bench now measures RF itself). The wave (tt/27 C,
4.65 GHz, gain 7) shows why: the pre-driver node `pi` drifts from 1.18 V to 0 within 0.5 ns of the burst's start
and stays low while the input toggles, so the output stage turns on once and the load sees a 0.42 V step
through the DC block, not a burst. Max - min (the old figure) counted the step. The bench now measures the
load voltage's component at f_ch over whole periods inside the same window (cells/driver/tb_gain.sp.j2) and
judges the smaller of that and max - min (`rf_vpp_mv`); the schematic's tt/27 figures do not move (at
4.65 GHz, gain 7: max - min <!--fig json build/driver/gain_short.json rows[corner=tt,temp=27,f_ghz=4.65].vpp_mv.7-->400<!--/fig-->, at f_ch <!--fig json build/driver/gain_short.json rows[corner=tt,temp=27,f_ghz=4.65].vf_mv.7-->398<!--/fig--> with this build's sizes).
The extracted driver then read 2 mVpp and 2.06 dB at tt/27 C, both rows FAIL and listed
(history: commit e6b35d4, `make driver-pex-short`; superseded). Its cause and the redesign that mends tt/27 C: the last section, "Extracted
driver: cause and attempts" (attempts 4-8).

## Corners ss/85 and ff/0 (issue 24, 17 Dec)

The brief's corners are typical plus SS/FF at 0 and 85 C; the driver benches ran tt/27, ss/0 and ff/85 only,
and the swing is lowest at ss/85 C (slow devices, hot) while the energy per pulse is highest at ff/0 C.
`make driver-sim-short` (CI) now runs `galop/driver_bench.py` SHORT_PLAN: tt/27, ss/85 and ff/0 at the three
channels, ss/0 and ff/85 at 4.65 GHz only (the channel of the lowest peak at every corner), leakage at all
five; `make driver-sim` runs the five corners x three channels plus sf/fs at 27 C. The earlier tables in this
file are from the sizes before this section (commit 34f7d49 and older).

Before (sizes of 34f7d49, the bench's own gain decks `galop.driver_bench.gain_job` at the new corners, run here):
ss/85 C max - min / RF swing at f_ch 357/368, 339/339, 280/245 mVpp at 3.45/4.05/4.65 GHz: peak_output FAILS
at 4.65 GHz by 55 mV; ff/0 C 570/598, 546/561, 519/526 mVpp.

What limited it (schematic deck, ss/85 C, 4.65 GHz, gain 7, probes on the chain): `pi` swung 0 to 0.68 V only.
The pre-driver NAND's 6 um PMOS raised p1 in ~80 ps to 1 V (its load ~60 fF: inverter 2's gates, its own
drains); p1's high pulse was cut short every cycle, the next stages inherited the short pulse and pi never
reached vdd: the final legs (which give 357-368 mVpp at 3.45 GHz at the same corner) were not the limit.
Mend (`galop/driver_sizing.py`, docstring "Pre-driver"): the NAND's `in` devices P 10 / N 5 um (the XOR's load
15 um of gate against 12: the driver's input capacitance measured by the combiner bench's cin_job rises from
24.7 to 30.0 fF at tt/27), its static `act` devices P 1 / N 10 um, P/N 3.5 in the two inverters (was 2.5; the
PMOS is the weak side at ss/85), A_MAX 0.42 (was 0.40); the pre-driver's inverters are a generic chain in the
template (PRE_INV, geometric taper from the NAND's drive). The bound is the driver's 20 pJ energy allocation
(docs/tile_budget.md) at ff/0: four inverters gave ss/85 303 mVpp but 23.2 pJ; A_MAX 0.43 gave 316 mVpp, 20.6 pJ;
a larger last inverter (PI_WIRE_UM 150) 327 mVpp, 21.9 pJ.

After (`make driver-sim-short`, commit 7a23b9f; RF swing at gain 7 = the row's figure, max - min in brackets):

| corner | 3.45 GHz | 4.05 GHz | 4.65 GHz | peak_output (>= 300) | worst step error dB (<= 0.5) | E at gain 7, pJ (<= 20) |
|---|---|---|---|---|---|---|
| tt/27 | (472) | (442) | 409 (411) | 409, +109 | 0.15 | 16.43-16.46 |
| ss/85 | (367) | (339) | 312 (314) | 312, +12 | 0.20 | 13.30-13.42 |
| ff/0  | (597) | (566) | 528 (530) | 528, +228 | 0.07 | 19.88-19.93 |
| ss/0  | - | - | 337 | 337, +37 | 0.19 | 13.92 |
| ff/85 | - | - | 494 (500) | 494, +194 | 0.08 | 19.32 |

`make driver-sim` (full form, commit 6ad82ec, 1039 CPU-s): the five corners x three channels as above (ss/0
389/362/337, ff/85 572/538/500 max - min) and sf/27 517/480/437, fs/27 434/408/383 (steps 0.10 / 0.20 dB): PASS;
cells/driver/gain_vs_setting.png redrawn from it. All monotonic; standby 9.86 nA at tt/27 (budget 1000 nA), output-stage standby cut 3.3x (min 2x); planted faults
caught (open legs 5-7: 212 mVpp and non-monotonic; shorted stacks; the tile's bias-stack short). Margins are thin
at both ends: +12 mVpp at ss/85 and 0.07 pJ under the energy share at ff/0 (the corner no bench had run: the old
sizes were at 19.44 pJ at ff/85 already). CI cost (user + sys CPU-s of each make target, GALOP_JOBS=2, this shared machine, clean
build/layout_order): driver-sim-short 320 (was 299 at 34f7d49: 18 gain decks and 5 leakage decks against 9 and
3), driver-drc 50 (was 28: the compact row's order search, once per build), driver-lvs 20 (16),
driver-pex-short 274-309 (177: the ss/85 extracted deck): about +150 to +180 CPU-s in `make test`.

## Extracted driver: cause and attempts (issue 28, 17 Dec)

Symptom (34f7d49, `make driver-pex-short`): tt/27 C, 4.65 GHz, gain 7: 43 mVpp at f_ch (max - min 426: a DC
step), steps 0.53 dB; `pi` falls to 0 within ~0.4 ns and stays there.

Cause, shown with decks (ngspice, kit models, the bench's tb_gain deck at gain 7 with probes; build/probe):
1. The logic cell was drawn by the row compiler's full mode: one Metal3 track per net over the whole 217 um
   cell. Magic put 111 fF on p1 (NAND output), 100 fF on the NAND's series node x1 and 64 fF on p2, against
   ~30 fF of gate on each. Probes on the extracted netlist: p1 swung 0.25-0.7 V only (rise ~4 V/ns), its mean
   sank under inverter 2's threshold, p2 went high and pi low for good. The schematic with those two caps on p1
   and x1 alone gives 6 mVpp at f_ch (415 without); with pi's 288 fF alone 348 mVpp.
2. No device is misextracted and no wrong connection hides behind LVS: the extracted netlist of attempt 1
   below (compact logic cell, old sizes; 87 mVpp as extracted) with every R shorted and every C removed (devices only, Magic's ad/as/pd/ps) gives 401 mVpp against the schematic's 415.
   The loss is the wiring alone: all C removed (R kept) 297 mVpp, all R shorted (C kept) 136; each group of C
   alone costs a little (the legs' stack nodes 318, pi 352, out 355) and together they collapse the chain:
   every stage's edge then takes longer than a half period at 4.65 GHz, the duty cycle drifts, pi settles at a
   rail (pulse swallowing; which rail depends on the P/N balance of the pre-driver).
3. After the compact logic cell (below) the remaining wiring is: pi 143 fF and up to 64 ohm from inverter 3 to
   the farthest leg gate, out 224 fF (on top of the pad's 0.72 pF), each leg's stack node 44-77 fF (Metal2
   rails and Metal3 bars of the leg wiring), vdd/vss up to 48/52 ohm from their pins. The schematic pre-driver
   and final stage were sized without any of it.
4. The final stage alone (c70d28f netlist; inverter 3 removed, `pi` driven at its drains by an ideal 35 ps-edge
   square through 1 ohm; build/probe decks): 271 mVpp at f_ch extracted (290 max - min) against 438 for the
   schematic driven the same way; with every C of the extracted netlist removed 365. So a perfect pre-driver
   would still leave the extracted driver under 300 mVpp at tt/27: the legs and their wiring (out, the stack
   nodes, the leg and supply resistance) need the redesign as much as the pre-driver does.

Attempts (each `make driver-pex-short` or the same gain deck on the extracted netlist; RF swing at f_ch, tt/27 C,
4.65 GHz, gain 7; the schematic of each passes or fails as stated):
1. Logic cell drawn compact (`cells/driver/layout.py` logic_compact: rowcell.build_compact, each track over its
   own pins, port tracks extended to their Metal4 columns and the cell's left edge; DRC clean, LVS pass): p1 13 fF,
   x1 3 fF, p2 16 fF. Sizes of 34f7d49: 87 mVpp (max - min 335), steps 0.59 dB. pi now toggles 0.06-0.38 V, low
   side: inverter 3's pull-up is too weak for the extracted pi load. Cell 273.8 x 53.4 um (was 216.8 x 63.1;
   with the sizes of attempt 2 and the order of c70d28f 291.3 x 56.8 um: the compact row gives each NMOS/PMOS
   cluster its own ring, +21 % area; the Layout section above describes the full-track cell).
2. The ss/85 sizing above (NAND skew, P/N 3.5, A_MAX 0.42), commit 7a23b9f: 25 mVpp (max - min 43), steps 1.21 dB;
   ss/85 C 6 mVpp, 1.10 dB (`make driver-pex-short`, which now runs ss/85 beside tt/27). pi toggles 0.55-1.2 V:
   now the pull-down is short. With the pre-driver where the row optimiser had put it (inverter 3 150 um from
   the pi column: pi 229 fF, p2 54 fF and 165 ohm) it was 2 mVpp: the layout now moves the pre-driver to the
   row's left end beside the Metal4 columns (`PRE_DEV`, order cached in build/layout_order/). The same sizes
   with the logic row's order searched without the seeded shuffles (commit c70d28f: 19 s of CI CPU
   instead of 80 s): 57 mVpp (max - min 96), 0.81 dB at tt/27; 21 mVpp, 1.06 dB at ss/85. The figure moves
   with the placement of the static decoder around the pre-driver: the chain sits at the edge of collapse.
3. The pre-driver's last stage sized for the pi wire (PI_WIRE_UM = 150 um of gate equivalent, P/N 3.0):
   8 mVpp at tt/27, 3 at ss/85, and the schematic at ff/0 takes 21.9 pJ (over the 20 pJ share): rejected.
   P/N 3.0 alone (other sizes of attempt 2): 16 mVpp.
The same layout merged with the five antenna diodes of issue 21 (left of the block on the input tracks; the
extraction takes their Activ out) collapsed fully: 1.6 mVpp, 2.06 dB at tt/27 and 0.7 mVpp, 2.92 dB at ss/85,
more evidence that the chain sat at the edge of collapse and that no placement tweak is a fix. Best figure then:
87 mVpp (attempt 1, whose schematic misses ss/85 at 245 mVpp); commit c70d28f 57 mVpp at tt/27 and 21 at ss/85
(history: commit e6b35d4, `make driver-pex-short`; superseded).

### Attempts 4-8: the final stage and the pre-driver redrawn against their extracted loads (issue 28, 17 Dec)
(history: commit f2321ab, `make driver-pex-short` and probe decks by hand, attempts 4-7; superseded)

Each is `make driver-pex-short` (Magic R+C, 4.65 GHz, gain 7; RF swing at f_ch, worst step error) on the
commit named, the schematic of the same sizes beside it; probes are the bench's own gain-7 deck with
`wrdata` of internal nodes, or that deck with one group of R shorted / C removed (build/ only, not committed).
The last entry (8) is this build.
4. The final stage drawn by its own generator (`cells/driver/layout.py` `out_cell`, lever 1 + 2 of the issue):
   every leg finger pair is ONE Activ with two gates (rail strip, signal gate, an uncontacted 0.25 um stack
   node (Gat.b1), enable gate, out strip; mirrored finger to finger), so a stack node has no wiring at all;
   the legs are a compact two-row block (NMOS row, PMOS row in its vddo n-well, mirrored) with the signal
   (pi) poly bars facing each other across a short Metal1/Metal2 pi bus, the enable bars outside on their
   Metal3 tracks, two Metal3 bars per row (rail, out) on every strip's Metal2 rail, Metal4 plates (and
   Metal5 from attempt 5) over them. The template says what is drawn: one series stack per finger pair,
   `MPE<k>_<i>`/`MPS<k>_<i>` with node `xp<k>_<i>` (ng = 1, finger width on the 0.01 um grid), and the
   simulation view gives each device the drawn diffusion (`SD_STRIP` 0.19 um, `SD_NODE` 0.125 um: the
   model's ng = 1 default is 0.34 um a side). LVS: KLayout pairs the identical parallel stacks' unlabelled
   nodes by choice (net pairs MatchWithWarning, 35 here): galop/lvs.py now counts those and still fails any
   device, pin or circuit mismatch (tests/test_lvs_gate.py: the ambiguous case passes, one stack device at half
   width or a stack missing fails; in CI, tests/faults/cdl_w_past_driver.py makes MPS0_0 2e-6 wider in a copy of
   the driver's CDL, just past KLayout's default 1e-6 tolerance, and the driver's LVS must FAIL: it does). Commit f2321ab: tt/27 146 mVpp, 0.17 dB; ss/85 63 mVpp, 0.35 dB. Probed
   (tt/27): pi wiring 74 fF (was 175 fF in c70d28f's netlist), out 65 fF (101); the final stage alone with an
   ideal square on pi: 332 mVpp extracted against 369 for the schematic driven the same way (ss/85: 277 vs
   304); the whole deck with every R shorted: 356 mVpp, with only vss's R shorted 288: the loss was the
   pre-driver's supply (its sources in the logic cell reach the vdd/vss ports through 22-49 ohm: the row
   compiler gives each source strip one Via1 and one Via2).
   Found on the way: `_cached_order` keyed the logic row's order with a 5-tuple that `rowcell.order_units`
   never asks for, so the cache never hit, every draw searched its own order (8 restarts, ~100 s) and the
   pre-driver was not at the row's left end as attempt 2 says: fixed (a draw now takes 4 s cached, 20 s
   searched).
5. The last inverter (MP3/MN3) moved into the final-stage cell at the row ends (its own vdd n-well, NW.b1
   1.8 um from the vddo well), drains on the pi bus (pi wiring 15 fF); the supplies labelled on the cell's
   bars (`stack.build` port_box), rail bars over the lower half of each row, Metal5 plates added: tt/27
   217-220 mVpp, ss/85 67-68 mVpp (not committed apart: the state before 8051f59). Probed: inverter 2 (still in the logic cell) swung p2 0.13-1.08 V through
   27 ohm to vss and 34 ohm to vdd.
6. Inverter 2 moved too (commit 8051f59; p1, the NAND's output, now crosses the column, 31.5 fF): tt/27 25 mVpp, ss/85 2 mVpp
   (the NAND in the logic cell, 13-17 ohm from its supplies, could not drive p1).
7. The whole pre-driver (NAND2 in fingers, both inverters) in the final-stage cell on its own vdd bar and the
   vss bar, p1 a short middle bus like pi, the NAND's stack node on the inner slot (commit d6d1aaf):
   tt/27 312 mVpp PASS, 0.11 dB; ss/85 199 mVpp. But the NAND's act NMOS in four 2.5 um fingers took the
   schematic ss/85 to 278 mVpp (the kit model reads the finger width): rejected.
8. NAND fingers at most the rows' height with the rows 5 um (MN1A 1, MN1B 2, MP1A 2: `NG1`), pre-driver
   P/N 3.8 (was 3.5; at 3.5 these drawn sizes give the schematic ss/85 296 mVpp), vss entering between the
   legs and the pre-driver. Schematic (`make driver-sim-short`): ss/85 4.65 GHz 306 mVpp, ff/0 19.93 pJ
   worst (4.05 GHz). Extracted, this build: tt/27 <!--fig rec peak_output tt27 extracted-->363<!--/fig--> mVpp and <!--fig rec gain_steps tt27 extracted-->0.19<!--/fig--> dB: both rows PASS at
   tt/27 extracted (removed from spec/unmet.csv); ss/85 <!--fig rec peak_output ss85 extracted-->189<!--/fig--> mVpp (FAIL, listed) with steps
   <!--fig rec gain_steps ss85 extracted-->0.11<!--/fig--> dB (PASS, removed). Energy of the extracted driver at ff/0 C, gain 7 (the bench's deck on this
   netlist, run by hand): 19.16 pJ at 4.65 GHz, 19.68 pJ at 3.45 GHz, inside the 20 pJ share.
   Variants measured on the way (not adopted): P/N 4.4: schematic ss/85 314 mVpp, ff/0 19.71 pJ, but extracted
   ss/85 117 mVpp; P/N 2.8 in inverter 2 only: schematic ss/85 213 mVpp; A_MAX 0.425: ss/85 310 mVpp at 20.19 pJ.

Other channels and corners of the same extracted netlist, the bench's gain deck run by hand (not `make driver-pex`,
whose full form was not run; the rows stay "not run" on the list): tt/27 C 425 / 388 mVpp at 3.45 / 4.05 GHz
(steps 0.11 / 0.13 dB), ss/0 C 219 mVpp at 4.65 GHz (FAIL, as ss/85), ff/0 C 445 mVpp, ff/85 C 415 mVpp (4.65 GHz),
steps <= 0.14 dB everywhere (history: commit 6c27906, `python -m galop.driver_pex` netlist in galop.driver_bench.gain_job by hand; not re-run).
CI cost (user + sys CPU-s of the make target, GALOP_JOBS=2, this shared machine): driver-pex-short 244 with its
planted fault (was 274-309), driver-drc + driver-lvs 55 with the logic row's order cached, 37 for driver-drc
with it searched (it was searched on every draw before: about 100 s a draw), driver-sim-short 349 (was 320:
80 stack devices instead of 32), driver-faults 54.

Why ss/85 still misses (probes on attempt 8): the load's max - min is 373 mVpp but only 189 at f_ch: the chain
swallows part of every pulse. Duty above 0.6 V over the burst: in 0.45, p1 0.55, p2 0.63 (schematic 0.56), pi
0.00 (pi swings 0-0.58 V; schematic 0.03-1.13 V, duty 0.40). Inverter 2 is the stage that gives way: p2 does
not fall below 0.18 V. Removing the 8.8 fF of p2's wiring from the extracted deck gives 245 mVpp, pi's 15 fF
202, every C of the cell 283, every R shorted 215: the extracted chain has no margin at ss/85, where the
schematic itself clears the limit by 6 mV, and the energy share (ff/0 19.93 pJ schematic) leaves no room for a
stronger pre-driver. What it needs: a pre-driver with margin at ss/85 paid for elsewhere (the stacked legs put
4x the gate of a plain inverter of the same drive on pi), or a larger energy share; ss/0, ff/0 and ff/85 were
not run extracted (`make driver-pex`, full form, not run). Attempt 9 below measured that architecture change (segmented legs) at
schematic level only.

### Attempt 9: segmented legs with per-leg gates (issue 28, 18 Dec; schematic, then drawn and extracted below; not adopted)

(history: commit 9b0000b, `make driver-sim-short` and probe decks by hand on the attempt's schematic; not re-run)

Kept as `docs/attempts/driver_a9.patch` (a patch on 26f56de; the product does not carry it). Aimed at the cause found
in attempt 8: `pi` drove the stacked legs' signal gates, 158 um of N + P gate (each leg a stack of two equal devices,
so twice the width of a single device of the same on-resistance), and the pre-driver had no margin left at ss/85.
- Circuit: each leg k is ONE PMOS and ONE NMOS (no stack; width R_N * K_SAT * dx / RL, half the stacked figure at
  the same K_SAT). The PMOS gate `gp<k>` = NAND2(pi, en_k), the NMOS gate `gn<k>` = NOR2(pi, enb_k), each gate
  with the `pi` device at its output and the static enable device at the rail; base leg 0: one inverter of `pi`
  on both of its gates (`gq0`). The pre-driver is NAND2(in, act) -> ONE inverter -> `pi` (the per-leg gates are
  the third inversion; `out` still follows `in`, idle low). Standby: act = 0 holds `pi` low, so every leg PMOS gate
  is high (off) and every NOR output low except the base leg's inverter, whose NMOS holds `out` low (the pad
  never floats, as before). The decoder and enable drivers are unchanged.
- Sizing (galop/driver_sizing.py in the patch): per-leg gates at fanout F_LEG 3 of (the leg's gate width +
  LEG_WIRE_UM 2.7 um, about 4 fF of wiring per gate node), P/N 3.0, series devices doubled; `pi` then carries
  54 um of gate (was 158), the switched final-stage gate is 79 um (was 158 of signal gate plus the stack nodes);
  K_SAT 2.0 (the single device saturates more than the stack: the first run, K_SAT 2.0 with fanout 4 and no wiring
  allowance, gave ss/85 254 mVpp), CAL re-fitted at tt/27 C, 4.05 GHz (`make driver-calibrate`).
- `make driver-sim-short` on the attempt: PASS (every row, energy and standby check):

| corner | max - min mVpp 3.45/4.05/4.65 GHz | RF peak (row) mVpp | worst step error dB | energy at gain 7 pJ (max over channels) | product (attempt 8): RF peak / step error / energy |
|---|---|---|---|---|---|
| tt/27 | 519 / 494 / 466 | 466 | 0.17 | 15.56 | 398 / 0.11 / 16.45 |
| ss/85 | 410 / 386 / 366 | 364 | 0.29 | 12.73 | 306 / 0.15 / 13.38 |
| ff/0 | 638 / 615 / 586 | 586 | 0.19 | 18.66 | 514 / 0.07 / 19.93 |
| ss/0 | n/r / n/r / 399 | 398 | 0.24 | 13.32 | 329.5 / 0.12 / 13.86 |
| ff/85 | n/r / n/r / 548 | 547 | 0.07 | 17.64 | 479 / 0.09 / 19.23 |

  ss/85 C, 4.65 GHz clears the 300 mVpp limit by 64 mV (product: 6) at a worst energy of 18.66 pJ (ff/0 C,
  3.45 GHz) against the 20 pJ share (product: 19.93, ff/0 C, 4.05 GHz). The steps spread more over the corners (ss/85 top step
  2.29 dB, ff/0 1.81 dB at 3.45 GHz; product worst error 0.15 dB): a single device sees the whole swing as Vds
  and saturates more than half of a stack does.
- Standby (the driver's share, DC, code 7, the kit pad): tt/27 C 9.11 nA (output stage 2.24 nA), ss/85 10.88 nA,
  ff/0 24.26 nA, ss/0 0.70 nA, ff/85 C 535.03 nA (output stage 192.21 nA; product 452 nA) against the driver's
  1000 nA allocation; active idle at tt/27 12.17 nA. The output stage's standby cut is 1.0x at every corner: with
  no stack, standby and active idle hold every leg PMOS off alike. What replaces the "standby cut >= 2x" design
  check (whose purpose was to prove the stacks cut leakage and to catch a lost stack device): the patch's
  `leak_check` gates the standby budget at tt/27 C AND at ff/85 C (the leakiest corner the short form runs; it
  raises an error if either run is missing), and reports the cut only. It can fail: the output stage's 192 nA at
  ff/85 may grow only 3.4x before the driver's share passes 1000 nA, and a leg PMOS left on in standby would fight
  the base NMOS (far above the allocation; an estimate, not simulated).
  The planted fault for it (e.g. one leg's PMOS gate joined to its NMOS gate node: standby must FAIL) is not
  written: the attempt was not adopted.
- Sensitivity to wiring (probe decks: the bench's ss/85 C, 4.65 GHz deck at gain 7 with capacitors added inside
  the cell; RF swing): attempt 9 with 15 fF on p1, 15 fF on pi and 60 fF on out 351 mVpp; plus 4 fF on each of the
  15 per-leg gate nodes 325, plus 8 fF on each 301. The product's schematic with the same 15 fF / 15 fF / 60 fF
  290 (306 without). Without the wiring allowance (commit b2fb09b: K_SAT 2.2, fanout 3, ss/85 345 mVpp, ff/0 18.20
  pJ) the same probes gave 350 / 313 / 280: the per-leg gate nodes are the new sensitive nets, and the gates must
  sit at their legs (the enable nets' Metal3 tracks carry 20-70 fF each: gates in the logic cell would collapse the
  chain).
- Not drawn in that session (the product's `out_cell` draws finger-pair stacks and refuses this netlist,
  `_leg_pairs`); drawn and extracted next ("Attempt 9 drawn" below).

### Attempt 9 drawn: extracted, worse than attempt 8 (issue 28, 18 Dec; NOT adopted)

(history: commit efd1adc, `make driver-drc driver-lvs driver-pex-short` on the first draw, the variants on commits 7154715 and c222507 the same way, probe decks by hand; not re-run)

Kept as `docs/attempts/driver_a9_drawn.patch` (a patch on 28f6423: `driver_a9.patch` plus its layout; the product
does not carry it; re-run: `patch -p1` it in a scratch copy made by `git archive` (git apply run under build/ skips
every file silently), then `make driver-drc driver-lvs driver-pex-short`; re-run so on 18 Dec with the commands those targets run, without their planted faults: the same figures).
- Layout (`cells/driver/layout.py` `out_cell_seg`, chosen when the CDL has `MNF<k>` legs): bottom up, the NMOS legs
  (one row, each leg hanging from the row's top edge, its gate bar above; vss Metal3/4/5 bar outside, out bar
  inside), the gate-N row (the per-leg gates' NMOS and the pre-driver's NMOS, top-aligned, on a Metal1 + Metal3
  vss rail joined to the legs' vss bar by a spine right of the legs), ONE Metal3 routing channel, the gate-P
  row (their PMOS, in a vdd n-well, on a vdd rail), the PMOS legs (vddo n-well, 1.8 um above the vdd well). Each
  leg is one x slice: its gate-N islands and a Metal2 column from its `gn<k>` (leg 0: `gq0`) track down to the
  NMOS leg's gate bar, then its gate-P islands and the column from `gp<k>` up to the PMOS leg's gate bar; the N
  and P devices of a slice sit at different x, so no Metal2 stub from below meets one from above in the
  channel (tracks packed left-edge, no vertical constraints). Every gate pad and every drain strip has its own
  Metal2 stub into the channel; out joins the two out bars by Metal4 straps over the slices; taps in every
  slice. Gate devices at least 0.30 um wide (`W_GATE_MIN`: a contacted strip; k = 1's NOR NMOS was 0.29 um).
  `make driver-drc`: clean, antenna 0; `make driver-lvs`: PASS (179 devices); the cell is 97.8 x 39.4 um.
- Extracted (`make driver-pex-short`, Magic R+C, gain 7, 4.65 GHz; RF swing at f_ch / worst step error):
  first draw (efd1adc): tt/27 263 mVpp / 0.51 dB, ss/85 106 mVpp / 0.49 dB (attempt 8, the product: 363 / 0.19
  and 189 / 0.11). Wiring on the extracted netlist (sum of its C per net): pi 173 fF (the schematic sizing
  assumed none; attempt 8: 15), p1 51 fF, the per-leg gate nodes measured (gq0, gn1, gp1, gn7, gp7) 12.6-16.8 fF
  each (the sizing's allowance `LEG_WIRE_UM` was 4 fF). Probe (tt/27, gain 7): pi swings 0.26-0.99 V (schematic 0.06-1.22), gn7 stays
  0.43-1.25 V, high 91 % of the burst (schematic 54 %): the NMOS and PMOS legs overlap and the load sees a DC
  step (max - min 449 mVpp, at f_ch 263).
- Variants, each drawn, DRC clean / LVS PASS and extracted (tt/27 / ss/85 mVpp at f_ch): the channel's static
  rows (en, enb, act) at 0.42 um and pi alone at 0.84 um (pi 135 fF, p1 27 fF): 173 / 72; a three-inverter
  pre-driver (`PRE_INV` 3; its layout generalised in c222507): 95 / 41 (pi now swings 0.17-1.16 V, but pi is
  high 61 % of the burst and gp7 low 80 %); + the taper and the per-leg gates sized for the measured wiring
  (`PI_WIRE_UM` 60, `LEG_WIRE_UM` 9): 26 / 26 (p2 no longer falls below 0.23 V: bigger stages add stub
  wiring faster than drive); with multi-finger gate pads and drain strips joined in the island (one stub per
  net): 34 / 32; the patch's sizes with that joining: 186 / 78 (rows by kind), 148 / 63 (one grid). The
  figures scatter with small changes of the channel: the chain sits at the edge of collapse as in attempts 1-3.
- Why it loses against attempt 8: the per-leg gates spread pi over the whole block (97.8 um: eight slices of
  ~10.6 um, each slice's gates several times wider than its leg), so pi carries 30 gate-pad and 4 drain stubs across a 19-row
  channel (12 um) and a ~95 um track; and every gate node crosses the same channel twice. What a next drawing needs:
  the static enables off the Metal3 channel (the 14 en/enb rows are most of its height; e.g. Metal4/5 tracks
  over the gate rows), narrow drain strips where one stub serves a joined run, and the slices packed
  (the legs use about a quarter of each slice); then the sizing re-run against the extracted loads, with the energy
  share checked (the schematic of the last variant was not run for energy).
- Not done (not adopted): tests/test_driver.py's stack assertions and the fault patches driver_stack,
  driver_open_legs, driver_leg, driver_thin_legs (all written against the stacked legs), `make driver-sim-short`
  and the energy / standby of the drawn sizes. The row stays listed at the attempt-8 figure.
- Checked after the attempt (lead, not a figure of any bench): Magic's extracted netlist puts ~2.5 fF to vss on a
  multi-finger drain strip while the device also carries ad/as; that is not junction capacitance counted twice:
  the kit's Magic extraction rules (`$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech`, style ngspice)
  give area and perimeter capacitance only to poly and the metals (defaultareacap/defaultperimeter), none to
  Activ/diffusion, so the strip's capacitance is its Metal1/Metal2 wiring to the substrate and to the interleaved
  vss strips beside it, and the junction stays in the model through ad/as alone.

### The extracted driver at the five brief corners (`make driver-pex`, full form, session 10)

Run once on a clean clone of 30ae1bb (the driver product of this commit; not part of `make test`, which runs
tt/27 and ss/85 at 4.65 GHz), 461 s on 4 workers; worst channel at gain 7, RF swing at f_ch (schematic beside it):

| corner | peak mVpp ext (sch) (>= 300) | worst step error dB (<= 0.5) | monotonic |
|---|---|---|---|
| tt/27 | 363 (398) | 0.19 | yes |
| ss/85 | 189 (306): FAIL | 0.17 | yes |
| ss/0  | 219 (329): FAIL | 0.12 | yes |
| ff/0  | 448 (514) | 0.13 | yes |
| ff/85 | 415 (479) | 0.14 | yes |

(history: commit 30ae1bb, `make driver-pex`; not re-run). Both slow corners miss peak_output for the one cause of the
attempts above (the pre-driver swallows pulses at the slow corners); both are listed, ss/0 with fewer than three
attempts measured at that corner (spec/unmet.csv says so). Since this run `make driver-pex-short` (CI) runs all five
corners at 4.65 GHz (about +220 CPU-s: 368 CPU-s for the five decks on 2 workers): this build's ff/0
<!--fig rec peak_output ff0 extracted-->448<!--/fig--> mVpp, ff/85 <!--fig rec peak_output ff85 extracted-->415<!--/fig--> mVpp, ss/0 <!--fig rec peak_output ss0 extracted-->219<!--/fig--> mVpp (FAIL, listed); only the other two channels stay
with the full form.
