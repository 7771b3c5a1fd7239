"""The paper's two results and the THD row, as the loop reproduces them."""

import math

import numpy as np

from madpas.model import dac, spectrum
from madpas.model.loop import HARMONICS, run

UNIT_C = 1.2e-12


def slope(shaping, delta):
    result = run(shaping=shaping, delta=delta)
    return spectrum.error_slope(result.y - result.y_ideal, result.fs, result.fb, result.f0)


def main():
    print("unshaped harmonic THD against -5 + 20 log10(delta)")
    for delta in (0.0005, 0.001, 0.01):
        figure = run(shaping=0, delta=delta).figures["harmonic_thd_db"][0]
        line = -5.0 + 20.0 * math.log10(delta)
        print(f"  delta {100 * delta:5.2f} %   {figure:8.2f} dB   line {line:8.2f} dB   off {figure - line:+6.2f} dB")

    print("a loop with delta as a pure gain error, same measurement")
    for delta in (0.0005, 0.001, 0.01):
        result = run(shaping=0, delta=delta)
        figure = spectrum.harmonic_thd_db((1.0 + delta) * result.y_ideal, result.fs, result.f0, HARMONICS)
        print(f"  delta {100 * delta:5.2f} %   {figure:8.2f} dB")

    first_order = run(shaping=1)
    stuck = dac.convert(first_order.bits, np.ones_like(first_order.t), *dac.weights(0.001))
    figure = spectrum.in_band_error_db(stuck, first_order.y_ideal, first_order.fs, first_order.fb, first_order.f0)
    print(f"stuck swap with the hold of shaping 1, delta 0.1 %   thd_db {figure:8.2f} dB")

    print("slope of the in-band error spectrum")
    print(f"  shaping 1, delta 0.1 %     {slope(1, 0.001):6.2f} dB/decade (20 expected)")
    print(f"  shaping 2, delta 0.001 %   {slope(2, 1e-5):6.2f} dB/decade (40 expected)")
    print(f"  shaping 2, delta 0.1 %     {slope(2, 0.001):6.2f} dB/decade")

    print("thd_db at delta 0.1 %, OSR 10")
    for shaping in (0, 1, 2):
        print(f"  shaping {shaping}   {run(shaping=shaping).figures['thd_db'][0]:8.2f} dB")

    print("thd_db at shaping 1, delta 0.1 %, with coupling Cc between the plates (C = 1.2 pF)")
    for cc in (0.25e-15, 0.63e-15, 1e-15, 3e-15):
        figure = run(shaping=1, coupling=cc / UNIT_C).figures["thd_db"][0]
        print(f"  Cc {cc * 1e15:4.2f} fF   {figure:8.2f} dB")


if __name__ == "__main__":
    main()
