"""enwind-rectifier datasheet"""

import argparse
import csv
import datetime
import glob
import math
import os
import re
import statistics
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import raw  # noqa: E402
from measure.rectifier_figures import CYCLES_LINE, CYCLES_MEASURED, code_of  # noqa: E402

GENERATOR = "doc/datasheet.py (make datasheet)"
RUN_FOLDER = os.path.join(ROOT, "build", "signoff", "rectifier")
REPORT = os.path.join(ROOT, "build", "signoff", "{cell}", "report.json")
LIMITS = os.path.join(ROOT, "signoff", "rectifier.limits.toml")
CONFIG = os.path.join(ROOT, "signoff", "rectifier.toml")
PENDING = os.path.join(ROOT, "signoff", "pending")
HIERARCHY = os.path.join(ROOT, "cells", "rectifier.spice")
REGULATED_DECK = os.path.join(ROOT, "benches", "regulated.sp")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_HEADER = ["corner", "kind", "fin_khz", "code1", "code2", "pce_pct", "vce_pct", "reverse_pct", "diode_ns"]
MODEL_KINDS = ("code", "frequency", "ideal", "frozen", "transistor")
CORNER_COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ss_hot": "tab:red", "ff_cold": "tab:purple"}
REGULATOR_SUPPLIES = (3.8, 4.5, 5.25)
SURGE_SHOWN_FROM_S = 2e-6
REGULATOR_LOADS_MA = (0.1, 5.0, 20.0)
LOOPS = (("loop_light.raw", "voltage loop, 0.1 mA"), ("loop_full.raw", "voltage loop, 20 mA"),
         ("loop_limit.raw", "current limit, 33 ohm"))
FIGURE_SIZE = (8, 4.5)
FIGURE_DPI = 100

PINS = {
    "AC1": ("analog", "coil", "Coil terminal and switch node of side 1"),
    "AC2": ("analog", "coil", "Coil terminal and switch node of side 2"),
    "VOUT": ("output", "VOUT", "Rectified output and supply of the control, to the 1 uF capacitor and the load"),
    "S1": ("analog", "ground", "Source of the side 1 NMOS switch and its comparator's reference input, to ground at the board"),
    "S2": ("analog", "ground", "Source of the side 2 NMOS switch and its comparator's reference input, to ground at the board"),
    "VSS": ("ground", "ground", "Substrate and control ground"),
    "IBIAS": ("input", "VOUT", "Bias current, 10 uA into the pin"),
    "REF": ("input", "VOUT", "Reference of power-good, the clamp and the regulator, 1.2 V through 10 kohm"),
    "VDD": ("supply", "VDD", "1.8 V logic rail of the level shifters"),
    "C1B": ("input", "VDD", "Offset code of the side 1 comparator, bit 0 the LSB"),
    "C2B": ("input", "VDD", "Offset code of the side 2 comparator, bit 0 the LSB"),
    "LATE1_L": ("output", "VDD", "Side 1 detector: high if the switch still carried reverse current at turn-off"),
    "LATE2_L": ("output", "VDD", "Side 2 detector: high if the switch still carried reverse current at turn-off"),
    "Q1_L": ("output", "VDD", "Side 1 comparator output, one rising edge a cycle, the calibration clock"),
    "PG_L": ("output", "VDD", "Power-good, high from 2.7 V rising to 2.4 V falling on VOUT"),
    "REGEN": ("input", "VDD", "Mode: low for the raw output on VOUT alone, high to run the 3.3 V regulator once power-good is high"),
    "VREG": ("output", "VREG", "Regulated 3.3 V for up to 20 mA, to a 1 uF ceramic capacitor, at 0 V while the regulator is off"),
}


class DatasheetError(ValueError):
    pass


# readers

def read_values(path):
    """Rows of signoff's values.csv as dicts, value a float; a missing file or garbled line fails."""
    if not os.path.exists(path):
        raise DatasheetError(f"{path} is missing: run `signoff run signoff/rectifier.toml` first, the datasheet needs its values")
    with open(path, newline="", encoding="utf-8") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} line 1: header is not {','.join(VALUES_HEADER)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, {len(VALUES_HEADER)} expected")
        try:
            value = float(fields[2])
        except ValueError:
            raise DatasheetError(f"{path} line {number}: value '{fields[2]}' is not a number") from None
        if not math.isfinite(value) or not fields[0] or not fields[1]:
            raise DatasheetError(f"{path} line {number}: garbled row {fields}")
        rows.append(dict(zip(VALUES_HEADER, fields), value=value))
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return rows


def read_record(path, header_first=None):
    """(generator comment, rows as dicts) of a committed record CSV whose comments start with '#', or None if missing."""
    if not os.path.exists(path):
        return None
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    body = [line for line in lines if line and not line.startswith("#")]
    if not comments:
        raise DatasheetError(f"{path} has no comment line naming its generator")
    if not body:
        raise DatasheetError(f"{path} has no header")
    reader = csv.reader(body)
    header = next(reader)
    if header_first and header[:len(header_first)] != header_first:
        raise DatasheetError(f"{path}: header starts {header[:len(header_first)]}, not {header_first}")
    rows = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(header):
            raise DatasheetError(f"{path} data line {number}: {len(fields)} fields, {len(header)} expected")
        rows.append(dict(zip(header, fields)))
    return comments, rows


def number(text, path, column):
    """A float from a record field, None when empty."""
    if text is None or text.strip() == "":
        return None
    try:
        return float(text)
    except ValueError:
        raise DatasheetError(f"{path}: {column} '{text}' is not a number") from None


def read_model(path):
    record = read_record(path, MODEL_HEADER)
    if record is None:
        return None
    comments, rows = record
    model = []
    others = sorted({row["kind"] for row in rows} - set(MODEL_KINDS))
    if others:
        print(f"{path}: kinds {', '.join(others)} are not drawn", flush=True)
    for row in rows:
        if not re.fullmatch(r"[a-z_]+", row["kind"]):
            raise DatasheetError(f"{path}: kind '{row['kind']}' is not a name")
        entry = {"corner": row["corner"], "kind": row["kind"]}
        for column in MODEL_HEADER[2:]:
            entry[column] = number(row[column], path, column)
        model.append(entry)
    return comments[0], model


def read_numbers(path, first, columns):
    """(generator, rows) of a record with the given numeric columns, or None if missing."""
    record = read_record(path, first)
    if record is None:
        return None
    comments, rows = record
    for row in rows:
        if row.get("status") in ("failed",):
            continue
        for column in columns:
            row[column] = number(row.get(column), path, column)
    return comments, rows


def read_pins(path):
    """Pin names of the rectifier subcircuit, continuation lines included."""
    with open(path, encoding="utf-8") as handle:
        text = handle.read()
    match = re.search(r"^\.subckt\s+rectifier\s+(.*?)$((?:\n\+.*$)*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError(f"{path} has no .subckt rectifier line")
    words = (match.group(1) + " " + match.group(2).replace("\n+", " ")).split()
    return [word for word in words if "=" not in word]


def startup_raw(folder):
    """The tt run's rectifier.raw at 200 kHz under the last signoff run, or None."""
    found = sorted(glob.glob(os.path.join(folder, "spec", "rectifier", "tt*", "rectifier.raw")))
    plain = [path for path in found if "fin_" not in path or "fin_200000" in path]
    return (plain or found or [None])[0]


def bench_files(folder, bench, filename):
    """{corner: path} of a file that each corner's run of a bench left under the last signoff run."""
    found = {}
    for path in sorted(glob.glob(os.path.join(folder, "spec", bench, "*", filename))):
        corner = os.path.basename(os.path.dirname(path)).split("_fin")[0]
        if corner in CORNER_COLOURS:
            found[corner] = path
    return found


def printed(path, name):
    """Every value that a run's log printed as "name = number", in order."""
    numbers = []
    with open(path, encoding="utf-8", errors="replace") as handle:
        for line in handle:
            match = re.match(rf"^\s*{name}\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    numbers.append(float(match.group(1)))
                except ValueError:
                    raise DatasheetError(f"{path}: garbled line {line.strip()}") from None
    return numbers


# figures

def new_figure(rows=1, columns=1, sharey=False):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(rows, columns, figsize=FIGURE_SIZE, dpi=FIGURE_DPI, squeeze=False, sharey=sharey)
    return plt, figure, axes


def save_figure(plt, figure, path, title, source):
    figure.text(0.01, 0.01, source, fontsize=7, color="0.3", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, dpi=FIGURE_DPI, metadata={"Software": GENERATOR, "Title": title, "Source": source})
    plt.close(figure)
    print(f"wrote {path}", flush=True)


def figure_frequency(path, model, points, run_name, model_name, drawn, record_points=(), record_name="", rule_500k=None):
    plt, figure, axes = new_figure()
    axis = axes[0][0]
    if model:
        for corner in CORNER_COLOURS:
            curve = sorted((row["fin_khz"], row["pce_pct"]) for row in model if row["kind"] == "frequency" and row["corner"] == corner)
            if curve:
                axis.plot(*zip(*curve), color=CORNER_COLOURS[corner], label=f"model {corner}")
        ideal = sorted((row["fin_khz"], row["pce_pct"]) for row in model if row["kind"] == "ideal" and row["corner"] == "tt")
        if ideal:
            axis.plot(*zip(*ideal), color="0.4", linestyle="--", label="model tt, ideal control")
    for corner in CORNER_COLOURS:
        found = [(fin, value) for where_corner, fin, value in points if where_corner == corner]
        if found:
            axis.plot(*zip(*found), marker="o", linestyle="none", color=CORNER_COLOURS[corner], label=f"transistors {corner}")
    for corner, fin, value in record_points:
        axis.plot([fin], [value], marker="s", linestyle="none", color=CORNER_COLOURS.get(corner, "0.2"),
                  label=f"transistors {corner}, record")
    if rule_500k is not None:
        axis.plot([500.0], [rule_500k], marker="x", linestyle="none", color="tab:blue", label="model tt, calibration's codes")
    axis.set_xlabel("input frequency (kHz)")
    axis.set_ylabel("PCE (%)")
    axis.set_title("PCE against input frequency")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    source = f"lines: model, {model_name if model else 'missing'}; points: transistors, {extracted_text(drawn)}, {run_name}"
    if record_points:
        source += f"; squares: {record_name}"
    save_figure(plt, figure, path, "PCE against input frequency", source)


def figure_code(path, sweep, model, sweep_name, model_name):
    plt, figure, axes = new_figure(1, 3)
    model_code = sorted((row for row in (model or []) if row["kind"] == "code" and row["corner"] == "tt"), key=lambda row: row["code1"])
    ok = [row for row in (sweep or []) if row["status"] == "ok"]
    panels = (("pce_pct", "PCE (%)"), ("reverse_pct", "reverse charge (%)"), ("diode_ns", "time a cycle (ns)"))
    for axis, (column, label) in zip(axes[0], panels):
        curve = [(row["code1"], row[column]) for row in model_code if row[column] is not None]
        if curve:
            axis.plot(*zip(*curve), color="0.4", label="model" if column != "diode_ns" else "model, body diode")
        points = [(float(row["code"]), row[column]) for row in ok]
        if points:
            axis.plot(*zip(*points), marker="o", linestyle="none", color="tab:blue",
                      label="transistors" if column != "diode_ns" else "body diode")
        if column == "diode_ns":
            early = [(float(row["code"]), row["early_ns"]) for row in ok if row.get("early_ns") is not None]
            if early:
                axis.plot(*zip(*early), marker="s", linestyle="none", color="tab:orange", label="below 0 V after turn-off")
            axis.legend(fontsize=7)
        axis.set_xlabel("offset code")
        axis.xaxis.get_major_locator().set_params(integer=True)
        axis.set_ylabel(label)
        axis.grid(True, alpha=0.3)
    axes[0][0].legend(fontsize=7)
    figure.suptitle("Figures against the held offset code, 200 kHz, tt")
    source = f"points: transistors, comparator extracted, {sweep_name if sweep else 'sweep missing'}; lines: model, {model_name if model_code else 'missing'}"
    save_figure(plt, figure, path, "Figures against offset code", source)


def figure_startup(path, vectors, run_name, drawn, title="Start-up at tt from VOUT = 0, logic co-simulated", name="Start-up"):
    """VOUT, power-good and the codes from coil on, and VREG with its band where the run has it."""
    plt, figure, axes = new_figure(2, 1)
    time = vectors["time"] * 1e6
    rail = float(np.max(vectors["v(vdds)"]))
    top, bottom = axes[0][0], axes[1][0]
    top.plot(time, vectors["v(vout)"], label="VOUT")
    if "v(vreg)" in vectors:
        top.plot(time, vectors["v(vreg)"], label="VREG")
        top.axhspan(3.2, 3.4, color="0.85")
    top.plot(time, vectors["v(xdut.pg)"], label="power-good (VOUT domain)")
    top.set_ylabel("V")
    top.legend(fontsize=7, loc="lower right")
    top.grid(True, alpha=0.3)
    for side, style in ((1, "-"), (2, "--")):
        bottom.step(time, code_of(vectors, side, rail), where="post", linestyle=style, label=f"code {side}")
    bottom.yaxis.get_major_locator().set_params(integer=True)
    bottom.set_xlabel("time from coil on (us)")
    bottom.set_ylabel("code")
    bottom.legend(fontsize=7)
    bottom.grid(True, alpha=0.3)
    top.set_title(title)
    save_figure(plt, figure, path, name, f"transistors, {extracted_text(drawn)}, {run_name}")


def figure_regulation(path, logs, run_name):
    corners = [corner for corner in CORNER_COLOURS if corner in logs]
    plt, figure, axes = new_figure(1, len(corners), sharey=True)
    for axis, corner in zip(axes[0], corners):
        numbers = printed(logs[corner], "vreg_v")
        if len(numbers) != 2 * len(REGULATOR_SUPPLIES) * len(REGULATOR_LOADS_MA):
            raise DatasheetError(f"{logs[corner]}: {len(numbers)} vreg_v lines, expected "
                                 f"{2 * len(REGULATOR_SUPPLIES) * len(REGULATOR_LOADS_MA)}")
        for index, supply in enumerate(REGULATOR_SUPPLIES):
            pairs = numbers[2 * index * len(REGULATOR_LOADS_MA):2 * (index + 1) * len(REGULATOR_LOADS_MA)]
            lows, highs = pairs[0::2], pairs[1::2]
            axis.plot(REGULATOR_LOADS_MA, lows, marker="o", label=f"VOUT {supply} V, lowest")
            axis.plot(REGULATOR_LOADS_MA, highs, marker="x", linestyle=":", color=axis.lines[-1].get_color())
        axis.axhline(3.2, color="0.5", linewidth=0.8)
        axis.axhline(3.4, color="0.5", linewidth=0.8)
        axis.set_title(corner)
        axis.set_xlabel("load (mA)")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("VREG, lowest and highest over the ripple (V)")
    axes[0][0].legend(fontsize=7)
    save_figure(plt, figure, path, "VREG against load and VOUT", f"schematic, 50 mV peak to peak of 400 kHz on VOUT, {run_name}")


def figure_loops(path, logs, raws, run_name):
    plt, figure, axes = new_figure(1, len(LOOPS))
    for axis, (index, (filename, title)) in zip(axes[0], enumerate(LOOPS)):
        margins = {corner: printed(logs[corner], "phase_margin_deg") for corner in logs if filename in raws.get(corner, {})}
        margins = {corner: numbers[index] for corner, numbers in margins.items() if len(numbers) == len(LOOPS)}
        if not margins:
            raise DatasheetError(f"no regulator_loop run printed all {len(LOOPS)} phase margins")
        corner = min(margins, key=margins.get)
        vectors = raw.read(raws[corner][filename])
        frequency = np.real(vectors["frequency"])
        axis.semilogx(frequency, np.real(vectors["gain_db"]), color="tab:blue", label="gain")
        axis.set_ylabel("loop gain (dB)")
        twin = axis.twinx()
        twin.semilogx(frequency, np.real(vectors["phase_deg"]), color="tab:red", label="phase")
        twin.set_ylabel("phase (degrees)")
        axis.axhline(0, color="0.5", linewidth=0.8)
        axis.set_title(f"{title}\n{corner}, phase margin {margins[corner]:.1f} degrees", fontsize=8)
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, alpha=0.3)
    save_figure(plt, figure, path, "Regulator loop gain", f"schematic, 1 uF and 10 mohm on VREG, worst corner of each loop, {run_name}")


def figure_step(path, raws, run_name):
    plt, figure, axes = new_figure(2, 1)
    top, bottom = axes[0][0], axes[1][0]
    for corner, filename in raws.items():
        vectors = raw.read(filename)
        time = vectors["time"] * 1e6
        top.plot(time, vectors["v(vreg)"], color=CORNER_COLOURS[corner], label=corner)
        bottom.plot(time, vectors["i(vam)"] * 1e3, color=CORNER_COLOURS[corner])
    top.set_ylabel("VREG (V)")
    top.legend(fontsize=7)
    top.grid(True, alpha=0.3)
    bottom.set_ylabel("load (mA)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    top.set_title("Load step from 0.1 to 20 mA and back, VOUT at the corner's level with its ripple")
    save_figure(plt, figure, path, "Load step", f"schematic, {run_name}")


def figure_surge(path, raws, run_name, drawn):
    plt, figure, axes = new_figure(2, len(raws), sharey="row")
    for column, (corner, filename) in enumerate(raws.items()):
        vectors = raw.read(filename)
        # Leave out the start, which runs on the body diodes before power-good.
        shown = vectors["time"] >= SURGE_SHOWN_FROM_S
        vectors = {name: vector[shown] for name, vector in vectors.items()}
        time = vectors["time"] * 1e6
        vout = vectors["v(vout)"]
        lower = np.minimum(vectors["v(ac1)"], vectors["v(ac2)"])
        top, bottom = axes[0][column], axes[1][column]
        top.plot(time, vout, label="VOUT")
        top.plot(time, np.maximum(vout, vout - lower), linewidth=0.6, label="stress, VOUT less the lower switch node")
        top.axhline(5.5, color="0.5", linewidth=0.8)
        top.set_title(corner)
        top.grid(True, alpha=0.3)
        bottom.plot(time, vectors["i(vclamp)"] * 1e3, color="tab:red", linewidth=0.6)
        bottom.set_xlabel("time (us)")
        bottom.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("V")
    axes[0][0].legend(fontsize=7, loc="lower right")
    axes[1][0].set_ylabel("clamp current (mA)")
    figure.suptitle("Open-circuit peak stepped to 6.2 V for 10 cycles, codes held")
    save_figure(plt, figure, path, "Surge", f"transistors, {extracted_text(drawn)}, {run_name}")


def figure_offsets(path, trim_rows, trim_name):
    corners = [corner for corner in ("ss_cold", "ss_hot", "ff_cold") if any(row["corner"] == corner for row in trim_rows)]
    plt, figure, axes = new_figure(1, max(len(corners), 1), sharey=True)
    for axis, corner in zip(axes[0], corners):
        rows = [row for row in trim_rows if row["corner"] == corner and row["status"] != "failed"]
        samples = [int(row["sample"]) for row in rows]
        axis.plot(samples, [row["untrimmed_mv"] for row in rows], marker="o", linestyle="none", label="code 0")
        axis.plot(samples, [row["residual_mv"] for row in rows], marker="x", linestyle="none", label="trimmed")
        axis.axhline(0, color="0.5", linewidth=0.8)
        axis.set_title(corner)
        axis.set_xlabel("mismatch sample")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("INP at the gate's fall, 0.8 V/us (mV)")
    axes[0][0].legend(fontsize=7)
    save_figure(plt, figure, path, "Offsets before and after calibration", f"transistors, comparator extracted, {trim_name}")


# text

def fmt(value, digits=4):
    if value is None:
        return ""
    if float(value).is_integer() and abs(value) < 1e5:
        return str(int(value))
    text = f"{value:.{digits}g}"
    if "e" in text:
        magnitude = math.floor(math.log10(abs(value)))
        text = f"{value:.{max(0, digits - 1 - magnitude)}f}"
    return text


def source_of(comment):
    """A record's generator comment as a source, without its leading 'generated by'."""
    return re.sub(r"^generated by\s+", "", comment)


def run_label(comment):
    """The make target that a record names as its generator, else the whole comment."""
    match = re.match(r"generated by (make [\w-]+)", comment)
    if match:
        return f"run by {match.group(1)}"
    match = re.search(r", in the (.+)$", comment)
    return match.group(1) if match else source_of(comment)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = ", ".join(parts)
    return text + " (stretch)" if spec.get("stretch") else text


def names_of(drawn):
    """The drawn blocks as words: "comparator, driver and detector"."""
    return drawn[0] if len(drawn) == 1 else ", ".join(drawn[:-1]) + " and " + drawn[-1]


def extracted_text(drawn):
    return f"{names_of(drawn)} extracted" if drawn else "schematic"


def view_of(spec, drawn):
    bench = spec["figure"].split(".")[0]
    if spec["figure"] in ("rectifier.code_error", "rectifier.pce_error_pts"):
        return "model against transistors"
    if spec["figure"].startswith("rectifier.model_"):
        return f"model, fitted to block decks with the {names_of(drawn)} extracted" if drawn else "model"
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "OpenROAD flow"
    return f"transistors, {extracted_text(drawn)}" if drawn else "schematic"


def frequency_of(row, spec, corners):
    match = re.search(r"fin=([0-9.e+]+)", row["where"])
    if match:
        return float(match.group(1)) / 1e3
    if spec and "fin" in spec.get("at", {}):
        return float(spec["at"]["fin"]) / 1e3
    corner = row["where"].split()[0]
    return float(corners[corner]["params"]["fin"]) / 1e3 if corner in corners else None


def run_cycles():
    """The whole-circuit run's length at 200 kHz, from its deck's run-length line."""
    match = re.search(r"\?\s*(\d+)\s*:", CYCLES_LINE)
    if not match:
        raise DatasheetError(f"no 200 kHz run length in '{CYCLES_LINE}'")
    return int(match.group(1))


def regulated_cycles():
    """The regulated run's length, from its deck's run-length line."""
    with open(REGULATED_DECK, encoding="utf-8") as handle:
        match = re.search(r"^\.param cycles = (\d+)\s*$", handle.read(), re.MULTILINE)
    if not match:
        raise DatasheetError(f"{REGULATED_DECK} has no run-length line")
    return int(match.group(1))


def pick(values, name, corner="tt"):
    found = [row for row in values if row["row"] == name and row["where"].split()[0] == corner]
    return found[0]["value"] if found else None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py")
    parser.add_argument("--values", default=os.path.join(RUN_FOLDER, "spec", "values.csv"))
    parser.add_argument("--model", default=os.path.join(ROOT, "doc", "model.csv"))
    parser.add_argument("--cal-sweep", default=os.path.join(ROOT, "doc", "cal_sweep.csv"))
    parser.add_argument("--trim", default=os.path.join(ROOT, "doc", "trim.csv"))
    parser.add_argument("--passive", default=os.path.join(ROOT, "doc", "passive.csv"))
    parser.add_argument("--pce-500k", default=os.path.join(ROOT, "doc", "pce_500k.csv"))
    parser.add_argument("--startup", help="the tt run's rectifier.raw, by default from the last signoff run")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.md"))
    parser.add_argument("--run", help="the name of the signoff run behind values.csv, by default its time")
    arguments = parser.parse_args(argv)
    try:
        return write(arguments)
    except (OSError, DatasheetError, raw.RawError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1


def write(arguments):
    folder = os.path.dirname(os.path.abspath(arguments.out))
    print(f"reading {arguments.values}", flush=True)
    values = read_values(arguments.values)
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    specs = {spec["name"]: spec for spec in limits["spec"]}
    corners = {corner["name"]: corner for corner in limits["corner"]}
    unknown = sorted({row["row"] for row in values} - set(specs))
    if unknown:
        raise DatasheetError(f"{arguments.values} has rows that the limits do not define: {', '.join(unknown)}")
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(arguments.values), datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    run_name = arguments.run or f"signoff run of {stamp}"

    print(f"reading {arguments.model}, {arguments.cal_sweep}, {arguments.trim}, {arguments.passive}", flush=True)
    model_record = read_model(arguments.model)
    model = model_record[1] if model_record else None
    sweep_columns = ["pce_pct", "vce_pct", "iout_ma", "reverse_pct", "diode_ns", "diode_off_ns", "early_ns"]
    sweep_record = read_numbers(arguments.cal_sweep, ["code", "status"], sweep_columns)
    trim_columns = ["untrimmed_mv", "trim_code", "residual_mv", "residual_lsb", "lsb_mv"]
    trim_record = read_numbers(arguments.trim, ["corner", "sample", "status"], trim_columns)
    passive_record = read_numbers(arguments.passive, ["corner", "status"], ["pce_pct", "vce_pct", "iout_ma", "diode_ns"])
    record_500k = read_numbers(arguments.pce_500k, ["corner", "fin_khz", "status"],
                               ["pce_pct", "vce_pct", "reverse_pct", "stored_share_pct", "freeze_cycles", "code1", "code2"])
    startup_path = arguments.startup or startup_raw(RUN_FOLDER)
    startup = None
    if startup_path and os.path.exists(startup_path):
        print(f"reading {startup_path}", flush=True)
        startup = raw.read(startup_path)
    missing = []

    # figures
    pictures = {name: os.path.join(folder, f"datasheet_{name}.png")
                for name in ("pce_frequency", "code", "startup", "offsets", "regulated", "regulation", "loops", "step", "surge")}
    for path in pictures.values():
        if os.path.exists(path):
            os.remove(path)
    points = []
    for row in values:
        if specs[row["row"]]["figure"] == "rectifier.pce_pct":
            points.append((row["where"].split()[0], frequency_of(row, specs[row["row"]], corners), row["value"]))
    record_points = [(row["corner"], float(row["fin_khz"]), row["pce_pct"]) for row in (record_500k[1] if record_500k else [])
                     if row["status"] == "ok"]
    rule_500k = pick(values, "pce_500k")
    figure_frequency(pictures["pce_frequency"], model, points, run_name, run_label(model_record[0]) if model_record else "", drawn,
                     record_points, run_label(record_500k[0][0]) if record_500k else "", rule_500k)
    if record_500k is None:
        missing.append("The transistor point at 500 kHz is not drawn, because doc/pce_500k.csv is missing (make pce-500k).")
    if model is None:
        missing.append("The model curves of the PCE figure and of the code figure are not drawn, because doc/model.csv is missing (make model).")
    if sweep_record or model:
        figure_code(pictures["code"], sweep_record[1] if sweep_record else None, model, run_label(sweep_record[0][0]) if sweep_record else "",
                    run_label(model_record[0]) if model_record else "")
    if sweep_record is None:
        missing.append("The transistor points against code are not drawn, because doc/cal_sweep.csv is missing (make cal-sweep).")
    if startup is not None:
        figure_startup(pictures["startup"], startup, run_name, drawn)
    else:
        missing.append("The start-up figure is not drawn, because the last signoff run left no tt rectifier.raw.")
    if trim_record:
        figure_offsets(pictures["offsets"], trim_record[1], run_label(trim_record[0][0]))
    else:
        missing.append("The offsets figure is not drawn, because doc/trim.csv is missing (make trim).")
    if passive_record is None:
        missing.append("The passive bridge reference is not given, because doc/passive.csv is missing (make passive).")

    text = [f"<!-- generated by make datasheet (doc/datasheet.py) from {os.path.relpath(arguments.values, ROOT)} and the records in doc/ -->", ""]
    text += ["# enwind-rectifier", ""]
    text.append(
        "enwind-rectifier is a self-calibrating active full-wave rectifier for the inductive power receiver of a battery-free "
        "sensor node, in SKY130 on 5 V g5v0d10v5 devices. Two cross-coupled PMOS switches and two NMOS active diodes form the bridge. "
        "Each NMOS is switched by its own common-gate comparator, whose turn-off trip a 4-bit offset code moves ahead of the zero crossing. "
        "A reverse-current detector on each side tells the calibration logic whether its switch turned off too late, and the logic raises "
        "that side's code until it does not. The codes are found again at every start-up, so the turn-off delay is cancelled at whatever "
        "corner the part is in.")
    text.append("")
    text.append(
        "You connect the coil's tank between AC1 and AC2, the 1 uF capacitor and your load on VOUT, and a 1.8 V rail, a 10 uA bias current "
        "and a 1.2 V reference from your system. The calibration logic (rtl/cal_ctrl.sv) runs on the 1.8 V rail and connects to the code "
        "and status pins. For the regulated output you drive REGEN high and connect a 1 uF ceramic capacitor and the sensor node to VREG; "
        "for the raw output you tie REGEN low. The reference must be present before the coil drives VOUT, because the clamp compares "
        "against it and turns on from about 2 V without it.")
    text.append("")

    # pins
    pins = read_pins(HIERARCHY)
    rows = []
    seen = set()
    for pin in pins:
        bus = re.match(r"^(C\dB)(\d)$", pin)
        key = bus.group(1) if bus else pin
        if key not in PINS:
            raise DatasheetError(f"pin {pin} of cells/rectifier.spice has no description in the datasheet")
        if key in seen:
            continue
        seen.add(key)
        members = [other for other in pins if other.startswith(key) and re.match(r"^C\dB\d$", other)] if bus else [pin]
        name = f"{members[0]} to {members[-1]}" if len(members) > 1 else pin
        rows.append([name] + list(PINS[key]))
    text += ["## Pins", "", "The pins are those of the rectifier subcircuit in cells/rectifier.spice.", ""]
    text += [table(["Pin", "Type", "Domain", "Function"], rows), ""]

    # operating conditions
    text += ["## Operating conditions", ""]
    text.append(
        "The IP is specified with a coil whose tank is tuned in parallel (wL = 40 ohm, Q = 20) behind 2 ohm of series resistance, "
        "and with 225 ohm on 1 uF at VOUT. The figures below are taken at these corners, with the resistors and capacitors of the "
        "kit at their high values at ss and their low values at ff.")
    text.append("")
    rows = []
    for corner in corners.values():
        params = corner.get("params", {})
        rows.append([corner["name"], corner["process"], f"{params.get('vpeak', '')}", f"{corner['vdd']}", f"{corner['temp']}",
                     f"{float(params.get('fin', 0)) / 1e3:g}", corner.get("res", "typical")])
    text += [table(["Corner", "Process", "Coil peak (V)", "VDD (V)", "Temperature (C)", "Frequency (kHz)", "R and C"], rows), ""]

    # electrical characteristics
    text += ["## Electrical characteristics", ""]
    text.append(
        f"Every figure of the last sign-off run ({run_name}, {os.path.relpath(arguments.values, ROOT)}) is listed by row and corner. "
        f"The whole-circuit figures come from the last {CYCLES_MEASURED} of {run_cycles()} cycles from coil on at VOUT = 0 with the "
        f"logic co-simulated and REGEN low, and the regulated row's from the last {CYCLES_MEASURED} of {regulated_cycles()} cycles with "
        "REGEN high. "
        + (f"The {names_of(drawn)} are simulated as the netlists extracted from their layouts and every other block as its schematic, "
           "although signoff's netlist column names all of them schematic. " if drawn else "")
        + "Mismatch rows come from 30 fixed-seed samples at each corner they name.")
    text.append("")
    columns = list(corners)
    rows = []
    for name, spec in specs.items():
        found = [row for row in values if row["row"] == name]
        if not found:
            continue
        cells = []
        for corner in columns:
            numbers = [row["value"] for row in found if row["where"].split()[0] == corner]
            if len(numbers) == 1:
                cells.append(fmt(numbers[0], 5))
            elif numbers:
                cells.append(f"{fmt(min(numbers), 4)} to {fmt(max(numbers), 4)} ({len(numbers)})")
            else:
                cells.append("")
        rows.append([name, spec.get("about", ""), limit_text(spec), found[0]["unit"]] + cells + [view_of(spec, drawn)])
    text += [table(["Row", "Figure", "Limit", "Unit"] + columns + ["View"], rows), ""]
    text += ["Where a corner has more than one value (both sides, or mismatch samples), the cell gives the lowest and the highest "
             "with the count in parentheses.", ""]
    absent = [name for name in specs if name not in {row["row"] for row in values}]
    if absent:
        text += [f"These rows of the specification have no value in that run: {', '.join(absent)}.", ""]
    text += [f"![PCE against frequency]({os.path.basename(pictures['pce_frequency'])})", ""]
    text.append("The lines come from the model (make model) and the points at 200 kHz from the transistor runs of the sign-off."
                + ("" if model else " The model record is missing, so only the transistor points are drawn."))
    text.append("")

    # 500 kHz
    text += ["## 500 kHz", ""]
    text.append(
        "The pce_500k row reads the model at 500 kHz, fitted to the block decks of the tt run at 200 kHz, at the codes where "
        "the calibration's rule freezes: each side steps up from code 0 while its switch node still lies above 0 V as its gate "
        "falls through 1 V, the detector's sample instant. The transistor run at 500 kHz is a record (make pce-500k).")
    text.append("")
    rows = []
    if rule_500k is not None:
        rule_rows = [row for row in (model or []) if row["kind"] == "rule" and row["corner"] == "tt" and row["fin_khz"] == 500]
        codes = f"{rule_rows[0]['code1']:.0f}, {rule_rows[0]['code2']:.0f}" if rule_rows else ""
        rows.append(["model at the calibration's codes", fmt(rule_500k, 5), codes, "", run_name])
    if record_500k:
        comments, rows_500k = record_500k
        for row in rows_500k:
            if row["status"] == "ok":
                rows.append(["transistors, calibrated by the logic", fmt(row["pce_pct"], 5), f"{row['code1']:.0f}, {row['code2']:.0f}",
                             fmt(row["freeze_cycles"], 3), source_of(comments[0])])
            else:
                rows.append(["transistors, calibrated by the logic", "failed", "", "", row.get("reason", "")])
    if rows:
        text += [table(["PCE at tt, 500 kHz", "PCE (%)", "Frozen codes", "Cycles from power-good to frozen, later side", "Source"], rows), ""]
    if rule_500k is None:
        missing.append("The pce_500k row has no value in that run.")

    # start-up
    text += ["## Start-up", ""]
    text.append(
        "At power-up VOUT charges through the NMOS body diodes and the PMOS switches. Power-good rises at 2.7 V, the comparators "
        "are enabled at code 0, and the logic waits 8 cycles before it reads the detectors once a cycle. A side whose detector "
        "reports reverse current has its code raised by one, and a side whose detector reports none is frozen until power-good falls "
        "below 2.4 V.")
    text.append("")
    startup_cycles = pick(values, "startup")
    freeze = pick(values, "cal_freeze")
    if startup is not None:
        rail = float(np.max(startup["v(vdds)"]))
        finals = [int(code_of(startup, side, rail)[-1]) for side in (1, 2)]
        text.append(f"![start-up]({os.path.basename(pictures['startup'])})")
        text.append("")
        sentence = f"In the tt run the codes froze at {finals[0]} and {finals[1]}"
        if startup_cycles is not None and freeze is not None:
            sentence += f", power-good rose {fmt(startup_cycles, 3)} cycles after coil on and the codes froze {fmt(freeze, 3)} cycles after it"
        text += [sentence + ".", ""]

    # regulated output
    text += ["## Regulated output", ""]
    text.append(
        "With REGEN high, the regulator takes VOUT down to 3.3 V on VREG for up to 20 mA once power-good is high. A 600 um PMOS "
        "pass device is driven by an error amplifier in the VOUT domain, which compares a divider of VREG with REF, and a current "
        "limit charges the 1 uF on VREG after power-good. The output pole on VREG is the dominant pole of the voltage loop, so VREG "
        "needs its 1 uF ceramic capacitor. With REGEN low the regulator is off, draws under 1 uA and leaves VREG at 0 V, and the "
        "rectifier's own rows hold on VOUT.")
    text.append("")
    regulator_logs = bench_files(RUN_FOLDER, "regulator", "run.log")
    loop_logs = bench_files(RUN_FOLDER, "regulator_loop", "run.log")
    loop_raws = {}
    for name, _ in LOOPS:
        for corner, path in bench_files(RUN_FOLDER, "regulator_loop", name).items():
            loop_raws.setdefault(corner, {})[name] = path
    step_raws = bench_files(RUN_FOLDER, "regulator", "regulator_step.raw")
    regulated_raws = bench_files(RUN_FOLDER, "regulated", "regulated.raw")
    regulated_logs = bench_files(RUN_FOLDER, "regulated", "post.log")
    if regulated_raws.get("tt"):
        print(f"reading {regulated_raws['tt']}", flush=True)
        figure_startup(pictures["regulated"], raw.read(regulated_raws["tt"]), run_name, drawn,
                       "Regulated start-up at tt from VOUT = 0, REGEN high, 165 ohm on VREG", "Regulated start-up")
        text += [f"![regulated start-up]({os.path.basename(pictures['regulated'])})", ""]
        log = regulated_logs.get("tt")
        if log:
            found = {name: printed(log, name) for name in ("in_band_cycles", "vout_min_after_pg_v", "efficiency_pct", "vreg_v", "final_code")}
            if all(found.values()):
                text += [f"In the tt run from coil on, VREG entered its band {fmt(found['in_band_cycles'][0], 3)} cycles after coil on, "
                         f"VOUT stayed above {fmt(found['vout_min_after_pg_v'][0], 3)} V after power-good, the codes froze at "
                         f"{fmt(found['final_code'][0])} and {fmt(found['final_code'][1])}, and VREG lay between "
                         f"{fmt(min(found['vreg_v']), 5)} and {fmt(max(found['vreg_v']), 5)} V over the last {CYCLES_MEASURED} of {regulated_cycles()} cycles, "
                         f"with {fmt(found['efficiency_pct'][0], 4)}% of the input power delivered at VREG.", ""]
    else:
        missing.append("The regulated start-up figure is not drawn, because the last signoff run left no tt regulated.raw.")
    rows = []
    for corner in CORNER_COLOURS:
        log = regulator_logs.get(corner)
        if not log:
            continue
        numbers = {name: printed(log, name) for name in ("dropout_v", "ilimit_ma", "ilimit_short_ma", "iq_on_ua", "iq_off_ua", "step_drop_mv")}
        margins = printed(loop_logs[corner], "phase_margin_deg") if corner in loop_logs else []
        rows.append([corner] + [fmt(values_[0], 4) if values_ else "" for values_ in numbers.values()]
                    + [", ".join(fmt(margin, 3) for margin in margins)])
    if rows:
        text += [table(["Corner", "Dropout at 20 mA (V)", "Current limit, 33 ohm (mA)", "Into a short (mA)", "Quiescent, on (uA)",
                        "Off (uA)", "Load step drop (mV)", "Phase margins, 0.1 mA, 20 mA, limit (degrees)"], rows), ""]
        text += ["Dropout is VOUT less VREG where VREG has fallen 100 mV below its value at 3.8 V. The quiescent current is taken at "
                 "5.25 V with no load, and the off current with power-good low.", ""]
    if regulator_logs:
        figure_regulation(pictures["regulation"], regulator_logs, run_name)
        text += [f"![VREG against load]({os.path.basename(pictures['regulation'])})", ""]
    else:
        missing.append("The regulation figure is not drawn, because the last signoff run left no regulator run.")
    if loop_logs:
        figure_loops(pictures["loops"], loop_logs, loop_raws, run_name)
        text += [f"![loop gain]({os.path.basename(pictures['loops'])})", ""]
    else:
        missing.append("The loop-gain figure is not drawn, because the last signoff run left no regulator_loop run.")
    if step_raws:
        figure_step(pictures["step"], step_raws, run_name)
        text += [f"![load step]({os.path.basename(pictures['step'])})", ""]
    else:
        missing.append("The load-step figure is not drawn, because the last signoff run left no regulator_step.raw.")

    # clamp
    text += ["## Over-voltage clamp", ""]
    text.append(
        "The clamp keeps the bridge's gate stress, the largest of VOUT and VOUT less the lower switch node, within the 5.5 V for "
        "which the g5v0d10v5 models are valid when the coil's open-circuit peak rises to 6.2 V. A comparator with hysteresis on a "
        "divider of VOUT against REF turns a wide NMOS shunt from VOUT to VSS on from 5.2 V. It is biased whenever the 10 uA bias "
        "current flows, so it acts before power-good too, in both modes.")
    text.append("")
    leak_logs = bench_files(RUN_FOLDER, "clamp_leak", "run.log")
    surge_logs = bench_files(RUN_FOLDER, "surge", "run.log")
    surge_raws = bench_files(RUN_FOLDER, "surge", "surge.raw")
    rows = []
    for corner in CORNER_COLOURS:
        if corner not in leak_logs and corner not in surge_logs:
            continue
        leak = {name: printed(leak_logs[corner], name) if corner in leak_logs else [] for name in ("leak_ua", "trip_v", "release_v")}
        surge = {name: printed(surge_logs[corner], name) if corner in surge_logs else []
                 for name in ("stress_v", "vout_max_v", "clamp_peak_ma", "clamp_avg_ma")}
        rows.append([corner] + [fmt(numbers[0], 4) if numbers else "" for numbers in list(leak.values()) + list(surge.values())])
    if rows:
        text += [table(["Corner", "Leakage at 5.1 V (uA)", "Trip (V)", "Release (V)", "Surge stress (V)", "Highest VOUT (V)",
                        "Clamp peak (mA)", "Clamp mean over the surge (mA)"], rows), ""]
    if surge_raws:
        figure_surge(pictures["surge"], surge_raws, run_name, drawn)
        text += [f"![surge]({os.path.basename(pictures['surge'])})", ""]
    else:
        missing.append("The surge figure is not drawn, because the last signoff run left no surge.raw.")

    # calibration
    text += ["## Calibration", ""]
    if sweep_record:
        comments, rows_sweep = sweep_record
        ok = [row for row in rows_sweep if row["status"] == "ok"]
        failed = [row for row in rows_sweep if row["status"] != "ok"]
        text.append(
            "The code sweep holds both codes at each value in turn on the whole rectifier at tt. Reverse charge falls as the code "
            "rises, and once the switch turns off before the current reaches zero, the switch node stays below 0 V for a while "
            "after the gate has fallen. The sweep is too short to resolve PCE to hundredths of a point, so reverse charge and the "
            "time after turn-off locate the best code. The body diode is counted as conducting while the switch node lies below "
            "-0.4 V with the gate low.")
        text.append("")
        clean = [row for row in ok if row["reverse_pct"] == 0]
        early = [row for row in ok if row["early_ns"] and row["early_ns"] > 1.0]
        diode = [row for row in ok if row["diode_ns"] and row["diode_ns"] > 1.0]
        findings = []
        if clean:
            findings.append(f"No reverse charge is left from code {clean[0]['code']} up.")
        if early:
            findings.append(f"The switch first turns off before the zero crossing at code {early[0]['code']} "
                            f"({fmt(early[0]['early_ns'], 3)} ns below 0 V after turn-off).")
        if diode:
            findings.append(f"The body diode first conducts at code {diode[0]['code']} ({fmt(diode[0]['diode_ns'], 3)} ns a cycle).")
        elif ok:
            findings.append("The body diode does not conduct at any code that ran, because the tank capacitor takes the current "
                            "that remains at an early turn-off.")
        if findings:
            text += [" ".join(findings), ""]
        if ok:
            best = max(ok, key=lambda row: row["pce_pct"])
            findings = [f"PCE is highest at code {best['code']} ({fmt(best['pce_pct'], 5)}%), but the codes next to it differ "
                        "by about 0.01 points, which is within what the run resolves."]
            text += [" ".join(findings), ""]
        rows = [[row["code"], row["status"], fmt(row["pce_pct"], 5), fmt(row["vce_pct"], 5), fmt(row["reverse_pct"], 3),
                 fmt(row["diode_ns"], 3), fmt(row["early_ns"], 3), row.get("reason", "")] for row in rows_sweep]
        text += [table(["Code", "Run", "PCE (%)", "VCE (%)", "Reverse charge (%)", "Body diode (ns)", "Below 0 V after turn-off (ns)",
                        "Failure"], rows), ""]
        text += [f"Source: {source_of(comments[0])}.", ""]
        if failed:
            text += [f"{len(failed)} codes failed and are marked in the table.", ""]
    if os.path.exists(pictures["code"]):
        text += [f"![figures against code]({os.path.basename(pictures['code'])})", ""]
    if trim_record:
        comments, rows_trim = trim_record
        text.append(
            "The trim search steps the code of one comparator on a 0.8 V/us ramp, as the logic does, until the gate falls before "
            "the zero crossing. It runs over 30 fixed-seed mismatch samples at each of the slow and fast corners.")
        text.append("")
        rows = []
        for corner in ("ss_cold", "ss_hot", "ff_cold"):
            found = [row for row in rows_trim if row["corner"] == corner and row["status"] != "failed"]
            if not found:
                continue
            untrimmed = [row["untrimmed_mv"] for row in found]
            residual = [row["residual_mv"] for row in found]
            codes = [row["trim_code"] for row in found]
            lsb = [row["residual_lsb"] for row in found]
            late = sum(1 for row in found if row["status"] == "late at code 15")
            rows.append([corner, len(found), f"{min(untrimmed):.2f}", f"{statistics.median(untrimmed):.2f}", f"{max(untrimmed):.2f}",
                         f"{min(residual):.2f}", f"{statistics.median(residual):.2f}", f"{max(residual):.2f}",
                         f"{min(lsb):.2f} to {max(lsb):.2f}", f"{min(codes):.0f} to {max(codes):.0f}", late])
        text += [table(["Corner", "Samples", "Untrimmed, lowest (mV)", "median", "highest", "Trimmed, lowest (mV)", "median",
                        "highest", "Trimmed (LSB)", "Codes", "Late at 15"], rows), ""]
        text += ["Untrimmed is where the switch node lies when the gate falls at code 0, the offset plus the turn-off delay's "
                 "equivalent. Trimmed is the same at the code found, negative because the gate then falls before the zero crossing.", ""]
        text += [f"![offsets before and after calibration]({os.path.basename(pictures['offsets'])})", ""]
        text += [f"Source: {source_of(comments[0])}.", ""]

    # layout and area
    text += ["## Layout and area", ""]
    import json
    rows = []
    for cell in drawn:
        text += [f"![{cell} layout]({cell}_layout.png)", ""]
        path = REPORT.format(cell=cell)
        if not os.path.exists(path):
            rows.append([cell, "", "", f"no run of signoff/{cell}.toml is in build/"])
            continue
        with open(path, encoding="utf-8") as handle:
            report = json.load(handle)
        figures = report.get("figures", {})
        checks = report.get("checks", {})
        states = ", ".join(f"{name} {checks[name]['status']}" for name in ("drc", "lvs") if name in checks)
        rows.append([cell, fmt(figures.get(f"{cell}.area_um2"), 5), fmt(figures.get(f"{cell}.wiring_fF"), 4),
                     f"signoff/{cell}.toml: {states}, {report.get('verdict', '')}"])
    text += [f"The {names_of(drawn)} are drawn. Every other block is simulated as its schematic.", ""]
    text += [table(["Block", "Area (um2)", "Wiring (fF)", "Last run"], rows), ""]

    # references
    text += ["## References", ""]
    rows = [[f"IP, calibrated, transistors with the {names_of(drawn)} extracted", fmt(pick(values, "pce"), 5), fmt(pick(values, "vce"), 5), run_name]]
    if passive_record:
        comments, rows_passive = passive_record
        for row in rows_passive:
            if row["status"] == "ok":
                rows.append(["Passive bridge, schematic", fmt(row["pce_pct"], 5), fmt(row["vce_pct"], 5), source_of(comments[0])])
    ideal = [row for row in (model or []) if row["kind"] == "ideal" and row["corner"] == "tt" and row["fin_khz"] == 200]
    if ideal:
        rows.append(["Ideal control, model", fmt(ideal[0]["pce_pct"], 5), fmt(ideal[0]["vce_pct"], 5), source_of(model_record[0])])
    else:
        missing.append("The model's ideal-control limit is not given, because doc/model.csv has no ideal row at tt and 200 kHz.")
    text += ["The passive bridge is the same bridge with both NMOS gates held low, so that only the body diodes and the "
             "cross-coupled PMOS conduct, and it has no control current.", ""]
    text += [table(["Bridge at tt, 200 kHz", "PCE (%)", "VCE (%)", "Source"], rows), ""]

    # not run
    text += ["## What was not run", ""]
    if sweep_record or passive_record:
        missing.append("The code sweep and the passive bridge were run at tt only.")
    if regulated_raws or surge_raws:
        missing.append("The regulated whole circuit was run at tt only and the surge at ss_hot and ff_cold only. The regulator and the "
                       "clamp are not drawn, so they are simulated as their schematics, and no row judges their mismatch.")
    if trim_record:
        missing.append("The trim search finds each code from the comparator bench's ramp, not through the detector and the logic, "
                       "which only the whole-circuit runs do, at one mismatch-free sample a corner.")
    for line in missing:
        text.append(f"- {line}")
    if os.path.exists(PENDING):
        with open(PENDING, encoding="utf-8") as handle:
            for line in handle:
                key, _, reason = line.strip().partition(" ")
                if key:
                    text.append(f"- {key}: {reason.strip()}")
    text.append("")

    with open(arguments.out, "w", encoding="utf-8") as handle:
        handle.write("\n".join(text))
    print(f"wrote {arguments.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
