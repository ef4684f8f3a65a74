import numpy as np
import pytest

import rawfile
import rawwriter
import startmeas


def start_waveform(first_bump, second_bump):
    t = np.linspace(0, 61e-6, 61001)
    en = np.where((t > 1e-6) & (t < 20e-6) | (t > 25e-6), 1.8, 0.0)
    vout = np.zeros_like(t)
    cold = (t > 1e-6) & (t < 20e-6)
    vout[cold] = 1.2 * (1 - np.exp(-(t[cold] - 1e-6) / 1e-6))
    vout[cold] += first_bump * np.exp(-(((t[cold] - 12e-6) / 0.2e-6) ** 2))
    vout[cold] += second_bump * np.exp(-(((t[cold] - 16e-6) / 0.2e-6) ** 2))
    wake = t > 25e-6
    vout[wake] = 1.2 * (1 - np.exp(-(t[wake] - 25e-6) / 0.3e-6))
    ready = np.where((t > 13e-6) & (t < 20e-6) | (t > 26.5e-6), 1.8, 0.0)
    supply = -(1e-3 + 30e-3 * np.exp(-(((t - 5e-6) / 0.3e-6) ** 2)))
    return {"time": t, "v(vout)": vout, "v(en)": en, "v(ready)": ready, "i(vsup)": supply}


def test_known_start(tmp_path):
    rawwriter.write(tmp_path / "start.raw", [("Transient Analysis", start_waveform(0, 0))])
    figures, problems = startmeas.measure(rawfile.read(tmp_path / "start.raw")[0], 1.8)
    assert not problems
    assert figures["t_cold_us"] == pytest.approx(4.605, rel=0.01)
    assert figures["t_wake_us"] == pytest.approx(0.3 * 4.605, rel=0.02)
    assert figures["t_ready_us"] == pytest.approx(12.0, abs=0.01)
    assert figures["t_ready_wake_us"] == pytest.approx(1.5, abs=0.01)
    assert figures["inrush_ma"] == pytest.approx(31.0, rel=0.01)
    assert figures["peak_mv"] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("bumps", [(0.05, 0.02), (0.02, 0.05)])
def test_peak_and_settling_with_bumps_in_either_order(tmp_path, bumps):
    rawwriter.write(tmp_path / "start.raw", [("Transient Analysis", start_waveform(*bumps))])
    figures, problems = startmeas.measure(rawfile.read(tmp_path / "start.raw")[0], 1.8)
    assert not problems
    assert figures["peak_mv"] == pytest.approx(50, abs=0.5)
    leave = 0.2 * np.sqrt(np.log(bumps[1] / 0.012))
    assert figures["t_cold_us"] == pytest.approx(15 + leave, abs=0.02)


def test_unsettled_wake_is_left_out(tmp_path):
    waveform = start_waveform(0, 0)
    late = waveform["time"] > 25e-6
    waveform["v(vout)"][late] = 1.2 + 0.1 * np.sin(2e7 * waveform["time"][late])
    rawwriter.write(tmp_path / "start.raw", [("Transient Analysis", waveform)])
    figures, problems = startmeas.measure(rawfile.read(tmp_path / "start.raw")[0], 1.8)
    for name in ("final_v", "t_wake_us", "t_cold_us", "peak_mv"):
        assert name in problems and name not in figures
    assert figures["t_ready_us"] == pytest.approx(12.0, abs=0.01)


def test_slow_relaxation_is_no_final_value(tmp_path):
    waveform = start_waveform(0, 0)
    late = waveform["time"] > 25e-6
    # 2 mV over the last 5 us, inside the 1 % band all along
    waveform["v(vout)"][late] += 400 * (61e-6 - waveform["time"][late])
    rawwriter.write(tmp_path / "start.raw", [("Transient Analysis", waveform)])
    figures, problems = startmeas.measure(rawfile.read(tmp_path / "start.raw")[0], 1.8)
    assert "final_v" in problems and "t_wake_us" not in figures


def test_short_run_is_no_final_value(tmp_path):
    waveform = {name: values[:40001] for name, values in start_waveform(0, 0).items()}
    rawwriter.write(tmp_path / "start.raw", [("Transient Analysis", waveform)])
    figures, problems = startmeas.measure(rawfile.read(tmp_path / "start.raw")[0], 1.8)
    assert "final_v" in problems and "t_cold_us" not in figures


def test_no_wake_fails(tmp_path):
    waveform = start_waveform(0, 0)
    waveform["v(en)"] = np.where(waveform["time"] > 1e-6, 1.8, 0.0)
    rawwriter.write(tmp_path / "start.raw", [("Transient Analysis", waveform)])
    with pytest.raises(ValueError):
        startmeas.measure(rawfile.read(tmp_path / "start.raw")[0], 1.8)
