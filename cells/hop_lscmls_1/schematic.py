# hop_lscmls_1 schematic

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hoplib.netlist import write_cell  # noqa: E402
from hoplib.shifter import shifter  # noqa: E402

NAME = "hop_lscmls_1"

# Device sizes from study/size_shifters.py, as (w, l, ng) in um with w the total over all fingers
SIZES = {
    "mn1": (1.18, 0.13, 1),
    "mn2": (1.18, 0.13, 1),
    "mp1": (0.40, 0.13, 1),
    "mp3": (0.43, 0.13, 1),
    "mp2": (0.15, 1.00, 1),
    "mo_p": (0.15, 0.13, 1),
    "mo_n": (0.71, 0.13, 1),
}


def schematic():
    return shifter(NAME, "cmls", SIZES)


if __name__ == "__main__":
    write_cell(schematic(), __file__)
