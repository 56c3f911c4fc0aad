"""Extracted view of the output driver: Magic R+C extraction of cells/driver/layout.py's GDS and the gain
bench (all 8 settings, peak at max gain, monotonic steps) re-run on the extracted netlist.

Why its own module: galop/pex.py is written for the 32-stage line (hierarchical extraction, stage-net
renaming); the driver is small, so it is flattened completely in KLayout and extracted flat by Magic with
the recipe of the flow notes (extract do resistance; extresist all; ext2spice cthresh 0, extresist on):
about 2 s. Magic names the ports after every label it sees (the two row cells' track labels too); the
header is rewritten to the schematic port list of galop.driver_bench.cell(sim=True) (same names), the
other labelled nets become internal nodes. Guards: every schematic port is a node of the netlist, the
finger count of each device kind equals the schematic's (sum of ng), and R and C are present.

Runs (records view="extracted", rows peak_output and gain_steps, build/records/driver_pex.json):
  short (CI):  the five brief corners (tt/27, ss/85, ss/0, ff/0, ff/85) at 4.65 GHz (the channel with the lowest
               schematic peak), extracted; --channels 4.05: that channel at tt/27 only (a cheap form);
  full:        the five brief corners (tt/27, ss/85, ff/0, ss/0, ff/85) x three channels, extracted and
               schematic side by side.
Planted fault: tests/faults/driver_thin_legs.patch (a copy whose layout generator draws the top four legs'
enable devices at 0.15x width; galop/faults.py runs `--form short --channels 4.05` in the copy): both
peak_output and gain_steps of the extracted view must FAIL. This module has no fault option.
Cache: build/driver_pex/<sha256 of GDS>/galop_driver_pex.spice.
Usage: python -m galop.driver_pex [--form short|full] [--force]
"""
import argparse
import hashlib
import json
import re
import subprocess
import sys
import time
from pathlib import Path

from . import BUILD, GalopError
from . import driver_bench as db
from . import ngspice, records, unmet
from .hand import CHANNELS_GHZ
from .pdk import env, pdk_root
from .spec import load as load_spec

ROOT = Path(__file__).resolve().parent.parent
OUT = BUILD / "driver_pex"
NAME = db.NAME
GEN = ROOT / "cells" / "driver" / "layout.py"
SHORT_F = 4.65
SHORT_CORNERS = [("tt", 27), ("ss", 85), ("ss", 0), ("ff", 0), ("ff", 85)]   # the five brief corners (session 10:
# every extracted driver row at 4.65 GHz, the channel of the lowest swing, is run by CI)
#: legs 4-7 at 0.15x: with the AC-stiff enables the peak rose ~12 %, and 0.1x drew MNE6 below the PCell's
#: contactable finger (0.28 um: no diffusion contact, the row compiler stops)
from .pex import MAGIC_SCRIPT   # one Magic RC recipe for every cell (flow notes)


def draw(path: Path) -> Path:
    """Run the layout generator into `path`."""
    cmd = [sys.executable, str(GEN), "--out", str(path)]
    p = subprocess.run(cmd, capture_output=True, text=True, env=env())
    if p.returncode != 0 or not path.is_file():
        raise GalopError(f"{GEN}: the driver layout failed ({(p.stdout + p.stderr).strip()[-200:]}); run it by hand")
    return path


def _flatten(gds: Path, out: Path) -> Path:
    from .layout import kit
    kdb = kit.db()
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(NAME)
    if top is None:
        raise GalopError(f"{gds}: top cell {NAME} missing; rerun cells/driver/layout.py")
    top.flatten(True)
    # Magic 8.3.629 segfaults in `extract do resistance` on a cell holding a dantenna (tested on one diode
    # alone, 17 Dec; plain `extract all` is fine): the antenna diodes (issue 21) are taken out of the
    # extraction (Activ and Cont under Recog.diode; their Metal1 pads stay as wiring). They are not put back:
    # the kit's dantenna model does not finish a transient in ngspice (cells/driver/driver.sp.j2), so the
    # schematic benches leave them out too; LVS checks them (make driver-lvs)
    mark = kdb.Region(top.shapes(ly.layer(99, 31)))
    n = mark.count()
    for ld in ((1, 0), (6, 0), (99, 31)):
        sh = top.shapes(ly.layer(*ld))
        keep = kdb.Region(sh).not_inside(mark) if ld != (99, 31) else kdb.Region()
        sh.clear()
        sh.insert(keep)
    if n != len(sch_diodes()):
        raise GalopError(f"{gds}: {n} antenna diode markers in the layout, {len(sch_diodes())} diodes in the "
                         "schematic; run `make driver-lvs`")
    ly.write(str(out))
    return out


def sch_diodes() -> list:
    """The driver CDL's antenna diode lines (D<name> anode cathode dantenna w=.. l=..; LVS only)."""
    lines, cur, out = _logical(db.cell(sim=False)), None, []
    for l in lines:
        f = l.split()
        if f[:1] == [".subckt"]:
            cur = f[1]
        elif f[:1] == [".ends"]:
            cur = None
        elif cur == NAME and len(f) > 3 and f[3] == "dantenna":
            out.append(l)
    return out


def _logical(text):
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw)
    return out


def sch_ports() -> list:
    h = next(l for l in _logical(db.cell(sim=True)) if l.startswith(f".subckt {NAME} "))
    return h.split()[2:]


def sch_fingers() -> dict:
    """Device fingers of the schematic driver (Magic writes one device per finger), gates expanded."""
    lines = _logical(db.cell(sim=False))
    own, cur = {}, None
    for l in lines:
        f = l.split()
        if not f:
            continue
        if f[0] == ".subckt":
            cur = own[f[1]] = dict(nmos=0, pmos=0, calls=[])
        elif f[0] == ".ends":
            cur = None
        elif cur is not None and f[0][0] == "M":
            ng = int(dict(re.findall(r"(\w+)=([\w.]+)", l)).get("ng", 1))
            cur["nmos" if f[5] == "sg13_lv_nmos" else "pmos"] += ng
        elif cur is not None and f[0][0] == "X":
            cur["calls"].append(f[-1])

    def tot(n):
        t = dict(nmos=own[n]["nmos"], pmos=own[n]["pmos"])
        for c in own[n]["calls"]:
            for k, v in tot(c).items():
                t[k] += v
        return t
    return tot(NAME)


def finish(raw: str, ports: list) -> tuple:
    """Header rewritten to the schematic ports; returns (text, counts)."""
    lines = _logical(raw)
    hi = [i for i, l in enumerate(lines) if l.split()[:2] == [".subckt", NAME]]
    if not hi:
        raise GalopError(f"{OUT}: Magic's netlist has no subckt {NAME}; read magic.log there")
    nodes = set()
    n = dict(R=0, C=0, nmos=0, pmos=0)
    for l in lines[hi[0] + 1:]:
        f = l.split()
        if not f or f[0].startswith("*") or f[0].startswith("."):
            continue
        if f[0][0] in "Rr":
            n["R"] += 1
            nodes.update(f[1:3])
        elif f[0][0] in "Cc":
            n["C"] += 1
            nodes.update(f[1:3])
        elif f[0][0] in "Xx":
            nodes.update(f[1:5])
            if "sg13_lv_nmos" in f:
                n["nmos"] += 1
            elif "sg13_lv_pmos" in f:
                n["pmos"] += 1
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise GalopError(f"{OUT}: ports {missing} are no node of the extracted driver; check the pin labels "
                         "of cells/driver/layout.py")
    lines[hi[0]] = f".subckt {NAME} " + " ".join(ports)
    return "\n".join(lines) + "\n", n


def extract(gds: Path, force=False) -> tuple:
    """Extract `gds` (cached on its hash); return (netlist path, meta dict)."""
    key = hashlib.sha256(gds.read_bytes()).hexdigest()[:16]
    d = OUT / key
    final = d / f"{NAME}_pex.spice"
    if final.is_file() and (d / "meta.json").is_file() and not force:
        return final, json.loads((d / "meta.json").read_text())
    d.mkdir(parents=True, exist_ok=True)
    t0 = time.time()
    _flatten(gds, d / "flat.gds")
    rc = pdk_root() / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise GalopError(f"{rc}: the kit's Magic setup is missing; install the kit's Magic files")
    raw = d / f"{NAME}_magic.spice"
    if raw.exists():
        raw.unlink()
    (d / "ext.tcl").write_text(MAGIC_SCRIPT.format(gds="flat.gds", top=NAME, out=raw.name))
    try:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "ext.tcl"], cwd=d, env=env(),
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise GalopError("magic: not on PATH; install Magic 8.3 (make setup checks it)") from None
    (d / "magic.log").write_text(p.stdout + p.stderr)
    if not raw.is_file():
        raise GalopError(f"{d}/magic.log: Magic wrote no netlist (exit {p.returncode}); read the log")
    text, n = finish(raw.read_text(), sch_ports())
    sch = sch_fingers()
    bad = [k for k in ("nmos", "pmos") if n[k] != sch[k]]
    if bad:
        raise GalopError(f"{d}: extracted finger count differs from the schematic ("
                         + ", ".join(f"{k} {n[k]} vs {sch[k]}" for k in bad) + "); run `make driver-lvs`")
    if not (n["R"] and n["C"]):
        raise GalopError(f"{d}: extracted netlist has no R or no C; check the Magic script")
    meta = dict(gds=str(gds), key=key, magic_s=round(time.time() - t0, 1), extracted=n, schematic=sch)
    final.write_text(text)
    (d / "meta.json").write_text(json.dumps(meta, indent=1))
    return final, meta


def check(rows, spec) -> dict:
    chk = db.gain_check(rows)
    ok_g = spec["gain_steps"].passes(chk["step_err_db"]) and chk["monotonic"]
    ok_p = spec["peak_output"].passes(chk["peak_mvpp"])
    return dict(chk, ok_g=ok_g, ok_p=ok_p)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--form", choices=("short", "full"), default="short")
    ap.add_argument("--channels", default=None, help="only these channels (GHz, comma-separated; a cheap form)")
    ap.add_argument("--force", action="store_true", help="re-extract even if cached")
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        spec = load_spec()
        OUT.mkdir(parents=True, exist_ok=True)
        gds = draw(OUT / "gds" / f"{NAME}.gds")
        net, meta = extract(gds, a.force)
        n = meta["extracted"]
        print(f"driver-pex: {net} (extraction {meta['magic_s']} s): {n['R']} R, {n['C']} C, "
              f"{n['nmos']} nmos + {n['pmos']} pmos fingers (schematic {meta['schematic']['nmos']} + "
              f"{meta['schematic']['pmos']})", flush=True)
        ext = net.read_text()
        chans = (SHORT_F,) if a.form == "short" else CHANNELS_GHZ
        if a.channels:
            chans = tuple(float(x) for x in a.channels.split(","))
            if set(chans) - set(CHANNELS_GHZ):
                raise GalopError(f"--channels {a.channels}: use channels of {CHANNELS_GHZ}")
        corners = ([("tt", 27)] if a.channels else SHORT_CORNERS) if a.form == "short" else db.BRIEF_CORNERS
        jobs = [("ext", (c, t, f, f"pex_{a.form}", False, ext)) for c, t in corners for f in chans]
        if a.form == "full":
            jobs += [("sch", (c, t, f, f"pex_sch_{a.form}", False)) for c, t in corners for f in chans]
        res = ngspice.run_many(db.gain_job, [j for _, j in jobs], "driver extracted gain decks")
    except GalopError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    rows = [(k, r) for (k, _), r in zip(jobs, res)]
    recs, fails, summary = [], [], []
    for c, t in corners:
        ex = [r for k, r in rows if k == "ext" and (r["corner"], r["temp"]) == (c, t)]
        ch = check(ex, spec)
        chs = f"{', '.join(str(f) for f in chans)} GHz"
        recs.append(records.record("gain_steps", c, t, ch["step_err_db"], view="extracted",
                                   note=("monotonic" if ch["monotonic"] else "NOT monotonic") +
                                   f"; Magic R+C extracted layout; worst of {chs}",
                                   invalid="" if ch["monotonic"] else "gain not monotonic"))
        recs.append(records.record("peak_output", c, t, ch["peak_mvpp"], view="extracted",
                                   note=f"gain 7, lowest of {chs}; Magic R+C extracted layout"))
        sc = [r for k, r in rows if k == "sch" and (r["corner"], r["temp"]) == (c, t)]
        ref = f", schematic {db.gain_check(sc)['peak_mvpp']:.0f} mVpp" if sc else ""
        print(f"driver-pex {c}/{t}C extracted: peak {ch['peak_mvpp']:.0f} mVpp (limit "
              f">= {spec['peak_output'].limit:g}, brief 300{ref}) {'PASS' if ch['ok_p'] else 'FAIL'}; worst step "
              f"error {ch['step_err_db']:.2f} dB (limit <= {spec['gain_steps'].limit:g}), monotonic={ch['monotonic']} "
              f"{'PASS' if ch['ok_g'] else 'FAIL'}")
        for r in ex:
            print(f"    {r['f_ghz']} GHz by setting, max-min (mV): " + " ".join(f"{v:.0f}" for v in r["vpp_mv"])
                  + "; at f_ch (mVpp): " + " ".join(f"{v:.0f}" for v in r.get("vf_mv", []))
                  + "; steps on the RF swing (dB): " + " ".join(f"{s:.2f}" for s in r["steps_db"]))
        if not ch["ok_p"]:
            fails.append(f"peak_output {c}/{t}C extracted {ch['peak_mvpp']:.0f} mVpp")
        if not ch["ok_g"]:
            fails.append(f"gain_steps {c}/{t}C extracted {ch['step_err_db']:.2f} dB mono={ch['monotonic']}")
        summary.append(dict(corner=c, temp=t, **{k: v for k, v in ch.items()}))
    records.write("driver_pex", recs)
    if a.form == "full" and not a.channels:
        # the full form's own proof: every channel at every brief corner, extracted (the short form's records
        # cover the same rows and corners at 4.65 GHz only, so the rows alone cannot tell the two apart)
        records.check("driver_pex:full", not fails, measured=len([k for k, _ in rows if k == "ext"]),
                      note=f"extracted gain decks at {len(corners)} corners x {len(chans)} channels; "
                           f"{len(fails)} row failure(s)")
    (OUT / f"result_{a.form}.json").write_text(json.dumps(dict(meta=meta, summary=summary,
                                                               rows=[dict(kind=k, **r) for k, r in rows]), indent=1))
    for f in fails:
        print(f"driver-pex FAIL: {f}", file=sys.stderr)
    print(f"driver-pex ({a.form}): {'PASS' if not fails else 'FAIL'} in {time.time() - t0:.0f} s")
    failed_cells = [(r["row"], records.corner_key(r["corner"], r["temp_c"]), r["view"]) for r in recs
                    if not spec[r["row"]].passes(r["measured"]) or r.get("invalid")]
    return unmet.gate([], failed_cells, who=f"driver-pex {a.form}")


if __name__ == "__main__":
    sys.exit(main())
