"""Process-kit access: force PDK=ihp-sg13g2, validate corners, prepare ngspice run folders.

The machine's default PDK is sky130A, so every tool run gets an environment with PDK=ihp-sg13g2, and the
kit's .spiceinit is copied beside each deck (it loads the PSP/R3 OSDI models through $PDK_ROOT/$PDK).
"""
import os
import re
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
#: diode corner section per MOS corner (cornerDIO.lib has tt/ss/ff; its sections differ only in the schottky)
DIO_FOR = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}
#: the temperatures (C) of the benches' corner labels (spec/spec.csv conditions: 0/27/85 C)
TEMPS = (0, 27, 85)
# Every bench deck takes its model lines from model_libs (and pad_libs for the kit pad's devices) and nowhere
# else: galop.netlist.render and galop.ngspice.run_deck refuse a deck whose kit corner-library lines are not
# this mapping's sections for its corner label (check_deck, deck_corners). The mapping itself is held to the
# kit's documented sense by a simulation of unit devices at every label (galop/corner_sense.py, make corner-sense,
# run in `make test` before any bench): a swapped or retyped section fails there, naming this file.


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


def check_corner(corner: str, where: str = "galop/pdk.py model_libs") -> str:
    if corner not in MOS_CORNERS:
        raise GalopError(f"{where}: unknown corner '{corner}'; use one of {', '.join(MOS_CORNERS)} "
                         "(the corner labels galop/pdk.py maps to kit sections)")
    return corner


def check_temp(temp, where: str = "galop/pdk.py") -> float:
    """A temperature label must be one the corner sense check covers (TEMPS)."""
    try:
        t = float(temp)
    except (TypeError, ValueError):
        t = None
    if t is None or t not in TEMPS:
        raise GalopError(f"{where}: temperature '{temp}' C is not a checked label; use one of "
                         f"{', '.join(map(str, TEMPS))} (galop/pdk.py TEMPS, checked by make corner-sense)")
    return t


def parse_corners(s: str, where: str = "--corners") -> list:
    """'tt27,ss0,ff85' -> [('tt', 27), ('ss', 0), ('ff', 85)]; an unknown corner or a missing temperature
    is a one-line error."""
    out = []
    for c in s.split(","):
        k = c.rstrip("0123456789")
        if k == c:
            raise GalopError(f"{where}: corner '{c}' has no temperature; write it as e.g. tt27 or ss0")
        out.append((check_corner(k, where), int(check_temp(c[len(k):], where))))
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


def pad_libs(corner: str) -> str:
    """Model sections of the kit pad's devices (hv MOS at the deck's corner, rppd and diodes paired with it)."""
    check_corner(corner)
    return (f".lib cornerMOShv.lib mos_{corner}\n.lib cornerRES.lib {RES_FOR[corner]}\n"
            f".lib cornerDIO.lib {DIO_FOR[corner]}\n")


def _sections(corner: str) -> dict:
    """{kit corner library: section} that model_libs and pad_libs (the one checked place) give a corner label."""
    return {Path(f).name: sec for f, sec in _LIB.findall(model_libs(corner, res=True) + pad_libs(corner))}


_LIB = re.compile(r"^[ \t]*\.lib[ \t]+\"?([^\s\"]+)\"?[ \t]+(\S+)[ \t]*$", re.M | re.I)
_TEMP = re.compile(r"^[ \t]*\.temp[ \t]+(\S+)", re.M | re.I)


def deck_corners(text: str, where: str) -> tuple:
    """(corner labels, kit lines): the labels whose model_libs/pad_libs sections are exactly the kit
    corner-library lines (.lib <dir/>corner*.lib <section>) of a deck, and those lines. No such line: every
    label. A line that no label's mapping gives (a swapped, retyped or mixed section) is a one-line error."""
    lines = [(Path(f).name, sec) for f, sec in _LIB.findall(text) if Path(f).name.lower().startswith("corner")]
    ok = []
    for c in MOS_CORNERS:
        want = _sections(c)
        if all(f in want and sec.lower() in (want[f], want[f] + "_mismatch") for f, sec in lines):
            ok.append(c)
    if not ok:
        got = ", ".join(f"{f} {s}" for f, s in lines)
        raise GalopError(f"{where}: the deck's kit model lines ({got}) are no one corner label's sections in "
                         "galop/pdk.py; take them from galop.pdk.model_libs(corner) (and pad_libs) only")
    return tuple(ok), lines


def check_deck(text: str, corner: str, temp, where: str) -> str:
    """A bench deck labelled corner/temp: its kit model lines must be this mapping's sections for that label
    and its one .temp line must equal the label (else a one-line error naming the deck)."""
    check_corner(corner, where)
    t = check_temp(temp, where)
    ok, lines = deck_corners(text, where)
    if not lines:
        raise GalopError(f"{where}: deck labelled {corner} loads no kit corner library; put "
                         "galop.pdk.model_libs(corner) in it")
    if corner not in ok:
        got = ", ".join(f"{f} {s}" for f, s in lines)
        raise GalopError(f"{where}: deck labelled '{corner}' loads {got}, the sections galop/pdk.py gives "
                         f"{'/'.join(ok)}; render it with galop.pdk.model_libs('{corner}')")
    temps = _TEMP.findall(text)
    if len(temps) != 1 or float(temps[0]) != t:
        raise GalopError(f"{where}: deck labelled {corner}/{t:g} C has .temp line(s) {temps or 'none'}; "
                         "write exactly one '.temp' line of the label's temperature in its template")
    return text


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
