"""DELIBERATE TEST BUG tools (tests/faults/lib/, owned by the tests, never by the product): damage a COPY of the
digital block's routed GDS or of its LVS netlist, for the digital_* fault files (galop/faults.py).

m1_box: a free-standing Metal1 rectangle W x H nm in the block's top cell, placed in the first spot of a coarse
  scan from the lower-left corner where no Metal1 lies within KEEP nm (so only the rectangle itself can break a
  rule: M1.a min width 0.16 um, M1.d min area 0.09 um^2 in the kit deck). Writes the copy as TOP.gds beside the
  original (the product's LVS/DRC runners name the top cell after the file).
drop_instance / move_instance: the CDL copy with one logic-cell instance (the first instance of CELL, its '+'
  continuation lines too) removed, or moved to the end of the top subcircuit (a benign edit: the just-inside
  twin of the missing-cell fault, which LVS must still PASS).
A block or netlist that does not fit (no such cell, no free spot) is a one-line GalopError naming the file.
"""
from pathlib import Path

from galop import GalopError

KEEP = 1000             # nm of free Metal1 all round the rectangle (M1.b space is 180 nm)
M1 = (8, 0)


def m1_box(gds: Path, out: Path, w_nm: int, h_nm: int, top: str = "galop_ctrl") -> str:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise GalopError(f"{gds}: no top cell {top}; the fault names a cell the block no longer has")
    li = ly.layer(*M1)
    reg = kdb.Region(cell.begin_shapes_rec(li))
    b = cell.bbox()
    step = 500
    for y in range(b.bottom + 2000, b.top - 2000, step):
        for x in range(b.left + 2000, b.right - 2000, step):
            box = kdb.Box(x, y, x + w_nm, y + h_nm)
            if reg.interacting(kdb.Region(box.enlarged(KEEP, KEEP))).is_empty():
                cell.shapes(li).insert(box)
                out.parent.mkdir(parents=True, exist_ok=True)
                ly.write(str(out))
                return f"Metal1 {w_nm / 1000:.3f} x {h_nm / 1000:.3f} um at ({x / 1000:.2f}, {y / 1000:.2f}) um"
    raise GalopError(f"{gds}: no spot with {KEEP} nm of free Metal1 for the planted rectangle; widen the scan")


def _instance(lines: list, cell: str, path) -> tuple:
    top = next((i for i, l in enumerate(lines) if l.lower().startswith(".subckt galop_ctrl")), None)
    if top is None:
        raise GalopError(f"{path}: no '.subckt galop_ctrl' line; the fault needs the block's LVS netlist")
    for i in range(top + 1, len(lines)):
        if lines[i].lower().startswith(".ends"):
            break
        if lines[i].startswith("X"):
            j = i + 1
            while j < len(lines) and lines[j].startswith("+"):
                j += 1
            if cell in " ".join(lines[i:j]).split():
                end = next(k for k in range(j, len(lines)) if lines[k].lower().startswith(".ends"))
                return i, j, end
    raise GalopError(f"{path}: no instance of {cell} in galop_ctrl; name a cell the block uses")


def drop_instance(cdl: Path, cell: str = "sg13g2_nand2_1") -> str:
    lines = cdl.read_text().splitlines()
    i, j, _ = _instance(lines, cell, cdl)
    gone = lines[i].split()[0]
    cdl.write_text("\n".join(lines[:i] + lines[j:]) + "\n")
    return f"instance {gone} ({cell}) removed"


def move_instance(cdl: Path, cell: str = "sg13g2_nand2_1") -> str:
    lines = cdl.read_text().splitlines()
    i, j, end = _instance(lines, cell, cdl)
    moved = lines[i].split()[0]
    cdl.write_text("\n".join(lines[:i] + lines[j:end] + lines[i:j] + lines[end:]) + "\n")
    return f"instance {moved} ({cell}) moved to the end of galop_ctrl"


GDS = "build/digital/orfs/results/ihp-sg13g2/galop_ctrl/base/6_final.gds"
CDL = "build/digital/signoff/galop_ctrl_lvs_full.cdl"
FAULT = "build/digital/fault"


def main(argv: list, what: str, *args) -> int:
    """A digital_* fault file's body: argv[1] is the copy; `what` is m1_box (args w_nm, h_nm: the damaged GDS
    written to FAULT/galop_ctrl.gds) or drop_instance / move_instance (the GDS and the CDL copied to FAULT/, the
    CDL damaged). Prints what was done; a misfit is a one-line error and exit 2."""
    import shutil
    c = Path(argv[1])
    d = c / FAULT
    d.mkdir(parents=True, exist_ok=True)
    try:
        if what == "m1_box":
            print("drew " + m1_box(c / GDS, d / "galop_ctrl.gds", *args))
        else:
            shutil.copyfile(c / GDS, d / "galop_ctrl.gds")
            shutil.copyfile(c / CDL, d / "galop_ctrl.cdl")
            print({"drop_instance": drop_instance, "move_instance": move_instance}[what](d / "galop_ctrl.cdl"))
    except GalopError as e:
        print(f"error: {e}")
        return 2
    return 0
