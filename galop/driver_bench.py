"""Output driver benches (issue 6): gain steps, peak output, standby leakage and energy per pulse.

  python -m galop.driver_bench --form short    CI: tt/27, ss/85, ff/0 x 3 channels, ss/0 and ff/85 at 4.65 GHz
                                               (SHORT_PLAN) + leakage at the five + the tile standby (faults: make driver-faults)
  python -m galop.driver_bench --form short --only gain --corners tt27 --channels 4.05
                                               a cheap form: only the parts named (gain, leak, tile), at those
                                               corners and channels (what a planted fault's copy needs)
  python -m galop.driver_bench --form full     `make driver-sim`: the five brief corners x 3 channels and
                                               sf/27, fs/27; plot into cells/driver/
  python -m galop.driver_bench --calibrate     fit of the per-setting CAL factors at tt/27 C, 4.05 GHz

Records gain_steps (worst |step - planned step| in dB over the three channels; a non-monotonic step is at
least the planned step away, so it fails) and peak_output (lowest Vpp at maximum gain over the channels)
for the sign-off report (build/records/driver.json). The pad load is the kit's sg13g2_IOPadAnalog: its own
netlist in the DC leakage bench, and in the transient gain bench its admittance (extracted layout + bond
pad) measured in AC at the deck's corner and channel ("the pad" below; docs/driver.md "Pad").
The driver's standby leakage and energy per pulse are its shares of tile rows summed later: they go to
build/driver/leakage.json and energy.json and are checked against the driver's allocations in the written
tile budget docs/tile_budget.md (tile_budget(): its tables must sum to the spec rows), not recorded as rows.

Driver standby check (both must hold at tt/27 C, the row's typical condition; ss/ff reported):
  * leakage <= the driver's standby allocation in docs/tile_budget.md;
  * the standby cut: final-stage (vddo) rest current in standby <= idle / STACK_CUT_MIN. The stacked
    enable devices exist to cut the output stage's leakage (Wentzloff Fig. 6.4.4): two stacked off
    devices leak 4.7x less than one (galop/driver_sizing.py); the drain junctions of the low output are
    not cut, so the stage as a whole must at least halve. This is the driver's own design check, not a
    tile row: the tile's 10 uA row cannot see the driver's stacks (nanoamperes).
The tile's standby (check driver:tile_standby_<form>): the line + bias DAC + driver in standby, a lower bound of
the tile's standby current, must pass the standby_leakage row at every channel's calibrated code at tt/27 C.
Planted faults: patches applied to a copy of the sources (tests/faults/, galop/faults.py runs this bench's cheap
form in the copy; the templates and this bench have no fault options):
  * driver_stack: every leg's PMOS enable device shorted drain to source: the driver's standby check must FAIL
    (the tile row cannot: 9 -> 13 nA);
  * tile_stack: every standby device of the line's bias DAC shorted: the tile's standby lower bound must FAIL;
  * driver_open_legs: legs 5-7 open: gain_steps and peak_output must both FAIL.
Exit code 1 if a check fails, unless spec/unmet.csv holds it.
"""
import argparse
import functools
import json
import math
import shutil
import sys
import time

from . import BUILD, CELLS, GalopError
from . import driver_sizing as dz
from . import netlist, ngspice, pdk, records, unmet
from .hand import CHANNELS_GHZ, SHORT_CORNERS
from .spec import load as load_spec

OUT = BUILD / "driver"
NAME = "galop_driver"
#: the brief's corners: typical and SS/FF at 0 and 85 C. The swing (peak_output) is lowest at ss/85 C and the
#: energy per pulse highest at ff/0 C (issue 24: no bench ran either before); full form adds sf/fs at 27 C
BRIEF_CORNERS = [("tt", 27), ("ss", 85), ("ff", 0), ("ss", 0), ("ff", 85)]
FULL_CORNERS = BRIEF_CORNERS + [("sf", 27), ("fs", 27)]
#: CI short form: every channel at tt/27 and at the two corners where the figures are worst (ss/85, ff/0);
#: the two milder extremes (ss/0, ff/85) at the channel where the peak is lowest (4.65 GHz) only
SHORT_PLAN = [("tt", 27, CHANNELS_GHZ), ("ss", 85, CHANNELS_GHZ), ("ff", 0, CHANNELS_GHZ),
              ("ss", 0, (4.65,)), ("ff", 85, (4.65,))]


def plan(form: str) -> list:
    """[(corner, temp, channels)] of the gain decks of a form."""
    return SHORT_PLAN if form == "short" else [(c, t, CHANNELS_GHZ) for c, t in FULL_CORNERS]
TR_PS = 35.0
BURST_NS = 2.0
STACK_CUT_MIN = 2.0       # standby must at least halve the output stage's rest current (one stack: 4.7x on the channel)
BUDGET_AT = ("tt", 27)
CUT_AT = ("tt", 27)


def drawable_sizes() -> dict:
    """dz.sizes() with every multi-finger width made ng x (a width per finger on the 10 nm grid): the kit
    PCell draws w/ng snapped to its grid, so 30.79 um in 7 fingers came out 30.765 um and LVS failed on
    the size. The change is under 0.1 % of any device (30.79 -> 30.80, 41.45 -> 41.49 um)."""
    s = dz.sizes()

    def snap(w, ng):
        return round(ng * round(w / ng, 2), 2)
    for d in s["legs"]:
        d["wn"], d["wp"] = snap(d["wn"], d["ngn"]), snap(d["wp"], d["ngp"])
    for st in s["pre"]["inv"]:
        st["wn"], st["wp"] = snap(st["wn"], st["ngn"]), snap(st["wp"], st["ngp"])
    return s


def cell(sim=True) -> str:
    """The driver netlist (sim: X-prefixed kit devices; else CDL for LVS); no fault options (the planted
    faults are patches on a copy, tests/faults/driver_*.patch). Sizes: drawable_sizes() (simulation and layout
    use the same, drawable, widths)."""
    return netlist.render("driver/driver.sp.j2", name=NAME, X="X" if sim else "", s=drawable_sizes())


# ------------------------------------------------------------------------------------------------ the pad
# The driver drives the `pad` pin of the kit's analog pad sg13g2_IOPadAnalog (then the bond pad, the DC block
# and 50 ohm off chip). Measured in this build (docs/driver.md, "Pad"):
#  * the kit's schematic netlist (libs.ref/sg13g2_io/spice/sg13g2_io.spi) has models for every device in the
#    kit's ngspice libs (sg13_hv_nmos/pmos clamps: cornerMOShv; dantenna/dpantenna diodes: cornerDIO; rppd:
#    cornerRES) once the rppd bulk node `sub!` is tied (.global sub!; else a floating node per subcircuit and
#    a singular operating point). It simulates at DC and in AC, but NOT in transient: the secondary
#    protection's small dantenna (area diode model darea: tt = 0.7 us, soft breakdown nbv = 48.9) behind its
#    587 ohm rppd drives the time step to ~20 fs at the first edge; 3 ns of a 4 GHz burst had not passed
#    0.24 ns after 150 s (gear, trap, trtol 50, chgtol 1e-12 alike). The same diode on the pad node, or with
#    tt = 0, or with rs = 0, or nbv = 1, runs in 0.3 s.
#  * the schematic holds no wiring: the kit's pad LAYOUT, extracted by Magic here, adds ~0.42 pF of wiring
#    to the pad net (the clamps' 60 drain fingers interleaved with their source rails); the kit's bondpad
#    PCell adds ~0.095 pF (its spice model sg13g2_bondpad.lib is an empty placeholder).
# So: the DC leakage bench instantiates the kit's netlist itself; the transient gain bench loads the driver
# with C || R equal to the admittance of the EXTRACTED pad + bond pad measured in AC (cells/driver/tb_pad.sp.j2)
# at the channel frequency, corner and temperature of the deck; the kit schematic's admittance is measured
# beside it and reported.
PAD_CELL = "sg13g2_IOPadAnalog"
PAD_X = "galop_pad_x"           # subckt name of the extracted kit pad layout
BOND_TOP = "galop_bondpad"      # top cell holding the kit bondpad PCell (default parameters)
PAD_DIR = OUT / "pad"
#: diode corner section per MOS corner: galop/pdk.py holds it (the one checked corner mapping)
DIO_FOR = pdk.DIO_FOR
PAD_VBIAS = 0.0                 # the pad's DC level in the gain bench: the driver idles low and the DC block
                                # (tau 5 us) keeps that level through a 2 ns burst; the pad swings 0 to ~0.5 V
                                # above it (the kit schematic's C at 4 GHz: 0.1617 pF at 0 V, 0.1600 at 0.6 V)


def kit_io():
    return pdk.pdk_root() / "libs.ref" / "sg13g2_io"


def kit_pad_spice():
    """The kit's IO netlist holding sg13g2_IOPadAnalog (used from the kit at run time, never copied)."""
    p = kit_io() / "spice" / "sg13g2_io.spi"
    if not p.is_file() or f".subckt {PAD_CELL} " not in p.read_text():
        raise GalopError(f"{p}: kit IO netlist with {PAD_CELL} not found; install the kit's sg13g2_io library")
    return p


def kit_iovdd() -> float:
    """The IO supply of the kit's typical IO liberty whose core supply is dz.VDD (voltage_map (iovdd, x))."""
    import re
    libs = sorted((kit_io() / "lib").glob("sg13g2_io_typ_*.lib"))
    for p in libs:
        t = p.read_text()[:4000]
        vdd = re.search(r"voltage_map\s*\(\s*vdd\s*,\s*([\d.]+)\s*\)", t)
        io = re.search(r"voltage_map\s*\(\s*iovdd\s*,\s*([\d.]+)\s*\)", t)
        if vdd and io and abs(float(vdd.group(1)) - dz.VDD) < 1e-6:
            return float(io.group(1))
    raise GalopError(f"{kit_io() / 'lib'}: no typical IO liberty with voltage_map (vdd, {dz.VDD}) and iovdd; "
                     "install the kit's sg13g2_io liberty files")


def pad_libs(corner: str) -> str:
    """Model sections of the pad's devices: galop.pdk.pad_libs (the one checked corner mapping)."""
    return pdk.pad_libs(corner)


def kit_devices(text: str, top: str) -> dict:
    """{leaf model: count} of subcircuit `top` flattened (a leaf: a call to a subckt `text` does not define)."""
    subs, cur = {}, None
    for ln in text.splitlines():
        f = ln.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            cur = f[1]
            subs[cur] = []
        elif f[0].lower() == ".ends":
            cur = None
        elif cur and f[0][0] in "Xx":
            subs[cur].append(next(t for t in reversed(f[1:]) if "=" not in t))
    if top not in subs:
        raise GalopError(f"netlist: no subckt {top}")

    def count(name, out, mult=1):
        for m in subs[name]:
            if m in subs:
                count(m, out, mult)
            else:
                out[m] = out.get(m, 0) + mult
        return out
    return count(top, {})


@functools.lru_cache(None)
def _pad_key() -> str:
    import hashlib
    h = hashlib.sha256()
    h.update((kit_io() / "gds" / "sg13g2_io.gds").read_bytes())
    h.update((CELLS / "driver" / "pad_extract.tcl.j2").read_text().encode())
    h.update(PAD_EXTRACT_RECIPE.encode())
    return h.hexdigest()[:16]


PAD_EXTRACT_RECIPE = ("v1: kit GDS cell hierarchy copied, subcell labels removed, flattened (KLayout); "
                      "bondpad PCell defaults, label pad on TopMetal2; Magic extract all, ext2spice lvs cthresh 0")


def _pad_gds(d):
    """Flattened GDS of the kit's pad cell and of the kit bondpad PCell in d (build/, never in the repo)."""
    from .layout import kit
    kdb = kit.db()
    src = kit_io() / "gds" / "sg13g2_io.gds"
    if not src.is_file():
        raise GalopError(f"{src}: kit IO layout not found; install the kit's sg13g2_io library")
    ly = kdb.Layout()
    ly.read(str(src))
    cell = ly.cell(PAD_CELL)
    if cell is None:
        raise GalopError(f"{src}: no cell {PAD_CELL}; check the kit version")
    out = kdb.Layout()
    out.dbu = ly.dbu
    top = out.create_cell(PAD_CELL)
    top.copy_tree(cell)
    for ci in top.called_cells():          # subcell labels name local nets (anode, cathode, guard): drop them
        c = out.cell(ci)
        for li in out.layer_indexes():
            for s in [s for s in c.shapes(li).each() if s.is_text()]:
                c.shapes(li).erase(s)
    top.flatten(-1, True)
    out.write(str(d / "pad.gds"))
    bl = kdb.Layout()
    bl.dbu = 0.001
    bp = bl.create_cell("bondpad", "SG13_dev", {})
    if bp is None:
        raise GalopError(f"{kit.klayout_dir()}/python/sg13g2_pycell_lib: no bondpad PCell in SG13_dev")
    bt = bl.create_cell(BOND_TOP)
    bt.insert(kdb.CellInstArray(bp.cell_index(), kdb.Trans()))
    bt.flatten(-1, True)
    lt = kit.layer("TopMetal2", "text")
    bt.shapes(bl.layer(*lt)).insert(kdb.Text("pad", kdb.Trans(0, 0)))
    bl.write(str(d / "bondpad.gds"))


def _magic(d, gds: str, top: str, out: str) -> str:
    import subprocess
    from .pex import magicrc
    tcl = d / f"{top}.tcl"
    tcl.write_text(netlist.render("driver/pad_extract.tcl.j2", gds=gds, top=top, out=out))
    try:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), tcl.name], cwd=d,
                           env=pdk.env(), capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise GalopError("magic: not on PATH; install Magic 8.3 (make setup checks it)") from None
    (d / f"{top}_magic.log").write_text(p.stdout + p.stderr)
    if not (d / out).is_file():
        raise GalopError(f"{d / (top + '_magic.log')}: Magic wrote no netlist for {top}; read the log")
    return (d / out).read_text()


def _spice_value(tok: str) -> float:
    import re
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", tok)
    if not m:
        raise GalopError(f"extracted netlist: cannot read the value '{tok}'")
    sc = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}
    return float(m.group(1)) * sc.get(m.group(2)[:1].lower(), 1.0)


def pad_net_caps(text: str, net: str = "pad") -> dict:
    """{other node: F} of the capacitors on `net` in a Magic netlist (wiring of that net)."""
    out = {}
    for ln in text.splitlines():
        f = ln.split()
        if len(f) >= 4 and f[0][0] in "Cc" and net in (f[1], f[2]):
            other = f[2] if f[1] == net else f[1]
            out[other] = out.get(other, 0.0) + _spice_value(f[3])
    return out


def extracted_pad(force: bool = False) -> dict:
    """The kit pad layout and bond pad, Magic-extracted once per kit GDS (build/driver/pad/<key>/pad.json):
    subckt file, its ports, device counts (checked equal to the kit schematic's), wiring C, bond-pad C."""
    import fcntl
    key = _pad_key()
    d = PAD_DIR / key
    res = d / "pad.json"
    if res.is_file() and not force:
        return json.loads(res.read_text())
    PAD_DIR.mkdir(parents=True, exist_ok=True)
    with open(PAD_DIR / ".lock", "w") as lock:          # benches run gain jobs in a pool: extract once
        fcntl.flock(lock, fcntl.LOCK_EX)
        if res.is_file() and not force:
            return json.loads(res.read_text())
        t0 = time.time()
        print("driver pad: extracting the kit's sg13g2_IOPadAnalog layout and bondpad PCell (Magic, C only)",
              flush=True)
        tmp = PAD_DIR / f"{key}.tmp"
        shutil.rmtree(tmp, ignore_errors=True)
        tmp.mkdir(parents=True)
        _pad_gds(tmp)
        raw = _magic(tmp, "pad.gds", PAD_CELL, "pad_magic.spice")
        braw = _magic(tmp, "bondpad.gds", BOND_TOP, "bondpad_magic.spice")
        hdr = next((l.split() for l in raw.splitlines() if l.lower().startswith(f".subckt {PAD_CELL.lower()} ")), None)
        if hdr is None:
            raise GalopError(f"{tmp / 'pad_magic.spice'}: no .subckt {PAD_CELL}; read {PAD_CELL}_magic.log")
        ports = hdr[2:]
        for p in ("pad", "vss", "iovdd"):
            if p not in ports:
                raise GalopError(f"{tmp / 'pad_magic.spice'}: port {p} missing from {ports}; check the kit labels")
        text = raw.replace(f".subckt {PAD_CELL} ", f".subckt {PAD_X} ", 1)
        ext_dev = kit_devices(text, PAD_X)
        sch_dev = kit_devices(kit_pad_spice().read_text(), PAD_CELL)
        if ext_dev != sch_dev:
            raise GalopError(f"{tmp / 'pad_magic.spice'}: extracted devices {ext_dev} differ from the kit "
                             f"schematic's {sch_dev}; the extraction lost or split devices")
        wiring = pad_net_caps(text, "pad")
        bond = pad_net_caps(braw, "pad")
        if not wiring or not bond:
            raise GalopError(f"{tmp}: no capacitance on the pad net in the extraction; read the Magic logs")
        (tmp / "pad_x.spice").write_text(text)
        r = dict(key=key, recipe=PAD_EXTRACT_RECIPE, ports=ports, devices=ext_dev,
                 wiring_c_ff={k: round(v * 1e15, 3) for k, v in sorted(wiring.items())},
                 wiring_c_total_ff=round(sum(wiring.values()) * 1e15, 2),
                 bond_c_ff=round(sum(bond.values()) * 1e15, 3), seconds=round(time.time() - t0, 1))
        (tmp / "pad.json").write_text(json.dumps(r, indent=1))
        shutil.rmtree(d, ignore_errors=True)
        tmp.rename(d)
        print(f"driver pad: devices {ext_dev} (= kit schematic), pad-net wiring {r['wiring_c_total_ff']:.1f} fF, "
              f"bond pad {r['bond_c_ff']:.1f} fF ({r['seconds']:.0f} s)", flush=True)
        return r


def pad_instance(ports: list, node: str, res_node: str) -> str:
    """Instance line of the extracted pad at `node` (Magic's port order; vss is its substrate and iovss)."""
    conn = {"pad": node, "padres": res_node, "vss": "0", "iovss": "0", "iovdd": "iovdd", "vdd": "vdd"}
    bad = [p for p in ports if p not in conn]
    if bad:
        raise GalopError(f"{PAD_DIR}: extracted pad port(s) {bad} unknown; delete build/driver/pad and rerun")
    return f"XE {' '.join(conn[p] for p in ports)} {PAD_X}"


def pad_job(job) -> dict:
    """Admittance of the pad at (corner, temp) at every channel: kit schematic and extracted pad + bond pad.
    job = (corner, temp, run folder). Returns {f_ghz: dict(c_pf, g_ms, c_sch_pf, g_sch_ms)} + DC leakage."""
    corner, temp, where = job
    pdk.check_corner(corner)
    x = extracted_pad()
    d = pdk.prepare_run_dir(where)
    txt = netlist.render("driver/tb_pad.sp.j2", libs=pad_libs(corner), temp=temp, corner=corner,
                         kit_spi=kit_pad_spice(), pad_x=PAD_DIR / x["key"] / "pad_x.spice",
                         xe=pad_instance(x["ports"], "pe", "pre"), c_bond_ff=x["bond_c_ff"],
                         vdd=dz.VDD, iovdd=kit_iovdd(), vbias=PAD_VBIAS, freqs_ghz=CHANNELS_GHZ)
    (d / "tb_pad.sp").write_text(txt)
    m = ngspice.run_deck(d / "tb_pad.sp")["meas"]
    out = dict(corner=corner, temp=temp, vbias=PAD_VBIAS, leak_sch_na=m.get("ileak_s", math.nan) * 1e9,
               leak_ext_na=m.get("ileak_e", math.nan) * 1e9, f={})
    for k, f in enumerate(CHANNELS_GHZ):
        try:
            out["f"][f"{f:g}"] = dict(c_pf=m[f"ce_{k}"] * 1e12, g_ms=m[f"ge_{k}"] * 1e3,
                               c_sch_pf=m[f"cs_{k}"] * 1e12, g_sch_ms=m[f"gs_{k}"] * 1e3)
        except KeyError as e:
            raise GalopError(f"{d / 'tb_pad.sp'}: value {e} missing; see tb_pad.log") from None
        y = out["f"][f"{f:g}"]
        if not (y["c_pf"] > 0 and y["g_ms"] > 0):
            raise GalopError(f"{d / 'tb_pad.sp'}: pad admittance at {f} GHz is not a lossy capacitance "
                             f"({y}); see tb_pad.log")
    return out


def pad_load(pad: dict, f_ghz: float) -> tuple:
    """(C in pF, R in ohm) of the bench's pad at f: the measured admittance Y = G + j w C as C || 1/G."""
    y = pad["f"][f"{f_ghz:g}"]
    return y["c_pf"], 1e3 / y["g_ms"]


# ------------------------------------------------------------------------------------- the tile's standby
# The driver's own output stage leaks nanoamperes against the tile's 10 uA row, so no fault of its stacks can
# move the row (a shorted stack: 9.2 -> 12.5 nA at tt/27 C). The tile's standby current that a stack DOES cut
# is the line's bias DAC: 59-111 uA static when enabled, cut in standby by one PMOS MPE<i> stacked on each
# selected code leg (cells/starve_bias). The planted tile fault is therefore that stack shorted (a patch on a
# copy, tests/faults/tile_stack.patch): the line with its bias DAC and the driver into the kit pad, both in
# standby at the calibrated code of each channel (cells/driver/tb_tile_standby.sp.j2), must then FAIL the
# standby_leakage row; without it the product passes it (check driver:tile_standby_<form>). The deck holds a
# part of the tile only (no combiners, XOR or digital), so its sum is a lower bound: enough to FAIL the row,
# never a PASS record of it.
CODES_CASE = CELLS.parent / "tests" / "cases" / "line_cal_codes.csv"
TILE_LEAK_AT = ("tt", 27)          # the row's condition: standby asserted, tt 27 C (typical)


def cal_codes(corner: str, temp: int, path=None) -> dict:
    """{channel GHz: 8b code} of the committed calibrated codes (tests/cases/line_cal_codes.csv)."""
    import csv
    p = path or CODES_CASE
    if not p.is_file():
        raise GalopError(f"{p}: calibrated codes missing; run `make sim-short line-codes`")
    with open(p, newline="") as f:
        out = {float(r["channel_ghz"]): int(r["code"]) for r in csv.DictReader(f)
               if r["corner"] == corner and int(r["temp"]) == temp}
    if sorted(out) != sorted(CHANNELS_GHZ):
        raise GalopError(f"{p}: no code for every channel at {corner}/{temp}C; run `make sim-short line-codes`")
    return out


def line_netlist() -> str:
    """The line with its bias DAC as the tile holds it (galop.netlist.line32())."""
    return netlist.line32()


def tile_standby_job(job) -> dict:
    """job = (corner, temp, tag[, active]): standby currents (uA) at each channel's calibrated code;
    active: also the line supply's static current with the bias DAC on, line quiet."""
    corner, temp, tag = job[:3]
    active = bool(job[3]) if len(job) > 3 else False
    pdk.check_corner(corner)
    codes = cal_codes(corner, temp)
    d = pdk.prepare_run_dir(OUT / "run" / tag / f"tile_standby_{corner}_{temp}")
    txt = netlist.render("driver/tb_tile_standby.sp.j2", libs=pdk.model_libs(corner) + pad_libs(corner),
                         temp=temp, corner=corner, active=active, kit_spi=kit_pad_spice(),
                         line=line_netlist(),
                         driver=cell(), name=NAME, vdd=dz.VDD, iovdd=kit_iovdd(), rl=dz.RL,
                         code_bits=[[(codes[f] >> i) & 1 for i in range(8)] for f in CHANNELS_GHZ])
    (d / "tb.sp").write_text(txt)
    m = ngspice.run_deck(d / "tb.sp")["meas"]
    rows = []
    for k, f in enumerate(CHANNELS_GHZ):
        try:
            line_ua, drv_ua = m[f"iline_{k}"] * 1e6, m[f"idrv_{k}"] * 1e6
        except KeyError as e:
            raise GalopError(f"{d / 'tb.sp'}: value {e} missing; see tb.log") from None
        rows.append(dict(f_ghz=f, code=codes[f], line_bias_ua=line_ua, driver_ua=drv_ua, sum_ua=line_ua + drv_ua))
        if active:
            if f"iact_{k}" not in m:
                raise GalopError(f"{d / 'tb.sp'}: value iact_{k} missing; see tb.log")
            rows[-1]["active_static_ua"] = m[f"iact_{k}"] * 1e6    # bias DAC on, line quiet (pm = 1, clock low)
    return dict(corner=corner, temp=temp, rows=rows)


def tile_standby_check(run: dict, row) -> dict:
    """The tile's standby lower bound (one tile_standby_job result) against the standby_leakage row (`row`: spec
    row): it passes when the lower bound passes the row at every channel's code (a lower bound can only FAIL the
    row, never be a PASS record of it: this is a check, not a row record)."""
    ok = all(row.passes(r["sum_ua"]) for r in run["rows"])
    return dict(passed=ok, fails_all=all(not row.passes(r["sum_ua"]) for r in run["rows"]),
                max_ua=max(r["sum_ua"] for r in run["rows"]), min_ua=min(r["sum_ua"] for r in run["rows"]),
                limit_ua=row.limit)


def tile_report(res: list, chk: dict, spec, form: str) -> None:
    """Print and write the tile standby runs (build/driver/tile_standby.json) and the check record."""
    c, t = TILE_LEAK_AT
    for r in res:
        for x in r["rows"]:
            print(f"tile standby {r['corner']}/{r['temp']}C {x['f_ghz']} GHz "
                  f"code {x['code']:3d}: line+bias {x['line_bias_ua'] * 1e3:9.2f} nA, "
                  f"driver {x['driver_ua'] * 1e3:6.2f} nA,"
                  f" sum {x['sum_ua']:8.4f} uA (row <= {spec['standby_leakage'].limit:g} uA: "
                  f"{'PASS' if spec['standby_leakage'].passes(x['sum_ua']) else 'FAIL'})")
    (OUT / "tile_standby.json").write_text(json.dumps(dict(
        note="line + bias DAC + driver in standby (a lower bound of the tile's standby current: combiners, XOR "
             "and digital are not in the deck)", check=chk, runs=res), indent=1))
    note = (f"{c}/{t}C, calibrated codes: lower bound {chk['min_ua']:.4f} .. {chk['max_ua']:.4f} uA over the "
            f"channels against the row's {chk['limit_ua']:g} uA ("
            + ("passes at every code" if chk["passed"] else "FAILS at every code" if chk["fails_all"]
               else "fails at some code") + ")")
    records.check(f"driver:tile_standby_{form}", chk["passed"], measured=chk["max_ua"], note=note)
    print(f"tile standby (lower bound): {note} -> {'PASS' if chk['passed'] else 'FAIL'}")
    for r in res:
        for x in r["rows"]:
            if "active_static_ua" in x:
                e = x["active_static_ua"] * 1e-6 * dz.VDD / (prf_mhz(spec) * 1e6) * 1e12
                print(f"bias DAC on, line quiet {r['corner']}/{r['temp']}C {x['f_ghz']} GHz code {x['code']}: "
                      f"{x['active_static_ua']:.2f} uA = {e:.2f} pJ per PRF period ({prf_mhz(spec):g} MHz)")


def prf_mhz(spec) -> float:
    """The PRF of the energy row's conditions in spec/spec.csv ('... one PRF period at 10 MHz')."""
    import re
    m = re.search(r"PRF period at ([\d.]+) MHz", spec["energy_per_pulse"].conditions)
    if not m:
        raise GalopError("spec/spec.csv: energy_per_pulse conditions name no 'PRF period at <f> MHz'")
    return float(m.group(1))


# ------------------------------------------------------------------------------------------- tile budget
TILE_BUDGET = CELLS.parent / "docs" / "tile_budget.md"
BUDGET_SECTIONS = {"energy_per_pulse": "Energy per pulse", "standby_leakage": "Standby leakage"}


def tile_budget(path=None, spec=None) -> dict:
    """{row: {block id: allocation}} read from the tables of docs/tile_budget.md (first column `id`, a column
    `allocation`); each table must sum to its spec row's limit (the budget is the row split, nothing more)."""
    p = path or TILE_BUDGET
    spec = spec or load_spec()
    if not p.is_file():
        raise GalopError(f"{p}: the tile budget is missing; restore docs/tile_budget.md from git")
    lines = p.read_text().splitlines()
    out = {}
    for row, title in BUDGET_SECTIONS.items():
        try:
            i = next(k for k, l in enumerate(lines) if l.startswith("## ") and title.lower() in l.lower())
        except StopIteration:
            raise GalopError(f"{p}: no section '## {title}'; add the {row} budget table") from None
        tab = []
        for l in lines[i + 1:]:
            if l.startswith("## "):
                break
            if l.startswith("|"):
                tab.append([c.strip() for c in l.strip().strip("|").split("|")])
        if len(tab) < 3 or "id" not in tab[0] or "allocation" not in tab[0]:
            raise GalopError(f"{p}: section '{title}' needs a table with columns id and allocation")
        ki, ka = tab[0].index("id"), tab[0].index("allocation")
        alloc = {}
        for r in tab[2:]:
            if len(r) <= max(ki, ka) or not r[ki] or r[ki].lower() == "total":
                continue
            try:
                alloc[r[ki]] = float(r[ka])
            except ValueError:
                raise GalopError(f"{p}: '{title}' row {r[ki]}: allocation '{r[ka]}' is not a number") from None
        lim = spec[row].limit
        if abs(sum(alloc.values()) - lim) > 1e-9 * max(1.0, lim):
            raise GalopError(f"{p}: '{title}' allocations sum to {sum(alloc.values()):g}, not the {row} row's "
                             f"{lim:g} {spec[row].unit}; make them add up")
        out[row] = alloc
    return out


def driver_budget(path=None, spec=None) -> tuple:
    """(energy pJ, standby uA) allocated to the driver by docs/tile_budget.md (block id `driver`)."""
    b = tile_budget(path, spec)
    try:
        return b["energy_per_pulse"]["driver"], b["standby_leakage"]["driver"]
    except KeyError:
        raise GalopError(f"{path or TILE_BUDGET}: no `driver` row in a budget table; add it") from None


def burst_pwl(f_ghz: float, t0_ns=0.2) -> tuple:
    """PWL points of a rail-to-rail square burst of about BURST_NS at f (the XOR output stand-in)."""
    per = 1.0 / f_ghz
    n = max(1, round(BURST_NS * f_ghz))
    tr = TR_PS * 1e-3
    pts = [(0.0, 0.0)]
    for c in range(n):
        t = t0_ns + c * per
        pts += [(t, 0.0), (t + tr, dz.VDD), (t + per / 2, dz.VDD), (t + per / 2 + tr, 0.0)]
    return " ".join(f"{t:.4f}n {v:g}" for t, v in pts), n, t0_ns + n * per


def gain_job(job) -> dict:
    """All 8 gain settings at one (corner, temp, channel): Vpp at the 50 ohm load and supply energy.
    job = (corner, temp, f_ghz, tag, wave[, cell_text]); cell_text replaces the schematic
    cell (galop.driver_pex passes the extracted netlist, same subckt name and port order)."""
    corner, temp, f_ghz, tag, wave = job[:5]
    text = job[5] if len(job) > 5 else None       # another view of the cell (extracted netlist text)
    pdk.check_corner(corner)
    d = pdk.prepare_run_dir(OUT / "run" / tag / f"gain_{corner}_{temp}_{f_ghz}")
    pwl, n, t_end = burst_pwl(f_ghz)
    wfile = "wave_g7.txt" if wave else ""
    pad = pad_job((corner, temp, d))                  # the pad's admittance at this corner, measured here
    c_pad, r_pad = pad_load(pad, f_ghz)
    txt = netlist.render("driver/tb_gain.sp.j2", libs=pdk.model_libs(corner), temp=temp,
                         cell=text or cell(),
                         name=NAME, vdd=dz.VDD, corner=corner, f_ghz=f_ghz, tr_ps=TR_PS, ncyc=n, pwl=pwl,
                         cpad_pf=f"{c_pad:.5g}", rpad=f"{r_pad:.5g}", rl=dz.RL, tstep="2p",
                         tstop=f"{t_end + 0.8:.3f}n", t_from=f"{0.2 + 0.5:.3f}n", t_to=f"{t_end + 0.1:.3f}n",
                         wave=wfile, klu=text is not None)     # KLU: 2x faster on the extracted netlist
    (d / "tb.sp").write_text(txt)
    m = ngspice.run_deck(d / "tb.sp")["meas"]
    try:
        vpp = [m[f"vpp_{g}"] * 1e3 for g in range(8)]
        vf = [m[f"vf_{g}"] * 1e3 for g in range(8)]
        e = [m[f"e_pj_{g}"] for g in range(8)]
    except KeyError as k:
        raise GalopError(f"{d / 'tb.sp'}: measure {k} missing; see tb.log") from None
    return dict(corner=corner, temp=temp, f_ghz=f_ghz, vpp_mv=vpp, vf_mv=vf, energy_pj=e, pad_c_pf=c_pad, pad_r_ohm=r_pad,
                pad_sch_c_pf=pad["f"][f"{f_ghz:g}"]["c_sch_pf"], wave=str(d / wfile) if wave else "")


def leak_job(job) -> dict:
    """Rest currents (standby and active idle) of the driver at (corner, temp)."""
    corner, temp, tag = job
    pdk.check_corner(corner)
    d = pdk.prepare_run_dir(OUT / "run" / tag / f"leak_{corner}_{temp}")
    txt = netlist.render("driver/tb_leak.sp.j2", libs=pdk.model_libs(corner) + pad_libs(corner), temp=temp,
                         cell=cell(), name=NAME, vdd=dz.VDD, corner=corner,
                         kit_spi=kit_pad_spice(), iovdd=kit_iovdd(), rl=dz.RL)
    (d / "tb.sp").write_text(txt)
    m = ngspice.run_deck(d / "tb.sp")["meas"]
    try:
        r = dict(corner=corner, temp=temp,
                 stby_ua=(m["ileak_dd"] + m["ileak_ddo"]) * 1e6, stby_out_ua=m["ileak_ddo"] * 1e6,
                 idle_ua=(m["iidle_dd"] + m["iidle_ddo"]) * 1e6, idle_out_ua=m["iidle_ddo"] * 1e6,
                 stby_pad_io_ua=m["ileak_io"] * 1e6)
    except KeyError as k:
        raise GalopError(f"{d / 'tb.sp'}: value {k} missing; see tb.log") from None
    r["stack_cut"] = r["idle_out_ua"] / r["stby_out_ua"] if r["stby_out_ua"] > 0 else math.inf
    return r


def decode_job(job) -> dict:
    """DC check of the gain decoder: leg enables at every (code, stby) at one corner."""
    corner, temp, tag = job
    d = pdk.prepare_run_dir(OUT / "run" / tag / f"decode_{corner}_{temp}")
    txt = netlist.render("driver/tb_decode.sp.j2", libs=pdk.model_libs(corner), temp=temp, cell=cell(),
                         name=NAME, vdd=dz.VDD, corner=corner)
    (d / "tb.sp").write_text(txt)
    m = ngspice.run_deck(d / "tb.sp")["meas"]
    try:
        return {(c, s): [m[f"en{k}_{c}_{s}"] for k in range(1, 8)] + [m[f"enb0_{c}_{s}"]]
                for c in range(8) for s in (0, 1)}
    except KeyError as k:
        raise GalopError(f"{d / 'tb.sp'}: value {k} missing; see tb.log") from None


def steps_db(vpp: list) -> list:
    return [20 * math.log10(vpp[g] / vpp[g - 1]) if vpp[g] > 0 and vpp[g - 1] > 0 else -math.inf
            for g in range(1, 8)]


def rf_vpp_mv(r: dict) -> list:
    """The output swing per gain setting that the rows judge: the smaller of the load voltage's max - min and
    the peak-to-peak of its component at the channel frequency (vf_mv, projected over whole periods by
    cells/driver/tb_gain.sp.j2). A square-ish burst has a fundamental 4/pi above its max - min, so max - min
    stands; a burst that does not reach the load at RF (the extracted driver, 17 Dec: the pre-driver stopped
    toggling at 4.65 GHz and the load saw a 0.42 V DC step, 43 mV at f_ch) is judged by what it radiates.
    Records without vf_mv (older runs, synthetic tests) use max - min."""
    vf = r.get("vf_mv")
    return [min(a, b) for a, b in zip(r["vpp_mv"], vf)] if vf else list(r["vpp_mv"])


def gain_check(res: dict) -> dict:
    """Worst step error (dB) and monotonicity over one corner's channels, on the RF swing (rf_vpp_mv)."""
    errs, mono = [], True
    for r in res:
        st = steps_db(rf_vpp_mv(r))
        r["steps_db"] = st
        mono &= all(s > 0 for s in st)
        errs.append(max(abs(s - dz.STEP_DB) for s in st))
    return dict(step_err_db=max(errs), monotonic=mono, peak_mvpp=min(rf_vpp_mv(r)[7] for r in res))


def worst_energy(rows: list) -> float:
    """The highest energy per pulse at max gain over the corners and channels run."""
    return max(r["energy_pj_max_gain"] for r in rows)


def energy_ok(worst_pj: float, alloc_pj: float) -> bool:
    """The driver's energy check: its worst energy per pulse (max gain, over corners and channels) within
    its allocation of the tile's energy row (docs/tile_budget.md)."""
    return worst_pj <= alloc_pj


def leak_check(rows: list, budget_ua: float) -> dict:
    """The driver's standby check over the leakage results (needs tt/27): standby <= budget_ua (the driver's
    allocation in docs/tile_budget.md) and the output stage's standby cut >= STACK_CUT_MIN."""
    by = {(r["corner"], r["temp"]): r for r in rows}
    if BUDGET_AT not in by or CUT_AT not in by:
        raise GalopError("galop/driver_bench.py: the standby check needs the tt/27 leakage run")
    ok_budget = by[BUDGET_AT]["stby_ua"] <= budget_ua
    ok_cut = by[CUT_AT]["stack_cut"] >= STACK_CUT_MIN
    return dict(stby_ua=by[BUDGET_AT]["stby_ua"], budget_ua=budget_ua, stack_cut=by[CUT_AT]["stack_cut"],
                stack_cut_min=STACK_CUT_MIN, pass_budget=ok_budget, pass_cut=ok_cut,
                status="PASS" if ok_budget and ok_cut else "FAIL")


def leak_text(chk: dict, what: str) -> str:
    return (f"{what}: standby at tt/27C {chk['stby_ua'] * 1e3:.2f} nA (budget {chk['budget_ua'] * 1e3:.0f} nA), "
            f"standby cut of the output stage at {CUT_AT[0]}/{CUT_AT[1]}C {chk['stack_cut']:.2f}x (min {STACK_CUT_MIN:g}x) "
            f"-> driver standby check {chk['status']}")


def plot(gain: list, path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.2, 3.6), dpi=90)
    for r in gain:
        db = [20 * math.log10(v / 1e3) for v in r["vpp_mv"]]
        ax.plot(range(8), db, marker="o", ms=3, lw=1,
                label=f"{r['corner']}/{r['temp']}C {r['f_ghz']} GHz")
    ref = gain[0]["vpp_mv"][7] / 1e3
    ax.plot(range(8), [20 * math.log10(ref) - (7 - g) * dz.STEP_DB for g in range(8)], "k--", lw=1,
            label=f"plan: {dz.STEP_DB:g} dB/step")
    ax.axhline(20 * math.log10(0.3), color="r", lw=0.8, ls=":", label="300 mVpp")
    ax.set_xlabel("gain setting (3b code)")
    ax.set_ylabel("Vpp at 50 ohm [dBV]")
    ax.set_title("GALOP driver gain versus setting (schematic)", fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=5.5, ncol=2)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def calibrate() -> int:
    """Fit of CAL at tt/27 C, 4.05 GHz: relative steps from the measured max, two fixed-point moves."""
    r = gain_job(("tt", 27, 4.05, "cal", False))
    v = r["vpp_mv"]
    k = v[7] / 1e3 / dz.VDD / dz.planned_amplitude(7)
    new = []
    for g in range(8):
        a_t = dz.planned_amplitude(g)
        a_m = v[g] / 1e3 / dz.VDD / k
        x = lambda a: a / (1 - a)      # noqa: E731
        new.append(round(dz.CAL[g] * x(a_t) / x(min(a_m, 0.95)), 3))
    print("measured Vpp (mV):", [f"{x:.1f}" for x in v])
    print("steps (dB):", [f"{s:.2f}" for s in steps_db(v)])
    print("suggested CAL =", tuple(new))
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--form", choices=("short", "full"), default="short")
    ap.add_argument("--only", default="gain,leak,tile",
                    help="parts to run (comma-separated: gain, leak, tile; a cheap form runs fewer)")
    ap.add_argument("--corners", default=None, help="e.g. tt27,ss0 (default: the form's corners)")
    ap.add_argument("--channels", default=None, help="gain decks at these channels only (GHz, comma-separated)")
    ap.add_argument("--calibrate", action="store_true")
    a = ap.parse_args(argv)
    t0 = time.time()
    try:
        if a.calibrate:
            return calibrate()
        OUT.mkdir(parents=True, exist_ok=True)
        parts = {p.strip() for p in a.only.split(",") if p.strip()}
        if not parts or parts - {"gain", "leak", "tile"}:
            raise GalopError(f"--only {a.only}: name parts from gain, leak, tile")
        corners = None
        if a.corners:
            corners = []
            for k in a.corners.split(","):
                c, t = k[:2], int(k[2:])
                pdk.check_corner(c, "--corners")
                corners.append((c, t))
        chans = None if a.channels is None else [float(x) for x in a.channels.split(",")]
        if chans and set(chans) - set(CHANNELS_GHZ):
            raise GalopError(f"--channels {a.channels}: use channels of {CHANNELS_GHZ}")
        return run(a.form, t0, parts, corners, chans)
    except GalopError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


def run(form: str, t0: float, parts=("gain", "leak", "tile"), corners=None, chans=None) -> int:
    """corners/chans (a cheap form, what a planted fault's copy needs): only those corners (every channel, or
    chans) instead of the form's plan (galop/driver_bench.py SHORT_PLAN / FULL_CORNERS)."""
    pl = [(c, t, tuple(chans or CHANNELS_GHZ)) for c, t in corners] if corners else \
        [(c, t, tuple(f for f in fs if chans is None or f in chans)) for c, t, fs in plan(form)]
    pl = [x for x in pl if x[2]]
    corners = [(c, t) for c, t, _ in pl]
    spec = load_spec()
    e_alloc, leak_alloc = driver_budget(spec=spec)        # docs/tile_budget.md (sums to the rows, or an error)
    extracted_pad()                                       # once, before the pool (cached per kit GDS)
    gjobs = [(c, t, f, form, (c, t, f) == ("tt", 27, 4.05)) for c, t, fs in pl for f in fs] \
        if "gain" in parts else []
    ljobs = [(c, t, form) for c, t in corners] if "leak" in parts else []
    # the tile's standby: tt/27 (the row) in CI, the short corners in full
    tcorners = [TILE_LEAK_AT] if form == "short" else [x for x in SHORT_CORNERS]
    tjobs = [(c, t, f"tile_{form}", form == "full") for c, t in tcorners] if "tile" in parts else []
    print(f"driver ({form}): {len(gjobs)} gain decks (8 settings each) + {len(ljobs)} leakage decks + "
          f"{len(tjobs)} tile standby decks on {ngspice.workers()} workers", flush=True)
    alljobs = [("t", j) for j in tjobs] + [("g", j) for j in gjobs] + [("l", j) for j in ljobs]
    both = ngspice.run_many(_any_job, alljobs, "driver decks")
    tile, gain, leak = both[:len(tjobs)], both[len(tjobs):len(tjobs) + len(gjobs)], both[len(tjobs) + len(gjobs):]
    fails = []
    recs = []
    summary = []
    print(f"{'corner':8s} {'peak mVpp (3.45/4.05/4.65)':28s} {'step err dB':>11s} {'mono':>5s}  E@g7 pJ")
    for c, t in (corners if gain else []):
        res = [r for r in gain if (r["corner"], r["temp"]) == (c, t)]
        chk = gain_check(res)
        note = ("monotonic" if chk["monotonic"] else "NOT monotonic") + \
            f"; planned step {dz.STEP_DB:g} dB; worst of {', '.join(str(r['f_ghz']) for r in res)} GHz"
        recs.append(records.record("gain_steps", c, t, chk["step_err_db"], note=note,
                                   invalid="" if chk["monotonic"] else "gain not monotonic"))
        recs.append(records.record("peak_output", c, t, chk["peak_mvpp"],
                                   note=f"gain 7, lowest of {', '.join(str(r['f_ghz']) for r in res)} GHz, RF "
                                        "swing at 50 ohm after pad C and DC block"))
        ok_g = spec["gain_steps"].passes(chk["step_err_db"]) and chk["monotonic"]
        ok_p = spec["peak_output"].passes(chk["peak_mvpp"])
        if not ok_g:
            fails.append(f"gain_steps {c}/{t}C: step error {chk['step_err_db']:.2f} dB, monotonic={chk['monotonic']}")
        if not ok_p:
            fails.append(f"peak_output {c}/{t}C: {chk['peak_mvpp']:.0f} mVpp < {spec['peak_output'].limit:g}")
        peaks = " / ".join(f"{r['vpp_mv'][7]:.0f}" for r in res)
        ens = " / ".join(f"{r['energy_pj'][7]:.2f}" for r in res)
        print(f"{c + '/' + str(t):8s} {peaks:28s} {chk['step_err_db']:11.2f} {str(chk['monotonic']):>5s}  {ens}")
        summary.append(dict(corner=c, temp=t, **chk))
    if gain:        # the pad; energy: the driver's share of the tile's energy_per_pulse row
        pads = [dict(corner=r["corner"], temp=r["temp"], f_ghz=r["f_ghz"], c_pf=r["pad_c_pf"], r_ohm=r["pad_r_ohm"],
                     c_kit_schematic_pf=r["pad_sch_c_pf"]) for r in gain]
        (OUT / f"pad_{form}.json").write_text(json.dumps(dict(
            note="the gain bench's pad: C || R = admittance of the kit pad layout (Magic) + kit bondpad PCell, AC at "
                 f"the pad's DC level {PAD_VBIAS} V (cells/driver/tb_pad.sp.j2); c_kit_schematic_pf: the kit's "
                 "schematic netlist alone (no wiring)", extraction=extracted_pad(), rows=pads), indent=1))
        for r in pads:
            print(f"  pad at {r['corner']}/{r['temp']}C {r['f_ghz']} GHz: {r['c_pf']:.3f} pF || {r['r_ohm']:.0f} ohm "
                  f"(kit schematic alone {r['c_kit_schematic_pf']:.3f} pF)")
        for r in gain:
            print(f"  {r['corner']}/{r['temp']}C {r['f_ghz']} GHz Vpp(mV) by setting: "
                  + " ".join(f"{v:.0f}" for v in r["vpp_mv"]) + "  steps(dB): "
                  + " ".join(f"{s:.2f}" for s in r["steps_db"]))
        en = [dict(corner=r["corner"], temp=r["temp"], f_ghz=r["f_ghz"], energy_pj_by_setting=r["energy_pj"],
                   energy_pj_max_gain=r["energy_pj"][7], burst_ns=BURST_NS) for r in gain]
        worst_e = worst_energy(en)
        (OUT / "energy.json").write_text(json.dumps(dict(
            note="driver's share only (supply charge of vdd + vddo over one ~2 ns pulse and its tail); the tile "
                 "row energy_per_pulse is summed later", tile_limit_pj=spec["energy_per_pulse"].limit,
            allocation_pj=e_alloc, worst_pj=worst_e, rows=en), indent=1))
        print(f"energy per pulse (driver share, max gain): worst {worst_e:.2f} pJ against the driver's {e_alloc:g} pJ "
              f"of the tile's {spec['energy_per_pulse'].limit:g} pJ (docs/tile_budget.md)")
        records.check(f"driver:energy_share_{form}", energy_ok(worst_e, e_alloc), measured=worst_e,
                      note=f"driver's energy per pulse at max gain, worst corner and channel, <= {e_alloc:g} pJ "
                           "(its allocation in docs/tile_budget.md)")
        if not energy_ok(worst_e, e_alloc):
            fails.append(f"energy: driver {worst_e:.2f} pJ > its allocation {e_alloc:g} pJ (docs/tile_budget.md)")
    if leak:        # leakage: the driver's share of the tile's standby_leakage row
        chk = leak_check(leak, leak_alloc)
        (OUT / "leakage.json").write_text(json.dumps(dict(
            note="driver's share only (vdd + vddo at rest, standby); the tile row standby_leakage is summed "
                 "later; the driver budget and the standby cut are checked at tt/27 C, others reported",
            tile_limit_ua=spec["standby_leakage"].limit, check=chk, rows=leak), indent=1))
        for r in leak:
            print(f"leakage {r['corner']}/{r['temp']}C: standby {r['stby_ua'] * 1e3:.2f} nA "
                  f"(output stage {r['stby_out_ua'] * 1e3:.2f} nA), active idle {r['idle_ua'] * 1e3:.2f} nA "
                  f"(output stage {r['idle_out_ua'] * 1e3:.2f} nA), output-stage cut {r['stack_cut']:.1f}x")
        print(leak_text(chk, "driver"))
        records.check(f"driver:standby_share_{form}", chk["status"] == "PASS", note=leak_text(chk, "driver")[:300])
        if chk["status"] != "PASS":
            fails.append(leak_text(chk, "standby leakage (driver)"))
    if gain:
        (OUT / f"gain_{form}.json").write_text(json.dumps(dict(summary=summary, rows=gain), indent=1))
        records.write("driver", recs)
        plot(gain, OUT / f"gain_vs_setting_{form}.png")
        if form == "full" and chans is None:
            shutil.copyfile(OUT / "gain_vs_setting_full.png", CELLS / "driver" / "gain_vs_setting.png")
    if tile:        # the tile's standby: its lower bound at the row's condition (tt/27 C), other corners reported
        by = {(r["corner"], r["temp"]): r for r in tile}
        tile_report(tile, tile_standby_check(by[TILE_LEAK_AT], spec["standby_leakage"]), spec, form)
    for f in fails:
        print(f"driver FAIL: {f}", file=sys.stderr)
    print(f"driver ({form}): {'PASS' if not fails else 'FAIL'} in {time.time() - t0:.0f} s")
    failed_cells = [(r["row"], records.corner_key(r["corner"], r["temp_c"]), r["view"]) for r in recs
                    if not spec[r["row"]].passes(r["measured"]) or r.get("invalid")]
    ck = records.read_checks()
    ran = [f"driver:energy_share_{form}"] * bool(gain) + [f"driver:standby_share_{form}"] * bool(leak) \
        + [f"driver:tile_standby_{form}"] * bool(tile)
    failed_checks = [n for n in ran if not ck[n]["passed"]]
    return unmet.gate(failed_checks, failed_cells, who=f"driver {form}")


def _any_job(j):
    kind, job = j
    return dict(g=gain_job, l=leak_job, t=tile_standby_job)[kind](job)


if __name__ == "__main__":
    sys.exit(main())
