"""Figures of the whole-circuit rectifier run"""

import sys

import numpy as np

from model.bench import run
from model.waveform import MeasureError, first_rise, gate_edges, integral, mean, rising_edges, slope_at

LOAD_OHM = 225.0
CYCLES_MEASURED = 10
GATE_ON_V = 0.5
PG_LOW_MARGIN_V = 0.25
SLOPE_LEAD_S = 35e-9
SLOPE_HALF_S = 25e-9


def figures(vectors, vpeak, fin):
    """Return [(name, value)] for the rectifier bench from its saved vectors."""
    time = vectors["time"]
    period = 1.0 / fin
    stop = time[-1]
    start = stop - CYCLES_MEASURED * period
    vout = vectors["v(vout)"]
    inside = (time >= start) & (time <= stop)
    result = []

    # output and efficiency
    vout_mean = mean(time, vout, start, stop)
    power_out = mean(time, vout ** 2 / LOAD_OHM, start, stop)
    power_coil = mean(time, vectors["v(ac1)"] * vectors["i(vm1)"] + vectors["v(ac2)"] * vectors["i(vm2)"], start, stop)
    power_rails = mean(time, -vectors["v(vdds)"] * vectors["i(vdds)"] - vectors["v(refs)"] * vectors["i(vrefs)"], start, stop)
    power_in = power_coil + power_rails
    if power_in <= 0:
        raise MeasureError(f"input power {power_in:.4g} W is not positive")
    result.append(("iout_ma", vout_mean / LOAD_OHM * 1e3))
    result.append(("pce_pct", 100 * power_out / power_in))
    result.append(("vce_pct", 100 * vout_mean / vpeak))
    result.append(("pin_mw", power_in * 1e3))
    result.append(("prail_uw", power_rails * 1e6))

    # each active diode
    for side in (1, 2):
        current = vectors[f"i(vs{side})"]
        gate = vectors[f"v(xdut.gn{side})"]
        forward = integral(time, np.maximum(-current, 0.0), start, stop)
        reverse = integral(time, np.where(gate > GATE_ON_V, np.maximum(current, 0.0), 0.0), start, stop)
        if forward <= 0:
            raise MeasureError(f"side {side} carried no forward charge")
        result.append(("reverse_pct", 100 * reverse / forward))

        rises, _ = gate_edges(time[inside], gate[inside], vout[inside])
        result.append(("pulses_per_cycle", len(rises) / CYCLES_MEASURED))

    # start-up and calibration
    # power-good counts as risen once it crosses VOUT/2 after lying well below it
    rises = rising_edges(time, vectors["v(xdut.xcontrol.pg)"] - 0.5 * vout, 0.0, -PG_LOW_MARGIN_V)
    if len(rises) == 0:
        raise MeasureError("power-good never rises from low")
    powergood = float(rises[0])
    result.append(("startup_cycles", powergood * fin))
    result.append(("vout_pg_v", float(np.interp(powergood, time, vout))))
    rail = float(np.max(vectors["v(vdds)"]))
    for side in (1, 2):
        frozen = first_rise(time, vectors[f"v(f{side})"], 0.5 * rail, after=powergood)
        result.append(("freeze_cycles", (frozen - powergood) * fin))
    for side in (1, 2):
        bits = [vectors[f"v(c{side}b{bit})"][-1] > 0.5 * rail for bit in range(4)]
        result.append(("final_code", sum(1 << bit for bit, high in enumerate(bits) if high)))

    # switch-node slope just before the last turn-off
    for side in (1, 2):
        node = vectors[f"v(ac{side})"]
        _, falls = gate_edges(time[inside], vectors[f"v(xdut.gn{side})"][inside], vout[inside])
        if len(falls) == 0:
            raise MeasureError(f"gate {side} never falls in the last cycles")
        result.append(("slope_v_per_us", slope_at(time, node, falls[-1] - SLOPE_LEAD_S, SLOPE_HALF_S) * 1e-6))
    return result


if __name__ == "__main__":
    sys.exit(run("rectifier.raw", figures))
