"""Model block decks and fit"""

import csv
import os
import resource
import sys

from measure import ngspice
from measure.waveform import MeasureError
from model import table
from model.fit import ModelError, fit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["bridge", "comparator", "driver", "detector", "powergood", "bias", "level_up", "level_down"]

BRIDGE = ["rn_full_ohm", "rn_mid_ohm", "rn_low_ohm", "rp_full_ohm", "rp_mid_ohm", "rp_low_ohm",
          "vdn_1ma_v", "vdn_10ma_v", "vdn_100ma_v", "vdp_1ma_v", "vdp_10ma_v", "vdp_100ma_v"]
COMPARATOR = [f"trip_off_mv_{code}" for code in range(16)] + [
    "delay_off_ns", "trip_on_mv", "arm_fraction", "delay_on_ns", "blank_ns", "gate_rise_ns", "gate_fall_ns", "qgate_nc"]
CONTROL = ["iq_ua", "prail_uw"]
BLOCKS = (("model_bridge", BRIDGE), ("model_comparator", COMPARATOR), ("model_control", CONTROL))


def environment(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise MeasureError(f"SIGNOFF_{name} is not set")
    return value


def deck(name, replace=()):
    path = os.path.join(ROOT, "benches", f"{name}.sp")
    return ngspice.assemble(path, environment("HEADER"), environment("NETLIST"), CELLS, ROOT, replace)


def block_figures(folder):
    """The bridge, comparator and control figures at this corner, from their own decks, one after another."""
    found = {}
    for name, names in BLOCKS:
        found.update(ngspice.simulate(name, deck(name), os.path.join(folder, name), names))
    found["vout_v"] = float(environment("VOUT"))
    found["vpeak_v"] = float(environment("VPEAK"))
    found["fin_hz"] = float(environment("FIN"))
    found["vdd_v"] = float(environment("VDD"))
    return found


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


def main(argv):
    folder = environment("DIR")
    try:
        found = block_figures(folder)
        write_figures(os.path.join(folder, "figures.txt"), found)
        print(f"block figures in {os.path.join(folder, 'figures.txt')}", flush=True)
        parameters = fit(found)
    except (MeasureError, ModelError, OSError) as error:
        print(f"model fit failed: {error}", file=sys.stderr)
        return 1
    trips = ", ".join(f"{trip * 1e3:.2f}" for trip in parameters.trip_off_v)
    print(f"turn-off trips, codes 0 to 15 (mV): {trips}", flush=True)
    print(f"block benches and fit took {cpu_seconds():.0f} s CPU", flush=True)
    lsb = (parameters.trip_off_v[0] - parameters.trip_off_v[-1]) / 15
    print(f"lsb_mv = {lsb * 1e3:.6g}")
    print(f"trip0_mv = {parameters.trip_off_v[0] * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
