"""Windowless coherent spectra, THD, SNDR and SQNR."""

import math

import numpy as np

# Bins closer than this to a whole number count as coherent
BIN_TOLERANCE = 1e-6


def check_signal(signal, name="signal"):
    signal = np.asarray(signal)
    if signal.ndim != 1 or signal.size < 16:
        raise ValueError(f"{name} must be a 1-D array of at least 16 samples")
    if not np.issubdtype(signal.dtype, np.number) or not np.all(np.isfinite(signal)):
        raise ValueError(f"{name} holds a value that is not a finite number")
    return signal.astype(float)


def check_frequencies(length, fs, fb=None, f0=None):
    for name, value in (("fs", fs), ("fb", fb), ("f0", f0)):
        if value is not None and not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, got {value}")
    if fb is not None and fb > fs / 2:
        raise ValueError(f"band edge {fb} Hz lies above fs / 2 = {fs / 2} Hz")
    if f0 is not None:
        tone_bin(f0, fs, length)


def tone_bin(f0, fs, length):
    """FFT bin of a coherent tone. A tone between bins cannot be measured without a window."""
    position = f0 * length / fs
    index = round(position)
    if abs(position - index) > BIN_TOLERANCE or not 0 < index < length / 2:
        raise ValueError(f"tone at {f0} Hz is not coherent: bin {position:.6f} of {length}")
    return index


def last_band_bin(fb, fs, length):
    """Highest bin whose frequency is at or below the band edge."""
    return math.floor(fb * length / fs + BIN_TOLERANCE)


def power_spectrum(signal):
    """One-sided power per bin, a sine of amplitude A reading A**2 / 2 in its bin."""
    signal = check_signal(signal)
    length = signal.size
    power = np.abs(np.fft.rfft(signal) / length) ** 2
    if length % 2:
        power[1:] *= 2.0
    else:
        power[1:-1] *= 2.0
    return power


def to_db(ratio):
    if ratio == 0.0:
        return -math.inf
    return 10.0 * math.log10(ratio)


def fundamental_power(power, index):
    if power[index] <= 0.0:
        raise ValueError("the fundamental's bin is empty")
    return power[index]


def in_band_mask(length, fs, fb, index):
    """In-band bins without DC and the fundamental."""
    mask = np.zeros(length // 2 + 1, dtype=bool)
    mask[1 : last_band_bin(fb, fs, length) + 1] = True
    mask[index] = False
    return mask


def in_band_error_db(y, y_ideal, fs, fb, f0):
    """The THD row: in-band power of y - y_ideal over the fundamental of y."""
    y = check_signal(y, "y")
    y_ideal = check_signal(y_ideal, "y_ideal")
    if y.size != y_ideal.size:
        raise ValueError(f"y and y_ideal differ in length ({y.size} and {y_ideal.size})")
    check_frequencies(y.size, fs, fb, f0)

    index = tone_bin(f0, fs, y.size)
    signal = fundamental_power(power_spectrum(y), index)
    error = power_spectrum(y - y_ideal)[in_band_mask(y.size, fs, fb, index)].sum()
    return to_db(error / signal)


def harmonic_bins(f0, fs, length, harmonics):
    """Bins of harmonics 2 .. harmonics, aliased into 0 .. fs / 2."""
    index = tone_bin(f0, fs, length)
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)) or harmonics < 2:
        raise ValueError(f"harmonics must be an integer of 2 or more, got {harmonics!r}")

    bins = []
    for order in range(2, harmonics + 1):
        alias = (order * index) % length
        alias = min(alias, length - alias)
        if alias not in (0, index):
            bins.append(alias)
    return bins


def harmonic_thd_db(y, fs, f0, harmonics=100):
    """Full-band harmonic THD of y, DC and the fundamental left out."""
    y = check_signal(y, "y")
    check_frequencies(y.size, fs, f0=f0)

    power = power_spectrum(y)
    signal = fundamental_power(power, tone_bin(f0, fs, y.size))
    return to_db(power[harmonic_bins(f0, fs, y.size, harmonics)].sum() / signal)


def sndr_db(y, fs, fb, f0):
    """In-band SNDR of y, DC left out."""
    y = check_signal(y, "y")
    check_frequencies(y.size, fs, fb, f0)

    index = tone_bin(f0, fs, y.size)
    power = power_spectrum(y)
    signal = fundamental_power(power, index)
    return -to_db(power[in_band_mask(y.size, fs, fb, index)].sum() / signal)


def sqnr_db(target, codes, fs, fb, f0):
    """In-band SQNR of a requantiser from its input and output in the same units."""
    return -in_band_error_db(codes, target, fs, fb, f0)


def error_slope(error, fs, fb, f0, low=0.02, bands=12):
    """Slope in dB per decade of the in-band spectrum of an error signal.

    The bins from low * fb to fb, without the fundamental's bin, are averaged in
    `bands` bands of equal width in log f, and a line is fitted to the band
    powers in dB against log10 of their mean frequency. There is no window, so
    the error must be periodic in the record, as the loop's shaped error is.
    """
    error = check_signal(error, "error")
    check_frequencies(error.size, fs, fb, f0)
    if not 0.0 < low < 1.0:
        raise ValueError(f"low must lie between 0 and 1, got {low}")
    if isinstance(bands, bool) or not isinstance(bands, (int, np.integer)) or bands < 3:
        raise ValueError(f"bands must be an integer of 3 or more, got {bands!r}")

    index = tone_bin(f0, fs, error.size)
    power = power_spectrum(error)
    frequencies = np.arange(power.size) * fs / error.size
    edges = np.geomspace(low * fb, fb, bands + 1)

    centres, levels = [], []
    for lower, upper in zip(edges[:-1], edges[1:]):
        chosen = (frequencies >= lower) & (frequencies < upper)
        if upper == edges[-1]:
            chosen |= frequencies == upper
        chosen[index] = False
        if not chosen.any():
            raise ValueError(f"no bin between {lower:.1f} and {upper:.1f} Hz, the record is too short")
        band = power[chosen].mean()
        if band <= 0.0:
            raise ValueError(f"the error is empty between {lower:.1f} and {upper:.1f} Hz")
        centres.append(math.log10(frequencies[chosen].mean()))
        levels.append(10.0 * math.log10(band))

    return float(np.polyfit(centres, levels, 1)[0])
