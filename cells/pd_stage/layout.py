"""Layout of the pseudo-differential delay stage galop_pd_stage (cells/pd_stage/pd_stage.sp.j2) and of the
sizing chain galop_pd_chain (pd_chain.sp.j2: N stages abutted in one row), drawn by hand in klayout.db with
the kit's SG13_dev PCells (issue 14: "a delay stage designed with its layout").

The device list, nets and sizes are read from the LVS CDL (galop.stage_bench.stage_netlist(sim=False), i.e.
galop.sizing.PD_SIZES): every width, length and finger count below comes from it and every coordinate is
computed from the kit PCells' geometry, so a change in PD_SIZES re-draws the cell. What is fixed here is
the floorplan: which device sits where and why (comments at each placement), the rule values of
galop.layout.kit.R, and the names of the devices and ports of the template (a template whose devices or
nets no longer fit this floorplan is a one-line error naming the device).

Floorplan, bottom to top (x: stage pitch, the cell abuts its neighbours; y: the numbers are computed):
  vss rail (Metal1 + Metal2, 1.2 um, the p+ ring's bottom side inside it)
  vbn: the footer MSN's poly bar and contacts, the vbn Metal3 track
  MSN (footer, 6 fingers) beside vss; the clamps, the window gate's NMOS and the tap buffer NMOS to its right
  vn: Metal1 + Metal2 bus straight above MSN (short and wide: MSN's drains go up, the inverters' sources down)
  NMOS row: inverters A, B and the keeper hung from a common top edge, the cap-bank switches, the taps
  channel: Metal3 tracks late x2 (the chain's), op (a), on (core part), on (ab); every device column
           crosses it on Metal2: each inverter's NMOS and PMOS face each other over it, so an output is one
           2.6 um Metal2 line and the stage's timing nets never leave the channel
  PMOS row, vp bus, MSP (header, 6 fingers) beside vdd; the window gate's PMOS to its right
  vdd rail
  MIM caps (cap_cmim, Metal5 bottom plates on vss, TopMetal1 top plates) over everything, islands in lanes.
Ports: a, ab enter on the left edge on the op and on tracks' heights, op, on leave on the right edge, so
stage k's op/on touch stage k+1's a/ab by abutment. vdd, vss, vbn, vbp, k0, k1, kb0, kb1, mask run through
at fixed heights. late and edge are reached by the chain (late: a Metal3 track to two stages on).

Planted faults (generator options; the CDL written beside the GDS is always the unmodified template):
  --spacing-cut          a Metal2 shape 0.10 um from a channel line (DRC M2.b)
  --short NETA,NETB      a Metal4 strap between two through tracks (LVS)
  --resize DEV=FACTOR    device DEV drawn at FACTOR x its width (LVS)
  --drop-ring nmos|pmos  that guard ring left out (layout check)
  --open-via NET         the first single via drawn on NET left out: an open (LVS)
Run: python cells/pd_stage/layout.py [--cell stage|chain] [--out build/gds/galop_pd_chain.gds] [faults]
"""
import argparse
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from galop import BUILD, GalopError  # noqa: E402
from galop import stage_bench  # noqa: E402
from galop.layout import export, kit, templates  # noqa: E402
from galop.layout.hand import Canvas, snap  # noqa: E402
from galop.layout.kit import R  # noqa: E402
from galop.layout.rowcell import parse_cdl  # noqa: E402

STAGE = "galop_pd_stage"
CHAIN = "galop_pd_chain"
TEMPLATE = "cells/pd_stage/pd_stage.sp.j2"

# ---- floorplan constants (nm); each is a rule value or a reason ------------------------------------------
RAIL = 1200          # supply rails: >= 1 um (brief); the 0.36 um tap ring sits inside with room for Via1
BUS = 1000           # vn / vp virtual rails: 1 um wide (their resistance cost ~12 % in the old line)
LBUS = 700           # local vss/vdd bus of the taps and clamps (quiet: only tap and clamp currents)
X0 = 600             # first device Activ from the cell edge: ring 0.18 + pSD 0.1 + pSD.d 0.18 + margin
XE = 600             # last device Activ to the right cell edge, the same
PAD_OUT = 690        # Activ edge -> next Metal1 across a gate-pad zone (pad 0.51 + M1.b 0.18)
GAP = 180            # Activ edge -> a bus its strips do not join (M1.b)
TRK = 480            # Metal3 track pitch in channels (0.2 wide, 0.28 space: less sidewall C than 0.21)
LTRK = 520           # local tracks where Metal2 stubs of different nets end on neighbouring tracks from
                     # both sides: 0.52 - 2 x 0.145 (via pad) = 0.23 >= Mn.b between the stub ends
MIM_EDGE = 705       # MIM to the cell edge: the PCell's Metal5 plate (0.6 um around it) stays 0.105 um inside,
                     # so no bottom plate merges with a neighbour's (see _caps); TopMetal1 2 x 1.065 > 1.64
M4_RIGHT = 600       # the Metal4 verticals of the window-gate nets keep this far from the right edge


def cdl_stage(p=None, starve_scale=1.0):
    return stage_bench.stage_netlist(p, sim=False, starve_scale=starve_scale)


def cdl_chain(p=None):
    return stage_bench.chain_netlist(p, sim=False)


class Stage:
    """Draws galop_pd_stage into a Canvas. All coordinates in nm, origin at the lower-left cell corner
    (x = 0: the centre of the shared left ring side; x = pitch: the right one)."""

    def __init__(self, cv: Canvas, text: str, resize=None, drop_ring=None, spacing_cut=False, short=None):
        self.cv = cv
        self.sub = parse_cdl(text, STAGE)
        self.dev = {d.name: d for d in self.sub.devs}
        self.resize = resize or {}
        for k in self.resize:
            if k not in self.dev:
                raise GalopError(f"--resize {k}: no device {k} in {TEMPLATE} (have {', '.join(self.dev)})")
        self.drop_ring = drop_ring
        self.spacing_cut = spacing_cut
        self.short = short
        self.tracks = {}      # through tracks: net -> y (Metal3)
        self.info = {}

    # ---- CDL access ------------------------------------------------------------------------------------
    def d(self, name):
        if name not in self.dev:
            raise GalopError(f"{TEMPLATE}: device {name} not found; cells/pd_stage/layout.py places it by name "
                             "(update the floorplan with the template)")
        v = self.dev[name]
        if v.m != 1 and v.kind != "cmim":
            raise GalopError(f"{TEMPLATE}: {name} has m={v.m}; the floorplan draws m=1 MOS (use ng)")
        return v

    def net(self, name, term):
        return self.d(name).nets["dgsb".index(term)]

    def geom(self, name):
        """(Activ width, Activ height) of device `name` as drawn (the PCell's own geometry)."""
        v = self.d(name)
        w = int(round(v.w * self.resize.get(name, 1.0) / 10)) * 10
        par = dict(w=templates.um(w), l=templates.um(v.l), ng=v.ng)
        g = templates.geometry(v.kind, par)
        a = max(g["Activ.drawing"], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        return a[2] - a[0], a[3] - a[1], w

    def place(self, name, x, y=None, top=None):
        """Place device `name` with its Activ's left edge at x and its bottom at y (or its top at `top`)."""
        v = self.d(name)
        wa, ha, w = self.geom(name)
        if y is None:
            y = top - ha
        return self.cv.mos(name, v.kind, w, v.l, v.ng, x, y)

    def track_run(self, y, xs):
        """A local Metal3 track over the x of its vias (xs), at least 0.72 um long (Mn.d 0.144 um^2)."""
        x0, x1 = min(xs) - 145, max(xs) + 145
        if x1 - x0 < 720:
            x0 = x1 - 720
        self.cv.hwire("Metal3", y, x0, x1)

    def stub(self, x, y_pad, y_trk):
        """A Metal2 stub from a via at y_pad to a track at y_trk (>= Mn.d 0.144 um^2: at least 0.72 um long,
        grown past the pad, away from the track)."""
        lo, hi = min(y_pad, y_trk) - 145, max(y_pad, y_trk) + 145
        if hi - lo < 720:
            if y_pad >= y_trk:
                hi = lo + 720
            else:
                lo = hi - 720
        self.cv.vwire("Metal2", x, lo, hi)

    # ---- drawing ---------------------------------------------------------------------------------------
    def draw(self):
        cv = self.cv
        n = self.net
        # ---------------------------------------------------------------- device columns (x) ----------
        # tier-1 columns, left to right. Each column is an NMOS under a PMOS on the same x, so each inverter's
        # output is one Metal2 line across the channel. The inputs a, ab enter from the left edge: A and B
        # first, then the keeper (cross-coupled on the same rails), so op and on run right from their drivers.
        cols = [("A", "MNA", "MPA"), ("B", "MNB", "MPB"), ("K1", "MNK1", "MPK1"), ("K2", "MNK2", "MPK2"),
                # the dummies that load `on` like the taps load `op`: over MSN's right part, on the local
                # vss/vdd buses (their current is not the stage's: not vn/vp)
                ("D2", "MDN2", "MDP2"), ("D1", "MDN1", "MDP1"),
                # the cap-bank switches next to the outputs: each a transmission gate whose NMOS and PMOS
                # face each other over the channel like an inverter; the plate node leaves down to its clamp
                ("TA0", "MKNA0", "MKPA0"), ("TB0", "MKNB0", "MKPB0"), ("TA1", "MKNA1", "MKPA1"),
                ("TB1", "MKNB1", "MKPB1"),
                # the taps at the right end: the first tap inverter on op, then the late input's inverter at
                # the very right (its input comes from two stages on: the right end halves that track)
                ("T1", "MBN1", "MBP1"), ("T3", "MBN3", "MBP3")]
        x = X0
        self.col = {}
        for key, nn, pn in cols:
            for d in (nn, pn):
                if self.d(d).ng != 1:
                    raise GalopError(f"{TEMPLATE}: {d} has ng={self.d(d).ng}; a column of this floorplan holds "
                                     "one-finger devices (fold it into two columns in cells/pd_stage/layout.py)")
            wn, _, _ = self.geom(nn)
            wp, _, _ = self.geom(pn)
            if wn != wp:
                raise GalopError(f"{TEMPLATE}: {nn} and {pn} have different lengths; a column needs equal L "
                                 "(its Metal2 lines join the two devices' strips)")
            self.col[key] = (x, nn, pn)
            x += wn + R["act_space"]
        right = x - R["act_space"]
        # the pitch: twelve one-finger columns at Activ + Act.b, and the ring margins (the footer/header and
        # the window gate's stack in the tier below are checked to fit under these columns where placed)
        P = snap(right + XE)
        self.P = P

        # ---------------------------------------------------------------- heights (y) -----------------
        hcore_n = max(self.geom(c[1])[1] for c in cols[:4])
        hcore_p = max(self.geom(c[2])[1] for c in cols[:4])
        _, hmsn, _ = self.geom("MSN")
        _, hmsp, _ = self.geom("MSP")
        y_msn = RAIL + PAD_OUT                    # MSN beside vss: its gate bar and vbn contacts in between
        y_vn0 = y_msn + hmsn + GAP                # vn straight above MSN
        y_vn1 = y_vn0 + BUS
        ntop_core = y_vn1 + GAP + hcore_n         # the NMOS row hangs from a common top edge at the channel
        # region L below the NMOS row must hold: TG gate pads + k tracks, the local vss bus, the clamps and
        # the tap buffer (hung from that bus), the kb tracks, the window gate's local tracks and its NMOS
        # stack standing on the vss rail. Bottom-up requirement:
        _, h_nand, _ = self.geom("MNM1")
        _, h_clamp, _ = self.geom("MZA0")
        _, h_bn2, _ = self.geom("MBN2")
        y_nand = RAIL + GAP
        y_loc0 = y_nand + h_nand + 510 + 300      # first local track above the stack's gate pads
        n_loc = 4                                 # edge, opd, lated, mask
        y_kb1 = y_loc0 + n_loc * LTRK              # kbN1, kbN0 above the local tracks
        y_kb0 = y_kb1 + LTRK
        # clamps hang from the local bus with their gate pads' vias on kbN0; the tap buffer beside them
        lbus0 = max(y_kb0 + 355 + h_clamp + GAP, y_kb1 + 355 + h_bn2 + GAP)
        # a footer wide enough to reach under the first switch column puts vn under the clamps: then the
        # clamps' gate pads (0.51 um below them) keep M1.e 0.22 um above vn
        msn_pins = templates.mos_pins(dict(w=templates.um(self.geom("MSN")[2]), l=templates.um(self.d("MSN").l),
                                           ng=self.d("MSN").ng), "nmos")
        msn_x1 = X0 + max(p.xy[1][0] for k, p in msn_pins.items() if k.startswith("sd"))
        if msn_x1 + 220 > self.col["TA0"][0] - 100:
            lbus0 = max(lbus0, y_vn1 + 220 + 510 + h_clamp + GAP)
        tg_n = [self.geom(c[1])[1] for c in cols[6:10]]
        tap_n = [self.geom(c[1])[1] for c in cols[10:]]
        # NMOS row top from region L: local bus top + PAD_OUT + tallest TG NMOS; tap NMOS strips join the bus
        ntop_L = lbus0 + LBUS + PAD_OUT + max(tg_n)
        ntop_L = max(ntop_L, lbus0 + LBUS + max(tap_n))
        ntop = max(ntop_core, ntop_L)
        self.ntop = ntop
        lbus1 = ntop - max(tg_n) - PAD_OUT        # the local vss bus as high as the TG gate pads allow
        dum_n = [self.geom(c[1])[1] for c in cols[4:6]]
        lbus1 = min(lbus1, ntop - max(tap_n + dum_n))
        lbus0 = lbus1 - LBUS
        # channel: p+ ring top side, well edge, n+ ring bottom side (NW.f 0.24, NW.e 0.24)
        y_pring = ntop + PAD_OUT
        y_nw = y_pring + 360 + 240
        y_nring = y_nw + 240
        pbot = y_nring + 360 + PAD_OUT
        self.pbot = pbot
        ch_lo, ch_hi = ntop + 330, pbot - 330
        nch = 5
        step = (ch_hi - ch_lo) // (nch - 1)
        step -= step % 5
        if step < 410:
            raise GalopError("cells/pd_stage/layout.py: channel too short for its tracks (generator bug)")
        ch = [ch_lo + i * step for i in range(nch)]
        # order, bottom to top: the chain's two late tracks, op (and a), on's short core part, on (and ab).
        # A late track carries op<k+1> across stage k (Magic, first order TL0/TL1 between op and on: 2.8 fF
        # from op5 to on4): op rises while on falls, so that coupling counts twice; next to op and to the
        # other late track it couples nets that move the same way. on's core part (A -> K1, ~2 um) is the
        # only on next to op.
        TL1, TL0, T1, T3, T2 = ch
        self.ch = dict(T1=T1, TL0=TL0, T3=T3, TL1=TL1, T2=T2)
        # local vdd bus of the taps and dummies, above the switch PMOS's kb gate pads
        tg_p = [self.geom(c[2])[1] for c in cols[6:10]]
        other_p = [self.geom(c[2])[1] for c in cols[4:6] + cols[10:]]
        self.vbus_p = (max(pbot + max(tg_p) + PAD_OUT, pbot + max(other_p)),)
        self.vbus_p = (self.vbus_p[0], self.vbus_p[0] + LBUS)
        self.lbus_y = (lbus0, lbus1)
        hcore_p_top = pbot + hcore_p
        y_vp0 = hcore_p_top + GAP
        y_vp1 = y_vp0 + BUS
        y_msp = y_vp1 + GAP
        y_msp_top = y_msp + hmsp
        y_vdd = y_msp_top + PAD_OUT
        H = y_vdd + RAIL
        self.H = H

        # ---------------------------------------------------------------- rails and rings ---------------
        XL, XR = -180, P + 180
        # vss rail: Metal1 with the p+ ring's bottom side inside, Metal2 on it (a Via1 row)
        cv.box("Metal1", XL, 0, XR, RAIL)
        cv.box("Metal2", XL, 0, XR, RAIL - 70)
        for xv in range(400, P - 300, 600):
            cv.via(1, xv, 450, "vss", lo="h", hi="h", single=False)
        cv.box("Metal1", XL, y_vdd, XR, H)
        cv.box("Metal2", XL, y_vdd + 70, XR, H)
        for xv in range(400, P - 300, 600):
            cv.via(1, xv, H - 450, "vdd", lo="h", hi="h", single=False)
        ring_mid = RAIL // 2
        if self.drop_ring != "nmos":
            # p+ ring: bottom side in the vss rail, vertical sides on the cell edges (shared by abutment),
            # top side under the channel (its Metal1 stays: the channel's Metal2 lines pass over it)
            cv.ring("p", 180, ring_mid + 180, P - 180, y_pring, skip=())
        if self.drop_ring != "pmos":
            cv.ring("n", 180, y_nring + 360, P - 180, H - RAIL // 2 - 180)
        cv.box("NWell", -420, y_nw, P + 420, H)
        # the rings' horizontal sides span the cell and overlap the neighbour's: their contacts stay inside
        # (contacts_along starts 0.11 um in; the vertical sides carry the corners' contacts)

        # ---------------------------------------------------------------- footer MSN / header MSP -------
        msn = self.place("MSN", X0, y_msn)
        msp = self.place("MSP", X0, y_msp)
        self.msn, self.msp = msn, msp
        self._footer(msn, "bottom", RAIL, y_vn0, n("MSN", "s"), n("MSN", "d"), n("MSN", "g"))
        self._footer(msp, "top", y_vdd, y_vp1, n("MSP", "s"), n("MSP", "d"), n("MSP", "g"))
        # vn / vp buses (Metal1 + Metal2): span MSN's/MSP's drains and the core inverters' sources
        core_l = [self.col[k][0] for k in ("A", "B", "K1", "K2")]
        last_drain = lambda m: m.strips[max(i for i in range(len(m.strips)) if i % 2)][1]   # noqa: E731
        xv0 = X0 - 100
        xv1 = max(last_drain(msn), last_drain(msp), core_l[-1] + 400)
        self.y_vn, self.y_vp = (y_vn0, y_vn1), (y_vp0, y_vp1)
        # the local vss/vdd buses start over MSN's right part: they must clear vn/vp (M1.e 0.22) in y
        xl = self.col["D2"][0] + 480
        for (a0, a1), (b0, b1), what in ((self.y_vn, self.lbus_y, "vn and the local vss bus"),
                                         (self.y_vp, self.vbus_p, "vp and the local vdd bus")):
            if xv1 + 220 > xl and not (a1 + 220 <= b0 or b1 + 220 <= a0):
                raise GalopError(f"{STAGE}: {what} would touch with these sizes (generator floorplan)")
        self.vn_box = (xv0, y_vn0, xv1, y_vn1)
        # Metal2 on the buses stops short of the switch columns (their plate lines and kb stubs)
        xv1m2 = min(xv1, self.col["TA0"][0] - 300)
        for y0, y1, net in ((y_vn0, y_vn1, n("MSN", "d")), (y_vp0, y_vp1, n("MSP", "d"))):
            cv.box("Metal1", xv0, y0, xv1, y1)
            cv.box("Metal2", xv0, y0, xv1m2, y1)
            for xv in range(xv0 + 250, xv1m2 - 150, 500):
                cv.via(1, xv, (y0 + y1) // 2, net, lo="h", hi="h", single=False)

        # ---------------------------------------------------------------- tier-1 columns ----------------
        self.lines = {}
        self._core_columns(y_vn1, y_vp0)
        self._local_buses()
        self._dummy_columns()
        self._tg_columns()
        self._tap_columns(lbus1, lbus0)

        # ---------------------------------------------------------------- channel tracks ----------------
        self._channel()

        # ---------------------------------------------------------------- region L, tier 0 --------------
        self._clamps_and_buffer(lbus0, y_kb0, y_kb1)
        self._window_gate(y_nand, y_loc0)
        # ---------------------------------------------------------------- through tracks ---------------
        self._through_tracks()
        # ---------------------------------------------------------------- caps ---------------------------
        self._caps()
        # ---------------------------------------------------------------- Metal4 verticals -------------
        self._m4()
        # ---------------------------------------------------------------- ports -------------------------
        self._ports()
        if self.spacing_cut:
            x = self.col["A"][0] + 150 + 100 + 100      # 0.10 um right of the a line (M2.b 0.21)
            cv.box("Metal2", x, self.ch["TL0"] - 360, x + 200, self.ch["TL0"] + 360)
        if self.short:
            a, b = self.short
            for s in (a, b):
                if s not in self.tracks:
                    raise GalopError(f"--short {a},{b}: {s} is not a through track of {STAGE} "
                                     f"(have {', '.join(sorted(self.tracks))})")
            xs = 1500
            ya, yb = sorted((self.tracks[a], self.tracks[b]))
            cv.vwire("Metal4", xs, ya - 145, yb + 145)
            cv.via(3, xs, ya, a, lo="h", hi="v", single=False)
            cv.via(3, xs, yb, b, lo="h", hi="v", single=False)
        self.info.update(pitch=P, height=H, ch=self.ch, tracks=dict(self.tracks),
                         late_x=self.lines["late_in"], op_tap_x=self.lines["op_tap"])
        return self.info

    # ---------------------------------------------------------------------------------------------------
    def _footer(self, m, side, rail_edge, bus_edge, src, drn, gate):
        """Footer/header: source strips (even) to the rail, drain strips (odd) to the virtual-rail bus, the
        fingers joined by a poly bar on the rail side with contacts under the drain strips (which do not
        reach the rail), and a Via1/Via2 stack to the bias track on that bar."""
        cv = self.cv
        top = side == "top"
        e = m.top if top else m.bot
        s = 1 if top else -1
        for i, (x0, x1) in enumerate(m.strips):
            if i % 2 == 0:      # sources: across the bar zone into the rail
                cv.box("Metal1", x0, e, x1, rail_edge + (100 if top else -100))
            else:               # drains: from the far edge into the virtual-rail bus
                far = m.bot if top else m.top
                cv.box("Metal1", x0, far, x1, bus_edge + (-100 if top else 100))
        # poly bar: stems from the Activ to the bar, the bar across all fingers
        bar0, bar1 = sorted((e + s * 205, e + s * 505))
        for gx0, gx1 in m.fingers:
            cv.box("GatPoly", gx0, min(e, e + s * 505), gx1, max(e, e + s * 505))
        cv.box("GatPoly", m.fingers[0][0], bar0, m.fingers[-1][1], bar1)
        cy = e + s * 355
        self.tracks[gate] = cy
        used = 0
        for i in range(1, len(m.strips), 2):
            cx = snap(m.sx(i))
            cv.cbox("Cont", cx, cy, R["cnt"], R["cnt"])
            cv.box("Metal1", cx - 155, e + s * 200, cx + 155, e + s * 510)
            cv.via(1, cx, cy, gate, lo="p", hi="p", single=used > 0)
            cv.via(2, cx, cy, gate, lo="p", hi="h", single=used > 0)
            used += 1
        if not used:
            raise GalopError(f"{STAGE}: no room for a {gate} contact on {m.name} (generator bug)")

    def _col_lines(self, key, nin, nout, n_gate=True, p_gate=True, gate_over=0, out_strip=1):
        """The two Metal2 lines of an inverter-like column across the channel: the gate line from the NMOS
        pad (top) to the PMOS pad (bottom) over strip `gate_over`, the output line from the NMOS strip via
        (top) to the PMOS strip via (bottom) over strip `out_strip`."""
        cv = self.cv
        mn, mp = self.m[key]
        gx = snap(mn.sx(gate_over))
        if n_gate:
            cv.gate_pad(mn, "top", gx, nin)
        if p_gate:
            cv.gate_pad(mp, "bottom", gx, nin)
        cv.vwire("Metal2", gx, mn.top + 355 - 145, mp.bot - 355 + 145)
        ox = snap(mn.sx(out_strip))
        cv.strip_via(mn, out_strip, "top", nout, grow="via")
        cv.strip_via(mp, out_strip, "bot", nout, grow="via")
        cv.vwire("Metal2", ox, mn.top - 290, mp.bot + 290)
        return gx, ox

    def _core_columns(self, y_vn1, y_vp0):
        """Inverters A, B and the keeper: NMOS hung from the channel edge, sources (left strips) down into
        vn, PMOS standing on it, sources up into vp; gate pads over the source strips on the channel side."""
        cv, n = self.cv, self.net
        self.m = getattr(self, "m", {})
        for key in ("A", "B", "K1", "K2"):
            x, nn, pn = self.col[key]
            mn = self.place(nn, x, top=self.ntop)
            mp = self.place(pn, x, self.pbot)
            self.m[key] = (mn, mp)
            cv.strip_ext(mn, 0, y_vn1 - 100)
            cv.strip_ext(mp, 0, y_vp0 + 100)
            if n(nn, "g") != n(pn, "g") or n(nn, "d") != n(pn, "d"):
                raise GalopError(f"{TEMPLATE}: {nn}/{pn} are not an inverter pair (gate/drain differ)")
            g, o = self._col_lines(key, n(nn, "g"), n(nn, "d"))
            self.lines[(key, "in")] = (g, n(nn, "g"))
            self.lines[(key, "out")] = (o, n(nn, "d"))
        self.lines["op_tap"] = self.lines[("B", "out")][0]

    def _local_buses(self):
        """Local vss and vdd buses (Metal1) of the taps, dummies and clamps, from the dummies over MSN's
        right part to the right ring sides they join: the stage's timing current stays on vn/vp, these only
        carry the taps' and dummies' own current."""
        cv = self.cv
        P = self.P
        x0 = self.col["D2"][0] + 480
        lb0, lb1 = self.lbus_y
        vb0, vb1 = self.vbus_p
        cv.box("Metal1", x0, lb0, P + 180, lb1)
        cv.box("Metal1", x0, vb0, P + 180, vb1)
        self.lbus = (x0, lb0, lb1)

    def _dummy_columns(self):
        """The dummies on `on`, drawn mirrored against the core columns: output (onx, onx2) on the left
        strip, source and gate pad on the right, so K2's output line (op) has a quiet neighbour (onx2) and
        not an `on` line (op and on switch in opposite directions: their coupling counts twice). Their
        sources join the local vss/vdd buses (their current is not the stage's: not vn/vp)."""
        cv, n = self.cv, self.net
        for key in ("D2", "D1"):
            x, nn, pn = self.col[key]
            mn = self.place(nn, x, top=self.ntop)
            mp = self.place(pn, x, self.pbot)
            self.m[key] = (mn, mp)
            g, o = self._col_lines(key, n(nn, "g"), n(nn, "d"), gate_over=1, out_strip=0)
            self.lines[(key, "in")] = (g, n(nn, "g"))
            self.lines[(key, "out")] = (o, n(nn, "d"))
            cv.strip_ext(mn, 1, self.lbus_y[1] - 100)
            cv.strip_ext(mp, 1, self.vbus_p[0] + 100)

    def _tg_columns(self):
        """Transmission gates: plate node (left strips) on one Metal2 line from the PMOS down through the
        channel and the NMOS to its clamp, output node (right strips) on the other; gate pads on the far
        sides over the output strips: k<j> below the NMOS, kb<j> above the PMOS."""
        cv, n = self.cv, self.net
        self.tg = {}
        for key in ("TA0", "TB0", "TA1", "TB1"):
            x, nn, pn = self.col[key]
            mn = self.place(nn, x, top=self.ntop)
            mp = self.place(pn, x, self.pbot)
            self.m[key] = (mn, mp)
            if n(nn, "d") != n(pn, "d") or n(nn, "s") != n(pn, "s"):
                raise GalopError(f"{TEMPLATE}: {nn}/{pn} are not a transmission gate (drain/source differ)")
            out, plate = n(nn, "d"), n(nn, "s")
            ox = snap(mn.sx(1))
            px = snap(mn.sx(0))
            cv.strip_via(mn, 1, "top", out, grow="via")
            cv.strip_via(mp, 1, "bot", out, grow="via")
            cv.vwire("Metal2", ox, mn.top - 290, mp.bot + 290)
            cv.strip_via(mn, 0, "top", plate, grow="via")
            cv.strip_via(mp, 0, "bot", plate, grow="via")
            gn = cv.gate_pad(mn, "bottom", ox, n(nn, "g"))
            gp = cv.gate_pad(mp, "top", ox, n(pn, "g"))
            self.lines[(key, "out")] = (ox, out)
            self.tg[key] = dict(plate=plate, px=px, mn=mn, mp=mp, gn=gn, gp=gp, kn=n(nn, "g"), kp=n(pn, "g"))

    def _tap_columns(self, lbus1, lbus0):
        """The first tap inverter on op and the late input's inverter: sources on the local vss/vdd buses
        (which join the right ring side), outputs (opx, lated) on Metal2 lines that also run on down to the
        window gate's NMOS and up to its PMOS."""
        cv, n = self.cv, self.net
        P = self.P
        for key in ("T1", "T3"):
            x, nn, pn = self.col[key]
            mn = self.place(nn, x, top=self.ntop)
            mp = self.place(pn, x, self.pbot)
            self.m[key] = (mn, mp)
            cv.strip_ext(mn, 0, lbus1 - 100)
            g, o = self._col_lines(key, n(nn, "g"), n(nn, "d"))
            self.lines[(key, "in")] = (g, n(nn, "g"))
            self.lines[(key, "out")] = (o, n(nn, "d"))
        self.lines["late_in"] = self.lines[("T3", "in")][0]

    def _channel(self):
        """Metal3 tracks of the channel with a Via2 where a net's track meets its column lines."""
        cv = self.cv
        ch = self.ch
        P = self.P
        L = self.lines
        a_x = L[("A", "in")][0]
        ab_x = L[("B", "in")][0]
        # a and ab: from the left edge to their gates (the previous stage's op/on arrive here by abutment)
        cv.hwire("Metal3", ch["T1"], -100, a_x + 145)
        cv.via(2, a_x, ch["T1"], "a", lo="v", hi="h")
        cv.hwire("Metal3", ch["T2"], -100, ab_x + 145)
        cv.via(2, ab_x, ch["T2"], "ab", lo="v", hi="h")
        # op on the op track from B's output to the right edge; on on the on track from the first on line
        # right of ab's end to the right edge, and on its core part (A's and K1's outputs) on T3
        op_l = sorted(x for (x, net) in (v for k, v in L.items() if isinstance(k, tuple)) if net == "op")
        on_l = sorted(x for (x, net) in (v for k, v in L.items() if isinstance(k, tuple)) if net == "on")
        cv.hwire("Metal3", ch["T1"], op_l[0] - 145, P + 100)
        for x in op_l:
            cv.via(2, x, ch["T1"], "op", lo="v", hi="h")
        on_right = [x for x in on_l if x > ab_x + 145 + 210 + 145]
        on_left = [x for x in on_l if x <= ab_x + 145 + 210 + 145]
        cv.hwire("Metal3", ch["T2"], on_right[0] - 145, P + 100)
        for x in on_right:
            cv.via(2, x, ch["T2"], "on", lo="v", hi="h")
        if on_left:
            cv.hwire("Metal3", ch["T3"], on_left[0] - 145, on_right[0] + 145)
            for x in on_left + [on_right[0]]:
                cv.via(2, x, ch["T3"], "on", lo="v", hi="h")

    def _clamps_and_buffer(self, lbus0, y_kb0, y_kb1):
        """Clamps hung from the local vss bus under their switches (plate line straight down to the clamp's
        drain), gate pads below them on the kb tracks; the tap buffer's NMOS hung beside them under the first
        tap, its gate reached by that tap's output line."""
        cv, n = self.cv, self.net
        ctop = lbus0 - GAP
        self.kbn = {}
        for key, cl in (("TA0", "MZA0"), ("TB0", "MZB0"), ("TA1", "MZA1"), ("TB1", "MZB1")):
            t = self.tg[key]
            x = self.col[key][0]
            m = self.place(cl, x, top=ctop)
            if n(cl, "d") != t["plate"]:
                raise GalopError(f"{TEMPLATE}: clamp {cl} does not hang on {t['plate']}")
            cv.strip_ext(m, 1, lbus0 + 100)                 # source up into the local vss bus
            cv.strip_via(m, 0, "top", t["plate"], grow="left")     # its Metal1 widens away from the gate
            # the plate line: clamp drain -> switch NMOS -> channel -> switch PMOS
            cv.vwire("Metal2", t["px"], m.top - 290, t["mp"].bot + 290)
            # gate pad below, over the source strip (it leaves upwards)
            g = cv.gate_pad(m, "bottom", snap(m.sx(1)), n(cl, "g"))
            # the pad's Metal1 (0.31 x 0.31 below the clamp) may sit over MSN's right end: clear of vn
            vx0, vy0, vx1, vy1 = self.vn_box
            px0, py0, px1, py1 = g[0] - 155, m.bot - 510, g[0] + 155, m.bot - 200
            if px0 < vx1 + 220 and px1 > vx0 - 220 and py0 < vy1 + 220 and py1 > vy0 - 220:
                raise GalopError(f"{STAGE}: clamp {cl}'s gate pad would touch vn with these sizes (generator)")
            self.kbn.setdefault(n(cl, "g"), []).append(g)
            t["clamp"] = m
        # the tap buffer's NMOS (opx -> opd) under the first tap: source up into the bus, gate pad below it
        # over the source strip, where the tap's output line (opx) comes down
        x1 = self.col["T1"][0]
        mb = self.place("MBN2", x1, top=ctop)
        cv.strip_ext(mb, 1, lbus0 + 100)
        ox = self.lines[("T1", "out")][0]
        if ox != snap(mb.sx(1)):
            raise GalopError(f"{TEMPLATE}: MBN2 and MBN1 differ in length; the floorplan aligns them")
        g = cv.gate_pad(mb, "bottom", ox, n("MBN2", "g"))
        mn1 = self.m["T1"][0]
        cv.vwire("Metal2", ox, g[1] - 145, mn1.top - 290)
        dx, dy = cv.strip_via(mb, 0, "bot", n("MBN2", "d"), grow="via")
        self.bn2 = (mb, dx, dy)
        # through kb tracks on this side: the clamp pads of kb<j>
        kbs = sorted(self.kbn)
        ys = {kbs[0]: y_kb0, kbs[1]: y_kb1}
        for net, pads in self.kbn.items():
            for (px, py) in pads:
                if py != ys[net]:
                    self.stub(px, py, ys[net])
                    cv.via(2, px, ys[net], net, lo="v", hi="h")
                else:
                    cv.via(2, px, py, net, lo="p", hi="h")
            self.tracks[net + "_n"] = ys[net]
        self.y_kb = ys

    def _window_gate(self, y_nand, y_loc0):
        """The window gate NAND3 and the tap buffer: NMOS stack standing on the vss rail right of MSN (the
        series nodes joined by Metal1 at the bottom), PMOS standing on the local vdd bus above the switches;
        local Metal3 tracks on each side and Metal4 verticals for the nets both sides need (opd, edge, mask)."""
        cv, n = self.cv, self.net
        P = self.P
        # x: right of MSN, with its four Metal2 stubs (edge, opd, lated, mask, up to their local tracks) one
        # Metal2 pitch from any other net's line in the same height range: the tap buffer's drain stub (opd),
        # the first tap's output (opx, down to the buffer's gate), the late inverter's output (lated)
        loc = {"edge": y_loc0, "opd": y_loc0 + LTRK, "lated": y_loc0 + 2 * LTRK, "mask": y_loc0 + 3 * LTRK}
        wa, ha, _ = self.geom("MNM1")
        pitch = wa + R["act_space"]
        mb, bdx, bdy = self.bn2
        big = self.ntop
        blockers = [(bdx, loc["opd"] - 145, bdy + 145, n("MBN2", "d")),
                    (self.lines[("T1", "out")][0], mb.bot - 355 - 145, big, n("MBN1", "d")),
                    (self.lines[("T3", "out")][0], loc["lated"] - 145, big, n("MBN3", "d"))]
        y_pad = y_nand + ha + 355
        x = snap(self.msn.act[2] + R["act_space"] + 300)
        while True:
            stubs = [(x + 150, n("MNM1", "d")), (x + wa - 150, n("MNM1", "g")),
                     (x + pitch + wa - 150, n("MNM2", "g")), (x + 2 * pitch + wa - 150, n("MNM3", "g"))]
            ok = True
            for sx_, net in stubs:
                y0, y1 = y_pad - 145 - 500, loc[net] + 145
                for bx, by0, by1, bnet in blockers:
                    if bnet != net and abs(sx_ - bx) < 410 and y0 < by1 + 210 and by0 < y1 + 210:
                        ok = False
            if ok:
                break
            x += 10
            if x + 2 * pitch + wa > P - XE:
                raise GalopError(f"{STAGE}: the window gate's NMOS stack does not fit right of MSN (generator)")
        m1 = self.place("MNM1", x, y_nand)
        m2 = self.place("MNM2", x + pitch, y_nand)
        m3 = self.place("MNM3", x + 2 * pitch, y_nand)
        # series check: MNM1 d=edge s=xm1; MNM2 d=xm1 s=xm2; MNM3 d=xm2 s=vss
        if not (n("MNM1", "s") == n("MNM2", "d") and n("MNM2", "s") == n("MNM3", "d")):
            raise GalopError(f"{TEMPLATE}: MNM1-MNM3 are not a series stack in that order")
        for a, b in ((m1, m2), (m2, m3)):
            cv.box("Metal1", a.strips[1][0], a.bot, b.strips[0][1], a.bot + 300)
        cv.strip_ext(m3, 1, RAIL - 100)
        self.loc_n = loc
        # stubs up from the stack to the local tracks
        ex, ey = cv.strip_via(m1, 0, "top", n("MNM1", "d"), grow="via")
        stubs = [(ex, ey, n("MNM1", "d"))]
        for m, name, over in ((m1, "MNM1", 1), (m2, "MNM2", 1), (m3, "MNM3", 1)):
            gx, gy = cv.gate_pad(m, "top", snap(m.sx(over)), n(name, "g"))
            stubs.append((gx, gy, n(name, "g")))
        spans = {}
        for sx, sy, net in stubs:
            if net not in loc:
                raise GalopError(f"{TEMPLATE}: window-gate net {net} has no local track in the floorplan")
            cv.vwire("Metal2", sx, sy - 145, loc[net] + 145)
            cv.via(2, sx, loc[net], net, lo="v", hi="h")
            spans.setdefault(net, []).append(sx)
        # the tap buffer's drain (opd) comes down to the opd track; late's inverter output (lated) too
        mb, dx, dy = self.bn2
        cv.vwire("Metal2", dx, loc["opd"] - 145, dy + 145)
        cv.via(2, dx, loc["opd"], "opd", lo="v", hi="h")
        spans["opd"].append(dx)
        lx = self.lines[("T3", "out")][0]
        mn3 = self.m["T3"][0]
        cv.vwire("Metal2", lx, loc["lated"] - 145, mn3.top - 290)
        cv.via(2, lx, loc["lated"], "lated", lo="v", hi="h")
        spans["lated"].append(lx)
        self.loc_spans_n = spans
        # --- PMOS side: local vdd bus above the switches' kb pads, joined to the n+ ring's right side
        vb0, vb1 = self.vbus_p
        for key in ("T1", "T3"):
            cv.strip_ext(self.m[key][1], 0, vb0 + 100)
        ybot = vb1 + PAD_OUT
        # PMOS side of the window gate, standing on the local vdd bus: MBP2 (opx -> opd) over the first tap
        # and MPM3 (lated) over the late tap, their gate pads below them on the taps' output lines; MPM1
        # (opd) and MPM2 (mask) over the bit-1 switches; sources down into the bus
        place_p = [("MBP2", "T1", "below"), ("MPM3", "T3", "below"), ("MPM1", "TB1", "above"),
                   ("MPM2", "TA1", "above")]
        pm = {}
        for name, key, gside in place_p:
            m = self.place(name, self.col[key][0], ybot)
            pm[name] = m
            cv.strip_ext(m, 0, vb1 - 100)
            if gside == "below":
                lx = self.lines[(key, "out")][0]
                if lx != snap(m.sx(1)):
                    raise GalopError(f"{TEMPLATE}: {name} and the tap under it differ in length")
                g = cv.gate_pad(m, "bottom", lx, n(name, "g"))
                mtap = self.m[key][1]
                cv.vwire("Metal2", lx, mtap.bot + 290, g[1] + 145)
        top_dev = max(m.top for m in pm.values()) + 510 + 300
        locp = {"edge": top_dev, "opd": top_dev + LTRK, "mask": top_dev + 2 * LTRK}
        self.loc_p = locp
        spans_p = {}
        for name, m in pm.items():
            dnet = n(name, "d")
            sx, sy = cv.strip_via(m, 1, "top", dnet, grow="via")
            cv.vwire("Metal2", sx, sy - 145, locp[dnet] + 145)
            cv.via(2, sx, locp[dnet], dnet, lo="v", hi="h")
            spans_p.setdefault(dnet, []).append(sx)
        for name in ("MPM1", "MPM2"):
            m = pm[name]
            gnet = n(name, "g")
            gx, gy = cv.gate_pad(m, "top", snap(m.sx(0)), gnet)
            cv.vwire("Metal2", gx, gy - 145, locp[gnet] + 145)
            cv.via(2, gx, locp[gnet], gnet, lo="v", hi="h")
            spans_p.setdefault(gnet, []).append(gx)
        self.loc_spans_p = spans_p
        self.pm = pm
        # the kb tracks on the PMOS side: the switch PMOS pads
        self.kbp = {}
        for t in self.tg.values():
            self.kbp.setdefault(t["kp"], []).append(t["gp"])
        self.kn = {}
        for t in self.tg.values():
            self.kn.setdefault(t["kn"], []).append(t["gn"])

    def _through_tracks(self):
        """Metal3 tracks through the cell at fixed heights (abutted cells join them): vbn, vbp (drawn with the
        footers), k0/k1 under the switches, kb0/kb1 on both sides, mask on the PMOS side."""
        cv = self.cv
        P = self.P

        def track(net, y, pads, key=None):
            cv.hwire("Metal3", y, -100, P + 100)
            for (px, py) in pads:
                if py != y:
                    self.stub(px, py, y)
                    cv.via(2, px, y, net, lo="v", hi="h")
                else:
                    cv.via(2, px, py, net, lo="p", hi="h")
            self.tracks[key or net] = y

        for net in ("vbn", "vbp"):
            cv.hwire("Metal3", self.tracks[net], -100, P + 100)
        # k tracks at the highest switch pad of each code bit (the larger switch's pad lies lower)
        ks = sorted(self.kn, key=lambda k: -max(p[1] for p in self.kn[k]))
        y = None
        for k in ks:
            yk = max(p[1] for p in self.kn[k])
            if y is not None:
                yk = min(yk, y - TRK)
            track(k, yk, self.kn[k])
            y = yk
        kbs = sorted(self.kbp, key=lambda k: min(p[1] for p in self.kbp[k]))
        y = None
        for k in kbs:
            yk = min(p[1] for p in self.kbp[k])
            if y is not None:
                yk = max(yk, y + TRK)
            track(k, yk, self.kbp[k])
            y = yk
        for k, yk in self.y_kb.items():
            cv.hwire("Metal3", yk, -100, P + 100)
        cv.hwire("Metal3", self.loc_p["mask"], -100, P + 100)
        self.tracks["mask"] = self.loc_p["mask"]
        # local tracks: each spans its own stubs and its Metal4 vertical (placed in _m4)

    def _caps(self):
        """MIM caps over the devices: two columns (bank A on on, bank B on op), bit 0 at the bottom, bit 1's
        two units above it (their top plates merged); bottom plates one Metal5 sheet on vss; each top plate's
        TopMetal1 reaches a TopVia1 on a Metal5 island in a lane below (bit 0) or above (bit 1) the array;
        the islands drop to Metal4 routes from the switch plate lines."""
        cv, n = self.cv, self.net
        P = self.P
        caps = {}
        for c in self.sub.devs:
            if c.kind == "cmim":
                caps[c.name] = c
        need = ("CA0", "CB0", "CA1", "CB1")
        for c in need:
            if c not in caps:
                raise GalopError(f"{TEMPLATE}: cap {c} not found (the floorplan draws CA0, CB0, CA1, CB1)")
        cw, cl = caps["CA0"].w, caps["CA0"].l
        for c in need:
            if (caps[c].w, caps[c].l) != (cw, cl):
                raise GalopError(f"{TEMPLATE}: cap units of different sizes ({c}); the array assumes one unit")
        tm_in = templates.geometry("cmim", dict(w=templates.um(cw), l=templates.um(cl)))
        mim0 = tm_in["MIM.drawing"][0]
        tm0 = tm_in["TopMetal1.drawing"][0]
        tm_l, tm_r = tm0[0] - mim0[0], tm0[2] - mim0[0]        # the plate's TopMetal1 span, from the MIM's left
        # the PCell insets its TopMetal1 into big MIMs (0.36 um at 4.5 um) and lets it overhang small ones
        # (0.06 um at 2.4 um): MIM gaps between different nets are TM1.b minus both insets (>= MIM.b)
        inset = min(tm0[0] - mim0[0], mim0[2] - tm0[2], tm0[1] - mim0[1], mim0[3] - tm0[3])
        gap_net = max(600, R["tm1_space"] - 2 * inset)
        # islands: a 1.64 um TopMetal1 pad over each TopVia1 must lie inside its plate's TopMetal1 span (a pad
        # sticking out of the plate by less than 1.64 um leaves a TM1.a sliver); bank B's islands must also
        # stay left of the window gate's Metal4 verticals (self.m4_xs, right of the cell)
        self.m4_xs = [P - M4_RIGHT - 150 - i * 420 for i in range(5)]
        m4_lim = min(self.m4_xs) - 100 - 210 - 190
        xl = MIM_EDGE
        xr = min(P - MIM_EDGE - cw, m4_lim - 820 - tm_l)
        if xl + P - xr - cw < gap_net:
            raise GalopError(f"{STAGE}: neighbouring stages' cap top plates closer than TM1.b (generator)")
        if xr - (xl + cw) < gap_net or xr + tm_l + 820 > xr + tm_r - 820:
            raise GalopError(f"{STAGE}: pitch {P} nm too small for two cap columns of {cw} nm units (generator)")
        # the plate lines' stacks: on each switch's plate line in the local vss bus (no Metal3 track there)
        _, lb0, lb1 = self.lbus
        ys = snap((lb0 + lb1) // 2)
        stack = {}
        for key, t in self.tg.items():
            cv.via(2, t["px"], ys, t["plate"], lo="v", hi="p")
            cv.via(3, t["px"], ys, t["plate"], lo="p", hi="p")
            stack[t["plate"]] = t["px"]
        # array rows: bit 0 units, then bit 1 units (m of them, same net, plates merged)
        y_isl_lo = ys
        y1 = y_isl_lo + 310 + 210 + 600
        rows = []
        y = y1
        m1 = caps["CA1"].m
        if caps["CB1"].m != m1 or caps["CA0"].m != 1 or caps["CB0"].m != 1:
            raise GalopError(f"{TEMPLATE}: the array draws bit 0 = 1 unit and bit 1 = m units per bank")
        rows.append(("CA0", "CB0", y))
        y += cl + gap_net                  # TM1.b between different nets
        for i in range(m1):
            rows.append(("CA1", "CB1", y))
            y += cl + 600                  # MIM.b within one net (plates merged)
        ytop_mim = y - 600
        y_isl_hi = ytop_mim + 600 + 210 + 310
        if y_isl_hi + 820 > self.H:
            raise GalopError(f"{STAGE}: the cap array ({ytop_mim} nm) does not fit under the cell top")
        drawn = {}
        for ca, cb, yy in rows:
            for c, xx in ((ca, xl), (cb, xr)):
                g = cv.cap(cw, cl, xx, yy)
                drawn.setdefault(c, []).append(g)
        # Metal5 bottom plates (vss): one polygon per column, each joined to the vss rail by a Metal5 strip
        # below the array (never one polygon over both columns, so no plate merges with a neighbour's)
        plate = {side: (x0 - 600, y1 - 600, x0 + cw + 600, ytop_mim + 600) for side, x0 in (("L", xl), ("R", xr))}
        # the units' own plates (the PCell's Metal5, 0.6 um around each MIM) joined by Metal5 in the gaps
        # between rows only: a Metal5 shape of this cell over a MIM makes klayout-pex's deck see two bottom
        # plates per cap ("btmmetal is 2") and drop every cap_cmim (the kit's deck does not mind)
        for x0 in (xl, xr):
            for (_, _, ya), (_, _, yb) in zip(rows, rows[1:]):
                if yb - (ya + cl) > 100:
                    cv.box("Metal5", x0 - 600, ya + cl + 50, x0 + cw + 600, yb - 50)
        # merged top plates of bit 1
        for c in ("CA1", "CB1"):
            gs = drawn[c]
            for a, b in zip(gs, gs[1:]):
                cv.box("TopMetal1", a["tm"][0], a["tm"][1], a["tm"][2], b["tm"][3])
        # islands and straps. Plate-line stacks left to right: xa0, xb0, xa1, xb1 (the switch columns).
        # Bank A's islands sit left under/over the left column (Metal4 runs left along the stack row / the
        # upper lane); xb1 goes straight up; xb0 drops under the stack row and comes up between the xa1 and
        # xb1 verticals (Metal4: 0.2 um lines, 0.38 um via pads, Mn.b 0.21 um)
        xa0, xb0, xa1, xb1 = (n("MKNA0", "s"), n("MKNB0", "s"), n("MKNA1", "s"), n("MKNB1", "s"))
        def isl_x(col_x, want, hi_lim=None):
            lo, hi = col_x + tm_l + 820, col_x + tm_r - 820
            if hi_lim is not None:
                hi = min(hi, hi_lim)
            return snap(min(max(want, lo), hi))

        yj = ys - 900
        isl = {xa0: (isl_x(xl, stack[xa0]), y_isl_lo, drawn["CA0"][0]),
               xb0: (isl_x(xr, stack[xb0], m4_lim), yj, drawn["CB0"][0]),
               xa1: (isl_x(xl, stack[xa1]), y_isl_hi, drawn["CA1"][-1]),
               xb1: (isl_x(xr, stack[xb1], m4_lim), y_isl_hi, drawn["CB1"][-1])}
        # the two upper-lane Metal4 runs (xa1 left, xb1 right of their stacks) must not meet
        if isl[xb1][0] < stack[xb1] and isl[xb1][0] - 190 - 210 < stack[xa1] + 100:
            raise GalopError(f"{STAGE}: the bit-1 Metal4 routes to the cap islands collide (generator floorplan)")
        for c, net in (("CA0", "xa0"), ("CB0", "xb0"), ("CA1", "xa1"), ("CB1", "xb1")):
            if caps[c].nets[0] not in isl:
                raise GalopError(f"{TEMPLATE}: cap {c}'s top plate {caps[c].nets[0]} is no switch plate node")
            if caps[c].nets[1] != "vss":
                raise GalopError(f"{TEMPLATE}: cap {c}'s bottom plate is not vss (the sheet is vss)")
        for net, (ix, iy, g) in isl.items():
            cv.via(4, ix, iy, net, lo="p", hi="p")
            cv.via(5, ix, iy, net)
            tm = g["tm"]
            if iy < tm[1]:
                cv.box("TopMetal1", ix - 820, iy - 820, ix + 820, tm[1] + 200)
            else:
                cv.box("TopMetal1", ix - 820, tm[3] - 200, ix + 820, iy + 820)
        # Metal4 routes: stack on the plate line -> island
        sx = stack
        # (runs along a lane are as wide as the 0.38 um via pads at their ends: no notch between a pad and
        # a run that turns next to it)
        cv.hwire("Metal4", ys, min(isl[xa0][0], sx[xa0]) - 190, max(isl[xa0][0], sx[xa0]) + 190, w=380)
        cv.vwire("Metal4", sx[xb0], yj, ys)                                 # xb0: down, then along
        cv.hwire("Metal4", yj, min(sx[xb0], isl[xb0][0]) - 190, max(sx[xb0], isl[xb0][0]) + 190, w=380)
        for net in (xa1, xb1):                                              # bit 1: up, then along
            cv.vwire("Metal4", sx[net], ys, y_isl_hi)
            cv.hwire("Metal4", y_isl_hi, min(isl[net][0], sx[net]) - 190, max(isl[net][0], sx[net]) + 190,
                     w=380)
        # the plates to vss: a Metal5 strip from each column's plate down to a via stack on the vss rail,
        # beside its bit-0 island (>= 0.3 um from it)
        strips = {"L": (plate["L"][0] + 100, isl[xa0][0] - 310 - 300),
                  "R": (isl[xb0][0] + 310 + 300, plate["R"][2] - 100)}
        for side, (xs0, xs1) in strips.items():
            if xs1 - xs0 < 800:
                raise GalopError(f"{STAGE}: no room for the {side} cap column's vss strip (generator)")
            cv.box("Metal5", xs0, 300, xs1, plate[side][1] + 100)
            for xv in range(xs0 + 300, xs1 - 200, 700):
                cv.via(2, xv, 550, "vss", lo="p", hi="p", single=False)
                cv.via(3, xv, 550, "vss", lo="p", hi="p", single=False)
                cv.via(4, xv, 550, "vss", lo="p", hi="p", single=False)
        sh = plate
        self.cap_info = dict(xl=xl, xr=xr, rows=rows, sheet=sh, islands=isl, ys=ys)
        self.m4_used_x = sorted(set([sx[xa0], sx[xb0], sx[xa1], sx[xb1], isl[xb0][0], isl[xb1][0]]))
        self.info["caps"] = {c: [g["mim"] for g in drawn[c]] for c in drawn}

    def _m4(self):
        """Metal4 verticals at the right: opd, edge, mask between the NMOS and PMOS local tracks, and the kb
        jumpers between the two sides' kb tracks. Local tracks are extended to them."""
        cv = self.cv
        P = self.P
        xs = self.m4_xs
        lim = max(self.m4_used_x) + 190 + 210 + 100
        if min(xs) < lim:
            raise GalopError(f"{STAGE}: no room for the Metal4 verticals right of the cap routes (generator)")
        pairs = [("edge", self.loc_n["edge"], self.loc_p["edge"]),
                 ("opd", self.loc_n["opd"], self.loc_p["opd"]),
                 ("mask", self.loc_n["mask"], self.loc_p["mask"])]
        kbs = sorted(self.kbn)
        for k in kbs:
            pairs.append((k, self.tracks[k + "_n"], self.tracks[k]))
        for (net, ya, yb), x in zip(pairs, xs):
            cv.vwire("Metal4", x, min(ya, yb) - 145, max(ya, yb) + 145)
            cv.via(3, x, ya, net, lo="h", hi="v")
            cv.via(3, x, yb, net, lo="h", hi="v")
            for side, spans, loc in (("n", self.loc_spans_n, self.loc_n), ("p", self.loc_spans_p, self.loc_p)):
                if net in spans:
                    self.track_run(loc[net], spans[net] + [x])
        # lated: local on the NMOS side only
        self.track_run(self.loc_n["lated"], self.loc_spans_n["lated"])
        self.m4_x = dict(zip([p[0] for p in pairs], xs))

    def _ports(self):
        cv = self.cv
        P = self.P
        ch = self.ch
        t = self.tracks
        cv.label("Metal3", "a", -100, ch["T1"] - 100, 300, ch["T1"] + 100)
        cv.label("Metal3", "ab", -100, ch["T2"] - 100, 300, ch["T2"] + 100)
        cv.label("Metal3", "op", P - 300, ch["T1"] - 100, P + 100, ch["T1"] + 100)
        cv.label("Metal3", "on", P - 300, ch["T2"] - 100, P + 100, ch["T2"] + 100)
        cv.label("Metal1", "vss", 300, 100, 1100, RAIL - 100)
        cv.label("Metal1", "vdd", 300, self.H - RAIL + 100, 1100, self.H - 100)
        for net in ("vbn", "vbp", "k0", "k1", "kb0", "kb1", "mask"):
            cv.label("Metal3", net, -100, t[net] - 100, 300, t[net] + 100)
        lx = self.lines["late_in"]
        cv.label("Metal2", "late", lx - 100, self.ch["T3"] - 200, lx + 100, self.ch["T3"] + 200)
        # internal nets named by a text on one of their shapes (no pin): the dummies' outputs onx/onx2 are
        # symmetric in the netlist, and the names resolve that for LVS; extraction keeps the names
        for key in ("D1", "D2", "T1"):
            x, net = self.lines[(key, "out")]
            cv.text("Metal2", net, x, self.ch["T3"])
        for key, t in self.tg.items():
            cv.text("Metal2", t["plate"], t["px"], self.ch["T3"])
        cv.text("Metal1", self.net("MSN", "d"), X0 + 200, self.y_vn[0] + BUS // 2)
        cv.text("Metal1", self.net("MSP", "d"), X0 + 200, self.y_vp[0] + BUS // 2)
        for net in ("opd", "lated"):
            cv.text("Metal3", net, min(self.loc_spans_n[net]), self.loc_n[net])
        ex = self.m4_x["edge"]
        ye = self.loc_p["edge"]
        cv.label("Metal3", "edge", ex - 300, ye - 100, ex + 145, ye + 100)
        self.info["edge_xy"] = (ex - 100, ye)


def build_stage(cv, text, **kw):
    st = Stage(cv, text, **kw)
    info = st.draw()
    return st, info


def build_chain(text_chain, out, n=stage_bench.N, **kw):
    """The chain: n stages abutted at the stage pitch; late tracks; ports; mask tied to vdd at the right end."""
    kdb = kit.db()
    top = Canvas.new(CHAIN)
    scv = Canvas(top.ly, top.ly.create_cell(STAGE), drop_via=kw.pop("open_via", None))
    st, info = build_stage(scv, text_chain, **kw)
    P, H = info["pitch"], info["height"]
    insts = re.findall(r"^XS(\d+) (.*) galop_pd_stage$", text_chain, re.M)
    if len(insts) != n:
        raise GalopError(f"cells/pd_stage/pd_chain.sp.j2: {len(insts)} stages, galop.stage_bench.N = {n}")
    ports = st.sub.ports
    conn = {}
    for k, rest in insts:
        conn[int(k)] = dict(zip(ports, rest.split()))
    for k in range(n):
        top.cell.insert(kdb.CellInstArray(scv.cell.cell_index(), kdb.Trans(k * P, 0)))
    # late: stage k's late input line -> the op line of the stage whose op it is, on the late track of
    # stage k's parity (two tracks: a track reaches two stages on, so neighbours alternate)
    op_of = {conn[k]["op"]: k for k in range(n)}
    for k in range(n):
        late = conn[k]["late"]
        if late not in op_of:
            raise GalopError(f"cells/pd_stage/pd_chain.sp.j2: stage {k}'s late input {late} is no stage's op")
        j = op_of[late]
        y = info["ch"]["TL0" if k % 2 == 0 else "TL1"]
        xa = k * P + info["late_x"]
        xb = j * P + info["op_tap_x"]
        top.hwire("Metal3", y, min(xa, xb) - 145, max(xa, xb) + 145)
        top.via(2, xa, y, late, lo="v", hi="h")
        top.via(2, xb, y, late, lo="v", hi="h")
        for net_port in ("op", "on"):
            y2 = info["ch"]["T1" if net_port == "op" else "T2"]
            top.label("Metal3", conn[k][net_port], (k + 1) * P - 700, y2 - 100, (k + 1) * P - 300, y2 + 100)
        ex, ey = info["edge_xy"]
        top.label("Metal3", conn[k]["edge"], k * P + ex - 200, ey - 100, k * P + ex, ey + 100)
    c0 = conn[0]
    top.label("Metal3", c0["a"], -100, info["ch"]["T1"] - 100, 300, info["ch"]["T1"] + 100)
    top.label("Metal3", c0["ab"], -100, info["ch"]["T2"] - 100, 300, info["ch"]["T2"] + 100)
    for net in ("vbn", "vbp", "k0", "k1", "kb0", "kb1"):
        y = info["tracks"][net]
        top.label("Metal3", c0[net], -100, y - 100, 300, y + 100)
    top.label("Metal1", c0["vss"], 300, 100, 1100, RAIL - 100)
    top.label("Metal1", c0["vdd"], 300, H - RAIL + 100, 1100, H - 100)
    # mask = vdd in the chain: one tie past the last stage (mask track -> Metal4 -> the vdd rail's Metal2)
    masks = {conn[k]["mask"] for k in range(n)}
    if masks != {c0["vdd"]}:
        raise GalopError("cells/pd_stage/pd_chain.sp.j2: the chain ties mask to vdd; this generator draws that tie")
    xe = n * P + 700
    ym = info["tracks"]["mask"]
    top.hwire("Metal3", ym, n * P, xe + 145)
    top.box("Metal2", n * P, H - RAIL + 70, xe + 300, H)
    top.vwire("Metal4", xe, ym - 145, H - 450 + 145)
    top.via(3, xe, ym, "vdd", lo="h", hi="v", single=False)
    top.stack(2, 3, xe, H - 450, "vdd", lo="h", hi="v")
    return top, st, info


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", choices=("stage", "chain"), default="chain")
    ap.add_argument("--out", help="GDS path (default build/gds/<cell>.gds)")
    ap.add_argument("--spacing-cut", action="store_true")
    ap.add_argument("--short", metavar="NETA,NETB")
    ap.add_argument("--resize", action="append", default=[], metavar="DEV=FACTOR")
    ap.add_argument("--drop-ring", choices=("nmos", "pmos"))
    ap.add_argument("--open-via", metavar="NET")
    a = ap.parse_args(argv)
    t0 = time.time()
    name = STAGE if a.cell == "stage" else CHAIN
    out = Path(a.out or BUILD / "gds" / f"{name}.gds")
    try:
        resize = {}
        for r in a.resize:
            if "=" not in r:
                raise GalopError(f"--resize {r}: use DEV=FACTOR, e.g. --resize MSN=0.5")
            k, v = r.split("=")
            resize[k] = float(v)
        short = tuple(a.short.split(",")) if a.short else None
        if short and len(short) != 2:
            raise GalopError(f"--short {a.short}: use NETA,NETB, e.g. --short vbn,vbp")
        kw = dict(resize=resize, drop_ring=a.drop_ring, spacing_cut=a.spacing_cut, short=short)
        if a.cell == "stage":
            text = cdl_stage()
            cv = Canvas.new(STAGE)
            cv.drop_via = a.open_via
            st, info = build_stage(cv, text, **kw)
            top = cv
        else:
            text = cdl_chain()
            top, st, info = build_chain(text, out, open_via=a.open_via, **kw)
            cv = st.cv
        if a.open_via and not cv.dropped:
            raise GalopError(f"--open-via {a.open_via}: no single via on net {a.open_via} in {STAGE}")
        export.write_gds(top.ly, top.cell, out)
        out.with_suffix(".cdl").write_text(text)
    except GalopError as e:
        print(f"error: {e}")
        return 1
    P, H = info["pitch"], info["height"]
    w = (stage_bench.N * P if a.cell == "chain" else P) / 1000
    print(f"layout: {name} -> {out} ({w:.2f} x {H / 1000:.2f} um; stage pitch {P / 1000:.2f} um, "
          f"stage {P / 1000:.2f} x {H / 1000:.2f} um = {P * H / 1e6:.0f} um2) [{time.time() - t0:.1f} s]")
    return 0


if __name__ == "__main__":
    sys.exit(main())
