"""Figures of the whole-circuit rectifier run"""

import numpy as np

from measure.waveform import MeasureError, first_rise, gate_edges, integral, mean, rising_edges, slope_at, window

LOAD_OHM = 225.0
LOAD_FARAD = 1e-6
RAILS = (("vdds", "vdds"), ("refs", "vrefs"))
CYCLES_MEASURED = 5
CYCLES_LINE = ".param cycles = {fin < 300e3 ? 22 : 32}"
GATE_ON_V = 0.5
PULSE_HIGH_V = 1.0
PULSE_LOW_V = 0.5
PULSE_MIN_S = 100e-9
PG_LOW_MARGIN_V = 0.25
HOLD_S = 1e-6
SLOPE_LEAD_S = 35e-9
SLOPE_HALF_S = 25e-9
THRESHOLD_V = 1.0
THRESHOLD_REARM_V = 2.0


def cycle_starts(time, node, vout):
    """Times at which the switch node rises through VOUT/2, one per input cycle."""
    return rising_edges(time, node - 0.5 * vout, 0.0, -0.25 * float(np.max(vout)))


def pulses(time, gate):
    """(rise, fall) times of every gate pulse through PULSE_HIGH_V, re-armed below PULSE_LOW_V."""
    rises = rising_edges(time, gate, PULSE_HIGH_V, PULSE_LOW_V)
    falls = rising_edges(time, -gate, -PULSE_LOW_V, -PULSE_HIGH_V)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        found.append((rise, later[0] if len(later) else time[-1]))
    return found


def cycle_widths(starts, found):
    """Per whole cycle, the widths of the pulses that rise inside it."""
    return [[fall - rise for rise, fall in found if begin <= rise < end] for begin, end in zip(starts[:-1], starts[1:])]


def release_lags(time, gate, release, vout):
    """For each gate fall through the switch threshold, the delay to the detector's release (its reset falling)."""
    falls = rising_edges(time, -gate, -THRESHOLD_V, -THRESHOLD_REARM_V)
    releases = rising_edges(time, 0.5 * vout - release, 0.0, -0.25 * float(np.max(vout)))
    lags = []
    for fall in falls:
        later = releases[releases > fall - 5e-9]
        if len(later):
            lags.append(later[0] - fall)
    return np.array(lags)


def reverse_share(time, current, gate, begin, end):
    """Reverse charge after the forward peak of one cycle, as a share of its forward charge, or None."""
    forward_current = np.maximum(-current, 0.0)
    forward = integral(time, forward_current, begin, end)
    if forward <= 0:
        return None
    inside = window(time, begin, end)
    peak = time[inside][np.argmax(forward_current[inside])]
    reverse_current = np.where((time >= peak) & (gate > GATE_ON_V), np.maximum(current, 0.0), 0.0)
    return integral(time, reverse_current, begin, end) / forward


def stored_power(time, node, farad, start, stop):
    """Mean power into a capacitor over [start, stop] from its voltage at both ends."""
    return 0.5 * farad * (np.interp(stop, time, node) ** 2 - np.interp(start, time, node) ** 2) / (stop - start)


def input_power(vectors, start, stop, rails=RAILS):
    """Input power at the coil terminals and from the rails over [start, stop], and the rails' share."""
    time = vectors["time"]
    power_coil = mean(time, vectors["v(ac1)"] * vectors["i(vm1)"] + vectors["v(ac2)"] * vectors["i(vm2)"], start, stop)
    power_rails = sum(mean(time, -vectors[f"v({node})"] * vectors[f"i({source})"], start, stop) for node, source in rails)
    power_in = power_coil + power_rails
    if power_in <= 0:
        raise MeasureError(f"input power {power_in:.4g} W is not positive")
    return power_in, power_rails


def powers(vectors, start, stop, rails=RAILS):
    """Output, stored, input and rail powers over [start, stop]; rails are (node, source) pairs.

    A run that has not settled still charges the load capacitor, which counts as output."""
    time = vectors["time"]
    vout = vectors["v(vout)"]
    stored = stored_power(time, vout, LOAD_FARAD, start, stop)
    power_out = mean(time, vout ** 2 / LOAD_OHM, start, stop) + stored
    power_in, power_rails = input_power(vectors, start, stop, rails)
    return power_out, stored, power_in, power_rails


def whole_cycles(time, node, vout, powergood):
    """Starts of the input cycles from the first whole one after power-good and the start-up hold."""
    starts = cycle_starts(time, node, vout)
    return starts[starts >= powergood + HOLD_S]


def pulse_counts(widths_of):
    """The lowest count of pulses of at least PULSE_MIN_S in any cycle and the highest count of any width."""
    return (min(sum(width >= PULSE_MIN_S for width in widths) for widths in widths_of),
            max(len(widths) for widths in widths_of))


def freeze_time(vectors, side, rail, powergood, start, fin):
    """When a side's code froze after power-good; a freeze after the window's start fails the run."""
    frozen = first_rise(vectors["time"], vectors[f"v(f{side})"], 0.5 * rail, after=powergood)
    if frozen > start:
        raise MeasureError(f"side {side} froze in cycle {frozen * fin:.2f}, after the measured window began in cycle"
                           f" {start * fin:.2f}, so its figures would measure an uncalibrated circuit")
    return frozen


def powergood_rise(vectors):
    """Time at which power-good first crosses VOUT/2 after lying well below it."""
    rises = rising_edges(vectors["time"], vectors["v(xdut.pg)"] - 0.5 * vectors["v(vout)"], 0.0, -PG_LOW_MARGIN_V)
    if len(rises) == 0:
        raise MeasureError("power-good never rises from low")
    return float(rises[0])


def code_of(vectors, side, rail, bits="v(c{side}b{bit})"):
    """A side's code at every time point, from its four bit waveforms against half the rail."""
    return sum((vectors[bits.format(side=side, bit=bit)] > 0.5 * rail).astype(int) << bit for bit in range(4))


def figures(vectors, vpeak, fin):
    """Return the rectifier bench's figures [(name, value)] and a log line a cycle."""
    time = vectors["time"]
    period = 1.0 / fin
    stop = time[-1]
    start = stop - CYCLES_MEASURED * period
    vout = vectors["v(vout)"]
    inside = (time >= start) & (time <= stop)
    result = []
    log = []

    # output and efficiency
    vout_mean = mean(time, vout, start, stop)
    power_out, stored, power_in, power_rails = powers(vectors, start, stop)
    result.append(("iout_ma", vout_mean / LOAD_OHM * 1e3))
    result.append(("pce_pct", 100 * power_out / power_in))
    result.append(("vce_pct", 100 * vout_mean / vpeak))
    result.append(("pin_mw", power_in * 1e3))
    result.append(("prail_uw", power_rails * 1e6))
    result.append(("stored_share_pct", 100 * stored / power_in))

    # gate stress, VOUT across the other PMOS and the NMOS gates
    lower = np.minimum(vectors["v(ac1)"][inside], vectors["v(ac2)"][inside])
    result.append(("stress_v", float(np.max(np.maximum(vout[inside], vout[inside] - lower)))))

    powergood = powergood_rise(vectors)

    # each active diode, cycle by cycle from the first whole cycle after power-good
    for side in (1, 2):
        node = vectors[f"v(ac{side})"]
        current = vectors[f"i(vs{side})"]
        gate = vectors[f"v(xdut.gn{side})"]
        starts = whole_cycles(time, node, vout, powergood)
        if len(starts) < CYCLES_MEASURED + 1:
            raise MeasureError(f"side {side} has {max(len(starts) - 1, 0)} whole cycles after power-good")
        found = pulses(time, gate)
        widths_of = cycle_widths(starts, found)
        # A cycle with no channel current has no share, and the switching row reports it.
        shares = []
        last = len(widths_of) - CYCLES_MEASURED
        for index, (begin, end) in enumerate(zip(starts[:-1], starts[1:])):
            share = reverse_share(time, current, gate, begin, end) if index >= last else None
            listed = ", ".join(f"{width * 1e9:.1f}" for width in widths_of[index])
            reverse = "" if share is None else f", reverse {100 * share:.4f}%"
            log.append(f"side {side} cycle at {begin * 1e6:.3f} us: {len(widths_of[index])} pulses ({listed} ns){reverse}")
            if share is not None:
                shares.append(share)
        if not shares:
            raise MeasureError(f"side {side} carried no forward charge in the last {CYCLES_MEASURED} cycles")
        result.append(("reverse_pct", 100 * max(shares)))
        result += [("pulses_per_cycle", count) for count in pulse_counts(widths_of)]
        every = [width for widths in widths_of for width in widths]
        if every:
            result.append(("pulse_min_ns", min(every) * 1e9))

    # start-up and calibration
    result.append(("startup_cycles", powergood * fin))
    result.append(("vout_pg_v", float(np.interp(powergood, time, vout))))
    rail = float(np.max(vectors["v(vdds)"]))
    for side in (1, 2):
        frozen = freeze_time(vectors, side, rail, powergood, start, fin)
        result.append(("freeze_cycles", (frozen - powergood) * fin))
    for side in (1, 2):
        result.append(("final_code", int(code_of(vectors, side, rail)[-1])))

    # detector release against the switch's turn-off over the window
    # A release up to 5 ns before the gate's threshold crossing still counts as that turn-off's.
    for side in (1, 2):
        lags = release_lags(time[inside], vectors[f"v(xdut.gn{side})"][inside],
                            vectors[f"v(xdut.xcontrol.xside{side}.xdetector.rst)"][inside], vout[inside])
        if len(lags) == 0:
            raise MeasureError(f"detector {side} never released after a turn-off in the last cycles")
        result.append(("release_lag_ns", float(np.min(lags)) * 1e9))
        result.append(("release_lag_ns", float(np.max(lags)) * 1e9))

    # switch-node slope just before the last turn-off
    for side in (1, 2):
        node = vectors[f"v(ac{side})"]
        _, falls = gate_edges(time[inside], vectors[f"v(xdut.gn{side})"][inside], vout[inside])
        if len(falls) == 0:
            raise MeasureError(f"gate {side} never falls in the last cycles")
        result.append(("slope_v_per_us", slope_at(time, node, falls[-1] - SLOPE_LEAD_S, SLOPE_HALF_S) * 1e-6))
    return result, log
