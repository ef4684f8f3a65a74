import math

import numpy as np
import pytest

from model import loop


def test_integrator_with_pole_margin():
    # T = K / (s (1 + s/p)) with K = p: crossover where w sqrt(1 + (w/p)^2) = p
    p = 2 * math.pi * 1e6
    f = np.logspace(3, 9, 20001)
    s = 2j * math.pi * f
    pm, fc, gm = loop.margins(f, p / (s * (1 + s / p)))
    wc = p * math.sqrt((math.sqrt(5) - 1) / 2)
    assert fc == pytest.approx(wc / (2 * math.pi), rel=1e-3)
    assert pm == pytest.approx(90 - math.degrees(math.atan(wc / p)), abs=0.1)
    assert gm == math.inf


def test_three_pole_gain_margin():
    # T = K / (1 + s/p)^3 turns through -180 deg at sqrt(3) p, where |T| = K / 8
    f = np.logspace(2, 9, 20001)
    s = 2j * math.pi * f
    pm, fc, gm = loop.margins(f, 4 / (1 + s / (2 * math.pi * 1e5)) ** 3)
    assert gm == pytest.approx(20 * math.log10(8 / 4), abs=0.02)
    # a factor of 2 in the gain moves the margin by 6 dB
    _, _, gm_double = loop.margins(f, 8 / (1 + s / (2 * math.pi * 1e5)) ** 3)
    assert gm - gm_double == pytest.approx(6.02, abs=0.05)


def test_margin_fails_below_unity():
    f = np.logspace(2, 6, 100)
    with pytest.raises(loop.ModelError):
        loop.margins(f, 0.5 / (1 + 1j * f / 1e3))


def example_loop(**changes):
    stage = loop.PassStage(gm=14.5e-3, go=1 / 584 + 1e-3 / 1.2, c_gate=0.82e-12)
    values = dict(gm1=78e-6, g1=78e-6 / 87, c1=0.3e-12, cc=6e-12, rz=5e3, gm6=300e-6,
                  g2=1.8e-6, c2=0.2e-12, gm_a2=300e-6, f_a2=100e6, tau=14e-6, co=200e-12,
                  beta=0.5, alpha=0.0, stage=stage)
    values.update(changes)
    return loop.Loop(**values)


def test_dc_loop_gain_is_a1_times_pass_stage():
    path = example_loop()
    expected = path.gm1 / path.g1 * path.gm6 / path.g2 * path.beta * path.stage.gm / path.stage.go
    assert abs(path.gain(np.array([1e-3]))[0]) == pytest.approx(expected, rel=1e-3)


def test_a2_path_alone_is_flat_above_the_filter():
    # with A1's transconductance at zero, mid-band T = k gm_p Zo in the Miller band with k = gm_a2 / gm6
    path = example_loop(gm1=0.0, c1=1e-18, rz=0.0)
    f = np.array([1e6])
    zo = 1 / (path.stage.go + 2j * math.pi * f * path.co)
    expected = path.gm_a2 / path.gm6 * path.stage.gm * np.abs(zo)
    assert abs(path.gain(f)[0]) == pytest.approx(expected[0], rel=0.02)
    # A2's pole does not act at 1 MHz, but a swapped pole (at 1 MHz) does
    swapped = example_loop(gm1=0.0, c1=1e-18, rz=0.0, f_a2=1e6)
    assert abs(swapped.gain(f)[0]) == pytest.approx(expected[0] / math.sqrt(2), rel=0.02)


def test_missing_bench_figure_fails():
    assert loop.need({"gm_ms": 1.0, "ro_kohm": 2.0}, "ro_kohm", "gm_ms") == [2.0, 1.0]
    with pytest.raises(loop.ModelError):
        loop.need({"gm_ms": 1.0}, "gm_ms", "ro_kohm")
