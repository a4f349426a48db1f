# Extracted netlist reader and wiring annotation

import re
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
DIFFUSION = ("ad", "as", "pd", "ps")


class ExtractedError(RuntimeError):
    pass


def value(text, where):
    match = re.fullmatch(rf"({NUMBER})(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ExtractedError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIX[match.group(2) or ""]


def read_cell(path, cell):
    """Return the ports, devices, capacitors and resistors of one subcircuit of an extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"{path}: no extracted netlist")
    lines = path.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(found) != 1:
        raise ExtractedError(f"{path}: defines subcircuit {cell} {len(found)} times")

    ports = lines[found[0]].lower().split()[2:]
    devices, capacitors, resistors = [], [], []
    for number, line in enumerate(lines[found[0] + 1:], start=found[0] + 2):
        words = line.lower().split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".ends":
            return {"name": cell.lower(), "ports": ports, "devices": devices, "capacitors": capacitors,
                    "resistors": resistors}
        if words[0].startswith("x") and len(words) >= 6 and words[5] in MODELS:
            devices.append({"name": words[0], "nets": words[1:5], "model": words[5], "parameters": words[6:]})
        elif words[0][0] in "cr" and len(words) == 4:
            element = (words[0], words[1], words[2], value(words[3], where))
            (capacitors if words[0][0] == "c" else resistors).append(element)
        else:
            raise ExtractedError(f"{where}: cannot read '{line.strip()}'")
    raise ExtractedError(f"{path}: subcircuit {cell} has no .ends")


def parameters(device, where):
    """Return {name: value} of an extracted device's parameters, in metres and square metres."""
    found = {}
    for word in device["parameters"]:
        name, equals, text = word.partition("=")
        if not equals:
            raise ExtractedError(f"{where}: device {device['name']} has a parameter '{word}' without a value")
        found[name] = value(text, where)
    missing = [name for name in ("w", "l", *DIFFUSION) if name not in found]
    if missing:
        raise ExtractedError(f"{where}: device {device['name']} has no {', '.join(missing)}")
    return found


FLOATING_TIE = 1e12


def floating_tie(resistor, used):
    """Whether a resistor is Magic's tie of an unused well to ground rather than a piece of wire."""
    _, net_a, net_b, ohms = resistor
    nets = {net_a, net_b}
    return "0" in nets and ohms >= FLOATING_TIE and not (nets - {"0"}) & used


def match_fingers(devices, schematic, where):
    """Return {schematic device: [extracted devices]}, matching each extracted finger by its nets.

    devices are read_cell's, with lower-case nets and model. A finger belongs to the schematic device with its
    model, gate, body and the same two channel nets, in either order.
    """
    keys = {}
    for name, device in schematic.devices.items():
        key = (device.model.lower(), device.gate.lower(), device.body.lower(),
               frozenset((device.drain.lower(), device.source.lower())))
        if key in keys:
            raise ExtractedError(f"{where}: devices {keys[key]} and {name} share their nets, so fingers cannot be told apart")
        keys[key] = name
    fingers = {name: [] for name in schematic.devices}
    for device in devices:
        drain, gate, source, body = device["nets"]
        key = (device["model"], gate, body, frozenset((drain, source)))
        if key not in keys:
            raise ExtractedError(f"{where}: extracted device {device['name']} on {drain} {gate} {source} {body} "
                                 "has no schematic device")
        fingers[keys[key]].append(device)
    return fingers


@dataclass(frozen=True)
class Annotation:
    """Wiring of a drawn cell by net, and diffusion of each schematic device per um of its total width.

    wiring holds (net, net, farads); diffusion holds {device: (ad, as, pd, ps)} in um2/um and um/um,
    with ad and pd on the device's schematic drain.
    """

    cell: str
    wiring: tuple
    diffusion: dict
    ties: tuple = ()


def annotation(path, schematic):
    """Read the annotation of a cell from its extracted netlist and its schematic (a hoplib.spice.Schematic).

    Each extracted finger is matched to the schematic device with its model, gate, body and the same two
    channel nets, and the fingers must add up to the device's finger count and width.
    """
    cell = read_cell(path, schematic.name)
    where = f"{path} ({schematic.name})"
    # Magic ties a well with no device in it to ground through 1e15 ohm, which is no wiring
    used = {net for device in cell["devices"] for net in device["nets"]}
    wires = [resistor for resistor in cell["resistors"] if not floating_tie(resistor, used)]
    if wires:
        raise ExtractedError(f"{where}: holds wire resistors, and the annotation takes capacitance only")

    # Match each finger to its schematic device
    fingers = match_fingers(cell["devices"], schematic, where)

    # Sum each device's diffusion on its schematic drain and source
    diffusion = {}
    for name, found in fingers.items():
        device = schematic.devices[name]
        if len(found) != device.ng:
            raise ExtractedError(f"{where}: {name} has {len(found)} extracted fingers, the schematic {device.ng}")
        totals = dict.fromkeys(DIFFUSION, 0.0)
        width = 0.0
        for finger in found:
            values = parameters(finger, where)
            width += values["w"] * 1e6
            same = finger["nets"][0] == device.drain.lower()
            totals["ad"] += values["ad" if same else "as"] * 1e12
            totals["as"] += values["as" if same else "ad"] * 1e12
            totals["pd"] += values["pd" if same else "ps"] * 1e6
            totals["ps"] += values["ps" if same else "pd"] * 1e6
        if abs(width - device.w) > 0.01 * device.w:
            raise ExtractedError(f"{where}: {name} is {width:.3f} um wide in the extraction and {device.w:.3f} um in the schematic")
        diffusion[name] = tuple(totals[part] / device.w for part in DIFFUSION)

    wiring = tuple((net_a, net_b, farads) for _, net_a, net_b, farads in cell["capacitors"])
    ties = tuple((net_a, net_b, ohms) for _, net_a, net_b, ohms in cell["resistors"])
    return Annotation(schematic.name, wiring, diffusion, ties)


DEVICE_LINE = re.compile(r"^X(\S+)\s+(\S+\s+\S+\s+\S+\s+\S+)\s+(sg13_lv_[np]mos)\s+(.*)$", re.IGNORECASE)


def annotate(text, note):
    """Return a schematic netlist with each device's diffusion set from its width and the wiring added.

    The devices get pre_layout=0, as the extracted ones have, because the kit's models otherwise add their own
    estimate of overlap and fringe capacitance on top of the extracted wiring. Every device of the netlist must have an annotation, and every annotated device must be in the netlist.
    """
    lines, seen = [], set()
    inside = False
    for line in text.strip().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower() == note.cell.lower()
        match = DEVICE_LINE.match(line.strip()) if inside else None
        if match:
            name = match[1]
            if re.search(r"\b(ad|as|pd|ps|pre_layout)=", match[4], re.IGNORECASE):
                raise ExtractedError(f"{note.cell}: device {name} already has its diffusion")
            if name not in note.diffusion:
                raise ExtractedError(f"{note.cell}: device {name} has no diffusion in the annotation")
            widths = re.search(r"\bw=([0-9.]+)u\b", match[4])
            if not widths:
                raise ExtractedError(f"{note.cell}: device {name} has no width in um")
            width = float(widths[1])
            area_d, area_s, perimeter_d, perimeter_s = (part * width for part in note.diffusion[name])
            line = (f"{line.rstrip()} ad={area_d:.5f}p as={area_s:.5f}p pd={perimeter_d:.4f}u ps={perimeter_s:.4f}u "
                    "pre_layout=0")
            seen.add(name)
        if inside and words and words[0].lower() == ".ends":
            lines += [f"Cwire{index} {net_a} {net_b} {farads:.5g}" for index, (net_a, net_b, farads) in enumerate(note.wiring)]
            lines += [f"Rtie{index} {net_a} {net_b} {ohms:.5g}" for index, (net_a, net_b, ohms) in enumerate(note.ties)]
            inside = False
        lines.append(line)
    missing = sorted(set(note.diffusion) - seen)
    if missing:
        raise ExtractedError(f"{note.cell}: the netlist has no device {', '.join(missing)}")
    return "\n".join(lines) + "\n"
