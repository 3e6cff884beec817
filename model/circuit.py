"""Coil, bridge and load equations"""

import math
from dataclasses import dataclass

import numpy as np

from model.fit import ModelError

TWO_PI = 2 * math.pi

# A nanosiemens from each AC node to ground sets the coil's common mode while nothing conducts.
LEAK_S = 1e-9
KNEE_V = 0.01
TABLE_LOW_V = -1.0
TABLE_HIGH_V = 2.0
TABLE_STEP_V = 1e-3
DIRECT_BELOW_A = 1e-6
DIRECT_OFF_V = -2.0
NODE_LINEAR_V = 1e-7
NODE_STEP_LIMIT_V = 0.5
NODE_ITERATIONS = 200


@dataclass(frozen=True)
class Coil:
    """Sine EMF behind a series resistance, with a parallel tank across the terminals."""

    fin_hz: float
    emf_v: float
    series_ohm: float
    inductance_h: float
    capacitance_f: float
    parallel_ohm: float


@dataclass(frozen=True)
class Load:
    capacitance_f: float = 1e-6
    resistance_ohm: float = 225.0


def bench_coil(vpeak, fin):
    """The benches' coil: 2 ohm, tank with wL = 40 ohm and Q = 20, tuned to fin."""
    return Coil(fin, vpeak * 802 / 800, 2.0, 40 / (TWO_PI * fin), 1 / (TWO_PI * fin * 40), 800.0)


class DiodeTable:
    """Diode current and conductance against voltage, cubic Hermite on a 1 mV grid."""

    def __init__(self, diode):
        self.saturation = diode.saturation_a
        self.inverse_emission = 1 / diode.emission_v
        points = int(round((TABLE_HIGH_V - TABLE_LOW_V) / TABLE_STEP_V)) + 1
        voltage = np.linspace(TABLE_LOW_V, TABLE_HIGH_V, points)

        # solve emission u + Rs Is (e^u - 1) = V for u = ln(1 + I/Is), from above for V > 0
        product = diode.series_ohm * diode.saturation_a
        u = voltage / diode.emission_v
        for _ in range(200):
            grow = np.exp(u)
            step = (diode.emission_v * u + product * (grow - 1) - voltage) / (diode.emission_v + product * grow)
            u -= step
            if np.max(np.abs(step)) < 1e-13:
                break
        else:
            raise ModelError("diode table did not converge")
        grow = np.exp(u)
        current = diode.saturation_a * (grow - 1)
        conductance = diode.saturation_a * grow / (diode.emission_v + product * grow)

        # below a microampere the series drop is negligible, so the plain exponential is used
        direct = diode.emission_v * math.log(DIRECT_BELOW_A / diode.saturation_a)
        self.direct_below = min(TABLE_HIGH_V, max(TABLE_LOW_V, direct))
        self.inverse_step = 1 / TABLE_STEP_V
        self.last = points - 1
        self.current = current.tolist()
        self.slope = (conductance * TABLE_STEP_V).tolist()
        self.high_current = float(current[-1])
        self.high_conductance = float(conductance[-1])

    def __call__(self, v):
        """(I, dI/dV) at v."""
        if v < self.direct_below:
            if v < DIRECT_OFF_V:
                return -self.saturation, 0.0
            grow = self.saturation * math.exp(v * self.inverse_emission)
            return grow - self.saturation, grow * self.inverse_emission
        x = (v - TABLE_LOW_V) * self.inverse_step
        if x >= self.last:
            return self.high_current + self.high_conductance * (v - TABLE_HIGH_V), self.high_conductance
        k = int(x)
        t = x - k
        i0 = self.current[k]
        i1 = self.current[k + 1]
        m0 = self.slope[k]
        m1 = self.slope[k + 1]
        s = 1 - t
        value = i0 + t * t * (3 - 2 * t) * (i1 - i0) + t * s * (s * m0 - t * m1)
        slope = (6 * t * s * (i1 - i0) + s * (1 - 3 * t) * m0 + t * (3 * t - 2) * m1) * self.inverse_step
        return value, slope


def channel_conductance(x, k, series):
    """Conductance k ov in series with rs, and its slope against x, for an overdrive x above -KNEE_V.

    The overdrive is max(x, 0) rounded by a parabola over +-KNEE_V."""
    if x >= KNEE_V:
        overdrive, rounding = x, 1.0
    else:
        q = x + KNEE_V
        overdrive, rounding = q * q / (4 * KNEE_V), q / (2 * KNEE_V)
    channel = k * overdrive
    grow = 1 + series * channel
    return channel / grow, rounding * k / (grow * grow)


class Bridge:
    """Cross-coupled PMOS, NMOS active diodes and the four body diodes"""

    def __init__(self, parameters):
        self.kn = parameters.kn
        self.vtn = parameters.vtn
        self.rsn = parameters.rsn
        self.kp = parameters.kp
        self.vtp = parameters.vtp
        self.rsp = parameters.rsp
        self.nmos_diode = DiodeTable(parameters.nmos_diode)
        self.pmos_diode = DiodeTable(parameters.pmos_diode)
        self.start(0.0, 0.0)

    def start(self, v1, vin):
        """Seed the next solve with a known solution."""
        self.last_v1 = v1
        self.last_vin = vin
        self.follow = 0.0

    def node(self, v, other, vout, gate):
        """Currents out of one AC node at v and their slopes.

        Returns the total and its slopes against v and the other node, the NMOS channel current
        and its slope, and the current into VOUT and its slope when both nodes move together.
        """
        # PMOS channel, its gate on the other AC node
        if v > vout:
            x = v - other - self.vtp
            moving = 1.0
        else:
            x = vout - other - self.vtp
            moving = 0.0
        across = v - vout
        if x <= -KNEE_V:
            pmos = pmos_dv = pmos_dother = 0.0
        else:
            conductance, slope = channel_conductance(x, self.kp, self.rsp)
            pmos = conductance * across
            pmos_dv = conductance + moving * across * slope
            pmos_dother = -across * slope

        # PMOS body diode into VOUT
        body_p, body_p_dv = self.pmos_diode(across)

        # NMOS channel to its source at 0 V
        if v < 0:
            x = gate - v - self.vtn
            moving = -1.0
        else:
            x = gate - self.vtn
            moving = 0.0
        if x <= -KNEE_V:
            channel = channel_dv = 0.0
        else:
            conductance, slope = channel_conductance(x, self.kn, self.rsn)
            channel = conductance * v
            channel_dv = conductance + moving * v * slope

        # NMOS body diode from ground
        body_n, body_n_dv = self.nmos_diode(-v)

        total = pmos + body_p + channel - body_n + LEAK_S * v
        total_dv = pmos_dv + body_p_dv + channel_dv + body_n_dv + LEAK_S
        return total, total_dv, pmos_dother, channel, channel_dv, pmos + body_p, pmos_dv + body_p_dv + pmos_dother

    def solve(self, vin, vout, gate1, gate2):
        """Balance the currents of both AC nodes: (v1, i_in, i_vout, channel1, channel2)."""
        v1 = self.last_v1 + self.follow * (vin - self.last_vin)
        low = -math.inf
        high = math.inf
        node = self.node
        for _ in range(NODE_ITERATIONS):
            v2 = v1 - vin
            total1, slope1, cross1, channel1, channel_dv1, out1, out_dv1 = node(v1, v2, vout, gate1)
            total2, slope2, cross2, channel2, channel_dv2, out2, out_dv2 = node(v2, v1, vout, gate2)
            balance = total1 + total2
            if balance > 0:
                high = v1
            else:
                low = v1
            step = -balance / (slope1 + cross1 + slope2 + cross2)

            # finish with the last Newton step applied to the linearised currents
            if abs(step) < NODE_LINEAR_V:
                self.last_v1 = v1 + step
                self.last_vin = vin
                self.follow = (cross1 + slope2) / (slope1 + cross1 + slope2 + cross2)
                return (v1 + step, total1 + (slope1 + cross1) * step, out1 + out2 + (out_dv1 + out_dv2) * step,
                        channel1 + channel_dv1 * step, channel2 + channel_dv2 * step)
            if step > NODE_STEP_LIMIT_V:
                step = NODE_STEP_LIMIT_V
            elif step < -NODE_STEP_LIMIT_V:
                step = -NODE_STEP_LIMIT_V
            after = v1 + step
            if not low < after < high:
                after = 0.5 * (low + high)
            v1 = after
        raise ModelError(f"bridge node solve did not converge at vin = {vin:.6g} V, vout = {vout:.6g} V")
