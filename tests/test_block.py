# Row cells of the routed block

import importlib.util
import re
import subprocess
import sys
import tomllib

import pytest

from layout_tools import CASES, ROOT

CONFIG = ROOT / "signoff" / "oxtrel.toml"
BLOCK = ROOT / "build" / "block" / "rowcells"
NETLIST = BLOCK / "6_final_cells.v"
BLOCK_CASES = CASES / "block"

spec = importlib.util.spec_from_file_location("check_cells", ROOT / "block" / "check_cells.py")
check_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check_cells)


def library_cells():
    with open(CONFIG, "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def judge(netlist):
    """Problems that check_cells finds in a netlist, against the library of the sign-off configuration."""
    _, counts = check_cells.netlist_cells(netlist)
    return check_cells.problems(check_cells.library_cells(CONFIG), counts, check_cells.pending_uses(CONFIG))


def row_cells():
    """Every library cell, those whose place in the block is pending marked as a listed miss."""
    pending = check_cells.pending_uses(CONFIG)
    return [pytest.param(cell, marks=pytest.mark.xfail(reason=f"oxtrel:routed:uses/{cell} is pending", strict=True))
            if cell in pending else cell for cell in library_cells()]


def routed_netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run make block first")
    return NETLIST


@pytest.mark.parametrize("cell", row_cells())
def test_routed_block_holds_every_row_cell(cell):
    netlist = routed_netlist()
    _, counts = check_cells.netlist_cells(netlist)
    print(f"routed netlist: {counts.get(cell, 0)} of {cell}")
    assert counts.get(cell, 0) > 0, f"no {cell} in {netlist}"


def test_routed_block_has_no_problem():
    assert judge(routed_netlist()) == []


def test_routed_block_outputs_are_where_signoff_looks():
    with open(CONFIG, "rb") as handle:
        routed = tomllib.load(handle)["routed"]
    for key in ("odb", "gds"):
        path = ROOT / routed[key]
        print(f"routed {key}: {path.relative_to(ROOT)}")
        assert path.is_file() and path.stat().st_size > 0, f"{path} is missing or empty: run make block first"


@pytest.mark.parametrize("cell", row_cells())
def test_routed_netlist_without_one_cell_fails(cell, tmp_path):
    text, removed = re.subn(rf"^\s*{re.escape(cell)}\s[^;]*;\n", "", routed_netlist().read_text(), flags=re.MULTILINE)
    assert removed > 0, f"no instance of {cell} to remove"
    copy = tmp_path / f"without_{cell}.v"
    copy.write_text(text)
    print(f"routed netlist without {cell}: {removed} instances removed")
    assert judge(copy) == [f"no instance of {cell}"]


def test_copy_of_routed_netlist_passes():
    assert judge(BLOCK_CASES / "every_cell.v") == []


def test_netlist_without_fill1_fails():
    assert judge(BLOCK_CASES / "missing_fill1.v") == ["no instance of FILL1"]


def test_netlist_with_kit_cell_fails():
    found = judge(BLOCK_CASES / "kit_cell.v")
    assert found == ["kit cell sg13g2_buf_1 (1 instances)"]


def test_netlist_with_unknown_cell_fails(tmp_path):
    netlist = tmp_path / "unknown.v"
    text = (BLOCK_CASES / "every_cell.v").read_text()
    netlist.write_text(text.replace("INV_X1 u5 ", "INV_X2 u5 "))
    assert judge(netlist) == ["INV_X2 is not a library cell (1 instances)"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(check_cells.CheckError, match="missing"):
        judge(tmp_path / "absent.v")


def test_empty_netlist_fails(tmp_path):
    netlist = tmp_path / "empty.v"
    netlist.write_text("")
    with pytest.raises(check_cells.CheckError, match="no module"):
        judge(netlist)


def test_module_without_instances_fails(tmp_path):
    netlist = tmp_path / "bare.v"
    netlist.write_text("module rowcells (A, Y);\n input A;\n output Y;\n assign Y = A;\nendmodule\n")
    with pytest.raises(check_cells.CheckError, match="no instance"):
        judge(netlist)


def test_garbled_netlist_fails():
    with pytest.raises(check_cells.CheckError, match="unparsed statement"):
        judge(BLOCK_CASES / "garbled.v")


def test_text_outside_module_fails(tmp_path):
    netlist = tmp_path / "trailing.v"
    netlist.write_text((BLOCK_CASES / "every_cell.v").read_text() + "INV_X1 u99 (.A(A));\n")
    with pytest.raises(check_cells.CheckError, match="outside the module"):
        judge(netlist)


def test_hierarchical_netlist_fails():
    with pytest.raises(check_cells.CheckError, match="2 modules"):
        judge(BLOCK_CASES / "two_modules.v")


def test_configuration_without_library_cells_fails(tmp_path):
    config = tmp_path / "nolibrary.toml"
    config.write_text('kind = "cells"\nkit = "nokit"\n')
    with pytest.raises(check_cells.CheckError, match="no list of cells"):
        check_cells.library_cells(config)


def test_garbled_configuration_fails(tmp_path):
    config = tmp_path / "garbled.toml"
    config.write_text("[library\ncells = [\n")
    with pytest.raises(check_cells.CheckError, match="not TOML"):
        check_cells.library_cells(config)


def test_command_exit_codes():
    script = ROOT / "block" / "check_cells.py"
    for case, expected in (("every_cell.v", 0), ("missing_fill1.v", 1), ("kit_cell.v", 1), ("absent.v", 1)):
        result = subprocess.run([sys.executable, str(script), str(CONFIG), str(BLOCK_CASES / case)],
                                capture_output=True, text=True)
        print(f"check_cells {case}: exit {result.returncode}")
        assert result.returncode == expected, result.stdout + result.stderr
        assert ("FAIL" in result.stdout) == (expected != 0)


def test_pending_cell_may_be_absent_and_only_it(tmp_path):
    config = tmp_path / "lib.toml"
    config.write_text('[library]\ncells = ["INV_X1", "CPAL_BUF"]\n')
    (tmp_path / "pending").write_text("# open\nlib:routed:uses/CPAL_BUF  not in the block yet\n"
                                      "other:routed:uses/INV_X1  another configuration's row\n")
    pending = check_cells.pending_uses(config)
    print(f"pending uses: {sorted(pending)}")
    assert pending == {"CPAL_BUF"}
    assert check_cells.problems(["INV_X1", "CPAL_BUF"], {"INV_X1": 1}, pending) == []
    assert check_cells.problems(["INV_X1", "CPAL_BUF"], {"CPAL_BUF": 1}, pending) == ["no instance of INV_X1"]


def test_missing_pending_list_fails(tmp_path):
    config = tmp_path / "lib.toml"
    config.write_text('[library]\ncells = ["INV_X1"]\n')
    with pytest.raises(check_cells.CheckError, match="pending is missing"):
        check_cells.pending_uses(config)
