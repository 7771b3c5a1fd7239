"""PWL input patterns for madpas_dac2c from converted words and their swap schedule."""

import math
from numbers import Real

import numpy as np

from madpas.model import dac

# cell input timing around the rising clk edge
SETUP = 0.5e-9
HOLD = 1e-9
WINDOW = (SETUP, HOLD)

PAIRS_PER_LINE = 4


def format_number(value):
    return f"{value:.12g}"


def check_level(level):
    if isinstance(level, str):
        if not level or any(character.isspace() for character in level):
            raise ValueError(f"level must be a number or one SPICE token such as {{vdd}} (got {level!r})")
        return level
    if isinstance(level, bool) or not isinstance(level, Real) or not math.isfinite(level) or level <= 0:
        raise ValueError(f"level must be a positive number or a SPICE parameter (got {level!r})")
    return format_number(level)


def check_pattern(bits, t):
    bits, t = dac.check_pattern(bits, t)
    if bits.shape[0] == 0:
        raise ValueError("bits and t hold no word")
    return bits.astype(np.int8), t.astype(np.int8)


def check_timing(fa, edge, start):
    for name, value in (("fa", fa), ("edge", edge), ("start", start)):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number (got {value!r})")
    if fa <= 0:
        raise ValueError(f"fa must be above 0 Hz (got {fa!r})")
    if edge <= 0:
        raise ValueError(f"edge must be above 0 s (got {edge!r})")
    if start < 0:
        raise ValueError(f"start must not be negative (got {start!r})")

    # Inputs settle one edge after a period start and move again one period later,
    # so both margins to the rising clk edge are half a period less one edge.
    margin = 0.5 / fa - edge
    if margin < max(SETUP, HOLD):
        raise ValueError(
            f"at fa = {fa:g} Hz and edge = {edge:g} s the inputs are quiet for {margin:g} s "
            f"around the clk edge, short of setup {SETUP:g} s and hold {HOLD:g} s"
        )


def check_window(window, fa, edge):
    if window is None:
        return None
    try:
        setup, hold = window
    except (TypeError, ValueError):
        raise ValueError(f"window must be a pair (setup, hold) in seconds (got {window!r})") from None
    for name, value in (("setup", setup), ("hold", hold)):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} of the window must be a number above 0 s (got {value!r})")

    period = 1.0 / fa
    if setup + hold >= period:
        raise ValueError(f"a window of setup {setup:g} s and hold {hold:g} s is not shorter than the clock period {period:g} s")

    # The window's own edges must not run into the input edge at the start of a period.
    margin = period / 2 - edge
    if setup >= margin or hold >= margin:
        raise ValueError(
            f"setup {setup:g} s and hold {hold:g} s must each stay below {margin:g} s, "
            f"half a period less one edge, at fa = {fa:g} Hz and edge = {edge:g} s"
        )
    return setup, hold


def source_line(name, node, points):
    pairs = [f"{format_number(time)} {value}" for time, value in points]
    lines = []
    for first in range(0, len(pairs), PAIRS_PER_LINE):
        chunk = " ".join(pairs[first:first + PAIRS_PER_LINE])
        lines.append(f"{name} {node} 0 pwl({chunk}" if first == 0 else f"+ {chunk}")
    lines[-1] += ")"
    return "\n".join(lines)


def level_points(states, starts, end, edge, high):
    values = [high if state else "0" for state in states]
    points = [(starts[0], values[0])]
    for period in range(1, len(values)):
        if values[period] != values[period - 1]:
            points.append((starts[period], values[period - 1]))
            points.append((starts[period] + edge, values[period]))
    points.append((end, values[-1]))
    return points


def window_points(states, starts, end, period, edge, high, window):
    """Each state only from setup before to hold after the 50 % point of its rising clk edge, its complement elsewhere."""
    setup, hold = window
    values = [high if state else "0" for state in states]
    complements = ["0" if state else high for state in states]
    points = [(starts[0], complements[0])]
    for index, begin in enumerate(starts):
        if index and complements[index] != complements[index - 1]:
            points.append((begin, complements[index - 1]))
            points.append((begin + edge, complements[index]))

        # input edges centred on the window limits, as the clk edge is on its 50 % point
        opens = begin + period / 2 - setup
        closes = begin + period / 2 + hold
        points += [(opens, complements[index]), (opens + edge, values[index]),
                   (closes, values[index]), (closes + edge, complements[index])]
    points.append((end, complements[-1]))
    return points


def clock_points(starts, end, period, edge, high):
    points = [(starts[0], "0")]
    for index, begin in enumerate(starts):
        rise = begin + period / 2
        points.append((rise, "0"))
        points.append((rise + edge, high))
        if index + 1 < len(starts):
            points.append((starts[index + 1], high))
            points.append((starts[index + 1] + edge, "0"))
    points.append((end, high))
    return points


def pwl_sources(bits, t, fa, level="{vdd}", edge=0.1e-9, start=0.0, window=None):
    """ngspice sources vclk, vrst, vd and vswap for the words in bits and t.

    Every edge starts at its nominal time and takes `edge` seconds, so the clk ramp
    begins exactly at the middle of its period. Without a window the inputs change at
    the period starts. With window = (setup, hold) they carry their values only inside
    that window around each rising clk edge and the complement outside it.
    """
    high = check_level(level)
    bits, t = check_pattern(bits, t)
    check_timing(fa, edge, start)
    window = check_window(window, fa, edge)

    # reset period ahead of the N bit periods of every word
    words, resolution = bits.shape
    reset = np.zeros((words, resolution + 1), dtype=bool)
    reset[:, 0] = True
    data = np.zeros_like(reset)
    data[:, 1:] = bits == 1
    swap = np.zeros_like(reset)
    swap[:, 1:] = t == -1

    period = 1.0 / fa
    count = reset.size
    starts = [start + index * period for index in range(count)]
    end = start + count * period

    def input_points(states):
        if window is None:
            return level_points(states, starts, end, edge, high)
        return window_points(states, starts, end, period, edge, high, window)

    return "\n".join([
        source_line("vclk", "clk", clock_points(starts, end, period, edge, high)),
        source_line("vrst", "rst", input_points(reset.ravel())),
        source_line("vd", "d", input_points(data.ravel())),
        source_line("vswap", "swap", input_points(swap.ravel())),
    ]) + "\n"
