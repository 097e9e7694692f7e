"""Unit-finger rows, mirrored pairs and guard rings, drawn to the SG13G2 layout rules."""

from dataclasses import dataclass, field

import klayout.db as db

from . import layers
from .current import Conductor, lateral_fraction

# RULE VALUES (nm)
CONT = 160
CONT_SPACE = 180
CONT_PITCH = CONT + CONT_SPACE
ACTIV_OVER_CONT = 70          # Cnt.c
CONT_TO_GATE = 110            # Cnt.f
POLY_OVER_CONT = 70           # Cnt.d
GATE_ENDCAP = 180             # Gat.c
METAL1_ENDCAP = 50            # M1.c1
VIA = 190
VIA_SPACE = 220
VIA_ARRAY_PITCH = VIA + 290   # V1.b1 and V2.b1 spacing, kept for every array
METAL_OVER_VIA = 50           # endcap rule on Metal1, Metal2 and Metal3
ACTIV_SPACE = 240             # Act.b is 210
PSD_OVER_ACTIV = 30           # pSD.c1
TGO_OVER_GATE = 400           # TGO.a 270 and TGO.c 340
RING_CLEARANCE = 400
RING_CLEARANCE_TGO = 300      # TGO.b is 270
STRAP_SPACE = 240             # M2.e
MIN_STRAP = 400

END_DIFFUSION = ACTIV_OVER_CONT + CONT + CONT_TO_GATE
SHARED_DIFFUSION = 2 * CONT_TO_GATE + CONT
COLUMN_WIDTH = VIA + 20       # Metal1 over a contact column, wide enough for Via1
WIDE_COLUMN = 2 * VIA + VIA_SPACE + 20     # two contact columns under two Via1 columns
CONT_OFFSET = (CONT + CONT_SPACE) // 2     # of each contact column from the centre of a wide column
VIA_OFFSET = (VIA + VIA_SPACE) // 2
HEAD = CONT + 2 * POLY_OVER_CONT

# Gate rails under the active: a contacted poly bar with a Metal1 rail over it
RAIL_HEIGHT = CONT + 2 * METAL1_ENDCAP
RAIL_TOP = -200


def grid(value):
    return int(round(value / 5.0)) * 5


def nm(um):
    return grid(um * 1000.0)


@dataclass
class Shapes:
    """Boxes by layer, merged on output."""

    boxes: dict = field(default_factory=dict)

    def add(self, layer, box):
        self.boxes.setdefault(layer, []).append(box)

    def region(self, layer):
        region = db.Region()
        for box in self.boxes.get(layer, []):
            region.insert(box)
        return region

    def merge_into(self, other, shift=db.Vector(0, 0)):
        for layer, boxes in self.boxes.items():
            for box in boxes:
                other.add(layer, box.moved(shift))

    def mirrored_into(self, other):
        """Add these shapes and their mirror image about x = 0."""
        for layer, boxes in self.boxes.items():
            for box in boxes:
                other.add(layer, box)
                other.add(layer, mirrored(box))

    def bbox(self, only=None):
        box = db.Box()
        for layer, boxes in self.boxes.items():
            if only and layer not in only:
                continue
            for item in boxes:
                box += item if isinstance(item, db.Box) else item.bbox()
        return box


def mirrored(box):
    """Mirror image about the centre line x = 0."""
    return box.transformed(db.Trans(db.Trans.M90))


def centred_positions(start, stop, size, pitch):
    """Centres of as many cuts of `size` at `pitch` as fit in [start, stop], centred."""
    room = stop - start
    if room < size:
        return []
    count = (room - size) // pitch + 1
    used = (count - 1) * pitch + size
    first = start + (room - used) // 2 + size // 2
    return [grid(first + index * pitch) for index in range(count)]


def cut_box(x, y, size):
    half = size // 2
    return db.Box(x - half, y - half, x + half, y + half)


def via_array(shapes, layer, box):
    """Fill a metal overlap with vias, kept clear of its edges by the endcap rule."""
    inner = box.enlarged(-METAL_OVER_VIA, -METAL_OVER_VIA)
    xs = centred_positions(inner.left, inner.right, VIA, VIA_ARRAY_PITCH)
    ys = centred_positions(inner.bottom, inner.top, VIA, VIA_ARRAY_PITCH)
    if not xs or not ys:
        raise ValueError(f"no room for a via in {box}")
    for x in xs:
        for y in ys:
            shapes.add(layer, cut_box(x, y, VIA))


@dataclass
class Column:
    x: int
    net: str
    dummy: bool
    wide: bool = False

    @property
    def metal_width(self):
        return WIDE_COLUMN if self.wide else COLUMN_WIDTH

    @property
    def contact_xs(self):
        return [self.x - CONT_OFFSET, self.x + CONT_OFFSET] if self.wide else [self.x]

    @property
    def via_xs(self):
        return [self.x - VIA_OFFSET, self.x + VIA_OFFSET] if self.wide else [self.x]


@dataclass
class Gate:
    x: int               # left edge
    length: int
    finger: object


class Row:
    """One differential pair in a row: side A left of the centre line x = 0, side B its mirror image.

    Only the left half is placed and drawn. The right half is its mirror image with every
    net of side A renamed to the matching net of side B, so the two halves carry the same
    wiring by construction. A strap level names either one net that both halves share
    (drawn across the centre line) or a pair (net of A, net of B), drawn as two half straps.
    """

    def __init__(self, fingers, strap_levels, thick_oxide, shared="source", shields=(), wide=(), shares=None):
        self.fingers = fingers
        self.wide = tuple(wide)
        self.shares = shares or [1] * len(strap_levels)
        if len(self.shares) != len(strap_levels):
            raise ValueError(f"{len(self.shares)} strap shares for {len(strap_levels)} strap levels")
        self.side_a = [finger for finger in fingers if finger.role == "A"]
        side_b = [finger for finger in fingers if finger.role == "B"]
        if not self.side_a or len(self.side_a) != len(side_b):
            raise ValueError("a mirrored row needs the same count of fingers on both sides")
        self.thick_oxide = thick_oxide
        self.width = nm(fingers[0].width_um)
        self.shared = shared
        self.shields = tuple(shields)
        a, b = self.side_a[0], side_b[0]
        self.partner = {a.gate: b.gate, a.drain: b.drain, a.source: b.source}
        self.common = {net for net in (a.drain, a.source) if self.partner[net] == net}

        self.half = Shapes()
        self.columns = []
        self.gates = []
        self.islands = []
        self.half_straps = {}
        self.half_rails = {}
        self.half_dummy_bars = []
        self._place()
        self._draw_diffusion()
        self._draw_gates()
        self._draw_straps(strap_levels)
        if thick_oxide:
            extent = self.half.bbox(only=(layers.ACTIV, layers.GATPOLY))
            self.half.add(layers.THICKGATEOX, extent.enlarged(TGO_OVER_GATE, TGO_OVER_GATE))

        # MIRROR
        self.shapes = Shapes()
        self.half.mirrored_into(self.shapes)
        self.straps = self._both(self.half_straps)
        self.rails = self._both(self.half_rails)
        self.dummy_bars = self.half_dummy_bars + [mirrored(bar) for bar in self.half_dummy_bars]

    def _both(self, half):
        """Boxes of the left half by net, with the mirror image under the partner net."""
        found = {}
        for net, box in half.items():
            partner = self.partner.get(net, net)
            if partner == net:
                found[net] = box + mirrored(box)
            else:
                found[net] = box
                found[partner] = mirrored(box)
        return found

    # PLACEMENT
    def _column_nets(self):
        """Nets of the columns of side A from the centre line outward."""
        finger = self.side_a[0]
        count = len(self.side_a) + 1
        if self.common:
            centre = next(iter(self.common))
            other = finger.drain if centre == finger.source else finger.source
            return [centre if index % 2 == 0 else other for index in range(count)]
        # No node in common: the diffusion breaks at the centre line, and the shared
        # node takes the inner columns, each of which serves two fingers.
        inner = finger.source if self.shared == "source" else finger.drain
        outer = finger.drain if inner == finger.source else finger.source
        return [outer if index % 2 == 0 else inner for index in range(count)]

    def _place(self):
        x = 0

        # dummy island
        dummy = self.fingers[0]
        island = {"start": x, "dummy": True}
        self.columns.append(Column(x + ACTIV_OVER_CONT + CONT // 2, dummy.source, True))
        x += END_DIFFUSION
        length = nm(dummy.length_um)
        self.gates.append(Gate(x, length, dummy))
        x += length
        self.columns.append(Column(x + CONT_TO_GATE + CONT // 2, dummy.drain, True))
        island["stop"] = x + END_DIFFUSION
        self.islands.append(island)
        x = island["stop"] + ACTIV_SPACE

        # side A, outer finger first
        # A wide column holds two contact columns, to lower the resistance of a node that
        # carries the current of two fingers (the common source).
        nets = list(reversed(self._column_nets()))
        island = {"start": x, "dummy": False}
        contacts = lambda net: 2 * CONT + CONT_SPACE if net in self.wide else CONT
        self.columns.append(Column(x + ACTIV_OVER_CONT + contacts(nets[0]) // 2, nets[0], False,
                                   nets[0] in self.wide))
        x += ACTIV_OVER_CONT + contacts(nets[0]) + CONT_TO_GATE
        for index, finger in enumerate(reversed(self.side_a)):
            net = nets[index + 1]
            length = nm(finger.length_um)
            self.gates.append(Gate(x, length, finger))
            x += length
            self.columns.append(Column(x + CONT_TO_GATE + contacts(net) // 2, net, False, net in self.wide))
            x += 2 * CONT_TO_GATE + contacts(net)
        last = self.columns[-1]
        if self.common:
            centre = last.x
            island["stop"] = last.x
        else:
            island["stop"] = last.x + contacts(last.net) // 2 + ACTIV_OVER_CONT
            centre = island["stop"] + ACTIV_SPACE // 2
        self.islands.append(island)

        # centre line to x = 0
        for column in self.columns:
            column.x -= centre
        for gate in self.gates:
            gate.x -= centre
        for island in self.islands:
            island["start"] -= centre
            island["stop"] -= centre

    # ACTIVE AND CONTACT COLUMNS
    def _draw_diffusion(self):
        for island in self.islands:
            self.half.add(layers.ACTIV, db.Box(island["start"], 0, island["stop"], self.width))
        ys = centred_positions(ACTIV_OVER_CONT, self.width - ACTIV_OVER_CONT, CONT, CONT_PITCH)
        if not ys:
            raise ValueError("finger too narrow for a contact")
        self.contact_ys = ys
        self.metal_bottom = ys[0] - CONT // 2 - METAL1_ENDCAP
        self.metal_top = ys[-1] + CONT // 2 + METAL1_ENDCAP
        for column in self.columns:
            for x in column.contact_xs:
                for y in ys:
                    self.half.add(layers.CONT, cut_box(x, y, CONT))
            top = self.metal_top
            if column.dummy:
                top = self.width + GATE_ENDCAP + HEAD // 2 + RAIL_HEIGHT // 2
            half_width = column.metal_width // 2
            self.half.add(layers.METAL1, db.Box(column.x - half_width, self.metal_bottom,
                                                column.x + half_width, top))

    # GATES
    def _draw_gates(self):
        real = [gate for gate in self.gates if not gate.finger.dummy]
        for gate in self.gates:
            if gate.finger.dummy:
                self._draw_dummy_gate(gate)

        # A poly bar under the fingers of side A, contacted along its length. A gate net
        # that both sides share runs on across the centre line.
        net = real[0].finger.gate
        shared = self.partner[net] == net
        top = self.width + GATE_ENDCAP
        right = 0 if shared else real[-1].x + real[-1].length
        bar = db.Box(real[0].x, -GATE_ENDCAP - HEAD, right, -GATE_ENDCAP)
        self.half.add(layers.GATPOLY, bar)
        for gate in real:
            self.half.add(layers.GATPOLY, db.Box(gate.x, -GATE_ENDCAP, gate.x + gate.length, top))
        y = bar.center().y
        stop = -(CONT_SPACE // 2) if shared else bar.right - POLY_OVER_CONT
        for x in centred_positions(bar.left + POLY_OVER_CONT, stop, CONT, CONT_PITCH):
            self.half.add(layers.CONT, cut_box(x, y, CONT))
        rail = db.Box(bar.left, y - RAIL_HEIGHT // 2, bar.right, y + RAIL_HEIGHT // 2)
        self.half.add(layers.METAL1, rail)
        self.half_rails[net] = rail

    def _draw_dummy_gate(self, gate):
        centre = gate.x + gate.length // 2
        head_width = max(HEAD, gate.length)
        head_bottom = self.width + GATE_ENDCAP
        self.half.add(layers.GATPOLY, db.Box(gate.x, -GATE_ENDCAP, gate.x + gate.length, head_bottom))
        self.half.add(layers.GATPOLY, db.Box(centre - head_width // 2, head_bottom,
                                             centre + head_width // 2, head_bottom + HEAD))
        y = head_bottom + HEAD // 2
        self.half.add(layers.CONT, cut_box(centre, y, CONT))
        left = [c for c in self.columns if c.dummy and c.x < centre][-1]
        right = [c for c in self.columns if c.dummy and c.x > centre][0]
        bar = db.Box(left.x - COLUMN_WIDTH // 2, y - RAIL_HEIGHT // 2,
                     right.x + COLUMN_WIDTH // 2, y + RAIL_HEIGHT // 2)
        self.half.add(layers.METAL1, bar)
        self.half_dummy_bars.append(bar)

    # METAL2 STRAPS
    def _draw_straps(self, levels):
        level_nets = [level[0] if isinstance(level, tuple) else level for level in levels]
        real_nets = {column.net for column in self.columns if not column.dummy}
        if set(level_nets) - set(self.shields) != real_nets or len(set(level_nets)) != len(level_nets):
            raise ValueError(f"strap levels {levels} do not match the diffusion nets {sorted(real_nets)}")
        for level in levels:
            if isinstance(level, tuple) and self.partner.get(level[0]) != level[1]:
                raise ValueError(f"strap level {level} does not pair a net of side A with its mirror")
        count = len(levels)

        # Lowest strap clear of the Metal2 that leaves a gate rail
        base = max(self.metal_bottom, RAIL_TOP + STRAP_SPACE + 10)
        room = self.metal_top - base - (count - 1) * STRAP_SPACE
        heights = [grid(room * share / sum(self.shares) - 2.5) for share in self.shares]

        # Narrow fingers: the straps run on above the active, and the contact
        # columns climb to reach them. The gate rails below stay clear.
        if min(heights) < MIN_STRAP:
            heights = [MIN_STRAP * share // min(self.shares) for share in self.shares]
            top = base + sum(heights) + (count - 1) * STRAP_SPACE
            for column in self.columns:
                if not column.dummy:
                    half_width = column.metal_width // 2
                    self.half.add(layers.METAL1, db.Box(column.x - half_width, self.metal_top,
                                                        column.x + half_width, top))
        left = self.islands[1]["start"]
        bottom = base
        for index, net in enumerate(level_nets):
            right = -(STRAP_SPACE // 2) if isinstance(levels[index], tuple) else 0
            strap = db.Box(left, bottom, right, bottom + heights[index])
            self.half.add(layers.METAL2, strap)
            self.half_straps[net] = strap
            bottom = strap.top + STRAP_SPACE
        self.column_vias = {}
        for index, column in enumerate(self.columns):
            if column.dummy:
                continue
            strap = self.half_straps[column.net]
            inner = db.Box(column.x, strap.bottom, column.x, strap.top).enlarged(0, -METAL_OVER_VIA)
            for y in centred_positions(inner.bottom, inner.top, VIA, VIA + VIA_SPACE):
                for x in column.via_xs:
                    self.half.add(layers.VIA1, cut_box(x, y, VIA))
                    self.column_vias.setdefault(index, []).append((x, y))

    # CURRENT
    def column_fingers(self):
        """Real fingers whose current each column of the left half carries, by column index; a
        column on the centre line carries a finger of each side."""
        served = {}
        for gate in self.gates:
            if gate.finger.dummy:
                continue
            left = max((i for i, c in enumerate(self.columns) if c.x < gate.x), key=lambda i: self.columns[i].x)
            right = min((i for i, c in enumerate(self.columns) if c.x > gate.x), key=lambda i: self.columns[i].x)
            for index in (left, right):
                served[index] = served.get(index, 0) + 1
        # The right half is not placed, so the finger of side B beside the centre column is added.
        for index, column in enumerate(self.columns):
            if column.x == 0 and index in served:
                served[index] += 1
        return served

    def column_conductors(self, row):
        """Contacts, Metal1 and Via1 of every column of the left half that carries current."""
        conductors = []
        for index, fingers in sorted(self.column_fingers().items()):
            column = self.columns[index]
            where = f"{row} column {index} ({column.net})"
            contacts = len(column.contact_xs) * len(self.contact_ys)
            vias = self.column_vias.get(index, [])
            conductors.append(Conductor(f"{where}, contacts", "Cont", contacts, ((row, fingers),)))
            if not vias:
                raise ValueError(f"{where} has no Via1")
            conductors.append(Conductor(f"{where}, Via1", "Via1", len(vias), ((row, fingers),)))
            contact_ys = [y for y in self.contact_ys for _ in column.contact_xs]
            fraction = lateral_fraction(contact_ys, [y for _, y in vias])
            conductors.append(Conductor(f"{where}, Metal1 column", "Metal1", column.metal_width / 1000,
                                        ((row, fingers * fraction),)))
        return conductors

    @property
    def centroid_separation(self):
        """Distance between the gate centroids of side A and side B."""
        real = [gate for gate in self.gates if not gate.finger.dummy]
        centroid = sum(gate.x + gate.length / 2 for gate in real) / len(real)
        return 2 * abs(centroid)

    @property
    def span(self):
        return self.islands[0]["start"], -self.islands[0]["start"]

    def ring_box(self):
        """Inner edge of the guard ring."""
        extent = self.shapes.bbox(only=(layers.ACTIV, layers.GATPOLY, layers.METAL1, layers.CONT))
        inner = extent.enlarged(RING_CLEARANCE, RING_CLEARANCE)
        if self.thick_oxide:
            oxide = self.shapes.bbox(only=(layers.THICKGATEOX,))
            inner += oxide.enlarged(RING_CLEARANCE_TGO, RING_CLEARANCE_TGO)
        return inner


# GUARD RINGS
RING_WIDTH = CONT + 2 * ACTIV_OVER_CONT


def guard_ring(shapes, inner, skip_sides=()):
    """A closed ring of substrate ties (Activ, pSD, Cont, Metal1) around `inner`."""
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    ring = db.Region(outer) - db.Region(inner)
    for polygon in ring.each():
        shapes.boxes.setdefault(layers.ACTIV, []).append(polygon)
        shapes.boxes.setdefault(layers.METAL1, []).append(polygon)
    implant = db.Region(outer.enlarged(PSD_OVER_ACTIV, PSD_OVER_ACTIV)) - \
        db.Region(inner.enlarged(-PSD_OVER_ACTIV, -PSD_OVER_ACTIV))
    for polygon in implant.each():
        shapes.boxes.setdefault(layers.PSD, []).append(polygon)

    middle = RING_WIDTH // 2
    along = (outer.left + ACTIV_OVER_CONT, outer.right - ACTIV_OVER_CONT)
    sides = {
        "bottom": [(x, outer.bottom + middle) for x in
                   centred_positions(*along, CONT, CONT_PITCH)],
        "top": [(x, outer.top - middle) for x in
                centred_positions(*along, CONT, CONT_PITCH)],
        "left": [(outer.left + middle, y) for y in
                 centred_positions(inner.bottom + CONT_SPACE, inner.top - CONT_SPACE, CONT, CONT_PITCH)],
        "right": [(outer.right - middle, y) for y in
                  centred_positions(inner.bottom + CONT_SPACE, inner.top - CONT_SPACE, CONT, CONT_PITCH)],
    }
    for side, points in sides.items():
        if side in skip_sides:
            continue
        for x, y in points:
            shapes.add(layers.CONT, cut_box(x, y, CONT))
    return outer
