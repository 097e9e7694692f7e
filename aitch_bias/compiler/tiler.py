"""Unit-finger rows, mirrored pairs and guard rings, drawn to the SG13G2 layout rules."""

from dataclasses import dataclass, field

import klayout.db as db

from . import layers
from .current import Conductor, column_ladder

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
    return len(xs) * len(ys)


@dataclass(frozen=True)
class NetMetal:
    """How the Metal2 of one diffusion net of a row carries the net's current out of the row."""
    exit: str                # "top" or "bottom": the side of the row it leaves by
    width: int               # nm of Metal2 over each of its columns, beside the other net's metal
    via_columns: int         # Via1 across each of its columns
    reach: float = 1.0       # share of the column's Metal1 its strips cover, from the exit side
    exit_width: int = 0      # nm of each strip beyond the other net's strips; 0 merges them into a plate
    lifted: bool = False     # leaves through Via2 along its strips to a Metal3 sheet that the caller draws
    thin_end: bool = False   # the contact row at the far end from the exit holds one contact, under
                             # narrow Metal1 and no Metal2, to keep the column's end from the gate rail


def cut_span(count, size, space):
    return count * size + (count - 1) * space


@dataclass
class Column:
    x: int
    net: str
    dummy: bool
    contacts: int = 1        # contact columns across it
    vias: int = 1            # Via1 columns across it

    @property
    def metal_width(self):
        # Metal1 covers its contacts (M1.c is 0) and its vias with V1.c on both sides
        return max(cut_span(self.contacts, CONT, CONT_SPACE), cut_span(self.vias, VIA, VIA_SPACE) + 20)

    @property
    def contact_xs(self):
        return [self.x - (self.contacts - 1) * CONT_PITCH // 2 + i * CONT_PITCH for i in range(self.contacts)]

    @property
    def via_xs(self):
        pitch = VIA + VIA_SPACE
        return [self.x - (self.vias - 1) * pitch // 2 + i * pitch for i in range(self.vias)]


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

    def __init__(self, fingers, metal, thick_oxide, contacts=2, shared="source", floor=None, rail_lead=0):
        self.fingers = fingers
        self.metal = dict(metal)         # diffusion net of side A -> NetMetal
        self.contacts = contacts         # contact columns across every real column
        self.floor = floor               # lowest Metal2 of the row's strips, or None for no bound
        self.rail_lead = rail_lead       # nm of gate rail beyond the outer finger, for a via to leave by
        self.side_a = [finger for finger in fingers if finger.role == "A"]
        side_b = [finger for finger in fingers if finger.role == "B"]
        if not self.side_a or len(self.side_a) != len(side_b):
            raise ValueError("a mirrored row needs the same count of fingers on both sides")
        self.thick_oxide = thick_oxide
        self.width = nm(fingers[0].width_um)
        self.shared = shared
        a, b = self.side_a[0], side_b[0]
        self.partner = {a.gate: b.gate, a.drain: b.drain, a.source: b.source}
        self.common = {net for net in (a.drain, a.source) if self.partner[net] == net}

        self.half = Shapes()
        self.columns = []
        self.gates = []
        self.islands = []
        self.half_rails = {}
        self.half_dummy_bars = []
        self._place()
        self._draw_diffusion()
        self._draw_gates()
        self._draw_strips()
        if thick_oxide:
            extent = self.half.bbox(only=(layers.ACTIV, layers.GATPOLY))
            self.half.add(layers.THICKGATEOX, extent.enlarged(TGO_OVER_GATE, TGO_OVER_GATE))

        # MIRROR
        self.shapes = Shapes()
        self.half.mirrored_into(self.shapes)
        self.exit_metal = self._both(self.exit_boxes)
        self.rails = self._both(self.half_rails)
        self.dummy_bars = self.half_dummy_bars + [mirrored(bar) for bar in self.half_dummy_bars]

    def _both(self, half):
        """Boxes of the left half by net, with the mirror image under the partner net; a list of
        boxes stays a list."""
        found = {}
        for net, item in half.items():
            mirror = [mirrored(box) for box in item] if isinstance(item, list) else mirrored(item)
            partner = self.partner.get(net, net)
            if partner == net:
                found[net] = item + mirror
            else:
                found[net] = item
                found[partner] = mirror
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
        # A real column holds `contacts` contact columns, since one contact column cannot carry
        # the current of two fingers at the top of the bias grid (0.3 mA a contact, section 2.15
        # of the SG13G2 Process Specification), and a wider column leaves room for wider strips.
        nets = list(reversed(self._column_nets()))
        if set(nets) != set(self.metal):
            raise ValueError(f"the metal of nets {sorted(self.metal)} does not match the diffusion nets {sorted(set(nets))}")
        island = {"start": x, "dummy": False}
        contacts = cut_span(self.contacts, CONT, CONT_SPACE)

        def column(x, net):
            return Column(x, net, False, self.contacts, self.metal[net].via_columns)

        self.columns.append(column(x + ACTIV_OVER_CONT + contacts // 2, nets[0]))
        x += ACTIV_OVER_CONT + contacts + CONT_TO_GATE
        for index, finger in enumerate(reversed(self.side_a)):
            net = nets[index + 1]
            length = nm(finger.length_um)
            self.gates.append(Gate(x, length, finger))
            x += length
            self.columns.append(column(x + CONT_TO_GATE + contacts // 2, net))
            x += 2 * CONT_TO_GATE + contacts
        last = self.columns[-1]
        if self.common:
            centre = last.x
            island["stop"] = last.x
        else:
            island["stop"] = last.x + contacts // 2 + ACTIV_OVER_CONT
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
            thin = not column.dummy and self.metal[column.net].thin_end
            far = ys[0] if thin and self.metal[column.net].exit == "top" else ys[-1]
            column.rows = []                 # (height, contacts) of every contact row
            for y in ys:
                xs = [column.x] if thin and y == far else column.contact_xs
                column.rows.append((y, len(xs)))
                for x in xs:
                    self.half.add(layers.CONT, cut_box(x, y, CONT))
            top = self.metal_top
            if column.dummy:
                top = self.width + GATE_ENDCAP + HEAD // 2 + RAIL_HEIGHT // 2
            if thin:
                if len(ys) < 3:
                    raise ValueError("a thin column end needs three contact rows or more")
                # the narrow end reaches to where the next row's contacts take the full width
                if far == ys[0]:
                    step = ys[1] - CONT // 2 - METAL1_ENDCAP
                    column.metal1 = [(self.metal_bottom, step, COLUMN_WIDTH), (step, top, column.metal_width)]
                else:
                    step = ys[-2] + CONT // 2 + METAL1_ENDCAP
                    column.metal1 = [(self.metal_bottom, step, column.metal_width), (step, top, COLUMN_WIDTH)]
            else:
                column.metal1 = [(self.metal_bottom, top, column.metal_width)]
            for bottom, upper, width in column.metal1:
                self.half.add(layers.METAL1, db.Box(column.x - width // 2, bottom, column.x + width // 2, upper))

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
        bar = db.Box(real[0].x - self.rail_lead, -GATE_ENDCAP - HEAD, right, -GATE_ENDCAP)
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

    # METAL2 STRIPS
    def _draw_strips(self):
        """Metal2 over every column of a net, from the side the net leaves by, over `reach` of the
        column (NetMetal).

        The one net leaves the row at the top and the other at the bottom, so that the Metal2 of
        the two nets runs side by side only where their strips overlap. Via1 fills every column
        under its own Metal2, and the Metal1 of the column carries the current of the rest of
        the finger to it. Past the other net's strips a strip widens to its exit width, or, with
        no exit width, the strips of a net merge into one plate across its half of the row; it
        runs on past its Metal1 where that is needed for the room. A lifted net leaves instead
        through Via2 along its strips to a Metal3 sheet that the caller draws over them.
        """
        metal = self.metal
        if sorted(spec.exit for spec in metal.values()) != ["bottom", "top"]:
            raise ValueError(f"one net must leave at the top and the other at the bottom: {metal}")
        for net, spec in metal.items():
            if not 0.5 <= spec.reach <= 1:
                raise ValueError(f"net {net}: a strip reach of {spec.reach} must lie between half the column "
                                 f"and the whole of it")
            if spec.width < VIA + 10 + (spec.via_columns - 1) * (VIA + VIA_SPACE):
                raise ValueError(f"net {net}: strips {spec.width} nm wide cannot hold {spec.via_columns} Via1 across")
        bottom, top = self.metal_bottom, self.metal_top
        spans = {}
        for net, spec in metal.items():
            run = grid(spec.reach * (top - bottom))
            least = bottom if self.floor is None else max(bottom, self.floor)
            most = top
            if spec.thin_end:
                # no Metal2 over the narrow end of the column
                ends = [column.metal1 for column in self.columns if column.net == net and not column.dummy][0]
                least, most = (max(least, ends[0][1]), most) if spec.exit == "top" else (least, ends[-1][0])
            if spec.exit == "top":
                spans[net] = (max(top - run, least), top)
            else:
                spans[net] = (least, min(bottom + run, most))
        overlap = (max(low for low, _ in spans.values()), min(high for _, high in spans.values()))

        real = [column for column in self.columns if not column.dummy]
        pitch = min(b.x - a.x for a, b in zip(real, real[1:]))
        for a, b in zip(real, real[1:]):
            if b.x - a.x - (metal[a.net].width + metal[b.net].width) // 2 < STRAP_SPACE:
                raise ValueError(f"columns {b.x - a.x} nm apart leave less than {STRAP_SPACE} nm between the "
                                 f"strips of {a.net} and {b.net}")
        left = self.islands[1]["start"]
        self.strip_spans = {}        # net -> (low, high) of its Metal2 in the row
        self.exit_boxes = {}         # net -> Metal2 of side A where it meets its bus: a plate or strips
        self.column_vias = {}        # column index -> Via1 (x, y)
        self.column_via2 = {}        # column index -> Via2 (x, y) of a lifted net
        self.column_strips = {}      # column index -> [(box of a piece of its strip, width that carries current)]
        for net, spec in metal.items():
            low, high = spans[net]
            # The narrow part runs on past the other net's strips by the Metal2 spacing.
            if spec.lifted:
                beside, beyond = (low, high), None
            elif overlap[0] >= overlap[1]:
                beside, beyond = None, (low, high)
            elif spec.exit == "top":
                beside = (low, overlap[1] + STRAP_SPACE)
                beyond = (beside[1], max(high, beside[1] + MIN_STRAP))
            else:
                beside = (overlap[0] - STRAP_SPACE, high)
                beyond = (min(low, beside[0] - MIN_STRAP), beside[0])
            if beyond:
                if self.floor is not None and beyond[0] < self.floor:
                    raise ValueError(f"net {net}: no room for its strips above the gate rail")
                low, high = min(low, beyond[0]), max(high, beyond[1])
            self.strip_spans[net] = (low, high)
            paired = self.partner.get(net, net) != net
            right = -(STRAP_SPACE // 2) if paired else 0
            plate = db.Box(left, beyond[0], right, beyond[1]) if beyond and not spec.exit_width else None
            if plate:
                self.half.add(layers.METAL2, plate)
            ends = []
            for index, column in enumerate(self.columns):
                if column.dummy or column.net != net:
                    continue
                pieces = []
                if beside:
                    box = db.Box(column.x - spec.width // 2, beside[0], column.x + spec.width // 2, beside[1])
                    self.half.add(layers.METAL2, box)
                    pieces.append((box, spec.width))
                    end = box
                if plate:
                    # a column's share of the plate: the width between its neighbours of the same net
                    pieces.append((db.Box(column.x - pitch, beyond[0], column.x + pitch, beyond[1]), 2 * pitch))
                elif beyond:
                    box = db.Box(column.x - spec.exit_width // 2, beyond[0], column.x + spec.exit_width // 2, beyond[1])
                    if box.right > right:
                        box = db.Box(box.left, box.bottom, right, box.top)
                    self.half.add(layers.METAL2, box)
                    pieces.append((box, box.width()))
                    end = box
                ends.append(end)
                self.column_strips[index] = pieces

                # Via1 where the column's Metal1 lies under its own Metal2, packed toward the middle of
                # the finger, so that the Metal1 carries the current of the rest of it the shortest way
                pack = None if spec.reach == 1 else ("low" if spec.exit == "top" else "high")
                rows = self._cut_rows(max(low, bottom), min(high, top), pack)
                if not rows:
                    raise ValueError(f"column {index} ({net}) has no room for Via1 under its strip")
                for y in rows:
                    for x in column.via_xs:
                        self.half.add(layers.VIA1, cut_box(x, y, VIA))
                        self.column_vias.setdefault(index, []).append((x, y))
                if spec.lifted:
                    for y in self._cut_rows(low, high):
                        for x in column.via_xs:
                            self.half.add(layers.VIA2, cut_box(x, y, VIA))
                            self.column_via2.setdefault(index, []).append((x, y))
            self.exit_boxes[net] = plate if plate else ends

    @staticmethod
    def _cut_rows(low, high, pack=None):
        """Heights of the via rows between `low` and `high`, clear of both by the endcap rule, centred,
        or packed against the `pack` end ("low" or "high"). The columns of a strip are at most three
        across, so V1.b1 and V2.b1 never apply."""
        rows = centred_positions(low + METAL_OVER_VIA, high - METAL_OVER_VIA, VIA, VIA + VIA_SPACE)
        if rows and pack == "high":
            rows = [y + (high - METAL_OVER_VIA - VIA // 2 - rows[-1]) for y in rows]
        elif rows and pack == "low":
            rows = [y - (rows[0] - low - METAL_OVER_VIA - VIA // 2) for y in rows]
        return rows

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
        """Contacts, Via1, the Metal1 of the column and its Metal2 strip, for every column of the left
        half that carries current. The shares along Metal1 and Metal2 come from a ladder of the two
        metals and the vias between them (current.column_ladder)."""
        conductors = []
        for index, fingers in sorted(self.column_fingers().items()):
            column = self.columns[index]
            where = f"{row} column {index} ({column.net})"
            contacts = sum(count for _, count in column.rows)
            vias = self.column_vias.get(index, [])
            if not vias:
                raise ValueError(f"{where} has no Via1")
            conductors.append(Conductor(f"{where}, contacts", "Cont", contacts, ((row, fingers),)))
            conductors.append(Conductor(f"{where}, Via1", "Via1", len(vias), ((row, fingers),)))
            pieces = [(box.bottom, box.top, width) for box, width in self.column_strips[index]]
            via_rows = sorted({y for _, y in vias})
            if self.metal[column.net].lifted:
                sinks = sorted({y for _, y in self.column_via2[index]})
                ladder = column_ladder(column.rows, via_rows, len(column.via_xs), column.metal1, pieces,
                                       sinks=sinks, sink_cuts=len(column.via_xs))
            else:
                low, high = self.strip_spans[column.net]
                exit_y = high if self.metal[column.net].exit == "top" else low
                ladder = column_ladder(column.rows, via_rows, len(column.via_xs), column.metal1, pieces,
                                       exit_y=exit_y)
            width, fraction = ladder.metal1
            conductors.append(Conductor(f"{where}, Metal1 column", "Metal1", width / 1000,
                                        ((row, fingers * fraction),)))
            width, fraction = ladder.metal2
            conductors.append(Conductor(f"{where}, Metal2 strip", "Metal2", width / 1000,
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
