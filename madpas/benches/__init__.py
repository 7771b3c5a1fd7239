"""Code patterns and post-processing of the cell's testbenches."""

import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np


class BenchError(ValueError):
    pass


# ngspice writes numbers with C's %e or %g, whose exponent always holds a sign and two or
# more digits. A shorter one ("5.96e-0") was cut off, and float() would still take it.
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]\d{2,3})?")
NOT_FINITE = re.compile(r"[+-]?(?:nan|inf|infinity)", re.IGNORECASE)


def number(text, where):
    if NUMBER.fullmatch(text):
        return float(text)
    if NOT_FINITE.fullmatch(text):
        raise BenchError(f"{where}: a value is {text}, not finite")
    raise BenchError(f"{where}: {text!r} is not a number, or its exponent is cut short")


def parse_rows(text, where, first=1):
    """Table of the rows of numbers in text, all of one length; first is the number of the text's first line."""
    body = text.lstrip()
    if not body:
        raise BenchError(f"{where} holds no numbers")
    first += text[: len(text) - len(body)].count("\n")
    width = len(body.split("\n", 1)[0].split())

    # One pattern over the whole text, because a word-by-word loop takes seconds on a long transient.
    row = rf"[ \t]*{NUMBER.pattern}(?:[ \t]+{NUMBER.pattern}){{{width - 1}}}[ \t]*(?:\n\s*|\Z)"
    end = re.compile(rf"(?:{row})*+").match(body).end()
    if end < len(body):
        index = first + body.count("\n", 0, end)
        words = body[end:].split("\n", 1)[0].split()
        if len(words) != width:
            raise BenchError(f"{where} line {index}: {len(words)} values, not {width} as in the first row")
        for word in words:
            number(word, f"{where} line {index}")
        raise BenchError(f"{where} line {index} is not a row of numbers")
    return np.array(body.split(), dtype=float).reshape(-1, width)


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    return parse_rows(path.read_text(errors="replace"), path.name)


def environment_text(name):
    text = os.environ.get(name, "")
    if not text:
        raise BenchError(f"{name} is not set")
    return text


def environment_number(name):
    return number(environment_text(name).strip(), name)


def signoff_vdd():
    vdd = environment_number("SIGNOFF_VDD")
    if vdd <= 0:
        raise BenchError(f"SIGNOFF_VDD is {vdd:g} V, not above 0")
    return vdd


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


# ngspice in batch mode, one thread, in a folder of its own
SPICEINIT = "set num_threads=1\n"
FAILURE = re.compile(r"^\s*error\b.*|simulation\(s\) aborted|timestep too small", re.M | re.I)


def run_ngspice(folder, deck, seconds, spiceinit=SPICEINIT):
    """Runs folder/deck and keeps its output in folder/deck.log. Any error line fails the run."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spiceinit)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=seconds)
    except OSError as error:
        raise BenchError(f"ngspice could not be run ({error.strerror or error})") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice did not finish {deck} within {seconds} s") from None
    log = result.stdout + result.stderr
    (folder / f"{deck}.log").write_text(log)

    # A control block that fails on a command still leaves ngspice with status 0.
    failure = FAILURE.search(log)
    reasons = ([f"exited with {result.returncode}"] if result.returncode else []) + ([failure[0].strip()] if failure else [])
    if reasons:
        raise BenchError(f"ngspice failed on {deck} ({'; '.join(reasons)}), see {deck}.log")
    return log


# figures of a run's post.log and the corners of a limits file, for the checks after signoff
FIGURE_LINE = re.compile(r"\s*(\w+)\s*=\s*(.*?)\s*")


def read_post(path, wanted, least=None):
    """The wanted figures of one post.log; a missing, repeated or garbled one, or one under least, fails."""
    path = Path(path)
    if not path.parent.is_dir():
        raise BenchError(f"no run folder {path.parent}")
    if not path.is_file():
        raise BenchError(f"no {path.name} in {path.parent}")
    found = {}
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE_LINE.fullmatch(line)
        if not match or match[1] not in wanted:
            continue
        if match[1] in found:
            raise BenchError(f"{path} line {index}: a second {match[1]} line")
        value = number(match[2], f"{path} line {index}")
        if least is not None and value < least:
            raise BenchError(f"{path} line {index}: {match[1]} = {value:g} is below {least:g}")
        found[match[1]] = value
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"{path}: no line for {', '.join(missing)}")
    return found


def read_limits_file(path):
    """The table of a limits file and its corner names."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    corners = [corner.get("name") for corner in table.get("corner", []) if isinstance(corner, dict)]
    if not corners or not all(isinstance(name, str) and name for name in corners):
        raise BenchError(f"{path}: no named [[corner]] tables")
    return table, corners
