"""The differential cascode core: common-source pair under the cascode pair, each in its own ring,
side B the mirror image of side A."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from . import layers
from .current import Conductor, lateral_fraction, stacked
from .current import Row as CurrentRow
from .devices import PairSpec, pair_fingers
from .tiler import (METAL_OVER_VIA, RING_WIDTH, STRAP_SPACE, VIA, VIA_ARRAY_PITCH, WIDE_SPACE, Row, Shapes,
                    grid, guard_ring, mirrored, via_array)

PORTS = ["gp", "gn", "vg2", "dp", "dn", "vss"]
PROBES = ["d1p", "d1n"]

INPUT_LINE = 600
PIN = 500

METAL_MA_PER_UM = 2.0    # Metal2 and Metal3 at 105 C
BUS_MARGIN = 1.25
NODE_BUS_LEAST = 1000
# Room under the common-source row, so that the vss bus carries the current of the outer columns
# to the middle of the pin with little drop
VSS_ROOM = 1500


@dataclass
class Built:
    layout: db.Layout
    cell: db.Cell
    fingers: list
    pins: dict = field(default_factory=dict)       # net -> [(metal name, box)]
    probes: dict = field(default_factory=dict)
    separations: dict = field(default_factory=dict)  # pair -> nm between the centroids of its sides
    conductors: list = field(default_factory=list)   # side A, on the device branches


def pair_specs(design):
    source, upper = design.common_source, design.cascode
    common_source = PairSpec("cs", source.device, source.fingers, source.finger_um, source.length_um,
                             a={"gate": "gp", "drain": "d1p", "source": "vss"},
                             b={"gate": "gn", "drain": "d1n", "source": "vss"})
    cascode = PairSpec("cas", upper.device, upper.fingers, upper.finger_um, upper.length_um,
                       a={"gate": "vg2", "drain": "dp", "source": "d1p"},
                       b={"gate": "vg2", "drain": "dn", "source": "d1n"})
    return common_source, cascode


def device_list(design):
    common_source, cascode = pair_specs(design)
    return pair_fingers(common_source) + pair_fingers(cascode)


def rows(design):
    """The pairs as the current density check finds them in the extracted cell."""
    common_source, cascode = pair_specs(design)
    return [CurrentRow("cs", common_source.model, ("gp", "gn"), 2 * common_source.fingers),
            CurrentRow("cas", cascode.model, ("vg2",), 2 * cascode.fingers)]


def current_map(design):
    """Conductors of side A that carry device current; side B is their mirror image."""
    return build(design).conductors


def count_cuts(shapes, layer, box):
    return sum(1 for cut in shapes.boxes.get(layer, []) if box.contains(cut.center()))


def shifted(box, dx, dy):
    return box.moved(db.Vector(dx, dy))


def node_bus_height(lower, upper, design):
    """Height of the cascode node bus, for the current that runs along it between the columns of
    the two rows at the design current density, shared by its Metal2 and Metal3."""
    sources = [(lower.columns[i].x, lower.column_fingers()[i]) for i, _, d in lower.strips if d == "up"]
    sinks = [(upper.columns[i].x, upper.column_fingers()[i]) for i, _, d in upper.strips if d == "down"]
    side_ma = design.common_source.width_um * design.drain_ma_per_um
    along_ma = lateral_fraction(sources, sinks) * side_ma
    height = along_ma / (2 * METAL_MA_PER_UM) * 1000 * BUS_MARGIN
    return max(NODE_BUS_LEAST, grid(math.ceil(height / 10) * 10))


def build(design):
    common_source, cascode = pair_specs(design)
    lower_fingers = pair_fingers(common_source)
    upper_fingers = pair_fingers(cascode)
    # The strips and buses are drawn for the design's drain current; the current density check
    # holds the drawn cell to its operating points.
    if design.drain_ma_per_um is None:
        raise ValueError(f"{design.cell}: the design file has no [layout] drain_ma_per_um to draw the finger metal for")
    side_ma = design.common_source.width_um * design.drain_ma_per_um
    lower = Row(lower_fingers, {"up": "d1p", "down": "vss"}, thick_oxide=False, shared="source",
                wide=["vss", "d1p"], finger_ma=side_ma / common_source.fingers)
    upper = Row(upper_fingers, {"up": "dp", "down": "d1p"}, thick_oxide=True, shared="source",
                finger_ma=side_ma / cascode.fingers)
    shapes = Shapes()
    half = Shapes()

    # PLACEMENT
    # The cascode node bus lies between the rows, clear of the common-source strips below and of
    # the cascode gate stacks above; the cascode row sits on it.
    lower_rail = lower.rails["gp"]
    upper_rail_local = upper.rails["vg2"]
    node_bottom = lower.metal_top + WIDE_SPACE
    node_top = node_bottom + node_bus_height(lower, upper, design)
    upper_dy = node_top + WIDE_SPACE - upper_rail_local.bottom
    upper_inner_local = upper.ring_box()
    lower_inner = lower.ring_box()
    # The rings share the side between the rows.
    least_dy = lower_inner.top + RING_WIDTH - upper_inner_local.bottom
    if upper_dy < least_dy:
        node_top += least_dy - upper_dy
        upper_dy = least_dy
    upper_inner = shifted(upper_inner_local, 0, upper_dy)
    lower_inner = db.Box(lower_inner.left, lower_inner.bottom - VSS_ROOM, lower_inner.right,
                         upper_inner.bottom - RING_WIDTH)
    lower_outer = lower_inner.enlarged(RING_WIDTH, RING_WIDTH)
    upper_outer = upper_inner.enlarged(RING_WIDTH, RING_WIDTH)
    lower.shapes.merge_into(shapes)
    upper.shapes.merge_into(shapes, db.Vector(0, upper_dy))

    # GUARD RINGS
    # The two rings share one side; only the wider ring contacts it.
    lower_wider = lower_outer.width() > upper_outer.width()
    guard_ring(shapes, lower_inner, skip_sides=() if lower_wider else ("top",))
    guard_ring(shapes, upper_inner, skip_sides=("bottom",) if lower_wider else ())

    # DUMMIES TO THE RINGS
    for row, dy, inner in ((lower, 0, lower_inner), (upper, upper_dy, upper_inner)):
        for bar in row.dummy_bars:
            bar = shifted(bar, 0, dy)
            if bar.center().x < 0:
                shapes.add(layers.METAL1, db.Box(inner.left, bar.bottom, bar.right, bar.top))
            else:
                shapes.add(layers.METAL1, db.Box(bar.left, bar.bottom, inner.right, bar.top))

    left_edge = min(lower_outer.left, upper_outer.left)
    bottom, top = lower_outer.bottom, upper_outer.top

    # SIDE A ROUTING
    # Drawn left of the centre line and mirrored, so that side B carries the same wiring.
    def strips(row, dy, direction):
        return [(row.columns[i], shifted(box, 0, dy)) for i, box, d in row.strips if d == direction]

    # common source down to the vss bus
    # Below the gate rail a Metal2 and Metal3 bus spans the cell and reaches the bottom edge over
    # the whole width, where it carries the vss pin; it ties the ring side it covers.
    vss_top = lower_rail.bottom - WIDE_SPACE
    vss_bus = db.Box(left_edge, bottom, 0, vss_top)
    for _, strip in strips(lower, 0, "down"):
        extension = db.Box(strip.left, vss_top, strip.right, strip.bottom)
        for layer in (layers.METAL2, layers.METAL3):
            half.add(layer, extension)
    for layer in (layers.METAL2, layers.METAL3):
        half.add(layer, vss_bus)
    via_array(half, layers.VIA2, db.Box(left_edge, bottom, METAL_OVER_VIA - (VIA_ARRAY_PITCH - VIA) // 2, vss_top))
    ring_side = db.Box(left_edge, bottom, 0, bottom + RING_WIDTH)
    via_array(half, layers.VIA1, ring_side & db.Box(lower_outer.left, bottom, 0, bottom + RING_WIDTH))

    # cascode node bus
    node_strips = strips(lower, 0, "up") + strips(upper, upper_dy, "down")
    node_left = min(strip.left for _, strip in node_strips)
    node_bus = db.Box(node_left, node_bottom, -(STRAP_SPACE // 2), node_top)
    for layer in (layers.METAL2, layers.METAL3):
        half.add(layer, node_bus)
    for _, strip in strips(lower, 0, "up"):
        for layer in (layers.METAL2, layers.METAL3):
            half.add(layer, db.Box(strip.left, strip.top, strip.right, node_top))
    for _, strip in strips(upper, upper_dy, "down"):
        for layer in (layers.METAL2, layers.METAL3):
            half.add(layer, db.Box(strip.left, node_bottom, strip.right, strip.bottom))
    via_array(half, layers.VIA2, node_bus)

    # output
    # A Metal2 and Metal3 plate over the drain strips takes the drain current to the top edge.
    drain_strips = strips(upper, upper_dy, "up")
    output_bottom = upper.metal_top + upper_dy + WIDE_SPACE
    output = db.Box(min(strip.left for _, strip in drain_strips), output_bottom, -(STRAP_SPACE // 2), top)
    for layer in (layers.METAL2, layers.METAL3):
        half.add(layer, output)
    for _, strip in drain_strips:
        for layer in (layers.METAL2, layers.METAL3):
            half.add(layer, db.Box(strip.left, strip.top, strip.right, output_bottom))
    via_array(half, layers.VIA2, output)

    # input
    # Metal4 from the bottom edge to the middle of the gate strap
    gate_strap = lower.gate_straps["gp"]
    x = grid(gate_strap.center().x)
    input_line = db.Box(x - INPUT_LINE // 2, bottom, x + INPUT_LINE // 2, gate_strap.top)
    half.add(layers.METAL4, input_line)

    # cascode gate, out to both cell edges
    strap = shifted(upper.gate_straps["vg2"], 0, upper_dy)
    gate_line = db.Box(left_edge, strap.bottom, 0, strap.top)
    half.add(layers.METAL4, gate_line)

    half.mirrored_into(shapes)
    probes = {"d1p": ("Metal3", node_bus), "d1n": ("Metal3", mirrored(node_bus))}
    pins = {
        "dp": [("Metal3", db.Box(output.left, top - PIN, output.right, top))],
        "gp": [("Metal4", db.Box(input_line.left, bottom, input_line.right, bottom + PIN))],
        "vg2": [("Metal4", db.Box(left_edge, gate_line.bottom, left_edge + PIN, gate_line.top))],
        "vss": [("Metal3", db.Box(vss_bus.left, bottom, 0, min(bottom + PIN, vss_top)))],
    }
    for net, partner in (("dp", "dn"), ("gp", "gn"), ("vg2", "vg2")):
        mirror = [(metal, mirrored(box)) for metal, box in pins[net]]
        pins[partner] = pins[net] + mirror if partner == net else mirror
    pins["vss"] = [(metal, box + mirrored(box)) for metal, box in pins["vss"]]

    # CURRENT
    # Side A only; side B is its mirror image.
    cs_side, cas_side = common_source.fingers, cascode.fingers
    bus = stacked([("Metal2", 1.0), ("Metal3", 1.0)])
    node_sources = [(lower.columns[i].x, lower.column_fingers()[i]) for i, _, d in lower.strips if d == "up"]
    node_sinks = [(upper.columns[i].x, upper.column_fingers()[i]) for i, _, d in upper.strips if d == "down"]
    along = lateral_fraction(node_sources, node_sinks)
    node_height = node_bus.height() / 1000
    conductors = lower.column_conductors("cs") + upper.column_conductors("cas") + [
        Conductor("vss bus, Metal3 down to the pin", "Metal3", -vss_bus.left / 1000, (("cs", cs_side),)),
        Conductor("vss bus, Via2 from Metal2", "Via2", count_cuts(half, layers.VIA2, vss_bus),
                  (("cs", cs_side * bus["Metal2"]),)),
        Conductor("cascode node bus, Metal2 along", "Metal2", node_height, (("cs", cs_side * along * bus["Metal2"]),)),
        Conductor("cascode node bus, Metal3 along", "Metal3", node_height, (("cs", cs_side * along * bus["Metal3"]),)),
        Conductor("output plate, Metal3 up to the pin", "Metal3", output.width() / 1000, (("cas", cas_side),)),
        Conductor("output plate, Via2 from Metal2", "Via2", count_cuts(half, layers.VIA2, output),
                  (("cas", cas_side * bus["Metal2"]),)),
    ]

    # CELL
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(design.cell)
    extent = shapes.bbox()
    origin = db.Vector(-extent.left, -extent.bottom)
    for layer, items in shapes.boxes.items():
        region = db.Region()
        for item in items:
            region.insert(item)
        region.merge()
        cell.shapes(layout.layer(*layer)).insert(region.moved(origin))

    placed = {}
    for net, ports in pins.items():
        for metal, box in ports:
            box = box.moved(origin)
            drawing, pin_layer, text_layer = layers.METALS[metal]
            cell.shapes(layout.layer(*pin_layer)).insert(box)
            cell.shapes(layout.layer(*text_layer)).insert(db.Text(net, db.Trans(box.center().to_v())))
            placed.setdefault(net, []).append((metal, box))
    probe_boxes = {}
    for net, (metal, box) in probes.items():
        box = box.moved(origin)
        text_layer = layers.METALS[metal][2]
        cell.shapes(layout.layer(*text_layer)).insert(db.Text(net, db.Trans(box.center().to_v())))
        probe_boxes[net] = (metal, box)
    cell.shapes(layout.layer(*layers.PR_BOUNDARY)).insert(extent.moved(origin))

    separations = {"common source": lower.centroid_separation, "cascode": upper.centroid_separation}
    return Built(layout, cell, lower_fingers + upper_fingers, placed, probe_boxes, separations, conductors)
