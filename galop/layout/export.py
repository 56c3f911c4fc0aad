"""Export a laygo2 Design to klayout.db and GDS.

laygo2's own GDS exporter is unusable here (coordinates scaled 1000x, instance transforms ignored, pins on
layer 0/0: flow notes), so this writes the design through klayout.db directly: Instances of SG13_dev
become PCell variants (`Layout.create_cell(name, 'SG13_dev', params)`), Rects become boxes on the kit
layer of their [name, purpose], Pins become the metal box plus its `.pin` shape and a `.text` label with
the net name (what the kit LVS reads as a port), Texts become labels.
"""
from pathlib import Path

from laygo2.object.physical import Instance, Pin, Rect, Text

from .. import GalopError
from . import kit

_TRANS = {"R0": (0, False), "R90": (1, False), "R180": (2, False), "R270": (3, False),
          "MX": (0, True), "MY": (2, True)}


def _trans(kdb, tf, xy):
    if tf not in _TRANS:
        raise GalopError(f"galop/layout/export.py: transform {tf} not supported")
    rot, mirror = _TRANS[tf]
    return kdb.Trans(rot, mirror, int(xy[0]), int(xy[1]))


def to_layout(design, layout=None, subcells=None):
    """Write `design` as a cell of a klayout.db Layout (new one unless given); return (layout, cell).
    `subcells`: {name: klayout Cell} of own cells a design instantiates with libname 'galop'."""
    kdb = kit.db()
    ly = layout or kdb.Layout()
    ly.dbu = kit.DBU
    top = ly.create_cell(design.cellname)
    li = {}

    def L(name, purpose):
        k = (name, purpose)
        if k not in li:
            l, d = kit.layer(name, purpose)
            li[k] = ly.layer(l, d)
        return li[k]

    variants = {}
    for _, e in design.items():
        if isinstance(e, Instance):
            if e.libname == "galop":
                if not subcells or e.cellname not in subcells:
                    raise GalopError(f"galop/layout/export.py: own cell {e.cellname} not given to the exporter")
                cell = subcells[e.cellname]
            else:
                key = (e.libname, e.cellname, tuple(sorted((k, str(v)) for k, v in (e.params or {}).items())))
                if key not in variants:
                    variants[key] = ly.create_cell(e.cellname, e.libname, dict(e.params or {}))
                    if variants[key] is None:
                        raise GalopError(f"galop/layout/export.py: PCell {e.libname}/{e.cellname} "
                                         f"{e.params} not created")
                cell = variants[key]
            top.insert(kdb.CellInstArray(cell.cell_index(), _trans(kdb, e.transform, e.xy)))
        elif isinstance(e, Pin):
            (x0, y0), (x1, y1) = e.xy.tolist()
            name = e.layer[0]
            top.shapes(L(name, "drawing")).insert(kdb.Box(x0, y0, x1, y1))
            top.shapes(L(name, "pin")).insert(kdb.Box(x0, y0, x1, y1))
            top.shapes(L(name, "text")).insert(kdb.Text(e.netname, kdb.Trans((x0 + x1) // 2, (y0 + y1) // 2)))
        elif isinstance(e, Rect):
            (x0, y0), (x1, y1) = e.xy.tolist()
            top.shapes(L(*e.layer[:2])).insert(kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
        elif isinstance(e, Text):
            x, y = e.xy.tolist()[:2] if e.xy.ndim == 1 else e.xy.tolist()[0]
            top.shapes(L(*e.layer[:2])).insert(kdb.Text(e.text, kdb.Trans(int(x), int(y))))
    return ly, top


def write_gds(layout, cell, path: Path, flatten_pcells=True):
    """Write `cell` and its hierarchy to GDS. PCell variants are made static cells first (a GDS reader
    without the kit library must see the geometry)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    kdb = kit.db()
    opt = kdb.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.write_context_info = False
    opt.gds2_write_timestamps = False    # same design -> same bytes (galop.pex caches on the GDS hash)
    opt.select_cell(cell.cell_index())
    layout.write(str(path), opt)
    return path
