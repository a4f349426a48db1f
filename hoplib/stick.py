# Stick diagram reader

import dataclasses
import re
from pathlib import Path

from .errors import StickError

BAND_ROWS = ("pl", "n", "ph")
GAP_ROWS = ("g0", "gl", "gh")
ROWS = BAND_ROWS + GAP_ROWS
GAP_TOKENS = {".", "|", "o", "v", "^", ",", "'"}
ALIGN = {"^": "top", "_": "bottom", "=": "centre"}
WIRES = {"m1": 2, "m2": 2, "m3": 2, "poly": 2, "via1": 1, "via2": 1, "stack": 1, "pin": 1}
LEVEL_NAMES = {"g0", "gl", "gh", "vss", "vdd", "vddl", "pl", "n", "ph"}
NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")


@dataclasses.dataclass
class Token:
    text: str
    line: int
    column: int


@dataclasses.dataclass
class Point:
    x: str
    y: str
    token: Token


@dataclasses.dataclass
class Wire:
    kind: str
    net: str
    points: list
    token: Token


@dataclasses.dataclass
class Gate:
    device: str
    align: str
    token: Token


@dataclasses.dataclass
class Stick:
    path: Path
    cell: str
    sites: int
    columns: int
    rows: dict
    wires: list

    def fail(self, token, message):
        raise StickError(self.path, token.line, token.column, message)


def tokens_of(text, line):
    return [Token(match.group(), line, match.start() + 1) for match in re.finditer(r"\S+", text)]


def point(path, token):
    parts = token.text.split(":")
    if len(parts) != 2 or not all(parts):
        raise StickError(path, token.line, token.column, f"point '{token.text}' is not COLUMN:LEVEL")
    x, y = parts
    if not (re.fullmatch(r"\d+|m\d+|-?[0-9.]+u", x)):
        raise StickError(path, token.line, token.column, f"column '{x}' is not a column index, an M2 track (m3) or a position (1.20u)")
    if not (y in LEVEL_NAMES or re.fullmatch(r"t\d+|-?[0-9.]+u", y)):
        raise StickError(path, token.line, token.column, f"level '{y}' is not a track (t4), a level ({', '.join(sorted(LEVEL_NAMES))}) or a position (2.10u)")
    return Point(x, y, token)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise StickError(path, 0, 0, "stick file is missing")
    cell, sites, rows, wires = None, None, {}, []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        text = text.split("#", 1)[0]
        words = tokens_of(text, number)
        if not words:
            continue
        head = words[0]
        if head.text == "cell":
            if len(words) != 2 or not NAME.match(words[1].text):
                raise StickError(path, number, head.column, "expected 'cell NAME'")
            cell = words[1].text
        elif head.text == "sites":
            if len(words) != 2 or not words[1].text.isdigit() or int(words[1].text) < 1:
                raise StickError(path, number, head.column, "expected 'sites N' with N a whole number of sites")
            sites = int(words[1].text)
        elif head.text in ROWS:
            if head.text in rows:
                raise StickError(path, number, head.column, f"row {head.text} is given twice")
            rows[head.text] = words[1:]
        elif head.text in WIRES:
            want = WIRES[head.text]
            if head.text == "pin" and len(words) == 2:
                want = 0
            if len(words) != 2 + want:
                raise StickError(path, number, head.column, f"expected '{head.text} NET' and {want} point{'s' * (want > 1)}")
            if not NAME.match(words[1].text):
                raise StickError(path, number, words[1].column, f"'{words[1].text}' is not a net name")
            wires.append(Wire(head.text, words[1].text, [point(path, word) for word in words[2:]], head))
        else:
            raise StickError(path, number, head.column, f"unknown keyword '{head.text}'")

    if cell is None:
        raise StickError(path, 1, 1, "no 'cell NAME' line")
    if sites is None:
        raise StickError(path, 1, 1, "no 'sites N' line")
    if not any(name in rows for name in BAND_ROWS):
        raise StickError(path, 1, 1, "no band row (pl, n or ph)")
    columns = max(len(row) for row in rows.values())
    for name, row in rows.items():
        if len(row) != columns:
            place = row[-1] if row else Token(name, 0, 1)
            raise StickError(path, place.line, place.column, f"row {name} has {len(row)} columns where the widest row has {columns}")
    if columns % 2 == 0:
        raise StickError(path, 1, 1, f"the grid has {columns} columns; it must start and end on a contact column, so the count is odd")

    parsed = {}
    for name, row in rows.items():
        cells = []
        for index, token in enumerate(row):
            gate_column = index % 2 == 1
            if name in GAP_ROWS:
                if token.text not in GAP_TOKENS or (not gate_column and token.text != "."):
                    raise StickError(path, token.line, token.column, f"'{token.text}' cannot stand in gap row {name}, column {index}")
                cells.append(token)
            elif token.text == ".":
                cells.append(None)
            elif gate_column:
                align = ALIGN.get(token.text[-1])
                device = token.text[:-1] if align else token.text
                if not NAME.match(device):
                    raise StickError(path, token.line, token.column, f"'{token.text}' is not a device name")
                cells.append(Gate(device, align, token))
            else:
                if not NAME.match(token.text.rstrip("*!")):
                    raise StickError(path, token.line, token.column, f"'{token.text}' is not a net name")
                cells.append(token)
        parsed[name] = cells
    for name in ROWS:
        parsed.setdefault(name, [None] * columns)
    return Stick(path, cell, sites, columns, parsed, wires)
