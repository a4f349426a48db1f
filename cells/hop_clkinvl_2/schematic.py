# hop_clkinvl_2 schematic

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hoplib.netlist import write_cell  # noqa: E402
from hoplib.schematic import build  # noqa: E402

NAME = "hop_clkinvl_2"

# Devices as (type, drain, gate, source, body)
DEVICES = {
    "mp": ("p", "Y", "A", "VDDL", "VDDL"),
    "mn": ("n", "Y", "A", "VSS", "VSS"),
}

# Sizes as (w, l, ng) in um, w over both fingers
SIZES = {
    "mp": (1.46, 0.13, 2),
    "mn": (1.00, 0.13, 2),
}


def schematic():
    return build(NAME, {"A": "in", "Y": "out"}, DEVICES, SIZES)


if __name__ == "__main__":
    write_cell(schematic(), __file__)
