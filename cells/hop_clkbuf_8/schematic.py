# hop_clkbuf_8 schematic

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hoplib.netlist import write_cell  # noqa: E402
from hoplib.schematic import build  # noqa: E402

NAME = "hop_clkbuf_8"

# Devices as (type, drain, gate, source, body)
DEVICES = {
    "mp0": ("p", "ab", "A", "VDD", "VDD"),
    "mn0": ("n", "ab", "A", "VSS", "VSS"),
    "mp1": ("p", "X", "ab", "VDD", "VDD"),
    "mn1": ("n", "X", "ab", "VSS", "VSS"),
}

# Sizes as (w, l, ng) in um, w over all fingers, with the nmos set for equal edges into 50 fF at every corner
SIZES = {
    "mp0": (3.33, 0.13, 3),
    "mn0": (1.80, 0.13, 3),
    "mp1": (8.88, 0.13, 8),
    "mn1": (5.20, 0.13, 8),
}


def schematic():
    return build(NAME, {"A": "in", "X": "out"}, DEVICES, SIZES)


if __name__ == "__main__":
    write_cell(schematic(), __file__)
