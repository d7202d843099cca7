import math

import numpy as np
import pytest

from waitune_meas.waveform import (MeasurementError, average, bits, crossings, cycle_average,
                                   drawn_power, fraction_of_ones, gain_db, read_wrdata,
                                   settling_time, source_power, tone_amplitude)

FS = 32e6
TONE = 62.5e3


def delta_sigma(amplitude, count):
    """First-order modulator with a known mean: a test signal, not the product."""
    state, out = 0.0, []
    for n in range(count):
        u = amplitude * math.sin(2 * math.pi * TONE / FS * n)
        bit = 1 if state >= 0 else 0
        state += u - (2 * bit - 1)
        out.append(bit)
    return np.array(out)


# FRACTION OF ONES

def test_fraction_counts_ones():
    assert fraction_of_ones([1, 1, 1, 0, 1, 0, 1, 1]) == pytest.approx(0.75)
    assert fraction_of_ones([0, 0, 0, 1]) == pytest.approx(0.25)


def test_fraction_rejects_garbage():
    with pytest.raises(MeasurementError):
        fraction_of_ones([])
    with pytest.raises(MeasurementError):
        fraction_of_ones([0, 1, 2])


def test_bits_sample_at_the_given_instants():
    period = 1.0
    time = np.arange(0, 10.01, 0.01)
    value = np.where((time % 2) < 1, 1.8, 0.0)      # high in even periods
    got = bits(time, value, first=0.5, period=period, count=8, threshold=0.9)
    assert list(got) == [1, 0, 1, 0, 1, 0, 1, 0]
    shifted = bits(time, value, first=1.5, period=period, count=8, threshold=0.9)
    assert list(shifted) == [0, 1, 0, 1, 0, 1, 0, 1]


def test_bits_refuse_a_level_near_threshold():
    time = np.linspace(0, 4, 401)
    with pytest.raises(MeasurementError):
        bits(time, np.full_like(time, 0.85), 0.5, 1.0, 3, 0.9)


def test_bits_refuse_instants_outside_the_record():
    time = np.linspace(0, 4, 401)
    with pytest.raises(MeasurementError):
        bits(time, np.zeros_like(time), 0.5, 1.0, 8, 0.9)


# CROSSINGS

def test_crossings_are_interpolated_with_their_levels():
    time = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    value = [0.0, 0.3, 1.5, 1.8, 0.6, 0.0]
    first, at, levels = crossings(time, value, 0.6)
    assert first == 0
    assert at == pytest.approx([1.25, 4.0], abs=1e-12)
    assert list(levels) == [1, 0]


def test_crossings_of_a_bit_stream():
    period, vdd = 31.25e-9, 1.8
    changes = 16.2e-9 + period * np.array([0, 1, 3])
    time = np.sort(np.concatenate([[0.0, 130e-9], changes, changes + 100e-12]))
    value = np.interp(time, [0.0, changes[0], changes[0] + 100e-12, changes[1],
                             changes[1] + 100e-12, changes[2], changes[2] + 100e-12, 130e-9],
                      [vdd, vdd, 0.0, 0.0, vdd, vdd, 0.0, 0.0])
    first, at, levels = crossings(time, value, vdd / 2)
    assert first == 1
    assert at == pytest.approx(changes + 50e-12, abs=1e-15)
    assert list(levels) == [0, 1, 0]


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 2.0], [0.0, 0.2, 0.4]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.8]),
    ([0.0, 1.0, 2.0], [0.0, 1.8]),
    ([0.0, 2.0, 1.0], [0.0, 1.8, 0.0]),
    ([0.0], [1.8]),
])
def test_crossings_refuse_a_flat_or_garbled_record(time, value):
    with pytest.raises(MeasurementError):
        crossings(time, value, 0.9)


# SINE FIT

def test_tone_amplitude_of_a_clean_tone():
    n = 512
    phase = 2 * math.pi * TONE / FS * np.arange(n)
    stream = (1 + 0.5 * np.sin(phase + 0.3)) / 2      # maps to 0.5 sin on the +-1 scale
    assert tone_amplitude(stream, TONE, FS) == pytest.approx(0.5, rel=1e-9)


def test_gain_of_a_bit_stream():
    stream = delta_sigma(0.5, 4096)
    assert gain_db(stream, TONE, FS, 0.5) == pytest.approx(0.0, abs=0.1)
    # a halved input reads 6 dB low against the full amplitude
    assert gain_db(delta_sigma(0.25, 4096), TONE, FS, 0.5) == pytest.approx(-6.02, abs=0.15)


def test_gain_sign_of_an_inverted_stream_is_not_lost():
    stream = delta_sigma(0.5, 4096)
    inverted = 1 - stream
    assert gain_db(inverted, TONE, FS, 0.5) == pytest.approx(0.0, abs=0.1)
    phase = 2 * math.pi * TONE / FS * np.arange(stream.size)
    fit = np.linalg.lstsq(np.column_stack([np.sin(phase), np.cos(phase)]),
                          2.0 * inverted - 1, rcond=None)[0]
    assert fit[0] < 0


def test_fit_needs_whole_periods():
    with pytest.raises(MeasurementError):
        tone_amplitude(np.ones(500), TONE, FS)


# AVERAGES AND SETTLING

def test_average_of_a_ramp():
    time = np.linspace(0, 2, 201)
    assert average(time, 3 * time, 0.5, 1.5) == pytest.approx(3.0, rel=1e-9)


def test_average_window_must_be_inside():
    time = np.linspace(0, 2, 201)
    with pytest.raises(MeasurementError):
        average(time, time, 1.0, 3.0)


def test_cycle_average_removes_ripple():
    time = np.linspace(0, 10, 10001)
    value = 0.85 + 0.05 * np.sin(2 * np.pi * time)
    ends, means = cycle_average(time, value, 1.0)
    assert len(ends) == 10
    assert np.allclose(means, 0.85, atol=1e-6)


def test_settling_time_of_an_exponential():
    ends = np.linspace(0, 50e-6, 501)
    values = 1.0 - np.exp(-ends / 5e-6)
    # within 1% after 5 tau = 23.03 us
    assert settling_time(ends, values, 1.0, 0.01) == pytest.approx(23.1e-6, abs=0.2e-6)


def test_settling_picks_the_last_excursion():
    ends = np.arange(10.0)
    values = np.array([5, 0, 0, 3, 0, 0, 0, 0, 0, 0], dtype=float)
    assert settling_time(ends, values, 0.0, 0.5) == 4.0
    values = np.array([0, 0, 0, 0, 0, 0, 3, 0, 0, 0], dtype=float)
    assert settling_time(ends, values, 0.0, 0.5) == 7.0


def test_a_run_still_moving_at_its_end_fails():
    ends = np.linspace(0, 50e-6, 501)
    values = 0.9 * ends / 50e-6          # 10% short of final at the end
    with pytest.raises(MeasurementError):
        settling_time(ends, values, 1.0, 0.01)


# FILES

def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    time = np.linspace(0, 1e-6, 5)
    rows = np.column_stack([time, time * 2, time, time * 3])
    np.savetxt(path, rows)
    t, cols = read_wrdata(path, ["a", "b"])
    assert np.allclose(cols["a"], 2 * time) and np.allclose(cols["b"], 3 * time)


def test_read_wrdata_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "none.txt", ["a"])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n1e-9 nan\n")
    with pytest.raises(MeasurementError):
        read_wrdata(bad, ["a"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0\n1 2 1\n")
    with pytest.raises(MeasurementError):
        read_wrdata(short, ["a", "b"])
    text = tmp_path / "text.txt"
    text.write_text("time v\n0 1\n")
    with pytest.raises(MeasurementError):
        read_wrdata(text, ["a"])


# SOURCE POWER

def test_source_power_sign_and_windows():
    time = np.linspace(0, 2, 2001)
    current = np.where(time < 1, -2e-3, -4e-3)        # into n+, so the source delivers
    assert source_power(time, 1.8, current, [(0, 1)]) == pytest.approx(3.6e-3, rel=1e-3)
    assert source_power(time, 1.8, current, [(1, 2)]) == pytest.approx(7.2e-3, rel=1e-3)
    both = source_power(time, 1.8, current, [(0, 1), (1, 2)])
    assert both == pytest.approx(5.4e-3, rel=1e-3)
    assert source_power(time, 1.8, -current, [(0, 1)]) == pytest.approx(-3.6e-3, rel=1e-3)


def test_drawn_power_adds_sources_and_skips_an_absorbing_one():
    assert drawn_power({"vdd": 5e-3, "vrefp": 1e-4, "vrefn": -6e-5}) == pytest.approx(5.1e-3)
    assert drawn_power({"vrefn": -6e-5, "vrefp": 1e-4, "vdd": 5e-3}) == pytest.approx(5.1e-3)
    assert drawn_power({"vdd": 5e-3, "vrefp": 2e-4}) == pytest.approx(5.2e-3)


def test_power_rejects_missing_and_garbled():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        source_power(time, 1.8, np.zeros_like(time), [])
    with pytest.raises(MeasurementError):
        source_power(time, 1.8, np.zeros_like(time), [(0, 2)])
    with pytest.raises(MeasurementError):
        drawn_power({})
    with pytest.raises(MeasurementError):
        drawn_power({"vdd": float("nan")})
