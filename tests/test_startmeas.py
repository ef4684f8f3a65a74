import numpy as np
import pytest

import rawfile
import rawwriter
import startmeas

# EN edges of the start bench: cold start, two power-downs and two wakes
COLD, DOWN, WAKE, DOWN_LEAK, WAKE_LEAK, END = 1e-6, 20e-6, 25e-6, 35e-6, 40e-6, 76e-6


def rise(t, begin, tau):
    return 1.2 * (1 - np.exp(-(t - begin) / tau))


def start_waveform(first_bump, second_bump, wake_tau=0.3e-6, leak_tau=0.5e-6):
    t = np.linspace(0, END, 76001)
    on = ((t > COLD) & (t < DOWN)) | ((t > WAKE) & (t < DOWN_LEAK)) | (t > WAKE_LEAK)
    en = np.where(on, 1.8, 0.0)
    vout = np.zeros_like(t)
    cold = (t > COLD) & (t < DOWN)
    vout[cold] = rise(t[cold], COLD, 1e-6)
    vout[cold] += first_bump * np.exp(-(((t[cold] - 12e-6) / 0.2e-6) ** 2))
    vout[cold] += second_bump * np.exp(-(((t[cold] - 16e-6) / 0.2e-6) ** 2))
    wake = (t > WAKE) & (t < DOWN_LEAK)
    vout[wake] = rise(t[wake], WAKE, wake_tau)
    leak = t > WAKE_LEAK
    vout[leak] = rise(t[leak], WAKE_LEAK, leak_tau)
    ready = ((t > 13e-6) & (t < DOWN)) | ((t > 26.5e-6) & (t < DOWN_LEAK)) | (t > 42e-6)
    supply = -(1e-3 + 30e-3 * np.exp(-(((t - 5e-6) / 0.3e-6) ** 2)))
    return {"time": t, "v(vout)": vout, "v(en)": en, "v(ready)": np.where(ready, 1.8, 0.0),
            "i(vsup)": supply}


def measure(tmp_path, waveform):
    rawwriter.write(tmp_path / "start.raw", [("Transient Analysis", waveform)])
    return startmeas.measure(rawfile.read(tmp_path / "start.raw")[0], 1.8)


def test_known_start(tmp_path):
    figures, problems = measure(tmp_path, start_waveform(0, 0))
    assert not problems
    assert figures["final_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["t_cold_us"] == pytest.approx(4.605, rel=0.01)
    assert figures["t_wake_us"] == pytest.approx(0.3 * 4.605, rel=0.02)
    assert figures["t_wake_leak_us"] == pytest.approx(0.5 * 4.605, rel=0.02)
    assert figures["t_ready_us"] == pytest.approx(12.0, abs=0.01)
    assert figures["t_ready_wake_us"] == pytest.approx(1.5, abs=0.01)
    assert figures["t_ready_wake_leak_us"] == pytest.approx(2.0, abs=0.01)
    assert figures["inrush_ma"] == pytest.approx(31.0, rel=0.01)
    assert figures["peak_mv"] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("taus", [(0.3e-6, 0.6e-6), (0.6e-6, 0.3e-6)])
def test_each_wake_in_its_own_span(tmp_path, taus):
    figures, problems = measure(tmp_path, start_waveform(0, 0, *taus))
    assert not problems
    assert figures["t_wake_us"] == pytest.approx(taus[0] * 4.605e6, rel=0.02)
    assert figures["t_wake_leak_us"] == pytest.approx(taus[1] * 4.605e6, rel=0.02)


@pytest.mark.parametrize("bumps", [(0.04, 0.02), (0.02, 0.04)])
def test_wake_peaks_in_either_order(tmp_path, bumps):
    waveform = start_waveform(0, 0)
    t = waveform["time"]
    waveform["v(vout)"] += bumps[0] * np.exp(-(((t - 30e-6) / 0.2e-6) ** 2))
    waveform["v(vout)"] += bumps[1] * np.exp(-(((t - 45e-6) / 0.2e-6) ** 2))
    figures, problems = measure(tmp_path, waveform)
    assert not problems
    assert figures["peak_wake_mv"] == pytest.approx(bumps[0] * 1e3, abs=0.5)
    assert figures["peak_wake_leak_mv"] == pytest.approx(bumps[1] * 1e3, abs=0.5)


@pytest.mark.parametrize("bumps", [(0.05, 0.02), (0.02, 0.05)])
def test_peak_and_settling_with_bumps_in_either_order(tmp_path, bumps):
    figures, problems = measure(tmp_path, start_waveform(*bumps))
    assert not problems
    assert figures["peak_mv"] == pytest.approx(50, abs=0.5)
    leave = 0.2 * np.sqrt(np.log(bumps[1] / 0.012))
    assert figures["t_cold_us"] == pytest.approx(15 + leave, abs=0.02)


def test_first_wake_unsettled_at_its_power_down(tmp_path):
    waveform = start_waveform(0, 0)
    t = waveform["time"]
    late = (t > 30e-6) & (t < DOWN_LEAK)
    waveform["v(vout)"][late] = 1.25
    figures, problems = measure(tmp_path, waveform)
    assert "t_wake_us" in problems and "t_wake_us" not in figures
    assert figures["t_wake_leak_us"] == pytest.approx(0.5 * 4.605, rel=0.02)


def test_unsettled_wake_is_left_out(tmp_path):
    waveform = start_waveform(0, 0)
    late = waveform["time"] > WAKE_LEAK
    waveform["v(vout)"][late] = 1.2 + 0.1 * np.sin(2e7 * waveform["time"][late])
    figures, problems = measure(tmp_path, waveform)
    for name in ("final_v", "t_wake_us", "t_wake_leak_us", "t_cold_us", "peak_mv"):
        assert name in problems and name not in figures
    assert figures["t_ready_us"] == pytest.approx(12.0, abs=0.01)


def test_slow_relaxation_is_no_final_value(tmp_path):
    waveform = start_waveform(0, 0)
    late = waveform["time"] > WAKE_LEAK
    # 2 mV over the last 5 us, inside the 1 % band all along
    waveform["v(vout)"][late] += 400 * (END - waveform["time"][late])
    figures, problems = measure(tmp_path, waveform)
    assert "final_v" in problems and "t_wake_us" not in figures


def test_short_run_is_no_final_value(tmp_path):
    waveform = {name: values[:70001] for name, values in start_waveform(0, 0).items()}
    figures, problems = measure(tmp_path, waveform)
    assert "final_v" in problems and "t_cold_us" not in figures


def test_single_wake_fails(tmp_path):
    waveform = start_waveform(0, 0)
    waveform["v(en)"][waveform["time"] > DOWN_LEAK] = 1.8
    with pytest.raises(ValueError):
        measure(tmp_path, waveform)


def test_no_wake_fails(tmp_path):
    waveform = start_waveform(0, 0)
    waveform["v(en)"] = np.where(waveform["time"] > COLD, 1.8, 0.0)
    with pytest.raises(ValueError):
        measure(tmp_path, waveform)


def test_garbled_raw_fails(tmp_path):
    rawwriter.write(tmp_path / "start.raw", [("Transient Analysis", start_waveform(0, 0))])
    data = (tmp_path / "start.raw").read_bytes()
    (tmp_path / "start.raw").write_bytes(data[: len(data) // 2])
    with pytest.raises(ValueError):
        startmeas.measure(rawfile.read(tmp_path / "start.raw")[0], 1.8)
