"""Code patterns and post-processing of the cell's testbenches."""

import math
import os
import sys
from pathlib import Path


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


def run_post(bench, argv, compute, report):
    """Post script of a bench: reads FOLDER or $SIGNOFF_DIR and prints report(compute(folder))."""
    text = argv[0] if argv else os.environ.get("SIGNOFF_DIR", "")
    if not text or not Path(text).is_dir():
        print(f"usage: python3 -m madpas.benches.{bench} FOLDER (or SIGNOFF_DIR set)", file=sys.stderr)
        return 2
    try:
        values = compute(Path(text))
    except BenchError as error:
        print(f"{bench} bench: {error}", file=sys.stderr)
        return 1
    if not all(math.isfinite(value) for value in values.values()):
        print(f"{bench} bench: a figure is not finite", file=sys.stderr)
        return 1
    print(report(values))
    return 0
