# LEF abstracts from the drawn cells

import re
import sys
from pathlib import Path

import klayout.db as db

from tech import layers as L
from tech import template as T

SUPPLIES = {"VDD": "POWER", "VDDL": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
CLASSES = {"tap": "CORE WELLTAP", "fill": "CORE SPACER", "tiehi": "CORE TIEHIGH", "tielo": "CORE TIELOW",
           "block": "BLOCK"}
METALS = [("Metal1", L.METAL1), ("Metal2", L.METAL2), ("Metal3", L.METAL3)]


class LefError(Exception):
    pass


def pin_directions(spice_path, cell):
    """{port: LEF direction} from the netlist's .subckt line and its *.PININFO comment."""
    text = Path(spice_path).read_text()
    header = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not header:
        raise LefError(f"{spice_path}: no subcircuit {cell}")
    ports = header.group(1).split()
    given = {}
    for line in re.findall(r"^\*\.PININFO\s+(.*)$", text, re.M):
        for word in line.split():
            name, _, kind = word.partition(":")
            if kind not in DIRECTIONS:
                raise LefError(f"{spice_path}: pin direction '{word}' is not NAME:I, NAME:O or NAME:B")
            given[name] = DIRECTIONS[kind]
    directions = {}
    for port in ports:
        if port in SUPPLIES:
            directions[port] = "INOUT"
        elif port in given:
            directions[port] = given[port]
        else:
            raise LefError(f"{spice_path}: port {port} has no direction in a *.PININFO line")
    return directions


def rectangles(region):
    found = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            found.append(piece.bbox())
    return sorted(found, key=lambda b: (b.bottom, b.left, b.top, b.right))


def trace(layout, top):
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = {name: tracer.make_layer(layout.layer(*key), name) for name, key in METALS}
    cuts = [tracer.make_layer(layout.layer(*key), name) for name, key in (("Via1", L.VIA1), ("Via2", L.VIA2))]
    for region in metals.values():
        tracer.connect(region)
    for cut, (low, high) in zip(cuts, [("Metal1", "Metal2"), ("Metal2", "Metal3")]):
        tracer.connect(cut, metals[low])
        tracer.connect(cut, metals[high])
    tracer.extract_netlist()
    return tracer, metals


def abstract(gds_path, spice_path, cell, kind="core"):
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.cell(cell)
    if top is None:
        raise LefError(f"{gds_path}: no cell {cell}")
    top.flatten(True)
    boundary = layout.find_layer(*L.PR_BOUNDARY)
    if boundary is None or top.shapes(boundary).is_empty():
        raise LefError(f"{gds_path}: {cell} has no prBoundary ({L.PR_BOUNDARY[0]}/{L.PR_BOUNDARY[1]})")
    outline = db.Region(top.shapes(boundary)).bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(f"{gds_path}: the prBoundary of {cell} does not start at the origin")
    directions = pin_directions(spice_path, cell)
    tracer, metals = trace(layout, top)

    # Find each port's nets from its labels; a block's supplies may come in unjoined pieces
    nets = {}
    for name, key in METALS:
        label_layer = layout.find_layer(*L.LABELS[name])
        if label_layer is None:
            continue
        for shape in top.shapes(label_layer).each():
            if not shape.is_text():
                continue
            text = shape.text.string
            if text not in directions:
                continue
            net = tracer.probe_net(metals[name], shape.text.trans.disp)
            if net is None:
                raise LefError(f"{gds_path}: label {text} at {shape.text.trans.disp} lies on no {name}")
            pieces = nets.setdefault(text, [])
            if net.cluster_id not in pieces:
                pieces.append(net.cluster_id)
    missing = [port for port in directions if port not in nets]
    if missing:
        raise LefError(f"{gds_path}: no label for {', '.join(missing)}")
    owners = {}
    for port, pieces in nets.items():
        if len(pieces) > 1 and not (kind == "block" and port in SUPPLIES):
            raise LefError(f"{gds_path}: the labels of {port} lie on unconnected metal")
        for cluster in pieces:
            if cluster in owners:
                raise LefError(f"{gds_path}: ports {owners[cluster]} and {port} are shorted")
            owners[cluster] = port

    # Sort the metal into pins and obstructions
    by_cluster = {net.cluster_id: net for circuit in tracer.netlist().each_circuit() for net in circuit.each_net()}
    pins = {port: {} for port in directions}
    obstructions = {}
    for name, _ in METALS:
        rest = metals[name].dup()
        for port, pieces in nets.items():
            shapes = db.Region()
            for cluster in pieces:
                shapes += tracer.shapes_of_net(by_cluster[cluster], metals[name], True)
            if not shapes.is_empty():
                pins[port][name] = rectangles(shapes)
                rest -= shapes
        if not rest.is_empty():
            obstructions[name] = rectangles(rest)
    return {"cell": cell, "size": (outline.width(), outline.height()), "pins": pins,
            "directions": directions, "obstructions": obstructions, "class": CLASSES.get(kind, "CORE")}


def number(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def format_lef(macro, generator):
    width, height = macro["size"]
    cell = macro["cell"]
    lines = [f"# {cell}: generated by {generator} from its GDS, do not edit",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell}", f"  CLASS {macro['class']} ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell} 0 0 ;",
             f"  SIZE {number(width)} BY {number(height)} ;", "  SYMMETRY X Y ;"]
    row = macro["class"] != "BLOCK"
    if row:
        lines.append(f"  SITE {T.SITE_NAME} ;")
    for port, direction in macro["directions"].items():
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {SUPPLIES.get(port, 'SIGNAL')} ;"]
        if row and port in ("VDD", "VSS"):
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer, boxes in macro["pins"][port].items():
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        RECT {number(b.left)} {number(b.bottom)} {number(b.right)} {number(b.top)} ;" for b in boxes]
        lines += ["    END", f"  END {port}"]
    if macro["obstructions"]:
        lines.append("  OBS")
        for layer, boxes in macro["obstructions"].items():
            lines.append(f"    LAYER {layer} ;")
            lines += [f"      RECT {number(b.left)} {number(b.bottom)} {number(b.right)} {number(b.top)} ;" for b in boxes]
        lines.append("  END")
    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def site_lef(generator):
    return "\n".join([f"# {T.SITE_NAME}: generated by {generator} from the row template, do not edit",
                      "VERSION 5.8 ;", "", f"SITE {T.SITE_NAME}", "  CLASS CORE ;", "  SYMMETRY Y ;",
                      f"  SIZE {T.SITE_WIDTH:.2f} BY {T.HEIGHT:.2f} ;", f"END {T.SITE_NAME}", "", "END LIBRARY", ""])


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Write the LEF abstract of a drawn cell, or the site LEF")
    parser.add_argument("--site", help="write the site LEF to this path")
    parser.add_argument("--cell")
    parser.add_argument("--gds")
    parser.add_argument("--spice")
    parser.add_argument("--kind", default="core", choices=["core", *CLASSES])
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    if args.site:
        Path(args.site).write_text(site_lef("hoplib/lef.py"))
        print(f"wrote {args.site}")
        return 0
    try:
        macro = abstract(args.gds, args.spice, args.cell, args.kind)
    except (LefError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(format_lef(macro, "hoplib/lef.py"))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
