# Layout follows the rules file

import klayout.db as kdb

from layout_tools import cell_source, layer_region, read_layout, rules_copy


def boxes(region):
    return sorted((polygon.bbox() for polygon in region.merged().each()),
                  key=lambda box: (box.left, box.bottom, box.right, box.top))


def nmos_activ(layout):
    return [box for box in boxes(layer_region(layout, "Activ")) if box.top < 3000]


def rails_at_left_side(layout):
    side = kdb.Region(kdb.Box(0, -1000, 1, 7720))
    return boxes(layer_region(layout, "Metal1") & side)


def test_nmos_band_moves_nmos_activ(generate, tmp_path):
    base, _, _ = generate(cell_source("INV_X1"), out=tmp_path / "base")
    rules, _ = rules_copy(tmp_path, "template", "nmos_band", "[0.68, 2.91]")
    moved, _, _ = generate(cell_source("INV_X1"), rules=rules, out=tmp_path / "moved")

    before = nmos_activ(read_layout(base))
    after = nmos_activ(read_layout(moved))
    assert before, "INV_X1 has no Activ below y = 3"
    assert after == [box.moved(0, 100) for box in before]


def test_rail_width_widens_rails(generate, tmp_path):
    base, _, _ = generate(cell_source("INV_X1"), out=tmp_path / "base")
    rules, _ = rules_copy(tmp_path, "template", "rail_width", "0.54")
    wider, _, _ = generate(cell_source("INV_X1"), rules=rules, out=tmp_path / "wider")

    # Expect the VSS and VDD rails alone at the cell's side, each 0.05 wider on both edges
    before = rails_at_left_side(read_layout(base))
    after = rails_at_left_side(read_layout(wider))
    assert before == [kdb.Box(0, -220, 1, 220), kdb.Box(0, 6500, 1, 6940)]
    assert after == [kdb.Box(0, -270, 1, 270), kdb.Box(0, 6450, 1, 6990)]
