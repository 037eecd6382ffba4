# The characteriser's choices and checks, without ngspice: worst side state, largest leakage, the grid, templates

import sys

import pytest

from layout_tools import CASES, ROOT

sys.path.insert(0, str(ROOT))
from char import CharError, config, liberty, logic, static  # noqa: E402

CHAR_CASES = CASES / "char"
TEMPLATES = ROOT / "char" / "templates.toml"
TYP = config.Corner("typ", "tt", 3.3, 25)


@pytest.fixture(scope="module")
def templates():
    return config.read_templates(TEMPLATES)


def fake_values(plan, delay, leakage):
    """What ngspice would print for the plan: delay(trial) seconds at each switching output, leakage(state) watts."""
    found, vdd = {}, plan.corner.vdd
    for trial in plan.trials:
        k = trial.key
        t_in = static.T0 + trial.ramp / 2
        for o, (pin, level) in enumerate(trial.after):
            found[f"v{k}_{o}"] = level * vdd
            if dict(trial.before)[pin] != level:
                found[f"t{k}_{o}m"] = t_in + delay(trial)
                found[f"t{k}_{o}l"], found[f"t{k}_{o}h"] = t_in, t_in + 2 * delay(trial)
        for port in ("vdd", trial.pin.lower()):
            found[f"q{k}_{port}"], found[f"j{k}_{port}"] = -1e-14, 0.0
    for k, state in enumerate(plan.states):
        found[f"p{k}"] = leakage(state)
    return found


# Worst side state and largest leakage

def test_slowest_and_largest_compare_values_in_both_orders():
    assert static.slowest({"B=1": 1.0, "C=1": 2.0}) == "C=1"
    assert static.slowest({"C=1": 2.0, "B=1": 1.0}) == "C=1"
    assert static.slowest({"B=1": 3.0, "C=1": 2.0}) == "B=1"
    assert static.largest({"!A": 1e-12, "A": 5e-12}) == "A"
    assert static.largest({"A": 5e-12, "!A": 1e-12}) == "A"
    assert static.largest({"!A": 7e-12, "A": 5e-12}) == "!A"


@pytest.mark.parametrize("slow_side", [(("B", 1), ("C", 0)), (("B", 0), ("C", 1)), (("B", 1), ("C", 1))])
def test_arc_takes_the_slowest_side_state(templates, slow_side):
    cell = config.read_cell(CHAR_CASES / "OAI21.cell")
    plan = static.Plan(cell, TYP, templates)
    sides = {trial.side for trial in plan.trials if trial.pin == "A"}
    assert sides == {(("B", 1), ("C", 0)), (("B", 0), ("C", 1)), (("B", 1), ("C", 1))}

    def delay(trial):
        return (300e-12 if trial.side == slow_side else 100e-12 + 10e-12 * trial.side[0][1]) + trial.slew / 100

    figures = plan.tables(fake_values(plan, delay, lambda state: 1e-12))
    arc = next(arc for arc in figures["arcs"] if arc["related"] == "A")
    assert arc["sense"] == "negative_unate"
    for kind in ("cell_rise", "cell_fall"):
        assert arc["tables"][kind][0][0] == pytest.approx(300e-12 + templates.transitions[0] / 100)
        assert arc["tables"][kind][4][4] == pytest.approx(300e-12 + templates.transitions[4] / 100)
    assert set(arc["picked"].values()) == {logic.when(dict(slow_side)) + edge for edge in (" (rise)", " (fall)")}


@pytest.mark.parametrize("leakiest", ["!A & !B & !C", "A & B & C", "A & !B & C"])
def test_cell_leakage_is_the_largest_state(templates, leakiest):
    cell = config.read_cell(CHAR_CASES / "OAI21.cell")
    plan = static.Plan(cell, TYP, templates)
    watts = {logic.when(state): (9e-12 if logic.when(state) == leakiest else 1e-12 + 0.1e-12 * k) for k, state in enumerate(plan.states)}
    figures = plan.tables(fake_values(plan, lambda trial: 1e-10, lambda state: watts[logic.when(state)]))
    assert figures["cell_leakage"] == 9e-12
    assert figures["leakiest"] == leakiest
    assert figures["leakage"] == watts


def test_inverter_plan_is_one_negative_arc(templates):
    cell = config.read_cell(ROOT / "cells" / "INV_X1" / "INV_X1.cell")
    plan = static.Plan(cell, TYP, templates)
    assert len(plan.trials) == 2 * len(templates.transitions) * len(templates.loads)
    assert logic.sense(plan.cases["Y", "A"]) == "negative_unate"
    assert [logic.when(state) for state in plan.states] == ["!A", "A"]


def test_a_tie_cell_has_leakage_and_no_arc(templates):
    cell = config.read_cell(CHAR_CASES / "TIEHI.cell")
    plan = static.Plan(cell, TYP, templates)
    assert plan.trials == [] and plan.states == [{}]
    figures = plan.tables({"p0": 2e-12})
    assert figures["arcs"] == [] and figures["leakage"] == {} and figures["cell_leakage"] == 2e-12
    text = liberty.cell_group(cell, 4.8384, figures, templates)
    assert 'function : "1";' in text and "cell_leakage_power : 2;" in text
    assert "timing" not in text and "leakage_power ()" not in text


def test_functions_parse_as_liberty_writes_them():
    tree = logic.parse("!(A & (B | C))")
    assert logic.text(tree) == "!(A & (B | C))"
    assert logic.parse("A B + C'") == ("or", ("and", ("var", "A"), ("var", "B")), ("not", ("var", "C")))
    assert logic.sense(logic.arcs(logic.parse("A ^ B"), "A", ["A", "B"])) == "non_unate"
    assert logic.arcs(logic.parse("1"), "A", ["A"]) == []
    with pytest.raises(CharError, match="function"):
        logic.parse("A & | B")


# The grid's range

def test_point_past_the_template_is_refused_and_its_ends_accepted(templates):
    low_t, high_t = templates.transitions[0], templates.transitions[-1]
    low_c, high_c = templates.loads[0], templates.loads[-1]
    templates.check_point(high_t, high_c)
    templates.check_point(low_t, low_c)
    with pytest.raises(CharError, match=r"transition .* outside"):
        templates.check_point(high_t * 1.001, high_c)
    with pytest.raises(CharError, match=r"load .* outside"):
        templates.check_point(high_t, high_c * 1.001)
    with pytest.raises(CharError, match=r"transition .* outside"):
        templates.check_point(low_t * 0.999, low_c)
    with pytest.raises(CharError, match=r"load .* outside"):
        templates.check_point(low_t, low_c * 0.999)


def test_limits_of_the_library_are_the_grid_ends(templates):
    cell = config.read_cell(ROOT / "cells" / "INV_X1" / "INV_X1.cell")
    plan = static.Plan(cell, TYP, templates)
    figures = plan.tables(fake_values(plan, lambda trial: 1e-10, lambda state: 1e-12))
    text = liberty.cell_group(cell, 9.6768, figures, templates)
    assert f"max_capacitance : {liberty.fmt(templates.loads[-1] / 1e-12)};" in text
    assert f"max_transition : {liberty.fmt(templates.transitions[-1] / 1e-9)};" in text
    head = liberty.header("oxtrel_typ_3p30V_25C", TYP, templates)
    assert f"default_max_transition : {liberty.fmt(templates.transitions[-1] / 1e-9)};" in head
    assert head.startswith("/* Generated by")


# templates.toml

@pytest.mark.parametrize("case, key", [("templates_garbled.toml", "load_pf"), ("templates_incomplete.toml", "table.load_pf"),
                                       ("templates_falling.toml", "table.transition_ns")])
def test_bad_templates_name_the_key(case, key):
    with pytest.raises(CharError) as error:
        config.read_templates(CHAR_CASES / case)
    assert key in str(error.value)
    assert case in str(error.value)


@pytest.mark.parametrize("section, key", [("thresholds", "slew_upper_pct"), ("table", "delay_template"), ("table", "load_pf")])
def test_each_missing_key_is_named(tmp_path, section, key):
    text = TEMPLATES.read_text()
    lines = [line for line in text.split("\n") if not line.startswith(f"{key} =")]
    path = tmp_path / "templates.toml"
    path.write_text("\n".join(lines))
    with pytest.raises(CharError, match=rf"{section}\.{key} is missing"):
        config.read_templates(path)


def test_the_committed_templates_read(templates):
    assert templates.transitions == tuple(sorted(templates.transitions))
    assert templates.slew_lower_pct < templates.slew_upper_pct


# Corners come from the locked limits

def test_corners_are_the_locked_ones():
    kit, corners = config.read_setup("signoff/oxtrel.toml", ROOT)
    assert kit == "ihp-sg13g2"
    found = {corner.name: (corner.process, corner.vdd, corner.temp) for corner in corners}
    assert found == {"typ": ("tt", 3.3, 25.0), "slow": ("ss", 3.0, 125.0)}
    names = sorted(config.library_name("oxtrel", corner) for corner in corners)
    assert names == ["oxtrel_slow_3p00V_125C", "oxtrel_typ_3p30V_25C"]


def test_numbers_are_plain_and_rounded():
    assert liberty.fmt(1.2345678e-5) == "0.0000123457"
    assert liberty.fmt(-0.0) == "0"
    assert liberty.fmt(3.0) == "3"
    assert liberty.fmt(125.0) == "125"


def test_split_gives_back_each_group(templates):
    cell = config.read_cell(ROOT / "cells" / "FILL1" / "FILL1.cell")
    head = liberty.header("x", TYP, templates)
    groups = {"FILL1": liberty.physical_group(cell, 3.2256), "FILL4": liberty.physical_group(cell, 12.9).replace("FILL1", "FILL4")}
    text = liberty.library(head, groups)
    assert liberty.split(text, "x.lib") == (head, groups)
