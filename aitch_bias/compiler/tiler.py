"""Unit-finger rows, common-centroid pairs and guard rings, drawn to the SG13G2 layout rules."""

from dataclasses import dataclass, field

import klayout.db as db

from . import layers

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
HEAD = CONT + 2 * POLY_OVER_CONT

# Gate rails under the active: contacted poly heads in one or two rows
RAIL_HEIGHT = CONT + 2 * METAL1_ENDCAP
RAIL_ONE_TOP = -200
RAIL_TWO_TOP = RAIL_ONE_TOP - RAIL_HEIGHT - 180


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

    def bbox(self, only=None):
        box = db.Box()
        for layer, boxes in self.boxes.items():
            if only and layer not in only:
                continue
            for item in boxes:
                box += item if isinstance(item, db.Box) else item.bbox()
        return box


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


@dataclass
class Gate:
    x: int               # left edge
    length: int
    finger: object


class Row:
    """One common-centroid pair: fingers in one line, collected by Metal2 straps."""

    def __init__(self, fingers, strap_order, thick_oxide, shared="source", shields=()):
        self.fingers = fingers
        self.thick_oxide = thick_oxide
        self.width = nm(fingers[0].width_um)
        self.shapes = Shapes()
        self.columns = []
        self.gates = []
        self.islands = []
        self.straps = {}
        self.rails = {}
        self.dummy_bars = []
        self.shared = shared
        self.shields = tuple(shields)
        self._place()
        self._draw_diffusion()
        self._draw_gates()
        self._draw_straps(strap_order)
        if thick_oxide:
            extent = self.shapes.bbox(only=(layers.ACTIV, layers.GATPOLY))
            self.shapes.add(layers.THICKGATEOX, extent.enlarged(TGO_OVER_GATE, TGO_OVER_GATE))

    # PLACEMENT
    def _orient(self, finger, left, following):
        if left is not None:
            right = finger.source if left == finger.drain else finger.drain
            return left, right
        preferred = finger.source if self.shared == "source" else finger.drain
        other = finger.drain if preferred == finger.source else finger.source
        if following is not None:
            shareable = [net for net in (preferred, other) if net in (following.drain, following.source)]
            if shareable:
                right = shareable[0]
                return (other if right == preferred else preferred), right
        return other, preferred

    def _place(self):
        x = 0
        previous_right = None
        island = None
        for index, finger in enumerate(self.fingers):
            following = None
            if index + 1 < len(self.fingers) and not self.fingers[index + 1].dummy:
                following = self.fingers[index + 1]
            nets = (finger.drain, finger.source)
            share = (island is not None and not finger.dummy and previous_right in nets
                     and not island["dummy"])
            if not share:
                if island is not None:
                    island["stop"] = x + END_DIFFUSION
                    x = island["stop"] + ACTIV_SPACE
                left, right = (finger.source, finger.drain) if finger.dummy else \
                    self._orient(finger, None, following)
                island = {"start": x, "dummy": finger.dummy}
                self.islands.append(island)
                self.columns.append(Column(x + ACTIV_OVER_CONT + CONT // 2, left, finger.dummy))
                x += END_DIFFUSION
            else:
                left, right = self._orient(finger, previous_right, following)
                x += SHARED_DIFFUSION
            length = nm(finger.length_um)
            self.gates.append(Gate(x, length, finger))
            x += length
            self.columns.append(Column(x + CONT_TO_GATE + CONT // 2, right, finger.dummy))
            previous_right = right
        island["stop"] = x + END_DIFFUSION

    # ACTIVE AND CONTACT COLUMNS
    def _draw_diffusion(self):
        for island in self.islands:
            self.shapes.add(layers.ACTIV, db.Box(island["start"], 0, island["stop"], self.width))
        ys = centred_positions(ACTIV_OVER_CONT, self.width - ACTIV_OVER_CONT, CONT, CONT_PITCH)
        if not ys:
            raise ValueError("finger too narrow for a contact")
        self.metal_bottom = ys[0] - CONT // 2 - METAL1_ENDCAP
        self.metal_top = ys[-1] + CONT // 2 + METAL1_ENDCAP
        for column in self.columns:
            for y in ys:
                self.shapes.add(layers.CONT, cut_box(column.x, y, CONT))
            top = self.metal_top
            if column.dummy:
                top = self.width + GATE_ENDCAP + HEAD // 2 + RAIL_HEIGHT // 2
            self.shapes.add(layers.METAL1, db.Box(column.x - COLUMN_WIDTH // 2, self.metal_bottom,
                                                  column.x + COLUMN_WIDTH // 2, top))

    # GATES
    def _draw_gates(self):
        real = [gate for gate in self.gates if not gate.finger.dummy]
        nets = []
        for gate in real:
            if gate.finger.gate not in nets:
                nets.append(gate.finger.gate)
        top = self.width + GATE_ENDCAP

        for gate in self.gates:
            if gate.finger.dummy:
                self._draw_dummy_gate(gate)

        if len(nets) == 1:
            # One gate net: a poly bar under the fingers, contacted along its length
            bar = db.Box(real[0].x, -GATE_ENDCAP - HEAD, real[-1].x + real[-1].length, -GATE_ENDCAP)
            self.shapes.add(layers.GATPOLY, bar)
            for gate in real:
                self.shapes.add(layers.GATPOLY, db.Box(gate.x, -GATE_ENDCAP, gate.x + gate.length, top))
            y = bar.center().y
            for x in centred_positions(bar.left + POLY_OVER_CONT, bar.right - POLY_OVER_CONT,
                                       CONT, CONT_PITCH):
                self.shapes.add(layers.CONT, cut_box(x, y, CONT))
            rail = db.Box(bar.left, y - RAIL_HEIGHT // 2, bar.right, y + RAIL_HEIGHT // 2)
            self.shapes.add(layers.METAL1, rail)
            self.rails[nets[0]] = rail
            return

        # Two gate nets: side A contacted in the upper rail, side B in the lower
        for level, net in enumerate(nets):
            rail_top = RAIL_ONE_TOP if level == 0 else RAIL_TWO_TOP
            y = rail_top - RAIL_HEIGHT // 2
            mine = [gate for gate in real if gate.finger.gate == net]
            for gate in mine:
                centre = gate.x + gate.length // 2
                head_width = max(HEAD, gate.length)
                self.shapes.add(layers.GATPOLY, db.Box(gate.x, y, gate.x + gate.length, top))
                self.shapes.add(layers.GATPOLY, db.Box(centre - head_width // 2, y - HEAD // 2,
                                                       centre + head_width // 2, y + HEAD // 2))
                self.shapes.add(layers.CONT, cut_box(centre, y, CONT))
            left = mine[0].x + mine[0].length // 2 - HEAD // 2
            right = mine[-1].x + mine[-1].length // 2 + HEAD // 2
            rail = db.Box(left, rail_top - RAIL_HEIGHT, right, rail_top)
            self.shapes.add(layers.METAL1, rail)
            self.rails[net] = rail

    def _draw_dummy_gate(self, gate):
        centre = gate.x + gate.length // 2
        head_width = max(HEAD, gate.length)
        head_bottom = self.width + GATE_ENDCAP
        self.shapes.add(layers.GATPOLY, db.Box(gate.x, -GATE_ENDCAP, gate.x + gate.length, head_bottom))
        self.shapes.add(layers.GATPOLY, db.Box(centre - head_width // 2, head_bottom,
                                               centre + head_width // 2, head_bottom + HEAD))
        y = head_bottom + HEAD // 2
        self.shapes.add(layers.CONT, cut_box(centre, y, CONT))
        left = [c for c in self.columns if c.dummy and c.x < centre][-1]
        right = [c for c in self.columns if c.dummy and c.x > centre][0]
        bar = db.Box(left.x - COLUMN_WIDTH // 2, y - RAIL_HEIGHT // 2,
                     right.x + COLUMN_WIDTH // 2, y + RAIL_HEIGHT // 2)
        self.shapes.add(layers.METAL1, bar)
        self.dummy_bars.append(bar)

    # METAL2 STRAPS
    def _draw_straps(self, order):
        real_nets = {column.net for column in self.columns if not column.dummy}
        if set(order) - set(self.shields) != real_nets or len(set(order)) != len(order):
            raise ValueError(f"strap order {order} does not match the diffusion nets {sorted(real_nets)}")
        count = len(order)
        # Lowest strap clear of the Metal2 that leaves a gate rail
        base = max(self.metal_bottom, RAIL_ONE_TOP + STRAP_SPACE + 10)
        room = self.metal_top - base
        height = grid((room - (count - 1) * STRAP_SPACE) / count - 2.5)

        # Narrow fingers: the straps run on above the active, and the contact
        # columns climb to reach them. The gate rails below stay clear.
        if height < MIN_STRAP:
            height = MIN_STRAP
            top = base + count * height + (count - 1) * STRAP_SPACE
            for column in self.columns:
                if not column.dummy:
                    self.shapes.add(layers.METAL1, db.Box(column.x - COLUMN_WIDTH // 2, self.metal_top,
                                                          column.x + COLUMN_WIDTH // 2, top))
        real_islands = [island for island in self.islands if not island["dummy"]]
        left, right = real_islands[0]["start"], real_islands[-1]["stop"]
        for index, net in enumerate(order):
            bottom = base + index * (height + STRAP_SPACE)
            strap = db.Box(left, bottom, right, bottom + height)
            self.shapes.add(layers.METAL2, strap)
            self.straps[net] = strap
        for column in self.columns:
            if column.dummy:
                continue
            strap = self.straps[column.net]
            overlap = db.Box(column.x - COLUMN_WIDTH // 2, strap.bottom,
                             column.x + COLUMN_WIDTH // 2, strap.top)
            inner = overlap.enlarged(0, -METAL_OVER_VIA)
            for y in centred_positions(inner.bottom, inner.top, VIA, VIA + VIA_SPACE):
                self.shapes.add(layers.VIA1, cut_box(column.x, y, VIA))

    @property
    def span(self):
        return self.islands[0]["start"], self.islands[-1]["stop"]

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
