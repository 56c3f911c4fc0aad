"""Layout generator of the combiner cell (cells/combiner/combiner.sp.j2, CDL galop.combiner_bench.cell(sim=False)).

Hierarchical, like the line: every gate subcircuit of the template (NAND4, inverter, second NAND4,
XOR2, 30 mask muxes, select buffer) is a row cell of the row compiler (galop.layout.rowcell), and the
column assembler (galop.layout.stack) stacks the instances in netlist order (combiner A's tree, B's
tree, XOR, select buffer, muxes 1..30) and joins every multi-pin net (supplies, selects, the tree's
internal nets) with one straight vertical Metal4 column. The result is a tall narrow block meant to stand
beside the 900 um tall line, the mux of stage k at the same height order as the stage. (A flat, folded
row of all ~400 devices was tried first: folded to the line's 117 um width it needed more inter-band
Metal4 columns than the width holds.) Sizes and nets come only from the CDL, so a size change in
galop/combiner_bench.py SIZES re-draws the cell. The CDL written beside the GDS is the template's.
No fault options: the CI's planted faults are patches applied to a copy (tests/faults/, galop/faults.py).
Run: python cells/combiner/layout.py [--out build/gds/galop_combiner.gds]
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from galop import BUILD, GalopError  # noqa: E402
from galop import combiner_bench  # noqa: E402
from galop.layout import stack  # noqa: E402

NAME = "galop_combiner"


def cdl() -> str:
    return combiner_bench.cell(sim=False)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--out", default=str(BUILD / "gds" / f"{NAME}.gds"))
    a = ap.parse_args(argv)
    try:
        text = cdl()
        subs = {s for _, _, s in stack.parse_instances(text, NAME)[0]}
        out = Path(a.out)
        info = stack.to_gds(text, NAME, out)
        out.with_suffix(".cdl").write_text(text)
    except GalopError as e:
        print(f"error: {e}")
        return 1
    print(f"layout: {NAME} -> {out} ({info['width'] / 1000:.1f} x {info['height'] / 1000:.1f} um, "
          f"{len(info['columns'])} Metal4 columns, {len(subs)} row cells)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
