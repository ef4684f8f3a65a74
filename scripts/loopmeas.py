"""Loop gain from a double injection at the pass gate, and its margins.

The bench runs two AC analyses across a 0 V probe between the amplifier
side (a) and the pass gate (b): voltage injection, then current injection
into a. Middlebrook's combination gives the loop gain with both paths closed.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402
import settle  # noqa: E402


def loop_gain(tv, ti):
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequency, gain):
    """Phase margin (deg), unity-gain frequency (Hz) and gain margin (dB) of T(f)."""
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 0:
        raise settle.MeasureError("loop gain is below 1 at the lowest frequency")
    phase -= 360 * np.round(phase[0] / 360)
    log_f = np.log10(frequency)
    unity = settle.crossing(log_f, magnitude, 0.0, rising=False, after=log_f[0] - 1)
    ugf = 10 ** unity
    pm = 180 + float(np.interp(unity, log_f, phase))
    below = phase < -180
    if below.any():
        flip = settle.crossing(log_f, phase, -180.0, rising=False, after=log_f[0] - 1)
        gm = -float(np.interp(flip, log_f, magnitude))
    else:
        gm = float("inf")
    return pm, ugf, gm


def measure(plots):
    if len(plots) < 2:
        raise settle.MeasureError("the loop raw file needs two AC plots")
    voltage, current = plots[0], plots[1]
    frequency = np.real(voltage["frequency"])
    tv = -voltage["v(a)"] / voltage["v(b)"]
    load = -current["i(vinj)"]
    ti = (1 - load) / load
    gain = loop_gain(tv, ti)
    pm, ugf, gm = margins(frequency, gain)
    # A1 with A2 and the pass gate on its output: gate over feedback at the lowest frequency,
    # where the filter keeps A2's input at zero
    a1_gain = np.abs(voltage["v(a)"][0] / voltage["v(vfb)"][0])
    return {
        "pm_deg": pm,
        "ugf_mhz": ugf * 1e-6,
        "gm_db": min(gm, 999.0),
        "t_dc_db": 20 * np.log10(np.abs(gain[0])),
        "a1_gain_db": 20 * np.log10(a1_gain),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    plots = rawfile.read(os.path.join(folder, "loop.raw"))
    for name, value in measure(plots).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
