"""Large-signal load step: VOUT, the pass gate, A1's two stages and A2 behind its filter.

States and their equations (currents in A, into the node named):

    Co dVout/dt = Ipass(Vg) - (Vout - Vout0) gout - Iload(t)
    Cg dVg/dt   = Irep(Vg) + I6 - I6 (Vi) - g2 (Vg - Vg0) + Ia2 - Imiller
    C1 dVi/dt   = -It tanh(gm1 beta (Vout - Vout0) / It) - g1 Vi + Imiller
    dQ/dt       = Imiller / Cc,      Imiller = (Vg - Q - Vi) / Rz       (Q across Cc)
    dVf/dt      = (Vout - Vf) / tau
    dIa2/dt     = 2 pi fa2 (Ia2(Vout - Vf) - Ia2)

Ipass and Irep are the pass and replica currents against the gate from a DC sweep (so gm_p
follows the current), Ia2(v) is A2's measured transfer, and M6 (I6 (Vi)) follows an EKV law fitted
to its gm at two currents and is capped by the sink limiter, which tracks the pass current. Vi is
ITP's swing from its operating point, so the first stage's offset drops out.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from model.loop import THERMAL_VOLTAGE, ModelError


@dataclass(frozen=True)
class Table:
    """y(x) by linear interpolation, x rising."""

    x: np.ndarray
    y: np.ndarray

    def __call__(self, value):
        return np.interp(value, self.x, self.y)


@dataclass(frozen=True)
class Sink:
    """M6: an EKV transistor from ITP's swing, in series with the limiter's cap."""

    slope: float           # n Ut, V
    specific: float        # specific current Is, A
    shift: float           # gate overdrive at the operating point, V
    limit_floor: float     # limiter current with no load, A
    limit_per_amp: float   # its growth with the pass current

    def current(self, swing, pass_current):
        x = (self.shift + swing) / (2 * self.slope)
        free = self.specific * np.logaddexp(0, x) ** 2
        limit = self.limit_floor + self.limit_per_amp * max(pass_current, 0.0)
        return free * limit / (free ** 4 + limit ** 4) ** 0.25


def ekv_gm(current, slope, specific):
    """gm of the law I = Is ln^2(1 + exp(v / 2 n Ut)): I / (n Ut) (1 - exp(-L)) / L, L = sqrt(I / Is)."""
    root = math.sqrt(current / specific)
    return current / slope * -math.expm1(-root) / root


def fit_sink(current_low, gm_low, current_high, gm_high, operating_current, limit_floor,
             limit_per_amp):
    """n Ut and Is of M6 from its gm at two currents, placed at its operating current."""
    def ratio_error(log_specific):
        specific = math.exp(log_specific)
        return ekv_gm(current_high, 1, specific) / ekv_gm(current_low, 1, specific) \
            - gm_high / gm_low

    # the gm ratio alone fixes Is; n Ut then follows from either point
    low, high = math.log(current_low * 1e-4), math.log(current_high * 1e4)
    if ratio_error(low) * ratio_error(high) > 0:
        raise ModelError("M6's two gm figures fit no EKV law")
    specific = math.exp(brentq(ratio_error, low, high))
    slope = ekv_gm(current_low, 1, specific) / gm_low
    inversion = math.sqrt(operating_current / specific)
    shift = 2 * slope * math.log(math.expm1(inversion))
    return Sink(slope, specific, shift, limit_floor, limit_per_amp)


@dataclass(frozen=True)
class Stage:
    pass_current: Table    # Ipass(Vg) at VOUT = Vout0, after the divider
    replica: Table         # Irep(Vg)
    gout: float            # pass output and load conductance, S
    c_out: float
    c_gate: Table          # against the pass current
    a2: Table              # Ia2(Vp - Vn), offset removed
    f_a2: float
    tau: float
    gm1: float
    tail: float            # It, the most the first stage can steer
    g1: float
    c1: float
    cc: float
    rz: float
    i6: float
    g2: float
    beta: float
    sink: Sink


def gate_for(stage, current):
    """The gate voltage that passes this load current (the table falls with the gate)."""
    x, y = stage.pass_current.x, stage.pass_current.y
    if not y[0] > current > y[-1]:
        raise ModelError(f"{current * 1e3:.3g} mA is outside the pass device's sweep")
    return brentq(lambda gate: stage.pass_current(gate) - current, x[0], x[-1], xtol=1e-9)


def derivative(stage, load, start):
    vout0, gate0, sink0 = start

    def rates(time, state):
        vout, gate, itp, charge, vfilt, ia2 = state
        ipass = stage.pass_current(gate)
        miller = (gate - charge - itp) / stage.rz
        first = -stage.tail * math.tanh(stage.gm1 * stage.beta * (vout - vout0) / stage.tail)
        sink = stage.sink.current(itp, ipass) - sink0
        return [
            (ipass - (vout - vout0) * stage.gout - load(time)) / stage.c_out,
            (stage.replica(gate) - stage.replica(gate0) - sink - stage.g2 * (gate - gate0)
             + ia2 - miller) / stage.c_gate(ipass),
            (first - stage.g1 * itp + miller) / stage.c1,
            miller / stage.cc,
            (vout - vfilt) / stage.tau,
            2 * math.pi * stage.f_a2 * (stage.a2(vout - vfilt) - ia2),
        ]

    return rates


def load_step(stage, low, high, edge, vout0=1.2, settle=2e-6, after=15e-6):
    """VOUT and gate for a load ramp from low to high in `edge`, and the undershoot (V)."""
    def load(time):
        return low + (high - low) * min(max((time - settle) / edge, 0.0), 1.0)

    gate0 = gate_for(stage, low)
    sink0 = stage.sink.current(0.0, low)
    rates = derivative(stage, load, (vout0, gate0, sink0))
    start = [vout0, gate0, 0.0, gate0, vout0, 0.0]
    if max(abs(value) for value in rates(0.0, start)) > 1e-3:
        raise ModelError("the model's operating point is not at rest")
    result = solve_ivp(rates, (0.0, settle + after), start, method="Radau", rtol=1e-7,
                       atol=[1e-9, 1e-9, 1e-9, 1e-9, 1e-9, 1e-12],
                       max_step=max(edge / 50, (settle + after) / 2000))
    if not result.success:
        raise ModelError(f"load step did not solve: {result.message}")
    vout = result.y[0]
    if abs(vout[-1] - vout0) > 0.2:
        raise ModelError(f"VOUT ends at {vout[-1]:.3f} V: the loop does not regulate")
    return result.t, vout, result.y[1], vout0 - float(vout.min())


def tail_current(gm1, slope=1.3):
    """Tail current of a weakly inverted pair from one side's gm: It = 2 n Ut gm1 (estimate)."""
    return 2 * slope * THERMAL_VOLTAGE * gm1
