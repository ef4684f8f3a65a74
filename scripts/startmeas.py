"""Post-processing of the start bench: cold start and warm wake settling, peak and inrush."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402
import settle  # noqa: E402

TOLERANCE = 0.01

# The final value is the mean of the last 5 us, which must start 30 us or more after the wake and
# move by 1 mV or less, so that a slow relaxation is never taken for a settled output.
FINAL_SPAN = 5e-6
FINAL_DELAY = 30e-6
FINAL_DRIFT = 1e-3


def measure(plot, vdd):
    """Figures of one start run, and the reasons for any figure that could not be taken."""
    t = plot["time"]
    vout = plot["v(vout)"]
    en = plot["v(en)"]
    ready = plot["v(ready)"]
    supply = -plot["i(vsup)"]
    half = vdd / 2

    cold = settle.crossing(t, en, half, rising=True)
    down = settle.crossing(t, en, half, rising=False, after=cold)
    wake = settle.crossing(t, en, half, rising=True, after=down)
    end = t[-1]
    cold_span = (t >= cold) & (t <= down)
    wake_span = t >= wake

    steps = {
        "t_ready_us": lambda: (settle.crossing(t, ready, half, True, cold) - cold) * 1e6,
        "t_ready_wake_us": lambda: (settle.crossing(t, ready, half, True, wake) - wake) * 1e6,
        "inrush_ma": lambda: float(np.max(supply[cold_span])) * 1e3,
    }
    settled = {
        "t_cold_us": lambda: settle.settling_time(t, vout, cold, down, final, TOLERANCE) * 1e6,
        "t_wake_us": lambda: settle.settling_time(t, vout, wake, end, final, TOLERANCE) * 1e6,
        "peak_mv": lambda: (float(np.max(vout[cold_span])) - final) * 1e3,
        "peak_wake_mv": lambda: (float(np.max(vout[wake_span])) - final) * 1e3,
    }

    # Cold start and wake end in the same state (code, load, clock stopped), so both settle
    # toward the wake's final value.
    figures, problems = {}, {}
    try:
        if end - wake < FINAL_DELAY + FINAL_SPAN:
            raise settle.MeasureError(f"the run ends {end - wake:.3g} s after the wake")
        final = settle.flat_mean(t, vout, end - FINAL_SPAN, end, FINAL_DRIFT)
        figures["final_v"] = final
        steps.update(settled)
    except settle.MeasureError as error:
        problems.update({name: f"no final value: {error}" for name in ["final_v", *settled]})

    for name, step in steps.items():
        try:
            figures[name] = step()
        except settle.MeasureError as error:
            problems[name] = str(error)
    return figures, problems


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    plots = rawfile.read(os.path.join(folder, "start.raw"))
    figures, problems = measure(plots[0], vdd)
    settle.report(figures, problems)


if __name__ == "__main__":
    main()
