"""ngspice in batch mode for the SKY130 studies, through the benches' runner."""

import math
import re
import sys
from pathlib import Path

# Take madpas from this checkout, as the make targets do, and not from an install made in another one.
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from madpas import benches  # noqa: E402

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset rndseed=1\n"


def ngspice(folder, deck, timeout=600):
    try:
        return benches.run_ngspice(folder, deck, timeout, spiceinit=SPICEINIT)
    except benches.BenchError as error:
        raise RuntimeError(f"{folder}: {error}") from None


def figures_from_log(log, names, where):
    figures = {}
    for name in names:
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        try:
            figures[name] = float(match[1])
        except (TypeError, ValueError):
            figures[name] = math.nan
        if not math.isfinite(figures[name]):
            raise RuntimeError(f"{where}: {name} missing from the ngspice output or not a number")
    return figures
