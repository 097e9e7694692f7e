import klayout.db as db
import pytest

from aitch_bias.compiler import layers, spiral
from aitch_bias.compiler.tiler import Shapes
from aitch_bias.inductor import Spiral

SIZED = Spiral("octagon", 61, 1, 2.5, 2)


def drawn_cell(geometry):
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


@pytest.mark.parametrize("outer_um, agrees", [(61.015, True), (60.985, True), (61.025, False), (60.975, False)])
def test_outer_diameter_just_inside_and_past_the_tolerance(outer_um, agrees):
    layout, cell, drawn = drawn_cell(SIZED)
    misses = spiral.compare(spiral.measure(layout, cell, drawn.marker), Spiral("octagon", outer_um, 1, 2.5, 2))
    assert (misses == []) == agrees


def test_leads_closer_than_tm2_b_are_refused():
    with pytest.raises(spiral.SpiralError, match="TM2.b"):
        spiral.draw(Spiral("octagon", 61, 1, 2.5, 1.99), Shapes(), db.Point(0, 0), "right")
    spiral.draw(Spiral("octagon", 61, 1, 2.5, 2.0), Shapes(), db.Point(0, 0), "right")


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


def test_missing_pin_box_is_refused():
    layout, cell, drawn = drawn_cell(SIZED)
    pins = cell.shapes(layout.layer(*layers.IND_PIN))
    pins.erase(next(iter(pins.each())))
    with pytest.raises(spiral.SpiralError, match="IND pin boxes"):
        spiral.measure(layout, cell, drawn.marker)


def test_mirrored_spiral_matches_its_model():
    shapes = Shapes()
    drawn = spiral.draw(SIZED, shapes, db.Point(0, 0), "left")
    layout = db.Layout()
    cell = layout.create_cell("probe")
    for layer, items in shapes.boxes.items():
        region = db.Region()
        for item in items:
            region.insert(item)
        cell.shapes(layout.layer(*layer)).insert(region.merged())
    assert spiral.compare(spiral.measure(layout, cell, drawn.marker), SIZED) == []
