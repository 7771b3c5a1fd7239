"""Speed of the vectorised DAC recursion against a per-sample one."""

import time

from madpas.model import dac
from madpas.model.loop import run

WORDS = 2**16


def main():
    result = run(shaping=1, words=WORDS)
    a_plus, a_minus = dac.weights(0.001)

    start = time.perf_counter()
    fast = dac.convert(result.bits, result.t, a_plus, a_minus)
    vectorised = time.perf_counter() - start

    start = time.perf_counter()
    slow = dac.convert_per_sample(result.bits, result.t, a_plus, a_minus)
    per_sample = time.perf_counter() - start

    if abs(fast - slow).max() > 1e-15:
        raise SystemExit("the two recursions disagree")

    words = result.bits.shape[0]
    print(f"words       {words} at shaping 1, {result.bits.shape[1]} bits")
    print(f"vectorised  {words / vectorised:14.0f} words/s")
    print(f"per sample  {words / per_sample:14.0f} words/s")
    print(f"speed-up    {per_sample / vectorised:14.1f}")


if __name__ == "__main__":
    main()
