"""Draw a small PNG of a GDS cell with KLayout (klayout.lay LayoutView) and the kit's layer colours."""
import sys
from pathlib import Path

from . import kit


def render(gds: Path, png: Path, width=1200, max_kb=300):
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
    kb = png.stat().st_size / 1024
    if kb > max_kb and width > 300:
        return render(gds, png, int(width * 0.7), max_kb)
    return png, kb


if __name__ == "__main__":
    p, kb = render(Path(sys.argv[1]), Path(sys.argv[2]))
    print(f"png: {p} ({kb:.0f} kB)")
