# Schematic netlist reader

import dataclasses
import re
from pathlib import Path

from .errors import StickError

SCALE = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


@dataclasses.dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float
    ng: int

    @property
    def kind(self):
        return "pmos" if "pmos" in self.model else "nmos"


@dataclasses.dataclass
class Schematic:
    name: str
    ports: list
    devices: dict
    path: Path

    def nets(self):
        found = set(self.ports)
        for device in self.devices.values():
            found |= {device.drain, device.gate, device.source, device.body}
        return found


def microns(text, path, line):
    match = re.fullmatch(r"([0-9.eE+-]+)([unpm]?)", text.strip().lower())
    if not match:
        raise StickError(path, line, 1, f"size '{text}' is not a number in um")
    return round(float(match.group(1)) * SCALE[match.group(2)], 4)


def read(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise StickError(path, 0, 0, "schematic netlist is missing")
    lines = path.read_text().splitlines()
    found, ports, devices = None, [], {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if found is None and (name is None or words[1] == name):
                found, ports = words[1], words[2:]
            continue
        if head == ".ends":
            if found:
                break
            continue
        if found is None:
            continue
        if not head.startswith("x") or len(words) < 6:
            raise StickError(path, number, 1, f"cannot read the line '{line.strip()}'")
        values = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        missing = {"w", "l"} - set(values)
        if missing:
            raise StickError(path, number, 1, f"device {words[0]} has no {', '.join(sorted(missing))}")
        device = Device(words[0][1:], *words[1:5], words[5], microns(values["w"], path, number),
                        microns(values["l"], path, number), int(float(values.get("ng", "1"))))
        if device.model not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            raise StickError(path, number, 1, f"device {words[0]} is a {device.model}; only sg13_lv_nmos and sg13_lv_pmos are drawn")
        devices[device.name] = device
    if found is None:
        raise StickError(path, 0, 0, f"no subcircuit {name or ''} in the netlist".replace("  ", " "))
    return Schematic(found, ports, devices, path)
