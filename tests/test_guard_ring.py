import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from aitch_bias.checks import guard_ring
from aitch_bias.compiler import layers

DBU = 0.001
ROOT = Path(__file__).resolve().parent.parent


# DRAWING HELPERS

def box(x0, y0, x1, y1):
    return db.DBox(x0, y0, x1, y1).to_itype(DBU)


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout, layout.create_cell("TOP")


def draw(cell, layer, shape):
    cell.shapes(cell.layout().layer(*layer)).insert(shape)


def finger(cell, x, y, hv=False):
    length = 0.45 if hv else 0.13
    draw(cell, layers.ACTIV, box(x - 0.6, y - 0.5, x + 0.6, y + 0.5))
    draw(cell, layers.GATPOLY, box(x - length / 2, y - 0.68, x + length / 2, y + 0.68))
    if hv:
        draw(cell, layers.THICKGATEOX, box(x - 1.0, y - 1.0, x + 1.0, y + 1.0))
    return f"{'hv' if hv else 'lv'} MOS gate at ({x:.3f}, {y:.3f}) um"


def ring(cell, x0, y0, x1, y1, width=0.5, activ_gap=None, metal1_gap=None, bare=None, label="vss"):
    band = db.Region(box(x0, y0, x1, y1)) - db.Region(box(x0 + width, y0 + width, x1 - width, y1 - width))
    activ = band - db.Region(box(*activ_gap)) if activ_gap else band
    metal1 = band - db.Region(box(*metal1_gap)) if metal1_gap else band

    # contacts along the centre line
    pitch, half = 0.34, 0.08
    left, bottom, right, top = x0 + width / 2, y0 + width / 2, x1 - width / 2, y1 - width / 2
    centres = []
    for i in range(int((right - left) / pitch) + 1):
        centres += [(left + i * pitch, bottom), (left + i * pitch, top)]
    for i in range(int((top - bottom) / pitch) + 1):
        centres += [(left, bottom + i * pitch), (right, bottom + i * pitch)]
    contacts = db.Region([box(x - half, y - half, x + half, y + half) for x, y in centres])
    contacts = contacts.inside(activ & metal1)
    if bare:
        contacts = contacts.not_interacting(db.Region(box(*bare)))

    draw(cell, layers.ACTIV, activ)
    draw(cell, layers.PSD, band.sized(round(0.03 / DBU)))
    draw(cell, layers.CONT, contacts)
    draw(cell, layers.METAL1, metal1)
    if label:
        draw(cell, layers.METAL1_TEXT, db.DText(label, x0 + width / 2, (y0 + y1) / 2))


def write(layout, tmp_path, name="block.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return str(path)


def run(capsys, *argv):
    code = guard_ring.main(list(argv))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# PASSING LAYOUT

def test_closed_vss_ring_around_lv_and_hv_passes(tmp_path, capsys):
    layout, top = new_layout()
    lv = finger(top, 2.0, 2.5)
    hv = finger(top, 5.0, 2.5, hv=True)
    ring(top, 0.0, 0.0, 7.5, 5.0)

    code, out, _ = run(capsys, write(layout, tmp_path), "-v")
    assert code == 0
    assert f"ok   {lv}" in out and f"ok   {hv}" in out
    assert out.splitlines()[-1] == "GUARD RING PASS"


def test_command_line(tmp_path):
    layout, top = new_layout()
    finger(top, 2.0, 2.5)
    ring(top, 0.0, 0.0, 4.0, 5.0)
    path = write(layout, tmp_path)

    result = subprocess.run([sys.executable, "-m", "aitch_bias.checks.guard_ring", path, "--cell", "TOP"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["GUARD RING PASS"]


# RING FAULTS

def test_gap_in_activ_fails(tmp_path, capsys):
    layout, top = new_layout()
    device = finger(top, 2.0, 2.5)
    ring(top, 0.0, 0.0, 4.0, 5.0, activ_gap=(3.4, 2.0, 4.1, 2.6))

    code, out, _ = run(capsys, write(layout, tmp_path))
    assert code == 1
    assert f"FAIL {device}: no closed ring of contacted substrate tie Activ" in out
    assert out.splitlines()[-1] == "GUARD RING FAIL: 1 device(s) without a closed vss ring"


def test_gap_in_metal1_only_fails(tmp_path, capsys):
    layout, top = new_layout()
    device = finger(top, 2.0, 2.5)
    ring(top, 0.0, 0.0, 4.0, 5.0, metal1_gap=(3.4, 2.0, 4.1, 2.6))

    code, out, _ = run(capsys, write(layout, tmp_path))
    assert code == 1
    assert f"FAIL {device}: Metal1 over the tie ring is open" in out


def test_device_outside_ring_is_named_alone(tmp_path, capsys):
    layout, top = new_layout()
    inside = finger(top, 2.0, 2.5)
    outside = finger(top, 7.0, 2.5)
    ring(top, 0.0, 0.0, 4.0, 5.0)

    code, out, _ = run(capsys, write(layout, tmp_path))
    assert code == 1
    assert outside in out and inside not in out
    assert "GUARD RING FAIL: 1 device(s)" in out


@pytest.mark.parametrize("label, message", [("gnd_other", "on net gnd_other, not vss"),
                                            (None, "on an unlabelled net")])
def test_ring_not_on_vss_fails(tmp_path, capsys, label, message):
    layout, top = new_layout()
    device = finger(top, 2.0, 2.5)
    ring(top, 0.0, 0.0, 4.0, 5.0, label=label)

    code, out, _ = run(capsys, write(layout, tmp_path))
    assert code == 1
    assert device in out and message in out


def test_vss_label_on_metal2_pin_passes(tmp_path, capsys):
    layout, top = new_layout()
    finger(top, 2.0, 2.5)
    ring(top, 0.0, 0.0, 4.0, 5.0, label=None)
    draw(top, layers.VIA1, box(0.17, 2.42, 0.33, 2.58))
    draw(top, layers.METAL2, box(0.0, 2.0, 1.0, 3.0))
    draw(top, layers.METAL2_PIN, db.DText("vss", 0.8, 2.8))

    code, out, _ = run(capsys, write(layout, tmp_path))
    assert code == 0, out


@pytest.mark.parametrize("length", [8.0, 14.0])
def test_side_without_contacts_fails(tmp_path, capsys, length):
    layout, top = new_layout()
    device = finger(top, 2.0, 2.5)
    ring(top, 0.0, 0.0, length, 5.0, bare=(0.5, 4.5, length - 0.5, 5.0))

    code, out, _ = run(capsys, write(layout, tmp_path))
    assert code == 1
    assert f"FAIL {device}: side of the tie ring from (0.500, 4.500) to ({length - 0.5:.3f}, 4.500) um" in out
    if length > 2 * guard_ring.MAX_TIE_REACH:
        assert "from a contact (LU.d1)" in out


@pytest.mark.parametrize("ring_first", [True, False])
def test_result_does_not_depend_on_drawing_order(tmp_path, capsys, ring_first):
    layout, top = new_layout()
    if ring_first:
        ring(top, 0.0, 0.0, 4.0, 5.0)
        inside = finger(top, 2.0, 2.5)
        outside = finger(top, 7.0, 2.5, hv=True)
    else:
        outside = finger(top, 7.0, 2.5, hv=True)
        inside = finger(top, 2.0, 2.5)
        ring(top, 0.0, 0.0, 4.0, 5.0)

    code, out, _ = run(capsys, write(layout, tmp_path), "-v")
    assert code == 1
    assert out.splitlines() == [f"ok   {inside}",
                                f"FAIL {outside}: no closed ring of contacted substrate tie Activ around it",
                                "GUARD RING FAIL: 1 device(s) without a closed vss ring"]


# CHECK CANNOT RUN

def test_missing_gds_fails(tmp_path, capsys):
    code, out, err = run(capsys, str(tmp_path / "absent.gds"))
    assert code != 0
    assert "no GDS file" in err and "PASS" not in out


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a stream file\n")

    code, out, err = run(capsys, str(path))
    assert code != 0
    assert "cannot read GDS" in err and "PASS" not in out


def test_missing_top_cell_fails(tmp_path, capsys):
    layout, top = new_layout()
    finger(top, 2.0, 2.5)
    ring(top, 0.0, 0.0, 4.0, 5.0)

    code, out, err = run(capsys, write(layout, tmp_path), "--cell", "NOPE")
    assert code != 0
    assert "no cell NOPE" in err and "PASS" not in out


def test_gds_without_devices_fails(tmp_path, capsys):
    layout, top = new_layout()
    ring(top, 0.0, 0.0, 4.0, 5.0)

    code, out, err = run(capsys, write(layout, tmp_path))
    assert code != 0
    assert "no MOS device" in err and "PASS" not in out


@pytest.mark.parametrize("window, fails", [(10.5, False), (13.5, True)])
def test_tie_reach_either_side_of_the_limit(tmp_path, capsys, window, fails):
    # A stretch of the top side without contacts; its middle lies about half the
    # window from the nearest contact, so 10.5 um stays within 6 um and 13.5 um does not.
    layout, top = new_layout()
    finger(top, 2.0, 2.5)
    ring(top, 0.0, 0.0, 20.0, 5.0, bare=(4.0, 4.5, 4.0 + window, 5.0))

    code, out, _ = run(capsys, write(layout, tmp_path))
    assert ("from a contact (LU.d1)" in out) == fails
    assert code == (1 if fails else 0), out
