import math

import numpy as np
import pytest

from waitune_meas.loop_step import (damping_from_overshoot, fit_second_order, normalise,
                                    overshoot, phase_margin_deg, second_order_step)
from waitune_meas.waveform import MeasurementError

OMEGA = 2 * math.pi * 200e3


def record(zeta, omega=OMEGA, count=120, span=30e-6):
    time = np.linspace(span / count, span, count)
    return time, second_order_step(time, zeta, omega)


# PHASE MARGIN

def test_phase_margin_known_values():
    assert phase_margin_deg(0.5) == pytest.approx(51.83, abs=0.05)
    assert phase_margin_deg(0.7) == pytest.approx(65.16, abs=0.05)
    assert phase_margin_deg(1.0) == pytest.approx(76.35, abs=0.05)


def test_phase_margin_rises_with_damping():
    assert phase_margin_deg(0.3) < phase_margin_deg(0.6) < phase_margin_deg(2.0) < 90


def test_phase_margin_rejects_bad_damping():
    for zeta in (0, -0.5, float("nan")):
        with pytest.raises(MeasurementError):
            phase_margin_deg(zeta)


# OVERSHOOT

def test_overshoot_of_known_damping():
    _, response = record(0.5, count=2000)
    assert overshoot(response) == pytest.approx(math.exp(-math.pi * 0.5 / math.sqrt(0.75)), rel=1e-3)
    assert damping_from_overshoot(0.163) == pytest.approx(0.5, abs=0.002)


def test_overshoot_of_monotonic_response_is_zero():
    _, response = record(1.5)
    assert overshoot(response) == 0


def test_damping_from_overshoot_rejects_garbage():
    for peak in (0, 1.2, float("nan")):
        with pytest.raises(MeasurementError):
            damping_from_overshoot(peak)


# NORMALISING

def test_normalise_either_direction():
    up = normalise([0.20, 0.25, 0.30], 0.20, 0.30)
    down = normalise([0.30, 0.25, 0.20], 0.30, 0.20)
    assert list(up) == pytest.approx([0, 0.5, 1])
    assert list(down) == pytest.approx([0, 0.5, 1])


def test_normalise_rejects_no_step_and_garbage():
    with pytest.raises(MeasurementError):
        normalise([0.2, 0.2], 0.2, 0.2)
    with pytest.raises(MeasurementError):
        normalise([0.2, float("nan")], 0.2, 0.3)
    with pytest.raises(MeasurementError):
        normalise([], 0.2, 0.3)


# FIT

@pytest.mark.parametrize("zeta", [0.35, 0.7, 1.6])
def test_fit_recovers_damping_and_frequency(zeta):
    time, response = record(zeta)
    got_zeta, got_omega, misfit = fit_second_order(time, response)
    assert got_zeta == pytest.approx(zeta, rel=0.02)
    assert got_omega == pytest.approx(OMEGA, rel=0.02)
    assert misfit < 1e-3


def test_fit_tells_a_ringing_loop_from_a_damped_one():
    low = fit_second_order(*record(0.4))[0]
    high = fit_second_order(*record(0.9))[0]
    assert low < high
    assert phase_margin_deg(low) < 55 < phase_margin_deg(high)


def test_fit_refuses_a_response_of_the_wrong_sign():
    time, response = record(0.7)
    with pytest.raises(MeasurementError):
        fit_second_order(time, -response)


def test_fit_refuses_an_unsettled_record():
    time, response = record(0.7, span=1.5e-6)
    with pytest.raises(MeasurementError):
        fit_second_order(time, response)


def test_fit_refuses_garbled_input():
    time, response = record(0.7)
    broken = response.copy()
    broken[10] = float("nan")
    with pytest.raises(MeasurementError):
        fit_second_order(time, broken)
    with pytest.raises(MeasurementError):
        fit_second_order(time[:5], response[:5])
    with pytest.raises(MeasurementError):
        fit_second_order(time[::-1], response)
