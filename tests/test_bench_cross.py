# Chain and ring figures against second figures

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoplib import bench  # noqa: E402
from hoplib.extracted import read_cell  # noqa: E402
from hoplib.kit import MODELS, spiceinit  # noqa: E402

CONFIG = "signoff/hop.toml"
RUNS = ROOT / "build" / "tests" / "bench_cross"
EXTRACTED = ROOT / "build" / "extracted"
SHIFTERS = {"cls": "hop_lscls_1", "cmls": "hop_lscmls_1"}
LOAD = "hop_clkinvl_2"

# Points of the sims, all at typ and VDD 1.2 V
CORNER = "typ"
VDD = 1.2
VDDL_POINTS = (0.8, 1.2)
RING_VDDL = 0.8
ENERGY_VDDL = 1.2

# The ring at typ and VDDL 0.8 V laps in under 10 ns, so 80 ns time the three laps after its close
# that its figures need; the bench's own 250 ns serve its slowest corner.
RING_STOP = "80n"
RING_DECK = ROOT / "benches" / "ring.sp"

# A channel joins two nets when it charges 10 fF in 1 ns, well inside a half period
ON_SIEMENS = 1e-5
PATH_STEPS = 20

# Device capacitances that PSP reports at an operating point: the intrinsic matrix, then overlap and junction
TERMINALS = ("d", "g", "s", "b")
MATRIX = [f"c{row}{column}" for row in TERMINALS for column in TERMINALS]
EXTRINSIC = ["cgsol", "cgdol", "cjs", "cjd"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"


class CrossError(RuntimeError):
    pass


# Reading

def read_figures(path):
    try:
        return bench.read_figures(path)
    except bench.BenchError as error:
        raise CrossError(str(error)) from None


def figure(figures, name):
    if name not in figures:
        raise CrossError(f"the bench printed no {name}")
    return figures[name]


def run_header(run_deck):
    """Return the lines that signoff puts before the cells, with the supply levels that they set."""
    lines = Path(run_deck).read_text().splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if len(ends) != 1:
        raise CrossError(f"{run_deck}: cannot find where the cells are included")
    header = lines[:ends[0]]
    levels = {}
    for line in header:
        match = re.fullmatch(rf"\.param (vddl?)=({NUMBER})", line.strip().lower())
        if match:
            levels[match.group(1)] = float(match.group(2))
    if set(levels) != {"vdd", "vddl"}:
        raise CrossError(f"{run_deck}: the header does not set vdd and vddl")
    return header, levels


def read_printed(text, names, where):
    """Return the values that ngspice printed as "name = value" for each of names."""
    printed = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\S+)\s*=\s*({NUMBER})\s*", line, flags=re.IGNORECASE)
        if match:
            printed[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in printed]
    if missing:
        raise CrossError(f"{where}: ngspice printed no {', '.join(missing[:3])}")
    return {name: printed[name] for name in names}


def read_path(path, names):
    """Read the wrdata table of the capacitance path, one column for each of names."""
    path = Path(path)
    if not path.is_file():
        raise CrossError(f"{path}: no path output")
    lines = path.read_text().splitlines()
    header = [name.lower() for name in lines[0].split()] if lines else []
    columns = {name: index for index, name in enumerate(header)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise CrossError(f"{path}: no column for {', '.join(missing[:3])}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise CrossError(f"{path}: {error}") from None
    if data.shape != (PATH_STEPS + 1, len(header)) or not np.all(np.isfinite(data)):
        raise CrossError(f"{path}: expected {PATH_STEPS + 1} finite rows of {len(header)} columns")
    return {name: data[:, columns[name]] for name in names}


# Circuit of one shifter and its load inverter, flattened

def flatten(shifter, load):
    """Return the devices and linear elements of a shifter driving a hop_clkinvl_2, with top-level nets.

    The shifter's A is driven from outside, and the inverter has its own supplies, as in the chain.
    """
    circuit = {"title": f"{shifter['name']} driving {load['name']}", "devices": [], "capacitors": [], "resistors": []}
    for prefix, cell, outer in (("s", shifter, ["a", "x", "vdd", "vddl", "0"]),
                                ("l", load, ["x", "y", "load_vdd", "load_vddl", "0"])):
        if len(cell["ports"]) != len(outer):
            raise CrossError(f"{cell['name']}: expected ports A, X or Y, VDD, VDDL and VSS, got {' '.join(cell['ports'])}")
        nets = dict(zip(cell["ports"], outer))

        def net(name):
            return "0" if name == "0" else nets.get(name, f"{prefix}_{name}")

        for device in cell["devices"]:
            circuit["devices"].append({**device, "name": f"x{prefix}_{device['name']}",
                                       "nets": [net(name) for name in device["nets"]]})
        for kind in ("capacitors", "resistors"):
            for name, first, second, amount in cell[kind]:
                circuit[kind].append((f"{name[0]}{prefix}_{name}", net(first), net(second), amount))
    return circuit


def instance(device):
    return f"@n.{device['name']}.n{device['model']}"


def device_lines(circuit):
    return [" ".join([device["name"], *device["nets"], device["model"], *device["parameters"]])
            for device in circuit["devices"]]


def device_nets(circuit):
    return sorted({name for device in circuit["devices"] for name in device["nets"]} - {"0"})


def all_nets(circuit):
    found = set(device_nets(circuit))
    for _, first, second, _ in circuit["capacitors"] + circuit["resistors"]:
        found |= {first, second}
    return sorted(found - {"0"})


def shifter_circuit(run_folder, kind):
    """Return the header, supply levels and flattened circuit of one shifter of a chain run.

    The netlists come from build/extracted and must match those that the run simulated.
    """
    header, levels = run_header(Path(run_folder) / "run.sp")
    cells = [read_cell(EXTRACTED / f"{cell}.spice", cell) for cell in (SHIFTERS[kind], LOAD)]
    for cell in cells:
        if read_cell(Path(run_folder) / "cells.spice", cell["name"]) != cell:
            raise CrossError(f"{run_folder}: the run simulated another netlist of {cell['name']} than build/extracted holds")
    return header, levels, flatten(*cells)


# ngspice

def ngspice(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise CrossError(f"{folder / name}.sp: ngspice failed ({errors[0] if errors else done.returncode})")
    return output


def held_states(folder, header, levels, circuit):
    """Return {state: {name: value}} of the operating points with A held low and high.

    Each state holds the net voltages, the supply currents and the channel conductance of every device.
    """
    names = [f"v({net})" for net in all_nets(circuit)] + ["i(vvdd)", "i(vvddl)", "i(va)"]
    names += [f"{instance(device)}[gds]" for device in circuit["devices"]]
    deck = [f"* {circuit['title']}, held low and high", *header, *device_lines(circuit)]
    deck += [" ".join([name, first, second, f"{amount:.6g}"])
             for name, first, second, amount in circuit["capacitors"] + circuit["resistors"]]
    deck += ["Vvdd vdd 0 {vdd}", "Vvddl vddl 0 {vddl}", "Vload_vdd load_vdd 0 {vdd}", "Vload_vddl load_vddl 0 {vddl}",
             "Va a 0 0", ".control", "op", "echo marker: A low", "print " + " ".join(names),
             f"alter va dc={levels['vddl']}", "op", "echo marker: A high", "print " + " ".join(names), ".endc", ".end", ""]
    output = ngspice(folder, "held", "\n".join(deck))
    if output.count("marker: A low") != 1 or output.count("marker: A high") != 1:
        raise CrossError(f"{folder}: the operating points did not both print")
    low, high = output.split("marker: A high")
    states = {"low": read_printed(low.split("marker: A low")[1], names, f"{folder}/held.log, A low"),
              "high": read_printed(high, names, f"{folder}/held.log, A high")}
    for state in states.values():
        state["v(0)"] = 0.0
    return states


def capacitance_path(folder, header, circuit, states):
    """Return the device capacitances at PATH_STEPS + 1 points on the line from the low state to the high one.

    Every device net is forced there, so the capacitances are the model's own at those voltages.
    """
    names = [f"{instance(device)}[{quantity}]" for device in circuit["devices"] for quantity in MATRIX + EXTRINSIC]
    deck = [f"* {circuit['title']}, forced from low to high", *header, *device_lines(circuit), "Vstep step 0 0"]
    for index, net in enumerate(device_nets(circuit)):
        start, stop = states["low"][f"v({net})"], states["high"][f"v({net})"]
        deck.append(f"Bforce{index} {net} 0 V = {start:.9g} + v(step) * {stop - start:.9g}")
    deck += [".control", "save " + " ".join(names), f"dc Vstep 0 1 {1 / PATH_STEPS}", "set wr_vecnames",
             "set wr_singlescale", "option numdgt=9", "wrdata path.txt " + " ".join(names), ".endc", ".end", ""]
    ngspice(folder, "path", "\n".join(deck))
    return read_path(folder / "path.txt", names)


# Charge, energy and leakage

def device_charges(device, path, swing):
    """Return the charge that each terminal of a device takes from the low state to the high one.

    swing is each terminal's voltage step, and the capacitances are integrated along the straight path.
    PSP reports the diagonal as dQi/dVi and the rest of the matrix as -dQi/dVj.
    """
    name = instance(device)
    jacobians = np.zeros((len(path[f"{name}[cgg]"]), 4, 4))
    for row, first in enumerate(TERMINALS):
        for column, second in enumerate(TERMINALS):
            entry = path[f"{name}[c{first}{second}]"]
            jacobians[:, row, column] = entry if row == column else -entry
    for quantity, first, second in (("cgsol", 1, 2), ("cgdol", 1, 0), ("cjs", 2, 3), ("cjd", 0, 3)):
        entry = path[f"{name}[{quantity}]"]
        jacobians[:, first, first] += entry
        jacobians[:, second, second] += entry
        jacobians[:, first, second] -= entry
        jacobians[:, second, first] -= entry
    mean = (jacobians[:-1] + jacobians[1:]).sum(axis=0) / 2 / (len(jacobians) - 1)
    return mean @ np.asarray(swing, dtype=float)


def net_charges(circuit, path, states):
    """Return the charge that each net takes from the low state to the high one, devices and wiring."""
    step = {net: states["high"][f"v({net})"] - states["low"][f"v({net})"] for net in all_nets(circuit) + ["0"]}
    charges = dict.fromkeys(step, 0.0)
    for device in circuit["devices"]:
        terminal = device_charges(device, path, [step[net] for net in device["nets"]])
        if abs(terminal.sum()) > 1e-3 * np.abs(terminal).sum() + 1e-21:
            raise CrossError(f"{device['name']}: terminal charges do not add up to zero")
        for net, charge in zip(device["nets"], terminal):
            charges[net] += charge
    for _, first, second, amount in circuit["capacitors"]:
        charge = amount * (step[first] - step[second])
        charges[first] += charge
        charges[second] -= charge
    return charges


def groups(circuit, state, fixed):
    """Return {net: fixed net} for the nets that conducting channels join to one of the fixed nets in a state.

    Two fixed nets joined by conducting channels are a DC path, which fails.
    """
    parent = {net: net for net in all_nets(circuit) + ["0"]}

    def root(net):
        while parent[net] != net:
            net = parent[net]
        return net

    for device in circuit["devices"]:
        if state[f"{instance(device)}[gds]"] > ON_SIEMENS:
            parent[root(device["nets"][0])] = root(device["nets"][2])
    owner = {}
    for net in fixed:
        if root(net) in owner:
            raise CrossError(f"conducting channels join {owner[root(net)]} to {net}")
        owner[root(net)] = net
    return {net: owner[root(net)] for net in parent if root(net) in owner}


def cycle_energy(charges, joined, level, supply):
    """Return the energy per cycle that one supply net at level gives when A goes high and back.

    The supply gives the charge taken by the nets that it holds after A rises, and takes back the
    charge that the nets it holds after A falls had taken on the way up.
    """
    rising = sum(charge for net, charge in charges.items() if joined["high"].get(net) == supply)
    falling = sum(charge for net, charge in charges.items() if joined["low"].get(net) == supply)
    return level * (rising - falling)


def energy(folder, header, levels, circuit, states):
    """Return the C V2 energy per cycle of the shifter (fJ), from its VDD and VDDL and in all."""
    path = capacitance_path(folder, header, circuit, states)
    charges = net_charges(circuit, path, states)
    fixed = ["vdd", "vddl", "a", "0", "load_vdd", "load_vddl"]
    joined = {state: groups(circuit, states[state], fixed) for state in states}
    parts = {f"energy_{supply}_fj": cycle_energy(charges, joined, levels[supply], supply) * 1e15
             for supply in ("vdd", "vddl")}
    return {**parts, "energy_fj": sum(parts.values())}


def leakage(states, levels):
    """Return the supply power of the shifter with A held low and high (nW); A is tied to VDDL when high."""
    return {f"leak_{state}_nw": -1e9 * (levels["vdd"] * values["i(vvdd)"] + levels["vddl"] * values["i(vvddl)"]
                                         + values["v(a)"] * values["i(va)"])
            for state, values in states.items()}


# Sims, once for the module

def signoff(*arguments):
    command = ["signoff", *arguments]
    print("running " + " ".join(command), flush=True)
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(f"finished in {time.monotonic() - start:.0f} s with status {done.returncode}", flush=True)
    # Accept status 1, which signoff sim gives for a missed spec row; a run that failed leaves no figures to read
    if done.returncode not in (0, 1) or (done.returncode == 1 and arguments[0] != "sim"):
        last = (done.stdout + done.stderr).strip().splitlines()[-1:]
        raise CrossError(f"{' '.join(command)} exited with status {done.returncode}: {' '.join(last)}")


def check_run(folder):
    """Fail a run whose ngspice log is missing or holds an error, since signoff voids such a run."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise CrossError(f"{folder}: no run.log")
    errors = [line.strip() for line in log.read_text().splitlines() if line.lstrip().lower().startswith("error")]
    if errors:
        raise CrossError(f"{log}: {errors[0]}")


def short_ring(chain_folder, folder, stop=RING_STOP, deck=RING_DECK):
    """Run the ring bench, cut short at stop, with the header and cells of a chain run, and return its folder."""
    header, _ = run_header(Path(chain_folder) / "run.sp")
    body = Path(deck).read_text().splitlines()
    ends = [index for index, line in enumerate(body) if re.fullmatch(r"tran \S+ \S+", line.strip())]
    if len(ends) != 1:
        raise CrossError(f"{deck}: expected one 'tran STEP STOP' line, found {len(ends)}")
    step = body[ends[0]].split()[1]
    body[ends[0]] = f"tran {step} {stop}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text((Path(chain_folder) / "cells.spice").read_text())
    ngspice(folder, "run", "\n".join([*header, ".include cells.spice", *body[1:], ""]))

    # Take the figures with the bench's own post script
    environment = {**os.environ, "SIGNOFF_DIR": str(folder)}
    done = subprocess.run([sys.executable, "-m", "hoplib.bench", "ring"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    (folder / "post.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CrossError(f"{folder}: the ring's post script exited with {done.returncode}")
    return folder


@pytest.fixture(scope="module")
def runs():
    """Return {vddl: {bench: run folder}} after extracting the cells, running the chain at both points
    and the ring, cut short, at RING_VDDL."""
    signoff("extract", CONFIG, *SHIFTERS.values(), LOAD, "--out", str(RUNS / "extract"))
    out = RUNS / "chain"
    signoff("sim", CONFIG, "chain", "--corner", CORNER, "--samples", "0", "--at", f"vdd={VDD}",
            "--at", "vddl=" + ",".join(map(str, VDDL_POINTS)), "-j", "2", "--out", str(out))
    folders = {vddl: {"chain": out / "spec" / "chain" / f"{CORNER}_vdd_{VDD}_vddl_{vddl}"} for vddl in VDDL_POINTS}
    for bench in folders.values():
        check_run(bench["chain"])
    print(f"running the ring to {RING_STOP} at VDDL {RING_VDDL} V", flush=True)
    folders[RING_VDDL]["ring"] = short_ring(folders[RING_VDDL]["chain"], RUNS / "ring")
    return folders


# Ring against chain

@pytest.mark.parametrize("kind", SHIFTERS)
def test_ring_stage_delay_matches_chain(runs, kind):
    chain = read_figures(runs[RING_VDDL]["chain"] / "post.log")
    ring = read_figures(runs[RING_VDDL]["ring"] / "post.log")
    along, around = figure(chain, f"{kind}_stage_ps"), figure(ring, f"{kind}_stage_ps")
    print(f"{kind} stage delay at VDDL {RING_VDDL} V: chain {along:.1f} ps, ring {around:.1f} ps")
    assert around == pytest.approx(along, rel=0.15)


# Energy against C V2

# C V2 takes the wiring capacitors and PSP's intrinsic, overlap and junction capacitances, integrated
# between the two held states, and puts each net's charge on the supply that holds the net at the end.
# It leaves out short-circuit and contention current, which are least at VDDL = VDD because the input
# nmos then has its full overdrive against the cross-coupled pmos. It counts each coupling capacitor at
# the full swing between its nets, which overstates a net that switches after its neighbour.
@pytest.mark.parametrize("part", ["energy_vdd_fj", "energy_vddl_fj", "energy_fj"])
@pytest.mark.parametrize("kind", SHIFTERS)
def test_energy_matches_capacitance(runs, tmp_path, kind, part):
    folder = runs[ENERGY_VDDL]["chain"]
    header, levels, circuit = shifter_circuit(folder, kind)
    states = held_states(tmp_path, header, levels, circuit)
    estimates = energy(tmp_path, header, levels, circuit, states)
    figures = read_figures(folder / "post.log")
    simulated, total = figure(figures, f"{kind}_{part}"), figure(figures, f"{kind}_energy_fj")
    print(f"{kind} {part} at VDDL {ENERGY_VDDL} V: chain {simulated:.2f} of {total:.2f} fJ, "
          f"C V2 {estimates[part]:.2f} of {estimates['energy_fj']:.2f} fJ")
    assert energy_agrees(simulated, total, estimates[part], estimates["energy_fj"])


# A supply that C V2 gives under 1 % of the cycle's energy must stay under 1 % in the chain too, because
# a relative error on a figure that small says nothing; neither shifter has a VDDL device any more.
NEGLIGIBLE = 0.01
ENERGY_TOLERANCE = 0.25


def energy_agrees(simulated, simulated_total, estimated, estimated_total):
    if estimated < NEGLIGIBLE * estimated_total:
        return simulated < NEGLIGIBLE * simulated_total
    return abs(simulated - estimated) <= ENERGY_TOLERANCE * abs(estimated)


@pytest.mark.parametrize("simulated, simulated_total, estimated, estimated_total, agrees", [
    (12.4, 20.0, 10.0, 20.0, True),
    (12.6, 20.0, 10.0, 20.0, False),
    (7.6, 20.0, 10.0, 20.0, True),
    (7.4, 20.0, 10.0, 20.0, False),
    (0.19, 20.0, 0.1, 20.0, True),
    (0.21, 20.0, 0.1, 20.0, False),
    (0.1, 20.0, 0.21, 20.0, False),
], ids=["25 % high", "just past 25 % high", "25 % low", "just past 25 % low", "negligible in both",
        "chain just past 1 %", "estimate just past 1 %"])
def test_energy_comparison(simulated, simulated_total, estimated, estimated_total, agrees):
    print(f"chain {simulated} of {simulated_total} fJ against C V2 {estimated} of {estimated_total} fJ")
    assert energy_agrees(simulated, simulated_total, estimated, estimated_total) == agrees


# Leakage against a DC operating point

@pytest.mark.parametrize("state", ["low", "high"])
@pytest.mark.parametrize("kind", SHIFTERS)
@pytest.mark.parametrize("vddl", VDDL_POINTS)
def test_leakage_matches_operating_point(runs, tmp_path, vddl, kind, state):
    folder = runs[vddl]["chain"]
    header, levels, circuit = shifter_circuit(folder, kind)
    held = leakage(held_states(tmp_path, header, levels, circuit), levels)[f"leak_{state}_nw"]
    simulated = figure(read_figures(folder / "post.log"), f"{kind}_leak_{state}_nw")
    print(f"{kind} leakage with A {state} at VDDL {vddl} V: chain {simulated:.4g} nW, operating point {held:.4g} nW")
    assert simulated == pytest.approx(held, rel=0.10)


@pytest.mark.parametrize("deck, found", [("ring_no_tran.sp", 0), ("ring_two_tran.sp", 2)])
def test_ring_deck_without_one_transient_fails(tmp_path, deck, found):
    chain = tmp_path / "chain"
    chain.mkdir()
    (chain / "run.sp").write_text("* run at tt\n.param vdd=1.2\n.param vddl=0.8\n.include cells.spice\n")
    with pytest.raises(CrossError, match=f"expected one 'tran STEP STOP' line, found {found}"):
        short_ring(chain, tmp_path / "ring", deck=ROOT / "tests" / "cases" / deck)


# Reading the runs and netlists

def test_post_log_is_read(tmp_path):
    print("reading a post.log with a note")
    log = tmp_path / "post.log"
    log.write_text("cls_stage_ps = 545.69\nnote: cmls_mhz not measured (an output did not switch in time)\n"
                   "cmls_stage_ps = 3.88E2\n")
    figures = read_figures(log)
    assert figures == {"cls_stage_ps": 545.69, "cmls_stage_ps": 388.0}
    with pytest.raises(CrossError, match="printed no cmls_mhz"):
        figure(figures, "cmls_mhz")


@pytest.mark.parametrize("text, message", [
    (None, "no post script output"),
    ("", "no figures"),
    ("note: cls_mhz not measured\n", "no figures"),
    ("cls_stage_ps = 54x.69\n", "cannot read 'cls_stage_ps = 54x.69'"),
    ("cls_stage_ps = nan\n", "cannot read"),
    ("error: chain.txt: no simulation output\n", "cannot read"),
    ("cls_stage_ps = 545\ncls_stage_ps = 546\n", "cls_stage_ps is printed twice"),
], ids=["missing", "empty", "notes only", "garbled number", "nan", "error", "twice"])
def test_bad_post_log_fails(tmp_path, text, message):
    print(f"reading a post.log that should fail with '{message}'")
    if text is not None:
        (tmp_path / "post.log").write_text(text)
    with pytest.raises(CrossError, match=message):
        read_figures(tmp_path / "post.log")


HEADER = """* run at tt, 1.2 V, 25 C
.lib /kit/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.param vddl=0.8
.include cells.spice
Vvdd vdd 0 {vdd}
"""


@pytest.mark.parametrize("change, message", [
    (lambda text: text, None),
    (lambda text: text.replace(".include cells.spice\n", ""), "cannot find where the cells are included"),
    (lambda text: text.replace(".param vddl=0.8\n", ""), "does not set vdd and vddl"),
], ids=["clean", "no cells", "no vddl"])
def test_run_header(tmp_path, change, message):
    print("reading the header of a run deck")
    (tmp_path / "run.sp").write_text(change(HEADER))
    if message:
        with pytest.raises(CrossError, match=message):
            run_header(tmp_path / "run.sp")
        return
    header, levels = run_header(tmp_path / "run.sp")
    assert header == HEADER.splitlines()[:5]
    assert levels == {"vdd": 1.2, "vddl": 0.8}


def test_printed_values_are_read():
    print("reading values that ngspice printed")
    text = "Circuit: test\nv(x) = 1.200000e+00\n@n.xs_x0.nsg13_lv_nmos[gds] = 3.5E-05\n"
    assert read_printed(text, ["v(x)", "@n.xs_x0.nsg13_lv_nmos[gds]"], "test") == {
        "v(x)": 1.2, "@n.xs_x0.nsg13_lv_nmos[gds]": 3.5e-05}
    with pytest.raises(CrossError, match=r"printed no v\(y\)"):
        read_printed(text, ["v(x)", "v(y)"], "test")


@pytest.mark.parametrize("change, message", [
    (lambda lines: None, "no path output"),
    (lambda lines: [lines[0].replace("[cgg]", "[cgx]")] + lines[1:], r"no column for @n.xm\[cgg\]"),
    (lambda lines: lines[:1] + [lines[1].replace("2.0", "2.0.0")] + lines[2:], "could not convert"),
    (lambda lines: lines[:-1], "expected 21 finite rows"),
    (lambda lines: lines[:1] + [lines[1].replace("2.0e-16", "nan")] + lines[2:], "expected 21 finite rows"),
], ids=["missing", "missing column", "garbled number", "short", "nan"])
def test_bad_path_output_fails(tmp_path, change, message):
    print(f"reading a path table that should fail with '{message}'")
    lines = [" v-sweep @n.xm[cgg]"] + [f" {step / PATH_STEPS:.3f} 2.0e-16" for step in range(PATH_STEPS + 1)]
    assert read_path_text(tmp_path, lines)["@n.xm[cgg]"][0] == 2e-16
    changed = change(lines)
    (tmp_path / "path.txt").unlink()
    if changed is not None:
        (tmp_path / "path.txt").write_text("\n".join(changed) + "\n")
    with pytest.raises(CrossError, match=message):
        read_path(tmp_path / "path.txt", ["@n.xm[cgg]"])


def read_path_text(folder, lines):
    (folder / "path.txt").write_text("\n".join(lines) + "\n")
    return read_path(folder / "path.txt", ["@n.xm[cgg]"])


# Charge bookkeeping on hand-made cases

def mosfet(name, nets, model="sg13_lv_nmos"):
    return {"name": name, "nets": nets, "model": model, "parameters": ["w=1u", "l=0.13u"]}


def constant_path(device, values, steps=PATH_STEPS + 1):
    path = {f"{instance(device)}[{quantity}]": np.zeros(steps) for quantity in MATRIX + EXTRINSIC}
    for quantity, amount in values.items():
        path[f"{instance(device)}[{quantity}]"] = np.broadcast_to(np.asarray(amount, dtype=float), (steps,))
    return path


def test_device_charges_by_hand():
    print("integrating constant and sloped capacitances of one device")
    device = mosfet("xm", ["d", "g", "s", "b"])

    # 1 fF of drain junction and 1 V on the drain
    charges = device_charges(device, constant_path(device, {"cjd": 1e-15}), [1.0, 0.0, 0.0, 0.0])
    assert charges == pytest.approx([1e-15, 0.0, 0.0, -1e-15])

    # 2 fF of gate-source overlap and 0.5 V on the gate
    charges = device_charges(device, constant_path(device, {"cgsol": 2e-15}), [0.0, 0.5, 0.0, 0.0])
    assert charges == pytest.approx([0.0, 1e-15, -1e-15, 0.0])

    # cdg is minus dQd/dVg, so a rising gate takes charge from the drain
    charges = device_charges(device, constant_path(device, {"cdg": 3e-16, "cgg": 3e-16}), [0.0, 1.0, 0.0, 0.0])
    assert charges == pytest.approx([-3e-16, 3e-16, 0.0, 0.0])

    # A junction that grows from 1 to 3 fF along the path holds 2 fF on average
    sloped = np.linspace(1e-15, 3e-15, PATH_STEPS + 1)
    charges = device_charges(device, constant_path(device, {"cjs": sloped}), [0.0, 0.0, 1.2, 0.0])
    assert charges == pytest.approx([0.0, 0.0, 2.4e-15, -2.4e-15])


def wiring(capacitors, high):
    """Return a circuit of capacitors only and its states, with n low and m high until high changes them."""
    circuit = {"title": "wiring", "devices": [], "capacitors": capacitors, "resistors": []}
    low = {"v(vdd)": VDD, "v(vddl)": 0.8, "v(0)": 0.0, "v(n)": 0.0, "v(m)": VDD}
    return circuit, {"low": low, "high": {**low, **{f"v({net})": level for net, level in high.items()}}}


@pytest.mark.parametrize("capacitors, high, joined, expected", [
    ([("c1", "n", "0", 1e-15)], {"n": VDD}, {"low": {"n": "0"}, "high": {"n": "vdd"}}, 1e-15 * VDD ** 2),
    ([("c1", "n", "vdd", 1e-15)], {"n": VDD}, {"low": {"n": "0"}, "high": {"n": "vdd"}}, 1e-15 * VDD ** 2),
    ([("c1", "n", "m", 1e-15)], {"n": VDD, "m": 0.0}, {"low": {"n": "0", "m": "vdd"}, "high": {"n": "vdd", "m": "0"}},
     4e-15 * VDD ** 2),
    ([("c1", "n", "0", 1e-15)], {"n": VDD}, {"low": {"n": "0"}, "high": {"n": "a"}}, 0.0),
], ids=["to ground", "to its own supply", "between opposite nets", "charged from A"])
def test_cycle_energy_by_hand(capacitors, high, joined, expected):
    print(f"energy per cycle of {capacitors} against {expected * 1e15:.3f} fJ")
    circuit, states = wiring(capacitors, high)
    charges = net_charges(circuit, {}, states)
    for state in joined:
        joined[state].update({"vdd": "vdd", "vddl": "vddl", "0": "0"})
    assert cycle_energy(charges, joined, VDD, "vdd") == pytest.approx(expected, abs=1e-22)


def two_devices():
    return {"title": "two", "devices": [mosfet("xp", ["n", "g", "vdd", "vdd"], "sg13_lv_pmos"),
                                         mosfet("xn", ["n", "g", "0", "0"])], "capacitors": [], "resistors": []}


@pytest.mark.parametrize("pull_up, pull_down, owner", [(1.01, 0.99, "vdd"), (0.99, 1.01, "0"), (0.99, 0.99, None)])
def test_channel_joins_nets_just_past_its_conductance(pull_up, pull_down, owner):
    print(f"pull-up at {pull_up} and pull-down at {pull_down} times the conductance limit")
    circuit = two_devices()
    state = {f"{instance(circuit['devices'][0])}[gds]": pull_up * ON_SIEMENS,
             f"{instance(circuit['devices'][1])}[gds]": pull_down * ON_SIEMENS}
    assert groups(circuit, state, ["vdd", "0"]).get("n") == owner


def test_dc_path_fails():
    print("both channels on")
    circuit = two_devices()
    state = {f"{instance(device)}[gds]": 1e-3 for device in circuit["devices"]}
    with pytest.raises(CrossError, match="conducting channels join"):
        groups(circuit, state, ["vdd", "0"])


# Charge along the path against a transient of one device

@pytest.mark.parametrize("model, nets, low, high", [
    ("sg13_lv_nmos", ["d", "g", "0", "0"], {"d": 0.0, "g": 0.0}, {"d": 0.0, "g": VDD}),
    ("sg13_lv_pmos", ["d", "g", "vdd", "vdd"], {"d": 0.0, "g": VDD, "vdd": VDD}, {"d": VDD, "g": VDD, "vdd": VDD}),
], ids=["nmos gate", "pmos drain"])
def test_path_charge_matches_transient(tmp_path, model, nets, low, high):
    print(f"ramping one {model} from {low} to {high}")
    device = {"name": "xm", "nets": nets, "model": model,
              "parameters": ["w=1u", "l=0.13u", "ad=0.2p", "as=0.2p", "pd=1.4u", "ps=1.4u"]}
    circuit = {"title": f"one {model}", "devices": [device], "capacitors": [], "resistors": []}
    header = [f".lib {MODELS} mos_tt", ".temp 25"]
    states = {"low": {f"v({net})": level for net, level in low.items()},
              "high": {f"v({net})": level for net, level in high.items()}}
    path = capacitance_path(tmp_path, header, circuit, states)
    step = {net: high[net] - low[net] for net in low}
    charges = device_charges(device, path, [step.get(net, 0.0) for net in nets])

    # Ramp the same nets over 1 ns, slowly enough that no channel current flows
    deck = [f"* one {model}, ramped", *header, *device_lines(circuit)]
    for net in low:
        deck.append(f"V{net} {net} 0 pwl(0 {low[net]} 0.1n {low[net]} 1.1n {high[net]} 1.2n {high[net]})")
    deck += [".control", "tran 2p 1.2n"]
    deck += [f"meas tran q{net} integ i(v{net}) from=0 to=1.2n" for net in ("d", "g")]
    deck += ["print qd qg", ".endc", ".end", ""]
    printed = read_printed(ngspice(tmp_path, "ramp", "\n".join(deck)), ["qd", "qg"], "ramp")
    print(f"drain {charges[0]:.4e} C against {-printed['qd']:.4e}, gate {charges[1]:.4e} C against {-printed['qg']:.4e}")
    assert charges[0] == pytest.approx(-printed["qd"], rel=0.02)
    assert charges[1] == pytest.approx(-printed["qg"], rel=0.02)


@pytest.mark.parametrize("log, message", [(None, "no run.log"), ("Error: no such vector v(x)\n", "no such vector")],
                         ids=["missing", "error"])
def test_bad_run_fails(tmp_path, log, message):
    print(f"checking a run that should fail with '{message}'")
    if log is not None:
        (tmp_path / "run.log").write_text("Circuit: * hop chain bench\n" + log)
    with pytest.raises(CrossError, match=message):
        check_run(tmp_path)
    (tmp_path / "run.log").write_text("Circuit: * hop chain bench\nNote: No compatibility mode selected!\n")
    check_run(tmp_path)
