"""Post-processing of the recover bench: time from release until VOUT stays within 1 %."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402
import settle  # noqa: E402

TOLERANCE = 0.01
WINDOW = 5e-6
FLAT = 1e-3
NOMINAL = 1.2
REGULATED = 0.02


def measure(plot):
    """Figures of one recover run, and the reasons for any figure that could not be taken."""
    t = plot["time"]
    vout = plot["v(vout)"]
    end = t[-1]
    figures, problems = {}, {}

    window = t >= end - WINDOW
    if end <= WINDOW or np.count_nonzero(window) < 2:
        raise settle.MeasureError(f"run of {end:g} s is shorter than the final window")
    final = settle.window_mean(t, vout, end - WINDOW, end)
    drift = float(np.max(vout[window]) - np.min(vout[window]))
    figures["vout_final_v"] = final
    figures["final_drift_mv"] = drift * 1e3

    # A flat window far from 1.2 V is the second state at VIN, not a recovery.
    if drift > FLAT:
        problems["t_back_us"] = f"final window not flat ({drift * 1e3:.2f} mV)"
    elif abs(final - NOMINAL) > REGULATED * NOMINAL:
        problems["t_back_us"] = f"final value {final:.4f} V is not the regulated state"
    else:
        try:
            figures["t_back_us"] = settle.settling_time(t, vout, t[0], end, final, TOLERANCE) * 1e6
        except settle.MeasureError as error:
            problems["t_back_us"] = str(error)
    return figures, problems


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    plots = rawfile.read(os.path.join(folder, "recover.raw"))
    figures, problems = measure(plots[0])
    settle.report(figures, problems)


if __name__ == "__main__":
    main()
