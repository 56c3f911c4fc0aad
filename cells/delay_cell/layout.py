"""Layout generator of the delay cell (cells/delay_cell/delay_cell.sp.j2).

The device list, nets and sizes come from the LVS CDL (galop.netlist.delay_cell(sim=False), i.e. from
galop.sizing.SIZES), so a size change in the template or in SIZES re-draws the cell; nothing is
hard-coded here. The cell is drawn exactly as in the line, in the two-row floorplan (galop.layout.tworow:
NMOS row, channel, PMOS row, devices in columns so an inverter's NMOS sits under its PMOS, tracks only
over their pins); which ports are quiet distribution nets
and which ports the line joins (op -> next a, on -> late of stage k-2) is read from the line's CDL.
Run: python cells/delay_cell/layout.py [--out build/gds/galop_delay_cell.gds]
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from galop import netlist  # noqa: E402
from galop.layout import cellgen, stack  # noqa: E402

NAME = "galop_delay_cell"


def cdl() -> str:
    return netlist.delay_cell(name=NAME, sim=False)


def opts() -> dict:
    line = netlist.line32(sim=False)
    return dict(compact=True, tworow=True, quiet=stack.quiet_ports(line, "galop_line32", NAME),
                joined=stack.joined_ports(line, "galop_line32", NAME))


def main(argv=None):
    return cellgen.main(NAME, cdl, argv, opts_fn=opts)


if __name__ == "__main__":
    sys.exit(main())
