import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from aitch_bias import cli
from aitch_bias.checks import mirror
from aitch_bias.compiler import layers

DBU = 0.001
ROOT = Path(__file__).resolve().parent.parent
PAIR = ["--pairs", "dp:dn"]


# DRAWING HELPERS

def box(x0, y0, x1, y1):
    return db.DBox(x0, y0, x1, y1).to_itype(DBU)


def draw(cell, layer, shape):
    cell.shapes(cell.layout().layer(*layer)).insert(shape)


def label(cell, layer, name, x, y):
    draw(cell, layer, db.DText(name, x, y).to_itype(DBU))


def toy(boundary=True, names=("dp", "dn", "vss"), dp_left=2.0, dn_right=18.0):
    """A 20 um wide cell, axis at x = 10 um, with dp on the left and dn on the right."""
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("TOY")
    if boundary:
        draw(cell, layers.PR_BOUNDARY, box(0, 0, 20, 10))

    # vss strap across the axis
    draw(cell, layers.METAL2, box(1, 1, 19, 1.5))

    # output halves
    draw(cell, layers.METAL2, box(dp_left, 6, 8, 6.5))
    draw(cell, layers.METAL2, box(12, 6, dn_right, 6.5))
    draw(cell, layers.METAL1, box(2, 6, 3, 6.5))
    draw(cell, layers.METAL1, box(17, 6, 18, 6.5))
    draw(cell, layers.VIA1, box(2.4, 6.15, 2.59, 6.34))
    draw(cell, layers.VIA1, box(17.41, 6.15, 17.6, 6.34))
    draw(cell, layers.VIA2, box(4.405, 6.155, 4.595, 6.345))
    draw(cell, layers.VIA2, box(15.405, 6.155, 15.595, 6.345))
    draw(cell, layers.METAL3, box(4, 5.5, 5, 9.5))
    draw(cell, layers.METAL3, box(15, 5.5, 16, 9.5))

    spots = {"dp": (layers.METAL3_TEXT, 4.5, 9), "dn": (layers.METAL3_TEXT, 15.5, 9),
             "vss": (layers.METAL2_TEXT, 10, 1.25)}
    for name in names:
        label(cell, spots[name][0], name, *spots[name][1:])
    return layout, cell


def gates(cell):
    """A gate pair, each gate a poly line joining two Metal1 pads through contacts."""
    for sign in (-1, 1):
        x = 10 + sign * 3
        draw(cell, layers.ACTIV, box(x - 1, 3, x + 1, 4))
        draw(cell, layers.GATPOLY, box(x - 0.065, 2.2, x + 0.065, 4.8))
        draw(cell, layers.GATPOLY, box(x - 0.15, 2.0, x + 0.15, 2.3))
        draw(cell, layers.GATPOLY, box(x - 0.15, 4.7, x + 0.15, 5.0))
        for y in (2.15, 4.85):
            draw(cell, layers.CONT, box(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
            draw(cell, layers.METAL1, box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
        label(cell, layers.METAL1_TEXT, "gp" if sign < 0 else "gn", x, 2.15)


def write(layout, tmp_path, name="toy.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def run(capsys, *argv):
    code = mirror.main(list(argv))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def faults(out):
    return [line for line in out.splitlines() if line.startswith("FAIL ")]


# AREA RULE

@pytest.mark.parametrize("first, second, agree", [
    (100.0, 99.01, True),
    (99.01, 100.0, True),
    (100.0, 99.0, True),
    (100.0, 98.99, False),
    (98.99, 100.0, False),
    (0.0, 0.0, True),
    (0.0, 1e-9, False),
])
def test_areas_agree_at_the_limit(first, second, agree):
    assert mirror.areas_agree(first, second, 0.01) is agree


@pytest.mark.parametrize("first, second, fraction", [
    (math.nan, 1.0, 0.01), (1.0, math.nan, 0.01), (1.0, 1.0, math.nan),
    (math.inf, 1.0, 0.01), (-1.0, -1.0, 0.01), (1.0, 1.0, -0.01), ("1.0", 1.0, 0.01), (None, 1.0, 0.01), (True, 1.0, 0.01),
])
def test_areas_agree_rejects_garbled_values(first, second, fraction):
    with pytest.raises(ValueError, match="finite numbers not below zero"):
        mirror.areas_agree(first, second, fraction)


# PASSING LAYOUTS

def test_mirrored_toy_passes(tmp_path, capsys):
    layout, _ = toy()
    code, out, err = run(capsys, write(layout, tmp_path), *PAIR)
    lines = out.splitlines()

    assert code == 0, out + err
    assert lines[0] == "cell TOY, mirror axis x = 10.0000 um"
    assert lines[-1] == "MIRROR PASS"
    assert not faults(out)
    assert "Metal2   geometry   left 7.500 um^2, right 7.500 um^2, not covered 0.000 um^2" in lines
    assert "Metal2   dp:dn      dp 3.000 um^2, dn 3.000 um^2, not covered 0.000 um^2" in lines
    assert "Via2     dp:dn      dp 0.036 um^2, dn 0.036 um^2, not covered 0.000 um^2" in lines
    assert "Metal1   dp:dn      dp 0.500 um^2, dn 0.500 um^2, not covered 0.000 um^2" in lines
    assert len(lines) == 1 + 2 * 5 + 8 + 1 + 1   # header, routing twice, named geometry layers, boundary, verdict


def test_gate_pads_joined_through_poly_count_to_their_net(tmp_path, capsys):
    layout, cell = toy()
    gates(cell)
    code, out, _ = run(capsys, write(layout, tmp_path), "--pairs", "gp:gn,dp:dn")

    assert code == 0, out
    assert "Metal1   gp:gn      gp 0.320 um^2, gn 0.320 um^2, not covered 0.000 um^2" in out.splitlines()


def test_axis_on_a_half_unit(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell("ODD")
    draw(cell, layers.PR_BOUNDARY, db.Box(0, 0, 20001, 10000))
    draw(cell, layers.METAL3, db.Box(4000, 5000, 5000, 9000))
    draw(cell, layers.METAL3, db.Box(15001, 5000, 16001, 9000))
    draw(cell, layers.METAL2, db.Box(1000, 1000, 19001, 1500))
    draw(cell, layers.METAL3_TEXT, db.Text("dp", db.Trans(4500, 8000)))
    draw(cell, layers.METAL3_TEXT, db.Text("dn", db.Trans(15501, 8000)))

    code, out, _ = run(capsys, write(layout, tmp_path), *PAIR)
    assert code == 0, out
    assert "cell ODD, mirror axis x = 10.0005 um" in out
    assert "Metal2   geometry   left 4.500 um^2, right 4.500 um^2, not covered 0.000 um^2" in out


def test_command_line(tmp_path):
    layout, _ = toy()
    path = write(layout, tmp_path)

    result = subprocess.run([sys.executable, "-m", "aitch_bias.checks.mirror", path, "--cell", "TOY",
                             "--pairs", "dp:dn"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines()[-1] == "MIRROR PASS"
    assert result.stderr == ""


# GEOMETRY FAULTS

@pytest.mark.parametrize("strap, centre", [((2, 6.9, 8, 7.4), "(5.000, 7.150)"),
                                           ((12, 6.9, 18, 7.4), "(15.000, 7.150)")])
def test_extra_strap_beside_one_half_fails_on_geometry(tmp_path, capsys, strap, centre):
    layout, cell = toy()
    draw(cell, layers.METAL2, box(*strap))
    code, out, _ = run(capsys, write(layout, tmp_path), *PAIR)

    assert code == 1
    assert faults(out) == [f"FAIL Metal2 geometry: 3.000 um^2 has no mirror image, around {centre} um"]
    assert out.splitlines()[-1] == "MIRROR FAIL"


def test_stub_on_an_unnamed_upper_metal_fails_on_geometry(tmp_path, capsys):
    # Metal4 (50/0) and Via3 (49/0) are not traced, so only the geometry sees them.
    layout, cell = toy()
    draw(cell, (50, 0), box(2, 6.9, 8, 7.4))
    draw(cell, (49, 0), box(2.1, 7.0, 2.3, 7.2))
    code, out, _ = run(capsys, write(layout, tmp_path), *PAIR)

    assert code == 1
    assert "FAIL 50/0 geometry: 3.000 um^2 has no mirror image, around (5.000, 7.150) um" in out.splitlines()
    assert any(line.startswith("FAIL 49/0 geometry:") for line in out.splitlines())


@pytest.mark.parametrize("first, second", [((1, 8, 1.5, 8.5), (18, 3, 19, 4)),
                                           ((18, 3, 19, 4), (1, 8, 1.5, 8.5))])
def test_larger_unmatched_shape_is_named_first(tmp_path, capsys, monkeypatch, first, second):
    layout, cell = toy()
    draw(cell, layers.METAL1, box(*first))
    draw(cell, layers.METAL1, box(*second))
    monkeypatch.setattr(mirror, "MAX_PLACES", 1)
    code, out, _ = run(capsys, write(layout, tmp_path), *PAIR)

    assert code == 1
    assert ("FAIL Metal1 geometry: 1.250 um^2 has no mirror image, around (18.500, 3.500) um and 1 more"
            in out.splitlines())


# NET FAULTS

@pytest.mark.parametrize("stretch, longer", [({"dp_left": 1.88}, "dp"), ({"dn_right": 18.12}, "dn")])
def test_strap_two_percent_longer_fails(tmp_path, capsys, stretch, longer):
    layout, _ = toy(**stretch)
    code, out, _ = run(capsys, write(layout, tmp_path), *PAIR)
    found = faults(out)
    areas = "3.060 and 3.000" if longer == "dp" else "3.000 and 3.060"

    assert code == 1
    assert f"FAIL Metal2 dp:dn: areas {areas} um^2 are 2.0% apart, more than 1%" in found
    assert any(line.startswith(f"FAIL Metal2 dp:dn: 0.060 um^2 of {longer} has no mirror image") for line in found)
    assert not any(line.startswith("FAIL Metal3") for line in found)


def test_pair_shorted_to_ground_fails(tmp_path, capsys):
    layout, cell = toy()
    draw(cell, layers.METAL2, box(2, 1.5, 2.3, 6))
    draw(cell, layers.METAL2, box(17.7, 1.5, 18, 6))
    code, out, _ = run(capsys, write(layout, tmp_path), *PAIR)

    assert code == 1
    assert faults(out) == ["FAIL dp:dn: net dp is shorted to dn, vss", "FAIL dp:dn: net dn is shorted to dp, vss"]


# REFUSALS

def refuse(capsys, argv, reason):
    code, out, err = run(capsys, *argv)
    assert code == 2
    assert out == ""
    assert err.startswith("MIRROR ERROR: ") and reason in err, err


def test_missing_label_refuses(tmp_path, capsys):
    layout, _ = toy(names=("dp", "vss"))
    refuse(capsys, [write(layout, tmp_path), *PAIR], "no label dn in cell TOY")


def test_default_pairs_need_every_label(tmp_path, capsys):
    layout, _ = toy()
    refuse(capsys, [write(layout, tmp_path)], "no label gp, gn, d1p, d1n in cell TOY")


def test_label_off_metal_refuses(tmp_path, capsys):
    layout, cell = toy()
    label(cell, layers.METAL2_TEXT, "dp", 4.5, 9)
    refuse(capsys, [write(layout, tmp_path), *PAIR],
           "label dp at (4.500, 9.000) um on 10/25 does not land on Metal2")


def test_missing_boundary_refuses(tmp_path, capsys):
    layout, _ = toy(boundary=False)
    refuse(capsys, [write(layout, tmp_path), *PAIR], "cell TOY has no PR boundary on 189/4")


def test_boundary_in_pieces_refuses(tmp_path, capsys):
    layout, cell = toy()
    draw(cell, layers.PR_BOUNDARY, box(30, 0, 40, 10))
    refuse(capsys, [write(layout, tmp_path), *PAIR], "PR boundary of cell TOY is in 2 pieces")


def test_empty_cell_refuses(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = DBU
    draw(layout.create_cell("EMPTY"), layers.PR_BOUNDARY, box(0, 0, 20, 10))
    refuse(capsys, [write(layout, tmp_path), *PAIR], "cell EMPTY has no shapes on any of 8/0")


def test_missing_file_refuses(tmp_path, capsys):
    refuse(capsys, [str(tmp_path / "absent.gds"), *PAIR], "no GDS file")


def test_garbled_file_refuses(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 4)
    refuse(capsys, [str(path), *PAIR], "cannot read GDS")


def test_missing_cell_refuses(tmp_path, capsys):
    layout, _ = toy()
    refuse(capsys, [write(layout, tmp_path), "--cell", "OTHER", *PAIR], "no cell OTHER in")


@pytest.mark.parametrize("pairs, reason", [("dp:dn,gp", "--pairs item 'gp' is not of the form p:n"),
                                           ("dp:dn:vss", "is not of the form p:n"),
                                           ("dp:", "is not of the form p:n"),
                                           ("dp:dp", "pairs a net with itself"),
                                           ("dp:dn,dn:vss", "--pairs names dn more than once")])
def test_garbled_pairs_refuse(tmp_path, capsys, pairs, reason):
    layout, _ = toy()
    refuse(capsys, [write(layout, tmp_path), "--pairs", pairs], reason)


# COMPILED CELLS

def build(design, out):
    assert cli.main(["build", str(ROOT / "designs" / design), "--out", str(out)]) == 0
    return next((out / "gds").glob("*.gds"))


@pytest.mark.parametrize("design", ["cascode_core.toml", "cascode_core_1um.toml"])
def test_compiled_cells_pass(tmp_path, capsys, design):
    gds = build(design, tmp_path)
    capsys.readouterr()
    code, out, err = run(capsys, str(gds))

    assert code == 0, out + err
    assert out.splitlines()[-1] == "MIRROR PASS"


def free_box_beside(strap, metal2, height):
    for gap in range(300, 1001, 50):
        for bottom in (strap.top + gap, strap.bottom - gap - height):
            candidate = db.Box(strap.left, bottom, strap.right, bottom + height)
            if metal2.interacting(db.Region(candidate.enlarged(200, 200))).is_empty():
                return candidate
    raise AssertionError(f"no free room for a strap beside the dp strap {strap}")


def test_compiled_cell_with_extra_strap_beside_dp_fails(tmp_path, capsys):
    gds = build("cascode_core.toml", tmp_path)
    capsys.readouterr()
    clean = mirror.check(str(gds))

    layout, top = mirror.load(str(gds))
    nets = mirror.Nets(top)
    strap = max(nets.shapes("dp", "Metal2").each(), key=lambda polygon: polygon.area()).bbox()
    extra = free_box_beside(strap, nets.regions["Metal2"], 400)
    draw(top, layers.METAL2, extra)
    copy = tmp_path / "extra_strap.gds"
    layout.write(str(copy))

    code, out, _ = run(capsys, str(copy))
    assert code == 1
    assert any(line.startswith("FAIL Metal2 geometry:") for line in out.splitlines())

    def metal2_geometry(result):
        return next(item for item in result.comparisons if (item.layer, item.item) == ("Metal2", "geometry"))

    added = metal2_geometry(mirror.check(str(copy))).uncovered - metal2_geometry(clean).uncovered
    assert added == pytest.approx(extra.area() * DBU * DBU, abs=1e-6)
