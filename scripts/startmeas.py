"""Post-processing of the start bench: cold start and warm wake settling, peak and inrush."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402
import settle  # noqa: E402

TOLERANCE = 0.01

# The final value is the mean of the last 5 us, which must start 30 us or more after the last wake
# and move by 1 mV or less, so that a slow relaxation is never taken for a settled output.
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
    down_leak = settle.crossing(t, en, half, rising=False, after=wake)
    wake_leak = settle.crossing(t, en, half, rising=True, after=down_leak)
    end = t[-1]
    cold_span = (t >= cold) & (t <= down)
    wake_span = (t >= wake) & (t <= down_leak)
    leak_span = t >= wake_leak

    steps = {
        "t_ready_us": lambda: (settle.crossing(t, ready, half, True, cold) - cold) * 1e6,
        "t_ready_wake_us": lambda: (settle.crossing(t, ready, half, True, wake) - wake) * 1e6,
        "t_ready_wake_leak_us":
            lambda: (settle.crossing(t, ready, half, True, wake_leak) - wake_leak) * 1e6,
        "inrush_ma": lambda: float(np.max(supply[cold_span])) * 1e3,
    }
    settled = {
        "t_cold_us": lambda: settle.settling_time(t, vout, cold, down, final, TOLERANCE) * 1e6,
        "t_wake_us":
            lambda: settle.settling_time(t, vout, wake, down_leak, final, TOLERANCE) * 1e6,
        "t_wake_leak_us":
            lambda: settle.settling_time(t, vout, wake_leak, end, final, TOLERANCE) * 1e6,
        "peak_mv": lambda: (float(np.max(vout[cold_span])) - final) * 1e3,
        "peak_wake_mv": lambda: (float(np.max(vout[wake_span])) - final) * 1e3,
        "peak_wake_leak_mv": lambda: (float(np.max(vout[leak_span])) - final) * 1e3,
    }

    # The cold start and both wakes end in the same state (code, load, clock stopped), so
    # each settles toward the final value after the last wake.
    figures, problems = {}, {}
    try:
        if end - wake_leak < FINAL_DELAY + FINAL_SPAN:
            raise settle.MeasureError(f"the run ends {end - wake_leak:.3g} s after the last wake")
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
