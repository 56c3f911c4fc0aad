"""Command line shared by the cells' layout.py generators: build the row cell from the CDL, write
build/gds/<cell>.gds and the CDL beside it, optionally with a planted fault.

Faults (for the CI checks; each must make its check fail): --resize DEV=FACTOR (a device drawn at a
scaled width: LVS), --short NETA,NETB (a Metal3 strap between two tracks: LVS), --spacing-cut (a Metal2
shape 0.10 um from a stub, under M2.b: DRC), --drop-ring nmos|pmos (a guard ring left out: layout
check), --open-ring nmos|pmos (a 1 um gap in a guard ring: layout check), --drop-cap CAP (one MIM unit of a cap-bank bit left out while the CDL keeps it: LVS).
"""
import argparse
from pathlib import Path

from .. import BUILD, GalopError
from . import export, rowcell

GDS_DIR = BUILD / "gds"


def generate(name, cdl_text, out=None, resize=None, short=None, spacing_cut=False, fold=None, **opts):
    """fold: maximum width (nm) -> the cell is folded into bands (rowcell.build_folded).
    opts: further planted-fault options of rowcell.build (e.g. drop_ring, drop_cap)."""
    sub = rowcell.parse_cdl(cdl_text, name)
    if not sub.devs:
        raise GalopError(f"{name}: CDL has no devices; check the template")
    kw = dict(resize=resize, short=short, spacing_cut=spacing_cut, **opts)
    d, info = rowcell.build_folded(sub, fold, **kw) if fold else rowcell.build(sub, **kw)
    ly, top = export.to_layout(d)
    out = Path(out or GDS_DIR / f"{name}.gds")
    export.write_gds(ly, top, out)
    out.with_suffix(".cdl").write_text(cdl_text)
    return out, info


def main(name, cdl_fn, argv=None, fold_fn=None, opts_fn=None):
    """fold_fn: () -> maximum width in nm of a folded cell (None: one row).
    opts_fn: () -> further rowcell.build options (compact=True, quiet=..., joined=...: the line's cells)."""
    ap = argparse.ArgumentParser(description=f"layout generator of {name}")
    ap.add_argument("--out", help="GDS path (default build/gds/<cell>.gds)")
    ap.add_argument("--resize", action="append", default=[], metavar="DEV=FACTOR")
    ap.add_argument("--short", metavar="NETA,NETB")
    ap.add_argument("--spacing-cut", action="store_true")
    ap.add_argument("--drop-ring", choices=("nmos", "pmos"), help="planted fault: leave that guard ring out")
    ap.add_argument("--open-ring", choices=("nmos", "pmos"), help="planted fault: a 1 um gap in that guard ring")
    ap.add_argument("--drop-cap", metavar="CAP", help="planted fault: leave one unit of cap CAP (a bank bit) out")
    if opts_fn:
        ap.add_argument("--long-net", action="append", default=[], metavar="NET",
                        help="planted fault: NET's track drawn over the full cell width (compact cells)")
    a = ap.parse_args(argv)
    try:
        resize = {k: float(v) for k, v in (r.split("=") for r in a.resize)}
        short = tuple(a.short.split(",")) if a.short else None
        extra = dict(opts_fn()) if opts_fn else {}
        if opts_fn and a.long_net:
            extra["long_nets"] = a.long_net
        out, info = generate(name, cdl_fn(), a.out, resize, short, a.spacing_cut,
                             fold=fold_fn() if fold_fn else None, drop_ring=a.drop_ring, drop_cap=a.drop_cap,
                             open_ring=a.open_ring, **extra)
    except GalopError as e:
        print(f"error: {e}")
        return 1
    x0, y0, x1, y1 = info["box"]
    bands = f", {info['bands']} bands" if "bands" in info else ""
    print(f"layout: {name} -> {out} ({(x1 - x0) / 1000:.1f} x {(y1 - y0) / 1000:.1f} um{bands})")
    return 0
