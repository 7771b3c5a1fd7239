"""The behavioural loop: tone, requantiser, hold, swap schedule, DAC and figures."""

import math
from dataclasses import dataclass

import numpy as np

from madpas.model import dac, schedules, sharemap, spectrum
from madpas.model.requantiser import INPUT_BITS, requantise

TONE_DBFS = -1.0
HARMONICS = 50


@dataclass
class Result:
    figures: dict
    y: np.ndarray
    y_ideal: np.ndarray
    bits: np.ndarray
    t: np.ndarray
    fs: float
    fb: float
    f0: float
    reading: np.ndarray = None


def number(name, value):
    if isinstance(value, bool):
        raise ValueError(f"{name} must be a number, got {value!r}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if math.isnan(value):
        raise ValueError(f"{name} must be a number, got nan")
    return value


def integer(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    return int(value)


def check_arguments(bits, delta, osr, shaping, seed, words, coupling, vref, fa):
    bits = integer("bits", bits)
    if not 2 <= bits <= INPUT_BITS:
        raise ValueError(f"bits must be 2 to {INPUT_BITS}, got {bits}")
    delta = number("delta", delta)
    if not 0.0 <= delta < 0.1:
        raise ValueError(f"delta must be at least 0 and below 0.1 (10 %), got {delta}")
    osr = number("osr", osr)
    if not 2.0 <= osr < math.inf:
        raise ValueError(f"osr must be 2 or more, got {osr}")
    shaping = schedules.check_shaping(shaping)
    if shaping == 2 and bits < 3:
        raise ValueError("shaping 2 needs bits of 3 or more, because the halved words carry N - 1 bits")
    seed = integer("seed", seed)
    if seed < 0:
        raise ValueError(f"seed must not be negative, got {seed}")
    words = integer("words", words)
    if words < 2**10:
        raise ValueError(f"words must be 1024 or more, got {words}")
    coupling = number("coupling", coupling)
    if not abs(coupling) < 0.1:
        raise ValueError(f"coupling Cc/C must lie between -0.1 and 0.1, got {coupling}")
    vref = number("vref", vref)
    fa = number("fa", fa)
    for name, value in (("vref", vref), ("fa", fa)):
        if not 0.0 < value < math.inf:
            raise ValueError(f"{name} must be a positive number, got {value}")
    return bits, delta, osr, shaping, seed, words, coupling, vref, fa


def nearest_tone_bin(target, length):
    """Odd bin, prime to the record length, nearest to target (the lower one on a tie)."""
    candidates = np.arange(1, (length + 1) // 2)
    usable = candidates[(candidates % 2 == 1) & (np.gcd(candidates, length) == 1)]
    if usable.size == 0:
        raise ValueError(f"no odd bin prime to {length} below fs / 2")
    return int(usable[np.argmin(np.abs(usable - target))])


def tone_words(index, samples):
    """A -1 dBFS sine of `index` cycles as unsigned 16-bit words."""
    amplitude = 10.0 ** (TONE_DBFS / 20.0) * 2 ** (INPUT_BITS - 1)
    phase = 2.0 * np.pi * index * np.arange(samples) / samples
    words = np.round(2 ** (INPUT_BITS - 1) - 0.5 + amplitude * np.sin(phase))
    return np.clip(words, 0, 2**INPUT_BITS - 1).astype(np.int64)


def measure(y, y_ideal, fs, fb, f0):
    """DAC figures of one record: THD row, full-band harmonic THD and SNDR."""
    return {
        "thd_db": (spectrum.in_band_error_db(y, y_ideal, fs, fb, f0), "dB"),
        "harmonic_thd_db": (spectrum.harmonic_thd_db(y, fs, f0, HARMONICS), "dB"),
        "sndr_db": (spectrum.sndr_db(y, fs, fb, f0), "dB"),
    }


def run(bits=10, delta=0.001, osr=10, shaping=1, seed=1, words=2**16, coupling=0.0, vref=1.0, fa=20e6,
        share_map=None) -> Result:
    """Run the loop once and measure it.

    The word rate is fs = fa / (bits + 1) and the band edge is fb = fs / (2 * osr),
    both at the DAC, after the hold, so the band stays put when the shaping
    changes. The requantiser runs at fs / P (P = shaping + 1) and sees an
    oversampling ratio of osr / P. The tone sits on the odd bin prime to the record
    nearest fb / 5, at -1 dBFS. The record is `words` rounded up to a multiple of P.

    At shaping 2 the requantiser cuts to bits - 1 bits and its code is doubled, so
    x2 has a zero LSB. The first and third word of every three carry x2 / 2, whose
    MSB is 0, so bits 2 .. N of x2 are converted in bit clocks 1 .. N - 1 and the
    share of bit N (x = 0, t = 1 fixed by equation 13 of "Mismatch-Shaped
    Pseudo-Passive Two-Capacitor DAC", section 3.2.2) halves them. That step
    scales by 1 - a_plus rather than 1/2, and y_ideal of the halved words uses the
    same factor, because it is a fixed gain and no distortion.

    delta and coupling (Cc/C) set the charged weights a_plus = (1 + delta + coupling) / 2
    and a_minus = (1 - delta + coupling) / 2.

    thd_db is the in-band power of y - y_ideal over the fundamental of y, DC and
    the fundamental's bin left out. harmonic_thd_db counts harmonics 2 to 50 of y
    over the whole band, aliased into 0 .. fs / 2. The requantiser's noise in those
    bins reads about -81 dB at 10 bits and shaping 0, and more at shaping 1 and 2,
    so this figure means something only for unshaped mismatch. sqnr_db compares the
    requantiser's output with its limited input at fs / P, in the band up to
    min(fb, fs / 2P).

    A share map, where given, takes the place of delta, coupling and vref: every share
    is looked up in it, and the halving step of shaping 2 uses the map's own a_plus.
    reading then holds the part of every word that the share switch takes back when it
    opens (see sharemap.reading).
    """
    bits, delta, osr, shaping, seed, words, coupling, vref, fa = check_arguments(
        bits, delta, osr, shaping, seed, words, coupling, vref, fa
    )
    if share_map is not None:
        sharemap.check(share_map)
    repeats = shaping + 1
    length = repeats * math.ceil(words / repeats)
    samples = length // repeats

    # Frequencies
    fs = fa / (bits + 1)
    fb = fs / (2.0 * osr)
    index = nearest_tone_bin(fb / 5.0 * length / fs, length)
    if index >= spectrum.last_band_bin(fb, fs, length):
        raise ValueError(f"osr {osr} leaves no room in the band of a {length}-word record")
    f0 = index * fs / length

    # Requantiser and hold
    quantiser_bits = bits - 1 if shaping == 2 else bits
    codes, target = requantise(tone_words(index, samples), quantiser_bits)
    held, halved = schedules.hold(codes * 2 if shaping == 2 else codes, shaping)
    x = dac.to_bits(held, bits)

    # DAC
    t = schedules.swap_schedule(length, bits, shaping, np.random.default_rng(seed))
    if share_map is None:
        a_plus, a_minus = dac.weights(delta, coupling)
        y = dac.convert(x, t, a_plus, a_minus, vref)
        reading = None
    else:
        delta, vref = sharemap.delta(share_map), share_map.vref
        a_plus = sharemap.a_plus(share_map)
        y = sharemap.convert(x, t, share_map)
        reading = sharemap.reading(share_map, y)
    y_ideal = dac.ideal(x, vref)
    y_ideal[halved] *= 2.0 * (1.0 - a_plus)

    # Figures
    fs_quantiser = fs / repeats
    figures = measure(y, y_ideal, fs, fb, f0)
    figures["sqnr_db"] = (spectrum.sqnr_db(target, codes, fs_quantiser, min(fb, fs_quantiser / 2.0), f0), "dB")
    figures["delta_pct"] = (100.0 * delta, "%")
    figures["words"] = (float(length), "1")

    return Result(figures=figures, y=y, y_ideal=y_ideal, bits=x, t=t, fs=fs, fb=fb, f0=f0, reading=reading)
