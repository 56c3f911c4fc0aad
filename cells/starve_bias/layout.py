"""Layout generator of the starve bias DAC (cells/starve_bias/starve_bias.sp.j2).

The device list, nets and sizes come from the LVS CDL (galop.netlist.starve_bias(sim=False), i.e. from
galop.sizing.SIZES), so a size change in the template or in SIZES re-draws the cell; nothing is
hard-coded here. Each DAC unit leg (m copies) is its own PCell instance, as simulated; the
decaps sit over the channel on their own tracks. The 87 unit legs would make a 726 um row, so the cell
is folded into bands no wider than the delay cell (galop.layout.rowcell.build_folded): the line's
footprint is then set by its 32 stages, not by the bias.
Run: python cells/starve_bias/layout.py
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from galop import netlist  # noqa: E402
from galop.layout import cellgen, rowcell  # noqa: E402

NAME = "galop_starve_bias"


def cdl() -> str:
    return netlist.starve_bias(sim=False)


def fold_width() -> int:
    """Width (nm) of the delay cell as drawn now: the bias is folded to it."""
    import importlib.util   # cells/delay_cell/layout.py: the stage as the line draws it (compact)
    spec = importlib.util.spec_from_file_location("delay_cell_layout",
                                                  Path(__file__).resolve().parents[1] / "delay_cell" / "layout.py")
    stage = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(stage)
    sub = rowcell.parse_cdl(netlist.delay_cell(sim=False), "galop_delay_cell")
    x0, _, x1, _ = rowcell.build(sub, **stage.opts())[1]["box"]
    return x1 - x0


def main(argv=None):
    return cellgen.main(NAME, cdl, argv, fold_fn=fold_width)


if __name__ == "__main__":
    sys.exit(main())
