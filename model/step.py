"""Large-signal load step: VOUT, the pass gate, A1's two stages and A2 behind its filter.

States and their equations (currents in A, into the node named):

    Co dVout/dt = Ipass(Vg) - (Vout - Vout0) (gds(Ipass) + gload) - Iload(t)
    Cg dVg/dt   = Irep(Vg) + Ia1(Vi0 + Vi, Ipass) + Ia2(0, Vg0) - g2 (Vg - Vg0) + Ia2 - Imiller
    C1 dVi/dt   = -It tanh(gm1 beta (Vout - Vout0) / It) - g1 Vi + Imiller
    dQ/dt       = Imiller / Cc,      Imiller = (Vg - Q - Vi) / Rz       (Q across Cc)
    dVf/dt      = (Vout - Vf) / tau
    dIa2/dt     = 2 pi fa2 (Ia2(Vout - Vf, Vg) - Ia2(0, Vg0) - Ia2)

Ipass and Irep are the pass and replica currents against the gate from a DC sweep (so gm_p
follows the current), and gds follows the current too. Ia2(v, Vg) is A2's measured transfer at
the gate voltage it drives, and Ia1 is I6 less M6 through the sink limiter, measured against
ITP with the limiter at its no-load and 10 mA currents. Vi is ITP's swing from Vi0, where GATE is
at rest, so the first stage's offset drops out.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from model.loop import ModelError


@dataclass(frozen=True)
class Table:
    """y(x) by linear interpolation, x rising."""

    x: np.ndarray
    y: np.ndarray

    def __call__(self, value):
        return np.interp(value, self.x, self.y)


@dataclass(frozen=True)
class Grid:
    """z(x, y) on a grid, bilinear, held at its edges."""

    x: np.ndarray          # input difference
    y: np.ndarray          # gate voltage
    z: np.ndarray          # z[j, i] at y[j], x[i]

    def __call__(self, x, y):
        y = min(max(y, self.y[0]), self.y[-1])
        j = min(int(np.searchsorted(self.y, y, side="right")) - 1, len(self.y) - 2)
        weight = (y - self.y[j]) / (self.y[j + 1] - self.y[j])
        return (1 - weight) * np.interp(x, self.x, self.z[j]) \
            + weight * np.interp(x, self.x, self.z[j + 1])


@dataclass(frozen=True)
class Output:
    """A1's second stage into GATE: I6 less M6 through its limiter, against ITP's voltage.

    Measured at the limiter's no-load current and at its tracking current of 10 mA of pass
    current; the limiter's current grows linearly with the pass current between them.
    """

    itp: np.ndarray
    floor: np.ndarray
    track: np.ndarray
    track_load: float = 10e-3

    def current(self, itp, pass_current):
        share = max(pass_current, 0.0) / self.track_load
        low = np.interp(itp, self.itp, self.floor)
        return low + share * (np.interp(itp, self.itp, self.track) - low)

    def rest(self, current, pass_current):
        """ITP's voltage where the stage sources `current` into GATE."""
        def error(itp):
            return self.current(itp, pass_current) - current

        if error(self.itp[0]) * error(self.itp[-1]) > 0:
            raise ModelError(f"A1's output cannot carry {current * 1e6:.3g} uA")
        return brentq(error, self.itp[0], self.itp[-1], xtol=1e-12)

    def slope(self, current, pass_current, step=1e-3):
        """Its transconductance (as a sink, positive) where it sources `current`."""
        itp = self.rest(current, pass_current)
        return (self.current(itp - step, pass_current) - self.current(itp + step, pass_current)) \
            / (2 * step)


@dataclass(frozen=True)
class Stage:
    pass_current: Table    # Ipass(Vg) at VOUT = Vout0, after the divider
    replica: Table         # Irep(Vg)
    gds: Table             # pass output conductance against its current, S
    gload: float           # load resistor and divider, S
    c_out: float
    c_gate: Table          # against the pass current
    a2: Grid               # Ia2(Vp - Vn, Vg)
    f_a2: float
    tau: float
    gm1: float
    tail: float            # It, the most the first stage can steer
    g1: float
    c1: float
    cc: float
    rz: float
    g2: float
    beta: float
    output: Output


def gate_for(stage, current):
    """The gate voltage that passes this load current (the table falls with the gate)."""
    x, y = stage.pass_current.x, stage.pass_current.y
    if not y[0] > current > y[-1]:
        raise ModelError(f"{current * 1e3:.3g} mA is outside the pass device's sweep")
    return brentq(lambda gate: stage.pass_current(gate) - current, x[0], x[-1], xtol=1e-12)


def derivative(stage, load, start):
    vout0, gate0, itp0 = start
    a2_rest = stage.a2(0.0, gate0)

    def rates(time, state):
        vout, gate, itp, charge, vfilt, ia2 = state
        ipass = stage.pass_current(gate)
        miller = (gate - charge - itp) / stage.rz
        first = -stage.tail * math.tanh(stage.gm1 * stage.beta * (vout - vout0) / stage.tail)
        a1 = stage.output.current(itp0 + itp, ipass)
        return [
            (ipass - (vout - vout0) * (stage.gds(ipass) + stage.gload) - load(time)) / stage.c_out,
            (stage.replica(gate) + a1 + a2_rest - stage.g2 * (gate - gate0) + ia2 - miller)
            / stage.c_gate(ipass),
            (first - stage.g1 * itp + miller) / stage.c1,
            miller / stage.cc,
            (vout - vfilt) / stage.tau,
            2 * math.pi * stage.f_a2 * (stage.a2(vout - vfilt, gate) - a2_rest - ia2),
        ]

    return rates


def load_step(stage, low, high, edge, vout0=1.2, settle=2e-6, after=15e-6):
    """VOUT and gate for a load ramp from low to high in `edge`, and the undershoot (V)."""
    def load(time):
        return low + (high - low) * min(max((time - settle) / edge, 0.0), 1.0)

    gate0 = gate_for(stage, low)
    itp0 = stage.output.rest(-stage.replica(gate0) - stage.a2(0.0, gate0), low)
    rates = derivative(stage, load, (vout0, gate0, itp0))
    start = [vout0, gate0, 0.0, gate0, vout0, 0.0]
    # at rest, no voltage moves by 1 uV in a microsecond
    drift = rates(0.0, start)
    if max(abs(value) for value in drift[:5]) > 1.0:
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
