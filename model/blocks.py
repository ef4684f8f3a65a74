"""The block benches that give the model its parameters at one corner."""

import os
import re

import numpy as np

from model import netlist, spice
from model.loop import ModelError

A1 = "xdut"


def circuit(path, root, parameters=None):
    """A bench's circuit without its .control block."""
    body = spice.bench_body(path, root, parameters)
    return re.sub(r"^\.control.*?^\.endc\s*$", "", body, flags=re.IGNORECASE | re.MULTILINE |
                  re.DOTALL)


def a1_probes(text):
    """ngspice expressions for A1's small-signal figures, found by net in either netlist."""
    pair = netlist.mosfets(text, "ldo_a1", "sky130_fd_pr__pfet_01v8_lvt", "d1", "inp")
    m6 = netlist.mosfets(text, "ldo_a1", "sky130_fd_pr__nfet_01v8_lvt", "cmp", "itp")
    i6 = netlist.mosfets(text, "ldo_a1", "sky130_fd_pr__pfet_01v8", "cmp", "ib", "vin")
    switch = netlist.mosfets(text, "ldo_a1", "sky130_fd_pr__nfet_01v8", "mz", "calb", "itp")
    resistor = netlist.resistors(text, "ldo_a1", "mc", "mz")
    miller = netlist.capacitors(text, "ldo_a1", "mc", "cmp")
    if len(resistor) != 1:
        raise ModelError("A1's nulling resistor is not one device")
    return {
        "gm1_us": netlist.mosfet_sum(A1, pair, "gm", 1e6),
        "gm6_us": netlist.mosfet_sum(A1, m6, "gm", 1e6),
        "c1_pf": netlist.mosfet_sum(A1, m6, "cgg", 1e12),
        "cc_pf": netlist.capacitor_sum(A1, miller, 1e12),
        "i6_ua": netlist.mosfet_sum(A1, i6, "id", 1e6, absolute=True),
        "i_pair_ua": netlist.mosfet_sum(A1, pair, "id", 1e6, absolute=True),
        "rz_kohm": f"(1/{netlist.mosfet_sum(A1, switch, 'gds')} + "
                   f"{netlist.resistor_expression(A1, resistor[0])})/1e3",
    }


def a1(corner):
    """A1 open loop: offset, gains, the devices of the loop model and its input noise."""
    probes = a1_probes(corner.netlist_text())
    echoes = "\n".join(f"let {name} = {expression}\necho \"{name} = $&{name}\""
                       for name, expression in probes.items())
    noise_table = os.path.join(corner.folder, "model", "a1_noise.txt")
    control = f"""
.control
op
let vos = (v(vfb) - v(vrs))*1000
echo "vos_mv = $&vos"
{echoes}
ac dec 20 1 1g
let gain = vdb(gate) - vdb(vfb)
meas ac a1_gain_db find gain at=1
let g1 = vdb(itp) - vdb(vfb)
meas ac stage1_db find g1 at=1
meas ac ugf_hz when gain=0 fall=1
let ugf = ugf_hz/1000
echo "a1_ugf_khz = $&ugf"
noise v(gate) vfbs dec 10 10 100k
setplot noise1
wrdata {noise_table} inoise_spectrum
alter itrack dc = 32u
alter ilimit dc = 2.3u
op
let gm6hi = {probes['gm6_us']}
echo "gm6_track_us = $&gm6hi"
.endc
"""
    figures = spice.run(corner, "a1", circuit("benches/a1_open.inc", corner.root) + control)
    frequency, (density,) = spice.read_table(noise_table, 1)
    figures["noise"] = (frequency, density)
    return figures


def sink_transfer(corner, gate):
    """A1's second stage with its limiter: net current out of GATE against ITP, at two limits.

    ITP and GATE are forced, so the table holds M6 through the limiter less I6, at the limiter's
    no-load current and at the tracking current of 10 mA. Steps of 5 mV: with ITP forced against
    the cascoded first stage every point needs gmin stepping, and 1 mV steps took 7 minutes a table.
    """
    tables = []
    for name, extra in (("floor", 0), ("track", 2.3e-6)):
        table = os.path.join(corner.folder, "model", f"sink_{name}.txt")
        body = circuit("benches/a1_open.inc", corner.root) + f"""
vitp itp 0 dc 0.5
vgf gate 0 dc {gate:.4f}
.control
alter ilimit dc = {extra:g}
dc vitp 0.2 {corner.vdd:g} 5m
let inet = i(vgf)
wrdata {table} inet
.endc
"""
        spice.run(corner, f"sink_{name}", body)
        itp, (current,) = spice.read_table(table, 1)
        tables.append(current)
    return itp, tables[0], tables[1]


def pass_stage(corner, load):
    return spice.run(corner, f"pass_{load:g}", spice.bench_body("benches/pass_dc.sp", corner.root,
                                                                 {"iload": 1}),
                     {"iload": f"{max(load, 1e-9):g}"})


def pass_transfer(corner):
    """Pass and replica current against the gate, with VOUT held at 1.2 V."""
    table = os.path.join(corner.folder, "model", "pass_transfer.txt")
    body = circuit("benches/pass_dc.sp", corner.root, {"iload": 1}) + f"""
.control
save all @m.xdut.xmrep.msky130_fd_pr__pfet_01v8[id]
dc vg 0 {corner.vdd:g} 2m
let ipass = i(vo)
let irep = abs(@m.xdut.xmrep.msky130_fd_pr__pfet_01v8[id])
wrdata {table} ipass irep
.endc
"""
    spice.run(corner, "pass_transfer", body, {"iload": "1m"})
    gate, (current, replica) = spice.read_table(table, 2)
    return gate, current, replica


def a2_transfer(corner):
    """A2's output current against its input difference, at gate voltages over the pass range."""
    table = os.path.join(corner.folder, "model", "a2_transfer.txt")
    top = round(corner.vdd - 0.2, 1)
    body = circuit("benches/a2_dc.sp", corner.root) + f"""
.control
dc vdiff -0.5 0.5 0.005 vgate 0.3 {top:g} 0.1
let iout = i(vmeas)
wrdata {table} iout v(gate)
.endc
"""
    spice.run(corner, "a2_transfer", body)
    difference, (current, gate) = spice.read_table(table, 2)
    gates = np.unique(np.round(gate, 6))
    steps = len(difference) // len(gates)
    if steps * len(gates) != len(difference) or steps < 3:
        raise ModelError("A2's transfer table is not a full grid")
    grid = current.reshape(len(gates), steps)
    return difference[:steps], gates, grid


def a2_small_signal(corner):
    return spice.run(corner, "a2_ac", spice.bench_body("benches/a2_ac.sp", corner.root))


def filter_tau(corner):
    return spice.run(corner, "filter_tau", spice.bench_body("benches/filter_tau.sp", corner.root))


def trim(corner):
    return spice.run(corner, "a1_trim", spice.bench_body("benches/a1_trim.sp", corner.root))


def samples(corner, count, seed):
    """A1 offset and divider ratio over mismatch samples, each its own run with its own seed."""
    body = circuit("benches/a1_open.inc", corner.root) + """
* a second divider, driven at 1.2 V
vop vop 0 1.2
xpd vin 0 vin 0 0 vin vop vfbp itrkp lowp2 lowp1 highp1 highp2 ldo_pass
vtrkp itrkp 0 0.5
.control
op
let vos = (v(vfb) - v(vrs))*1000
let beta = v(vfbp)/v(vop)
echo "vos_mv = $&vos"
echo "beta = $&beta"
.endc
"""
    offsets, ratios = [], []
    for index in range(count):
        header = spice.mismatch_header(corner, seed + index)
        figures = spice.run(corner, f"sample_{index}", body, header=header)
        offsets.append(figures["vos_mv"])
        ratios.append(figures["beta"])
    return np.array(offsets), np.array(ratios)


def loadstep(corner):
    """The transistor load step, the figure the model is compared with."""
    return spice.run(corner, "loadstep", spice.bench_body("benches/loadstep.sp", corner.root))
