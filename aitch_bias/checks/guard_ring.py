import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from aitch_bias.compiler import layers

VSS = "vss"
MAX_TIE_REACH = 6.0  # um, LU.d1
REACH_STEP = 0.5  # um
MIN_SIDE = 1.0  # um


class CheckError(Exception):
    """The layout cannot be checked."""


@dataclass
class Device:
    kind: str
    gate: db.Region
    x: float
    y: float
    faults: list[str] = field(default_factory=list)

    def __str__(self):
        return f"{self.kind} MOS gate at ({self.x:.3f}, {self.y:.3f}) um"


@dataclass
class Ring:
    area: db.Region
    holes: list[db.Region]
    contacts: db.Region
    metal1: db.Region


# LAYOUT ACCESS

def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no GDS file {path}")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read GDS {path}: {error}") from error

    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise CheckError(f"no cell {cell_name} in {path}")
        return layout, top

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"{path} needs exactly one top cell (found: {names}), choose one with --cell")
    return layout, tops[0]


def shapes(top, layer, box=None):
    index = top.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    if box is None:
        return db.Region(top.begin_shapes_rec(index))
    return db.Region(top.begin_shapes_rec_touching(index, box))


def labels(top, layer):
    index = top.layout().find_layer(*layer)
    if index is None:
        return db.Texts()
    return db.Texts(top.begin_shapes_rec(index))


def um(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f})"


# DEVICES AND RINGS

def find_devices(top):
    activ = shapes(top, layers.ACTIV)
    thick_oxide = shapes(top, layers.THICKGATEOX)
    dbu = top.layout().dbu

    # Keep a gate that is only partly under pSD to avoid hiding a drawing fault.
    gates = (shapes(top, layers.GATPOLY) & activ).not_inside(shapes(top, layers.PSD))

    devices = []
    for polygon in gates.each_merged():
        gate = db.Region(polygon)
        kind = "lv" if gate.inside(thick_oxide).is_empty() else "hv"
        centre = polygon.bbox().center()
        devices.append(Device(kind, gate, round(centre.x * dbu, 3), round(centre.y * dbu, 3)))
    return sorted(devices, key=lambda device: (device.x, device.y, device.kind))


def find_rings(top):
    tie = (shapes(top, layers.ACTIV) & shapes(top, layers.PSD)) - shapes(top, layers.NWELL)

    # Fetch Cont and Metal1 near each ring only, to keep large arrays fast.
    rings = []
    for polygon in tie.each_merged():
        if polygon.holes() == 0:
            continue
        area = db.Region(polygon)
        metal1 = shapes(top, layers.METAL1, polygon.bbox())
        contacts = shapes(top, layers.CONT, polygon.bbox()).inside(area).inside(metal1)
        if contacts.is_empty():
            continue
        holes = [db.Region(hole) for hole in area.holes().each()]
        rings.append(Ring(area, holes, contacts, metal1))
    return rings


# NETS

class Nets:
    def __init__(self, top, metal1):
        self.metal1 = metal1
        self.extractor = db.LayoutToNetlist(top.name, top.layout().dbu)

        stack = [metal1]
        for layer in (layers.VIA1, layers.METAL2, layers.VIA2, layers.METAL3):
            stack.append(shapes(top, layer))
        for number, region in enumerate(stack):
            self.extractor.register(region, f"conductor{number}")
            self.extractor.connect(region)
        for lower, upper in zip(stack, stack[1:]):
            self.extractor.connect(lower, upper)

        # Texts on the pin layers name nets as well as those on the text layers.
        texts = []
        for metal, (_, pin, text) in zip(stack[::2], layers.METALS.values()):
            names = labels(top, pin) + labels(top, text)
            self.extractor.register(names, f"labels{len(texts)}")
            self.extractor.connect(metal, names)
            texts.append(names)

        # The extractor refers to the registered collections, so they must live as long as it does.
        self.registered = stack + texts

        self.extractor.extract_netlist()

    def names_at(self, point):
        net = self.extractor.probe_net(self.metal1, point)
        if net is None or not net.name:
            return set()
        return set(net.name.split(","))


# RING FAULTS

def metal1_faults(ring, hole):
    covered = ring.metal1 & ring.area
    if hole.inside(covered.holes()).is_empty():
        return ["Metal1 over the tie ring is open, so the tie line is cut"]
    return []


def reach_faults(ring, dbu):
    # Grow the contacts in short steps inside the tie only, so that reach is
    # measured along the ring and never across the hole.
    reached = ring.contacts
    for _ in range(math.ceil(MAX_TIE_REACH / REACH_STEP)):
        reached = reached.sized(round(REACH_STEP / dbu)) & ring.area

    faults = []
    for polygon in (ring.area - reached).each_merged():
        faults.append(f"tie Activ around {um(polygon.bbox().center(), dbu)} um is more than "
                      f"{MAX_TIE_REACH:.1f} um from a contact (LU.d1)")
    return faults


def side_faults(ring, hole, dbu):
    # Edges shorter than MIN_SIDE are jogs of the ring, not sides.
    box = ring.area.bbox()
    depth = max(box.width(), box.height())
    faults = []
    for edge in hole.edges().each():
        if edge.length() * dbu < MIN_SIDE:
            continue
        side = (db.Edges(edge).extended_out(depth) & ring.area).interacting(db.Edges(edge))
        if side.interacting(ring.contacts).is_empty():
            faults.append(f"side of the tie ring from {um(edge.p1, dbu)} to {um(edge.p2, dbu)} um "
                          f"has no contact")
    return faults


def net_faults(ring, nets, dbu):
    faults = []
    for polygon in ring.metal1.interacting(ring.contacts).each_merged():
        contact = next(ring.contacts.interacting(db.Region(polygon)).each()).bbox().center()
        names = nets.names_at(contact)
        if names == {VSS}:
            continue
        if not names:
            faults.append(f"tie ring Metal1 at {um(contact, dbu)} um is on an unlabelled net, not {VSS}")
        else:
            faults.append(f"tie ring Metal1 at {um(contact, dbu)} um is on net {','.join(sorted(names))}, "
                          f"not {VSS}")
    return list(dict.fromkeys(faults))


# CHECK

def check(path, cell_name=None):
    layout, top = load(path, cell_name)
    dbu = layout.dbu

    devices = find_devices(top)
    if not devices:
        raise CheckError(f"no MOS device in cell {top.name} of {path}")

    rings = find_rings(top)
    nets = Nets(top, shapes(top, layers.METAL1))

    ring_faults = {}
    hole_faults = {}
    for device in devices:
        enclosing = []
        for ring_index, ring in enumerate(rings):
            for hole_index, hole in enumerate(ring.holes):
                if not device.gate.bbox().inside(hole.bbox()):
                    continue
                if not device.gate.inside(hole).is_empty():
                    enclosing.append((hole.area(), ring_index, hole_index))

        if not enclosing:
            device.faults = ["no closed ring of contacted substrate tie Activ around it"]
            continue

        # Any good ring will do; otherwise blame the innermost one.
        candidates = []
        for _, ring_index, hole_index in sorted(enclosing):
            ring = rings[ring_index]
            hole = ring.holes[hole_index]
            if ring_index not in ring_faults:
                ring_faults[ring_index] = reach_faults(ring, dbu) + net_faults(ring, nets, dbu)
            if (ring_index, hole_index) not in hole_faults:
                hole_faults[ring_index, hole_index] = (metal1_faults(ring, hole)
                                                       + side_faults(ring, hole, dbu))
            candidates.append(hole_faults[ring_index, hole_index] + ring_faults[ring_index])

        device.faults = [] if [] in candidates else candidates[0]

    return devices


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aitch_bias.checks.guard_ring",
                                     description="Check that every MOS gate sits inside a closed "
                                                 "substrate tie ring on vss.")
    parser.add_argument("gds", help="GDS file of the block")
    parser.add_argument("--cell", help="top cell to check (default: the only top cell)")
    parser.add_argument("-v", "--verbose", action="store_true", help="also list the devices that pass")
    arguments = parser.parse_args(argv)

    try:
        devices = check(arguments.gds, arguments.cell)
    except CheckError as error:
        print(f"GUARD RING ERROR: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"GUARD RING ERROR: check could not run: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    failed = [device for device in devices if device.faults]
    for device in devices:
        for fault in device.faults:
            print(f"FAIL {device}: {fault}")
        if arguments.verbose and not device.faults:
            print(f"ok   {device}")

    if failed:
        print(f"GUARD RING FAIL: {len(failed)} device(s) without a closed vss ring")
        return 1
    print("GUARD RING PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
