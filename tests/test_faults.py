# Fault patches of the sign-off configuration

import subprocess
import tomllib

import pytest

from layout_tools import ROOT

CONFIG = ROOT / "signoff" / "oxtrel.toml"


def faults():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle).get("fault", [])


def test_the_chain_faults_are_listed():
    names = {fault.get("name") for fault in faults()}
    print(f"faults: {sorted(names)}")
    assert {"cut_n5_gate_lvs", "cut_n5_gate_bootstrap", "swap_phi23"} <= names


@pytest.mark.parametrize("fault", faults(), ids=lambda fault: fault.get("name", "?"))
def test_each_patch_says_what_it_is_and_applies(fault):
    patch = ROOT / fault["patch"]
    assert patch.is_file(), f"{patch} is missing"
    first = patch.read_text().splitlines()[0]
    print(f"{fault['name']}: {first}")
    assert first.lower().startswith("deliberate test bug")
    assert fault.get("build") == "make cells"
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
