"""Conductors on the device branches of a drawn cell, and the finger currents each one carries."""

from dataclasses import dataclass

import numpy as np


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


# SHEET AND VIA RESISTANCE
# The kit's Magic extraction rules (ihp-sg13g2-extract.tech): typical and high-end corner,
# in ohms a square and ohms a cut. The share of a column's current that runs along its
# Metal1 depends on how the vias compare with the metals, so the ladder is solved at both.
CORNERS = {
    "typical": {"Metal1": 0.110, "Metal2": 0.088, "Via1": 9.0, "Via2": 9.0},
    "high": {"Metal1": 0.135, "Metal2": 0.103, "Via1": 20.0, "Via2": 20.0},
}


@dataclass(frozen=True)
class Ladder:
    metal1: tuple        # (width nm, fraction of the column current) of the Metal1 piece with the largest current per width
    metal2: tuple        # the same of the Metal2 strip


def column_ladder(contacts, vias, cuts, metal1, strip, exit_y=None, sinks=None, sink_cuts=None):
    """Currents along a column's Metal1 and its Metal2 strip, as fractions of the column current.

    `contacts` are the contact rows as (height nm, contacts in the row), each contact taking an
    equal share of the current from the diffusion; `vias` the heights of the Via1 rows, each of
    `cuts` cuts; `metal1` the pieces of the column's Metal1 and `strip` those of its Metal2, as
    (bottom, top, width nm). The current leaves either at `exit_y`, an end of the strip, or
    through Via2 rows of `sink_cuts` cuts at the heights `sinks` to a Metal3 sheet, which is
    taken as one node. The network is solved at the typical and the high-end resistances; each
    figure is the larger.
    """
    contacts, vias = sorted(contacts), sorted(vias)
    if not contacts or not vias or cuts < 1 or any(count < 1 for _, count in contacts):
        raise ValueError("a column needs contacts and Via1 rows")
    if (exit_y is None) == (sinks is None):
        raise ValueError("the current leaves either at the exit of the strip or through Via2 sinks, one of them")
    if sinks is not None and (not sinks or not sink_cuts or sink_cuts < 1):
        raise ValueError("Via2 sinks need rows and cuts")
    metal1, strip = sorted(metal1), sorted(strip)
    low, high = min(piece[0] for piece in metal1), max(piece[1] for piece in metal1)
    if any(not low <= y <= high for y in [y for y, _ in contacts] + vias):
        raise ValueError(f"contacts or vias lie outside the column's Metal1 from {low} to {high}")
    span = (min(piece[0] for piece in strip), max(piece[1] for piece in strip))
    leaving = [exit_y] if sinks is None else sorted(sinks)
    if any(not span[0] <= y <= span[1] for y in vias + leaving):
        raise ValueError(f"vias or exits lie outside the strip from {span[0]} to {span[1]}")
    if exit_y is not None and exit_y not in span:
        raise ValueError(f"the exit at {exit_y} is not an end of the strip from {span[0]} to {span[1]}")

    def width_at(pieces, y_low, y_high):
        middle = (y_low + y_high) / 2
        inside = [width for bottom, top, width in pieces if bottom <= middle <= top]
        if not inside:
            raise ValueError(f"a gap in the metal at {middle} nm")
        return max(inside)

    lower = sorted(set([y for y, _ in contacts] + vias + [edge for piece in metal1 for edge in piece[:2]]))
    lower = [y for y in lower if low <= y <= high]            # Metal1 nodes
    upper = sorted(set(vias + leaving + [edge for piece in strip for edge in piece[:2]]))
    upper = [y for y in upper if span[0] <= y <= span[1]]     # Metal2 nodes
    index_lower = {y: i for i, y in enumerate(lower)}
    index_upper = {y: len(lower) + i for i, y in enumerate(upper)}
    sheet = len(lower) + len(upper)                           # the Metal3 sheet, or the exit itself
    count = sheet + 1

    worst_m1, worst_m2 = (None, -1.0), (None, -1.0)
    for corner in CORNERS.values():
        conductance = np.zeros((count, count))
        edges = []                                            # (layer, a, b, ohms, width)

        def join(layer, a, b, ohms, width=None):
            g = 1.0 / ohms
            conductance[a, a] += g
            conductance[b, b] += g
            conductance[a, b] -= g
            conductance[b, a] -= g
            edges.append((layer, a, b, ohms, width))

        for y0, y1 in zip(lower, lower[1:]):
            width = width_at(metal1, y0, y1)
            join("Metal1", index_lower[y0], index_lower[y1], corner["Metal1"] * (y1 - y0) / width, width)
        for y0, y1 in zip(upper, upper[1:]):
            width = width_at(strip, y0, y1)
            join("Metal2", index_upper[y0], index_upper[y1], corner["Metal2"] * (y1 - y0) / width, width)
        for y in vias:
            join("Via1", index_lower[y], index_upper[y], corner["Via1"] / cuts)
        if sinks is None:
            join("exit", index_upper[exit_y], sheet, 1e-6)
        else:
            for y in sinks:
                join("Via2", index_upper[y], sheet, corner["Via2"] / sink_cuts)

        injected = np.zeros(count)
        total = sum(count_ for _, count_ in contacts)
        for y, count_ in contacts:
            injected[index_lower[y]] += count_ / total
        # The sheet is the reference: its row and column leave the system, which is then regular.
        keep = list(range(sheet))
        voltage = np.zeros(count)
        voltage[keep] = np.linalg.solve(conductance[np.ix_(keep, keep)], injected[keep])
        for layer, a, b, ohms, width in edges:
            current = abs(voltage[a] - voltage[b]) / ohms
            if layer == "Metal1" and current / width > worst_m1[1] / (worst_m1[0] or 1):
                worst_m1 = (width, current)
            elif layer == "Metal2" and current / width > worst_m2[1] / (worst_m2[0] or 1):
                worst_m2 = (width, current)
    return Ladder(worst_m1, worst_m2)
