import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("transient_cost", ROOT / "benches" / "transient_cost.py")
transient_cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(transient_cost)

GOOD = (CASES / "transient_cost_good.txt").read_text()


def test_good_log():
    # 3.709 - 0.320 s over 2529 points, by hand 1.340 ms a point
    points, wall, figures = transient_cost.parse(GOOD, "good.log", outer_wall=4.0)
    assert points == 2529
    assert figures["ss_peak_ghz"] == 23.5
    assert wall == pytest.approx(3.389)
    assert 1e3 * wall / points == pytest.approx(1.340, abs=1e-3)


@pytest.mark.parametrize("text", [
    (CASES / "transient_cost_garbled.txt").read_text(),
    GOOD.replace("3.709", "3.7o9"),
    GOOD.replace("-4.35361", "nan"),
    "",
    GOOD.replace("Accepted timepoints = 2529\n", ""),
    GOOD.replace("Total elapsed time (seconds) = 3.709 \n", ""),
    GOOD.replace("idd_ma = 5.59427\n", ""),
    GOOD.replace("ss_gain_24g_db = 5.71234\n", ""),
    GOOD.replace("ss_peak_ghz = 23.5", "ss_peak_ghz = 50"),
    GOOD.replace("ss_peak_ghz = 23.5", "ss_peak_ghz = 10"),
])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(SystemExit):
        transient_cost.parse(text, "case.log", outer_wall=4.0)


def test_points_just_under_the_maximum_step_fail():
    transient_cost.parse(GOOD.replace("= 2529", "= 2500"), "case.log")
    with pytest.raises(SystemExit):
        transient_cost.parse(GOOD.replace("= 2529", "= 2499"), "case.log")


def test_inner_clock_longer_than_the_run_fails():
    transient_cost.parse(GOOD, "case.log", outer_wall=3.39)
    with pytest.raises(SystemExit):
        transient_cost.parse(GOOD, "case.log", outer_wall=3.38)
