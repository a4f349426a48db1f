# Locked specification readers

import math
import tomllib
from pathlib import Path

from .kit import ROOT

LIMITS = ROOT / "signoff" / "hop.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class SpecificationError(ValueError):
    pass


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecificationError(f"{where} is {value!r}, not a number")
    return float(value)


def numbers(value, where):
    values = value if isinstance(value, list) else [value]
    if not values:
        raise SpecificationError(f"{where} is empty")
    return [number(item, where) for item in values]


def read_corners(data, path):
    """Return {name: {process, temp, vdd, vddl}} of every [[corner]] in the parsed specification."""
    corners = {}
    for index, corner in enumerate(data.get("corner", [])):
        name = corner.get("name")
        if not isinstance(name, str):
            raise SpecificationError(f"{path}: corner {index + 1} has no name")
        where = f"{path}: corner {name}"
        process = corner.get("process")
        if process not in PROCESSES:
            raise SpecificationError(f"{where}: process {process!r} is not one of {', '.join(PROCESSES)}")
        params = corner.get("params", {})
        if "vddl" not in params:
            raise SpecificationError(f"{where} has no vddl parameter")
        for key in ("temp", "vdd"):
            if key not in corner:
                raise SpecificationError(f"{where} has no {key}")
        corners[name] = {
            "process": process,
            "temp": number(corner["temp"], f"{where} temp"),
            "vdd": number(corner["vdd"], f"{where} vdd"),
            "vddl": number(params["vddl"], f"{where} vddl"),
        }
    if not corners:
        raise SpecificationError(f"{path} has no [[corner]]")
    return corners


def load_specification(path=LIMITS):
    """Return the parsed locked specification, failing where it is missing or garbled."""
    path = Path(path)
    if not path.is_file():
        raise SpecificationError(f"{path}: the locked specification is missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecificationError(f"{path}: {error}") from None
