"""Device sizes of the delay cell, starve bias and line (um). The reasoning lives in galop/hand.py.

Stage (cells/delay_cell): two current-starved inverters in series.
l, wn/wp     : inverter length and widths. L=0.13 um: the stage must reach 107.5 ps at ss/85 C; with
               L=0.15 and the old NAND2 mask gate the fastest code gave 128 ps there (session-2 sweep). The
               kit's dL mismatch is largest at minimum L, but the delay is now set mostly by the starve
               devices (large area) rather than the inverters.
ls, wsn/wsp  : starve footer/header per inverter, mirrors of the bias diodes. L=0.5 um (was 1): at L=1 the
               footer's own resistance at full code doubled the inverter's and set a 125 ps floor at ss/85.
               ngs fingers keep each finger under 10 um (kit model limit; 24 um fingers gave NaN).
wmd/wmdp     : bias diodes (NMOS vbn, PMOS vbp): mirror ratio wsn/wmd = 24 sets the starve current so that
               code 0 of a segment is current-limited (a segment then spans 1.2-1.5x and segments overlap).
wdu/ldu      : DAC unit leg (PMOS, gate at the rail); nbase units always on; binary legs m=2^i units.
               nbase=14: the relative current step at code c is 1/(14+c); the SAR (galop/sar.py) tries the
               largest cap first so the calibrated starve code sits high in its segment, where steps are fine.
               Lower nbase widens each cap segment (segments must overlap at ff/0 C) but coarsens the step at
               low codes (3.45 GHz at ff/0 C lands low in segment 3): 14 is the compromise of the sweep.
cw/cl        : unit MIM cap of the 2b bank (bit j = 2^j units): 4.0 um square (~25 fF). The bank must take
               the fastest corner (ff/0 C) to 145 ps: 2.4 um reached 122 ps, 2.9 um 125 ps, 3.8 um 149 ps
               (stage-ring sweep); 4.4 um left a gap between segments 2 and 3 at ff/0 C.
wsw/lsw      : transmission-gate switch of the cap bank (bit j is 2^j wide).
wnm/wpm/lm   : window gate NAND3 (mask, late, op): minimum L and small widths, since its input is a fixed
               load on both stage outputs (a 1.5 um L=0.2 NAND2 cost 12 % of the stage delay).
"""

SIZES = dict(
    l=0.13, wn=3.0, wp=6.0,
    ls=0.5, wsn=96.0, wsp=192.0, ngs=20,
    wmd=4.0, wmdp=8.0, ngmd=2,
    wdu=0.15, ldu=6.0, nbase=14, wde=1.0, cdec=8.0,
    cw=4.0, cl=4.0, wsw=0.5, lsw=0.13,
    wnm=1.0, wpm=0.5, lm=0.13,
    wtn=2.0, wtp=4.0, wbn=1.0, wbp=2.0,
)
