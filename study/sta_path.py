# Liberty against the extracted clock path

import argparse
import csv
import math
import multiprocessing
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoplib import bench  # noqa: E402
from hoplib.bench import BenchError  # noqa: E402
from hoplib.characterise import CharacteriseError, read_spec_corners  # noqa: E402
from hoplib.kit import MODELS, commit, spiceinit  # noqa: E402

EXTRACTED = ROOT / "build" / "extracted"
LIBRARY = ROOT / "views" / "lib"
RUNS = ROOT / "build" / "runs" / "sta_path"
RESULTS = ROOT / "results"
SHIFTERS = ("hop_lscls_1", "hop_lscmls_1")
STAGES = (("drive", "hop_clkinvl_2", "A", "Y"), ("shift", None, "A", "X"), ("buffer", "hop_clkbuf_8", "A", "X"))
NETS = ("clk", "a", "x", "out")

# Input slew (20 to 80 %) at the lane clock and load on the buffer
SLEW = 0.06e-9
LOAD = 50e-15
EDGE, STOP = 2e-9, 10e-9


class PathError(RuntimeError):
    pass


def cells(shifter):
    return [cell or shifter for _, cell, _, _ in STAGES]


# Transient

def transient_deck(shifter, corner, rising):
    """Return the deck of the path with the clock taking one edge at 2 ns from its held state."""
    start, end = (0.0, corner.vddl) if rising else (corner.vddl, 0.0)
    held = {"a": corner.vddl - start, "x": corner.vdd * (start == 0), "out": corner.vdd * (start == 0)}
    lines = [f"* {shifter} clock path, {corner.name}, clock {'rising' if rising else 'falling'}",
             f".lib {MODELS} mos_{corner.process}",
             f".temp {corner.temp:g}"]
    lines += [f".include {EXTRACTED / (cell + '.spice')}" for cell in dict.fromkeys(cells(shifter))]
    lines += [f"Vvdd vdd 0 {corner.vdd:g}",
              f"Vvddl vddl 0 {corner.vddl:g}",
              f"Vclk clk 0 PWL(0 {start:g} {EDGE:.4g} {start:g} {EDGE + SLEW / 0.6:.4g} {end:g})"]
    for (name, _, _, _), cell, (net_in, net_out) in zip(STAGES, cells(shifter), zip(NETS, NETS[1:])):
        lines.append(f"X{name} {net_in} {net_out} vdd vddl 0 {cell}")
    lines.append(f"Cload out 0 {LOAD * 1e15:g}f")
    lines.append(".nodeset " + " ".join(f"v({net})={value:g}" for net, value in held.items()))
    lines += [".control", f"tran 1p {STOP:.4g} 0 2p"]
    levels = {"clk": corner.vddl / 2, "a": corner.vddl / 2, "x": corner.vdd / 2, "out": corner.vdd / 2}
    edge = "rise" if rising else "fall"
    for net in NETS[1:]:
        # The inverter turns the clock's edge over, and the shifter and buffer keep it
        edge_here = ("fall" if rising else "rise")
        lines.append(f"meas tran at_{net} when v({net})={levels[net]:g} {edge_here}=1")
    lines.append(f"meas tran at_clk when v(clk)={levels['clk']:g} {edge}=1")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def read_arrivals(text):
    """Return {net: time or None} of the deck's crossings; a crossing that never came reads as None."""
    names = [f"at_{net}" for net in NETS]
    try:
        found = bench.read_measures(text, names, may_fail=names)
    except BenchError as error:
        raise PathError(str(error)) from None
    if found["at_clk"] is None:
        raise PathError("the clock itself did not cross")
    return {net: found[f"at_{net}"] for net in NETS}


def stage_delays(arrivals):
    """Return the delay (s) of each stage from its input's crossing to its output's, None after a stuck stage."""
    delays, previous = [], arrivals["clk"]
    for net in NETS[1:]:
        if previous is None or arrivals[net] is None:
            delays.append(None)
            previous = None
            continue
        delays.append(arrivals[net] - previous)
        previous = arrivals[net]
    return delays


def transient_task(task):
    shifter, corner, rising, folder = task
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "path.sp").write_text(transient_deck(shifter, corner, rising))
    done = subprocess.run(["ngspice", "-b", "path.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "path.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PathError(f"{folder}: ngspice exited with {done.returncode}")
    try:
        return stage_delays(read_arrivals(done.stdout))
    except PathError as error:
        raise PathError(f"{folder}: {error}") from None


# Static timing

def netlist(shifter):
    lines = ["module clock_path (clk, out);", "  input clk;", "  output out;", "  wire a, x;"]
    for (name, _, pin_in, pin_out), cell, (net_in, net_out) in zip(STAGES, cells(shifter), zip(NETS, NETS[1:])):
        lines.append(f"  {cell} {name} (.{pin_in}({net_in}), .{pin_out}({net_out}));")
    return "\n".join([*lines, "endmodule", ""])


def sta_script(library):
    return "\n".join([
        f"read_liberty {library}",
        "read_verilog path.v",
        "link_design clock_path",
        f"set_input_transition {SLEW * 1e9:g} [get_ports clk]",
        f"set_load {LOAD * 1e12:g} [get_ports out]",
        "report_checks -unconstrained -rise_from [get_ports clk] -to [get_ports out] -digits 5",
        "report_checks -unconstrained -fall_from [get_ports clk] -to [get_ports out] -digits 5",
        "exit",
        "",
    ])


ROW = re.compile(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+([v^])\s+(\S+)\s+\((\w+)\)\s*$")


def read_report(text):
    """Return [(rising clock, [stage delays in s])] of the two paths in an OpenSTA report."""
    paths = []
    for block in text.split("Startpoint:")[1:]:
        times = {}
        for line in block.splitlines():
            match = ROW.match(line)
            if match and "/" in match[4]:
                times[match[4]] = float(match[2]) * 1e-9
        wanted = [f"{name}/{pin_out}" for name, _, _, pin_out in STAGES]
        missing = [pin for pin in wanted if pin not in times]
        if missing:
            raise PathError(f"the timing report has no arrival at {', '.join(missing)}")
        arrivals = [0.0] + [times[pin] for pin in wanted]
        paths.append([later - earlier for earlier, later in zip(arrivals, arrivals[1:])])
    if len(paths) != 2:
        raise PathError(f"the timing report holds {len(paths)} paths, not 2")
    return paths


def sta_task(task):
    shifter, corner, folder = task
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "path.v").write_text(netlist(shifter))
    (folder / "path.tcl").write_text(sta_script(LIBRARY / f"hop_{corner.name}.lib"))
    done = subprocess.run(["sta", "-no_init", "-exit", "path.tcl"], cwd=folder, capture_output=True, text=True)
    (folder / "sta.log").write_text(done.stdout + done.stderr)
    warnings = [line for line in (done.stdout + done.stderr).splitlines() if line.lower().startswith(("warning", "error"))]
    if done.returncode != 0 or warnings:
        raise PathError(f"{folder}: OpenSTA failed ({warnings[0] if warnings else f'exit {done.returncode}'})")
    try:
        return read_report(done.stdout)
    except PathError as error:
        raise PathError(f"{folder}: {error}") from None


# Table

def error_pct(sta, spice):
    return math.nan if spice is None else 100.0 * (sta - spice) / spice


def picoseconds(value):
    return "stuck" if value is None else f"{value * 1e12:.0f}"


def rows(results):
    """Yield one row a shifter, corner and clock edge: each stage and the path, STA beside the transient."""
    for (shifter, corner_name), found in results.items():
        for rising, index in ((True, 0), (False, 1)):
            spice = found["spice"][rising]
            sta = found["sta"][index]
            path_spice = None if None in spice else sum(spice)
            yield shifter, corner_name, rising, spice, sta, path_spice, sum(sta)


def table(results, command):
    lines = [
        "# Liberty against the extracted clock path",
        "",
        f"This file is generated by `study/sta_path.py`, do not edit. It was made with `{command}` from the repository "
        f"root, at commit {commit()}, with the committed Liberty and the netlists of `build/extracted`.",
        "",
        "A lane clock (VDDL swing, 0.06 ns slew) drives hop_clkinvl_2, the shifter and hop_clkbuf_8 into 50 fF. "
        "OpenSTA times the path with the Liberty of each corner, and ngspice simulates the extracted cells, one run "
        "for each clock edge from its held state. Each stage's delay runs from its input's half rail to its output's.",
        "",
        "| Shifter | Corner | Clock | Inverter STA / ngspice (ps) | Shifter STA / ngspice (ps) | Buffer STA / ngspice (ps) "
        "| Path STA / ngspice (ps) | Path error |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for shifter, corner, rising, spice, sta, path_spice, path_sta in rows(results):
        stages = " | ".join(f"{value * 1e12:.0f} / {picoseconds(simulated)}" for value, simulated in zip(sta, spice))
        error = error_pct(path_sta, path_spice)
        lines.append(f"| {shifter} | {corner} | {'rise' if rising else 'fall'} | {stages} | {path_sta * 1e12:.0f} / "
                     f"{picoseconds(path_spice)} | {'stuck' if math.isnan(error) else f'{error:+.1f} %'} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the lane clock path with the Liberty and with ngspice.")
    parser.add_argument("--jobs", type=int, default=3, help="runs at a time, one thread each")
    parser.add_argument("--out", type=Path, default=RESULTS, help="folder of the tables")
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the run folders")
    args = parser.parse_args(argv)
    command = f".venv/bin/python study/sta_path.py --jobs {args.jobs}"

    try:
        if shutil.which("sta") is None:
            raise PathError("OpenSTA (sta) is not on the PATH")
        corners = read_spec_corners()
        needed = [EXTRACTED / f"{cell}.spice" for shifter in SHIFTERS for cell in cells(shifter)]
        needed += [LIBRARY / f"hop_{corner.name}.lib" for corner in corners]
        missing = [str(path) for path in needed if not path.is_file()]
        if missing:
            raise PathError(f"missing {', '.join(dict.fromkeys(missing))}; run make lib")
        keys = [(shifter, corner) for shifter in SHIFTERS for corner in corners]
        spice_tasks = [(shifter, corner, rising, args.runs / f"{shifter}_{corner.name}_{'rise' if rising else 'fall'}")
                       for shifter, corner in keys for rising in (True, False)]
        sta_tasks = [(shifter, corner, args.runs / f"{shifter}_{corner.name}_sta") for shifter, corner in keys]
        print(f"clock path: {len(spice_tasks)} ngspice runs and {len(sta_tasks)} OpenSTA runs on {args.jobs} workers")
        with multiprocessing.Pool(args.jobs) as pool:
            spice = pool.map(transient_task, spice_tasks)
            sta = pool.map(sta_task, sta_tasks)
    except (PathError, CharacteriseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    results = {}
    for index, (shifter, corner) in enumerate(keys):
        results[(shifter, corner.name)] = {"spice": {True: spice[2 * index], False: spice[2 * index + 1]},
                                           "sta": sta[index]}
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "sta_path.md").write_text(table(results, command))
    with open(args.out / "sta_path.csv", "w", newline="") as handle:
        handle.write(f"# generated by study/sta_path.py, do not edit\n# command: {command}\n# commit: {commit()}\n")
        writer = csv.writer(handle)
        writer.writerow(["shifter", "corner", "clock", "stage", "sta_ps", "ngspice_ps"])
        for shifter, corner, rising, spice_delays, sta_delays, _, _ in rows(results):
            for (name, _, _, _), value, simulated in zip(STAGES, sta_delays, spice_delays):
                writer.writerow([shifter, corner, "rise" if rising else "fall", name, f"{value * 1e12:.1f}",
                                 "stuck" if simulated is None else f"{simulated * 1e12:.1f}"])
    print(f"wrote {args.out / 'sta_path.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
