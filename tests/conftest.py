import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def run_ngspice(tmp_path):
    """Run a deck from tests/cases in a folder of its own and return that folder."""

    def run(deck):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not installed")
        env = dict(os.environ, HOME=str(tmp_path))
        result = subprocess.run(
            ["ngspice", "-b", str(CASES / deck)],
            cwd=tmp_path, env=env, capture_output=True, text=True, timeout=300,
        )
        assert result.returncode == 0, result.stdout + result.stderr
        return tmp_path

    return run
