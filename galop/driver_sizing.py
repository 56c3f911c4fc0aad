"""Output driver sizing (cells/driver): the hand reasoning behind every width, and the leg plan.

Load. The driver output goes straight to the `pad` pin of the kit's sg13g2_IOPadAnalog, then the bond pad,
off chip through a DC block into 50 ohm. The sizes below were set against a 0.20 pF pad (the kit schematic's
0.16 pF at 5 GHz plus a bond-pad estimate). The benches now measure the pad instead (galop/driver_bench.py,
"the pad"): the kit's pad LAYOUT extracted, plus the kit bondpad PCell, is 0.71-0.73 pF || 0.9-1.1 kohm at
the channels, 3.6x the old figure, most of it the clamps' wiring that the kit schematic leaves out; at
ss/0 C, 4.65 GHz the peak fell from 414 to 323 mVpp (docs/driver.md). The bond wire is off the scope.

Output stage. An inverter of on-resistance R into RL gives a square of Vpp = VDD * RL / (RL + R) at the
load (DC block: the load sees the swing, not the level). Each leg is a stack of two devices per side: the
signal device (gate = pre-driver) and the enable device (gate = decoded gain/standby), so a leg's
resistance is 2 * r / W with r the triode resistance of 1 um of device at full gate drive. Measured at
tt/27 C, Vds = 50 mV, L = 0.13 um: r_n = 0.62 kohm*um, r_p = 2.10 kohm*um (ratio 3.4, used for the P/N
width ratio so the rising and falling halves of a pulse match). Off current: 63 pA/um (N) and 35 pA/um (P)
unstacked, 13 pA/um for two stacked off NMOS: the stack cuts leakage about 4.7x; this is why the enable
devices are the stacked ones and why standby turns them all off (Wentzloff Fig. 6.4.4).

Gain plan (3b, linear in dB). Eight settings g = 0..7 with amplitude A_g = A_7 * 10^(-(7-g)*STEP_DB/20):
STEP_DB = 2 dB, a 14 dB range, which is the usual coarse output-power trim of a UWB transmitter against
the FCC mask margin; 2 dB steps leave the 0.5 dB step-error limit 25 % of the step. With x = g_leg*RL the
normalised leg conductance, A/VDD = x/(1+x), so x_g = a_g/(1-a_g). Legs are thermometer-weighted: a base
leg (on whenever the driver is active) gives x_0, leg k (k=1..7) adds x_k - x_{k-1}, so every setting is
exact by construction and monotonic whatever the corner (binary legs can't hit a geometric series with
3 weights plus a base). The 3b code is decoded to 7 thermometer enables inside the cell.

Max-gain target: A_7 = 0.40 * VDD (480 mVpp ideal square) with the large-signal factor K_SAT = 2 on the
triode resistance (at max gain a leg carries about 0.5 mA/um, near Idsat; a first cut without it gave
341 instead of 540 mVpp). Margin is kept for the pad pole, finite edges at 4.65 GHz and ss/0 C.

Stack order. Enable device at the output, signal device at the rail: a disabled leg's switching internal
node is then cut off from the pad. With the signal device at the output (first cut) the disabled legs'
Miller and internal-node charge put a floor of about 100 mVpp under the lowest setting (steps of 0.6 dB).

Correction. The square-wave model ignores the pad capacitance, the legs' drain capacitance and the
different saturation of small and wide legs: the small legs came out weak (steps 2.1-2.3 dB). CAL holds
the per-setting x factors fitted at tt/27 C, 4.05 GHz (`make driver-calibrate` prints the fixed-point
fit; two moves converged to 0.04 dB); it is the only figure taken from simulation. CAL was re-fitted
(schematic, tt/27 C, 4.05 GHz, two moves) when the enable drivers were widened (ENABLE below): the old
CAL had been fitted on a schematic whose enable gates bounced, so it was wrong for the real circuit.

ENABLE (leg-enable drivers). The enable gates en_k/enb_k are static, but every edge of pi and out kicks
them through the enable devices' Cgs/Cgd (up to 46 fF of gate on leg 7). With minimum decoder gates
(NAND2 N 1 um in series, inverter P 1 um) they bounced by 0.2-0.3 V in the schematic (ss/0 C: enb7 -0.21
to +0.25 V, en6 1.09 to 1.29 V), which weakened the wide legs most; CAL was fitted on that. The extracted
layout adds 20-70 fF of wire capacitance to each enable net (Metal3/4 tracks beside static neighbours),
which held them within 0.07 V: the legs were stiffer there and the top step came out 2.5-2.6 dB (gain_steps
0.59 dB at ss/0 C, extracted). Measured: the schematic with the drivers below shows the same top step
(2.38 tt, 2.48 ss, 2.19 ff) before the re-fit, so the schematic/extracted difference was the enable-net
dynamics, not the leg wiring (DC drive per leg, extracted/schematic: 0.87-0.94, falling with leg size,
which would make the top step smaller, not larger). The enable nets now come from drivers of 4 um
(einv N and P; enand2 N 4 um each in series, P 2 um): about 300-500 ohm against the gate, so the
gates stay quiet in both views and the two views agree by construction rather than by wire capacitance.

Pre-driver. The XOR output drives a NAND2(in, act) (standby, act = 0, holds the chain in its idle
state: p1 high, pi high, out low), then PRE_INV = 2 inverters on a geometric taper from the NAND's drive
up to the final stage's signal gates (about 150 um of N+P gate; r = 2.5). At taper 3.5, and with a 3 um
NAND, the last pre-driver node did not reach the rail at ss/0 C, 4.65 GHz (peak 231 mVpp).
NAND skew (17 Dec, issue 24). At ss/85 C, 4.65 GHz the NAND's 6 um PMOS raised p1 too slowly (~80 ps to
1 V into its ~60 fF): p1's high pulse shrank, the chain swallowed part of every pulse and pi stopped short
of the rail (0 to 0.68 V): 245 mVpp at the load. The NAND's `in` devices are now P 10 / N 5 um (the XOR
still sees 15 um against 12) and its static `act` devices P 1 / N 10 um (the act PMOS only holds p1 in
standby; its drain was 6 fF on p1; the wide act NMOS keeps the series stack at the in NMOS's strength).
P/N = 3.5 in the two inverters (was 2.5: the PMOS is the weak side at ss/85) and A_MAX 0.42 (was 0.40).
Schematic, 4.65 GHz, gain 7 (RF swing / energy): ss/85 245 -> 312 mVpp; ff/0 19.9 pJ against the
driver's 20 pJ energy allocation (docs/tile_budget.md), which is what bounds A_MAX and the pre-driver:
four inverters (taper 1.74) gave ss/85 303 mVpp but 23.2 pJ at ff/0; A_MAX 0.43 gave 316 mVpp, 20.6 pJ.
Drawn at the legs (17 Dec, issue 28). The whole pre-driver now sits in the final-stage cell
(cells/driver/layout.py out_cell), in fingers no taller than the legs' rows: the NAND's MP1A in 2, MN1B
(act) in 2 (NG1; 4 fingers of 2.5 um took the schematic ss/85 to 278 mVpp: the kit model reads the finger
width), and each leg's finger pairs are single-diffusion stacks with the drawn diffusion areas (SD_STRIP,
SD_NODE). With those the schematic ss/85 4.65 GHz fell to 296 mVpp at P/N 3.5; P/N 3.8 gives 306 mVpp
at 19.89 pJ (ff/0) (P/N 4.4: 314 mVpp, 19.71 pJ, but the extracted ss/85 fell from 189 to 117 mVpp).
"""
import math

VDD = 1.2
RL = 50.0
STEP_DB = 2.0
A_MAX = 0.42             # max-gain square amplitude / VDD (hand target)
#: large-signal factor on the triode resistance: at max gain each leg carries about 0.5 mA/um, near the
#: device's Idsat, so the first bench measured about twice the triode-model resistance (341 vs 540 mVpp)
K_SAT = 2.0
R_N = 620.0              # ohm*um, triode, tt/27 (measured)
R_P = 2100.0
PN_RATIO = R_P / R_N
L = 0.13
PI_WIRE_UM = 0.0         # the pi net's wiring as gate width (um of N + P at ~1.5 fF/um) in the taper
PN_PRE = 3.8             # pre-driver P/N width ratio (3.5 until the pre-driver was drawn at the legs: issue 28)
PRE_INV = 2              # inverters after the NAND2 (odd number of pre-driver inversions: 2 or 4)
WN1, WP1 = 5.0, 10.0      # pre-driver NAND2, devices of the input `in` (the XOR's load)
WN1B, WP1B = 10.0, 1.0    # pre-driver NAND2, devices of `act` (static while active)
#: NAND2 fingers as drawn in the final-stage cell (cells/driver/layout.py: no finger taller than the legs)
NG1 = dict(MP1A=2, MP1B=1, MN1A=1, MN1B=2)
#: leg-enable drivers (ENABLE note in the docstring): einv N and P, enand2 series N (each) and parallel P
WE_N, WE_P, WE_PN = 4.0, 4.0, 2.0
FINGER_MAX = 5.0         # um per finger in the final stage (model range 10 um; 5 um keeps the layout square)
#: per-setting multiplier of x from the calibration at tt/27 C, 4.05 GHz (1.0 = hand model)
CAL = (1.362, 1.339, 1.31, 1.273, 1.225, 1.165, 1.09, 1.0)


def planned_amplitude(g: int) -> float:
    """Planned square amplitude (fraction of VDD) at gain setting g."""
    return A_MAX * 10 ** (-(7 - g) * STEP_DB / 20)


def x_target(g: int) -> float:
    a = planned_amplitude(g)
    return a / (1 - a) * CAL[g]


def _q(w: float) -> float:
    """Round a width to the 0.01 um grid, at least the 0.15 um model minimum."""
    return max(0.15, round(w, 2))


def _fingers(w: float) -> int:
    return max(1, math.ceil(w / FINGER_MAX - 1e-9))


def legs() -> list:
    """Final-stage legs: [{'k', 'wn', 'wp', 'ngn', 'ngp'}] for the base leg (k=0) and legs 1..7.
    Signal and enable devices of a leg have the same width (a stack of two equal devices)."""
    out, prev = [], 0.0
    for g in range(8):
        x = x_target(g)
        wn = 2 * R_N * K_SAT * (x - prev) / RL
        prev = x
        wn, wp = _q(wn), _q(wn * PN_RATIO)
        ngn, ngp = _fingers(wn), _fingers(wp)
        # each finger is its own drawn stack (cells/driver/layout.py): finger widths on the 0.01 um grid,
        # the leg's width their sum (moves a leg by < 0.01 um per finger)
        wfn, wfp = _q(wn / ngn), _q(wp / ngp)
        out.append(dict(k=g, wn=round(wfn * ngn, 2), wp=round(wfp * ngp, 2), ngn=ngn, ngp=ngp, wfn=wfn, wfp=wfp))
    return out


def pre_driver() -> dict:
    """Pre-driver widths (um): NAND2 (standby gate), then PRE_INV inverters on a geometric taper from the
    NAND's drive to the final stage's signal gates (+ PI_WIRE_UM; see the docstring). `inv`: the inverter chain in order, each
    {k, a (input node), y (output node), wn, wp, ngn, ngp}; nodes p1 (NAND) .. p<n>, the last is pi."""
    lg = legs()
    wsig = sum(d["wn"] + d["wp"] for d in lg)          # final signal-gate width, N + P
    w_nand = WP1 + 1 / (1 / WN1 + 1 / WN1B)              # the NAND2's drive as an inverter's N + P width
    r = ((wsig + PI_WIRE_UM) / w_nand) ** (1 / (PRE_INV + 1))   # geometric taper, NAND -> pi (with wire)
    inv, w = [], wsig + PI_WIRE_UM
    for i in range(PRE_INV):                            # from the last inverter (drives pi) backwards
        w = w / r
        pn = PN_PRE
        n = w / (1 + pn)
        ngn, ngp = _fingers(n), _fingers(pn * n)
        # totals a whole number of fingers on the 0.01 um grid (the last inverter is drawn finger by finger
        # in the final-stage cell, cells/driver/layout.py)
        inv.append(dict(wn=round(ngn * _q(n / ngn), 2), wp=round(ngp * _q(pn * n / ngp), 2), ngn=ngn, ngp=ngp))
    inv.reverse()
    for i, st in enumerate(inv):
        st.update(k=i + 2, a=f"p{i + 1}", y="pi" if i == len(inv) - 1 else f"p{i + 2}")
    return dict(
        wn1=WN1, wp1=WP1, wn1b=WN1B, wp1b=WP1B,          # NAND2: in (XOR load) and act devices
        ng1=NG1,                                         # its drawn fingers (at most the rows' height)
        inv=inv,
        wl_n=0.5, wl_p=1.0,                              # decoder logic gates (static, minimum-ish)
        we_n=WE_N, we_p=WE_P, we_pn=WE_PN,               # leg-enable drivers (static, AC-stiff: see ENABLE)
        l=L,
    )


#: drawn source/drain diffusion per final-stage device (um along the channel; cells/driver/layout.py S_MID and
#: S_X): a contacted strip of 0.38 um is shared by two stacks, the uncontacted stack node (0.25 um, Gat.b1)
#: by the two devices of one stack. The simulation view gives the model these areas (its ng=1 default is
#: 0.34 um a side).
SD_STRIP = 0.19
SD_NODE = 0.125


def sizes() -> dict:
    return dict(legs=legs(), pre=pre_driver(), l=L, sd_strip=SD_STRIP, sd_node=SD_NODE)


if __name__ == "__main__":
    for d in legs():
        print(d, f"planned {planned_amplitude(d['k']) * VDD * 1e3:.0f} mVpp")
    print(pre_driver())
