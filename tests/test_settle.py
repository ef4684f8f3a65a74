import numpy as np
import pytest

import rawfile
import settle
from test_rawfile import ngspice_raw


def test_rc_step_settles_at_4_6_tau(tmp_path):
    plot = rawfile.read(ngspice_raw(tmp_path, "rc_step.sp", "rc_step.raw"))[0]
    t, v = plot["time"], plot["v(out)"]
    start = settle.crossing(t, plot["v(in)"], 0.5)
    assert start == pytest.approx(1.0005e-6, rel=1e-3)
    assert settle.settling_time(t, v, start, t[-1], 1.0, 0.01) == pytest.approx(4.605e-6, rel=0.01)
    assert settle.settling_time(t, v, start, t[-1], 1.0, 0.10) == pytest.approx(2.303e-6, rel=0.01)


def test_crossing_direction():
    t = np.linspace(0, 4, 401)
    v = np.abs((t % 2) - 1)
    assert settle.crossing(t, v, 0.5, rising=False) == pytest.approx(0.5, abs=1e-6)
    assert settle.crossing(t, v, 0.5, rising=True) == pytest.approx(1.5, abs=1e-6)
    assert settle.crossing(t, v, 0.5, rising=True, after=2) == pytest.approx(3.5, abs=1e-6)
    with pytest.raises(settle.MeasureError):
        settle.crossing(t, v, 2.0)


def test_window_mean():
    t = np.linspace(0, 10, 1001)
    assert settle.window_mean(t, 3 * t, 2, 4) == pytest.approx(9.0)
    with pytest.raises(settle.MeasureError):
        settle.window_mean(t, t, 4, 2)


def test_settling_from_above_and_below():
    t = np.linspace(0, 10, 10001)
    rising = 1 - np.exp(-t)
    falling = 1 + np.exp(-t / 2)
    assert settle.settling_time(t, rising, 0, 10, 1.0, 0.01) == pytest.approx(4.605, abs=2e-3)
    assert settle.settling_time(t, falling, 0, 10, 1.0, 0.01) == pytest.approx(9.21, abs=3e-3)


def test_unsettled_fails():
    t = np.linspace(0, 1, 101)
    with pytest.raises(settle.MeasureError):
        settle.settling_time(t, np.sin(40 * t), 0, 1, 1.0, 0.01)


def test_flat_mean_takes_a_flat_window_and_refuses_a_moving_one():
    t = np.linspace(0, 10e-6, 1001)
    v = 1.2 + np.where(t < 5e-6, 1e-3 * (5e-6 - t) / 5e-6 * 10, 0.0)
    assert settle.flat_mean(t, v, 5e-6, 10e-6, 1e-3) == pytest.approx(1.2)
    with pytest.raises(settle.MeasureError):
        settle.flat_mean(t, v, 3e-6, 8e-6, 1e-3)
