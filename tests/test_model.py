"""Tests of the rectifier model"""

import math
import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from scipy.optimize import brentq

from model import sweep
from model.circuit import Coil, Load
from model.fit import CODES, Diode, ModelError, Parameters, fit, fit_diode, fit_switch, read_figures
from model.steady import solve, steady_state, worst

FIGURES = Path(__file__).parent / "cases" / "model_figures_tt.txt"
FIN = 200e3


@pytest.fixture(scope="module")
def figures():
    return read_figures(FIGURES)


@pytest.fixture(scope="module")
def parameters(figures):
    return fit(figures)


@pytest.fixture(scope="module")
def nominal(parameters):
    return solve(parameters, 2, 2, FIN)


# reader

def test_reader_takes_name_value_lines(tmp_path):
    print("model reader: name = value lines are read, other lines ignored")
    path = tmp_path / "figures.txt"
    path.write_text("# comment\nreading bench.raw\nrn_full_ohm = 0.569\n  blank_ns=115\nnot a figure: 3\n")
    assert read_figures(path) == {"rn_full_ohm": 0.569, "blank_ns": 115.0}


def test_reader_garbled_value_fails(tmp_path):
    print("model reader: a name with a value that is no number fails")
    path = tmp_path / "figures.txt"
    path.write_text("rn_full_ohm = 0.569\nrn_low_ohm = 1.0 ohm\n")
    with pytest.raises(ModelError, match="rn_low_ohm"):
        read_figures(path)


def test_reader_conflicting_twice_fails(tmp_path):
    print("model reader: one name with two values fails")
    path = tmp_path / "figures.txt"
    path.write_text("blank_ns = 115\nblank_ns = 120\n")
    with pytest.raises(ModelError, match="twice"):
        read_figures(path)


def test_reader_missing_or_binary_file_fails(tmp_path):
    print("model reader: a missing file and a binary file fail")
    with pytest.raises(ModelError):
        read_figures(tmp_path / "absent.txt")
    path = tmp_path / "binary.txt"
    path.write_bytes(b"\xff\xfe\x00garbage\x81")
    with pytest.raises(ModelError):
        read_figures(path)


def test_fit_of_file_without_figures_fails(tmp_path):
    print("model fit: a file with no figures fails on the first missing name")
    path = tmp_path / "empty.txt"
    path.write_text("nothing here\n")
    with pytest.raises(ModelError, match="missing"):
        fit(read_figures(path))


# fit

@pytest.mark.parametrize("name", ["rn_full_ohm", "vdp_10ma_v", "trip_off_mv_15", "qgate_nc", "fin_hz"])
def test_fit_missing_name_fails(figures, name):
    print(f"model fit: without {name} it fails")
    partial = {key: value for key, value in figures.items() if key != name}
    with pytest.raises(ModelError, match=name):
        fit(partial)


@pytest.mark.parametrize("name, value", [
    ("rn_full_ohm", "abc"), ("rn_full_ohm", None), ("rp_low_ohm", math.nan), ("delay_off_ns", math.inf),
    ("rn_full_ohm", 0.0), ("rp_full_ohm", -0.7), ("arm_fraction", 1.5), ("iq_ua", -1.0),
])
def test_fit_garbled_or_out_of_range_fails(figures, name, value):
    print(f"model fit: {name} = {value!r} fails")
    with pytest.raises(ModelError, match=name):
        fit({**figures, name: value})


def test_switch_fit_known_answer():
    print("model fit: R = rs + 1 / (k (vg - vt)) through three resistances gives k, vt and rs back")
    k, vt, rs, drive = 2.2, 1.18, 0.35, 4.25
    full, mid, low = (rs + 1 / (k * (share * drive - vt)) for share in (1.0, 0.8, 0.6))
    assert fit_switch(full, mid, low, drive) == pytest.approx((k, vt, rs), rel=1e-9)
    with pytest.raises(ModelError):
        fit_switch(low, mid, full, drive)
    with pytest.raises(ModelError):
        fit_switch(full, low, mid, drive)


def test_diode_fit_known_answer():
    print("model fit: three drops give Is, n Vt and Rs back")
    diode = Diode(2.0e-13, 0.0281, 0.12)
    drops = [diode.voltage(current) for current in (1e-3, 10e-3, 100e-3)]
    fitted = fit_diode(drops)
    assert fitted.saturation_a == pytest.approx(diode.saturation_a, rel=1e-4)
    assert fitted.emission_v == pytest.approx(diode.emission_v, rel=1e-6)
    assert fitted.series_ohm == pytest.approx(diode.series_ohm, rel=1e-5)


@pytest.mark.parametrize("drops", [(0.70, 0.65, 0.78), (0.60, 0.68, 0.70), (0.64, 0.64, 0.78)])
def test_diode_fit_that_fails_raises(drops):
    print(f"model fit: drops {drops} fail")
    with pytest.raises(ModelError, match="diode"):
        fit_diode(drops)


def test_trip_table_with_msb_slip_fails(figures):
    print("model fit: an MSB that never acts makes codes 8 to 15 trip as 0 to 7 do, which fails")
    slipped = dict(figures)
    for code in range(8):
        slipped[f"trip_off_mv_{code + 8}"] = figures[f"trip_off_mv_{code}"]
    with pytest.raises(ModelError, match="monotonic"):
        fit(slipped)


def test_trip_table_with_flat_step_fails(figures):
    print("model fit: two codes at the same trip fail")
    flat = {**figures, "trip_off_mv_9": figures["trip_off_mv_8"]}
    with pytest.raises(ModelError, match="monotonic"):
        fit(flat)


# worst and best picks

def test_worst_in_both_orders():
    print("model: the worse side is the higher share in either order, NaN ignored")
    assert worst((0.2, 0.5)) == 0.5
    assert worst((0.5, 0.2)) == 0.5
    assert worst((math.nan, 0.3)) == 0.3
    assert worst((0.3, math.nan)) == 0.3
    assert math.isnan(worst((math.nan, math.nan)))


def test_best_codes_within_a_thousandth(monkeypatch):
    print("model: best codes are every code within 0.001 points of the highest PCE")
    table = [95.0 - 0.02 * abs(code - 6) for code in range(CODES)]
    table[5] = table[6] - 0.0009
    table[7] = table[6] - 0.0011

    def fake(parameters, code1, code2, fin, start=None):
        return SimpleNamespace(pce_pct=table[code1], vce_pct=90.0, iout_ma=20.0, reverse_pct=0.0, diode_ns=0.0,
                               codes=(code1, code2), periods=1, periodic=True, orbit=1)

    monkeypatch.setattr(sweep, "solve", fake)
    best, found = sweep.best_codes(None, FIN)
    assert best == {5, 6}
    assert found == table
    reversed_table = table[::-1]
    table[:] = reversed_table
    best, _ = sweep.best_codes(None, FIN)
    assert best == {9, 10}


# circuit with a known answer

def quasi_static(emf, series, load, kn, vtn, kp, vtp, drawn, prail):
    """VOUT and PCE of an ideal-diode bridge with kn-law NMOS and PMOS switches on a resistive source."""
    theta = np.linspace(0, math.pi, 4001)
    source = emf * np.sin(theta)

    def waveform(vout):
        on = source > vout
        low = np.zeros_like(source)
        high = np.where(on, (source - vout) / series, 0.0)
        for _ in range(100):
            current = 0.5 * (low + high)
            nmos = (-(vout - vtn) + np.sqrt((vout - vtn) ** 2 + 4 * current / kn)) / 2
            vin = source - series * current
            pmos = current / (kp * (vin - vtp))
            above = vin - vout - nmos - pmos > 0
            low = np.where(above, current, low)
            high = np.where(above, high, current)
        current = np.where(on, 0.5 * (low + high), 0.0)
        return current, source - series * current

    def balance(vout):
        return np.trapezoid(waveform(vout)[0], theta) / math.pi - vout / load - drawn

    vout = brentq(balance, 0.5, emf - 1e-6, xtol=1e-12)
    current, vin = waveform(vout)
    return vout, 100 * vout * vout / load / (np.trapezoid(vin * current, theta) / math.pi + prail)


def test_ideal_diode_bridge_known_answer():
    print("model: ideal comparators on a resistive source and 1 mF match the quasi-static bridge")
    emf, series, load, terminal = 5.0, 10.0, 225.0, 1e-9
    kn, vtn, kp, vtp = 0.15, 0.5, 1e3, 0.5
    iq, qgate, prail = 1e-3, 1e-9, 1e-3
    off = Diode(1e-30, 0.026, 0.0)
    parameters = Parameters(
        kn=kn, vtn=vtn, rsn=0.0, kp=kp, vtp=vtp, rsp=0.0, nmos_diode=off, pmos_diode=off, trip_off_v=(0.0,) * CODES, trip_on_v=0.0,
        delay_off_s=0.0, delay_on_s=0.0, blank_s=10e-9, arm_fraction=0.5, gate_rise_s=0.0, gate_fall_s=0.0,
        qgate_c=qgate, iq_a=iq, prail_w=prail, vpeak_v=emf, fin_hz=FIN, vout_bench_v=4.25, vdd_v=1.8)
    result = steady_state(parameters, (0, 0), Coil(FIN, emf, series, math.inf, terminal, math.inf), Load(1e-3, load))

    # the terminal capacitor lowers the source amplitude seen by the bridge
    amplitude = emf / math.hypot(1, 2 * math.pi * FIN * series * terminal)
    vout, pce = quasi_static(amplitude, series, load, kn, vtn, kp, vtp, iq + 2 * qgate * FIN, prail)
    print(f"model {result.vout_v:.5f} V {result.pce_pct:.4f} %, quasi-static {vout:.5f} V {pce:.4f} %")
    assert result.vout_v == pytest.approx(vout, abs=2e-3)
    assert result.pce_pct == pytest.approx(pce, abs=0.02)
    assert result.reverse_pct == 0.0
    assert result.pulses == (1, 1)


def test_turn_on_delay_is_body_diode_time(parameters):
    print("model: with the turn-on trip at the diode level, body-diode time equals the turn-on delay")
    for delay in (100e-9, 200e-9):
        case = replace(parameters, delay_on_s=delay, trip_on_v=-0.4, gate_rise_s=0.0, gate_fall_s=0.0)
        result = solve(case, 2, 2, FIN)
        assert result.diode_side_ns == pytest.approx((delay * 1e9, delay * 1e9), rel=1e-3)
        assert result.diode_ns == pytest.approx(delay * 1e9, rel=1e-3)


# rectifier at the typical figures

def test_typical_figures(nominal):
    print(f"model at code 2: PCE {nominal.pce_pct:.4f} %, VCE {nominal.vce_pct:.3f} %")
    assert 90 < nominal.pce_pct < 99
    assert 88 < nominal.vce_pct < 95
    assert nominal.iout_ma == pytest.approx(nominal.vout_v / 225 * 1e3)
    assert nominal.periodic and nominal.orbit == 1
    assert nominal.pulses == (1, 1)


def test_halved_tolerance_moves_pce_little(parameters, nominal):
    print("model: halving the step tolerance moves PCE by far less than 0.001 points")
    finer = solve(parameters, 2, 2, FIN, start=nominal, tolerance=5e-8)
    print(f"PCE {nominal.pce_pct:.6f} % and {finer.pce_pct:.6f} %")
    assert abs(finer.pce_pct - nominal.pce_pct) < 2e-4


def test_late_side_is_the_worse_side_in_both_orders(parameters, nominal):
    print("model: reverse charge is higher on the side at code 0, whichever side that is")
    first = solve(parameters, 0, 4, FIN, start=nominal)
    second = solve(parameters, 4, 0, FIN, start=first)
    assert first.reverse_side_pct[0] > 0.1 > first.reverse_side_pct[1]
    assert second.reverse_side_pct[1] > 0.1 > second.reverse_side_pct[0]
    assert first.reverse_pct == max(first.reverse_side_pct)
    assert second.reverse_pct == max(second.reverse_side_pct)
    assert first.reverse_pct == pytest.approx(second.reverse_pct, rel=1e-2)


def test_doubled_channel_resistance_lowers_pce(figures, nominal):
    print("model: doubled switch resistances lower PCE")
    doubled = dict(figures)
    for name in ("rn_full_ohm", "rn_mid_ohm", "rn_low_ohm", "rp_full_ohm", "rp_mid_ohm", "rp_low_ohm"):
        doubled[name] = 2 * figures[name]
    result = solve(fit(doubled), 2, 2, FIN, start=nominal)
    print(f"PCE {nominal.pce_pct:.4f} % at the fitted resistances, {result.pce_pct:.4f} % at twice them")
    assert result.pce_pct < nominal.pce_pct - 0.5


def test_doubled_turnoff_delay_moves_best_code_up(parameters, nominal):
    print("model: a doubled turn-off delay moves the highest-PCE code up")
    doubled = replace(parameters, delay_off_s=2 * parameters.delay_off_s)
    found = {}
    for name, case in (("fitted", parameters), ("doubled", doubled)):
        found[name] = sweep.best_of(sweep.pce_of(sweep.climb(case, FIN, 2, start=nominal)))
        print(f"{name} turn-off delay: best codes {sorted(found[name])}")
    assert min(found["doubled"]) > max(found["fitted"])


def test_best_codes_of_the_typical_figures(parameters):
    print("model: PCE against code at 200 kHz has one peak, and best_codes names it")
    best, table = sweep.best_codes(parameters, FIN)
    peak = max(range(CODES), key=lambda code: table[code])
    print("PCE against code: " + " ".join(f"{pce:.4f}" for pce in table) + f", best {sorted(best)}")
    assert len(table) == CODES
    assert peak in best and best <= {peak - 1, peak, peak + 1}
    assert all(table[code] <= table[code + 1] for code in range(peak))
    assert all(table[code] >= table[code + 1] for code in range(peak, CODES - 1))
    assert table[peak] - table[CODES - 1] > 1


def test_ideal_control_is_the_limit(parameters, nominal):
    print("model: ideal control gives a higher PCE and no reverse charge")
    limit = solve(parameters, 0, 0, FIN, ideal=True, start=nominal)
    assert limit.pce_pct > nominal.pce_pct + 0.5
    assert limit.reverse_pct < 1e-3


def test_code_outside_table_fails(parameters):
    print("model: code 16 fails")
    with pytest.raises(ModelError, match="code 16"):
        solve(parameters, 16, 0, FIN)


def test_sweep_command_fails_on_bad_file(tmp_path, capsys):
    print("model sweep: a missing or garbled figures file returns 1")
    assert sweep.main([str(tmp_path / "absent.txt")]) == 1
    path = tmp_path / "garbled.txt"
    text = FIGURES.read_text()
    assert "\nblank_ns = " in text
    path.write_text(re.sub(r"\nblank_ns = \S+", "\nblank_ns = long", text))
    assert sweep.main([str(path)]) == 1
    assert "model failed" in capsys.readouterr().err


# calibration's rule

def period_samples(node_at_fall, fall_at, gate_v=5.0, vout=5.0, period=5e-6):
    """Samples (t, v1, v2, vout, channel1, channel2, level1, level2) of one period in which each side's
    gate falls linearly from gate_v to 0 over 1 ns from fall_at, its node passing node_at_fall at the 1 V point."""
    rows = []
    times = sorted(set(np.linspace(0, period, 2001).tolist() + [at + step * 0.1e-9 for at in fall_at
                                                                 for step in range(11)]))
    for t in times:
        levels, nodes = [], []
        for side in (0, 1):
            share = min(max((t - fall_at[side]) / 1e-9, 0.0), 1.0)
            gate = gate_v * (1 - share) if t >= fall_at[side] - 1e-6 else 0.0
            levels.append(gate / vout)
            # the node moves at 1 V/us and passes node_at_fall as the gate passes 1 V
            at_one = fall_at[side] + (gate_v - 1.0) / gate_v * 1e-9
            nodes.append(node_at_fall[side] + 1e6 * (t - at_one))
        rows.append((t, nodes[0], nodes[1], vout, 0.0, 0.0, levels[0], levels[1]))
    return rows


def test_sample_late_reads_each_side_at_the_gate_fall_both_orders():
    print("model: the detector's decision is the node's sign as the gate falls through 1 V, each side")
    for node, expected in (((2e-3, -2e-3), (True, False)), ((-2e-3, 2e-3), (False, True))):
        result = SimpleNamespace(samples=period_samples(node, (1.5e-6, 4.0e-6)), codes=(0, 0))
        assert sweep.sample_late(result) == expected
    # a node that crosses 0 V 0.4 ns after the 1 V point reads as not late
    result = SimpleNamespace(samples=period_samples((-0.4e-3, 0.4e-3), (1.5e-6, 4.0e-6)), codes=(0, 0))
    assert sweep.sample_late(result) == (False, True)


def test_sample_late_without_a_turn_off_fails():
    print("model: a side with no turn-off in the period cannot be decided and fails")
    samples = period_samples((1e-3, 1e-3), (1.5e-6, 4.0e-6))
    held = [row[:7] + (1.0,) for row in samples]
    with pytest.raises(ModelError, match="side 2"):
        sweep.sample_late(SimpleNamespace(samples=held, codes=(0, 0)))
    with pytest.raises(ModelError):
        sweep.sample_late(SimpleNamespace(samples=[], codes=(0, 0)))


def test_calibrate_steps_each_side_while_late_both_orders():
    print("model: the calibration's rule steps each side while late and freezes it at its first clean code")
    for first_clean in ((3, 1), (1, 3), (0, 0)):
        seen = []

        def steady(parameters, code1, code2, fin, start=None):
            seen.append((code1, code2))
            node = tuple(1e-3 if code < clean else -1e-3 for code, clean in zip((code1, code2), first_clean))
            return SimpleNamespace(samples=period_samples(node, (1.5e-6, 4.0e-6)), codes=(code1, code2),
                                   pce_pct=90.0 + code1 + code2, vce_pct=90.0, iout_ma=20.0, reverse_pct=0.0,
                                   diode_ns=0.0, periods=1, periodic=True, orbit=1)

        codes, result = sweep.calibrate(None, 500e3, steady=steady)
        assert codes == first_clean
        assert result.codes == first_clean
        assert seen[0] == (0, 0) and seen[-1] == first_clean


def test_calibrate_stops_at_the_last_code():
    print("model: a detector that is always late freezes the code at 15, as the logic does")

    def steady(parameters, code1, code2, fin, start=None):
        return SimpleNamespace(samples=period_samples((1e-3, 1e-3), (1.5e-6, 4.0e-6)), codes=(code1, code2),
                               pce_pct=90.0, vce_pct=90.0, iout_ma=20.0, reverse_pct=0.0, diode_ns=0.0,
                               periods=1, periodic=True, orbit=1)

    assert sweep.calibrate(None, 500e3, steady=steady)[0] == (15, 15)


def test_calibrate_on_the_typical_figures(parameters):
    print("model: at 200 kHz the calibration's rule freezes within one code of the highest-PCE codes")
    codes, result = sweep.calibrate(parameters, FIN, progress=print)
    best, _ = sweep.best_codes(parameters, FIN)
    print(f"rule codes {codes}, best codes {sorted(best)}")
    assert all(min(abs(code - good) for good in best) <= 1 for code in codes)
    assert result.codes == codes
