"""ngspice in batch mode for the SKY130 studies, one thread per run and one folder per run."""

import math
import os
import re
import subprocess

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset rndseed=1\n"
FAILURE = re.compile(r"^\s*error\b.*|simulation\(s\) aborted|timestep too small", re.M | re.I)


def ngspice(folder, deck, timeout=600):
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RuntimeError(f"ngspice timed out after {timeout} s in {folder}") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)

    # A failed measurement or an aborted analysis can still leave earlier figures in the log.
    failure = FAILURE.search(log)
    if result.returncode or failure:
        reason = failure[0].strip() if failure else f"exit code {result.returncode}"
        raise RuntimeError(f"ngspice failed in {folder} ({reason}), see ngspice.log")
    return log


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
