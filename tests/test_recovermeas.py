import numpy as np
import pytest

import rawfile
import rawwriter
import recovermeas


def recovery(start, final=1.2, tau=1e-6, end=40e-6):
    t = np.linspace(0, end, 40001)
    vout = final + (start - final) * np.exp(-t / tau)
    return {"time": t, "v(vout)": vout}


def measure(tmp_path, waveform):
    rawwriter.write(tmp_path / "recover.raw", [("Transient Analysis", waveform)])
    return recovermeas.measure(rawfile.read(tmp_path / "recover.raw")[0])


@pytest.mark.parametrize("start", [1.6, 0.6])
def test_exponential_return_from_either_side(tmp_path, start):
    figures, problems = measure(tmp_path, recovery(start))
    assert not problems
    expected = np.log(abs(start - 1.2) / 0.012)
    assert figures["t_back_us"] == pytest.approx(expected, rel=0.01)
    assert figures["vout_final_v"] == pytest.approx(1.2, abs=1e-4)


def test_run_stopped_once_flat_gives_the_same_time(tmp_path):
    whole, _ = measure(tmp_path, recovery(1.6))
    waveform = {name: values[:12001] for name, values in recovery(1.6).items()}
    stopped, problems = measure(tmp_path, waveform)
    assert not problems
    assert stopped["t_back_us"] == pytest.approx(whole["t_back_us"], abs=0.01)
    assert stopped["t_back_us"] == pytest.approx(np.log(0.4 / 0.012), rel=0.01)


def test_late_excursion_counts(tmp_path):
    waveform = recovery(1.6)
    t = waveform["time"]
    waveform["v(vout)"] += 0.05 * np.exp(-(((t - 20e-6) / 0.2e-6) ** 2))
    figures, problems = measure(tmp_path, waveform)
    assert not problems
    leave = 0.2 * np.sqrt(np.log(0.05 / 0.012))
    assert figures["t_back_us"] == pytest.approx(20 + leave, abs=0.02)


def test_drifting_window_leaves_the_figure_out(tmp_path):
    waveform = recovery(1.6, tau=30e-6)
    figures, problems = measure(tmp_path, waveform)
    assert "t_back_us" in problems and "t_back_us" not in figures
    assert figures["final_drift_mv"] > 1


def test_state_at_vin_is_not_a_recovery(tmp_path):
    figures, problems = measure(tmp_path, recovery(1.96, final=1.961))
    assert "t_back_us" in problems and "t_back_us" not in figures


def test_short_run_fails(tmp_path):
    with pytest.raises(ValueError):
        measure(tmp_path, recovery(1.6, end=4e-6))


def test_truncated_raw_fails(tmp_path):
    rawwriter.write(tmp_path / "recover.raw", [("Transient Analysis", recovery(1.6))])
    blob = (tmp_path / "recover.raw").read_bytes()
    (tmp_path / "recover.raw").write_bytes(blob[: len(blob) // 3 + 5])
    with pytest.raises(ValueError):
        recovermeas.measure(rawfile.read(tmp_path / "recover.raw")[0])
