# hop_tielo schematic

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hoplib.netlist import write_cell  # noqa: E402
from hoplib.schematic import build  # noqa: E402

NAME = "hop_tielo"

# Devices as (type, drain, gate, source, body)
DEVICES = {
    "mp": ("p", "tp", "tp", "VDD", "VDD"),
    "mn": ("n", "L", "tp", "VSS", "VSS"),
}

# Sizes as (w, l, ng) in um
SIZES = {
    "mp": (0.30, 0.13, 1),
    "mn": (0.60, 0.13, 1),
}


def schematic():
    # Hold the pull-down's gate high through a diode-connected pmos, so that no gate is tied to a rail
    return build(NAME, {"L": "out"}, DEVICES, SIZES)


if __name__ == "__main__":
    write_cell(schematic(), __file__)
