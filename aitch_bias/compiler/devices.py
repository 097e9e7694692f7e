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


def mirrored_order(fingers):
    """Sides of 2*fingers unit fingers, left to right: side A left of the centre line, B its mirror."""
    if fingers < 2 or fingers % 2:
        raise ValueError(f"a mirrored pair needs an even count of fingers a side, not {fingers}")
    return ["A"] * fingers + ["B"] * fingers


def pair_fingers(spec):
    """Fingers in placement order, left to right, with a dummy at each end.

    Side A is numbered from the centre line outward and side B likewise, so that
    finger pN of one side is the mirror image of finger nN of the other.
    """
    sides = {"A": spec.a, "B": spec.b}
    suffix = {"A": "p", "B": "n"}

    def dummy(index):
        return Finger(f"x{spec.name}d{index}", spec.model, "dummy", spec.bulk, spec.bulk,
                      spec.bulk, spec.bulk, spec.finger_um, spec.length_um)

    def finger(role, number):
        nets = sides[role]
        return Finger(f"x{spec.name}{suffix[role]}{number}", spec.model, role, nets["gate"], nets["drain"],
                      nets["source"], spec.bulk, spec.finger_um, spec.length_um)

    mirrored_order(spec.fingers)
    side_a = [finger("A", number) for number in range(spec.fingers, 0, -1)]
    side_b = [finger("B", number) for number in range(1, spec.fingers + 1)]
    return [dummy(1)] + side_a + side_b + [dummy(2)]
