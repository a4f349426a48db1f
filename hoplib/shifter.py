# Level shifter schematics

from decimal import Decimal

import hdl21 as h
import ihp_hdl21
from hdl21.prefix import µ

MODELS = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}


def kit_device(model):
    """Return the ihp-hdl21 device whose model name is given."""
    found = [device for device in ihp_hdl21.xtors.values() if device.name == model]
    if len(found) != 1:
        names = sorted(device.name for device in ihp_hdl21.xtors.values())
        raise LookupError(f"ihp-hdl21 has {len(found)} devices named {model}, expected one; it lists {names}")
    return found[0]


XTORS = {polarity: kit_device(model) for polarity, model in MODELS.items()}

PORTS = ("A", "X", "VDD", "VDDL", "VSS")

# Devices as (type, drain, gate, source, body)
INPUT_STAGE = {
    "mil_p": ("p", "ac", "A", "VDDL", "VDDL"),
    "mil_n": ("n", "ac", "A", "VSS", "VSS"),
    "mtg_n": ("n", "at", "VDDL", "A", "VSS"),
    "mtg_p": ("p", "at", "VSS", "A", "VDDL"),
}

CORES = {
    "cls": {
        "mn1": ("n", "qb", "at", "VSS", "VSS"),
        "mn2": ("n", "q", "ac", "VSS", "VSS"),
        "mp1": ("p", "qb", "q", "VDD", "VDD"),
        "mp2": ("p", "q", "qb", "VDD", "VDD"),
    },
    "cmls": {
        "mn1": ("n", "qb", "at", "VSS", "VSS"),
        "mn2": ("n", "q", "ac", "VSS", "VSS"),
        "mp1": ("p", "s1", "q", "VDD", "VDD"),
        "mp3": ("p", "qb", "at", "s1", "VDD"),
        "mp2": ("p", "s2", "qb", "VDD", "VDD"),
        "mp4": ("p", "q", "ac", "s2", "VDD"),
    },
}

OUTPUT_STAGE = {
    "mor_p": ("p", "r", "q", "VDD", "VDD"),
    "mor_n": ("n", "r", "q", "VSS", "VSS"),
    "mou_p2": ("p", "pu", "ac", "VDD", "VDD"),
    "mou_p1": ("p", "X", "qb", "pu", "VDD"),
    "mod_n1": ("n", "X", "qb", "VSS", "VSS"),
    "mod_n2": ("n", "X", "r", "pd", "VSS"),
    "mod_n3": ("n", "pd", "ac", "VSS", "VSS"),
}


def devices(kind):
    """Return the device table of a shifter, input stage first."""
    if kind not in CORES:
        raise ValueError(f"unknown shifter core {kind!r}, expected one of {sorted(CORES)}")
    return {**INPUT_STAGE, **CORES[kind], **OUTPUT_STAGE}


def band(name, kind):
    """Return the layout band of a device: pl (VDDL pmos), n or ph (VDD pmos)."""
    polarity, _, _, _, body = devices(kind)[name]
    if polarity == "n":
        return "n"
    return "pl" if body == "VDDL" else "ph"


def microns(value):
    return Decimal(f"{value:.3f}").normalize() * µ


def shifter(name, kind, sizes):
    """Build a shifter module from its core kind and {device: (w_um, l_um, ng)}.

    w is the total width over all fingers, as the kit's device takes it.
    """
    table = devices(kind)
    if set(sizes) != set(table):
        missing = sorted(set(table) - set(sizes))
        extra = sorted(set(sizes) - set(table))
        raise ValueError(f"{name}: sizes do not match the {kind} devices (missing {missing}, extra {extra})")

    module = h.Module(name=name)
    for port in PORTS:
        setattr(module, port, h.Input() if port == "A" else h.Output() if port == "X" else h.Inout())

    # Declare internal nets
    nets = {terminal for row in table.values() for terminal in row[1:]}
    for net in sorted(nets - set(PORTS)):
        setattr(module, net, h.Signal())

    # Place devices
    for device, (polarity, drain, gate, source, body) in table.items():
        width, length, fingers = sizes[device]
        params = ihp_hdl21.IhpMosParams(w=microns(width), l=microns(length), ng=int(fingers))
        xtor = XTORS[polarity](params)
        pins = {pin: getattr(module, net) for pin, net in zip("dgsb", (drain, gate, source, body))}
        setattr(module, device, xtor(**pins))
    return module
