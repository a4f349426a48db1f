# Level shifter schematics

from hoplib.schematic import build
from hoplib.schematic import band as row_band

PORTS = {"A": "in", "X": "out"}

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
    return row_band(devices(kind)[name])


def shifter(name, kind, sizes):
    """Build a shifter module from its core kind and {device: (w_um, l_um, ng)}.

    w is the total width over all fingers, as the kit's device takes it.
    """
    table = devices(kind)
    return build(name, PORTS, table, sizes)
