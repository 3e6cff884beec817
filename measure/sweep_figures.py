"""Figures of the held-code and passive bridge runs"""

import os
import sys

import numpy as np

from measure.bench import parameter, run
from measure.rectifier_figures import (GATE_ON_V, LOAD_FARAD, LOAD_OHM, RAILS, code_of, cycle_starts, cycle_widths,
                                       pulses, reverse_share)
from measure.waveform import MeasureError, mean, window

DIODE_ON_V = -0.4
# The held-code records measure the last 10 of their 16 cycles.
CYCLES_MEASURED = 10


def output_power(time, vout, start, stop):
    """Power into the load resistor plus the load capacitor's energy change, over [start, stop]."""
    inside = window(time, start, stop)
    first, last = vout[inside][0], vout[inside][-1]
    span = time[inside][-1] - time[inside][0]
    stored = 0.5 * LOAD_FARAD * (last ** 2 - first ** 2)
    return mean(time, vout ** 2 / LOAD_OHM, start, stop) + stored / span


def time_below(time, node, gate, begin, end, level=DIODE_ON_V):
    """Time in [begin, end] with node below level and gate below GATE_ON_V, by linear crossings."""
    inside = window(time, begin, end)
    t = time[inside]
    # both conditions hold where the larger margin is negative
    margin = np.maximum(node[inside] - level, gate[inside] - GATE_ON_V)
    total = 0.0
    for index in range(len(t) - 1):
        left, right = margin[index], margin[index + 1]
        step = t[index + 1] - t[index]
        if left < 0 and right < 0:
            total += step
        elif left < 0 <= right:
            total += step * left / (left - right)
        elif right < 0 <= left:
            total += step * right / (right - left)
    return total


def whole_cycles(time, node, vout, start, stop):
    """(begin, end) of every whole cycle of a switch node inside [start, stop]."""
    starts = cycle_starts(time, node, vout)
    starts = starts[(starts >= start) & (starts <= stop)]
    found = list(zip(starts[:-1], starts[1:]))
    if len(found) < CYCLES_MEASURED - 1:
        raise MeasureError(f"{len(found)} whole cycles in the last {CYCLES_MEASURED} periods")
    return found


def side_figures(time, node, current, gate, vout, start, stop):
    """Worst reverse share, mean diode time, its part after the gate's fall, time below 0 V after the fall, pulse counts."""
    cycles = whole_cycles(time, node, vout, start, stop)
    found = pulses(time, gate)
    counts = [len(widths) for widths in cycle_widths(np.array([begin for begin, _ in cycles] + [cycles[-1][1]]), found)]
    shares = []
    diode = []
    after_fall = []
    early = []
    for begin, end in cycles:
        share = reverse_share(time, current, gate, begin, end)
        if share is None:
            raise MeasureError(f"no forward charge in the cycle at {begin:.4g} s")
        shares.append(share)
        diode.append(time_below(time, node, gate, begin, end))
        falls = [fall for rise, fall in found if begin <= rise < end]
        last_fall = falls[-1] if falls and falls[-1] < end else None
        after_fall.append(0.0 if last_fall is None else time_below(time, node, gate, last_fall, end))
        early.append(0.0 if last_fall is None else time_below(time, node, gate, last_fall, end, level=0.0))
    return {
        "reverse": max(shares),
        "diode": float(np.mean(diode)),
        "diode_off": float(np.mean(after_fall)),
        "early": float(np.mean(early)),
        "pulses_min": min(counts),
        "pulses_max": max(counts),
    }


def efficiency(vectors, vpeak, fin, rails):
    """Output, efficiency and drift rows over the last cycles, and the window; rails are (node, source) pairs."""
    time = vectors["time"]
    stop = time[-1]
    start = stop - CYCLES_MEASURED / fin
    vout = vectors["v(vout)"]
    power_in = mean(time, vectors["v(ac1)"] * vectors["i(vm1)"] + vectors["v(ac2)"] * vectors["i(vm2)"], start, stop)
    for node, source in rails:
        power_in += mean(time, -vectors[f"v({node})"] * vectors[f"i({source})"], start, stop)
    if power_in <= 0:
        raise MeasureError(f"input power {power_in:.4g} W is not positive")
    power_out = output_power(time, vout, start, stop)
    vout_mean = mean(time, vout, start, stop)
    rows = [
        ("iout_ma", vout_mean / LOAD_OHM * 1e3),
        ("pce_pct", 100 * power_out / power_in),
        ("vce_pct", 100 * vout_mean / vpeak),
        ("pin_mw", power_in * 1e3),
        ("vout_drift_mv", 1e3 * (np.interp(stop, time, vout) - np.interp(start, time, vout))),
    ]
    return rows, start, stop


def held_code(vectors, rail):
    """The code that a side's comparator sees at the end of the run, from its VOUT-domain bits."""
    return [int(code_of(vectors, side, rail, "v(xdut.xcontrol.d{side}b{bit})")[-1]) for side in (1, 2)]


def sweep(vectors, vpeak, fin, code=None):
    """Rows [(name, value)] and log of a run with both codes held."""
    time = vectors["time"]
    vout = vectors["v(vout)"]
    rows, start, stop = efficiency(vectors, vpeak, fin, RAILS)

    # codes as the comparators see them
    seen = held_code(vectors, float(vout[-1]))
    if code is not None and any(value != code for value in seen):
        raise MeasureError(f"the comparators see codes {seen[0]} and {seen[1]}, not {code}")
    log = [f"codes at the comparators: {seen[0]}, {seen[1]}"]

    # each side over the window
    sides = []
    for side in (1, 2):
        figures = side_figures(time, vectors[f"v(ac{side})"], vectors[f"i(vs{side})"], vectors[f"v(xdut.gn{side})"], vout, start, stop)
        sides.append(figures)
        log.append(f"side {side}: reverse {100 * figures['reverse']:.4f}%, body diode {figures['diode'] * 1e9:.1f} ns a cycle, "
                   f"{figures['diode_off'] * 1e9:.1f} ns after turn-off, {figures['early'] * 1e9:.1f} ns below 0 V after turn-off, "
                   f"{figures['pulses_min']} to {figures['pulses_max']} pulses a cycle")
    for side, figures in zip((1, 2), sides):
        rows.append((f"reverse{side}_pct", 100 * figures["reverse"]))
        rows.append((f"diode{side}_ns", figures["diode"] * 1e9))
    rows.append(("reverse_pct", 100 * max(figures["reverse"] for figures in sides)))
    rows.append(("diode_ns", 1e9 * max(figures["diode"] for figures in sides)))
    rows.append(("diode_off_ns", 1e9 * max(figures["diode_off"] for figures in sides)))
    rows.append(("early_ns", 1e9 * max(figures["early"] for figures in sides)))
    rows.append(("pulses_min", min(figures["pulses_min"] for figures in sides)))
    rows.append(("pulses_max", max(figures["pulses_max"] for figures in sides)))
    rows.append(("code1", seen[0]))
    rows.append(("code2", seen[1]))
    return rows, log


def passive(vectors, vpeak, fin):
    """Rows [(name, value)] and log of the bridge with both gates held low."""
    time = vectors["time"]
    vout = vectors["v(vout)"]
    rows, start, stop = efficiency(vectors, vpeak, fin, ())
    inside = window(time, start, stop)
    log = []
    diode = []
    for side in (1, 2):
        gate = vectors[f"v(gn{side})"]
        if np.max(gate[inside]) >= GATE_ON_V:
            raise MeasureError(f"gate {side} rose to {np.max(gate[inside]):.3g} V")
        node = vectors[f"v(ac{side})"]
        cycles = whole_cycles(time, node, vout, start, stop)
        diode.append(float(np.mean([time_below(time, node, gate, begin, end) for begin, end in cycles])))
        log.append(f"side {side}: body diode {diode[-1] * 1e9:.1f} ns a cycle over {len(cycles)} cycles")
    for side in (1, 2):
        rows.append((f"diode{side}_ns", diode[side - 1] * 1e9))
    rows.append(("diode_ns", max(diode) * 1e9))
    return rows, log


def main(argv):
    if len(argv) != 2 or argv[1] not in ("cal_sweep", "passive"):
        print("usage: python3 -m measure.sweep_figures cal_sweep|passive", file=sys.stderr)
        return 2
    if argv[1] == "passive":
        return run("passive.raw", passive)
    try:
        code = int(round(parameter("CODE")))
    except MeasureError as error:
        print(f"cal_sweep figures failed: {error}", file=sys.stderr)
        return 1
    print(f"held code {code} from SIGNOFF_CODE in {os.environ.get('SIGNOFF_DIR', '.')}", flush=True)
    return run("cal_sweep.raw", lambda vectors, vpeak, fin: sweep(vectors, vpeak, fin, code))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
