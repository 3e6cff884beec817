"""Rectifier bench"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from measure import model_figures, ngspice, raw, rectifier_figures
from measure.waveform import MeasureError
from model.command import block_figures, cpu_seconds, deck, environment, write_figures, write_record
from model.fit import ModelError, fit
from model.steady import solve
from model.sweep import SWEEP_FIN_HZ, best_of, calibrate, record

RECORD_FIN_HZ = 500e3


def whole_circuit():
    """The whole-circuit deck, with its run length from SIGNOFF_CYCLES where a record run asks for one."""
    cycles = os.environ.get("SIGNOFF_CYCLES")
    if cycles is None:
        return deck("rectifier")
    return deck("rectifier", replace=[(rectifier_figures.CYCLES_LINE, f".param cycles = {int(float(cycles))}")])


def cycle_progress(fin):
    """A progress line for each input cycle that the whole-circuit run completes."""
    def report(simulated_s, cpu_s):
        return f"rectifier: cycle {int(simulated_s * fin)} done, {cpu_s:.0f} s CPU"
    return report, 1 / fin


def model_side(folder, corner, fin):
    """Fit the model to its block decks, run one after another beside the whole circuit, and sweep it."""
    found = block_figures(folder)
    write_figures(os.path.join(folder, "figures.txt"), found)
    print(f"block figures in {os.path.join(folder, 'figures.txt')}", flush=True)
    parameters = fit(found)
    trips = ", ".join(f"{trip * 1e3:.2f}" for trip in parameters.trip_off_v)
    print(f"turn-off trips, codes 0 to 15 (mV): {trips}", flush=True)

    print(f"model at {corner}", flush=True)
    rows = record(parameters, progress=lambda line: print(line, flush=True))
    sweep = {row["code1"]: row["pce_pct"] for row in rows if row["kind"] == "code"}

    # the calibration's rule at this frequency and at 500 kHz
    rules = {}
    for frequency in (fin, RECORD_FIN_HZ):
        rules[frequency] = calibrate(parameters, frequency, progress=lambda line: print(line, flush=True))
    print(f"model done, {cpu_seconds():.0f} s CPU in this bench so far", flush=True)
    return parameters, rows, sweep, rules


def compare(parameters, rows, sweep, rules, measured, fin, folder, corner):
    """Model figures against this run's frozen codes and PCE."""
    codes = [int(value) for name, value in measured if name == "final_code"]
    pce = next(value for name, value in measured if name == "pce_pct")
    vce = next(value for name, value in measured if name == "vce_pct")
    best = best_of(sweep)
    error, log = model_figures.code_error(codes, best)
    at_frozen = solve(parameters, codes[0], codes[1], fin)
    rows.append({"kind": "frozen", "fin_khz": fin / 1e3, "code1": codes[0], "code2": codes[1],
                 "pce_pct": at_frozen.pce_pct, "vce_pct": at_frozen.vce_pct,
                 "reverse_pct": at_frozen.reverse_pct, "diode_ns": at_frozen.diode_ns})
    rows.append({"kind": "transistor", "fin_khz": fin / 1e3, "code1": codes[0], "code2": codes[1],
                 "pce_pct": pce, "vce_pct": vce, "reverse_pct": "", "diode_ns": ""})
    for frequency, (rule_codes, at_rule) in sorted(rules.items()):
        rows.append({"kind": "rule", "fin_khz": frequency / 1e3, "code1": rule_codes[0], "code2": rule_codes[1],
                     "pce_pct": at_rule.pce_pct, "vce_pct": at_rule.vce_pct, "reverse_pct": at_rule.reverse_pct,
                     "diode_ns": at_rule.diode_ns})
    write_record(os.path.join(folder, "model.csv"), corner, rows)

    figures = [("code_error", error), ("pce_error_pts", abs(at_frozen.pce_pct - pce)),
               ("model_pce_pct", at_frozen.pce_pct), ("model_reverse_pct", at_frozen.reverse_pct),
               ("model_diode_ns", at_frozen.diode_ns), ("pce_lost_pts", max(sweep.values()) - at_frozen.pce_pct)]
    figures += [("best_code", code) for code in sorted(best)]
    figures += [("model_rule_code", code) for code in rules[fin][0]]
    codes_500k, at_500k = rules[RECORD_FIN_HZ]
    figures += [("model_code_500k", code) for code in codes_500k]
    figures.append(("model_pce_500k_pct", at_500k.pce_pct))
    for row in rows:
        if row["kind"] == "frequency_best":
            figures.append((f"model_best_pce_{row['fin_khz']:.0f}k_pct", row["pce_pct"]))
        if row["kind"] == "ideal" and row["fin_khz"] == fin / 1e3:
            figures.append(("ideal_pce_pct", row["pce_pct"]))
    return figures, log


def main(argv):
    folder = environment("DIR")
    corner = environment("CORNER")
    fin = float(environment("FIN"))
    vpeak = float(environment("VPEAK"))

    # The model's rows are read at its sweep frequency only.
    with_model = fin == SWEEP_FIN_HZ
    if not with_model:
        print(f"no model at {fin / 1e3:.0f} kHz: no row reads it off {SWEEP_FIN_HZ / 1e3:.0f} kHz", flush=True)

    try:
        with ThreadPoolExecutor(max_workers=1) as pool:
            whole = pool.submit(ngspice.simulate, "rectifier", whole_circuit(), folder, [],
                                progress=cycle_progress(fin))
            model = model_side(folder, corner, fin) if with_model else None
            whole.result()
        vectors = raw.read(os.path.join(folder, "rectifier.raw"))
        measured, log = rectifier_figures.figures(vectors, vpeak, fin)
        if model:
            extra, model_log = compare(*model, measured, fin, folder, corner)
            measured += extra
            log += model_log
    except (MeasureError, ModelError, raw.RawError, OSError) as error:
        print(f"rectifier bench failed: {error}", file=sys.stderr)
        return 1

    for line in log:
        print(line)
    print(f"rectifier bench took {cpu_seconds():.0f} s CPU", flush=True)
    for name, value in measured:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
