"""Parasitic extraction of the 32-stage line with Magic (R and C, MIM caps kept as kit devices), and a
smoke re-simulation of the ring against the schematic.

Why Magic and not klayout-pex: the flow notes record that kpex needs its own Python 3.12 environment,
crashes in RC mode on some layouts and fails on hierarchical GDS, and replaces MIM caps by geometric
capacitance unless black-boxed; Magic's IHP tech file extracts `sg13_lv_nmos`/`sg13_lv_pmos`/`cap_cmim`
as kit subcircuit calls with R (extresist) and C (coupling, cthresh 0) in one run.

Extraction is FLAT (session 4). The hierarchical extraction used before (our cells kept as cells) lost
coupling capacitance: Magic's hierarchical ext2spice dropped every coupling between a cell's net and the
internal nets it exports as extra pins (op of the delay cell: 10 of its 15 fF of coupling in the .ext
were in no netlist line), and `extresist` is documented not to work reliably on hierarchical designs.
Now: the line is drawn with `--name-nets` (a text label with its CDL name on every internal net of the
line: op5, on5, vbn ...), every subcell's labels and pin shapes are removed and the GDS is flattened in
KLayout (_flatten_all), so Magic sees the line's ports and the schematic's net names only; ~2 min.

Corrections on the netlist (measured here):
- extresist double counts coupling (RTimothyEdwards/magic#550): it adds every coupling capacitor of a
  net to the net's own substrate capacitance and spreads it over the net's resistor nodes, while
  ext2spice keeps the coupling capacitors that survive; fix_extresist_caps() removes the duplicate.
- resistors under R_MERGE (0.5 ohm) are merged (reduce_rc: -0.1 % on the delay) and resistor nodes
  faster than 100 fs with at most 3 resistors are eliminated (eliminate_nodes: 28 % of the nodes; the
  extracted ring's period at tt/27 C, code 127, was the same to 0.1 ps).
The top subcircuit's header is put in the schematic port order of galop.netlist.line32(sim=True) (the
names match; only the order changes); every schematic net must be named in the result. The line's
benches that probe v(xl.op16) etc. then run unchanged.
Cache: build/pex/in_<input hash>.txt -> build/pex/<sha256 of the GDS and this module>/; `extracted_line32()` neither
redraws nor re-extracts unless the CDL, a layout generator or this module changed.
Usage: python -m galop.pex [--codes 0,255] [--force]
"""
import argparse
import hashlib
import json
import os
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


def layout_gds(path: Path = None, extra=()) -> Path:
    """Draw the line (cells/line32/layout.py --name-nets: every internal net labelled with its CDL name)
    into build/pex/ and return the GDS path. extra: further generator arguments (none are used; the generator has
    no fault option: planted faults are patches on a copy, tests/faults/)."""
    path = Path(path or PEX_DIR / f"{TOP}.gds")
    gen = Path(__file__).resolve().parent.parent / "cells" / "line32" / "layout.py"
    p = subprocess.run([sys.executable, str(gen), "--name-nets", *extra, "--out", str(path)],
                       capture_output=True, text=True, env=env())
    if p.returncode != 0 or not path.is_file():
        raise GalopError(f"{gen}: the line layout failed ({(p.stdout + p.stderr).strip()[-200:]}); run it by hand")
    return path


def _flatten_all(gds: Path, out: Path) -> Path:
    """Flat copy of the GDS for Magic: the pin shapes and labels of every subcell are removed first (34
    stages would otherwise bring 34 labels `op` onto 34 different nets), so only the top cell's labels
    remain: its ports (pin + text) and, drawn by --name-nets, a text label with the CDL name of every
    internal net of the line (op5, on5, vbn ...)."""
    from .layout import kit
    kdb = kit.db()
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    marks = [li for li in ly.layer_indexes() if ly.get_info(li).datatype in (2, 25)]   # <metal>.pin/.text
    for c in ly.each_cell():
        if c.cell_index() != top.cell_index():
            for li in marks:
                c.shapes(li).clear()
    top.flatten(-1, True)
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


_SUBNODE = re.compile(r"^(.*)\.[tn]\d+$")
SUBSTRATE = ("vss",)


def _cval(v: str) -> float:
    """A SPICE capacitance value in fF."""
    m = re.fullmatch(r"([\d.eE+-]+)([fpanu]?)F?", v)
    if not m:
        raise GalopError(f"{PEX_DIR}: cannot read capacitance '{v}' in Magic's netlist")
    return float(m.group(1)) * {"f": 1, "p": 1e3, "a": 1e-3, "n": 1e6, "u": 1e9, "": 1e15}[m.group(2)]


def fix_extresist_caps(text: str, substrate=SUBSTRATE):
    """Undo Magic's double count of coupling capacitance under extresist (RTimothyEdwards/magic#550,
    measured here): extresist adds every coupling capacitor of a net once more to the net's substrate
    capacitance and spreads that over the net's resistor nodes (`net.tK`/`net.nK` to the substrate),
    while ext2spice keeps the coupling capacitor itself at the net's named node. On the delay cell the
    spread caps summed to the net's coupling caps to 0.1 %, and they made the chain 1.4x slower
    (282 vs 198 ps per stage). Per subcircuit and net N: D = the spread caps (N's subnodes to the
    substrate), K = N's coupling caps (to other non-substrate nets); the spread caps are scaled by
    max(0, D - K) / D (here: removed). Returns (text, {cell: (sum D, sum K) in fF})."""
    lines = text.splitlines()
    out, cur, summary = [], [], {}

    def base(n):
        m = _SUBNODE.match(n)
        return m.group(1) if m else None

    def flush(block):
        D, K = {}, {}
        name = next((l.split()[1] for l in block if l.lower().startswith(".subckt")), "?")
        for l in block:
            f = l.split()
            if not (f and f[0][0] in "Cc" and len(f) >= 4):
                continue
            a, b, c = f[1], f[2], _cval(f[3])
            for x, y in ((a, b), (b, a)):
                bx, by = base(x), base(y)
                if bx is not None and y in substrate:
                    D[bx] = D.get(bx, 0.0) + c
                elif bx is None and x not in substrate and y not in substrate and (by or y) != x \
                        and (by or y) not in substrate:
                    K[x] = K.get(x, 0.0) + c
        fac = {n: max(0.0, d - K.get(n, 0.0)) / d for n, d in D.items() if d > 0}
        summary[name] = (round(sum(D.values()), 3), round(sum(min(D[n], K.get(n, 0.0)) for n in D), 3))
        res = []
        for l in block:
            f = l.split()
            if f and f[0][0] in "Cc" and len(f) >= 4:
                a, b = f[1], f[2]
                x = a if (base(a) is not None and b in substrate) else b if (base(b) is not None and a in substrate) else None
                if x is not None:
                    k = fac.get(base(x), 1.0)
                    if k <= 1e-6:
                        continue
                    l = f"{f[0]} {a} {b} {_cval(f[3]) * k:.6g}f"
            res.append(l.replace(" **FLOATING", ""))
        return res

    for l in lines:
        cur.append(l)
        if l.lower().startswith(".ends"):
            out += flush(cur)
            cur = []
    out += cur
    return "\n".join(out) + "\n", summary


R_MERGE = 0.5     # ohm: resistors below this are shorted (their nodes merged) after extraction


def reduce_rc(text: str, rmin: float = R_MERGE):
    """Merge the nodes of every resistor below rmin ohm (Magic's extresist writes many milliohm pieces:
    half the resistors of the delay cell were under 8 ohm) inside each subcircuit; a merged node takes
    the name of a port or of a named net (no '.tK'/'.nK' suffix) if the group has one. Capacitors that
    end on one node are dropped. At 2 ohm the error is under 0.1 ps on a 50 fF node; the circuit keeps
    its ports. Returns (text, removed resistors)."""
    lines = _logical_lines(text)
    out, cur, removed = [], [], 0

    def flush(block):
        nonlocal removed
        hdr = next((l for l in block if l.lower().startswith(".subckt")), None)
        ports = set(hdr.split()[2:]) if hdr else set()
        parent = {}

        def find(n):
            root = n
            while parent.get(root, root) != root:
                root = parent[root]
            while parent.get(n, n) != root:
                parent[n], n = root, parent[n]
            return root

        def rank(n):
            return (n in ports, _SUBNODE.match(n) is None)

        for l in block:
            f = l.split()
            if f and f[0][0] in "Rr" and len(f) >= 4:
                try:
                    r = float(f[3])
                except ValueError:
                    continue
                if r < rmin:
                    a, b = find(f[1]), find(f[2])
                    if a != b:
                        if a in ports and b in ports:
                            continue          # never merge two ports
                        keep, go = (a, b) if rank(a) >= rank(b) else (b, a)
                        parent[go] = keep
        res = []
        for l in block:
            f = l.split()
            if f and f[0][0] in "RrCc" and len(f) >= 4 and not l.lower().startswith(".subckt"):
                a, b = find(f[1]), find(f[2])
                if a == b:
                    removed += f[0][0] in "Rr"
                    continue
                res.append(" ".join([f[0], a, b] + f[3:]))
            elif f and f[0][0] in "Xx" and parent:
                res.append(" ".join([f[0]] + [find(t) if "=" not in t else t for t in f[1:-1]] + [f[-1]])
                           if not any("=" in t for t in f[1:]) else
                           " ".join([f[0]] + [find(t) if "=" not in t and i < _nterm(f) else t
                                              for i, t in enumerate(f[1:])]))
            else:
                res.append(l)
        return res

    for l in lines:
        cur.append(l)
        if l.lower().startswith(".ends"):
            out += flush(cur)
            cur = []
    out += cur
    return "\n".join(out) + "\n", removed


TAU_ELIM_FS = 100.0   # fs: resistor-network nodes faster than this are eliminated (eliminate_nodes)


def eliminate_nodes(text: str, tau_fs: float = TAU_ELIM_FS, max_deg: int = 3):
    """Shrink the RC network: every internal resistor node (a Magic `net.tK`/`net.nK` subnode that is no
    port, no named net and no device terminal) with at most `max_deg` resistors and a time constant
    C_node / sum(g) under tau_fs is removed by Gaussian elimination (star-mesh: neighbours i, j joined by
    g_i g_j / sum g; a series pair becomes one resistor) and its capacitors are split onto its neighbours
    in proportion g_i / sum g. Exact at DC; the error is of the order of tau_fs per node on a delay
    (100 fs against ~100 ps stages). Returns (text, removed nodes)."""
    import heapq
    lines = _logical_lines(text)
    out, cur, removed = [], [], 0

    def flush(block):
        nonlocal removed
        hdr = next((l for l in block if l.lower().startswith(".subckt")), None)
        if hdr is None:
            return block
        ports = set(hdr.split()[2:])
        G, C = {}, {}          # G[n][m] = conductance; C[(a, b)] = fF (a <= b)
        keep_lines, dev_nodes = [], set()
        for l in block:
            f = l.split()
            if f and f[0][0] in "Rr" and len(f) >= 4 and not l.lower().startswith(".subckt"):
                a, b = f[1], f[2]
                if a == b:
                    continue
                g = 1.0 / max(float(f[3]), 1e-6)
                G.setdefault(a, {})[b] = G.get(a, {}).get(b, 0.0) + g
                G.setdefault(b, {})[a] = G.get(b, {}).get(a, 0.0) + g
            elif f and f[0][0] in "Cc" and len(f) >= 4 and not l.lower().startswith(".subckt"):
                a, b = sorted((f[1], f[2]))
                if a != b:
                    C[(a, b)] = C.get((a, b), 0.0) + _cval(f[3])
            else:
                keep_lines.append(l)
                if f and f[0][0] in "Xx":
                    k = next((i for i, t in enumerate(f) if "=" in t), len(f))
                    dev_nodes.update(f[1:k - 1] if k < len(f) else f[1:-1])
        capn = {}
        for (a, b) in C:
            capn.setdefault(a, set()).add(b)
            capn.setdefault(b, set()).add(a)

        def ok(n):
            return (n in G and _SUBNODE.match(n) is not None and n not in ports and n not in dev_nodes
                    and 1 <= len(G[n]) <= max_deg)

        def tau(n):
            ctot = sum(C[tuple(sorted((n, m)))] for m in capn.get(n, ()))
            return ctot / sum(G[n].values())        # fF * ohm = fs

        heap = [(tau(n), n) for n in G if ok(n)]
        heapq.heapify(heap)
        gone = set()
        while heap:
            t, n = heapq.heappop(heap)
            if n in gone or not ok(n):
                continue
            t_now = tau(n)
            if t_now > tau_fs:
                continue
            if t_now > t + 1e-9:
                heapq.heappush(heap, (t_now, n))
                continue
            nb = G.pop(n)
            gs = sum(nb.values())
            for m in nb:
                G[m].pop(n, None)
            items = list(nb.items())
            for i, (a, ga) in enumerate(items):
                for b, gb in items[i + 1:]:
                    g = ga * gb / gs
                    G[a][b] = G[a].get(b, 0.0) + g
                    G[b][a] = G[b].get(a, 0.0) + g
            for m in list(capn.get(n, ())):
                key = tuple(sorted((n, m)))
                c = C.pop(key)
                capn[m].discard(n)
                for a, ga in items:
                    if a == m:
                        continue
                    k2 = tuple(sorted((a, m)))
                    if k2 not in C:
                        capn.setdefault(a, set()).add(m)
                        capn.setdefault(m, set()).add(a)
                    C[k2] = C.get(k2, 0.0) + c * ga / gs
            capn.pop(n, None)
            gone.add(n)
            removed += 1
            for a, _ in items:
                if ok(a):
                    heapq.heappush(heap, (tau(a), a))
        res = [l for l in keep_lines if not l.lower().startswith(".ends")]
        k = 0
        for a in G:
            for b, g in G[a].items():
                if a < b:
                    res.append(f"R{k} {a} {b} {1.0 / g:.6g}")
                    k += 1
        for i, ((a, b), c) in enumerate(C.items()):
            if c > 0:
                res.append(f"C{i} {a} {b} {c:.6g}f")
        res += [l for l in keep_lines if l.lower().startswith(".ends")]
        return res

    for l in lines:
        cur.append(l)
        if l.lower().startswith(".ends"):
            out += flush(cur)
            cur = []
    out += cur
    return "\n".join(out) + "\n", removed


def _nterm(f) -> int:
    """Number of node fields of an X line (before the subcircuit name; parameters follow it)."""
    k = next(i for i, t in enumerate(f[1:]) if "=" in t) if any("=" in t for t in f[1:]) else len(f) - 1
    return k - 1


def finish(raw: str, sch_ports: list, sch_nets=()) -> str:
    """Magic's flat netlist of the line with its top ports put in the schematic's order (the names match;
    only the header order changes). Every net of the schematic line (op<k>, on<k>, vbn ...: labelled by
    --name-nets) must be present by name, else the labels missed their nets."""
    lines = _logical_lines(raw)
    subs = _subckts(lines)
    if TOP not in subs:
        raise GalopError(f"{PEX_DIR}: Magic's netlist has no subcircuit {TOP}; read magic.log there")
    h, e, ports = subs[TOP]
    if sorted(ports) != sorted(sch_ports):
        extra, missing = set(ports) - set(sch_ports), set(sch_ports) - set(ports)
        raise GalopError(f"{PEX_DIR}: extracted ports differ from the schematic (extra {sorted(extra)[:5]}, "
                         f"missing {sorted(missing)[:5]}); check the layout's labels")
    nodes = set()
    for l in lines[h + 1:e]:
        f = l.split()
        if f and f[0][0] in "XxRrCc":
            for t in f[1:]:
                if "=" in t:
                    break
                m = _SUBNODE.match(t)
                nodes.add(m.group(1) if m else t)
    missing = [n for n in sch_nets if n not in nodes]
    if missing:
        raise GalopError(f"{PEX_DIR}: schematic nets {missing[:6]} are not named in the extracted line "
                         f"({len(missing)} in all); the --name-nets labels missed them")
    out = lines[:h] + [f".subckt {TOP} " + " ".join(sch_ports)] + lines[h + 1:]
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


def input_key() -> str:
    """Hash of everything the extracted netlist depends on: the line's CDL (templates + SIZES), the layout
    generators (galop/layout/*.py, cells/*/layout.py of the line's cells), this module's Magic recipe and
    finishing code. Lets a worker find the extraction without redrawing the line (about 45 s)."""
    root = Path(__file__).resolve().parent.parent
    h = hashlib.sha256(netlist.line32(sim=False).encode() + netlist.line32(sim=True).encode())
    srcs = sorted((root / "galop" / "layout").glob("*.py")) + [
        root / "cells" / c / "layout.py" for c in ("delay_cell", "starve_bias", "line32")] + [Path(__file__)]
    for f in srcs:
        h.update(f.read_bytes())
    return h.hexdigest()[:16]


def extract(force=False) -> Path:
    """Draw, extract and finish the line; return the cached netlist path (build/pex/<hash>/).
    Two cache levels: build/pex/in_<input key> (no redraw) and build/pex/<GDS hash>/ (no re-extraction)."""
    t0 = time.time()
    link = PEX_DIR / f"in_{input_key()}.txt"
    if link.is_file() and not force and Path(link.read_text().strip()).is_file():
        return Path(link.read_text().strip())
    gds = layout_gds()
    # the GDS and this module (the Magic recipe and the netlist corrections) make the netlist
    key = hashlib.sha256(gds.read_bytes() + Path(__file__).read_bytes()).hexdigest()[:16]
    d = PEX_DIR / key
    final = d / f"{TOP}_pex.spice"
    if final.is_file() and not force:
        link.write_text(str(final))
        return final
    d.mkdir(parents=True, exist_ok=True)
    flat = _flatten_all(gds, d / f"{TOP}_flat.gds")
    raw = d / f"{TOP}_magic.spice"
    (d / "ext.tcl").write_text(MAGIC_SCRIPT.format(gds=flat.name, top=TOP, out=raw.name))
    t1 = time.time()
    try:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "ext.tcl"], cwd=d,
                           env=env(), capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise GalopError("magic: not on PATH; install Magic 8.3 (make setup checks it)") from None
    (d / "magic.log").write_text(p.stdout + p.stderr)
    if not raw.is_file():
        raise GalopError(f"{d}/magic.log: Magic wrote no netlist (exit {p.returncode}); read the log")
    fixed, capfix = fix_extresist_caps(raw.read_text())
    text, n_merged = reduce_rc(finish(fixed, _sch_ports(), _sch_nets()))
    text, n_elim = eliminate_nodes(text)
    n = counts(text)
    sch = _sch_counts()
    meta = dict(gds=str(gds), key=key, magic_s=round(time.time() - t1, 1), total_s=round(time.time() - t0, 1),
                extracted=n, schematic=sch,
                extresist_double_count_removed_fF={k: v[1] for k, v in capfix.items()},
                merged_resistors=n_merged, r_merge_ohm=R_MERGE, eliminated_nodes=n_elim,
                tau_elim_fs=TAU_ELIM_FS)
    (d / "meta.json").write_text(json.dumps(meta, indent=1))
    final.write_text(text)
    link.write_text(str(final))
    return final


def _sch_nets() -> list:
    """Every net of the schematic line's top subcircuit that its own devices or cells use."""
    lines = _logical_lines(netlist.line32(sim=True))
    subs = _subckts(lines)
    h, e, _ = subs[TOP]
    nets = set()
    for l in lines[h + 1:e]:
        f = l.split()
        if f and f[0][0] in "Xx":
            nets.update(t for t in f[1:-1] if "=" not in t)
    return sorted(nets)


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
    ports in the order of galop.netlist.line32(sim=True)); extracted or read from the cache.
    GALOP_PEX_NETLIST (set by galop.pex_line for its workers) pins one extracted netlist for a whole run."""
    pinned = os.environ.get("GALOP_PEX_NETLIST")
    if pinned and not force:
        return Path(pinned).read_text()
    return extract(force).read_text()


def meta() -> dict:
    return json.loads((extract().parent / "meta.json").read_text())


def main(argv=None):
    ap = argparse.ArgumentParser(description="Magic RC extraction of the line (benches: galop.pex_line)")
    ap.add_argument("--force", action="store_true", help="re-extract even if cached")
    a = ap.parse_args(argv)
    try:
        t0 = time.time()
        path = extract(a.force)
        ok, msg = check(path)
    except GalopError as e:
        print(f"error: {e}")
        return 2
    print(f"pex: {path} ({time.time() - t0:.0f} s): {msg}")
    return 0 if ok else 1


def check(path: Path):
    """(ok, summary) of an extracted netlist: device units as the schematic's, R and C present."""
    m = json.loads((path.parent / "meta.json").read_text())
    n, s = m["extracted"], m["schematic"]
    msg = (f"{n['R']} R, {n['C']} C, {n['nmos']} nmos + {n['pmos']} pmos fingers, {n['cmim']} cmim "
           f"(magic {m['magic_s']} s)")
    bad = [f"{k} {n[k]} vs {s[k]}" for k in ("nmos", "pmos", "cmim") if n[k] != s[k]]
    if bad:
        return False, msg + "; FAIL device count differs from the schematic: " + ", ".join(bad)
    if not (n["R"] and n["C"]):
        return False, msg + "; FAIL the netlist has no R or no C (extraction without parasitics)"
    return True, msg


if __name__ == "__main__":
    sys.exit(main())
