"""Device sizes of the delay cell and line (um). The reasoning for each lives in galop/hand.py.

l     : inverter/keeper/logic channel length (minimum 0.13 um: speed, smallest gate load)
wn/wp : starved inverter; wide enough that the starve legs, not the inverter, set the current at mid code
ls, wsbn/wsbp, ngb : always-on base starve leg (L=1 um, 3.2/6.4 um in 2 fingers): sets the slowest current
        of a cap segment; long and wide so its Vt and dL/L mismatch stay small (it dominates the current)
lu, wsn/wsp : unit starve leg (0.15/6 um N, 0.30/6 um P): binary legs are m=2^i units; 63 units add
        about +50..65% current to the base, so one cap segment spans about 1.6x in delay
cw/cl : unit MIM cap of the 2b bank (bit j = 2^j units) - at least MIM.a 1.14 um and MIM.f 1.30 um^2
"""
SIZES = dict(
    l=0.13, wn=2.0, wp=4.0,
    wkn=0.3, wkp=0.6, lk=0.13,
    ls=1.0, wsn=9.0, wsp=18.0, ngs=4,
    wmd=2.0, wmdp=4.0, ngmd=2,
    wdu=0.15, ldu=6.0, nbase=24, wde=1.0, cdec=8.0,
    cw=2.0, cl=2.0, wsw=1.0,
    wnm=0.5, wpm=0.5,
    wtn=2.0, wtp=4.0, wbn=1.0, wbp=2.0,
)
