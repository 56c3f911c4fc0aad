"""Helpers for cells placed and wired by hand in klayout.db (issue 14: cells/pd_stage/layout.py).

A `Canvas` is one klayout.db cell drawn in nm on the kit's layers: boxes, vias with their metal pads, kit
PCells (SG13_dev, through galop.layout.kit), gate contacts, tap rings and port labels. It records every via
with the net it joins (a planted open, tests/faults/pd_open.patch, removes exactly one of them), and every label.
No rule value here is new: they are the kit deck's minima (galop.layout.kit.R and the deck names in the
comments); the full deck (galop.drc) is the judge.
"""
from dataclasses import dataclass, field

from .. import GalopError
from . import kit, templates
from .kit import R

GRID = 5                  # nm: every edge on the kit's 5 nm grid
VIA = R["via"]            # V1.a / Vn.a 0.19 um
MX_W = R["mx_w"]          # Mn.a 0.20 um: lines of Metal2..4 are this wide
PAD = 380                 # Metal2..5 via-stack pad: 0.38 um square >= Mn.d 0.144 um^2
RING_W = 360              # tap ring width (flow notes: Activ + Cont + Metal1 0.36 um passes DRC and LVS)


def snap(v: int) -> int:
    return GRID * round(v / GRID)


@dataclass
class Mos:
    """One kit MOS PCell placed at (x, y) (the Activ's lower-left corner)."""
    name: str
    kind: str                       # nmos | pmos
    x: int
    y: int
    w: int                          # total width drawn (nm)
    l: int
    ng: int
    strips: list                    # [(x0, x1)] S/D Metal1 strips, left to right (absolute)
    fingers: list                   # [(x0, x1)] gate fingers (absolute)
    act: tuple                      # Activ box (x0, y0, x1, y1) of the device body
    finger_w: int = 0               # width of one finger = Activ height

    @property
    def top(self):
        return self.act[3]

    @property
    def bot(self):
        return self.act[1]

    def sx(self, i):
        """Centre x of strip i."""
        a, b = self.strips[i]
        return (a + b) // 2


@dataclass
class Canvas:
    ly: object
    cell: object
    vias: list = field(default_factory=list)      # (net, name, box) in drawing order
    labels: list = field(default_factory=list)    # (metal, net, box)

    @classmethod
    def new(cls, name, ly=None):
        kdb = kit.db()
        ly = ly or kdb.Layout()
        ly.dbu = kit.DBU
        return cls(ly, ly.create_cell(name))

    def li(self, name, purpose="drawing"):
        l, d = kit.layer(name, purpose)
        return self.ly.layer(l, d)

    def box(self, layer, x0, y0, x1, y1, purpose="drawing"):
        kdb = kit.db()
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        for v in (x0, y0, x1, y1):
            if v % GRID:
                raise GalopError(f"{self.cell.name}: {layer} edge {v} nm off the {GRID} nm grid (generator bug)")
        if x1 > x0 and y1 > y0:
            self.cell.shapes(self.li(layer, purpose)).insert(kdb.Box(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def cbox(self, layer, cx, cy, w, h):
        return self.box(layer, cx - w // 2, cy - h // 2, cx + w // 2, cy + h // 2)

    # ---- wires -----------------------------------------------------------------------------------------
    def hwire(self, metal, y, x0, x1, w=MX_W):
        """Horizontal wire centred at y."""
        return self.box(metal, x0, y - w // 2, x1, y + w // 2)

    def vwire(self, metal, x, y0, y1, w=MX_W):
        return self.box(metal, x - w // 2, y0, x + w // 2, y1)

    # ---- vias ------------------------------------------------------------------------------------------
    def via(self, n, x, y, net, lo="v", hi="v", single=True):
        """Via n (1..4: Via<n> between Metal<n> and Metal<n+1>; 5: TopVia1 Metal5 -> TopMetal1) at (x, y).
        lo/hi: direction of the wire on the lower/upper metal ('h', 'v'), which takes the 0.05 um end
        enclosure (V1.c1 / Vn.c1); 'p': a square stack pad (PAD). The caller's wire must cover the pad
        side. single=False: one via of an array (a planted open, tests/faults/pd_open.patch, never takes it)."""
        if n == 5:
            t = R["tv1"]
            self.cbox("TopVia1", x, y, t, t)
            self.cbox("Metal5", x, y, t + 2 * R["tv1_m5_enc"], t + 2 * R["tv1_m5_enc"])
            self.cbox("TopMetal1", x, y, max(t + 2 * R["tv1_tm1_enc"], R["tm1_w"]), max(t + 2 * R["tv1_tm1_enc"], R["tm1_w"]))
            self.vias.append((net, "TopVia1", (x, y)))
            return (x, y)
        cut = f"Via{n}"
        self.cbox(cut, x, y, VIA, VIA)
        for metal, d, side_enc in ((f"Metal{n}", lo, R["v1_enc"] if n == 1 else R["vx_enc"]),
                                   (f"Metal{n + 1}", hi, R["vx_enc"])):
            if d == "p":
                s = PAD if metal != "Metal1" else 310
                self.cbox(metal, x, y, s, s)
                continue
            end = VIA + 2 * 50
            side = max(VIA + 2 * side_enc, 200 if metal != "Metal1" else 210)
            w, h = (end, side) if d == "h" else (side, end)
            self.cbox(metal, x, y, w, h)
        self.vias.append((net, cut, (x, y)))
        return (x, y)

    def stack(self, n0, n1, x, y, net, lo="v", hi="v"):
        """Vias n0..n1 stacked at (x, y); intermediate metals get square pads."""
        for n in range(n0, n1 + 1):
            self.via(n, x, y, net, lo=lo if n == n0 else "p", hi=hi if n == n1 else "p")

    # ---- devices ---------------------------------------------------------------------------------------
    def mos(self, name, kind, w, l, ng, x, y):
        """Place the kit PCell `kind` (nmos/pmos) with its Activ's lower-left at (x, y)."""
        kdb = kit.db()
        par = dict(w=templates.um(w), l=templates.um(l), ng=ng)
        cache = self.__dict__.setdefault("_variants", {})
        key = (kind, tuple(sorted(par.items())))
        if key not in cache:
            v = self.ly.create_cell(kind, templates.LIB, par)
            if v is None:
                raise GalopError(f"{kit.klayout_dir()}/python: PCell {kind} {par} not created; check the kit")
            cache[key] = v
        self.cell.insert(kdb.CellInstArray(cache[key].cell_index(), kdb.Trans(int(x), int(y))))
        pins = templates.mos_pins(par, kind)
        g = templates.geometry(kind, par)
        act = max(g["Activ.drawing"], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        strips = [(x + p.xy[0][0], x + p.xy[1][0]) for k, p in sorted(
            ((k, p) for k, p in pins.items() if k.startswith("sd")), key=lambda kp: int(kp[0][2:]))]
        fingers = [(x + p.xy[0][0], x + p.xy[1][0]) for k, p in sorted(
            ((k, p) for k, p in pins.items() if k.startswith("g")), key=lambda kp: int(kp[0][1:]))]
        return Mos(name, kind, x, y, w, l, ng, strips, fingers,
                   (x + act[0], y + act[1], x + act[2], y + act[3]), act[3] - act[1])

    def cap(self, w, l, x, y):
        """Kit cmim PCell with its MIM's lower-left at (x, y); returns the MIM box and TopMetal1 box."""
        kdb = kit.db()
        par = dict(w=templates.um(w), l=templates.um(l))
        cache = self.__dict__.setdefault("_variants", {})
        key = ("cmim", tuple(sorted(par.items())))
        if key not in cache:
            cache[key] = self.ly.create_cell("cmim", templates.LIB, par)
        g = templates.geometry("cmim", par)
        mim = g["MIM.drawing"][0]
        tm = g["TopMetal1.drawing"][0]
        ox, oy = x - mim[0], y - mim[1]
        self.cell.insert(kdb.CellInstArray(cache[key].cell_index(), kdb.Trans(int(ox), int(oy))))
        sh = lambda b: (b[0] + ox, b[1] + oy, b[2] + ox, b[3] + oy)   # noqa: E731
        return dict(mim=sh(mim), tm=sh(tm), m5=sh(g["Metal5.drawing"][0]))

    def strip_ext(self, m, i, y_to):
        """Extend S/D strip i of device m in Metal1 from its Activ edge to y_to (a rail or bus)."""
        x0, x1 = m.strips[i]
        y = m.bot if y_to < m.bot else m.top
        self.box("Metal1", x0, min(y, y_to), x1, max(y, y_to))

    def strip_via(self, m, i, end, net, grow=None):
        """Via1 on S/D strip i near its top ('top') or bottom ('bot') end, inside the Activ; the Metal1 is
        widened to 0.21 um there (V1.c). Returns the via centre; the Metal2 wire leaves along the strip.
        A strip too short for M1.d (0.09 um^2 with the via's Metal1) gets its Metal1 grown out of the Activ:
        grow='via' past the via's end, 'far' past the other end, 'left'/'right' sideways (the caller knows
        which side is free)."""
        cx = snap(m.sx(i))
        h = VIA + 100
        ha = m.act[3] - m.act[1]
        if ha < h:
            raise GalopError(f"{self.cell.name}: {m.name} is {ha} nm wide, under the {h} nm a Via1 on its "
                             "strip needs")
        if end == "top":
            y0, y1 = m.top - h, m.top
        else:
            y0, y1 = m.bot, m.bot + h
        x0s, x1s = m.strips[i]
        area = (x1s - x0s) * ha + (210 - (x1s - x0s)) * h
        if area < 95000:
            need = -(-(95000 - (x1s - x0s) * ha - (210 - (x1s - x0s)) * h) // 210)
            need = GRID * -(-need // GRID)
            if grow is None:
                raise GalopError(f"{self.cell.name}: strip {i} of {m.name} is too short for M1.d; say where "
                                 "its Metal1 may grow (generator)")
            if grow in ("left", "right"):         # sideways: the via's Metal1 widened outwards
                wide = GRID * -(-(95000 - (x1s - x0s) * (ha - h)) // h // GRID)
                if grow == "left":
                    self.box("Metal1", cx + 105 - wide, y0, cx + 105, y1)
                else:
                    self.box("Metal1", cx - 105, y0, cx - 105 + wide, y1)
            else:
                up = (end == "top") == (grow == "via")
                if up:
                    self.box("Metal1", cx - 105, m.top - h, cx + 105, m.top + need)
                else:
                    self.box("Metal1", cx - 105, m.bot - need, cx + 105, m.bot + h)
        self.box("Metal1", cx - 105, y0, cx + 105, y1)
        cy = (y0 + y1) // 2
        self.via(1, cx, cy, net, lo="v", hi="v")
        return cx, cy

    def ext_via(self, m, i, side, length, net):
        """Strip i of m extended in Metal1 by `length` beyond its top/bottom edge, with a Via1 at the end of
        the extension (a supply taken away from the device's own pads). Returns the via centre."""
        cx = snap(m.sx(i))
        x0, x1 = m.strips[i]
        if side == "top":
            self.box("Metal1", x0, m.top, x1, m.top + length)
            cy = m.top + length - 145
        else:
            self.box("Metal1", x0, m.bot - length, x1, m.bot)
            cy = m.bot - length + 145
        self.box("Metal1", cx - 105, cy - 145, cx + 105, cy + 145)
        self.via(1, cx, cy, net, lo="v", hi="v")
        return cx, cy

    def gate_pad(self, m, side, cx, net, finger=0):
        """Gate contact of finger `finger` of device m beyond its Activ on `side` ('top'/'bottom'), with its
        contact centred at x = cx (over a strip that does not leave on that side, or the finger itself):
        poly stem and pad (Cnt.d 0.07 around the contact, Gat.d 0.07 from the Activ: the pad starts 0.205 um
        out), contact 0.275 um out (Cnt.e >= 0.14), Metal1 pad 0.31 x 0.31 starting 0.20 um out (M1.b to
        the strips' ends; M1.d area), and Via1 on it. Returns the via centre."""
        gx0, gx1 = m.fingers[finger]
        s = 1 if side == "top" else -1
        e = m.top if side == "top" else m.bot
        cy = e + s * 355
        # poly: the stem out to the pad, the pad around the contact
        self.box("GatPoly", gx0, e, gx1, e + s * 505)
        self.box("GatPoly", min(cx - 150, gx0), cy - 150, max(cx + 150, gx1), cy + 150)
        self.cbox("Cont", cx, cy, R["cnt"], R["cnt"])
        self.box("Metal1", cx - 155, e + s * 200, cx + 155, e + s * 510)
        self.via(1, cx, cy, net, lo="p", hi="v")
        return cx, cy

    # ---- taps and rings --------------------------------------------------------------------------------
    def contacts_along(self, x0, y0, x1, y1, pitch=500):
        """A row of contacts along the long axis of the box (a ring side or a rail's tap strip)."""
        c = R["cnt"]
        horiz = (x1 - x0) >= (y1 - y0)
        a0, a1 = (x0, x1) if horiz else (y0, y1)
        mid = (y0 + y1) // 2 if horiz else (x0 + x1) // 2
        mid = snap(mid)
        span = a1 - a0 - 2 * 110 - c
        n = max(0, span // pitch)
        for i in range(n + 1):
            p = snap(a0 + 110 + c // 2 + (i * span // n if n else span // 2))
            if horiz:
                self.cbox("Cont", p, mid, c, c)
            else:
                self.cbox("Cont", mid, p, c, c)

    def ring(self, kind, x0, y0, x1, y1, width=RING_W, skip=()):
        """Closed tap ring of Activ + Cont + Metal1 whose INNER edge is the box (x0, y0, x1, y1):
        kind 'p' (p+ substrate tap: pSD over it, 0.1 um enclosure) or 'n' (n+ well tap; the caller draws the
        NWell). skip: sides not drawn ('bottom', 'top', 'left', 'right': a rail draws that side itself).
        Returns the outer box."""
        X0, Y0, X1, Y1 = x0 - width, y0 - width, x1 + width, y1 + width
        sides = {"bottom": (X0, Y0, X1, y0), "top": (X0, y1, X1, Y1),
                 "left": (X0, y0, x0, y1), "right": (x1, y0, X1, y1)}
        for k, s in sides.items():
            if k in skip:
                continue
            for p in [s]:
                self.box("Activ", *p)
                self.box("Metal1", *p)
                if kind == "p":
                    self.box("pSD", p[0] - 100, p[1] - 100, p[2] + 100, p[3] + 100)
                # contacts: vertical sides between the corners, horizontal sides over the inner span only
                # (sides on a cell edge overlap the neighbour's: identical contacts there, never offset ones)
                if k in ("left", "right"):
                    self.contacts_along(p[0], p[1] + 200, p[2], p[3] - 200)
                else:
                    self.contacts_along(max(p[0], x0 + 100), p[1], min(p[2], x1 - 100), p[3])
        return X0, Y0, X1, Y1

    # ---- ports -----------------------------------------------------------------------------------------
    def label(self, metal, net, x0, y0, x1, y1):
        """A port: the metal shape, its .pin shape and a text on <metal>.text (what the kit LVS reads;
        Magic reads the pin shape)."""
        kdb = kit.db()
        b = self.box(metal, x0, y0, x1, y1)
        self.box(metal, x0, y0, x1, y1, purpose="pin")
        cx, cy = snap((b[0] + b[2]) // 2), snap((b[1] + b[3]) // 2)
        self.cell.shapes(self.li(metal, "text")).insert(kdb.Text(net, kdb.Trans(cx, cy)))
        self.labels.append((metal, net, b))
        return b

    def text(self, metal, net, x, y):
        """A net name only (text on <metal>.text, no pin shape): names an internal net for extraction."""
        kdb = kit.db()
        self.cell.shapes(self.li(metal, "text")).insert(kdb.Text(net, kdb.Trans(snap(x), snap(y))))
