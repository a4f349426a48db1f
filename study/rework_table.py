# Shifter rework table

import argparse
import csv
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study"))

import size_shifters as sizing  # noqa: E402
from hoplib import bench  # noqa: E402

RUNS = ROOT / "build" / "runs"
RESULTS = ROOT / "results"
LIMITS = ROOT / "signoff" / "hop.limits.toml"
COMMAND = ".venv/bin/python study/rework_table.py"
CORNERS = ("typ", "slow", "cold")
SETS = ("before", "after")
SHIFTERS = {"cls": "CLS", "cmls": "CMLS"}

# Post.log figures in table order, with their heading and number format
PRINTED = (
    ("delay_ps", "Mean delay (ps)", ".1f"),
    ("rise_ps", "Rise (ps)", ".1f"),
    ("fall_ps", "Fall (ps)", ".1f"),
    ("skew_signed_ps", "Skew (ps)", ".1f"),
    ("energy_fj", "Energy (fJ)", ".2f"),
    ("leak_low_nw", "Leakage, A low (nW)", "#.3g"),
    ("leak_high_nw", "Leakage, A high (nW)", "#.3g"),
)
MEASURED = (
    ("peak_pct", "Peak (% of VDD)", ".2f"),
    ("dip_pct", "Dip (% of VDD)", ".2f"),
)
FIGURES = PRINTED + MEASURED

# Post.log prints the overshoot to six digits, so peak and dip must give it back this closely (% of VDD)
OVERSHOOT_AGREEMENT = 1e-3
# A run's supplies in chain.txt must match its folder's point this closely (V)
SUPPLY_AGREEMENT = 1e-3

# Files that shape a chain run, which the tree that ran it must hold as at the commit named for it
SHAPING = ("benches", "cells", "hoplib", "signoff", "tech", "views")
TREE = re.compile(r"^cd (.+?) && ")


class TableError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    corner: str
    vddl: float
    vdd: float | None = None

    @property
    def folder(self):
        if self.vdd is None:
            return f"{self.corner}_vddl_{self.vddl:g}"
        return f"{self.corner}_vdd_{self.vdd:g}_vddl_{self.vddl:g}"


POINTS = tuple(Point(corner, vddl) for corner in CORNERS for vddl in (0.65, 0.7)) + (Point("cold", 0.65, 1.32),)


# Specification

def corner_supplies(path=LIMITS):
    """Return {corner: VDD} from the specification's corners."""
    path = Path(path)
    try:
        corners = sizing.read_corners(sizing.load_specification(path), path)
    except sizing.SpecificationError as error:
        raise TableError(str(error)) from None
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise TableError(f"{path}: no corner {', '.join(missing)}")
    return {name: corner["vdd"] for name, corner in corners.items()}


# Waveforms

def peak_and_dip(table, kind):
    """Return (VDD, VDDL, peak, dip) of one chain's X, in % of VDD above VSS, as the post script windows it.

    The stages are those whose input still switches, up to the first one that stops, and the window opens at
    the settling time, as for the post script's swing and overshoot.
    """
    time = table["time"]
    vdd = bench.supply_level(table, f"v({kind}_vdd)", bench.CHAIN_SETTLE)
    vddl = bench.supply_level(table, f"v({kind}_vddl)", bench.CHAIN_SETTLE)

    live = bench.live_stages(table, kind, vddl)

    # Take the highest and lowest X over the window
    window = time >= bench.CHAIN_SETTLE
    if not window.any():
        raise bench.BenchError("no output samples after the settling time")
    highest = max(float(table[f"v({kind}_x{number})"][window].max()) for number in live)
    lowest = min(float(table[f"v({kind}_x{number})"][window].min()) for number in live)
    return vdd, vddl, 100.0 * highest / vdd, 100.0 * lowest / vdd


# Run folders

def find_point(directories, point):
    """Return the one run folder of point under the signoff output folders of a set."""
    for directory in directories:
        if not Path(directory).is_dir():
            raise TableError(f"{directory}: no run folder")
    found = [Path(directory) / "spec" / "chain" / point.folder for directory in directories]
    found = [folder for folder in found if folder.is_dir()]
    if not found:
        places = ", ".join(str(Path(directory) / "spec" / "chain" / point.folder) for directory in directories)
        raise TableError(f"no run folder for {point.folder}: looked for {places}")
    if len(found) > 1:
        raise TableError(f"{point.folder} has run folders in {found[0]} and {found[1]}")
    return found[0]


def printed_figure(figures, text, path, name):
    if name in figures:
        return figures[name]
    notes = [line.strip() for line in text.splitlines() if line.startswith(f"note: {name} ")]
    if notes:
        raise TableError(f"{path}: {name} is not printed, the post script says '{notes[0]}'")
    raise TableError(f"{path}: no line '{name} = ...'")


def read_point(folder, point, vdd):
    """Return {kind: {figure: value}} of one run folder, checked against its point and its own overshoot."""
    folder = Path(folder)
    post = folder / "post.log"
    waves = folder / "chain.txt"
    try:
        figures = bench.read_figures(post)
        table = bench.read_table(waves, bench.chain_columns())
    except bench.BenchError as error:
        raise TableError(str(error)) from None
    text = post.read_text()

    values = {}
    for kind in SHIFTERS:
        row = {name: printed_figure(figures, text, post, f"{kind}_{name}") for name, _, _ in PRINTED}
        overshoot = printed_figure(figures, text, post, f"{kind}_overshoot_pct")
        try:
            level, level_low, peak, dip = peak_and_dip(table, kind)
        except bench.BenchError as error:
            raise TableError(f"{waves}: {error}") from None

        # Check the supplies against the folder's point
        for name, found, expected in (("VDD", level, vdd), ("VDDL", level_low, point.vddl)):
            if abs(found - expected) > SUPPLY_AGREEMENT:
                raise TableError(f"{waves}: the {kind} chain's {name} is {found:.4g} V, but {folder.name} "
                                 f"stands for {expected:g} V")

        # Check peak and dip against the printed overshoot, which the same stages and window give
        beyond = max(0.0, peak - 100.0, -dip)
        if abs(beyond - overshoot) > OVERSHOOT_AGREEMENT:
            raise TableError(f"{waves}: the {kind} peak of {peak:.4f} % and dip of {dip:.4f} % give an overshoot of "
                             f"{beyond:.4f} %, but {post} prints {overshoot:g} %")
        values[kind] = {**row, "peak_pct": peak, "dip_pct": dip}
    return values


def run_tree(folder):
    """Return the tree that a run's post script ran in, from signoff's record of its command."""
    record = Path(folder) / "post.log.cmd"
    if not record.is_file():
        raise TableError(f"{record}: no record of the tree that ran the post script")
    match = TREE.match(record.read_text())
    if not match:
        raise TableError(f"{record}: cannot read the tree from '{record.read_text().strip()}'")
    return Path(match[1])


def git(tree, *arguments):
    return subprocess.run(["git", "-C", str(tree), *arguments], capture_output=True, text=True)


def check_commit(tree, commit):
    """Return the short hash of commit after checking that tree holds the files that shape a run as there."""
    found = git(tree, "rev-parse", "--short", "--verify", "--quiet", f"{commit}^{{commit}}")
    if found.returncode != 0:
        raise TableError(f"{tree}: no commit {commit}")
    differs = git(tree, "diff", "--quiet", commit, "--", *SHAPING)
    if differs.returncode == 1:
        raise TableError(f"{tree}: differs from commit {commit} in {', '.join(SHAPING)}")
    if differs.returncode != 0:
        raise TableError(f"{tree}: git diff failed: {differs.stderr.strip()}")
    return found.stdout.strip()


def read_set(name, directories, commit, supplies):
    """Return ({point: values}, short commit) of one set of runs, all made in one tree at commit."""
    values, trees = {}, set()
    for point in POINTS:
        folder = find_point(directories, point)
        print(f"{name}: reading {folder}", flush=True)
        vdd = point.vdd if point.vdd is not None else supplies[point.corner]
        values[point] = read_point(folder, point, vdd)
        trees.add(run_tree(folder))
        for kind, row in values[point].items():
            print(f"  {kind}: delay {row['delay_ps']:.1f} ps, skew {row['skew_signed_ps']:.1f} ps, "
                  f"peak {row['peak_pct']:.2f} %, dip {row['dip_pct']:.2f} %", flush=True)
    if len(trees) != 1:
        raise TableError(f"the {name} runs were made in more than one tree: {', '.join(sorted(map(str, trees)))}")
    tree = trees.pop()
    return values, check_commit(tree, commit)


# Tables

def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def point_supply(point, supplies):
    return point.vdd if point.vdd is not None else supplies[point.corner]


def write_csv(path, sets, supplies, facts):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by study/rework_table.py, do not edit\n# command: {facts['command']}\n")
        for name in SETS:
            handle.write(f"# {name}: commit {facts[name]['commit']}, run folders {' '.join(facts[name]['folders'])}\n")
        writer = csv.writer(handle)
        writer.writerow(["shifter", "corner", "vdd_v", "vddl_v", "run", *(name for name, _, _ in FIGURES)])
        for point in POINTS:
            for kind in SHIFTERS:
                for name in SETS:
                    row = sets[name][point][kind]
                    writer.writerow([kind, point.corner, f"{point_supply(point, supplies):g}", f"{point.vddl:g}", name,
                                     *(f"{row[figure]:.6g}" for figure, _, _ in FIGURES)])


def write_markdown(path, sets, supplies, facts):
    before, after = facts["before"], facts["after"]
    lines = [
        "# Level shifters before and after the rework",
        "",
        f"This file is generated by `study/rework_table.py`, do not edit. It was made with `{facts['command']}` from "
        f"the repository root. The before runs are {', '.join(f'`{folder}`' for folder in before['folders'])}, "
        f"made at commit {before['commit']}, and the after runs are "
        f"{', '.join(f'`{folder}`' for folder in after['folders'])}, made at commit {after['commit']}.",
        "",
        "The table gives you the chain bench's figures of each shifter before and after the rework, as "
        "before → after. Each set of runs is made from the root of a tree at its commit with "
        "`signoff sim signoff/hop.toml chain --corner C --samples 0 --at vddl=0.65,0.7 --out DIR/C -j 3` "
        "for C in typ, slow and cold. Delay, rise, fall, skew (rise minus fall), energy per cycle and the leakage "
        "with A held low and high are read from each run's `post.log`. Peak and dip are the highest and the lowest "
        "level of X in the run's `chain.txt`, over the stages and the time after "
        f"{bench.CHAIN_SETTLE * 1e9:g} ns that the post script takes for its swing and overshoot, as a percentage "
        "of VDD above VSS. A negative dip means that X went below VSS. The script checks that they give back the "
        "overshoot that `post.log` prints.",
        "",
        "| Corner | VDD (V) | VDDL (V) | Shifter | " + " | ".join(heading for _, heading, _ in FIGURES) + " |",
        "|---" * (4 + len(FIGURES)) + "|",
    ]
    for point in POINTS:
        for kind, label in SHIFTERS.items():
            cells = [f"{sets['before'][point][kind][name]:{style}} → {sets['after'][point][kind][name]:{style}}"
                     for name, _, style in FIGURES]
            lines.append(f"| {point.corner} | {point_supply(point, supplies):g} | {point.vddl:g} | {label} | "
                         + " | ".join(cells) + " |")
    Path(path).write_text("\n".join(lines) + "\n")


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Set the shifters' chain figures before and after the rework side by side.")
    parser.add_argument("--before", type=Path, nargs="+", default=[RUNS / "before" / corner for corner in CORNERS],
                        help="signoff sim output folders of the runs before the rework")
    parser.add_argument("--after", type=Path, nargs="+", default=[RUNS / "after" / corner for corner in CORNERS],
                        help="signoff sim output folders of the runs after the rework")
    parser.add_argument("--before-commit", required=True, help="the commit that the before runs were made at")
    parser.add_argument("--after-commit", required=True, help="the commit that the after runs were made at")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the specification's limits file")
    parser.add_argument("--results", type=Path, default=RESULTS, help="folder for rework.md and rework.csv")
    args = parser.parse_args(argv)
    command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])

    # Read both sets
    try:
        supplies = corner_supplies(args.limits)
        sets, facts = {}, {"command": command}
        for name, directories, commit in (("before", args.before, args.before_commit),
                                          ("after", args.after, args.after_commit)):
            sets[name], short = read_set(name, directories, commit, supplies)
            facts[name] = {"commit": short, "folders": [shown(directory) for directory in directories]}
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Write the tables
    args.results.mkdir(parents=True, exist_ok=True)
    write_csv(args.results / "rework.csv", sets, supplies, facts)
    write_markdown(args.results / "rework.md", sets, supplies, facts)
    print(f"wrote rework.md and rework.csv in {args.results}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
