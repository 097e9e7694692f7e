import pytest

from aitch_bias.runner import RunFailed, figures_of


def test_figures_are_read():
    assert figures_of("gain = 1.5\nphase = -2e-3\n", ("gain", "phase"), "run") == {"gain": 1.5, "phase": -0.002}


def test_an_error_line_is_named_whole():
    log = "gain = 1.5\nError: no such vector v(x1.d1p)\n"
    with pytest.raises(RunFailed, match=r"ngspice reported 'Error: no such vector v\(x1.d1p\)'"):
        figures_of(log, ("gain",), "run")


@pytest.mark.parametrize("log, message", [
    ("phase = 1\n", "'gain' was not printed"),
    ("gain = nan\n", "'gain' printed 'nan', not a number"),
    ("gain = \n", "'gain' printed '', not a number"),
])
def test_a_missing_or_garbled_figure_fails(log, message):
    with pytest.raises(RunFailed, match=message):
        figures_of(log, ("gain",), "run")
