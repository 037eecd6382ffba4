# Liberty reader

import os
import re
from decimal import Decimal
from pathlib import Path

import pytest

from views_tools import GATES, TYP, edited, line_of

import liberty


@pytest.fixture(scope="module")
def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is unset: point it at the folder that holds ihp-sg13g2")
    return Path(root)


def assert_line(error, path, line):
    text = str(error.value)
    assert re.search(rf"{re.escape(str(path))}:{line}\b", text), f"{path}:{line} not named in: {text}"


# Form of the file

def test_case_liberty_reads(capsys):
    library = liberty.read(TYP)
    print(f"reader: {library.name} with {', '.join(library.cells())}")
    assert library.name == "oxtrel_case_typ_3p30V_25C"
    assert library.cells() == ["INV_X1", "FILL1", "FILL4", "TAP"]
    assert library.time_unit() == Decimal("1e-9")
    assert library.capacitance_unit() == Decimal("1e-12")
    assert library.leakage_unit() == Decimal("1e-12")
    assert library.energy_unit() == Decimal("1e-12")


def test_comments_continuations_and_missing_semicolons():
    text = r"""
    /* a comment
       over two lines */
    library (forms) {
      time_unit : "1ns"   // to the end of the line
      capacitive_load_unit (1, ff)
      lu_table_template (t) { variable_1 : input_net_transition; index_1 ("1, 2"); }
      cell ("odd name") {
        area : 1.5
        pin (A, B) { direction : input; capacitance : 2; }
        pin (Y) {
          direction : output;
          timing () {
            related_pin : "A B";
            cell_rise (t) { values ("0.1, \
                                     0.2"); }
            cell_fall (t) {
              values ( \
                "0.3, 0.4" \
              );
            }
          }
        }
      }
    }
    """
    library = liberty.parse(text, "forms.lib")
    cell = library.cell("odd name")
    assert cell.group.simple("area") == "1.5"
    assert [name for name, _ in cell.pins()] == ["A", "B", "Y"]
    assert cell.pin("B").group.simple("capacitance") == "2"
    assert library.capacitance_unit() == Decimal("1e-15")
    for related in ("A", "B"):
        arc = cell.pin("Y").timings(related)[0]
        assert arc.table("cell_rise").values == [Decimal("0.1"), Decimal("0.2")]
        assert arc.table("cell_fall").values == [Decimal("0.3"), Decimal("0.4")]


def test_kit_liberty_reads(pdk_root):
    # Read the kit's own inverter the way the characteriser's Liberty will be read
    path = pdk_root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    library = liberty.read(path)
    print(f"reader: {len(library.cells())} cells in {path.name}")
    table = library.cell("sg13g2_inv_1").pin("Y").timings("A")[0].table("cell_rise")
    assert [len(values) for _, values in table.axes] == [7, 7]
    assert table.pick(liberty.middle)[1] == Decimal("0.363301")


# Garbled lines

GARBLES = [
    ("    area : 9.6768;", "    area : 9.6768 9.7;"),
    ("    area : 9.6768;", "    area 9.6768;"),
    ("    area : 9.6768;", "    area : ;"),
    ('      function : "!A";', '      function : "!A;'),
    ("      capacitance : 0.00412;", "      capacitance : 0.00412; ;"),
    ('        related_pin : "A";', '        related_pin : "A" ) ;'),
    ('          index_1 ("0.05, 0.2, 0.5, 1.2, 3");', '          index_1 ("0.05, 0.2, 0.5, 1.2, 3";'),
    ("    leakage_power () {", "    leakage_power () \\ {"),
]


@pytest.mark.parametrize("old, new", GARBLES)
def test_garbled_line_is_named(old, new, tmp_path):
    path, line = edited(TYP, tmp_path, old, new)
    with pytest.raises(liberty.LibertyError) as error:
        liberty.read(path)
    print(f"reader: {error.value}")
    assert_line(error, path, line)


def test_unclosed_group_names_its_line(tmp_path):
    text = TYP.read_text()
    path = tmp_path / "cut.lib"
    path.write_text(text[: text.rindex("}")])
    with pytest.raises(liberty.LibertyError) as error:
        liberty.read(path)
    assert_line(error, path, line_of(TYP, "library ("))


def test_unclosed_comment_names_its_line(tmp_path):
    path, line = edited(TYP, tmp_path, "  delay_model : table_lookup;", "  /* delay_model : table_lookup;")
    with pytest.raises(liberty.LibertyError) as error:
        liberty.read(path)
    assert_line(error, path, line)


@pytest.mark.parametrize("old, new", [
    ('"0.08373, 0.10595, 0.1868, 0.3476, 0.615"', '"0.08373, 0.10595, 0.18x68, 0.3476, 0.615"'),
    ('"0.08373, 0.10595, 0.1868, 0.3476, 0.615"', '"0.08373, 0.10595, 0.1868, 0.3476"'),
    ('"0.08373, 0.10595, 0.1868, 0.3476, 0.615"', '"0.08373, 0.10595, , 0.3476, 0.615"'),
])
def test_garbled_values_fail_on_reading_with_their_line(old, new, tmp_path):
    path, line = edited(TYP, tmp_path, old, new)
    with pytest.raises(liberty.LibertyError) as error:
        liberty.read(path)
    print(f"reader: {error.value}")
    assert_line(error, path, line)


@pytest.mark.parametrize("index", ['"0.05, 0.5, 0.2, 1.2, 3"', '"0.05, 0.2, 0.2, 1.2, 3"'])
def test_index_out_of_order_fails(index, tmp_path):
    path, line = edited(TYP, tmp_path, 'index_1 ("0.05, 0.2, 0.5, 1.2, 3");\n          index_2',
                        f'index_1 ({index});\n          index_2')
    with pytest.raises(liberty.LibertyError, match="not in order") as error:
        liberty.read(path)
    assert_line(error, path, line)


def test_not_a_library_fails(tmp_path):
    path = tmp_path / "two.lib"
    path.write_text("library (a) { }\nlibrary (b) { }\n")
    with pytest.raises(liberty.LibertyError, match="exactly one library"):
        liberty.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no such Liberty file"):
        liberty.read(tmp_path / "nokit.lib")


# Missing parts

def test_missing_cell_is_named():
    with pytest.raises(liberty.LibertyError, match="no cell NAND3_X1"):
        liberty.read(TYP).cell("NAND3_X1")


def test_missing_pin_is_named():
    with pytest.raises(liberty.LibertyError, match="has no pin Z"):
        liberty.read(TYP).cell("INV_X1").pin("Z")


def test_missing_timing_group_is_named():
    with pytest.raises(liberty.LibertyError, match="no timing group related to B"):
        liberty.read(TYP).cell("INV_X1").pin("Y").timings("B")


def test_missing_table_is_named(tmp_path):
    path, _ = edited(TYP, tmp_path, "cell_fall (delay_5x5)", "cell_fall_gone (delay_5x5)")
    arc = liberty.read(path).cell("INV_X1").pin("Y").timings("A")[0]
    with pytest.raises(liberty.LibertyError, match="has no cell_fall table"):
        arc.table("cell_fall")


def test_missing_values_are_named(tmp_path):
    text = TYP.read_text()
    path = tmp_path / TYP.name
    start = text.index("        cell_rise (delay_5x5)")
    values = text.index("values (", start)
    end = text.index(");", values) + 2
    path.write_text(text[:values] + text[end:])
    arc = liberty.read(path).cell("INV_X1").pin("Y").timings("A")[0]
    with pytest.raises(liberty.LibertyError, match="cell_rise has no values"):
        arc.table("cell_rise")


def test_missing_template_is_named(tmp_path):
    path, line = edited(TYP, tmp_path, "cell_rise (delay_5x5)", "cell_rise (delay_9x9)")
    with pytest.raises(liberty.LibertyError, match="delay_9x9") as error:
        liberty.read(path)
    assert_line(error, path, line)


def test_missing_unit_is_named(tmp_path):
    path, _ = edited(TYP, tmp_path, '  time_unit : "1ns";\n', "")
    with pytest.raises(liberty.LibertyError, match="no time_unit"):
        liberty.read(path).time_unit()


# Picking a point by value

@pytest.mark.parametrize("cell, related", [("NAND2_X1", "A"), ("NAND2_X1", "B")])
def test_pick_is_by_value_in_any_index_order(cell, related):
    # A's tables are written with both indexes descending, B's with the load as index_1
    table = liberty.read(GATES).cell(cell).pin("Y").timings(related)[0].table("cell_rise")
    point, entry = table.pick(liberty.middle)
    assert point == {"input_net_transition": Decimal("0.4"), "total_output_net_capacitance": Decimal("0.01")}
    assert entry == {"A": Decimal("0.1154"), "B": Decimal("0.1254")}[related]
    first = table.pick(liberty.first)
    last = table.pick(liberty.last)
    assert first[0] == {"input_net_transition": Decimal("0.1"), "total_output_net_capacitance": Decimal("0.002")}
    assert last[0] == {"input_net_transition": Decimal("3") if related == "A" else Decimal("1.6"),
                       "total_output_net_capacitance": Decimal("0.1")}
    assert first[1] == min(table.flat()) and last[1] == max(table.flat())


@pytest.mark.parametrize("count, position", [(1, 0), (2, 0), (3, 1), (4, 1), (5, 2)])
def test_middle_is_the_lower_of_two(count, position):
    assert liberty.middle(count) == position
