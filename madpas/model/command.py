"""The madpas model subcommand."""

import inspect
import io
import json
import math
import os
from pathlib import Path

import numpy as np

from madpas.project import CommandError

WHOLE = ("bits", "shaping", "seed", "words")
REAL = ("delta", "osr", "coupling")


def read_number(name, text):
    convert = int if name in WHOLE else float
    try:
        return convert(text)
    except ValueError:
        kind = "a whole number" if name in WHOLE else "a number"
        raise CommandError(f"--{name} must be {kind}, got {text!r}") from None


def read_arguments(args, run):
    arguments = {name: parameter.default for name, parameter in inspect.signature(run).parameters.items()}
    arguments.pop("share_map", None)
    for name in WHOLE + REAL:
        text = getattr(args, name)
        if text is not None:
            arguments[name] = read_number(name, text)
    return arguments


def read_map(args):
    """The share map of --map, which sets the weights, so --delta and --coupling cannot come with it."""
    text = getattr(args, "map", None)
    if text is None:
        return None
    given = [f"--{name}" for name in ("delta", "coupling") if getattr(args, name) is not None]
    if given:
        raise CommandError(f"--map sets the weights, so {' and '.join(given)} cannot be given with it")
    from madpas.model import sharemap

    try:
        return sharemap.read(text)
    except sharemap.MapError as error:
        raise CommandError(f"--map {text}: {error}") from None


def check_output(option, text, suffix=None):
    if text is None:
        return None
    path = Path(text)
    folder = path.parent
    if path.is_dir():
        raise CommandError(f"{option} {text} is a folder, not a file")
    if suffix and path.suffix.lower() != suffix:
        raise CommandError(f"{option} {text} must end in {suffix}")
    if not folder.is_dir():
        raise CommandError(f"{option} {text}: folder {folder} does not exist")
    if not os.access(folder, os.W_OK | os.X_OK) or (path.exists() and not os.access(path, os.W_OK)):
        raise CommandError(f"{option} {text} cannot be written")
    return path


def spectrum_dbfs(y, fs, vref):
    """Frequencies and levels of y, 0 dBFS being a sine of amplitude vref / 2."""
    from madpas.model import spectrum

    power = spectrum.power_spectrum(y)
    full_scale = vref**2 / 8.0
    frequencies = np.arange(power.size) * fs / len(y)
    levels = 10.0 * np.log10(np.maximum(power / full_scale, 1e-30))
    return frequencies[1:], levels[1:]


def plot_png(result, arguments):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequencies, levels = spectrum_dbfs(result.y, result.fs, arguments["vref"])
    figure, axes = pyplot.subplots(figsize=(8, 4.5))
    axes.semilogx(frequencies, levels, linewidth=0.6)
    axes.axvline(result.fb, color="tab:red", linestyle="--", label=f"band edge {result.fb / 1e3:.4g} kHz")
    axes.set_xlim(frequencies[0], frequencies[-1])
    axes.set_ylim(max(levels.min(), -200.0) - 5.0, 5.0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("level (dBFS)")
    weights = (f"share map {Path(arguments['map']).name}" if arguments.get("map")
               else f"delta {100 * arguments['delta']:g} %")
    axes.set_title(
        f"DAC output, {arguments['bits']} bits, {weights}, "
        f"OSR {arguments['osr']:g}, shaping {arguments['shaping']}"
    )
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower right")

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=120)
    pyplot.close(figure)
    return buffer.getvalue()


def json_value(value):
    # Standard JSON has no infinity; an exact DAC (delta 0) reads -inf in the THD rows.
    if math.isinf(value):
        return "inf" if value > 0 else "-inf"
    return value


def table(figures):
    width = max(len(name) for name in figures)
    texts = {name: f"{value:.6g}" for name, (value, _) in figures.items()}
    value_width = max(len(text) for text in texts.values())
    return "\n".join(
        f"{name:<{width}}  {texts[name]:>{value_width}}  {unit}" for name, (_, unit) in figures.items()
    )


def main(args):
    try:
        from madpas.model import loop
    except ImportError as error:
        raise CommandError(f"the loop model is not available ({error})") from None

    # inputs
    arguments = read_arguments(args, loop.run)
    try:
        loop.check_arguments(**arguments)
    except ValueError as error:
        raise CommandError(str(error)) from None
    share_map = read_map(args)
    json_path = check_output("--json", args.json)
    plot_path = check_output("--plot", args.plot, ".png")
    if json_path and plot_path and json_path.resolve() == plot_path.resolve():
        raise CommandError(f"--json and --plot name the same file {args.json}")

    # run
    try:
        result = loop.run(**arguments, share_map=share_map)
    except ValueError as error:
        raise CommandError(str(error)) from None

    figures = {name: (float(value), unit) for name, (value, unit) in result.figures.items()}
    broken = [name for name, (value, _) in figures.items() if math.isnan(value)]
    if broken:
        raise CommandError(f"the run gave no number for {', '.join(broken)}, so nothing was written")

    # outputs
    document = None
    if json_path:
        document = json.dumps(
            {
                "arguments": (dict(arguments, delta=None, coupling=None, map=args.map) if share_map
                              else dict(arguments, map=None)),
                "figures": {name: {"value": json_value(value), "unit": unit} for name, (value, unit) in figures.items()},
            },
            indent=2,
            allow_nan=False,
        )
    image = plot_png(result, dict(arguments, map=args.map if share_map else None)) if plot_path else None

    print(table(figures))
    if json_path:
        json_path.write_text(document + "\n")
    if plot_path:
        plot_path.write_bytes(image)
    return 0
