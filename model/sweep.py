"""Code and frequency sweeps of the rectifier model"""

import argparse
import math
import sys
import time

from model.fit import CODES, ModelError, fit, read_figures
from model.steady import solve

SWEEP_FIN_HZ = 200e3
FREQUENCIES_HZ = (100e3, 200e3, 300e3, 400e3, 500e3)
BEST_WITHIN_PTS = 0.001
SAMPLE_GATE_V = 1.0
LAST_CODE = CODES - 1


def quiet(_line):
    """Progress sink that drops every line."""


def describe(result):
    """One line of a result's figures."""
    side = "" if result.codes[0] == result.codes[1] else f" codes {result.codes[0]}/{result.codes[1]}"
    if not result.periodic:
        how = f", no closed orbit, averaged over {result.orbit}"
    elif result.orbit > 1:
        how = f", orbit of {result.orbit} periods"
    else:
        how = ""
    return (f"PCE {result.pce_pct:9.4f} %  VCE {result.vce_pct:7.3f} %  load {result.iout_ma:7.3f} mA  "
            f"reverse {result.reverse_pct:7.4f} %  diode {result.diode_ns:6.2f} ns{side}  "
            f"({result.periods} periods{how})")


def best_of(table):
    """Codes whose PCE lies within BEST_WITHIN_PTS of the highest in {code: pce}."""
    top = max(table.values())
    return {code for code, pce in table.items() if pce >= top - BEST_WITHIN_PTS}


def pce_of(results):
    """{code: pce} of {code: result}."""
    return {code: result.pce_pct for code, result in results.items()}


def code_sweep(parameters, fin, codes=range(CODES), progress=quiet):
    """{code: result} with both sides at the same code, each run started from the last."""
    results = {}
    previous = None
    for code in codes:
        previous = solve(parameters, code, code, fin, start=previous)
        results[code] = previous
        progress(f"code {code:2d} at {fin / 1e3:5.0f} kHz: {describe(previous)}")
    return results


def best_codes(parameters, fin):
    """(set of highest-PCE codes, PCE of codes 0 to 15) with both sides at the same code."""
    table = pce_of(code_sweep(parameters, fin))
    return best_of(table), [table[code] for code in range(CODES)]


def climb(parameters, fin, start_code, progress=quiet, start=None):
    """{code: result} around the highest PCE, found by stepping from start_code.

    Every code of the best set has both neighbours evaluated, so the set is the whole
    set wherever PCE has one peak against code.
    """
    results = {}

    def run(code, seed):
        if code not in results:
            results[code] = solve(parameters, code, code, fin, start=seed)
            progress(f"code {code:2d} at {fin / 1e3:5.0f} kHz: {describe(results[code])}")
        return results[code]

    run(start_code, start)
    while True:
        best = best_of(pce_of(results))
        missing = [code for low in best for code in (low - 1, low + 1)
                   if 0 <= code < CODES and code not in results]
        if not missing:
            return results
        for code in missing:
            nearest = min(results, key=lambda known: abs(known - code))
            run(code, results[nearest])


def highest(results):
    """The code with the single highest PCE."""
    return max(results, key=lambda code: results[code].pce_pct)


def sample_late(result, gate_v=SAMPLE_GATE_V):
    """Each side's detector decision in a steady period: True where its switch node lies above 0 V
    as its gate falls through gate_v, the detector's sample instant.

    A side with no turn-off in the period, or with turn-offs that disagree, cannot be decided."""
    samples = result.samples
    if not samples or len(samples) < 2:
        raise ModelError("the steady period has no samples to read the detector's decision from")
    decisions = []
    for side in (0, 1):
        found = []
        for before, after in zip(samples[:-1], samples[1:]):
            gate_before = before[6 + side] * before[3]
            gate_after = after[6 + side] * after[3]
            if gate_before >= gate_v > gate_after:
                share = (gate_before - gate_v) / (gate_before - gate_after)
                node = before[1 + side] + share * (after[1 + side] - before[1 + side])
                found.append(node > 0.0)
        if not found:
            raise ModelError(f"side {side + 1} has no turn-off in the steady period at codes {result.codes}")
        if len(set(found)) > 1:
            raise ModelError(f"side {side + 1} turn-offs disagree on reverse current at codes {result.codes}")
        decisions.append(found[0])
    return tuple(decisions)


def calibrate(parameters, fin, progress=quiet, steady=solve):
    """Codes and steady state where the calibration's rule freezes: each side steps up from code 0 while
    its detector sees reverse current at its sample instant, and freezes at its first clean sample or at
    the last code."""
    codes = [0, 0]
    frozen = [False, False]
    result = None
    while True:
        result = steady(parameters, codes[0], codes[1], fin, start=result)
        late = sample_late(result)
        progress(f"calibration at {fin / 1e3:.0f} kHz, codes {codes[0]}/{codes[1]}: detector late "
                 f"{'yes' if late[0] else 'no'}/{'yes' if late[1] else 'no'}, {describe(result)}")
        stepped = False
        for side in (0, 1):
            if frozen[side]:
                continue
            if late[side] and codes[side] < LAST_CODE:
                codes[side] += 1
                stepped = True
            frozen[side] = not late[side] or codes[side] == LAST_CODE
        if not stepped:
            return tuple(codes), result


def record(parameters, progress=quiet):
    """Rows of the model's record: code sweep, frequency sweeps and the ideal-control limit."""
    rows = []

    def row(kind, result):
        codes = ("", "") if result.ideal else result.codes
        rows.append({"kind": kind, "fin_khz": result.fin_hz / 1e3, "code1": codes[0], "code2": codes[1],
                     "pce_pct": result.pce_pct, "vce_pct": result.vce_pct, "reverse_pct": result.reverse_pct,
                     "diode_ns": result.diode_ns, "orbit": result.orbit if result.periodic else 0,
                     "result": result})

    # PCE against code at 200 kHz
    progress(f"code sweep at {SWEEP_FIN_HZ / 1e3:.0f} kHz")
    by_code = code_sweep(parameters, SWEEP_FIN_HZ, progress=progress)
    for code in range(CODES):
        row("code", by_code[code])
    best = highest(by_code)
    progress(f"best codes at {SWEEP_FIN_HZ / 1e3:.0f} kHz: {sorted(best_of(pce_of(by_code)))}")

    # PCE against frequency at the 200 kHz best code, then at each frequency's own best code
    progress(f"frequency sweep at code {best}")
    own = {}
    for fin in FREQUENCIES_HZ:
        if fin == SWEEP_FIN_HZ:
            found = dict(by_code)
        else:
            found = climb(parameters, fin, best, start=by_code[best])
        own[fin] = found
        row("frequency", found[best])
        progress(f"{fin / 1e3:5.0f} kHz at code {best:2d}: {describe(found[best])}")
    for fin in FREQUENCIES_HZ:
        found = own[fin]
        code = highest(found)
        row("frequency_best", found[code])
        progress(f"{fin / 1e3:5.0f} kHz at its best code {code:2d} (within {BEST_WITHIN_PTS} points: "
                 f"{sorted(best_of(pce_of(found)))}): {describe(found[code])}")

    # ideal control
    result = None
    for fin in FREQUENCIES_HZ:
        result = solve(parameters, 0, 0, fin, ideal=True, start=result)
        row("ideal", result)
        progress(f"{fin / 1e3:5.0f} kHz, ideal control: {describe(result)}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the rectifier model over code and frequency.")
    parser.add_argument("figures", help="text file of 'name = value' bench figures")
    arguments = parser.parse_args(argv)
    started = time.process_time()
    try:
        parameters = fit(read_figures(arguments.figures))
        print(f"fitted {arguments.figures}: vpeak {parameters.vpeak_v:g} V, bench fin {parameters.fin_hz / 1e3:g} kHz",
              flush=True)
        rows = record(parameters, progress=lambda line: print(line, flush=True))
    except ModelError as error:
        print(f"model failed: {error}", file=sys.stderr)
        return 1

    print()
    print(f"{'kind':<15} {'fin_khz':>7} {'codes':>6} {'pce_pct':>9} {'vce_pct':>8} {'reverse_pct':>11} {'diode_ns':>8}")
    for row in rows:
        codes = "ideal" if row["code1"] == "" else f"{row['code1']}/{row['code2']}"
        reverse = "nan" if math.isnan(row["reverse_pct"]) else f"{row['reverse_pct']:.4f}"
        print(f"{row['kind']:<15} {row['fin_khz']:7.0f} {codes:>6} {row['pce_pct']:9.4f} {row['vce_pct']:8.3f} "
              f"{reverse:>11} {row['diode_ns']:8.2f}")
    codes = {row["code1"]: row["pce_pct"] for row in rows if row["kind"] == "code"}
    print(f"best codes at {SWEEP_FIN_HZ / 1e3:.0f} kHz: {' '.join(str(code) for code in sorted(best_of(codes)))}")
    print(f"CPU {time.process_time() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
