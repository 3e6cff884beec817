"""Figures of the regulated whole-circuit run"""

import sys

import numpy as np

from measure.bench import run
from measure.rectifier_figures import HOLD_S, PULSE_MIN_S, RAILS, code_of, cycle_starts, cycle_widths, powergood_rise, pulses
from measure.waveform import MeasureError, first_rise, mean, window

VREG_LOW_V = 3.2
VREG_OHM = 165.0
VREG_FARAD = 1e-6
VOUT_FARAD = 1e-6
CYCLES_MEASURED = 5


def in_band_time(time, vreg, after, low=VREG_LOW_V):
    """The first time after `after` at which VREG rises into its band, or None."""
    later = np.flatnonzero((time > after) & (vreg >= low))
    if len(later) == 0:
        return None
    index = later[0]
    if index == 0 or vreg[index - 1] >= low:
        return float(time[index])
    fraction = (low - vreg[index - 1]) / (vreg[index] - vreg[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def stored_power(time, node, farad, start, stop):
    """Mean power into a capacitor over [start, stop] from its voltage at both ends."""
    return 0.5 * farad * (np.interp(stop, time, node) ** 2 - np.interp(start, time, node) ** 2) / (stop - start)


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
    settled = in_band_time(time, vreg, powergood)
    if settled is None:
        raise MeasureError(f"VREG never reaches {VREG_LOW_V} V after power-good, {np.max(vreg):.4f} V at most")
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
    power_coil = mean(time, vectors["v(ac1)"] * vectors["i(vm1)"] + vectors["v(ac2)"] * vectors["i(vm2)"], start, stop)
    power_rails = sum(mean(time, -vectors[f"v({node})"] * vectors[f"i({source})"], start, stop) for node, source in RAILS)
    power_in = power_coil + power_rails
    if power_in <= 0:
        raise MeasureError(f"input power {power_in:.4g} W is not positive")
    result.append(("ireg_ma", mean(time, vreg, start, stop) / VREG_OHM * 1e3))
    result.append(("efficiency_pct", 100 * (power_out + stored_vreg) / power_in))
    result.append(("stored_share_pct", 100 * (stored_vreg + stored_vout) / power_in))
    result.append(("pin_mw", power_in * 1e3))

    # gate pulses cycle by cycle from the first whole cycle after power-good
    for side in (1, 2):
        starts = cycle_starts(time, vectors[f"v(ac{side})"], vout)
        starts = starts[starts >= powergood + HOLD_S]
        if len(starts) < 2:
            raise MeasureError(f"side {side} has no whole cycle after power-good")
        widths_of = cycle_widths(starts, pulses(time, vectors[f"v(xdut.gn{side})"]))
        for begin, widths in zip(starts[:-1], widths_of):
            listed = ", ".join(f"{width * 1e9:.1f}" for width in widths)
            log.append(f"side {side} cycle at {begin * 1e6:.3f} us: {len(widths)} pulses ({listed} ns)")
        result.append(("pulses_per_cycle", min(sum(width >= PULSE_MIN_S for width in widths) for widths in widths_of)))
        result.append(("pulses_per_cycle", max(len(widths) for widths in widths_of)))

    # calibration
    rail = float(np.max(vectors["v(vdds)"]))
    for side in (1, 2):
        frozen = first_rise(time, vectors[f"v(f{side})"], 0.5 * rail, after=powergood)
        if frozen > start:
            raise MeasureError(f"side {side} froze in cycle {frozen * fin:.2f}, inside the measured window")
        result.append(("freeze_cycles", (frozen - powergood) * fin))
    for side in (1, 2):
        result.append(("final_code", int(code_of(vectors, side, rail)[-1])))
    return result, log


if __name__ == "__main__":
    sys.exit(run("regulated.raw", figures))
