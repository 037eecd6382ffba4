# Tool and kit locations from the environment

import os
import subprocess

import pytest

from layout_tools import ROOT

VARIABLES = ["PYTHON_EXE", "PDK_ROOT", "FLOW_HOME"]


@pytest.mark.parametrize("variable", VARIABLES)
def test_make_stops_naming_an_unset_variable(variable):
    environment = {key: value for key, value in os.environ.items() if key != variable}
    result = subprocess.run(["make", "-n", "all"], cwd=ROOT, env=environment, capture_output=True, text=True)
    print(f"make without {variable}: exit {result.returncode}")
    assert result.returncode != 0
    assert f"{variable} is unset" in result.stderr


@pytest.mark.parametrize("variable", VARIABLES)
def test_ci_stops_naming_an_unset_variable(variable):
    environment = {key: value for key, value in os.environ.items() if key != variable}
    result = subprocess.run(["bash", ".ci/run"], cwd=ROOT, env=environment, capture_output=True, text=True)
    print(f".ci/run without {variable}: exit {result.returncode}")
    assert result.returncode != 0
    assert f"{variable} is unset" in result.stdout


def test_no_path_of_this_machine_in_the_sources():
    tracked = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    locations = {os.environ[name] for name in VARIABLES if os.environ.get(name)}
    found = []
    for name in tracked:
        path = ROOT / name
        if not path.is_file():
            continue
        text = path.read_text(errors="replace")
        found += [f"{name}: {location}" for location in locations if location in text]
    print(f"{len(tracked)} files read for {sorted(locations)}")
    assert not found, "\n".join(found)
