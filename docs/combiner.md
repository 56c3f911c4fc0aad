# Edge combiners, XOR, DB-BPSK mask select (issue 5) — STATUS: all rows PASS at tt/27, ss/0, ff/85 (3 channels) on the session-3 line; session 5: the line's window end is fixed and the trees are the balanced ones

**Session 5 (lead):** the line now takes `late` from op<k+2> through one inverter, as requested below, and
its window gate's PMOS was widened so that the window is about 9 ps short at every code (docs/line.md); the
combiner's sizing is TREE_BALANCED (`galop/combiner_bench.py`). This build's combiner-sim-short (CI form, tt/27 C,
the line's committed codes <!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=3.45].code-->237<!--/fig-->/<!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=4.05].code-->167<!--/fig-->/<!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=4.65].code-->83<!--/fig-->; `build/combiner/centre.json`): toggles <!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=3.45].timing_r0.n_toggles-->20<!--/fig-->/20, <!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=4.05].timing_r0.n_toggles-->20<!--/fig-->/20,
<!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=4.65].timing_r0.n_toggles-->24<!--/fig-->/24; window <!--fig json build/combiner/centre.json results[corner=tt,temp=27].line.window_short_ps agg=min-->9.2<!--/fig-->-<!--fig json build/combiner/centre.json results[corner=tt,temp=27].line.window_short_ps agg=max-->9.3<!--/fig--> ps short of 2 td at all three channels; centre <!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=3.45].centre_err_mhz-->-8.1<!--/fig-->/<!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=4.05].centre_err_mhz-->-7.0<!--/fig-->/<!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=4.65].centre_err_mhz-->-11.3<!--/fig--> MHz from the channel
(<!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=3.45].centre_ref_err_mhz-->-4.6<!--/fig-->/<!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=4.05].centre_ref_err_mhz-->-4.7<!--/fig-->/<!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=4.65].centre_ref_err_mhz-->-2.9<!--/fig--> MHz referred to the channel, i.e. against the line's own rate); the combiner's own offset
against an ideal burst <!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=3.45].centre_vs_ideal_mhz-->+1.3<!--/fig-->/<!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=4.05].centre_vs_ideal_mhz-->+2.0<!--/fig-->/<!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=4.65].centre_vs_ideal_mhz-->+2.6<!--/fig--> MHz; -10 dB bandwidth <!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=3.45].bw10_mhz-->509<!--/fig-->/<!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=4.05].bw10_mhz-->598<!--/fig-->/<!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=4.65].bw10_mhz-->572<!--/fig--> MHz; DB-BPSK <!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=3.45].dbbpsk.error_pct-->0.09<!--/fig-->/<!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=4.05].dbbpsk.error_pct-->0.17<!--/fig-->/<!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=4.65].dbbpsk.error_pct-->0.16<!--/fig--> % (against 1/(2 f_ch));
PPM line reduction <!--fig json build/combiner/centre.json results[corner=tt,temp=27].ppm.reduction_db agg=min-->24.2<!--/fig-->-<!--fig json build/combiner/centre.json results[corner=tt,temp=27].ppm.reduction_db agg=max-->25.2<!--/fig--> dB; the stuck-mask fault is caught (bandwidth <!--fig json build/faults/combiner_stuck/build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=4.05].bw10_mhz-->759<!--/fig--> MHz). Layout <!--fig gds build/gds/galop_combiner.gds w_um-->90.84<!--/fig--> x <!--fig gds build/gds/galop_combiner.gds h_um-->709.37<!--/fig-->
um, DRC clean, LVS PASS. The full form (ss/0, ff/85 with the driver) was not re-run since session 4 (below).

One cell, `galop_combiner` (`cells/combiner/combiner.sp.j2`; the template comment argues every choice):
the R0/R1 mask mux of stages 1..30 (AOI22 + inverter per stage, per-pulse `sel`), two stateless
combiners that OR the line's window edges, and their XOR, which drives `pulse` (the output driver's
`in`). Bench `cells/combiner/tb_pulse.sp.j2` = line32 + combiner + load; analysis in
`galop/combiner_bench.py`; layout `cells/combiner/layout.py`.

## Design

The line's stage k has a window gate `edge<k> = NAND3(mask<k>, opd<k>, lated<k>)` (buffered taps of op<k> and,
since session 5, op<k+2>; on<k+2> before): low while stage k's edge has passed and stage k+2's has not, when
mask<k> = 1.
Combiner A = OR of the even windows, B = OR of the odd windows (k = 1..30); pulse = XOR(A, B).

- **Mask encoding (tell the digital block):** pairs "1100 1100 ..." from a start stage s: mask<k> = 1 for
  k = s, s+1, s+4, s+5, ... XOR(A, B) then toggles at every edge t_s .. t_s+2N-1: N RF cycles from N/2 pairs.
  **Only even cycle counts exist**: N = 10, 10, 12 (`cycles()`: the even N whose ideal -10 dB bandwidth is
  nearest 550 MHz: 509, 598, 572 MHz). R1 = R0 shifted by one stage (start s+1): the DB-BPSK half-period
  shift; R1 must be R0 << 1. The bench uses s = 1 (R0 = 1,2,5,6,...; R1 = 2,3,6,7,...).
- **Trees** (this session): per combiner a balanced tree of symmetric 2-input gates over 16 leaves (15 windows +
  one input tied idle high): NAND2 -> NOR2 -> NAND2 -> NOR2 (`galop_cmb_t1..t4`, one row cell each), output
  w = NOT(A). Every gate's stack holds both input orders (a over b and b over a, the second 0.02 um wider for
  LVS), so swapping the inputs maps the gate onto itself: every window passes the same devices in the same
  stack positions. A window's start goes through the parallel devices of every level, its end through the
  stacks. The gates are listed in-order (each parent between its two children), which the layout stacks
  bottom-up, so the two nets into a gate are drawn the same length; the XOR sits between the two trees.
- **XOR**: two-inverter input buffers, a true/complement pair per input (inverter for the complement,
  always-on transmission gate for the true signal), an XNOR core of half stacks in both orders, and three
  inverters into the driver's input. A pass-gate XOR (z = b ? NOT a : a) was tried: with ideal inputs its four
  transition classes spread 71 ps (select path against data path), against 10-19 ps for the core; dropped
  (history: commit d0a406b, `make combiner-sim-short` on a pass-gate XOR; not re-run).

### Why the NAND4 trees were replaced (measured, previous session)

(history: commit d0a406b, `make combiner-sim-short` on the NAND4 trees; superseded)
The NAND4 -> INV -> NAND4 trees had a 27 ps step between first-level stack positions and a 22 ps period-8
pattern from the second level; the pulse centre came out 25-63 MHz low and 4.65 GHz lost toggles. With the
symmetric tree the transfer delay of every window within one transition class is the same to 0.1-0.4 ps
(the first window of a burst, leaving a long idle state, is the only outlier: 1.5-8 ps, see Results).

### Finding for the line: the window closes early, by a code-dependent amount (request to the lead)

(history: commit d0a406b, `make combiner-sim` on the line before session 5; superseded)
`lated` comes from on<k+2>, the FIRST inverter of stage k+2, which falls about half a stage before stage
k+2's edge (op<k+2> rising). The window is therefore about 1.5 td plus the gate's own offset, not 2 td.
Measured (`window` in the bench output: 2 td minus the width at VDD/2, fitted over the pulse's windows):
23-54 ps short on the line before f4f592e (tt 46/38/23, ss 47/29/27, ff 54/40/34 ps at 3.45/4.05/4.65 GHz)
and 14-50 ps on the committed line (tt 40.6/34.1/21.1, ss 42.9/26.9/13.9, ff 50.1/41.7/31.4 ps). Because it follows td/2, no fixed skew in the
combiner can cancel it at every code. The trees therefore carry a fixed skew (window end slower than start,
~35-45 ps at tt: the stacks t1_n, t2_p, t3_n, t4_p are sized weak), chosen so the residual half-period pattern
(td, td - d, td, td + d) stays small at all nine corner/channel points; the centre moves with d^2 (synthetic
bursts: d = 10 / 20 / 30 ps -> -3 / -6 / -10 MHz at 4.05 GHz).

(history: commit d0a406b, `make combiner-sim` on a private line copy; superseded)
Experiment (private copy of the line, not committed, line before f4f592e): `late` = op<k+2> through ONE
inverter (0.5/1 um) instead of on<k+2> through two. The window is then 7-12 ps short at all nine points
(tt 7.2-7.6, ss 10.5-12.4, ff 7.3-7.5 ps: code-independent), and with the balanced tree
(`TREE_BALANCED` in galop/combiner_bench.py) the pulse centre sits -0.6 to +3.7 MHz from an ideal burst at the
line's rate at all nine points, 20/20 and 24/24 toggles everywhere. **Request:** take `late` from op<k+2>
through an inverting tap; the combiner then switches to `TREE_BALANCED` (one line in SIZES).

## Metrics (galop/combiner_bench.py)

- **Line edge rate** f_line = 1/(2 td), td fitted over the crossing times (VDD/2) of the starts and ends of
  the windows the pulse uses (one common slope, separate start/end intercepts): what the line's SAR targets.
- **Pulse centre**: numpy FFT of the pulse (1 ps resampled record from 2 ns before the first toggle to 2 ns
  after the last, Tukey(0.2) window, zero-padded to 2^18 points: 3.81 MHz bins); centre = midpoint of the
  -10 dB band around the peak.
- **Combiner offset** = centre minus the centre of an ideal square burst with the same number of toggles at
  f_line (that ideal burst itself sits 4-7 MHz below f_line: the -10 dB midpoint of a finite burst).
- **Centre row** (channel_centre, records bench "combiner"; issue 15, `galop.metrics.centre_error_mhz`):
  |FFT centre - f_channel| of the transistor-level pulse, limit from spec/spec.csv (25 MHz). Until issue 15 the
  record was the centre referred to a line at the channel (centre x f_channel / f_line - f_channel): a line 3 %
  slow recorded about 4.5 MHz and passed (history: commit f90e1a1, `make combiner-sim-short`; superseded). That figure is still printed ("referred to a line at the channel",
  the combiner's part of the error), as a report only. The bench's own centre check (`centre_ok`, which the
  planted fault must trip) uses the same |FFT centre - f_channel|.
- **Transfer delay** per toggle = toggle time minus the window edge that caused it; four classes (pulse
  rising/falling x window start/end); spread = worst peak-to-peak within a class over the burst.
- DB-BPSK: mean toggle-time difference R1 - R0 against half the CHANNEL's period 1/(2 f_ch) (row dbbpsk_shift,
  `galop.metrics.dbbpsk_shift_pct`, the definition the line bench uses on its edges; until issue 15 against
  1/(2 f_centre), the pulse's own centre, so a slow line passed); rho(0) of the band-passed R0 and R1 pulses.
- **Load** of the short form (and of the planted fault in both forms): the output driver's `in` capacitance,
  measured in every run by `cin_job` on this build's driver netlist (galop.driver_bench.cell(), mean of the
  rising and falling charge / VDD): `driver_cin_ff`. It was a constant (24.7 fF, measured once;
  history: commit f90e1a1, `make combiner-sim-short`; superseded).
- The cell's own check (`combiner:pulses_<form>`) is toggles + -10 dB bandwidth + DB-BPSK measurable; the two rows
  are judged on their records against spec/spec.csv (a listed row miss stays a row miss on spec/unmet.csv). PPM: 1016 pulses, PRF 10 MHz, 30 ns shift, PRBS9 data, PRBS7 R0/R1, PSD
  maxima over f_centre +/- 200 MHz on a PRF/8 grid; reported beside the paper's 10 dB.

## Results

**Issue 15 (17 Dec, helper; `make combiner-sim-short` on the line's committed codes 237/167/83):** this build's
channel_centre records (|FFT centre - f_ch|) <!--fig json build/records/combiner.json '[row=channel_centre,corner=tt,temp_c=27,note~3.45 GHz].measured'-->8.1<!--/fig--> / <!--fig json build/records/combiner.json '[row=channel_centre,corner=tt,temp_c=27,note~4.05 GHz].measured'-->7.0<!--/fig--> / <!--fig json build/records/combiner.json '[row=channel_centre,corner=tt,temp_c=27,note~4.65 GHz].measured'-->11.3<!--/fig--> MHz at 3.45 / 4.05 /
4.65 GHz, PASS (the old record, referred to a line at the channel: <!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=3.45].centre_ref_err_mhz abs=1-->4.6<!--/fig--> / <!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=4.05].centre_ref_err_mhz abs=1-->4.7<!--/fig--> / <!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=4.65].centre_ref_err_mhz abs=1-->2.9<!--/fig--> MHz on the same pulses);
dbbpsk_shift (against 1/(2 f_ch)) <!--fig json build/records/combiner.json '[row=dbbpsk_shift,corner=tt,temp_c=27,note~3.45 GHz].measured'-->0.09<!--/fig--> / <!--fig json build/records/combiner.json '[row=dbbpsk_shift,corner=tt,temp_c=27,note~4.05 GHz].measured'-->0.17<!--/fig--> / <!--fig json build/records/combiner.json '[row=dbbpsk_shift,corner=tt,temp_c=27,note~4.65 GHz].measured'-->0.16<!--/fig--> %, PASS.
No verdict changed at tt/27 C: the line's edge rate over the used edges is within a few MHz of the channels
(f_line <!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=3.45].f_line_mhz-->3446.5<!--/fig--> / <!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=4.05].f_line_mhz-->4047.7<!--/fig--> / <!--fig json build/combiner/centre.json results[corner=tt,temp=27,channel_ghz=4.65].f_line_mhz-->4641.6<!--/fig--> MHz). At issue 15 the old DB-BPSK definition (against 1/(2 f_centre)) read 0.32 / 0.34 / 0.39 %, the
run took 7 transients in 211 s on 3 workers plus a 13 s cin run, and the load was 24.73 fF (rise 24.72, fall 24.74)
(history: commit f90e1a1, `make combiner-sim-short`; superseded). The tables below are the earlier sessions' (old definitions).

Line of commit f4f592e (nbase 36, 3.2 um caps) (history: commit d0a406b, `make combiner-sim-short`; superseded); codes from this bench's pulse-mode calibration
(`tests/cases/combiner_codes.csv`) while the line's committed codes (tests/cases/line_cal_codes.csv) do
not exist. Transient step 5 ps (against 2 ps: toggles move 1.5 ps together, half periods <= 0.3 ps).

Short form (`make combiner-sim-short`, tt/27 C, load 24.7 fF = the driver's `in` capacitance; CI) (history: commit d0a406b, `make combiner-sim-short`; superseded):

| channel | code | toggles | f_line | centre | combiner offset | centre row (+/-25) | BW10 (ideal / brief) | DB-BPSK (10 %) | rho(0) | PPM (paper 10 dB) | spread |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 3.45 | 138 | 20/20 | 3452.8 | 3448.8 | +1.9 | -4.0 PASS (margin 21.0) | 511 (509 / 550) | 0.48 % PASS | -0.966 | 24.4 dB | 0.1 ps |
| 4.05 | 168 | 20/20 | 4047.5 | 4041.9 | +1.2 | -5.6 PASS (19.4) | 598 (598 / 550) | 0.64 % PASS | -0.968 | 23.9 dB | 1.1 ps |
| 4.65 | 74 | 24/24 | 4644.7 | 4637.8 | -1.1 | -7.0 PASS (18.0) | 571 (572 / 550) | 1.01 % PASS | -0.965 | 24.4 dB | 4.9 ps (first window) |

(history: commit d0a406b, `make combiner-sim-short`; superseded)
Transfer delay at tt/27 (R0, 4.05 GHz): start of a B window 443.2 ps, start of A 454.4, end of B 472.7, end of
A 474.9 (the end classes carry the tree's skew); within each class over the burst 0.1-0.2 ps, the first window
of the burst 1.1 ps. Planted fault at 4.05 GHz: centre 4036.4 MHz (passes), -10 dB bandwidth 758 MHz against
598 +/- 15 % (fails): caught. Wall time of `make combiner-sim-short` with GALOP_JOBS=2 (7 transients, 5 ps step):
3 min 37 s on this 8-core machine shared with other sessions (load 7.5-8.5); 6 min 41 s and 8 min 39 s when the
load was 11-13 (another combiner run in parallel). Plot: `cells/combiner/pulses_short.png`.

Full form (`make combiner-sim`, the real output driver at maximum gain into 50 ohm as the load, fault at all
three channels; 21 transients in 1290 s on 2 workers; plot `cells/combiner/pulses_full.png`)
(history: commit eeb0c49, `make combiner-sim`; superseded):

| corner | channel | code | toggles R0/R1 | f_line | combiner offset | centre row (+/-25) | BW10 (ideal) | DB-BPSK (10 %) | rho(0) | spread | half-period p-p R0 / R1 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt/27 | 3.45 | 138 | 20/20, 20/20 | 3452.8 | +2.0 | -3.9 PASS | 511 (509) | 0.49 % PASS | -0.965 | 0.3 ps | 35 / 33 ps |
| tt/27 | 4.05 | 168 | 20/20, 20/20 | 4047.5 | +1.3 | -5.5 PASS | 598 (598) | 0.64 % PASS | -0.968 | 1.3 ps | 27 / 25 ps |
| tt/27 | 4.65 | 74 | 24/24, 24/24 | 4644.7 | -1.1 | -6.9 PASS | 571 (572) | 0.99 % PASS | -0.965 | 5.0 ps | 21 / 16 ps |
| ss/0 | 3.45 | 185 | 20/20, 20/20 | 3450.8 | +0.7 | -5.6 PASS | 510 (509) | 0.48 % PASS | -0.968 | 0.5 ps | 31 / 29 ps |
| ss/0 | 4.05 | 87 | 20/20, 20/20 | 4046.0 | -2.9 | -10.1 PASS | 596 (598) | 0.91 % PASS | -0.952 | 6.1 ps | 31 / 25 ps |
| ss/0 | 4.65 | 5 | 24/24, 24/24 | 4640.8 | -5.7 | -11.9 PASS (13.1) | 575 (572) | 2.09 % PASS | -0.899 | 24.4 ps | **96 / 157 ps** |
| ff/85 | 3.45 | 214 | 20/20, 20/20 | 3445.7 | +6.7 | +0.8 PASS | 510 (509) | 0.35 % PASS | -0.921 | 0.1 ps | 80 / 81 ps |
| ff/85 | 4.05 | 255 | 20/20, 20/20 | 4037.3 | +7.6 | +0.3 PASS | 597 (598) | 0.50 % PASS | -0.926 | 0.1 ps | 66 / 68 ps |
| ff/85 | 4.65 | 155 | 24/24, 24/24 | 4646.1 | +4.7 | -1.0 PASS | 572 (572) | 0.66 % PASS | -0.946 | 0.6 ps | 47 / 49 ps |

(history: commit eeb0c49, `make combiner-sim`; superseded)
PPM line reduction (tt): 24.4 / 23.9 / 24.5 dB beside the paper's 10 dB (reported only; our R1 is an exact
one-stage shift of the same line, the paper's figure is measured). Planted fault caught at all three channels
(bandwidth 648 / 758 / 693 MHz against 509 / 598 / 572 +/- 15 %).

(history: commit eeb0c49, `make combiner-sim`; superseded)
Reading the table: "combiner offset" (pulse centre minus an ideal burst at the line's own edge rate) is -5.7 to
+7.6 MHz; the tree adds no position-dependent delay (spread 0.1-6 ps, the first window of the burst from idle
being the outlier; 24 ps at ss/0 4.65 GHz). What remains is the half-period pattern td, td - d, td, td + d with d
= (the line's window shortfall) - (the tree's fixed skew): the shortfall runs 14-50 ps over the nine points
(ss/0 4.65 GHz 13.9, ff/85 3.45 GHz 50.1) while the skew scales with the corner (larger at ss, smaller at ff),
so d is largest at ss/0 4.65 GHz (negative: the windows too long) and at ff/85 3.45-4.05 GHz (positive). At
ss/0 4.65 GHz R1 the shortest half period comes down to a few tens of ps: every toggle still counts and the
rows pass, but there is no margin. A tree with 5 % stronger stacks (S118, replayed edges) fixed ss/0 4.65 GHz
and broke ff/85 4.65 GHz (a 33 ps half period); 5 % weaker broke ss/0 4.65 GHz in the full run (22/24
toggles). This is the line's window end (above), not a sizing the combiner can fix for all codes.

## Planted fault

`tests/faults/combiner_stuck.patch` (a patch on a copy, `make combiner-fault`; the template has no fault option):
stage 1's mask mux output inverter has its input tied to vdd (mask stuck at 0); the copy runs
`combiner_bench --form short --channels 4.05` and its pulse check (or the centre row) must FAIL. Stage 1, the first window of every R0 burst: the burst
loses a window at its start and a double-width half cycle appears (bandwidth +25 %; (history: commit 1caded8, `python -m galop.faults` in a copy; not re-run)). A window lost in
mid-burst (stage 9) inverts the rest of the burst and moves the bandwidth by only 9-13 % (inside the
check's +/-15 %) (history: commit d0a406b, `make combiner-fault` at stage 9; not re-run). The short form plants it at 4.05 GHz, the full form at all three channels; the bench exits 1
if the centre and bandwidth checks both pass on the faulted cell, and exits 1 if a healthy check fails: CI
asserts both outcomes through `make combiner-sim-short`.

## Layout

`cells/combiner/layout.py`: every gate subcircuit is a row cell (galop.layout.rowcell: the 4 tree gates, XOR,
select buffer, mux), stacked by galop.layout.stack in netlist order (tree A in-order, XOR, tree B in-order,
select buffer, muxes 1..30) with Metal4 columns for the multi-pin nets: <!--fig gds build/gds/galop_combiner.gds w_um-->90.84<!--/fig--> x <!--fig gds build/gds/galop_combiner.gds h_um-->709.37<!--/fig--> um, 34 Metal4 columns.
Kit DRC (full deck with the antenna rules, `--no_density --antenna`): clean. Kit LVS (deep, status from the lvsdb): PASS. Planted layout fault
(XOR output NMOS at half width): LVS FAIL, as required (`make combiner-lvs`). View: `docs/layout_combiner.png`.
A width whose share per finger is off the 5 nm grid is refused when the netlist is rendered: 12.2 um in 3
fingers was drawn as 12.195 um and LVS failed on W (the row compiler rounds silently)
(history: commit eeb0c49, `make combiner-lvs`; not re-run).

## Make targets

`combiner-sim-short` (CI), `combiner-sim` (full), `combiner-fault`, `combiner-layout`, `combiner-drc`,
`combiner-lvs`, `combiner-calibrate` (mk/combiner.mk).

## Codes

Order of preference in `load_codes()`: tests/cases/line_cal_codes.csv (the line's committed SAR codes,
`make line-codes`), build/line32/sar_line_*.json, then tests/cases/combiner_codes.csv, written by
`--calibrate-pulse`: from start codes (ring table or ring SAR), the code of the same or the neighbouring cap
segment whose line edge rate over the R0 pulse's edges is nearest the channel (secant steps, 2-4 pulse runs per
point) (history: commit d0a406b, `make combiner-calibrate`; superseded). Measured on the line of f4f592e: 3452.7 / 4047.5 / 4644.7 MHz (tt), 3450.8 / 4045.9 / 4640.8 (ss/0),
3445.8 / 4037.3 / 4646.1 (ff/85; 4.05 GHz at ff/85 is the top code 255, -12.7 MHz).
