# Cell layout from a stick diagram

import dataclasses
import hashlib
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from tech import layers as L
from tech import template as T
from tech.rules import RULES as R

from . import route, spice, stick
from .errors import StickError

DBU = 0.001
CONTACT_TO_GATE = R["Cnt.a"] / 2 + R["Cnt.f"]
HALF_ACTIVE = R["Cnt.a"] / 2 + R["Cnt.c"]
LEFT_CONTACT = HALF_ACTIVE + R["Act.b"] / 2
PCELL_EDGE = 0.34
# A finger narrower than a contact is drawn by the PCell as a dogbone: its diffusion is widened to
# DOGBONE at each contact, and the gate stands this much further from the contact.
DOGBONE = R["Cnt.a"] + 2 * R["Cnt.c"]
DOGBONE_SHIFT = 0.03
LEVELS = {"g0": 0.45, "gl": 1.44, "gh": 3.24, "vss": 0.0, "vdd": T.HEIGHT, "vddl": T.VDDL_STRAP_Y,
          "pl": 0.72, "n": 2.34, "ph": 4.14}
GAPS = {"g0": (None, "pl"), "gl": ("pl", "n"), "gh": ("n", "ph")}
BAND_ALIGN = {"pl": "top", "n": "bottom", "ph": "bottom"}
SPACING = {"Metal1": R["M1.b"], "Metal2": R["Mn.b"], "Metal3": R["Mn.b"], "GatPoly": R["Gat.b"]}
LAYER_OF = {"Metal1": L.METAL1, "Metal2": L.METAL2, "Metal3": L.METAL3, "GatPoly": L.GATPOLY}
EDGE = "~edge"
ROUTED = {"Metal1": "Metal1", "Metal2": "Metal2", "GatPoly": "GatPoly", "Via1": L.VIA1, "Via2": L.VIA2, "Cont": L.CONT}
SOURCES = ["hoplib/layout.py", "hoplib/route.py", "hoplib/stick.py", "hoplib/spice.py", "tech/template.py", "tech/rules.py", "tech/layers.py"]
DROPPED = {L.TEXT, L.METAL1_PIN, (5, 2), (1, 2)}


def um(value):
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return route.rect(x1, y1, x2, y2)


def snap(value):
    return round(round(value / T.GRID) * T.GRID, 3)


@dataclasses.dataclass
class Shape:
    layer: str
    box: db.Box
    net: str
    token: object


@dataclasses.dataclass
class Placed:
    device: spice.Device
    band: str
    gates: list
    bottom: float
    top: float


def pcell_library():
    if db.Library.library_by_name("SG13_dev") is None:
        root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
        if not root.is_dir():
            raise RuntimeError(f"the kit's PCell library is missing: {root}")
        sys.path[:0] = [str(root), str(root / "pycell4klayout-api/source/python")]
        # The kit's loader writes each PCell module to a fixed name in the temporary folder, so two
        # generators that start together would trip over each other: give this one a folder of its own.
        import tempfile
        saved = tempfile.tempdir
        with tempfile.TemporaryDirectory(prefix="hop-pcells-") as folder:
            tempfile.tempdir = folder
            try:
                import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
            finally:
                tempfile.tempdir = saved
    return db.Library.library_by_name("SG13_dev")


def dogbone(device):
    return device.w / device.ng < DOGBONE - 1e-9


def reach(device):
    """Distance from a finger's gate centre to the centre of its contacts, as the PCell draws it."""
    return CONTACT_TO_GATE + DOGBONE_SHIFT * dogbone(device) + device.l / 2


def pcell_extents(kind, width, length, bottom):
    """{layer: (lowest y, highest y)} of an SG13_dev PCell finger whose Activ starts at bottom."""
    pcell_library()
    drawn = db.Layout()
    drawn.dbu = DBU
    drawn.technology_name = "sg13g2"
    top = drawn.create_cell("probe")
    variant = drawn.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{length}u", "ng": "1"})
    top.insert(db.CellInstArray(variant.cell_index(), db.Trans(0, um(bottom))))
    found = {}
    for name, key in (("GatPoly", L.GATPOLY), ("NWell", L.NWELL), ("pSD", L.PSD), ("Activ", L.ACTIV)):
        index = drawn.find_layer(*key)
        if index is None:
            continue
        extent = db.Region(top.begin_shapes_rec(index)).bbox()
        if not extent.empty():
            found[name] = (extent.bottom * DBU, extent.top * DBU)
    return found


class Generator:
    def __init__(self, sheet, schematic, cached=None):
        self.stick, self.schematic = sheet, schematic
        self.cached, self.routes = cached, []
        self.shapes, self.placed, self.cuts, self.pads, self.strips = [], {}, [], [], []
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(sheet.cell)
        self.width = T.width(sheet.sites)

    def fail(self, token, message):
        self.stick.fail(token, message)

    # Check the grid against the schematic
    def read_devices(self):
        sheet, devices = self.stick, self.schematic.devices
        fingers = defaultdict(list)
        for band in stick.BAND_ROWS:
            for index, entry in enumerate(sheet.rows[band]):
                if isinstance(entry, stick.Gate):
                    if entry.device not in devices:
                        self.fail(entry.token, f"device {entry.device} is not in the schematic {self.schematic.path}")
                    fingers[entry.device].append((band, index, entry))
        for name, device in devices.items():
            if name not in fingers:
                raise StickError(sheet.path, 1, 1, f"the schematic's device {name} is not drawn in the stick")
            found = fingers[name]
            bands = {band for band, _, _ in found}
            first = found[0][2].token
            if len(bands) > 1:
                self.fail(first, f"device {name} lies in more than one band")
            band = found[0][0]
            wanted = self.band_for(device)
            if band != wanted:
                self.fail(first, f"device {name} ({device.model}, body {device.body}) belongs in band {wanted}, not {band}")
            if len(found) != device.ng:
                self.fail(first, f"device {name} has {device.ng} fingers in the schematic and {len(found)} in the stick")
            columns = [index for _, index, _ in found]
            if columns != list(range(columns[0], columns[0] + 2 * len(columns), 2)):
                self.fail(first, f"the fingers of {name} are not in consecutive gate columns")
            low, high = T.BANDS[band]
            if device.w / device.ng > round(high - low, 3) + 1e-9:
                self.fail(first, f"a finger of {name} is {device.w / device.ng:.3f} um wide; band {band} holds {round(high - low, 3)} um")
            self.placed[name] = Placed(device, band, found, 0, 0)

    def band_for(self, device):
        if device.kind == "nmos":
            return "n"
        return "pl" if device.body == "VDDL" else "ph"

    def check_contacts(self):
        sheet = self.stick
        for band in stick.BAND_ROWS:
            row = sheet.rows[band]
            for index, entry in enumerate(row):
                if not isinstance(entry, stick.Gate):
                    continue
                device = self.placed[entry.device].device
                for side in (index - 1, index + 1):
                    contact = row[side] if 0 <= side < len(row) else None
                    if contact is None:
                        self.fail(entry.token, f"device {entry.device} needs a contact on both sides in band {band}")
                    net = contact.text.rstrip("*!")
                    if net == "tap":
                        self.fail(contact, f"a tap cannot stand beside the gate of {entry.device}")
                    if net not in (device.drain, device.source):
                        self.fail(contact, f"contact {net} is neither drain ({device.drain}) nor source ({device.source}) of {entry.device}")
                left, right = row[index - 1].text.rstrip("*!"), row[index + 1].text.rstrip("*!")
                if {left, right} != {device.drain, device.source}:
                    self.fail(entry.token, f"device {entry.device} has {left} and {right} beside it; the schematic gives {device.drain} and {device.source}")

    # Place columns
    def column_positions(self):
        sheet, xs = self.stick, []
        reaches = {}
        for index in range(1, sheet.columns, 2):
            found = []
            for band in stick.BAND_ROWS:
                entry = sheet.rows[band][index]
                if isinstance(entry, stick.Gate):
                    found.append(self.placed[entry.device].device)
            if found:
                # The widest reach sets the column; the other fingers have their contacts moved out to it
                reaches[index] = max(reach(device) for device in found)
        x = LEFT_CONTACT
        for index in range(sheet.columns):
            if index % 2 == 0:
                xs.append(snap(x))
            elif index not in reaches:
                xs.append(snap(x + HALF_ACTIVE + R["Act.b"] / 2))
                x += 2 * HALF_ACTIVE + R["Act.b"]
            else:
                xs.append(snap(x + reaches[index]))
                x += 2 * reaches[index]
        right = xs[-1] + LEFT_CONTACT
        # A stick with nothing in it (a filler) takes no room
        occupied = sheet.wires or any(entry is not None and getattr(entry, "text", "") != "."
                                      for row in sheet.rows.values() for entry in row)
        if occupied and right > self.width + 1e-9:
            raise StickError(sheet.path, 1, 1, f"the columns need {right:.3f} um, {(right / T.SITE_WIDTH):.2f} sites; the cell has {sheet.sites} sites ({self.width} um)")
        shift = snap((self.width - right) / 2)
        self.xs = [snap(x + shift) for x in xs]

    def x_of(self, text, token):
        if text.isdigit():
            index = int(text)
            if index >= len(self.xs):
                self.fail(token, f"column {index} is past the last column {len(self.xs) - 1}")
            return self.xs[index]
        if text.startswith("m"):
            return T.m2_track_x(int(text[1:]))
        return float(text[:-1])

    def y_of(self, text, token):
        if text in LEVELS:
            return LEVELS[text]
        if text.startswith("t"):
            track = int(text[1:])
            if not 0 <= track <= T.TRACKS:
                self.fail(token, f"track {track} is outside the row (0 to {T.TRACKS})")
            return T.m1_track_y(track)
        return float(text[:-1])

    # Draw
    def add(self, layer, shape, net, token):
        self.top.shapes(self.layout.layer(*LAYER_OF.get(layer, layer))).insert(shape)
        if layer in SPACING:
            self.shapes.append(Shape(layer, shape, net, token))
        elif layer in (L.CONT, L.VIA1):
            self.cuts.append(("Cont" if layer == L.CONT else "Via1", shape))

    def place_devices(self):
        """Set each device's Activ span in its band from its finger width and alignment."""
        for placed in self.placed.values():
            low, high = T.BANDS[placed.band]
            align = placed.gates[0][2].align or BAND_ALIGN[placed.band]
            finger = max(round(placed.device.w / placed.device.ng, 3), DOGBONE) if dogbone(placed.device) else round(placed.device.w / placed.device.ng, 3)
            if align == "top":
                bottom = high - finger
            elif align == "bottom":
                bottom = low
            else:
                bottom = snap((low + high - finger) / 2)
            placed.bottom, placed.top = round(bottom, 3), round(bottom + finger, 3)

    def draw_devices(self):
        library = pcell_library()
        self.place_devices()
        moves = []
        for name, placed in self.placed.items():
            device, bottom = placed.device, placed.bottom
            finger = round(device.w / device.ng, 3)
            parameters = {"w": f"{finger}u", "l": f"{device.l}u", "ng": "1"}
            variant = self.layout.create_cell(device.kind, "SG13_dev", parameters)
            if variant is None:
                raise RuntimeError(f"the PCell {device.kind} of SG13_dev did not build")
            for _, index, entry in placed.gates:
                x, half = self.xs[index], device.l / 2
                origin = x - PCELL_EDGE - DOGBONE_SHIFT * dogbone(device) - half
                instance = self.top.insert(db.CellInstArray(variant.cell_index(), db.Trans(um(origin), um(bottom))))
                instance.flatten(-1)
                self.shapes.append(Shape("GatPoly", box(x - half, bottom - R["Gat.c"], x + half, placed.top + R["Gat.c"]), device.gate, entry.token))
                for side in (-1, 1):
                    drawn, wanted = x + side * reach(device), self.xs[index + side]
                    if abs(drawn - wanted) > 1e-6:
                        moves.append((drawn, wanted, placed))
        self.move_contacts(moves)

        for layer in list(self.layout.layer_indexes()):
            info = self.layout.get_info(layer)
            if (info.layer, info.datatype) in DROPPED:
                self.top.shapes(layer).clear()


        self.fix_junctions()

        # Redraw each contact strip over its contacts alone, to keep it clear of the rails and gaps
        metal, cut = self.layout.layer(*L.METAL1), self.layout.layer(*L.CONT)
        self.top.shapes(metal).clear()
        contacts = db.Region(self.top.shapes(cut))
        for placed in self.placed.values():
            row = self.stick.rows[placed.band]
            for index in sorted({index + step for _, index, _ in placed.gates for step in (-1, 1)}):
                x = self.xs[index]
                column = contacts & db.Region(box(x - 0.09, placed.bottom, x + 0.09, placed.top))
                if column.is_empty():
                    raise RuntimeError(f"the PCell of {placed.device.name} drew no contact at column {index}")
                extent = column.bbox()
                strip = db.Box(extent.left, extent.bottom - um(R["M1.c1"]), extent.right, extent.top + um(R["M1.c1"]))
                self.add("Metal1", strip, row[index].text.rstrip("*!"), row[index])
                self.strips.append(self.shapes[-1])
        # A contact strip of another net may not come within M1.b of a rail
        for shape in self.shapes:
            if shape.layer != "Metal1" or (shape.box & self.inner()) == shape.box:
                continue
            rail = "VSS" if shape.box.bottom < self.inner().bottom else "VDD"
            if shape.net != rail:
                placed = next(p for p in self.placed.values() if p.bottom - 1e-9 <= shape.box.center().y * DBU <= p.top + 1e-9
                              and any(abs(self.xs[i + s] - shape.box.center().x * DBU) < 0.01 for _, i, _ in p.gates for s in (-1, 1)))
                self.fail(shape.token, f"the contacts of {placed.device.name} come within {R['M1.b']} um of the {rail} rail; "
                                       f"a finger of {placed.device.w / placed.device.ng:.2f} um is too wide for band {placed.band} here")

    def move_contacts(self, moves):
        """Carry a finger's contacts out to its column, where a wider or dogbone finger shares the column."""
        active, cut = self.layout.layer(*L.ACTIV), self.layout.layer(*L.CONT)
        contacts = db.Region(self.top.shapes(cut))
        dropped, added, grown = db.Region(), [], db.Region()
        for drawn, wanted, placed in moves:
            here = contacts & db.Region(box(drawn - 0.09, placed.bottom, drawn + 0.09, placed.top))
            for polygon in here.each():
                middle = polygon.bbox().center().y * DBU
                added.append(box(wanted - 0.08, middle - 0.08, wanted + 0.08, middle + 0.08))
            dropped += here
            span = here.bbox()
            grown.insert(box(min(drawn, wanted) - HALF_ACTIVE, span.bottom * DBU - R["Cnt.c"], max(drawn, wanted) + HALF_ACTIVE, span.top * DBU + R["Cnt.c"]))
        kept = contacts - dropped
        self.top.shapes(cut).clear()
        self.top.shapes(cut).insert(kept)
        for shape in added:
            self.top.shapes(cut).insert(shape)
        self.top.shapes(active).insert(grown)

    def fix_junctions(self):
        """Two devices of unequal width that share a contact: one column of contacts over their common height,
        and the wider diffusion cut back 0.07 um from the other gate (Gat.d)."""
        active, cut = self.layout.layer(*L.ACTIV), self.layout.layer(*L.CONT)
        by_gate = {}
        for placed in self.placed.values():
            for _, index, entry in placed.gates:
                by_gate[(placed.band, index)] = (placed, entry)
        trims, drops, adds = db.Region(), db.Region(), []
        for band in stick.BAND_ROWS:
            for index in range(0, self.stick.columns, 2):
                left, right = by_gate.get((band, index - 1)), by_gate.get((band, index + 1))
                if not left or not right or left[0] is right[0]:
                    continue
                (one, token), (two, _) = left, right
                if (one.bottom, one.top) == (two.bottom, two.top):
                    continue
                low, high = max(one.bottom, two.bottom), min(one.top, two.top)
                if high - low < R["Cnt.a"] + 2 * R["Cnt.c"] - 1e-9:
                    self.fail(token, f"{one.device.name} and {two.device.name} share a contact but overlap by {max(high - low, 0):.2f} um, under {R['Cnt.a'] + 2 * R['Cnt.c']:.2f} um")
                x = self.xs[index]
                drops += db.Region(box(x - 0.09, T.BANDS[band][0], x + 0.09, T.BANDS[band][1]))
                pitch = R["Cnt.a"] + R["Cnt.b"]
                count = int((high - low - 2 * R["Cnt.c"] + R["Cnt.b"]) / pitch + 1e-9)
                first = snap((low + high) / 2 - (count - 1) * pitch / 2)
                adds += [box(x - 0.08, first + n * pitch - 0.08, x + 0.08, first + n * pitch + 0.08) for n in range(count)]
                edge = CONTACT_TO_GATE - R["Gat.d"]
                for placed, toward in ((one, 1), (two, -1)):
                    for y1, y2 in ((placed.bottom, low), (high, placed.top)):
                        if y2 - y1 > 1e-9:
                            start = x + toward * edge
                            trims += db.Region(box(start, y1, start + toward * HALF_ACTIVE, y2))
        if not trims.is_empty():
            kept = db.Region(self.top.shapes(active)) - trims
            self.top.shapes(active).clear()
            self.top.shapes(active).insert(kept)
        if adds:
            contacts = db.Region(self.top.shapes(cut))
            kept = contacts - contacts.interacting(drops)
            kept += contacts.interacting(drops) - drops
            self.top.shapes(cut).clear()
            self.top.shapes(cut).insert(kept)
            for shape in adds:
                self.top.shapes(cut).insert(shape)

    def inner(self):
        return box(-1, T.VSS_RAIL[1] + R["M1.b"], self.width + 1, T.VDD_RAIL[0] - R["M1.b"])

    def device_at(self, band, index):
        entry = self.stick.rows[band][index] if band else None
        return self.placed[entry.device] if isinstance(entry, stick.Gate) else None

    def draw_gaps(self):
        for gap, (below, above) in GAPS.items():
            for index, token in enumerate(self.stick.rows[gap]):
                if token is None or token.text == ".":
                    continue
                lower, upper = self.device_at(below, index), self.device_at(above, index)
                needed = {"|": (True, True), "o": (True, True), "v": (True, False), "^": (False, True),
                          ",": (True, False), "'": (False, True)}[token.text]
                joins = tuple(placed if need else None for placed, need in zip((lower, upper), needed))
                for side, placed, need in zip(("below", "above"), joins, needed):
                    if need and placed is None:
                        self.fail(token, f"'{token.text}' in row {gap} joins a gate {side} it, and column {index} has none there")
                nets = {placed.device.gate for placed in joins if placed}
                if len(nets) > 1:
                    self.fail(token, f"'{token.text}' joins gates on different nets: {', '.join(sorted(nets))}")
                net = nets.pop()
                lengths = {placed.device.l for placed in joins if placed}
                if len(lengths) > 1:
                    self.fail(token, f"'{token.text}' joins gates of lengths {sorted(lengths)}; joined gates need one length")
                x, half, y = self.xs[index], lengths.pop() / 2, LEVELS[gap]
                if joins[0]:
                    self.add("GatPoly", box(x - half, joins[0].top, x + half, y), net, token)
                if joins[1]:
                    self.add("GatPoly", box(x - half, y, x + half, joins[1].bottom), net, token)
                if token.text in "ov^":
                    self.poly_contact(x, y, net, token)
                    if gap == "g0" and net == "VSS":
                        self.add("Metal1", box(x - 0.08, T.VSS_RAIL[1] - 0.1, x + 0.08, y), net, token)

    def poly_contact(self, x, y, net, token):
        pad = R["Cnt.a"] / 2 + R["Cnt.d"]
        self.pads.append((box(x - pad, y - pad, x + pad, y + pad), box(x - 0.08, y - 0.08, x + 0.08, y + 0.08), token))
        self.add("GatPoly", box(x - pad, y - pad, x + pad, y + pad), net, token)
        self.add(L.CONT, box(x - 0.08, y - 0.08, x + 0.08, y + 0.08), net, token)
        self.add("Metal1", box(x - 0.08 - R["M1.c1"], y - 0.08, x + 0.08 + R["M1.c1"], y + 0.08), net, token)

    def draw_supplies(self):
        for band in stick.BAND_ROWS:
            for index, token in enumerate(self.stick.rows[band]):
                if index % 2 or token is None or token.text.endswith("*") or token.text == "tap":
                    continue
                net, x = token.text.rstrip("!"), self.xs[index]
                span = [placed for placed in self.placed.values() if placed.band == band
                        and any(abs(entry - index) == 1 for _, entry, _ in placed.gates)]
                if not span:
                    continue
                bottom, top = min(p.bottom for p in span), max(p.top for p in span)
                if band == "ph" and net == "VDD":
                    self.add("Metal1", box(x - 0.08, bottom, x + 0.08, T.VDD_RAIL[0] + 0.1), net, token)
                elif band == "n" and net == "VSS" and token.text.endswith("!"):
                    self.add("Metal1", box(x - 0.08, T.VSS_RAIL[1] - 0.1, x + 0.08, top), net, token)
                elif band == "pl" and net == "VDDL":
                    y = T.VDDL_STRAP_Y
                    self.add("Metal1", box(x - 0.08, min(bottom, y - 0.145), x + 0.08, max(top, y + 0.145)), net, token)
                    self.stack(x, y, net, token)

    def draw_taps(self):
        self.tapped = set()
        for band in stick.BAND_ROWS:
            for index, token in enumerate(self.stick.rows[band]):
                if index % 2 or token is None or token.text != "tap":
                    continue
                net, x = T.BAND_SUPPLY[band], self.xs[index]
                low, high = T.BANDS[band]
                if band == "n":
                    # Keep the tie's pSD clear of the pSD bands over both wells (pSD.b)
                    low, high = T.PWELL[0] + R["pSD.b"] + R["pSD.c1"], T.PWELL[1] - R["pSD.b"] - R["pSD.c1"]
                elif band == "pl":
                    low = T.VDDL_NWELL[0] + R["pSD.a"] + R["pSD.d"]
                else:
                    high = T.VDD_NWELL[1] - R["pSD.a"] - R["pSD.d"]
                self.add(L.ACTIV, box(x - HALF_ACTIVE, low, x + HALF_ACTIVE, high), net, token)
                pitch = R["Cnt.a"] + R["Cnt.b"]
                count = int((high - low - 2 * R["Cnt.c"] + R["Cnt.b"]) / pitch + 1e-9)
                first = snap((low + high) / 2 - (count - 1) * pitch / 2)
                for n in range(count):
                    y = first + n * pitch
                    self.add(L.CONT, box(x - 0.08, y - 0.08, x + 0.08, y + 0.08), net, token)
                self.add("Metal1", box(x - 0.08, low, x + 0.08, high) & self.inner(), net, token)
                if band == "n":
                    margin = R["pSD.c1"]
                    self.add(L.PSD, box(x - HALF_ACTIVE - margin, low - margin, x + HALF_ACTIVE + margin, high + margin), None, token)
                    self.add("Metal1", box(x - 0.08, T.VSS_RAIL[1] - 0.1, x + 0.08, low + 0.1), net, token)
                elif band == "ph":
                    self.add("Metal1", box(x - 0.08, high - 0.1, x + 0.08, T.VDD_RAIL[0] + 0.1), net, token)
                else:
                    self.stack(x, T.VDDL_STRAP_Y, net, token)
                self.tapped.add(band)

    def stack(self, x, y, net, token):
        """Via1 and Via2 on one spot; the Metal2 between them is drawn long enough for Mn.d."""
        self.via(1, x, y, net, token)
        self.via(2, x, y, net, token)
        half = R["Mn.d"] / R["Mn.a"] / 2 + 0.005
        self.add("Metal2", box(x - R["Mn.a"] / 2, y - half, x + R["Mn.a"] / 2, y + half), net, token)

    def via(self, level, x, y, net, token):
        half = R["V1.a"] / 2
        along, across = half + 0.05, half + (0.01 if level == 1 else 0.005)
        below, above = ("Metal1", "Metal2") if level == 1 else ("Metal2", "Metal3")
        cut = L.VIA1 if level == 1 else L.VIA2
        self.add(cut, box(x - half, y - half, x + half, y + half), net, token)
        lower = box(x - across, y - along, x + across, y + along)
        if below == "Metal2":
            lower = box(x - 0.10, y - along, x + 0.10, y + along)
        self.add(below, lower, net, token)
        upper = box(x - 0.10, y - along, x + 0.10, y + along) if above == "Metal2" else box(x - along, y - 0.10, x + along, y + 0.10)
        self.add(above, upper, net, token)

    def draw_wires(self):
        nets = self.schematic.nets()
        self.pins = []
        first = len(self.shapes)
        for wire in self.stick.wires:
            if wire.net not in nets:
                self.fail(wire.token, f"net {wire.net} is not in the schematic")
            points = [(self.x_of(p.x, p.token), self.y_of(p.y, p.token)) for p in wire.points]
            if wire.kind in ("m1", "m2", "m3", "poly"):
                (x1, y1), (x2, y2) = points
                if abs(x1 - x2) > 1e-9 and abs(y1 - y2) > 1e-9:
                    self.fail(wire.token, f"{wire.kind} wire from ({x1}, {y1}) to ({x2}, {y2}) is neither horizontal nor vertical")
                layer, width = {"m1": ("Metal1", R["M1.a"]), "m2": ("Metal2", R["Mn.a"]), "m3": ("Metal3", R["Mn.a"]),
                                "poly": ("GatPoly", R["Gat.a"])}[wire.kind]
                half = width / 2
                if wire.kind == "poly":
                    shape = box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half) if abs(y1 - y2) < 1e-9 \
                        else box(min(x1, x2) - half, min(y1, y2), max(x1, x2) + half, max(y1, y2))
                else:
                    shape = box(min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)
                self.add(layer, shape, wire.net, wire.token)
            elif wire.kind in ("via1", "via2"):
                (x, y), = points
                self.via(int(wire.kind[-1]), x, y, wire.net, wire.token)
            elif wire.kind == "stack":
                (x, y), = points
                self.stack(x, y, wire.net, wire.token)
            elif points:
                (x, y), = points
                self.pins.append((wire.net, x, y, wire.token))
            else:
                self.pins.append((wire.net, None, None, wire.token))
        self.clear_contacts([shape for shape in self.shapes[first:] if shape.layer == "Metal1"])

    def clear_contacts(self, wires):
        """Drop the contacts of a strip nearest a stick's own Metal1 of another net until the strip keeps M1.b.

        A via pad that the stick places beside a finger would otherwise need a narrower finger; the
        diffusion stays and is contacted over the rest of its height."""
        metal, cut = self.top.shapes(self.layout.layer(*L.METAL1)), self.top.shapes(self.layout.layer(*L.CONT))
        for wire in wires:
            for strip in self.strips:
                if strip.net == wire.net or not route.closer(strip.box, wire.box, R["M1.b"]):
                    continue
                contacts = sorted((shape for shape in cut.each_overlapping(strip.box) if shape.bbox().inside(strip.box)),
                                  key=lambda shape: route.distance(shape.bbox(), wire.box))
                kept = list(contacts)
                while kept and route.closer(self.strip_over(kept), wire.box, R["M1.b"]):
                    kept.pop(0)
                if not kept:
                    self.fail(strip.token, f"no contact of {strip.net} here can keep {R['M1.b']} um from the {wire.net} Metal1 "
                                           f"drawn at line {wire.token.line}")
                for shape in contacts[:len(contacts) - len(kept)]:
                    cut.erase(shape)
                old = next(shape for shape in metal.each_overlapping(strip.box) if shape.box == strip.box)
                strip.box = self.strip_over(kept)
                metal.replace(old, strip.box)

    @staticmethod
    def strip_over(contacts):
        extent = db.Region([shape.bbox() for shape in contacts]).bbox()
        return db.Box(extent.left, extent.bottom - um(R["M1.c1"]), extent.right, extent.top + um(R["M1.c1"]))

    def draw_edges(self):
        """Keep-outs beyond the cell's sides, so that nothing but the rails comes within half a spacing of an edge."""
        for layer in ("Metal1", "Metal2", "GatPoly"):
            half = SPACING[layer] / 2
            for x1, x2 in ((-2, -half), (self.width + half, self.width + 2)):
                self.shapes.append(Shape(layer, box(x1, -1, x2, T.HEIGHT + 1), EDGE, None))
            if layer != "Metal1":
                for y1, y2 in ((-2, -half), (T.HEIGHT + half, T.HEIGHT + 2)):
                    self.shapes.append(Shape(layer, box(-2, y1, self.width + 2, y2), EDGE, None))

    def draw_template(self):
        width, add = self.width, self.add
        add("Metal1", box(0, T.VSS_RAIL[0], width, T.VSS_RAIL[1]), "VSS", None)
        add("Metal1", box(0, T.VDD_RAIL[0], width, T.VDD_RAIL[1]), "VDD", None)
        for low, high in (T.VDDL_NWELL, T.VDD_NWELL):
            add(L.NWELL, box(0, low, width, high), None, None)
        # Over a well that holds an n+ tie keep only a strip along the row edge, which the next row's
        # band meets, so that no two pSD bands touch at a corner alone
        for band, (low, high) in (("pl", T.VDDL_PSD), ("ph", T.VDD_PSD)):
            if band in self.tapped:
                low, high = (low, low + R["pSD.a"]) if band == "pl" else (high - R["pSD.a"], high)
            add(L.PSD, box(0, low, width, high), None, None)
        half = T.VDDL_STRAP_WIDTH / 2
        add("Metal3", box(0, T.VDDL_STRAP_Y - half, width, T.VDDL_STRAP_Y + half), "VDDL", None)
        add(L.PR_BOUNDARY, box(0, 0, width, T.HEIGHT), None, None)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Text(text, db.Trans(um(x), um(y))))

    def draw_labels(self):
        middle = snap(self.width / 2)
        self.label(L.METAL1_LABEL, "VSS", middle, 0.0)
        self.label(L.METAL1_LABEL, "VDD", middle, T.HEIGHT)
        self.label(L.METAL3_LABEL, "VDDL", middle, T.VDDL_STRAP_Y)
        bodies = {placed.device.body for placed in self.placed.values() if placed.device.kind == "pmos"}
        if "VDDL" in bodies:
            self.label(L.NWELL_LABEL, "VDDL", middle, 0.36)
        if "VDD" in bodies:
            self.label(L.NWELL_LABEL, "VDD", middle, 5.0)
        tracks_x = {T.m2_track_x(k) for k in range(self.stick.sites)}
        tracks_y = {T.m1_track_y(k) for k in T.M1_SIGNAL_TRACKS}
        self.pins = [self.place_pin(net, token) if x is None else (net, x, y, token) for net, x, y, token in self.pins]
        for net, x, y, token in self.pins:
            if net not in self.schematic.ports:
                self.fail(token, f"pin {net} is not a port of {self.schematic.name}")
            if round(x, 3) not in tracks_x or round(y, 3) not in tracks_y:
                self.fail(token, f"pin {net} at ({x}, {y}) is not on a crossing of a Metal1 signal track and a Metal2 track")
            self.label(L.METAL1_LABEL, net, x, y)
        signals = [port for port in self.schematic.ports if port not in ("VDD", "VSS", "VDDL")]
        for port in signals:
            if port not in {net for net, *_ in self.pins}:
                raise StickError(self.stick.path, 1, 1, f"port {port} has no pin statement")

    # Route what the stick leaves open
    def route(self):
        """Route without pins first; where a pin then finds no crossing, route again with the pins as terminals.
        A small gate pad that no fill can bring to the least area is then banned, and the cell routed again."""
        self.auto_pins = {net for net, x, y, token in self.pins if x is None}
        self.pinned, self.banned, self.avoid = set(), set(), []
        keys = (L.METAL1, L.METAL2, L.VIA1, L.VIA2, L.CONT, L.GATPOLY)
        mark = len(self.shapes), len(self.cuts), {key: db.Region(self.top.shapes(self.layout.layer(*key))) for key in keys}

        def restore():
            del self.shapes[mark[0]:]
            del self.cuts[mark[1]:]
            for key, region in mark[2].items():
                layer = self.top.shapes(self.layout.layer(*key))
                layer.clear()
                layer.insert(region)

        if self.cached is not None:
            for layer, shape, net in self.cached:
                self.add(ROUTED[layer], shape, net, None)
            self.routes = list(self.cached)
            self.bridge_and_fill()
            return
        for attempt in range(6):
            self.route_once()
            missing = {net for net in self.auto_pins if self.find_crossing(net) is None} - self.pinned
            if missing:
                restore()
                self.pinned |= missing
                continue
            self.bridge_and_fill()
            small = self.small_pieces()
            notches = self.notches()
            if os.environ.get("HOP_ROUTE_TRACE"):
                print(f"attempt {attempt}: {len(small)} small pieces, {len(notches)} notches", [str(p.bbox()) for _, p, _ in small][:4], [str(n) for n in notches][:4])
            if not small and not notches:
                return
            restore()
            self.banned |= {(layer, polygon.bbox()) for layer, polygon, _ in small}
            self.avoid += [(place.x * DBU, place.y * DBU) for place in notches]
        raise StickError(self.stick.path, 1, 1, "after 6 attempts the router found no layout that meets the least metal areas and leaves no notch")

    def bridge_notches(self):
        """Fill a gap or notch that one net leaves under the spacing rule, where no other net is near."""
        actives = db.Region(self.top.shapes(self.layout.layer(*L.ACTIV)))
        for layer in ("Metal1", "Metal2", "GatPoly"):
            rule = um(SPACING[layer])
            nets = defaultdict(db.Region)
            for shape in self.shapes:
                if shape.layer == layer and shape.net and shape.net != EDGE:
                    nets[shape.net].insert(shape.box)
            for net, region in nets.items():
                others = [shape for shape in self.shapes if shape.layer == layer and shape.net != net]
                least = um({"Metal1": R["M1.a"], "Metal2": R["Mn.a"], "GatPoly": R["Gat.a"]}[layer])
                merged = region.merged()
                pairs = list(merged.space_check(rule, False, db.Metrics.Euclidian).each()) + list(merged.width_check(least, False, db.Metrics.Euclidian).each())
                for pair in pairs:
                    fill = pair.bbox()
                    fill = fill.enlarged(max(0, least - fill.width() + 1) // 2, max(0, least - fill.height() + 1) // 2)
                    fill = route.rect(fill.left * DBU, fill.bottom * DBU, fill.right * DBU, fill.top * DBU)
                    if any(route.distance(other.box, fill) < SPACING[layer] - 1e-9 for other in others):
                        continue
                    # A poly fill keeps Gat.d from every diffusion
                    if layer == "GatPoly" and not (actives & db.Region(fill.enlarged(um(R["Gat.d"]) - 1, um(R["Gat.d"]) - 1))).is_empty():
                        continue
                    owner = next((shape for shape in self.shapes if shape.layer == layer and shape.net == net and shape.box.touches(fill)), None)
                    self.add(layer, fill, net, owner.token if owner else None)

    def bridge_and_fill(self):
        for _ in range(3):
            self.bridge_notches()
        self.fill_areas()
        for _ in range(2):
            self.bridge_notches()

    def small_pieces(self):
        found = []
        for layer, rule in (("Metal1", R["M1.d"]), ("Metal2", R["Mn.d"]), ("Metal3", R["Mn.d"])):
            region = db.Region(self.top.shapes(self.layout.layer(*LAYER_OF[layer]))).merged()
            found += [(layer, polygon, rule) for polygon in region.each()
                      if polygon.area() * DBU * DBU < rule - 1e-9 and not self.edge_to_edge(polygon)]
        return found

    def edge_to_edge(self, polygon):
        """A rail or strap piece that runs from one cell edge to the other continues into its neighbours,
        so its area is judged in the row, as the kit's rules judge it."""
        bbox = polygon.bbox()
        return bbox.left <= 0 and bbox.right >= um(self.width)

    def route_once(self):
        board = route.Board()
        wide = um(R["M1.e"] - R["M1.b"])
        for shape in self.shapes:
            if shape.layer in ("Metal1", "Metal2", "GatPoly"):
                # A rail is a wide line, so it keeps M1.e from other nets
                rail = shape.layer == "Metal1" and shape.token is None and shape.box.width() == um(self.width)
                board.add(shape.layer, shape.box.enlarged(0, wide) if rail else shape.box, shape.net)
        for poly in db.Region(self.top.shapes(self.layout.layer(*L.CONT))).each():
            board.add("Cont", poly.bbox(), None)
        for poly in db.Region(self.top.shapes(self.layout.layer(*L.VIA1))).each():
            board.add("Via1", poly.bbox(), None)
        for poly in db.Region(self.top.shapes(self.layout.layer(*L.VIA2))).each():
            board.add("Via2", poly.bbox(), None)
        actives = {}
        for name, placed in self.placed.items():
            first, last = placed.gates[0][1], placed.gates[-1][1]
            actives[name] = board.add("Activ", box(self.xs[first - 1] - HALF_ACTIVE, placed.bottom, self.xs[last + 1] + HALF_ACTIVE, placed.top), None)
        for poly in db.Region(self.top.shapes(self.layout.layer(*L.ACTIV))).each():
            if not any(piece.box.overlaps(poly.bbox()) for piece in actives.values()):
                board.add("Activ", poly.bbox(), None)

        # Group the drawn shapes of each net by what they already touch
        tracer, region, by_layer = self.trace()
        clusters = defaultdict(lambda: defaultdict(list))
        for shape in self.shapes:
            if shape.net in (None, EDGE) or shape.layer not in by_layer:
                continue
            net = tracer.probe_net(by_layer[shape.layer], shape.box.center())
            if net is not None:
                clusters[shape.net][net.cluster_id].append(shape)
        # The grid: every stick column and every Metal2 track
        tracks = [T.m2_track_x(k) for k in range(self.stick.sites)]
        grid = sorted(set(self.xs) | set(tracks))
        fingers = {}
        for name, placed in self.placed.items():
            for _, index, _ in placed.gates:
                x = self.xs[index]
                net = tracer.probe_net(region[L.GATPOLY], db.Point(um(x), um((placed.bottom + placed.top) / 2)))
                fingers.setdefault(net.cluster_id, []).append((grid.index(x), placed.bottom, placed.top, actives[name], placed.device.l))
        terminals = {}
        for net, found in clusters.items():
            items = []
            for cluster, shapes in found.items():
                metal = [(shape.layer, shape.box) for shape in shapes if shape.layer in ("Metal1", "Metal2")]
                if metal:
                    items.append(("metal", metal))
                elif cluster in fingers:
                    items.append(("gate", route.Gate(net, fingers[cluster])))
            if net in self.pinned:
                crossings = [("Metal1", grid.index(x), route.LEVELS.index(T.m1_track_y(j))) for x in tracks for j in T.M1_SIGNAL_TRACKS
                             if T.m1_track_y(j) in route.LEVELS]
                items.append(("pin", crossings))
            if len(items) > 1:
                terminals[net] = items
        router = route.Router(grid, board, dict(sorted(terminals.items())))
        router.banned, router.avoid = self.banned, self.avoid
        router.trace_rounds = bool(os.environ.get("HOP_ROUTE_TRACE"))
        try:
            added = router.run()
        except RuntimeError as error:
            if os.environ.get("HOP_ROUTE_TRACE"):
                for net, placed in getattr(router, "last", {}).items():
                    for _, piece in placed:
                        key = ROUTED[piece.layer]
                        self.top.shapes(self.layout.layer(*LAYER_OF.get(key, key))).insert(piece.box)
                failed = Path(os.environ["HOP_ROUTE_TRACE"])
                if failed.suffix == ".gds":
                    self.layout.write(str(failed))
            raise StickError(self.stick.path, 1, 1, f"the router failed: {error}")
        self.routes = list(added)
        for layer, shape, net in added:
            self.add(ROUTED[layer], shape, net, None)

    def find_crossing(self, net):
        """A crossing of a Metal1 track and a Metal2 track on the net's Metal1, or one that a short stub can reach."""
        crossings = [(T.m2_track_x(k), T.m1_track_y(j)) for k in range(self.stick.sites) for j in T.M1_SIGNAL_TRACKS]
        mine = [shape for shape in self.shapes if shape.layer == "Metal1" and shape.net == net]
        for x, y in crossings:
            if any(shape.box.contains(db.Point(um(x), um(y))) for shape in mine):
                return x, y, None
        others = [shape for shape in self.shapes if shape.layer == "Metal1" and shape.net != net]
        best = None
        for shape in mine:
            for x, y in crossings:
                near_x = min(max(um(x), shape.box.left), shape.box.right) * DBU
                near_y = min(max(um(y), shape.box.bottom), shape.box.top) * DBU
                length = abs(near_x - x) + abs(near_y - y)
                if length > 0.6 or (best and length >= best[0]):
                    continue
                half = R["M1.a"] / 2
                stub = box(min(x, near_x) - half, min(y, near_y) - half, max(x, near_x) + half, max(y, near_y) + half)
                if any(route.distance(other.box, stub) < R["M1.b"] - 1e-9 for other in others):
                    continue
                best = (length, stub, x, y)
        if best is None:
            return None
        _, stub, x, y = best
        return x, y, stub

    def place_pin(self, net, token):
        found = self.find_crossing(net)
        if found is None:
            self.fail(token, f"no Metal1 of {net} reaches a crossing of a Metal1 track and a Metal2 track, and no stub fits")
        x, y, stub = found
        if stub is not None:
            self.add("Metal1", stub, net, token)
            self.bridge_notches()
        return net, x, y, token

    # Check what was drawn
    def check_spacing(self):
        by_layer = defaultdict(list)
        for shape in self.shapes:
            by_layer[shape.layer].append(shape)
        for layer, shapes in by_layer.items():
            for n, one in enumerate(shapes):
                for other in shapes[n + 1:]:
                    if one.net is None or other.net is None or one.net == other.net:
                        continue
                    if EDGE in (one.net, other.net) and any(shape.box.width() >= um(self.width) for shape in (one, other)):
                        continue
                    if route.distance(one.box, other.box) < SPACING[layer] - 1e-9:
                        place = other.token or one.token
                        where = f"({one.box.center().x * DBU:.3f}, {one.box.center().y * DBU:.3f})"
                        there = f"({other.box.center().x * DBU:.3f}, {other.box.center().y * DBU:.3f})"
                        message = f"{layer} of {one.net} at {where} lies closer than {SPACING[layer]} um to {layer} of {other.net} at {there}"
                        if place is None:
                            raise StickError(self.stick.path, 1, 1, message)
                        self.fail(place, message)

    def fill_areas(self):
        """Grow a Metal1 or Metal2 piece that is under its least area, along a side that has room."""
        for layer, rule in (("Metal1", R["M1.d"]), ("Metal2", R["Mn.d"])):
            region = db.Region(self.top.shapes(self.layout.layer(*LAYER_OF[layer]))).merged()
            for polygon in region.each():
                area = polygon.area() * DBU * DBU
                if area >= rule - 1e-9:
                    continue
                inside = [shape for shape in self.shapes if shape.layer == layer and polygon.bbox().contains(shape.box.center())]
                if not inside:
                    continue
                net, edge = inside[0].net, polygon.bbox()
                others = [shape for shape in self.shapes if shape.layer == layer and shape.net != net]
                grown = None
                width = um(R["M1.a"] if layer == "Metal1" else R["Mn.a"])
                middle = edge.center()
                bases = [edge, db.Box(middle.x - width // 2, edge.bottom, middle.x + width // 2, edge.top),
                         db.Box(edge.left, middle.y - width // 2, edge.right, middle.y + width // 2)]
                options = []
                for base in bases:
                    for first in range(0, 41, 2):
                        for second in range(0, 41, 2):
                            low, high = um(0.01 * first), um(0.01 * second)
                            for grow in (db.Box(base.left, base.bottom - low, base.right, base.top + high),
                                         db.Box(base.left - low, base.bottom, base.right + high, base.top)):
                                added = (db.Region(grow) - db.Region(polygon)).area() * DBU * DBU
                                if area + added >= rule - 1e-9:
                                    options.append((added, grow))
                options = [(added, route.rect(grow.left * DBU, grow.bottom * DBU, grow.right * DBU, grow.top * DBU)) for added, grow in options]
                for added, grow in sorted(options, key=lambda item: item[0]):
                    if any(route.distance(other.box, grow) < SPACING[layer] - 1e-9 for other in others):
                        continue
                    if (self.inner() & grow) != grow and layer == "Metal1" and net not in ("VDD", "VSS"):
                        continue
                    grown = grow
                    break
                if grown:
                    self.add(layer, grown, net, inside[0].token)

    def notches(self):
        found = []
        for layer in ("Metal1", "Metal2", "GatPoly"):
            nets = defaultdict(db.Region)
            for shape in self.shapes:
                if shape.layer == layer and shape.net and shape.net != EDGE:
                    nets[shape.net].insert(shape.box)
            least = um({"Metal1": R["M1.a"], "Metal2": R["Mn.a"], "GatPoly": R["Gat.a"]}[layer])
            for region in nets.values():
                merged = region.merged()
                found += [pair.bbox().center() for pair in merged.space_check(um(SPACING[layer]), False, db.Metrics.Euclidian).each()]
                found += [pair.bbox().center() for pair in merged.width_check(least, False, db.Metrics.Euclidian).each()]
        return found

    def check_notches(self):
        for layer in ("Metal1", "Metal2", "GatPoly"):
            nets = defaultdict(list)
            for shape in self.shapes:
                if shape.layer == layer and shape.net and shape.net != EDGE:
                    nets[shape.net].append(shape)
            for net, shapes in nets.items():
                region = db.Region([shape.box for shape in shapes]).merged()
                for pair in region.space_check(um(SPACING[layer]), False, db.Metrics.Euclidian).each():
                    near = next((shape for shape in shapes if shape.token and shape.box.touches(pair.bbox())), None)
                    message = f"{layer} of {net} leaves a gap or notch under {SPACING[layer]} um at {pair.bbox().center().to_dtype(DBU)}"
                    if near is None:
                        raise StickError(self.stick.path, 1, 1, message)
                    self.fail(near.token, message)

    def check_pads(self):
        """A poly contact drawn from the stick keeps Gat.d and Cnt.e from every diffusion."""
        actives = db.Region(self.top.shapes(self.layout.layer(*L.ACTIV)))
        for poly, cut, token in self.pads:
            for shape, rule, name in ((poly, R["Gat.d"], "Gat.d"), (cut, R["Cnt.e"], "Cnt.e")):
                if not (actives & db.Region(shape.enlarged(um(rule) - 1, um(rule) - 1))).is_empty():
                    self.fail(token, f"the poly contact here comes within {rule} um of a diffusion ({name})")

    def check_areas(self):
        for layer, rule in (("Metal1", R["M1.d"]), ("Metal2", R["Mn.d"]), ("Metal3", R["Mn.d"])):
            region = db.Region(self.top.shapes(self.layout.layer(*LAYER_OF[layer]))).merged()
            for polygon in region.each():
                if polygon.area() * DBU * DBU < rule - 1e-9 and not self.edge_to_edge(polygon):
                    inside = [shape for shape in self.shapes if shape.layer == layer and polygon.bbox().contains(shape.box.center()) and shape.token]
                    message = f"{layer} piece at {polygon.bbox().center().to_dtype(DBU)} has {polygon.area() * DBU * DBU:.4f} um2, under {rule} um2"
                    if not inside:
                        raise StickError(self.stick.path, 1, 1, message)
                    self.fail(inside[0].token, message)

    def trace(self):
        tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        region = {key: tracer.make_layer(self.layout.layer(*key), name) for key, name in [
            (L.GATPOLY, "poly"), (L.ACTIV, "active"), (L.CONT, "cont"), (L.METAL1, "m1"), (L.VIA1, "v1"),
            (L.METAL2, "m2"), (L.VIA2, "v2"), (L.METAL3, "m3")]}
        diffusion = region[L.ACTIV] - region[L.GATPOLY]
        tracer.register(diffusion, "diffusion")
        for layer in (region[L.GATPOLY], diffusion, region[L.METAL1], region[L.METAL2], region[L.METAL3]):
            tracer.connect(layer)
        for cut, low, high in [(L.CONT, diffusion, region[L.METAL1]), (L.VIA1, region[L.METAL1], region[L.METAL2]),
                               (L.VIA2, region[L.METAL2], region[L.METAL3])]:
            tracer.connect(region[cut], low)
            tracer.connect(region[cut], high)
        tracer.connect(region[L.CONT], region[L.GATPOLY])
        tracer.extract_netlist()
        by_layer = {"Metal1": region[L.METAL1], "Metal2": region[L.METAL2], "Metal3": region[L.METAL3], "GatPoly": region[L.GATPOLY]}
        return tracer, region, by_layer

    def check_connections(self):
        tracer, region, by_layer = self.trace()
        owners, pieces = {}, defaultdict(set)
        by_layer = {"Metal1": region[L.METAL1], "Metal2": region[L.METAL2], "Metal3": region[L.METAL3], "GatPoly": region[L.GATPOLY]}
        for shape in self.shapes:
            if shape.net in (None, EDGE):
                continue
            net = tracer.probe_net(by_layer[shape.layer], shape.box.center())
            if net is None:
                continue
            key = net.cluster_id
            pieces[shape.net].add(key)
            if owners.setdefault(key, shape).net != shape.net:
                first = owners[key]
                self.fail(shape.token or first.token or stick.Token("", 1, 1),
                          f"nets {first.net} and {shape.net} are shorted")
        for net, found in pieces.items():
            if len(found) > 1:
                token = next(shape.token for shape in self.shapes if shape.net == net and shape.token)
                self.fail(token, f"net {net} is open: it is drawn in {len(found)} unconnected pieces")
        for net, x, y, token in self.pins:
            found = tracer.probe_net(region[L.METAL1], db.Point(um(x), um(y)))
            if found is None or found.cluster_id not in pieces.get(net, set()):
                self.fail(token, f"pin {net} at ({x}, {y}) does not lie on Metal1 of net {net}")

    def build(self):
        self.read_devices()
        self.check_contacts()
        self.column_positions()
        self.draw_devices()
        self.draw_gaps()
        self.draw_supplies()
        self.draw_taps()
        self.draw_wires()
        self.draw_template()
        self.draw_edges()
        self.route()
        self.draw_labels()
        self.check_pads()
        self.check_spacing()
        self.check_notches()
        self.check_areas()
        self.check_connections()
        return self.layout


def inputs_digest(stick_path, schematic_path):
    """A digest of everything a cell's routes follow from: its stick, its netlist and the generator."""
    root = Path(__file__).resolve().parents[1]
    digest = hashlib.sha256()
    for path in [Path(stick_path), Path(schematic_path), *(root / name for name in SOURCES)]:
        digest.update(path.read_bytes())
    return digest.hexdigest()


def read_routes(path, digest):
    """The committed routes of a cell, or None where they were made from other inputs."""
    path = Path(path)
    if not path.is_file():
        return None
    lines = path.read_text().splitlines()
    found = [line.split()[-1] for line in lines if line.startswith("# inputs ")]
    if len(found) != 1:
        raise StickError(path, 1, 1, "the routes file has no '# inputs' line")
    if found[0] != digest:
        return None
    shapes = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 6 or words[0] not in ROUTED or not all(re.fullmatch(r"-?\d+", word) for word in words[2:]):
            raise StickError(path, number, 1, f"cannot read the route '{line.strip()}'")
        shapes.append((words[0], db.Box(*map(int, words[2:])), words[1]))
    return shapes


def write_routes(path, cell, digest, routes):
    lines = [f"# {cell} routes: generated by hoplib/layout.py (its in-cell router), do not edit",
             f"# inputs {digest}"]
    lines += [f"{layer} {net} {shape.left} {shape.bottom} {shape.right} {shape.top}" for layer, shape, net in routes]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def generate(stick_path, schematic_path, gds_path, routes=None, routes_out=None):
    sheet = stick.read(stick_path)
    schematic = spice.read(schematic_path, sheet.cell)
    digest = inputs_digest(stick_path, schematic_path)
    cached = read_routes(routes, digest) if routes else None
    if routes and cached is None:
        print(f"{sheet.cell}: the routes in {routes} were made from other inputs, so the cell is routed again")
    generator = Generator(sheet, schematic, cached)
    layout = generator.build()
    Path(gds_path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    if routes_out:
        write_routes(routes_out, sheet.cell, digest, generator.routes)
    return layout


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Draw a cell from its stick diagram")
    parser.add_argument("stick")
    parser.add_argument("schematic")
    parser.add_argument("gds")
    parser.add_argument("--routes", help="committed routes to use where they match the inputs")
    parser.add_argument("--write-routes", help="write the routes used here")
    args = parser.parse_args(argv)
    try:
        generate(args.stick, args.schematic, args.gds, args.routes, args.write_routes)
    except StickError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
