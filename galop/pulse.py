"""Pulse-mode bench of the line: the 32 masked edge times at a calibrated code.

The rows measured on these edges (edge_mismatch, edge30_error, dbbpsk_shift, and the channel centre on the
pulse) are defined once in galop/metrics.py, which every bench calls; stage_delays and edge_mismatch_pct are
re-exported here for the sizing aids (galop/mismatch_groups.py, galop/stage_bench.py).
"""
import json

import numpy as np

from . import BUILD, GalopError
from . import metrics, netlist, ngspice, pdk
from .ring import _cached
from .sim import VDD, bits
from .sizing import SIZES

TCLK = 0.3e-9
#: 2 ps: the mean stage delay converges to 0.06 % of the 1 ps result (tt/27, code 63: 10 ps +1.6 %, 5 ps
#: +0.43 %, 2 ps +0.06 %); the pulse's td is what the channel centre is judged on.
TSTEP = "2p"
#: Monte Carlo and fault runs: 5 ps (2.5x faster). The step's common +0.4 % is taken out by a seed-0 run at the
#: same step: mismatch sigma is a ratio; edge-30 error and DB-BPSK shift (absolute references) scale the runs'
#: times by the nominal 2 ps / 5 ps td ratio (galop.metrics.step_scale).
TSTEP_MC = "5p"
CLOAD = "3f"  # a combiner input (one gate of the 15-input combiner) - replaced by the real cell in issue 5


def pulse_job(job) -> dict:
    """job = (code, corner, temp, tag, seed or 0, variant) -> edge times (s) and supply charge."""
    code, corner, temp, tag, seed, var = job
    pdk.check_corner(corner, f"pulse job {tag}")
    step = var.get("tstep", TSTEP)
    d = pdk.prepare_run_dir(BUILD / "sim" / tag / (f"pulse_{corner}_{temp}_{code}_s{seed}"
                                                   + ("" if step == TSTEP else f"_{step}")))
    td_ps = var.get("td_ps", 200.0)
    tstop = TCLK + 0.4e-9 + 33 * td_ps * 1e-12     # 32 edges after the clock's buffers; td_ps from the ring
    line = netlist.line32(p=dict(SIZES, **var.get("p", {})))
    if var.get("mm_only"):
        line = mismatch_only(line, var["mm_only"])
    def deck(klu):
        return netlist.render("line32/tb_pulse.sp.j2", libs=pdk.model_libs(corner, mismatch=seed > 0), temp=temp,
                              line=line, vdd=VDD, code=code, bits=bits(code), corner=corner, mc=seed > 0, seed=seed,
                              tclk=TCLK, tstep=step, tstop=f"{tstop * 1e9:.3f}n", cload=CLOAD, klu=klu)
    # Solver: KLU first. Its operating point took 15 s where the default solver's gmin stepping took 48 s
    # (tt/27 C Monte Carlo deck, session 5; edge times identical to the last digit), about a third of a
    # pulse run. The default solver stays as the fallback for any solver failure: KLU failed one transient
    # at its final time point in session 3 (tt/27 C code 168), and the default solver failed Monte Carlo
    # operating points at ss/0 C that KLU solved (session 4), so either may rescue the other.
    txt = deck(True)
    m = _cached(d, txt)           # an identical deck already run in this build (characterisation, reruns)
    if m is None:
        (d / "tb.sp").write_text(txt)
        try:
            m = ngspice.run_deck(d / "tb.sp")["meas"]
        except GalopError as e:
            if not any(k in str(e).lower() for k in ("op failed", "timestep too small", "aborted", "singular")):
                raise
            print(f"  {d.name}: KLU failed ({str(e)[:80]}...), retrying with the default solver", flush=True)
            txt = deck(False)
            (d / "tb.sp").write_text(txt)
            m = ngspice.run_deck(d / "tb.sp")["meas"]
        (d / "meas.json").write_text(json.dumps(dict(deck=txt, meas=m)))
    t = np.array([m[f"te{k}"] for k in range(32)])
    return dict(code=code, corner=corner, temp=temp, seed=seed, t=t.tolist(), q=m["qdd"], tstep=step)


def mismatch_only(line: str, pattern: str, cells=("galop_delay_cell",)) -> str:
    """The netlist with the kit's mismatch switched off (instance parameter mm_ok=0 of sg13_lv_* and cap_cmim)
    on every device except the stage devices (subcircuits whose name starts with one of `cells`) whose name
    matches `pattern` (a regex on the device name without the X prefix): one group's share of the edge
    mismatch (galop/mismatch_groups.py for the line, galop/stage_bench.py for the issue-14 stage)."""
    import re
    pat, out, cur = re.compile(pattern + r"$"), [], None
    for ln in line.splitlines():
        low = ln.lower()
        if low.startswith(".subckt"):
            cur = ln.split()[1]
        elif low.startswith(".ends"):
            cur = None
        elif ln.startswith("X") and ("sg13_lv_" in ln or "cap_cmim" in ln):
            if not (cur and cur.startswith(tuple(cells)) and pat.match(ln.split()[0][1:])):
                ln += " mm_ok=0"
        out.append(ln)
    return "\n".join(out) + "\n"


# one definition per row: galop/metrics.py
stage_delays = metrics.stage_delays
edge_mismatch_pct = metrics.edge_mismatch_pct
