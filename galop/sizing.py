"""Device sizes of the delay cell, starve bias and line (um). The reasoning lives in galop/hand.py.

Stage (cells/delay_cell): two current-starved inverters in series.
l, wn/wp     : inverter length and widths. L=0.15 um, not the 0.13 minimum: the kit's dL mismatch (2 nm
               per device) alone is 1.5 % of the current at 0.13 um, and the stage is inverter-limited at
               high code; at 0.18 um the stage could not reach 107.5 ps at ss (measured, see issue notes).
ls, wsn/wsp  : starve footer/header per inverter, mirrors of the bias diodes (L=1 um, ratio wsn/wmd);
               ngs fingers keep each finger under 5 um: the kit models end at W=10 um per finger, and
               24 um fingers gave NaN operating points.
wmd/wmdp     : bias diodes (NMOS vbn, PMOS vbp) of the code DAC (cells/starve_bias).
wdu/ldu      : DAC unit leg (PMOS, gate at the rail); nbase units always on; binary legs m=2^i units.
cw/cl        : unit MIM cap of the 2b bank (bit j = 2^j units); MIM.a 1.14 um and MIM.f 1.30 um^2 minimum.
wsw/lsw      : transmission-gate switch of the cap bank (bit j is 2^j wide).
wnm/wpm/lm   : mask NAND (and its dummy): L=0.2 um and 1.5 um wide so its threshold mismatch, seen
               through the slow starved edge, stays under about 1 % of td.
"""
SIZES = dict(
    l=0.15, wn=3.0, wp=6.0,
    ls=1.0, wsn=48.0, wsp=96.0, ngs=20,
    wmd=2.0, wmdp=4.0, ngmd=2,
    wdu=0.15, ldu=6.0, nbase=24, wde=1.0, cdec=8.0,
    cw=1.6, cl=1.6, wsw=0.5, lsw=0.13,
    wnm=1.5, wpm=1.5, lm=0.2,
    wtn=2.0, wtp=4.0, wbn=1.0, wbp=2.0,
)
