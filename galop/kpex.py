"""Second extractor (issue 14): klayout-pex (kpex) beside Magic, and a per-net capacitance comparison.

Why two extractors: the flow notes record that Magic 8.3.629 and kpex 0.6.12 disagree on same-layer
(sidewall) coupling by about 2x on Metal3 (magic#557, klayout-pex#197), while both read the same kit
coefficient. An extracted delay therefore depends on the extractor, and no figure should be signed off
without knowing which way each one leans on the nets that set the timing. This module measures that, per
net, on one GDS; docs/extraction.md holds the figures of the delay cell.

What it runs (Python orchestrates; the extractors extract):
- kpex, C only: `kpex extract --pdk ihp-sg13g2 --gds X.gds --schematic X.cdl --cell T --2.5D --blackbox
  true --threads 1` from .venv-kpex (`make setup-kpex`: Python 3.12, klayout-pex pinned in mk/kpex.mk).
  --blackbox keeps the MIM caps as cap_cmim devices (else their plates become geometric capacitance). The
  LVS step inside kpex uses kpex's own copy of the SG13G2 LVS deck (measured: one thread, though kpex passes
  `thr=22`, which that deck does not read); its "Netlists don't match" on our cells comes from that deck's
  combine_devices=false and is recorded, not fatal: the capacitances are read per net regardless.
- Magic, C only: galop.pex's recipe without its resistance steps (MAGIC_C_SCRIPT), on the flat copy that
  galop.pex._flatten_all writes. No extresist, so its coupling double count (magic#550) cannot occur.
Both netlists are parsed here; internal nets (kpex `$N`, Magic `a_X_Y#`) are renamed to the schematic's
names by device connectivity (map_nets), so the two are compared net by net.

Per net (fF): total = every capacitor on the net; ground = to the substrate node and the rails given as
ground (AC ground: default vss, vdd); coupling = total - ground, with the per-partner split (pairs).
Run folders: build/kpex/<tag>/{kpex,magic}/, one per run, emptied before the run (tag: top cell + hash of
the GDS and CDL); compare.json beside them.
Usage: python -m galop.kpex compare GDS --cdl CDL --top T [--nets a,b,c] [--ground vss,vdd] [--tag TAG]
       python -m galop.kpex extract GDS --cdl CDL --top T      (kpex alone, per-net table)
"""
import argparse
import hashlib
import json
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from . import BUILD, ROOT, GalopError
from .pdk import PDK_NAME, env

KPEX_DIR = BUILD / "kpex"
KPEX_VENV = ROOT / ".venv-kpex"
KPEX_MK = ROOT / "mk" / "kpex.mk"
#: the extractors' names for the substrate node (kpex: sub! in SPICE, VSUBS in its CSV; Magic: sub)
SUBSTRATE = frozenset({"sub!", "sub", "vsubs", "0", "gnd!"})
DEFAULT_GROUND = ("vss", "vdd")
#: same as galop.pex.MAGIC_SCRIPT without `extract do resistance`, ext2sim, extresist and
#: `ext2spice extresist on`: capacitance only, flat (the input is flattened first)
MAGIC_C_SCRIPT = """\
gds read {gds}
load {top}
select top cell
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {out}
quit -noprompt
"""
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


# ---------------------------------------------------------------------------------------------- install
def pinned_version() -> str:
    """The klayout-pex version pinned in mk/kpex.mk (the one place it is written)."""
    if not KPEX_MK.is_file():
        raise GalopError(f"{KPEX_MK}: missing; restore mk/kpex.mk (it pins klayout-pex)")
    m = re.search(r"^KPEX_VERSION\s*:=\s*(\S+)", KPEX_MK.read_text(), re.M)
    if not m:
        raise GalopError(f"{KPEX_MK}: no KPEX_VERSION line; restore the pin")
    return m.group(1)


def kpex_exe() -> Path:
    """.venv-kpex/bin/kpex, checked against the pinned version (read from the installed metadata)."""
    exe = KPEX_VENV / "bin" / "kpex"
    want = pinned_version()
    have = [p.name.removesuffix(".dist-info").split("-", 1)[1]
            for p in KPEX_VENV.glob("lib/python*/site-packages/klayout_pex-*.dist-info")]
    if not exe.is_file() or not have:
        raise GalopError(f"{exe}: klayout-pex is not installed; run `make setup-kpex`")
    if want not in have:
        raise GalopError(f"{KPEX_VENV}: klayout-pex {','.join(have)} installed, {want} pinned; run `make setup-kpex`")
    return exe


# ------------------------------------------------------------------------------------------------ SPICE
def _num(tok: str):
    """A SPICE number in SI units (1.5f, 0.13u, 3.36e-06, 2meg); None if the token is no number."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkgt])?[a-z]*", tok.strip(), re.I)
    if not m:
        return None
    mult = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9, "t": 1e12, None: 1.0}
    return float(m.group(1)) * mult[(m.group(2) or "").lower() or None]


def _logical(text: str) -> list:
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.strip())
    return out


def parse_spice(text: str, top: str = None, where="netlist") -> dict:
    """The top subcircuit of a SPICE netlist (extractor output or CDL), flattened through the subcircuits
    defined in the same text. Returns dict(ports, devices=[(name, model, nodes, params)], caps={(a, b): fF})
    with a < b and a != b (parallel capacitors summed). Device lines: M/X/C with a model name before the
    first `key=value` (kit devices: sg13_lv_nmos ..., cap_cmim); capacitor lines `Cname a b value` are the
    parasitics. kpex writes internal nets as `\\$N`: read as `$N`. where: the file named in errors."""
    lines = [l.replace("\\$", "$") for l in _logical(text)]
    subs, cur = {}, None
    for l in lines:
        f = l.split()
        if f[0].lower() == ".subckt":
            cur = f[1]
            subs[cur] = ([t for t in f[2:] if "=" not in t], [])
        elif f[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            subs[cur][1].append(f)
    if not subs:
        raise GalopError(f"{where}: no .subckt in the netlist; check the extractor's log beside it")
    if top is None:
        top = next(reversed(subs)) if len(subs) > 1 else next(iter(subs))
    if top not in subs:
        raise GalopError(f"{where}: no subcircuit {top} (has {', '.join(list(subs)[:5])}); pass the right --top")
    devices, caps = [], {}

    def walk(name, netmap, prefix, depth):
        if depth > 32:      # a limit by count: a self-instantiating netlist stops here
            raise GalopError(f"{where}: subcircuit nesting deeper than 32 at {prefix}; check the netlist")
        ports, body = subs[name]
        loc = dict(netmap)

        def net(n):
            return loc.get(n, prefix + n)
        for f in body:
            kind = f[0][0].upper()
            k = next((i for i, t in enumerate(f) if "=" in t), len(f))
            params = dict(t.split("=", 1) for t in f[k:] if "=" in t)
            if kind == "C" and len(f) >= 4 and _num(f[3]) is not None:
                a, b = sorted((net(f[1]), net(f[2])))
                if a != b:
                    caps[(a, b)] = caps.get((a, b), 0.0) + _num(f[3]) * 1e15
            elif kind in "MXC" and k >= 3:
                model, nodes = f[k - 1], f[1:k - 1]
                if kind == "X" and model in subs:
                    sub_ports = subs[model][0]
                    if len(sub_ports) != len(nodes):
                        raise GalopError(f"{where}: {f[0]} calls {model} with {len(nodes)} nodes for "
                                         f"{len(sub_ports)} ports; fix the netlist")
                    walk(model, {p: net(n) for p, n in zip(sub_ports, nodes)}, prefix + f[0] + ".", depth + 1)
                else:
                    devices.append((prefix + f[0], model, [net(n) for n in nodes], params))
    walk(top, {p: p for p in subs[top][0]}, "", 0)
    return dict(top=top, ports=subs[top][0], devices=devices, caps=caps)


def device_units(devices) -> dict:
    """{model: units}, a unit being one finger of one copy (m x ng): what an extractor writes per device."""
    out = {}
    for _, model, _, p in devices:
        n = int(round((_num(p.get("m", "1")) or 1) * (_num(p.get("ng", "1")) or 1)))
        out[model] = out.get(model, 0) + n
    return out


# --------------------------------------------------------------------------------------- net mapping
def _perms(model, n):
    if model in MOS_MODELS and n == 4:
        return ((0, 1, 2, 3), (2, 1, 0, 3))        # drain and source are interchangeable
    return (tuple(range(n)),)


def map_nets(ext: dict, sch: dict, max_rounds: int = None) -> dict:
    """{extracted internal net: schematic net} by device connectivity. A net the extractor already names
    like a schematic net is fixed; each unnamed net (kpex `$N`, Magic `a_X_Y#`) gets, from every extracted
    device on it, the set of schematic nets it could be (schematic devices of the same model and L, and W
    per finger where one matches, whose already-named terminals agree, drain/source either way); the sets
    are intersected over its devices, and a net whose set is one unclaimed name takes it. Repeated while
    names are added (at most once per unnamed net: a limit by count). Nets left ambiguous keep their name."""
    sch_nets = {n for _, _, nodes, _ in sch["devices"] for n in nodes} | set(sch["ports"])
    ext_nets = {n for _, _, nodes, _ in ext["devices"] for n in nodes} | {n for ab in ext["caps"] for n in ab}
    fixed = {n: n for n in ext_nets if n in sch_nets}
    by_model = {}
    for d in sch["devices"]:
        p = d[3]
        w = (_num(p.get("w", "0")) or 0) / (_num(p.get("ng", "1")) or 1)
        by_model.setdefault(d[1], []).append((d[2], _num(p.get("l", "0")) or 0, w))
    mapping = dict(fixed)
    unknown = sorted(n for n in ext_nets if n not in fixed)
    for _ in range(max_rounds or len(unknown) + 1):
        used = set(mapping.values())
        cand = {}
        for _, model, nodes, p in ext["devices"]:
            us = [n for n in nodes if n not in mapping]
            if not us or model not in by_model:
                continue
            l, w = _num(p.get("l", "0")) or 0, _num(p.get("w", "0")) or 0
            sds = [s for s in by_model[model] if len(s[0]) == len(nodes) and abs(s[1] - l) <= 1e-3 * max(l, 1e-12)]
            same_w = [s for s in sds if abs(s[2] - w) <= 0.02 * max(w, 1e-12)]
            opts = {u: set() for u in us}
            for s_nodes, _, _ in (same_w or sds):
                for perm in _perms(model, len(nodes)):
                    sn = [s_nodes[i] for i in perm]
                    pair = {}
                    ok = True
                    for n, s in zip(nodes, sn):
                        if n in mapping:
                            ok = mapping[n] == s
                        elif s in used or pair.get(n, s) != s:
                            ok = False
                        else:
                            pair[n] = s
                        if not ok:
                            break
                    if ok:
                        for n, s in pair.items():
                            opts[n].add(s)
            for u in us:
                if opts[u]:
                    cand[u] = cand[u] & opts[u] if u in cand else opts[u]
        new = {u: next(iter(s)) for u, s in cand.items() if len(s) == 1}
        taken = {}
        for u, s in new.items():
            taken.setdefault(s, []).append(u)
        new = {u: s for u, s in new.items() if len(taken[s]) == 1}
        if not new:
            break
        mapping.update(new)
    return {n: s for n, s in mapping.items() if n not in fixed}


def rename(ext: dict, mapping: dict) -> dict:
    """The extraction with its nets renamed by mapping (capacitors re-summed per pair)."""
    caps = {}
    for (a, b), c in ext["caps"].items():
        a, b = sorted((mapping.get(a, a), mapping.get(b, b)))
        if a != b:
            caps[(a, b)] = caps.get((a, b), 0.0) + c
    devs = [(n, m, [mapping.get(x, x) for x in nodes], p) for n, m, nodes, p in ext["devices"]]
    return dict(ext, devices=devs, caps=caps)


def per_net(ext: dict, ground=DEFAULT_GROUND) -> dict:
    """{net: dict(total, ground, coupling, pairs={other net: fF})} in fF. ground: the substrate node(s) and
    the given rails (held by supplies: AC ground); coupling = total - ground = sum of pairs."""
    g = {n for n in ground}
    out = {}
    for (a, b), c in ext["caps"].items():
        for x, y in ((a, b), (b, a)):
            r = out.setdefault(x, dict(total=0.0, ground=0.0, coupling=0.0, pairs={}))
            r["total"] += c
            if y in g or y.lower() in SUBSTRATE:
                r["ground"] += c
            else:
                r["coupling"] += c
                r["pairs"][y] = r["pairs"].get(y, 0.0) + c
    return out


# ------------------------------------------------------------------------------------------- the runs
def _check_inputs(gds: Path, cdl: Path, top: str):
    gds, cdl = Path(gds), Path(cdl)
    if not gds.is_file():
        raise GalopError(f"{gds}: GDS not found; run `make layout` (build/gds/) or pass an existing GDS")
    if not cdl.is_file():
        raise GalopError(f"{cdl}: CDL not found; the layout generator writes it beside the GDS (`make layout`)")
    from .layout import kit
    ly = kit.db().Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise GalopError(f"{gds}: KLayout cannot read it ({str(e).splitlines()[0]}); regenerate the GDS") from None
    tops = [c.name for c in ly.top_cells()]
    if tops != [top]:
        raise GalopError(f"{gds}: top cell(s) {tops[:4]}, expected only {top}; pass --top with the GDS's top cell")
    parse_spice(cdl.read_text(), top, where=str(cdl))


def default_tag(gds: Path, cdl: Path, top: str) -> str:
    h = hashlib.sha256(Path(gds).read_bytes() + Path(cdl).read_bytes()).hexdigest()[:12]
    return f"{top}_{h}"


def _fresh(d: Path) -> Path:
    """One folder per run: emptied before the run, so no output of an earlier run can be read."""
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


def run_kpex(gds: Path, cdl: Path, top: str, run_dir: Path) -> dict:
    """kpex 2.5D, C only, in run_dir; returns dict(netlist, log, lvs, klayout, seconds)."""
    exe = kpex_exe()
    d = _fresh(Path(run_dir))
    cmd = [str(exe), "extract", "--pdk", PDK_NAME, "--gds", str(Path(gds).resolve()),
           "--schematic", str(Path(cdl).resolve()), "--cell", top, "--2.5D", "--blackbox", "true",
           "--threads", "1", "--cache-lvs", "false", "--out-dir", str(d)]
    log = d / "kpex_run.log"
    t0 = time.time()
    p = subprocess.run(cmd, cwd=d, env=env(), capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log.write_text(" ".join(cmd) + "\n" + p.stdout + p.stderr)
    nets = sorted(d.glob(f"*/{top}_k25d_pex_netlist.spice"))
    if p.returncode != 0 or len(nets) != 1:
        err = next((l.strip() for l in (p.stdout + p.stderr).splitlines() if re.search(r"\bERROR\b|Error", l)
                    and "Netlists don't match" not in l), f"exit {p.returncode}")
        raise GalopError(f"{log}: kpex wrote no netlist ({err[:140]}); read the log and rerun")
    lvs_log = next(d.glob(f"*/{top}_lvs.log"), None)
    lvs_text = lvs_log.read_text() if lvs_log else ""
    lvs = "match" if "Netlists match" in lvs_text else "mismatch" if "don't match" in lvs_text else "unknown"
    kl = re.search(r"KLayout\s+(\d+\.\d+\.\d+)", p.stdout)
    return dict(netlist=nets[0], log=log, lvs=lvs, klayout=kl.group(1) if kl else None,
                seconds=round(time.time() - t0, 1), command=" ".join(cmd[1:]))


def run_magic(gds: Path, top: str, run_dir: Path) -> dict:
    """Magic, C only, flat (galop.pex._flatten_all, then MAGIC_C_SCRIPT) in run_dir."""
    from .pex import _flatten_all, magicrc
    d = _fresh(Path(run_dir))
    flat = _flatten_all(Path(gds), d / "flat.gds")
    out = d / f"{top}_magic_c.spice"
    (d / "ext_c.tcl").write_text(MAGIC_C_SCRIPT.format(gds=flat.name, top=top, out=out.name))
    t0 = time.time()
    try:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "ext_c.tcl"], cwd=d,
                           env=env(), capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise GalopError("magic: not on PATH; install Magic 8.3 (make setup checks it)") from None
    log = d / "magic.log"
    log.write_text(p.stdout + p.stderr)
    if not out.is_file():
        raise GalopError(f"{log}: Magic wrote no netlist (exit {p.returncode}); read the log")
    v = subprocess.run(["magic", "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    return dict(netlist=out, log=log, magic=v.stdout.strip() or None, seconds=round(time.time() - t0, 1),
                command=MAGIC_C_SCRIPT.format(gds=flat.name, top=top, out=out.name).replace("\n", "; "))


def extraction(netlist: Path, top: str, sch: dict, ground=DEFAULT_GROUND) -> dict:
    """Parse one extractor's netlist, map its internal nets to schematic names, per-net capacitance."""
    ext = parse_spice(Path(netlist).read_text(), top, where=str(netlist))
    mapping = map_nets(ext, sch)
    ren = rename(ext, mapping)
    sch_nets = {n for _, _, nodes, _ in sch["devices"] for n in nodes} | set(sch["ports"])
    all_nets = {n for ab in ren["caps"] for n in ab} | {n for _, _, nodes, _ in ren["devices"] for n in nodes}
    unmapped = sorted(n for n in all_nets if n not in sch_nets and n.lower() not in SUBSTRATE)
    return dict(nets=per_net(ren, ground), mapping=mapping, unmapped=unmapped,
                devices=device_units(ren["devices"]), n_caps=len(ren["caps"]))


def _pick(res: dict, net: str, tool: str, path) -> dict:
    r = res["nets"].get(net)
    if r is None:
        raise GalopError(f"{path}: net '{net}' not in the {tool} extraction (unmapped nets: "
                         f"{', '.join(res['unmapped'][:6]) or 'none'}); check --nets or label the net in the layout")
    return r


def _say(msg: str):
    print(msg, flush=True)


def compare(gds, cdl, top, nets=None, ground=DEFAULT_GROUND, tag=None, root: Path = KPEX_DIR,
            log=_say) -> dict:
    """Magic (flat, C only) against kpex (2.5D, C only) on one GDS: per-net total and coupling (fF), their
    ratio kpex/Magic, and which one is more pessimistic (larger total C: slower). Writes
    <root>/<tag>/compare.json and returns its content (with the printed table under 'table')."""
    gds, cdl = Path(gds), Path(cdl)
    _check_inputs(gds, cdl, top)
    kpex_exe()          # a missing install fails before Magic has run
    sch = parse_spice(cdl.read_text(), top, where=str(cdl))
    tag = tag or default_tag(gds, cdl, top)
    base = Path(root) / tag
    log(f"kpex-compare: {top} from {gds} -> {base}/")
    log("kpex-compare: [1/2] Magic C-only (flat) ...")
    mg = run_magic(gds, top, base / "magic")
    log(f"kpex-compare: Magic done in {mg['seconds']} s; [2/2] kpex 2.5D C-only ...")
    kp = run_kpex(gds, cdl, top, base / "kpex")
    log(f"kpex-compare: kpex done in {kp['seconds']} s (its LVS step: {kp['lvs']})")
    m = extraction(mg["netlist"], top, sch, ground)
    k = extraction(kp["netlist"], top, sch, ground)
    sch_units = device_units(sch["devices"])
    if nets:
        want = list(nets)
    else:
        gset = set(ground)
        want = sorted(n for n in set(m["nets"]) & set(k["nets"])
                      if n not in gset and n.lower() not in SUBSTRATE and not n.startswith(("$", "a_")))
    rows = {}
    for n in want:
        rm, rk = _pick(m, n, "Magic", mg["netlist"]), _pick(k, n, "kpex", kp["netlist"])
        rt = rk["total"] / rm["total"] if rm["total"] else None
        rc = rk["coupling"] / rm["coupling"] if rm["coupling"] else None
        more = ("equal" if rt is not None and abs(rt - 1) < 0.01 else
                "Magic" if rm["total"] > rk["total"] else "kpex")
        partners = sorted(set(rm["pairs"]) | set(rk["pairs"]),
                          key=lambda x: -max(rm["pairs"].get(x, 0), rk["pairs"].get(x, 0)))
        rows[n] = dict(magic_total=rm["total"], kpex_total=rk["total"], magic_ground=rm["ground"],
                       kpex_ground=rk["ground"], magic_coupling=rm["coupling"], kpex_coupling=rk["coupling"],
                       ratio_total=rt, ratio_coupling=rc, more_pessimistic=more,
                       pairs={p: dict(magic=rm["pairs"].get(p, 0.0), kpex=rk["pairs"].get(p, 0.0)) for p in partners})
    table = format_table(rows)
    for l in table.splitlines():
        log(l)
    out = dict(gds=str(gds), cdl=str(cdl), top=top, tag=tag, ground=sorted(ground) + ["substrate"],
               gds_sha256=hashlib.sha256(gds.read_bytes()).hexdigest(),
               kpex=dict(version=pinned_version(), klayout_lvs=kp["klayout"], lvs=kp["lvs"], seconds=kp["seconds"],
                         netlist=str(kp["netlist"]), command="kpex " + kp["command"], devices=k["devices"],
                         mapped=k["mapping"], unmapped=k["unmapped"]),
               magic=dict(version=mg["magic"], seconds=mg["seconds"], netlist=str(mg["netlist"]),
                          script=mg["command"], devices=m["devices"], mapped=m["mapping"], unmapped=m["unmapped"]),
               schematic_devices=sch_units, nets=rows, table=table)
    for tool, r in (("kpex", k), ("Magic", m)):
        if r["devices"] != sch_units:
            log(f"kpex-compare: warning: {tool} device units {r['devices']} differ from the schematic's {sch_units}")
    (base / "compare.json").write_text(json.dumps(out, indent=1))
    log(f"kpex-compare: wrote {base / 'compare.json'}")
    return out


def format_table(rows: dict) -> str:
    """The per-net table (fF): Magic and kpex totals and couplings, kpex/Magic ratios, the pessimist."""
    hdr = ("net", "Magic tot", "kpex tot", "Magic cpl", "kpex cpl", "tot k/M", "cpl k/M", "larger C")
    lines = ["{:<10} {:>10} {:>10} {:>10} {:>10} {:>8} {:>8}  {}".format(*hdr)]
    for n, r in rows.items():
        f = lambda v: "-" if v is None else f"{v:.3f}"   # noqa: E731
        lines.append("{:<10} {:>10.3f} {:>10.3f} {:>10.3f} {:>10.3f} {:>8} {:>8}  {}".format(
            n, r["magic_total"], r["kpex_total"], r["magic_coupling"], r["kpex_coupling"],
            f(r["ratio_total"]), f(r["ratio_coupling"]), r["more_pessimistic"]))
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="kpex (2.5D, C only) and Magic (flat, C only): per-net capacitance")
    sp = ap.add_subparsers(dest="cmd", required=True)
    for name in ("compare", "extract"):
        s = sp.add_parser(name)
        s.add_argument("gds")
        s.add_argument("--cdl", required=True)
        s.add_argument("--top", required=True)
        s.add_argument("--nets", default="", help="comma-separated nets (default: every schematic net)")
        s.add_argument("--ground", default=",".join(DEFAULT_GROUND), help="rails counted as ground")
        s.add_argument("--tag", default=None, help="run folder name under build/kpex/")
    a = ap.parse_args(argv)
    nets = [n for n in a.nets.split(",") if n]
    ground = tuple(n for n in a.ground.split(",") if n)
    try:
        if a.cmd == "compare":
            out = compare(a.gds, a.cdl, a.top, nets or None, ground, a.tag)
            # the comparison is net by net only if both extractors hold the schematic's devices and every
            # asked net was named in both: that is this check's verdict (the capacitances are a report)
            from . import records, unmet
            ok = (out["kpex"]["devices"] == out["schematic_devices"] == out["magic"]["devices"]
                  and all(n in out["nets"] for n in (nets or out["nets"])))
            name = f"pex:kpex_per_net:{a.top.lower()}"
            records.check(name, ok, measured=len(out["nets"]),
                          note=f"Magic and kpex per-net C of {a.top}: {len(out['nets'])} nets compared, devices "
                               f"{'equal' if ok else 'DIFFER'} in both extractions")
            return unmet.gate([] if ok else [name], who="kpex compare")
        else:
            _check_inputs(Path(a.gds), Path(a.cdl), a.top)
            sch = parse_spice(Path(a.cdl).read_text(), a.top, where=a.cdl)
            tag = a.tag or default_tag(Path(a.gds), Path(a.cdl), a.top)
            print(f"kpex: {a.top} -> {KPEX_DIR / tag / 'kpex'}/ ...")
            kp = run_kpex(Path(a.gds), Path(a.cdl), a.top, KPEX_DIR / tag / "kpex")
            k = extraction(kp["netlist"], a.top, sch, ground)
            print(f"kpex: {kp['netlist']} ({kp['seconds']} s, LVS step {kp['lvs']})")
            print(f"{'net':<10} {'total':>9} {'ground':>9} {'coupling':>9}  (fF)")
            for n in nets or sorted(k["nets"]):
                r = _pick(k, n, "kpex", kp["netlist"])
                print(f"{n:<10} {r['total']:>9.3f} {r['ground']:>9.3f} {r['coupling']:>9.3f}")
    except GalopError as e:
        print(f"error: {e}")
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
