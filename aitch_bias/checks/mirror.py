import argparse
import math
import sys
from dataclasses import dataclass, field

import klayout.db as db

from aitch_bias.checks.guard_ring import CheckError, labels, load, shapes
from aitch_bias.compiler import layers

DEFAULT_PAIRS = "gp:gn,dp:dn,d1p:d1n"
AREA_TOLERANCE = 0.01  # of the larger area
MAX_PLACES = 4  # unmatched shapes named per fault
TEXT_DATATYPE = 25

ROUTING = {
    "Metal1": layers.METAL1,
    "Via1": layers.VIA1,
    "Metal2": layers.METAL2,
    "Via2": layers.VIA2,
    "Metal3": layers.METAL3,
}
FRONT_END = {
    "Activ": layers.ACTIV,
    "GatPoly": layers.GATPOLY,
    "Cont": layers.CONT,
    "pSD": layers.PSD,
    "ThickGateOx": layers.THICKGATEOX,
    "Metal1.pin": layers.METAL1_PIN,
    "Metal2.pin": layers.METAL2_PIN,
    "Metal3.pin": layers.METAL3_PIN,
}
LAYERS = {**ROUTING, **FRONT_END}
TEXTS = {
    "Metal1": layers.METAL1_TEXT,
    "Metal2": layers.METAL2_TEXT,
    "Metal3": layers.METAL3_TEXT,
}


@dataclass
class Comparison:
    layer: str
    item: str  # "geometry" or "p:n"
    names: tuple[str, str]
    areas: tuple[float, float]  # um^2
    uncovered: float  # um^2
    faults: list[str] = field(default_factory=list)

    def __str__(self):
        (first, second), (first_area, second_area) = self.names, self.areas
        return (f"{self.layer:<8} {self.item:<10} {first} {first_area:.3f} um^2, "
                f"{second} {second_area:.3f} um^2, not covered {self.uncovered:.3f} um^2")


@dataclass
class Result:
    cell: str
    axis: float  # um
    comparisons: list[Comparison]
    faults: list[str]

    def all_faults(self):
        faults = [fault for comparison in self.comparisons for fault in comparison.faults]
        return faults + self.faults


# AREA RULE

def areas_agree(first, second, fraction=AREA_TOLERANCE):
    for value in (first, second, fraction):
        if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                or value < 0):
            raise ValueError(f"areas and fraction must be finite numbers not below zero, "
                             f"got {first!r}, {second!r}, {fraction!r}")
    return abs(first - second) <= fraction * max(first, second)


# PAIRS

def parse_pairs(text):
    pairs = []
    for item in text.split(","):
        names = [name.strip() for name in item.split(":")]
        if len(names) != 2 or not all(names):
            raise CheckError(f"--pairs item {item.strip()!r} is not of the form p:n")
        if names[0] == names[1]:
            raise CheckError(f"--pairs item {item.strip()!r} pairs a net with itself")
        pairs.append(tuple(names))

    seen = [name for pair in pairs for name in pair]
    if repeated := sorted({name for name in seen if seen.count(name) > 1}):
        raise CheckError(f"--pairs names {', '.join(repeated)} more than once")
    return pairs


# LAYOUT ACCESS

def doubled_axis(top):
    index = top.layout().find_layer(*layers.PR_BOUNDARY)
    boundary = db.Region() if index is None else db.Region(top.shapes(index))
    boundary.merge()
    if boundary.is_empty():
        raise CheckError(f"cell {top.name} has no PR boundary on {layer_name(layers.PR_BOUNDARY)}")
    if boundary.count() != 1:
        raise CheckError(f"PR boundary of cell {top.name} is in {boundary.count()} pieces")

    # Twice the axis is a whole number of database units, so the mirror stays on grid.
    box = boundary.bbox()
    return box.left + box.right


def layer_name(layer):
    return f"{layer[0]}/{layer[1]}"


def um2(area, dbu):
    return area * dbu * dbu


def places(region, dbu):
    polygons = sorted(region.each_merged(), key=lambda polygon: -polygon.area())
    named = [f"({polygon.bbox().center().x * dbu:.3f}, {polygon.bbox().center().y * dbu:.3f})"
             for polygon in polygons[:MAX_PLACES]]
    more = f" and {len(polygons) - MAX_PLACES} more" if len(polygons) > MAX_PLACES else ""
    return f"around {', '.join(named)} um{more}"


# GEOMETRY

def halves(region, axis2):
    # Scale by two so that an axis on a half unit still splits exactly.
    doubled = region.transformed(db.ICplxTrans(2.0))
    box = doubled.bbox()
    if box.empty():
        return 0, 0
    left = db.Box(min(box.left, axis2) - 1, box.bottom, axis2, box.top)
    right = db.Box(axis2, box.bottom, max(box.right, axis2) + 1, box.top)
    return (doubled & db.Region(left)).area() / 4, (doubled & db.Region(right)).area() / 4


def compare_geometry(name, region, flip, axis2, dbu):
    unmatched = region - region.transformed(flip)
    left, right = halves(region, axis2)
    comparison = Comparison(name, "geometry", ("left", "right"), (um2(left, dbu), um2(right, dbu)),
                            um2(unmatched.area(), dbu))
    if not unmatched.is_empty():
        comparison.faults.append(f"{name} geometry: {comparison.uncovered:.3f} um^2 has no mirror image, "
                                 f"{places(unmatched, dbu)}")
    return comparison


def other_layers(layout):
    """Drawn layers that the check does not name, leaving out text layers."""
    named = set(LAYERS.values()) | set(TEXTS.values())
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = (info.layer, info.datatype)
        if layer not in named and info.datatype != TEXT_DATATYPE:
            found.append(layer)
    return sorted(found)


# NETS

class Nets:
    def __init__(self, top):
        regions = {name: shapes(top, layer).merged() for name, layer in LAYERS.items()}
        self.regions = regions
        self.extractor = db.LayoutToNetlist(top.name, top.layout().dbu)

        stack = ["GatPoly", "Cont"] + list(ROUTING)
        for name in stack:
            self.extractor.register(regions[name], name)
            self.extractor.connect(regions[name])
        for lower, upper in zip(stack, stack[1:]):
            self.extractor.connect(regions[lower], regions[upper])

        self.texts = {}
        for metal, layer in TEXTS.items():
            texts = labels(top, layer)
            self.extractor.register(texts, f"{metal}.text")
            self.extractor.connect(regions[metal], texts)
            self.texts[metal] = texts

        self.extractor.extract_netlist()

        self.by_name = {}
        for circuit in self.extractor.netlist().each_circuit():
            for net in circuit.each_net():
                for name in net.name.split(",") if net.name else []:
                    self.by_name.setdefault(name, []).append(net)

    def label_names(self):
        return {text.string for texts in self.texts.values() for text in texts.each()}

    def stray_labels(self, dbu):
        stray = []
        for metal, texts in self.texts.items():
            for text in texts.not_interacting(self.regions[metal]).each():
                point = text.bbox().center()
                stray.append(f"label {text.string} at ({point.x * dbu:.3f}, {point.y * dbu:.3f}) um "
                             f"on {layer_name(TEXTS[metal])} does not land on {metal}")
        return stray

    def shorts(self, name):
        joined = set()
        for net in self.by_name.get(name, []):
            joined |= set(net.name.split(",")) - {name}
        return sorted(joined)

    def shapes(self, name, layer):
        region = db.Region()
        for net in self.by_name.get(name, []):
            region += self.extractor.shapes_of_net(net, self.regions[layer], True)
        return region.merged()


def compare_pair(layer, pair, nets, flip, dbu):
    first, second = pair
    first_shapes, second_shapes = nets.shapes(first, layer), nets.shapes(second, layer)
    first_area, second_area = first_shapes.area(), second_shapes.area()
    first_alone = first_shapes - second_shapes.transformed(flip)
    second_alone = second_shapes - first_shapes.transformed(flip)

    comparison = Comparison(layer, f"{first}:{second}", pair, (um2(first_area, dbu), um2(second_area, dbu)),
                            um2(first_alone.area() + second_alone.area(), dbu))
    prefix = f"{layer} {first}:{second}"
    if not areas_agree(first_area, second_area):
        apart = abs(first_area - second_area) / max(first_area, second_area)
        comparison.faults.append(f"{prefix}: areas {comparison.areas[0]:.3f} and {comparison.areas[1]:.3f} um^2 "
                                 f"are {apart:.1%} apart, more than {AREA_TOLERANCE:.0%}")
    for name, other, alone in ((first, second, first_alone), (second, first, second_alone)):
        if not alone.is_empty():
            comparison.faults.append(f"{prefix}: {um2(alone.area(), dbu):.3f} um^2 of {name} has no mirror "
                                     f"image in {other}, {places(alone, dbu)}")
    return comparison


# CHECK

def check(path, cell_name=None, pairs=DEFAULT_PAIRS):
    if isinstance(pairs, str):
        pairs = parse_pairs(pairs)
    layout, top = load(path, cell_name)
    dbu = layout.dbu
    axis2 = doubled_axis(top)
    flip = db.Trans(db.Trans.M90, db.Vector(axis2, 0))

    nets = Nets(top)
    if all(region.is_empty() for region in nets.regions.values()):
        raise CheckError(f"cell {top.name} has no shapes on any of "
                         f"{', '.join(layer_name(layer) for layer in LAYERS.values())}")

    if stray := nets.stray_labels(dbu):
        raise CheckError("; ".join(stray))
    known = nets.label_names()
    missing = [name for pair in pairs for name in pair if name not in known]
    if missing:
        raise CheckError(f"no label {', '.join(missing)} in cell {top.name} "
                         f"(text layers {', '.join(layer_name(layer) for layer in TEXTS.values())})")

    comparisons = []
    for name in LAYERS:
        comparisons.append(compare_geometry(name, nets.regions[name], flip, axis2, dbu))
        if name in ROUTING:
            comparisons += [compare_pair(name, pair, nets, flip, dbu) for pair in pairs]

    # Every other drawn layer, such as upper metals, markers and boundaries, by geometry alone
    for layer in other_layers(layout):
        region = shapes(top, layer).merged()
        if not region.is_empty():
            comparisons.append(compare_geometry(layer_name(layer), region, flip, axis2, dbu))

    faults = []
    for pair in pairs:
        for name in pair:
            if joined := nets.shorts(name):
                faults.append(f"{':'.join(pair)}: net {name} is shorted to {', '.join(joined)}")

    return Result(top.name, axis2 * dbu / 2, comparisons, faults)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aitch_bias.checks.mirror",
                                     description="Check that the two halves of a differential cell are "
                                                 "mirror images about the centre of its PR boundary.")
    parser.add_argument("gds", help="GDS file of the block")
    parser.add_argument("--cell", help="top cell to check (default: the only top cell)")
    parser.add_argument("--pairs", default=DEFAULT_PAIRS,
                        help=f"comma-separated net pairs p:n to compare (default: {DEFAULT_PAIRS})")
    arguments = parser.parse_args(argv)

    try:
        result = check(arguments.gds, arguments.cell, arguments.pairs)
    except CheckError as error:
        print(f"MIRROR ERROR: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"MIRROR ERROR: check could not run: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    print(f"cell {result.cell}, mirror axis x = {result.axis:.4f} um")
    for comparison in result.comparisons:
        print(comparison)
    faults = result.all_faults()
    for fault in faults:
        print(f"FAIL {fault}")
    print("MIRROR FAIL" if faults else "MIRROR PASS")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
