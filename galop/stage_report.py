"""The issue-14 stage's report table (docs/stage_table.md), written from THIS build's bench results.

Issue 14 asks, beside the current stage and on the same bench: the extracted/schematic delay ratio per corner,
the wiring capacitance on each timing net (fF), the stage pitch and area, and the energy per stage per edge.
Every number here is read from files the benches wrote in this build, none is typed in:
- build/stage/range_<tag>_{schematic,extracted}.json   (galop.stage_bench range: td at the 8 segment ends)
- build/stage/explore_<tag>two_schematic.json          (the line's two-inverter stage, cells/delay_cell, in the
                                                        same chain bench with the line's DAC: `--two`)
- build/stage/mc_<tag>_<view>_<corner>.json             (galop.stage_bench mc: window-edge and op sigma)
- the extracted chain (galop.stage_pex.extract(): Magic flat RC), summed per net for the middle stage
- the stage's drawing (cells/pd_stage/layout.py build_stage: pitch and height)
A missing input is a one-line error naming the make target that writes it.

  python -m galop.stage_report [--tag full] [--out docs/stage_table.md]
"""
import argparse
import collections
import json
import re
import sys
from pathlib import Path

from . import BUILD, GalopError, ROOT
from . import stage_bench as sb

OUT = BUILD / "stage"


def _load(path: Path, target: str):
    if not path.is_file():
        raise GalopError(f"{path}: missing; run `{target}` first (it writes this file)")
    return json.loads(path.read_text())


def net_caps(pex_netlist: str) -> dict:
    """Total capacitance per net (fF) of a Magic RC netlist: every C line's value added to both of its nets,
    node suffixes (.tN/.nN) folded into the net. Coupling to another signal counts once per side."""
    tot = collections.Counter()
    for ln in pex_netlist.splitlines():
        t = ln.split()
        if ln[:1] == "C" and len(t) >= 4 and t[3].endswith("f"):
            v = float(t[3][:-1])
            for n in t[1:3]:
                tot[n.split(".")[0]] += v
    return dict(tot)


def rail_nets(pex_netlist: str, bias: str) -> set:
    """The virtual rails: drains/sources (not the rail itself) of the devices whose gate is `bias` (vbn -> vn of
    every stage, vbp -> vp)."""
    out = set()
    for ln in pex_netlist.splitlines():
        t = ln.split()
        if ln[:1] == "X" and len(t) > 5 and t[2].split(".")[0] == bias:
            for n in (t[1], t[3]):
                b = n.split(".")[0]
                if b not in ("vss", "vdd"):
                    out.add(b)
    return out


def wiring(k: int = None) -> dict:
    """Wiring C (fF) of the middle stage's timing nets in the extracted chain, and the median of vn/vp."""
    from . import stage_pex
    text = stage_pex.extracted_chain()
    k = sb.N // 2 if k is None else k
    c = net_caps(text)
    out = {f"{n}": round(c.get(f"{n}{k}", 0.0), 2) for n in ("op", "on", "opx", "edge")}
    for name, bias in (("vn", "vbn"), ("vp", "vbp")):
        vals = sorted(c.get(n, 0.0) for n in rail_nets(text, bias))
        out[name] = round(vals[len(vals) // 2], 2) if vals else float("nan")
    missing = [n for n in ("op", "on", "opx", "edge") if f"{n}{k}" not in c]
    if missing:
        raise GalopError(f"{stage_pex.OUT}: the extracted chain has no net {missing[0]}{k}; check the chain's labels "
                         "(cells/pd_stage/layout.py) and rerun make stage-layout")
    return out


def drawing() -> dict:
    """Pitch, height and area of the stage as the generator draws it."""
    from . import load_file
    mod = load_file(ROOT / "cells" / "pd_stage" / "layout.py", "pd_stage_layout")
    from .layout.hand import Canvas
    cv = Canvas.new(mod.STAGE)
    _, info = mod.build_stage(cv, mod.cdl_stage())
    return dict(pitch_um=info["pitch"] / 1000, height_um=info["height"] / 1000,
                area_um2=info["pitch"] * info["height"] / 1e6)


def ranges(tag: str) -> dict:
    """{(view, corner, temp): range row} for the views that ran."""
    rows = {}
    for view in ("schematic", "extracted"):
        res = _load(OUT / f"range_{tag}_{view}.json", "make stage-sim")
        for r in sb.range_table(res):
            e = {c: x["e_stage_fj"] for x in res for c in (63, 192)
                 if x["code"] == c and (x["corner"], x["temp"]) == (r["corner"], r["temp"])}
            rows[(view, r["corner"], r["temp"])] = dict(r, e63=e.get(63), e192=e.get(192))
    return rows


def table(tag: str = "full") -> str:
    rows = ranges(tag)
    two = {}
    p = OUT / f"explore_{tag}two_schematic.json"
    if p.is_file():
        for r in sb.range_table(json.loads(p.read_text())):
            two[(r["corner"], r["temp"])] = r
    corners = [(c, t) for c, t in sb.CORNERS5 if ("extracted", c, t) in rows and ("schematic", c, t) in rows]
    if not corners:
        raise GalopError(f"{OUT}: no corner has both views; run `make stage-sim`")
    L = ["| corner | fastest sch -> ext (ps) | slowest sch -> ext (ps) | ext/sch fast / slow | segments overlap (ext) "
         "| E per stage per edge ext, code 63 / 192 (fJ) | line's two-inverter stage, same bench (sch) fast / slow | "
         "verdict (ext: fast <= %.1f, slow >= %.1f) |" % (sb.FAST_MAX_PS, sb.SLOW_MIN_PS),
         "|---|---|---|---|---|---|---|---|"]
    for c, t in corners:
        s, x = rows[("schematic", c, t)], rows[("extracted", c, t)]
        tw = two.get((c, t))
        tws = f"{tw['fast_ps']:.1f} / {tw['slow_ps']:.1f}" if tw else "not run"
        L.append(f"| {c}/{t} | {s['fast_ps']:.1f} -> {x['fast_ps']:.1f} | {s['slow_ps']:.1f} -> {x['slow_ps']:.1f} | "
                 f"{x['fast_ps'] / s['fast_ps']:.3f} / {x['slow_ps'] / s['slow_ps']:.3f} | {x['overlap']} | "
                 f"{x['e63']:.0f} / {x['e192']:.0f} | "
                 f"{tws} | "
                 f"{'PASS' if x['ok'] else 'FAIL'} |")
    w = wiring()
    d = drawing()
    L += ["", f"Wiring on the middle stage's nets (extracted chain, Magic, total C in fF, stage {sb.N // 2}): "
          + ", ".join(f"{k} {v:.2f}" for k, v in w.items()) + ".",
          f"Stage pitch {d['pitch_um']:.2f} um, height {d['height_um']:.2f} um, area {d['area_um2']:.0f} um2.", ""]
    L += bias_table(tag)
    mcs = sorted(OUT.glob(f"mc_{tag}_*.json"))
    if mcs:
        L += ["| Monte Carlo | runs | code | window-edge sigma % | op rise sigma % | td ps |", "|---|---|---|---|---|---|"]
        for f in mcs:
            m = json.loads(f.read_text())
            what = f.stem[len(f"mc_{tag}_"):]
            L.append(f"| {what} | {m['runs']} | {m['code']} | {m['window_sigma_pct']:.2f} | "
                     f"{m['op_rise_sigma_pct']:.2f} | {m['td_ps']:.1f} |")
    return "\n".join(L) + "\n"


def bias_table(tag: str) -> list:
    """Static supply current of chain + DAC before the first edge (tb_chain's idc) at codes 0 and 63 per corner:
    cells/pd_bias (range_<tag>_schematic.json) beside the line's DAC cells/starve_bias on the same chain
    (explore_<tag>oldbias_schematic.json, `--old-bias`). The code-63 current ss/85 over ff/0 is the reference's
    corner tracking (1 = none; the old DAC's legs, gated at the rails, track the MOS corner)."""
    new_p, old_p = OUT / f"range_{tag}_schematic.json", OUT / f"explore_{tag}oldbias_schematic.json"
    if not (new_p.is_file() and old_p.is_file()):
        return []
    def cur(path):
        return {(r["corner"], r["temp"], r["code"]): r.get("idc_ua") for r in json.loads(path.read_text())}
    new, old = cur(new_p), cur(old_p)
    L = ["| static current, chain + DAC (uA) | " + " | ".join(f"{c}/{t}" for c, t in sb.CORNERS5) + " | ss85/ff0 at code 63 |",
         "|---|" + "---|" * (len(sb.CORNERS5) + 1)]
    for name, d in (("cells/pd_bias (rppd reference)", new), ("cells/starve_bias (legs gated at the rails)", old)):
        for code in (0, 63):
            vals = [d.get((c, t, code)) for c, t in sb.CORNERS5]
            ratio = (d.get(("ss", 85, 63)) or float("nan")) / (d.get(("ff", 0, 63)) or float("nan"))
            L.append(f"| {name}, code {code} | " + " | ".join("-" if v is None else f"{v:.1f}" for v in vals)
                     + f" | {ratio:.2f} |" if code == 63 else f"| {name}, code {code} | "
                     + " | ".join("-" if v is None else f"{v:.1f}" for v in vals) + " | |")
    return L + [""]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--tag", default="full")
    ap.add_argument("--out", default=None, help="write the table here (docs/stage_table.md); else print only")
    a = ap.parse_args(argv)
    try:
        txt = table(a.tag)
    except GalopError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print(txt)
    if a.out:
        head = ("<!-- generated by `python -m galop.stage_report --tag %s --out %s` from this build's bench results; "
                "do not edit -->\n" % (a.tag, a.out))
        Path(a.out).write_text(head + txt)
    return 0


if __name__ == "__main__":
    sys.exit(main())
