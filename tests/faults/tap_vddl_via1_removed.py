# Deliberate test bug: tap without the Via1 of its VDDL tie
#
# This script damages a built layout on purpose. It removes the Via1 from the VDDL tie's
# stack in the hop_tap subcell of build/gds/hop_array.gds, so the tie's Metal1 no longer
# reaches the Metal3 strap and every VDDL NWell of the array floats. Sign-off's lvs of
# hop_array must then fail. It is run only by the faults check, on a copy of the project.

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path.cwd()))

from tech import layers as L  # noqa: E402

GDS = Path("build/gds/hop_array.gds")
TAP = "hop_tap"

drawn = db.Layout()
drawn.read(str(GDS))
tap = drawn.cell(TAP)

# Remove the only Via1 of the tap
vias = tap.shapes(drawn.layer(*L.VIA1))
if vias.size() != 1:
    raise SystemExit(f"error: {TAP} in {GDS} holds {vias.size()} Via1, not one")
vias.clear()
drawn.write(str(GDS))
print(f"removed the Via1 of the VDDL tie of {TAP} in {GDS}")
