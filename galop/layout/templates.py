"""laygo2 templates wrapping the kit's SG13_dev PCells (nmos, pmos, cmim, ptap1, ntap1).

Each template is a laygo2 ParameterizedInstanceTemplate whose bbox and pins are read from the PCell as
the kit draws it (instantiated once per parameter set in a scratch klayout.db layout), so a generator
places and connects real geometry and never assumes a PCell dimension. Pins of a MOS template:
`sd0..sd<ng>` (the Metal1 source/drain strips, left to right; even strips are the source side) and
`g0..g<ng-1>` (GatPoly fingers). The kit PCells draw no gate contact: the cell compiler draws it.
"""
from functools import lru_cache

import numpy as np
from laygo2.object.physical import Pin
from laygo2.object.template import ParameterizedInstanceTemplate

from . import kit

LIB = "SG13_dev"


def um(v_nm: int) -> str:
    """PCell parameters are strings in metres with a unit suffix ('1.5u')."""
    return f"{v_nm / 1000:.4g}u"


def _key(params):
    return tuple(sorted((k, str(v)) for k, v in (params or {}).items()))


@lru_cache(None)
def _scratch():
    kdb = kit.db()
    ly = kdb.Layout()
    ly.dbu = kit.DBU
    return ly


@lru_cache(None)
def _geometry(cellname, key):
    """{layer name: [boxes in nm]} of one PCell variant, flattened."""
    ly = _scratch()
    params = dict(key)
    cell = ly.create_cell(cellname, LIB, params)
    if cell is None:
        from .. import GalopError
        raise GalopError(f"{kit.klayout_dir()}/python/sg13g2_pycell_lib: PCell {cellname} {params} "
                         "could not be created; check the parameters")
    names = {v: k for k, v in kit.layers().items()}
    out = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        name = names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
        it = cell.begin_shapes_rec(li)
        boxes = []
        while not it.at_end():
            s = it.shape()
            if s.is_box() or s.is_polygon() or s.is_path():
                b = s.bbox().transformed(it.trans())
                boxes.append((b.left, b.bottom, b.right, b.top))
            it.next()
        if boxes:
            out[name] = sorted(set(boxes))
    return out


def geometry(cellname, params):
    return _geometry(cellname, _key(params))


def _bbox(cellname):
    def f(params=None):
        g = geometry(cellname, params)
        allb = [b for v in g.values() for b in v]
        return np.array([[min(b[0] for b in allb), min(b[1] for b in allb)],
                         [max(b[2] for b in allb), max(b[3] for b in allb)]])
    return f


def mos_pins(params, cellname="nmos"):
    """S/D strips (Metal1 over Activ, left to right) and gate fingers (GatPoly) of a MOS PCell."""
    g = geometry(cellname, params)
    poly = g["GatPoly.drawing"]

    def inside(c, b):
        return b[0] <= c[0] and c[2] <= b[2] and b[1] <= c[1] and c[3] <= b[3]

    def on_poly(c):
        return any(c[0] < p[2] and p[0] < c[2] and c[1] < p[3] and p[1] < c[3] for p in poly)
    # a source/drain strip is a Metal1 box holding diffusion contacts (the PCell may dog-bone narrow
    # devices, so the strip need not span the whole Activ)
    sdc = [c for c in g["Cont.drawing"] if not on_poly(c)]
    strips = sorted({b for b in g["Metal1.drawing"] if any(inside(c, b) for c in sdc)})
    fingers = sorted(set(g["GatPoly.drawing"]))
    pins = {}
    for i, b in enumerate(strips):
        pins[f"sd{i}"] = Pin(xy=[[b[0], b[1]], [b[2], b[3]]], layer=["Metal1", "drawing"], netname=f"sd{i}")
    for i, b in enumerate(fingers):
        pins[f"g{i}"] = Pin(xy=[[b[0], b[1]], [b[2], b[3]]], layer=["GatPoly", "drawing"], netname="g")
    return pins


def cap_pins(params=None):
    g = geometry("cmim", params)
    (b,) = g["MIM.drawing"][:1]
    m5 = g["Metal5.drawing"][0]
    tm = g["TopMetal1.drawing"][0]
    return {"bot": Pin(xy=[[m5[0], m5[1]], [m5[2], m5[3]]], layer=["Metal5", "drawing"], netname="bot"),
            "top": Pin(xy=[[tm[0], tm[1]], [tm[2], tm[3]]], layer=["TopMetal1", "drawing"], netname="top"),
            "mim": Pin(xy=[[b[0], b[1]], [b[2], b[3]]], layer=["MIM", "drawing"], netname="mim")}


def tap_pins(cellname):
    def f(params=None):
        g = geometry(cellname, params)
        b = g["Metal1.drawing"][0]
        return {"t": Pin(xy=[[b[0], b[1]], [b[2], b[3]]], layer=["Metal1", "drawing"], netname="t")}
    return f


@lru_cache(None)
def library():
    """{'nmos', 'pmos', 'cmim', 'ptap1', 'ntap1'}: laygo2 templates of the kit PCells."""
    kit.db()
    t = {}
    for name in ("nmos", "pmos"):
        t[name] = ParameterizedInstanceTemplate(LIB, name, bbox_func=_bbox(name),
                                                pins_func=lambda params, n=name: mos_pins(params, n))
    t["cmim"] = ParameterizedInstanceTemplate(LIB, "cmim", bbox_func=_bbox("cmim"), pins_func=cap_pins)
    for name in ("ptap1", "ntap1"):
        t[name] = ParameterizedInstanceTemplate(LIB, name, bbox_func=_bbox(name), pins_func=tap_pins(name))
    return t
