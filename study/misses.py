# CMLS misses against the CLS

import argparse
import csv
import io
import math
import re
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoplib.kit import commit  # noqa: E402

LIMITS = ROOT / "signoff" / "hop.limits.toml"
VALUES = ROOT / "build" / "signoff" / "hop" / "spec" / "values.csv"
COMMAND = ".venv/bin/python study/misses.py"
FIGURES = ("chain.delay_ratio", "chain.energy_ratio", "chain.leak_ratio")
CONDITIONS = ("vdd", "vddl")
COLUMNS = ("row", "where", "value")

# Corner, conditions, and the words that signoff adds for mismatch samples
WHERE = re.compile(r"(?P<corner>[^\s=,]+)(?P<conditions>(?: [^\s=,]+=[^\s,]+)*)"
                   r"(?: sample \d+|, (?P<statistic>\S+) of \d+ samples)?")
RATIO_STATISTICS = ("mean", "3sigma")


class MissesError(ValueError):
    pass


class Point(NamedTuple):
    figure: str
    corner: str
    vdd: float | None
    vddl: float


def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MissesError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MissesError(f"{where}: {text!r} is not a finite number")
    return value


def _spec_number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise MissesError(f"{where} is {value!r}, not a number")
    return _number(value, where)


# Specification

def row_points(row, corners, where):
    """Every point that a ratio row holds at: its corners times its conditions."""
    at = {name.lower(): value if isinstance(value, list) else [value] for name, value in row.get("at", {}).items()}
    if set(at) - set(CONDITIONS) or "vddl" not in at:
        raise MissesError(f"{where} is held at {', '.join(sorted(at)) or 'no condition'}, "
                          "and the table takes vddl with vdd beside it")
    names = row.get("corners", corners)
    if unknown := [name for name in names if name not in corners]:
        raise MissesError(f"{where} names the corners {unknown}, which are not among {corners}")
    values = {name: [_spec_number(value, f"{where} at.{name}") for value in at[name]] for name in at}
    return [Point(row["figure"], corner, vdd, vddl)
            for corner in names for vdd in values.get("vdd", [None]) for vddl in values["vddl"]]


def read_specification(path=LIMITS):
    """Return the corner names, the figure of every row, and the points of the ratio rows."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise MissesError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise MissesError(f"{path}: {error}") from None

    corners = [corner.get("name") for corner in data.get("corner", [])]
    if not corners or not all(isinstance(name, str) for name in corners):
        raise MissesError(f"{path}: the [[corner]] entries are missing or lack names")
    figures = {row.get("name"): row.get("figure") for row in data.get("spec", [])}
    named = set()
    for row in data.get("spec", []):
        if row.get("figure") in FIGURES:
            named |= set(row_points(row, corners, f"{path}: row {row.get('name')}"))
    if not named:
        raise MissesError(f"{path}: no [[spec]] row has the figure {' or '.join(FIGURES)}")
    return corners, figures, named


# Values of a signoff run

def parse_where(text, corners, where):
    """Return (corner, vdd or None, vddl) of a point as signoff writes it."""
    match = WHERE.fullmatch(text or "")
    if not match:
        raise MissesError(f"{where}: cannot read the point {text!r} (expected a corner and NAME=VALUE conditions)")
    if match["statistic"] and match["statistic"] not in RATIO_STATISTICS:
        raise MissesError(f"{where}: {text!r} is the {match['statistic']} of its samples, not a ratio")
    if match["corner"] not in corners:
        raise MissesError(f"{where}: the corner {match['corner']!r} is not among {corners}")

    conditions = {}
    for condition in match["conditions"].split():
        name, _, value = condition.partition("=")
        if name not in CONDITIONS or name in conditions:
            raise MissesError(f"{where}: cannot place {condition!r} of {text!r}, as the table takes vdd and vddl once")
        conditions[name] = _number(value, where)
    if "vddl" not in conditions:
        raise MissesError(f"{where}: the point {text!r} has no vddl")
    return match["corner"], conditions.get("vdd"), conditions["vddl"]


def read_values(path, corners, figures):
    """Return {point: (ratio, text)} of the ratio rows, the greatest where rows or samples meet."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MissesError(f"{path}: no such file (signoff writes it under spec/ of its output folder)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MissesError(f"{path}: {error}") from None

    table = csv.DictReader(io.StringIO(text, newline=""))
    if table.fieldnames is None:
        raise MissesError(f"{path} is empty")
    if lacking := [column for column in COLUMNS if column not in table.fieldnames]:
        raise MissesError(f"{path}: the header has no column {', '.join(lacking)}")

    found = {}
    for line in table:
        where = f"{path}, line {table.line_num}"
        if None in line or None in line.values():
            raise MissesError(f"{where}: the line does not have the {len(table.fieldnames)} fields of the header")
        if line["row"] not in figures:
            raise MissesError(f"{where}: the row {line['row']!r} is not in the specification")
        value = _number(line["value"], where)
        figure = figures[line["row"]]
        if figure not in FIGURES:
            continue
        point = Point(figure, *parse_where(line["where"], corners, where))
        if point not in found or value > found[point][0]:
            found[point] = (value, line["value"].strip())
    return found


# Misses

def find_misses(values, named, corners):
    """Return (point, ratio text or None) where the CMLS does not beat the CLS, sorted for the table."""
    found = [(point, text) for point, (value, text) in values.items() if value >= 1.0]
    found += [(point, None) for point in named if point not in values]
    return sorted(found, key=lambda miss: (miss[0].figure, corners.index(miss[0].corner), miss[0].vddl,
                                           -math.inf if miss[0].vdd is None else miss[0].vdd))


def table(misses):
    if not misses:
        return "The CMLS beats the CLS in delay, energy and leakage at every corner and VDDL point.\n"
    count = f"{len(misses)} point" + "s" * (len(misses) > 1)
    lines = [f"The CMLS does not beat the CLS at {count}. A ratio of 1 or more is a miss, and so is a point of the "
             "specification without a value. A blank VDD is the corner's own.", "",
             "| Figure | Corner | VDD (V) | VDDL (V) | CMLS over CLS |", "|---|---|---|---|---|"]
    for point, text in misses:
        vdd = "" if point.vdd is None else f"{point.vdd:g}"
        lines.append(f"| {point.figure} | {point.corner} | {vdd} | {point.vddl:g} | {text or 'not measured'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="List the points where the CMLS does not beat the CLS.")
    parser.add_argument("values", type=Path, nargs="?", default=VALUES, help="spec/values.csv of a signoff run")
    parser.add_argument("--spec", type=Path, default=LIMITS, help="specification that holds the ratio rows")
    parser.add_argument("--out", type=Path, help="also write the table to this file")
    args = parser.parse_args(argv)

    # Read the specification and the run
    try:
        corners, figures, named = read_specification(args.spec)
        print(f"{len(named)} ratio points in {args.spec}", flush=True)
        values = read_values(args.values, corners, figures)
        print(f"{len(values)} ratio points with values in {args.values}", flush=True)
    except MissesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Print and write the list
    text = table(find_misses(values, named, corners))
    print(text, end="")
    if args.out:
        command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])
        header = (f"This file is generated by `study/misses.py`, do not edit. It was made with `{command}` "
                  f"from the repository root, at commit {commit()}.\n\n")
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(header + text)
        print(f"wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
