# Level shifter schematics

from hoplib.schematic import build
from hoplib.schematic import band as row_band

PORTS = {"A": "in", "X": "out"}

# Devices as (type, drain, gate, source, body)
# mn2 takes A at its source with its gate on VDDL, so that A's own driver pulls q down and neither
# edge waits on a VDDL pmos. Both cores take A this way, so neither cell has an input stage.
INPUTS = {
    "mn1": ("n", "qb", "A", "VSS", "VSS"),
    "mn2": ("n", "q", "VDDL", "A", "VSS"),
}

# The CMLS's series pmos, gated by A like mn1 below it, cuts qb's pull-up while mn1 pulls qb down.
# q's pull-up sets no edge of X, so it stays a plain weak pmos in both cells.
CORES = {
    "cls": {
        **INPUTS,
        "mp1": ("p", "qb", "q", "VDD", "VDD"),
        "mp2": ("p", "q", "qb", "VDD", "VDD"),
    },
    "cmls": {
        **INPUTS,
        "mp1": ("p", "s1", "q", "VDD", "VDD"),
        "mp3": ("p", "qb", "A", "s1", "VDD"),
        "mp2": ("p", "q", "qb", "VDD", "VDD"),
    },
}

# X is driven from qb alone, so it is held at every instant
OUTPUT_STAGE = {
    "mo_p": ("p", "X", "qb", "VDD", "VDD"),
    "mo_n": ("n", "X", "qb", "VSS", "VSS"),
}


def devices(kind):
    """Return the device table of a shifter, core first."""
    if kind not in CORES:
        raise ValueError(f"unknown shifter core {kind!r}, expected one of {sorted(CORES)}")
    return {**CORES[kind], **OUTPUT_STAGE}


def band(name, kind):
    """Return the layout band of a device: pl (VDDL pmos), n or ph (VDD pmos)."""
    return row_band(devices(kind)[name])


def shifter(name, kind, sizes):
    """Build a shifter module from its core kind and {device: (w_um, l_um, ng)}.

    w is the total width over all fingers, as the kit's device takes it.
    """
    table = devices(kind)
    return build(name, PORTS, table, sizes)
