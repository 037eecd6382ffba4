# Shared fixtures for the Oxtrel tests

import subprocess
from pathlib import Path

import pytest

from layout_tools import ROOT, RULES


@pytest.fixture(scope="session")
def repo_root():
    return ROOT


@pytest.fixture(scope="session")
def oxtrel():
    binary = ROOT / "build" / "core" / "oxtrel"
    if not binary.is_file():
        pytest.fail(f"{binary} is missing: run make first")
    return binary


@pytest.fixture
def run_oxtrel(oxtrel):
    def run(*args):
        command = [str(oxtrel), *map(str, args)]
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return run


@pytest.fixture
def generate(run_oxtrel, tmp_path):
    """Generate a cell into tmp_path and return its GDS, LEF and the finished process."""
    def build(source, rules=RULES, params=(), out=None, check=True):
        source = Path(source)
        if not source.is_absolute():
            source = ROOT / source
        out = Path(out or tmp_path)
        out.mkdir(parents=True, exist_ok=True)
        gds = out / (source.stem + ".gds")
        lef = out / (source.stem + ".lef")
        args = ["cell", "--rules", rules, source, "--gds", gds, "--lef", lef]
        for name, value in params:
            args += ["-p", f"{name}={value}"]
        result = run_oxtrel(*args)
        if check:
            assert result.returncode == 0, f"oxtrel failed on {source.name}:\n{result.stderr}"
        return gds, lef, result
    return build
