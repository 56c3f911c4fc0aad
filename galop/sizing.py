"""Device sizes of the delay cell, starve bias and line (um). The reasoning lives in galop/hand.py.

Stage (cells/delay_cell): two current-starved inverters in series.
l, wn/wp     : inverter length and widths. L=0.13 um: the stage must reach 107.5 ps at ss/85 C; with
               L=0.15 and the old NAND2 mask gate the fastest code gave 128 ps there (session-2 sweep). The
               kit's dL mismatch is largest at minimum L, but the delay is now set mostly by the starve
               devices (large area) rather than the inverters.
ls, wsn/wsp  : starve footer/header per inverter, mirrors of the bias diodes. L=0.5 um (was 1): at L=1 the
               footer's own resistance at full code doubled the inverter's and set a 125 ps floor at ss/85.
               ngs fingers keep each finger under 10 um (kit model limit; 24 um fingers gave NaN).
wmd/wmdp     : bias diodes (NMOS vbn, PMOS vbp): 8/16 um, mirror ratio wsn/wmd = 12. Session 3: 4 -> 8 um
               halves the stage current per DAC unit (the DAC leg is already at the model's 10 um L limit).
wdu/ldu      : DAC unit leg (PMOS, gate at the rail); nbase units always on; binary legs m=2^i units.
cw/cl        : unit MIM cap of the 2b bank (bit j = 2^j units): 3.2 um square.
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
wnm/wpm/lm   : window gate NAND3 (mask, lated, opd): minimum L, small widths.
wb1n/wb1p    : first inverter of the mask-independent taps on op and on (the only load the window logic puts
               on the line: minimum widths); wb2n/wb2p: second inverter, drives one NAND3 input.
"""

SIZES = dict(
    l=0.13, wn=3.0, wp=6.0,
    ls=0.5, wsn=96.0, wsp=192.0, ngs=20,
    wmd=8.0, wmdp=16.0, ngmd=2,
    wdu=0.15, ldu=10.0, nbase=36, wde=1.0, cdec=8.0,
    cw=3.2, cl=3.2, wsw=0.5, lsw=0.13,
    wnm=1.0, wpm=0.5, lm=0.13,
    wb1n=0.3, wb1p=0.6, lb1=0.13, wb2n=0.5, wb2p=1.0,
    wbn=1.0, wbp=2.0,
)
