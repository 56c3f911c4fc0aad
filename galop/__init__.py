"""GALOP: pulsed-UWB edge-combining transmitter tile on IHP SG13G2 (design scripts and checks)."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CELLS = ROOT / "cells"
SPEC = ROOT / "spec"


class GalopError(RuntimeError):
    """A user-facing error: printed as one line naming the file and what to do."""
