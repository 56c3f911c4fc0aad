"""Drawing helpers that add laygo2 Rects to a Design: boxes, vias with their metal enclosures, via stacks,
and the guard rings (no guard-ring PCell exists in the kit, so rings are hand-drawn: flow notes).
"""
from laygo2.object.physical import Pin, Rect, Text

from .kit import R


def box(d, layer, x0, y0, x1, y1, purpose="drawing"):
    d.append(Rect(xy=[[int(min(x0, x1)), int(min(y0, y1))], [int(max(x0, x1)), int(max(y0, y1))]],
                  layer=[layer, purpose]))


def cbox(d, layer, cx, cy, w, h):
    cx, cy = 10 * round(cx / 10), 10 * round(cy / 10)   # centres on 10 nm: edges stay on the 5 nm grid
    box(d, layer, cx - w // 2, cy - h // 2, cx + w // 2, cy + h // 2)


def via(d, n, cx, cy, horizontal_below=False, horizontal_above=True):
    """Via n (1..4) at (cx, cy) with the two metal pads; the 0.05 um end enclosure is put along the
    direction the wire on that metal runs (`horizontal_*`), 0.005/0.01 um on the other sides."""
    v = R["via"]
    cbox(d, f"Via{n}", cx, cy, v, v)
    lo_enc = R["v1_enc"] if n == 1 else R["vx_enc"]
    for metal, horiz, enc in ((f"Metal{n}", horizontal_below, lo_enc), (f"Metal{n + 1}", horizontal_above, R["vx_enc"])):
        end = v + 2 * R["vx_enc_end"]
        side = v + 2 * max(enc, 5)
        if metal == "Metal1":
            side = max(side, R["m1_w"])
        w, h = (end, side) if horiz else (side, end)
        cbox(d, metal, cx, cy, w, h)


def pad(d, metal, cx, cy):
    """A square metal pad of minimum area (M2-M5.d 0.144 um^2 -> 0.38 um square)."""
    cbox(d, metal, cx, cy, 380, 380)


def stack(d, n0, n1, cx, cy):
    """Vias n0..n1 stacked at one point with minimum-area pads on the intermediate metals."""
    for n in range(n0, n1 + 1):
        cbox(d, f"Via{n}", cx, cy, R["via"], R["via"])
        if n > n0:
            pad(d, f"Metal{n}", cx, cy)


def label(d, metal, net, x0, y0, x1, y1):
    """A port of the cell: text on <metal>/25 over the metal plus a <metal>.pin shape (what the kit LVS
    and Magic read)."""
    d.append(Pin(xy=[[int(x0), int(y0)], [int(x1), int(y1)]], layer=[metal, "drawing"], netname=net))


def ring(d, x0, y0, x1, y1, kind="p", width=360, contact_pitch=560):
    """Closed tap ring on Activ + Cont + Metal1 around the box (x0, y0, x1, y1) (inner edge), with pSD
    for a substrate (p+) ring, or inside an NWell for an n-well (n+) ring (the caller draws the NWell).
    Contacts every `contact_pitch` along each side. Returns the outer box."""
    X0, Y0, X1, Y1 = x0 - width, y0 - width, x1 + width, y1 + width
    sides = [(X0, Y0, X1, y0), (X0, y1, X1, Y1), (X0, y0, x0, y1), (x1, y0, X1, y1)]
    for s in sides:
        box(d, "Activ", *s)
        box(d, "Metal1", *s)
        if kind == "p":
            e = R["psd_enc"] + 70
            box(d, "pSD", s[0] - e, s[1] - e, s[2] + e, s[3] + e)
    c = R["cnt"]
    # contacts on horizontal sides (full length) and vertical sides (between the corners)
    for (sx0, sy0, sx1, sy1), horiz in zip(sides, (True, True, False, False)):
        if horiz:
            cy = (sy0 + sy1) // 2
            n = max(1, (sx1 - sx0 - 2 * 100) // contact_pitch)
            for i in range(n + 1):
                cx = sx0 + 100 + c // 2 + i * (sx1 - sx0 - 200 - c) // max(n, 1)
                cbox(d, "Cont", cx, cy, c, c)
        else:
            cx = (sx0 + sx1) // 2
            span = sy1 - sy0 - 2 * 300
            n = max(0, span // contact_pitch)
            for i in range(n + 1):
                cy = sy0 + 300 + c // 2 + (i * (span - c) // n if n else 0)
                cbox(d, "Cont", cx, cy, c, c)
    return X0, Y0, X1, Y1


def text(d, layer, purpose, s, x, y):
    d.append(Text(xy=[int(x), int(y)], layer=[layer, purpose], text=s))
