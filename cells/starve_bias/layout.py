"""Layout generator of the starve bias DAC (cells/starve_bias/starve_bias.sp.j2).

The device list, nets and sizes come from the LVS CDL (galop.netlist.starve_bias(sim=False), i.e. from
galop.sizing.SIZES), so a size change in the template or in SIZES re-draws the cell; nothing is
hard-coded here. Each DAC unit leg (m copies) is its own PCell instance, as simulated; the
decaps sit over the channel on their own tracks.
Run: python cells/starve_bias/layout.py
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from galop import netlist  # noqa: E402
from galop.layout import cellgen  # noqa: E402

NAME = "galop_starve_bias"


def cdl() -> str:
    return netlist.starve_bias(sim=False)


def main(argv=None):
    return cellgen.main(NAME, cdl, argv)


if __name__ == "__main__":
    sys.exit(main())
