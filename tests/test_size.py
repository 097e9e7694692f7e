import math
import shutil
from pathlib import Path

import pytest

from aitch_bias import size
from aitch_bias.runner import Job, Result, Runner
from aitch_bias.design import DesignError
from aitch_bias.stage import load_stage, subcircuit

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "size"
KEYS = [(corner, bias) for corner in ("tt", "ss", "ff") for bias in size.BIASES]


def figures(**changes):
    """Six runs that all hold; changes maps 'corner_bias_name' to a value."""
    table = {}
    for corner, bias in KEYS:
        table[(corner, bias)] = {"s21_db": 5.0, "k_min": 2.0, "k_min_ghz": 10.0, "mu_min": 1.5,
                                 "mu_min_ghz": 1.0, "vd1p_v": 1.0, "vd1n_v": 1.0, "idd_ma": 10.0}
    for name, value in changes.items():
        corner, bias, figure = name.split("__")
        table[(corner, bias)][figure] = value
    return table


def reversed_order(table):
    return dict(reversed(list(table.items())))


# JUDGEMENT
def test_all_held():
    verdict = size.judge(figures(ss__quiescent__s21_db=4.2))
    assert verdict.feasible
    assert verdict.s21_db == 4.2
    assert verdict.constraints == pytest.approx((-1.0, -0.5, -0.5))


@pytest.mark.parametrize("order", [lambda table: table, reversed_order])
@pytest.mark.parametrize("k, feasible", [(1.0001, True), (0.9999, False)])
def test_k_just_either_side_of_one(order, k, feasible):
    table = order(figures(ff__top__k_min=k, tt__quiescent__k_min=1.5))
    verdict = size.judge(table)
    assert verdict.feasible is feasible
    assert verdict.k_min == k
    assert verdict.worst.split(",")[0].endswith("at ff top")


@pytest.mark.parametrize("order", [lambda table: table, reversed_order])
def test_least_k_found_in_both_orders(order):
    verdict = size.judge(order(figures(tt__quiescent__k_min=1.3, ss__top__k_min=1.2)))
    assert verdict.k_min == 1.2
    assert verdict.worst.startswith("k 1.200 at ss top")


@pytest.mark.parametrize("order", [lambda table: table, reversed_order])
@pytest.mark.parametrize("mu, feasible", [(1.0001, True), (0.9999, False)])
def test_mu_just_either_side_of_one(order, mu, feasible):
    verdict = size.judge(order(figures(tt__top__mu_min=mu, ff__quiescent__mu_min=1.2)))
    assert verdict.feasible is feasible
    assert verdict.mu_min == mu


@pytest.mark.parametrize("order", [lambda table: table, reversed_order])
@pytest.mark.parametrize("side", ["vd1p_v", "vd1n_v"])
@pytest.mark.parametrize("vds, feasible", [(1.5, True), (1.501, False)])
def test_lv_drain_limit(order, side, vds, feasible):
    verdict = size.judge(order(figures(**{f"ff__quiescent__{side}": vds, "tt__top__vd1p_v": 1.4})))
    assert verdict.feasible is feasible
    assert verdict.lv_vds_v == vds


@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_missing_or_bad_figure_fails(value):
    table = figures()
    if value is None:
        del table[("ss", "top")]["mu_min"]
    else:
        table[("ss", "top")]["mu_min"] = value
    with pytest.raises(size.SizingError, match="ss top: figure mu_min"):
        size.judge(table)


def test_failed_run_is_never_a_value():
    good = [Result(f"run{index}", {"s21_db": 1.0}) for index in range(6)]
    bad = Result("run3", None, "run3: ngspice exited with 1", "failures/run3.log")
    table, failure = size.collect(good[:3] + [bad] + good[4:], dict.fromkeys(("tt", "ss", "ff")))
    assert table is None
    assert failure is bad


# CORNERS AND DECKS
def test_corners_follow_the_locked_limits():
    table = size.corners(ROOT / "signoff" / "driver.limits.toml")
    assert table["ss"] == {"process": "ss", "res": "wcs", "cap": "wcs", "vdd": 2.5, "temp": 85}
    assert table["ff"]["temp"] == -40


@pytest.mark.parametrize("name", ["limits_garbled.toml", "limits_no_ss.toml", "missing.toml"])
def test_bad_limits_fail(name):
    with pytest.raises(size.SizingError):
        size.corners(CASES / name)


def test_deck_puts_the_stage_in_place():
    bench = (ROOT / "benches" / "sparam.sp").read_text()
    deck = size.sparam_deck(bench, {"process": "ss", "res": "wcs", "cap": "wcs", "vdd": 2.5, "temp": 85})
    lines = deck.splitlines()
    assert lines[0] == bench.splitlines()[0]
    assert lines[1:9] == [".lib cornerMOSlv.lib mos_ss", ".lib cornerMOShv.lib mos_ss",
                          ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs", ".temp 85",
                          ".param vdd=2.5", ".include transformer.lib", ".include stage.spice"]
    assert "Xdut gp gn vg1 dp dn vg2 vdd 0 stage" in lines
    assert "pa_driver\n" not in deck.replace("of pa_driver between", "")


def test_deck_without_the_device_line_fails():
    bench = (ROOT / "benches" / "sparam.sp").read_text().replace(size.DUT_LINE, "")
    with pytest.raises(size.SizingError, match="exactly once"):
        size.sparam_deck(bench, {"process": "tt", "res": "typ", "cap": "typ", "vdd": 2.5, "temp": 27})


# CANDIDATES
def test_start_point_builds():
    stage = size.candidate(size.START)
    assert stage.core.common_source.fingers == 16
    assert stage.core.cascode.fingers == 32
    assert stage.top_bias == pytest.approx((1.3, 2.5))


def test_winding_width_from_its_fraction():
    # octagon 100 um, 2 turns 2 um apart: room for (0.8 * 100 / 2 - 2) / 2 = 19 um,
    # 1.65 + 0.2 * (19 - 1.65) = 5.12, down to the 0.05 um grid 5.10 um
    # one turn: room for 40 um, held to 25 um; 2.0 + 0.2 * (25 - 2.0) = 6.6 um
    stage = size.candidate(size.START)
    assert stage.transformers["input"].secondary.width_um == pytest.approx(5.10)
    assert stage.transformers["input"].primary.width_um == pytest.approx(6.6)


def test_wide_tm2_turns_take_the_wider_space():
    # two turns of 5.1 um or more on TopMetal2 need 5 um of space (TM2.bR)
    values = dict(size.START, output_primary_width=0.5, output_primary_spacing_um=2.0)
    primary = size.candidate(values).transformers["output"].primary
    assert primary.width_um > 5.0
    assert primary.spacing_um == 5.0


def test_too_thin_winding_refused():
    # 40 um across, 4 turns 5 um apart: room for (16 - 15) / 4 = 0.25 um, under TM1.a
    values = dict(size.START, input_outer_um=40.0, input_secondary_turns=4, input_secondary_spacing_um=5.0,
                  input_secondary_width=0.5)
    with pytest.raises(Exception, match="width"):
        size.candidate(values)


# STAGE NETLIST
def test_stage_netlist_views():
    stage = load_stage(CASES / "stage.toml")
    fingers = subcircuit(stage, 0.8, 2.3)
    assert fingers.count("sg13_lv_nmos") == 2 * stage.core.common_source.fingers
    assert fingers.count("sg13_hv_nmos") == 2 * stage.core.cascode.fingers
    assert fingers.count(" ng=1 rfmode=1") == 2 * (stage.core.common_source.fingers + stage.core.cascode.fingers)
    assert "Vbias1 vg1 vss 0.8" in fingers and "Vbias2 vg2 vss 2.3" in fingers
    assert fingers.count(" rppd ") == 2 and fingers.count(" cap_cmim ") == 2

    plain = subcircuit(stage, 0.8, 2.3, rfmode=0)
    assert plain.count("rfmode=0") == fingers.count("rfmode=1")

    merged = subcircuit(stage, 0.8, 2.3, devices="merged")
    assert merged.count("sg13_lv_nmos") == 2 and merged.count("sg13_hv_nmos") == 2
    assert f"ng={stage.core.common_source.fingers} " in merged


def test_stage_without_layout_allowance():
    stage = load_stage(CASES / "stage.toml")
    fingers = subcircuit(stage, 0.8, 2.3)
    bare = subcircuit(stage, 0.8, 2.3, devices="fingers_pre0")
    assert bare.count(" rfmode=1 pre_layout=0") == fingers.count(" rfmode=1")


def extracted_like(stage, path, drop=0, ports="gp gn vg2 dp dn vss", wrapped=False):
    """A netlist shaped as Magic writes the core of `stage`: every finger and both dummies of each pair."""
    from aitch_bias.compiler.cascode_core import device_list
    from aitch_bias.compiler.netlist import format_um

    fingers = device_list(stage.core)[drop:]
    lines = [f".subckt stage_core {ports}"]
    for index, finger in enumerate(fingers):
        parameters = f"w={format_um(finger.width_um)} l={format_um(finger.length_um)}"
        if wrapped:
            lines += [f"X{index} {finger.drain} {finger.gate} {finger.source} vss {finger.model}",
                      f"+ ad=1p pd=4u as=1p ps=4u {parameters}"]
        else:
            lines.append(f"X{index} {finger.drain} {finger.gate} {finger.source} vss {finger.model} "
                         f"ad=1p pd=4u as=1p ps=4u {parameters}")
    lines += ["C0 dp vss 1f", ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("wrapped", [False, True])
def test_extracted_view(tmp_path, wrapped):
    stage = load_stage(CASES / "stage.toml")
    netlist = extracted_like(stage, tmp_path / "stage_core.spice", wrapped=wrapped)
    text = subcircuit(stage, 0.8, 2.3, devices="extracted", extracted=netlist)
    assert text.startswith(".subckt stage gp gn vg1 dp dn vg2 vdd vss\n")
    assert "C0 dp vss 1f" in text and "Vbias2 vg2 vss 2.3" in text
    assert text.count(" sg13_lv_nmos") == 2 * stage.core.common_source.fingers + 2
    assert text.count("\n+ ") == (text.count(" sg13_") if wrapped else 0)


@pytest.mark.parametrize("case, message", [
    ("short", "holds 17 sg13_lv_nmos fingers of 2 um, the stage draws 18"),
    ("ports", "ports gp gn vg2 dn dp vss, expected"),
    ("missing", "cannot read the extracted netlist: no netlist"),
])
def test_extracted_view_refuses_a_netlist_of_another_core(tmp_path, case, message):
    stage = load_stage(CASES / "stage.toml")
    path = tmp_path / "stage_core.spice"
    if case == "short":
        extracted_like(stage, path, drop=1)
    elif case == "ports":
        extracted_like(stage, path, ports="gp gn vg2 dn dp vss")
    with pytest.raises(DesignError, match=message):
        subcircuit(stage, 0.8, 2.3, devices="extracted", extracted=path)


@pytest.mark.parametrize("name, message", [
    ("stage_garbled.toml", "not a valid TOML"),
    ("stage_nokit.toml", "unknown kit 'nokit'"),
    ("stage_no_bias.toml", r"\[bias\] is missing"),
    ("stage_low_vg2.toml", "vg2_v 2.1 is outside 2.2 to 2.5"),
    ("stage_swapped_taps.toml", "tapped on its secondary"),
    ("missing.toml", "cannot read"),
])
def test_bad_stage_files_fail(name, message):
    with pytest.raises(Exception, match=message):
        load_stage(CASES / name)


# RUNNER
@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_runner_keeps_the_log_of_a_failed_run(tmp_path):
    good = Job("good", "good\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"va = $&v(a)\"\nquit 0\n.endc\n.end\n",
               expect=("va",))
    silent = Job("silent", "silent\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nquit 0\n.endc\n.end\n", expect=("va",))
    broken = Job("broken", "broken\nV1 a 0 1\nR1 a 0 1k\nX1 a nosuchcell\n.control\nop\n"
                 "echo \"va = 1\"\nquit 0\n.endc\n.end\n", expect=("va",))
    results = Runner(tmp_path, 2).map([good, silent, broken])
    assert results[0].ok and results[0].figures["va"] == pytest.approx(1.0)
    assert not results[1].ok and "'va' was not printed" in results[1].reason
    assert not results[2].ok
    for result in results[1:]:
        assert Path(result.log).is_file()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_failed_runs_are_recorded_never_scored(tmp_path, monkeypatch):
    bench = (ROOT / "benches" / "sparam.sp").read_text().replace("* SUPPLY\n", "* SUPPLY\nXbroken a b nosuchcell\n")
    (tmp_path / "sparam.sp").write_text(bench)
    monkeypatch.setattr(size, "BENCH", tmp_path / "sparam.sp")
    monkeypatch.chdir(ROOT)
    with pytest.raises(size.SizingError, match=r"no feasible stage in 1 simulated trials \(0 refused, 1 failed\)"):
        size.search(1, 1, 2, tmp_path / "out", tmp_path / "stage.toml", "test")
    record = (tmp_path / "out" / "trials.csv").read_text().splitlines()[1]
    assert record.startswith("0,failed,,,,,")
    assert "failures/trial0_fingers_tt_quiescent.log" in record
    assert not (tmp_path / "stage.toml").exists()


def test_design_file_round_trip(tmp_path):
    # 24 common-source fingers under 44 cascode fingers: r = 1.8333..., which must load back whole
    values = dict(size.START, cs_pairs=12, ratio=1.8, finger_um=3.0, feedback=True, rf_length_um=6.5,
                  cf_side_um=12.0)
    stage = size.candidate(values)
    assert stage.core.cascode.fingers == 44
    path = tmp_path / "stage.toml"
    from aitch_bias.stage import to_toml
    path.write_text(to_toml(stage, ["written by a test"]))
    again = load_stage(path)
    assert again.core.common_source == stage.core.common_source
    assert again.core.cascode == stage.core.cascode
    assert again.core.ratio == pytest.approx(stage.core.ratio, rel=1e-9)
    assert (again.feedback, again.vg1_v, again.vg2_v, again.transformers) == \
        (stage.feedback, stage.vg1_v, stage.vg2_v, stage.transformers)
