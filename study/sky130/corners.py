"""Locked corners and the model cards that load them."""

import os
import re
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.80, "temp": 27, "passives": "typical"},
    "ss": {"process": "ss", "vdd": 1.62, "temp": 125, "passives": "high"},
    "ss_cold": {"process": "ss", "vdd": 1.62, "temp": -40, "passives": "high"},
    "ff": {"process": "ff", "vdd": 1.98, "temp": -40, "passives": "low"},
}

VREF = 1.0
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")

# The kit pairs its passive corners with typical transistors only (sections hh and ll),
# so we take the process section and swap in the passive cards of hh or ll, as signoff does.
PASSIVE_DONOR = {"high": "hh", "low": "ll"}
PASSIVE_CARD = re.compile(r"parameters_(res|cap)_|rescap/res_")


def section(name):
    text = LIBRARY.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    cards = []
    for line in body.split("\n"):
        if line.startswith(".include "):
            cards.append(f".include {LIBRARY.parent / line.split()[1]}")
        elif line.startswith("."):
            cards.append(line)
    return cards


def models(process, passives):
    cards = section(process)
    if passives == "typical":
        return cards
    donor = iter([card for card in section(PASSIVE_DONOR[passives]) if PASSIVE_CARD.search(card)])
    return [next(donor) if PASSIVE_CARD.search(card) else card for card in cards]


def header(corner, params=None):
    entry = CORNERS[corner]
    lines = models(entry["process"], entry["passives"])
    lines += [".option seed=1", f".temp {entry['temp']}", f".param vdd={entry['vdd']} vref={VREF}"]
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(lines) + "\n"
