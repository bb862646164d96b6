from pathlib import Path

import numpy as np
import pytest

from wistim import MeasurementError, fit

UNIT = 25e-6


# CODE TABLE

def test_code_table_returns_gain_and_inl():
    codes = np.arange(64)
    bump = 0.3 * UNIT * np.sin(np.pi * codes / 63)
    levels = 2e-9 + UNIT * codes * (1 - 0.02) + bump
    table = fit.code_table(levels)
    assert table["gain"] == pytest.approx(-0.02, abs=1e-12)
    assert table["inl"] == pytest.approx(2e-9 + bump, abs=1e-15)
    assert UNIT * codes * (1 + table["gain"]) + table["inl"] == pytest.approx(levels, abs=1e-15)


def test_code_table_doubled_unit():
    # A factor of 2 in the current is a gain of +100 %, not a rounding of it.
    assert fit.code_table(2 * UNIT * np.arange(64))["gain"] == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("levels", [np.full(64, 1e-3), UNIT * np.arange(63), UNIT * np.arange(64)[::-1]])
def test_code_table_unidentified(levels):
    with pytest.raises(fit.FitError):
        fit.code_table(levels)


def test_code_table_garbled():
    levels = UNIT * np.arange(64.0)
    levels[5] = np.nan
    with pytest.raises(MeasurementError):
        fit.code_table(levels)


# OUTPUT CONDUCTANCE

def test_conductance_of_a_line():
    voltage = np.linspace(4.0, 1.0, 301)
    current = 1.575e-3 + 2e-9 * (voltage - 3.0)
    result = fit.conductance(voltage, current, 3.0, 3.9)
    assert result["gout"] == pytest.approx(2e-9, rel=1e-6)


def test_conductance_sign():
    voltage = np.linspace(4.0, 1.0, 301)
    assert fit.conductance(voltage, 1.5e-3 - 5e-9 * voltage, 3.0, 3.9)["gout"] == pytest.approx(-5e-9, rel=1e-6)


def test_conductance_without_points():
    voltage = np.linspace(2.0, 1.0, 101)
    with pytest.raises(fit.FitError):
        fit.conductance(voltage, np.full_like(voltage, 1e-3), 3.0, 3.9)


def test_conductance_of_a_curve():
    voltage = np.linspace(4.0, 1.0, 301)
    with pytest.raises(fit.FitError):
        fit.conductance(voltage, 1e-3 * (1 + 0.01 * (voltage - 3.45) ** 2), 3.0, 3.9)


# KNEE

def test_knee_returns_its_parameters():
    voltage = np.linspace(1.2, 0.0, 241)
    current = 1.5e-3 * fit.knee_shape(voltage, 0.15, 1.4)
    result = fit.knee(voltage, current, 1.5e-3)
    assert result["vknee"] == pytest.approx(0.15, rel=1e-5)
    assert result["nknee"] == pytest.approx(1.4, rel=1e-5)
    assert result["rms"] < 1e-6


# The earlier fit stalled on this sweep: its last accepted step moved the logarithms by 8.4e-9, above its 1e-9
# tolerance, and no later trial lowered the squared error (up to 3e-17 worse, or equal).
TIE_SWEEP = Path(__file__).parent / "cases" / "knee_tie_tt.csv"


def tie_sweep():
    lines = TIE_SWEEP.read_text().splitlines()
    full = float(next(line for line in lines if line.startswith("# full_scale_a = ")).split("=")[1])
    table = np.loadtxt(TIE_SWEEP, delimiter=",", skiprows=3)
    return table[:, 0], table[:, 1], full


def last_digit_noise(values, seed):
    # A few units in the last place, as another machine's sweep would differ.
    units = np.random.default_rng(seed).integers(-4, 5, values.size)
    return values * (1 + units * np.finfo(float).eps)


def test_knee_at_a_tie():
    # The earlier fit's parameters at its seventh step, the minimum that it reached before it stalled.
    result = fit.knee(*tie_sweep())
    assert result["vknee"] == pytest.approx(0.14837473, rel=1e-6)
    assert result["nknee"] == pytest.approx(1.04227794, rel=1e-6)


@pytest.mark.parametrize("seed", range(6))
def test_knee_with_last_digit_noise(seed):
    voltage = np.linspace(1.2, 0.0, 241)
    current = 1.5e-3 * fit.knee_shape(voltage, 0.15, 1.4)
    result = fit.knee(voltage, last_digit_noise(current, seed), 1.5e-3)
    assert result["vknee"] == pytest.approx(0.15, rel=1e-7)
    assert result["nknee"] == pytest.approx(1.4, rel=1e-7)


@pytest.mark.parametrize("seed", range(6))
def test_knee_at_a_tie_with_last_digit_noise(seed):
    voltage, current, full = tie_sweep()
    clean = fit.knee(voltage, current, full)
    result = fit.knee(voltage, last_digit_noise(current, seed), full)
    assert result["vknee"] == pytest.approx(clean["vknee"], rel=1e-7)
    assert result["nknee"] == pytest.approx(clean["nknee"], rel=1e-7)


def test_knee_without_a_knee():
    # A resistor's current reaches full scale only at the top of the sweep, so no level part follows a knee.
    voltage = np.linspace(1.2, 0.0, 241)
    with pytest.raises(fit.FitError, match="level above a knee"):
        fit.knee(voltage, 1.5e-3 * voltage / 1.2, 1.5e-3)


def test_knee_evaluations_run_out():
    with pytest.raises(fit.FitError, match="did not converge"):
        fit.knee(*tie_sweep(), evaluations=3)


def test_knee_shape_limits():
    assert fit.knee_shape(np.array([0.0]), 0.15, 1.0)[0] < 0.01
    assert fit.knee_shape(np.array([1.0]), 0.15, 1.0)[0] == pytest.approx(1.0, abs=1e-4)
    steps = np.diff(fit.knee_shape(np.linspace(-0.5, 2.0, 500), 0.15, 1.2))
    assert np.all(steps >= 0)


def test_knee_outside_the_sweep():
    # A sweep that stays above the knee cannot identify it.
    voltage = np.linspace(1.2, 0.6, 121)
    with pytest.raises(fit.FitError):
        fit.knee(voltage, 1.5e-3 * fit.knee_shape(voltage, 0.15, 1.0), 1.5e-3)


def test_knee_of_another_shape():
    # A straight line from 0 to full scale at 1.2 V is no saturating knee.
    voltage = np.linspace(1.2, 0.0, 241)
    current = np.minimum(1.5e-3 * voltage / 0.6, 1.5e-3)
    current[voltage < 0.02] = 0
    with pytest.raises(fit.FitError):
        fit.knee(voltage, current * (1 + 0.3 * np.sin(20 * voltage)), 1.5e-3)


def test_knee_garbled():
    voltage = np.linspace(1.2, 0.0, 241)
    current = 1.5e-3 * fit.knee_shape(voltage, 0.15, 1.0)
    current[3] = np.inf
    with pytest.raises(MeasurementError):
        fit.knee(voltage, current, 1.5e-3)
    with pytest.raises(MeasurementError):
        fit.knee(voltage, 1.5e-3 * fit.knee_shape(voltage, 0.15, 1.0), -1.5e-3)


# PULSE TERMS

def test_phase_gain():
    assert fit.phase_gain(78.75e-9 * 1.01, 1.575e-3, 50e-6) == pytest.approx(1.01, rel=1e-12)
    with pytest.raises(fit.FitError):
        fit.phase_gain(-78.75e-9, 1.575e-3, 50e-6)


def test_held_current():
    time = np.linspace(0, 60e-6, 6001)
    current = np.where((time > 8e-6) & (time < 58e-6), 1.575e-3, 0.0)
    assert fit.held_current(time, current, 8e-6, 58e-6) == pytest.approx(1.575e-3, rel=1e-9)
    assert fit.held_current(time, 2 * current, 8e-6, 58e-6) == pytest.approx(3.15e-3, rel=1e-9)


@pytest.mark.parametrize("change", ["ramp", "zero", "reversed", "nan", "empty"])
def test_held_current_unidentified(change):
    time = np.linspace(0, 60e-6, 6001)
    current = np.full_like(time, 1.575e-3)
    start, end = 8e-6, 58e-6
    if change == "ramp":
        current = current * (1 + time / 60e-6 * 0.01)
    elif change == "zero":
        current = 0 * current
    elif change == "reversed":
        current = -current
    elif change == "nan":
        current[3000] = np.nan
    else:
        start, end = end, start
    with pytest.raises(fit.FitError):
        fit.held_current(time, current, start, end)


def test_switch_resistance():
    assert fit.switch_resistance(0.105, -1.5e-3, "hs2") == pytest.approx(70.0)
    with pytest.raises(fit.FitError):
        fit.switch_resistance(-0.105, 1.5e-3, "hs2")
    with pytest.raises(fit.FitError):
        fit.switch_resistance(0.105, 1e-9, "hs2")


def lagged_phase(tau, sign=1.0):
    time = np.concatenate([np.linspace(0, 9.99e-6, 101)[:-1], np.linspace(9.99e-6, 12e-6, 20101)[:-1],
                           np.linspace(12e-6, 60e-6, 481)])
    # The line crosses its mid-level at 10 us, with a 1 ns edge.
    line = 1.8 * np.clip((time - 10e-6) / 1e-9 + 0.5, 0, 1) * (time < 59e-6)
    current = np.where(time >= 10e-6, sign * 1.5e-3 * (1 - np.exp(-(time - 10e-6) / tau)), 0.0)
    return time, current, line


@pytest.mark.parametrize("tau, sign", [(100e-9, 1.0), (30e-9, -1.0)])
def test_rise_time_constant(tau, sign):
    time, current, line = lagged_phase(tau, sign)
    assert fit.rise_time_constant(time, current, line, 0.9, 5e-6, 59e-6) == pytest.approx(tau, rel=0.01)


def test_rise_without_an_edge():
    time, current, line = lagged_phase(100e-9)
    with pytest.raises(fit.FitError):
        fit.rise_time_constant(time, current, np.zeros_like(line), 0.9, 5e-6, 59e-6)
