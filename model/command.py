"""Model bench"""

import csv
import os
import resource
import sys

from measure import model_figures, ngspice, raw
from measure.waveform import MeasureError
from model import table
from model.fit import ModelError, fit
from model.steady import solve
from model.sweep import SWEEP_FIN_HZ, best_of, code_sweep, record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["bridge", "comparator", "driver", "detector", "powergood", "bias", "level_up", "level_down"]
CYCLES = 20

BRIDGE = ["rn_full_ohm", "rn_mid_ohm", "rn_low_ohm", "rp_full_ohm", "rp_mid_ohm", "rp_low_ohm",
          "vdn_1ma_v", "vdn_10ma_v", "vdn_100ma_v", "vdp_1ma_v", "vdp_10ma_v", "vdp_100ma_v"]
COMPARATOR = [f"trip_off_mv_{code}" for code in range(16)] + [
    "delay_off_ns", "trip_on_mv", "arm_fraction", "delay_on_ns", "blank_ns", "gate_rise_ns", "gate_fall_ns", "qgate_nc"]
CONTROL = ["iq_ua", "prail_uw"]


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise MeasureError(f"SIGNOFF_{name} is not set")
    return value


def deck(name, replace=()):
    path = os.path.join(ROOT, "benches", f"{name}.sp")
    return ngspice.assemble(path, environment("HEADER"), environment("NETLIST"), CELLS, ROOT, replace)


def block_figures(folder):
    """The bridge, comparator and control figures at this corner, from their own decks."""
    found = {}
    for name, names in (("model_bridge", BRIDGE), ("model_comparator", COMPARATOR), ("model_control", CONTROL)):
        found.update(ngspice.simulate(name, deck(name), os.path.join(folder, name), names))
    found["vout_v"] = float(environment("VOUT"))
    found["vpeak_v"] = float(environment("VPEAK"))
    found["fin_hz"] = float(environment("FIN"))
    found["vdd_v"] = float(environment("VDD"))
    return found


def transistor_run(folder, cycles=None):
    """The whole circuit from coil on at VOUT = 0, logic co-simulated, for the given cycles."""
    # A record run at another frequency may ask for more cycles through --at cycles=N.
    if cycles is None:
        cycles = int(float(os.environ.get("SIGNOFF_CYCLES", CYCLES)))
    text = deck("rectifier", replace=[(".param cycles = 40", f".param cycles = {cycles}")])
    ngspice.simulate("rectifier", text, os.path.join(folder, "rectifier"), [])
    return raw.read(os.path.join(folder, "rectifier", "rectifier.raw"))


def cpu_seconds():
    """CPU time of this process and its finished children."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def write_figures(path, found):
    with open(path, "w") as handle:
        for name, value in found.items():
            handle.write(f"{name} = {value:.9g}\n")


def write_record(path, corner, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=table.HEADER)
        writer.writeheader()
        for row in rows:
            writer.writerow({"corner": corner, **{key: row[key] for key in table.HEADER if key != "corner"}})


def fitted(folder):
    """Block figures at this corner and the model fitted to them."""
    found = block_figures(folder)
    write_figures(os.path.join(folder, "figures.txt"), found)
    print(f"block figures in {os.path.join(folder, 'figures.txt')}", flush=True)
    parameters = fit(found)
    trips = ", ".join(f"{trip * 1e3:.2f}" for trip in parameters.trip_off_v)
    print(f"turn-off trips, codes 0 to 15 (mV): {trips}", flush=True)
    return parameters


def main(argv):
    folder = environment("DIR")
    corner = environment("CORNER")
    fin = float(environment("FIN"))
    try:
        parameters = fitted(folder)
        print(f"block benches and fit took {cpu_seconds():.0f} s CPU", flush=True)
        if "--fit-only" in argv:
            lsb = (parameters.trip_off_v[0] - parameters.trip_off_v[-1]) / 15
            print(f"lsb_mv = {lsb * 1e3:.6g}")
            print(f"trip0_mv = {parameters.trip_off_v[0] * 1e3:.6g}")
            return 0

        # model
        print(f"model at {corner}", flush=True)
        rows = record(parameters, progress=lambda line: print(line, flush=True))
        sweep = {row["code1"]: row["pce_pct"] for row in rows if row["kind"] == "code"}
        if fin != SWEEP_FIN_HZ:
            sweep = {code: result.pce_pct for code, result in code_sweep(parameters, fin).items()}
            print(f"best codes at {fin / 1e3:.0f} kHz: {sorted(best_of(sweep))}", flush=True)
        best = best_of(sweep)
        print(f"model took {cpu_seconds():.0f} s CPU so far", flush=True)

        # transistors from coil on
        vectors = transistor_run(folder)
        print(f"transistor run took {cpu_seconds():.0f} s CPU so far", flush=True)
        frozen = model_figures.frozen_codes(vectors)
        error, log = model_figures.code_error(frozen, best)
        start = max(when for _, when in frozen) if all(when is not None for _, when in frozen) else vectors["time"][-1] - 6 / fin
        measured = model_figures.efficiency(vectors, fin, start + 1 / fin)
        codes = [code for code, _ in frozen]
        at_frozen = solve(parameters, codes[0], codes[1], fin)
    except (MeasureError, ModelError, raw.RawError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    for line in log:
        print(line)
    print(f"transistor window {measured['begin_us']:.2f} to {measured['end_us']:.2f} us, {measured['cycles']} cycles,"
          f" stored energy {measured['stored_share_pct']:.3f}% of the input")
    rows.append({"kind": "frozen", "fin_khz": fin / 1e3, "code1": codes[0], "code2": codes[1],
                 "pce_pct": at_frozen.pce_pct, "vce_pct": at_frozen.vce_pct,
                 "reverse_pct": at_frozen.reverse_pct, "diode_ns": at_frozen.diode_ns})
    rows.append({"kind": "transistor", "fin_khz": fin / 1e3, "code1": codes[0], "code2": codes[1],
                 "pce_pct": measured["pce_pct"], "vce_pct": 100 * measured["vout_v"] / parameters.vpeak_v,
                 "reverse_pct": "", "diode_ns": ""})
    write_record(os.path.join(folder, "model.csv"), corner, rows)

    # figures
    print(f"code_error = {error}")
    print(f"pce_error_pts = {abs(at_frozen.pce_pct - measured['pce_pct']):.6g}")
    print(f"model_pce_pct = {at_frozen.pce_pct:.6g}")
    print(f"transistor_pce_pct = {measured['pce_pct']:.6g}")
    print(f"model_reverse_pct = {at_frozen.reverse_pct:.6g}")
    print(f"model_diode_ns = {at_frozen.diode_ns:.6g}")
    print(f"pce_lost_pts = {max(sweep.values()) - at_frozen.pce_pct:.6g}")
    for code in sorted(best):
        print(f"best_code = {code}")
    for code in codes:
        print(f"frozen_code = {code}")
    for row in rows:
        if row["kind"] == "frequency_best":
            print(f"model_pce_{row['fin_khz']:.0f}k_pct = {row['pce_pct']:.6g}")
        if row["kind"] == "ideal" and row["fin_khz"] == fin / 1e3:
            print(f"ideal_pce_pct = {row['pce_pct']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
