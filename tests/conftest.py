import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


import pytest  # noqa: E402


@pytest.fixture
def faulted(tmp_path):
    """faulted(name, code) -> stdout of `code` run by Python in a copy of the sources with tests/faults/<name>.patch
    applied (galop.faults: the product has no fault options), PYTHONPATH and cwd the copy."""
    from galop import faults

    def run(name, code):
        return faults.run_in_patched_copy(name, tmp_path / name, code)
    return run
