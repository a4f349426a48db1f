# Deliberate test bug: VDDL NWell tied to VDD in the abutment array
#
# This script damages a built layout on purpose. In the hop_tap subcell of
# build/gds/hop_array.gds it removes the Via1 and Via2 that join the VDDL n+ tie to the
# Metal3 strap, and draws Metal1 from that tie up to the VDD rail, so every VDDL NWell of
# the array sits at VDD while the schematic keeps the VDDL pmos bodies on VDDL. Sign-off's
# lvs of hop_array must then fail. It is run only by the faults check, on a copy of the project.

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path.cwd()))

from tech import layers as L  # noqa: E402
from tech import template as T  # noqa: E402

GDS = Path("build/gds/hop_array.gds")
TAP = "hop_tap"

drawn = db.Layout()
drawn.read(str(GDS))
tap = drawn.cell(TAP)

# Find the tie's stack, the only vias of the tap
stack = db.Region(tap.shapes(drawn.layer(*L.VIA1)))
if stack.count() != 1 or db.Region(tap.shapes(drawn.layer(*L.VIA2))).count() != 1:
    raise SystemExit(f"error: {TAP} in {GDS} does not hold exactly one Via1 and one Via2")
metal = db.Region(tap.shapes(drawn.layer(*L.METAL1))).interacting(stack)
contacts = db.Region(tap.shapes(drawn.layer(*L.CONT))).interacting(metal).bbox()

# Cut the stack and run Metal1 from the tie's contacts up to the VDD rail
tap.shapes(drawn.layer(*L.VIA1)).clear()
tap.shapes(drawn.layer(*L.VIA2)).clear()
rail = round((T.VDD_RAIL[0] + T.VDD_RAIL[1]) / 2 / drawn.dbu)
tap.shapes(drawn.layer(*L.METAL1)).insert(db.Box(contacts.left, contacts.bottom, contacts.right, rail))
drawn.write(str(GDS))
print(f"tied the VDDL n+ tie of {TAP} to VDD in {GDS}")
