"""Tests of the regulated run's figures"""

import numpy as np
import pytest

from measure import regulated_figures
from measure.waveform import MeasureError
from test_measure import FIN, PERIOD, VPEAK, rectifier_run, run_on, values


def regulated_run(enter_cycle=20.0, ripple=0.04, dip=None):
    """A synthetic regulated run: VREG ramps from power-good to 3.3 V and ripples at twice the input frequency.

    dip is (cycle, volts): VREG moves by that much over that whole cycle."""
    vectors = rectifier_run()
    time = vectors["time"]
    powergood = 4 * PERIOD
    arrive = enter_cycle * PERIOD
    ramp = np.clip((time - powergood) / (arrive - powergood), 0.0, None) * 3.2
    settled = 3.3 + ripple * np.sin(2 * np.pi * 2 * FIN * time)
    vreg = np.where(time < arrive, ramp, settled)
    if dip is not None:
        cycle, volts = dip
        vreg = np.where(np.floor(time * FIN) == cycle, vreg + volts, vreg)
    vectors["v(vreg)"] = vreg
    return vectors


def test_regulated_known_answers():
    print("regulated figures: band, entry, efficiency and codes of a known run")
    vectors = regulated_run()
    rows, log = regulated_figures.figures(vectors, VPEAK, FIN)
    assert values(rows, "vreg_v") == pytest.approx([3.26, 3.34], abs=1e-4)
    assert values(rows, "in_band_cycles")[0] == pytest.approx(20.0, abs=1e-3)
    assert values(rows, "startup_cycles")[0] == pytest.approx(4.0, rel=1e-3)
    assert values(rows, "vout_min_after_pg_v")[0] == pytest.approx(4.5)
    power = (3.3 ** 2 + 0.04 ** 2 / 2) / 165
    assert values(rows, "efficiency_pct")[0] == pytest.approx(100 * power / 0.361, rel=1e-3)
    assert values(rows, "ireg_ma")[0] == pytest.approx(20.0, rel=1e-3)
    assert values(rows, "final_code") == [5, 9]
    assert values(rows, "pulses_per_cycle") == [1, 1, 1, 1]
    assert sum("VREG" in line for line in log) == regulated_figures.CYCLES_MEASURED


def test_regulated_worst_cycle_in_both_orders():
    print("regulated figures: the lowest and highest VREG come from whichever cycle holds them")
    for cycle, volts in ((45, -0.2), (48, -0.2), (46, 0.15), (49, 0.15)):
        rows, _ = regulated_figures.figures(regulated_run(dip=(cycle, volts)), VPEAK, FIN)
        low, high = values(rows, "vreg_v")
        if volts < 0:
            assert low == pytest.approx(3.26 + volts, abs=1e-4)
            assert high == pytest.approx(3.34, abs=1e-4)
        else:
            assert low == pytest.approx(3.26, abs=1e-4)
            assert high == pytest.approx(3.34 + volts, abs=1e-4)


def test_regulated_entry_inside_the_window_fails():
    print("regulated figures: VREG that reaches its band inside the measured window fails the run")
    with pytest.raises(MeasureError, match="measured window"):
        regulated_figures.figures(regulated_run(enter_cycle=47.0), VPEAK, FIN)


def test_regulated_freeze_inside_the_window_fails():
    print("regulated figures: a side that freezes inside the measured window fails the run")
    vectors = regulated_run()
    vectors["v(f2)"] = np.where(vectors["time"] > 46 * PERIOD, 1.8, 0.0)
    with pytest.raises(MeasureError, match="side 2 froze"):
        regulated_figures.figures(vectors, VPEAK, FIN)


def test_regulated_never_in_band_fails():
    print("regulated figures: VREG that never reaches 3.2 V fails the run")
    vectors = regulated_run()
    vectors["v(vreg)"] = np.minimum(vectors["v(vreg)"], 3.1)
    with pytest.raises(MeasureError, match="never reaches"):
        regulated_figures.figures(vectors, VPEAK, FIN)


def test_regulated_missing_vreg_fails(tmp_path, monkeypatch, capsys):
    print("regulated figures: a raw file without VREG fails the bench")
    vectors = regulated_run()
    del vectors["v(vreg)"]
    assert run_on(tmp_path, monkeypatch, "regulated.raw", vectors, regulated_figures.figures) == 1
    assert "figures failed" in capsys.readouterr().err
