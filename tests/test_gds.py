# GDS of the generated cells

import klayout.db as kdb
import pytest

from layout_tools import cell_source, labels, layer_region, read_layout

WIDTH_NM = 1440
HEIGHT_NM = 6720
COMMON_LAYERS = ["Activ", "Cont", "Metal1", "pSD", "NWell", "ThickGateOx", "DigiBnd"]

CELLS = {
    "INV_X1": {"layers": COMMON_LAYERS + ["GatPoly"], "ports": {"A", "Y", "VDD", "VSS"}},
    "TAP": {"layers": COMMON_LAYERS, "ports": {"VDD", "VSS"}},
}


@pytest.fixture(params=sorted(CELLS))
def built(request, generate):
    name = request.param
    gds, _, result = generate(cell_source(name))
    return name, read_layout(gds), result


def test_top_cell_is_named_as_cell(built):
    name, layout, _ = built
    assert [cell.name for cell in layout.top_cells()] == [name]


def test_database_unit_is_one_nm(built):
    _, layout, _ = built
    assert layout.dbu == pytest.approx(0.001)


def test_boundary_is_the_row_template(built):
    _, layout, _ = built
    boundary = layer_region(layout, "prBoundary")
    assert boundary.count() == 1
    assert boundary.bbox() == kdb.Box(0, 0, WIDTH_NM, HEIGHT_NM)


def test_summary_line_gives_size(built):
    name, _, result = built
    line = result.stdout.strip()
    assert line.startswith(name + " ")
    assert "width=1.44" in line and "height=6.72" in line


def test_layers_are_drawn(built):
    name, layout, _ = built
    empty = [layer for layer in CELLS[name]["layers"] if layer_region(layout, layer).is_empty()]
    assert not empty, f"{name} has nothing on {empty}"


def test_ports_are_labelled_on_metal1_pins(built):
    name, layout, _ = built
    found = labels(layout)
    assert {text for text, _ in found} == CELLS[name]["ports"]

    # Check each label point lies on drawn Metal1 and on its pin shape
    metal = layer_region(layout, "Metal1").merged()
    pins = layer_region(layout, "Metal1_pin").merged()
    for text, point in found:
        probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (probe & metal).is_empty(), f"label {text} at {point} is not on Metal1"
        assert not (probe & pins).is_empty(), f"label {text} at {point} is not on a Metal1 pin"


@pytest.mark.parametrize("name", sorted(CELLS))
def test_two_runs_give_identical_gds(name, generate, tmp_path):
    first, _, _ = generate(cell_source(name), out=tmp_path / "first")
    second, _, _ = generate(cell_source(name), out=tmp_path / "second")
    assert first.read_bytes() == second.read_bytes()
