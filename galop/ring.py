"""Ring-mode bench of the 32-stage line: f_ring and stage delay versus the 8b code, per corner.

Full form (`make sim`): all 256 codes at tt/ss/ff/sf/fs x 0/27/85 C. Short form (CI): the codes the SAR
needs to bracket each channel at tt/27, ss/0, ff/85 (see `short_codes`). Each job is one ngspice run of
the whole line with its bias DAC in ring mode; the table goes to build/line32/ring_<form>.csv.
The period is one full ring period (op1 rise to rise); td_ring = T/64 is what the calibration counter
sees; td_stage = (t(op30) - t(op1))/29 is the stage delay of the line itself (no mux, no end effects).
"""
import csv
import json
import time
from pathlib import Path

from . import BUILD, GalopError
from . import netlist, ngspice, pdk
from .sim import VDD, bits

TSTEP = "5p"
CORNER_FACTOR = {"tt": 1.0, "ss": 1.3, "ff": 0.8, "sf": 1.1, "fs": 1.1}


def td_guess_ps(code: int, corner: str, temp: float) -> float:
    """Upper guess of the stage delay, only to size the transient (a miss doubles it and reruns)."""
    cap, starve = code >> 6, code & 63
    base = (125 + 45 * cap) * (1 - 0.28 * starve / 63)
    return base * CORNER_FACTOR[corner] * (1 + 0.0015 * (temp - 27))


def _cached(d: Path, txt: str):
    """Measurements of an identical deck already run in this build folder (same text, same kit files):
    reruns of the bench and the SAR's repeated visits then cost nothing. `make clean` empties it."""
    f = d / "meas.json"
    if f.is_file():
        try:
            c = json.loads(f.read_text())
        except json.JSONDecodeError:
            return None
        if c.get("deck") == txt:
            return c["meas"]
    return None


def ring_job(job) -> dict:
    """job = (code, corner, temp, tag[, variant dict]) -> {code, corner, temp, f_ring_mhz, td_ring_ps, td_stage_ps}.
    variant: tstep, extracted (True: the extracted line), seed (> 0:
    the kit's mismatch sample of that seed, setseed + mc_source as the pulse bench: one Monte Carlo die's ring,
    which calibrates that die, galop.line_bench)."""
    code, corner, temp, tag = job[:4]
    var = job[4] if len(job) > 4 else {}
    pdk.check_corner(corner, f"ring job {tag}")
    # one run folder per job: the variant is part of its name (a faulted or extracted ring and the healthy
    # schematic one at the same code must not share a folder, whatever tag the caller chose)
    vtag = "".join(f"_{k}{'' if v is True else v}" for k, v in sorted(var.items()))
    d = pdk.prepare_run_dir(BUILD / "sim" / tag / f"ring_{corner}_{temp}_{code}{vtag}")
    if var.get("extracted"):    # the Magic RC-extracted line (galop.pex), same ports and stage net names
        from . import pex
        # KLU: with ~25k RC nodes the default sparse solver took 5.5 min for the operating point, KLU 46 s
        line = ".option klu\n" + pex.extracted_line32()
    else:
        line = netlist.line32()
    tstop = 3 * 66 * td_guess_ps(code, corner, temp) * 1e-12     # a bound only: the deck autostops
    # Time step: 5 ps. At the old 20 ps the ring period came out 3.2 % long at td = 70 ps (tt/27, code 63;
    # 5 ps: 4678.8 ps, 20 ps: 4831.2 ps) and the error shrinks with slower codes, so the table's shape was
    # wrong by more than the channel tolerance. At 5 ps the stage delay is within 0.4 % of the 1-2 ps limit
    # (session 3); the SAR target's ring-to-pulse ratio is taken at the same step, so what remains cancels.
    tstep = var.get("tstep", TSTEP)
    seed = int(var.get("seed", 0))
    txt = netlist.render("line32/tb_ring.sp.j2", libs=pdk.model_libs(corner, mismatch=seed > 0), temp=temp, line=line,
                         vdd=VDD, code=code, bits=bits(code), corner=corner, tstep=tstep, tmax=tstep,
                         tstop=f"{tstop * 1e9:.2f}n")
    if seed > 0:
        # the Monte Carlo sample as cells/line32/tb_pulse.sp.j2 draws it (setseed + mc_source before the
        # transient); added here, not in the template, so the nominal ring deck stays byte for byte as it was
        hook = "set num_threads=1\n"
        if txt.count(hook) != 1:
            raise GalopError("cells/line32/tb_ring.sp.j2: no single 'set num_threads=1' line to add the Monte Carlo "
                             "seed after; update galop/ring.py")
        txt = txt.replace(hook, f"{hook}setseed {seed}\nmc_source\n", 1).replace(
            " C\n", f" C, Monte Carlo seed {seed}\n", 1)
    m = _cached(d, txt)
    if m is None:
        (d / "tb.sp").write_text(txt)
        m = ngspice.run_deck(d / "tb.sp")["meas"]
        if not {"ta", "tb", "t30"} <= set(m):
            raise GalopError(f"{d / 'tb.sp'}: the ring did not complete two periods in {tstop * 1e9:.1f} ns "
                             "(stuck or far slower than galop.ring.td_guess_ps); see tb.log")
        (d / "meas.json").write_text(json.dumps(dict(deck=txt, meas=m)))
    # period: op1 rise to rise (one full ring period, what the counter sees); td_stage: op1 -> op30, 29 stages
    m = dict(period=m["tb"] - m["ta"], tdstage=(m["t30"] - m["ta"]) / 29)
    return dict(code=code, corner=corner, temp=temp, f_ring_mhz=1e-6 / m["period"],
                td_ring_ps=m["period"] / 64 * 1e12, td_stage_ps=m["tdstage"] * 1e12,
                f_rf_mhz=32e-6 / m["period"], f_stage_mhz=1e6 / (2 * m["tdstage"] * 1e12))


def run_table(codes_by_corner: dict, tag: str, variant=None) -> list:
    jobs = [(code, c, t, tag) + ((variant,) if variant else ())
            for (c, t), codes in codes_by_corner.items() for code in codes]
    t0 = time.time()
    res = ngspice.run_many(ring_job, jobs, progress=f"ring table {tag} (codes x corners)")
    wall = time.time() - t0
    print(f"  ring table {tag}: {len(res)} runs in {wall:.0f} s ({wall / max(1, len(res)):.1f} s per run, "
          f"{ngspice.workers()} workers)")
    return res


def write_csv(rows: list, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    keys = ["code", "corner", "temp", "f_ring_mhz", "td_ring_ps", "td_stage_ps", "f_rf_mhz", "f_stage_mhz"]
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=keys)
        w.writeheader()
        for r in sorted(rows, key=lambda r: (r["corner"], r["temp"], r["code"])):
            w.writerow({k: r[k] for k in keys})
    return path


def read_csv(path: Path) -> list:
    path = Path(path)
    if not path.is_file():
        raise GalopError(f"{path}: ring table missing; run `make sim` (or `make test` for the short form)")
    out = []
    with open(path) as f:
        for n, r in enumerate(csv.DictReader(f), start=2):
            try:
                out.append(dict(code=int(r["code"]), corner=pdk.check_corner(r["corner"], f"{path}:{n}"),
                                temp=float(r["temp"]), **{k: float(r[k]) for k in r if k not in ("code", "corner", "temp")}))
            except (ValueError, KeyError) as e:
                raise GalopError(f"{path}:{n}: malformed row ({e}); regenerate the table") from None
    return out


def by_corner(rows: list) -> dict:
    t = {}
    for r in rows:
        t.setdefault((r["corner"], int(r["temp"])), {})[r["code"]] = r
    return t


def plot(rows: list, path: Path, title: str) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4.2), dpi=90)
    for (c, t), d in sorted(by_corner(rows).items()):
        codes = sorted(d)
        ax.plot(codes, [d[k]["f_rf_mhz"] / 1e3 for k in codes], ".-", ms=3, lw=0.8, label=f"{c}/{t}C")
    for ch in (3.45, 4.05, 4.65):
        ax.axhline(ch, color="k", lw=0.5, ls=":")
    ax.set_xlabel("8b code (cap<<6 | starve)")
    ax.set_ylabel("f_RF = 32 f_ring (GHz)")
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=6, ncol=3)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path
