# Shifters driven from the lane

import argparse
import csv
import math
import multiprocessing
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoplib import bench  # noqa: E402
from hoplib.bench import BenchError  # noqa: E402
from hoplib.kit import MODELS, commit, spiceinit  # noqa: E402
from hoplib.specification import SpecificationError, load_specification, read_corners  # noqa: E402
from size_shifters import Point  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
RUNS = ROOT / "build" / "runs" / "lane_drive"
RESULTS = ROOT / "results"
SHIFTERS = ("hop_lscls_1", "hop_lscmls_1")
DRIVER = "hop_clkinvl_2"

# The driver's input rises at 2 ns and falls at 12 ns; X is sampled just before each next edge
RISE, FALL, STOP = 2e-9, 12e-9, 22e-9
RAMP = 0.1e-9
SAMPLES = {"low": 11.9e-9, "high": 21.9e-9}

# X must come within this fraction of VDD of the rail that A asks for
HELD_MARGIN = 0.1
MEASURES = ("fall", "rise", "low", "high")


class LaneError(RuntimeError):
    pass


def points(corners):
    """The bottom of the VDDL range at every corner, and VDD 1.32 V on typical and cold silicon."""
    found = []
    for name, corner in corners.items():
        supplies = [(corner["vdd"], vddl) for vddl in (0.65, 0.7, 0.8)]
        if name in ("typ", "cold"):
            supplies.append((1.32, 0.65))
        found += [Point(name, corner["process"], corner["temp"], vdd, vddl, gated=False) for vdd, vddl in supplies]
    return found


def deck(shifter, point, lane, extracted=EXTRACTED):
    """Return the deck of a driver, one shifter and a load, with the driver's input at VDDL (lane) or VDD (chain)."""
    high = point.vddl if lane else point.vdd
    return "\n".join([
        f"* {shifter} driven by {DRIVER} with its input at {'VDDL' if lane else 'VDD'}, {point.name}",
        f".lib {MODELS} mos_{point.process}",
        f".temp {point.temp:g}",
        f".include {extracted / (DRIVER + '.spice')}",
        f".include {extracted / (shifter + '.spice')}",
        f"Vvdd vdd 0 {point.vdd:g}",
        f"Vvddl vddl 0 {point.vddl:g}",
        f"Vclk clk 0 PWL(0 0 {RISE:.4g} 0 {RISE + RAMP:.4g} {high:g} {FALL:.4g} {high:g} {FALL + RAMP:.4g} 0)",
        f"Xdrive clk a vdd vddl 0 {DRIVER}",
        f"Xshift a x vdd vddl 0 {shifter}",
        f"Xload x y vdd vddl 0 {DRIVER}",
        ".control",
        f"tran 1p {STOP:.4g} 0 10p",
        f"meas tran fall trig v(a) val={point.vddl / 2:g} fall=1 targ v(x) val={point.vdd / 2:g} fall=1",
        f"meas tran rise trig v(a) val={point.vddl / 2:g} rise=1 targ v(x) val={point.vdd / 2:g} rise=1",
        f"meas tran low find v(x) at={SAMPLES['low']:.4g}",
        f"meas tran high find v(x) at={SAMPLES['high']:.4g}",
        "quit",
        ".endc",
        ".end",
        "",
    ])


def read_measures(text):
    """Return {name: value or None} of the deck's measures; a failed delay reads as None, any other gap fails."""
    try:
        values = bench.read_measures(text, MEASURES, may_fail=("fall", "rise"))
    except BenchError as error:
        raise LaneError(str(error)) from None
    for name in ("low", "high"):
        if values[name] is None:
            raise LaneError(f"X was not sampled {name}")
    return values


def judge(values, vdd):
    """Return the delays (ps) and whether X followed A, checked against X's level before the next edge.

    A delay that ngspice could not time must go with an X that stayed away from its rail, or with an X that
    never fell before A rose, or the run is no measurement.
    """
    low_ok = values["low"] <= HELD_MARGIN * vdd
    high_ok = values["high"] >= (1 - HELD_MARGIN) * vdd
    result = {"fall_ps": math.nan, "rise_ps": math.nan, "follows": low_ok and high_ok,
              "low_v": values["low"], "high_v": values["high"]}
    # An X that never fell has no rise to time
    for edge, reached in (("fall", low_ok), ("rise", high_ok and low_ok)):
        if values[edge] is None and reached:
            raise LaneError(f"X reached its rail after A's {edge}, but ngspice timed no edge")
        if values[edge] is not None:
            result[f"{edge}_ps"] = values[edge] * 1e12
    return result


def run(task):
    shifter, point, lane, folder = task
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "lane.sp").write_text(deck(shifter, point, lane))
    done = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "lane.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise LaneError(f"{folder}: ngspice exited with {done.returncode}")
    try:
        return judge(read_measures(done.stdout), point.vdd)
    except LaneError as error:
        raise LaneError(f"{folder}: {error}") from None


def delay(value):
    return "stuck" if math.isnan(value) else f"{value:.0f}"


def table(results, command):
    lines = [
        "# Shifters driven from the lane",
        "",
        f"This file is generated by `study/lane_drive.py`, do not edit. It was made with `{command}` from the "
        f"repository root, at commit {commit()}, on the netlists of `build/extracted`.",
        "",
        f"Each shifter is driven by {DRIVER}, whose input steps at 2 ns and 12 ns, and loaded by another. With the "
        "driver's input at VDDL the driver is a lane cell, as a lane clock reaches the shifter. With its input at "
        "VDD it is driven as in the chain bench, where each inverter follows a shifter. Delays run from A at VDDL/2 "
        "to X at VDD/2. X is sampled 0.1 ns before the next edge, and a shifter is stuck where X did not come "
        f"within {HELD_MARGIN:.0%} of VDD of the rail that A asks for.",
        "",
        "| Shifter | Corner | VDD (V) | VDDL (V) | Driver input | X fall (ps) | X rise (ps) | X low (V) | X high (V) | Follows A |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (shifter, point, lane), result in results.items():
        lines.append(f"| {shifter} | {point.corner} | {point.vdd:.2f} | {point.vddl:.2f} | {'VDDL' if lane else 'VDD'} "
                     f"| {delay(result['fall_ps'])} | {delay(result['rise_ps'])} | {result['low_v']:.3f} "
                     f"| {result['high_v']:.3f} | {'yes' if result['follows'] else 'no'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Drive each shifter from a lane inverter and from a chain inverter.")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time, one thread each")
    parser.add_argument("--out", type=Path, default=RESULTS, help="folder of the tables")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the run folders")
    args = parser.parse_args(argv)
    command = f".venv/bin/python study/lane_drive.py --jobs {args.jobs}"

    try:
        path = ROOT / "signoff" / "hop.limits.toml"
        corners = read_corners(load_specification(path), path)
        for cell in (DRIVER, *SHIFTERS):
            if not (EXTRACTED / f"{cell}.spice").is_file():
                raise LaneError(f"{EXTRACTED / cell}.spice is missing; run signoff extract signoff/hop.toml {cell}")
        keys = [(shifter, point, lane) for shifter in SHIFTERS for point in points(corners) for lane in (True, False)]
        tasks = [(shifter, point, lane, args.runs / f"{shifter}_{point.name}_{'lane' if lane else 'chain'}")
                 for shifter, point, lane in keys]
        print(f"lane drive: {len(tasks)} runs on {args.jobs} workers")
        with multiprocessing.Pool(args.jobs) as pool:
            results = dict(zip(keys, pool.map(run, tasks)))
    except (LaneError, SpecificationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "lane_drive.md").write_text(table(results, command))
    with open(args.out / "lane_drive.csv", "w", newline="") as handle:
        handle.write(f"# generated by study/lane_drive.py, do not edit\n# command: {command}\n# commit: {commit()}\n")
        writer = csv.writer(handle)
        writer.writerow(["shifter", "corner", "vdd", "vddl", "driver_input", "fall_ps", "rise_ps", "low_v", "high_v",
                         "follows"])
        for (shifter, point, lane), result in results.items():
            writer.writerow([shifter, point.corner, point.vdd, point.vddl, "VDDL" if lane else "VDD",
                             f"{result['fall_ps']:.1f}", f"{result['rise_ps']:.1f}", f"{result['low_v']:.4f}",
                             f"{result['high_v']:.4f}", int(result["follows"])])
    stuck = sum(not result["follows"] for result in results.values())
    print(f"wrote {args.out / 'lane_drive.md'}: {stuck} of {len(results)} runs leave a shifter stuck")
    return 0


if __name__ == "__main__":
    sys.exit(main())
