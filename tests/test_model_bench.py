"""Model bench measurement tests"""

import numpy as np
import pytest

from measure import model_figures, ngspice
from measure.waveform import MeasureError

FIN = 200e3
PERIOD = 1 / FIN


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


def rectifier_vectors(vout_of_time, cycles=8, coil_power=0.1, frozen=(3.0, 4.0), codes=(1, 2)):
    """A run whose coil delivers coil_power at the terminals and whose logic freezes at the given cycles."""
    time = np.linspace(0, cycles * PERIOD, cycles * 400 + 1)
    phase = 2 * np.pi * FIN * time
    vout = vout_of_time(time)
    ac1 = vout * np.maximum(np.sin(phase), 0) * 1.2 - 0.3
    vectors = {"time": time, "v(vout)": vout, "v(ac1)": ac1, "v(ac2)": np.zeros_like(time),
               "i(vm1)": np.full_like(time, 0.0), "i(vm2)": np.zeros_like(time),
               "v(vdds)": np.full_like(time, 1.8), "i(vdds)": np.zeros_like(time),
               "v(refs)": np.full_like(time, 1.2), "i(vrefs)": np.zeros_like(time)}
    # constant coil power through a constant terminal voltage and current
    vectors["v(ac2)"] = np.full_like(time, 1.0)
    vectors["i(vm2)"] = np.full_like(time, coil_power)
    vectors["v(xdut.xcontrol.pg)"] = np.where(time > PERIOD, vout, 0.0)
    for side, (cycle, code) in enumerate(zip(frozen, codes), start=1):
        flag = np.zeros_like(time) if cycle is None else np.where(time > cycle * PERIOD, 1.8, 0.0)
        vectors[f"v(f{side})"] = flag
        for bit in range(4):
            vectors[f"v(c{side}b{bit})"] = np.full_like(time, 1.8 if code >> bit & 1 else 0.0)
    return vectors


def test_efficiency_known_answer():
    vectors = rectifier_vectors(lambda time: np.full_like(time, 4.5))
    found = model_figures.efficiency(vectors, FIN, 2 * PERIOD)
    assert found["pce_pct"] == pytest.approx(100 * 4.5 ** 2 / 225 / 0.1, rel=1e-6)
    assert found["cycles"] >= 5


def test_efficiency_counts_stored_energy():
    slope = 2e3
    vectors = rectifier_vectors(lambda time: 4.0 + slope * time)
    found = model_figures.efficiency(vectors, FIN, 2 * PERIOD)
    begin, end = found["begin_us"] * 1e-6, found["end_us"] * 1e-6
    vout = lambda t: 4.0 + slope * t
    resistive = np.mean(vout(np.linspace(begin, end, 100001)) ** 2) / 225
    stored = 0.5 * 1e-6 * (vout(end) ** 2 - vout(begin) ** 2) / (end - begin)
    assert stored > 0.05 * resistive
    assert found["pce_pct"] == pytest.approx(100 * (resistive + stored) / 0.1, rel=1e-4)


def test_efficiency_too_few_cycles_fails():
    vectors = rectifier_vectors(lambda time: np.full_like(time, 4.5), cycles=4)
    with pytest.raises(MeasureError):
        model_figures.efficiency(vectors, FIN, 2 * PERIOD)


def test_frozen_codes_and_never_frozen_side():
    vectors = rectifier_vectors(lambda time: np.full_like(time, 4.5), frozen=(3.0, None), codes=(5, 9))
    (code1, when1), (code2, when2) = model_figures.frozen_codes(vectors)
    assert (code1, code2) == (5, 9)
    assert when1 == pytest.approx(3.0 * PERIOD, rel=1e-3)
    assert when2 is None


def test_code_error_nearest_best_both_orders():
    assert model_figures.code_error([(3, 1e-5), (1, 1e-5)], {1, 2})[0] == 1
    assert model_figures.code_error([(1, 1e-5), (3, 1e-5)], {1, 2})[0] == 1
    assert model_figures.code_error([(0, 1e-5), (5, 1e-5)], {1, 2})[0] == 3
    assert model_figures.code_error([(5, 1e-5), (0, 1e-5)], {2, 1})[0] == 3


def test_code_error_unfrozen_side_fails_the_row():
    worst, log = model_figures.code_error([(1, 1e-5), (0, None)], {1})
    assert worst == model_figures.NOT_FROZEN
    assert "did not freeze" in log[1]
    with pytest.raises(MeasureError):
        model_figures.code_error([(1, 1e-5), (1, 1e-5)], set())
