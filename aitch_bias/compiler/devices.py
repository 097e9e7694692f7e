"""The device list that both the tiler and the netlister read."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Finger:
    name: str            # instance name in the schematic
    model: str           # kit subcircuit
    role: str            # "A", "B" or "dummy"
    gate: str
    drain: str
    source: str
    bulk: str
    width_um: float
    length_um: float

    @property
    def dummy(self):
        return self.role == "dummy"


@dataclass(frozen=True)
class PairSpec:
    name: str            # pair prefix, such as "cs"
    model: str
    fingers: int         # per side
    finger_um: float
    length_um: float
    a: dict              # {"gate", "drain", "source"} of side A
    b: dict
    bulk: str = "vss"
    shared: str = "source"   # node kept in shared diffusion where a choice exists


def abba_order(fingers):
    """Common-centroid order of 2*fingers unit fingers of two devices."""
    if fingers < 2 or fingers % 2:
        raise ValueError(f"an ABBA pair needs an even count of fingers a side, not {fingers}")
    return ["A", "B", "B", "A"] * (fingers // 2)


def pair_fingers(spec):
    """Fingers in placement order, left to right, with a dummy at each end."""
    count = {"A": 0, "B": 0}
    sides = {"A": spec.a, "B": spec.b}
    suffix = {"A": "p", "B": "n"}
    placed = []

    def dummy(index):
        return Finger(f"x{spec.name}d{index}", spec.model, "dummy", spec.bulk, spec.bulk,
                      spec.bulk, spec.bulk, spec.finger_um, spec.length_um)

    placed.append(dummy(1))
    for role in abba_order(spec.fingers):
        count[role] += 1
        nets = sides[role]
        placed.append(Finger(f"x{spec.name}{suffix[role]}{count[role]}", spec.model, role,
                             nets["gate"], nets["drain"], nets["source"], spec.bulk,
                             spec.finger_um, spec.length_um))
    placed.append(dummy(2))
    return placed
