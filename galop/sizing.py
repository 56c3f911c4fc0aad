"""Device sizes of the delay cell, starve bias and line (um). The reasoning lives in galop/hand.py.

Stage (cells/delay_cell): two current-starved inverters in series.
l, wn/wp, ngi: inverter length, widths and fingers (7/14 um in 2 fingers since session 4). L=0.13 um: the stage must reach 107.5 ps at ss/85 C; with
               L=0.15 and the old NAND2 mask gate the fastest code gave 128 ps there (session-2 sweep). The
               kit's dL mismatch is largest at minimum L, but the delay is now set mostly by the starve
               devices (large area) rather than the inverters.
ls, wsn/wsp  : starve footer/header per inverter, mirrors of the bias diodes. L=0.5 um (was 1): at L=1 the
               footer's own resistance at full code doubled the inverter's and set a 125 ps floor at ss/85.
               ngs fingers keep each finger under 10 um (kit model limit; 24 um fingers gave NaN).
wmd/wmdp     : bias diodes (NMOS vbn, PMOS vbp): 5/10 um since session 5 (4/8 in session 4, 8/16 before), mirror ratio 19.2. Session 3: 4 -> 8 um
               halves the stage current per DAC unit (the DAC leg is already at the model's 10 um L limit).
wdu/ldu      : DAC unit leg (PMOS, gate at the rail); nbase units always on; binary legs m=2^i units.
cw/cl        : unit MIM cap of the 2b bank (bit j = 2^j units): 3.36 um square (session 5; 3.45 in session 4, 3.2 before).
               How these were set (session 3, ring of the whole line at a 5 ps step, tt/27, ss/0, ff/85):
               the stage follows td = a_k + b_k / I per cap segment k (I = nbase + code), so one code step
               is b/I^2 (coarse at low codes) and segment k's range is set by I_max/I_min; segments must
               overlap at every corner over td = 107.5-144.9 ps. The previous sizing (nbase 24, diode 4 um,
               4 um caps) left 4.65 GHz at tt/27 in a gap (segment 2's fastest 115.3 ps, segment 1's slowest
               106.1 ps: +62 MHz). A fit of a_k, b_k on segment ends, scanned over nbase x unit current x
               cap increment, gave nbase 36, half the unit current and 0.65x the cap increment; measured:
               tt 90-75 | 119-92 | 164-117 | 221-148 ps, ss/0 113-91 | 149-112 | 207-144 | 278-182,
               ff/85 73-62 | 97-77 | 136-98 | 187-124: every channel reached, SAR model worst step 40 MHz
               (ff/85 4.05 GHz lands at segment 2 code 8), worst quantisation 12 MHz.
wsw/lsw      : transmission-gate switch of the cap bank (bit j is 2^j wide).
wnm/wpm/lm   : window gate NAND3 (mask, lated, opd): minimum L. wnm 2 um (mismatch, session 4). wpm sets the
               window's END (edge<k> rises through one PMOS when lated falls): session 5, tt/27 C pulse,
               3 fF load, start offset (op<k> -> edge<k> falling) minus end offset (op<k+2> -> edge<k>
               rising) at codes 81/233: wpm 0.5: -47.6/-46.3 ps (window 47 ps LONG: the combiners lost
               toggles), 1.0: -6.7/-6.2, 1.5: +8.9/+9.0, 2.0: +18.4/+18.1. 1.5 um: the window is 9 ps short
               at every code, what the balanced combiner trees were made for (galop/combiner_bench.py).
wb1n/wb1p    : first inverter of the tap on op, and the late-input inverter (reads op<k+2>: the same kind of
               edge, session 5); wb2n/wb2p: the start path's second inverter (drives one NAND3 input).
               Until session 5 the late tap read on<k+2> (two mirror-skewed inverters, wb3*/wb4*).
               Session 4, edge_mismatch (tt/27 C, code 168, 8 seeds, mismatch on ONE group at a time):
               all 5.22 % = tap1 4.45 (+) inverters 1.90 (+) tap2 1.08 (+) NAND 0.89 (+) cap switches 0.67
               (+) starve 0.23 (+) caps 0.18. tap1 0.6/1.2 um: 2.38 %, L 0.26: 2.84 %, 1.2/2.4: 1.29 %
               (+17 % td), 1.2/0.6 (NMOS-strong: op rises at an edge): 1.27 % (+6 % td), 0.3/1.2: 4.68 %.
               Chosen tap1 2.4/0.3, tap2 0.5/2.0 um, NAND wnm 2 um, inverters 5/10, cap switches 1 um:
               1.86 % at the 4.05 GHz code (1.92 % over 20 runs in sim-short). Remaining terms then:
               inverters 1.38, tap1 0.82, tap2 0.65, NAND 0.39, cap switches 0.28 %. The inverter term
               is mostly the kit's dL (2 nm sigma on EVERY device whatever its width: 1.5 % of L at
               0.13 um): 7/14 um inverters (ng 2) left it at 1.46 % (faster stage, more inverter-limited);
               L 0.16 gave 1.36 % but +27 % td, which the fast end at ss/0 C cannot afford. Final: taps
               3.6/0.3 and 0.8/3.2 um (mirrored for late), inverters 7/14: 1.77 % (8 seeds, code 164).
               Speed: the fit td = a + b/I per cap segment on segment ends (tt/27, ss/0, ff/85) was redone
               for each candidate (galop/segment_fit.py, `make segment-fit`): nbase 54, diode 4/8 um, caps 3.45 um
               left 3.45 GHz at ff/85 C out of reach (slowest code 143.7 ps vs 144.9: +28.7 MHz). Session 5
               (same fit, scan with the slowest ff/85 code >= 1.04 x 144.9 ps and the fastest code <= 0.93 x
               the channel's td): nbase 56, diodes 5/10 um (unit current x0.8), caps 3.36 um (area x0.95):
               modelled ff/85 slowest 152.6 ps, ss/0 fastest 94.5 ps, worst centre 9.9 MHz, step 24.4 MHz.
wz           : clamp of an off cap-bank plate to vss (no floating node).
"""

SIZES = dict(
    l=0.13, wn=7.0, wp=14.0, ngi=2,
    ls=0.5, wsn=96.0, wsp=192.0, ngs=20,
    wmd=5.0, wmdp=10.0, ngmd=2,
    wdu=0.15, ldu=10.0, nbase=56, wde=1.0, cdec=8.0,
    cw=3.36, cl=3.36, wsw=1.0, lsw=0.13, wz=0.3,
    wnm=2.0, wpm=1.5, lm=0.13,
    wb1n=3.6, wb1p=0.3, lb1=0.13, wb2n=0.8, wb2p=3.2,
    wbn=1.0, wbp=2.0,
)

#: The pseudo-differential stage of issue 14 (cells/pd_stage): the sizing loop is galop/stage_bench.py on the
#: EXTRACTED chain (galop/stage_pex.py), the measured reasons are in docs/stage.md. Keys as SIZES; wkn/wkp/lk:
#: keeper; wswp: the cap switch PMOS; wru/lru/nr/rw/rl: the resistor reference of cells/pd_bias.
#: Session 7 (extracted chain, Magic, 16 stages, 5 ps step):
#:  - the window END comes from opx<k+2> (a tap buffer), not from op<k+2>: the two-pitch late wire left op, the
#:    layout moved every track off op/on (op 18.4 -> 7.2 fF, on 14.9 -> 8.8 fF): ss/85 code 63 128.6 -> 93.6 ps;
#:  - the DAC's reference is a poly resistor (cells/pd_bias): code-63 current ss/85 over ff/0 0.74 (was 0.58);
#:  - first tap 2.4/0.3 um (was 1.2/0.3): the tap's own mismatch (sigma(Vt)/slew of op) was 2.9 % of the
#:    window edge alone, 1.75 % at 2.4 um (schematic, 10 runs, cw 8); it costs ~5 ps at ss/85;
#:  - MIM 3.5 um and rl 110 um (I_ref +9 %): with 3.6 um and rl 120 the extracted ends were ss/85 98.5 ps and
#:    ff/0 174.4 ps; rl 100 gave 96.2 / 160.7 ps with a 1 ps segment overlap at ss/85: the fast end sits on the
#:    stage's floor (+20 % current bought 2.3 ps), so the slow-end margin is traded for overlap, not for speed.
#:  - inverters stay at L 0.13 um: L 0.16 takes the window-edge sigma from 2.97 to 2.07 % but ss/85 code 63 from
#:    96 to 111 ps (schematic, cw 8); the kit's dL (2 nm sigma per instance, whatever the width) sets the
#:    inverter term, so width does not buy it back (docs/stage.md, "Edge mismatch").
PD_SIZES = dict(
    SIZES,
    wn=3.0, wp=6.0, ngi=1,
    wkn=1.0, wkp=2.0, lk=0.13,
    ls=0.5, wsn=32.0, wsp=64.0, ngs=8,
    wmd=2.3, wmdp=4.6, nbase=40,
    cw=3.5, cl=3.5, wsw=0.5, wswp=0.5,
    wb1n=2.4, wb1p=0.3,
    # cells/pd_bias: resistor reference (unit PMOS wru/lru, nr units in the diode, rppd rw x rl um)
    wru=0.5, lru=2.0, nr=16, rw=0.5, rl=110.0,
)
