# Shifter sizing search

import argparse
import csv
import math
import multiprocessing
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tech import template  # noqa: E402
from hoplib import bench, spice, stage  # noqa: E402
from hoplib.bench import BenchError  # noqa: E402
from hoplib.extracted import ExtractedError, annotate, annotation  # noqa: E402
from hoplib.kit import MODELS, commit, spiceinit  # noqa: E402
from hoplib import specification  # noqa: E402
from hoplib.specification import SpecificationError, load_specification, read_corners  # noqa: E402

RUNS = ROOT / "build" / "runs" / "sizing"
EXTRACTED = ROOT / "build" / "extracted"
LIMITS = ROOT / "signoff" / "hop.limits.toml"
EXTRACT = "signoff extract signoff/hop.toml hop_lscls_1 hop_lscmls_1 hop_clkinvl_2"

# Rows of the locked specification that the search is held to or reports against
SWING_ROWS = ("cls_swing", "cmls_swing", "cls_swing_high_vdd", "cmls_swing_high_vdd",
              "cls_swing_cold_high_vdd", "cmls_swing_cold_high_vdd")
SWING_FIGURES = ("chain.cls_swing_pct", "chain.cmls_swing_pct")
OVERSHOOT_ROWS = ("cls_overshoot", "cmls_overshoot")
OVERSHOOT_FIGURES = ("chain.cls_overshoot_pct", "chain.cmls_overshoot_pct")
TYPICAL_DELAY_ROW = "cmls_delay_typ"
DELAY_ROWS = (TYPICAL_DELAY_ROW, "cmls_delay_slow", "cmls_delay_cold", "cmls_delay_cold_high_vdd")
DELAY_FIGURE = "chain.cmls_delay_ps"
SKEW_ROW = "cmls_skew"
SKEW_RANGE_ROW = "cmls_skew_range"
SKEW_FIGURE = "chain.cmls_skew_ps"
DELAY_RATIO_ROW = "cmls_faster_low"
ENERGY_RATIO_ROW = "cmls_energy_low"
LEAK_ROW = "cmls_leak"


class SimulationError(RuntimeError):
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
    """Points and bounds of the sizing study, each bound as {(corner, vdd, vddl): value}."""

    gated: tuple
    printed: tuple
    swing_bounds: dict
    delay_bounds: dict
    skew_bounds: dict
    overshoot_bounds: dict = field(default_factory=dict)
    hard_delay_bounds: dict = field(default_factory=dict)
    typical_delay_bounds: dict = field(default_factory=dict)
    range_skew_bounds: dict = field(default_factory=dict)
    delay_ratio_bounds: dict = field(default_factory=dict)
    energy_ratio_bounds: dict = field(default_factory=dict)
    leak_bounds: dict = field(default_factory=dict)
    leak_points: tuple = ()

    @staticmethod
    def key(point):
        return (point.corner, point.vdd, point.vddl)

    @property
    def ratio_points(self):
        return frozenset(self.delay_ratio_bounds) | frozenset(self.energy_ratio_bounds)

    @property
    def search_points(self):
        """The gated points, and the printed ones that hold a skew or ratio bound."""
        bound = set(self.skew_bounds) | self.ratio_points
        return self.gated + tuple(point for point in self.printed if self.key(point) in bound)

    def swing_bound(self, point):
        return self.swing_bounds[self.key(point)]

    def delay_bound(self, point):
        return self.delay_bounds.get(self.key(point))

    def skew_bound(self, point):
        return self.skew_bounds.get(self.key(point))


# Reading the locked specification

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
    specification.number(row[bound], f"{path}: row {name} {bound}")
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
        vdd = specification.number(at["vdd"], f"{where} vdd") if "vdd" in at else corner["vdd"]
        vddls = specification.numbers(at["vddl"], f"{where} vddl") if "vddl" in at else [corner["vddl"]]
        yield name, vdd, vddls


def row_bounds(rows, names, figures, corners, path, bound="max"):
    """Return {(corner, vdd, vddl): bound} of a group of rows, the strictest where two rows meet."""
    strictest = min if bound == "max" else max
    found = {}
    for name in names:
        row = read_row(rows, name, figures, bound, path)
        for corner, vdd, vddls in row_points(row, corners, path):
            for vddl in vddls:
                key = (corner, vdd, vddl)
                value = float(row[bound])
                found[key] = strictest(found[key], value) if key in found else value
    return found


def corner_point(corners, key, gated=False):
    corner, vdd, vddl = key
    return Point(corner, corners[corner]["process"], corners[corner]["temp"], vdd, vddl, gated)


def read_specification(path=LIMITS):
    """Read the points and the bounds of the sizing study from the locked specification.

    The ends of each swing row's VDDL list are gated points, and the points between them are printed.
    """
    path = Path(path)
    data = load_specification(path)
    corners = read_corners(data, path)
    rows = data.get("spec", [])

    # Take the points from the swing rows
    gated, printed = {}, {}
    for name in SWING_ROWS:
        row = read_row(rows, name, SWING_FIGURES, "min", path)
        for corner, vdd, vddls in row_points(row, corners, path):
            ends = (min(vddls), max(vddls))
            for vddl in vddls:
                key = (corner, vdd, vddl)
                point = corner_point(corners, key, vddl in ends)
                (gated if point.gated else printed)[key] = point
    printed = {key: point for key, point in printed.items() if key not in gated}

    # Read every bound, the strictest where rows meet
    swing = row_bounds(rows, SWING_ROWS, SWING_FIGURES, corners, path, "min")
    overshoot = row_bounds(rows, OVERSHOOT_ROWS, OVERSHOOT_FIGURES, corners, path)
    delay = row_bounds(rows, DELAY_ROWS, (DELAY_FIGURE,), corners, path)
    typical = row_bounds(rows, (TYPICAL_DELAY_ROW,), (DELAY_FIGURE,), corners, path)
    hard = row_bounds(rows, [name for name in DELAY_ROWS if name != TYPICAL_DELAY_ROW], (DELAY_FIGURE,), corners, path)
    skew = row_bounds(rows, (SKEW_ROW,), (SKEW_FIGURE,), corners, path)
    range_skew = row_bounds(rows, (SKEW_RANGE_ROW,), (SKEW_FIGURE,), corners, path)
    delay_ratio = row_bounds(rows, (DELAY_RATIO_ROW,), ("chain.delay_ratio",), corners, path)
    energy_ratio = row_bounds(rows, (ENERGY_RATIO_ROW,), ("chain.energy_ratio",), corners, path)
    leak = row_bounds(rows, (LEAK_ROW,), ("chain.leak_ratio",), corners, path)

    # Check that every bound lies on a simulated point
    ungated = sorted(key for key in delay if key not in gated)
    if ungated:
        raise SpecificationError(f"{path}: delay bounds at {ungated} have no gated swing point")
    others = {**skew, **range_skew, **delay_ratio, **energy_ratio}
    unsimulated = sorted(key for key in others if key not in gated and key not in printed)
    if unsimulated:
        raise SpecificationError(f"{path}: skew or ratio rows at {unsimulated} have no swing point")

    order = list(corners)
    gated = sorted(gated.values(), key=lambda point: (point.vddl, order.index(point.corner), point.vdd))
    printed = sorted(printed.values(), key=lambda point: (order.index(point.corner), point.vdd, point.vddl))
    leak_points = [corner_point(corners, key) for key in leak]
    leak_points.sort(key=lambda point: (order.index(point.corner), point.vdd, point.vddl))
    return Specification(
        gated=tuple(gated), printed=tuple(printed), swing_bounds=swing, delay_bounds=delay, skew_bounds=skew,
        overshoot_bounds=overshoot, hard_delay_bounds=hard, typical_delay_bounds=typical,
        range_skew_bounds=range_skew, delay_ratio_bounds=delay_ratio, energy_ratio_bounds=energy_ratio,
        leak_bounds=leak, leak_points=tuple(leak_points))


# Testbenches

def full_swing(result, limit):
    return bool(result["swing_pct"] >= limit and math.isfinite(result["rise_ps"]) and math.isfinite(result["fall_ps"]))


def simulate(dut_text, dut_name, point, folder, load_text):
    """Run one chain stage of an annotated shifter netlist in folder and return its figures."""
    try:
        return stage.run(folder, dut_text, dut_name, load_text, point.process, point.temp, point.vdd, point.vddl)
    except BenchError as error:
        raise SimulationError(str(error)) from None


def held_leakage(folder, dut_text, dut_name, kind, point, state, load_text, decks=None):
    """Solve one held copy of a shifter in folder with the chain's own leakage deck and return its power in nW.

    The deck takes its models, corner and supplies from a small header deck, as it takes them from the chain's
    run deck in signoff, and the shifter and the load are included from files beside it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "shifter.spice").write_text(dut_text)
    (folder / "load.spice").write_text(load_text)
    (folder / "corner.sp").write_text("\n".join([
        f"* {dut_name} held with A {state}, {point.name}",
        f".lib {MODELS} mos_{point.process}",
        f".temp {point.temp:g}",
        f".param vdd={point.vdd:g}",
        f".param vddl={point.vddl:g}",
        ".include shifter.spice",
        ".include load.spice",
        "",
    ]))
    name = f"leak_{kind}_{state}"
    log = folder / f"{name}.log"
    if log.exists():
        log.unlink()
    try:
        template_deck = (decks or bench.LEAK_DECKS)[(kind, state)]
        (folder / f"{name}.sp").write_text(bench.leak_deck(folder / "corner.sp", template_deck))
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
        log.write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"ngspice exited with {done.returncode}")
        return bench.held_leakage(log, state)
    except BenchError as error:
        raise SimulationError(f"{log}: {error}") from None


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


# Cells

MIN_WIDTH = 0.15


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str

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


CLS = Cell("hop_lscls_1", "cls")
CMLS = Cell("hop_lscmls_1", "cmls")
CELLS = (CLS, CMLS)


def output_stage():
    from hoplib.shifter import OUTPUT_STAGE
    return tuple(OUTPUT_STAGE)


def snap(value, step=0.01):
    return round(round(value / step) * step, 3)


def finger_totals(sizes, bands):
    totals = {"pl": 0, "n": 0, "ph": 0}
    for device, (_, _, fingers) in sizes.items():
        totals[bands[device]] += fingers
    return totals


def gate_area(sizes):
    return sum(width * length for width, length, _ in sizes.values())


def committed_sizes(cell):
    """Return the committed netlist of a shifter and its sizes as {device: (w_total, l, ng)}."""
    path = ROOT / "views" / "spice" / f"{cell.name}.spice"
    schematic = spice.read(path, cell.name)
    if set(schematic.devices) != set(cell.devices()):
        raise SpecificationError(f"{path}: devices {sorted(schematic.devices)} are not those of the {cell.kind} table")
    sizes = {name: (device.w, device.l, device.ng) for name, device in schematic.devices.items()}
    return path.read_text(), sizes


def reference_sizes(core, sizes, shared):
    """Return the CLS sizes: its own core, and the output stage of the CMLS sizing."""
    return {**core, **{device: sizes[device] for device in shared}}


# Cost

# Each margin moves the aim of the search inside a bound of the specification.
# The mismatch rows hold the same swing bound over 20 samples, which the search does not run
SWING_MARGIN = 7.0
# Mismatch and the extracted wiring can lift an overshoot that sits right at its bound
OVERSHOOT_MARGIN = 3.0
# The stage bench is held within 10 % of the extracted chain's delay on each edge
DELAY_MARGIN = 0.88
# Skew is the difference of two edges, so the bench's error on each edge moves it by much more than 10 %
SKEW_MARGIN = 0.7
# Both shifters share the bench's errors, so their ratios need less room than their own delays
RATIO_MARGIN = 0.95

# Weights per % of VDD for swing and overshoot, and per unit of excess over the aim for the rest
WEIGHTS = {
    "swing": 0.2,
    "overshoot": 0.2,
    "delay": 5.0,
    "skew": 1.0,
    "delay_ratio": 5.0,
    "energy_ratio": 5.0,
    "unmeasured": 10.0,
}
# A skew at the top of the VDDL range twice its bound weighs as much as a tenth of the typical delay bound
RANGE_SKEW_WEIGHT = 0.1
# Leakage ratios at 12 held points weigh about as much as the typical delay
LEAK_WEIGHT = 0.1


@dataclass
class Figures:
    """Stage results by point and held power (nW) by (point, state) of one sizing, None where a run failed."""

    stage: dict
    leak: dict


@dataclass(frozen=True, order=True)
class Cost:
    """Violations first, then the soft part, which decides only between equal violations."""

    violation: float
    soft: float
    terms: dict = field(default_factory=dict, compare=False)


def above(value, limit):
    """Return how far value lies above limit, or None where value was not measured."""
    if value is None or not math.isfinite(value):
        return None
    return max(0.0, value - limit)


def stage_ratio(own, reference, figure):
    """Return a CMLS figure over the CLS figure at the same point, nan where either is missing."""
    if own is None or reference is None:
        return math.nan
    return bench.ratio(own[figure], reference[figure])


def held_power(figures, point, state):
    """Return the held power (nW) of a sizing in one state, nan where its run failed or is missing."""
    found = figures.leak.get((point, state))
    return math.nan if found is None else found


def leak_ratios(cmls, cls, point):
    """Return (low, high, worse) of CMLS over CLS power in each held state; nan where a state is missing."""
    states = [bench.ratio(held_power(cmls, point, state), held_power(cls, point, state)) for state in bench.LEAK_STATES]
    return (*states, math.nan if any(math.isnan(ratio) for ratio in states) else max(states))


def violations(cmls, cls, spec):
    """Return each kind of violation of a CMLS sizing against its CLS, unweighted.

    A figure that a failed run, a missed edge or a missing CLS result leaves unmeasured counts as one unmeasured
    figure, never as a pass.
    """
    terms = dict.fromkeys(WEIGHTS, 0.0)

    def add(name, amount):
        if amount is None:
            terms["unmeasured"] += 1
        else:
            terms[name] += amount

    for point in spec.search_points:
        key = spec.key(point)
        result = cmls.stage.get(point)
        if result is None:
            terms["unmeasured"] += 1
            continue

        # Check the levels of X
        if key in spec.swing_bounds:
            add("swing", above(spec.swing_bounds[key] + SWING_MARGIN - result["swing_pct"], 0.0))
        if key in spec.overshoot_bounds:
            add("overshoot", above(result["overshoot_pct"], spec.overshoot_bounds[key] - OVERSHOOT_MARGIN))

        # Check the delay and skew
        if key in spec.hard_delay_bounds:
            add("delay", above(result["delay_ps"] / (DELAY_MARGIN * spec.hard_delay_bounds[key]), 1.0))
        if key in spec.skew_bounds:
            add("skew", above(abs(result["skew_ps"]) / (SKEW_MARGIN * spec.skew_bounds[key]), 1.0))

        # Compare with the CLS at the same point
        reference = cls.stage.get(point)
        if key in spec.delay_ratio_bounds:
            ratio = stage_ratio(result, reference, "delay_ps")
            add("delay_ratio", above(ratio / (RATIO_MARGIN * spec.delay_ratio_bounds[key]), 1.0))
        if key in spec.energy_ratio_bounds:
            ratio = stage_ratio(result, reference, "energy_fj")
            add("energy_ratio", above(ratio / (RATIO_MARGIN * spec.energy_ratio_bounds[key]), 1.0))


    # Count a held state that was not measured; the ratios themselves are soft
    for point in spec.leak_points:
        if any(math.isnan(ratio) for ratio in leak_ratios(cmls, cls, point)[:2]):
            terms["unmeasured"] += 1
    return terms


def soft_part(cmls, cls, spec):
    """Return the worst leakage ratio over its bound, the typical delay over its bound, and the weighted skew
    beyond its bound at the top of the VDDL range.

    Leakage is soft because on hot silicon it trades against the skew: the CLS's qb pull-up is a 0.15/0.6 um
    pmos, and any CMLS pull-up strong enough to hold the skew at slow, VDDL 0.70 V leaks more than that with A high.
    """
    total = 0.0
    for point in spec.leak_points:
        bound = spec.leak_bounds[spec.key(point)]
        for ratio in leak_ratios(cmls, cls, point)[:2]:
            total += LEAK_WEIGHT * ratio / bound if math.isfinite(ratio) else 0.0
    for point in spec.search_points:
        key = spec.key(point)
        result = cmls.stage.get(point)
        if key in spec.typical_delay_bounds:
            delay = math.nan if result is None else result["delay_ps"]
            total += delay / spec.typical_delay_bounds[key] if math.isfinite(delay) else math.inf
        if key in spec.range_skew_bounds:
            skew = math.nan if result is None else abs(result["skew_ps"])
            excess = above(skew / spec.range_skew_bounds[key], 1.0)
            total += math.inf if excess is None else RANGE_SKEW_WEIGHT * excess
    return total


def cost(cmls, cls, spec):
    terms = violations(cmls, cls, spec)
    return Cost(sum(WEIGHTS[name] * amount for name, amount in terms.items()), soft_part(cmls, cls, spec), terms)


def cost_text(found):
    return f"violation {found.violation:.4f}, soft part {found.soft:.4f}"


# Process pool

def _worker_folder():
    identity = multiprocessing.current_process()._identity
    return RUNS / f"worker{identity[0] if identity else 0}"


def _run(task):
    try:
        if task[0] == "stage":
            _, dut_text, dut_name, point, load_text = task
            return simulate(dut_text, dut_name, point, _worker_folder(), load_text)
        _, dut_text, dut_name, kind, point, state, load_text = task
        return held_leakage(_worker_folder(), dut_text, dut_name, kind, point, state, load_text)
    except SimulationError as error:
        return str(error)


class Evaluator:
    """Runs sizings in the stage bench and the held-copy deck, each annotated with its cell's drawn wiring and diffusion."""

    def __init__(self, pool, layouts):
        self.pool = pool
        self.layouts = layouts
        self.simulations = 0
        self.operating_points = 0
        self.failures = []

    def run(self, cell, batch, points, leak_points=()):
        """Simulate a batch of sizings; return one Figures per sizing."""
        return self.run_texts(cell, [cell.netlist(sizes) for sizes in batch], points, leak_points)

    def run_texts(self, cell, texts, points, leak_points=()):
        note, load_text = self.layouts[cell.name]
        try:
            texts = [annotate(text, note) for text in texts]
        except ExtractedError as error:
            raise SpecificationError(str(error)) from None
        held = [(point, state) for point in leak_points for state in bench.LEAK_STATES]
        tasks = []
        for text in texts:
            tasks += [("stage", text, cell.name, point, load_text) for point in points]
            tasks += [("leak", text, cell.name, cell.kind, point, state, load_text) for point, state in held]
        print(f"{cell.name}: {len(texts)} sizings, {len(texts) * len(points)} stage runs and "
              f"{len(texts) * len(held)} operating points", flush=True)
        outputs = self.pool.map(_run, tasks, chunksize=1)
        self.simulations += len(texts) * len(points)
        self.operating_points += len(texts) * len(held)

        # Split the outputs by sizing
        found = []
        size = len(points) + len(held)
        for index in range(len(texts)):
            chunk = outputs[index * size:(index + 1) * size]
            figures = Figures({}, {})
            for key, output in zip([*points, *held], chunk):
                table, label = (figures.stage, key.name) if isinstance(key, Point) else (figures.leak, f"{key[0].name} A {key[1]}")
                if isinstance(output, str):
                    self.failures.append(f"{cell.name} {label}: {output}")
                    table[key] = None
                else:
                    table[key] = output
            found.append(figures)
        return found


class Scorer:
    """Scores CMLS sizings against the CLS with the same output stage, simulating each such CLS once."""

    def __init__(self, evaluator, spec, core, shared):
        self.evaluator = evaluator
        self.spec = spec
        self.core = core
        self.shared = shared
        self.references = {}

    def reference(self, sizes):
        return self.references[tuple(sizes[device] for device in self.shared)]

    def __call__(self, batch):
        spec = self.spec
        own = self.evaluator.run(CMLS, batch, spec.search_points, spec.leak_points)

        # Simulate the CLS for each output stage not seen yet
        needed = []
        for sizes in batch:
            key = tuple(sizes[device] for device in self.shared)
            if key not in self.references and key not in needed:
                needed.append(key)
        if needed:
            sizings = [reference_sizes(self.core, dict(zip(self.shared, key)), self.shared) for key in needed]
            found = self.evaluator.run(CLS, sizings, spec.search_points, spec.leak_points)
            self.references.update(zip(needed, found))
        return [cost(figures, self.reference(sizes), spec) for sizes, figures in zip(batch, own)]


# Search

@dataclass(frozen=True)
class Descent:
    sizes: dict
    cost: Cost
    step: float


def neighbours(sizes, bands, step):
    """Return each sizing that scales one device's width by 1 - step or 1 + step, as [(device, sizes)].

    Finger widths stay on the 10 nm grid, at least MIN_WIDTH and at most the band's finger limit. Lengths and
    finger counts stay as drawn, and a move that the grid or a limit cancels is left out.
    """
    found = []
    for device, (width, length, fingers) in sizes.items():
        limit = template.FINGER_LIMIT[bands[device]]
        for factor in (1 - step, 1 + step):
            finger = min(limit, max(MIN_WIDTH, snap(width * factor / fingers)))
            total = snap(finger * fingers)
            if total != snap(width):
                found.append((device, {**sizes, device: (total, length, fingers)}))
    return found


def descend_once(state, evaluate, bands):
    """Take the best neighbour where it lowers the cost, or halve the step; return the new state and the moved device."""
    moves = neighbours(state.sizes, bands, state.step)
    costs = evaluate([sizes for _, sizes in moves]) if moves else []
    if costs:
        index = min(range(len(costs)), key=costs.__getitem__)
        if costs[index] < state.cost:
            return Descent(moves[index][1], costs[index], state.step), moves[index][0]
    return Descent(state.sizes, state.cost, state.step / 2), None


def search(start, evaluate, bands, step, least_step, iterations):
    """Descend from start until the step falls below least_step or the iterations run out."""
    state = Descent(start, evaluate([start])[0], step)
    print(f"start: {cost_text(state.cost)}", flush=True)
    history = [(0, "start", state.cost, step)]
    for iteration in range(1, iterations + 1):
        if state.step < least_step:
            break
        old = state.sizes
        state, device = descend_once(state, evaluate, bands)
        if device:
            change = f"{device} {old[device][0]:.2f} to {state.sizes[device][0]:.2f} um"
            print(f"iteration {iteration}: {change}, {cost_text(state.cost)}", flush=True)
        else:
            change = "no gain"
            print(f"iteration {iteration}: no gain, step {state.step:g}", flush=True)
        history.append((iteration, change, state.cost, state.step))
    done = len(history) - 1
    if state.step < least_step:
        stop = f"the step fell below {least_step:g} after {done} iterations"
    else:
        stop = f"the iteration limit ({iterations}) was reached"
    return state, history, stop


# Report

COMMAND = ".venv-hdl/bin/python study/size_shifters.py"
BAND_NAMES = {"pl": "VDDL pmos", "n": "nmos", "ph": "VDD pmos"}
FIELDS = ("swing_pct", "high_pct", "low_pct", "overshoot_pct", "rise_ps", "fall_ps", "skew_ps", "energy_vdd_fj",
          "energy_vddl_fj")
LEAK_FIELDS = ("leak_low_nw", "leak_high_nw", "leak_ratio_low", "leak_ratio_high", "leak_ratio")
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
    "chain at typ, VDDL 0.65 V. "
    "The leakage of each shifter is solved as an operating point with the chain bench's own leakage decks: one copy "
    "held with A tied to its own VSS or VDDL, X loaded by the extracted `hop_clkinvl_2`, and a nodeset of the held "
    "state. A copy whose operating point the chain bench would refuse counts as unmeasured."
)


def number(value, digits=0):
    if value is None or not math.isfinite(value):
        return "no switch"
    return f"{value:.{digits}f}"


def leak_number(value):
    return "failed" if value is None or not math.isfinite(value) else f"{value:.4g}"


def passes(result, point, spec):
    return result is not None and full_swing(result, spec.swing_bound(point))


def leak_columns(finals, cell, point):
    """Return the leakage columns of one cell at one leakage point; the ratios stand in the CMLS rows."""
    figures = finals[cell][1]
    columns = [held_power(figures, point, state) for state in bench.LEAK_STATES]
    if cell.kind == "cmls":
        columns += list(leak_ratios(figures, finals[CLS][1], point))
    else:
        columns += [math.nan] * 3
    return ["" if math.isnan(item) else f"{item:.6g}" for item in columns]


def write_csv(path, finals, spec, command):
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by study/size_shifters.py, do not edit\n# command: {command}\n")
        writer = csv.writer(stream)
        writer.writerow(["cell", "point", "corner", "vdd", "vddl", "gated", *FIELDS, "full_swing", *LEAK_FIELDS])
        for cell, (_, figures) in finals.items():
            leaks = {spec.key(point): point for point in spec.leak_points}
            for point, result in figures.stage.items():
                values = [""] * len(FIELDS) if result is None else [f"{result[name]:.2f}" for name in FIELDS]
                leak = leaks.pop(spec.key(point), None)
                extra = leak_columns(finals, cell, leak) if leak else [""] * len(LEAK_FIELDS)
                writer.writerow([cell.name, point.name, point.corner, point.vdd, point.vddl, int(point.gated), *values,
                                 int(passes(result, point, spec)), *extra])

            # Write the leakage points that hold no stage run
            for point in leaks.values():
                writer.writerow([cell.name, point.name, point.corner, point.vdd, point.vddl, 0, *[""] * len(FIELDS), "",
                                 *leak_columns(finals, cell, point)])


def weight_text(name):
    return f"{WEIGHTS[name]:g} per % of VDD" if name in ("swing", "overshoot") else f"{WEIGHTS[name]:g}"


TERM_NAMES = {
    "swing": "swing short of its bound plus the swing margin",
    "overshoot": "overshoot above its bound less the overshoot margin",
    "delay": "delay over its margin times the slow and cold bounds",
    "skew": "skew magnitude over its margin times its bound",
    "delay_ratio": "delay ratio to the CLS over its margin times its bound",
    "energy_ratio": "energy ratio to the CLS over its margin times its bound",
    "unmeasured": "figures left unmeasured",
}


def cost_lines(found):
    lines = ["| Violation | Weight | Amount | Weighted |", "|---|---|---|---|"]
    for name, amount in found.terms.items():
        lines.append(f"| {TERM_NAMES[name]} | {weight_text(name)} | {amount:.4f} | {WEIGHTS[name] * amount:.4f} |")
    lines.append(f"| total | | | {found.violation:.4f} |")
    return lines + ["", f"The soft part is {found.soft:.4f}.", ""]


def margin_lines(spec):
    typical = ", ".join(f"{bound:.0f} ps" for bound in spec.typical_delay_bounds.values())
    return [
        "| Margin | Value |",
        "|---|---|",
        f"| Swing | {SWING_MARGIN:g} % of VDD above the swing bound |",
        f"| Overshoot | {OVERSHOOT_MARGIN:g} % of VDD below the overshoot bound |",
        f"| Delay at the slow and cold corners | {DELAY_MARGIN:g} of the bound |",
        f"| Skew | {SKEW_MARGIN:g} of the bound |",
        f"| Delay and energy ratios | {RATIO_MARGIN:g} of the bound |",
        "",
        f"The soft part is {LEAK_WEIGHT:g} times each leakage ratio over its bound, in both held states at every "
        f"point of the leakage row, plus the typical delay over its bound ({typical}), plus {RANGE_SKEW_WEIGHT:g} "
        "times the skew magnitude over its bound, less one, at the top of the VDDL range where it exceeds that bound.",
        "",
    ]


def search_lines(facts, spec):
    lines = [
        "## Search",
        "",
        "The search sizes the CMLS only. The CLS is the paper's reference, so its core keeps its committed sizes, but "
        "it shares the CMLS's output stage (mo_p and mo_n) and is simulated again, once, for every output stage that "
        "a candidate brings.",
        "",
        "A candidate is scored at the gated points, at the printed points that hold a skew or ratio row, and at the "
        "VDDL points of the leakage row at every corner in both held states. Its cost is a weighted sum of "
        "violations, each measured against a row of the locked specification moved inward by a margin: the swing and "
        "overshoot rows, the CMLS delay rows of the slow and cold corners, the skew row, the delay and energy ratio "
        "rows against the CLS at the same point, and the leakage row against the CLS in the same held state. A figure "
        "that a failed run, a missed edge or a missing CLS result leaves unmeasured adds to the cost as a violation. "
        "The typical delay and the skew at the top of the VDDL range form a soft part, which decides only between "
        "candidates whose violations are equal.",
        "",
        *margin_lines(spec),
        "The search is a coordinate descent from the committed CMLS. Each iteration scales every device's width by "
        f"1 - s and 1 + s, where s starts at {facts['step']:g}, and takes the best candidate if it lowers the cost. "
        "Otherwise s is halved. Finger widths stay on the 10 nm grid, at least 0.15 um and at most the band's finger "
        "limit, and lengths and finger counts stay as drawn, so that the committed sticks still hold the result. "
        f"The search stops when s falls below {facts['least_step']:g} or after the number of iterations that you give "
        "with `--iterations`.",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Iterations allowed | {facts['iterations']} |",
        f"| Stop | {facts['stop']} |",
        f"| Stage runs in the search | {facts['search_simulations']} |",
        f"| Operating points in the search | {facts['search_operating_points']} |",
        f"| Output stages of the CLS simulated | {facts['references']} |",
        f"| Stage runs and operating points of the final tables | {facts['final_simulations']} and {facts['final_operating_points']} |",
        f"| Failed runs | {facts['failed']} |",
        f"| Workers | {facts['workers']} |",
        f"| Wall time | {facts['minutes']:.1f} minutes |",
        "",
        "| Iteration | Move | Violation | Soft part | Step |",
        "|---|---|---|---|---|",
    ]
    for iteration, change, found, step in facts["history"]:
        lines.append(f"| {iteration} | {change} | {found.violation:.4f} | {found.soft:.4f} | {step:g} |")
    return lines + [""]


def size_lines(finals):
    lines = ["## Sizes", "", "Widths are the total over all fingers, as the kit's device takes them.", ""]
    for cell, (sizes, _) in finals.items():
        bands = cell.bands()
        lines += [f"### {cell.name}", "", "| Device | Band | w (um) | l (um) | ng |", "|---|---|---|---|---|"]
        for device, (width, length, fingers) in sizes.items():
            lines.append(f"| {device} | {BAND_NAMES[bands[device]]} | {width:.2f} | {length:.2f} | {fingers} |")
        lines.append("")

    lines += ["## Fingers per band", "", "| Cell | VDDL pmos | nmos | VDD pmos | Gate area (um2) |", "|---|---|---|---|---|"]
    for cell, (sizes, _) in finals.items():
        totals = finger_totals(sizes, cell.bands())
        lines.append(f"| {cell.name} | {totals['pl']} | {totals['n']} | {totals['ph']} | {gate_area(sizes):.2f} |")
    return lines + [""]


def result_lines(finals, spec):
    lines = ["## Results", ""]
    for cell, (_, figures) in finals.items():
        lines += [
            f"### {cell.name}",
            "",
            "| Corner | VDD (V) | VDDL (V) | Gated | Swing (%) | Overshoot (%) | Rise (ps) | Fall (ps) | Skew (ps) "
            "| E from VDD (fJ) | E from VDDL (fJ) |",
            "|---|---|---|---|---|---|---|---|---|---|---|",
        ]
        for point, result in figures.stage.items():
            gated = "yes" if point.gated else "no"
            if result is None:
                lines.append(f"| {point.corner} | {point.vdd:.2f} | {point.vddl:.2f} | {gated} | failed | | | | | | |")
                continue
            lines.append(
                f"| {point.corner} | {point.vdd:.2f} | {point.vddl:.2f} | {gated} | {result['swing_pct']:.1f} "
                f"| {result['overshoot_pct']:.1f} | {number(result['rise_ps'])} | {number(result['fall_ps'])} "
                f"| {number(result['skew_ps'])} | {result['energy_vdd_fj']:.1f} | {result['energy_vddl_fj']:.1f} |"
            )
        lines.append("")

    lines += ["## CMLS against CLS", "", "| Corner | VDD (V) | VDDL (V) | Mean delay CLS (ps) | Mean delay CMLS (ps) | Delay ratio | Energy ratio |",
              "|---|---|---|---|---|---|---|"]
    cls_results, cmls_results = finals[CLS][1].stage, finals[CMLS][1].stage
    for point in cls_results:
        old, new = cls_results[point], cmls_results.get(point)
        if spec.key(point) not in spec.ratio_points or old is None or new is None:
            continue
        delay = stage_ratio(new, old, "delay_ps")
        energy = stage_ratio(new, old, "energy_fj")
        lines.append(f"| {point.corner} | {point.vdd:.2f} | {point.vddl:.2f} | {number(old['delay_ps'])} | {number(new['delay_ps'])} "
                     f"| {number(delay, 2)} | {number(energy, 2)} |")
    return lines + [""] + leak_lines(finals, spec)


def leak_lines(finals, spec):
    lines = [
        "## Leakage",
        "",
        "Each shifter is held with A low and with A high, and its power from VDD and VDDL is given in nW. "
        "The ratio is CMLS over CLS in the same state, and the worse state sets the ratio, as in the chain bench.",
        "",
        "| Corner | VDD (V) | VDDL (V) | CLS, A low | CLS, A high | CMLS, A low | CMLS, A high | Ratio, A low "
        "| Ratio, A high | Ratio | Bound |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    cls, cmls = finals[CLS][1], finals[CMLS][1]
    for point in spec.leak_points:
        powers = [held_power(figures, point, state) for figures in (cls, cmls) for state in bench.LEAK_STATES]
        ratios = leak_ratios(cmls, cls, point)
        lines.append(f"| {point.corner} | {point.vdd:.2f} | {point.vddl:.2f} | "
                     + " | ".join(leak_number(item) for item in powers) + " | "
                     + " | ".join("unmeasured" if math.isnan(item) else f"{item:.3f}" for item in ratios)
                     + f" | {spec.leak_bounds[spec.key(point)]:g} |")
    return lines + [""]


def outcome_lines(finals, spec):
    lines = ["## Outcome", ""]
    for cell, (_, figures) in finals.items():
        gated = {point: result for point, result in figures.stage.items() if point.gated}
        misses = [point.name for point, result in gated.items() if not passes(result, point, spec)]
        if misses:
            lines.append(f"{cell.name} misses full swing at {', '.join(misses)}.")
        else:
            lines.append(f"{cell.name} reaches full swing at every gated point.")
        beyond = [f"{point.name} ({result['overshoot_pct']:.1f} % against {spec.overshoot_bounds[spec.key(point)]:g})"
                  for point, result in figures.stage.items()
                  if result is not None and spec.key(point) in spec.overshoot_bounds
                  and not result["overshoot_pct"] <= spec.overshoot_bounds[spec.key(point)]]
        if beyond:
            lines.append(f"Its overshoot is above its bound at {', '.join(beyond)}.")
        if cell.kind == "cmls":
            for point, result in figures.stage.items():
                bound = spec.delay_bound(point)
                if result is None or bound is None:
                    continue
                verdict = "meets" if result["delay_ps"] <= bound else "misses"
                lines.append(
                    f"At {point.corner}, VDD {point.vdd:.2f} V and VDDL {point.vddl:.2f} V it {verdict} its {bound:.0f} ps delay bound "
                    f"with {number(result['delay_ps'])} ps mean and {number(max(result['rise_ps'], result['fall_ps']))} ps on the worse edge."
                )
            skewed = [
                f"{point.corner} {point.vddl:.2f} V ({number(result['skew_ps'])} ps against {spec.skew_bound(point):.0f})"
                for point, result in figures.stage.items()
                if result is not None and spec.skew_bound(point) is not None and not abs(result["skew_ps"]) <= spec.skew_bound(point)
            ]
            if skewed:
                lines.append(f"Its skew magnitude is above its bound at {', '.join(skewed)}.")
            leaky = [f"{point.name} ({leak_ratios(figures, finals[CLS][1], point)[2]:.3f} against {spec.leak_bounds[spec.key(point)]:g})"
                     for point in spec.leak_points
                     if not leak_ratios(figures, finals[CLS][1], point)[2] <= spec.leak_bounds[spec.key(point)]]
            if leaky:
                lines.append(f"Its leakage ratio to the CLS is above its bound, or unmeasured, at {', '.join(leaky)}.")
        lines.append("")
    return lines


def write_markdown(path, finals, facts, spec):
    if facts["search"]:
        title = "Shifter sizing"
        method = ("The CMLS is sized by the search below on the schematic netlist written by `hoplib/shifter.py`, "
                  "and both shifters are then simulated at every point. ")
    else:
        title = "Committed shifters at the sizing points"
        method = ("The committed schematic netlists in `views/spice` are simulated, without a search, "
                  f"at the {len(spec.gated)} gated and {len(spec.printed)} printed points of the sizing study, "
                  f"and held at the {len(spec.leak_points)} points of the leakage row. ")
    lines = [
        f"# {title}",
        "",
        f"This file is generated by `study/size_shifters.py`, do not edit. It was made with `{facts['command']}` from "
        f"the repository root, at commit {facts['commit']}.",
        "",
        method + "The points and bounds are read from the locked specification. " + BENCH_TEXT,
        "",
    ]
    if facts["search"]:
        lines += search_lines(facts, spec)
    else:
        lines += [f"{facts['final_simulations']} stage runs and {facts['final_operating_points']} operating points on "
                  f"{facts['workers']} workers took {facts['minutes']:.1f} minutes, and {facts['failed']} failed.", ""]
    lines += size_lines(finals) + result_lines(finals, spec)
    lines += ["## Cost", "",
              "This is the cost that the search gives the CMLS of this file against its CLS. The largest weighted "
              "row shows you where a sizing loses most.", ""]
    if not facts["search"]:
        lines += margin_lines(spec)
    lines += cost_lines(facts["cost"]) + outcome_lines(finals, spec)
    if facts["failures"]:
        lines += ["", "Runs that failed:", ""]
        lines += [f"- {failure}" for failure in facts["failures"][:20]]
    lines.append("")
    Path(path).write_text("\n".join(lines))


def sizes_literal(sizes):
    rows = [f'    "{device}": ({width:.2f}, {length:.2f}, {fingers}),' for device, (width, length, fingers) in sizes.items()]
    return "\n".join(["SIZES = {", *rows, "}"])


def print_leakage(finals, spec):
    for point in spec.leak_points:
        powers = ", ".join(f"{cell.name} A {state} {leak_number(held_power(finals[cell][1], point, state))} nW"
                           for cell in CELLS for state in bench.LEAK_STATES)
        low, high, worse = leak_ratios(finals[CMLS][1], finals[CLS][1], point)
        print(f"leakage at {point.name}: {powers}; CMLS over CLS {low:.3f} with A low, {high:.3f} with A high, "
              f"{worse:.3f} worse", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Size the CMLS against the CLS by coordinate descent.")
    parser.add_argument("--iterations", type=int, default=20, help="most descent iterations")
    parser.add_argument("--step", type=float, default=0.25, help="first relative width step")
    parser.add_argument("--least-step", type=float, default=0.05, help="stop once the step falls below this")
    parser.add_argument("--workers", type=int, default=3, help="ngspice runs at a time, one thread each")
    parser.add_argument("--committed", action="store_true", help="simulate the committed netlists at every point, without a search")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the locked specification")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="folder of the last extraction of both shifters and hop_clkinvl_2")
    parser.add_argument("--out", type=Path, default=ROOT / "results", help="folder for the tables")
    args = parser.parse_args()
    if args.workers < 1 or args.iterations < 0 or not 0 < args.least_step <= args.step < 1:
        parser.error("--workers must be at least 1, --iterations at least 0, and 0 < --least-step <= --step < 1")

    try:
        spec = read_specification(args.limits)
    except SpecificationError as error:
        sys.exit(f"error: {error}")
    print(f"{len(spec.gated)} gated, {len(spec.printed)} printed and {len(spec.leak_points)} leakage points "
          f"from {args.limits}; the search scores {len(spec.search_points)} of them", flush=True)
    try:
        layouts = {cell.name: drawn_layout(cell.name, args.extracted) for cell in CELLS}
    except SpecificationError as error:
        sys.exit(f"error: {error}")
    RUNS.mkdir(parents=True, exist_ok=True)
    points = spec.gated + spec.printed
    start = time.time()
    with multiprocessing.Pool(args.workers) as pool:
        evaluator = Evaluator(pool, layouts)
        finals = {}
        search_simulations = search_operating_points = references = 0
        history, stop = [], ""
        if args.committed:
            for cell in CELLS:
                text, sizes = committed_sizes(cell)
                print(f"{cell.name}: simulating the committed netlist", flush=True)
                finals[cell] = (sizes, evaluator.run_texts(cell, [text], points, spec.leak_points)[0])
        else:
            shared = output_stage()
            core = committed_sizes(CLS)[1]
            scorer = Scorer(evaluator, spec, core, shared)
            best, history, stop = search(committed_sizes(CMLS)[1], scorer, CMLS.bands(), args.step, args.least_step,
                                         args.iterations)
            search_simulations, search_operating_points = evaluator.simulations, evaluator.operating_points
            references = len(scorer.references)

            # Simulate the chosen sizes at every point
            chosen = {CLS: reference_sizes(core, best.sizes, shared), CMLS: best.sizes}
            for cell in CELLS:
                finals[cell] = (chosen[cell], evaluator.run(cell, [chosen[cell]], points, spec.leak_points)[0])
                print(f"{cell.name}:\n{sizes_literal(chosen[cell])}", flush=True)

    found = cost(finals[CMLS][1], finals[CLS][1], spec)
    print_leakage(finals, spec)
    print(f"cost of the CMLS against the CLS: {cost_text(found)}", flush=True)
    print(", ".join(f"{name} {amount:.4f}" for name, amount in found.terms.items()), flush=True)
    facts = {
        "command": " ".join([COMMAND, *sys.argv[1:]]),
        "search": not args.committed,
        "commit": commit(),
        "iterations": args.iterations,
        "step": args.step,
        "least_step": args.least_step,
        "stop": stop,
        "history": history,
        "references": references,
        "workers": args.workers,
        "search_simulations": search_simulations,
        "search_operating_points": search_operating_points,
        "final_simulations": evaluator.simulations - search_simulations,
        "final_operating_points": evaluator.operating_points - search_operating_points,
        "failed": len(evaluator.failures),
        "failures": evaluator.failures,
        "minutes": (time.time() - start) / 60,
        "cost": found,
    }
    stem = "committed_points" if args.committed else "sizing"
    args.out.mkdir(parents=True, exist_ok=True)
    write_csv(args.out / f"{stem}.csv", finals, spec, facts["command"])
    write_markdown(args.out / f"{stem}.md", finals, facts, spec)
    print(f"wrote {stem}.md and {stem}.csv in {args.out} after {facts['minutes']:.1f} minutes", flush=True)


if __name__ == "__main__":
    main()
