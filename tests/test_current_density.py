import csv
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import klayout.db as db
import pytest

from aitch_bias.checks import current_density
from aitch_bias.checks.current_density import CurrentDensityError, judge, operating_point, row_currents, row_fingers
from aitch_bias.compiler import cascode_core, layers
from aitch_bias.compiler.current import Conductor, Row
from aitch_bias.design import load_cascode_core
from aitch_bias.extracted import read_cell
from aitch_bias.runner import Result, RunFailed, figures_of

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "current_density"
SMALL = CASES / "small.toml"
SMALL_ROWS = [Row("cs", "sg13_lv_nmos", ("gp", "gn"), 4), Row("cas", "sg13_hv_nmos", ("vg2",), 4)]

needs_tools = pytest.mark.skipif(shutil.which("ngspice") is None or shutil.which("signoff") is None,
                                 reason="ngspice or signoff is not installed")

# Mean current limits of SG13G2 at 105 C, mA per um or per cut, written out again so that a slip
# in the check's own table shows
LIMITS = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "TopMetal1": 15.0,
          "TopMetal2": 16.0, "Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4,
          "TopVia2": 10.0}

ORDERS = pytest.mark.parametrize("order", [list, lambda items: list(reversed(items))],
                                 ids=["as given", "reversed"])


def run(capsys, *argv):
    code = current_density.main([str(item) for item in argv])
    return code, capsys.readouterr().out


def figure(output, name):
    return float(re.search(rf"^{re.escape(name)} = (\S+)$", output, re.M).group(1))


# LIMITS
@pytest.mark.parametrize("layer", LIMITS)
@pytest.mark.parametrize("factor, passed", [(0.999, True), (1.001, False)], ids=["under", "past"])
def test_every_layer_holds_its_limit(layer, factor, passed):
    # Two fingers through two cuts, or along a line 2 um wide
    finger = LIMITS[layer] * factor
    judgement = judge([Conductor("drain column", layer, 2, (("cs", 2),))], {"ff_top": {"cs": finger}})
    reading = judgement.layers[layer]
    assert reading.limit_ma == pytest.approx(2 * LIMITS[layer], rel=1e-12)
    assert reading.current_ma == pytest.approx(2 * finger, rel=1e-12)
    assert reading.share == pytest.approx(factor, rel=1e-12)
    assert judgement.passed is passed
    assert list(judgement.layers) == [layer]


def test_a_conductor_adds_the_rows_it_serves():
    # 1.5 fingers of 0.4 mA and 2 fingers of 0.25 mA: 1.1 mA on a Metal2 line 0.5 um wide, 110 %
    line = Conductor("node line", "Metal2", 0.5, (("cs", 1.5), ("cas", 2)))
    judgement = judge([line], {"tt_top": {"cs": 0.4, "cas": 0.25}})
    assert judgement.layers["Metal2"].current_ma == pytest.approx(1.1, rel=1e-12)
    assert judgement.layers["Metal2"].share == pytest.approx(1.1, rel=1e-12)
    assert not judgement.passed


def test_one_layer_past_its_limit_fails_the_cell():
    under = Conductor("source column, contacts", "Cont", 10, (("cs", 1),))
    past = Conductor("drain column, Via1", "Via1", 1, (("cs", 1),))
    judgement = judge([under, past], {"tt_top": {"cs": 0.5}})
    assert judgement.layers["Cont"].share == pytest.approx(0.5 / 3)
    assert judgement.layers["Via1"].share == pytest.approx(1.25)
    assert not judgement.passed


# WORST PICKS
@ORDERS
def test_a_row_takes_its_largest_finger(order):
    # The largest magnitude counts, whether the extractor wrote the finger one way round or the other
    fingers = {"cs": order(["x0", "x1", "x2"]), "cas": order(["x4", "x5"])}
    ids = {"x0": 1.5e-3, "x1": -2.0e-3, "x2": 1.9e-3, "x4": 0.9e-3, "x5": 0.7e-3}
    assert row_currents(fingers, ids) == pytest.approx({"cs": 2.0, "cas": 0.9}, rel=1e-12)


@ORDERS
def test_a_layer_names_its_worst_conductor(order):
    wide = Conductor("cs column 4 (vss), Via1", "Via1", 12, (("cs", 2),))
    narrow = Conductor("cs column 3 (d1p), Via1", "Via1", 2, (("cs", 2),))
    judgement = judge(order([wide, narrow]), {"ff_top": {"cs": 0.3}})
    assert judgement.layers["Via1"].conductor is narrow
    assert judgement.layers["Via1"].share == pytest.approx(0.6 / 0.8, rel=1e-12)
    assert [reading.conductor for reading in judgement.conductors] == order([wide, narrow])


@ORDERS
def test_a_conductor_takes_its_worst_run(order):
    via = Conductor("cs column 3 (d1p), Via1", "Via1", 2, (("cs", 2),))
    runs = dict(order([("tt_top", {"cs": 0.3}), ("ff_top", {"cs": 0.45})]))
    judgement = judge([via], runs)
    reading = judgement.layers["Via1"]
    assert reading.run == "ff_top"
    assert reading.current_ma == pytest.approx(0.9, rel=1e-12)
    assert not judgement.passed


@ORDERS
def test_the_worst_of_a_layer_may_come_from_another_run(order):
    # The drain column is worst at ff, the source column at ss, where its own row draws most.
    drain = Conductor("cas column 3 (d1p), Metal1 column", "Metal1", 0.21, (("cas", 1),))
    source = Conductor("cs column 2 (vss), Metal1 column", "Metal1", 0.62, (("cs", 1),))
    runs = dict(order([("ff_top", {"cs": 0.1, "cas": 0.2}), ("ss_top", {"cs": 0.9, "cas": 0.1})]))
    judgement = judge([drain, source], runs)
    reading = judgement.layers["Metal1"]
    assert (reading.conductor, reading.run) == (source, "ss_top")
    assert reading.share == pytest.approx(0.9 / 0.62, rel=1e-12)


# REFUSED CONDUCTORS AND RUNS
@pytest.mark.parametrize("conductors, runs, reason", [
    ([SimpleNamespace(name="bus", layer="Metal9", size=1.0, shares=(("cs", 1),))], {"tt_top": {"cs": 0.1}},
     "bus: layer 'Metal9' has no current density limit"),
    ([SimpleNamespace(name="strip", layer="metal2", size=1.0, shares=(("cs", 1),))], {"tt_top": {"cs": 0.1}},
     "strip: layer 'metal2' has no current density limit"),
    ([Conductor("strip", "Metal2", 1.0, (("cas", 1),))], {"tt_top": {"cs": 0.1}}, "strip: no current for row 'cas'"),
    ([Conductor("strip", "Metal2", 1.0, (("cs", 1),))], {"tt_top": {"cs": 0.0}}, "must be above 0"),
    ([Conductor("strip", "Metal2", 1.0, (("cs", 1),))], {"tt_top": {"cs": float("nan")}}, "must be above 0"),
    ([SimpleNamespace(name="cuts", layer="Via2", size=0, shares=(("cs", 1),))], {"tt_top": {"cs": 0.1}},
     "cuts: size 0 must be a finite number above 0"),
    ([SimpleNamespace(name="cuts", layer="Via2", size=2.5, shares=(("cs", 1),))], {"tt_top": {"cs": 0.1}},
     "2.5 is no whole count of Via2 cuts"),
    ([], {"tt_top": {"cs": 0.1}}, "the current map lists no conductor"),
    ([Conductor("strip", "Metal2", 1.0, (("cs", 1),))], {}, "no run to judge"),
])
def test_judgement_refuses_what_it_cannot_judge(conductors, runs, reason):
    with pytest.raises(CurrentDensityError, match=re.escape(reason)):
        judge(conductors, runs)


# FINGERS OF THE EXTRACTED CELL
def test_fingers_of_each_row_without_the_dummies():
    cell = read_cell(CASES / "small.spice", "small_core")
    fingers, dummies = row_fingers(cell, SMALL_ROWS)
    assert fingers == {"cs": ["x0", "x1", "x2", "x3"], "cas": ["x4", "x5", "x6", "x7"]}
    assert dummies == 4


@pytest.mark.parametrize("netlist, reason", [
    ("small_no_row.spice", "x2 (sg13_lv_nmos, gate on vg2) belongs to no row"),
    ("small_short.spice", "holds 3 real fingers of row cs (sg13_lv_nmos, gate gp or gn), the design draws 4"),
])
def test_fingers_that_do_not_match_the_rows_are_refused(netlist, reason):
    cell = read_cell(CASES / netlist, "small_core")
    with pytest.raises(CurrentDensityError, match=re.escape(reason)):
        row_fingers(cell, SMALL_ROWS)


def test_a_device_in_two_rows_is_refused():
    rows = SMALL_ROWS + [Row("spare", "sg13_hv_nmos", ("vg2",), 4)]
    with pytest.raises(CurrentDensityError, match=r"x4 \(sg13_hv_nmos, gate on vg2\) belongs to 2 rows"):
        row_fingers(read_cell(CASES / "small.spice", "small_core"), rows)


# BIAS AND DECK
@pytest.mark.parametrize("quiescent, top", [((0.8, 2.2), (1.3, 2.45)), ((1.0, 2.4), (1.5, 2.5))],
                         ids=["below VDD", "cut at VDD"])
def test_bias_points_at_every_corner(quiescent, top):
    stage = SimpleNamespace(vg1_v=quiescent[0], vg2_v=quiescent[1])
    points = [(bias.name, bias.temperature, bias.vg1, bias.vg2) for bias in current_density.bias_points(stage)]
    assert points == [("tt_quiescent", 27, *quiescent), ("tt_top", 27, *top),
                      ("ss_quiescent", 85, *quiescent), ("ss_top", 85, *top),
                      ("ff_quiescent", -40, *quiescent), ("ff_top", -40, *top)]


def test_deck_probes_every_real_finger_and_both_sides():
    cell = read_cell(CASES / "small.spice", "small_core")
    fingers, _ = row_fingers(cell, SMALL_ROWS)
    models = {element.name: element.model for element in cell.of_kind("x")}
    bias = current_density.Bias("ss", 85, "top", 1.5, 2.5)
    deck = current_density.deck(cell, models, fingers, bias)
    lines = deck.splitlines()
    assert lines[0].startswith("current density of small_core at ss")
    for line in (".lib cornerMOSlv.lib mos_ss", ".lib cornerMOShv.lib mos_ss", ".temp 85", "Vgp gp 0 1.5",
                 "Vgn gn 0 1.5", "Vg2 vg2 0 2.5", "Vdd vdd 0 2.5", "Vfeedp vdd dp 0", "Vfeedn vdd dn 0",
                 "X1 gp gn vg2 dp dn 0 small_core", "set num_threads=1", "op",
                 "let ids_x1 = @n.x1.x1.nsg13_lv_nmos[ids]", "let ids_x7 = @n.x1.x7.nsg13_hv_nmos[ids]",
                 'echo "ids_x7 = $&ids_x7"', "let side_p = i(vfeedp)", 'echo "side_n = $&side_n"'):
        assert line in lines, line
    assert sum(line.startswith("let ids_") for line in lines) == 8
    assert "x8" not in deck


# OPERATING POINT LOGS
NAMES = [f"ids_x{index}" for index in range(8)] + ["side_p", "side_n"]


def test_operating_point_is_read_from_the_log():
    figures = operating_point((CASES / "op_light.txt").read_text(), NAMES, "op_light.txt")
    assert figures["ids_x1"] == -1.04e-06
    assert figures["side_n"] == 2.03e-06


@pytest.mark.parametrize("log, reason", [
    ("op_missing.txt", "ids_x5 was not printed"),
    ("op_empty_value.txt", "ids_x5 = '' is not a number"),
    ("op_not_a_number.txt", "ids_x5 = nan"),
])
def test_a_missing_or_garbled_figure_is_refused(log, reason):
    with pytest.raises(CurrentDensityError, match=re.escape(reason)):
        operating_point((CASES / log).read_text(), NAMES, log)


def test_an_error_beside_good_figures_is_refused():
    log = (CASES / "op_light.txt").read_text() + "Error: no convergence in the operating point\n"
    with pytest.raises(CurrentDensityError, match="ngspice reported 'Error: no convergence in the operating point'"):
        operating_point(log, NAMES, "op_light.txt")


class LogRunner:
    """Stands in for ngspice: every run prints the same case log, read as the project's runner reads it."""

    def __init__(self, log):
        self.log = (CASES / log).read_text()

    def __call__(self, root, workers):
        self.root = Path(root)
        return self

    def map(self, jobs):
        results = []
        for job in jobs:
            folder = self.root / "worker_0"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "deck.sp").write_text(job.deck)
            (folder / "ngspice.log").write_text(self.log)
            try:
                figures = figures_of(self.log, job.expect, job.name)
                figures.update(job.post(folder, figures))
                results.append(Result(job.name, figures))
            except RunFailed as error:
                results.append(Result(job.name, None, str(error), str(folder / "ngspice.log")))
        return results


def no_runner(root, workers):
    raise AssertionError("the check reached ngspice")


def small(capsys, tmp_path, netlist="small.spice", *more):
    return run(capsys, CASES / netlist, "--design", SMALL, "--run", tmp_path / "runs", *more)


def test_light_currents_pass(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(current_density, "Runner", LogRunner("op_light.txt"))
    code, output = small(capsys, tmp_path)
    assert code == 0, output
    assert output.rstrip().endswith("CURRENT DENSITY PASS")
    for corner in ("tt", "ss", "ff"):
        for point in ("quiescent", "top"):
            name = f"{corner}_{point}"
            assert figure(output, f"{name}_cs_finger_ma") == pytest.approx(1.04e-3, rel=1e-6)
            assert figure(output, f"{name}_cas_finger_ma") == pytest.approx(1.03e-3, rel=1e-6)
            assert figure(output, f"{name}_side_p_ma") == pytest.approx(2.02e-3, rel=1e-6)
            assert figure(output, f"{name}_side_n_ma") == pytest.approx(2.03e-3, rel=1e-6)
    layers_printed = re.findall(r"^worst (\w+): ", output, re.M)
    assert "Via1" in layers_printed
    for layer in layers_printed:
        prefix = layer.lower()
        share = figure(output, f"{prefix}_share_pct")
        assert 0 < share < 100
        assert share == pytest.approx(100 * figure(output, f"{prefix}_current_ma") / figure(output, f"{prefix}_limit_ma"),
                                      rel=1e-4)
    assert (tmp_path / "runs" / "logs" / "ff_top.log").is_file()
    with (tmp_path / "runs" / "conductors.csv").open() as table:
        assert len(list(csv.DictReader(table))) == len(cascode_core.current_map(load_cascode_core(SMALL)))


def test_heavy_currents_fail(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(current_density, "Runner", LogRunner("op_heavy.txt"))
    code, output = small(capsys, tmp_path)
    assert code == 1, output
    assert output.rstrip().endswith("CURRENT DENSITY FAIL")
    assert figure(output, "via1_share_pct") > 100


@pytest.mark.parametrize("log, reason", [
    ("op_missing.txt", "ids_x5 was not printed"),
    ("op_not_a_number.txt", "ids_x5 = nan"),
    ("op_empty_value.txt", "ngspice reported 'Error: no such device or model name n.x1.x5.nsg13_hv_nmos'"),
])
def test_a_run_without_its_figures_is_an_error(capsys, tmp_path, monkeypatch, log, reason):
    monkeypatch.setattr(current_density, "Runner", LogRunner(log))
    code, output = small(capsys, tmp_path)
    assert code == 2
    last = output.rstrip().splitlines()[-1]
    assert last.startswith("CURRENT DENSITY ERROR: ") and reason in last
    assert "PASS" not in output and "FAIL" not in output


@pytest.mark.parametrize("argv, reason", [
    (["missing.spice"], "no netlist"),
    (["small_garbled.spice"], "value '1..2f' is not a number"),
    (["small_no_row.spice"], "belongs to no row"),
    (["small_short.spice"], "holds 3 real fingers of row cs"),
    (["small.spice", "--design", CASES / "absent.toml"], "cannot read the design file"),
    (["small.spice", "--design", CASES / "garbled.toml"], "not a valid TOML file"),
    (["small.spice", "--stage", CASES / "absent.toml"], "cannot read the design file"),
    (["small.spice", "--stage", CASES / "garbled.toml"], "not a valid TOML file"),
    (["small.spice", "--stage", CASES / "stage_bias_word.toml"], "'vg1_v' must be a number"),
    (["small.spice", "--workers", "0"], "--workers 0 must be 1 or more"),
])
def test_the_check_refuses_to_run(capsys, tmp_path, monkeypatch, argv, reason):
    monkeypatch.setattr(current_density, "Runner", no_runner)
    netlist, *more = argv
    code, output = run(capsys, CASES / netlist, "--design", SMALL, "--run", tmp_path / "runs", *more)
    assert code == 2
    assert output.rstrip().splitlines()[-1].startswith("CURRENT DENSITY ERROR: ")
    assert reason in output


def test_an_unknown_layer_in_the_map_is_an_error(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(current_density, "Runner", no_runner)
    mapped = cascode_core.current_map
    bus = SimpleNamespace(name="cs bus", layer="Metal7", size=2.0, shares=(("cs", 4),))
    monkeypatch.setattr(cascode_core, "current_map", lambda core: mapped(core) + [bus])
    code, output = small(capsys, tmp_path)
    assert code == 2
    assert "CURRENT DENSITY ERROR: cs bus: layer 'Metal7' has no current density limit" in output


# END TO END
def drain_columns(gds, net, cut=layers.VIA1):
    """Cuts of `cut` on every Metal1 column of `net` outside the thick oxide, that is, in the
    common-source row."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    # The routing stack as far up as the compiler draws it, each metal with its labels
    names = ["METAL1", "VIA1", "METAL2", "VIA2", "METAL3", "VIA3", "METAL4"]
    while not hasattr(layers, names[-1]):
        names.pop()
    stack = [extraction.make_layer(layout.layer(*getattr(layers, name)), name.lower()) for name in names]
    for lower, upper in zip(stack, stack[1:]):
        extraction.connect(lower)
        extraction.connect(lower, upper)
    extraction.connect(stack[-1])
    for metal, (_, _, text) in layers.METALS.items():
        if metal.upper() in names:
            labels = extraction.make_text_layer(layout.layer(*text), f"{metal.lower()}_text")
            extraction.connect(stack[names.index(metal.upper())], labels)
    extraction.extract_netlist()
    found = extraction.netlist().circuit_by_name(top.name).net_by_name(net)
    assert found is not None, f"no net {net} in {gds}"

    thick = db.Region(top.begin_shapes_rec(layout.layer(*layers.THICKGATEOX))).merged()
    vias = db.Region(top.begin_shapes_rec(layout.layer(*cut)))
    counts = []
    for column in extraction.shapes_of_net(found, stack[0], True).merged().each():
        column = db.Region(column)
        if (column & thick).is_empty():
            counts.append(vias.inside(column).count())
    return counts


@needs_tools
def test_drain_column_via1_against_a_hand_count(capsys, tmp_path):
    design = ROOT / "designs" / "cascode_core.toml"
    build = tmp_path / "build"
    subprocess.run([sys.executable, "-m", "aitch_bias.cli", "build", str(design), "--out", str(build)],
                   cwd=ROOT, check=True, capture_output=True)
    config = tmp_path / "extract.toml"
    config.write_text(f'include = ["signoff/driver.limits.toml"]\n\n[library]\ncells = ["cascode_core"]\n'
                      f'layout = "{build}/gds/{{cell}}.gds"\nschematic = "{build}/cells/{{cell}}.spice"\n'
                      f'parasitics = "rc"\n')
    subprocess.run(["signoff", "extract", str(config), "cascode_core", "--to", str(tmp_path / "extracted"),
                    "--out", str(tmp_path / "signoff")], cwd=ROOT, check=True, capture_output=True)
    netlist = tmp_path / "extracted" / "cascode_core.spice"

    code, output = run(capsys, netlist, "--design", design, "--run", tmp_path / "runs")
    assert code in (0, 1), output

    # Every common-source drain column lies between two fingers of one side.
    counts = drain_columns(build / "gds" / "cascode_core.gds", "d1p")
    assert counts and len(set(counts)) == 1, counts
    cuts = counts[0]

    instances = set()
    for line in netlist.read_text().splitlines():
        tokens = line.lower().split()
        if tokens and tokens[0].startswith("x") and "sg13_lv_nmos" in tokens and \
                tokens[2].split("__")[0] in ("gp", "gn"):
            instances.add(tokens[0])
    assert len(instances) == 2 * load_cascode_core(design).common_source.fingers

    with (tmp_path / "runs" / "conductors.csv").open() as table:
        rows = [row for row in csv.DictReader(table)
                if row["layer"] == "Via1" and re.match(r"cs column \d+ \(d1p\b", row["conductor"])]
    assert rows
    for row in rows:
        log = (tmp_path / "runs" / "logs" / f"{row['run']}.log").read_text()
        finger = max(abs(float(value)) for name, value in re.findall(r"^ids_(x\w+) = (\S+)$", log, re.M)
                     if name in instances)
        assert float(row["size"]) == cuts
        assert float(row["current_ma"]) == pytest.approx(2e3 * finger, rel=1e-6)
        assert float(row["share_pct"]) == pytest.approx(100 * 2e3 * finger / (0.4 * cuts), rel=1e-6)
    assert figure(output, "via1_share_pct") >= max(float(row["share_pct"]) for row in rows) - 1e-3

    # The Via2 that the map gives each source column of the common-source row are the ones drawn
    # over its Metal1 (the source strips carry their current up to the Metal3 sheet).
    with (tmp_path / "runs" / "conductors.csv").open() as table:
        mapped = sorted({float(row["size"]) for row in csv.DictReader(table)
                         if row["layer"] == "Via2" and re.match(r"cs column \d+ \(vss\)", row["conductor"])})
    drawn = sorted(set(drain_columns(build / "gds" / "cascode_core.gds", "vss", layers.VIA2)) - {0})
    assert mapped and mapped == drawn, (mapped, drawn)
