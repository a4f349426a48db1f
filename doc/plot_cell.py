# Cell picture for the template document

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELL = "hop_lscls_1"
GDS = Path("build/gds") / f"{CELL}.gds"
PICTURE = Path("doc/template.png")
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SIZE = (1400, 1000)


def main():
    for path in (GDS, LAYER_PROPERTIES):
        if not path.is_file():
            print(f"error: {path} is missing", file=sys.stderr)
            return 1

    # Check the cell is there
    layout = db.Layout()
    layout.read(str(GDS))
    if layout.cell(CELL) is None:
        print(f"error: {GDS} holds no cell {CELL}", file=sys.stderr)
        return 1

    # Draw every level with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(GDS))
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()

    # Save the picture
    view.save_image(str(PICTURE), *SIZE)
    print(f"wrote {PICTURE} from {GDS}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
