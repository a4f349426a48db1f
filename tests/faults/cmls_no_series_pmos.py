# Deliberate test bug: CMLS without its added pmos, in layout
#
# This script damages a built layout on purpose. It removes the gate of the series pmos of
# hop_lscmls_1 (mp3) from build/gds/hop_lscmls_1.gds and joins its source to its drain on
# Metal1. In the fault cmls_no_series_pmos_layout the schematic keeps the device, so sign-off's
# lvs of hop_lscmls_1 must fail. In the fault cmls_no_series_pmos a patch removes it from the
# schematic too, so that layout and schematic agree, and the chain bench must find the CMLS no
# faster than 0.8 times the CLS. It is run only by the faults check, on a copy of the project.

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path.cwd()))

from hoplib import layout, spice, stick  # noqa: E402
from tech import layers as L  # noqa: E402

CELL = "hop_lscmls_1"
GDS = Path("build/gds") / f"{CELL}.gds"
SERIES = ("mp3",)

# Find the two devices where the generator put them
sheet = stick.read(Path("cells") / CELL / "stick.txt")
schematic = spice.read(Path("build/views/spice") / f"{CELL}.spice", CELL)
generator = layout.Generator(sheet, schematic)
generator.read_devices()
generator.column_positions()
generator.place_devices()

drawn = db.Layout()
drawn.read(str(GDS))
top = drawn.cell(CELL)
poly, metal = top.shapes(drawn.layer(*L.GATPOLY)), top.shapes(drawn.layer(*L.METAL1))

# Cut each gate off its diffusion and strap its source to its drain
cut, straps = db.Region(), []
for name in SERIES:
    placed = generator.placed[name]
    for _, index, _ in placed.gates:
        x, half = generator.xs[index], placed.device.l / 2
        cut.insert(layout.box(x - half, placed.bottom, x + half, placed.top))
        middle = (placed.bottom + placed.top) / 2
        straps.append(layout.box(generator.xs[index - 1], middle - 0.08, generator.xs[index + 1], middle + 0.08))
kept = db.Region(poly) - cut
poly.clear()
poly.insert(kept)
for strap in straps:
    metal.insert(strap)
drawn.write(str(GDS))
print(f"removed {', '.join(SERIES)} from {GDS}")
