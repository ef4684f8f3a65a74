import numpy as np
import pytest
from scipy.optimize import brentq

import loopmeas
import rawfile
import rawwriter
import settle

FREQUENCY = np.logspace(1, 9, 321)


def forward(s, a0, poles):
    gain = a0 * np.ones_like(s)
    for pole in poles:
        gain = gain / (1 + s / (2 * np.pi * pole))
    return gain


def probe_plots(a0, poles, source, load_r, load_c):
    """Voltage and current injection across a 0 V probe between a driver and its load."""
    s = 2j * np.pi * FREQUENCY
    gain = forward(s, a0, poles)
    load = 1 / (1 / load_r + s * load_c)
    tv = gain + source / load
    vb = 1 / (1 + tv)
    va = -tv * vb
    node = 1 / (1 / load + (1 + gain) / source)
    return [
        ("AC Analysis", {"frequency": FREQUENCY + 0j, "v(a)": va, "v(b)": vb, "i(vinj)": -vb / load,
                         "v(vfb)": va / (2 * gain)}),
        ("AC Analysis", {"frequency": FREQUENCY + 0j, "v(a)": node, "v(b)": node,
                         "i(vinj)": -node / load, "v(vfb)": node / (2 * gain)}),
    ]


def true_margin(a0, poles, source, load_r, load_c):
    def gain(f):
        s = 2j * np.pi * f
        load = 1 / (1 / load_r + s * load_c)
        return forward(np.array([s]), a0, poles)[0] * load / (load + source)

    ugf = brentq(lambda f: abs(gain(f)) - 1, 1, 1e9)
    phase = np.angle(gain(ugf), deg=True)
    return 180 + phase, ugf


@pytest.mark.parametrize("poles", [(1e3, 1e6), (1e3, 3e5), (1e2, 1e6, 5e6)])
def test_known_loop(tmp_path, poles):
    args = (1000, poles, 5e3, 10e3, 1e-12)
    rawwriter.write(tmp_path / "loop.raw", probe_plots(*args))
    figures = loopmeas.measure(rawfile.read(tmp_path / "loop.raw"))
    pm, ugf = true_margin(*args)
    if pm > 180:
        pm -= 360
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(ugf * 1e-6, rel=0.02)
    lowest = abs(forward(np.array([2j * np.pi * FREQUENCY[0]]), 1000, poles)[0])
    assert figures["a1_gain_db"] == pytest.approx(20 * np.log10(2 * lowest), abs=0.01)
    assert figures["t_dc_db"] == pytest.approx(20 * np.log10(lowest * 10 / 15), abs=0.05)


def test_gain_margin_of_three_poles(tmp_path):
    rawwriter.write(tmp_path / "loop.raw", probe_plots(100, (1e3, 1e5, 1e6), 1e3, 1e6, 1e-15))
    figures = loopmeas.measure(rawfile.read(tmp_path / "loop.raw"))
    s = 2j * np.pi * FREQUENCY
    gain = forward(s, 100, (1e3, 1e5, 1e6))
    flip = np.argmin(np.abs(np.unwrap(np.angle(gain)) + np.pi))
    assert figures["gm_db"] == pytest.approx(-20 * np.log10(abs(gain[flip])), abs=0.5)


def test_formula_recovers_the_loaded_gain():
    s = 2j * np.pi * FREQUENCY
    gain = forward(s, 300, (1e4,))
    load, source = 2e3, 7e3
    tv = gain + source / load
    ti = (1 + gain) * load / source
    assert np.allclose(loopmeas.loop_gain(tv, ti), gain * load / (load + source))


def test_gain_below_one_fails(tmp_path):
    rawwriter.write(tmp_path / "loop.raw", probe_plots(0.5, (1e3,), 5e3, 10e3, 1e-12))
    with pytest.raises(settle.MeasureError):
        loopmeas.measure(rawfile.read(tmp_path / "loop.raw"))


def test_one_plot_fails(tmp_path):
    rawwriter.write(tmp_path / "loop.raw", probe_plots(1000, (1e3, 1e6), 5e3, 10e3, 1e-12)[:1])
    with pytest.raises(settle.MeasureError):
        loopmeas.measure(rawfile.read(tmp_path / "loop.raw"))
