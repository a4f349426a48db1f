# hop_lscls_1 schematic

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hoplib.netlist import write_cell  # noqa: E402
from hoplib.shifter import shifter  # noqa: E402

NAME = "hop_lscls_1"

# Device sizes from study/size_shifters.py, as (w, l, ng) in um with w the total over all fingers
SIZES = {
    "mil_p": (1.22, 0.13, 2),
    "mil_n": (0.15, 0.13, 1),
    "mtg_n": (0.15, 0.13, 1),
    "mtg_p": (0.51, 0.13, 1),
    "mn1": (1.16, 0.13, 1),
    "mn2": (1.18, 0.13, 1),
    "mp1": (0.15, 0.79, 1),
    "mp2": (0.15, 0.75, 1),
    "mor_p": (0.15, 0.13, 1),
    "mor_n": (0.15, 0.13, 1),
    "mou_p2": (0.15, 0.13, 1),
    "mou_p1": (0.15, 0.13, 1),
    "mod_n1": (0.15, 0.13, 1),
    "mod_n2": (0.17, 0.13, 1),
    "mod_n3": (0.15, 0.13, 1),
}


def schematic():
    return shifter(NAME, "cls", SIZES)


if __name__ == "__main__":
    write_cell(schematic(), __file__)
