"""Layout generator of the delay cell (cells/delay_cell/delay_cell.sp.j2).

The device list, nets and sizes come from the LVS CDL (galop.netlist.delay_cell(sim=False), i.e. from
galop.sizing.SIZES), so a size change in the template or in SIZES re-draws the cell; nothing is
hard-coded here but the placement order of the nets. Net order of the channel: the caps' nets next to
vss so each MIM plate spans both of its tracks.
Run: python cells/delay_cell/layout.py [--out build/gds/galop_delay_cell.gds]
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from galop import netlist  # noqa: E402
from galop.layout import cellgen  # noqa: E402

NAME = "galop_delay_cell"


def cdl() -> str:
    return netlist.delay_cell(name=NAME, sim=False)


def main(argv=None):
    return cellgen.main(NAME, cdl, argv)


if __name__ == "__main__":
    sys.exit(main())
