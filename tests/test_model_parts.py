import math

import numpy as np
import pytest

from model import accuracy, loop, netlist, noise, spice, step, trim
from model.loop import ModelError


# Load step
def first_order_stage(k=100e-6, g2=100e-6, gm_p=10e-3, gout=1e-3, c_out=100e-12):
    """A2 alone as a flat gain into a resistive gate: G = gm_p k / g2 + gout at VOUT."""
    gate = np.linspace(0.0, 1.8, 181)
    return step.Stage(
        pass_current=step.Table(gate, 20e-3 - gm_p * gate),
        replica=step.Table(gate, np.zeros_like(gate)),
        gds=step.Table(np.array([0.0, 1.0]), np.array([gout, gout])), gload=0.0, c_out=c_out,
        c_gate=step.Table(np.array([0.0, 1.0]), np.array([1e-15, 1e-15])),
        a2=step.Grid(np.array([-1.0, 1.0]), np.array([0.0, 1.8]), np.array([[-k, k], [-k, k]])),
        f_a2=1e12, tau=1.0, gm1=1e-15, tail=1e-6, g1=1e-6, c1=1e-15, cc=1e-15, rz=1e9,
        g2=g2, beta=0.5, output=linear_output(track=1e-4))


def linear_output(floor=1e-4, track=3e-4):
    """I6 of 8 uA less a sink of `floor` (or `track` at 10 mA) siemens above 0.5 V."""
    itp = np.linspace(0.0, 1.0, 101)
    return step.Output(itp, 8e-6 - floor * itp, 8e-6 - track * itp)


def test_first_order_step_settles_at_current_over_conductance():
    # G = 10 mS * 100 uS / 100 uS + 1 mS = 11 mS, so 1 mA leaves 90.9 mV
    _, _, _, undershoot = step.load_step(first_order_stage(), 5e-3, 6e-3, 1e-9, after=0.3e-6)
    assert undershoot == pytest.approx(1e-3 / 11e-3, rel=1e-3)


def test_doubling_a2_halves_its_share():
    _, _, _, undershoot = step.load_step(first_order_stage(k=200e-6), 5e-3, 6e-3, 1e-9,
                                         after=0.3e-6)
    assert undershoot == pytest.approx(1e-3 / 21e-3, rel=1e-3)


def test_output_follows_the_time_constant():
    stage = first_order_stage()
    time, vout, _, _ = step.load_step(stage, 5e-3, 6e-3, 1e-12, settle=1e-9, after=0.2e-6)
    tau = 100e-12 / 11e-3
    drop = 1.2 - np.interp(1e-9 + tau, time, vout)
    assert drop == pytest.approx(1e-3 / 11e-3 * (1 - math.exp(-1)), rel=0.02)


def test_a2_of_the_wrong_sign_is_no_regulator():
    stage = first_order_stage(k=-100e-6)
    with pytest.raises(ModelError):
        step.load_step(stage, 5e-3, 6e-3, 1e-9, after=0.3e-6)


def test_gate_outside_the_sweep_fails():
    with pytest.raises(ModelError):
        step.gate_for(first_order_stage(), 30e-3)


def test_output_moves_its_limit_with_the_pass_current():
    output = linear_output()
    assert output.current(0.5, 0.0) == pytest.approx(8e-6 - 0.5e-4)
    assert output.current(0.5, 5e-3) == pytest.approx(8e-6 - 1e-4)
    assert output.rest(0.0, 0.0) == pytest.approx(0.08, rel=1e-6)
    assert output.slope(0.0, 10e-3) == pytest.approx(3e-4, rel=1e-6)


def test_output_beyond_its_range_fails():
    with pytest.raises(ModelError):
        linear_output().rest(1e-3, 0.0)


# Noise
def test_divider_noise_of_two_30k_halves():
    # 60 kOhm at 20 uA, halves in parallel 15 kOhm, 4 k T R at 27 C
    density = noise.divider_density(20e-6, 0.5, 27.0)
    assert density == pytest.approx(4 * 1.380649e-23 * 300.15 * 15e3, rel=1e-9)


def test_flat_density_integrates_to_root_bandwidth():
    frequency = np.logspace(1, 5, 401)
    rms = noise.integrate(frequency, np.full_like(frequency, 1e-8))
    assert rms == pytest.approx(1e-8 * math.sqrt(1e5 - 10), rel=1e-9)


def test_closed_loop_refers_input_noise_by_one_over_beta():
    frequency = np.array([10.0, 100.0])
    out = noise.output_density(frequency, np.array([3e-8, 3e-8]), 16e-16, 1e9, 0.5)
    assert out == pytest.approx(np.full(2, 2 * 5e-8), rel=1e-6)


def test_noise_band_must_hold_points():
    with pytest.raises(ValueError):
        noise.integrate(np.array([1e6, 2e6]), np.array([1.0, 1.0]))


# Accuracy
def test_divider_alone_sets_the_yield():
    # no offset: the residual of code 16 or 15 stays inside half an LSB; a 1 % divider sigma
    # gives P(|N(0, 1)| < 0.5) = 38.3 %
    errors = accuracy.starts(1000, 1, 0.0, 1e-9, 0.01, trim.Trim(lsb_mv=0.5))
    assert accuracy.yield_pct(errors) == pytest.approx(38.3, abs=3.5)


def test_offset_alone_is_trimmed_to_half_an_lsb():
    # 0.5 mV LSB: half an LSB is 0.25 mV at A1's input, 0.042 % of VOUT
    centred = trim.Trim(lsb_mv=0.5, half_side=-1)
    errors = accuracy.starts(1000, 2, 0.4, 1.5, 0.0, centred)
    assert np.max(np.abs(errors)) <= 0.25 / 600 * 100 + 1e-9
    assert accuracy.yield_pct(errors) == 100.0


def test_half_on_itp_leaves_up_to_one_and_a_half_lsb():
    errors = accuracy.starts(1000, 2, 0.4, 1.5, 0.0, trim.Trim(lsb_mv=0.5, half_side=1))
    assert np.max(np.abs(errors)) <= 0.75 / 600 * 100 + 1e-9
    assert np.max(np.abs(errors)) > 0.25 / 600 * 100


def test_yield_counts_both_signs():
    assert accuracy.yield_pct(np.array([0.6, -0.6, 0.4, -0.4])) == 50.0


# Netlist probes
NETLIST = """
.subckt ldo_a1 VIN VSS ITP CMP
X1 CMP ITP s6 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
X2 s6 ITP CMP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1
X3 CMP ITP s6 VSS sky130_fd_pr__nfet_01v8 w=4 l=1
X4 mc mz VSS sky130_fd_pr__res_high_po_0p35 l=3
X5 mc CMP sky130_fd_pr__cap_mim_m3_1 l=35.4 w=35.4
.ends
"""


def test_fingers_found_either_way_round():
    found = netlist.mosfets(NETLIST, "ldo_a1", "sky130_fd_pr__nfet_01v8_lvt", "cmp", "itp")
    assert [device.name for device in found] == ["x1", "x2"]
    expression = netlist.mosfet_sum("xdut", found, "gm", 1e6)
    assert expression == ("(@m.xdut.x1.msky130_fd_pr__nfet_01v8_lvt[gm] + "
                          "@m.xdut.x2.msky130_fd_pr__nfet_01v8_lvt[gm])*1e+06")
    assert netlist.mosfet_sum("xdut", found, "id", absolute=True) == \
        ("(abs(@m.xdut.x1.msky130_fd_pr__nfet_01v8_lvt[id]) + "
         "abs(@m.xdut.x2.msky130_fd_pr__nfet_01v8_lvt[id]))*1")


def test_extracted_resistor_is_reached_inside_its_wrapper():
    resistor = netlist.resistors(NETLIST, "ldo_a1", "mz", "mc")
    assert netlist.resistor_expression("xdut", resistor[0]) == \
        "(@r.xdut.x4.x0.rhead[resistance] + @r.xdut.x4.x0.rbody[resistance])"


def test_miller_capacitor_found_by_its_plates():
    found = netlist.capacitors(NETLIST, "ldo_a1", "cmp", "mc")
    assert netlist.capacitor_sum("xdut", found, 1e12) == "(@c.xdut.x5.c1[capacitance])*1e+12"


def test_missing_device_or_cell_fails():
    with pytest.raises(ModelError):
        netlist.mosfets(NETLIST, "ldo_a1", "sky130_fd_pr__pfet_01v8", "cmp", "itp")
    with pytest.raises(ModelError):
        netlist.devices(NETLIST, "ldo_a2")


# Bench output
def test_meas_lines_read_with_their_trailers():
    figures = spice.read_figures("vpre                =  1.200356e+00 from=  1.8e-05 to=  2e-05\n"
                                 "gm_us = 231.6\nbroken = nan\nv(gate) = 0.8\n")
    assert figures == {"vpre": 1.200356, "gm_us": 231.6}
    with pytest.raises(ModelError):
        loop.need(figures, "broken")


def test_table_must_have_its_columns(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1 3 1 4\n")
    x, (first, second) = spice.read_table(str(good), 2)
    assert list(first) == [1, 3] and list(second) == [2, 4]
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0\n1 3\n")
    with pytest.raises(ModelError):
        spice.read_table(str(bad), 2)
    with pytest.raises(ModelError):
        spice.read_table(str(tmp_path / "missing.txt"), 1)
