# Command-line errors on bad rules and cell sources

import re

import pytest

from layout_tools import CASES, RULES, rules_copy

INVERTER = CASES / "inverter.cell"


def assert_refused(gds, lef, result, *names, line=None):
    assert result.returncode == 1, f"exit {result.returncode}, stderr:\n{result.stderr}"
    assert result.stderr.startswith("oxtrel: error:"), result.stderr
    for name in names:
        assert re.search(r"(?<!\w)" + re.escape(name) + r"(?!\w)", result.stderr), \
            f"{name!r} not named in: {result.stderr}"
    if line is not None:
        assert re.search(rf"(:|line\s+){line}\b", result.stderr), \
            f"line {line} not named in: {result.stderr}"
    assert not gds.exists() and not lef.exists(), "a view was written despite the error"


# Rules file

@pytest.mark.parametrize("section, key", [("template", "rail_width"), ("layers", "Metal1")])
def test_missing_key_is_named(section, key, generate, tmp_path):
    rules, _ = rules_copy(tmp_path, section, key, remove=True)
    gds, lef, result = generate(INVERTER, rules=rules, out=tmp_path / "out", check=False)
    assert_refused(gds, lef, result, key)


@pytest.mark.parametrize("section, key", [("template", "tie_inset"), ("rules", "Cnt.f")])
def test_value_off_grid_is_named_with_its_line(section, key, generate, tmp_path):
    rules, line = rules_copy(tmp_path, section, key, "0.1225")
    gds, lef, result = generate(INVERTER, rules=rules, out=tmp_path / "out", check=False)
    assert_refused(gds, lef, result, key, line=line)


def test_garbled_line_is_named(generate, tmp_path):
    rules, line = rules_copy(tmp_path, "template", "rail_width", line="rail_width 0.44")
    gds, lef, result = generate(INVERTER, rules=rules, out=tmp_path / "out", check=False)
    assert_refused(gds, lef, result, line=line)


# Cell sources

@pytest.mark.parametrize("case, name", [
    ("unknown_net.cell", "A_N"),
    ("internal_pin_name.cell", "Y"),
    ("parameter_out_of_range.cell", "wn"),
])
def test_bad_cell_source_is_named(case, name, generate, tmp_path):
    gds, lef, result = generate(CASES / case, check=False)
    assert_refused(gds, lef, result, name)


@pytest.mark.parametrize("value", ["2.335", "0.295"])
def test_parameter_past_its_range_is_named(value, generate, tmp_path):
    gds, lef, result = generate(INVERTER, params=[("wn", value)], check=False)
    assert_refused(gds, lef, result, "wn")


@pytest.mark.parametrize("value", ["2.33", "0.30"])
def test_parameter_on_its_limit_passes(value, generate):
    gds, lef, result = generate(INVERTER, params=[("wn", value)])
    assert gds.stat().st_size > 0 and lef.stat().st_size > 0
    assert result.stdout.startswith("INV_CASE ")


def test_unchanged_rules_copy_passes(generate, tmp_path):
    rules, _ = rules_copy(tmp_path, "template", "rail_width", "0.44")
    assert rules.read_text().count("\n") == RULES.read_text().count("\n")
    generate(INVERTER, rules=rules, out=tmp_path / "out")
