# Held shifter leakage by device

import argparse
import csv
import math
import multiprocessing
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study"))

import size_shifters as sizing  # noqa: E402
from hoplib import bench, spice  # noqa: E402
from hoplib.errors import StickError  # noqa: E402
from hoplib.extracted import ExtractedError, match_fingers  # noqa: E402
from hoplib.kit import MODELS, commit, spiceinit  # noqa: E402

CELLS = {"hop_lscls_1": "cls", "hop_lscmls_1": "cmls"}
LOAD = "hop_clkinvl_2"
LIMITS = ROOT / "signoff" / "hop.limits.toml"
ROW = "cmls_leak"
VIEWS = ROOT / "views"
EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "runs" / "leak_split"
RESULTS = ROOT / "results"
COMMAND = ".venv/bin/python study/leak_split.py"
EXTRACT_COMMAND = "signoff extract signoff/hop.toml hop_lscls_1 hop_lscmls_1 hop_clkinvl_2"

DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")
PREFIX = "split_"
SUPPLY_NAMES = ("v(x)", "v(vdd)", "i(vvdd)", "v(vddl)", "i(vvddl)", "i(vsense)")

# The device powers and the load's input must add up to the supplies' power within the larger of these
BALANCE_SHARE = 0.01
BALANCE_FLOOR = 1e-15


class SplitError(RuntimeError):
    pass


# Operating points

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


@dataclass(frozen=True)
class Point:
    cell: str
    corner: Corner
    vddl: float
    state: str

    @property
    def name(self):
        return f"{self.cell}_{self.corner.name}_{self.vddl:g}_{self.state}"


def read_limits(path, row=ROW):
    """Return the corners of the specification that a row holds at, with the row's VDD, and the row's VDDL values."""
    path = Path(path)
    try:
        data = sizing.load_specification(path)
        known = sizing.read_corners(data, path)
        table = sizing.read_row(data.get("spec", []), row, ("chain.leak_ratio",), "max", path)
        held = list(sizing.row_points(table, known, path))
    except sizing.SpecificationError as error:
        raise SplitError(str(error)) from None
    corners = [Corner(name, known[name]["process"], known[name]["temp"], vdd) for name, vdd, _ in held]

    # Take one list of positive VDDL values for every corner
    lists = {tuple(vddls) for _, _, vddls in held}
    if len(lists) != 1 or not all(value > 0 for value in next(iter(lists))):
        raise SplitError(f"{path}: row {row} has no one list of positive at.vddl values")
    return corners, list(next(iter(lists)))


def points(corners, vddls):
    return [Point(cell, corner, vddl, state) for cell in CELLS for corner in corners for vddl in vddls
            for state in bench.LEAK_STATES]


# Netlists

def netlist_path(cell, schematic, views, extracted):
    return Path(views) / "spice" / f"{cell}.spice" if schematic else Path(extracted) / f"{cell}.spice"


def check_netlists(schematic, views, extracted):
    """Return an error for each netlist that is missing: the shifters' and the extracted load's."""
    errors = []
    for cell in CELLS:
        path = netlist_path(cell, schematic, views, extracted)
        if path.is_file():
            continue
        if schematic:
            errors.append(f"{path}: the schematic netlist of {cell} is missing")
        else:
            errors.append(f"{path}: the extracted netlist of {cell} is missing, run '{EXTRACT_COMMAND}' "
                          "from the repository root after make")
    load = netlist_path(LOAD, False, views, extracted)
    if not load.is_file():
        errors.append(f"{load}: the extracted netlist of the load {LOAD} is missing, run '{EXTRACT_COMMAND}' "
                      "from the repository root after make")
    return errors


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    model: str

    def node(self, terminal):
        return f"{PREFIX}{self.name[1:].lower()}_{terminal}"


def split_terminals(text, cell):
    """Return the netlist with every kit device of a subcircuit wired through a 0 V source at each terminal.

    Each source runs from the device's net to its own node, so its current is the current into the device at that
    terminal. Returns the netlist and the instances, with their nets in lower case.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", cell.lower()]]
    if len(starts) != 1:
        raise SplitError(f"the netlist defines subcircuit {cell} {len(starts)} times")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines)) if lines[index].lower().split()[:1] == [".ends"]), None)
    if end is None:
        raise SplitError(f"subcircuit {cell} has no .ends")
    used = {word.lower() for line in lines[start:end] for word in line.split()}

    # Put each terminal of each kit device behind its own source
    written, instances = [], []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0][0] not in "xX":
            if words and words[0].startswith("+"):
                raise SplitError(f"{cell}: cannot read the continuation line '{line.strip()}'")
            written.append(line)
            continue
        if len(words) < 6 or words[5].lower() not in DEVICE_MODELS:
            raise SplitError(f"{cell}: instance {words[0]} is no {' or '.join(DEVICE_MODELS)}, so its power cannot be split")
        instance = Instance(words[0], tuple(word.lower() for word in words[1:5]), words[5].lower())
        if any(other.name.lower() == instance.name.lower() for other in instances):
            raise SplitError(f"{cell}: instance {instance.name} is written twice")
        nodes = [instance.node(terminal) for terminal in TERMINALS]
        taken = [node for node in nodes if node in used]
        if taken:
            raise SplitError(f"{cell}: the node {taken[0]} for instance {instance.name} is already a net of the cell")
        for net, node in zip(words[1:5], nodes):
            written.append(f"V{node} {net} {node} 0")
        written.append(" ".join([words[0], *nodes, *words[5:]]))
        instances.append(instance)
    if not instances:
        raise SplitError(f"subcircuit {cell} holds no {' or '.join(DEVICE_MODELS)}")
    return "\n".join([*lines[:start + 1], *written, *lines[end:]]) + "\n", instances


def owners(instances, schematic, where):
    """Return {schematic device: [instance names]}, each instance matched as the annotation matches a finger."""
    devices = [{"name": instance.name, "nets": list(instance.nets), "model": instance.model} for instance in instances]
    try:
        fingers = match_fingers(devices, schematic, where)
    except ExtractedError as error:
        raise SplitError(str(error)) from None
    empty = sorted(name for name, found in fingers.items() if not found)
    if empty:
        raise SplitError(f"{where}: schematic device {', '.join(empty)} has no instance in the netlist")
    return {name: [device["name"] for device in found] for name, found in fingers.items()}


# Deck

def deck(point, template, instances):
    """Return the deck of one held copy: the chain bench's leakage deck, with the load's input behind a sense source.

    The shifter's and the load's netlists are included from shifter.spice and load.spice beside the deck.
    """
    title, *body = Path(template).read_text().splitlines()
    control = next((index for index, line in enumerate(body) if line.strip().lower().startswith(".control")), len(body))
    body = body[:control]

    # Find the shifter and the load
    elements = {index: line.split() for index, line in enumerate(body) if line.strip()[:1] in ("x", "X")}
    shifters = [index for index, words in elements.items() if words[-1] == point.cell]
    loads = [index for index, words in elements.items() if words[-1] == LOAD and words[0].lower() == "xload"]
    if len(shifters) != 1 or len(loads) != 1:
        raise SplitError(f"{template}: holds {len(shifters)} instances of {point.cell} and {len(loads)} loads Xload, not one each")
    words = body[loads[0]].split()
    if words[1].lower() != "x":
        raise SplitError(f"{template}: the load's input is {words[1]}, not x")
    body[loads[0]] = " ".join([words[0], "load_x", *words[2:]])
    body.insert(loads[0] + 1, "Vsense x load_x 0")
    prefix = body[shifters[0]].split()[0].lower()

    # Print the supplies, then each terminal's voltage and current
    names = probe_names(prefix, instances)
    printed = [f"print {' '.join(names[index:index + 8])}" for index in range(0, len(names), 8)]

    corner = point.corner
    return "\n".join([
        f"* {point.cell} held with A {point.state}, split by device, {corner.name} ({corner.process}, {corner.temp:g} C), "
        f"VDD {corner.vdd:g} V, VDDL {point.vddl:g} V, from {title.lstrip('* ').strip()}",
        f".lib {MODELS} mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".param vddl={point.vddl:g}",
        ".include shifter.spice",
        ".include load.spice",
        *body,
        ".control",
        "set numdgt=10",
        "op",
        *printed,
        "quit",
        ".endc",
        ".end",
        "",
    ]), prefix


def probe_names(prefix, instances):
    names = list(SUPPLY_NAMES)
    for instance in instances:
        names += [f"v({prefix}.{instance.node(terminal)})" for terminal in TERMINALS]
        names += [f"i(v.{prefix}.v{instance.node(terminal)})" for terminal in TERMINALS]
    return names


# Split

@dataclass(frozen=True)
class Split:
    total_pw: float
    load_pw: float
    devices: dict

    @property
    def device_pw(self):
        return sum(power for power, _ in self.devices.values())


def check_balance(supplies, parts):
    """Fail unless parts (W) add up to supplies (W) within BALANCE_SHARE of supplies or BALANCE_FLOOR, the larger."""
    total = sum(parts)
    limit = max(BALANCE_SHARE * abs(supplies), BALANCE_FLOOR)
    if not abs(total - supplies) <= limit:
        raise SplitError(f"the devices and the load's input take {total * 1e12:.6g} pW and the supplies give "
                         f"{supplies * 1e12:.6g} pW, {abs(total - supplies) * 1e15:.4g} fW apart, more than "
                         f"{limit * 1e15:.4g} fW")


def split(text, state, prefix, instances, devices):
    """Return the split of one held copy from its ngspice output.

    devices maps each schematic device to its instances. A device's power is the sum over its terminals of the
    terminal's voltage times the current into the device there, and its gate current is the current into its gates.
    """
    try:
        bench.check_convergence(text)
        errors = [line.strip() for line in text.splitlines() if "error" in line.lower()]
        if errors:
            raise bench.BenchError(f"ngspice reported '{errors[0]}'")
        values = bench.read_operating_point(text, probe_names(prefix, instances))
        bad = [name for name, value in values.items() if not math.isfinite(value)]
        if bad:
            raise bench.BenchError(f"{bad[0]} = {values[bad[0]]} is not finite")
        bench.check_held(values, state)
        supplies = bench.leak_power(values) * 1e-9
    except bench.BenchError as error:
        raise SplitError(str(error)) from None

    # Add up each instance's terminals, then each device's instances
    by_name = {}
    for instance in instances:
        voltages = [values[f"v({prefix}.{instance.node(terminal)})"] for terminal in TERMINALS]
        currents = [values[f"i(v.{prefix}.v{instance.node(terminal)})"] for terminal in TERMINALS]
        by_name[instance.name.lower()] = (sum(v * i for v, i in zip(voltages, currents)), currents[1])
    found = {}
    for device, names in devices.items():
        found[device] = (sum(by_name[name.lower()][0] for name in names), sum(by_name[name.lower()][1] for name in names))
    load = values["v(x)"] * values["i(vsense)"]

    check_balance(supplies, [power for power, _ in found.values()] + [load])
    return Split(supplies * 1e12, load * 1e12,
                 {device: (power * 1e12, gate * 1e12) for device, (power, gate) in sorted(found.items())})


# Runs

@dataclass(frozen=True)
class Netlist:
    cell: str
    source: str
    text: str
    instances: tuple
    devices: dict


def prepare(cell, schematic, views, extracted):
    """Return the split netlist of a shifter and the schematic device of each of its instances."""
    path = netlist_path(cell, schematic, views, extracted)
    text, instances = split_terminals(path.read_text(), cell)
    try:
        drawn = spice.read(Path(views) / "spice" / f"{cell}.spice", cell)
    except StickError as error:
        raise SplitError(str(error)) from None
    devices = owners(instances, drawn, f"{path} ({cell})")
    return Netlist(cell, "schematic" if schematic else "extracted", text, tuple(instances), devices)


def simulate(point, netlist, load_text, folder, template):
    """Write and run the deck of one held copy in its own folder, from a leakage deck, and return its split."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "shifter.spice").write_text(netlist.text)
    (folder / "load.spice").write_text(load_text)
    text, prefix = deck(point, template, netlist.instances)
    (folder / "split.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "split.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log = folder / "split.log"
    log.write_text(output)
    if done.returncode != 0:
        raise SplitError(f"{point.name}: ngspice exited with status {done.returncode}, see {log}")
    try:
        return split(output, point.state, prefix, netlist.instances, netlist.devices)
    except SplitError as error:
        raise SplitError(f"{point.name}: {error}, see {log}") from None


def _work(task):
    point, netlist, load_text, folder = task
    try:
        template = bench.LEAK_DECKS[(CELLS[point.cell], point.state)]
        return point, simulate(point, netlist, load_text, folder, template), None
    except SplitError as error:
        return point, None, str(error)


# Results

def figure(value):
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.3g}"


def ratios(results, corners, vddls):
    """Return {(corner, vddl): (low, high, worse)} of CMLS over CLS totals, as the chain bench's leak_ratio."""
    found = {}
    for corner in corners:
        for vddl in vddls:
            states = [bench.ratio(results[("hop_lscmls_1", corner.name, vddl, state)].total_pw,
                                  results[("hop_lscls_1", corner.name, vddl, state)].total_pw)
                      for state in bench.LEAK_STATES]
            found[(corner.name, vddl)] = (*states, math.nan if any(math.isnan(value) for value in states) else max(states))
    return found


def write_csv(path, results, command, revision, source):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by study/leak_split.py, do not edit\n# command: {command}\n# commit: {revision}\n"
                     f"# netlists: {source}\n")
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner", "vddl_v", "state", "device", "power_pw", "gate_pa"])
        for (cell, corner, vddl, state), result in results.items():
            key = [cell, corner, f"{vddl:g}", state]
            writer.writerow([*key, "total", f"{result.total_pw:.6g}", ""])
            for device, (power, gate) in result.devices.items():
                writer.writerow([*key, device, f"{power:.6g}", f"{gate:.6g}"])
            writer.writerow([*key, "load_input", f"{result.load_pw:.6g}", ""])


def write_markdown(path, results, corners, vddls, facts):
    source = facts["source"]
    lines = [
        "# Leakage of a held shifter by device",
        "",
        f"This file is generated by `study/leak_split.py`, do not edit. It was made with `{facts['command']}` from the "
        f"repository root, at commit {facts['commit']}, from the {source} shifter netlists.",
        "",
        "These tables show you which device of a held shifter leaks, at the corners of the specification and the "
        f"VDDL values of its row {ROW}. Each shifter is held as in the chain bench's leakage decks and solved as an "
        "operating point. A is tied to the copy's own VSS or VDDL, X drives an extracted hop_clkinvl_2 on its own "
        "supplies, and the held state is given to Newton as a nodeset. Every terminal of every device runs through "
        "its own 0 V source, and a device's power is the sum over its four terminals of the terminal voltage times "
        "the current into the device there. The fingers of one schematic device are added up.",
        "",
        "The total is the power drawn from the copy's VDD and VDDL, which the chain bench reports as its leakage. "
        "With A high it includes the gate current of the load, which X feeds from VDD and which is listed as the "
        "load input. The device powers and the load input must add up to the total within "
        f"{BALANCE_SHARE * 100:g} % or {BALANCE_FLOOR * 1e15:g} fW, whichever is larger, or the run fails. "
        "A device that returns power to the supplies shows a negative share.",
        "",
        "## CMLS over CLS",
        "",
        "You can compare this table with the chain bench's leak_ratio. Each state is a ratio of totals, and the "
        "worse state sets the ratio.",
        "",
        "| Corner | VDDL (V) | A low | A high | Ratio |",
        "|---|---|---|---|---|",
    ]
    for (corner, vddl), (low, high, worse) in ratios(results, corners, vddls).items():
        lines.append(f"| {corner} | {vddl:g} | {low:.3f} | {high:.3f} | {worse:.3f} |")
    lines.append("")

    for cell in CELLS:
        lines += [f"## {cell}", "",
                  "Each entry gives the device's power in pW and, in parentheses, its gate current in pA.", ""]
        for corner in corners:
            keys = [(cell, corner.name, vddl, state) for vddl in vddls for state in bench.LEAK_STATES]
            lines += [f"### {corner.name} ({corner.process}, {corner.temp:g} C, VDD {corner.vdd:g} V)", "",
                      "| Device | " + " | ".join(f"{key[2]:g} V, A {key[3]}" for key in keys) + " |",
                      "|---" * (len(keys) + 1) + "|",
                      "| Total | " + " | ".join(figure(results[key].total_pw) for key in keys) + " |"]
            for device in results[keys[0]].devices:
                cells = [f"{figure(results[key].devices[device][0])} ({figure(results[key].devices[device][1])})" for key in keys]
                lines.append(f"| {device} | " + " | ".join(cells) + " |")
            lines += ["| Load input | " + " | ".join(figure(results[key].load_pw) for key in keys) + " |", ""]
    lines.append(f"{facts['simulations']} operating points on {facts['jobs']} workers took {facts['minutes']:.1f} minutes.")
    Path(path).write_text("\n".join(lines) + "\n")


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Split the leakage of each held shifter by device.")
    parser.add_argument("--schematic", action="store_true", help="use the schematic shifter netlists in views/spice")
    parser.add_argument("--out", type=Path, default=RUNS, help="run folder for the decks")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time")
    parser.add_argument("--results", type=Path, default=RESULTS, help="folder for leak_split.md and .csv")
    parser.add_argument("--views", type=Path, default=VIEWS, help="folder with spice/ of the hop cells")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="folder of the extracted netlists")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the specification's limits file")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    # Check the inputs and split the netlists
    errors = check_netlists(args.schematic, args.views, args.extracted)
    if errors:
        for error in errors:
            print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        corners, vddls = read_limits(args.limits)
        netlists = {cell: prepare(cell, args.schematic, args.views, args.extracted) for cell in CELLS}
    except SplitError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    load_text = netlist_path(LOAD, False, args.views, args.extracted).read_text()
    runs = points(corners, vddls)
    source = "schematic" if args.schematic else "extracted"
    print(f"{len(runs)} operating points of the {source} shifters in {args.out} on {args.jobs} workers", flush=True)

    # Solve every held copy once
    start = time.time()
    results, failures = {}, []
    tasks = [(point, netlists[point.cell], load_text, args.out / point.name) for point in runs]
    with multiprocessing.Pool(args.jobs) as pool:
        for point, result, error in pool.imap_unordered(_work, tasks):
            if error:
                failures.append(error)
                print(f"{point.name}: failed", flush=True)
                continue
            results[(point.cell, point.corner.name, point.vddl, point.state)] = result
            print(f"{point.name}: {result.total_pw:.4g} pW, devices {result.device_pw:.4g} pW, "
                  f"load input {result.load_pw:.3g} pW", flush=True)
    if failures:
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        return 1

    # Write the tables in the order of the points
    results = {key: results[key] for key in [(point.cell, point.corner.name, point.vddl, point.state) for point in runs]}
    command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])
    facts = {"command": command, "commit": commit(), "source": source, "simulations": len(runs), "jobs": args.jobs,
             "minutes": (time.time() - start) / 60}
    args.results.mkdir(parents=True, exist_ok=True)
    write_csv(args.results / "leak_split.csv", results, command, facts["commit"], source)
    write_markdown(args.results / "leak_split.md", results, corners, vddls, facts)
    for (corner, vddl), (_, _, worse) in ratios(results, corners, vddls).items():
        print(f"{corner} at VDDL {vddl:g} V: CMLS over CLS {worse:.3f}", flush=True)
    print(f"wrote leak_split.md and leak_split.csv in {args.results} after {facts['minutes']:.1f} minutes", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
