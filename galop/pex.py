"""Parasitic extraction of the 32-stage line with Magic (R and C, MIM caps kept as kit devices), and a
smoke re-simulation of the ring against the schematic.

Why Magic and not klayout-pex: the flow notes record that kpex needs its own Python 3.12 environment,
crashes in RC mode on some layouts and fails on hierarchical GDS, and replaces MIM caps by geometric
capacitance unless black-boxed; Magic's IHP tech file extracts `sg13_lv_nmos`/`sg13_lv_pmos`/`cap_cmim`
as kit subcircuit calls with R (extresist) and C (coupling, cthresh 0) in one run.

Extraction is hierarchical: the kit PCells are flattened into our own cells (Magic must see their
geometry as devices), our cells stay cells. Each cell (delay cell, bias, gates) is extracted once with
its internal R and C; the top cell carries the line's wiring (Metal4 columns, track extensions) with its
own R and C, and its coupling to the cells' internal nets (Magic exports those nets as extra cell pins).
A flat extraction of the same line took 187 s on this machine, the hierarchical one about 30 s.

The top subcircuit is rewritten to the schematic port order of galop.netlist.line32(sim=True) (the
names match; only the header order changes), and each stage's internal `on`/`op` instance nets are
renamed after the schematic's nets of that stage by pin position (stage k = the cell whose edge pin is
edge<k>, the dummy = the other one): op<k>, on<k>, vbn, vbp, kb0 ... A net that would get two names is a
connectivity error. The line's benches that probe v(xl.op16) etc. then run unchanged.
Cache: build/pex/<sha256 of the GDS>/ ; `extracted_line32()` re-extracts only when the layout changed.
Usage: python -m galop.pex [--codes 0,255] [--force]
"""
import argparse
import hashlib
import json
import re
import subprocess
import sys
import time
from pathlib import Path

from . import BUILD, GalopError, netlist
from .pdk import env, pdk_root

PEX_DIR = BUILD / "pex"
TOP = "galop_line32"
STAGE = "galop_delay_cell"
MAGIC_SCRIPT = """\
gds read {gds}
load {top}
select top cell
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {out}
quit -noprompt
"""


def magicrc() -> Path:
    p = pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not p.is_file():
        raise GalopError(f"{p}: the kit's Magic setup is missing; install the kit's Magic files")
    return p


def layout_gds(path: Path = None) -> Path:
    """Draw the line (cells/line32/layout.py) into build/pex/ and return the GDS path."""
    path = Path(path or PEX_DIR / f"{TOP}.gds")
    gen = Path(__file__).resolve().parent.parent / "cells" / "line32" / "layout.py"
    p = subprocess.run([sys.executable, str(gen), "--out", str(path)], capture_output=True, text=True, env=env())
    if p.returncode != 0 or not path.is_file():
        raise GalopError(f"{gen}: the line layout failed ({(p.stdout + p.stderr).strip()[-200:]}); run it by hand")
    return path


def _flatten_pcells(gds: Path, out: Path) -> Path:
    """Copy of the GDS with the kit PCells flattened into our own cells (Magic extracts devices only
    from its own geometry); our cell hierarchy is kept."""
    from .layout import kit
    kdb = kit.db()
    ly = kdb.Layout()
    ly.read(str(gds))
    for c in [c for c in ly.each_cell() if c.name.startswith("galop_")]:
        for inst in list(c.each_inst()):
            if not inst.cell.name.startswith("galop_"):
                inst.flatten()
    ly.cleanup()
    ly.write(str(out))
    return out


def _logical_lines(text: str):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def _subckts(lines):
    """{name: (header_index, end_index, ports)} of every .subckt."""
    out, cur = {}, None
    for i, l in enumerate(lines):
        f = l.split()
        if f and f[0].lower() == ".subckt":
            cur = (f[1], i, f[2:])
        elif f and f[0].lower() == ".ends" and cur:
            out[cur[0]] = (cur[1], i, cur[2])
            cur = None
    return out


def finish(raw: str, sch_ports: list) -> str:
    """Rewrite Magic's netlist: top ports in schematic order, stage nets named on<k>/op<k>."""
    lines = _logical_lines(raw)
    subs = _subckts(lines)
    if TOP not in subs or STAGE not in subs:
        raise GalopError(f"{PEX_DIR}: Magic's netlist lacks {TOP} or {STAGE}; read magic.log there")
    h, e, ports = subs[TOP]
    if sorted(ports) != sorted(sch_ports):
        extra, missing = set(ports) - set(sch_ports), set(sch_ports) - set(ports)
        raise GalopError(f"{PEX_DIR}: extracted ports differ from the schematic (extra {sorted(extra)[:5]}, "
                         f"missing {sorted(missing)[:5]}); check the layout's labels")
    sch = _sch_stage_nets()
    n_pins = len(next(iter(sch.values())))
    ren = {}

    def assign(inst, nets, want):
        for got, name in zip(nets, want):
            if got == name:
                continue
            if got in ports or name in ports or ren.get(got, name) != name:
                raise GalopError(f"{PEX_DIR}: extracted stage {inst} pin net {got} would be both "
                                 f"{ren.get(got, got)} and {name}: the layout's connectivity differs")
            ren[got] = name
    dummies = []
    for l in lines[h + 1:e]:
        f = l.split()
        if not (f and f[0][0] in "Xx" and f[-1] == STAGE):
            continue
        nets = f[1:1 + n_pins]
        m = re.fullmatch(r"edge(\d+)", nets[-1])
        if m:
            assign(f[0], nets, sch[f"XS{m.group(1)}"])
        else:
            dummies.append((f[0], nets))
    # dummy stages: matched along the chain by their input net (XSD takes op31, XSD2 takes XSD's op ...)
    sch_d = {k: v for k, v in sch.items() if k.startswith("XSD")}
    for _ in range(len(dummies)):
        for inst, nets in list(dummies):
            a = ren.get(nets[0], nets[0])
            hit = [k for k, v in sch_d.items() if v[0] == a]
            if hit:
                assign(inst, nets, sch_d.pop(hit[0]))
                dummies.remove((inst, nets))
    if dummies or sch_d:
        raise GalopError(f"{PEX_DIR}: dummy stages not matched to the schematic ({[d[0] for d in dummies]} vs "
                         f"{list(sch_d)}); the layout's chain differs")
    if len(ren) < 2 * 31:
        raise GalopError(f"{PEX_DIR}: only {len(ren)} stage nets found to rename; the extracted line "
                         "does not have 32 stages on edge<k> pins")
    out = lines[:h] + [f".subckt {TOP} " + " ".join(sch_ports)]
    for l in lines[h + 1:e]:
        out.append(" ".join(ren.get(t, t) for t in l.split()))
    out += lines[e:]
    return "\n".join(out) + "\n"


def counts(text: str) -> dict:
    """Instantiated (flattened) numbers of R, C and devices of the extracted line."""
    lines = _logical_lines(text)
    subs = _subckts(lines)
    own = {}
    for name, (h, e, _) in subs.items():
        c = dict(R=0, C=0, nmos=0, pmos=0, cmim=0, calls=[])
        for l in lines[h + 1:e]:
            f = l.split()
            if not f:
                continue
            if f[0][0] in "Rr":
                c["R"] += 1
            elif f[0][0] in "Cc":
                c["C"] += 1
            elif f[0][0] in "Xx":
                model = next((t for t in f if t in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim")), None)
                if model:
                    c[{"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "cap_cmim": "cmim"}[model]] += 1
                else:
                    c["calls"].append(f[-1])
        own[name] = c

    def total(name):
        c = dict(own[name])
        t = {k: c[k] for k in ("R", "C", "nmos", "pmos", "cmim")}
        for s in c["calls"]:
            if s in own:
                for k, v in total(s).items():
                    t[k] += v
        return t
    return total(TOP)


def extract(force=False) -> Path:
    """Draw, extract and finish the line; return the cached netlist path (build/pex/<hash>/)."""
    t0 = time.time()
    gds = layout_gds()
    key = hashlib.sha256(gds.read_bytes()).hexdigest()[:16]
    d = PEX_DIR / key
    final = d / f"{TOP}_pex.spice"
    if final.is_file() and not force:
        return final
    d.mkdir(parents=True, exist_ok=True)
    hier = _flatten_pcells(gds, d / f"{TOP}_hier.gds")
    raw = d / f"{TOP}_magic.spice"
    (d / "ext.tcl").write_text(MAGIC_SCRIPT.format(gds=hier.name, top=TOP, out=raw.name))
    t1 = time.time()
    try:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "ext.tcl"], cwd=d,
                           env=env(), capture_output=True, text=True, timeout=1800, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise GalopError("magic: not on PATH; install Magic 8.3 (make setup checks it)") from None
    (d / "magic.log").write_text(p.stdout + p.stderr)
    if not raw.is_file():
        raise GalopError(f"{d}/magic.log: Magic wrote no netlist (exit {p.returncode}); read the log")
    text = finish(raw.read_text(), _sch_ports())
    n = counts(text)
    sch = _sch_counts()
    meta = dict(gds=str(gds), key=key, magic_s=round(time.time() - t1, 1), total_s=round(time.time() - t0, 1),
                extracted=n, schematic=sch)
    (d / "meta.json").write_text(json.dumps(meta, indent=1))
    final.write_text(text)
    return final


def _sch_stage_nets() -> dict:
    """{'XS0': [nets of stage 0 in pin order], ..., 'XSD': [...]} from the schematic line."""
    out = {}
    for l in _logical_lines(netlist.line32(sim=True)):
        f = l.split()
        if f and re.fullmatch(r"XS(\d+|D\d*)", f[0]):
            out[f[0]] = f[1:-1]
    return out


def _sch_ports() -> list:
    h = next(l for l in _logical_lines(netlist.line32(sim=True)) if l.startswith(f".subckt {TOP} "))
    return h.split()[2:]


def _sch_counts() -> dict:
    """Device units of the schematic line, fingers counted one by one (Magic writes one device per
    finger) and m copies expanded: nmos, pmos, cmim."""
    text = netlist.line32(sim=True)
    lines = _logical_lines(text)
    subs = _subckts(lines)
    own = {}
    for name, (h, e, _) in subs.items():
        c = dict(nmos=0, pmos=0, cmim=0, calls=[])
        for l in lines[h + 1:e]:
            f = l.split()
            if not f or f[0][0] not in "Xx":
                continue
            kv = dict(re.findall(r"(\w+)=([\w.]+)", l))
            m = int(kv.get("m", 1))
            if "sg13_lv_nmos" in f or "sg13_lv_pmos" in f:
                c["nmos" if "sg13_lv_nmos" in f else "pmos"] += m * int(kv.get("ng", 1))
            elif "cap_cmim" in f:
                c["cmim"] += m
            else:
                c["calls"].append(f[-1])
        own[name] = c

    def total(name):
        t = {k: own[name][k] for k in ("nmos", "pmos", "cmim")}
        for s in own[name]["calls"]:
            for k, v in total(s).items():
                t[k] += v
        return t
    return total(TOP)


def extracted_line32(force=False) -> str:
    """Netlist text of the extracted galop_line32 (kit device calls X... sg13_lv_nmos / cap_cmim, R, C;
    ports in the order of galop.netlist.line32(sim=True)); extracted or read from the cache."""
    return extract(force).read_text()


def meta() -> dict:
    return json.loads((extract().parent / "meta.json").read_text())


def main(argv=None):
    ap = argparse.ArgumentParser(description="Magic RC extraction of the line + ring smoke re-simulation")
    ap.add_argument("--codes", default="0,255", help="ring codes to simulate at tt/27 (comma list)")
    ap.add_argument("--force", action="store_true", help="re-extract even if cached")
    ap.add_argument("--tol", type=float, default=40.0,
                    help="max |f_ext/f_sch - 1| in %% before the smoke check fails (a broken netlist)")
    a = ap.parse_args(argv)
    from . import ngspice, ring
    try:
        t0 = time.time()
        path = extract(a.force)
        m = json.loads((path.parent / "meta.json").read_text())
        n, s = m["extracted"], m["schematic"]
        print(f"pex: {path} (magic {m['magic_s']} s, this call {time.time() - t0:.0f} s): "
              f"{n['R']} R, {n['C']} C, {n['nmos']} nmos + {n['pmos']} pmos fingers, {n['cmim']} cmim", flush=True)
        bad = [k for k in ("nmos", "pmos", "cmim") if n[k] != s[k]]
        if bad:
            print(f"pex: FAIL device count differs from the schematic: " +
                  ", ".join(f"{k} {n[k]} vs {s[k]}" for k in bad))
            return 1
        if not (n["R"] and n["C"]):
            print("pex: FAIL the netlist has no R or no C (extraction without parasitics)")
            return 1
        codes = [int(c) for c in a.codes.split(",")]
        jobs = [(c, "tt", 27, "pex_sch") for c in codes] + [(c, "tt", 27, "pex_ext", {"extracted": True}) for c in codes]
        t1 = time.time()
        res = ngspice.run_many(ring.ring_job, jobs, progress="pex ring smoke (schematic + extracted)")
    except GalopError as e:
        print(f"error: {e}")
        return 2
    fails = 0
    rows = []
    for c in codes:
        rs = next(r for r, j in zip(res, jobs) if j[0] == c and j[3] == "pex_sch")
        rx = next(r for r, j in zip(res, jobs) if j[0] == c and j[3] == "pex_ext")
        dev = 100 * (rx["f_ring_mhz"] / rs["f_ring_mhz"] - 1)
        ok = abs(dev) <= a.tol
        fails += not ok
        rows.append(dict(code=c, sch=rs, ext=rx, dev_pct=dev))
        print(f"pex: code {c:3d} tt/27C: f_ring schematic {rs['f_ring_mhz']:.1f} MHz, extracted "
              f"{rx['f_ring_mhz']:.1f} MHz ({dev:+.1f} %, smoke limit +/-{a.tol:.0f} %); f_RF {rs['f_rf_mhz'] / 1e3:.3f}"
              f" -> {rx['f_rf_mhz'] / 1e3:.3f} GHz; td_stage {rs['td_stage_ps']:.1f} -> {rx['td_stage_ps']:.1f} ps"
              f" {'ok' if ok else 'FAIL'}", flush=True)
    print(f"pex: ring sims {time.time() - t1:.0f} s, total {time.time() - t0:.0f} s")
    (PEX_DIR / "smoke.json").write_text(json.dumps(dict(meta=m, rows=rows), indent=1))
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
