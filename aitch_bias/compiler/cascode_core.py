"""The differential cascode core: common-source pair under the cascode pair, each in its own ring,
side B the mirror image of side A."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from . import layers
from .current import Row as CurrentRow
from .devices import PairSpec, pair_fingers
from .current import Conductor
from .tiler import (ACTIV_OVER_CONT, CONT, CONT_SPACE, CONT_TO_GATE, METAL1_ENDCAP, METAL_OVER_VIA, RAIL_HEIGHT, RAIL_TOP,
                    RING_WIDTH, STRAP_SPACE, VIA, VIA_SPACE, NetMetal, Row, Shapes, centred_positions, cut_box,
                    cut_span, grid, guard_ring, mirrored, via_array)

PORTS = ["gp", "gn", "vg2", "dp", "dn", "vss"]
PROBES = ["d1p", "d1n"]

INPUT_LINE = 600
PIN = 500

# FINGER METAL
# Drawn for the design current of the cell's [layout] (tiler.NetMetal): Metal2 carries 2 mA/um,
# Metal1 1 mA/um, a contact 0.3 mA and a Via1 or Via2 0.4 mA (SG13G2 Process Specification,
# section 2.15); the current density check judges the drawing at the currents it finds.
METAL2_MA_PER_UM = 2.0
METAL1_MA_PER_UM = 1.0
CONTACT_MA = 0.3
VIA_MA = 0.4
NARROW_STRIP = 210        # Metal2 over one Via1 column
STRIP = 610               # Metal2 over two Via1 columns
CASCODE_STRIPS = (STRIP, 700, 800)   # cascode strips where d1 and dp run side by side, narrowest first
CASCODE_EXITS = (800, 1000)          # a cascode strip past the other net's strips, clear of its Metal1
REACH_MIN = 0.55          # least reach of the cascode strips, which sets where d1 and dp overlap
EXTRA_CONTACTS = 2        # contact columns beyond the least that the cascode row may take
DESIGN_SHARE = 1.0        # of its limit that a column's conductor may carry at the design current
LOWER_FLOOR = RAIL_TOP + STRAP_SPACE   # lowest Metal2 over the common-source row, clear of its gate strap
RAIL_LEAD = 1000          # cascode gate rail beyond its outer finger, for the Via1 to its lead
STRIP_GAP_TO_LEAD = 200   # from the outer finger to the end of that lead
BUS_CLEARANCE = 1000     # from the top of the drain columns' Metal1 to the drain bus, away from the d1 columns
BUS_HEIGHT = 900          # of the drain bus, two rows of Via2 to the output plate


def contact_rows(finger_um):
    return centred_positions(ACTIV_OVER_CONT, grid(1000 * finger_um) - ACTIV_OVER_CONT, CONT, CONT + CONT_SPACE)


def via_rows(finger_um, floor=None):
    """Via1 rows that a strip over the whole Metal1 of a column holds, as tiler.Row draws them."""
    rows = contact_rows(finger_um)
    bottom = rows[0] - CONT // 2 - METAL1_ENDCAP
    top = rows[-1] + CONT // 2 + METAL1_ENDCAP
    if floor is not None:
        bottom = max(bottom, floor)
    return len(centred_positions(bottom + METAL_OVER_VIA, top - METAL_OVER_VIA, VIA, VIA + VIA_SPACE))


def contact_columns(pair, column_ma):
    """The least contact columns across a column that carry its current."""
    rows = len(contact_rows(pair.finger_um))
    return max(1, math.ceil(column_ma / (CONTACT_MA * rows)))


def design_shares(conductors, finger_ma):
    """Share of its limit that each conductor of a row's columns carries at `finger_ma` a finger."""
    limits = {"Cont": CONTACT_MA, "Via1": VIA_MA, "Via2": VIA_MA, "Metal1": METAL1_MA_PER_UM,
              "Metal2": METAL2_MA_PER_UM}
    return [sum(fingers for _, fingers in conductor.shares) * finger_ma / (limits[conductor.layer] * conductor.size)
            for conductor in conductors]


def lifted_vias(row, name):
    """Via2 over the columns of a row's lifted net, as conductors, each with the fingers of its column."""
    served = row.column_fingers()
    return [Conductor(f"{name} column {index} ({row.columns[index].net}), Via2 to the source sheet", "Via2",
                      len(cuts), ((name, served[index]),))
            for index, cuts in sorted(row.column_via2.items())]


def first_row(fingers, candidates, finger_ma, name):
    """The first (metal, contacts, row) of `candidates` that draws and keeps every conductor of its
    columns within DESIGN_SHARE of its limit at `finger_ma` a finger."""
    for metal, contacts in candidates:
        try:
            row = Row(fingers, metal, thick_oxide=name == "cas", contacts=contacts, shared="source",
                      floor=LOWER_FLOOR if name == "cs" else None)
        except ValueError:
            continue
        conductors = row.column_conductors(name) + lifted_vias(row, name)
        if max(design_shares(conductors, finger_ma)) <= DESIGN_SHARE + 1e-9:
            return metal, contacts
    return None


def finger_metal(core):
    """Metal of each row's nets and the contact columns, for the design current of the cell: the
    first candidate in order of preference that carries it."""
    if core.drain_ma_per_um is None:
        raise ValueError(f"{core.cell}: the design file gives no [layout] drain_ma_per_um to draw the finger metal for")
    source, upper = core.common_source, core.cascode
    lower_pair, upper_pair = pair_specs(core)

    # Common-source row: vss leaves upward through Via2 along its strips, which need carry
    # nothing along the finger, on one Via1 column where that is enough; the drain strips take
    # the rest of the pitch, since the whole column current runs up them to the top. Where the
    # current allows, the drain column's end at the gate rail is thin, to keep gp from d1.
    finger_ma = core.drain_ma_per_um * source.finger_um
    column = 2 * finger_ma
    least = contact_columns(source, column)

    def lower_candidate(contacts, thin, vias):
        # the drain strips fill the pitch that the source strips leave, and carry at least the column
        source_strip = NARROW_STRIP if vias == 1 else STRIP
        pitch = grid(1000 * source.length_um) + 2 * CONT_TO_GATE + cut_span(contacts, CONT, CONT_SPACE)
        drain_strip = max(STRIP, grid(1000 * column / METAL2_MA_PER_UM), 2 * (pitch - STRAP_SPACE) - source_strip)
        return ({"vss": NetMetal("bottom", source_strip, vias, lifted=True),
                 "d1p": NetMetal("top", drain_strip, 2, thin_end=thin)}, contacts)

    candidates = [lower_candidate(contacts, thin, vias) for contacts in range(least, least + EXTRA_CONTACTS + 1)
                  for thin in (True, False) for vias in (1, 2)]
    found = first_row(pair_fingers(lower_pair), candidates, finger_ma, "cs")
    if not found:
        raise ValueError(f"{core.cell}: no strips of the common-source row carry {column:.3g} mA a column")
    lower_metal, lower_contacts = found

    # Cascode row: narrow strips before wide ones and short reaches before long ones, so that d1
    # and dp run side by side as little and as far apart as the current allows; a wider column,
    # with more contact columns, only where nothing else serves.
    finger_ma = core.drain_ma_per_um * source.width_um / upper.width_um * upper.finger_um
    column = 2 * finger_ma
    least = contact_columns(upper, column)
    candidates = [({"d1p": NetMetal("bottom", narrow, 2, reach=step / 100, exit_width=exit_strip),
                    "dp": NetMetal("top", narrow, 2, reach=step / 100, exit_width=exit_strip)}, contacts)
                  for contacts in range(max(least, 2), max(least, 2) + EXTRA_CONTACTS + 1)
                  for narrow in CASCODE_STRIPS for exit_strip in CASCODE_EXITS
                  for step in range(round(100 * REACH_MIN), 101)]
    found = first_row(pair_fingers(upper_pair), candidates, finger_ma, "cas")
    if not found:
        raise ValueError(f"{core.cell}: no strips of the cascode row carry {column:.3g} mA a column")
    upper_metal, upper_contacts = found
    return lower_metal, lower_contacts, upper_metal, upper_contacts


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


def bus_conductors(lower, upper, sheet, node, output_vias, output):
    """Via2 and plates beyond the finger strips, each with the current of every finger it serves."""
    conductors = lifted_vias(lower, "cs")
    lower_side, upper_side = len(lower.side_a), len(upper.side_a)
    conductors += [
        Conductor("source sheet, Metal3, to the bottom edge", "Metal3", sheet.width() / 1000, (("cs", lower_side),)),
        Conductor("cascode node plate, Metal2", "Metal2", node.width() / 1000, (("cs", lower_side),)),
        Conductor("drain bus, Via2 to the output plate", "Via2", output_vias, (("cas", upper_side),)),
        Conductor("output plate, Metal3, to the top edge", "Metal3", output.width() / 1000, (("cas", upper_side),)),
    ]
    return conductors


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
    # The common-source sources leave the row downward and its drains upward; the cascode
    # node leaves the cascode row downward and the drains upward, so that d1 and dp share
    # only the middle of the cascode fingers, where their strips overlap.
    lower_metal, lower_contacts, upper_metal, upper_contacts = finger_metal(design)
    # Below the common-source row lies the Metal2 strap over its gate rail (LOWER_FLOOR).
    lower = Row(lower_fingers, lower_metal, thick_oxide=False, contacts=lower_contacts, shared="source",
                floor=LOWER_FLOOR)
    upper = Row(upper_fingers, upper_metal, thick_oxide=True, contacts=upper_contacts, shared="source",
                rail_lead=RAIL_LEAD)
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
    # The common-source sources leave their strips through Via2 to a Metal3 sheet, which runs
    # from edge to edge and ties the rings at both cell edges, so that no current needs to pass
    # along a thin ring side.
    left_edge = min(lower_outer.left, upper_outer.left)
    right_edge = max(lower_outer.right, upper_outer.right)
    low, high = lower.strip_spans["vss"]
    for side_left, side_right in ((lower_outer.left, lower_inner.left), (lower_inner.right, lower_outer.right)):
        tie = db.Box(side_left, low, side_right, high)
        shapes.add(layers.METAL2, tie)
        via_array(shapes, layers.VIA1, tie)
        via_array(shapes, layers.VIA2, tie)

    # SIDE A ROUTING
    # Drawn left of the centre line and mirrored, so that side B carries the same wiring.
    half = Shapes()
    probes = {}
    bottom = lower_outer.bottom
    top = upper_outer.top

    # vss
    # The Metal3 sheet covers the source strips and the gate rail, down to the bottom edge. The
    # only vss pin sits on the centre line, so that the extracted port is as far from one
    # side's sources as from the other's.
    sheet = db.Box(left_edge, bottom, 0, high)
    half.add(layers.METAL3, sheet)

    # cascode node
    # The drain plate of the common-source row runs on up, over the shared ring side and the
    # cascode gate rail, to meet the cascode node strips, which run down to it.
    lower_plate = lower.exit_metal["d1p"]
    node_top = upper_dy + RAIL_TOP - RAIL_HEIGHT - STRAP_SPACE
    node_left = min([lower_plate.left] + [strip.left for strip in upper.exit_boxes["d1p"]])
    node = db.Box(node_left, lower_plate.bottom, lower_plate.right, node_top)
    half.add(layers.METAL2, node)
    for strip in upper.exit_boxes["d1p"]:
        strip = shifted(strip, 0, upper_dy)
        half.add(layers.METAL2, db.Box(strip.left, node_top - 10, strip.right, strip.bottom + 10))
    probes["d1p"] = node

    # output
    # The drain strips run up past their Metal1 to a Metal2 bus; a Metal3 plate over the bus,
    # with Via2 along its length, carries the drain current to the top edge.
    strips = [shifted(strip, 0, upper_dy) for strip in upper.exit_boxes["dp"]]
    bus_bottom = upper_dy + upper.metal_top + BUS_CLEARANCE
    bus = db.Box(min(strip.left for strip in strips), bus_bottom, -(STRAP_SPACE // 2), bus_bottom + BUS_HEIGHT)
    half.add(layers.METAL2, bus)
    for strip in strips:
        half.add(layers.METAL2, db.Box(strip.left, strip.top - 10, strip.right, bus.bottom + 10))
    top = max(top, bus.top)
    output = db.Box(bus.left, bus.bottom, bus.right, top)
    half.add(layers.METAL3, output)
    output_vias = via_array(half, layers.VIA2, bus)

    # input
    # A Metal2 strap over the whole gate rail, with Via1 along its length, so that no gate
    # is fed through a single via.
    rail = lower.rails["gp"]
    half.add(layers.METAL2, rail)
    via_row(half, layers.VIA1, rail)
    x = grid(rail.center().x)
    input_line = db.Box(x - INPUT_LINE // 2, bottom, x + INPUT_LINE // 2, rail.top)
    half.add(layers.METAL2, input_line)

    # cascode gate
    # The gate rail is Metal1 under the cascode node; it leaves at its outer end through Via1 to
    # a Metal2 lead out to the cell edge.
    rail = shifted(upper.rails["vg2"], 0, upper_dy)
    lead = db.Box(left_edge, rail.bottom, rail.left + RAIL_LEAD - STRIP_GAP_TO_LEAD, rail.top)
    half.add(layers.METAL2, lead)
    via_row(half, layers.VIA1, db.Box(rail.left, rail.bottom, lead.right, rail.top))

    half.mirrored_into(shapes)
    probes = {"d1p": ("Metal2", probes["d1p"]), "d1n": ("Metal2", mirrored(probes["d1p"]))}
    pins = {
        "dp": [("Metal3", db.Box(output.left, top - PIN, output.right, top))],
        "gp": [("Metal2", db.Box(input_line.left, bottom, input_line.right, bottom + PIN))],
        "vg2": [("Metal2", db.Box(left_edge, lead.bottom, left_edge + PIN, lead.top))],
        "vss": [("Metal3", db.Box(lower_inner.left, bottom, 0, bottom + PIN))],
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
    conductors += bus_conductors(lower, upper, sheet, node, output_vias, output)
    return Built(layout, cell, lower_fingers + upper_fingers, placed, probe_boxes, separations, conductors)
