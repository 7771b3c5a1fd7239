"""Code patterns and post-processing of the cell's testbenches."""

import sys


class BenchError(ValueError):
    pass


def print_figures(bench, compute):
    """Prints what compute() returns as "name = value", or one line on stderr and status 1."""
    try:
        values = compute()
    except BenchError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
