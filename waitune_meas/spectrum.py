"""Signal-to-noise-and-distortion ratio of a bit stream, from a windowed FFT."""
import numpy as np

from waitune_meas.waveform import MeasurementError

# Four-term Blackman-Harris, sidelobes below -92 dB, so the shaped noise above the band
# does not leak into it. Its main lobe spans four bins either side.
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE = 4


def window(count):
    phase = 2 * np.pi * np.arange(count) / count
    terms = [(-1) ** k * a * np.cos(k * phase) for k, a in enumerate(BLACKMAN_HARRIS)]
    return np.sum(terms, axis=0)


def read_bits(path):
    """One bit a line, 0 or 1, as +1 and -1."""
    try:
        text = open(path).read().split()
    except OSError as err:
        raise MeasurementError(f"{path}: unreadable bit stream ({err})") from err
    if not text:
        raise MeasurementError(f"{path}: empty bit stream")
    if any(word not in ("0", "1") for word in text):
        raise MeasurementError(f"{path}: a line that is not 0 or 1")
    return 2.0 * np.array([int(word) for word in text]) - 1.0


def power_spectrum(signal):
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size < 64:
        raise MeasurementError("a spectrum needs at least 64 samples")
    if not np.all(np.isfinite(signal)):
        raise MeasurementError("non-finite samples")
    spectrum = np.fft.rfft(signal * window(signal.size))
    return np.abs(spectrum) ** 2


def sndr_db(signal, fs, band, tone_bin):
    """SNDR over bins 1 to band, with the tone's main lobe as signal and the window's
    DC lobe left out; the tone must sit on a whole bin inside the band."""
    power = power_spectrum(signal)
    count = len(signal)
    band_bin = int(np.floor(band * count / fs))
    if not (LOBE < tone_bin - LOBE and tone_bin + LOBE <= band_bin):
        raise MeasurementError(f"tone bin {tone_bin} is not inside the band (bins {LOBE + 1} to {band_bin})")
    if band_bin >= power.size:
        raise MeasurementError("band beyond Nyquist")
    tone = slice(tone_bin - LOBE, tone_bin + LOBE + 1)
    signal_power = power[tone].sum()
    inband = power[LOBE + 1:band_bin + 1].sum()
    noise_power = inband - signal_power
    if signal_power <= 0 or noise_power <= 0:
        raise MeasurementError("no tone or no noise in the band")
    return 10 * np.log10(signal_power / noise_power)
