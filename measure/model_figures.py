"""Model figures against the whole-circuit run"""

from measure.waveform import MeasureError


def code_error(codes, best):
    """Largest distance over the sides from the frozen code to the nearest highest-PCE code, and a log line a side."""
    if not best:
        raise MeasureError("the model gave no highest-PCE code")
    worst = 0
    log = []
    for side, code in enumerate(codes, start=1):
        distance = min(abs(code - other) for other in best)
        log.append(f"side {side} froze at code {code}, {distance} from the nearest highest-PCE code {sorted(best)}")
        worst = max(worst, distance)
    return worst, log
