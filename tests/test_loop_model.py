import numpy as np
import pytest

from waitune_meas.loop_model import (combined_swings, fit_cell, gm_error_pct, kick, plusargs,
                                     saturated_swing, slope_at_zero, swing_errors, trip,
                                     tuned_from_run)
from waitune_meas.waveform import MeasurementError


# CELL FIT

def test_fit_cell_known_cubic():
    volts = np.arange(-0.6, 0.6001, 0.04)
    current = 5e-6 + 94e-6 * volts - 4e-6 * volts ** 2 - 2e-6 * volts ** 3
    assert fit_cell(volts, current, 0.5) == pytest.approx([5e-6, 94e-6, -4e-6, -2e-6], rel=0.02)


def test_fit_cell_sign_of_quadratic():
    volts = np.arange(-0.6, 0.6001, 0.04)
    up = fit_cell(volts, 94e-6 * volts + 8e-6 * volts ** 2, 0.5)
    down = fit_cell(volts, 94e-6 * volts - 8e-6 * volts ** 2, 0.5)
    assert up[2] == pytest.approx(8e-6) and down[2] == pytest.approx(-8e-6)


def test_gm_error_of_fit():
    # dI/dV = g (1 + 2 a v): 2 * 0.1 * 0.5 = 10 % at the span's end
    assert gm_error_pct([0, 1.0, 0.1, 0.0], 0.5) == pytest.approx(10.0)
    assert gm_error_pct([0, 1.0, 0.0, 0.1], 0.5) == pytest.approx(7.5)


def test_fit_cell_short_sweep_fails():
    volts = np.linspace(-0.3, 0.3, 21)
    with pytest.raises(MeasurementError):
        fit_cell(volts, volts, 0.5)


def test_fit_cell_garbled_fails():
    volts = np.linspace(-0.6, 0.6, 31)
    current = volts.copy()
    current[4] = np.nan
    with pytest.raises(MeasurementError):
        fit_cell(volts, current, 0.5)
    with pytest.raises(MeasurementError):
        fit_cell(volts[::-1], volts, 0.5)


# OTA AND SUMMING NODE

def test_slope_and_swing():
    volts = np.linspace(-4e-4, 4e-4, 9)
    assert slope_at_zero(volts, 2000 * volts + 0.01, 4e-4) == pytest.approx(2000)
    assert saturated_swing([-1.3, 0.0, 1.2]) == pytest.approx(1.2)
    assert saturated_swing([-1.2, 0.0, 1.3]) == pytest.approx(1.2)


def test_swing_one_sided_fails():
    with pytest.raises(MeasurementError):
        saturated_swing([0.1, 0.5, 1.2])


# COMPARATOR THRESHOLD

def test_trip_rising_and_falling_sense():
    inputs = np.linspace(-0.3, 0.3, 201)
    assert trip(inputs, (inputs > 0.155).astype(int)) == pytest.approx((0.155, 1), abs=0.006)
    threshold, sense = trip(inputs, (inputs < -0.155).astype(int))
    assert sense == -1 and threshold == pytest.approx(-0.155, abs=0.006)


def test_trip_flicker_within_window():
    inputs = np.linspace(-0.3, 0.3, 601)
    decisions = (inputs > 0.1).astype(int)
    decisions[np.argmin(np.abs(inputs - 0.099))] = 1
    assert trip(inputs, decisions)[0] == pytest.approx(0.1, abs=0.002)


def test_trip_no_change_fails():
    inputs = np.linspace(-0.3, 0.3, 61)
    with pytest.raises(MeasurementError):
        trip(inputs, np.zeros(61, dtype=int))


def test_trip_wide_flicker_fails():
    inputs = np.linspace(-0.3, 0.3, 61)
    decisions = (inputs > 0.0).astype(int)
    decisions[10] = 1
    with pytest.raises(MeasurementError):
        trip(inputs, decisions)


# COMPARISON WITH TRANSISTORS

def test_swing_errors_and_worst():
    transistors = {"x1_peak_v": 0.5, "x2_peak_v": 0.8, "x1_rms_v": 0.2, "x2_rms_v": 0.25}
    model = {"x1_peak_v": 0.45, "x2_peak_v": 0.84, "x1_rms_v": 0.2, "x2_rms_v": 0.25}
    errors = swing_errors(model, transistors)
    assert errors["x1_peak_v"] == pytest.approx(10.0)
    assert errors["x2_peak_v"] == pytest.approx(5.0)
    swapped = swing_errors(transistors, model)
    assert swapped["x1_peak_v"] == pytest.approx(100 * (0.5 / 0.45 - 1))


def test_swing_errors_zero_transistor_fails():
    zero = {"x1_peak_v": 0.0, "x2_peak_v": 0.8, "x1_rms_v": 0.2, "x2_rms_v": 0.25}
    with pytest.raises(MeasurementError):
        swing_errors(zero, zero)


def test_combined_swings_both_orders():
    first = {"x1_peak_v": 0.5, "x2_peak_v": 0.7, "x1_rms_v": 0.3, "x2_rms_v": 0.4}
    second = {"x1_peak_v": 0.6, "x2_peak_v": 0.6, "x1_rms_v": 0.1, "x2_rms_v": 0.4}
    for runs in ([first, second], [second, first]):
        combined = combined_swings(runs)
        assert combined["x1_peak_v"] == 0.6 and combined["x2_peak_v"] == 0.7
        assert combined["x1_rms_v"] == pytest.approx(np.sqrt(0.05))


def test_tuned_from_run(tmp_path):
    time = np.linspace(0, 10e-6, 101)
    path = tmp_path / "tuning.txt"
    np.savetxt(path, np.column_stack([time, 0.08 + 0 * time, time, 0.28 + 1e3 * time,
                                      time, 0.9 + 0 * time, time, 1.1 + 0 * time]))
    tuned = tuned_from_run(path, 2e-6, 4e-6)
    assert tuned["dvc_tuned_v"] == pytest.approx(0.203, abs=1e-4)
    assert tuned["vtop_v"] == pytest.approx(0.9) and tuned["vgc_v"] == pytest.approx(1.1)
    with pytest.raises(MeasurementError):
        tuned_from_run(path, 20e-6, 30e-6)


def test_plusargs_dac_states_in_order():
    parameters = {"int1": {"low": [1, 2, 3, 4], "high": [5, 6, 7, 8]},
                  "int2": {"low": [0, 0, 0, 0], "high": [0, 0, 0, 0]},
                  "c1": 1, "c2": 1, "leak1": 0, "leak2": 0, "swing1": 1, "swing2": 1,
                  "k0_v": 0.16, "offset_v": 0, "sense": 1, "line_delay1": 1e-9,
                  "fold_delay1": 0.5e-9, "line_delay2": 1e-9, "fold_delay2": 0, "vn": 0,
                  "kick1": 0.08, "kick_tau1": 2.5e-9}
    args = plusargs(parameters)
    assert "+cell1_0=1" in args and "+cell1_4=5" in args and "+cell1_7=8" in args
    assert "+delay1=1.5e-09" in args


# KICK AT THE DAC STEPS

def triangle_with_kicks(height, tau, steps=8, period=31.25e-9, slope=7e6):
    time = np.arange(0, steps * period, 0.05e-9)
    line = np.where((time // period) % 2 == 0, 0.5, -0.5)
    x1 = np.zeros_like(time)
    for k in range(1, time.size):
        x1[k] = x1[k - 1] - slope * line[k - 1] * 2 * (time[k] - time[k - 1])
    for at in np.arange(1, steps) * period:
        rising = line[np.searchsorted(time, at + 1e-12)] > 0
        after = time >= at
        x1[after] += (1 if rising else -1) * height * np.exp(-(time[after] - at) / tau)
    return time, x1, line


def test_kick_known_height_and_time_constant():
    time, x1, line = triangle_with_kicks(0.08, 2.5e-9)
    height, tau = kick(time, x1, line)
    assert height == pytest.approx(0.08, rel=0.05)
    assert tau == pytest.approx(2.5e-9, rel=0.1)


def test_kick_of_the_wrong_sign_reads_none():
    time, x1, line = triangle_with_kicks(-0.08, 2.5e-9)
    assert kick(time, x1, line)[0] == 0.0


def test_kick_without_steps_fails():
    time = np.linspace(0, 200e-9, 4001)
    with pytest.raises(MeasurementError):
        kick(time, np.zeros_like(time), np.full_like(time, 0.5))
