"""The issue-14 sizing chain extracted by a second extractor and simulated in the same bench: the PER-DELAY
comparison of Magic and klayout-pex (issue 14: "report both per timing net and per delay").

Bench views (galop.stage_bench `--view`; the chain is galop_pd_chain, cells/pd_stage/layout.py):
  schematic     the chain netlist (no wiring);
  extracted     Magic flat RC of the chain (galop/stage_pex.py): the sign-off view;
  magic_c       Magic flat, C only, of the chain (galop.kpex.run_magic: stage_pex's recipe without R);
  kpex          klayout-pex 0.6.12 2.5D, C only, of the chain (galop.kpex.run_kpex: --2.5D --blackbox true,
                MIM caps kept as cap_cmim devices), on the flattened GDS;
  magic_c_cell, kpex_cell   the same two extractors on ONE stage cell (build/gds/galop_pd_stage.gds), its
                extraction instantiated N times in the chain (the schematic's chain subcircuit, the stage's
                definition replaced).
magic_c and kpex (or their _cell forms) are the apples-to-apples pair: same bench, same C-only form, only the
extractor differs. C only is a fair delay comparison here because the chain's resistance is worth 1.2-2.8 %
of the delay (every R of the Magic RC view x 0.001, tt/27 and ss/85, codes 63 and 192: docs/extraction.md)
while the capacitance on op/on is the rest of the extracted/schematic gap; `compare` prints Magic RC beside
Magic C, which measures it again on every run.
Two forms of `compare` (docs/extraction.md "Per delay"):
  --form chain   kpex and Magic C on the whole chain: the measurement. kpex takes about 21 min on the chain
                 (1246-1282 s on 13 and 16 stages: its 2.5D engine visits every edge in Python), so this form
                 runs in `make` only (make kpex-delay-chain);
  --form stage   kpex and Magic C on one stage cell (about 1 min): the CI form. It misses what the chain adds
                 around a stage (the neighbours' wiring across the abutment, the tap track two stages long);
                 Magic C of the whole chain runs beside it (seconds), so magic_c_cell / magic_c measures what
                 the cell form misses, on every run.

Conversion (to_bench): both extractors write one device per finger (kpex's LVS deck runs with
combine_devices=false; Magic always does), so a netlist is only a faithful view of the schematic if its
device UNITS (one finger of one copy: model, width per finger, length; MIM: w, l) equal the schematic's
(schematic m x ng units of w/ng). The conversion re-emits the flat netlist: devices as the kit's
subcircuits (`X<n> d g s b sg13_lv_nmos w= l= [as ad ps pd]`, `X<n> t b cap_cmim w= l=`; the extractor's
parameters kept), every parasitic capacitor as `C<n> a b <fF>f` (parallel ones summed), the ports in the
schematic's order (read from galop.stage_bench.chain_netlist(sim=True)), the substrate node (kpex `sub!`,
if written) tied to vss (the p-substrate is tied to vss by the cells' p+ rings), and every internal net
renamed: to its schematic name where device connectivity names it (galop.kpex.map_nets: `XS5.vn` ->
`xs5_vn`), else to `n_<extractor's name>` (kpex `$N` -> `n_N`): unique and free of `$`, `#`, `!`.
A schematic port the extraction lacks, a device that is not a kit device, or a hierarchical extractor
netlist is a one-line error naming the netlist; device units that differ are reported (and fail the check
record), not fatal. kpex reads the FLATTENED GDS (galop.pex._flatten_all, as Magic): on the hierarchical
chain kpex 0.6.12 wrote every capacitor at the top with the stage cells' local net names (`vn`, `$5`: one
floating net for all stages).

Cache: build/stage_kpex/<tool>/<cell>/<sha256 of the GDS without its date stamps (gds_key), its CDL and the
extractor recipe>/ holds the raw
extraction (meta.json marks it complete; a lock lets one process extract while others wait); the bench
netlist beside it is keyed by the raw netlist, the schematic chain and this module, so a change here does
not re-run kpex.

  python -m galop.stage_kpex extract [--view kpex|magic_c|kpex_cell|magic_c_cell]   (prints the netlist)
  python -m galop.stage_kpex compare [--form chain|stage] --corners tt27,ss85 --codes 63,192 [--tag T]
compare runs galop.stage_bench's chain jobs in the form's views, prints and writes the table
(build/stage_kpex/compare_<tag>.{json,md}): td per view, ratios to the schematic, kpex/Magic per delay, and
the capacitance of a middle stage's timing nets from the C-only extractions; and writes the check record
stage:kpex_per_delay: PASS when both extractions hold the schematic's device units and every port (the
figures are its note: neither extractor is the truth, docs/extraction.md).
"""
import argparse
import fcntl
import hashlib
import json
import os
import re
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import BUILD, GalopError
from . import kpex, pex, stage_pex
from .pdk import env

OUT = BUILD / "stage_kpex"
TOP = stage_pex.TOP                 # galop_pd_chain
STAGE = "galop_pd_stage"
STAGE_GDS = BUILD / "gds" / f"{STAGE}.gds"
TOOLS = ("kpex", "magic_c")
#: bench view -> (extractor, what it extracts: the chain, or one stage cell instantiated along the chain)
VIEWS = {"kpex": ("kpex", "chain"), "magic_c": ("magic_c", "chain"),
         "kpex_cell": ("kpex", "stage"), "magic_c_cell": ("magic_c", "stage")}
#: compare's forms: the views simulated, and (kpex view, Magic view) of the per-delay pair
FORMS = {"chain": (("schematic", "extracted", "magic_c", "kpex"), ("kpex", "magic_c")),
         "stage": (("schematic", "extracted", "magic_c", "magic_c_cell", "kpex_cell"), ("kpex_cell", "magic_c_cell"))}
KIT_DEVICES = kpex.MOS_MODELS + ("cap_cmim",)
SUBSTRATE_TIE = "vss"
CHECK = "stage:kpex_per_delay"


# --------------------------------------------------------------------------------------- schematic
def chain_text() -> str:
    from .stage_bench import chain_netlist
    return chain_netlist(sim=True)


def schematic(text: str = None, top: str = TOP, where="galop.stage_bench.chain_netlist(sim=True)") -> dict:
    """A subcircuit of the schematic chain text (default: the chain itself), flattened: ports, devices."""
    return kpex.parse_spice(chain_text() if text is None else text, top, where=where)


def unit_key(model: str, p: dict) -> tuple:
    """One device unit: (model, width of one finger in nm, length in nm) for a MOS, (model, w, l) for a MIM."""
    w = kpex._num(p.get("w", "0")) or 0.0
    l_ = kpex._num(p.get("l", "0")) or 0.0
    ng = kpex._num(p.get("ng", "1")) or 1.0
    if model in kpex.MOS_MODELS:
        w /= ng
    return (model, round(w * 1e9), round(l_ * 1e9))


def sized_units(devices) -> dict:
    """{(model, w nm, l nm): units} with units = m x ng: what an extractor writes one device per."""
    c = Counter()
    for _, model, _, p in devices:
        n = (kpex._num(p.get("m", "1")) or 1) * (kpex._num(p.get("ng", "1")) or 1)
        c[unit_key(model, p)] += int(round(n))
    return dict(c)


def units_diff(sch: dict, ext: dict) -> list:
    """['sg13_lv_nmos w=1000n l=130n: schematic 26, extracted 24', ...] (empty when equal)."""
    out = []
    for k in sorted(set(sch) | set(ext)):
        if sch.get(k, 0) != ext.get(k, 0):
            out.append(f"{k[0]} w={k[1]}n l={k[2]}n: schematic {sch.get(k, 0)}, extracted {ext.get(k, 0)}")
    return out


# -------------------------------------------------------------------------------------- conversion
def _safe(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", name).lower()


def to_bench(raw: str, sch: dict, where: str, view: str, substrate_tie: str = SUBSTRATE_TIE, top: str = TOP) -> tuple:
    """(bench netlist text, info) from one extractor's netlist of `top`. info: ports, sized units (schematic and
    extracted), their difference, renamed nets, counts. Raises GalopError (one line, naming `where`) when a
    schematic port is missing, a device is not a kit device or the netlist is hierarchical."""
    ext = kpex.parse_spice(raw, top, where=where)
    if any("." in name for name, _, _, _ in ext["devices"]):
        raise GalopError(f"{where}: hierarchical netlist ({top} calls subcircuits): an extractor that writes its "
                         "parasitics at the top names subcell nets there (kpex 0.6.12 on a hierarchical GDS); "
                         "extract the flattened GDS (galop.pex._flatten_all)")
    sch_ports = list(sch["ports"])
    missing = [p for p in sch_ports if p not in ext["ports"]]
    if missing:
        raise GalopError(f"{where}: schematic port(s) {', '.join(missing[:6])} missing from the extracted {top} "
                         f"({len(missing)} of {len(sch_ports)}); redraw the layout (make stage-layout) or check its "
                         "port labels (cells/pd_stage/layout.py)")
    bad = sorted({m for _, m, _, _ in ext["devices"] if m not in KIT_DEVICES})
    if bad:
        raise GalopError(f"{where}: device model(s) {', '.join(bad[:4])} are not kit devices the bench can "
                         f"simulate ({', '.join(KIT_DEVICES)}); check the extractor's --blackbox and device deck")
    # internal nets: substrate -> vss, schematic names by connectivity, else n_<name>
    nets = {n for _, _, nodes, _ in ext["devices"] for n in nodes} | {n for ab in ext["caps"] for n in ab}
    ports = set(sch_ports)
    rename = {}
    for n in nets:
        if n in ports:
            continue
        if n.lower() in kpex.SUBSTRATE and n not in ports:
            rename[n] = substrate_tie
    mapped = kpex.map_nets(ext, sch)
    taken = set(ports) | {substrate_tie}
    for n in sorted(nets):
        if n in ports or n in rename:
            continue
        cand = _safe(mapped[n]) if n in mapped else "n_" + _safe(n.lstrip("$"))
        base, k = cand, 1
        while cand in taken:
            cand = f"{base}_{k}"
            k += 1
        taken.add(cand)
        rename[n] = cand

    def r(n):
        return rename.get(n, n)
    lines = [f"* {top}, view {view} (C only): converted by galop/stage_kpex.py from {where}",
             f"* {len(ext['devices'])} devices (one per finger), schematic ports in order; internal nets renamed "
             "(xs<k>_<net>: the schematic's name by connectivity; n_<name>: the extractor's)",
             f".subckt {top} " + " ".join(sch_ports)]
    for i, (name, model, nodes, p) in enumerate(ext["devices"], start=1):
        par = " ".join(f"{k}={v}" for k, v in p.items())
        lines.append(f"X{i} " + " ".join(r(n) for n in nodes) + f" {model} {par}".rstrip())
    caps = {}
    for (a, b), c in ext["caps"].items():
        a, b = sorted((r(a), r(b)))
        if a != b and c > 0:
            caps[(a, b)] = caps.get((a, b), 0.0) + c
    for i, ((a, b), c) in enumerate(sorted(caps.items()), start=1):
        lines.append(f"C{i} {a} {b} {c:.6g}f")
    lines.append(f".ends {top}")
    su, eu = sized_units(sch["devices"]), sized_units(ext["devices"])
    info = dict(view=view, ports=sch_ports, extra_ports=sorted(set(ext["ports"]) - ports),
                units_schematic=_ukeys(su), units_extracted=_ukeys(eu), units_diff=units_diff(su, eu),
                units_equal=su == eu, devices=len(ext["devices"]), caps=len(caps),
                mapped=sum(1 for n in rename if n in mapped), unmapped=sorted(n for n in rename if n not in mapped
                                                                                 and n.lower() not in kpex.SUBSTRATE))
    return "\n".join(lines) + "\n", info


def _ukeys(d: dict) -> dict:
    return {f"{k[0]} w={k[1]}n l={k[2]}n": v for k, v in sorted(d.items())}


def _split_ukey(k: str) -> tuple:
    m = re.fullmatch(r"(\S+) w=(\d+)n l=(\d+)n", k)
    return m.group(1), int(m.group(2)), int(m.group(3))


def replace_subckt(text: str, name: str, new_def: str) -> str:
    """text with the definition of subcircuit `name` (.subckt name ... .ends) replaced by new_def."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?", text, re.M | re.S | re.I)
    if not m:
        raise GalopError(f"galop.stage_bench.chain_netlist(sim=True): no subcircuit {name} to replace; the chain "
                         "template changed its stage's name (cells/pd_stage/pd_chain.sp.j2)")
    return text[:m.start()] + new_def.rstrip("\n") + "\n" + text[m.end():]


# ----------------------------------------------------------------------------------------- extract
def _recipe(tool: str) -> str:
    if tool == "kpex":
        return f"kpex {kpex.pinned_version()} --2.5D --blackbox true (C only) on the flattened GDS"
    if tool == "magic_c":
        return kpex.MAGIC_C_SCRIPT
    raise GalopError(f"extractor '{tool}': use one of {', '.join(TOOLS)}")


def _layout_stage(path: Path = STAGE_GDS) -> Path:
    """Draw the stage cell with its generator (cells/pd_stage/layout.py --cell stage) unless the GDS exists."""
    if path.is_file():
        return path
    gen = Path(__file__).resolve().parent.parent / "cells" / "pd_stage" / "layout.py"
    p = subprocess.run([sys.executable, str(gen), "--cell", "stage", "--out", str(path)], capture_output=True,
                       text=True, env=env())
    if p.returncode != 0 or not path.is_file():
        raise GalopError(f"{gen}: the stage layout failed ({(p.stdout + p.stderr).strip()[-200:]}); run make stage-layout")
    return path


def inputs(cell: str = "chain") -> tuple:
    """(GDS, CDL, top cell) of the chain or of one stage; drawn if missing, the CDL is written beside the GDS."""
    if cell == "chain":
        gds, top = stage_pex.layout(stage_pex.GDS), TOP
    elif cell == "stage":
        gds, top = _layout_stage(STAGE_GDS), STAGE
    else:
        raise GalopError(f"cell '{cell}': use chain or stage")
    cdl = gds.with_suffix(".cdl")
    if not cdl.is_file():
        raise GalopError(f"{cdl}: the CDL is missing (the layout generator writes it beside the GDS); "
                         "run make stage-layout")
    return gds, cdl, top


def gds_key(data: bytes) -> bytes:
    """The GDS stream without its date stamps (the payloads of BGNLIB and BGNSTR records): a redraw of the
    same geometry keys the same cache (a kpex run of the chain takes minutes). Raises on a broken stream."""
    out, i = bytearray(), 0
    while i + 4 <= len(data):
        n, rtype = int.from_bytes(data[i:i + 2], "big"), data[i + 2]
        if n < 4 or i + n > len(data):
            raise GalopError(f"GDS stream broken at byte {i} (record length {n}); redraw it (make stage-layout)")
        out += data[i:i + 4] if rtype in (0x01, 0x05) else data[i:i + n]
        i += n
        if rtype == 0x04:            # ENDLIB
            break
    return bytes(out)


def extract_raw(tool: str, cell: str = "chain", force=False, log=print) -> dict:
    """One extractor's raw netlist of the chain or the stage cell (cached): meta.json's dict(netlist, ...)."""
    gds, cdl, top = inputs(cell)
    gds_bytes, cdl_bytes = gds.read_bytes(), cdl.read_bytes()     # read once: a redraw meanwhile cannot mix in
    h = hashlib.sha256(gds_key(gds_bytes) + cdl_bytes + _recipe(tool).encode()).hexdigest()[:16]
    d = OUT / tool / cell / h
    meta = d / "meta.json"
    if meta.is_file() and not force:
        return json.loads(meta.read_text())
    d.mkdir(parents=True, exist_ok=True)
    with open(d / ".lock", "w") as lock:       # one extraction per folder, whoever asks first
        fcntl.flock(lock, fcntl.LOCK_EX)
        if meta.is_file() and not force:
            return json.loads(meta.read_text())
        log(f"stage_kpex: {tool} extraction of {gds} -> {d}/ ...")
        src = d / "in"
        src.mkdir(exist_ok=True)
        (src / gds.name).write_bytes(gds_bytes)
        (src / cdl.name).write_bytes(cdl_bytes)
        orig = gds
        gds, cdl = src / gds.name, src / cdl.name
        if tool == "kpex":
            # flat, as Magic: kpex 0.6.12 on the hierarchical chain wrote every capacitor at the top with the
            # stage cells' local net names (one floating `vn` for all stages); subcell labels are removed
            (d / "flat").mkdir(exist_ok=True)
            flat = pex._flatten_all(gds, d / "flat" / gds.name)
            r = kpex.run_kpex(flat, cdl, top, d / "run")
            m = dict(netlist=str(r["netlist"]), seconds=r["seconds"], lvs_step=r["lvs"], klayout=r["klayout"],
                     command="kpex " + r["command"], version=kpex.pinned_version())
        else:
            r = kpex.run_magic(gds, top, d / "run")
            m = dict(netlist=str(r["netlist"]), seconds=r["seconds"], command=r["command"], version=r["magic"])
        m.update(tool=tool, cell=cell, top=top, gds=str(orig), gds_copy=str(gds), cdl=str(cdl),
                 gds_sha256=hashlib.sha256(gds_bytes).hexdigest())
        meta.write_text(json.dumps(m, indent=1))
        log(f"stage_kpex: {tool} extraction of the {cell} done in {m['seconds']} s")
        return m


def extract(view: str, force=False, log=print) -> Path:
    """The bench netlist of the chain in `view` (VIEWS), cached beside its raw extraction; its conversion
    info (ports, units, renamed nets) in the .json beside it."""
    if view not in VIEWS:
        raise GalopError(f"view '{view}': use one of {', '.join(VIEWS)} (schematic and extracted are galop.stage_bench's)")
    tool, cell = VIEWS[view]
    m = extract_raw(tool, cell, force, log)
    sch_text = chain_text()
    raw = Path(m["netlist"])
    key = hashlib.sha256(raw.read_bytes() + sch_text.encode() + Path(__file__).read_bytes()).hexdigest()[:12]
    out = raw.parent.parent / f"{TOP}_{view}_{key}.spice"
    if out.is_file() and not force:
        return out
    top = m["top"]
    sch = schematic(sch_text, top)
    text, info = to_bench(raw.read_text(), sch, str(raw), view, top=top)
    if cell == "stage":
        text = replace_subckt(sch_text, STAGE, text)
    if not info["units_equal"]:
        log(f"stage_kpex: warning: {view} device units differ from the schematic's: {'; '.join(info['units_diff'][:4])}")
    out.with_suffix(".json").write_text(json.dumps(info, indent=1))
    tmp = out.with_suffix(f".tmp{os.getpid()}")
    tmp.write_text(text)
    tmp.replace(out)                            # atomic: a reader never sees half a netlist
    return out


def extracted_chain(view: str) -> str:
    """The chain text galop.stage_bench.chain_job simulates for --view kpex, magic_c, kpex_cell, magic_c_cell."""
    return extract(view).read_text()


# ----------------------------------------------------------------------------------------- compare
def timing_nets(sch: dict, k: int = None) -> dict:
    """{label: schematic net} of the timing nets of stage k of the chain (k=None: of the stage cell itself):
    op, on, the first tap's output opx (a chain net opx<k> or the stage's own), the late input the window
    gate reads (the tap of stage k+2; in the cell its port), edge, and the starved rails vn, vp. Only nets
    that exist in the schematic are listed."""
    nets = {n for _, _, nodes, _ in sch["devices"] for n in nodes} | set(sch["ports"])
    if k is None:
        want = [("op", ["op"]), ("on", ["on"]), ("opx", ["opx"]), ("late", ["lated", "late"]), ("edge", ["edge"]),
                ("vn", ["vn"]), ("vp", ["vp"])]
    else:
        want = [("op", [f"op{k}"]), ("on", [f"on{k}"]), ("opx", [f"opx{k}", f"XS{k}.opx"]),
                ("late", [f"opx{k + 2}", f"op{k + 2}"]), ("edge", [f"edge{k}"]), ("vn", [f"XS{k}.vn"]),
                ("vp", [f"XS{k}.vp"])]
    out = {}
    for label, cands in want:
        n = next((c for c in cands if c in nets), None)
        if n is not None and n not in out.values():
            out[label] = n
    return out


def per_net(raws: dict, k: int) -> dict:
    """{label: {'nets': {view: net}, view: dict(total, ground, coupling) or None}} in fF from the raw C-only
    extractions (view -> meta): stage k's nets in a chain extraction, the cell's own in a cell extraction."""
    out = {}
    for v, m in raws.items():
        sch = schematic(None, m["top"])
        names = timing_nets(sch, k if m["cell"] == "chain" else None)
        res = kpex.extraction(Path(m["netlist"]), m["top"], sch)
        for label, net in names.items():
            x = res["nets"].get(net)
            row = out.setdefault(label, {"nets": {}})
            row["nets"][v] = net
            row[v] = None if x is None else {q: round(x[q], 3) for q in ("total", "ground", "coupling")}
    return out


def verdict(units_sch: dict, units_by_view: dict, ports_ok: dict) -> tuple:
    """(passed, reasons): every extraction holds its schematic's device units and every port.
    units_sch and units_by_view: {view: {(model, w nm, l nm): units}}; ports_ok: {view: bool}."""
    why = []
    for v, u in units_by_view.items():
        if v not in units_sch:
            why.append(f"{v}: no schematic to compare with")
            continue
        d = units_diff(units_sch[v], u)
        if d:
            why.append(f"{v} device units differ ({'; '.join(d[:3])})")
    for v, ok in ports_ok.items():
        if not ok:
            why.append(f"{v} lacks schematic ports")
    if set(units_by_view) != set(ports_ok) or not units_by_view:
        why.append("not every extraction was checked")
    return not why, why


def _raw_job(view):
    tool, cell = VIEWS[view]
    return view, extract_raw(tool, cell)


def compare(corners, codes, form="chain", tstep="5p", tag="kpexcmp", mid=None, log=print) -> dict:
    """The per-delay comparison in one form (FORMS): extractions (in parallel, at most 3 processes), the chain
    jobs of galop.stage_bench in the form's views, td per view and the ratios, the timing-net C."""
    from . import ngspice, pdk, stage_bench as sb
    t0 = time.time()
    if form not in FORMS:
        raise GalopError(f"--form {form}: use one of {', '.join(FORMS)}")
    views, (kv, mv) = FORMS[form]
    ext_views = [v for v in views if v in VIEWS]
    cl = pdk.parse_corners(corners) if isinstance(corners, str) else list(corners)
    mid = (sb.FIRST + sb.LAST) // 2 if mid is None else mid
    for c in {VIEWS[v][1] for v in ext_views}:
        inputs(c)                                     # draw what is missing once, before the pool
    snap = _snapshot(ext_views)
    with ProcessPoolExecutor(max_workers=min(3, ngspice.workers())) as ex:
        f_rc = ex.submit(stage_pex.extract)
        raws = dict(f.result() for f in [ex.submit(_raw_job, v) for v in ext_views])
        rc_path = f_rc.result()
    log(f"stage_kpex: extractions ready in {time.time() - t0:.0f} s (Magic RC {rc_path}; "
        + ", ".join(f"{v} {m['seconds']} s" for v, m in raws.items()) + ")")
    sch_text = chain_text()
    sch = schematic(sch_text)
    gds = Path(stage_pex.GDS)
    stages = len({d[0].split(".")[0] for d in sch["devices"] if "." in d[0]})
    head = dict(form=form, gds=str(gds), gds_sha256=hashlib.sha256(gds.read_bytes()).hexdigest(), stages=stages,
                middle_stage=mid, tstep=tstep, magic_rc=str(rc_path), views=list(views), pair=[kv, mv])
    # every schematic port in every extraction, else no bench netlist: the check fails with what is missing
    missing = {}
    for v, m in raws.items():
        ports = kpex.parse_spice(Path(m["netlist"]).read_text(), m["top"], where=m["netlist"])["ports"]
        missing[v] = [p for p in schematic(sch_text, m["top"])["ports"] if p not in ports]
    if any(missing.values()):
        why = [f"{v} ({raws[v]['netlist']}) lacks schematic port(s) {', '.join(x[:6])}" for v, x in missing.items() if x]
        return dict(head, passed=False, reasons=why, rows=[], nets={}, extraction={}, table="",
                    seconds=dict(total=round(time.time() - t0, 1), simulations=0, jobs=0))
    infos = {v: json.loads(extract(v, log=log).with_suffix(".json").read_text()) for v in ext_views}
    t1 = time.time()
    jobs = [dict(code=code, corner=c, temp=t, tag=tag, p={}, cw=0.0, view=v, tstep=tstep)
            for v in views for (c, t) in cl for code in codes]
    res = ngspice.run_many(sb.chain_job, jobs, progress=f"stage chain, {len(views)} views")
    t_sim = time.time() - t1
    td = {(r["view"], r["corner"], r["temp"], r["code"]): r["td_rise_ps"] for r in res}
    tdf = {(r["view"], r["corner"], r["temp"], r["code"]): r["td_fall_ps"] for r in res}
    rows = []
    for (c, t) in cl:
        for code in codes:
            d = {v: td[(v, c, t, code)] for v in views}
            rows.append(dict(corner=c, temp=t, code=code, td=d, td_fall={v: tdf[(v, c, t, code)] for v in views},
                             ratio_sch={v: d[v] / d["schematic"] for v in views if v != "schematic"},
                             kpex_over_magic=d[kv] / d[mv], kpex_over_magic_rc=d[kv] / d["extracted"],
                             rc_over_c=d["extracted"] / d["magic_c"],
                             cell_over_chain=d[mv] / d["magic_c"] if mv != "magic_c" else None))
    nets = per_net(raws, mid)
    units_sch = {v: sized_units(schematic(sch_text, raws[v]["top"])["devices"]) for v in ext_views}
    ok, why = verdict(units_sch, {v: {_split_ukey(k): n for k, n in infos[v]["units_extracted"].items()}
                                  for v in ext_views}, {v: not missing[v] for v in ext_views})
    out = dict(head, rows=rows, nets=nets, passed=ok, reasons=why,
               extraction={v: dict(seconds=m["seconds"], version=m.get("version"), netlist=m["netlist"],
                                   command=m["command"], devices=infos[v]["devices"], caps=infos[v]["caps"],
                                   units_equal=infos[v]["units_equal"], units_diff=infos[v]["units_diff"],
                                   nets_mapped=infos[v]["mapped"], nets_unmapped=len(infos[v]["unmapped"]))
                           for v, m in raws.items()},
               seconds=dict(total=round(time.time() - t0, 1), simulations=round(t_sim, 1), jobs=len(jobs)))
    if _snapshot(ext_views) != snap:
        raise GalopError(f"{stage_pex.GDS}: the layout or the chain template changed during the comparison (a redraw "
                         "or a sizing edit); its figures would mix two designs: rerun it")
    out["table"] = format_tables(out)
    return out


def _snapshot(views) -> str:
    """Hash of what a comparison reads: the GDS and CDL of every extracted cell and the schematic chain."""
    h = hashlib.sha256(chain_text().encode())
    for c in sorted({VIEWS[v][1] for v in views} | {"chain"}):
        gds, cdl, _ = inputs(c)
        h.update(gds_key(gds.read_bytes()) + cdl.read_bytes())
    return h.hexdigest()


NAMES = {"schematic": "schematic", "extracted": "Magic RC", "magic_c": "Magic C", "kpex": "kpex C",
         "magic_c_cell": "Magic C (cell)", "kpex_cell": "kpex C (cell)"}


def format_tables(out: dict) -> str:
    """Markdown: the per-delay table, then the per-net table."""
    views = out["views"]
    kv, mv = out["pair"]
    rest = [v for v in views if v != "schematic"]
    cols = ([NAMES[v] for v in views] + [f"{NAMES[v]}/sch" for v in rest]
            + [f"{NAMES[kv]}/{NAMES[mv]}", "Magic RC/Magic C"] + (["Magic C cell/chain"] if mv != "magic_c" else []))
    L = [f"td rise (ps), {out['stages']}-stage chain, {out['tstep']} step; form {out['form']}:", "",
         "| corner | code | " + " | ".join(cols) + " |", "|---|---|" + "---|" * len(cols)]
    for r in out["rows"]:
        cells = ([f"{r['td'][v]:.1f}" for v in views] + [f"{r['ratio_sch'][v]:.3f}" for v in rest]
                 + [f"{r['kpex_over_magic']:.3f}", f"{r['rc_over_c']:.3f}"]
                 + ([f"{r['cell_over_chain']:.3f}"] if mv != "magic_c" else []))
        L.append(f"| {r['corner']}/{r['temp']} | {r['code']} | " + " | ".join(cells) + " |")
    cviews = [v for v in views if v in VIEWS]
    L += ["", f"Timing nets (fF, C only; ground = vss, vdd and the substrate): stage {out['middle_stage']} of the chain"
          + ("; the cell's own nets for the cell extractions" if out["form"] == "stage" else "") + ":", "",
          "| net | " + " | ".join(f"{NAMES[v]} total" for v in cviews) + " | "
          + " | ".join(f"{NAMES[v]} coupling" for v in cviews) + f" | {NAMES[kv]}/{NAMES[mv]} total |",
          "|---|" + "---|" * (2 * len(cviews) + 1)]
    for label, r in out["nets"].items():
        def f(v, q):
            x = r.get(v)
            return "-" if x is None else f"{x[q]:.3f}"
        k, m = r.get(kv), r.get(mv)
        ratio = f"{k['total'] / m['total']:.3f}" if k and m and m["total"] else "-"
        names = " / ".join(dict.fromkeys(r["nets"][v] for v in cviews if v in r["nets"]))
        L.append(f"| {label} ({names}) | " + " | ".join(f(v, "total") for v in cviews)
                 + " | " + " | ".join(f(v, "coupling") for v in cviews) + f" | {ratio} |")
    return "\n".join(L)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sp = ap.add_subparsers(dest="cmd", required=True)
    e = sp.add_parser("extract")
    e.add_argument("--view", default="kpex", choices=tuple(VIEWS))
    e.add_argument("--force", action="store_true")
    c = sp.add_parser("compare")
    c.add_argument("--form", default="chain", choices=tuple(FORMS))
    c.add_argument("--corners", default="tt27")
    c.add_argument("--codes", default="63,192")
    c.add_argument("--tstep", default="5p")
    c.add_argument("--tag", default="kpexcmp")
    a = ap.parse_args(argv)
    try:
        if a.cmd == "extract":
            p = extract(a.view, force=a.force)
            info = json.loads(p.with_suffix(".json").read_text())
            print(f"stage_kpex: {p} ({info['devices']} devices, {info['caps']} capacitors; device units "
                  f"{'equal the schematic' if info['units_equal'] else 'DIFFER: ' + '; '.join(info['units_diff'][:3])})")
            return 0
        codes = [int(x) for x in a.codes.split(",") if x]
        out = compare(a.corners, codes, a.form, a.tstep, a.tag)
    except GalopError as err:
        print(f"error: {err}")
        if a.cmd == "compare":      # a failed record, so the unmet list's closing table names the cause
            from . import records
            records.check(CHECK, False, note=f"stage_kpex compare did not finish: {err}"[:600])
        return 2
    return report(out, a.tag)


def report(out: dict, tag: str, rec_dir: Path = None) -> int:
    """Print and write the comparison (build/stage_kpex/compare_<tag>.{json,md}), write the check record
    stage:kpex_per_delay (its verdict: out['passed']; the figures are its note) and gate on spec/unmet.csv."""
    from . import records, unmet
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"compare_{tag}.json").write_text(json.dumps(out, indent=1))
    (OUT / f"compare_{tag}.md").write_text(out["table"] + "\n")
    print(out["table"])
    rows = out["rows"]
    if rows:
        print("extraction: " + ", ".join(f"{v} {x['seconds']} s ({x['devices']} devices, {x['caps']} C)"
                                          for v, x in out["extraction"].items())
              + f"; {out['seconds']['jobs']} simulations in {out['seconds']['simulations']} s; total "
                f"{out['seconds']['total']} s")
    print(f"wrote {OUT / f'compare_{tag}.json'} and .md")
    kr = [r["kpex_over_magic"] for r in rows]
    kv, mv = out.get("pair", ("kpex", "magic_c"))
    note = (f"form {out.get('form', 'chain')}: {out['stages']}-stage chain, stage {out['middle_stage']} nets"
            + (f"; {kv}/{mv} per delay {min(kr):.3f}-{max(kr):.3f}; td ps "
               + "/".join(out["views"]) + ": "
               + "; ".join(f"{r['corner']}{r['temp']} code {r['code']} "
                           + "/".join(f"{r['td'][v]:.1f}" for v in out["views"]) for r in rows) if rows else "")
            + ("" if out["passed"] else "; FAIL: " + "; ".join(out["reasons"])))
    records.check(CHECK, out["passed"], measured=round(min(kr), 4) if kr else None, note=note, rec_dir=rec_dir)
    print(f"{CHECK}: {'PASS' if out['passed'] else 'FAIL'} (device units and ports of every extraction)"
          + ("" if out["passed"] else ": " + "; ".join(out["reasons"])))
    return unmet.gate([] if out["passed"] else [CHECK], who="stage_kpex compare")


if __name__ == "__main__":
    sys.exit(main())
