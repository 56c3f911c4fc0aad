"""Layout generator of the 32-stage line (cells/line32/line32.sp.j2, CDL galop.netlist.line32(sim=False)).

Stack, bottom to top: the starve-bias DAC, the mode/code gates and tap loads (drawn side by side in one
two-row cell, galop_line_gates: stack.merge_cells; LVS flattens it against the CDL's gate instances),
then stages 0..31 and the dummy end stages, all in one orientation. Supplies, vbn/vbp and the cap-bank
codes run as straight Metal4 columns through every stage (one Via3 per stage at the same place: the
distribution is the same for every stage); the chain op<k> -> a<k+1> is a short Metal4 column. Each
cell carries its own substrate p+ ring around its NMOS and n+ ring in its n-well around its PMOS. The
dummy stage's edge and output nets go nowhere (unconnected to any combiner bus). Every supply strap carries a
TopMetal2 strap joined to it at each cell (stack.build_compact top_straps: the supply's IR drop up the line).
No fault options: the CI's planted faults are patches applied to a copy (tests/faults/, galop/faults.py).
Run: python cells/line32/layout.py [--name-nets] [--out PATH]
"""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from galop import BUILD, GalopError, netlist  # noqa: E402
from galop.layout import stack  # noqa: E402

NAME = "galop_line32"


def order(inst):
    """Bias first, then the gates in netlist order, then stages 0..31 and the dummy."""
    name, _, sub = inst
    m = re.fullmatch(r"XS(\d+)", name)
    if sub == "galop_starve_bias":
        return (0, 0)
    if m:
        return (2, int(m.group(1)))
    d = re.fullmatch(r"XSD(\d*)", name)
    if d:       # the dummy end stages XSD, XSD2 ... after stage 31, in order (XSD2 sat among the gates
        return (3, int(d.group(1) or 1))      # before: op32 and on33 ran the whole line)
    return (1, 0)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--out", default=str(BUILD / "gds" / f"{NAME}.gds"))
    ap.add_argument("--name-nets", action="store_true",
                    help="label every internal net with its CDL name (text only; for galop.pex's flat extraction)")
    a = ap.parse_args(argv)
    text = netlist.line32(sim=False)
    drawn = text          # what the layout is drawn from (the CDL written beside the GDS is `text`)
    dummy = re.compile(r"^(XSD\d*) (.*) (edged\d*) galop_delay_cell$", re.M)
    if not dummy.search(text):
        print("error: cells/line32/line32.sp.j2: no dummy stage XSD* found in the rendered line")
        return 1
    # the small gates and tap loads (one ~13 um row each when stacked) drawn side by side in one cell
    small = {sub for _, _, sub in stack.parse_instances(drawn, NAME)[0]} - {
        "galop_delay_cell", "galop_delay_cell_mux", "galop_starve_bias"}
    drawn = stack.merge_cells(drawn, NAME, small, "galop_line_gates")
    try:
        # top_straps: TopMetal2 over the supply straps (the supply's IR drop along the line: docs/layout.md)
        info = stack.to_gds(drawn, NAME, Path(a.out), order=order, fold_to="galop_delay_cell", compact=True, tworow=True,
                            name_nets=a.name_nets, top_straps=True)
    except GalopError as e:
        print(f"error: {e}")
        return 1
    Path(a.out).with_suffix(".cdl").write_text(text)
    print(f"layout: {NAME} -> {a.out} ({info['width'] / 1000:.1f} x {info['height'] / 1000:.1f} um, "
          f"{len(info['columns'])} Metal4 columns)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
