import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


import pytest  # noqa: E402


@pytest.fixture
def faulted(tmp_path):
    """faulted(name, code) -> stdout of `code` run by Python in a copy of the sources with tests/faults/<name>.patch
    applied (galop.faults: the product has no fault options), PYTHONPATH and cwd the copy."""
    import os
    import subprocess
    from galop import faults

    def run(name, code):
        path = faults.FAULTS / f"{name}.patch"
        dst = tmp_path / name
        faults._copy(faults.parse(path), path, dst)
        faults.apply_patch(path, dst)
        p = subprocess.run([sys.executable, "-c", code], cwd=dst, env=dict(os.environ, PYTHONPATH=str(dst)),
                           capture_output=True, text=True)
        assert p.returncode == 0, p.stderr[-800:]
        return p.stdout
    return run
