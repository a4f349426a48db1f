# Search bench against the extracted chain

import argparse
import csv
import hashlib
import json
import math
import multiprocessing
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "study"))

import size_shifters as sizing  # noqa: E402
from hoplib import spice  # noqa: E402
from hoplib.bench import BenchError, read_figures  # noqa: E402
from hoplib.extracted import ExtractedError, Annotation, annotate, annotation  # noqa: E402
from hoplib.kit import commit  # noqa: E402

CONFIG = "signoff/hop.toml"
RUNS = ROOT / "build" / "runs" / "search_vs_chain"
FIXTURE = ROOT / "tests" / "fixtures" / "search_bench.json"
SHIFTERS = {"cls": "hop_lscls_1", "cmls": "hop_lscmls_1"}
LOAD = "hop_clkinvl_2"
FIGURES = ("rise_ps", "fall_ps", "skew_ps", "energy_fj")
TOLERANCE = 0.10
BENCH_FILES = ("benches/chain.sp", "hoplib/bench.py", "hoplib/stage.py", "hoplib/extracted.py")
FIXTURE_POINT = ("typ", 1.2, 0.65)
# The reworked cells with other sizes, drawn from the same sticks
SECOND_SIZING = "e01930d"


class CompareError(RuntimeError):
    pass


# Running

def run(command, cwd=ROOT, allowed=(0,)):
    print("running " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if done.returncode not in allowed:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise CompareError(f"{' '.join(command)} exited with {done.returncode}: {' / '.join(tail)}")
    return done.stdout


def digest(path):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: missing, so it cannot be stamped")
    return hashlib.sha256(path.read_bytes()).hexdigest()[:16]


def bench_digests(root=ROOT):
    return {name: digest(Path(root) / name) for name in BENCH_FILES}


def layout_digests(extracted, schematics):
    """Digests of the extracted netlists (layout and schematic as LVS matched them) and of the schematics."""
    cells = [*SHIFTERS.values(), LOAD]
    return {
        "layouts": {cell: digest(Path(extracted) / f"{cell}.spice") for cell in cells},
        "schematics": {cell: digest(Path(schematics) / f"{cell}.spice") for cell in cells},
    }


POINT_FOLDER = re.compile(r"^(\w+?)(?:_vdd_([0-9.]+))?_vddl_([0-9.]+)$")


def chain_figures(tree, corners, vddls, jobs, out):
    """Run the extracted chain in tree with signoff sim and return {(corner, vdd, vddl): {kind: figures}}."""
    limits = Path(tree) / "signoff" / "hop.limits.toml"
    known = sizing.read_corners(tomllib.loads(limits.read_text()), limits)
    # signoff sim exits with 1 where a row is missed, which is no fault of the run
    printed = run(["signoff", "sim", CONFIG, "chain", "--corner", ",".join(corners), "--samples", "0",
                   "--at", "vddl=" + ",".join(str(vddl) for vddl in vddls), "-j", str(jobs), "--out", str(out)],
                  cwd=tree, allowed=(0, 1))
    if "Not a sign-off" not in printed:
        raise CompareError(f"signoff sim in {tree} did not finish its runs")
    found = {}
    for folder in sorted((Path(out) / "spec" / "chain").iterdir()):
        match = POINT_FOLDER.match(folder.name)
        if not match or match[1] not in known:
            raise CompareError(f"{folder}: cannot tell the corner and supplies from the folder name")
        corner = match[1]
        vdd = float(match[2]) if match[2] else known[corner]["vdd"]
        try:
            figures = read_figures(folder / "post.log")
        except BenchError as error:
            raise CompareError(str(error)) from None
        found[(corner, vdd, float(match[3]))] = {
            kind: {name: figures.get(f"{kind}_{chain_name(name)}", math.nan) for name in FIGURES} for kind in SHIFTERS}
    return found


def chain_name(name):
    return "skew_signed_ps" if name == "skew_ps" else name


def _search(task):
    text, name, point, load_text, folder = task
    try:
        figures = sizing.simulate(text, name, point, folder, load_text)
    except sizing.SimulationError as error:
        return str(error)
    return {key: figures[key] for key in FIGURES}


def search_figures(texts, points, load_text, jobs, out):
    """Run the search bench on {kind: annotated netlist} at each point; return {(point key): {kind: figures}}."""
    tasks, keys = [], []
    for point in points:
        for kind, text in texts.items():
            keys.append((sizing.Specification.key(point), kind))
            tasks.append((text, SHIFTERS[kind], point, load_text, Path(out) / f"{point.name}_{kind}"))
    with multiprocessing.Pool(jobs) as pool:
        outputs = pool.map(_search, tasks, chunksize=1)
    found = {}
    for (key, kind), output in zip(keys, outputs):
        if isinstance(output, str):
            raise CompareError(f"search bench at {key} for {kind}: {output}")
        found.setdefault(key, {})[kind] = output
    return found


def annotated(extracted, schematics):
    """Return {kind: (annotated schematic netlist, annotation)} of both shifters."""
    found = {}
    for kind, cell in SHIFTERS.items():
        path = Path(schematics) / f"{cell}.spice"
        try:
            note = annotation(Path(extracted) / f"{cell}.spice", spice.read(path, cell))
            found[kind] = (annotate(path.read_text(), note), note)
        except ExtractedError as error:
            raise CompareError(str(error)) from None
    return found


# Comparing

def error(search, chain):
    """Return search over chain less one."""
    if not (math.isfinite(search) and math.isfinite(chain)) or chain == 0:
        return math.nan
    return search / chain - 1.0


def edge_misses(search, chain, tolerance=TOLERANCE):
    """Return the edges of one cell whose search delay is not within tolerance of the chain's."""
    missed = []
    for name in ("rise_ps", "fall_ps"):
        for where, figures in (("search bench", search), ("extracted chain", chain)):
            if name not in figures:
                raise CompareError(f"the {where} has no {name}")
        off = error(search[name], chain[name])
        if not abs(off) <= tolerance:
            missed.append(f"{name} {search[name]:.1f} ps against {chain[name]:.1f} ps ({100 * off:+.1f} %)")
    return missed


def order_misses(first, second):
    """Return the delays in which the search bench ranks two sizings otherwise than the extracted chain."""
    missed = []
    for name in ("rise_ps", "fall_ps", "mean"):
        def value(figures):
            return (figures["rise_ps"] + figures["fall_ps"]) / 2 if name == "mean" else figures[name]
        chain = value(first["chain"]) - value(second["chain"])
        search = value(first["search"]) - value(second["search"])
        if not chain * search > 0:
            missed.append(f"{name}: extracted chain {chain:+.1f} ps, search bench {search:+.1f} ps")
    return missed


# Fixture

def read_fixture(path=FIXTURE):
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path}: the fixture is missing; write it with `make search-fixture`")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise CompareError(f"{path}: {problem}") from None
    for key in ("bench", "sizings", "point"):
        if key not in data:
            raise CompareError(f"{path}: no {key}")
    if set(data["sizings"]) != {"committed", SECOND_SIZING}:
        raise CompareError(f"{path}: expected the sizings committed and {SECOND_SIZING}")
    return data


def stale(data, extracted, schematics=ROOT / "views" / "spice", root=ROOT):
    """Return what has changed since the fixture was written: bench files, layouts or schematics."""
    changed = [name for name, value in bench_digests(root).items() if data["bench"].get(name) != value]
    now = layout_digests(extracted, schematics)
    for part in ("layouts", "schematics"):
        changed += [f"{part[:-1]} of {cell}" for cell, value in now[part].items()
                    if data["sizings"]["committed"][part].get(cell) != value]
    return changed


def fixture_annotation(entry):
    return Annotation(entry["cell"], tuple(tuple(item) for item in entry["wiring"]),
                      {name: tuple(parts) for name, parts in entry["diffusion"].items()})


def write_fixture(jobs):
    corner, vdd, vddl = FIXTURE_POINT
    work = RUNS / "fixture"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    point = next(point for point in sizing.read_specification().gated
                 if sizing.Specification.key(point) == FIXTURE_POINT)
    sizings = {}

    # Committed cells
    run(["signoff", "extract", CONFIG, *SHIFTERS.values(), LOAD, "--to", str(work / "committed"),
         "--out", str(work / "committed_logs")])
    load_text = (work / "committed" / f"{LOAD}.spice").read_text()
    trees = {"committed": (ROOT, work / "committed", ROOT / "views" / "spice")}

    # Second sizing, drawn at its own commit and simulated with today's bench
    trees[SECOND_SIZING] = second_tree(work)
    for name, (tree, extracted, schematics) in trees.items():
        if name != "committed":
            run(["signoff", "extract", CONFIG, *SHIFTERS.values(), LOAD, "--to", str(extracted),
                 "--out", str(work / f"{name}_logs")], cwd=tree)
        chain = chain_figures(tree, [corner], [vddl], jobs, work / f"{name}_chain")[FIXTURE_POINT]
        cells = annotated(extracted, schematics)
        search = search_figures({kind: text for kind, (text, _) in cells.items()}, [point], load_text, jobs,
                                work / f"{name}_search")[FIXTURE_POINT]
        entry = {"commit": commit() if name == "committed" else SECOND_SIZING, **layout_digests(extracted, schematics),
                 "cells": {}}
        for kind, (_, note) in cells.items():
            entry["cells"][kind] = {
                "schematic": (Path(schematics) / f"{SHIFTERS[kind]}.spice").read_text(),
                "annotation": {"cell": note.cell, "wiring": [list(item) for item in note.wiring],
                               "diffusion": {device: list(parts) for device, parts in note.diffusion.items()}},
                "chain": chain[kind],
                "search": search[kind],
            }
            print(f"{name} {kind}: chain {chain[kind]['rise_ps']:.1f} / {chain[kind]['fall_ps']:.1f} ps, "
                  f"search bench {search[kind]['rise_ps']:.1f} / {search[kind]['fall_ps']:.1f} ps", flush=True)
        sizings[name] = entry

    data = {
        "generated": "by study/search_vs_chain.py --fixture (make search-fixture), do not edit",
        "point": {"corner": corner, "vdd": vdd, "vddl": vddl},
        "bench": bench_digests(),
        "sizings": sizings,
    }
    FIXTURE.parent.mkdir(parents=True, exist_ok=True)
    FIXTURE.write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {FIXTURE.relative_to(ROOT)}", flush=True)


def second_tree(work):
    """Return (tree, extraction folder, schematics) of a copy of the project whose shifters are those of SECOND_SIZING."""
    worktree = RUNS / f"worktree_{SECOND_SIZING}"
    if not (worktree / "Makefile").is_file():
        run(["git", "worktree", "add", "--force", "--detach", str(worktree), SECOND_SIZING])
    for venv in (".venv", ".venv-hdl"):
        if not (worktree / venv).exists():
            (worktree / venv).symlink_to(ROOT / venv)
    targets = [f"build/gds/{cell}.gds" for cell in SHIFTERS.values()] + [f"build/views/spice/{cell}.spice" for cell in SHIFTERS.values()]
    run(["make", *targets], cwd=worktree)

    # Today's project with the two shifters swapped in
    tree = work / f"tree_{SECOND_SIZING}"
    files = run(["git", "ls-files", "-co", "--exclude-standard"]).split()
    for name in files:
        source = ROOT / name
        if source.is_file():
            (tree / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, tree / name)
    (tree / "build" / "gds").mkdir(parents=True)
    for gds in (ROOT / "build" / "gds").glob("*.gds"):
        shutil.copy2(gds, tree / "build" / "gds" / gds.name)
    for cell in SHIFTERS.values():
        shutil.copy2(worktree / "build" / "gds" / f"{cell}.gds", tree / "build" / "gds" / f"{cell}.gds")
        shutil.copy2(worktree / "build" / "views" / "spice" / f"{cell}.spice", tree / "views" / "spice" / f"{cell}.spice")
    for venv in (".venv", ".venv-hdl"):
        (tree / venv).symlink_to(ROOT / venv)
    return tree, work / SECOND_SIZING, tree / "views" / "spice"


# Table at the gated points

def write_table(jobs, out, before):
    spec = sizing.read_specification()
    work = RUNS / "table"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    start = time.time()
    run(["signoff", "extract", CONFIG, *SHIFTERS.values(), LOAD, "--to", str(work / "extracted"),
         "--out", str(work / "extract_logs")])
    corners = sorted({point.corner for point in spec.gated}, key=[point.corner for point in spec.gated].index)
    vddls = sorted({point.vddl for point in spec.gated})
    chain = chain_figures(ROOT, corners, vddls, jobs, work / "chain")
    cells = annotated(work / "extracted", ROOT / "views" / "spice")
    load_text = (work / "extracted" / f"{LOAD}.spice").read_text()
    search = search_figures({kind: text for kind, (text, _) in cells.items()}, spec.gated, load_text, jobs, work / "search")
    old = read_before(before) if before else {}
    missing = [key for key in map(spec.key, spec.gated) if key not in chain]
    if missing:
        raise CompareError(f"the chain run has no point {missing}")

    rows = []
    for point in spec.gated:
        key = spec.key(point)
        for kind in SHIFTERS:
            row = {"cell": SHIFTERS[kind], "corner": point.corner, "vdd": point.vdd, "vddl": point.vddl}
            for name in FIGURES:
                row[f"chain_{name}"] = chain[key][kind][name]
                row[f"search_{name}"] = search[key][kind][name]
                row[f"before_{name}"] = old.get((SHIFTERS[kind], *key), {}).get(name, math.nan)
            rows.append(row)
    command = ".venv/bin/python study/search_vs_chain.py" + (f" --before {before}" if before else "")

    # Stamp the commit before the csv is written, which would mark the tree as changed
    stamp = commit()
    write_csv(out / "search_vs_chain.csv", rows, command)
    write_markdown(out / "search_vs_chain.md", rows, command, before, (time.time() - start) / 60, stamp)


def read_before(path):
    """Read the figures of the earlier search bench from a sizing table: {(cell, corner, vdd, vddl): figures}."""
    found = {}
    with open(path) as stream:
        lines = [line for line in stream if not line.startswith("#")]
    for row in csv.DictReader(lines):
        try:
            rise, fall = float(row["rise_ps"]), float(row["fall_ps"])
            energy = float(row["energy_vdd_fj"]) + float(row["energy_vddl_fj"])
            key = (row["cell"], row["corner"], float(row["vdd"]), float(row["vddl"]))
        except (KeyError, ValueError) as problem:
            raise CompareError(f"{path}: cannot read a row ({problem})") from None
        found[key] = {"rise_ps": rise, "fall_ps": fall, "skew_ps": rise - fall, "energy_fj": energy}
    return found


def write_csv(path, rows, command):
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by study/search_vs_chain.py, do not edit\n# command: {command}\n")
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.2f}" if isinstance(value, float) and key not in ("vdd", "vddl") else value
                             for key, value in row.items()})


def percent(search, chain):
    off = error(search, chain)
    return "" if math.isnan(off) else f"{100 * off:+.1f}"


def write_markdown(path, rows, command, before, minutes, stamp):
    lines = [
        "# Search bench against the extracted chain",
        "",
        f"This file is generated by `study/search_vs_chain.py`, do not edit. It was made with `{command}` from the "
        f"repository root, at commit {stamp}, in {minutes:.1f} minutes.",
        "",
        "The extracted chain is the `chain` bench of signoff on the netlists of `signoff extract`, run with "
        "`signoff sim signoff/hop.toml chain --samples 0`. The search bench is `hoplib/stage.py` on the committed "
        "schematics, annotated with the wiring and diffusion of the same extraction. Delays are the worst edge of each "
        "kind, skew is rise minus fall, and energy is per shifter and cycle from both supplies. Each error is the search "
        "bench over the extracted chain, less one.",
        "",
    ]
    if before:
        lines += [f"The columns headed \"before\" are the sizing study's earlier bench on the same sizes, read from "
                  f"`{before}`. That bench drove A from two inverters off an ideal pulse, loaded X with the schematic "
                  "of hop_clkinvl_2 and 2 fF, added the wiring of an older extraction as capacitors to VSS and 0.2 um "
                  "of diffusion, and simulated the devices with the kit's pre-layout overlap and fringe capacitance "
                  "on top of that wiring.", ""]
    for cell in SHIFTERS.values():
        lines += [f"## {cell}", "",
                  "| Corner | VDD (V) | VDDL (V) | Rise, chain / search (ps) | Fall, chain / search (ps) | Skew, chain / search (ps) "
                  "| Energy, chain / search (fJ) | Error rise / fall / energy (%) |" + (" Error before, rise / fall / energy (%) |" if before else ""),
                  "|---|---|---|---|---|---|---|---|" + ("---|" if before else "")]
        for row in (row for row in rows if row["cell"] == cell):
            text = (f"| {row['corner']} | {row['vdd']:.2f} | {row['vddl']:.2f} "
                    + "".join(f"| {row[f'chain_{name}']:.0f} / {row[f'search_{name}']:.0f} " for name in ("rise_ps", "fall_ps", "skew_ps"))
                    + f"| {row['chain_energy_fj']:.1f} / {row['search_energy_fj']:.1f} "
                    + "| " + " / ".join(percent(row[f"search_{name}"], row[f"chain_{name}"]) for name in ("rise_ps", "fall_ps", "energy_fj")) + " |")
            if before:
                text += " " + " / ".join(percent(row[f"before_{name}"], row[f"chain_{name}"]) for name in ("rise_ps", "fall_ps", "energy_fj")) + " |"
            lines.append(text)
        lines.append("")
    Path(path).write_text("\n".join(lines))
    print(f"wrote {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Set the search bench beside the extracted chain.")
    parser.add_argument("--fixture", action="store_true", help=f"write {FIXTURE.relative_to(ROOT)} for the unit test")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=ROOT / "results")
    parser.add_argument("--before", help="a sizing table of the earlier search bench on the same sizes")
    args = parser.parse_args()
    try:
        if args.fixture:
            write_fixture(args.jobs)
        else:
            write_table(args.jobs, args.out, args.before)
    except (CompareError, sizing.SpecificationError, sizing.SimulationError) as problem:
        sys.exit(f"error: {problem}")


if __name__ == "__main__":
    main()
