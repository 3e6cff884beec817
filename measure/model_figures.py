"""Figures of the model bench's transistor run"""

import numpy as np

from measure.rectifier_figures import code_of, cycle_starts, powergood_rise, powers
from measure.waveform import MeasureError, first_rise, mean

CYCLES_MIN = 3


def frozen_codes(vectors):
    """Per side, the code that the logic froze and the freeze time, or (final code, None) if it never froze."""
    time = vectors["time"]
    rail = float(np.max(vectors["v(vdds)"]))
    powergood = powergood_rise(vectors)
    result = []
    for side in (1, 2):
        code = int(code_of(vectors, side, rail)[-1])
        try:
            frozen = first_rise(time, vectors[f"v(f{side})"], 0.5 * rail, after=powergood)
        except MeasureError:
            frozen = None
        result.append((code, frozen))
    return result


def efficiency(vectors, fin, start):
    """PCE and VCE over the whole cycles from start, counting the energy stored in the load capacitor."""
    time = vectors["time"]
    vout = vectors["v(vout)"]
    starts = cycle_starts(time, vectors["v(ac1)"], vout)
    starts = starts[starts >= start]
    if len(starts) < CYCLES_MIN + 1:
        raise MeasureError(f"{max(len(starts) - 1, 0)} whole cycles after {start * 1e6:.2f} us, {CYCLES_MIN} needed")
    begin, end = float(starts[0]), float(starts[-1])
    power_out, stored, power_in, _ = powers(vectors, begin, end)
    return {
        "pce_pct": 100 * power_out / power_in,
        "vout_v": mean(time, vout, begin, end),
        "stored_share_pct": 100 * stored / power_in,
        "cycles": len(starts) - 1,
        "begin_us": begin * 1e6,
        "end_us": end * 1e6,
    }


NOT_FROZEN = 16


def code_error(frozen, best):
    """Largest distance over the sides from the frozen code to the nearest highest-PCE code, and a log line a side.

    A side that never froze scores NOT_FROZEN, which no tolerance of one code accepts."""
    if not best:
        raise MeasureError("the model gave no highest-PCE code")
    worst = 0
    log = []
    for side, (code, when) in enumerate(frozen, start=1):
        if when is None:
            log.append(f"side {side} did not freeze by the end of the run (code {code} at the end)")
            worst = max(worst, NOT_FROZEN)
            continue
        distance = min(abs(code - other) for other in best)
        log.append(f"side {side} froze at code {code} at {when * 1e6:.2f} us, {distance} from the nearest highest-PCE code")
        worst = max(worst, distance)
    return worst, log
