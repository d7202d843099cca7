import numpy as np
import pytest

from waitune_meas.startup import recovery, settle, steady
from waitune_meas.waveform import MeasurementError

PERIOD = 1e-6
DESIGN = {"x1_cm": 1.2, "sum1_cm": 0.85, "x2_cm": 0.85, "sum2_cm": 0.85}


def record(tau_vc2=2e-6, tau_cm=1e-6, stop=40e-6, vc2=0.28, cm_shift=0.0, ripple=0.0,
           clamp=(0.06, 0.32)):
    time = np.linspace(0, stop, int(stop / PERIOD) * 50 + 1)
    rise = 1 - np.exp(-time / tau_vc2)
    cm = 1 - np.exp(-time / tau_cm)
    wobble = ripple * np.sin(2 * np.pi * time / PERIOD)
    wave = {"vc2": 0.08 + (vc2 - 0.08) * rise, "vc1": np.full_like(time, 0.08),
            "clamp_lo": np.full_like(time, clamp[0]), "clamp_hi": np.full_like(time, clamp[1])}
    for pair, level in (("x1", 1.2), ("s1", 0.85), ("x2", 0.85), ("s2", 0.85)):
        wave[pair + "p"] = (level + cm_shift) * cm + wobble
        wave[pair + "n"] = (level + cm_shift) * cm - wobble
    return time, wave


def test_settling_of_known_exponentials():
    ref_time, ref = record(tau_vc2=0.1e-6, tau_cm=0.1e-6)
    time, ramp = record(tau_vc2=2e-6, tau_cm=1e-6)
    times, worst = settle(ref_time, ref, time, ramp, PERIOD, DESIGN, final_cycles=10)
    # vc2 within 1 % of 0.28 V after ln(0.2/0.0028) tau = 8.5 us, on a period boundary
    assert 8e-6 <= times["vc2"] <= 11e-6
    # 1.2 V within 10 mV after ln(120) tau = 4.8 us
    assert 4e-6 <= times["x1_cm"] <= 6e-6
    assert worst == max(times.values()) == times["vc2"]


def test_a_faster_common_mode_does_not_hide_a_slow_one():
    ref_time, ref = record(tau_vc2=0.1e-6, tau_cm=0.1e-6)
    slow_time, slow = record(tau_vc2=0.2e-6, tau_cm=5e-6)
    times, worst = settle(ref_time, ref, slow_time, slow, PERIOD, DESIGN, final_cycles=10)
    assert worst == times["x1_cm"] > times["vc2"]


def test_ripple_is_averaged_away():
    ref_time, ref = record(tau_vc2=0.1e-6, tau_cm=0.1e-6)
    time, ramp = record(ripple=0.05)
    times, _ = settle(ref_time, ref, time, ramp, PERIOD, DESIGN, final_cycles=10)
    assert times["sum1_cm"] < 10e-6


def test_unsettled_run_fails():
    ref_time, ref = record(tau_vc2=0.1e-6, tau_cm=0.1e-6)
    time, ramp = record(tau_vc2=30e-6, stop=40e-6)
    with pytest.raises(MeasurementError):
        settle(ref_time, ref, time, ramp, PERIOD, DESIGN, final_cycles=10)


def test_reference_on_a_clamp_fails():
    ref_time, ref = record(vc2=0.08 + 0.318)
    with pytest.raises(MeasurementError):
        settle(ref_time, ref, ref_time, ref, PERIOD, DESIGN, final_cycles=10)
    ref_time, ref = record(vc2=0.08 + 0.062)
    with pytest.raises(MeasurementError):
        settle(ref_time, ref, ref_time, ref, PERIOD, DESIGN, final_cycles=10)


def test_clamp_is_the_measured_one():
    # 0.318 V sits on a 0.32 V clamp, and is 36 mV clear of a 0.354 V one
    ref_time, ref = record(vc2=0.08 + 0.318, clamp=(0.068, 0.354))
    times, _ = settle(ref_time, ref, ref_time, ref, PERIOD, DESIGN, final_cycles=10)
    assert times["vc2"] > 0
    ref_time, ref = record(vc2=0.08 + 0.348, clamp=(0.068, 0.354))
    with pytest.raises(MeasurementError):
        settle(ref_time, ref, ref_time, ref, PERIOD, DESIGN, final_cycles=10)
    # 0.075 V is clear of a 0.06 V lower threshold, not of a 0.068 V one
    ref_time, ref = record(vc2=0.08 + 0.075, clamp=(0.068, 0.354))
    with pytest.raises(MeasurementError):
        settle(ref_time, ref, ref_time, ref, PERIOD, DESIGN, final_cycles=10)
    ref_time, ref = record(vc2=0.08 + 0.075, clamp=(0.06, 0.32))
    settle(ref_time, ref, ref_time, ref, PERIOD, DESIGN, final_cycles=10)


def test_missing_or_inverted_clamp_fails():
    ref_time, ref = record()
    del ref["clamp_hi"]
    with pytest.raises(KeyError):
        settle(ref_time, ref, ref_time, ref, PERIOD, DESIGN, final_cycles=10)
    ref_time, ref = record(clamp=(0.32, 0.06))
    with pytest.raises(MeasurementError):
        settle(ref_time, ref, ref_time, ref, PERIOD, DESIGN, final_cycles=10)


def test_stuck_common_mode_fails_even_when_both_runs_agree():
    ref_time, ref = record(cm_shift=-0.2)
    with pytest.raises(MeasurementError):
        settle(ref_time, ref, ref_time, ref, PERIOD, DESIGN, final_cycles=10)


# RECOVERY FROM A STUCK STATE

def stuck_then_running(release=3e-6, stop=10e-6, sum2_stuck=0.0):
    time = np.linspace(0, stop, int(stop / PERIOD) * 50 + 1)
    running = time >= release
    wave = {}
    for pair, level, stuck in (("x1", 1.2, 1.2), ("s1", 0.85, 0.7), ("x2", 0.85, 0.0),
                               ("s2", 0.85, sum2_stuck)):
        cm = np.where(running, level, stuck)
        swing = np.where(running, 0.02, 0.95 if pair == "x1" else 0.0)
        wave[pair + "p"] = cm + swing
        wave[pair + "n"] = cm - swing
    return time, wave


def test_recovery_time_of_a_released_state():
    time, wave = stuck_then_running(release=3e-6)
    times, worst = recovery(time, wave, [0, 1] * 32, PERIOD, DESIGN)
    assert worst == pytest.approx(3e-6, abs=1.01 * PERIOD)
    assert times["sum2_cm"] == worst and times["x1"] == worst
    later_time, later = stuck_then_running(release=6e-6)
    assert recovery(later_time, later, [0, 1] * 32, PERIOD, DESIGN)[1] > worst


def test_recovery_picks_the_slowest_quantity():
    time, wave = stuck_then_running(release=2e-6)
    wave["s2p"] = np.where(time < 7e-6, 0.4, wave["s2p"])
    wave["s2n"] = np.where(time < 7e-6, 0.4, wave["s2n"])
    times, worst = recovery(time, wave, [1, 0] * 32, PERIOD, DESIGN)
    assert worst == times["sum2_cm"] == pytest.approx(7e-6, abs=1.01 * PERIOD)
    assert times["x1"] < worst


def test_a_state_that_stays_stuck_fails():
    time, wave = stuck_then_running(release=20e-6)
    with pytest.raises(MeasurementError):
        recovery(time, wave, [0, 1] * 32, PERIOD, DESIGN)


def test_a_stuck_bit_stream_fails():
    time, wave = stuck_then_running(release=2e-6)
    with pytest.raises(MeasurementError):
        recovery(time, wave, [1] * 64, PERIOD, DESIGN)
    with pytest.raises(MeasurementError):
        recovery(time, wave, [0] * 60 + [1] * 4, PERIOD, DESIGN)


# STEADY END OF A SINGLE RUN

def test_a_settled_run_is_steady():
    time, wave = record(tau_vc2=2e-6, tau_cm=1e-6, stop=60e-6)
    steady(time, wave, PERIOD, final_cycles=10)


def test_a_run_still_moving_is_not_steady():
    time, wave = record(tau_vc2=30e-6, stop=60e-6)
    with pytest.raises(MeasurementError):
        steady(time, wave, PERIOD, final_cycles=10)
    time, wave = record(tau_vc2=1e-6, tau_cm=25e-6, stop=60e-6)
    with pytest.raises(MeasurementError):
        steady(time, wave, PERIOD, final_cycles=10)


def test_steady_needs_two_windows():
    time, wave = record(stop=15e-6)
    with pytest.raises(MeasurementError):
        steady(time, wave, PERIOD, final_cycles=10)
