"""Layout of the pseudo-differential delay stage galop_pd_stage (cells/pd_stage/pd_stage.sp.j2) and of the
sizing chain galop_pd_chain (pd_chain.sp.j2: N stages abutted in one row), drawn by hand in klayout.db with
the kit's SG13_dev PCells (issue 14: "a delay stage designed with its layout").

The device list, nets and sizes are read from the LVS CDL (galop.stage_bench.stage_netlist(sim=False), i.e.
galop.sizing.PD_SIZES): every width, length and finger count below comes from it and every coordinate is
computed from the kit PCells' geometry, so a change in PD_SIZES re-draws the cell. What is fixed here is
the floorplan: which device sits where and why (comments at each placement), the rule values of
galop.layout.kit.R, and the names of the devices and ports of the template (a template whose devices or
nets no longer fit this floorplan is a one-line error naming the device).

What the floorplan optimises: the wiring capacitance of the timing nets op and on (ss/85 C, code 63: about
1.1 ps per fF on either of them; their capacitance is the whole extracted/schematic gap). Magic charges
same-layer neighbours 1/s (Metal2 at 0.31 um: 0.15 fF/um per side) and almost nothing between lines on
different layers, so:
  * op's vertical lines are Metal2 and on's are Metal4 (a column's other line takes the other layer): no op
    line has an on line beside it on its own layer; op's horizontal track is Metal3, on's is Metal5;
  * columns are mirrored so that same-net drain strips face each other (A|K1 on, B|K2 op, TA0|TA1 on,
    TB0|TB1 op), and each such pair shares ONE line between its two strips (four lines fewer);
  * no MIM plate (Metal5, vss) over the channel: the caps sit in the upper region (Metal4 under Metal5 is
    0.09 fF/um);
  * the rings' sides in the channel are Activ only (one contact mid-cell for LU.d): no vss/vdd Metal1 under
    the lines and tracks;
  * the late wire (opx<k+2> -> lated<k>, two stage pitches) runs on Metal5 in the lower region, far from
    op/on; the window gate's cross-channel nets are Metal4 jumpers in a lane at the right, at least
    ON_CLEAR from any on line.

Floorplan, bottom to top (x: stage pitch, the cell abuts its neighbours; y: the numbers are computed):
  vss rail (Metal1 + Metal2, 1.2 um, the p+ ring's bottom side inside it)
  vbn: the footer MSN's poly bar and contacts, the vbn Metal3 track
  MSN (footer) beside vss; right of it the window gate's NMOS stack on the rail, its local Metal3 tracks
    (edge, opd, lated, mask), the two Metal5 late tracks (drawn by the chain), the kb tracks of the clamps
  vn: Metal1 + Metal2 bus straight above MSN; the local vss bus (taps, dummy, clamps) right of the core,
    the clamps and the tap buffer's NMOS hung from it
  NMOS row: ten one-finger columns, each NMOS under its PMOS on the same x:
    A | K1 | B | K2 | TA0 | TA1 | D1 | TB0 | TB1 | T1  (inverters, keeper, switches of bank A (on), on's dummy,
    switches of bank B (op), the first tap on op); the switches' code gates k below them on Metal3 tracks
  channel (p+ ring top side, well edge, n+ ring bottom side): each column's two lines cross it, one on
    Metal2 (op-type: op, a, plates of bank A, onx) and one on Metal4 (on-type: on, ab, plates of bank B, opx);
    op (and a) on a Metal3 track low in the channel, on (and ab) on Metal5 tracks high in it (on's part from
    A and K1 on a short second Metal5 track: ab runs on the main one to B's gate)
  PMOS row; kb tracks above the switches; the local vdd bus (its middle: the plate-line via stacks) with the
    window gate's PMOS and the tap buffer's PMOS standing on it, their local tracks above; vp bus and the
    header MSP over the core; vdd rail
  MIM caps (cap_cmim, Metal5 bottom plates on vss, TopMetal1 top plates) in two columns over the upper
    region only (bank A left, bank B right), bit 0 at the bottom, bit 1 above; top-plate islands in a lane
    below (bit 0) and above (bit 1) the array; the plates' vss comes up a Metal4 strap from the local vss bus.
  Metal4 jumpers in the right lane join the window gate's lower and upper halves (edge, opd, lated, mask,
  kb0, kb1) and carry that vss strap.
Measured (PD_SIZES of 17 Dec: inverters 3/6, keeper 1/2, footers 32/64 in 8 fingers, MIM 3.2 um): pitch 12.38 um,
height 31.41 um, 389 um2 (the previous floorplan with the late inverter and its dummy: 13.23 x 30.50 um).
Wiring of a middle stage of the 16-stage chain, Magic flat RC (galop.stage_pex, sums of the C lines): op 7.2 fF,
on 8.8 fF (previous floorplan: 18.4 / 14.9 fF), opx (with the late wire) 12.8 fF, edge 9.0 fF; ss/85 C, code 63:
93.6 ps extracted against 74.9 ps in the schematic, 75.5 ps with op/on's capacitors removed (docs/stage.md).
About 4 fF of each of op and on is the kit PCell's own geometry as Magic sees it (a drain strip 0.35 um from its
source strip, its gate's poly beside it); the rest is lines, tracks and via stacks.
Ports: a, ab enter on the left edge on the op and on tracks' heights, op, on leave on the right edge, so
stage k's op/on touch stage k+1's a/ab by abutment. vdd, vss, vbn, vbp, k0, k1, kb0, kb1, mask run through
at fixed heights. lated (Metal4, the lated jumper) and opx (Metal2, the first tap's output extended down)
are reached by the chain's late tracks; edge is on the upper edge track.

No fault options: the CI's planted faults (issue 15's spacing at and below M2.b, a short, half width, 10 nm
narrower, one finger fewer, an open via, a missing or uncontacted guard ring) are patches applied to a copy of
this file (tests/faults/pd_*.patch, galop/faults.py).
Run: python cells/pd_stage/layout.py [--cell stage|chain] [--out build/gds/galop_pd_chain.gds]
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
from galop.layout.hand import MX_W, Canvas, snap  # noqa: E402
from galop.layout.kit import R  # noqa: E402
from galop.layout.rowcell import parse_cdl  # noqa: E402

STAGE = "galop_pd_stage"
CHAIN = "galop_pd_chain"
TEMPLATE = "cells/pd_stage/pd_stage.sp.j2"


def deck_rule(key: str) -> int:
    """A rule value of the kit's DRC deck in nm, read where the deck reads it: run_drc.py passes
    sg13g2_tech_mod.json and the deck (ihp-sg13g2.drc get_drc_values) merges rule_decks/
    sg13g2_tech_default.json over it (the default file's value wins). The planted spacing faults
    (tests/faults/pd_spacing*.patch) use it so that "10 nm below the rule" is the kit's rule, not a typed number."""
    import json
    k = kit.klayout_dir()
    files = [k / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json",
             k / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"]
    rules = {}
    for f in files:
        if f.is_file():
            rules.update(json.loads(f.read_text()).get("drc_rules", {}))
    if key not in rules:
        raise GalopError(f"{files[-1]}: no DRC rule {key}; check the kit's DRC rule files")
    return int(round(float(rules[key]) * 1000))


# ---- floorplan constants (nm); each is a rule value or a reason ------------------------------------------
RAIL = 1200          # supply rails: >= 1 um (brief); the 0.36 um tap ring sits inside with room for Via1
BUS = 1000           # vn / vp virtual rails: 1 um wide (their resistance cost ~12 % in the old line)
LBUS = 700           # local vss/vdd bus of the taps and clamps (quiet: only tap and clamp currents)
X0 = 600             # first device Activ from the cell edge: ring 0.18 + pSD 0.1 + pSD.d 0.18 + margin
XE = 600             # last device Activ to the right cell edge, the same
PAD_OUT = 690        # Activ edge -> next Metal1 across a gate-pad zone (pad 0.51 + M1.b 0.18)
GAP = 180            # Activ edge -> a bus its strips do not join (M1.b)
PAD_CH = 690         # channel: device Activ edge -> the ring sides' Activ (PAD_OUT; 0.60, tried in Magic only, not
                     # DRC-checked, bought 0.05 fF on op/on: not worth a rule risk)
TRK = 480            # Metal3 track pitch in channels (0.2 wide, 0.28 space: less sidewall C than 0.21)
LTRK = 520           # local tracks where Metal2 stubs of different nets end on neighbouring tracks from
                     # both sides: 0.52 - 2 x 0.145 (via pad) = 0.23 >= Mn.b between the stub ends
MIM_EDGE = 705       # MIM to the cell edge: the PCell's Metal5 plate (0.6 um around it) stays 0.105 um inside,
                     # so no bottom plate merges with a neighbour's (see _caps); TopMetal1 2 x 1.065 > 1.64
STACK = 380          # Metal2/Metal3 pad of a Via1-Via3 stack (Mn.d 0.144 um^2)
JPITCH = 410         # Metal4 jumper pitch: 0.2 line + 0.21 Mn.b
ON_CLEAR = 1000      # the jumper lane keeps this far from the last on-type Metal4 line (Magic: 0.05 fF/um
                     # at 0.8 um, 0.15 fF/um at 0.31 um)
Y_OP_UP = 860        # op's Metal3 track above the NMOS top: clear of the on stacks' Metal3 pads on the gate
                     # pads (top + 0.355 + 0.19 + Mn.b 0.21 + 0.1)
Y_ON_DN = 330        # on's Metal5 track below the PMOS bottom
CORE_DN = 960        # on's short track (A, K1 -> K2) below its main one: 0.76 um from ab's (Metal5 sidewall)

# the ten device columns, left to right: (key, NMOS, PMOS, role, mirrored). role core: source strip to vn/vp,
# gate pad on the channel side; tg: transmission gate (plate strip, output strip, code pads on the far
# sides, clamp below); tap: source strip to the local buses, gate pad on the channel side. mirrored: the
# source/plate strip is the right one. The mirroring makes same-net drain strips face each other across
# Act.b (A|K1 on, B|K2 op, TA0|TA1 on, TB0|TB1 op) and the sources of K1|B share vn/vp.
COLS = [("A", "MNA", "MPA", "core", False), ("K1", "MNK1", "MPK1", "core", True),
        ("B", "MNB", "MPB", "core", False), ("K2", "MNK2", "MPK2", "core", True),
        ("TA0", "MKNA0", "MKPA0", "tg", False), ("TA1", "MKNA1", "MKPA1", "tg", True),
        ("D1", "MDN1", "MDP1", "tap", False),
        ("TB0", "MKNB0", "MKPB0", "tg", False), ("TB1", "MKNB1", "MKPB1", "tg", True),
        ("T1", "MBN1", "MBP1", "tap", False)]
CLAMPS = {"TA0": "MZA0", "TA1": "MZA1", "TB0": "MZB0", "TB1": "MZB1"}
# the window gate's PMOS and the tap buffer's PMOS over these columns, standing on the local vdd bus; gate pad
# below (on the column's line: the buffer's input opx) or above (to a local track)
WPMOS = [("MBP2", "T1", "below"), ("MPM3", "TB1", "above"), ("MPM1", "TB0", "above"), ("MPM2", "D1", "above")]
ON_NETS = ("on", "ab")       # ports whose lines are Metal4 (their tracks Metal5)
OP_NETS = ("op", "a")        # ports whose lines are Metal2 (their track Metal3)


def cdl_stage(p=None):
    return stage_bench.stage_netlist(p, sim=False)


def cdl_chain(p=None):
    return stage_bench.chain_netlist(p, sim=False)


class Stage:
    """Draws galop_pd_stage into a Canvas. All coordinates in nm, origin at the lower-left cell corner
    (x = 0: the centre of the shared left ring side; x = pitch: the right one)."""

    def __init__(self, cv: Canvas, text: str):
        self.cv = cv
        self.sub = parse_cdl(text, STAGE)
        self.dev = {d.name: d for d in self.sub.devs}
        self.tracks = {}      # through tracks: net -> y (Metal3)
        self.info = {}
        self.stacks = []      # (x, y, net) of Via1-Via3 stacks onto Metal4 lines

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

    def drawn(self, name):
        """(total width nm, fingers) device `name` is drawn with: the CDL's."""
        v = self.d(name)
        w, ng = int(round(v.w / 10)) * 10, v.ng
        return w, ng

    def geom(self, name):
        """(Activ width, Activ height, drawn width) of device `name` (the PCell's own geometry)."""
        v = self.d(name)
        w, ng = self.drawn(name)
        par = dict(w=templates.um(w), l=templates.um(v.l), ng=ng)
        g = templates.geometry(v.kind, par)
        a = max(g["Activ.drawing"], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        return a[2] - a[0], a[3] - a[1], w

    def strip_off(self, name):
        """x of the S/D strip centres from the device's Activ left edge."""
        v = self.d(name)
        w, ng = self.drawn(name)
        pins = templates.mos_pins(dict(w=templates.um(w), l=templates.um(v.l), ng=ng), v.kind)
        return [(p.xy[0][0] + p.xy[1][0]) // 2 for k, p in sorted(
            ((k, p) for k, p in pins.items() if k.startswith("sd")), key=lambda kp: int(kp[0][2:]))]

    def place(self, name, x, y=None, top=None):
        """Place device `name` with its Activ's left edge at x and its bottom at y (or its top at `top`)."""
        v = self.d(name)
        wa, ha, w = self.geom(name)
        if y is None:
            y = top - ha
        return self.cv.mos(name, v.kind, w, v.l, self.drawn(name)[1], x, y)

    def track_run(self, y, xs, metal="Metal3"):
        """A local track over the x of its vias (xs), at least 0.72 um long (Mn.d 0.144 um^2)."""
        x0, x1 = min(xs) - 145, max(xs) + 145
        if x1 - x0 < 720:
            x0 = x1 - 720
        self.cv.hwire(metal, y, x0, x1)

    def pad_to_track(self, px, py, y_trk, away, net):
        """A gate pad's Via1 at (px, py) to a Metal3 track at y_trk: a 0.2 um Metal2 stub (>= 0.72 um long for
        Mn.d, grown `away` ('up'/'down') from the device: square pads of neighbouring columns 0.51 um apart
        would be 0.13 um apart) and a Via2 on the track."""
        lo, hi = min(py, y_trk) - 145, max(py, y_trk) + 145
        if hi - lo < 720:
            if away == "down":
                lo = hi - 720
            else:
                hi = lo + 720
        self.cv.vwire("Metal2", px, lo, hi)
        self.cv.via(2, px, y_trk, net, lo="v", hi="h")

    def up4(self, x, y, net):
        """Via2 + Via3 on a Metal2 via end at (x, y): the point continues on Metal4 (square Metal2/Metal3 pads)."""
        self.cv.via(2, x, y, net, lo="p", hi="p")
        self.cv.via(3, x, y, net, lo="p", hi="v")
        self.stacks.append((x, y, net))

    def line(self, x, y_n, y_p, net, layer):
        """A column line across the channel from its NMOS-side via at y_n to its PMOS-side via at y_p (Via1
        already drawn there), on Metal2 or on Metal4 (then a Via2-Via3 stack at each end)."""
        cv = self.cv
        if layer == 2:
            cv.vwire("Metal2", x, y_n - 145, y_p + 145)
        else:
            self.up4(x, y_n, net)
            self.up4(x, y_p, net)
            cv.vwire("Metal4", x, y_n - 145, y_p + 145)

    # ---- drawing ---------------------------------------------------------------------------------------
    def draw(self):
        cv = self.cv
        n = self.net
        ports = self.sub.ports
        for p in ("a", "ab", "op", "on", "opx", "lated", "edge", "mask"):
            if p not in ports:
                raise GalopError(f"{TEMPLATE}: port {p} not found (ports {' '.join(ports)}); the floorplan "
                                 "routes it by name")
        # ---------------------------------------------------------------- device columns (x) ----------
        x = X0
        self.col = {}
        for key, nn, pn, role, mir in COLS:
            for dv in (nn, pn):
                if self.d(dv).ng != 1:
                    raise GalopError(f"{TEMPLATE}: {dv} has ng={self.d(dv).ng}; a column of this floorplan holds "
                                     "one-finger devices (fold it into two columns in cells/pd_stage/layout.py)")
            wn, _, _ = self.geom(nn)
            wp, _, _ = self.geom(pn)
            if wn != wp:
                raise GalopError(f"{TEMPLATE}: {nn} and {pn} have different lengths; a column needs equal L "
                                 "(its lines join the two devices' strips)")
            off = self.strip_off(nn)
            s_src = 1 if mir else 0
            c = dict(key=key, x=x, nn=nn, pn=pn, role=role, s_src=s_src, s_out=1 - s_src,
                     x_src=snap(x + off[s_src]), x_out=snap(x + off[1 - s_src]), wa=wn)
            if role == "tg":
                c["nets"] = (n(nn, "s"), n(nn, "d"))          # plate (src strip), output
                if n(nn, "d") != n(pn, "d") or n(nn, "s") != n(pn, "s"):
                    raise GalopError(f"{TEMPLATE}: {nn}/{pn} are not a transmission gate (drain/source differ)")
            else:
                c["nets"] = (n(nn, "g"), n(nn, "d"))          # gate (over the src strip), output
                if n(nn, "g") != n(pn, "g") or n(nn, "d") != n(pn, "d"):
                    raise GalopError(f"{TEMPLATE}: {nn}/{pn} are not an inverter pair (gate/drain differ)")
            # layers of the two lines: on-type nets on Metal4, op-type on Metal2, the other line the other
            a_, b_ = c["nets"]
            if a_ in ON_NETS or b_ in OP_NETS:
                la, lb = 4, 2
            elif b_ in ON_NETS or a_ in OP_NETS:
                la, lb = 2, 4
            else:
                raise GalopError(f"{TEMPLATE}: column {key} ({nn}) carries neither an op-type nor an on-type "
                                 "net; the floorplan assigns its lines' layers by them")
            if (a_ in ON_NETS and b_ in ON_NETS) or (a_ in OP_NETS and b_ in OP_NETS):
                raise GalopError(f"{TEMPLATE}: column {key} ({nn}) has two lines of one type")
            c["layers"] = (la, lb)
            self.col[key] = c
            x += wn + R["act_space"]
        right = x - R["act_space"]
        self.cols = [self.col[k] for k, *_ in COLS]
        # neighbours whose output strips face each other on one net share one line between them (half the
        # lines, no foreign line between two strips of one net)
        self.pair = {}
        for c1, c2 in zip(self.cols, self.cols[1:]):
            if c1["s_out"] == 1 and c2["s_out"] == 0 and c1["nets"][1] == c2["nets"][1] \
                    and c1["layers"][1] == c2["layers"][1] and c1["key"] not in self.pair:
                xm = snap((c1["x_out"] + c2["x_out"]) // 2)
                self.pair[c1["key"]] = self.pair[c2["key"]] = (c1["key"], c2["key"], xm)
                c1["x_line"] = c2["x_line"] = xm
        for c in self.cols:
            c.setdefault("x_line", c["x_out"])

        # the Metal4 lines across the channel, and the jumper lane right of the last on-type one
        m4 = []
        for c in self.cols:
            for xx, net, lay in zip((c["x_src"], c["x_line"]), c["nets"], c["layers"]):
                if lay == 4:
                    m4.append((xx, net))
        last_on = max(xx for xx, net in m4 if net in ON_NETS)
        # obstacles in the lane: Metal4 lines (bank B's plates also carry their island's 0.38 um pad)
        xb0_net = self.net("MKNB0", "s")
        obst = [(xx, 190 if net == xb0_net else 100) for xx, net in m4 if xx > last_on]
        slots = []
        xs_ = last_on + ON_CLEAR
        while len(slots) < 7:
            ok = all(abs(xs_ - ox) >= ow + 100 + R["mx_space"] for ox, ow in obst)
            if ok and (not slots or xs_ - slots[-1] >= JPITCH):
                slots.append(xs_)
                xs_ += JPITCH
            else:
                xs_ += 10
        self.slots = slots
        # the pitch: the columns, the window gate's NMOS stack right of the footer MSN, the jumper lane
        wa_msn = self.geom("MSN")[0]
        wa_nm = self.geom("MNM1")[0]
        x_nand = snap(X0 + wa_msn + R["act_space"] + 300)
        P = snap(max(right + XE, x_nand + 3 * wa_nm + 2 * R["act_space"] + XE, slots[-1] + 300))
        self.P = P
        self.x_nand = x_nand

        # ---------------------------------------------------------------- heights (y) -----------------
        core = [c for c in self.cols if c["role"] == "core"]
        tgs = [c for c in self.cols if c["role"] == "tg"]
        taps = [c for c in self.cols if c["role"] == "tap"]
        hcore_n = max(self.geom(c["nn"])[1] for c in core)
        hcore_p = max(self.geom(c["pn"])[1] for c in core)
        _, hmsn, _ = self.geom("MSN")
        _, hmsp, _ = self.geom("MSP")
        y_msn = RAIL + PAD_OUT                    # MSN beside vss: its gate bar and vbn contacts in between
        y_vn0 = y_msn + hmsn + GAP                # vn straight above MSN
        y_vn1 = y_vn0 + BUS
        ntop_core = y_vn1 + GAP + hcore_n         # the NMOS row hangs from a common top edge at the channel
        # region L below the NMOS row, bottom-up: the window gate's NMOS stack on the vss rail, its local
        # tracks, the two late tracks (the chain's), the clamps' kb tracks, the clamps and the tap buffer hung
        # from the local vss bus, the switches' k pads and tracks, the NMOS row
        _, h_nand, _ = self.geom("MNM1")
        _, h_clamp, _ = self.geom("MZA0")
        _, h_bn2, _ = self.geom("MBN2")
        y_nand = RAIL + GAP
        y_loc0 = y_nand + h_nand + 510 + 300      # first local track above the stack's gate pads
        self.loc_n = {net: y_loc0 + i * LTRK for i, net in enumerate(("edge", "opd", "lated", "mask"))}
        # the late tracks (the chain's, Metal5: no Metal3 track beside them) 1.04 um apart
        self.y_late = (y_loc0 + 4 * LTRK, y_loc0 + 6 * LTRK)
        y_kb1 = y_loc0 + 7 * LTRK
        y_kb0 = y_kb1 + LTRK
        lbus0 = max(y_kb0 + 355 + h_clamp + GAP, y_kb1 + 355 + h_bn2 + GAP)
        # a footer wide enough to reach under the first switch column puts vn under the clamps: then the
        # clamps' gate pads (0.51 um below them) keep M1.e 0.22 um above vn
        msn_x1 = X0 + self.strip_off("MSN")[-1] + 80
        if msn_x1 + 220 > self.col["TA0"]["x"] - 100:
            lbus0 = max(lbus0, y_vn1 + 220 + 510 + h_clamp + GAP)
        tg_n = [self.geom(c["nn"])[1] for c in tgs]
        tap_n = [self.geom(c["nn"])[1] for c in taps]
        # (the taps' drain strips end at their Activ: M1.b to the bus their sources join)
        ntop_L = max(lbus0 + LBUS + PAD_OUT + max(tg_n), lbus0 + LBUS + GAP + max(tap_n))
        ntop = max(ntop_core, ntop_L)
        self.ntop = ntop
        lbus1 = min(ntop - max(tg_n) - PAD_OUT, ntop - max(tap_n) - GAP)   # the local vss bus as high as it may go
        lbus0 = lbus1 - LBUS
        self.lbus_y = (lbus0, lbus1)
        self.y_kb = (y_kb0, y_kb1)
        # channel: p+ ring top side, well edge, n+ ring bottom side (NW.f 0.24, NW.e 0.24)
        y_pring = ntop + PAD_CH
        y_nw = y_pring + 360 + 240
        y_nring = y_nw + 240
        pbot = y_nring + 360 + PAD_CH
        self.pbot = pbot
        self.ch = dict(op=snap(ntop + Y_OP_UP), on=snap(pbot - Y_ON_DN), core=snap(pbot - Y_ON_DN - CORE_DN),
                       pring=y_pring, nring=y_nring)
        # upper region: the switches' kb pads and tracks, the local vdd bus (the plate-line stacks in its
        # middle: clear of the kb tracks' Metal3), the window gate's PMOS standing on it, their local tracks
        tg_p = [self.geom(c["pn"])[1] for c in tgs]
        tap_p = [self.geom(c["pn"])[1] for c in taps]
        kbpad = {}
        for c in tgs:
            kbpad.setdefault(n(c["pn"], "g"), []).append(pbot + self.geom(c["pn"])[1] + 355)
        self.kb_y = {}
        y = None
        for k in sorted(kbpad, key=lambda k: min(kbpad[k])):
            yk = min(kbpad[k])
            if y is not None:
                yk = max(yk, y + TRK)
            self.kb_y[k] = yk
            y = yk
        vb0 = max(pbot + max(tg_p) + PAD_OUT, pbot + max(tap_p) + GAP, max(self.kb_y.values()) + 500 - LBUS // 2)
        self.vbus_p = (vb0, vb0 + LBUS)
        self.ys = snap(vb0 + LBUS // 2)
        y_wp = vb0 + LBUS + PAD_OUT               # window-gate PMOS bottom (gate pads of MBP2 below it)
        self.y_wp = y_wp
        top_dev = max(y_wp + self.geom(name)[1] for name, _, _ in WPMOS) + 510 + 300
        self.loc_p = {net: top_dev + i * LTRK for i, net in enumerate(("edge", "opd", "lated", "mask"))}
        # core PMOS, vp, header. vp stays above the window-gate PMOS (and their top gate pads) where they share
        # its x: with short inverter PMOS the core's source strips run up to it
        hcore_p_top = pbot + hcore_p
        xv1 = max(X0 + self.strip_off("MSN")[-1] + 80, X0 + self.strip_off("MSP")[-1] + 80,
                  core[-1]["x"] + core[-1]["wa"])
        y_vp0 = hcore_p_top + GAP
        for name, key, side in WPMOS:
            top_i = y_wp + self.geom(name)[1] + (510 if side == "above" else 0)
            if self.col[key]["x"] < xv1 + 220:
                y_vp0 = max(y_vp0, top_i + 220)
        y_vp1 = y_vp0 + BUS
        y_msp = y_vp1 + GAP
        y_msp_top = y_msp + hmsp
        self.y_vn, self.y_vp = (y_vn0, y_vn1), (y_vp0, y_vp1)
        # caps: the array's height above the stack row (see _caps)
        self.cap_geom = self._cap_plan()
        y_isl_hi = self.cap_geom["y_isl_hi"]
        y_vdd = max(y_msp_top + PAD_OUT, y_isl_hi + 820 - RAIL)
        H = y_vdd + RAIL
        self.H = H
        self.y_vdd = y_vdd

        # ---------------------------------------------------------------- rails and rings ---------------
        XL, XR = -180, P + 180
        cv.box("Metal1", XL, 0, XR, RAIL)
        cv.box("Metal2", XL, 0, XR, RAIL - 70)
        for xv in range(400, P - 300, 600):
            cv.via(1, xv, 450, "vss", lo="h", hi="h", single=False)
        cv.box("Metal1", XL, y_vdd, XR, H)
        cv.box("Metal2", XL, y_vdd + 70, XR, H)
        for xv in range(400, P - 300, 600):
            cv.via(1, xv, H - 450, "vdd", lo="h", hi="h", single=False)
        ring_mid = RAIL // 2
        # p+ ring: bottom side in the vss rail, vertical sides on the cell edges (shared by abutment),
        # top side under the channel
        # top side under the channel: Activ only (no Metal1 under the lines: Magic put 0.8 fF of op on the
        # rings' Metal1), tied by one contact mid-cell
        cv.ring("p", 180, ring_mid + 180, P - 180, y_pring, skip=("top",))
        cv.box("Activ", -180, y_pring, P + 180, y_pring + 360)
        cv.box("pSD", -280, y_pring - 100, P + 280, y_pring + 460)
        self._ring_tie(y_pring)
        cv.ring("n", 180, y_nring + 360, P - 180, H - RAIL // 2 - 180, skip=("bottom",))
        cv.box("Activ", -180, y_nring, P + 180, y_nring + 360)
        self._ring_tie(y_nring)
        cv.box("NWell", -420, y_nw, P + 420, H)

        # ---------------------------------------------------------------- footer MSN / header MSP -------
        msn = self.place("MSN", X0, y_msn)
        msp = self.place("MSP", X0, y_msp)
        self.msn, self.msp = msn, msp
        self._footer(msn, "bottom", RAIL, y_vn0, n("MSN", "s"), n("MSN", "d"), n("MSN", "g"))
        self._footer(msp, "top", y_vdd, y_vp1, n("MSP", "s"), n("MSP", "d"), n("MSP", "g"))
        last_drain = lambda m: m.strips[max(i for i in range(len(m.strips)) if i % 2)][1]   # noqa: E731
        xv0 = X0 - 100
        xv1 = max(last_drain(msn), last_drain(msp), core[-1]["x"] + 400)
        xl = self.col["TA0"]["x"] + 100
        for (a0, a1), (b0, b1), what in ((self.y_vn, self.lbus_y, "vn and the local vss bus"),
                                         (self.y_vp, self.vbus_p, "vp and the local vdd bus")):
            if xv1 + 220 > xl and not (a1 + 220 <= b0 or b1 + 220 <= a0):
                raise GalopError(f"{STAGE}: {what} would touch with these sizes (generator floorplan)")
        self.vn_box = (xv0, y_vn0, xv1, y_vn1)
        # Metal2 on the buses stops short of the switch columns (their plate lines)
        xv1m2 = min(xv1, self.col["TA0"]["x"] - 300)
        for y0, y1, net in ((y_vn0, y_vn1, n("MSN", "d")), (y_vp0, y_vp1, n("MSP", "d"))):
            cv.box("Metal1", xv0, y0, xv1, y1)
            cv.box("Metal2", xv0, y0, xv1m2, y1)
            for xv in range(xv0 + 250, xv1m2 - 150, 500):
                cv.via(1, xv, (y0 + y1) // 2, net, lo="h", hi="h", single=False)

        # ---------------------------------------------------------------- columns and channel -----------
        self.lines = {}
        self.m = {}
        self._local_buses()
        self._columns()
        self._join_stacks()
        self._channel()

        # ---------------------------------------------------------------- lower region ------------------
        self._clamps_and_buffer()
        self._window_nmos()
        # ---------------------------------------------------------------- upper region ------------------
        self._window_pmos()
        self._through_tracks()
        self._caps()
        # ---------------------------------------------------------------- jumpers ------------------------
        self._jumpers()
        # ---------------------------------------------------------------- ports -------------------------
        self._ports()
        self.info.update(pitch=P, height=H, ch=self.ch, tracks=dict(self.tracks), late_y=self.y_late,
                         lated_x=self.jx["lated"], opx_x=self.opx_x, opx_label_y=self.opx_label_y)
        return self.info

    def _ring_tie(self, y):
        """One contact on a bare ring side, mid-cell (LU.d/LU.d1: no tie Activ more than 6 um from a contact),
        in the widest gap between the channel lines near the middle: no line over its Metal1."""
        gl = set(c["x_src"] for c in self.cols if c["role"] != "tg")      # lines with a channel-side gate pad
        xs = sorted(set([c["x_src"] for c in self.cols] + [c["x_line"] for c in self.cols]))
        gaps = [((a + b) // 2, b - a) for a, b in zip(xs, xs[1:]) if b - a >= 500 and a not in gl and b not in gl]
        x = snap(min(gaps, key=lambda g: abs(g[0] - self.P // 2))[0])
        self.cv.cbox("Cont", x, y + 180, R["cnt"], R["cnt"])
        self.cv.box("Metal1", x - 130, y, x + 130, y + 360)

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

    def _local_buses(self):
        """Local vss and vdd buses (Metal1) of the taps, the dummy and the clamps, from the first switch column
        to the right ring side they join: the stage's timing current stays on vn/vp, these only carry the
        taps' and the dummy's own current."""
        cv = self.cv
        x0 = self.col["TA0"]["x"] + 100
        lb0, lb1 = self.lbus_y
        vb0, vb1 = self.vbus_p
        cv.box("Metal1", x0, lb0, self.P + 180, lb1)
        cv.box("Metal1", x0, vb0, self.P + 180, vb1)
        self.lbus = (x0, lb0, lb1)

    def _columns(self):
        """Every column: NMOS hung from the channel edge, PMOS standing on it, each line across the channel
        on its layer. core: sources to vn/vp; tap: sources to the local buses; tg: plate and output strips
        both taken to the channel side, code pads on the far sides over the output strip (k below the NMOS,
        kb above the PMOS)."""
        cv, n = self.cv, self.net
        self.tg = {}
        for c in self.cols:
            key, nn, pn = c["key"], c["nn"], c["pn"]
            mn = self.place(nn, c["x"], top=self.ntop)
            mp = self.place(pn, c["x"], self.pbot)
            self.m[key] = (mn, mp)
            s_src, s_out = c["s_src"], c["s_out"]
            xs, xo = c["x_src"], c["x_out"]
            na, nb = c["nets"]
            la, lb = c["layers"]
            if c["role"] in ("core", "tap"):
                if c["role"] == "core":
                    cv.strip_ext(mn, s_src, self.y_vn[1] - 100)
                    cv.strip_ext(mp, s_src, self.y_vp[0] + 100)
                else:
                    cv.strip_ext(mn, s_src, self.lbus_y[1] - 100)
                    cv.strip_ext(mp, s_src, self.vbus_p[0] + 100)
                gn = cv.gate_pad(mn, "top", xs, na)
                gp = cv.gate_pad(mp, "bottom", xs, na)
                self.line(xs, gn[1], gp[1], na, la)
                self._out_line(c, mn, mp, nb, lb)
                self.lines[(key, "in")] = (xs, na, la)
                self.lines[(key, "out")] = (c["x_line"], nb, lb)
            else:
                plate, out = na, nb
                grow_p = "via"
                self._out_line(c, mn, mp, out, lb)
                pn_ = cv.strip_via(mn, s_src, "top", plate, grow=grow_p)
                pp_ = cv.strip_via(mp, s_src, "bot", plate, grow=grow_p)
                if la == 4:
                    self.up4(xs, pn_[1], plate)
                    self.up4(xs, pp_[1], plate)
                # code pads on the far sides, over a strip whose line does not leave there: the output
                # strip, or for a Metal4 plate line the plate strip (its Metal2 stub then sits under the
                # plate's own Metal4, not beside the output: less k/kb on op)
                xk = xs if la == 4 else xo
                gn = cv.gate_pad(mn, "bottom", xk, n(nn, "g"))
                gp = cv.gate_pad(mp, "top", xk, n(pn, "g"))
                self.lines[(key, "out")] = (c["x_line"], out, lb)
                self.lines[(key, "plate")] = (xs, plate, la)
                self.tg[key] = dict(plate=plate, px=xs, layer=la, mn=mn, mp=mp, gn=gn, gp=gp,
                                    kn=n(nn, "g"), kp=n(pn, "g"), y_pn=pn_[1], y_pp=pp_[1])

    def _out_line(self, c, mn, mp, net, layer):
        """The column's output: Via1 on its output strip at both ends; a column paired with its neighbour
        (self.pair) joins that neighbour's via with a Metal2 bar and the second column of the pair draws the
        shared line between them."""
        cv = self.cv
        s = c["s_out"]
        yn = cv.strip_via(mn, s, "top", net, grow="via")[1]
        yp = cv.strip_via(mp, s, "bot", net, grow="via")[1]
        pr = self.pair.get(c["key"])
        if pr is None:
            self.line(c["x_out"], yn, yp, net, layer)
            return
        k1, k2, xm = pr
        if c["key"] != k2:
            return
        x1, x2 = self.col[k1]["x_out"], c["x_out"]
        for y in (yn, yp):
            cv.box("Metal2", x1 - 100, y - 145, x2 + 100, y + 145)
        self.line(xm, yn, yp, net, layer)

    def _join_stacks(self):
        """Stacks of one net side by side (0.51 um: their 0.38 um pads 0.13 apart) share their Metal2 and
        Metal3 pads; stacks of different nets must keep Mn.b."""
        st = sorted(set(self.stacks))
        for i, (x1, y1, n1) in enumerate(st):
            for x2, y2, n2 in st[i + 1:]:
                if abs(y1 - y2) >= STACK + R["mx_space"] or abs(x1 - x2) >= STACK + R["mx_space"]:
                    continue
                if n1 != n2:
                    raise GalopError(f"{STAGE}: via stacks of {n1} and {n2} too close at ({x1}, {y1}) "
                                     "(generator floorplan)")
                for metal in ("Metal2", "Metal3"):
                    self.cv.box(metal, min(x1, x2) - STACK // 2, min(y1, y2) - STACK // 2,
                                max(x1, x2) + STACK // 2, max(y1, y2) + STACK // 2)

    def _channel(self):
        """op (and a) on a Metal3 track low in the channel, Via2 on every op-type Metal2 line; on (and ab) on
        Metal5 high in it, Via4 on every on-type Metal4 line. a and ab enter at the left edge (the previous
        stage's op/on by abutment) and end on A's and B's gate lines; on starts right of ab's end, and on's
        lines left of there (A's and K1's outputs) join it on a second, short Metal5 track."""
        cv = self.cv
        ch = self.ch
        P = self.P
        L = [v for k, v in self.lines.items()]
        a_x = self.lines[("A", "in")][0]
        ab_x = self.lines[("B", "in")][0]
        if self.lines[("A", "in")][1] != "a" or self.lines[("B", "in")][1] != "ab":
            raise GalopError(f"{TEMPLATE}: MNA's gate is not a or MNB's gate is not ab")
        cv.hwire("Metal3", ch["op"], -100, a_x + 145)
        cv.via(2, a_x, ch["op"], "a", lo="v", hi="h")
        cv.hwire("Metal5", ch["on"], -100, ab_x + 145)
        cv.via(4, ab_x, ch["on"], "ab", lo="v", hi="h")
        op_l = sorted(set(x for x, net, lay in L if net == "op"))
        on_l = sorted(set(x for x, net, lay in L if net == "on"))
        if any(lay != 2 for x, net, lay in L if net == "op") or any(lay != 4 for x, net, lay in L if net == "on"):
            raise GalopError(f"{STAGE}: an op line off Metal2 or an on line off Metal4 (generator)")
        if op_l[0] < a_x + 145 + 210 + 145:
            raise GalopError(f"{STAGE}: an op line left of a's gate line (generator floorplan)")
        cv.hwire("Metal3", ch["op"], op_l[0] - 145, P + 100)
        for x in op_l:
            cv.via(2, x, ch["op"], "op", lo="v", hi="h")
        on_right = [x for x in on_l if x > ab_x + 145 + 210 + 145]
        on_left = [x for x in on_l if x <= ab_x + 145 + 210 + 145]
        cv.hwire("Metal5", ch["on"], on_right[0] - 145, P + 100)
        for x in on_right:
            cv.via(4, x, ch["on"], "on", lo="v", hi="h")
        if on_left:
            cv.hwire("Metal5", ch["core"], on_left[0] - 145, on_right[0] + 145)
            for x in on_left + [on_right[0]]:
                cv.via(4, x, ch["core"], "on", lo="v", hi="h")
        self.op_span = (op_l[0], op_l[-1])

    def _clamps_and_buffer(self):
        """Clamps hung from the local vss bus under their switches (the plate line straight down to the
        clamp's drain), gate pads below them on the kb tracks; the tap buffer's NMOS hung beside them under
        the first tap, its gate on that tap's output line (opx), which runs on down to the late tracks."""
        cv, n = self.cv, self.net
        lbus0, _ = self.lbus_y
        ctop = lbus0 - GAP
        self.kbn = {}
        for key, cl in CLAMPS.items():
            t = self.tg[key]
            c = self.col[key]
            m = self.place(cl, c["x"], top=ctop)
            if n(cl, "d") != t["plate"]:
                raise GalopError(f"{TEMPLATE}: clamp {cl} does not hang on {t['plate']}")
            if snap(m.sx(c["s_src"])) != t["px"]:
                raise GalopError(f"{TEMPLATE}: clamp {cl} and its switch differ in length; the floorplan aligns them")
            cv.strip_ext(m, c["s_out"], lbus0 + 100)                 # source up into the local vss bus
            dx, dy = cv.strip_via(m, c["s_src"], "top", t["plate"],
                                  grow="left" if c["s_src"] == 0 else "right")   # widens away from the gate
            if t["layer"] == 4:
                self.up4(t["px"], dy, t["plate"])
            t["y_clamp"] = dy
            g = cv.gate_pad(m, "bottom", snap(m.sx(c["s_out"])), n(cl, "g"))
            vx0, vy0, vx1, vy1 = self.vn_box
            px0, py0, px1, py1 = g[0] - 155, m.bot - 510, g[0] + 155, m.bot - 200
            if px0 < vx1 + 220 and px1 > vx0 - 220 and py0 < vy1 + 220 and py1 > vy0 - 220:
                raise GalopError(f"{STAGE}: clamp {cl}'s gate pad would touch vn with these sizes (generator)")
            self.kbn.setdefault(n(cl, "g"), []).append(g)
            t["clamp"] = m
        # the tap buffer's NMOS (opx -> opd) under the first tap: source up into the bus, gate pad below it on
        # the tap's output line (opx)
        c = self.col["T1"]
        mb = self.place("MBN2", c["x"], top=ctop)
        ox = self.lines[("T1", "out")][0]
        if self.lines[("T1", "out")][1] != "opx" or n("MBN2", "g") != "opx":
            raise GalopError(f"{TEMPLATE}: MBN1's output or MBN2's gate is not opx")
        if ox != snap(mb.sx(c["s_out"])):
            raise GalopError(f"{TEMPLATE}: MBN2 and MBN1 differ in length; the floorplan aligns them")
        cv.strip_ext(mb, c["s_out"], lbus0 + 100)
        g = cv.gate_pad(mb, "bottom", ox, "opx")
        mn1 = self.m["T1"][0]
        # opx: Metal2 from the late tracks (the chain's Via2) up past the buffer's gate to the tap's drain
        y_lo = min(self.y_late) - 145
        cv.vwire("Metal2", ox, y_lo, mn1.top - 290)
        self.opx_x = ox
        dx, dy = cv.strip_via(mb, c["s_src"], "bot", n("MBN2", "d"), grow="via")
        self.bn2 = (mb, dx, dy)
        kbs = sorted(self.kbn)
        if len(kbs) != 2:
            raise GalopError(f"{TEMPLATE}: the clamps' gates are not two nets (kb0, kb1)")
        ys = {kbs[0]: self.y_kb[0], kbs[1]: self.y_kb[1]}
        for net, pads in self.kbn.items():
            for (px, py) in pads:
                self.pad_to_track(px, py, ys[net], "down", net)
            self.tracks[net + "_n"] = ys[net]
            cv.hwire("Metal3", ys[net], -100, self.P + 100)
        self.y_kbn = ys

    def _window_nmos(self):
        """The window gate's NMOS stack standing on the vss rail right of MSN (the series nodes joined by Metal1
        at the bottom), Metal2 stubs up to its local Metal3 tracks."""
        cv, n = self.cv, self.net
        P = self.P
        loc = self.loc_n
        wa, ha, _ = self.geom("MNM1")
        pitch = wa + R["act_space"]
        mb, bdx, bdy = self.bn2
        big = self.ntop
        blockers = [(bdx, loc["opd"] - 145, bdy + 145, n("MBN2", "d")),
                    (self.opx_x, min(self.y_late) - 145, big, "opx")]
        y_nand = RAIL + GAP
        y_pad = y_nand + ha + 355
        x = self.x_nand
        while True:
            stubs = [(x + 150, n("MNM1", "d")), (x + wa - 150, n("MNM1", "g")),
                     (x + pitch + wa - 150, n("MNM2", "g")), (x + 2 * pitch + wa - 150, n("MNM3", "g"))]
            ok = True
            for sx_, net in stubs:
                if net not in loc:
                    raise GalopError(f"{TEMPLATE}: window-gate net {net} has no local track in the floorplan")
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
        if not (n("MNM1", "s") == n("MNM2", "d") and n("MNM2", "s") == n("MNM3", "d")):
            raise GalopError(f"{TEMPLATE}: MNM1-MNM3 are not a series stack in that order")
        for a, b in ((m1, m2), (m2, m3)):
            cv.box("Metal1", a.strips[1][0], a.bot, b.strips[0][1], a.bot + 300)
        cv.strip_ext(m3, 1, RAIL - 100)
        ex, ey = cv.strip_via(m1, 0, "top", n("MNM1", "d"), grow="via")
        stubs = [(ex, ey, n("MNM1", "d"))]
        for m, name in ((m1, "MNM1"), (m2, "MNM2"), (m3, "MNM3")):
            gx, gy = cv.gate_pad(m, "top", snap(m.sx(1)), n(name, "g"))
            stubs.append((gx, gy, n(name, "g")))
        spans = {}
        for sx, sy, net in stubs:
            cv.vwire("Metal2", sx, sy - 145, loc[net] + 145)
            cv.via(2, sx, loc[net], net, lo="v", hi="h")
            spans.setdefault(net, []).append(sx)
        # the tap buffer's drain (opd) comes down to the opd track
        cv.vwire("Metal2", bdx, loc["opd"] - 145, bdy + 145)
        cv.via(2, bdx, loc["opd"], "opd", lo="v", hi="h")
        spans["opd"].append(bdx)
        self.loc_spans_n = spans

    def _window_pmos(self):
        """The tap buffer's PMOS (opx -> opd) over the first tap, its gate pad below it on the tap's output line;
        the window gate's PMOS over their columns, gate pads above; all standing on the local vdd bus (sources
        down into it), drains and gates up to the local tracks above them."""
        cv, n = self.cv, self.net
        vb0, vb1 = self.vbus_p
        pm = {}
        locp = self.loc_p
        spans_p = {}
        for name, key, gside in WPMOS:
            c = self.col[key]
            m = self.place(name, c["x"], self.y_wp)
            pm[name] = m
            cv.strip_ext(m, 0, vb1 - 100)
            if gside == "below":
                lx = self.lines[(key, "out")][0]
                if lx != snap(m.sx(1)):
                    raise GalopError(f"{TEMPLATE}: {name} and the tap under it differ in length")
                g = cv.gate_pad(m, "bottom", lx, n(name, "g"))
                mtap = self.m[key][1]
                cv.vwire("Metal2", lx, mtap.bot + 290, g[1] + 145)
            else:
                gnet = n(name, "g")
                if gnet not in locp:
                    raise GalopError(f"{TEMPLATE}: {name}'s gate {gnet} has no local track in the floorplan")
                gx, gy = cv.gate_pad(m, "top", snap(m.sx(0)), gnet)
                cv.vwire("Metal2", gx, gy - 145, locp[gnet] + 145)
                cv.via(2, gx, locp[gnet], gnet, lo="v", hi="h")
                spans_p.setdefault(gnet, []).append(gx)
            dnet = n(name, "d")
            if dnet not in locp:
                raise GalopError(f"{TEMPLATE}: {name}'s drain {dnet} has no local track in the floorplan")
            sx, sy = cv.strip_via(m, 1, "top", dnet, grow="via")
            cv.vwire("Metal2", sx, sy - 145, locp[dnet] + 145)
            cv.via(2, sx, locp[dnet], dnet, lo="v", hi="h")
            spans_p.setdefault(dnet, []).append(sx)
        self.loc_spans_p = spans_p
        self.pm = pm

    def _through_tracks(self):
        """Metal3 tracks through the cell at fixed heights (abutted cells join them): vbn, vbp (drawn with the
        footers), k0/k1 under the switches, kb0/kb1 above them (and the clamps' pair, drawn with the clamps),
        mask on the upper local-track row."""
        cv = self.cv
        P = self.P

        def track(net, y, pads, away):
            cv.hwire("Metal3", y, -100, P + 100)
            for (px, py) in pads:
                self.pad_to_track(px, py, y, away, net)
            self.tracks[net] = y

        for net in ("vbn", "vbp"):
            cv.hwire("Metal3", self.tracks[net], -100, P + 100)
        kn, kp = {}, {}
        for t in self.tg.values():
            kn.setdefault(t["kn"], []).append(t["gn"])
            kp.setdefault(t["kp"], []).append(t["gp"])
        # k tracks at the highest switch pad of each code bit (the larger switch's pad lies lower)
        y = None
        for k in sorted(kn, key=lambda k: -max(p[1] for p in kn[k])):
            yk = max(p[1] for p in kn[k])
            if y is not None:
                yk = min(yk, y - TRK)
            track(k, yk, kn[k], "down")
            y = yk
        for k, yk in self.kb_y.items():
            if k not in kp:
                raise GalopError(f"{TEMPLATE}: {k} drives no switch PMOS")
            track(k, yk, kp[k], "up")
        cv.hwire("Metal3", self.loc_p["mask"], -100, P + 100)
        self.tracks["mask"] = self.loc_p["mask"]

    def _cap_plan(self):
        """Sizes and heights of the cap array (rows, islands) above the stack row; see _caps."""
        caps = {c.name: c for c in self.sub.devs if c.kind == "cmim"}
        need = ("CA0", "CB0", "CA1", "CB1")
        for c in need:
            if c not in caps:
                raise GalopError(f"{TEMPLATE}: cap {c} not found (the floorplan draws CA0, CB0, CA1, CB1)")
        cw, cl = caps["CA0"].w, caps["CA0"].l
        for c in need:
            if (caps[c].w, caps[c].l) != (cw, cl):
                raise GalopError(f"{TEMPLATE}: cap units of different sizes ({c}); the array assumes one unit")
        m1 = caps["CA1"].m
        if caps["CB1"].m != m1 or caps["CA0"].m != 1 or caps["CB0"].m != 1:
            raise GalopError(f"{TEMPLATE}: the array draws bit 0 = 1 unit and bit 1 = m units per bank")
        tm_in = templates.geometry("cmim", dict(w=templates.um(cw), l=templates.um(cl)))
        mim0 = tm_in["MIM.drawing"][0]
        tm0 = tm_in["TopMetal1.drawing"][0]
        # the PCell insets its TopMetal1 into big MIMs (0.36 um at 4.5 um) and lets it overhang small ones
        # (0.06 um at 2.4 um): MIM gaps between different nets are TM1.b minus both insets (>= MIM.b)
        inset = min(tm0[0] - mim0[0], mim0[2] - tm0[2], tm0[1] - mim0[1], mim0[3] - tm0[3])
        gap_net = max(600, R["tm1_space"] - 2 * inset)
        y1 = self.ys + 310 + 210 + 600
        rows = [("CA0", "CB0", y1)]
        y = y1 + cl + gap_net
        for i in range(m1):
            rows.append(("CA1", "CB1", y))
            y += cl + 600
        ytop = y - 600
        return dict(caps=caps, cw=cw, cl=cl, tm_l=tm0[0] - mim0[0], tm_r=tm0[2] - mim0[0], gap_net=gap_net,
                    y1=y1, rows=rows, ytop=ytop, y_isl_hi=ytop + 600 + 210 + 310)

    def _caps(self):
        """MIM caps in the upper region only (never over the channel: a Metal5 plate over on's Metal4 lines
        costs 0.09 fF/um): two columns (bank A on on at the left, bank B on op at the right), bit 0 at the
        bottom, bit 1's units above it (their top plates merged). The plate lines come up through the switch
        PMOS to the stack row in the local vdd bus; each top plate's TopMetal1 reaches a TopVia1 on a Metal5
        island in a lane below (bit 0) or above (bit 1) the array, over a Metal4 route from its plate line.
        Bottom plates: each column's units' own Metal5 plates joined in the row gaps, the two columns joined
        by a Metal5 bridge below the array, and vss brought up by a Metal4 strap in the jumper lane."""
        cv = self.cv
        P = self.P
        g = self.cap_geom
        cw, cl, tm_l, tm_r, gap_net, rows = g["cw"], g["cl"], g["tm_l"], g["tm_r"], g["gap_net"], g["rows"]
        y1, ytop, y_isl_hi = g["y1"], g["ytop"], g["y_isl_hi"]
        ys = self.ys
        caps = g["caps"]
        # plate lines up to the stack row (bit 1: on to the upper lane), their Metal4 start
        stack = {}
        for key, t in self.tg.items():
            px = t["px"]
            if t["layer"] == 2:
                cv.vwire("Metal2", px, t["y_clamp"] - 145, ys + 145)
                cv.via(2, px, ys, t["plate"], lo="v", hi="p")
                cv.via(3, px, ys, t["plate"], lo="p", hi="p")
                self.stacks.append((px, ys, t["plate"]))
                y_bot4 = ys
            else:
                y_bot4 = t["y_clamp"]
            stack[t["plate"]] = px
            t["y_bot4"] = y_bot4
        # the two columns: bank A at the left edge; bank B as far right as keeps its bit-0 island straight
        # over its plate line (no Metal4 route across the jumper lane) and TM1.b to both neighbours
        xa0, xb0, xa1, xb1 = (self.net("MKNA0", "s"), self.net("MKNB0", "s"), self.net("MKNA1", "s"),
                              self.net("MKNB1", "s"))
        xl = MIM_EDGE
        lo = max(xl + cw + gap_net, stack[xb0] - (tm_r - 820))
        hi = min(P + xl - cw - gap_net, stack[xb0] - (tm_l + 820))
        if lo > hi:
            raise GalopError(f"{STAGE}: bank B's column cannot sit over its bit-0 plate line with {cw} nm units "
                             f"at pitch {P} nm (generator floorplan)")
        xr = snap(hi)
        if xr + tm_l + 820 > xr + tm_r - 820:
            raise GalopError(f"{STAGE}: {cw} nm cap units too small for a TopVia1 island (generator)")
        drawn = {}
        for ca, cb, yy in rows:
            for c, xx in ((ca, xl), (cb, xr)):
                drawn.setdefault(c, []).append(cv.cap(cw, cl, xx, yy))
        sheet = {"L": (xl - 600, y1 - 600, xl + cw + 600, ytop + 600),
                 "R": (xr - 600, y1 - 600, xr + cw + 600, ytop + 600)}
        # the units' own plates (the PCell's Metal5, 0.6 um around each MIM) joined by Metal5 in the gaps
        # between rows only: a Metal5 shape of this cell over a MIM makes klayout-pex's deck see two bottom
        # plates per cap ("btmmetal is 2") and drop every cap_cmim (the kit's deck does not mind)
        for x0 in (xl, xr):
            for (_, _, ya), (_, _, yb) in zip(rows, rows[1:]):
                if yb - (ya + cl) > 100:
                    cv.box("Metal5", x0 - 600, ya + cl + 50, x0 + cw + 600, yb - 50)
        # the bridge between the columns, in the plates' bottom band
        cv.box("Metal5", xl + cw + 600 - 50, y1 - 600, xr - 600 + 50, y1 - 100)
        for c in ("CA1", "CB1"):
            gs = drawn[c]
            for a, b in zip(gs, gs[1:]):
                cv.box("TopMetal1", a["tm"][0], a["tm"][1], a["tm"][2], b["tm"][3])

        def isl_x(col_x, want):
            lo_, hi_ = col_x + tm_l + 820, col_x + tm_r - 820
            return snap(min(max(want, lo_), hi_))

        isl = {xa0: (isl_x(xl, stack[xa0]), ys, drawn["CA0"][0]),
               xb0: (isl_x(xr, stack[xb0]), ys, drawn["CB0"][0]),
               xa1: (isl_x(xl, stack[xa1]), y_isl_hi, drawn["CA1"][-1]),
               xb1: (isl_x(xr, stack[xb1]), y_isl_hi, drawn["CB1"][-1])}
        for c, net in (("CA0", xa0), ("CB0", xb0), ("CA1", xa1), ("CB1", xb1)):
            if caps[c].nets[0] != net:
                raise GalopError(f"{TEMPLATE}: cap {c}'s top plate {caps[c].nets[0]} is not switch plate {net}")
            if caps[c].nets[1] != "vss":
                raise GalopError(f"{TEMPLATE}: cap {c}'s bottom plate is not vss (the sheet is vss)")
        if isl[xb0][0] != stack[xb0]:
            raise GalopError(f"{STAGE}: bank B's bit-0 island is off its plate line (generator)")
        for net, (ix, iy, gg) in isl.items():
            cv.via(4, ix, iy, net, lo="p", hi="p")
            cv.via(5, ix, iy, net)
            tm = gg["tm"]
            if iy < tm[1]:
                cv.box("TopMetal1", ix - 820, iy - 820, ix + 820, tm[1] + 200)
            else:
                cv.box("TopMetal1", ix - 820, tm[3] - 200, ix + 820, iy + 820)
        # Metal4 routes: bit 0 along the stack row (bank A to the left; bank B straight up), bit 1 up to the
        # upper lane and along it
        for net in (xa0, xb0, xa1, xb1):
            t = next(t for t in self.tg.values() if t["plate"] == net)
            sx = stack[net]
            ytop4 = ys if net in (xa0, xb0) else y_isl_hi
            if t["layer"] == 4 or net in (xa1, xb1):
                cv.vwire("Metal4", sx, t["y_bot4"] - 145, ytop4 + 145)
            ix, iy, _ = isl[net]
            if ix != sx:
                cv.hwire("Metal4", iy, min(ix, sx) - 190, max(ix, sx) + 190, w=380)
        self.cap_info = dict(xl=xl, xr=xr, rows=rows, sheet=sheet, islands=isl, ys=ys)
        self.info["caps"] = {c: [gg["mim"] for gg in drawn[c]] for c in drawn}
        # the lane's obstacles at the stack row (for the jumpers): bank A's routes are left of the lane
        self.m4_at_ys = [(min(ix, stack[net]) - 190, max(ix, stack[net]) + 190)
                         for net, (ix, iy, _) in isl.items() if iy == ys]

    def _jumpers(self):
        """Metal4 jumpers in the lane right of the last on line: the window gate's nets between the lower and
        upper local tracks, the clamps' kb tracks to the switches' kb tracks, and the vss strap from the local
        vss bus up to bank B's Metal5 plate. lated is the rightmost but one (the late track ends there, right
        of opx's pickup); the strap takes a slot clear of the Metal2 lines crossing the local vss bus."""
        cv = self.cv
        slots = list(self.slots)
        for a, b in self.m4_at_ys:
            for s in slots:
                if a - 100 - R["mx_space"] < s < b + 100 + R["mx_space"]:
                    raise GalopError(f"{STAGE}: a cap route at the stack row crosses the jumper lane (generator)")
        m2_bus = [self.opx_x] + [t["px"] for t in self.tg.values() if t["layer"] == 2]
        strap = next((s for s in slots if all(abs(s - x) >= 190 + 100 + R["mx_space"] for x in m2_bus)), None)
        if strap is None:
            raise GalopError(f"{STAGE}: no jumper slot clear for the vss strap (generator)")
        slots.remove(strap)
        pairs = {net: (self.loc_n[net], self.loc_p[net]) for net in ("edge", "opd", "lated", "mask")}
        for k in self.kb_y:
            pairs[k] = (self.y_kbn[k], self.kb_y[k])
        # the slots for the other six: lated right of opx's pickup (the late track ends there); the window
        # gate's switching nets (edge, opd, lated) as far from each other and the bank-B plate lines as the
        # lane allows (cost: facing length / gap, x3 between two switching nets)
        sw = ("edge", "opd", "lated")
        lines4 = [(t["px"], (t["y_bot4"], self.ys if t["plate"] == self.net("MKNB0", "s") else
                             self.cap_geom["y_isl_hi"])) for t in self.tg.values() if t["layer"] == 4]

        def cost(assign):
            c = 0.0
            items = list(assign.items())
            for i, (na, xa) in enumerate(items):
                ya = pairs[na]
                for nb, xb in items[i + 1:]:
                    yb = pairs[nb]
                    ov = min(max(ya), max(yb)) - max(min(ya), min(yb))
                    if ov > 0 and abs(xa - xb) < 1200:
                        c += ov / (abs(xa - xb) - 200) * (3 if na in sw and nb in sw else
                                                         1 if na in sw or nb in sw else 0.2)
                if na in sw:
                    for xl_, (y0, y1) in lines4:
                        ov = min(max(ya), y1) - max(min(ya), y0)
                        if ov > 0 and abs(xa - xl_) < 1200:
                            c += ov / (abs(xa - xl_) - 200)
            return c

        import itertools
        names = list(pairs)
        best = None
        for perm in itertools.permutations(slots, len(names)):
            assign = dict(zip(names, perm))
            if assign["lated"] <= self.opx_x + 190 + 100 + R["mx_space"]:
                continue
            cst = cost(assign)
            if best is None or cst < best[0]:
                best = (cst, assign)
        if best is None:
            raise GalopError(f"{STAGE}: no jumper slot right of opx for lated (generator)")
        jx = dict(best[1])
        jx["vss"] = strap
        self.jx = jx
        for net, (ya, yb) in pairs.items():
            x = jx[net]
            cv.vwire("Metal4", x, min(ya, yb) - 145, max(ya, yb) + 145)
            cv.via(3, x, ya, net, lo="h", hi="v")
            cv.via(3, x, yb, net, lo="h", hi="v")
            if net in self.loc_spans_n:
                self.track_run(ya, self.loc_spans_n[net] + [x])
            if net in self.loc_spans_p:
                self.track_run(yb, self.loc_spans_p[net] + [x])
        # lated has no upper device but MPM3: its upper track spans MPM3's stub; opd, edge as well
        # vss strap: the local vss bus (Via1-Via3) -> Metal4 -> Via4 on bank B's plate (its bottom band)
        _, lb0, lb1 = self.lbus
        yb = snap((lb0 + lb1) // 2)
        xs = jx["vss"]
        sh = self.cap_info["sheet"]["R"]
        if not (sh[0] + 300 <= xs <= sh[2] - 300):
            raise GalopError(f"{STAGE}: the vss strap misses bank B's plate (generator)")
        y_top = self.cap_geom["y1"] - 300
        cv.via(1, xs, yb, "vss", lo="h", hi="p", single=False)
        cv.via(2, xs, yb, "vss", lo="p", hi="p", single=False)
        cv.via(3, xs, yb, "vss", lo="p", hi="v", single=False)
        cv.vwire("Metal4", xs, yb - 145, y_top + 145)
        cv.via(4, xs, y_top, "vss", lo="v", hi="p", single=False)

    def _ports(self):
        cv = self.cv
        P = self.P
        ch = self.ch
        t = self.tracks
        cv.label("Metal3", "a", -100, ch["op"] - 100, 300, ch["op"] + 100)
        cv.label("Metal5", "ab", -100, ch["on"] - 100, 300, ch["on"] + 100)
        cv.label("Metal3", "op", P - 300, ch["op"] - 100, P + 100, ch["op"] + 100)
        cv.label("Metal5", "on", P - 300, ch["on"] - 100, P + 100, ch["on"] + 100)
        cv.label("Metal1", "vss", 300, 100, 1100, RAIL - 100)
        cv.label("Metal1", "vdd", 300, self.H - RAIL + 100, 1100, self.H - 100)
        for net in ("vbn", "vbp", "k0", "k1", "kb0", "kb1", "mask"):
            cv.label("Metal3", net, -100, t[net] - 100, 300, t[net] + 100)
        # lated: on its jumper between the lower lated track and the late tracks; opx: on its Metal2 line
        # below the buffer's gate
        xl = self.jx["lated"]
        yl = (self.loc_n["lated"] + min(self.y_late)) // 2
        cv.label("Metal4", "lated", xl - 100, yl - 150, xl + 100, yl + 150)
        yo = min(self.y_late) + 250
        cv.label("Metal2", "opx", self.opx_x - 100, yo - 100, self.opx_x + 100, yo + 100)
        self.opx_label_y = yo
        # internal nets named by a text on one of their shapes (no pin): extraction keeps the names
        xo, no, lo = self.lines[("D1", "out")]
        cv.text(f"Metal{lo}", no, xo, (self.ntop + self.pbot) // 2)
        for key, tg in self.tg.items():
            cv.text(f"Metal{tg['layer']}", tg["plate"], tg["px"], (self.ntop + self.pbot) // 2)
        cv.text("Metal1", self.net("MSN", "d"), X0 + 200, self.y_vn[0] + BUS // 2)
        cv.text("Metal1", self.net("MSP", "d"), X0 + 200, self.y_vp[0] + BUS // 2)
        cv.text("Metal3", "opd", min(self.loc_spans_n["opd"]), self.loc_n["opd"])
        ex = self.jx["edge"]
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
    scv = Canvas(top.ly, top.ly.create_cell(STAGE))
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
    # late: stage k's lated jumper -> the opx line of the stage whose opx it is, on the Metal5 late track of
    # stage k's parity in the lower region (a wire reaches two stages on, so neighbours alternate; opx's
    # pickup lies left of lated's, so wires of one parity never meet)
    opx_of = {conn[k]["opx"]: k for k in range(n)}
    for k in range(n):
        late = conn[k]["lated"]
        if late not in opx_of:
            raise GalopError(f"cells/pd_stage/pd_chain.sp.j2: stage {k}'s lated {late} is no stage's opx")
        j = opx_of[late]
        y = info["late_y"][k % 2]
        xa = k * P + info["lated_x"]
        xb = j * P + info["opx_x"]
        top.hwire("Metal5", y, min(xa, xb) - 145, max(xa, xb) + 145)
        top.via(4, xa, y, late, lo="v", hi="h")
        # opx's Metal2 line -> Metal5: Metal3 pad, a 0.2 um Metal4 bar (a square pad would crowd the jumpers)
        top.via(2, xb, y, late, lo="v", hi="p")
        top.via(3, xb, y, late, lo="p", hi="v")
        top.vwire("Metal4", xb, y - 360, y + 360)
        top.via(4, xb, y, late, lo="v", hi="h")
    for k in range(n):
        # opx<k> named for extraction (a text, no pin: an internal net of the chain)
        top.text("Metal2", conn[k]["opx"], k * P + info["opx_x"], info["opx_label_y"])
        yop, yon = info["ch"]["op"], info["ch"]["on"]
        top.label("Metal3", conn[k]["op"], (k + 1) * P - 700, yop - 100, (k + 1) * P - 300, yop + 100)
        top.label("Metal5", conn[k]["on"], (k + 1) * P - 700, yon - 100, (k + 1) * P - 300, yon + 100)
        ex, ey = info["edge_xy"]
        top.label("Metal3", conn[k]["edge"], k * P + ex - 200, ey - 100, k * P + ex, ey + 100)
    c0 = conn[0]
    top.label("Metal3", c0["a"], -100, info["ch"]["op"] - 100, 300, info["ch"]["op"] + 100)
    top.label("Metal5", c0["ab"], -100, info["ch"]["on"] - 100, 300, info["ch"]["on"] + 100)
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
    a = ap.parse_args(argv)
    t0 = time.time()
    name = STAGE if a.cell == "stage" else CHAIN
    out = Path(a.out or BUILD / "gds" / f"{name}.gds")
    try:
        kw = {}
        if a.cell == "stage":
            text = cdl_stage()
            cv = Canvas.new(STAGE)
            st, info = build_stage(cv, text, **kw)
            top = cv
        else:
            text = cdl_chain()
            top, st, info = build_chain(text, out, **kw)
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
