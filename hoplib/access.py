# Via1 landings on a pin of a cell's LEF

import re
import sys
from pathlib import Path

from tech import template as T
from tech.rules import RULES as R

GRID = 0.005
# Via1 cut and its Metal1 pad as the kit's router places them (0.29 by 0.21 um, either way round)
PADS = ((0.145, 0.105), (0.105, 0.145))
TRACK_HALF = R["Mn.a"] / 2
EDGE_MARGIN = R["M1.b"] / 2
RECT = re.compile(r"RECT\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s*;$")


class AccessError(Exception):
    pass


def read_macro(path, cell):
    """Size, pins and obstructions of one MACRO: {"size": (w, h), "pins": {pin: {layer: [rects]}}, "obstructions": {layer: [rects]}}."""
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"{path}: LEF of {cell} is missing")
    macro, owner, layer = None, None, None
    for number, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro = {"size": None, "pins": {}, "obstructions": {}} if words[1:] == [cell] else None
            continue
        if macro is None:
            continue
        where = f"{path}:{number}"
        if words[0] == "END" and words[1:] == [cell]:
            break
        if words[0] == "SIZE":
            found = re.fullmatch(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", line)
            if not found:
                raise AccessError(f"{where}: cannot read the SIZE of {cell} from '{line}'")
            macro["size"] = (float(found[1]), float(found[2]))
        elif words[0] == "PIN":
            owner = macro["pins"].setdefault(words[1], {})
        elif words[0] == "OBS":
            owner = macro["obstructions"]
        elif words[0] == "LAYER" and owner is not None:
            layer = owner.setdefault(words[1].rstrip(";"), [])
        elif words[0] == "RECT":
            found = RECT.fullmatch(line)
            if not found or layer is None:
                raise AccessError(f"{where}: cannot read '{line}'")
            left, bottom, right, top = map(float, found.groups())
            if left >= right or bottom >= top:
                raise AccessError(f"{where}: the rectangle '{line}' is empty")
            layer.append((left, bottom, right, top))
        elif words[0] in ("POLYGON", "PATH", "VIA"):
            raise AccessError(f"{where}: only RECT shapes are read, not '{line}'")
        elif words[0] == "END" and len(words) == 2 and words[1] in macro["pins"]:
            owner, layer = None, None
        elif words[0] == "END" and len(words) == 1:
            layer = None
    else:
        if macro is None:
            raise AccessError(f"{path} holds no MACRO {cell}")
        raise AccessError(f"{path}: MACRO {cell} has no END line")
    if macro["size"] is None:
        raise AccessError(f"{path}: MACRO {cell} has no SIZE")
    return macro


def gap(one, other):
    """Euclidean distance between two rectangles, 0 where they touch or overlap."""
    dx = max(other[0] - one[2], one[0] - other[2], 0.0)
    dy = max(other[1] - one[3], one[1] - other[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def inside(point, rects):
    x, y = point
    return any(left <= x <= right and bottom <= y <= top for left, bottom, right, top in rects)


def foreign(macro, pin, layer):
    """Every rectangle on a layer that is not the pin's own: other pins and obstructions."""
    shapes = list(macro["obstructions"].get(layer, []))
    for name, layers in macro["pins"].items():
        if name != pin:
            shapes += layers.get(layer, [])
    return shapes


def escapes(macro, pin, x, y):
    """A Via1 at (x, y) escapes where a Metal2 wire on its track, from the via to the top or the bottom
    edge of the cell, keeps Mn.b from every other Metal2 of the cell."""
    others = foreign(macro, pin, "Metal2")
    height = macro["size"][1]
    for low, high in ((y - PADS[1][1], height), (0.0, y + PADS[1][1])):
        wire = (x - TRACK_HALF, low, x + TRACK_HALF, high)
        if all(gap(wire, shape) >= R["Mn.b"] - 1e-9 for shape in others):
            return True
    return False


def landing(macro, pin, x):
    """The lowest y at which a Via1 on the Metal2 track x lands on the pin's Metal1, its pad keeps M1.b
    from other Metal1, and Metal2 can leave it along the track."""
    metal = macro["pins"][pin].get("Metal1", [])
    others = foreign(macro, pin, "Metal1")
    width = macro["size"][0]
    spans = [(bottom, top) for left, bottom, right, top in metal if left <= x <= right]
    for y in sorted({round(bottom + GRID * step, 3) for bottom, top in spans for step in range(int(round((top - bottom) / GRID)) + 1)}):
        if not inside((x, y), metal) or not escapes(macro, pin, x, y):
            continue
        for half_x, half_y in PADS:
            pad = (x - half_x, y - half_y, x + half_x, y + half_y)
            if pad[0] < EDGE_MARGIN - 1e-9 or pad[2] > width - EDGE_MARGIN + 1e-9:
                continue
            if all(gap(pad, shape) >= R["M1.b"] - 1e-9 for shape in others):
                return y
    return None


def landings(macro, pin):
    """{track x: lowest y} of every Metal2 track on which a Via1 lands on the pin with a way out on Metal2."""
    if pin not in macro["pins"]:
        raise AccessError(f"the macro has no pin {pin}")
    if not macro["pins"][pin].get("Metal1"):
        raise AccessError(f"pin {pin} has no Metal1")
    found = {}
    count = int((macro["size"][0] - T.M2_OFFSET) / T.M2_PITCH + 1e-9) + 1
    for index in range(count):
        x = T.m2_track_x(index)
        y = landing(macro, pin, x)
        if y is not None:
            found[x] = y
    return found


def main(argv):
    if len(argv) != 4:
        print("usage: python -m hoplib.access LEF CELL PIN", file=sys.stderr)
        return 2
    try:
        found = landings(read_macro(argv[1], argv[2]), argv[3])
    except AccessError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for x, y in found.items():
        print(f"{argv[2]} {argv[3]}: Via1 lands at ({x:.3f}, {y:.3f}) with a way out on Metal2")
    print(f"{argv[2]} {argv[3]}: Via1 lands on {len(found)} Metal2 tracks with a way out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
