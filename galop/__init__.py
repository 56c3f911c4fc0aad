"""GALOP: pulsed-UWB edge-combining transmitter tile on IHP SG13G2 (design scripts and checks)."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CELLS = ROOT / "cells"
SPEC = ROOT / "spec"


class GalopError(RuntimeError):
    """A user-facing error: printed as one line naming the file and what to do."""


def load_file(path, name: str = None):
    """A Python file that is not a module of the package (a cell's layout generator under cells/, a tests/faults/
    tool) loaded as a module: generators and tests read its functions without running its main."""
    import importlib.util
    path = Path(path)
    spec = importlib.util.spec_from_file_location(name or f"galop_file_{path.parent.name}_{path.stem}", path)
    if spec is None:
        raise GalopError(f"{path}: not a Python file; name the generator's .py file")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod
