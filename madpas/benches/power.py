"""Average power of madpas_dac2c per source over random words at f_a, with its hand estimate."""

import os
import sys
from pathlib import Path

import numpy as np

from madpas.model.sequencer import pwl_sources
from madpas.project import CommandError, project_root
from madpas.render import load_params
from madpas.benches import BenchError, environment_text, number, print_figures, signoff_vdd

SEED = 20
WORDS = 16
LEAD_WORDS = 1
BITS = 10
FA = 20e6
VREF = 1.0
PATTERN = "power_pattern.sp"
ENERGY = "power_energy.txt"
PARAMS = "params/sky130.toml"

# order of the energies that the deck writes
SOURCES = ("vdd", "vref", "clk", "rst", "d", "swap")

# cap_mim_m3_1 in the kit's combined models is ca (w + dw) (l + dw), here (ca, dw) by passive
# corner. Each plate also carries about 75 fF of switches and extracted wiring.
MIM = {"typ": (2.00e-15, 0.15), "high": (2.23e-15, 0.245), "low": (1.78e-15, 0.055)}
PLATE_LOAD = 75e-15

# Gate capacitance per um2 of thin oxide and per um of width for both overlaps.
GATE_AREA_FARAD = 8.3e-15
GATE_EDGE_FARAD = 0.5e-15

# Inverter-type gate inputs on nets that toggle in every clock. Logic size: the clock
# generator (9), the three latch enables (6) and a1 into the vss gates (2). Driver size:
# the five drivers and phi_a into the two nand2. Delay: the two delay cells.
CLOCK_INPUTS = {"logic": 17, "driver": 7, "delay": 2}

# Nets that make one rise and one fall in every clock, and data nets, which make one
# pair in about four clocks of random bits.
CLOCK_NETS = frozenset("clk_n a0 a1 phi_a phi_a_n fb_a b0 b1 phi_b phi_b_n fb_b xs ys ya yb sn".split())
DATA_NETS = frozenset(
    "dl dl_n sl sl_n rl rl_n ca cb t_a t_b za_n zb_n gz_a gz_b xa xb xld_s xls_s xlr_s".split())
DATA_ACTIVITY = 0.25

# The bench reads 0.72 to 0.80 of the estimate over the four corners, which count every Cg
# and Ch at C vdd^2 per toggle pair. The window keeps about 10 % beyond either end.
HAND_LOW = 0.65
HAND_HIGH = 0.9


def pattern_words(seed=SEED, words=WORDS + LEAD_WORDS, bits=BITS):
    rng = np.random.default_rng(seed)
    codes = rng.integers(0, 2, size=(words, bits), dtype=np.int8)
    swaps = rng.choice(np.array([1, -1], dtype=np.int8), size=(words, bits))
    return codes, swaps


def write_pattern(folder):
    codes, swaps = pattern_words()
    path = Path(folder) / PATTERN
    path.write_text("* power bench inputs\n" + pwl_sources(codes, swaps, FA))
    return [path]


def window_seconds(words=WORDS, bits=BITS, fa=FA):
    return words * (bits + 1) / fa


def read_energies(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} was not written")
    fields = path.read_text(errors="replace").split()
    if len(fields) != len(SOURCES):
        raise BenchError(f"{path.name} holds {len(fields)} values, not {len(SOURCES)}")
    return {source: number(field, path.name) for source, field in zip(SOURCES, fields)}


def powers_uw(energies, seconds):
    powers = {f"power_{name}_uw": 1e6 * energy / seconds for name, energy in energies.items()}
    total = sum(powers.values())
    if total <= 0:
        raise BenchError(f"the sources deliver {total:g} uW in all")
    powers["power_uw"] = total
    return powers


def read_params(path=None):
    try:
        return load_params(Path(path) if path else project_root() / PARAMS)
    except CommandError as error:
        raise BenchError(str(error)) from None


def size(params, section, key):
    try:
        value = params[section][key]
    except KeyError:
        raise BenchError(f"the parameters hold no {section}.{key}") from None
    if value <= 0:
        raise BenchError(f"{section}.{key} is {value:g}, not above 0")
    return value


def mim_farad(params, section, cap_corner):
    if cap_corner not in MIM:
        raise BenchError(f"no cap_mim_m3_1 figures for passive corner {cap_corner!r}")
    area, growth = MIM[cap_corner]
    return area * (size(params, section, "w") + growth) * (size(params, section, "l") + growth)


def gate_farad(width, length):
    return GATE_AREA_FARAD * width * length + GATE_EDGE_FARAD * width


def input_farad(params, kind):
    """Gate load of one input of an inverter-type gate: its NMOS and its PMOS."""
    return sum(gate_farad(size(params, f"{kind}_{side}", "w"), size(params, f"{kind}_{side}", "l"))
               for side in "np")


def switch_farad(params, section):
    return gate_farad(size(params, section, "w") * size(params, section, "nf"), size(params, section, "l"))


def plate_farad(params, cap_corner):
    return size(params, "unit", "count") * mim_farad(params, "unit", cap_corner) + PLATE_LOAD


def clock_farad(params, cap_corner):
    """Load switched from vdd in every clock: gate inputs, share NMOS, share Cg and the three Ch."""
    gates = sum(count * input_farad(params, kind) for kind, count in CLOCK_INPUTS.items())
    coupling = mim_farad(params, "cg_share", cap_corner) + 3 * mim_farad(params, "ch", cap_corner)
    return gates + switch_farad(params, "share_n") + coupling


def vref_energy(codes, capacitance, vref=VREF):
    """Charge that vref puts on the charged plate, from the held level after the last share."""
    energy = 0.0
    for word in np.asarray(codes):
        level = 0.0
        for bit in word:
            if bit:
                energy += vref * capacitance * (vref - level)
                level = (vref + level) / 2
            else:
                level = level / 2
    return energy


def vdd_energy(codes, vdd, params, cap_corner):
    """Gate and coupling charge from vdd, every node counted as C vdd^2 per toggle pair."""
    codes = np.asarray(codes)
    clocks = codes.shape[0] * (codes.shape[1] + 1)

    # one plate is charged per bit, to vref through its shifter or to vss through its NMOS
    ones = int(np.count_nonzero(codes))
    zeros = codes.size - ones
    shifter = mim_farad(params, "cg_vref", cap_corner)
    nmos = switch_farad(params, "vss_n")
    resets = 2 * codes.shape[0]
    return vdd ** 2 * (clock_farad(params, cap_corner) * clocks + shifter * ones + nmos * (zeros + resets))


def read_wiring(path):
    """Capacitors of the cell's netlist as (net, net, farad); an unextracted one has none."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no cell netlist at {path}")
    wiring = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0][0] in "cC":
            continue
        try:
            farad = float(fields[3])
        except ValueError:
            raise BenchError(f"capacitor {fields[0]} has the value {fields[3]!r}") from None
        wiring.append((fields[1], fields[2], farad))
    return wiring


def wiring_farad(wiring, nets):
    return sum(farad for first, second, farad in wiring if first in nets or second in nets)


def wiring_energy(wiring, codes, vdd):
    clocks = np.asarray(codes).size + np.asarray(codes).shape[0]
    clock = wiring_farad(wiring, CLOCK_NETS)
    data = wiring_farad(wiring, DATA_NETS - CLOCK_NETS)
    return vdd ** 2 * clocks * (clock + DATA_ACTIVITY * data)


def hand_uw(codes, vdd, cap_corner, seconds, params, wiring=()):
    energy = (vref_energy(codes, plate_farad(params, cap_corner)) + vdd_energy(codes, vdd, params, cap_corner)
              + wiring_energy(wiring, codes, vdd))
    return 1e6 * energy / seconds


def check_hand(simulated, hand, low=HAND_LOW, high=HAND_HIGH):
    ratio = simulated / hand
    if not low <= ratio <= high:
        raise BenchError(f"power_uw = {simulated:.3f} is {ratio:.3f} times the hand estimate {hand:.3f} uW")
    return ratio


def figures(folder, vdd, cap_corner, netlist, params):
    seconds = window_seconds()
    values = powers_uw(read_energies(Path(folder) / ENERGY), seconds)
    codes, _ = pattern_words()
    hand = hand_uw(codes[LEAD_WORDS:], vdd, cap_corner, seconds, params, read_wiring(netlist))
    values["hand_uw"] = hand
    values["hand_ratio"] = check_hand(values["power_uw"], hand)
    return values


def main():
    def compute():
        folder = environment_text("SIGNOFF_DIR")
        vdd = signoff_vdd()
        netlist = environment_text("SIGNOFF_NETLIST")
        params = read_params()
        return figures(folder, vdd, os.environ.get("SIGNOFF_CAP", ""), netlist, params)

    return print_figures("power", compute)

if __name__ == "__main__":
    sys.exit(main())
