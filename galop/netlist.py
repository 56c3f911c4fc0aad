"""Render cell and bench netlists from the jinja2 templates in cells/<cell>/.

One template serves simulation (devices are kit subcircuits: instance prefix X) and LVS CDL (M/C prefixes),
so the layout is always checked against exactly what was simulated.
"""
import re

import jinja2

from . import GalopError, pdk

from . import CELLS
from .sizing import SIZES

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CELLS)), undefined=jinja2.StrictUndefined,
                          trim_blocks=False, keep_trailing_newline=True)


_DEV = re.compile(r"^\S+\s.*\b(sg13_lv_[np]mos)\s+w=([\d.]+)u\s+l=([\d.]+)u\s+ng=(\d+)", re.M)


def check_model_range(text: str, where: str) -> str:
    """Refuse devices outside the kit model's range (L 0.13-10 um, W 0.15-10 um per finger): a 24 um
    finger rendered fine and then gave the line a NaN operating point in ngspice."""
    for m in _DEV.finditer(text):
        w, l, ng = float(m.group(2)), float(m.group(3)), int(m.group(4))
        if not (0.13 <= l <= 10 and 0.15 <= w / ng <= 10):
            raise GalopError(f"{where}: {m.group(0).split()[0]} W/ng={w / ng:g} um L={l:g} um is outside the "
                             "sg13_lv model range (W 0.15-10 um per finger, L 0.13-10 um); change galop/sizing.py")
    return text


def render(template: str, **kw) -> str:
    """Render a template; a bench deck (one given libs=) must carry its corner label (corner=, temp=) and its
    kit model lines must be galop.pdk's sections for that label (pdk.check_deck: one checked mapping)."""
    if "libs" in kw and ("corner" not in kw or "temp" not in kw):
        raise GalopError(f"cells/{template}: a bench deck rendered with libs= must name its label; pass "
                         "corner= and temp= to galop.netlist.render")
    text = check_model_range(_ENV.get_template(template).render(**kw), f"cells/{template}")
    if kw.get("libs"):          # libs="": a render without models (structure tests), which ngspice cannot run
        pdk.check_deck(text, kw["corner"], kw["temp"], f"cells/{template} ({kw['corner']}/{kw['temp']} C)")
    return text


def delay_cell(name="galop_delay_cell", sim=True, p=None, mux=False) -> str:
    """mux=True: the line's stage 0 (inverter A as a starved AOI22 selecting the PRF clock or the ring)."""
    return render("delay_cell/delay_cell.sp.j2", name=name, X="X" if sim else "", p=p or SIZES, mux=mux)


def starve_bias(sim=True, p=None) -> str:
    return render("starve_bias/starve_bias.sp.j2", X="X" if sim else "", p=p or SIZES)


def pd_bias(sim=True, p=None) -> str:
    """The issue-14 stage's bias DAC with its poly-resistor reference (cells/pd_bias)."""
    from .sizing import PD_SIZES
    return render("pd_bias/pd_bias.sp.j2", X="X" if sim else "", p=p or PD_SIZES)


def line32(sim=True, p=None) -> str:
    """The 32-stage line (no fault options: the planted faults are patches on a copy, tests/faults/)."""
    p = p or SIZES
    cell = delay_cell(sim=sim, p=p)
    cell += delay_cell("galop_delay_cell_mux", sim=sim, p=p, mux=True)
    return render("line32/line32.sp.j2", cell=cell, bias=starve_bias(sim=sim, p=p), X="X" if sim else "", p=p)


_IDEAL = re.compile(r"^\s*[VIBEFGHRLKSWA]\w*\s.*$", re.M)


def ideal_elements(text: str) -> list:
    """Lines of a cell netlist that are ideal or behavioural elements (sources, controlled sources, ideal
    R/L/K, switches, XSPICE A-devices). A signed-off cell may hold only kit devices (M/C, or X calls of kit
    and own subcircuits); ideal elements live in benches (tb_*.sp.j2) only."""
    return [m.group(0).strip() for m in _IDEAL.finditer(text) if not _KIT_RES.match(m.group(0))]


#: an R line of the LVS form whose model is one of the kit's poly resistors (cells/pd_bias: rppd) is a kit
#: device, not an ideal resistor: it is simulated through the kit's subcircuit (X form) with its corners
_KIT_RES = re.compile(r"^\s*R\w*\s+\S+\s+\S+\s+(rppd|rsil|rhigh)\s+w=", re.M)
