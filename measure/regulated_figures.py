"""Figures of the regulated whole-circuit run"""

import sys

import numpy as np

from measure.bench import run
from measure.rectifier_figures import (code_of, cycle_widths, freeze_time, input_power, powergood_rise, pulse_counts, pulses,
                                      stored_power, whole_cycles)
from measure.waveform import MeasureError, first_rise, mean, window

VREG_LOW_V = 3.2
VREG_OHM = 165.0
VREG_FARAD = 1e-6
VOUT_FARAD = 1e-6
CYCLES_MEASURED = 5


def figures(vectors, vpeak, fin):
    """Return the regulated bench's figures [(name, value)] and a log line a cycle."""
    time = vectors["time"]
    period = 1.0 / fin
    stop = time[-1]
    start = stop - CYCLES_MEASURED * period
    vout = vectors["v(vout)"]
    vreg = vectors["v(vreg)"]
    result = []
    log = []

    # start-up
    powergood = powergood_rise(vectors)
    result.append(("startup_cycles", powergood * fin))
    after = time >= powergood
    result.append(("vout_min_after_pg_v", float(np.min(vout[after]))))
    try:
        settled = first_rise(time, vreg, VREG_LOW_V, after=powergood)
    except MeasureError:
        raise MeasureError(f"VREG never reaches {VREG_LOW_V} V after power-good, {np.max(vreg):.4f} V at most") from None
    if settled > start:
        raise MeasureError(f"VREG entered its band in cycle {settled * fin:.2f}, after the measured window began in"
                           f" cycle {start * fin:.2f}")
    result.append(("in_band_cycles", settled * fin))

    # VREG cycle by cycle over the window
    for index in range(CYCLES_MEASURED):
        begin = start + index * period
        inside = window(time, begin, begin + period)
        low = float(np.min(vreg[inside]))
        high = float(np.max(vreg[inside]))
        log.append(f"cycle at {begin * 1e6:.3f} us: VREG {low:.4f} to {high:.4f} V, VOUT {np.min(vout[inside]):.4f} to"
                   f" {np.max(vout[inside]):.4f} V")
    inside = window(time, start, stop)
    result.append(("vreg_v", float(np.min(vreg[inside]))))
    result.append(("vreg_v", float(np.max(vreg[inside]))))
    result.append(("vout_v", mean(time, vout, start, stop)))

    # efficiency from the coil terminals to VREG
    power_out = mean(time, vreg ** 2 / VREG_OHM, start, stop)
    stored_vreg = stored_power(time, vreg, VREG_FARAD, start, stop)
    stored_vout = stored_power(time, vout, VOUT_FARAD, start, stop)
    power_in, _ = input_power(vectors, start, stop)
    result.append(("ireg_ma", mean(time, vreg, start, stop) / VREG_OHM * 1e3))
    result.append(("efficiency_pct", 100 * (power_out + stored_vreg) / power_in))
    result.append(("stored_share_pct", 100 * (stored_vreg + stored_vout) / power_in))
    result.append(("pin_mw", power_in * 1e3))

    # gate pulses cycle by cycle from the first whole cycle after power-good
    for side in (1, 2):
        starts = whole_cycles(time, vectors[f"v(ac{side})"], vout, powergood)
        if len(starts) < 2:
            raise MeasureError(f"side {side} has no whole cycle after power-good")
        widths_of = cycle_widths(starts, pulses(time, vectors[f"v(xdut.gn{side})"]))
        for begin, widths in zip(starts[:-1], widths_of):
            listed = ", ".join(f"{width * 1e9:.1f}" for width in widths)
            log.append(f"side {side} cycle at {begin * 1e6:.3f} us: {len(widths)} pulses ({listed} ns)")
        result += [("pulses_per_cycle", count) for count in pulse_counts(widths_of)]

    # calibration
    rail = float(np.max(vectors["v(vdds)"]))
    for side in (1, 2):
        frozen = freeze_time(vectors, side, rail, powergood, start, fin)
        result.append(("freeze_cycles", (frozen - powergood) * fin))
    for side in (1, 2):
        result.append(("final_code", int(code_of(vectors, side, rail)[-1])))
    return result, log


if __name__ == "__main__":
    sys.exit(run("regulated.raw", figures))
