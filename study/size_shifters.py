# Shifter sizing search

import argparse
import csv
import math
import multiprocessing
import os
import random
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tech import template  # noqa: E402
from hoplib import spice, stage  # noqa: E402
from hoplib.bench import BenchError  # noqa: E402
from hoplib.extracted import ExtractedError, annotate, annotation  # noqa: E402
from hoplib.kit import commit  # noqa: E402

RUNS = ROOT / "build" / "runs" / "sizing"
EXTRACTED = ROOT / "build" / "extracted"
LIMITS = ROOT / "signoff" / "hop.limits.toml"
EXTRACT = "signoff extract signoff/hop.toml hop_lscls_1 hop_lscmls_1 hop_clkinvl_2"

# Rows of the locked specification that the search is held to or reports against
SWING_ROWS = ("cls_swing", "cmls_swing", "cls_swing_high_vdd", "cmls_swing_high_vdd",
              "cls_swing_cold_high_vdd", "cmls_swing_cold_high_vdd")
DELAY_ROWS = ("cmls_delay_typ", "cmls_delay_slow", "cmls_delay_cold", "cmls_delay_cold_high_vdd")
SKEW_ROWS = ("cmls_skew",)
RATIO_ROWS = ("cmls_faster_low",)
SWING_FIGURES = ("chain.cls_swing_pct", "chain.cmls_swing_pct")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class SimulationError(RuntimeError):
    pass


class SpecificationError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    process: str
    temp: float
    vdd: float
    vddl: float
    gated: bool = True

    @property
    def name(self):
        return f"{self.corner}_{self.vdd:.2f}_{self.vddl:.2f}"


@dataclass(frozen=True)
class Specification:
    gated: tuple
    printed: tuple
    swing_bounds: dict
    delay_bounds: dict
    skew_bounds: dict
    ratio_points: frozenset

    @staticmethod
    def key(point):
        return (point.corner, point.vdd, point.vddl)

    def swing_bound(self, point):
        return self.swing_bounds[self.key(point)]

    def delay_bound(self, point):
        return self.delay_bounds.get(self.key(point))

    def skew_bound(self, point):
        return self.skew_bounds.get(self.key(point))


# Reading the locked specification

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecificationError(f"{where} is {value!r}, not a number")
    return float(value)


def _values(value, where):
    values = value if isinstance(value, list) else [value]
    if not values:
        raise SpecificationError(f"{where} is empty")
    return [_number(item, where) for item in values]


def read_corners(data, path):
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
            "temp": _number(corner["temp"], f"{where} temp"),
            "vdd": _number(corner["vdd"], f"{where} vdd"),
            "vddl": _number(params["vddl"], f"{where} vddl"),
        }
    if not corners:
        raise SpecificationError(f"{path} has no [[corner]]")
    return corners


def read_row(rows, name, figures, bound, path):
    """Return a spec row by name, checked for its figure and a numeric bound."""
    found = [row for row in rows if row.get("name") == name]
    if len(found) != 1:
        raise SpecificationError(f"{path}: expected one [[spec]] row {name}, found {len(found)}")
    row = found[0]
    if row.get("figure") not in figures:
        raise SpecificationError(f"{path}: row {name} has figure {row.get('figure')!r}, expected {' or '.join(figures)}")
    if bound not in row:
        raise SpecificationError(f"{path}: row {name} has no {bound}")
    _number(row[bound], f"{path}: row {name} {bound}")
    return row


def row_points(row, corners, path):
    """Yield (corner, vdd, vddl list) for each corner that a row holds at."""
    where = f"{path}: row {row['name']}"
    at = row.get("at", {})
    if set(at) - {"vdd", "vddl"}:
        raise SpecificationError(f"{where} is held at {sorted(set(at) - {'vdd', 'vddl'})}, which the sizing bench cannot set")
    names = row.get("corners", list(corners))
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise SpecificationError(f"{where} names unknown corners {unknown}")
    for name in names:
        corner = corners[name]
        vdd = _number(at["vdd"], f"{where} vdd") if "vdd" in at else corner["vdd"]
        vddls = _values(at["vddl"], f"{where} vddl") if "vddl" in at else [corner["vddl"]]
        yield name, vdd, vddls


def row_bounds(rows, names, figure, corners, path):
    """Return {(corner, vdd, vddl): max} of a group of rows, the least where two rows meet."""
    found = {}
    for name in names:
        row = read_row(rows, name, (figure,), "max", path)
        for corner, vdd, vddls in row_points(row, corners, path):
            for vddl in vddls:
                key = (corner, vdd, vddl)
                found[key] = min(found.get(key, math.inf), float(row["max"]))
    return found


def read_specification(path=LIMITS):
    """Read the points and the bounds of the sizing search from the locked specification.

    The ends of each swing row's VDDL list are gated in the search, and the points between them are printed.
    """
    path = Path(path)
    if not path.is_file():
        raise SpecificationError(f"{path}: the locked specification is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecificationError(f"{path}: {error}") from None
    corners = read_corners(data, path)
    rows = data.get("spec", [])

    # Swing rows give the points and their strictest swing bound
    gated, printed, swing = {}, {}, {}
    for name in SWING_ROWS:
        row = read_row(rows, name, SWING_FIGURES, "min", path)
        for corner, vdd, vddls in row_points(row, corners, path):
            ends = (min(vddls), max(vddls))
            for vddl in vddls:
                point = Point(corner, corners[corner]["process"], corners[corner]["temp"], vdd, vddl, vddl in ends)
                key = (corner, vdd, vddl)
                (gated if point.gated else printed)[key] = point
                swing[key] = max(swing.get(key, -math.inf), float(row["min"]))
    printed = {key: point for key, point in printed.items() if key not in gated}

    # Other bounds at each point, the strictest where rows meet
    delay = row_bounds(rows, DELAY_ROWS, "chain.cmls_delay_ps", corners, path)
    skew = row_bounds(rows, SKEW_ROWS, "chain.cmls_skew_ps", corners, path)
    ratio = row_bounds(rows, RATIO_ROWS, "chain.delay_ratio", corners, path)
    ungated = sorted(key for key in delay if key not in gated)
    if ungated:
        raise SpecificationError(f"{path}: delay bounds at {ungated} have no gated swing point")
    unsimulated = sorted(key for key in {**skew, **ratio} if key not in gated and key not in printed)
    if unsimulated:
        raise SpecificationError(f"{path}: skew or ratio rows at {unsimulated} have no swing point")

    order = list(corners)
    gated = sorted(gated.values(), key=lambda point: (point.vddl, order.index(point.corner), point.vdd))
    printed = sorted(printed.values(), key=lambda point: (order.index(point.corner), point.vdd, point.vddl))
    return Specification(tuple(gated), tuple(printed), swing, delay, skew, frozenset(ratio))


# Testbench

def full_swing(result, limit):
    return bool(result["swing_pct"] >= limit and math.isfinite(result["rise_ps"]) and math.isfinite(result["fall_ps"]))


def simulate(dut_text, dut_name, point, folder, load_text):
    """Run one chain stage of an annotated shifter netlist in folder and return its figures."""
    try:
        return stage.run(folder, dut_text, dut_name, load_text, point.process, point.temp, point.vdd, point.vddl)
    except BenchError as error:
        raise SimulationError(str(error)) from None


def drawn_layout(cell_name, extracted=EXTRACTED):
    """Return the annotation of a shifter from its last extraction, and the extracted clock inverter.

    The extraction must belong to the committed schematic, whose widths it is checked against.
    """
    paths = [Path(extracted) / f"{name}.spice" for name in (cell_name, stage.LOAD)]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SpecificationError(f"{', '.join(missing)} missing: run `{EXTRACT}` first")
    schematic = ROOT / "views" / "spice" / f"{cell_name}.spice"
    try:
        note = annotation(paths[0], spice.read(schematic, cell_name))
    except ExtractedError as error:
        raise SpecificationError(f"{error}; run `{EXTRACT}` again after a resize") from None
    return note, paths[1].read_text()


# Search space

FINGER_BUDGET = {"hop_lscls_1": 9, "hop_lscmls_1": 10}
COLUMN = 0.38
MIN_WIDTH = 0.15
MIN_LENGTH = 0.13
SETTLE_LIMIT_PS = 3500.0
DELAY_GOAL = 0.8
DELAY_BIN = 0.005

# Widest total width and longest length tried for each device
RANGES = {
    "mil_p": (2.46, 0.13),
    "mil_n": (2.36, 0.13),
    "mtg_n": (1.18, 0.13),
    "mtg_p": (1.64, 0.13),
    "mn1": (2.36, 0.13),
    "mn2": (2.36, 0.13),
    "mp1": (1.18, 0.80),
    "mp2": (1.18, 0.80),
    "mp3": (2.36, 0.13),
    "mp4": (2.36, 0.13),
    "mor_p": (1.18, 0.13),
    "mor_n": (1.18, 0.13),
    "mou_p2": (2.36, 0.13),
    "mou_p1": (2.36, 0.13),
    "mod_n1": (1.18, 0.13),
    "mod_n2": (2.36, 0.13),
    "mod_n3": (2.36, 0.13),
}

# The CMLS's series pmos take over the contention, so its cross-coupled pair stays short
LENGTH_LIMIT = {"hop_lscls_1": 0.80, "hop_lscmls_1": 0.40}


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str

    @property
    def fingers(self):
        return _FINGERS.setdefault(self.name, drawn_fingers(self))

    def devices(self):
        from hoplib.shifter import devices
        return devices(self.kind)

    def bands(self):
        from hoplib.shifter import band
        return {device: band(device, self.kind) for device in self.devices()}

    def netlist(self, sizes):
        from hoplib.netlist import spice_text
        from hoplib.shifter import shifter
        return spice_text(shifter(self.name, self.kind, sizes), f"study/size_shifters.py for {self.name}")


CELLS = (Cell("hop_lscls_1", "cls"), Cell("hop_lscmls_1", "cmls"))
_FINGERS = {}


def snap(value, step=0.01):
    return round(round(value / step) * step, 3)


def drawn_fingers(cell):
    """Return {device: fingers} of the committed netlist, which the cell's stick draws."""
    return {device: fingers for device, (_, _, fingers) in committed_sizes(cell)[1].items()}


def widest(device, cell, bands):
    """Return the widest total width of a device inside its drawn fingers."""
    return min(RANGES[device][0], cell.fingers[device] * template.FINGER_LIMIT[bands[device]])


def decode(vector, bands, cell):
    """Turn {device: (log width, length)} into {device: (w_total, l, ng)} on the 10 nm grid, in the drawn fingers."""
    sizes = {}
    for device, (log_width, length) in vector.items():
        limit = template.FINGER_LIMIT[bands[device]]
        width = math.exp(log_width)
        fingers = cell.fingers[device]
        finger = min(limit, max(MIN_WIDTH, snap(width / fingers)))
        length = min(LENGTH_LIMIT[cell.name], max(MIN_LENGTH, snap(length)))
        sizes[device] = (snap(finger * fingers), length, fingers)
    return sizes


def finger_totals(sizes, bands):
    totals = {"pl": 0, "n": 0, "ph": 0}
    for device, (_, _, fingers) in sizes.items():
        totals[bands[device]] += fingers
    return totals


def band_spans(sizes, bands):
    spans = {"pl": 0.0, "n": 0.0, "ph": 0.0}
    for device, (_, length, fingers) in sizes.items():
        spans[bands[device]] += fingers * (length + COLUMN)
    return spans


def fits(sizes, bands, cell):
    budget = FINGER_BUDGET[cell.name]
    if finger_totals(sizes, bands)["n"] > budget:
        return False
    return max(band_spans(sizes, bands).values()) <= budget * (MIN_LENGTH + COLUMN) + 1e-9


def gate_area(sizes):
    return sum(width * length for width, length, _ in sizes.values())


def random_vector(rng, cell):
    vector = {}
    bands = cell.bands()
    for device in cell.devices():
        longest = min(RANGES[device][1], LENGTH_LIMIT[cell.name])
        top = widest(device, cell, bands)
        vector[device] = (rng.uniform(math.log(MIN_WIDTH), math.log(top)), rng.uniform(MIN_LENGTH, longest))
    return vector


def start_vector(cell):
    """Return the first candidate: the drawn cell's own sizes."""
    return {device: (math.log(width), length) for device, (width, length, _) in committed_sizes(cell)[1].items()}


def mutate(vector, rng, sigma, cell):
    child = dict(vector)
    devices = list(child)
    bands = cell.bands()
    for device in rng.sample(devices, rng.randint(1, 4)):
        longest = min(RANGES[device][1], LENGTH_LIMIT[cell.name])
        log_width, length = child[device]
        top = math.log(widest(device, cell, bands))
        log_width = min(top, max(math.log(MIN_WIDTH), log_width + rng.gauss(0, sigma)))
        if longest > MIN_LENGTH:
            length = min(longest, max(MIN_LENGTH, length + rng.gauss(0, sigma * 0.3)))
        child[device] = (log_width, length)
    return child


# Scoring

def worst_delay(result):
    return max(result["rise_ps"], result["fall_ps"])


def shortfall(results, spec):
    """Sum how far a candidate misses full swing and the settle limit over the gated points."""
    total = 0.0
    for point, result in results.items():
        if result is None:
            total += 10.0
            continue
        total += max(0.0, spec.swing_bound(point) - result["swing_pct"]) / 10.0
        delay = worst_delay(result)
        total += 10.0 if not math.isfinite(delay) else max(0.0, delay - SETTLE_LIMIT_PS) / SETTLE_LIMIT_PS
    return total


def delay_ratio(results, spec):
    """Return the worst CMLS delay over its bound, across the points that have one."""
    ratios = [worst_delay(result) / spec.delay_bound(point) for point, result in results.items() if spec.delay_bound(point)]
    if not ratios:
        raise SpecificationError("no simulated point has a CMLS delay bound")
    return max(ratios)


def skew_ratio(results, spec):
    """Return the worst skew magnitude over its bound, across the points that have one."""
    ratios = [abs(result["skew_ps"]) / spec.skew_bound(point) for point, result in results.items() if spec.skew_bound(point)]
    if not ratios:
        raise SpecificationError("no simulated point has a skew bound")
    return max(ratios)


def goal_ratio(cell, results, spec):
    """Return how far a full-swing candidate is from its goals: balanced edges and delay for the CMLS.

    The CLS is the paper's reference, so it has none beyond full swing, and area decides.
    """
    if cell.kind != "cmls":
        return 0.0
    return max(skew_ratio(results, spec), delay_ratio(results, spec))


def score(cell, sizes, results, spec):
    """Return a sortable score: full swing first, then the skew and delay goals, then gate area.

    The goal ratio is binned to DELAY_BIN, so that gate area decides between sizings in the same bin.
    """
    missed = shortfall(results, spec)
    if missed > 0:
        return (2, missed, 0.0)
    ratio = goal_ratio(cell, results, spec)
    if ratio > DELAY_GOAL:
        return (1, math.ceil(ratio / DELAY_BIN) * DELAY_BIN, gate_area(sizes))
    return (0, 0.0, gate_area(sizes))


# Process pool

def _worker_folder():
    identity = multiprocessing.current_process()._identity
    return RUNS / f"worker{identity[0] if identity else 0}"


def _run(task):
    dut_text, dut_name, point, load_text = task
    try:
        return simulate(dut_text, dut_name, point, _worker_folder(), load_text)
    except SimulationError as error:
        return str(error)


class Evaluator:
    """Runs sizings in the search bench, each annotated with its cell's drawn wiring and diffusion."""

    def __init__(self, pool, layouts):
        self.pool = pool
        self.layouts = layouts
        self.simulations = 0
        self.failures = []

    def run(self, cell, batch, points):
        """Simulate a batch of sizings at the given points; return one {point: result} per sizing."""
        return self.run_texts(cell, [cell.netlist(sizes) for sizes in batch], points)

    def run_texts(self, cell, texts, points):
        note, load_text = self.layouts[cell.name]
        try:
            texts = [annotate(text, note) for text in texts]
        except ExtractedError as error:
            raise SpecificationError(str(error)) from None
        tasks = [(text, cell.name, point, load_text) for text in texts for point in points]
        outputs = self.pool.map(_run, tasks, chunksize=1)
        self.simulations += len(tasks)
        results = []
        for index in range(len(texts)):
            chunk = outputs[index * len(points):(index + 1) * len(points)]
            entry = {}
            for point, output in zip(points, chunk):
                if isinstance(output, str):
                    self.failures.append(f"{cell.name} {point.name}: {output}")
                    entry[point] = None
                else:
                    entry[point] = output
            results.append(entry)
        return results


# Search

def search(cell, evaluator, rng, samples, generations, children, spec):
    bands = cell.bands()

    def draw(make):
        for _ in range(1000):
            vector = make()
            sizes = decode(vector, bands, cell)
            if fits(sizes, bands, cell):
                return vector, sizes
        raise RuntimeError(f"{cell.name}: no sizing inside the finger budget after 1000 draws")

    # Sample the space at random
    batch = [(start_vector(cell), decode(start_vector(cell), bands, cell))]
    batch += [draw(lambda: random_vector(rng, cell)) for _ in range(samples - 1)]
    results = evaluator.run(cell, [sizes for _, sizes in batch], spec.gated)
    scored = [(score(cell, sizes, result, spec), vector, sizes, result) for (vector, sizes), result in zip(batch, results)]
    best = min(scored, key=lambda item: item[0])
    feasible = sum(1 for item in scored if item[0][0] < 2)
    summary = {"random_passed": feasible}
    print(f"{cell.name}: {samples} random sizings, {feasible} at full swing, best score {score_text(best[0])}", flush=True)

    # Refine the best with a (1 + children) evolution strategy
    sigma = 0.3
    for generation in range(generations):
        batch = [draw(lambda: mutate(best[1], rng, sigma, cell)) for _ in range(children)]
        results = evaluator.run(cell, [sizes for _, sizes in batch], spec.gated)
        improved = False
        for (vector, sizes), result in zip(batch, results):
            candidate = (score(cell, sizes, result, spec), vector, sizes, result)
            if candidate[0] < best[0]:
                best = candidate
                improved = True
        sigma = min(0.6, sigma * 1.25) if improved else max(0.05, sigma * 0.9)
        print(f"{cell.name}: generation {generation + 1}/{generations}, best score {score_text(best[0])}, step {sigma:.3f}", flush=True)

    summary["score"] = best[0]
    return best[2], summary


# Report

COMMAND = ".venv-hdl/bin/python study/size_shifters.py"
BAND_NAMES = {"pl": "VDDL pmos", "n": "nmos", "ph": "VDD pmos"}
FIELDS = ("swing_pct", "high_pct", "low_pct", "rise_ps", "fall_ps", "skew_ps", "energy_vdd_fj", "energy_vddl_fj")
BENCH_TEXT = (
    "The bench is one stage of the chain bench: the ideal 100 MHz clock drives `hop_clkinvl_2`, a first shifter, "
    "a second `hop_clkinvl_2`, the measured shifter, a third `hop_clkinvl_2` and a last shifter, all copies of the "
    "candidate, so that the measured shifter has the chain's driver, load and input slope. "
    "`hop_clkinvl_2` is its extracted netlist. The candidate is its schematic netlist with the wiring of the last "
    "extraction of its drawn cell, every capacitor between the same nets, and each device's drain and source "
    "diffusion from that extraction per um of width, so that the diffusion follows a candidate's widths. "
    "Its devices are simulated with `pre_layout=0`, as the extracted ones are, because the kit's models otherwise add "
    "their own overlap and fringe capacitance on top of the extracted wiring. "
    f"Each run lasts {stage.STOP * 1e9:.0f} ns with a {stage.STEP * 1e12:.0f} ps maximum step, as the chain does, "
    f"and is measured after {stage.SETTLE * 1e9:.0f} ns. "
    "The figures are the chain bench's: delays from A at VDDL/2 to X at VDD/2, each the worst over the measured edges, "
    "the skew as rising minus falling delay, the swing as the high margin plus the low margin of X less 100 % of VDD, "
    "and energy per cycle from the measured shifter's own VDD and VDDL. "
    "`tests/test_stage.py` holds the bench to a hand calculation on a switch-and-capacitor cell and to the extracted "
    "chain at typ, VDDL 0.65 V."
)


def number(value, digits=0):
    if value is None or not math.isfinite(value):
        return "no switch"
    return f"{value:.{digits}f}"


def passes(result, point, spec):
    return result is not None and full_swing(result, spec.swing_bound(point))


def write_csv(path, finals, spec, command):
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by study/size_shifters.py, do not edit\n# command: {command}\n")
        writer = csv.writer(stream)
        writer.writerow(["cell", "point", "corner", "vdd", "vddl", "gated", *FIELDS, "full_swing"])
        for cell, (_, results) in finals.items():
            for point, result in results.items():
                values = [""] * len(FIELDS) if result is None else [f"{result[field]:.2f}" for field in FIELDS]
                writer.writerow([cell.name, point.name, point.corner, point.vdd, point.vddl, int(point.gated), *values,
                                 int(passes(result, point, spec))])


def search_lines(facts, spec):
    delays = ", ".join(f"{bound:.0f} ps at {corner}, VDD {vdd:.2f} V and VDDL {vddl:.2f} V"
                       for (corner, vdd, vddl), bound in spec.delay_bounds.items())
    skews = ", ".join(f"{bound:.0f} ps at {corner}, VDD {vdd:.2f} V and VDDL {vddl:.2f} V"
                      for (corner, vdd, vddl), bound in spec.skew_bounds.items()
                      if any(spec.key(point) == (corner, vdd, vddl) for point in spec.gated))
    return [
        f"The search scored every candidate at the {len(spec.gated)} gated points at once. "
        f"A candidate passed when X reached the swing of its row at every point and each edge of X crossed VDD/2 within "
        f"{SETTLE_LIMIT_PS / 1000:.1f} ns, 70 % of the half period, to leave room for mismatch. "
        f"Among passing candidates, the CMLS was then driven to {DELAY_GOAL:.1f} times its skew bounds "
        f"({skews}) and its delay bounds on the worse edge ({delays}), and both cells were then driven to the least gate area. "
        f"The worse of the CMLS's ratios is rounded up to steps of {DELAY_BIN:.3f}, so that area decides between sizings in the same step. "
        "The CLS, the paper's reference, was scored on full swing and area alone. "
        "The first candidate is the drawn cell's own sizing. "
        "Every device keeps the finger count of the drawn cell, so that the committed sticks still hold it, "
        "and finger widths and lengths are on a 10 nm grid.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Seed | {facts['seed']} |",
        f"| Candidates per cell | {facts['samples']} random, then {facts['generations']} generations of {facts['children']} |",
        f"| Simulations in the search | {facts['search_simulations']} |",
        f"| Simulations of the final table | {facts['final_simulations']} |",
        f"| Failed simulations | {facts['failed']} |",
        f"| Workers | {facts['workers']} |",
        *[f"| {cell.name} | {summary['random_passed']} random candidates passed, final score {score_text(summary['score'])} |"
          if summary else f"| {cell.name} | not searched in this run; the drawn sizes were kept |"
          for cell, summary in facts["summaries"].items()],
        f"| Wall time | {facts['minutes']:.1f} minutes |",
        "",
    ]


def size_lines(finals):
    lines = ["## Sizes", "", "Widths are the total over all fingers, as the kit's device takes them.", ""]
    for cell, (sizes, _) in finals.items():
        bands = cell.bands()
        lines += [f"### {cell.name}", "", "| Device | Band | w (um) | l (um) | ng |", "|---|---|---|---|---|"]
        for device, (width, length, fingers) in sizes.items():
            lines.append(f"| {device} | {BAND_NAMES[bands[device]]} | {width:.2f} | {length:.2f} | {fingers} |")
        lines.append("")

    lines += ["## Fingers per band", "", "| Cell | VDDL pmos | nmos | VDD pmos | Widest band span (um) | Gate area (um2) |", "|---|---|---|---|---|---|"]
    for cell, (sizes, _) in finals.items():
        bands = cell.bands()
        totals = finger_totals(sizes, bands)
        span = max(band_spans(sizes, bands).values())
        lines.append(f"| {cell.name} | {totals['pl']} | {totals['n']} | {totals['ph']} | {span:.2f} | {gate_area(sizes):.2f} |")
    return lines + ["", "The span counts 0.38 um plus the gate length for each finger, without the cell edges.", ""]


def result_lines(finals, spec):
    lines = ["## Results", ""]
    for cell, (_, results) in finals.items():
        lines += [
            f"### {cell.name}",
            "",
            "| Corner | VDD (V) | VDDL (V) | Gated | Swing (%) | Rise (ps) | Fall (ps) | Skew (ps) | E from VDD (fJ) | E from VDDL (fJ) |",
            "|---|---|---|---|---|---|---|---|---|---|",
        ]
        for point, result in results.items():
            gated = "yes" if point.gated else "no"
            if result is None:
                lines.append(f"| {point.corner} | {point.vdd:.2f} | {point.vddl:.2f} | {gated} | failed | | | | | |")
                continue
            lines.append(
                f"| {point.corner} | {point.vdd:.2f} | {point.vddl:.2f} | {gated} | {result['swing_pct']:.1f} "
                f"| {number(result['rise_ps'])} | {number(result['fall_ps'])} | {number(result['skew_ps'])} "
                f"| {result['energy_vdd_fj']:.1f} | {result['energy_vddl_fj']:.1f} |"
            )
        lines.append("")

    lines += ["## CMLS against CLS", "", "| Corner | VDD (V) | VDDL (V) | Mean delay CLS (ps) | Mean delay CMLS (ps) | Delay ratio | Energy ratio |",
              "|---|---|---|---|---|---|---|"]
    (_, (_, cls_results)), (_, (_, cmls_results)) = finals.items()
    for point in cls_results:
        old, new = cls_results[point], cmls_results.get(point)
        if spec.key(point) not in spec.ratio_points or old is None or new is None:
            continue
        old_delay = (old["rise_ps"] + old["fall_ps"]) / 2
        new_delay = (new["rise_ps"] + new["fall_ps"]) / 2
        old_energy = old["energy_vdd_fj"] + old["energy_vddl_fj"]
        new_energy = new["energy_vdd_fj"] + new["energy_vddl_fj"]
        lines.append(f"| {point.corner} | {point.vdd:.2f} | {point.vddl:.2f} | {number(old_delay)} | {number(new_delay)} "
                     f"| {new_delay / old_delay:.2f} | {new_energy / old_energy:.2f} |")
    return lines + [""]


def outcome_lines(finals, spec):
    lines = ["## Outcome", ""]
    for cell, (_, results) in finals.items():
        gated = {point: result for point, result in results.items() if point.gated}
        misses = [point.name for point, result in gated.items() if not passes(result, point, spec)]
        slow = [point.name for point, result in gated.items() if result is not None and worst_delay(result) > SETTLE_LIMIT_PS]
        if misses:
            lines.append(f"{cell.name} misses full swing at {', '.join(misses)}.")
        else:
            lines.append(f"{cell.name} reaches full swing at every gated point.")
        if slow:
            lines.append(f"Its output crosses VDD/2 later than {SETTLE_LIMIT_PS / 1000:.1f} ns at {', '.join(slow)}.")
        if cell.kind == "cmls":
            for point, result in results.items():
                bound = spec.delay_bound(point)
                if result is None or bound is None:
                    continue
                mean = (result["rise_ps"] + result["fall_ps"]) / 2
                verdict = "meets" if max(mean, worst_delay(result)) <= bound else "misses"
                lines.append(
                    f"At {point.corner}, VDD {point.vdd:.2f} V and VDDL {point.vddl:.2f} V it {verdict} its {bound:.0f} ps delay bound "
                    f"with {number(mean)} ps mean and {number(worst_delay(result))} ps on the worse edge."
                )
            skewed = [
                f"{point.corner} {point.vddl:.2f} V ({number(result['skew_ps'])} ps against {spec.skew_bound(point):.0f})"
                for point, result in results.items()
                if result is not None and spec.skew_bound(point) is not None and abs(result["skew_ps"]) > spec.skew_bound(point)
            ]
            if skewed:
                lines.append(f"Its skew magnitude is above its bound at {', '.join(skewed)}.")
        lines.append("")
    return lines


def write_markdown(path, finals, facts, spec):
    if facts["search"]:
        title, made = "Shifter sizing", f"`{facts['command']}`"
        method = "Both shifters were sized on the schematic netlist written by `hoplib/shifter.py`. "
    else:
        title, made = "Committed shifters at the sizing points", f"`{facts['command']}`"
        method = ("The committed schematic netlists in `views/spice` were simulated, without a search, "
                  f"at the {len(spec.gated)} gated and {len(spec.printed)} printed points of the sizing search. ")
    lines = [
        f"# {title}",
        "",
        f"This file is generated by `study/size_shifters.py`, do not edit. It was made with {made} from the repository root, at commit {facts['commit']}.",
        "",
        method + "The points and bounds are read from the locked specification. " + BENCH_TEXT,
        "",
    ]
    if facts["search"]:
        lines += search_lines(facts, spec)
    else:
        lines += [f"{facts['final_simulations']} simulations on {facts['workers']} workers took {facts['minutes']:.1f} minutes, "
                  f"and {facts['failed']} failed.", ""]
    lines += size_lines(finals) + result_lines(finals, spec) + outcome_lines(finals, spec)
    if facts["failures"]:
        lines += ["", "Simulations that failed:", ""]
        lines += [f"- {failure}" for failure in facts["failures"][:20]]
    lines.append("")
    Path(path).write_text("\n".join(lines))


def score_text(score):
    tier, value, area = score
    if tier == 2:
        return f"short of the pass rules by {value:.3f}"
    if tier == 1:
        return f"skew or delay at {value:.3f} of its bounds, gate area {area:.3f} um2"
    return f"gate area {area:.3f} um2"


def sizes_literal(sizes):
    rows = [f'    "{device}": ({width:.2f}, {length:.2f}, {fingers}),' for device, (width, length, fingers) in sizes.items()]
    return "\n".join(["SIZES = {", *rows, "}"])


def committed_sizes(cell):
    """Return the committed netlist of a shifter and its sizes as {device: (w_total, l, ng)}."""
    from hoplib import spice
    path = ROOT / "views" / "spice" / f"{cell.name}.spice"
    schematic = spice.read(path, cell.name)
    if set(schematic.devices) != set(cell.devices()):
        raise SpecificationError(f"{path}: devices {sorted(schematic.devices)} are not those of the {cell.kind} table")
    sizes = {name: (device.w, device.l, device.ng) for name, device in schematic.devices.items()}
    return path.read_text(), sizes


def main():
    parser = argparse.ArgumentParser(description="Size the CLS and CMLS over the gated points.")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--samples", type=int, default=120)
    parser.add_argument("--generations", type=int, default=90)
    parser.add_argument("--children", type=int, default=6)
    parser.add_argument("--workers", type=int, default=max(1, min(6, (os.cpu_count() or 3) - 2)))
    parser.add_argument("--cell", action="append", choices=[cell.name for cell in CELLS],
                        help="search only this cell and keep the other's drawn sizes (may be given twice)")
    parser.add_argument("--committed", action="store_true", help="simulate the committed netlists at every point, without a search")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the locked specification")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="folder of the last extraction of both shifters and hop_clkinvl_2")
    parser.add_argument("--out", type=Path, default=ROOT / "results", help="folder for the tables")
    args = parser.parse_args()

    try:
        spec = read_specification(args.limits)
    except SpecificationError as error:
        sys.exit(f"error: {error}")
    print(f"{len(spec.gated)} gated and {len(spec.printed)} printed points from {args.limits}", flush=True)
    try:
        layouts = {cell.name: drawn_layout(cell.name, args.extracted) for cell in CELLS}
    except SpecificationError as error:
        sys.exit(f"error: {error}")
    RUNS.mkdir(parents=True, exist_ok=True)
    start = time.time()
    with multiprocessing.Pool(args.workers) as pool:
        evaluator = Evaluator(pool, layouts)
        finals, summaries = {}, {}
        if args.committed:
            for cell in CELLS:
                text, sizes = committed_sizes(cell)
                print(f"{cell.name}: simulating the committed netlist", flush=True)
                finals[cell] = (sizes, evaluator.run_texts(cell, [text], spec.gated + spec.printed)[0])
            search_simulations = 0
        else:
            best = {}
            for cell in CELLS:
                if args.cell and cell.name not in args.cell:
                    best[cell], summaries[cell] = committed_sizes(cell)[1], None
                    continue
                rng = random.Random(f"{args.seed}:{cell.name}")
                best[cell], summaries[cell] = search(cell, evaluator, rng, args.samples, args.generations, args.children, spec)
            search_simulations = evaluator.simulations

            # Simulate the chosen sizes at every point
            for cell in CELLS:
                results = evaluator.run(cell, [best[cell]], spec.gated + spec.printed)[0]
                finals[cell] = (best[cell], results)
                print(f"{cell.name}:\n{sizes_literal(best[cell])}", flush=True)

    facts = {
        "command": " ".join([COMMAND, *sys.argv[1:]]),
        "search": not args.committed,
        "commit": commit(),
        "seed": args.seed,
        "samples": args.samples,
        "generations": args.generations,
        "children": args.children,
        "workers": args.workers,
        "search_simulations": search_simulations,
        "final_simulations": evaluator.simulations - search_simulations,
        "failed": len(evaluator.failures),
        "failures": evaluator.failures,
        "minutes": (time.time() - start) / 60,
        "summaries": summaries,
    }
    stem = "committed_points" if args.committed else "sizing"
    command = " ".join([COMMAND, *sys.argv[1:]])
    args.out.mkdir(parents=True, exist_ok=True)
    write_csv(args.out / f"{stem}.csv", finals, spec, command)
    write_markdown(args.out / f"{stem}.md", finals, facts, spec)
    print(f"wrote {stem}.md and {stem}.csv in {args.out} after {facts['minutes']:.1f} minutes", flush=True)


if __name__ == "__main__":
    main()
