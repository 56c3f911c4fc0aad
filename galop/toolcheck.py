"""`make setup` tool check (standard library only: runs before the venv exists).

Checks the tools the flow calls and the kit; prints one line naming what is missing and how to get it.
With --install (what `make setup` runs), a missing tool that a Debian package provides is installed first
(as root: `apt-get update` once, then `apt-get install -y PACKAGE`), and checked again: a package whose
version does not fit (Debian's ngspice is older than the 45 the kit's OSDI models need) still fails with
its one line. Tools without a Debian package (Magic 8.3, OpenROAD, the kit) are named with what to do.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

#: the Debian package that provides a tool (apt-cache policy on this machine's Debian, 16 Dec 2026)
APT = {"ngspice": "ngspice", "klayout": "klayout", "yosys": "yosys", "iverilog": "iverilog",
       "xschem": "xschem"}
TOOLS = [  # (command, version args, regex the output must match, what to do)
    ("ngspice", ["-v"], r"ngspice-45", "install ngspice 45 (the kit's OSDI models need it)"),
    ("klayout", ["-v"], r"KLayout 0\.(29|30)", "install KLayout 0.30"),
    ("magic", ["--version"], r"8\.3", "install Magic 8.3"),
    ("yosys", ["-V"], r"Yosys", "install Yosys"),
    ("openroad", ["-version"], r".", "install OpenROAD"),
    ("iverilog", ["-V"], r"Icarus Verilog", "install Icarus Verilog"),
]


def install_missing() -> list:
    """apt-get install the Debian package of every missing tool (root only); returns what was tried."""
    missing = [APT[c] for c, *_ in TOOLS if not shutil.which(c) and c in APT]
    if not missing:
        return []
    if os.geteuid() != 0 or not shutil.which("apt-get"):
        print(f"setup: missing tools need Debian packages {' '.join(missing)}; run as root: "
              f"apt-get update && apt-get install -y {' '.join(missing)}", file=sys.stderr)
        return missing
    print(f"setup: installing Debian packages: {' '.join(missing)}", flush=True)
    e = dict(os.environ, DEBIAN_FRONTEND="noninteractive")
    for cmd in (["apt-get", "update", "-qq"], ["apt-get", "install", "-y", "-qq"] + missing):
        r = subprocess.run(cmd, env=e, capture_output=True, text=True, stdin=subprocess.DEVNULL)
        if r.returncode != 0:
            print(f"setup: '{' '.join(cmd)}' failed (exit {r.returncode}): "
                  f"{(r.stderr or r.stdout).strip().splitlines()[-1:] or ''}", file=sys.stderr)
            break
    return missing


def check() -> list:
    errs = []
    root = os.environ.get("PDK_ROOT")
    if not root:
        errs.append("environment: PDK_ROOT is not set; export PDK_ROOT to the folder holding ihp-sg13g2")
    elif not (Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib").is_file():
        errs.append(f"{root}/ihp-sg13g2: IHP SG13G2 kit not found (cornerMOSlv.lib missing); install the kit there")
    elif not (Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        errs.append(f"{root}/ihp-sg13g2/libs.tech/ngspice/.spiceinit: missing; reinstall the kit")
    for cmd, args, rx, todo in TOOLS:
        exe = shutil.which(cmd)
        if not exe:
            errs.append(f"{cmd}: not on PATH; {todo}")
            continue
        try:
            out = subprocess.run([exe] + args, capture_output=True, text=True, timeout=60,
                                 stdin=subprocess.DEVNULL)
            txt = out.stdout + out.stderr
        except (subprocess.TimeoutExpired, OSError) as e:
            errs.append(f"{cmd}: could not run ({e}); {todo}")
            continue
        if not re.search(rx, txt):
            errs.append(f"{cmd}: unexpected version ({txt.strip().splitlines()[0][:60] if txt.strip() else 'no output'}); {todo}")
    return errs


if __name__ == "__main__":
    if "--install" in sys.argv[1:]:
        install_missing()
    errs = check()
    for e in errs:
        print(f"setup: {e}", file=sys.stderr)
    if not errs:
        print("setup: tools and kit found (ngspice 45, klayout, magic, yosys, openroad, iverilog, ihp-sg13g2)")
    sys.exit(1 if errs else 0)
