"""trnoise sources sized from a .noise result, checked in a transient on a known RC or on the cell.

A first-order spectrum S0 / (1 + (2 pi f tau)^2) integrates to S0 / (4 tau), so the .noise
result gives both the density S0 and tau. ngspice's trnoise draws a Gaussian value of rms
NA every NT seconds and interpolates linearly between them, which has the one-sided density
2 NA^2 NT (sinc(f NT))^4, so NA = sqrt(S0 / (2 NT)) with NT well below tau. trrandom with
a Gaussian of the same NA and NT holds each value instead, with 2 NA^2 NT (sinc(f NT))^2.

ngspice 45 draws new trnoise values in every run whatever seed it is given (.option seed,
rndseed, setseed), so the transient figure moves from run to run. trrandom repeats under
.option seed, so the cell is run with both and the trrandom run is repeated to show it.

On the cell we hold the share state of the noise bench and drive a current source between
top_a and out, which is where the share switch's own channel noise sits. The source is sized
from the input-referred density of .noise at that source, and we compare the variance of
(top_a - out) / 2. The sampled variance of a first-order process over a record T has a
relative spread of sqrt(2 tau / T), which sets the record length.
"""

import argparse
import math
import os
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from madpas.benches import BenchError, number, print_figures, read_rows
from madpas.benches import run_ngspice as shared_ngspice
from madpas.benches.noise import BOLTZMANN, MID, ZERO_CELSIUS, check_mid, check_state, integrate, read_op, read_spectrum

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

# cell check
CELL = "madpas_dac2c"
PORTS = ("vdd", "vss", "vref", "clk", "rst", "d", "swap", "out")
VREF = 1.0
HOLD_RESISTANCE = "10Meg"
SEED = 1
RECORD_TAUS = 8000
REPEAT_TAUS = 100
BLOCKS = 100
SPREAD = 0.02
CELL_NGSPICE_SECONDS = 2400
HEADER_CARDS = (".param", ".option", ".options", ".temp", ".include", ".inc", ".lib")


def low_end(density, what="the spectrum"):
    """Mean power density of the first points, which must be flat."""
    flat = density[:FLAT_POINTS] ** 2
    if flat.min() <= 0 or (flat.max() - flat.min()) > FLAT_SPREAD * flat.max():
        raise BenchError(f"{what} is not flat at its low end, so it has no single density to size from")
    return float(flat.mean())


def size_source(frequency, density, steps_per_tau=STEPS_PER_TAU):
    """NA (V), NT (s), tau (s) and the .noise variance (V^2) of a first-order spectrum."""
    variance = integrate(frequency, density)
    floor = low_end(density)
    tau = floor / (4 * variance)
    step = tau / steps_per_tau
    return math.sqrt(floor / (2 * step)), step, tau, variance


def time_weights(times):
    # Each sample is weighted by the time it stands for, because the simulator's steps
    # are not equal. Averaging neighbours instead would filter the noise it measures.
    widths = np.diff(times)
    weights = np.zeros(len(times))
    weights[:-1] += widths / 2
    weights[1:] += widths / 2
    return weights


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
    samples, weights = value[keep], time_weights(time[keep])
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


def check_agreement(transient, noise, limit=AGREEMENT, source="trnoise"):
    ratio = transient / noise
    if abs(ratio - 1) > limit:
        raise BenchError(f"{source} variance is {ratio:.3f} times the .noise variance, outside {limit:.0%}")
    return ratio


def predicted_spread(tau, record):
    """Relative standard deviation of the sampled variance of a first-order process."""
    if tau <= 0 or record <= 0:
        raise BenchError(f"no spread for tau {tau:g} s over {record:g} s")
    return math.sqrt(2 * tau / record)


def measured_spread(time, value, settle, blocks=BLOCKS):
    """Relative standard deviation of the sampled variance, from the scatter of equal blocks of the record."""
    time = np.asarray(time)
    value = np.asarray(value)
    keep = time >= settle
    samples, times = value[keep], time[keep]
    if len(times) < 3 * blocks:
        raise BenchError(f"the record holds {len(times)} points, too few for {blocks} blocks")
    weights = time_weights(times)
    mean = np.sum(samples * weights) / np.sum(weights)

    index = np.minimum(((times - times[0]) / (times[-1] - times[0]) * blocks).astype(int), blocks - 1)
    power = np.bincount(index, weights=(samples - mean) ** 2 * weights, minlength=blocks)
    span = np.bincount(index, weights=weights, minlength=blocks)
    if np.any(span <= 0):
        raise BenchError("a block of the record holds no points")
    block_variance = power / span
    return float(np.std(block_variance, ddof=1) / math.sqrt(blocks) / np.mean(block_variance))


def check_spread(spread, what, limit=SPREAD):
    if not spread <= limit:
        raise BenchError(f"the {what} spread of the sampled variance is {100 * spread:.2f} %, over {100 * limit:.0f} %")
    return spread


def source_shape(frequency, density, step, power):
    """Variance through a source of sinc^power shape over the plain .noise variance."""
    shaped = density * np.abs(np.sinc(frequency * step)) ** (power / 2)
    return integrate(frequency, shaped) / integrate(frequency, density)


def repeat_difference(first, second):
    """Largest difference of two waveforms, the second read on the first one's time points."""
    (time, value), (other_time, other_value) = first, second
    return float(np.max(np.abs(value - np.interp(time, other_time, other_value))))


def check_repeat(first, second, source="trrandom"):
    (time, value), (other_time, other_value) = first, second
    if not np.array_equal(time, other_time):
        raise BenchError(f"{source} did not repeat under the same seed: its time points differ")
    if not np.array_equal(value, other_value):
        raise BenchError(f"{source} did not repeat under the same seed: "
                         f"its runs differ by up to {repeat_difference(first, second):.3g} V")


def run_ngspice(deck, folder, seconds=NGSPICE_SECONDS):
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "deck.sp").write_text(deck)
    shared_ngspice(folder, "deck.sp", seconds)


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


# cell check

def read_header(path):
    """Model header of a signoff deck (its lines before the bench's own netlist), without a seed, with .temp and vdd."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            lines.append(line)
            continue
        card = words[0].lower()
        if card not in HEADER_CARDS:
            break

        # a relative include is the bench's own netlist, which ends the header
        if card in (".include", ".inc", ".lib") and (len(words) < 2 or not os.path.isabs(words[1].strip("'\""))):
            break
        if card in (".option", ".options"):
            line = re.sub(r"\bseed\s*=\s*\S+", "", line, flags=re.IGNORECASE)
            if len(line.split()) < 2:
                continue
        lines.append(line)

    temps = [line.split() for line in lines if line.split()[:1] and line.split()[0].lower() == ".temp"]
    if len(temps) != 1 or len(temps[0]) != 2:
        raise BenchError(f"{path.name} does not give one .temp with one value before its netlist")
    vdds = [match for line in lines if line.lower().startswith(".param")
            for match in re.findall(r"\bvdd\s*=\s*(\S+)", line, flags=re.IGNORECASE)]
    if len(vdds) != 1:
        raise BenchError(f"{path.name} does not give one .param vdd before its netlist")
    temp = number(temps[0][1], f"{path.name} .temp")
    vdd = number(vdds[0], f"{path.name} vdd")
    if vdd <= 0:
        raise BenchError(f"{path.name} gives vdd = {vdd:g} V")
    return "\n".join(lines) + "\n", temp, vdd


def cell_netlist(path):
    """The cell's netlist with top_a added as its last port, so that the source can reach it."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    text = path.read_text(errors="replace")
    heads = list(re.finditer(rf"^\.subckt[ \t]+{CELL}\b(.*)$", text, flags=re.IGNORECASE | re.MULTILINE))
    if len(heads) != 1:
        raise BenchError(f"{path.name} holds {len(heads)} .subckt {CELL} lines, not one")
    head = heads[0]
    ports = tuple(word.lower() for word in head.group(1).split())
    if ports != PORTS:
        raise BenchError(f"{path.name}: {CELL} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    end = re.compile(r"^\.ends\b", flags=re.IGNORECASE | re.MULTILINE).search(text, head.end())
    if not end:
        raise BenchError(f"{path.name}: {CELL} has no .ends")
    body = text[head.end():end.start()]
    for node in ("top_a", "xlr_s"):
        if not re.search(rf"(?<!\S){node}(?!\S)", body):
            raise BenchError(f"{path.name}: {CELL} has no node {node}")
    return text[:head.end()] + " top_a" + text[head.end():]


def cell_deck(title, header, seed, cell, source, control):
    return f"""* {title}
{header}.option seed={seed}
.include {cell}
xdut vdd 0 vref clk rst d swap out top_a {CELL}
vvdd vdd 0 dc {{vdd}}
vvref vref 0 dc {VREF}
vclk clk 0 dc 0
vrst rst 0 dc {{vdd}}
vd d 0 dc 0
vswap swap 0 dc 0
vmid mid 0 dc {MID}
rmid out mid {HOLD_RESISTANCE} noisy=0
iinject top_a out dc 0 {source}
* The rst latch holds through phi_a, so a DC point in phi_a needs this hint to find it set.
.nodeset v(xdut.xlr_s)={{vdd}}
.control
op
wrdata share_op.txt v(xdut.sn) v(xdut.gz_a) v(xdut.gz_b) v(top_a) v(out)
{control}.endc
.end
"""


def cell_noise_deck(header, seed, cell):
    control = """noise v(top_a, out) iinject dec 20 1k 1T
setplot noise1
wrdata output.txt onoise_spectrum
wrdata input.txt inoise_spectrum
"""
    return cell_deck("trnoise check, .noise of the share state", header, seed, cell, "ac 1", control)


def cell_transient_deck(header, seed, cell, source, step, stop):
    # only the plates are kept, because every node of a long record would take gigabytes
    control = f"""save top_a out
tran {step:.6g} {stop:.6g} 0 {step:.6g}
let half = (v(top_a) - v(out)) / 2
wrdata half.txt half
"""
    return cell_deck("trnoise check, transient of the share state", header, seed, cell, source, control)


def read_cell_spectra(folder):
    """Frequency, the density of (top_a - out) / 2 (V) and the density at the source (A)."""
    frequency, output = read_spectrum(Path(folder) / "output.txt")
    other, source = read_spectrum(Path(folder) / "input.txt")
    if len(other) != len(frequency) or np.any(np.abs(other - frequency) > 1e-6 * frequency):
        raise BenchError("output.txt and input.txt do not hold the same frequencies")
    return frequency, output / 2, source


def size_cell_source(frequency, half, source, steps_per_tau=STEPS_PER_TAU):
    """NA (A), NT (s), tau (s), the .noise variance (V^2) and the low-end impedance seen by the source (Ohm)."""
    _, step, tau, variance = size_source(frequency, half, steps_per_tau)
    floor = low_end(source, "the density at the source")
    impedance = 2 * math.sqrt(low_end(half) / floor)
    return math.sqrt(floor / (2 * step)), step, tau, variance, impedance


def run_cell(deck, folder, vdd, seconds):
    run_ngspice(deck, folder, seconds)
    op = read_op(Path(folder) / "share_op.txt")
    check_state(op, vdd, on=("sn",), off=("gz_a", "gz_b"), state="share")
    check_mid(op)


def run_cell_transient(header, seed, cell, source, step, stop, vdd, folder, seconds):
    run_cell(cell_transient_deck(header, seed, cell, source, step, stop), folder, vdd, seconds)
    return read_transient(Path(folder) / "half.txt", stop)


def check_cell(cell, header, seed=SEED, folder=None, seconds=CELL_NGSPICE_SECONDS):
    header, temp, vdd = read_header(header)
    netlist = cell_netlist(cell)
    with tempfile.TemporaryDirectory(prefix="trnoise_") as scratch:
        folder = Path(folder or scratch).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        cell = folder / "cell.spice"
        cell.write_text(netlist)

        run_cell(cell_noise_deck(header, seed, cell), folder / "noise", vdd, seconds)
        frequency, half, source = read_cell_spectra(folder / "noise")
        amplitude, step, tau, noise, impedance = size_cell_source(frequency, half, source)
        settle = SETTLE_TAUS * tau
        stop = float(f"{(RECORD_TAUS + SETTLE_TAUS) * tau:.6g}")
        spread = check_spread(predicted_spread(tau, stop - settle), "predicted")
        sources = {
            "trrandom": (f"trrandom(2 {step:.6g} 0 {amplitude:.6g} 0)", 2),
            "trnoise": (f"trnoise({amplitude:.6g} {step:.6g} 0 0)", 4),
        }

        # twin runs of one short deck
        values = {}
        short = float(f"{(REPEAT_TAUS + SETTLE_TAUS) * tau:.6g}")
        for name, (text, _) in sources.items():
            first, second = (run_cell_transient(header, seed, cell, text, step, short, vdd,
                                                folder / f"{name}_repeat_{run}", seconds) for run in (1, 2))
            if name == "trrandom":
                check_repeat(first, second, name)
            values[f"{name}_repeat_uv"] = 1e6 * repeat_difference(first, second)

        # full records
        for name, (text, power) in sources.items():
            time, value = run_cell_transient(header, seed, cell, text, step, stop, vdd, folder / name, seconds)
            variance = sampled_variance(time, value, settle)
            values[f"{name}_uv"] = 1e6 * math.sqrt(variance)
            values[f"{name}_ratio"] = check_agreement(variance, noise, source=name)
            values[f"{name}_expected_ratio"] = source_shape(frequency, half, step, power)
            values[f"{name}_spread_pct"] = 100 * check_spread(measured_spread(time, value, settle), f"{name} measured")

    return {
        "temp_c": temp,
        "vdd_v": vdd,
        "seed": seed,
        "noise_uv": 1e6 * math.sqrt(noise),
        "impedance_ohm": impedance,
        "tau_ps": 1e12 * tau,
        "nt_ps": 1e12 * step,
        "na_na": 1e9 * amplitude,
        "record_taus": (stop - settle) / tau,
        "spread_pct": 100 * spread,
        **{f"{name}_{figure}": values[f"{name}_{figure}"] for name in sources
           for figure in ("uv", "ratio", "expected_ratio", "spread_pct", "repeat_uv")},
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cell", type=Path, help="extracted netlist of the cell; without it the known RC is checked")
    parser.add_argument("--header", type=Path, help="signoff deck (run.sp) or header with the models, .temp and .param vdd")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--folder", type=Path, help="keep the runs here instead of in a temporary folder")
    arguments = parser.parse_args(argv)
    if (arguments.cell is None) != (arguments.header is None):
        parser.error("--cell and --header go together")
    if arguments.cell is None:
        return print_figures("trnoise", check)
    return print_figures("trnoise", lambda: check_cell(arguments.cell, arguments.header, arguments.seed, arguments.folder))


if __name__ == "__main__":
    sys.exit(main())
