# Specify blocks written from Liberty

import re
import shutil
import subprocess
from decimal import Decimal

import pytest

from views_tools import CASES, GATES, ROOT, TYP, edited, run_script

import liberty

PATH = re.compile(r"^\s*\((\w+) => (\w+)\) = \(([-0-9.eE+]+), ([-0-9.eE+]+)\);$", re.MULTILINE)


def write(models, library, out):
    result = run_script("specify.py", "--liberty", library, "--out", out, *models)
    print(result.stdout + result.stderr, end="")
    return result


def written_paths(path):
    return {(related, output): (Decimal(rise), Decimal(fall))
            for related, output, rise, fall in PATH.findall(path.read_text())}


def middle_entry(library, cell, output, related, kind):
    # Independent of the reader's pick: sort each index and take the lower middle value's row and column
    table = liberty.read(library).cell(cell).pin(output).timings(related)[0].table(kind)
    (_, first), (_, second) = table.axes
    row = first.index(sorted(first)[(len(first) - 1) // 2])
    column = second.index(sorted(second)[(len(second) - 1) // 2])
    return table.values[row][column], table


# Committed models on the case Liberty

def test_inverter_gets_the_middle_entries(tmp_path):
    result = write([ROOT / "verilog" / "INV_X1.v"], TYP, tmp_path)
    assert result.returncode == 0
    paths = written_paths(tmp_path / "INV_X1.v")
    assert paths == {("A", "Y"): (Decimal("0.1868"), Decimal("0.1253"))}

    # Check each value against its table's entry and range
    for position, kind in enumerate(("cell_rise", "cell_fall")):
        entry, table = middle_entry(TYP, "INV_X1", "Y", "A", kind)
        value = paths[("A", "Y")][position]
        assert value == entry
        assert min(table.flat()) <= value <= max(table.flat())
        assert value not in (min(table.flat()), max(table.flat()))


def test_written_lines_name_tool_liberty_and_point(tmp_path):
    write([ROOT / "verilog" / "INV_X1.v"], TYP, tmp_path)
    text = (tmp_path / "INV_X1.v").read_text()
    assert "// Written by scripts/specify.py from oxtrel_case_typ_3p30V_25C.lib" in text
    assert "middle index point of each axis" in text
    assert "// A to Y at input transition 0.5 ns, load 20 fF" in text
    assert str(ROOT) not in text and str(CASES) not in text


def hand_written(text):
    start = text.index("\n\n  // Written by")
    end = text.index("  endspecify\n") + len("  endspecify\n")
    return text[:start] + "\n" + text[end:]


def test_hand_written_part_is_kept(tmp_path):
    source = ROOT / "verilog" / "INV_X1.v"
    write([source], TYP, tmp_path)
    text = (tmp_path / "INV_X1.v").read_text()
    assert text != source.read_text()
    assert hand_written(text) == hand_written(source.read_text())


def test_physical_cells_are_copied_unchanged(tmp_path):
    models = [ROOT / "verilog" / f"{cell}.v" for cell in ("TAP", "FILL1", "FILL4")]
    assert write(models, TYP, tmp_path).returncode == 0
    for model in models:
        assert (tmp_path / model.name).read_bytes() == model.read_bytes()


def test_rewriting_a_written_model_changes_nothing(tmp_path):
    write([ROOT / "verilog" / "INV_X1.v"], TYP, tmp_path / "once")
    write([tmp_path / "once" / "INV_X1.v"], TYP, tmp_path / "twice")
    assert (tmp_path / "once" / "INV_X1.v").read_bytes() == (tmp_path / "twice" / "INV_X1.v").read_bytes()


def test_new_liberty_replaces_old_delays(tmp_path):
    write([ROOT / "verilog" / "INV_X1.v"], TYP, tmp_path / "once")
    slow = CASES / "oxtrel_case_slow_3p00V_125C.lib"
    write([tmp_path / "once" / "INV_X1.v"], slow, tmp_path / "twice")
    text = (tmp_path / "twice" / "INV_X1.v").read_text()
    assert written_paths(tmp_path / "twice" / "INV_X1.v") == {("A", "Y"): (Decimal("0.31756"), Decimal("0.21301"))}
    assert text.count("specify\n") == 2 and "oxtrel_case_typ" not in text


def test_written_model_compiles(tmp_path):
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        pytest.fail("iverilog is missing, so the written model cannot be compiled")
    write([ROOT / "verilog" / "INV_X1.v"], TYP, tmp_path)
    result = subprocess.run([iverilog, "-o", str(tmp_path / "model.vvp"), str(tmp_path / "INV_X1.v")],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr


# Cells with several inputs

def test_index_order_does_not_move_the_entry(tmp_path):
    # A's tables have both indexes descending with 4 points, B's template puts the load first
    assert write([CASES / "NAND2_X1.v"], GATES, tmp_path).returncode == 0
    paths = written_paths(tmp_path / "NAND2_X1.v")
    assert paths == {("A", "Y"): (Decimal("0.1154"), Decimal("0.0944")),
                     ("B", "Y"): (Decimal("0.1254"), Decimal("0.1024"))}
    text = (tmp_path / "NAND2_X1.v").read_text()
    assert text.count("at input transition 0.4 ns, load 10 fF") == 2


def test_greatest_of_several_timing_groups(tmp_path):
    # The greater entry sits in the second group for A's rise and B's fall, in the first for the others
    assert write([CASES / "XOR2_X1.v"], GATES, tmp_path).returncode == 0
    assert written_paths(tmp_path / "XOR2_X1.v") == {
        ("A", "Y"): (Decimal("0.1504"), Decimal("0.1204")),
        ("B", "Y"): (Decimal("0.1604"), Decimal("0.1054")),
    }


# Refusals

def assert_refused(result, out, *words):
    assert result.returncode == 1
    assert result.stderr.startswith("specify: error:"), result.stderr
    for word in words:
        assert word in result.stderr, f"{word!r} not in {result.stderr}"
    assert not any(out.glob("*.v")), "a model was written despite the error"


def test_missing_table_fails(tmp_path):
    library, _ = edited(TYP, tmp_path, "cell_fall (delay_5x5)", "cell_fall_gone (delay_5x5)")
    result = write([ROOT / "verilog" / "INV_X1.v"], library, tmp_path / "out")
    assert_refused(result, tmp_path / "out", "cell_fall", "INV_X1")


def test_missing_cell_fails(tmp_path):
    library, _ = edited(TYP, tmp_path, "cell (INV_X1)", "cell (INV_X2)")
    result = write([ROOT / "verilog" / "INV_X1.v"], library, tmp_path / "out")
    assert_refused(result, tmp_path / "out", "no cell INV_X1")


def test_garbled_liberty_fails_with_its_line(tmp_path):
    library, line = edited(TYP, tmp_path, "        timing_sense : negative_unate;", "        timing_sense negative_unate;")
    result = write([ROOT / "verilog" / "INV_X1.v"], library, tmp_path / "out")
    assert_refused(result, tmp_path / "out", f"{library}:{line}:")


def test_missing_liberty_fails(tmp_path):
    result = write([ROOT / "verilog" / "INV_X1.v"], tmp_path / "nokit.lib", tmp_path / "out")
    assert_refused(result, tmp_path / "out", "nokit.lib")


def test_model_port_missing_from_the_arc_fails(tmp_path):
    model, _ = edited(ROOT / "verilog" / "INV_X1.v", tmp_path, "input A;", "input B;")
    result = write([model], TYP, tmp_path / "out")
    assert_refused(result, tmp_path / "out", "no port A")


def test_module_named_unlike_its_file_fails(tmp_path):
    model, _ = edited(ROOT / "verilog" / "INV_X1.v", tmp_path, "module INV_X1 (", "module TAP (")
    result = write([model], TYP, tmp_path / "out")
    assert_refused(result, tmp_path / "out", "module TAP")


def test_ansi_header_ports_are_found(tmp_path):
    model = tmp_path / "INV_X1.v"
    model.write_text("`timescale 1ns/1ps\nmodule INV_X1 (output wire Y, input A);\n  not (Y, A);\nendmodule\n")
    assert write([model], TYP, tmp_path / "out").returncode == 0
    assert written_paths(tmp_path / "out" / "INV_X1.v") == {("A", "Y"): (Decimal("0.1868"), Decimal("0.1253"))}


def test_model_without_timescale_fails(tmp_path):
    model, _ = edited(ROOT / "verilog" / "INV_X1.v", tmp_path, "`timescale 1ns/1ps\n", "")
    result = write([model], TYP, tmp_path / "out")
    assert_refused(result, tmp_path / "out", "timescale")


def test_hand_written_specify_fails(tmp_path):
    model, line = edited(ROOT / "verilog" / "INV_X1.v", tmp_path, "  not (Y, A);\n",
                         "  not (Y, A);\n  specify\n    (A => Y) = (1, 1);\n  endspecify\n")
    result = write([model], TYP, tmp_path / "out")
    assert_refused(result, tmp_path / "out", f"INV_X1.v:{line + 1}:")


def test_written_block_without_end_fails(tmp_path):
    write([ROOT / "verilog" / "INV_X1.v"], TYP, tmp_path / "once")
    model, _ = edited(tmp_path / "once" / "INV_X1.v", tmp_path, "  endspecify\n", "")
    result = write([model], TYP, tmp_path / "out")
    assert_refused(result, tmp_path / "out", "no endspecify")


def test_sequential_cell_fails(tmp_path):
    library, _ = edited(TYP, tmp_path, "    area : 9.6768;\n    cell_leakage_power",
                        '    area : 9.6768;\n    ff (IQ, IQN) { clocked_on : "A"; next_state : "A"; }\n'
                        "    cell_leakage_power")
    result = write([ROOT / "verilog" / "INV_X1.v"], library, tmp_path / "out")
    assert_refused(result, tmp_path / "out", "sequential")


def test_other_timing_type_fails(tmp_path):
    library, _ = edited(TYP, tmp_path, "timing_type : combinational;", "timing_type : rising_edge;")
    result = write([ROOT / "verilog" / "INV_X1.v"], library, tmp_path / "out")
    assert_refused(result, tmp_path / "out", "rising_edge")


@pytest.mark.parametrize("entry, passes", [("0.001", True), ("0.000999", False), ("0", False), ("-0.02", False)])
def test_delay_at_the_timescale_precision(entry, passes, tmp_path):
    # The middle cell_rise entry of the case Liberty is 0.1868 ns, and the model's precision is 1 ps
    library, _ = edited(TYP, tmp_path, "0.08373, 0.10595, 0.1868,", f"0.08373, 0.10595, {entry},")
    result = write([ROOT / "verilog" / "INV_X1.v"], library, tmp_path / "out")
    if passes:
        assert result.returncode == 0
        assert written_paths(tmp_path / "out" / "INV_X1.v")[("A", "Y")][0] == Decimal(entry)
    else:
        assert_refused(result, tmp_path / "out", "under the timescale's precision")
