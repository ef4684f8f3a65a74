"""Small-signal loop of birate-ldo, broken at the pass gate as the loop bench breaks it.

Node ITP (A1's first stage) and node GATE (A1's second stage, A2's output and the pass gate)
are solved with VOUT as the input, which gives

    T(s) = [(Y1 + Yc) (gm_a2 P(s) H(s) + alpha) gm_p Zo + (gm6 - Yc) gm1 beta gm_p Zo] / D

    D = (Y2 + Yc) (Y1 + Yc) + (gm6 - Yc) Yc
    Y1 = g1 + s c1            Y2 = g2 + s c2            Yc = s cc / (1 + s cc rz)
    Zo = 1 / (go + s co)      H(s) = s tau / (1 + s tau)   P(s) = 1 / (1 + s / wa2)

with alpha the replica's share of the pass current that I6 tracks (its conductance at the gate).
"""

import math
from dataclasses import dataclass

import numpy as np


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class PassStage:
    gm: float          # S
    go: float          # output conductance with the load, S
    c_gate: float      # F


@dataclass(frozen=True)
class Loop:
    """One operating point of the loop; every value in SI units."""

    gm1: float         # A1 first stage, one side of the pair
    g1: float          # conductance at ITP
    c1: float
    cc: float          # Miller capacitor
    rz: float          # its series switch
    gm6: float
    g2: float          # conductance at GATE, besides the tracking
    c2: float          # capacitance at GATE besides the pass device
    gm_a2: float
    f_a2: float        # A2's transconductance pole, Hz
    tau: float         # filter
    co: float
    beta: float
    alpha: float       # I6 tracking ratio
    stage: PassStage

    def gain(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        y1 = self.g1 + s * self.c1
        y2 = self.g2 + s * (self.c2 + self.stage.c_gate)
        yc = s * self.cc / (1 + s * self.cc * self.rz)
        zo = 1 / (self.stage.go + s * self.co)
        h = s * self.tau / (1 + s * self.tau)
        p = 1 / (1 + s / (2 * math.pi * self.f_a2))
        forward = self.stage.gm * zo
        numerator = (y1 + yc) * (self.gm_a2 * p * h * forward + self.alpha * self.stage.gm) \
            + (self.gm6 - yc) * self.gm1 * self.beta * forward
        denominator = (y2 + yc) * (y1 + yc) + (self.gm6 - yc) * yc
        return numerator / denominator


def crossing(x, y, level):
    """x where y first falls through level, linearly interpolated."""
    above = y >= level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(index) == 0:
        return None
    i = index[0]
    return x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i])


def margins(frequency, gain):
    """Phase margin (deg), crossover (Hz) and gain margin (dB) of a loop gain T(f)."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = 20 * np.log10(np.abs(gain))
    if not np.all(np.isfinite(magnitude)):
        raise ModelError("loop gain is not finite")
    if magnitude[0] <= 0:
        raise ModelError("loop gain is below 1 at the lowest frequency")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    log_f = np.log10(frequency)
    unity = crossing(log_f, magnitude, 0.0)
    if unity is None:
        raise ModelError("loop gain never falls below 1")
    pm = 180 + float(np.interp(unity, log_f, phase))
    flip = crossing(log_f, phase, -180.0)
    gm = math.inf if flip is None else -float(np.interp(flip, log_f, magnitude))
    return pm, 10 ** unity, gm


def need(figures, *names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError("missing bench figures: " + ", ".join(missing))
    return [figures[name] for name in names]


def loop_at(load, pass_figures, a1, a2, filter_figures, v_out=1.2):
    """The loop at one load current, from the block benches' figures at one corner.

    pass_figures: pass_dc at that load; a1: a1_offset and a1_track; a2: a2_ac; filter_figures: filter_tau.
    The resistive load and the divider add to the pass device's output conductance.
    M6 carries the I6 floor plus the replica's share of the load, and its gm is interpolated in
    inversion between the two currents that a1_track sets.
    """
    gm_p, ro, c_gate, alpha = need(pass_figures, "gm_ms", "ro_kohm", "cgate_pf", "alpha_pct")
    beta, divider, c_out = need(pass_figures, "beta", "divider_ua", "cout_pf")
    gm1, stage1_db, gain_db, gm6_floor, i6_floor, rz, c1, ugf = need(
        a1, "gm1_us", "stage1_db", "a1_gain_db", "gm6_us", "i6_ua", "rz_kohm", "c1_pf",
        "a1_ugf_khz")
    gm6_track, = need(a1, "gm6_track_us")
    gm_a2, f_a2 = need(a2, "gm_lf_us", "f3db_mhz")
    tau, = need(filter_figures, "tau_us")

    gm1 *= 1e-6
    alpha /= 100
    stage1 = 10 ** (stage1_db / 20)
    stage2 = 10 ** ((gain_db - stage1_db) / 20)
    # the Miller capacitor itself where the bench probed it, else from the unity-gain frequency
    cc = a1["cc_pf"] * 1e-12 if "cc_pf" in a1 else gm1 / (2 * math.pi * ugf * 1e3)

    i6 = i6_floor * 1e-6 + alpha * load
    i6_track = i6_floor * 1e-6 + 32e-6
    share = (i6 - i6_floor * 1e-6) / (i6_track - i6_floor * 1e-6)
    gm6 = (gm6_floor + share * (gm6_track - gm6_floor)) * 1e-6

    stage = PassStage(gm=gm_p * 1e-3, go=1 / (ro * 1e3) + load / v_out + divider * 1e-6 / v_out,
                      c_gate=c_gate * 1e-12)
    return Loop(gm1=gm1, g1=gm1 / stage1, c1=c1 * 1e-12, cc=cc, rz=rz * 1e3, gm6=gm6,
                g2=gm6_floor * 1e-6 / stage2, c2=0.2e-12, gm_a2=gm_a2 * 1e-6, f_a2=f_a2 * 1e6,
                tau=tau * 1e-6, co=c_out * 1e-12, beta=beta, alpha=alpha, stage=stage)


def conditions(loops, slew=9.5e-3 / 1e-6):
    """The four loop conditions as numbers, from the loops at 0.1 mA, 2 mA and 10 mA."""
    light, ramp, heavy = loops[1e-4], loops[2e-3], loops[1e-2]
    k_i = light.beta * light.gm1 / light.cc

    def flat_gain(loop):
        return loop.gm_a2 / (loop.gm6 + loop.alpha * loop.stage.gm)

    def transit(loop):
        return loop.stage.gm / loop.co

    k_light, k_heavy = flat_gain(light), flat_gain(heavy)
    gate_pole = (heavy.gm6 + heavy.alpha * heavy.stage.gm) / (heavy.c2 + heavy.stage.c_gate)
    heavy_crossover = k_heavy * transit(heavy)
    return {
        "ramp_error_mv": slew / (ramp.stage.gm * k_i) * 1e3,
        "light_zero_ratio": k_light ** 2 * transit(light) / k_i,
        "k_light": k_light,
        "k_heavy": k_heavy,
        "heavy_pole_ratio": min(2 * math.pi * heavy.f_a2, gate_pole) / heavy_crossover,
    }
