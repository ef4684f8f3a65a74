"""The model at one corner: block benches, loop, load step, noise and yield, against the transistors.

Run by the sign-off as the command bench `model`, which sets the corner's header and netlist.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import accuracy, blocks, loop, noise, spice, step, trim
from model.loop import ModelError

LOADS = (0.0, 1e-4, 5e-4, 1e-3, 2e-3, 4e-3, 6e-3, 1e-2)
STEP_LOW, STEP_HIGH, STEP_EDGE = 0.5e-3, 10e-3, 1e-6
STEP_LOAD_RESISTOR = 2.4e3
SAMPLES, SAMPLE_SEED = 16, 1000
STARTS, START_SEED = 1000, 1

# The comparator's memory is typed here, not taken from a1_cmp. 0.25 LSB was the largest wrong
# read with the fixed-threshold latch; the latch with the held reference reads 0.1 LSB or less.
MEMORY_LSB = 0.25


def simulate(corner):
    """Every block bench of the model, two at a time."""
    jobs = {
        "a1": lambda: blocks.a1(corner),
        "transfer": lambda: blocks.pass_transfer(corner),
        "a2_transfer": lambda: blocks.a2_transfer(corner),
        "a2": lambda: blocks.a2_small_signal(corner),
        "filter": lambda: blocks.filter_tau(corner),
        "trim": lambda: blocks.trim(corner),
        "samples": lambda: blocks.samples(corner, SAMPLES, SAMPLE_SEED),
        "loadstep": lambda: blocks.loadstep(corner),
    }
    for load in LOADS:
        jobs[f"pass_{load:g}"] = lambda load=load: blocks.pass_stage(corner, load)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(job) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}

    # A1's output stage at the gate voltage where the load step starts
    gate, = loop.need(results[f"pass_{STEP_LOW:g}"], "vgate_v")
    itp, floor, track = blocks.sink_transfer(corner, gate)
    results["output"] = step.Output(itp, floor, track)
    return results


def effective_a1(results):
    """A1's figures with M6's gm taken through its limiter, from the output stage's table.

    a1_track's two operating points carry I6, and I6 plus 32 uA at the 10 mA limit.
    """
    output = results["output"]
    return {**results["a1"], "gm6_us": output.slope(0.0, 0.0) * 1e6,
            "gm6_track_us": output.slope(-32e-6, 10e-3) * 1e6}


def step_stage(results, loops):
    """The large-signal stage at the load step's corner, from the block figures."""
    a1 = results["a1"]
    gate, current, replica = results["transfer"]
    order = np.argsort(gate)
    difference, a2_gates, a2_current = results["a2_transfer"]
    heavy = loops[1e-2]
    low_pass = results[f"pass_{STEP_LOW:g}"]
    pass_loads = np.array([max(load, 1e-9) for load in LOADS])
    conductances = np.array([1e-3 / results[f"pass_{load:g}"]["ro_kohm"] for load in LOADS])
    gate_caps = np.array([results[f"pass_{load:g}"]["cgate_pf"] for load in LOADS]) * 1e-12
    return step.Stage(
        pass_current=step.Table(gate[order], current[order]),
        replica=step.Table(gate[order], replica[order]),
        gds=step.Table(pass_loads, conductances),
        gload=1 / STEP_LOAD_RESISTOR + low_pass["divider_ua"] * 1e-6 / 1.2,
        c_out=low_pass["cout_pf"] * 1e-12,
        c_gate=step.Table(pass_loads, gate_caps + heavy.c2),
        a2=step.Grid(difference, a2_gates, a2_current),
        f_a2=heavy.f_a2,
        tau=heavy.tau,
        gm1=heavy.gm1,
        tail=2 * a1["i_pair_ua"] * 1e-6,
        g1=heavy.g1,
        c1=heavy.c1,
        cc=heavy.cc,
        rz=heavy.rz,
        g2=heavy.g2,
        beta=heavy.beta,
        output=results["output"],
    )


def main():
    corner = spice.Corner.from_environment()
    results = simulate(corner)
    a1 = effective_a1(results)

    # small-signal loop at each load
    loops = {load: loop.loop_at(load, results[f"pass_{load:g}"], a1, results["a2"],
                                results["filter"]) for load in LOADS}
    frequency = np.logspace(1, 9, 4001)
    for load in (0.0, 1e-4, 1e-3, 1e-2):
        pm, crossover, gain_margin = loop.margins(frequency, loops[load].gain(frequency))
        tag = f"{load * 1e3:g}".replace(".", "p")
        print(f"pm_{tag}ma_deg = {pm:.2f}")
        print(f"ugf_{tag}ma_mhz = {crossover / 1e6:.4g}")

    # the loop conditions of the architecture, at 0.1, 2 and 10 mA
    for name, value in loop.conditions(loops).items():
        print(f"{name} = {value:.4g}")

    # load step against the transistors
    stage = step_stage(results, loops)
    time, vout, gate, undershoot = step.load_step(stage, STEP_LOW, STEP_HIGH, STEP_EDGE)
    transistors = results["loadstep"]["undershoot_mv"]
    if not transistors > 0:
        raise ModelError(f"the transistor load step gave {transistors} mV")
    undershoot_mv = undershoot * 1e3
    np.savetxt(os.path.join(corner.folder, "model", "model_step.txt"),
               np.column_stack([time, vout, gate]), header="time vout gate")
    print(f"undershoot_mv = {undershoot_mv:.3f}")
    print(f"undershoot_transistor_mv = {transistors:.3f}")
    print(f"undershoot_err_pct = {abs(undershoot_mv - transistors) / transistors * 100:.2f}")

    # output noise at 10 mA, an estimate
    noise_frequency, density = a1["noise"]
    heavy = loops[1e-2]
    divider = noise.divider_density(results[f"pass_{1e-2:g}"]["divider_ua"] * 1e-6, heavy.beta,
                                    float(os.environ.get("SIGNOFF_TEMP", "27")))
    output = noise.output_density(noise_frequency, density, divider,
                                  heavy.gain(noise_frequency), heavy.beta)
    print(f"noise_uvrms_estimate = {noise.integrate(noise_frequency, output) * 1e6:.2f}")

    # post-trim accuracy over 1000 cold starts
    offsets, ratios = results["samples"]
    if np.std(offsets) == 0 or np.std(ratios) == 0:
        raise ModelError("the mismatch samples do not differ")
    trim_figures = results["trim"]
    dac = trim.Trim(lsb_mv=trim_figures["lsb_mv"], memory_lsb=MEMORY_LSB)
    errors = accuracy.starts(STARTS, START_SEED, float(np.mean(offsets)),
                             float(np.std(offsets, ddof=1)),
                             float(np.std(ratios, ddof=1) / np.mean(ratios)), dac)
    np.savetxt(os.path.join(corner.folder, "model", "accuracy.txt"), errors,
               header="VOUT error after trim, %, one cold start a line")
    print(f"offset_sigma_mv = {np.std(offsets, ddof=1):.4f}")
    print(f"lsb_mv = {dac.lsb_mv:.4f}")
    print(f"accuracy_worst_pct = {np.max(np.abs(errors)):.4f}")
    print(f"yield_pct = {accuracy.yield_pct(errors):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, OSError, ValueError, KeyError) as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
