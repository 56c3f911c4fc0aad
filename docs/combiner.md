# Edge combiners, XOR, DB-BPSK mask select (issue 5) — STATUS: NOT WORKING YET

`cells/combiner/combiner.sp.j2` holds one cell, `galop_combiner`: two interleaved 15-input combiners
(even line edges 2..30 to A, odd 1..29 to B), their XOR, a PRF gate `pulse = AND(XOR(ca, cb), arm)` and
the 30-bit R0/R1 mask mux (AOI22 + inverter per stage, per-pulse `sel`). The template comment argues one
cell rather than a separate `cells/xor/`. Planted fault option: `stuck_mask=k` (stage k's mask path stuck
at 0). Bench: `cells/combiner/tb_pulse.sp.j2` = line32 + combiner + the real output driver
(`cells/driver/driver.sp.j2`, max gain, active, into 50 ohm) as the load; job `galop.combiner_bench.pulse_job`.

## What was measured (tt/27 C, ideal falling edges into the combiner, driver as the load)

| combiner topology | result |
|---|---|
| 4-level parity tree of one-stage complementary XOR2 | about 130 ps per level, 0.7 V swings at 214 ps half-periods: no pulse |
| same tree, XNOR core + output inverter | full swing, but the XOR delay depends on its state: (1,1)->(0,1) waits for an input complement, (0,1)->(0,0) does not (57 ps per level). The combiners' toggles crossed and the final XOR swallowed half the edges: 12 of 24 transitions, half-periods alternating 270/155 ps at td = 107 ps |
| falling-edge pulse generators -> NOR4/NAND4 (later NAND4/NOR4) -> toggle flip-flop with reset (current template) | the flip-flop toggles once per combiner; the OR network of pulses (pulses of 1-5 inverter delays, 4-high stacks ending them) does not return between edges 2 td apart, so the flip-flop clock stays active. Fails at td = 107 ps and at 145 ps |

Measured on the way: on this kit a 1 um NMOS pulls a ~10 fF node from 1.2 V to 0.6 V in about 80 ps, so
gate chains are about twice as slow as first assumed; a full line + combiner + driver transient of
8.5 ns takes about 95 s (one ngspice thread), the combiner + driver alone about 50 s.

## Not done (open)

- A combiner that works at td = 107-145 ps over ss/0 and ff/85 (candidates: a pulse OR network with
  one level of wide parallel devices and a self-resetting node; or a dual-rail XOR tree whose rails arrive
  together so every transition has the same path).
- Spectra (FFT), centre/bandwidth check (`build/combiner/centre.json`), DB-BPSK shift record
  (`dbbpsk_shift`, bench "combiner"), PPM line-reduction report, plots.
- Calibrated codes: `python -m galop.combiner_bench --calibrate` exists (SAR on galop.ring's first-lap
  stage frequency) but was not run; `tests/cases/combiner_codes.csv` holds no codes yet.
- Layout (`cells/combiner/layout.py`), DRC/LVS, `docs/layout_combiner.png`.
- CI: `mk/combiner.mk` adds nothing to `TEST_TARGETS` until the bench's checks can pass.
