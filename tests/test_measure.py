"""Tests of the raw reader and the rectifier figures"""

import numpy as np
import pytest

from measure import bench, raw, rectifier_figures, turnoff_figures
from measure.waveform import MeasureError, first_rise, integral, mean, rising_edges, slope_at

FIN = 200e3
PERIOD = 1 / FIN
VPEAK = 5.0


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.column_stack([vectors[name] for name in names])
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(lines) + "\nBinary:\n").encode())
            handle.write(table.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(lines) + "\nValues:\n").encode())
            for index, row in enumerate(table):
                handle.write((f" {index}\t" + "\n\t".join(f"{value:.15e}" for value in row) + "\n\n").encode())


def test_raw_binary_and_ascii(tmp_path):
    print("raw reader: binary and ASCII give the same vectors")
    time = np.linspace(0, 1e-6, 11)
    vectors = {"time": time, "v(a)": 3 * time + 1, "i(v1)": -2 * time}
    for binary in (True, False):
        path = tmp_path / f"plot{binary}.raw"
        write_raw(path, vectors, binary)
        read = raw.read(path)
        assert list(read) == ["time", "v(a)", "i(v1)"]
        assert np.allclose(read["v(a)"], 3 * time + 1, rtol=1e-12)


def write_complex_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    table = np.stack([np.column_stack([vectors[name].real, vectors[name].imag]) for name in names], axis=1)
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(table.astype("<f8").tobytes())


def test_raw_complex_binary(tmp_path):
    print("raw reader: a binary complex plot keeps each real and imaginary part in place")
    frequency = np.array([1.0, 10.0, 100.0]) + 0j
    gain = np.array([3 - 1j, 2 + 0.5j, -1 + 4j])
    path = tmp_path / "ac.raw"
    write_complex_raw(path, {"frequency": frequency, "v(out)": gain})
    read = raw.read(path)
    assert np.allclose(read["frequency"].real, [1, 10, 100])
    assert np.allclose(read["v(out)"], gain)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_raw_truncated_fails(tmp_path):
    print("raw reader: truncated data fails")
    path = tmp_path / "cut.raw"
    write_raw(path, {"time": np.arange(5.0), "v(a)": np.ones(5)})
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_raw_garbled_header_fails(tmp_path):
    print("raw reader: a header with no point count fails")
    path = tmp_path / "bad.raw"
    write_raw(path, {"time": np.arange(5.0), "v(a)": np.ones(5)})
    path.write_bytes(path.read_bytes().replace(b"No. Points: 5", b"No. Points: five"))
    with pytest.raises(raw.RawError):
        raw.read(path)


def test_integral_and_mean():
    print("waveform: integral and mean of known signals")
    time = np.linspace(0, 2 * PERIOD, 4001)
    sine = np.sin(2 * np.pi * FIN * time)
    assert abs(integral(time, sine, 0, PERIOD)) < 1e-12
    assert integral(time, np.maximum(sine, 0), 0, PERIOD) == pytest.approx(PERIOD / np.pi, rel=1e-5)
    assert mean(time, sine ** 2, 0, 2 * PERIOD) == pytest.approx(0.5, rel=1e-5)
    with pytest.raises(MeasureError):
        mean(time, sine, 0, 3 * PERIOD)


def test_window_ends_between_points_are_interpolated():
    print("waveform: a window whose ends fall between points counts the slivers at both ends")
    time = np.arange(5.0)
    step = np.array([0.0, 0.0, 10.0, 10.0, 10.0])
    assert integral(time, step, 1.5, 3.5) == pytest.approx(18.75, rel=1e-12)
    assert mean(time, step, 1.5, 3.5) == pytest.approx(9.375, rel=1e-12)
    assert mean(time, step[::-1], 0.5, 2.5) == pytest.approx(9.375, rel=1e-12)


def test_rising_edges_hysteresis():
    print("waveform: a ringing square wave counts one edge a period")
    time = np.linspace(0, 10 * PERIOD, 100001)
    square = (np.sin(2 * np.pi * FIN * time) > 0).astype(float)
    ringing = square + 0.2 * np.sin(2 * np.pi * 50 * FIN * time) * square
    edges = rising_edges(time, ringing, 0.5, 0.1)
    assert len(edges) == 10
    assert edges[1] == pytest.approx(PERIOD, rel=1e-3)


def test_slope_sign_and_size():
    print("waveform: slope of a falling ramp keeps its sign and size")
    time = np.linspace(0, 1e-6, 1001)
    ramp = 0.4e6 * time
    assert slope_at(time, ramp, 0.5e-6, 20e-9) == pytest.approx(0.4e6, rel=1e-9)
    assert slope_at(time, -ramp, 0.5e-6, 20e-9) == pytest.approx(-0.4e6, rel=1e-9)


def test_first_rise_missing_fails():
    print("waveform: a signal that never rises fails")
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        first_rise(time, np.zeros(11), 0.5)


def rectifier_run(reverse=(0.02, 0.01), split=(False, False), freeze=(12, 20), code=(5, 9), odd=None, charging=0.0,
                  release=(6.25e-9, 2.5e-9)):
    """A synthetic whole-circuit run with known figures; each detector releases a given time after its gate falls.

    odd maps (side, cycle) to "double", "empty", "short" or a reverse share for that cycle alone.
    """
    points_per_cycle = 4000
    cycles = 50
    time = np.linspace(0, cycles * PERIOD, cycles * points_per_cycle + 1)
    vout = 4.5 + charging * (time - cycles * PERIOD)
    vectors = {"time": time, "v(vout)": vout}
    odd = odd or {}

    # 1 mW from the rail
    vectors["v(vdds)"] = np.full_like(time, 1.8)
    vectors["i(vdds)"] = np.full_like(time, -1e-3 / 1.8)
    vectors["v(refs)"] = np.full_like(time, 1.2)
    vectors["i(vrefs)"] = np.zeros_like(time)

    # side n conducts in its half: a half-sine of 10 mA forward, a reverse tail while the gate is on
    # A turn-on spike of reverse current, 5% of the forward charge, lies before the forward peak.
    for side in (1, 2):
        shifted = time * FIN - (0.0 if side == 1 else 0.5)
        cycle = np.floor(shifted)
        local = shifted - cycle
        forward = (local > 0.1) & (local < 0.3)
        spike = (local > 0.1) & (local < 0.102)
        tail = (local >= 0.3) & (local < 0.35)
        forward_charge = 0.01 * 0.2 * PERIOD * 2 / np.pi
        share = np.full_like(time, reverse[side - 1])
        for (odd_side, odd_cycle), kind in odd.items():
            if odd_side == side and not isinstance(kind, str):
                share[cycle == odd_cycle] = kind
        current = -0.01 * np.sin(np.pi * (local - 0.1) / 0.2) * forward
        current += np.where(spike, 0.05 * forward_charge / (0.002 * PERIOD), 0.0)
        current += np.where(tail, share * forward_charge / (0.05 * PERIOD), 0.0)
        gate = np.where(forward | tail, 4.5, 0.0)
        if split[side - 1]:
            gate = np.where((local > 0.2) & (local < 0.21), 0.0, gate)
        for (odd_side, odd_cycle), kind in odd.items():
            here = (cycle == odd_cycle) if odd_side == side else np.zeros_like(time, dtype=bool)
            if kind == "double":
                gate = np.where(here & (local > 0.2) & (local < 0.21), 0.0, gate)
            elif kind == "empty":
                gate = np.where(here, 0.0, gate)
                current = np.where(here, 0.0, current)
            elif kind == "short":
                gate = np.where(here & ~((local > 0.1) & (local < 0.1 + 4e-9 * FIN)), 0.0, gate)
                current = np.where(here, 0.0, current)
        vectors[f"i(vs{side})"] = current
        vectors[f"v(xdut.gn{side})"] = gate
        vectors[f"v(xdut.xcontrol.xside{side}.xdetector.rst)"] = np.interp(time - release[side - 1], time, gate)
        node = np.where(forward | tail, -0.5 + 2.0 * (local - 0.1), 4.8)
        vectors[f"v(ac{side})"] = node

    # 0.36 W in at AC1 alone: 0.1 A at 4.8 V for three quarters of each cycle
    vectors["i(vm1)"] = np.where(vectors["v(ac1)"] == 4.8, 0.1, 0.0)
    vectors["i(vm2)"] = np.zeros_like(time)

    # VOUT and power-good both start at 0 V, as from coil on
    powergood = 4 * PERIOD
    vout[time < powergood / 2] = 0.0
    vectors["v(xdut.pg)"] = np.where(time > powergood, 4.5, 0.0)
    vectors["v(f1)"] = np.where(time > powergood + freeze[0] * PERIOD, 1.8, 0.0)
    vectors["v(f2)"] = np.where(time > powergood + freeze[1] * PERIOD, 1.8, 0.0)
    for side in (1, 2):
        for bit in range(4):
            vectors[f"v(c{side}b{bit})"] = np.full_like(time, 1.8 if code[side - 1] >> bit & 1 else 0.0)
    return vectors


def values(rows, name):
    return [value for key, value in rows if key == name]


def test_rectifier_figures_known_answers():
    print("rectifier figures: known output, efficiency and per-side figures")
    rows, log = rectifier_figures.figures(rectifier_run(), VPEAK, FIN)
    assert values(rows, "iout_ma")[0] == pytest.approx(20.0, rel=1e-9)
    assert values(rows, "vce_pct")[0] == pytest.approx(90.0, rel=1e-9)
    assert values(rows, "pce_pct")[0] == pytest.approx(100 * 4.5 ** 2 / 225 / 0.361, rel=1e-3)
    assert values(rows, "reverse_pct") == pytest.approx([2.0, 1.0], rel=2e-2)
    assert values(rows, "pulses_per_cycle") == [1, 1, 1, 1]
    assert values(rows, "pulse_min_ns") == pytest.approx([0.25 * PERIOD * 1e9] * 2, rel=1e-2)
    assert values(rows, "startup_cycles")[0] == pytest.approx(4.0, rel=1e-3)
    assert values(rows, "freeze_cycles") == pytest.approx([12.0, 20.0], rel=1e-3)
    assert values(rows, "final_code") == [5, 9]
    assert values(rows, "slope_v_per_us") == pytest.approx([2.0 * FIN * 1e-6] * 2, rel=1e-6)
    assert sum("side 1 cycle at" in line for line in log) >= 40


def test_rectifier_pce_counts_charge_stored_in_the_load_capacitor():
    print("rectifier figures: a VOUT still rising counts the capacitor's energy as output")
    slope = 2e3
    rows, _ = rectifier_figures.figures(rectifier_run(charging=slope), VPEAK, FIN)
    stop = 50 * PERIOD
    start = stop - rectifier_figures.CYCLES_MEASURED * PERIOD
    window = np.linspace(start, stop, 200001)
    vout = 4.5 + slope * (window - stop)
    resistive = np.mean(vout ** 2) / 225
    stored = 0.5 * 1e-6 * (vout[-1] ** 2 - vout[0] ** 2) / (stop - start)
    assert stored > 0.05 * resistive
    assert values(rows, "pce_pct")[0] == pytest.approx(100 * (resistive + stored) / 0.361, rel=1e-3)
    assert values(rows, "stored_share_pct")[0] == pytest.approx(100 * stored / 0.361, rel=1e-3)


def test_rectifier_figures_sides_in_both_orders():
    print("rectifier figures: unequal sides are reported each on its own side, both orders")
    rows, _ = rectifier_figures.figures(rectifier_run(reverse=(0.005, 0.03), split=(False, True), freeze=(20, 12), code=(9, 5)), VPEAK, FIN)
    assert values(rows, "reverse_pct") == pytest.approx([0.5, 3.0], rel=2e-2)
    assert values(rows, "pulses_per_cycle") == [1, 1, 2, 2]
    assert values(rows, "freeze_cycles") == pytest.approx([20.0, 12.0], rel=1e-3)
    assert values(rows, "final_code") == [9, 5]
    rows, _ = rectifier_figures.figures(rectifier_run(split=(True, False)), VPEAK, FIN)
    assert values(rows, "pulses_per_cycle") == [2, 2, 1, 1]


def test_rectifier_doubled_cycle_beside_empty_fails():
    print("rectifier figures: a doubled cycle beside an empty one gives counts 0 and 2")
    rows, log = rectifier_figures.figures(rectifier_run(odd={(1, 30): "double", (1, 31): "empty"}), VPEAK, FIN)
    assert values(rows, "pulses_per_cycle") == [0, 2, 1, 1]
    assert any(": 2 pulses" in line for line in log) and any(": 0 pulses" in line for line in log)


def test_rectifier_lone_short_pulse_fails():
    print("rectifier figures: a cycle whose only pulse lasts 4 ns counts no full pulse")
    rows, _ = rectifier_figures.figures(rectifier_run(odd={(2, 25): "short"}), VPEAK, FIN)
    assert values(rows, "pulses_per_cycle") == [1, 1, 0, 1]
    assert values(rows, "pulse_min_ns") == pytest.approx([0.25 * PERIOD * 1e9, 4.0], abs=2.0)
    rows, _ = rectifier_figures.figures(rectifier_run(odd={(1, 40): "short"}), VPEAK, FIN)
    assert values(rows, "pulses_per_cycle") == [0, 1, 1, 1]
    assert values(rows, "pulse_min_ns") == pytest.approx([4.0, 0.25 * PERIOD * 1e9], abs=2.0)


def test_rectifier_reverse_worst_cycle_both_orders():
    print("rectifier figures: reverse charge is the worst cycle of the window, on each side, both orders")
    for first, second in ((0.04, 0.002), (0.002, 0.04)):
        rows, _ = rectifier_figures.figures(rectifier_run(reverse=(0.001, 0.001), odd={(1, 45): first, (2, 46): second}), VPEAK, FIN)
        assert values(rows, "reverse_pct") == pytest.approx([100 * first, 100 * second], rel=2e-2)


def test_rectifier_reverse_ignores_turn_on_charge():
    print("rectifier figures: gate charge returned at turn-on is not reverse charge")
    rows, _ = rectifier_figures.figures(rectifier_run(reverse=(0.0, 0.0)), VPEAK, FIN)
    assert values(rows, "reverse_pct") == pytest.approx([0.0, 0.0], abs=1e-6)


def test_rectifier_figures_never_frozen_fails():
    print("rectifier figures: a side that never freezes fails")
    vectors = rectifier_run()
    vectors["v(f2)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError):
        rectifier_figures.figures(vectors, VPEAK, FIN)


def test_rectifier_freeze_inside_the_window_fails_the_run():
    print("rectifier figures: a side that freezes after the window begins fails the run, either side")
    # power-good rises in cycle 4 and the last 5 of 50 cycles open in cycle 45
    assert rectifier_figures.CYCLES_MEASURED == 5
    for freeze in ((42, 12), (12, 42)):
        with pytest.raises(MeasureError, match="uncalibrated"):
            rectifier_figures.figures(rectifier_run(freeze=freeze), VPEAK, FIN)
    rows, _ = rectifier_figures.figures(rectifier_run(freeze=(40, 12)), VPEAK, FIN)
    assert values(rows, "freeze_cycles") == pytest.approx([40.0, 12.0], rel=1e-3)


def test_rectifier_stress_is_the_worst_point_of_the_window_either_node():
    print("rectifier figures: gate stress is VOUT less the lower switch node at its worst, either node")
    assert values(rectifier_figures.figures(rectifier_run(), VPEAK, FIN)[0], "stress_v") == pytest.approx([5.0], abs=1e-3)
    for node in ("v(ac1)", "v(ac2)"):
        vectors = rectifier_run()
        time = vectors["time"]
        vectors[node] = np.where(np.abs(time - 45.2 * PERIOD) < 1e-9, -1.3, vectors[node])
        vectors[node] = np.where(np.abs(time - 30.2 * PERIOD) < 1e-9, -2.0, vectors[node])
        assert values(rectifier_figures.figures(vectors, VPEAK, FIN)[0], "stress_v") == pytest.approx([5.8], abs=1e-3)


def test_rectifier_release_lag_per_side_both_orders():
    print("rectifier figures: detector release after the gate's 1 V fall, each side, both orders")
    # The gate and the release each step within one 1.25 ns point, the gate crossing 1 V 0.35 ns later in its step.
    for release in ((6.25e-9, 2.5e-9), (2.5e-9, 6.25e-9)):
        rows, _ = rectifier_figures.figures(rectifier_run(release=release), VPEAK, FIN)
        expected = [delay * 1e9 - 0.35 for delay in release for _ in range(2)]
        assert values(rows, "release_lag_ns") == pytest.approx(expected, abs=0.05)


def test_rectifier_detector_never_released_fails():
    print("rectifier figures: a detector whose reset never falls fails the run")
    vectors = rectifier_run()
    vectors["v(xdut.xcontrol.xside2.xdetector.rst)"] = np.full_like(vectors["time"], 4.5)
    with pytest.raises(MeasureError, match="detector 2"):
        rectifier_figures.figures(vectors, VPEAK, FIN)


def test_rectifier_figures_powergood_high_from_start_fails():
    print("rectifier figures: power-good that follows VOUT from 0 V fails")
    vectors = rectifier_run()
    vectors["v(xdut.pg)"] = vectors["v(vout)"].copy()
    with pytest.raises(MeasureError):
        rectifier_figures.figures(vectors, VPEAK, FIN)


def run_on(tmp_path, monkeypatch, filename, vectors, figures):
    """A bench's command on vectors written to its raw file, with the corner's parameters of these tests."""
    write_raw(tmp_path / filename, vectors)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VPEAK", str(VPEAK))
    monkeypatch.setenv("SIGNOFF_FIN", str(FIN))
    return bench.run(filename, figures)


def test_rectifier_main_missing_vector_fails(tmp_path, monkeypatch, capsys):
    print("rectifier figures: a missing vector or file makes the command fail")
    vectors = rectifier_run()
    del vectors["i(vs2)"]
    assert run_on(tmp_path, monkeypatch, "rectifier.raw", vectors, rectifier_figures.figures) == 1
    (tmp_path / "rectifier.raw").unlink()
    assert bench.run("rectifier.raw", rectifier_figures.figures) == 1
    assert "iout_ma" not in capsys.readouterr().out


def test_rectifier_main_prints_figures(tmp_path, monkeypatch, capsys):
    print("rectifier figures: the command prints name = number lines")
    assert run_on(tmp_path, monkeypatch, "rectifier.raw", rectifier_run(), rectifier_figures.figures) == 0
    out = capsys.readouterr().out
    assert "iout_ma = 20\n" in out
    assert out.count("freeze_cycles = ") == 2


def turnoff_run(delay1, delay2):
    """Switch nodes crossing 0 V at 0.4 V/us, gates falling a known delay later."""
    time = np.linspace(0, 10 * PERIOD, 200001)
    vout = np.full_like(time, 4.0)
    vectors = {"time": time, "v(vout)": vout}
    for side, delay in ((1, delay1), (2, delay2)):
        local = ((time * FIN) - (0.0 if side == 1 else 0.5)) % 1.0 * PERIOD
        zero = 1.5e-6
        node = np.where((local > 0.5e-6) & (local < 2.5e-6), 0.4e6 * (local - zero), 4.5)
        vectors[f"v(ac{side})"] = node
        vectors[f"v(xdut.gn{side})"] = np.where((local > 0.6e-6) & (local < zero + delay), 4.0, 0.0)
    return vectors


def test_turnoff_delay_known_and_both_orders():
    print("turn-off figures: known delays on each side, in both orders")
    for first, second in ((30e-9, 45e-9), (45e-9, 30e-9)):
        rows, _ = turnoff_figures.figures(turnoff_run(first, second), 4.5, FIN)
        assert values(rows, "delay_ns") == pytest.approx([first * 1e9, second * 1e9], abs=0.2)


def test_turnoff_early_is_negative():
    print("turn-off figures: a gate that falls before the zero crossing gives a negative delay")
    rows, _ = turnoff_figures.figures(turnoff_run(-20e-9, 10e-9), 4.5, FIN)
    assert values(rows, "delay_ns")[0] == pytest.approx(-20.0, abs=0.2)


def test_turnoff_without_switching_fails():
    print("turn-off figures: a gate that never switches fails")
    vectors = turnoff_run(30e-9, 30e-9)
    vectors["v(xdut.gn2)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError):
        turnoff_figures.figures(vectors, 4.5, FIN)
