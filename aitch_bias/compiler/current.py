"""Conductors on the device branches of a drawn cell, and the finger currents each one carries."""

from dataclasses import dataclass

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
CUTS = ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")


@dataclass(frozen=True)
class Conductor:
    name: str            # where it lies, for the report
    layer: str           # one of METALS or CUTS
    size: float          # metal: um across the current; cut layer: cuts in the array
    shares: tuple        # ((row, fingers), ...): the largest finger current of the row, times fingers

    def __post_init__(self):
        if self.layer not in METALS + CUTS:
            raise ValueError(f"{self.name}: unknown layer {self.layer}")
        if not self.size > 0:
            raise ValueError(f"{self.name}: size {self.size} must be above 0")
        if self.layer in CUTS and self.size != int(self.size):
            raise ValueError(f"{self.name}: {self.size} is no whole count of {self.layer} cuts")


@dataclass(frozen=True)
class Row:
    """A pair as the check finds it in an extracted netlist."""
    name: str            # "cs" or "cas"
    model: str
    gates: tuple         # gate nets of its real fingers
    fingers: int         # real fingers over both sides


def lateral_fraction(sources, sinks):
    """Largest current along a line, as a fraction of the whole, where the current enters at the
    `sources` and leaves at the `sinks`. Each is a list of positions, taking equal shares, or of
    (position, weight) pairs. A source and a sink at one position pass their current straight
    through."""
    def weighted(points):
        pairs = [point if isinstance(point, tuple) else (point, 1.0) for point in points]
        total = sum(weight for _, weight in pairs)
        if not pairs or not total > 0:
            raise ValueError("a line needs at least one place where current enters and one where it leaves")
        return [(position, weight / total) for position, weight in pairs]

    events = {}
    for position, share in weighted(sources):
        events[position] = events.get(position, 0.0) + share
    for position, share in weighted(sinks):
        events[position] = events.get(position, 0.0) - share
    running, largest = 0.0, 0.0
    for position in sorted(events):
        running += events[position]
        largest = max(largest, abs(running))
    return largest
