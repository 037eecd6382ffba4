# Rows of the routed block: TAP at both ends, no gap, ties within reach

import importlib.util
import subprocess
import sys

import pytest

from layout_tools import ROOT, RULES

CONFIG = ROOT / "signoff" / "oxtrel.toml"
DEF = ROOT / "build" / "block" / "rowcells" / "6_final.def"
LEFS = sorted((ROOT / "lef").glob("*.lef"))
SITE = 480
HEIGHT = 6720

spec = importlib.util.spec_from_file_location("check_rows", ROOT / "block" / "check_rows.py")
check_rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_rows)

WIDTHS = check_rows.macro_widths(LEFS)


def write_def(path, rows, count=None):
    """DEF of rows given as (orientation, cells), where a cell is a master name or an int of open sites."""
    row_lines, components = [], []
    for index, (orient, cells) in enumerate(rows):
        x, y = 0, index * HEIGHT
        for number, cell in enumerate(cells):
            if isinstance(cell, int):
                x += cell * SITE
                continue
            components.append(f"    - c{index}_{number} {cell} + PLACED ( {x} {y} ) {orient} ;")
            x += round(WIDTHS[cell] * 1000)
        row_lines.append(f"ROW ROW_{index} HvCoreSite 0 {y} {orient} DO {x // SITE} BY 1 STEP {SITE} 0 ;")
    text = "\n".join([
        "VERSION 5.8 ;", "DESIGN rows ;", "UNITS DISTANCE MICRONS 1000 ;", *row_lines,
        f"COMPONENTS {len(components) if count is None else count} ;", *components, "END COMPONENTS",
        "END DESIGN", ""])
    path.write_text(text)
    return path


def judge(def_path, tie_width=0.48):
    units, rows, components = check_rows.read_def(def_path)
    return check_rows.check_rows(units, rows, components, WIDTHS, "TAP", 18.0, tie_width)


def tap_pair(fill4, fill1, inner=()):
    return ["TAP", *inner, *["FILL4"] * fill4, *["FILL1"] * fill1, "TAP"]


def test_routed_block_rows():
    if not DEF.is_file():
        pytest.fail(f"{DEF} is missing: run make block first")
    result = subprocess.run([sys.executable, str(ROOT / "block" / "check_rows.py"), str(RULES), str(CONFIG),
                             str(DEF), *map(str, LEFS)], capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr


def test_ties_exactly_at_reach_pass(tmp_path):
    # TAPs 76 sites apart put the middle of the row 18.00 um from both ties
    found, worst = judge(write_def(tmp_path / "at.def", [("N", tap_pair(18, 1))]))
    assert found == []
    assert worst == pytest.approx(18.0)


def test_ties_one_site_past_reach_fail(tmp_path):
    found, worst = judge(write_def(tmp_path / "past.def", [("N", tap_pair(18, 2))]))
    assert found == ["ROW_0: a point lies 18.24 um from a tie, over 18.00"]
    assert worst == pytest.approx(18.24)


def test_reach_is_measured_from_the_tie_edge(tmp_path):
    # A tie one site wider on each side brings the row one site past reach back to 18.00 um
    found, worst = judge(write_def(tmp_path / "wide.def", [("N", tap_pair(18, 2))]), tie_width=0.96)
    assert found == []
    assert worst == pytest.approx(18.0)


def test_tie_width_comes_from_the_rules_file():
    spacing, tie_width = check_rows.template_values(RULES)
    print(f"tap spacing {spacing} um, tie width {tie_width} um")
    assert (spacing, tie_width) == (18.0, 0.48)


@pytest.mark.parametrize("order", ["short_first", "long_first"])
def test_farthest_point_over_rows_in_both_orders(order, tmp_path):
    # The long row's ties are 73 sites apart at their inner edges, 17.52 um each way from the middle
    short, long = tap_pair(4, 0, ["INV_X1"]), tap_pair(17, 0, ["INV_X1"])
    first, second = (short, long) if order == "short_first" else (long, short)
    found, worst = judge(write_def(tmp_path / f"{order}.def", [("N", first), ("FS", second)]))
    assert found == []
    assert worst == pytest.approx(17.52)


def test_interior_tap_shortens_reach(tmp_path):
    cells = ["TAP", *["FILL4"] * 9, "TAP", *["FILL4"] * 9, "TAP"]
    found, worst = judge(write_def(tmp_path / "three.def", [("N", cells)]))
    assert found == []
    assert worst == pytest.approx(((9 * 4 + 2) * 0.48) / 2)


def test_row_ending_in_filler_fails(tmp_path):
    found, _ = judge(write_def(tmp_path / "filler_end.def", [("N", ["TAP", "INV_X1", "FILL4"])]))
    assert found == ["ROW_0 ends with FILL4, not TAP"]


def test_row_starting_with_inverter_fails(tmp_path):
    found, _ = judge(write_def(tmp_path / "inverter_start.def", [("N", ["INV_X1", "FILL1", "TAP"])]))
    assert found == ["ROW_0 starts with INV_X1, not TAP"]


def test_gap_in_row_fails(tmp_path):
    found, _ = judge(write_def(tmp_path / "gap.def", [("N", ["TAP", "INV_X1", 1, "TAP"])]))
    assert found == ["ROW_0: gap of 0.48 um before c0_3"]


def test_overlap_in_row_fails(tmp_path):
    path = write_def(tmp_path / "overlap.def", [("N", ["TAP", "INV_X1", "FILL1", "TAP"])])
    path.write_text(path.read_text().replace("c0_2 FILL1 + PLACED ( 2880 0 )", "c0_2 FILL1 + PLACED ( 2400 0 )"))
    found, _ = judge(path)
    assert "ROW_0: overlap of 0.48 um before c0_2" in found


def test_open_end_of_row_fails(tmp_path):
    found, _ = judge(write_def(tmp_path / "open.def", [("N", ["TAP", "INV_X1", "TAP", 2])]))
    assert found == ["ROW_0: 0.96 um left open at the end"]


def test_rows_of_one_orientation_fail(tmp_path):
    row = ["TAP", "FILL4", "TAP"]
    found, _ = judge(write_def(tmp_path / "same.def", [("N", row), ("N", row)]))
    assert found == ["ROW_0 and ROW_1 are both N"]


def test_cell_off_rows_fails(tmp_path):
    path = write_def(tmp_path / "off.def", [("N", ["TAP", "INV_X1", "TAP"])])
    path.write_text(path.read_text().replace("c0_1 INV_X1 + PLACED ( 1440 0 )", "c0_1 INV_X1 + PLACED ( 1440 420 )"))
    found, _ = judge(path)
    assert "c0_1 (INV_X1) is on no row" in found


def test_cell_without_lef_fails(tmp_path):
    path = write_def(tmp_path / "nolef.def", [("N", ["TAP", "INV_X1", "TAP"])])
    path.write_text(path.read_text().replace(" INV_X1 ", " INV_X9 "))
    found, _ = judge(path)
    assert "c0_1: no LEF size for INV_X9" in found


def test_component_count_mismatch_fails(tmp_path):
    path = write_def(tmp_path / "count.def", [("N", ["TAP", "TAP"])], count=3)
    with pytest.raises(check_rows.CheckError, match="2 components, the header says 3"):
        judge(path)


def test_garbled_component_fails(tmp_path):
    path = write_def(tmp_path / "garbled.def", [("N", ["TAP", "INV_X1", "TAP"])])
    path.write_text(path.read_text().replace("PLACED ( 1440 0 )", "PLACED ( 1440 0"))
    with pytest.raises(check_rows.CheckError, match="unparsed or unplaced component"):
        judge(path)


def test_def_without_rows_fails(tmp_path):
    path = tmp_path / "norows.def"
    path.write_text("UNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 0 ;\nEND COMPONENTS\n")
    with pytest.raises(check_rows.CheckError, match="no ROW"):
        judge(path)


def test_missing_def_fails(tmp_path):
    with pytest.raises(check_rows.CheckError, match="missing"):
        judge(tmp_path / "absent.def")


def test_command_exit_codes(tmp_path):
    script = ROOT / "block" / "check_rows.py"
    good = write_def(tmp_path / "good.def", [("N", tap_pair(2, 1, ["INV_X1"]))])
    bad = write_def(tmp_path / "bad.def", [("N", ["TAP", "INV_X1"])])
    for path, expected in ((good, 0), (bad, 1), (tmp_path / "absent.def", 1)):
        result = subprocess.run([sys.executable, str(script), str(RULES), str(CONFIG), str(path), *map(str, LEFS)],
                                capture_output=True, text=True)
        print(f"check_rows {path.name}: exit {result.returncode}")
        assert result.returncode == expected, result.stdout + result.stderr
        assert ("FAIL" in result.stdout) == (expected != 0)
