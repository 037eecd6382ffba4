# CPAL_BUF width variants

import re
import subprocess
import sys
import tomllib

import pytest

from layout_tools import ROOT, cell_source

SCRIPT = ROOT / "scripts" / "variants.py"
SOURCE = cell_source("CPAL_BUF")
SCHEMATIC = SOURCE.with_suffix(".spice")
CONFIG = ROOT / "signoff" / "variants.toml"
WIDTHS = {
    "CPAL_BUF_W0P30": "0.30",
    "CPAL_BUF_W0P50": "0.50",
    "CPAL_BUF_W1P10": "1.10",
    "CPAL_BUF_W1P105": "1.105",
    "CPAL_BUF_W2P33": "2.33",
    "CPAL_BUF_W2P335": "2.335",
    "CPAL_BUF_W4P00": "4.00",
}


def run_script(*args):
    command = [sys.executable, str(SCRIPT), *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def device_width(text, device):
    match = re.search(rf"^X{device}\s.*?\bw=(\S+)u\b", text, re.MULTILINE | re.IGNORECASE)
    return match and match.group(1)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    out = tmp_path_factory.mktemp("variants")
    result = run_script("--out", out)
    assert result.returncode == 0, result.stderr
    return out, result


# Core limits on n5_w

def test_past_the_limit_is_refused(generate):
    gds, lef, result = generate(SOURCE, params=[("n5_w", "4.005")], check=False)
    print(f"n5_w = 4.005: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode == 1, result.stderr
    assert re.search(r"(?<!\w)n5_w(?!\w)", result.stderr), result.stderr
    assert not gds.exists() and not lef.exists(), "a view was written despite the error"


def test_on_the_limit_generates(generate):
    gds, lef, result = generate(SOURCE, params=[("n5_w", "4.0")])
    print(f"n5_w = 4.0: {result.stdout.strip()}")
    assert result.stdout.startswith("CPAL_BUF ")
    assert gds.stat().st_size > 0 and lef.stat().st_size > 0


# Written variants

def test_names_match_the_configuration(written):
    _, result = written
    with open(CONFIG, "rb") as handle:
        listed = tomllib.load(handle)["library"]["cells"]
    names = [line.split()[0] for line in result.stdout.splitlines()]
    print(f"written: {names}")
    assert names == list(WIDTHS)
    assert sorted(listed) == sorted(names + ["TAP"])


@pytest.mark.parametrize("name, width", WIDTHS.items())
def test_schematic_has_the_variant_width(name, width, written):
    out, _ = written
    text = (out / f"{name}.spice").read_text()
    original = SCHEMATIC.read_text()
    print(f"{name}: N5 w={device_width(text, 'N5')}u, N6 w={device_width(text, 'N6')}u")
    assert re.search(rf"^\.subckt {name} A A_N Y Y_N PHI VDD VSS$", text, re.MULTILINE)
    assert re.search(rf"^\.ends {name}$", text, re.MULTILINE)
    assert device_width(text, "N5") == width and device_width(text, "N6") == width

    # Check that nothing else changed
    changed = [(old, new) for old, new in zip(original.splitlines(), text.splitlines()) if old != new]
    assert len(text.splitlines()) == len(original.splitlines())
    assert len(changed) == 5, changed


@pytest.mark.parametrize("name", WIDTHS)
def test_source_is_renamed_only(name, written):
    out, _ = written
    text = (out / f"{name}.cell").read_text()
    data = tomllib.loads(text)
    assert data["cell"]["name"] == name
    library = tomllib.loads(SOURCE.read_text())
    assert data["parameters"]["n5_w"]["value"] == library["parameters"]["n5_w"]["value"]
    assert text.replace(f'"{name}"', '"CPAL_BUF"') == SOURCE.read_text()


def test_variant_generates_at_its_width(generate, written, tmp_path):
    out, _ = written
    gds, lef, result = generate(out / "CPAL_BUF_W2P335.cell", params=[("n5_w", "2.335")], out=tmp_path / "views")
    print(f"CPAL_BUF_W2P335: {result.stdout.strip()}")
    assert result.stdout.startswith("CPAL_BUF_W2P335 ")
    assert "MACRO CPAL_BUF_W2P335" in lef.read_text()


# Inputs the script refuses

def assert_refused(result, out, *words):
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode == 1, result.stderr
    assert result.stderr.startswith("variants:"), result.stderr
    for word in words:
        assert word in result.stderr, f"{word!r} not named in: {result.stderr}"
    assert not out.exists() or not any(out.iterdir()), "a variant was written despite the error"


def test_missing_source_is_refused(tmp_path):
    missing = tmp_path / "NONE.cell"
    result = run_script("--source", missing, "--out", tmp_path / "out")
    assert_refused(result, tmp_path / "out", str(missing))


@pytest.mark.parametrize("device", ["N5", "N6"])
def test_schematic_without_device_is_refused(device, tmp_path):
    schematic = tmp_path / "CPAL_BUF.spice"
    lines = SCHEMATIC.read_text().splitlines(keepends=True)
    schematic.write_text("".join(line for line in lines if not line.startswith(f"X{device} ")))
    result = run_script("--schematic", schematic, "--out", tmp_path / "out")
    assert_refused(result, tmp_path / "out", device)


@pytest.mark.parametrize("value", ["4.005", "0.295"])
def test_width_outside_the_range_is_refused(value, tmp_path):
    result = run_script("--out", tmp_path / "out", "1.0", value)
    assert_refused(result, tmp_path / "out", "n5_w", value)
