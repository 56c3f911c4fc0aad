# Edge combiners, XOR, DB-BPSK mask select (issue 5) — STATUS: pulses form; centre check FAILS

One cell, `galop_combiner` (`cells/combiner/combiner.sp.j2`; the template comment argues every choice):
the R0/R1 mask mux of stages 1..30 (AOI22 + inverter per stage, per-pulse `sel`), two stateless
combiners that OR the line's window edges, and their XOR, which drives `pulse` (the output driver's
`in`). Bench `cells/combiner/tb_pulse.sp.j2` = line32 + combiner + load; analysis in
`galop/combiner_bench.py`; layout `cells/combiner/layout.py`.

## Design (the lead's choice, after three failed state-holding combiners)

The line's stage k now has a window gate `edge<k> = NAND3(mask<k>, op<k>, on<k+2>)`: low from t_k to
t_k+2 when mask<k> = 1. Combiner A = OR of the even windows, B = OR of the odd windows (k = 1..30).

- **Mask encoding (tell the digital block):** pairs "1100 1100 ..." from a start stage s: mask<k> = 1 for
  k = s, s+1, s+4, s+5, ... Then A is high in [t_s, t_s+2), [t_s+4, t_s+6) ..., B in [t_s+1, t_s+3) ...,
  and XOR(A, B) toggles at every edge t_s .. t_s+2N-1: N RF cycles of period 2 td from N/2 pairs.
  **Only even cycle counts exist** (each window gives two toggles two stages apart). `galop.hand`'s plan
  (N = 9, 11, 12 for 550 MHz) becomes N = 10, 10, 12 (`cycles()`: the even N whose ideal -10 dB
  bandwidth is nearest 550 MHz: 509, 598, 572 MHz). R1 = R0 shifted by one stage (start s+1): the
  DB-BPSK half-period shift. The bench uses s = 1 (R0 = 1,2,5,6,...; R1 = 2,3,6,7,...).
  docs/digital.md describes R0/R1 as free 30-bit registers (fine); it should note the pair encoding and that
  R1 must be R0 << 1 for DB-BPSK.
- **Trees**, per combiner: four first-level NAND4 (windows in; 16th input tied to vdd), an inverter on
  each, a second-level NAND4 -> cA = A. Balanced: every window passes the same three gates. A window's start
  goes through parallel devices only; its end through the NMOS stacks.
- **XOR**: two-inverter input buffers per input, a skew-matched true/complement pair per input (inverter
  for the complement, an always-on transmission gate for the true signal, sized to the inverter's delay),
  an XNOR core whose every product is two half-width stacks in both orders, and three inverters at fan-out
  ~3 into the driver's input. No PRF gate (no state, no reset glitch; the line launches only on the PRF
  clock's rising edge, and its falling edge opens no window: op<k> falls before on<k+2> rises).

### What was measured on the way (tt/27 C; line + combiner + 24.7 fF unless noted)

| step | finding |
|---|---|
| NAND4 -> NOR4 (the first sketch) | NOR4's 4-high PMOS stack and the NAND4's 1 um PMOS driving the NOR4's wide inputs: 150 ps slopes on nA/nB, windows narrowing per level, first window lost |
| + inverter level, NAND4 second level | full swing, 75 ps slopes; start delay 20-35 ps longer than end delay (windows shrink) |
| stack positions | a window start at first-level position 2 was 27 ps later than at position 0 (the switching device must charge the stack nodes above it); second-level positions differ by 4 ps. Position-major input order (`tree_order()`) keeps each pair at the same position in A and B and steps the position only every 8 stages |
| XOR on a/b directly | transitions needing a complement came 60 ps after direct ones: the one-td pulse between them was swallowed |
| XOR with transmission-gate true path, no input buffer | the XOR's inputs had 100-150 ps slopes (the second NAND4 drove them directly); inverter and TG switched at different points of the slope: 50 ps skew. Input buffers fixed it |
| XNOR core, one stack order | a device switching at the bottom of a stack also discharges the stack node: z's low pulse reached only 0.33 V; both orders are now present (R0 has B leading, R1 A leading) |
| LVS | mirror-image stacks and the a/b symmetry were matched ambiguously (MatchWithWarning): the second stack of each product is 0.02 um wider and a 0.15 um gate on `ad` tells a from b |
| the line's window edges | fall 108 ps, rise 208 ps (10-90 %; the window gate's 0.5 um PMOS into the combiner's inputs), and the window is 2 td - 17 ps at the 0.6 V crossings (4.65 GHz code): the combiner's end delay must exceed its start delay by that much |

## Results

Short form (`make combiner-sim-short`, tt/27 C, load = 24.7 fF = the driver's `in` capacitance measured by
`cin_job` at tt/27; codes from `tests/cases/combiner_codes.csv`; FFT: 1 ps resampled record from 2 ns
before the first toggle to 2 ns after the last, Tukey(0.2) window, zero-padded to 2^18 points: 3.81 MHz
bins). Written to `build/combiner/centre.json`; DB-BPSK to `build/records/combiner.json` (row
`dbbpsk_shift`, bench "combiner", view schematic). Plot: `cells/combiner/pulses_short.png`.

| channel | code | toggles | centre (limit +/-25 MHz) | -10 dB BW (ideal N-cycle / brief 550) | DB-BPSK shift vs T/2 (row limit 10 %) | rho(0) R0 vs R1 | PPM line reduction (paper 10 dB) |
|---|---|---|---|---|---|---|---|
| 3.45 GHz | 255 | 20/20 | 3386.8 MHz, **-63.2 FAIL** | 506 MHz (509 / 550) | 148.6 vs 147.6 ps: **0.68 % PASS** | -0.962 | 24.2 dB |
| 4.05 GHz | 149 | 20/20 | 4018.0 MHz, **-32.0 FAIL** | 605 MHz (598 / 550) | 124.9 vs 124.4 ps: **0.35 % PASS** | -0.964 | 25.0 dB |
| 4.65 GHz | 65 | **20/24 FAIL** | 4622.5 MHz, -27.5 FAIL | 634 MHz (572 / 550) | not recorded (toggles lost) | -0.897 | 23.9 dB |

Combiner delay (window edge at the line's 0.6 V crossing to the pulse toggle) at 3.45 / 4.05 GHz: start
457 / 453 ps, end 473 / 462 ps; spread over the windows of one burst 47 / 45 ps (start) and 44 / 39 ps
(end): this spread is the stack-position delay difference of the trees plus the XOR's transition
dependence. It shows as a pattern in the half periods (3.45 GHz: 161, 110, 156, 172, 162, 113, 155, 150 ps
repeating with period 8 around 146 ps). Why the centre is low: rebuilding an ideal square wave from the
measured toggle times gives the same centre (3387.5 / 4018.8 MHz), a perfectly regular burst at the mean
toggle rate gives 3409.5 / 4046.0 MHz, and the same plus the period-4 part of the pattern 3412.6 /
4050.3 MHz: the rest of the pattern (period 8: the second-level NAND4 position, which alternates between
stacks 0 and 2 from pair to pair in the position-major order, about 22 ps) moves the -10 dB band down by
about 25 MHz. The other part is calibration: the ring-calibrated code gives a pulse toggle rate of 3415 MHz
(ring: 3429 MHz) at 3.45 GHz, 4054 MHz (ring 4047) at 4.05 GHz. At 4.65 GHz (td = 107 ps) the XOR still
loses one pair of toggles late in the burst (the third and fourth pairs' windows sit at the first level's
stack position 2).

The planted fault (stage 1 mask stuck at 0, 4.05 GHz): centre 4025.2 MHz (passes), -10 dB bandwidth
774 MHz against 598 +/- 15 % (fails): caught.

Open (what a next session should do, in order):
1. Remove the second level's position pattern: a NAND2/NOR2 second level (two-high stacks), or an input
   order that keeps each burst's windows in one second-level stack (then the first level's position steps
   every window: its 27 ps step must first come down, e.g. smaller stack devices against a larger load).
2. Then decide with the lead whether the SAR target carries a pulse-versus-ring correction (the digital
   target register, like the line's T_off); the ring-to-pulse offset alone is -14 / +7 MHz.
3. ss/0 C: the trees and the XOR are 20 % slower (combiner delay 542 ps against 455 at tt); the XOR loses
   toggles at 4.05 and 4.65 GHz. Faster gates at ss (or the lead's window gate driving harder: its 0.5 um
   PMOS gives the 208 ps window-end slope the first level sees) are needed before any sizing for the centre.

Full form (`make combiner-sim`, the real output driver at maximum gain into 50 ohm as the load; plot
`cells/combiner/pulses_full.png`; fault at all three channels). The tt rows agree with the short form's
24.7 fF load within 0.1 MHz (centre) and 0.1 ps (shift): the capacitor stands for the driver.

| corner | channel | code | toggles | centre error (+/-25 MHz) | BW10 (ideal) | DB-BPSK error (10 %) | rho(0) |
|---|---|---|---|---|---|---|---|
| tt/27 | 3.45 | 255 | 20/20 | -63.2 FAIL | 506 (509) | 0.68 % PASS | -0.962 |
| tt/27 | 4.05 | 149 | 20/20 | -31.9 FAIL | 605 (598) | 0.43 % PASS | -0.964 |
| tt/27 | 4.65 | 65 | 20/24 FAIL | -26.7 FAIL | 632 (572) | - | - |
| ss/0 | 3.45 | 161 | 20/20 (R1 lost toggles) | -33.7 FAIL | 517 (509) | - | - |
| ss/0 | 4.05 | 69 | 18/20 FAIL | -33.4 FAIL | 634 (598) | - | - |
| ss/0 | 4.65 | 114 | 6/24 FAIL | FAIL | 1102 (572) | - | - |
| ff/85 | 3.45 | 205 | 20/20 | -49.5 FAIL | 506 (509) | 0.51 % PASS | -0.967 |
| ff/85 | 4.05 | 255 | 20/20 | -28.5 FAIL | 600 (598) | 0.85 % PASS | -0.963 |
| ff/85 | 4.65 | 143 | 24/24 | **-6.3 PASS** | 574 (572) | 0.60 % PASS | -0.966 |

PPM with DB-BPSK against PPM alone (tt, 1016 pulses, PRF 10 MHz, 30 ns shift, PRBS9 data, PRBS7 R0/R1
select, PSD maxima over f_centre +/- 200 MHz on a PRF/8 grid): 24.1 dB (3.45 GHz), 24.8 dB (4.05 GHz),
beside the paper's 10 dB (reported only; our R1 is an ideal one-stage shift of the same line, the
paper's figure is measured). Planted fault caught at all three channels (bandwidth 646 / 774 / 789 MHz
against 509 / 598 / 572 +/- 15 %; at 3.45 GHz the centre fails too).


## Planted fault

`stuck_mask=k` (template option): stage k's mask mux output inverter has its input tied to vdd (mask
stuck at 0). The bench plants it at stage 1 (FAULT_STAGE), the first window of every R0 burst: the burst
loses a window at its start. A window lost in mid-burst (stage 9 was the first choice) inverts the rest of
the burst; on ideal bursts (`tests/test_combiner.py`) that moves the centre by under 10 MHz and the -10 dB
bandwidth by 9-13 %, inside the bandwidth check's +/-15 %, so only the bench's toggle-count check sees
it. The short form plants it at 4.05 GHz, the full form at all three channels; the bench exits 1 if the
centre or bandwidth check passes on the faulted cell.

## Layout

`cells/combiner/layout.py`: every gate subcircuit is a row cell (galop.layout.rowcell), stacked by
galop.layout.stack with Metal4 columns for the shared nets; a tall, narrow block (about 68 x 595 um) to
stand beside the 900 um line. Kit DRC (full deck, `--no_density`): clean. Kit LVS (deep): PASS.
Planted layout fault: the XOR's output NMOS drawn at half width -> LVS FAIL (`make combiner-lvs`).
A flat, folded row of all ~400 devices was tried first: folded to the line's width it needed more
inter-band Metal4 columns than the width holds. View: `docs/layout_combiner.png`.

## Make targets

`combiner-sim-short` (CI), `combiner-sim` (full), `combiner-fault`, `combiner-layout`, `combiner-drc`,
`combiner-lvs`, `combiner-calibrate` (mk/combiner.mk).

## Codes

`build/line32/sar_*.json` (the lead's SAR table) when present; else `tests/cases/combiner_codes.csv`,
written by `--calibrate` (SAR of galop/sar.py on galop.ring's stage frequency 1/(2 td_stage), target =
the channel). The line was re-sized at 05:28 (4 um MIM units, nbase 14): codes from before that were
stale (code 198 gave td = 185 ps in pulse mode instead of 145 ps) and were re-made.
