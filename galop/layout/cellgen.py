"""Command line shared by the cells' layout.py generators: build the row cell from the CDL, write
build/gds/<cell>.gds and the CDL beside it. No fault options: the CI's planted faults are patches applied
to a copy of the sources (tests/faults/, galop/faults.py).
"""
import argparse
from pathlib import Path

from .. import BUILD, GalopError
from . import export, rowcell

GDS_DIR = BUILD / "gds"


def generate(name, cdl_text, out=None, fold=None, **opts):
    """fold: maximum width (nm) -> the cell is folded into bands (rowcell.build_folded).
    opts: further rowcell.build options (compact=True, quiet=..., joined=...: the line's cells)."""
    sub = rowcell.parse_cdl(cdl_text, name)
    if not sub.devs:
        raise GalopError(f"{name}: CDL has no devices; check the template")
    kw = dict(opts)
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
    a = ap.parse_args(argv)
    try:
        extra = dict(opts_fn()) if opts_fn else {}
        out, info = generate(name, cdl_fn(), a.out, fold=fold_fn() if fold_fn else None, **extra)
    except GalopError as e:
        print(f"error: {e}")
        return 1
    x0, y0, x1, y1 = info["box"]
    bands = f", {info['bands']} bands" if "bands" in info else ""
    print(f"layout: {name} -> {out} ({(x1 - x0) / 1000:.1f} x {(y1 - y0) / 1000:.1f} um{bands})")
    return 0
