# hop_tap schematic

import sys
from pathlib import Path

import hdl21 as h

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from hoplib.netlist import write_cell  # noqa: E402

NAME = "hop_tap"


def schematic():
    # Keep the supply pins only, because the taps are well and substrate ties with no device
    module = h.Module(name=NAME)
    module.VDD = h.Inout()
    module.VDDL = h.Inout()
    module.VSS = h.Inout()
    return module


if __name__ == "__main__":
    write_cell(schematic(), __file__)
