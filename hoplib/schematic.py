# Cell schematics from device tables

from decimal import Decimal

import hdl21 as h
import ihp_hdl21
from hdl21.prefix import µ

MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}
DIRECTIONS = {"in": h.Input, "out": h.Output, "inout": h.Inout}
SUPPLIES = ("VDD", "VDDL", "VSS")


def kit_device(model):
    """Return the ihp-hdl21 device whose model name is given."""
    found = [device for device in ihp_hdl21.xtors.values() if device.name == model]
    if len(found) != 1:
        names = sorted(device.name for device in ihp_hdl21.xtors.values())
        raise LookupError(f"ihp-hdl21 has {len(found)} devices named {model}, expected one; it lists {names}")
    return found[0]


XTORS = {polarity: kit_device(model) for polarity, model in MODELS.items()}


def microns(value):
    return Decimal(f"{value:.3f}").normalize() * µ


def band(row):
    """Return the layout band of a device row: pl (VDDL pmos), n or ph (VDD pmos)."""
    polarity, _, _, _, body = row
    if polarity == "n":
        return "n"
    return "pl" if body == "VDDL" else "ph"


def build(name, ports, table, sizes):
    """Build a module from {port: direction}, {device: (type, drain, gate, source, body)} and
    {device: (w_um, l_um, ng)}, with w the total width over all fingers as the kit's device takes it.

    Every row cell has the three supply ports, so they are added after the signal ports.
    """
    if set(sizes) != set(table):
        missing = sorted(set(table) - set(sizes))
        extra = sorted(set(sizes) - set(table))
        raise ValueError(f"{name}: sizes do not match the devices (missing {missing}, extra {extra})")
    unknown = sorted(direction for direction in ports.values() if direction not in DIRECTIONS)
    if unknown:
        raise ValueError(f"{name}: unknown port directions {unknown}, expected one of {sorted(DIRECTIONS)}")

    module = h.Module(name=name)
    for port, direction in {**ports, **{supply: "inout" for supply in SUPPLIES}}.items():
        setattr(module, port, DIRECTIONS[direction]())

    # Declare internal nets
    nets = {terminal for row in table.values() for terminal in row[1:]}
    for net in sorted(nets - set(ports) - set(SUPPLIES)):
        setattr(module, net, h.Signal())

    # Place devices
    for device, (polarity, drain, gate, source, body) in table.items():
        if polarity not in XTORS:
            raise ValueError(f"{name}: device {device} has type {polarity!r}, expected n or p")
        width, length, fingers = sizes[device]
        params = ihp_hdl21.IhpMosParams(w=microns(width), l=microns(length), ng=int(fingers))
        xtor = XTORS[polarity](params)
        pins = {pin: getattr(module, net) for pin, net in zip("dgsb", (drain, gate, source, body))}
        setattr(module, device, xtor(**pins))
    return module
