"""Model bench measurement tests"""

from types import SimpleNamespace

import pytest

from measure import model_figures, ngspice, rectifier_bench, rectifier_figures
from measure.waveform import MeasureError

FIN = 200e3


def deck_file(tmp_path, text):
    path = tmp_path / "benches" / "deck.sp"
    path.parent.mkdir()
    path.write_text(text)
    return path


def test_assemble_drops_listed_cells_and_keeps_hierarchy(tmp_path):
    path = deck_file(tmp_path, "title\n.include ../cells/bridge.spice\n.include ../cells/control.spice\n"
                               "A1 [a] [b] m\n.model m d_cosim sim_args = [\"$ROOT/x.vvp\"]\n.param cycles = 40\n.end\n")
    text = ngspice.assemble(str(path), "/h.spice", "/n.spice", ["bridge"], "/root", [(".param cycles = 40", ".param cycles = 20")])
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include /h.spice", ".include /n.spice"]
    assert ".include ../cells/bridge.spice" not in text and "bridge.spice" not in text
    assert f".include {tmp_path}/cells/control.spice" in lines
    assert '"/root/x.vvp"' in text
    assert ".param cycles = 20" in lines and ".param cycles = 40" not in lines


def test_assemble_missing_replacement_fails(tmp_path):
    path = deck_file(tmp_path, "title\n.end\n")
    with pytest.raises(MeasureError):
        ngspice.assemble(str(path), "/h", "/n", [], "/root", [(".param cycles = 40", ".param cycles = 20")])


def test_figures_reads_named_lines_only():
    log = "trip = -1.0e-03\nblank_ns = 123.5\nDoing analysis at TEMP = 27\nqgate_nc = 2.6e-02\n"
    assert ngspice.figures(log, ["blank_ns", "qgate_nc"]) == {"blank_ns": 123.5, "qgate_nc": 0.026}


def test_figures_missing_twice_or_garbled_fails():
    with pytest.raises(MeasureError):
        ngspice.figures("blank_ns = 1\n", ["blank_ns", "qgate_nc"])
    with pytest.raises(MeasureError):
        ngspice.figures("blank_ns = 1\nblank_ns = 2\n", ["blank_ns"])
    with pytest.raises(MeasureError):
        ngspice.figures("blank_ns = nan-ish\n", ["blank_ns"])


def test_code_error_nearest_best_both_orders():
    print("model figures: code error is the worse side's distance to the nearest best code, both orders")
    assert model_figures.code_error([3, 1], {1, 2})[0] == 1
    assert model_figures.code_error([1, 3], {1, 2})[0] == 1
    assert model_figures.code_error([0, 5], {1, 2})[0] == 3
    assert model_figures.code_error([5, 0], {2, 1})[0] == 3


def test_code_error_without_best_code_fails():
    print("model figures: a model that gave no best code fails")
    with pytest.raises(MeasureError):
        model_figures.code_error([1, 1], set())


def rules():
    """Codes and results where the calibration's rule froze, at the bench's frequency and at 500 kHz."""
    return {FIN: ((2, 1), SimpleNamespace(pce_pct=94.1, vce_pct=91.0, reverse_pct=0.0, diode_ns=0.0)),
            500e3: ((5, 4), SimpleNamespace(pce_pct=93.25, vce_pct=90.5, reverse_pct=0.0, diode_ns=0.0))}


def test_compare_known_answer(monkeypatch, tmp_path):
    print("rectifier bench: model figures at the frozen codes against the run's PCE")
    seen = []

    def solve(parameters, code1, code2, fin):
        seen.append((code1, code2, fin))
        return SimpleNamespace(pce_pct=94.0, vce_pct=91.0, reverse_pct=0.01, diode_ns=3.0)

    monkeypatch.setattr(rectifier_bench, "solve", solve)
    sweep = {0: 93.9, 1: 94.5, 2: 94.4995, 3: 94.2}
    rows = [{"kind": "ideal", "fin_khz": 200.0, "code1": 0, "code2": 0, "pce_pct": 97.0,
             "vce_pct": 92.0, "reverse_pct": 0.0, "diode_ns": 0.0}]
    measured = [("pce_pct", 95.5), ("vce_pct", 92.2), ("final_code", 3), ("final_code", 0)]
    figures, log = rectifier_bench.compare(None, rows, sweep, rules(), measured, FIN, str(tmp_path), "tt")
    found = dict(figures)
    assert seen == [(3, 0, FIN)]
    assert found["code_error"] == 1
    assert found["pce_error_pts"] == pytest.approx(1.5)
    assert found["pce_lost_pts"] == pytest.approx(0.5)
    assert found["ideal_pce_pct"] == 97.0
    assert sorted(value for name, value in figures if name == "best_code") == [1, 2]
    assert [value for name, value in figures if name == "model_rule_code"] == [2, 1]
    assert [value for name, value in figures if name == "model_code_500k"] == [5, 4]
    assert found["model_pce_500k_pct"] == 93.25
    assert len(log) == 2 and (tmp_path / "model.csv").exists()


def test_compare_model_above_run_is_a_magnitude(monkeypatch, tmp_path):
    print("rectifier bench: a model above the run gives a positive error too")
    monkeypatch.setattr(rectifier_bench, "solve",
                        lambda *args: SimpleNamespace(pce_pct=96.0, vce_pct=91.0, reverse_pct=0.0, diode_ns=0.0))
    measured = [("pce_pct", 95.5), ("vce_pct", 92.2), ("final_code", 1), ("final_code", 1)]
    figures, _ = rectifier_bench.compare(None, [], {0: 95.0, 1: 96.0}, rules(), measured, FIN, str(tmp_path), "tt")
    assert dict(figures)["pce_error_pts"] == pytest.approx(0.5)
    assert dict(figures)["code_error"] == 0


def test_whole_circuit_cycles_from_the_record_run(monkeypatch, tmp_path):
    print("rectifier bench: SIGNOFF_CYCLES replaces the deck's run length, which is otherwise kept")
    monkeypatch.setenv("SIGNOFF_HEADER", "/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/netlist.spice")
    monkeypatch.delenv("SIGNOFF_CYCLES", raising=False)
    assert rectifier_figures.CYCLES_LINE in rectifier_bench.whole_circuit().splitlines()
    monkeypatch.setenv("SIGNOFF_CYCLES", "26")
    text = rectifier_bench.whole_circuit().splitlines()
    assert ".param cycles = 26" in text and rectifier_figures.CYCLES_LINE not in text


def test_last_reference_reads_the_latest_time(tmp_path):
    print("ngspice runs: the progress time is the last 'Reference value' in the log, None before the first")
    log = tmp_path / "rectifier.log"
    log.write_bytes(b"Circuit: rectifier\n")
    assert ngspice.last_reference(str(log)) is None
    log.write_bytes(b"Circuit: rectifier\n Reference value :  5.78e-05\r Reference value :  1.13e-04\r")
    assert ngspice.last_reference(str(log)) == pytest.approx(1.13e-4)
    log.write_bytes(b" Reference value :  2.0e-05\r Reference value :  3.0e-0x\r")
    assert ngspice.last_reference(str(log)) == pytest.approx(2.0e-5)


def test_cycle_progress_counts_whole_cycles():
    print("rectifier bench: a progress line names the last whole cycle and the CPU so far")
    report, interval = rectifier_bench.cycle_progress(FIN)
    assert interval == pytest.approx(5e-6)
    assert report(3.5 * 5e-6, 12.3) == "rectifier: cycle 3 done, 12 s CPU"


def corner_rows(corner, rule=True):
    rows = [{"corner": corner, "kind": "code", "fin_khz": "200.0", "code1": str(code), "code2": str(code),
             "pce_pct": str(95.0 + 0.01 * code - 0.004 * code * code), "vce_pct": "91.9", "reverse_pct": "0", "diode_ns": "0"}
            for code in range(4)]
    for kind, fin, code, pce in (("frozen", 200, 1, 95.01), ("transistor", 200, 1, 95.4), ("ideal", 200, "", 97.3),
                                 ("frequency_best", 100, 1, 95.1), ("frequency_best", 500, 3, 94.87), ("rule", 500, 4, 94.86)):
        if kind == "rule" and not rule:
            continue
        rows.append({"corner": corner, "kind": kind, "fin_khz": f"{fin}.0", "code1": str(code), "code2": str(code),
                     "pce_pct": str(pce), "vce_pct": "91.9", "reverse_pct": "0", "diode_ns": "0"})
    return rows


def test_model_table_names_the_rule_codes_at_500k(tmp_path):
    print("model table: each corner's line gives the calibration's codes and PCE at 500 kHz")
    from model import table
    rows = [row for corner in table.CORNERS for row in corner_rows(corner)]
    lines = table.summary(rows)
    assert len(lines) == 1 + len(table.CORNERS)
    assert lines[1].split()[-2:] == ["4/4", "94.86"]
    assert lines[1].split()[1] == "1"


def test_model_table_without_rule_row_fails(tmp_path):
    print("model table: a corner folder whose record lacks the 500 kHz rule row fails the table")
    from model import table
    for corner in table.CORNERS:
        folder = tmp_path / corner
        folder.mkdir()
        with open(folder / "model.csv", "w") as handle:
            handle.write(",".join(table.HEADER) + "\n")
            for row in corner_rows(corner, rule=corner != "ss_hot"):
                handle.write(",".join(row[key] for key in table.HEADER) + "\n")
    assert table.main(str(tmp_path), str(tmp_path / "model.csv")) == 1
    assert not (tmp_path / "model.csv").exists()
