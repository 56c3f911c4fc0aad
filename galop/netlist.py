"""Render cell and bench netlists from the jinja2 templates in cells/<cell>/.

One template serves simulation (devices are kit subcircuits: instance prefix X) and LVS CDL (M/C prefixes),
so the layout is always checked against exactly what was simulated.
"""
import jinja2

from . import CELLS
from .sizing import SIZES

_ENV = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CELLS)), undefined=jinja2.StrictUndefined,
                          trim_blocks=False, keep_trailing_newline=True)


def render(template: str, **kw) -> str:
    return _ENV.get_template(template).render(**kw)


def delay_cell(name="galop_delay_cell", sim=True, starve_scale=1.0, open_cap_bit=None, p=None) -> str:
    return render("delay_cell/delay_cell.sp.j2", name=name, X="X" if sim else "", p=p or SIZES,
                  starve_scale=starve_scale, open_cap_bit=open_cap_bit)


def starve_bias(sim=True, p=None) -> str:
    return render("starve_bias/starve_bias.sp.j2", X="X" if sim else "", p=p or SIZES)


def line32(sim=True, starve_stage=None, p=None, open_cap_bit=None) -> str:
    """The 32-stage line; starve_stage=k puts the half-width starve fault in stage k (planted fault)."""
    p = p or SIZES
    cell = delay_cell(sim=sim, p=p, open_cap_bit=open_cap_bit)
    fault = "" if starve_stage is None else delay_cell("galop_delay_cell_fault", sim=sim, starve_scale=0.5, p=p)
    return render("line32/line32.sp.j2", cell=cell, cell_fault=fault, bias=starve_bias(sim=sim, p=p), X="X" if sim else "", p=p,
                  starve_stage=-1 if starve_stage is None else starve_stage)
