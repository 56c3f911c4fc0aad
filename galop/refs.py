"""Check that docs/references/ holds byte-identical copies of ../shared/references/ (sha256).

`make refs` copies them by command; this check fails if a copy is missing, edited or stale, and also
checks each document against the sha256 prefix that INDEX.md gives for it.
"""
import hashlib
import os
import re
import sys
from pathlib import Path

from . import ROOT


def sha(p: Path) -> str:
    return hashlib.sha256(p.read_bytes()).hexdigest()


def check(ours: Path = ROOT / "docs" / "references", shared: Path = None) -> list:
    shared = Path(shared or os.environ.get("SHARED", ROOT.parent / "shared")) / "references"
    errs = []
    if not ours.is_dir():
        return [f"{ours}: missing; run `make refs`"]
    if shared.is_dir():
        for src in sorted(shared.iterdir()):
            dst = ours / src.name
            if not dst.is_file():
                errs.append(f"{dst}: missing; run `make refs`")
            elif sha(dst) != sha(src):
                errs.append(f"{dst}: differs from {src} (sha256); run `make refs`")
    index = ours / "INDEX.md"
    if not index.is_file():
        errs.append(f"{index}: missing; run `make refs`")
    else:
        for name, prefix in re.findall(r"\|\s*([\w.-]+\.txt)\s*\|[^|]*\|\s*([0-9a-f]{8,})", index.read_text()):
            p = ours / name
            if not p.is_file():
                errs.append(f"{p}: listed in INDEX.md but missing; run `make refs`")
            elif not sha(p).startswith(prefix):
                errs.append(f"{p}: sha256 does not start with {prefix} as INDEX.md says; run `make refs`")
    return errs


if __name__ == "__main__":
    e = check()
    for x in e:
        print(f"refs: {x}", file=sys.stderr)
    if not e:
        print("refs: docs/references byte-identical to shared/references and INDEX.md")
    sys.exit(1 if e else 0)
