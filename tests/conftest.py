import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def ngspice(tmp_path):
    def run(deck, *options):
        if shutil.which("ngspice") is None:
            pytest.fail("ngspice is not on PATH")
        result = subprocess.run(
            ["ngspice", "-b", *options, str(CASES / deck)],
            cwd=tmp_path, capture_output=True, text=True, timeout=60,
        )
        assert result.returncode == 0, result.stdout + result.stderr
        return tmp_path
    return run


@pytest.fixture
def run_post():
    def run(folder, *arguments):
        environment = dict(os.environ)
        if folder is None:
            environment.pop("SIGNOFF_DIR", None)
        else:
            environment["SIGNOFF_DIR"] = str(folder)
        return subprocess.run(
            [sys.executable, "-m", "crest_hold.post", *arguments],
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
        )
    return run
