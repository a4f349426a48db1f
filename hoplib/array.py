# Abutment array of the hop library

import dataclasses
import re
import sys
from pathlib import Path

import klayout.db as db

from tech import layers as L
from tech import template as T

from . import spice
from .errors import StickError

NAME = "hop_array"
TAP = "hop_tap"
SUPPLIES = ("VDD", "VDDL", "VSS")
DBU = 0.001
SITE = round(T.SITE_WIDTH / DBU)
HEIGHT = round(T.HEIGHT / DBU)
# Tap centres lie at most this far apart, so every device is within 18 um of a tie and
# within the 20 um of the kit's latch-up rules (LU.a, LU.b).
TAP_SPACING = round(36.0 / DBU)
CELL_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class ArrayError(Exception):
    def __init__(self, path, line, message):
        self.path, self.line = path, line
        where = f"{path}:{line}" if line else f"{path}"
        super().__init__(f"{where}: {message}")


@dataclasses.dataclass
class Cell:
    name: str
    line: int
    sites: int
    ports: list


@dataclasses.dataclass
class Placed:
    name: str
    site: int
    sites: int

    @property
    def centre(self):
        return self.site * SITE + self.sites * SITE / 2


def read_list(path, library):
    """Names in the cell list, each with its line number."""
    path = Path(path)
    if not path.is_file():
        raise ArrayError(path, 0, "the cell list is missing")
    names, seen = [], {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("#", 1)[0].strip()
        if not text:
            continue
        if not CELL_NAME.fullmatch(text):
            raise ArrayError(path, number, f"cannot read '{text}' as one cell name")
        if text == TAP:
            raise ArrayError(path, number, f"{TAP} is placed by the generator and must not be listed")
        if text not in library:
            raise ArrayError(path, number, f"{text} is not a row cell of the library ({', '.join(library)})")
        if text in seen:
            raise ArrayError(path, number, f"{text} is listed twice (first on line {seen[text]})")
        seen[text] = number
        names.append((text, number))
    if not names:
        raise ArrayError(path, 0, "the cell list names no cell")
    return names


def outline(gds_path, name, path, line):
    """The width in sites of a drawn cell, from its prBoundary, checked against the row template."""
    if not Path(gds_path).is_file():
        raise ArrayError(path, line, f"{name} has no layout {gds_path}")
    drawn = db.Layout()
    try:
        drawn.read(str(gds_path))
    except RuntimeError as error:
        raise ArrayError(path, line, f"the layout of {name} cannot be read ({error})") from None
    cell = drawn.cell(name)
    if cell is None:
        raise ArrayError(path, line, f"{gds_path} holds no cell {name}")
    layer = drawn.find_layer(*L.PR_BOUNDARY)
    if layer is None or cell.shapes(layer).is_empty():
        raise ArrayError(path, line, f"{name} has no prBoundary in {gds_path}")
    scale = drawn.dbu / DBU
    bounds = db.Region(cell.shapes(layer)).bbox().transformed(db.ICplxTrans(scale))
    if bounds.left != 0 or bounds.bottom != 0:
        raise ArrayError(path, line, f"the prBoundary of {name} does not start at the origin")
    if bounds.height() != HEIGHT:
        raise ArrayError(path, line, f"{name} is {bounds.height() * DBU:.3f} um high, not the row height {T.HEIGHT:.2f} um")
    if bounds.width() % SITE:
        raise ArrayError(path, line, f"{name} is {bounds.width() * DBU:.3f} um wide, "
                                     f"{bounds.width() / SITE:.3f} sites, not a whole number of sites")
    return bounds.width() // SITE


def read_cell(name, line, list_path, gds_dir, spice_dir):
    netlist = Path(spice_dir) / f"{name}.spice"
    if not netlist.is_file():
        raise ArrayError(list_path, line, f"{name} has no schematic {netlist}")
    try:
        ports = spice.read(netlist, name).ports
    except StickError as error:
        raise ArrayError(list_path, line, f"the schematic of {name} cannot be read ({error})") from None
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise ArrayError(list_path, line, f"the schematic of {name} has no port {', '.join(missing)}")
    sites = outline(Path(gds_dir) / f"{name}.gds", name, list_path, line)
    return Cell(name, line, sites, ports)


def fits(cell, tap_sites):
    return (cell.sites + tap_sites) * SITE <= TAP_SPACING


def place_row(cells, tap_sites):
    """Places a row from left to right, with a tap before every cell that would leave the last tap too far.

    build() has refused every cell that does not fit between two taps."""
    row = [Placed(TAP, 0, tap_sites)]
    last_tap, site = row[0].centre, tap_sites
    for cell in cells:
        # Insert a tap where the next one would come too late
        if (site + cell.sites + tap_sites / 2) * SITE - last_tap > TAP_SPACING:
            row.append(Placed(TAP, site, tap_sites))
            last_tap, site = row[-1].centre, site + tap_sites
        row.append(Placed(cell.name, site, cell.sites))
        site += cell.sites
    row.append(Placed(TAP, site, tap_sites))
    return row


def tap_spacings(row):
    """Distance between the centres of each pair of neighbouring taps, in um."""
    centres = [placed.centre for placed in row if placed.name == TAP]
    return [round((right - left) * DBU, 3) for left, right in zip(centres, centres[1:])]


def plan(cells, tap_sites):
    """The two rows: the list in order in the lower row, and reversed in the upper one."""
    return {"lower": place_row(cells, tap_sites), "upper": place_row(cells[::-1], tap_sites)}


def row_sites(row):
    return row[-1].site + row[-1].sites


def write_layout(rows, gds_dir, gds_path):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(NAME)

    # Copy each drawn cell in as a subcell
    copied = {}
    for name in sorted({placed.name for row in rows.values() for placed in row}):
        source = db.Layout()
        source.read(str(Path(gds_dir) / f"{name}.gds"))
        copied[name] = layout.create_cell(name)
        copied[name].copy_tree(source.cell(name))

    # Place the lower row mirrored so that both rows share the VSS rail and the VDDL NWell
    for row_name, placements in rows.items():
        for placed in placements:
            x = placed.site * SITE
            trans = db.Trans(0, True, x, HEIGHT) if row_name == "lower" else db.Trans(0, False, x, HEIGHT)
            top.insert(db.CellInstArray(copied[placed.name].cell_index(), trans))

    # Draw the prBoundary of both rows
    width = max(row_sites(row) for row in rows.values()) * SITE
    top.shapes(layout.layer(*L.PR_BOUNDARY)).insert(db.Box(0, 0, width, 2 * HEIGHT))

    # Label every rail and strap over the first tap
    strap = round(T.VDDL_STRAP_Y / DBU)
    x = rows["lower"][0].sites * SITE // 2
    labels = [(L.METAL1_LABEL, "VDD", 0), (L.METAL1_LABEL, "VSS", HEIGHT), (L.METAL1_LABEL, "VDD", 2 * HEIGHT),
              (L.METAL3_LABEL, "VDDL", HEIGHT - strap), (L.METAL3_LABEL, "VDDL", HEIGHT + strap)]
    for key, text, y in labels:
        top.shapes(layout.layer(*key)).insert(db.Text(text, db.Trans(x, y)))

    Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    return layout


def netlist_text(rows, cells, list_path):
    ports = {cell.name: cell.ports for cell in cells}
    lines = [f"* {NAME}: generated by hoplib/array.py from {list_path}, do not edit",
             "*.PININFO " + " ".join(f"{supply}:B" for supply in SUPPLIES),
             f".subckt {NAME} {' '.join(SUPPLIES)}"]

    # Give every signal pin a net of its own
    for row_name, placements in rows.items():
        for index, placed in enumerate(placements):
            instance = f"{row_name}_{index}"
            nets = [port if port in SUPPLIES else f"{instance}_{port}" for port in ports[placed.name]]
            lines.append(f"X{instance} {' '.join(nets)} {placed.name}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def build(list_path, library, gds_dir, spice_dir, gds_path, spice_path):
    names = read_list(list_path, library)
    if TAP not in library:
        raise ArrayError(list_path, 0, f"the library has no {TAP}")
    cells = [read_cell(name, line, list_path, gds_dir, spice_dir) for name, line in names]
    tap = read_cell(TAP, 0, list_path, gds_dir, spice_dir)
    ports_of_tap = [port for port in tap.ports if port not in SUPPLIES]
    if ports_of_tap:
        raise ArrayError(list_path, 0, f"{TAP} has signal ports {', '.join(ports_of_tap)}")
    for cell in cells:
        if not fits(cell, tap.sites):
            raise ArrayError(list_path, cell.line, f"{cell.name} is {cell.sites} sites wide and does not fit between "
                                                   f"two taps {TAP_SPACING * DBU:.1f} um apart")
    rows = plan(cells, tap.sites)
    write_layout(rows, gds_dir, gds_path)
    Path(spice_path).parent.mkdir(parents=True, exist_ok=True)
    Path(spice_path).write_text(netlist_text(rows, [*cells, tap], Path(list_path).as_posix()))
    return rows


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Write the abutment array's layout and schematic from its cell list")
    parser.add_argument("list", help="cell list, one row cell a line")
    parser.add_argument("--library", required=True, help="the library's row cells, separated by spaces")
    parser.add_argument("--gds-dir", default="build/gds")
    parser.add_argument("--spice-dir", default="build/views/spice")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--spice", required=True)
    args = parser.parse_args(argv)
    try:
        rows = build(args.list, args.library.split(), args.gds_dir, args.spice_dir, args.gds, args.spice)
    except ArrayError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for row_name, row in rows.items():
        spacings = tap_spacings(row)
        taps = sum(placed.name == TAP for placed in row)
        print(f"{row_name} row: {row_sites(row)} sites ({row_sites(row) * SITE * DBU:.2f} um), {taps} taps, "
              f"largest tap spacing {max(spacings):.2f} um")
    print(f"wrote {args.gds} and {args.spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
