import klayout.db as db
import pytest

from aitch_bias.compiler import layers, spiral
from aitch_bias.compiler.tiler import Shapes
from aitch_bias.inductor import Spiral

SIZED = Spiral("octagon", 61, 1, 2.5, 2)


def drawn_cell(geometry, tmp_path=None):
    shapes = Shapes()
    drawn = spiral.draw(geometry, shapes, db.Point(0, 0), "right")
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for layer, items in shapes.boxes.items():
        region = db.Region()
        for item in items:
            region.insert(item)
        cell.shapes(layout.layer(*layer)).insert(region.merged())
    return layout, cell, drawn


def test_drawn_spiral_matches_its_model():
    layout, cell, drawn = drawn_cell(SIZED)
    measured = spiral.measure(layout, cell, drawn.marker)
    assert measured.outer_um == pytest.approx(61) and measured.width_um == pytest.approx(2.5)
    assert spiral.compare(measured, SIZED) == []


def test_one_turn_short_fails():
    layout, cell, drawn = drawn_cell(SIZED)
    misses = spiral.compare(spiral.measure(layout, cell, drawn.marker), Spiral("octagon", 61, 2, 2.5, 2))
    assert any(miss.startswith("turns") for miss in misses)


def test_wrong_width_fails():
    layout, cell, drawn = drawn_cell(SIZED)
    misses = spiral.compare(spiral.measure(layout, cell, drawn.marker), Spiral("octagon", 61, 1, 2.6, 2))
    assert any(miss.startswith("width_um") for miss in misses)


def test_inner_diameter_below_zero_draws_nothing():
    shapes = Shapes()
    with pytest.raises(spiral.SpiralError, match="inner diameter"):
        spiral.draw(Spiral("octagon", 4, 1, 2.5, 2), shapes, db.Point(0, 0), "right")
    assert shapes.boxes == {}


def test_missing_marker_metal_is_refused():
    layout, cell, drawn = drawn_cell(SIZED)
    cell.clear(layout.layer(*layers.TOPMETAL2))
    with pytest.raises(spiral.SpiralError, match="no TopMetal2"):
        spiral.measure(layout, cell, drawn.marker)
