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
    figures, log = rectifier_bench.compare(None, rows, sweep, measured, FIN, str(tmp_path), "tt")
    found = dict(figures)
    assert seen == [(3, 0, FIN)]
    assert found["code_error"] == 1
    assert found["pce_error_pts"] == pytest.approx(1.5)
    assert found["pce_lost_pts"] == pytest.approx(0.5)
    assert found["ideal_pce_pct"] == 97.0
    assert sorted(value for name, value in figures if name == "best_code") == [1, 2]
    assert len(log) == 2 and (tmp_path / "model.csv").exists()


def test_compare_model_above_run_is_a_magnitude(monkeypatch, tmp_path):
    print("rectifier bench: a model above the run gives a positive error too")
    monkeypatch.setattr(rectifier_bench, "solve",
                        lambda *args: SimpleNamespace(pce_pct=96.0, vce_pct=91.0, reverse_pct=0.0, diode_ns=0.0))
    measured = [("pce_pct", 95.5), ("vce_pct", 92.2), ("final_code", 1), ("final_code", 1)]
    figures, _ = rectifier_bench.compare(None, [], {0: 95.0, 1: 96.0}, measured, FIN, str(tmp_path), "tt")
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
