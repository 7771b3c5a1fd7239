"""trnoise sources sized from a .noise result, checked on a known RC in a transient.

A first-order spectrum S0 / (1 + (2 pi f tau)^2) integrates to S0 / (4 tau), so the .noise
result gives both the density S0 and tau. ngspice's trnoise draws a Gaussian value of rms
NA every NT seconds and interpolates linearly between them, which has the one-sided density
2 NA^2 NT (sinc(f NT))^4, so NA = sqrt(S0 / (2 NT)) with NT well below tau.

ngspice 45 draws new trnoise values in every run whatever seed it is given (.option seed,
rndseed, setseed), so the transient figure moves by a few percent from run to run.
"""

import argparse
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from madpas.benches import BenchError, print_figures, read_rows
from madpas.benches.noise import BOLTZMANN, ZERO_CELSIUS, integrate, read_spectrum

RESISTANCE = 1e3
CAPACITANCE = 1.3e-12
TEMP_CELSIUS = 27.0

STEPS_PER_TAU = 20
RUN_TAUS = 20000
SETTLE_TAUS = 20
AGREEMENT = 0.10
FLAT_POINTS = 5
FLAT_SPREAD = 0.01
NGSPICE_SECONDS = 300


def size_source(frequency, density, steps_per_tau=STEPS_PER_TAU):
    """NA (V), NT (s), tau (s) and the .noise variance (V^2) of a first-order spectrum."""
    variance = integrate(frequency, density)
    flat = density[:FLAT_POINTS] ** 2
    if flat.min() <= 0 or (flat.max() - flat.min()) > FLAT_SPREAD * flat.max():
        raise BenchError("the spectrum is not flat at its low end, so it has no single density to size from")
    floor = float(flat.mean())
    tau = floor / (4 * variance)
    step = tau / steps_per_tau
    return math.sqrt(floor / (2 * step)), step, tau, variance


def sampled_variance(time, value, settle):
    time = np.asarray(time)
    value = np.asarray(value)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 3:
        raise BenchError("the transient holds no waveform")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0):
        raise BenchError("the transient waveform is not finite or its time does not rise")
    keep = time >= settle
    if np.count_nonzero(keep) < 3:
        raise BenchError(f"the transient ends before {settle:g} s")
    # Each sample is weighted by the time it stands for, because the simulator's steps
    # are not equal. Averaging neighbours instead would filter the noise it measures.
    samples, times = value[keep], time[keep]
    widths = np.diff(times)
    weights = np.zeros_like(samples)
    weights[:-1] += widths / 2
    weights[1:] += widths / 2
    mean = np.sum(samples * weights) / np.sum(weights)
    return float(np.sum((samples - mean) ** 2 * weights) / np.sum(weights))


def read_transient(path, stop):
    """Time and value of a wrdata file of one vector, for a run from 0 to stop."""
    data = read_rows(path)
    name = Path(path).name
    if data.shape[1] != 2:
        raise BenchError(f"{name} holds {data.shape[1]} columns, not time and one value")
    time = data[:, 0]
    falls = np.nonzero(np.diff(time) <= 0)[0]
    if falls.size:
        raise BenchError(f"{name}: time does not rise after {time[falls[0]]:.6g} s")

    # ngspice puts the last point on the stop time
    if time[0] < 0 or time[-1] > stop * (1 + 1e-6):
        raise BenchError(f"{name}: time runs from {time[0]:.6g} to {time[-1]:.6g} s, outside the run (0 to {stop:.6g} s)")
    if time[-1] < stop * (1 - 1e-6):
        raise BenchError(f"{name} ends at {time[-1]:.6g} s, before the run's stop at {stop:.6g} s")
    return time, data[:, 1]


def check_agreement(transient, noise, limit=AGREEMENT):
    ratio = transient / noise
    if abs(ratio - 1) > limit:
        raise BenchError(f"trnoise variance is {ratio:.3f} times the .noise variance, outside {limit:.0%}")
    return ratio


def run_ngspice(deck, folder, seconds=NGSPICE_SECONDS):
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    init = Path(folder) / ".spiceinit"
    init.write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=seconds)
    except OSError as error:
        raise BenchError(f"ngspice could not be run ({error.strerror or error})") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice did not finish {path.name} within {seconds} s") from None
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}: {result.stdout[-500:]}{result.stderr[-500:]}")

    # A control block that fails on a command still leaves ngspice with status 0.
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines() if line.lstrip().startswith("Error")]
    if errors:
        raise BenchError(f"ngspice ran {path.name} with an error: {errors[0]}")


def noise_deck(resistance, capacitance, temp):
    return f"""* trnoise sizing, .noise of a known RC
.temp {temp}
vin in 0 dc 0 ac 1
r1 in out {resistance}
c1 out 0 {capacitance}
.control
noise v(out) vin dec 20 1k 1T
setplot noise1
wrdata rc_noise.txt onoise_spectrum
.endc
.end
"""


def transient_deck(resistance, capacitance, temp, amplitude, step, stop):
    return f"""* trnoise sizing, transient of the same RC
.temp {temp}
vin in 0 dc 0 trnoise({amplitude:.6g} {step:.6g} 0 0)
r1 in out {resistance} noisy=0
c1 out 0 {capacitance}
.control
tran {step:.6g} {stop:.6g} 0 {step:.6g}
wrdata rc_tran.txt v(out)
.endc
.end
"""


def check(resistance=RESISTANCE, capacitance=CAPACITANCE, temp=TEMP_CELSIUS):
    with tempfile.TemporaryDirectory(prefix="trnoise_") as folder:
        run_ngspice(noise_deck(resistance, capacitance, temp), folder)
        frequency, density = read_spectrum(Path(folder) / "rc_noise.txt")
        amplitude, step, tau, noise = size_source(frequency, density)

        stop = float(f"{RUN_TAUS * tau:.6g}")
        run_ngspice(transient_deck(resistance, capacitance, temp, amplitude, step, stop), folder)
        time, value = read_transient(Path(folder) / "rc_tran.txt", stop)
        transient = sampled_variance(time, value, SETTLE_TAUS * tau)

    ratio = check_agreement(transient, noise)
    kelvin = temp + ZERO_CELSIUS
    return {
        "noise_uv": 1e6 * math.sqrt(noise),
        "trnoise_uv": 1e6 * math.sqrt(transient),
        "ratio": ratio,
        "ktc_uv": 1e6 * math.sqrt(BOLTZMANN * kelvin / capacitance),
        "na_uv": 1e6 * amplitude,
        "nt_ps": 1e12 * step,
        "tau_ns": 1e9 * tau,
    }


def main(argv=None):
    argparse.ArgumentParser(description=__doc__.splitlines()[0]).parse_args(argv)
    return print_figures("trnoise", check)


if __name__ == "__main__":
    sys.exit(main())
