# Cell characteriser

import argparse
import json
import multiprocessing
import os
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import liberty
from .bench import BenchError, check_convergence, crossings, read_operating_point, read_table
from .extracted import ExtractedError, read_cell
from .kit import MODELS, ROOT, spiceinit
from .specification import LIMITS, SpecificationError, load_specification, read_corners

EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "runs" / "char"
OUT = ROOT / "build" / "views" / "lib"
SUPPLIES = ("VDD", "VDDL")
GROUND = "VSS"

# Input slews of every table, 20 to 80 % of the input's swing, in ns
SLEWS_NS = (0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1.0)
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# The supplies settle before the first input edge
FIRST_EDGE = 1e-9
MAX_STEP = 5e-12

# An output must end its window this close to its rail, or the window is too short for the edge
SETTLED = 0.02

# A held copy's output must be within this fraction of its supply of the rail that its input asks for
HELD_MARGIN = 0.1

# Pin capacitance comes from the copy at the smallest load, at this slew
CAPACITANCE_SLEW = 3


class CharacteriseError(RuntimeError):
    pass


# Cell descriptions

@dataclass
class Pin:
    name: str
    direction: str
    supply: str
    function: str = ""
    max_capacitance_ff: float = 0.0
    also_held_at: str = ""


@dataclass
class Cell:
    name: str
    ports: list
    pins: dict
    loads_ff: tuple = ()
    window: float = 0.0
    held: dict = field(default_factory=dict)
    filler: bool = False
    tap: bool = False

    @property
    def inputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self):
        return [pin for pin in self.pins.values() if pin.direction == "output"]

    @property
    def timed(self):
        return bool(self.inputs and self.outputs)


def read_description(name, cells=ROOT / "cells", schematics=ROOT / "views" / "spice"):
    """Return a cell's pins and tables from cells/NAME/liberty.toml and the PININFO line of its schematic."""
    path = Path(cells) / name / "liberty.toml"
    if not path.is_file():
        raise CharacteriseError(f"{path}: the cell has no characterisation file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    unknown = set(data) - {"pins", "tables", "held", "filler", "tap"}
    if unknown:
        raise CharacteriseError(f"{path}: unknown keys {', '.join(sorted(unknown))}")

    schematic = Path(schematics) / f"{name}.spice"
    directions = pin_directions(schematic)
    signals = [port for port, direction in directions.items() if port not in (*SUPPLIES, GROUND)]
    missing = [port for port in (*SUPPLIES, GROUND) if port not in directions]
    if missing:
        raise CharacteriseError(f"{schematic}: the cell has no {', '.join(missing)} port")

    pins = {}
    described = data.get("pins", {})
    for port in signals:
        if port not in described:
            raise CharacteriseError(f"{path}: pin {port} of the schematic is not described")
        entry = described[port]
        unknown = set(entry) - {"supply", "function", "max_capacitance_ff", "also_held_at"}
        if unknown:
            raise CharacteriseError(f"{path}: pin {port} has unknown keys {', '.join(sorted(unknown))}")
        direction = {"I": "input", "O": "output"}.get(directions[port])
        if direction is None:
            raise CharacteriseError(f"{schematic}: pin {port} is neither input nor output")
        supply = entry.get("supply")
        if supply not in SUPPLIES:
            raise CharacteriseError(f"{path}: pin {port} has supply {supply!r}, not one of {', '.join(SUPPLIES)}")
        function = entry.get("function", "")
        if direction == "output" and not function:
            raise CharacteriseError(f"{path}: output {port} has no function")
        also = entry.get("also_held_at", "")
        if also and (direction != "input" or also not in SUPPLIES or also == supply):
            raise CharacteriseError(f"{path}: pin {port} cannot also be held at {also!r}")
        pins[port] = Pin(port, direction, supply, function, float(entry.get("max_capacitance_ff", 0.0)), also)
    extra = set(described) - set(signals)
    if extra:
        raise CharacteriseError(f"{path}: pins {', '.join(sorted(extra))} are not signal ports of the schematic")

    cell = Cell(name, list(directions), pins, held=dict(data.get("held", {})),
                filler=bool(data.get("filler", False)), tap=bool(data.get("tap", False)))
    if cell.timed:
        tables = data.get("tables", {})
        unknown = set(tables) - {"load_ff", "window_ns"}
        if unknown:
            raise CharacteriseError(f"{path}: [tables] has unknown keys {', '.join(sorted(unknown))}")
        loads = tables.get("load_ff", [])
        if len(loads) < 2 or any(b <= a for a, b in zip(loads, loads[1:])) or loads[0] <= 0:
            raise CharacteriseError(f"{path}: load_ff must be at least two increasing positive loads")
        cell.loads_ff = tuple(float(load) for load in loads)
        cell.window = float(tables.get("window_ns", 0)) * 1e-9
        if cell.window <= 0:
            raise CharacteriseError(f"{path}: window_ns must be positive")
        if len(cell.inputs) != 1 or len(cell.outputs) != 1:
            raise CharacteriseError(f"{path}: only cells with one input and one output are characterised for timing")
        for pin in cell.outputs:
            if not pin.max_capacitance_ff:
                pin.max_capacitance_ff = cell.loads_ff[-1]
    return cell


def pin_directions(schematic):
    """Return {port: I, O or B} from the PININFO line of a schematic netlist."""
    schematic = Path(schematic)
    if not schematic.is_file():
        raise CharacteriseError(f"{schematic}: the schematic netlist is missing")
    for line in schematic.read_text().splitlines():
        if line.startswith("*.PININFO"):
            try:
                return dict(word.split(":") for word in line.split()[1:])
            except ValueError:
                raise CharacteriseError(f"{schematic}: cannot read '{line.strip()}'") from None
    raise CharacteriseError(f"{schematic}: no *.PININFO line")


# Logic of one input

def level(expression, state):
    """Return the level (0 or 1) of a function of A: A, !A, 1 or 0."""
    expression = expression.replace(" ", "")
    if expression in ("0", "1"):
        return int(expression)
    inverted = expression.startswith("!")
    name = expression.lstrip("!")
    if name not in state:
        raise CharacteriseError(f"function {expression!r} names {name}, which is not the cell's input")
    return int(state[name]) ^ int(inverted)


def positive(cell):
    output = cell.outputs[0]
    return level(output.function, {cell.inputs[0].name: 1}) == 1


# Decks

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    vddl: float

    def supply(self, name):
        return {"VDD": self.vdd, "VDDL": self.vddl}[name]


def read_spec_corners(path=LIMITS):
    try:
        data = load_specification(path)
        return [Corner(name, **values) for name, values in read_corners(data, path).items()]
    except SpecificationError as error:
        raise CharacteriseError(str(error)) from None


def header(title, corner, netlist):
    return [
        f"* {title}, {corner.name}: {corner.process}, {corner.temp:g} C, VDD {corner.vdd:g} V, VDDL {corner.vddl:g} V",
        f".lib {MODELS} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".include {netlist}",
    ]


def ramp(slew):
    """Return the 0 to 100 % time of a straight ramp whose 20 to 80 % time is slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def copy_lines(cell, index, inputs, supplies, load_ff=None):
    """Return the lines of copy index: its own supply sources, input sources, the cell and its load."""
    lines = [f"Vvdd{index} vdd{index} 0 {supplies['VDD']:g}", f"Vvddl{index} vddl{index} 0 {supplies['VDDL']:g}"]
    for pin, source in inputs.items():
        lines.append(f"Vin{index} {pin.lower()}{index} 0 {source}")
    nodes = []
    for port in cell.ports:
        if port in SUPPLIES:
            nodes.append(f"{port.lower()}{index}")
        elif port == GROUND:
            nodes.append("0")
        else:
            nodes.append(f"{port.lower()}{index}")
    lines.append(f"X{index} {' '.join(nodes)} {cell.name}")
    if load_ff is not None:
        lines.append(f"Cload{index} {cell.outputs[0].name.lower()}{index} 0 {load_ff:g}f")
    return lines


def held_nodes(cell, corner, state, index):
    """Return {node: volts} of copy index held with its input at state: its output and the named inner nodes."""
    values = {} if state is None else {cell.inputs[0].name: state}
    nodes = {}
    for pin in cell.outputs:
        nodes[f"{pin.name.lower()}{index}"] = level(pin.function, values) * corner.supply(pin.supply)
    for node, expression in cell.held.items():
        nodes[f"x{index}.{node}"] = level(expression, values) * corner.vdd
    return nodes


def nodeset(nodes):
    return ".nodeset " + " ".join(f"v({node})={value:g}" for node, value in nodes.items())


def table_deck(cell, corner, slew, netlist):
    """Return the transient deck of one input slew: a copy for each load and input edge, each from its held state."""
    pin = cell.inputs[0]
    high = corner.supply(pin.supply)
    end = FIRST_EDGE + ramp(slew)
    stop = FIRST_EDGE + cell.window
    sources = (f"PWL(0 0 {FIRST_EDGE:.6g} 0 {end:.6g} {high:g})", f"PWL(0 {high:g} {FIRST_EDGE:.6g} {high:g} {end:.6g} 0)")
    lines = header(f"{cell.name} tables, input slew {slew * 1e9:g} ns", corner, netlist)
    columns, nodes = [], {}
    output = cell.outputs[0].name.lower()
    for index in range(2 * len(cell.loads_ff)):
        load, falling = divmod(index, 2)
        lines += copy_lines(cell, index, {pin.name: sources[falling]}, {name: corner.supply(name) for name in SUPPLIES},
                            cell.loads_ff[load])
        nodes.update(held_nodes(cell, corner, falling, index))
        columns += [f"v({pin.name.lower()}{index})", f"v({output}{index})", f"i(vvdd{index})", f"i(vvddl{index})",
                    f"i(vin{index})"]

    # Start every copy from its held state, as a cold copy may not find it alone
    lines.append(nodeset(nodes))
    lines += [
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "option numdgt=9",
        f"tran 1p {stop:.6g} 0 {MAX_STEP:.6g}",
        f"wrdata table.txt {' '.join(columns)}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), columns


def held_deck(cell, corner, state, netlist, supply=None):
    """Return the operating-point deck of one copy held with its input at state (None for a cell with no input).

    supply names the rail that a high input is held at, where it is not the input's own.
    """
    lines = header(f"{cell.name} held{'' if state is None else f' with input at {state}'}", corner, netlist)
    inputs = {}
    if state is not None:
        pin = cell.inputs[0]
        inputs[pin.name] = f"{state * corner.supply(supply or pin.supply):g}"
    lines += copy_lines(cell, 0, inputs, {name: corner.supply(name) for name in SUPPLIES})
    lines.append(nodeset(held_nodes(cell, corner, state, 0)))
    lines += [".control", "op", f"print {' '.join(printed_names(cell, state))}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def printed_names(cell, state):
    names = [f"v({pin.name.lower()}0)" for pin in cell.outputs]
    names += [f"v({supply.lower()}0)" for supply in SUPPLIES] + [f"i(v{supply.lower()}0)" for supply in SUPPLIES]
    if state is not None:
        names += [f"v({cell.inputs[0].name.lower()}0)", "i(vin0)"]
    return names


# Runs

def run_deck(folder, name, text):
    """Run one deck in its own folder on one thread; fail on an exit status or an error line."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(text)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if line.lower().lstrip().startswith("error")]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {done.returncode}"
        raise CharacteriseError(f"{folder / (name + '.log')}: ngspice failed ({reason})")
    return log


def held_power(cell, corner, state, log):
    """Return the power (W) that a held copy draws from its sources, checked for a settled held state."""
    try:
        check_convergence(log)
        values = read_operating_point(log, printed_names(cell, state))
    except BenchError as error:
        raise CharacteriseError(str(error)) from None
    state_values = {} if state is None else {cell.inputs[0].name: state}
    for pin in cell.outputs:
        rail = corner.supply(pin.supply)
        expected = level(pin.function, state_values) * rail
        found = values[f"v({pin.name.lower()}0)"]
        if abs(found - expected) > HELD_MARGIN * rail:
            raise CharacteriseError(f"{pin.name} is at {found:.4g} V, not within {HELD_MARGIN:.0%} of {expected:g} V")
    # Count the input's source too, since the shifters' q leaks into A's driver
    power = sum(-values[f"v({supply.lower()}0)"] * values[f"i(v{supply.lower()}0)"] for supply in SUPPLIES)
    if state is not None:
        power += -values[f"v({cell.inputs[0].name.lower()}0)"] * values["i(vin0)"]
    if power < 0:
        raise CharacteriseError(f"the copy draws {power:.4g} W from its sources, so it gives power back")
    return power


def held_task(task):
    cell, corner, state, netlist, folder, supply = task
    log = run_deck(folder, "held", held_deck(cell, corner, state, netlist, supply))
    try:
        return held_power(cell, corner, state, log)
    except CharacteriseError as error:
        raise CharacteriseError(f"{folder / 'held.log'}: {error}") from None


def table_task(task):
    cell, corner, slew, netlist, folder, leakage = task
    text, columns = table_deck(cell, corner, slew, netlist)
    run_deck(folder, "table", text)
    try:
        table = read_table(Path(folder) / "table.txt", columns)
        return measure_tables(cell, corner, slew, table, leakage)
    except (BenchError, CharacteriseError) as error:
        raise CharacteriseError(f"{folder}: {error}") from None


# Measurements

def edge_time(time, values, level_value, rising, after, before, last=False):
    """Return the first, or the last, crossing of level_value in one direction within (after, before]."""
    found = crossings(time, values, level_value, rising)
    found = found[(found > after) & (found <= before)]
    if not len(found):
        raise CharacteriseError(f"no {'rising' if rising else 'falling'} crossing of {level_value:.4g} V "
                                f"between {after * 1e9:.4g} and {before * 1e9:.4g} ns")
    return float(found[-1] if last else found[0])


def integral(time, values, start, stop):
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise CharacteriseError(f"no samples between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    return float(np.trapezoid(values[window], time[window]))


def edge_figures(time, a, x, supplies_power, a_current, *, start, stop, a_high, x_high, input_rising,
                 output_rising, leakage, load):
    """Return delay, slew, energy and input charge of one edge of one copy within [start, stop]."""
    # Time the output's last crossing of each level, so that a glitch before the edge is not taken for it
    a_cross = edge_time(time, a, a_high / 2, input_rising, start - 1e-15, stop)
    x_cross = edge_time(time, x, x_high / 2, output_rising, start - 1e-15, stop, last=True)
    low, high = SLEW_LOW * x_high, SLEW_HIGH * x_high
    first, second = (low, high) if output_rising else (high, low)
    t_first = edge_time(time, x, first, output_rising, start - 1e-15, stop, last=True)
    t_second = edge_time(time, x, second, output_rising, t_first, stop, last=True)

    # The output must have settled by the end of the window
    final = float(np.interp(stop, time, x))
    target = x_high if output_rising else 0.0
    if abs(final - target) > SETTLED * x_high:
        raise CharacteriseError(f"the output ends its window at {final:.4g} V, not within {SETTLED:.0%} of "
                                f"{target:g} V; the window is too short")

    # Energy from the supplies, less leakage and the load's C V2 where the supply charges it
    drawn = integral(time, supplies_power, start, stop)
    internal = drawn - leakage * (stop - start) - (load * x_high ** 2 if output_rising else 0.0)
    charge = -integral(time, a_current, start, stop)
    return {
        "delay": x_cross - a_cross,
        "slew": t_second - t_first,
        "energy": internal,
        "charge": abs(charge),
    }


def measure_tables(cell, corner, slew, table, leakage):
    """Return {edge: {delay, slew, energy, charge: [per load]}} of one slew's run, edges named by the output."""
    time = table["time"]
    pin, out = cell.inputs[0], cell.outputs[0]
    a_high, x_high = corner.supply(pin.supply), corner.supply(out.supply)
    stop = FIRST_EDGE + cell.window
    if time[-1] < stop * (1 - 1e-9):
        raise CharacteriseError(f"the run ends at {time[-1] * 1e9:.4g} ns, before {stop * 1e9:.4g} ns")
    same = positive(cell)
    found = {"rise": {}, "fall": {}}
    for index in range(2 * len(cell.loads_ff)):
        load, falling = divmod(index, 2)
        input_rising = not falling
        output_rising = input_rising == same
        power = sum(-corner.supply(supply) * table[f"i(v{supply.lower()}{index})"] for supply in SUPPLIES)
        figures = edge_figures(time, table[f"v({pin.name.lower()}{index})"], table[f"v({out.name.lower()}{index})"],
                               power, table[f"i(vin{index})"], start=FIRST_EDGE, stop=stop, a_high=a_high,
                               x_high=x_high, input_rising=input_rising, output_rising=output_rising,
                               leakage=leakage[int(input_rising)], load=cell.loads_ff[load] * 1e-15)
        edge = found["rise" if output_rising else "fall"]
        for name, value in figures.items():
            edge.setdefault(name, []).append(value)
        edge["input_rising"] = input_rising
    return found


# Characterisation of the library

def netlist_path(cell, extracted):
    """Return the extracted netlist of a cell, checked for the schematic's ports in its order."""
    path = Path(extracted) / f"{cell.name}.spice"
    try:
        found = read_cell(path, cell.name)
    except ExtractedError as error:
        raise CharacteriseError(f"{error}; run signoff extract signoff/hop.toml {cell.name}") from None
    expected = [port.lower() for port in cell.ports]
    missing = [port for port in expected if port not in found["ports"]]
    if missing:
        raise CharacteriseError(f"{path}: the extracted {cell.name} has no port {', '.join(missing)}")
    if found["ports"] != expected:
        raise CharacteriseError(f"{path}: the extracted {cell.name} has ports {' '.join(found['ports'])}, "
                                f"expected {' '.join(expected)}")
    return path


def states(cell):
    return [0, 1] if cell.inputs else [None]


def characterise(cells, corners, extracted=EXTRACTED, runs=RUNS, workers=None, report=print):
    """Run every operating point and table of the cells at the corners; return {corner: {cell: results}}."""
    active = [cell for cell in cells if cell.inputs or cell.outputs]
    netlists = {cell.name: netlist_path(cell, extracted) for cell in active}
    workers = workers or len(os.sched_getaffinity(0))
    results = {corner.name: {cell.name: {"leakage": {}, "leakage_high_at": {}, "tables": {}} for cell in cells}
               for corner in corners}
    runs = Path(runs)
    count = 0
    started = time.monotonic()

    with multiprocessing.Pool(workers) as pool:
        # Held states first, since the tables take their leakage off each edge's energy
        tasks, keys = [], []
        for corner in corners:
            for cell in active:
                for state in states(cell):
                    folder = runs / corner.name / cell.name / f"held_{'none' if state is None else state}"
                    tasks.append((cell, corner, state, netlists[cell.name], folder, None))
                    keys.append((corner.name, cell.name, "leakage", state))

                # An input that another domain may drive is also held high at that rail
                also = cell.inputs[0].also_held_at if cell.inputs else ""
                if also:
                    folder = runs / corner.name / cell.name / f"held_1_at_{also}"
                    tasks.append((cell, corner, 1, netlists[cell.name], folder, also))
                    keys.append((corner.name, cell.name, "leakage_high_at", also))
        report(f"characterise: {len(tasks)} operating points on {workers} workers")
        for key, power in zip(keys, pool.map(held_task, tasks)):
            results[key[0]][key[1]][key[2]][key[3]] = power
        count += len(tasks)

        # One transient per slew carries every load and both edges
        tasks, keys = [], []
        for corner in corners:
            for cell in active:
                if not cell.timed:
                    continue
                leakage = results[corner.name][cell.name]["leakage"]
                for index, slew_ns in enumerate(SLEWS_NS):
                    folder = runs / corner.name / cell.name / f"slew_{index}"
                    tasks.append((cell, corner, slew_ns * 1e-9, netlists[cell.name], folder, leakage))
                    keys.append((corner.name, cell.name, index))
        report(f"characterise: {len(tasks)} transients on {workers} workers")
        for key, found in zip(keys, pool.map(table_task, tasks)):
            results[key[0]][key[1]]["tables"][key[2]] = found
        count += len(tasks)

    elapsed = time.monotonic() - started
    report(f"characterise: {count} ngspice runs in {elapsed:.1f} s on {workers} workers")
    return results, count, elapsed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise the hop cells and write Liberty at each corner.")
    parser.add_argument("cells", nargs="+", help="the cells, by name")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="folder of the extracted netlists")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the run folders")
    parser.add_argument("--out", type=Path, default=OUT, help="folder of the Liberty files")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the locked specification")
    parser.add_argument("--workers", type=int, default=None,
                        help="ngspice runs at a time (default: every core that the process may use)")
    args = parser.parse_args(argv)

    try:
        corners = read_spec_corners(args.limits)
        cells = [read_description(name) for name in args.cells]
        results, count, elapsed = characterise(cells, corners, args.extracted, args.runs, args.workers)
        texts = {corner.name: liberty.library(cells, corner, results[corner.name]) for corner in corners}
    except (CharacteriseError, liberty.LibertyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Write the tables only once every corner is done
    args.out.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        path = args.out / f"hop_{name}.lib"
        path.write_text(text)
        print(f"wrote {path}")
    (args.runs / "results.json").write_text(json.dumps(results, indent=1, default=str))
    print(f"characterisation: {count} ngspice runs, {elapsed:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
