"""Figures of the turn-off delay run"""

import sys

from measure.bench import run
from measure.waveform import MeasureError, gate_edges, rising_edges

TURNOFFS_MEASURED = 3


def delays(time, node, gate, vout):
    """Delays from each of the last turn-offs' zero crossing of the switch node to the gate's fall."""
    rises, falls = gate_edges(time, gate, vout)
    crossings = rising_edges(time, node, 0.0, -0.002)
    result = []
    for fall in falls[-TURNOFFS_MEASURED:]:
        earlier = rises[rises < fall]
        if len(earlier) == 0:
            raise MeasureError(f"gate fall at {fall:.4g} s has no turn-on before it")
        after_on = crossings[crossings > earlier[-1]]
        if len(after_on) == 0:
            raise MeasureError(f"the switch node never crosses 0 V after the turn-on at {earlier[-1]:.4g} s")
        result.append(fall - after_on[0])
    if len(result) < TURNOFFS_MEASURED:
        raise MeasureError(f"only {len(result)} turn-offs in the run")
    return result


def figures(vectors, vpeak, fin):
    """Return [(name, value)], the longest of the last turn-off delays of each side in ns, and a line a turn-off."""
    time = vectors["time"]
    vout = vectors["v(vout)"]
    rows = []
    log = []
    for side in (1, 2):
        found = delays(time, vectors[f"v(ac{side})"], vectors[f"v(xdut.gn{side})"], vout)
        log += [f"side {side} turn-off {index + 1}: {delay * 1e9:.2f} ns" for index, delay in enumerate(found)]
        rows.append(("delay_ns", max(found) * 1e9))
    return rows, log


if __name__ == "__main__":
    sys.exit(run("turnoff.raw", figures))
