"""Model parameters from the block benches"""

import math
import re
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq, fsolve

CODES = 16
MID_GATE_SHARE = 0.8
LOW_GATE_SHARE = 0.6
DIODE_CURRENTS_A = (1e-3, 10e-3, 100e-3)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")

# accepted range of every figure, (low, high, low included)
RANGES = {
    "rn_full_ohm": (0.0, 1e3, False),
    "rn_mid_ohm": (0.0, 1e3, False),
    "rn_low_ohm": (0.0, 1e3, False),
    "rp_full_ohm": (0.0, 1e3, False),
    "rp_mid_ohm": (0.0, 1e3, False),
    "rp_low_ohm": (0.0, 1e3, False),
    "vdn_1ma_v": (0.0, 3.0, False),
    "vdn_10ma_v": (0.0, 3.0, False),
    "vdn_100ma_v": (0.0, 3.0, False),
    "vdp_1ma_v": (0.0, 3.0, False),
    "vdp_10ma_v": (0.0, 3.0, False),
    "vdp_100ma_v": (0.0, 3.0, False),
    "delay_off_ns": (0.0, 1e3, True),
    "delay_on_ns": (0.0, 1e3, True),
    "trip_on_mv": (-1e3, 1e3, True),
    "blank_ns": (0.0, 2e3, True),
    "arm_fraction": (0.0, 1.0, False),
    "gate_rise_ns": (0.0, 500.0, True),
    "gate_fall_ns": (0.0, 500.0, True),
    "qgate_nc": (0.0, 100.0, True),
    "iq_ua": (0.0, 1e5, True),
    "prail_uw": (0.0, 1e5, True),
    "vout_v": (0.0, 100.0, False),
    "vpeak_v": (0.0, 100.0, False),
    "fin_hz": (0.0, 1e8, False),
    "vdd_v": (0.0, 100.0, False),
}
RANGES.update({f"trip_off_mv_{code}": (-1e3, 1e3, True) for code in range(CODES)})


class ModelError(Exception):
    """Bench figures or a model run that cannot give figures."""


@dataclass(frozen=True)
class Diode:
    """I = saturation (exp((V - I series)/emission) - 1)"""

    saturation_a: float
    emission_v: float
    series_ohm: float

    def voltage(self, current):
        return self.emission_v * math.log1p(current / self.saturation_a) + current * self.series_ohm


@dataclass(frozen=True)
class Parameters:
    """Fitted rectifier model, SI units throughout"""

    kn: float
    vtn: float
    rsn: float
    kp: float
    vtp: float
    rsp: float
    nmos_diode: Diode
    pmos_diode: Diode
    trip_off_v: tuple
    trip_on_v: float
    delay_off_s: float
    delay_on_s: float
    blank_s: float
    arm_fraction: float
    gate_rise_s: float
    gate_fall_s: float
    qgate_c: float
    iq_a: float
    prail_w: float
    vpeak_v: float
    fin_hz: float
    vout_bench_v: float
    vdd_v: float


def read_figures(path):
    """Figures {name: value} from the "name = value" lines of a text file."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.readlines()
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read figures from {path}: {error}") from error
    figures = {}
    for number, line in enumerate(lines, 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} = {text!r} is not a number") from None
        if name in figures and figures[name] != value:
            raise ModelError(f"{path}:{number}: {name} given twice, {figures[name]:g} and {value:g}")
        figures[name] = value
    return figures


def figure(figures, name):
    """One bench figure, checked against its range."""
    if name not in figures:
        raise ModelError(f"bench figure {name} is missing")
    try:
        value = float(figures[name])
    except (TypeError, ValueError):
        raise ModelError(f"bench figure {name} = {figures[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"bench figure {name} = {value} is not finite")
    low, high, closed = RANGES[name]
    if value > high or value < low or (value == low and not closed):
        bound = "[" if closed else "("
        raise ModelError(f"bench figure {name} = {value:g} is outside {bound}{low:g}, {high:g}]")
    return value


def fit_switch(full_ohm, mid_ohm, low_ohm, drive_v):
    """(k, vt, rs) of R = rs + 1 / (k (vg - vt)) through the resistances at 1, 0.8 and 0.6 of the drive."""
    if not full_ohm < mid_ohm < low_ohm:
        raise ModelError(f"switch resistances {full_ohm:g}, {mid_ohm:g}, {low_ohm:g} ohm "
                         f"do not rise as the drive falls to 0.8 and 0.6")
    gates = (drive_v, MID_GATE_SHARE * drive_v, LOW_GATE_SHARE * drive_v)
    ratio = (full_ohm - mid_ohm) / (mid_ohm - low_ohm)

    # the ratio of resistance steps depends on vt alone
    def mismatch(vt):
        inverse = [1 / (gate - vt) for gate in gates]
        return (inverse[0] - inverse[1]) / (inverse[1] - inverse[2]) - ratio

    top = gates[2] * (1 - 1e-9)
    try:
        vt = brentq(mismatch, -10 * drive_v, top, xtol=1e-12)
    except ValueError:
        raise ModelError(f"switch resistances {full_ohm:g}, {mid_ohm:g}, {low_ohm:g} ohm fit no threshold") from None
    k = (1 / (gates[0] - vt) - 1 / (gates[1] - vt)) / (full_ohm - mid_ohm)
    rs = full_ohm - 1 / (k * (gates[0] - vt))
    if not 0 < vt < gates[2]:
        raise ModelError(f"switch threshold fits to {vt:.3g} V, outside (0, {gates[2]:.3g}) V")
    if rs < 0:
        raise ModelError(f"switch series resistance fits to {rs:.3g} ohm, below zero")
    return k, vt, rs


def fit_diode(voltages):
    """Diode through the drops at 1, 10 and 100 mA."""
    if not voltages[0] < voltages[1] < voltages[2]:
        raise ModelError(f"diode drops {voltages} do not rise with current")

    # solve V = a ln(I) + b + Rs I, exact for I much above Is
    currents = np.array(DIODE_CURRENTS_A)
    matrix = np.column_stack([np.log(currents), np.ones(3), currents])
    emission, offset, series = np.linalg.solve(matrix, np.array(voltages))
    if not 0.005 < emission < 0.5:
        raise ModelError(f"diode fit fails: emission voltage n Vt = {emission * 1e3:.3g} mV")
    if series < 0:
        raise ModelError(f"diode fit fails: series resistance {series:.3g} ohm is negative")
    # refine on the exact form, which matters where Is is not far below 1 mA (hot corners)
    def residual(unknowns):
        log_saturation, emission_v, series_ohm = unknowns
        return [emission_v * math.log1p(current / math.exp(log_saturation)) + current * series_ohm - voltage
                for current, voltage in zip(DIODE_CURRENTS_A, voltages)]

    solution, _, converged, _ = fsolve(residual, [-offset / emission, emission, series], full_output=True, xtol=1e-13)
    if converged != 1:
        raise ModelError(f"diode fit fails to converge on drops {voltages}")
    diode = Diode(math.exp(solution[0]), float(solution[1]), float(solution[2]))
    if not 0.005 < diode.emission_v < 0.5 or diode.series_ohm < 0:
        raise ModelError(f"diode fit fails: n Vt = {diode.emission_v * 1e3:.3g} mV, Rs = {diode.series_ohm:.3g} ohm")

    # check the three points against the exact form
    for current, voltage in zip(DIODE_CURRENTS_A, voltages):
        if abs(diode.voltage(current) - voltage) > 1e-6:
            raise ModelError(f"diode fit fails at {current * 1e3:g} mA")
    return diode


def fit(figures):
    """Parameters from the bench figures {name: value}, or ModelError."""
    value = {name: figure(figures, name) for name in RANGES}
    drive = value["vout_v"]
    kn, vtn, rsn = fit_switch(value["rn_full_ohm"], value["rn_mid_ohm"], value["rn_low_ohm"], drive)
    kp, vtp, rsp = fit_switch(value["rp_full_ohm"], value["rp_mid_ohm"], value["rp_low_ohm"], drive)
    nmos_diode = fit_diode([value[f"vdn_{current}ma_v"] for current in (1, 10, 100)])
    pmos_diode = fit_diode([value[f"vdp_{current}ma_v"] for current in (1, 10, 100)])

    # trips must fall with code, as the calibration counts up
    trips = [value[f"trip_off_mv_{code}"] for code in range(CODES)]
    for code in range(1, CODES):
        if not trips[code] < trips[code - 1]:
            raise ModelError(f"turn-off trip is not monotonic: code {code - 1} at {trips[code - 1]:g} mV, "
                             f"code {code} at {trips[code]:g} mV")

    return Parameters(
        kn=kn, vtn=vtn, rsn=rsn, kp=kp, vtp=vtp, rsp=rsp,
        nmos_diode=nmos_diode, pmos_diode=pmos_diode,
        trip_off_v=tuple(trip * 1e-3 for trip in trips),
        trip_on_v=value["trip_on_mv"] * 1e-3,
        delay_off_s=value["delay_off_ns"] * 1e-9,
        delay_on_s=value["delay_on_ns"] * 1e-9,
        blank_s=value["blank_ns"] * 1e-9,
        arm_fraction=value["arm_fraction"],
        gate_rise_s=value["gate_rise_ns"] * 1e-9,
        gate_fall_s=value["gate_fall_ns"] * 1e-9,
        qgate_c=value["qgate_nc"] * 1e-9,
        iq_a=value["iq_ua"] * 1e-6,
        prail_w=value["prail_uw"] * 1e-6,
        vpeak_v=value["vpeak_v"],
        fin_hz=value["fin_hz"],
        vout_bench_v=drive,
        vdd_v=value["vdd_v"],
    )


def ideal(parameters):
    """The same bridge with ideal control: no delay, zero trips, no control power, instant edges."""
    return replace(parameters, trip_off_v=(0.0,) * CODES, trip_on_v=0.0, delay_off_s=0.0, delay_on_s=0.0,
                   gate_rise_s=0.0, gate_fall_s=0.0, qgate_c=0.0, iq_a=0.0, prail_w=0.0)
