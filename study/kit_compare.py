# Kit comparison bench

import argparse
import csv
import math
import multiprocessing
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoplib import access, spice  # noqa: E402
from hoplib.kit import KIT, MODELS, commit, spiceinit  # noqa: E402
from hoplib.errors import StickError  # noqa: E402

KIT_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
KIT_LEF = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
VIEWS = ROOT / "views"
EXTRACTED = ROOT / "build" / "extracted"
GDS = ROOT / "build" / "gds"
RUNS = ROOT / "build" / "runs" / "kit_compare"
RESULTS = ROOT / "results"
COMMAND = ".venv/bin/python study/kit_compare.py"
EXTRACT_COMMAND = "signoff extract signoff/hop.toml"

VDD = 1.2
TEMPERATURE = 25
SECTION = "mos_tt"
DRIVER = "sg13g2_buf_2"
PERIOD = 2e-9
EDGE = 50e-12
START = 0.5e-9
MAX_STEP = 2e-12

# One full period around the second cycle, opening half a phase before its rising input edge
WINDOW = START + 0.75 * PERIOD
MIDDLE = WINDOW + PERIOD / 2
WINDOW_END = WINDOW + PERIOD
STOP = WINDOW_END + 0.2e-9

# A node counts as settled within this fraction of VDD from its rail
SETTLE_FRACTION = 0.05

OUTPUT_PORTS = ("X", "Y")
SUPPLY_NODES = {"VDD": "vdd", "VDDL": "vddl", "VSS": "0"}


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Pair:
    hop: str
    kit: str
    inverting: bool
    loads_ff: tuple


# Output sense and loads of each hop cell
HOP_CELLS = {
    "hop_clkbuf_8": (False, (10.0, 30.0, 60.0, 120.0)),
    "hop_clkinvl_2": (True, (5.0, 10.0, 20.0)),
}
PAIRS = (
    Pair("hop_clkbuf_8", "sg13g2_buf_8", *HOP_CELLS["hop_clkbuf_8"]),
    Pair("hop_clkinvl_2", "sg13g2_inv_2", *HOP_CELLS["hop_clkinvl_2"]),
    Pair("hop_clkinvl_2", "sg13g2_inv_1", *HOP_CELLS["hop_clkinvl_2"]),
)


@dataclass(frozen=True)
class Netlist:
    cell: str
    source: str
    path: Path


@dataclass(frozen=True)
class Run:
    netlist: Netlist
    inverting: bool
    load_ff: float

    @property
    def name(self):
        return f"{self.netlist.cell}_{self.netlist.source}_{self.load_ff:g}f"


# Netlists

def defines(line, cell):
    words = line.split()
    return len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell


def subckt_ports(path, cell):
    """Return the port list of subcircuit cell in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: netlist of {cell} is missing")
    lines = path.read_text(errors="replace").splitlines()
    found = [index for index, line in enumerate(lines) if defines(line, cell)]
    if not found:
        raise BenchError(f"{path} holds no subcircuit {cell}")
    if len(found) > 1:
        raise BenchError(f"{path} defines subcircuit {cell} {len(found)} times")
    ports = lines[found[0]].split()[2:]
    for following in lines[found[0] + 1:]:
        if not following.startswith("+"):
            break
        ports += following[1:].split()
    return [port for port in ports if "=" not in port and port.lower() != "params:"]


def connections(ports, cell):
    """Map each port of a cell to a bench node, by name."""
    nodes = []
    for port in ports:
        if port == "A":
            nodes.append("a")
        elif port in OUTPUT_PORTS:
            nodes.append("y")
        elif port in SUPPLY_NODES:
            nodes.append(SUPPLY_NODES[port])
        else:
            raise BenchError(f"{cell}: port {port} is none of A, X, Y, VDD, VDDL and VSS, so the bench cannot connect it")
    outputs = [port for port in ports if port in OUTPUT_PORTS]
    for needed, found in (("input A", ports.count("A")), ("output X or Y", len(outputs)),
                          ("VDD", ports.count("VDD")), ("VSS", ports.count("VSS"))):
        if found != 1:
            raise BenchError(f"{cell}: ports {' '.join(ports)} hold {found} of {needed}, not one")
    return nodes


def netlists(pair, views, extracted):
    """Return the netlists of a pair by source: the kit cell's own and extracted, the hop cell's schematic and extracted."""
    return {
        "kit": Netlist(pair.kit, "kit", KIT_SPICE),
        "kit_extracted": Netlist(pair.kit, "extracted", Path(extracted) / f"{pair.kit}.spice"),
        "schematic": Netlist(pair.hop, "schematic", Path(views) / "spice" / f"{pair.hop}.spice"),
        "extracted": Netlist(pair.hop, "extracted", Path(extracted) / f"{pair.hop}.spice"),
    }


def check_netlist(netlist):
    """Raise BenchError unless a netlist holds its cell with ports the bench can connect."""
    if netlist.source == "kit":
        if not netlist.path.is_file():
            raise BenchError(f"{netlist.path}: the kit's SPICE is missing")
        try:
            ports = subckt_ports(netlist.path, netlist.cell)
        except BenchError:
            raise BenchError(f"the kit's SPICE {netlist.path} holds no subcircuit {netlist.cell}") from None
    else:
        if netlist.source == "extracted" and not netlist.path.is_file():
            raise BenchError(f"{netlist.path}: extracted netlist of {netlist.cell} is missing, "
                             f"run '{EXTRACT_COMMAND} {netlist.cell}' from the repository root after make")
        ports = subckt_ports(netlist.path, netlist.cell)
        layout = GDS / f"{netlist.cell}.gds"
        stale = layout.is_file() and layout.stat().st_mtime > netlist.path.stat().st_mtime
        if netlist.source == "extracted" and netlist.cell.startswith("hop_") and stale:
            raise BenchError(f"{netlist.path} is older than {layout}, run '{EXTRACT_COMMAND} {netlist.cell}' again")
    connections(ports, netlist.cell)


def devices(path, cell):
    """Return the devices of a schematic or kit subcircuit as (name, type, w, l, ng) rows."""
    try:
        schematic = spice.read(path, cell)
    except StickError as error:
        raise BenchError(str(error)) from None
    return [(name, device.kind, device.w, device.l, device.ng) for name, device in schematic.devices.items()]


# Areas

def lef_area(path, cell):
    """Return (width, height, area) of a macro's SIZE in a LEF file, in um and um2."""
    try:
        width, height = access.read_macro(path, cell)["size"]
    except access.AccessError as error:
        raise BenchError(str(error)) from None
    if not (width > 0 and height > 0 and math.isfinite(width * height)):
        raise BenchError(f"{path}: SIZE of {cell} is not positive")
    return width, height, width * height


def area_of(netlist, views):
    if netlist.source == "kit":
        return lef_area(KIT_LEF, netlist.cell)
    return lef_area(Path(views) / "lef" / f"{netlist.cell}.lef", netlist.cell)


# Testbench

def measurements(inverting):
    """Return the .meas lines of one run, with each delay named by the output's edge."""
    out_rise_after, out_fall_after = ("fall", "rise") if inverting else ("rise", "fall")
    low, high = 0.2 * VDD, 0.8 * VDD
    half = VDD / 2
    lines = [
        f"delay_rise trig v(a) val={half} td={WINDOW:.6g} {out_rise_after}=1 targ v(y) val={half} td={WINDOW:.6g} rise=1",
        f"delay_fall trig v(a) val={half} td={WINDOW:.6g} {out_fall_after}=1 targ v(y) val={half} td={WINDOW:.6g} fall=1",
        f"transition_rise trig v(y) val={low} td={WINDOW:.6g} rise=1 targ v(y) val={high} td={WINDOW:.6g} rise=1",
        f"transition_fall trig v(y) val={high} td={WINDOW:.6g} fall=1 targ v(y) val={low} td={WINDOW:.6g} fall=1",
        f"input_rise trig v(a) val={low} td={WINDOW:.6g} rise=1 targ v(a) val={high} td={WINDOW:.6g} rise=1",
        f"input_fall trig v(a) val={high} td={WINDOW:.6g} fall=1 targ v(a) val={low} td={WINDOW:.6g} fall=1",
        f"charge_vdd integ i(vvdd) from={WINDOW:.6g} to={WINDOW_END:.6g}",
        f"charge_vddl integ i(vvddl) from={WINDOW:.6g} to={WINDOW_END:.6g}",
        f"charge_pin_rise integ i(vpin) from={WINDOW:.6g} to={MIDDLE:.6g}",
        f"charge_pin_fall integ i(vpin) from={MIDDLE:.6g} to={WINDOW_END:.6g}",
    ]
    for node in ("a", "y"):
        for label, at in (("start", WINDOW), ("middle", MIDDLE), ("end", WINDOW_END)):
            lines.append(f"level_{node}_{label} find v({node}) at={at:.6g}")
    return [f".meas tran {line}" for line in lines]


MEASUREMENTS = tuple(line.split()[2] for line in measurements(False))


def deck(run, includes):
    """Return the deck of one run: an ideal pulse drives the kit's buffer, which drives the cell's A through a sense source."""
    netlist = run.netlist
    ports = subckt_ports(netlist.path, netlist.cell)
    nodes = connections(ports, netlist.cell)
    high = PERIOD / 2 - EDGE
    lines = [
        f"* {netlist.cell} ({netlist.source}) into {run.load_ff:g} fF, kit comparison bench",
        f".lib {MODELS} {SECTION}",
        # Keep the kit's cells local to the driver, so that an extracted kit cell is not shadowed by the kit's own
        ".subckt bench_driver X A VDD VSS",
        f".include {KIT_SPICE}",
        f"Xbuffer X A VDD VSS {DRIVER}",
        ".ends",
        *[f".include {path}" for path in includes],
        f".temp {TEMPERATURE}",
        ".option numdgt=9",
        f"VDRV vdrv 0 {VDD}",
        f"VVDD vdd 0 {VDD}",
        f"VVDDL vddl 0 {VDD}",
        f"VIN in 0 PULSE(0 {VDD} {START:.6g} {EDGE:.6g} {EDGE:.6g} {high:.6g} {PERIOD:.6g})",
        "Xdriver drive in vdrv 0 bench_driver",
        "VPIN drive a 0",
        f"Xdut {' '.join(nodes)} {netlist.cell}",
        f"CLOAD y 0 {run.load_ff:g}f",
        *measurements(run.inverting),
        ".control",
        "set num_threads=1",
        "run",
        "quit",
        ".endc",
        f".tran 1p {STOP:.6g} 0 {MAX_STEP:.6g}",
        ".end",
        "",
    ]
    return "\n".join(lines)


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_measurements(text, names=MEASUREMENTS, where="ngspice output"):
    """Read each named .meas result from ngspice's output; a missing, failed or garbled one is an error."""
    values = {}
    for name in names:
        failed = [line.strip() for line in text.splitlines()
                  if re.match(rf"\s*\.meas\S*\s+tran\s+{name}\s", line, re.IGNORECASE) and "failed" in line]
        found = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
        if failed:
            raise BenchError(f"{where}: measurement {name} failed ({failed[0]})")
        if len(found) != 1:
            raise BenchError(f"{where}: measurement {name} is printed {len(found)} times, not once")
        match = re.match(rf"\s*{name}\s*=\s*({NUMBER})(\s|$)", found[0])
        if not match:
            raise BenchError(f"{where}: cannot read measurement {name} from '{found[0].strip()}'")
        value = float(match.group(1))
        if not math.isfinite(value):
            raise BenchError(f"{where}: measurement {name} is {value}")
        values[name] = value
    return values


def figures(values, load_ff, inverting, where="run"):
    """Turn the measurements of one run into the bench's figures, after checking that every node settled."""
    limit = SETTLE_FRACTION * VDD
    expected = {"a": (0.0, VDD, 0.0), "y": (VDD, 0.0, VDD) if inverting else (0.0, VDD, 0.0)}
    for node, levels in expected.items():
        for label, level in zip(("start", "middle", "end"), levels):
            value = values[f"level_{node}_{label}"]
            if abs(value - level) > limit:
                raise BenchError(f"{where}: {node.upper()} is at {value:.3f} V at the {label} of the measured cycle, "
                                 f"more than {limit * 1000:.0f} mV from {level:.2f} V, so it has not settled")

    rise_swing = values["level_a_middle"] - values["level_a_start"]
    fall_swing = values["level_a_middle"] - values["level_a_end"]
    energy = -(values["charge_vdd"] + values["charge_vddl"]) * VDD
    load_energy = load_ff * 1e-15 * VDD**2
    rise, fall = values["delay_rise"], values["delay_fall"]
    result = {
        "delay_rise_ps": rise * 1e12,
        "delay_fall_ps": fall * 1e12,
        "delay_mean_ps": (rise + fall) / 2 * 1e12,
        "skew_ps": (rise - fall) * 1e12,
        "skew_magnitude_ps": abs(rise - fall) * 1e12,
        "transition_rise_ps": values["transition_rise"] * 1e12,
        "transition_fall_ps": values["transition_fall"] * 1e12,
        "energy_fj": energy * 1e15,
        "own_energy_fj": (energy - load_energy) * 1e15,
        "input_cap_rise_ff": values["charge_pin_rise"] / rise_swing * 1e15,
        "input_cap_fall_ff": -values["charge_pin_fall"] / fall_swing * 1e15,
        "input_transition_rise_ps": values["input_rise"] * 1e12,
        "input_transition_fall_ps": values["input_fall"] * 1e12,
    }
    return result


def simulate(run, folder, includes=()):
    """Write and run the deck of one run in its own folder, and return its figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "bench.cir").write_text(deck(run, [run.netlist.path, *includes]))
    done = subprocess.run(["ngspice", "-b", "bench.cir"], cwd=folder, capture_output=True, text=True)
    log = folder / "bench.log"
    output = done.stdout + done.stderr
    log.write_text(output)
    errors = [line.strip() for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode != 0:
        detail = f" ({errors[0]})" if errors else ""
        raise BenchError(f"{run.name}: ngspice exited with status {done.returncode}{detail}, see {log}")
    values = parse_measurements(output, where=f"{run.name} ({log})")
    return figures(values, run.load_ff, run.inverting, where=run.name)


def _work(task):
    run, folder = task
    try:
        return run, simulate(run, folder), None
    except BenchError as error:
        return run, None, str(error)


# Results

FIGURES = (
    ("delay_rise_ps", "Rise delay (ps)", 1, True),
    ("delay_fall_ps", "Fall delay (ps)", 1, True),
    ("delay_mean_ps", "Mean delay (ps)", 1, True),
    ("skew_ps", "Rise minus fall (ps)", 1, False),
    ("skew_magnitude_ps", "Skew magnitude (ps)", 1, False),
    ("transition_rise_ps", "Output rise 20 to 80 % (ps)", 1, True),
    ("transition_fall_ps", "Output fall 80 to 20 % (ps)", 1, True),
    ("energy_fj", "Energy per cycle (fJ)", 1, True),
    ("own_energy_fj", "Energy less load C V² (fJ)", 1, True),
    ("input_cap_rise_ff", "Input cap, A rising (fF)", 2, True),
    ("input_cap_fall_ff", "Input cap, A falling (fF)", 2, True),
)
EXTRA = ("input_transition_rise_ps", "input_transition_fall_ps")


def ratio(hop, kit):
    """Return hop over kit, or None where the kit's figure is not positive."""
    if kit is None or hop is None or not kit > 0:
        return None
    return hop / kit


def ratios(hop, kit):
    return {key: ratio(hop[key], kit[key]) if rated else None for key, _, _, rated in FIGURES}


def number(value, digits):
    return "" if value is None else f"{value:.{digits}f}"


def pair_rows(pair, results, views, extracted):
    """Yield (load, label, kind, figures) rows of one pair: kit, schematic, extracted and the two ratios."""
    found = netlists(pair, views, extracted)
    for load in pair.loads_ff:
        values = {source: results[(netlist, load)] for source, netlist in found.items()}
        yield load, f"{pair.kit}, kit SPICE", "kit", values["kit"]
        yield load, f"{pair.kit}, extracted", "kit_extracted", values["kit_extracted"]
        yield load, f"{pair.hop}, schematic", "schematic", values["schematic"]
        yield load, f"{pair.hop}, extracted", "extracted", values["extracted"]
        yield load, "schematic / kit SPICE", "ratio_schematic", ratios(values["schematic"], values["kit"])
        yield load, "extracted / extracted", "ratio_extracted", ratios(values["extracted"], values["kit_extracted"])


def write_csv(path, pairs, results, areas, views, extracted, command, revision):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by study/kit_compare.py, do not edit\n# command: {command}\n# commit: {revision}\n")
        writer = csv.writer(handle)
        writer.writerow(["hop_cell", "kit_cell", "load_ff", "row", "area_um2", *[key for key, *_ in FIGURES], *EXTRA])
        for pair in pairs:
            area_ratio = areas[pair.hop][2] / areas[pair.kit][2]
            for load, _, kind, values in pair_rows(pair, results, views, extracted):
                area = areas[pair.hop][2] if kind in ("schematic", "extracted") else areas[pair.kit][2]
                writer.writerow([pair.hop, pair.kit, f"{load:g}", kind, f"{area_ratio if kind.startswith('ratio') else area:.4f}",
                                 *[number(values[key], 4) for key, *_ in FIGURES],
                                 *[number(values.get(key), 4) for key in EXTRA]])


def bench_text(pairs):
    buffer_loads = next((pair.loads_ff for pair in pairs if not pair.inverting), None)
    inverter_loads = next((pair.loads_ff for pair in pairs if pair.inverting), None)
    lines = [
        f"Every cell is simulated at the typical corner ({SECTION} of the kit's cornerMOSlv.lib, {TEMPERATURE} C) "
        f"with VDD at {VDD:.1f} V. The hop cells get VDDL at {VDD:.1f} V too, so that both cells of a pair run from the same supply. "
        f"The input A is driven by the kit's {DRIVER}, which is driven by an ideal {1e-6 / PERIOD:.0f} MHz pulse with "
        f"{EDGE * 1e12:.0f} ps edges from its own supply. The output is loaded by an ideal capacitor.",
        "",
        "Each cell is simulated from two netlists. The kit cell runs from the kit's own SPICE and from the netlist that "
        f"`{EXTRACT_COMMAND}` writes from the kit's layout to `build/extracted`, and the hop cell from its schematic netlist "
        "in `views/spice` and from its extracted netlist. The ratio rows set hop's schematic against the kit's SPICE and "
        "the two extracted netlists against each other. Note that the two pre-layout netlists differ. The kit's SPICE "
        "gives every device its drain and source areas, while hop's schematic gives none, so its devices have no junction "
        "capacitance there. Both leave the models' pre_layout switch at 1, which lengthens the gate overlap and adds "
        "fringe capacitance as an estimate of the wiring. The extracted netlists set pre_layout to 0 and carry the drawn "
        "junction areas and the wiring capacitance instead, so the extracted ratios are the fair comparison.",
        "",
        f"The second cycle is measured, after one cycle that settles the bench, and the transient runs with a "
        f"{MAX_STEP * 1e12:.0f} ps maximum step. Delays run from A at 50 % to the output at 50 %, and each is named by "
        "the output's edge, so an inverter's rise delay starts at the falling edge of A. Transitions run between 20 and 80 % of VDD. "
        "The energy per cycle is the charge drawn over one full period from the cell's own VDD and VDDL pins, times VDD. "
        "It holds the load's C V² and excludes the charge into A, which the driver supplies and which is given as the input "
        "capacitance instead, that is, the charge from the driver into A over one input edge divided by the swing of A. "
        "A draws no DC current, so both edges give the same capacitance. "
        f"Every node must lie within {SETTLE_FRACTION * 100:.0f} % of VDD of its rail at the start, middle and end of the measured "
        "period, or the run fails. Areas are the SIZE of each cell's LEF, the kit's from its stdcell LEF and hop's from `views/lef`.",
        "",
    ]
    if buffer_loads:
        lines += [
            f"The buffers are loaded with {', '.join(f'{load:g}' for load in buffer_loads)} fF. 10 fF is about one "
            "sg13g2_buf_8 input, the next level of a clock tree. 30 and 60 fF span a leaf of 8 to 16 latch clock pins "
            "(2.3 fF each for sg13g2_dlhq_1 in the kit's typical Liberty) with their wire, as in the two-level tree of the "
            "clock-crossing block. 120 fF is a heavy leaf, which an X8 clock buffer still drives with edges under 100 ps.",
            "",
        ]
    if inverter_loads:
        lines += [
            f"The inverters are loaded with {', '.join(f'{load:g}' for load in inverter_loads)} fF. 5 fF is about one "
            "shifter input with its wire, which the clock inverter drives in the shifter chain. 10 fF is about one "
            "sg13g2_buf_8 input, and 20 fF is four latch clock pins with about 10 fF of wire.",
            "",
        ]
    return lines


def device_lines(pairs, views):
    lines = ["## Devices", "",
             "Widths are the total over all fingers, from the schematic netlist of each hop cell and the kit's SPICE.", "",
             "| Cell | Device | Type | w (um) | l (um) | Fingers |", "|---|---|---|---|---|---|"]
    seen = []
    for pair in pairs:
        for cell, path in ((pair.kit, KIT_SPICE), (pair.hop, Path(views) / "spice" / f"{pair.hop}.spice")):
            if cell in seen:
                continue
            seen.append(cell)
            for name, kind, width, length, fingers in devices(path, cell):
                lines.append(f"| {cell} | {name} | {kind} | {width:.2f} | {length:.2f} | {fingers} |")
    inverters = [pair for pair in pairs if pair.inverting]
    if inverters:
        cells = {inverters[0].hop: Path(views) / "spice" / f"{inverters[0].hop}.spice"}
        cells.update({pair.kit: KIT_SPICE for pair in inverters})
        lines += ["", " ".join(inverter_text(cell, path) for cell, path in cells.items())]
    if {pair.kit for pair in inverters} >= {"sg13g2_inv_1", "sg13g2_inv_2"}:
        lines += [
            "",
            "sg13g2_inv_2 is the counterpart of hop_clkinvl_2, because both fold each device into two fingers and "
            "take 1.92 um of row. The VDDL pmos band holds fingers of at most 0.73 um, against the kit's pmos fingers "
            "of 1.12 um, and in total device width hop_clkinvl_2 lies between sg13g2_inv_1 and sg13g2_inv_2, nearer "
            "sg13g2_inv_1. It is therefore compared with sg13g2_inv_1 as well.",
        ]
    return lines + [""]


def finger_widths(path, cell):
    """Return the total and the finger width of the nmos and the pmos of an inverter."""
    found = {kind: (width, width / fingers) for _, kind, width, _, fingers in devices(path, cell)}
    if set(found) != {"nmos", "pmos"} or len(devices(path, cell)) != 2:
        raise BenchError(f"{cell} is not an inverter of one nmos and one pmos")
    return found


def inverter_text(cell, path):
    widths = finger_widths(path, cell)
    total = sum(width for width, _ in widths.values())
    return (f"{cell} holds {total:.2f} um of device width in fingers of {widths['nmos'][1]:.2f} um (nmos) "
            f"and {widths['pmos'][1]:.2f} um (pmos).")


def pair_lines(pair, results, areas, views, extracted):
    kit_area, hop_area = areas[pair.kit], areas[pair.hop]
    lines = [
        f"## {pair.hop} and {pair.kit}",
        "",
        "| Cell | Width (um) | Height (um) | Area (um2) |",
        "|---|---|---|---|",
        f"| {pair.kit} | {kit_area[0]:.2f} | {kit_area[1]:.2f} | {kit_area[2]:.2f} |",
        f"| {pair.hop} | {hop_area[0]:.2f} | {hop_area[1]:.2f} | {hop_area[2]:.2f} |",
        f"| hop / kit | {hop_area[0] / kit_area[0]:.2f} | {hop_area[1] / kit_area[1]:.2f} | {hop_area[2] / kit_area[2]:.2f} |",
        "",
        "| Load (fF) | Row | " + " | ".join(title for _, title, _, _ in FIGURES) + " |",
        "|---" * (len(FIGURES) + 2) + "|",
    ]
    for load, label, kind, values in pair_rows(pair, results, views, extracted):
        digits = [2 if kind.startswith("ratio") else places for _, _, places, _ in FIGURES]
        cells = [number(values[key], place) for (key, *_), place in zip(FIGURES, digits)]
        lines.append(f"| {load:g} | {label} | " + " | ".join(cells) + " |")
    lines.append("")

    layout = netlists(pair, views, extracted)["extracted"]
    skews = ", ".join(f"{results[(layout, load)]['skew_ps']:+.1f} ps at {load:g} fF" for load in pair.loads_ff)
    lines += [f"The extracted {pair.hop} has a rise minus fall delay of {skews}.", ""]
    return lines


def resistors(path):
    """Count the wire resistors of an extracted netlist, which signoff writes only for a cell with parasitics = "rc".

    A floating well gets a 1e15 ohm resistor to ground for the simulator, which is no wire."""
    count = 0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if line[:1] not in ("R", "r") or len(words) < 4:
            continue
        value = SPICE_VALUE.fullmatch(words[3].lower())
        if value is None:
            raise BenchError(f"{path}: cannot read the resistor value in '{line.strip()}'")
        if float(value.group(1)) * SPICE_SCALE.get(value.group(2) or "", 1.0) < 1e9:
            count += 1
    return count


SPICE_VALUE = re.compile(r"([-+0-9.e]+)(meg|[tgkmunpf])?(ohm)?")
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def parasitics_text(pairs, extracted):
    counts = {}
    for pair in pairs:
        for cell in (pair.hop, pair.kit):
            counts[cell] = resistors(Path(extracted) / f"{cell}.spice")
    with_wires = [f"{cell} ({count} resistors)" for cell, count in counts.items() if count]
    without = [cell for cell, count in counts.items() if not count]
    text = "The extracted netlists of " + (", ".join(with_wires) if with_wires else "no cell") + " carry wire resistance"
    if without:
        text += ", and those of " + ", ".join(without) + " carry capacitance only"
    return [text + ".", ""]


def write_markdown(path, pairs, results, areas, views, extracted, facts):
    lines = [
        "# Clock cells beside the kit's cells",
        "",
        f"This file is generated by `study/kit_compare.py`, do not edit. It was made with `{facts['command']}` "
        f"from the repository root, at commit {facts['commit']}.",
        "",
        *bench_text(pairs),
        *parasitics_text(pairs, extracted),
        f"{facts['simulations']} simulations on {facts['jobs']} workers took {facts['minutes']:.1f} minutes.",
        "",
        *device_lines(pairs, views),
    ]
    for pair in pairs:
        lines += pair_lines(pair, results, areas, views, extracted)
    Path(path).write_text("\n".join(lines))


# Command line

def parse_pair(text):
    hop, separator, kit = text.partition("=")
    if not separator or not hop or not kit:
        raise argparse.ArgumentTypeError(f"'{text}' is not HOP=KIT")
    if hop not in HOP_CELLS:
        raise argparse.ArgumentTypeError(f"{hop} is not one of the bench's hop cells ({', '.join(HOP_CELLS)})")
    return Pair(hop, kit, *HOP_CELLS[hop])


def prepare(pairs, views, extracted):
    """Check every netlist and LEF before any simulation, and return the runs, areas and all errors found."""
    errors, runs, areas, seen = [], [], {}, set()
    try:
        check_netlist(Netlist(DRIVER, "kit", KIT_SPICE))
    except BenchError as error:
        errors.append(f"driver: {error}")
    for pair in pairs:
        for netlist in netlists(pair, views, extracted).values():
            try:
                check_netlist(netlist)
            except BenchError as error:
                errors.append(str(error))
                continue
            for load in pair.loads_ff:
                if (netlist, load) not in seen:
                    seen.add((netlist, load))
                    runs.append(Run(netlist, pair.inverting, load))
        for netlist in (netlists(pair, views, extracted)[source] for source in ("kit", "schematic")):
            try:
                areas[netlist.cell] = area_of(netlist, views)
            except BenchError as error:
                errors.append(str(error))
    return runs, areas, list(dict.fromkeys(errors))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the hop clock cells with the kit's cells at tt, 25 C, 1.2 V.")
    parser.add_argument("--out", type=Path, default=RUNS, help="run folder for the decks")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at a time")
    parser.add_argument("--results", type=Path, default=RESULTS, help="folder for kit_comparison.md and .csv")
    parser.add_argument("--views", type=Path, default=VIEWS, help="folder with spice/ and lef/ of the hop cells")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="folder of the extracted netlists")
    parser.add_argument("--pair", type=parse_pair, action="append", metavar="HOP=KIT",
                        help="a pair to compare instead of the default ones, may be repeated")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    pairs = tuple(args.pair) if args.pair else PAIRS

    # Check the inputs
    runs, areas, errors = prepare(pairs, args.views, args.extracted)
    if errors:
        for error in errors:
            print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{len(runs)} runs of {len(pairs)} pairs in {args.out} on {args.jobs} workers", flush=True)

    # Simulate every run once
    start = time.time()
    results, failures = {}, []
    tasks = [(run, args.out / run.name) for run in runs]
    with multiprocessing.Pool(args.jobs) as pool:
        for run, result, error in pool.imap_unordered(_work, tasks):
            if error:
                failures.append(error)
                print(f"{run.name}: failed", flush=True)
                continue
            results[(run.netlist, run.load_ff)] = result
            print(f"{run.name}: rise {result['delay_rise_ps']:.1f} ps, fall {result['delay_fall_ps']:.1f} ps, "
                  f"energy {result['energy_fj']:.1f} fJ, input {result['input_cap_rise_ff']:.2f} fF", flush=True)
    if failures:
        for failure in failures:
            print(f"error: {failure}", file=sys.stderr)
        return 1

    # Write the tables
    command = " ".join([COMMAND, *(argv if argv is not None else sys.argv[1:])])
    facts = {"command": command, "commit": commit(), "simulations": len(runs), "jobs": args.jobs,
             "minutes": (time.time() - start) / 60}
    args.results.mkdir(parents=True, exist_ok=True)
    write_csv(args.results / "kit_comparison.csv", pairs, results, areas, args.views, args.extracted, command, facts["commit"])
    write_markdown(args.results / "kit_comparison.md", pairs, results, areas, args.views, args.extracted, facts)
    for hop in dict.fromkeys(pair.hop for pair in pairs):
        pair = next(pair for pair in pairs if pair.hop == hop)
        layout = netlists(pair, args.views, args.extracted)["extracted"]
        for load in pair.loads_ff:
            print(f"{pair.hop} extracted at {load:g} fF: rise minus fall {results[(layout, load)]['skew_ps']:+.1f} ps", flush=True)
    print(f"wrote kit_comparison.md and kit_comparison.csv in {args.results} after {facts['minutes']:.1f} minutes", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
