"""Process-kit access: force PDK=ihp-sg13g2, validate corners, prepare ngspice run folders.

The machine's default PDK is sky130A, so every tool run gets an environment with PDK=ihp-sg13g2, and the
kit's .spiceinit is copied beside each deck (it loads the PSP/R3 OSDI models through $PDK_ROOT/$PDK).
"""
import os
import shutil
from pathlib import Path

from . import GalopError

PDK_NAME = "ihp-sg13g2"
MOS_CORNERS = ("tt", "ss", "ff", "sf", "fs")
#: MIM cap corner that goes with each MOS corner (slow silicon with the largest caps, fast with the smallest)
CAP_FOR = {"tt": "cap_typ", "ss": "cap_wcs", "ff": "cap_bcs", "sf": "cap_typ", "fs": "cap_typ"}
#: poly-resistor corner that goes with each MOS corner, the same way: slow silicon with the highest sheet
#: resistance (rppd 286 ohm/sq: the least reference current of cells/pd_bias), fast with the lowest (234)
RES_FOR = {"tt": "res_typ", "ss": "res_wcs", "ff": "res_bcs", "sf": "res_typ", "fs": "res_typ"}


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GalopError("environment: PDK_ROOT is not set; export PDK_ROOT=/path/to/pdks (holding ihp-sg13g2)")
    kit = Path(root) / PDK_NAME
    if not (kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file():
        raise GalopError(f"{kit}/libs.tech/ngspice/models/cornerMOSlv.lib: IHP SG13G2 kit not found; "
                         "install the kit under $PDK_ROOT/ihp-sg13g2")
    return kit


def env() -> dict:
    """Environment for every tool run: PDK forced to ihp-sg13g2."""
    e = dict(os.environ)
    pdk_root()
    e["PDK"] = PDK_NAME
    return e


def check_corner(corner: str, where: str = "corner") -> str:
    if corner not in MOS_CORNERS:
        raise GalopError(f"{where}: unknown corner '{corner}'; use one of {', '.join(MOS_CORNERS)}")
    return corner


def parse_corners(s: str, where: str = "--corners") -> list:
    """'tt27,ss0,ff85' -> [('tt', 27), ('ss', 0), ('ff', 85)]; an unknown corner or a missing temperature
    is a one-line error."""
    out = []
    for c in s.split(","):
        k = c.rstrip("0123456789")
        if k == c:
            raise GalopError(f"{where}: corner '{c}' has no temperature; write it as e.g. tt27 or ss0")
        out.append((check_corner(k, where), int(c[len(k):])))
    return out


def model_libs(corner: str, mismatch: bool = False, res: bool = False) -> str:
    """The .lib lines for a corner (MOS lv, MIM and, with res=True, the poly resistors), optionally with the
    kit's mismatch sections (they exist for every MOS, cap and resistor corner used here)."""
    check_corner(corner)
    mm = "_mismatch" if mismatch else ""
    out = (f".lib cornerMOSlv.lib mos_{corner}{mm}\n"
           f".lib cornerCAP.lib {CAP_FOR[corner]}{mm}\n")
    if res:
        out += f".lib cornerRES.lib {RES_FOR[corner]}{mm}\n"
    return out


def prepare_run_dir(path: Path) -> Path:
    """Create a run folder and copy the kit's .spiceinit into it (by command, each time)."""
    path.mkdir(parents=True, exist_ok=True)
    src = pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copyfile(src, path / ".spiceinit")
    return path


def kit_runner(kind: str) -> Path:
    """The kit's KLayout runner script: kind 'drc' -> run_drc.py, 'lvs' -> run_lvs.py."""
    p = pdk_root() / "libs.tech" / "klayout" / "tech" / kind / f"run_{kind}.py"
    if not p.is_file():
        raise GalopError(f"{p}: kit {kind.upper()} runner not found; install the kit's KLayout files")
    return p
