# hop_tiehi schematic

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hoplib.netlist import write_cell  # noqa: E402
from hoplib.schematic import build  # noqa: E402

NAME = "hop_tiehi"

# Devices as (type, drain, gate, source, body)
DEVICES = {
    "mn": ("n", "tn", "tn", "VSS", "VSS"),
    "mp": ("p", "H", "tn", "VDD", "VDD"),
}

# Sizes as (w, l, ng) in um
SIZES = {
    "mn": (0.30, 0.13, 1),
    "mp": (0.80, 0.13, 1),
}


def schematic():
    # Hold the pull-up's gate low through a diode-connected nmos, so that no gate is tied to a rail
    return build(NAME, {"H": "out"}, DEVICES, SIZES)


if __name__ == "__main__":
    write_cell(schematic(), __file__)
