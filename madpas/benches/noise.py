"""Sampled noise of madpas_dac2c from .noise in its static share and charge states.

Each bit clock charges one plate, which leaves var_charge on it, and then shares, which
leaves +-n_share on the two plates with var_share = var((top_a - out) / 2). The held plate
carries the last output, so after the share of bit k

    var(k) = (var_charge + var(k - 1)) / 4 + var_share

The reset clock charges both plates to vss and shares them, so var(0) = var_charge / 2 +
var_share. With var_charge = kT/C and var_share = kT/(2C) every step gives kT/C, and
sampled_uv is the square root of var(N).
"""

import math
import sys
from pathlib import Path

import numpy as np

from madpas.benches import BenchError, environment_number, environment_text, print_figures, read_rows, signoff_vdd

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
BITS = 10

SHARE = "noise_share.txt"
SHARE_TOTAL = "noise_share_total.txt"
SHARE_AC = "noise_share_ac.txt"
SHARE_OP = "noise_share_op.txt"
CHARGE_PLATES = ("noise_charge_a.txt", "noise_charge_b.txt")
CHARGE_OP = "noise_charge_op.txt"

# order of the values in the op files
OP_NAMES = ("sn", "gz_a", "gz_b", "top_a", "out")

AC_FREQUENCY = 1e6
MIN_POINTS = 50
STARTS = (1e-3, 1.0, 1e3)
START_SPREAD = 0.01
TAIL_LIMIT = 0.02
TOTAL_SPREAD = 0.02
HAND_TOLERANCE = 0.15
SWITCH_ON = 0.9
SWITCH_OFF = 0.1

# The noiseless resistor holds the shared plates at this level. Leakage at 125 C pulls
# them toward vref, where the share NMOS would be nearly off.
MID = 0.5
MID_TOLERANCE = 0.05


def read_table(path, columns):
    data = read_rows(path)
    if data.shape[1] < columns:
        raise BenchError(f"{Path(path).name} holds fewer than {columns} columns")
    return data


def read_spectrum(path):
    data = read_table(path, 2)
    frequency, density = data[:, 0], data[:, 1]
    if len(frequency) < MIN_POINTS:
        raise BenchError(f"{Path(path).name} holds {len(frequency)} points, fewer than {MIN_POINTS}")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BenchError(f"{Path(path).name} has frequencies that are not positive and rising")
    if np.any(density < 0):
        raise BenchError(f"{Path(path).name} has a negative noise density")
    return frequency, density


def integrate(frequency, density, start=None):
    """Variance in V^2 from a density in V/sqrt(Hz), on a logarithmic frequency axis."""
    keep = frequency >= (frequency[0] if start is None else start)
    if np.count_nonzero(keep) < 2:
        raise BenchError(f"the spectrum holds no band above {start:g} Hz")
    power = density[keep] ** 2 * frequency[keep]
    return float(np.trapezoid(power, np.log(frequency[keep])))


def band_variance(path):
    """Variance of one spectrum, after checking that neither end of the band matters."""
    frequency, density = read_spectrum(path)
    name = Path(path).name
    if frequency[0] > STARTS[0] or frequency[-1] < 10 * frequency[0]:
        raise BenchError(f"{name} starts above {STARTS[0]:g} Hz")
    variances = [integrate(frequency, density, start) for start in STARTS]
    total = variances[0]
    if total <= 0:
        raise BenchError(f"{name} integrates to no noise")

    # leakage would show here as noise below the switch band
    spread = (max(variances) - min(variances)) / total
    if spread > START_SPREAD:
        raise BenchError(f"{name} moves by {100 * spread:.2f} % when the band starts at 1 mHz, 1 Hz or 1 kHz")

    tail = integrate(frequency, density, frequency[-1] / 10)
    if tail / total > TAIL_LIMIT:
        raise BenchError(f"{name} still adds {100 * tail / total:.2f} % in its last decade, so the band is too narrow")
    return total


def read_op(path):
    data = read_table(path, 2 * len(OP_NAMES))
    # wrdata writes each vector as a pair of index and value
    return {name: float(data[0, 2 * index + 1]) for index, name in enumerate(OP_NAMES)}


def check_state(op, vdd, on, off, state):
    for name in on:
        if op[name] < SWITCH_ON * vdd:
            raise BenchError(f"in the {state} state {name} is at {op[name]:.3f} V, so its switch is not on")
    for name in off:
        if op[name] > SWITCH_OFF * vdd:
            raise BenchError(f"in the {state} state {name} is at {op[name]:.3f} V, so its switch is not off")


def check_mid(op):
    for name in ("top_a", "out"):
        if abs(op[name] - MID) > MID_TOLERANCE:
            raise BenchError(f"in the share state {name} sits at {op[name]:.3f} V, not at {MID} V")


def plate_capacitance(path, frequency=AC_FREQUENCY):
    """One plate's capacitance from the impedance of the shared pair, 1 / (2 pi f 2C)."""
    data = read_table(path, 2)
    magnitude = float(data[0, 1])
    if magnitude <= 0:
        raise BenchError(f"{Path(path).name} gives an impedance of {magnitude:g} Ohm")
    return 1.0 / (2 * 2 * math.pi * frequency * magnitude)


def sampled_variance(share, charge, bits=BITS):
    if share <= 0 or charge <= 0:
        raise BenchError("the share and charge variances must be above zero")
    variance = charge / 2 + share
    for _ in range(bits):
        variance = (charge + variance) / 4 + share
    return variance


def hand_uv(temp_celsius, capacitance):
    if capacitance <= 0:
        raise BenchError(f"plate capacitance of {capacitance:g} F")
    kelvin = temp_celsius + ZERO_CELSIUS
    if kelvin <= 0:
        raise BenchError(f"temperature of {temp_celsius:g} C")
    return 1e6 * math.sqrt(BOLTZMANN * kelvin / capacitance)


def check_hand(sampled, hand, tolerance=HAND_TOLERANCE):
    ratio = sampled / hand
    if abs(ratio - 1) > tolerance:
        raise BenchError(f"sampled noise {sampled:.2f} uV is {ratio:.3f} times sqrt(kT/C) = {hand:.2f} uV")
    return ratio


def figures(folder, temp_celsius, vdd):
    folder = Path(folder)
    share_op = read_op(folder / SHARE_OP)
    check_state(share_op, vdd, on=("sn",), off=("gz_a", "gz_b"), state="share")
    check_mid(share_op)
    check_state(read_op(folder / CHARGE_OP), vdd, on=("gz_a", "gz_b"), off=("sn",), state="charge")

    # the pair's difference is twice the noise each plate keeps
    difference = band_variance(folder / SHARE)
    total = read_table(folder / SHARE_TOTAL, 2)[0, 1] ** 2
    if abs(difference - total) > TOTAL_SPREAD * total:
        raise BenchError(f"the share spectrum integrates to {difference:.4g} V^2 but ngspice gives {total:.4g} V^2")
    share = difference / 4

    charge = max(band_variance(folder / name) for name in CHARGE_PLATES)
    sampled = 1e6 * math.sqrt(sampled_variance(share, charge))
    capacitance = plate_capacitance(folder / SHARE_AC)
    hand = hand_uv(temp_celsius, capacitance)
    ratio = check_hand(sampled, hand)
    return {
        "sampled_uv": sampled,
        "share_uv": 1e6 * math.sqrt(share),
        "charge_uv": 1e6 * math.sqrt(charge),
        "plate_pf": 1e12 * capacitance,
        "hand_uv": hand,
        "hand_ratio": ratio,
    }


def main():
    def compute():
        folder = environment_text("SIGNOFF_DIR")
        vdd = signoff_vdd()
        return figures(folder, environment_number("SIGNOFF_TEMP"), vdd)

    return print_figures("noise", compute)


if __name__ == "__main__":
    sys.exit(main())
