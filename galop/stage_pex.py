"""Magic RC extraction of the stage's sizing chain (issue 14): the extracted view galop.stage_bench sizes in.

The chain (cells/pd_stage/layout.py: N abutted galop_pd_stage cells, top cell galop_pd_chain) is extracted
the way the line is (galop/pex.py): flat (subcell labels removed, so only the chain's ports name nets),
`extract do resistance`, `extresist`, MIM caps kept as cap_cmim devices, magic#550's coupling double count
corrected (pex.fix_extresist_caps), sub-0.5 ohm resistors merged and fast resistor nodes eliminated
(pex.reduce_rc, pex.eliminate_nodes: exact at DC). Every net the bench probes (op<k>, on<k>, edge<k>) is a
port of the chain, so no extra labels are needed; the ports are put in the schematic's order.
The bias DAC (cells/starve_bias) is simulated from its schematic beside the extracted chain: it is a DC
source with decaps; what its distribution wiring does to the stages (vbn/vbp along the chain) is in the
chain's extraction.
Cache: build/stage_pex/<sha256 of the GDS and this module>/galop_pd_chain_pex.spice.
"""
import fcntl
import hashlib
import json
import subprocess
import sys
import time
from pathlib import Path

from . import BUILD, GalopError
from . import pex
from .pdk import env

OUT = BUILD / "stage_pex"
TOP = "galop_pd_chain"
GDS = BUILD / "gds" / f"{TOP}.gds"


def layout(path: Path = GDS) -> Path:
    """Draw the chain with its generator (cells/pd_stage/layout.py) unless the GDS exists."""
    if path.is_file():
        return path
    gen = Path(__file__).resolve().parent.parent / "cells" / "pd_stage" / "layout.py"
    if not gen.is_file():
        raise GalopError(f"{gen}: the stage's layout generator is missing; it draws {path}")
    p = subprocess.run([sys.executable, str(gen), "--out", str(path)], capture_output=True, text=True, env=env())
    if p.returncode != 0 or not path.is_file():
        raise GalopError(f"{gen}: the chain layout failed ({(p.stdout + p.stderr).strip()[-200:]}); run it by hand")
    return path


def _sch_ports() -> list:
    from .stage_bench import chain_netlist
    h = next(l for l in chain_netlist(sim=True).splitlines() if l.startswith(f".subckt {TOP} "))
    return h.split()[2:]


def _order_ports(raw: str, sch_ports: list) -> str:
    lines = pex._logical_lines(raw)
    subs = pex._subckts(lines)
    if TOP not in subs:
        raise GalopError(f"{OUT}: Magic's netlist has no subcircuit {TOP}; read magic.log there")
    h, _, ports = subs[TOP]
    if sorted(ports) != sorted(sch_ports):
        extra, missing = set(ports) - set(sch_ports), set(sch_ports) - set(ports)
        raise GalopError(f"{OUT}: extracted ports differ from the schematic (extra {sorted(extra)[:5]}, missing "
                         f"{sorted(missing)[:5]}); check the chain's port labels (cells/pd_stage/layout.py)")
    return "\n".join(lines[:h] + [f".subckt {TOP} " + " ".join(sch_ports)] + lines[h + 1:]) + "\n"


def extract(gds: Path = None, force=False) -> Path:
    gds = layout(Path(gds or GDS))
    key = hashlib.sha256(gds.read_bytes() + Path(__file__).read_bytes() + Path(pex.__file__).read_bytes()).hexdigest()[:16]
    d = OUT / key
    final = d / f"{TOP}_pex.spice"
    if final.is_file() and not force:
        return final
    d.mkdir(parents=True, exist_ok=True)
    with open(d / ".lock", "w") as lock:    # two processes (make -j2: stage-pex-short, kpex-delay) extract once
        fcntl.flock(lock, fcntl.LOCK_EX)
        if final.is_file() and not force:
            return final
        return _extract(gds, d, final, key)


def _extract(gds: Path, d: Path, final: Path, key: str) -> Path:
    t0 = time.time()
    flat = pex._flatten_all(gds, d / f"{TOP}_flat.gds")
    raw = d / f"{TOP}_magic.spice"
    (d / "ext.tcl").write_text(pex.MAGIC_SCRIPT.format(gds=flat.name, top=TOP, out=raw.name))
    try:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(pex.magicrc()), "ext.tcl"], cwd=d,
                           env=env(), capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise GalopError("magic: not on PATH; install Magic 8.3 (make setup checks it)") from None
    (d / "magic.log").write_text(p.stdout + p.stderr)
    if not raw.is_file():
        raise GalopError(f"{d}/magic.log: Magic wrote no netlist (exit {p.returncode}); read the log")
    fixed, capfix = pex.fix_extresist_caps(raw.read_text())
    text, n_merged = pex.reduce_rc(_order_ports(fixed, _sch_ports()))
    text, n_elim = pex.eliminate_nodes(text)
    final.write_text(text)
    (d / "meta.json").write_text(json.dumps(dict(gds=str(gds), key=key, seconds=round(time.time() - t0, 1),
                                                 merged=n_merged, eliminated=n_elim), indent=1))
    return final


def extracted_chain() -> str:
    return extract().read_text()
