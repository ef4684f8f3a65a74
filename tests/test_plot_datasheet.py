import math

import pytest

import plot_datasheet
from plot_datasheet import PlotError, check_sim, count_outside, read_figures

LOG = """\
Circuit: * loadstep
vpre                =  1.200400e+00
undershoot_mv = 46.05
overshoot_mv = 57.373
vsup#branch                       -8.52658e-08
overshoot_mv = 58.5
Note: Simulation executed from .control section
"""


def write_log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return str(path)


def test_figures_of_a_log(tmp_path):
    path = write_log(tmp_path, LOG)
    figures = read_figures(path, ["undershoot_mv", "overshoot_mv", "vpre"])
    assert figures == {"undershoot_mv": 46.05, "overshoot_mv": 58.5, "vpre": 1.2004}


@pytest.mark.parametrize("text", [
    LOG.replace("undershoot_mv = 46.05", ""),
    LOG.replace("46.05", "4x.05"),
    LOG.replace("46.05", "nan"),
    "",
])
def test_missing_or_garbled_figure_fails(tmp_path, text):
    with pytest.raises(PlotError):
        read_figures(write_log(tmp_path, text), ["undershoot_mv"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(PlotError):
        read_figures(str(tmp_path / "run.log"), ["undershoot_mv"])


MET = "loop tt_27C_1v80 iload=0.01: pm_deg=96.2\nrow gain_margin, met on the schematic: 13 dB\n"
MISSED = "row phase_margin, missed on the schematic: 33.3 deg (at least 45)\n"
BROKEN = "row cold_start, not measured: 1 of 1 runs gave no value\n"
VOID = ("loadstep tt_27C_1v80: bogus: no such command available in ngspice; "
        "see build/plots/loadstep/spec/loadstep/tt_27C_1v80/run.log\n")


def test_met_and_missed_rows_pass():
    assert check_sim(0, MET) == []
    assert check_sim(1, MET + MISSED) == [MISSED.strip()]


@pytest.mark.parametrize("returncode, output", [
    (1, MET + BROKEN),
    (1, VOID + MISSED),
    (0, VOID),
    (0, BROKEN),
    (1, MET + "loop: the post of bench loop exited with 1: MeasureError\n"),
    (1, MET),
    (2, MET),
    (1, ""),
])
def test_failed_run_fails(returncode, output):
    with pytest.raises(PlotError):
        check_sim(returncode, output)


def test_count_outside_the_limit():
    assert plot_datasheet.ACCURACY_LIMIT_PCT == 0.5
    assert count_outside([0.3, 0.6, -0.7, 0.1, -0.45]) == 2
    assert count_outside([-0.5, 0.5, 0.51]) == 1


@pytest.mark.parametrize("values", [[], [0.1, math.nan], [[0.1, 0.2]]])
def test_count_outside_rejects_bad_values(values):
    with pytest.raises(ValueError):
        count_outside(values)
