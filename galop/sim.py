"""Small simulation jobs shared by the hand analysis and the benches (one deck per call, picklable).

Each job renders its deck from the cell templates into build/sim/<tag>/, copies the kit's .spiceinit
beside it and runs ngspice once (one thread). Job tuples are plain so a process pool can map them.
"""
from pathlib import Path

from . import BUILD, GalopError
from . import netlist, ngspice, pdk
from .sizing import SIZES

VDD = 1.2


def bits(code: int) -> list:
    return [(code >> i) & 1 for i in range(8)]


def stage_ring(job) -> dict:
    """12-stage ring of delay cells + the bias DAC: td at (code, corner, temp). Twelve stages keep the
    ring period (24 td) long enough for full-swing edges, as in the line (a 4-stage ring did not)."""
    code, corner, temp, tag = job[:4]
    p = dict(SIZES, **(job[4] if len(job) > 4 else {}))
    pdk.check_corner(corner)
    d = pdk.prepare_run_dir(BUILD / "sim" / tag / f"sr_{corner}_{temp}_{code}{p.get('_sfx', '')}")
    txt = netlist.render("delay_cell/tb_stage_ring.sp.j2", libs=pdk.model_libs(corner), temp=temp,
                         cell=netlist.delay_cell(p=p), bias=netlist.starve_bias(p=p), vdd=VDD, code=code,
                         bits=bits(code), corner=corner, tstep=p.get("_tstep", "10p"), tstop=p.get("_tstop", "30n"), n=12,
                         cw_op=p.get("_cw_op", 0), cw_on=p.get("_cw_on", 0))
    (d / "tb.sp").write_text(txt)
    m = ngspice.run_deck(d / "tb.sp")["meas"]
    if not {"ta", "tb"} <= set(m):
        raise GalopError(f"{d / 'tb.sp'}: the stage ring did not oscillate twice within {p.get('_tstop', '30n')}; see tb.log")
    return dict(code=code, corner=corner, temp=temp, td_ps=(m["tb"] - m["ta"]) / (2 * 12) * 1e12)


def bias_dc(job) -> dict:
    """Supply current of the starve-bias DAC alone (DC) at (code, corner, temp, en)."""
    code, corner, temp, en, tag = job
    d = pdk.prepare_run_dir(BUILD / "sim" / tag / f"bias_{corner}_{temp}_{code}_{en}")
    txt = netlist.render("starve_bias/tb_bias_dc.sp.j2", libs=pdk.model_libs(corner), temp=temp,
                         bias=netlist.starve_bias(), vdd=VDD, code=code, bits=bits(code), en=en, corner=corner)
    (d / "tb.sp").write_text(txt)
    m = ngspice.run_deck(d / "tb.sp")["meas"]
    return dict(code=code, corner=corner, temp=temp, en=en, idd_ua=m["idd"] * 1e6, vbn=m["vbn_v"],
                vbp=m["vbp_v"])
