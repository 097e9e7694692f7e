"""The differential cascode core: common-source pair under the cascode pair, each in its own ring,
side B the mirror image of side A."""

from dataclasses import dataclass, field

import klayout.db as db

from . import layers
from .current import Row as CurrentRow
from .devices import PairSpec, pair_fingers
from .tiler import (METAL_OVER_VIA, RING_WIDTH, VIA, VIA_ARRAY_PITCH, VIA_SPACE, Row, Shapes, centred_positions,
                    cut_box, grid, guard_ring, mirrored, via_array)

PORTS = ["gp", "gn", "vg2", "dp", "dn", "vss"]
PROBES = ["d1p", "d1n"]

NODE_LINE = 1000         # Metal3 width of the cascode node lines, two Via2 across
NODE_PITCH = 1500        # between cascode node lines of one side
INPUT_LINE = 600
PIN = 500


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


def via_row(shapes, layer, box):
    """Vias along a narrow rail, centred across it, with endcap room at both ends."""
    y = box.center().y
    for x in centred_positions(box.left + METAL_OVER_VIA, box.right - METAL_OVER_VIA, VIA, VIA + VIA_SPACE):
        shapes.add(layer, cut_box(x, y, VIA))


def tie_to_ring(shapes, strap, inner, left, right):
    """Run a Metal2 strap from `left` to `right` and drop it onto both sides of a ring."""
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    shapes.add(layers.METAL2, db.Box(left, strap.bottom, right, strap.top))
    for side_left, side_right in ((outer.left, inner.left), (inner.right, outer.right)):
        via_array(shapes, layers.VIA1, db.Box(side_left, strap.bottom, side_right, strap.top))


def shifted(box, dx, dy):
    return box.moved(db.Vector(dx, dy))


def build(design):
    common_source, cascode = pair_specs(design)
    lower_fingers = pair_fingers(common_source)
    upper_fingers = pair_fingers(cascode)
    lower = Row(lower_fingers, ["vss", ("d1p", "d1n")], thick_oxide=False, shared="source", wide=["vss"],
                shares=[3, 1])
    # A grounded strap parts the cascode node straps from the drain straps.
    upper = Row(upper_fingers, [("d1p", "d1n"), "shield", ("dp", "dn")], thick_oxide=True,
                shared="source", shields=["shield"])
    shapes = Shapes()

    # PLACEMENT
    # Both rows are drawn about the centre line x = 0.
    lower.shapes.merge_into(shapes)
    lower_inner = lower.ring_box()
    lower_outer = lower_inner.enlarged(RING_WIDTH, RING_WIDTH)

    upper_inner_local = upper.ring_box()
    upper_dy = lower_outer.top - upper_inner_local.bottom
    upper.shapes.merge_into(shapes, db.Vector(0, upper_dy))
    upper_inner = shifted(upper_inner_local, 0, upper_dy)
    upper_outer = upper_inner.enlarged(RING_WIDTH, RING_WIDTH)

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

    # COMMON SOURCE
    # The source strap runs out to both cell edges, where it ties the rings, so that no
    # current needs to pass along a thin ring side.
    source_strap = lower.straps["vss"]
    left_edge = min(lower_outer.left, upper_outer.left)
    right_edge = max(lower_outer.right, upper_outer.right)
    tie_to_ring(shapes, source_strap, lower_inner, left_edge, right_edge)
    shield = shifted(upper.straps["shield"], 0, upper_dy)
    tie_to_ring(shapes, shield, upper_inner, upper_outer.left, upper_outer.right)

    # SIDE A ROUTING
    # Drawn left of the centre line and mirrored, so that side B carries the same wiring.
    half = Shapes()
    lower_straps = lower.straps
    upper_straps = {net: shifted(box, 0, upper_dy) for net, box in upper.straps.items()}
    probes = {}

    # source strap doubled on Metal3
    stack = db.Box(left_edge, source_strap.bottom, 0, source_strap.top)
    half.add(layers.METAL3, stack)
    via_array(half, layers.VIA2, db.Box(left_edge, stack.bottom, METAL_OVER_VIA - (VIA_ARRAY_PITCH - VIA) // 2,
                                        stack.top))

    # vss tab
    # The only vss pin sits on the centre line, under the common-source row, so that the
    # extracted port is as far from one side's sources as from the other's.
    bottom = lower_outer.bottom
    tab = db.Box(lower_inner.left, bottom, 0, stack.top)
    half.add(layers.METAL3, tab)

    # cascode node
    low, high = lower_straps["d1p"], upper_straps["d1p"]
    left, right = max(low.left, high.left), min(low.right, high.right)
    for x in centred_positions(left, right, NODE_LINE, NODE_PITCH):
        line = db.Box(x - NODE_LINE // 2, low.bottom, x + NODE_LINE // 2, high.top)
        half.add(layers.METAL3, line)
        for strap in (low, high):
            via_array(half, layers.VIA2, line & strap)
        probes.setdefault("d1p", line)
    if "d1p" not in probes:
        raise ValueError("no room for a cascode node line between the rows")

    # output
    # A Metal3 plate over the whole drain strap, with Via2 along its length, carries the
    # drain current to the top edge.
    top = upper_outer.top
    strap = upper_straps["dp"]
    output = db.Box(strap.left, strap.bottom, strap.right, top)
    half.add(layers.METAL3, output)
    via_array(half, layers.VIA2, strap)

    # input
    # A Metal2 strap over the whole gate rail, with Via1 along its length, so that no gate
    # is fed through a single via.
    rail = lower.rails["gp"]
    half.add(layers.METAL2, rail)
    via_row(half, layers.VIA1, rail)
    x = grid(rail.center().x)
    input_line = db.Box(x - INPUT_LINE // 2, bottom, x + INPUT_LINE // 2, rail.top)
    half.add(layers.METAL2, input_line)

    # cascode gate, out to both cell edges
    rail = shifted(upper.rails["vg2"], 0, upper_dy)
    gate_line = db.Box(left_edge, rail.bottom, 0, rail.top)
    half.add(layers.METAL2, gate_line)
    via_row(half, layers.VIA1, db.Box(rail.left, rail.bottom, METAL_OVER_VIA - VIA_SPACE // 2, rail.top))

    half.mirrored_into(shapes)
    probes = {"d1p": ("Metal3", probes["d1p"]), "d1n": ("Metal3", mirrored(probes["d1p"]))}
    pins = {
        "dp": [("Metal3", db.Box(output.left, top - PIN, output.right, top))],
        "gp": [("Metal2", db.Box(input_line.left, bottom, input_line.right, bottom + PIN))],
        "vg2": [("Metal2", db.Box(left_edge, gate_line.bottom, left_edge + PIN, gate_line.top))],
        "vss": [("Metal3", db.Box(tab.left, bottom, 0, bottom + PIN))],
    }
    for net, partner in (("dp", "dn"), ("gp", "gn"), ("vg2", "vg2")):
        mirror = [(metal, mirrored(box)) for metal, box in pins[net]]
        pins[partner] = pins[net] + mirror if partner == net else mirror
    pins["vss"] = [(metal, box + mirrored(box)) for metal, box in pins["vss"]]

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
    conductors = lower.column_conductors("cs") + upper.column_conductors("cas")
    return Built(layout, cell, lower_fingers + upper_fingers, placed, probe_boxes, separations, conductors)
