"""Tests of the sweep, passive and trim records and the datasheet's readers"""

import importlib.util
import math
import os

import numpy as np
import pytest

from measure import bench, records, sweep_figures
from measure.waveform import MeasureError
from test_measure import write_raw

FIN = 200e3
PERIOD = 1 / FIN
OMEGA = 2 * math.pi * FIN
AMPLITUDE = 5.0
CYCLES = 12
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def load_datasheet():
    spec = importlib.util.spec_from_file_location("datasheet", os.path.join(ROOT, "doc", "datasheet.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def side_waveforms(time, shift, gate_on, gate_off, reverse_amps, reverse_rad, peak_amps=0.2):
    """Switch node, source current and gate of one side, in phase theta = wt + shift.

    The node is a sine of AMPLITUDE. The gate is high from gate_on to gate_off
    (radians into the negative half-cycle's start at pi). The forward current
    follows the sine in the negative half, and for reverse_rad before gate_off
    it is replaced by a reverse current of reverse_amps.
    """
    theta = np.mod(OMEGA * time + shift, 2 * math.pi)
    node = AMPLITUDE * np.sin(theta)
    gate = np.where((theta > math.pi + gate_on) & (theta < math.pi + gate_off), 4.5, 0.0)
    current = np.where(theta > math.pi, peak_amps * np.sin(theta), 0.0)
    reverse = (theta > math.pi + gate_off - reverse_rad) & (theta < math.pi + gate_off)
    current = np.where(reverse, reverse_amps, current)
    return node, current, gate


def expected_share(gate_off, reverse_amps, reverse_rad, peak_amps=0.2):
    """Reverse charge over forward charge of one cycle of side_waveforms."""
    first, last = gate_off - reverse_rad, gate_off
    forward = peak_amps * (2 - (math.cos(first) - math.cos(last)))
    return reverse_amps * reverse_rad / forward


def expected_diode(gate_on, gate_off):
    """Time a cycle below -0.4 V with the gate low, and the part after the gate's fall."""
    edge = math.asin(0.4 / AMPLITUDE)
    before = (gate_on - edge) / OMEGA
    after = (math.pi - edge - gate_off) / OMEGA
    return before + after, after


def sweep_vectors(side1, side2, vout_from=4.6, vout_to=4.5):
    """Vectors of a held-code run: two sides with the given waveform settings, VOUT ramping, known powers."""
    time = np.linspace(0, CYCLES * PERIOD, CYCLES * 5000 + 1)
    vout = vout_from + (vout_to - vout_from) * time / time[-1]
    vectors = {"time": time, "v(vout)": vout}
    for side, (shift, settings) in enumerate(((0.0, side1), (math.pi, side2)), start=1):
        node, current, gate = side_waveforms(time, shift, *settings)
        vectors[f"v(ac{side})"] = node
        vectors[f"i(vs{side})"] = current
        vectors[f"v(xdut.gn{side})"] = gate
    # coil power 0.1 W, rails 1.8 mW and none
    vectors["i(vm1)"] = 0.04 * np.sin(OMEGA * time)
    vectors["i(vm2)"] = 0.04 * np.sin(OMEGA * time + math.pi)
    vectors["v(vdds)"] = np.full_like(time, 1.8)
    vectors["i(vdds)"] = np.full_like(time, -1e-3)
    vectors["v(refs)"] = np.full_like(time, 1.2)
    vectors["i(vrefs)"] = np.zeros_like(time)
    for side in (1, 2):
        for bit in range(4):
            vectors[f"v(xdut.xcontrol.d{side}b{bit})"] = np.full_like(time, vout_to if (5 >> bit) & 1 else 0.0)
    return vectors


def rows_of(result):
    rows, _ = result
    found = {}
    for name, value in rows:
        found.setdefault(name, []).append(value)
    return {name: values[0] if len(values) == 1 else values for name, values in found.items()}


def expected_pce(vout_from, vout_to):
    window = sweep_figures.CYCLES_MEASURED * PERIOD
    stop = CYCLES * PERIOD
    start = stop - window
    slope = (vout_to - vout_from) / stop
    first, last = vout_from + slope * start, vout_from + slope * stop
    resistor = (first ** 2 + first * last + last ** 2) / 3 / 225.0
    capacitor = 0.5e-6 * (last ** 2 - first ** 2) / window
    power_in = AMPLITUDE * 0.04 / 2 * 2 + 1.8e-3
    return 100 * (resistor + capacitor) / power_in


def test_sweep_known_waveform():
    print("sweep figures: PCE with the capacitor's energy, reverse share and body-diode time of known waveforms")
    settings = (0.3, 2.0, 0.05, 0.15)
    figures = rows_of(sweep_figures.sweep(sweep_vectors(settings, settings, 4.6, 4.4), AMPLITUDE, FIN, code=5))
    assert figures["pce_pct"] == pytest.approx(expected_pce(4.6, 4.4), rel=2e-4)
    assert figures["vout_drift_mv"] == pytest.approx(-200 * sweep_figures.CYCLES_MEASURED / CYCLES, rel=1e-3)
    assert figures["reverse_pct"] == pytest.approx(100 * expected_share(2.0, 0.05, 0.15), rel=1e-2)
    total, after = expected_diode(0.3, 2.0)
    assert figures["diode_ns"] == pytest.approx(total * 1e9, rel=1e-2)
    assert figures["diode_off_ns"] == pytest.approx(after * 1e9, rel=1e-2)
    assert figures["early_ns"] == pytest.approx((math.pi - 2.0) / OMEGA * 1e9, rel=1e-2)
    assert figures["pulses_min"] == 1 and figures["pulses_max"] == 1
    assert figures["code1"] == 5 and figures["code2"] == 5


def test_sweep_capacitor_energy_counts():
    print("sweep figures: a falling VOUT lowers PCE by its stored energy, a settled one does not")
    settings = (0.3, 2.0, 0.05, 0.15)
    settled = rows_of(sweep_figures.sweep(sweep_vectors(settings, settings, 4.5, 4.5), AMPLITUDE, FIN))
    falling = rows_of(sweep_figures.sweep(sweep_vectors(settings, settings, 4.6, 4.4), AMPLITUDE, FIN))
    assert settled["pce_pct"] == pytest.approx(expected_pce(4.5, 4.5), rel=2e-4)
    assert falling["pce_pct"] < settled["pce_pct"] - 5


def test_diode_time_known_length():
    print("sweep figures: body-diode time of a gate that falls 1 rad early")
    time = np.linspace(0, 3 * PERIOD, 30001)
    node, _, gate = side_waveforms(time, 0.0, 0.5, 2.14, 0.0, 0.0)
    found = sweep_figures.time_below(time, node, gate, PERIOD, 2 * PERIOD)
    edge = math.asin(0.4 / AMPLITUDE)
    assert found == pytest.approx((0.5 - edge + math.pi - 2.14 - edge) / OMEGA, rel=2e-3)
    assert 1.0e-6 < found < 1.1e-6


@pytest.mark.parametrize("worse", [1, 2])
def test_sweep_sides_in_both_orders(worse):
    print(f"sweep figures: side {worse} late and early, the other side less so")
    strong = (0.3, 1.8, 0.08, 0.2)
    weak = (0.3, 2.4, 0.02, 0.1)
    sides = (strong, weak) if worse == 1 else (weak, strong)
    figures = rows_of(sweep_figures.sweep(sweep_vectors(*sides), AMPLITUDE, FIN))
    assert figures[f"reverse{worse}_pct"] > figures[f"reverse{3 - worse}_pct"]
    assert figures["reverse_pct"] == pytest.approx(100 * expected_share(1.8, 0.08, 0.2), rel=1e-2)
    assert figures["diode_ns"] == pytest.approx(expected_diode(0.3, 1.8)[0] * 1e9, rel=1e-2)
    assert figures[f"diode{worse}_ns"] == figures["diode_ns"]


def test_sweep_wrong_code_fails():
    print("sweep figures: a code other than the one asked for fails")
    settings = (0.3, 2.0, 0.05, 0.15)
    with pytest.raises(MeasureError):
        sweep_figures.sweep(sweep_vectors(settings, settings), AMPLITUDE, FIN, code=6)


def test_sweep_missing_vector_fails(tmp_path, monkeypatch):
    print("sweep figures: a raw file without gate 2 fails")
    settings = (0.3, 2.0, 0.05, 0.15)
    vectors = sweep_vectors(settings, settings)
    del vectors["v(xdut.gn2)"]
    write_raw(tmp_path / "cal_sweep.raw", vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VPEAK", "5.0")
    monkeypatch.setenv("SIGNOFF_FIN", "200000")
    assert bench.run("cal_sweep.raw", sweep_figures.sweep) == 1


def test_passive_known_waveform():
    print("passive figures: body diode over the whole negative half, gates held low")
    settings = (0.0, 0.0, 0.0, 0.0)
    vectors = sweep_vectors(settings, settings, 3.9, 3.9)
    for side in (1, 2):
        vectors[f"v(gn{side})"] = np.zeros_like(vectors["time"])
    figures = rows_of(sweep_figures.passive(vectors, AMPLITUDE, FIN))
    edge = math.asin(0.4 / AMPLITUDE)
    assert figures["diode_ns"] == pytest.approx((math.pi - 2 * edge) / OMEGA * 1e9, rel=1e-3)
    assert figures["vce_pct"] == pytest.approx(78.0, rel=1e-6)
    power_in = AMPLITUDE * 0.04
    assert figures["pce_pct"] == pytest.approx(100 * 3.9 ** 2 / 225 / power_in, rel=1e-4)


def test_passive_gate_high_fails():
    print("passive figures: a gate that rises fails")
    settings = (0.0, 0.0, 0.0, 0.0)
    vectors = sweep_vectors(settings, settings)
    vectors["v(gn1)"] = np.zeros_like(vectors["time"])
    vectors["v(gn2)"] = np.where(vectors["time"] > 0.95 * vectors["time"][-1], 2.0, 0.0)
    with pytest.raises(MeasureError):
        sweep_figures.passive(vectors, AMPLITUDE, FIN)


def test_trim_summary_unsorted():
    print("trim summary: lowest, median and highest of unsorted lists")
    assert records.summary([7.5, -1.25, 3.0, 12.0, 0.5]) == (-1.25, 3.0, 12.0)
    assert records.summary([4.0, -2.0, 1.0, 3.0]) == (-2.0, 2.0, 4.0)
    with pytest.raises(records.RecordError):
        records.summary([])


def test_records_mark_failed_runs(tmp_path):
    print("records: a run whose figures failed and a missing run stay in the CSV, marked failed")
    runs = tmp_path / "cal_sweep"
    good = "\n".join(f"{name} = {index + 1.5}" for index, name in enumerate(records.SWEEP_COLUMNS))
    for code in range(16):
        if code == 9:
            continue
        folder = runs / f"tt_code_{float(code)}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("No. of Data Rows : 10\n")
        text = "cal_sweep.raw figures failed: 3 whole cycles\n" if code == 4 else good + "\n"
        (folder / "post.log").write_text(text)
    out = tmp_path / "cal_sweep.csv"
    assert records.main(["cal_sweep", "--runs", str(runs), "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated by make cal-sweep")
    table = [line.split(",") for line in lines if not line.startswith("#")]
    header, body = table[0], table[1:]
    assert len(body) == 16
    status = {int(row[0]): row[1] for row in body}
    assert status[4] == "failed" and status[9] == "failed" and status[0] == "ok"
    assert "3 whole cycles" in body[4][header.index("reason")]
    assert body[9][header.index("reason")] == "no run folder"
    assert float(body[0][header.index("pce_pct")]) == 1.5


def test_records_trim_summary(tmp_path):
    print("records: trim runs, one late at code 15, give a per-corner summary")
    runs = tmp_path / "trim"
    for corner in records.TRIM_CORNERS:
        for sample in range(1, records.TRIM_SAMPLES + 1):
            folder = runs / f"{corner}_sample_{sample}"
            folder.mkdir(parents=True)
            late = corner == "ss_hot" and sample == 7
            untrimmed = 10.0 + (sample * 7) % 13
            residual = 2.0 if late else -0.1 * ((sample * 5) % 9) - 0.05
            (folder / "run.log").write_text(
                f"code 0: gate falls with INP at {untrimmed} mV\nuntrimmed_mv = {untrimmed}\ntrim_code = {15 if late else 3}\n"
                f"residual_mv = {residual}\nresidual_lsb = {residual / 4.5}\nlsb_mv = 4.5\nlate_at_15 = {1 if late else 0}\n")
    out = tmp_path / "trim.csv"
    assert records.main(["trim", "--runs", str(runs), "--out", str(out)]) == 0
    text = out.read_text()
    assert "ss_hot: 30 samples, untrimmed 10.00 / 16.00 / 22.00 mV, residual -0.85 / -0.45 / 2.00 mV" in text
    assert "1 late at code 15" in text
    assert ",late at code 15," in text


def rectifier_log(reverse=(0.006, 0.002), freeze=(14.5, 16.5), codes=(4, 3), pulses=(1, 1, 1, 2), shortest=(310.0, 290.0)):
    lines = ["rectifier: cycle 31 done, 1290 s CPU", "pce_pct = 95.04", "vce_pct = 91.9", "iout_ma = 20.4",
             "stored_share_pct = 1.2", "startup_cycles = 2.1"]
    lines += [f"reverse_pct = {value}" for value in reverse]
    lines += [f"pulses_per_cycle = {value}" for value in pulses]
    lines += [f"pulse_min_ns = {value}" for value in shortest]
    lines += [f"freeze_cycles = {value}" for value in freeze]
    lines += [f"final_code = {value}" for value in codes]
    return "\n".join(lines) + "\n"


def test_records_pce_500k_takes_the_worse_side_both_orders(tmp_path):
    print("records: the 500 kHz row takes the worse side's reverse charge, freeze and pulses, in both orders")
    folder = tmp_path / "rectifier" / "tt_fin_500000.0"
    folder.mkdir(parents=True)
    out = tmp_path / "pce_500k.csv"
    for reverse, freeze, pulses in (((0.006, 0.002), (14.5, 16.5), (1, 1, 1, 2)),
                                    ((0.002, 0.006), (16.5, 14.5), (1, 2, 1, 1))):
        (folder / "command.log").write_text(rectifier_log(reverse, freeze, pulses=pulses))
        assert records.main(["pce_500k", "--runs", str(tmp_path / "rectifier"), "--out", str(out)]) == 0
        lines = out.read_text().splitlines()
        assert lines[0].startswith("# generated by make pce-500k")
        header, row = [line.split(",") for line in lines if not line.startswith("#")]
        found = dict(zip(header, row))
        assert found["status"] == "ok" and float(found["pce_pct"]) == 95.04
        assert float(found["reverse_pct"]) == 0.006 and float(found["freeze_cycles"]) == 16.5
        assert found["code1"] == "4" and found["code2"] == "3"
        assert found["pulses_min"] == "1" and found["pulses_max"] == "2" and float(found["pulse_min_ns"]) == 290.0


def test_records_pce_500k_missing_or_short_log_fails(tmp_path):
    print("records: a missing 500 kHz log or one with a figure missing is marked failed and exits 1")
    runs = tmp_path / "rectifier"
    out = tmp_path / "pce_500k.csv"
    assert records.main(["pce_500k", "--runs", str(runs), "--out", str(out)]) == 1
    assert ",failed," in out.read_text() and "no command.log" in out.read_text()
    folder = runs / "tt_fin_500000.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(rectifier_log().replace("pce_pct = 95.04\n", ""))
    assert records.main(["pce_500k", "--runs", str(runs), "--out", str(out)]) == 1
    assert "pce_pct printed 0 times" in out.read_text()


def test_values_reader(tmp_path):
    print("datasheet: values.csv is read, a missing file and a garbled line fail")
    datasheet = load_datasheet()
    rows = datasheet.read_values(os.path.join(CASES, "values.csv"))
    assert rows[0]["row"] == "dc_output" and rows[0]["value"] == pytest.approx(20.4339)
    assert {row["row"] for row in rows} >= {"pce", "vce", "reverse_charge"}
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(str(tmp_path / "values.csv"))
    garbled = tmp_path / "garbled.csv"
    lines = open(os.path.join(CASES, "values.csv")).read().splitlines()
    garbled.write_text("\n".join(lines[:3] + ["pce,tt fin=200000.0,ninety,%,schematic"] + lines[3:]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="line 4"):
        datasheet.read_values(str(garbled))
    short = tmp_path / "short.csv"
    short.write_text("\n".join(lines[:2] + ["pce,tt fin=200000.0,95.4"]) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="line 3"):
        datasheet.read_values(str(short))


def test_datasheet_with_missing_records(tmp_path):
    print("datasheet: written from values.csv and a model file, the missing records named")
    datasheet = load_datasheet()
    out = tmp_path / "datasheet.md"
    code = datasheet.main(["--values", os.path.join(CASES, "values.csv"), "--model", os.path.join(CASES, "model.csv"),
                           "--cal-sweep", str(tmp_path / "none.csv"), "--trim", str(tmp_path / "none.csv"),
                           "--passive", str(tmp_path / "none.csv"), "--startup", str(tmp_path / "none.raw"),
                           "--out", str(out)])
    assert code == 0
    text = out.read_text()
    assert "| pce |" in text
    assert "not drawn" in text
    assert os.path.exists(tmp_path / "datasheet_pce_frequency.png")
    assert not os.path.exists(tmp_path / "datasheet_startup.png")


def test_datasheet_without_values_fails(tmp_path):
    print("datasheet: no values.csv, no datasheet")
    datasheet = load_datasheet()
    assert datasheet.main(["--values", str(tmp_path / "values.csv"), "--out", str(tmp_path / "datasheet.md")]) == 1
    assert not os.path.exists(tmp_path / "datasheet.md")
