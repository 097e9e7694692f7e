import re
from pathlib import Path

import klayout.db as db
import pytest

from aitch_bias import cli
from aitch_bias.compiler import cascode_core, layers
from aitch_bias.compiler.devices import PairSpec, mirrored_order, pair_fingers
from aitch_bias.compiler.current import lateral_fraction
from aitch_bias.design import DesignError, load_cascode_core

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
DESIGN = ROOT / "designs" / "cascode_core.toml"


DESIGNS = sorted((ROOT / "designs").glob("cascode_core*.toml")) + [ROOT / "designs" / "stage_core.toml"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    for design in DESIGNS:
        assert cli.main(["build", str(design), "--out", str(out)]) == 0
    return out


# MIRRORED ORDER
@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_mirrored_order_and_dummies(fingers):
    spec = PairSpec("cs", "sg13_lv_nmos", fingers, 4.0, 0.13,
                    a={"gate": "gp", "drain": "d1p", "source": "vss"},
                    b={"gate": "gn", "drain": "d1n", "source": "vss"})
    placed = pair_fingers(spec)
    assert mirrored_order(fingers) == ["A"] * fingers + ["B"] * fingers
    assert [f.role for f in placed] == ["dummy"] + ["A"] * fingers + ["B"] * fingers + ["dummy"]
    for finger in placed:
        if finger.dummy:
            assert {finger.gate, finger.drain, finger.source, finger.bulk} == {"vss"}

    # Finger pN and its mirror image nN stand at the same distance from the centre
    names = [f.name for f in placed]
    for number in range(1, fingers + 1):
        left, right = names.index(f"xcsp{number}"), names.index(f"xcsn{number}")
        assert left + right == len(placed) - 1


@pytest.mark.parametrize("fingers", [0, 1, 3])
def test_mirrored_order_refuses_odd_or_empty(fingers):
    with pytest.raises(ValueError):
        mirrored_order(fingers)


# NETLIST AGAINST GDS
def gates_in(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    region = lambda layer: db.Region(top.begin_shapes_rec(layout.layer(*layer)))
    gates = region(layers.GATPOLY) & region(layers.ACTIV)
    oxide = region(layers.THICKGATEOX)
    found = []
    for polygon in gates.each_merged():
        box = polygon.bbox()
        thick = not db.Region(polygon).inside(oxide).is_empty()
        found.append(("sg13_hv_nmos" if thick else "sg13_lv_nmos",
                      round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3)))
    return sorted(found)


def instances_in(netlist):
    found = []
    for line in netlist.read_text().splitlines():
        if not line.lower().startswith("x"):
            continue
        fields = line.split()
        assert "m=" not in line
        params = dict(field.split("=") for field in fields[6:])
        assert params["ng"] == "1" and params["rfmode"] == "1"
        found.append((fields[5], float(params["w"].rstrip("u")), float(params["l"].rstrip("u"))))
    return sorted(found)


@pytest.mark.parametrize("path", DESIGNS, ids=lambda path: path.stem)
def test_netlist_and_gds_agree(built, path):
    design = load_cascode_core(path)
    fingers = cascode_core.device_list(design)
    in_gds = gates_in(built / "gds" / f"{design.cell}.gds")
    in_netlist = instances_in(built / "cells" / f"{design.cell}.spice")
    listed = sorted((f.model, f.width_um, f.length_um) for f in fingers)
    real = sorted((f.model, f.width_um, f.length_um) for f in fingers if not f.dummy)

    assert in_gds == listed
    assert in_netlist == real
    assert len(real) == 2 * (design.common_source.fingers + design.cascode.fingers)


@pytest.mark.parametrize("path", DESIGNS, ids=lambda path: path.stem)
def test_committed_schematic_is_current(built, path):
    cell = load_cascode_core(path).cell
    assert (ROOT / "cells" / f"{cell}.spice").read_text() == (built / "cells" / f"{cell}.spice").read_text()


# LEF AGAINST GDS LABELS
@pytest.mark.parametrize("path", DESIGNS, ids=lambda path: path.stem)
def test_lef_pins_match_gds_labels(built, path):
    cell = load_cascode_core(path).cell
    text = (built / "lef" / f"{cell}.lef").read_text()
    pins = {}
    for name, body in re.findall(r"^  PIN (\w+)\n(.*?)^  END \1", text, re.S | re.M):
        ports = re.findall(r"LAYER (\w+) ;\s+RECT ([\d. ]+) ;", body)
        assert ports, name
        pins[name] = [(metal, [float(value) for value in rect.split()]) for metal, rect in ports]
    assert sorted(pins) == sorted(cascode_core.PORTS)

    layout = db.Layout()
    layout.read(str(built / "gds" / f"{cell}.gds"))
    top = layout.top_cell()
    labels = {}
    for metal, (drawing, pin, text_layer) in layers.METALS.items():
        for shape in top.shapes(layout.layer(*text_layer)).each():
            point = shape.text.trans.disp
            labels.setdefault(shape.text.string, []).append((metal, point.x * layout.dbu, point.y * layout.dbu))

    for name, ports in pins.items():
        for metal, (left, bottom, right, top_edge) in ports:
            assert any(label_metal == metal and left <= x <= right and bottom <= y <= top_edge
                       for label_metal, x, y in labels[name]), name
    assert sorted(label for label in labels if label not in cascode_core.PROBES) == sorted(pins)
    for probe in cascode_core.PROBES:
        assert probe in labels

    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    box = top.bbox()
    assert float(size.group(1)) == pytest.approx(box.width() * layout.dbu)
    assert float(size.group(2)) == pytest.approx(box.height() * layout.dbu)


# BAD DESIGN FILES
@pytest.mark.parametrize("case, message", [
    ("nokit.toml", "unknown kit 'nokit'"),
    ("garbled.toml", "not a valid TOML file"),
    ("odd_fingers.toml", "needs an even count"),
    ("missing_cascode.toml", "[cascode] is missing"),
    ("absent.toml", "cannot read the design file"),
    ("stage_absent.toml", "nostage.toml: cannot read the design file"),
    ("stage_with_tables.toml", "takes its sizes from there, not from its own tables"),
    ("stage_not_a_name.toml", "'stage' must name a design file"),
])
def test_bad_design_writes_nothing(tmp_path, capsys, case, message):
    out = tmp_path / "out"
    assert cli.main(["build", str(CASES / case), "--out", str(out)]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_design_limits():
    design = load_cascode_core(DESIGN)
    assert design.common_source.fingers == 4 and design.cascode.fingers == 8
    with pytest.raises(DesignError, match="below the sg13_hv_nmos minimum"):
        from aitch_bias.design import _pair
        _pair({"device": "sg13_hv_nmos", "finger_um": 4.0, "length_um": 0.445}, "test", 8.0)
    _pair({"device": "sg13_hv_nmos", "finger_um": 4.0, "length_um": 0.45}, "test", 8.0)


def test_stage_core_takes_the_sized_stage():
    core = load_cascode_core(ROOT / "designs" / "stage_core.toml")
    stage = load_cascode_core(ROOT / "designs" / "stage.toml")
    assert core.cell == "stage_core"
    assert (core.common_source, core.cascode, core.ratio) == (stage.common_source, stage.cascode, stage.ratio)


def test_centroid_separation_against_a_worked_sum():
    # Common-source row of cascode_core, gate centres of side n from the centre line (nm):
    # wide source column 360, gate 130, cascode node column 380, and so on, so the gates sit at
    # 425, 935, 1785 and 2295 nm; their mean is 1360 nm and the sides lie 2720 nm apart.
    built = cascode_core.build(load_cascode_core(DESIGN))
    assert built.separations["common source"] == pytest.approx(2720)


# CURRENT MAP
def test_lateral_fraction_by_hand():
    # Two sources of equal share at 0 and 2, one sink at 1: half flows each way.
    assert lateral_fraction([0, 2], [1]) == pytest.approx(0.5)
    # A sink beside each source passes the current straight through.
    assert lateral_fraction([0, 1], [0, 1]) == pytest.approx(0.0)
    # Two unequal runs along one line; the larger counts, whichever comes first.
    assert lateral_fraction([0, 1, 10], [2, 11]) == pytest.approx(2 / 3)
    assert lateral_fraction([0, 9, 10], [1, 11]) == pytest.approx(1 / 2)
    with pytest.raises(ValueError):
        lateral_fraction([], [1])
