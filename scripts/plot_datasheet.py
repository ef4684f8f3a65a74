"""Generates the datasheet figures from the load step, loop, start and model benches at tt_27C_1v80."""

import argparse
import concurrent.futures
import io
import os
import re
import shutil
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402
from PIL.PngImagePlugin import PngInfo  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import loopmeas  # noqa: E402
import rawfile  # noqa: E402
import settle  # noqa: E402

CONFIG = "signoff/birate-ldo.toml"
CORNER = "tt_27C_1v80"
WORKERS = 3
SIZE_IN = (8, 5)
DPI = 100
ACCURACY_LIMIT_PCT = 0.5
LOOP_LOADS = (1e-9, 1e-4, 1e-3, 1e-2)
START_LOADS = (1e-4, 1e-2)
FIGURE_NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class PlotError(RuntimeError):
    pass


class Run:
    def __init__(self, bench, **at):
        self.bench = bench
        self.at = at
        self.name = "_".join([bench] + [f"{value:g}" for _, value in sorted(at.items())])

    def describe(self):
        settings = "".join(f" --at {key}={value:g}" for key, value in sorted(self.at.items()))
        return f"{self.bench} --corner {CORNER}{settings}"

    def folder(self, runs):
        # signoff names the run folder after the corner and the sorted --at values
        leaf = CORNER + "".join(f"_{key}_{float(value)!r}" for key, value in sorted(self.at.items()))
        path = os.path.join(runs, self.name, "spec", self.bench, leaf)
        if not os.path.isdir(path):
            raise PlotError(f"{self.describe()}: no run folder {path}")
        return path


RUNS = (
    [Run("loadstep")]
    + [Run("loop", iload=load) for load in LOOP_LOADS]
    + [Run("start", iload=load) for load in START_LOADS]
    + [Run("model")]
)

# The model starts its load ramp 2 us into its run, the bench at 20 us
MODEL_STEP_DELAY_US = 18.0


# signoff sim output

def check_sim(returncode, output):
    """Accepts a run that measured every row, met or missed; raises PlotError otherwise."""
    lines = output.splitlines()
    trouble = ("not measured", "exited with", "; see ")
    broken = [line for line in lines if any(sign in line for sign in trouble)]
    missed = [line for line in lines if line.startswith("row ") and ", missed " in line]
    if broken:
        raise PlotError(broken[0])
    if returncode == 0 or (returncode == 1 and missed):
        return missed
    tail = "; ".join(lines[-3:]) if lines else "no output"
    raise PlotError(f"signoff sim exited with {returncode}: {tail}")


def read_figures(path, names):
    """The named 'name = number' figures of a log; the last printing of a name counts."""
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            text = stream.read()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from error
    printed = {}
    for line in text.splitlines():
        match = FIGURE_NUMBER.match(line)
        if match and match.group(1) in names:
            printed[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in printed:
            raise PlotError(f"{path}: no figure {name}")
        try:
            value = float(printed[name])
        except ValueError:
            raise PlotError(f"{path}: {name} = {printed[name]} is not a number") from None
        if not np.isfinite(value):
            raise PlotError(f"{path}: {name} = {printed[name]}")
        figures[name] = value
    return figures


def simulate(run, runs):
    out = os.path.join(runs, run.name)
    shutil.rmtree(out, ignore_errors=True)
    command = ["signoff", "sim", CONFIG, run.bench, "--corner", CORNER, "-j", "1", "--out", out]
    for key, value in sorted(run.at.items()):
        command += ["--at", f"{key}={value:g}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout + result.stderr
    with open(out + ".log", "w", encoding="utf-8") as stream:
        stream.write(output)
    return check_sim(result.returncode, output)


# Data of each figure

def raw_plots(folder, name):
    try:
        return rawfile.read(os.path.join(folder, name))
    except (OSError, rawfile.RawError) as error:
        raise PlotError(f"{folder}: {name}: {error}") from error


def load_loadstep(runs):
    run = Run("loadstep")
    folder = run.folder(runs)
    plot = raw_plots(folder, "loadstep.raw")[0]
    return {
        "time_us": plot["time"] * 1e6,
        "vout": plot["v(vout)"],
        "gate": plot["v(xdut.xcore.gate)"],
        "supply_ma": -plot["i(vsup)"] * 1e3,
        "figures": read_figures(os.path.join(folder, "run.log"), ["undershoot_mv", "overshoot_mv"]),
    }


def load_model(runs):
    folder = os.path.join(Run("model").folder(runs), "model")
    try:
        accuracy = np.loadtxt(os.path.join(folder, "accuracy.txt"), ndmin=1)
        step = np.loadtxt(os.path.join(folder, "model_step.txt"), ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"model run: {error}") from error
    if step.shape[1] != 3 or accuracy.size == 0:
        raise PlotError(f"model run in {folder} wrote incomplete tables")
    return {"accuracy": accuracy, "time_us": step[:, 0] * 1e6 + MODEL_STEP_DELAY_US,
            "vout": step[:, 1], "gate": step[:, 2]}


def load_loop(runs):
    curves = []
    for load in LOOP_LOADS:
        run = Run("loop", iload=load)
        plots = raw_plots(run.folder(runs), "loop.raw")
        if len(plots) < 2:
            raise PlotError(f"{run.describe()}: loop.raw holds {len(plots)} plot, not 2")
        voltage, current = plots[0], plots[1]
        frequency = np.real(voltage["frequency"])
        tv = -voltage["v(a)"] / voltage["v(b)"]
        share = -current["i(vinj)"]
        gain = loopmeas.loop_gain(tv, (1 - share) / share)
        try:
            pm, ugf, _ = loopmeas.margins(frequency, gain)
        except settle.MeasureError as error:
            raise PlotError(f"{run.describe()}: {error}") from error
        phase = np.degrees(np.unwrap(np.angle(gain)))
        phase -= 360 * np.round(phase[0] / 360)
        curves.append({
            "load": load, "frequency": frequency, "magnitude_db": 20 * np.log10(np.abs(gain)),
            "phase_deg": phase, "pm_deg": pm, "ugf_hz": ugf,
        })
    return curves


def load_start(runs):
    curves = []
    for load in START_LOADS:
        run = Run("start", iload=load)
        folder = run.folder(runs)
        plot = raw_plots(folder, "start.raw")[0]
        curves.append({
            "load": load, "time_us": plot["time"] * 1e6, "vout": plot["v(vout)"],
            "ready": plot["v(ready)"], "en": plot["v(en)"],
            "figures": read_figures(os.path.join(folder, "post.log"), ["t_cold_us", "t_wake_us"]),
        })
    return curves


# Drawing

def load_label(load):
    if load < 1e-6:
        return "no load"
    return f"{load * 1e3:g} mA"


def title(bench):
    return f"{bench} bench, {CORNER}, extracted core"


def save(figure, path, source):
    # A 64-colour palette keeps every figure well under 100 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    label = PngInfo()
    label.add_text("Description", f"Generated by scripts/plot_datasheet.py from {source}")
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True,
                                                                pnginfo=label)


def draw_loadstep(data, model, path):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN, dpi=DPI)
    shown = data["time_us"] >= 10
    time = data["time_us"][shown]

    upper.plot(time, data["vout"][shown], color="C0", label="transistors")
    upper.plot(model["time_us"], model["vout"], color="C2", linestyle="--", linewidth=1,
               label="model, rising edge")
    upper.legend(fontsize=8, loc="lower right")
    upper.set_ylabel("VOUT (V)")
    supply = upper.twinx()
    supply.plot(time, data["supply_ma"][shown], color="0.6", linewidth=0.8)
    supply.set_ylabel("VIN current (mA)", color="0.4")
    upper.set_zorder(supply.get_zorder() + 1)
    upper.patch.set_visible(False)
    figures = data["figures"]
    upper.text(0.02, 0.86, f"undershoot {figures['undershoot_mv']:.1f} mV, "
               f"overshoot {figures['overshoot_mv']:.1f} mV",
               transform=upper.transAxes, fontsize=9)

    lower.plot(time, data["gate"][shown], color="C1")
    lower.plot(model["time_us"], model["gate"], color="C2", linestyle="--", linewidth=1)
    lower.set_ylabel("Pass gate (V)")
    lower.set_xlabel("Time (us)")
    upper.set_title(f"{title('loadstep')}: 0.5 to 10 to 0.5 mA, 1 us edges", fontsize=10)
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    save(figure, path, f"the loadstep bench and the model bench at {CORNER}, extracted core")


def draw_loop(curves, path):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=SIZE_IN, dpi=DPI)
    for curve in curves:
        label = f"{load_label(curve['load'])}, PM {curve['pm_deg']:.0f} deg " \
                f"at {curve['ugf_hz'] * 1e-6:.2g} MHz"
        upper.semilogx(curve["frequency"], curve["magnitude_db"], label=label)
        lower.semilogx(curve["frequency"], curve["phase_deg"])
    upper.axhline(0, color="0.5", linewidth=0.8)
    lower.axhline(-180, color="0.5", linewidth=0.8)
    lower.set_ylim(-360, 20)
    lower.set_yticks(np.arange(-360, 1, 90))
    upper.set_ylabel("Loop gain (dB)")
    lower.set_ylabel("Phase (deg)")
    lower.set_xlabel("Frequency (Hz)")
    upper.legend(fontsize=8, loc="lower left")
    upper.set_title(title("loop"), fontsize=10)
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    save(figure, path, f"the loop bench at {CORNER} and four loads, extracted core")


def draw_start(curves, path):
    figure, axes = plt.subplots(2, 2, sharex="col", sharey="row", figsize=SIZE_IN, dpi=DPI)
    windows = (("Cold start", 0, 19), ("Warm wake", 19, 35))
    for column, (name, start, stop) in enumerate(windows):
        for index, curve in enumerate(curves):
            time = curve["time_us"]
            shown = (time >= start) & (time <= stop)
            figures = curve["figures"]
            label = f"{load_label(curve['load'])}: cold {figures['t_cold_us']:.1f} us, " \
                    f"wake {figures['t_wake_us']:.2f} us"
            axes[0, column].plot(time[shown], curve["vout"][shown], color=f"C{index}", label=label)
            axes[1, column].plot(time[shown], curve["ready"][shown], color=f"C{index}")
        en = curves[0]
        shown = (en["time_us"] >= start) & (en["time_us"] <= stop)
        axes[1, column].plot(en["time_us"][shown], en["en"][shown], color="0.6", linestyle="--",
                             linewidth=0.8, label="EN")
        axes[0, column].set_title(name, fontsize=10)
        axes[1, column].set_xlabel("Time (us)")
    axes[0, 0].set_ylabel("VOUT (V)")
    axes[1, 0].set_ylabel("READY (V)")
    axes[0, 0].legend(fontsize=8, loc="center left")
    axes[1, 1].legend(fontsize=8, loc="center right")
    for axis in axes.flat:
        axis.grid(True, alpha=0.3)
    figure.suptitle(title("start"), fontsize=10)
    figure.tight_layout()
    save(figure, path, f"the start bench at {CORNER}, 0.1 and 10 mA, extracted core")


def count_outside(values_pct, limit_pct=ACCURACY_LIMIT_PCT):
    values = np.asarray(values_pct, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("accuracy values must be a non-empty list of finite numbers")
    return int(np.count_nonzero(np.abs(values) > limit_pct))


def accuracy_histogram(values_pct, path):
    """Histogram of post-trim output error in percent, with the limits marked."""
    outside = count_outside(values_pct)
    values = np.asarray(values_pct, dtype=float)
    span = 1.15 * max(float(np.max(np.abs(values))), ACCURACY_LIMIT_PCT)
    figure, axis = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    axis.hist(values, bins=np.linspace(-span, span, 61), color="C0")
    for limit in (-ACCURACY_LIMIT_PCT, ACCURACY_LIMIT_PCT):
        axis.axvline(limit, color="C3", linestyle="--")
    axis.set_xlim(-span, span)
    axis.set_xlabel("Output error after trim (%)")
    axis.set_ylabel("Starts")
    axis.set_title(f"Post-trim accuracy from the model at {CORNER}, {values.size} starts, "
                   f"{outside} outside ±{ACCURACY_LIMIT_PCT:g} %", fontsize=10)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    save(figure, path, f"the model bench at {CORNER} (1000 cold starts)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/plots", help="folder of the bench runs")
    parser.add_argument("--doc", default="doc", help="folder of the PNGs")
    parser.add_argument("--reuse", action="store_true",
                        help="draw from the runs already in --runs, without simulating")
    options = parser.parse_args()
    runs = os.path.join(ROOT, options.runs)
    doc = os.path.join(ROOT, options.doc)

    # Simulations, three at a time
    if not options.reuse:
        os.makedirs(runs, exist_ok=True)
        failed = []
        with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = {pool.submit(simulate, run, runs): run for run in RUNS}
            for job in concurrent.futures.as_completed(jobs):
                run = jobs[job]
                try:
                    for line in job.result():
                        print(f"{run.describe()}: {line}")
                except PlotError as error:
                    failed.append(f"{run.describe()} failed: {error}")
        if failed:
            for line in failed:
                print(f"plot_datasheet: {line}", file=sys.stderr)
            return 1

    # Every figure's data is read before any PNG is written, so a bad run leaves doc/ alone
    try:
        loadstep = load_loadstep(runs)
        loop = load_loop(runs)
        start = load_start(runs)
        model = load_model(runs)
        count_outside(model["accuracy"])
    except (PlotError, rawfile.RawError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1

    os.makedirs(doc, exist_ok=True)
    draw_loadstep(loadstep, model, os.path.join(doc, "fig_loadstep.png"))
    draw_loop(loop, os.path.join(doc, "fig_loop.png"))
    draw_start(start, os.path.join(doc, "fig_start.png"))
    accuracy_histogram(model["accuracy"], os.path.join(doc, "fig_accuracy.png"))
    for name in ("fig_loadstep.png", "fig_loop.png", "fig_start.png", "fig_accuracy.png"):
        print(f"wrote {os.path.join(options.doc, name)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
