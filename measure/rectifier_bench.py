"""Rectifier bench"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

from measure import model_figures, ngspice, raw, rectifier_figures
from measure.waveform import MeasureError
from model.command import block_figures, cpu_seconds, deck, environment, write_figures, write_record
from model.fit import ModelError, fit
from model.steady import solve
from model.sweep import SWEEP_FIN_HZ, best_of, code_sweep, record

# The whole-circuit run and the three block decks of the model
WORKERS = 4


def whole_circuit():
    """The whole-circuit deck, with its run length from SIGNOFF_CYCLES where a record run asks for one."""
    cycles = os.environ.get("SIGNOFF_CYCLES")
    if cycles is None:
        return deck("rectifier")
    return deck("rectifier", replace=[(rectifier_figures.CYCLES_LINE, f".param cycles = {int(float(cycles))}")])


def model_side(folder, corner, fin, pool):
    """Fit the model to its block decks, run beside the whole circuit, and sweep it."""
    found = block_figures(folder, pool)
    write_figures(os.path.join(folder, "figures.txt"), found)
    print(f"block figures in {os.path.join(folder, 'figures.txt')}", flush=True)
    parameters = fit(found)
    trips = ", ".join(f"{trip * 1e3:.2f}" for trip in parameters.trip_off_v)
    print(f"turn-off trips, codes 0 to 15 (mV): {trips}", flush=True)

    print(f"model at {corner}", flush=True)
    rows = record(parameters, progress=lambda line: print(line, flush=True))
    sweep = {row["code1"]: row["pce_pct"] for row in rows if row["kind"] == "code"}
    print(f"model done, {cpu_seconds():.0f} s CPU in this bench so far", flush=True)
    return parameters, rows, sweep


def compare(parameters, rows, sweep, measured, fin, folder, corner):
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
    write_record(os.path.join(folder, "model.csv"), corner, rows)

    figures = [("code_error", error), ("pce_error_pts", abs(at_frozen.pce_pct - pce)),
               ("model_pce_pct", at_frozen.pce_pct), ("model_reverse_pct", at_frozen.reverse_pct),
               ("model_diode_ns", at_frozen.diode_ns), ("pce_lost_pts", max(sweep.values()) - at_frozen.pce_pct)]
    figures += [("best_code", code) for code in sorted(best)]
    for row in rows:
        if row["kind"] == "frequency_best":
            figures.append((f"model_pce_{row['fin_khz']:.0f}k_pct", row["pce_pct"]))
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
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            whole = pool.submit(ngspice.simulate, "rectifier", whole_circuit(), folder, [])
            model = model_side(folder, corner, fin, pool) if with_model else None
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
