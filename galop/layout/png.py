"""Draw a small PNG of a GDS cell with KLayout (klayout.lay LayoutView) and the kit's layer colours."""
import sys
from pathlib import Path

from . import kit


#: committed views stay under the brief's 300 kB (decimal: 300 000 bytes), with a margin
MAX_BYTES = 280_000


def render(gds: Path, png: Path, width=1200, max_bytes=MAX_BYTES):
    kit.db()
    import klayout.lay as lay
    v = lay.LayoutView()
    v.load_layout(str(gds), True)
    v.load_layer_props(str(kit.klayout_dir() / "tech" / "sg13g2.lyp"))
    v.max_hier()
    v.zoom_fit()
    bb = v.active_cellview().cell.dbbox()
    h = max(200, int(width * bb.height() / max(bb.width(), 1e-9)))
    h = min(h, 1600)
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    v.save_image(str(png), width, h)
    n = png.stat().st_size
    if n > max_bytes and width > 300:
        return render(gds, png, int(width * 0.8), max_bytes)
    return png, n / 1000


if __name__ == "__main__":
    p, kb = render(Path(sys.argv[1]), Path(sys.argv[2]))
    print(f"png: {p} ({kb:.0f} kB)")
