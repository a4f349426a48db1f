# hop_fill_4 schematic

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hoplib.netlist import write_cell  # noqa: E402
from hoplib.schematic import build  # noqa: E402

NAME = "hop_fill_4"


def schematic():
    # Keep the supply pins only, because a filler carries the rails, wells and strap and no device
    return build(NAME, {}, {}, {})


if __name__ == "__main__":
    write_cell(schematic(), __file__)
