# TAPs in rows that share a rail, a few sites apart, in the kit's DRC deck

import os
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as kdb

from layout_tools import cell_source, read_layout

DECK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
HEIGHT = 6720
SITE = 480


def stacked_taps(tap_gds, inverter_gds, out_gds):
    """Rows that start and end with a TAP, the flipped rows above and below shifted by 0 to 3 sites."""
    layout = read_layout(tap_gds)
    layout.read(str(inverter_gds))
    tap = layout.cell("TAP").cell_index()
    inverter = layout.cell("INV_X1").cell_index()
    width = layout.cell("TAP").bbox().width()
    top = layout.create_cell("TAP_ROWS")
    flipped = kdb.Trans.M0
    for shift in range(4):
        x = shift * 10000
        # Row N: TAP beside TAP, the inverter, a TAP at the end
        for k, cell in enumerate((tap, tap, inverter, tap)):
            top.insert(kdb.CellInstArray(cell, kdb.Trans(x + k * width, 0)))
        # Flipped rows above and below, shifted by whole sites, so TAPs meet TAPs and inverters
        above = (tap, inverter, tap, tap)
        below = (tap, tap, inverter, tap)
        for k in range(4):
            offset = x + shift * SITE + k * width
            top.insert(kdb.CellInstArray(above[k], kdb.Trans(flipped, offset, 2 * HEIGHT)))
            top.insert(kdb.CellInstArray(below[k], kdb.Trans(flipped, offset, 0)))
    layout.write(str(out_gds))


def violations(report):
    tree = ElementTree.parse(report)
    found = {}
    for item in tree.getroot().iter("item"):
        rule = item.findtext("category").strip("'\"")
        found[rule] = found.get(rule, 0) + 1
    return found


def test_taps_of_neighbouring_rows_are_clean(generate, tmp_path):
    assert DECK.is_file(), f"the kit's DRC deck is missing: {DECK}"
    tap_gds, _, _ = generate(cell_source("TAP"), out=tmp_path / "cells")
    inverter_gds, _, _ = generate(cell_source("INV_X1"), out=tmp_path / "cells")
    rows = tmp_path / "tap_rows.gds"
    stacked_taps(tap_gds, inverter_gds, rows)
    print("running the kit's DRC deck on TAPs and INV_X1 in rows shifted 0 to 3 sites")
    run_dir = tmp_path / "drc"
    result = subprocess.run(
        [PYTHON, str(DECK), f"--path={rows}", "--topcell=TAP_ROWS", f"--run_dir={run_dir}", "--no_density",
         "--mp=1"],
        capture_output=True, text=True, timeout=600)
    reports = sorted(run_dir.glob("*.lyrdb"))
    assert reports, f"the DRC deck wrote no report:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    found = {}
    for report in reports:
        for rule, count in violations(report).items():
            found[rule] = found.get(rule, 0) + count
    assert found == {}, f"violations: {found}"
    assert result.returncode == 0, f"the DRC deck failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
