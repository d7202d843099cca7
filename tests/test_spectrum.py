import numpy as np
import pytest

from waitune_meas.spectrum import read_bits, sndr_db
from waitune_meas.waveform import MeasurementError

FS = 32e6
COUNT = 8192


def tone_and_noise(amplitude, noise_rms, tone_bin=31, seed=3):
    n = np.arange(COUNT)
    noise = np.random.default_rng(seed).normal(0, noise_rms, COUNT)
    return amplitude * np.sin(2 * np.pi * tone_bin * n / COUNT) + noise, tone_bin


def test_known_snr():
    # white noise over Nyquist: the band holds band/(fs/2) of it
    band = 1e6
    signal, tone = tone_and_noise(1.0, 1e-3)
    expected = 10 * np.log10(0.5 / (1e-6 * band / (FS / 2)))
    assert sndr_db(signal, FS, band, tone) == pytest.approx(expected, abs=0.5)


def test_twice_the_noise_is_six_db_less():
    band = 1e6
    low, tone = tone_and_noise(1.0, 1e-3)
    high, _ = tone_and_noise(1.0, 2e-3)
    assert sndr_db(low, FS, band, tone) - sndr_db(high, FS, band, tone) == pytest.approx(6.02, abs=0.5)


def test_harmonic_counts_as_distortion():
    band = 1e6
    signal, tone = tone_and_noise(1.0, 1e-5)
    n = np.arange(COUNT)
    distorted = signal + 0.01 * np.sin(2 * np.pi * 2 * tone * n / COUNT)
    assert sndr_db(distorted, FS, band, tone) == pytest.approx(40.0, abs=0.5)


def test_tone_outside_band_fails():
    signal, _ = tone_and_noise(1.0, 1e-3, tone_bin=500)
    with pytest.raises(MeasurementError):
        sndr_db(signal, FS, 1e6, 500)


def test_tone_on_dc_lobe_fails():
    signal, _ = tone_and_noise(1.0, 1e-3, tone_bin=3)
    with pytest.raises(MeasurementError):
        sndr_db(signal, FS, 1e6, 3)


def test_non_finite_fails():
    signal, tone = tone_and_noise(1.0, 1e-3)
    signal[10] = np.nan
    with pytest.raises(MeasurementError):
        sndr_db(signal, FS, 1e6, tone)


def test_read_bits(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n0\n1\n")
    assert list(read_bits(path)) == [1.0, -1.0, -1.0, 1.0]


@pytest.mark.parametrize("text", ["", "1\n2\n", "1\nx\n"])
def test_read_bits_garbled(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_bits(path)


def test_read_bits_missing(tmp_path):
    with pytest.raises(MeasurementError):
        read_bits(tmp_path / "none.txt")
