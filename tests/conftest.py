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


def run_module(module, folder, *arguments):
    """Run a post script as signoff runs it, in the project's root with the run folder in SIGNOFF_DIR."""
    environment = dict(os.environ)
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run(
        [sys.executable, "-m", module, *arguments],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


@pytest.fixture
def run_post():
    def run(folder, *arguments):
        return run_module("crest_hold.post", folder, *arguments)
    return run
