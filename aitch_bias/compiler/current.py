"""Conductors on the device branches of a drawn cell, and the finger currents each one carries."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Conductor:
    name: str            # where it lies, for the report
    layer: str           # a metal or cut layer of the kit, such as Metal1 or Via1
    size: float          # metal: um across the current; cut layer: cuts in the array
    shares: tuple        # ((row, fingers), ...): the largest finger current of the row, times fingers


@dataclass(frozen=True)
class Row:
    """A pair as the check finds it in an extracted netlist."""
    name: str            # "cs" or "cas"
    model: str
    gates: tuple         # gate nets of its real fingers
    fingers: int         # real fingers over both sides


def lateral_fraction(sources, sinks):
    """Largest current along a line, as a fraction of the whole, where equal shares enter at the
    `sources` positions and leave at the `sinks` positions. A source and a sink at one position
    pass their current straight through."""
    if not sources or not sinks:
        raise ValueError("a line needs at least one place where current enters and one where it leaves")
    events = {}
    for position in sources:
        events[position] = events.get(position, 0.0) + 1 / len(sources)
    for position in sinks:
        events[position] = events.get(position, 0.0) - 1 / len(sinks)
    running, largest = 0.0, 0.0
    for position in sorted(events):
        running += events[position]
        largest = max(largest, abs(running))
    return largest
